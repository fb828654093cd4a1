from dataclasses import dataclass, field

import klayout.db as db

from .gds import read_cell
from .layers import ACTIV, DRAWING, GATPOLY, IND, MIM, NWELL, PIN, PSD, RESISTOR, STACK, TEXT

LABEL_DATATYPES = (PIN, TEXT)

# A contacted tap is one Cont (Cnt.a, 0.16 um) plus the Activ enclosure of Cont
# (Cnt.c, 0.07 um) on both sides. Act.a (0.15 um) only holds for uncontacted Activ.
MIN_RING_WIDTH = 0.30  # um
STACK_DISTANCE = 2.0  # um, active-to-active gap that still joins two devices into one stack
SUPPLY = "vss"

NO_RING = "no closed guard ring around stack at"
NARROW = f"guard ring narrower than {MIN_RING_WIDTH:.2f} um at"
NOT_TIED = f"guard ring not tied to {SUPPLY} at"


class GuardError(Exception):
    """The check cannot run on its input."""


@dataclass(eq=False)
class Ring:
    polygon: db.Polygon
    holes: list
    least_width: float | None = None  # um
    narrow_at: str | None = None
    tied: bool = False

    @property
    def good(self):
        return self.narrow_at is None and self.tied


@dataclass
class Result:
    stacks: int = 0
    rings: list = field(default_factory=list)
    failures: list = field(default_factory=list)


def where(box, dbu):
    center = box.center()
    return f"({center.x * dbu:.3f}, {center.y * dbu:.3f})"


# GDS INPUT
def load(path, cell_name):
    return read_cell(path, cell_name, GuardError, missing="GDS not found: {path}",
                     unreadable="cannot read GDS {path}: {reason}", no_cell="no cell {cell} in {path}",
                     stream_only=True)


def shapes(layout, cell, layer, datatype=DRAWING):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def supply_labels(layout, cell, layer):
    labels = db.Texts()
    for datatype in LABEL_DATATYPES:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            if shape.text_string.lower() == SUPPLY:
                labels.insert(shape.text)
    return labels


def conductors(layout, cell):
    layers = []
    for name, (layer, _) in STACK:
        region = shapes(layout, cell, layer) - shapes(layout, cell, layer, RESISTOR)
        if name.startswith("TopMetal"):
            region -= shapes(layout, cell, *IND)
        if name == "TopVia1":
            # TopVia1 over MIM lands on the capacitor's top plate, not on Metal5
            region -= shapes(layout, cell, *MIM)
        labels = supply_labels(layout, cell, layer) if "Metal" in name else db.Texts()
        layers.append((region.merged(), labels))
    return layers


# DEVICES AND TAPS
def find_stacks(activ, gatpoly, taps, nwell, dbu):
    gates = (gatpoly & activ) - nwell
    actives = ((activ - nwell) - taps).merged().interacting(gates)
    halo = actives.sized(round(STACK_DISTANCE / 2 / dbu)).merged()
    stacks = []
    for polygon in halo.each():
        members = actives.interacting(db.Region(polygon))
        stacks.append(members + gatpoly.interacting(members))
    stacks.sort(key=lambda stack: (stack.bbox().left, stack.bbox().bottom))
    return stacks


def find_rings(taps):
    rings = []
    for polygon in taps.each():
        holes = [db.Region(db.Polygon(list(polygon.each_point_hole(i)))) for i in range(polygon.holes())]
        if holes:
            rings.append(Ring(polygon, holes))
    return rings


def encloses(ring, stack):
    box = stack.bbox()
    for hole in ring.holes:
        if hole.bbox().contains(box.p1) and hole.bbox().contains(box.p2) and (stack - hole).is_empty():
            return True
    return False


# RING WIDTH
def measure_width(ring, dbu):
    region = db.Region(ring.polygon)
    box = ring.polygon.bbox()
    pairs = list(region.width_check(box.width() + box.height()).each())
    ring.least_width = min(pair.distance() for pair in pairs) * dbu
    narrow = list(region.width_check(round(MIN_RING_WIDTH / dbu)).each())
    if narrow:
        worst = min(narrow, key=lambda pair: (pair.distance(), pair.bbox().left, pair.bbox().bottom))
        ring.narrow_at = where(worst.bbox(), dbu)


# SUPPLY TIE
def is_tied(ring, layers):
    # Flood outwards from the ring through overlapping shapes, one layer at a time,
    # until no layer picks up a new polygon.
    reached = [db.Region() for _ in layers]
    seed = db.Region(ring.polygon)
    grown = True
    while grown:
        grown = False
        for i, (layer, labels) in enumerate(layers):
            neighbours = seed.dup() if i == 0 else reached[i - 1].dup()
            if i + 1 < len(layers):
                neighbours += reached[i + 1]
            found = layer.overlapping(neighbours)
            if found.count() > reached[i].count():
                reached[i] = found
                grown = True
                if not labels.is_empty() and not found.interacting(labels).is_empty():
                    return True
    return False


# CHECK
def check(path, cell_name):
    layout, cell = load(path, cell_name)
    dbu = layout.dbu

    activ = shapes(layout, cell, *ACTIV)
    gatpoly = shapes(layout, cell, *GATPOLY)
    nwell = shapes(layout, cell, *NWELL)
    taps = (((activ & shapes(layout, cell, *PSD)) - nwell) - gatpoly).merged()

    stacks = find_stacks(activ, gatpoly, taps, nwell, dbu)
    if not stacks:
        raise GuardError(f"no transistor in {cell_name}")
    rings = find_rings(taps)
    conductor_layers = None

    result = Result(stacks=len(stacks))
    for stack in stacks:
        around = [ring for ring in rings if encloses(ring, stack)]
        if not around:
            result.failures.append(f"{NO_RING} {where(stack.bbox(), dbu)}")
            continue
        around.sort(key=lambda ring: ring.polygon.area())
        for ring in around:
            if ring.least_width is None:
                measure_width(ring, dbu)
                if conductor_layers is None:
                    conductor_layers = conductors(layout, cell)
                ring.tied = is_tied(ring, conductor_layers)
        good = [ring for ring in around if ring.good]
        if good:
            if good[0] not in result.rings:
                result.rings.append(good[0])
            continue
        for ring in around:
            problems = []
            if ring.narrow_at:
                problems.append(f"{NARROW} {ring.narrow_at}")
            if not ring.tied:
                problems.append(f"{NOT_TIED} {where(ring.polygon.bbox(), dbu)}")
            result.failures += [problem for problem in problems if problem not in result.failures]
    return result


HELP = "check that each transistor stack lies inside a closed substrate-tap ring tied to vss"


def add_arguments(parser):
    parser.add_argument("gds", help="the layout")
    parser.add_argument("cell", help="its top cell")


def run(args):
    try:
        result = check(args.gds, args.cell)
    except GuardError as error:
        print(f"guard ring: FAIL, {error}")
        return 1

    if result.failures:
        for failure in result.failures:
            print(f"guard ring: FAIL, {failure}")
        return 1
    least = min(ring.least_width for ring in result.rings)
    found = f"stacks {result.stacks}, rings {len(result.rings)}, least ring width {least:.3f} um"
    print(f"guard ring: pass, {found}")
    return 0
