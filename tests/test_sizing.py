import json
import math
import shutil
import tomllib
from pathlib import Path

import pytest

from phoutphase import branch, cli, corners, design, design_file, inputs, networks, simulate, sizing
from phoutphase.inputs import SizingError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DEVICES = CASES / "devices"
SPEC = "spec/pa10g.toml"
OMEGA = 2 * math.pi * 10e9


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture(scope="module")
def kit():
    return inputs.kit_passives()


def sized(spec_path=SPEC, devices_path=DEVICES):
    return sizing.build(spec_path, devices_path)


def edited_spec(tmp_path, old, new, source=SPEC):
    text = (ROOT / source).read_text()
    assert old in text
    path = tmp_path / "spec.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def device_copy(tmp_path, change=None):
    folder = tmp_path / "devices"
    shutil.copytree(DEVICES, folder)
    for name, edit in (change or {}).items():
        path = folder / f"{name}.json"
        data = json.loads(path.read_text())
        edit(data)
        path.write_text(json.dumps(data))
    return folder


# KIT PASSIVES
def test_kit_values(kit):
    assert kit.cmim_area_f_per_um2 * 1e15 == pytest.approx(1.5, rel=1e-9)
    assert kit.cmim_perimeter_f_per_um * 1e18 == pytest.approx(40.0, rel=1e-9)
    assert kit.cmim_min_um == pytest.approx(1.14, rel=1e-9)
    assert kit.cmim_max_f * 1e12 == pytest.approx(8.0, rel=1e-9)
    assert kit.rppd_sheet_ohm == pytest.approx(260.0, rel=1e-9)
    assert kit.rppd_end_ohm_um == pytest.approx(35.0, rel=1e-9)
    assert kit.rppd_width_offset_um == pytest.approx(0.012, rel=1e-9)


def test_kit_without_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(corners.CornerError, match="PDK_ROOT is not set"):
        inputs.kit_passives()


def fake_kit(tmp_path, cap_text):
    models = tmp_path / "ihp-sg13g2" / inputs.MODELS
    models.mkdir(parents=True)
    (models / "cornerCAP.lib").write_text(cap_text)
    return tmp_path


def test_kit_without_models_fails(tmp_path, monkeypatch):
    root = tmp_path / "ihp-sg13g2"
    root.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SizingError, match=r"can't read .*cornerCAP\.lib"):
        inputs.kit_passives()


@pytest.mark.parametrize("text, message", [
    (".LIB cap_bcs\n.param cap_carea = 1.35E-15\n.ENDL cap_bcs\n", "has no block"),
    (".LIB cap_typ\n.param cap_cpara = 1.0\n.ENDL cap_typ\n", "gives no cap_carea"),
])
def test_garbled_kit_model_fails(tmp_path, monkeypatch, text, message):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, text)))
    with pytest.raises(SizingError, match=message):
        inputs.kit_passives()


def test_cmim_by_hand(kit):
    # 20 um square: 1.5 fF/um2 x 400 um2 + 0.04 fF/um x 80 um
    assert inputs.cmim_capacitance_f(20.0, 20.0, kit) * 1e15 == pytest.approx(603.2, rel=1e-9)
    side, count, drawn = inputs.cmim_size(603.2e-15, kit)
    assert (side, count) == (20.0, 1)
    assert drawn * 1e15 == pytest.approx(603.2, rel=1e-9)


@pytest.mark.parametrize("capacitance, count", [(7.99e-12, 1), (8.0e-12, 1), (8.01e-12, 2), (16.01e-12, 3)])
def test_cmim_splits_above_the_pcell_limit(kit, capacitance, count):
    side, found, drawn = inputs.cmim_size(capacitance, kit)
    assert found == count
    assert drawn == pytest.approx(capacitance, rel=2e-4, abs=0)


def test_cmim_below_the_least_side_stops(kit):
    with pytest.raises(SizingError, match="below the kit's 1.14 um"):
        inputs.cmim_size(1e-15, kit)


