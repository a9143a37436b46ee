"""Run ngspice decks in batch, in parallel, one ngspice thread each.

A deck is written into its own folder under build/, with a .spiceinit that selects HSPICE
compatibility (needed by the sky130 models) and one thread (several jobs at once with many
threads each run ~20x slower, toolflow.md).  Measurements are printed by the deck's .control
section as lines ``MEAS name = value``; anything else is the log.  A deck that fails, does not
converge or does not print a requested measurement raises SimulationError carrying the log path:
a failed simulation is never turned into a number.
"""
from __future__ import annotations

import fcntl
import math
import os
import re
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .paths import SKY130_LIB, build_dir

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset skywaterpdk\n"

_MEAS = re.compile(r"^MEAS\s+(\S+)\s*=\s*(\S+)", re.M)
_FATAL = re.compile(
    r"(timestep too small|singular matrix|simulation interrupted|"
    r"too few parameters|unknown subckt|could not find|no such vector|"
    r"error on line|fatal error|aborted|unable to find definition)",
    re.I,
)


class SimulationError(RuntimeError):
    def __init__(self, message: str, log: Path | None = None):
        self.log = log
        tail = ""
        if log is not None and log.exists():
            lines = log.read_text(errors="replace").splitlines()
            tail = "\n".join(lines[-25:])
        super().__init__(f"{message}" + (f"\n  log: {log}\n{tail}" if log else ""))


@dataclass
class Result:
    name: str
    meas: dict[str, float]
    log: Path
    wall: float
    cpu: float
    workdir: Path
    data: dict[str, list[float]] = field(default_factory=dict)

    def __getitem__(self, key: str) -> float:
        return self.meas[key]


def lib_line(section: str) -> str:
    """The .lib line for a process corner section (tt, ss, ff, sf, fs, tt_mm, mc, ...)."""
    return f".lib {SKY130_LIB} {section}"


def run(deck: str, name: str, subdir: str = "sim", expect: tuple[str, ...] = (),
        timeout: float = 1800.0) -> Result:
    """Write `deck` to build/<subdir>/<name>/deck.cir, run ngspice -b, parse MEAS lines."""
    wd = build_dir(subdir, name)
    # Two processes (pytest-xdist workers) may run a deck of the same name at once: the folder
    # lock makes them take turns instead of overwriting each other's deck and log.
    with open(wd / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        return _run_locked(wd, deck, name, expect, timeout)


def _run_locked(wd: Path, deck: str, name: str, expect: tuple[str, ...], timeout: float) -> Result:
    (wd / ".spiceinit").write_text(SPICEINIT)
    cir = wd / "deck.cir"
    cir.write_text(deck)
    log = wd / "ngspice.log"
    t0 = time.monotonic()
    out_path, err_path = wd / "stdout.txt", wd / "stderr.txt"
    with open(out_path, "w") as fo, open(err_path, "w") as fe:
        p = subprocess.Popen(["ngspice", "-b", "deck.cir"], cwd=wd, stdout=fo, stderr=fe,
                             env={**os.environ, "OMP_NUM_THREADS": "1"})
        # wait4 gives this child's own CPU time, even while other jobs run in parallel
        timer = threading.Timer(timeout, p.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(p.pid, 0)
        finally:
            timer.cancel()
    p.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - t0
    cpu = usage.ru_utime + usage.ru_stime
    stdout = out_path.read_text(errors="replace")
    text = stdout + "\n--- stderr ---\n" + err_path.read_text(errors="replace")
    log.write_text(text)
    if wall >= timeout:
        raise SimulationError(f"ngspice timed out after {timeout:.0f} s on {name}", log)
    meas: dict[str, float] = {}
    for k, v in _MEAS.findall(stdout):
        try:
            meas[k] = float(v)
        except ValueError:
            meas[k] = math.nan
    bad = _FATAL.search(text)
    if p.returncode != 0 or bad:
        why = bad.group(0) if bad else f"exit code {p.returncode}"
        raise SimulationError(f"ngspice failed on {name}: {why}", log)
    missing = [k for k in expect if k not in meas or not math.isfinite(meas[k])]
    if missing:
        raise SimulationError(f"ngspice on {name} gave no valid value for {', '.join(missing)}", log)
    return Result(name, meas, log, wall, cpu, wd)


def jobs() -> int:
    """How many ngspice jobs to run at once: the machine's cores (CHIMED_JOBS overrides)."""
    return int(os.environ.get("CHIMED_JOBS", os.cpu_count() or 2))


def run_many(decks: list[tuple[str, str]], subdir: str = "sim", expect: tuple[str, ...] = (),
             timeout: float = 1800.0) -> list[Result]:
    """Run several (name, deck) pairs in parallel; errors propagate after all have finished."""
    with ThreadPoolExecutor(max_workers=jobs()) as ex:
        futs = [ex.submit(run, d, n, subdir, expect, timeout) for n, d in decks]
        out, errs = [], []
        for f in futs:
            try:
                out.append(f.result())
            except SimulationError as e:
                errs.append(e)
        if errs:
            raise errs[0]
        return out


def read_table(path: Path) -> dict[str, list[float]]:
    """Read a `wrdata` file (columns x1 y1 x2 y2 ...) or a header-led whitespace table."""
    rows = [l.split() for l in Path(path).read_text().splitlines() if l.strip()]
    if not rows:
        raise SimulationError(f"empty data file {path}")
    try:
        [float(x) for x in rows[0]]
        header = [f"c{i}" for i in range(len(rows[0]))]
    except ValueError:
        header, rows = rows[0], rows[1:]
    cols: dict[str, list[float]] = {h: [] for h in header}
    for r in rows:
        for h, x in zip(header, r):
            cols[h].append(float(x))
    return cols
