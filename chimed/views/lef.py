"""LEF abstract of the finished core ``chimed_core_<config>`` (issue 7), written by Magic.

    views/<config>/chimed_core_<config>.lef      (committed: a small hand-over view)

Source of truth: the core layout of chimed.core_layout — ``plan(spec)`` drawn by
``chimed.signoff.magic.build`` (no sign-off steps: those are chimed.core_layout.run's) into
build/views/<config>/lef/, the same .mag/GDS the core sign-off draws.  Magic then loads the top
cell, marks it ``CLASS BLOCK``, gives every port its direction (chimed.views.symbol.directions():
in/out/inout -> INPUT/OUTPUT/INOUT) and use (POWER for VDD*, GROUND for VSS, SIGNAL otherwise),
and writes ``lef write FILE -hide -pinonly`` (options after the file name):

* ``-hide``: a hard macro's abstract: per routing layer, one obstruction over the layer's extent
  with the pins cut out, not the cells' detail (the full-detail LEF is ~1.2 MB);
* ``-pinonly``: a pin is its port rectangle only (m3 1 µm at the top edge for the control and
  analog pins, m5 2 µm at the top/bottom edge for OUTA, OUTB, VDDP, VSS) — without it Magic takes
  the whole same-layer connected shape (the spine / m5 column deep into the core) as the pin.

Coordinates: Magic writes ``ORIGIN`` = minus the lower-left corner of the cell's bounding box and
gives every shape in the cell's own coordinates, so the macro's box is (-ORIGIN, -ORIGIN + SIZE)
in the layout's frame (the core has y0 = -3 µm: ORIGIN 0 3).

Checks (``check``; tests/test_views_lef.py): a small parser reads the LEF back; SIZE/ORIGIN against
the GDS top cell's bounding box (KLayout), the pins against chimed.core.PINS with their
directions and uses, each pin's layer and rectangle against the GDS pin shapes (datatype 16) and
labels (datatype 5) of the top cell, pins inside the box and on its boundary, OBS present on
the routing layers.
"""
from __future__ import annotations

import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from ..core import PINS, core_name
from ..paths import ROOT, build_dir

VIEWS = ROOT / "views"
LEF_DIR = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}
MAGIC_CLASS = {"in": "input", "out": "output", "inout": "inout"}
# sky130 GDS layer numbers of the layers a pin can be on (drawing 20, label 5, pin 16)
GDS_LAYER = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
ROUTING = ("met1", "met2", "met3", "met4", "met5")
TOL = 0.0015          # µm: LEF has 3 decimals, the layout a 5 nm grid


def use_of(pin: str) -> str:
    if pin == "VSS" or pin.startswith("VSS"):
        return "GROUND"
    if pin.startswith("VDD"):
        return "POWER"
    return "SIGNAL"


def expected_pins() -> dict[str, tuple[str, str]]:
    """{pin: (LEF DIRECTION, LEF USE)} in chimed.core.PINS order."""
    from .symbol import directions
    d = directions()
    return {p: (LEF_DIR[d[p]], use_of(p)) for p in PINS}


def lef_path(config: str) -> Path:
    return VIEWS / config / f"chimed_core_{config}.lef"


# ---------------------------------------------------------------------------------------------
# drawing and writing

def draw(spec, workdir: Path | None = None):
    """The core layout drawn by Magic without the sign-off steps: (CorePlan, magic.Built)."""
    from .. import core_layout
    from ..signoff import magic
    wd = Path(workdir) if workdir else build_dir("views", spec.config, "lef")
    cp = core_layout.plan(spec)
    return cp, magic.build(cp.layout, wd)


def lef_script(top: str, out_name: str) -> str:
    lines = [f"load {top} -silent", "select top cell", "property LEFclass BLOCK",
             "property LEFsymmetry {X Y}"]
    from .symbol import directions
    d = directions()
    for p, (_, use) in expected_pins().items():
        lines.append(f"port {p} class {MAGIC_CLASS[d[p]]}")
        lines.append(f"port {p} use {use.lower()}")
    lines.append(f"lef write {out_name} -hide -pinonly")
    body = "\n    ".join(lines)
    return (f"# chimed: LEF of {top} (chimed/views/lef.py)\nif {{[catch {{\n    {body}\n}} err]}} "
            f"{{\n    puts \"CHIMED_ERROR: $err\"\n}}\nputs CHIMED_DONE\nquit -noprompt\n")