def test_rppd_by_hand(kit):
    # 260 x 2.5 / (1 + 0.012) + 2 x 35 / 1
    assert inputs.rppd_resistance_ohm(1.0, 2.5, kit) == pytest.approx(712.292, rel=1e-5, abs=0)
    length, drawn = inputs.rppd_size(712.292, 1.0, kit)
    assert length == 2.5
    assert drawn == pytest.approx(712.292, rel=1e-5, abs=0)


def test_rppd_shorter_than_the_kit_allows_stops(kit):
    # 0.5 um long is about 198 ohm at 1 um wide
    assert inputs.rppd_size(200.0, 1.0, kit)[0] >= 0.5
    with pytest.raises(SizingError, match="below the kit's 0.5 um"):
        inputs.rppd_size(190.0, 1.0, kit)


def test_passives_against_ngspice(tmp_path, kit):
    result = sized()
    cap = result.networks.upper_cap
    bypass = result.networks.bypass
    deck = "\n".join([
        "sized passives against the kit models",
        ".lib cornerRES.lib res_typ",
        ".lib cornerCAP.lib cap_typ",
        "v1 a 0 dc 1",
        f"xr1 a 0 0 rppd w={result.spec['passive.bias_width_um']:g}u l={result.networks.upper_res.l_um:g}u b=0 m=1",
        "v2 c 0 dc 0 ac 1",
        f"xc1 c 0 cap_cmim w={bypass.side_um:g}u l={bypass.side_um:g}u m={bypass.count}",
        "v3 d 0 dc 0 ac 1",
        f"xc2 d 0 cap_cmim w={cap.side_um:g}u l={cap.side_um:g}u m={cap.count}",
        ".control",
        "set num_threads=1",
        "op",
        "let resistance = -1/i(v1)",
        'echo "$&resistance" > resistance.txt',
        "ac lin 1 1e9 1e9",
        "let bypass = -imag(i(v2))/(2*pi*1e9)",
        "let upper = -imag(i(v3))/(2*pi*1e9)",
        'echo "$&bypass $&upper" > capacitance.txt',
        ".endc",
        ".end",
    ]) + "\n"
    files = simulate.run(deck, tmp_path, ["resistance.txt", "capacitance.txt"],
                         files={".spiceinit": corners.spiceinit()})
    resistance = float(files["resistance.txt"].read_text().split()[0])
    bypass_f, upper = (float(value) for value in files["capacitance.txt"].read_text().split())
    # found within 0.02 % for the resistor and 0.001 % for the capacitors
    assert resistance == pytest.approx(result.networks.upper_res.drawn_ohm, rel=0.002, abs=0)
    assert bypass_f == pytest.approx(bypass.drawn_f, rel=0.002, abs=0)
    assert upper == pytest.approx(cap.drawn_f, rel=0.002, abs=0)


def test_upper_bias_follows_the_threshold():
    upper = sized().networks.upper_bias
    # lower threshold and higher temperature both lower the stack
    assert upper["ff_hot"] < upper["ff_cold"]
    assert upper["ss_hot"] < upper["ss_cold"]
    assert upper["tt"] == pytest.approx(1.1, abs=2e-3)


def test_networks_of_the_design():
    parts = sized().networks
    assert parts.input_ohm.real == pytest.approx(50.0, abs=0.5)
    assert abs(parts.input_ohm.imag) < 1.0
    assert parts.trap_res.drawn_ohm == pytest.approx(math.sqrt(0.5478e-9 / 7.398e-12) / 3.0, rel=2e-3)
    # the trap resonates on the Lu-Cu resonance and is the inductive shunt arm at f0
    assert 1 / (2 * math.pi * math.sqrt(parts.trap_h * parts.trap_f)) == pytest.approx(2.5e9, rel=1e-9)
    assert networks.trap_impedance_ohm(OMEGA, parts.trap_h, parts.trap_res.drawn_ohm, 10.0, 2.5e9).imag > 0
    assert parts.supply_resonance_hz < 1.25e9


