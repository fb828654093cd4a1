import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf

from cases import raw
from phoutphase import cli, corners, simulate, sparam, stability
from phoutphase.sparam import Case, Grid, SparamError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
TT_RUN = CASES / "sparam_tt_run1.s3p"
DECK = Path("build/netlist/tb_sparam.spice")
QUIESCENT_V = 0.45
GRID = Grid(1e8, 4e10, 40, 106)           # 0.1 GHz to 42.17 GHz, the first point at or above 40 GHz


# RUN FOLDERS WRITTEN BY HAND
def header(grid=GRID, quiescent_v=QUIESCENT_V):
    return (f"start_hz {grid.start_hz:g} top_hz {grid.top_hz:g} per_decade {grid.per_decade} points {grid.points} "
            f"quiescent_v {quiescent_v}\nrun supply_h offset_v vbias_v\n")


def cases(quiescent_v=QUIESCENT_V):
    return [Case(number, supply_h, offset_v, quiescent_v + offset_v) for number, (supply_h, offset_v) in enumerate(
        ((supply_h, offset_v) for supply_h in sparam.SUPPLIES_H for offset_v in sparam.OFFSETS_V), start=1)]


def write_runs(folder, rows=None, text=None):
    rows = cases() if rows is None else rows
    lines = "".join(f"{case.number} {case.supply_h:g} {case.offset_v:g} {case.vbias_v:.6g}\n" for case in rows)
    (folder / sparam.RUNS).write_text(header() + lines + f"end {len(rows)}\n" if text is None else text)


def write_sp(path, s, frequency=None):
    frequency = GRID.frequencies() if frequency is None else frequency
    traces = {f"s_{row}_{column}": s[:, row - 1, column - 1] for row in range(1, 4) for column in range(1, 4)}
    return raw.write_raw(path, frequency, traces, "SP Analysis", "s-param")


# Each branch's two-port is the hand case of tests/test_stability.py, mu 1.304726, at every frequency:
# S11 = 0.3+0.4j, S12 = 0.1, S21 = 2, S22 = 0.6j.
def flat(points=GRID.points):
    s = np.array([[0.3 + 0.4j, 0.05, 0.1], [0.05, 0.3 + 0.4j, 0.1], [2.0, 2.0, 0.6j]])
    return np.repeat(s[None], points, axis=0)


# With S21 = 5, mu = 0.947511 (tests/test_stability.py). With S21 = 3:
#   Delta = -0.24+0.18j - 0.3 = -0.54+0.18j, Delta conj(S11) = (-0.54+0.18j)(0.3-0.4j) = -0.090+0.270j
#   S22 - Delta conj(S11) = 0.090+0.330j, |.| = sqrt(0.117) = 0.342053, |S12 S21| = 0.3
#   mu = 0.75 / 0.642053 = 1.168128
FLAT_MU = 1.304726
DIP_LEAD = 0.947511
DIP_LAG = 1.168128


def good_folder(folder):
    """Six runs, the lead branch's least in run 4 at point 30 and the lag branch's in run 2 at point 70."""
    write_runs(folder)
    for case in cases():
        s = flat()
        if case.number == 4:
            s[30, 2, 0] = 5.0
        if case.number == 2:
            s[70, 2, 1] = 3.0
        write_sp(folder / sparam.RAW.format(case.number), s)
    return folder


def post(folder, capsys):
    code = cli.main(["sparam", str(folder)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(out):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE)}


# GOOD FOLDERS
def test_least_over_frequency_and_cases(tmp_path, capsys):
    code, out, err = post(good_folder(tmp_path), capsys)
    assert code == 0, err
    found = figures(out)
    frequency = GRID.frequencies()
    assert found["mu_lead_min"] == pytest.approx(DIP_LEAD, abs=2e-6)
    assert found["mu_lead_min_hz"] == pytest.approx(frequency[30], rel=1e-5)
    assert found["mu_lag_min"] == pytest.approx(DIP_LAG, abs=2e-6)
    assert found["mu_lag_min_hz"] == pytest.approx(frequency[70], rel=1e-5)
    assert found["vbias_quiescent_v"] == QUIESCENT_V
    assert "mu_lead least at 0.5623 GHz in run 4, quiescent, vbias open (0.4500 V), supply lead 0 nH" in out
    assert ("mu_lag least at 5.623 GHz in run 2, vbias forced 0.15 V above quiescent (0.6000 V), supply lead 0.5 nH"
            in out)
    for number in range(1, 7):
        assert (tmp_path / sparam.TOUCHSTONE.format(number)).is_file()


