import math
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import jinja2
import numpy as np
from scipy.optimize import brentq
from spicelib import RawRead

from . import corners, simulate

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
TAN8 = math.tan(math.pi / 8)

# KIT PCELL inductor2
PCELL_GRID_UM = 0.005         # drc_rules grid of the PCell library
STEP_UM = 0.01                # the PCell's own step: turn pitch, via offsets
LEAD_UM = 30.0                # leads run this far below the outer turn
MIN_WIDTH_UM = 2.0            # Wmin
# The PCell draws any width, but the kit's full DRC deck (Slt.c.TM2) wants slits in TopMetal2 wider than
# 30 um, which the PCell does not draw. 29.99 um passed that deck and 30 um failed it (doc/spiral.md).
MAX_WIDTH_UM = 29.99
WIDTH_STEP_UM = 2 * PCELL_GRID_UM
MIN_SPACE_UM = 2.1            # Smin
MIN_TURNS = 1                 # minNr_t
VIA_UM = 0.9                  # TopVia2 cut
VIA_PITCH_UM = 1.96

# KIT FILES
ITF = Path("libs.tech/parasitics/itf/sg13g2_typ.itf")
STACK = Path("libs.tech/klayout/tech/d25/sg13g2_beol.lyd25")

# SG13G2 Process Specification, 2.13 Resistances, Line Width Deltas, Temperature Coefficients
TC_TOPMETAL2 = 3800e-6        # TC1RSTM2, 1/K
TC_TOPMETAL1 = 3700e-6        # TC1RSTM1, 1/K
SUBSTRATE_OHM_CM = 50.0       # RSBLK
NOMINAL_C = 27.0              # the specification's reference temperature

EPS_SILICON = 11.9            # not a kit value

# SPICE MODEL
ROOT = Path(__file__).resolve().parents[2]
LIBRARY = ROOT / "models" / "spiral.lib"

# MODEL
FIT_LOW_HZ = 2.5e9            # Lu-Cu resonance
FIT_HIGH_HZ = 10e9            # f0
MAX_OUTER_UM = 150.0
TEMPERATURES_C = (-40.0, 27.0, 125.0)

# COUPLING
MAX_COUPLING = 0.02
PLACEMENT_GRID_UM = 0.005
SPACING_XTOL_UM = 1e-4
BRACKET_DOUBLINGS = 12

# SYNTHESIS
SYNTHESIS_WIDTHS_UM = tuple(2.0 + 0.5 * step for step in range(21))      # 2 to 12 um
SYNTHESIS_SPACES_UM = (2.1, 2.5, 3.0, 4.0)
SYNTHESIS_TURNS = (1, 2, 3, 4, 5)
SYNTHESIS_TEMP_C = 27.0
DIAMETER_STEP_UM = 2 * PCELL_GRID_UM


class SpiralError(ValueError):
    pass


# KIT VALUES
@dataclass(frozen=True)
class Kit:
    tm2_sheet_ohm: float
    tm2_thickness_um: float
    tm1_sheet_ohm: float
    tm1_thickness_um: float
    via_ohm: float                    # one TopVia2 cut
    tm2_substrate_f_per_um2: float
    tm1_substrate_f_per_um2: float
    underpass_f_per_um2: float        # TopMetal1 under TopMetal2
    tm2_height_um: float              # centre of the trace above the substrate
    tm1_height_um: float


def _itf_fields(text, path):
    layers = []
    for line in text.splitlines():
        match = re.match(r"\s*(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^}]*)\}", line)
        if not match:
            continue
        fields = {}
        for key, value in re.findall(r"(\w+)\s*=\s*([^\s}]+)", match.group(3)):
            try:
                fields[key.upper()] = float(value)
            except ValueError:
                fields[key.upper()] = value
        layers.append((match.group(1), match.group(2), fields))
    if not layers:
        raise SpiralError(f"{path} holds no ITF layers")
    return layers


def _field(layers, kind, name, key, path):
    for found_kind, found_name, fields in layers:
        if found_kind == kind and found_name == name:
            if not isinstance(fields.get(key), float):
                raise SpiralError(f"{path}: {kind} {name} gives no number {key}")
            return fields[key]
    raise SpiralError(f"{path} has no {kind} {name}")


def _stack_below(layers, conductor, path):
    """(thickness_um, permittivity) of the dielectrics from conductor down to the device level (Activ)."""
    names = [name for kind, name, _ in layers if kind == "CONDUCTOR"]
    for needed in (conductor, "Activ"):
        if needed not in names:
            raise SpiralError(f"{path} has no CONDUCTOR {needed}")
    below, inside = [], False
    for kind, name, fields in layers:
        if kind == "CONDUCTOR" and name == conductor:
            inside = True
            continue
        if kind == "CONDUCTOR" and name == "Activ":
            break
        if inside and kind == "DIELECTRIC":
            if not isinstance(fields.get("THICKNESS"), float) or not isinstance(fields.get("ER"), float):
                raise SpiralError(f"{path}: DIELECTRIC {name} lacks THICKNESS or ER")
            below.append((fields["THICKNESS"], fields["ER"]))
    return below


def _area_capacitance(stack):
    return EPS0 / sum(thickness * 1e-6 / permittivity for thickness, permittivity in stack) * 1e-12


def _z_range(text, name, path):
    match = re.search(rf'z\(\s*\w+\s*,\s*name:\s*"{name}"\s*,\s*zstart:\s*([\d.]+)\s*,\s*height:\s*([\d.]+)', text)
    if not match:
        raise SpiralError(f"{path} gives no z range for {name}")
    return float(match.group(1)), float(match.group(2))