# DESIGN POINT
def test_committed_design_is_generated():
    result = sized()
    assert design_file.render(result, SPEC) == (ROOT / "design" / "pa_cell.toml").read_text()


def test_drain_capacitance_takes_the_large_signal_ratio(tmp_path):
    # tt: (0.187966 + 0.411002) fF/um x 1200 um x 0.928 = 0.66702 pF
    assert sized().networks.drain_f * 1e12 == pytest.approx(0.599 * 1.2 * 0.928, rel=2e-3)
    small = sized(edited_spec(tmp_path, "drain_capacitance_ratio = 0.928", "drain_capacitance_ratio = 1.0"))
    assert small.networks.drain_f == pytest.approx(sized().networks.drain_f / 0.928, rel=1e-9)
    assert small.networks.tank_lead_h < sized().networks.tank_lead_h


@pytest.mark.parametrize("value", ["0.0", "-0.9", '"large"'])
def test_garbled_drain_capacitance_ratio_stops(tmp_path, value):
    with pytest.raises(SizingError, match="point.drain_capacitance_ratio must be"):
        sized(edited_spec(tmp_path, "drain_capacitance_ratio = 0.928", f"drain_capacitance_ratio = {value}"))


def test_design_point_lands_near_the_branch_study():
    result = sized()
    assert result.path.fingers == 240
    assert result.path.xc_ohm == pytest.approx(70.0, rel=1e-9)
    parts = result.networks
    # C2 follows the share of 0.49 that the rating through the spiral model took, where the study had 0.6 pF
    for value, study, tolerance in ((parts.combiner_h, 1.114e-9, 0.01), (parts.combiner_f, 0.227e-12, 0.01),
                                    (parts.tank_lag_h, 0.283e-9, 0.01), (parts.tank_lead_h, 0.577e-9, 0.01),
                                    (parts.unilateral_h, 0.574e-9, 0.1), (parts.unilateral_f, 6e-12, 0.3),
                                    (parts.upper_cap.drawn_f, 0.513e-12, 0.01), (parts.block_f, 20e-12, 0.3)):
        assert value == pytest.approx(study, rel=tolerance, abs=0)


def test_generated_design_loads_and_renders():
    data = tomllib.loads(design_file.render(sized(), SPEC))
    design.check(data)
    assert design.get(data, "pa_core.lower.w_um") == 1200.0
    assert design.get(data, "pa_core.upper.nf") == 240


def test_rated_drive_reaches_the_design(tmp_path):
    spec = edited_spec(tmp_path, "rated_drive_dbm = ", "rated_drive_dbm = 2.5 #")
    data = tomllib.loads(design_file.render(sized(spec), str(spec)))
    assert data["drive"]["rated_dbm"] == 2.5
    bare = edited_spec(tmp_path, "rated_drive_dbm = ", "# rated_drive_dbm = ")
    assert "rated_dbm" not in tomllib.loads(design_file.render(sized(bare), str(bare)))["drive"]


# BRANCH-STUDY POINT
POINT = "benches/branch/points/sized.toml"


def test_committed_point_is_generated():
    assert design_file.render_point(sized(), SPEC, POINT) == (ROOT / POINT).read_text()


