import math
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from phoutphase import design, floorplan, spiral
from phoutphase.floorplan import Capacitor, FloorplanError, Parts
from phoutphase.spiral import Geometry

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "pa_cell.toml"
KIT = spiral.kit_values()
SPIRAL_LD = Geometry(6.0, 2.1, 110.0, 2)

# signoff's lvs figure spiral_ld.area_um2 of the built cell (make layout netlist, then
# signoff run signoff/pa_cell.toml --only lvs)
SIGNOFF_SPIRAL_LD_UM2 = 39894.0

# "pa_core", section Figures at 80 and 240 fingers, cell size at 240 fingers
STACK_UM = (131.18, 27.88)


def seven(geometry):
    return tuple((name, geometry) for name, _ in floorplan.SPIRALS)


# SPIRAL FOOTPRINT
# 138.22 + 2 x 30.01 = 198.24 um across, and 1 um of pins and 2 um of port stubs below: 198.24 x 201.24 um
def test_spiral_cell_against_signoff():
    width, height = floorplan.spiral_footprint_um(SPIRAL_LD)
    assert (width, height) == (pytest.approx(198.24), pytest.approx(201.24))
    estimate = width * height
    plain = (SPIRAL_LD.outer_um + 2 * 30) ** 2
    print(f"\nspiral_ld: estimate {estimate:.1f} um2, signoff {SIGNOFF_SPIRAL_LD_UM2:.0f} um2 "
          f"({(estimate / SIGNOFF_SPIRAL_LD_UM2 - 1) * 100:+.2f} %); a square of outer + 2 x 30 um gives "
          f"{plain:.1f} um2 ({(plain / SIGNOFF_SPIRAL_LD_UM2 - 1) * 100:+.2f} %)")
    assert estimate == pytest.approx(SIGNOFF_SPIRAL_LD_UM2, rel=0.10)


def test_sized_spiral_cell_against_signoff():
    # the sized spiral_ld (w 6.5, s 2.1, d 66.45, two turns), 25,022 um2 in signoff's lvs report of the built cell
    width, height = floorplan.spiral_footprint_um(Geometry(6.5, 2.1, 66.45, 2))
    assert width * height == pytest.approx(25022.0, rel=0.01)


@pytest.mark.parametrize("geometry", [SPIRAL_LD, Geometry(10, 4, 128.33, 1)])
def test_spiral_footprint_against_the_drawn_cell(tmp_path, geometry):
    from phoutphase.layout import spiral as layout_spiral

    out = tmp_path / "spiral.gds"
    box = layout_spiral.build(layout_spiral.Geometry(geometry.width_um, geometry.space_um, geometry.diameter_um,
                                                     geometry.turns), "spiral_test", out)
    width, height = floorplan.spiral_footprint_um(geometry)
    assert box.width() / 1000 == pytest.approx(width, abs=2e-3)
    assert box.height() / 1000 == pytest.approx(height, abs=2e-3)


# SPIRAL ROW
def test_spirals_abutted_where_coupling_allows():
    area, pitches = floorplan.spiral_row(seven(SPIRAL_LD), KIT)
    width, height = floorplan.spiral_footprint_um(SPIRAL_LD)
    assert pitches == [pytest.approx(width)] * 6
    assert area == pytest.approx(7 * width * height)


def test_coupling_widens_the_pitch():
    # with a limit of 0.005, spiral_ld pairs must stand apart further than their keep-outs
    area, pitches = floorplan.spiral_row(seven(SPIRAL_LD)[:2], KIT, 0.005)
    width, height = floorplan.spiral_footprint_um(SPIRAL_LD)
    spacing = spiral.least_spacing_um(SPIRAL_LD, SPIRAL_LD, 0.005, KIT)
    assert spacing > width
    assert pitches == [pytest.approx(spacing)]
    assert area == pytest.approx(2 * width * height + (spacing - width) * height)


# CAPACITORS
# edges of 0.6 um (Mim_c): 2 x 21.195^2 + 4 x 73.985^2 + 2 x 71.375^2 + 13.46^2 + 2 x 73.985^2 + 4 x 64.165^2
# + 2 x 24.85^2 + 69.72^2 + 12 x 73.985^2 = 898.5 + 21895.1 + 10188.8 + 181.2 + 10947.6 + 16468.6 + 1235.0
# + 4860.9 + 65685.4 = 132361.1 um2
def test_capacitors_by_hand():
    capacitors = floorplan.capacitors_from_design(tomllib.loads(DESIGN.read_text()))
    edge = floorplan.mim_edge_um()
    assert edge == 0.6
    # two 10 x 10 um plates, each with the 0.6 um margin on every side: 2 x 11.2^2 = 250.88 um2
    assert floorplan.capacitor_area_um2(10.0, 10.0, 2, edge) == pytest.approx(250.88, abs=1e-9)
    total = sum(c.count * floorplan.capacitor_area_um2(c.width_um, c.length_um, c.plates, edge) for c in capacitors)
    by_hand = sum(c.count * c.plates * (c.width_um + 2 * edge) * (c.length_um + 2 * edge) for c in capacitors)
    assert total == pytest.approx(by_hand, rel=1e-12)


