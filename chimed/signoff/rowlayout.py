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
Deep-n-well isolated p-wells for nfets whose body is not vss: ``Island(kind="n", body=net,
iso=True)``: the island's p-tap ring inside an n-well ring (tied to ``iso_nwell`` net) on a
deep n-well.

``Plan.build()`` returns a ``Placed`` (the magic.Layout plus per-device drawn W/L, for the
cell's coverage check against its schematic: ``check_coverage``).
"""
from __future__ import annotations

import math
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
Y_BAR = 650         # gate poly bar bottom (ring centre at 0; tap edge at 250)
BAR = 350
Y_DIFF = 1250       # diffusion bottom
ENDCAP = 130
POLY_SP = 210       # gate to gate in a series chain (no contact between)
BUSH = 620          # D and S m2 bar height (via1 row in the lower half, via2 in the upper)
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
# deep n-well isolation
DNW_ENC = 400       # n-well beyond the deep n-well edge (outside)
DNW_IN = 1030       # deep n-well beyond the isolated p-well (n-well hole)
NWR = 1200          # n-well ring width around an isolated p-well (over the deep n-well)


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


@dataclass
class Res:
    dev: str
    a: str              # first segment's bottom head
    b: str              # last segment's free head
    segs: list[int]     # extracted l of each series segment (nm); drawn body = l - R_DL
    orient: str = "v"   # v: segments vertical side by side; h: horizontal, stacked (one unit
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
    dd, gg, ss, _b = d.nets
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


def res_unit(d: SDev, n_seg: int = 1, a: str | None = None, b: str | None = None,
             orient: str = "v") -> Res:
    """Schematic resistor ``d`` (l in µm) as ``n_seg`` equal series segments.  Every extra
    segment adds two heads (≈ 195 Ω each in the kit model) that the schematic device does not
    have: keep n_seg small for a precise resistor (``head_error``)."""
    l = d.params["l"] * 1000
    segs = [g5(l / n_seg)] * n_seg
    segs[-1] = g5(l - sum(segs[:-1]))
    return Res(d.name, a or d.nets[0], b or d.nets[1], segs, orient)


R_HEAD_OHM = 194.82     # Magic gencell's head resistance of res_high_po_1p41 ("term")
R_SHEET = 319.8         # Magic's sheet resistance (Ω/sq) of xhrpoly


def head_error(u: Res) -> float:
    """Relative resistance the extra heads of a split resistor add (Magic's sheet and head
    values): 2 (n - 1) R_head / (R_sheet l / w + 2 R_head)."""
    n = len(u.segs)
    r = R_SHEET * sum(u.segs) / RW + 2 * R_HEAD_OHM
    return 2 * (n - 1) * R_HEAD_OHM / r


@dataclass
class Island:
    kind: str                  # n | p | r
    body: str
    units: list
    iso: bool = False          # n island in an isolated p-well (deep n-well)
    iso_nwell: str = "vdd"     # net of the n-well ring around an isolated p-well
    name: str = ""


@dataclass
class Term:
    net: str
    x: int            # column centre
    y: int            # via2 bottom (row-relative): the stub starts here
    row: int


@dataclass
class Placed:
    layout: Layout
    meta: dict
    drawn: dict[str, dict]      # device -> {"w": total µm, "l": µm, "segs": [...]}
    area_um2: float
    bbox_um: tuple[float, float, float, float]


class Plan:
    """Rows of islands; ``build`` draws and routes them into one flat cell ``top``."""

    def __init__(self, top: str, pins: list[str] | tuple[str, ...]):
        self.top = top
        self.pins = list(pins)
        self.rows: list[list[Island]] = []
        self.extra_pin_side: dict[str, str] = {}

    def row(self, *islands: Island) -> None:
        self.rows.append(list(islands))

    # ---------------------------------------------------------------------------------------
    def build(self) -> Placed:
        lay = Layout(self.top)
        c = lay.cell(self.top)
        R = c.rect
        drawn: dict[str, dict] = {}
        rows_geo = []
        # ---- x placement and columns per row (row-relative y) ----
        for ri, islands in enumerate(self.rows):
            x = 0
            geo = {"islands": [], "terms": [], "h": 0, "kinds": set(), "draw": []}
            wmax = max((u.wf for isl in islands if isl.kind in "np" for u in isl.units),
                       default=420)
            ytop_d = Y_DIFF + wmax + 200          # D bar bottom
            ys = ytop_d + BUSH + 140              # S bar bottom
            yc_fet = ys + BUSH + RING_TOP_GAP     # ring top centre line
            rmax = max((max(u.segs) - R_DL for isl in islands if isl.kind == "r"
                        for u in isl.units if u.orient == "v"), default=0)
            yc_res = R_Y0 + 2 * RHEAD + rmax + 730 if rmax else 0
            for isl in islands:
                for u in isl.units:
                    if isinstance(u, Res) and u.orient == "h":
                        yc_res = max(yc_res, R_Y0 + len(u.segs) * (RW + R_SP) - R_SP + 730)
            has_fet = any(isl.kind in "np" for isl in islands)
            yc = max(yc_fet if has_fet else 0, yc_res)
            geo["yc"] = yc
            geo["yD"], geo["yS"] = ytop_d, ys
            for isl in islands:
                iso_pad = (DNW_IN + NWR + DNW_ENC) if isl.iso else 0
                x += iso_pad
                xl = x          # ring left centre line
                xs = xl + EDGE
                slots = []
                for u in isl.units:
                    if isinstance(u, Fet):
                        nt = len(u.terms(isl.body))
                        wslot = max(u.xe + 200, nt * COL)
                        slots.append((u, xs, wslot))
                        xs += wslot + SLOT_GAP
                    elif u.orient == "h":
                        if len(isl.units) != 1:
                            raise ValueError("a horizontal resistor island holds one unit")
                        wslot = 2 * RHEAD + max(u.segs) - R_DL
                        slots.append((u, xs, wslot))
                        xs += wslot + SLOT_GAP + R_SP
                    else:
                        n = len(u.segs)
                        wslot = n * (RW + R_SP) - R_SP
                        slots.append((u, xs, wslot))
                        xs += wslot + SLOT_GAP + (R_SP if isl.kind == "r" else 0)
                xr = xs - SLOT_GAP + EDGE
                geo["islands"].append((isl, xl, xr, slots))
                x = xr + (TAP + 2 * NW_ENC + NW_SP if isl.kind == "p" or isl.iso else 1200)
                x += iso_pad
                geo["kinds"].add("p" if (isl.kind == "p" or isl.iso) else isl.kind)
            geo["w"] = x
            rows_geo.append(geo)
        # ---- terminals (row-relative) ----
        for ri, geo in enumerate(rows_geo):
            terms = geo["terms"]
            yc, yD, yS = geo["yc"], geo["yD"], geo["yS"]
            for isl, xl, xr, slots in geo["islands"]:
                terms.append(("body", isl.body, xl + BODY_X, yc + 150, isl, None))
                for u, xs, wslot in slots:
                    if isinstance(u, Fet):
                        tl = u.terms(isl.body)
                        for k, (t, net) in enumerate(tl):
                            cx = xs + STUB // 2 + k * COL
                            y = {"g": 1100, "d": yD + 320, "s": yS + 320}[t]
                            terms.append((t, net, cx, y, isl, u))
                    elif u.orient == "h":
                        n = len(u.segs)
                        terms.append(("ra", u.a, xs + 205, R_Y0 + 820, isl, u))
                        hy = R_Y0 + (n - 1) * (RW + R_SP)
                        xb = (xs + 205 + COL) if n % 2 == 0 else \
                            (xs + 2 * RHEAD + u.segs[-1] - R_DL - 205)
                        terms.append(("rb", u.b, xb, hy + 820, isl, u))
                    else:
                        n = len(u.segs)
                        # a: bottom head of segment 0; b: free head of the last segment
                        cxa = xs + STUB // 2 + 40
                        xb0 = xs + (n - 1) * (RW + R_SP)
                        cxb = xb0 + RW - STUB // 2 - 40
                        if n == 1:
                            cxb = xs + RW - STUB // 2 - 40
                        b_top = (n % 2 == 1)
                        terms.append(("ra", u.a, cxa, R_Y0 + 500, isl, u))
                        yb = (R_Y0 + RHEAD + u.segs[-1] - R_DL + 500) if b_top \
                            else R_Y0 + 500
                        terms.append(("rb", u.b, cxb, yb, isl, u))
            xs_ = sorted(t[2] for t in terms)
            for a, b in zip(xs_, xs_[1:]):
                if b - a < COL:
                    raise ValueError(f"row {ri}: stub columns {a} and {b} closer than {COL}")
        # ---- nets: which channels, trunks ----
        ch_nets: list[dict[str, list[int]]] = []
        for geo in rows_geo:
            d: dict[str, list[int]] = {}
            for t in geo["terms"]:
                d.setdefault(t[1], []).append(t[2])
            ch_nets.append(d)
        count: dict[str, int] = {}
        for d in ch_nets:
            for n in d:
                count[n] = count.get(n, 0) + 1
        for p in self.pins:
            if p not in count:
                raise ValueError(f"pin {p} has no device terminal")
        trunk_nets = sorted((n for n in count if count[n] > 1 or n in self.pins),
                            key=lambda n: (n not in self.pins, self.pins.index(n)
                                           if n in self.pins else 0, n))
        xt0 = max(g["w"] for g in rows_geo) + 1000
        trunk_x = {n: xt0 + STUB // 2 + k * COL for k, n in enumerate(trunk_nets)}
        # ---- tracks: left-edge per channel ----
        ch_tracks = []
        for d in ch_nets:
            iv = []
            for n, xs in d.items():
                a, b = min(xs), max(xs)
                if n in trunk_x:
                    b = max(b, trunk_x[n])
                iv.append((a - 185, b + 185, n))
            iv.sort()
            ends: list[int] = []
            assign = {}
            for a, b, n in iv:
                for k, e in enumerate(ends):
                    if a >= e + 140:
                        ends[k] = b
                        assign[n] = (k, a, b)
                        break
                else:
                    ends.append(b)
                    assign[n] = (len(ends) - 1, a, b)
            ch_tracks.append((assign, len(ends)))
        # ---- y placement ----
        # per row: how far n-well / deep n-well reach below the ring's bottom centre line and
        # above its top one (0: none)
        for geo in rows_geo:
            iso = any(isl.iso for isl, *_ in geo["islands"])
            nw = "p" in geo["kinds"]
            e_nw = (TAP // 2 + DNW_IN + DNW_ENC) if iso else (TAP // 2 + NW_ENC if nw else None)
            geo["e_nw"] = e_nw
            geo["e_dnw"] = (TAP // 2 + DNW_IN) if iso else None
        ybase = []
        prev = None
        for ri, geo in enumerate(rows_geo):
            if prev is None:
                y = 0
            else:
                pg, ptop, pch_top = prev
                y = max(pch_top + 300, ptop + CH_START + 600)
                for a, b, sp in ((pg["e_nw"], geo["e_nw"], NW_SP),
                                 (pg["e_dnw"], geo["e_dnw"], 6300),
                                 (pg["e_nw"], geo["e_dnw"], 4500),
                                 (pg["e_dnw"], geo["e_nw"], 4500)):
                    if a is not None and b is not None:
                        y = max(y, ptop + a + sp + b)
            y = g5(y)
            ybase.append(y)
            top = y + geo["yc"]
            ntr = ch_tracks[ri][1]
            geo["ch0"] = top + CH_START
            prev = (geo, top, geo["ch0"] + ntr * TRK_P)
        y_top = max(prev[2] + 1500, prev[1] + (prev[0]["e_nw"] or 0) + 1500)
        # ---- draw rows ----
        for ri, geo in enumerate(rows_geo):
            yb = ybase[ri]
            for isl, xl, xr, slots in geo["islands"]:
                self._ring(R, isl, xl, xr, yb, yb + geo["yc"])
                for u, xs, wslot in slots:
                    if isinstance(u, Fet):
                        self._fet(R, u, isl, xs, wslot, yb, geo)
                        for dn in (u.series or [u.dev]):
                            e = drawn.setdefault(dn, {"w": 0.0, "l": set(), "kind": u.kind})
                            e["w"] += u.wf * (1 if u.series else u.nf) / 1000
                            e["l"].add(u.l / 1000)
                    elif u.orient == "h":
                        self._resh(R, u, xs, yb)
                        e = drawn.setdefault(u.dev, {"segs": [], "kind": "r", "par": 0})
                        e["segs"].append([s / 1000 for s in u.segs])
                    else:
                        self._res(R, u, xs, yb)
                        e = drawn.setdefault(u.dev, {"segs": [], "kind": "r", "par": 0})
                        e["segs"].append([s / 1000 for s in u.segs])
        # ---- stubs, tracks, trunks ----
        track_y: dict[tuple[int, str], int] = {}
        for ri, geo in enumerate(rows_geo):
            assign, _ = ch_tracks[ri]
            for n, (k, a, b) in assign.items():
                ty = geo["ch0"] + k * TRK_P
                track_y[(ri, n)] = ty
                R("m2", a, ty, b, ty + TRK)
            for t, net, cx, y, isl, u in geo["terms"]:
                ty = track_y[(ri, net)]
                y0 = ybase[ri] + y
                R("m3", cx - STUB // 2, y0 - 25, cx + STUB // 2, ty + TRK + 40)
                R("via2", cx - 140, ty + 10, cx + 140, ty + 290)
        for n, x in trunk_x.items():
            ys_ = [ty for (ri, nn), ty in track_y.items() if nn == n]
            y0 = min(ys_) - 40
            y1 = y_top if n in self.pins else max(ys_) + TRK + 40
            R("m3", x - STUB // 2, y0, x + STUB // 2, y1)
            for ty in ys_:
                R("via2", x - 140, ty + 10, x + 140, ty + 290)
        for n in self.pins:
            x = trunk_x[n]
            c.port(n, "m3", x - STUB // 2, y_top - 1000, x + STUB // 2, y_top)
        x0, y0, x1, y1 = lay.bbox()
        meta = {"rows": len(self.rows), "trunks": len(trunk_nets),
                "tracks": [t[1] for t in ch_tracks],
                "row_width_um": [g["w"] / 1000 for g in rows_geo]}
        for e in drawn.values():
            if "l" in e:
                e["l"] = sorted(e["l"])
        return Placed(lay, meta, drawn, (x1 - x0) * (y1 - y0) / 1e6,
                      (x0 / 1e3, y0 / 1e3, x1 / 1e3, y1 / 1e3))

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
        if isl.iso:
            # n-well ring (over the deep n-well edge) around the isolated p-well
            a0, b0, a1, b1 = xl - h - DNW_IN, y0 - h - DNW_IN, xr + h + DNW_IN, y1 + h + DNW_IN
            R("dnwell", a0, b0, a1, b1)
            o = DNW_ENC
            i = NWR - DNW_ENC
            for (a, b, cc, d) in ((a0 - o, b0 - o, a1 + o, b0 + i), (a0 - o, b1 - i, a1 + o, b1 + o),
                                  (a0 - o, b0 - o, a0 + i, b1 + o), (a1 - i, b0 - o, a1 + o, b1 + o)):
                R("nwell", a, b, cc, d)
        # body stub: via1 on the top side at x = xl, via2 above it
        xb = xl + BODY_X
        R("via1", xb - 130, y1 - 130, xb + 130, y1 + 130)
        R("m2", xb - 165, y1 - 130, xb + 165, y1 + 480)
        R("via2", xb - 140, y1 + 150, xb + 140, y1 + 430)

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
                R("via1", cx - 130, yD + 20, cx + 130, yD + 280)
            else:
                R("m1", cx - 140, yd0 + 20, cx + 140, yS + BUSH)
                R("via1", cx - 130, yS + 20, cx + 130, yS + 280)
        R("m2", xs, yD, xs + wslot, yD + BUSH)
        if s_body:  # the S bar up to the ring (m2, via1 row on the ring's top side): the m1
            # ring stays a closed loop apart from the stripes
            R("m2", xs, yS, xs + wslot, yc + 130)
            R("via1", xs + 100, yc - 130, xs + wslot - 100, yc + 130)
        else:
            R("m2", xs, yS, xs + wslot, yS + BUSH)
        # terminal vias: gate (via1 on the strap + m2 pad + via2), d/s (via2 on the bar)
        for k, (t, net) in enumerate(u.terms(isl.body)):
            cx = xs + STUB // 2 + k * COL
            if t == "g":
                R("via1", cx - 130, yb + Y_BAR + 45, cx + 130, yb + Y_BAR + BAR - 45)
                R("m2", cx - 165, yb + Y_BAR + 30, cx + 165, yb + 1430)
                R("via2", cx - 140, yb + 1100, cx + 140, yb + 1380)
            elif t == "d":
                R("via2", cx - 140, yD + 320, cx + 140, yD + 600)
            else:
                R("via2", cx - 140, yS + 320, cx + 140, yS + 600)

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


def _via_headh(R, cx: int, hy: int) -> None:
    R("via1", cx - 130, hy + 300, cx + 130, hy + 560)
    R("m2", cx - 165, hy + 270, cx + 165, hy + 1150)
    R("via2", cx - 140, hy + 820, cx + 140, hy + 1100)


def _via_head(R, cx: int, hy: int) -> None:
    R("via1", cx - 130, hy + 100, cx + 130, hy + 360)
    R("m2", cx - 165, hy + 70, cx + 165, hy + 825)
    R("via2", cx - 140, hy + 500, cx + 140, hy + 780)
