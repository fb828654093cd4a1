import time
from pathlib import Path

import klayout.db as db

from phoutphase import design
from phoutphase.layout import cli, magic
from phoutphase.layout.layers import (ACTIV, CONT, METAL1, METAL2, METAL3, METAL4, METAL5, PSD, TEXT, TOPMETAL1,
                                      TOPMETAL2, TOPVIA1, TOPVIA2, VIA1, VIA2, VIA3, VIA4)

TOP = "pa_core"
DEVICE = "sg13_lv_nmos"
KEYS = ("pa_core.l_um", "pa_core.lower.finger_w_um", "pa_core.lower.nf", "pa_core.upper.finger_w_um",
        "pa_core.upper.nf")
MAGIC_DIR = Path("build/magic")

# CUTS: size, space, enclosure below and above (nm)
CUTS = {
    CONT: (160, 200, 70, 70),
    VIA1: (190, 290, 50, 50),
    VIA2: (190, 290, 50, 50),
    VIA3: (190, 290, 50, 50),
    VIA4: (190, 290, 50, 50),
    TOPVIA1: (420, 420, 100, 420),
    TOPVIA2: (900, 1060, 500, 500),
}

# SIZES (nm)
STRIPE_WIDTH = 280        # Metal3 and Metal4 over each source and drain
METAL_SPACE = 230         # stripe to stripe, above the 210 minimum
COLUMN_SPACE = 220        # a single via column is no array
COLUMN_END = 50           # via endcap in the device's Metal2 stripe
DEVICE_TO_BUS = 300
MID_BUS_HEIGHT = 2000
OUTER_BUS_HEIGHT = 4000   # vss and drain, room for TopVia2
GATE_STRIP_GAP = 500
GATE_STRIP_WIDTH = 800
BAR_OVERLAP = 400
GATE_EXIT_WIDTH = 2000
RING_GAP = 600
RING_WIDTH = 1000
RING_PSD_MARGIN = 100
EXIT_LENGTH = 1000        # ports reach this far past the ring
GRID = 5


class LayoutError(RuntimeError):
    pass


def snap_down(value):
    return value - value % GRID


# DRAWING HELPERS
def paint(cell, layer, box):
    cell.shapes(cell.layout().layer(*layer)).insert(box)


