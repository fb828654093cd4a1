import dataclasses
import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from phoutphase import corners, spiral
from phoutphase.spiral import Geometry, SpiralError

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "pa_cell.toml"
SPIRAL_LD = Geometry(6.0, 2.1, 110.0, 2)
KIT = spiral.kit_values()

# Geometries that sizing may choose: w 4 to 12 um, s 2.1 (Smin) to 4 um, d 40 to 150 um, 1 to 4 turns,
# outer size at most 150 um, and d no smaller than the PCell draws
SIZING_GRID = [(w, s, d, n) for w in (4, 6, 8, 10, 12) for s in (2.1, 3, 4) for d in (40, 60, 80, 100, 120, 150)
               for n in (1, 2, 3, 4)]


def sizing_grid():
    found = []
    for values in SIZING_GRID:
        try:
            found.append(spiral.check_footprint(Geometry(*values)))
        except SpiralError:
            continue
    return found


# KIT VALUES
def test_kit_values_from_the_itf_and_stack():
    assert (KIT.tm2_sheet_ohm, KIT.tm2_thickness_um) == (0.011, 3.0)
    assert (KIT.tm1_sheet_ohm, KIT.tm1_thickness_um) == (0.018, 2.0)
    assert KIT.via_ohm == 1.1
    assert (KIT.tm2_height_um, KIT.tm1_height_um) == (pytest.approx(12.73), pytest.approx(7.43))


# Dielectrics from TopMetal2 down to Activ: 4.8 + 1.34 + 3 x 1.03 + 0.92 + 0.64 um at 4.1, 0.04 um at 6.5,
# 0.4 um at 3.95: sum of t / er = 10.79 / 4.1 + 0.04 / 6.5 + 0.4 / 3.95 = 2.631707 + 0.006154 + 0.101266
# = 2.739127 um, so C = 8.854188e-12 / 2.739127e-6 = 3.232486e-6 F/m2 = 3.2325 aF/um2.
# TopMetal1 to TopMetal2: 4.8 - 2.0 = 2.8 um at 4.1, 12.965 aF/um2.
def test_area_capacitances_by_hand_and_against_the_kit():
    assert KIT.tm2_substrate_f_per_um2 == pytest.approx(3.232486e-18, rel=1e-6)
    assert KIT.underpass_f_per_um2 == pytest.approx(12.96506e-18, rel=1e-6)

    # Magic's own area capacitance of metal7 and metal6 to the substrate, and CATOPMET2 of the
    # process specification (13 aF/um2), hold the same stack
    text = (corners.kit_root() / "libs.tech/magic/ihp-sg13g2-extract.tech").read_text()
    for layer, value in (("allm7 metal7", KIT.tm2_substrate_f_per_um2), ("allm6 metal6", KIT.tm1_substrate_f_per_um2)):
        match = re.search(rf"defaultareacap\s+{layer}\s+([\d.]+)", text)
        assert match, layer
        assert value * 1e18 == pytest.approx(float(match.group(1)), rel=2e-3)
    assert KIT.underpass_f_per_um2 * 1e18 == pytest.approx(13.0, rel=0.01)


def test_kit_values_fail_without_the_kit(tmp_path):
    with pytest.raises(SpiralError, match="can't read"):
        spiral.kit_values(tmp_path / "nokit")


def test_garbled_itf_fails(tmp_path):
    itf = tmp_path / spiral.ITF
    itf.parent.mkdir(parents=True)
    itf.write_text("CONDUCTOR TopMetal2 {THICKNESS=3.0 RPSQ=abc}\n")
    with pytest.raises(SpiralError, match="RPSQ"):
        spiral.kit_values(tmp_path)


def test_spice_library_holds_the_kit_values():
    text = spiral.LIBRARY.read_text()
    stated = {name: float(value) for name, value in re.findall(r"\b(\w+)=([-\d.e+]+)(?=\s|$)", text)}
    assert stated["tm2_sheet"] == KIT.tm2_sheet_ohm and stated["tm1_sheet"] == KIT.tm1_sheet_ohm
    assert stated["tm2_thick"] == KIT.tm2_thickness_um and stated["tm1_thick"] == KIT.tm1_thickness_um
    assert stated["via_ohm"] == KIT.via_ohm
    assert stated["tm2_area_c"] == pytest.approx(KIT.tm2_substrate_f_per_um2, rel=1e-12)
    assert stated["tm1_area_c"] == pytest.approx(KIT.tm1_substrate_f_per_um2, rel=1e-12)
    assert stated["underpass_c"] == pytest.approx(KIT.underpass_f_per_um2, rel=1e-12)
    assert stated["tc_tm2"] == spiral.TC_TOPMETAL2 and stated["tc_tm1"] == spiral.TC_TOPMETAL1
    assert stated["substrate_rho"] == spiral.SUBSTRATE_OHM_CM / 100
    assert (stated["fit_low"], stated["fit_high"]) == (spiral.FIT_LOW_HZ, spiral.FIT_HIGH_HZ)
    assert (stated["t_cold"], stated["tnom"], stated["t_hot"]) == spiral.TEMPERATURES_C
    assert not [line for line in text.lower().splitlines() if "temper" in line and not line.startswith("*")]


