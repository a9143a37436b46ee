"""Row-based layout of small analog cells: devices in guard-ringed islands, channel routing.

A cell's layout generator (chimed/cells/<cell>_layout.py) parses its own rendered subcircuit
(``parse_subckt``), decides the arrangement — which devices share an island, the order of the
unit devices (interdigitated / common-centroid pairs), the finger width of each unit — and hands
that to a ``Plan``; the Plan draws every device from primitive shapes (poly over diffusion,
contacts, straps: no kit cell), encloses each island in a closed tap ring, and wires all nets
automatically:

    row of islands                 ring (tap + licon + li + mcon + m1 loop) per island, p-tap
      | island | island | ...      (vss) around nfets, n-tap in the n-well (body net) around pfets,
    channel (m2 tracks)            p-tap around poly resistors
    row ...                        every terminal: via up to an m3 stub in its own column
    channel                        -> via2 onto its net's m2 track in the channel above the row;
    ...                  | trunks  nets in several channels (and pins) get an m3 trunk in the
                                   trunk zone at the right; pins are m3 labels at the top edge.

Unit devices (all dimensions in nm on the 5 nm grid):
    Fet(dev, kind, d, g, s, wf, l, nf)   nf fingers of wf × l, stripes S D S D ..., gate bar
                                         below the diffusion, D and S m2 bars above it; a
                                         source on the island's body net goes straight to the
                                         ring (m1), without a bar or a stub.
    Res(dev, a, b, segs)                 res_high_po_1p41 segments (extracted l of each, nm)
                                         in series (serpentine, m1 links): netgen adds series
                                         segments (l add) and parallel ones (w add).
Deep-n-well isolated p-wells for nfets whose body is not vss: ``IsoGroup([Island("n", body,
...), ...], nwell="vdd")``: each island's p-tap ring in its own hole of one n-well on one deep
n-well, an n-tap ladder around the holes.

``Plan.build()`` returns a ``Placed`` (the magic.Layout plus per-device drawn W/L, for the
cell's coverage check against its schematic: ``check_coverage``).
"""
from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass, field

from .magic import Layout

GRID = 5
# --- geometry (nm) -----------------------------------------------------------------------------
SD = 290            # source/drain stripe: licon 170 + 2 x 60 to the gates
TAP = 500           # ring tap width
COL = 640           # stub column pitch (m3 330 wide, 310 apart)
STUB = 330          # m3 stub width (via2 area 280 + m3 enclosure)
TRK = 300           # m2 track height
TRK_P = 440         # m2 track pitch
SLOT_GAP = 300      # between two device slots of an island
EDGE = 800          # ring centre line to the first slot (tap edge 250 + 550; body stub at 300)
BODY_X = 300        # body stub column, right of the ring's left centre line
Y_BAR = 450         # gate poly bar bottom (ring centre at 0; tap edge at 250)
BAR = 350
Y_DIFF = 1050       # diffusion bottom
ENDCAP = 130
POLY_SP = 210       # gate to gate in a series chain (no contact between)
BUSH = 330          # D and S m2 bar height (via1 and via2 stacked)
G_V2 = 450          # gate via2 bottom above the poly bar bottom
RING_TOP_GAP = 300  # S bar top to the ring's centre line
CH_START = 620      # ring top centre to the first track's bottom
NW_ENC = 180        # n-well beyond the n-tap
NW_SP = 1270        # n-well spacing
# poly resistor (res_high_po_1p41)
RW = 1410           # resistor width
RHEAD = 2160        # xpolycontact length (Magic's)
R_SP = 480          # resistor to resistor (and to tap) spacing
R_DL = 160          # extracted l = drawn body + R_DL (Magic: l 5 drawn 4.84)
R_Y0 = 800          # bottom head start above the ring centre


def g5(v: float) -> int:
    return int(round(v / GRID)) * GRID


# --- netlist -----------------------------------------------------------------------------------

@dataclass
class SDev:
    name: str
    model: str
    nets: list[str]
    params: dict[str, float]

    @property
    def kind(self) -> str:
        if "nfet" in self.model:
            return "n"
        if "pfet" in self.model:
            return "p"
        if "res_" in self.model:
            return "r"
        if "cap_" in self.model:
            return "c"
        raise ValueError(f"{self.name}: unknown model {self.model}")


@dataclass
class Subckt:
    name: str
    pins: list[str]
    devices: dict[str, SDev]


def parse_subckt(text: str, name: str | None = None) -> Subckt:
    """The X-device lines of one .subckt in a rendered netlist (``name``: the first if None)."""
    lines, cur = [], None
    for raw in text.splitlines():
        ln = raw.strip()
        if not ln or ln.startswith("*"):
            continue
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
            continue
        lines.append(ln)
    out = None
    for ln in lines:
        low = ln.lower()
        if low.startswith(".subckt"):
            tok = ln.split()
            if out is None and (name is None or tok[1] == name):
                cur = Subckt(tok[1], tok[2:], {})
            continue
        if low.startswith(".ends"):
            if cur is not None and out is None:
                out = cur
            cur = None
            continue
        if cur is None or not ln[0] in "Xx":
            continue
        tok = ln.split()
        params = {}
        pos = []
        for t in tok[1:]:
            if "=" in t:
                k, v = t.split("=", 1)
                params[k.lower()] = float(v)
            else:
                pos.append(t)
        model = pos[-1]
        name_ = tok[0][1:]
        cur.devices[name_] = SDev(name_, model, pos[:-1], params)
    if out is None:
        raise ValueError(f"no .subckt {name or ''} in the netlist")
    return out


# --- unit devices ------------------------------------------------------------------------------