def kit_values(root=None):
    root = Path(root) if root else corners.kit_root()
    path = root / ITF
    try:
        layers = _itf_fields(path.read_text(), path)
    except OSError as error:
        raise SpiralError(f"can't read {path}: {error.strerror}") from None
    tm2 = [_field(layers, "CONDUCTOR", "TopMetal2", key, path) for key in ("RPSQ", "THICKNESS")]
    tm1 = [_field(layers, "CONDUCTOR", "TopMetal1", key, path) for key in ("RPSQ", "THICKNESS")]
    via = _field(layers, "VIA", "TopVia2", "RPV", path)

    # TopMetal1 sits at the bottom of oxTopMetal1, so the gap up to TopMetal2 is the rest of that layer
    gap = _field(layers, "DIELECTRIC", "oxTopMetal1", "THICKNESS", path) - tm1[1]
    gap_permittivity = _field(layers, "DIELECTRIC", "oxTopMetal1", "ER", path)
    if gap <= 0:
        raise SpiralError(f"{path}: oxTopMetal1 is no thicker than TopMetal1")

    stack_path = root / STACK
    try:
        stack_text = stack_path.read_text()
    except OSError as error:
        raise SpiralError(f"can't read {stack_path}: {error.strerror}") from None
    heights = {}
    for name in ("TopMetal2", "TopMetal1"):
        start, height = _z_range(stack_text, name, stack_path)
        heights[name] = start + height / 2

    return Kit(tm2_sheet_ohm=tm2[0], tm2_thickness_um=tm2[1], tm1_sheet_ohm=tm1[0], tm1_thickness_um=tm1[1],
               via_ohm=via,
               tm2_substrate_f_per_um2=_area_capacitance(_stack_below(layers, "TopMetal2", path)),
               tm1_substrate_f_per_um2=_area_capacitance(_stack_below(layers, "TopMetal1", path)),
               underpass_f_per_um2=EPS0 * gap_permittivity / (gap * 1e-6) * 1e-12,
               tm2_height_um=heights["TopMetal2"], tm1_height_um=heights["TopMetal1"])


# GEOMETRY
def grid_fix(value_um):
    # The PCell library's GridFix: truncation onto its grid after a small nudge.
    return round(math.trunc(value_um / PCELL_GRID_UM + 0.001) * PCELL_GRID_UM, 6)


def min_diameter_um(width_um, space_um, turns):
    """inductor_minD of the kit's PCell library, below which the PCell quietly draws a larger d."""
    w, s, step = width_um, space_um, STEP_UM
    if turns == 1:
        value = grid_fix((s + w + w) * (1 + math.sqrt(2)) / 2 + step * 2) * 2
    elif turns == 2:
        value = grid_fix((grid_fix(w / math.sqrt(2) + s / 2) + grid_fix(s * 0.4143) + 0.02 + w)
                         * 2 * (1 + math.sqrt(2)) + 0.01)
    else:
        value = grid_fix(((grid_fix(w / math.sqrt(2) + s / 2) + grid_fix(s * 0.4143)) * 2 + 2 * s + 4 * w)
                         * (1 + math.sqrt(2)))
    return round(value, 6)


def _on_grid(value, step):
    return abs(value / step - round(value / step)) < 1e-6


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpiralError(f"{name} must be a finite number, not {value!r}")
    return float(value)


@dataclass(frozen=True)
class Geometry:
    width_um: float
    space_um: float
    diameter_um: float        # inner, across the flats of the octagon
    turns: int

    def __post_init__(self):
        for name in ("width_um", "space_um", "diameter_um"):
            object.__setattr__(self, name, _number(getattr(self, name), name))
        turns = self.turns
        if isinstance(turns, bool) or not isinstance(turns, (int, float)) or turns != int(turns):
            raise SpiralError(f"turns must be a whole number, not {turns!r}")
        object.__setattr__(self, "turns", int(turns))
        if self.turns < MIN_TURNS:
            raise SpiralError(f"turns = {self.turns} is below the PCell's minimum of {MIN_TURNS}")
        if self.width_um < MIN_WIDTH_UM:
            raise SpiralError(f"w = {self.width_um:g} um is below the PCell's Wmin of {MIN_WIDTH_UM:g} um")
        if self.width_um > MAX_WIDTH_UM + 1e-9:
            raise SpiralError(f"w = {self.width_um:g} um is above {MAX_WIDTH_UM:g} um, the widest TopMetal2 trace "
                              f"that passes the kit's DRC without slits")
        if self.space_um < MIN_SPACE_UM - 1e-9:
            raise SpiralError(f"s = {self.space_um:g} um is below the PCell's Smin of {MIN_SPACE_UM:g} um")

        # The PCell snaps w and d to 10 nm and s to 5 nm without a word, so an off-grid value is refused.
        for name, step in (("width_um", 2 * PCELL_GRID_UM), ("diameter_um", 2 * PCELL_GRID_UM),
                           ("space_um", PCELL_GRID_UM)):
            if not _on_grid(getattr(self, name), step):
                raise SpiralError(f"{name} = {getattr(self, name):g} is off the PCell's {step * 1000:g} nm grid")
        least = min_diameter_um(self.width_um, self.space_um, self.turns)
        if self.diameter_um < least - 1e-9:
            raise SpiralError(f"d = {self.diameter_um:g} um is below {least:g} um, the least the PCell draws "
                              f"for w = {self.width_um:g}, s = {self.space_um:g} and {self.turns} turns")

    @property
    def pitch_um(self):
        return self.width_um + self.space_um + STEP_UM

    @property
    def outer_um(self):
        return self.diameter_um + 2 * (self.turns - 1) * self.pitch_um + 2 * self.width_um

    @property
    def parameters(self):
        return (f"w={self.width_um:.10g}u s={self.space_um:.10g}u d={self.diameter_um:.10g}u "
                f"nr_r={self.turns}")


def from_design(table):
    """A Geometry from a [spiral_*] table of the design file."""
    if not isinstance(table, dict):
        raise SpiralError("a spiral table must be a table")
    missing = [key for key in ("width_um", "space_um", "diameter_um", "turns") if key not in table]
    if missing:
        raise SpiralError(f"the spiral table has no {', '.join(missing)}")
    return Geometry(table["width_um"], table["space_um"], table["diameter_um"], table["turns"])


def check_footprint(geometry, limit_um=MAX_OUTER_UM):
    if geometry.outer_um > limit_um + 1e-9:
        raise SpiralError(f"outer size {geometry.outer_um:.3f} um exceeds {limit_um:g} um")
    return geometry