# GEOMETRY
@pytest.mark.parametrize("values", [(6, 2.1, 0, 2), (4, 2.1, 0, 1), (12, 4, 0, 4), (2, 2.1, 0, 3), (5, 2.5, 0, 3)])
def test_least_diameter_is_the_pcells(values):
    from phoutphase.layout import spiral as layout_spiral
    layout_spiral.load_kit_pcells()
    from sg13g2_pycell_lib.ihp.utility_functions import inductor_minD

    w, s, _, n = values
    assert spiral.min_diameter_um(w, s, n) == pytest.approx(inductor_minD(w, s, n, 0.01), abs=1e-9)


@pytest.mark.parametrize("geometry", [SPIRAL_LD, Geometry(5, 2.5, 100, 3), Geometry(8, 3, 80, 1),
                                      Geometry(4, 2.1, 80, 4)])
def test_path_against_the_pcells_drawing(geometry):
    import klayout.db as db
    from phoutphase.layout import spiral as layout_spiral
    from phoutphase.layout.layers import TOPMETAL2

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout_spiral.draw_device(layout, layout_spiral.Geometry(
        geometry.width_um, geometry.space_um, geometry.diameter_um, geometry.turns), "drawn")
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*TOPMETAL2))).merged()
    assert metal.bbox().width() / 1000 == pytest.approx(geometry.outer_um, abs=1e-3)
    size = spiral.lengths(geometry)

    # corners and via landings add about 1.5 %
    assert metal.area() * 1e-6 == pytest.approx(size.topmetal2_um * geometry.width_um, rel=0.02)


@pytest.mark.parametrize("turns", [1, 2, 3, 4, 5])
def test_path_is_one_conductor_and_its_lengths_are_the_models(turns):
    geometry = Geometry(5, 2.5, 160, turns)
    segments = spiral.drawn_path(geometry)
    for first, second in zip(segments, segments[1:]):
        assert first.end == second.start
    x_lead = spiral._layout_numbers(geometry)[1]
    assert segments[0].start == (-x_lead, 0.0) and segments[-1].end == (x_lead, 0.0)
    size = spiral.lengths(geometry)
    for layer, expected in (("TopMetal2", size.topmetal2_um), ("TopMetal1", size.topmetal1_um)):
        assert sum(s.length_um for s in segments if s.layer == layer) == pytest.approx(expected, abs=1e-9)


# spiral_ld: x_cross = GridFix(4.2426 + 1.05) = 5.29, via offset GridFix(0.870) + 0.01 = 0.88,
# x_via = 5.29 + 0.88 + 0.01 = 6.18, lead at (6 + 2.1) / 2 = 4.05
# turns 8 tan(22.5) (2 x 116 + 2 x 8.11) = 3.313708 x 248.22 = 822.529 um
# ends 2 x 4.05 + 4 x 6.18 + 6 = 38.82 um, TopMetal2 crossing 2 (6.18 - 4.06) + 1.414214 x 8.12 = 15.723 um
# TopMetal2 822.529 - 38.82 + 15.723 = 799.432 um
# TopMetal1 crossing 2 (9.18 - 4.06) + 11.483 = 21.723 um, leads 2 (30 + 8.1 + 3) = 82.2 um, 103.923 um
def test_lengths_by_hand():
    size = spiral.lengths(SPIRAL_LD)
    assert size.topmetal2_um == pytest.approx(799.432, abs=2e-3)
    assert size.topmetal1_um == pytest.approx(103.923, abs=2e-3)
    assert (size.via_arrays, size.vias_per_array, size.overlaps) == (4, 9, 3)
    assert SPIRAL_LD.outer_um == pytest.approx(138.22)


