import argparse
import json
import math
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np
import skrf
from spicelib import RawRead

from . import corners, design, inputs, measure, simulate

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "sparam"
SPIRAL_LIBRARY = ROOT / "models" / "spiral.lib"
TEMPLATE = "branches_sp.cir.j2"
SP_RAW = "sp.raw"
AC_RAW = "zin.raw"
COMMAND = "phoutphase stability"
SPEC = ROOT / inputs.SPEC

# BENCH
BRANCHES = ("lead", "lag")
PORTS = {"lead": 1, "lag": 2}
OUTPUT_PORT = 3
REFERENCE_OHM = 50.0
MAX_WORKERS = 2
CAPACITORS = ("input.cap", "trap.cap", "upper_gate.cap", "tank.bypass", "unilateral.cap", "combiner.lag",
              "combiner.block", "vdd.cap")
RESISTORS = ("stabiliser.res", "trap.res", "bias.feed", "upper_gate.res", "upper_gate.top",
             "vdd.res")
INDUCTORS = ("trap", "tank.lead", "tank.lag", "unilateral", "combiner.lead")
DRAWN_TOLERANCE = 0.01        # stated value of a table against the kit's value of its drawn w, l and m

# SWEEP
START_HZ = 0.1e9
STOP_HZ = 40e9
POINTS = 799                  # 50 MHz apart, so 10 GHz lies on the grid
GRID_TOLERANCE = 1e-9         # relative, of a simulated frequency against the sweep's own

# RUNS
BIAS_OFFSETS_V = (0.0, 0.3)
SUPPLY_NH = (0.0, 0.5)
ROWS = {"lead": "mu_lead", "lag": "mu_lag"}


class StabilityError(RuntimeError):
    pass


# DESIGN FILE
@dataclass(frozen=True)
class Bench:
    source: str
    name: str
    l_um: float
    lower: tuple                  # (w_um, nf)
    upper: tuple
    stack: tuple                  # (w_um, nf) of each diode of the upper gates' bias
    bias_v: float                 # quiescent lower gate
    capacitors: dict              # table -> (w_um, l_um, m)
    resistors: dict               # table -> (w_um, l_um)
    inductors: dict               # table -> H
    f0: float                     # Hz
    inductor_q: float
    spirals: dict = None          # table -> the model's instance parameters, where the design file draws a spiral

    def loss(self, name):
        return 2 * math.pi * self.f0 * self.inductors[name] / self.inductor_q


