import json
import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from cases import raw
from phoutphase import cli, corners, design, inputs, trap
from phoutphase.trap import TrapError

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "pa_cell.toml"
SPEC = ROOT / "spec" / "pa10g.toml"
TT = corners.pick(corners.load(ROOT / corners.LIMITS), ["tt"])[0]


def without_table(tmp_path, name):
    text = DESIGN.read_text()
    stripped = re.sub(rf"^\[{re.escape(name)}\][^\[]*", "", text, flags=re.MULTILINE)
    assert stripped != text
    path = tmp_path / DESIGN.name
    path.write_text(stripped)
    return path


def with_value(tmp_path, table, key, value, source=DESIGN):
    """source with key of [table] set to value, written as TOML text."""
    text = source.read_text()
    section = re.search(rf"^\[{re.escape(table)}\][^\[]*", text, flags=re.MULTILINE)
    assert section
    body, count = re.subn(rf"^{key} = \S+", f"{key} = {value}", section.group(0), flags=re.MULTILINE)
    assert count == 1
    path = tmp_path / source.name
    path.write_text(text[:section.start()] + body + text[section.end():])
    return path


# PREDICTIONS BY HAND
# L = 0.4 nH, C = 10 pF
#   LC = 4e-21 s^2, sqrt(LC) = 6.324555e-11 s, 2 pi sqrt(LC) = 3.973835e-10 s, f = 2.516461 GHz
# At 10 GHz, omega = 6.283185e10 rad/s
#   omega L = 25.132741 ohm, omega C = 0.6283185 S, 1/(omega C) = 1.591549 ohm, X = 23.541192 ohm
# With L and C swapped, X would be 0.6283 - 0.0398 = 0.5885 ohm. Without the 2 pi, f would be 15.81 GHz.
# L = 1 nH, C = 1 pF: sqrt(LC) = 3.162278e-11 s, f = 5.032921 GHz
def test_predictions_by_hand():
    assert trap.series_resonance_hz(0.4e-9, 10e-12) == pytest.approx(2.516461e9, rel=1e-6)
    assert trap.series_reactance_ohm(10e9, 0.4e-9, 10e-12) == pytest.approx(23.541192, rel=1e-6)
    assert trap.series_resonance_hz(1e-9, 1e-12) == pytest.approx(5.032921e9, rel=1e-6)


def test_predictions_take_the_stated_values():
    bench = trap.load(DESIGN)
    data = tomllib.loads(DESIGN.read_text())
    lt, ct = data["trap"]["l_nh"] * 1e-9, data["trap"]["cap"]["c_pf"] * 1e-12
    lu, cu = data["unilateral"]["l_nh"] * 1e-9, data["unilateral"]["cap"]["c_pf"] * 1e-12
    omega = 2 * math.pi * 10e9
    assert bench.f0 == 10e9 and bench.inductor_q == 10.0
    assert bench.trap.resonance_hz == pytest.approx(1 / (2 * math.pi * math.sqrt(lt * ct)), rel=1e-12)
    assert bench.unilateral.resonance_hz == pytest.approx(1 / (2 * math.pi * math.sqrt(lu * cu)), rel=1e-12)
    assert bench.predicted_reactance_ohm() == pytest.approx(omega * lt - 1 / (omega * ct), rel=1e-12)
    assert bench.trap.loss_ohm == pytest.approx(omega * lt / 10, rel=1e-12)
    assert bench.predicted_resistance_ohm() == pytest.approx(data["trap"]["res"]["r_ohm"] + omega * lt / 10,
                                                             rel=1e-12)
    assert bench.trap.capacitor == (data["trap"]["cap"]["w_um"], data["trap"]["cap"]["l_um"],
                                    data["trap"]["cap"]["m"])
    assert bench.trap.resistor == (data["trap"]["res"]["w_um"], data["trap"]["res"]["l_um"])
    assert bench.unilateral.resistor is None
    assert bench.stated_resonance_hz == 2.5e9


# SERIES RESONANCE OF A SAMPLED REACTANCE
GRID = np.linspace(1e9, 10e9, 10)


