"""Layout of the relaxation oscillator (mirror array, R_t, MIM capacitor, comparators, trim
switches, latch and clock buffers).

Drawn from the Oscillator cell's rendered subcircuit by chimed.signoff.rowlayout:

* the ibias-gated pfet mirror (reference diode, threshold source, both trim DACs, comparator
  tail and bias) as unit fingers of the cell's unit width wpu x lpu, in one 2-D common-centroid
  array (rowlayout.cc_grid: every device's units in point-symmetric pairs about the array
  centre, spread evenly; the odd leftovers of the two DACs' fixed parts and LSBs at mirrored
  positions); each array row one n-well ring;
* R_t (the rt_n series resistors) as one horizontal serpentine of ``RT_SEG`` segments per
  resistor in a p-tap ring; each extra segment adds two heads (rowlayout.head_error, reported);
* the timing capacitor cap_mim_m3_2 (m4/m5) beside R_t, m4 jumpers kept out of it;
* comparator L: input pfets l1/l2 ABBA in their own n-well (body ls); comparator H: input
  nfets h1/h2 ABBA; both comparators' mirrors ABBA; the discharge mirror nd/ns interdigitated;
* trim inverters, switches, the NOR latch and the clock buffers logic-style.
"""
from __future__ import annotations

import math

from ..signoff import rowlayout as rl
from .oscillator import Oscillator

RT_SEG = 1          # serpentine segments per rt resistor (the schematic draws one resistor per
#                     segment: no extra heads; the core's centre tap counts segments with it)
GRID_COLS = 14
R_PITCH = 830       # R_t segment pitch: 0.35 um resistor + 0.48 um
FAULTS = ("missize",)


