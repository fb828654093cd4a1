import os
import subprocess
import sys
from pathlib import Path

import optuna
import pytest
from optuna.trial import TrialState

from phoutphase import optimise

ROOT = Path(__file__).resolve().parents[1]
ENTRY_POINT = Path(sys.executable).parent / "phoutphase"
PLAN = "tests/cases/optimise_tt.toml"
DEVICES = "tests/cases/devices"


def optimise_command(folder, *arguments, spec="spec/pa10g.toml", study="ci", environment=None):
    command = [str(ENTRY_POINT), "optimise", spec, "--devices", DEVICES, "--plan", PLAN, "--study", study,
               "--storage", storage(folder, study), "--build-dir", str(folder), *arguments]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment or os.environ)


def storage(folder, study="ci"):
    return f"sqlite:///{folder}/{study}.db"


def load(folder, study="ci"):
    return optuna.load_study(study_name=study, storage=storage(folder, study))


# THE CI CASE: FOUR TRIALS AT TT IN TWO CALLS
@pytest.fixture(scope="module")
def ci_case(tmp_path_factory):
    folder = tmp_path_factory.mktemp("optimise")
    first = optimise_command(folder, "--trials", "2", "--workers", "2")
    second = optimise_command(folder, "--trials", "2", "--workers", "2")
    return folder, first, second


def test_ci_case_runs_four_trials(ci_case):
    folder, first, second = ci_case
    assert first.returncode == 0, first.stdout + first.stderr
    assert second.returncode == 0, second.stdout + second.stderr
    assert len(load(folder).trials) == 4


def test_second_call_adds_to_the_stored_study(ci_case):
    folder, first, second = ci_case
    assert first.stdout.strip().splitlines()[-1].startswith("phoutphase optimise: 2 trials, ")
    assert second.stdout.strip().splitlines()[-1].startswith("phoutphase optimise: 4 trials, ")
    assert [trial.number for trial in load(folder).trials] == [0, 1, 2, 3]


def test_progress_line_counts_every_state(ci_case):
    folder, first, second = ci_case
    line = second.stdout.strip().splitlines()[-1]
    assert " complete, " in line and " pruned, " in line and " failed" in line
    assert "best margin " in line or "no feasible trial yet" in line


def test_seed_runs_first_and_once(ci_case):
    folder, _, _ = ci_case
    trials = load(folder).trials
    seeds = [trial for trial in trials if trial.user_attrs.get("seed")]
    assert [trial.number for trial in seeds] == [0]
    assert seeds[0].params == optimise.seed_values((ROOT / "spec" / "pa10g.toml").read_text())


def test_seed_that_fails_a_row_still_completes(ci_case):
    folder, _, _ = ci_case
    study = load(folder)
    seed = study.trials[0]
    assert seed.state == TrialState.COMPLETE
    assert seed.value < 0
    assert seed.user_attrs["least"].startswith(f"{seed.value:+.4f} (")
    assert min(seed.user_attrs["margins"].values()) == pytest.approx(seed.value)
    assert seed.constraints["de_6db"] == 0
    assert sum(trial.state == TrialState.COMPLETE for trial in study.trials) >= 1


def test_each_trial_has_its_own_folder_spec_and_design(ci_case):
    folder, _, _ = ci_case
    folders = [Path(trial.user_attrs["folder"]) for trial in load(folder).trials]
    assert len(set(folders)) == 4
    for trial in load(folder).trials:
        if trial.state == TrialState.COMPLETE:
            place = Path(trial.user_attrs["folder"])
            assert (place / "spec.toml").is_file()
            assert (place / "pa_cell.toml").read_text().startswith(
                f"# Made by `phoutphase size {place / 'spec.toml'}`")
            assert (place / "netlist" / "pa_cell.spice").is_file()