def test_point_carries_the_sized_values(tmp_path):
    result = sized()
    path = tmp_path / "sized.toml"
    path.write_text(design_file.render_point(result))
    point = branch.load_point(path)
    assert (point.device.w_um, point.device.ng) == (1200.0, 240)
    # the tanks without the bypass: Ld less 1/(omega^2 Cb)
    parts = result.networks
    assert point.tank["lead"] == pytest.approx(parts.tank_lead_h, rel=1e-3)
    assert point.tank["lag"] == pytest.approx(parts.tank_lag_h, rel=1e-3)
    assert point.tank["lead"] > point.tank["lag"]
    assert point.unilateral.l_h == pytest.approx(parts.unilateral_h, rel=1e-3)
    assert point.unilateral.c_f == pytest.approx(parts.unilateral_cap.drawn_f, rel=1e-3)
    assert point.combiner.lc_h == pytest.approx(1.114e-9, rel=1e-3)
    assert point.combiner.cc_f == pytest.approx(0.2274e-12, rel=1e-3)
    assert point.bias.gate_upper_f == pytest.approx(parts.upper_cap.drawn_f, rel=1e-3)
    assert point.bias.gate_upper_ohm == pytest.approx(parts.upper_res.drawn_ohm, rel=1e-3)
    assert point.drive.mode == "source"
    assert point.drive.feed_ohm == pytest.approx(result.generator.feed.drawn_ohm, rel=1e-3)
    # the match is the sized trap and series arm, and Ct is the block of the bench's shunt arm
    assert point.drive.block_f == pytest.approx(parts.trap_cap.drawn_f, rel=1e-3)
    assert point.drive.trap_ohm == pytest.approx(parts.trap_res.drawn_ohm, rel=1e-3)
    assert point.drive.stabiliser_ohm == pytest.approx(parts.stabiliser_res.drawn_ohm, rel=1e-3)
    assert point.match("lead").shunt_h == pytest.approx(parts.trap_h, rel=1e-3)
    assert point.match("lag").series_f == pytest.approx(parts.input_cap.drawn_f, rel=1e-3)
    # every locked corner takes the generator's own bias
    assert point.bias.lower_v("ss_cold") == pytest.approx(result.generator.points["ss_cold"].bias_v, abs=1e-4)
    assert point.bias.lower_v("ff_hot") < point.bias.lower_v("tt") < point.bias.lower_v("ss_cold")
    assert point.bias.stack == (pytest.approx(parts.upper_top.drawn_ohm, rel=1e-3),
                                parts.upper_stack_fingers * 5.0, parts.upper_stack_fingers)


def test_point_takes_the_rated_drive_where_the_spec_gives_it(tmp_path):
    spec = edited_spec(tmp_path, "rated_drive_dbm = ", "rated_drive_dbm = 2.5 #")
    path = tmp_path / "rated.toml"
    path.write_text(design_file.render_point(sized(spec), str(spec)))
    assert branch.load_point(path).drive.level == 2.5

    bare = sized(edited_spec(tmp_path, "rated_drive_dbm = ", "# rated_drive_dbm = "))
    path.write_text(design_file.render_point(bare))
    assert branch.load_point(path).drive.level == pytest.approx(bare.path.available_dbm, abs=0.005)


# OTHER FREQUENCY
def scaled_devices(tmp_path, factor, frequency):
    def scale(data):
        for key in ("cgs_f_per_um", "cgd_f_per_um", "cds_f_per_um", "cgd_op_f_per_um"):
            data[key] *= factor
        data["frequency_hz"] = frequency
    return device_copy(tmp_path, {name: scale for name in ("tt", "ss_hot", "ss_hot_cap_low", "ss_cold",
                                                            "ff_cold", "ff_hot")})


def test_other_frequency_sizes():
    result = sized("tests/cases/pa5g8.toml")
    nominal = sized()
    ratio = 10 / 5.8
    assert result.path.fingers == nominal.path.fingers
    for name in ("combiner_h", "combiner_f", "block_f"):
        moved, fixed = getattr(result.networks, name), getattr(nominal.networks, name)
        assert moved == pytest.approx(fixed * ratio, rel=1e-9, abs=0), name


def grid_tolerance(first, second):
    """Relative spread that rounding both plates to the grid allows."""
    return 2 * design.GRID_UM / min(first.side_um, second.side_um)