def test_capacitor_without_a_count_fails():
    data = tomllib.loads(DESIGN.read_text())
    data["spare"] = {"cap": {"w_um": 10.0, "l_um": 10.0, "m": 1, "c_pf": 0.15}}
    with pytest.raises(FloorplanError, match=r"\[spare.cap\] has no count"):
        floorplan.capacitors_from_design(data)


def test_mim_edge_without_the_kit_fails(tmp_path):
    with pytest.raises(FloorplanError, match="can't read"):
        floorplan.mim_edge_um(tmp_path / "nokit")


# STACK OUTLINE
def test_stack_outline_from_gds(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pa_core")
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 131180, 27880))
    path = tmp_path / "pa_core.gds"
    layout.write(str(path))
    assert floorplan.stack_outline_um(path) == (pytest.approx(131.18), pytest.approx(27.88))
    with pytest.raises(FloorplanError, match="no drawn cell"):
        floorplan.stack_outline_um(path, "nokit")
    with pytest.raises(FloorplanError, match="no GDS file"):
        floorplan.stack_outline_um(tmp_path / "missing.gds")


# AREA ROW
def test_area_row_read_by_name(tmp_path):
    assert floorplan.area_limit_um2() == 800000.0
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "psat"\nmin = 8\n')
    with pytest.raises(FloorplanError, match="0 rows named area"):
        floorplan.area_limit_um2(limits)
    limits.write_text('[[spec]]\nname = "area"\nunit = "um2"\nmin = 8\n')
    with pytest.raises(FloorplanError, match="no max"):
        floorplan.area_limit_um2(limits)
    with pytest.raises(FloorplanError, match="can't read"):
        floorplan.area_limit_um2(tmp_path / "missing.toml")


def test_area_just_past_the_row():
    limit = floorplan.area_limit_um2()
    base = floorplan.cell_area(Parts(seven(SPIRAL_LD), (), (1.0, 1.0)), KIT)
    placed = base.total_um2 / (1 + floorplan.ROUTING_SHARE) - floorplan.STACKS * 1.0

    # stacks sized so that the total lands 1 um2 either side of the row
    for margin, over in ((-1.0, False), (1.0, True)):
        stack_um2 = ((limit + margin) / (1 + floorplan.ROUTING_SHARE) - placed) / floorplan.STACKS
        area = floorplan.cell_area(Parts(seven(SPIRAL_LD), (), (stack_um2 / 100, 100.0)), KIT)
        assert area.total_um2 == pytest.approx(limit + margin, abs=1e-6)
        assert area.over_limit is over


# WHOLE CELL
def test_whole_cell_from_the_design():
    data = tomllib.loads(DESIGN.read_text())
    sized = floorplan.spirals_from_design(data, KIT)
    parts = Parts(tuple((name, found.geometry) for name, found in sized), floorplan.capacitors_from_design(data),
                  STACK_UM)
    area = floorplan.cell_area(parts, KIT)
    rows = dict(area.parts)
    print("\n" + "\n".join(f"{name}  {value:.0f} um2" for name, value in area.parts)
          + f"\ntotal  {area.total_um2:.0f} um2 against {area.limit_um2:.0f} um2")
    assert rows["routing"] == pytest.approx((rows["spirals"] + rows["capacitors"] + rows["stacks"]) / 3)
    assert rows["stacks"] == pytest.approx(2 * 131.18 * 27.88)
    assert area.total_um2 == pytest.approx(sum(rows.values()))
    assert not area.over_limit


def test_spirals_taken_as_drawn():
    # Lc as the trial of a spec with spiral.combiner.width_um = 6 draws it, not the synthesis's 6.5 um
    data = tomllib.loads(DESIGN.read_text())
    data["combiner"]["lead"].update(width_um=6.0, diameter_um=118.13)
    found = dict(floorplan.spirals_from_design(data, KIT))
    assert found["lc"].geometry == Geometry(6.0, 2.1, 118.13, 2)
    assert found["lc"].l_h == pytest.approx(1.114e-9, rel=5e-3)
    assert found["ld_lead"].geometry == Geometry(6.5, 2.1, 66.45, 2)


def test_spiral_without_its_geometry_fails():
    data = tomllib.loads(DESIGN.read_text())
    del data["trap"]["turns"]
    with pytest.raises(design.DesignError, match="missing key trap.turns"):
        floorplan.spirals_from_design(data, KIT)


@pytest.mark.parametrize("parts, message", [
    ("parts", "must be a Parts"),
    (Parts(seven(SPIRAL_LD)[:6], (), STACK_UM), "7 spirals, not 6"),
    (Parts(seven(SPIRAL_LD), (), (131.18, -1.0)), "positive number"),
    (Parts(seven(SPIRAL_LD), (), (131.18,)), r"\(width, height\)"),
    (Parts(seven(SPIRAL_LD), (Capacitor("vdd.cap", 72.785, 72.785, 0, 1),), STACK_UM), "m must be"),
    (Parts(seven(SPIRAL_LD), (Capacitor("vdd.cap", "72", 72.785, 1, 1),), STACK_UM), "positive number"),
    (Parts(seven({"w": 6}), (), STACK_UM), "must be a Geometry"),
])
def test_garbled_parts_fail(parts, message):
    with pytest.raises(FloorplanError, match=message):
        floorplan.cell_area(parts, KIT)
