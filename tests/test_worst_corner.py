import importlib.util
import math
import shutil
import subprocess
from pathlib import Path

import pytest

from phoutphase import optimise
from phoutphase.optimise import OptimiseError, Row

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "worst_as_max.patch"
MODULE = ROOT / "src" / "phoutphase" / "optimise.py"
NAMES = ("tt", "ss_hot", "ff_cold")
PSAT = Row("psat", "min", 8.0)
STEADY = Row("steady", "max", 0.2)


# WORST CORNER
@pytest.mark.parametrize("order", [1, -1])
def test_lower_bound_takes_the_least_in_both_orders(order):
    names = NAMES[::order]
    figures = dict(zip(names, (11.46, 8.53, 12.65)[::order]))
    assert optimise.worst(PSAT, figures, names) == ("ss_hot", 8.53), \
        "the worst of a lower bound must be its least value"


@pytest.mark.parametrize("order", [1, -1])
def test_upper_bound_takes_the_greatest_in_both_orders(order):
    names = NAMES[::order]
    figures = dict(zip(names, (0.118, 0.182, 0.073)[::order]))
    assert optimise.worst(STEADY, figures, names) == ("ss_hot", 0.182), \
        "the worst of an upper bound must be its greatest value"


def test_a_tie_goes_to_the_first_corner_named():
    assert optimise.worst(PSAT, {"tt": 9.0, "ss_hot": 9.0, "ff_cold": 10.0}, NAMES)[0] == "tt"
    assert optimise.worst(PSAT, {"tt": 9.0, "ss_hot": 9.0, "ff_cold": 10.0}, NAMES[::-1])[0] == "ss_hot"


def test_a_missing_corner_fails():
    with pytest.raises(OptimiseError, match="row psat: no figure at ff_cold"):
        optimise.worst(PSAT, {"tt": 11.0, "ss_hot": 9.0}, NAMES)


def test_no_corner_fails():
    with pytest.raises(OptimiseError, match="no corner"):
        optimise.worst(PSAT, {"tt": 11.0}, ())


@pytest.mark.parametrize("garbled", [math.nan, math.inf, "8.5", None, True])
def test_a_garbled_figure_fails(garbled):
    with pytest.raises(OptimiseError, match="row psat at ss_hot"):
        optimise.worst(PSAT, {"tt": 11.0, "ss_hot": garbled, "ff_cold": 12.0}, NAMES)


def test_figures_of_corners_not_judged_are_left_out():
    assert optimise.worst(PSAT, {"tt": 11.0, "ss_hot": 1.0, "ff_cold": 12.0}, ("tt", "ff_cold")) == ("tt", 11.0)


# MARGINS
@pytest.mark.parametrize("value, sign", [(8.0 + 1e-9, 1), (8.0 - 1e-9, -1)])
def test_lower_bound_margin_just_past_its_limit(value, sign):
    assert math.copysign(1, optimise.margin(PSAT, value)) == sign
    assert optimise.margin(PSAT, value) == pytest.approx((value - 8.0) / 8.0)


@pytest.mark.parametrize("value, sign", [(0.2 - 1e-9, 1), (0.2 + 1e-9, -1)])
def test_upper_bound_margin_just_past_its_limit(value, sign):
    assert math.copysign(1, optimise.margin(STEADY, value)) == sign
    assert optimise.margin(STEADY, value) == pytest.approx((0.2 - value) / 0.2)


def test_margin_is_scaled_by_the_size_of_a_negative_limit():
    assert optimise.margin(Row("loss", "max", -2.0), -3.0) == pytest.approx(0.5)
    assert optimise.margin(Row("level", "min", -2.0), -3.0) == pytest.approx(-0.5)


def test_margin_of_a_garbled_figure_fails():
    with pytest.raises(OptimiseError, match="row psat"):
        optimise.margin(PSAT, math.nan)


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_names_its_row_and_corner_in_both_orders(order):
    rows = {"psat": PSAT, "steady": STEADY}
    figures = {"psat": {"tt": 11.46, "ss_hot": 8.53}, "steady": {"tt": 0.118, "ss_hot": 0.19}}
    chosen = ("psat", "steady")[::order]
    least = optimise.least_margin(rows, figures, ("tt", "ss_hot")[::order], chosen)
    assert least == (pytest.approx((0.2 - 0.19) / 0.2), "steady", "ss_hot")


