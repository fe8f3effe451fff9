from dataclasses import dataclass

import optuna
import pytest

from cases.search_case import START, Case, Stop
from censize import search as engine
from censize.ring import search

# the engine on the ring's problem, with figures that tests/cases/search_case.py works out from the point alone

def quiet(line):
    pass


def test_two_trials_then_a_third_from_the_journal(tmp_path):
    case = Case()
    found = engine.search(search.PROBLEM, case, 2, 7, tmp_path, jobs=1, start=[START], progress=quiet)
    assert len(found.trials) == 2 and case.calls[0] == START
    again = engine.search(search.PROBLEM, case, 3, 7, tmp_path, jobs=1, start=[START], progress=quiet)
    assert len(case.calls) == 3
    assert [trial.number for trial in again.trials] == [0, 1, 2]
    assert (tmp_path / "journal.jsonl").is_file()


def test_a_stopped_trial_runs_again_on_resumption(tmp_path):
    case = Case(stop_at=2)
    with pytest.raises(Stop):
        engine.search(search.PROBLEM, case, 2, 7, tmp_path, jobs=1, start=[START], progress=quiet)
    stopped = engine.study(tmp_path, 7, "ring_osc").trials
    assert [trial.state for trial in stopped] == [optuna.trial.TrialState.COMPLETE, optuna.trial.TrialState.RUNNING]
    rerun = Case()
    found = engine.search(search.PROBLEM, rerun, 2, 7, tmp_path, jobs=1, progress=quiet)
    assert rerun.calls == [case.calls[1]]
    assert [trial.state for trial in found.trials] == [optuna.trial.TrialState.COMPLETE] * 2


def test_a_seed_repeats_its_trials(tmp_path):
    first = engine.search(search.PROBLEM, Case(), 4, 3, tmp_path / "first", jobs=2, progress=quiet)
    second = engine.search(search.PROBLEM, Case(), 4, 3, tmp_path / "second", jobs=2, progress=quiet)
    assert [trial.params for trial in first.trials] == [trial.params for trial in second.trials]


def test_a_failed_run_is_a_failed_trial_and_never_best(tmp_path):
    failing = {**START, "mirror_l_um": 0.5}
    lines = []
    found = engine.search(search.PROBLEM, Case(), 2, 7, tmp_path, jobs=2, start=[failing, START], progress=lines.append)
    assert found.trials[0].state == optuna.trial.TrialState.FAIL
    assert "failed, ngspice printed no figure" in lines[0]
    assert search.PROBLEM.leading(found)[0] == 1


def test_progress_names_the_best_feasible_trial(tmp_path):
    narrow = {**START, "keeper_p": 0.9}
    lines = []
    engine.search(search.PROBLEM, Case(), 2, 7, tmp_path, jobs=1, start=[narrow, START], progress=lines.append)
    assert lines[0].startswith("trial 0: ") and lines[0].endswith("best feasible so far: none")
    assert "period_err_ps 9.00 at tt_27 above 7.84" in lines[0]
    assert lines[1].endswith("best feasible so far: trial 1, 69.00 uA")


@pytest.mark.parametrize("trials, seed", [(0, 1), (-3, 1), (2.5, 1), (2, -1), (2, "7"), (True, 1)])
def test_bad_trials_or_seed(tmp_path, trials, seed):
    with pytest.raises(engine.SearchError):
        engine.search(search.PROBLEM, Case(), trials, seed, tmp_path, progress=quiet)



def test_ranking_of_a_search_in_both_orders(tmp_path):
    wide, narrow = {**START, "core_p": 1.1}, {**START, "core_p": 0.9}
    first = engine.search(search.PROBLEM, Case(), 2, 7, tmp_path / "first", jobs=1, start=[wide, narrow], progress=quiet)
    second = engine.search(search.PROBLEM, Case(), 2, 7, tmp_path / "second", jobs=1, start=[narrow, wide], progress=quiet)
    assert [row[0] for row in search.PROBLEM.ranking(first)] == [1, 0]
    assert [row[0] for row in search.PROBLEM.ranking(second)] == [0, 1]


# a problem of no block: the engine needs nothing of the ring

@dataclass
class Point:
    x: float
    load: float


def _well(params, place):
    if params["x"] > 0.9:
        raise ValueError("outside the model")
    return Point(x=params["x"], load=(params["x"] - 0.3) ** 2)


BOWL = engine.Problem(name="bowl", space={"x": (0.0, 1.0)}, figures=Point,
                      violations=lambda point: ["x below 0.1"] if point.x < 0.1 else [],
                      constraints=lambda point: {"x": 0.1 - point.x}, objective=lambda point: (point.load,),
                      summary=lambda point: f"x {point.x:.3f}", failures=(ValueError,))


def test_a_problem_of_no_block_runs(tmp_path):
    lines = []
    found = engine.search(BOWL, _well, 6, 5, tmp_path, jobs=2, start=[{"x": 0.05}, {"x": 0.95}, {"x": 0.3}],
                          progress=lines.append)
    assert [trial.state for trial in found.trials[:3]] == [optuna.trial.TrialState.COMPLETE,
                                                           optuna.trial.TrialState.FAIL, optuna.trial.TrialState.COMPLETE]
    assert BOWL.leading(found)[0] == 2
    assert BOWL.first_feasible(found) == 3
    assert lines[0] == "trial 0: x 0.050; best feasible so far: none"
    assert lines[2].endswith("best feasible so far: trial 2, 0.00")


def test_best_of_a_problem_in_both_orders():
    low, high, outside = Point(0.3, 0.0), Point(0.5, 0.04), Point(0.05, 0.0)
    assert BOWL.best([low, high]) is low and BOWL.best([high, low]) is low
    assert BOWL.best([outside, high]) is high and BOWL.best([outside]) is None
