import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

from . import inputs, post, stability
from .stability import BRANCHES, OUTPUT_PORT, PORTS, REFERENCE_OHM, StabilityError

COMMAND = "phoutphase sparam"
SPEC = Path(__file__).resolve().parents[2] / inputs.SPEC
RUNS = "runs.txt"
RAW = "sp_{}.raw"
TOUCHSTONE = "sp_{}.s3p"
HEADER = ("start_hz", "top_hz", "per_decade", "points", "quiescent_v")
COLUMNS = ("run", "supply_h", "offset_v", "vbias_v")
END = "end"

# ROWS MU_LEAD AND MU_LAG
START_HZ = 0.1e9
TOP_HZ = 40e9
LEAST_PER_DECADE = 40
OFFSETS_V = (0.0, 0.15, 0.3)  # above the quiescent bias, 0 leaving vbias open
SUPPLIES_H = (0.5e-9, 0.0)
GRID_TOLERANCE = 1e-9         # relative, of a frequency against the deck's grid
FORCE_TOLERANCE_V = 1e-3      # of a run's vbias against the quiescent bias plus its offset


class SparamError(ValueError):
    pass


def f0_from_spec(path=SPEC):
    try:
        return inputs.load_spec(path)["operation.f0_hz"]
    except inputs.SizingError as error:
        raise SparamError(str(error)) from None


# RUN LIST
@dataclass(frozen=True)
class Grid:
    start_hz: float
    top_hz: float
    per_decade: int
    points: int

    def frequencies(self):
        return self.start_hz * 10.0 ** (np.arange(self.points) / self.per_decade)

    @property
    def stop_hz(self):
        return float(self.frequencies()[-1])


@dataclass(frozen=True)
class Case:
    number: int
    supply_h: float
    offset_v: float
    vbias_v: float

    @property
    def words(self):
        bias = "quiescent, vbias open" if self.offset_v == 0 else f"vbias forced {self.offset_v:g} V above quiescent"
        return f"{bias} ({self.vbias_v:.4f} V), supply lead {self.supply_h * 1e9:g} nH"


def _number(text, where):
    return post.number(text, where, SparamError)


def _grid(values, where):
    per_decade = values["per_decade"]
    if per_decade != round(per_decade) or per_decade < LEAST_PER_DECADE:
        raise SparamError(f"{where}: {per_decade:g} points a decade, where rows mu_lead and mu_lag need a whole "
                          f"number of at least {LEAST_PER_DECADE}")
    start, top = values["start_hz"], values["top_hz"]
    if not 0 < start <= START_HZ * (1 + GRID_TOLERANCE) or top < TOP_HZ * (1 - GRID_TOLERANCE):
        raise SparamError(f"{where}: the sweep from {start / 1e9:g} to {top / 1e9:g} GHz does not cover "
                          f"{START_HZ / 1e9:g} to {TOP_HZ / 1e9:g} GHz")
    points = math.ceil(per_decade * math.log10(top / start) * (1 - GRID_TOLERANCE)) + 1
    if values["points"] != points:
        raise SparamError(f"{where}: {values['points']:g} points, where {per_decade:g} a decade from "
                          f"{start / 1e9:g} GHz to the first point at or above {top / 1e9:g} GHz take {points}")
    return Grid(start, top, int(per_decade), points)


