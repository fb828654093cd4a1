import math
from dataclasses import dataclass

from scipy import optimize

from . import bias, combiner, spiral
from .inputs import Capacitor, Resistor, SizingError, cmim_size, on_grid_um, rppd_size
from .power_path import branch_susceptance_s

MATCH_PASSES = 5
MATCH_SETTLED = 1e-3            # relative change of Lt between passes


# UPPER GATE
def upper_gate_capacitance_f(cgd_f, share):
    """C2 from the upper gate to ground that divides the drain swing onto the gate by share with Cgd."""
    if not 0 < share < 1:
        raise SizingError(f"the upper gate's share of the drain swing must lie between 0 and 1, not {share:g}")
    return cgd_f * (1 / share - 1)


def bias_resistance_ohm(capacitance_f, omega_rad_s, ratio):
    """Bias resistor of the upper gate, ratio times the reactance of its capacitor, so it hardly loads it."""
    return ratio / (omega_rad_s * capacitance_f)


# DRAIN TANKS AND SERIES CAPACITORS
def tank_inductance_h(omega_rad_s, drain_f, load_susceptance_s):
    """Ld that makes the drain node real, 1/(omega Ld) = omega Cdrain + B_load, derived here.

    B_load is the susceptance of the branch's load, -B for the leading branch and +B for the
    lagging one (eq. 10 of "A 30-GHz CMOS SOI Outphasing Power Amplifier With Current Mode Combining
    for High Backoff Efficiency and Constant Envelope Operation", Section III).
    """
    total = omega_rad_s * drain_f + load_susceptance_s
    if total <= 0:
        raise SizingError(f"the drain capacitance ({omega_rad_s * drain_f * 1e3:.2f} mS) is too small to take up "
                          f"the load's susceptance ({load_susceptance_s * 1e3:.2f} mS) with an inductor")
    return 1 / (omega_rad_s * total)


def series_capacitance_f(omega_rad_s, reactance_ohm):
    """Capacitor of the given reactance."""
    return 1 / (omega_rad_s * reactance_ohm)


def unilateral_network(omega_rad_s, cgd_f, resonance_hz):
    """Lu and Cu in series from the lower gate to the middle node that resonate Cgd at f0, derived here.

    omega Lu - 1/(omega Cu) = 1/(omega Cgd) at f0, and Lu Cu = 1/omega_s^2 at the stated series
    resonance, give Lu = 1 / (omega^2 Cgd (1 - (omega_s/omega)^2)) and Cu = 1/(omega_s^2 Lu).
    """
    series = 2 * math.pi * resonance_hz
    if series >= omega_rad_s:
        raise SizingError(f"the Lu-Cu resonance at {resonance_hz / 1e9:g} GHz must lie below f0 "
                          f"({omega_rad_s / 2 / math.pi / 1e9:g} GHz)")
    inductance = 1 / (omega_rad_s ** 2 * cgd_f * (1 - (series / omega_rad_s) ** 2))
    return inductance, 1 / (series ** 2 * inductance)


# INPUT NETWORKS
def trap_resistance_ohm(unilateral_h, unilateral_f, loop_q):
    """Rt that alone holds the Lu-Cu loop to loop_q at its resonance: sqrt(Lu/Cu) / Q, derived here.

    No credit is taken for the spirals' loss, which at 2.5 GHz is well below omega0 L / Q.
    """
    return math.sqrt(unilateral_h / unilateral_f) / loop_q


def trap_capacitance_f(trap_h, resonance_hz):
    """Ct that puts the trap's series resonance on the Lu-Cu resonance."""
    return 1 / ((2 * math.pi * resonance_hz) ** 2 * trap_h)


def stabiliser_resistance_ohm(cgs_f, frequency_hz, loop_q):
    """Series gate rppd that holds the gate loop's Q to loop_q at frequency_hz, 1/(omega Cgs Q), derived here."""
    return 1 / (2 * math.pi * frequency_hz * cgs_f * loop_q)


