import os
import signal
import subprocess
import time
from dataclasses import dataclass

import optuna
import pytest

from cases.search_case import START, Case, Stop
from cases.search_record import Recorded
from censize import jobs
from censize import search as engine
from censize.ring import search

# the engine on the ring's problem, with figures that tests/cases/search_case.py works out from the point alone

def quiet(line):
    pass


def test_two_trials_then_a_third_from_the_journal(tmp_path):
    case = Recorded(tmp_path / "calls.jsonl")
    found = engine.search(search.PROBLEM, case, 2, 7, tmp_path, jobs=1, start=[START], progress=quiet)
    assert len(found.trials) == 2 and case.recorded()[0] == START
    again = engine.search(search.PROBLEM, case, 3, 7, tmp_path, jobs=1, start=[START], progress=quiet)
    assert len(case.recorded()) == 3
    assert [trial.number for trial in again.trials] == [0, 1, 2]
    assert (tmp_path / "journal.jsonl").is_file()


def test_a_stopped_trial_runs_again_on_resumption(tmp_path):
    case = Recorded(tmp_path / "calls.jsonl", stop_at=2)
    with pytest.raises(Stop):
        engine.search(search.PROBLEM, case, 2, 7, tmp_path, jobs=1, start=[START], progress=quiet)
    stopped = engine.study(tmp_path, 7, "ring_osc").trials
    assert [trial.state for trial in stopped] == [optuna.trial.TrialState.COMPLETE, optuna.trial.TrialState.RUNNING]
    rerun = Recorded(tmp_path / "rerun.jsonl")
    found = engine.search(search.PROBLEM, rerun, 2, 7, tmp_path, jobs=1, progress=quiet)
    assert rerun.recorded() == [case.recorded()[1]]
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
    assert lines[0].startswith("trial 0: ") and "; best feasible so far: none; 1 of 2 trials done, " in lines[0]
    assert "period_err_ps 9.00 at tt_27 above 7.84" in lines[0]
    assert lines[1].endswith("best feasible so far: trial 1, 69.00 uA; 2 of 2 trials done")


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
    assert lines[0] == "trial 0: x 0.050; best feasible so far: none; 1 of 6 trials done, less than a minute left"
    assert "; best feasible so far: trial 2, 0.00; 3 of 6 trials done, " in lines[2]


def test_best_of_a_problem_in_both_orders():
    low, high, outside = Point(0.3, 0.0), Point(0.5, 0.04), Point(0.05, 0.0)
    assert BOWL.best([low, high]) is low and BOWL.best([high, low]) is low
    assert BOWL.best([outside, high]) is high and BOWL.best([outside]) is None


# child processes, heartbeat and stops

def _slow(params, place):
    engine.step("bench at tt_27")
    time.sleep(1.5)
    return _well(params, place)


def test_heartbeat_names_the_step_of_each_running_trial(tmp_path, monkeypatch):
    monkeypatch.setattr(jobs, "HEARTBEAT_S", 0.3)
    lines = []
    engine.search(BOWL, _slow, 2, 5, tmp_path, jobs=2, start=[{"x": 0.2}, {"x": 0.4}], progress=lines.append)
    assert "trial 0: bench at tt_27, 0 min into the trial" in lines
    assert "trial 1: bench at tt_27, 0 min into the trial" in lines
    assert lines[-2].startswith("trial 0: x 0.200;") and lines[-1].startswith("trial 1: x 0.400;")


def _slow_start():
    engine.heading("start point 0")
    engine.step("keeper width")
    time.sleep(1.5)
    return [{"x": 0.2}]


def test_heartbeat_of_the_start_points_shows_their_heading(tmp_path, monkeypatch):
    monkeypatch.setattr(jobs, "HEARTBEAT_S", 0.3)
    lines = []
    engine.search(BOWL, _well, 1, 5, tmp_path, jobs=1, start=_slow_start, progress=lines.append)
    assert "start points: start point 0: keeper width, 0 min into the run" in lines


def test_a_quiet_search_prints_no_heartbeat(tmp_path):
    lines = []
    engine.search(BOWL, _slow, 2, 5, tmp_path, jobs=2, progress=lines.append)
    assert len(lines) == 2


def test_a_step_outside_a_child_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    engine.heading("start point 0")
    engine.step("keeper width")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("spent, left, jobs_at_once, seconds", [
    ([300.0, 420.0], 32, 2, 16 * 360.0), ([420.0, 300.0], 32, 2, 16 * 360.0),
    ([300.0, 420.0], 3, 2, 2 * 360.0), ([300.0], 3, 1, 900.0), ([300.0, 420.0], 1, 4, 360.0)])
def test_time_left(spent, left, jobs_at_once, seconds):
    assert engine.time_left(spent, left, jobs_at_once) == pytest.approx(seconds)


def test_the_estimate_ends_each_trial_line(tmp_path):
    # the batch's trials end together, so the last batch gives no time left from its first line on
    lines = []
    engine.search(BOWL, _well, 4, 5, tmp_path, jobs=2, progress=lines.append)
    assert [line.split("; ")[-1] for line in lines] == ["1 of 4 trials done, less than a minute left",
                                                        "2 of 4 trials done, less than a minute left",
                                                        "3 of 4 trials done",
                                                        "4 of 4 trials done"]
    assert engine._left([600.0, 720.0], 5, 2) == ", about 33 min left"
    assert engine._left([50.0], 1, 1) == ", less than a minute left"
    assert engine._left([60.0], 1, 1) == ", about 1 min left"


def _strange(params, place):
    if params["x"] < 0.5:
        raise KeyError("no such corner")
    (place / "began").touch()
    time.sleep(60)
    (place / "ended").touch()
    return _well(params, place)


