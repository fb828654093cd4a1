import cmath
import io
import math
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from phoutphase import cli, ideal_switch, simulate
from phoutphase.simulate import SimulationError

FAULT = Path(__file__).parent / "faults" / "combiner_lag_inductive.patch"


@pytest.fixture(scope="module")
def report(tmp_path_factory):
    return ideal_switch.compare(tmp_path_factory.mktemp("ideal_switch"))


# WHOLE COMPARISON
@pytest.mark.parametrize("ratio", ideal_switch.RATIOS)
def test_simulation_follows_equations(report, ratio):
    agreement = next(item for item in report.agreements if item.ratio == ratio)
    assert agreement.compared >= 12
    assert abs(agreement.efficiency_points) <= ideal_switch.EFFICIENCY_POINTS
    assert abs(agreement.power_db) <= ideal_switch.POWER_DB
    assert agreement.passed


@pytest.mark.parametrize("ratio", ideal_switch.RATIOS)
def test_backoff_follows_equations(report, ratio):
    agreement = next(item for item in report.agreements if item.ratio == ratio)
    assert agreement.theta_max_deg == 90.0
    assert agreement.backoff_theta_deg == pytest.approx(agreement.expected_backoff_theta_deg, abs=0.1)
    assert abs(agreement.backoff_points) <= ideal_switch.EFFICIENCY_POINTS


def test_sweep_reaches_ninety_degrees(report):
    assert ideal_switch.angles()[0] == pytest.approx(90 / ideal_switch.ANGLES)
    assert ideal_switch.angles()[-1] == 90.0
    for curve in report.curves:
        assert len(curve.points) == ideal_switch.ANGLES
        assert curve.theta_deg[-1] == 90.0


def test_lagging_path_given_inductor_sign_misses_backoff(tmp_path):
    copy = tmp_path / "copy"
    deck = copy / ideal_switch.DECK.relative_to(ideal_switch.ROOT)
    deck.parent.mkdir(parents=True)
    shutil.copy(ideal_switch.DECK, deck)
    patched = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(FAULT)], capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    assert "lcomb_lag lag_b out" in deck.read_text()

    report = ideal_switch.compare(tmp_path / "runs", deck_path=deck, ratios=(0.8,))
    case = report.agreements[0]
    # cos^2(theta): greatest output at the first angle, 6 dB down near 60 deg
    assert case.theta_max_deg < 10
    assert case.backoff_theta_deg == pytest.approx(60, abs=2)
    assert case.expected_backoff_theta_deg == pytest.approx(30, abs=1)
    assert abs(case.backoff_points) > ideal_switch.EFFICIENCY_POINTS
    assert not report.passed


def test_report_prints_every_ratio(report):
    stream = io.StringIO()
    ideal_switch.print_report(report, stream)
    text = stream.getvalue()
    for ratio in ideal_switch.RATIOS:
        assert f"{ratio:>6.2f} " in text
    assert "6 dB back-off, first crossing from theta_max:" in text
    assert text.rstrip().endswith("ideal-switch comparison: pass")
    assert report.passed
    assert report.workers <= 4


# ONE ANGLE AGAINST A HAND CALCULATION
def test_rail_power_against_hand_value(tmp_path):
    point = ideal_switch.simulate_point(tmp_path, ratio=0.8, theta_deg=45.0)

    # Eq. 9 at theta = 45 deg, V = 1 V, RL = 50 ohm, Xc = 40 ohm:
    #   Re I = sin(theta) / Xc = 0.0176777 A
    #   Im I = -(cos(theta) / Xc - 2 RL sin(theta) / Xc^2) = -(0.0176777 - 0.0441942) = 0.0265165 A
    #   |I| = 0.0318689 A, so each branch draws (2 / pi) x 1 V x |I| = 0.0202883 W
    assert point.rail_power == pytest.approx(2 * 0.0202883, rel=2e-3)

    # Eq. 8: Vout = 2 x 1 V x 50 / 40 x sin(45 deg) = 1.767767 V in phase with the branch sum
    assert abs(point.vout) == pytest.approx(1.767767, rel=1e-3)
    assert math.degrees(cmath.phase(point.vout)) == pytest.approx(0.0, abs=0.5)
    assert point.output_power == pytest.approx(1.767767 ** 2 / 100, rel=2e-3)
    assert point.efficiency == pytest.approx(0.770, abs=0.005)