def test_flat_runs_give_the_hand_value(tmp_path):
    write_runs(tmp_path)
    for case in cases():
        write_sp(tmp_path / sparam.RAW.format(case.number), flat())
    lines, _ = sparam.report(tmp_path)
    found = dict(lines)
    assert found["mu_lead_min"] == pytest.approx(FLAT_MU, abs=2e-6)
    assert found["mu_lag_min"] == pytest.approx(FLAT_MU, abs=2e-6)


def test_folder_from_signoff_dir(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(good_folder(tmp_path)))
    code = cli.main(["sparam"])
    assert code == 0
    assert "mu_lag_min = " in capsys.readouterr().out


def test_no_folder_is_refused(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cli.main(["sparam"]) == 2
    assert "give a folder or set SIGNOFF_DIR" in capsys.readouterr().err


def test_touchstone_says_what_made_it(tmp_path):
    good_folder(tmp_path)
    sparam.report(tmp_path)
    first = (tmp_path / "sp_5.s3p").read_text().splitlines()[0]
    assert first == ("!made by phoutphase sparam from sp_5.raw: run 5, vbias forced 0.15 V above quiescent "
                     "(0.6000 V), supply lead 0 nH")


# THE LEAST OVER CASES
def fake_run(number, lead, lag, match=(0.1, 0.1)):
    return sparam.Run(cases()[number - 1], GRID.frequencies(), {},
                      {"lead": (lead, 1e9 * number), "lag": (lag, 2e9 * number)},
                      {"lead": complex(match[0]), "lag": complex(0, match[1])})


def test_least_run_in_both_orders():
    first, second = fake_run(1, 1.20, 0.95), fake_run(4, 0.99, 1.10)
    for runs in ([first, second], [second, first]):
        assert sparam.least_run(runs, "lead") is second
        assert sparam.least_run(runs, "lag") is first


def test_worst_match_in_both_orders():
    first, second = fake_run(1, 1.2, 1.2, (0.2, 0.1)), fake_run(4, 1.2, 1.2, (0.1, 0.3))
    for runs in ([first, second], [second, first]):
        value, run, branch = sparam.worst_match(runs)
        assert (run, branch) == (second, "lag")
        assert value == pytest.approx(20 * math.log10(0.3))


def test_worst_match_leaves_out_forced_bias():
    quiescent, forced = fake_run(1, 1.2, 1.2, (0.1, 0.1)), fake_run(2, 1.2, 1.2, (0.9, 0.9))
    assert sparam.worst_match([forced, quiescent])[1] is quiescent
    with pytest.raises(SparamError, match="no run at quiescent bias"):
        sparam.worst_match([forced])


@pytest.mark.parametrize("offset, found", [(0.9e-9, True), (1.1e-9, False)])
def test_f0_must_be_a_point_of_the_grid(offset, found):
    frequency = FIXTURE_GRID.frequencies()
    if found:
        assert sparam.f0_index(frequency, 10e9 * (1 + offset)) == F0_POINT
    else:
        with pytest.raises(SparamError, match="not a point of the sweep's grid"):
            sparam.f0_index(frequency, 10e9 * (1 + offset))


def test_least_run_of_nothing_fails():
    with pytest.raises(SparamError, match="no run"):
        sparam.least_run([], "lead")


# FOLDERS THAT MUST FAIL
def failing(folder, capsys, says):
    code, out, err = post(folder, capsys)
    assert code == 1
    assert says in err, err
    assert "mu_" not in out and " = " not in out


def test_missing_raw_fails(tmp_path, capsys):
    (good_folder(tmp_path) / "sp_3.raw").unlink()
    failing(tmp_path, capsys, f"{tmp_path / 'sp_3.raw'} is missing")


def test_truncated_raw_fails(tmp_path, capsys):
    path = good_folder(tmp_path) / "sp_6.raw"
    path.write_bytes(path.read_bytes()[:-16])
    failing(tmp_path, capsys, f"{path}: can't read the sp result")


def test_garbled_raw_fails(tmp_path, capsys):
    path = good_folder(tmp_path) / "sp_2.raw"
    path.write_text("Title: nothing\nPlotname: SP Analysis\nNo. Variables: x\n")
    failing(tmp_path, capsys, f"{path}: can't read the sp result")


def test_raw_without_a_vector_fails(tmp_path, capsys):
    good_folder(tmp_path)
    traces = {f"s_{row}_{column}": flat()[:, row - 1, column - 1] for row in range(1, 4) for column in range(1, 4)}
    del traces["s_2_3"]
    raw.write_raw(tmp_path / "sp_1.raw", GRID.frequencies(), traces, "SP Analysis", "s-param")
    failing(tmp_path, capsys, f"{tmp_path / 'sp_1.raw'} holds no vector s_2_3")


@pytest.mark.parametrize("value", [complex("nan"), complex(float("inf"), 0)])
def test_non_finite_value_fails(tmp_path, capsys, value):
    good_folder(tmp_path)
    s = flat()
    s[50, 2, 1] = value
    write_sp(tmp_path / "sp_5.raw", s)
    failing(tmp_path, capsys, f"{tmp_path / 'sp_5.raw'}: vector s_3_2 is not 106 finite values")


def test_raw_on_another_grid_fails(tmp_path, capsys):
    good_folder(tmp_path)
    other = Grid(1e8, 4e10, 50, 132)
    write_sp(tmp_path / "sp_4.raw", flat(other.points), other.frequencies())
    failing(tmp_path, capsys,
            f"{tmp_path / 'sp_4.raw'}: the frequencies are not the sweep's 106 points from 0.1 to 42.1697 GHz")


def test_raw_one_point_off_the_grid_fails(tmp_path, capsys):
    good_folder(tmp_path)
    frequency = GRID.frequencies()
    frequency[40] *= 1 + 1e-7
    write_sp(tmp_path / "sp_1.raw", flat(), frequency)
    failing(tmp_path, capsys, f"{tmp_path / 'sp_1.raw'}: the frequencies are not the sweep's")


def test_run_list_missing_fails(tmp_path, capsys):
    (good_folder(tmp_path) / sparam.RUNS).unlink()
    failing(tmp_path, capsys, f"can't read {tmp_path / sparam.RUNS}")


def test_deck_that_stopped_early_fails(tmp_path, capsys):
    good_folder(tmp_path)
    text = (tmp_path / sparam.RUNS).read_text()
    (tmp_path / sparam.RUNS).write_text(text.rsplit("end", 1)[0])
    failing(tmp_path, capsys, "no end line, so the deck stopped after run 6")


def test_missing_case_fails(tmp_path, capsys):
    good_folder(tmp_path)
    write_runs(tmp_path, cases()[:5])
    failing(tmp_path, capsys, "the runs are not each bias offset")


def test_repeated_case_fails(tmp_path, capsys):
    good_folder(tmp_path)
    rows = cases()
    rows[5] = Case(6, rows[5].supply_h, 0.15, QUIESCENT_V + 0.15)
    write_runs(tmp_path, rows)
    failing(tmp_path, capsys, "the runs are not each bias offset")


@pytest.mark.parametrize("text, says", [
    ("", "holds no header"),
    (header().replace("per_decade", "decade"), "expected the pairs"),
    (header().replace("quiescent_v 0.45", "quiescent_v x"), "'x' is not a number"),
    (header().replace("run supply_h", "point supply_h"), "expected the columns"),
    (header() + "1 5e-10 0 0.45\n3 5e-10 0.15 0.6\nend 2\n", "run 3 where run 2 comes next"),
    (header() + "1 5e-10 0\nend 1\n", "3 columns"),
    (header() + "1 5e-10 nan 0.45\nend 1\n", "not finite"),
    (header() + "1 5e-10 0 0.45\nend 2\n", "count the 1 runs"),
    (header() + "1 5e-10 0 0.45\nend 1\n2 5e-10 0.15 0.6\n", "must come last"),
])
def test_garbled_run_list_fails(tmp_path, text, says):
    write_runs(tmp_path, text=text)
    with pytest.raises(SparamError, match=re.escape(says)):
        sparam.read_runs(tmp_path)


# LIMITS OF THE RUN LIST
@pytest.mark.parametrize("per_decade, points, allowed", [(40, 106, True), (39, 103, False), (40.5, 107, False)])
def test_spacing_of_at_least_40_a_decade(tmp_path, per_decade, points, allowed):
    grid = Grid(1e8, 4e10, per_decade, points)
    write_runs(tmp_path, text=header(grid) + "end 0\n")
    if allowed:
        with pytest.raises(SparamError, match="the runs are not"):
            sparam.read_runs(tmp_path)
    else:
        with pytest.raises(SparamError, match="whole number of at least 40"):
            sparam.read_runs(tmp_path)


@pytest.mark.parametrize("start_hz, top_hz", [(1.0001e8, 4e10), (1e8, 3.9999e10)])
def test_sweep_short_of_the_band_fails(tmp_path, start_hz, top_hz):
    write_runs(tmp_path, text=header(Grid(start_hz, top_hz, 40, 106)) + "end 0\n")
    with pytest.raises(SparamError, match="does not cover 0.1 to 40 GHz"):
        sparam.read_runs(tmp_path)


@pytest.mark.parametrize("points", [105, 107])
def test_points_that_are_not_the_grid_fail(tmp_path, points):
    write_runs(tmp_path, text=header(Grid(1e8, 4e10, 40, points)) + "end 0\n")
    with pytest.raises(SparamError, match="take 106"):
        sparam.read_runs(tmp_path)


def test_grid_ends_at_the_first_point_at_or_above_40_ghz():
    frequency = Grid(1e8, 4e10, 100, 262).frequencies()
    assert frequency[200] == pytest.approx(10e9, rel=1e-14)
    assert frequency[-2] < 40e9 < frequency[-1] == pytest.approx(40.738e9, rel=1e-5)
    assert GRID.frequencies()[-2] < 40e9 < GRID.frequencies()[-1]


@pytest.mark.parametrize("error_v, allowed", [(0.9e-3, True), (1.1e-3, False), (-1.1e-3, False)])
def test_forced_bias_read_back(tmp_path, error_v, allowed):
    rows = cases()
    rows[2] = Case(3, rows[2].supply_h, 0.3, QUIESCENT_V + 0.3 + error_v)
    write_runs(tmp_path, rows)
    if allowed:
        assert sparam.read_runs(tmp_path)[2][2].vbias_v == pytest.approx(0.75 + error_v, rel=1e-9)
    else:
        with pytest.raises(SparamError, match=r"runs.txt:5: vbias 0.7\d* V is not the quiescent 0.45 V plus 0.3 V"):
            sparam.read_runs(tmp_path)


# TOUCHSTONE FILES
def test_touchstone_scikit_rf_cannot_read_fails(tmp_path):
    path = tmp_path / "sp_1.s3p"
    path.write_text("# Hz S RI R 50\n1e8 0.1 0.2 0.3\n")
    with pytest.raises(SparamError, match=re.escape(f"{path}: scikit-rf can't read it")):
        sparam.read_touchstone(path, GRID)


def test_truncated_touchstone_fails(tmp_path):
    network = sparam.read_raw(write_sp(tmp_path / "sp_1.raw", flat()), GRID)
    path = sparam.write_touchstone(network, tmp_path / "sp_1.s3p", "hand-made")
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(SparamError, match=re.escape(str(path))):
        sparam.read_touchstone(path, GRID)


def test_touchstone_with_a_non_finite_value_fails(tmp_path):
    network = sparam.read_raw(write_sp(tmp_path / "sp_1.raw", flat()), GRID)
    path = sparam.write_touchstone(network, tmp_path / "sp_1.s3p", "hand-made")
    lines = path.read_text().splitlines()
    row = next(index for index, line in enumerate(lines) if line and line[0].isdigit())
    words = lines[row].split()
    words[3] = "nan"
    lines[row] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SparamError, match=re.escape(f"{path}: an S-parameter is not finite")):
        sparam.read_touchstone(path, GRID)


