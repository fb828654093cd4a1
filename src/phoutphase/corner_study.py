"""The design over the full corner product on the PA cell's schematic, with the optimiser's staged figures.

At every point of the product (5 MOS corners, 3 resistor and 3 capacitor spreads, 3 supplies and 3 temperatures,
405 points) the optimiser's screen gives Psat, theta_max, peak DE and the gain at the design's rated drive with the
0.5 nH supply lead, and its rating's coarse sweep and placed peaks give the greatest terminal voltage 1 dB above the
drive with both supply leads. These are a few tens of runs a point, where the signoff benches take hundreds; the
signoff benches then run at the product's worst point of each row. The report compares, for each row, the worst of
the locked corners with the worst of the product, both read by the same staged figures.
"""

import csv
import itertools
import math
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from . import corners, design, measure, optimise
from .optimise import OptimiseError

COMMAND = "phoutphase corner-study"
DESIGN = "design/pa_cell.toml"
SPEC = "spec/pa10g.toml"
OUT = "build/corner_study"
SUPPLIES_V = (1.08, 1.2, 1.32)
TEMPS_C = (-40.0, 27.0, 125.0)
FIELDS = ("point", "process", "res", "cap", "vdd", "temp", "psat_dbm", "theta_max_deg", "de_peak_pct", "gain_db",
          "vmax_v", "vmax_where", "runs")
ROWS = {"psat": "psat_dbm", "de_peak": "de_peak_pct", "gain": "gain_db", "soa": "vmax_v"}
# Each point runs in a bench of its own, whose caps bound its runs.
PLAN = replace(optimise.Plan(), rating_runs=60, screen_runs=30)


class CornerStudyError(ValueError):
    pass


def point_name(process, res, cap, vdd, temp):
    return f"{process}_{res}_{cap}_{vdd:.2f}_{temp:g}"


def product():
    """Every point of the corner product, MOS corner slowest to vary and temperature fastest."""
    return [corners.Corner(point_name(process, res, cap, vdd, temp), process, vdd, temp, res, cap)
            for process, res, cap, vdd, temp in itertools.product(corners.PROCESSES, corners.SPREADS,
                                                                  corners.SPREADS, SUPPLIES_V, TEMPS_C)]


def locked_points(locked, points):
    """The product point of each locked corner, by its settings."""
    by_settings = {(point.process, point.res, point.cap, point.vdd, point.temp): point.name for point in points}
    found = {}
    for corner in locked:
        key = (corner.process, corner.res, corner.cap, corner.vdd, corner.temp)
        if key not in by_settings:
            raise CornerStudyError(f"locked corner {corner.name} is no point of the product")
        found[corner.name] = by_settings[key]
    return found


def stress_at(bench, name):
    """The greatest terminal voltage 1 dB above the drive: the rating's coarse sweep, then its peaks placed."""
    coarse_points = [optimise.Point(lead, theta, optimise.HEADROOM_DB) for lead in optimise.LEADS_H
                     for theta in optimise.COARSE_DEG]
    coarse = bench.points("rating", name, coarse_points, bench.plan.locate, stress=True)
    by_lead = {lead: [sample.stress_v for sample in coarse if sample.run.supply_h == lead]
               for lead in optimise.LEADS_H}
    greatest = max(max(values) for values in by_lead.values())
    centres = [(lead, optimise._coarse_vertex(values, index)[0]) for lead, values in by_lead.items()
               for index in measure.periodic_peaks(values, optimise.RATING_NEAR)
               if values[index] >= optimise.RATING_NEAR * greatest]
    peaks = optimise.place_peaks(bench, name, centres, 0.0)
    top = max(peaks, key=lambda peak: peak.history[-1][1])
    return top.history[-1][1], f"{top.device} at {top.theta_deg % optimise.PERIOD_DEG:.2f} deg, " \
                               f"{top.supply_h * 1e9:g} nH"


def operation(path):
    """f0 and the load of the spec, which the bench's post reads."""
    try:
        data = tomllib.loads(Path(path).read_text())
        return {"operation.f0_hz": float(data["operation"]["f0_hz"]),
                "operation.rl_ohm": float(data["operation"]["rl_ohm"])}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CornerStudyError(f"can't read f0 and the load from {path}: {error}") from None


def run_point(folder, netlists, spec, drive_dbm, point):
    bench = optimise.Bench(Path(folder) / point.name, netlists, PLAN, spec, drive_dbm, (point,))
    screened = optimise.screen_corner(bench, point.name)
    volts, where = stress_at(bench, point.name)
    return {"point": point.name, "process": point.process, "res": point.res, "cap": point.cap,
            "vdd": f"{point.vdd:g}", "temp": f"{point.temp:g}", "psat_dbm": f"{screened.psat_dbm:.4f}",
            "theta_max_deg": f"{screened.theta_max_deg:.2f}", "de_peak_pct": f"{screened.de_peak_pct:.4f}",
            "gain_db": f"{screened.gain_db:.4f}", "vmax_v": f"{volts:.4f}", "vmax_where": where,
            "runs": str(sum(bench.counts.values()))}


