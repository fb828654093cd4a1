import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import design
from . import cli
from .extract import ExtractError, measure, terminal_pins
from .layers import ACTIV, CONT, IND, METAL1, METAL1_PIN, METAL1_TEXT, PSD, TOPMETAL1, TOPMETAL1_PIN, TOPMETAL1_TEXT

KIT = "ihp-sg13g2"
PCELL_LIBRARY = "SG13_dev"
PCELL = "inductor2"
DRAWN_TOLERANCE = 0.01       # drawn against asked w, s and d, as LVS compares sizes
DBU_UM = 0.001

# PORT STUBS
STUB_UM = 2.0         # TopMetal1 below the PCell's own 1 um past the keep-out, where the ports are labelled

# SUBSTRATE TAP, in the keep-out's lower-left corner, which the octagon leaves free
TAP_INSET_UM = 2.0
TAP_ACTIV_UM = 0.80
TAP_CONT_UM = 0.16
TAP_CONT_PITCH_UM = 0.34
TAP_CONT_INSET_UM = 0.15
TAP_PSD_ENCLOSURE_UM = 0.18

PORTS = {"LA": "plus", "LB": "minus"}
SUB_PORT = "sub"


class SpiralError(RuntimeError):
    pass


@dataclass(frozen=True)
class Geometry:
    width_um: float
    space_um: float
    diameter_um: float
    turns: int

    @property
    def outer_um(self):
        return self.diameter_um + 2 * self.turns * self.width_um + 2 * (self.turns - 1) * self.space_um


def geometry(data, cell):
    if cell not in data or not isinstance(data[cell], dict):
        raise design.DesignError(f"missing table [{cell}]")
    table = data[cell]
    for key in ("width_um", "space_um", "diameter_um", "turns"):
        if key not in table:
            raise design.DesignError(f"missing key {cell}.{key}")
    return Geometry(float(table["width_um"]), float(table["space_um"]), float(table["diameter_um"]),
                    int(table["turns"]))


# KIT PCELL
def load_kit_pcells():
    # The kit's PCell library registers itself on import, as its KLayout autorun macro does it.
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiralError("PDK_ROOT is not set")
    python = Path(root) / KIT / "libs.tech" / "klayout" / "python"
    if not (python / "sg13g2_pycell_lib").is_dir():
        raise SpiralError(f"no KLayout PCell library under {python}")
    for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.append(str(folder))
    try:
        import sg13g2_pycell_lib  # noqa: F401
    except Exception as error:
        raise SpiralError(f"the kit's PCell library does not load: {error}") from None
    if db.Library.library_by_name(PCELL_LIBRARY) is None:
        raise SpiralError(f"no KLayout library {PCELL_LIBRARY} after loading the kit's PCells")


def draw_device(layout, shape, name):
    load_kit_pcells()
    parameters = {"w": f"{shape.width_um:g}u", "s": f"{shape.space_um:g}u",
                  "d": f"{shape.diameter_um:g}u", "nr_r": shape.turns}
    variant = layout.create_cell(PCELL, PCELL_LIBRARY, parameters)
    if variant is None:
        raise SpiralError(f"{PCELL_LIBRARY} has no PCell {PCELL}")

    # A static copy under the cell's own name, so that two spirals in one layout can't share a cell name
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    layout.delete_cell(variant.cell_index())
    static.name = name
    return static


def check_drawn(layout, device, shape):
    # The PCell quietly raises a diameter below its minimum, so the drawn turns are measured.
    try:
        drawn = measure(layout, device)
    except ExtractError as error:
        raise SpiralError(str(error)) from None
    asked = {"w": shape.width_um, "s": shape.space_um, "d": shape.diameter_um}
    got = {"w": drawn.width_um, "s": drawn.space_um, "d": drawn.diameter_um}
    for key, value in asked.items():
        if abs(got[key] - value) > DRAWN_TOLERANCE * value:
            raise SpiralError(f"the {PCELL} PCell drew {key} = {got[key]:g} um for {key} = {value:g} um")
    if drawn.turns != shape.turns:
        raise SpiralError(f"the {PCELL} PCell drew {drawn.turns} turns for {shape.turns}")


# CELL ASSEMBLY
def um(value):
    return int(round(value / DBU_UM))


def box_um(left, bottom, right, top):
    return db.Box(um(left), um(bottom), um(right), um(top))


def add_port_stubs(layout, top, pins):
    for name, pin in pins.items():
        metal = db.Box(pin.left, pin.bottom - um(STUB_UM), pin.right, pin.bottom)
        top.shapes(layout.layer(*TOPMETAL1)).insert(metal)
        top.shapes(layout.layer(*TOPMETAL1_PIN)).insert(metal)
        centre = metal.center()
        top.shapes(layout.layer(*TOPMETAL1_TEXT)).insert(db.Text(PORTS[name], db.Trans(centre.x, centre.y)))


def add_substrate_tap(layout, top, keepout):
    left = keepout.left * DBU_UM + TAP_INSET_UM
    bottom = keepout.bottom * DBU_UM + TAP_INSET_UM
    activ = box_um(left, bottom, left + TAP_ACTIV_UM, bottom + TAP_ACTIV_UM)
    top.shapes(layout.layer(*ACTIV)).insert(activ)
    top.shapes(layout.layer(*PSD)).insert(activ.enlarged(um(TAP_PSD_ENCLOSURE_UM)))
    top.shapes(layout.layer(*METAL1)).insert(activ)
    top.shapes(layout.layer(*METAL1_PIN)).insert(activ)
    for row in range(2):
        for column in range(2):
            x = left + TAP_CONT_INSET_UM + column * TAP_CONT_PITCH_UM
            y = bottom + TAP_CONT_INSET_UM + row * TAP_CONT_PITCH_UM
            top.shapes(layout.layer(*CONT)).insert(box_um(x, y, x + TAP_CONT_UM, y + TAP_CONT_UM))
    centre = activ.center()
    top.shapes(layout.layer(*METAL1_TEXT)).insert(db.Text(SUB_PORT, db.Trans(centre.x, centre.y)))


def build(shape, cell, out):
    layout = db.Layout()
    layout.dbu = DBU_UM
    device = draw_device(layout, shape, f"{cell}_{PCELL}")
    check_drawn(layout, device, shape)

    keepout = db.Region(device.shapes(layout.layer(*IND))).bbox()
    if keepout.empty():
        raise SpiralError(f"{device.name} has no IND keep-out")
    try:
        pins = {name: box.to_itype(DBU_UM) for name, box in terminal_pins(layout, device).items()}
    except ExtractError as error:
        raise SpiralError(str(error)) from None

    # Spiral centre at the origin
    top = layout.create_cell(cell)
    shift = db.Trans(-keepout.center().x, -keepout.center().y)
    top.insert(db.CellInstArray(device.cell_index(), shift))
    add_port_stubs(layout, top, {name: pin.transformed(shift) for name, pin in pins.items()})
    add_substrate_tap(layout, top, keepout.transformed(shift))

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return top.bbox()


def draw(design_path, cell, out):
    def draw_cell():
        shape = geometry(design.load(design_path), cell)
        bbox = build(shape, cell, out)
        return (f"{out}: {cell}, {bbox.width() * DBU_UM:g} x {bbox.height() * DBU_UM:g} um, "
                f"outer turn {shape.outer_um:g} um")

    return cli.report("phoutphase layout", (design.DesignError, SpiralError), draw_cell)
