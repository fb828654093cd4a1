import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from phoutphase import corners, measure, outphase, simulate, sizing
from phoutphase.outphase import Case, OutphaseError, Run, Sample

ROOT = Path(__file__).resolve().parents[1]
F0 = 10e9
STEPS = 100
SAVED_CYCLES = 12
HEADER = "search {search} available_dbm 4.24 f0_hz 1e10 load_ohm 50\npoint supply_h theta_deg offset_db\n"
STEP = re.search(r"^set step = (\S+)$", (ROOT / "benches" / "outphase" / "sweep.ctl").read_text(), re.MULTILINE)[1]
WAVES = ("time", "v(out)", "v(supply)", "i(vsupply)", "v(in_lead)", "i(vin_lead)", "v(in_lag)", "i(vin_lag)")


# RUN FOLDERS WRITTEN BY HAND
def grid(cycles=SAVED_CYCLES):
    return 48e-9 + np.arange(cycles * STEPS + 1) / (F0 * STEPS)


def write_run(folder, number, out, supply_a=0.05, columns=None):
    time = grid()
    out = out(time) if callable(out) else out
    values = {"time": time, "v(out)": out, "v(supply)": np.full(time.size, 1.2),
              "i(vsupply)": np.full(time.size, -supply_a), "v(in_lead)": np.zeros(time.size),
              "i(vin_lead)": np.zeros(time.size), "v(in_lag)": np.zeros(time.size),
              "i(vin_lag)": np.zeros(time.size)} | (columns or {})
    names = list(values)
    lines = [" ".join(names)] + [" ".join(f"{values[name][row]:.9e}" for name in names)
                                 for row in range(time.size)]
    (folder / outphase.POINT_FILE.format(number)).write_text("\n".join(lines) + "\n")


def sine(amplitude, phase=0.0):
    return lambda time: amplitude * np.sin(2 * math.pi * F0 * time + phase)


def write_points(folder, rows, search=0):
    text = HEADER.format(search=search) + "".join(f"{index} {row}\n" for index, row in enumerate(rows, start=1))
    (folder / outphase.POINTS).write_text(text)


# READING THE RUN LIST
def test_reads_header_and_runs(tmp_path):
    write_points(tmp_path, ["0.5e-9 7.5 0", "0 82.5 -3"], search=1)
    header, runs = outphase.read_points(tmp_path)
    assert header == outphase.Header("gain", 4.24, 10e9, 50.0)
    assert runs == [Run(1, 0.5e-9, 7.5, 0.0), Run(2, 0.0, 82.5, -3.0)]


@pytest.mark.parametrize("text, says", [
    ("search 0 available_dbm 4.24 f0_hz 1e10\npoint supply_h theta_deg offset_db\n1 0 7.5 0\n", "expected the pairs"),
    ("search 0 available_dbm x f0_hz 1e10 load_ohm 50\npoint supply_h theta_deg offset_db\n1 0 7.5 0\n",
     "not a number"),
    ("search 4 available_dbm 4.24 f0_hz 1e10 load_ohm 50\npoint supply_h theta_deg offset_db\n1 0 7.5 0\n",
     "search must be one of"),
    ("search 0 available_dbm 4.24 f0_hz 0 load_ohm 50\npoint supply_h theta_deg offset_db\n1 0 7.5 0\n",
     "f0_hz must be positive"),
    (HEADER.format(search=0).replace("theta_deg", "theta") + "1 0 7.5 0\n", "expected the columns"),
    (HEADER.format(search=0) + "1 0 7.5 0\n3 0 22.5 0\n", "run 3 where run 2 comes next"),
    (HEADER.format(search=0) + "1 0 7.5\n", "3 columns"),
    (HEADER.format(search=0) + "1 0 nan 0\n", "not finite"),
    (HEADER.format(search=0), "lists no run"),
    ("", "no header"),
])
def test_garbled_run_list_fails(tmp_path, text, says):
    (tmp_path / outphase.POINTS).write_text(text)
    with pytest.raises(OutphaseError, match=says):
        outphase.read_points(tmp_path)


def test_missing_run_list_fails(tmp_path):
    with pytest.raises(OutphaseError, match="can't read"):
        outphase.read_points(tmp_path)


@pytest.mark.parametrize("search, offset, allowed", [
    (0, "0.01", False), (0, "0", True), (2, "1", True), (2, "1.01", False), (1, "-0.01", True)])
