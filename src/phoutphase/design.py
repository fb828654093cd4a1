"""Reading design/pa_cell.toml, the one source of sizes."""

import math
import tomllib
from pathlib import Path

GRID_UM = 0.005  # SG13G2 manufacturing grid


class DesignError(ValueError):
    pass


# KEYS AND THEIR KINDS
SCHEMA = {
    "pa_core": {"l_um": "length"},
    "pa_core.lower": {"w_um": "length", "finger_w_um": "length", "nf": "count"},
    "pa_core.upper": {"w_um": "length", "finger_w_um": "length", "nf": "count"},
    "spiral_ld": {"width_um": "length", "space_um": "length", "diameter_um": "length", "turns": "count"},
}


def _table(data, dotted):
    node = data
    for part in dotted.split("."):
        if not isinstance(node, dict) or part not in node:
            raise DesignError(f"missing table [{dotted}]")
        node = node[part]
    if not isinstance(node, dict):
        raise DesignError(f"[{dotted}] is not a table")
    return node


def _check(dotted, key, kind, value):
    name = f"{dotted}.{key}"
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise DesignError(f"{name} must be positive and finite, not {value!r}")
    if kind == "count" and not isinstance(value, int):
        raise DesignError(f"{name} must be a whole number, not {value!r}")
    if kind == "length" and abs(value / GRID_UM - round(value / GRID_UM)) > 1e-6:
        raise DesignError(f"{name} = {value} is off the {GRID_UM} um grid")


def check(data):
    for dotted, keys in SCHEMA.items():
        table = _table(data, dotted)
        for key, kind in keys.items():
            if key not in table:
                raise DesignError(f"missing key {dotted}.{key}")
            _check(dotted, key, kind, table[key])

    for side in ("lower", "upper"):
        device = data["pa_core"][side]
        if not math.isclose(device["finger_w_um"] * device["nf"], device["w_um"], rel_tol=1e-9, abs_tol=1e-9):
            raise DesignError(f"pa_core.{side}.w_um = {device['w_um']} is not finger_w_um x nf "
                              f"= {device['finger_w_um'] * device['nf']:g}")
    return data


def load(path="design/pa_cell.toml"):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignError(f"can't read {path}: {error.strerror}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path} is not valid TOML: {error}") from None
    return check(data)
