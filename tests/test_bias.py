import dataclasses
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from phoutphase import bias, cli, corners, inputs
from phoutphase.bias import BiasError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DEVICES = CASES / "devices"
DESIGN = CASES / "bias_design.toml"
OMEGA = 2 * math.pi * 10e9
SPEC = {"operation.f0_hz": 10e9, "operation.nominal_corner": "tt", "passive.bias_reactance_ratio": 20.0,
        "passive.bias_tau_max_s": 5e-9, "passive.bias_width_um": 1.0}


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture(scope="module")
def kit():
    return inputs.kit_passives()


@pytest.fixture(scope="module")
def locked():
    return corners.load()


@pytest.fixture(scope="module")
def curves(locked):
    return bias.load_curves(DEVICES, locked, 0.13, 5.0)


@pytest.fixture(scope="module")
def trap(kit):
    _, design_trap = bias.read_design(DESIGN)
    return bias.trap_capacitor(design_trap, None, kit)


@pytest.fixture(scope="module")
def generator(curves, locked, trap, kit):
    return bias.size_generator(curves, locked, SPEC, 0.45, 1200.0, 5.0, 0.13, trap, kit)


def exponential(start=0.3, stop=0.7, step=0.005):
    """1 uA/um at 0.4 V, a decade per 115 mV (50 mV per e-fold)."""
    vgs = np.round(np.arange(start, stop + step / 2, step), 9)
    return vgs, 1e-6 * np.exp((vgs - 0.4) / 0.05)


# DIODE CURVE BY HAND
def test_current_density_interpolates_the_log():
    vgs, ids = np.array([0.4, 0.5]), np.array([1e-6, 1e-5])
    # halfway in voltage is the geometric mean, sqrt(1e-6 x 1e-5)
    assert bias.current_density_a_per_um(0.45, vgs, ids) == pytest.approx(3.16228e-6, rel=1e-5, abs=0)
    assert bias.current_density_a_per_um(0.4, vgs, ids) == pytest.approx(1e-6, rel=1e-12, abs=0)


@pytest.mark.parametrize("voltage", [0.2999, 0.7001])
def test_current_density_off_the_curve_fails(voltage):
    with pytest.raises(BiasError, match="lies outside the diode curve, 0.3 to 0.7 V"):
        bias.current_density_a_per_um(voltage, *exponential())


def test_bias_resistance():
    # (1.2 - 0.45) / (3 uA/um x 100 um)
    assert bias.bias_resistance_ohm(1.2, 0.45, 3e-6, 100.0) == pytest.approx(2500.0, rel=1e-12, abs=0)


@pytest.mark.parametrize("bias_v", [1.2, 0.0])
def test_bias_resistance_outside_the_supply_fails(bias_v):
    with pytest.raises(BiasError, match="can't be fed from 1.2 V"):
        bias.bias_resistance_ohm(1.2, bias_v, 3e-6, 100.0)


def test_predicted_bias_by_hand():
    vgs, ids = exponential()
    # J(0.45) = e uA/um, so 100 um at 0.45 V takes 271.8 uA from 0.75 V: 2759.1 ohm
    assert bias.predicted_bias_v(1.2, 2759.1, 100.0, vgs, ids) == pytest.approx(0.45, abs=2e-6)
    # from 1.32 V: at 0.457 V the resistor carries 0.863 / 2759.1 = 312.78 uA and the replica
    # 100 x e^1.14 uA = 312.68 uA, 0.1 uA short, which 16 us of the replica's 6.3 mS makes up
    assert bias.predicted_bias_v(1.32, 2759.1, 100.0, vgs, ids) == pytest.approx(0.45702, abs=2e-5)


def test_predicted_bias_off_the_curve_fails():
    with pytest.raises(BiasError, match="lies outside the diode curve"):
        bias.predicted_bias_v(1.2, 10.0, 100.0, *exponential())


def test_replica_transconductance_by_hand():
    # 100 um x e uA/um x 20 /V
    assert bias.replica_transconductance_s(0.45, 100.0, *exponential()) == pytest.approx(5.43656e-3, rel=1e-5, abs=0)


