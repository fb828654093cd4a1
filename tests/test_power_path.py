import math

import numpy as np
import pytest

from phoutphase import power_path
from phoutphase.inputs import SizingError

OMEGA = 2 * math.pi * 10e9


# COMBINER AND LOAD LINE
def test_saturated_power():
    # 2 x 1^2 x 50 / 70^2
    assert power_path.saturated_power_w(1.0, 50.0, 70.0) == pytest.approx(0.0204082, rel=1e-5, abs=0)


def test_load_resistance():
    assert power_path.load_resistance_ohm(50.0, 70.0) == pytest.approx(49.0, rel=1e-9, abs=0)
    # 4900 / (2 x 50 x sin^2 30 deg)
    assert power_path.load_resistance_ohm(50.0, 70.0, math.radians(30)) == pytest.approx(196.0, rel=1e-9, abs=0)


def test_branch_susceptance():
    assert power_path.branch_susceptance_s(50.0, 70.0) == pytest.approx(1 / 70, rel=1e-9, abs=0)
    # 1/70 - 50/4900 at 45 deg
    assert power_path.branch_susceptance_s(50.0, 70.0, math.radians(45)) == pytest.approx(0.00408163, rel=1e-5, abs=0)


def test_output_power_with_lossy_inductor():
    # By hand: the output node gives V_out = 1.3293 V for V = 1 V, Xc 70, Lc's R 7 ohm and RL 50
    assert power_path.output_power_w(math.pi / 2, 1.0, 50.0, 70.0, 10.0) == pytest.approx(1.3293 ** 2 / 100, rel=1e-3,
                                                                                     abs=0)
    # Without loss it is eq. 11a of both branches, here at theta = 30 deg: 2 x 50 x 0.25 / 4900
    assert power_path.output_power_w(math.radians(30), 1.0, 50.0, 70.0, 1e12) == pytest.approx(0.00510204, rel=1e-6,
                                                                                          abs=0)


def test_backoff_angle():
    assert math.degrees(power_path.backoff_angle_rad(6.0)) == pytest.approx(30.0783, abs=1e-3)
    assert math.degrees(power_path.backoff_angle_rad(0.0)) == pytest.approx(90.0, abs=1e-9)


def test_peak_efficiency():
    # With the susceptance cancelled at theta_c the efficiency reaches pi/4 there, whatever Xc/RL
    for theta_c in (90.0, 75.0):
        eta, theta = power_path.peak_efficiency(math.radians(theta_c))
        assert eta == pytest.approx(math.pi / 4, rel=1e-6, abs=0)
        assert math.degrees(theta) == pytest.approx(theta_c, abs=0.05) or math.sin(2 * theta) == pytest.approx(
            math.sin(math.radians(2 * theta_c)), abs=1e-4)


# BRANCH DEVICES
def test_peak_current():
    assert power_path.peak_current_a(1.0, 49.0) == pytest.approx(2 / 49, rel=1e-9, abs=0)


def test_device_width():
    assert power_path.device_width_um(0.04, 1872.0, 0.065) == pytest.approx(1152.0, rel=1e-9, abs=0)


@pytest.mark.parametrize("width, fingers", [(1193.4, 240), (1200.0, 240), (1200.01, 242), (1190.0, 238),
                                            (1190.01, 240), (5.0, 2)])
def test_fingers_are_even_and_whole(width, fingers):
    assert power_path.finger_count(width, 5.0) == fingers


def test_drain_swing():
    # 1.08 / (1 + 2 x (1872.4 / 1200) / 49)
    assert power_path.drain_swing_v(1.08, 1872.4, 1200.0, 49.0) == pytest.approx(1.015337, rel=1e-6, abs=0)


# SWING AT THE RATED DRIVE
# A made-up exponential diode, J = 1 uA/um x exp((V - 0.5) / 0.05), from 0.3 to 0.8 V
CURVE_V = np.linspace(0.3, 0.8, 101)
CURVE_A = 1e-6 * np.exp((CURVE_V - 0.5) / 0.05)


