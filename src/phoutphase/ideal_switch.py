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
EFFICIENCY_POINTS = 2.0
POWER_DB = 0.1
FLOOR_DB = 20.0                   # angles further below the peak output are not compared
BACKOFF_DB = 6.0
INDUCTIVE_RATIO = 0.8
INDUCTIVE_POINTS = 2.0            # least difference at 6 dB back-off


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
    inductive: bool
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

    @property
    def passed(self):
        return measure.within(self.efficiency_points, EFFICIENCY_POINTS) and measure.within(self.power_db, POWER_DB)


@dataclass(frozen=True)
class InductiveCase:
    ratio: float
    theta_max_deg: float
    backoff_theta_deg: float
    backoff_efficiency: float
    expected_theta_deg: float
    expected_efficiency: float
    efficiency_at_expected_theta: float
    correct_theta_deg: float      # the correct circuit in ngspice
    correct_efficiency: float

    @property
    def difference_points(self):
        return measure.points(self.backoff_efficiency, self.expected_efficiency)

    @property
    def passed(self):
        return abs(self.difference_points) > INDUCTIVE_POINTS


@dataclass(frozen=True)
class Report:
    agreements: tuple
    inductive: InductiveCase
    runs: int
    workers: int
    seconds: float

    @property
    def passed(self):
        return all(agreement.passed for agreement in self.agreements) and self.inductive.passed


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


def deck(ratio, theta_deg, inductive=False, template=None):
    step = 1 / (F0 * STEPS_PER_CYCLE)
    return render(template if template is not None else DECK.read_text(), {
        "vdd": f"{VDD:.12g}",
        "theta_deg": f"{theta_deg:.12g}",
        "f0": f"{F0:.12g}",
        "rl": f"{RL:.12g}",
        "xc": f"{ratio * RL:.12g}",
        "lag_inductive": 1 if inductive else 0,
        "step": f"{step:.12g}",
        "stop": f"{CYCLES * STEPS_PER_CYCLE * step:.12g}",
    })


def run_name(ratio, theta_deg, inductive):
    kind = "inductive" if inductive else "ratio"
    return f"{kind}_{ratio:.2f}_theta_{theta_deg:06.3f}".replace(".", "p")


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


def simulate_point(build, ratio, theta_deg, inductive=False, template=None):
    folder = Path(build) / run_name(ratio, theta_deg, inductive)
    files = simulate.run(deck(ratio, theta_deg, inductive, template), folder, [WAVES])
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
    return Agreement(curve.ratio, float(efficiency_points[worst_efficiency]), float(theta_deg[worst_efficiency]),
                     float(power_db[worst_power]), float(theta_deg[worst_power]), int(compared.sum()))


def inductive_case(curve, correct):
    theta_deg = curve.theta_deg
    power, eta = expected(curve.ratio, theta_deg)
    expected_theta, expected_eta = measure.backoff_point(theta_deg, power, eta, BACKOFF_DB)
    backoff_theta, backoff_eta = measure.backoff_point(theta_deg, curve.output_power, curve.efficiency, BACKOFF_DB)
    correct_theta, correct_eta = measure.backoff_point(correct.theta_deg, correct.output_power, correct.efficiency,
                                                       BACKOFF_DB)
    top = measure.peak(theta_deg, curve.output_power)
    return InductiveCase(curve.ratio, float(theta_deg[top]), backoff_theta, backoff_eta, expected_theta,
                         expected_eta, float(np.interp(expected_theta, theta_deg, curve.efficiency)),
                         correct_theta, correct_eta)


def compare(build="build/ideal_switch", workers=None):
    workers = min(workers or MAX_WORKERS, MAX_WORKERS, os.cpu_count() or 1)
    cases = [(ratio, False) for ratio in RATIOS] + [(INDUCTIVE_RATIO, True)]
    jobs = [(ratio, theta_deg, inductive) for ratio, inductive in cases for theta_deg in angles()]
    template = DECK.read_text()

    start = time.perf_counter()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda job: simulate_point(build, *job, template=template), jobs))
    curves = []
    for ratio, inductive in cases:
        points = tuple(point for job, point in zip(jobs, results) if job[0] == ratio and job[2] == inductive)
        curves.append(Curve(ratio, inductive, points))

    agreements = tuple(agreement(curve) for curve in curves if not curve.inductive)
    wrong = next(curve for curve in curves if curve.inductive)
    correct = next(curve for curve in curves if curve.ratio == wrong.ratio and not curve.inductive)
    inductive = inductive_case(wrong, correct)
    return Report(agreements, inductive, len(jobs), workers, time.perf_counter() - start)


