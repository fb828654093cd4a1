import re
import tomllib
from pathlib import Path

import pytest

from phoutphase import cli, design, params

GOOD = """
[pa_core]
l_um = 0.13
[pa_core.lower]
w_um = 400.0
finger_w_um = 5.0
nf = 80
[pa_core.upper]
w_um = 400.0
finger_w_um = 5.0
nf = 80
[spiral_ld]
width_um = 6.0
space_um = 2.1
diameter_um = 110.0
turns = 2
"""


def write(tmp_path, text):
    path = tmp_path / "pa_cell.toml"
    path.write_text(text)
    return path


def test_committed_design_loads():
    data = design.load("design/pa_cell.toml")
    assert data["pa_core"]["lower"]["nf"] >= 1


def test_good_design(tmp_path):
    data = design.load(write(tmp_path, GOOD))
    assert data["spiral_ld"]["turns"] == 2


@pytest.mark.parametrize("old, new, key", [
    ("nf = 80\n[pa_core.upper]", "nf = 80.0\n[pa_core.upper]", "pa_core.lower.nf"),
    ("turns = 2", "turns = 0", "spiral_ld.turns"),
    ("space_um = 2.1", "space_um = -2.1", "spiral_ld.space_um"),
    ("space_um = 2.1", "space_um = 'wide'", "spiral_ld.space_um"),
    ("space_um = 2.1", "space_um = nan", "spiral_ld.space_um"),
    ("space_um = 2.1", "space_um = true", "spiral_ld.space_um"),
    ("l_um = 0.13", "l_um = 0.1301", "pa_core.l_um"),
    ("space_um = 2.1", "space_mm = 2.1", "spiral_ld.space_mm"),
])
def test_bad_key_is_named(tmp_path, old, new, key):
    with pytest.raises(design.DesignError, match=key.replace(".", r"\.")):
        design.load(write(tmp_path, GOOD.replace(old, new, 1)))


@pytest.mark.parametrize("line, accepted", [
    ("c_pf = 0.227", True), ("c_pf = 0.0", False), ("c_pf = -0.227", False),
    ("l_nh = 1.114", True), ("r_ohm = 0.0", False), ("available_dbm = -3.5", True), ("available_dbm = inf", False),
    ("m = 2", True), ("m = 2.0", False), ("w_um = 1.0025", False), ("w_um = 1.005", True),
])
def test_keys_are_checked_by_suffix(tmp_path, line, accepted):
    path = write(tmp_path, GOOD + "[extra.part]\n" + line + "\n")
    if accepted:
        design.load(path)
    else:
        with pytest.raises(design.DesignError, match=r"extra\.part\." + line.split()[0]):
            design.load(path)


def test_get_names_the_missing_part():
    data = design.check(tomllib.loads(GOOD))
    assert design.get(data, "pa_core.lower.nf") == 80
    with pytest.raises(design.DesignError, match=r"missing key spiral_ld\.diameter_mm"):
        design.get(data, "spiral_ld.diameter_mm")
    with pytest.raises(design.DesignError, match=r"missing table \[pa_core\.middle\]"):
        design.get(data, "pa_core.middle.nf")
    with pytest.raises(design.DesignError, match=r"missing table \[spiral\]"):
        design.get(data, "spiral.turns")


def without(key):
    """GOOD less the line of one dotted key."""
    table, name = key.rsplit(".", 1)
    lines, current = [], ""
    for line in GOOD.splitlines():
        if line.startswith("["):
            current = line.strip("[]")
        if not (current == table and line.startswith(f"{name} =")):
            lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("key", ["pa_core.l_um", "pa_core.lower.nf", "pa_core.upper.finger_w_um"])
def test_pa_core_generator_names_a_missing_key(tmp_path, capsys, key):
    path = write(tmp_path, without(key))
    assert cli.main(["layout", str(path), "pa_core", str(tmp_path / "out.gds")]) == 1
    assert f"missing key {key}" in capsys.readouterr().err
    assert not (tmp_path / "out.gds").exists()


def test_spiral_generator_names_a_missing_key(tmp_path, capsys):
    path = write(tmp_path, without("spiral_ld.diameter_um"))
    assert cli.main(["layout", str(path), "spiral_ld", str(tmp_path / "out.gds")]) == 1
    assert "missing key spiral_ld.diameter_um" in capsys.readouterr().err


def test_width_must_equal_fingers(tmp_path):
    with pytest.raises(design.DesignError, match=r"pa_core\.upper\.w_um"):
        design.load(write(tmp_path, GOOD.replace("w_um = 400.0\nfinger_w_um = 5.0\nnf = 80\n[spiral",
                                                 "w_um = 405.0\nfinger_w_um = 5.0\nnf = 80\n[spiral")))


def test_missing_and_garbled_file(tmp_path):
    with pytest.raises(design.DesignError, match="can't read"):
        design.load(tmp_path / "absent.toml")
    with pytest.raises(design.DesignError, match="not valid TOML"):
        design.load(write(tmp_path, "[pa_core\nl_um = "))


def test_params_are_plain_numbers(tmp_path):
    text = params.render(design.load(write(tmp_path, GOOD)))
    assert "set pa_core_l 0.13u\n" in text
    assert "set pa_core_lower_w 400u\n" in text
    assert "set pa_core_lower_finger_w 5u\n" in text
    assert "set pa_core_lower_nf 80\n" in text
    assert "set spiral_ld_space 2.1u\n" in text
    assert "set spiral_ld_turns 2\n" in text


def test_every_numeric_key_renders_with_its_unit(tmp_path):
    extra = "[tank.lead]\nl_nh = 0.5313\n[tank.bypass]\nc_pf = 15.92\nm = 2\n[drive]\navailable_dbm = -0.45\n"
    text = params.render(design.load(write(tmp_path, GOOD + extra)))
    assert "set tank_lead_l 0.5313n\n" in text
    assert "set tank_bypass_c 15.92p\n" in text
    assert "set tank_bypass_m 2\n" in text
    assert "set drive_available -0.45\n" in text


def test_committed_design_renders_for_both_schematics():
    text = params.render(design.load("design/pa_cell.toml"))
    names = {line.split()[1] for line in text.splitlines() if line.startswith("set ")}
    for schematic in ("xschem/pa_core.sch", "xschem/spiral_ld.sch"):
        used = set(re.findall(r"tcleval\(\$(\w+)\)", Path(schematic).read_text()))
        assert used and used <= names, schematic


def test_clashing_variable_names_fail(tmp_path):
    path = write(tmp_path, GOOD + "[pa]\ncore_l_um = 0.13\n")
    with pytest.raises(design.DesignError, match="both render as Tcl variable pa_core_l"):
        params.render(design.load(path))


def test_params_command_fails_on_bad_design(tmp_path, capsys):
    bad = write(tmp_path, GOOD.replace("turns = 2", "turns = -1"))
    assert cli.main(["params", str(bad), str(tmp_path / "out.tcl")]) == 1
    assert "spiral_ld.turns" in capsys.readouterr().err
    assert not (tmp_path / "out.tcl").exists()
