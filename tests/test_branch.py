import cmath
import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq, minimize_scalar

from phoutphase import branch, cli, corners, measure, networks, simulate
from phoutphase.branch import PointError, StudyError

POINTS = Path(branch.BENCH) / "points"
GATE_POINT = POINTS / "best_known_gate.toml"
SOURCE_POINT = POINTS / "best_known_source.toml"
CORNERS = corners.load(branch.ROOT / corners.LIMITS)
TT = corners.pick(CORNERS, ["tt"])[0]


def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


# DESIGN POINT
def test_point_loads_in_si_units():
    point = branch.load_point(GATE_POINT)
    assert point.device == branch.Device(1200.0, 0.13, 240)
    assert point.tank["lead"] * 1e9 == pytest.approx(0.577, rel=1e-12)
    assert point.tank["lag"] * 1e9 == pytest.approx(0.283, rel=1e-12)
    assert point.combiner.cc_f * 1e12 == pytest.approx(0.227, rel=1e-12)
    assert point.bias.gate_upper_f * 1e12 == pytest.approx(0.6, rel=1e-12)
    assert (point.drive.mode, point.drive.level, point.drive.series_ohm) == ("gate", 0.5, 5.0)
    assert point.step * 1e12 == pytest.approx(0.5, rel=1e-12)
    assert point.cycles == 40


def test_inductor_loss_at_q_ten_by_hand():
    point = branch.load_point(GATE_POINT)
    # 2 pi x 10 GHz x 0.577 nH / 10 = 3.6254 ohm, and the combiner's 1.114 nH gives the 7 ohm of the earlier study
    assert point.loss(point.tank["lead"]) == pytest.approx(3.62540, rel=1e-5)
    assert point.loss(point.combiner.lc_h) == pytest.approx(7.0, abs=0.001)


def test_source_point_loads_without_match():
    point = branch.load_point(SOURCE_POINT)
    assert point.drive.mode == "source"
    assert point.drive.bias_ohm == 10e3
    assert point.match("lead") is None


MATCH = "\n[drive.match]\nlead_series_pf = 0.5\nlead_shunt_nh = 0.3\nlag_series_pf = 0.6\nlag_shunt_nh = 0.31\n"


def test_given_match_is_taken(tmp_path):
    path = tmp_path / "matched.toml"
    path.write_text(SOURCE_POINT.read_text() + MATCH)
    point = branch.load_point(path)
    assert point.match("lag").series_f * 1e12 == pytest.approx(0.6, rel=1e-12)
    assert point.match("lead").shunt_h * 1e9 == pytest.approx(0.3, rel=1e-12)
    assert branch.with_match(point, tmp_path) == (point, {})


def test_match_without_a_value_fails(tmp_path):
    path = tmp_path / "matched.toml"
    path.write_text(SOURCE_POINT.read_text() + MATCH.replace("lag_shunt_nh = 0.31\n", ""))
    with pytest.raises(PointError, match=r"\[drive.match\] has no key lag_shunt_nh"):
        branch.load_point(path)


@pytest.mark.parametrize("old, new, message", [
    ("ng = 240", "ng = 240.5", "whole number"),
    ("ng = 240", "", "no key ng"),
    ("w_um = 1200.0", "w_um = -1200.0", "must be positive"),
    ("w_um = 1200.0", 'w_um = "wide"', "must be a number"),
    ("lead_nh = 0.577", "lead_nh = 0.577\nmiddle_nh = 0.1", "unknown key middle_nh"),
    ('mode = "gate"', 'mode = "current"', "mode must be one of"),
    ("amplitude_v = 0.50", "available_dbm = 3.0", "unknown key available_dbm"),
    ("step_ps = 0.5", "step_ps = 0.3", "not a whole number"),
    ("cycles = 40", "cycles = 10", "at least 12"),
    ("[passives]", "[passive]", "unknown table passive"),
    ("[tank]", "[tank\n", "not valid TOML"),
])
def test_garbled_point_fails(tmp_path, old, new, message):
    with pytest.raises(PointError, match=message):
        branch.load_point(edited(tmp_path, GATE_POINT, old, new))


def test_point_without_a_table_fails(tmp_path):
    path = tmp_path / "point.toml"
    path.write_text(re.sub(r"\[unilateral\][^\[]*", "", GATE_POINT.read_text()))
    with pytest.raises(PointError, match=r"no table \[unilateral\]"):
        branch.load_point(path)


def test_missing_point_fails(tmp_path):
    with pytest.raises(PointError, match="can't read"):
        branch.load_point(tmp_path / "none.toml")


def test_source_drive_amplitude_from_available_power():
    point = branch.load_point(SOURCE_POINT)
    drive = point.drive
    assert drive.amplitude(0.0) == pytest.approx(measure.source_amplitude(drive.level), rel=1e-12)
    assert drive.amplitude(-3.0) == pytest.approx(measure.source_amplitude(drive.level - 3.0), rel=1e-12)
    gate = branch.load_point(GATE_POINT).drive
    # 1 dB above 0.5 V is 0.5 x 10^(1/20)
    assert gate.amplitude(1.0) == pytest.approx(0.561009, rel=1e-6)


HOOKS = """
[drain_trap]
l_nh = 0.2
c_pf = 0.47

[shunt]
lead_pf = 0.4
lag_nh = 0.8
block_pf = 20.0
"""


def with_hooks(tmp_path, text=HOOKS, drive="amplitude_v = 0.50\nharmonic3_ratio = 0.2\nharmonic3_deg = 0.0"):
    path = tmp_path / "hooks.toml"
    path.write_text(GATE_POINT.read_text().replace("amplitude_v = 0.50", drive) + text)
    return path