def test_outer_size_limit():
    # outer = d + 2 x 8.11 + 12, so d = 121.78 um reaches 150 um exactly
    spiral.check_footprint(Geometry(6, 2.1, 121.78, 2))
    with pytest.raises(SpiralError, match="exceeds 150"):
        spiral.check_footprint(Geometry(6, 2.1, 121.79, 2))


@pytest.mark.parametrize("values, message", [
    ((6, 2.1, 110, 0), "below the PCell's minimum"),
    ((6, 2.1, 110, 1.5), "whole number"),
    ((6, 2.1, 58.81, 2), "least the PCell draws"),
    ((1.99, 2.1, 110, 2), "Wmin"),
    ((6, 2.095, 110, 2), "Smin"),
    ((6.005, 2.1, 110, 2), "off the PCell's 10 nm grid"),
    ((6, 2.1, 110.005, 2), "off the PCell's 10 nm grid"),
    (("6", 2.1, 110, 2), "finite number"),
    ((6, None, 110, 2), "finite number"),
    ((6, 2.1, float("nan"), 2), "finite number"),
    ((6, 2.1, 110, True), "whole number"),
])
def test_geometry_past_each_limit_fails(values, message):
    with pytest.raises(SpiralError, match=message):
        Geometry(*values)


def test_least_diameter_is_accepted():
    assert Geometry(6, 2.1, 58.82, 2).diameter_um == 58.82


def test_design_table():
    data = tomllib.loads(DESIGN.read_text())
    table = data["spiral_ld"]
    assert spiral.from_design(table) == spiral.Geometry(table["width_um"], table["space_um"], table["diameter_um"],
                                                        table["turns"])
    with pytest.raises(SpiralError, match="no turns"):
        spiral.from_design({"width_um": 6, "space_um": 2.1, "diameter_um": 110})
    with pytest.raises(SpiralError, match="must be a table"):
        spiral.from_design("spiral_ld")


# CURRENT SHEET
# spiral_ld: d_in = 110, d_out = 138.22 um, d_avg = 124.11 um, rho = 28.22 / 248.22 = 0.113689
# ln(2.29 / rho) = 3.002836, 0.19 rho^2 = 0.002456, bracket 3.005292
# mu0 n^2 d_avg c1 / 2 = 1.256637e-6 x 4 x 124.11e-6 x 0.535 = 3.337570e-10 H, L = 1.003037 nH
# Without the 1/2 it would be 2.006 nH, with the diameter in place of the radius-like d_avg / 2 0.5 nH.
def test_current_sheet_by_hand():
    assert spiral.inductance(6, 2.1, 110, 2) == pytest.approx(1.003037e-9, rel=1e-5)


def test_current_sheet_refuses_what_the_pcell_refuses():
    with pytest.raises(SpiralError):
        spiral.inductance(6, 2.1, 110, 0)
    with pytest.raises(SpiralError):
        spiral.inductance(6, 2.1, "110", 2)


# PARTIAL-INDUCTANCE SUM
# Square loop of 100 um sides, 6 x 3 um bars: Grover's bar 2e-7 l (ln(2 l / (w + t)) + 0.50049 + (w + t) / 3 l)
# = 2e-11 (3.101093 + 0.50049 + 0.03) = 72.6317 pH; opposite sides 2e-11 (asinh(1) - sqrt(2) + 1) = 9.3432 pH
# Loop 4 x 72.6317 - 4 x 9.3432 = 253.154 pH. Adjacent sides are perpendicular and add nothing.
def test_square_loop_by_hand():
    side = 100.0
    corners_um = [(0, 0), (side, 0), (side, side), (0, side)]
    loop = [spiral.Segment(corners_um[i], corners_um[(i + 1) % 4], "TopMetal2") for i in range(4)]
    total = spiral.mutual_matrix_h(loop, loop, KIT, 6.0, same=True).sum()
    assert total == pytest.approx(253.154e-12, rel=1e-5)


def test_corner_expression_against_the_neumann_integral():
    first = [spiral.Segment((0, 0), (50, 0), "TopMetal2")]
    second = [spiral.Segment((50, 0), (50 + 30 / math.sqrt(2), 30 / math.sqrt(2)), "TopMetal2")]
    closed = spiral.mutual_matrix_h(first, second, KIT, 6.0)[0, 0]

    # midpoint sums on 20000 and 5000 steps
    steps = 20000
    t = (np.arange(steps) + 0.5) / steps
    along = np.stack([50 * t, 0 * t], axis=1)
    diagonal = np.stack([50 + 30 / math.sqrt(2) * t, 30 / math.sqrt(2) * t], axis=1)[::4]
    total = sum((1 / np.linalg.norm(along[i:i + 1000, None] - diagonal[None], axis=-1)).sum()
                for i in range(0, steps, 1000))
    numeric = 1e-7 * math.cos(math.pi / 4) * total * (50 / steps) * (30 / (steps / 4)) * 1e-6
    assert closed == pytest.approx(numeric, rel=2e-3)


