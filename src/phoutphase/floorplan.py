import json
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import corners, design, spiral
from .layout.spiral import STUB_UM

# SPIRAL FOOTPRINT, from inductors_code.py of the kit's PCell library
# The IND, PWell block and nofill octagon is drawn 2 x 30 um wider than the turn after the outer one less
# 2 s, so it reaches 30.01 um beyond the outer turn. The pins stop 1 um below it.
KEEPOUT_UM = spiral.LEAD_UM + spiral.STEP_UM
PIN_UM = 1.0

# MIM PLATES
PCELL_RULES = Path("libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json")
MIM_EDGE_RULE = "Mim_c"       # Metal5 bottom plate beyond the MIM, as cmim_code.py draws it

# cap_cmim tables of the design file and how many the cell holds of each
CAPACITORS = {
    "upper_gate.cap": 2,
    "tank.bypass": 2,
    "unilateral.cap": 2,
    "combiner.lag": 1,
    "combiner.block": 1,
    "trap.cap": 2,
    "input.cap": 2,
    "bias.cap": 1,
    "vdd.cap": 1,
}

# spirals of the cell: name, inductance key of the design file
SPIRALS = (
    ("ld_lead", "tank.lead.l_nh"),
    ("ld_lag", "tank.lag.l_nh"),
    ("lu_lead", "unilateral.l_nh"),
    ("lu_lag", "unilateral.l_nh"),
    ("lt_lead", "trap.l_nh"),
    ("lt_lag", "trap.l_nh"),
    ("lc", "combiner.lead.l_nh"),
)

STACKS = 2
ROUTING_SHARE = 1 / 3
LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "pa_cell.limits.toml"
AREA_ROW = "area"


class FloorplanError(ValueError):
    pass


