"""Sixty random draws over the optimiser's enabled knobs, each sized without simulation, counted by outcome.

Run from the project's root: python benches/optimise/size_draws.py (doc/optimiser.md, Knobs). Draws are uniform on
each knob's grid from numpy's generator with seed 1.
"""
import collections, pathlib, tempfile
import numpy as np
from phoutphase import optimise, sizing
spec = pathlib.Path("spec/pa10g.toml").read_text()
rng = np.random.default_rng(1)
folder = pathlib.Path(tempfile.mkdtemp())
kinds = collections.Counter()
for index in range(60):
    values = {}
    for knob in optimise.KNOBS:
        steps = int(round((knob.high - knob.low) / knob.step))
        values[knob.key] = optimise.knob_value(knob, knob.low + knob.step * int(rng.integers(0, steps + 1)))
    path = folder / f"s{index}.toml"
    path.write_text(optimise.spec_with(spec, values))
    try:
        result = sizing.build(path, "build/devices")
    except Exception as error:
        kinds["refused: " + str(error).split(":")[0][:60]] += 1
        continue
    kinds["sized, within area" if result.area.total_um2 <= 720000 else "sized, above area"] += 1
for kind, count in kinds.most_common():
    print(count, kind)
