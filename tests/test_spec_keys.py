import tomllib
from pathlib import Path

import pytest

from phoutphase import bias, cli, corners, design_file, inputs, sizing, spiral
from phoutphase.inputs import SizingError

ROOT = Path(__file__).resolve().parents[1]
DEVICES = Path(__file__).parent / "cases" / "devices"
SPEC = "spec/pa10g.toml"
COMMITTED = ROOT / "design" / "pa_cell.toml"
TABLES = {"tank_lead": "tank.lead", "tank_lag": "tank.lag", "unilateral": "unilateral", "trap": "trap",
          "combiner": "combiner.lead"}


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture(scope="module")
def nominal():
    return sizing.build(ROOT / SPEC, DEVICES)


def keyed(tmp_path, point="", tables=""):
    """A copy of the spec with lines added to [point] and tables added at its end."""
    text = (ROOT / SPEC).read_text()
    anchor = "rated_drive_dbm = 4.24"
    assert text.count(anchor) == 1
    text = text.replace(anchor, f"{point}\n{anchor}" if point else anchor)
    path = tmp_path / "spec.toml"
    path.write_text(text + tables)
    return path


def sized(path):
    return sizing.build(path, DEVICES)


def body(text):
    """The design file without its first line, which names the spec it was made from."""
    return text.split("\n", 1)[1]


# READING THE KEYS
def test_absent_keys_leave_the_spec_as_it_was():
    spec = inputs.load_spec(ROOT / SPEC)
    assert not {key for key in inputs.OPTIONAL if key in spec} - {"point.rated_drive_dbm"}


def test_every_new_key_is_read(tmp_path):
    tables = "".join(f"\n[spiral.{role}]\nwidth_um = 6.5\nturns = 2\n" for role in TABLES)
    tables += "\n[bias]\nres_ohm = 1200.0\ncap_f = 7e-12\nreplica_ratio = 6\n"
    spec = inputs.load_spec(keyed(tmp_path, "fingers = 240", tables))
    assert spec["point.fingers"] == 240
    assert spec["spiral.combiner.width_um"] == 6.5 and spec["spiral.trap.turns"] == 2
    assert (spec["bias.res_ohm"], spec["bias.cap_f"], spec["bias.replica_ratio"]) == (1200.0, 7e-12, 6)


@pytest.mark.parametrize("point, tables, message", [
    ("fingers = 241", "", "point.fingers must be an even whole number above 0"),
    ("fingers = 0", "", "point.fingers must be an even whole number above 0"),
    ("fingers = 240.0", "", "point.fingers must be an even whole number above 0"),
    ('fingers = "many"', "", "point.fingers must be a finite number"),
    ("", "\n[spiral.tank_lead]\nwidth_um = 30.0\n", "spiral.tank_lead.width_um must be a trace width from 2 to 29.99"),
    ("", "\n[spiral.tank_lead]\nwidth_um = 1.99\n", "spiral.tank_lead.width_um must be a trace width from 2 to 29.99"),
    ("", "\n[spiral.trap]\nwidth_um = 6.505\n", "spiral.trap.width_um must be a trace width .* 10 nm grid"),
    ("", "\n[spiral.trap]\nwidth_um = nan\n", "spiral.trap.width_um must be a finite number"),
    ("", "\n[spiral.unilateral]\nturns = 0\n", "spiral.unilateral.turns must be a whole number above 0"),
    ("", "\n[spiral.unilateral]\nturns = 1.5\n", "spiral.unilateral.turns must be a whole number above 0"),
    ("", '\n[spiral.combiner]\nturns = "two"\n', "spiral.combiner.turns must be a finite number"),
    ("", "\n[bias]\nres_ohm = 0.0\n", "bias.res_ohm must be a positive number"),
    ("", "\n[bias]\ncap_f = -7e-12\n", "bias.cap_f must be a positive number"),
    ("", "\n[bias]\nreplica_ratio = 2.5\n", "bias.replica_ratio must be a whole number above 0"),
    ("", "\n[bias]\nreplica_ratio = 0\n", "bias.replica_ratio must be a whole number above 0"),
    ("finger = 240", "", "has unknown key point.finger"),
    ("", "\n[spiral.tank_lead]\nwidth = 6.5\n", "has unknown key spiral.tank_lead.width"),
    ("", "\n[spiral.drain]\nwidth_um = 6.5\n", "has unknown key spiral.drain"),
    ("", "\n[biass]\nres_ohm = 1200.0\n", "has unknown key biass"),
    ("", "\n[spiral]\ntank_lead = 6.5\n", "has no table \\[spiral.tank_lead\\]"),
])
def test_garbled_key_is_named(tmp_path, point, tables, message):
    with pytest.raises(SizingError, match=message):
        inputs.load_spec(keyed(tmp_path, point, tables))


