"""Layout of the bias cell (beta-multiplier reference, start-up, unit-current outputs).

Drawn from the Bias cell's rendered subcircuit by chimed.signoff.rowlayout (every device from
poly over diffusion, every island in a closed tap ring, automatic channel routing); the
arrangement is decided here:

* rb (res_high_po_1p41, l from the cell) as ``RB_SEGS`` horizontal series segments in a p-tap
  ring (bottom row).  Each extra segment adds two heads to the schematic's one resistor:
  rowlayout.head_error gives the resistance added (reported).
* The nb-gated nfets (L = ln): M1 (1x), M2 (k x), mpd and the four output sinks, split into unit
  fingers of ``wn / nfn`` µm, in two mirror-image rows (2-D common centroid: every device has
  half its units in each row, the second row the reverse of the first): M1 and M2 — the pair
  whose ratio sets I_unit — and the outputs that copy M1 all share one centroid.
* Cascodes (L = lc): mc1/mc2 interleaved ABBA with the four output cascodes around them, and the
  start-up switch ms, in one p-tap ring; the pfet mirror M3/M4 (ABBA, half-width units) with the
  two pfet source outputs at its ends, in one n-well ring.
* The start-up leaker: lk_n pfets in series, folded into ``LK_ROWS`` diffusions (no contact
  between the gates of one diffusion) in rows of their own: unfolded, its 6 × 20 µm gates made
  the widest row.  RB_SEGS = 5 keeps rb's row within the array rows' width.  ``plan`` takes
  both as arguments: the core (chimed.core_layout) tries the low unfolded variant too (one row
  less: its analog row is as tall as the bias).
"""
from __future__ import annotations

from ..signoff import rowlayout as rl
from .bias import OUTS_N, OUTS_P, Bias

RB_SEGS = 5
LK_ROWS = 2     # the start-up leaker's series chain folded into this many rows
FAULTS = ("missize", "spacing", "spacing_li")


