from dataclasses import dataclass, field

import klayout.db as db

from phoutphase import design

from .gds import read_cell
from .guard import shapes, where
from .layers import ACTIV, GATPOLY

SIDES = ("lower", "upper")  # bottom to top within a stack


class FingerError(Exception):
    """The check cannot run on its input."""


@dataclass
class Device:
    outline: db.Box
    fingers: list = field(default_factory=list)  # channel polygons, left to right


# GDS INPUT
def load(path, cell_name):
    return read_cell(path, cell_name, FingerError, missing="GDS not found: {path}",
                     unreadable="cannot read GDS {path}: {reason}", no_cell="no cell {cell} in {path}",
                     stream_only=True)


def expected(design_path):
    try:
        data = design.load(design_path)
        return {side: (design.get(data, f"pa_core.{side}.nf"), design.get(data, f"pa_core.{side}.finger_w_um"))
                for side in SIDES}
    except design.DesignError as error:
        raise FingerError(f"design: {error}") from None


# DEVICES AND STACKS
def find_devices(layout, cell):
    activ = shapes(layout, cell, *ACTIV)
    channels = (shapes(layout, cell, *GATPOLY) & activ).merged()
    devices = []
    for polygon in activ.each():
        fingers = list(channels.interacting(db.Region(polygon)).each())
        if fingers:
            fingers.sort(key=lambda finger: (finger.bbox().left, finger.bbox().bottom))
            devices.append(Device(polygon.bbox(), fingers))
    return devices


def find_stacks(devices, dbu):
    """Devices that share an x range form one stack, and the lower device is the one at the bottom."""
    columns = []
    for device in sorted(devices, key=lambda device: (device.outline.left, device.outline.bottom)):
        if columns and device.outline.left < max(member.outline.right for member in columns[-1]):
            columns[-1].append(device)
        else:
            columns.append([device])

    stacks = []
    for column in columns:
        column.sort(key=lambda device: device.outline.bottom)
        if len(column) != len(SIDES):
            outline = db.Box()
            for device in column:
                outline += device.outline
            raise FingerError(f"cannot tell the lower from the upper device: {len(column)} devices "
                              f"in the stack at {where(outline, dbu)}")
        stacks.append(dict(zip(SIDES, column)))
    return stacks


# COUNT AND WIDTH
def problems(side, device, nf, finger_w_um, dbu):
    found = []
    place = where(device.outline, dbu)
    if len(device.fingers) != nf:
        found.append(f"gate fingers of the {side} device at {place}: {len(device.fingers)} found, {nf} expected")

    # Fingers run along y, as pa_core draws them, so a finger's width is its channel's height.
    width = round(finger_w_um / dbu)
    odd = [finger for finger in device.fingers if not finger.is_box() or finger.bbox().height() != width]
    if odd:
        first = odd[0]
        shape = "not a rectangle" if not first.is_box() else f"{first.bbox().height() * dbu:.3f} um wide"
        found.append(f"finger width of the {side} device at {place}: {len(odd)} of {len(device.fingers)} "
                     f"fingers differ from {finger_w_um:.3f} um, the first is {shape} at {where(first.bbox(), dbu)}")
    return found


def check(gds_path, cell_name, design_path):
    """Pass line and failures of the finger check, or FingerError if it cannot run."""
    sizes = expected(design_path)
    layout, cell = load(gds_path, cell_name)
    dbu = layout.dbu

    devices = find_devices(layout, cell)
    if not devices:
        raise FingerError(f"no transistor in {cell_name}")
    stacks = find_stacks(devices, dbu)

    failures = []
    for stack in stacks:
        for side in SIDES:
            failures += problems(side, stack[side], *sizes[side], dbu)
    counts = ", ".join(f"{side} {sizes[side][0]} x {sizes[side][1]:.3f} um" for side in SIDES)
    return f"stacks {len(stacks)}, {counts}", failures


# COMMAND LINE
HELP = "count the gate fingers of each pa_core device in a layout and hold them against the design file"


def add_arguments(parser):
    parser.add_argument("gds", help="the layout")
    parser.add_argument("cell", help="its top cell")
    parser.add_argument("design", help="the design file (design/pa_cell.toml)")


def run(args):
    try:
        summary, failures = check(args.gds, args.cell, args.design)
    except FingerError as error:
        print(f"fingers: FAIL, {error}")
        return 1

    for failure in failures:
        print(f"fingers: FAIL, {failure}")
    if failures:
        return 1
    print(f"fingers: pass, {summary}")
    return 0