def _spec(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise StabilityError(f"can't read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise StabilityError(f"{path} is not valid TOML: {error}") from None
    values = []
    for dotted in ("operation.f0_hz", "passive.inductor_q"):
        try:
            value = design.get(data, dotted)
        except design.DesignError as error:
            raise StabilityError(f"{path}: {error}") from None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise StabilityError(f"{path}: {dotted} must be a positive number, not {value!r}")
        values.append(float(value))
    return values


def _drawn(stated, drawn, name, key, unit, scale):
    if abs(drawn / stated - 1) > DRAWN_TOLERANCE:
        raise design.DesignError(f"{name}.{key} = {stated * scale:.5g} {unit} but its drawn size gives "
                                 f"{drawn * scale:.5g} {unit}")


def stated(data, dotted, path):
    """A value of the design file, a missing or garbled one named with the file."""
    try:
        return design.get(data, dotted)
    except design.DesignError as error:
        raise design.DesignError(f"{path}: {error}") from None


def load(path="design/pa_cell.toml", spec=SPEC):
    """Every element of the bench from the design file, its drawn sizes checked against its stated values."""
    path = Path(path)
    data = design.load(path)

    def get(dotted):
        return stated(data, dotted, path)

    kit = inputs.kit_passives()
    capacitors = {}
    for name in CAPACITORS:
        w_um, l_um, count = (get(f"{name}.{key}") for key in ("w_um", "l_um", "m"))
        _drawn(get(f"{name}.c_pf") * 1e-12, count * inputs.cmim_capacitance_f(w_um, l_um, kit), f"{path}: {name}",
               "c_pf", "pF", 1e12)
        capacitors[name] = (w_um, l_um, count)
    resistors = {}
    for name in RESISTORS:
        w_um, l_um = get(f"{name}.w_um"), get(f"{name}.l_um")
        _drawn(get(f"{name}.r_ohm"), inputs.rppd_resistance_ohm(w_um, l_um, kit), f"{path}: {name}", "r_ohm",
               "ohm", 1.0)
        resistors[name] = (w_um, l_um)
    f0, inductor_q = _spec(spec)
    return Bench(source=str(path), name=path.stem, l_um=get("pa_core.l_um"),
                 lower=(get("pa_core.lower.w_um"), get("pa_core.lower.nf")),
                 upper=(get("pa_core.upper.w_um"), get("pa_core.upper.nf")),
                 stack=(get("upper_gate.stack.w_um"), get("upper_gate.stack.nf")),
                 bias_v=get("pa_core.lower.bias_v"), capacitors=capacitors, resistors=resistors,
                 inductors={name: get(f"{name}.l_nh") * 1e-9 for name in INDUCTORS}, f0=f0, inductor_q=inductor_q,
                 spirals=_spirals(data, path))


def _spirals(data, path):
    """The spiral model's parameters of every inductor table, or none where the design file draws no spirals."""
    keys = ("width_um", "space_um", "diameter_um", "turns")
    tables = {name: design.get(data, name) for name in INDUCTORS}
    drawn = [name for name, table in tables.items() if any(key in table for key in keys)]
    if not drawn:
        return {}
    found = {}
    for name in INDUCTORS:
        missing = [key for key in keys if key not in tables[name]]
        if missing:
            raise design.DesignError(f"{path}: [{name}] has no {', '.join(missing)}, which the other spirals give")
        table = tables[name]
        found[name] = (f"w={table['width_um']:.10g}u s={table['space_um']:.10g}u d={table['diameter_um']:.10g}u "
                       f"nr_r={table['turns']}")
    return found


# SWEEP
@dataclass(frozen=True)
class Sweep:
    points: int = POINTS
    start_hz: float = START_HZ
    stop_hz: float = STOP_HZ

    @property
    def step_hz(self):
        return (self.stop_hz - self.start_hz) / (self.points - 1)

    def frequencies(self):
        return np.linspace(self.start_hz, self.stop_hz, self.points)

    def index(self, frequency_hz):
        """Position of frequency_hz on the grid; a frequency off the grid stops the run."""
        position = (frequency_hz - self.start_hz) / self.step_hz
        index = round(position)
        if abs(position - index) > 1e-6 or not 0 <= index < self.points:
            raise StabilityError(f"{frequency_hz / 1e9:g} GHz is not a point of the sweep of {self.points} points "
                                 f"from {self.start_hz / 1e9:g} to {self.stop_hz / 1e9:g} GHz")
        return index


# DECK
def _environment():
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(BENCH), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    environment.filters["number"] = lambda value: f"{value:.10g}"
    return environment


def vectors():
    ports = range(1, OUTPUT_PORT + 1)
    return [f"s_{row}_{column}" for row in ports for column in ports]


def render(bench, corner, vbias_v, supply_h=0.0, sweep=None, analysis="sp", probe=None):
    if analysis == "sp" and sweep is None:
        raise StabilityError("the sp run needs a sweep")
    if analysis == "ac" and probe not in BRANCHES:
        raise StabilityError(f"the .ac run measures the input of one branch, {' or '.join(BRANCHES)}")

    def cap(name):
        w_um, l_um, count = bench.capacitors[name]
        return f"w={w_um:.10g}u l={l_um:.10g}u m={count}"

    def res(name):
        w_um, l_um = bench.resistors[name]
        return f"w={w_um:.10g}u l={l_um:.10g}u"

    def device(w_um, count):
        return f"w={w_um:.10g}u l={bench.l_um:.10g}u ng={count}"

    what = "S-parameters" if analysis == "sp" else f"input impedance of the {probe} branch"
    title = (f"phoutphase S-parameter bench, {bench.name} at {corner.name}: {what}, vbias {vbias_v:.4f} V, "
             f"supply lead {supply_h * 1e9:g} nH")
    branches = [{"name": name, "port": PORTS[name], "tank": f"tank.{name}"} for name in BRANCHES]
    return _environment().get_template(TEMPLATE).render(
        title=title, command=COMMAND, source=bench.source, corner=corner, analysis=analysis, probe=probe,
        branches=branches, output_port=OUTPUT_PORT, reference_ohm=REFERENCE_OHM, vbias=vbias_v, supply_h=supply_h,
        sweep=sweep, f0=bench.f0, cap=cap, res=res, lower=device(*bench.lower), upper=device(*bench.upper), stack=device(*bench.stack),
        inductor=lambda name: f"{bench.inductors[name]:.10g}", loss=lambda name: f"{bench.loss(name):.10g}",
        spiral=lambda name: (bench.spirals or {}).get(name), spiral_library=SPIRAL_LIBRARY if bench.spirals else None,
        output=SP_RAW if analysis == "sp" else AC_RAW, vectors=vectors())


# RAW FILE
def _trace(raw, name, path, error=StabilityError):
    try:
        return raw.get_trace(name).get_wave()
    except IndexError:
        raise error(f"{path} holds no vector {name}") from None
    except Exception as found:          # spicelib raises bare exceptions on a bad file
        raise error(f"{path}: can't read vector {name} ({found})") from None


def read_sweep(path, sweep, error, what):
    """The raw file of a run over sweep, its frequencies held against the sweep's, and those frequencies."""
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        frequency = np.real(raw.get_trace("frequency").get_wave())
    except Exception as found:          # spicelib raises bare exceptions on a bad file
        raise error(f"{path}: can't read the {what} result ({found})") from None
    expected = sweep.frequencies()
    if frequency.shape != expected.shape or not np.allclose(frequency, expected, rtol=GRID_TOLERANCE, atol=0):
        raise error(f"{path}: the frequencies are not the sweep's {sweep.points} points from "
                    f"{sweep.start_hz / 1e9:.6g} to {sweep.stop_hz / 1e9:.6g} GHz")
    return raw, frequency


def read_network(path, sweep, error=StabilityError):
    """The three-port of an sp run, its frequencies held against the sweep's."""
    raw, frequency = read_sweep(path, sweep, error, "sp")
    s = np.empty((frequency.size, OUTPUT_PORT, OUTPUT_PORT), dtype=complex)
    for name in vectors():
        _, row, column = name.split("_")
        wave = np.asarray(_trace(raw, name, path, error))
        if wave.shape != frequency.shape or not np.all(np.isfinite(wave)):
            raise error(f"{path}: vector {name} is not {frequency.size} finite values")
        s[:, int(row) - 1, int(column) - 1] = wave
    return skrf.Network(frequency=skrf.Frequency.from_f(sweep.frequencies(), unit="hz"), s=s, z0=REFERENCE_OHM)


# FIGURES
def mu(s):
    """Edwards and Sinsky's geometric stability factor of two-port S matrices (..., 2, 2), on the load side."""
    s = np.asarray(s)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def least(frequency_hz, values):
    """(least value, its frequency) over a sweep."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or values.shape != np.shape(frequency_hz) or not np.all(np.isfinite(values)):
        raise StabilityError("mu is not a finite value at every frequency of the sweep")
    index = int(np.argmin(values))
    return float(values[index]), float(frequency_hz[index])


@dataclass(frozen=True)
class BranchFigures:
    mu: np.ndarray
    least_mu: float
    least_hz: float
    input_ohm: complex            # at f0, the other ports in their reference
    s11: complex

    @property
    def s11_db(self):
        return 20 * math.log10(abs(self.s11))


def branch_figures(network, branch, f0_index):
    """mu of the branch's two-port from its input to the output, the other input in its reference."""
    port = PORTS[branch] - 1
    values = mu(network.subnetwork([port, OUTPUT_PORT - 1]).s)
    least_mu, least_hz = least(network.f, values)
    one = network.subnetwork([port])
    return BranchFigures(values, least_mu, least_hz, complex(one.z[f0_index, 0, 0]), complex(one.s[f0_index, 0, 0]))


# RUNS
@dataclass(frozen=True)
class Run:
    offset_v: float
    supply_nh: float
    vbias_v: float
    folder: Path
    frequency_hz: np.ndarray
    branches: dict                # branch -> BranchFigures
    seconds: float


def folder_name(offset_v, supply_nh):
    return f"bias_{offset_v:+.4f}v_supply_{supply_nh:.4f}nh".replace(".", "p")


def run_case(bench, corner, offset_v, supply_nh, sweep, build, spiceinit):
    folder = Path(build) / bench.name / corner.name / folder_name(offset_v, supply_nh)
    vbias_v = bench.bias_v + offset_v
    deck = render(bench, corner, vbias_v, supply_nh * 1e-9, sweep)
    start = time.perf_counter()
    files = simulate.run(deck, folder, [SP_RAW], files={".spiceinit": spiceinit})
    seconds = time.perf_counter() - start
    network = read_network(files[SP_RAW], sweep)
    f0_index = sweep.index(bench.f0)
    try:
        figures = {branch: branch_figures(network, branch, f0_index) for branch in BRANCHES}
    except StabilityError as error:
        raise StabilityError(f"{folder}: {error}") from None
    return Run(offset_v, supply_nh, vbias_v, folder, network.f, figures, seconds)


def input_impedance(bench, corner, branch, vbias_v, supply_h, folder, spiceinit):
    """Input impedance of one branch at f0 from an .ac run, 1 V at its input and the other ports in 50 ohm."""
    deck = render(bench, corner, vbias_v, supply_h, analysis="ac", probe=branch)
    files = simulate.run(deck, folder, [AC_RAW], files={".spiceinit": spiceinit})
    try:
        raw = RawRead(files[AC_RAW], dialect="ngspice", verbose=False)
        frequency = np.real(raw.get_trace("frequency").get_wave())
    except Exception as error:          # spicelib raises bare exceptions on a bad file
        raise StabilityError(f"{files[AC_RAW]}: can't read the .ac result ({error})") from None
    voltage = _trace(raw, f"v(in_{branch})", files[AC_RAW])
    current = _trace(raw, "i(vprobe)", files[AC_RAW])
    if frequency.size != 1 or not math.isclose(frequency[0], bench.f0, rel_tol=GRID_TOLERANCE):
        raise StabilityError(f"{files[AC_RAW]}: expected one point at {bench.f0:g} Hz")
    # The source's current flows into its positive node, out of the branch.
    return complex(voltage[0] / -current[0])


@dataclass
class Study:
    bench: Bench
    corner: corners.Corner
    sweep: Sweep
    runs: list
    workers: int
    seconds: float


def study(bench, corner, offsets_v=BIAS_OFFSETS_V, supplies_nh=SUPPLY_NH, build="build/stability", sweep=None,
          workers=MAX_WORKERS):
    sweep = sweep or Sweep()
    sweep.index(bench.f0)
    spiceinit = corners.spiceinit()
    start = time.perf_counter()
    cases = [(offset, supply) for offset in offsets_v for supply in supplies_nh]
    workers = min(workers, MAX_WORKERS)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_case, bench, corner, offset, supply, sweep, build, spiceinit)
                   for offset, supply in cases]
        try:
            runs = [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return Study(bench, corner, sweep, runs, workers, time.perf_counter() - start)


def worst_run(runs, branch):
    """The run of least mu for one branch."""
    if not runs:
        raise StabilityError("no run to judge")
    return min(runs, key=lambda run: run.branches[branch].least_mu)


# LIMITS
def mu_limits(path=None):
    path = Path(path) if path else ROOT / corners.LIMITS
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise StabilityError(f"can't read the limits in {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise StabilityError(f"{path} is not valid TOML: {error}") from None
    rows = {row.get("name"): row for row in data.get("spec", []) if isinstance(row, dict)}
    limits = {}
    for branch, name in ROWS.items():
        value = rows.get(name, {}).get("min")
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise StabilityError(f"{path} has no row {name} with a numeric min")
        limits[branch] = float(value)
    return limits


def verdict(value, limit):
    return "meets" if value >= limit - measure.LIMIT_TOLERANCE else "misses"


# REPORT
def _ohm(value):
    return f"{value.real:.2f}{value.imag:+.2f}j"


def _s11(value):
    return f"{20 * math.log10(abs(value)):.2f} dB at {math.degrees(np.angle(value)):+.1f} deg"


def print_report(result, limits, stream=None):
    stream = stream or sys.stdout
    bench, corner, sweep = result.bench, result.corner, result.sweep

    def line(text=""):
        print(text, file=stream)

    line(f"stability of {bench.source} at {corner.name} ({corner.vdd:g} V, {corner.temp:g} C), inductors at "
         f"Q = {bench.inductor_q:g}, sp over {sweep.points} points from {sweep.start_hz / 1e9:g} to "
         f"{sweep.stop_hz / 1e9:g} GHz")
    f0 = f"{bench.f0 / 1e9:g} GHz"
    line(f"  {'vbias (V)':>10} {'supply (nH)':>11}  {'branch':<6} {'least mu':>9} {'at (GHz)':>9}  {'verdict':<7} "
         f"{'Zin at ' + f0 + ' (ohm)':>24}  S11 at {f0}")
    for run in result.runs:
        for branch in BRANCHES:
            figures = run.branches[branch]
            line(f"  {run.vbias_v:10.3f} {run.supply_nh:11.2f}  {branch:<6} {figures.least_mu:9.3f} "
                 f"{figures.least_hz / 1e9:9.2f}  {verdict(figures.least_mu, limits[branch]):<7} "
                 f"{_ohm(figures.input_ohm):>24}  {_s11(figures.s11)}")
    for branch in BRANCHES:
        run = worst_run(result.runs, branch)
        figures = run.branches[branch]
        line(f"row {ROWS[branch]}: least mu {figures.least_mu:.3f} at {figures.least_hz / 1e9:.2f} GHz, vbias "
             f"{run.vbias_v:.3f} V, supply lead {run.supply_nh:g} nH, against {limits[branch]:g} min   "
             f"{verdict(figures.least_mu, limits[branch])}")
    median = float(np.median([run.seconds for run in result.runs]))
    line(f"{len(result.runs)} ngspice runs on {result.workers} workers in {result.seconds:.1f} s, "
         f"median run {median:.2f} s")


def record(result, limits, command):
    bench, sweep = result.bench, result.sweep

    def figures(run, branch):
        item = run.branches[branch]
        return {"mu_min": item.least_mu, "mu_min_hz": item.least_hz,
                "verdict": verdict(item.least_mu, limits[branch]),
                "zin_ohm": [item.input_ohm.real, item.input_ohm.imag], "s11": [item.s11.real, item.s11.imag],
                "s11_db": item.s11_db, "s11_deg": math.degrees(np.angle(item.s11))}

    rows = {}
    for branch in BRANCHES:
        run = worst_run(result.runs, branch)
        rows[ROWS[branch]] = {"mu_min": run.branches[branch].least_mu, "mu_min_hz": run.branches[branch].least_hz,
                              "vbias_v": run.vbias_v, "supply_nh": run.supply_nh, "min": limits[branch],
                              "verdict": verdict(run.branches[branch].least_mu, limits[branch])}
    return {
        "made_by": command, "design": bench.source,
        "corner": {"name": result.corner.name, "vdd_v": result.corner.vdd, "temp_c": result.corner.temp},
        "f0_hz": bench.f0, "inductor_q": bench.inductor_q, "reference_ohm": REFERENCE_OHM,
        "sweep": {"points": sweep.points, "start_hz": sweep.start_hz, "stop_hz": sweep.stop_hz},
        "rows": rows,
        "runs": [{"bias_offset_v": run.offset_v, "vbias_v": run.vbias_v, "supply_nh": run.supply_nh,
                  "folder": str(run.folder), "run_s": run.seconds,
                  "branches": {branch: figures(run, branch) for branch in BRANCHES},
                  "mu": {branch: run.branches[branch].mu.tolist() for branch in BRANCHES}}
                 for run in result.runs],
        "frequency_hz": result.runs[0].frequency_hz.tolist(),
        "workers": result.workers, "seconds": result.seconds,
    }


# COMMAND LINE
HELP = "check the stability and input match of both branches from an S-parameter run of the bench"


def number_list(text, least=None):
    try:
        values = [float(part) for part in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of numbers") from None
    if not all(math.isfinite(value) for value in values):
        raise argparse.ArgumentTypeError(f"{text!r} holds a value that is not finite")
    if least is not None and any(value < least for value in values):
        raise argparse.ArgumentTypeError(f"{text!r} holds a value below {least:g}")
    if len({round(value, 4) for value in values}) != len(values):
        raise argparse.ArgumentTypeError(f"{text!r} gives one value twice")
    return values


def corner_name(text):
    try:
        return corners.pick(corners.load(ROOT / corners.LIMITS), [text])[0]
    except corners.CornerError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def add_arguments(parser):
    parser.add_argument("--design", default="design/pa_cell.toml", help="the design file (default: %(default)s)")
    parser.add_argument("--corner", type=corner_name, default="tt", help="locked corner (default: %(default)s)")
    parser.add_argument("--bias-offset", type=number_list, default=",".join(f"{value:g}" for value in BIAS_OFFSETS_V),
                        help="lower gate bias above the quiescent bias in V, comma-separated (default: %(default)s)")
    parser.add_argument("--supply-nh", type=lambda text: number_list(text, least=0.0),
                        default=",".join(f"{value:g}" for value in SUPPLY_NH),
                        help="inductance in series with vdd in nH, comma-separated (default: %(default)s)")
    parser.add_argument("--build-dir", default="build/stability", help="parent of the run folders and the JSON")


def run(args):
    command = " ".join([COMMAND, "--design", args.design, "--corner", args.corner.name,
                        "--bias-offset", ",".join(f"{value:g}" for value in args.bias_offset),
                        "--supply-nh", ",".join(f"{value:g}" for value in args.supply_nh)])
    try:
        limits = mu_limits()
        bench = load(args.design)
        result = study(bench, args.corner, args.bias_offset, args.supply_nh, args.build_dir)
    except (StabilityError, design.DesignError, inputs.SizingError, simulate.SimulationError, corners.CornerError,
            OSError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    print_report(result, limits)
    out = Path(args.build_dir) / bench.name / args.corner.name / "stability.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record(result, limits, command), indent=1) + "\n")
    print(f"figures written to {out}")
    return 0
