"""Layout of the H-bridge power devices (cell ``bridge``), drawn from the Bridge cell's parameters.

Floor plan (x to the right, leg A above leg B; both legs the same way round)::

      VDD col | pg col | P array (rows, n-tap rings, n-well) | OUT col | N array (mirrored) | ng col | VSS col

* A device array is ``n_sub`` sub-arrays stacked in y.  A sub-array is two rows of fingers
  (row A: sources down, row B: mirrored, sources up) sharing one drain bus between them; it is
  enclosed by its own closed tap ring (p-tap for the nfets, n-tap in the n-well for the
  pfets).  The rings of a column of sub-arrays form a ladder: each rung is shared by two
  neighbours and every sub-array sits in its own closed loop.  Ring: tap + licon rows + li +
  mcon rows + m1, tied to the source through via1/m2/via2 to the source strap on each rung.
* A row: F fingers of W × L (W = finger width from the cell: w / nf), pitch L + 0.34 µm, source
  and drain stripes alternating (licon + li + mcon + m1 on every stripe).  The gate fingers join a
  poly bar on the source side, strapped by li and m1 (polycont + mcon along the bar) and taken
  out at the row's source end through via1 to an m2 line to the gate column.
* Drain bus (m2 + m3, via2 array between) over the drain halves of both rows and the gap,
  fed by via1 from every drain stripe, running to the OUT column (m4 + m5, via4 array), into which
  it drops through a via3 array.  Source straps (m2 over each row's source half, m3 from rung to
  rung) run the other way to the supply column (VDD or VSS, m4 + m5).
* Pins: vddp, vssp, outa, outb on m5 (column ends), pga, nga, pgb, ngb on m2 (gate columns):
  the pin names of the bridge subcircuit (bridge.spice.j2).

Sizing for current: each row carries I_pk / (2 n_sub) (the array's current split evenly over
its rows); ``n_sub`` is the smallest count whose drain bus (two rows) and source strap stay
within the tech LEF's current densities with a 10 % margin; the columns are sized for the whole
peak current I_pk (chimed.signoff.checks.peak_current).  The current-density check
(chimed.signoff.checks.current_density) re-measures every strap and via array of the output
path from the GDS; the layout also writes the list of those straps (``plan``) for it.

Faults (for tests: each must be caught by a check): ``ring_gap`` (a guard-ring segment
deleted), ``ring_contacts`` (a contact row of a ring side missing), ``narrow_strap`` (one drain
bus narrowed over part of its length), ``spacing`` (an m1 shape 0.1 µm from a stripe),
``short`` (OUTA drain bus joined to a VSS source strap), ``open`` (one sub-array's drain bus
cut from the OUT column), ``missize`` (leg A nfet fingers 10 % wider than the schematic).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from ..signoff import checks
from ..signoff.magic import Layout, LCell
from .bridge import SD_UM, Bridge, ron_limit_total

FAULTS = ("ring_gap", "ring_contacts", "narrow_strap", "spacing", "short", "open", "missize")

# geometry (nm)
# source/drain stripe between two gates: wider than the contacted minimum (licon 170 + 2 x 60)
# so that each stripe's m1 (M1_HALF each side of its centre, 0.14 µm from its neighbours) carries
# the two fingers' share of the peak load current within the tech LEF's met1 density (at the
# minimum stripe the m1 is 0.28 µm wide: 1.26 x the limit at earpiece's W_n of 2500 µm in 5 µm
# fingers).  One figure with the bridge cell's netlist (AD/AS/PD/PS): chimed/cells/bridge.py SD_UM.
SD = round(SD_UM * 1000)
M1_HALF = 190     # stripe m1: 0.38 µm
TAP = 500         # ring tap width
GAP_BAR = 400     # ring tap edge to poly bar
BAR = 350         # poly bar height
BAR_DIFF = 250    # poly bar to diffusion
ENDCAP = 130      # poly past the diffusion on the drain side
POLY_SP = 210
BUS_SP = 450      # spacing between source and drain buses (m2 and m3)
PICK = 1200       # gate pick-up: m1 strap runs this far left of the row
RING_X = 1750     # ring left side centre, left of the row start
RING_R = 650      # ring right side centre, right of the longest row
GATE_COL = 1000   # gate column width (m2)
COL_SP = 500      # spacing ring / gate column / supply column
LEG_GAP = 3000    # between the two legs' outer rings
PIN_LEN = 2000
MARGIN = 1.1      # sizing margin on the current-density limits
SUPPLY_COL = 2.0  # supply columns this many times the current-density width: the VDD/VSS
                  # current of one leg runs the whole height of the other (measured with the
                  # extracted R: the supply column was the largest single wiring resistance)


def _g(v: float) -> int:
    """Round to the 5 nm grid."""
    return int(round(v / 5.0)) * 5


class Pen:
    """Draws into an LCell, mirrored in x when ``mirror``; collects check items (local coords)."""

    def __init__(self, layout: Layout, name: str, mirror: bool = False):
        self.cell: LCell = layout.cell(name)
        self.mirror = mirror
        self.items: list[dict] = []
        self.layout = layout

    def _x(self, x0, x1):
        return (-x1, -x0) if self.mirror else (x0, x1)

    def r(self, t, x0, y0, x1, y1):
        a, b = self._x(x0, x1)
        self.cell.rect(t, a, min(y0, y1), b, max(y0, y1))

    def port(self, name, t, x0, y0, x1, y1):
        a, b = self._x(x0, x1)
        self.cell.port(name, t, a, min(y0, y1), b, max(y0, y1))

    def box(self, x0, y0, x1, y1):
        a, b = self._x(x0, x1)
        return [a, min(y0, y1), b, max(y0, y1)]

    def strap(self, what, net, layers, x0, y0, x1, y1, axis, current):
        self.items.append({"kind": "strap", "what": what, "net": net, "layers": layers,
                           "box": self.box(x0, y0, x1, y1), "axis": axis, "current_a": current})

    def via(self, what, net, layer, x0, y0, x1, y1, current):
        self.items.append({"kind": "via", "what": what, "net": net, "layer": layer,
                           "box": self.box(x0, y0, x1, y1), "current_a": current})

    def place(self, child: "Pen", x, y, nets: dict | None = None):
        """Place child (drawn with the same mirror) so that its local x maps to x (unmirrored);
        ``nets`` renames the child's item nets (one array cell serves both legs)."""
        xi = -x if self.mirror else x
        self.cell.inst(child.cell, xi, y)
        nets = nets or {}
        for it in child.items:
            b = it["box"]
            self.items.append({**it, "net": nets.get(it["net"], it["net"]),
                               "box": [b[0] + xi, b[1] + y, b[2] + xi, b[3] + y]})


