import math
import threading
import tomllib
from collections import Counter
from dataclasses import replace
from pathlib import Path

import pytest

from phoutphase import inputs, measure, optimise, outphase, power_path, sizing
from phoutphase.optimise import Knob, OptimiseError, Point

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "pa10g.toml"
DEVICES = ROOT / "tests" / "cases" / "devices"
LIMIT = 1.55


# KNOBS
def test_every_knob_is_a_key_that_the_sizing_reads():
    keys = {f"{table}.{key}" if table else key for table, keys in inputs.SPEC_KEYS.items() for key in keys}
    for knob in optimise.ALL_KNOBS:
        assert knob.key in keys, knob.name
    assert optimise.DRIVE_KEY in keys
    assert len({knob.name for knob in optimise.ALL_KNOBS}) == len(optimise.ALL_KNOBS)
    assert len({knob.key for knob in optimise.ALL_KNOBS}) == len(optimise.ALL_KNOBS)


def test_every_knob_left_out_of_the_study_is_named_in_the_notes():
    notes = (ROOT / "doc" / "optimiser.md").read_text()
    for knob in optimise.ALL_KNOBS:
        assert f"`{knob.key}`" in notes, knob.key


def test_seed_values_lie_on_their_knobs_grids():
    data = tomllib.loads(SPEC.read_text())
    values = optimise.seed_values(SPEC.read_text())
    assert set(values) == {knob.name for knob in optimise.KNOBS if optimise._lookup(data, knob.key) is not None}
    assert {"xc_over_rl", "lower_gate_v", "upper_gate_share", "tank_theta_deg"} <= set(values)
    for name, value in values.items():
        knob = next(knob for knob in optimise.KNOBS if knob.name == name)
        assert knob.low <= value <= knob.high
        assert optimise.knob_value(knob, value) == value


OUTER = next(knob for knob in optimise.KNOBS if knob.key == "passive.spiral_outer_max_um")


@pytest.mark.parametrize("knob", optimise.KNOBS, ids=lambda knob: knob.name)
@pytest.mark.parametrize("edge", ["low", "high"])
def test_the_sizing_takes_each_knob_at_either_end(tmp_path, knob, edge):
    # A spiral's widest trace or fewest turns fits only within the greatest outer size.
    values = {knob.key: optimise.knob_value(knob, getattr(knob, edge))}
    if knob.key.startswith("spiral."):
        values[OUTER.key] = OUTER.high
    path = tmp_path / "spec.toml"
    path.write_text(optimise.spec_with(SPEC.read_text(), values))
    result = sizing.build(path, DEVICES)
    assert result.spec[knob.key] == values[knob.key]


KNEE = Knob("knee_v", "point.knee_v", 0.06, 0.12, "float", 0.001)
FINGERS = Knob("fingers", "point.fingers", 160, 320, "count", 2)


@pytest.mark.parametrize("value, says", [
    (0.06 - 1e-6, "outside"), (0.12 + 1e-6, "outside"), (0.0655, "not on its"), (math.nan, "finite"),
    ("0.07", "finite"), (True, "finite")])
def test_knob_value_just_past_its_range_or_off_its_grid_fails(value, says):
    with pytest.raises(OptimiseError, match=says):
        optimise.knob_value(KNEE, value)


def test_knob_values_on_the_grid_and_at_the_ends():
    assert optimise.knob_value(KNEE, 0.06) == 0.06
    assert optimise.knob_value(KNEE, 0.12) == 0.12
    assert optimise.knob_value(KNEE, 0.0650000001) == 0.065
    assert optimise.knob_value(FINGERS, 240.0) == 240
    assert isinstance(optimise.knob_value(FINGERS, 240.0), int)
    with pytest.raises(OptimiseError, match="not on its"):
        optimise.knob_value(FINGERS, 241)


# SPEC OF A TRIAL
BASE = """limits = "signoff/pa_cell.limits.toml"

[point]
xc_over_rl = 1.4
knee_v = 0.065                  # stack at the crest
rated_drive_dbm = 4.24          # per branch

[passive]
inductor_q = 10.0
"""