def test_source_resistance_by_hand():
    # 2500 ohm against 100 ohm of 1/gm
    assert bias.source_resistance_ohm(2500.0, 0.01) == pytest.approx(96.1538, rel=1e-5, abs=0)


def test_replica_ratios_give_even_whole_fingers():
    assert bias.replica_ratios(1200.0, 5.0) == [120, 60, 40, 30, 24, 20, 15, 12, 10, 8, 6, 5, 4, 3, 2, 1]


def test_replica_ratios_of_part_fingers_fail():
    with pytest.raises(BiasError, match="is not whole 5 um fingers"):
        bias.replica_ratios(1202.5, 5.0)


# DECOUPLING BY HAND
def test_feed_resistance_by_hand():
    # sqrt(100 ohm x 20 / 0.6283 S), the trap capacitor being 10 pF
    assert bias.feed_resistance_ohm(100.0, 10e-12, OMEGA, 20.0) == pytest.approx(56.419, rel=1e-4, abs=0)


def test_decoupling_capacitance_by_hand():
    # 20 / (2 pi 10 GHz x 50 ohm)
    assert bias.decoupling_capacitance_f(50.0, OMEGA, 20.0) * 1e12 == pytest.approx(6.3662, rel=1e-4, abs=0)


def test_feed_isolation_by_hand():
    # Y = 10 mS + j 400 mS (6.366 pF) + 1 / (50 - j 1.5915) = 29.98 + j 400.64 mS; |1 + 50 Y| = 20.187
    isolation = bias.feed_isolation(100.0, 6.3662e-12, 50.0, 10e-12, OMEGA)
    assert isolation == pytest.approx(1 / 20.187, rel=1e-4, abs=0)


def test_feed_loading_by_hand():
    # 50 ohm against 1.5915 ohm
    assert bias.feed_loading_ratio(50.0, 10e-12, OMEGA) == pytest.approx(31.416, rel=1e-4, abs=0)


def test_time_constants_by_hand():
    # 100 ohm x (6 + 2 x 10) pF, 50 ohm x 10 pF and their sum
    assert bias.vbias_time_constant_s(100.0, 6e-12, 10e-12) == pytest.approx(2.6e-9, rel=1e-12, abs=0)
    assert bias.feed_time_constant_s(50.0, 10e-12) == pytest.approx(0.5e-9, rel=1e-12, abs=0)
    assert bias.gate_time_constant_s(100.0, 6e-12, 50.0, 10e-12) == pytest.approx(3.1e-9, rel=1e-12, abs=0)


# KIT AT A CORNER
def test_rppd_at_a_corner_by_hand(kit):
    spread = bias.Spread(temp_c=125.0, rppd_sheet_ohm=286.0, rppd_tc1=170e-6, rppd_tc2=0.4e-6,
                         rppd_end_tc1=-950e-6, cmim_area_f_per_um2=1.5e-15)
    # body 286 x 9.4 / 1.012 = 2656.5 ohm x 1.02050, ends 70 ohm x 0.90690; ngspice's .op gives 2774.49 ohm
    assert bias.rppd_at_corner_ohm(1.0, 9.4, kit, spread) == pytest.approx(2774.47, rel=1e-5, abs=0)


def test_cmim_at_a_corner_by_hand(kit):
    spread = bias.Spread(temp_c=27.0, rppd_sheet_ohm=260.0, rppd_tc1=0.0, rppd_tc2=0.0, rppd_end_tc1=0.0,
                         cmim_area_f_per_um2=0.9 * 1.5e-15)
    # 2 x (1.35 fF/um2 x 2500 um2 + 40 aF/um x 200 um); ngspice's .ac gives 7.516 pF at 1.5 fF/um2
    assert bias.cmim_at_corner_f(50.0, 50.0, 2, kit, spread) * 1e12 == pytest.approx(6.766, rel=1e-6, abs=0)


def test_corner_spread_reads_the_kit(locked):
    spread = bias.corner_spread(corners.pick(locked, ["ss_hot"])[0])
    assert spread == bias.Spread(temp_c=125.0, rppd_sheet_ohm=286.0, rppd_tc1=170e-6, rppd_tc2=0.4e-6,
                                 rppd_end_tc1=-950e-6, cmim_area_f_per_um2=pytest.approx(1.65e-15, rel=1e-12))


