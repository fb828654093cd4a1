"""Render design/pa_cell.toml as Tcl variables for xschem, so that the netlists hold plain numbers."""

import sys
from pathlib import Path

from . import design


def variables(data):
    """(Tcl name, SPICE value) of every key, named from its table path and key less the unit suffix."""
    names = {}
    for dotted, key, value in design.entries(data):
        name = "_".join(part for part in (dotted.replace(".", "_"), design.split_unit(key)[0]) if part)
        where = f"{dotted}.{key}" if dotted else key
        if name in names:
            raise design.DesignError(f"{where} and {names[name]} both render as Tcl variable {name}")
        names[name] = where
        yield name, f"{value:.10g}{design.spice_suffix(key)}"


def render(data, source="design/pa_cell.toml"):
    lines = [f"# Made by `phoutphase params {source} OUT` from {source}; do not edit."]
    lines += [f"set {name} {value}" for name, value in variables(data)]
    return "\n".join(lines) + "\n"


HELP = "render the design file as Tcl variables for xschem"


def add_arguments(parser):
    parser.add_argument("design", help="the design file (design/pa_cell.toml)")
    parser.add_argument("out", type=Path, help="the Tcl file to write")


def run(args):
    try:
        text = render(design.load(args.design), args.design)
    except design.DesignError as error:
        print(f"phoutphase params: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    return 0
