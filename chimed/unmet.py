"""The list of unmet figures (``unmet.yaml`` at the repository root) and the one gate that every
figure with a limit passes through.

    python -m chimed.unmet [--seen FILE] [--require-ci-seen] [--release-check]

``unmet.yaml`` holds two kinds of entry:

* ``figures``: a figure not yet met — config, figure (a row id of the spec's table or the
  figure's name as its bench writes it), view (``schematic``, ``extracted``, ``hand``,
  ``cell:<name>``, ``layout:<name>``), corner, the limit as the flow states it, the best value
  measured so far with its commit, whether CI measures it (``ci``), and at most three
  ``attempts`` (date, commit, what was tried, the result).  A figure with three attempts and a
  written ``analysis`` of why it is out of reach may be marked ``out_of_reach: true``.
* ``not_built``: a row, bench, view, cell, fault or phase-2 item of the brief that chimed does
  not build yet or does not measure in CI, named as the brief names it.  An entry that names a
  figure (``figure`` + ``view`` + ``config``) says that CI does not measure that figure in that
  view: the gate fails the day CI does.

The gate (``check`` / ``assert_met``), for every Figure with a limit that a run measures:

* misses its limit and is not listed → fails ("a miss not on unmet.yaml");
* meets its limit and is listed → fails ("remove it from unmet.yaml");
* the listed limit differs from the limit the flow used → fails (a list can't hide a change);
* listed with ``ci: false`` but measured in CI → fails (the entry must say how it is measured);
* misses and is listed → passes, and this run's value is recorded to print beside the best.

Every figure the gate sees is recorded (``seen()``); tests/conftest.py gathers them from every
pytest worker into build/unmet_seen.json, and ``make test`` prints the list with this run's
values after pytest's summary.  ``--require-ci-seen`` (a whole CI run) also fails when an entry
marked ``ci: true`` was not measured, so a renamed figure cannot leave a stale entry behind.
``--release-check`` exits non-zero while any entry is not ``out_of_reach``.
"""
from __future__ import annotations

import argparse
import datetime as _dt
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any, Iterable

import yaml

from .paths import ROOT
from .results import SENSES, Figure, fmt

UNMET = ROOT / "unmet.yaml"
MAX_ATTEMPTS = 3
VIEW_RE = re.compile(r"^(schematic|extracted|hand|(cell|layout):[a-z][a-z0-9_]*)$")
COMMIT_RE = re.compile(r"^[0-9a-f]{7,40}$")
NOT_BUILT_KINDS = ("row", "bench", "view", "cell", "fault", "phase2", "layout", "corner")
GATED = tuple(s for s in SENSES if s != "info")


class UnmetError(ValueError):
    """A malformed unmet.yaml: names the file, the entry and the field."""

    def __init__(self, file: Path | str, entry: str, field_: str, message: str):
        self.file, self.entry, self.field = str(file), entry, field_
        super().__init__(f"{file}: entry {entry}: field '{field_}': {message}")


# =============================================================================================
# units: a listed limit and best are written in the unit the flow reports the figure in, or any
# unit of the same quantity (chimed.spec.UNITS); "" and other names only compare as equal
# =============================================================================================
def unit_factor(unit_from: str, unit_to: str) -> float | None:
    """Factor f with value[unit_to] = f · value[unit_from]; None when not convertible."""
    if unit_from == unit_to:
        return 1.0
    from .spec import UNITS
    for table in UNITS.values():
        if unit_from in table and unit_to in table:
            return table[unit_from] / table[unit_to]
    # spellings the benches use beside the spec's: "Ω" for ohm, "m2" for SI area
    alias = {"Ω": "ohm"}
    a, b = alias.get(unit_from, unit_from), alias.get(unit_to, unit_to)
    if a == b:
        return 1.0
    area = dict(UNITS["area"], m2=1.0)
    if a in area and b in area:
        return area[a] / area[b]
    return None


# =============================================================================================
# the list
# =============================================================================================
@dataclass
class Limit:
    sense: str
    value: float | tuple[float, float]
    unit: str

    def text(self) -> str:
        if self.sense == "range":
            return f"{fmt(self.value[0])} … {fmt(self.value[1])} {self.unit}".strip()
        sym = {"min": "≥ ", "max": "≤ ", "equal": "= "}[self.sense]
        return f"{sym}{fmt(self.value)} {self.unit}".strip()


@dataclass
class Attempt:
    date: str
    commit: str
    tried: str
    result: str