def test_spec_keeps_comments_and_changes_only_the_keys_given():
    text = optimise.spec_with(BASE, {"point.knee_v": 0.08, "passive.inductor_q": 12.5})
    assert "knee_v = 0.08                  # stack at the crest" in text
    assert "xc_over_rl = 1.4\n" in text
    data = tomllib.loads(text)
    assert data["point"]["knee_v"] == 0.08
    assert data["passive"]["inductor_q"] == 12.5
    assert data["point"]["rated_drive_dbm"] == 4.24


def test_spec_takes_a_key_or_a_table_that_it_lacks():
    text = optimise.spec_with(BASE, {"point.fingers": 200, "spiral.tank_lead.turns": 3})
    data = tomllib.loads(text)
    assert data["point"]["fingers"] == 200
    assert data["spiral"]["tank_lead"]["turns"] == 3


def test_spec_with_a_key_of_another_table_by_the_same_name():
    text = optimise.spec_with(BASE, {"passive.knee_v": 0.09})
    data = tomllib.loads(text)
    assert data["point"]["knee_v"] == 0.065
    assert data["passive"]["knee_v"] == 0.09


@pytest.mark.parametrize("base, says", [
    (BASE + "[point]\nl_um = 0.13\n", "table \\[point\\] twice"),
    ("[point\nknee_v = 1\n", "not valid TOML"),
    (BASE.replace("[point]", "[point]\nknee_v = { low = 1 }"), "not valid TOML"),
])
def test_garbled_spec_fails(base, says):
    with pytest.raises(OptimiseError, match=says):
        optimise.spec_with(base, {"point.knee_v": 0.08})


def test_seed_values_of_a_garbled_spec_are_none():
    assert optimise.seed_values("[point\n") is None


def test_seed_leaves_a_knob_whose_key_the_spec_lacks_to_the_sizing():
    values = optimise.seed_values(BASE, (KNEE, FINGERS))
    assert values == {"knee_v": 0.065}


# PLAN
def test_plan_file_replaces_only_what_it_gives(tmp_path):
    path = tmp_path / "plan.toml"
    path.write_text('full_corners = ["tt"]\nsweep = { cycles = 20, step_ps = 1.0 }\nfull_runs = 48\n')
    plan = optimise.load_plan(path)
    assert plan.full_corners == ("tt",)
    assert plan.sweep == optimise.Record(20, 1.0)
    assert plan.full_runs == 48
    assert plan.rating_corners == ("ff_cold", "ff_hot")
    assert plan.steady == optimise.SIGNOFF_RECORD


@pytest.mark.parametrize("text, says", [
    ('full_corner = ["tt"]\n', "unknown key full_corner"),
    ('full_corners = ["tt", "hot"]\n', "must list locked corners"),
    ('full_corners = []\n', "must list locked corners"),
    ('sweep = { cycles = 12, step_ps = 1.0 }\n', "above 12"),
    ('sweep = { cycles = 20, step_ps = 0 }\n', "step_ps"),
    ('sweep = { cycles = 20 }\n', "table of cycles and step_ps"),
    ('full_runs = 0\n', "whole number above 0"),
    ('full_runs = 2.5\n', "whole number above 0"),
    ('full_runs = \n', "not valid TOML"),
])
def test_garbled_plan_fails(tmp_path, text, says):
    path = tmp_path / "plan.toml"
    path.write_text(text)
    with pytest.raises(OptimiseError, match=says):
        optimise.load_plan(path)


def test_missing_plan_fails(tmp_path):
    with pytest.raises(OptimiseError, match="can't read"):
        optimise.load_plan(tmp_path / "none.toml")


def test_default_plan_holds_the_signoff_record_for_steady():
    assert optimise.Plan().steady == optimise.Record(120, 0.5)


def test_record_runs_its_cycles_and_writes_the_last_twelve():
    assert optimise.Record(60, 1.0).tran() == "tran 1e-12 6e-09 4.8e-09 1e-12"
    assert optimise.SIGNOFF_RECORD.tran() == "tran 5e-13 1.2e-08 1.08e-08 5e-13"


# DERIVED SWEEP
SWEEP = optimise.SWEEP_CONTROL.read_text()