def trap_impedance_ohm(omega_rad_s, trap_h, trap_ohm, inductor_q, resonance_hz):
    """Lt (with its loss), Rt and Ct in series at omega."""
    capacitance = trap_capacitance_f(trap_h, resonance_hz)
    return complex(trap_ohm + omega_rad_s * trap_h / inductor_q, omega_rad_s * trap_h - 1 / (omega_rad_s * capacitance))


def match_node_ohm(omega_rad_s, gate_ohm, trap_h, trap_ohm, stabiliser_ohm, inductor_q, resonance_hz):
    """Impedance at the node between the series cap and the stabiliser: the gate with the trap across it."""
    trap = trap_impedance_ohm(omega_rad_s, trap_h, trap_ohm, inductor_q, resonance_hz)
    return stabiliser_ohm + 1 / (1 / gate_ohm + 1 / trap)


def input_match(omega_rad_s, gate_ohm, trap_ohm, stabiliser_ohm, inductor_q, resonance_hz, source_ohm):
    """Lt and the series cap of the high-pass L match to source_ohm, with the trap as its shunt arm, derived here.

    Lt is the root, below the gate's parallel resonance with the trap, of Re(Z_node) = source_ohm, where
    the node is inductive and a series capacitor of 1/(omega Im Z_node) takes it to source_ohm.
    """
    def real(trap_h):
        return match_node_ohm(omega_rad_s, gate_ohm, trap_h, trap_ohm, stabiliser_ohm, inductor_q,
                              resonance_hz).real - source_ohm

    # the gate's parallel resonance with the trap is where the node's real part peaks
    lowest = 1e-3 / omega_rad_s
    peak = optimize.minimize_scalar(lambda trap_h: -real(trap_h), bounds=(lowest, 1e3 / omega_rad_s),
                                    method="bounded", options={"xatol": 1e-16})
    if real(peak.x) <= 0:
        raise SizingError(f"the gate with the trap reaches at most {real(peak.x) + source_ohm:.1f} ohm, "
                          f"below the {source_ohm:g} ohm source, so the high-pass section can't match it")
    if real(lowest) >= 0:
        raise SizingError("the trap's resistance alone exceeds the source resistance")
    trap_h = float(optimize.brentq(real, lowest, peak.x, xtol=1e-18))
    node = match_node_ohm(omega_rad_s, gate_ohm, trap_h, trap_ohm, stabiliser_ohm, inductor_q, resonance_hz)
    if node.imag <= 0:
        raise SizingError(f"the matched node is {node.imag:.1f} ohm reactive, not inductive, so no series "
                          f"capacitor completes the match")
    return trap_h, series_capacitance_f(omega_rad_s, node.imag)


# SUPPLY AND UPPER BIAS
def supply_decoupling(supply_h, bypass_f, resonance_hz, decap_ratio):
    """Decap and its series damping rppd for a supply of inductance supply_h, derived here.

    The decap is decap_ratio times the tanks' bypasses, and at least what puts the supply's resonance with
    all of them at resonance_hz. The rppd of sqrt(L / C_total) damps that resonance critically.
    Returns (decap_f, damping_ohm, resonance_hz).
    """
    least = 1 / ((2 * math.pi * resonance_hz) ** 2 * supply_h) - bypass_f
    decap = max(decap_ratio * bypass_f, least)
    total = decap + bypass_f
    return decap, math.sqrt(supply_h / total), 1 / (2 * math.pi * math.sqrt(supply_h * total))


def stack_bias(curve_tt, vdd_tt_v, out_v, current_a, finger_w_um):
    """rppd from vdd into two equal diode-connected devices in series that give out_v at tt, derived here.

    Each device takes out_v / 2 at the current density J of its diode curve. Whole fingers carry at least
    current_a, and the rppd takes what is left of vdd. Returns (fingers, rppd ohm).
    curve_tt is a function from the gate-source voltage to the current per um.
    """
    if not 0 < out_v < vdd_tt_v:
        raise SizingError(f"a stack from {vdd_tt_v:g} V can't give {out_v:g} V")
    density = curve_tt(out_v / 2)
    fingers = max(1, math.ceil(current_a / density / finger_w_um - 1e-9))
    return fingers, (vdd_tt_v - out_v) / (density * fingers * finger_w_um)