def test_every_element_scales_as_one_over_f(tmp_path):
    # Device capacitances scaled with 1/f keep every reactance, so every L and C must scale as 1/f
    ratio = 10 / 5.8
    nominal = sized()
    moved = sized("tests/cases/pa5g8.toml", scaled_devices(tmp_path, ratio, 5.8e9))
    assert moved.path.width_um == nominal.path.width_um
    for name in ("tank_lead_h", "tank_lag_h", "unilateral_h", "combiner_h", "unilateral_f", "combiner_f", "block_f",
                 "upper_f"):
        first, second = getattr(nominal.networks, name), getattr(moved.networks, name)
        assert second == pytest.approx(first * ratio, rel=1e-4, abs=0), name
    # The match takes Lt's spiral Q, which does not scale with f, so Lt moves by a few per cent more and the
    # series arm by more. At one Q the match scales exactly.
    for name in ("trap_h", "trap_f"):
        first, second = getattr(nominal.networks, name), getattr(moved.networks, name)
        assert second == pytest.approx(first * ratio, rel=0.05, abs=0), name
    gate = nominal.networks.gate_ohm
    at_10 = networks.input_match(OMEGA, gate, 2.87, 1.79, 10.0, 2.5e9, 50.0)
    at_5g8 = networks.input_match(OMEGA / ratio, gate, 2.87, 1.79, 10.0, 2.5e9 / ratio, 50.0)
    assert at_5g8 == pytest.approx(tuple(value * ratio for value in at_10), rel=1e-6)
    for name in ("upper_cap", "bypass", "unilateral_cap", "combiner_cap", "block_cap"):
        first, second = getattr(nominal.networks, name), getattr(moved.networks, name)
        assert second.drawn_f == pytest.approx(first.drawn_f * ratio, rel=grid_tolerance(first, second), abs=0), name
    assert moved.networks.upper_res.drawn_ohm == pytest.approx(nominal.networks.upper_res.drawn_ohm, rel=0.002,
                                                          abs=0)
    assert moved.path.gate_v == pytest.approx(nominal.path.gate_v, rel=1e-9)
    # the drive's loss is Lt's, whose spiral does not scale: its Q enters as 1/Q
    def lossless_dbm(result):
        return result.path.available_dbm + 10 * math.log10(result.spirals["trap"].q_f0)
    assert lossless_dbm(moved) == pytest.approx(lossless_dbm(nominal), abs=1e-6)


# LIMITS
def test_psat_just_out_of_reach(tmp_path):
    path = sized().path
    assert path.worst == "ss_cold"
    reached = 10 * math.log10(path.corners["ss_cold"].psat_w / 1e-3)
    assert all(item.psat_w > path.corners["ss_cold"].psat_w for name, item in path.corners.items() if name != "ss_cold")
    margin = reached - 8.0
    passing = edited_spec(tmp_path, "psat_db = 1.0", f"psat_db = {margin - 0.005:.4f}")
    assert sized(passing).path.worst == "ss_cold"
    failing = edited_spec(tmp_path, "psat_db = 1.0", f"psat_db = {margin + 0.005:.4f}")
    with pytest.raises(SizingError, match=rf"Psat at ss_cold reaches {reached:.2f} dBm with 0\.540 V on the lower "
                                          rf"gate after the loss of Lc at its Q of 10\.47"):
        sized(failing)


@pytest.mark.parametrize("rated, passes", [(0.6, True), (0.5, False)])
def test_rated_drive_just_too_low_for_psat(tmp_path, rated, passes):
    # below about 0.55 dBm the drive, not the knee, sets the swing at ss_hot, and Psat falls under 9 dBm
    spec = edited_spec(tmp_path, "rated_drive_dbm = 4.24", f"rated_drive_dbm = {rated}")
    if passes:
        result = sized(spec)
        assert result.path.corners["ss_hot"].limit == "drive"
        assert 10 * math.log10(result.path.corners["ss_hot"].psat_w / 1e-3) >= 9.0
    else:
        with pytest.raises(SizingError, match="Psat at ss_hot reaches 8.92 dBm with 0.351 V on the lower gate"):
            sized(spec)


def test_upper_gate_bias_off_the_diode_curve_stops(tmp_path):
    # 0.2 V over two diodes is 0.1 V each, below the characterised curve
    with pytest.raises(SizingError, match="upper gate bias: 0.1 V lies outside the diode curve"):
        sized(edited_spec(tmp_path, "upper_gate_v = 1.1", "upper_gate_v = 0.2"))