def test_derived_sweep_at_the_signoff_record_changes_only_the_end_of_the_back_off_search():
    text = optimise.derived_sweep(SWEEP, optimise.SIGNOFF_RECORD)
    assert "\nset cycles = 120\n" in text and "\nset step = 5e-13\n" in text
    removed = [line for line in SWEEP.splitlines() if line not in text.splitlines()]
    assert [line.strip() for line in removed] == ["set step = 0.5e-12"]
    assert text.count("set stage = 7") == SWEEP.count("set stage = 7") - 2
    assert text.count("set queue = ( $peak_theta )") == SWEEP.count("set queue = ( $peak_theta )") + 2


def test_derived_sweep_takes_the_trial_record():
    text = optimise.derived_sweep(SWEEP, optimise.Record(60, 1.0))
    assert "\nset cycles = 60\n" in text
    assert "\nset step = 1e-12\n" in text


@pytest.mark.parametrize("old", ["set cycles = 120", "set step = 0.5e-12", "              set stage = 7\n"])
def test_derived_sweep_of_a_changed_control_fails(old):
    with pytest.raises(OptimiseError, match="not once"):
        optimise.derived_sweep(SWEEP.replace(old, "", 1), optimise.SIGNOFF_RECORD)


# PARABOLA
def test_vertex_by_hand():
    # -2 (x - 23)^2 + 1.6 through 20, 25 and 30
    angles = [20.0, 25.0, 30.0]
    values = [-2 * (angle - 23) ** 2 + 1.6 for angle in angles]
    top, value = optimise.vertex(angles, values)
    assert top == pytest.approx(23.0)
    assert value == pytest.approx(1.6)
    assert optimise.vertex(angles[::-1], values[::-1]) == pytest.approx((23.0, 1.6))


def test_vertex_beyond_the_points_within_its_reach():
    # -2 (x - 34)^2 + 1.6 through 20, 25 and 30, whose top lies 4 beyond the last point
    angles = [20.0, 25.0, 30.0]
    values = [-2 * (angle - 34) ** 2 + 1.6 for angle in angles]
    assert optimise.vertex(angles, values) == pytest.approx((30.0, values[2]))
    assert optimise.vertex(angles, values, reach=6.0) == pytest.approx((34.0, 1.6))
    assert optimise.vertex(angles, values, reach=2.0) == pytest.approx((32.0, -2 * 4 + 1.6))


def test_vertex_of_points_without_a_top_is_the_greatest():
    assert optimise.vertex([10, 20, 30], [1.0, 0.5, 1.2]) == (30, 1.2)
    assert optimise.vertex([10, 20, 30], [1.0, 1.1, 1.2]) == (30, 1.2)
    assert optimise.vertex([10, 20, 30], [1.0, 1.0, 1.0])[1] == 1.0


def test_secant_root_by_hand():
    peak = optimise.Peak(0.0, 20.0, [(0.0, 1.50)])
    assert peak.root(1.55) == pytest.approx(1.0)          # the first slope, 0.05 V/dB
    peak.history.append((1.0, 1.53))
    assert peak.root(1.55) == pytest.approx(1.0 + 0.02 / 0.03)
    peak.history.append((2.0, 1.70))
    assert peak.root(1.0) == pytest.approx(2.0 - 0.7 / 0.17)
    assert peak.root(0.0) == pytest.approx(2.0 - optimise.LARGEST_STEP_DB)


# RATING ON A CIRCUIT OF FORMULAE
def stress_sample(point, volts, device="lag_upper"):
    stress = (measure.Stress(device, "ds", volts, 0.0), measure.Stress(device, "gs", 0.5, 0.0))
    return outphase.Sample(outphase.Run(0, point.supply_h, point.theta_deg, point.offset_db), 0.01, 0.05, 0.0,
                           0.1, 0.05, stress)


class Formulae(optimise.Bench):
    """A bench whose runs come from formulae, counted against the plan's caps as the real one's are."""

    def __init__(self, stress=None, output=None, plan=None):
        self.plan = plan or optimise.Plan()
        self.counts = Counter()
        self.stress = stress
        self.output = output
        self.drive_dbm = 4.24
        self.taken = []
        self.lock = threading.Lock()

    def points(self, stage, name, points, record, stress=False):
        self.reserve(stage, len(points))
        self.taken += points
        if stress:
            return [stress_sample(point, self.stress(point)) for point in points]
        return [self.output(point) for point in points]


