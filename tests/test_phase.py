import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from phoutphase import corners, design, measure, phase, simulate
from phoutphase.phase import PhaseError

ROOT = Path(__file__).resolve().parents[1]
F0 = 10e9
STEPS = 100
SAVED_CYCLES = 12
RECORD = "available_dbm 4.24 f0_hz 1e10 load_ohm 50 theta_deg 30 supply_h 5e-10\ncheck_vth_v 0.254617\nend\n"
LEAD, LAG = phase.DRAINS


# RUN FOLDERS WRITTEN BY HAND
def grid():
    return 10.8e-9 + np.arange(SAVED_CYCLES * STEPS + 1) / (F0 * STEPS)


def write_run(folder, lead_deg=70.0, lag_deg=0.0, check=(0.3085, 0.3061), record=RECORD, columns=None):
    """A run folder whose drains are sines at the given phases and whose check pair sits at fixed voltages."""
    time = grid()
    omega = 2 * math.pi * F0
    values = {"time": time, "v(out)": 0.5 * np.sin(omega * time),
              LEAD: 1.2 + 1.1 * np.sin(omega * time + math.radians(lead_deg)),
              LAG: 1.2 + 0.9 * np.sin(omega * time + math.radians(lag_deg)),
              "v(check_a)": np.full(time.size, check[0]), "v(check_b)": np.full(time.size, check[1])}
    values |= columns or {}
    names = list(values)
    lines = [" ".join(names)] + [" ".join(f"{values[name][row]:.9e}" for name in names) for row in range(time.size)]
    (folder / phase.WAVES).write_text("\n".join(lines) + "\n")
    (folder / phase.RECORD).write_text(record)
    (folder / phase.RUN_LOG).write_text("No. of Data Rows : 2401\n")
    return folder


# PHASE BY HAND
@pytest.mark.parametrize("lead_deg, lag_deg, expected", [
    (70.0, 0.0, 10.0),                  # the leading drain ahead by more than 2 theta reads positive
    (0.0, 70.0, -130.0),
    (60.0, 0.0, 0.0),                   # exactly 2 theta apart
    (100.0, 40.0, 0.0),
    (-125.0, 115.0, 60.0),              # -240 deg between the drains, less 60 deg, wraps once
    (119.99, -120.0, 179.99),
    (120.01, -120.0, -179.99),          # just past +180 deg
    (-59.99, 60.0, -179.99),
    (-60.01, 60.0, 179.99),             # just past -180 deg
])
def test_branch_phase_by_hand(tmp_path, lead_deg, lag_deg, expected):
    write_run(tmp_path, lead_deg, lag_deg)
    lines, notes = phase.report(tmp_path)
    assert dict(lines)["branch_phase_deg"] == pytest.approx(expected, abs=1e-6)


def test_figures_of_a_steady_run_by_hand(tmp_path):
    lines, notes = phase.report(write_run(tmp_path))
    assert [name for name, _ in lines] == ["branch_phase_deg", "unsteady_pct", "periodic_pct", "check_offset_v",
                                           "check_vth_v"]
    found = dict(lines)
    assert found["unsteady_pct"] < 1e-6
    assert found["periodic_pct"] < 1e-6
    assert found["check_offset_v"] == pytest.approx(0.0024, abs=1e-12)
    assert found["check_vth_v"] == 0.254617
    assert "leading drain 1.1000 V" in notes[0] and "lagging drain 0.9000 V" in notes[0]


def test_unsteady_output_keeps_its_figures(tmp_path):
    # The output's last five cycles are 1 % larger than the five before.
    time = grid()
    out = np.where(time < time[-1] - 5 / F0 - 0.5 / (F0 * STEPS), 0.5, 0.505) * np.sin(2 * math.pi * F0 * time)
    lines, _ = phase.report(write_run(tmp_path, columns={"v(out)": out}))
    assert dict(lines)["unsteady_pct"] == pytest.approx(100 * 0.005 / 0.505, rel=1e-6)
    assert dict(lines)["branch_phase_deg"] == pytest.approx(10.0, abs=1e-6)