def test_stress_just_past_the_margin(tmp_path):
    stress = max(item.stress_v for item in sized().path.corners.values())
    passing = edited_spec(tmp_path, "stress_v = 0.0 ", f"stress_v = {1.6 - stress - 0.001:.4f}")
    assert sized(passing)
    failing = edited_spec(tmp_path, "stress_v = 0.0 ", f"stress_v = {1.6 - stress + 0.001:.4f}")
    with pytest.raises(SizingError, match=rf"takes {stress:.3f} V at ff_(cold|hot)"):
        sized(failing)


@pytest.mark.parametrize("row, bound, passes", [("de_6db", 39.3, True), ("de_6db", 39.4, False),
                                                ("de_peak", 78.5, True), ("de_peak", 78.6, False)])
def test_efficiency_row_just_out_of_reach(tmp_path, row, bound, passes):
    # Tanks cancelling the susceptance at 90 deg: (pi/4) sin(theta), 39.36 % at 6 dB back-off and 78.54 % at best
    text = (ROOT / "signoff" / "pa_cell.limits.toml").read_text()
    old = {"de_6db": "min = 18\n", "de_peak": "min = 25\n"}[row]
    assert text.count(old) == 1
    limits = tmp_path / "limits.toml"
    limits.write_text(text.replace(old, f"min = {bound}\n"))
    spec = edited_spec(tmp_path, 'limits = "signoff/pa_cell.limits.toml"', f'limits = "{limits}"')
    if passes:
        assert sized(spec)
    else:
        with pytest.raises(SizingError, match=f"at 90 deg gives at best .* for row {row}"):
            sized(spec)


def test_knee_at_the_lowest_supply_stops(tmp_path):
    with pytest.raises(SizingError, match=r"leaves no swing below the lowest vdd \(1\.08 V\)"):
        sized(edited_spec(tmp_path, "knee_v = 0.065", "knee_v = 1.08"))
    assert sized(edited_spec(tmp_path, "knee_v = 0.065", "knee_v = 0.07")).path.fingers == 222


def test_spirals_within_the_greatest_outer_size(tmp_path):
    result = sized()
    assert max(item.outer_um for item in result.spirals.values()) <= 150.0
    # Lc's best spiral is 149.57 um across, so a 149.5 um limit takes a smaller one of lower Q
    tighter = sized(edited_spec(tmp_path, "spiral_outer_max_um = 150.0", "spiral_outer_max_um = 149.5"))
    assert tighter.spirals["combiner.lead"].outer_um <= 149.5
    assert tighter.spirals["combiner.lead"].q_f0 < result.spirals["combiner.lead"].q_f0
    with pytest.raises(SizingError, match="spiral of 1.114 nH"):
        sized(edited_spec(tmp_path, "spiral_outer_max_um = 150.0", "spiral_outer_max_um = 60.0"))


def test_spiral_ld_is_the_leading_drain_spiral():
    data = tomllib.loads(design_file.render(sized(), SPEC))
    for key in ("width_um", "space_um", "diameter_um", "turns"):
        assert data["spiral_ld"][key] == data["tank"]["lead"][key]
    assert data["tank"]["lead"]["q_factor"] == pytest.approx(sized().spirals["tank.lead"].q_f0, rel=1e-3)


def test_area_just_past_the_row(tmp_path):
    area = sized().area.total_um2
    text = (ROOT / "signoff" / "pa_cell.limits.toml").read_text()
    assert text.count("max = 800000\n") == 1
    for bound, passes in ((area + 1, True), (area - 1, False)):
        limits = tmp_path / f"limits_{passes}.toml"
        limits.write_text(text.replace("max = 800000\n", f"max = {bound:.0f}\n"))
        spec = edited_spec(tmp_path, 'limits = "signoff/pa_cell.limits.toml"', f'limits = "{limits}"')
        if passes:
            assert sized(spec).area.total_um2 == pytest.approx(area, rel=1e-9)
        else:
            with pytest.raises(SizingError, match="estimated area is .* above row area"):
                sized(spec)


