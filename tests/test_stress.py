import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from cases import stress_stub
from phoutphase import branch, corners, measure, outphase, simulate
from phoutphase.outphase import Case, OutphaseError, Run, Sample

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
COARSE = outphase.STRESS_COARSE_DEG
TIE = outphase.STRESS_TIE_V
STRESS = outphase.Header("stress", 4.24, 10e9, 50.0)


# CHOICE OF PEAKS
def coarse_values(**peaks):
    """0.5 V on the coarse grid, with the values given by angle (a30=1.5 puts 1.5 V at 30 deg)."""
    values = [0.5] * len(COARSE)
    for name, value in peaks.items():
        values[COARSE.index(float(name[1:]))] = value
    return values


@pytest.mark.parametrize("second, chosen", [(0.9 * 1.5, [1, 6]), (0.9 * 1.5 * (1 - 1e-9), [1])])
def test_peak_just_past_a_tenth_below_the_greatest_is_left_out(second, chosen):
    assert measure.periodic_peaks(coarse_values(a30=1.5, a130=second), branch.STRESS_NEAR) == chosen


def test_unequal_peaks_in_both_orders():
    assert measure.periodic_peaks(coarse_values(a30=1.5, a150=1.4), branch.STRESS_NEAR) == [1, 7]
    assert measure.periodic_peaks(coarse_values(a30=1.4, a150=1.5), branch.STRESS_NEAR) == [1, 7]


def test_peak_at_either_end_of_the_grid_wraps_round():
    assert measure.periodic_peaks(coarse_values(a10=1.5, a170=1.45, a30=1.2), branch.STRESS_NEAR) == [0]
    assert measure.periodic_peaks(coarse_values(a10=1.45, a170=1.5, a150=1.2), branch.STRESS_NEAR) == [8]
    # 10 deg lies above 30 deg but below 170 deg, its neighbour across the end, so it is no peak.
    assert measure.periodic_peaks(coarse_values(a10=1.45, a170=1.5, a30=1.4), branch.STRESS_NEAR) == [8]


@pytest.mark.parametrize("margin, chosen", [(0.0, [1, 6]), (0.0099, [1, 6]), (0.0101, [1]), (0.0999, [1]), (0.1001, [])])
def test_peaks_that_must_beat_their_neighbours_by_a_margin(margin, chosen):
    # 1.5 V tops its neighbours by 0.1 V, and 1.36 V lies 0.01 V above 0.9 x 1.5 V.
    values = coarse_values(a10=1.4, a30=1.5, a50=1.4, a130=1.36)
    assert measure.periodic_peaks(values, branch.STRESS_NEAR, margin) == chosen


@pytest.mark.parametrize("values", [[1.0, 2.0], [1.0, float("nan"), 0.5], [1.0, -0.1, 0.5]])
def test_peaks_of_too_few_or_bad_values_fail(values):
    with pytest.raises(measure.MeasureError):
        measure.periodic_peaks(values, 0.9)


# REFINEMENT HELD BY THE POST SCRIPT
def stress_sample(theta, volts, supply_h=0.5e-9, device="lead_lower", pair="gd"):
    stress = (measure.Stress(device, pair, volts, 0.0), measure.Stress(device, "gs", 0.1, 0.0))
    return Sample(Run(0, supply_h, theta, branch.HEADROOM_DB), 0.01, 0.05, 0.0, 0.0, 0.0, stress)


def swept(values, refined=()):
    return [stress_sample(theta, value) for theta, value in zip(COARSE, values)] + \
        [stress_sample(theta, value) for theta, value in refined]


def test_refined_peaks_pass():
    samples = swept(coarse_values(a30=1.4, a150=1.3),
                    [(29.9, 1.39), (30.1, 1.41), (30.2, 1.40), (150.1, 1.29), (149.9, 1.29)])
    assert outphase.refined_peaks(samples) == (30.0, 150.0)


