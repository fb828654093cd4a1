"""Figures of the outphasing, gain and stress benches, read from the runs that their decks wrote."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, post, simulate
from .branch import (BACKOFF_DB, BRANCHES, HEADROOM_DB, PERIOD_DEG, RESOLUTION_DEG, STRESS_CYCLES,
                     STRESS_NEAR)

POINTS = "points.txt"
POINT_FILE = "point_{}.txt"
RUN_LOG = "run.log"
HEADER = ("search", "available_dbm", "f0_hz", "load_ohm")
COLUMNS = ("point", "supply_h", "theta_deg", "offset_db")

WINDOW_CYCLES = 5             # the FFT window, and each of the two groups of row steady
PERIODIC_CYCLES = 10          # the goal on v(t) - v(t - T)
CROSSING_TIE_DEG = 5.0        # the sweep's last step about theta_max, plus measure.SAME_ANGLE_DEG (1e-6 deg)
SEARCHES = {0: "backoff", 1: "gain", 2: "stress", 3: "full"}
FULL_POWER_DEG = 90.0         # the full-power deck's one angle, eq. 8's theta of greatest output

# STRESS SWEEP, as benches/outphase/stress.ctl runs it
STRESS_COARSE_DEG = (10.0, 30.0, 50.0, 70.0, 90.0, 110.0, 130.0, 150.0, 170.0)
STRESS_STEP_DEG = 20.0
SUPPLY_LEADS_H = (0.5e-9, 0.0)
# The deck ranks stresses as ngspice substitutes them into its variables, to six significant digits, so two
# runs this close may rank either way there.
STRESS_TIE_V = 2e-5
DECK_END = re.compile(r"^ran (\d+) points$", re.MULTILINE)

# (drain, gate, source) of each stack device, as the stress bench writes them
DEVICES = {f"{branch}_{device}": terminals for branch in BRANCHES for device, terminals in (
    ("lower", (f"v(xdut.x{branch}.mid)", f"v(xdut.x{branch}.gate_lower)", None)),
    ("upper", (f"v(xdut.drain_{branch})", f"v(xdut.x{branch}.gate_upper)", f"v(xdut.x{branch}.mid)")))}

# the bias generator's diode-connected devices, read too because row soa covers every MOS device
BIAS_DEVICES = {
    "bias_replica": ("v(vbias)", "v(vbias)", None),
    "bias_top": ("v(xdut.upper)", "v(xdut.upper)", "v(xdut.xbias.stack_mid)"),
    "bias_bottom": ("v(xdut.xbias.stack_mid)", "v(xdut.xbias.stack_mid)", None),
}


class OutphaseError(ValueError):
    pass


# READING THE RUNS
@dataclass(frozen=True)
class Header:
    search: str               # backoff, gain or stress
    available_dbm: float
    f0: float
    load_ohm: float


@dataclass(frozen=True)
class Run:
    number: int
    supply_h: float
    theta_deg: float
    offset_db: float


def _number(text, where):
    return post.number(text, where, OutphaseError)


def read_points(folder):
    """The header and the list of runs in points.txt."""
    path = Path(folder) / POINTS
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise OutphaseError(f"can't read {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise OutphaseError(f"{path} holds no header or no column names")

    words = lines[0]
    if len(words) % 2 or words[0::2] != list(HEADER):
        raise OutphaseError(f"{path}:1: expected the pairs {' '.join(HEADER)}, got {' '.join(words)!r}")
    values = {key: _number(text, f"{path}:1: {key}") for key, text in zip(words[0::2], words[1::2])}
    if values["search"] not in SEARCHES:
        raise OutphaseError(f"{path}:1: search must be one of {', '.join(map(str, SEARCHES))}, "
                            f"not {values['search']:g}")
    for key in ("f0_hz", "load_ohm"):
        if not values[key] > 0:
            raise OutphaseError(f"{path}:1: {key} must be positive, not {values[key]:g}")
    header = Header(SEARCHES[int(values["search"])], values["available_dbm"], values["f0_hz"], values["load_ohm"])

    if tuple(lines[1]) != COLUMNS:
        raise OutphaseError(f"{path}:2: expected the columns {' '.join(COLUMNS)}, got {' '.join(lines[1])!r}")
    runs = []
    for number, words in enumerate(lines[2:], start=3):
        where = f"{path}:{number}"
        if len(words) != len(COLUMNS):
            raise OutphaseError(f"{where}: {len(words)} columns where there are {len(COLUMNS)}")
        count, supply_h, theta, offset = (_number(word, where) for word in words)
        if count != len(runs) + 1:
            raise OutphaseError(f"{where}: run {count:g} where run {len(runs) + 1} comes next")
        top = HEADROOM_DB if header.search == "stress" else 0.0
        if supply_h < 0 or offset > top:
            raise OutphaseError(f"{where}: supply lead {supply_h:g} H must be at least 0 and drive offset "
                                f"{offset:g} dB at most {top:g}")
        if header.search == "stress" and offset != HEADROOM_DB:
            raise OutphaseError(f"{where}: the stress bench runs at {HEADROOM_DB:g} dB above the rated drive, "
                                f"not {offset:g} dB")
        runs.append(Run(int(count), supply_h, theta, offset))
    if not runs:
        raise OutphaseError(f"{path} lists no run")
    return header, runs


# ONE RUN
@dataclass(frozen=True)
class Sample:
    run: Run
    output_w: float
    supply_w: float
    input_w: float            # delivered into both input ports
    unsteady_pct: float
    periodic_pct: float
    stress: tuple = ()        # measure.Stress of every device and pair, stress bench only

    @property
    def stress_v(self):
        return abs(measure.worst_stress(self.stress).voltage)

    @property
    def efficiency_pct(self):
        return 100 * measure.efficiency(self.output_w, self.supply_w)

    @property
    def added_pct(self):
        return 100 * (self.output_w - self.input_w) / self.supply_w


def unsteady(time, voltage, f0):
    """Change of the fundamental between the last five cycles and the five before, over the last one, in %."""
    last = measure.phasor(time, voltage, f0, WINDOW_CYCLES)
    start, stop = measure.cycle_window(time, f0, WINDOW_CYCLES)
    earlier = measure.phasor(time[:start + 1], voltage[:start + 1], f0, WINDOW_CYCLES)
    if last == 0:
        raise OutphaseError("the output fundamental is zero, so its change has no scale")
    return float(100 * abs(last - earlier) / abs(last))


def aperiodic(time, voltage, f0):
    """Greatest abs(v(t) - v(t - T)) over the last ten cycles, over the fundamental's amplitude, in %."""
    amplitude = abs(measure.phasor(time, voltage, f0, WINDOW_CYCLES))
    if amplitude == 0:
        raise OutphaseError("the output fundamental is zero, so the periodicity has no scale")
    start, stop = measure.cycle_window(time, f0, PERIODIC_CYCLES + 1)
    per_cycle = (stop - start) // (PERIODIC_CYCLES + 1)
    voltage = np.asarray(voltage, dtype=float)
    # The last sample is left out, as in the FFT, because ngspice shortens its final step to reach it.
    difference = voltage[start + per_cycle:stop] - voltage[start:stop - per_cycle]
    return float(100 * np.max(np.abs(difference)) / amplitude)