def test_trap_shunt_and_harmonic_load_in_si_units(tmp_path):
    point = branch.load_point(with_hooks(tmp_path))
    assert point.drain_trap[0] * 1e9 == pytest.approx(0.2, rel=1e-12)
    assert point.drain_trap[1] * 1e12 == pytest.approx(0.47, rel=1e-12)
    assert point.shunt["lead"][0] == "c" and point.shunt["lead"][1] * 1e12 == pytest.approx(0.4, rel=1e-12)
    assert point.shunt["lag"][0] == "l" and point.shunt["lag"][1] * 1e9 == pytest.approx(0.8, rel=1e-12)
    assert point.shunt_block_f * 1e12 == pytest.approx(20.0, rel=1e-12)
    assert (point.drive.harmonic3_ratio, point.drive.harmonic3_deg) == (0.2, 0.0)
    # the third harmonic adds 0.2^2 = 4 % to the available power
    plain = branch.load_point(SOURCE_POINT).drive
    assert branch.replace(plain, harmonic3_ratio=0.2).available_power(0.0) == pytest.approx(
        1.04 * plain.available_power(0.0), rel=1e-12)


@pytest.mark.parametrize("text, drive, message", [
    (HOOKS.replace("lag_nh = 0.8", "lag_nh = 0.8\nlag_pf = 0.3"), None, "both a capacitor and an inductor"),
    ("\n[shunt]\nblock_pf = 20.0\n", None, "names no element"),
    (HOOKS.replace("block_pf = 20.0\n", ""), None, r"\[shunt\] has no key block_pf"),
    (HOOKS.replace("c_pf = 0.47", "c_pf = 0.0"), None, "c_pf must be positive"),
    (HOOKS.replace("lead_pf = 0.4", "middle_pf = 0.4"), None, "unknown key middle_pf"),
    (HOOKS, "amplitude_v = 0.50\nharmonic3_ratio = -0.1\nharmonic3_deg = 0.0", "must not be negative"),
    (HOOKS, "amplitude_v = 0.50\nharmonic3_ratio = 0.2", "no key harmonic3_deg"),
])
def test_garbled_hooks_fail(tmp_path, text, drive, message):
    path = with_hooks(tmp_path, text, drive) if drive else with_hooks(tmp_path, text)
    with pytest.raises(PointError, match=message):
        branch.load_point(path)


def test_upper_gate_tied_to_vdd(tmp_path):
    point = branch.load_point(edited(tmp_path, GATE_POINT, "gate_upper_v = 1.1", 'gate_upper_v = "vdd"'))
    assert point.bias.gate_upper_v is None
    lines = branch.render(point, TT, theta_deg=30.0).splitlines()
    assert "rupper_lead vdd upper_lead 500.0" in lines
    assert not any(line.startswith("vbias_upper") for line in lines)
    with pytest.raises(PointError, match="gate_upper_v must be a number"):
        branch.load_point(edited(tmp_path, GATE_POINT, "gate_upper_v = 1.1", 'gate_upper_v = "vss"'))


def test_upper_gate_from_a_divider(tmp_path):
    point = branch.load_point(edited(tmp_path, GATE_POINT, "gate_upper_v = 1.1",
                                     "divider_top_ohm = 1000.0\ndivider_bottom_ohm = 11000.0"))
    assert point.bias.gate_upper_v is None
    assert point.bias.divider_ohm == (1000.0, 11000.0)
    lines = branch.render(point, TT, theta_deg=30.0).splitlines()
    assert "rdivider_top vdd bias_upper 1000" in lines
    assert "rdivider_bottom bias_upper 0 11000" in lines
    assert "rupper_lag bias_upper upper_lag 500.0" in lines
    assert not any(line.startswith("vbias_upper") for line in lines)


def test_upper_gate_from_a_diode_stack(tmp_path):
    point = branch.load_point(edited(tmp_path, GATE_POINT, "gate_upper_v = 1.1",
                                     "stack_top_ohm = 678.9\nstack_w_um = 10.0\nstack_ng = 2"))
    assert point.bias.stack == (678.9, 10.0, 2)
    lines = branch.render(point, TT, theta_deg=30.0).splitlines()
    assert "rstack_top vdd bias_upper 678.9" in lines
    assert "xstack_top bias_upper bias_upper stack_mid 0 sg13_lv_nmos w=10u l=0.13u ng=2" in lines
    assert "xstack_bottom stack_mid stack_mid 0 0 sg13_lv_nmos w=10u l=0.13u ng=2" in lines
    assert "rupper_lead bias_upper upper_lead 500.0" in lines
    assert not any(line.startswith("vbias_upper") for line in lines)


@pytest.mark.parametrize("text, message", [
    ("gate_upper_v = 1.1\nstack_top_ohm = 678.9\nstack_w_um = 10.0\nstack_ng = 2", "a stack and another bias"),
    ("stack_top_ohm = 678.9\nstack_w_um = 10.0\nstack_ng = 2.5", "stack_ng must be a whole number"),
    ("stack_top_ohm = 678.9\nstack_w_um = 10.0", "stack_ng must be a number"),
])
def test_garbled_stack_stops(tmp_path, text, message):
    with pytest.raises(PointError, match=message):
        branch.load_point(edited(tmp_path, GATE_POINT, "gate_upper_v = 1.1", text))