def test_touchstone_on_another_grid_fails(tmp_path):
    network = sparam.read_raw(write_sp(tmp_path / "sp_1.raw", flat()), GRID)
    path = sparam.write_touchstone(network, tmp_path / "sp_1.s3p", "hand-made")
    with pytest.raises(SparamError, match=re.escape(f"{path}: the frequencies are not the sweep's 132 points")):
        sparam.read_touchstone(path, Grid(1e8, 4e10, 50, 132))


def test_touchstone_round_trip_keeps_every_value(tmp_path):
    s = flat() * np.exp(1j * np.linspace(0, 3, GRID.points))[:, None, None]
    network = sparam.read_raw(write_sp(tmp_path / "sp_1.raw", s), GRID)
    back = sparam.read_touchstone(sparam.write_touchstone(network, tmp_path / "sp_1.s3p", "hand-made"), GRID)
    assert np.array_equal(back.s, s)
    assert np.allclose(back.f, GRID.frequencies(), rtol=1e-15, atol=0)


# MU BY HAND AT 10 GHZ, FROM THE BENCH'S OWN TOUCHSTONE FILE
# The case is run 1 at tt (quiescent bias, 0.5 nH supply lead). At 10 GHz (point 200) the leading
# branch's two-port, ports 1 and 3 of the file, reads to six places
#   S11 = -0.000619-0.151156j, S12 = 0.001800-0.030749j, S21 = 0.135030+1.125325j, S22 = -0.193454-0.312935j
# Load side (Edwards and Sinsky):
#   |S11|^2 = 0.000000383 + 0.022848136 = 0.022848519
#   S11 S22 = -0.047182255+0.029435440j, S12 S21 = 0.034845672-0.002126452j, |S12 S21| = 0.034910495
#   Delta = -0.082027927+0.031561892j, Delta conj(S11) = -0.004719994-0.012418550j
#   S22 - Delta conj(S11) = -0.188734006-0.300516450j, |.| = 0.354867104
#   mu = 0.977151481 / (0.354867104 + 0.034910495) = 0.977151481 / 0.389777599 = 2.506946
# Source side, as a swapped two-port would read:
#   |S22|^2 = 0.135352764, Delta conj(S22) = 0.005991810-0.031775184j
#   S11 - Delta conj(S22) = -0.006610810-0.119380816j, |.| = 0.119563716
#   mu' = 0.864647236 / (0.119563716 + 0.034910495) = 5.597357
HAND_S = np.array([[-0.000619 - 0.151156j, 0.001800 - 0.030749j], [0.135030 + 1.125325j, -0.193454 - 0.312935j]])
HAND_MU = 2.506946
HAND_MU_SOURCE = 5.597357
HAND_TOLERANCE = 1e-5         # six places in each S-parameter move mu by about 2e-6
F0_POINT = 200
FIXTURE_GRID = Grid(1e8, 4e10, 100, 262)


