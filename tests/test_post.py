import pytest

from phoutphase import post


class Refused(ValueError):
    pass


@pytest.mark.parametrize("text", ["x", "1.2.3", "nan", "inf", "-inf", ""])
def test_garbled_word_fails_naming_its_place(text):
    with pytest.raises(Refused, match="points.txt:3"):
        post.number(text, "points.txt:3", Refused)


def test_number_reads_a_word():
    assert post.number("-1.5e-3", "here", Refused) == -1.5e-3


def test_figures_print_after_the_notes(capsys, tmp_path):
    code = post.report_figures("phoutphase x", tmp_path, lambda folder: ([("psat_dbm", 11.456789)], ["a note"]),
                               Refused)
    assert code == 0
    assert capsys.readouterr().out == "a note\npsat_dbm = 11.4568\n"


def test_refused_report_prints_no_figure(capsys, tmp_path):
    def report(folder):
        raise Refused("run 3 is void")

    assert post.report_figures("phoutphase x", tmp_path, report, Refused) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "phoutphase x: run 3 is void" in captured.err


def test_no_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.report_figures("phoutphase x", None, lambda folder: ([], []), Refused) == 2
    assert "give a folder or set SIGNOFF_DIR" in capsys.readouterr().err


def test_signoff_dir_is_the_default(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    seen = []
    post.report_figures("phoutphase x", None, lambda folder: (seen.append(folder), ([], []))[1], Refused)
    assert seen == [str(tmp_path)]