def test_drive_above_the_bench_own_fails(tmp_path, search, offset, allowed):
    write_points(tmp_path, [f"0 7.5 {offset}"], search=search)
    if allowed:
        outphase.read_points(tmp_path)
    else:
        with pytest.raises(OutphaseError, match="drive offset"):
            outphase.read_points(tmp_path)


def test_negative_supply_lead_fails(tmp_path):
    write_points(tmp_path, ["-1e-12 7.5 0"])
    with pytest.raises(OutphaseError, match="supply lead"):
        outphase.read_points(tmp_path)


# ONE RUN BY HAND
def test_power_and_efficiency_by_hand(tmp_path):
    # 1 V peak into 50 ohm is 10 mW; 1.2 V at 50 mA is 60 mW, so 16.67 %
    write_points(tmp_path, ["0 90 0"])
    write_run(tmp_path, 1, sine(1.0, 0.3))
    header, runs = outphase.read_points(tmp_path)
    sample = outphase.measure_run(tmp_path / "point_1.txt", runs[0], header)
    assert sample.output_w == pytest.approx(0.010, rel=1e-6)
    assert sample.supply_w == pytest.approx(0.060, rel=1e-6)
    assert sample.efficiency_pct == pytest.approx(100 / 6, rel=1e-6)
    assert sample.input_w == pytest.approx(0.0, abs=1e-15)


def test_input_power_is_what_the_ports_take(tmp_path):
    # 0.2 V across the lead port with 4 mA in phase flowing out of the source: 0.4 mW; the lag port takes none
    write_points(tmp_path, ["0 90 0"])
    time = grid()
    write_run(tmp_path, 1, sine(1.0), columns={"v(in_lead)": sine(0.2)(time), "i(vin_lead)": -sine(0.004)(time)})
    header, runs = outphase.read_points(tmp_path)
    sample = outphase.measure_run(tmp_path / "point_1.txt", runs[0], header)
    assert sample.input_w == pytest.approx(0.4e-3, rel=1e-6)
    assert sample.added_pct == pytest.approx(100 * (0.010 - 0.0004) / 0.060, rel=1e-6)


def stepped(before, last):
    """A sine whose amplitude is before up to the last five cycles and last in them."""
    def out(time):
        switch = time[-1] - 5 / F0 - 0.5 / (F0 * STEPS)
        return np.where(time < switch, before, last) * np.sin(2 * math.pi * F0 * time)
    return out


@pytest.mark.parametrize("last, expected", [(1.0021, 0.2096), (1.0019, 0.1896), (0.9979, 0.2104)])
def test_unsteady_by_hand(last, expected):
    time = grid()
    value = outphase.unsteady(time, stepped(1.0, last)(time), F0)
    assert value == pytest.approx(expected, abs=2e-4)
    assert value == pytest.approx(100 * abs(last - 1.0) / last, rel=1e-6)


def test_ripple_of_five_cycles_leaves_steady_and_fails_periodic():
    # 2 GHz repeats every five drive cycles, so both groups hold the same; v(t) - v(t - T) peaks at
    # 2 a sin(pi / 5) = 1.1756 a
    time = grid()
    ripple = 0.005 * np.sin(2 * math.pi * F0 / 5 * time)
    out = sine(1.0)(time) + ripple
    assert outphase.unsteady(time, out, F0) < 1e-6
    assert outphase.aperiodic(time, out, F0) == pytest.approx(100 * 2 * 0.005 * math.sin(math.pi / 5), rel=2e-3)


@pytest.mark.parametrize("periodic", [0.21, 0.19])
def test_periodic_either_side_of_its_bound_by_hand(periodic):
    # a 2 GHz ripple of amplitude a reads 2 a sin(pi / 5) against the 1 V fundamental
    time = grid()
    ripple = periodic / 100 / (2 * math.sin(math.pi / 5))
    out = sine(1.0)(time) + ripple * np.sin(2 * math.pi * F0 / 5 * time)
    assert outphase.aperiodic(time, out, F0) == pytest.approx(periodic, rel=2e-3)


def test_sweep_of_one_angle_fails():
    with pytest.raises(OutphaseError, match="fewer than two angles"):
        outphase.case_figures([sample(90.0, 0.01), sample(90.0, 0.005, offset=-6.0)], BACKOFF)


def test_last_sample_is_left_out_of_periodic():
    # ngspice reaches the end of the record with a shortened step and writes a wrong value there.
    time = grid()
    out = sine(1.0)(time)
    out[-1] += 0.005
    assert outphase.aperiodic(time, out, F0) < 1e-6
    out[-2] += 0.005
    assert outphase.aperiodic(time, out, F0) == pytest.approx(0.5, rel=1e-3)