@dataclass
class FigureEntry:
    id: str
    config: str
    figure: str
    view: str
    corner: str
    limit: Limit
    best: float
    best_unit: str
    best_commit: str
    best_source: str
    ci: bool
    attempts: list[Attempt]
    out_of_reach: bool = False
    analysis: str = ""
    note: str = ""

    @property
    def key(self) -> tuple[str, str, str, str]:
        return (self.config, self.figure, self.view, self.corner)


@dataclass
class NotBuiltEntry:
    id: str
    kind: str
    config: str            # a config name or "all"
    item: str
    note: str
    figure: str = ""       # set: CI does not measure this figure (in this view, this config)
    view: str = ""
    measured: str = ""     # what is known of it measured outside CI (form, value)

    def covers(self, config: str, figure: str, view: str) -> bool:
        return (bool(self.figure) and self.figure == figure and self.view == view
                and self.config in (config, "all"))


@dataclass
class Unmet:
    file: Path
    figures: list[FigureEntry] = field(default_factory=list)
    not_built: list[NotBuiltEntry] = field(default_factory=list)

    def __post_init__(self):
        self._by_key = {e.key: e for e in self.figures}

    def lookup(self, config: str, figure: str, view: str, corner: str) -> FigureEntry | None:
        return self._by_key.get((config, figure, view, corner))

    def not_built_for(self, config: str, figure: str, view: str) -> NotBuiltEntry | None:
        return next((n for n in self.not_built if n.covers(config, figure, view)), None)

    @property
    def releasable(self) -> bool:
        return not self.not_built and all(e.out_of_reach for e in self.figures)


class _Reader:
    def __init__(self, file: Path):
        self.file = file

    def err(self, entry: str, field_: str, msg: str) -> UnmetError:
        return UnmetError(self.file, entry, field_, msg)

    def mapping(self, node: Any, entry: str, where: str, required: set[str],
                optional: set[str] = frozenset()) -> dict:
        if not isinstance(node, dict):
            raise self.err(entry, where or "<entry>", "must be a mapping with keys "
                           f"{sorted(required | set(optional))}")
        unknown = set(node) - required - set(optional)
        if unknown:
            k = sorted(unknown)[0]
            raise self.err(entry, f"{where}.{k}" if where else k,
                           f"unknown key; allowed: {sorted(required | set(optional))}")
        missing = required - set(node)
        if missing:
            k = sorted(missing)[0]
            raise self.err(entry, f"{where}.{k}" if where else k, "missing (required)")
        return node

    def text(self, node: Any, entry: str, where: str, choices=None) -> str:
        if isinstance(node, (_dt.date, _dt.datetime)):
            node = node.isoformat()
        if not isinstance(node, str) or not node.strip():
            raise self.err(entry, where, "must be a non-empty string"
                           + (f", one of {list(choices)}" if choices else ""))
        if choices is not None and node not in choices:
            raise self.err(entry, where, f"{node!r} is not allowed; one of {list(choices)}")
        return node.strip()

    def number(self, node: Any, entry: str, where: str) -> float:
        if isinstance(node, bool) or not isinstance(node, (int, float)) or not math.isfinite(node):
            raise self.err(entry, where, f"must be a finite number, got {node!r}")
        return float(node)

    def date(self, node: Any, entry: str, where: str) -> str:
        s = self.text(node, entry, where)
        try:
            _dt.date.fromisoformat(s)
        except ValueError:
            raise self.err(entry, where, f"{s!r} is not a date (YYYY-MM-DD)") from None
        return s

    def commit(self, node: Any, entry: str, where: str) -> str:
        s = self.text(str(node) if isinstance(node, int) else node, entry, where)
        if not COMMIT_RE.match(s):
            raise self.err(entry, where, f"{s!r} is not a commit id (7 to 40 hex digits)")
        return s

    def boolean(self, node: Any, entry: str, where: str) -> bool:
        if not isinstance(node, bool):
            raise self.err(entry, where, f"must be true or false, got {node!r}")
        return node


def load(path: Path | str = UNMET) -> Unmet:
    """Read and validate unmet.yaml; every error names the file, the entry and the field."""
    p = Path(path)
    if not p.exists():
        raise UnmetError(p, "<file>", "<file>", "no such file (the list lives at the repository "
                         "root; an empty list is `figures: []` and `not_built: []`)")
    try:
        raw = yaml.safe_load(p.read_text())
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        where = f"line {mark.line + 1}, column {mark.column + 1}" if mark else "unknown place"
        raise UnmetError(p, "<file>", "<yaml>", f"malformed YAML at {where}: "
                         f"{getattr(e, 'problem', e)}") from None
    return parse(raw, p)