def peaks(*tops):
    """Terminal voltage of peaks given as (lead, angle, volts at 1 dB above the spec's drive, V/dB, drift deg/dB)."""
    def volts(point):
        found = []
        for lead, angle, top, slope, drift in tops:
            if point.supply_h != lead:
                continue
            centre = angle + drift * (point.offset_db - 1)
            distance = (point.theta_deg - centre + 90) % 180 - 90
            found.append(top + slope * (point.offset_db - 1) - 4e-4 * distance ** 2)
        return max(found + [0.5])
    return volts


def allowed(tops, expected_db, bench=None):
    bench = bench or Formulae(peaks(*tops))
    found = optimise.allowed_drive(bench, "ff_cold", LIMIT)
    worst = max(peaks(*tops)(Point(lead, theta, found.offset_db + 1)) for lead in (0.0, 0.5e-9)
                for theta in [step / 10 for step in range(1800)])
    assert worst <= LIMIT + 1e-9
    assert worst >= LIMIT - optimise.RATING_TOLERANCE_V - 1e-4
    assert found.offset_db == pytest.approx(expected_db, abs=optimise.RATING_TOLERANCE_V / 0.03)
    assert found.voltage_v <= LIMIT
    return found, bench


@pytest.mark.parametrize("order", [1, -1])
def test_rating_takes_the_greater_of_two_unequal_peaks_in_both_orders(order):
    tops = [(0.0, 22.0, 1.57, 0.05, 0.0), (0.5e-9, 161.0, 1.56, 0.05, 0.0)][::order]
    found, _ = allowed(tops, -0.4)
    assert found.supply_h == 0.0
    assert found.theta_deg == pytest.approx(22.0, abs=0.5)


def test_rating_finds_the_drive_above_the_spec_drive():
    found, _ = allowed([(0.0, 22.0, 1.45, 0.04, 0.0), (0.5e-9, 158.0, 1.40, 0.04, 0.0)], 2.5)
    assert found.theta_deg == pytest.approx(22.0, abs=0.5)


def test_a_far_peak_that_overtakes_at_the_rated_drive_is_caught():
    # 2.6 % under the greatest at the spec's drive, so run only once, but four times as steep
    tops = [(0.0, 22.0, 1.52, 0.02, 0.0), (0.5e-9, 158.0, 1.48, 0.08, 0.0)]
    found, _ = allowed(tops, (LIMIT - 1.48) / 0.08)
    assert found.supply_h == 0.5e-9


def test_a_peak_that_moves_with_the_drive_is_followed():
    found, _ = allowed([(0.0, 22.0, 1.62, 0.05, 3.0)], -1.4)
    assert found.theta_deg == pytest.approx(22.0 + 3.0 * (found.offset_db - 1 + 1), abs=1.5)


def test_a_peak_that_moves_far_with_a_large_step_of_the_drive_is_followed():
    found, bench = allowed([(0.0, 22.0, 1.75, 0.04, 2.5), (0.5e-9, 158.0, 1.74, 0.04, -2.5)], -5.0)
    assert bench.counts["rating"] <= optimise.Plan().rating_runs // 2


def test_rating_runs_stay_within_the_stage_cap():
    plan = replace(optimise.Plan(), rating_runs=20)
    bench = Formulae(peaks((0.0, 22.0, 1.57, 0.05, 0.0)), plan=plan)
    with pytest.raises(OptimiseError, match="stage rating would take .* above its cap of 20"):
        optimise.allowed_drive(bench, "ff_cold", LIMIT)


def test_stress_that_the_drive_does_not_move_fails():
    bench = Formulae(peaks((0.0, 22.0, 1.70, 0.0, 0.0)))
    with pytest.raises(OptimiseError, match="did not settle"):
        optimise.allowed_drive(bench, "ff_cold", LIMIT)