@pytest.mark.parametrize("width, passes", [(2.0, True), (1.99, False), (29.99, True), (30.0, False)])
def test_trace_width_just_past_either_bound(tmp_path, width, passes):
    path = keyed(tmp_path, tables=f"\n[spiral.tank_lag]\nwidth_um = {width}\n")
    if passes:
        assert inputs.load_spec(path)["spiral.tank_lag.width_um"] == width
    else:
        with pytest.raises(SizingError, match="spiral.tank_lag.width_um must be a trace width"):
            inputs.load_spec(path)


def test_widest_trace_is_the_pcell_geometry_limit():
    assert spiral.Geometry(29.99, 2.1, 150.0, 1).width_um == 29.99
    with pytest.raises(spiral.SpiralError, match="above 29.99 um, the widest TopMetal2 trace"):
        spiral.Geometry(30.0, 2.1, 151.0, 1)


# THE SIZING'S OWN CHOICES AS KEYS
def test_own_choices_given_as_keys_write_the_same_design(tmp_path, nominal):
    tables = ""
    for role, table in TABLES.items():
        geometry = nominal.spirals[table].geometry
        tables += f"\n[spiral.{role}]\nwidth_um = {geometry.width_um}\nturns = {geometry.turns}\n"
    generator = nominal.generator
    tables += (f"\n[bias]\nreplica_ratio = {generator.ratio}\nres_ohm = {generator.res.drawn_ohm!r}\n"
               f"cap_f = {generator.cap.drawn_f!r}\n")
    path = keyed(tmp_path, f"fingers = {nominal.path.fingers}", tables)
    assert body(design_file.render(sized(path), str(path))) == body(COMMITTED.read_text())


# POINT.FINGERS
def test_fingers_set_the_width(tmp_path, nominal):
    result = sized(keyed(tmp_path, "fingers = 200"))
    assert (result.path.fingers, result.path.width_um) == (200, 1000.0)
    assert result.path.width_needed_um == pytest.approx(nominal.path.width_needed_um, rel=1e-12)
    data = tomllib.loads(design_file.render(result))
    assert (data["pa_core"]["lower"]["nf"], data["pa_core"]["upper"]["w_um"]) == (200, 1000.0)
    # the networks follow the width: Cgd, and with it C2, scale with it
    assert result.networks.upper_f == pytest.approx(nominal.networks.upper_f * 200 / 240, rel=1e-9)


@pytest.mark.parametrize("fingers, passes", [(170, True), (168, False)])
def test_fewest_fingers_just_past_psat(tmp_path, fingers, passes):
    # the knee swing falls with the width, and Psat at ss_hot crosses 9 dBm between 168 and 170 fingers
    path = keyed(tmp_path, f"fingers = {fingers}")
    if passes:
        assert sized(path).path.fingers == fingers
    else:
        with pytest.raises(SizingError, match=r"Psat at ss_hot reaches 8\.96 dBm"):
            sized(path)


# SPIRAL.<ROLE>
def test_width_and_turns_kept_and_diameter_solved(tmp_path, nominal):
    result = sized(keyed(tmp_path, tables="\n[spiral.tank_lead]\nwidth_um = 5.0\nturns = 2\n"))
    synthesis = result.spirals["tank.lead"]
    assert (synthesis.geometry.width_um, synthesis.geometry.turns) == (5.0, 2)
    assert synthesis.l_h == pytest.approx(nominal.networks.tank_lead_h, rel=5e-3)
    assert synthesis.outer_um <= 150.0
    # the others keep the synthesis's own choice
    assert result.spirals["tank.lag"] == nominal.spirals["tank.lag"]
    data = tomllib.loads(design_file.render(result))
    assert (data["tank"]["lead"]["width_um"], data["tank"]["lead"]["turns"]) == (5.0, 2)
    assert data["spiral_ld"] == {key: data["tank"]["lead"][key]
                                 for key in ("width_um", "space_um", "diameter_um", "turns")}