def parse(raw: Any, file: Path | str = UNMET) -> Unmet:
    from .spec import configs
    r = _Reader(Path(file))
    top = r.mapping(raw, "<top>", "", {"figures", "not_built"})
    cfgs = set(configs())
    out = Unmet(Path(file))
    ids: set[str] = set()
    keys: dict[tuple, str] = {}
    if not isinstance(top["figures"], list):
        raise r.err("<top>", "figures", "must be a list (empty: [])")
    if not isinstance(top["not_built"], list):
        raise r.err("<top>", "not_built", "must be a list (empty: [])")
    for i, node in enumerate(top["figures"]):
        ename = f"figures[{i}]"
        if isinstance(node, dict) and isinstance(node.get("id"), str):
            ename = f"figures[{i}] ({node['id']})"
        m = r.mapping(node, ename, "", {"id", "config", "figure", "view", "corner", "limit",
                                        "best", "ci", "attempts"},
                      {"out_of_reach", "analysis", "note"})
        eid = r.text(m["id"], ename, "id")
        if eid in ids:
            raise r.err(ename, "id", f"{eid!r} is used by another entry")
        ids.add(eid)
        cfg = r.text(m["config"], ename, "config", tuple(sorted(cfgs)))
        fig = r.text(m["figure"], ename, "figure")
        view = r.text(m["view"], ename, "view")
        if not VIEW_RE.match(view):
            raise r.err(ename, "view", f"{view!r}: one of schematic, extracted, hand, "
                        "cell:<name>, layout:<name>")
        corner = r.text(m["corner"], ename, "corner")
        lm = r.mapping(m["limit"], ename, "limit", {"sense", "value", "unit"})
        sense = r.text(lm["sense"], ename, "limit.sense", GATED)
        if sense == "range":
            v = lm["value"]
            if not (isinstance(v, list) and len(v) == 2):
                raise r.err(ename, "limit.value", "a range limit is [low, high]")
            lo = r.number(v[0], ename, "limit.value[0]")
            hi = r.number(v[1], ename, "limit.value[1]")
            if lo > hi:
                raise r.err(ename, "limit.value", f"low {lo:g} above high {hi:g}")
            lval: float | tuple[float, float] = (lo, hi)
        else:
            lval = r.number(lm["value"], ename, "limit.value")
        if not isinstance(lm["unit"], str):
            raise r.err(ename, "limit.unit", "must be a string (\"\" for a count or ratio)")
        limit = Limit(sense, lval, lm["unit"])
        bm = r.mapping(m["best"], ename, "best", {"value", "unit", "commit", "source"})
        # a figure the bench could not measure (the event never happened) has NaN as its best:
        # `.nan` in YAML, nothing else that is not a finite number
        if isinstance(bm["value"], float) and math.isnan(bm["value"]):
            best = math.nan
        else:
            best = r.number(bm["value"], ename, "best.value")
        if not isinstance(bm["unit"], str):
            raise r.err(ename, "best.unit", "must be a string")
        if unit_factor(bm["unit"], limit.unit) is None:
            raise r.err(ename, "best.unit", f"{bm['unit']!r} does not convert to the limit's "
                        f"unit {limit.unit!r}")
        f = unit_factor(bm["unit"], limit.unit)
        if _passes(limit, best * f):
            raise r.err(ename, "best.value", f"{best:g} {bm['unit']} meets the limit "
                        f"{limit.text()}: a met figure does not belong on the list")
        commit = r.commit(bm["commit"], ename, "best.commit")
        source = r.text(bm["source"], ename, "best.source")
        ci = r.boolean(m["ci"], ename, "ci")
        atts = m["attempts"]
        if not isinstance(atts, list):
            raise r.err(ename, "attempts", "must be a list of {date, commit, tried, result}")
        if len(atts) > MAX_ATTEMPTS:
            raise r.err(ename, "attempts", f"{len(atts)} attempts recorded; at most "
                        f"{MAX_ATTEMPTS} per figure")
        attempts = []
        for j, a in enumerate(atts):
            w = f"attempts[{j}]"
            am = r.mapping(a, ename, w, {"date", "commit", "tried", "result"})
            attempts.append(Attempt(r.date(am["date"], ename, f"{w}.date"),
                                    r.commit(am["commit"], ename, f"{w}.commit"),
                                    r.text(am["tried"], ename, f"{w}.tried"),
                                    r.text(am["result"], ename, f"{w}.result")))
        oor = r.boolean(m.get("out_of_reach", False), ename, "out_of_reach")
        analysis = m.get("analysis") or ""
        if oor:
            if len(attempts) < MAX_ATTEMPTS:
                raise r.err(ename, "out_of_reach", f"needs {MAX_ATTEMPTS} recorded attempts, "
                            f"has {len(attempts)}")
            if not isinstance(analysis, str) or len(analysis.split()) < 15:
                raise r.err(ename, "analysis", "out_of_reach needs a written analysis of why "
                            "the figure is out of reach (a paragraph)")
        e = FigureEntry(eid, cfg, fig, view, corner, limit, best, bm["unit"], commit, source,
                        ci, attempts, oor, str(analysis), str(m.get("note") or ""))
        if e.key in keys:
            raise r.err(ename, "corner", f"the same figure, view and corner as entry "
                        f"{keys[e.key]}")
        keys[e.key] = eid
        out.figures.append(e)
    for i, node in enumerate(top["not_built"]):
        ename = f"not_built[{i}]"
        if isinstance(node, dict) and isinstance(node.get("id"), str):
            ename = f"not_built[{i}] ({node['id']})"
        m = r.mapping(node, ename, "", {"id", "kind", "config", "item", "note"},
                      {"figure", "view", "measured"})
        eid = r.text(m["id"], ename, "id")
        if eid in ids:
            raise r.err(ename, "id", f"{eid!r} is used by another entry")
        ids.add(eid)
        kind = r.text(m["kind"], ename, "kind", NOT_BUILT_KINDS)
        cfg = r.text(m["config"], ename, "config", tuple(sorted(cfgs | {"all"})))
        fig = view = ""
        if "figure" in m or "view" in m:
            fig = r.text(m.get("figure"), ename, "figure")
            view = r.text(m.get("view"), ename, "view")
            if not VIEW_RE.match(view):
                raise r.err(ename, "view", f"{view!r}: one of schematic, extracted, hand, "
                            "cell:<name>, layout:<name>")
        out.not_built.append(NotBuiltEntry(
            eid, kind, cfg, r.text(m["item"], ename, "item"), r.text(m["note"], ename, "note"),
            fig, view, str(m.get("measured") or "")))
    out.__post_init__()
    return out


