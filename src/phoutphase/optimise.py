import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import corners, design, design_file, measure, outphase, params, power_path, simulate, sizing, sparam
from .branch import HEADROOM_DB
from .inputs import SizingError

ROOT = Path(__file__).resolve().parents[2]
SPEC = "spec/pa10g.toml"
DEVICES = "build/devices"
BUILD = "build/optimise"
STUDY = "pa_cell"
SAMPLER_SEED = 1
SAMPLERS = ("tpe", "random")
COMMAND = "phoutphase optimise"

XSCHEM_RC = ROOT / "xschem" / "xschemrc"
SPIRAL_LIBRARY = ROOT / "models" / "spiral.lib"
OUTPHASE_SCHEMATIC = ROOT / "xschem" / "tb_outphase.sch"
SPARAM_SCHEMATIC = ROOT / "xschem" / "tb_sparam.sch"
CELL_SCHEMATIC = ROOT / "xschem" / "pa_cell.sch"
SWEEP_CONTROL = ROOT / "benches" / "outphase" / "sweep.ctl"
STRESS_CONTROL = ROOT / "benches" / "outphase" / "stress.ctl"
SPARAM_CONTROL = ROOT / "benches" / "sparam" / "pa_cell.ctl"


class OptimiseError(ValueError):
    pass


class TrialFailure(RuntimeError):
    """A trial that could not be judged; the study records it as failed with this message."""


class Infeasible(RuntimeError):
    """A trial stopped before its runs because its sizes already break a constraint."""


# KNOBS
@dataclass(frozen=True)
class Knob:
    name: str
    key: str                  # spec key, table path and key
    low: float
    high: float
    kind: str                 # "float" or "count"
    step: float
    enabled: bool = True


# A row that is not enabled keeps its key at the sizing's own choice; doc/optimiser.md gives each one's reason.
ALL_KNOBS = (
    Knob("xc_over_rl", "point.xc_over_rl", 1.25, 1.5, "float", 0.01),
    Knob("fingers", "point.fingers", 204, 312, "count", 12),    # 12 keeps the replica of ratio 6 an even count
    Knob("knee_v", "point.knee_v", 0.06, 0.12, "float", 0.001, enabled=False),
    Knob("lower_gate_v", "point.lower_gate_v", 0.45, 0.6, "float", 0.005),
    Knob("upper_gate_share", "point.upper_gate_share", 0.38, 0.49, "float", 0.005),
    Knob("tank_theta_deg", "point.tank_theta_deg", 60.0, 90.0, "float", 1.0),
    Knob("unilateral_resonance_hz", "point.unilateral_resonance_hz", 1.9e9, 3.5e9, "float", 0.05e9),
    Knob("spiral_outer_max_um", "passive.spiral_outer_max_um", 125.0, 250.0, "float", 5.0),
    Knob("tank_lead_width_um", "spiral.tank_lead.width_um", 3.0, 14.0, "float", 0.5, enabled=False),
    Knob("tank_lead_turns", "spiral.tank_lead.turns", 1, 2, "count", 1, enabled=False),
    Knob("tank_lag_width_um", "spiral.tank_lag.width_um", 3.0, 20.0, "float", 0.5, enabled=False),
    Knob("tank_lag_turns", "spiral.tank_lag.turns", 1, 2, "count", 1, enabled=False),
    Knob("unilateral_width_um", "spiral.unilateral.width_um", 3.0, 14.0, "float", 0.5, enabled=False),
    Knob("unilateral_turns", "spiral.unilateral.turns", 1, 2, "count", 1, enabled=False),
    Knob("trap_width_um", "spiral.trap.width_um", 5.0, 14.0, "float", 0.5, enabled=False),
    Knob("trap_turns", "spiral.trap.turns", 1, 2, "count", 1, enabled=False),
    Knob("combiner_width_um", "spiral.combiner.width_um", 3.0, 14.0, "float", 0.5, enabled=False),
    Knob("combiner_turns", "spiral.combiner.turns", 1, 2, "count", 1, enabled=False),
    Knob("bias_res_ohm", "bias.res_ohm", 800.0, 1300.0, "float", 10.0, enabled=False),
    Knob("bias_cap_f", "bias.cap_f", 7.5e-12, 10e-12, "float", 0.5e-12, enabled=False),
    Knob("bias_replica_ratio", "bias.replica_ratio", 4, 6, "count", 1, enabled=False),
)
KNOBS = tuple(knob for knob in ALL_KNOBS if knob.enabled)
DRIVE_KEY = "point.rated_drive_dbm"


def knob_value(knob, value):
    """A knob's value on its grid and within its range, or OptimiseError."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise OptimiseError(f"knob {knob.name}: {value!r} is not a finite number")
    if not knob.low - 1e-9 * abs(knob.low) <= value <= knob.high + 1e-9 * abs(knob.high):
        raise OptimiseError(f"knob {knob.name}: {value:g} lies outside {knob.low:g} to {knob.high:g}")
    steps = (value - knob.low) / knob.step
    if abs(steps - round(steps)) > 1e-6:
        raise OptimiseError(f"knob {knob.name}: {value:g} is not on its {knob.step:g} grid from {knob.low:g}")
    if knob.kind == "count":
        return int(round(value))
    return float(round(knob.low + round(steps) * knob.step, 12))


def normalised(values, knobs=KNOBS):
    """Each knob's value as a share of its range, for distances between trials."""
    return {knob.name: (values[knob.name] - knob.low) / (knob.high - knob.low) for knob in knobs
            if knob.name in values}


# SPEC OF A TRIAL
HEADER = re.compile(r"^\[\s*([A-Za-z0-9_.]+)\s*\]\s*(#.*)?$")


def _toml_value(value):
    if isinstance(value, bool):
        raise OptimiseError(f"{value!r} is not a number")
    if isinstance(value, int):
        return str(value)
    return repr(float(value))


def _lookup(data, dotted):
    node = data
    for part in dotted.split("."):
        if not isinstance(node, dict) or part not in node:
            return None
        node = node[part]
    return node


def spec_with(text, values, where="the spec"):
    """The spec's text with each dotted key set to its value, comments kept; a key not in it is added."""
    lines = text.splitlines()
    for dotted, value in values.items():
        table, _, key = dotted.rpartition(".")
        rendered = _toml_value(value)
        headers = [number for number, line in enumerate(lines) if (found := HEADER.match(line))
                   and found.group(1) == table]
        if len(headers) > 1:
            raise OptimiseError(f"{where} holds table [{table}] twice")
        if not headers:
            lines += ["", f"[{table}]", f"{key} = {rendered}"]
            continue
        start = headers[0] + 1
        end = next((number for number in range(start, len(lines)) if lines[number].lstrip().startswith("[")),
                   len(lines))
        pattern = re.compile(rf"^(\s*{re.escape(key)}\s*=\s*)([^#]*?)(\s*#.*)?$")
        for number in range(start, end):
            found = pattern.match(lines[number])
            if found:
                lines[number] = found.group(1) + rendered + (found.group(3) or "")
                break
        else:
            lines.insert(start, f"{key} = {rendered}")
    result = "\n".join(lines) + "\n"
    try:
        data = tomllib.loads(result)
    except tomllib.TOMLDecodeError as error:
        raise OptimiseError(f"{where} with the trial's values is not valid TOML: {error}") from None
    for dotted, value in values.items():
        if _lookup(data, dotted) != value:
            raise OptimiseError(f"{where}: key {dotted} did not take the value {value!r}")
    return result