# DRAWN PATH
@dataclass(frozen=True)
class Segment:
    start: tuple              # (x, y) um
    end: tuple
    layer: str                # TopMetal2 or TopMetal1

    @property
    def length_um(self):
        return math.dist(self.start, self.end)


def _layout_numbers(g):
    w, s = g.width_um, g.space_um
    x_cross = grid_fix(w / math.sqrt(2) + s / 2)
    via_cross = grid_fix(s * 0.4143) + STEP_UM
    x_via = x_cross + via_cross + STEP_UM
    if g.turns <= 2:
        x_lead = (w + s) / 2
    else:
        x_lead = x_via + s + 1.5 * w
    return x_via, x_lead


def via_count(width_um):
    """Cuts along one side of a TopVia2 array, as the PCell counts them."""
    # The PCell rounds (w + 0.06) / 1.96 - 0.5, which differs from this floor only where the ratio is whole.
    return max(1, math.floor((width_um + 0.06) / VIA_PITCH_UM))


def drawn_path(geometry):
    """Centre line of the PCell's conductor from pin LA to pin LB, as segments in the order of the current.

    The octagons are taken exactly and the PCell's GridFix of each octagon side (at most 10 nm) is left out.
    """
    g = geometry
    w, s, n = g.width_um, g.space_um, g.turns
    x_via, x_lead = _layout_numbers(g)
    bottom0 = n * w + (n - 1) * s + LEAD_UM - w
    turns = []
    for index in range(n):
        lower = bottom0 - index * (w + s)
        inner = g.diameter_um + 2 * index * (s + w + STEP_UM)
        yb = lower + w / 2
        yt = lower + w + inner + w / 2
        half = (inner + w) / 2
        turns.append(dict(yb=yb, yt=yt, yc=(yb + yt) / 2, h=half, a=half * TAN8))

    lines = []

    def polyline(points, layer):
        lines.append((points, layer))

    def left_up(index, x_bottom, x_top):
        t = turns[index]
        polyline([(-x_bottom, t["yb"]), (-t["a"], t["yb"]), (-t["h"], t["yc"] - t["a"]),
                  (-t["h"], t["yc"] + t["a"]), (-t["a"], t["yt"]), (-x_top, t["yt"])], "TopMetal2")

    def right_down(index, x_top, x_bottom):
        t = turns[index]
        polyline([(x_top, t["yt"]), (t["a"], t["yt"]), (t["h"], t["yc"] + t["a"]),
                  (t["h"], t["yc"] - t["a"]), (t["a"], t["yb"]), (x_bottom, t["yb"])], "TopMetal2")

    def crossing(y_from, y_to, x_from, x_to, layer):
        pitch = abs(y_to - y_from)
        sign = 1 if x_to > x_from else -1
        polyline([(x_from, y_from), (-sign * pitch / 2, y_from), (sign * pitch / 2, y_to), (x_to, y_to)], layer)

    lead_layer = "TopMetal1" if n > 1 else "TopMetal2"
    x_landing = x_via + w / 2
    polyline([(-x_lead, 0.0), (-x_lead, turns[0]["yb"])], lead_layer)

    # OUTWARD, top crossings on TopMetal2 and bottom ones on TopMetal1
    outer = n - 1
    for index in range(n):
        if index % 2 == 0:
            start = x_lead if index == 0 else x_landing
            if index == outer:
                left_up(index, start, 0.0)
                break
            left_up(index, start, x_via)
            crossing(turns[index]["yt"], turns[index + 1]["yt"], -x_via, x_via, "TopMetal2")
        else:
            if index == outer:
                right_down(index, x_via, 0.0)
                break
            right_down(index, x_via, x_landing)
            crossing(turns[index]["yb"], turns[index + 1]["yb"], x_landing, -x_landing, "TopMetal1")

    # OUTER TURN, the other half
    if outer % 2 == 0:
        right_down(outer, 0.0, x_lead if outer == 0 else x_via)
        if outer > 0:
            crossing(turns[outer]["yb"], turns[outer - 1]["yb"], x_via, -x_via, "TopMetal2")
    else:
        left_up(outer, 0.0, x_landing)
        crossing(turns[outer]["yt"], turns[outer - 1]["yt"], -x_landing, x_landing, "TopMetal1")

    # INWARD
    for index in range(outer - 1, -1, -1):
        if index % 2 == 1:
            left_up(index, x_via, x_landing)
            crossing(turns[index]["yt"], turns[index - 1]["yt"], -x_landing, x_landing, "TopMetal1")
        else:
            right_down(index, x_landing, x_lead if index == 0 else x_via)
            if index > 0:
                crossing(turns[index]["yb"], turns[index - 1]["yb"], x_via, -x_via, "TopMetal2")
    polyline([(x_lead, turns[0]["yb"]), (x_lead, 0.0)], lead_layer)

    # Straight runs that the construction splits (a bar across the centre) are joined again
    segments = []
    for points, layer in lines:
        for start, end in zip(points, points[1:]):
            if math.dist(start, end) < 1e-9:
                continue
            if segments and segments[-1].layer == layer and segments[-1].end == start:
                last = segments[-1]
                (ax, ay), (bx, by) = np.subtract(last.end, last.start), np.subtract(end, start)
                if abs(ax * by - ay * bx) < 1e-9 * last.length_um * math.dist(start, end):
                    segments[-1] = Segment(last.start, end, layer)
                    continue
            segments.append(Segment(start, end, layer))
    return segments


# LENGTHS, AS THE SPICE MODEL WRITES THEM
@dataclass(frozen=True)
class Lengths:
    topmetal2_um: float
    topmetal1_um: float
    lead_um: float            # each of the two
    lead_pitch_um: float      # centre to centre
    via_arrays: int
    vias_per_array: int
    overlaps: int             # TopMetal1 crossing under TopMetal2, w by w each


