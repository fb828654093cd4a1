import math
from pathlib import Path

import numpy as np
import pytest

from phoutphase import cli, combiner, combiner_report

RL = 50.0
V = 1.2
THETA = np.radians([0.0, 5.0, 30.0, 45.0, 60.0, 80.0, 90.0])


def within_printed(value, printed, last_digit):
    """True where value rounds to printed, given the place of the printed value's last figure."""
    return abs(value - printed) <= last_digit / 2


# CLASS-B PEAK

def test_class_b_peak_without_susceptance():
    g0, b0 = combiner.voltage_mode_admittance(0.0, RL)
    assert b0 == 0
    assert combiner.voltage_mode_efficiency(0.0) == pytest.approx(math.pi / 4, rel=1e-12)


def test_any_susceptance_lowers_class_b_peak():
    assert combiner.voltage_mode_efficiency(1e-3) < math.pi / 4


def test_full_compensation_peaks_at_class_b():
    # B_C is fixed, so gamma = 1 cancels B0 only where sin(2 theta) = 1.
    assert combiner.voltage_mode_efficiency(math.pi / 4, gamma=1.0) == pytest.approx(math.pi / 4, rel=1e-12)
    assert combiner.voltage_mode_efficiency(math.radians(44.5), gamma=1.0) < math.pi / 4
    assert combiner.voltage_mode_efficiency(math.radians(45.5), gamma=1.0) < math.pi / 4


@pytest.mark.parametrize("gamma, alpha", [(0.0, 0.0), (0.4, 0.0), (0.4, 0.19), (1.0, 0.5), (1.5, 0.0)])
def test_no_efficiency_above_class_b(gamma, alpha):
    theta = np.linspace(0, np.pi / 2, 2001)
    assert np.all(combiner.voltage_mode_efficiency(theta, gamma, alpha) <= math.pi / 4 * (1 + 1e-12))


@pytest.mark.parametrize("ratio", [0.4, 0.8, 1.2])
def test_current_mode_never_above_class_b(ratio):
    theta = np.linspace(0, np.pi / 2, 2001)
    assert np.all(combiner.current_mode_efficiency(theta, RL, ratio * RL) <= math.pi / 4 * (1 + 1e-12))


# CHIREIX CAPACITOR

def test_chireix_capacitor_42ff():
    # B_C = gamma B0 with B0 = 1 / R'L and R'L = Z0^2 / RL = 50 ohm. The paper prints two figures, so +/-0.5 fF.
    capacitance = combiner.chireix_capacitance(0.4, 50.0 ** 2 / 50.0, 30e9)
    assert within_printed(capacitance * 1e15, 42, 1)


def test_chireix_capacitor_just_past():
    capacitance = combiner.chireix_capacitance(0.4, 49.9, 30e9)
    assert capacitance * 1e15 == pytest.approx(42.53, abs=0.01)
    assert not within_printed(capacitance * 1e15, 42, 1)


# EQUAL REACTANCE OF THE SERIES PAIR

def reactance_mismatch(inductance, capacitance, frequency=30e9):
    omega = 2 * math.pi * frequency
    return 1 / (omega * capacitance) / (omega * inductance) - 1


def rounding_allowance(inductance_ph, capacitance_ff):
    # Each value is good to half a unit in its third figure, and the two errors add in the reactance ratio.
    return 0.5 / inductance_ph + 0.5 / capacitance_ff


@pytest.mark.xfail(strict=True, reason="at 30 GHz, 215 pH gives 40.53 ohm and 130 fF gives 40.81 ohm, 0.70 % apart, "
                                       "beyond the 0.62 % that rounding both to three figures allows; "
                                       "the pair resonates at 30.10 GHz")
def test_equal_reactance_215ph_130ff():
    assert abs(reactance_mismatch(215e-12, 130e-15)) <= rounding_allowance(215, 130)


