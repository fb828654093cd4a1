import argparse
import json
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from . import arguments, corners, devices, inputs, simulate

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches" / "bias"
DESIGN = "design/pa_cell.toml"
DEVICES = "build/devices"
BUILD = "build/bias"
REPORT = "bias.json"

BRANCHES = ("lead", "lag")
SPEC_KEYS = ("bias.replica_ratio", "bias.res_ohm", "bias.cap_f")     # the spec's own choices, where given
CURRENT_MAX_A = 1e-3          # bias current at the nominal corner, against the branches' tens of mA
WIDTH_STEPS = 8               # rppd widths tried, in multiples of the spec's bias width

# BENCH
STEP_V = 0.02                 # VDD step of the .tran, small so the replica stays linear
STEP_RISE_S = 10e-12
STEP_START_S = 1e-9
SETTLE_TAUS = 10              # .tran length, in the greatest allowed time constant
SAMPLE_S = 5e-12
SETTLED = 0.01                # of the step, left at the end of the .tran
SETTLE_LEVEL = 1 - math.exp(-1)
BIAS_TOLERANCE_V = 0.005      # simulated against predicted vbias
TAU_TOLERANCE = 0.05          # simulated 63 % time against the Elmore delay, relative
MAX_WORKERS = 2
HANG_GUARD_S = 300.0


class BiasError(ValueError):
    pass


# DIODE CURVE
@dataclass(frozen=True)
class Curve:
    name: str
    vdd_v: float
    vth_v: float
    vgs_v: np.ndarray
    id_a_per_um: np.ndarray


def current_density_a_per_um(vgs_v, curve_vgs_v, curve_id_a_per_um):
    """Drain current per um of the diode-connected device at vgs_v, derived here.

    The log of the current is interpolated linearly against the voltage, which is exact on a stretch
    where the current is exponential and close to it above the threshold.
    """
    low, high = curve_vgs_v[0], curve_vgs_v[-1]
    if not low <= vgs_v <= high:
        raise BiasError(f"{vgs_v:.4g} V lies outside the diode curve, {low:g} to {high:g} V")
    return float(np.exp(np.interp(vgs_v, curve_vgs_v, np.log(curve_id_a_per_um))))


def log_slope_per_v(vgs_v, curve_vgs_v, curve_id_a_per_um):
    """d ln(J) / dV of the diode curve at vgs_v, from the centred differences of its grid."""
    return float(np.interp(vgs_v, curve_vgs_v, np.gradient(np.log(curve_id_a_per_um), curve_vgs_v)))


def replica_transconductance_s(vgs_v, replica_um, curve_vgs_v, curve_id_a_per_um):
    """gm of the diode-connected replica at vgs_v, W J(V) d ln(J)/dV, derived here."""
    return (replica_um * current_density_a_per_um(vgs_v, curve_vgs_v, curve_id_a_per_um)
            * log_slope_per_v(vgs_v, curve_vgs_v, curve_id_a_per_um))


def bias_resistance_ohm(vdd_v, bias_v, density_a_per_um, replica_um):
    """bias.res from vdd that holds the replica at bias_v, R = (vdd - Vb) / (J(Vb) W), derived here."""
    if not 0 < bias_v < vdd_v:
        raise BiasError(f"a bias of {bias_v:g} V can't be fed from {vdd_v:g} V")
    if not (density_a_per_um > 0 and replica_um > 0):
        raise BiasError("the replica's current density and width must be positive")
    return (vdd_v - bias_v) / (density_a_per_um * replica_um)


def predicted_bias_v(vdd_v, resistance_ohm, replica_um, curve_vgs_v, curve_id_a_per_um):
    """vbias at a corner, the root of (vdd - V) / R = J(V) W over the diode curve, derived here."""
    def excess(voltage):
        return (vdd_v - voltage) / resistance_ohm - replica_um * current_density_a_per_um(
            voltage, curve_vgs_v, curve_id_a_per_um)

    low, high = float(curve_vgs_v[0]), min(float(curve_vgs_v[-1]), vdd_v)
    if not (excess(low) > 0 and excess(high) < 0):
        raise BiasError(f"vbias from {vdd_v:g} V through {resistance_ohm:.4g} ohm into {replica_um:g} um "
                        f"lies outside the diode curve, {low:g} to {high:g} V")
    return float(optimize.brentq(excess, low, high, xtol=1e-9))


def source_resistance_ohm(resistance_ohm, transconductance_s):
    """Small-signal resistance at vbias, R in parallel with 1/gm of the replica, derived here."""
    return 1 / (1 / resistance_ohm + transconductance_s)