def test_completed_trials_hold_their_figures_and_constraints(ci_case):
    folder, _, _ = ci_case
    for trial in load(folder).trials:
        if trial.state != TrialState.COMPLETE:
            continue
        assert set(trial.constraints) == {"area", "de_6db", "steady"}
        assert set(trial.user_attrs["margins"]) == set(optimise.OBJECTIVE_ROWS)
        assert trial.intermediate_values.keys() == {optimise.PRUNE_STEP}
        assert trial.user_attrs["rated_dbm"] <= min(trial.user_attrs["allowed_dbm"].values())


def test_adopted_design_names_its_study_seed_and_trial(ci_case, tmp_path):
    folder, _, _ = ci_case
    out = tmp_path / "pa_cell.toml"
    done = optimise_command(folder, "--adopt", "0", "--out", str(out))
    assert done.returncode == 0, done.stderr
    first, rest = out.read_text().split("\n", 1)
    assert first.startswith("# Adopted from study ci, tpe sampler with seed 1, trial 0 (least margin ")
    trial = Path(load(folder).trials[0].user_attrs["folder"])
    assert rest.split("\n", 1)[1] == (trial / "pa_cell.toml").read_text().split("\n", 1)[1]


def test_adopting_a_trial_that_does_not_exist_fails(ci_case, tmp_path):
    folder, _, _ = ci_case
    done = optimise_command(folder, "--adopt", "9", "--out", str(tmp_path / "pa_cell.toml"))
    assert done.returncode == 1
    assert "has no trial 9" in done.stderr
    assert not (tmp_path / "pa_cell.toml").exists()


def test_another_sampler_on_the_stored_study_is_refused(ci_case):
    folder, _, _ = ci_case
    done = optimise_command(folder, "--sampler", "random")
    assert done.returncode == 1
    assert "made with other sampler" in done.stderr


# FAILED TRIALS
def test_garbled_spec_is_a_failed_trial_with_its_message(tmp_path):
    spec = tmp_path / "spec.toml"
    spec.write_text((ROOT / "spec" / "pa10g.toml").read_text().replace("[point]", "[point", 1))
    done = optimise_command(tmp_path, "--trials", "1", spec=str(spec), study="garbled")
    assert done.returncode == 1
    assert "the seed, trial 0, did not complete" in done.stderr
    trial = load(tmp_path, "garbled").trials[0]
    assert trial.state == TrialState.FAIL
    assert trial.value is None
    assert "not valid TOML" in trial.user_attrs["failure"]


def test_failed_simulation_is_a_failed_trial_with_its_message(tmp_path):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text("#!/bin/sh\necho 'deliberately broken ngspice' >&2\nexit 3\n")
    fake.chmod(0o755)
    environment = dict(os.environ, PATH=f"{bin_folder}:{os.environ['PATH']}")
    done = optimise_command(tmp_path, "--trials", "1", study="broken", environment=environment)
    assert done.returncode == 1
    trial = load(tmp_path, "broken").trials[0]
    assert trial.state == TrialState.FAIL
    assert trial.value is None
    assert "ngspice exited with 3" in trial.user_attrs["failure"]
    assert "deliberately broken ngspice" in trial.user_attrs["failure"]


# PRUNING
class Trial:
    def __init__(self, prune):
        self.prune = prune
        self.reported = []
        self.user_attrs = {}

    def report(self, value, step):
        self.reported.append((step, value))

    def should_prune(self):
        return self.prune

    def set_user_attr(self, name, value):
        self.user_attrs[name] = value


def test_a_trial_below_the_median_is_pruned_after_the_screen():
    trial = Trial(prune=True)
    with pytest.raises(optuna.TrialPruned, match="below the median"):
        optimise.StudyHooks(trial, seed=False).screened(-0.5)
    assert trial.reported == [(optimise.PRUNE_STEP, -0.5)]
    assert "below the median" in trial.user_attrs["pruned"]


def test_the_seed_is_never_pruned():
    trial = Trial(prune=True)
    optimise.StudyHooks(trial, seed=True).screened(-0.5)
    assert trial.reported == [(optimise.PRUNE_STEP, -0.5)]


