from pathlib import Path

import klayout.db as db
import pytest

from phoutphase import cli, design
from phoutphase.layout import layers, magic, pa_core

SMALL = Path(__file__).parent / "cases" / "pa_core_small.toml"
PORTS = {
    "gate_lower": layers.METAL3,
    "gate_upper": layers.METAL3,
    "mid": layers.METAL3,
    "drain": layers.TOPMETAL2,
    "vss": layers.TOPMETAL1,
}


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def build(tmp_path, design_path):
    out = tmp_path / "pa_core.gds"
    pa_core.write(design_path, out, tmp_path / "magic")
    return read(out)


def gate_rows(layout):
    """Count of gate fingers (GatPoly over Activ) in each row, bottom row first."""
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*layers.GATPOLY)))
    activ = db.Region(top.begin_shapes_rec(layout.layer(*layers.ACTIV)))
    rows = {}
    for gate in (poly & activ).merged().each():
        rows.setdefault(gate.bbox().center().y, []).append(gate)
    return [len(rows[y]) for y in sorted(rows)]


def top_region(layout, layer):
    top = layout.top_cell()
    return db.Region(top.shapes(layout.layer(*layer))).merged()


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    return build(tmp_path_factory.mktemp("committed"), "design/pa_cell.toml")


# STRUCTURE
def test_one_top_cell(committed):
    assert [cell.name for cell in committed.top_cells()] == ["pa_core"]


def test_fingers_match_design(committed):
    data = design.load("design/pa_cell.toml")
    assert gate_rows(committed) == [data["pa_core"]["lower"]["nf"], data["pa_core"]["upper"]["nf"]]


@pytest.mark.parametrize("lower, upper", [(6, 4), (4, 6)])
def test_fingers_follow_each_device(tmp_path, lower, upper):
    text = SMALL.read_text()
    for side, old_nf, new_nf in (("lower", 6, lower), ("upper", 4, upper)):
        old = f"[pa_core.{side}]\nw_um = {2.0 * old_nf}\nfinger_w_um = 2.0\nnf = {old_nf}\n"
        assert old in text
        text = text.replace(old, f"[pa_core.{side}]\nw_um = {2.0 * new_nf}\nfinger_w_um = 2.0\nnf = {new_nf}\n")
    case = tmp_path / "case.toml"
    case.write_text(text)
    assert gate_rows(build(tmp_path, case)) == [lower, upper]


def test_port_labels_on_metal(committed):
    top = committed.top_cell()
    for name, metal in PORTS.items():
        texts = [shape.text for shape in top.shapes(committed.layer(metal[0], layers.TEXT)).each()
                 if shape.is_text() and shape.text.string == name]
        assert len(texts) == 1, name
        spot = db.Region(db.Box(texts[0].x - 5, texts[0].y - 5, texts[0].x + 5, texts[0].y + 5))
        assert (spot - top_region(committed, metal)).is_empty(), name


def test_guard_ring_is_closed_round_the_gates(committed):
    poly = db.Region(committed.top_cell().begin_shapes_rec(committed.layer(*layers.GATPOLY)))
    for layer in (layers.ACTIV, layers.PSD, layers.METAL1):
        ring = list(top_region(committed, layer).each())
        assert len(ring) == 1 and ring[0].holes() == 1, layer
        hole = db.Region(db.Polygon(list(ring[0].each_point_hole(0))))
        assert (poly - hole).is_empty(), layer
    assert (top_region(committed, layers.ACTIV) - top_region(committed, layers.PSD)).is_empty()


def test_wrong_stripe_count_stops(committed):
    with pytest.raises(pa_core.LayoutError, match="expected 82 and 2"):
        pa_core.device_geometry(committed.cell("pa_core_lower_nmos"), 81)


# BAD INPUT
def test_bad_design_names_the_key(tmp_path, capsys):
    case = tmp_path / "case.toml"
    case.write_text(SMALL.read_text().replace("nf = 4\n", ""))
    out = tmp_path / "pa_core.gds"
    assert cli.main(["layout", str(case), "pa_core", str(out)]) == 1
    assert "pa_core.upper.nf" in capsys.readouterr().err
    assert not out.exists()


def test_garbled_design_stops(tmp_path, capsys):
    case = tmp_path / "case.toml"
    case.write_text(SMALL.read_text().replace("[pa_core]", "[pa_core"))
    assert cli.main(["layout", str(case), "pa_core", str(tmp_path / "pa_core.gds")]) == 1
    assert "not valid TOML" in capsys.readouterr().err


def test_usage(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["layout", "design/pa_cell.toml"])
    assert stop.value.code == 2
    assert "usage: phoutphase layout" in capsys.readouterr().err


def test_unknown_cell_is_refused(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["layout", "design/pa_cell.toml", "pa_cored", "out.gds"])
    assert stop.value.code == 2
    assert "no generator for cell 'pa_cored'" in capsys.readouterr().err


# MAGIC RUNNER
def test_changed_parameter_stops(tmp_path):
    with pytest.raises(magic.MagicError, match=r"w = 0\.05 was changed"):
        magic.generate("sg13_lv_nmos", {"w": 0.05, "l": 0.13, "nf": 2}, out_dir=tmp_path)


def test_unknown_device_stops(tmp_path):
    with pytest.raises(magic.MagicError, match="invalid command name \"sg13g2::nodevice_defaults\""):
        magic.generate("nodevice", {"w": 1.0}, out_dir=tmp_path)


def test_missing_magic_stops(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(magic.MagicError, match="not on PATH"):
        magic.generate("sg13_lv_nmos", {"w": 1.0}, out_dir=tmp_path)


def test_missing_kit_stops(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(magic.MagicError, match="no kit"):
        magic.generate("sg13_lv_nmos", {"w": 1.0}, out_dir=tmp_path)


def test_unsafe_value_is_refused():
    with pytest.raises(magic.MagicError, match="can't be passed"):
        magic.tcl_word("1; exit")


def test_generator_draws_about_the_origin(tmp_path):
    # inductor2 reads the box in internal units; in microns its port stubs land about 20 mm away
    gds = magic.generate("inductor2", {"width": 2.0, "space": 2.1, "diameter": 25.35, "turns": 1}, out_dir=tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    assert max(abs(box.left), abs(box.right), abs(box.bottom), abs(box.top)) < 200