def cut_array(cell, cut, box):
    size, space, below, above = CUTS[cut]
    enclosure = max(below, above)
    inner = box.enlarged(-enclosure, -enclosure)
    counts = []
    for length in (inner.width(), inner.height()):
        count = (length - size) // (size + space) + 1
        if count < 1:
            raise LayoutError(f"no room for {cut} cuts in {box}")
        counts.append(count)
    columns, rows = counts
    slack_x = inner.width() - (columns * size + (columns - 1) * space)
    slack_y = inner.height() - (rows * size + (rows - 1) * space)
    left = inner.left + snap_down(slack_x // 2)
    bottom = inner.bottom + snap_down(slack_y // 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            paint(cell, cut, db.Box(x, y, x + size, y + size))


def via_column(cell, cut, x_center, bottom, top):
    size = CUTS[cut][0]
    count = (top - bottom - size) // (size + COLUMN_SPACE) + 1
    if count < 1:
        raise LayoutError(f"no room for a {cut} column at x = {x_center}")
    used = count * size + (count - 1) * COLUMN_SPACE
    start = bottom + snap_down((top - bottom - used) // 2)
    for index in range(count):
        y = start + index * (size + COLUMN_SPACE)
        paint(cell, cut, db.Box(x_center - size // 2, y, x_center + size // 2, y + size))


def stack(cell, box, metals, cuts):
    for metal in metals:
        paint(cell, metal, box)
    for cut in cuts:
        cut_array(cell, cut, box)


def label(cell, metal, text, point):
    layer = cell.layout().layer(metal[0], TEXT)
    cell.shapes(layer).insert(db.Text(text, db.Trans(point)))


# DEVICES
def device_parameters(finger_w_um, l_um, nf):
    return {"w": finger_w_um, "l": l_um, "nf": nf, "m": 1, "guard": 0,
            "conn_gates": 1, "gate_ring": 1, "doports": 0}


def device_cell(layout, name, finger_w_um, l_um, nf, work_dir):
    gds = magic.generate(DEVICE, device_parameters(finger_w_um, l_um, nf), cell=name, out_dir=work_dir)
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise LayoutError(f"{gds} holds no cell {name}")
    return cell


def device_geometry(cell, nf):
    """Source and drain stripes and gate bars of a Magic transistor, from its Metal2."""
    layout = cell.layout()
    metal2 = db.Region(cell.begin_shapes_rec(layout.layer(*METAL2))).merged()
    stripes = sorted((box for box in (shape.bbox() for shape in metal2.each()) if box.height() > box.width()),
                     key=lambda box: box.center().x)
    bars = sorted((box for box in (shape.bbox() for shape in metal2.each()) if box.width() > box.height()),
                  key=lambda box: box.center().y)
    if len(stripes) != nf + 1 or len(bars) != 2:
        raise LayoutError(f"{cell.name}: found {len(stripes)} source and drain stripes and {len(bars)} gate bars, "
                          f"expected {nf + 1} and 2")
    pitch = min(right.center().x - left.center().x for left, right in zip(stripes, stripes[1:]))
    if pitch - STRIPE_WIDTH < METAL_SPACE:
        raise LayoutError(f"{cell.name}: finger pitch {pitch} nm is too tight for the stripes")
    return {"stripes": stripes, "bars": bars, "outline": cell.bbox()}


def draw_stripes(top, geometry, origin_y, bus_below, bus_above):
    """Metal3 and Metal4 over each source and drain, even ones joined to the bus below and odd ones above."""
    half = STRIPE_WIDTH // 2
    for index, stripe in enumerate(geometry["stripes"]):
        x = stripe.center().x
        low = stripe.bottom + origin_y
        high = stripe.top + origin_y
        if index % 2:
            box = db.Box(x - half, low, x + half, bus_above.bottom)
        else:
            box = db.Box(x - half, bus_below.top, x + half, high)
        paint(top, METAL3, box)
        paint(top, METAL4, box)
        via_column(top, VIA2, x, low + COLUMN_END, high - COLUMN_END)
        via_column(top, VIA3, x, low + COLUMN_END, high - COLUMN_END)


def draw_gate_tap(top, geometry, origin_y, side):
    """Join both gate bars on one side of the device and bring the gate up to Metal3."""
    outline = geometry["outline"]
    bottom_bar, top_bar = geometry["bars"]
    if side < 0:
        inner = outline.left - GATE_STRIP_GAP
        strip = db.Box(inner - GATE_STRIP_WIDTH, bottom_bar.bottom, inner, top_bar.top)
    else:
        inner = outline.right + GATE_STRIP_GAP
        strip = db.Box(inner, bottom_bar.bottom, inner + GATE_STRIP_WIDTH, top_bar.top)
    strip = strip.moved(0, origin_y)
    for bar in (bottom_bar, top_bar):
        # Magic narrows the bar where it ends, so the reach runs on into the bar to fill the notch.
        bar = bar.moved(0, origin_y)
        if side < 0:
            reach = db.Box(strip.left, bar.bottom, bar.left + BAR_OVERLAP, bar.top)
        else:
            reach = db.Box(bar.right - BAR_OVERLAP, bar.bottom, strip.right, bar.top)
        paint(top, METAL2, reach)
    paint(top, METAL2, strip)
    paint(top, METAL3, strip)
    cut_array(top, VIA2, strip)
    return strip


# GUARD RING
def draw_guard_ring(top, inner, vss_bus):
    """Closed ptap ring (Activ, pSD, Cont and Metal1 all round, no NWell), tied to the vss bus below it."""
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    ring = db.Region(outer) - db.Region(inner)
    for layer in (ACTIV, METAL1):
        top.shapes(top.layout().layer(*layer)).insert(ring)
    implant = db.Region(outer.enlarged(RING_PSD_MARGIN, RING_PSD_MARGIN)) - db.Region(inner.enlarged(-RING_PSD_MARGIN, -RING_PSD_MARGIN))
    top.shapes(top.layout().layer(*PSD)).insert(implant)
    sides = [db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
             db.Box(outer.left, inner.top, outer.right, outer.top),
             db.Box(outer.left, inner.bottom, inner.left, inner.top),
             db.Box(inner.right, inner.bottom, outer.right, inner.top)]
    for index, side in enumerate(sides):
        # Contacts on the left and right sides stop short of the corners that the top and bottom rows fill.
        if index >= 2:
            side = side.enlarged(0, -CUTS[CONT][1])
        cut_array(top, CONT, side)

    tie = db.Box(vss_bus.left, outer.bottom, vss_bus.right, inner.bottom)
    paint(top, METAL2, tie)
    paint(top, METAL3, db.Box(vss_bus.left, outer.bottom, vss_bus.right, vss_bus.bottom))
    cut_array(top, VIA1, tie)
    cut_array(top, VIA2, tie)


# CELL
def build(data, work_dir=MAGIC_DIR):
    for key in KEYS:
        design.get(data, key)
    length = data["pa_core"]["l_um"]
    lower = data["pa_core"]["lower"]
    upper = data["pa_core"]["upper"]
    lower_nf = lower["nf"]
    upper_nf = upper["nf"]

    layout = db.Layout()
    layout.dbu = 0.001
    lower_cell = device_cell(layout, "pa_core_lower_nmos", lower["finger_w_um"], length, lower_nf, work_dir)
    upper_cell = device_cell(layout, "pa_core_upper_nmos", upper["finger_w_um"], length, upper_nf, work_dir)
    lower_geometry = device_geometry(lower_cell, lower_nf)
    upper_geometry = device_geometry(upper_cell, upper_nf)
    top = layout.create_cell(TOP)

    # PLACEMENT, lower device at y = 0
    lower_outline = lower_geometry["outline"]
    upper_outline = upper_geometry["outline"]
    stripes = lower_geometry["stripes"] + upper_geometry["stripes"]
    bus_left = min(box.center().x for box in stripes) - STRIPE_WIDTH // 2
    bus_right = max(box.center().x for box in stripes) + STRIPE_WIDTH // 2
    mid_bottom = lower_outline.top + DEVICE_TO_BUS
    mid_top = mid_bottom + MID_BUS_HEIGHT
    upper_y = mid_top + DEVICE_TO_BUS - upper_outline.bottom
    vss_top = lower_outline.bottom - DEVICE_TO_BUS
    drain_bottom = upper_y + upper_outline.top + DEVICE_TO_BUS
    top.insert(db.CellInstArray(lower_cell.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(upper_cell.cell_index(), db.Trans(0, upper_y)))

    # BUSES
    # The drain and vss buses carry the branch's 55 mA peak down through hundreds of cuts at
    # each level, so the thin metals only carry it sideways over one finger pitch.
    vss_bus = db.Box(bus_left, vss_top - OUTER_BUS_HEIGHT, bus_right, vss_top)
    mid_bus = db.Box(bus_left, mid_bottom, bus_right, mid_top)
    drain_bus = db.Box(bus_left, drain_bottom, bus_right, drain_bottom + OUTER_BUS_HEIGHT)
    stack(top, vss_bus, (METAL3, METAL4, METAL5, TOPMETAL1), (VIA3, VIA4, TOPVIA1))
    stack(top, mid_bus, (METAL3, METAL4), (VIA3,))
    stack(top, drain_bus, (METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2), (VIA3, VIA4, TOPVIA1, TOPVIA2))

    # SOURCES AND DRAINS
    draw_stripes(top, lower_geometry, 0, vss_bus, mid_bus)
    draw_stripes(top, upper_geometry, upper_y, mid_bus, drain_bus)

    # GATES
    lower_gate = draw_gate_tap(top, lower_geometry, 0, side=-1)
    upper_gate = draw_gate_tap(top, upper_geometry, upper_y, side=+1)

    # GUARD RING
    content = db.Box(vss_bus)
    for box in (drain_bus, lower_gate, upper_gate, lower_outline, upper_outline.moved(0, upper_y)):
        content += box
    ring_inner = content.enlarged(RING_GAP, RING_GAP)
    ring = ring_inner.enlarged(RING_WIDTH, RING_WIDTH)
    draw_guard_ring(top, ring_inner, vss_bus)

    # PORTS
    vss_exit = db.Box(bus_left, ring.bottom - EXIT_LENGTH, bus_right, vss_bus.top)
    paint(top, TOPMETAL1, vss_exit)
    drain_exit = db.Box(bus_left, drain_bus.bottom, bus_right, ring.top + EXIT_LENGTH)
    paint(top, TOPMETAL2, drain_exit)
    half_exit = GATE_EXIT_WIDTH // 2
    lower_gate_y = lower_gate.center().y
    upper_gate_y = upper_gate.center().y
    lower_exit = db.Box(ring.left - EXIT_LENGTH, lower_gate_y - half_exit, lower_gate.right, lower_gate_y + half_exit)
    upper_exit = db.Box(upper_gate.left, upper_gate_y - half_exit, ring.right + EXIT_LENGTH, upper_gate_y + half_exit)
    paint(top, METAL3, lower_exit)
    paint(top, METAL3, upper_exit)

    label(top, METAL3, "gate_lower", db.Point(lower_exit.left + GATE_EXIT_WIDTH // 2, lower_exit.center().y))
    label(top, METAL3, "gate_upper", db.Point(upper_exit.right - GATE_EXIT_WIDTH // 2, upper_exit.center().y))
    label(top, METAL3, "mid", mid_bus.center())
    label(top, TOPMETAL2, "drain", db.Point(drain_exit.center().x, drain_exit.top - EXIT_LENGTH // 2))
    label(top, TOPMETAL1, "vss", db.Point(vss_exit.center().x, vss_exit.bottom + EXIT_LENGTH // 2))
    return layout, top


def write(design_path, out_path, work_dir=MAGIC_DIR):
    data = design.load(design_path)
    layout, top = build(data, work_dir)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_path))
    return top.dbbox()


def draw(design_path, out_path):
    start = time.monotonic()

    def draw_cell():
        size = write(design_path, out_path)
        return (f"{out_path}: {TOP} from Magic's {DEVICE} generator, {size.width():.2f} x {size.height():.2f} um, "
                f"{time.monotonic() - start:.1f} s")

    return cli.report("phoutphase layout", (design.DesignError, magic.MagicError, LayoutError), draw_cell)