def fake_kit(tmp_path, monkeypatch, res_text):
    models = tmp_path / corners.KIT / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    real = corners.kit_root() / "libs.tech" / "ngspice" / "models"
    for name in ("cornerCAP.lib", "resistors_mod.lib"):
        shutil.copy(real / name, models / name)
    (models / "cornerRES.lib").write_text(res_text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_kit_without_the_corner_fails(tmp_path, monkeypatch, locked):
    fake_kit(tmp_path, monkeypatch, ".LIB res_typ\n.param rsh_rppd = 260.0\n.ENDL res_typ\n")
    with pytest.raises(BiasError, match="cornerRES.lib has no section res_wcs"):
        bias.corner_spread(corners.pick(locked, ["ss_hot"])[0])


def test_kit_with_a_garbled_sheet_fails(tmp_path, monkeypatch, locked):
    fake_kit(tmp_path, monkeypatch, ".LIB res_typ\n.param rsh_rppd = two hundred\n.ENDL res_typ\n")
    with pytest.raises(BiasError, match="res_typ gives no rsh_rppd"):
        bias.corner_spread(corners.pick(locked, ["tt"])[0])


def test_missing_kit_fails(tmp_path, monkeypatch, locked):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(corners.CornerError, match="no kit at"):
        bias.corner_spread(locked[0])


# SIZED FROM THE FIXTURE
def test_generator_from_the_fixture(generator):
    assert generator.ratio == 6
    assert (generator.replica_um, generator.fingers) == (200.0, 40)
    assert generator.points["tt"].bias_v == pytest.approx(0.45, abs=1e-4)
    assert bias.limit_failures(generator) == []


def test_the_greatest_ratio_that_settles_is_chosen(curves, locked, trap, kit, generator):
    slowest = max(point.gate_tau_s for point in generator.points.values())
    assert slowest <= 5e-9
    # with a limit no replica meets, every try is listed: the next smaller replica, 1/8, misses 5 ns at the gate
    with pytest.raises(BiasError, match=r"N = 8: 5\.1\d ns at ss_hot; N = 6: 4\.0\d ns at ss_hot"):
        bias.size_generator(curves, locked, dict(SPEC, **{"passive.bias_tau_max_s": 1e-9}), 0.45, 1200.0, 5.0,
                            0.13, trap, kit)


def test_no_nominal_device_data_fails(curves, locked, trap, kit):
    with pytest.raises(BiasError, match="the nominal corner nokit_typ has no device data"):
        bias.size_generator(curves, locked, dict(SPEC, **{"operation.nominal_corner": "nokit_typ"}), 0.45, 1200.0,
                            5.0, 0.13, trap, kit)


# LIMITS, JUST PAST EACH
def with_point(generator, name, **values):
    points = dict(generator.points)
    points[name] = dataclasses.replace(points[name], **values)
    return dataclasses.replace(generator, points=points)


@pytest.mark.parametrize("field, value, message", [
    ("vbias_tau_s", 5.001e-9, "vbias time constant 5.001 ns at ss_hot over 5 ns"),
    ("feed_tau_s", 5.001e-9, "feed time constant 5.001 ns at ss_hot over 5 ns"),
    ("gate_tau_s", 5.001e-9, "gate time constant 5.001 ns at ss_hot over 5 ns"),
])
def test_time_constant_just_over_the_limit_fails(generator, field, value, message):
    assert bias.limit_failures(with_point(generator, "ss_hot", **{field: value})) == [message]
    assert bias.limit_failures(with_point(generator, "ss_hot", **{field: 4.999e-9})) == []


def test_nominal_current_just_over_the_limit_fails(generator):
    assert bias.limit_failures(with_point(generator, "tt", current_a=1.0001e-3)) == [
        "bias current 1000.1 uA at tt over 1000 uA"]
    assert bias.limit_failures(with_point(generator, "tt", current_a=0.9999e-3)) == []


def test_isolation_just_short_fails(generator):
    assert bias.limit_failures(dataclasses.replace(generator, isolation=1 / 19.99)) == [
        "vbias takes 1/19.99 of the trap node's RF, more than 1/20"]
    assert bias.limit_failures(dataclasses.replace(generator, isolation=1 / 20.01)) == []


def test_feed_loading_just_short_fails(generator):
    assert bias.limit_failures(dataclasses.replace(generator, feed_loading=19.99)) == [
        "bias.feed is 19.99 times the trap capacitor's reactance, less than 20"]
    assert bias.limit_failures(dataclasses.replace(generator, feed_loading=20.01)) == []


# WORST CORNER
@pytest.mark.parametrize("values", [{"tt": 1.0, "ss_hot": 2.0}, {"ss_hot": 2.0, "tt": 1.0}])
def test_worst_in_both_orders(values):
    assert bias.worst(values) == "ss_hot"
    assert bias.worst(values, min) == "tt"


def test_worst_of_equal_values_is_the_first():
    assert bias.worst({"tt": 1.0, "ss_hot": 1.0}) == "tt"
    assert bias.worst({"ss_hot": 1.0, "tt": 1.0}) == "ss_hot"


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(BiasError, match="no corners"):
        bias.worst({})
    with pytest.raises(BiasError, match="corner tt: nan is not a finite number"):
        bias.worst({"ss_hot": 1.0, "tt": float("nan")})


@pytest.mark.parametrize("tt, ss_hot, named", [(5.2e-9, 5.4e-9, "5.400 ns at ss_hot"),
                                               (5.4e-9, 5.2e-9, "5.400 ns at tt")])
def test_limit_names_the_slower_corner_in_both_orders(generator, tt, ss_hot, named):
    changed = with_point(with_point(generator, "tt", vbias_tau_s=tt), "ss_hot", vbias_tau_s=ss_hot)
    assert bias.limit_failures(changed) == [f"vbias time constant {named} over 5 ns"]


@pytest.mark.parametrize("order", [("ss_cold", "ff_hot", "tt"), ("ff_hot", "tt", "ss_cold")])
def test_tracking_in_both_orders(order):
    thresholds = {"ss_cold": 0.613, "tt": 0.516, "ff_hot": 0.383}
    biases = {"ss_cold": 0.525, "tt": 0.45, "ff_hot": 0.354}
    slope, high, low = bias.tracking_slope({name: thresholds[name] for name in order},
                                           {name: biases[name] for name in order})
    # 171 mV over 230 mV
    assert slope == pytest.approx(0.171 / 0.230, rel=1e-9, abs=0)
    assert (high, low) == ("ss_cold", "ff_hot")


def test_tracking_of_one_threshold_fails():
    with pytest.raises(BiasError, match="the threshold is the same at every corner"):
        bias.tracking_slope({"tt": 0.5, "ss_hot": 0.5}, {"tt": 0.45, "ss_hot": 0.44})


# MISSING OR GARBLED INPUT
def device_copy(tmp_path, change):
    folder = tmp_path / "devices"
    shutil.copytree(DEVICES, folder)
    path = folder / "tt.json"
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))
    return folder