@pytest.mark.parametrize("text, message", [
    ("gate_upper_v = 1.1\ndivider_top_ohm = 1000.0\ndivider_bottom_ohm = 11000.0", "both gate_upper_v and a divider"),
    ("divider_top_ohm = 1000.0", "no key divider_bottom_ohm|must be a number"),
    ("divider_top_ohm = 1000.0\ndivider_bottom_ohm = -1.0", "must be positive"),
])
def test_garbled_divider_stops(tmp_path, text, message):
    with pytest.raises(PointError, match=message):
        branch.load_point(edited(tmp_path, GATE_POINT, "gate_upper_v = 1.1", text))


def test_choke_fed_bias_replaces_the_gate_resistor(tmp_path):
    path = edited(tmp_path, SOURCE_POINT, "bias_kohm = 10.0", "feed_ohm = 10.0")
    path.write_text(path.read_text() + MATCH)
    point = branch.load_point(path)
    assert (point.drive.feed_ohm, point.drive.bias_ohm) == (10.0, 0.0)
    lines = branch.render(point, TT, theta_deg=30.0).splitlines()
    assert "rfeed_lead bias_lower match_lead_b 10" in lines
    assert not any(line.startswith("rbias_") for line in lines)
    # a 10 ohm feed into the 20 pF block settles in 0.2 ns, against 200 ns for 10 kohm
    assert point.drive.feed_ohm * point.drive.block_f == pytest.approx(0.2e-9, rel=1e-12, abs=0)
    ac = branch.render(point, TT, analysis="ac", probe="lead").splitlines()
    assert "rbias_lead bias_lower gate_lead 1e9" in ac and not any(line.startswith("rfeed") for line in ac)


SPIRALS = ("\n[spirals]\ntank_lead = { w_um = 6.5, s_um = 2.1, d_um = 66.45, turns = 2 }\n"
           "combiner = { w_um = 6.5, s_um = 2.1, d_um = 119.35, turns = 2 }\n")


def test_spirals_through_the_model(tmp_path):
    path = edited(tmp_path, GATE_POINT, "gate_upper_v = 1.1", "gate_upper_v = 1.1")
    path.write_text(path.read_text() + SPIRALS)
    point = branch.load_point(path)
    lines = branch.render(point, TT, theta_deg=30.0).splitlines()
    assert f".include {branch.SPIRAL_LIBRARY}" in lines
    assert "xltank_lead tankin_lead drain_lead 0 inductor w=6.5u s=2.1u d=66.45u nr_r=2" in lines
    assert "xlcomb combin out 0 inductor w=6.5u s=2.1u d=119.35u nr_r=2" in lines
    # the lagging tank and Lu stay ideal inductors with their loss
    assert any(line.startswith("ltank_lag vdd tank_lag") for line in lines)
    assert any(line.startswith("lunil_lead ") for line in lines)
    assert ".options method=gear" in lines
    names = [name for name, *_ in branch.spiral_terms(point)]
    assert names == ["lcomb", "ltank_lead"]
    assert "i(vltank_lead)" in branch.vectors(point) and "v(vdd)" in branch.vectors(point)


@pytest.mark.parametrize("table, message", [
    ("\n[spirals]\nnokit = { w_um = 6.5, s_um = 2.1, d_um = 66.45, turns = 2 }\n", "unknown role nokit"),
    ("\n[spirals]\ncombiner = { w_um = 6.5, s_um = 2.1, d_um = 66.45, turns = 1.5 }\n", "turns must be a whole"),
    ("\n[spirals]\ncombiner = { w_um = 6.5, s_um = 2.1, d_um = 66.45 }\n", "no key turns"),
])
def test_garbled_spirals_stop(tmp_path, table, message):
    path = edited(tmp_path, GATE_POINT, "gate_upper_v = 1.1", "gate_upper_v = 1.1")
    path.write_text(path.read_text() + table)
    with pytest.raises(PointError, match=message):
        branch.load_point(path)


def test_lower_gate_bias_by_corner(tmp_path):
    path = edited(tmp_path, SOURCE_POINT, "gate_lower_v = 0.45\n", "")
    path.write_text(path.read_text() + MATCH + "\n[bias.gate_lower_v]\ntt = 0.45\nss_cold = 0.525\n")
    point = branch.load_point(path)
    cold = corners.pick(CORNERS, ["ss_cold"])[0]
    hot = corners.pick(CORNERS, ["ff_hot"])[0]
    assert "vbias_lower bias_lower 0 0.525" in branch.render(point, cold, theta_deg=30.0).splitlines()
    # a corner the table does not give takes the value at tt
    assert "vbias_lower bias_lower 0 0.45" in branch.render(point, hot, theta_deg=30.0).splitlines()


@pytest.mark.parametrize("table, message", [("ss_cold = 0.525\n", "needs a value at tt"),
                                            ("tt = 0.45\nnokit_cold = 0.5\n", "not a locked corner"),
                                            ("tt = 0.45\nss_cold = -0.5\n", "must be positive")])
def test_garbled_bias_by_corner_stops(tmp_path, table, message):
    path = edited(tmp_path, SOURCE_POINT, "gate_lower_v = 0.45\n", "")
    path.write_text(path.read_text() + "\n[bias.gate_lower_v]\n" + table)
    with pytest.raises(PointError, match=message):
        branch.load_point(path)


