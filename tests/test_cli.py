import subprocess
import sys
from pathlib import Path

import pytest

from phoutphase import cli

ROOT = Path(__file__).resolve().parents[1]
ENTRY_POINT = Path(sys.executable).parent / "phoutphase"


def installed(*arguments, cwd=ROOT):
    return subprocess.run([str(ENTRY_POINT), *arguments], cwd=cwd, capture_output=True, text=True, timeout=120)


def test_entry_point_lists_every_command():
    result = installed("--help")
    assert result.returncode == 0, result.stderr
    for name in cli.COMMANDS:
        assert name in result.stdout


def test_entry_point_renders_parameters(tmp_path):
    out = tmp_path / "params.tcl"
    result = installed("params", "design/pa_cell.toml", str(out))
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert text.startswith("# Made by `phoutphase params design/pa_cell.toml OUT`")
    assert "set pa_core_lower_nf " in text


@pytest.mark.parametrize("name", sorted(cli.COMMANDS))
def test_every_command_has_help(name, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main([name, "--help"])
    assert stop.value.code == 0
    assert f"usage: phoutphase {name}" in capsys.readouterr().out


def test_unknown_command_is_refused():
    result = installed("sizeit")
    assert result.returncode == 2
    assert "invalid choice: 'sizeit'" in result.stderr


def test_no_command_is_refused():
    result = installed()
    assert result.returncode == 2
    assert "the following arguments are required: COMMAND" in result.stderr


def test_missing_argument_is_refused():
    result = installed("check-guard", "build/gds/pa_core.gds")
    assert result.returncode == 2
    assert "the following arguments are required: cell" in result.stderr


def test_missing_file_is_named(tmp_path):
    result = installed("check-guard", str(tmp_path / "none.gds"), "pa_core")
    assert result.returncode == 1
    assert f"GDS not found: {tmp_path / 'none.gds'}" in result.stdout
