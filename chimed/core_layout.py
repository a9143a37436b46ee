"""Layout of the whole core ``chimed_core_<config>``, assembled from the cells' own layouts.

Every cell is drawn by its own generator (chimed/cells/*_layout.py) from the cell object the core
netlist is rendered from (``Core(spec)``: the bias with its six outputs, the ``core_oscillator``,
the integrator with its vcm from the triangle centre, the legs' dead-time / driver / bridge cells,
the ocsense with n_ref = 2).  The glue logic of the core (NAND2 + INV for EN·BEN, NOR2 + INV for
the OC flag) is one more rowlayout cell ``core_glue`` drawn from the core netlist's own devices.
Everything is placed by translation in one Magic cell ``chimed_core_<config>`` (drawn by
chimed/templates/magic/build.tcl.j2 through chimed.signoff.magic).

Floor plan (x right, y up), e.g.::

    left region (analog)                 | spines | right region (power)
    channel L1                           |        | (controller reserve, if not left)
    row L1: bias cmpa cmpb glue ctrl     |  m3    | channel R2
    channel L0                           | columns| row R2: dt_a drv_p_a drv_n_a ocs_a
    row L0: mute integrator osc          |        | channel R1
                                         |        | bridge (leg a top half, leg b bottom)
                                         |        | channel R0
                                         |        | row R0: dt_b drv_p_b drv_n_b ocs_b

The left rows are not fixed: ``plan`` places and routes every candidate of ARRANGEMENTS with the
cells' actual sizes and keeps the smallest bounding box; the controller reserve (budget.area.
controller) is an empty block as tall as its row, or a strip over leg a.

* the bridge sits at the right edge, its m5 columns continue to the core edge: OUTA, VDDP and
  VSS at the top, OUTB at the bottom (m5, the core's pins there); each ocsense cell sits beside
  its leg's power nfet array (the array's side of the bridge), across one channel;
* signal routing: every cell pin (m3 at the cell's top edge; the bridge's gate pins on m2) rises
  on an m3 stub into the channel above its row (the bridge's leg-b pins drop into the channel
  below it) and lands with via3 on its net's m4 track; a net in several channels (or a core pin)
  gets an m3 spine column in the spine zone between the regions, with via3 on each of its tracks;
  core pins are m3 labels at the top end of their spines;
* the oscillator's threshold-string centre (``rt2``: the triangle centre, net ``tcm``) is not a
  pin of the oscillator's own layout: it is tapped here on the head of R_t segment 10 (via1 ..
  via3 stack, m4 out to the cell's left side, m3 up into the channel);
* VSS: wide m4 tracks; the analog ones (channels L0, L1) joined by a spine that meets the
  power ground at ONE point, by via4 on the bridge's VSS m5 column in channel R1 next to the
  VSS pin; the leg rows' VSS tracks (channels R0, R2) land by via4 on that column beside them
  and have no spine (no ground loop through the analog tracks).  VDDD and the leg rows' VSS
  tracks 3 µm (gate-driver edge currents); VDD, VDDO and the analog VSS (no driver current)
  1.2 µm.

Checks: KLayout full deck and Magic drc(full) on the core GDS, LVS (Magic extraction of the core
flattened with the child cells' labels removed, netgen against ``Core(spec).netlist()``
flattened plus the integrator's dummy resistors), guard-ring closure, current density of the
output path (the bridge's own straps and vias plus the m5 column extensions to the pins).
"""
from __future__ import annotations

import json
import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from .cells import (bias_layout, bridge_layout, comparator_layout, deadtime_layout,
                    driver_layout, integrator_layout, mute_layout, ocsense_layout,
                    oscillator_layout)
from .cells.oscillator import Oscillator
from .core import PINS, Core
from .paths import REPORTS, build_dir
from .signoff import cellflow, checks, drc, lvs, magic, pex, png
from .signoff import rowlayout as rl
from .signoff.magic import Layout, LCell

FAULTS = ("open", "short", "narrow_strap", "spacing")

# geometry (nm)
GAP = 8000            # between two cells with deep n-well (dnwell spacing 6.3 µm)
GAP_DNW = 5000        # between a cell with deep n-well and one without (dnwell to n-well 4.5 µm;
                      # the cells' bounding boxes include their n-well)
GAP_TIGHT = 4000      # between two cells without deep n-well (n-well spacing 1.27 µm, the
                      # oscillator tap's lane 1.5 µm left of the oscillator)
CH_MARGIN = 1500      # cell top (or bottom) to the first / last track of a channel
TRK_SP = 400          # m4 track spacing
SIG_W = 400           # signal track (m4) / spine (m3) width
PWR_W = 1200          # VDD, VDDO track and spine width
DRV_W = 3000          # VDDD and VSS (gate-driver edge currents) track and spine width
V4_W = 2000           # a track that lands on an m5 column (via4 1.18 µm + enclosure)
SPINE_SP = 300        # m3 spine spacing (met3.2 0.3 µm)
ZONE_GAP = 2500       # spine zone to the cells either side
STUB = 330
CTRL_W, CTRL_H = 100_000, 100_000   # controller reserve (budget.area.controller 0.010 mm²)
EDGE_MARGIN = 1500    # core boundary beyond everything
PWR_NETS = ("VDD", "VDDO", "VDDD", "VSS")
M5_PINS = ("OUTA", "OUTB", "VDDP", "VSS")


def _g(v: float) -> int:
    return int(round(v / 5.0)) * 5


# ---------------------------------------------------------------------------------------------
# the cells

def glue_netlist(core: Core) -> str:
    """The core's own devices (EN·BEN and the OC OR) as one subcircuit ``core_glue``."""
    text = core.netlist()
    m = re.search(rf"^\.subckt {core.name} .*?$(.*?)^\.ends", text, re.M | re.S)
    lines = [ln for ln in m.group(1).splitlines()
             if ln.strip() and ln.strip()[0] in "Xx" and "sky130_fd_pr__" in ln]
    return (".subckt core_glue EN BEN ben_i oca ocb OC VDD VSS\n" + "\n".join(lines)
            + "\n.ends core_glue\n")


def glue_plan(core: Core) -> rl.Placed:
    sub = rl.parse_subckt(glue_netlist(core), "core_glue")
    pl = rl.Plan("core_glue", sub.pins)
    rl.logic_rows(pl, sub, list(sub.devices.values()), 1, nbody="VSS", pbody="VDD")
    return pl.build()


@dataclass
class Inst:
    name: str              # instance name (as in the core netlist, lower case)
    cell: str              # layout cell
    bbox: tuple            # cell bbox (nm, local)
    ports: dict            # pin -> (layer, x0, y0, x1, y1) local
    nets: dict             # pin -> core net
    x: int = 0             # placement offset
    y: int = 0
    up: bool = True        # pins go up into the channel above (False: down)
    dnw: bool = False      # the cell draws deep n-well

    @property
    def w(self) -> int:
        return self.bbox[2] - self.bbox[0]

    @property
    def h(self) -> int:
        return self.bbox[3] - self.bbox[1]

    def at(self, x0: int, y0: int) -> None:
        """Place the bbox's lower left corner at (x0, y0)."""
        self.x, self.y = x0 - self.bbox[0], y0 - self.bbox[1]

    @property
    def box(self) -> tuple[int, int, int, int]:
        b = self.bbox
        return (b[0] + self.x, b[1] + self.y, b[2] + self.x, b[3] + self.y)


@dataclass
class CorePlan:
    layout: Layout
    top: str
    insts: dict
    items: list                    # current-density items of the output path
    meta: dict
    dummies: list                  # (name, l µm) integrator dummy resistors (on VSS)
    cell_area_um2: dict = field(default_factory=dict)
    netlist: str = ""              # Core(spec).netlist() rendered when the cells were drawn

    @property
    def bbox_um(self):
        return tuple(v / 1000 for v in self.layout.bbox())

    @property
    def area_um2(self) -> float:
        return self.layout.area_um2()


def _ports(cell: LCell) -> dict:
    return {n: (t, x0, y0, x1, y1) for n, t, x0, y0, x1, y1 in cell.ports}


# bias layout variants tried by ``plan`` (bias_layout.plan keyword arguments): the cell's own
# (folded leaker, 5 rb segments: narrow, one row taller) and the unfolded one (4 segments)
BIAS_VARIANTS = ({}, {"lk_rows": 1, "rb_segs": 4})