def test_trap_and_stabiliser_in_the_match(tmp_path):
    path = edited(tmp_path, SOURCE_POINT, "bias_kohm = 10.0", "feed_ohm = 10.0\ntrap_ohm = 2.5\nstabiliser_ohm = 1.5")
    path.write_text(path.read_text() + MATCH)
    point = branch.load_point(path)
    lines = branch.render(point, TT, theta_deg=30.0).splitlines()
    # series arm, stabiliser, then the trap from the gate: Lt, its loss, Rt, the feed node and Ct
    assert "rstabiliser_lead series_lead gate_lead 1.5" in lines
    assert "rtrap_lag match_lag_b match_lag_c 2.5" in lines
    assert "rfeed_lead bias_lower match_lead_c 10" in lines
    assert any(line.startswith("cblock_lead match_lead_c 0") for line in lines)
    assert any(line.startswith("cseries_lead source_lead series_lead") for line in lines)


def test_match_sizing_counts_the_trap_and_stabiliser(tmp_path):
    # the gate of 3.82 - j24.45 ohm through the bench's sizing lands on 50 ohm with both losses in place
    path = edited(tmp_path, SOURCE_POINT, "bias_kohm = 10.0", "feed_ohm = 10.0\ntrap_ohm = 2.87\nstabiliser_ohm = 1.79")
    point = branch.load_point(path)
    point = branch.replace(point, drive=branch.replace(point.drive, block_f=11.91e-12))
    match = branch.size_match(point, complex(3.82, -24.45), 50.0)
    omega = 2 * math.pi * point.f0
    shunt = point.loss(match.shunt_h) + 2.87 + 1j * (omega * match.shunt_h - 1 / (omega * 11.91e-12))
    found = 1.79 + 1 / (1 / complex(3.82, -24.45) + 1 / shunt) + 1 / (1j * omega * match.series_f)
    assert found.real == pytest.approx(50.0, abs=1e-6) and found.imag == pytest.approx(0.0, abs=1e-6)
    # the sizing's equation for the same circuit gives the same parts
    trap_h, series_f = networks.input_match(omega, complex(3.82, -24.45), 2.87, 1.79, 10.0,
                                            1 / (2 * math.pi * math.sqrt(match.shunt_h * 11.91e-12)), 50.0)
    assert trap_h == pytest.approx(match.shunt_h, rel=1e-6)
    assert series_f == pytest.approx(match.series_f, rel=1e-6)


@pytest.mark.parametrize("key", ["trap_ohm", "stabiliser_ohm"])
def test_negative_match_loss_stops(tmp_path, key):
    with pytest.raises(PointError, match=f"{key} must not be negative"):
        branch.load_point(edited(tmp_path, SOURCE_POINT, "bias_kohm = 10.0", f"feed_ohm = 10.0\n{key} = -1.0"))


@pytest.mark.parametrize("old, new", [("bias_kohm = 10.0", "bias_kohm = 10.0\nfeed_ohm = 10.0"),
                                      ("bias_kohm = 10.0", "")])
def test_one_gate_bias_path_is_needed(tmp_path, old, new):
    with pytest.raises(PointError, match="exactly one of bias_kohm"):
        branch.load_point(edited(tmp_path, SOURCE_POINT, old, new))


def test_deck_places_trap_shunts_and_harmonic(tmp_path):
    point = branch.load_point(with_hooks(tmp_path))
    lines = branch.render(point, TT, theta_deg=30.0).splitlines()
    # trap between the stack's drain and the node of its tank, shunt and combiner path
    assert "ltrap_lead drain_lead trap_lead 2e-10" in lines
    assert "ctrap_lead drain_lead node_lead 4.7e-13" in lines
    assert "rtank_lead tank_lead node_lead 3.625397922" in lines
    assert "lcomb node_lead comb 1.114e-09" in lines
    assert "ccomb node_lag out 2.27e-13" in lines
    assert "cshunt_lead node_lead 0 4e-13" in lines
    assert "lshunt_lag node_lag shunt_lag_a 8e-10" in lines
    assert "cshunt_lag shunt_lag_b 0 2e-11" in lines
    # third harmonic at 3 x 30 deg, a fifth of 0.5 V, under the fundamental source
    assert "vin_lead in_lead h3_lead sin(0.45 0.5 1e+10 0 0 30)" in lines
    assert "vin3_lead h3_lead 0 sin(0 0.1 3e+10 0 0 90)" in lines
    assert "vin3_lag h3_lag 0 sin(0 0.1 3e+10 0 0 -90)" in lines
    names = [name for name, _ in branch.inductors(point)]
    assert {"ltrap_lead", "ltrap_lag", "lshunt_lag"} <= set(names) and "lshunt_lead" not in names


def balance_sample(losses):
    return branch.Sample(30.0, 0.0, 0.004, 0.040, 0.002, 0.002, 0.0015, 1 + 0j, 1 + 0j, (), 0.0, losses)


def test_power_balance_by_hand():
    sample = balance_sample((("ltank_lead", 0.003), ("ltank_lag", 0.001), ("lunil_lead", 0.0005),
                             ("lcomb", 0.0012)))
    balance = branch.power_balance(sample)
    assert balance["tanks"] == pytest.approx(0.004, rel=1e-12)
    assert balance["unilateral"] == pytest.approx(0.0005, rel=1e-12)
    assert balance["combiner"] == pytest.approx(0.0012, rel=1e-12)
    assert "traps" not in balance and "shunts" not in balance
    # 40 mW supply and 1.5 mW drive less 4 mW out and 5.7 mW in the inductors
    assert balance["devices and the rest"] == pytest.approx(0.0318, rel=1e-12)
    assert sum(balance.values()) == pytest.approx(0.0415, rel=1e-12)


