"""Corner table and theta plots of the PA cell from the run folders of a signoff run."""

import re
import sys
from pathlib import Path

from . import corners, measure, outphase, sparam

BENCHES = {"outphase": "backoff", "gain": "gain", "stress": "stress", "sparam": None}   # bench and its search
BLOCK = "corners"
PLOT = "theta_{}.svg"
COMMAND = "phoutphase pa-cell-report"

# (bench, figure, label, digits) in the order of the table; a figure without digits is words, and negative
# digits scale it by that power of ten before two decimals
ROWS = (
    ("outphase", "psat_dbm", "psat (dBm)", 2),
    ("outphase", "theta_max_deg", "theta_max (deg)", 1),
    ("outphase", "de_peak_pct", "de_peak (%)", 2),
    ("outphase", "de_6db_pct", "de_6db (%)", 2),
    ("outphase", "theta_6db_deg", "theta at Psat - 6 dB (deg)", 1),
    ("gain", "branch_gain_db", "gain (dB)", 2),
    ("outphase", "unsteady_pct", "steady (%)", 3),
    ("outphase", "periodic_pct", "periodic (%)", 3),
    ("gain", "unsteady_pct", "steady, gain runs (%)", 3),
    ("outphase", "pae_psat_pct", "PAE at Psat (%)", 2),
    ("outphase", "pae_6db_pct", "PAE at Psat - 6 dB (%)", 2),
    ("outphase", "gain_6db_db", "gain at Psat - 6 dB under outphasing (dB)", 2),
    ("stress", "vmax_v", "greatest terminal voltage at rated + 1 dB (V)", 3),
    ("stress", "theta_vmax_deg", "its theta (deg)", 2),
    ("stress", "vmax_device", "its device and pair", None),
) + tuple(("stress", f"{branch}_{device}_{pair}_v", f"{branch} {device} {pair} (V)", 3)
          for branch in outphase.BRANCHES for device in ("lower", "upper") for pair in ("gs", "gd", "ds")) + tuple(
    ("stress", f"{device}_{pair}_v", f"{device.replace('_', ' ')} {pair} (V)", 3)
    for device in outphase.BIAS_DEVICES for pair in ("gs", "ds")) + (
    ("stress", "unsteady_pct", "steady, stress runs (%)", 3),
    ("stress", "runs", "stress runs", 0),
    ("sparam", "mu_lead_min", "least mu, leading branch", 4),
    ("sparam", "mu_lead_min_hz", "its frequency (GHz)", -9),
    ("sparam", "mu_lag_min", "least mu, lagging branch", 4),
    ("sparam", "mu_lag_min_hz", "its frequency (GHz)", -9),
)


class ReportError(RuntimeError):
    pass


def bench_figures(folder, search):
    """{figure: value} of one run folder, whose deck must have run the search given (None for sparam)."""
    if search is None:
        return dict(sparam.report(folder)[0])
    found = outphase.read_points(folder)[0].search
    if found != search:
        raise ReportError(f"{folder} holds a {found} sweep, not a {search} sweep")
    header, samples = outphase.read_samples(folder)
    all_cases = outphase.cases(samples, header)
    figures = dict(outphase.figures(all_cases, header)[0])
    if search == "stress":
        stress = outphase.worst_stress(all_cases)[2]
        figures["vmax_device"] = f"{stress.device.replace('_', ' ')} {stress.pair}"
    return figures


def corner_figures(run, corner_names):
    """{bench: {corner: {figure: value}}} read again from each bench's run folders."""
    found = {}
    for bench, search in BENCHES.items():
        found[bench] = {}
        for name in corner_names:
            folder = Path(run) / "spec" / bench / name
            try:
                found[bench][name] = bench_figures(folder, search)
            except (outphase.OutphaseError, measure.MeasureError, sparam.SparamError) as error:
                raise ReportError(f"{bench} at {name}: {error}") from None
    return found


