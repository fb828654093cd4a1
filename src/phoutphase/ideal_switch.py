import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import combiner, measure, simulate

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "ideal_switch" / "combiner.cir"
WAVES = "waves.txt"

# BENCH
F0 = 10e9
RL = 50.0
VDD = 1.0
RATIOS = (0.4, 0.8, 1.2)          # Xc / RL
ANGLES = 16                       # 90 deg / 16 apart, first one above 0
CYCLES = 40
CYCLES_TAKEN = 10
STEPS_PER_CYCLE = 100
MAX_WORKERS = 4

# LIMITS
EFFICIENCY_POINTS = 2.0           # also the limit at 6 dB back-off
POWER_DB = 0.1
FLOOR_DB = 20.0                   # angles further below the peak output are not compared
BACKOFF_DB = 6.0


@dataclass(frozen=True)
class Point:
    theta_deg: float
    output_power: float           # both branches, W
    rail_power: float             # all four rails, W
    vout: complex                 # peak, against the branch sources' sin(2 pi f0 t)

    @property
    def efficiency(self):
        return measure.efficiency(self.output_power, self.rail_power)


@dataclass(frozen=True)
class Curve:
    ratio: float
    points: tuple

    @property
    def theta_deg(self):
        return np.array([point.theta_deg for point in self.points])

    @property
    def output_power(self):
        return np.array([point.output_power for point in self.points])

    @property
    def efficiency(self):
        return np.array([point.efficiency for point in self.points])


@dataclass(frozen=True)
class Agreement:
    ratio: float
    efficiency_points: float      # greatest in size, simulation less equations
    efficiency_theta_deg: float
    power_db: float
    power_theta_deg: float
    compared: int
    theta_max_deg: float          # simulated
    backoff_theta_deg: float      # simulated, first 6 dB crossing from theta_max
    backoff_efficiency: float
    expected_backoff_theta_deg: float
    expected_backoff_efficiency: float

    @property
    def backoff_points(self):
        return measure.points(self.backoff_efficiency, self.expected_backoff_efficiency)

    @property
    def passed(self):
        return (measure.within(self.efficiency_points, EFFICIENCY_POINTS) and measure.within(self.power_db, POWER_DB)
                and measure.within(self.backoff_points, EFFICIENCY_POINTS))


@dataclass(frozen=True)
class Report:
    deck: Path
    curves: tuple
    agreements: tuple
    runs: int
    workers: int
    seconds: float

    @property
    def passed(self):
        return all(agreement.passed for agreement in self.agreements)


# DECK
def angles():
    return [90.0 * index / ANGLES for index in range(1, ANGLES + 1)]


def render(template, values):
    text = template
    for name, value in values.items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=.*$", re.MULTILINE)
        text, count = pattern.subn(f".param {name}={value}", text)
        if count != 1:
            raise simulate.SimulationError(f"the deck sets .param {name} {count} times, not once")
    return text


def deck(ratio, theta_deg, template=None):
    step = 1 / (F0 * STEPS_PER_CYCLE)
    return render(template if template is not None else DECK.read_text(), {
        "vdd": f"{VDD:.12g}",
        "theta_deg": f"{theta_deg:.12g}",
        "f0": f"{F0:.12g}",
        "rl": f"{RL:.12g}",
        "xc": f"{ratio * RL:.12g}",
        "step": f"{step:.12g}",
        "stop": f"{CYCLES * STEPS_PER_CYCLE * step:.12g}",
    })


def run_name(ratio, theta_deg):
    return f"ratio_{ratio:.2f}_theta_{theta_deg:06.3f}".replace(".", "p")


# ONE RUN
def measure_point(waves, theta_deg):
    time_s = waves.time
    settle = (CYCLES - CYCLES_TAKEN) / F0
    # The branch sources are sines, so the output is referred to sin(2 pi f0 t) as well.
    vout = 1j * measure.phasor(time_s, waves["v(out)"], F0, CYCLES_TAKEN, settle)

    # A source delivers -v i, i being the current into its positive node.
    rail_power = 0.0
    for branch in ("lead", "lag"):
        rail_power += measure.average_power(time_s, -VDD, waves[f"i(vpos_{branch})"], F0, CYCLES_TAKEN, settle)
        rail_power += measure.average_power(time_s, VDD, waves[f"i(vneg_{branch})"], F0, CYCLES_TAKEN, settle)
    return Point(theta_deg, measure.sine_power(vout, RL), rail_power, complex(vout))


def simulate_point(build, ratio, theta_deg, template=None):
    folder = Path(build) / run_name(ratio, theta_deg)
    files = simulate.run(deck(ratio, theta_deg, template), folder, [WAVES])
    return measure_point(measure.read_wrdata(files[WAVES]), theta_deg)


# COMPARISON WITH EQS. 11 AND 12
def expected(ratio, theta_deg):
    theta = np.radians(theta_deg)
    p_rf, _ = combiner.current_mode_power(theta, VDD, RL, ratio * RL)
    return 2 * np.asarray(p_rf), np.asarray(combiner.current_mode_efficiency(theta, RL, ratio * RL))