def cells(core: Core, bias_kw: dict | None = None) -> tuple[dict, dict, list]:
    """Every cell's layout: {key: (Layout, Placed or BridgePlan)}, plus the dummies."""
    out = {}
    out["bias"] = bias_layout.plan(core.bias, **(bias_kw or {}))
    # the core's oscillator has the extra port rt<n/2>: drawn with the base pins, tapped here
    osc_pins = core.osc.pins
    core.osc.pins = Oscillator.pins
    try:
        out["osc"] = oscillator_layout.plan(core.osc)
    finally:
        core.osc.pins = osc_pins
    out["mute"] = mute_layout.plan(core.mute)
    out["int"] = integrator_layout.plan(core.integ)
    out["cmp"] = comparator_layout.plan(core.cmp)
    out["dt"] = deadtime_layout.plan(core.leg.dt)
    out["drv_p"] = driver_layout.plan(core.leg.drv_p)
    out["drv_n"] = driver_layout.plan(core.leg.drv_n)
    out["ocs"] = ocsense_layout.plan(core.ocs)
    out["glue"] = glue_plan(core)
    out["bridge"] = bridge_layout.plan(core.leg.bridge)
    dummies = [(f"int_{n}", l) for n, l in out["int"].meta["array"]["dummies"]]
    return out, out["osc"].meta, dummies


# ---------------------------------------------------------------------------------------------
# the oscillator's centre tap