@dataclass
class Fet:
    dev: str
    kind: str      # n | p
    d: str
    g: str
    s: str
    wf: int        # finger width (nm)
    l: int         # gate length (nm)
    nf: int = 1
    series: list[str] | None = None   # a series chain: nf gates (devices ``series``, s end
                                      # first) in one diffusion, no contact between them
    spread: bool = False   # terminal columns spread evenly over the slot (``fet_cols``) and
                           # the D bar only from the D stripes to the d column: the gate's stub
                           # then runs far from the drain's and does not cross the D bar
                           # (default off: columns at the stub pitch from the slot's left)

    @property
    def pitch(self) -> int:
        return self.l + (POLY_SP if self.series else SD)

    @property
    def xe(self) -> int:
        if self.series:
            return 2 * SD + self.nf * self.l + (self.nf - 1) * POLY_SP
        return self.nf * self.pitch + SD

    def stripes(self) -> list[tuple[int, bool]]:
        """(centre x from the diffusion start, is_drain) of every contacted stripe."""
        if self.series:
            return [(SD // 2, False), (self.xe - SD // 2, True)]
        return [(k * self.pitch + SD // 2, k % 2 == 1) for k in range(self.nf + 1)]

    def gate_x(self, k: int) -> int:
        return SD + k * self.pitch

    def terms(self, body: str) -> list[tuple[str, str]]:
        t = [("g", self.g), ("d", self.d)]
        if self.s != body:
            t.append(("s", self.s))
        return t


def fet_cols(u: Fet, body: str, xs: int, wslot: int) -> list[int]:
    """Stub column (x centre) of each terminal of Fet ``u`` in its slot (xs, wslot): at the
    stub pitch from the slot's left, or with ``u.spread`` evenly over the slot and its gap to
    the next slot (the next slot's first column one step on, at least the stub pitch)."""
    nt = len(u.terms(body))
    step = COL
    if u.spread and nt > 1:
        step = max(COL, g5((wslot + SLOT_GAP) / nt))
    return [xs + STUB // 2 + k * step for k in range(nt)]


@dataclass
class Res:
    dev: str
    a: str              # first segment's bottom head
    b: str              # last segment's free head
    segs: list[int]     # extracted l of each series segment (nm); drawn body = l - R_DL
    orient: str = "v"
    seg_devs: list[str] | None = None   # the schematic device of each segment (a chain of
                                        # series devices drawn as one serpentine)   # v: segments vertical side by side; h: horizontal, stacked (one unit
                        # per island)

    def terms(self, body: str) -> list[tuple[str, str]]:
        return [("a", self.a), ("b", self.b)]


def fet_units(d: SDev, n_units: int = 1, nf: int | None = None, wf_max: float = 5.0,
              tag: str = "") -> list[Fet]:
    """Split schematic FET ``d`` into ``n_units`` equal units of ``nf`` fingers each (default:
    fingers of at most wf_max µm).  The total drawn width equals the schematic's W (each finger
    width snapped to the 5 nm grid)."""
    w, l = d.params["w"], d.params["l"]
    wu = w / n_units
    if nf is None:
        nf = max(1, math.ceil(wu / wf_max - 1e-9))
    wf = g5(wu / nf * 1000)
    if wf < 420:
        raise ValueError(f"{d.name}: finger {wf} nm below 420 nm")
    dd, gg, ss, bb = d.nets
    if dd == bb and ss != bb:   # drain on the body net: draw it as the source (tied to the ring)
        dd, ss = ss, dd
    return [Fet(d.name, d.kind, dd, gg, ss, wf, g5(l * 1000), nf) for _ in range(n_units)]


def series_unit(devs: list[SDev], wf_um: float | None = None) -> Fet:
    """A chain of equal FETs with one gate net, in series from the first device's source to
    the last one's drain (each device's source is the previous one's drain), drawn as one
    diffusion with nf gates."""
    d0 = devs[0]
    g = {d.nets[1] for d in devs}
    if len(g) != 1 or len({(d.params["w"], d.params["l"], d.kind) for d in devs}) != 1:
        raise ValueError("series chain: one gate net and equal devices required")
    for a, b in zip(devs, devs[1:]):
        if b.nets[2] != a.nets[0]:
            raise ValueError(f"series chain broken between {a.name} and {b.name}")
    return Fet(d0.name, d0.kind, devs[-1].nets[0], d0.nets[1], d0.nets[2],
               g5((wf_um or d0.params["w"]) * 1000), g5(d0.params["l"] * 1000), len(devs),
               [d.name for d in devs])


@dataclass
class Multi:
    """One diffusion strip with k individually contacted gates (gate pitch = the stub column
    pitch, each gate under its own column): stripes[i] is the diffusion net left of gate i
    (None: an uncontacted internal node), stripes[k] the last one.  At most two contacted
    stripe nets besides the island's body (a D bar and an S bar): NAND/NOR stacks, parallel
    groups, transmission-gate pairs."""
    kind: str
    stripes: list
    gates: list[str]
    devs: list[str]
    wf: int
    l: int

    @property
    def pitch(self) -> int:
        return max(COL, g5(self.l + SD))

    @property
    def xe(self) -> int:
        return 2 * SD + (len(self.gates) - 1) * self.pitch + self.l

    def bars(self, body: str) -> tuple[str | None, str | None]:
        nets = []
        for n in self.stripes:
            if n is not None and n != body and n not in nets:
                nets.append(n)
        if len(nets) > 2 or (len(nets) == 2 and body in self.stripes):
            raise ValueError(f"{self.devs}: more than two bar nets {nets} (body {body})")
        d = nets[0] if nets else None
        s = nets[1] if len(nets) > 1 else (body if body in self.stripes else None)
        return d, s

    def terms(self, body: str) -> list[tuple[str, str]]:
        t = [("g", g) for g in self.gates]
        d, s = self.bars(body)
        if d is not None:
            t.append(("d", d))
        if s is not None and s != body:
            t.append(("s", s))
        return t


def node_use(sub: "Subckt") -> dict[str, int]:
    """How often each net is used as a FET source/drain (1 each); gate, body, resistor,
    capacitor and pin uses count 9 (such a node must be contacted)."""
    use: dict[str, int] = {}
    for d in sub.devices.values():
        if d.kind in "np":
            for n in (d.nets[0], d.nets[2]):
                use[n] = use.get(n, 0) + 1
            for n in (d.nets[1], d.nets[3]):
                use[n] = use.get(n, 0) + 9
        else:
            for n in d.nets:
                use[n] = use.get(n, 0) + 9
    for n in sub.pins:
        use[n] = use.get(n, 0) + 9
    return use


def auto_units(devs: list[SDev], sub: "Subckt", wf_max: float = 5.0,
               body: str | None = None) -> list:
    """Logic-style grouping of FETs of one island (netlist order kept): series chains through
    nodes only those two devices use (NAND/NOR stacks: one Multi, the inner node uncontacted),
    parallel devices between the same two nets (one Multi with shared stripes), the rest one
    Fet each (nf fingers of at most wf_max µm)."""
    use = node_use(sub)
    left = [d for d in devs]
    key = lambda d: (d.kind, d.params["w"], d.params["l"])
    units = []
    done: set[str] = set()
    by_name = {d.name: d for d in left}
    for d in left:
        if d.name in done:
            continue
        if d.params["w"] > wf_max + 1e-9:
            units.append(fet_units(d, 1, wf_max=wf_max)[0])
            done.add(d.name)
            continue
        # series chain through d's drain / source nodes used by exactly two devices
        chain = [d]
        for end in (0, 1):
            while True:
                cur = chain[-1] if end == 0 else chain[0]
                nxt = None
                for n in (cur.nets[0], cur.nets[2]):
                    if use.get(n, 0) != 2 or n == body:
                        continue
                    for e in left:
                        if (e.name not in done and e not in chain and key(e) == key(d)
                                and n in (e.nets[0], e.nets[2])):
                            nxt = e
                    if nxt:
                        break
                if nxt is None:
                    break
                if end == 0:
                    chain.append(nxt)
                else:
                    chain.insert(0, nxt)
        if len(chain) > 1:
            try:
                m = multi_unit(chain, sub)
                m.bars(body or "")
                units.append(m)
                done.update(c.name for c in chain)
                continue
            except ValueError:
                pass
        # parallel group: same two s/d nets
        pair = {d.nets[0], d.nets[2]}
        grp = [e for e in left if e.name not in done and key(e) == key(d)
               and {e.nets[0], e.nets[2]} == pair and len(pair) == 2]
        if len(grp) > 1:
            units.append(multi_unit(grp, sub))
            done.update(e.name for e in grp)
            continue
        units.append(multi_unit([d], sub))
        done.add(d.name)
    return units


def unit_width(u, body: str) -> int:
    """Slot width of a unit (nm), as the Plan places it."""
    slots, xr = Plan._slots(Island("n", body, [u]), 0)
    return slots[0][2]


def pack(units: list, body: str, width: int) -> list[list]:
    """Split units (in order) into consecutive groups whose slots fit ``width`` (nm)."""
    out, cur, w = [], [], 2 * EDGE
    for u in units:
        uw = unit_width(u, body) + SLOT_GAP
        if cur and w + uw > width:
            out.append(cur)
            cur, w = [], 2 * EDGE
        cur.append(u)
        w += uw
    if cur:
        out.append(cur)
    return out


def split_even(units: list, body: str, n: int) -> list[list]:
    """Split units (in order) into n consecutive groups of about equal slot width."""
    ws = [unit_width(u, body) + SLOT_GAP for u in units]
    tot = sum(ws)
    out, cur, acc = [], [], 0
    for u, w in zip(units, ws):
        if cur and acc + w / 2 > tot * (len(out) + 1) / n and len(out) < n - 1:
            out.append(cur)
            cur = []
        cur.append(u)
        acc += w
    out.append(cur)
    return out


def logic_rows(plan: "Plan", sub: "Subckt", devs: list[SDev], n_rows: int,
               nbody: str = "vss", pbody: str = "vdd", wf_max: float = 5.0,
               gap: int = 0) -> None:
    """Add 2·n_rows rows to ``plan``: nfets (body nbody) and pfets (body pbody) of ``devs``
    grouped by auto_units, in netlist order, split evenly: N row, P row, N row, P row ..."""
    nd = [d for d in devs if d.kind == "n"]
    pd = [d for d in devs if d.kind == "p"]
    for d in nd:
        if d.nets[3] != nbody:
            raise ValueError(f"{d.name}: body {d.nets[3]} is not {nbody}")
    for d in pd:
        if d.nets[3] != pbody:
            raise ValueError(f"{d.name}: body {d.nets[3]} is not {pbody}")
    nu = split_even(auto_units(nd, sub, wf_max, nbody), nbody, n_rows) if nd else []
    pu = split_even(auto_units(pd, sub, wf_max, pbody), pbody, n_rows) if pd else []
    for i in range(n_rows):
        if i < len(nu) and nu[i]:
            plan.row(Island("n", nbody, nu[i], gap=gap))
        if i < len(pu) and pu[i]:
            plan.row(Island("p", pbody, pu[i], gap=gap))


def multi_unit(devs: list[SDev], sub: "Subckt", wf_um: float | None = None) -> Multi:
    """Devices (same type, W and L) abutted in the given order into one Multi: each device
    shares a diffusion node with the next; a shared node used by no other device stays
    uncontacted."""
    use = node_use(sub)
    if len({(d.kind, d.params["w"], d.params["l"]) for d in devs}) != 1:
        raise ValueError(f"multi: devices differ {[d.name for d in devs]}")
    ends = [(d.nets[0], d.nets[2]) for d in devs]
    # orientation of the first device: its right node must be shared with the second
    a, b = ends[0]
    if len(devs) > 1 and b not in ends[1]:
        a, b = b, a
    stripes = [a, b]
    for (x, y) in ends[1:]:
        if stripes[-1] == x:
            stripes.append(y)
        elif stripes[-1] == y:
            stripes.append(x)
        else:
            raise ValueError(f"multi: {[d.name for d in devs]} do not chain at {stripes[-1]}")
    out = []
    for i, n in enumerate(stripes):
        inner = 0 < i < len(stripes) - 1
        out.append(None if inner and use.get(n, 0) == 2 else n)
    d0 = devs[0]
    return Multi(d0.kind, out, [d.nets[1] for d in devs], [d.name for d in devs],
                 g5((wf_um or d0.params["w"]) * 1000), g5(d0.params["l"] * 1000))


def res_unit(d: SDev, n_seg: int = 1, a: str | None = None, b: str | None = None,
             orient: str = "v") -> Res:
    """Schematic resistor ``d`` (l in µm) as ``n_seg`` equal series segments.  Every extra
    segment adds two heads (≈ 195 Ω each in the kit model) that the schematic device does not
    have: keep n_seg small for a precise resistor (``head_error``)."""
    l = d.params["l"] * 1000
    segs = [g5(l / n_seg)] * n_seg
    segs[-1] = g5(l - sum(segs[:-1]))
    return Res(d.name, a or d.nets[0], b or d.nets[1], segs, orient)


@dataclass
class ResStack:
    """Single-segment horizontal resistors stacked upwards: items (device, extracted l nm,
    left net, right net), bottom first.  Heads of adjacent items on the same side and net are
    joined by m1; every such run gets one stub column in a fan left (or right) of the heads.
    Made for ladders: a parallel group's copies share their runs, and alternating the
    orientation (serpentine) puts each tap node on one side."""
    items: list[tuple[str, int, str, str]]

    def runs(self) -> list[tuple[str, int, int, str]]:
        """(side L|R, first item, last item, net) of every maximal run."""
        out = []
        for side, k in (("L", 2), ("R", 3)):
            j = 0
            while j < len(self.items):
                n = self.items[j][k]
                e = j
                while e + 1 < len(self.items) and self.items[e + 1][k] == n:
                    e += 1
                out.append((side, j, e, n))
                j = e + 1
        return out

    def geo(self, xs: int) -> dict:
        runs = self.runs()
        nl = sum(1 for r in runs if r[0] == "L")
        nr = len(runs) - nl
        xh = xs + nl * COL + 100                       # left heads start
        bmax = max(l for _, l, _, _ in self.items) - R_DL
        xfr = xh + 2 * RHEAD + bmax + 300              # right fan start
        cols = {}
        il = ir = 0
        for r in runs:
            if r[0] == "L":
                cols[r] = xs + STUB // 2 + il * COL
                il += 1
            else:
                cols[r] = xfr + STUB // 2 + ir * COL
                ir += 1
        return {"runs": runs, "cols": cols, "xh": xh, "w": xfr + nr * COL - xs}

    def terms(self, body: str) -> list:
        return []


@dataclass
class Cap:
    """sky130_fd_pr__cap_mim_m3_2 (capm2 between m4 and m5): top plate (m5) net c0, bottom
    plate (m4) net c1; w x l µm as drawn (what Magic extracts).  Terminals: the bottom plate's
    m4 tab and an m4 island under the top plate's m5 tab (via4), each with via3 to an m3 stub.
    Jumpers (m4) are kept out of its row over its x range."""
    dev: str
    c0: str
    c1: str
    w: int
    l: int

    def geo(self, xs: int) -> dict:
        x0, y0 = xs + 400, R_Y0
        P = y0 + self.l + 400                  # top of the m4 plate
        Q = y0 + self.l + 1400                 # m4 island: 1.34 µm from the cap (cap2m.11)
        return {"x0": x0, "y0": y0, "P": P, "Q": Q, "cb": x0 + 600, "ct": x0 + self.w - 1000,
                "w": self.w + 800, "h": Q + 1800}

    def terms(self, body: str) -> list:
        return []


@dataclass
class Block:
    """A unit drawn by the cell's own code (e.g. a resistor array with its own links), placed
    and ringed like any unit.  ``w``: slot width; ``h``: height above the row base (the ring's
    bottom centre line); ``paint(R, xs, yb)`` draws it at slot start xs, row base yb;
    ``pins``: (tag, net, x from the slot start, y from the row base) of each terminal: a via2
    (280 nm, on m2) whose m3 stub the Plan runs straight up to the channel above the row (keep
    m3 free above it); ``drawn``: the coverage entries of its devices (as Plan.build makes)."""
    dev: str
    w: int
    h: int
    paint: object
    pins: list
    drawn: dict = field(default_factory=dict)

    def terms(self, body: str) -> list:
        return []


def res_chain(devs: list[SDev], seg_per_dev: int, orient: str = "h") -> Res:
    """Series resistors (each one's second net the next one's first, inner nets used by
    nothing else) as one serpentine of seg_per_dev segments per device."""
    for a, b in zip(devs, devs[1:]):
        if a.nets[1] != b.nets[0]:
            raise ValueError(f"resistor chain broken between {a.name} and {b.name}")
    segs, names = [], []
    for d in devs:
        u = res_unit(d, seg_per_dev)
        segs += u.segs
        names += [d.name] * len(u.segs)
    return Res(devs[0].name, devs[0].nets[0], devs[-1].nets[1], segs, orient, names)


def cc_grid(counts: dict[str, int], ncols: int, nrows: int,
            odd_pairs: list[tuple[str, str]] = ()) -> list[list[str | None]]:
    """A 2-D common-centroid arrangement: every device's units in point-symmetric pairs about
    the array centre (so each centroid is the centre), the pairs spread evenly over the
    array (largest-remainder order), empty cells at the edges.  A device with an odd count
    leaves one unit over: ``odd_pairs`` puts two such leftovers at one symmetric pair (their
    centroids mirror each other)."""
    pos = [(r, c) for r in range(nrows) for c in range(ncols)]
    half = [p for p in pos if p < (nrows - 1 - p[0], ncols - 1 - p[1])]
    pairs = {k: v // 2 for k, v in counts.items()}
    odd = [k for k, v in counts.items() if v % 2]
    op = list(odd_pairs)
    if sorted(x for pr in op for x in pr) != sorted(odd):
        raise ValueError(f"odd counts {odd} not covered by odd_pairs {op}")
    need = sum(pairs.values()) + len(op)
    if need > len(half):
        raise ValueError(f"{need} symmetric pairs do not fit a {nrows}x{ncols} array")
    n = sum(pairs.values())
    seq, got = [], {k: 0 for k in pairs}
    for i in range(n):
        k = max(pairs, key=lambda k: ((i + 1) * pairs[k] / n - got[k], pairs[k]))
        got[k] += 1
        seq.append((k, k))
    order = [None] * (len(half) - need) + seq + op   # empties first (edges), odd last (centre)
    grid: list[list[str | None]] = [[None] * ncols for _ in range(nrows)]
    for (r, c), item in zip(half, order):
        if item is None:
            continue
        grid[r][c] = item[0]
        grid[nrows - 1 - r][ncols - 1 - c] = item[1]
    return grid


R_HEAD_OHM = 194.82     # Magic gencell's head resistance of res_high_po_1p41 ("term")
R_SHEET = 319.8         # Magic's sheet resistance (Ω/sq) of xhrpoly


def head_error(u: Res, n_sch: int = 1) -> float:
    """Relative resistance the extra heads of a split resistor add (Magic's sheet and head
    values) when the schematic draws the same length as n_sch resistors:
    2 (n - n_sch) R_head / (R_sheet l / w + 2 n_sch R_head)."""
    n = len(u.segs)
    r = R_SHEET * sum(u.segs) / RW + 2 * n_sch * R_HEAD_OHM
    return 2 * (n - n_sch) * R_HEAD_OHM / r


@dataclass
class Island:
    kind: str                  # n | p | r
    body: str
    units: list
    name: str = ""
    gap: int = 0               # extra space between slots (640: a free column for jumpers)


@dataclass
class IsoGroup:
    """nfet islands in isolated p-wells: each island's p-tap ring (its own body net) sits in a
    hole of one n-well on one deep n-well; an n-tap ladder (tied to ``nwell``) rings every hole.
    Rules (sky130A.tech / the KLayout deck): n-well over the deep n-well edge 0.4 µm outside and
    1.03 µm inside (nwell.5a/6), deep n-well spacing 6.3 µm, to other n-wells 4.5 µm."""
    islands: list[Island]
    nwell: str = "vdd"
    hole_gap: int = 0       # extra space between holes (to align with another row's islands)


# isolated-well geometry, from an island's p-tap ring centre line outwards
ISO_RING = 980      # n-tap ring / rung centre line beyond the p-tap ring centre line
ISO_HOLE = 550      # n-well hole edge beyond the p-tap ring centre line (pwell margin 300)
ISO_NW = 1050       # n-well outer edge beyond the n-tap ring centre line
ISO_DNW = 620       # deep n-well edge beyond the n-tap ring centre line


@dataclass
class Placed:
    layout: Layout
    meta: dict
    drawn: dict[str, dict]      # device -> {"w": total µm, "l": µm, "segs": [...]}
    area_um2: float
    bbox_um: tuple[float, float, float, float]


def _ext(el) -> dict:
    """Extents of a row element beyond its outer ring centre lines: tap, n-well, deep n-well."""
    if isinstance(el, IsoGroup):
        return {"nw": ISO_NW, "dnw": ISO_DNW}
    if el.kind == "p":
        return {"nw": TAP // 2 + NW_ENC, "dnw": None}
    return {"nw": None, "dnw": None}


def _gap(a: dict, b: dict) -> int:
    """Centre-line distance between two ring sides facing each other (a's, then b's)."""
    g = TAP + 700
    for e in (a["nw"], b["nw"]):   # a p-tap facing an n-well: 0.13 µm (diff/tap.11) + margin
        if e is not None:
            g = max(g, e + 400 + TAP // 2)
    if a["nw"] is not None and b["nw"] is not None:
        g = max(g, a["nw"] + NW_SP + b["nw"])
    if a["dnw"] is not None and b["nw"] is not None:
        g = max(g, a["dnw"] + 4500 + b["nw"])
    if a["nw"] is not None and b["dnw"] is not None:
        g = max(g, a["nw"] + 4500 + b["dnw"])
    if a["dnw"] is not None and b["dnw"] is not None:
        g = max(g, a["dnw"] + 6300 + b["dnw"])
    return g


class Plan:
    """Rows of islands; ``build`` draws and routes them into one flat cell ``top``."""

    def __init__(self, top: str, pins: list[str] | tuple[str, ...]):
        self.top = top
        self.pins = list(pins)
        self.rows: list[list] = []
        self.m4_keepout: list[tuple[int, int, int]] = []   # (x0, x1, row) no m4 jumper
        self.row_x0: dict[int, int] = {}
        # quiet neighbours (default none: the plain left-edge tracks): {net: (below, above)}
        # puts, in every channel the net has a track in, ``below`` on the lowest track, the net
        # on the next and ``above`` on the one after, the two neighbours' tracks stretched over
        # the net's whole track (``_quiet_tracks``); the other nets take the tracks left-edge
        self.quiet: dict[str, tuple[str, str]] = {}
        # with ``quiet``: pairs of nets never put on adjacent tracks where their intervals
        # overlap (e.g. a stage's input and output, which the quiet net used to separate)
        self.apart: set[frozenset[str]] = set()
        # with ``quiet``: nets given their tracks right after the quiet stacks, in this order,
        # before the rest (e.g. another sensitive net, to sit on a quiet neighbour's far side)
        self.first: list[str] = []

    def row(self, *elements, x0: int = 0) -> None:
        """A row of islands / isolated groups, left to right, starting at x0."""
        self.rows.append(list(elements))
        self.row_x0[len(self.rows) - 1] = x0

    @staticmethod
    def _slots(isl: Island, xl: int) -> tuple[list, int]:
        xs = xl + EDGE
        slots = []
        for u in isl.units:
            if isinstance(u, Multi):
                nb = len(u.terms(isl.body)) - len(u.gates)
                wslot = max(u.xe + 200, 100 + SD + (len(u.gates) - 1) * u.pitch + u.l // 2
                            + 265 + nb * COL)
                slots.append((u, xs, wslot))
                xs += wslot + SLOT_GAP + isl.gap
            elif isinstance(u, Fet):
                nt = len(u.terms(isl.body))
                wslot = max(u.xe + 200, nt * COL)
                slots.append((u, xs, wslot))
                xs += wslot + SLOT_GAP + isl.gap
            elif isinstance(u, Cap):
                wslot = u.geo(xs)["w"]
                slots.append((u, xs, wslot))
                xs += wslot + SLOT_GAP + isl.gap
            elif isinstance(u, ResStack):
                wslot = u.geo(xs)["w"]
                slots.append((u, xs, wslot))
                xs += wslot + SLOT_GAP + isl.gap
            elif isinstance(u, Block):
                slots.append((u, xs, u.w))
                xs += u.w + SLOT_GAP + isl.gap
            elif u.orient == "h":
                if len(isl.units) != 1:
                    raise ValueError("a horizontal resistor island holds one unit")
                wslot = 2 * RHEAD + max(u.segs) - R_DL
                slots.append((u, xs, wslot))
                xs += wslot + SLOT_GAP + isl.gap + R_SP
            else:
                wslot = len(u.segs) * (RW + R_SP) - R_SP
                slots.append((u, xs, wslot))
                xs += wslot + SLOT_GAP + isl.gap + R_SP
        return slots, xs - SLOT_GAP - isl.gap + EDGE

    # ---------------------------------------------------------------------------------------
    def build(self) -> Placed:
        lay = Layout(self.top)
        c = lay.cell(self.top)
        R = c.rect
        drawn: dict[str, dict] = {}
        rows_geo = []
        # ---- x placement and terminal columns per row (row-relative y) ----
        for ri, elements in enumerate(self.rows):
            islands = [i for el in elements
                       for i in (el.islands if isinstance(el, IsoGroup) else [el])]
            iso = any(isinstance(el, IsoGroup) for el in elements)
            geo = {"islands": [], "groups": [], "terms": [], "iso": iso,
                   "p": any(isinstance(el, IsoGroup) or el.kind == "p" for el in elements)}
            wmax = max((u.wf for isl in islands if isl.kind in "np" for u in isl.units
                        if isinstance(u, (Fet, Multi))), default=420)
            yD = Y_DIFF + wmax + 200              # D bar bottom
            yS = yD + BUSH + 140                  # S bar bottom
            yc_fet = yS + BUSH + RING_TOP_GAP     # ring top centre line
            yc = yc_fet if any(isl.kind in "np" for isl in islands) else 0
            for isl in islands:
                for u in isl.units:
                    if isinstance(u, ResStack):
                        yc = max(yc, R_Y0 + len(u.items) * (RW + R_SP) - R_SP + 730)
                    if isinstance(u, Cap):
                        yc = max(yc, u.geo(0)["h"] + 730)
                    if isinstance(u, Block):
                        yc = max(yc, u.h + 730)
                    if isinstance(u, Res):
                        if u.orient == "h":
                            yc = max(yc, R_Y0 + len(u.segs) * (RW + R_SP) - R_SP + 730)
                        else:
                            yc = max(yc, R_Y0 + 2 * RHEAD + max(u.segs) - R_DL + 730)
            geo.update(yc=yc, yD=yD, yS=yS, ytop=yc + (ISO_RING if iso else 0))
            x = self.row_x0.get(ri, 0)
            prev = None
            for el in elements:
                ext = _ext(el)
                if prev is not None:
                    x += _gap(prev, ext)
                if isinstance(el, IsoGroup):
                    x0 = x
                    xl = x0 + ISO_RING
                    rungs = [x0]
                    for isl in el.islands:
                        slots, xr = self._slots(isl, xl)
                        geo["islands"].append((isl, xl, xr, slots))
                        rungs.append(xr + ISO_RING + el.hole_gap // 2)
                        xl = xr + 2 * ISO_RING + el.hole_gap
                    x = rungs[-1]
                    geo["groups"].append((el, rungs))
                else:
                    slots, xr = self._slots(el, x)
                    geo["islands"].append((el, x, xr, slots))
                    x = xr
                prev = ext
            geo["w"] = x + (prev["nw"] or TAP // 2 if prev else 0)
            rows_geo.append(geo)
        for ri, geo in enumerate(rows_geo):
            terms = geo["terms"]
            yc, yD, yS = geo["yc"], geo["yD"], geo["yS"]
            for grp, rungs in geo["groups"]:
                terms.append(("body", grp.nwell, rungs[0] + BODY_X, geo["ytop"] + 150, None, None))
            for isl, xl, xr, slots in geo["islands"]:
                terms.append(("body", isl.body, xl + BODY_X, yc + 150, isl, None))
                for u, xs, wslot in slots:
                    if isinstance(u, Multi):
                        for k, (t, net) in enumerate(u.terms(isl.body)):
                            cx = _multi_col(u, xs, k)
                            y = {"g": Y_BAR + G_V2, "d": yD + 25, "s": yS + 25}[t]
                            terms.append((t, net, cx, y, isl, u))
                    elif isinstance(u, Fet):
                        cols = fet_cols(u, isl.body, xs, wslot)
                        for k, (t, net) in enumerate(u.terms(isl.body)):
                            cx = cols[k]
                            y = {"g": Y_BAR + G_V2, "d": yD + 25, "s": yS + 25}[t]
                            terms.append((t, net, cx, y, isl, u))
                    elif isinstance(u, Cap):
                        g = u.geo(xs)
                        terms.append(("c1", u.c1, g["cb"], g["P"] + 300, isl, u))
                        terms.append(("c0", u.c0, g["ct"], g["Q"] + 1300, isl, u))
                        self.m4_keepout.append((xs, xs + wslot, ri))
                    elif isinstance(u, Block):
                        for t, net, bx, by in u.pins:
                            terms.append((t, net, xs + bx, by, isl, u))
                    elif isinstance(u, ResStack):
                        g = u.geo(xs)
                        for r in g["runs"]:
                            terms.append(("r" + r[0], r[3], g["cols"][r],
                                          R_Y0 + r[1] * (RW + R_SP) + 820, isl, u))
                    elif u.orient == "h":
                        n = len(u.segs)
                        terms.append(("ra", u.a, xs + 205, R_Y0 + 820, isl, u))
                        hy = R_Y0 + (n - 1) * (RW + R_SP)
                        xb = (xs + 205 + COL) if n % 2 == 0 else \
                            (xs + 2 * RHEAD + u.segs[-1] - R_DL - 205)
                        terms.append(("rb", u.b, xb, hy + 820, isl, u))
                    else:
                        n = len(u.segs)
                        cxa = xs + STUB // 2 + 40
                        cxb = xs + (n - 1) * (RW + R_SP) + RW - STUB // 2 - 40
                        terms.append(("ra", u.a, cxa, R_Y0 + 500, isl, u))
                        yb = (R_Y0 + RHEAD + u.segs[-1] - R_DL + 500) if n % 2 == 1 \
                            else R_Y0 + 500
                        terms.append(("rb", u.b, cxb, yb, isl, u))
            xs_ = sorted(t[2] for t in terms)
            for a_, b_ in zip(xs_, xs_[1:]):
                if b_ - a_ < STUB + 300:
                    raise ValueError(f"row {ri}: stub columns {a_} and {b_} closer than {COL}")
        for geo in rows_geo:   # m4 lanes over the row for Z-shaped jumpers
            geo["lanes"] = max(0, (geo["yc"] - 600) // 630)
        # ---- nets: which channels, jumpers, trunks ----
        route = self._route(rows_geo)
        ch_tracks, jumpers, trunk_x, trunk_full = (route["tracks"], route["jumpers"],
                                                   route["trunk_x"], route["trunk_full"])
        trunk_nets = list(trunk_x)
        # ---- y placement (n-well / deep n-well extents beyond the outer ring lines) ----
        for geo in rows_geo:
            if geo["iso"]:
                e = {"nw": ISO_RING + ISO_NW, "dnw": ISO_RING + ISO_DNW}
            elif geo["p"]:
                e = {"nw": TAP // 2 + NW_ENC, "dnw": None}
            else:
                e = {"nw": None, "dnw": None}
            geo["ext"] = e
            isl_ = [el for el in self.rows[rows_geo.index(geo)]]
            bodies = {el.body for el in isl_ if isinstance(el, Island) and el.kind == "p"}
            geo["pbody"] = (bodies.pop() if len(bodies) == 1 and all(
                isinstance(el, Island) and el.kind == "p" for el in isl_) else None)
        ybase = []
        prev = None
        for ri, geo in enumerate(rows_geo):
            if prev is None:
                y = geo["ext"]["nw"] or 0
            else:
                pg, ptop, pch_top = prev
                y = max(pch_top - 250, ptop + CH_START + 400)
                if any(isinstance(u, Cap) for isl_, *_ in geo["islands"] for u in isl_.units):
                    # a MIM row above a channel: the channel's m4 jumper ends (≤ pch_top − 60)
                    # 1.34 µm from the MIM (cap2m.11) at R_Y0 above the row base
                    y = max(y, pch_top + 500)
                if pg["pbody"] is not None and pg["pbody"] == geo["pbody"]:
                    # same-net n-wells of two pfet-only rows: merged (bridge painted below)
                    ybase.append(g5(y))
                    top = ybase[-1] + geo["yc"]
                    geo["ch0"] = ybase[-1] + geo["ytop"] + CH_START
                    geo["nw_bridge"] = (ptop, ybase[-1])
                    prev = (geo, top, geo["ch0"] + ch_tracks[ri][1] * TRK_P)
                    continue
                for e in (pg["ext"]["nw"], geo["ext"]["nw"]):
                    if e is not None:
                        y = max(y, ptop + e + 400 + TAP // 2)
                for a_, b_, sp in ((pg["ext"]["nw"], geo["ext"]["nw"], NW_SP),
                                   (pg["ext"]["dnw"], geo["ext"]["dnw"], 6300),
                                   (pg["ext"]["nw"], geo["ext"]["dnw"], 4500),
                                   (pg["ext"]["dnw"], geo["ext"]["nw"], 4500)):
                    if a_ is not None and b_ is not None:
                        y = max(y, ptop + a_ + sp + b_)
            y = g5(y)
            ybase.append(y)
            top = y + geo["yc"]
            geo["ch0"] = y + geo["ytop"] + CH_START
            prev = (geo, top, geo["ch0"] + ch_tracks[ri][1] * TRK_P)
        y_top = max(prev[2] + 1500, prev[1] + (prev[0]["ext"]["nw"] or 0) + 1500)
        # ---- draw rows ----
        for ri, geo in enumerate(rows_geo):
            yb = ybase[ri]
            if "nw_bridge" in geo:
                ptop, yb_ = geo["nw_bridge"]
                e = TAP // 2 + NW_ENC
                xs_ = [x for g in (rows_geo[ri - 1], geo) for _, xl, xr, _ in g["islands"]
                       for x in (xl - e, xr + e)]
                R("nwell", min(xs_), ptop, max(xs_), yb_)
            for grp, rungs in geo["groups"]:
                self._iso(R, grp, rungs, geo, yb)
            for isl, xl, xr, slots in geo["islands"]:
                self._ring(R, isl, xl, xr, yb, yb + geo["yc"])
                for u, xs, wslot in slots:
                    if isinstance(u, Multi):
                        self._multi(R, u, isl, xs, wslot, yb, geo)
                        for dn in u.devs:
                            e = drawn.setdefault(dn, {"w": 0.0, "l": set(), "kind": u.kind})
                            e["w"] += u.wf / 1000
                            e["l"].add(u.l / 1000)
                    elif isinstance(u, Fet):
                        self._fet(R, u, isl, xs, wslot, yb, geo)
                        for dn in (u.series or [u.dev]):
                            e = drawn.setdefault(dn, {"w": 0.0, "l": set(), "kind": u.kind})
                            e["w"] += u.wf * (1 if u.series else u.nf) / 1000
                            e["l"].add(u.l / 1000)
                    elif isinstance(u, Cap):
                        self._cap(R, u, xs, yb)
                        drawn[u.dev] = {"w": u.w / 1000, "l": u.l / 1000, "kind": "c"}
                    elif isinstance(u, Block):
                        u.paint(R, xs, yb)
                        for dn, e in u.drawn.items():
                            if e.get("kind") == "r":
                                drawn.setdefault(dn, {"segs": [], "kind": "r"})["segs"] += \
                                    e["segs"]
                            else:
                                drawn[dn] = e
                    elif isinstance(u, ResStack):
                        self._stack(R, u, xs, yb)
                        for dn, l, _, _ in u.items:
                            e = drawn.setdefault(dn, {"segs": [], "kind": "r"})
                            e["segs"].append([l / 1000])
                    else:
                        if u.orient == "h":
                            self._resh(R, u, xs, yb)
                        else:
                            self._res(R, u, xs, yb)
                        if u.seg_devs:
                            per: dict[str, list] = {}
                            for dn, s_ in zip(u.seg_devs, u.segs):
                                per.setdefault(dn, []).append(s_ / 1000)
                            for dn, v in per.items():
                                drawn.setdefault(dn, {"segs": [], "kind": "r"})["segs"].append(v)
                        else:
                            e = drawn.setdefault(u.dev, {"segs": [], "kind": "r"})
                            e["segs"].append([s_ / 1000 for s_ in u.segs])
        # ---- stubs, tracks, jumpers, trunks ----
        track_y: dict[tuple[int, str], int] = {}
        own_top: set[tuple[int, int]] = set()
        rcols = route["cols"]
        for (n, x, a_, b_) in jumpers:
            for ch in (a_, b_):
                if x in rcols[ch][n]:
                    own_top.add((ch, x))
        for ri, geo in enumerate(rows_geo):
            assign, _ = ch_tracks[ri]
            for n, (k, a_, b_) in assign.items():
                ty = geo["ch0"] + k * TRK_P
                track_y[(ri, n)] = ty
                R("m2", a_, ty, b_, ty + TRK)
            for t, net, cx, y, isl, u in geo["terms"]:
                ty = track_y[(ri, net)]
                y0 = ybase[ri] + y
                top = ty + (380 if (ri, cx) in own_top else TRK + 40)
                R("m3", cx - STUB // 2, y0 - 25, cx + STUB // 2, top)
                R("via2", cx - 140, ty + 10, cx + 140, ty + 290)
        for (n, x, a_, b_) in jumpers:
            ys_ = []
            for ch in (a_, b_):
                y = track_y[(ch, n)]
                ys_.append(y)
                if x not in rcols[ch][n]:
                    R("m3", x - STUB // 2, y - 40, x + STUB // 2, y + 720)
                    R("via2", x - 140, y + 10, x + 140, y + 290)
                R("via3", x - 160, y + 10, x + 160, y + 330)
            R("m4", x - STUB // 2, min(ys_) - 40, x + STUB // 2, max(ys_) + 380)
        tspan = route["tspan"]
        for n, x in trunk_x.items():
            ys_ = [ty for (ri, nn), ty in track_y.items() if nn == n
                   and ((n in tspan and ri in tspan[n]) or
                        (n in self.pins and ri == route["top_ch"][n]))]
            y0 = min(ys_) - 40
            y1 = y_top if n in self.pins else max(ys_) + TRK + 40
            R("m3", x - STUB // 2, y0, x + STUB // 2, y1)
            for ty in ys_:
                R("via2", x - 140, ty + 10, x + 140, ty + 290)
        for n in self.pins:
            x = trunk_x[n]
            c.port(n, "m3", x - STUB // 2, y_top - 1000, x + STUB // 2, y_top)
        x0, y0, x1, y1 = lay.bbox()
        meta = {"rows": len(self.rows), "trunks": len(trunk_nets), "jumpers": len(jumpers),
                "tracks": [t[1] for t in ch_tracks],
                "row_width_um": [g["w"] / 1000 for g in rows_geo]}
        if self.quiet:
            # the tracks of every channel, bottom up: [[(net, x0 µm, x1 µm), ...], ...] per
            # channel (only with the quiet option: a cell's checks of its track order)
            meta["channels"] = [[sorted((n, a_ / 1000, b_ / 1000) for n, (k_, a_, b_)
                                        in assign.items() if k_ == k) for k in range(nt)]
                                for assign, nt in ch_tracks]
        for e in drawn.values():
            if isinstance(e.get("l"), set):
                e["l"] = sorted(e["l"])
        return Placed(lay, meta, drawn, (x1 - x0) * (y1 - y0) / 1e6,
                      (x0 / 1e3, y0 / 1e3, x1 / 1e3, y1 / 1e3))

    def _route(self, rows_geo: list[dict]) -> dict:
        """Channel assignment.  A net in several channels: each consecutive pair (a, b) of its
        channels joined by a straight m4 jumper at a column x that is, in each of the two
        channels, either one of the net's own stubs (via3 on the stub's top) or free (no stub
        of that row within one column pitch: an m3 pad with via2 + via3 on the net's track,
        the track extended to it); no other net's m4 or pad within a column pitch over the
        channels it spans.  Columns tried nearest to the net's terminals first; a net with no
        jumper place gets an m3 trunk in the trunk zone at the right (trunk columns shared by
        nets whose channel spans do not overlap).  Pins: m3 trunk from the net's top channel
        to the top edge.  Tracks: left-edge per channel."""
        import bisect
        cols = []
        for geo in rows_geo:
            d: dict[str, list[int]] = {}
            for t in geo["terms"]:
                d.setdefault(t[1], []).append(t[2])
            cols.append(d)
        rows_of: dict[str, list[int]] = {}
        for ri, d in enumerate(cols):
            for n in d:
                rows_of.setdefault(n, []).append(ri)
        for p_ in self.pins:
            if p_ not in rows_of:
                raise ValueError(f"pin {p_} has no device terminal")
        keep = self.m4_keepout
        wmax = max(g["w"] for g in rows_geo)
        xt0 = wmax + 1000
        top_ch = {n: max(rows_of[n]) for n in rows_of}
        stubs = [sorted(t[2] for t in g["terms"]) for g in rows_geo]

        def free(ri, x):
            a_ = stubs[ri]
            i = bisect.bisect_left(a_, x - COL + 10)
            return not (i < len(a_) and a_[i] < x + COL - 10)
        # candidate columns per row: in the gaps between stubs and right of the row
        grid = {}
        for ri, a_ in enumerate(stubs):
            xs = set()
            pts = [-10**9] + a_ + [wmax + 2 * COL]
            for l_, r_ in zip(pts, pts[1:]):
                x = max(l_ + COL, 400)
                while x <= r_ - COL:
                    xs.add(x)
                    x += COL
            grid[ri] = xs
        stub_net = [{t[2]: t[1] for t in g["terms"]} for g in rows_geo]
        banned: set = set()
        for _it in range(400):
            res_ = self._route_round(rows_geo, cols, rows_of, stubs, stub_net, grid, free,
                                     keep, banned, top_ch, xt0)
            jumpers, tracks = res_["jumpers"], res_["tracks"]
            tk = lambda ch, n: tracks[ch][0][n][0]
            bad = set()
            for (n, x, a_, b_) in jumpers:
                for ch in (a_, b_):
                    if x in cols[ch][n]:
                        continue
                    t = tk(ch, n)
                    for sx, sn in stub_net[ch].items():
                        if abs(sx - x) < COL and tk(ch, sn) >= t - 1:
                            bad.add((n, x, a_, b_))
            if not bad:
                break
            banned |= bad
        fallback, tspan, trunk_x = res_["fallback"], res_["tspan"], res_["trunk_x"]
        return {"tracks": tracks, "jumpers": jumpers, "trunk_x": trunk_x,
                "trunk_full": fallback, "tspan": tspan, "top_ch": top_ch, "cols": cols}

    def _route_round(self, rows_geo, cols, rows_of, stubs, stub_net, grid, free, keep,
                     banned, top_ch, xt0) -> dict:
        """One greedy choice of jumpers (banned candidates excluded), trunks and tracks."""
        pads: dict[int, list[tuple[int, str]]] = {ri: [] for ri in range(len(rows_geo))}
        verts: list[tuple[int, int, int, str]] = []   # (x, a, b, net)

        def ok(n, x, a_, b_):
            if (n, x, a_, b_) in banned:
                return False
            if any(k0 - 200 < x < k1 + 200 and a_ < kr <= b_ for k0, k1, kr in keep):
                return False
            for vx, va, vb, vn in verts:
                if vn != n and abs(vx - x) < COL and va <= b_ and a_ <= vb:
                    return False
            for ch in (a_, b_):
                if x in cols[ch][n]:
                    continue
                for px, pn in pads[ch]:
                    if pn != n and abs(px - x) < COL:
                        return False
            return True

        jumpers = []
        fallback: set[str] = set()
        tspan: dict[str, list[int]] = {}     # channels a net's trunk must reach
        order = sorted((n for n in rows_of if len(rows_of[n]) > 1),
                       key=lambda n: (-len(rows_of[n]), n))
        for n in order:
            for a_, b_ in zip(rows_of[n], rows_of[n][1:]):
                ca, cb = cols[a_][n], cols[b_][n]
                lo, hi = min(ca + cb), max(ca + cb)
                place = lambda ch, c_: set(c_) | grid[ch] | set(stub_net[ch])
                cand = place(a_, ca) & place(b_, cb)

                def cost(x):
                    e = max(0, min(ca) - x, x - max(ca)) + max(0, min(cb) - x, x - max(cb))
                    # a pad on another net's stub column only works above that stub's track
                    risky = sum(1 for ch, c_ in ((a_, ca), (b_, cb))
                                if x not in c_ and x not in grid[ch])
                    return (risky, e, abs(x - (lo + hi) / 2))
                for x in sorted(cand, key=cost):
                    if ok(n, x, a_, b_):
                        verts.append((x, a_, b_, n))
                        for ch in (a_, b_):
                            if x not in cols[ch][n]:
                                pads[ch].append((x, n))
                        jumpers.append((n, x, a_, b_))
                        break
                else:
                    fallback.add(n)
                    tspan.setdefault(n, []).extend([a_, b_])
        # trunk columns: pins (from their top channel up) and the pairs without a jumper
        spans = {n: (top_ch[n], 10**6) for n in self.pins}
        for n in fallback:
            lo_ = min(tspan[n])
            spans[n] = (lo_, 10**6 if n in self.pins else max(tspan[n]))
        trunk_x: dict[str, int] = {}
        used: list[list[tuple[int, int]]] = []
        for n in list(self.pins) + sorted(fallback - set(self.pins)):
            a_, b_ = spans[n]
            for k, col in enumerate(used):
                if all(b_ < c0 or c1 < a_ for c0, c1 in col):
                    col.append((a_, b_))
                    trunk_x[n] = xt0 + STUB // 2 + k * COL
                    break
            else:
                used.append([(a_, b_)])
                trunk_x[n] = xt0 + STUB // 2 + (len(used) - 1) * COL
        # tracks
        tracks = []
        for ri, d in enumerate(cols):
            iv = []
            for n, xs in d.items():
                xs = list(xs) + [px for px, pn in pads[ri] if pn == n]
                a_, b_ = min(xs), max(xs)
                if n in trunk_x and ((n in tspan and ri in tspan[n]) or
                                     (n in self.pins and ri == top_ch[n])):
                    b_ = max(b_, trunk_x[n])
                iv.append((a_ - 185, b_ + 185, n))
            iv.sort()
            if any(n in self.quiet for _, _, n in iv):
                tracks.append(self._quiet_tracks(iv, ri))
                continue
            ends: list[int] = []
            assign = {}
            for a_, b_, n in iv:
                for k, e in enumerate(ends):
                    if a_ >= e + 140:
                        ends[k] = b_
                        assign[n] = (k, a_, b_)
                        break
                else:
                    ends.append(b_)
                    assign[n] = (len(ends) - 1, a_, b_)
            tracks.append((assign, len(ends)))
        return {"jumpers": jumpers, "tracks": tracks, "fallback": fallback, "tspan": tspan,
                "trunk_x": trunk_x}

    def _quiet_tracks(self, iv: list[tuple[int, int, str]], ri: int) -> tuple[dict, int]:
        """Tracks of one channel (``iv``: (start, end, net), sorted) with the ``quiet``
        neighbours: for each quiet net present, its ``below`` net, itself and its ``above`` net
        on three new tracks in that order, bottom up, the two neighbours' intervals stretched
        over the net's (the quiet net's side edges then face only those two nets' m2; its
        stubs cross only the tracks under it); then the ``first`` nets and every other net,
        in that order, on the lowest track where it
        keeps 140 nm from each interval already there and no net it is ``apart`` from on a
        track next to it over an overlapping range.  A neighbour must have a track of its own in
        the channel (a terminal there) and may flank only one quiet net."""
        by = {n: (a_, b_) for a_, b_, n in iv}
        occ: list[list[tuple[int, int]]] = []
        assign: dict[str, tuple[int, int, int]] = {}
        for n, (lo, hi) in self.quiet.items():
            if n not in by:
                continue
            for q in (lo, hi):
                if q not in by:
                    raise ValueError(f"channel above row {ri}: quiet neighbour {q} of {n} "
                                     f"has no terminal in it")
                if q in assign:
                    raise ValueError(f"channel above row {ri}: {q} flanks two quiet nets")
            a_, b_ = by[n]
            for q in (lo, n, hi):
                qa, qb = by[q]
                if q != n:
                    qa, qb = min(qa, a_), max(qb, b_)
                assign[q] = (len(occ), qa, qb)
                occ.append([(qa, qb)])

        def clash(n, a_, b_, k):
            # a net ``apart`` from n on track k - 1 or k + 1 over an overlapping x range
            return any(frozenset((n, m)) in self.apart and abs(km - k) == 1
                       and a_ < mb and ma < b_ for m, (km, ma, mb) in assign.items())
        pri = {n: i for i, n in enumerate(self.first)}
        for a_, b_, n in sorted(iv, key=lambda t: (pri.get(t[2], len(pri)), t)):
            if n in assign:
                continue
            for k in range(len(occ) + 2):
                if k == len(occ):
                    occ.append([])
                lst = occ[k]
                if (all(a_ >= e + 140 or b_ + 140 <= s for s, e in lst)
                        and not clash(n, a_, b_, k)):
                    lst.append((a_, b_))
                    assign[n] = (k, a_, b_)
                    break
        while occ and not occ[-1]:
            occ.pop()
        return assign, len(occ)

    @staticmethod
    def _iso(R, grp: IsoGroup, rungs: list[int], geo: dict, yb: int) -> None:
        """n-tap ladder, n-well with one hole per island, deep n-well."""
        yc = geo["yc"]
        Y0, Y1 = yb - ISO_RING, yb + yc + ISO_RING
        X0, X1 = rungs[0], rungs[-1]
        h = TAP // 2
        for yy in (Y0, Y1):
            R("nsd", X0 - h, yy - h, X1 + h, yy + h)
            R("li", X0 - 165, yy - 165, X1 + 165, yy + 165)
            R("m1", X0 - 145, yy - 145, X1 + 145, yy + 145)
        for xx in rungs:
            R("nsd", xx - h, Y0 - h, xx + h, Y1 + h)
            R("li", xx - 165, Y0 - 165, xx + 165, Y1 + 165)
            R("m1", xx - 145, Y0 - 145, xx + 145, Y1 + 145)
            R("nsc", xx - 85, Y0 + h + 300, xx + 85, Y1 - h - 300)
            R("mcon", xx - 85, Y0 + h + 300, xx + 85, Y1 - h - 300)
        for a_, b_ in zip(rungs, rungs[1:]):
            for yy in (Y0, Y1):
                R("nsc", a_ + h + 300, yy - 85, b_ - h - 300, yy + 85)
                R("mcon", a_ + h + 300, yy - 85, b_ - h - 300, yy + 85)
        # n-well: outer box minus the holes (painted as bands and strips)
        ox0, oy0, ox1, oy1 = X0 - ISO_NW, Y0 - ISO_NW, X1 + ISO_NW, Y1 + ISO_NW
        hy0, hy1 = yb - ISO_HOLE, yb + yc + ISO_HOLE
        R("nwell", ox0, oy0, ox1, hy0)
        R("nwell", ox0, hy1, ox1, oy1)
        for k, xx in enumerate(rungs):
            a_ = ox0 if k == 0 else xx - ISO_RING + ISO_HOLE
            b_ = ox1 if k == len(rungs) - 1 else xx + ISO_RING - ISO_HOLE
            R("nwell", a_, hy0, b_, hy1)
        R("dnwell", X0 - ISO_DNW, Y0 - ISO_DNW, X1 + ISO_DNW, Y1 + ISO_DNW)
        xb = X0 + BODY_X
        R("via1", xb - 130, Y1 - 130, xb + 130, Y1 + 130)
        R("m2", xb - 165, Y1 - 130, xb + 165, Y1 + 480)
        R("via2", xb - 140, Y1 + 150, xb + 140, Y1 + 430)

    # ---------------------------------------------------------------------------------------
    @staticmethod
    def _ring(R, isl: Island, xl: int, xr: int, y0: int, y1: int) -> None:
        """Closed tap ring: centre lines x = xl, xr, y = y0, y1 (tap TAP wide, licon and mcon
        rows on every side, li and m1 loops)."""
        if isl.kind == "p":
            tap, tapc = "nsd", "nsc"
        else:
            tap, tapc = "psd", "psc"
        h = TAP // 2
        for (a, b, cc, d) in ((xl - h, y0 - h, xr + h, y0 + h), (xl - h, y1 - h, xr + h, y1 + h),
                              (xl - h, y0 - h, xl + h, y1 + h), (xr - h, y0 - h, xr + h, y1 + h)):
            R(tap, a, b, cc, d)
        for (a, b, cc, d) in ((xl - 165, y0 - 165, xr + 165, y0 + 165),
                              (xl - 165, y1 - 165, xr + 165, y1 + 165),
                              (xl - 165, y0 - 165, xl + 165, y1 + 165),
                              (xr - 165, y0 - 165, xr + 165, y1 + 165)):
            R("li", a, b, cc, d)
        for (a, b, cc, d) in ((xl - 145, y0 - 145, xr + 145, y0 + 145),
                              (xl - 145, y1 - 145, xr + 145, y1 + 145),
                              (xl - 145, y0 - 145, xl + 145, y1 + 145),
                              (xr - 145, y0 - 145, xr + 145, y1 + 145)):
            R("m1", a, b, cc, d)
        m = h + 300
        for yy in (y0, y1):
            R(tapc, xl + m, yy - 85, xr - m, yy + 85)
            R("mcon", xl + m, yy - 85, xr - m, yy + 85)
        for xx in (xl, xr):
            R(tapc, xx - 85, y0 + m, xx + 85, y1 - m)
            R("mcon", xx - 85, y0 + m, xx + 85, y1 - m)
        if isl.kind == "p":
            e = h + NW_ENC
            R("nwell", xl - e, y0 - e, xr + e, y1 + e)
        # body stub: via1 on the top side at x = xl, via2 above it
        xb = xl + BODY_X
        R("via1", xb - 130, y1 - 130, xb + 130, y1 + 130)
        R("m2", xb - 165, y1 - 130, xb + 165, y1 + 480)
        R("via2", xb - 140, y1 + 150, xb + 140, y1 + 430)

    @staticmethod
    def _multi(R, u: Multi, isl: Island, xs: int, wslot: int, yb: int, geo: dict) -> None:
        diff, dc = ("ndiff", "ndiffc") if u.kind == "n" else ("pdiff", "pdiffc")
        dx0 = xs + 100
        w = u.wf
        yD, yS, yc = yb + geo["yD"], yb + geo["yS"], yb + geo["yc"]
        yd0 = yb + Y_DIFF
        R(diff, dx0, yd0, dx0 + u.xe, yd0 + w)
        dbar, sbar = u.bars(isl.body)
        k = len(u.gates)
        for i in range(k):
            gx = dx0 + SD + i * u.pitch
            gc = gx + u.l // 2
            R("poly", gx, yb + Y_BAR + 100, gx + u.l, yd0 + w + ENDCAP)
            R("poly", gc - 135, yb + Y_BAR, gc + 135, yb + Y_BAR + BAR)
            R("li", gc - 85, yb + Y_BAR + 10, gc + 85, yb + Y_BAR + BAR - 10)
            R("m1", gc - 145, yb + Y_BAR - 50, gc + 145, yb + Y_BAR + 400)
            R("polycont", gc - 85, yb + Y_BAR + 90, gc + 85, yb + Y_BAR + BAR - 90)
            R("mcon", gc - 85, yb + Y_BAR + 90, gc + 85, yb + Y_BAR + BAR - 90)
            R("via1", gc - 130, yb + Y_BAR + 45, gc + 130, yb + Y_BAR + 305)
            R("m2", gc - 165, yb + Y_BAR + 30, gc + 165, yb + Y_BAR + G_V2 + 330)
            R("via2", gc - 140, yb + Y_BAR + G_V2, gc + 140, yb + Y_BAR + G_V2 + 280)
        for i, net in enumerate(u.stripes):
            if net is None:
                continue
            if i == 0:
                cx = dx0 + SD // 2
            elif i == k:
                cx = dx0 + u.xe - SD // 2
            else:
                cx = dx0 + SD + (i - 1) * u.pitch + u.l + (u.pitch - u.l) // 2
            R(dc, cx - 85, yd0 + 60, cx + 85, yd0 + w - 60)
            R("li", cx - 85, yd0 - 20, cx + 85, yd0 + w + 20)
            R("mcon", cx - 85, yd0 + 80, cx + 85, yd0 + w - 80)
            if net == dbar:
                R("m1", cx - 140, yd0 + 20, cx + 140, yD + BUSH)
                R("via1", cx - 130, yD + 35, cx + 130, yD + 295)
            else:
                R("m1", cx - 140, yd0 + 20, cx + 140, yS + BUSH)
                R("via1", cx - 130, yS + 35, cx + 130, yS + 295)
        if dbar is not None:
            R("m2", xs, yD, xs + wslot, yD + BUSH)
        if sbar is not None and sbar == isl.body:
            R("m2", xs, yS, xs + wslot, yc + 130)
            R("via1", xs + 100, yc - 130, xs + wslot - 100, yc + 130)
        elif sbar is not None:
            R("m2", xs, yS, xs + wslot, yS + BUSH)
        for j, (t, net) in enumerate(u.terms(isl.body)):
            cx = _multi_col(u, xs, j)
            if t == "d":
                R("via2", cx - 140, yD + 25, cx + 140, yD + 305)
            elif t == "s":
                R("via2", cx - 140, yS + 25, cx + 140, yS + 305)

    @staticmethod
    def _fet(R, u: Fet, isl: Island, xs: int, wslot: int, yb: int, geo: dict) -> None:
        diff, dc = ("ndiff", "ndiffc") if u.kind == "n" else ("pdiff", "pdiffc")
        dx0 = xs + g5((wslot - u.xe) / 2)
        xe = u.xe
        w = u.wf
        yD, yS, yc = yb + geo["yD"], yb + geo["yS"], yb + geo["yc"]
        yd0 = yb + Y_DIFF
        R(diff, dx0, yd0, dx0 + xe, yd0 + w)
        for k in range(u.nf):
            xg = dx0 + u.gate_x(k)
            R("poly", xg, yb + Y_BAR, xg + u.l, yd0 + w + ENDCAP)
        R("poly", dx0, yb + Y_BAR, dx0 + xe, yb + Y_BAR + BAR)
        R("li", dx0, yb + Y_BAR + 10, dx0 + xe, yb + Y_BAR + BAR - 10)
        R("m1", xs, yb + Y_BAR + 30, xs + wslot, yb + Y_BAR + BAR - 30)
        R("polycont", dx0 + 100, yb + Y_BAR + 90, dx0 + xe - 100, yb + Y_BAR + BAR - 90)
        R("mcon", dx0 + 100, yb + Y_BAR + 90, dx0 + xe - 100, yb + Y_BAR + BAR - 90)
        s_body = u.s == isl.body
        for sx, drain in u.stripes():
            cx = dx0 + sx
            R(dc, cx - 85, yd0 + 60, cx + 85, yd0 + w - 60)
            R("li", cx - 85, yd0 - 20, cx + 85, yd0 + w + 20)
            R("mcon", cx - 85, yd0 + 80, cx + 85, yd0 + w - 80)
            if drain:
                R("m1", cx - 140, yd0 + 20, cx + 140, yD + BUSH)
                R("via1", cx - 130, yD + 35, cx + 130, yD + 295)
            else:
                R("m1", cx - 140, yd0 + 20, cx + 140, yS + BUSH)
                R("via1", cx - 130, yS + 35, cx + 130, yS + 295)
        cols = fet_cols(u, isl.body, xs, wslot)
        if u.spread:
            # the bar over the via1s of the D stripes (±165) and the d column's via2, which
            # needs 85 nm of m2 beyond it on one axis (via2.5): ±230 across the bar
            xd = [(dx0 + sx, 165) for sx, drain in u.stripes() if drain]
            xd += [(c, 230) for c, (t, _) in zip(cols, u.terms(isl.body)) if t == "d"]
            R("m2", max(xs, min(x - e for x, e in xd)), yD,
              min(xs + wslot, max(x + e for x, e in xd)), yD + BUSH)
        else:
            R("m2", xs, yD, xs + wslot, yD + BUSH)
        if s_body:  # the S bar up to the ring (m2, via1 row on the ring's top side): the m1
            # ring stays a closed loop apart from the stripes
            R("m2", xs, yS, xs + wslot, yc + 130)
            R("via1", xs + 100, yc - 130, xs + wslot - 100, yc + 130)
        else:
            R("m2", xs, yS, xs + wslot, yS + BUSH)
        # terminal vias: gate (via1 on the strap + m2 pad + via2), d/s (via2 on the bar)
        for k, (t, net) in enumerate(u.terms(isl.body)):
            cx = cols[k]
            if t == "g":
                R("via1", cx - 130, yb + Y_BAR + 45, cx + 130, yb + Y_BAR + BAR - 45)
                R("m2", cx - 165, yb + Y_BAR + 30, cx + 165, yb + Y_BAR + G_V2 + 330)
                R("via2", cx - 140, yb + Y_BAR + G_V2, cx + 140, yb + Y_BAR + G_V2 + 280)
            elif t == "d":
                R("via2", cx - 140, yD + 25, cx + 140, yD + 305)
            else:
                R("via2", cx - 140, yS + 25, cx + 140, yS + 305)

    @staticmethod
    def _res(R, u: Res, xs: int, yb: int) -> None:
        n = len(u.segs)
        for k, l in enumerate(u.segs):
            body = l - R_DL
            x = xs + k * (RW + R_SP)
            h0 = yb + R_Y0
            h1 = h0 + RHEAD + body
            R("ppolyres", x, h0 + RHEAD, x + RW, h1)
            for hy in (h0, h1):
                R("xpolycontact", x, hy, x + RW, hy + RHEAD)
                R("viali", x + 80, hy + 85, x + RW - 80, hy + RHEAD - 85)
                R("m1", x + 50, hy + 25, x + RW - 50, hy + RHEAD - 25)
            if k + 1 < n:  # link to the next segment: top heads after even k, bottom after odd
                hy = h1 if k % 2 == 0 else h0
                R("m1", x + RW - 50, hy + 25, x + RW + R_SP + 50, hy + RHEAD - 25)
        # terminal vias (columns as in build): a at segment 0's bottom head
        cxa = xs + STUB // 2 + 40
        _via_head(R, cxa, yb + R_Y0)
        xb0 = xs + (n - 1) * (RW + R_SP)
        cxb = xb0 + RW - STUB // 2 - 40
        if n % 2 == 1:
            hb = yb + R_Y0 + RHEAD + max(u.segs) - R_DL
            # the free head of the last segment is its top head: same y for every segment
            # only if all segments are equally long; the last one's own top
            hb = yb + R_Y0 + RHEAD + u.segs[-1] - R_DL
        else:
            hb = yb + R_Y0
        _via_head(R, cxb, hb)


    @staticmethod
    def _cap(R, u: Cap, xs: int, yb: int) -> None:
        g = u.geo(xs)
        x0, y0, P, cb, ct = g["x0"], yb + g["y0"], yb + g["P"], g["cb"], g["ct"]
        w, l = u.w, u.l
        Q = yb + g["Q"]
        R("m4", x0 - 400, y0 - 400, x0 + w + 400, P)
        R("m4", cb - 165, P - 100, cb + 165, P + 800)              # bottom-plate tab
        R("via3", cb - 160, P + 350, cb + 160, P + 670)
        R("mimcap2", x0, y0, x0 + w, y0 + l)
        R("mimcap2contact", x0 + 200, y0 + 200, x0 + w - 200, y0 + l - 200)
        R("m5", x0 + 80, y0 + 80, x0 + w - 80, y0 + l - 80)
        R("m5", ct - 800, y0 + l - 900, ct + 800, Q + 1400)         # top-plate tab
        R("m4", ct - 600, Q, ct + 600, Q + 1800)                    # m4 island under it
        R("via4", ct - 590, Q + 10, ct + 590, Q + 1190)
        R("via3", ct - 160, Q + 1350, ct + 160, Q + 1670)

    @staticmethod
    def _stack(R, u: ResStack, xs: int, yb: int) -> None:
        g = u.geo(xs)
        xh = g["xh"]
        P = RW + R_SP
        heads = []
        for j, (dn, l, a, b) in enumerate(u.items):
            body = l - R_DL
            y = yb + R_Y0 + j * P
            x1 = xh + RHEAD + body
            R("ppolyres", xh + RHEAD, y, x1, y + RW)
            for hx in (xh, x1):
                R("xpolycontact", hx, y, hx + RHEAD, y + RW)
                R("viali", hx + 85, y + 80, hx + RHEAD - 85, y + RW - 80)
                R("m1", hx + 25, y + 50, hx + RHEAD - 25, y + RW - 50)
            heads.append((xh, x1, y))
        for r in g["runs"]:
            side, j0, j1, net = r
            for j in range(j0, j1):   # links inside the run
                (la, ra, ya), (lb, rb, yb2) = heads[j], heads[j + 1]
                if side == "L":
                    R("m1", la + 25, ya + RW - 50, la + RHEAD - 25, yb2 + 50)
                    continue
                lo, hi = min(ra, rb), max(ra, rb)
                if hi - lo <= RHEAD - 450:       # overlapping heads: straight link
                    R("m1", hi + 25, ya + RW - 50, lo + RHEAD - 25, yb2 + 50)
                else:                            # L: up from the shorter head, across the
                    ys_ = ya if ra == hi else yb2  # longer one's band to its head
                    R("m1", lo + 25, ya + RW // 2 - 200, lo + 425, yb2 + RW // 2 + 200)
                    R("m1", lo + 25, ys_ + RW // 2 - 200, hi + 100, ys_ + RW // 2 + 200)
            c = g["cols"][r]
            hl, hr, y = heads[j0]
            if side == "L":
                R("m1", c - 145, y + 50, hl + 100, y + RW - 50)
            else:
                R("m1", hr + RHEAD - 100, y + 50, c + 145, y + RW - 50)
            _via_headh(R, c, y)

    @staticmethod
    def _resh(R, u: Res, xs: int, yb: int) -> None:
        """Horizontal segments stacked upwards, linked alternately at the right and left."""
        n = len(u.segs)
        for k, l in enumerate(u.segs):
            body = l - R_DL
            y = yb + R_Y0 + k * (RW + R_SP)
            x1 = xs + RHEAD + body
            R("ppolyres", xs + RHEAD, y, x1, y + RW)
            for hx in (xs, x1):
                R("xpolycontact", hx, y, hx + RHEAD, y + RW)
                R("viali", hx + 85, y + 80, hx + RHEAD - 85, y + RW - 80)
                R("m1", hx + 25, y + 50, hx + RHEAD - 25, y + RW - 50)
            if k + 1 < n:
                hx = x1 if k % 2 == 0 else xs
                nx1 = xs + RHEAD + u.segs[k + 1] - R_DL
                hx2 = nx1 if k % 2 == 0 else xs
                a0, a1 = max(hx, hx2) + 25, min(hx, hx2) + RHEAD - 25
                R("m1", a0, y + RW - 50, a1, y + RW + R_SP + 50)
        _via_headh(R, xs + 205, yb + R_Y0)
        hy = yb + R_Y0 + (n - 1) * (RW + R_SP)
        xb = (xs + 205 + COL) if n % 2 == 0 else (xs + 2 * RHEAD + u.segs[-1] - R_DL - 205)
        _via_headh(R, xb, hy)


def _multi_col(u: Multi, xs: int, j: int) -> int:
    """Column of a Multi's j-th terminal: gates under their own gate, then the bar nets."""
    k = len(u.gates)
    g0 = xs + 100 + SD + u.l // 2
    if j < k:
        return g0 + j * u.pitch
    return g0 + (k - 1) * u.pitch + (j - k + 1) * COL


def _via_headh(R, cx: int, hy: int) -> None:
    R("via1", cx - 130, hy + 300, cx + 130, hy + 560)
    R("m2", cx - 165, hy + 270, cx + 165, hy + 1150)
    R("via2", cx - 140, hy + 820, cx + 140, hy + 1100)


def _via_head(R, cx: int, hy: int) -> None:
    R("via1", cx - 130, hy + 100, cx + 130, hy + 360)
    R("m2", cx - 165, hy + 70, cx + 165, hy + 825)
    R("via2", cx - 140, hy + 500, cx + 140, hy + 780)
