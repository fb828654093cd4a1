import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from cases import raw
from phoutphase import cli, combiner, combiner_loss, corners, design, simulate, spiral
from phoutphase.combiner_loss import CombinerLossError

ROOT = Path(__file__).resolve().parents[1]
DECK = Path("build/netlist/tb_combiner.spice")
F0 = 10e9


# RUN FOLDERS WRITTEN BY HAND
def write_result(folder, values, frequency=(F0,)):
    traces = {name: np.full(len(frequency), value, dtype=complex) for name, value in values.items()}
    raw.write_raw(folder / combiner_loss.RAW, np.asarray(frequency, dtype=float), traces, "AC Analysis", "voltage")
    return folder


# Both sources at 1 V, +90 and -90 deg. The network takes -i(V) from each source:
#   lead: v = j,  i = 0.012+0.020j, P = 0.5 Re(j (0.012-0.020j)) = 0.5 x 0.020 = 10 mW
#   lag:  v = -j, i = 0.014-0.018j, P = 0.5 Re(-j (0.014+0.018j)) = 0.5 x 0.018 = 9 mW
#   load: v = 1.3+0.02j, i = 0.026+0.0004j, P = 0.5 (0.0338 + 0.000008) = 16.904 mW
#   loss = 10 log10(19 / 16.904) = 0.507641 dB
HAND = {"v(drain_lead)": 1j, "i(vlead)": -(0.012 + 0.020j), "v(drain_lag)": -1j, "i(vlag)": -(0.014 - 0.018j),
        "v(out)": 1.3 + 0.02j, "i(vload)": 0.026 + 0.0004j}
HAND_LOSS_DB = 0.507641


def phasors(lead_w, lag_w, load_w):
    """Phasors at 1 V in antiphase that give these powers."""
    return {"v(drain_lead)": 1j, "i(vlead)": -(0.01 + 2j * lead_w), "v(drain_lag)": -1j,
            "i(vlag)": -(0.01 - 2j * lag_w), "v(out)": 1.0, "i(vload)": 2 * load_w + 0.01j}


def post(folder, capsys, *extra):
    code = cli.main(["combiner-loss", str(folder), *extra])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(out):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE)}


# GOOD RUNS
def test_hand_case(tmp_path, capsys):
    code, out, err = post(write_result(tmp_path, HAND), capsys)
    assert code == 0, err
    found = figures(out)
    assert found == pytest.approx({"lead_input_mw": 10.0, "lag_input_mw": 9.0, "input_mw": 19.0,
                                   "load_mw": 16.904, "loss_db": HAND_LOSS_DB}, rel=1e-6)
    assert "both inputs driven at 1 V in antiphase at 10 GHz" in out


def test_folder_from_signoff_dir(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_result(tmp_path, HAND)))
    assert cli.main(["combiner-loss"]) == 0
    assert "loss_db = 0.507641" in capsys.readouterr().out