def stack_bias_v(curve, vdd_v, resistance_ohm, width_um, lowest_v=0.5):
    """The stack's voltage at a corner: the root of (vdd - V) / R = J(V / 2) W, looked for above lowest_v."""
    def excess(volts):
        return (vdd_v - volts) / resistance_ohm - curve(volts / 2) * width_um

    highest = vdd_v - 1e-9
    if excess(lowest_v) <= 0 or excess(highest) >= 0:
        raise SizingError(f"the upper gate stack has no operating point between {lowest_v:g} V and vdd")
    return float(optimize.brentq(excess, lowest_v, highest, xtol=1e-9))


def low_resistance_width_um(resistance_ohm, kit, least_um):
    """rppd width at which its two ends take a third of resistance_ohm, and never below least_um."""
    return max(least_um, on_grid_um(3 * 2 * kit.rppd_end_ohm_um / resistance_ohm))


# SPIRALS
def spec_geometry(spec, role):
    """The spec's own trace width and turns of a spiral, by key, where it gives them."""
    return {key: spec[f"spiral.{role}.{key}"] for key in ("width_um", "turns") if f"spiral.{role}.{key}" in spec}


def spiral_for(inductance_h, spec, role, spiral_kit):
    """The spiral of greatest Q at f0 for an inductance within the spec's outer size, from the spiral model's
    synthesis. Where the spec gives the role's trace width or turns, the synthesis keeps them and finds the rest.
    """
    chosen = spec_geometry(spec, role)
    grid = {}
    if "width_um" in chosen:
        grid["widths_um"] = (chosen["width_um"],)
    if "turns" in chosen:
        grid["turns"] = (chosen["turns"],)
    try:
        return spiral.synthesize(inductance_h, spec["passive.spiral_outer_max_um"], spiral_kit, **grid)
    except spiral.SpiralError as error:
        keys = " and ".join(f"spiral.{role}.{key} = {value:g}" for key, value in chosen.items())
        given = f" with spec key{'s' if len(chosen) > 1 else ''} {keys}" if chosen else ""
        raise SizingError(f"spiral of {inductance_h * 1e9:.4g} nH{given}: {error}") from None


def combiner_spiral(spec, xc_ohm, spiral_kit):
    """Lc of reactance Xc as its spiral, whose Q the predictions of Psat take."""
    inductance_h, _ = combiner.series_elements(xc_ohm, spec["operation.f0_hz"])
    return spiral_for(float(inductance_h), spec, "combiner", spiral_kit)


def spirals(spec, networks, combiner_synthesis, spiral_kit):
    """Every inductor of the cell as its spiral, by design file table."""
    # The bypass sits on the cell's vdd node with the decap and the other tank's bypass, which hold that node
    # at AC ground, so Ld is the tank's inductance itself.
    return {"combiner.lead": combiner_synthesis,
            "tank.lead": spiral_for(networks.tank_lead_h, spec, "tank_lead", spiral_kit),
            "tank.lag": spiral_for(networks.tank_lag_h, spec, "tank_lag", spiral_kit),
            "unilateral": spiral_for(networks.unilateral_h, spec, "unilateral", spiral_kit),
            "trap": networks.trap_spiral}


# THE NETWORKS
@dataclass(frozen=True)
class Networks:
    upper_f: float                # C2 as sized
    upper_cap: Capacitor          # C2 as drawn
    upper_res: Resistor           # its bias rppd
    drain_f: float
    tank_lead_h: float
    tank_lag_h: float
    bypass: Capacitor
    unilateral_h: float
    unilateral_f: float
    unilateral_cap: Capacitor
    combiner_h: float
    combiner_f: float
    combiner_cap: Capacitor
    block_f: float
    block_cap: Capacitor
    gate_ohm: complex
    trap_h: float
    trap_spiral: object           # spiral.Synthesis of Lt, whose Q the match takes
    trap_res: Resistor
    trap_f: float
    trap_cap: Capacitor
    stabiliser_res: Resistor
    input_f: float
    input_cap: Capacitor
    input_ohm: complex            # predicted at f0 with the drawn parts
    gate_node_ohm: complex        # the gate with the trap across it, at f0 with the drawn parts
    upper_top: Resistor
    upper_stack_fingers: int
    upper_bias: dict              # corner -> V at the upper gates
    decap_f: float
    decap_cap: Capacitor
    decap_res: Resistor
    supply_resonance_hz: float


