"""Render design/pa_cell.toml as Tcl variables for xschem, so that the netlists hold plain numbers."""

import sys
from pathlib import Path

from . import design

# xschem variable -> (table, key, SPICE suffix)
VARIABLES = {
    "pa_core_l": ("pa_core", "l_um", "u"),
    "pa_core_lower_w": ("pa_core.lower", "w_um", "u"),
    "pa_core_lower_nf": ("pa_core.lower", "nf", ""),
    "pa_core_upper_w": ("pa_core.upper", "w_um", "u"),
    "pa_core_upper_nf": ("pa_core.upper", "nf", ""),
    "spiral_ld_w": ("spiral_ld", "width_um", "u"),
    "spiral_ld_s": ("spiral_ld", "space_um", "u"),
    "spiral_ld_d": ("spiral_ld", "diameter_um", "u"),
    "spiral_ld_nr": ("spiral_ld", "turns", ""),
}


def value(data, dotted, key):
    node = data
    for part in dotted.split("."):
        node = node[part]
    return node[key]


def render(data, source="design/pa_cell.toml"):
    lines = [f"# Made by `phoutphase params {source} OUT` from {source}; do not edit."]
    for name, (dotted, key, suffix) in VARIABLES.items():
        lines.append(f"set {name} {value(data, dotted, key):g}{suffix}")
    return "\n".join(lines) + "\n"


HELP = "render the design file as Tcl variables for xschem"


def add_arguments(parser):
    parser.add_argument("design", help="the design file (design/pa_cell.toml)")
    parser.add_argument("out", type=Path, help="the Tcl file to write")


def run(args):
    try:
        data = design.load(args.design)
    except design.DesignError as error:
        print(f"phoutphase params: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(render(data, args.design))
    return 0
