"""The extracted core as a drop-in for the schematic core in the system benches.

``extract_core(spec)`` draws the core (chimed/core_layout.py), flattens it with the child cells'
own labels removed (their local pin names — vdd, in, out … — would join distinct nets by name)
but with *probe labels* put back on the internal core nets the benches observe (the triangle,
its centre tap, the integrator outputs, the mute outputs, the PWM signals), extracts it with
Magic (parasitic C to ground and coupling, ``ext2spice cthresh 0``) and rewrites the extracted
``.subckt`` to the core's pin order under the core's own name.  The probed nets then keep their
schematic names inside the subcircuit, so a bench saves ``v(xcore.tri)`` from either netlist.

``PexCore`` has the interface of ``chimed.core.Core`` that the system benches use (name, pins,
netlist(), describe(), and the schematic bias/oscillator cells for the oscillator-only trim
deck), with the netlist replaced by the extracted one.  Its ``kind`` says which it is, so every
figure of a post-layout run is labelled.

Why a probe label cannot short anything: it is placed on the child cell's own pin shape, whose
net is the core net the label names (the core's LVS proves the pin-to-net connection); a probe
on a net that also carries a core pin label only gives that net two names (Magic keeps one).
"""
from __future__ import annotations

import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..core import Core
from ..paths import build_dir
from ..spec import Spec
from . import pex
from .magic import build as magic_build

# internal core nets the system benches save or a designer wants to look at after extraction
PROBES = ("tri", "tcm", "inta", "intb", "mp", "mn", "pwma", "pwmb")


@dataclass
class CorePexNetlist:
    path: Path                     # the rewritten netlist (subckt = core name, core pin order)
    name: str
    probes: dict                   # net -> (layer, x, y) in nm where its label went
    n_devices: int
    n_caps: int
    c_total_f: float
    negative_caps: int
    wall: float
    mode: str = "c"


def probe_labels(cp, probes=PROBES) -> dict[str, tuple[str, int, int]]:
    """{net: (child cell, pin, x, y)} — one child pin per probed net, its centre in the top's
    coordinates (instances are placed by translation)."""
    out = {}
    for inst in cp.insts.values():
        for pin, net in inst.nets.items():
            if net in probes and net not in out and pin in inst.ports:
                _, x0, y0, x1, y1 = inst.ports[pin]
                out[net] = (inst.cell, pin, (x0 + x1) // 2 + inst.x, (y0 + y1) // 2 + inst.y)
    missing = [p for p in probes if p not in out]
    if missing:
        raise ValueError(f"core layout: no child pin found on probe net(s) {missing}")
    return out


def flatten_with_probes(gds: Path, top: str, out: Path, labels: dict) -> dict:
    """Child labels removed, probe labels added (on the GDS layer of the child's own label of
    that pin), top flattened; returns {net: (gds layer, x, y)}."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"{gds}: no cell {top}")
    pin_layer: dict[tuple[str, str], int] = {}
    for c in ly.each_cell():
        if c.cell_index() == cell.cell_index():
            continue
        for li in ly.layer_indexes():
            sh = c.shapes(li)
            for s in list(sh.each(db.Shapes.STexts)):
                pin_layer.setdefault((c.name, s.text_string), li)
                sh.erase(s)
    placed = {}
    for net, (cname, pin, x, y) in labels.items():
        li = pin_layer.get((cname, pin))
        if li is None:
            raise ValueError(f"{gds}: cell {cname} has no label {pin!r} for probe {net}")
        cell.shapes(li).insert(db.Text(net, db.Trans(int(round(x / (ly.dbu * 1e3))),
                                                     int(round(y / (ly.dbu * 1e3))))))
        info = ly.get_info(li)
        placed[net] = (f"{info.layer}/{info.datatype}", x, y)
    cell.flatten(-1, True)
    ly.write(str(out))
    return placed


def extract_core(spec: Spec, workdir: Path | None = None, gds: Path | None = None,
                 probes=PROBES) -> CorePexNetlist:
    from .. import core_layout
    t0 = time.monotonic()
    core = Core(spec)
    top = core.name
    wd = Path(workdir) if workdir else build_dir("postlayout", spec.config)
    wd.mkdir(parents=True, exist_ok=True)
    cp = core_layout.plan(spec)
    if gds is None:
        gds = magic_build(cp.layout, wd / "gds").gds
    outdir = wd / "pex_c"
    outdir.mkdir(parents=True, exist_ok=True)
    placed = flatten_with_probes(Path(gds), top, outdir / f"{top}_probed.gds",
                                 probe_labels(cp, probes))
    pr = pex.extract(outdir / f"{top}_probed.gds", top, "c", outdir, merge="aggressive")
    text = pr.netlist.read_text()
    text = _internal_probes(text, top, probes)
    text = pex.subckt_with_pins(text, top, core.pins)
    missing = [n for n in probes if not re.search(rf"(?<![\w/#]){re.escape(n)}(?![\w/#])",
                                                   text)]
    if missing:
        raise ValueError(f"{pr.netlist}: probe net(s) {missing} not named in the extraction")
    path = outdir / f"{top}_postlayout.spice"
    path.write_text(text)
    return CorePexNetlist(path, top, placed, pr.n_devices, pr.n_caps, pr.c_total_f,
                          pr.negative_caps, time.monotonic() - t0)


def _internal_probes(text: str, top: str, probes) -> str:
    """Magic makes a top-level label a port: drop the probe nets from the .subckt header, so
    they stay internal nodes under their own names."""
    m = re.search(rf"^\.subckt\s+{re.escape(top)}\b((?:[^\n]*)(?:\n\+[^\n]*)*)", text,
                  re.M | re.I)
    if not m:
        raise ValueError(f"no .subckt {top} in the extracted netlist")
    got = m.group(1).replace("\n+", " ").split()
    keep = [p for p in got if p not in probes]
    return text[:m.start()] + f".subckt {top} {' '.join(keep)}" + text[m.end():]


@dataclass
class PexCore:
    """Core(spec) with its netlist replaced by the extracted one (same name, same pins)."""
    spec: Spec
    pexnet: CorePexNetlist
    schematic: Core = field(init=False)
    kind: str = "extracted"

    def __post_init__(self):
        self.schematic = Core(self.spec)
        self.bias, self.osc = self.schematic.bias, self.schematic.osc
        self.integ, self.leg = self.schematic.integ, self.schematic.leg
        self.cmp = self.schematic.cmp

    @property
    def name(self) -> str:
        return self.schematic.name

    @property
    def pins(self) -> tuple[str, ...]:
        return self.schematic.pins

    def netlist(self) -> str:
        return self.pexnet.path.read_text()

    def describe(self) -> str:
        p = self.pexnet
        return (f"EXTRACTED core (Magic, parasitic C: {p.n_caps} capacitors, "
                f"{p.c_total_f * 1e12:.1f} pF in all, {p.negative_caps} negative) of "
                + self.schematic.describe())
