import io
import os
import subprocess
import sys
import tomllib
from contextlib import redirect_stdout
from pathlib import Path

import klayout.db as db
import pytest

from phoutphase import cli, design
from phoutphase.layout import fingers, layers, pa_core

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "design" / "pa_cell.toml"
SMALL = ROOT / "tests" / "cases" / "pa_core_small.toml"
WIDE = ROOT / "tests" / "cases" / "pa_core_1200.toml"
GRID = 5  # nm
STACK_PITCH = 100_000  # nm between the two stacks of a doubled layout


def draw(folder, design_path, name="pa_core"):
    out = folder / f"{name}.gds"
    pa_core.write(design_path, out, folder / "magic")
    return out


def run(gds, design_path, cell="pa_core"):
    output = io.StringIO()
    with redirect_stdout(output):
        code = cli.main(["check-fingers", str(gds), cell, str(design_path)])
    return code, output.getvalue().splitlines()


def failures(lines):
    assert lines and all(line.startswith("fingers: FAIL, ") for line in lines), lines
    return [line.removeprefix("fingers: FAIL, ") for line in lines]


def pass_line(design_path, stacks=1):
    data = design.load(design_path)
    sizes = ", ".join(f"{side} {design.get(data, f'pa_core.{side}.nf')} x "
                      f"{design.get(data, f'pa_core.{side}.finger_w_um'):.3f} um" for side in ("lower", "upper"))
    return f"fingers: pass, stacks {stacks}, {sizes}"


# LAYOUT EDITS
def flat(gds):
    layout = db.Layout()
    layout.read(str(gds))
    layout.top_cell().flatten(True)
    return layout


def region(layout, layer):
    top = layout.top_cell()
    return db.Region(top.shapes(layout.layer(*layer))).merged()


def replace(layout, layer, new):
    shapes = layout.top_cell().shapes(layout.layer(*layer))
    shapes.clear()
    shapes.insert(new)


def rows(layout):
    """Channel boxes of each device, left to right, keyed lower and upper."""
    channels = (region(layout, layers.GATPOLY) & region(layout, layers.ACTIV)).merged()
    by_y = {}
    for channel in channels.each():
        by_y.setdefault(channel.bbox().center().y, []).append(channel.bbox())
    assert len(by_y) == 2
    lower, upper = (sorted(by_y[y], key=lambda box: box.left) for y in sorted(by_y))
    return {"lower": lower, "upper": upper}


def drop_finger(layout, side, index):
    channel = rows(layout)[side][index]
    replace(layout, layers.GATPOLY, region(layout, layers.GATPOLY) - db.Region(channel))


