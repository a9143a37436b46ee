"""The milestone-1 hand-analysis report per config: reports/hand/<config>.md + .json twin.

Runs the kit characterisation (ngspice), then every analysis in ANALYSES in order, and ends
with the fixed specification table: every row of the brief, its figure, the limit, the status
(confirmed / revised / quantified / added) and the written reason from the spec.
"""
from __future__ import annotations

import importlib
import inspect
import time
from pathlib import Path

from .. import kit as kit_mod
from ..paths import REPORTS
from ..results import Figure, figure_table, fmt, write_report
from ..spec import Spec
from . import Section

# Order matters: later analyses read earlier ones' derived values (budget reads bridge/taper/ota).
ANALYSES = ("bridge", "taper", "bd", "ota", "psrr", "ffcancel", "budget")

# Which hand-analysis figure estimates which row of the table (section key, figure name).
ROW_ESTIMATES: dict[str, tuple[str, str]] = {
    "osc_current": ("budget", "idle current: oscillator"),
    "idle_current": ("budget", "idle current: total (hand)"),
    "efficiency": ("bridge", "efficiency at 50 mW (hand)"),
    "output_power": ("bridge", "P_out at 10 % THD+N (hand)"),
    "thd": ("ota", "THD 1 kHz 0.85 FS, OTA at spec, speaker load"),
    "psrr_20hz": ("psrr", "psrr_yield_mc"),
    "core_area": ("budget", "area: total (hand)"),
}


def run_all(spec: Spec, kit) -> list[Section]:
    sections = []
    for key in ANALYSES:
        mod = importlib.import_module(f"chimed.hand.{key}")
        t0 = time.monotonic()
        # an analysis that takes `prior` reads earlier sections' derived values (no re-run)
        kw = {"prior": {s.key: s.derived for s in sections}} \
            if "prior" in inspect.signature(mod.analyze).parameters else {}
        sec = mod.analyze(spec, kit, **kw)
        sec.derived.setdefault("_seconds", round(time.monotonic() - t0, 2))
        sections.append(sec)
    return sections


def _lim(row, value) -> str:
    if value is None:
        return "—"
    if isinstance(value, tuple):
        return f"{fmt(value[0])} … {fmt(value[1])}"
    return {"min": "≥ ", "max": "≤ ", "equal": "= "}.get(row.sense, "") + fmt(value)


def _estimate(rid: str, sections: list[Section]) -> str:
    key, name = ROW_ESTIMATES.get(rid, (None, None))
    for s in sections:
        if s.key == key:
            for f in s.figures:
                if f.name == name:
                    return f"{fmt(f.value)} {f.unit} ({f.corner})"
    return "—"


def fixed_table(spec: Spec, sections: list[Section] = ()) -> str:
    lines = ["| row | brief figure | brief limit | milestone-1 limit | unit | status | hand estimate "
             "| reason | bench |", "|---|---|---|---|---|---|---|---|---|"]
    for r in spec.rows.values():
        lim = _lim(r, r.limit) + (f" (yield ≥ {r.yield_min:.0%})" if r.yield_min else "")
        lines.append(f"| {r.id} | {r.brief} | {_lim(r, r.brief_limit)} | {lim} | {r.unit} | "
                     f"{r.status} | {_estimate(r.id, sections)} | {r.reason} | {r.bench} |")
    return "\n".join(lines)


def generate(spec: Spec, full: bool = False, kit=None) -> tuple[Path, bool]:
    t0 = time.monotonic()
    kit = kit if kit is not None else kit_mod.characterize(full=full)
    t_kit = time.monotonic() - t0
    sections = run_all(spec, kit)
    path = REPORTS / "hand" / f"{spec.config}.md"
    figs: list[Figure] = []
    md = [f"# Hand analysis — `{spec.config}`", "", spec.description.strip(), "",
          "Milestone 1: every limit of the specification table is confirmed or revised here from "
          "kit data measured with ngspice (see `reports/kit/kit.md`) and the analyses below.", ""]
    for s in sections:
        md += [f"## {s.title}", "", s.text.strip(), ""]
        if s.figures:
            md += [figure_table(s.figures), ""]
        for p in s.plots:
            p = Path(p)
            rel = p.relative_to(path.parent) if p.is_relative_to(path.parent) else p
            md.append(f"![{p.stem}]({rel})")
        md.append("")
        figs += s.figures
    md += ["## The fixed specification table", "",
           "Every row of the brief stays; a revised limit prints beside the brief's figure.", "",
           fixed_table(spec, sections), ""]
    t_all = time.monotonic() - t0
    md += [f"Kit characterisation {t_kit:.1f} s, analyses "
           + ", ".join(f"{s.key} {s.derived.get('_seconds', 0):.1f} s" for s in sections)
           + f"; total {t_all:.1f} s wall."]
    corners = [c.name for c in spec.ci_corners]
    derived = {s.key: {k: v for k, v in s.derived.items()} for s in sections}
    write_report(path, "\n".join(md), figs, corners,
                 {"config": spec.config, "derived": derived,
                  "table": {r.id: {"limit": r.limit, "brief_limit": r.brief_limit, "unit": r.unit,
                                   "status": r.status, "reason": r.reason}
                            for r in spec.rows.values()}})
    passed = all(f.passed is not False for f in figs)
    return path, passed
