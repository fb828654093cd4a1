import cmath
import io
import math

import pytest

from phoutphase import ideal_switch, simulate
from phoutphase.simulate import SimulationError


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


def test_both_paths_inductive_differ_at_backoff(report):
    case = report.inductive
    assert case.theta_max_deg < 10
    assert case.backoff_theta_deg == pytest.approx(60, abs=2)
    assert case.expected_theta_deg == pytest.approx(30, abs=1)
    assert case.correct_theta_deg == pytest.approx(case.expected_theta_deg, abs=0.1)
    assert case.correct_efficiency == pytest.approx(case.expected_efficiency, abs=0.02)
    assert abs(case.difference_points) > ideal_switch.INDUCTIVE_POINTS
    assert case.passed


def test_report_prints_every_ratio(report):
    stream = io.StringIO()
    ideal_switch.print_report(report, stream)
    text = stream.getvalue()
    for ratio in ideal_switch.RATIOS:
        assert f"{ratio:>6.2f} " in text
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


def test_runner_removes_stale_output(tmp_path):
    (tmp_path / "out.txt").write_text("time v(a)\n")
    with pytest.raises(SimulationError, match="wrote no out.txt"):
        simulate.run(DECK.replace("out.txt", "elsewhere.txt"), tmp_path, ["out.txt"])


# BENCH DECK
def test_deck_sets_bench_values():
    text = ideal_switch.deck(1.2, 33.75, inductive=True)
    assert ".param xc=60\n" in text
    assert ".param theta_deg=33.75\n" in text
    assert ".param lag_inductive=1\n" in text
    assert ".param stop=4e-09\n" in text


def test_deck_without_a_parameter_fails():
    template = ideal_switch.DECK.read_text().replace(".param xc=", ".param xcomb=")
    with pytest.raises(SimulationError, match="xc 0 times"):
        ideal_switch.deck(0.8, 45.0, template=template)


def test_missing_ngspice_fails_the_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert ideal_switch.main(["--build-dir", str(tmp_path / "build")]) == 1
    assert "ngspice is not on PATH" in capsys.readouterr().err
