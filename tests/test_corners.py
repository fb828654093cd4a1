import pytest

from phoutphase import corners
from phoutphase.corners import CornerError

GOOD = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "bcs"
"""


def write(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def test_locked_corners_load():
    loaded = corners.load()
    assert [corner.name for corner in loaded] == ["tt", "ss_hot", "ss_hot_cap_low", "ss_cold", "ff_cold", "ff_hot"]
    ff_cold = corners.pick(loaded, ["ff_cold"])[0]
    assert (ff_cold.process, ff_cold.vdd, ff_cold.temp, ff_cold.res, ff_cold.cap) == ("ff", 1.32, -40.0, "bcs", "bcs")


def test_model_lines():
    tt, ss_hot = corners.load(corners.LIMITS)[:2]
    assert tt.model_lines().splitlines() == [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ",
                                             ".lib cornerCAP.lib cap_typ", ".temp 27"]
    assert ss_hot.model_lines().splitlines() == [".lib cornerMOSlv.lib mos_ss", ".lib cornerRES.lib res_wcs",
                                                 ".lib cornerCAP.lib cap_wcs", ".temp 125"]



def test_mismatch_model_lines_name_sections_the_kit_has():
    tt = corners.load(corners.LIMITS)[0]
    lines = tt.model_lines(mismatch=True).splitlines()
    assert lines == [".lib cornerMOSlv.lib mos_tt_mismatch", ".lib cornerRES.lib res_typ_mismatch",
                     ".lib cornerCAP.lib cap_typ_mismatch", ".temp 27"]
    models = corners.kit_root() / "libs.tech" / "ngspice" / "models"
    for line in lines[:3]:
        _, library, section = line.split()
        assert f".lib {section}\n".lower() in (models / library).read_text().lower()


def test_pick_keeps_the_order_asked():
    loaded = corners.load(corners.LIMITS)
    assert [corner.name for corner in corners.pick(loaded, ["ff_hot", "tt"])] == ["ff_hot", "tt"]
    assert [corner.name for corner in corners.pick(loaded, ["tt", "ff_hot"])] == ["tt", "ff_hot"]


def test_unknown_corner_names_the_known_ones():
    with pytest.raises(CornerError, match="no corner nokit_hot; the locked corners are tt, ss_hot"):
        corners.pick(corners.load(corners.LIMITS), ["nokit_hot"])


@pytest.mark.parametrize("old, new, message", [
    ('vdd = 1.08\n', '', "corner 2 has no key vdd"),
    ('process = "ss"', 'process = "xx"', "process 'xx'"),
    ('cap = "bcs"', 'cap = "nominal"', "cap 'nominal'"),
    ('vdd = 1.08', 'vdd = "1.08"', "vdd must be a number"),
    ('vdd = 1.08', 'vdd = 0', "vdd must be positive"),
    ('name = "ss_hot"', 'name = "tt"', "names corner tt twice"),
    ('[[corner]]\nname = "ss_hot"', '[[corner\nname = "ss_hot"', "not valid TOML"),
])
def test_garbled_corner_fails(tmp_path, old, new, message):
    with pytest.raises(CornerError, match=message):
        corners.load(write(tmp_path, GOOD.replace(old, new)))


def test_missing_file_and_no_corner_fail(tmp_path):
    with pytest.raises(CornerError, match="can't read"):
        corners.load(tmp_path / "none.toml")
    with pytest.raises(CornerError, match=r"has no \[\[corner\]\]"):
        corners.load(write(tmp_path, 'kind = "analog"\n'))


def test_spiceinit_has_no_environment_paths():
    text = corners.spiceinit()
    assert "$PDK" not in text
    assert "psp103.osdi" in text


def test_spiceinit_without_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CornerError, match="PDK_ROOT is not set"):
        corners.spiceinit()
