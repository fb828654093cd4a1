import math

import numpy as np
import pytest

from phoutphase import measure
from phoutphase.measure import MeasureError

F0 = 10e9
STEPS = 100


def grid(cycles, start=0.0, steps=STEPS):
    return start + np.arange(int(cycles * steps) + 1) / (F0 * steps)


def write_wrdata(path, names, columns):
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.8e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


# READING WRDATA OUTPUT
def test_reads_named_columns(tmp_path):
    time = grid(2)
    path = write_wrdata(tmp_path / "waves.txt", ["time", "v(out)", "i(vdd)"], [time, 2 * time, -time])
    waves = measure.read_wrdata(path)
    assert waves.names == ("time", "v(out)", "i(vdd)")
    assert waves.time == pytest.approx(time, rel=1e-7, abs=0)
    assert waves["i(vdd)"] == pytest.approx(-time, rel=1e-7, abs=0)
    with pytest.raises(MeasureError, match=r"no vector v\(in\)"):
        waves["v(in)"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        measure.read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_file_fails(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match="is empty"):
        measure.read_wrdata(path)


def test_garbled_line_fails_with_its_number(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(out)\n0 0.1\n1e-12 0.2\n2e-12 0.3x\n3e-12 0.4\n")
    with pytest.raises(MeasureError, match=r"waves.txt:4: not a number"):
        measure.read_wrdata(path)


def test_short_line_fails_with_its_number(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(out)\n0 0.1\n1e-12\n")
    with pytest.raises(MeasureError, match=r"waves.txt:3: 1 columns"):
        measure.read_wrdata(path)


def test_header_is_needed(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 0.1\n1e-12 0.2\n")
    with pytest.raises(MeasureError, match="header starting with time"):
        measure.read_wrdata(path)


def test_header_alone_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(out)\n")
    with pytest.raises(MeasureError, match="too few"):
        measure.read_wrdata(path)


def test_time_must_increase(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(out)\n0 0.1\n2e-12 0.2\n1e-12 0.3\n")
    with pytest.raises(MeasureError, match="does not increase at sample 2"):
        measure.read_wrdata(path)


# TIME GRID
def test_uniform_step():
    assert measure.uniform_step(grid(3)) == pytest.approx(1e-12, rel=1e-9, abs=0)


def test_uneven_step_fails_at_its_sample():
    time = grid(3)
    time[57] += 0.01e-12
    with pytest.raises(MeasureError, match="after sample 56"):
        measure.uniform_step(time)


def test_resample_to_uniform_step():
    time = np.array([0.0, 0.3e-12, 1.0e-12, 2.5e-12, 4.0e-12])
    new_time, values = measure.resample(time, 2 * time / 1e-12, 1e-12)
    assert new_time == pytest.approx([0.0, 1e-12, 2e-12, 3e-12, 4e-12], rel=1e-9, abs=1e-24)
    assert values == pytest.approx([0.0, 2.0, 4.0, 6.0, 8.0])


def test_step_must_divide_period():
    time = np.arange(2000) * 1.03e-12
    with pytest.raises(MeasureError, match="not a whole number"):
        measure.cycle_window(time, F0, 5)


# PHASORS
def test_fundamental_amplitude_and_phase():
    # 0.7 V at -30 deg beside a DC offset and a third harmonic, on a record not starting at zero
    time = grid(25, start=3.3e-12)
    omega = 2 * math.pi * F0
    values = 0.25 + 0.7 * np.cos(omega * time - math.radians(30)) + 0.3 * np.cos(3 * omega * time + math.radians(50))
    fundamental = measure.phasor(time, values, F0, cycles=10, settle=1e-9)
    assert abs(fundamental) == pytest.approx(0.7, rel=1e-6)
    assert math.degrees(np.angle(fundamental)) == pytest.approx(-30.0, abs=1e-4)

    third = measure.phasor(time, values, F0, cycles=10, settle=1e-9, harmonic=3)
    assert abs(third) == pytest.approx(0.3, rel=1e-6)
    assert math.degrees(np.angle(third)) == pytest.approx(50.0, abs=1e-4)


def test_phasor_takes_last_cycles_only():
    time = grid(20)
    omega = 2 * math.pi * F0
    values = np.where(time < 10 / F0, 5.0, 1.0) * np.sin(omega * time)
    assert measure.phasor(time, values, F0, cycles=10) == pytest.approx(-1j, abs=1e-9)


@pytest.mark.parametrize("cycles, settle, fails", [
    (10, 5e-10, False),       # 15 cycles held, 15 needed
    (10, 5.1e-10, True),
    (15, 0.0, False),
    (16, 0.0, True),
])
def test_record_must_hold_settling_and_cycles(cycles, settle, fails):
    time = grid(15)
    values = np.sin(2 * math.pi * F0 * time)
    if fails:
        with pytest.raises(MeasureError, match="long"):
            measure.phasor(time, values, F0, cycles, settle)
    else:
        measure.phasor(time, values, F0, cycles, settle)


@pytest.mark.parametrize("cycles, fails", [(15, False), (16, True)])
def test_record_starting_late_is_measured_from_its_start(cycles, fails):
    # 15 cycles that begin 5 ns into the run: the length is taken from the first sample, not from zero
    time = grid(15, start=5e-9)
    values = np.sin(2 * math.pi * F0 * time)
    if fails:
        with pytest.raises(MeasureError, match="long"):
            measure.phasor(time, values, F0, cycles)
    else:
        assert abs(measure.phasor(time, values, F0, cycles)) == pytest.approx(1.0, rel=1e-6)


def test_cycle_count_must_be_whole():
    with pytest.raises(MeasureError, match="whole number"):
        measure.cycle_window(grid(20), F0, 2.5)


# POWER AND EFFICIENCY
def test_average_power_of_phase_shifted_sines():
    time = grid(30)
    omega = 2 * math.pi * F0
    phi = math.radians(40)
    voltage = 2.0 * np.cos(omega * time)
    current = 0.05 * np.cos(omega * time - phi)
    # V I cos(phi) / 2 = 2.0 x 0.05 x 0.766044 / 2
    assert measure.average_power(time, voltage, current, F0, cycles=10) == pytest.approx(0.0383022, rel=1e-5)


def test_average_power_from_a_rail():
    time = grid(20)
    current = 0.03 * np.abs(np.sin(2 * math.pi * F0 * time))
    # 1.2 V x 2 / pi x 30 mA
    assert measure.average_power(time, 1.2, current, F0, cycles=10) == pytest.approx(0.0229183, rel=1e-3)


def test_sine_power_and_dbm():
    assert measure.sine_power(1.0 - 1.0j, 50.0) == pytest.approx(0.02)
    assert measure.dbm(0.02) == pytest.approx(13.0103, abs=1e-4)


def test_efficiency_needs_supply_power():
    assert measure.efficiency(0.3, 0.4) == pytest.approx(0.75)
    with pytest.raises(MeasureError, match="not positive"):
        measure.efficiency(0.3, 0.0)


# LIMITS
@pytest.mark.parametrize("measured, passes", [
    (0.520, True), (0.521, False), (0.480, True), (0.479, False),
])
def test_efficiency_limit_two_points(measured, passes):
    assert measure.within(measure.points(measured, 0.500), 2.0) is passes


@pytest.mark.parametrize("difference_db, passes", [
    (0.10, True), (0.11, False), (-0.10, True), (-0.11, False),
])
def test_power_limit_tenth_of_a_db(difference_db, passes):
    measured = 0.02 * 10 ** (difference_db / 10)
    assert measure.within(measure.db_difference(measured, 0.02), 0.1) is passes


@pytest.mark.parametrize("measured, expected", [(0.0, 0.02), (0.02, 0.0), (-0.02, 0.02), (0.02, -0.02)])
def test_power_difference_needs_positive_powers(measured, expected):
    with pytest.raises(MeasureError, match="must both be positive"):
        measure.db_difference(measured, expected)


# PEAK AND BACK-OFF
def test_peak_picks_greatest_in_either_order():
    assert measure.peak([10, 20, 30], [0.1, 0.2, 0.3]) == 2
    assert measure.peak([10, 20, 30], [0.3, 0.2, 0.1]) == 0
    assert measure.peak([10, 20, 30], [0.1, 0.3, 0.2]) == 1


def watts(levels_db):
    return 1e-3 * 10 ** (np.array(levels_db) / 10)


def test_backoff_on_rising_output():
    theta = [0, 10, 20, 30]
    angle, eta = measure.backoff_point(theta, watts([-12, -8, -4, 0]), [0.1, 0.2, 0.4, 0.6])
    assert angle == pytest.approx(15.0)
    assert eta == pytest.approx(0.3)


def test_backoff_on_falling_output():
    theta = [0, 10, 20, 30]
    angle, eta = measure.backoff_point(theta, watts([0, -4, -8, -12]), [0.6, 0.4, 0.2, 0.1])
    assert angle == pytest.approx(15.0)
    assert eta == pytest.approx(0.3)


def test_backoff_takes_first_crossing_from_the_peak():
    theta = [0, 10, 20, 30, 40]
    angle, _ = measure.backoff_point(theta, watts([-8, -2, -7, -4, 0]), [0.0] * 5)
    assert angle == pytest.approx(30 - 10 * 2 / 3)
    angle, _ = measure.backoff_point(theta, watts([0, -4, -7, -2, -8]), [0.0] * 5)
    assert angle == pytest.approx(10 + 10 * 2 / 3)


def test_backoff_from_inner_peak_follows_steeper_side():
    theta = [0, 10, 20, 30, 40]
    angle, _ = measure.backoff_point(theta, watts([-10, -1, 0, -3, -9]), [0.0] * 5)
    assert angle == pytest.approx(35.0)
    angle, _ = measure.backoff_point(theta, watts([-9, -3, 0, -1, -10]), [0.0] * 5)
    assert angle == pytest.approx(5.0)


def test_backoff_just_short_of_six_db_fails():
    theta = [0, 10, 20, 30]
    assert measure.backoff_point(theta, watts([-6.0, -4, -2, 0]), [0.0] * 4)[0] == pytest.approx(0.0)
    with pytest.raises(MeasureError, match="does not fall 6 dB"):
        measure.backoff_point(theta, watts([-5.9, -4, -2, 0]), [0.0] * 4)


def test_backoff_to_zero_output():
    angle, eta = measure.backoff_point([0, 10, 20], watts([-3, 0, -1]) * [1, 1, 0], [0.5, 0.7, 0.1])
    assert 10 < angle < 20
    assert 0.1 < eta < 0.7


def test_sweep_angles_must_increase():
    with pytest.raises(MeasureError, match="must increase"):
        measure.backoff_point([0, 20, 10], watts([-8, 0, -4]), [0.0] * 3)


def test_repeated_angle_fails():
    with pytest.raises(MeasureError, match="must increase"):
        measure.backoff_point([0, 10, 10, 20], watts([-8, -4, -3, 0]), [0.0] * 4)


def test_walk_to_the_end_of_a_falling_sweep_without_crossing_fails():
    # peak at the first angle, so the walk runs up to the last index
    with pytest.raises(MeasureError, match="does not fall 6 dB"):
        measure.backoff_point([0, 10, 20, 30], watts([0, -2, -4, -5.9]), [0.0] * 4)
    angle, _ = measure.backoff_point([0, 10, 20, 30], watts([0, -2, -4, -6.0]), [0.0] * 4)
    assert angle == pytest.approx(30.0)


# AVAILABLE POWER
def test_zero_dbm_from_fifty_ohm_by_hand():
    # 0 dBm from 50 ohm: sqrt(8 x 50 x 1 mW) = 0.6325 V open-circuit, half of it across a matched load
    amplitude = measure.source_amplitude(0.0)
    assert amplitude == pytest.approx(0.632456, rel=1e-5)
    assert measure.sine_power(amplitude / 2, 50.0) == pytest.approx(1.00e-3, rel=1e-9, abs=0)


def test_ten_dbm_is_sqrt_ten_times_the_amplitude():
    assert measure.source_amplitude(10.0) / measure.source_amplitude(0.0) == pytest.approx(math.sqrt(10))
    assert measure.source_amplitude(0.0, 25.0) == pytest.approx(0.447214, rel=1e-5)


@pytest.mark.parametrize("dbm, ohm", [(float("nan"), 50.0), (float("inf"), 50.0), (0.0, 0.0), (0.0, -50.0)])
def test_conversion_of_garbled_power_fails(dbm, ohm):
    with pytest.raises(MeasureError, match="can't be converted"):
        measure.source_amplitude(dbm, ohm)


# OUTPUT AND SUPPLY POWER
def test_fundamental_power_leaves_out_offset_and_harmonics():
    time = grid(20)
    omega = 2 * math.pi * F0
    voltage = 0.3 + 1.0 * np.cos(omega * time + 0.4) + 0.5 * np.cos(2 * omega * time)
    # 1 V peak into 50 ohm: 1 / 100 W
    assert measure.fundamental_power(time, voltage, F0, 5, 50.0) == pytest.approx(0.01, rel=1e-6)
    assert measure.fundamental_power(time, voltage, F0, 5, 25.0) == pytest.approx(0.02, rel=1e-6)


def test_fundamental_power_needs_a_load():
    with pytest.raises(MeasureError, match="not positive"):
        measure.fundamental_power(grid(10), np.zeros(1001), F0, 5, 0.0)


def test_fundamental_flow_of_phase_shifted_sines():
    time = grid(20)
    omega = 2 * math.pi * F0
    voltage = 2.0 * np.cos(omega * time) + 0.4 * np.cos(2 * omega * time)
    current = 0.05 * np.cos(omega * time - math.radians(40)) - 0.1 * np.cos(2 * omega * time)
    # 2.0 x 0.05 x cos(40 deg) / 2; the second harmonic carries -0.02 W that the mean takes in
    assert measure.fundamental_flow(time, voltage, current, F0, 5) == pytest.approx(0.0383022, rel=1e-5)
    assert measure.average_power(time, voltage, current, F0, 5) == pytest.approx(0.0383022 - 0.02, rel=1e-4)


def test_supply_power_from_source_current():
    time = grid(20)
    # ngspice's i(vdd) flows into the positive node, so a source that delivers 30 mA reads -30 mA
    current = -0.03 * (1 + 0.5 * np.sin(2 * math.pi * F0 * time))
    assert measure.supply_power(time, 1.2, current, F0, 5) == pytest.approx(0.036, rel=1e-9, abs=0)
    with pytest.raises(MeasureError, match="not a positive power"):
        measure.supply_power(time, 1.2, -current, F0, 5)


# DRAIN PHASE
@pytest.mark.parametrize("lead_deg, lag_deg, theta_deg, expected", [
    (100.0, 0.0, 45.0, 10.0),
    (0.0, 100.0, -45.0, -10.0),
    (170.0, -170.0, 0.0, -20.0),        # 340 deg wraps to -20
    (-170.0, 170.0, 0.0, 20.0),
    (30.0, -30.0, 30.0, 0.0),
    (0.0, 0.0, 91.0, 178.0),            # -182 wraps to +178
    (0.0, 0.0, 89.0, -178.0),
    (0.0, 0.0, 90.0, 180.0),            # -180 is +180, the closed end
    (0.0, 0.0, -90.0, 180.0),
    (0.0, 0.0, 90.000001, 179.999998),  # just past either end
    (0.0, 0.0, -90.000001, -179.999998),
    (0.0, 0.0, 89.999999, -179.999998),
])
def test_phase_error_against_twice_theta(lead_deg, lag_deg, theta_deg, expected):
    lead = 1.3 * np.exp(1j * math.radians(lead_deg))
    lag = 0.7 * np.exp(1j * math.radians(lag_deg))
    assert measure.phase_error(lead, lag, theta_deg) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("lead, lag", [(-1 + 0j, 1 + 0j), (1 + 0j, -1 + 0j), (1 + 0j, complex(-1, -0.0))])
def test_phase_error_of_opposite_drains_is_plus_180(lead, lag):
    # lead / lag comes out as -1 with either sign of its zero imaginary part, and both are +180 deg
    assert measure.phase_error(lead, lag, 0.0) == 180.0


@pytest.mark.parametrize("angle, expected", [(180.0, 180.0), (-180.0, 180.0), (540.0, 180.0), (-540.0, 180.0),
                                             (181.0, -179.0), (-181.0, 179.0), (359.0, -1.0), (0.0, 0.0)])
def test_wrap_into_the_half_open_circle(angle, expected):
    assert measure.wrap_degrees(angle) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("lead, lag, theta", [(0j, 1 + 0j, 30.0), (1 + 0j, 0j, 30.0), (1j, 1j, float("nan"))])
def test_phase_error_of_garbled_input_fails(lead, lag, theta):
    with pytest.raises(MeasureError):
        measure.phase_error(lead, lag, theta)


# TERMINAL STRESS
def stack(time, gate_source=0.5, gate_drain=0.0, drain_source=0.0):
    """A device whose pairs peak at the given sizes, each at its own phase."""
    omega = 2 * math.pi * F0
    source = np.zeros_like(time)
    gate = gate_source * np.cos(omega * time)
    drain = gate - gate_drain * np.cos(omega * time + 2.0)
    return drain, gate, source


@pytest.mark.parametrize("peak, passes", [(1.60, True), (1.61, False), (-1.60, True), (-1.61, False)])
def test_stress_just_past_the_model_limit(peak, passes):
    time = grid(20)
    omega = 2 * math.pi * F0
    gate = peak * np.sin(omega * time) ** 8
    worst = measure.worst_stress(measure.terminal_stress(time, {"m1": (0.0, gate, 0.0)}, F0, 10))
    assert worst.voltage == pytest.approx(peak, abs=1e-9)
    assert measure.within(worst.voltage, 1.6) is passes


def test_stress_keeps_the_sign_of_a_negative_peak():
    time = grid(20)
    omega = 2 * math.pi * F0
    drain = 1.2 + 0.5 * np.cos(omega * time)
    gate = 0.45 + 1.3 * np.cos(omega * time + math.pi)
    stresses = {item.pair: item for item in measure.terminal_stress(time, {"m1": (drain, gate, 0.0)}, F0, 10)}
    # g-d = -0.75 - 1.8 cos(omega t) peaks at -2.55 V where cos = 1, at whole periods
    assert stresses["gd"].voltage == pytest.approx(-2.55, abs=1e-9)
    assert (stresses["gd"].time * F0) % 1 == pytest.approx(0.0, abs=1e-6)
    assert stresses["ds"].voltage == pytest.approx(1.7, abs=1e-9)
    assert stresses["gs"].voltage == pytest.approx(1.75, abs=1e-9)


def test_stress_reports_the_time_of_its_peak():
    time = grid(20)
    gate = np.zeros_like(time)
    gate[1700] = -1.61
    worst = measure.worst_stress(measure.terminal_stress(time, {"m1": (0.0, gate, 0.0)}, F0, 10))
    assert (worst.device, worst.pair, worst.voltage) == ("m1", "gs", -1.61)
    assert worst.time == pytest.approx(1.7e-9, rel=1e-9, abs=0)


def test_stress_looks_at_the_last_cycles_only():
    time = grid(20)
    gate = np.full_like(time, 0.5)
    gate[500] = 3.0                     # cycle 5, before the last ten
    stresses = measure.terminal_stress(time, {"m1": (0.0, gate, 0.0)}, F0, 10)
    assert measure.worst_stress(stresses).voltage == pytest.approx(0.5)
    assert measure.worst_stress(measure.terminal_stress(time, {"m1": (0.0, gate, 0.0)}, F0, 16)).voltage == 3.0


@pytest.mark.parametrize("first, second", [(1.2, 1.5), (1.5, 1.2), (-1.5, 1.2), (1.2, -1.5)])
def test_worst_device_in_either_order(first, second):
    time = grid(20)
    ones = np.ones_like(time)
    devices = {"upper": (first * ones, 0.0, 0.0), "lower": (second * ones, 0.0, 0.0)}
    worst = measure.worst_stress(measure.terminal_stress(time, devices, F0, 10))
    assert worst.voltage in (-1.5, 1.5)
    assert worst.device == ("upper" if abs(first) > abs(second) else "lower")
    assert worst.pair in ("gd", "ds")


@pytest.mark.parametrize("gate_drain, drain_source, pair", [(1.4, 1.3, "gd"), (1.3, 1.4, "ds")])
def test_worst_pair_in_either_order(gate_drain, drain_source, pair):
    time = grid(20)
    ones = np.ones_like(time)
    # gate at gate_drain + drain_source over the drain, drain at drain_source over the source
    drain = drain_source * ones
    gate = -gate_drain * ones + drain
    worst = measure.worst_stress(measure.terminal_stress(time, {"m1": (drain, gate, 0.0)}, F0, 10))
    if pair == "gd":
        assert (worst.pair, worst.voltage) == ("gd", pytest.approx(-1.4))
    else:
        assert (worst.pair, worst.voltage) == ("ds", pytest.approx(1.4))


def test_equal_stresses_give_the_first():
    stresses = [measure.Stress("a", "gs", 1.5, 0.0), measure.Stress("b", "ds", -1.5, 0.0)]
    assert measure.worst_stress(stresses).device == "a"
    assert measure.worst_stress(stresses[::-1]).device == "b"


def test_no_stress_fails():
    with pytest.raises(MeasureError, match="no terminal voltages"):
        measure.worst_stress([])
    with pytest.raises(MeasureError, match="no devices"):
        measure.terminal_stress(grid(20), {}, F0, 10)


@pytest.mark.parametrize("terminals, message", [
    ((0.0, 0.0), "2 terminals"),
    ((0.0, np.zeros(7), 0.0), "does not fit"),
    ((0.0, "gate", 0.0), "does not fit"),
])
def test_garbled_device_fails(terminals, message):
    with pytest.raises(MeasureError, match=message):
        measure.terminal_stress(grid(20), {"m1": terminals}, F0, 10)


def test_stress_that_is_not_finite_fails():
    time = grid(20)
    gate = np.zeros_like(time)
    gate[1500] = np.nan
    with pytest.raises(MeasureError, match="gs voltage is not finite"):
        measure.terminal_stress(time, {"m1": (0.0, gate, 0.0)}, F0, 10)


def test_stress_record_too_short_fails():
    with pytest.raises(MeasureError, match="long"):
        measure.terminal_stress(grid(8), {"m1": (0.0, np.zeros(801), 0.0)}, F0, 10)


# BACK-OFF OVER A PERIODIC SWEEP
def test_nearer_side_is_taken_in_either_order():
    # peak at 20 deg; falls 6 dB at 5 deg going down and at 40 deg going up
    theta = [0, 10, 20, 30, 40, 50]
    power = watts([-8, -4, 0, -2, -6, -9])
    angle, eta = measure.backoff_point(theta, power, [0.1, 0.2, 0.3, 0.25, 0.15, 0.1])
    assert angle == pytest.approx(5.0)
    assert eta == pytest.approx(0.15)
    mirrored = measure.backoff_point([-value for value in theta[::-1]], power[::-1], [0.0] * 6)
    assert mirrored[0] == pytest.approx(-5.0)


@pytest.mark.parametrize("low_eta, high_eta, expected", [(0.1, 0.3, 0.1), (0.3, 0.1, 0.1)])
def test_equally_near_crossings_give_the_lower_efficiency(low_eta, high_eta, expected):
    theta = [0, 10, 20, 30, 40]
    angle, eta = measure.backoff_point(theta, watts([-6, -3, 0, -3, -6]), [low_eta, 0.2, 0.3, 0.2, high_eta])
    assert eta == pytest.approx(expected)
    assert angle in (pytest.approx(0.0), pytest.approx(40.0))


@pytest.mark.parametrize("order", [1, -1])
def test_distances_a_few_ulps_apart_are_a_tie(order):
    # 20 + 3.6e-15 deg against 20 deg from the peak, as one host computed the case above
    crossings = [(-3.6e-15, 0.3), (40.0, 0.1)][::order]
    assert measure.first_crossing(20.0, crossings) == (40.0, 0.1)
    crossings = [(-3.6e-15, 0.1), (40.0, 0.3)][::order]
    assert measure.first_crossing(20.0, crossings) == (-3.6e-15, 0.1)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("tie_deg", [0.0, 5.0])
def test_distances_just_past_the_same_angle_tolerance_are_not_a_tie(order, tie_deg):
    past = measure.SAME_ANGLE_DEG * 1.5
    crossings = [(0.0, 0.3), (40.0 + tie_deg + past, 0.1)][::order]
    assert measure.first_crossing(20.0, crossings, tie_deg) == (0.0, 0.3)
    crossings = [(0.0 - tie_deg - past, 0.1), (40.0, 0.3)][::order]
    assert measure.first_crossing(20.0, crossings, tie_deg) == (40.0, 0.3)


def test_wrapped_crossing_is_unwrapped():
    theta = list(range(0, 180, 10))
    levels = [-4.0, -2.0, 0.0, -1.0, -2.0] + [-3.0] * 11 + [-7.0, -5.0]
    power = watts(levels)
    # going down from 20 deg: 10 (-2), 0 (-4), then 170 (-5) and 160 (-7): crossing between 170 and 160, below 0
    below = measure.side_crossing(theta, power, [0.0] * 18, 6.0, -1, period=180.0)
    assert below[0] == pytest.approx(170 - 180 - 10 * 1 / 2)
    assert measure.side_crossing(theta, power, [0.0] * 18, 6.0, -1) is None
    # going up from 20 deg the output first reaches -6 dB between 150 (-3) and 160 deg (-7)
    assert measure.side_crossing(theta, power, [0.0] * 18, 6.0, 1, period=180.0)[0] == pytest.approx(157.5)
    # the wrapped crossing is 35 deg from the peak, the other 137.5 deg
    assert measure.backoff_point(theta, power, [0.0] * 18, 6.0, period=180.0)[0] == pytest.approx(-15.0)
    with pytest.raises(MeasureError, match="does not fall"):
        measure.backoff_point(theta, watts([-4.0, -2.0, 0.0] + [-3.0] * 15), [0.0] * 18, 6.0, period=180.0)


def test_side_crossing_refuses_garbled_input():
    with pytest.raises(MeasureError, match="step must be"):
        measure.side_crossing([0, 10], watts([0, -7]), [0, 0], 6.0, 0)
    with pytest.raises(MeasureError, match="spans more than its period"):
        measure.side_crossing([0, 90, 180], watts([0, -3, -7]), [0, 0, 0], 6.0, 1, period=180.0)


@pytest.mark.parametrize("order", [1, -1])
def test_crossings_within_the_tie_give_the_lower_efficiency(order):
    crossings = [(39.09, 7.703), (141.57, 7.754)][::order]
    assert measure.first_crossing(90.0, crossings, tie_deg=3.75) == (39.09, 7.703)
    crossings = [(38.0, 7.8), (141.57, 7.754)][::order]
    assert measure.first_crossing(90.0, crossings, tie_deg=3.75) == (141.57, 7.754)


@pytest.mark.parametrize("order", [1, -1])
def test_crossing_just_past_the_tie_is_the_nearer(order):
    # 50.0 and 53.8 deg from the peak: 3.8 deg apart, just past a 3.75 deg tie
    crossings = [(40.0, 8.0), (143.8, 7.0)][::order]
    assert measure.first_crossing(90.0, crossings, tie_deg=3.75) == (40.0, 8.0)
    crossings = [(40.0, 8.0), (143.7, 7.0)][::order]
    assert measure.first_crossing(90.0, crossings, tie_deg=3.75) == (143.7, 7.0)


def test_first_crossing_of_none_is_none():
    assert measure.first_crossing(20.0, [None, None]) is None
    assert measure.first_crossing(20.0, [None, (35.0, 0.1)]) == (35.0, 0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_of_each_pair_in_both_orders(order):
    small = measure.Stress("lead upper", "gd", 1.2, 0.0)
    large = measure.Stress("lead upper", "gd", -1.5, 0.0)
    other = measure.Stress("lag lower", "ds", 1.3, 0.0)
    tagged = [(20.0, (small, other)), (100.0, (large,))][::order]
    found = measure.greatest_by_pair(tagged)
    assert found[("lead upper", "gd")] == (100.0, large)
    assert found[("lag lower", "ds")] == (20.0, other)


def test_greatest_of_equal_pairs_is_the_first():
    first = measure.Stress("lead upper", "gd", 1.5, 0.0)
    second = measure.Stress("lead upper", "gd", -1.5, 1.0)
    assert measure.greatest_by_pair([(20.0, (first,)), (30.0, (second,))])[("lead upper", "gd")] == (20.0, first)
    assert measure.greatest_by_pair([]) == {}