def read_table(path):
    """The rows of a study's table by point; a garbled or incomplete row fails."""
    path = Path(path)
    if not path.exists():
        return {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != FIELDS:
            raise CornerStudyError(f"{path}: expected the columns {', '.join(FIELDS)}")
        table = {}
        for number, row in enumerate(reader, start=2):
            for field in ROWS.values():
                try:
                    value = float(row[field])
                except (TypeError, ValueError):
                    raise CornerStudyError(f"{path}:{number}: {field} is not a number: {row[field]!r}") from None
                if not math.isfinite(value):
                    raise CornerStudyError(f"{path}:{number}: {field} is not finite")
            table[row["point"]] = row
    return table


def run(design_path, out, workers, spec_path=SPEC, stream=sys.stdout, points=None):
    """Run every point not yet in the table, appending each as it ends, with a progress line."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    table_path = out / "points.csv"
    done = read_table(table_path)
    points = [point for point in (points or product()) if point.name not in done]
    drive = design.get(design.load(design_path), "drive.rated_dbm")
    spec = operation(spec_path)
    netlists = optimise.render_netlists(out, Path(design_path).resolve())
    if not table_path.exists():
        with table_path.open("w", newline="") as handle:
            csv.DictWriter(handle, FIELDS).writeheader()
    total = len(done) + len(points)
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_point, out / "points", netlists, spec, drive, point) for point in points]
        for count, future in enumerate(futures, start=len(done) + 1):
            row = future.result()
            with table_path.open("a", newline="") as handle:
                csv.DictWriter(handle, FIELDS).writerow(row)
            print(f"{COMMAND}: {count} of {total} points, {time.monotonic() - started:.0f} s; {row['point']}: "
                  f"psat {row['psat_dbm']} dBm, de_peak {row['de_peak_pct']} %, gain {row['gain_db']} dB, "
                  f"vmax {row['vmax_v']} V", file=stream, flush=True)
    return table_path


def compare(table, rows, locked):
    """For each row, the worst locked corner and the worst point of the product, by the row's bound.

    Returns {row: (locked corner, its value, product point, its value, how far the product's worst lies past)}.
    """
    missing = [name for name in locked.values() if name not in table]
    if missing:
        raise CornerStudyError(f"the table lacks the locked corners' points {', '.join(missing)}")
    found = {}
    for row_name, field in ROWS.items():
        row = rows[row_name]
        values = {name: float(entry[field]) for name, entry in table.items()}
        at_locked = {corner: values[point] for corner, point in locked.items()}
        corner, value = optimise.worst(row, at_locked, tuple(locked))
        point, worst = optimise.worst(row, values, tuple(values))
        past = (value - worst) if row.bound == "min" else (worst - value)
        found[row_name] = (corner, value, point, worst, past)
    return found


HELP = "the design over the full corner product, with the optimiser's staged figures at every point"


def add_arguments(parser):
    parser.add_argument("design", nargs="?", default=DESIGN, help=f"the design file ({DESIGN})")
    parser.add_argument("--spec", default=SPEC, help=f"the spec whose f0 and load the bench reads ({SPEC})")
    parser.add_argument("--out", default=OUT, help=f"folder of the points' runs and table ({OUT})")
    parser.add_argument("--workers", type=int, default=1, help="points at once, one ngspice each (1)")
    parser.add_argument("--report", action="store_true", help="compare the table's worst with the locked corners'")


def main(args):
    try:
        if args.report:
            table = read_table(Path(args.out) / "points.csv")
            points = product()
            if len(table) != len(points):
                raise CornerStudyError(f"the table holds {len(table)} of the product's {len(points)} points")
            rows = optimise.read_rows(corners.LIMITS, tuple(ROWS))
            locked = locked_points(corners.load(corners.LIMITS), points)
            for row_name, (corner, value, point, worst, past) in compare(table, rows, locked).items():
                print(f"{row_name}: locked worst {value:g} at {corner}, product worst {worst:g} at {point}, "
                      f"{past:+.4g} past the locked worst")
            return 0
        if args.workers < 1:
            raise CornerStudyError("--workers must be at least 1")
        run(args.design, args.out, args.workers, args.spec)
    except (CornerStudyError, OptimiseError, corners.CornerError, design.DesignError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1
    return 0