def measure_run(path, run, header):
    waves = measure.read_wrdata(path)
    time, out = waves.time, waves["v(out)"]
    f0 = header.f0
    output = measure.fundamental_power(time, out, f0, WINDOW_CYCLES, header.load_ohm)
    supply = measure.supply_power(time, waves["v(supply)"], waves["i(vsupply)"], f0, WINDOW_CYCLES)
    delivered = sum(-measure.average_power(time, waves[f"v(in_{branch})"], waves[f"i(vin_{branch})"], f0,
                                           WINDOW_CYCLES) for branch in BRANCHES)
    stress = ()
    if header.search == "stress":
        devices = {name: tuple(0.0 if vector is None else waves[vector] for vector in terminals)
                   for name, terminals in (DEVICES | BIAS_DEVICES).items()}
        stress = measure.terminal_stress(time, devices, f0, STRESS_CYCLES)
    return Sample(run, output, supply, delivered, unsteady(time, out, f0), aperiodic(time, out, f0), stress)


def check_log(folder, runs):
    """The deck's own log must end its sweep with every listed run and hold no error."""
    path = Path(folder) / RUN_LOG
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise OutphaseError(f"can't read {path}: {error.strerror}") from None
    errors = [line.strip() for line in text.splitlines() if simulate.ERROR_LINE.search(line)]
    if errors:
        raise OutphaseError(f"{path}: ngspice reported {errors[0]!r}, so the run is void")
    ends = DECK_END.findall(text)
    if not ends:
        raise OutphaseError(f"{path} has no line 'ran N points', so the deck did not finish its sweep")
    if int(ends[-1]) != len(runs):
        raise OutphaseError(f"{path}: the deck ran {ends[-1]} points, and {POINTS} lists {len(runs)}")