def test_parallel_filaments_by_hand():
    # l = d = 100 um: 2e-11 (asinh(1) - sqrt(2) + 1) = 9.343200 pH
    assert spiral.parallel_filaments_h(100, 100) == pytest.approx(9.343200e-12, rel=1e-6)
    first = [spiral.Segment((0, 0), (100, 0), "TopMetal2")]
    second = [spiral.Segment((100, 100), (0, 100), "TopMetal2")]
    assert spiral.mutual_matrix_h(first, second, KIT, 1.0)[0, 0] == pytest.approx(-9.343200e-12, rel=1e-6)


def grid_differences(kit):
    rows = []
    for geometry in sizing_grid():
        sheet = spiral.model_inductance_h(geometry, kit)
        summed = spiral.greenhouse_h(geometry, kit)
        rows.append((sheet / summed - 1, geometry))
    return rows


@pytest.mark.xfail(strict=True, reason="the current-sheet expression leaves out the 3 um thickness of TopMetal2 "
                                       "and lies 7 to 19 % above the partial-inductance sum, most for one turn")
def test_two_inductances_agree_over_the_sizing_grid():
    rows = grid_differences(KIT)
    worst = max(rows, key=lambda row: abs(row[0]))
    print(f"\n{len(rows)} geometries, largest difference {worst[0] * 100:+.2f} % at {worst[1]}")
    assert abs(worst[0]) <= 0.10


def test_two_inductances_agree_for_thin_metal():
    thin = dataclasses.replace(KIT, tm2_thickness_um=0.01, tm1_thickness_um=0.01)
    rows = grid_differences(thin)
    worst = max(rows, key=lambda row: abs(row[0]))
    print(f"\n{len(rows)} geometries at 10 nm metal, largest difference {worst[0] * 100:+.2f} % at {worst[1]}")
    assert len(rows) > 50
    assert abs(worst[0]) <= 0.05


# SERIES RESISTANCE
# spiral_ld at 27 C: TopMetal2 799.432 x 0.011 / 6 = 1.465626, TopMetal1 103.923 x 0.018 / 6 = 0.311770,
# four arrays of 9 TopVia2 at 1.1 ohm 0.488889, DC 2.266285 ohm
# 2.5 GHz: TopMetal2 delta = sqrt(3.3e-8 / (pi 2.5e9 mu0)) = 1.828551 um, x = 1.640643, x / (1 - e^-x) = 2.035172
#          TopMetal1 delta = 1.909859 um, x = 1.047198, factor 1.613356
#          R = 1.465626 x 2.035172 + 0.311770 x 1.613356 + 0.488889 = 2.982800 + 0.502996 + 0.488889 = 3.974686 ohm
# 10 GHz:  factors 3.409412 and 2.388530, R = 4.996921 + 0.744673 + 0.488889 = 6.230483 ohm
# Without the pi in delta the 10 GHz factor would be 1.6 instead of 3.4.
def test_resistance_by_hand():
    dc = spiral.dc_resistance(SPIRAL_LD, KIT, 27)
    assert dc.dc_ohm == pytest.approx(2.266285, rel=1e-5)
    assert spiral.skin_resistance(SPIRAL_LD, KIT, 2.5e9, 27) == pytest.approx(3.974686, rel=1e-6)
    assert spiral.skin_resistance(SPIRAL_LD, KIT, 10e9, 27) == pytest.approx(6.230483, rel=1e-6)


def test_ladder_follows_dc_and_skin_values():
    branch = spiral.ladder(SPIRAL_LD, KIT, 27)
    resistance = branch.impedance([0.1e9, 2.5e9, 10e9]).real
    assert resistance[0] == pytest.approx(2.266285, rel=0.01)
    assert resistance[1] == pytest.approx(3.974686, rel=1e-6)
    assert resistance[2] == pytest.approx(6.230483, rel=1e-6)

    # review case R2-2: a resistance held at its 10 GHz value overstates the loss at the Lu-Cu resonance
    assert resistance[2] / resistance[1] == pytest.approx(6.230483 / 3.974686, rel=1e-6)
    reactance = branch.impedance(10e9).imag
    assert reactance / (2 * math.pi * 10e9) == pytest.approx(spiral.model_inductance_h(SPIRAL_LD, KIT), rel=1e-9)