def test_missing_device_folder_fails(tmp_path, locked):
    with pytest.raises(BiasError, match="no device data folder"):
        bias.load_curves(tmp_path / "none", locked, 0.13, 5.0)


@pytest.mark.parametrize("change, message", [
    (lambda record: record.pop("diode_vgs_v"), "has no key diode_vgs_v"),
    (lambda record: record.update(diode_id_a_per_um="3.2u"), "diode_id_a_per_um must be a list of numbers"),
    (lambda record: record["diode_id_a_per_um"].pop(), "differ in count"),
    (lambda record: record["diode_vgs_v"].reverse(), "voltages must rise"),
    (lambda record: record["diode_id_a_per_um"].__setitem__(40, -1e-6), "current must be positive"),
    (lambda record: record["corner"].update(name="ss_hot"), "corner.name is 'ss_hot', the locked corner has 'tt'"),
    (lambda record: record["unit"].update(finger_w_um=2.5), "unit.finger_w_um is 2.5, the lower device has 5"),
])
def test_garbled_device_file_fails(tmp_path, locked, change, message):
    with pytest.raises(BiasError, match=message):
        bias.load_curves(device_copy(tmp_path, change), locked, 0.13, 5.0)


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(BiasError, match="can't read"):
        bias.read_design(tmp_path / "none.toml")


