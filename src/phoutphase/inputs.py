"""The sizing's inputs: the design intent, the rows of the locked table that it answers to, the device data of
every locked corner, and the kit's passives."""

import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import corners, design

SPEC = "spec/pa10g.toml"


class SizingError(ValueError):
    pass


# KIT PASSIVES
MODELS = Path("libs.tech/ngspice/models")
PCELLS = Path("libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json")
SI = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"


@dataclass(frozen=True)
class Kit:
    cmim_area_f_per_um2: float        # cap_carea of cap_typ
    cmim_perimeter_f_per_um: float    # CJSW of cmim_core
    cmim_min_um: float                # the PCell's least side
    cmim_max_f: float                 # the PCell's largest capacitor
    rppd_sheet_ohm: float             # rsh_rppd of res_typ
    rppd_end_ohm_um: float            # rzspec, each end
    rppd_width_offset_um: float       # weff offset of the subcircuit plus xw of the model
    rppd_min_um: float                # the PCell's least width and length


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise SizingError(f"can't read {path}: {error.strerror}") from None


def _block(text, start, end, path):
    found = re.search(rf"^{start}\b(.*?)^{end}\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise SizingError(f"{path} has no block {start}")
    return found.group(1)


def _number(text, pattern, what, path):
    found = re.search(pattern + r"\s*" + NUMBER, text, re.IGNORECASE)
    if not found:
        raise SizingError(f"{path} gives no {what}")
    return float(found.group(1))


def _si(text, what, path):
    found = re.fullmatch(NUMBER + r"([munpf]?)", str(text).strip())
    if not found:
        raise SizingError(f"{path}: {what} = {text!r} is not a number")
    return float(found.group(1)) * SI.get(found.group(2), 1.0)


def kit_passives():
    root = corners.kit_root()
    models = root / MODELS

    path = models / "cornerCAP.lib"
    typical = _block(read_text(path), r"\.LIB cap_typ", r"\.ENDL", path)
    area = _number(typical, r"\.param\s+cap_carea\s*=", "cap_carea", path)
    path = models / "capacitors_mod.lib"
    card = re.search(r"\.model\s+cmim_core\s+C\s*\(([^)]*)\)", read_text(path), re.IGNORECASE)
    if not card:
        raise SizingError(f"{path} has no model cmim_core")
    perimeter = _number(card.group(1), r"\bCJSW\s*=", "CJSW of cmim_core", path)

    path = models / "cornerRES.lib"
    sheet = _number(_block(read_text(path), r"\.LIB res_typ", r"\.ENDL", path), r"\brsh_rppd\s*=", "rsh_rppd", path)
    path = models / "resistors_mod.lib"
    text = read_text(path)
    subcircuit = _block(text, r"\.subckt rppd", r"\.ends", path)
    end = _number(subcircuit, r"\brzspec\s*=", "rzspec of rppd", path)
    offset = _number(subcircuit, r"\bweff\s*=\s*w\s*\+", "weff offset of rppd", path)
    card = re.search(r"\.model\s+res_rppd\s+r3_cmc(.*?)(?:^\s*$|\.ends)", text,
                     re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not card:
        raise SizingError(f"{path} has no model res_rppd")
    extra = _number(card.group(1), r"\bxw\s*=", "xw of res_rppd", path)

    path = root / PCELLS
    try:
        pcells = json.loads(read_text(path))["pcells"]
    except (ValueError, KeyError, TypeError):
        raise SizingError(f"{path} holds no pcells table") from None
    limits = {}
    for key in ("cmim_minLW", "cmim_maxC", "rppd_minL", "rppd_minW"):
        if key not in pcells:
            raise SizingError(f"{path} gives no {key}")
        limits[key] = _si(pcells[key], key, path)

    # The subcircuit widens w by 6 nm and the r3_cmc card adds its own xw (um) on top, so both count.
    return Kit(cmim_area_f_per_um2=area, cmim_perimeter_f_per_um=perimeter,
               cmim_min_um=limits["cmim_minLW"] * 1e6, cmim_max_f=limits["cmim_maxC"],
               rppd_sheet_ohm=sheet, rppd_end_ohm_um=end * 1e6, rppd_width_offset_um=offset * 1e6 + extra,
               rppd_min_um=max(limits["rppd_minL"], limits["rppd_minW"]) * 1e6)


@dataclass(frozen=True)
class Capacitor:
    side_um: float                    # square plates
    count: int
    drawn_f: float


@dataclass(frozen=True)
class Resistor:
    w_um: float
    l_um: float
    drawn_ohm: float


def on_grid_um(value_um):
    steps = round(value_um / design.GRID_UM)
    return steps * round(design.GRID_UM * 1000) / 1000


def cmim_capacitance_f(w_um, l_um, kit):
    return kit.cmim_area_f_per_um2 * w_um * l_um + kit.cmim_perimeter_f_per_um * 2 * (w_um + l_um)


def cmim_size(capacitance_f, kit):
    """Square cap_cmim plates, as many as the PCell's largest capacitor needs: (side_um, count, drawn_f)."""
    count = math.ceil(capacitance_f / kit.cmim_max_f - 1e-9)
    each = capacitance_f / count
    area, perimeter = kit.cmim_area_f_per_um2, kit.cmim_perimeter_f_per_um
    side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * each)) / (2 * area)
    side = on_grid_um(side)
    if side < kit.cmim_min_um:
        raise SizingError(f"a {capacitance_f * 1e15:.3g} fF cap_cmim needs sides of {side:g} um, "
                          f"below the kit's {kit.cmim_min_um:g} um")
    return side, count, count * cmim_capacitance_f(side, side, kit)