@pytest.mark.parametrize("resonance_hz", [9.99e9, 1.01e9])
def test_crossing_just_inside_the_sweep_is_found(resonance_hz):
    assert trap.series_resonance(GRID, GRID - resonance_hz) == pytest.approx(resonance_hz, rel=1e-9)


@pytest.mark.parametrize("resonance_hz", [10.01e9, 0.99e9])
def test_crossing_just_outside_the_sweep_fails(resonance_hz):
    with pytest.raises(TrapError, match="never rises through zero from 1 to 10 GHz"):
        trap.series_resonance(GRID, GRID - resonance_hz)


@pytest.mark.parametrize("sign, expected", [(1, 7e9), (-1, 3e9)])
def test_of_two_crossings_the_rising_one_is_taken(sign, expected):
    # sign 1 falls through zero at 3 GHz and rises at 7 GHz, sign -1 the other way round.
    reactance = sign * (GRID / 1e9 - 3) * (GRID / 1e9 - 7)
    assert trap.series_resonance(GRID, reactance) == pytest.approx(expected, rel=1e-9)


def test_two_rising_crossings_are_undecided():
    ghz = np.linspace(1e9, 10e9, 19) / 1e9
    with pytest.raises(TrapError, match="rises through zero 2 times .* undecided"):
        trap.series_resonance(ghz * 1e9, (ghz - 2.2) * (ghz - 4.2) * (ghz - 6.2) * (ghz - 8.2))


def test_crossing_on_a_sample_is_that_sample():
    assert trap.series_resonance(GRID, GRID - 4e9) == 4e9


def test_shortest_sweep_is_two_frequencies():
    # two samples bracketing the rise: the spline is the straight line through them
    assert trap.series_resonance([4e9, 5e9], [-1.0, 3.0]) == pytest.approx(4.25e9, rel=1e-9)
    with pytest.raises(TrapError, match="two curves of equal length"):
        trap.series_resonance([4e9], [-1.0])


def test_series_resonance_on_the_bench_grid():
    frequency = trap.Sweep(10e9).frequencies()
    omega = 2 * math.pi * frequency
    reactance = omega * 0.3402e-9 - 1 / (omega * 11.91e-12)
    assert trap.series_resonance(frequency, reactance) == pytest.approx(
        trap.series_resonance_hz(0.3402e-9, 11.91e-12), rel=1e-7)


@pytest.mark.parametrize("frequency, reactance, message", [
    (GRID, np.where(GRID == 5e9, np.nan, GRID - 4.5e9), "not a finite value"),
    (GRID, (GRID - 4.5e9)[:-1], "two curves of equal length"),
    (GRID[::-1], GRID[::-1] - 4.5e9, "do not rise"),
    (GRID[:1], GRID[:1] - 4.5e9, "two curves of equal length"),
])
def test_garbled_curve_fails(frequency, reactance, message):
    with pytest.raises(TrapError, match=message):
        trap.series_resonance(frequency, reactance)


# SWEEP
def test_sweep_holds_f0_and_resolves_a_resonance():
    sweep = trap.Sweep(10e9)
    frequency = sweep.frequencies()
    assert sweep.points == 3207 and frequency.size == 3207
    assert frequency[sweep.f0_index] == pytest.approx(10e9, rel=1e-14)
    assert sweep.start_hz <= 0.5e9 < frequency[1] and frequency[-2] < 20e9 <= sweep.stop_hz
    assert np.all(frequency[1:] / frequency[:-1] - 1 < 0.005 / 4)
    assert sweep.step == pytest.approx(0.001152, rel=1e-3)


@pytest.mark.parametrize("f0_hz", [0.5e9, 20e9])
def test_f0_outside_the_sweep_fails(f0_hz):
    with pytest.raises(TrapError, match="lies outside the sweep"):
        trap.Sweep(f0_hz)


# VERDICTS
@pytest.mark.parametrize("ratio, verdict", [(1.05, "meets"), (1.05 + 1e-6, "misses"), (0.95, "meets"),
                                            (0.95 - 1e-6, "misses"), (1.0, "meets")])