def lengths(geometry):
    g = geometry
    w, s, n = g.width_um, g.space_um, g.turns
    x_via, x_lead = _layout_numbers(g)
    top = n // 2
    bottom = n - 1 - top
    top_pitch, bottom_pitch = w + s + 2 * STEP_UM, w + s
    root2 = math.sqrt(2)
    turns = 8 * TAN8 * (n * (g.diameter_um + w) + n * (n - 1) * g.pitch_um)
    ends = 2 * x_lead + (n - 1) * (4 * x_via + w)
    over = (top * (2 * (x_via - top_pitch / 2) + root2 * top_pitch)
            + bottom * (2 * (x_via - bottom_pitch / 2) + root2 * bottom_pitch))
    under = (top * (2 * (x_via + w / 2 - top_pitch / 2) + root2 * top_pitch)
             + bottom * (2 * (x_via + w / 2 - bottom_pitch / 2) + root2 * bottom_pitch))
    lead = LEAD_UM + (n - 1) * (w + s) + w / 2
    tm2 = turns - ends + over + (2 * lead if n == 1 else 0.0)
    tm1 = under + (2 * lead if n > 1 else 0.0)
    arrays = 2 * (n - 1) + (2 if n > 1 else 0)
    return Lengths(topmetal2_um=tm2, topmetal1_um=tm1, lead_um=lead, lead_pitch_um=2 * x_lead,
                   via_arrays=arrays, vias_per_array=via_count(w) ** 2, overlaps=3 * (n - 1))


# INDUCTANCE, CURRENT SHEET
# "Simple Accurate Expressions for Planar Spiral Inductances", Expression Based on Current Sheet
# Approximation, Table II, octagonal
SHEET_OCTAGON = (1.07, 2.29, 0.0, 0.19)


def current_sheet_h(turns, inner_um, outer_um):
    c1, c2, c3, c4 = SHEET_OCTAGON
    average = (outer_um + inner_um) / 2 * 1e-6
    fill = (outer_um - inner_um) / (outer_um + inner_um)
    return MU0 * turns ** 2 * average * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2)


# Grover, "Inductance Calculations", straight bar of rectangular section and two equal parallel filaments
def bar_self_h(length_um, width_um, thickness_um):
    l, section = length_um * 1e-6, (width_um + thickness_um) * 1e-6
    return MU0 / (2 * math.pi) * l * (math.log(2 * l / section) + 0.50049 + section / (3 * l))


def parallel_filaments_h(length_um, distance_um):
    l, d = length_um * 1e-6, distance_um * 1e-6
    return MU0 / (2 * math.pi) * l * (math.log(l / d + math.sqrt(1 + (l / d) ** 2))
                                      - math.sqrt(1 + (d / l) ** 2) + d / l)


def lead_h(geometry, kit):
    """The two leads as a pair of antiparallel bars."""
    size = lengths(geometry)
    thickness = kit.tm1_thickness_um if geometry.turns > 1 else kit.tm2_thickness_um
    return 2 * (bar_self_h(size.lead_um, geometry.width_um, thickness)
                - parallel_filaments_h(size.lead_um, size.lead_pitch_um))


def inductance(width_um, space_um, diameter_um, turns):
    """Current-sheet inductance of the kit's octagonal spiral (H), without its leads."""
    g = Geometry(width_um, space_um, diameter_um, turns)
    return current_sheet_h(g.turns, g.diameter_um, g.outer_um)


def model_inductance_h(geometry, kit):
    return inductance(geometry.width_um, geometry.space_um, geometry.diameter_um, geometry.turns) + \
        lead_h(geometry, kit)


# INDUCTANCE, PARTIAL-INDUCTANCE SUM
QUADRATURE_POINTS = 32
_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(QUADRATURE_POINTS)


def _gmd_um(distance_um, width_um):
    # Geometric mean distance of two equal strips side by side, as the partial-inductance sum takes it
    ratio = distance_um / width_um
    terms = (12, 60, 168, 360, 660)
    return distance_um * math.exp(-sum(1 / (term * ratio ** (2 * (power + 1))) for power, term in enumerate(terms)))


def _parallel_integral(a1, b1, a2, b2, distance):
    def primitive(x):
        return x * math.asinh(x / distance) - math.hypot(x, distance)

    return primitive(b1 - a2) - primitive(a1 - a2) - primitive(b1 - b2) + primitive(a1 - b2)


def _heights(kit):
    return {"TopMetal2": kit.tm2_height_um, "TopMetal1": kit.tm1_height_um}


def _thicknesses(kit):
    return {"TopMetal2": kit.tm2_thickness_um, "TopMetal1": kit.tm1_thickness_um}


def _ends(segments, kit, offset=(0.0, 0.0)):
    heights = _heights(kit)
    start = np.array([(s.start[0] + offset[0], s.start[1] + offset[1], heights[s.layer]) for s in segments])
    end = np.array([(s.end[0] + offset[0], s.end[1] + offset[1], heights[s.layer]) for s in segments])
    return start, end