# REPLICA SIZE
def replica_ratios(lower_um, finger_w_um):
    """Every N, greatest first, for which 1/N of the lower device is an even number of whole fingers.

    An even count keeps the drain area in proportion to the width, as in the characterised unit device.
    """
    fingers = lower_um / finger_w_um
    if not (fingers > 0 and abs(fingers - round(fingers)) < 1e-9):
        raise BiasError(f"the lower device's {lower_um:g} um is not whole {finger_w_um:g} um fingers")
    fingers = round(fingers)
    return [ratio for ratio in range(fingers // 2, 0, -1) if fingers % ratio == 0 and (fingers // ratio) % 2 == 0]


# DECOUPLING
def feed_resistance_ohm(source_ohm, trap_f, omega_rad_s, ratio):
    """bias.feed that settles the gate soonest, derived here.

    With bias.cap at ratio / (omega Rf), the Elmore delay at the trap node,
    Rs (Cb + n Ct) + Rf Ct, is least at Rf = sqrt(Rs ratio / (omega Ct)).
    """
    return math.sqrt(source_ohm * ratio / (omega_rad_s * trap_f))


def decoupling_capacitance_f(feed_ohm, omega_rad_s, ratio):
    """bias.cap whose reactance at f0 is bias.feed over ratio, so the RF through the feed divides down by ratio,
    derived here.

    The source resistance and the other feeds lower vbias's impedance further, so this errs on the safe side.
    """
    return ratio / (omega_rad_s * feed_ohm)


def feed_isolation(source_ohm, cap_f, feed_ohm, trap_f, omega_rad_s, branches=len(BRANCHES)):
    """|v(vbias) / v(trap_X)| at f0, derived here.

    One branch's trap node drives vbias through its feed. vbias is loaded by Rs, bias.cap and the other
    branches' feeds into their trap capacitors, so v(vbias) / v(trap_X) = 1 / (1 + Rf Y).
    """
    load = 1 / source_ohm + 1j * omega_rad_s * cap_f + (branches - 1) / (feed_ohm + 1 / (1j * omega_rad_s * trap_f))
    return float(abs(1 / (1 + feed_ohm * load)))


def feed_loading_ratio(feed_ohm, trap_f, omega_rad_s):
    """bias.feed over the reactance of the trap capacitor at f0."""
    return feed_ohm * omega_rad_s * trap_f


def vbias_time_constant_s(source_ohm, cap_f, trap_f, branches=len(BRANCHES)):
    """Elmore delay of vbias, Rs (Cb + n Ct), derived here. Every trap capacitor charges through Rs."""
    return source_ohm * (cap_f + branches * trap_f)


def feed_time_constant_s(feed_ohm, trap_f):
    return feed_ohm * trap_f


def gate_time_constant_s(source_ohm, cap_f, feed_ohm, trap_f, branches=len(BRANCHES)):
    """Elmore delay of the trap node that feeds the gate, the vbias delay plus Rf Ct, derived here."""
    return vbias_time_constant_s(source_ohm, cap_f, trap_f, branches) + feed_time_constant_s(feed_ohm, trap_f)


def worst(values, pick=max):
    """Name of the greatest (or least) value, the first one where two are equal."""
    if not values:
        raise BiasError("no corners to pick from")
    best = None
    for name, value in values.items():
        if not math.isfinite(value):
            raise BiasError(f"corner {name}: {value!r} is not a finite number")
        if best is None or pick(value, values[best]) != values[best]:
            best = name
    return best


def tracking_slope(thresholds, biases):
    """Change of vbias over change of threshold between the corners of the greatest and least threshold."""
    high, low = worst(thresholds, max), worst(thresholds, min)
    if high == low or thresholds[high] == thresholds[low]:
        raise BiasError("the threshold is the same at every corner, so the tracking is undefined")
    return (biases[high] - biases[low]) / (thresholds[high] - thresholds[low]), high, low


# KIT AT A CORNER
@dataclass(frozen=True)
class Spread:
    temp_c: float
    rppd_sheet_ohm: float
    rppd_tc1: float
    rppd_tc2: float
    rppd_end_tc1: float
    cmim_area_f_per_um2: float


MODELS = Path("libs.tech/ngspice/models")
TNOM_C = 27.0
NUMBER = r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?"


def _read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise BiasError(f"can't read {path}: {error.strerror}") from None


def _parameter(text, name, path, where):
    found = re.search(rf"\b{name}\s*=\s*({NUMBER}(?:\s*\*\s*{NUMBER})*)", text, re.IGNORECASE)
    if not found:
        raise BiasError(f"{path}: {where} gives no {name}")
    return math.prod(float(factor) for factor in found.group(1).split("*"))


def _library(text, name, path):
    found = re.search(rf"^\.LIB\s+{name}\b(.*?)^\.ENDL\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise BiasError(f"{path} has no section {name}")
    return found.group(1)


def corner_spread(corner):
    """The rppd sheet resistance, its temperature coefficients and the cap_cmim area capacitance at a corner."""
    models = corners.kit_root() / MODELS
    path = models / "cornerRES.lib"
    sheet = _parameter(_library(_read(path), f"res_{corner.res}", path), "rsh_rppd", path, f"res_{corner.res}")
    path = models / "cornerCAP.lib"
    area = _parameter(_library(_read(path), f"cap_{corner.cap}", path), "cap_carea", path, f"cap_{corner.cap}")
    path = models / "resistors_mod.lib"
    card = re.search(r"\.model\s+res_rppd\s+r3_cmc(.*?)(?:^\s*$|\.ends)", _read(path),
                     re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not card:
        raise BiasError(f"{path} has no model res_rppd")
    coefficients = {name: _parameter(card.group(1), name, path, "res_rppd") for name in ("tc1", "tc2", "tc1rc")}
    return Spread(temp_c=corner.temp, rppd_sheet_ohm=sheet, rppd_tc1=coefficients["tc1"],
                  rppd_tc2=coefficients["tc2"], rppd_end_tc1=coefficients["tc1rc"], cmim_area_f_per_um2=area)


def rppd_at_corner_ohm(w_um, l_um, kit, spread):
    """An rppd at a corner: the body on the corner's sheet with tc1 and tc2, the ends with their own tc1."""
    delta = spread.temp_c - TNOM_C
    body = spread.rppd_sheet_ohm * l_um / (w_um + kit.rppd_width_offset_um)
    ends = 2 * kit.rppd_end_ohm_um / w_um
    return body * (1 + spread.rppd_tc1 * delta + spread.rppd_tc2 * delta ** 2) + ends * (1 + spread.rppd_end_tc1 * delta)


def cmim_at_corner_f(w_um, l_um, count, kit, spread):
    """cap_cmim plates at a corner; the model's temperature coefficient (3.6 ppm/K) is left out."""
    return count * (spread.cmim_area_f_per_um2 * w_um * l_um + kit.cmim_perimeter_f_per_um * 2 * (w_um + l_um))


# INPUTS
def load_curves(folder, locked, l_um, finger_w_um):
    """The diode curve and threshold of every locked corner, from the characterisation's JSON files."""
    folder = Path(folder)
    if not folder.is_dir():
        raise BiasError(f"no device data folder {folder}; run phoutphase characterise first")
    curves = {}
    for corner in locked:
        path = folder / f"{corner.name}.json"
        try:
            data = devices.load(path)
        except devices.DeviceError as error:
            raise BiasError(str(error)) from None
        expected = {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
                    "res": corner.res, "cap": corner.cap}
        for key, value in expected.items():
            if data["corner"].get(key) != value:
                raise BiasError(f"{path}: corner.{key} is {data['corner'].get(key)!r}, "
                                f"the locked corner has {value!r}")
        for key, value in (("l_um", l_um), ("finger_w_um", finger_w_um)):
            if not math.isclose(data["unit"][key], value, rel_tol=1e-9):
                raise BiasError(f"{path}: unit.{key} is {data['unit'][key]!r}, the lower device has {value:g}")
        curves[corner.name] = Curve(corner.name, corner.vdd, float(data["vth_v"]),
                                    np.asarray(data["diode_vgs_v"], dtype=float),
                                    np.asarray(data["diode_id_a_per_um"], dtype=float))
    return curves


def _design_number(data, table, key, path):
    node = data
    for part in table.split("."):
        node = node.get(part) if isinstance(node, dict) else None
    value = node.get(key) if isinstance(node, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
        raise BiasError(f"{path} has no positive {table}.{key}")
    return value


def read_design(path=DESIGN, trap=True):
    """The lower device (width, finger width, length) and, if trap, the trap capacitor of the design file."""
    path = Path(path)
    try:
        data = tomllib.loads(_read(path))
    except tomllib.TOMLDecodeError as error:
        raise BiasError(f"{path} is not valid TOML: {error}") from None
    lower = tuple(float(_design_number(data, table, key, path))
                  for table, key in (("pa_core.lower", "w_um"), ("pa_core.lower", "finger_w_um"), ("pa_core", "l_um")))
    if not trap:
        return lower, None
    plates = [_design_number(data, "trap.cap", key, path) for key in ("w_um", "l_um", "m", "c_pf")]
    if not isinstance(plates[2], int):
        raise BiasError(f"{path}: trap.cap.m must be a whole number, not {plates[2]!r}")
    return lower, Capacitor(float(plates[0]), float(plates[1]), plates[2], plates[3] * 1e-12)


def trap_capacitor(design_trap, trap_pf, kit):
    """Each branch's trap capacitor: plates sized for trap_pf if given, else the design file's trap.cap."""
    if trap_pf is not None:
        return square_capacitor(trap_pf * 1e-12, kit)
    if design_trap is None:
        raise BiasError("no trap capacitor: the design file has none and --trap-pf was not given")
    drawn = inputs.cmim_capacitance_f(design_trap.w_um, design_trap.l_um, kit) * design_trap.count
    if not math.isclose(drawn, design_trap.drawn_f, rel_tol=1e-3):
        raise BiasError(f"the design file's trap.cap gives c_pf = {design_trap.drawn_f * 1e12:g}, "
                        f"its plates make {drawn * 1e12:.4g} pF")
    return Capacitor(design_trap.w_um, design_trap.l_um, design_trap.count, drawn)


# SIZING
@dataclass(frozen=True)
class Resistor:
    w_um: float
    l_um: float
    drawn_ohm: float


@dataclass(frozen=True)
class Capacitor:
    w_um: float
    l_um: float
    count: int
    drawn_f: float


@dataclass(frozen=True)
class Point:
    name: str
    vdd_v: float
    vth_v: float
    res_ohm: float
    feed_ohm: float
    cap_f: float
    trap_f: float
    bias_v: float
    current_a: float
    transconductance_s: float
    source_ohm: float
    vbias_tau_s: float
    feed_tau_s: float
    gate_tau_s: float


@dataclass(frozen=True)
class Generator:
    target_v: float
    nominal: str
    ratio: int
    replica_um: float
    fingers: int
    finger_w_um: float
    l_um: float
    res: Resistor
    feed: Resistor
    cap: Capacitor
    trap: Capacitor
    isolation: float
    feed_loading: float
    points: dict
    tau_max_s: float
    reactance_ratio: float
    f0_hz: float


def corner_point(curve, corner, replica_um, res, feed, cap, trap, kit):
    """The predicted operating point and time constants of the generator at one corner."""
    spread = corner_spread(corner)
    resistance = rppd_at_corner_ohm(res.w_um, res.l_um, kit, spread)
    feed_ohm = rppd_at_corner_ohm(feed.w_um, feed.l_um, kit, spread)
    cap_f = cmim_at_corner_f(cap.w_um, cap.l_um, cap.count, kit, spread)
    trap_f = cmim_at_corner_f(trap.w_um, trap.l_um, trap.count, kit, spread)
    bias = predicted_bias_v(curve.vdd_v, resistance, replica_um, curve.vgs_v, curve.id_a_per_um)
    gm = replica_transconductance_s(bias, replica_um, curve.vgs_v, curve.id_a_per_um)
    source = source_resistance_ohm(resistance, gm)
    return Point(name=curve.name, vdd_v=curve.vdd_v, vth_v=curve.vth_v, res_ohm=resistance, feed_ohm=feed_ohm,
                 cap_f=cap_f, trap_f=trap_f, bias_v=bias, current_a=(curve.vdd_v - bias) / resistance,
                 transconductance_s=gm, source_ohm=source,
                 vbias_tau_s=vbias_time_constant_s(source, cap_f, trap_f),
                 feed_tau_s=feed_time_constant_s(feed_ohm, trap_f),
                 gate_tau_s=gate_time_constant_s(source, cap_f, feed_ohm, trap_f))


def narrowest_rppd(target_ohm, width_um, kit):
    """The narrowest rppd, in whole multiples of width_um, that the kit can draw at target_ohm."""
    for step in range(1, WIDTH_STEPS + 1):
        try:
            length, drawn = inputs.rppd_size(target_ohm, width_um * step, kit)
        except inputs.SizingError:
            continue
        return Resistor(width_um * step, length, drawn)
    raise BiasError(f"no rppd up to {width_um * WIDTH_STEPS:g} um wide draws {target_ohm:.4g} ohm")


def square_capacitor(capacitance_f, kit):
    try:
        side, count, drawn = inputs.cmim_size(capacitance_f, kit)
    except inputs.SizingError as error:
        raise BiasError(str(error)) from None
    return Capacitor(side, side, count, drawn)


def generator_at_ratio(count, curves, locked, spec, target_v, lower_um, finger_w_um, l_um, trap, kit):
    """The generator with a replica of 1/count of the lower device, bias.res set at the nominal corner.

    The spec's bias.res_ohm and bias.cap_f, where it gives them, take the place of the resistor and capacitor
    sized here.
    """
    nominal = curves[spec["operation.nominal_corner"]]
    omega = 2 * math.pi * spec["operation.f0_hz"]
    ratio = spec["passive.bias_reactance_ratio"]
    width = spec["passive.bias_width_um"]
    by_name = {corner.name: corner for corner in locked}

    replica = lower_um / count
    density = current_density_a_per_um(target_v, nominal.vgs_v, nominal.id_a_per_um)
    res = narrowest_rppd(spec.get("bias.res_ohm", bias_resistance_ohm(nominal.vdd_v, target_v, density, replica)),
                         width, kit)
    drawn_bias = predicted_bias_v(nominal.vdd_v, res.drawn_ohm, replica, nominal.vgs_v, nominal.id_a_per_um)
    source = source_resistance_ohm(res.drawn_ohm, replica_transconductance_s(drawn_bias, replica, nominal.vgs_v,
                                                                             nominal.id_a_per_um))
    feed = narrowest_rppd(feed_resistance_ohm(source, trap.drawn_f, omega, ratio), width, kit)
    cap = square_capacitor(spec.get("bias.cap_f", decoupling_capacitance_f(feed.drawn_ohm, omega, ratio)), kit)
    points = {name: corner_point(curve, by_name[name], replica, res, feed, cap, trap, kit)
              for name, curve in curves.items()}
    return Generator(target_v=target_v, nominal=nominal.name, ratio=count, replica_um=replica,
                     fingers=round(replica / finger_w_um), finger_w_um=finger_w_um, l_um=l_um, res=res, feed=feed,
                     cap=cap, trap=trap,
                     isolation=feed_isolation(source, cap.drawn_f, feed.drawn_ohm, trap.drawn_f, omega),
                     feed_loading=feed_loading_ratio(feed.drawn_ohm, trap.drawn_f, omega), points=points,
                     tau_max_s=spec["passive.bias_tau_max_s"], reactance_ratio=ratio, f0_hz=spec["operation.f0_hz"])


def size_generator(curves, locked, spec, target_v, lower_um, finger_w_um, l_um, trap, kit):
    """The generator with the greatest ratio N whose vbias settles within the spec's time constant at every
    corner, derived here.

    The greatest N draws the least current. The smaller the replica, the greater its 1/gm, and the trap
    capacitors of both branches hang on vbias through their feeds.
    """
    if spec["operation.nominal_corner"] not in curves:
        raise BiasError(f"the nominal corner {spec['operation.nominal_corner']} has no device data")
    tau_max = spec["passive.bias_tau_max_s"]
    given = [key for key in SPEC_KEYS if key in spec]
    ratios = replica_ratios(lower_um, finger_w_um)
    if "bias.replica_ratio" in spec:
        if spec["bias.replica_ratio"] not in ratios:
            raise BiasError(f"spec key bias.replica_ratio = {spec['bias.replica_ratio']} does not give an even "
                            f"count of whole fingers from the lower device's {lower_um:g} um; "
                            f"{', '.join(str(count) for count in reversed(ratios))} do")
        ratios = [spec["bias.replica_ratio"]]
    # A resistor of the spec's own sets vbias together with the replica, so a ratio is taken only where the two
    # put vbias on the target.
    tried = []
    for count in ratios:
        try:
            generator = generator_at_ratio(count, curves, locked, spec, target_v, lower_um, finger_w_um, l_um, trap,
                                           kit)
        except BiasError as error:
            tried.append(f"N = {count}: {error}")
            continue
        nominal = generator.points[generator.nominal]
        if "bias.res_ohm" in spec and abs(nominal.bias_v - target_v) > BIAS_TOLERANCE_V:
            tried.append(f"N = {count}: vbias {nominal.bias_v:.4f} V at {generator.nominal}")
            continue
        # the gate settles through both, so its delay, the greater, is the one held to the limit
        slowest = worst({name: point.gate_tau_s for name, point in generator.points.items()})
        tried.append(f"N = {count}: {generator.points[slowest].gate_tau_s * 1e9:.2f} ns at {slowest}")
        if generator.points[slowest].gate_tau_s <= tau_max:
            failures = limit_failures(generator) if given else []
            if failures:
                raise BiasError(f"with spec key{'s' if len(given) > 1 else ''} {', '.join(given)}: "
                                f"{'; '.join(failures)}")
            return generator
    keys = f" with spec key{'s' if len(given) > 1 else ''} {', '.join(given)}" if given else ""
    target = (f"puts vbias within {BIAS_TOLERANCE_V * 1e3:g} mV of {target_v:g} V and " if "bias.res_ohm" in spec
              else "")
    raise BiasError(f"no replica {target}settles vbias within {tau_max * 1e9:g} ns at every corner{keys} "
                    f"({'; '.join(tried)})")


def limit_failures(generator):
    """Every limit the sized generator misses, as messages; an empty list means all are met."""
    failures = []
    slowest = worst({name: point.vbias_tau_s for name, point in generator.points.items()})
    if generator.points[slowest].vbias_tau_s > generator.tau_max_s:
        failures.append(f"vbias time constant {generator.points[slowest].vbias_tau_s * 1e9:.3f} ns at {slowest} "
                        f"over {generator.tau_max_s * 1e9:g} ns")
    slowest = worst({name: point.feed_tau_s for name, point in generator.points.items()})
    if generator.points[slowest].feed_tau_s > generator.tau_max_s:
        failures.append(f"feed time constant {generator.points[slowest].feed_tau_s * 1e9:.3f} ns at {slowest} "
                        f"over {generator.tau_max_s * 1e9:g} ns")
    slowest = worst({name: point.gate_tau_s for name, point in generator.points.items()})
    if generator.points[slowest].gate_tau_s > generator.tau_max_s:
        failures.append(f"gate time constant {generator.points[slowest].gate_tau_s * 1e9:.3f} ns at {slowest} "
                        f"over {generator.tau_max_s * 1e9:g} ns")
    current = generator.points[generator.nominal].current_a
    if current > CURRENT_MAX_A:
        failures.append(f"bias current {current * 1e6:.1f} uA at {generator.nominal} over {CURRENT_MAX_A * 1e6:g} uA")
    if generator.isolation * generator.reactance_ratio > 1:
        failures.append(f"vbias takes 1/{1 / generator.isolation:.2f} of the trap node's RF, "
                        f"more than 1/{generator.reactance_ratio:g}")
    if generator.feed_loading < generator.reactance_ratio:
        failures.append(f"bias.feed is {generator.feed_loading:.2f} times the trap capacitor's reactance, "
                        f"less than {generator.reactance_ratio:g}")
    return failures


# BENCH
def render(template, **values):
    return simulate.render(BENCHES, template, BiasError, **values)


def settling_time_s(time, wave, start_s, initial, final):
    """Time from start_s until wave first covers 1 - 1/e of the step from initial to final."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.ndim != 1 or time.size < 3:
        raise BiasError("a step record needs matching time and voltage of three or more points")
    if np.any(np.diff(time) <= 0):
        raise BiasError("the step record's time must rise")
    step = final - initial
    if step == 0:
        raise BiasError("the step record does not step")
    progress = (wave - initial) / step
    after = np.flatnonzero((time >= start_s) & (progress >= SETTLE_LEVEL))
    if after.size == 0:
        raise BiasError(f"the step record never covers {SETTLE_LEVEL * 100:.1f} % of its step")
    index = after[0]
    if index == 0 or time[index - 1] < start_s:
        return float(time[index] - start_s)
    fraction = (SETTLE_LEVEL - progress[index - 1]) / (progress[index] - progress[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]) - start_s)


@dataclass(frozen=True)
class Simulated:
    name: str
    bias_v: float
    current_a: float
    vbias_settle_s: float
    gate_settle_s: float


def simulate_corner(generator, corner, build, spice_init=None):
    """Run the generator alone at a corner: its operating point and its step response to a small VDD step."""
    spice_init = spice_init if spice_init is not None else corners.spiceinit()
    folder = Path(build) / corner.name
    stop = STEP_START_S + SETTLE_TAUS * generator.tau_max_s
    deck = render("replica.cir.j2", corner=corner, generator=generator, branches=BRANCHES, model=devices.MODEL,
                  step=STEP_V, start=STEP_START_S, rise=STEP_RISE_S, stop=stop, sample=SAMPLE_S)
    files = simulate.run(deck, folder, ["op.raw", "step.raw"], files={".spiceinit": spice_init},
                         hang_guard_s=HANG_GUARD_S)
    try:
        operating = devices.read_raw(files["op.raw"], ["v(supply)", "v(vbias)", "i(vsupply)"], points=1)
        waves = devices.read_raw(files["step.raw"], ["time", "v(vbias)", f"v(trap_{BRANCHES[0]})"])
    except devices.DeviceError as error:
        raise BiasError(str(error)) from None
    supply = float(operating["v(supply)"].real[0])
    if not abs(supply - corner.vdd) < 1e-9:
        raise BiasError(f"corner {corner.name}: the operating point has vdd at {supply:.6g} V")

    time = waves["time"].real
    final = float(operating["v(vbias)"].real[0])
    before = time < STEP_START_S
    if before.sum() < 2:
        raise BiasError(f"corner {corner.name}: the step record holds too few samples before the step")
    settle = {}
    for node in ("v(vbias)", f"v(trap_{BRANCHES[0]})"):
        wave = waves[node].real
        initial = float(wave[before].mean())
        if not abs(wave[-1] - final) <= SETTLED * abs(final - initial):
            raise BiasError(f"corner {corner.name}: {node} ends {wave[-1] - final:+.3g} V from its operating "
                            f"point, so it has not settled")
        settle[node] = settling_time_s(time, wave, STEP_START_S, initial, final)
    return Simulated(name=corner.name, bias_v=final, current_a=float(-operating["i(vsupply)"].real[0]),
                     vbias_settle_s=settle["v(vbias)"], gate_settle_s=settle[f"v(trap_{BRANCHES[0]})"])


def simulate_all(generator, selected, build, workers=MAX_WORKERS):
    if not 1 <= workers <= MAX_WORKERS:
        raise BiasError(f"workers must lie between 1 and {MAX_WORKERS}, not {workers}")
    spice_init = corners.spiceinit()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda corner: simulate_corner(generator, corner, build, spice_init), selected))
    return {result.name: result for result in results}


def bench_failures(generator, simulated):
    """Every corner at which the bench departs from the prediction or misses the time constant."""
    failures = []
    for name, point in generator.points.items():
        if name not in simulated:
            failures.append(f"corner {name} was not simulated")
            continue
        result = simulated[name]
        if abs(result.bias_v - point.bias_v) > BIAS_TOLERANCE_V:
            failures.append(f"corner {name}: simulated vbias {result.bias_v:.4f} V, predicted {point.bias_v:.4f} V")
        for what, measured, predicted in (("vbias", result.vbias_settle_s, point.vbias_tau_s),
                                          ("gate", result.gate_settle_s, point.gate_tau_s)):
            if abs(measured / predicted - 1) > TAU_TOLERANCE:
                failures.append(f"corner {name}: {what} settles in {measured * 1e9:.3f} ns, "
                                f"the Elmore delay is {predicted * 1e9:.3f} ns")
        if result.vbias_settle_s > generator.tau_max_s:
            failures.append(f"corner {name}: vbias settles in {result.vbias_settle_s * 1e9:.3f} ns, "
                            f"over {generator.tau_max_s * 1e9:g} ns")
    return failures


# REPORT
def design_tables(generator):
    """The generator as the design file's bias tables."""
    def resistor(part):
        return {"w_um": part.w_um, "l_um": part.l_um, "r_ohm": round(part.drawn_ohm, 1)}

    def capacitor(part):
        return {"w_um": part.w_um, "l_um": part.l_um, "m": part.count, "c_pf": round(part.drawn_f * 1e12, 4)}

    return {
        "bias.res": resistor(generator.res),
        "bias.replica": {"w_um": generator.replica_um, "finger_w_um": generator.finger_w_um, "nf": generator.fingers},
        "bias.cap": capacitor(generator.cap),
        "bias.feed": resistor(generator.feed),
    }


def report(generator, simulated, failures, made_by):
    thresholds = {name: point.vth_v for name, point in generator.points.items()}
    slope, high, low = tracking_slope(thresholds, {name: point.bias_v for name, point in generator.points.items()})
    tracking = {"from": low, "to": high, "predicted": slope}
    if set(simulated) >= set(thresholds):
        tracking["simulated"] = tracking_slope(thresholds, {name: simulated[name].bias_v for name in thresholds})[0]
    rows = []
    for name, point in generator.points.items():
        row = {"corner": name, "vdd_v": point.vdd_v, "vth_v": point.vth_v, "res_ohm": point.res_ohm,
               "feed_ohm": point.feed_ohm, "cap_f": point.cap_f, "trap_f": point.trap_f,
               "predicted_bias_v": point.bias_v, "predicted_current_a": point.current_a,
               "transconductance_s": point.transconductance_s, "source_ohm": point.source_ohm,
               "vbias_tau_s": point.vbias_tau_s, "feed_tau_s": point.feed_tau_s, "gate_tau_s": point.gate_tau_s}
        if name in simulated:
            result = simulated[name]
            row.update(simulated_bias_v=result.bias_v, bias_less_vth_v=result.bias_v - point.vth_v,
                       simulated_current_a=result.current_a, simulated_vbias_settle_s=result.vbias_settle_s,
                       simulated_gate_settle_s=result.gate_settle_s)
        rows.append(row)
    return {
        "made_by": made_by,
        "target_v": generator.target_v,
        "nominal_corner": generator.nominal,
        "ratio": generator.ratio,
        "design": design_tables(generator),
        "trap_cap": {"w_um": generator.trap.w_um, "l_um": generator.trap.l_um, "m": generator.trap.count,
                     "c_pf": round(generator.trap.drawn_f * 1e12, 4)},
        "isolation": generator.isolation,
        "feed_loading": generator.feed_loading,
        "tracking": tracking,
        "corners": rows,
        "failures": failures,
    }


def table(generator, simulated):
    lines = ["| corner | vdd (V) | Vth (V) | vbias predicted (V) | vbias simulated (V) | simulated - predicted (mV) "
             "| vbias - Vth (mV) | current (uA) | Rs (ohm) | vbias Elmore (ns) | vbias 63 % (ns) | feed RC (ns) "
             "| gate Elmore (ns) | gate 63 % (ns) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, point in generator.points.items():
        result = simulated[name]
        lines.append(f"| {name} | {point.vdd_v:.2f} | {point.vth_v:.3f} | {point.bias_v:.4f} | {result.bias_v:.4f} "
                     f"| {(result.bias_v - point.bias_v) * 1e3:+.2f} | {(result.bias_v - point.vth_v) * 1e3:+.1f} "
                     f"| {result.current_a * 1e6:.0f} | {point.source_ohm:.0f} | {point.vbias_tau_s * 1e9:.2f} "
                     f"| {result.vbias_settle_s * 1e9:.2f} | {point.feed_tau_s * 1e9:.2f} "
                     f"| {point.gate_tau_s * 1e9:.2f} | {result.gate_settle_s * 1e9:.2f} |")
    return "\n".join(lines)


# COMMAND
HELP = "size the lower gates' replica bias from the device data and check it by simulation at the locked corners"


def add_arguments(parser):
    parser.add_argument("--spec", default=inputs.SPEC, help="the specification (default: %(default)s)")
    parser.add_argument("--design", default=DESIGN, help="the design file, for the lower device (default: %(default)s)")
    parser.add_argument("--devices", default=DEVICES, help="folder of the device JSON files (default: %(default)s)")
    parser.add_argument("--target", type=arguments.positive("voltage"), default=None,
                        help="lower gate bias at the nominal corner, V (default: the spec's point.lower_gate_v)")
    parser.add_argument("--trap-pf", type=arguments.positive("capacitance", "pF"), default=None,
                        help="each branch's trap capacitor, pF, drawn as square plates "
                             "(default: the design file's trap.cap)")
    parser.add_argument("--build-dir", default=BUILD, help="run folders and the JSON report (default: %(default)s)")
    parser.add_argument("--workers", type=int, default=MAX_WORKERS,
                        help=f"parallel corners, at most {MAX_WORKERS} (default: %(default)s)")


def command_line(args):
    target = f" --target {args.target:g}" if args.target is not None else ""
    trap = f" --trap-pf {args.trap_pf:g}" if args.trap_pf is not None else ""
    return (f"phoutphase bias --spec {args.spec} --design {args.design} --devices {args.devices}{target}{trap} "
            f"--build-dir {args.build_dir}")


def run(args):
    if not 1 <= args.workers <= MAX_WORKERS:
        print(f"bias: --workers must lie between 1 and {MAX_WORKERS}, not {args.workers}", file=sys.stderr)
        return 2
    try:
        spec = inputs.load_spec(args.spec)
        locked = corners.load(spec["limits"])
        (lower_um, finger_w_um, l_um), design_trap = read_design(args.design, trap=args.trap_pf is None)
        kit = inputs.kit_passives()
        trap = trap_capacitor(design_trap, args.trap_pf, kit)
        curves = load_curves(args.devices, locked, l_um, finger_w_um)
        target = args.target if args.target is not None else spec["point.lower_gate_v"]
        generator = size_generator(curves, locked, spec, target, lower_um, finger_w_um, l_um, trap, kit)
        simulated = simulate_all(generator, locked, args.build_dir, args.workers)
    except (BiasError, inputs.SizingError, corners.CornerError, simulate.SimulationError, OSError) as error:
        print(f"bias: {error}", file=sys.stderr)
        return 1

    failures = limit_failures(generator) + bench_failures(generator, simulated)
    record = report(generator, simulated, failures, command_line(args))
    out = Path(args.build_dir) / REPORT
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=2) + "\n")

    tables = record["design"]
    print(f"replica 1/{generator.ratio} of the {lower_um:g} um lower device: {generator.fingers} fingers of "
          f"{finger_w_um:g} um, l = {l_um:g} um; vbias {target:g} V at {generator.nominal}")
    for name, part in tables.items():
        print(f"  {name}: " + ", ".join(f"{key} = {value:g}" for key, value in part.items()))
    print(f"  trap capacitor {generator.trap.drawn_f * 1e12:.4g} pF per branch; "
          f"RF at vbias 1/{1 / generator.isolation:.1f} of the trap node's; "
          f"bias.feed {generator.feed_loading:.1f} times the trap capacitor's reactance at "
          f"{generator.f0_hz / 1e9:g} GHz")
    print(table(generator, simulated))
    tracking = record["tracking"]
    print(f"from {tracking['from']} to {tracking['to']} vbias follows the threshold by {tracking['predicted']:.3f} V/V "
          f"predicted and {tracking['simulated']:.3f} V/V simulated")
    print(f"wrote {out}")
    for failure in failures:
        print(f"bias: {failure}", file=sys.stderr)
    return 1 if failures else 0
