"""Sizing of the power path from the design intent, the locked table and the device data of every corner.

Equation numbers are those of "A 30-GHz CMOS SOI Outphasing Power Amplifier With Current Mode Combining for
High Backoff Efficiency and Constant Envelope Operation".
"""

import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy import optimize

from . import bias, combiner, corners, design, measure
from .inputs import SPEC, SizingError, cmim_size, kit_passives, load_spec, on_grid_um, read_text, rppd_size, targets

DEVICES = "build/devices"
OUT = "design/pa_cell.toml"
BACKOFF_DB = 6.0
HALF_PI = math.pi / 2


# COMBINER AND LOAD LINE
def saturated_power_w(swing_v, rl_ohm, xc_ohm):
    """Output of the pair at theta = 90 deg, 2 V^2 RL / Xc^2.

    Eq. 11a of "A 30-GHz CMOS SOI Outphasing Power Amplifier With Current Mode Combining for High
    Backoff Efficiency and Constant Envelope Operation" (Section III), twice one branch's P_RF.
    """
    return 2 * float(combiner.current_mode_power(HALF_PI, swing_v, rl_ohm, xc_ohm)[0])


def greatest_xc_ohm(swing_v, rl_ohm, power_w):
    """The largest Xc at which the pair still delivers power_w, eq. 11a solved for Xc (Section III)."""
    return swing_v * math.sqrt(2 * rl_ohm / power_w)


def load_resistance_ohm(rl_ohm, xc_ohm, theta_rad=HALF_PI):
    """1 / Re(Y_k), the real load of either branch, Xc^2 / (2 RL sin^2 theta).

    Eq. 10 (Section III) in the form that combiner.current_mode_admittance codes, RL / Xc^2 where
    the printed equation has Xc^2 / RL.
    """
    leading, _ = combiner.current_mode_admittance(theta_rad, rl_ohm, xc_ohm)
    return 1 / float(leading.real)


def branch_susceptance_s(rl_ohm, xc_ohm, theta_rad=HALF_PI):
    """B of eq. 10 (Section III), 1/Xc - sin(2 theta) RL / Xc^2.

    The leading branch sees G - jB and the lagging one G + jB.
    """
    leading, _ = combiner.current_mode_admittance(theta_rad, rl_ohm, xc_ohm)
    return -float(leading.imag)


def output_power_w(theta_rad, swing_v, rl_ohm, xc_ohm, inductor_q):
    """Output of the pair with the series resistance Xc / Q of Lc, derived here.

    With branch voltages V e^(+/- j theta), Z1 = Xc/Q + j Xc and Z2 = -j Xc, the output node gives
    V_out (1/Z1 + 1/Z2 + 1/RL) = V e^(j theta) / Z1 + V e^(-j theta) / Z2. With Q infinite this is
    eq. 8 (Section III), and the power is 2 V^2 RL sin^2(theta) / Xc^2.
    """
    leading = complex(xc_ohm / inductor_q, xc_ohm)
    lagging = complex(0.0, -xc_ohm)
    drive = swing_v * np.exp(1j * theta_rad) / leading + swing_v * np.exp(-1j * theta_rad) / lagging
    out = drive / (1 / leading + 1 / lagging + 1 / rl_ohm)
    return abs(out) ** 2 / (2 * rl_ohm)


def backoff_angle_rad(backoff_db):
    """Theta at which the ideal output is backoff_db below full power. The output goes as sin^2 theta (eq. 8)."""
    return math.asin(10 ** (-backoff_db / 20))


def peak_efficiency(theta_c_rad):
    """Greatest drain efficiency over 0 < theta <= 90 deg with the branch susceptance cancelled at theta_c, and its angle.

    The efficiency is eq. 12 of Section III with the tanks' shunts (combiner.compensated_efficiency).
    """
    def eta(theta):
        return combiner.compensated_efficiency(theta, theta_c_rad)

    grid = np.linspace(HALF_PI / 720, HALF_PI, 720)
    values = eta(grid)
    best = int(np.argmax(values))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    found = optimize.minimize_scalar(lambda theta: -float(eta(theta)), bounds=(low, high), method="bounded",
                                     options={"xatol": 1e-9})
    if -found.fun < values[best]:
        return float(values[best]), float(grid[best])
    return float(-found.fun), float(found.x)


# BRANCH DEVICES
def peak_current_a(swing_v, load_ohm):
    """Crest of a class-B drain current whose fundamental V / R is half its crest, derived here.

    The tank takes up the branch's susceptance (eq. 10), so the device carries only the real part.
    """
    return 2 * swing_v / load_ohm


def device_width_um(peak_current_a, ron_stack_ohm_um, knee_v):
    """Width of each device of the stack whose on-resistance drops knee_v at the current's crest, derived here.

    The stack of two equal devices has ron_stack / W, with ron_stack the sum of both devices' ron x W.
    """
    return ron_stack_ohm_um * peak_current_a / knee_v