# REPORT
def print_report(report, stream=None):
    stream = stream or sys.stdout

    def verdict(passed):
        return "pass" if passed else "FAIL"

    print(f"ideal-switch combiner bench: f0 {F0 / 1e9:g} GHz, RL {RL:g} ohm, V {VDD:g} V, {ANGLES} angles, "
          f"{CYCLES} cycles of {STEPS_PER_CYCLE} steps, last {CYCLES_TAKEN} taken", file=stream)
    print(f"limits: {EFFICIENCY_POINTS:g} points of efficiency, {POWER_DB:g} dB of output power, "
          f"at angles within {FLOOR_DB:g} dB of the peak output", file=stream)
    print("", file=stream)
    print(f"{'Xc/RL':>6} {'eff diff (pt)':>14} {'at deg':>8} {'Pout diff (dB)':>15} {'at deg':>8} "
          f"{'angles':>7}  result", file=stream)
    for item in report.agreements:
        print(f"{item.ratio:>6.2f} {item.efficiency_points:>+14.3f} {item.efficiency_theta_deg:>8.2f} "
              f"{item.power_db:>+15.4f} {item.power_theta_deg:>8.2f} {item.compared:>7d}  {verdict(item.passed)}",
              file=stream)

    case = report.inductive
    print("", file=stream)
    print(f"both paths inductive, Xc/RL {case.ratio:.2f}, {BACKOFF_DB:g} dB back-off:", file=stream)
    print(f"  inductive circuit: theta_max {case.theta_max_deg:.2f} deg, {BACKOFF_DB:g} dB point "
          f"{case.backoff_theta_deg:.2f} deg, efficiency {100 * case.backoff_efficiency:.1f} %", file=stream)
    print(f"  eqs. 11 and 12: {BACKOFF_DB:g} dB point {case.expected_theta_deg:.2f} deg, "
          f"efficiency {100 * case.expected_efficiency:.1f} %", file=stream)
    print(f"  correct circuit: {BACKOFF_DB:g} dB point {case.correct_theta_deg:.2f} deg, "
          f"efficiency {100 * case.correct_efficiency:.1f} %", file=stream)
    print(f"  difference {case.difference_points:+.1f} points, more than {INDUCTIVE_POINTS:g} needed: "
          f"{verdict(case.passed)}", file=stream)
    print(f"  inductive circuit at {case.expected_theta_deg:.2f} deg: efficiency "
          f"{100 * case.efficiency_at_expected_theta:.1f} %", file=stream)
    print("", file=stream)
    workers = f"{report.workers} worker" + ("s" if report.workers != 1 else "")
    print(f"{report.runs} ngspice runs on {workers} in {report.seconds:.1f} s", file=stream)
    print(f"ideal-switch comparison: {verdict(report.passed)}", file=stream)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m phoutphase.ideal_switch",
                                     description="Compare eqs. 11 and 12 with an ideal-switch ngspice bench.")
    parser.add_argument("--build-dir", default="build/ideal_switch", help="parent of the run folders")
    parser.add_argument("--workers", type=int, default=None, help=f"at most {MAX_WORKERS}")
    args = parser.parse_args(argv)
    if args.workers is not None and not 1 <= args.workers <= MAX_WORKERS:
        parser.error(f"--workers must lie between 1 and {MAX_WORKERS}")

    try:
        report = compare(args.build_dir, args.workers)
    except (simulate.SimulationError, measure.MeasureError, OSError) as error:
        print(f"ideal_switch: {error}", file=sys.stderr)
        return 1
    print_report(report)
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
