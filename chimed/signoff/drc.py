"""KLayout DRC with the kit's full deck (sky130A_mr.drc, FEOL + BEOL + off-grid on).

``klayout -b -r sky130A_mr.drc -rd input=X.gds -rd top_cell=TOP -rd report=X.lyrdb -rd feol=1
-rd beol=1 -rd offgrid=1 -rd thr=N``: feol and beol default to off in the deck, and without them
a metal spacing error is not reported (toolflow.md), so they are always on here.  The report
(lyrdb XML) is parsed: every <item> is one violation, its rule in <category>.  Zero items is
clean.  The density deck (met_min_ca_density.lydrc) is for a finished tile and is not run.
"""
from __future__ import annotations

import os
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path

from .. import cores
from ..paths import PDK

DECK = PDK / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"


class DrcError(RuntimeError):
    pass


@dataclass
class DrcResult:
    total: int
    by_rule: dict[str, int]
    wall: float
    report: Path
    log: Path
    first: dict[str, str]  # rule -> first violation's geometry (for a message)

    @property
    def clean(self) -> bool:
        return self.total == 0


def parse_lyrdb(path: Path | str) -> tuple[dict[str, int], dict[str, str]]:
    """Count the items of a KLayout report database per rule (category)."""
    root = ET.parse(str(path)).getroot()
    counts: dict[str, int] = {}
    first: dict[str, str] = {}
    items = root.find("items")
    for it in (items if items is not None else []):
        cat = (it.findtext("category") or "?").strip().strip("'")
        counts[cat] = counts.get(cat, 0) + 1
        if cat not in first:
            v = it.find("values")
            first[cat] = (v[0].text or "") if v is not None and len(v) else ""
    return counts, first


def run(gds: Path | str, top: str, outdir: Path | str | None = None,
        threads: int | None = None, timeout: float = 3600) -> DrcResult:
    gds = Path(gds).resolve()
    outdir = Path(outdir) if outdir else gds.parent / "klayout_drc"
    outdir.mkdir(parents=True, exist_ok=True)
    report = outdir / f"{top}.lyrdb"
    log = outdir / f"{top}.drc.log"
    if report.exists():
        report.unlink()
    # KLayout's DRC runs `thr` threads: it takes one job slot and up to 3 more that are free
    # (chimed.cores), and runs as many threads as slots it holds (or `threads`, if given)
    cmd = ["klayout", "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"top_cell={top}",
           "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1"]
    # KLayout scans ~/.klayout (salt, macros, tech, libraries) and runs the Python user site's
    # usercustomize at start-up even in batch: a HOME of the run's own, no user site
    home = outdir / ".klayout_home"
    home.mkdir(exist_ok=True)
    env = {**os.environ, "HOME": str(home), "KLAYOUT_HOME": str(home / ".klayout"),
           "PYTHONNOUSERSITE": "1"}
    env.pop("KLAYOUT_PATH", None)
    try:
        r = cores.run(cmd, outdir, what=f"klayout DRC of {top}", hang_after=timeout, log=log,
                      env=env,
                      extra_slots=0 if threads else 3,
                      slots_cb=lambda n: ["-rd", f"thr={threads or n}"])
    except cores.ToolHung as e:
        raise DrcError(str(e)) from e
    wall = r.wall
    if r.returncode != 0 or not report.exists():
        tail = "\n".join((r.stdout + r.stderr).splitlines()[-30:])
        raise DrcError(f"klayout DRC of {top} failed (exit {r.returncode}); log {log}\n{tail}")
    counts, first = parse_lyrdb(report)
    return DrcResult(sum(counts.values()), counts, wall, report, log, first)