def test_a_trial_above_the_median_goes_on():
    optimise.StudyHooks(Trial(prune=False), seed=False).screened(0.1)


def test_pruner_holds_the_median_of_completed_trials():
    study = optuna.create_study(direction="maximize", pruner=optuna.pruners.MedianPruner(
        n_startup_trials=optimise.PRUNE_AFTER, n_warmup_steps=0))
    for value in (0.1, 0.2, 0.3, 0.4):
        trial = study.ask()
        trial.report(value, optimise.PRUNE_STEP)
        study.tell(trial, value)
    for value, pruned in ((0.24, True), (0.26, False)):
        trial = study.ask()
        trial.report(value, optimise.PRUNE_STEP)
        assert bool(trial.should_prune()) is pruned
        study.tell(trial, state=TrialState.PRUNED if pruned else TrialState.COMPLETE, values=None if pruned else value)


def test_a_trial_whose_area_breaks_its_constraint_is_pruned_before_any_run():
    trial = Trial(prune=False)
    with pytest.raises(optuna.TrialPruned, match="area"):
        optimise.StudyHooks(trial, seed=False).infeasible("the estimated area lies above the limit")
    assert trial.user_attrs["pruned"] == "the estimated area lies above the limit"


def test_a_trial_that_the_sizing_predicts_short_of_psat_is_pruned_with_the_prediction():
    trial = Trial(prune=False)
    with pytest.raises(optuna.TrialPruned, match="predicts Psat"):
        optimise.StudyHooks(trial, seed=False).predicted(-0.25, "the sizing predicts Psat 6.00 dBm")
    assert trial.reported == [(optimise.PRUNE_STEP, -0.25)]
    assert trial.user_attrs["pruned"] == "the sizing predicts Psat 6.00 dBm"


def test_a_seed_that_the_sizing_predicts_short_of_psat_fails():
    trial = Trial(prune=False)
    with pytest.raises(optimise.OptimiseError, match="predicts Psat"):
        optimise.StudyHooks(trial, seed=True).predicted(-0.25, "the sizing predicts Psat 6.00 dBm")
    assert trial.reported == []


# THE TRIALS THAT --check-rating RATES AT EVERY CORNER
def stored_study(places):
    """A study in memory whose trials sit at these normalised places of the first two knobs; trial 0 is the seed."""
    study = optuna.create_study(direction="maximize")
    first, second = optimise.KNOBS[:2]
    distributions = {knob.name: optuna.distributions.FloatDistribution(knob.low, knob.high) for knob in (first, second)}
    for number, (x, y, rated) in enumerate(places):
        params = {first.name: first.low + x * (first.high - first.low),
                  second.name: second.low + y * (second.high - second.low)}
        attrs = {"seed": True} if number == 0 else {}
        if rated:
            attrs["rated_dbm"] = 1.0
        study.add_trial(optuna.trial.create_trial(params=params, distributions=distributions, value=0.0,
                                                  user_attrs=attrs))
    return study


@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1)])
def test_farthest_rated_trials_in_either_order(order):
    places = {1: (0.5, 0.6, True), 2: (0.9, 0.9, True), 3: (0.1, 0.5, True)}
    study = stored_study([(0.5, 0.5, True)] + [places[number] for number in order])
    seed = study.trials[0]
    chosen, distance = optimise.farthest(study, 2, seed)
    # 2 lies 0.566 from the seed, 3 lies 0.4 and 1 lies 0.1
    numbers = [order.index(place) + 1 for place in (2, 3)]
    assert [trial.number for trial in chosen] == numbers
    assert distance(chosen[0]) == pytest.approx(0.4 * 2 ** 0.5)


def test_a_trial_that_was_not_rated_is_not_chosen():
    study = stored_study([(0.5, 0.5, True), (1.0, 1.0, False), (0.6, 0.6, True)])
    chosen, _ = optimise.farthest(study, 2, study.trials[0])
    assert [trial.number for trial in chosen] == [2]