def mutual_matrix_h(first, second, kit, width_um, offset=(0.0, 0.0), same=False):
    """Partial mutual inductances (H) between the segments of first and second, second moved by offset.

    Parallel pairs take Grover's expression for parallel filaments with the geometric mean distance of
    the strips, pairs meeting at a corner Grover's expression for filaments meeting at a point, and every
    other pair the Neumann integral by Gauss-Legendre quadrature. With same, the diagonal holds each
    segment's self-inductance as a rectangular bar.
    """
    start1, end1 = _ends(first, kit)
    start2, end2 = _ends(second, kit, offset)
    vector1, vector2 = end1 - start1, end2 - start2
    length1 = np.linalg.norm(vector1, axis=1)
    length2 = np.linalg.norm(vector2, axis=1)
    unit1, unit2 = vector1 / length1[:, None], vector2 / length2[:, None]

    # Neumann integral for every pair
    t = (_NODES + 1) / 2
    points1 = start1[:, None, :] + t[None, :, None] * vector1[:, None, :]
    points2 = start2[:, None, :] + t[None, :, None] * vector2[:, None, :]
    weights = _WEIGHTS / 2
    distance = np.linalg.norm(points1[:, None, :, None, :] - points2[None, :, None, :, :], axis=-1)
    integral = np.einsum("i,j,abij->ab", weights, weights, 1 / np.maximum(distance, 1e-9))
    cosine = unit1 @ unit2.T
    matrix = MU0 / (4 * math.pi) * cosine * integral * np.outer(length1, length2) * 1e-6

    # closed forms for parallel and touching pairs
    parallel = np.abs(cosine) > 1 - 1e-9
    touching_any = np.zeros_like(parallel)
    for a in (start1, end1):
        for b in (start2, end2):
            touching_any |= np.linalg.norm(a[:, None, :] - b[None, :, :], axis=-1) < 1e-9
    special = parallel | touching_any
    if same:
        special |= np.eye(len(first), len(second), dtype=bool)

    thickness = _thicknesses(kit)
    for i, j in zip(*np.nonzero(special)):
        if same and i == j:
            matrix[i, j] = bar_self_h(length1[i], width_um, thickness[first[i].layer])
            continue
        if abs(cosine[i, j]) > 1 - 1e-9:
            # parallel: axial coordinates along the first segment's direction
            axis = unit1[i]
            a1, b1 = 0.0, length1[i]
            a2 = float(np.dot(start2[j] - start1[i], axis))
            b2 = float(np.dot(end2[j] - start1[i], axis))
            sign = 1.0
            if b2 < a2:
                a2, b2, sign = b2, a2, -1.0
            across = start2[j] - start1[i] - np.dot(start2[j] - start1[i], axis) * axis
            gap = float(np.linalg.norm(across))
            if gap > width_um:
                gap = _gmd_um(gap, width_um)
            gap = max(gap, 1e-6)
            value = _parallel_integral(a1, b1, a2, b2, gap)
            matrix[i, j] = MU0 / (4 * math.pi) * sign * value * 1e-6
            continue
        touching = [(p, q) for p, q in ((start1[i], start2[j]), (start1[i], end2[j]),
                                        (end1[i], start2[j]), (end1[i], end2[j]))
                    if np.linalg.norm(p - q) < 1e-9]
        if touching:
            vertex = touching[0][0]
            far1 = end1[i] if np.linalg.norm(start1[i] - vertex) < 1e-9 else start1[i]
            far2 = end2[j] if np.linalg.norm(start2[j] - vertex) < 1e-9 else start2[j]
            l, m = length1[i], length2[j]
            reach = float(np.linalg.norm(far1 - far2))
            value = 2 * (l * math.atanh(m / (l + reach)) + m * math.atanh(l / (m + reach)))
            matrix[i, j] = MU0 / (4 * math.pi) * cosine[i, j] * value * 1e-6
    return matrix


def greenhouse_h(geometry, kit):
    """Inductance (H) of the drawn path from pin to pin as the sum of its partial inductances."""
    segments = drawn_path(geometry)
    return float(mutual_matrix_h(segments, segments, kit, geometry.width_um, same=True).sum())


# SERIES RESISTANCE
def skin_depth_um(sheet_ohm, thickness_um, frequency_hz):
    resistivity = sheet_ohm * thickness_um * 1e-6
    return math.sqrt(resistivity / (math.pi * frequency_hz * MU0)) * 1e6


def skin_factor(thickness_um, depth_um):
    """R / R_dc of a trace thicker than a skin depth, t / (delta (1 - exp(-t / delta)))."""
    x = thickness_um / depth_um
    return x / -math.expm1(-x)


@dataclass(frozen=True)
class Resistance:
    topmetal2_ohm: float
    topmetal1_ohm: float
    vias_ohm: float

    @property
    def dc_ohm(self):
        return self.topmetal2_ohm + self.topmetal1_ohm + self.vias_ohm


def dc_resistance(geometry, kit, temp_c):
    """DC resistance of the path at temp_c. TopVia2 has no coefficient in the specification and stays at 27 C."""
    size = lengths(geometry)
    rise = temp_c - NOMINAL_C
    tm2 = kit.tm2_sheet_ohm * size.topmetal2_um / geometry.width_um * (1 + TC_TOPMETAL2 * rise)
    tm1 = kit.tm1_sheet_ohm * size.topmetal1_um / geometry.width_um * (1 + TC_TOPMETAL1 * rise)
    vias = size.via_arrays * kit.via_ohm / size.vias_per_array
    return Resistance(tm2, tm1, vias)


def skin_resistance(geometry, kit, frequency_hz, temp_c):
    """Series resistance at frequency_hz with each metal at its own skin depth."""
    dc = dc_resistance(geometry, kit, temp_c)
    rise = temp_c - NOMINAL_C
    tm2_sheet = kit.tm2_sheet_ohm * (1 + TC_TOPMETAL2 * rise)
    tm1_sheet = kit.tm1_sheet_ohm * (1 + TC_TOPMETAL1 * rise)
    tm2 = dc.topmetal2_ohm * skin_factor(kit.tm2_thickness_um,
                                         skin_depth_um(tm2_sheet, kit.tm2_thickness_um, frequency_hz))
    tm1 = dc.topmetal1_ohm * skin_factor(kit.tm1_thickness_um,
                                         skin_depth_um(tm1_sheet, kit.tm1_thickness_um, frequency_hz))
    return tm2 + tm1 + dc.vias_ohm


@dataclass(frozen=True)
class Ladder:
    """Series branch L0 + R0 + (R1 parallel L1)."""
    l0_h: float
    r0_ohm: float
    r1_ohm: float
    l1_h: float

    def impedance(self, frequency_hz):
        omega = 2 * np.pi * np.asarray(frequency_hz, dtype=float)
        branch = 1j * omega * self.l1_h * self.r1_ohm / (self.r1_ohm + 1j * omega * self.l1_h)
        return self.r0_ohm + 1j * omega * self.l0_h + branch