def test_saturated_gate_source_reads_the_curve_backwards():
    assert power_path.saturated_gate_source_v(1e-6 * math.e, CURVE_V, CURVE_A) == pytest.approx(0.55, abs=1e-9)
    assert power_path.saturated_gate_source_v(float(CURVE_A[-1]), CURVE_V, CURVE_A) == pytest.approx(0.8, abs=1e-9)


@pytest.mark.parametrize("factor", [1.001, 0.999])
def test_saturated_gate_source_just_past_the_curve_stops(factor):
    density = float(CURVE_A[-1] if factor > 1 else CURVE_A[0]) * factor
    with pytest.raises(SizingError, match="lies outside the diode curve"):
        power_path.saturated_gate_source_v(density, CURVE_V, CURVE_A)


def test_knee_swing_by_hand():
    # Upper gate at 1.1 V with a share of 0.5, R = 50 ohm, W = 1000 um, ron 500 ohm um. At V = 0.8 V the crest
    # is 32 mA, 32 uA/um, so the middle node sits at 16 mV and the upper device needs 0.5 + 0.05 ln 32 =
    # 0.67329 V: 1.1 - 0.4 - 0.016 - 0.67329 = 0.01071 V to spare. The root lies where that is zero.
    def gap(swing):
        density = 2 * swing / 50.0 / 1000.0
        return 1.1 - 0.5 * swing - density * 500.0 - (0.5 + 0.05 * math.log(density / 1e-6))
    assert gap(0.8) == pytest.approx(0.01071, abs=1e-5)
    found = power_path.knee_swing_v(1.1, 0.5, 50.0, 500.0, 1000.0, CURVE_V, CURVE_A, 2.0)
    assert gap(found) == pytest.approx(0.0, abs=1e-6)
    assert 0.8 < found < 0.85


def test_knee_beyond_a_stiff_branch_leaves_the_stiff_swing():
    assert power_path.knee_swing_v(1.1, 0.5, 50.0, 500.0, 1000.0, CURVE_V, CURVE_A, 0.7) == 0.7


def test_knee_without_crest_current_stops():
    # the least current of the curve, 0.0454 uA/um, needs 0.3 V on the upper device
    with pytest.raises(SizingError, match="leaves the upper device no crest current"):
        power_path.knee_swing_v(0.29, 0.5, 50.0, 500.0, 1000.0, CURVE_V, CURVE_A, 2.0)


def test_knee_above_the_curve_stops():
    # a curve that ends at 0.6 V (7.39 uA/um) can't read a knee that lies at 32 uA/um
    with pytest.raises(SizingError, match="above its diode curve"):
        power_path.knee_swing_v(1.1, 0.5, 50.0, 500.0, 1000.0, CURVE_V[:61], CURVE_A[:61], 2.0)


def test_gate_amplitude_by_hand():
    # 1 mW from 50 ohm is 0.6325 V open-circuit; into a matched 50 ohm it drives 6.325 mA, and a gate node of
    # 30 - j40 ohm (50 ohm in size) takes 0.3162 V
    found = power_path.gate_amplitude_v(1e-3, 50.0, complex(50.0, 0.0), complex(30.0, -40.0))
    assert found == pytest.approx(math.sqrt(0.1), rel=1e-9)
    # a mismatch lowers it: 100 ohm at the input leaves 2/3 of the current
    assert power_path.gate_amplitude_v(1e-3, 50.0, complex(100.0, 0.0), 50.0) == pytest.approx(
        math.sqrt(0.4) / 150 * 50, rel=1e-9)


def test_drive_swing_by_hand():
    # 0.13 mS/um x 1200 um x 0.5 V / 2 = 39 mA into 1/49 + 12 mS
    assert power_path.drive_swing_v(0.13e-3, 1200.0, 0.5, 49.0) == pytest.approx(0.039 / (1 / 49 + 0.012), rel=1e-9)
    without = power_path.drive_swing_v(0.13e-3, 1200.0, 0.5, 49.0, branch_conductance_s=0.0)
    assert without == pytest.approx(0.039 * 49, rel=1e-9)