def test_rating_reads_the_least_drive_over_its_corners():
    class TwoCorners(Formulae):
        def points(self, stage, name, points, record, stress=False):
            self.stress = peaks((0.0, 22.0, 1.57 if name == "ff_cold" else 1.60, 0.05, 0.0))
            return super().points(stage, name, points, record, stress)

    binding, each = optimise.rate(TwoCorners(), ("ff_cold", "ff_hot"), LIMIT)
    assert binding.corner == "ff_hot"
    assert each["ff_cold"].offset_db > each["ff_hot"].offset_db
    binding, _ = optimise.rate(TwoCorners(), ("ff_hot", "ff_cold"), LIMIT)
    assert binding.corner == "ff_hot"


# SCREEN ON A CIRCUIT OF FORMULAE
def output_sample(point, peak_deg=92.0, psat_dbm=9.0):
    # sin^2 about the peak at full drive; 1 dB less output a dB less drive, and 40 mW from the supply
    dbm = psat_dbm + 10 * math.log10(max(math.sin(math.radians(point.theta_deg - peak_deg + 90)) ** 2, 1e-6))
    dbm += point.offset_db
    watts = 1e-3 * 10 ** (dbm / 10)
    return outphase.Sample(outphase.Run(0, point.supply_h, point.theta_deg, point.offset_db), watts, 0.04, 0.0,
                           0.1, 0.05)


@pytest.mark.parametrize("peak_deg", [92.0, 74.0, 121.0])
def test_screen_by_hand(peak_deg):
    bench = Formulae(output=lambda point: output_sample(point, peak_deg))
    found = optimise.screen_corner(bench, "ss_hot")
    assert found.theta_max_deg == pytest.approx(peak_deg, abs=0.3)
    assert found.psat_dbm == pytest.approx(9.0, abs=1e-3)
    assert found.de_peak_pct == pytest.approx(100 * 1e-3 * 10 ** 0.9 / 0.04, rel=1e-3)
    # the output falls 6 dB at 6 dB less drive, so the gain is 3 - (4.24 - 6 + 3.01)
    assert found.gain_db == pytest.approx(9.0 - 6.0 - (4.24 - 6.0 + 10 * math.log10(2)), abs=0.02)
    assert all(point.supply_h == optimise.SCREEN_LEAD_H for point in bench.taken)
    assert found.runs <= 10


def test_screen_of_an_output_that_grows_to_the_end_fails():
    bench = Formulae(output=lambda point: output_sample(point, 170.0))
    with pytest.raises(OptimiseError, match="still grows"):
        optimise.screen_corner(bench, "ss_hot")


def test_screen_of_a_drive_that_never_brackets_fails():
    def flat(point):
        sample = output_sample(replace(point, offset_db=0.0))
        return replace(sample, run=replace(sample.run, offset_db=point.offset_db))
    with pytest.raises(OptimiseError, match="do not bracket"):
        optimise.screen_corner(Formulae(output=flat), "ss_hot")


# CAPS
def test_a_stage_past_its_cap_fails():
    bench = Formulae(plan=replace(optimise.Plan(), steady_runs=2))
    bench.reserve("steady", 2)
    with pytest.raises(OptimiseError, match="stage steady would take 3 runs, above its cap of 2"):
        bench.reserve("steady", 1)


# AREA
def test_sizes_over_the_area_constraint_stop_the_trial_before_any_run(tmp_path):
    spec = SPEC.read_text()
    context = optimise.Context(str(SPEC), spec, str(DEVICES), optimise.Plan(), optimise.read_rows(), ())
    hooks = optimise.Hooks()
    values = optimise.seed_values(spec) | {"spiral_outer_max_um": 250.0}
    with pytest.raises(optimise.Infeasible, match="above 720000 um2, row area less 10% for routing"):
        optimise.evaluate(context, tmp_path, values, hooks)
    assert hooks.constraints["area"] > 0
    assert hooks.attributes["area_um2"] > 720000
    assert not (tmp_path / "rating" / "netlist").exists()


# THE SIZING'S PSAT PREDICTION IN A TRIAL
def trial_context():
    text = SPEC.read_text()
    return optimise.Context(str(SPEC), text, str(DEVICES), optimise.Plan(), optimise.read_rows(), ())


def test_a_trial_spec_holds_the_psat_prediction_to_the_row_itself(tmp_path):
    result, _ = optimise.size_spec(tmp_path, trial_context(), {})
    assert tomllib.loads((tmp_path / "spec.toml").read_text())["margin"]["psat_db"] == 0
    assert result.spec["margin.psat_db"] == 0