def rppd_resistance_ohm(w_um, l_um, kit):
    return kit.rppd_sheet_ohm * l_um / (w_um + kit.rppd_width_offset_um) + 2 * kit.rppd_end_ohm_um / w_um


def rppd_size(resistance_ohm, w_um, kit):
    """Length of an rppd of width w_um: (l_um, drawn_ohm)."""
    body = resistance_ohm - 2 * kit.rppd_end_ohm_um / w_um
    length = on_grid_um(body * (w_um + kit.rppd_width_offset_um) / kit.rppd_sheet_ohm)
    if w_um < kit.rppd_min_um or length < kit.rppd_min_um:
        raise SizingError(f"a {resistance_ohm:.4g} ohm rppd {w_um:g} um wide is {length:g} um long, "
                          f"below the kit's {kit.rppd_min_um:g} um")
    return length, rppd_resistance_ohm(w_um, length, kit)


# SPECIFICATION
# table -> key -> kind; every key is required except those in OPTIONAL
SPEC_KEYS = {
    "": {"limits": "path"},
    "operation": {"f0_hz": "positive", "rl_ohm": "positive", "nominal_corner": "word"},
    "margin": {"psat_db": "not negative", "stress_v": "not negative"},
    "passive": {"inductor_q": "positive", "spiral_outer_max_um": "positive", "block_reactance_ratio": "positive",
                "bypass_reactance_ratio": "positive", "bias_reactance_ratio": "positive",
                "bias_tau_max_s": "positive", "bias_width_um": "length"},
    "point": {"xc_over_rl": "positive", "knee_v": "positive", "lower_gate_v": "positive",
              "upper_gate_v": "positive", "upper_gate_share": "fraction", "l_um": "length",
              "finger_w_um": "length", "tank_theta_deg": "angle", "drain_capacitance_ratio": "positive",
              "gate_r_ohm": "positive", "gate_x_ohm": "number",
              "unilateral_resonance_hz": "positive", "rated_drive_dbm": "number", "fingers": "even count"},
    "area": {"stack_w_um": "length", "stack_h_um": "length"},
    "input": {"trap_q": "positive", "stabiliser_q": "positive", "stabiliser_hz": "positive"},
    "supply": {"inductance_h": "positive", "resonance_ratio": "fraction", "decap_ratio": "positive",
               "upper_bias_a": "positive"},
    "bias": {"res_ohm": "positive", "cap_f": "positive", "replica_ratio": "count"},
}
SPIRAL_ROLES = ("tank_lead", "tank_lag", "unilateral", "trap", "combiner")
SPEC_KEYS |= {f"spiral.{role}": {"width_um": "trace width", "turns": "count"} for role in SPIRAL_ROLES}

