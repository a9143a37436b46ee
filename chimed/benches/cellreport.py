"""One-page report per cell under reports/cells/<cell>.md with its JSON twin."""
from __future__ import annotations

from pathlib import Path

from ..paths import REPORTS
from ..results import Figure, figure_table, write_report


def write_cell_report(cell: str, config: str, intro: str, figs: list[Figure],
                      corners: list[str], plots: list[Path] = (), extra_md: str = "",
                      timing: dict | None = None) -> Path:
    path = REPORTS / "cells" / config / f"{cell}.md"
    failed = [f for f in figs if f.passed is False]
    md = [f"# Cell `{cell}` — {config}", "", intro.strip(), "",
          f"**Result: {'PASS' if not failed else f'FAIL ({len(failed)} figures)'}**", "",
          figure_table(figs), ""]
    if extra_md:
        md += [extra_md.strip(), ""]
    for p in plots:
        md.append(f"![{Path(p).stem}]({Path(p).relative_to(path.parent) if Path(p).is_relative_to(path.parent) else p})")
    if timing:
        md += ["", "Simulation time: " + ", ".join(f"{k} {v:.1f} s" for k, v in timing.items())]
    write_report(path, "\n".join(md), figs, corners, {"timing": timing or {}})
    return path