def shortfall_db(folder, drive):
    """How far the sizing's predicted Psat at this drive lies below row psat, or None where it does not."""
    try:
        optimise.size_spec(folder / f"{drive:.5f}", trial_context(), {optimise.DRIVE_KEY: drive})
    except power_path.PsatShortfall as error:
        assert error.needed_dbm == optimise.read_rows()["psat"].limit
        return error.reached_dbm - error.needed_dbm
    return None


@pytest.fixture(scope="module")
def psat_edge_dbm(tmp_path_factory):
    """The drive at which the prediction meets row psat, by bisection to 0.002 dB."""
    folder = tmp_path_factory.mktemp("edge")
    low, high = -20.0, 4.0
    assert shortfall_db(folder, low) < 0 and shortfall_db(folder, high) is None
    while high - low > 0.002:
        middle = (low + high) / 2
        low, high = (middle, high) if shortfall_db(folder, middle) is not None else (low, middle)
    return high


@pytest.mark.parametrize("offset_db, short", [(-0.01, True), (0.01, False)])
def test_psat_shortfall_just_past_the_row(tmp_path, psat_edge_dbm, offset_db, short):
    found = shortfall_db(tmp_path, psat_edge_dbm + offset_db)
    assert (found is not None) is short
    if short:
        assert -0.05 < found < 0


# NETLISTS OF A TRIAL
def test_stress_netlist_sets_the_stress_search(tmp_path):
    found = optimise.render_netlists(tmp_path, ROOT / "design" / "pa_cell.toml", optimise.STRESS_CONTROL,
                                     search="stress")
    assert "\nset search = 2\n" in found.outphase.read_text()
    (tmp_path / "plain").mkdir()
    plain = optimise.render_netlists(tmp_path / "plain", ROOT / "design" / "pa_cell.toml")
    assert "\nset search = 0\n" in plain.outphase.read_text()


def test_a_search_that_the_deck_lacks_is_refused(tmp_path):
    with pytest.raises(OptimiseError, match="no search 'nosearch'"):
        optimise.render_netlists(tmp_path, ROOT / "design" / "pa_cell.toml", search="nosearch")


# A CORNER WHOSE STRESS LEVELS OFF UNDER THE LIMIT
def levelling(top, gain=0.08, knee_db=2.0):
    """Stress that rises gain V/dB up to knee_db above the spec's drive and stays there."""
    def volts(point):
        distance = (point.theta_deg - 22.0 + 90) % 180 - 90
        return max(top + gain * min(point.offset_db - 1, knee_db - 1) - 4e-4 * distance ** 2, 0.5)
    return volts


@pytest.mark.parametrize("top, bound", [(1.55 - 0.08 - 0.003, False), (1.55 - 0.08 + 0.003, True)])
def test_stress_that_levels_off_just_under_or_over_the_limit(top, bound):
    # it levels off at top + 0.08 V: 3 mV under the limit binds nothing, 3 mV over binds below the knee
    bench = Formulae(levelling(top))
    found = optimise.allowed_drive(bench, "ss_hot", LIMIT)
    assert found.bound is bound
    if bound:
        assert LIMIT - optimise.RATING_TOLERANCE_V <= found.voltage_v <= LIMIT
        assert found.offset_db < 2.0
    else:
        assert found.offset_db == pytest.approx(optimise.RATING_CEILING_DB)
        assert found.voltage_v < LIMIT - optimise.RATING_TOLERANCE_V
    assert sum(bench.counts.values()) <= optimise.Plan().rating_runs


def test_an_unbound_corner_never_sets_the_rating_over_a_bound_one():
    class Two(Formulae):
        def points(self, stage, name, points, record, stress=False):
            self.stress = levelling(1.40) if name == "ss_hot" else peaks((0.0, 22.0, 1.57, 0.05, 0.0))
            return super().points(stage, name, points, record, stress)

    for names in (("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")):
        binding, allowed_by = optimise.rate(Two(), names, LIMIT)
        assert binding.corner == "ff_cold" and binding.bound
        assert not allowed_by["ss_hot"].bound
