import math
import multiprocessing
import shutil
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import optuna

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
    trials on any machine."""
    if isinstance(trials, bool) or not isinstance(trials, int) or trials < 1:
        raise SearchError(f"--trials {trials!r} must be a whole number 1 or more")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise SearchError(f"--seed {seed!r} must be a whole number 0 or more")
    folder = Path(folder)
    found = study(folder, seed, problem.name)
    if not found.trials:
        for params in start() if callable(start) else start:
            found.enqueue_trial(params)
    shapes = distributions(problem.space)

    while True:
        stored = found.get_trials(deepcopy=False)
        finished = sum(trial.state in FINISHED for trial in stored)
        if finished >= trials:
            break
        batch = [optuna.trial.Trial(found, trial._trial_id) for trial in stored
                 if trial.state == optuna.trial.TrialState.RUNNING]
        batch += [found.ask(shapes) for _ in range(max(0, min(jobs - len(batch), trials - finished - len(batch))))]
        work = [(trial_figures, dict(trial.params), folder / f"trial_{trial.number:03d}", problem.failures)
                for trial in batch]
        if len(work) == 1:
            results = [_attempt(*work[0])]
        else:
            # a block's model may hold the interpreter's lock, so trials run in processes of their own
            with ProcessPoolExecutor(len(work), mp_context=multiprocessing.get_context("fork")) as pool:
                results = list(pool.map(_attempt, *zip(*work)))
        for trial, (figures, error) in sorted(zip(batch, results), key=lambda pair: pair[0].number):
            if figures is None:
                trial.set_user_attr("failed", error)
                found.tell(trial, state=optuna.trial.TrialState.FAIL)
                line = f"failed, {error}"
            else:
                try:
                    value = problem.objective(figures)[0]
                    trial.set_user_attr("figures", asdict(figures))
                    trial.set_user_attr("violations", problem.violations(figures))
                    for key, amount in problem.constraints(figures).items():
                        trial.set_constraint(key, amount)
                except SearchError as garbled:
                    trial.set_user_attr("failed", str(garbled))
                    found.tell(trial, state=optuna.trial.TrialState.FAIL)
                    progress(f"trial {trial.number}: failed, {garbled}")
                    continue
                found.tell(trial, value)
                line = problem.summary(figures)
            leader = problem.leading(found)
            progress(f"trial {trial.number}: {line}; best feasible so far: "
                     + (f"trial {leader[0]}, {leader[1]:.2f} {problem.unit}".rstrip() if leader else "none"))
    return found


def _attempt(trial_figures, params, place, failures):
    """(figures, None) of one trial, or (None, the reason) where its run failed."""
    if place.exists():
        shutil.rmtree(place)
    place.mkdir(parents=True)
    try:
        return trial_figures(params, place), None
    except (SearchError, *failures) as error:
        return None, str(error)
