import json
import math
from pathlib import Path

from . import measure
from .inputs import SizingError, read_text

SPIRAL_TABLES = (("tank_lead", "tank.lead"), ("tank_lag", "tank.lag"), ("unilateral", "unilateral"),
                 ("trap", "trap"), ("combiner", "combiner.lead"))


# BRANCH STUDY
def study_figures(path):
    """psat_dbm, de_peak_pct, de_6db_pct and stress_v of each corner of a branch-study JSON, None where absent."""
    path = Path(path)
    try:
        data = json.loads(read_text(path))
    except ValueError as error:
        raise SizingError(f"{path} is not valid JSON: {error}") from None
    entries = data.get("corners") if isinstance(data, dict) else None
    if not isinstance(entries, list) or not entries:
        raise SizingError(f"{path} has no list corners")
    figures = {}
    for number, entry in enumerate(entries, start=1):
        if not isinstance(entry, dict) or not isinstance(entry.get("corner"), str):
            raise SizingError(f"{path}: corner {number} has no name")
        found = {}
        for key in ("psat_dbm", "de_peak_pct", "de_6db_pct"):
            if key not in entry:
                raise SizingError(f"{path}: corner {entry['corner']} has no key {key}")
            found[key] = entry[key]
        stress = entry.get("stress")
        found["stress_v"] = stress.get("voltage_v") if isinstance(stress, dict) else None
        for key, value in found.items():
            if value is None and key in ("de_6db_pct", "stress_v"):
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SizingError(f"{path}: corner {entry['corner']}: {key} must be a number, not {value!r}")
        if found["stress_v"] is not None:
            found["stress_v"] = abs(found["stress_v"])
        figures[entry["corner"]] = found
    return figures


# SIZES
def size_rows(result):
    """(label, text) of every sized part and prediction that the report lists above its table."""
    spec = result.spec
    path = result.path
    networks = result.networks
    nominal = spec["operation.nominal_corner"]
    efficiency = result.efficiency
    area = result.area
    return [
        ("Lc / Cc", f"{networks.combiner_h * 1e9:.3f} nH / {networks.combiner_f * 1e12:.3f} pF"),
        ("drain capacitance", f"{networks.drain_f * 1e12:.3f} pF at {nominal}, "
                              f"{spec['point.drain_capacitance_ratio']:g} of (Cds + Cgd) W"),
        ("Ld leading / lagging", f"{networks.tank_lead_h * 1e9:.3f} / {networks.tank_lag_h * 1e9:.3f} nH"),
        ("tank bypass", f"{networks.bypass.drawn_f * 1e12:.2f} pF"),
        ("Lu / Cu", f"{networks.unilateral_h * 1e9:.3f} nH / {networks.unilateral_cap.drawn_f * 1e12:.2f} pF"),
        ("upper gate C2 / rppd", f"{networks.upper_cap.drawn_f * 1e12:.3f} pF / "
                                 f"{networks.upper_res.drawn_ohm:.0f} ohm, "
                                 f"share {spec['point.upper_gate_share']:.3f} of the drain swing"),
        ("upper gate balance", f"share {path.balance[0]:.3f}, upper d-s at {path.balance[1]} "
                               f"against lower g-d at {path.balance[2]}"),
        ("output DC block", f"{networks.block_cap.drawn_f * 1e12:.2f} pF"),
        ("trap Lt / Rt / Ct", f"{networks.trap_h * 1e9:.3f} nH / {networks.trap_res.drawn_ohm:.2f} ohm / "
                              f"{networks.trap_cap.drawn_f * 1e12:.2f} pF"),
        ("input cap / stabiliser", f"{networks.input_cap.drawn_f * 1e12:.3f} pF / "
                                   f"{networks.stabiliser_res.drawn_ohm:.2f} ohm"),
        ("input at f0", f"{networks.input_ohm.real:.1f} {networks.input_ohm.imag:+.1f}j ohm "
                        f"predicted, from the gate's {networks.gate_ohm.real:g} {networks.gate_ohm.imag:+g}j ohm"),
        ("upper bias stack", f"{networks.upper_top.drawn_ohm:.0f} ohm into two "
                             f"{networks.upper_stack_fingers * spec['point.finger_w_um']:g} um diodes, "
                             + ", ".join(f"{name} {volts:.3f}" for name, volts in networks.upper_bias.items())
                             + " V"),
        ("vdd decap", f"{networks.decap_cap.drawn_f * 1e12:.1f} pF with {networks.decap_res.drawn_ohm:.2f} ohm, "
                      f"supply resonance {networks.supply_resonance_hz / 1e9:.2f} GHz"),
        ("drive", f"{path.gate_v:.3f} V at the lower gate, {path.available_dbm:.2f} dBm available"),
        ("rated drive", "none in the spec, so Psat is taken at the drive above" if path.rated_dbm is None else
                        f"{path.rated_dbm:.2f} dBm available puts {path.rated_gate_v:.3f} V on the lower gate"),
        ("eq. 12 efficiency", f"{100 * efficiency.backoff:.1f} % at 6 dB back-off, {100 * efficiency.peak:.1f} % "
                              f"at best ({efficiency.peak_deg:.1f} deg)"),
        ("cell area estimate", "not estimated" if area is None else
                               f"{area.total_um2:.0f} um2 of {area.limit_um2:.0f} um2 ("
                               + ", ".join(f"{name} {value:.0f}" for name, value in area.parts) + ")"),
        ("spirals (outer um, Q at f0)", ", ".join(f"{name} {item.outer_um:g} {item.q_f0:.1f}"
                                                 for name, item in result.spirals.items())),
    ]