# KIT AND LIMITS
def mim_edge_um(root=None):
    path = (Path(root) if root else corners.kit_root()) / PCELL_RULES
    try:
        rules = json.loads(path.read_text())
    except OSError as error:
        raise FloorplanError(f"can't read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise FloorplanError(f"{path} is not valid JSON: {error}") from None
    value = rules.get("techParams", {}).get(MIM_EDGE_RULE) if isinstance(rules, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0:
        raise FloorplanError(f"{path} gives no number {MIM_EDGE_RULE} in techParams")
    return float(value)


def area_limit_um2(path=LIMITS):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise FloorplanError(f"can't read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise FloorplanError(f"{path} is not valid TOML: {error}") from None
    rows = [row for row in data.get("spec", []) if isinstance(row, dict) and row.get("name") == AREA_ROW]
    if len(rows) != 1:
        raise FloorplanError(f"{path} holds {len(rows)} rows named {AREA_ROW}, not one")
    row = rows[0]
    if row.get("unit") != "um2" or isinstance(row.get("max"), bool) or not isinstance(row.get("max"), (int, float)):
        raise FloorplanError(f"{path}: row {AREA_ROW} gives no max in um2")
    return float(row["max"])


def stack_outline_um(gds_path, cell="pa_core"):
    """(width, height) of a cell's bounding box in a GDS file."""
    import klayout.db as db

    path = Path(gds_path)
    if not path.is_file():
        raise FloorplanError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise FloorplanError(f"can't read {path}: {error}") from None
    found = layout.cell(cell)
    if found is None or found.bbox().empty():
        raise FloorplanError(f"{path} has no drawn cell {cell}")
    box = found.bbox()
    return box.width() * layout.dbu, box.height() * layout.dbu


# FOOTPRINTS
def spiral_footprint_um(geometry):
    """(width, height) of a spiral cell: the keep-out octagon's bounding box and the pins below it."""
    side = geometry.outer_um + 2 * KEEPOUT_UM
    return side, side + PIN_UM + STUB_UM


def capacitor_area_um2(width_um, length_um, plates, edge_um):
    return plates * (width_um + 2 * edge_um) * (length_um + 2 * edge_um)


# PARTS
@dataclass(frozen=True)
class Capacitor:
    name: str
    width_um: float
    length_um: float
    plates: int               # m of the table
    count: int                # instances in the cell


@dataclass(frozen=True)
class Parts:
    spirals: tuple            # (name, spiral.Geometry), in placement order along x
    capacitors: tuple         # Capacitor
    stack_um: tuple           # (width, height) of one pa_core


@dataclass(frozen=True)
class Area:
    parts: tuple              # (name, um2)
    total_um2: float
    limit_um2: float

    @property
    def over_limit(self):
        return self.total_um2 > self.limit_um2


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise FloorplanError(f"{name} must be a positive number, not {value!r}")
    return float(value)


def spiral_row(spirals, kit, limit=spiral.MAX_COUPLING):
    """Area of the spirals in one row along x, with the coupling gaps between neighbours, and the pitches."""
    area, pitches = 0.0, []
    for name, geometry in spirals:
        if not isinstance(geometry, spiral.Geometry):
            raise FloorplanError(f"spiral {name} must be a Geometry, not {geometry!r}")
        width, height = spiral_footprint_um(geometry)
        area += width * height
    for (_, left), (_, right) in zip(spirals, spirals[1:]):
        abutted = (spiral_footprint_um(left)[0] + spiral_footprint_um(right)[0]) / 2

        # Coupling is solved only where abutted keep-outs leave |k| at the limit or above.
        if abs(spiral.coupling_factor(left, right, abutted, kit)) < limit:
            pitch = abutted
        else:
            pitch = max(abutted, spiral.least_spacing_um(left, right, limit, kit))
        pitches.append(pitch)
        height = max(spiral_footprint_um(left)[1], spiral_footprint_um(right)[1])
        area += (pitch - abutted) * height
    return area, pitches


def cell_area(parts, kit=None, edge_um=None, limit_um2=None):
    """Estimated area of the PA cell (um2) with its parts, flagged against the area row of the limits."""
    if not isinstance(parts, Parts):
        raise FloorplanError(f"the parts must be a Parts, not {parts!r}")
    kit = kit or spiral.kit_values()
    edge = mim_edge_um() if edge_um is None else edge_um
    limit = area_limit_um2() if limit_um2 is None else _positive(limit_um2, "limit_um2")
    if len(parts.spirals) != len(SPIRALS):
        raise FloorplanError(f"the cell holds {len(SPIRALS)} spirals, not {len(parts.spirals)}")

    rows = []
    spirals_um2, _ = spiral_row(tuple(parts.spirals), kit)
    rows.append(("spirals", spirals_um2))

    capacitors = 0.0
    for capacitor in parts.capacitors:
        plates = capacitor.plates
        if isinstance(plates, bool) or not isinstance(plates, int) or plates < 1:
            raise FloorplanError(f"{capacitor.name}: m must be a whole number of at least 1, not {plates!r}")
        capacitors += capacitor.count * capacitor_area_um2(
            _positive(capacitor.width_um, f"{capacitor.name} width"),
            _positive(capacitor.length_um, f"{capacitor.name} length"), plates, edge)
    rows.append(("capacitors", capacitors))

    if len(parts.stack_um) != 2:
        raise FloorplanError(f"a stack outline is (width, height), not {parts.stack_um!r}")
    width, height = (_positive(value, "stack outline") for value in parts.stack_um)
    rows.append(("stacks", STACKS * width * height))

    placed = sum(value for _, value in rows)
    rows.append(("routing", ROUTING_SHARE * placed))
    return Area(parts=tuple(rows), total_um2=placed * (1 + ROUTING_SHARE), limit_um2=limit)


# FROM THE DESIGN FILE
def _capacitor_tables(data, prefix=""):
    for key, value in data.items():
        if isinstance(value, dict):
            if "c_pf" in value:
                yield f"{prefix}{key}"
            yield from _capacitor_tables(value, f"{prefix}{key}.")


def capacitors_from_design(data):
    found = []
    for dotted in _capacitor_tables(data):
        if dotted not in CAPACITORS:
            raise FloorplanError(f"capacitor table [{dotted}] has no count in the floorplan")
    for dotted, count in CAPACITORS.items():
        found.append(Capacitor(dotted, design.get(data, f"{dotted}.w_um"), design.get(data, f"{dotted}.l_um"),
                               design.get(data, f"{dotted}.m"), count))
    return tuple(found)


def spirals_from_design(data, kit):
    """Each spiral of the cell as its design file table draws it, rated by the spiral model."""
    made, found = {}, []
    for name, key in SPIRALS:
        table = key.rsplit(".", 1)[0]
        if table not in made:
            keys = ("width_um", "space_um", "diameter_um", "turns")
            geometry = spiral.Geometry(*(design.get(data, f"{table}.{part}") for part in keys))
            made[table] = spiral.rate(geometry, kit)
        found.append((name, made[table]))
    return tuple(found)


def sized_area(synthesized, data, stack_um, limit_um2):
    """The cell's area from the sizing's spirals, by design file table, and the capacitors of its design file."""
    tables = {name: key.rsplit(".", 1)[0] for name, key in SPIRALS}
    missing = sorted({table for table in tables.values() if table not in synthesized})
    if missing:
        raise FloorplanError(f"no spiral for {', '.join(missing)}")
    parts = Parts(spirals=tuple((name, synthesized[tables[name]].geometry) for name, _ in SPIRALS),
                  capacitors=capacitors_from_design(data), stack_um=stack_um)
    return cell_area(parts, limit_um2=limit_um2)


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 2:
        print("usage: python -m phoutphase.floorplan DESIGN PA_CORE_GDS", file=sys.stderr)
        return 2
    try:
        kit = spiral.kit_values()
        data = design.load(arguments[0])
        sized = spirals_from_design(data, kit)
        parts = Parts(spirals=tuple((name, result.geometry) for name, result in sized),
                      capacitors=capacitors_from_design(data), stack_um=stack_outline_um(arguments[1]))
        area = cell_area(parts, kit)
        _, pitches = spiral_row(parts.spirals, kit)
    except (FloorplanError, spiral.SpiralError, design.DesignError, corners.CornerError) as error:
        print(f"phoutphase floorplan: {error}", file=sys.stderr)
        return 1

    print("spiral  L_nH  w_um  s_um  d_um  turns  outer_um  Q_f0  footprint_um")
    for name, result in sized:
        g = result.geometry
        width, height = spiral_footprint_um(g)
        print(f"{name}  {result.l_h * 1e9:.4f}  {g.width_um:g}  {g.space_um:g}  {g.diameter_um:g}  {g.turns}  "
              f"{g.outer_um:.2f}  {result.q_f0:.2f}  {width:.2f} x {height:.2f}")
    print("pitches_um  " + "  ".join(f"{pitch:.3f}" for pitch in pitches))
    print(f"stack_um  {parts.stack_um[0]:g} x {parts.stack_um[1]:g}")
    for name, value in area.parts:
        print(f"{name}  {value:.0f} um2")
    verdict = "over" if area.over_limit else "within"
    print(f"total  {area.total_um2:.0f} um2, {verdict} the area row of {area.limit_um2:.0f} um2")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