def test_steady_sine_is_periodic():
    time = grid()
    assert outphase.aperiodic(time, sine(1.0)(time), F0) < 1e-6


def test_zero_output_has_no_scale():
    time = grid()
    with pytest.raises(OutphaseError, match="zero"):
        outphase.unsteady(time, np.zeros(time.size), F0)
    with pytest.raises(OutphaseError, match="zero"):
        outphase.aperiodic(time, np.zeros(time.size), F0)


def test_missing_run_file_fails(tmp_path):
    write_points(tmp_path, ["0 90 0", "0 45 0"])
    write_run(tmp_path, 1, sine(1.0))
    with pytest.raises(OutphaseError, match="run 2: no waveform file"):
        outphase.read_samples(tmp_path)


def test_garbled_run_file_fails(tmp_path):
    write_points(tmp_path, ["0 90 0"])
    write_run(tmp_path, 1, sine(1.0))
    path = tmp_path / "point_1.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(OutphaseError, match="not a number"):
        outphase.read_samples(tmp_path)


def test_run_file_without_supply_fails(tmp_path):
    write_points(tmp_path, ["0 90 0"])
    write_run(tmp_path, 1, sine(1.0))
    path = tmp_path / "point_1.txt"
    path.write_text(path.read_text().replace("i(vsupply)", "i(vother)", 1))
    with pytest.raises(OutphaseError, match=r"no vector i\(vsupply\)"):
        outphase.read_samples(tmp_path)


# FIGURES FROM SAMPLES
def sample(theta, output_w, supply_w=0.05, offset=0.0, supply_h=0.0, unsteady=0.0, periodic=0.0, stress=()):
    return Sample(Run(0, supply_h, theta, offset), output_w, supply_w, 0.0, unsteady, periodic, stress)


def sweep(peak_w=0.01, supply_w=0.05, offset=0.0, supply_h=0.0):
    """An output going as sin^2(theta) on the coarse grid and its refinements, at a fixed supply power."""
    angles = [7.5 + 15 * index for index in range(12)] + [90.0, 86.25, 93.75]
    return [sample(theta, peak_w * math.sin(math.radians(theta)) ** 2, supply_w, offset, supply_h)
            for theta in angles]


BACKOFF = outphase.Header("backoff", 4.24, F0, 50.0)
GAIN = outphase.Header("gain", 4.24, F0, 50.0)


def test_backoff_by_hand():
    case = outphase.case_figures(sweep(), BACKOFF)
    assert case.psat_dbm == pytest.approx(10.0, abs=1e-9)
    assert case.theta_max_deg == 90.0
    assert case.de_peak_pct == pytest.approx(20.0, rel=1e-9)
    # The crossing lies where the output, interpolated in dB between 37.5 and 22.5 deg, is 6 dB down.
    low, high = math.sin(math.radians(37.5)) ** 2, math.sin(math.radians(22.5)) ** 2
    fraction = (10 * math.log10(low) + 6.0) / (10 * math.log10(low / high))
    theta = 37.5 - 15 * fraction
    assert case.de_6db[0] == pytest.approx(theta, rel=1e-9)
    assert case.de_6db[1] == pytest.approx(20 * (low + fraction * (high - low)), rel=1e-9)


def test_crossing_nearer_the_peak_is_taken():
    # The output falls faster above the peak, so the crossing above is the first one.
    samples = [sample(theta, 0.01 * math.sin(math.radians(theta)) ** (2 if theta < 90 else 8))
               for theta in [7.5 + 15 * index for index in range(12)] + [90.0]]
    case = outphase.case_figures(samples, BACKOFF)
    assert 90 < case.de_6db[0] < 135


def test_unsteady_output_keeps_its_figures():
    samples = [sample(theta, 0.01 * math.sin(math.radians(theta)) ** 2, unsteady=5.0 if theta == 90 else 0.1,
                      periodic=3.0) for theta in [7.5 + 15 * index for index in range(12)] + [90.0]]
    lines = dict(outphase.figures(outphase.cases(samples, BACKOFF), BACKOFF)[0])
    assert lines["unsteady_pct"] == 5.0
    assert lines["periodic_pct"] == 3.0
    assert lines["psat_dbm"] == pytest.approx(10.0)
    assert "de_6db_pct" in lines


