import pytest

from phoutphase import pa_cell_report
from phoutphase.pa_cell_report import ReportError

BEGIN = "<!-- begin corners, made by `phoutphase pa-cell-report` -->\n"
END = "<!-- end corners -->"


def test_table_fills_the_marked_block_only():
    text = "before\n" + BEGIN + "old table\n" + END + "\nafter\n"
    filled = pa_cell_report.fill(text, "new table\n")
    assert filled == "before\n" + BEGIN + "new table\n" + END + "\nafter\n"


def test_missing_block_fails():
    with pytest.raises(ReportError, match="no block marked"):
        pa_cell_report.fill("no markers here\n", "table\n")


def test_missing_figure_prints_none():
    found = {bench: {"tt": {}} for bench in pa_cell_report.BENCHES}
    found["outphase"]["tt"]["psat_dbm"] = 11.456
    text = pa_cell_report.table(found, ["tt"], "abc1234")
    assert "| psat (dBm) | 11.46 |" in text
    assert "| de_6db (%) | none |" in text
    assert "commit abc1234" in text


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(ReportError, match="outphase at tt: can't read"):
        pa_cell_report.corner_figures(tmp_path, ["tt"])