def read_runs(folder):
    """The deck's grid, its quiescent bias and the cases that it ran, in order."""
    path = Path(folder) / RUNS
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise SparamError(f"can't read {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise SparamError(f"{path} holds no header or no column names")

    words = lines[0]
    if len(words) % 2 or words[0::2] != list(HEADER):
        raise SparamError(f"{path}:1: expected the pairs {' '.join(HEADER)}, got {' '.join(words)!r}")
    values = {key: _number(text, f"{path}:1: {key}") for key, text in zip(words[0::2], words[1::2])}
    grid = _grid(values, f"{path}:1")
    quiescent_v = values["quiescent_v"]
    if tuple(lines[1]) != COLUMNS:
        raise SparamError(f"{path}:2: expected the columns {' '.join(COLUMNS)}, got {' '.join(lines[1])!r}")

    cases = []
    for number, words in enumerate(lines[2:], start=3):
        where = f"{path}:{number}"
        if words[0] == END:
            if number != len(lines) or len(words) != 2 or _number(words[1], where) != len(cases):
                raise SparamError(f"{where}: the end line must come last and count the {len(cases)} runs")
            break
        if len(words) != len(COLUMNS):
            raise SparamError(f"{where}: {len(words)} columns where there are {len(COLUMNS)}")
        count, supply_h, offset_v, vbias_v = (_number(word, where) for word in words)
        if count != len(cases) + 1:
            raise SparamError(f"{where}: run {count:g} where run {len(cases) + 1} comes next")
        if abs(vbias_v - (quiescent_v + offset_v)) > FORCE_TOLERANCE_V:
            raise SparamError(f"{where}: vbias {vbias_v:.6g} V is not the quiescent {quiescent_v:.6g} V plus "
                              f"{offset_v:g} V")
        cases.append(Case(int(count), supply_h, offset_v, vbias_v))
    else:
        raise SparamError(f"{path}: no end line, so the deck stopped after run {len(cases)}")

    ran = sorted((case.supply_h, case.offset_v) for case in cases)
    wanted = sorted((supply, offset) for supply in SUPPLIES_H for offset in OFFSETS_V)
    if len(ran) != len(wanted) or not np.allclose(ran, wanted, rtol=1e-9, atol=1e-15):
        raise SparamError(f"{path}: the runs are not each bias offset ({', '.join(f'{v:g}' for v in OFFSETS_V)} V) "
                          f"with each supply lead ({', '.join(f'{h * 1e9:g}' for h in SUPPLIES_H)} nH)")
    return grid, quiescent_v, cases


# ONE RUN
def read_raw(path, grid):
    """The three-port of one sp run, its frequencies held against the deck's grid."""
    if not Path(path).is_file():
        raise SparamError(f"{path} is missing, so ngspice wrote no result for this run")
    return stability.read_network(path, grid, SparamError)


def write_touchstone(network, path, comment):
    network = network.copy()
    network.comments = comment
    path = Path(path)
    try:
        network.write_touchstone(filename=path.stem, dir=path.parent)
    except OSError as error:
        raise SparamError(f"can't write {path}: {error.strerror}") from None
    return path


def read_touchstone(path, grid):
    """The three-port as scikit-rf reads it back, its grid, reference and values held."""
    try:
        network = skrf.Network(str(path))
    except Exception as error:          # scikit-rf raises many kinds on a bad file
        raise SparamError(f"{path}: scikit-rf can't read it ({type(error).__name__}: {error})") from None
    expected = grid.frequencies()
    if network.nports != OUTPUT_PORT:
        raise SparamError(f"{path}: {network.nports} ports, not {OUTPUT_PORT}")
    if network.f.shape != expected.shape or not np.allclose(network.f, expected, rtol=GRID_TOLERANCE, atol=0):
        raise SparamError(f"{path}: the frequencies are not the sweep's {grid.points} points from "
                          f"{grid.start_hz / 1e9:.6g} to {grid.stop_hz / 1e9:.6g} GHz")
    if not np.all(network.z0 == REFERENCE_OHM):
        raise SparamError(f"{path}: the reference is not {REFERENCE_OHM:g} ohm at every port")
    if not np.all(np.isfinite(network.s)):
        raise SparamError(f"{path}: an S-parameter is not finite")
    return network


def branch_two_port(network, branch):
    """The two-port from the branch's input to the output, the other input in its reference."""
    return network.subnetwork([PORTS[branch] - 1, OUTPUT_PORT - 1])


@dataclass(frozen=True)
class Run:
    case: Case
    frequency_hz: np.ndarray
    mu: dict                  # branch -> mu over the grid
    least: dict               # branch -> (least mu, its frequency)
    s11_f0: dict              # branch -> S11 of its two-port at f0


def f0_index(frequency_hz, f0_hz):
    """Index of f0 in the grid, which must hold it."""
    index = int(np.argmin(np.abs(np.asarray(frequency_hz) / f0_hz - 1)))
    if abs(frequency_hz[index] / f0_hz - 1) > GRID_TOLERANCE:
        raise SparamError(f"f0 = {f0_hz / 1e9:g} GHz is not a point of the sweep's grid")
    return index


def read_run(folder, case, grid, f0_hz):
    folder = Path(folder)
    raw = folder / RAW.format(case.number)
    comment = f"made by {COMMAND} from {raw.name}: run {case.number}, {case.words}"
    path = write_touchstone(read_raw(raw, grid), folder / TOUCHSTONE.format(case.number), comment)
    network = read_touchstone(path, grid)
    at_f0 = f0_index(network.f, f0_hz)
    mu, least, s11 = {}, {}, {}
    for branch in BRANCHES:
        two_port = branch_two_port(network, branch)
        mu[branch] = stability.mu(two_port.s)
        s11[branch] = complex(two_port.s[at_f0, 0, 0])
        try:
            least[branch] = stability.least(network.f, mu[branch])
        except StabilityError as error:
            raise SparamError(f"{path}: {branch} branch: {error}") from None
    return Run(case, network.f, mu, least, s11)


# FIGURES
def least_run(runs, branch):
    """The run of least mu for one branch, the earlier run where two are equal."""
    if not runs:
        raise SparamError("no run to judge")
    return min(runs, key=lambda run: run.least[branch][0])


def worst_match(runs):
    """(S11 in dB, run, branch) of the worst input match at f0 over the runs at quiescent bias."""
    found = [(20 * math.log10(abs(run.s11_f0[branch])), run, branch)
             for run in runs if run.case.offset_v == 0 for branch in BRANCHES]
    if not found:
        raise SparamError("no run at quiescent bias")
    return max(found, key=lambda item: item[0])


def report(folder, spec=SPEC):
    """(name, value) of every figure and the notes that go with them."""
    f0_hz = f0_from_spec(spec)
    grid, quiescent_v, cases = read_runs(folder)
    runs = [read_run(folder, case, grid, f0_hz) for case in cases]
    notes = [f"sweep of {grid.points} points at {grid.per_decade} a decade from {grid.start_hz / 1e9:g} GHz to "
             f"{runs[0].frequency_hz[-1] / 1e9:.4g} GHz, the first point at or above {grid.top_hz / 1e9:g} GHz"]
    for run in runs:
        found = ", ".join(f"{branch} {run.least[branch][0]:.4f} at {run.least[branch][1] / 1e9:.4g} GHz"
                          for branch in BRANCHES)
        notes.append(f"run {run.case.number}, {run.case.words}: {found}")
    lines = [("vbias_quiescent_v", quiescent_v)]
    for branch in BRANCHES:
        run = least_run(runs, branch)
        value, frequency = run.least[branch]
        name = stability.ROWS[branch]
        lines += [(f"{name}_min", value), (f"{name}_min_hz", frequency)]
        notes.append(f"{name} least at {frequency / 1e9:.4g} GHz in run {run.case.number}, {run.case.words}")
    match_db, run, branch = worst_match(runs)
    lines.append(("s11_f0_db", match_db))
    notes.append(f"s11_f0_db is the {branch} input at {f0_hz / 1e9:g} GHz in run {run.case.number}, {run.case.words}")
    return lines, notes


# POST SCRIPT
HELP = "print the least mu of each branch from the S-parameter bench's runs in a folder"


def add_arguments(parser):
    post.add_folder(parser)


def run(args):
    return post.report_figures(COMMAND, args.folder, lambda folder: report(folder), SparamError, 6)