def test_no_crossing_is_named():
    samples = [sample(theta, 0.01 * (0.5 + 0.5 * math.sin(math.radians(theta)) ** 2))
               for theta in [7.5 + 15 * index for index in range(12)]]
    case = outphase.case_figures(samples, BACKOFF)
    assert case.de_6db is None
    assert "de_6db" in case.missing[0]


def test_gain_by_hand():
    # 10 dBm at full drive; 3 dBm at -6 dB and 5 dBm at -3 dB, so 4 dBm lies at -4.5 dB drive and the
    # gain is 4 - (4.24 - 4.5 + 3.0103) dB
    samples = sweep() + [sample(90.0, 1e-3 * 10 ** 0.3, offset=-6.0), sample(90.0, 1e-3 * 10 ** 0.5, offset=-3.0)]
    case = outphase.case_figures(samples, GAIN)
    assert case.gain_db == pytest.approx(4 - (4.24 - 4.5 + 10 * math.log10(2)), abs=1e-9)


def test_gain_without_a_bracket_is_named():
    samples = sweep() + [sample(90.0, 1e-3 * 10 ** 0.5, offset=-3.0)]
    case = outphase.case_figures(samples, GAIN)
    assert case.gain_db is None
    assert "bracket" in case.missing[0]


def test_stress_keeps_the_greatest_of_each_pair_in_both_orders():
    small = measure.Stress("lead_upper", "gd", -1.2, 0.0)
    large = measure.Stress("lead_upper", "gd", -1.5, 0.0)
    other = measure.Stress("lag_lower", "ds", 1.3, 0.0)
    for first, second in ((small, large), (large, small)):
        samples = [sample(20.0, 0.001, offset=1.0, stress=(first, other)),
                   sample(280.0, 0.01, offset=1.0, stress=(second,))]
        found = dict(((stress.device, stress.pair), (theta, stress.voltage))
                     for theta, stress in outphase.greatest_stress(samples))
        assert found[("lead_upper", "gd")] == (20.0 if first is large else 100.0, -1.5)
        assert found[("lag_lower", "ds")] == (20.0, 1.3)


# THE WORSE SUPPLY CASE
def case(supply_h, psat=10.0, de_peak=20.0, de_6db=(40.0, 8.0, 1.0), gain=6.0, unsteady=0.1, periodic=0.1):
    return Case(supply_h, 90.0, psat, de_peak, 15.0, de_6db, gain, (), (), unsteady, periodic)


@pytest.mark.parametrize("order", [1, -1])
def test_worse_case_in_both_orders(order):
    cases = [case(0.0, psat=10.5, de_peak=21.0, de_6db=(40.0, 7.0, 1.0), unsteady=0.05, periodic=0.3),
             case(0.5e-9, psat=10.2, de_peak=22.0, de_6db=(41.0, 8.0, 1.0), unsteady=0.25, periodic=0.1)][::order]
    lines = dict(outphase.figures(cases, BACKOFF)[0])
    assert lines["psat_dbm"] == 10.2
    assert lines["de_peak_pct"] == 21.0
    assert lines["de_6db_pct"] == 7.0
    assert lines["theta_6db_deg"] == 40.0
    assert lines["unsteady_pct"] == 0.25
    assert lines["periodic_pct"] == 0.3
    gains = [case(0.0, gain=6.5), case(0.5e-9, gain=5.5)][::order]
    assert dict(outphase.figures(gains, GAIN)[0])["branch_gain_db"] == 5.5


def test_a_case_without_a_crossing_leaves_the_figure_out():
    lines, notes = outphase.figures([case(0.0), case(0.5e-9, de_6db=None)], BACKOFF)
    assert "de_6db_pct" not in dict(lines)


# THE FFT AGAINST NGSPICE'S OWN FOURIER
@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    home = tmp_path_factory.mktemp("home")
    environment = dict(os.environ, HOME=str(home))
    targets = ["build/netlist/pa_cell.spice", "build/netlist/tb_outphase.spice"]
    completed = subprocess.run(["make", "--no-print-directory", *targets], cwd=ROOT, env=environment,
                               capture_output=True, text=True, timeout=300)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    return [ROOT / target for target in targets]


