"""Magic in batch: draw a layout from Python geometry, write .mag + GDS, Magic full DRC.

Geometry is described in Python (``Layout`` of ``LCell``s: rectangles of Magic layer types in
integer nanometres, instances placed by translation, labelled ports) and drawn by a Tcl script
rendered from chimed/templates/magic/build.tcl.j2 (common procs in lib.tcl.j2).  Magic generates
the contact cuts of every contact type (ndiffc, psc, polycont, mcon, via1 … via4) from the
contact areas, the implants (nsdm/psdm/npc) from the device types, and writes the GDS.

Every run happens in its own folder under build/layout/<cell>/...; the log is kept there and a
failed run raises ``MagicError`` carrying its log.
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import cores
from ..paths import PDK, build_dir
from ..render import render

MAGICRC = PDK / "libs.tech" / "magic" / "sky130A.magicrc"
DONE = "CHIMED_DONE"
ERR = "CHIMED_ERROR"
GRID_NM = 5  # sky130 manufacturing grid

# Magic types drawn as contact areas: painted after all other types (a metal painted over a
# contact must not replace it).
CONTACTS = {"ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "psc", "nsc", "polycont", "pc",
            "viali", "mcon", "via1", "via", "via2", "via3", "via4"}

# Minimum width (µm) of Magic's contact-area types in sky130A (the cut plus Magic's surround):
# the procs sky130::via1_draw etc. refuse smaller boxes.
CONTACT_MIN_UM = {"ndiffc": 0.17, "pdiffc": 0.17, "psc": 0.17, "nsc": 0.17, "polycont": 0.17,
                  "mcon": 0.17, "via1": 0.26, "via2": 0.28, "via3": 0.32, "via4": 1.18}


class MagicError(RuntimeError):
    def __init__(self, message: str, log: Path | None = None):
        self.log = log
        tail = ""
        if log is not None and Path(log).exists():
            lines = Path(log).read_text(errors="replace").splitlines()
            tail = "\n".join(lines[-40:])
        super().__init__(message + (f"\n  log: {log}\n{tail}" if log else ""))


def _snap(v: float) -> int:
    n = int(round(v))
    if n % GRID_NM:
        raise ValueError(f"coordinate {v} nm is off the {GRID_NM} nm manufacturing grid")
    return n


@dataclass
class LCell:
    """One layout cell: rectangles (Magic type, x0, y0, x1, y1 in nm), instances, ports."""
    name: str
    rects: list[tuple[str, int, int, int, int]] = field(default_factory=list)
    insts: list[tuple[str, int, int]] = field(default_factory=list)
    ports: list[tuple[str, str, int, int, int, int]] = field(default_factory=list)

    def rect(self, mtype: str, x0: float, y0: float, x1: float, y1: float) -> None:
        x0, x1 = sorted((_snap(x0), _snap(x1)))
        y0, y1 = sorted((_snap(y0), _snap(y1)))
        if x1 <= x0 or y1 <= y0:
            return
        mn = CONTACT_MIN_UM.get(mtype)
        if mn is not None and (x1 - x0 < mn * 1000 - 1 or y1 - y0 < mn * 1000 - 1):
            raise ValueError(f"cell {self.name}: {mtype} area {(x1 - x0) / 1e3:.3f} x "
                             f"{(y1 - y0) / 1e3:.3f} µm below Magic's minimum {mn} µm")
        self.rects.append((mtype, x0, y0, x1, y1))

    def inst(self, cell: "LCell | str", x: float = 0, y: float = 0) -> None:
        name = cell.name if isinstance(cell, LCell) else cell
        self.insts.append((name, _snap(x), _snap(y)))

    def port(self, name: str, mtype: str, x0: float, y0: float, x1: float, y1: float) -> None:
        """A labelled pin: a rectangle of ``mtype`` (also painted) carrying port ``name``."""
        self.rect(mtype, x0, y0, x1, y1)
        self.ports.append((name, mtype, _snap(x0), _snap(y0), _snap(x1), _snap(y1)))

    def bbox(self, cells: dict[str, "LCell"] | None = None) -> tuple[int, int, int, int]:
        xs0, ys0, xs1, ys1 = [], [], [], []
        for _, x0, y0, x1, y1 in self.rects:
            xs0.append(x0), ys0.append(y0), xs1.append(x1), ys1.append(y1)
        for name, x, y in self.insts:
            if cells is None or name not in cells:
                continue
            a, b, c, d = cells[name].bbox(cells)
            xs0.append(a + x), ys0.append(b + y), xs1.append(c + x), ys1.append(d + y)
        if not xs0:
            return (0, 0, 0, 0)
        return (min(xs0), min(ys0), max(xs1), max(ys1))


@dataclass
class Layout:
    """A hierarchy of LCells; ``cells`` in definition order (children first), ``top`` last."""
    top: str
    cells: dict[str, LCell] = field(default_factory=dict)

    def cell(self, name: str) -> LCell:
        if name in self.cells:
            raise ValueError(f"layout {self.top}: cell {name} defined twice")
        c = LCell(name)
        self.cells[name] = c
        return c

    def bbox(self) -> tuple[int, int, int, int]:
        return self.cells[self.top].bbox(self.cells)

    def area_um2(self) -> float:
        x0, y0, x1, y1 = self.bbox()
        return (x1 - x0) * (y1 - y0) / 1e6


def _um(v: int) -> str:
    return f"{v / 1000:.3f}"


def _tcl_cells(layout: Layout) -> list[dict]:
    out = []
    for c in layout.cells.values():
        # non-contact types first, then contacts (lower planes first)
        rects = sorted(c.rects, key=lambda r: (r[0] in CONTACTS,))
        out.append({"name": c.name,
                    "rects": [(t, _um(a), _um(b), _um(cc), _um(d)) for t, a, b, cc, d in rects],
                    "insts": [(n, _um(x), _um(y)) for n, x, y in c.insts],
                    "ports": [(i + 1, n, t, _um(a), _um(b), _um(cc), _um(d))
                              for i, (n, t, a, b, cc, d) in enumerate(c.ports)]})
    return out


@dataclass
class MagicRun:
    workdir: Path
    log: Path
    stdout: str
    wall: float


def run_script(script: str, workdir: Path, name: str = "run", timeout: float = 3600) -> MagicRun:
    """Run a Magic Tcl script in batch (``magic -dnull -noconsole -rcfile sky130A.magicrc``).

    The script must print ``CHIMED_DONE`` when it finishes (the templates wrap their body in a
    ``catch`` that prints ``CHIMED_ERROR: <message>`` instead); anything else raises MagicError.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    tcl = workdir / f"{name}.tcl"
    tcl.write_text(script)
    log = workdir / f"{name}.log"
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", str(PDK.parent))
    env.setdefault("PDK", PDK.name)
    try:
        r = cores.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), tcl.name],
                      workdir, what=f"magic {name}", hang_after=timeout, env=env)
    except cores.ToolHung as e:
        log.write_text(f"magic {name}: killed by the hang guard after {timeout:.0f} s\n")
        raise MagicError(str(e), log) from e
    wall = r.wall
    text = r.stdout + "\n--- stderr ---\n" + r.stderr
    log.write_text(text)
    if ERR in text:
        m = re.search(rf"{ERR}: (.*)", text)
        raise MagicError(f"magic {name}: script error: {m.group(1) if m else '?'}", log)
    if DONE not in r.stdout:
        raise MagicError(f"magic {name}: did not finish (exit {r.returncode})", log)
    bad = [ln for ln in text.splitlines()
           if re.search(r"(not a valid|Unrecognized layer|unknown layer|No such cell|"
                        r"couldn't|can't read|must be at least)", ln, re.I)]
    if bad:
        raise MagicError(f"magic {name}: errors in the log: {bad[:5]}", log)
    return MagicRun(workdir, log, r.stdout, wall)