def test_tt_two_port_at_10_ghz_is_the_hand_one():
    network = sparam.read_touchstone(TT_RUN, FIXTURE_GRID)
    assert network.f[F0_POINT] == pytest.approx(10e9, rel=1e-12)
    two = sparam.branch_two_port(network, "lead").s[F0_POINT]
    assert two.real == pytest.approx(HAND_S.real, abs=5e-7)
    assert two.imag == pytest.approx(HAND_S.imag, abs=5e-7)


def test_bench_mu_against_the_hand_value(tmp_path):
    network = skrf.Network(str(TT_RUN))
    write_sp(tmp_path / "sp_1.raw", network.s, network.f)
    run = sparam.read_run(tmp_path, cases()[0], FIXTURE_GRID, 10e9)
    assert run.frequency_hz[F0_POINT] == pytest.approx(10e9, rel=1e-12)
    assert run.mu["lead"][F0_POINT] == pytest.approx(HAND_MU, abs=HAND_TOLERANCE)
    # 20 log10 abs(-0.000619 - 0.151156j) = -16.412 dB by hand
    assert 20 * math.log10(abs(run.s11_f0["lead"])) == pytest.approx(-16.412, abs=0.001)


def test_swapped_ports_miss_the_hand_value_by_far_more_than_its_tolerance():
    two = sparam.branch_two_port(sparam.read_touchstone(TT_RUN, FIXTURE_GRID), "lead").s[F0_POINT]
    s11, s12, s21, s22 = two[0, 0], two[0, 1], two[1, 0], two[1, 1]
    delta = s11 * s22 - s12 * s21
    source = (1 - abs(s22) ** 2) / (abs(s11 - delta * np.conj(s22)) + abs(s12 * s21))
    assert source == pytest.approx(HAND_MU_SOURCE, abs=HAND_TOLERANCE)
    assert stability.mu(two[::-1, ::-1]) == pytest.approx(HAND_MU_SOURCE, abs=HAND_TOLERANCE)
    assert abs(HAND_MU_SOURCE - HAND_MU) > 1e4 * HAND_TOLERANCE
    other = sparam.branch_two_port(sparam.read_touchstone(TT_RUN, FIXTURE_GRID), "lag").s[F0_POINT]
    assert abs(stability.mu(other) - HAND_MU) > 1e3 * HAND_TOLERANCE


