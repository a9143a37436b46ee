"""Python layout checks on the GDS: guard-ring closure and current density of the output path.

Part 1 — the kit's current-density limits (tech LEF) and the design current of the output path.

``limits()`` parses the sky130_fd_sc_hd tech LEF: per routing layer the DC average current
density (mA/µm of width, Iavg_max at Tj = 90 °C) and sheet resistance, per cut layer the DC
average current per via (mA).  Nothing is hard-coded: the numbers are read from the file.
li1 and licon carry no current rule in that file (stated limit of the check).
"""
from __future__ import annotations

import functools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

from ..paths import PDK

TLEF = PDK / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"

# GDS layer names used by the checks <-> LEF layer names
LEF_NAME = {"met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4", "met5": "met5",
            "mcon": "mcon", "via1": "via", "via2": "via2", "via3": "via3", "via4": "via4"}


@dataclass(frozen=True)
class LayerLimit:
    name: str          # LEF layer name
    kind: str          # ROUTING | CUT
    j_dc: float        # mA/µm (routing) or mA per via (cut), DC average at the LEF's Tj
    rsq: float | None  # Ω/sq (routing)
    temp_c: float      # junction temperature the LEF quotes
    text: str          # the LEF line it came from


@functools.lru_cache(maxsize=4)
def limits(tlef: str | Path = TLEF) -> dict[str, LayerLimit]:
    text = Path(tlef).read_text()
    out: dict[str, LayerLimit] = {}
    for m in re.finditer(r"^LAYER\s+(\S+)\s*\n(.*?)^END\s+\1", text, re.M | re.S):
        name, body = m.group(1), m.group(2)
        t = re.search(r"^\s*TYPE\s+(\S+)\s*;", body, re.M)
        dc = re.search(r"^\s*DCCURRENTDENSITY\s+AVERAGE\s+([0-9.eE+-]+)\s*;(.*)$", body, re.M)
        if not t or not dc:
            continue
        rs = re.search(r"^\s*RESISTANCE\s+RPERSQ\s+([0-9.eE+-]+)\s*;", body, re.M)
        tj = re.search(r"Tj\s*=\s*([0-9.]+)", dc.group(2))
        out[name] = LayerLimit(name, t.group(1), float(dc.group(1)),
                               float(rs.group(1)) if rs else None,
                               float(tj.group(1)) if tj else math.nan, dc.group(0).strip())
    if not out:
        raise ValueError(f"{tlef}: no DCCURRENTDENSITY found")
    return out


def layer(gds_name: str) -> LayerLimit:
    return limits()[LEF_NAME[gds_name]]


def shares(layers: list[str], widths_um: list[float]) -> list[float]:
    """Share of a strap's current carried by each of its stacked layers (parallel sheets:
    conductance w / R_sq)."""
    g = [w / layer(n).rsq for n, w in zip(layers, widths_um)]
    tot = sum(g)
    return [x / tot if tot > 0 else 0.0 for x in g]


def strap_utilisation(layers: list[str], widths_um: list[float], current_a: float) -> float:
    """max over layers of (current in that layer) / (width × J_dc): ≤ 1 passes."""
    if sum(widths_um) <= 0:
        return math.inf
    u = 0.0
    for n, w, s in zip(layers, widths_um, shares(layers, widths_um)):
        if s == 0:
            continue
        u = max(u, s * current_a * 1e3 / (w * layer(n).j_dc))
    return u


def strap_width_um(layers: list[str], current_a: float, margin: float = 1.0) -> float:
    """Width (same on every stacked layer) at which the strap reaches utilisation 1/margin."""
    rs = [layer(n).rsq for n in layers]
    g = [1 / r for r in rs]
    tot = sum(g)
    return max(margin * current_a * 1e3 * (gi / tot) / layer(n).j_dc for n, gi in zip(layers, g))


@dataclass(frozen=True)
class PeakCurrent:
    value: float        # A, the design current of the output path
    p10_sine: float     # A, sqrt(2 P/R_L) at the larger of the row limit and the hand P10
    clip: float         # A, V_DD,max / R_L (full clipping, zero switch resistance)
    p_used_w: float
    note: str


def peak_current(spec, p10_hand_w: float | None = None) -> PeakCurrent:
    """Peak load current the output path must carry.

    sqrt(2·P/R_L) with P the larger of the output-power row's limit and the hand analysis's
    P10 %, and V_DD,max/R_L (the output clipped at the highest supply, switches ideal): the
    larger of the two (the overdrive row drives the output into clipping)."""
    p_row = spec.rows["output_power"].limit * 1e-3 if "output_power" in spec.rows else 0.0
    p = max(p_row, p10_hand_w or 0.0)
    i_sine = math.sqrt(2 * p / spec.load_ohm)
    i_clip = spec.supply_max / spec.load_ohm
    return PeakCurrent(max(i_sine, i_clip), i_sine, i_clip, p,
                       f"max(sqrt(2·{p * 1e3:.4g} mW/{spec.load_ohm:g} Ω) = {i_sine:.4g} A, "
                       f"V_DD,max/R_L = {spec.supply_max:g}/{spec.load_ohm:g} = {i_clip:.4g} A)")


