"""The run's budget of cores, and the job slots that hold every tool process to it.

One budget for the whole run: the CPUs this process may use (``os.sched_getaffinity(0)``, which
a ``taskset`` or a container's cpuset narrows; ``CHIMED_JOBS`` may only lower it).  Every
simulator or layout tool chimed starts — ngspice, Magic, KLayout, netgen, xschem, OpenVAF — runs
inside a *job slot*; there are as many slots as the budget, shared by every process of the run
(pytest-xdist workers, the planted-fault runner's forks, their thread pools), so the run never has
more tool processes than cores, however many workers or threads wait for one.

The slots are the tokens of a named pipe, as GNU make's job server does: a slot is taken by
reading one byte and given back by writing it.  The first chimed process of a run (the pytest
controller, the ``chimed`` command) makes the pipe and fills it; its path goes to the children in
``CHIMED_JOBSERVER``.  A token lost with a killed process only narrows the run; it never widens it.

A process holds at most one slot per thread at a time (``slot`` refuses to nest: two nested waits
could deadlock when every slot is held by a waiter).  A tool that runs several threads of its own
(KLayout's DRC) takes one slot and as many more as are free at that moment (``extra``), never
waiting for them.

Hung tools: ``run`` kills a tool that has not ended after ``hang_after`` seconds and raises
ToolHung with its log.  That guard is sized far above the expected run (minutes for a run of
seconds); it is never a pass/fail criterion — a result is judged by what the tool printed.
"""
from __future__ import annotations

import atexit
import os
import shutil
import stat
import subprocess
import tempfile
import threading
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

ENV_FIFO = "CHIMED_JOBSERVER"
ENV_JOBS = "CHIMED_JOBS"
TOKEN = b"+"


class BudgetError(ValueError):
    """CHIMED_JOBS or the job server is not usable (the message names what and why)."""


class ToolHung(RuntimeError):
    """A tool ran past its hang guard and was killed (carries the log path)."""

    def __init__(self, message: str, log: Path | None = None):
        self.log = log
        super().__init__(message + (f"\n  log: {log}" if log else ""))


def cpus() -> int:
    """The CPUs this process may run on (affinity, not the machine's count)."""
    return len(os.sched_getaffinity(0))


def budget() -> int:
    """How many tool processes may run at once in this run: the CPUs of cpus(), or fewer when
    CHIMED_JOBS asks for fewer (a larger CHIMED_JOBS is refused, not obeyed)."""
    n = cpus()
    raw = os.environ.get(ENV_JOBS, "").strip()
    if not raw:
        return n
    try:
        j = int(raw)
    except ValueError:
        raise BudgetError(f"environment variable {ENV_JOBS}={raw!r}: not an integer "
                          f"(allowed 1..{n}, the CPUs this process may use)") from None
    if not 1 <= j <= n:
        raise BudgetError(f"environment variable {ENV_JOBS}={j}: outside 1..{n} (the CPUs this "
                          f"process may use, os.sched_getaffinity)")
    return j


# --------------------------------------------------------------------------------------------
# the job server
# --------------------------------------------------------------------------------------------
_lock = threading.Lock()
_fd: int | None = None          # blocking read/write end of the pipe, this process
_fd_pid: int | None = None
_owned: Path | None = None      # the folder of a pipe this process made (removed at exit)
_local = threading.local()
_held = 0                       # slots held by this process now (all threads)


def _is_fifo(p: str) -> bool:
    try:
        return stat.S_ISFIFO(os.stat(p).st_mode)
    except OSError:
        return False


def create(n: int | None = None, folder: Path | None = None) -> Path:
    """Make a job server with n slots (default budget()) and export it to children through
    CHIMED_JOBSERVER.  Returns the pipe's path."""
    global _fd, _fd_pid, _owned
    n = budget() if n is None else int(n)
    if n < 1:
        raise BudgetError(f"job server with {n} slots: at least 1 is needed")
    with _lock:
        d = Path(tempfile.mkdtemp(prefix="chimed-jobs-", dir=folder))
        fifo = d / "slots"
        os.mkfifo(fifo, 0o600)
        fd = os.open(fifo, os.O_RDWR)       # O_RDWR: never EOF, never blocks on open
        os.write(fd, TOKEN * n)
        _fd, _fd_pid, _owned = fd, os.getpid(), d
        os.environ[ENV_FIFO] = str(fifo)
        os.environ["CHIMED_JOBSERVER_SLOTS"] = str(n)
        creator = os.getpid()
        # only the maker removes it (a forked child inherits the atexit list)
        atexit.register(lambda: os.getpid() == creator and shutil.rmtree(d, True))
    return fifo


def ensure() -> Path:
    """The run's job server: the one named by CHIMED_JOBSERVER, else a new one of budget()."""
    global _fd, _fd_pid
    path = os.environ.get(ENV_FIFO)
    if path and _is_fifo(path):
        with _lock:
            if _fd is None or _fd_pid != os.getpid():
                # a forked child keeps its parent's descriptor (same pipe); a fresh process opens it
                if _fd is None:
                    _fd = os.open(path, os.O_RDWR)
                _fd_pid = os.getpid()
        return Path(path)
    return create()


