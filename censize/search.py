import math
import shutil
from dataclasses import asdict, dataclass
from pathlib import Path

import optuna

from .jobs import Guard, Stopped, Talk, attend, end, heading, run, spawn, step

FINISHED = (optuna.trial.TrialState.COMPLETE, optuna.trial.TrialState.FAIL)


class SearchError(ValueError):
    pass


def number(value, name):
    """A finite figure as a float; anything else is a SearchError."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SearchError(f"{name} = {value!r} is not a number")
    return float(value)


@dataclass(frozen=True)
class Problem:
    """What a block gives the engine. space maps a name to (low, high) or to a tuple of more than two choices;
    figures is the dataclass that a trial returns; violations(figures) lists the bounds missed, constraints(figures)
    gives each bound's miss as a share (zero or less where it holds), objective(figures) a tuple whose first
    entry, in unit, is minimised and whose later entries break ties, and summary(figures) one line. A trial that
    raises one of failures has failed; any other exception stops the search."""
    name: str
    space: dict
    figures: type
    violations: object
    constraints: object
    objective: object
    summary: object
    failures: tuple = ()
    unit: str = ""

    def feasible(self, figures):
        return not self.violations(figures)

    def best(self, candidates):
        """The feasible figures of least objective; None without a feasible one."""
        return min((each for each in candidates if self.feasible(each)), key=self.objective, default=None)

    def figures_of(self, trial):
        found = trial.user_attrs.get("figures")
        return self.figures(**found) if found else None

    def ranking(self, found):
        """(number, *objective) of every feasible trial of a study, best first."""
        rows = []
        for trial in found.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,)):
            figures = self.figures_of(trial)
            if figures is not None and self.feasible(figures):
                rows.append((trial.number, *self.objective(figures)))
        return sorted(rows, key=lambda row: (*row[1:], row[0]))

    def leading(self, found):
        ranked = self.ranking(found)
        return ranked[0] if ranked else None

    def first_feasible(self, found):
        """Number of trials up to and including the first feasible one, or None."""
        for trial in sorted(found.get_trials(deepcopy=False), key=lambda trial: trial.number):
            figures = self.figures_of(trial) if trial.state == optuna.trial.TrialState.COMPLETE else None
            if figures is not None and self.feasible(figures):
                return trial.number + 1
        return None


def distributions(space):
    found = {}
    for name, values in space.items():
        if len(values) == 2:
            found[name] = optuna.distributions.FloatDistribution(*values)
        else:
            found[name] = optuna.distributions.CategoricalDistribution(values)
    return found


def study(folder, seed, name):
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    storage = optuna.storages.JournalStorage(optuna.storages.journal.JournalFileBackend(str(folder / "journal.jsonl")))
    sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True)
    return optuna.create_study(study_name=name, storage=storage, sampler=sampler, direction="minimize",
                               load_if_exists=True)


def search(problem, trial_figures, trials, seed, folder, jobs=2, start=(), progress=print):
    """TPE search of trials points of problem.space, jobs at a time, in a journal under folder that a later call
    resumes: a trial still running in the journal is run again. trial_figures(params, trial_folder) gives a
    trial's figures. start holds points (or is a function that gives them, called only for a new journal) that
    are run first. The batches are asked and told in trial order, so a seed and a number of jobs give the same
    trials on any machine. Every trial, and the start function, runs in a child process of its own; SIGINT,
    SIGTERM or SIGHUP ends them and raises Stopped, and the trials cut short stay running in the journal."""
    if isinstance(trials, bool) or not isinstance(trials, int) or trials < 1:
        raise SearchError(f"--trials {trials!r} must be a whole number 1 or more")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise SearchError(f"--seed {seed!r} must be a whole number 0 or more")
    folder = Path(folder)
    shapes = distributions(problem.space)
    talk = Talk(progress)
    spent = []
    with Guard() as guard:
        found = study(folder, seed, problem.name)
        if not found.trials:
            points = start
            if callable(start):
                if guard.signum is None:
                    child = spawn("start points", start, (), folder / "start")
                    attend([child], guard, talk)
                if guard.signum is not None:
                    raise Stopped(guard.signum, 0, trials)
                points = child.value()
            for params in points:
                found.enqueue_trial(params)

        while True:
            stored = found.get_trials(deepcopy=False)
            finished = sum(trial.state in FINISHED for trial in stored)
            if guard.signum is not None:
                raise Stopped(guard.signum, finished, trials)
            if finished >= trials:
                break
            batch = [optuna.trial.Trial(found, trial._trial_id) for trial in stored
                     if trial.state == optuna.trial.TrialState.RUNNING]
            batch += [found.ask(shapes) for _ in range(max(0, min(jobs - len(batch), trials - finished - len(batch))))]
            if guard.signum is not None:
                raise Stopped(guard.signum, finished, trials)

            # every trial runs in a child process whose session holds the tools it starts
            children = []
            try:
                for trial in batch:
                    place = folder / f"trial_{trial.number:03d}"
                    children.append(spawn(f"trial {trial.number}", _attempt,
                                          (trial_figures, dict(trial.params), place, problem.failures), place,
                                          "the trial"))
            except BaseException:
                end(children)
                raise
            attend(children, guard, talk)

            # after a stop a failed run may be the stop's own doing, so only whole figures are told
            pairs = sorted(zip(batch, children), key=lambda pair: pair[0].number)
            cut = [trial.number for trial, child in pairs
                   if not child.gave_value() or (guard.signum is not None and child.value()[0] is None)]
            whole = [(trial, child) for trial, child in pairs if trial.number not in cut]
            spent += [child.ended - child.started for _, child in whole]

            # the estimate counts the whole batch as done, because its trials ended together
            left = trials - finished - len(whole)
            for trial, child in whole:
                figures, error = child.value()
                finished += 1
                talk(f"trial {trial.number}: {_told(problem, found, trial, figures, error)}; best feasible so far: "
                     + _leader(problem, found) + f"; {finished} of {trials} trials done"
                     + _left(spent, left, jobs))
            if guard.signum is not None:
                raise Stopped(guard.signum, finished, trials, cut)
            for trial, child in pairs:
                if not child.gave_value():
                    child.value()
    return found


def time_left(spent, left, jobs):
    """Seconds for left more trials, jobs at a time, at the mean of the seconds spent by each finished trial."""
    return math.ceil(left / jobs) * sum(spent) / len(spent)


def _left(spent, left, jobs):
    if not left:
        return ""
    minutes = time_left(spent, left, jobs) / 60
    return ", less than a minute left" if minutes < 1 else f", about {minutes:.0f} min left"


def _leader(problem, found):
    leader = problem.leading(found)
    return f"trial {leader[0]}, {leader[1]:.2f} {problem.unit}".rstrip() if leader else "none"


def _told(problem, found, trial, figures, error):
    """Tell the journal a trial's figures, or its failure; the summary line."""
    if figures is None:
        trial.set_user_attr("failed", error)
        found.tell(trial, state=optuna.trial.TrialState.FAIL)
        return f"failed, {error}"
    try:
        value = problem.objective(figures)[0]
        trial.set_user_attr("figures", asdict(figures))
        trial.set_user_attr("violations", problem.violations(figures))
        for key, amount in problem.constraints(figures).items():
            trial.set_constraint(key, amount)
    except SearchError as garbled:
        trial.set_user_attr("failed", str(garbled))
        found.tell(trial, state=optuna.trial.TrialState.FAIL)
        return f"failed, {garbled}"
    found.tell(trial, value)
    return problem.summary(figures)


def _attempt(trial_figures, params, place, failures):
    """(figures, None) of one trial, or (None, the reason) where its run failed."""
    if place.exists():
        shutil.rmtree(place)
    place.mkdir(parents=True)
    try:
        return trial_figures(params, place), None
    except (SearchError, *failures) as error:
        return None, str(error)