# WORST CORNERS, BOTH ORDERS
@pytest.mark.parametrize("first, second", [("ss_hot", "ss_cold"), ("ss_cold", "ss_hot")])
def test_width_follows_the_highest_resistance(tmp_path, first, second):
    def ron(value):
        def edit(data):
            data["ron_ohm_um"] = value
        return edit
    folder = device_copy(tmp_path, {first: ron(1000.0), second: ron(990.0), "ss_hot_cap_low": ron(900.0)})
    assert sized(devices_path=folder).path.width_corner == first


@pytest.mark.parametrize("first, second", [("ss_hot", "ss_cold"), ("ss_cold", "ss_hot")])
def test_worst_psat_follows_the_weakest_drive(tmp_path, first, second):
    # gm low enough at both corners that the drive sets their swing, about 0.70 V against 0.71 V
    def gm(value):
        def edit(data):
            data["gm_s_per_um"] = value
        return edit
    result = sized(devices_path=device_copy(tmp_path, {first: gm(0.070e-3), second: gm(0.071e-3)}))
    assert result.path.corners[first].limit == result.path.corners[second].limit == "drive"
    assert result.path.worst == first


@pytest.mark.parametrize("first, second", [("ss_hot", "ss_hot_cap_low"), ("ss_hot_cap_low", "ss_hot")])
def test_upper_gate_balance_follows_the_lowest_threshold(tmp_path, first, second):
    # two corners of equal data but their thresholds, low enough to bind the lower device
    def vth(value):
        def edit(data):
            data["vth_v"] = value
        return edit
    folder = device_copy(tmp_path, {first: vth(0.13), second: vth(0.135)})
    spec = edited_spec(tmp_path, "stress_v = 0.0 ", "stress_v = 0.0")
    assert sized(spec, folder).path.balance[2] == first


# SPECIFICATION ERRORS
@pytest.mark.parametrize("old, new, message", [
    ("knee_v = 0.065 ", "", "has no key point.knee_v"),
    ("[margin]", "[margins]", r"has no table \[margin\]"),
    ('limits = "signoff/pa_cell.limits.toml"', "", "has no key limits"),
    ("knee_v = 0.065", 'knee_v = "low"', "spec key point.knee_v must be a finite number"),
    ("knee_v = 0.065", "knee_v = -0.065", "spec key point.knee_v must be a positive number"),
    ("finger_w_um = 5.0", "finger_w_um = 5.002", "spec key point.finger_w_um must be a length on the"),
    ("tank_theta_deg = 90.0", "tank_theta_deg = 0.0", "spec key point.tank_theta_deg must be an angle"),
    ("psat_db = 1.0", "psat_db = -1.0", "spec key margin.psat_db must be a number not below 0"),
    ('nominal_corner = "tt"', "nominal_corner = 1", "spec key operation.nominal_corner must be a word"),
    ("f0_hz = 10e9", "f0_hz = nan", "spec key operation.f0_hz must be a finite number"),
    ("f0_hz = 10e9", "f0_hz = ", "is not valid TOML"),
])
def test_bad_spec_is_named(tmp_path, old, new, message):
    with pytest.raises(SizingError, match=message):
        inputs.load_spec(edited_spec(tmp_path, old, new))


def test_unknown_nominal_corner_stops(tmp_path):
    with pytest.raises(SizingError, match="'nokit_hot', which is not a locked corner"):
        sized(edited_spec(tmp_path, 'nominal_corner = "tt"', 'nominal_corner = "nokit_hot"'))


def test_missing_spec_fails(tmp_path):
    with pytest.raises(SizingError, match="can't read"):
        inputs.load_spec(tmp_path / "none.toml")


def test_limits_without_a_row_fail(tmp_path):
    text = (ROOT / "signoff" / "pa_cell.limits.toml").read_text().replace('name = "soa"', 'name = "soa_old"')
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(SizingError, match="has no row soa with a numeric max"):
        inputs.targets(limits)


# DEVICE DATA ERRORS
def test_missing_device_file_fails(tmp_path):
    folder = device_copy(tmp_path)
    (folder / "ff_hot.json").unlink()
    with pytest.raises(SizingError, match=r"ff_hot\.json: No such file"):
        sized(devices_path=folder)


