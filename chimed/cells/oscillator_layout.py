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

RT_SEG = 5          # segments per rt resistor
GRID_COLS = 8
FAULTS = ("missize",)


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
    mir = [x for x in d.values() if x.kind == "p" and x.nets[1] == "ibias"
           and abs(x.params["l"] - p["lpu"]) < 1e-9]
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
    grid = rl.cc_grid(counts, GRID_COLS, nrows, pairs)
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
    rt = rl.res_chain(chain, RT_SEG)
    cx = [x for x in d.values() if x.kind == "c"][0]
    cap = rl.Cap(cx.name, cx.nets[0], cx.nets[1], rl.g5(cx.params["w"] * 1000),
                 rl.g5(cx.params["l"] * 1000))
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
    done = {x.name for x in mir} | {x.name for x in rts} | {cx.name} | {
        "l1", "l2", "h1", "h2", "h3", "h4", "l3", "l4", "nd", "ns"}
    rest = [x for n, x in d.items() if n not in done]
    an = [x for x in rest if x.kind == "n" and x.nets[1] in ("vl", "la", "lo1", "ha")
          or x.name in ("nl", "ht", "h6", "l5")]
    logic = [x for x in rest if x not in an]
    an_units = [rl.fet_units(x, 1, wf_max=5.0, nf=int(x.params.get("nf", 1)))[0] for x in an]
    pl = rl.Plan(cell.name, cell.pins)
    pl.row(rl.Island("r", "vss", [rt]), rl.Island("r", "vss", [cap]))
    for r in mrows:
        pl.row(rl.Island("p", "vdd", r))
    ln = rl.auto_units([x for x in logic if x.kind == "n"], sub, body="vss")
    lp = rl.auto_units([x for x in logic if x.kind == "p"], sub, body="vdd")
    width = max(rl.unit_width(rt, "vss") + rl.unit_width(cap, "vss") + 4 * rl.EDGE + 1200,
                GRID_COLS * (rl.unit_width(mrows[0][0], "vdd") + rl.SLOT_GAP) + 2 * rl.EDGE)
    nrows_ = rl.pack(an_units + h_pair + ln_mir + sink + ln, "vss", width)
    lwid = sum(rl.unit_width(u, "ls") + rl.SLOT_GAP for u in l_pair) + 2 * rl.EDGE + 2200
    prows_ = rl.pack(hp_mir + lp, "vdd", width - lwid)
    for i in range(max(len(nrows_), len(prows_))):
        if i < len(nrows_):
            pl.row(rl.Island("n", "vss", nrows_[i]))
        if i < len(prows_):
            pl.row(*([rl.Island("p", "ls", l_pair)] if i == 0 else []),
                   rl.Island("p", "vdd", prows_[i]))
    placed = pl.build()
    placed.meta.update({"grid": grid, "rt_segments": len(rt.segs),
                        "rt_head_error": rl.head_error(rt, len(chain))})
    return placed


def run(spec, workdir=None, steps=None, faults=(), **overrides):
    from ..signoff import cellflow
    cell = Oscillator(spec, **overrides)
    placed = plan(cell, faults)
    return cellflow.run(placed, cell.netlist(), cell.name, workdir,
                        **({"steps": steps} if steps is not None else {}))


def report(spec, res) -> tuple:
    from ..results import Figure
    from ..signoff import cellflow
    m = res.placed.meta
    grid = "\n".join("    " + " ".join((x or "-").ljust(5) for x in r) for r in m["grid"])
    text = f"""Drawn by chimed/cells/oscillator_layout.py from the oscillator's subcircuit
(chimed/signoff/rowlayout.py: devices from poly over diffusion, every island in a closed tap ring,
automatic m2/m3 channel routing with m4 jumpers, pins on m3 at the top edge). Bottom row: R_t as one
horizontal serpentine ({m['rt_segments']} segments) and the MIM capacitor (m4/m5, no jumper over it). Above
it, the ibias-gated mirror as a 2-D common-centroid array of unit fingers (top row first):

{grid}

then the analog nfets (VL diode, comparator H pair ABBA, comparator L mirror ABBA, discharge
mirror nd/ns interdigitated), the comparator L input pair ABBA in its own n-well (body ls) with
comparator H's pfet mirror ABBA, and the logic (trim inverters, latch, clock buffers).

R_t's extra heads: {m['rt_segments']} segments where the schematic has {m['rt_segments'] // RT_SEG} resistors:
+{100 * m['rt_head_error']:.2f} % resistance (Magic's head 194.8 Ω, sheet 319.8 Ω/sq), i.e. F about
{100 * m['rt_head_error']:.2f} % lower than the schematic's — inside the trim range."""
    figs = [Figure("R_t resistance added by the extra segment heads", spec.config, "layout",
                   100 * m["rt_head_error"], "%", None, "info",
                   f"{m['rt_segments']} series segments")]
    return cellflow.report(res, spec, "Oscillator", text, "oscillator", extra_figs=figs,
                           png_size=(700, 700))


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