# =============================================================================================
# the gate
# =============================================================================================
def _passes(limit: Limit, v: float) -> bool:
    f = Figure("-", "-", "-", v, limit.unit, limit.value, limit.sense)
    return bool(f.passed)


def _limits_equal(a, b, rel: float = 1e-6) -> bool:
    if isinstance(a, tuple) or isinstance(b, tuple):
        return (isinstance(a, tuple) and isinstance(b, tuple)
                and all(_limits_equal(x, y, rel) for x, y in zip(a, b)))
    return abs(a - b) <= rel * max(abs(a), abs(b), 1e-30)


@dataclass
class Verdict:
    checked: int = 0
    met: int = 0
    listed_misses: list = field(default_factory=list)   # (entry, figure)
    problems: list[str] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return not self.problems


_SEEN: list[dict] = []
_CACHE: dict[str, Unmet] = {}


def current() -> Unmet:
    """The repository's list, loaded once per process."""
    if "list" not in _CACHE:
        _CACHE["list"] = load(UNMET)
    return _CACHE["list"]


def _key_text(config, name, view, corner) -> str:
    return f"{config} / {name!r} / {view} / {corner}"


def check(figs: Iterable[Figure], view: str, unmet: Unmet | None = None,
          record: bool = True, in_ci: bool | None = None) -> Verdict:
    """Hold every figure with a limit against it and against the list (see the module text).
    ``view`` is the view every figure of this call belongs to; ``in_ci`` (default: inside a
    pytest test) makes an entry marked ``ci: false`` that the run measures a problem."""
    in_ci = _in_ci() if in_ci is None else in_ci
    if not VIEW_RE.match(view):
        raise ValueError(f"view {view!r}: one of schematic, extracted, hand, cell:<name>, "
                         "layout:<name>")
    u = unmet if unmet is not None else current()
    v = Verdict()
    for f in figs:
        if f.sense == "info":
            continue
        v.checked += 1
        passed = bool(f.passed)
        entry = u.lookup(f.config, f.name, view, f.corner)
        nb = u.not_built_for(f.config, f.name, view)
        where = _key_text(f.config, f.name, view, f.corner)
        value_txt = f"{fmt(f.value)} {f.unit}".strip()
        lim_txt = Limit(f.sense, f.limit, f.unit).text()
        if nb is not None:
            v.problems.append(f"{where}: measured here ({value_txt}), but unmet.yaml lists it as "
                              f"not measured (entry {nb.id}): remove or narrow that entry")
        if entry is None:
            if passed:
                v.met += 1
            else:
                v.problems.append(f"{where}: {value_txt} misses its limit {lim_txt} and is not on "
                                  f"unmet.yaml (add an entry with this value, or fix the design)")
        else:
            fac = unit_factor(f.unit, entry.limit.unit)
            if fac is None:
                v.problems.append(f"{where}: unmet.yaml entry {entry.id} is in "
                                  f"{entry.limit.unit!r}, the flow reports {f.unit!r}")
            else:
                flim = (tuple(x * fac for x in f.limit) if isinstance(f.limit, tuple)
                        else f.limit * fac)
                if f.sense != entry.limit.sense or not _limits_equal(flim, entry.limit.value):
                    v.problems.append(f"{where}: the flow's limit {lim_txt} differs from "
                                      f"unmet.yaml entry {entry.id} ({entry.limit.text()})")
            if passed:
                v.problems.append(f"{where}: {value_txt} now meets its limit {lim_txt}: remove "
                                  f"entry {entry.id} from unmet.yaml")
            else:
                v.listed_misses.append((entry, f))
                if not entry.ci and in_ci:
                    v.problems.append(f"{where}: measured in CI, but unmet.yaml entry "
                                      f"{entry.id} says ci: false (set ci: true)")
        if record:
            _SEEN.append({"config": f.config, "figure": f.name, "view": view,
                          "corner": f.corner, "value": _finite_or_none(f.value),
                          "unit": f.unit, "passed": passed,
                          "entry": entry.id if entry else None})
    return v