# THE TESTBENCH'S NETLIST
@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    home = tmp_path_factory.mktemp("home")
    environment = dict(os.environ, HOME=str(home))
    completed = subprocess.run(["make", "--no-print-directory", str(DECK)], cwd=ROOT, env=environment,
                               capture_output=True, text=True, timeout=300)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    return (ROOT / DECK).read_text()


def test_netlist_has_three_50_ohm_ports(deck):
    lines = deck.splitlines()
    assert "Vport_lead in_lead 0 dc 0 ac 1 portnum 1 z0 50" in lines
    assert "Vport_lag in_lag 0 dc 0 ac 1 portnum 2 z0 50" in lines
    assert "Vport_out out 0 dc 0 ac 1 portnum 3 z0 50" in lines
    assert "xdut in_lead in_lag out vbias vdd 0 pa_cell" in lines
    assert len([line for line in lines if "portnum" in line]) == 3


def test_netlist_feeds_vdd_through_the_lead_and_can_force_vbias(deck):
    lines = deck.splitlines()
    assert "Vsupply supply 0 {vdd}" in lines
    assert "Lsupply supply vdd {supply_h} m=1" in lines
    assert "Gforce vbias 0 vbias force {gforce}" in lines
    assert "Vforce force 0 {vforce}" in lines
    assert ".param supply_h=0.5n gforce=0 vforce=0 per_decade=100" in lines