def test_turns_alone_leave_the_width_to_the_synthesis(tmp_path):
    result = sized(keyed(tmp_path, tables="\n[spiral.tank_lag]\nturns = 2\n"))
    assert result.spirals["tank.lag"].geometry.turns == 2


def test_trap_width_reaches_the_match(tmp_path, nominal):
    result = sized(keyed(tmp_path, tables="\n[spiral.trap]\nwidth_um = 6.0\n"))
    assert result.spirals["trap"].geometry.width_um == 6.0
    # the match is solved with that spiral's Q, so Lt moves
    assert result.networks.trap_spiral.q_f0 != pytest.approx(nominal.networks.trap_spiral.q_f0, rel=1e-3)
    assert result.networks.input_ohm.real == pytest.approx(50.0, abs=0.5)


@pytest.mark.parametrize("role, key, value, passes", [
    ("combiner", "width_um", 6.5, True), ("combiner", "width_um", 7.0, False),
    ("unilateral", "turns", 2, True), ("unilateral", "turns", 3, False),
])
def test_spiral_just_past_the_outer_bound(tmp_path, role, key, value, passes):
    # Lc of 1.114 nH fits within 150 um at w 6.5 um (149.57 um) and not at 7 um; Lu's 0.548 nH
    # needs more than 150 um at three turns
    path = keyed(tmp_path, tables=f"\n[spiral.{role}]\n{key} = {value}\n")
    if passes:
        assert getattr(sized(path).spirals[TABLES[role]].geometry, key) == value
    else:
        with pytest.raises(SizingError, match=rf"with spec key spiral\.{role}\.{key} = {value:g}: no geometry "
                                              rf"within 150 um"):
            sized(path)


# BIAS
@pytest.fixture(scope="module")
def generator_inputs(nominal):
    locked = corners.load(ROOT / "signoff" / "pa_cell.limits.toml")
    curves = bias.load_curves(DEVICES, locked, 0.13, 5.0)
    return locked, curves, nominal.generator.trap, inputs.kit_passives(), dict(nominal.spec)


def generator(generator_inputs, **keys):
    locked, curves, trap, kit, spec = generator_inputs
    return bias.size_generator(curves, locked, spec | keys, 0.45, 1200.0, 5.0, 0.13, trap, kit)


def test_bias_keys_reach_the_design(tmp_path):
    result = sized(keyed(tmp_path, tables="\n[bias]\nreplica_ratio = 4\ncap_f = 9e-12\n"))
    data = tomllib.loads(design_file.render(result))
    assert (data["bias"]["replica"]["w_um"], data["bias"]["replica"]["nf"]) == (300.0, 60)
    assert data["bias"]["cap"]["c_pf"] == pytest.approx(9.0, rel=1e-3)
    # the resistor follows the larger replica to the same vbias
    assert result.generator.points["tt"].bias_v == pytest.approx(0.45, abs=1e-4)
    assert data["bias"]["res"]["r_ohm"] == pytest.approx(785.5, rel=1e-3)


@pytest.mark.parametrize("ratio, message", [
    (6, None), (4, None),
    (8, r"no replica settles vbias within 5 ns .* \(N = 8: 5\.17 ns at ss_hot\)"),
    (3, "with spec key bias.replica_ratio: bias current 1273.4 uA at tt over 1000 uA"),
    (7, "bias.replica_ratio = 7 does not give an even count of whole fingers"),
])
def test_replica_ratio_just_past_its_limits(generator_inputs, ratio, message):
    # 1/6 is the sizing's own choice, 1/8 settles too slowly and 1/3 draws too much
    if message is None:
        assert generator(generator_inputs, **{"bias.replica_ratio": ratio}).ratio == ratio
    else:
        with pytest.raises(bias.BiasError, match=message):
            generator(generator_inputs, **{"bias.replica_ratio": ratio})