def test_resonance_verdict_just_past_the_limit(ratio, verdict):
    assert trap.resonance_verdict(ratio) == verdict


@pytest.mark.parametrize("simulated, predicted, verdict", [
    (22.0, 20.0, "meets"), (22.0 + 2e-5, 20.0, "misses"), (18.0, 20.0, "meets"), (18.0 - 2e-5, 20.0, "misses"),
    (-20.0, -20.0, "misses"), (0.0, 1e-3, "misses"), (20.0, -20.0, "misses"), (1e-3, 1e-3, "meets"),
])
def test_reactance_verdict_just_past_the_limit(simulated, predicted, verdict):
    assert trap.reactance_verdict(simulated, predicted) == verdict


def fake_check(trap_hz, unilateral_hz, reactance_ohm):
    bench = trap.load(DESIGN)
    responses = {"trap": trap.Response("trap", Path("."), np.array([10e9]), np.array([0j]), trap_hz,
                                       complex(5.0, reactance_ohm), 0.0),
                 "unilateral": trap.Response("unilateral", Path("."), np.array([10e9]), np.array([0j]),
                                             unilateral_hz, 0j, 0.0)}
    return trap.Check(bench, TT, trap.Sweep(10e9), responses, 2, 0.0)


@pytest.mark.parametrize("trap_hz, unilateral_hz, missed", [(2.38e9, 2.5e9, False), (2.5e9, 2.38e9, True)])
def test_ratio_is_trap_over_lu_cu_in_both_orders(trap_hz, unilateral_hz, missed):
    # 2.38 / 2.5 = 0.952 lies inside 5 %, 2.5 / 2.38 = 1.0504 outside
    result = fake_check(trap_hz, unilateral_hz, trap.load(DESIGN).predicted_reactance_ohm())
    assert bool(trap.misses(result)) is missed


def test_misses_name_the_figure():
    predicted = trap.load(DESIGN).predicted_reactance_ohm()
    found = trap.misses(fake_check(2.5e9, 2.5e9, -predicted))
    assert len(found) == 1 and "reactance at 10 GHz" in found[0]


# DESIGN FILE
@pytest.mark.parametrize("table, message", [
    ("trap.cap", r"missing table \[trap.cap\]"),
    ("trap.res", r"missing table \[trap.res\]"),
    ("unilateral.cap", r"missing table \[unilateral.cap\]"),
    ("trap", "missing key trap.l_nh"),
    ("unilateral", "missing key unilateral.l_nh"),
])
def test_missing_design_table_fails_naming_it(tmp_path, table, message):
    with pytest.raises(design.DesignError, match=message):
        trap.load(without_table(tmp_path, table))


@pytest.mark.parametrize("table, key, value, message", [
    ("trap", "l_nh", '"0.34"', "trap.l_nh must be a number"),
    ("unilateral.cap", "c_pf", "-7.4", "unilateral.cap.c_pf must be positive"),
    ("trap.cap", "m", "2.5", "trap.cap.m must be a whole number"),
    ("trap.res", "r_ohm", "5.748", r"trap.res.r_ohm = 5.748 ohm but its drawn size gives"),
])
def test_garbled_design_value_fails_naming_it(tmp_path, table, key, value, message):
    with pytest.raises(design.DesignError, match=message):
        trap.load(with_value(tmp_path, table, key, value))


def test_doubled_trap_capacitance_fails_naming_it(tmp_path):
    stated = tomllib.loads(DESIGN.read_text())["trap"]["cap"]["c_pf"]
    with pytest.raises(design.DesignError, match=r"trap.cap.c_pf = .* but its drawn size gives"):
        trap.load(with_value(tmp_path, "trap.cap", "c_pf", f"{2 * stated:g}"))


def test_garbled_spec_resonance_fails_naming_it(tmp_path):
    spec = with_value(tmp_path, "point", "unilateral_resonance_hz", '"2.5 GHz"', source=SPEC)
    with pytest.raises(inputs.SizingError, match="point.unilateral_resonance_hz must be a finite number"):
        trap.load(DESIGN, spec)