# TopMetal2 share of the DC value rises by 3800 ppm/K: 1.465626 x (1 + 0.0038 x 98) = 2.011425 at 125 C
def test_resistance_with_temperature():
    hot = spiral.dc_resistance(SPIRAL_LD, KIT, 125)
    cold = spiral.dc_resistance(SPIRAL_LD, KIT, -40)
    assert hot.topmetal2_ohm == pytest.approx(2.011425, rel=1e-5)
    assert hot.topmetal1_ohm == pytest.approx(0.311770 * (1 + 0.0037 * 98), rel=1e-5)
    assert hot.vias_ohm == cold.vias_ohm == pytest.approx(0.488889, rel=1e-5)
    assert cold.dc_ohm < spiral.dc_resistance(SPIRAL_LD, KIT, 27).dc_ohm < hot.dc_ohm


# CAPACITANCES
# each end (799.432 x 6 x 3.232486 + 103.923 x 6 x 5.645380) aF / 2 = (15.5050 + 3.5201) / 2 = 9.5125 fF
# beneath each end 2 x 0.5 / (2 x 138.22e-6) = 3617.42 ohm and 11.9 x 8.854188e-12 x 138.22e-6 = 14.5635 fF
# between the ends 3 x 36 x 12.96506 aF = 1.40023 fF
def test_capacitances_by_hand():
    parts = spiral.shunt(SPIRAL_LD, KIT)
    assert parts.oxide_f == pytest.approx(9.5125e-15, rel=1e-4)
    assert parts.substrate_ohm == pytest.approx(3617.42, rel=1e-5)
    assert parts.substrate_f == pytest.approx(14.5635e-15, rel=1e-4)
    assert parts.ends_f == pytest.approx(1.40023e-15, rel=1e-4)
    assert spiral.shunt(Geometry(8, 3, 80, 1), KIT).ends_f == 0


# TWO-PORT
def test_low_frequency_q_by_hand():
    branch = spiral.ladder(SPIRAL_LD, KIT, 27)
    omega = 2 * math.pi * 1e8
    expected = omega * (branch.l0_h + branch.l1_h) / branch.r0_ohm
    assert spiral.q_factor(SPIRAL_LD, 1e8, 27, KIT) == pytest.approx(expected, rel=0.01)


def test_impedance_is_reciprocal_and_symmetric():
    z = spiral.impedance(SPIRAL_LD, [2.5e9, 10e9], 27, KIT)
    assert z.shape == (2, 2, 2)
    np.testing.assert_allclose(z[:, 0, 1], z[:, 1, 0], rtol=1e-12)
    np.testing.assert_allclose(z[:, 0, 0], z[:, 1, 1], rtol=1e-12)


def test_self_resonance_and_q_at_each_corner():
    found = {}
    for temp in spiral.TEMPERATURES_C:
        resonance = spiral.self_resonance_hz(SPIRAL_LD, temp, KIT)
        below, above = (spiral.admittance(SPIRAL_LD, resonance * factor, temp, KIT)[0, 0].imag for factor in (0.99, 1.01))
        assert below < 0 < above
        found[temp] = (spiral.q_factor(SPIRAL_LD, 10e9, temp, KIT), resonance)
    assert found[-40][0] > found[27][0] > found[125][0]
    assert all(value[1] > 30e9 for value in found.values())


@pytest.mark.parametrize("frequency, temp", [(0, 27), (-1e9, 27), (float("nan"), 27), (1e9, "hot"), (1e9, None)])
def test_impedance_refuses_garbled_input(frequency, temp):
    with pytest.raises(SpiralError):
        spiral.impedance(SPIRAL_LD, frequency, temp, KIT)


# SPICE MODEL
@pytest.mark.parametrize("temp", spiral.TEMPERATURES_C)
def test_spice_model_against_python(tmp_path, temp):
    geometries = [SPIRAL_LD, Geometry(4, 2.1, 80, 4)]
    frequencies = [0.1e9, 2.5e9, 10e9]
    simulated = spiral.spice_impedance(geometries, frequencies, temp, tmp_path)
    for index, geometry in enumerate(geometries):
        predicted = spiral.impedance(geometry, frequencies, temp, KIT)
        np.testing.assert_allclose(simulated[index, :, 0], predicted[:, 0, 0], rtol=0.01)
        np.testing.assert_allclose(simulated[index, :, 1], predicted[:, 1, 0], rtol=0.01)