def add_finger(layout, side):
    # A gate in the middle of the first source or drain, with the usual end caps
    first, second = rows(layout)[side][:2]
    middle = (first.right + second.left) // 2
    middle -= middle % GRID
    gate = db.Box(middle - first.width() // 2, first.bottom - 180, middle + first.width() // 2, first.top + 180)
    replace(layout, layers.GATPOLY, region(layout, layers.GATPOLY) + db.Region(gate))


def stretch_finger(layout, side, index, step, notch=False):
    channel = rows(layout)[side][index]
    right = channel.left + channel.width() // 2 if notch else channel.right
    if step > 0:
        new = region(layout, layers.ACTIV) + db.Region(db.Box(channel.left, channel.top, right, channel.top + step))
    else:
        new = region(layout, layers.ACTIV) - db.Region(db.Box(channel.left, channel.top + step, right, channel.top))
    replace(layout, layers.ACTIV, new)


def write(layout, path):
    layout.write(str(path))
    return path


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    return draw(tmp_path_factory.mktemp("committed"), COMMITTED)


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    return draw(tmp_path_factory.mktemp("small"), SMALL)


def stack_sizes(design_path):
    data = design.load(design_path)
    keys = ("pa_core.l_um", "pa_core.lower.nf", "pa_core.lower.finger_w_um", "pa_core.upper.nf",
            "pa_core.upper.finger_w_um")
    return [design.get(data, key) for key in keys]


@pytest.fixture(scope="module")
def wide(tmp_path_factory, committed):
    # Two 240-finger devices take about 4.5 s in Magic, so the committed layout stands in when its stack is the same.
    if stack_sizes(COMMITTED) == stack_sizes(WIDE):
        return committed
    return draw(tmp_path_factory.mktemp("wide"), WIDE)


# PASSING LAYOUTS
def test_committed_design_passes(committed):
    code, lines = run(committed, COMMITTED)
    assert code == 0
    assert lines == [pass_line(COMMITTED)]


def test_small_unequal_stack_passes(small):
    code, lines = run(small, SMALL)
    assert code == 0
    assert lines == ["fingers: pass, stacks 1, lower 6 x 2.000 um, upper 4 x 2.000 um"]


def test_240_fingers_pass(wide):
    code, lines = run(wide, WIDE)
    assert code == 0
    assert lines == ["fingers: pass, stacks 1, lower 240 x 5.000 um, upper 240 x 5.000 um"]


# FINGER COUNT
@pytest.mark.parametrize("side", ["lower", "upper"])
def test_one_finger_short_names_the_device(tmp_path, small, side):
    layout = flat(small)
    drop_finger(layout, side, 1)
    code, lines = run(write(layout, tmp_path / "pa_core.gds"), SMALL)
    nf = {"lower": 6, "upper": 4}[side]
    assert code == 1
    messages = failures(lines)
    assert len(messages) == 1
    assert messages[0].startswith(f"gate fingers of the {side} device at ")
    assert messages[0].endswith(f": {nf - 1} found, {nf} expected")


def test_both_devices_short_are_both_named(tmp_path, small):
    layout = flat(small)
    drop_finger(layout, "upper", 0)
    drop_finger(layout, "lower", 5)
    code, lines = run(write(layout, tmp_path / "pa_core.gds"), SMALL)
    assert code == 1
    messages = failures(lines)
    assert [message.split(" at ")[0] for message in messages] == ["gate fingers of the lower device",
                                                                  "gate fingers of the upper device"]
    assert messages[0].endswith(": 5 found, 6 expected")
    assert messages[1].endswith(": 3 found, 4 expected")


@pytest.mark.parametrize("side", ["lower", "upper"])
def test_one_finger_too_many_fails(tmp_path, small, side):
    layout = flat(small)
    add_finger(layout, side)
    code, lines = run(write(layout, tmp_path / "pa_core.gds"), SMALL)
    nf = {"lower": 6, "upper": 4}[side]
    assert code == 1
    messages = failures(lines)
    assert len(messages) == 1
    assert messages[0].startswith(f"gate fingers of the {side} device at ")
    assert messages[0].endswith(f": {nf + 1} found, {nf} expected")


def test_swapped_devices_fail_on_both(tmp_path):
    lower = "[pa_core.lower]\nw_um = 12.0\nfinger_w_um = 2.0\nnf = 6\n"
    upper = "[pa_core.upper]\nw_um = 8.0\nfinger_w_um = 2.0\nnf = 4\n"
    text = SMALL.read_text()
    assert lower in text and upper in text
    swapped = tmp_path / "swapped.toml"
    text = text.replace(lower, lower.replace("lower", "upper")).replace(upper, upper.replace("upper", "lower"))
    swapped.write_text(text)
    code, lines = run(draw(tmp_path, swapped), SMALL)
    assert code == 1
    messages = failures(lines)
    assert messages[0].startswith("gate fingers of the lower device") and messages[0].endswith(": 4 found, 6 expected")
    assert messages[1].startswith("gate fingers of the upper device") and messages[1].endswith(": 6 found, 4 expected")


@pytest.mark.parametrize("side", ["lower", "upper"])
def test_240_fingers_one_short_fails(tmp_path, wide, side):
    layout = flat(wide)
    drop_finger(layout, side, 120)
    code, lines = run(write(layout, tmp_path / "pa_core.gds"), WIDE)
    assert code == 1
    messages = failures(lines)
    assert len(messages) == 1
    assert messages[0].startswith(f"gate fingers of the {side} device at ")
    assert messages[0].endswith(": 239 found, 240 expected")


# FINGER WIDTH
@pytest.mark.parametrize("side, step", [("lower", GRID), ("lower", -GRID), ("upper", GRID), ("upper", -GRID)])
def test_finger_one_grid_step_off_fails(tmp_path, small, side, step):
    layout = flat(small)
    stretch_finger(layout, side, 2, step)
    code, lines = run(write(layout, tmp_path / "pa_core.gds"), SMALL)
    assert code == 1
    messages = failures(lines)
    assert len(messages) == 1
    assert messages[0].startswith(f"finger width of the {side} device at ")
    assert f"1 of {6 if side == 'lower' else 4} fingers differ from 2.000 um, the first is " \
           f"{(2000 + step) / 1000:.3f} um wide" in messages[0]


@pytest.mark.parametrize("where", ["end", "side"])
def test_notched_finger_fails(tmp_path, small, where):
    layout = flat(small)
    if where == "end":
        stretch_finger(layout, "upper", 0, 50, notch=True)
    else:
        # A bite out of the channel's side leaves its height, and so its bounding box, as drawn
        channel = rows(layout)["upper"][0]
        middle = channel.center().y
        bite = db.Box(channel.left - 100, middle - 100, channel.left + 30, middle + 100)
        replace(layout, layers.ACTIV, region(layout, layers.ACTIV) - db.Region(bite))
    code, lines = run(write(layout, tmp_path / "pa_core.gds"), SMALL)
    assert code == 1
    messages = failures(lines)
    assert len(messages) == 1 and "the first is not a rectangle" in messages[0]


def test_design_width_one_grid_step_off_fails(tmp_path, small):
    case = tmp_path / "case.toml"
    case.write_text(SMALL.read_text().replace("w_um = 8.0\nfinger_w_um = 2.0", "w_um = 8.02\nfinger_w_um = 2.005"))
    code, lines = run(small, case)
    assert code == 1
    messages = failures(lines)
    assert len(messages) == 1
    assert messages[0].startswith("finger width of the upper device at ")
    assert "4 of 4 fingers differ from 2.005 um, the first is 2.000 um wide" in messages[0]


# STACKS
def doubled(small, tmp_path, short_index=None):
    layout = db.Layout()
    top = layout.create_cell("pa_core")
    for index in range(2):
        copy = flat(small)
        layout.dbu = copy.dbu
        if index == short_index:
            drop_finger(copy, "upper", 0)
        holder = layout.create_cell(f"stack_{index}")
        holder.copy_tree(copy.top_cell())
        top.insert(db.CellInstArray(holder.cell_index(), db.Trans(index * STACK_PITCH, 0)))
    return write(layout, tmp_path / "pa_core.gds")


def test_two_stacks_pass(tmp_path, small):
    code, lines = run(doubled(small, tmp_path), SMALL)
    assert code == 0
    assert lines == [pass_line(SMALL, stacks=2)]


@pytest.mark.parametrize("short_index", [0, 1])
def test_short_stack_found_in_either_order(tmp_path, small, short_index):
    code, lines = run(doubled(small, tmp_path, short_index), SMALL)
    assert code == 1
    messages = failures(lines)
    assert len(messages) == 1 and messages[0].endswith(": 3 found, 4 expected")
    left = min(box.left for box in rows(flat(small))["upper"])
    x = float(messages[0].split(" at (")[1].split(",")[0]) * 1000
    assert abs(x - (left + short_index * STACK_PITCH)) < STACK_PITCH / 2


# DEVICES THAT CANNOT BE ATTRIBUTED
def test_single_device_fails(tmp_path, small):
    layout = flat(small)
    upper = db.Box()
    for box in rows(layout)["upper"]:
        upper += box
    replace(layout, layers.ACTIV, region(layout, layers.ACTIV) - db.Region(upper))
    code, lines = run(write(layout, tmp_path / "pa_core.gds"), SMALL)
    assert code == 1
    assert failures(lines)[0].startswith("cannot tell the lower from the upper device: 1 devices in the stack at ")


def test_third_device_in_the_stack_fails(tmp_path, small):
    layout = flat(small)
    lower = rows(layout)["lower"][0]
    extra = db.Box(lower.left - 500, lower.bottom - 3000, lower.right + 500, lower.bottom - 2000)
    replace(layout, layers.ACTIV, region(layout, layers.ACTIV) + db.Region(extra))
    gate = db.Box(lower.left, extra.bottom - 180, lower.right, extra.top + 180)
    replace(layout, layers.GATPOLY, region(layout, layers.GATPOLY) + db.Region(gate))
    code, lines = run(write(layout, tmp_path / "pa_core.gds"), SMALL)
    assert code == 1
    assert failures(lines)[0].startswith("cannot tell the lower from the upper device: 3 devices in the stack at ")


def test_layout_without_gates_fails(tmp_path, small):
    layout = flat(small)
    replace(layout, layers.GATPOLY, db.Region())
    code, lines = run(write(layout, tmp_path / "pa_core.gds"), SMALL)
    assert code == 1
    assert failures(lines) == ["no transistor in pa_core"]


# INPUTS THAT CANNOT BE CHECKED
def test_missing_gds_fails(tmp_path):
    code, lines = run(tmp_path / "pa_core.gds", SMALL)
    assert code == 1
    assert failures(lines) == [f"GDS not found: {tmp_path / 'pa_core.gds'}"]


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "pa_core.gds"
    path.write_bytes(bytes((index * 131 + 7) % 256 for index in range(4096)))
    code, lines = run(path, SMALL)
    assert code == 1
    assert failures(lines)[0].startswith("cannot read GDS")


def test_wrong_cell_fails(small):
    code, lines = run(small, SMALL, cell="pa_cell")
    assert code == 1
    assert failures(lines)[0].startswith("no cell pa_cell in ")


@pytest.mark.parametrize("old, new, says", [
    ("[pa_core]", "[pa_core", "not valid TOML"),
    ("nf = 4\n", "", "missing key pa_core.upper.nf"),
    ("nf = 6\n", "nf = 6.5\n", "pa_core.lower.nf must be a whole number"),
], ids=["garbled", "missing key", "fractional count"])
def test_bad_design_fails(tmp_path, small, old, new, says):
    case = tmp_path / "case.toml"
    text = SMALL.read_text()
    assert old in text
    case.write_text(text.replace(old, new, 1))
    code, lines = run(small, case)
    assert code == 1
    messages = failures(lines)
    assert len(messages) == 1 and messages[0].startswith("design: ") and says in messages[0]


def test_missing_design_fails(tmp_path, small):
    code, lines = run(small, tmp_path / "none.toml")
    assert code == 1
    assert failures(lines)[0].startswith("design: can't read ")


# COMMAND LINE AND SIGNOFF
@pytest.mark.parametrize("design_path, expected", [(SMALL, 0), (COMMITTED, 1)])
def test_module_exit_code(small, design_path, expected):
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join([str(ROOT / "src"), os.environ.get("PYTHONPATH", "")]))
    completed = subprocess.run(
        [sys.executable, "-m", "phoutphase", "check-fingers", str(small), "pa_core", str(design_path)],
        capture_output=True, text=True, env=environment, timeout=60,
    )
    assert completed.returncode == expected, completed.stdout + completed.stderr
    assert completed.stdout.startswith("fingers: pass" if expected == 0 else "fingers: FAIL")


def test_fault_entry_matches_the_fail_line(tmp_path, small):
    entries = tomllib.loads((ROOT / "signoff" / "pa_cell.toml").read_text())["fault"]
    entry = next(entry for entry in entries if entry.get("command") == "make check-fingers")
    assert entry["patch"] == "tests/faults/finger_dropped.patch"
    layout = flat(small)
    drop_finger(layout, "upper", 3)
    code, lines = run(write(layout, tmp_path / "pa_core.gds"), SMALL)
    assert code == 1
    assert entry["says"] in lines[0]