# DECK
def test_deck_holds_each_network_alone():
    bench, sweep = trap.load(DESIGN), trap.Sweep(10e9)
    deck = trap.render(bench, "trap", TT, sweep)
    assert "set num_threads=1" in deck and TT.model_lines() in deck
    assert "iport 0 port dc 0 ac 1" in deck and "write z.raw v(port)" in deck
    assert f"ltrap port trap_a {bench.trap.inductor_h:.15g}" in deck
    assert f"rtrap trap_a trap_b {bench.trap.loss_ohm:.15g}" in deck
    w_um, l_um = bench.trap.resistor
    assert f"xtrap_res trap_b trap_c 0 rppd w={w_um:.10g}u l={l_um:.10g}u" in deck
    w_um, l_um, count = bench.trap.capacitor
    assert f"xtrap_cap trap_c 0 cap_cmim w={w_um:.10g}u l={l_um:.10g}u m={count}" in deck
    assert not re.search(r"^[lrx]unil", deck, flags=re.MULTILINE)
    assert f".ac dec 2000 {sweep.start_hz:.15g} {sweep.stop_hz:.15g}" in deck

    deck = trap.render(bench, "unilateral", TT, sweep)
    w_um, l_um, count = bench.unilateral.capacitor
    assert f"xunil_cap unil_b 0 cap_cmim w={w_um:.10g}u l={l_um:.10g}u m={count}" in deck
    assert not re.search(r"^[lrx]trap", deck, flags=re.MULTILINE)


def test_unknown_network_fails():
    with pytest.raises(TrapError, match="no network 'input'"):
        trap.render(trap.load(DESIGN), "input", TT, trap.Sweep(10e9))


# RAW FILE
def write_raw(path, frequency, traces):
    return raw.write_raw(path, frequency, traces, "AC Analysis", "voltage")


SHORT = trap.Sweep(10e9, per_decade=4)


def short_impedance():
    return 2.0 + 1j * (SHORT.frequencies() / 1e9 - 2.5)


def test_raw_is_read_as_impedance(tmp_path):
    path = write_raw(tmp_path / "z.raw", SHORT.frequencies(), {"v(port)": short_impedance()})
    frequency, impedance = trap.read_impedance(path, SHORT)
    assert frequency == pytest.approx(SHORT.frequencies(), rel=1e-15)
    assert impedance == pytest.approx(short_impedance(), rel=1e-15)
    assert trap.series_resonance(frequency, impedance.imag) == pytest.approx(2.5e9, rel=1e-9)


def test_raw_without_the_vector_fails(tmp_path):
    path = write_raw(tmp_path / "z.raw", SHORT.frequencies(), {"v(trap_a)": short_impedance()})
    with pytest.raises(TrapError, match=r"holds no vector v\(port\)"):
        trap.read_impedance(path, SHORT)


def test_missing_or_truncated_raw_fails(tmp_path):
    with pytest.raises(TrapError, match="can't read the .ac result"):
        trap.read_impedance(tmp_path / "z.raw", SHORT)
    path = write_raw(tmp_path / "z.raw", SHORT.frequencies(), {"v(port)": short_impedance()})
    path.write_bytes(path.read_bytes()[:-16])
    with pytest.raises(TrapError, match="can't read the .ac result"):
        trap.read_impedance(path, SHORT)


def test_raw_off_the_sweep_fails(tmp_path):
    frequency = SHORT.frequencies()
    frequency[SHORT.f0_index] *= 1 + 1e-6
    with pytest.raises(TrapError, match=f"not the sweep's {SHORT.points} points"):
        trap.read_impedance(write_raw(tmp_path / "z.raw", frequency, {"v(port)": short_impedance()}), SHORT)


def test_raw_with_a_non_finite_value_fails(tmp_path):
    impedance = short_impedance()
    impedance[3] = complex("nan")
    with pytest.raises(TrapError, match=rf"vector v\(port\) is not {SHORT.points} finite values"):
        trap.read_impedance(write_raw(tmp_path / "z.raw", SHORT.frequencies(), {"v(port)": impedance}), SHORT)