def _fitted_ladder(geometry, kit, temp_c):
    r0 = dc_resistance(geometry, kit, temp_c).dc_ohm
    low = skin_resistance(geometry, kit, FIT_LOW_HZ, temp_c) - r0
    high = skin_resistance(geometry, kit, FIT_HIGH_HZ, temp_c) - r0
    ratio, span = high / low, FIT_HIGH_HZ / FIT_LOW_HZ
    if not 1 < ratio < span ** 2:
        raise SpiralError(f"the skin-effect rise ({low:.4g} and {high:.4g} ohm) has no two-branch fit")
    u_low = math.sqrt((span ** 2 - ratio) / (span ** 2 * (ratio - 1)))
    r1 = low * (1 + u_low ** 2) / u_low ** 2
    l1 = u_low * r1 / (2 * math.pi * FIT_LOW_HZ)
    u_high = u_low * span
    l0 = model_inductance_h(geometry, kit) - l1 / (1 + u_high ** 2)
    if l0 <= 0:
        raise SpiralError("the ladder leaves no series inductance")
    return Ladder(l0_h=l0, r0_ohm=r0, r1_ohm=r1, l1_h=l1)


@lru_cache(maxsize=1024)
def _corner_ladders(geometry, kit):
    return tuple(_fitted_ladder(geometry, kit, temp) for temp in TEMPERATURES_C)


def temperature_coefficients(cold, nominal, hot):
    """tc1 and tc2 of nominal (1 + tc1 dT + tc2 dT^2), dT from NOMINAL_C, through the three values at
    TEMPERATURES_C."""
    cold_c, _, hot_c = (temp - NOMINAL_C for temp in TEMPERATURES_C)
    cold_slope, hot_slope = (cold / nominal - 1) / cold_c, (hot / nominal - 1) / hot_c
    tc2 = (cold_slope - hot_slope) / (cold_c - hot_c)
    return cold_slope - tc2 * cold_c, tc2


def ladder(geometry, kit, temp_c):
    """R0 is the DC value, and R1 and L1 put the resistance on the skin-effect value at FIT_LOW_HZ and
    FIT_HIGH_HZ. L0 then holds the series inductance at FIT_HIGH_HZ on the current-sheet value with leads.

    The fit is made at each of TEMPERATURES_C, and R1, L1 and L0 follow the quadratic through those three
    values in between, as ngspice's tc1 and tc2 apply it in models/spiral.lib.
    """
    ladders = _corner_ladders(geometry, kit)
    rise = temp_c - NOMINAL_C

    def at(name):
        cold, nominal, hot = (getattr(branch, name) for branch in ladders)
        tc1, tc2 = temperature_coefficients(cold, nominal, hot)
        return nominal * (1 + tc1 * rise + tc2 * rise ** 2)

    return Ladder(l0_h=at("l0_h"), r0_ohm=dc_resistance(geometry, kit, temp_c).dc_ohm, r1_ohm=at("r1_ohm"),
                  l1_h=at("l1_h"))


# CAPACITANCES
@dataclass(frozen=True)
class Shunt:
    oxide_f: float            # each end, trace to the substrate surface
    substrate_ohm: float      # each end, beneath
    substrate_f: float        # each end, beneath
    ends_f: float             # between plus and minus


def shunt(geometry, kit):
    """Each end takes half the oxide capacitance of the trace and, beneath it, half the substrate.

    The substrate under the footprint is the spreading resistance and capacitance of a disc of the
    outer size on a half-space, rho / (2 D) and 2 eps D, split between the two ends.
    """
    size = lengths(geometry)
    w = geometry.width_um
    oxide = (size.topmetal2_um * w * kit.tm2_substrate_f_per_um2 + size.topmetal1_um * w * kit.tm1_substrate_f_per_um2)
    outer = geometry.outer_um * 1e-6
    resistivity = SUBSTRATE_OHM_CM * 1e-2
    spreading_ohm = resistivity / (2 * outer)
    spreading_f = 2 * EPS_SILICON * EPS0 * outer
    return Shunt(oxide_f=oxide / 2, substrate_ohm=2 * spreading_ohm, substrate_f=spreading_f / 2,
                 ends_f=size.overlaps * w * w * kit.underpass_f_per_um2)


# TWO-PORT
def admittance(geometry, frequency_hz, temp_c, kit=None):
    """Y of the two-port plus, minus with sub grounded, shape (..., 2, 2)."""
    kit = kit or kit_values()
    branch = ladder(geometry, kit, temp_c)
    parts = shunt(geometry, kit)
    frequency = np.asarray(frequency_hz, dtype=float)
    omega = 2 * np.pi * frequency
    series = 1 / branch.impedance(frequency) + 1j * omega * parts.ends_f
    beneath = 1 / (1 / parts.substrate_ohm + 1j * omega * parts.substrate_f)
    to_ground = 1 / (1 / (1j * omega * parts.oxide_f) + beneath)
    y = np.empty(frequency.shape + (2, 2), dtype=complex)
    y[..., 0, 0] = y[..., 1, 1] = series + to_ground
    y[..., 0, 1] = y[..., 1, 0] = -series
    return y


def impedance(geometry, frequency_hz, temp_c, kit=None):
    """Z of the two-port plus, minus with sub grounded, shape (..., 2, 2), ohm."""
    for value, name in ((temp_c, "temp_c"),):
        _number(value, name)
    frequency = np.asarray(frequency_hz, dtype=float)
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise SpiralError("frequencies must be finite and positive")
    return np.linalg.inv(admittance(geometry, frequency, temp_c, kit))


def q_factor(geometry, frequency_hz, temp_c, kit=None):
    """Q with minus grounded, -Im(Y11) / Re(Y11)."""
    y11 = admittance(geometry, frequency_hz, temp_c, kit)[..., 0, 0]
    return -y11.imag / y11.real


def self_resonance_hz(geometry, temp_c, kit=None, high_hz=500e9):
    """Lowest frequency at which Im(Y11) with minus grounded changes sign."""
    kit = kit or kit_values()
    grid = np.geomspace(1e8, high_hz, 2000)
    imaginary = admittance(geometry, grid, temp_c, kit)[..., 0, 0].imag
    crossings = np.nonzero(np.diff(np.sign(imaginary)) != 0)[0]
    if len(crossings) == 0:
        raise SpiralError(f"no self-resonance below {high_hz / 1e9:g} GHz")
    index = crossings[0]

    def susceptance(frequency):
        return float(admittance(geometry, frequency, temp_c, kit)[..., 0, 0].imag)

    return brentq(susceptance, grid[index], grid[index + 1], xtol=1e-3, rtol=1e-12)


