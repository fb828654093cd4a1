import math
from dataclasses import dataclass, replace

import numpy as np
from scipy import optimize

from . import combiner, measure
from .inputs import SizingError, on_grid_um


class PsatShortfall(SizingError):
    """The predicted Psat at the rated drive lies below row psat and its margin."""

    def __init__(self, message, corner, reached_dbm, needed_dbm):
        super().__init__(message)
        self.corner = corner
        self.reached_dbm = reached_dbm
        self.needed_dbm = needed_dbm

BACKOFF_DB = 6.0
HALF_PI = math.pi / 2
BRANCH_CONDUCTANCE_S = 12e-3    # output conductance of the class-B branch, the branch study's attempt 3


# COMBINER AND LOAD LINE
def saturated_power_w(swing_v, rl_ohm, xc_ohm):
    """Output of the pair at theta = 90 deg, 2 V^2 RL / Xc^2.

    Eq. 11a of "A 30-GHz CMOS SOI Outphasing Power Amplifier With Current Mode Combining for High
    Backoff Efficiency and Constant Envelope Operation" (Section III), twice one branch's P_RF.
    """
    return 2 * float(combiner.current_mode_power(HALF_PI, swing_v, rl_ohm, xc_ohm)[0])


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
    """Drain swing of a stiff branch, whose knee is its crest current times the stack's resistance, derived here.

    V = vdd - Ipk Rs with Ipk = 2 V / R gives V = vdd / (1 + 2 Rs / R).
    """
    return vdd_v / (1 + 2 * ron_stack_ohm_um / width_um / load_ohm)


# SWING AT THE RATED DRIVE
def saturated_gate_source_v(density_a_per_um, curve_vgs_v, curve_id_a_per_um):
    """Gate-source voltage at which a saturated device carries density, the diode curve read backwards.

    The diode-connected device has Vds = Vgs, so it is saturated over the whole curve. The log of the current
    is interpolated linearly against the voltage, as bias.current_density_a_per_um does the other way.
    """
    low, high = float(curve_id_a_per_um[0]), float(curve_id_a_per_um[-1])
    if not low <= density_a_per_um <= high:
        raise SizingError(f"{density_a_per_um * 1e6:.4g} uA/um lies outside the diode curve, "
                          f"{low * 1e6:.3g} to {high * 1e6:.3g} uA/um")
    return float(np.interp(math.log(density_a_per_um), np.log(curve_id_a_per_um), curve_vgs_v))


def knee_swing_v(upper_bias_v, share, load_ohm, ron_ohm_um, width_um, curve_vgs_v, curve_id_a_per_um, highest_v):
    """Drain swing at which the upper device just carries the crest current, or highest_v where it carries it
    beyond that, derived here.

    At the drain's trough the upper gate has fallen by the share of the swing that Cgd and C2 divide onto it,
    the same share as at the crest. The lower device is fully on and holds the middle node at Ipk ron / W. The
    upper device, saturated, then needs Vgs(Ipk / W) from its diode curve, so the swing V solves
    Vb - a V = Ipk ron / W + Vgs(Ipk / W) with Ipk = 2 V / R, the class-B crest into the real load of eq. 10.
    """
    least, most = float(curve_id_a_per_um[0]), float(curve_id_a_per_um[-1])

    def gap(swing):
        # the ends of the bracket map back onto the curve's ends, within rounding
        density = min(max(2 * swing / load_ohm / width_um, least), most)
        return (upper_bias_v - share * swing - density * ron_ohm_um
                - saturated_gate_source_v(density, curve_vgs_v, curve_id_a_per_um))

    lowest = least * width_um * load_ohm / 2
    top = min(highest_v, most * width_um * load_ohm / 2)
    if gap(lowest) <= 0:
        raise SizingError(f"an upper gate at {upper_bias_v:.3f} V leaves the upper device no crest current "
                          f"within its diode curve")
    if gap(top) >= 0:
        if top < highest_v:
            raise SizingError(f"the upper device's crest current at the knee lies above its diode curve "
                              f"({most * 1e6:.3g} uA/um)")
        return highest_v
    return float(optimize.brentq(gap, lowest, top, xtol=1e-9))


def least_swing(stiff_v, knee_v, drive_v):
    """The least of the three swings and what sets it; on a tie the supply, then the knee."""
    return min(((stiff_v, "supply"), (knee_v, "knee"), (drive_v, "drive")), key=lambda item: item[0])


def gate_amplitude_v(available_w, source_ohm, input_ohm, gate_node_ohm):
    """Amplitude on the lower gate from a source of available_w behind source_ohm, derived here.

    The source's open-circuit amplitude sqrt(8 Rs P) drives Rs + Zin, and the gate node, the gate with the trap
    across it, takes that current through its own impedance Zp.
    """
    return abs(math.sqrt(8 * source_ohm * available_w) / (source_ohm + input_ohm) * gate_node_ohm)


