import csv

import pytest

from phoutphase import cli, corner_study, corners, optimise
from phoutphase.corner_study import CornerStudyError

ROWS = {"psat": optimise.Row("psat", "min", 8.0), "de_peak": optimise.Row("de_peak", "min", 25.0),
        "gain": optimise.Row("gain", "min", 5.0), "soa": optimise.Row("soa", "max", 1.6)}


# THE PRODUCT
def test_product_has_405_points_each_once():
    points = corner_study.product()
    assert len(points) == 5 * 3 * 3 * 3 * 3 == 405
    assert len({point.name for point in points}) == 405
    assert len({(point.process, point.res, point.cap, point.vdd, point.temp) for point in points}) == 405


def test_every_locked_corner_is_a_point_of_the_product():
    found = corner_study.locked_points(corners.load(corners.LIMITS), corner_study.product())
    assert found["ss_hot_cap_low"] == "ss_wcs_bcs_1.08_125"
    assert found["ff_cold"] == "ff_bcs_bcs_1.32_-40"
    assert found["tt"] == "tt_typ_typ_1.20_27"


def test_a_corner_outside_the_product_fails():
    odd = corners.Corner("odd", "tt", 1.25, 27)
    with pytest.raises(CornerStudyError, match="locked corner odd is no point of the product"):
        corner_study.locked_points([odd], corner_study.product())


# THE TABLE
def row(point, psat=10.0, de_peak=24.0, gain=5.5, vmax=1.5):
    return {"point": point, "process": "tt", "res": "typ", "cap": "typ", "vdd": "1.2", "temp": "27",
            "psat_dbm": str(psat), "theta_max_deg": "90", "de_peak_pct": str(de_peak), "gain_db": str(gain),
            "vmax_v": str(vmax), "vmax_where": "lag_upper ds at 19 deg, 0 nH", "runs": "30"}


def write(path, rows, fields=corner_study.FIELDS):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fields)
        writer.writeheader()
        for entry in rows:
            writer.writerow({key: entry[key] for key in fields})
    return path


def test_table_reads_back_by_point(tmp_path):
    table = corner_study.read_table(write(tmp_path / "points.csv", [row("a"), row("b", psat=9.0)]))
    assert list(table) == ["a", "b"] and table["b"]["psat_dbm"] == "9.0"


def test_missing_table_is_empty(tmp_path):
    assert corner_study.read_table(tmp_path / "points.csv") == {}


@pytest.mark.parametrize("value", ["", "x", "nan"])
def test_garbled_figure_fails(tmp_path, value):
    path = write(tmp_path / "points.csv", [row("a", gain=value)])
    with pytest.raises(CornerStudyError, match="points.csv:2: gain_db"):
        corner_study.read_table(path)


def test_wrong_columns_fail(tmp_path):
    path = write(tmp_path / "points.csv", [row("a")], fields=corner_study.FIELDS[:-1])
    with pytest.raises(CornerStudyError, match="expected the columns"):
        corner_study.read_table(path)


# THE COMPARISON
LOCKED = {"tt": "p_tt", "ss_hot": "p_ss"}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_each_row_in_either_order(order):
    entries = [row("p_tt", psat=11.0, gain=6.0, vmax=1.40), row("p_ss", psat=8.5, gain=2.5, vmax=1.30),
               row("p_x", psat=8.2, gain=2.9, vmax=1.52)]
    table = {entry["point"]: entry for entry in entries[::order]}
    found = corner_study.compare(table, ROWS, LOCKED)
    # psat: least; the product's 8.2 lies 0.3 dB past the locked 8.5
    assert found["psat"][:4] == ("ss_hot", 8.5, "p_x", 8.2) and found["psat"][4] == pytest.approx(0.3)
    # gain: the locked corner is the product's worst, so nothing lies past it
    assert found["gain"][:4] == ("ss_hot", 2.5, "p_ss", 2.5) and found["gain"][4] == 0
    # soa: greatest; 1.52 lies 0.12 V past the locked 1.40
    assert found["soa"][:4] == ("tt", 1.40, "p_x", 1.52) and found["soa"][4] == pytest.approx(0.12)


def test_comparison_without_a_locked_point_fails():
    table = {"p_tt": row("p_tt")}
    with pytest.raises(CornerStudyError, match="lacks the locked corners' points p_ss"):
        corner_study.compare(table, ROWS, LOCKED)


def test_report_of_an_incomplete_table_fails(tmp_path, capsys):
    write(tmp_path / "points.csv", [row("tt_typ_typ_1.20_27")])
    assert cli.main(["corner-study", "--report", "--out", str(tmp_path)]) == 1
    assert "the table holds 1 of the product's 405 points" in capsys.readouterr().err


def test_spec_without_f0_fails(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text("[operation]\nrl_ohm = 50.0\n")
    with pytest.raises(CornerStudyError, match="can't read f0 and the load"):
        corner_study.operation(path)