def read_samples(folder):
    header, runs = read_points(folder)
    if header.search == "stress":
        check_log(folder, runs)
    samples = []
    for run in runs:
        path = Path(folder) / POINT_FILE.format(run.number)
        try:
            samples.append(measure_run(path, run, header))
        except measure.MeasureError as error:
            raise OutphaseError(f"run {run.number}: {error}") from None
    return header, samples


# FIGURES OF ONE SUPPLY CASE
@dataclass(frozen=True)
class Case:
    supply_h: float
    theta_max_deg: float
    psat_dbm: float
    de_peak_pct: float
    pae_peak_pct: float
    de_6db: tuple = None      # (theta in deg, efficiency in %, PAE in %)
    gain_db: float = None
    stress: tuple = ()        # (theta in deg, measure.Stress) of the greatest voltage of each device and pair
    missing: tuple = ()       # why a figure could not be taken
    unsteady_pct: float = 0.0
    periodic_pct: float = 0.0
    peaks: tuple = ()         # coarse angles whose stress peak was refined, in deg
    runs: int = 0


def theta_sweep(samples, offset_db=0.0):
    """The samples at one drive ordered by theta folded into one 180 deg period; a repeated angle is kept once."""
    chosen = {}
    for sample in samples:
        if sample.run.offset_db == offset_db:
            chosen.setdefault(round(sample.run.theta_deg % PERIOD_DEG, 9), sample)
    if len(chosen) < 2:
        raise OutphaseError(f"fewer than two angles at {offset_db:g} dB from the rated drive")
    return [chosen[angle] for angle in sorted(chosen)], sorted(chosen)


def drive_gain(samples, peak, header):
    """Transducer gain where the output is psat - 6 dB at theta_max, interpolated in dB over the drive offset."""
    target_dbm = measure.dbm(peak.output_w) - BACKOFF_DB
    drive = sorted({sample.run.offset_db: sample for sample in samples
                    if sample.run.theta_deg == peak.run.theta_deg}.items())
    for (low_db, low), (high_db, high) in zip(drive, drive[1:]):
        low_dbm, high_dbm = measure.dbm(low.output_w), measure.dbm(high.output_w)
        if low_dbm <= target_dbm <= high_dbm and high_dbm > low_dbm:
            offset = low_db + (target_dbm - low_dbm) / (high_dbm - low_dbm) * (high_db - low_db)
            return target_dbm - (header.available_dbm + offset + 10 * math.log10(len(BRANCHES)))
    raise OutphaseError(f"no two drives at theta {peak.run.theta_deg:.4g} deg bracket the output "
                        f"{target_dbm:.4g} dBm")


def greatest_stress(samples):
    """For each device and pair, the greatest voltage in size over the samples, with the angle where it lies."""
    found = measure.greatest_by_pair((sample.run.theta_deg % PERIOD_DEG, sample.stress) for sample in samples)
    if not found:
        raise OutphaseError("no terminal voltages in the runs")
    return tuple(found[key] for key in sorted(found))


def angle_from(centre, theta):
    """Angle of theta from centre, folded into one period about it."""
    return (theta - centre + PERIOD_DEG / 2) % PERIOD_DEG - PERIOD_DEG / 2


def refined_peaks(samples):
    """The coarse angles whose stress peaks the deck refines, after holding every one that it had to.

    The runs of a supply case open with the coarse sweep. Every local maximum of the worst terminal voltage within
    STRESS_NEAR of the greatest, by more than STRESS_TIE_V, must then be narrowed between its coarse neighbours
    until a run there within STRESS_TIE_V of the best has runs on both sides no more than RESOLUTION_DEG apart.
    """
    lead = f"supply lead {samples[0].run.supply_h * 1e9:g} nH"
    coarse = tuple(sample.run.theta_deg for sample in samples[:len(STRESS_COARSE_DEG)])
    if coarse != STRESS_COARSE_DEG:
        raise OutphaseError(f"{lead}: the runs open with {', '.join(f'{theta:g}' for theta in coarse)} deg, "
                            f"not the coarse sweep {', '.join(f'{theta:g}' for theta in STRESS_COARSE_DEG)} deg")

    values = [sample.stress_v for sample in samples[:len(coarse)]]
    for index in measure.periodic_peaks(values, STRESS_NEAR, STRESS_TIE_V):
        centre = coarse[index]
        nearby = sorted((angle_from(centre, sample.run.theta_deg), sample.stress_v) for sample in samples
                        if abs(angle_from(centre, sample.run.theta_deg)) <= STRESS_STEP_DEG + measure.SAME_ANGLE_DEG)
        # The centre tops both ends by the tie, so the greatest run lies inside the bracket.
        greatest = max(value for _, value in nearby)
        best = [place for place, (_, value) in enumerate(nearby[1:-1], start=1) if value >= greatest - STRESS_TIE_V]
        width = min(nearby[place + 1][0] - nearby[place - 1][0] for place in best)
        if width > RESOLUTION_DEG + measure.SAME_ANGLE_DEG:
            raise OutphaseError(f"{lead}: the stress peak near {centre:g} deg is bracketed to {width:.4g} deg, "
                                f"not {RESOLUTION_DEG:g} deg")
    return tuple(coarse[index] for index in measure.periodic_peaks(values, STRESS_NEAR))


