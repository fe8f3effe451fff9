import contextlib
import os
import pickle
import select
import signal
import sys
import threading
import time
import traceback
from pathlib import Path

HEARTBEAT_S = 120
POLL_S = 0.2
# polls after SIGTERM before whatever is left of a child's session gets SIGKILL
STOP_POLLS = 50
# a hangup stops the search too, because the children sit in sessions of their own that the terminal's
# SIGHUP never reaches
STOPS = (signal.SIGINT, signal.SIGTERM, signal.SIGHUP)
NOTE = "step.txt"

_running = {}
_guard = None
_note = None
_heading = ""


class Stopped(Exception):
    """A search or run ended by SIGINT, SIGTERM or SIGHUP. signum is the signal's number, finished the trials
    finished in the journal, trials the number asked for and cut the numbers of the trials cut short, which the
    journal keeps as running, so that the same command runs them again. finished and trials are None for a stop
    outside a search's trials."""

    def __init__(self, number, finished=None, trials=None, cut=()):
        self.signum = number
        self.finished = finished
        self.trials = trials
        self.cut = tuple(cut)
        text = f"stopped by {signal.Signals(number).name}"
        if trials is not None:
            text += f" with {finished} of {trials} trials done"
        if self.cut:
            text += (", trial " if len(self.cut) == 1 else ", trials ") + ", ".join(map(str, self.cut)) + " cut short"
        super().__init__(text + "; run the same command again to resume")


class ChildError(RuntimeError):
    pass


def step(text):
    """Note where the work of this child process is, for the heartbeat lines of the parent. Does nothing outside
    a child of this module."""
    if _note is None:
        return
    _note.parent.mkdir(parents=True, exist_ok=True)
    spare = _note.with_name(_note.name + ".new")
    spare.write_text(f"{_heading}: {text}" if _heading else text)
    os.replace(spare, _note)


def heading(text):
    """A heading that the later steps of this child are shown under."""
    global _heading
    if _note is not None:
        _heading = text


class Talk:
    """The progress function, and when it last printed."""

    def __init__(self, progress):
        self.progress = progress
        self.last = time.monotonic()

    def __call__(self, line):
        self.progress(line)
        self.last = time.monotonic()


class Guard:
    """SIGINT, SIGTERM and SIGHUP caught for the time of a search or run, unless they are ignored (nohup, a
    background job). The handler records the first signal and sends SIGTERM to the process group of every running
    child; it never raises, so that no journal write is cut in half. A guard entered inside another gives the
    outer one, so that a command can hold a guard across several searches and runs."""

    def __init__(self):
        self.signum = None
        self.previous = {}

    def __enter__(self):
        global _guard
        if _guard is not None:
            return _guard

        # a handler can be set from the main thread only
        if threading.current_thread() is threading.main_thread():
            for number in STOPS:
                if signal.getsignal(number) != signal.SIG_IGN:
                    self.previous[number] = signal.signal(number, self._catch)
        _guard = self
        return self

    def __exit__(self, *exc):
        global _guard
        if _guard is not self:
            return False
        for number, handler in self.previous.items():
            signal.signal(number, signal.SIG_DFL if handler is None else handler)
        self.previous = {}
        _guard = None
        return False

    def _catch(self, number, frame):
        if self.signum is None:
            self.signum = number
        for pid in list(_running):
            with contextlib.suppress(OSError):
                os.killpg(pid, signal.SIGTERM)


class Child:
    def __init__(self, name, place, into):
        self.name = name
        self.note = Path(place) / NOTE
        self.into = into
        self.pid = None
        self.reader = None
        self.data = bytearray()
        self.status = None
        self.outcome = None
        self.started = time.monotonic()
        self.ended = None

    def where(self):
        try:
            text = self.note.read_text().strip()
        except OSError:
            text = ""
        minutes = (time.monotonic() - self.started) / 60
        return f"{self.name}: {text or 'no step noted yet'}, {minutes:.0f} min into {self.into}"

    def read(self):
        while self.reader is not None:
            try:
                chunk = os.read(self.reader, 1 << 16)
            except BlockingIOError:
                return
            if not chunk:
                os.close(self.reader)
                self.reader = None
                return
            self.data += chunk

    def reap(self, block=False):
        if self.status is not None:
            return
        pid, status = os.waitpid(self.pid, 0 if block else os.WNOHANG)
        if pid == 0:
            return
        self.status = status
        self.ended = time.monotonic()
        _running.pop(self.pid, None)
        self.read()
        if self.reader is not None:
            os.close(self.reader)
            self.reader = None
        try:
            self.outcome = pickle.loads(bytes(self.data)) if self.data else None
        except Exception as error:
            self.outcome = ("raised", ChildError(f"{self.name}: unreadable result ({error})"), "")

        # a tool that outlived the child has nothing left to report to
        _kill(members(self.pid), signal.SIGKILL)

    def value(self):
        """The child's return value; its exception raised again here; ChildError where it gave no result."""
        if self.outcome is None:
            code = os.waitstatus_to_exitcode(self.status) if self.status is not None else None
            how = f"signal {-code}" if code is not None and code < 0 else f"exit code {code}"
            raise ChildError(f"{self.name} ended by {how} without a result")
        if self.outcome[0] == "raised":
            error, text = self.outcome[1:]
            if text:
                error.add_note(f"raised in the child process of {self.name}:\n{text.rstrip()}")
            raise error
        return self.outcome[1]

    def gave_value(self):
        return self.outcome is not None and self.outcome[0] == "value"