def test_least_margin_without_a_row_fails():
    with pytest.raises(OptimiseError, match="row steady: no figure at tt"):
        optimise.least_margin({"psat": PSAT, "steady": STEADY}, {"psat": {"tt": 9.0}}, ("tt",), ("psat", "steady"))


# CONSTRAINTS
@pytest.mark.parametrize("value, feasible", [(4.77 + 1e-9, True), (4.77, True), (4.77 - 1e-9, False)])
def test_de_6db_just_past_the_seed(value, feasible):
    # the seed's worst-corner de_6db is the bound, scaled by the row's 18 %
    found = optimise.breach("min", value, 4.77, 18.0)
    assert (found <= 0) is feasible
    assert found == pytest.approx((4.77 - value) / 18.0)


@pytest.mark.parametrize("value, feasible", [(0.2 - 1e-9, True), (0.2 + 1e-9, False)])
def test_steady_just_past_its_row(value, feasible):
    assert (optimise.breach("max", value, 0.2, 0.2) <= 0) is feasible


@pytest.mark.parametrize("area, feasible", [(720000 - 1, True), (720000 + 1, False)])
def test_area_just_past_the_routing_share(area, feasible):
    limit = (1 - optimise.ROUTING_SHARE) * 800000
    assert limit == pytest.approx(720000)
    assert (optimise.breach("max", area, limit, limit) <= 0) is feasible


def test_constraint_of_a_garbled_figure_fails():
    with pytest.raises(OptimiseError, match="constraint"):
        optimise.breach("min", None, 4.77, 18.0)


# ROWS OF THE LOCKED TABLE
def test_rows_read_by_name():
    rows = optimise.read_rows()
    assert rows["psat"] == Row("psat", "min", 8.0)
    assert rows["steady"] == Row("steady", "max", 0.2)
    assert rows["soa"] == Row("soa", "max", 1.6)
    assert rows["area"].limit == 800000


@pytest.mark.parametrize("text, says", [
    ('[[spec]]\nname = "psat"\nmin = 8\n', "0 rows named steady"),
    ('[[spec]]\nname = "psat"\nmin = 8\n[[spec]]\nname = "psat"\nmin = 9\n', "2 rows named psat"),
    ('[[spec]]\nname = "psat"\nmin = 8\nmax = 20\n', "exactly one of min and max"),
    ('[[spec]]\nname = "psat"\nmin = "8"\n', "no usable min"),
    ('[[spec]\n', "not valid TOML"),
])
def test_garbled_limits_fail(tmp_path, text, says):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(OptimiseError, match=says):
        optimise.read_rows(path, ("psat", "steady"))


# PLANTED FAULT
def patched_module(tmp_path):
    copy = tmp_path / "copy"
    target = copy / MODULE.relative_to(ROOT)
    target.parent.mkdir(parents=True)
    shutil.copy(MODULE, target)
    done = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(FAULT)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    spec = importlib.util.spec_from_file_location("phoutphase.optimise_worst_as_max", target)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_fault_patch_says_it_is_deliberate():
    assert FAULT.read_text().lower().startswith("deliberate test bug")


def test_worst_as_max_picks_the_wrong_corner(tmp_path):
    module = patched_module(tmp_path)
    figures = {"tt": 11.46, "ss_hot": 8.53, "ff_cold": 12.65}
    assert optimise.worst(PSAT, figures, NAMES) == ("ss_hot", 8.53)
    assert module.worst(module.Row("psat", "min", 8.0), figures, NAMES) == ("ff_cold", 12.65)
    assert module.worst(module.Row("steady", "max", 0.2), {"tt": 0.1, "ss_hot": 0.3, "ff_cold": 0.2}, NAMES) == \
        ("ss_hot", 0.3)