# COUPLING OF TWO PLACED SPIRALS
def centre_um(geometry):
    """Centre of the outer turn in the coordinates of drawn_path, whose pins lie on y = 0."""
    return (0.0, LEAD_UM + geometry.outer_um / 2)


@lru_cache(maxsize=64)
def _path_and_self(geometry, kit):
    return tuple(drawn_path(geometry)), greenhouse_h(geometry, kit)


def mutual_h(first, second, spacing_um, kit=None):
    """Mutual inductance (H) by the partial-inductance sum, second placed with its centre spacing_um to the
    right of the first's and both in the same orientation, pins down."""
    kit = kit or kit_values()
    for geometry in (first, second):
        if not isinstance(geometry, Geometry):
            raise SpiralError(f"a spiral must be a Geometry, not {geometry!r}")
    spacing = _number(spacing_um, "spacing_um")
    touching = (first.outer_um + second.outer_um) / 2
    if spacing < touching - 1e-9:
        raise SpiralError(f"a spacing of {spacing:g} um overlaps the two outer turns, which need {touching:g} um")
    return _placed_mutual_h(first, second, spacing, kit)


@lru_cache(maxsize=256)
def _placed_mutual_h(first, second, spacing_um, kit):
    path1, _ = _path_and_self(first, kit)
    path2, _ = _path_and_self(second, kit)
    offset = (spacing_um, centre_um(first)[1] - centre_um(second)[1])

    # The strip width only enters the mean distance of close parallel pairs, so the mean of the two is used.
    width = (first.width_um + second.width_um) / 2
    return float(mutual_matrix_h(list(path1), list(path2), kit, width, offset=offset).sum())


def coupling_factor(first, second, spacing_um, kit=None):
    """k = M / sqrt(L1 L2), with M and both L from the partial-inductance sum. Coplanar spirals side by side
    couple with a negative sign."""
    kit = kit or kit_values()
    mutual = mutual_h(first, second, spacing_um, kit)
    return mutual / math.sqrt(_path_and_self(first, kit)[1] * _path_and_self(second, kit)[1])


def _grid_up(value_um, step_um):
    return round(math.ceil(value_um / step_um - 1e-6) * step_um, 6)


def least_spacing_um(first, second, limit=MAX_COUPLING, kit=None):
    """Least centre spacing along x, on the placement grid, from which |k| stays below limit.

    |k| falls with spacing, so brentq finds where it crosses limit between the touching outer turns and a
    spacing doubled until |k| is below it.
    """
    kit = kit or kit_values()
    limit = _number(limit, "limit")
    if not 0 < limit < 1:
        raise SpiralError(f"a coupling limit must lie between 0 and 1, not {limit:g}")

    def excess(spacing):
        return abs(coupling_factor(first, second, spacing, kit)) - limit

    touching = (first.outer_um + second.outer_um) / 2
    low = _grid_up(touching, PLACEMENT_GRID_UM)
    if excess(low) < 0:
        return low
    high, doublings = 2 * low, 0
    while excess(high) >= 0:
        if doublings == BRACKET_DOUBLINGS:
            raise SpiralError(f"|k| stays at {limit:g} or above out to {high:g} um")
        high, doublings = 2 * high, doublings + 1
    root = brentq(excess, low, high, xtol=SPACING_XTOL_UM)
    spacing = _grid_up(root, PLACEMENT_GRID_UM)
    if excess(spacing) >= 0:
        spacing = round(spacing + PLACEMENT_GRID_UM, 6)
    return spacing


# SYNTHESIS
@dataclass(frozen=True)
class Synthesis:
    geometry: Geometry
    l_h: float                # Im(Z) / omega of the series branch at f0
    dc_ohm: float
    f0_ohm: float             # Re(Z) of the series branch at f0
    q_f0: float
    outer_um: float


def rate(geometry, kit, temp_c=SYNTHESIS_TEMP_C):
    branch = ladder(geometry, kit, temp_c)
    series = complex(branch.impedance(FIT_HIGH_HZ))
    return Synthesis(geometry=geometry, l_h=series.imag / (2 * math.pi * FIT_HIGH_HZ), dc_ohm=branch.r0_ohm,
                     f0_ohm=series.real, q_f0=float(q_factor(geometry, FIT_HIGH_HZ, temp_c, kit)),
                     outer_um=geometry.outer_um)


def _rank(candidate):
    g = candidate.geometry
    # Ties on Q go to the smaller footprint and then the narrower trace, so the pick never depends on order.
    return (candidate.q_f0, -candidate.outer_um, -g.width_um, -g.space_um, -g.turns, -g.diameter_um)


def best_candidate(candidates):
    candidates = list(candidates)
    if not candidates:
        raise SpiralError("no candidate geometry to pick from")
    return max(candidates, key=_rank)


def _largest_diameter_um(width_um, space_um, turns, limit_um):
    pitch = width_um + space_um + STEP_UM
    room = limit_um - 2 * (turns - 1) * pitch - 2 * width_um
    return round(math.floor(room / DIAMETER_STEP_UM + 1e-6) * DIAMETER_STEP_UM, 6)