def test_netlist_sweep_is_log_at_40_a_decade_or_more(deck):
    per_decade = float(re.search(r"^\.param .*\bper_decade=(\S+)", deck, re.MULTILINE)[1])
    assert per_decade >= sparam.LEAST_PER_DECADE
    assert ".csparam per_decade={per_decade}" in deck
    assert re.search(r"^\s*sp dec \$decade_points \$start_hz \$stop_hz$", deck, re.MULTILINE)
    assert "set start_hz = 1e8" in deck and "set top_hz = 40e9" in deck
    assert "set offsets = ( 0 0.15 0.3 )" in deck
    assert re.search(r"^foreach supply_h 0\.5e-9 0$", deck, re.MULTILINE)


# NGSPICE
def test_deck_at_tt_through_the_post_script(tmp_path, deck):
    """The whole deck at 40 a decade, its models, vdd and spiral model given as signoff gives them."""
    corner = corners.pick(corners.load(ROOT / corners.LIMITS), ["tt"])[0]
    body = deck.split("\n", 1)[1].rsplit(".end", 1)[0]
    text = "\n".join(["S-parameter testbench at tt", corner.model_lines(), f".param vdd={corner.vdd}",
                      f".include {ROOT / 'models' / 'spiral.lib'}", body, ".param per_decade=40", ".end", ""])
    simulate.run(text, tmp_path, [sparam.RUNS] + [sparam.RAW.format(number) for number in range(1, 7)],
                 files={".spiceinit": corners.spiceinit()})
    grid, quiescent_v, ran = sparam.read_runs(tmp_path)
    assert grid == GRID
    assert 0.40 < quiescent_v < 0.50
    assert [case.vbias_v - quiescent_v for case in ran] == pytest.approx([0, 0.15, 0.3] * 2, abs=1e-4)
    lines, _ = sparam.report(tmp_path)
    found = dict(lines)
    assert 1.0 < found["mu_lead_min"] < 1.1 and 1.0 < found["mu_lag_min"] < 1.1