def case_figures(samples, header):
    if not samples:
        raise OutphaseError("no runs")
    if header.search == "full":
        if [(sample.run.theta_deg, sample.run.offset_db) for sample in samples] != [(FULL_POWER_DEG, 0.0)]:
            raise OutphaseError(f"supply lead {samples[0].run.supply_h * 1e9:g} nH: the full-power deck ran "
                                f"{', '.join(f'{sample.run.theta_deg:g}' for sample in samples)} deg, "
                                f"not {FULL_POWER_DEG:g} deg alone at the rated drive")
        sweep, angles, top = samples, [FULL_POWER_DEG], 0
    else:
        drive = HEADROOM_DB if header.search == "stress" else 0.0
        sweep, angles = theta_sweep(samples, drive)
        top = measure.peak(angles, [sample.output_w for sample in sweep])
    power = [sample.output_w for sample in sweep]
    peak = sweep[top]
    figures = {"missing": []}

    if header.search == "backoff":
        efficiency = [sample.efficiency_pct for sample in sweep]
        added = [sample.added_pct for sample in sweep]
        sides = {step: measure.side_crossing(angles, power, efficiency, BACKOFF_DB, step, PERIOD_DEG)
                 for step in (-1, 1)}
        chosen = measure.first_crossing(angles[top], sides.values(), CROSSING_TIE_DEG)
        if chosen is None:
            figures["missing"].append(f"de_6db: output does not fall {BACKOFF_DB:g} dB below its peak at "
                                      f"{angles[top]:.6g} deg within the sweep")
        else:
            step = next(step for step, found in sides.items() if found == chosen)
            pae = measure.side_crossing(angles, power, added, BACKOFF_DB, step, PERIOD_DEG)[1]
            figures["de_6db"] = (chosen[0], chosen[1], pae)
    elif header.search == "gain":
        try:
            figures["gain_db"] = drive_gain(samples, peak, header)
        except (OutphaseError, measure.MeasureError) as error:
            figures["missing"].append(f"gain: {error}")
    elif header.search == "stress":
        figures["stress"] = greatest_stress(samples)
        figures["peaks"] = refined_peaks(samples)

    figures["missing"] = tuple(figures["missing"])
    return Case(samples[0].run.supply_h, peak.run.theta_deg % PERIOD_DEG, measure.dbm(peak.output_w),
                max(sample.efficiency_pct for sample in sweep), peak.added_pct,
                unsteady_pct=max(sample.unsteady_pct for sample in samples),
                periodic_pct=max(sample.periodic_pct for sample in samples), runs=len(samples), **figures)


def cases(samples, header):
    groups = {}
    for sample in samples:
        groups.setdefault(sample.run.supply_h, []).append(sample)
    if header.search in ("stress", "full") and sorted(groups) != sorted(SUPPLY_LEADS_H):
        found = ", ".join(f"{lead * 1e9:g}" for lead in sorted(groups))
        wanted = " and ".join(f"{lead * 1e9:g}" for lead in SUPPLY_LEADS_H)
        raise OutphaseError(f"the {header.search} runs have supply leads of {found} nH, not {wanted} nH")
    return [case_figures(group, header) for _, group in sorted(groups.items())]


# THE WORSE CASE
def worse(found, pick):
    """The worse of the cases' figures by pick (min or max) with the case it came from; None if a case lacks it."""
    present = [(value, case) for value, case in found if value is not None]
    if not found or len(present) < len(found):
        return None
    return pick(present, key=lambda item: item[0])