# DECK
def test_deck_holds_the_bench():
    point = branch.load_point(GATE_POINT)
    deck = branch.render(point, TT, theta_deg=30.0)
    lines = deck.splitlines()
    assert lines[0].startswith("phoutphase branch bench, best_known_gate at tt: theta 30.0000 deg")
    for line in TT.model_lines().splitlines():
        assert line in lines
    assert ".options method=gear" in lines
    assert ".tran 5e-13 4e-09 2.8e-09 5e-13" in lines
    assert "set num_threads=1" in lines
    assert "vin_lead in_lead 0 sin(0.45 0.5 1e+10 0 0 30)" in lines
    assert "vin_lag in_lag 0 sin(0.45 0.5 1e+10 0 0 -30)" in lines
    assert "rtank_lead tank_lead drain_lead 3.625397922" in lines
    assert "xupper_lag drain_lag upper_lag mid_lag 0 sg13_lv_nmos w=1200.0u l=0.13u ng=240" in lines
    assert "ccomb drain_lag out 2.27e-13" in lines
    assert "rload load 0 50.0" in lines
    # four inductors a branch pair plus the combiner's, each with its series R
    assert len([line for line in lines if line.startswith(("ltank", "lunil", "lcomb"))]) == 5
    assert len([line for line in lines if re.match(r"r(tank|unil|comb)", line)]) == 5


def test_cycles_and_saved_record():
    point = branch.load_point(GATE_POINT)
    period_steps = 1 / (point.f0 * point.step)
    assert period_steps == pytest.approx(200)
    assert point.cycles >= 40 and branch.SAVED_CYCLES >= branch.STRESS_CYCLES >= branch.POWER_CYCLES


def test_ac_run_needs_source_drive():
    with pytest.raises(StudyError, match="source drive"):
        branch.render(branch.load_point(GATE_POINT), TT, analysis="ac", probe="lead")


def test_source_drive_needs_a_match():
    with pytest.raises(StudyError, match="not sized"):
        branch.render(branch.load_point(SOURCE_POINT), TT)


# INPUT MATCH
def source_side(point, match, impedance):
    omega = 2 * math.pi * point.f0
    shunt = (omega * match.shunt_h / point.inductor_q + 1j * omega * match.shunt_h
             + 1 / (1j * omega * point.drive.block_f))
    return 1 / (1j * omega * match.series_f) + impedance * shunt / (impedance + shunt)


@pytest.mark.parametrize("impedance", [4.33 - 21.2j, 8.0 - 30.0j, 1.0 - 15.0j])
def test_match_brings_gate_to_fifty_ohm(impedance):
    point = branch.load_point(SOURCE_POINT)
    match = branch.size_match(point, impedance, 50.0)
    assert source_side(point, match, impedance) == pytest.approx(50.0 + 0j, abs=1e-6)
    assert 0 < match.series_f < 10e-12 and 0 < match.shunt_h < 10e-9


@pytest.mark.parametrize("impedance", [3.0 - 10.0j, 2.0 - 12.0j])
def test_gate_below_fifty_ohm_in_parallel_cannot_be_matched(impedance):
    # 3 - 10j ohm is 36 ohm in parallel. 2 - 12j ohm is 74 ohm, but the loss of the Q = 10
    # inductor that tunes it out brings the node below 50 ohm.
    with pytest.raises(StudyError, match="can't bring"):
        branch.size_match(branch.load_point(SOURCE_POINT), impedance, 50.0)


# SWEEPS ON A STAND-IN FOR NGSPICE
class Model:
    """Analytic stand-in for the bench: output, efficiency and stress as functions of angle and drive."""

    def __init__(self, output=None, stress=None, scale=1.0):
        self.output = output or (lambda theta, offset: 0.02 * math.sin(math.radians(theta)) ** 2
                                 * (1 + 0.2 * math.cos(math.radians(theta))) * 10 ** (offset / 10))
        self.stress = stress or (lambda theta, offset: 1.2 * 10 ** (offset / 20))
        self.scale = scale
        self.calls = []

    def make(self, corner, theta, offset):
        self.calls.append((corner.name, theta, offset))
        power = self.output(theta, offset)
        stress = measure.Stress("lag upper", "ds", self.scale * self.stress(theta, offset), 0.0)
        lead = cmath.exp(1j * math.radians(theta))
        lag = cmath.exp(-1j * math.radians(theta))
        return branch.Sample(theta, offset, power, 0.08 * math.sqrt(power / 0.02) + 1e-6, power / 10, power / 10,
                             power / 10, lead, lag, (stress,), 0.0)


class FakeRunner:
    def __init__(self, models):
        self.models = models

    def sample(self, corner, theta, offset):
        return self.models[corner.name].make(corner, round(theta, 4), round(offset, 4))

    def samples(self, corner, thetas, offset):
        return [self.sample(corner, theta, offset) for theta in thetas]


def peaked(center, height, width=40.0):
    return lambda theta, offset: height * max(1 - ((theta - center) / width) ** 2, 0.5) * 10 ** (offset / 20)


def test_refined_stress_beats_the_coarse_grid():
    runner = FakeRunner({"tt": Model(stress=peaked(21.0, 1.5))})
    sweep = branch.Sweep(runner, TT, 0.0)
    coarse = max(abs(sample.worst.voltage) for sample in sweep.coarse())
    found = sweep.stress_peak()
    assert coarse < 1.5 * 0.99
    assert abs(found.worst.voltage) == pytest.approx(1.5, abs=2e-4)
    assert found.theta_deg == pytest.approx(21.0, abs=branch.RESOLUTION_DEG)