@dataclass
class Built:
    top: str
    workdir: Path
    gds: Path
    mag: Path
    wall: float
    area_um2: float
    bbox_um: tuple[float, float, float, float]


def build(layout: Layout, workdir: Path | None = None) -> Built:
    """Draw ``layout`` in Magic: write every cell's .mag and <top>.gds into ``workdir``
    (default build/layout/<top>/)."""
    workdir = Path(workdir) if workdir else build_dir("layout", layout.top)
    workdir.mkdir(parents=True, exist_ok=True)
    for f in workdir.glob("*.mag"):
        f.unlink()
    script = render("magic/build.tcl.j2", top=layout.top, cells=_tcl_cells(layout))
    run = run_script(script, workdir, "build")
    gds = workdir / f"{layout.top}.gds"
    mag = workdir / f"{layout.top}.mag"
    if not gds.exists() or gds.stat().st_size == 0:
        raise MagicError(f"magic build {layout.top}: no GDS written", run.log)
    x0, y0, x1, y1 = layout.bbox()
    return Built(layout.top, workdir, gds, mag, run.wall, layout.area_um2(),
                 (x0 / 1e3, y0 / 1e3, x1 / 1e3, y1 / 1e3))


@dataclass
class MagicDrc:
    total: int
    by_rule: dict[str, int]
    wall: float
    log: Path

    @property
    def clean(self) -> bool:
        return self.total == 0


def drc(workdir: Path, top: str, source: str = "gds") -> MagicDrc:
    """Magic full DRC (``drc style drc(full)``) of ``top``: its GDS (default) read back into a
    fresh Magic, or the .mag files in ``workdir``.  Returns the total count and a count per rule
    (Magic's explanation text)."""
    workdir = Path(workdir)
    d = workdir / "magic_drc"
    d.mkdir(exist_ok=True)
    script = render("magic/drc.tcl.j2", top=top, source=source,
                    gds=str((workdir / f"{top}.gds").resolve()), magdir=str(workdir.resolve()))
    run = run_script(script, d, "drc")
    m = re.search(r"DRC_TOTAL (\d+)", run.stdout)
    if not m:
        raise MagicError("magic drc: no DRC_TOTAL in the output", run.log)
    by_rule: dict[str, int] = {}
    for why, n in re.findall(r"DRC_RULE \{(.*?)\} (\d+)", run.stdout):
        by_rule[why] = by_rule.get(why, 0) + int(n)
    return MagicDrc(int(m.group(1)), by_rule, run.wall, run.log)