def drive_swing_v(gm_s_per_um, width_um, gate_v, load_ohm, branch_conductance_s=BRANCH_CONDUCTANCE_S):
    """Drain swing that the drive alone pushes into the load, derived here.

    A lower device of transconductance gm above its class-B bias and off below it passes a half sine of crest
    gm W Vg, whose fundamental is half of that. It flows into the real load of eq. 10 in parallel with the
    branch's own output conductance.
    """
    return gm_s_per_um * width_um * gate_v / 2 / (1 / load_ohm + branch_conductance_s)


# STRESS AT THE CREST
def crest_stresses_v(share, vdd_v, swing_v, vth_v, upper_bias_v, lower_bias_v, gate_amplitude_v):
    """Upper drain-source and lower gate-drain voltage at the drain's crest, derived here.

    At the crest both devices are off. The upper gate follows the drain by the share that Cgd and C2
    divide, the middle node sits a threshold below it, and the lower gate is at its trough.
    """
    middle = upper_bias_v + share * swing_v - vth_v
    return vdd_v + swing_v - middle, middle - (lower_bias_v - gate_amplitude_v)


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
        name = worst_corner(stresses, max)
        return stresses[name], name

    def gap(share):
        return worst(share, 0)[0] - worst(share, 1)[0]

    if gap(0.0) <= 0 or gap(1.0) >= 0:
        raise SizingError(f"no share of the drain swing on the upper gate balances its drain-source voltage "
                          f"against the lower gate-drain voltage (difference {gap(0.0):+.3f} V with the gate "
                          f"at AC ground, {gap(1.0):+.3f} V with it following the drain)")
    share = float(optimize.brentq(gap, 0.0, 1.0, xtol=1e-12))
    return share, worst(share, 0)[1], worst(share, 1)[1]


# DRIVE
def available_power_w(gate_v, omega_rad_s, cgs_f, inductor_q):
    """Available power that puts gate_v on the lower gate, derived here.

    The input match resonates Cgs with an inductor of the stated Q. Its loss, a parallel
    conductance omega Cgs / Q, is taken as the only load on the source.
    """
    return gate_v ** 2 * omega_rad_s * cgs_f / inductor_q / 2


def worst_corner(values, pick):
    """Name of the greatest (pick = max) or least value; the first in corner order on a tie."""
    best = pick(values.values())
    return next(name for name, value in values.items() if value == best)


# THE PATH
@dataclass(frozen=True)
class Corner:
    name: str
    vdd_v: float
    stiff_swing_v: float          # of a stiff branch, held back only by the stack's on-resistance
    knee_swing_v: float           # where the upper device just carries the crest current
    drive_swing_v: float          # what the rated drive pushes into the load
    swing_v: float                # the least of the three
    limit: str                    # which of them sets swing_v
    stiff_psat_w: float
    lossless_w: float
    psat_w: float
    peak_a: float
    stress_v: float


@dataclass(frozen=True)
class Efficiency:
    backoff: float                # eq. 12 at 6 dB back-off
    peak: float
    peak_deg: float


@dataclass(frozen=True)
class PowerPath:
    xc_ohm: float
    load_ohm: float
    width_corner: str
    width_needed_um: float
    fingers: int
    width_um: float
    gate_v: float                 # lower gate crest at the vdd of the width's corner
    stiff_swings: dict            # corner -> V of a stiff branch, which the stress at the crest takes
    available_dbm: float = None   # predicted for gate_v
    rated_dbm: float = None       # the spec's rated drive, where it gives one
    rated_gate_v: float = None    # lower gate amplitude at the drive that Psat is predicted at
    corners: dict = None          # corner -> Corner
    worst: str = None             # corner of the least Psat
    balance: tuple = None         # share, and the corners of the upper d-s and the lower g-d, at the balance


def load_line(spec, devices):
    """Xc, the branch load, and the stack's width and fingers from the knee at the worst corner, or the
    spec's own fingers."""
    rl = spec["operation.rl_ohm"]
    knee = spec["point.knee_v"]
    xc = spec["point.xc_over_rl"] * rl
    load = load_resistance_ohm(rl, xc)

    lowest = min(device.corner.vdd for device in devices.values())
    if knee >= lowest:
        raise SizingError(f"spec key point.knee_v ({knee:g} V) leaves no swing below the lowest vdd ({lowest:g} V)")
    needed = {}
    for name, device in devices.items():
        peak = peak_current_a(device.corner.vdd - knee, load)
        needed[name] = device_width_um(peak, 2 * device.ron_ohm_um, knee)
    width_corner = worst_corner(needed, max)
    fingers = spec.get("point.fingers", finger_count(needed[width_corner], spec["point.finger_w_um"]))
    width = on_grid_um(fingers * spec["point.finger_w_um"])

    gate_v = devices[width_corner].corner.vdd - spec["point.lower_gate_v"]
    stiff = {name: drain_swing_v(device.corner.vdd, 2 * device.ron_ohm_um, width, load)
             for name, device in devices.items()}
    return PowerPath(xc_ohm=xc, load_ohm=load, width_corner=width_corner, width_needed_um=needed[width_corner],
                     fingers=fingers, width_um=width, gate_v=gate_v, stiff_swings=stiff)


