import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from . import corners, design, inputs, measure, simulate, stability

ROOT = stability.ROOT
BENCH = ROOT / "benches" / "trap"
TEMPLATE = "network_z.cir.j2"
RAW = "z.raw"
VECTOR = "v(port)"
COMMAND = "phoutphase trap"
SPEC = stability.SPEC
NETWORKS = ("trap", "unilateral")
MAX_WORKERS = 2

# SWEEP
LOW_HZ = 0.5e9
HIGH_HZ = 20e9
PER_DECADE = 2000             # 0.115 % a step
SPLINE_REACH = 3              # points either side of a crossing that the local cubic takes

# VERDICTS
RESONANCE_TOLERANCE = 0.05    # trap resonance over the Lu-Cu resonance
REACTANCE_TOLERANCE = 0.10    # trap reactance at f0 against omega Lt - 1/(omega Ct)


class TrapError(RuntimeError):
    pass


# PREDICTIONS
def series_resonance_hz(inductance_h, capacitance_f):
    return 1 / (2 * math.pi * math.sqrt(inductance_h * capacitance_f))


def series_reactance_ohm(frequency_hz, inductance_h, capacitance_f):
    omega = 2 * math.pi * frequency_hz
    return omega * inductance_h - 1 / (omega * capacitance_f)


# DESIGN FILE
@dataclass(frozen=True)
class Network:
    name: str
    inductor_h: float
    loss_ohm: float               # omega0 L / Q of the ideal inductor
    capacitor: tuple              # (w_um, l_um, m)
    capacitor_f: float            # as the design file states it
    resistor: tuple = None        # (w_um, l_um)
    resistor_ohm: float = 0.0     # as the design file states it

    @property
    def resonance_hz(self):
        return series_resonance_hz(self.inductor_h, self.capacitor_f)


@dataclass(frozen=True)
class Bench:
    source: str
    name: str
    f0: float                     # Hz
    inductor_q: float
    stated_resonance_hz: float    # the spec's Lu-Cu resonance
    networks: dict                # name -> Network

    @property
    def trap(self):
        return self.networks["trap"]

    @property
    def unilateral(self):
        return self.networks["unilateral"]

    def predicted_reactance_ohm(self):
        return series_reactance_ohm(self.f0, self.trap.inductor_h, self.trap.capacitor_f)

    def predicted_resistance_ohm(self):
        return self.trap.resistor_ohm + self.trap.loss_ohm


def load(path="design/pa_cell.toml", spec=SPEC):
    """Both networks of the design file, with every table checked as the stability bench checks it."""
    path = Path(path)
    checked = stability.load(path, spec)
    data = design.load(path)

    def stated(dotted):
        return stability.stated(data, dotted, path)

    resonance_hz = inputs.load_spec(spec)["point.unilateral_resonance_hz"]
    trap = Network("trap", checked.inductors["trap"], checked.loss("trap"), checked.capacitors["trap.cap"],
                   stated("trap.cap.c_pf") * 1e-12, checked.resistors["trap.res"], stated("trap.res.r_ohm"))
    unilateral = Network("unilateral", checked.inductors["unilateral"], checked.loss("unilateral"),
                         checked.capacitors["unilateral.cap"], stated("unilateral.cap.c_pf") * 1e-12)
    return Bench(source=checked.source, name=checked.name, f0=checked.f0, inductor_q=checked.inductor_q,
                 stated_resonance_hz=resonance_hz, networks={"trap": trap, "unilateral": unilateral})


# SWEEP
@dataclass(frozen=True)
class Sweep:
    """A decade sweep from about LOW_HZ to about HIGH_HZ laid so that f0 is one of its points."""
    f0_hz: float
    per_decade: int = PER_DECADE
    low_hz: float = LOW_HZ
    high_hz: float = HIGH_HZ

    def __post_init__(self):
        if not self.low_hz < self.f0_hz < self.high_hz:
            raise TrapError(f"f0 = {self.f0_hz / 1e9:g} GHz lies outside the sweep from "
                            f"{self.low_hz / 1e9:g} to {self.high_hz / 1e9:g} GHz")

    def _steps(self, ratio):
        return math.ceil(self.per_decade * math.log10(ratio) - 1e-9)

    @property
    def below(self):
        return self._steps(self.f0_hz / self.low_hz)

    @property
    def above(self):
        return self._steps(self.high_hz / self.f0_hz)

    @property
    def points(self):
        return self.below + self.above + 1

    @property
    def f0_index(self):
        return self.below

    @property
    def step(self):
        return 10 ** (1 / self.per_decade) - 1

    def frequencies(self):
        return self.f0_hz * 10 ** (np.arange(-self.below, self.above + 1) / self.per_decade)

    @property
    def start_hz(self):
        return float(self.frequencies()[0])

    @property
    def stop_hz(self):
        return float(self.frequencies()[-1])