def seed_values(text, knobs=KNOBS):
    """The knobs' values in the committed spec; a knob whose key it leaves out is left to the sizing."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError:
        return None
    values = {}
    for knob in knobs:
        value = _lookup(data, knob.key)
        if value is not None:
            values[knob.name] = knob_value(knob, value)
    return values


# ROWS AND THE WORST CORNER
OBJECTIVE_ROWS = ("psat", "de_peak", "gain", "mu_lead", "mu_lag", "steady")
SCREEN_ROWS = ("psat", "de_peak", "gain")
CONSTRAINT_ROWS = ("de_6db", "area", "steady", "soa")
EXTRACTION_V = 0.05           # kept under row soa for what extraction moves
ROUTING_SHARE = 0.1           # of row area, left for routing
PICK = {"min": min, "max": max}     # the worst of a lower bound is its least value, of an upper bound its greatest


@dataclass(frozen=True)
class Row:
    name: str
    bound: str                # "min" or "max"
    limit: float


def read_toml(path):
    """A TOML file's tables; one that can't be read or parsed fails with its reason."""
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise OptimiseError(f"can't read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise OptimiseError(f"{path} is not valid TOML: {error}") from None


def read_rows(path=corners.LIMITS, names=OBJECTIVE_ROWS + CONSTRAINT_ROWS):
    """The rows of the locked table by name, each with its one bound."""
    path = Path(path)
    data = read_toml(path)
    found = {}
    for name in names:
        entries = [row for row in data.get("spec", []) if isinstance(row, dict) and row.get("name") == name]
        if len(entries) != 1:
            raise OptimiseError(f"{path} holds {len(entries)} rows named {name}, not one")
        bounds = [bound for bound in PICK if bound in entries[0]]
        if len(bounds) != 1:
            raise OptimiseError(f"{path}: row {name} must have exactly one of min and max")
        limit = entries[0][bounds[0]]
        if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not math.isfinite(limit) or limit == 0:
            raise OptimiseError(f"{path}: row {name} has no usable {bounds[0]} ({limit!r})")
        found[name] = Row(name, bounds[0], float(limit))
    return found


def _figure(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise OptimiseError(f"{where}: {value!r} is not a finite number")
    return float(value)


def worst(row, figures, names):
    """(corner, value) at the worst of the named corners; a tie goes to the first in their order."""
    if not names:
        raise OptimiseError(f"row {row.name}: no corner to judge")
    missing = [name for name in names if name not in figures]
    if missing:
        raise OptimiseError(f"row {row.name}: no figure at {', '.join(missing)}")
    values = {name: _figure(figures[name], f"row {row.name} at {name}") for name in names}
    value = PICK[row.bound](values.values())
    return next(name for name in names if values[name] == value), value


def margin(row, value):
    """How far a value lies inside its row, over the limit's size; negative for a miss."""
    value = _figure(value, f"row {row.name}")
    if row.bound == "min":
        return (value - row.limit) / abs(row.limit)
    return (row.limit - value) / abs(row.limit)


def breach(bound, value, limit, scale):
    """A constraint's value for optuna: how far value lies past limit, over scale; 0 or less is feasible."""
    value = _figure(value, "constraint")
    if bound == "min":
        return (limit - value) / abs(scale)
    return (value - limit) / abs(scale)


def least_margin(rows, figures, names, chosen):
    """The least margin over the chosen rows at each one's worst corner, with the row and corner it comes from."""
    found = []
    for name in chosen:
        corner, value = worst(rows[name], figures.get(name, {}), names)
        found.append((margin(rows[name], value), name, corner))
    return min(found, key=lambda item: item[0])


# RECORDS AND STAGES
SAVED_CYCLES = 12
PERIOD_S = 100e-12


@dataclass(frozen=True)
class Record:
    cycles: int
    step_ps: float

    def tran(self):
        step = self.step_ps * 1e-12
        return (f"tran {step:.6g} {self.cycles * PERIOD_S:.6g} {(self.cycles - SAVED_CYCLES) * PERIOD_S:.6g} "
                f"{step:.6g}")

    def words(self):
        return f"{self.cycles} cycles at {self.step_ps:g} ps"


SIGNOFF_RECORD = Record(120, 0.5)
ALL_CORNERS = ("tt", "ss_hot", "ss_hot_cap_low", "ss_cold", "ff_cold", "ff_hot")


@dataclass(frozen=True)
class Plan:
    rating_corners: tuple = ("ff_cold", "ff_hot")
    screen_corners: tuple = ("ss_hot_cap_low", "ss_hot", "ss_cold")
    full_corners: tuple = ALL_CORNERS
    locate: Record = Record(30, 1.0)      # the rating's coarse sweep, which only places the peaks
    stress: Record = Record(40, 0.5)      # every other run of the rating
    sweep: Record = Record(60, 1.0)       # the screen and the full sweep
    steady: Record = SIGNOFF_RECORD
    rating_runs: int = 120                # caps, for the whole stage
    screen_runs: int = 30
    full_runs: int = 288
    sparam_decks: int = 6
    steady_runs: int = 12

    def cap(self, stage):
        return getattr(self, f"{stage}_runs" if stage != "sparam" else "sparam_decks")


RECORD_KEYS = ("locate", "stress", "sweep", "steady")
CORNER_KEYS = ("rating_corners", "screen_corners", "full_corners")
CAP_KEYS = ("rating_runs", "screen_runs", "full_runs", "sparam_decks", "steady_runs")


def load_plan(path, known=ALL_CORNERS):
    """The default plan with the keys that a plan file gives in its place."""
    path = Path(path)
    data = read_toml(path)
    unknown = sorted(set(data) - set(RECORD_KEYS + CORNER_KEYS + CAP_KEYS))
    if unknown:
        raise OptimiseError(f"{path}: unknown key {', '.join(unknown)}")
    changes = {}
    for key in CORNER_KEYS:
        if key in data:
            value = data[key]
            if not isinstance(value, list) or not value or not all(name in known for name in value):
                raise OptimiseError(f"{path}: {key} must list locked corners ({', '.join(known)}), not {value!r}")
            changes[key] = tuple(value)
    for key in RECORD_KEYS:
        if key in data:
            value = data[key]
            if not isinstance(value, dict) or set(value) != {"cycles", "step_ps"}:
                raise OptimiseError(f"{path}: {key} must be a table of cycles and step_ps")
            cycles, step = value["cycles"], value["step_ps"]
            if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles <= SAVED_CYCLES:
                raise OptimiseError(f"{path}: {key}.cycles must be a whole number above {SAVED_CYCLES}")
            if isinstance(step, bool) or not isinstance(step, (int, float)) or not 0 < step <= 10:
                raise OptimiseError(f"{path}: {key}.step_ps must lie above 0 and at most 10")
            changes[key] = Record(cycles, float(step))
    for key in CAP_KEYS:
        if key in data:
            value = data[key]
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise OptimiseError(f"{path}: {key} must be a whole number above 0")
            changes[key] = value
    return replace(Plan(), **changes)


# NETLISTS OF A TRIAL
def _tool(name):
    found = shutil.which(name)
    if found is None:
        raise OptimiseError(f"{name} is not on PATH")
    return found