def agreement(curve):
    theta_deg = curve.theta_deg
    power, eta = expected(curve.ratio, theta_deg)
    simulated = curve.output_power
    floor = 10 ** (-FLOOR_DB / 10)
    compared = (simulated >= floor * simulated.max()) | (power >= floor * power.max())

    efficiency_points = np.array([measure.points(a, b) for a, b in zip(curve.efficiency, eta)])
    power_db = np.array([measure.db_difference(a, b) for a, b in zip(simulated, power)])
    worst_efficiency = int(np.argmax(np.where(compared, np.abs(efficiency_points), -1)))
    worst_power = int(np.argmax(np.where(compared, np.abs(power_db), -1)))

    backoff_theta, backoff_eta = measure.backoff_point(theta_deg, simulated, curve.efficiency, BACKOFF_DB)
    expected_theta, expected_eta = measure.backoff_point(theta_deg, power, eta, BACKOFF_DB)
    return Agreement(curve.ratio, float(efficiency_points[worst_efficiency]), float(theta_deg[worst_efficiency]),
                     float(power_db[worst_power]), float(theta_deg[worst_power]), int(compared.sum()),
                     float(theta_deg[measure.peak(theta_deg, simulated)]), backoff_theta, backoff_eta,
                     expected_theta, expected_eta)


def compare(build="build/ideal_switch", workers=None, deck_path=DECK, ratios=RATIOS):
    workers = min(workers or MAX_WORKERS, MAX_WORKERS, os.cpu_count() or 1)
    deck_path = Path(deck_path)
    try:
        template = deck_path.read_text()
    except OSError as error:
        raise simulate.SimulationError(f"can't read the deck {deck_path}: {error.strerror}") from None
    jobs = [(ratio, theta_deg) for ratio in ratios for theta_deg in angles()]

    start = time.perf_counter()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda job: simulate_point(build, *job, template=template), jobs))
    curves = tuple(Curve(ratio, tuple(point for job, point in zip(jobs, results) if job[0] == ratio))
                   for ratio in ratios)
    agreements = tuple(agreement(curve) for curve in curves)
    return Report(deck_path, curves, agreements, len(jobs), workers, time.perf_counter() - start)


# REPORT
def print_report(report, stream=None):
    stream = stream or sys.stdout

    def verdict(passed):
        return "pass" if passed else "FAIL"

    print(f"ideal-switch combiner bench {report.deck}: f0 {F0 / 1e9:g} GHz, RL {RL:g} ohm, V {VDD:g} V, "
          f"{ANGLES} angles, {CYCLES} cycles of {STEPS_PER_CYCLE} steps, last {CYCLES_TAKEN} taken", file=stream)
    print(f"limits: {EFFICIENCY_POINTS:g} points of efficiency, {POWER_DB:g} dB of output power, "
          f"at angles within {FLOOR_DB:g} dB of the peak output, and {EFFICIENCY_POINTS:g} points at "
          f"{BACKOFF_DB:g} dB back-off", file=stream)
    print("", file=stream)
    print(f"{'Xc/RL':>6} {'eff diff (pt)':>14} {'at deg':>8} {'Pout diff (dB)':>15} {'at deg':>8} "
          f"{'angles':>7}  result", file=stream)
    for item in report.agreements:
        print(f"{item.ratio:>6.2f} {item.efficiency_points:>+14.3f} {item.efficiency_theta_deg:>8.2f} "
              f"{item.power_db:>+15.4f} {item.power_theta_deg:>8.2f} {item.compared:>7d}  {verdict(item.passed)}",
              file=stream)

    print("", file=stream)
    print(f"{BACKOFF_DB:g} dB back-off, first crossing from theta_max:", file=stream)
    print(f"{'Xc/RL':>6} {'theta_max':>10} {'simulated':>20} {'eqs. 11 and 12':>20} {'diff (pt)':>10}", file=stream)
    for item in report.agreements:
        simulated = f"{100 * item.backoff_efficiency:.1f} % at {item.backoff_theta_deg:.2f}"
        expected_text = f"{100 * item.expected_backoff_efficiency:.1f} % at {item.expected_backoff_theta_deg:.2f}"
        print(f"{item.ratio:>6.2f} {item.theta_max_deg:>10.2f} {simulated:>20} {expected_text:>20} "
              f"{item.backoff_points:>+10.1f}", file=stream)
    print("", file=stream)
    workers = f"{report.workers} worker" + ("s" if report.workers != 1 else "")
    print(f"{report.runs} ngspice runs on {workers} in {report.seconds:.1f} s", file=stream)
    print(f"ideal-switch comparison: {verdict(report.passed)}", file=stream)


HELP = "compare eqs. 11 and 12 with an ideal-switch ngspice bench"


def ratio_list(text):
    try:
        values = tuple(float(word) for word in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of numbers") from None
    if not values or not all(np.isfinite(value) and value > 0 for value in values):
        raise argparse.ArgumentTypeError(f"every Xc/RL in {text!r} must be positive")
    return values


def add_arguments(parser):
    parser.add_argument("--build-dir", default="build/ideal_switch", help="parent of the run folders")
    parser.add_argument("--workers", type=int, default=None, help=f"at most {MAX_WORKERS}")
    parser.add_argument("--deck", default=str(DECK), help="the bench deck (default: the product's)")
    parser.add_argument("--ratios", type=ratio_list, default=RATIOS,
                        help="Xc/RL values, comma-separated (default: %(default)s)")


def run(args):
    if args.workers is not None and not 1 <= args.workers <= MAX_WORKERS:
        print(f"ideal-switch: --workers must lie between 1 and {MAX_WORKERS}, not {args.workers}", file=sys.stderr)
        return 2
    try:
        report = compare(args.build_dir, args.workers, args.deck, args.ratios)
    except (simulate.SimulationError, measure.MeasureError, OSError) as error:
        print(f"ideal-switch: {error}", file=sys.stderr)
        return 1
    print_report(report)
    return 0 if report.passed else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="phoutphase ideal-switch", description=HELP)
    add_arguments(parser)
    return run(parser.parse_args(argv))
