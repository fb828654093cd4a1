from dataclasses import dataclass

import klayout.db as db

from phoutphase.layout import guard, layers

DBU = 0.001  # um
GRID = 0.005  # um
PITCH = 30.0  # um between stacks
CLEARANCE = 1.0  # um from the devices to the ring's inner edge
CONT = 0.16
CONT_SPACE = 0.2
PSD_ENCLOSURE = 0.03
PAD = 1.0

DEVICE_GAP = 1.0  # um between the lower and the upper device's Activ

LAYER = dict(layers.STACK)


@dataclass
class Guard:
    width: float = guard.MIN_RING_WIDTH  # um
    gap: float = 0.0  # um, cut across the bottom side of the Activ ring
    contacts: bool = True
    poly_across: bool = False  # GatPoly strip across the bottom side
    label_on: str = "Metal2"
    label_datatype: int = layers.TEXT
    tie: str = "stack"  # stack, open, mim, subcell


def um(value):
    return round(value / DBU)


def box(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))


def label(cell, layer, x, y, datatype=layers.TEXT, text="vss"):
    index = cell.layout().layer(layer[0], datatype)
    cell.shapes(index).insert(db.Text(text, db.Trans(db.Point(um(x), um(y)))))


def device_box(gap=DEVICE_GAP):
    return (0.0, -0.18, 4.0, 4.0 + gap + 0.18)


def stack_center(index, gap=DEVICE_GAP):
    x1, y1, x2, y2 = device_box(gap)
    return f"({index * PITCH + (x1 + x2) / 2:.3f}, {(y1 + y2) / 2:.3f})"


# DEVICES
def device_cell(layout, gap):
    cell = layout.create_cell("nmos_stack")
    for bottom in (0.0, 2.0 + gap):
        box(cell, layers.ACTIV, 0.0, bottom, 4.0, bottom + 2.0)
        for left in (0.8, 1.8, 2.8):
            box(cell, layers.GATPOLY, left, bottom - 0.18, left + 0.13, bottom + 2.18)
    return cell


# GUARD RING
def ring_sides(x1, y1, x2, y2, width):
    return [
        (x1 - width, y1 - width, x2 + width, y1),
        (x1 - width, y2, x2 + width, y2 + width),
        (x1 - width, y1, x1, y2),
        (x2, y1, x2 + width, y2),
    ]


def via_stack(cell, x, y, top):
    for name, _ in layers.STACK[1:]:
        box(cell, LAYER[name], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        if name == top:
            return


def ring(layout, top, devices, spec, clearance=CLEARANCE):
    x1, y1, x2, y2 = devices
    x1, y1, x2, y2 = x1 - clearance, y1 - clearance, x2 + clearance, y2 + clearance
    width = spec.width

    sides = ring_sides(x1, y1, x2, y2, width)
    for index, side in enumerate(sides):
        if index == 0 and spec.gap:
            middle = (x1 + x2) / 2
            box(top, layers.ACTIV, side[0], side[1], middle, side[3])
            box(top, layers.ACTIV, middle + spec.gap, side[1], side[2], side[3])
        else:
            box(top, layers.ACTIV, *side)
        box(top, LAYER["Metal1"], *side)
    if spec.poly_across:
        middle = (x1 + x2) / 2
        box(top, layers.GATPOLY, middle, y1 - width - 0.18, middle + 0.13, y1 + 0.18)
    for side in ring_sides(x1 + PSD_ENCLOSURE, y1 + PSD_ENCLOSURE, x2 - PSD_ENCLOSURE, y2 - PSD_ENCLOSURE,
                           width + 2 * PSD_ENCLOSURE):
        box(top, layers.PSD, *side)

    if spec.contacts:
        x = x1 + 0.1
        while x + CONT < x2 - 0.1:
            box(top, LAYER["Cont"], x, y2 + 0.07, x + CONT, y2 + 0.07 + CONT)
            x += CONT + CONT_SPACE

    # Strap from the right side to a pad that carries the label
    pad_x, pad_y = x2 + width + 3.0, y1 + PAD / 2
    box(top, LAYER["Metal1"], x2 + width, y1, pad_x + PAD / 2, y1 + PAD)
    if spec.tie == "stack":
        via_stack(top, pad_x, pad_y, spec.label_on)
    elif spec.tie == "open":
        box(top, LAYER[spec.label_on], pad_x - PAD / 2, pad_y - PAD / 2, pad_x + PAD / 2, pad_y + PAD / 2)
    elif spec.tie == "mim":
        via_stack(top, pad_x, pad_y, "Metal5")
        box(top, layers.MIM, pad_x - PAD / 2, pad_y - PAD / 2, pad_x + PAD / 2, pad_y + PAD / 2)
        box(top, LAYER["TopVia1"], pad_x - 0.2, pad_y - 0.2, pad_x + 0.2, pad_y + 0.2)
        box(top, LAYER["TopMetal1"], pad_x - PAD / 2, pad_y - PAD / 2, pad_x + PAD / 2, pad_y + PAD / 2)
        label(top, LAYER["TopMetal1"], pad_x, pad_y, spec.label_datatype)
        return
    elif spec.tie == "subcell":
        via_stack(top, pad_x, pad_y, spec.label_on)
        holder = layout.create_cell(f"vss_label_{round(x1)}")
        label(holder, LAYER[spec.label_on], 0.0, 0.0, spec.label_datatype)
        top.insert(db.CellInstArray(holder.cell_index(), db.Trans(db.Point(um(pad_x), um(pad_y)))))
        return
    label(top, LAYER[spec.label_on], pad_x, pad_y, spec.label_datatype)


# CASES
def build(guards, devices=True, name="pa_core", gap=DEVICE_GAP):
    """Place one nmos pair every PITCH um along x, each inside the ring its entry gives (None: no ring)."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(name)
    device = device_cell(layout, gap) if devices else None
    for index, spec in enumerate(guards):
        x0 = index * PITCH
        if device is not None:
            top.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Point(um(x0), 0))))
        if spec is not None:
            x1, y1, x2, y2 = device_box(gap)
            ring(layout, top, (x0 + x1, y1, x0 + x2, y2), spec)
    return layout


def write(layout, path):
    layout.write(str(path))
    return path