# RUNS THAT FAIL
@pytest.mark.parametrize("record, says", [
    ("", "does not end with the line 'end'"),
    (RECORD.replace("end\n", ""), "does not end with the line 'end'"),
    (RECORD.replace("check_vth_v 0.254617\n", ""), "holds 2 lines"),
    (RECORD.replace("load_ohm 50 ", ""), "expected the pairs"),
    (RECORD.replace("f0_hz 1e10", "f0_hz x"), "not a number"),
    (RECORD.replace("f0_hz 1e10", "f0_hz 0"), "f0_hz must be positive"),
    (RECORD.replace("theta_deg 30", "theta_deg 30.01"), "theta 30.01 deg"),
    (RECORD.replace("supply_h 5e-10", "supply_h 0"), "0 nH supply lead"),
    (RECORD.replace("check_vth_v 0.254617", "check_vth_v nan"), "not finite"),
    (RECORD.replace("check_vth_v 0.254617", "vth 0.254617"), "expected 'check_vth_v VALUE'"),
])
def test_garbled_record_fails(tmp_path, record, says):
    write_run(tmp_path, record=record)
    with pytest.raises(PhaseError, match=says):
        phase.report(tmp_path)


def test_missing_record_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / phase.RECORD).unlink()
    with pytest.raises(PhaseError, match="can't read .*phase.txt"):
        phase.report(tmp_path)


def test_missing_waveform_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / phase.WAVES).unlink()
    with pytest.raises(PhaseError, match="no waveform file"):
        phase.report(tmp_path)


def test_waveform_without_a_drain_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / phase.WAVES
    path.write_text(path.read_text().replace(LAG, "v(xdut.other)", 1))
    with pytest.raises(PhaseError, match=r"no vector v\(xdut.drain_lag\)"):
        phase.report(tmp_path)


def test_garbled_waveform_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / phase.WAVES
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PhaseError, match="not a number"):
        phase.report(tmp_path)


def test_waveform_short_of_the_two_windows_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / phase.WAVES
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + lines[-(9 * STEPS + 1):]) + "\n")
    with pytest.raises(PhaseError, match="waveform is .* long"):
        phase.report(tmp_path)


def test_flat_drain_fails(tmp_path):
    write_run(tmp_path, columns={LAG: np.full(grid().size, 1.2)})
    with pytest.raises(PhaseError, match="zero"):
        phase.report(tmp_path)


@pytest.mark.parametrize("log", ["Error: no such vector v(xdut.drain_lag)\n", "doAnalyses: TRAN:  Timestep too small\n",
                                 "tran simulation(s) aborted\n"])
def test_run_that_ngspice_voided_fails(tmp_path, log):
    write_run(tmp_path)
    (tmp_path / phase.RUN_LOG).write_text("No. of Data Rows : 2401\n" + log)
    with pytest.raises(PhaseError, match="so the run is void"):
        phase.report(tmp_path)


def test_missing_log_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / phase.RUN_LOG).unlink()
    with pytest.raises(PhaseError, match="can't read .*run.log"):
        phase.report(tmp_path)


# CHECK PAIR
@pytest.mark.parametrize("check, applied", [
    ((0.3085, 0.3085), False),
    ((0.3085, 0.3085 - 1e-6), False),
    ((0.3085 - 1e-6, 0.3085), False),
    ((0.3085, 0.3085 - 1.01e-6), True),
    ((0.3085 - 1.01e-6, 0.3085), True),
])
def test_check_pair_within_a_microvolt_fails(tmp_path, check, applied):
    write_run(tmp_path, check=check)
    if applied:
        assert abs(dict(phase.report(tmp_path)[0])["check_offset_v"]) == pytest.approx(1.01e-6, rel=1e-3)
    else:
        with pytest.raises(PhaseError, match="mismatch was not applied to this run \\(SIGNOFF_SEED 7\\)"):
            phase.report(tmp_path, seed="7")


# POST SCRIPT
def post(folder, **environment):
    return subprocess.run([sys.executable, "-m", "phoutphase.phase"], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder), **environment), timeout=60)


def test_post_script_prints_every_figure(tmp_path):
    done = post(write_run(tmp_path))
    assert done.returncode == 0, done.stderr
    printed = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE))
    assert float(printed["branch_phase_deg"]) == pytest.approx(10.0, abs=1e-6)
    assert set(printed) == {"branch_phase_deg", "unsteady_pct", "periodic_pct", "check_offset_v", "check_vth_v"}


