"""Run ngspice decks in batch, in parallel, one ngspice thread each.

A deck is written into its own folder under build/ (the worker's own build folder under
pytest), with a .spiceinit that selects HSPICE
compatibility (needed by the sky130 models) and one thread (several jobs at once with many
threads each run ~20x slower, toolflow.md).  Measurements are printed by the deck's .control
section as lines ``MEAS name = value``; anything else is the log.  A deck that fails, does not
converge or does not print a requested measurement raises SimulationError carrying the log path:
a failed simulation is never turned into a number.
"""
from __future__ import annotations

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import cores
from .paths import build_dir

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset skywaterpdk\n"

_MEAS = re.compile(r"^MEAS\s+(\S+)\s*=\s*(\S+)", re.M)
_FATAL = re.compile(
    r"(timestep too small|singular matrix|simulation interrupted|"
    r"too few parameters|unknown subckt|could not find|no such vector|"
    r"error on line|fatal error|aborted|unable to find definition)",
    re.I,
)


# A pause the deck asked for (``stop when …`` then ``resume``: chimed/benches/simcost.py) prints
# these lines; it is not a failure (the run resumes and must still print what it was expected to).
# A pause that no `resume` of the deck ends is one (the run stopped part-way).
_PAUSE = re.compile(r"^\d+ : condition met: stop\b[^\n]*\n+doAnalyses: pause requested\s*\n+"
                    r"(?:tran )?simulation interrupted[^\n]*$", re.M)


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
    from .paths import SKY130_LIB
    return f".lib {SKY130_LIB} {section}"


def run(deck: str, name: str, subdir: str = "sim", expect: tuple[str, ...] = (),
        timeout: float = 1800.0, files: dict[str, str] | None = None) -> Result:
    """Write `deck` to build/<subdir>/<name>/deck.cir, run ngspice -b in a job slot
    (chimed.cores), parse MEAS lines.  `timeout` is a hang guard only (see chimed.cores): a run
    past it is killed and reported as hung, with its log.  `files`: further files the deck
    reads (name → text), written beside it."""
    wd = build_dir(subdir, name)
    (wd / ".spiceinit").write_text(SPICEINIT)
    for fn, text in (files or {}).items():
        if "/" in fn or fn in ("deck.cir", ".spiceinit"):
            raise ValueError(f"ngspice.run: extra file name {fn!r} must be a plain name other "
                             f"than deck.cir and .spiceinit")
        (wd / fn).write_text(text)
    (wd / "deck.cir").write_text(deck)
    log = wd / "ngspice.log"
    try:
        tr = cores.run(["ngspice", "-b", "deck.cir"], wd, what=f"ngspice on {name}",
                       hang_after=timeout, env={**os.environ, "OMP_NUM_THREADS": "1"},
                       keep_output=True)
    except cores.ToolHung as e:
        partial = (wd / "stdout.txt").read_text(errors="replace") \
            if (wd / "stdout.txt").exists() else ""
        log.write_text(f"ngspice on {name}: killed by the hang guard after {timeout:.0f} s; "
                       f"its output until then:\n{partial}")
        raise SimulationError(f"ngspice hung on {name}: killed after {timeout:.0f} s "
                              f"(the hang guard)", log) from e
    stdout = tr.stdout
    text = stdout + "\n--- stderr ---\n" + tr.stderr
    log.write_text(text)
    meas: dict[str, float] = {}
    for k, v in _MEAS.findall(stdout):
        try:
            meas[k] = float(v)
        except ValueError:
            meas[k] = math.nan
    # a pause counts as asked for only where the deck resumes it: at most one per `resume`
    resumes = len(re.findall(r"^\s*resume\b", deck, re.M | re.I))
    bad = _FATAL.search(_PAUSE.sub("", text, count=resumes) if resumes else text)
    if tr.returncode != 0 or bad:
        why = bad.group(0) if bad else f"exit code {tr.returncode}"
        raise SimulationError(f"ngspice failed on {name}: {why}", log)
    missing = [k for k in expect if k not in meas or not math.isfinite(meas[k])]
    if missing:
        raise SimulationError(f"ngspice on {name} gave no valid value for {', '.join(missing)}", log)
    return Result(name, meas, log, tr.wall, tr.cpu, wd)


def jobs() -> int:
    """How many ngspice jobs a pool runs at once: the run's core budget (chimed.cores.budget;
    CHIMED_JOBS may lower it).  The job slots hold all pools of the run together to it."""
    return cores.budget()


def run_many(decks: list[tuple[str, str]], subdir: str = "sim", expect: tuple[str, ...] = (),
             timeout: float = 1800.0, files: dict[str, str] | None = None) -> list[Result]:
    """Run several (name, deck) pairs in parallel; errors propagate after all have finished."""
    names = [n for n, _ in decks]
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise ValueError(f"run_many: deck names must be unique within {subdir} (each gets its "
                         f"own folder); repeated: {', '.join(dup)}")
    with ThreadPoolExecutor(max_workers=max(1, min(jobs(), len(decks)))) as ex:
        futs = [ex.submit(run, d, n, subdir, expect, timeout, files) for n, d in decks]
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
