import tomllib

from . import design
from .inputs import SPEC, Capacitor, on_grid_um

BENCH_STEP_PS = 0.5
BENCH_CYCLES = 40
SPIRAL_ROLES = (("tank_lead", "tank.lead"), ("tank_lag", "tank.lag"), ("unilateral", "unilateral"),
                ("combiner", "combiner.lead"), ("match", "trap"))


# DESIGN FILE
def _significant(value, digits=4):
    text = f"{value:.{digits}g}"
    return text if any(mark in text for mark in ".e") else text + ".0"


def _length(value_um):
    return repr(on_grid_um(value_um))


def _capacitor(capacitor):
    return [("w_um", _length(capacitor.side_um), ""), ("l_um", _length(capacitor.side_um), ""),
            ("m", str(capacitor.count), ""), ("c_pf", _significant(capacitor.drawn_f * 1e12), "of the drawn plates")]


def _device(result, gate_v):
    return [("w_um", _length(result.path.width_um), ""),
            ("finger_w_um", _length(result.spec["point.finger_w_um"]), ""),
            ("nf", str(result.path.fingers), ""), ("bias_v", _significant(gate_v), "")]


def _resistor(resistor):
    return [("w_um", _length(resistor.w_um), ""), ("l_um", _length(resistor.l_um), ""),
            ("r_ohm", _significant(resistor.drawn_ohm), "of the drawn body")]


def _geometry(synthesis):
    geometry = synthesis.geometry
    return [("width_um", _length(geometry.width_um), ""), ("space_um", _length(geometry.space_um), ""),
            ("diameter_um", _length(geometry.diameter_um), "inner diameter, as the kit's inductor takes it"),
            ("turns", str(geometry.turns), "")]


def _spiral(result, table, inductance_h):
    """An inductor's value with the spiral that draws it."""
    synthesis = result.spirals[table]
    return [("l_nh", _significant(inductance_h * 1e9), "")] + _geometry(synthesis) + [
        ("r_dc_ohm", _significant(synthesis.dc_ohm), "at 27 C"), ("r_f0_ohm", _significant(synthesis.f0_ohm), ""),
        ("q_factor", _significant(synthesis.q_f0), "at f0, 27 C")]


def _plates(capacitor):
    """A bias.Capacitor as this module's square plates."""
    return Capacitor(capacitor.w_um, capacitor.count, capacitor.drawn_f)


def tables(result):
    """(heading or None, table, comment, [(key, text, comment)]) of the design file, in file order."""
    spec = result.spec
    networks = result.networks
    generator = result.generator
    path = result.path
    drive = [("gate_amplitude_v", _significant(path.gate_v, 3), f"predicted, lower gate crest at vdd of "
                                                                 f"{path.width_corner}"),
             ("available_dbm", f"{path.available_dbm:.2f}", "predicted, per branch")]
    if "point.rated_drive_dbm" in spec:
        drive.append(("rated_dbm", f"{spec['point.rated_drive_dbm']:.2f}", "the branch study's rated drive"))
    return [
        ("STACK OF ONE BRANCH", "pa_core", "", [("l_um", _length(spec["point.l_um"]), "sg13_lv_nmos, both devices")]),
        (None, "pa_core.lower", "common-source input", _device(result, spec["point.lower_gate_v"])),
        (None, "pa_core.upper", "gate on upper_gate", _device(result, spec["point.upper_gate_v"])),
        ("UPPER GATE", "upper_gate.cap", "cap_cmim to ground", _capacitor(networks.upper_cap)),
        (None, "upper_gate.res", "rppd from the bias", _resistor(networks.upper_res)),
        ("DRAIN TANKS FROM VDD", "tank.lead", "leading branch", _spiral(result, "tank.lead", networks.tank_lead_h)),
        (None, "tank.lag", "lagging branch", _spiral(result, "tank.lag", networks.tank_lag_h)),
        (None, "tank.bypass", "cap_cmim at the VDD end of each tank", _capacitor(networks.bypass)),
        ("UNILATERALISATION, LOWER GATE TO MIDDLE NODE", "unilateral", "Lu",
         _spiral(result, "unilateral", networks.unilateral_h)),
        (None, "unilateral.cap", "Cu, cap_cmim", _capacitor(networks.unilateral_cap)),
        ("COMBINER", "combiner.lead", "Lc, leading drain to output",
         _spiral(result, "combiner.lead", networks.combiner_h)),
        (None, "combiner.lag", "Cc, cap_cmim from lagging drain to output", _capacitor(networks.combiner_cap)),
        (None, "combiner.block", "cap_cmim, output to RL", _capacitor(networks.block_cap)),
        ("GATE TRAP, LOWER GATE TO GROUND", "trap", "Lt", _spiral(result, "trap", networks.trap_h)),
        (None, "trap.res", "Rt, rppd between Lt and Ct", _resistor(networks.trap_res)),
        (None, "trap.cap", "Ct, cap_cmim to ground", _capacitor(networks.trap_cap)),
        ("INPUT", "input.cap", "series arm, cap_cmim from the input", _capacitor(networks.input_cap)),
        (None, "stabiliser.res", "rppd in series with the lower gate", _resistor(networks.stabiliser_res)),
        ("GATE BIAS GENERATOR, SHARED", "bias.res", "rppd from vdd to vbias", _resistor(generator.res)),
        (None, "bias.replica", "diode-connected sg13_lv_nmos, vbias to ground", [
            ("w_um", _length(generator.replica_um), ""), ("finger_w_um", _length(generator.finger_w_um), ""),
            ("nf", str(generator.fingers), "")]),
        (None, "bias.cap", "cap_cmim at vbias", _capacitor(_plates(generator.cap))),
        (None, "bias.feed", "rppd from vbias to each trap's Ct, per branch", _resistor(generator.feed)),
        ("UPPER GATE BIAS, SHARED", "upper_gate.top", "rppd from vdd", _resistor(networks.upper_top)),
        (None, "upper_gate.stack", "two diode-connected sg13_lv_nmos in series to ground, each", [
            ("w_um", _length(networks.upper_stack_fingers * spec["point.finger_w_um"]), ""),
            ("finger_w_um", _length(spec["point.finger_w_um"]), ""), ("nf", str(networks.upper_stack_fingers), "")]),
        ("VDD DECOUPLING, SHARED", "vdd.cap", "cap_cmim", _capacitor(networks.decap_cap)),
        (None, "vdd.res", "rppd in series with it", _resistor(networks.decap_res)),
        ("DRIVE", "drive", "", drive),
        ("DRAIN SPIRAL CELL, THE LEADING LD", "spiral_ld", "", _geometry(result.spirals["tank.lead"])),
    ]