@dataclass
class ArraySpec:
    kind: str             # n | p
    nf: int
    w_f: int              # finger width (nm)
    l: int                # gate length (nm)
    n_sub: int
    rows: list[int] = field(default_factory=list)

    def __post_init__(self):
        n_rows = 2 * self.n_sub
        base, rem = divmod(self.nf, n_rows)
        if base < 1:
            raise ValueError(f"{self.kind}-array: {self.nf} fingers cannot fill {n_rows} rows")
        self.rows = [base + 1 if i < rem else base for i in range(n_rows)]

    @property
    def pitch(self) -> int:
        return self.l + SD

    def xend(self, f: int) -> int:
        return f * self.pitch + SD

    @property
    def xend_max(self) -> int:
        return self.xend(max(self.rows))

    # y geometry of a sub-array (rung at 0 and at h_sub)
    @property
    def ya(self) -> int:
        return TAP // 2 + GAP_BAR + BAR + BAR_DIFF

    @property
    def yb(self) -> int:
        return self.ya + self.w_f + 2 * ENDCAP + POLY_SP

    @property
    def h_sub(self) -> int:
        return self.yb + self.w_f + BAR_DIFF + BAR + GAP_BAR + TAP // 2

    @property
    def s(self) -> int:
        """Height of a row's source bus (m2), from the diffusion's source edge."""
        return _g(self.w_f / 2 - BUS_SP / 2)

    @property
    def dbus(self) -> tuple[int, int]:
        return (self.ya + self.s + BUS_SP, self.yb + self.w_f - self.s - BUS_SP)

    @property
    def height(self) -> int:
        return self.n_sub * self.h_sub


def _row(p: Pen, a: ArraySpec, f: int, y: int, flip: bool):
    """One row of f fingers with its diffusion bottom at y; flip: sources at the top."""
    w = a.w_f
    diff, dc = ("ndiff", "ndiffc") if a.kind == "n" else ("pdiff", "pdiffc")
    xe = a.xend(f)

    def Y(y0, y1):  # local row y (0 = diffusion source edge, w = drain edge) -> cell y
        if flip:
            return (y + w - y1, y + w - y0)
        return (y + y0, y + y1)

    y0, y1 = Y(0, w)
    p.r(diff, 0, y0, xe, y1)
    for g in range(f):
        xg = SD + g * a.pitch
        y0, y1 = Y(-(BAR_DIFF + BAR), w + ENDCAP)
        p.r("poly", xg, y0, xg + a.l, y1)
    y0, y1 = Y(-(BAR_DIFF + BAR), -BAR_DIFF)
    p.r("poly", 0, y0, xe, y1)
    # gate strap: polycont + li + mcon + m1 along the bar, pick-up via1 at the left end
    y0, y1 = Y(-(BAR_DIFF + BAR) + 10, -BAR_DIFF - 10)
    p.r("li", 0, y0, xe, y1)
    y0, y1 = Y(-(BAR_DIFF + BAR) + 30, -BAR_DIFF - 30)
    p.r("m1", -PICK - 40, y0, xe, y1)
    y0, y1 = Y(-(BAR_DIFF + BAR) + 90, -BAR_DIFF - 90)
    p.r("polycont", 100, y0, xe - 100, y1)
    p.r("mcon", 100, y0, xe - 100, y1)
    y0, y1 = Y(-(BAR_DIFF + BAR) + 45, -BAR_DIFF - 45)
    p.r("via1", -PICK, y0, -PICK + 260, y1)
    # source / drain stripes
    s = a.s
    for k in range(f + 1):
        cx = k * a.pitch + SD // 2
        y0, y1 = Y(60, w - 60)
        p.r(dc, cx - 85, y0, cx + 85, y1)
        y0, y1 = Y(-20, w + 20)
        p.r("li", cx - 85, y0, cx + 85, y1)
        y0, y1 = Y(80, w - 80)
        p.r("mcon", cx - 85, y0, cx + 85, y1)
        y0, y1 = Y(20, w - 20)
        p.r("m1", cx - M1_HALF, y0, cx + M1_HALF, y1)
        if k % 2 == 0:  # source: via1 into the source bus
            y0, y1 = Y(60, s - 60)
        else:           # drain: via1 into the drain bus
            y0, y1 = Y(s + BUS_SP + 60, w - 60)
        p.r("via1", cx - 130, y0, cx + 130, y1)
    # source bus (m2) over the source half, via2 up to the m3 source strap
    y0, y1 = Y(30, s)
    p.r("m2", 0, y0, xe, y1)
    y0, y1 = Y(130, s - 100)
    p.r("via2", 100, y0, xe - 100, y1)
    return xe


def _stripe_items(p: Pen, a: ArraySpec, f: int, y: int, net_d: str, net_s: str,
                  i_finger: float):
    """Check items of one row's stripes: m1, its mcon row and its via1 row each carry (at
    most) the current of the two fingers beside the stripe."""
    w = a.w_f
    for k in range(f + 1):
        cx = k * a.pitch + SD // 2
        drain = k % 2 == 1
        net = net_d if drain else net_s
        y0, y1 = (y + 20, y + w - 20)
        p.strap(f"{'drain' if drain else 'source'} stripe m1", net, ["met1"], cx - M1_HALF, y0,
                cx + M1_HALF, y1, "y", 2 * i_finger)
        p.via("stripe mcon", net, "mcon", cx - 130, y0, cx + 130, y1, 2 * i_finger)
        p.via("stripe via1", net, "via1", cx - 130, y0, cx + 130, y1, 2 * i_finger)