# ---------------------------------------------------------------------------------------------
# Part 2 — checks on the GDS (klayout Python module)

# sky130 GDS layers (layer, datatype)
GDS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
       "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
       "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
       "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "nsdm": (93, 44),
       "psdm": (94, 20), "polyres": (66, 13), "capm": (89, 44), "cap2m": (97, 44)}


class _Gds:
    """Flattened, merged layers of one cell of a GDS file (cached per layer)."""

    def __init__(self, gds: Path | str, top: str):
        import klayout.db as db
        self.db = db
        self.ly = db.Layout()
        self.ly.read(str(gds))
        cell = self.ly.cell(top)
        if cell is None:
            raise ValueError(f"{gds}: no cell {top}")
        self.cell = cell
        self.dbu = self.ly.dbu
        self._cache: dict[str, object] = {}

    def region(self, name: str, merged: bool = True):
        key = name + ("" if merged else "/raw")
        if key not in self._cache:
            db = self.db
            li = self.ly.find_layer(*GDS[name])
            r = db.Region() if li is None else db.Region(self.cell.begin_shapes_rec(li))
            self._cache[key] = r.merged() if merged else r
        return self._cache[key]

    def um(self, v: float) -> int:
        return int(round(v / self.dbu))


def _holes(db, region):
    """The holes of a region's polygons, as a region of filled polygons."""
    out = db.Region()
    for poly in region.each():
        for h in range(poly.holes()):
            out.insert(db.Polygon(list(poly.each_point_hole(h))))
    return out


class KindCount(NamedTuple):
    """Ring-check count of one device kind: shapes found, and of them inside a closed ring."""
    n_devices: int
    n_enclosed: int


@dataclass
class RingResult:
    n_devices: int          # device shapes found: FET diffusions (rows), resistor bodies, MIMs
    n_enclosed: int         # of them inside a closed ring (tap, contacts, li, mcon, m1)
    failures: list[str]
    gap_max_um: float
    by_kind: dict[str, KindCount] = field(default_factory=dict)   # kind -> counts (RING_KINDS)

    @property
    def passed(self) -> bool:
        return self.n_devices > 0 and self.n_enclosed == self.n_devices and not self.failures


# kind -> (what its shape is, the ring's tap implant): every device shape the ring check counts
RING_KINDS = {"nfet": ("diffusion", "psdm"), "pfet": ("diffusion", "nsdm"),
              "resistor": ("body", "psdm"), "mim cap": ("plate", "psdm")}
MAX_MESSAGES = 20
# Contact rows: Magic draws licon every 0.34 µm and mcon every 0.36 µm along a ring (0.17 / 0.19 µm
# between cuts); one missing cut leaves 0.51 / 0.55 µm.  GAP_MAX_UM sits between the two, so a
# single missing contact fails.  Ring corners: CORNER_UM around each vertex needs no contact.
GAP_MAX_UM = 0.45
CORNER_UM = 0.6


