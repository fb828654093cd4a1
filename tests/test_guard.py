import io
import json
import os
import re
import subprocess
import sys
from contextlib import redirect_stdout
from pathlib import Path

import klayout.db as db
import pytest

from cases import guard as cases
from cases.guard import Guard
from phoutphase import cli
from phoutphase.layout import guard, layers

NARROW_WIDTH = round(guard.MIN_RING_WIDTH - cases.GRID, 3)
KIT_TECH = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"


def run(tmp_path, guards, cell="pa_core", **options):
    path = cases.write(cases.build(guards, **options), tmp_path / "pa_core.gds")
    return run_file(path, cell)


def run_file(path, cell="pa_core"):
    output = io.StringIO()
    with redirect_stdout(output):
        code = cli.main(["check-guard", str(path), cell])
    return code, output.getvalue().splitlines()


def failures(lines):
    assert lines and all(line.startswith("guard ring: FAIL, ") for line in lines), lines
    return [line.removeprefix("guard ring: FAIL, ") for line in lines]


def x_of(message):
    return float(re.search(r"\((-?[\d.]+), (-?[\d.]+)\)$", message).group(1))


# PASSING RINGS
def test_closed_ring_at_minimum_width_passes(tmp_path):
    code, lines = run(tmp_path, [Guard()])
    assert code == 0
    assert lines == ["guard ring: pass, stacks 1, rings 1, least ring width 0.300 um"]


def test_tie_through_every_via_to_topmetal2_passes(tmp_path):
    code, lines = run(tmp_path, [Guard(label_on="TopMetal2")])
    assert code == 0, lines


def test_label_on_pin_datatype_passes(tmp_path):
    code, lines = run(tmp_path, [Guard(label_datatype=layers.PIN)])
    assert code == 0, lines


@pytest.mark.parametrize("widths", [(0.3, 0.5), (0.5, 0.3)])
def test_least_width_is_reported_in_either_order(tmp_path, widths):
    code, lines = run(tmp_path, [Guard(width=width) for width in widths])
    assert code == 0
    assert lines == ["guard ring: pass, stacks 2, rings 2, least ring width 0.300 um"]


@pytest.mark.parametrize("gap, stacks", [(guard.STACK_DISTANCE, 1), (guard.STACK_DISTANCE + cases.GRID, 2)])
def test_devices_within_stack_distance_form_one_stack(tmp_path, gap, stacks):
    code, lines = run(tmp_path, [Guard()], gap=gap)
    assert code == 0
    assert lines == [f"guard ring: pass, stacks {stacks}, rings 1, least ring width 0.300 um"]


def test_ring_around_one_device_of_a_stack_fails(tmp_path):
    gap = 1.9
    layout = cases.build([None], gap=gap)
    cases.ring(layout, layout.cell("pa_core"), (0.0, -0.18, 4.0, 2.18), Guard(), clearance=0.5)
    code, lines = run_file(cases.write(layout, tmp_path / "pa_core.gds"))
    assert code == 1
    assert failures(lines) == [f"{guard.NO_RING} {cases.stack_center(0, gap)}"]


def test_ring_that_touches_the_devices_passes(tmp_path):
    # The ring's inner edge abuts both devices' Activ, as a butted source tap would.
    layout = cases.build([None])
    cases.ring(layout, layout.cell("pa_core"), (0.0, -1.0, 4.0, 6.0), Guard(), clearance=0.0)
    code, lines = run_file(cases.write(layout, tmp_path / "pa_core.gds"))
    assert code == 0, lines
    assert lines == ["guard ring: pass, stacks 1, rings 1, least ring width 0.300 um"]


def box_region(x1, y1, x2, y2):
    return db.Region(db.Box(cases.um(x1), cases.um(y1), cases.um(x2), cases.um(y2)))


@pytest.mark.parametrize("stack, inside", [
    ((5.0, 5.0, 8.0, 8.0), True),
    ((2.0, 2.0, 8.0, 8.0), False),     # corners in the hole's box, one corner over the tap block
])
def test_hole_box_alone_does_not_enclose(stack, inside):
    # Ring 0..10 um with a tap block 1..4 um in its lower-left inner corner, so the hole is L-shaped.
    taps = (box_region(0, 0, 10, 10) - box_region(1, 1, 9, 9)) + box_region(1, 1, 4, 4)
    rings = guard.find_rings(taps.merged())
    assert len(rings) == 1
    assert guard.encloses(rings[0], box_region(*stack)) is inside


# BROKEN RINGS
def test_gap_of_one_grid_step_fails(tmp_path):
    code, lines = run(tmp_path, [Guard(gap=cases.GRID)])
    assert code == 1
    assert failures(lines) == [f"{guard.NO_RING} {cases.stack_center(0)}"]


def test_gate_poly_across_the_ring_breaks_it(tmp_path):
    code, lines = run(tmp_path, [Guard(poly_across=True)])
    assert code == 1
    messages = failures(lines)
    assert len(messages) == 1 and messages[0].startswith(guard.NO_RING)


def test_ring_one_grid_step_narrow_fails(tmp_path):
    code, lines = run(tmp_path, [Guard(width=NARROW_WIDTH)])
    assert code == 1
    messages = failures(lines)
    assert len(messages) == 1 and messages[0].startswith(guard.NARROW)


@pytest.mark.parametrize("narrow_index", [0, 1])
def test_narrow_ring_found_in_either_order(tmp_path, narrow_index):
    guards = [Guard(width=0.5), Guard(width=0.5)]
    guards[narrow_index] = Guard(width=NARROW_WIDTH)
    code, lines = run(tmp_path, guards)
    assert code == 1
    messages = failures(lines)
    assert len(messages) == 1 and messages[0].startswith(guard.NARROW)
    assert abs(x_of(messages[0]) - narrow_index * cases.PITCH) < cases.PITCH / 2