def test_spice_run_without_the_library_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spiral, "LIBRARY", tmp_path / "nokit.lib")
    with pytest.raises(SpiralError, match="no SPICE model"):
        spiral.spice_impedance([SPIRAL_LD], [1e9], 27, tmp_path)


# COUPLING
def closed_loop(geometry):
    path = spiral.drawn_path(geometry)
    return path + [spiral.Segment(path[-1].end, path[0].start, path[0].layer)]


def enclosed_um2(path):
    return sum((s.start[0] * s.end[1] - s.end[0] * s.start[1]) / 2 for s in path)


# An octagon of D across the flats encloses 2 (sqrt(2) - 1) D^2 = 0.828427 D^2. spiral_ld's turns have centre
# lines of D = 116 and 132.22 um, 11147.4 + 14482.8 = 25630.2 um2, and the crossings and leads add about 1 %.
# Far apart, two coplanar loops couple as dipoles, M = -mu0 A1 A2 / (4 pi r^3), so k falls by 8 from r to 2 r.
def test_far_coupling_against_dipoles():
    small = Geometry(4, 2.1, 80, 4)
    first, second = closed_loop(SPIRAL_LD), closed_loop(small)
    area1, area2 = abs(enclosed_um2(first)), abs(enclosed_um2(second))
    assert area1 == pytest.approx(25630.2, rel=0.02)
    rise = spiral.centre_um(SPIRAL_LD)[1] - spiral.centre_um(small)[1]
    inductances = spiral.greenhouse_h(SPIRAL_LD, KIT) * spiral.greenhouse_h(small, KIT)
    found = {}
    for spacing in (3000.0, 6000.0):
        mutual = spiral.mutual_matrix_h(first, second, KIT, 5.0, offset=(spacing, rise)).sum()
        dipole = -spiral.MU0 / (4 * math.pi) * area1 * area2 * 1e-24 / (spacing * 1e-6) ** 3
        found[spacing] = mutual / math.sqrt(inductances)
        print(f"\nr = {spacing:g} um: k = {found[spacing]:.4e}, dipoles {dipole / math.sqrt(inductances):.4e}")
        assert mutual == pytest.approx(dipole, rel=0.01)
    assert found[3000.0] / found[6000.0] == pytest.approx(8, rel=0.01)


def test_open_pins_add_a_slow_tail():
    # The open pins of each path form a short segment whose mutual falls as 1/r, mu0 g1 g2 / (4 pi r).
    small = Geometry(4, 2.1, 80, 4)
    gaps = [2 * spiral._layout_numbers(g)[1] for g in (SPIRAL_LD, small)]
    spacing = 6000.0
    rise = spiral.centre_um(SPIRAL_LD)[1] - spiral.centre_um(small)[1]
    closed = spiral.mutual_matrix_h(closed_loop(SPIRAL_LD), closed_loop(small), KIT, 5.0,
                                    offset=(spacing, rise)).sum()
    tail = spiral.MU0 / (4 * math.pi) * gaps[0] * gaps[1] * 1e-12 / (spacing * 1e-6)
    assert spiral.mutual_h(SPIRAL_LD, small, spacing, KIT) == pytest.approx(closed + tail, rel=0.02)


def test_mutual_takes_the_kit_by_default():
    small = Geometry(4, 2.1, 80, 4)
    assert spiral.mutual_h(SPIRAL_LD, small, 250.0) == spiral.mutual_h(SPIRAL_LD, small, 250.0, KIT)


def test_least_spacing_on_either_side():
    spacing = spiral.least_spacing_um(SPIRAL_LD, SPIRAL_LD, kit=KIT)
    inside = spiral.coupling_factor(SPIRAL_LD, SPIRAL_LD, spacing - spiral.PLACEMENT_GRID_UM, KIT)
    outside = spiral.coupling_factor(SPIRAL_LD, SPIRAL_LD, spacing, KIT)
    print(f"\nspiral_ld pair: spacing {spacing:g} um, k {inside:.6f} one step closer, {outside:.6f} at it")
    assert spacing == pytest.approx(round(spacing / 0.005) * 0.005, abs=1e-9)
    assert abs(outside) < spiral.MAX_COUPLING <= abs(inside)