def _line(text, comment, column=28):
    return f"{text:<{column - 1}} # {comment}" if comment else text


def render(result, spec_path=SPEC):
    lines = [f"# Made by `phoutphase size {spec_path}` from the device data of the locked corners; do not edit."]
    for heading, table, comment, keys in tables(result):
        lines.append("")
        if heading:
            lines += [f"# {heading}"]
        lines.append(_line(f"[{table}]", comment))
        lines += [_line(f"{key} = {text}", note) for key, text, note in keys]
    text = "\n".join(lines) + "\n"
    design.check(tomllib.loads(text))
    return text


# BRANCH-STUDY POINT
def render_point(result, spec_path=SPEC, out=None):
    """The sized power path as a branch-study point, with the rated drive where the spec gives it."""
    spec = result.spec
    networks = result.networks
    drive = spec.get("point.rated_drive_dbm", round(result.path.available_dbm, 2))
    command = f"phoutphase size {spec_path}" + (f" --point {out}" if out else "")
    lines = [f"# Made by `{command}` from the device data of the locked corners; do not edit.",
             "[device]",
             f"w_um = {_length(result.path.width_um)}",
             f"l_um = {_length(spec['point.l_um'])}",
             f"ng = {result.path.fingers}",
             "",
             "[bias]",
             f"stack_top_ohm = {_significant(networks.upper_top.drawn_ohm)}",
             f"stack_w_um = {_length(networks.upper_stack_fingers * spec['point.finger_w_um'])}",
             f"stack_ng = {networks.upper_stack_fingers}",
             f"gate_upper_ohm = {_significant(networks.upper_res.drawn_ohm)}",
             f"gate_upper_pf = {_significant(networks.upper_cap.drawn_f * 1e12)}",
             "",
             "[bias.gate_lower_v]          # the bias generator's vbias at each corner"] + [
             f"{name} = {point.bias_v:.4f}" for name, point in result.generator.points.items()] + [
             "",

             "[tank]",
             f"lead_nh = {_significant(networks.tank_lead_h * 1e9)}",
             f"lag_nh = {_significant(networks.tank_lag_h * 1e9)}",
             "",
             "[unilateral]",
             f"l_nh = {_significant(networks.unilateral_h * 1e9)}",
             f"c_pf = {_significant(networks.unilateral_cap.drawn_f * 1e12)}",
             "",
             "[combiner]",
             f"lc_nh = {_significant(networks.combiner_h * 1e9)}",
             f"cc_pf = {_significant(networks.combiner_cap.drawn_f * 1e12)}",
             f"block_pf = {_significant(networks.block_cap.drawn_f * 1e12)}",
             f"load_ohm = {_significant(spec['operation.rl_ohm'])}",
             "",
             "[passives]",
             f"inductor_q = {_significant(spec['passive.inductor_q'])}",
             "",
             "[drive]",
             'mode = "source"',
             _line(f"available_dbm = {drive:.2f}", "the rated drive" if "point.rated_drive_dbm" in spec
                   else "predicted; --rate finds the rated drive"),
             f"source_ohm = {_significant(spec['operation.rl_ohm'])}",
             _line(f"feed_ohm = {_significant(result.generator.feed.drawn_ohm)}", "bias.feed"),
             _line(f"block_pf = {_significant(networks.trap_cap.drawn_f * 1e12)}", "Ct"),
             f"trap_ohm = {_significant(networks.trap_res.drawn_ohm)}",
             f"stabiliser_ohm = {_significant(networks.stabiliser_res.drawn_ohm)}",
             "",
             "[drive.match]"] + [
             f"{branch}_{key} = {_significant(value)}" for branch in ("lead", "lag")
             for key, value in (("series_pf", networks.input_cap.drawn_f * 1e12),
                                ("shunt_nh", networks.trap_h * 1e9))] + [
             "",
             "[spirals]                   # each inductor through the spiral model"] + [
             f"{role} = {{ w_um = {_length(geometry.width_um)}, s_um = {_length(geometry.space_um)}, "
             f"d_um = {_length(geometry.diameter_um)}, turns = {geometry.turns} }}"
             for role, geometry in ((role, result.spirals[table].geometry) for role, table in SPIRAL_ROLES)] + [
             "",
             "[simulation]",
             f"f0_ghz = {_significant(spec['operation.f0_hz'] / 1e9)}",
             f"step_ps = {_significant(BENCH_STEP_PS)}",
             f"cycles = {BENCH_CYCLES}"]
    return "\n".join(lines) + "\n"