def table(found, corner_names, commit):
    lines = [f"Figures of `signoff run signoff/pa_cell.toml` on the schematic at commit {commit}, "
             f"the worse of the two supply cases at each corner.", "",
             "| figure | " + " | ".join(corner_names) + " |",
             "| --- |" + " --- |" * len(corner_names)]
    for bench, figure, label, digits in ROWS:
        cells = []
        for name in corner_names:
            value = found[bench][name].get(figure)
            if value is None:
                cells.append("none")
            elif digits is None:
                cells.append(str(value))
            elif digits < 0:
                cells.append(f"{value * 10 ** digits:.2f}")
            else:
                cells.append(f"{value:.{digits}f}")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def fill(text, block):
    pattern = re.compile(rf"(<!-- begin {BLOCK}, made by `{re.escape(COMMAND)}` -->\n).*?(<!-- end {BLOCK} -->)",
                         re.DOTALL)
    if not pattern.search(text):
        raise ReportError(f"no block marked with <!-- begin {BLOCK}, made by `{COMMAND}` --> and "
                          f"<!-- end {BLOCK} -->")
    return pattern.sub(lambda match: match.group(1) + block + match.group(2), text)


def plot(folder, corner, path, commit):
    import matplotlib
    matplotlib.use("Agg")
    matplotlib.rcParams["svg.fonttype"] = "none"
    matplotlib.rcParams["svg.hashsalt"] = "phoutphase"
    from matplotlib import pyplot

    header, samples = outphase.read_samples(folder)
    figure, (power_axis, efficiency_axis) = pyplot.subplots(2, 1, sharex=True, figsize=(6.4, 5))
    for supply_h, style in sorted({sample.run.supply_h: None for sample in samples}.items()):
        group = [sample for sample in samples if sample.run.supply_h == supply_h]
        sweep, angles = outphase.theta_sweep(group)
        label = f"{supply_h * 1e9:g} nH supply lead"
        power_axis.plot(angles, [measure.dbm(sample.output_w) for sample in sweep], marker=".", label=label)
        efficiency_axis.plot(angles, [sample.efficiency_pct for sample in sweep], marker=".", label=label)
    power_axis.set_ylabel("output power (dBm)")
    efficiency_axis.set_ylabel("drain efficiency (%)")
    efficiency_axis.set_xlabel("theta (deg)")
    power_axis.set_title(f"PA cell schematic at {corner}, rated drive {header.available_dbm:g} dBm a branch",
                         fontsize="medium")
    for axis in (power_axis, efficiency_axis):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize="small")
    figure.text(0.01, 0.005, f"{COMMAND}, signoff run at commit {commit}", fontsize="x-small")
    figure.tight_layout()
    figure.savefig(path, metadata={"Date": None, "Creator": COMMAND})
    pyplot.close(figure)


HELP = "write the PA cell's corner table and theta plots from the run folders of a signoff run"


def add_arguments(parser):
    parser.add_argument("folder", type=Path, help="the signoff run's folder (build/signoff/pa_cell)")
    parser.add_argument("doc", type=Path, help="the Markdown file with the marked table (doc/pa_cell.md); "
                                              "the plots go into the folder of its name")
    parser.add_argument("--commit", required=True, help="the commit that the signoff run was made on")
    parser.add_argument("--plot", action="append", default=[], metavar="CORNER",
                        help="a corner to plot output power and efficiency against theta at (repeatable)")


def run(args):
    corner_names = [corner.name for corner in corners.load()]
    unknown = [name for name in args.plot if name not in corner_names]
    if unknown:
        print(f"{COMMAND}: no corner {', '.join(unknown)} in the lock", file=sys.stderr)
        return 2
    try:
        text = fill(args.doc.read_text(), table(corner_figures(args.folder, corner_names), corner_names, args.commit))
        folder = args.doc.with_suffix("")
        folder.mkdir(parents=True, exist_ok=True)
        for name in args.plot:
            plot(args.folder / "spec" / "outphase" / name, name, folder / PLOT.format(name), args.commit)
        args.doc.write_text(text)
    except (OSError, ReportError, outphase.OutphaseError, measure.MeasureError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1
    return 0
