"""The phoutphase command line."""

import argparse
import sys

from . import (bias, branch, combiner_loss, combiner_report, corner_study, devices, ideal_switch, optimise, outphase,
               pa_cell_report, params, phase, sizing, sparam, stability, trap)
from .layout import extract, fingers, guard, pa_core, spiral

SPIRAL_PREFIX = "spiral_"


# LAYOUT
LAYOUT_HELP = "draw a cell of the design as GDS: pa_core, or a spiral cell (spiral_NAME)"


def layout_cell(text):
    if text == pa_core.TOP or (text.startswith(SPIRAL_PREFIX) and len(text) > len(SPIRAL_PREFIX)):
        return text
    raise argparse.ArgumentTypeError(f"no generator for cell {text!r}; give {pa_core.TOP} or {SPIRAL_PREFIX}NAME")


def add_layout_arguments(parser):
    parser.add_argument("design", help="the design file (design/pa_cell.toml)")
    parser.add_argument("cell", type=layout_cell, help=f"{pa_core.TOP} or a spiral table of the design file")
    parser.add_argument("out", help="the GDS file to write")


def run_layout(args):
    if args.cell == pa_core.TOP:
        return pa_core.draw(args.design, args.out)
    return spiral.draw(args.design, args.cell, args.out)


# COMMANDS
# name -> (help, add_arguments, run)
COMMANDS = {
    "combiner-report": (combiner_report.HELP, combiner_report.add_arguments, combiner_report.run),
    "ideal-switch": (ideal_switch.HELP, ideal_switch.add_arguments, ideal_switch.run),
    "params": (params.HELP, params.add_arguments, params.run),
    "size": (sizing.HELP, sizing.add_arguments, sizing.run),
    "optimise": (optimise.HELP, optimise.add_arguments, optimise.run),
    "corner-study": (corner_study.HELP, corner_study.add_arguments, corner_study.main),
    "branch-study": (branch.HELP, branch.add_arguments, branch.run),
    "characterise": (devices.HELP, devices.add_arguments, devices.run),
    "bias": (bias.HELP, bias.add_arguments, bias.run),
    "stability": (stability.HELP, stability.add_arguments, stability.run),
    "trap": (trap.HELP, trap.add_arguments, trap.run),
    "outphase": (outphase.HELP, outphase.add_arguments, outphase.run),
    "sparam": (sparam.HELP, sparam.add_arguments, sparam.run),
    "combiner-loss": (combiner_loss.HELP, combiner_loss.add_arguments, combiner_loss.run),
    "phase": (phase.HELP, phase.add_arguments, phase.run),
    "pa-cell-report": (pa_cell_report.HELP, pa_cell_report.add_arguments, pa_cell_report.run),
    "layout": (LAYOUT_HELP, add_layout_arguments, run_layout),
    "extract": (extract.HELP, extract.add_arguments, extract.run),
    "check-guard": (guard.HELP, guard.add_arguments, guard.run),
    "check-fingers": (fingers.HELP, fingers.add_arguments, fingers.run),
}


def parser():
    top = argparse.ArgumentParser(prog="phoutphase",
                                  description="Size, draw and check the 10 GHz outphasing PA cell.")
    commands = top.add_subparsers(dest="command", metavar="COMMAND", required=True)
    for name, (text, add_arguments, run) in COMMANDS.items():
        command = commands.add_parser(name, help=text, description=text[0].upper() + text[1:] + ".")
        add_arguments(command)
        command.set_defaults(run=run)
    return top


def main(argv=None):
    args = parser().parse_args(sys.argv[1:] if argv is None else argv)
    return args.run(args)