def assert_met(figs: Iterable[Figure], view: str, min_checked: int = 1,
               unmet: Unmet | None = None, in_ci: bool | None = None) -> Verdict:
    """check(), raising AssertionError with every problem; a call that checks fewer than
    ``min_checked`` figures with a limit fails too (a gate that sees nothing proves nothing)."""
    figs = list(figs)
    v = check(figs, view, unmet, in_ci=in_ci)
    if v.checked < min_checked:
        v.problems.append(f"view {view}: {v.checked} figures with a limit checked, expected "
                          f"at least {min_checked}")
    if v.problems:
        raise AssertionError(f"{len(v.problems)} problem(s) at the gate ({view}):\n  "
                             + "\n  ".join(v.problems))
    return v


def _finite_or_none(x):
    try:
        return float(x) if math.isfinite(float(x)) else None
    except (TypeError, ValueError):
        return None


def _in_ci() -> bool:
    import os
    return bool(os.environ.get("PYTEST_CURRENT_TEST"))


def seen() -> list[dict]:
    return list(_SEEN)


def drain_seen() -> list[dict]:
    out = list(_SEEN)
    _SEEN.clear()
    return out


# =============================================================================================
# printing, CI's end-of-run check, the release check
# =============================================================================================
def _best_text(e: FigureEntry) -> str:
    return f"{fmt(e.best)} {e.best_unit} @{e.best_commit[:9]}".strip()


def table(u: Unmet, seen_list: list[dict] | None = None) -> str:
    seen_by = {}
    for s in seen_list or []:
        seen_by.setdefault((s["config"], s["figure"], s["view"], s["corner"]), s)
    head = ("kind", "config", "figure", "view", "corner", "limit", "best", "this run",
            "attempts")
    rows = []
    for e in u.figures:
        s = seen_by.get(e.key)
        if s is None:
            run = "not in CI" if not e.ci else "NOT MEASURED"
        else:
            fac = unit_factor(s["unit"], e.best_unit)
            val = s["value"]
            run = ("FAILED (no value)" if val is None else
                   f"{fmt(val * fac if fac else val)} {e.best_unit if fac else s['unit']}")
        att = f"{len(e.attempts)}" + (f" (last {e.attempts[-1].date})" if e.attempts else "")
        if e.out_of_reach:
            att += ", out of reach"
        rows.append(("figure", e.config, e.figure, e.view, e.corner, e.limit.text(),
                     _best_text(e), run, att))
    for n in u.not_built:
        rows.append(("not built: " + n.kind, n.config, n.item, n.view or "—", "—",
                     "—", "—", n.measured or "—", "—"))
    caps = (18, 8, 46, 22, 14, 18, 22, 22, 24)
    widths = [min(cap, max(len(h), *(len(str(r[i])) for r in rows))) if rows else len(h)
              for i, (h, cap) in enumerate(zip(head, caps))]

    def line(cells):
        return "  ".join(str(c)[:w].ljust(w) for c, w in zip(cells, widths)).rstrip()
    out = [line(head), line(["-" * w for w in widths])] + [line(r) for r in rows]
    out.append(f"unmet: {len(u.figures)} figures, {len(u.not_built)} not built")
    return "\n".join(out)