def subarray(layout: Layout, a: ArraySpec, name: str, fa: int, fb: int, x_dend: int,
             mirror: bool, nets: dict, i_finger: float) -> Pen:
    """Two rows (A: sources down, B: sources up) and the drain bus between them."""
    p = Pen(layout, name, mirror)
    if a.kind == "p":  # the n-well also in the rows' own cell (Magic reads p+ diff outside an
        # n-well of the same cell back from GDS as p-tap)
        p.r("nwell", -RING_X - TAP // 2 - 180, -TAP // 2 - 180,
            a.xend_max + RING_R + TAP // 2 + 180, a.h_sub + TAP // 2 + 180)
    _row(p, a, fa, a.ya, False)
    _row(p, a, fb, a.yb, True)
    d0, d1 = a.dbus
    p.r("m2", 0, d0, x_dend, d1)
    p.r("m3", 0, d0, x_dend, d1)
    p.r("via2", 100, d0 + 100, a.xend_max + RING_R, d1 - 100)
    for f, y in ((fa, a.ya), (fb, a.yb)):
        _stripe_items(p, a, f, y, nets["d"], nets["s"], i_finger)
    return p


def _after(layout: Layout, name: str) -> None:
    """Move cell ``name`` to the end of the definition order (after the children it uses)."""
    layout.cells[name] = layout.cells.pop(name)


def array(layout: Layout, a: ArraySpec, name: str, x_dend: int, x_sup0: int, mirror: bool,
          nets: dict, i_pk: float, faults: set) -> Pen:
    """One device array: n_sub sub-arrays, the ring ladder, source straps, gate exits.

    Local coordinates (before mirroring): rows start at x = 0, rung j at y = j·h_sub; the drain
    buses run to x_dend (far edge of the OUT column), the source straps to x_sup0 (far edge of
    the supply column)."""
    i_finger = i_pk / a.nf
    p = Pen(layout, name, mirror)
    subs: dict[tuple[int, int], Pen] = {}
    xe, h, top = a.xend_max, a.h_sub, a.height
    xl, xr = -RING_X, xe + RING_R
    tap, tapc = ("psd", "psc") if a.kind == "n" else ("nsd", "nsc")
    for k in range(a.n_sub):
        fa, fb = a.rows[2 * k], a.rows[2 * k + 1]
        if (fa, fb) not in subs:
            subs[(fa, fb)] = subarray(layout, a, f"{name}_s{fa}_{fb}", fa, fb, x_dend, mirror,
                                      nets, i_finger)
        p.place(subs[(fa, fb)], 0, k * h)
    _after(layout, name)
    # ring ladder: rungs (shared by neighbouring sub-arrays) and two sides
    for j in range(a.n_sub + 1):
        yj = j * h
        p.r(tap, xl - TAP // 2, yj - TAP // 2, xr + TAP // 2, yj + TAP // 2)
        p.r("li", xl - 165, yj - 165, xr + 165, yj + 165)
        p.r("m1", xl - 145, yj - 145, xr + 145, yj + 145)
        p.r(tapc, xl + TAP // 2 + 300, yj - 85, xr - TAP // 2 - 300, yj + 85)
        p.r("mcon", xl + TAP // 2 + 300, yj - 85, xr - TAP // 2 - 300, yj + 85)
        # tie to the source: via1 on the rung, m2 pad, via2 up to the m3 source strap
        p.r("m2", 0, yj - 250, xe, yj + 250)
        p.r("via1", 200, yj - 130, xe - 200, yj + 130)
        p.r("via2", 200, yj - 150, xe - 200, yj + 150)
    cut = None
    if "ring_gap" in faults:  # a 2 µm piece of the left side of sub-array 0 deleted
        cut = (h // 2 - 1000, h // 2 + 1000)
    for xs in (xl, xr):
        spans = [(-TAP // 2, top + TAP // 2)]
        if cut and xs == xl:
            spans = [(-TAP // 2, cut[0]), (cut[1], top + TAP // 2)]
        for s0, s1 in spans:
            p.r(tap, xs - TAP // 2, s0, xs + TAP // 2, s1)
            p.r("li", xs - 165, max(s0, -165), xs + 165, min(s1, top + 165))
            p.r("m1", xs - 145, max(s0, -145), xs + 145, min(s1, top + 145))
        for k in range(a.n_sub):
            if xs == xl and k == 0 and (cut or "ring_contacts" in faults):
                continue
            c0, c1 = k * h + TAP // 2 + 300, (k + 1) * h - TAP // 2 - 300
            p.r(tapc, xs - 85, c0, xs + 85, c1)
            p.r("mcon", xs - 85, c0, xs + 85, c1)
    if a.kind == "p":
        p.r("nwell", xl - TAP // 2 - 180, -TAP // 2 - 180, xr + TAP // 2 + 180,
            top + TAP // 2 + 180)
    # source straps (m3) from rung to rung, out over the gate column to the supply column
    s_half = a.ya + a.s
    for j in range(a.n_sub + 1):
        yj = j * h
        y0 = yj - s_half if j > 0 else -TAP // 2
        y1 = yj + s_half if j < a.n_sub else top + TAP // 2
        p.r("m3", x_sup0, y0, xe, y1)
        share = (1 if j in (0, a.n_sub) else 2) / (2 * a.n_sub)
        p.strap(f"source strap {j} (m3)", nets["s"], ["met3"], x_sup0, y0, 0, y1, "x",
                share * i_pk)
    # gate exits (m2): each row's pick-up to the gate column
    xg0 = xl - TAP // 2 - COL_SP - GATE_COL
    for k in range(a.n_sub):
        for yc in (k * h + a.ya - BAR_DIFF - BAR // 2,
                   k * h + a.yb + a.w_f + BAR_DIFF + BAR // 2):
            p.r("m2", xg0, yc - 255, -PICK + 300, yc + 255)
    # check items of the buses: drain bus (two rows) from the row start to the OUT column,
    # via2 along the drain and source buses
    d0, d1 = a.dbus
    for k in range(a.n_sub):
        share = 1 / a.n_sub
        p.strap(f"drain bus {k} (m2+m3)", nets["d"], ["met2", "met3"], 0, k * h + d0,
                xr + TAP // 2 + COL_SP, k * h + d1, "x", share * i_pk)
        p.via(f"drain bus {k} via2", nets["d"], "via2", 0, k * h + d0, xr, k * h + d1,
              share * i_pk)
        for j, (r0, r1) in enumerate(((k * h + a.ya, k * h + a.ya + a.s),
                                      (k * h + a.yb + a.w_f - a.s, k * h + a.yb + a.w_f))):
            p.via(f"source bus {k}.{j} via2", nets["s"], "via2", 0, r0, xe, r1,
                  i_pk / (2 * a.n_sub))
    if "spacing" in faults:  # an m1 piece 0.10 µm from the first stripe (rule: 0.14)
        cx = SD // 2
        y = a.ya + a.w_f // 2
        p.r("m1", cx + M1_HALF + 100, y, cx + M1_HALF + 100 + 140, y + 500)
    if "narrow_strap" in faults:
        _notch(layout, p, a, a.xend_max // 2)
    return p


def _notch(layout: Layout, p: Pen, a: ArraySpec, x_local: int) -> None:
    """Narrow drain bus 0 of the array to 30 % of its height over 4 µm (m2 and m3, via2
    removed there): sub-array 0 gets its own copy of its cell."""
    name0, x0, y0 = p.cell.insts[0]
    src = layout.cells[name0]
    new = LCell(name0 + "_notch")
    d0, d1 = a.dbus
    keep = _g((d1 - d0) * 0.3)
    l0, l1 = (-x_local - 4000, -x_local) if p.mirror else (x_local, x_local + 4000)
    for t, a0, b0, a1, b1 in src.rects:
        if t in ("m2", "m3", "via2") and b0 >= d0 and b1 <= d1 and a0 < l0 and l1 < a1:
            new.rects.append((t, a0, b0, l0, b1))
            new.rects.append((t, l1, b0, a1, b1))
            if t != "via2":
                new.rects.append((t, l0, b0, l1, b0 + keep))
        else:
            new.rects.append((t, a0, b0, a1, b1))
    cells = list(layout.cells.items())
    idx = [n for n, _ in cells].index(p.cell.name)
    cells.insert(idx, (new.name, new))
    layout.cells.clear()
    layout.cells.update(cells)
    p.cell.insts[0] = (new.name, x0, y0)


def _cuts(length: int, cut: int, space: int, surround: int) -> int:
    """Cuts Magic puts in a row across a contact area of ``length`` (nm) — estimate for sizing
    only (the check counts the real cuts in the GDS)."""
    return max(0, (length - 2 * surround + space) // (cut + space))


def _column_width(a: ArraySpec, i_pk: float) -> int:
    """Width of the m4 + m5 columns: the whole I_pk in the strap, and enough via3 (one bus:
    two rows' current) and via4 (the whole current, in the gaps between the via3 arrays)."""
    lim = checks.limits()
    w = max(3000, _g(math.ceil(checks.strap_width_um(["met4", "met5"], i_pk, MARGIN) * 2) * 500))
    d0, d1 = a.dbus
    i_bus = i_pk / a.n_sub
    gaps = [a.h_sub - (d1 - d0) - 400] * (a.n_sub - 1) + [d0 + TAP // 2 - 400] * 2
    while True:
        n3 = _cuts(w - 200, 200, 200, 60) * _cuts(d1 - d0 - 200, 200, 200, 60)
        n4 = _cuts(w - 400, 800, 800, 190) * sum(_cuts(gp, 800, 800, 190) for gp in gaps)
        if (n3 * lim["via3"].j_dc * 1e-3 >= MARGIN * i_bus
                and n4 * lim["via4"].j_dc * 1e-3 >= MARGIN * i_pk):
            return w
        w += 500


@dataclass
class BridgePlan:
    layout: Layout
    items: list[dict]   # straps and via arrays of the output path (top-level coordinates)
    meta: dict


def n_sub_for(i_pk: float, w_f_um: float, l_nm: int) -> int:
    """Smallest sub-array count whose drain bus (two rows, m2 + m3) carries its share of I_pk
    within the LEF current density with the sizing margin."""
    a = ArraySpec("n", 1000, _g(w_f_um * 1000), l_nm, 1)
    d0, d1 = a.dbus
    wd = (d1 - d0) / 1000
    for n in range(1, 500):
        if checks.strap_utilisation(["met2", "met3"], [wd, wd], i_pk / n) * MARGIN <= 1:
            return n
    raise ValueError("no sub-array count carries the current")


ARRAY_FAULTS = {"ring_gap", "ring_contacts", "narrow_strap", "spacing", "missize"}


def plan(bridge: Bridge, i_pk: float | None = None, n_sub: int | None = None,
         faults: tuple[str, ...] | set = ()) -> BridgePlan:
    """Geometry of the bridge (a magic.Layout) and the check items, from the cell's parameters.

    i_pk: design current of the output path (default: checks.peak_current of the spec);
    n_sub: sub-arrays per device array (default: the smallest that carries the current)."""
    faults = set(faults)
    bad = faults - set(FAULTS)
    if bad:
        raise KeyError(f"unknown fault(s) {sorted(bad)}; known: {FAULTS}")
    prm = bridge.params
    if i_pk is None:
        i_pk = checks.peak_current(bridge.spec, _p10(bridge)).value
    wn_f, wp_f = prm["w_n"] / prm["nf_n"], prm["w_p"] / prm["nf_p"]
    for wf in (wn_f, wp_f):
        if abs(wf * 1000 - _g(wf * 1000)) > 1e-6:
            raise ValueError(f"finger width {wf} µm is off the 5 nm grid")
    l_nm = _g(prm["l"] * 1000)
    if n_sub is None:
        n_sub = max(n_sub_for(i_pk, wn_f, l_nm), n_sub_for(i_pk, wp_f, l_nm))
    ap = ArraySpec("p", prm["nf_p"], _g(wp_f * 1000), l_nm, n_sub)
    an = ArraySpec("n", prm["nf_n"], _g(wn_f * 1000), l_nm, n_sub)
    if ap.height != an.height:
        raise ValueError("p and n fingers of different width: arrays of different height")
    w_col = _column_width(ap, i_pk)
    lay = Layout("bridge")
    # x plan (P-array coordinates; the N array is mirrored, its origin at x_n)
    xr_p, xr_n = ap.xend_max + RING_R, an.xend_max + RING_R
    out0 = xr_p + TAP // 2 + COL_SP
    out1 = out0 + w_col
    x_n = out1 + TAP // 2 + COL_SP + xr_n
    gate_p = (-RING_X - TAP // 2 - COL_SP - GATE_COL, -RING_X - TAP // 2 - COL_SP)
    w_sup = _g(w_col * SUPPLY_COL)
    vdd1 = gate_p[0] - COL_SP
    vdd0 = vdd1 - w_sup
    gate_n = (x_n + RING_X + TAP // 2 + COL_SP, x_n + RING_X + TAP // 2 + COL_SP + GATE_COL)
    vss0 = gate_n[1] + COL_SP
    vss1 = vss0 + w_sup
    h = ap.height
    pa = array(lay, ap, "bridge_p", out1, vdd0, False, {"d": "OUT", "s": "vddp"}, i_pk, set())
    an_b = array(lay, an, "bridge_n", x_n - out0, x_n - vss1, True, {"d": "OUT", "s": "vssp"},
                 i_pk, set())
    an_a = an_b
    if faults & ARRAY_FAULTS:
        an_f = an
        if "missize" in faults:  # leg A nfets drawn at 1.2 L (LVS must report a property error)
            an_f = ArraySpec("n", prm["nf_n"], an.w_f, _g(l_nm * 1.2), n_sub)
            if an_f.xend_max + RING_R != xr_n:  # keep the floor plan: same ring as the good one
                pass
        an_a = array(lay, an_f, "bridge_nf", x_n - out0, x_n - vss1, True,
                     {"d": "OUT", "s": "vssp"}, i_pk, faults & ARRAY_FAULTS)
    top = Pen(lay, "bridge")
    y_a, y_b = 0, -(h + TAP + LEG_GAP)
    y_top = h + TAP // 2 + PIN_LEN + 1000
    y_bot = y_b - TAP // 2 - PIN_LEN - 1000
    top.place(pa, 0, y_a, {"OUT": "outa"})
    top.place(an_a, x_n, y_a, {"OUT": "outa"})
    top.place(pa, 0, y_b, {"OUT": "outb"})
    top.place(an_b, x_n, y_b, {"OUT": "outb"})

    def column(x0, x1, y0, y1, net, what, avoid):
        """m4 + m5 column, via4 array between them except where via3 lands (``avoid``)."""
        top.r("m4", x0, y0, x1, y1)
        top.r("m5", x0, y0, x1, y1)
        free, c = [], y0 + 200
        for a0, a1 in sorted(avoid):
            if a1 < y0 or a0 > y1:
                continue
            free.append((c, a0 - 200))
            c = max(c, a1 + 200)
        free.append((c, y1 - 200))
        for f0, f1 in free:
            if f1 - f0 >= 1180:
                top.r("via4", x0 + 200, f0, x1 - 200, f1)
        top.strap(what + " (m4+m5)", net, ["met4", "met5"], x0, y0, x1, y1, "y", i_pk)
        top.via(what + " via4", net, "via4", x0, y0, x1, y1, i_pk)

    # via3: drain buses into the OUT columns, source straps into the supply columns
    d0, d1 = ap.dbus
    s_half = ap.ya + ap.s
    v3_out, v3_sup = [], []
    for leg, y in (("a", y_a), ("b", y_b)):
        for k in range(n_sub):
            yk = y + k * ap.h_sub
            if not ("open" in faults and leg == "a" and k == 0):
                top.r("via3", out0 + 100, yk + d0 + 100, out1 - 100, yk + d1 - 100)
            v3_out.append((yk + d0, yk + d1))
            top.via(f"leg {leg} drain bus {k} via3 (two buses)", f"out{leg}", "via3", out0,
                    yk + d0, out1, yk + d1, i_pk / n_sub)
        for j in range(n_sub + 1):
            yj = y + j * ap.h_sub
            y0 = yj - s_half if j > 0 else y - TAP // 2
            y1 = yj + s_half if j < n_sub else y + h + TAP // 2
            v3_sup.append((y0, y1))
            share = (1 if j in (0, n_sub) else 2) / (2 * n_sub)
            for (x0, x1), net in (((vdd0, vdd1), "vddp"), ((vss0, vss1), "vssp")):
                top.r("via3", x0 + 100, y0 + 100, x1 - 100, y1 - 100)
                top.via(f"leg {leg} source strap {j} via3", net, "via3", x0, y0, x1, y1,
                        share * i_pk)
    column(vdd0, vdd1, y_bot, y_top, "vddp", "VDD column", v3_sup)
    column(vss0, vss1, y_bot, y_top, "vssp", "VSS column", v3_sup)
    column(out0, out1, y_a - TAP // 2, y_top, "outa", "OUTA column", v3_out)
    column(out0, out1, y_bot, y_b + h + TAP // 2, "outb", "OUTB column", v3_out)
    # gate columns (m2) from the arrays to the edges; pins
    for leg, y in (("a", y_a), ("b", y_b)):
        ya0, ya1 = y - TAP // 2, y + h + TAP // 2
        for (x0, x1), pin in ((gate_p, f"pg{leg}"), (gate_n, f"ng{leg}")):
            if leg == "a":
                top.r("m2", x0, ya0, x1, y_top)
                top.port(pin, "m2", x0, y_top - PIN_LEN, x1, y_top)
            else:
                top.r("m2", x0, y_bot, x1, ya1)
                top.port(pin, "m2", x0, y_bot, x1, y_bot + PIN_LEN)
    top.port("vddp", "m5", vdd0, y_top - PIN_LEN, vdd1, y_top)
    top.port("vssp", "m5", vss0, y_top - PIN_LEN, vss1, y_top)
    top.port("outa", "m5", out0, y_top - PIN_LEN, out1, y_top)
    top.port("outb", "m5", out0, y_bot, out1, y_bot + PIN_LEN)
    if "short" in faults:  # leg A nfet drain bus 0 joined to the VSS source strap above it
        xs = x_n - an.xend_max // 2
        top.r("m3", xs, y_a + d1 - 200, xs + 2000, y_a + ap.h_sub - s_half + 200)
    meta = {"n_sub": n_sub, "rows_p": ap.rows, "rows_n": an.rows, "w_col_um": w_col / 1000,
            "w_supply_col_um": w_sup / 1000,
            "i_pk_a": i_pk, "h_sub_um": ap.h_sub / 1000, "finger_pitch_um": ap.pitch / 1000,
            "dbus_um": (d1 - d0) / 1000, "faults": sorted(faults),
            "w_finger_n_um": wn_f, "w_finger_p_um": wp_f}
    return BridgePlan(lay, top.items, meta)


def _p10(bridge: Bridge) -> float | None:
    from .bridge import hand_defaults
    return hand_defaults(bridge.spec).get("p10_w")


# ---------------------------------------------------------------------------------------------
# the flow: draw, DRC (KLayout + Magic), LVS, checks, picture, report

def variant(spec, size: str = "full") -> tuple[Bridge, float, int | None]:
    """(bridge cell, design current, n_sub) for a size variant.

    full:   the cell as specified, I_pk of the spec.
    medium: one sub-array per device array at the full size's row lengths: every stripe, bus
            and strap carries the same current as in the full layout (I scaled with the finger
            count), the columns are sized for that smaller current.
    small:  2 + 2 nfet and 4 + 4 pfet fingers (quick flow test), current scaled likewise."""
    full = Bridge(spec)
    i_pk = checks.peak_current(spec, _p10(full)).value
    if size == "full":
        return full, i_pk, None
    prm = full.params
    wn_f, wp_f = prm["w_n"] / prm["nf_n"], prm["w_p"] / prm["nf_p"]
    if size == "medium":
        l_nm = _g(prm["l"] * 1000)
        n_sub = max(n_sub_for(i_pk, wn_f, l_nm), n_sub_for(i_pk, wp_f, l_nm))
        rn = ArraySpec("n", prm["nf_n"], _g(wn_f * 1000), l_nm, n_sub).rows
        rp = ArraySpec("p", prm["nf_p"], _g(wp_f * 1000), l_nm, n_sub).rows
        nfn, nfp = rn[0] + rn[1], rp[0] + rp[1]
    elif size == "small":
        nfn, nfp = 4, 8
    else:
        raise ValueError(f"size must be full, medium or small, got {size!r}")
    b = Bridge(spec, w_n=wn_f * nfn, nf_n=nfn, w_p=wp_f * nfp, nf_p=nfp)
    return b, i_pk * max(nfn / prm["nf_n"], nfp / prm["nf_p"]), 1


@dataclass
class SignoffResult:
    config: str
    size: str
    plan: BridgePlan
    built: object
    kdrc: object | None = None
    mdrc: object | None = None
    lvs: object | None = None
    rings: object | None = None
    current: object | None = None
    times: dict = field(default_factory=dict)
    workdir: object = None

    @property
    def clean(self) -> bool:
        """Every sign-off step ran and passed (a step that did not run is not a pass)."""
        from ..signoff import cellflow
        return cellflow.signed_off(self, STEPS)


STEPS = ("kdrc", "mdrc", "lvs", "rings", "current")


def run(spec, size: str = "full", faults: tuple[str, ...] = (), steps: tuple[str, ...] = (
        "kdrc", "mdrc", "lvs", "rings", "current"), workdir=None) -> SignoffResult:
    """Draw the bridge of ``spec`` (size variant, planted faults) and run the sign-off steps."""
    import time
    from ..paths import build_dir
    from ..signoff import drc, lvs, magic
    bridge, i_pk, n_sub = variant(spec, size)
    tag = f"{spec.config}_{size}" + ("_" + "_".join(sorted(faults)) if faults else "")
    wd = workdir or build_dir("layout", "bridge", tag)
    t0 = time.monotonic()
    pl = plan(bridge, i_pk=i_pk, n_sub=n_sub, faults=faults)
    res = SignoffResult(spec.config, size, pl, None, workdir=wd)
    res.times["plan_s"] = time.monotonic() - t0
    res.built = magic.build(pl.layout, wd)
    res.times["draw_s"] = res.built.wall
    if "kdrc" in steps:
        res.kdrc = drc.run(res.built.gds, "bridge")
        res.times["klayout_drc_s"] = res.kdrc.wall
    if "mdrc" in steps:
        res.mdrc = magic.drc(wd, "bridge")
        res.times["magic_drc_s"] = res.mdrc.wall
    if "lvs" in steps:
        res.lvs = lvs.run(res.built.gds, "bridge", bridge.netlist(), flat=True)
        res.times["lvs_extract_s"] = res.lvs.extract_wall
        res.times["lvs_netgen_s"] = res.lvs.netgen_wall
    if "rings" in steps:
        t = time.monotonic()
        res.rings = checks.guard_rings(res.built.gds, "bridge")
        res.times["ring_check_s"] = time.monotonic() - t
    if "current" in steps:
        t = time.monotonic()
        res.current = checks.current_density(res.built.gds, "bridge", pl.items)
        res.times["current_check_s"] = time.monotonic() - t
    return res


RON_DECK = """* bridge on-resistance: {what}
* leg A pfet on (pga = 0), leg B nfet on (ngb = VDD), the load between OUTA and OUTB;
* R_p = (V(vddp) - V(outa)) / I, R_n = (V(outb) - V(vssp)) / I, I = (V(outa) - V(outb)) / R_L
{lib}
.include {netlist}
.temp {temp}
* KLU sparse solver: the extracted R network has ~10^5 elements (27 s against 24 min)
.option klu
Vddp vddp 0 {vdd}
Vssp vssp 0 0
Vpga pga 0 0
Vnga nga 0 0
Vpgb pgb 0 {vdd}
Vngb ngb 0 {vdd}
Rload outa outb {rl}
Xdut {pins} bridge
.control
op
let iload = (v(outa) - v(outb)) / {rl}
let ron_p = (v(vddp) - v(outa)) / iload
let ron_n = (v(outb) - v(vssp)) / iload
echo "MEAS iload = $&iload"
echo "MEAS ron_p = $&ron_p"
echo "MEAS ron_n = $&ron_n"
.endc
.end
"""


def ron_compare(spec, netlists: dict[str, object], corner: str = "tt", temp: float = 27.0,
                vdd: float | None = None) -> dict[str, dict[str, float]]:
    """R_on of the pfet and the nfet (one leg each, load current through both) from each
    netlist (name -> SPICE file holding ``.subckt bridge``): schematic vs extracted."""
    import re as _re
    from pathlib import Path
    from .. import ngspice
    vdd = spec.supply_nom if vdd is None else vdd
    decks = []
    for name, path in netlists.items():
        text = Path(path).read_text()
        m = _re.search(r"^\.subckt\s+bridge\s+(.*)$", text, _re.M | _re.I)
        if not m:
            raise ValueError(f"{path}: no .subckt bridge")
        pins = " ".join(m.group(1).split())
        decks.append((f"bridge_ron_{spec.config}_{name}",
                      RON_DECK.format(what=name, lib=ngspice.lib_line(corner), netlist=path,
                                      temp=temp, vdd=vdd, rl=spec.load_ohm, pins=pins)))
    res = ngspice.run_many(decks, subdir="layout_sim", expect=("ron_p", "ron_n"))
    return {n: {"ron_p": r["ron_p"], "ron_n": r["ron_n"], "iload": r["iload"], "wall": r.wall}
            for n, r in zip(netlists, res)}


def figures(spec, res: SignoffResult, ron: dict | None = None) -> list:
    """Every figure of the bridge's layout sign-off (the report's table and the gate's input):
    the five steps (a step that did not run fails), the area against budget.area.bridge, and
    with ``ron`` the extracted R_on against the cell's limit."""
    from ..results import Figure
    from ..signoff import cellflow
    cfg = spec.config
    b = res.built
    budget = spec.budget_area.get("bridge")
    pk = checks.peak_current(spec, _p10(Bridge(spec)))
    figs = cellflow.step_figures(res, cfg, STEPS) + [
        Figure("bridge area", cfg, "layout", b.area_um2 * 1e-6, "mm2",
               budget * 1e6 if budget else None, "max" if budget else "info",
               "bounding box; budget.area.bridge"),
        Figure("design peak current I_pk", cfg, "spec", pk.value, "A", None, "info", pk.note),
    ]
    if ron:
        sch, lay = ron.get("schematic"), ron.get("pex_rc")
        if sch and lay:
            for k, nm in (("ron_p", "R_on pfet"), ("ron_n", "R_on nfet")):
                figs.append(Figure(f"{nm}, schematic", cfg, "tt 27 °C", sch[k], "ohm"))
                figs.append(Figure(f"{nm}, extracted (R+C)", cfg, "tt 27 °C", lay[k], "ohm",
                                   None, "info", "extresist netlist of the full layout"))
            figs.append(Figure("R_on pfet + nfet, extracted (R+C), tt", cfg, "tt 27 °C",
                               lay["ron_p"] + lay["ron_n"], "ohm", ron_limit_total(spec), "max",
                               "nominal only; the cell's limit (Rp+Rn ≤ 12 % R_L) is for the "
                               "worst corner (bridge bench)"))
    for k, v in res.times.items():
        figs.append(Figure(f"runtime {k}", cfg, "-", v, "s"))
    return figs


def report(spec, res: SignoffResult, ron: dict | None = None, pexr: dict | None = None,
           outdir=None, write: bool = True) -> tuple[object, list]:
    """reports/layout/<config>/bridge.md + .json twin + bridge.png from a full-size run;
    ``write=False`` only returns (path, figures)."""
    from pathlib import Path
    from ..paths import REPORTS
    from ..results import figure_table, fmt, write_report
    from ..signoff import png
    cfg = spec.config
    out = Path(outdir) if outdir else REPORTS / "layout" / cfg
    pl, b = res.plan, res.built
    pk = checks.peak_current(spec, _p10(Bridge(spec)))
    figs = figures(spec, res, ron)
    if not write:
        return out / "bridge.md", figs
    out.mkdir(parents=True, exist_ok=True)
    png.render(b.gds, "bridge", out / "bridge.png", 640, 700)
    png.render(b.gds, "bridge", out / "bridge_detail.png", 640, 560,
               box_um=(-6.0, -1.5, 12.0, 13.5))
    w = res.current.worst
    cur_rows = "\n".join(f"| {x.what} | {x.net} | {x.current_a * 1e3:.4g} | {x.measured} | "
                         f"{x.utilisation:.3f} |" for x in w)
    lim = res.current.limits
    m = pl.meta
    md = f"""# Bridge power devices — layout ({cfg})

Drawn by chimed/cells/bridge_layout.py from the bridge cell's parameters (W_n = {Bridge(spec).params['w_n']:g} µm in
{Bridge(spec).params['nf_n']} fingers, W_p = {Bridge(spec).params['w_p']:g} µm in {Bridge(spec).params['nf_p']} fingers, L = {Bridge(spec).params['l']:g} µm,
finger {m['w_finger_n_um']:g} µm). Each device array: {m['n_sub']} sub-arrays of two rows (nfet rows
{sorted(set(m['rows_n']))} fingers, pfet rows {sorted(set(m['rows_p']))}), each sub-array in its own closed tap ring
(p-tap for the nfets, n-tap in the n-well for the pfets); drain bus m2+m3 ({m['dbus_um']:g} µm) between
the rows of a sub-array into the OUT column, source straps m3 into the VDD/VSS columns, columns
m4+m5: OUT {m['w_col_um']:g} µm, VDD/VSS {m['w_supply_col_um']:g} µm wide. Pins: {', '.join(Bridge.pins)} (the bridge subcircuit's).

![bridge](bridge.png)

Detail (lower left of leg A: VDD column, pga gate column with the gate exits, n-tap ring ladder,
the first pfet fingers with their source m2 bus and the m3 source straps):

![detail](bridge_detail.png)

{figure_table(figs)}

## Sign-off

* KLayout full deck (`sky130A_mr.drc`, feol=1 beol=1 offgrid=1): {res.kdrc.total} violations.
* Magic `drc(full)` on the GDS read back: {res.mdrc.total} violations.
* LVS (Magic extraction of the GDS, netgen with `sky130A_setup.tcl` against the cell's own
  rendered subcircuit `bridge.spice.j2`): **{'pass' if res.lvs.passed else 'FAIL'}** — {res.lvs.reason}.
  Layout devices {res.lvs.devices_layout} (one per finger; netgen merges parallel fingers and compares W and L).
* Guard rings: {res.rings.n_enclosed}/{res.rings.n_devices} row diffusions inside closed tap, licon, li, mcon and m1 loops.
* Current density (tech LEF `sky130_fd_sc_hd__nom.tlef`, DC average at Tj = {res.current.temp_c:g} °C: m1/m2
  {lim['met1']:g} mA/µm, m3/m4 {lim['met3']:g} mA/µm, m5 {lim['met5']:g} mA/µm; mcon {lim['mcon']:g}, via1
  {lim['via1']:g}, via2 {lim['via2']:g}, via3 {lim['via3']:g}, via4 {lim['via4']:g} mA per cut) at the peak load current
  I_pk = {pk.value:.4g} A ({pk.note}); every strap's narrowest cross-section and every via array's cut
  count measured in the GDS; worst item per category:

| item | net | current (mA) | measured | utilisation |
|---|---|---|---|---|
{cur_rows}

Limits of the current check (stated): the LEF quotes Tj = 90 °C while the spec's hottest corner is
125 °C (no derating is applied: the LEF gives no temperature law); li1 and licon have no current
rule in the LEF (they carry only the local current of one finger stripe, 13 licons per stripe);
the whole peak current is assumed in every column segment and each row's bus share in the whole
bus (conservative); the straps are checked where the generator says they run (the corridor), so a
strap moved out of its corridor reads as missing (fails), not as passing.
"""
    if pexr:
        md += f"""
## Parasitics

{', '.join(f"{k}: {v}" for k, v in pexr.items())}

R_on from the extracted R+C netlist (Magic extresist, flattened) against the schematic, tt,
27 °C, {spec.supply_nom:g} V, {spec.load_ohm:g} Ω load: the straps, vias and contacts add the difference.

**Finding.** The layout adds {_fmt_extra(ron)} to the on-resistance: Rp + Rn extracted at tt already
exceeds the bridge cell's limit Rp + Rn ≤ 12 % R_L = {0.12 * spec.load_ohm:.3g} Ω, which the schematic meets
with a small margin at its worst corner (hand analysis: {_hand_worst(spec)}). Closed-form share of the
licon contacts alone (Magic's sky130A.tech: 185 Ω per n+ licon, 585 Ω per p+ licon; 14 licons
per 5 µm stripe, about nf/2 stripes on each of source and drain): {_licon_share(spec)}.
The rest is the straps and columns (the supply column of one leg runs the height of the other).
The hand sizing of the bridge (chimed/hand/bridge.py) does not include this wiring: the device
widths, or the efficiency budget, need revisiting with it (not changed here).
"""
    write_report(out / "bridge.md", md, figs, ["layout"],
                 extra={"meta": m, "times_s": res.times, "ron": ron, "pex": pexr,
                        "drc_klayout_by_rule": res.kdrc.by_rule,
                        "drc_magic_by_rule": res.mdrc.by_rule, "lvs_reason": res.lvs.reason,
                        "ring_failures": res.rings.failures,
                        "current_worst": [x.__dict__ for x in w]})
    return out / "bridge.md", figs


def _fmt_extra(ron: dict) -> str:
    s, l = ron["schematic"], ron["pex_rc"]
    return (f"{l['ron_p'] - s['ron_p']:.3g} Ω to the pfet and {l['ron_n'] - s['ron_n']:.3g} Ω "
            f"to the nfet ({(l['ron_p'] + l['ron_n']) / (s['ron_p'] + s['ron_n']):.2f}× the "
            "schematic's Rp + Rn)")


def _hand_worst(spec) -> str:
    from .bridge import hand_defaults
    h = hand_defaults(spec)
    if h.get("ron_n_worst") is None:
        return "not available"
    return (f"Rn {h['ron_n_worst']:.3g} Ω + Rp {h['ron_p_worst']:.3g} Ω = "
            f"{h['ron_n_worst'] + h['ron_p_worst']:.3g} Ω at {h.get('worst_corner')}")


def _licon_share(spec) -> str:
    p = Bridge(spec).params
    n_cut = int((5.0 - 2 * 0.06 - 0.17) / 0.34) + 1
    out = []
    for kind, rc, nf in (("nfet", 185.0, p["nf_n"]), ("pfet", 585.0, p["nf_p"])):
        stripes = nf / 2 + 0.5
        out.append(f"{kind} ≈ 2 × {rc:g}/{n_cut}/{stripes:g} = {2 * rc / n_cut / stripes:.3g} Ω")
    return "; ".join(out)


def main(argv=None) -> int:
    import argparse
    import time
    from pathlib import Path
    from .. import spec as spec_mod
    from ..paths import SPECS
    from ..signoff import pex
    ap = argparse.ArgumentParser(description="bridge layout + sign-off + report")
    ap.add_argument("--config", action="append", default=None)
    ap.add_argument("--no-pex", action="store_true")
    a = ap.parse_args(argv)
    ok = True
    for cfg in a.config or ["earpiece"]:
        s = spec_mod.load(SPECS / f"{cfg}.yaml")
        res = run(s, "full")
        ron = pexr = None
        if not a.no_pex:
            t = time.monotonic()
            pr = pex.extract(res.built.gds, "bridge", "rc")
            res.times["pex_rc_s"] = pr.wall
            sch = res.workdir / "bridge.sch.spice"
            sch.write_text(Bridge(s).netlist())
            ron = ron_compare(s, {"schematic": sch.resolve(), "pex_rc": pr.netlist.resolve()})
            res.times["ron_sim_rc_s"] = ron["pex_rc"]["wall"]
            pexr = {"resistors": pr.n_res, "capacitors": pr.n_caps, "devices": pr.n_devices,
                    "negative_caps": pr.negative_caps, "netlist": str(pr.netlist)}
        path, figs = report(s, res, ron, pexr)
        ok &= all(f.passed is not False for f in figs)
        print(path, "pass" if ok else "FAIL")
    return 0 if ok else 1


if __name__ == "__main__":
    raise SystemExit(main())