class RCBlock:
    """R_t (res_high_po_0p35, one horizontal segment per schematic resistor, stacked upwards,
    linked alternately at the right and the left: rowlayout's serpentine at 0.35 um) with the
    MIM timing capacitor drawn over it: the capacitor's m4 bottom plate (vss) covers the resistor
    bodies and shields tri (m5 top plate) from them and from the substrate.  The left heads stay
    uncovered (the core's centre tap lands on a left head and leaves on m4 to the left)."""

    def __init__(self, chain: list, cap, rw: int = 350):
        self.chain = chain           # [(device, extracted l nm, net a, net b)] vh first
        self.cap = cap               # (device, top-plate net, bottom-plate net, w nm, l nm)
        self.rw = rw
        self.n = len(chain)
        self.bmax = max(l for _, l, _, _ in chain) - rl.R_DL
        dev, c0, c1, w, l = cap
        self.x0 = rl.RHEAD + 700                     # cap (capm) left edge, from the slot start
        self.y0 = rl.R_Y0
        self.P = self.y0 + l + 400                  # top of the m4 plate
        self.Q = self.y0 + l + 1400                 # m4 island under the top-plate tab
        self.cb = self.x0 + w - 2600                # bottom-plate tab column
        self.ct = self.x0 + w - 1000                # top-plate tab column
        self.w = max(2 * rl.RHEAD + self.bmax, self.x0 + w + 400)
        self.h = max(self.Q + 1800, rl.R_Y0 + self.n * R_PITCH + 1200)
        hy = rl.R_Y0 + (self.n - 1) * R_PITCH
        xb = (205 + rl.COL) if self.n % 2 == 0 else (2 * rl.RHEAD + chain[-1][1] - rl.R_DL - 205)
        self.pins = [("ra", chain[0][2], 205, rl.R_Y0 + 820),
                     ("rb", chain[-1][3], xb, hy + 820),
                     ("c1", c1, self.cb, self.P + 300),
                     ("c0", c0, self.ct, self.Q + 1300)]

    def paint(self, R, xs: int, yb: int) -> None:
        rw, RH = self.rw, rl.RHEAD
        for k, (_, l, _, _) in enumerate(self.chain):
            body = l - rl.R_DL
            y = yb + rl.R_Y0 + k * R_PITCH
            x1 = xs + RH + body
            R("ppolyres", xs + RH, y, x1, y + rw)
            for hx in (xs, x1):
                R("xpolycontact", hx, y, hx + RH, y + rw)
                R("viali", hx + 85, y + 80, hx + RH - 85, y + rw - 80)
                # m1 pad 0.27 um tall: encloses a via1 (0.26) at the head's centre line (the
                # terminals here and the core's centre tap)
                R("m1", hx + 25, y + 40, hx + RH - 25, y + rw - 40)
            if k + 1 < self.n:
                hx = x1 if k % 2 == 0 else xs
                nx1 = xs + RH + self.chain[k + 1][1] - rl.R_DL
                hx2 = nx1 if k % 2 == 0 else xs
                a0, a1 = max(hx, hx2) + 25, min(hx, hx2) + RH - 25
                R("m1", a0, y + rw - 50, a1, y + R_PITCH + 50)
        for tag, net, bx, by in self.pins[:2]:       # via1 on the head, m2, via2 for the stub
            cx, hy = xs + bx, yb + by - 820
            R("via1", cx - 130, hy + 45, cx + 130, hy + 305)
            R("m1", cx - 165, hy + 40, cx + 165, hy + 310)
            R("m2", cx - 165, hy + 15, cx + 165, hy + 1150)
            R("via2", cx - 140, hy + 820, cx + 140, hy + 1100)
        # the capacitor (rowlayout's Cap geometry, at x0/y0 of this block)
        dev, c0, c1, w, l = self.cap
        x0, y0, P, Q = xs + self.x0, yb + self.y0, yb + self.P, yb + self.Q
        cb, ct = xs + self.cb, xs + self.ct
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

    def block(self) -> rl.Block:
        drawn = {}
        for dn, l, _, _ in self.chain:
            drawn.setdefault(dn, {"segs": [], "kind": "r"})["segs"].append([l / 1000])
        dev, _, _, w, l = self.cap
        drawn[dev] = {"w": w / 1000, "l": l / 1000, "kind": "c"}
        return rl.Block("rc", self.w, self.h, self.paint, list(self.pins), drawn)


CENTRE = ("d1f", "d2f")   # units kept at the array centre: d2f drives tri (its wiring is timing C)