def slots() -> int:
    """The number of slots of the run's job server (as it was made)."""
    ensure()
    return int(os.environ.get("CHIMED_JOBSERVER_SLOTS", budget()))


def _take(block: bool) -> bytes | None:
    path = ensure()
    if block:
        return os.read(_fd, 1)
    fd = os.open(path, os.O_RDWR | os.O_NONBLOCK)   # its own open file: O_NONBLOCK stays local
    try:
        return os.read(fd, 1) or None
    except BlockingIOError:
        return None
    finally:
        os.close(fd)


def _give(tok: bytes) -> None:
    os.write(_fd, tok)


def _count(d: int) -> None:
    global _held
    with _lock:
        _held += d


@contextmanager
def slot(extra: int = 0):
    """Hold one job slot (waiting for it), plus up to `extra` more that are free right now;
    yields the number held (1 + the extras got).  Refuses to nest in one thread."""
    if getattr(_local, "inside", False):
        raise RuntimeError("chimed.cores.slot: a thread that holds a job slot asked for another "
                           "(nested slots can deadlock the run); take the slot around the tool "
                           "call only")
    tok = _take(block=True)
    toks = [tok]
    for _ in range(max(0, extra)):
        t = _take(block=False)
        if t is None:
            break
        toks.append(t)
    _local.inside = True
    _count(len(toks))
    try:
        yield len(toks)
    finally:
        _local.inside = False
        _count(-len(toks))
        for t in toks:
            _give(t)


def try_slot() -> bytes | None:
    """Take one slot without waiting (None when all are held); give it back with give_back.
    For tests of the slot logic."""
    t = _take(block=False)
    if t is not None:
        _count(1)
    return t


def give_back(tok: bytes) -> None:
    _count(-1)
    _give(tok)


def held() -> int:
    """Slots held by this process now (all threads)."""
    with _lock:
        return _held


def describe() -> str:
    """One line on the budget, for the start of a run."""
    n = cpus()
    j = os.environ.get(ENV_JOBS)
    b = budget()
    return (f"core budget: {b} tool process(es) at once (os.sched_getaffinity: {n} CPU(s)"
            + (f", {ENV_JOBS}={j}" if j else "") + "); one ngspice thread each; "
            f"job server {os.environ.get(ENV_FIFO, '(not yet made)')}")


# --------------------------------------------------------------------------------------------
# running a tool inside a slot
# --------------------------------------------------------------------------------------------
@dataclass
class ToolRun:
    returncode: int
    stdout: str
    stderr: str
    wall: float
    cpu: float          # the child's own CPU (wait4), whatever else runs meanwhile


def run(cmd: list[str], cwd: Path, *, what: str, hang_after: float, log: Path | None = None,
        env: dict | None = None, extra_slots: int = 0, slots_cb=None,
        keep_output: bool = False) -> ToolRun:
    """Run `cmd` in `cwd` inside a job slot; stdout/stderr captured (and written to `log` when
    given).  Kills it and raises ToolHung after `hang_after` seconds (a hang guard, see the
    module docstring).  `extra_slots`: slots beyond the first to take if free (the number held
    is passed to slots_cb(n) -> list of extra arguments, e.g. a thread count).  keep_output:
    the raw streams stay in cwd as stdout.txt and stderr.txt."""
    import time
    cwd = Path(cwd)
    if keep_output:
        out_p, err_p = cwd / "stdout.txt", cwd / "stderr.txt"
    else:       # captured in temporary files (not in cwd, which may be the repository)
        fd_o, o = tempfile.mkstemp(prefix="chimed-tool-", suffix=".out")
        fd_e, e = tempfile.mkstemp(prefix="chimed-tool-", suffix=".err")
        os.close(fd_o)
        os.close(fd_e)
        out_p, err_p = Path(o), Path(e)
    hung = threading.Event()
    try:
        with slot(extra_slots) as n:
            full = list(cmd) + (list(slots_cb(n)) if slots_cb else [])
            t0 = time.monotonic()
            with open(out_p, "w") as fo, open(err_p, "w") as fe:
                p = subprocess.Popen(full, cwd=cwd, stdout=fo, stderr=fe,
                                     stdin=subprocess.DEVNULL,
                                     env=env if env is not None else dict(os.environ))

                def _kill():
                    hung.set()
                    p.kill()
                timer = threading.Timer(hang_after, _kill)
                timer.start()
                try:
                    # wait4: this child's own CPU, whatever else runs meanwhile
                    _, status, usage = os.wait4(p.pid, 0)
                finally:
                    timer.cancel()
            p.returncode = os.waitstatus_to_exitcode(status)
            wall = time.monotonic() - t0
        stdout = out_p.read_text(errors="replace")
        stderr = err_p.read_text(errors="replace")
    finally:
        if not keep_output:
            out_p.unlink(missing_ok=True)
            err_p.unlink(missing_ok=True)
    if log is not None:
        Path(log).write_text(" ".join(map(str, full)) + "\n" + stdout + "\n--- stderr ---\n"
                             + stderr)
    if hung.is_set():
        raise ToolHung(f"{what}: hung — killed after {hang_after:.0f} s (the hang guard; "
                       f"a normal run ends far sooner)", log)
    return ToolRun(p.returncode, stdout, stderr, wall, usage.ru_utime + usage.ru_stime)