def test_missing_ring_fails(tmp_path):
    code, lines = run(tmp_path, [None])
    assert code == 1
    assert failures(lines) == [f"{guard.NO_RING} {cases.stack_center(0)}"]


@pytest.mark.parametrize("ringed_index", [0, 1])
def test_one_of_two_stacks_ringed_fails_in_either_order(tmp_path, ringed_index):
    guards = [None, None]
    guards[ringed_index] = Guard()
    code, lines = run(tmp_path, guards)
    assert code == 1
    assert failures(lines) == [f"{guard.NO_RING} {cases.stack_center(1 - ringed_index)}"]


# SUPPLY TIE
@pytest.mark.parametrize(
    "spec",
    [
        Guard(contacts=False),
        Guard(tie="open"),
        Guard(tie="mim"),
        Guard(tie="subcell"),
        Guard(label_datatype=layers.DRAWING),
    ],
    ids=["no contact", "no via to the label", "through a MIM capacitor", "label in a subcell", "label on drawing"],
)
def test_ring_not_tied_fails(tmp_path, spec):
    code, lines = run(tmp_path, [spec])
    assert code == 1
    assert failures(lines) == [f"{guard.NOT_TIED} {cases.stack_center(0)}"]


@pytest.mark.parametrize("open_index", [0, 1])
def test_untied_ring_found_in_either_order(tmp_path, open_index):
    guards = [Guard(), Guard()]
    guards[open_index] = Guard(tie="open")
    code, lines = run(tmp_path, guards)
    assert code == 1
    assert failures(lines) == [f"{guard.NOT_TIED} {cases.stack_center(open_index)}"]


# INPUTS THAT CANNOT BE CHECKED
def test_missing_gds_fails(tmp_path):
    code, lines = run_file(tmp_path / "pa_core.gds")
    assert code == 1
    assert failures(lines)[0].startswith("GDS not found")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "pa_core.gds"
    path.write_bytes(bytes((index * 131 + 7) % 256 for index in range(4096)))
    code, lines = run_file(path)
    assert code == 1
    assert failures(lines)[0].startswith("cannot read GDS")


def test_truncated_gds_fails(tmp_path):
    path = cases.write(cases.build([Guard()]), tmp_path / "pa_core.gds")
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    code, lines = run_file(path)
    assert code == 1
    assert failures(lines)[0].startswith("cannot read GDS")


def test_wrong_cell_name_fails(tmp_path):
    code, lines = run(tmp_path, [Guard()], cell="pa_cell")
    assert code == 1
    assert failures(lines)[0].startswith("no cell pa_cell")


def test_layout_without_transistor_fails(tmp_path):
    code, lines = run(tmp_path, [Guard()], devices=False)
    assert code == 1
    assert failures(lines) == ["no transistor in pa_core"]


# COMMAND LINE
@pytest.mark.parametrize("spec, expected", [(Guard(), 0), (None, 1)])
def test_module_exit_code(tmp_path, spec, expected):
    path = cases.write(cases.build([spec]), tmp_path / "pa_core.gds")
    source = Path(guard.__file__).parents[2]
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join([str(source), os.environ.get("PYTHONPATH", "")]))
    completed = subprocess.run(
        [sys.executable, "-m", "phoutphase", "check-guard", str(path), "pa_core"],
        capture_output=True, text=True, env=environment, timeout=60,
    )
    assert completed.returncode == expected, completed.stdout + completed.stderr
    assert completed.stdout.startswith("guard ring: pass" if expected == 0 else "guard ring: FAIL")


# KIT NUMBERS
def test_minimum_width_and_grid_follow_the_kit_rules():
    rules = json.loads((KIT_TECH / "drc" / "rule_decks" / "sg13g2_tech_default.json").read_text())["drc_rules"]
    assert rules["Cnt_a"] + 2 * rules["Cnt_c"] == pytest.approx(guard.MIN_RING_WIDTH)
    assert rules["grid"] == pytest.approx(cases.GRID)


def test_layer_numbers_follow_the_kit_layer_table():
    text = (KIT_TECH / "sg13g2.lyp").read_text()
    table = dict(re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)(?:@\d+)?</source>", text))
    expected = {
        "Activ.drawing": layers.ACTIV,
        "GatPoly.drawing": layers.GATPOLY,
        "pSD.drawing": layers.PSD,
        "NWell.drawing": layers.NWELL,
        "IND.drawing": layers.IND,
        "IND.pin": layers.IND_PIN,
        "IND.text": layers.IND_TEXT,
        "MIM.drawing": layers.MIM,
        "TEXT.drawing": layers.TEXT_DRAWING,
        "Metal1.pin": layers.METAL1_PIN,
        "Metal1.text": layers.METAL1_TEXT,
        "TopMetal1.pin": layers.TOPMETAL1_PIN,
        "TopMetal1.text": layers.TOPMETAL1_TEXT,
    }
    for name, layer in layers.STACK:
        number = layer[0]
        assert layer == (number, layers.DRAWING), name
        expected[f"{name}.drawing"] = layer
        if "Metal" in name:
            expected[f"{name}.pin"] = (number, layers.PIN)
            expected[f"{name}.text"] = (number, layers.TEXT)
            expected[f"{name}.res"] = (number, layers.RESISTOR)
    for name, (layer, datatype) in expected.items():
        assert table.get(name) == f"{layer}/{datatype}", name