# DECK
def _environment():
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(BENCH), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    environment.filters["number"] = lambda value: f"{value:.15g}"
    return environment


def render(bench, network, corner, sweep):
    if network not in NETWORKS:
        raise TrapError(f"no network {network!r}; the bench has {', '.join(NETWORKS)}")

    def cap(size):
        w_um, l_um, count = size
        return f"w={w_um:.10g}u l={l_um:.10g}u m={count}"

    def res(size):
        w_um, l_um = size
        return f"w={w_um:.10g}u l={l_um:.10g}u"

    what = "gate trap" if network == "trap" else "Lu-Cu network"
    title = f"phoutphase trap bench, {bench.name} at {corner.name}: impedance of the {what} alone"
    return _environment().get_template(TEMPLATE).render(
        title=title, command=COMMAND, source=bench.source, corner=corner, network=bench.networks[network],
        sweep=sweep, cap=cap, res=res, output=RAW)


# RAW FILE
def read_impedance(path, sweep):
    """Z over the sweep from v(port) of a run driven by 1 A, its frequencies held against the sweep's."""
    raw, frequency = stability.read_sweep(path, sweep, TrapError, ".ac")
    try:
        wave = np.asarray(stability._trace(raw, VECTOR, path))
    except stability.StabilityError as error:
        raise TrapError(str(error)) from None
    if wave.shape != frequency.shape or not np.all(np.isfinite(wave)):
        raise TrapError(f"{path}: vector {VECTOR} is not {frequency.size} finite values")
    return sweep.frequencies(), wave.astype(complex)