def finger_count(width_um, finger_w_um):
    """The least even number of whole fingers that gives at least width_um.

    An even count puts sources at both outer diffusions, so the drain keeps the smaller share of
    diffusion capacitance, as in the unit device that the data was taken on.
    """
    return 2 * math.ceil(width_um / finger_w_um / 2 - 1e-9)


def drain_swing_v(vdd_v, ron_stack_ohm_um, width_um, load_ohm):
    """Drain swing of a branch whose knee is its crest current times the stack's resistance, derived here.

    V = vdd - Ipk Rs with Ipk = 2 V / R gives V = vdd / (1 + 2 Rs / R).
    """
    return vdd_v / (1 + 2 * ron_stack_ohm_um / width_um / load_ohm)


def crest_stresses_v(share, vdd_v, swing_v, vth_v, upper_bias_v, lower_bias_v, gate_amplitude_v):
    """Upper drain-source and lower gate-drain voltage at the drain's crest, derived here.

    At the crest both devices are off. The upper gate follows the drain by the share that Cgd and C2
    divide, the middle node sits a threshold below it, and the lower gate is at its trough.
    """
    middle = upper_bias_v + share * swing_v - vth_v
    return vdd_v + swing_v - middle, middle - (lower_bias_v - gate_amplitude_v)


# UPPER GATE
def upper_gate_share(corners, upper_bias_v, lower_bias_v, gate_amplitude_v):
    """Share of the drain swing on the upper gate at which the greatest upper drain-source voltage over the
    corners equals the greatest lower gate-drain voltage, and the corners of each, derived here.

    corners maps a name to (vdd, drain swing, threshold), and either bias may be a number or a map of the
    corners to their own values. A larger share eases the upper device and loads
    the lower one, so the balance is the least worst terminal that C2 can give.
    """
    if not corners:
        raise SizingError("no corners to balance the upper gate over")

    def at(value, name):
        return value[name] if isinstance(value, dict) else value

    def worst(share, which):
        stresses = {name: crest_stresses_v(share, vdd, swing, vth, at(upper_bias_v, name), at(lower_bias_v, name),
                                           gate_amplitude_v)[which]
                    for name, (vdd, swing, vth) in corners.items()}
        name = _worst(stresses, max)
        return stresses[name], name

    def gap(share):
        return worst(share, 0)[0] - worst(share, 1)[0]

    if gap(0.0) <= 0 or gap(1.0) >= 0:
        raise SizingError(f"no share of the drain swing on the upper gate balances its drain-source voltage "
                          f"against the lower gate-drain voltage (difference {gap(0.0):+.3f} V with the gate "
                          f"at AC ground, {gap(1.0):+.3f} V with it following the drain)")
    share = float(optimize.brentq(gap, 0.0, 1.0, xtol=1e-12))
    return share, worst(share, 0)[1], worst(share, 1)[1]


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
    lagging one (eq. 10, Section III).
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


def spiral_for(inductance_h, outer_max_um, spiral_kit):
    """The spiral of greatest Q at f0 for an inductance, from the spiral model's synthesis."""
    from . import spiral
    try:
        return spiral.synthesize(inductance_h, outer_max_um, spiral_kit)
    except spiral.SpiralError as error:
        raise SizingError(f"spiral of {inductance_h * 1e9:.4g} nH: {error}") from None


def low_resistance_width_um(resistance_ohm, kit, least_um):
    """rppd width at which its two ends take a third of resistance_ohm, and never below least_um."""
    return max(least_um, on_grid_um(3 * 2 * kit.rppd_end_ohm_um / resistance_ohm))


# DRIVE
def available_power_w(gate_v, omega_rad_s, cgs_f, inductor_q):
    """Available power that puts gate_v on the lower gate, derived here.

    The input match resonates Cgs with an inductor of the stated Q. Its loss, a parallel
    conductance omega Cgs / Q, is taken as the only load on the source.
    """
    return gate_v ** 2 * omega_rad_s * cgs_f / inductor_q / 2


# DEVICE DATA
DEVICE_KEYS = ("vth_v", "bias_v", "vds_bias_v", "cgs_f_per_um", "cgd_f_per_um", "cds_f_per_um", "cgd_op_f_per_um",
               "gm_s_per_um", "ron_ohm_um", "isat_a_per_um", "frequency_hz")


@dataclass(frozen=True)
class Device:
    corner: corners.Corner
    cgs_f_per_um: float
    cgd_f_per_um: float
    cds_f_per_um: float
    gm_s_per_um: float
    ron_ohm_um: float
    vth_v: float