def test_equal_reactance_allowance_just_inside_and_past():
    allowance = rounding_allowance(215, 130)
    inductance = 215e-12
    matched = 1 / ((2 * math.pi * 30e9) ** 2 * inductance)
    assert abs(reactance_mismatch(inductance, matched / (1 + 0.99 * allowance))) <= allowance
    assert abs(reactance_mismatch(inductance, matched / (1 + 1.01 * allowance))) > allowance


def test_series_elements_have_equal_reactance():
    inductance, capacitance = combiner.series_elements(20.0, 10e9)
    omega = 2 * math.pi * 10e9
    assert omega * inductance == pytest.approx(20.0, rel=1e-12)
    assert 1 / (omega * capacitance) == pytest.approx(20.0, rel=1e-12)


# CURRENT-MODE CONSISTENCY

@pytest.mark.parametrize("ratio", [0.4, 0.8, 1.2])
def test_current_mode_circuit_laws(ratio):
    xc = ratio * RL
    vout = combiner.current_mode_vout(THETA, V, RL, xc)
    lead, lag = combiner.current_mode_currents(THETA, V, RL, xc)
    y_lead, y_lag = combiner.current_mode_admittance(THETA, RL, xc)
    p_rf, p_dc = combiner.current_mode_power(THETA, V, RL, xc)
    v_lead, v_lag = V * np.exp(1j * THETA), V * np.exp(-1j * THETA)

    assert np.allclose(lead + lag, vout / RL)
    assert np.allclose(vout - v_lead, -1j * xc * lead)
    assert np.allclose(vout - v_lag, 1j * xc * lag)
    assert np.allclose(y_lead, lead / v_lead) and np.allclose(y_lag, lag / v_lag)
    assert np.allclose(p_rf, 0.5 * np.real(v_lead * np.conj(lead)))
    assert np.allclose(p_dc, 2 / np.pi * V * np.abs(lead))
    assert np.allclose(2 * p_rf, np.abs(vout) ** 2 / (2 * RL))
    assert np.allclose(combiner.current_mode_efficiency(THETA, RL, xc), p_rf / p_dc)


def test_leading_path_is_inductive():
    # At theta = 0 no current reaches the load, so each branch sees its own reactance alone.
    y_lead, y_lag = combiner.current_mode_admittance(0.0, RL, 20.0)
    assert y_lead == pytest.approx(1 / 20j)
    assert y_lag == pytest.approx(1 / -20j)


def test_full_power_at_ninety_degrees():
    theta = np.linspace(0, np.pi, 1801)
    p_rf, _ = combiner.current_mode_power(theta, V, RL, 20.0)
    assert theta[np.argmax(p_rf)] == pytest.approx(np.pi / 2)
    assert p_rf.max() == pytest.approx(V ** 2 * RL / 20.0 ** 2)


def test_peak_angles():
    low, high = combiner.current_mode_peak_angles(RL, 0.4 * RL)
    assert math.degrees(low) == pytest.approx(11.79, abs=0.01)
    assert math.degrees(high) == pytest.approx(78.21, abs=0.01)
    for theta in (low, high):
        assert combiner.current_mode_efficiency(theta, RL, 0.4 * RL) == pytest.approx(math.pi / 4, rel=1e-12)


def test_peak_angle_limit():
    low, high = combiner.current_mode_peak_angles(RL, RL)
    assert low == pytest.approx(high)
    with pytest.raises(ValueError, match="above 1"):
        combiner.current_mode_peak_angles(RL, 1.0001 * RL)


# VOLTAGE-MODE CONSISTENCY

@pytest.mark.parametrize("gamma", [0.0, 0.4, 1.0])
def test_voltage_mode_power_matches_efficiency(gamma):
    theta = THETA[:-1]
    p_rf, p_dc = combiner.voltage_mode_power(theta, V, 50.0, gamma)
    assert np.allclose(p_rf / p_dc, combiner.voltage_mode_efficiency(theta, gamma))


