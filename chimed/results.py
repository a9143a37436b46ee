"""Figures and reports: every report under reports/ has a JSON twin with each figure.

A figure is (name, config, corner, value, unit, limit, margin, pass).  Margin is signed so that
a positive margin passes: value - limit for a minimum, limit - value for a maximum.
"""
from __future__ import annotations

import json
import math
import subprocess
from dataclasses import asdict, dataclass
from pathlib import Path

from .paths import ROOT, portable


SENSES = ("min", "max", "range", "equal", "info")


@dataclass
class Figure:
    """One measured or computed figure.  ``sense`` says how ``limit`` applies: "min" (value ≥
    limit), "max" (value ≤ limit), "range" (limit = (low, high), both ends included), "equal"
    (|value − limit| ≤ tol), "info" (no limit).  A sense this class does not know, or a limit
    sense without a limit, is an error here, never a silent "max"."""
    name: str
    config: str
    corner: str
    value: float
    unit: str
    limit: float | tuple[float, float] | None = None
    sense: str = "info"
    note: str = ""
    tol: float = 0.0       # equal: allowed |value − limit|

    def __post_init__(self):
        if self.sense not in SENSES:
            raise ValueError(f"figure {self.name!r}: sense {self.sense!r} is not one of "
                             f"{list(SENSES)}")
        if self.sense == "info":
            return
        if self.limit is None:
            raise ValueError(f"figure {self.name!r}: sense {self.sense!r} needs a limit")
        if self.sense == "range":
            lim = tuple(self.limit) if isinstance(self.limit, (list, tuple)) else None
            if lim is None or len(lim) != 2 or not lim[0] <= lim[1]:
                raise ValueError(f"figure {self.name!r}: a range limit is (low, high) with "
                                 f"low ≤ high, got {self.limit!r}")
            self.limit = (float(lim[0]), float(lim[1]))
        elif isinstance(self.limit, (list, tuple)):
            raise ValueError(f"figure {self.name!r}: sense {self.sense!r} takes one number as "
                             f"its limit, got {self.limit!r}")
        if self.tol < 0:
            raise ValueError(f"figure {self.name!r}: tol must be ≥ 0")

    @property
    def margin(self) -> float | None:
        """Signed distance to the limit in the figure's unit: ≥ 0 passes."""
        if self.sense == "info":
            return None
        v = self.value
        if self.sense == "min":
            return v - self.limit
        if self.sense == "max":
            return self.limit - v
        if self.sense == "range":
            lo, hi = self.limit
            return min(v - lo, hi - v)
        # equal: a rounding slack of 1e-12 of the stated value, so that a value at the edge of
        # its tolerance computed in floating point (8.0 × 1.01) still sits on the edge
        return self.tol - abs(v - self.limit) + 1e-12 * max(abs(self.limit), 1.0)

    @property
    def passed(self) -> bool | None:
        m = self.margin
        if m is None:
            return None
        return bool(math.isfinite(self.value) and math.isfinite(m) and m >= 0)

    def as_dict(self) -> dict:
        d = asdict(self)
        if isinstance(self.limit, tuple):
            d["limit"] = list(self.limit)
        d["margin"] = self.margin
        d["pass"] = self.passed
        return d


def limit_text(f: Figure) -> str:
    if f.sense == "info" or f.limit is None:
        return "—"
    if f.sense == "range":
        return f"{fmt(f.limit[0])} … {fmt(f.limit[1])}"
    return {"min": "≥ ", "max": "≤ ", "equal": "= "}[f.sense] + fmt(f.limit)


# What chimed writes itself: a run that regenerates reports rewrites tracked files there, which
# must not make the next report of the same run read "+dirty"
GENERATED = ("reports", "views")


def commit_id() -> str:
    """HEAD's short id, with "+dirty" when a tracked source differs from it (changes under the
    generated folders, GENERATED, do not count: they are this run's own outputs)."""
    try:
        rev = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                                "."] + [f":(exclude){g}" for g in GENERATED],
                               cwd=ROOT, capture_output=True, text=True).stdout.strip()
        return rev + ("+dirty" if dirty else "")
    except (subprocess.CalledProcessError, FileNotFoundError):
        return "uncommitted"


def fmt(x: float | None, digits: int = 4) -> str:
    if x is None:
        return "—"
    if isinstance(x, float) and not math.isfinite(x):
        return str(x)
    return f"{x:.{digits}g}"


def figure_table(figs: list[Figure]) -> str:
    lines = ["| figure | corner | value | unit | limit | margin | pass |",
             "|---|---|---|---|---|---|---|"]
    for f in figs:
        p = {True: "pass", False: "**FAIL**", None: "info"}[f.passed]
        lim = limit_text(f)
        lines.append(f"| {f.name} | {f.corner} | {fmt(f.value)} | {f.unit} | {lim} | "
                     f"{fmt(f.margin)} | {p} |")
    return "\n".join(lines)


def write_report(path: Path, markdown: str, figs: list[Figure], corners: list[str],
                 extra: dict | None = None) -> None:
    """Write a markdown report and its JSON twin (same stem, .json) side by side."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    commit = commit_id()
    head = f"<!-- generated by chimed; commit {commit}; corners: {', '.join(corners)} -->\n"
    foot = f"\n\n---\nGenerated by chimed at commit `{commit}`; corners: {', '.join(corners)}.\n"
    # committed files name no folder of this machine (paths.portable: build/, ./, $PDK_ROOT)
    tmp = path.with_suffix(".md.tmp")
    tmp.write_text(portable(head + markdown.rstrip() + foot))
    tmp.replace(path)
    twin = {"commit": commit, "corners": corners, "figures": [f.as_dict() for f in figs]}
    if extra:
        twin.update(extra)
    jtmp = path.with_suffix(".json.tmp")
    jtmp.write_text(portable(json.dumps(twin, indent=1, default=float)) + "\n")
    jtmp.replace(path.with_suffix(".json"))


def write_command_report(path: Path, markdown: str, command: str, twin: dict) -> Path:
    """A report made by one command (a bench or a study, not a figure table): markdown stamped
    with the commit and the command, and its JSON twin (the command's results) beside it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    commit = commit_id()
    head = f"<!-- generated by chimed; commit {commit}; command: {command} -->\n"
    foot = f"\n\n---\nGenerated by chimed at commit `{commit}` with `{command}`.\n"
    path.write_text(portable(head + markdown.rstrip() + foot))
    path.with_suffix(".json").write_text(
        portable(json.dumps({"commit": commit, "command": command, **twin}, indent=1,
                            default=float)) + "\n")
    return path
