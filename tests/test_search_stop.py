import json
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import optuna
import pytest

from censize import search as engine

# a search of two trials, each an RC transient of some seconds in ngspice (tests/cases/search_stop.py), run
# as a command in a session of its own, stopped while both decks run and then run again to the end

SCRIPT = Path(__file__).parent / "cases/search_stop.py"
POLL_S = 0.1
POLLS = 900
RUNNING, COMPLETE = optuna.trial.TrialState.RUNNING, optuna.trial.TrialState.COMPLETE


def stat(pid):
    """(state, ppid, process group, session, start time, command) of a process, or None where it is gone."""
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return None
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    return fields[0], int(fields[1]), int(fields[2]), int(fields[3]), int(fields[19]), name


def table():
    found = {}
    for entry in os.scandir("/proc"):
        if entry.name.isdigit():
            info = stat(int(entry.name))
            if info is not None:
                found[int(entry.name)] = info
    return found


def descendants(root):
    processes = table()
    found, parents = {}, {root}
    while parents:
        children = {pid: info for pid, info in processes.items() if info[1] in parents and pid not in found}
        found.update(children)
        parents = set(children)
    return found


def alive(pid, info):
    now = stat(pid)
    return now is not None and now[4] == info[4] and now[0] != "Z"


def finish(process):
    for _ in range(POLLS):
        if process.poll() is not None:
            return process.communicate()
        time.sleep(POLL_S)
    os.killpg(process.pid, signal.SIGKILL)
    process.communicate()
    pytest.fail(f"{process.args} had not ended after {POLLS} polls")


def start(folder):
    return subprocess.Popen([sys.executable, str(SCRIPT), str(folder)], start_new_session=True,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


@pytest.mark.sim
@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGINT])
def test_a_stop_ends_every_run_and_the_same_command_resumes(tmp_path, number):
    folder = tmp_path / "search"
    process = start(folder)
    try:
        for _ in range(POLLS):
            found = descendants(process.pid)
            decks = sum(info[5] == "ngspice" and info[0] != "Z" for info in found.values())
            if decks == 2 or process.poll() is not None:
                break
            time.sleep(POLL_S)
        assert sum(info[5] == "ngspice" for info in found.values()) == 2, found

        # kill sends SIGTERM to the command, a terminal SIGINT to its whole foreground group
        if number == signal.SIGTERM:
            os.kill(process.pid, number)
        else:
            os.killpg(process.pid, number)
        out, err = finish(process)
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
            process.communicate()

    assert process.returncode == 128 + number
    assert err.splitlines()[-1] == (f"censize: stopped by {signal.Signals(number).name} with 0 of 2 trials done, "
                                    "trials 0, 1 cut short; run the same command again to resume")
    assert [pid for pid, info in found.items() if alive(pid, info)] == []
    groups = {info[2] for info in found.values()} | {info[3] for info in found.values()} | {process.pid}
    assert [pid for pid, info in table().items() if info[0] != "Z" and (info[2] in groups or info[3] in groups)] == []
    cut = engine.study(folder, 5, "rc").trials
    assert [trial.state for trial in cut] == [RUNNING, RUNNING]

    again = start(folder)
    out, err = finish(again)
    assert again.returncode == 0, err
    done = engine.study(folder, 5, "rc").trials
    assert [trial.state for trial in done] == [COMPLETE, COMPLETE]
    assert [trial.params for trial in done] == [trial.params for trial in cut]
    calls = [json.loads(line) for line in (folder / "calls.jsonl").read_text().splitlines()]
    assert sorted(calls, key=str) == sorted([trial.params for trial in cut] * 2, key=str)
    assert out.splitlines()[-1].endswith("; 2 of 2 trials done")