def test_voltage_mode_without_shunts_is_cosine():
    assert np.allclose(combiner.voltage_mode_efficiency(THETA), np.pi / 4 * np.cos(THETA), atol=1e-15)


def test_output_capacitance_splits_the_branches():
    # With C_out the pair's efficiency lies between the two branch efficiencies.
    theta, gamma, alpha = math.radians(60), 0.4, 0.19
    conductance = 2 * math.cos(theta) ** 2
    susceptance = math.sin(2 * theta)
    lead = math.pi / 4 * conductance / math.hypot(conductance, susceptance - gamma - alpha)
    lag = math.pi / 4 * conductance / math.hypot(conductance, susceptance - gamma + alpha)
    assert min(lead, lag) < combiner.voltage_mode_efficiency(theta, gamma, alpha) < max(lead, lag)


# SHAPES

def test_scalar_in_scalar_out():
    eta = combiner.current_mode_efficiency(0.5, RL, 20.0)
    assert np.ndim(eta) == 0 and isinstance(float(eta), float)
    assert np.ndim(combiner.current_mode_vout(0.5, V, RL, 20.0)) == 0


def test_array_shape_kept():
    theta = np.linspace(0.1, 1.5, 12).reshape(3, 4)
    assert combiner.current_mode_efficiency(theta, RL, 20.0).shape == (3, 4)
    assert combiner.current_mode_power(theta, np.full((3, 4), V), RL, 20.0)[0].shape == (3, 4)
    assert combiner.voltage_mode_admittance(theta, 50.0)[1].shape == (3, 4)
    assert combiner.current_mode_currents(theta, V, RL, 20.0)[0].dtype == complex


# BAD INPUT

@pytest.mark.parametrize("call, message", [
    (lambda: combiner.current_mode_efficiency(0.5, 0.0, 20.0), "rl must be positive"),
    (lambda: combiner.current_mode_efficiency(0.5, -50.0, 20.0), "rl must be positive"),
    (lambda: combiner.current_mode_power(0.5, V, RL, 0.0), "xc must be positive"),
    (lambda: combiner.current_mode_admittance(0.5, RL, [20.0, -1e-12]), "xc must be positive"),
    (lambda: combiner.voltage_mode_admittance(0.5, 0.0), "rl_prime must be positive"),
    (lambda: combiner.voltage_mode_power(0.5, V, -50.0), "rl_prime must be positive"),
    (lambda: combiner.chireix_capacitance(0.4, 50.0, 0.0), "frequency must be positive"),
    (lambda: combiner.current_mode_efficiency(float("nan"), RL, 20.0), "theta must be finite"),
    (lambda: combiner.current_mode_vout([0.1, float("inf")], V, RL, 20.0), "theta must be finite"),
    (lambda: combiner.voltage_mode_efficiency(float("-inf")), "theta must be finite"),
    (lambda: combiner.current_mode_efficiency(0.5 + 0.1j, RL, 20.0), "theta must be real"),
    (lambda: combiner.current_mode_efficiency("ninety", RL, 20.0), "theta must be a number"),
    (lambda: combiner.current_mode_efficiency(None, RL, 20.0), "theta must be a number"),
    (lambda: combiner.current_mode_power(0.5, -V, RL, 20.0), "v must not be negative"),
    (lambda: combiner.voltage_mode_efficiency(0.5, gamma=-0.1), "gamma must not be negative"),
    (lambda: combiner.voltage_mode_efficiency(0.5, alpha=float("nan")), "alpha must be finite"),
    (lambda: combiner.current_mode_power(np.zeros(3), np.ones(2), RL, 20.0), r"theta \(3,\), v \(2,\)"),
    (lambda: combiner.current_mode_power(np.zeros(2), np.ones(3), RL, 20.0), r"theta \(2,\), v \(3,\)"),
    (lambda: combiner.current_mode_vout(np.zeros(3), np.ones((3, 1)), RL, 20.0), "differ in shape"),
    (lambda: combiner.voltage_mode_efficiency(np.zeros(3), gamma=np.ones(4)), "differ in shape"),
])
def test_bad_input(call, message):
    with pytest.raises(ValueError, match=message):
        call()