def netlist(schematic, out_folder, name, params_tcl, settings=""):
    """One xschem netlist of a schematic with the trial's parameter file, checked as the Makefile checks it."""
    for variable in ("PDK_ROOT", "PDK"):
        if not os.environ.get(variable):
            raise OptimiseError(f"{variable} is not set, so xschem can't find the kit")
    home = Path(os.environ.get("HOME") or out_folder)
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    out_folder.mkdir(parents=True, exist_ok=True)
    tcl = f"set undo_type memory; source {params_tcl}" + (f"; {settings}" if settings else "")
    command = [_tool("xschem"), "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEM_RC), "--tcl", tcl,
               "-o", str(out_folder), "-N", name, str(schematic)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    path = out_folder / name
    if done.returncode != 0 or not path.is_file():
        raise OptimiseError(f"xschem wrote no {path} (exit {done.returncode}): "
                            f"{(done.stdout + done.stderr).strip()[-400:]}")
    text = path.read_text()
    if re.search(r"=\?|tcleval|read_data", text):
        raise OptimiseError(f"{path} holds an unresolved parameter or script")
    return path


@dataclass(frozen=True)
class Netlists:
    cell: Path
    outphase: Path = None
    sparam: Path = None


def render_netlists(folder, design_path, control=None, with_sparam=False, search="backoff"):
    """params.tcl of the design file, the cell's netlist and the testbenches, all in the folder.

    search names what the outphasing deck's control script searches, as the Makefile's SEARCH does.
    """
    numbers = {name: number for number, name in outphase.SEARCHES.items()}
    if search not in numbers:
        raise OptimiseError(f"the outphasing deck has no search {search!r}")
    try:
        text = params.render(design.load(design_path), str(design_path))
    except design.DesignError as error:
        raise OptimiseError(f"{design_path}: {error}") from None
    tcl = folder / "params.tcl"
    tcl.write_text(text)
    out = folder / "netlist"
    cell = netlist(CELL_SCHEMATIC, out, "pa_cell.spice", tcl, "set top_is_subckt 1")
    if not re.search(r"^\.subckt pa_cell ", cell.read_text(), re.MULTILINE):
        raise OptimiseError(f"{cell} holds no subcircuit pa_cell")
    bench = netlist(OUTPHASE_SCHEMATIC, out, "tb_outphase.spice", tcl,
                    f"set outphase_search {numbers[search]}; "
                    f"set outphase_control {control or SWEEP_CONTROL}")
    found = Netlists(cell, bench)
    if with_sparam:
        found = replace(found, sparam=netlist(SPARAM_SCHEMATIC, out, "tb_sparam.spice", tcl,
                                              f"set sparam_control {SPARAM_CONTROL}"))
    return found


def circuit(testbench, with_control=False):
    """The testbench below its title line, to the end of its control block or to its start."""
    text = Path(testbench).read_text()
    body = text.split("\n", 1)[1] if "\n" in text else ""
    if with_control:
        if "\n.endc" not in body:
            raise OptimiseError(f"{testbench} has no control block")
        return body.split("\n.endc")[0] + "\n.endc"
    if "\n.control" not in body:
        raise OptimiseError(f"{testbench} has no control block")
    return body.split("\n.control")[0]


def deck(title, corner, cell, body):
    """A deck as signoff builds one: the corner's models and vdd, the spiral model and the cell, then the bench."""
    return "\n".join([title, corner.model_lines(), f".param vdd={corner.vdd:g}", f'.include "{SPIRAL_LIBRARY}"',
                      f'.include "{cell}"', body, ".end", ""])


# DERIVED SWEEP
# The trial's full sweep is the outphase bench's control script with the trial's record, and with the gain
# bench's drive search run at theta_max after the back-off search, so that the two share one peak search.
GAIN_ENTRY = ["set stage = 5", "set high_db = 0", "set low_db = -$gain_step_db", "set brackets = 1",
              "set offset = $low_db", "set queue = ( $peak_theta )"]
BACKOFF_ENDS = (
    ["if $side < 0", "  set side = 1", "else", "  set stage = 7", "end"],
    ["if $side < 0", "  set side = 1", "  set stage = 3", "else", "  set stage = 7", "end"],
)


def _replace_once(text, old, new, what):
    count = text.count(old)
    if count != 1:
        raise OptimiseError(f"{SWEEP_CONTROL.name}: {what} appears {count} times, not once")
    return text.replace(old, new)


def derived_sweep(text, record):
    """The outphase bench's sweep.ctl with another record and the gain search after the back-off search."""
    text = _replace_once(text, "\nset cycles = 120\n", f"\nset cycles = {record.cycles}\n", "set cycles = 120")
    text = _replace_once(text, "\nset step = 0.5e-12\n", f"\nset step = {record.step_ps * 1e-12:.6g}\n",
                         "set step = 0.5e-12")
    for block in BACKOFF_ENDS:
        indent = " " * 12
        old = "\n".join(indent + line for line in block)
        new = "\n".join(indent + line if line.strip() != "set stage = 7"
                        else "\n".join(indent + "  " + entry for entry in GAIN_ENTRY) for line in block)
        text = _replace_once(text, "\n" + old + "\n", "\n" + new + "\n", "the end of the back-off search")
    return text


# RUNS OF A TRIAL
PORT_VECTORS = ("v(out)", "v(supply)", "i(vsupply)", "v(in_lead)", "i(vin_lead)", "v(in_lag)", "i(vin_lag)")
STRESS_VECTORS = tuple(dict.fromkeys(vector for terminals in (outphase.DEVICES | outphase.BIAS_DEVICES).values()
                                     for vector in terminals if vector))
LEADS_H = outphase.SUPPLY_LEADS_H
RUN_TABLE = "runs.txt"


@dataclass(frozen=True)
class Point:
    supply_h: float
    theta_deg: float
    offset_db: float


class Bench:
    """The runs of one trial in its own folder, counted by stage against the plan's caps."""

    def __init__(self, folder, netlists, plan, spec, drive_dbm, locked):
        self.folder = Path(folder)
        self.netlists = netlists
        self.plan = plan
        self.f0 = spec["operation.f0_hz"]
        self.load_ohm = spec["operation.rl_ohm"]
        self.drive_dbm = drive_dbm
        self.corners = {corner.name: corner for corner in locked}
        self.counts = Counter()
        self.batches = Counter()
        self.seconds = Counter()        # wall time of each stage's runs, recorded and never a limit
        self.lock = threading.Lock()

    def reserve(self, stage, count):
        cap = self.plan.cap(stage)
        with self.lock:
            if self.counts[stage] + count > cap:
                raise OptimiseError(f"stage {stage} would take {self.counts[stage] + count} runs, above its cap "
                                    f"of {cap}")
            self.counts[stage] += count

    def spent(self, stage, seconds):
        with self.lock:
            self.seconds[stage] += seconds

    def header(self, stress):
        return outphase.Header("stress" if stress else "backoff", self.drive_dbm, self.f0, self.load_ohm)

    def points(self, stage, name, points, record, stress=False):
        """Samples of a batch of points, run one after another by one ngspice in a folder of their own."""
        if not points:
            return []
        self.reserve(stage, len(points))
        with self.lock:
            self.batches[stage, name] += 1
            folder = self.folder / stage / name / f"batch_{self.batches[stage, name]:02d}"
        vectors = " ".join(PORT_VECTORS + (STRESS_VECTORS if stress else ()))
        lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
        for number, point in enumerate(points, start=1):
            lines += ["destroy all", f"alterparam supply_h = {point.supply_h:.6g}",
                      f"alterparam theta = {point.theta_deg:.10g}", f"alterparam offset_db = {point.offset_db:.10g}",
                      "reset", record.tran(), "linearize", f"wrdata point_{number}.txt {vectors}"]
        lines += [f"echo ran {len(points)} points", ".endc"]
        body = circuit(self.netlists.outphase) + "\n" + "\n".join(lines)
        text = deck(f"{stage} runs of a trial at {name}", self.corners[name], self.netlists.cell, body)
        names = [outphase.POINT_FILE.format(number) for number in range(1, len(points) + 1)]
        started = time.monotonic()
        simulate.run(text, folder, names, files={".spiceinit": corners.spiceinit()})
        self.spent(stage, time.monotonic() - started)
        header = self.header(stress)
        samples = []
        lines = [f"# {stage} at {name}, {record.words()}, drive {self.drive_dbm:g} dBm plus the offset",
                 "point supply_h theta_deg offset_db output_dbm efficiency_pct unsteady_pct stress_v pair"]
        for number, point in enumerate(points, start=1):
            path = folder / outphase.POINT_FILE.format(number)
            run = outphase.Run(number, point.supply_h, point.theta_deg, point.offset_db)
            try:
                sample = outphase.measure_run(path, run, header)
            except (measure.MeasureError, outphase.OutphaseError) as error:
                raise OptimiseError(f"{stage} at {name}, run {number}: {error}") from None
            samples.append(sample)
            found = measure.worst_stress(sample.stress) if stress else None
            lines.append(f"{number} {point.supply_h:g} {point.theta_deg:.6f} {point.offset_db:.6f} "
                         f"{measure.dbm(sample.output_w):.6f} {sample.efficiency_pct:.6f} {sample.unsteady_pct:.6f} "
                         + (f"{abs(found.voltage):.6f} {found.device}_{found.pair}" if found else "- -"))
            path.unlink()
        (folder / RUN_TABLE).write_text("\n".join(lines) + "\n")
        return samples


# RATING
# The coarse sweep at the locate record only places the peaks. Each peak near the greatest is placed by a parabola
# through its coarse neighbours and taken as the best of three runs PROBE_DEG apart about it; the drive then
# follows the secant of each peak's voltage against the drive offset, every peak run again at each step.
RATING_NEAR = outphase.STRESS_NEAR
RATING_KEEP = 0.005           # a peak this far below the greatest is run only once, at the rated drive
PROBE_DEG = 2.0
PROBE_REACH_DEG = 6.0         # how far beyond its flanks a moving peak is followed in one step
RATING_TOLERANCE_V = 2e-3
RATING_ROUNDS = 20            # a guard on the loop; the stage's cap on runs is the limit
RATING_CEILING_DB = 12.0      # above the starting drive; a corner whose stress stays under the limit there binds nothing
FIRST_SLOPE_V_PER_DB = 0.05
LARGEST_STEP_DB = 6.0
COARSE_DEG = outphase.STRESS_COARSE_DEG
COARSE_STEP_DEG = outphase.STRESS_STEP_DEG
PERIOD_DEG = outphase.PERIOD_DEG


def vertex(angles, values, reach=0.0):
    """(angle, value) at the top of the parabola through three points, or the greatest point where it has none.

    A top beyond the points is taken up to reach outside them, and no further.
    """
    (a, fa), (b, fb), (c, fc) = sorted(zip(angles, values))
    best = max(((a, fa), (b, fb), (c, fc)), key=lambda item: item[1])
    if not a < b < c:
        return best
    curvature = ((fc - fb) / (c - b) - (fb - fa) / (b - a)) / (c - a)
    if curvature >= 0:
        return best
    slope = (fb - fa) / (b - a) - curvature * (b - a)      # of the parabola at a
    top = min(max(a - slope / (2 * curvature), a - reach), c + reach)
    if reach == 0 and not a <= top <= c:
        return best
    return top, fa + slope * (top - a) + curvature * (top - a) ** 2


@dataclass
class Peak:
    supply_h: float
    theta_deg: float
    history: list = field(default_factory=list)     # (offset dB, greatest terminal voltage at offset + headroom)
    device: str = ""
    first_slope: float = FIRST_SLOPE_V_PER_DB

    def slope(self):
        """V/dB on the secant of the last two runs, the first slope before there are two, or None where the
        secant is flat."""
        if len(self.history) > 1:
            (earlier, before), (offset, volts) = self.history[-2:]
            if offset != earlier:
                secant = (volts - before) / (offset - earlier)
                return secant if secant > 1e-4 else None
        return self.first_slope

    def root(self, target):
        """The offset at which the voltage reaches target, on the secant of the last two runs; the largest step
        towards it where the secant is flat."""
        offset, volts = self.history[-1]
        slope = self.slope()
        if slope is None:
            return offset + math.copysign(LARGEST_STEP_DB, target - volts)
        return offset + max(-LARGEST_STEP_DB, min(LARGEST_STEP_DB, (target - volts) / slope))


@dataclass(frozen=True)
class Allowed:
    corner: str
    offset_db: float
    voltage_v: float
    device: str
    theta_deg: float
    supply_h: float
    bound: bool = True        # False: every terminal stays under the limit up to the ceiling, offset_db


def _pair(sample):
    found = measure.worst_stress(sample.stress)
    return f"{found.device} {found.pair}"


def _run_peaks(bench, name, peaks, offset):
    points = [Point(peak.supply_h, peak.theta_deg, offset + HEADROOM_DB) for peak in peaks]
    samples = bench.points("rating", name, points, bench.plan.stress, stress=True)
    for peak, sample in zip(peaks, samples):
        peak.history.append((offset, sample.stress_v))
        peak.device = _pair(sample)
    return samples


def _coarse_vertex(values, index):
    angles = [COARSE_DEG[index] - COARSE_STEP_DEG, COARSE_DEG[index], COARSE_DEG[index] + COARSE_STEP_DEG]
    return vertex(angles, [values[(index - 1) % len(values)], values[index], values[(index + 1) % len(values)]])


def place_peaks(bench, name, centres, offset):
    """Each peak at offset, the best of three runs PROBE_DEG apart about its coarse vertex, all in one batch."""
    angles = [(lead, centre + shift) for lead, centre in centres for shift in (-PROBE_DEG, 0.0, PROBE_DEG)]
    points = [Point(lead, angle % PERIOD_DEG, offset + HEADROOM_DB) for lead, angle in angles]
    samples = bench.points("rating", name, points, bench.plan.stress, stress=True)
    peaks = []
    for index in range(0, len(samples), 3):
        best = max(samples[index:index + 3], key=lambda sample: sample.stress_v)
        peaks.append(Peak(best.run.supply_h, best.run.theta_deg, [(offset, best.stress_v)], _pair(best)))
    return peaks


def allowed_drive(bench, name, limit_v, start_db=0.0):
    """The greatest drive offset whose terminals all lie within limit_v HEADROOM_DB above it, and where it binds.

    The greatest terminal voltage at the returned offset lies within RATING_TOLERANCE_V under limit_v, or else
    under it at RATING_CEILING_DB above start_db, which is returned as not bound. At the slow corners the stress
    can level off under the limit as the drive rises.
    """
    ceiling = start_db + RATING_CEILING_DB
    coarse_points = [Point(lead, theta, start_db + HEADROOM_DB) for lead in LEADS_H for theta in COARSE_DEG]
    coarse = bench.points("rating", name, coarse_points, bench.plan.locate, stress=True)
    by_lead = {lead: [sample.stress_v for sample in coarse if sample.run.supply_h == lead] for lead in LEADS_H}
    greatest = max(max(values) for values in by_lead.values())
    found = {(lead, index): _coarse_vertex(values, index) for lead, values in by_lead.items()
             for index in measure.periodic_peaks(values, RATING_NEAR) if values[index] >= RATING_NEAR * greatest}
    top = max(value for _, value in found.values())
    peaks = place_peaks(bench, name, [(lead, angle) for (lead, _), (angle, value) in found.items()
                                      if value >= (1 - RATING_KEEP) * top], start_db)
    checked = [Peak(lead, angle % PERIOD_DEG) for (lead, _), (angle, value) in found.items()
               if value < (1 - RATING_KEEP) * top]

    target = limit_v - RATING_TOLERANCE_V / 2
    offset = start_db
    below = above = None      # the greatest offset run with every peak under the window, the least with one over
    for _ in range(RATING_ROUNDS):
        binding = max(peaks, key=lambda peak: peak.history[-1][1])
        volts = binding.history[-1][1]
        if volts > limit_v:
            above = offset if above is None else min(above, offset)
        elif volts < limit_v - RATING_TOLERANCE_V:
            below = offset if below is None else max(below, offset)
        if limit_v - RATING_TOLERANCE_V <= volts <= limit_v:
            # Settled: run the far peaks once and the binding peak's flanks, since its angle moves with the drive.
            flanks = [Peak(binding.supply_h, (binding.theta_deg + shift) % PERIOD_DEG) for shift in (-PROBE_DEG, PROBE_DEG)]
            _run_peaks(bench, name, checked + flanks, offset)
            over = [peak for peak in checked if peak.history[-1][1] > limit_v]
            checked = []
            angles = [binding.theta_deg - PROBE_DEG, binding.theta_deg, binding.theta_deg + PROBE_DEG]
            values = [flanks[0].history[-1][1], volts, flanks[1].history[-1][1]]
            top, predicted = vertex(angles, values, reach=PROBE_REACH_DEG)
            if not over and max(values) <= limit_v and predicted <= limit_v:
                chosen = max([binding] + flanks, key=lambda peak: peak.history[-1][1])
                return Allowed(name, offset, chosen.history[-1][1], chosen.device, chosen.theta_deg,
                               chosen.supply_h)
            peaks += over
            if max(values) > limit_v or predicted > limit_v:
                # The binding peak moves to where the flanks put its top, and is run there at this drive.
                moved = Peak(binding.supply_h, top % PERIOD_DEG, first_slope=binding.slope() or FIRST_SLOPE_V_PER_DB)
                _run_peaks(bench, name, [moved], offset)
                peaks[peaks.index(binding)] = moved
            below = None      # the new peaks were not run where the others were under
        if offset >= ceiling and volts < limit_v - RATING_TOLERANCE_V:
            _run_peaks(bench, name, checked, offset)
            if all(peak.history[-1][1] < limit_v - RATING_TOLERANCE_V for peak in checked):
                return Allowed(name, offset, volts, binding.device, binding.theta_deg, binding.supply_h, bound=False)
            peaks += checked
            checked = []
            below = None
        guess = min(min(peak.root(target) for peak in peaks), ceiling)
        if below is not None and above is not None and not below < guess < above:
            guess = (below + above) / 2       # the secant left the bracket: bisect it
        elif above is not None and guess >= above:
            guess = above - LARGEST_STEP_DB
        elif below is not None and guess <= below:
            guess = min(below + LARGEST_STEP_DB, ceiling)
        offset = guess
        _run_peaks(bench, name, peaks, offset)
    raise OptimiseError(f"rating at {name}: the greatest terminal voltage did not settle within "
                        f"{RATING_TOLERANCE_V * 1e3:g} mV under {limit_v:g} V in {RATING_ROUNDS} steps of the drive")


def each(names, function, workers=1):
    """function of every name, in their order; with workers above 1, that many at once."""
    if workers <= 1:
        return {name: function(name) for name in names}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(zip(names, pool.map(function, names)))


def rate(bench, names, limit_v, workers=1):
    """Each corner's allowed drive offset, and the least of them."""
    allowed = each(names, lambda name: allowed_drive(bench, name, limit_v), workers)
    least = min(names, key=lambda name: allowed[name].offset_db)
    return allowed[least], allowed


# SCREEN AT THE SLOW CORNERS
# A few runs with the 0.5 nH supply lead, the worse of the two for psat, de_peak and de_6db at tt, ss_hot and
# ss_hot_cap_low on the seed: a parabola places theta_max, and a secant in the drive finds the gain.
SCREEN_LEAD_H = 0.5e-9
SCREEN_DEG = (70.0, 90.0, 110.0)
SCREEN_SHIFTS = 2
GAIN_START_DB = -6.0
GAIN_STEPS = 3
GAIN_LEAST_STEP_DB = 0.25
BACKOFF_DB = outphase.BACKOFF_DB
BRANCHES = 2


@dataclass(frozen=True)
class Screened:
    corner: str
    psat_dbm: float
    theta_max_deg: float
    de_peak_pct: float
    gain_db: float
    runs: int


def _dbm(sample):
    return measure.dbm(sample.output_w)


def _around(samples, key):
    """The best sample by key with its neighbours in theta, or None where the best lies at an end."""
    ordered = sorted(samples, key=lambda sample: sample.run.theta_deg)
    best = max(range(len(ordered)), key=lambda index: key(ordered[index]))
    if best == 0 or best == len(ordered) - 1:
        return None, ordered[best]
    return ordered[best - 1:best + 2], ordered[best]


def screen_corner(bench, name):
    record = bench.plan.sweep
    samples = bench.points("screen", name, [Point(SCREEN_LEAD_H, theta, 0.0) for theta in SCREEN_DEG], record)
    for _ in range(SCREEN_SHIFTS):
        three, best = _around(samples, _dbm)
        if three:
            break
        step = SCREEN_DEG[1] - SCREEN_DEG[0]
        lowest = min(sample.run.theta_deg for sample in samples)
        theta = best.run.theta_deg + (step if best.run.theta_deg > lowest else -step)
        samples += bench.points("screen", name, [Point(SCREEN_LEAD_H, theta, 0.0)], record)
    else:
        three, best = _around(samples, _dbm)
        if not three:
            raise OptimiseError(f"screen at {name}: the output still grows at {best.run.theta_deg:g} deg, the end of "
                                f"{len(samples)} angles")
    taken = [sample.run.theta_deg for sample in samples]
    for key in (_dbm, lambda sample: sample.efficiency_pct):
        three, _ = _around(samples, key)
        if three:
            theta = vertex([sample.run.theta_deg for sample in three], [key(sample) for sample in three])[0]
            if min(abs(theta - angle) for angle in taken) > 0.5:
                samples += bench.points("screen", name, [Point(SCREEN_LEAD_H, theta, 0.0)], record)
                taken.append(theta)
    peak = max(samples, key=_dbm)
    psat = _dbm(peak)
    de_peak = max(sample.efficiency_pct for sample in samples)

    # GAIN
    target = psat - BACKOFF_DB
    lowered = []
    offset = GAIN_START_DB
    for _ in range(GAIN_STEPS):
        lowered += bench.points("screen", name, [Point(SCREEN_LEAD_H, peak.run.theta_deg, offset)], record)
        lowered.sort(key=lambda sample: sample.run.offset_db)
        below = [sample for sample in lowered if _dbm(sample) <= target]
        above = [sample for sample in lowered if _dbm(sample) >= target]
        if below and above:
            low, high = below[-1], above[0]
            break
        near = sorted(lowered, key=lambda sample: abs(_dbm(sample) - target))[:2]
        slope = 1.0
        if len(near) == 2 and _dbm(near[0]) != _dbm(near[1]):
            slope = max(0.2, (_dbm(near[0]) - _dbm(near[1])) / (near[0].run.offset_db - near[1].run.offset_db))
        offset = near[0].run.offset_db + (target - _dbm(near[0])) / slope
        # A step too small to cross the target would repeat a run.
        if min(abs(offset - sample.run.offset_db) for sample in lowered) < GAIN_LEAST_STEP_DB:
            offset = near[0].run.offset_db + math.copysign(GAIN_LEAST_STEP_DB, target - _dbm(near[0]))
    else:
        raise OptimiseError(f"screen at {name}: {GAIN_STEPS} drives do not bracket Psat - {BACKOFF_DB:g} dB "
                            f"({target:.3f} dBm)")
    if _dbm(high) == _dbm(low):
        drive = low.run.offset_db
    else:
        drive = low.run.offset_db + (target - _dbm(low)) / (_dbm(high) - _dbm(low)) * (high.run.offset_db -
                                                                                      low.run.offset_db)
    gain = target - (bench.drive_dbm + drive + 10 * math.log10(BRANCHES))
    return Screened(name, float(psat), float(peak.run.theta_deg), float(de_peak), float(gain),
                    len(samples) + len(lowered))


# FULL SWEEP
FULL_RUNS_A_CORNER = 48       # the derived sweep: 17 to 24 runs for each supply lead


@dataclass(frozen=True)
class Swept:
    corner: str
    figures: dict             # outphase post script's names
    notes: tuple
    samples: tuple


def full_corner(bench, name):
    folder = bench.folder / "full" / name
    body = circuit(bench.netlists.outphase, with_control=True)
    text = deck(f"full sweep of a trial at {name}", bench.corners[name], bench.netlists.cell, body)
    started = time.monotonic()
    simulate.run(text, folder, [outphase.POINTS], files={".spiceinit": corners.spiceinit()})
    bench.spent("full", time.monotonic() - started)
    log = (folder / simulate.LOG).read_text(errors="replace")
    ends = outphase.DECK_END.findall(log)
    try:
        header, runs = outphase.read_points(folder)
    except outphase.OutphaseError as error:
        raise OptimiseError(f"full sweep at {name}: {error}") from None
    if not ends or int(ends[-1]) != len(runs):
        raise OptimiseError(f"full sweep at {name}: the deck did not finish its sweep ({len(runs)} runs listed)")
    bench.reserve("full", len(runs))
    try:
        header, samples = outphase.read_samples(folder)
        grouped = {}
        for sample in samples:
            grouped.setdefault(sample.run.supply_h, []).append(sample)
        cases = [grouped[lead] for lead in sorted(grouped)]
        if sorted(grouped) != sorted(LEADS_H):
            raise OptimiseError(f"full sweep at {name}: supply leads {sorted(grouped)} H, not both of {LEADS_H}")
        backoff = outphase.Header("backoff", header.available_dbm, header.f0, header.load_ohm)
        gain = outphase.Header("gain", header.available_dbm, header.f0, header.load_ohm)
        lines, notes = outphase.figures([outphase.case_figures(case, backoff) for case in cases], backoff)
        gain_lines, gain_notes = outphase.figures([outphase.case_figures(case, gain) for case in cases], gain)
    except (outphase.OutphaseError, measure.MeasureError) as error:
        raise OptimiseError(f"full sweep at {name}: {error}") from None
    table = [f"# full sweep at {name}, {bench.plan.sweep.words()}, drive {header.available_dbm:g} dBm plus the offset",
             "point supply_h theta_deg offset_db output_dbm efficiency_pct unsteady_pct"]
    table += [f"{sample.run.number} {sample.run.supply_h:g} {sample.run.theta_deg:.6f} {sample.run.offset_db:.6f} "
              f"{measure.dbm(sample.output_w):.6f} {sample.efficiency_pct:.6f} {sample.unsteady_pct:.6f}"
              for sample in samples]
    (folder / RUN_TABLE).write_text("\n".join(table) + "\n")
    for path in folder.glob("point_*.txt"):
        path.unlink()
    figures = dict(lines) | {key: value for key, value in gain_lines if key == "branch_gain_db"}
    return Swept(name, figures, tuple(notes + gain_notes), tuple(samples))


def sparam_corner(bench, name):
    outputs = [sparam.RUNS] + [sparam.RAW.format(number) for number in range(1, 7)]
    folder = bench.folder / "sparam" / name
    bench.reserve("sparam", 1)
    body = circuit(bench.netlists.sparam, with_control=True)
    text = deck(f"S-parameters of a trial at {name}", bench.corners[name], bench.netlists.cell, body)
    started = time.monotonic()
    simulate.run(text, folder, outputs, files={".spiceinit": corners.spiceinit()})
    bench.spent("sparam", time.monotonic() - started)
    try:
        lines, _ = sparam.report(folder)
    except sparam.SparamError as error:
        raise OptimiseError(f"sparam at {name}: {error}") from None
    for path in folder.glob("sp_*"):
        path.unlink()
    return dict(lines)


def steady_corner(bench, name, swept):
    """Row steady's figure at one corner: the full-drive run of least output of each supply lead, run again with
    the steady record, since the shorter record's own steady figure does not rank the runs as 120 cycles do."""
    chosen = []
    for lead in LEADS_H:
        full = [sample for sample in swept.samples if sample.run.supply_h == lead and sample.run.offset_db == 0]
        if not full:
            raise OptimiseError(f"steady at {name}: the full sweep holds no run at full drive with the "
                                f"{lead * 1e9:g} nH lead")
        least = min(full, key=lambda sample: sample.output_w).run
        chosen.append(Point(least.supply_h, least.theta_deg, least.offset_db))
    samples = bench.points("steady", name, chosen, bench.plan.steady)
    return max(sample.unsteady_pct for sample in samples)


# ONE TRIAL
TRIAL_ERRORS = (OptimiseError, SizingError, corners.CornerError, design.DesignError, measure.MeasureError,
                simulate.SimulationError, outphase.OutphaseError, sparam.SparamError, OSError)
FULL_FIGURES = {"psat": "psat_dbm", "de_peak": "de_peak_pct", "de_6db": "de_6db_pct", "gain": "branch_gain_db"}
MU_FIGURES = {"mu_lead": "mu_lead_min", "mu_lag": "mu_lag_min"}


@dataclass
class Context:
    spec_path: str
    spec_text: str
    devices: str
    plan: Plan
    rows: dict
    locked: tuple
    seed_de_6db: float = None     # the seed's worst-corner de_6db, which every other trial must reach
    start_dbm: float = None       # the seed's rated drive, where the other trials' ratings start
    corner_workers: int = 1       # corners of one trial at once, while it runs alone


class Hooks:
    """What a trial hands to the study as it goes; this one keeps it in dicts, for tests and checks."""

    def __init__(self):
        self.attributes = {}
        self.constraints = {}
        self.intermediate = None

    def attribute(self, name, value):
        self.attributes[name] = value

    def constraint(self, name, value):
        self.constraints[name] = value

    def screened(self, value):
        self.intermediate = value

    def infeasible(self, message):
        raise Infeasible(message)

    def predicted(self, value, message):
        """The sizing predicts a miss of row psat at the rated drive: value is the prediction's margin."""
        self.intermediate = value
        raise Infeasible(message)


# Every trial's spec holds the sizing's Psat prediction to row psat itself: the 1 dB margin is kept for a design
# that no simulation checks, and a trial's Psat is simulated.
TRIAL_KEYS = {"margin.psat_db": 0.0}


def size_spec(folder, context, values):
    """Write a trial's spec, size it and write its design file, as `phoutphase size` would."""
    folder.mkdir(parents=True, exist_ok=True)
    spec_path = folder / "spec.toml"
    spec_path.write_text(spec_with(context.spec_text, values | TRIAL_KEYS, context.spec_path))
    result = sizing.build(spec_path, context.devices)
    design_path = folder / "pa_cell.toml"
    design_path.write_text(design_file.render(result, str(spec_path)))
    return result, design_path


def evaluate(context, folder, values, hooks):
    """The trial's least normalised margin over the objective's rows; hooks.screened may stop it after the screen."""
    plan, rows = context.plan, context.rows
    folder = Path(folder).resolve()
    keys = {knob.key: values[knob.name] for knob in KNOBS if knob.name in values}
    workers = context.corner_workers

    # SIZING AT THE STARTING DRIVE
    start = {} if context.start_dbm is None else {DRIVE_KEY: context.start_dbm}
    result, design_path = size_spec(folder / "rating", context, keys | start)
    area_limit = (1 - ROUTING_SHARE) * rows["area"].limit
    hooks.attribute("area_um2", result.area.total_um2)
    hooks.constraint("area", breach("max", result.area.total_um2, area_limit, area_limit))
    if result.area.total_um2 > area_limit:
        hooks.infeasible(f"the estimated area of {result.area.total_um2:.0f} um2 lies above {area_limit:.0f} um2, "
                         f"row area less {ROUTING_SHARE:.0%} for routing")
    start_dbm = result.spec.get(DRIVE_KEY)
    if start_dbm is None:
        raise OptimiseError(f"{context.spec_path} gives no {DRIVE_KEY}, where the rating starts")
    bench = Bench(folder, render_netlists(folder / "rating", design_path), plan, result.spec, start_dbm,
                  context.locked)

    # RATING
    limit_v = rows["soa"].limit - EXTRACTION_V
    binding, allowed = rate(bench, plan.rating_corners, limit_v, workers)
    rated = math.floor(100 * (start_dbm + binding.offset_db) + 1e-6) / 100
    hooks.attribute("rated_dbm", rated)
    hooks.attribute("allowed_dbm", {name: start_dbm + found.offset_db for name, found in allowed.items()})
    hooks.attribute("rating", f"{binding.corner}: {binding.device} {binding.voltage_v:.4f} V at "
                              f"{binding.theta_deg:.2f} deg with the {binding.supply_h * 1e9:g} nH lead")

    # SIZING AT THE RATED DRIVE
    try:
        result, design_path = size_spec(folder, context, keys | {DRIVE_KEY: rated})
    except power_path.PsatShortfall as error:
        value = margin(rows["psat"], error.reached_dbm)
        hooks.predicted(value, f"at the rated drive the sizing predicts Psat {error.reached_dbm:.2f} dBm at "
                               f"{error.corner}, below row psat ({value:+.4f}): {error}")
    control = folder / "sweep.ctl"
    control.write_text(derived_sweep(SWEEP_CONTROL.read_text(), plan.sweep))
    bench.netlists = render_netlists(folder, design_path, control, with_sparam=True)
    bench.drive_dbm = rated

    # SCREEN
    screened = each(plan.screen_corners, lambda name: screen_corner(bench, name), workers)
    figures = {"psat": {name: found.psat_dbm for name, found in screened.items()},
               "de_peak": {name: found.de_peak_pct for name, found in screened.items()},
               "gain": {name: found.gain_db for name, found in screened.items()}}
    least, row, corner = least_margin(rows, figures, plan.screen_corners, SCREEN_ROWS)
    hooks.attribute("screen", {row_name: figures[row_name] for row_name in SCREEN_ROWS})
    hooks.attribute("screen_margin", f"{least:+.4f} ({row} at {corner})")
    hooks.attribute("runs", dict(bench.counts))
    hooks.attribute("seconds", {stage: round(value, 1) for stage, value in bench.seconds.items()})
    hooks.screened(least)

    # FULL SWEEP, MU AND STEADY
    def full(name):
        swept = full_corner(bench, name)
        return swept, sparam_corner(bench, name), steady_corner(bench, name, swept)

    figures = {row_name: {} for row_name in OBJECTIVE_ROWS + ("de_6db",)}
    for name, (swept, found, steady) in each(plan.full_corners, full, workers).items():
        for row_name, key in FULL_FIGURES.items():
            if key in swept.figures:
                figures[row_name][name] = float(swept.figures[key])
        for row_name, key in MU_FIGURES.items():
            figures[row_name][name] = float(found[key])
        figures["steady"][name] = float(steady)
    hooks.attribute("figures", figures)
    hooks.attribute("runs", dict(bench.counts))
    hooks.attribute("seconds", {stage: round(value, 1) for stage, value in bench.seconds.items()})
    margins = {row_name: margin(rows[row_name], worst(rows[row_name], figures[row_name], plan.full_corners)[1])
               for row_name in OBJECTIVE_ROWS}
    hooks.attribute("margins", margins)
    de_6db = worst(rows["de_6db"], figures["de_6db"], plan.full_corners)[1]
    hooks.attribute("de_6db_pct", de_6db)
    reference = de_6db if context.seed_de_6db is None else context.seed_de_6db
    hooks.constraint("de_6db", breach("min", de_6db, reference, rows["de_6db"].limit))
    steady = worst(rows["steady"], figures["steady"], plan.full_corners)[1]
    hooks.constraint("steady", breach("max", steady, rows["steady"].limit, rows["steady"].limit))
    least, row, corner = least_margin(rows, figures, plan.full_corners, OBJECTIVE_ROWS)
    hooks.attribute("least", f"{least:+.4f} ({row} at {corner})")
    return least


# STUDY
PRUNE_AFTER = 4               # completed trials before any is pruned
PRUNE_STEP = 1                # the screen's intermediate value


def make_sampler(kind, seed):
    import optuna
    if kind == "tpe":
        return optuna.samplers.TPESampler(seed=seed)
    if kind == "random":
        return optuna.samplers.RandomSampler(seed=seed)
    raise OptimiseError(f"no sampler {kind!r}; give one of {', '.join(SAMPLERS)}")


def open_study(storage, name, kind, seed, context):
    """The study by name in storage, made with its settings the first time and held to them after."""
    import optuna
    optuna.logging.set_verbosity(optuna.logging.ERROR)
    pruner = optuna.pruners.MedianPruner(n_startup_trials=PRUNE_AFTER, n_warmup_steps=0)
    study = optuna.create_study(storage=storage, study_name=name, direction="maximize",
                                sampler=make_sampler(kind, seed), pruner=pruner, load_if_exists=True)
    settings = {"sampler": kind, "sampler_seed": seed, "spec": context.spec_path, "spec_text": context.spec_text,
                "plan": plan_text(context.plan), "knobs": [knob.name for knob in KNOBS]}
    stored = study.user_attrs
    if not stored:
        for key, value in settings.items():
            study.set_user_attr(key, value)
        return study
    changed = [key for key, value in settings.items() if stored.get(key) != value]
    if changed:
        raise OptimiseError(f"study {name} was made with other {', '.join(changed)}; give its own or a new study")
    return study


def plan_text(plan):
    return {key: (list(value) if isinstance(value, tuple) else
                  {"cycles": value.cycles, "step_ps": value.step_ps} if isinstance(value, Record) else value)
            for key, value in plan.__dict__.items()}


def seed_trial(study):
    """The seed's trial, the last one where it ran more than once; None before it is enqueued."""
    found = [trial for trial in study.get_trials(deepcopy=False) if trial.user_attrs.get("seed")]
    return found[-1] if found else None


def feasible(trial):
    return all(value <= 0 for value in trial.constraints.values())


def progress_line(study):
    from optuna.trial import TrialState
    trials = study.get_trials(deepcopy=False)
    states = Counter(trial.state for trial in trials)
    done = [trial for trial in trials if trial.state == TrialState.COMPLETE]
    good = [trial for trial in done if feasible(trial)]
    line = (f"{COMMAND}: {len(trials)} trials, {states[TrialState.COMPLETE]} complete, "
            f"{states[TrialState.PRUNED]} pruned, {states[TrialState.FAIL]} failed")
    if good:
        best = max(good, key=lambda trial: trial.value)
        return line + f"; best margin {best.value:+.4f} (trial {best.number}, {best.user_attrs.get('least', '')})"
    return line + "; no feasible trial yet"


class StudyHooks(Hooks):
    def __init__(self, trial, seed):
        super().__init__()
        self.trial = trial
        self.seed = seed

    def attribute(self, name, value):
        super().attribute(name, value)
        self.trial.set_user_attr(name, value)

    def constraint(self, name, value):
        super().constraint(name, value)
        self.trial.set_constraint(name, value)

    def screened(self, value):
        import optuna
        super().screened(value)
        self.trial.report(value, PRUNE_STEP)
        if not self.seed and self.trial.should_prune():
            message = f"screen margin {value:+.4f} lies below the median of the completed trials"
            self.trial.set_user_attr("pruned", message)
            raise optuna.TrialPruned(message)

    def infeasible(self, message):
        import optuna
        self.trial.set_user_attr("pruned", message)
        raise optuna.TrialPruned(message)

    def predicted(self, value, message):
        import optuna
        if self.seed:
            raise OptimiseError(message)
        super().screened(value)
        self.trial.report(value, PRUNE_STEP)
        self.trial.set_user_attr("pruned", message)
        raise optuna.TrialPruned(message)


def suggest(trial, seed_names=None):
    values = {}
    for knob in KNOBS:
        if seed_names is not None and knob.name not in seed_names:
            continue
        if knob.kind == "count":
            raw = trial.suggest_int(knob.name, int(knob.low), int(knob.high), step=int(knob.step))
        else:
            raw = trial.suggest_float(knob.name, knob.low, knob.high, step=knob.step)
        values[knob.name] = knob_value(knob, raw)
    return values


def objective(context, build):
    def run(trial):
        seed = bool(trial.user_attrs.get("seed"))
        hooks = StudyHooks(trial, seed)
        folder = (Path(build) / f"trial_{trial.number:04d}").resolve()
        trial.set_user_attr("folder", str(folder))
        try:
            values = suggest(trial, trial.user_attrs.get("seed_knobs") if seed else None)
            return evaluate(context, folder, values, hooks)
        except TRIAL_ERRORS as error:
            message = str(error) if not isinstance(error, OSError) else f"{error.filename}: {error.strerror}"
            trial.set_user_attr("failure", message)
            raise TrialFailure(message) from None
    return run


def run_study(study, context, build, trials, workers, stream=sys.stdout):
    """Run trials in the study, the seed first and alone while the study has no completed seed."""
    from optuna.trial import TrialState

    def report(study, trial):
        if trial.state == TrialState.FAIL:
            print(f"{COMMAND}: trial {trial.number} failed: {trial.user_attrs.get('failure')}", file=stream)
        print(progress_line(study), file=stream, flush=True)

    seed = seed_trial(study)
    if seed is None or seed.state not in (TrialState.COMPLETE, TrialState.WAITING):
        values = seed_values(context.spec_text)
        if values is None:
            values = {}
        study.enqueue_trial(values, user_attrs={"seed": True, "seed_knobs": sorted(values)})
    if trials < 1:
        return seed_trial(study)
    if seed_trial(study).state != TrialState.COMPLETE:
        alone = replace(context, corner_workers=workers)
        study.optimize(objective(alone, build), n_trials=1, n_jobs=1, catch=(TrialFailure,), callbacks=[report])
        trials -= 1
    seed = seed_trial(study)
    if seed.state != TrialState.COMPLETE:
        raise OptimiseError(f"the seed, trial {seed.number}, did not complete: "
                            f"{seed.user_attrs.get('failure', seed.state.name)}")
    context.seed_de_6db = seed.user_attrs["de_6db_pct"]
    context.start_dbm = seed.user_attrs["rated_dbm"]
    if trials > 0:
        study.optimize(objective(context, build), n_trials=trials, n_jobs=workers, catch=(TrialFailure,),
                       callbacks=[report])
    return seed


# ADOPTION
def adopt(study, number, out, context, build, command):
    """Write a completed trial's design file, with the study, its sampler's seed and the trial on its first lines."""
    from optuna.trial import TrialState
    found = [trial for trial in study.get_trials(deepcopy=False) if trial.number == number]
    if not found:
        raise OptimiseError(f"study {study.study_name} has no trial {number}")
    trial = found[0]
    if trial.state != TrialState.COMPLETE:
        raise OptimiseError(f"trial {number} of study {study.study_name} is {trial.state.name.lower()}, not complete")
    knobs = {knob.name: knob for knob in KNOBS}
    keys = {knobs[name].key: knob_value(knobs[name], value) for name, value in trial.params.items()}
    keys[DRIVE_KEY] = trial.user_attrs["rated_dbm"]
    result, design_path = size_spec((Path(build) / f"adopted_{number:04d}").resolve(), context, keys)
    attributes = study.user_attrs
    lines = [f"# Adopted from study {study.study_name}, {attributes['sampler']} sampler with seed "
             f"{attributes['sampler_seed']}, trial {number} (least margin {trial.value:+.4f}), by `{command}`.",
             design_path.read_text()]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return out


# RATING AT EVERY CORNER
def farthest(study, count, seed):
    """The trials that the rating rated farthest from the seed, farthest first.

    The distance is taken in normalised knobs over the knobs that the seed sets.
    """
    origin = normalised(seed.params)
    rated = [trial for trial in study.get_trials(deepcopy=False)
             if "rated_dbm" in trial.user_attrs and trial.number != seed.number
             and set(origin) <= set(trial.params)]

    def distance(trial):
        place = normalised(trial.params)
        return math.sqrt(sum((place[name] - origin[name]) ** 2 for name in origin))

    return sorted(rated, key=distance, reverse=True)[:count], distance


def check_rating(study, numbers, context, build, workers, stream=sys.stdout):
    """Rate trials at every locked corner, and run the stress bench at the rated drive at the rating's corners."""
    seed = seed_trial(study)
    if seed is None:
        raise OptimiseError(f"study {study.study_name} has no seed trial")
    chosen = [trial for trial in study.get_trials(deepcopy=False) if trial.number in numbers] if numbers else \
        [seed] + farthest(study, 2, seed)[0]
    if numbers and len(chosen) != len(set(numbers)):
        raise OptimiseError(f"study {study.study_name} lacks a trial of {', '.join(map(str, numbers))}")
    _, distance = farthest(study, 0, seed)
    knobs = {knob.name: knob for knob in KNOBS}
    names = tuple(corner.name for corner in context.locked)
    for trial in chosen:
        keys = {knobs[name].key: knob_value(knobs[name], value) for name, value in trial.params.items()}
        folder = (Path(build) / f"corners_{trial.number:04d}").resolve()
        result, design_path = size_spec(folder / "rating", context, keys)
        start = result.spec[DRIVE_KEY]
        netlists = render_netlists(folder / "rating", design_path)
        plan = replace(context.plan, rating_runs=context.plan.rating_runs * len(names))

        def rate_one(name):
            bench = Bench(folder, netlists, plan, result.spec, start, context.locked)
            return allowed_drive(bench, name, context.rows["soa"].limit - EXTRACTION_V)

        with ThreadPoolExecutor(max_workers=workers) as pool:
            allowed = dict(zip(names, pool.map(rate_one, names)))
        least = min(names, key=lambda name: allowed[name].offset_db)
        rated = math.floor(100 * (start + allowed[least].offset_db) + 1e-6) / 100
        print(f"trial {trial.number} (distance {distance(trial):.3f} from the seed): rated {rated:.2f} dBm, "
              f"bound by {least}", file=stream)
        for name in names:
            found = allowed[name]
            reach = "" if found.bound else f" (under the limit up to +{RATING_CEILING_DB:g} dB, not bound)"
            print(f"  {name:<15} {start + found.offset_db:7.3f} dBm  {found.device} {found.voltage_v:.4f} V at "
                  f"{found.theta_deg:.2f} deg, {found.supply_h * 1e9:g} nH{reach}", file=stream)

        # STRESS BENCH AT THE RATED DRIVE
        try:
            result, design_path = size_spec(folder, context, keys | {DRIVE_KEY: rated})
        except power_path.PsatShortfall as error:
            print(f"  stress bench not run: the sizing refuses the design at {rated:.2f} dBm: {error}", file=stream)
            continue
        bench_netlists = render_netlists(folder, design_path, STRESS_CONTROL, search="stress")

        locked = {corner.name: corner for corner in context.locked}
        with ThreadPoolExecutor(max_workers=workers) as pool:
            benches = dict(zip(context.plan.rating_corners, pool.map(
                lambda name: stress_bench(folder / "stress" / name, bench_netlists, locked[name]),
                context.plan.rating_corners)))
        for name, lines in benches.items():
            print(f"  stress bench at {rated:.2f} dBm, {name}: vmax {lines['vmax_v']:.4f} V at "
                  f"{lines['theta_vmax_deg']:.2f} deg, {int(lines['runs'])} runs", file=stream)


def stress_bench(folder, netlists, corner):
    """The stress bench's own deck and post script at one corner; its sweep bounds its runs."""
    text = deck(f"stress bench at {corner.name}", corner, netlists.cell, circuit(netlists.outphase, with_control=True))
    simulate.run(text, folder, [outphase.POINTS], files={".spiceinit": corners.spiceinit()})
    (folder / outphase.RUN_LOG).write_text((folder / simulate.LOG).read_text())
    try:
        lines, _ = outphase.report(folder)
    except (outphase.OutphaseError, measure.MeasureError) as error:
        raise OptimiseError(f"stress bench at {corner.name}: {error}") from None
    for path in folder.glob("point_*.txt"):
        path.unlink()
    return dict(lines)


# COMMAND LINE
HELP = "tune the sizing's knobs with optuna against the worst corner of the PA cell's schematic"


def add_arguments(parser):
    parser.add_argument("spec", nargs="?", default=SPEC, help=f"the design intent whose values seed the study ({SPEC})")
    parser.add_argument("--devices", default=DEVICES, help=f"folder of CORNER.json device data ({DEVICES})")
    parser.add_argument("--study", help=f"the study's name ({STUDY}_SAMPLER)")
    parser.add_argument("--storage", help="an RDB URL for optuna (sqlite:///BUILD/STUDY.db)")
    parser.add_argument("--build-dir", default=BUILD, help=f"folder of the trials' folders ({BUILD})")
    parser.add_argument("--sampler", choices=SAMPLERS, default="tpe", help="TPE, or random for comparison (tpe)")
    parser.add_argument("--seed", type=int, default=SAMPLER_SEED, help=f"the sampler's seed ({SAMPLER_SEED})")
    parser.add_argument("--trials", type=int, default=0, help="trials to run in this call (0)")
    parser.add_argument("--workers", type=int, default=1, help="trials at once, each in its own folder (1)")
    parser.add_argument("--plan", help="a TOML file of the stages' corners, records and caps in place of the plan's")
    parser.add_argument("--adopt", type=int, metavar="TRIAL", help="write this completed trial's design file")
    parser.add_argument("--out", help="the design file that --adopt writes")
    parser.add_argument("--check-rating", nargs="*", type=int, metavar="TRIAL",
                        help="rate trials at every locked corner (the seed and the two farthest from it when none "
                             "is named) and run the stress bench at the rated drive")


def context_for(args):
    spec_path = Path(args.spec)
    try:
        spec_text = spec_path.read_text()
    except OSError as error:
        raise OptimiseError(f"can't read {spec_path}: {error.strerror}") from None
    plan = load_plan(args.plan) if args.plan else Plan()
    locked = tuple(corners.load(corners.LIMITS))
    return Context(str(spec_path), spec_text, args.devices, plan, read_rows(corners.LIMITS), locked)


def run(args):
    if args.workers < 1 or args.trials < 0:
        print(f"{COMMAND}: --workers must be at least 1 and --trials at least 0", file=sys.stderr)
        return 2
    if (args.adopt is None) != (args.out is None):
        print(f"{COMMAND}: --adopt and --out go together", file=sys.stderr)
        return 2
    name = args.study or f"{STUDY}_{args.sampler}"
    build = Path(args.build_dir) / name
    storage = args.storage or f"sqlite:///{Path(args.build_dir) / name}.db"
    try:
        context = context_for(args)
        build.mkdir(parents=True, exist_ok=True)
        study = open_study(storage, name, args.sampler, args.seed, context)
        if args.adopt is not None:
            command = (f"{COMMAND} {args.spec} --study {name} --storage {storage} --adopt {args.adopt} "
                       f"--out {args.out}")
            print(f"{COMMAND}: wrote {adopt(study, args.adopt, args.out, context, build, command)}")
            return 0
        if args.check_rating is not None:
            check_rating(study, args.check_rating, context, build, args.workers)
            return 0
        run_study(study, context, build, args.trials, args.workers)
    except (OptimiseError, corners.CornerError, SizingError, design.DesignError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1
    print(progress_line(study))
    return 0
