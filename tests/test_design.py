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
    ("l_um = 0.13", "l_um = 0.1301", "pa_core.l_um"),
    ("diameter_um = 110.0\n", "", "spiral_ld.diameter_um"),
    ("[spiral_ld]", "[spiral]", "spiral_ld"),
])
def test_bad_key_is_named(tmp_path, old, new, key):
    with pytest.raises(design.DesignError, match=key.replace(".", r"\.")):
        design.load(write(tmp_path, GOOD.replace(old, new, 1)))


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
    assert "set pa_core_lower_w 400u" in text
    assert "set pa_core_lower_nf 80\n" in text
    assert "set spiral_ld_s 2.1u" in text


def test_params_command_fails_on_bad_design(tmp_path, capsys):
    bad = write(tmp_path, GOOD.replace("turns = 2", "turns = -1"))
    assert cli.main(["params", str(bad), str(tmp_path / "out.tcl")]) == 1
    assert "spiral_ld.turns" in capsys.readouterr().err
    assert not (tmp_path / "out.tcl").exists()