def test_peak_near_the_greatest_left_unrefined_fails():
    samples = swept(coarse_values(a30=1.4, a150=1.3), [(29.9, 1.39), (30.1, 1.39)])
    with pytest.raises(OutphaseError, match="near 150 deg is bracketed to 40 deg"):
        outphase.refined_peaks(samples)


def test_peak_just_past_a_tenth_needs_no_refinement():
    samples = swept(coarse_values(a30=1.4, a150=0.9 * 1.4 * (1 - 1e-9)), [(29.9, 1.39), (30.1, 1.39)])
    assert outphase.refined_peaks(samples) == (30.0,)


@pytest.mark.parametrize("below, passes", [(29.85, True), (29.849, False)])
def test_bracket_just_past_the_resolution_fails(below, passes):
    samples = swept(coarse_values(a30=1.4), [(below, 1.39), (30.1, 1.39)])
    if passes:
        assert outphase.refined_peaks(samples) == (30.0,)
    else:
        with pytest.raises(OutphaseError, match="bracketed to 0.251 deg"):
            outphase.refined_peaks(samples)


def test_refinement_across_the_end_of_the_period():
    # The peak near 178 deg is bracketed by a run at 177.9 deg and one at -1.9 deg, which is 178.1 deg.
    samples = swept(coarse_values(a170=1.4, a10=1.3), [(178.0, 1.45), (177.9, 1.44), (-1.9, 1.44)])
    assert outphase.refined_peaks(samples) == (170.0,)


def test_runs_within_the_tie_may_rank_either_way():
    # The deck kept 167.082 deg, bracketed by 166.982 and 167.144 deg, and 166.819 deg reads 2.1 uV more.
    rows = [line.split() for line in (CASES / "stress_ss_hot_0nh.txt").read_text().splitlines()
            if not line.startswith("#")][1:]
    samples = [stress_sample(float(theta), float(volts), supply_h=0.0) for theta, volts in rows]
    assert outphase.refined_peaks(samples) == (170.0,)


@pytest.mark.parametrize("above, passes", [(0.5 * TIE, True), (2 * TIE, False)])
def test_run_above_the_refined_one_by_more_than_the_tie_fails(above, passes):
    samples = swept(coarse_values(a30=1.4), [(29.9, 1.39), (30.1, 1.39), (35.0, 1.4 + above)])
    if passes:
        assert outphase.refined_peaks(samples) == (30.0,)
    else:
        with pytest.raises(OutphaseError, match="near 30 deg is bracketed to 19.9 deg"):
            outphase.refined_peaks(samples)


@pytest.mark.parametrize("above, passes", [(0.5 * TIE, True), (2 * TIE, False)])
def test_peak_within_the_tie_of_a_tenth_below_need_not_be_refined(above, passes):
    samples = swept(coarse_values(a30=1.4, a130=0.9 * 1.4 + above), [(29.9, 1.39), (30.1, 1.39)])
    if passes:
        outphase.refined_peaks(samples)
    else:
        with pytest.raises(OutphaseError, match="near 130 deg is bracketed to 40 deg"):
            outphase.refined_peaks(samples)


def test_runs_that_do_not_open_with_the_coarse_sweep_fail():
    samples = swept(coarse_values(a30=1.4), [(29.9, 1.39), (30.1, 1.39)])
    samples[0], samples[1] = samples[1], samples[0]
    with pytest.raises(OutphaseError, match="not the coarse sweep"):
        outphase.refined_peaks(samples)