@pytest.mark.parametrize("old, new, message", [
    ("w_um = 1200.0", "w_um = 0.0", "has no positive pa_core.lower.w_um"),
    ("[pa_core]\nl_um = 0.13", "[pa_core]", "has no positive pa_core.l_um"),
    ("m = 2", "m = 2.0", "trap.cap.m must be a whole number"),
    ("c_pf = 11.91", "c_pf = '11.91'", "has no positive trap.cap.c_pf"),
    ("[trap.cap]", "[trap.cap", "is not valid TOML"),
])
def test_garbled_design_file_fails(tmp_path, old, new, message):
    text = DESIGN.read_text()
    assert old in text
    path = tmp_path / "design.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(BiasError, match=message):
        bias.read_design(path)


def test_design_without_a_trap_is_read_for_the_lower_device_alone():
    lower, trap = bias.read_design(CASES / "pa_core_1200.toml", trap=False)
    assert (lower, trap) == ((1200.0, 5.0, 0.13), None)
    with pytest.raises(BiasError, match="has no positive trap.cap.w_um"):
        bias.read_design(CASES / "pa_core_1200.toml")


def test_trap_capacitor_that_disagrees_with_its_plates_fails(kit):
    plates = bias.Capacitor(62.965, 62.965, 2, 12.5e-12)
    with pytest.raises(BiasError, match="gives c_pf = 12.5, its plates make 11.91 pF"):
        bias.trap_capacitor(plates, None, kit)
    with pytest.raises(BiasError, match="no trap capacitor"):
        bias.trap_capacitor(None, None, kit)
    assert bias.trap_capacitor(None, 11.6, kit).drawn_f == pytest.approx(11.6e-12, rel=1e-3, abs=0)


# SETTLING TIME
@pytest.mark.parametrize("initial, final", [(0.44, 0.45), (0.45, 0.44)])
def test_settling_time_of_a_made_up_step(initial, final):
    time = np.arange(0, 20001) * 1e-12
    start, tau = 1e-9, 2e-9
    wave = initial + (final - initial) * np.where(time < start, 0.0, 1 - np.exp(-(time - start) / tau))
    assert bias.settling_time_s(time, wave, start, initial, final) == pytest.approx(tau, rel=1e-4, abs=0)


def test_settling_time_of_a_garbled_record_fails():
    time = np.linspace(0, 10e-9, 101)
    wave = np.full_like(time, 0.44)
    with pytest.raises(BiasError, match="never covers 63.2 %"):
        bias.settling_time_s(time, wave, 1e-9, 0.44, 0.45)
    with pytest.raises(BiasError, match="time must rise"):
        bias.settling_time_s(time[::-1], wave, 1e-9, 0.44, 0.45)
    with pytest.raises(BiasError, match="matching time and voltage"):
        bias.settling_time_s(time, wave[:-1], 1e-9, 0.44, 0.45)
    with pytest.raises(BiasError, match="does not step"):
        bias.settling_time_s(time, wave, 1e-9, 0.44, 0.44)