def test_unequal_spirals_in_both_orders():
    small = Geometry(4, 2.1, 80, 4)
    for spacing in (135.0, 250.0):
        forward = spiral.coupling_factor(SPIRAL_LD, small, spacing, KIT)
        backward = spiral.coupling_factor(small, SPIRAL_LD, spacing, KIT)
        print(f"\n{spacing:g} um: k {forward:.6f} and {backward:.6f}")

        # the crossings are not mirror images, which leaves about 1e-4 between the two placements
        assert backward == pytest.approx(forward, rel=1e-3)

    # one placement summed either way round
    rise = spiral.centre_um(SPIRAL_LD)[1] - spiral.centre_um(small)[1]
    swapped = spiral.mutual_matrix_h(spiral.drawn_path(small), spiral.drawn_path(SPIRAL_LD), KIT, 5.0,
                                     offset=(-250.0, -rise)).sum()
    assert swapped == pytest.approx(spiral.mutual_h(SPIRAL_LD, small, 250.0, KIT), rel=1e-12)


@pytest.mark.parametrize("arguments, message", [
    ((SPIRAL_LD, SPIRAL_LD, "200"), "finite number"),
    ((SPIRAL_LD, SPIRAL_LD, float("nan")), "finite number"),
    ((SPIRAL_LD, SPIRAL_LD, 138.0), "overlaps"),
    ((SPIRAL_LD, {"width_um": 6}, 200.0), "must be a Geometry"),
])
def test_coupling_refuses_garbled_input(arguments, message):
    with pytest.raises(SpiralError, match=message):
        spiral.coupling_factor(*arguments, KIT)


@pytest.mark.parametrize("limit", [0, 1.5, "0.02", None])
def test_spacing_refuses_garbled_limit(limit):
    with pytest.raises(SpiralError):
        spiral.least_spacing_um(SPIRAL_LD, SPIRAL_LD, limit, KIT)


def test_spacing_without_a_bracket_fails():
    # the open pins keep k near 1e-8 out to a metre
    with pytest.raises(SpiralError, match="stays at 1e-10 or above"):
        spiral.least_spacing_um(SPIRAL_LD, SPIRAL_LD, 1e-10, KIT)


# SYNTHESIS
DESIGN_INDUCTANCES = ("tank.lead", "tank.lag", "unilateral", "combiner.lead", "trap")


def design_inductance_h(dotted):
    node = tomllib.loads(DESIGN.read_text())
    for part in dotted.split("."):
        node = node[part]
    return node["l_nh"] * 1e-9


def test_synthesis_lands_on_each_target():
    print("\ntable  target_nH  L_nH  w  s  d  turns  outer_um  Rdc  Rf0  Qf0")
    for dotted in DESIGN_INDUCTANCES:
        target = design_inductance_h(dotted)
        found = spiral.synthesize(target, kit=KIT)
        g = found.geometry
        print(f"{dotted}  {target * 1e9:.4f}  {found.l_h * 1e9:.4f}  {g.width_um:g}  {g.space_um:g}  "
              f"{g.diameter_um:g}  {g.turns}  {found.outer_um:.2f}  {found.dc_ohm:.3f}  {found.f0_ohm:.3f}  "
              f"{found.q_f0:.2f}")
        assert found.l_h == pytest.approx(target, rel=0.01)
        assert found.l_h == pytest.approx(spiral.model_inductance_h(g, KIT), rel=1e-9)
        assert found.outer_um <= spiral.MAX_OUTER_UM
        assert g == Geometry(g.width_um, g.space_um, g.diameter_um, g.turns)


# w = 7 um, 2 turns: outer = d + 2 x 9.11 + 14, so d = 117.79 um gives 150.01 um, one step over the limit
def test_best_geometry_one_step_past_the_limit_gives_way():
    over = Geometry(7, 2.1, 117.79, 2)
    assert over.outer_um == pytest.approx(150.01)
    target = spiral.model_inductance_h(over, KIT)
    assert spiral.synthesize(target, 150.01, KIT).geometry == over
    inside = spiral.synthesize(target, kit=KIT)
    print(f"\n{target * 1e9:.4f} nH: {inside.geometry}, outer {inside.outer_um:g} um, Q {inside.q_f0:.3f} "
          f"against {spiral.rate(over, KIT).q_f0:.3f} one step over")
    assert inside.outer_um <= spiral.MAX_OUTER_UM
    assert inside.q_f0 < spiral.rate(over, KIT).q_f0
    assert inside.l_h == pytest.approx(target, rel=0.01)