def spawn(name, function, args, place, into="the run"):
    """function(*args) in a forked child that leads a new session and so a new process group, which every tool it
    starts joins."""
    child = Child(name, place, into)
    child.note.unlink(missing_ok=True)
    sys.stdout.flush()
    sys.stderr.flush()
    reader, writer = os.pipe()
    blocked = signal.pthread_sigmask(signal.SIG_BLOCK, STOPS)
    try:
        pid = os.fork()
        if pid == 0:
            _child(function, args, child.note, reader, writer, blocked)
        os.close(writer)

        # the child says when its session stands, so that a stop never misses its group
        os.read(reader, 1)
        os.set_blocking(reader, False)
        child.pid, child.reader = pid, reader
        _running[pid] = child
    except BaseException:
        for each in (reader, writer):
            with contextlib.suppress(OSError):
                os.close(each)
        raise
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, blocked)
    return child


def _child(function, args, note, reader, writer, blocked):
    global _guard, _note, _heading
    try:
        # a session and not only a group, because signoff puts every tool in a process group of its own
        os.setsid()
        for number in STOPS:
            signal.signal(number, signal.SIG_DFL)
        signal.pthread_sigmask(signal.SIG_SETMASK, blocked)
        _running.clear()
        _guard = None
        os.close(reader)
        empty = os.open(os.devnull, os.O_RDONLY)
        os.dup2(empty, 0)
        os.close(empty)
        _note, _heading = note, ""
        os.write(writer, b"+")
        try:
            outcome = ("value", function(*args))
        except BaseException as error:
            outcome = ("raised", error, traceback.format_exc())
        try:
            data = pickle.dumps(outcome)
        except Exception:
            data = pickle.dumps(("raised", ChildError(f"{type(outcome[1]).__name__} {outcome[1]!r} does not pickle"),
                                 outcome[2] if len(outcome) > 2 else ""))
        view = memoryview(data)
        while view:
            view = view[os.write(writer, view):]
    finally:
        with contextlib.suppress(Exception):
            sys.stdout.flush()
            sys.stderr.flush()
        os._exit(0)


def attend(children, guard, talk):
    """Wait until every child has ended, printing where each is when talk has been quiet for HEARTBEAT_S. A stop
    signal, or a child that raised or gave no result, ends the others."""
    while True:
        for child in children:
            child.read()
            child.reap()
        running = [child for child in children if child.status is None]
        if not running:
            return
        if guard.signum is not None or any(not child.gave_value() for child in children if child.status is not None):
            end(children)
            return
        readers = [child.reader for child in running if child.reader is not None]
        if readers:
            select.select(readers, [], [], POLL_S)
        else:
            time.sleep(POLL_S)
        if time.monotonic() - talk.last >= HEARTBEAT_S:
            for child in running:
                talk(child.where())


def end(children):
    """SIGTERM to every process of the children's sessions, SIGKILL to what is left after STOP_POLLS polls, and
    every child joined."""
    for child in children:
        if child.status is None:
            with contextlib.suppress(OSError):
                os.killpg(child.pid, signal.SIGTERM)
    _kill([pid for child in children for pid in members(child.pid)], signal.SIGTERM)
    for _ in range(STOP_POLLS):
        for child in children:
            child.read()
            child.reap()
        if all(child.status is not None for child in children) and not any(members(child.pid) for child in children):
            return
        time.sleep(POLL_S)
    _kill([pid for child in children for pid in members(child.pid)], signal.SIGKILL)
    for child in children:
        child.reap(block=True)


def run(name, function, *args, place, progress=print):
    """function(*args) in a child process under a guard: its value, or its exception raised again here. A stop
    signal ends it and raises Stopped."""
    talk = Talk(progress)
    with Guard() as guard:
        if guard.signum is not None:
            raise Stopped(guard.signum)
        child = spawn(name, function, args, place)
        attend([child], guard, talk)
    if guard.signum is not None:
        raise Stopped(guard.signum)
    return child.value()


def members(session):
    """Live processes of a session, from /proc; a zombie is not counted."""
    found = []
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        try:
            text = Path(entry.path, "stat").read_text()
        except OSError:
            continue
        fields = text[text.rindex(")") + 2:].split()
        if int(fields[3]) == session and fields[0] != "Z":
            found.append(int(entry.name))
    return found


def _kill(pids, number):
    for pid in pids:
        with contextlib.suppress(OSError):
            os.kill(pid, number)