def test_scalars_go_with_any_shape():
    p_rf, _ = combiner.current_mode_power(np.zeros(3), V, RL, np.array(20.0))
    assert p_rf.shape == (3,)


# NUMBERS IN doc/combiner.md

def test_doc_numbers_equal_a_fresh_run():
    text = Path("doc/combiner.md").read_text()
    assert combiner_report.render(text) == text


def test_report_writes_blocks(tmp_path):
    path = tmp_path / "combiner.md"
    path.write_text("".join(f"<!-- begin {name}, made by `{combiner_report.COMMAND}` -->\nold\n<!-- end {name} -->\n"
                            for name in combiner_report.BLOCKS))
    assert cli.main(["combiner-report", str(path)]) == 0
    text = path.read_text()
    assert "old" not in text and "| eq. 10 | node equations of eq. 7 | differs |" in text
    assert "| back-off peak | 11.79 deg | 78.21 deg | -13.79 dB | 78.5 % |" in text


def test_report_fails_on_missing_block(tmp_path, capsys):
    path = tmp_path / "combiner.md"
    text = f"<!-- begin marks, made by `{combiner_report.COMMAND}` -->\n<!-- end marks -->\n"
    path.write_text(text)
    assert cli.main(["combiner-report", str(path)]) == 1
    assert "no block 'equations'" in capsys.readouterr().err
    assert path.read_text() == text


def test_report_fails_on_missing_file(tmp_path, capsys):
    assert cli.main(["combiner-report", str(tmp_path / "absent.md")]) == 1
    assert "absent.md" in capsys.readouterr().err
    with pytest.raises(SystemExit) as stop:
        cli.main(["combiner-report"])
    assert stop.value.code == 2


# SUSCEPTANCE CANCELLED AT ONE ANGLE
@pytest.mark.parametrize("theta_deg", [10.0, 30.0, 60.0, 90.0])
def test_cancelled_at_ninety_degrees_is_class_b_backoff(theta_deg):
    theta = math.radians(theta_deg)
    assert combiner.compensated_efficiency(theta, math.pi / 2) == pytest.approx(math.pi / 4 * math.sin(theta),
                                                                                 rel=1e-12)


@pytest.mark.parametrize("ratio", [0.4, 0.8, 0.866])
def test_cancelled_where_no_shunt_is_needed_is_eq_12(ratio):
    theta_c = math.asin(ratio) / 2
    theta = np.radians([15.0, 30.0, 45.0, 75.0, 90.0])
    assert combiner.compensated_efficiency(theta, theta_c) == pytest.approx(
        combiner.current_mode_efficiency(theta, RL, ratio * RL), rel=1e-12)


def test_cancelled_at_seventy_five_degrees_by_hand():
    # theta = 30 deg, theta_c = 75 deg: (pi/2) 0.25 / sqrt(4 x 0.0625 + (0.8660 - 0.5)^2) = 0.39270 / 0.61966
    assert combiner.compensated_efficiency(math.radians(30), math.radians(75)) == pytest.approx(0.633737, rel=1e-5)
    # the cancelled angle and its mirror about 45 deg both reach pi/4
    for theta in (75.0, 15.0):
        assert combiner.compensated_efficiency(math.radians(theta), math.radians(75)) == pytest.approx(math.pi / 4)


def test_cancelled_efficiency_refuses_garbled_angles():
    with pytest.raises(ValueError, match="theta_c must be finite"):
        combiner.compensated_efficiency(0.5, float("nan"))
    with pytest.raises(ValueError, match="differ in shape"):
        combiner.compensated_efficiency(np.zeros(3), np.zeros(2))