def _cc_rows(units: dict[str, int]) -> tuple[list[str], list[str]]:
    """Two rows of device names for a 2-D common-centroid array: each device's units split
    evenly between the rows; row 1 symmetric about its centre (devices with 2 units per row
    sit at mirrored positions), row 2 = row 1 reversed."""
    half = {k: v // 2 for k, v in units.items()}
    if any(v % 2 for v in units.values()):
        raise ValueError(f"common centroid: odd unit count in {units}")
    left: list[str] = []
    mid: list[str] = []
    # fill the left half with one unit of every pair, the right half mirrors it
    pool = {k: v for k, v in half.items()}
    order = sorted(pool, key=lambda k: (-pool[k], k))
    while any(v >= 2 for v in pool.values()):
        for k in order:
            if pool[k] >= 2:
                left.append(k)
                pool[k] -= 2
    for k in order:
        mid += [k] * pool[k]
    r1 = left + mid + left[::-1]
    return r1, r1[::-1]


def plan(cell: Bias, faults: tuple[str, ...] = (), lk_rows: int | None = None,
         rb_segs: int | None = None) -> rl.Placed:
    """Arrangement of the bias cell; ``faults`` (tests): ``missize`` draws one M2 unit 50 %
    wider, ``spacing`` adds an m1 piece 0.10 µm from a ring (rule 0.14), ``spacing_li``
    the same piece on li (rule 0.17)."""
    bad = set(faults) - set(FAULTS)
    if bad:
        raise KeyError(f"unknown faults {sorted(bad)}")
    sub = rl.parse_subckt(cell.netlist(), cell.name)
    d = sub.devices
    p = cell.params
    nfn = int(p["nfn"])
    # --- rb
    lk_rows = lk_rows or LK_ROWS
    rb_segs = rb_segs or RB_SEGS
    rb = rl.res_unit(d["rb"], rb_segs, orient="h")
    # --- nb-gated array (unit = one finger of wn/nfn)
    names = ["m1", "m2", "mpd"] + [f"on_{o}" for o in p["outs_n"]]
    units = {n: round(d[n].params["w"] / (p["wn"] / nfn)) for n in names}
    r1, r2 = _cc_rows(units)
    pools = {n: rl.fet_units(d[n], units[n], nf=1) for n in names}
    row1 = [pools[n].pop() for n in r1]
    if "missize" in faults:
        i = r1.index("m2")
        row1[i] = rl.Fet(**{**row1[i].__dict__, "wf": rl.g5(row1[i].wf * 1.5)})
    row2 = [pools[n].pop() for n in r2]
    # --- cascodes + ms
    casc = [f"oc_{o}" for o in p["outs_n"]]
    nc = {n: rl.fet_units(d[n], 2, nf=1) for n in ["mc1", "mc2"] + casc}
    half = len(casc) // 2
    corder = casc[:half] + ["mc1", "mc2", "mc2", "mc1"] + casc[half:]
    crow = []
    for n in corder:
        crow.append(nc[n].pop())
    for n in casc:  # the second unit of each output cascode next to its first
        i = max(i for i, u in enumerate(crow) if u.dev == n)
        crow.insert(i + 1, nc[n].pop())
    crow += rl.fet_units(d["ms"])
    # --- pfet mirror (ABBA half units) with the source outputs at its ends
    pm = {n: rl.fet_units(d[n], 2, nf=1) for n in ("m3", "m4")}
    po = [f"op_{o}" for o in p["outs_p"]]
    prow = (rl.fet_units(d[po[0]]) + [pm["m3"][0], pm["m4"][0], pm["m4"][1], pm["m3"][1]]
            + [u for n in po[1:] for u in rl.fet_units(d[n])])
    # --- leaker chain: lk0 (source vdd) ... lk(n-1) (drain st)
    n_lk = int(p["lk_n"])
    per = -(-n_lk // lk_rows)
    lks = [rl.series_unit([d[f"lk{i}"] for i in range(j, min(j + per, n_lk))])
           for j in range(0, n_lk, per)]
    pl = rl.Plan(cell.name, cell.pins)
    pl.row(rl.Island("r", "vss", [rb]))
    pl.row(rl.Island("n", "vss", row1))
    pl.row(rl.Island("n", "vss", row2))
    pl.row(rl.Island("n", "vss", crow), rl.Island("p", "vdd", prow))
    for lk in lks:
        pl.row(rl.Island("p", "vdd", [lk]))
    placed = pl.build()
    if "spacing" in faults:  # 0.10 µm right of the bottom ring's left m1 side
        placed.layout.cells[cell.name].rect("m1", 245, 2000, 445, 3000)
    if "spacing_li" in faults:  # the same slip on local interconnect (li.3: 0.17 µm)
        placed.layout.cells[cell.name].rect("li", 245, 2000, 445, 3000)
    placed.meta.update({"rb_segments": rb_segs, "lk_rows": len(lks),
                        "rb_head_error": rl.head_error(rb),
                        "array_row": r1})
    return placed


def run(spec, workdir=None, steps=None, faults=(), **overrides):
    from ..signoff import cellflow
    cell = Bias(spec, **overrides)
    placed = plan(cell, faults)
    return cellflow.run(placed, cell.netlist(), cell.name, workdir,
                        **({"steps": steps} if steps is not None else {}))


def report(spec, res, write: bool = True) -> tuple:
    """reports/layout/<config>/<cell>.md, JSON twin and PNG; write=False: (path, figures)."""
    from ..results import Figure
    from ..signoff import cellflow
    m = res.placed.meta
    text = f"""Drawn by chimed/cells/bias_layout.py from the bias cell's subcircuit (chimed/signoff/rowlayout.py:
devices from poly over diffusion, every island in a closed tap ring, automatic m2/m3 channel routing,
pins on m3 at the top edge). Arrangement: rb in {m['rb_segments']} horizontal series segments (bottom row); the
nb-gated nfets (M1, M2, mpd, four output sinks) as unit fingers in two mirror-image rows, 2-D common
centroid (row 1: {' '.join(m['array_row'])}; row 2 reversed); cascodes mc1/mc2 ABBA between the output
cascodes, with ms; the pfet mirror M3/M4 ABBA with the two source outputs at its ends; the start-up
leaker as {m['lk_rows']} series chains in rows of their own. No dummies at the array ends (stated).

rb's extra heads: the layout has {m['rb_segments']} segments where the schematic has one resistor, i.e.
{2 * (m['rb_segments'] - 1)} extra heads: +{100 * m['rb_head_error']:.2f} % resistance (Magic's head 194.8 Ω, sheet 319.8 Ω/sq),
so I_unit ≈ {100 * m['rb_head_error']:.2f} % lower than the schematic's (the PTAT band limit is ±10 %).
"""
    figs = [Figure("rb resistance added by the extra segment heads", spec.config, "layout",
                   100 * m["rb_head_error"], "%", None, "info",
                   f"{m['rb_segments']} series segments")]
    return cellflow.report(res, spec, "Bias", text, "bias", extra_figs=figs, write=write)


def main(argv=None) -> int:
    import argparse
    from .. import spec as spec_mod
    from ..paths import SPECS
    ap = argparse.ArgumentParser(description="bias layout + sign-off + report")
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