def test_an_unexpected_exception_in_a_child_stops_the_search(tmp_path):
    with pytest.raises(KeyError, match="no such corner") as raised:
        engine.search(BOWL, _strange, 2, 5, tmp_path, jobs=2, start=[{"x": 0.2}, {"x": 0.7}], progress=quiet)
    assert any("raised in the child process of trial 0" in note for note in raised.value.__notes__)
    states = [trial.state for trial in engine.study(tmp_path, 5, "bowl").trials]
    assert states == [optuna.trial.TrialState.RUNNING] * 2
    assert not (tmp_path / "trial_001/ended").exists()


def test_a_child_without_a_result_stops_the_search(tmp_path):
    def vanish(params, place):
        os._exit(3)

    with pytest.raises(jobs.ChildError, match="trial 0 ended by exit code 3 without a result"):
        engine.search(BOWL, vanish, 1, 5, tmp_path, jobs=1, progress=quiet)


def test_an_unexpected_exception_of_the_start_function_stops_the_search(tmp_path):
    def broken():
        raise KeyError("no start")

    with pytest.raises(KeyError, match="no start"):
        engine.search(BOWL, _well, 1, 5, tmp_path, jobs=1, start=broken, progress=quiet)
    assert engine.study(tmp_path, 5, "bowl").trials == []


@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGINT, signal.SIGHUP])
def test_a_signal_between_batches_stops_before_the_next(tmp_path, number):
    before = signal.getsignal(number)

    def told(line):
        os.kill(os.getpid(), number)

    with pytest.raises(engine.Stopped) as stopped:
        engine.search(BOWL, _well, 3, 5, tmp_path, jobs=1, start=[{"x": 0.2}], progress=told)
    assert (stopped.value.signum, stopped.value.finished, stopped.value.trials, stopped.value.cut) == (number, 1, 3, ())
    assert [trial.state for trial in engine.study(tmp_path, 5, "bowl").trials] == [optuna.trial.TrialState.COMPLETE]
    assert signal.getsignal(number) is before


def test_a_signal_under_an_outer_guard_stops_the_next_run(tmp_path):
    before = signal.getsignal(signal.SIGTERM)
    with jobs.Guard() as outer:
        assert engine.run("double", _twice, 4, place=tmp_path / "first", progress=quiet) == 8
        os.kill(os.getpid(), signal.SIGTERM)
        assert outer.signum == signal.SIGTERM
        with pytest.raises(engine.Stopped):
            engine.run("double", _twice, 5, place=tmp_path / "second", progress=quiet)
        with pytest.raises(engine.Stopped) as stopped:
            engine.search(BOWL, _well, 1, 5, tmp_path / "search", jobs=1, start=_slow_start, progress=quiet)
        assert signal.getsignal(signal.SIGTERM) == outer._catch
    assert stopped.value.finished == 0 and not (tmp_path / "second").exists() and not (tmp_path / "search/start").exists()
    assert signal.getsignal(signal.SIGTERM) is before


def test_an_ignored_signal_stays_ignored(tmp_path):
    before = signal.signal(signal.SIGHUP, signal.SIG_IGN)
    try:
        found = engine.search(BOWL, _well, 2, 5, tmp_path, jobs=1, start=[{"x": 0.2}],
                              progress=lambda line: os.kill(os.getpid(), signal.SIGHUP))
        assert signal.getsignal(signal.SIGHUP) == signal.SIG_IGN
    finally:
        signal.signal(signal.SIGHUP, before)
    assert len(found.trials) == 2


def _stubborn(params, place):
    # a group of its own, as signoff starts its tools, and deaf to SIGTERM
    tool = subprocess.Popen(["sh", "-c", "trap '' TERM; sleep 60"], process_group=0)
    (place / "session").write_text(str(os.getsid(0)))
    engine.step("stubborn tool")
    tool.wait()
    return _well(params, place)


def test_a_tool_deaf_to_sigterm_gets_sigkill(tmp_path, monkeypatch):
    monkeypatch.setattr(jobs, "HEARTBEAT_S", 0.3)
    monkeypatch.setattr(jobs, "STOP_POLLS", 5)

    def told(line):
        if "stubborn tool" in line:
            os.kill(os.getpid(), signal.SIGTERM)

    with pytest.raises(engine.Stopped) as stopped:
        engine.search(BOWL, _stubborn, 1, 5, tmp_path, jobs=1, start=[{"x": 0.2}], progress=told)
    assert stopped.value.cut == (0,)
    session = int((tmp_path / "trial_000/session").read_text())
    assert jobs.members(session) == []
    assert [trial.state for trial in engine.study(tmp_path, 5, "bowl").trials] == [optuna.trial.TrialState.RUNNING]


def test_stopped_says_how_to_resume():
    assert str(engine.Stopped(15, 1, 2, [1])) == ("stopped by SIGTERM with 1 of 2 trials done, trial 1 cut short; "
                                                  "run the same command again to resume")
    assert str(engine.Stopped(2, 3, 40, [3, 4])) == ("stopped by SIGINT with 3 of 40 trials done, trials 3, 4 cut "
                                                     "short; run the same command again to resume")
    assert str(engine.Stopped(2)) == "stopped by SIGINT; run the same command again to resume"


def _twice(value):
    engine.step("doubling")
    return 2 * value


def _refused(value):
    raise engine.SearchError(f"{value} refused")


def test_a_run_in_a_child_gives_its_value_or_its_exception(tmp_path):
    assert engine.run("double", _twice, 21, place=tmp_path, progress=quiet) == 42
    assert (tmp_path / "step.txt").read_text() == "doubling"
    with pytest.raises(engine.SearchError, match="7 refused"):
        engine.run("refuse", _refused, 7, place=tmp_path, progress=quiet)