def _grid(counts: dict[str, int], ncols: int, nrows: int,
          odd_pairs: list[tuple[str, str]]) -> list[list[str | None]]:
    """Common-centroid array (every device's units in point-symmetric pairs about the centre,
    like rowlayout.cc_grid) with the DACs' fixed parts (CENTRE: d2f is wired to the timing node
    tri, d1f is its discharge twin) and the odd leftovers on the positions nearest the centre,
    the other devices spread evenly (largest remainder) over the rest, empty cells at the edges."""
    pos = [(r, c) for r in range(nrows) for c in range(ncols)]
    half = [p for p in pos if p < (nrows - 1 - p[0], ncols - 1 - p[1])]
    cy, cx = (nrows - 1) / 2, (ncols - 1) / 2
    near = sorted(half, key=lambda p: ((p[0] - cy) ** 2 + (1.3 * (p[1] - cx)) ** 2, p))
    pairs = {k: v // 2 for k, v in counts.items()}
    cen = [(k, k) for i in range(max(pairs.get(k, 0) for k in CENTRE))
           for k in CENTRE if i < pairs.get(k, 0)]
    for k in CENTRE:
        pairs.pop(k, None)
    n = sum(pairs.values())
    seq, got = [], {k: 0 for k in pairs}
    for i in range(n):
        k = max(pairs, key=lambda k: ((i + 1) * pairs[k] / n - got[k], pairs[k]))
        got[k] += 1
        seq.append((k, k))
    inner = list(odd_pairs) + cen
    if len(inner) + len(seq) > len(half):
        raise ValueError("mirror array too small")
    spots = near[:len(inner)]
    rest = [p for p in half if p not in spots]   # row-major: empties first (edges)
    order = [None] * (len(rest) - len(seq)) + seq
    grid: list[list[str | None]] = [[None] * ncols for _ in range(nrows)]
    for (r, c), item in list(zip(spots, inner)) + list(zip(rest, order)):
        if item is None:
            continue
        grid[r][c] = item[0]
        grid[nrows - 1 - r][ncols - 1 - c] = item[1]
    return grid


def _abba(sub, a, b, n=2):
    ua, ub = rl.fet_units(sub.devices[a], n, nf=1), rl.fet_units(sub.devices[b], n, nf=1)
    return [ua[0], ub[0], ub[1], ua[1]]


def plan(cell: Oscillator, faults: tuple[str, ...] = ()) -> rl.Placed:
    bad = set(faults) - set(FAULTS)
    if bad:
        raise KeyError(f"unknown faults {sorted(bad)}")
    p = cell.params
    sub = rl.parse_subckt(cell.netlist(), cell.name)
    d = sub.devices
    # --- mirror array
    # (l6, comparator L's second-stage current source, sits beside its stage: lo2 stays short)
    mir = [x for x in d.values() if x.kind == "p" and x.nets[1] == "ibias"
           and abs(x.params["l"] - p["lpu"]) < 1e-9 and x.name != "l6"]
    wu = p["wpu"]
    counts = {x.name: round(x.params["w"] / wu) for x in mir}
    odd = sorted(k for k, v in counts.items() if v % 2)
    # pair the leftovers of DAC 1 and DAC 2 (same role): d1x with d2x
    pairs, rest = [], list(odd)
    for k in odd:
        if k in rest and k.startswith("d1") and "d2" + k[2:] in rest:
            pairs.append((k, "d2" + k[2:]))
            rest.remove(k)
            rest.remove("d2" + k[2:])
    while len(rest) >= 2:
        pairs.append((rest.pop(0), rest.pop(0)))
    if rest:
        raise ValueError(f"odd mirror unit left over: {rest}")
    n_units = sum(counts.values())
    nrows = math.ceil(n_units / GRID_COLS)
    if (nrows * GRID_COLS - n_units) % 2:
        nrows += 1
    grid = _grid(counts, GRID_COLS, nrows, pairs)
    pools = {x.name: rl.fet_units(x, counts[x.name], nf=1) for x in mir}
    if "missize" in faults:  # one pt unit 40 % wider
        u = pools["pt"][0]
        pools["pt"][0] = rl.Fet(**{**u.__dict__, "wf": rl.g5(u.wf * 1.4)})
    mrows = [[pools[n].pop() for n in row if n] for row in grid]
    # --- R_t chain vh -> ... -> vl, and the cap
    rts = sorted((x for x in d.values() if x.kind == "r"), key=lambda x: x.name)
    chain = []
    cur = "vh"
    while len(chain) < len(rts):
        nxt = [x for x in rts if x.nets[0] == cur and x not in chain]
        if not nxt:
            raise ValueError(f"rt chain broken at {cur}")
        chain.append(nxt[0])
        cur = nxt[0].nets[1]
    if RT_SEG != 1:
        raise ValueError("RCBlock draws one segment per resistor")
    cx = [x for x in d.values() if x.kind == "c"][0]
    rc = RCBlock([(x.name, rl.g5(x.params["l"] * 1000), x.nets[0], x.nets[1]) for x in chain],
                 (cx.name, cx.nets[0], cx.nets[1], rl.g5(cx.params["w"] * 1000),
                  rl.g5(cx.params["l"] * 1000)))
    # --- analog pairs
    l_pair = _abba(sub, "l1", "l2")
    h_pair = _abba(sub, "h1", "h2")
    hp_mir = _abba(sub, "h3", "h4")
    ln_mir = _abba(sub, "l3", "l4")
    nd_u = rl.fet_units(d["nd"], int(d["nd"].params["nf"]), nf=1)
    ns_u = rl.fet_units(d["ns"], int(d["ns"].params["nf"]), nf=1)
    sink = []   # ns units around the nd units
    k = len(ns_u) // 2
    sink = ns_u[:k // 2 + k % 2] + [nd_u[0]] + ns_u[k // 2 + k % 2:k + k // 2 + k % 2] \
        + nd_u[1:] + ns_u[k + k // 2 + k % 2:]
    # the discharge switch beside the sink: sx (the node that takes charge from tri at each
    # turn-on) stays short
    sink = sink + [rl.fet_units(d["sdn"], 1, nf=1)[0]]
    done = {x.name for x in mir} | {x.name for x in rts} | {cx.name} | {
        "l1", "l2", "h1", "h2", "h3", "h4", "l3", "l4", "nd", "ns"}
    rest = [x for n, x in d.items() if n not in done]
    cmp_names = ("l5", "ht", "h6", "h5", "l6", "nl7", "pl7", "nh7", "ph7", "sdn")
    logic = [x for x in rest if x.name not in cmp_names + ("nl",)]
    unit = lambda x: rl.fet_units(x, 1, wf_max=5.0, nf=int(x.params.get("nf", 1)))[0]
    pl = rl.Plan(cell.name, cell.pins)
    ln = rl.auto_units([x for x in logic if x.kind == "n"], sub, body="vss")
    lp = rl.auto_units([x for x in logic if x.kind == "p"], sub, body="vdd")
    width = GRID_COLS * (rl.unit_width(mrows[0][0], "vdd") + rl.SLOT_GAP) + 2 * rl.EDGE
    # bottom row: R_t under the MIM capacitor (no m4 jumper over it)
    blk = rc.block()
    pl.row(rl.Island("r", "vss", [blk]))
    pl.m4_keepout.append((0, blk.w + 2 * rl.EDGE, 0))
    for r in mrows:
        pl.row(rl.Island("p", "vdd", r))
    # both comparators in one row, every device of a comparator next to its partners: the
    # first-stage nodes (la, lo1, ha, ho1, the tails ls, hs) stay in one channel on short tracks
    # (their wiring capacitance is the comparators' delay, i.e. the carrier's post-layout shift)
    pl.row(rl.Island("p", "ls", l_pair),
           rl.Island("n", "vss", ln_mir + [unit(d["l5"]), unit(d["nl7"])] + h_pair
                     + [unit(d["ht"]), unit(d["h6"]), unit(d["nh7"])]),
           rl.Island("p", "vdd", [unit(d["l6"]), unit(d["pl7"])] + hp_mir
                     + [unit(d["h5"]), unit(d["ph7"])]))
    nrows_ = rl.pack([unit(d["nl"])] + sink + ln, "vss", width)
    prows_ = rl.pack(lp, "vdd", width)
    for i in range(max(len(nrows_), len(prows_))):
        if i < len(nrows_):
            pl.row(rl.Island("n", "vss", nrows_[i]))
        if i < len(prows_):
            pl.row(rl.Island("p", "vdd", prows_[i]))
    placed = pl.build()
    placed.meta.update({"grid": grid, "rt_segments": len(chain), "rt_head_error": 0.0,
                        "rc_block_um": (blk.w / 1000, blk.h / 1000)})
    return placed


def extracted(spec, faults: tuple[str, ...] = (), workdir=None, **overrides) -> str:
    """The oscillator drawn (draw step only), extracted by Magic with every parasitic
    capacitance (chimed.signoff.pex, mode "c"), as SPICE text: ``.subckt oscillator`` with the
    schematic's pin order, so that it can replace ``Oscillator(spec).netlist()`` in a bench
    (``ExtractedOscillator``).  Kept in ``workdir`` (default build/layout/osc_pex/<config>/)."""
    from ..paths import build_dir
    from ..signoff import pex
    cell = Oscillator(spec, **overrides)
    if workdir is None:
        workdir = build_dir("layout", "osc_pex", "_".join([spec.config, *sorted(faults)]))
    res = run(spec, workdir=workdir, steps=(), faults=faults, **overrides)
    px = pex.extract(res.built.gds, cell.name, "c")
    text = pex.subckt_with_pins(px.netlist.read_text(), cell.name, cell.pins, cell.name)
    (px.netlist.parent / f"{cell.name}_pins.spice").write_text(text)
    return text


class ExtractedOscillator(Oscillator):
    """An Oscillator whose netlist is the extracted text (same parameters for the bench's run
    lengths and hand values)."""

    def __init__(self, spec, text: str, **overrides):
        super().__init__(spec, **overrides)
        self._text = text

    def netlist(self) -> str:
        return self._text


def run(spec, workdir=None, steps=None, faults=(), **overrides):
    from ..signoff import cellflow
    cell = Oscillator(spec, **overrides)
    placed = plan(cell, faults)
    return cellflow.run(placed, cell.netlist(), cell.name, workdir,
                        **({"steps": steps} if steps is not None else {}))


def report(spec, res, write: bool = True) -> tuple:
    """reports/layout/<config>/<cell>.md, JSON twin and PNG; write=False: (path, figures)."""
    from ..results import Figure
    from ..signoff import cellflow
    m = res.placed.meta
    grid = "\n".join("    " + " ".join((x or "-").ljust(5) for x in r) for r in m["grid"])
    bw, bh = m["rc_block_um"]
    text = f"""Drawn by chimed/cells/oscillator_layout.py from the oscillator's subcircuit
(chimed/signoff/rowlayout.py: devices from poly over diffusion, every island in a closed tap ring,
automatic m2/m3 channel routing with m4 jumpers, pins on m3 at the top edge). Bottom row: R_t
(res_high_po_0p35, {m['rt_segments']} resistors of one horizontal segment each, stacked and linked at
alternate ends: no extra heads) with the MIM capacitor drawn over it ({bw:.1f} × {bh:.1f} µm block): the
capacitor's m4 bottom plate (vss) covers the resistor bodies and shields the top plate (tri, m5);
the left heads stay free for the core's centre tap. Above it, the ibias-gated mirror as a 2-D
common-centroid array of 4/4 µm unit fingers (top row first), the DACs' fixed parts (d2f drives
tri) at the centre to keep tri's wiring short:

{grid}

then one row with both comparators, every device beside its partners (comparator L's input pair
ABBA in its own n-well, its nfet mirror ABBA, second stage and inverter; comparator H's pair ABBA,
tail, second stage, pfet mirror ABBA and inverter): the first-stage nodes stay on short tracks in
one channel; then the VL diode, the discharge mirror nd/ns interdigitated with its switch beside
it, and the logic (trim inverters, DAC switches, latch, clock buffers)."""
    figs = []
    return cellflow.report(res, spec, "Oscillator", text, "oscillator", extra_figs=figs,
                           png_size=(700, 700), write=write)


def main(argv=None) -> int:
    import argparse
    from .. import spec as spec_mod
    from ..paths import SPECS
    ap = argparse.ArgumentParser(description="oscillator layout + sign-off + report")
    ap.add_argument("--config", action="append", default=None)
    a = ap.parse_args(argv)
    ok = True
    for cfg in a.config or ["earpiece"]:
        s = spec_mod.load(SPECS / f"{cfg}.yaml")
        res = run(s)
        path, figs = report(s, res)
        ok &= res.clean
        print(path, "clean" if res.clean else "NOT CLEAN", res.times)
    return 0 if ok else 1


if __name__ == "__main__":
    raise SystemExit(main())