def guard_rings(gds: Path | str, top: str, gap_max_um: float = GAP_MAX_UM) -> RingResult:
    """Every device shape must lie inside a closed loop of tap that carries closed rows of
    licon and mcon (no gap longer than ``gap_max_um`` between contacts) and closed li and m1
    loops:

    * nfet: each n+ diffusion (diff & nsdm), in a p-tap ring (tap & psdm);
    * pfet: each p+ diffusion (diff & psdm), in an n-tap ring (tap & nsdm) inside the n-well;
    * resistor: each poly-resistor body (the resistor-id layer poly.res 66/13 Magic writes
      under every res_*_po body), in a p-tap ring;
    * mim cap: each MIM capacitor (capm 89/44 and cap2m 97/44), in a p-tap ring.

    A contact row counts as closed when its cuts (licon on the ring's tap; mcon on the ring's
    tap and li), grown by gap_max/2, merge into a loop; a shape is inside a loop when it lies in
    one of the loop's holes.  ``by_kind``: per kind the shapes found and enclosed."""
    g = _Gds(gds, top)
    db = g.db
    diff, tap = g.region("diff"), g.region("tap")
    nsdm, psdm, nwell = g.region("nsdm"), g.region("psdm"), g.region("nwell")
    failures: list[str] = []
    grow = g.um(gap_max_um / 2)
    li_r, m1_r = g.region("li"), g.region("met1")
    shared = {"li": _holes(db, li_r), "m1": _holes(db, m1_r)}
    rings: dict[str, dict] = {}        # tap implant -> required loops (holes), computed once

    def required(tap_imp: str) -> dict:
        if tap_imp not in rings:
            ring_tap = (tap & g.region(tap_imp)).merged()
            # a ring's corners carry no contact (Magic's guard-ring drawing leaves the corner
            # square of each side's row empty): a square of CORNER_UM around every vertex of the
            # ring counts as closed, so that gap_max can be set just above the regular cut gap
            # and a single missing cut on a side opens the row
            h = g.um(CORNER_UM)
            corners = db.Region()
            for poly in ring_tap.each():
                pts = list(poly.each_point_hull())
                for k in range(poly.holes()):
                    pts += list(poly.each_point_hole(k))
                for pt in pts:
                    corners.insert(db.Box(pt.x - h, pt.y - h, pt.x + h, pt.y + h))
            corners = corners & ring_tap
            licon_c = ((g.region("licon", merged=False) & ring_tap).sized(grow)
                       + corners).merged()
            mcon_c = ((g.region("mcon", merged=False) & ring_tap & li_r).sized(grow)
                      + (corners & li_r)).merged()
            rings[tap_imp] = {"tap": _holes(db, ring_tap), "licon row": _holes(db, licon_c),
                              "li": shared["li"], "mcon row": _holes(db, mcon_c),
                              "m1": shared["m1"], "_tap": ring_tap}
        return rings[tap_imp]

    shapes = {"nfet": lambda: (diff & nsdm).merged(), "pfet": lambda: (diff & psdm).merged(),
              "resistor": lambda: g.region("polyres").dup(),
              "mim cap": lambda: g.region("capm") + g.region("cap2m")}
    by_kind: dict[str, KindCount] = {}
    n_msg = 0
    for kind, (what, tap_imp) in RING_KINDS.items():
        devs = shapes[kind]()
        devs.merged_semantics = False       # each layer merged already: keep its shapes as they
        #                                     are (a capm under a cap2m stays two devices)
        if devs.is_empty():
            by_kind[kind] = KindCount(0, 0)
            continue
        req = required(tap_imp)
        if kind == "pfet":
            outside = req["_tap"] - nwell
            if not outside.is_empty():
                failures.append(f"{kind}: n-tap outside the n-well ({outside.count()} pieces)")
        # one selection per loop for all shapes at once: the shapes not inside any hole
        bad: dict[object, list[str]] = {}
        for k, holes in req.items():
            if k.startswith("_"):
                continue
            for poly in devs.not_inside(holes).each():
                bad.setdefault(poly, []).append(k)
        n = n_open = 0
        for poly in devs.each():
            n += 1
            layers = bad.get(poly)
            if not layers:
                continue
            n_open += 1
            if n_msg < MAX_MESSAGES:
                n_msg += 1
                b = poly.bbox()
                failures.append(f"{kind} {what} at ({b.left * g.dbu:.2f}, "
                                f"{b.bottom * g.dbu:.2f}) µm: ring not closed in "
                                f"{', '.join(layers)}")
        by_kind[kind] = KindCount(n, n - n_open)
    n_dev = sum(c.n_devices for c in by_kind.values())
    n_ok = sum(c.n_enclosed for c in by_kind.values())
    open_ = n_dev - n_ok
    if open_ > n_msg:
        failures.append(f"... {open_ - n_msg} more shapes not in closed rings")
    if n_dev == 0:
        failures.append("no device found (FET diffusion, resistor body or MIM capacitor)")
    return RingResult(n_dev, n_ok, failures, gap_max_um, by_kind)


@dataclass
class ItemResult:
    what: str
    net: str
    kind: str
    current_a: float
    utilisation: float     # current / capacity at the worst cross-section (≤ 1 passes)
    measured: str          # min width (µm per layer) or via count
    box_um: tuple[float, float, float, float]


@dataclass
class CurrentResult:
    i_design_a: float
    n_items: int
    worst: list[ItemResult]            # the worst item of each category
    failures: list[ItemResult]
    limits: dict[str, float]           # LEF limits used (mA/µm or mA/via)
    temp_c: float

    @property
    def passed(self) -> bool:
        return self.n_items > 0 and not self.failures

    @property
    def max_utilisation(self) -> float:
        return max((w.utilisation for w in self.worst), default=math.inf)


def _category(what: str) -> str:
    return re.sub(r"\s*\d+(\.\d+)?\s*", " ", re.sub(r"leg [ab] ", "", what)).strip()