def synthesize(target_h, limit_um=MAX_OUTER_UM, kit=None, widths_um=SYNTHESIS_WIDTHS_UM,
               spaces_um=SYNTHESIS_SPACES_UM, turns=SYNTHESIS_TURNS):
    """The geometry of greatest Q at f0 whose series inductance at f0 is target_h and whose outer size is
    at most limit_um.

    For every (w, s, turns) of the grid, d is solved by brentq between the PCell's least diameter and the
    largest that fits, then put on the 10 nm grid. The inductance is model_inductance_h, which the ladder
    holds equal to Im(Z) / omega of the series branch at f0.
    """
    kit = kit or kit_values()
    target = _number(target_h, "target_h")
    limit = _number(limit_um, "limit_um")
    if target <= 0 or limit <= 0:
        raise SpiralError("the target inductance and the outer limit must be positive")

    found, reached = [], []
    for width in widths_um:
        for space in spaces_um:
            for count in turns:
                least = _grid_up(min_diameter_um(width, space, count), DIAMETER_STEP_UM)
                most = _largest_diameter_um(width, space, count, limit)
                if most < least:
                    continue

                # The leads do not depend on d, and the PCell's grid would refuse the solver's trial values.
                leads = lead_h(Geometry(width, space, least, count), kit)
                rings = 2 * (count - 1) * (width + space + STEP_UM) + 2 * width

                def excess(diameter):
                    return current_sheet_h(count, diameter, diameter + rings) + leads - target

                low, high = excess(least), excess(most)
                if low > 0 or high < 0:
                    reached.extend((low + target, high + target))
                    continue
                root = brentq(excess, least, most, xtol=1e-6)
                diameter = round(round(root / DIAMETER_STEP_UM) * DIAMETER_STEP_UM, 6)
                geometry = Geometry(width, space, min(max(diameter, least), most), count)
                found.append(rate(geometry, kit))
    if not found:
        if not reached:
            raise SpiralError(f"no geometry of the search grid fits within {limit:g} um")
        nearest = min(reached, key=lambda value: abs(value - target))
        raise SpiralError(f"no geometry within {limit:g} um reaches {target * 1e9:.4g} nH; "
                          f"the nearest reached is {nearest * 1e9:.4g} nH")
    return best_candidate(found)


# SPICE
DECK = jinja2.Template("""\
phoutphase spiral model: Z11 and Z21 of the inductor subcircuit with sub grounded, {{ temp_c }} C
.include {{ library }}
{% for geometry in geometries %}
X{{ loop.index }} p{{ loop.index }} m{{ loop.index }} 0 inductor {{ geometry.parameters }} m=1
I{{ loop.index }} 0 p{{ loop.index }} dc 0 ac 1
{% endfor %}
.temp {{ temp_c }}
.control
set num_threads=1
ac lin 1 {{ frequency }} {{ frequency }}
write {{ raw }}{% for geometry in geometries %} v(p{{ loop.index }}) v(m{{ loop.index }}){% endfor %}

.endc
.end
""", undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)


def spice_impedance(geometries, frequency_hz, temp_c, folder):
    """Z11 and Z21 (ohm) of models/spiral.lib from ngspice .ac, one row per geometry."""
    if not LIBRARY.is_file():
        raise SpiralError(f"no SPICE model at {LIBRARY}")
    raws = [f"z{number}.raw" for number in range(len(frequency_hz))]
    results = {}
    for number, frequency in enumerate(frequency_hz):
        deck = DECK.render(temp_c=f"{temp_c:g}", library=LIBRARY, geometries=geometries,
                           frequency=f"{frequency:.12g}", raw=raws[number])
        results.update(simulate.run(deck, Path(folder) / f"f{number}", [raws[number]]))
    z = np.empty((len(geometries), len(frequency_hz), 2), dtype=complex)
    for number, frequency in enumerate(frequency_hz):
        path = results[raws[number]]
        try:
            raw = RawRead(path, dialect="ngspice", verbose=False)
            simulated = np.real(raw.get_trace("frequency").get_wave())
            if simulated.shape != (1,) or abs(simulated[0] / frequency - 1) > 1e-9:
                raise SpiralError(f"{path} holds {simulated} Hz, not {frequency:g} Hz")
            for index in range(len(geometries)):
                z[index, number, 0] = raw.get_trace(f"v(p{index + 1})").get_wave()[0]
                z[index, number, 1] = raw.get_trace(f"v(m{index + 1})").get_wave()[0]
        except SpiralError:
            raise
        except Exception as error:          # spicelib raises bare exceptions on a bad file
            raise SpiralError(f"{path}: can't read the .ac result ({error})") from None
    return z


# SUMMARY
def summary(geometry, kit=None):
    kit = kit or kit_values()
    rows = []
    for temp in TEMPERATURES_C:
        branch = ladder(geometry, kit, temp)
        rows.append(dict(temp_c=temp, l_nh=model_inductance_h(geometry, kit) * 1e9,
                         greenhouse_nh=greenhouse_h(geometry, kit) * 1e9,
                         dc_ohm=branch.r0_ohm, low_ohm=float(branch.impedance(FIT_LOW_HZ).real),
                         f0_ohm=float(branch.impedance(FIT_HIGH_HZ).real),
                         q_low=float(q_factor(geometry, FIT_LOW_HZ, temp, kit)),
                         q_f0=float(q_factor(geometry, FIT_HIGH_HZ, temp, kit)),
                         resonance_ghz=self_resonance_hz(geometry, temp, kit) / 1e9, outer_um=geometry.outer_um))
    return rows


def main(argv=None):
    import sys
    from . import design
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 2:
        print("usage: python -m phoutphase.spiral DESIGN CELL", file=sys.stderr)
        return 2
    try:
        data = design.load(arguments[0])
        if arguments[1] not in data:
            raise SpiralError(f"{arguments[0]} has no table [{arguments[1]}]")
        geometry = from_design(data[arguments[1]])
        rows = summary(geometry)
    except (SpiralError, design.DesignError, corners.CornerError) as error:
        print(f"phoutphase spiral: {error}", file=sys.stderr)
        return 1
    print(f"{arguments[1]}: {geometry.parameters}, outer {geometry.outer_um:g} um")
    print("temp_c  L_nH  L_sum_nH  Rdc_ohm  R2.5G_ohm  Rf0_ohm  Q2.5G  Qf0  SRF_GHz")
    for row in rows:
        print(f"{row['temp_c']:6g}  {row['l_nh']:.4f}  {row['greenhouse_nh']:.4f}  {row['dc_ohm']:.3f}  "
              f"{row['low_ohm']:.3f}  {row['f0_ohm']:.3f}  {row['q_low']:.2f}  {row['q_f0']:.2f}  "
              f"{row['resonance_ghz']:.1f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