@pytest.mark.parametrize("swings, expected", [
    ((1.0, 0.9, 1.2), (0.9, "knee")), ((1.0, 1.2, 0.9), (0.9, "drive")), ((0.9, 1.0, 1.2), (0.9, "supply")),
    ((1.2, 1.0, 0.9), (0.9, "drive")), ((1.0, 1.0, 1.2), (1.0, "supply")), ((1.2, 1.0, 1.0), (1.0, "knee")),
])
def test_least_swing_in_every_order(swings, expected):
    assert power_path.least_swing(*swings) == expected


# STRESS AT THE CREST
def test_crest_stresses():
    # middle node 1.1 + 0.4 x 1.2 - 0.5 = 1.08 V; upper d-s 1.32 + 1.2 - 1.08; lower g-d 1.08 - (0.45 - 0.6)
    upper, lower = power_path.crest_stresses_v(0.4, 1.32, 1.2, 0.5, 1.1, 0.45, 0.6)
    assert upper == pytest.approx(1.44, abs=1e-12)
    assert lower == pytest.approx(1.23, abs=1e-12)


TWO_CORNERS = {"cold": (1.32, 1.2, 0.5), "hot": (1.32, 1.25, 0.38)}


def test_upper_gate_share_balances_two_corners():
    # upper d-s binds at cold and lower g-d at hot:
    # 1.32 + 1.2 (1 - a) - 1.1 + 0.5 = 1.1 + 1.25 a - 0.38 - 0.45 + 0.6, so a = 1.05 / 2.45
    share, upper, lower = power_path.upper_gate_share(TWO_CORNERS, 1.1, 0.45, 0.6)
    assert share == pytest.approx(1.05 / 2.45, abs=1e-9)
    assert (upper, lower) == ("cold", "hot")


@pytest.mark.parametrize("first, second", [("cold", "hot"), ("hot", "cold")])
def test_upper_gate_share_follows_the_thresholds(first, second):
    corners = {first: (1.32, 1.2, 0.5), second: (1.32, 1.2, 0.4)}
    share, upper, lower = power_path.upper_gate_share(corners, 1.1, 0.45, 0.6)
    assert (upper, lower) == (first, second)
    # 1.32 + 1.2 (1 - a) - 1.1 + 0.5 = 1.1 + 1.2 a - 0.4 - 0.45 + 0.6
    assert share == pytest.approx(1.07 / 2.4, abs=1e-9)


@pytest.mark.parametrize("bias, passes", [(0.401, True), (0.399, False), (1.624, True), (1.626, False)])
def test_upper_gate_share_just_past_either_end(bias, passes):
    # at a = 1 the difference is 0.80 - 2 Vb, and at a = 0 it is 3.25 - 2 Vb
    if passes:
        assert 0 < power_path.upper_gate_share(TWO_CORNERS, bias, 0.45, 0.6)[0] < 1
    else:
        with pytest.raises(SizingError, match="no share of the drain swing"):
            power_path.upper_gate_share(TWO_CORNERS, bias, 0.45, 0.6)


def test_upper_gate_share_without_corners_stops():
    with pytest.raises(SizingError, match="no corners"):
        power_path.upper_gate_share({}, 1.1, 0.45, 0.6)


# DRIVE
def test_available_power():
    # 0.63^2 / 2 x (omega x 0.885 pF) / 10
    assert power_path.available_power_w(0.63, OMEGA, 0.885e-12, 10.0) * 1e3 == pytest.approx(1.10352, rel=1e-4)


# WORST CORNER, BOTH ORDERS
@pytest.mark.parametrize("values, pick, expected", [
    ({"a": 1.0, "b": 2.0}, max, "b"), ({"a": 2.0, "b": 1.0}, max, "a"),
    ({"a": 1.0, "b": 2.0}, min, "a"), ({"a": 2.0, "b": 1.0}, min, "b"),
    ({"a": 1.0, "b": 1.0}, max, "a"),
])
def test_worst_of_corners(values, pick, expected):
    assert power_path.worst_corner(values, pick) == expected