def current_density(gds: Path | str, top: str, items: list[dict],
                    scale: float = 1.0) -> CurrentResult:
    """Measure every strap and via array of the output path in the GDS against the LEF limits.

    ``items`` (from the layout generator) name where each strap runs and which current it
    carries; everything else is measured here: a strap's cross-section is the total width of
    its layers' merged shapes inside its corridor, taken at every position along its length
    (the narrowest place counts); stacked layers share the current by sheet conductance; a via
    array's capacity is its number of cuts (counted in the GDS) × the LEF current per via.
    ``scale`` multiplies every item's current (1 = as designed)."""
    import numpy as np
    g = _Gds(gds, top)
    db = g.db
    lim = limits()
    # spatial index of merged polygons per routing layer
    index: dict[str, tuple[list, dict]] = {}
    BIN = g.um(20.0)

    def idx(layer_name):
        if layer_name not in index:
            polys = list(g.region(layer_name).each())
            bins: dict[tuple[int, int], list[int]] = {}
            for i, p in enumerate(polys):
                b = p.bbox()
                for bx in range(b.left // BIN, b.right // BIN + 1):
                    for by in range(b.bottom // BIN, b.top // BIN + 1):
                        bins.setdefault((bx, by), []).append(i)
            index[layer_name] = (polys, bins)
        return index[layer_name]

    def clip(layer_name, box):
        polys, bins = idx(layer_name)
        cand = set()
        for bx in range(box.left // BIN, box.right // BIN + 1):
            for by in range(box.bottom // BIN, box.top // BIN + 1):
                cand.update(bins.get((bx, by), ()))
        r = db.Region()
        for i in cand:
            if polys[i].bbox().overlaps(box):
                r.insert(polys[i])
        return r & db.Region(box)

    cuts: dict[str, object] = {}

    def centres(layer_name):
        if layer_name not in cuts:
            pts = [((b.left + b.right) / 2, (b.bottom + b.top) / 2)
                   for b in (p.bbox() for p in g.region(layer_name, merged=False).each())]
            a = np.array(pts, dtype=float).reshape(-1, 2)
            order = np.argsort(a[:, 0]) if len(a) else np.array([], dtype=int)
            cuts[layer_name] = a[order]
        return cuts[layer_name]

    results: list[ItemResult] = []
    for it in items:
        x0, y0, x1, y1 = (g.um(v / 1000) for v in it["box"])
        box = db.Box(x0, y0, x1, y1)
        cur = it["current_a"] * scale
        bum = tuple(v / 1000 for v in it["box"])
        if it["kind"] == "via":
            a = centres(it["layer"])
            lo, hi = np.searchsorted(a[:, 0], [x0, x1])
            sub = a[lo:hi]
            n = int(np.count_nonzero((sub[:, 1] > y0) & (sub[:, 1] < y1)))
            per = lim[LEF_NAME[it["layer"]]].j_dc * 1e-3
            u = cur / (n * per) if n else math.inf
            results.append(ItemResult(it["what"], it["net"], "via", cur, u, f"{n} cuts", bum))
            continue
        layers = it["layers"]
        clips = [clip(n, box) for n in layers]
        # positions along the strap where some layer's width can change
        ax = 0 if it["axis"] == "x" else 1
        lo_, hi_ = (x0, x1) if ax == 0 else (y0, y1)
        stops = {lo_, hi_}
        for r in clips:
            for p in r.each():
                for pt in p.each_point_hull():
                    v = pt.x if ax == 0 else pt.y
                    if lo_ < v < hi_:
                        stops.add(v)
        stops = sorted(stops)
        worst_u, worst_w = -1.0, None
        for s0, s1 in zip(stops, stops[1:]):
            if s1 - s0 < 2:
                continue
            m = (s0 + s1) // 2
            probe = db.Region(db.Box(m, y0, m + 1, y1) if ax == 0 else db.Box(x0, m, x1, m + 1))
            widths = [(r & probe).area() * g.dbu for r in clips]  # µm (1 dbu thick probe)
            u = strap_utilisation(layers, widths, cur)
            if u > worst_u:
                worst_u, worst_w = u, widths
        if worst_w is None:
            worst_u, worst_w = math.inf, [0.0] * len(layers)
        meas = " + ".join(f"{w:.3f} µm {n}" for n, w in zip(layers, worst_w))
        results.append(ItemResult(it["what"], it["net"], "strap", cur, worst_u, meas, bum))
    worst: dict[str, ItemResult] = {}
    for r in results:
        c = _category(r.what)
        if c not in worst or r.utilisation > worst[c].utilisation:
            worst[c] = r
    fails = [r for r in results if not r.utilisation <= 1.0]
    used = {n: lim[LEF_NAME[n]].j_dc for n in LEF_NAME}
    temps = {lim[LEF_NAME[n]].temp_c for n in LEF_NAME}
    return CurrentResult(max((i["current_a"] for i in items), default=0) * scale, len(results),
                         sorted(worst.values(), key=lambda r: -r.utilisation), fails, used,
                         max(temps))