def test_post_script_of_a_run_without_mismatch_prints_no_figure(tmp_path):
    done = post(write_run(tmp_path, check=(0.3085, 0.3085)), SIGNOFF_SEED="")
    assert done.returncode == 1
    assert " = " not in done.stdout
    assert "no SIGNOFF_SEED" in done.stderr


def test_signoff_runs_the_deck_and_post_script():
    benches = {bench["name"]: bench for bench in tomllib.loads((ROOT / "signoff" / "pa_cell.toml").read_text())["bench"]}
    assert benches["phase"]["deck"] == "build/netlist/tb_phase.spice"
    assert benches["phase"]["post"] == "python -m phoutphase.phase"
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "pa_cell.limits.toml").read_text())["spec"]}
    assert rows["phase_imbalance"]["figure"] == "phase.branch_phase_deg"


# THE DECK
@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    home = tmp_path_factory.mktemp("home")
    environment = dict(os.environ, HOME=str(home))
    targets = ["build/netlist/pa_cell.spice", "build/netlist/tb_phase.spice", "build/netlist/tb_outphase.spice"]
    completed = subprocess.run(["make", "--no-print-directory", *targets], cwd=ROOT, env=environment,
                               capture_output=True, text=True, timeout=300)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    return {Path(target).stem: (ROOT / target).read_text() for target in targets}


def control_value(text, name):
    found = re.findall(rf"^set {name} = (.+)$", text, re.MULTILINE)
    assert len(found) == 1, name
    return found[0]


def test_deck_drives_the_cell_as_the_outphasing_testbench(netlists):
    own = netlists["tb_phase"].splitlines()
    for line in ("Vsupply supply 0 {vdd}", "Lsupply supply vdd {supply_h} m=1",
                 "Vin_lead source_lead 0 sin(0 {amplitude} {f0} 0 0 {theta})", "Rin_lead source_lead in_lead 50 m=1",
                 "Vin_lag source_lag 0 sin(0 {amplitude} {f0} 0 0 {-theta})", "Rin_lag source_lag in_lag 50 m=1",
                 "xdut in_lead in_lag out vbias vdd 0 pa_cell", "Rload out 0 50 m=1", ".options method=gear"):
        assert line in own and line in netlists["tb_outphase"].splitlines(), line
    assert ".param amplitude={sqrt(8*50*1e-3*pwr(10,available_dbm/10))}" in own


def test_deck_runs_at_the_rated_drive_and_30_deg(netlists):
    deck = netlists["tb_phase"]
    rated = design.get(design.load(ROOT / "design" / "pa_cell.toml"), "drive.rated_dbm")
    assert float(re.search(r"^\.param available_dbm=(\S+)$", deck, re.MULTILINE)[1]) == rated
    assert float(control_value(deck, "available_dbm")) == rated
    assert float(control_value(deck, "theta")) == phase.THETA_DEG
    assert float(control_value(deck, "supply_h")) == phase.SUPPLY_LEAD_H
    for name in ("theta", "supply_h", "f0"):
        assert re.search(rf"^alterparam {name} = \${name}$", deck, re.MULTILINE)
    sweep = (ROOT / "benches" / "outphase" / "sweep.ctl").read_text()
    for name in ("f0", "period", "step", "cycles", "saved_cycles", "load_ohm"):
        assert control_value(deck, name) == control_value(sweep, name)
    assert "set num_threads=1" in deck
    assert not re.search(r"^\s*(setseed|mc_source)\b", deck, re.MULTILINE)


def test_deck_carries_an_equal_check_pair_beside_the_cell(netlists):
    deck = netlists["tb_phase"]
    top = deck.split("\n.subckt ")[0]
    devices = re.findall(r"^XMcheck_(\w) (\S+) (\S+) (\S+) (\S+) sg13_lv_nmos (.+)$", top, re.MULTILINE)
    assert devices == [("a", "check_a", "check_a", "0", "0", "w=1u l=1u ng=1 m=1"),
                       ("b", "check_b", "check_b", "0", "0", "w=1u l=1u ng=1 m=1")]
    assert re.findall(r"^Icheck_(\w) 0 (\S+) (\S+)$", top, re.MULTILINE) == [("a", "check_a", "1u"),
                                                                           ("b", "check_b", "1u")]
    assert "check_" not in deck.split("\n.subckt ", 1)[1]
    assert "let check_vth = @n.xmcheck_a.nsg13_lv_nmos[vth]" in deck