def spec_rows(result):
    """(label, text) of each size that a spec key set in place of the sizing's own choice."""
    spec = result.spec
    path = result.path
    generator = result.generator
    rows = []
    if "point.fingers" in spec:
        rows.append(("point.fingers", f"{path.fingers} fingers, {path.width_um:g} um a device, where the load line "
                                      f"asks {path.width_needed_um:.1f} um at {path.width_corner}"))
    for role, table in SPIRAL_TABLES:
        given = [key for key in ("width_um", "turns") if f"spiral.{role}.{key}" in spec]
        if given:
            synthesis = result.spirals[table]
            geometry = synthesis.geometry
            rows.append((f"spiral.{role}", f"{' and '.join(given)} given: w {geometry.width_um:g}, "
                                           f"s {geometry.space_um:g}, d {geometry.diameter_um:g} um, "
                                           f"{geometry.turns} turns, outer {synthesis.outer_um:g} um, "
                                           f"Q {synthesis.q_f0:.2f} at f0"))
    given = [key for key in ("bias.replica_ratio", "bias.res_ohm", "bias.cap_f") if key in spec]
    if given:
        nominal = generator.points[generator.nominal]
        slowest = max(generator.points.values(), key=lambda point: point.gate_tau_s)
        rows.append((", ".join(given), f"replica 1/{generator.ratio} ({generator.replica_um:g} um), "
                                       f"bias.res {generator.res.drawn_ohm:.1f} ohm, "
                                       f"bias.cap {generator.cap.drawn_f * 1e12:.3f} pF; vbias {nominal.bias_v:.4f} V "
                                       f"and {nominal.current_a * 1e6:.0f} uA at {generator.nominal}, gate settles in "
                                       f"{slowest.gate_tau_s * 1e9:.2f} ns at {slowest.name}"))
    return rows


# REPORT
def report(result, out, study=None, study_path=None):
    spec = result.spec
    path = result.path
    nominal = spec["operation.nominal_corner"]
    worst = path.worst
    shown = [nominal] if nominal == worst else [nominal, worst]
    lines = [f"{out}: {path.fingers} fingers of {spec['point.finger_w_um']:g} um a device "
             f"({path.width_um:g} um, {path.width_needed_um:.1f} um needed at {path.width_corner}), "
             f"Xc {path.xc_ohm:g} ohm, branch load {path.load_ohm:.1f} ohm"]
    lines += [""] + [f"  {name:<24} {value}" for name, value in size_rows(result)]
    given = spec_rows(result)
    if given:
        lines += ["", "  set by the spec in place of the sizing's choice:"]
        lines += [f"  {name:<24} {value}" for name, value in given]

    header = ["figure"] + [f"{name} {kind}" for name in shown for kind in ("predicted", "simulated")]
    simulated = {name: (study or {}).get(name) for name in shown}
    table = []

    def row(label, predicted, key, form):
        cells = [label]
        for name in shown:
            cells.append("not predicted" if predicted is None else format(predicted(name), form))
            figures = simulated[name]
            if key is None:
                cells.append("not in the study" if figures else "not simulated")
            elif figures is None:
                cells.append("not simulated")
            elif figures[key] is None:
                cells.append("no crossing" if key == "de_6db_pct" else "not recorded")
            else:
                cells.append(format(figures[key], form))
        table.append(cells)

    corners = path.corners
    efficiency = result.efficiency
    row("Psat of a stiff branch (dBm)", lambda name: measure.dbm(corners[name].stiff_psat_w), None, ".2f")
    row("Psat without loss (dBm)", lambda name: measure.dbm(corners[name].lossless_w), None, ".2f")
    row("Psat (dBm)", lambda name: measure.dbm(corners[name].psat_w), "psat_dbm", ".2f")
    row("drain efficiency at 6 dB (%)", lambda name: 100 * efficiency.backoff, "de_6db_pct", ".1f")
    row("peak drain efficiency (%)", lambda name: 100 * efficiency.peak, "de_peak_pct", ".1f")
    row("peak drain current (mA)", lambda name: 1e3 * corners[name].peak_a, None, ".1f")
    row("drain swing of a stiff branch (V)", lambda name: corners[name].stiff_swing_v, None, ".3f")
    row("drain swing at the knee (V)", lambda name: corners[name].knee_swing_v, None, ".3f")
    row("drain swing that the drive gives (V)", lambda name: corners[name].drive_swing_v, None, ".3f")
    row("drain swing (V)", lambda name: corners[name].swing_v, None, ".3f")
    row("swing set by", lambda name: corners[name].limit, None, "s")
    row("worst terminal at the drain crest (V)", lambda name: corners[name].stress_v, None, ".3f")
    row("worst terminal voltage (V)", None, "stress_v", ".3f")
    widths = [max(len(line[column]) for line in [header] + table) for column in range(len(header))]
    lines.append("")
    if study:
        lines.append(f"  simulated figures from {study_path}")
    for cells in [header] + table:
        lines.append("  " + "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip())
    return "\n".join(lines)