# Each optional key takes the place of the sizing's own choice; without it the sizing chooses as before.
OPTIONAL = {"point.rated_drive_dbm", "point.fingers", "bias.res_ohm", "bias.cap_f", "bias.replica_ratio"}
OPTIONAL |= {f"spiral.{role}.{key}" for role in SPIRAL_ROLES for key in ("width_um", "turns")}
ROWS = {"psat": "min", "de_peak": "min", "de_6db": "min", "soa": "max", "area": "max"}


def _spec_value(name, kind, value):
    def garbled(what):
        return SizingError(f"spec key {name} must be {what}, not {value!r}")

    if kind in ("path", "word"):
        if not isinstance(value, str) or not value.strip():
            raise garbled("a word" if kind == "word" else "a path")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise garbled("a finite number")
    if kind == "count" and (not isinstance(value, int) or value < 1):
        raise garbled("a whole number above 0")
    if kind == "even count" and (not isinstance(value, int) or value < 2 or value % 2):
        raise garbled("an even whole number above 0")
    if kind == "not negative" and value < 0:
        raise garbled("a number not below 0")
    if kind in ("positive", "length") and value <= 0:
        raise garbled("a positive number")
    if kind == "length" and abs(value / design.GRID_UM - round(value / design.GRID_UM)) > 1e-6:
        raise garbled(f"a length on the {design.GRID_UM} um grid")
    if kind == "fraction" and not 0 < value < 1:
        raise garbled("a number between 0 and 1")
    if kind == "angle" and not 0 < value <= 90:
        raise garbled("an angle above 0 and at most 90 deg")
    if kind == "trace width":
        from . import spiral
        steps = value / spiral.WIDTH_STEP_UM
        if abs(steps - round(steps)) > 1e-6 or not spiral.MIN_WIDTH_UM <= value <= spiral.MAX_WIDTH_UM:
            raise garbled(f"a trace width from {spiral.MIN_WIDTH_UM:g} to {spiral.MAX_WIDTH_UM:g} um on the "
                          f"inductor PCell's {spiral.WIDTH_STEP_UM * 1000:g} nm grid")
    return value if kind in ("count", "even count") else float(value)


def _table(data, dotted):
    node = data
    for part in dotted.split(".") if dotted else ():
        node = node.get(part) if isinstance(node, dict) else None
    return node


def _unknown(node, prefix=""):
    """Dotted names in the spec that no table of SPEC_KEYS knows, so that a misspelt knob can't pass unread."""
    depth = len(prefix.split(".")) if prefix else 0
    allowed = set(SPEC_KEYS.get(prefix, {}))
    allowed |= {table.split(".")[depth] for table in SPEC_KEYS
                if table and table.startswith(f"{prefix}." if prefix else "") and len(table.split(".")) > depth}
    for key, value in node.items():
        name = f"{prefix}.{key}" if prefix else key
        if key not in allowed:
            yield name
        elif isinstance(value, dict) and key not in SPEC_KEYS.get(prefix, {}):
            yield from _unknown(value, name)


def load_spec(path=SPEC):
    path = Path(path)
    try:
        data = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path} is not valid TOML: {error}") from None
    spec = {}
    for table, keys in SPEC_KEYS.items():
        node = _table(data, table)
        if node is None and all(f"{table}.{key}" in OPTIONAL for key in keys):
            continue
        if not isinstance(node, dict):
            raise SizingError(f"{path} has no table [{table}]")
        for key, kind in keys.items():
            name = f"{table}.{key}" if table else key
            if key not in node:
                if name in OPTIONAL:
                    continue
                raise SizingError(f"{path} has no key {name}")
            spec[name] = _spec_value(name, kind, node[key])
    unknown = list(_unknown(data))
    if unknown:
        raise SizingError(f"{path} has unknown key{'s' if len(unknown) > 1 else ''} {', '.join(unknown)}")
    return spec


def targets(limits_path):
    """The bounds of the rows the sizing answers to, read by row name from the locked table."""
    path = Path(limits_path)
    try:
        data = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path} is not valid TOML: {error}") from None
    rows = {row.get("name"): row for row in data.get("spec", []) if isinstance(row, dict)}
    found = {}
    for name, bound in ROWS.items():
        value = rows.get(name, {}).get(bound)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizingError(f"{path} has no row {name} with a numeric {bound}")
        found[name] = float(value)
    return found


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
