import json

import pytest

from phoutphase import sizing_report
from phoutphase.inputs import SizingError


# BRANCH STUDY
STUDY = {"made_by": "phoutphase branch-study", "corners": [
    {"corner": "tt", "psat_dbm": 11.4, "de_peak_pct": 26.3, "de_6db_pct": 8.7, "stress": {"voltage_v": -1.52}},
    {"corner": "ss_hot", "psat_dbm": 10.6, "de_peak_pct": 25.5, "de_6db_pct": None, "stress": {"voltage_v": 1.41}},
]}


def test_study_figures(tmp_path):
    path = tmp_path / "study.json"
    path.write_text(json.dumps(STUDY))
    figures = sizing_report.study_figures(path)
    assert figures["tt"] == {"psat_dbm": 11.4, "de_peak_pct": 26.3, "de_6db_pct": 8.7, "stress_v": 1.52}
    assert figures["ss_hot"]["de_6db_pct"] is None


@pytest.mark.parametrize("text, message", [
    ('{"corners": [', "is not valid JSON"),
    ('{"corners": []}', "has no list corners"),
    ('{"corners": [{"corner": "tt", "psat_dbm": 11.4, "de_peak_pct": 26.3}]}', "corner tt has no key de_6db_pct"),
    ('{"corners": [{"corner": "tt", "psat_dbm": null, "de_peak_pct": 26.3, "de_6db_pct": 8.7}]}',
     "psat_dbm must be a number"),
    ('{"corners": [{"corner": "tt", "psat_dbm": 11.4, "de_peak_pct": 26.3, "de_6db_pct": 8.7, '
     '"stress": {"voltage_v": "high"}}]}', "stress_v must be a number"),
])
def test_bad_study_fails(tmp_path, text, message):
    path = tmp_path / "study.json"
    path.write_text(text)
    with pytest.raises(SizingError, match=message):
        sizing_report.study_figures(path)