def test_no_folder_is_refused(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cli.main(["combiner-loss"]) == 2
    assert "give a folder or set SIGNOFF_DIR" in capsys.readouterr().err


# RUNS THAT MUST FAIL
def failing(folder, capsys, says, *extra):
    code, out, err = post(folder, capsys, *extra)
    assert code == 1
    assert says in err, err
    assert " = " not in out


def test_missing_result_fails(tmp_path, capsys):
    failing(tmp_path, capsys, f"{tmp_path / 'combiner.raw'} is missing")


def test_garbled_result_fails(tmp_path, capsys):
    (tmp_path / combiner_loss.RAW).write_text("Title: nothing\nPlotname: AC Analysis\nNo. Variables: x\n")
    failing(tmp_path, capsys, "can't read the .ac result")


def test_truncated_result_fails(tmp_path, capsys):
    path = write_result(tmp_path, HAND) / combiner_loss.RAW
    path.write_bytes(path.read_bytes()[:-16])
    failing(tmp_path, capsys, f"{path}: can't read the .ac result")


@pytest.mark.parametrize("name", combiner_loss.VECTORS)
def test_missing_vector_fails(tmp_path, capsys, name):
    values = dict(HAND)
    del values[name]
    failing(write_result(tmp_path, values), capsys, f"holds no vector {name}")


@pytest.mark.parametrize("value", [complex("nan"), complex(0, float("inf"))])
def test_non_finite_value_fails(tmp_path, capsys, value):
    failing(write_result(tmp_path, HAND | {"v(out)": value}), capsys, "vector v(out) is not one finite value")


def test_two_points_fail(tmp_path, capsys):
    failing(write_result(tmp_path, HAND, (F0, 2 * F0)), capsys, "the run is not one point at f0 = 10 GHz (2 points")


@pytest.mark.parametrize("error, allowed", [(0.5e-9, True), (-0.5e-9, True), (2e-9, False), (-2e-9, False)])
def test_frequency_off_f0(tmp_path, capsys, error, allowed):
    write_result(tmp_path, HAND, (F0 * (1 + error),))
    if allowed:
        assert post(tmp_path, capsys)[0] == 0
    else:
        failing(tmp_path, capsys, "the run is not one point at f0 = 10 GHz")


def test_f0_comes_from_the_spec(tmp_path, capsys):
    spec = tmp_path / "spec.toml"
    spec.write_text((ROOT / "spec" / "pa10g.toml").read_text().replace("f0_hz = 10e9", "f0_hz = 5e9"))
    assert "f0_hz = 5e9" in spec.read_text()
    failing(write_result(tmp_path, HAND), capsys, "not one point at f0 = 5 GHz", "--spec", str(spec))


def test_garbled_spec_fails(tmp_path, capsys):
    spec = tmp_path / "spec.toml"
    spec.write_text("[operation\n")
    failing(write_result(tmp_path, HAND), capsys, "is not valid TOML", "--spec", str(spec))


# DRIVE
@pytest.mark.parametrize("error, allowed", [(0.5e-6, True), (-0.5e-6, True), (2e-6, False), (-2e-6, False)])
def test_antiphase_tolerance(tmp_path, capsys, error, allowed):
    write_result(tmp_path, HAND | {"v(drain_lag)": -1j * (1 + error)})
    if allowed:
        assert post(tmp_path, capsys)[0] == 0
    else:
        failing(tmp_path, capsys, "not driven in antiphase")


def test_sources_in_phase_fail(tmp_path, capsys):
    failing(write_result(tmp_path, HAND | {"v(drain_lag)": 1j}), capsys, "not driven in antiphase")


def test_undriven_inputs_fail(tmp_path, capsys):
    failing(write_result(tmp_path, HAND | {"v(drain_lead)": 0, "v(drain_lag)": 0}), capsys,
            "not driven in antiphase")


# POWERS
@pytest.mark.parametrize("powers, says", [
    ((0.0, 0.010, 0.008), "the leading source feeds in 0 mW"),
    ((-1e-9, 0.010, 0.008), "the leading source feeds in -1e-06 mW"),
    ((0.010, 0.0, 0.008), "the lagging source feeds in 0 mW"),
    ((0.010, -0.002, 0.007), "the lagging source feeds in -2 mW"),
    ((0.010, 0.010, 0.0), "the load takes 0 mW"),
    ((0.010, 0.010, -0.005), "the load takes -5 mW"),
])
def test_power_that_is_not_positive_fails(tmp_path, capsys, powers, says):
    failing(write_result(tmp_path, phasors(*powers)), capsys, says + ", where every power must be positive")


@pytest.mark.parametrize("powers", [(1e-9, 0.010, 0.008), (0.010, 1e-9, 0.008), (0.010, 0.010, 1e-9)])
def test_least_positive_power_passes(tmp_path, powers):
    lines, _ = combiner_loss.report(write_result(tmp_path, phasors(*powers)))
    assert dict(lines)["input_mw"] == pytest.approx((powers[0] + powers[1]) * 1e3, rel=1e-9)


@pytest.mark.parametrize("excess, allowed", [(0.5e-9, True), (2e-9, False)])
def test_load_above_the_input(tmp_path, capsys, excess, allowed):
    write_result(tmp_path, phasors(0.010, 0.009, 0.019 * (1 + excess)))
    if allowed:
        code, out, err = post(tmp_path, capsys)
        assert code == 0, err
        assert -3e-9 < figures(out)["loss_db"] < 0
    else:
        failing(tmp_path, capsys, "more than the 19 mW that the sources feed in")


def test_lossless_network_reads_zero():
    found = combiner_loss.powers(phasors(0.010, 0.009, 0.019))
    assert found.loss_db == pytest.approx(0, abs=1e-12)


# THE TESTBENCH'S NETLIST
@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    home = tmp_path_factory.mktemp("home")
    environment = dict(os.environ, HOME=str(home))
    completed = subprocess.run(["make", "--no-print-directory", str(DECK)], cwd=ROOT, env=environment,
                               capture_output=True, text=True, timeout=300)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    return (ROOT / DECK).read_text()


def test_netlist_drives_the_combiner_alone_in_antiphase_from_the_supply(deck):
    lines = deck.splitlines()
    assert "Vlead drain_lead 0 dc {vdd} ac 1 90" in lines
    assert "Vlag drain_lag 0 dc {vdd} ac 1 -90" in lines
    assert "xdut drain_lead drain_lag out 0 pa_combiner" in lines
    assert "Vload out load 0" in lines
    assert "Rload load 0 50 m=1" in lines
    instances = [line.split()[-1] for line in lines if line[:1].lower() == "x" and ".subckt" not in line]
    assert instances.count("pa_combiner") == 1 and "pa_cell" not in deck


def test_netlist_runs_one_point_at_f0(deck):
    lines = [line.strip() for line in deck.splitlines()]
    assert "set num_threads=1" in lines
    assert "ac lin 1 10e9 10e9" in lines
    written = [line.split() for line in lines if line.startswith("write ")]
    assert len(written) == 1 and written[0][1] == combiner_loss.RAW
    assert sorted(written[0][2:]) == sorted(combiner_loss.VECTORS)
    assert float(lines[lines.index("ac lin 1 10e9 10e9")].split()[3]) == combiner_loss.f0_from_spec()


def test_signoff_bench_holds_the_cell():
    data = tomllib.loads((ROOT / "signoff" / "pa_cell.toml").read_text())
    bench = next(entry for entry in data["bench"] if entry["name"] == "combiner")
    assert bench == {"name": "combiner", "deck": str(DECK), "post": "phoutphase combiner-loss",
                     "cell": ["pa_combiner"]}


# NGSPICE
def run_deck(deck, folder, corner_name="tt", amplitude_v=None):
    """The deck's circuit at a corner, models and spiral model given as signoff gives them."""
    corner = corners.pick(corners.load(ROOT / corners.LIMITS), [corner_name])[0]
    body = deck.split("\n", 1)[1].rsplit(".end", 1)[0]
    if amplitude_v is not None:
        body = body.replace(" ac 1 90", f" ac {amplitude_v:g} 90").replace(" ac 1 -90", f" ac {amplitude_v:g} -90")
    text = "\n".join([f"combiner testbench at {corner.name}", corner.model_lines(), f".param vdd={corner.vdd}",
                      f".include {ROOT / 'models' / 'spiral.lib'}", body, ".end", ""])
    simulate.run(text, folder, [combiner_loss.RAW], files={".spiceinit": corners.spiceinit()})
    return dict(combiner_loss.report(folder)[0])


def test_loss_does_not_move_with_the_drive(tmp_path, deck):
    unit = run_deck(deck, tmp_path / "unit")
    half = run_deck(deck, tmp_path / "half", amplitude_v=0.5)
    assert half["loss_db"] == pytest.approx(unit["loss_db"], abs=1e-9)
    assert half["load_mw"] == pytest.approx(unit["load_mw"] / 4, rel=1e-9)


# HAND CHECK AT TT
# Lc of design/pa_cell.toml (w = 6.5 um, s = 2.1 um, d = 119.35 um, 2 turns), the spiral model's series
# branch at f0 and 27 C: Z = 6.195 + j 69.998 ohm, so R = 6.195 ohm and Xc = 69.998 ohm.
# Eqs. 8 and 9 at theta = 90 deg, V = 1 V, RL = 50 ohm:
#   I through Lc into the summing node = V / Xc + j 2 V RL / Xc^2 = 14.286 + j 20.409 mA, |I|^2 = 6.2064e-4 A^2
#   Vout = 2 V RL / Xc = 1.42861 V, load power = Vout^2 / (2 RL) = 20.409 mW
#   Lc's power = |I|^2 R / 2 = 1.9225 mW
#   loss = 10 log10((20.409 + 1.9225) / 20.409) = 0.3910 dB
# The hand figure leaves out the spiral's oxide and substrate branches, the 55 mohm in series with each
# cap_cmim (Cc and the DC block), the DC block's reactance and the change of the currents by R itself. At
# tt these add 0.039 dB, so the simulated loss must lie from 0 to 0.06 dB above the hand figure. Twice or half
# Lc's resistance moves the hand figure by at least 0.19 dB.
HAND_TT_DB = 0.3910
LEFT_OUT_DB = 0.06


def hand_loss_db(resistance_ohm, xc_ohm, drive_v=1.0, load_ohm=50.0):
    theta = math.pi / 2
    lead, _ = combiner.current_mode_currents(theta, drive_v, load_ohm, xc_ohm)
    load_w = abs(combiner.current_mode_vout(theta, drive_v, load_ohm, xc_ohm)) ** 2 / (2 * load_ohm)
    spiral_w = abs(lead) ** 2 * resistance_ohm / 2
    return 10 * math.log10((load_w + spiral_w) / load_w)


def lc_at_f0():
    geometry = spiral.from_design(design.load(ROOT / "design" / "pa_cell.toml")["combiner"]["lead"])
    z = complex(spiral.ladder(geometry, spiral.kit_values(), spiral.NOMINAL_C).impedance(F0))
    return z.real, z.imag


def test_hand_figure_from_the_spiral_model():
    resistance, xc = lc_at_f0()
    assert resistance == pytest.approx(6.195, abs=1e-3)
    assert xc == pytest.approx(69.998, abs=1e-3)
    lead, _ = combiner.current_mode_currents(math.pi / 2, 1.0, 50.0, xc)
    assert lead == pytest.approx(14.286e-3 + 20.409e-3j, abs=1e-6)
    assert hand_loss_db(resistance, xc) == pytest.approx(HAND_TT_DB, abs=1e-4)


def test_tt_loss_against_the_hand_figure(tmp_path, deck):
    resistance, xc = lc_at_f0()
    simulated = run_deck(deck, tmp_path)["loss_db"]
    assert 0 <= simulated - hand_loss_db(resistance, xc) <= LEFT_OUT_DB
    for scale in (2, 0.5):
        assert not 0 <= simulated - hand_loss_db(scale * resistance, xc) <= LEFT_OUT_DB