def _osc_tap(osc_cell: LCell, rt_n: int, seg_per_res: int) -> tuple[int, int, int, int]:
    """(x, y) of the left head of the first R_t segment after node rt<n/2> (local nm), and the
    x range of that head.  Checked against the cell's own shapes."""
    heads = sorted((r for r in osc_cell.rects if r[0] == "xpolycontact"),
                   key=lambda r: (r[2], r[1]))
    left = [r for r in heads if r[1] == min(h[1] for h in heads)]
    k = (rt_n // 2) * seg_per_res          # first segment of resistor rt_n/2
    h = left[k]
    cx, cy = h[3] - 700, _g((h[2] + h[4]) / 2)   # clear of the chain's own stub (left)
    return cx, cy, h[1], h[3]


def _overlaps(cell: LCell, layer: str, box) -> list:
    x0, y0, x1, y1 = box
    return [r for r in cell.rects if r[0] == layer and r[1] < x1 and r[3] > x0
            and r[2] < y1 and r[4] > y0]


# ---------------------------------------------------------------------------------------------
# floor plan + routing

class Router:
    """Channels of m4 tracks, m3 stubs from the pins, m3 spines between channels."""

    def __init__(self):
        self.pins: dict[str, list] = {}        # channel -> [(net, x, y_from, kind)]
        self.ch: dict[str, dict] = {}          # channel -> {x0, x1, ...}
        self.landings: dict[str, list] = {}    # channel -> [(net, x, width)] via4 onto m5

    def channel(self, name, x0, x1):
        self.ch[name] = {"x0": x0, "x1": x1}
        self.pins[name] = []
        self.landings[name] = []

    def pin(self, ch, net, x, y, kind="m3"):
        self.pins[ch].append((net, x, y, kind))


def net_w(net: str) -> int:
    if net in ("VDDD", "VSS@R0", "VSS@R2"):
        return DRV_W          # the gate drivers' supply and ground (leg rows)
    net = net.split("@")[0]
    return PWR_W if net in PWR_NETS else SIG_W


def local(net: str, ch: str) -> str:
    """Routing name of a net in a channel: VSS in the leg rows' channels is a local net that
    lands on the bridge's VSS column beside it (no spine: the analog VSS tracks meet the power
    ground at one point, in channel R1 next to the VSS pin, and carry no loop current)."""
    return f"{net}@{ch}" if net == "VSS" and ch in ("R0", "R2") else net


def track_w(net: str, v4: bool = False) -> int:
    return max(V4_W, net_w(net)) if v4 else net_w(net)


# Left-region arrangements tried by ``plan`` (row 0, row 1; "ctrl" is the controller reserve,
# an empty block of CTRL_W x CTRL_H; when it is not in a left row it sits over leg a as a strip
# of the right region's width and the same area).  The smallest bounding box wins: the plan
# adapts to the cells' sizes (nothing below depends on fixed coordinates).
ARRANGEMENTS = (
    (("mute", "int"), ("osc", "bias", "cmpa", "cmpb", "glue")),
    (("mute", "int", "ctrl"), ("osc", "bias", "cmpa", "cmpb", "glue")),
    (("mute", "int", "osc"), ("bias", "cmpa", "cmpb", "glue")),
    (("mute", "int", "osc"), ("bias", "cmpa", "cmpb", "glue", "ctrl")),
    (("mute", "int"), ("osc", "bias", "cmpa", "cmpb", "glue", "ctrl")),
    (("int", "mute"), ("osc", "ctrl", "bias", "cmpa", "cmpb", "glue")),
    (("osc", "mute", "int"), ("ctrl", "bias", "cmpa", "cmpb", "glue")),
)


def plan(spec, faults: tuple[str, ...] = (), arrangement=None) -> CorePlan:
    """The core's layout: every arrangement of ARRANGEMENTS (or only ``arrangement``) placed
    and routed; the one with the smallest bounding box is returned."""
    bad = set(faults) - set(FAULTS)
    if bad:
        raise KeyError(f"unknown faults {sorted(bad)}; known {FAULTS}")
    t0 = time.monotonic()
    core = Core(spec)
    netlist = core.netlist()       # the LVS reference, rendered with the cells' layouts
    parts, osc_meta, dummies = cells(core)
    best = None
    tried = []
    variants = []
    for bkw in BIAS_VARIANTS:
        p_ = dict(parts)
        p_["bias"] = bias_layout.plan(core.bias, **bkw)
        variants.append((bkw, p_))
    for (bkw, parts), arr in ((v, a) for v in variants
                              for a in ([arrangement] if arrangement else ARRANGEMENTS)):
        # the left channels' tracks and the right ones meet in the spine zone (each runs to
        # its net's spine): where two of them would come closer than m4 spacing, the right
        # region moves up in 0.5 µm steps
        for r_pad in range(0, 20001, 500):
            try:
                cp = _plan(spec, faults, core, parts, dummies, arr, r_pad)
                break
            except _TrackClash:
                continue
        else:
            raise ValueError(f"core plan {arr}: left and right tracks clash in the spine zone")
        cp.meta["bias_variant"] = bkw
        tried.append((arr, cp.area_um2 / 1e6, bkw))
        if best is None or cp.area_um2 < best.area_um2:
            best = cp
    best.meta["arrangements_mm2"] = [[list(a[0]), list(a[1]), round(v, 5), b]
                                     for a, v, b in tried]
    best.meta["plan_s"] = time.monotonic() - t0
    best.netlist = netlist
    return best


class _TrackClash(Exception):
    pass


def _zone_clash(tracks: dict) -> bool:
    """Any m4 track of a left channel (L*) and one of a right channel (R*) that overlap in x
    and are closer than the m4 spacing (+ margin) in y."""
    left = [(n, v) for ch, tr in tracks.items() if ch.startswith("L") for n, v in tr.items()]
    right = [(n, v) for ch, tr in tracks.items() if ch.startswith("R") for n, v in tr.items()]
    for ln, (ly0, ly1, la, lb) in left:
        for rn, (ry0, ry1, ra, rb) in right:
            if ln.split("@")[0] == rn.split("@")[0]:
                continue
            if la < rb + 400 and ra < lb + 400 and ly0 < ry1 + 400 and ry0 < ly1 + 400:
                return True
    return False


def _plan(spec, faults, core, parts, dummies, arr, r_pad: int = 0) -> CorePlan:
    t0 = time.monotonic()
    top = core.name
    lay = Layout(top)
    for key, p in parts.items():
        for n, c in p.layout.cells.items():
            if n in lay.cells:
                raise ValueError(f"core layout: cell {n} defined twice")
            lay.cells[n] = c
    T = lay.cell(top)
    R = T.rect

    def inst(name, key, nets):
        L = parts[key].layout
        c = L.cells[L.top]
        dnw = any(r[0] == "dnwell" for cc in L.cells.values() for r in cc.rects)
        return Inst(name, L.top, L.bbox(), _ports(c), nets, dnw=dnw)

    V = {"vdd": "VDD", "vss": "VSS"}
    bias = inst("bias", "bias", {**V, **{p: p for p in core.bias.pins[2:]}})
    osc = inst("osc", "osc", {"vdd": "VDDO", "vss": "VSS", "ibias": "ibn_osc", "trim2": "TRIM2",
                              "trim1": "TRIM1", "trim0": "TRIM0", "tri": "tri", "clk": "CLK"})
    mute = inst("mute", "mute", {"inp": "INP", "inn": "INN", "outp": "mp", "outn": "mn",
                                 "cm": "CMI", "ramp3": "RAMP3", "ramp2": "RAMP2",
                                 "ramp1": "RAMP1", "ramp0": "RAMP0", "mute": "MUTE", **V})
    integ = inst("int", "int", {"ina": "mn", "inb": "mp", "fba": "OUTA", "fbb": "OUTB",
                                "outa": "inta", "outb": "intb", "vcm": "tcm",
                                "ibias": "ibp_int", **V})
    cmpa = inst("cmpa", "cmp", {"inp": "inta", "inm": "tri", "out": "pwma",
                                "ibias": "ibp_cmpa", **V})
    cmpb = inst("cmpb", "cmp", {"inp": "intb", "inm": "tri", "out": "pwmb",
                                "ibias": "ibp_cmpb", **V})
    VD = {"vdd": "VDDD", "vss": "VSS"}
    legs = {}
    for lg in "ab":
        legs[lg] = [
            inst(f"dt_{lg}", "dt", {"in": f"pwm{lg}", "en": "ben_i", "dt1": "DT1", "dt0": "DT0",
                                    "gp": f"gpi_{lg}", "gn": f"gni_{lg}", **VD}),
            inst(f"drvp_{lg}", "drv_p", {"in": f"gpi_{lg}", "out": f"pg{lg}", **VD}),
            inst(f"drvn_{lg}", "drv_n", {"in": f"gni_{lg}", "out": f"ng{lg}", **VD}),
            inst(f"ocs_{lg}", "ocs", {"out": f"OUT{lg.upper()}", "ng": f"ng{lg}",
                                      "oc": f"oc{lg}", "ibn": f"ibn_ocs{lg}", **V})]
    glue = inst("glue", "glue", {"EN": "EN", "BEN": "BEN", "ben_i": "ben_i", "oca": "oca",
                                 "ocb": "ocb", "OC": "OC", "VDD": "VDD", "VSS": "VSS"})
    bp = parts["bridge"]
    bridge = inst("bridge", "bridge", {"pga": "pga", "nga": "nga", "pgb": "pgb", "ngb": "ngb",
                                       "outa": "OUTA", "outb": "OUTB", "vddp": "VDDP",
                                       "vssp": "VSS"})
    # ---------------- x placement
    def gap(a, b):
        return GAP if a.dnw and b.dnw else GAP_DNW if a.dnw or b.dnw else GAP_TIGHT

    def row_w(insts):
        return sum(i.w for i in insts) + sum(gap(a, b) for a, b in zip(insts, insts[1:]))

    def row_x(insts, x0):
        x = x0
        for k, i in enumerate(insts):
            i.at(x, 0)
            x += i.w + (gap(i, insts[k + 1]) if k + 1 < len(insts) else 0)
        return x
    # the controller reserve (empty: no cell, no pins) when it sits in a left row
    ctrl_i = Inst("ctrl", None, (0, 0, CTRL_W, CTRL_H), {}, {})
    by_name = {i.name: i for i in (mute, integ, osc, bias, cmpa, cmpb, glue, ctrl_i)}
    rowL0 = [by_name[n] for n in arr[0]]
    rowL1 = [by_name[n] for n in arr[1]]
    ctrl_left = any(i is ctrl_i for i in rowL0 + rowL1)
    for r in (rowL0, rowL1):
        if ctrl_i in r:
            # as tall as the row's tallest cell, the reserve's area
            h = max(i.h for i in r if i is not ctrl_i)
            ctrl_i.bbox = (0, 0, _g(math.ceil(CTRL_W * CTRL_H / h)), h)
    # the osc tap's m3 rises left of the oscillator: leave a lane
    xl = 0
    wl = max(row_x(rowL0, xl), row_x(rowL1, xl + 3000))
    # spines: nets in several channels and core pins; their count sets the zone width
    rowR0 = legs["b"]
    rowR2 = legs["a"]
    # ---------------- y placement: left region
    def place_row(insts, y0):
        for i in insts:
            i.at(i.box[0], y0)
        return max(i.box[3] for i in insts)

    # channel heights depend on the tracks; tracks depend on the spine x: two passes
    zone_x0 = wl + ZONE_GAP
    # pin lists per channel (nets only), to find the spine nets
    chan_of = {}
    for i in rowL0:
        chan_of[i.name] = "L0"
    for i in rowL1:
        chan_of[i.name] = "L1"
    for i in rowR0:
        chan_of[i.name] = "R0"
    for i in rowR2:
        chan_of[i.name] = "R2"
    all_insts = [i for i in rowL0 + rowL1 if i is not ctrl_i] + rowR0 + rowR2 + [bridge]
    nets_in: dict[str, set] = {}
    for i in all_insts:
        for p, n in i.nets.items():
            if i is bridge:
                ch = "R1" if p in ("pga", "nga") else "R0" if p in ("pgb", "ngb") else None
                if p == "vssp":
                    for c_ in ("R0", "R1", "R2"):
                        nets_in.setdefault(local("VSS", c_), set()).add(c_)
                if p == "outa":
                    nets_in.setdefault("OUTA", set()).add("R1")
                if p == "outb":
                    nets_in.setdefault("OUTB", set()).add("R0")
                if ch:
                    nets_in.setdefault(n, set()).add(ch)
                continue
            nets_in.setdefault(local(n, chan_of[i.name]), set()).add(chan_of[i.name])
    nets_in.setdefault("tcm", set()).add(chan_of["osc"])       # the osc tap
    spine_nets = sorted((n for n, s in nets_in.items()
                         if len(s) > 1 or (n in PINS and n not in M5_PINS)),
                        key=lambda n: (n not in PWR_NETS, n))
    for p in PINS:
        if p not in nets_in and p not in ("VDDP",):
            raise ValueError(f"core pin {p} reaches no cell")
    spine_x = {}
    x = zone_x0
    for n in spine_nets:
        w = net_w(n)
        spine_x[n] = x + w // 2
        x += w + SPINE_SP
    zone_x1 = x - SPINE_SP
    xr0 = zone_x1 + ZONE_GAP
    # right region x: the bridge at the right of the row cells' width
    wr_rows = max(row_w(r) for r in (rowR0, rowR2))
    x_right = xr0 + max(wr_rows, bridge.w)
    bridge.at(x_right - bridge.w, 0)
    # leg rows: right-aligned under / over the bridge (ocsense at the nfet array side)
    for r in (rowR0, rowR2):
        row_x(r, x_right - row_w(r))
    x_core1 = x_right

    def add_inst_pins(i: Inst, ch: str):
        for p, (layer, x0, y0, x1, y1) in i.ports.items():
            n = local(i.nets[p], ch)
            cx = (x0 + x1) // 2 + i.x
            if i.up:
                rt.pin(ch, n, cx, y1 + i.y - 1000 if layer == "m3" else y1 + i.y, layer)
            else:
                rt.pin(ch, n, cx, y0 + i.y, layer)
    # ---------------- y placement and channels (a channel's height needs its pins)
    rt = Router()
    for c_ in ("L0", "L1"):
        rt.channel(c_, xl - 2000, zone_x1)
    for c_ in ("R0", "R1", "R2"):
        rt.channel(c_, zone_x0, x_core1)

    def chan_height(ch, extra=()):
        nets = {p[0] for p in rt.pins[ch]} | set(extra)
        # left-edge track assignment
        return assign_tracks(rt, ch, spine_x, nets, dry=True)

    def osc_tap():
        # the oscillator's centre tap: stack on the head, m4 to the left of the cell, m3 lane up
        oc = parts["osc"].layout.cells[parts["osc"].layout.top]
        tx, ty, hx0, hx1 = _osc_tap(oc, core.osc.params["rt_n"], oscillator_layout.RT_SEG)
        for layer in ("m2", "m3", "m4", "via2", "via3"):
            clash = _overlaps(oc, layer, (tx - 600, ty - 600, tx + 600, ty + 600))
            if clash:
                raise ValueError(f"osc tap: {layer} of the cell in the way {clash[:2]}")
        lane_x = osc.box[0] - 1500
        clash = _overlaps(oc, "m4", (osc.bbox[0], ty - 800, tx, ty + 800))
        if clash:
            raise ValueError(f"osc tap: m4 of the cell in the way {clash[:2]}")
        gx, gy = tx + osc.x, ty + osc.y
        R("via1", gx - 130, gy - 130, gx + 130, gy + 130)
        R("m2", gx - 200, gy - 200, gx + 200, gy + 200)
        R("via2", gx - 140, gy - 140, gx + 140, gy + 140)
        # via3 (and the m4 to the lane) kept 1.34 µm + margin from the cell's MIM caps
        # (cap2m.11): the m3 pad on the head stretches left to it
        mims = [r for r in oc.rects if r[0] == "mimcap2" and r[2] < ty + 1800
                and r[4] > ty - 1800 and r[3] > tx]
        vx = min([tx] + [r[1] - 1340 - 300 - 200 for r in mims])
        if vx < osc.bbox[0] + 600:
            raise ValueError("osc tap: no room for via3 left of the cell's MIM cap")
        for layer in ("m3", "m4"):
            clash = _overlaps(oc, layer, (vx - 600, ty - 600, tx + 600, ty + 600))
            if clash:
                raise ValueError(f"osc tap: {layer} of the cell in the way {clash[:2]}")
        vxg = vx + osc.x
        R("m3", vxg - 260, gy - 260, gx + 260, gy + 260)
        R("via3", vxg - 160, gy - 160, vxg + 160, gy + 160)
        R("m4", lane_x - 200, gy - 200, vxg + 200, gy + 200)
        R("via3", lane_x - 160, gy - 160, lane_x + 160, gy + 160)
        R("m3", lane_x - STUB // 2, gy - 200, lane_x + STUB // 2, gy + 200)
        rt.pin(chan_of["osc"], "tcm", lane_x, gy - 200, "m3")
        return gx, gy

    # left region rows
    topL0 = max(i.box[3] for i in rowL0)
    for i in rowL0:
        add_inst_pins(i, "L0")
    if osc in rowL0:
        gx, gy = osc_tap()
    hL0 = chan_height("L0")
    rt.ch["L0"]["y0"] = topL0 + CH_MARGIN
    yL1 = rt.ch["L0"]["y0"] + hL0 + CH_MARGIN
    for i in rowL1:
        i.at(i.box[0], yL1)
    for i in rowL1:
        add_inst_pins(i, "L1")
    if osc in rowL1:
        gx, gy = osc_tap()
    topL1 = max(i.box[3] for i in rowL1)
    hL1 = chan_height("L1")
    rt.ch["L1"]["y0"] = topL1 + CH_MARGIN
    topL = rt.ch["L1"]["y0"] + hL1
    # right region
    for i in rowR0:
        i.at(i.box[0], r_pad)
        i.up = True
    topR0 = max(i.box[3] for i in rowR0)
    for i in rowR0:
        add_inst_pins(i, "R0")
    # bridge bottom pins (down into R0), top pins (up into R1); m5 columns land on tracks
    bports = bridge.ports
    cols = {}
    for p in ("outa", "outb", "vddp", "vssp"):
        layer, x0, y0, x1, y1 = bports[p]
        cols[p] = (x0 + bridge.x, x1 + bridge.x)
    for net, p in (("OUTB", "outb"), ("VSS@R0", "vssp")):
        rt.landings["R0"].append((net, sum(cols[p]) // 2))
    for net, p in (("OUTA", "outa"), ("VSS", "vssp")):
        rt.landings["R1"].append((net, sum(cols[p]) // 2))
    rt.landings["R2"].append(("VSS@R2", sum(cols["vssp"]) // 2))
    rt.ch["R0"]["y0"] = topR0 + CH_MARGIN
    for p in ("pgb", "ngb"):
        layer, x0, y0, x1, y1 = bports[p]
        rt.pin("R0", bridge.nets[p], (x0 + x1) // 2 + bridge.x, None, "m2down")
    hR0 = assign_tracks(rt, "R0", spine_x, None, dry=True)
    bridge.at(bridge.box[0], rt.ch["R0"]["y0"] + hR0 + CH_MARGIN)
    rt.pins["R0"] = [q for q in rt.pins["R0"] if q[2] is not None]
    for p in ("pgb", "ngb"):
        layer, x0, y0, x1, y1 = bports[p]
        rt.pin("R0", bridge.nets[p], (x0 + x1) // 2 + bridge.x, y0 + bridge.y, "m2down")
    for p in ("pga", "nga"):
        layer, x0, y0, x1, y1 = bports[p]
        rt.pin("R1", bridge.nets[p], (x0 + x1) // 2 + bridge.x, y1 + bridge.y, "m2up")
    for p in ("outa", "outb", "vddp", "vssp"):
        layer, x0, y0, x1, y1 = bports[p]
        cols[p] = (x0 + bridge.x, x1 + bridge.x, y0 + bridge.y, y1 + bridge.y)
    topB = bridge.box[3]
    rt.ch["R1"]["y0"] = topB + CH_MARGIN
    hR1 = assign_tracks(rt, "R1", spine_x, None, dry=True)
    yR2 = rt.ch["R1"]["y0"] + hR1 + CH_MARGIN
    for i in rowR2:
        i.at(i.box[0], yR2)
    for i in rowR2:
        add_inst_pins(i, "R2")
    topR2 = max(i.box[3] for i in rowR2)
    rt.ch["R2"]["y0"] = topR2 + CH_MARGIN
    hR2 = assign_tracks(rt, "R2", spine_x, None, dry=True)
    if ctrl_left:
        ctrl = ctrl_i.box
    else:
        # a strip over leg a, the right region's width, the reserve's area
        ctrl_w = x_core1 - xr0
        ctrl_h = _g(math.ceil(CTRL_W * CTRL_H / ctrl_w))
        ctrl_y0 = rt.ch["R2"]["y0"] + hR2 + CH_MARGIN
        ctrl = (xr0, ctrl_y0, x_core1, ctrl_y0 + ctrl_h)
    y_top = max(topL + CH_MARGIN, ctrl[3]) + 1000
    y_bot = -EDGE_MARGIN
    # ---------------- draw instances
    for i in all_insts:
        T.inst(i.cell, i.x, i.y)
    # ---------------- tracks, stubs, spines
    tracks = {}
    for ch in rt.ch:
        tracks[ch] = assign_tracks(rt, ch, spine_x, None, dry=False)
    if _zone_clash(tracks):
        raise _TrackClash()
    spans: dict[str, list[int]] = {}
    for ch, tr in tracks.items():
        for net, (ty0, ty1, a_, b_) in tr.items():
            R("m4", a_, ty0, b_, ty1)
            if net in spine_x:
                spans.setdefault(net, []).extend([ty0, ty1])
                sx = spine_x[net]
                ym = (ty0 + ty1) // 2
                R("via3", sx - 160, ym - 160, sx + 160, ym + 160)
        for net, x, y, kind in rt.pins[ch]:
            ty0, ty1 = tr[net][:2]
            ym = (ty0 + ty1) // 2
            if kind == "m2down":
                R("via2", x - 140, y + 360, x + 140, y + 640)
                R("m3", x - STUB // 2, ty0 - 40, x + STUB // 2, y + 700)
            elif kind == "m2up":
                R("via2", x - 140, y - 640, x + 140, y - 360)
                R("m3", x - STUB // 2, y - 700, x + STUB // 2, ty1 + 40)
            else:
                R("m3", x - STUB // 2, y, x + STUB // 2, ty1 + 40 if ty1 - ty0 <= SIG_W
                  else ym + 200)
            R("via3", x - 160, ym - 160, x + 160, ym + 160)
        for net, x in rt.landings[ch]:
            ty0, ty1 = tr[net][:2]
            R("via4", x - 3000, ty0 + 400, x + 3000, ty1 - 400)
    pin_rects = {}
    for net, sx in spine_x.items():
        w = net_w(net)
        ys = spans.get(net, [])
        if not ys:
            raise ValueError(f"spine {net} has no track")
        y0 = min(ys)
        y1 = y_top if net in PINS else max(ys)
        R("m3", sx - w // 2, y0, sx + w // 2, y1)
        if net in PINS:
            pin_rects[net] = ("m3", sx - w // 2, y_top - 1000, sx + w // 2, y_top)
    # ---------------- m5 column extensions to the core edge; current-density items
    i_pk = bp.meta["i_pk_a"]
    items = []
    for it in bp.items:
        b = it["box"]
        items.append({**it, "net": bridge.nets.get(it["net"], it["net"]),
                      "box": [b[0] + bridge.x, b[1] + bridge.y, b[2] + bridge.x,
                              b[3] + bridge.y]})
    w_out = _g(checks.strap_width_um(["met5"], i_pk, bridge_layout.MARGIN) * 1000 + 999) // 1000 * 1000
    ext = {}
    for p, net, up in (("outa", "OUTA", True), ("outb", "OUTB", False), ("vddp", "VDDP", True),
                       ("vssp", "VSS", True)):
        c0, c1, cy0, cy1 = cols[p]
        cx = (c0 + c1) // 2
        w = max(c1 - c0, w_out)
        if "narrow_strap" in faults and p == "outa":
            w = _g(w * 0.5)
        e0, e1 = cx - w // 2, cx + w // 2
        if up:
            ya, yb = cy0, y_top
        else:
            ya, yb = y_bot, cy1
        R("m5", e0, ya, e1, yb)
        ext[net] = (e0, e1)
        items.append({"kind": "strap", "what": f"{net} column extension to the pin (m5)",
                      "net": net, "layers": ["met5"], "box": [e0, ya, e1, yb], "axis": "y",
                      "current_a": i_pk})
        pin_rects[net] = ("m5", e0, yb - 2000, e1, yb) if up else ("m5", e0, ya, e1, ya + 2000)
    # VSS into channel R0 as well: the bridge's VSS column ends at the bridge's bottom edge
    c0, c1, cy0, cy1 = cols["vssp"]
    tr = tracks["R0"]["VSS@R0"]
    R("m5", c0, tr[0] - 500, c1, cy0 + 2000)
    # ---------------- ports, in the core's pin order
    for p in PINS:
        t, a_, b_, c_, d_ = pin_rects[p]
        T.port(p, t, a_, b_, c_, d_)
    # ---------------- faults
    if "open" in faults:      # the spine of pwma cut between its two channels
        sx = spine_x["pwma"]
        ys = sorted(spans["pwma"])
        T.rects = [r for r in T.rects if not (r[0] == "m3" and r[1] == sx - SIG_W // 2
                                              and r[2] == ys[0])]
        R("m3", sx - SIG_W // 2, ys[0], sx + SIG_W // 2, ys[1])
        R("m3", sx - SIG_W // 2, ys[-2], sx + SIG_W // 2, ys[-1])
    if "short" in faults:     # tri and inta spines joined by an m2 bar... on m4 over the zone
        a_, b_ = sorted((spine_x["tri"], spine_x["inta"]))
        y = max(spans["tri"]) + 2000
        R("m3", a_ - 200, y, b_ + 200, y + 400)
    if "spacing" in faults:   # an m4 scrap 0.1 µm from a track
        ch0 = tracks["L0"]
        net, (ty0, ty1, a_, b_) = next(iter(ch0.items()))
        R("m4", a_ + 1000, ty1 + 100, a_ + 2000, ty1 + 500)
    meta = {"i_pk_a": i_pk, "spines": len(spine_x), "spine_zone_um": (zone_x0 / 1e3, zone_x1 / 1e3),
            "controller_reserve_um": [v / 1000 for v in ctrl],
            "controller_in_left_row": ctrl_left, "rows_left": [list(arr[0]), list(arr[1])],
            "right_region_shift_um": r_pad / 1000,
            "tracks": {ch: len({(v[0]) for v in tr.values()}) for ch, tr in tracks.items()},
            "m5_out_width_um": w_out / 1000, "plan_s": time.monotonic() - t0,
            "insts": {i.name: [v / 1000 for v in i.box] for i in all_insts},
            "osc_tap_um": (gx / 1000, gy / 1000), "faults": sorted(faults)}
    # the core's extent: everything plus the controller reserve and a margin
    x0, y0, x1, y1 = lay.bbox()
    meta["bbox_drawn_um"] = [x0 / 1e3, y0 / 1e3, x1 / 1e3, y1 / 1e3]
    area = {k: (lambda b: (b[2] - b[0]) * (b[3] - b[1]) / 1e6)(p.layout.bbox())
            for k, p in parts.items()}
    cp = CorePlan(lay, top, {i.name: i for i in all_insts}, items, meta, dummies, area)
    cp.meta["ctrl"] = ctrl
    return cp


def assign_tracks(rt: Router, ch: str, spine_x: dict, nets, dry: bool):
    """Left-edge track assignment in channel ``ch``: one m4 track per net over the x range of its
    pins, landings and spine.  dry: return the channel height; else {net: (y0, y1, xa, xb)}."""
    iv: dict[str, list[int]] = {}
    v4 = set()
    for net, x, y, kind in rt.pins[ch]:
        iv.setdefault(net, []).append(x)
    for net, x in rt.landings[ch]:
        iv.setdefault(net, []).extend([x - 3200, x + 3200])
        v4.add(net)
    if nets:
        for n in nets:
            iv.setdefault(n, [])
    for net in list(iv):
        if net in spine_x:
            iv[net].append(spine_x[net])
        if not iv[net]:
            del iv[net]
    ivs = sorted(((min(xs) - 400, max(xs) + 400, n) for n, xs in iv.items()),
                 key=lambda t: (t[0], t[2]))
    # tracks of different widths: greedy rows, each row holds intervals of one net class
    rows: list[dict] = []     # {"end": x, "w": width, "nets": []}
    assign = {}
    for a_, b_, n in ivs:
        w = track_w(n, n in v4)
        for r in rows:
            if r["w"] == w and a_ >= r["end"] + 600:
                r["end"] = b_
                r["nets"].append((n, a_, b_))
                break
        else:
            rows.append({"end": b_, "w": w, "nets": [(n, a_, b_)]})
    # wide rows first (bottom), then signal rows
    rows.sort(key=lambda r: -r["w"])
    h = sum(r["w"] for r in rows) + TRK_SP * max(0, len(rows) - 1)
    if dry:
        return h
    y = rt.ch[ch]["y0"]
    for r in rows:
        for n, a_, b_ in r["nets"]:
            assign[n] = (y, y + r["w"], a_, b_)
        y += r["w"] + TRK_SP
    return assign


# ---------------------------------------------------------------------------------------------
# LVS netlists and flattening

def case_collisions(text: str, top: str) -> dict[str, str]:
    """Internal nets of ``top`` whose name differs from a pin's only in case: SPICE (ngspice,
    netgen) is case-insensitive, so such a net IS the pin.  Returns {net: new name}."""
    m = re.search(rf"^\.subckt {top} (.*?)$(.*?)^\.ends", text, re.M | re.S)
    pins = m.group(1).split()
    low = {p.lower(): p for p in pins}
    out = {}
    for ln in m.group(2).splitlines():
        tok = ln.split()
        if not tok or tok[0][0] not in "Xx":
            continue
        for n in tok[1:-1]:
            if "=" not in n and n.lower() in low and n != low[n.lower()]:
                out[n] = f"{n}_core"
    return out


def schematic_flat(spec, dummies: list, text: str | None = None) -> tuple[str, dict]:
    """Core(spec).netlist() flattened (instance paths '_'-joined) plus the integrator's dummy
    resistors (every terminal on VSS: they carry no current).  Internal nets that collide with
    a pin by case only (``case_collisions``) are renamed as the layout draws them (separate
    nets): returned with the text so that the report states it.  ``text``: the core netlist
    the layout was drawn from (CorePlan.netlist; default: rendered now)."""
    core = Core(spec)
    text = text or core.netlist()
    ren = case_collisions(text, core.name)
    flat = integrator_layout.flat_netlist(text, core.name)
    if ren:
        lines = []
        for ln in flat.splitlines():
            if ln.startswith("X"):
                ln = " ".join(ren.get(t, t) for t in ln.split())
            lines.append(ln)
        flat = "\n".join(lines) + "\n"
    lines = [f"X{n} VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l={l:.6g}" for n, l in dummies]
    flat = flat.replace(f"\n.ends {core.name}", "\n" + "\n".join(lines) + f"\n.ends {core.name}")
    return flat, ren


def flatten_top_labels(gds: Path, top: str, out: Path) -> Path:
    """``top`` flattened with every label of the child cells removed first (the cells' own pin
    names — vdd, in, out ... — would join distinct nets by name in the flat extraction); the
    core's own pins stay."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    for c in ly.each_cell():
        if c.cell_index() == cell.cell_index():
            continue
        for li in ly.layer_indexes():
            sh = c.shapes(li)
            texts = [s for s in sh.each(db.Shapes.STexts)]
            for s in texts:
                sh.erase(s)
    cell.flatten(-1, True)
    ly.write(str(out))
    return out


# ---------------------------------------------------------------------------------------------
# the flow

@dataclass
class CoreResult:
    plan: CorePlan
    built: object = None
    kdrc: object = None
    mdrc: object = None
    lvs: object = None
    rings: object = None
    current: object = None
    times: dict = field(default_factory=dict)
    workdir: Path | None = None
    renamed: dict = field(default_factory=dict)

    @property
    def clean(self) -> bool:
        """Every sign-off step ran and passed (a step that did not run is not a pass)."""
        return cellflow.signed_off(self, STEPS)


STEPS = ("kdrc", "mdrc", "lvs", "rings", "current")


def run(spec, faults: tuple[str, ...] = (), steps: tuple[str, ...] = STEPS,
        workdir=None, threads: int = 1, parallel: bool = True) -> CoreResult:
    """Draw the core and run the sign-off steps.  ``parallel``: KLayout DRC, Magic DRC and the
    LVS run at the same time (three processes; each step's own wall time is kept)."""
    from concurrent.futures import ThreadPoolExecutor
    tag = spec.config + ("_" + "_".join(sorted(faults)) if faults else "")
    wd = Path(workdir) if workdir else build_dir("layout", "core", tag)
    t_all = time.monotonic()
    t = time.monotonic()
    cp = plan(spec, faults)
    res = CoreResult(cp, workdir=wd)
    res.times["plan_s"] = time.monotonic() - t
    res.built = magic.build(cp.layout, wd)
    res.times["draw_s"] = res.built.wall
    top = cp.top

    def do_kdrc():
        res.kdrc = drc.run(res.built.gds, top, threads=threads)
        res.times["klayout_drc_s"] = res.kdrc.wall

    def do_mdrc():
        res.mdrc = magic.drc(wd, top)
        res.times["magic_drc_s"] = res.mdrc.wall

    def do_lvs():
        t = time.monotonic()
        outdir = wd / "lvs"
        outdir.mkdir(parents=True, exist_ok=True)
        flat = flatten_top_labels(res.built.gds, top, outdir / f"{top}_flat.gds")
        res.times["lvs_flatten_s"] = time.monotonic() - t
        sch, res.renamed = schematic_flat(spec, cp.dummies, cp.netlist)
        res.lvs = lvs.run(flat, top, sch, outdir=outdir)
        res.times["lvs_extract_s"] = res.lvs.extract_wall
        res.times["lvs_netgen_s"] = res.lvs.netgen_wall

    jobs = [f for k, f in (("kdrc", do_kdrc), ("mdrc", do_mdrc), ("lvs", do_lvs)) if k in steps]
    t = time.monotonic()
    if parallel and len(jobs) > 1:
        with ThreadPoolExecutor(max_workers=len(jobs)) as ex:
            for f in [ex.submit(j) for j in jobs]:
                f.result()
    else:
        for j in jobs:
            j()
    res.times["drc_lvs_wall_s"] = time.monotonic() - t
    if "rings" in steps:
        t = time.monotonic()
        res.rings = checks.guard_rings(res.built.gds, top)
        res.times["ring_check_s"] = time.monotonic() - t
    if "current" in steps:
        t = time.monotonic()
        res.current = checks.current_density(res.built.gds, top, cp.items)
        res.times["current_check_s"] = time.monotonic() - t
    res.times["total_s"] = time.monotonic() - t_all
    return res


# ---------------------------------------------------------------------------------------------
# extraction for the benches

@dataclass
class CorePex:
    netlist: Path          # SPICE file: the extracted subcircuit + the wrapper <top> (PINS order)
    name: str              # the wrapper's subcircuit name (= the core's name)
    pex: object            # chimed.signoff.pex.PexResult
    wall: float


def extract(spec, mode: str = "c", gds: Path | str | None = None, workdir=None,
            rtol: float = 10, timeout: float = 7200) -> CorePex:
    """Parasitic extraction of the core (chimed.signoff.pex: C, or R + C with ``mode="rc"``)
    into a netlist whose subcircuit ``chimed_core_<config>`` has exactly the pins of
    ``Core(spec)`` in the same order (a wrapper around the extracted ``<top>_pex``), so that
    a bench can include it in place of the schematic core.  ``gds``: a core GDS already drawn
    (default: draw it)."""
    t0 = time.monotonic()
    core = Core(spec)
    top = core.name
    wd = Path(workdir) if workdir else build_dir("layout", "core", spec.config)
    if gds is None:
        cp = plan(spec)
        gds = magic.build(cp.layout, wd).gds
    outdir = wd / f"pex_{mode}"
    outdir.mkdir(parents=True, exist_ok=True)
    flat = flatten_top_labels(Path(gds), top, outdir / f"{top}_nolabels.gds")
    pr = pex.extract(flat, top, mode, outdir, rtol=rtol, timeout=timeout)
    text = pr.netlist.read_text()
    m = re.search(rf"^\.subckt\s+{top}\b(.*?)(?=^[^+])", text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"{pr.netlist}: no .subckt {top}")
    ports = " ".join(ln.lstrip("+") for ln in m.group(1).splitlines()).split()
    missing = [p for p in PINS if p not in ports]
    if missing:
        raise ValueError(f"extracted core: pins {missing} not among its ports {ports}")
    inner = f"{top}_pex"
    text = re.sub(rf"^(\.subckt\s+){top}\b", rf"\g<1>{inner}", text, count=1,
                  flags=re.M | re.I)
    text = re.sub(rf"^(\.ends\s+){top}\b", rf"\g<1>{inner}", text, flags=re.M | re.I)
    # ports the core does not have (none expected) are left floating inside the wrapper
    conn = [p if p in PINS else f"nc_{k}" for k, p in enumerate(ports)]
    wrapper = (f"\n* wrapper: the core's pins in Core(spec).pins order\n"
               f".subckt {top} {' '.join(PINS)}\nXpex {' '.join(conn)} {inner}\n.ends {top}\n")
    out = outdir / f"{top}_pex_{mode}.spice"
    out.write_text(text + wrapper)
    return CorePex(out, top, pr, time.monotonic() - t0)


SMOKE = """* extracted core smoke test: a short transient from zero (uic, supplies and inputs ramped over
* t_ramp as in the system benches), bridge enabled, unmuted, full gain, idle input
{lib}
.include {netlist}
.option klu method=gear
.temp 27
Vvdd VDD 0 PWL(0 0 {ramp} {vdd})
Vvddo VDDO 0 PWL(0 0 {ramp} {vdd})
Vvddd VDDD 0 PWL(0 0 {ramp} {vdd})
Vvddp VDDP 0 PWL(0 0 {ramp} {vdd})
Vvss VSS 0 0
Vcmi CMI 0 PWL(0 0 {ramp} {cm})
Vinp INP 0 PWL(0 0 {ramp} {cm})
Vinn INN 0 PWL(0 0 {ramp} {cm})
Ven EN 0 PWL(0 0 {ramp} {vdd})
Vben BEN 0 PWL(0 0 {ramp} {vdd})
Vmute MUTE 0 0
Vr3 RAMP3 0 PWL(0 0 {ramp} {vdd})
Vr2 RAMP2 0 PWL(0 0 {ramp} {vdd})
Vr1 RAMP1 0 PWL(0 0 {ramp} {vdd})
Vr0 RAMP0 0 PWL(0 0 {ramp} {vdd})
Vt2 TRIM2 0 PWL(0 0 {ramp} {vdd})
Vt1 TRIM1 0 0
Vt0 TRIM0 0 0
Vd1 DT1 0 0
Vd0 DT0 0 PWL(0 0 {ramp} {vdd})
Rload OUTA OUTB {rl}
Xcore {pins} {name}
.control
save v(CLK) v(OUTA) v(OUTB) i(Vvdd)
option reltol=1e-3
tran {step} {stop} 0 {step} uic
meas tran vclk_max max v(CLK) from={half}
meas tran vclk_min min v(CLK) from={half}
meas tran vouta_max max v(OUTA) from={half}
meas tran ivdd avg i(Vvdd) from={half}
let tclk1 = -1
let tclk3 = -1
meas tran tclk1 when v(CLK)=0.9 rise=1
meas tran tclk3 when v(CLK)=0.9 rise=3
echo "MEAS tclk1 = $&tclk1"
echo "MEAS tclk3 = $&tclk3"
echo "MEAS vclk_max = $&vclk_max"
echo "MEAS vclk_min = $&vclk_min"
echo "MEAS vouta_max = $&vouta_max"
echo "MEAS ivdd = $&ivdd"
.endc
.end
"""


def smoke(spec, cpex: CorePex, corner: str = "tt", stop: float = 40e-6,
          step: float = 20e-9, ramp: float = 1e-6) -> dict:
    """A short ngspice transient of the extracted core from zero (does it load and run; the
    clock toggles; VDD current averaged over the second half)."""
    from . import ngspice
    vdd = spec.supply_nom
    deck = SMOKE.format(lib=ngspice.lib_line(corner), netlist=cpex.netlist, vdd=vdd,
                        cm=vdd / 2, rl=spec.load_ohm, pins=" ".join(PINS), name=cpex.name,
                        step=step, stop=stop, half=stop / 2, ramp=ramp)
    r = ngspice.run(deck, f"core_pex_smoke_{spec.config}", subdir="layout_sim",
                    expect=("ivdd", "vclk_max", "vclk_min", "vouta_max", "tclk1", "tclk3"),
                    timeout=7200)
    return {**r.meas, "wall_s": r.wall}


# ---------------------------------------------------------------------------------------------
# report and CLI

CONTROLLER_PINS = ("EN", "BEN", "MUTE", "RAMP3", "RAMP2", "RAMP1", "RAMP0", "TRIM2", "TRIM1",
                   "TRIM0", "DT1", "DT0", "CLK", "OC")


def figures(spec, res: CoreResult) -> list:
    """The core layout's sign-off figures (the report's table and the gate's input): the five
    steps (a step that did not run fails), the core_area row, and the area figures (info)."""
    from .results import Figure
    cfg = spec.config
    cp = res.plan
    m = cp.meta
    x0, y0, x1, y1 = cp.bbox_um
    cells_mm2 = sum(cp.cell_area_um2[k] * (2 if k in ("cmp", "dt", "drv_p", "drv_n", "ocs")
                                           else 1) for k in cp.cell_area_um2) / 1e6
    figs = cellflow.step_figures(res, cfg, STEPS)
    if "core_area" in spec.rows:
        figs.append(spec.rows["core_area"].figure(
            cfg, "layout", cp.area_um2 * 1e-12,
            f"bounding box {x1 - x0:.1f} x {y1 - y0:.1f} µm, controller reserve included"))
    figs += [
        Figure("core area (bounding box)", cfg, "layout", cp.area_um2 * 1e-6, "mm2", None,
               "info", f"{x1 - x0:.1f} x {y1 - y0:.1f} µm; the core_area row above"),
        Figure("sum of the cell bounding boxes (no routing, no controller)", cfg, "layout",
               cells_mm2, "mm2", None, "info"),
        Figure("controller reserve (empty)", cfg, "layout",
               (lambda c: (c[2] - c[0]) * (c[3] - c[1]) / 1e6)(m["controller_reserve_um"]), "mm2",
               None, "info", "budget.area.controller"),
        Figure("internal nets renamed in the LVS reference (case collision with a pin)", cfg,
               "layout", len(res.renamed), "", None, "info",
               ", ".join(f"{k}->{v}" for k, v in res.renamed.items())),
    ]
    return figs


def report(spec, res: CoreResult, cpex: CorePex | None = None, smoke_res: dict | None = None,
           outdir=None, rc: CorePex | None = None,
           rc_smoke: dict | None = None) -> tuple[Path, list]:
    """reports/layout/<config>/core.md + .json twin + core.png."""
    from .results import Figure, figure_table, write_report
    cfg = spec.config
    out = Path(outdir) if outdir else REPORTS / "layout" / cfg
    out.mkdir(parents=True, exist_ok=True)
    cp, b = res.plan, res.built
    m = cp.meta
    cur = res.current
    lim = spec.rows["core_area"].limit if "core_area" in spec.rows else None
    cells_mm2 = sum(cp.cell_area_um2[k] * (2 if k in ("cmp", "dt", "drv_p", "drv_n", "ocs")
                                           else 1) for k in cp.cell_area_um2) / 1e6
    figs = figures(spec, res)
    if cpex is not None:
        figs += [Figure(f"extraction ({cpex.pex.mode}): parasitic capacitors", cfg, "layout",
                        cpex.pex.n_caps, "", None, "info",
                        f"{cpex.pex.negative_caps} negative"),
                 Figure(f"extraction ({cpex.pex.mode}): total parasitic C", cfg, "layout",
                        cpex.pex.c_total_f * 1e12, "pF", None, "info"),
                 Figure(f"extraction ({cpex.pex.mode}): resistors", cfg, "layout",
                        cpex.pex.n_res, "", None, "info"),
                 Figure(f"runtime pex_{cpex.pex.mode}_s", cfg, "-", cpex.wall, "s")]
    if rc is not None:
        figs += [Figure("extraction (rc): resistors", cfg, "layout", rc.pex.n_res, "", None,
                        "info", "Magic extresist on the flattened core"),
                 Figure("extraction (rc): parasitic capacitors", cfg, "layout", rc.pex.n_caps,
                        "", None, "info", f"{rc.pex.negative_caps} negative"),
                 Figure("runtime pex_rc_s", cfg, "-", rc.wall, "s")]
    if smoke_res:
        figs += [Figure("extracted core smoke: first CLK rising edge", cfg, "tt 27 °C",
                        smoke_res["tclk1"] * 1e6, "µs", None, "info",
                        "-1: none in the run" if smoke_res["tclk1"] < 0 else ""),
                 Figure("extracted core smoke: CLK period (rise 1 to rise 3, / 2)", cfg,
                        "tt 27 °C", (smoke_res["tclk3"] - smoke_res["tclk1"]) / 2 * 1e6
                        if smoke_res["tclk3"] > 0 else -1, "µs", None, "info"),
                 Figure("extracted core smoke: VDD pin current (2nd half average)", cfg,
                        "tt 27 °C", -smoke_res["ivdd"] * 1e6, "µA", None, "info"),
                 Figure("extracted core smoke: CLK swing (2nd half, max - min)", cfg,
                        "tt 27 °C", smoke_res["vclk_max"] - smoke_res["vclk_min"], "V",
                        None, "info"),
                 Figure("extracted core smoke: OUTA maximum (2nd half)", cfg, "tt 27 °C",
                        smoke_res["vouta_max"], "V", None, "info"),
                 Figure("runtime pex_smoke_s", cfg, "-", smoke_res["wall_s"], "s")]
    for k, v in res.times.items():
        figs.append(Figure(f"runtime {k}", cfg, "-", v, "s"))
    png.render(b.gds, cp.top, out / "core.png", 900, 560)
    ins = m["insts"]
    place = "\n".join(f"| {k} | {v[0]:.1f} | {v[1]:.1f} | {v[2] - v[0]:.1f} | {v[3] - v[1]:.1f} |"
                      for k, v in ins.items())
    ctrl = m["controller_reserve_um"]
    worst = "\n".join(f"| {w.what} | {w.net} | {w.measured} | {w.current_a:.4g} | "
                      f"{w.utilisation:.3f} |" for w in cur.worst)
    ren = ("" if not res.renamed else f"""
**Schematic issue found (not fixed here; chimed/templates/spice/core.spice.j2):** the core's internal
net(s) {', '.join(f'`{k}`' for k in res.renamed)} differ from the pin(s) {', '.join(f'`{k.upper()}`' for k in res.renamed)} only by case.
SPICE is case-insensitive (ngspice and netgen alike), so in `Core(spec).netlist()` the EN·BEN gate's
output `ben` IS the pin `BEN`: the inverter drives the controller's input and EN does not gate the
legs. The layout draws them as the separate nets the design intends; the LVS reference is
`Core(spec).netlist()` flattened with only that net renamed ({', '.join(f'{k} → {v}' for k, v in res.renamed.items())}).
Renaming the net in the template (e.g. `ben_i`) removes the rename.
""")
    pex_text = ""
    if cpex is not None:
        pex_text += f"""
## Extraction

`chimed.core_layout.extract(spec, mode)` (chimed.signoff.pex on the core flattened without the
cells' labels) writes build/layout/core/{cfg}/pex_<mode>/{cp.top}_pex_<mode>.spice: Magic's
subcircuit `{cp.top}_pex` plus a wrapper `.subckt {cp.top}` with exactly the pins of
`Core(spec)` in their order, so a bench includes it in place of the schematic core. C only
(`mode="c"`): {cpex.pex.n_devices} devices, {cpex.pex.n_caps} capacitors, {cpex.pex.c_total_f * 1e12:.1f} pF in all, {cpex.wall:.0f} s.
"""
    if rc is not None:
        pex_text += f"""R and C (`mode="rc"`, Magic extresist on every net of the flattened core, not only the power
path): {rc.pex.n_res} resistors, {rc.pex.n_caps} capacitors ({rc.pex.negative_caps} negative), {rc.wall / 60:.0f} min: too large for the
system benches as it stands (a selective R extraction of the power path is still to do).
"""
        if rc_smoke:
            pex_text += f"""It loads and simulates in ngspice (KLU): the smoke deck's first
{rc_smoke['stop_s'] * 1e6:g} µs took {rc_smoke['wall_s'] / 60:.0f} min.
"""
    if smoke_res:
        pex_text += f"""Smoke run of the C-extracted core (`smoke`: tt, 27 °C, supplies ramped over 1 µs, idle input, bridge
enabled, trim 100, {smoke_res['wall_s'] / 60:.0f} min for 40 µs): it simulates; the first CLK edge comes at
{smoke_res['tclk1'] * 1e6:.1f} µs and the first two periods average {(smoke_res['tclk3'] - smoke_res['tclk1']) / 2 * 1e6:.1f} µs, against 4.25 µs and 5.85 µs for
the schematic core in the same deck (measured once, not in the report's table).  The oscillator
cell extracted alone now runs within ~14 % of 250 kHz and trims into the window
(tests/test_postlayout_oscillator.py); inside the extracted core it is slower again (6.4 µs at
the schematic's code, tt: tri carries ~380 fF of parasitic C, and the core's routing adds C to the
oscillator's nA-biased comparator nodes) — the post-layout sign-off
(reports/signoff/<config>.md, extracted versus schematic) reports it.
"""
    md = f"""# Core layout `{cp.top}` ({cfg})

Assembled by chimed/core_layout.py from the cells' own layout generators (each cell rendered from
the same objects as `Core(spec).netlist()`), drawn in Magic through
chimed/templates/magic/build.tcl.j2. GDS, extraction and DRC databases: build/layout/core/{cfg}/.

![core]({'core.png'})

{figure_table(figs)}

## Floor plan

Left: the analog blocks in two rows (row 0: {', '.join(m['rows_left'][0])}; row 1: {', '.join(m['rows_left'][1])}; "ctrl" is
the controller reserve); middle: the spine zone ({m['spines']} m3 spines); right: leg b (dead time,
drivers, ocsense) under the bridge, the bridge, leg a over it{'' if m['controller_in_left_row'] else ', the controller reserve on top'}. The
arrangement is the smallest bounding box of the candidates in chimed.core_layout.ARRANGEMENTS,
placed and routed with the cells' actual sizes, for each bias layout variant of BIAS_VARIANTS (mm² each:
{'; '.join(f"{'/'.join(a[0])} | {'/'.join(a[1])} (bias {a[3] or 'default'}) {a[2]:.4f}" for a in m['arrangements_mm2'])}). Drawn: bias
variant {m['bias_variant'] or 'default'} (bias_layout.plan arguments).
A cell next to the mute's deep n-well keeps {GAP_DNW / 1000:g} µm, others {GAP_TIGHT / 1000:g} µm. The left and
right channels' m4 tracks meet in the spine zone; the right region sits {m['right_region_shift_um']:g} µm up so that
none comes closer than the m4 spacing. Each ocsense cell sits at the nfet-array end of its leg's
row, one channel from the bridge's nfet array.

| instance | x0 µm | y0 µm | w µm | h µm |
|---|---|---|---|---|
{place}

**Controller (not in the core netlist): reserved, empty**, {ctrl[2] - ctrl[0]:.1f} × {ctrl[3] - ctrl[1]:.1f} µm
(budget.area.controller {CTRL_W * CTRL_H / 1e12:g} mm², shaped to its place) at
({ctrl[0]:.1f}, {ctrl[1]:.1f})–({ctrl[2]:.1f}, {ctrl[3]:.1f}) µm; {'in left row ' + ('0' if 'ctrl' in m['rows_left'][0] else '1') + ', as tall as the row: nothing of the core is drawn over it' if m['controller_in_left_row'] else 'the m5 columns of OUTA, VDDP and VSS cross it (controller routing to stay at or below m4 there)'}. The core pins it connects to: inputs from the
controller BEN, MUTE, RAMP3..0, TRIM2..0, DT1, DT0; to the controller CLK, OC; shared EN (all m3
at the core's top edge; the controller's supply would be VDD, its ground VSS).

## Power and output path

VDDP, VSS, OUTA (top edge) and OUTB (bottom edge) are pins on m5: the bridge's m4+m5 columns
continued in m5 to the core edge, the OUT extensions {m['m5_out_width_um']:g} µm wide (the tech LEF's m5
density at I_pk = {m['i_pk_a']:.4g} A with the bridge's 10 % margin), the supply extensions the column
width. VDD, VDDO, VDDD and VSS are separate nets with their own m4 tracks and m3 spines (VDDD and
the leg rows' VSS tracks {DRV_W / 1000:g} µm for the gate drivers' edge currents; VDD, VDDO and the
analog VSS, which carries no driver current, {PWR_W / 1000:g} µm). The analog VSS
tracks (channels L0, L1) and their spine meet the power ground at one point: via4 on the bridge's
VSS column in the channel over the bridge, next to the VSS pin; the leg rows' VSS tracks land on
that column beside each row and have no spine, so no loop current flows in the analog ground.
Current-density check (chimed.signoff.checks.current_density on the core GDS: the bridge's own
straps and via arrays plus the extensions), worst item per category:

| item | net | measured | I (A) | utilisation |
|---|---|---|---|---|
{worst}

## Routing

Every cell pin (m3 at the cell's top edge; the bridge's gate pins m2) rises on an m3 stub into the
channel above its row (the bridge's leg-b pins drop into the channel below it), via3 onto its net's
m4 track (left-edge assignment); a net in several channels, and every core pin, has an m3 spine in
the zone between the regions. The oscillator's threshold-string centre (`rt2` of
`core_oscillator`, the triangle centre for the integrator's vcm) is not a pin of the oscillator's
own layout: it is tapped on the head of R_t segment {(core_osc_rt_n(spec) // 2) * oscillator_layout.RT_SEG} (via1..via3 stack) and taken on m4 to
a lane left of the cell.

## Sign-off

KLayout full deck (feol, beol, offgrid) {res.kdrc.total}, Magic drc(full) {res.mdrc.total}. LVS: the core GDS
flattened with the child cells' labels removed (their pin names — vdd, in, out — would join
distinct nets by name), Magic extraction, netgen with the kit's setup against `Core(spec).netlist()`
flattened plus the integrator's {len(cp.dummies)} dummy resistors (every terminal on VSS, as the
integrator's own LVS): **{'pass' if res.lvs.passed else 'FAIL'}** — {res.lvs.reason}. Guard rings:
{res.rings.n_enclosed}/{res.rings.n_devices} devices (FET diffusions, resistor bodies, MIM capacitors) in closed rings. Nothing is waived.
{ren}
{pex_text}
Area: {cp.area_um2 / 1e6:.4f} mm² against the table's {lim} mm². The cells' own bounding boxes add up to
{cells_mm2:.4f} mm² before any routing, plus the {CTRL_W * CTRL_H / 1e12:g} mm² controller reserve; against
their area budgets (budget.area): {budget_line(spec, cp)}. The channels, the spine zone and the
unequal row heights take the rest{'; the core does not fit the limit: the cells must shrink first (the mute ladder is ' + f"{cp.cell_area_um2['mute'] / 1e6 / (spec.budget_area['mute'] * 1e6):.0f}" + '× its budget)' if lim and cp.area_um2 / 1e6 > lim else ''}.
"""
    extra = {"meta": {k: v for k, v in m.items() if k != "ctrl"}, "times_s": res.times,
             "drc_klayout_by_rule": res.kdrc.by_rule, "drc_magic_by_rule": res.mdrc.by_rule,
             "lvs_reason": res.lvs.reason, "lvs_renamed": res.renamed,
             "ring_failures": res.rings.failures, "bbox_um": cp.bbox_um,
             "controller_pins": list(CONTROLLER_PINS),
             "current_worst": [w.__dict__ for w in cur.worst]}
    if cpex is not None:
        extra["pex"] = {"mode": cpex.pex.mode, "netlist": str(cpex.netlist), "wall_s": cpex.wall}
    if smoke_res:
        extra["pex_smoke"] = smoke_res
    write_report(out / "core.md", md, figs, ["layout"], extra=extra)
    return out / "core.md", figs


def budget_line(spec, cp: CorePlan) -> str:
    keys = (("mute", "mute", 1), ("int", "integrator", 1), ("bridge", "bridge", 1),
            ("osc", "oscillator", 1), ("bias", "bias", 1), ("cmp", "pwm_comparators", 2),
            ("ocs", "oc_sense", 2), ("dt", "deadtime", 2))
    out = []
    for k, b, n in keys:
        if b in spec.budget_area:
            out.append(f"{b} {n * cp.cell_area_um2[k] / 1e6:.4f} (budget {spec.budget_area[b] * 1e6:g})")
    out.append(f"drivers {2 * (cp.cell_area_um2['drv_p'] + cp.cell_area_um2['drv_n']) / 1e6:.4f}"
               f" (budget {spec.budget_area.get('drivers', float('nan')) * 1e6:g})")
    return ", ".join(out)


def core_osc_rt_n(spec) -> int:
    return Oscillator(spec).params["rt_n"]


def main(argv=None) -> int:
    import argparse
    from . import spec as spec_mod
    from .paths import SPECS
    ap = argparse.ArgumentParser(description="core layout: draw, DRC, LVS, checks, extraction, report")
    ap.add_argument("--config", action="append", default=None)
    ap.add_argument("--pex", choices=("none", "c", "rc"), default="c",
                    help="parasitic extraction after the sign-off (default c)")
    ap.add_argument("--smoke", action="store_true",
                    help="also run the ngspice smoke transient of the extracted core (40 µs: "
                         "~40 min on a busy machine)")
    a = ap.parse_args(argv)
    ok = True
    for cfg in a.config or ["earpiece"]:
        s = spec_mod.load(SPECS / f"{cfg}.yaml")
        res = run(s)
        cpex = sm = None
        if a.pex != "none":
            cpex = extract(s, a.pex, gds=res.built.gds)
            if a.smoke:
                sm = smoke(s, cpex)
        path, _ = report(s, res, cpex, sm)
        ok &= res.clean
        print(path, "clean" if res.clean else "NOT CLEAN", {k: round(v, 1) for k, v in res.times.items()})
    return 0 if ok else 1


if __name__ == "__main__":
    raise SystemExit(main())