@pytest.mark.parametrize("true_peak, grid_peak", [(22.0, 165.0), (158.0, 15.0)])
def test_stress_peak_misranked_by_the_grid_is_found(true_peak, grid_peak):
    # The greater peak lies between grid angles and reads lower there than the smaller one on a grid angle.
    def stress(theta, offset):
        return max(peaked(true_peak, 1.50, 30.0)(theta, offset), peaked(grid_peak, 1.49, 30.0)(theta, offset))

    runner = FakeRunner({"tt": Model(stress=stress)})
    sweep = branch.Sweep(runner, TT, 0.0)
    coarse = sweep.coarse()
    assert max(coarse, key=lambda sample: sample.worst.voltage).theta_deg == grid_peak
    found = sweep.stress_peak()
    assert found.theta_deg == pytest.approx(true_peak, abs=branch.RESOLUTION_DEG)
    assert found.worst.voltage == pytest.approx(1.50, abs=1e-3)


def test_theta_max_and_backoff_are_refined():
    model = Model()
    sweep = branch.Sweep(FakeRunner({"tt": model}), TT, 0.0)
    sweep.coarse()
    top = sweep.peak(lambda sample: sample.output_power)
    exact_top = minimize_scalar(lambda theta: -model.output(theta, 0.0), bounds=(60, 120), method="bounded").x
    assert top.theta_deg == pytest.approx(exact_top, abs=branch.RESOLUTION_DEG)

    target = top.output_power * 10 ** (-0.6)
    exact = {"below": brentq(lambda theta: model.output(theta, 0.0) - target, 1, top.theta_deg),
             "above": brentq(lambda theta: model.output(theta, 0.0) - target, top.theta_deg, 179)}
    sides = sweep.side_crossings()
    for side in ("below", "above"):
        assert sides[side][0] == pytest.approx(exact[side], abs=branch.RESOLUTION_DEG)


def test_crossing_past_zero_is_found_round_the_period():
    # Output periodic in 180 deg with its peak at 40 deg: going down, 6 dB below lies near -5 deg, i.e. 175 deg
    def output(theta, offset):
        return 0.02 * (0.2 + math.cos(math.radians(theta - 40)) ** 2)

    model = Model(output=output)
    sweep = branch.Sweep(FakeRunner({"tt": model}), TT, 0.0)
    sweep.coarse()
    top = sweep.peak(lambda sample: sample.output_power)
    target = top.output_power * 10 ** (-0.6)
    exact_below = brentq(lambda theta: output(theta, 0.0) - target, top.theta_deg - 90, top.theta_deg)
    exact_above = brentq(lambda theta: output(theta, 0.0) - target, top.theta_deg, top.theta_deg + 90)
    assert exact_below < 0
    sides = sweep.side_crossings()
    assert sides["below"][0] == pytest.approx(exact_below, abs=branch.RESOLUTION_DEG)
    assert sides["above"][0] == pytest.approx(exact_above, abs=branch.RESOLUTION_DEG)
    first = measure.first_crossing(top.theta_deg, sides.values())
    nearer = min(sides.values(), key=lambda found: abs(found[0] - top.theta_deg))
    assert first == nearer


def test_output_that_never_falls_six_db_has_no_crossing():
    flat = Model(output=lambda theta, offset: 0.02 * (1 + 0.5 * math.sin(math.radians(theta + 10))))
    sweep = branch.Sweep(FakeRunner({"tt": flat}), TT, 0.0)
    sweep.coarse()
    sweep.peak(lambda sample: sample.output_power)
    assert sweep.side_crossings() == {"below": None, "above": None}


def test_golden_section_is_limited_by_count():
    with pytest.raises(StudyError, match="golden-section steps"):
        branch._golden(lambda theta: -abs(theta), -1e5, 1e5)


def test_gain_at_six_db_below_psat():
    # linear up to 15 dBm of output, where it clips
    def output(theta, offset):
        linear = 10 ** ((15.0 + offset) / 10) * 1e-3
        return 1e-3 * 10 ** 1.5 * math.tanh(linear / (1e-3 * 10 ** 1.5))

    runner = FakeRunner({"tt": Model(output=output)})
    psat = measure.dbm(output(90.0, 0.0))
    gain = branch.gain_at(runner, TT, 90.0, 0.0, psat)
    assert gain["output_dbm"] == pytest.approx(psat - 6, abs=0.01)
    # the stand-in's input power is a tenth of its output
    assert gain["gain_db"] == pytest.approx(10.0, abs=1e-9)
    assert gain["offset_db"] < -6


def test_gain_fails_when_output_does_not_fall():
    runner = FakeRunner({"tt": Model(output=lambda theta, offset: 0.02)})
    with pytest.raises(StudyError, match="still"):
        branch.gain_at(runner, TT, 90.0, 0.0, measure.dbm(0.02))


# RATED DRIVE
def exact_offset(scale):
    # stress 1.2 scale 10^((x + 1) / 20) = 1.6
    return 20 * math.log10(1.6 / (1.2 * scale)) - branch.HEADROOM_DB


@pytest.mark.parametrize("scale", [0.9, 1.0, 1.2, 1.5])
def test_allowed_drive_by_bisection(scale):
    runner = FakeRunner({"tt": Model(scale=scale)})
    offset, sample = branch.allowed_offset(runner, TT)
    assert exact_offset(scale) - 2 * branch.RATE_STEP_DB / 2 ** branch.RATE_BISECTIONS <= offset <= exact_offset(scale)
    assert measure.within(sample.worst.voltage, branch.MODEL_LIMIT_V)
    assert sample.offset_db == pytest.approx(offset + branch.HEADROOM_DB, abs=1e-4)