# FIGURES OF BOTH SUPPLY CASES
def stress_case(supply_h, *stresses):
    return Case(supply_h, 90.0, 11.0, 20.0, 15.0, stress=tuple(stresses), peaks=(30.0,), runs=21)


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_of_each_pair_over_both_cases_in_both_orders(order):
    cases = [stress_case(0.5e-9, (20.0, measure.Stress("lead_upper", "gd", -1.40, 0.0)),
                         (160.0, measure.Stress("lag_lower", "ds", 1.30, 0.0))),
             stress_case(0.0, (25.0, measure.Stress("lead_upper", "gd", -1.50, 0.0)),
                         (165.0, measure.Stress("lag_lower", "ds", 1.20, 0.0)))][::order]
    lines, notes = outphase.figures(cases, STRESS)
    found = dict(lines)
    assert found["vmax_v"] == 1.5
    assert found["theta_vmax_deg"] == 25.0
    assert found["lead_upper_gd_v"] == 1.5
    assert found["lag_lower_ds_v"] == 1.3
    assert found["runs"] == 42
    assert "vmax_v is lead_upper gd, -1.5000 V at 25.000 deg with the 0 nH supply lead" in notes


@pytest.mark.parametrize("volts, verdict", [(-1.61, "misses"), (1.61, "misses"), (-1.6, "meets")])
def test_stress_just_past_the_row_in_both_signs(volts, verdict):
    cases = [stress_case(0.5e-9, (20.0, measure.Stress("lead_upper", "gd", volts, 0.0))),
             stress_case(0.0, (20.0, measure.Stress("lead_upper", "gd", 1.2, 0.0)))]
    found = dict(outphase.figures(cases, STRESS)[0])
    assert found["vmax_v"] == abs(volts)
    assert branch.verdict(found["vmax_v"], branch.spec_limits()["soa"]) == verdict


# THE DECK'S OWN SWEEP, ON A STUB OF THE TESTBENCH
# Bumps of (height, centre, width) in V and deg on 0.5 V, for the lead and the lag branch. The peaks near
# 177 deg wrap round the end of the grid, and the narrow ones on grid angles set the coarse values exactly.
STUBS = {
    "unequal": ([(1.0, 23.3, 25)], [(0.95, 177, 25)]),
    "swapped": ([(0.95, 23.3, 25)], [(1.0, 177, 25)]),
    "below_tenth": ([(1.0, 30, 8)], [(0.8495, 130, 8)]),
    "above_tenth": ([(1.0, 30, 8)], [(0.8505, 130, 8)]),
    "wrap_low": ([(1.0, 3, 25)], []),
}


@pytest.fixture(scope="module")
def stub_runs(tmp_path_factory):
    """Folder, run angles and supply cases of each stub's sweep, run and read once."""
    found = {}

    def run(name):
        if name not in found:
            folder = tmp_path_factory.mktemp(name)
            simulate.run(stress_stub.deck(*STUBS[name]), folder, [outphase.POINTS])
            shutil.copy(folder / simulate.LOG, folder / outphase.RUN_LOG)
            header, samples = outphase.read_samples(folder)
            found[name] = (folder, [sample.run.theta_deg for sample in samples], outphase.cases(samples, header))
        return found[name]
    return run


@pytest.mark.parametrize("name, theta, device", [
    ("unequal", 23.3, "lead_lower"), ("swapped", 177.0, "lag_lower"), ("wrap_low", 3.0, "lead_lower")])
def test_deck_finds_the_greatest_peak(stub_runs, name, theta, device):
    all_cases = stub_runs(name)[2]
    found = dict(outphase.figures(all_cases, STRESS)[0])
    # The crest of a sine sampled every 1 ps lies up to 5e-4 of its amplitude below it.
    assert found["vmax_v"] == pytest.approx(1.5, abs=1e-3)
    assert abs(outphase.angle_from(theta, found["theta_vmax_deg"])) <= branch.RESOLUTION_DEG / 2
    assert outphase.worst_stress(all_cases)[2].device == device


def test_deck_refines_both_unequal_peaks(stub_runs):
    for name in ("unequal", "swapped"):
        assert [case.peaks for case in stub_runs(name)[2]] == [(30.0, 170.0)] * 2