# COMMAND LINE
def arguments(tmp_path, *extra):
    return cli.parser().parse_args(["trap", "--build-dir", str(tmp_path / "build"), *extra])


def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert trap.run(arguments(tmp_path)) == 1
    assert "trap: ngspice is not on PATH" in capsys.readouterr().err


def test_missing_design_file_fails(tmp_path, capsys):
    assert trap.run(arguments(tmp_path, "--design", str(tmp_path / "none.toml"))) == 1
    assert "none.toml" in capsys.readouterr().err


def test_unknown_corner_is_refused(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        arguments(tmp_path, "--corner", "nokit")
    assert stop.value.code == 2
    assert "no corner nokit" in capsys.readouterr().err


def test_no_crossing_fails(tmp_path, monkeypatch, capsys):
    def capacitive(path, sweep):
        frequency = sweep.frequencies()
        return frequency, 1.0 - 1j / (2 * math.pi * frequency * 1e-12)

    monkeypatch.setattr(trap, "read_impedance", capacitive)
    assert trap.run(arguments(tmp_path)) == 1
    assert "never rises through zero" in capsys.readouterr().err
    assert not list((tmp_path / "build").rglob("trap.json"))


def test_figures_are_taken_at_f0(tmp_path, monkeypatch):
    # Z = 3 + j (f / 1 GHz - 2.5) ohm rises through zero at 2.5 GHz and is 3 + 7.5j ohm at 10 GHz.
    def made_up(path, sweep):
        frequency = sweep.frequencies()
        return frequency, 3.0 + 1j * (frequency / 1e9 - 2.5)

    monkeypatch.setattr(trap, "read_impedance", made_up)
    result = trap.check(trap.load(DESIGN), TT, tmp_path)
    assert result.resistance_ohm == pytest.approx(3.0, abs=1e-12)
    assert result.reactance_ohm == pytest.approx(7.5, abs=1e-9)
    assert result.ratio == pytest.approx(1.0, abs=1e-12)
    assert result.responses["trap"].resonance_hz == pytest.approx(2.5e9, rel=1e-12)


def test_detuned_trap_misses(tmp_path, capsys):
    # Doubling Lt alone moves the trap resonance to 1/sqrt(2) of the Lu-Cu resonance.
    stated = tomllib.loads(DESIGN.read_text())["trap"]["l_nh"]
    path = with_value(tmp_path, "trap", "l_nh", f"{2 * stated:g}")
    assert trap.run(arguments(tmp_path, "--design", str(path))) == 1
    captured = capsys.readouterr()
    assert re.search(r"trap over Lu-Cu resonance +0\.70\d+ +0\.70\d+  misses", captured.out)
    assert "trap: the trap resonates at 0.70" in captured.err
    assert "reactance" not in captured.err


# NGSPICE
def test_trap_at_tt(tmp_path, capsys):
    data = tomllib.loads(DESIGN.read_text())
    lt, ct = data["trap"]["l_nh"] * 1e-9, data["trap"]["cap"]["c_pf"] * 1e-12
    omega = 2 * math.pi * 10e9

    assert trap.run(arguments(tmp_path)) == 0
    out = capsys.readouterr().out
    record = json.loads((tmp_path / "build" / "pa_cell" / "tt" / "trap.json").read_text())
    simulated = record["simulated"]
    assert record["corner"]["name"] == "tt" and record["sweep"]["points"] == 3207
    assert simulated["trap_resonance_hz"] == pytest.approx(2.5e9, rel=0.05)
    assert simulated["unilateral_resonance_hz"] == pytest.approx(2.5e9, rel=0.05)
    assert simulated["trap_x_ohm"] > 0
    assert simulated["trap_x_ohm"] == pytest.approx(omega * lt - 1 / (omega * ct), rel=0.10)
    assert record["verdicts"] == {"ratio": "meets", "trap_x": "meets"}
    assert "2 ngspice runs on 2 workers" in out
    for network in trap.NETWORKS:
        folder = tmp_path / "build" / "pa_cell" / "tt" / network
        assert (folder / "z.raw").is_file() and "set num_threads=1" in (folder / "bench.cir").read_text()
