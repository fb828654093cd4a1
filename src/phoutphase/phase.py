import argparse
import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, outphase, post, simulate

RECORD = "phase.txt"
WAVES = "point_1.txt"
RUN_LOG = "run.log"
HEADER = ("available_dbm", "f0_hz", "load_ohm", "theta_deg", "supply_h")
DRAINS = ("v(xdut.drain_lead)", "v(xdut.drain_lag)")
CHECK_PAIR = ("v(check_a)", "v(check_b)")

THETA_DEG = 30.0
SUPPLY_LEAD_H = 0.5e-9
WINDOW_CYCLES = outphase.WINDOW_CYCLES
# The check pair's gates lie 5.5 mV apart at one sigma of the kit's mismatch, and exactly together without it.
SAME_CHECK_V = 1e-6


class PhaseError(ValueError):
    pass


# READING THE RUN
@dataclass(frozen=True)
class Record:
    available_dbm: float
    f0: float
    load_ohm: float
    theta_deg: float
    supply_h: float
    check_vth_v: float


def _number(text, where):
    return post.number(text, where, PhaseError)


def read_record(folder):
    """The run's conditions and the check device's threshold, from the record the deck wrote."""
    path = Path(folder) / RECORD
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise PhaseError(f"can't read {path}: {error.strerror}") from None
    if not lines or lines[-1] != ["end"]:
        raise PhaseError(f"{path} does not end with the line 'end', so the deck did not finish its run")
    if len(lines) != 3:
        raise PhaseError(f"{path} holds {len(lines)} lines, not the header, the check line and 'end'")

    words = lines[0]
    if len(words) % 2 or words[0::2] != list(HEADER):
        raise PhaseError(f"{path}:1: expected the pairs {' '.join(HEADER)}, got {' '.join(words)!r}")
    values = {key: _number(text, f"{path}:1: {key}") for key, text in zip(words[0::2], words[1::2])}
    for key in ("f0_hz", "load_ohm"):
        if not values[key] > 0:
            raise PhaseError(f"{path}:1: {key} must be positive, not {values[key]:g}")
    if values["theta_deg"] != THETA_DEG or values["supply_h"] != SUPPLY_LEAD_H:
        raise PhaseError(f"{path}:1: the run lies at theta {values['theta_deg']:g} deg with a "
                         f"{values['supply_h'] * 1e9:g} nH supply lead, not at {THETA_DEG:g} deg with "
                         f"{SUPPLY_LEAD_H * 1e9:g} nH")

    if len(lines[1]) != 2 or lines[1][0] != "check_vth_v":
        raise PhaseError(f"{path}:2: expected 'check_vth_v VALUE', got {' '.join(lines[1])!r}")
    check_vth = _number(lines[1][1], f"{path}:2: check_vth_v")
    return Record(values["available_dbm"], values["f0_hz"], values["load_ohm"], values["theta_deg"],
                  values["supply_h"], check_vth)


def check_log(folder):
    """The deck's log must be there and hold no ngspice error."""
    path = Path(folder) / RUN_LOG
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise PhaseError(f"can't read {path}: {error.strerror}") from None
    errors = [line.strip() for line in text.splitlines() if simulate.ERROR_LINE.search(line)]
    if errors:
        raise PhaseError(f"{path}: ngspice reported {errors[0]!r}, so the run is void")


# FIGURES
def check_offset(time, first, second, f0):
    """Mean gate voltage of one check device less the other's over the last five cycles."""
    start, stop = measure.cycle_window(time, f0, WINDOW_CYCLES)
    return float(np.mean(np.asarray(first, dtype=float)[start:stop] - np.asarray(second, dtype=float)[start:stop]))


def report(folder, seed=None):
    """(name, value) of every figure and the notes that go with them."""
    check_log(folder)
    record = read_record(folder)
    try:
        waves = measure.read_wrdata(Path(folder) / WAVES)
        time = waves.time
        lead, lag = (measure.phasor(time, waves[name], record.f0, WINDOW_CYCLES) for name in DRAINS)
        phase = measure.phase_error(lead, lag, record.theta_deg)
        offset = check_offset(time, *(waves[name] for name in CHECK_PAIR), record.f0)
        unsteady = outphase.unsteady(time, waves["v(out)"], record.f0)
        periodic = outphase.aperiodic(time, waves["v(out)"], record.f0)
    except (measure.MeasureError, outphase.OutphaseError) as error:
        raise PhaseError(str(error)) from None

    if abs(offset) <= SAME_CHECK_V:
        sample = f" (SIGNOFF_SEED {seed})" if seed else " (no SIGNOFF_SEED)"
        raise PhaseError(f"the check pair's gates lie {offset:.3g} V apart, within {SAME_CHECK_V:g} V, so the kit's "
                         f"mismatch was not applied to this run{sample}")

    notes = [f"leading drain {abs(lead):.4f} V at {math.degrees(np.angle(lead)):.3f} deg, lagging drain "
             f"{abs(lag):.4f} V at {math.degrees(np.angle(lag)):.3f} deg, theta {record.theta_deg:g} deg"]
    lines = [("branch_phase_deg", phase), ("unsteady_pct", unsteady), ("periodic_pct", periodic),
             ("check_offset_v", offset), ("check_vth_v", record.check_vth_v)]
    return lines, notes


# POST SCRIPT
HELP = "print the figures of a phase bench run from the folder that its deck wrote"


def add_arguments(parser):
    post.add_folder(parser)


def run(args):
    return post.report_figures("phoutphase phase", args.folder, lambda folder: report(folder, os.environ.get("SIGNOFF_SEED")), PhaseError, 9)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m phoutphase.phase", description=HELP[0].upper() + HELP[1:] + ".")
    add_arguments(parser)
    return run(parser.parse_args(argv))


if __name__ == "__main__":
    raise SystemExit(main())