def greatest_by_pair(all_cases):
    """{(device, pair): ((theta, supply lead), stress)} over every case, the first case where two are equal."""
    return measure.greatest_by_pair(((theta, case.supply_h), (stress,))
                                    for case in all_cases for theta, stress in case.stress)


def worst_stress(all_cases):
    """(theta, supply lead, stress) of the greatest terminal voltage over every case."""
    found = greatest_by_pair(all_cases)
    if not found:
        raise OutphaseError("no terminal voltages in the runs")
    (theta, supply_h), stress = max(found.values(), key=lambda item: abs(item[1].voltage))
    return theta, supply_h, stress


def _case_note(case):
    lead = f"supply lead {case.supply_h * 1e9:g} nH"
    if case.stress:
        theta, stress = max(case.stress, key=lambda item: abs(item[1].voltage))
        refined = ", ".join(f"{angle:g}" for angle in case.peaks)
        return (f"{lead}: greatest {stress.pair} {stress.voltage:+.4f} V on {stress.device} at {theta:.3f} deg, "
                f"{case.runs} runs, coarse peaks refined at {refined} deg")
    text = f"{lead}: theta_max {case.theta_max_deg:.3f} deg, psat {case.psat_dbm:.3f} dBm"
    text += f", de_peak {case.de_peak_pct:.3f} %"
    if case.de_6db:
        text += f", de_6db {case.de_6db[1]:.3f} % at {case.de_6db[0] % PERIOD_DEG:.3f} deg"
    if case.gain_db is not None:
        text += f", gain {case.gain_db:.3f} dB"
    return text


def figures(all_cases, header):
    """(name, value) of every figure, the worse of the supply cases, and the notes that go with them."""
    if not all_cases:
        raise OutphaseError("no supply case")
    lines, notes = [], []
    for case in all_cases:
        notes.append(_case_note(case))
        notes += [f"supply lead {case.supply_h * 1e9:g} nH: no {reason}" for reason in case.missing]

    if header.search == "stress":
        theta, supply_h, worst = worst_stress(all_cases)
        notes.append(f"vmax_v is {worst.device} {worst.pair}, {worst.voltage:+.4f} V at {theta:.3f} deg with the "
                     f"{supply_h * 1e9:g} nH supply lead")
        lines.append(("vmax_v", abs(worst.voltage)))
        lines.append(("theta_vmax_deg", theta))
        lines += sorted((f"{stress.device}_{stress.pair}_v", abs(stress.voltage))
                        for _, stress in greatest_by_pair(all_cases).values())
        lines.append(("runs", sum(case.runs for case in all_cases)))
    else:
        psat = worse([(case.psat_dbm, case) for case in all_cases], min)
        lines.append(("psat_dbm", psat[0]))
        lines.append(("theta_max_deg", psat[1].theta_max_deg))
        lines.append(("de_peak_pct", worse([(case.de_peak_pct, case) for case in all_cases], min)[0]))
        lines.append(("pae_psat_pct", worse([(case.pae_peak_pct, case) for case in all_cases], min)[0]))
    if header.search == "gain":
        gain = worse([(case.gain_db, case) for case in all_cases], min)
        if gain is not None:
            lines.append(("branch_gain_db", gain[0]))
    if header.search == "backoff":
        backoff = worse([(case.de_6db and case.de_6db[1], case) for case in all_cases], min)
        if backoff is not None:
            value, case = backoff
            lines.append(("de_6db_pct", value))
            lines.append(("theta_6db_deg", case.de_6db[0] % PERIOD_DEG))
            lines.append(("pae_6db_pct", case.de_6db[2]))
            lines.append(("gain_6db_db", case.psat_dbm - BACKOFF_DB - header.available_dbm
                          - 10 * math.log10(len(BRANCHES))))
    lines.append(("unsteady_pct", max(case.unsteady_pct for case in all_cases)))
    lines.append(("periodic_pct", max(case.periodic_pct for case in all_cases)))
    return lines, notes


def report(folder):
    header, samples = read_samples(folder)
    return figures(cases(samples, header), header)


# POST SCRIPT
HELP = "print the figures of an outphasing, gain or stress bench run from the folder that its deck wrote"


def add_arguments(parser):
    post.add_folder(parser)


def run(args):
    return post.report_figures("phoutphase outphase", args.folder, lambda folder: report(folder), (OutphaseError, measure.MeasureError), 6)