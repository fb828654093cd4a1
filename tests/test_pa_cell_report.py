import pytest

from phoutphase import pa_cell_report
from phoutphase.pa_cell_report import ReportError
from phoutphase.sparam import SparamError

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


def test_stress_rows_print_the_device_in_words():
    found = {bench: {"tt": {}} for bench in pa_cell_report.BENCHES}
    found["stress"]["tt"] |= {"vmax_v": 1.38127, "theta_vmax_deg": 19.8754, "vmax_device": "lag upper ds", "runs": 42}
    text = pa_cell_report.table(found, ["tt"], "abc1234")
    assert "| greatest terminal voltage at rated + 1 dB (V) | 1.381 |" in text
    assert "| its theta (deg) | 19.88 |" in text
    assert "| its device and pair | lag upper ds |" in text
    assert "| stress runs | 42 |" in text
    assert "swing" not in text


def test_folder_of_another_sweep_fails(tmp_path):
    (tmp_path / "points.txt").write_text("search 0 available_dbm 4.24 f0_hz 1e10 load_ohm 50\n"
                                         "point supply_h theta_deg offset_db\n1 0 90 0\n")
    with pytest.raises(ReportError, match="holds a backoff sweep, not a stress sweep"):
        pa_cell_report.bench_figures(tmp_path, "stress")


def test_sparam_rows_print_mu_and_its_frequency_in_ghz():
    found = {bench: {"tt": {}} for bench in pa_cell_report.BENCHES}
    found["sparam"]["tt"] |= {"mu_lead_min": 1.032574, "mu_lead_min_hz": 1e8, "mu_lag_min": 1.0327,
                              "mu_lag_min_hz": 40.738e9}
    text = pa_cell_report.table(found, ["tt"], "abc1234")
    assert "| least mu, leading branch | 1.0326 |" in text
    assert text.count("| its frequency (GHz) |") == 2
    assert "| its frequency (GHz) | 0.10 |" in text
    assert "| its frequency (GHz) | 40.74 |" in text


def test_bias_devices_have_rows():
    text = pa_cell_report.table({bench: {"tt": {}} for bench in pa_cell_report.BENCHES}, ["tt"], "abc1234")
    assert "| bias replica gs (V) | none |" in text
    assert "| bias top ds (V) | none |" in text


def test_missing_sparam_folder_fails(tmp_path):
    with pytest.raises(SparamError, match="can't read .*runs.txt"):
        pa_cell_report.bench_figures(tmp_path, None)