def write_lef(top: str, magdir: Path, out: Path) -> Path:
    """Run Magic on the drawn cells in ``magdir`` and copy the LEF to ``out``."""
    from ..signoff import magic
    magdir = Path(magdir)
    name = f"{top}.lef"
    f = magdir / name
    if f.exists():
        f.unlink()
    run = magic.run_script(lef_script(top, name), magdir, "lef")
    if not f.exists() or f.stat().st_size == 0:
        raise magic.MagicError(f"magic lef write {top}: no LEF or an empty one", run.log)
    text = f.read_text()
    m = parse(text)
    if m.name != top or not m.pins:
        raise magic.MagicError(f"magic lef write {top}: no MACRO {top} with pins in {f}", run.log)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(f, out)
    return out


@dataclass
class LefResult:
    path: Path
    gds: Path
    top: str
    errors: list


def write(spec, out: Path | None = None, workdir: Path | None = None,
          check_it: bool = True) -> LefResult:
    """Draw the core, write views/<config>/chimed_core_<config>.lef, check it against the GDS."""
    cp, built = draw(spec, workdir)
    out = out or lef_path(spec.config)
    write_lef(cp.top, built.workdir, out)
    errs = check(out.read_text(), built.gds, cp.top) if check_it else []
    return LefResult(out, built.gds, cp.top, errs)


# ---------------------------------------------------------------------------------------------
# a small LEF reader (MACRO / CLASS / ORIGIN / SIZE / PIN DIRECTION USE PORT LAYER RECT / OBS)

@dataclass
class LefPin:
    name: str
    direction: str = ""
    use: str = ""
    rects: list = field(default_factory=list)     # (layer, x0, y0, x1, y1) µm, macro frame


@dataclass
class LefMacro:
    name: str = ""
    cls: str = ""
    origin: tuple = (0.0, 0.0)
    size: tuple | None = None
    pins: dict = field(default_factory=dict)       # name -> LefPin, file order
    obs: list = field(default_factory=list)        # (layer, x0, y0, x1, y1)

    @property
    def box(self) -> tuple[float, float, float, float]:
        """The macro's box in the layout's frame: (-ORIGIN, -ORIGIN + SIZE)."""
        ox, oy = self.origin
        return (-ox, -oy, -ox + self.size[0], -oy + self.size[1])


def parse(text: str) -> LefMacro:
    """The first MACRO of a LEF text (statements split at ';', blocks tracked by keyword)."""
    toks = re.sub(r"#[^\n]*", "", text).replace(";", " ; ").split()
    m = LefMacro()
    ctx: list[str] = []          # MACRO, PIN, PORT, OBS
    pin: LefPin | None = None
    layer = ""
    i = 0

    def stmt(j):
        k = j
        while k < len(toks) and toks[k] != ";":
            k += 1
        return toks[j:k], k + 1

    while i < len(toks):
        t = toks[i]
        if t == "MACRO" and not ctx:
            if m.name:
                break
            m.name, ctx, i = toks[i + 1], ["MACRO"], i + 2
            continue
        if not ctx:
            i += 1
            continue
        top = ctx[-1]
        if t == "END":
            if top in ("PORT", "OBS"):
                ctx.pop()
                layer = ""
                i += 1
            elif top == "PIN":
                ctx.pop()
                i += 2
                pin = None
            else:
                ctx.pop()
                i += 2
            continue
        if top == "MACRO":
            if t == "PIN":
                pin = LefPin(toks[i + 1])
                m.pins[pin.name] = pin
                ctx.append("PIN")
                i += 2
                continue
            if t == "OBS":
                ctx.append("OBS")
                i += 1
                continue
            s, i = stmt(i)
            if not s:
                continue
            if s[0] == "CLASS":
                m.cls = " ".join(s[1:])
            elif s[0] == "ORIGIN":
                m.origin = (float(s[1]), float(s[2]))
            elif s[0] == "SIZE":
                m.size = (float(s[1]), float(s[3]))
            continue
        if top == "PIN":
            if t == "PORT":
                ctx.append("PORT")
                i += 1
                continue
            s, i = stmt(i)
            if not s:
                continue
            if s[0] == "DIRECTION":
                pin.direction = s[1]
            elif s[0] == "USE":
                pin.use = s[1]
            continue
        # PORT or OBS
        s, i = stmt(i)
        if not s:
            continue
        if s[0] == "LAYER":
            layer = s[1]
        elif s[0] == "RECT":
            r = (layer, *(float(v) for v in s[1:5]))
            (pin.rects if top == "PORT" else m.obs).append(r)
    return m


# ---------------------------------------------------------------------------------------------
# the check against the layout