def test_allowed_drive_out_of_reach_fails():
    runner = FakeRunner({"tt": Model(scale=100.0)})
    with pytest.raises(StudyError, match="brackets"):
        branch.allowed_offset(runner, TT)


@pytest.mark.parametrize("scales", [(1.0, 1.3), (1.3, 1.0)])
def test_rated_drive_is_the_least_over_corners(scales):
    chosen = corners.pick(CORNERS, ["tt", "ff_cold"])
    runner = FakeRunner({"tt": Model(scale=scales[0]), "ff_cold": Model(scale=scales[1])})
    offset, least, allowed = branch.rate(runner, chosen)
    assert least == ("ff_cold" if scales[1] > scales[0] else "tt")
    assert offset == min(item[0] for item in allowed.values())
    assert offset <= exact_offset(max(scales))


# SPECIFICATION ROWS
def test_limits_come_from_the_locked_file():
    limits = branch.spec_limits()
    assert limits == {"psat": (8, None), "de_peak": (25, None), "de_6db": (18, None), "gain": (5, None),
                      "soa": (None, 1.6)}


@pytest.mark.parametrize("row, value, expected", [
    ("psat", 8.0, "meets"), ("psat", 7.99, "misses"),
    ("de_6db", 18.0, "meets"), ("de_6db", 17.99, "misses"), ("de_6db", None, "misses"),
    ("soa", 1.6, "meets"), ("soa", 1.61, "misses"),
])
def test_verdict_just_past_each_limit(row, value, expected):
    assert branch.verdict(value, branch.spec_limits()[row]) == expected


def test_limits_file_without_a_row_fails(tmp_path):
    text = (branch.ROOT / corners.LIMITS).read_text().replace('name = "soa"', 'name = "stress"')
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(StudyError, match="no row soa"):
        branch.spec_limits(path)


# COMMAND LINE
@pytest.mark.parametrize("arguments, message", [
    (["--corners", "tt,nokit"], "no corner nokit"),
    (["--corners", "tt,,ff_hot"], "not a comma-separated list"),
])
def test_bad_corners_are_refused(capsys, arguments, message):
    with pytest.raises(SystemExit) as stop:
        cli.main(["branch-study", str(GATE_POINT), *arguments])
    assert stop.value.code == 2
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("workers", ["0", "5"])
def test_bad_workers_are_refused(tmp_path, capsys, workers):
    assert cli.main(["branch-study", str(GATE_POINT), "--workers", workers, "--build-dir", str(tmp_path)]) == 2
    assert f"--workers must lie between 1 and 4, not {workers}" in capsys.readouterr().err


def test_missing_point_is_refused(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["branch-study", str(tmp_path / "none.toml")])
    assert stop.value.code == 2
    assert "can't read" in capsys.readouterr().err


def test_missing_ngspice_fails_the_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert cli.main(["branch-study", str(GATE_POINT), "--corners", "tt", "--build-dir", str(tmp_path)]) == 1
    assert "ngspice is not on PATH" in capsys.readouterr().err


# ONE CORNER IN NGSPICE
def fourier(log, vector):
    """Magnitude and phase (deg) of the fundamental in ngspice's fourier table of vector."""
    block = log.split(f"Fourier analysis for {vector}:")[1]
    row = re.search(r"^\s*1\s+\S+\s+(\S+)\s+(\S+)", block, re.MULTILINE)
    return float(row.group(1)), float(row.group(2))


@pytest.fixture(scope="module")
def crosscheck(tmp_path_factory):
    point = branch.load_point(GATE_POINT)
    folder = tmp_path_factory.mktemp("branch") / "crosscheck"
    period = 1 / point.f0
    stop = point.cycles * period
    deck = branch.render(point, TT, theta_deg=30.0, crosscheck={
        "from": f"{stop - branch.POWER_CYCLES * period:.10g}", "stress": "v(drain_lag) - v(mid_lag)"})
    files = simulate.run(deck, folder, [branch.WAVES], files={".spiceinit": corners.spiceinit()})
    waves = measure.read_wrdata(files[branch.WAVES])
    sample = branch.measure_sample(waves, point, TT, 30.0, 0.0)
    return point, waves, sample, (folder / simulate.LOG).read_text()


def test_output_power_against_ngspice_fourier(crosscheck):
    point, _, sample, log = crosscheck
    magnitude, _ = fourier(log, "v(load)")
    assert sample.output_power == pytest.approx(magnitude ** 2 / (2 * point.combiner.load_ohm), rel=0.01)


def test_supply_power_against_ngspice_average(crosscheck):
    _, _, sample, log = crosscheck
    current = float(re.search(r"supply_current\s*=\s*(\S+)", log).group(1))
    assert sample.supply_power == pytest.approx(-TT.vdd * current, rel=0.002)


def test_drain_phase_against_ngspice_fourier(crosscheck):
    _, _, sample, log = crosscheck
    lead = fourier(log, "v(drain_lead)")[1]
    lag = fourier(log, "v(drain_lag)")[1]
    assert sample.phase_error_deg == pytest.approx(measure.wrap_degrees(lead - lag - 60.0), abs=0.5)
    assert abs(sample.drain_lead) == pytest.approx(fourier(log, "v(drain_lead)")[0], rel=0.01)