def test_missing_device_folder_fails(tmp_path):
    with pytest.raises(SizingError, match="run phoutphase characterise first"):
        sized(devices_path=tmp_path / "none")


def test_garbled_device_file_fails(tmp_path):
    folder = device_copy(tmp_path)
    (folder / "tt.json").write_text('{"ron_ohm_um": ')
    with pytest.raises(SizingError, match=r"tt\.json is not valid JSON"):
        sized(devices_path=folder)


@pytest.mark.parametrize("edit, message", [
    (lambda data: data.pop("cgd_f_per_um"), "has no key cgd_f_per_um"),
    (lambda data: data.update(ron_ohm_um="low"), "ron_ohm_um must be a positive number"),
    (lambda data: data.update(gm_s_per_um=0.0), "gm_s_per_um must be a positive number"),
    (lambda data: data["corner"].update(vdd=1.2), r"corner\.vdd is 1\.2, the locked corner has 1\.08"),
    (lambda data: data["unit"].update(finger_w_um=2.0), r"unit\.finger_w_um is 2\.0, the design point has 5"),
])
def test_bad_device_data_is_named(tmp_path, edit, message):
    with pytest.raises(SizingError, match=message):
        sized(devices_path=device_copy(tmp_path, {"ss_hot": edit}))


# COMMAND
def test_command_writes_the_committed_design(tmp_path, capsys):
    # The devices of tests/cases are a copy of make devices' output, which the committed file was made from.
    out = tmp_path / "pa_cell.toml"
    study = tmp_path / "study.json"
    study.write_text(json.dumps({"corners": [
        {"corner": "tt", "psat_dbm": 11.4, "de_peak_pct": 26.3, "de_6db_pct": None, "stress": {"voltage_v": -1.52}},
        {"corner": "ss_hot", "psat_dbm": 10.6, "de_peak_pct": 25.5, "de_6db_pct": None}]}))
    assert cli.main(["size", SPEC, "--devices", str(DEVICES), "--out", str(out), "--study", str(study)]) == 0
    assert out.read_bytes() == (ROOT / "design" / "pa_cell.toml").read_bytes()
    printed = capsys.readouterr().out
    assert "240 fingers of 5 um a device" in printed
    lines = {line.split("  ")[1].strip(): line for line in printed.splitlines() if line.startswith("  ")}
    assert "11.40" in lines["Psat (dBm)"]
    assert "no crossing" in lines["drain efficiency at 6 dB (%)"]


def test_command_writes_the_point(tmp_path):
    point = tmp_path / "points" / "sized.toml"
    assert cli.main(["size", "--devices", str(DEVICES), "--out", str(tmp_path / "pa_cell.toml"),
                     "--point", str(point)]) == 0
    assert point.read_text().startswith(f"# Made by `phoutphase size {SPEC} --point {point}`")
    assert branch.load_point(point).device.ng == 240


def test_command_without_study_says_not_simulated(tmp_path, capsys):
    assert cli.main(["size", "--devices", str(DEVICES), "--out", str(tmp_path / "pa_cell.toml")]) == 0
    assert "not simulated" in capsys.readouterr().out


def test_command_fails_without_writing(tmp_path, capsys):
    out = tmp_path / "pa_cell.toml"
    spec = edited_spec(tmp_path, "knee_v = 0.065 ", "")
    assert cli.main(["size", str(spec), "--devices", str(DEVICES), "--out", str(out)]) == 1
    assert "phoutphase size:" in capsys.readouterr().err
    assert not out.exists()


def test_match_settles_on_its_own_spiral(monkeypatch):
    result = sized()
    # the match is solved with Lt's spiral Q, and the drawn spiral is the one for the settled Lt
    assert result.spirals["trap"].l_h == pytest.approx(result.networks.trap_h, rel=2e-3)
    monkeypatch.setattr(networks, "MATCH_PASSES", 0)
    with pytest.raises(SizingError, match="Lt did not settle within 0 passes"):
        sized()