def shown(seen_list: list[dict], pattern: str) -> str:
    """The figures of this run whose name matches ``pattern`` (a regular expression), each with
    its config, view, corner, value and verdict; a pattern that matches none says so (a figure
    CI should print that no test measured is no silent blank)."""
    rx = re.compile(pattern)
    rows = sorted((s for s in seen_list if rx.search(s["figure"])),
                  key=lambda s: (s["config"], s["figure"], s["view"], s["corner"]))
    out = [f"figures of this run matching /{pattern}/: {len(rows)}"]
    for s in rows:
        val = "no value" if s["value"] is None else f"{fmt(s['value'])} {s['unit']}"
        verdict = {True: "pass", False: "FAIL", None: "info"}.get(s["passed"], str(s["passed"]))
        out.append(f"  {s['config']:9s} {s['view']:16s} {s['corner']:16s} {s['figure'][:78]:78s} "
                   f"{val:>14s}  {verdict}")
    return "\n".join(out)


def unseen_ci_entries(u: Unmet, seen_list: list[dict]) -> list[FigureEntry]:
    keys = {(s["config"], s["figure"], s["view"], s["corner"]) for s in seen_list}
    return [e for e in u.figures if e.ci and e.key not in keys]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m chimed.unmet",
                                 description="print the list of unmet figures (unmet.yaml)")
    ap.add_argument("--file", default=str(UNMET))
    ap.add_argument("--seen", default=None,
                    help="figures a run measured (build/unmet_seen.json from make test)")
    ap.add_argument("--require-ci-seen", action="store_true",
                    help="fail when an entry marked ci: true was not measured by the run")
    ap.add_argument("--show", action="append", default=[], metavar="REGEX",
                    help="also print this run's figures whose name matches REGEX (with --seen)")
    ap.add_argument("--release-check", action="store_true",
                    help="exit 1 while any entry is not out_of_reach")
    a = ap.parse_args(argv)
    try:
        u = load(a.file)
    except UnmetError as e:
        print(f"unmet: {e}", file=sys.stderr)
        return 2
    seen_list: list[dict] = []
    if a.seen:
        sp = Path(a.seen)
        if sp.exists():
            seen_list = json.loads(sp.read_text())
        elif a.require_ci_seen:
            print(f"unmet: {sp}: no record of this run's figures", file=sys.stderr)
            return 1
    print("=" * 30 + " unmet figures and items not built (unmet.yaml) " + "=" * 30)
    print(table(u, seen_list))
    rc = 0
    for pat in a.show:
        text = shown(seen_list, pat)
        print(text)
        if text.startswith(f"figures of this run matching /{pat}/: 0") and a.require_ci_seen:
            print(f"unmet: --show {pat!r}: this run measured no such figure", file=sys.stderr)
            rc |= 1
    if a.require_ci_seen:
        miss = unseen_ci_entries(u, seen_list)
        for e in miss:
            print(f"unmet: entry {e.id} is marked ci: true but this run did not measure "
                  f"{_key_text(*e.key)}: a renamed figure or a bench that no longer runs",
                  file=sys.stderr)
        rc |= 1 if miss else 0
    if a.release_check:
        blocking = [e.id for e in u.figures if not e.out_of_reach] + [n.id for n in u.not_built]
        if blocking:
            print(f"release check: {len(blocking)} entries block a release "
                  f"(not out of reach): {', '.join(blocking[:8])}"
                  + (" …" if len(blocking) > 8 else ""), file=sys.stderr)
            rc |= 1
        else:
            print("release check: every remaining entry is out of reach with its analysis")
    return rc


if __name__ == "__main__":
    sys.exit(main())