def one_point(folder, bench, theta, step, fourier=False, supply_h=0.5e-9):
    """One run of the outphase deck's circuit at tt, 120 cycles at a fixed step, the last 12 written out."""
    cell, testbench = bench
    corner = corners.pick(corners.load(ROOT / corners.LIMITS), ["tt"])[0]
    circuit = testbench.read_text().split("\n.control")[0].split("\n", 1)[1]
    assert circuit.count("theta=90 offset_db=0 supply_h=0.5n") == 1
    deck = "\n".join([
        "outphasing testbench at one point",
        corner.model_lines(), f".param vdd={corner.vdd}",
        f".include {ROOT / 'models' / 'spiral.lib'}", f".include {cell}",
        circuit.replace("theta=90 offset_db=0 supply_h=0.5n", f"theta={theta:g} offset_db=0 supply_h={supply_h:g}"),
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"tran {step} 12n 10.8n {step}", "linearize",
        "wrdata point_1.txt " + " ".join(WAVES[1:]),
        "fourier 10e9 v(out)" if fourier else "", ".endc", ".end", ""])
    simulate.run(deck, folder, ["point_1.txt"], files={".spiceinit": corners.spiceinit()})
    write_points(folder, [f"{supply_h:g} {theta:g} 0"])
    return outphase.read_samples(folder)[1][0]


def test_fft_power_against_ngspice_fourier(tmp_path, bench):
    found = one_point(tmp_path, bench, 75, STEP, fourier=True)
    log = (tmp_path / simulate.LOG).read_text()
    row = re.search(r"^\s*1\s+1e\+10\s+(\S+)", log, re.MULTILINE)
    assert row, log[-2000:]
    fourier_w = float(row[1]) ** 2 / (2 * 50)
    assert found.output_w > 1e-3
    assert found.output_w == pytest.approx(fourier_w, rel=0.01)


def test_bench_step_within_a_tenth_of_a_db_of_a_finer_one(tmp_path, bench):
    bench_step = one_point(tmp_path / "bench", bench, 90, STEP)
    finer = one_point(tmp_path / "finer", bench, 90, "0.25p")
    assert abs(measure.dbm(bench_step.output_w) - measure.dbm(finer.output_w)) <= 0.1


# FULL-POWER DECK
FULL = outphase.Header("full", 4.24, F0, 50.0)


@pytest.mark.parametrize("order", [1, -1])
def test_full_power_takes_the_worse_lead_in_both_orders(order):
    found = outphase.cases([sample(90.0, 0.010, supply_h=0.5e-9), sample(90.0, 0.008)][::order], FULL)
    lines = dict(outphase.figures(found, FULL)[0])
    assert lines["psat_dbm"] == pytest.approx(10 * math.log10(8.0))
    assert lines["theta_max_deg"] == 90.0


@pytest.mark.parametrize("theta, offset", [(89.99, 0.0), (90.0, 1.0)])
def test_full_power_run_off_its_angle_or_drive_fails(theta, offset):
    with pytest.raises(OutphaseError, match="not 90 deg alone at the rated drive"):
        outphase.cases([sample(theta, 0.01, offset=offset, supply_h=0.5e-9), sample(90.0, 0.01)], FULL)


def test_full_power_with_one_lead_fails():
    with pytest.raises(OutphaseError, match="the full runs have supply leads of 0 nH"):
        outphase.cases([sample(90.0, 0.01)], FULL)


def test_full_power_deck_from_files(tmp_path):
    for number in (1, 2):
        write_run(tmp_path, number, sine(1.0))
    write_points(tmp_path, ["0.5e-9 90 0", "0 90 0"], search=3)
    lines = dict(outphase.report(tmp_path)[0])
    # 1 V into 50 ohm is 10 mW, 10 dBm
    assert lines["psat_dbm"] == pytest.approx(10.0, abs=0.01)


# THE SIZING'S PSAT AGAINST THE SCHEMATIC
def test_sizing_predicts_psat_at_tt_within_1p5_db(tmp_path, bench):
    # theta_max is 90 deg at tt (doc/pa_cell.md, corner table), and the bench keeps the worse of its two supply
    # cases, as here. The netlists are those of the committed design, which the sizing writes from these devices.
    result = sizing.build(ROOT / "spec" / "pa10g.toml", ROOT / "tests" / "cases" / "devices")
    predicted = measure.dbm(result.path.corners["tt"].psat_w)
    simulated = min(measure.dbm(one_point(tmp_path / f"supply_{supply_h:g}", bench, 90, STEP,
                                          supply_h=supply_h).output_w) for supply_h in (0.5e-9, 0.0))
    print(f"\nPsat at tt: predicted {predicted:.2f} dBm, simulated {simulated:.2f} dBm")
    assert abs(predicted - simulated) <= 1.5
    # a stiff branch, the sizing's earlier prediction, lies beyond the same bound
    assert measure.dbm(result.path.corners["tt"].stiff_psat_w) - simulated > 1.5