def gds_pins(gds: Path, top: str) -> tuple[tuple, dict]:
    """(bbox µm, {pin: [(layer, x0, y0, x1, y1)]}) of ``top`` in the GDS: the top cell's labels
    (datatype 5) and the pin shapes (datatype 16) under each label."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise KeyError(f"{gds}: no cell {top}")
    b = cell.dbbox()
    pins: dict[str, list] = {}
    for name, num in GDS_LAYER.items():
        li_lab = ly.find_layer(num, 5)
        li_pin = ly.find_layer(num, 16)
        if li_lab is None:
            continue
        boxes = ([s.dbox for s in cell.shapes(li_pin).each() if s.is_box() or s.is_polygon()]
                 if li_pin is not None else [])
        for s in cell.shapes(li_lab).each():
            if not s.is_text():
                continue
            p = s.text_dpos
            hit = [bx for bx in boxes if bx.contains(p)]
            for bx in hit or [kdb.DBox(p, p)]:
                pins.setdefault(s.text_string, []).append(
                    (name, bx.left, bx.bottom, bx.right, bx.top))
    return (b.left, b.bottom, b.right, b.top), pins


def _close(a, b, tol=TOL) -> bool:
    return all(abs(x - y) <= tol for x, y in zip(a, b))


def check(lef_text: str, gds: Path, top: str) -> list[str]:
    """Errors (empty = pass) of a LEF text against the core GDS and chimed.core.PINS."""
    errs: list[str] = []
    if not lef_text.strip():
        return ["LEF is empty"]
    m = parse(lef_text)
    if m.name != top:
        errs.append(f"MACRO {m.name!r}, the layout's top cell is {top!r}")
    if m.size is None:
        return errs + ["no SIZE"]
    if m.cls.split()[:1] != ["BLOCK"]:
        errs.append(f"CLASS {m.cls!r} is not BLOCK")
    bbox, gp = gds_pins(gds, top)
    if not _close(m.box, bbox):
        errs.append(f"macro box {tuple(round(v, 3) for v in m.box)} (ORIGIN {m.origin}, SIZE "
                    f"{m.size}) != GDS bbox {tuple(round(v, 3) for v in bbox)}")
    want = expected_pins()
    names = list(m.pins)
    if set(names) != set(want):
        errs.append(f"LEF pins: missing {sorted(set(want) - set(names))}, not core pins "
                    f"{sorted(set(names) - set(want))}")
    if set(gp) != set(want):
        errs.append(f"GDS labels: missing {sorted(set(want) - set(gp))}, not core pins "
                    f"{sorted(set(gp) - set(want))}")
    x0, y0, x1, y1 = m.box
    for name, pin in m.pins.items():
        if name in want:
            d, u = want[name]
            if pin.direction != d:
                errs.append(f"pin {name}: DIRECTION {pin.direction or None}, the core says {d}")
            if pin.use != u:
                errs.append(f"pin {name}: USE {pin.use or None}, expected {u}")
        if not pin.rects:
            errs.append(f"pin {name}: no PORT shape")
            continue
        lay_layers = {r[0] for r in gp.get(name, [])}
        lef_layers = {r[0] for r in pin.rects}
        if name in gp and lef_layers != lay_layers:
            errs.append(f"pin {name}: LEF layers {sorted(lef_layers)}, GDS {sorted(lay_layers)}")
        for r in pin.rects:
            # every LEF pin rectangle covers a GDS pin shape of its layer (-pinonly: equals it)
            if name in gp and not any(g[0] == r[0] and g[1] >= r[1] - TOL and g[2] >= r[2] - TOL
                                      and g[3] <= r[3] + TOL and g[4] <= r[4] + TOL
                                      for g in gp[name]):
                errs.append(f"pin {name}: {r} covers no GDS pin shape of {name} on {r[0]}")
            if not (r[1] >= x0 - TOL and r[2] >= y0 - TOL and r[3] <= x1 + TOL
                    and r[4] <= y1 + TOL):
                errs.append(f"pin {name}: {r} outside the macro box")
        if not any(abs(r[1] - x0) <= TOL or abs(r[3] - x1) <= TOL or abs(r[2] - y0) <= TOL
                   or abs(r[4] - y1) <= TOL for r in pin.rects):
            errs.append(f"pin {name}: not on the macro boundary")
    obs_layers = {r[0] for r in m.obs}
    if not m.obs:
        errs.append("no OBS")
    elif not set(ROUTING) <= obs_layers:
        errs.append(f"OBS on {sorted(obs_layers)}: missing {sorted(set(ROUTING) - obs_layers)}")
    for r in m.obs:
        if not (r[1] >= x0 - TOL and r[2] >= y0 - TOL and r[3] <= x1 + TOL and r[4] <= y1 + TOL):
            errs.append(f"OBS {r} outside the macro box")
    return errs


def layout_pin_names(gds: Path, top: str) -> list[str]:
    """The core's pin names as labelled in the GDS top cell (for symbol.check_against_layout)."""
    return sorted(gds_pins(gds, top)[1])


__all__ = ["write", "write_lef", "draw", "parse", "check", "gds_pins", "lef_path",
           "expected_pins", "layout_pin_names", "core_name"]