@pytest.mark.parametrize("name, refined", [("below_tenth", False), ("above_tenth", True)])
def test_deck_leaves_out_a_peak_just_past_a_tenth_below(stub_runs, name, refined):
    _, angles, all_cases = stub_runs(name)
    assert any(110 < theta < 150 and theta != 130 for theta in angles) == refined
    assert [case.peaks for case in all_cases] == [(30.0, 130.0) if refined else (30.0,)] * 2


def test_deck_brackets_a_peak_across_the_end_of_the_period(stub_runs):
    assert any(theta > 180 for theta in stub_runs("swapped")[1])
    assert any(theta < 0 for theta in stub_runs("wrap_low")[1])


def test_deck_run_count(stub_runs):
    # Nine coarse runs and at most twelve golden-section runs a peak, for each supply case.
    for name in STUBS:
        for case in stub_runs(name)[2]:
            assert len(COARSE) < case.runs <= len(COARSE) + 12 * len(case.peaks)


# MISSING AND GARBLED RUNS
@pytest.fixture
def stub_copy(stub_runs, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(stub_runs("unequal")[0], folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_stub_copy_reads(stub_copy):
    assert dict(outphase.report(stub_copy)[0])["vmax_v"] > 1.4


def test_missing_log_fails(stub_copy):
    (stub_copy / outphase.RUN_LOG).unlink()
    with pytest.raises(OutphaseError, match="can't read .*run.log"):
        outphase.read_samples(stub_copy)


def test_voided_run_fails(stub_copy):
    with (stub_copy / outphase.RUN_LOG).open("a") as log:
        log.write("Error: no such vector v(xdut.drain_lead)\n")
    with pytest.raises(OutphaseError, match="the run is void"):
        outphase.read_samples(stub_copy)


def test_unfinished_sweep_fails(stub_copy):
    log = stub_copy / outphase.RUN_LOG
    log.write_text(re.sub(r"(?m)^ran \d+ points$", "", log.read_text()))
    with pytest.raises(OutphaseError, match="did not finish its sweep"):
        outphase.read_samples(stub_copy)


def test_run_count_unlike_the_list_fails(stub_copy):
    lines = (stub_copy / outphase.POINTS).read_text().splitlines()
    (stub_copy / outphase.POINTS).write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(OutphaseError, match="the deck ran 64 points, and points.txt lists 63"):
        outphase.read_samples(stub_copy)


def test_missing_run_file_fails(stub_copy):
    (stub_copy / "point_40.txt").unlink()
    with pytest.raises(OutphaseError, match="run 40: no waveform file"):
        outphase.read_samples(stub_copy)


def test_garbled_run_file_fails(stub_copy):
    path = stub_copy / "point_12.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(OutphaseError, match="run 12: .*not a number"):
        outphase.read_samples(stub_copy)


def test_run_file_without_a_stack_node_fails(stub_copy):
    edit(stub_copy / "point_3.txt", "v(xdut.xlag.gate_upper)", "v(xdut.xlag.gate_other)")
    with pytest.raises(OutphaseError, match=r"run 3: .*no vector v\(xdut.xlag.gate_upper\)"):
        outphase.read_samples(stub_copy)


def test_run_below_the_stress_drive_fails(stub_copy):
    edit(stub_copy / outphase.POINTS, "\n5 0.5e-9 90 1\n", "\n5 0.5e-9 90 0\n")
    with pytest.raises(OutphaseError, match="points.txt:7: the stress bench runs at 1 dB"):
        outphase.read_points(stub_copy)


def test_one_supply_case_fails(stub_copy):
    points = stub_copy / outphase.POINTS
    lines = [line for line in points.read_text().splitlines() if not re.match(r"\d+ 0 ", line)]
    points.write_text("\n".join(lines) + "\n")
    edit(stub_copy / outphase.RUN_LOG, "ran 64 points", f"ran {len(lines) - 2} points")
    header, samples = outphase.read_samples(stub_copy)
    with pytest.raises(OutphaseError, match="supply leads of 0.5 nH, not 0.5 and 0 nH"):
        outphase.cases(samples, header)


def test_refinement_cut_short_fails(stub_copy):
    # The last three runs end the 0 nH case's refinement about 170 deg.
    points = stub_copy / outphase.POINTS
    lines = points.read_text().splitlines()
    points.write_text("\n".join(lines[:-3]) + "\n")
    edit(stub_copy / outphase.RUN_LOG, "ran 64 points", "ran 61 points")
    header, samples = outphase.read_samples(stub_copy)
    with pytest.raises(OutphaseError, match="supply lead 0 nH: the stress peak near 170 deg is bracketed to"):
        outphase.cases(samples, header)


def test_post_script_fails_with_a_message_and_no_figure(stub_copy, capsys):
    (stub_copy / "point_7.txt").unlink()
    assert outphase.run(type("Arguments", (), {"folder": stub_copy})()) == 1
    printed = capsys.readouterr()
    assert "run 7: no waveform file" in printed.err
    assert " = " not in printed.out


# THE DECK
@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    home = tmp_path_factory.mktemp("home")
    environment = dict(os.environ, HOME=str(home))
    targets = ["build/netlist/pa_cell.spice", "build/netlist/tb_stress.spice", "build/netlist/tb_outphase.spice",
               "build/netlist/tb_gain.spice"]
    completed = subprocess.run(["make", "--no-print-directory", *targets], cwd=ROOT, env=environment,
                               capture_output=True, text=True, timeout=300)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    return {Path(target).stem: (ROOT / target).read_text() for target in targets}


def control_value(text, name):
    found = re.findall(rf"^set {name} = (.+)$", text, re.MULTILINE)
    assert len(found) == 1, name
    return found[0]


def test_deck_is_the_outphasing_circuit_with_the_stress_sweep(netlists):
    stress, outphasing = netlists["tb_stress"], netlists["tb_outphase"]
    assert stress.split("\n.control\n")[0] == outphasing.split("\n.control\n")[0]
    assert stress.split("\n.endc\n")[1] == outphasing.split("\n.endc\n")[1]
    control = stress.split("\n.control\n")[1].split("\n.endc\n")[0]
    assert control_value(control, "search") == "2"
    assert "set num_threads=1" in control
    assert control == "set search = 2\nset available_dbm = " + control_value(control, "available_dbm") + "\n" + \
        stress_stub.CONTROL.read_text().rstrip("\n")


def test_deck_constants_match_the_post_script(netlists):
    control = netlists["tb_stress"]
    sweep = (ROOT / "benches" / "outphase" / "sweep.ctl").read_text()
    for name in ("f0", "period", "step", "cycles", "saved_cycles", "load_ohm"):
        assert control_value(control, name) == control_value(sweep, name)
    coarse = tuple(float(word) for word in control_value(control, "coarse").strip("( )").split())
    assert coarse == COARSE
    assert float(control_value(control, "coarse_step")) == outphase.STRESS_STEP_DEG
    assert float(control_value(control, "headroom_db")) == branch.HEADROOM_DB
    assert float(control_value(control, "near")) == branch.STRESS_NEAR
    assert float(control_value(control, "resolution")) == branch.RESOLUTION_DEG
    assert int(control_value(control, "stress_cycles")) == branch.STRESS_CYCLES
    assert float(control_value(control, "golden")) == pytest.approx((3 - 5 ** 0.5) / 2, abs=1e-6)
    leads = re.findall(r"^foreach supply_h (.+)$", control, re.MULTILINE)
    assert [tuple(float(word) for word in found.split()) for found in leads] == [outphase.SUPPLY_LEADS_H]


def test_deck_writes_every_device_node(netlists):
    written = re.findall(r"^\s*wrdata point_\{\$n\}\.txt (.+)$", netlists["tb_stress"], re.MULTILINE)
    assert len(written) == 1
    vectors = written[0].split()
    for terminals in (outphase.DEVICES | outphase.BIAS_DEVICES).values():
        assert {terminal for terminal in terminals if terminal} <= set(vectors)


def test_outphase_and_gain_decks_hold_no_stress_sweep(netlists):
    for name, search in (("tb_outphase", "0"), ("tb_gain", "1")):
        assert control_value(netlists[name], "search") == search
        control = netlists[name].split("\n.control\n")[1].split("\n.endc\n")[0]
        assert "golden" not in control
        assert "gate_lower" not in control


# THE STRESS READING AGAINST NGSPICE'S OWN MEAS
MEAS_THETA_DEG = 20.0
MEAS_TOLERANCE_V = 2e-3


def meas_point(folder, netlists, theta):
    """One run of the stress deck's circuit at tt, with a meas max and min of each device's terminal pairs."""
    corner = corners.pick(corners.load(ROOT / corners.LIMITS), ["tt"])[0]
    circuit = netlists["tb_stress"].split("\n.control")[0].split("\n", 1)[1]
    assert "theta=90 offset_db=0 " in circuit
    circuit = circuit.replace("theta=90 offset_db=0 ", f"theta={theta:g} offset_db={branch.HEADROOM_DB:g} ")
    measures = []
    for device, terminals in (outphase.DEVICES | outphase.BIAS_DEVICES).items():
        for pair, plus, minus in measure.PAIRS:
            difference = " - ".join(terminals[index] or "0" for index in (plus, minus))
            measures += [f"let {device}_{pair} = {difference}",
                         f"meas tran {device}_{pair}_max max {device}_{pair} from=11n to=11.9995n",
                         f"meas tran {device}_{pair}_min min {device}_{pair} from=11n to=11.9995n"]
    nodes = dict.fromkeys(terminal for terminals in (outphase.DEVICES | outphase.BIAS_DEVICES).values()
                          for terminal in terminals if terminal)
    vectors = " ".join(["v(out)", "v(supply)", "i(vsupply)", "v(in_lead)", "i(vin_lead)", "v(in_lag)", "i(vin_lag)",
                        *nodes])
    deck = "\n".join([
        "stress testbench at one point",
        corner.model_lines(), f".param vdd={corner.vdd}",
        f".include {ROOT / 'models' / 'spiral.lib'}", f".include {ROOT / 'build' / 'netlist' / 'pa_cell.spice'}",
        circuit,
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "tran 0.5p 12n 10.8n 0.5p", *measures, "linearize", f"wrdata point_1.txt {vectors}",
        ".endc", ".end", ""])
    simulate.run(deck, folder, ["point_1.txt"], files={".spiceinit": corners.spiceinit()})
    log = (folder / simulate.LOG).read_text()
    found = {name: float(value) for name, value in re.findall(r"^(\w+_(?:max|min))\s*=\s*(\S+)", log, re.MULTILINE)}
    header = outphase.Header("stress", 4.24, 10e9, 50.0)
    sample = outphase.measure_run(folder / "point_1.txt", Run(1, 0.5e-9, theta, branch.HEADROOM_DB), header)
    return sample, found


def test_stress_reading_against_ngspice_meas(tmp_path, netlists):
    sample, found = meas_point(tmp_path, netlists, MEAS_THETA_DEG)
    assert len(found) == 2 * len(sample.stress) == 42
    for stress in sample.stress:
        name = f"{stress.device}_{stress.pair}"
        largest, least = found[f"{name}_max"], found[f"{name}_min"]
        expected = largest if abs(largest) >= abs(least) else least
        assert stress.voltage == pytest.approx(expected, abs=MEAS_TOLERANCE_V), name
    worst = measure.worst_stress(sample.stress)
    name = f"{worst.device}_{worst.pair}"
    # A swapped terminal reads the other extreme, and that lies far from this one.
    assert abs(found[f"{name}_max"] + found[f"{name}_min"]) > 100 * MEAS_TOLERANCE_V