def load_device(path, corner, l_um, finger_w_um):
    path = Path(path)
    try:
        data = json.loads(read_text(path))
    except ValueError as error:
        raise SizingError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(data, dict):
        raise SizingError(f"{path} holds no JSON object")

    for key in DEVICE_KEYS:
        value = data.get(key)
        if key not in data:
            raise SizingError(f"{path} has no key {key}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"{path}: {key} must be a positive number, not {value!r}")

    # Data of another corner or another unit device would size the wrong circuit without a sign.
    recorded = data.get("corner")
    if not isinstance(recorded, dict):
        raise SizingError(f"{path} has no table corner")
    expected = {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
                "res": corner.res, "cap": corner.cap}
    for key, value in expected.items():
        if recorded.get(key) != value:
            raise SizingError(f"{path}: corner.{key} is {recorded.get(key)!r}, the locked corner has {value!r}")
    unit = data.get("unit")
    if not isinstance(unit, dict):
        raise SizingError(f"{path} has no table unit")
    for key, value in (("l_um", l_um), ("finger_w_um", finger_w_um)):
        if not isinstance(unit.get(key), (int, float)) or not math.isclose(unit[key], value, rel_tol=1e-9):
            raise SizingError(f"{path}: unit.{key} is {unit.get(key)!r}, the design point has {value:g}")

    return Device(corner=corner, **{key: float(data[key]) for key in ("cgs_f_per_um", "cgd_f_per_um", "cds_f_per_um",
                                                                      "gm_s_per_um", "ron_ohm_um", "vth_v")})


def load_devices(folder, locked, l_um, finger_w_um):
    folder = Path(folder)
    if not folder.is_dir():
        raise SizingError(f"no device data folder {folder}; run phoutphase characterise first")
    return {corner.name: load_device(folder / f"{corner.name}.json", corner, l_um, finger_w_um)
            for corner in locked}


# SIZING
@dataclass(frozen=True)
class Corner:
    name: str
    vdd_v: float
    swing_v: float
    lossless_w: float
    psat_w: float
    peak_a: float
    stress_v: float


@dataclass(frozen=True)
class Capacitor:
    side_um: float
    count: int
    drawn_f: float


@dataclass(frozen=True)
class Resistor:
    w_um: float
    l_um: float
    drawn_ohm: float


@dataclass(frozen=True)
class Networks:
    gate_ohm: complex
    trap_h: float
    trap_res: Resistor
    trap_f: float
    trap_cap: Capacitor
    stabiliser_res: Resistor
    input_f: float
    input_cap: Capacitor
    input_ohm: complex            # predicted at f0 with the drawn parts
    upper_top: Resistor
    upper_stack_fingers: int
    upper_bias: dict              # corner -> V at the upper gates
    decap_f: float
    decap_cap: Capacitor
    decap_res: Resistor
    supply_resonance_hz: float


@dataclass(frozen=True)
class Sizing:
    spec: dict
    targets: dict
    xc_ohm: float
    load_ohm: float
    width_corner: str
    width_needed_um: float
    fingers: int
    width_um: float
    corners: dict
    worst: str
    upper_share: float
    upper_balance: tuple          # share, and the corners of the upper d-s and the lower g-d, at the balance
    upper_f: float
    upper_cap: Capacitor
    bias_ohm: float
    bias_l_um: float
    bias_drawn_ohm: float
    drain_f: float
    tank_lead_h: float
    tank_lag_h: float
    bypass: Capacitor
    lead_h: float
    lag_h: float
    unilateral_h: float
    unilateral_f: float
    unilateral_cap: Capacitor
    combiner_h: float
    combiner_f: float
    combiner_cap: Capacitor
    block_f: float
    block_cap: Capacitor
    gate_v: float
    available_dbm: float
    greatest_xc_ohm: float
    efficiency_backoff: float
    efficiency_peak: float
    efficiency_peak_deg: float
    spiral_outer_um: float
    networks: Networks
    generator: object = None      # bias.Generator
    spirals: dict = None          # inductor table -> spiral.Synthesis
    area: object = None           # floorplan.Area of the whole cell


def _worst(values, pick):
    """Name of the greatest (pick = max) or least value; the first in corner order on a tie."""
    best = pick(values.values())
    return next(name for name, value in values.items() if value == best)


def size(spec, rows, devices, kit, curves):
    f0 = spec["operation.f0_hz"]
    omega = 2 * math.pi * f0
    rl = spec["operation.rl_ohm"]
    q = spec["passive.inductor_q"]
    knee = spec["point.knee_v"]
    theta_tank = math.radians(spec["point.tank_theta_deg"])
    if spec["operation.nominal_corner"] not in devices:
        raise SizingError(f"spec key operation.nominal_corner names {spec['operation.nominal_corner']!r}, "
                          f"which is not a locked corner ({', '.join(devices)})")
    nominal = devices[spec["operation.nominal_corner"]]

    # LOAD LINE
    xc = spec["point.xc_over_rl"] * rl
    load = load_resistance_ohm(rl, xc)

    # DEVICE WIDTH
    lowest = min(device.corner.vdd for device in devices.values())
    if knee >= lowest:
        raise SizingError(f"spec key point.knee_v ({knee:g} V) leaves no swing below the lowest vdd ({lowest:g} V)")
    needed = {}
    for name, device in devices.items():
        peak = peak_current_a(device.corner.vdd - knee, load)
        needed[name] = device_width_um(peak, 2 * device.ron_ohm_um, knee)
    width_corner = _worst(needed, max)
    fingers = finger_count(needed[width_corner], spec["point.finger_w_um"])
    width = on_grid_um(fingers * spec["point.finger_w_um"])

    # DRIVE
    gate_v = devices[width_corner].corner.vdd - spec["point.lower_gate_v"]

    # SPIRALS
    # Each inductor is drawn as the model's spiral of greatest Q, and that Q replaces the spec's where the
    # predictions count a spiral's loss.
    from . import spiral
    spiral_kit = spiral.kit_values()
    outer_max = spec["passive.spiral_outer_max_um"]
    combiner_h, combiner_f = (float(value) for value in combiner.series_elements(xc, f0))
    spirals = {"combiner.lead": spiral_for(combiner_h, outer_max, spiral_kit)}

    # EVERY CORNER
    swings = {name: drain_swing_v(device.corner.vdd, 2 * device.ron_ohm_um, width, load)
              for name, device in devices.items()}
    per_corner = {}
    for name, device in devices.items():
        swing = swings[name]
        per_corner[name] = Corner(name=name, vdd_v=device.corner.vdd, swing_v=swing,
                                  lossless_w=saturated_power_w(swing, rl, xc),
                                  psat_w=output_power_w(HALF_PI, swing, rl, xc, spirals["combiner.lead"].q_f0),
                                  peak_a=peak_current_a(swing, load), stress_v=math.nan)
    worst = _worst({name: item.psat_w for name, item in per_corner.items()}, min)

    needed_dbm = rows["psat"] + spec["margin.psat_db"]
    reached_dbm = measure.dbm(per_corner[worst].psat_w)
    if reached_dbm < needed_dbm:
        raise SizingError(f"Psat at {worst} reaches {reached_dbm:.2f} dBm after the loss of Lc at Q {q:g}, "
                          f"below {needed_dbm:g} dBm (row psat {rows['psat']:g} dBm and "
                          f"{spec['margin.psat_db']:g} dB margin)")

    # IDEAL EFFICIENCY
    backoff = float(combiner.compensated_efficiency(backoff_angle_rad(BACKOFF_DB), theta_tank))
    peak_eta, peak_theta = peak_efficiency(theta_tank)
    for row, value in (("de_6db", backoff), ("de_peak", peak_eta)):
        if 100 * value < rows[row]:
            raise SizingError(f"eq. 12 with the tanks cancelling the susceptance at "
                              f"{spec['point.tank_theta_deg']:g} deg gives at best {100 * value:.1f} % for row "
                              f"{row}, below {rows[row]:g} %")

    # UPPER GATE
    upper_f = upper_gate_capacitance_f(nominal.cgd_f_per_um * width, spec["point.upper_gate_share"])
    upper_cap = Capacitor(*cmim_size(upper_f, kit))
    upper_bias_ohm = bias_resistance_ohm(upper_cap.drawn_f, omega, spec["passive.bias_reactance_ratio"])
    bias_l, bias_drawn = rppd_size(upper_bias_ohm, spec["passive.bias_width_um"], kit)
    if bias_drawn * upper_cap.drawn_f > spec["passive.bias_tau_max_s"]:
        raise SizingError(f"the upper gate's bias time constant is {bias_drawn * upper_cap.drawn_f * 1e9:.2f} ns, "
                          f"above {spec['passive.bias_tau_max_s'] * 1e9:g} ns")

    # DRAIN TANKS
    susceptance = branch_susceptance_s(rl, xc, theta_tank)
    drain = (nominal.cds_f_per_um + nominal.cgd_f_per_um) * width * spec["point.drain_capacitance_ratio"]
    try:
        tank_lead = tank_inductance_h(omega, drain, -susceptance)
        tank_lag = tank_inductance_h(omega, drain, susceptance)
    except SizingError as error:
        raise SizingError(f"leading drain tank: {error}") from None
    bypass = Capacitor(*cmim_size(series_capacitance_f(omega, spec["passive.bypass_reactance_ratio"] * rl), kit))

    # UNILATERALISATION
    unilateral_h, unilateral_f = unilateral_network(omega, nominal.cgd_f_per_um * width,
                                                    spec["point.unilateral_resonance_hz"])

    # COMBINER AND OUTPUT BLOCK
    block_f = series_capacitance_f(omega, spec["passive.block_reactance_ratio"] * rl)

    # INPUT NETWORKS
    resonance = spec["point.unilateral_resonance_hz"]
    unilateral_cap = Capacitor(*cmim_size(unilateral_f, kit))

    def resistor(value_ohm):
        width = low_resistance_width_um(value_ohm, kit, spec["passive.bias_width_um"])
        return Resistor(width, *rppd_size(value_ohm, width, kit))

    gate = complex(spec["point.gate_r_ohm"], spec["point.gate_x_ohm"])
    trap_res = resistor(trap_resistance_ohm(unilateral_h, unilateral_cap.drawn_f, spec["input.trap_q"]))
    stabiliser_res = resistor(stabiliser_resistance_ohm(nominal.cgs_f_per_um * width, spec["input.stabiliser_hz"],
                                                        spec["input.stabiliser_q"]))
    # Lt's spiral sets its loss in the match, so the match is solved again with each spiral it asks for until
    # Lt settles.
    trap_h, input_f = input_match(omega, gate, trap_res.drawn_ohm, stabiliser_res.drawn_ohm, q, resonance, rl)
    for _ in range(MATCH_PASSES):
        trap_spiral = spiral_for(trap_h, outer_max, spiral_kit)
        trap_q = trap_spiral.q_f0
        previous = trap_h
        trap_h, input_f = input_match(omega, gate, trap_res.drawn_ohm, stabiliser_res.drawn_ohm, trap_q, resonance,
                                      rl)
        if abs(trap_h / previous - 1) < MATCH_SETTLED:
            break
    else:
        raise SizingError(f"Lt did not settle within {MATCH_PASSES} passes of the match with its own spiral")
    trap_f = trap_capacitance_f(trap_h, resonance)
    trap_cap, input_cap = Capacitor(*cmim_size(trap_f, kit)), Capacitor(*cmim_size(input_f, kit))
    # the drawn plates, with Lt taken as sized, predict what the match presents
    drawn_trap_h = 1 / ((2 * math.pi * resonance) ** 2 * trap_cap.drawn_f)
    input_ohm = (match_node_ohm(omega, gate, drawn_trap_h, trap_res.drawn_ohm, stabiliser_res.drawn_ohm, trap_q,
                                resonance) + 1 / (1j * omega * input_cap.drawn_f))

    # SUPPLY AND UPPER BIAS
    decap_f, damping, supply_resonance = supply_decoupling(
        spec["supply.inductance_h"], 2 * bypass.drawn_f, spec["supply.resonance_ratio"] * resonance,
        spec["supply.decap_ratio"])
    bias_width = spec["passive.bias_width_um"]

    # GATE BIAS GENERATOR
    locked = [device.corner for device in devices.values()]
    try:
        generator = bias.size_generator(curves, locked, spec, spec["point.lower_gate_v"], width,
                                        spec["point.finger_w_um"], spec["point.l_um"],
                                        bias.Capacitor(trap_cap.side_um, trap_cap.side_um, trap_cap.count,
                                                       trap_cap.drawn_f), kit)
    except bias.BiasError as error:
        raise SizingError(f"gate bias: {error}") from None

    # UPPER GATE BIAS
    # Two diode-connected devices follow the threshold and fall with temperature, which a divider of vdd
    # does not: it raised the upper gates by 0.11 V at the ff corners and cost the rating 6 dB.
    def density(name):
        return lambda volts: bias.current_density_a_per_um(volts, curves[name].vgs_v, curves[name].id_a_per_um)
    nominal_name = spec["operation.nominal_corner"]
    try:
        stack_fingers, top_ohm = stack_bias(density(nominal_name), nominal.corner.vdd, spec["point.upper_gate_v"],
                                            spec["supply.upper_bias_a"], spec["point.finger_w_um"])
        upper_top = Resistor(bias_width, *rppd_size(top_ohm, bias_width, kit))
        stack_um = stack_fingers * spec["point.finger_w_um"]
        lowest = 2 * max(float(curve.vgs_v[0]) for curve in curves.values()) + 1e-6
        upper_bias = {name: stack_bias_v(density(name), device.corner.vdd, upper_top.drawn_ohm, stack_um, lowest)
                      for name, device in devices.items()}
    except bias.BiasError as error:
        raise SizingError(f"upper gate bias: {error}") from None
    networks = Networks(gate_ohm=gate, trap_h=trap_h, trap_res=trap_res, trap_f=trap_f, trap_cap=trap_cap,
                        stabiliser_res=stabiliser_res, input_f=input_f, input_cap=input_cap, input_ohm=input_ohm,
                        upper_top=upper_top, upper_stack_fingers=stack_fingers, upper_bias=upper_bias,
                        decap_f=decap_f, decap_cap=Capacitor(*cmim_size(decap_f, kit)), decap_res=resistor(damping),
                        supply_resonance_hz=supply_resonance)

    # TERMINALS AT THE DRAIN CREST
    share = spec["point.upper_gate_share"]
    lower_bias = {name: generator.points[name].bias_v if generator else spec["point.lower_gate_v"]
                  for name in devices}
    balance = upper_gate_share({name: (device.corner.vdd, swings[name], device.vth_v)
                                for name, device in devices.items()}, upper_bias, lower_bias, gate_v)
    for name, device in devices.items():
        stresses = crest_stresses_v(share, device.corner.vdd, swings[name], device.vth_v, upper_bias[name],
                                    lower_bias[name], gate_v)
        per_corner[name] = replace(per_corner[name], stress_v=max(stresses))
    stressed = _worst({name: item.stress_v for name, item in per_corner.items()}, max)
    allowed = rows["soa"] - spec["margin.stress_v"]
    if per_corner[stressed].stress_v > allowed:
        raise SizingError(f"a device of the stack takes {per_corner[stressed].stress_v:.3f} V at {stressed}, "
                          f"above {allowed:g} V (row soa {rows['soa']:g} V less {spec['margin.stress_v']:g} V margin)")

    # DRIVE POWER
    available = available_power_w(gate_v, omega, nominal.cgs_f_per_um * width, trap_q)

    # THE OTHER SPIRALS
    # The bypass sits on the cell's vdd node with the decap and the other tank's bypass, which hold that node
    # at AC ground, so Ld is the tank's inductance itself.
    spirals.update({"tank.lead": spiral_for(tank_lead, outer_max, spiral_kit),
                    "tank.lag": spiral_for(tank_lag, outer_max, spiral_kit),
                    "unilateral": spiral_for(unilateral_h, outer_max, spiral_kit),
                    "trap": trap_spiral})
    outer = spirals["tank.lead"].outer_um

    return Sizing(spec=spec, targets=rows, xc_ohm=xc, load_ohm=load, width_corner=width_corner,
                  width_needed_um=needed[width_corner], fingers=fingers, width_um=width, corners=per_corner,
                  worst=worst, upper_share=share, upper_balance=balance, upper_f=upper_f,
                  upper_cap=upper_cap,
                  bias_ohm=upper_bias_ohm, bias_l_um=bias_l, bias_drawn_ohm=bias_drawn, drain_f=drain,
                  tank_lead_h=tank_lead, tank_lag_h=tank_lag, bypass=bypass,
                  lead_h=tank_lead, lag_h=tank_lag,
                  unilateral_h=unilateral_h, unilateral_f=unilateral_f,
                  unilateral_cap=unilateral_cap,
                  combiner_h=combiner_h, combiner_f=combiner_f, combiner_cap=Capacitor(*cmim_size(combiner_f, kit)),
                  block_f=block_f, block_cap=Capacitor(*cmim_size(block_f, kit)),
                  gate_v=gate_v, available_dbm=measure.dbm(available),
                  greatest_xc_ohm=greatest_xc_ohm(per_corner[worst].swing_v, rl, 1e-3 * 10 ** (needed_dbm / 10)),
                  efficiency_backoff=backoff, efficiency_peak=peak_eta, efficiency_peak_deg=math.degrees(peak_theta),
                  spiral_outer_um=outer, networks=networks, generator=generator, spirals=spirals)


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
    return [("w_um", _length(result.width_um), ""), ("finger_w_um", _length(result.spec["point.finger_w_um"]), ""),
            ("nf", str(result.fingers), ""), ("bias_v", _significant(gate_v), "")]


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
    drive = [("gate_amplitude_v", _significant(result.gate_v, 3), f"predicted, lower gate crest at vdd of "
                                                                   f"{result.width_corner}"),
             ("available_dbm", f"{result.available_dbm:.2f}", "predicted, per branch")]
    if "point.rated_drive_dbm" in spec:
        drive.append(("rated_dbm", f"{spec['point.rated_drive_dbm']:.2f}", "the branch study's rated drive"))
    return [
        ("STACK OF ONE BRANCH", "pa_core", "", [("l_um", _length(spec["point.l_um"]), "sg13_lv_nmos, both devices")]),
        (None, "pa_core.lower", "common-source input", _device(result, spec["point.lower_gate_v"])),
        (None, "pa_core.upper", "gate on upper_gate", _device(result, spec["point.upper_gate_v"])),
        ("UPPER GATE", "upper_gate.cap", "cap_cmim to ground", _capacitor(result.upper_cap)),
        (None, "upper_gate.res", "rppd from the bias", [
            ("w_um", _length(spec["passive.bias_width_um"]), ""), ("l_um", _length(result.bias_l_um), ""),
            ("r_ohm", _significant(result.bias_drawn_ohm), "of the drawn body")]),
        ("DRAIN TANKS FROM VDD", "tank.lead", "leading branch", _spiral(result, "tank.lead", result.lead_h)),
        (None, "tank.lag", "lagging branch", _spiral(result, "tank.lag", result.lag_h)),
        (None, "tank.bypass", "cap_cmim at the VDD end of each tank", _capacitor(result.bypass)),
        ("UNILATERALISATION, LOWER GATE TO MIDDLE NODE", "unilateral", "Lu",
         _spiral(result, "unilateral", result.unilateral_h)),
        (None, "unilateral.cap", "Cu, cap_cmim", _capacitor(result.unilateral_cap)),
        ("COMBINER", "combiner.lead", "Lc, leading drain to output",
         _spiral(result, "combiner.lead", result.combiner_h)),
        (None, "combiner.lag", "Cc, cap_cmim from lagging drain to output", _capacitor(result.combiner_cap)),
        (None, "combiner.block", "cap_cmim, output to RL", _capacitor(result.block_cap)),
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


# BRANCH STUDY
MATCH_PASSES = 5
MATCH_SETTLED = 1e-3            # relative change of Lt between passes
BENCH_STEP_PS = 0.5
SPIRAL_ROLES = (("tank_lead", "tank.lead"), ("tank_lag", "tank.lag"), ("unilateral", "unilateral"),
                ("combiner", "combiner.lead"), ("match", "trap"))
BENCH_CYCLES = 40


def render_point(result, spec_path=SPEC, out=None):
    """The sized power path as a branch-study point, with the rated drive where the spec gives it."""
    spec = result.spec
    networks = result.networks
    drive = spec.get("point.rated_drive_dbm", round(result.available_dbm, 2))
    command = f"phoutphase size {spec_path}" + (f" --point {out}" if out else "")
    lines = [f"# Made by `{command}` from the device data of the locked corners; do not edit.",
             "[device]",
             f"w_um = {_length(result.width_um)}",
             f"l_um = {_length(spec['point.l_um'])}",
             f"ng = {result.fingers}",
             "",
             "[bias]",
             f"stack_top_ohm = {_significant(networks.upper_top.drawn_ohm)}",
             f"stack_w_um = {_length(networks.upper_stack_fingers * spec['point.finger_w_um'])}",
             f"stack_ng = {networks.upper_stack_fingers}",
             f"gate_upper_ohm = {_significant(result.bias_drawn_ohm)}",
             f"gate_upper_pf = {_significant(result.upper_cap.drawn_f * 1e12)}",
             "",
             "[bias.gate_lower_v]          # the bias generator's vbias at each corner"] + [
             f"{name} = {point.bias_v:.4f}" for name, point in result.generator.points.items()] + [
             "",

             "[tank]",
             f"lead_nh = {_significant(result.tank_lead_h * 1e9)}",
             f"lag_nh = {_significant(result.tank_lag_h * 1e9)}",
             "",
             "[unilateral]",
             f"l_nh = {_significant(result.unilateral_h * 1e9)}",
             f"c_pf = {_significant(result.unilateral_cap.drawn_f * 1e12)}",
             "",
             "[combiner]",
             f"lc_nh = {_significant(result.combiner_h * 1e9)}",
             f"cc_pf = {_significant(result.combiner_cap.drawn_f * 1e12)}",
             f"block_pf = {_significant(result.block_cap.drawn_f * 1e12)}",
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


# REPORT
def report(result, out, study=None, study_path=None):
    nominal = result.spec["operation.nominal_corner"]
    worst = result.worst
    shown = [nominal] if nominal == worst else [nominal, worst]
    lines = [f"{out}: {result.fingers} fingers of {result.spec['point.finger_w_um']:g} um a device "
             f"({result.width_um:g} um, {result.width_needed_um:.1f} um needed at {result.width_corner}), "
             f"Xc {result.xc_ohm:g} ohm, branch load {result.load_ohm:.1f} ohm"]

    rows = [("Lc / Cc", f"{result.combiner_h * 1e9:.3f} nH / {result.combiner_f * 1e12:.3f} pF"),
            ("drain capacitance", f"{result.drain_f * 1e12:.3f} pF at {nominal}, "
                                  f"{result.spec['point.drain_capacitance_ratio']:g} of (Cds + Cgd) W"),
            ("Ld leading / lagging", f"{result.lead_h * 1e9:.3f} / {result.lag_h * 1e9:.3f} nH"),
            ("tank bypass", f"{result.bypass.drawn_f * 1e12:.2f} pF"),
            ("Lu / Cu", f"{result.unilateral_h * 1e9:.3f} nH / {result.unilateral_cap.drawn_f * 1e12:.2f} pF"),
            ("upper gate C2 / rppd", f"{result.upper_cap.drawn_f * 1e12:.3f} pF / {result.bias_drawn_ohm:.0f} ohm, "
                                     f"share {result.upper_share:.3f} of the drain swing"),
            ("upper gate balance", f"share {result.upper_balance[0]:.3f}, upper d-s at {result.upper_balance[1]} "
                                   f"against lower g-d at {result.upper_balance[2]}"),
            ("output DC block", f"{result.block_cap.drawn_f * 1e12:.2f} pF"),
            ("trap Lt / Rt / Ct", f"{result.networks.trap_h * 1e9:.3f} nH / {result.networks.trap_res.drawn_ohm:.2f} ohm / "
                                  f"{result.networks.trap_cap.drawn_f * 1e12:.2f} pF"),
            ("input cap / stabiliser", f"{result.networks.input_cap.drawn_f * 1e12:.3f} pF / "
                                       f"{result.networks.stabiliser_res.drawn_ohm:.2f} ohm"),
            ("input at f0", f"{result.networks.input_ohm.real:.1f} {result.networks.input_ohm.imag:+.1f}j ohm "
                            f"predicted, from the gate's {result.networks.gate_ohm.real:g} "
                            f"{result.networks.gate_ohm.imag:+g}j ohm"),
            ("upper bias stack", f"{result.networks.upper_top.drawn_ohm:.0f} ohm into two "
                                 f"{result.networks.upper_stack_fingers * result.spec['point.finger_w_um']:g} um "
                                 f"diodes, " + ", ".join(f"{name} {volts:.3f}" for name, volts in
                                                         result.networks.upper_bias.items()) + " V"),
            ("vdd decap", f"{result.networks.decap_cap.drawn_f * 1e12:.1f} pF with "
                          f"{result.networks.decap_res.drawn_ohm:.2f} ohm, supply resonance "
                          f"{result.networks.supply_resonance_hz / 1e9:.2f} GHz"),
            ("drive", f"{result.gate_v:.3f} V at the lower gate, {result.available_dbm:.2f} dBm available"),
            ("greatest Xc for Psat", f"{result.greatest_xc_ohm:.1f} ohm at {worst}"),
            ("eq. 12 efficiency", f"{100 * result.efficiency_backoff:.1f} % at 6 dB back-off, "
                                  f"{100 * result.efficiency_peak:.1f} % at best "
                                  f"({result.efficiency_peak_deg:.1f} deg)"),
            ("cell area estimate", "not estimated" if result.area is None else
                                   f"{result.area.total_um2:.0f} um2 of {result.area.limit_um2:.0f} um2 (" +
                                   ", ".join(f"{name} {value:.0f}" for name, value in result.area.parts) + ")"),
            ("spirals (outer um, Q at f0)", ", ".join(f"{name} {item.outer_um:g} {item.q_f0:.1f}"
                                                     for name, item in result.spirals.items()))]
    lines += [""] + [f"  {name:<24} {value}" for name, value in rows]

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

    row("Psat without loss (dBm)", lambda name: measure.dbm(result.corners[name].lossless_w), None, ".2f")
    row("Psat (dBm)", lambda name: measure.dbm(result.corners[name].psat_w), "psat_dbm", ".2f")
    row("drain efficiency at 6 dB (%)", lambda name: 100 * result.efficiency_backoff, "de_6db_pct", ".1f")
    row("peak drain efficiency (%)", lambda name: 100 * result.efficiency_peak, "de_peak_pct", ".1f")
    row("peak drain current (mA)", lambda name: 1e3 * result.corners[name].peak_a, None, ".1f")
    row("drain swing (V)", lambda name: result.corners[name].swing_v, None, ".3f")
    row("worst terminal at the drain crest (V)", lambda name: result.corners[name].stress_v, None, ".3f")
    row("worst terminal voltage (V)", None, "stress_v", ".3f")
    widths = [max(len(line[column]) for line in [header] + table) for column in range(len(header))]
    lines.append("")
    if study:
        lines.append(f"  simulated figures from {study_path}")
    for cells in [header] + table:
        lines.append("  " + "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip())
    return "\n".join(lines)


# COMMAND LINE
HELP = "size the power path from the design intent and the device data, and write the design file"


def add_arguments(parser):
    parser.add_argument("spec", nargs="?", default=SPEC, help=f"the design intent ({SPEC})")
    parser.add_argument("--devices", default=DEVICES, help=f"folder of CORNER.json device data ({DEVICES})")
    parser.add_argument("--out", default=OUT, help=f"the design file to write ({OUT})")
    parser.add_argument("--study", help="a branch-study JSON whose figures are printed beside the predictions")
    parser.add_argument("--point", help="also write the sized power path as a branch-study point here")


def build(spec_path, devices_path):
    spec = load_spec(spec_path)
    rows = targets(spec["limits"])
    locked = corners.load(spec["limits"])
    devices = load_devices(devices_path, locked, spec["point.l_um"], spec["point.finger_w_um"])
    try:
        curves = bias.load_curves(devices_path, locked, spec["point.l_um"], spec["point.finger_w_um"])
    except bias.BiasError as error:
        raise SizingError(f"gate bias: {error}") from None
    result = size(spec, rows, devices, kit_passives(), curves)
    return replace(result, area=cell_area(result))


def cell_area(result):
    """The floorplan area of the whole cell from the sized parts; above the area row it stops the sizing."""
    from . import floorplan
    data = tomllib.loads(render(result))
    tables = {"ld_lead": "tank.lead", "ld_lag": "tank.lag", "lu_lead": "unilateral", "lu_lag": "unilateral",
              "lt_lead": "trap", "lt_lag": "trap", "lc": "combiner.lead"}
    try:
        parts = floorplan.Parts(
            spirals=tuple((name, result.spirals[tables[name]].geometry) for name, _ in floorplan.SPIRALS),
            capacitors=floorplan.capacitors_from_design(data),
            stack_um=(result.spec["area.stack_w_um"], result.spec["area.stack_h_um"]))
        area = floorplan.cell_area(parts, limit_um2=result.targets["area"])
    except floorplan.FloorplanError as error:
        raise SizingError(f"cell area: {error}") from None
    if area.over_limit:
        raise SizingError(f"the cell's estimated area is {area.total_um2:.0f} um2, above row area "
                          f"({area.limit_um2:.0f} um2)")
    return area


def run(args):
    try:
        result = build(args.spec, args.devices)
        text = render(result, args.spec)
        point = render_point(result, args.spec, args.point) if args.point else None
        study = study_figures(args.study) if args.study else None
    except (SizingError, corners.CornerError, design.DesignError, measure.MeasureError) as error:
        print(f"phoutphase size: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    if point:
        Path(args.point).parent.mkdir(parents=True, exist_ok=True)
        Path(args.point).write_text(point)
    print(report(result, out, study, args.study))
    return 0