# RUNNER
DECK = """runner case
v1 a 0 dc 1
r1 a 0 1k
.control
set num_threads=1
op
wrdata out.txt v(a)
.endc
.end
"""


def test_runner_returns_output(tmp_path):
    files = simulate.run(DECK, tmp_path / "run", ["out.txt"])
    assert files["out.txt"].read_text().split()[-1] == "1.00000000e+00"
    assert (tmp_path / "run" / simulate.LOG).is_file()


def test_runner_needs_one_thread(tmp_path):
    with pytest.raises(SimulationError, match="num_threads=1"):
        simulate.run(DECK.replace("set num_threads=1", "set num_threads=4"), tmp_path, ["out.txt"])


def test_runner_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        simulate.run(DECK, tmp_path / "run", ["out.txt"])


def test_runner_fails_on_nonzero_exit(tmp_path):
    with pytest.raises(SimulationError, match="exited with"):
        simulate.run(DECK.replace("r1 a 0 1k", "r1 a 0 {nosuch}"), tmp_path, ["out.txt"])


def test_runner_fails_on_error_line(tmp_path):
    deck = DECK.replace("wrdata out.txt v(a)", "wrdata out.txt v(a)\nwrdata other.txt v(nosuch)")
    with pytest.raises(SimulationError, match="no such vector"):
        simulate.run(deck, tmp_path, ["out.txt"])


def test_runner_fails_on_missing_output(tmp_path):
    with pytest.raises(SimulationError, match="wrote no out.txt"):
        simulate.run(DECK.replace("out.txt", "elsewhere.txt"), tmp_path, ["out.txt"])


def test_runner_stops_a_hung_run(tmp_path):
    hung = DECK.replace("op\n", "let k = 0\nwhile k >= 0\nlet k = k + 1\nend\n")
    start = time.monotonic()
    with pytest.raises(SimulationError, match=r"stopped after 2 s on bench.cir in .*hung"):
        simulate.run(hung, tmp_path / "hung", ["out.txt"], hang_guard_s=2)
    assert time.monotonic() - start < 30
    assert (tmp_path / "hung" / simulate.LOG).is_file()


def test_runner_removes_stale_output(tmp_path):
    (tmp_path / "out.txt").write_text("time v(a)\n")
    with pytest.raises(SimulationError, match="wrote no out.txt"):
        simulate.run(DECK.replace("out.txt", "elsewhere.txt"), tmp_path, ["out.txt"])


# BENCH DECK
def test_deck_sets_bench_values():
    text = ideal_switch.deck(1.2, 33.75)
    assert ".param xc=60\n" in text
    assert ".param theta_deg=33.75\n" in text
    assert ".param stop=4e-09\n" in text


def test_product_deck_holds_the_correct_combiner_only():
    text = ideal_switch.DECK.read_text()
    assert "ccomb lag_b out {1/(twopi*f0*xc)}" in text
    assert "lcomb_lag" not in text and ".if" not in text


def test_deck_without_a_parameter_fails():
    template = ideal_switch.DECK.read_text().replace(".param xc=", ".param xcomb=")
    with pytest.raises(SimulationError, match="xc 0 times"):
        ideal_switch.deck(0.8, 45.0, template=template)


def test_missing_ngspice_fails_the_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert cli.main(["ideal-switch", "--build-dir", str(tmp_path / "build")]) == 1
    assert "ngspice is not on PATH" in capsys.readouterr().err


def test_missing_deck_fails_the_command(tmp_path, capsys):
    assert cli.main(["ideal-switch", "--build-dir", str(tmp_path), "--deck", str(tmp_path / "none.cir")]) == 1
    assert "can't read the deck" in capsys.readouterr().err


@pytest.mark.parametrize("arguments, message", [
    (["--workers", "5"], "--workers must lie between 1 and 4, not 5"),
    (["--workers", "0"], "--workers must lie between 1 and 4, not 0"),
])
def test_bad_workers_are_refused(tmp_path, capsys, arguments, message):
    assert cli.main(["ideal-switch", "--build-dir", str(tmp_path), *arguments]) == 2
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("ratios", ["0.8,x", "0.8,-1", ""])
def test_garbled_ratios_are_refused(capsys, ratios):
    with pytest.raises(SystemExit) as stop:
        cli.main(["ideal-switch", "--ratios", ratios])
    assert stop.value.code == 2
    assert "argument --ratios" in capsys.readouterr().err