def saturated(path, spec, rows, devices, curves, networks, combiner_q):
    """Psat of every corner at the rated drive after the loss of Lc at its own Q, held to row psat and its margin.

    The swing is the least of a stiff branch's, the upper device's knee and what the drive pushes, with the
    upper gates at the stack's own bias at each corner.
    """
    rl = spec["operation.rl_ohm"]
    share = spec["point.upper_gate_share"]
    # Without a rating the drive is the sizing's own, the one meant to put gate_v on the lower gate.
    rated = spec.get("point.rated_drive_dbm")
    gate_v = path.gate_v if rated is None else gate_amplitude_v(1e-3 * 10 ** (rated / 10), rl, networks.input_ohm,
                                                                 networks.gate_node_ohm)
    corners = {}
    for name, device in devices.items():
        stiff = path.stiff_swings[name]
        try:
            knee = knee_swing_v(networks.upper_bias[name], share, path.load_ohm, device.ron_ohm_um, path.width_um,
                                curves[name].vgs_v, curves[name].id_a_per_um, stiff)
        except SizingError as error:
            raise SizingError(f"swing at {name}: {error}") from None
        pushed = drive_swing_v(device.gm_s_per_um, path.width_um, gate_v, path.load_ohm)
        swing, limit = least_swing(stiff, knee, pushed)
        corners[name] = Corner(name=name, vdd_v=device.corner.vdd, stiff_swing_v=stiff, knee_swing_v=knee,
                               drive_swing_v=pushed, swing_v=swing, limit=limit,
                               stiff_psat_w=output_power_w(HALF_PI, stiff, rl, path.xc_ohm, combiner_q),
                               lossless_w=saturated_power_w(swing, rl, path.xc_ohm),
                               psat_w=output_power_w(HALF_PI, swing, rl, path.xc_ohm, combiner_q),
                               peak_a=peak_current_a(swing, path.load_ohm), stress_v=math.nan)
    worst = worst_corner({name: item.psat_w for name, item in corners.items()}, min)

    needed_dbm = rows["psat"] + spec["margin.psat_db"]
    reached_dbm = measure.dbm(corners[worst].psat_w)
    if reached_dbm < needed_dbm:
        raise PsatShortfall(f"Psat at {worst} reaches {reached_dbm:.2f} dBm with {gate_v:.3f} V on the lower gate "
                            f"after the loss of Lc at its Q of {combiner_q:.2f}, below {needed_dbm:g} dBm "
                            f"(row psat {rows['psat']:g} dBm and {spec['margin.psat_db']:g} dB margin)",
                            worst, reached_dbm, needed_dbm)
    return replace(path, rated_dbm=rated, rated_gate_v=gate_v, corners=corners, worst=worst)


def ideal_efficiency(spec, rows):
    """Eq. 12 with the tanks cancelling the susceptance at the spec's angle, held to rows de_6db and de_peak."""
    theta_tank = math.radians(spec["point.tank_theta_deg"])
    backoff = float(combiner.compensated_efficiency(backoff_angle_rad(BACKOFF_DB), theta_tank))
    peak, peak_theta = peak_efficiency(theta_tank)
    for row, value in (("de_6db", backoff), ("de_peak", peak)):
        if 100 * value < rows[row]:
            raise SizingError(f"eq. 12 with the tanks cancelling the susceptance at "
                              f"{spec['point.tank_theta_deg']:g} deg gives at best {100 * value:.1f} % for row "
                              f"{row}, below {rows[row]:g} %")
    return Efficiency(backoff=backoff, peak=peak, peak_deg=math.degrees(peak_theta))


def crest_stress(path, spec, rows, devices, upper_bias, lower_bias):
    """The worst terminal of every corner at the drain's crest, held to row soa, and the balanced share.

    The stress takes a stiff branch's swing, the greatest the stack can give, and not the swing at the rated
    drive, because row soa is judged 1 dB above that drive.
    """
    share = spec["point.upper_gate_share"]
    balance = upper_gate_share({name: (device.corner.vdd, path.stiff_swings[name], device.vth_v)
                                for name, device in devices.items()}, upper_bias, lower_bias, path.gate_v)
    corners = dict(path.corners)
    for name, device in devices.items():
        stresses = crest_stresses_v(share, device.corner.vdd, path.stiff_swings[name], device.vth_v,
                                    upper_bias[name], lower_bias[name], path.gate_v)
        corners[name] = replace(corners[name], stress_v=max(stresses))
    stressed = worst_corner({name: item.stress_v for name, item in corners.items()}, max)
    allowed = rows["soa"] - spec["margin.stress_v"]
    if corners[stressed].stress_v > allowed:
        raise SizingError(f"a device of the stack takes {corners[stressed].stress_v:.3f} V at {stressed}, "
                          f"above {allowed:g} V (row soa {rows['soa']:g} V less {spec['margin.stress_v']:g} V margin)")
    return replace(path, corners=corners, balance=balance)


def drive(path, spec, nominal, trap_q):
    """The available power that puts the gate amplitude on the lower gate through Lt's loss."""
    omega = 2 * math.pi * spec["operation.f0_hz"]
    available = available_power_w(path.gate_v, omega, nominal.cgs_f_per_um * path.width_um, trap_q)
    return replace(path, available_dbm=measure.dbm(available))