def test_tank_loss_against_ngspice_average(crosscheck):
    # R i^2 from the current alone against ngspice's mean of the drop across the resistor times the current
    _, _, sample, log = crosscheck
    average = float(re.search(r"tank_loss_avg\s*=\s*(\S+)", log).group(1))
    assert dict(sample.inductor_losses)["ltank_lead"] == pytest.approx(average, rel=0.01)


def test_gate_power_against_ngspice_fourier(crosscheck):
    point, waves, _, log = crosscheck
    voltage, voltage_phase = fourier(log, "v(gate_lead)")
    current, current_phase = fourier(log, "i(vin_lead)")
    # ngspice's current flows into the source, so the gate takes minus it
    expected = -0.5 * voltage * current * math.cos(math.radians(voltage_phase - current_phase))
    found = measure.fundamental_flow(waves.time, waves["v(gate_lead)"], -waves["i(vin_lead)"], point.f0,
                                     branch.POWER_CYCLES)
    assert expected > 0
    assert found == pytest.approx(expected, rel=0.02)


def test_stress_against_ngspice_vecmax(crosscheck):
    point, waves, _, log = crosscheck
    expected = float(re.search(r"vecmax\(stress\)\s*=\s*(\S+)", log).group(1))
    devices = {"lag upper": (waves["v(drain_lag)"], waves["v(upper_lag)"], waves["v(mid_lag)"])}
    stresses = measure.terminal_stress(waves.time, devices, point.f0, branch.SAVED_CYCLES)
    drain_source = next(item for item in stresses if item.pair == "ds")
    assert abs(drain_source.voltage) == pytest.approx(expected, rel=1e-6)


def test_bench_at_full_power(tmp_path):
    point = branch.load_point(GATE_POINT)
    runner = branch.Runner(point, tmp_path, workers=2)
    try:
        backed_off, full = runner.samples(TT, [30.0, 90.0], 0.0)
    finally:
        runner.close()
    # the earlier study's tt figures near theta = 90 deg: 11.4 dBm and 26.3 % at its peak
    assert full.output_dbm == pytest.approx(11.45, abs=0.1)
    assert 100 * full.efficiency == pytest.approx(26.1, abs=0.5)
    assert backed_off.output_dbm < full.output_dbm - 6
    assert full.seconds < 30
    assert not list(tmp_path.rglob(branch.WAVES))


def test_match_sized_in_ngspice_takes_the_available_power(tmp_path):
    point, impedances = branch.with_match(branch.load_point(SOURCE_POINT), tmp_path)
    assert set(impedances) == {"lead", "lag"}
    for impedance in impedances.values():
        assert 0 < impedance.real < 50 and impedance.imag < 0
    runner = branch.Runner(point, tmp_path, workers=1)
    try:
        small = runner.sample(TT, 90.0, -20.0)
    finally:
        runner.close()
    # at small signal the matched gates take all of the available power
    assert measure.db_difference(small.delivered_power, small.input_power) == pytest.approx(0.0, abs=0.1)


def test_waveforms_without_a_vector_fail(crosscheck):
    point, waves, _, _ = crosscheck
    keep = [index for index, name in enumerate(waves.names) if name != "i(vdd)"]
    short = measure.Waveforms(waves.path, tuple(waves.names[index] for index in keep), waves.data[:, keep])
    with pytest.raises(measure.MeasureError, match=r"no vector i\(vdd\)"):
        branch.measure_sample(short, point, TT, 30.0, 0.0)


def test_garbled_ac_result_fails(tmp_path, monkeypatch):
    def garbled(deck, folder, outputs, files=None):
        path = Path(folder) / outputs[0]
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("Title: not a raw file\n")
        return {outputs[0]: path}

    monkeypatch.setattr(branch.simulate, "run", garbled)
    with pytest.raises(StudyError, match="can't read the .ac result"):
        branch.gate_impedance(branch.load_point(SOURCE_POINT), TT, "lead", tmp_path)


def test_spiral_loss_against_its_resistance(tmp_path):
    # The bench takes a spiral's loss as the mean of v i across it. By hand it is R_dc I_dc^2 + R(f0) |I1|^2 / 2
    # from the model's resistances, which leaves out the harmonics' share.
    from phoutphase import spiral
    point = branch.load_point(POINTS / "sized.toml")
    runner = branch.Runner(point, tmp_path, 1, keep_waves=True)
    try:
        sample = runner.sample(TT, 90.0, 0.0)
    finally:
        runner.close()
    waves = measure.read_wrdata(next(tmp_path.rglob(branch.WAVES)))
    current = waves["i(vltank_lead)"]
    steady = measure.average_power(waves.time, current, np.ones_like(current), point.f0, branch.POWER_CYCLES)
    first = abs(measure.phasor(waves.time, current, point.f0, branch.POWER_CYCLES))
    geometry = spiral.Geometry(*point.spirals["tank_lead"])
    ladder = spiral.ladder(geometry, spiral.kit_values(), 27.0)
    reactance = 2 * math.pi * point.f0 * ladder.l1_h
    at_f0 = ladder.r0_ohm + ladder.r1_ohm * reactance ** 2 / (ladder.r1_ohm ** 2 + reactance ** 2)
    by_hand = ladder.r0_ohm * steady ** 2 + at_f0 * first ** 2 / 2
    found = dict(sample.inductor_losses)["ltank_lead"]
    print(f"\nltank_lead loss {found * 1e3:.3f} mW from v i, {by_hand * 1e3:.3f} mW by hand")
    assert found == pytest.approx(by_hand, rel=0.15)