def test_greatest_q_in_either_order():
    higher, lower = spiral.rate(Geometry(8, 2.1, 100, 2), KIT), spiral.rate(Geometry(4, 2.1, 100, 2), KIT)
    assert higher.q_f0 > lower.q_f0
    assert spiral.best_candidate([higher, lower]) == spiral.best_candidate([lower, higher]) == higher

    # equal Q goes to the smaller outer size
    level = dataclasses.replace(lower, q_f0=higher.q_f0)
    assert spiral.best_candidate([higher, level]) == spiral.best_candidate([level, higher]) == level
    with pytest.raises(SpiralError, match="no candidate"):
        spiral.best_candidate([])


def test_target_below_one_least_turn_fails():
    least = min(spiral.model_inductance_h(
        Geometry(w, s, spiral._grid_up(spiral.min_diameter_um(w, s, 1), 0.01), 1), KIT)
        for w in spiral.SYNTHESIS_WIDTHS_UM for s in spiral.SYNTHESIS_SPACES_UM)
    with pytest.raises(SpiralError, match=rf"nearest reached is {least * 1e9:.4g} nH"):
        spiral.synthesize(0.99 * least, kit=KIT)


def test_target_out_of_reach_gives_the_best_reached():
    with pytest.raises(SpiralError, match=r"no geometry within 150 um reaches 10 nH; the nearest reached is"):
        spiral.synthesize(10e-9, kit=KIT)


@pytest.mark.parametrize("target, limit", [("1n", 150), (float("nan"), 150), (-1e-9, 150), (0, 150),
                                           (1e-9, 0), (1e-9, float("inf")), (None, 150)])
def test_synthesis_refuses_garbled_input(target, limit):
    with pytest.raises(SpiralError):
        spiral.synthesize(target, limit, KIT)


@pytest.mark.xfail(strict=True, reason="the model's least diameter for w 6.5, s 2.1 and two turns is 62.945 um, where "
                                       "the kit's PCell draws 62.946 um, so the geometry check accepts a d 1 nm below "
                                       "the PCell's own minimum")
def test_least_diameter_as_the_pcell_draws_it():
    assert spiral.min_diameter_um(6.5, 2.1, 2) == pytest.approx(62.946, abs=1e-4)


# TRANSIENT
# Both branches of the source-drive testbench with every inductor through the model. While the library took its
# values from temper, ngspice made each L a behavioural source, and Gear stopped here within the first fs.
ALL_SPIRALS = ("\n[drive.match]\nlead_series_pf = 0.8428\nlead_shunt_nh = 0.33\nlag_series_pf = 0.8428\n"
               "lag_shunt_nh = 0.33\n\n[spirals]\n"
               "combiner = { w_um = 6.5, s_um = 2.1, d_um = 119.35, turns = 2 }\n"
               "tank_lead = { w_um = 6.5, s_um = 2.1, d_um = 66.45, turns = 2 }\n"
               "tank_lag = { w_um = 12, s_um = 4, d_um = 112.17, turns = 1 }\n"
               "unilateral = { w_um = 6.5, s_um = 2.1, d_um = 63.43, turns = 2 }\n"
               "match = { w_um = 10, s_um = 4, d_um = 128.32, turns = 1 }\n")


def test_branch_transient_through_the_model_runs_with_gear(tmp_path):
    import time
    from phoutphase import branch, simulate

    path = tmp_path / "spirals.toml"
    path.write_text((branch.ROOT / "benches" / "branch" / "points" / "best_known_source.toml").read_text()
                    + ALL_SPIRALS)
    point = branch.load_point(path)
    tt = corners.pick(corners.load(branch.ROOT / corners.LIMITS), ["tt"])[0]
    deck = branch.render(point, tt)
    assert ".options method=gear" in deck.splitlines()
    assert deck.count(" inductor w=") == 7
    deck = re.sub(r"^\.tran .*$", ".tran 5e-13 2e-09 0 5e-13", deck, flags=re.MULTILINE)

    start = time.monotonic()
    files = simulate.run(deck, tmp_path / "run", [branch.WAVES], files={".spiceinit": corners.spiceinit()})
    elapsed = time.monotonic() - start
    times = np.loadtxt(files[branch.WAVES], skiprows=1)[:, 0]
    print(f"\n2 ns of the branch testbench with seven spirals in {elapsed:.2f} s")
    assert times[-1] == pytest.approx(2e-9, rel=1e-6)
    assert elapsed < 5