# BENCH AGAINST THE PREDICTION
@pytest.fixture(scope="module")
def benched(generator, locked, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias")
    return bias.simulate_all(generator, corners.pick(locked, ["tt", "ss_hot"]), folder, workers=2), folder


@pytest.mark.parametrize("name", ["tt", "ss_hot"])
def test_bench_follows_the_prediction(generator, benched, name):
    simulated, _ = benched
    point, result = generator.points[name], simulated[name]
    # found 0.01 mV apart, and 63 % times within 1.2 % of the Elmore delays
    assert abs(result.bias_v - point.bias_v) < 0.002
    assert result.current_a == pytest.approx(point.current_a, rel=0.01, abs=0)
    assert result.vbias_settle_s == pytest.approx(point.vbias_tau_s, rel=0.03, abs=0)
    assert result.gate_settle_s == pytest.approx(point.gate_tau_s, rel=0.03, abs=0)


def test_bench_deck_is_left_for_inspection(benched):
    _, folder = benched
    deck = (folder / "tt" / "bench.cir").read_text()
    assert deck.startswith("lower gate bias generator at tt: replica 1/6")
    assert "xreplica vbias vbias 0 0 sg13_lv_nmos w=200.0u l=0.13u ng=40" in deck
    assert "set num_threads=1" in deck


def simulated_copy(generator, **changes):
    results = {name: bias.Simulated(name, point.bias_v, point.current_a, point.vbias_tau_s, point.gate_tau_s)
               for name, point in generator.points.items()}
    for name, values in changes.items():
        results[name] = dataclasses.replace(results[name], **values)
    return results


def test_bench_just_past_its_tolerances_fails(generator):
    assert bias.bench_failures(generator, simulated_copy(generator)) == []
    point = generator.points["ss_cold"]
    near = simulated_copy(generator, ss_cold={"bias_v": point.bias_v + 0.0049,
                                              "vbias_settle_s": point.vbias_tau_s * 1.049})
    assert bias.bench_failures(generator, near) == []
    far = simulated_copy(generator, ss_cold={"bias_v": point.bias_v + 0.0051,
                                             "vbias_settle_s": point.vbias_tau_s * 1.051})
    failures = bias.bench_failures(generator, far)
    assert len(failures) == 2
    assert failures[0].startswith("corner ss_cold: simulated vbias")
    assert failures[1].startswith("corner ss_cold: vbias settles in")


def test_bench_over_the_time_constant_fails(generator):
    point = generator.points["ss_hot"]
    slow = dataclasses.replace(generator, points={**generator.points, "ss_hot": dataclasses.replace(
        point, vbias_tau_s=5.05e-9, gate_tau_s=5.05e-9 + point.feed_tau_s)})
    results = simulated_copy(slow, ss_hot={"vbias_settle_s": 5.01e-9})
    assert bias.bench_failures(slow, results) == ["corner ss_hot: vbias settles in 5.010 ns, over 5 ns"]


def test_corner_missing_from_the_bench_fails(generator):
    results = simulated_copy(generator)
    del results["ff_hot"]
    assert bias.bench_failures(generator, results) == ["corner ff_hot was not simulated"]


def test_deck_template_missing_a_value_fails(locked):
    with pytest.raises(BiasError, match="deck template replica.cir.j2: 'generator' is undefined"):
        bias.render("replica.cir.j2", corner=locked[0])


# COMMAND LINE
def test_command_sizes_and_checks_every_corner(tmp_path, capsys):
    code = cli.main(["bias", "--devices", str(DEVICES), "--design", str(DESIGN), "--build-dir", str(tmp_path)])
    out = capsys.readouterr().out
    assert code == 0, out
    assert "replica 1/6 of the 1200 um lower device: 40 fingers of 5 um" in out
    assert "| corner | vdd (V) | Vth (V) | vbias predicted (V) | vbias simulated (V) |" in out
    record = json.loads((tmp_path / "bias.json").read_text())
    assert record["made_by"].startswith("phoutphase bias ")
    assert [row["corner"] for row in record["corners"]] == [corner.name for corner in corners.load()]
    assert record["failures"] == []
    assert record["design"]["bias.replica"] == {"w_um": 200.0, "finger_w_um": 5.0, "nf": 40}
    assert (record["tracking"]["from"], record["tracking"]["to"]) == ("ff_hot", "ss_cold")
    assert record["tracking"]["simulated"] == pytest.approx(record["tracking"]["predicted"], abs=0.01)


def test_command_without_device_data_fails(tmp_path, capsys):
    code = cli.main(["bias", "--devices", str(tmp_path / "none"), "--design", str(DESIGN),
                     "--build-dir", str(tmp_path)])
    assert code == 1
    assert "no device data folder" in capsys.readouterr().err
    assert not (tmp_path / "bias.json").exists()


def test_command_refuses_too_many_workers(tmp_path, capsys):
    code = cli.main(["bias", "--workers", "3", "--build-dir", str(tmp_path)])
    assert code == 2
    assert "--workers must lie between 1 and 2, not 3" in capsys.readouterr().err


@pytest.mark.parametrize("arguments, message", [
    (["--target=-0.45"], "voltage '-0.45' must be positive"),
    (["--target", "low"], "'low' is not a voltage"),
    (["--trap-pf", "0"], "capacitance '0' must be positive"),
])
def test_command_refuses_bad_values(arguments, message, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["bias", *arguments])
    assert stop.value.code == 2
    assert message in capsys.readouterr().err