def test_deck_writes_what_the_post_script_reads(netlists):
    written = re.findall(r"^wrdata point_1\.txt (.+)$", netlists["tb_phase"], re.MULTILINE)
    assert len(written) == 1
    assert set(written[0].split()) == {"v(out)", *phase.DRAINS, *phase.CHECK_PAIR}
    assert re.search(r"^fourier \$f0 v\(xdut\.drain_lead\) v\(xdut\.drain_lag\)$", netlists["tb_phase"], re.MULTILINE)


# NGSPICE RUNS
def signoff_deck(netlists, mismatch, cycles=None, step=None):
    """The deck as signoff runs it at tt: the kit's models, sample 1 where there is mismatch, vdd and our spiral."""
    tt = corners.pick(corners.load(ROOT / corners.LIMITS), ["tt"])[0]
    deck = netlists["tb_phase"]
    for name, value in (("cycles", cycles), ("step", step)):
        if value is not None:
            deck = deck.replace(f"set {name} = {control_value(deck, name)}\n", f"set {name} = {value}\n")
    return "\n".join(["phase testbench", tt.model_lines(mismatch), ".option seed=1", f".param vdd={tt.vdd}",
                      f".include {ROOT / 'models' / 'spiral.lib'}", deck])


def run_deck(folder, deck):
    # signoff's start-up file sets numdgt=10, which gives fourier's table ten digits.
    simulate.run(deck, folder, [phase.WAVES, phase.RECORD], files={".spiceinit": corners.spiceinit() + "set numdgt=10\n"})
    shutil.copy(folder / simulate.LOG, folder / phase.RUN_LOG)
    return folder


@pytest.mark.parametrize("mismatch", [True, False])
def test_short_run_fails_without_mismatch(tmp_path, netlists, mismatch):
    # 14 cycles at 1 ps in place of the bench's record, since only the check pair is read here
    folder = run_deck(tmp_path, signoff_deck(netlists, mismatch, cycles=14, step="1e-12"))
    if mismatch:
        found = dict(phase.report(folder)[0])
        assert abs(found["check_offset_v"]) > 1e-4
        assert 0.2 < found["check_vth_v"] < 0.3
    else:
        waves = measure.read_wrdata(folder / phase.WAVES)
        assert np.array_equal(waves["v(check_a)"], waves["v(check_b)"])
        with pytest.raises(PhaseError, match="mismatch was not applied"):
            phase.report(folder)


def fourier_phases(log):
    """Phase in deg of the fundamental of each drain in ngspice's fourier table."""
    found = {}
    for name in phase.DRAINS:
        block = log.split(f"Fourier analysis for {name}:", 1)
        assert len(block) == 2, name
        row = re.search(r"^\s*1\s+1e\+10\s+(\S+)\s+(\S+)\s", block[1], re.MULTILINE)
        assert row, name
        found[name] = float(row[2])
    return found


@pytest.fixture(scope="module")
def sample_run(netlists, tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("sample"), signoff_deck(netlists, mismatch=True))


def test_branch_phase_against_ngspice_fourier(sample_run):
    found = dict(phase.report(sample_run)[0])
    drains = fourier_phases((sample_run / phase.RUN_LOG).read_text())
    fourier = measure.wrap_degrees(drains[LEAD] - drains[LAG] - 2 * phase.THETA_DEG)
    assert abs(measure.wrap_degrees(found["branch_phase_deg"] - fourier)) <= 0.5

    # fourier reads the last cycle only; our FFT over that cycle alone gives its phase
    waves = measure.read_wrdata(sample_run / phase.WAVES)
    last = [measure.phasor(waves.time, waves[name], F0, 1) for name in phase.DRAINS]
    assert measure.phase_error(*last, phase.THETA_DEG) == pytest.approx(fourier, abs=1e-4)
    print(f"\nbranch_phase_deg {found['branch_phase_deg']:.6f}, fourier {fourier:.6f}, "
          f"last cycle {measure.phase_error(*last, phase.THETA_DEG):.6f} deg")


def test_sample_run_is_steady_and_drawn_apart(sample_run):
    found = dict(phase.report(sample_run)[0])
    assert found["unsteady_pct"] < 0.2
    assert found["periodic_pct"] < 0.2
    assert abs(found["check_offset_v"]) > 1e-4