def size_networks(spec, path, devices, nominal, kit, curves, spiral_kit):
    f0 = spec["operation.f0_hz"]
    omega = 2 * math.pi * f0
    rl = spec["operation.rl_ohm"]
    width = path.width_um
    bias_width = spec["passive.bias_width_um"]

    # UPPER GATE
    upper_f = upper_gate_capacitance_f(nominal.cgd_f_per_um * width, spec["point.upper_gate_share"])
    upper_cap = Capacitor(*cmim_size(upper_f, kit))
    upper_ohm = bias_resistance_ohm(upper_cap.drawn_f, omega, spec["passive.bias_reactance_ratio"])
    upper_res = Resistor(bias_width, *rppd_size(upper_ohm, bias_width, kit))
    if upper_res.drawn_ohm * upper_cap.drawn_f > spec["passive.bias_tau_max_s"]:
        raise SizingError(f"the upper gate's bias time constant is "
                          f"{upper_res.drawn_ohm * upper_cap.drawn_f * 1e9:.2f} ns, "
                          f"above {spec['passive.bias_tau_max_s'] * 1e9:g} ns")

    # DRAIN TANKS
    susceptance = branch_susceptance_s(rl, path.xc_ohm, math.radians(spec["point.tank_theta_deg"]))
    drain = (nominal.cds_f_per_um + nominal.cgd_f_per_um) * width * spec["point.drain_capacitance_ratio"]
    try:
        tank_lead = tank_inductance_h(omega, drain, -susceptance)
        tank_lag = tank_inductance_h(omega, drain, susceptance)
    except SizingError as error:
        raise SizingError(f"leading drain tank: {error}") from None
    bypass = Capacitor(*cmim_size(series_capacitance_f(omega, spec["passive.bypass_reactance_ratio"] * rl), kit))

    # UNILATERALISATION
    resonance = spec["point.unilateral_resonance_hz"]
    unilateral_h, unilateral_f = unilateral_network(omega, nominal.cgd_f_per_um * width, resonance)
    unilateral_cap = Capacitor(*cmim_size(unilateral_f, kit))

    # COMBINER AND OUTPUT BLOCK
    combiner_h, combiner_f = (float(value) for value in combiner.series_elements(path.xc_ohm, f0))
    block_f = series_capacitance_f(omega, spec["passive.block_reactance_ratio"] * rl)

    # INPUT NETWORKS
    def resistor(value_ohm):
        width_um = low_resistance_width_um(value_ohm, kit, bias_width)
        return Resistor(width_um, *rppd_size(value_ohm, width_um, kit))

    gate = complex(spec["point.gate_r_ohm"], spec["point.gate_x_ohm"])
    trap_res = resistor(trap_resistance_ohm(unilateral_h, unilateral_cap.drawn_f, spec["input.trap_q"]))
    stabiliser_res = resistor(stabiliser_resistance_ohm(nominal.cgs_f_per_um * width, spec["input.stabiliser_hz"],
                                                        spec["input.stabiliser_q"]))
    # Lt's spiral sets its loss in the match, so the match is solved again with each spiral it asks for until
    # Lt settles.
    trap_h, input_f = input_match(omega, gate, trap_res.drawn_ohm, stabiliser_res.drawn_ohm,
                                  spec["passive.inductor_q"], resonance, rl)
    # The first pass solves with the spec's Q, and its Lt may lie beyond what a spiral of the spec's own width
    # and turns reaches within the outer size where the settled Lt does not. That pass therefore takes the
    # synthesis's own choice for its Q, and only a spiral of the spec's geometry can end the loop.
    free = {key: value for key, value in spec.items() if not key.startswith("spiral.trap.")}
    for number in range(MATCH_PASSES):
        keyed = number > 0 or not spec_geometry(spec, "trap")
        trap_spiral = spiral_for(trap_h, spec if keyed else free, "trap", spiral_kit)
        previous = trap_h
        trap_h, input_f = input_match(omega, gate, trap_res.drawn_ohm, stabiliser_res.drawn_ohm, trap_spiral.q_f0,
                                      resonance, rl)
        if keyed and abs(trap_h / previous - 1) < MATCH_SETTLED:
            break
    else:
        raise SizingError(f"Lt did not settle within {MATCH_PASSES} passes of the match with its own spiral")
    trap_f = trap_capacitance_f(trap_h, resonance)
    trap_cap, input_cap = Capacitor(*cmim_size(trap_f, kit)), Capacitor(*cmim_size(input_f, kit))
    # the drawn plates, with Lt taken as sized, predict what the match presents
    drawn_trap_h = 1 / ((2 * math.pi * resonance) ** 2 * trap_cap.drawn_f)
    gate_node = match_node_ohm(omega, gate, drawn_trap_h, trap_res.drawn_ohm, 0.0, trap_spiral.q_f0, resonance)
    input_ohm = stabiliser_res.drawn_ohm + gate_node + 1 / (1j * omega * input_cap.drawn_f)

    # SUPPLY
    decap_f, damping, supply_resonance = supply_decoupling(
        spec["supply.inductance_h"], 2 * bypass.drawn_f, spec["supply.resonance_ratio"] * resonance,
        spec["supply.decap_ratio"])

    # UPPER GATE BIAS
    # Two diode-connected devices follow the threshold and fall with temperature, which a divider of vdd
    # does not: it raised the upper gates by 0.11 V at the ff corners and cost the rating 6 dB.
    def density(name):
        return lambda volts: bias.current_density_a_per_um(volts, curves[name].vgs_v, curves[name].id_a_per_um)

    try:
        stack_fingers, top_ohm = stack_bias(density(spec["operation.nominal_corner"]), nominal.corner.vdd,
                                            spec["point.upper_gate_v"], spec["supply.upper_bias_a"],
                                            spec["point.finger_w_um"])
        upper_top = Resistor(bias_width, *rppd_size(top_ohm, bias_width, kit))
        stack_um = stack_fingers * spec["point.finger_w_um"]
        lowest = 2 * max(float(curve.vgs_v[0]) for curve in curves.values()) + 1e-6
        upper_bias = {name: stack_bias_v(density(name), device.corner.vdd, upper_top.drawn_ohm, stack_um, lowest)
                      for name, device in devices.items()}
    except bias.BiasError as error:
        raise SizingError(f"upper gate bias: {error}") from None

    return Networks(upper_f=upper_f, upper_cap=upper_cap, upper_res=upper_res, drain_f=drain, tank_lead_h=tank_lead,
                    tank_lag_h=tank_lag, bypass=bypass, unilateral_h=unilateral_h, unilateral_f=unilateral_f,
                    unilateral_cap=unilateral_cap, combiner_h=combiner_h, combiner_f=combiner_f,
                    combiner_cap=Capacitor(*cmim_size(combiner_f, kit)), block_f=block_f,
                    block_cap=Capacitor(*cmim_size(block_f, kit)), gate_ohm=gate, trap_h=trap_h,
                    trap_spiral=trap_spiral, trap_res=trap_res, trap_f=trap_f, trap_cap=trap_cap,
                    stabiliser_res=stabiliser_res, input_f=input_f, input_cap=input_cap, input_ohm=input_ohm,
                    gate_node_ohm=gate_node,
                    upper_top=upper_top, upper_stack_fingers=stack_fingers, upper_bias=upper_bias, decap_f=decap_f,
                    decap_cap=Capacitor(*cmim_size(decap_f, kit)), decap_res=resistor(damping),
                    supply_resonance_hz=supply_resonance)