@pytest.mark.parametrize("cap_f, message", [
    (6.99e-12, None), (6.98e-12, r"vbias takes 1/19\.99 of the trap node's RF"),
    (15.49e-12, None), (15.52e-12, "no replica settles vbias within 5 ns"),
])
def test_bias_capacitor_just_past_its_limits(generator_inputs, cap_f, message):
    # below 6.984 pF vbias takes more than 1/20 of the trap node's RF; above 15.50 pF the gate settles
    # in more than 5 ns at ss_hot with the replica held at 1/6
    keys = {"bias.cap_f": cap_f, "bias.replica_ratio": 6}
    if message is None:
        assert generator(generator_inputs, **keys).cap.drawn_f == pytest.approx(cap_f, rel=1e-3)
    else:
        with pytest.raises(bias.BiasError, match=message):
            generator(generator_inputs, **keys)


@pytest.mark.parametrize("res_ohm, passes", [(1065.0, True), (1062.0, False), (1306.0, True), (1309.0, False)])
def test_bias_resistor_just_past_the_target(generator_inputs, res_ohm, passes):
    # with the replica at 1/6, 1063.6 and 1307.7 ohm put vbias 5 mV either side of 0.45 V at tt
    keys = {"bias.res_ohm": res_ohm, "bias.replica_ratio": 6}
    if passes:
        found = generator(generator_inputs, **keys)
        assert found.res.drawn_ohm == pytest.approx(res_ohm, rel=1e-3)
        assert abs(found.points["tt"].bias_v - 0.45) <= 0.005
    else:
        with pytest.raises(bias.BiasError, match="no replica puts vbias within 5 mV of 0.45 V"):
            generator(generator_inputs, **keys)


def test_bias_resistor_alone_finds_its_ratio(generator_inputs):
    # 982 ohm is the resistor of the 1/5 replica, so that ratio is the one that holds vbias at 0.45 V
    assert generator(generator_inputs, **{"bias.res_ohm": 982.0}).ratio == 5


def test_bias_key_failure_stops_the_sizing(tmp_path):
    with pytest.raises(SizingError, match="gate bias: with spec key bias.cap_f: vbias takes"):
        sized(keyed(tmp_path, tables="\n[bias]\ncap_f = 2e-12\n"))


def test_replica_ratio_leaves_the_tracking(generator_inputs):
    # the slope of vbias against the threshold depends on vbias and vdd through the diode curve, not on N
    slopes = []
    for ratio in (4, 5, 6):
        found = generator(generator_inputs, **{"bias.replica_ratio": ratio})
        thresholds = {name: point.vth_v for name, point in found.points.items()}
        slopes.append(bias.tracking_slope(thresholds, {name: point.bias_v for name, point in found.points.items()})[0])
    assert max(slopes) - min(slopes) < 1e-3


# REPORT
def test_report_names_each_key_that_set_a_size(tmp_path, capsys):
    tables = "\n[spiral.combiner]\nwidth_um = 6.0\n\n[bias]\nreplica_ratio = 4\n"
    path = keyed(tmp_path, "fingers = 200", tables)
    assert cli.main(["size", str(path), "--devices", str(DEVICES), "--out", str(tmp_path / "pa_cell.toml")]) == 0
    printed = capsys.readouterr().out
    rows = {line.split()[0]: line for line in printed.splitlines() if line.startswith("  ")}
    assert "1000 um a device, where the load line asks 1193.4 um at ss_hot" in rows["point.fingers"]
    assert "width_um given: w 6," in rows["spiral.combiner"]
    # a quarter of the 1000 um that point.fingers gives
    assert "replica 1/4 (250 um)" in rows["bias.replica_ratio"]
    assert "set by the spec" in printed


def test_report_without_keys_lists_none(tmp_path, capsys):
    assert cli.main(["size", SPEC, "--devices", str(DEVICES), "--out", str(tmp_path / "pa_cell.toml")]) == 0
    assert "set by the spec" not in capsys.readouterr().out


def test_spiral_key_error_names_no_key_without_keys(tmp_path):
    # Lc misses at a 60 um bound with the synthesis's own choice too, and then no key is named
    path = tmp_path / "spec.toml"
    path.write_text((ROOT / SPEC).read_text().replace("spiral_outer_max_um = 150.0", "spiral_outer_max_um = 60.0"))
    with pytest.raises(SizingError, match=r"spiral of 1\.114 nH: no geometry") as raised:
        sized(path)
    assert "spec key" not in str(raised.value)