# RESONANCE
def series_resonance(frequency_hz, reactance_ohm):
    """Where the reactance rises through zero, placed by brentq on a local cubic spline.

    A fall through zero (a parallel resonance) is passed over. More than one rise leaves the
    series resonance undecided and stops the check.
    """
    frequency = np.asarray(frequency_hz, dtype=float)
    reactance = np.asarray(reactance_ohm, dtype=float)
    if frequency.ndim != 1 or frequency.shape != reactance.shape or frequency.size < 2:
        raise TrapError("the reactance and its frequencies must be two curves of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(reactance))):
        raise TrapError("the reactance is not a finite value at every frequency of the sweep")
    if not np.all(np.diff(frequency) > 0):
        raise TrapError("the sweep's frequencies do not rise")

    rising = np.flatnonzero((reactance[:-1] < 0) & (reactance[1:] >= 0))
    span = f"{frequency[0] / 1e9:.4g} to {frequency[-1] / 1e9:.4g} GHz"
    if rising.size == 0:
        raise TrapError(f"the reactance never rises through zero from {span}, so there is no series resonance")
    if rising.size > 1:
        places = ", ".join(f"{frequency[index] / 1e9:.4g}" for index in rising)
        raise TrapError(f"the reactance rises through zero {rising.size} times from {span} (near {places} GHz), "
                        f"so the series resonance is undecided")

    index = int(rising[0])
    if reactance[index + 1] == 0:
        return float(frequency[index + 1])
    window = slice(max(index - SPLINE_REACH, 0), min(index + SPLINE_REACH + 2, frequency.size))
    spline = CubicSpline(frequency[window], reactance[window])
    return float(brentq(lambda value: float(spline(value)), frequency[index], frequency[index + 1],
                        xtol=1e-6, rtol=1e-12))


# RUNS
@dataclass(frozen=True)
class Response:
    network: str
    folder: Path
    frequency_hz: np.ndarray
    impedance_ohm: np.ndarray
    resonance_hz: float
    at_f0_ohm: complex
    seconds: float


def run_network(bench, network, corner, sweep, build, spiceinit):
    folder = Path(build) / bench.name / corner.name / network
    deck = render(bench, network, corner, sweep)
    start = time.perf_counter()
    files = simulate.run(deck, folder, [RAW], files={".spiceinit": spiceinit})
    seconds = time.perf_counter() - start
    frequency, impedance = read_impedance(files[RAW], sweep)
    try:
        resonance = series_resonance(frequency, impedance.imag)
    except TrapError as error:
        raise TrapError(f"{network} in {folder}: {error}") from None
    return Response(network, folder, frequency, impedance, resonance, complex(impedance[sweep.f0_index]), seconds)


@dataclass
class Check:
    bench: Bench
    corner: corners.Corner
    sweep: Sweep
    responses: dict               # network -> Response
    workers: int
    seconds: float

    @property
    def ratio(self):
        return self.responses["trap"].resonance_hz / self.responses["unilateral"].resonance_hz

    @property
    def predicted_ratio(self):
        return self.bench.trap.resonance_hz / self.bench.unilateral.resonance_hz

    @property
    def reactance_ohm(self):
        return self.responses["trap"].at_f0_ohm.imag

    @property
    def resistance_ohm(self):
        return self.responses["trap"].at_f0_ohm.real


def check(bench, corner, build="build/trap", workers=MAX_WORKERS):
    sweep = Sweep(bench.f0)
    spiceinit = corners.spiceinit()
    workers = max(1, min(workers, MAX_WORKERS))
    start = time.perf_counter()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {network: pool.submit(run_network, bench, network, corner, sweep, build, spiceinit)
                   for network in NETWORKS}
        try:
            responses = {network: future.result() for network, future in futures.items()}
        except BaseException:
            for future in futures.values():
                future.cancel()
            raise
    return Check(bench, corner, sweep, responses, workers, time.perf_counter() - start)


# VERDICTS
def resonance_verdict(ratio):
    return "meets" if abs(ratio - 1) <= RESONANCE_TOLERANCE + measure.LIMIT_TOLERANCE else "misses"


def reactance_verdict(simulated_ohm, predicted_ohm):
    """Within REACTANCE_TOLERANCE of the prediction, which must be inductive, so the simulation is too."""
    if not predicted_ohm > 0:
        return "misses"
    within = abs(simulated_ohm / predicted_ohm - 1) <= REACTANCE_TOLERANCE + measure.LIMIT_TOLERANCE
    return "meets" if within else "misses"


def misses(result):
    """Every verdict the check misses, as messages; an empty list means both are met."""
    bench = result.bench
    found = []
    if resonance_verdict(result.ratio) != "meets":
        found.append(f"the trap resonates at {result.ratio:.4f} times the Lu-Cu resonance, "
                     f"outside 1 +/- {RESONANCE_TOLERANCE:g}")
    predicted = bench.predicted_reactance_ohm()
    if reactance_verdict(result.reactance_ohm, predicted) != "meets":
        found.append(f"the trap's reactance at {bench.f0 / 1e9:g} GHz is {result.reactance_ohm:.3f} ohm against "
                     f"{predicted:.3f} ohm predicted; it must be inductive and within "
                     f"{REACTANCE_TOLERANCE * 100:g} %")
    return found


# REPORT
def rows(result):
    """(figure, predicted, simulated, verdict) of the table."""
    bench, responses = result.bench, result.responses
    predicted_x = bench.predicted_reactance_ohm()
    return [
        ("Lu-Cu resonance (GHz)", bench.unilateral.resonance_hz / 1e9, responses["unilateral"].resonance_hz / 1e9,
         ""),
        ("trap resonance (GHz)", bench.trap.resonance_hz / 1e9, responses["trap"].resonance_hz / 1e9, ""),
        ("trap over Lu-Cu resonance", result.predicted_ratio, result.ratio, resonance_verdict(result.ratio)),
        (f"trap X at {bench.f0 / 1e9:g} GHz (ohm)", predicted_x, result.reactance_ohm,
         reactance_verdict(result.reactance_ohm, predicted_x)),
        (f"trap R at {bench.f0 / 1e9:g} GHz (ohm)", bench.predicted_resistance_ohm(), result.resistance_ohm, ""),
    ]


def print_report(result, stream=None):
    stream = stream or sys.stdout
    bench, corner, sweep = result.bench, result.corner, result.sweep

    def line(text=""):
        print(text, file=stream)

    line(f"gate trap against the Lu-Cu network, {bench.source} at {corner.name} ({corner.vdd:g} V, "
         f"{corner.temp:g} C), inductors at Q = {bench.inductor_q:g}")
    line(f".ac over {sweep.points} points from {sweep.start_hz / 1e9:.4f} to {sweep.stop_hz / 1e9:.4f} GHz, "
         f"{sweep.per_decade} a decade ({sweep.step * 100:.3f} % a step), {bench.f0 / 1e9:g} GHz on the grid")
    line(f"  {'figure':<28} {'predicted':>10} {'simulated':>10}  verdict")
    for figure, predicted, simulated, verdict in rows(result):
        line(f"  {figure:<28} {predicted:10.4f} {simulated:10.4f}  {verdict}")
    line(f"limits: trap over Lu-Cu resonance within {RESONANCE_TOLERANCE * 100:g} %, trap X at f0 inductive and "
         f"within {REACTANCE_TOLERANCE * 100:g} % of the prediction")
    line(f"spec states the Lu-Cu resonance at {bench.stated_resonance_hz / 1e9:g} GHz")
    timings = ", ".join(f"{network} {result.responses[network].seconds:.2f} s" for network in NETWORKS)
    line(f"{len(result.responses)} ngspice runs on {result.workers} workers in {result.seconds:.2f} s ({timings})")


def record(result, command):
    bench, sweep = result.bench, result.sweep
    predicted_x = bench.predicted_reactance_ohm()
    return {
        "made_by": command, "design": bench.source,
        "corner": {"name": result.corner.name, "vdd_v": result.corner.vdd, "temp_c": result.corner.temp},
        "f0_hz": bench.f0, "inductor_q": bench.inductor_q, "stated_resonance_hz": bench.stated_resonance_hz,
        "sweep": {"points": sweep.points, "per_decade": sweep.per_decade, "start_hz": sweep.start_hz,
                  "stop_hz": sweep.stop_hz},
        "predicted": {"unilateral_resonance_hz": bench.unilateral.resonance_hz,
                      "trap_resonance_hz": bench.trap.resonance_hz, "ratio": result.predicted_ratio,
                      "trap_x_ohm": predicted_x, "trap_r_ohm": bench.predicted_resistance_ohm()},
        "simulated": {"unilateral_resonance_hz": result.responses["unilateral"].resonance_hz,
                      "trap_resonance_hz": result.responses["trap"].resonance_hz, "ratio": result.ratio,
                      "trap_x_ohm": result.reactance_ohm, "trap_r_ohm": result.resistance_ohm},
        "verdicts": {"ratio": resonance_verdict(result.ratio),
                     "trap_x": reactance_verdict(result.reactance_ohm, predicted_x)},
        "limits": {"ratio_tolerance": RESONANCE_TOLERANCE, "trap_x_tolerance": REACTANCE_TOLERANCE},
        "runs": {network: {"folder": str(response.folder), "run_s": response.seconds}
                 for network, response in result.responses.items()},
        "workers": result.workers, "seconds": result.seconds,
    }


# COMMAND LINE
HELP = "check the gate trap's resonance and its reactance at f0 against the Lu-Cu network in ngspice"


def add_arguments(parser):
    parser.add_argument("--design", default="design/pa_cell.toml", help="the design file (default: %(default)s)")
    parser.add_argument("--corner", type=stability.corner_name, default="tt",
                        help="locked corner (default: %(default)s)")
    parser.add_argument("--build-dir", default="build/trap", help="parent of the run folders and the JSON "
                                                                  "(default: %(default)s)")


def run(args):
    command = f"{COMMAND} --design {args.design} --corner {args.corner.name} --build-dir {args.build_dir}"
    try:
        bench = load(args.design)
        result = check(bench, args.corner, args.build_dir)
    except (TrapError, stability.StabilityError, design.DesignError, inputs.SizingError, simulate.SimulationError,
            corners.CornerError, OSError) as error:
        print(f"trap: {error}", file=sys.stderr)
        return 1
    print_report(result)
    out = Path(args.build_dir) / bench.name / args.corner.name / "trap.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record(result, command), indent=1) + "\n")
    print(f"figures written to {out}")
    found = misses(result)
    for message in found:
        print(f"trap: {message}", file=sys.stderr)
    return 1 if found else 0
