"""Layout of the mute / soft-start attenuator (two res_high_po ladders, 4→16 decoder, one
transmission gate per tap and side with switched bodies).

Drawn from the Mute cell's rendered subcircuit by chimed.signoff.rowlayout:

* each ladder as resistor stacks (rowlayout.ResStack): the segments stacked in ladder order,
  alternating orientation (serpentine) so that each tap node is one run of heads on one side,
  the parallel copies of a segment adjacent with their heads joined; the p-side ladder at the
  bottom, the n-side ladder at the top, each next to its own switches;
* every transmission gate's nfet with its body switch bna in its own isolated p-well (the
  cell's body_switched: body net nb<side><k>), all holes of one side in one deep n-well with an
  n-tap ladder (rowlayout.IsoGroup); every pfet with its body switch bpa in its own n-well
  (body pb<side><k>);
* the code gating, the decoder (NAND4 stacks and parallel pfets in one diffusion each), the
  inverters and the rail-side body switches bnb/bpb logic-style in one nfet and one pfet row.
"""
from __future__ import annotations

from ..signoff import rowlayout as rl
from .mute import N_CODES, Mute

CHUNKS = ((1, 3), (4, 8), (9, 12), (13, 15))   # ladder segments per resistor stack
WF_MAX = 5.0
SWITCH_ROWS = True    # rail-side body switches in rows of their own, aligned with their wells
FAULTS = ("missize", "short")


def _ladder(sub, side: str) -> list[rl.ResStack]:
    d = sub.devices
    taps = ["cm"] + [f"t{side}{k}" for k in range(1, N_CODES - 1)] + [f"in{side}"]
    stacks = []
    for k0, k1 in CHUNKS:
        items = []
        for k in range(k0, k1 + 1):
            segs = sorted(n for n in d if n.startswith(f"r{side}{k}_"))
            for n in segs:
                x = d[n]
                hi, lo = x.nets[0], x.nets[1]
                if {hi, lo} != {taps[k], taps[k - 1]}:
                    raise ValueError(f"{n}: not between {taps[k - 1]} and {taps[k]}")
                left, right = (taps[k - 1], taps[k]) if k % 2 else (taps[k], taps[k - 1])
                items.append((n, rl.g5(x.params["l"] * 1000), left, right))
        stacks.append(rl.ResStack(items))
    return stacks


def plan(cell: Mute, faults: tuple[str, ...] = ()) -> rl.Placed:
    bad = set(faults) - set(FAULTS)
    if bad:
        raise KeyError(f"unknown faults {sorted(bad)}")
    sub = rl.parse_subckt(cell.netlist(), cell.name)
    d = sub.devices
    tg = {}     # (side, k) -> (nfet units, pfet units)
    used = set()
    for side in ("p", "n"):
        for k in range(N_CODES):
            nn = [x for x in (f"tn{side}{k}", f"bna{side}{k}") if x in d]
            pp = [x for x in (f"tp{side}{k}", f"bpa{side}{k}") if x in d]
            used.update(nn + pp)
            tg[(side, k)] = (
                [u for x in nn for u in rl.fet_units(d[x], 1, wf_max=WF_MAX)],
                [u for x in pp for u in rl.fet_units(d[x], 1, wf_max=WF_MAX)])
    if "missize" in faults:   # code-3 p-side TG nfet drawn 1.5x wide
        u = tg[("p", 3)][0][0]
        tg[("p", 3)][0][0] = rl.Fet(**{**u.__dict__, "wf": rl.g5(u.wf * 1.5)})
    # rail-side body switches next to their gates' row: bnb<side><k> (body vss) in an nfet
    # island beside the isolated wells, bpb<side><k> (body vdd) beside the pfet wells
    sw = {}
    for side in ("p", "n"):
        sw[side] = ([rl.fet_units(d[f"bnb{side}{k}"])[0] for k in range(N_CODES)
                     if f"bnb{side}{k}" in d],
                    [rl.fet_units(d[f"bpb{side}{k}"])[0] for k in range(N_CODES)
                     if f"bpb{side}{k}" in d])
        used.update(u.dev for u in sw[side][0] + sw[side][1])
    logic = [x for n, x in d.items() if x.kind in "np" and n not in used]
    pl = rl.Plan(cell.name, cell.pins)

    def body(units):
        return units[0].g and [x for x in d.values() if x.name == units[0].dev][0].nets[3]

    # island pitch of the switch rows: the pfet wells' (n-well spacing); the isolated holes
    # use the same pitch, so hole k sits under pfet island k (out and tap stubs line up: their
    # jumpers are straight)
    w_isl = rl.Plan._slots(rl.Island("p", "x", tg[("p", 1)][1]), 0)[1]
    pitch = w_isl + 2 * (rl.TAP // 2 + rl.NW_ENC) + rl.NW_SP
    hole_gap = pitch - w_isl - 2 * rl.ISO_RING

    def iso_row(side):
        isl = [rl.Island("n", body(tg[(side, k)][0]), tg[(side, k)][0]) for k in range(N_CODES)]
        pl.row(rl.IsoGroup(isl, nwell="vdd", hole_gap=hole_gap))

    def ptg_row(side):
        pl.row(*[rl.Island("p", body(tg[(side, k)][1]), tg[(side, k)][1])
                 for k in range(N_CODES)], x0=rl.ISO_RING)

    def switch_row(side, kind):
        """The rail-side body switches (bnb: nfet, bpb: pfet), one per code, each under /
        over its gate's island: its drain (the body net) in the island's body-stub column."""
        units = sw[side][0 if kind == "n" else 1]
        u_w = rl.unit_width(units[0], "vss")
        # body stub of island k at ISO_RING + BODY_X + k·pitch; a unit's drain column is its
        # second column: slot start + STUB/2 + COL
        x_slot0 = rl.ISO_RING + rl.BODY_X - rl.STUB // 2 - rl.COL
        pl.row(rl.Island(kind, "vss" if kind == "n" else "vdd", units,
                         gap=pitch - u_w - rl.SLOT_GAP), x0=x_slot0 - rl.EDGE)

    lad_p, lad_n = _ladder(sub, "p"), _ladder(sub, "n")
    pl.row(*[rl.Island("r", "vss", [s]) for s in lad_p])
    if SWITCH_ROWS:
        switch_row("p", "n")
    iso_row("p")
    ptg_row("p")
    if SWITCH_ROWS:
        switch_row("p", "p")
    else:
        logic += [x for side in ("p", "n") for u in sw[side][0] + sw[side][1]
                  for x in [d[u.dev]]]
    rl.logic_rows(pl, sub, logic, 1, gap=rl.COL)
    if SWITCH_ROWS:
        switch_row("n", "p")
    ptg_row("n")
    iso_row("n")
    if SWITCH_ROWS:
        switch_row("n", "n")
    pl.row(*[rl.Island("r", "vss", [s]) for s in lad_n])
    placed = pl.build()
    if "short" in faults:   # an m3 bar across the first two pins' trunks at the top edge
        c = placed.layout.cells[cell.name]
        ports = {p[0]: p for p in c.ports}
        a, b = ports[cell.pins[0]], ports[cell.pins[1]]
        c.rect("m3", a[2], a[3] + 200, b[4], a[3] + 700)
    placed.meta.update({"tg_islands": 2 * 2 * N_CODES})
    return placed


def run(spec, workdir=None, steps=None, faults=(), **overrides):
    from ..signoff import cellflow
    cell = Mute(spec, **overrides)
    placed = plan(cell, faults)
    return cellflow.run(placed, cell.netlist(), cell.name, workdir,
                        **({"steps": steps} if steps is not None else {}))


def report(spec, res) -> tuple:
    from ..signoff import cellflow
    text = f"""Drawn by chimed/cells/mute_layout.py from the mute cell's subcircuit (chimed/signoff/rowlayout.py:
devices from poly over diffusion, every island in a closed tap ring, automatic m2/m3 channel
routing with m4 jumpers, pins on m3 at the top edge). Bottom to top: the p-side ladder (resistor
stacks in ladder order, serpentine, parallel copies adjacent with joined heads), the p-side
transmission-gate nfets with their body switches in isolated p-wells (one hole per gate, all in one
deep n-well with an n-tap ladder), the p-side pfets each in its own n-well, the decoder/gating/rail
body-switch logic (one nfet row, one pfet row), the n-side pfets, the n-side isolated nfets and the
n-side ladder. {res.placed.meta['tg_islands']} separately-welled switch islands are what the cell's
switched bodies (body_switched) require; they set most of the area."""
    return cellflow.report(res, spec, "Mute attenuator", text, "mute", png_size=(700, 760))


def main(argv=None) -> int:
    import argparse
    from .. import spec as spec_mod
    from ..paths import SPECS
    ap = argparse.ArgumentParser(description="mute layout + sign-off + report")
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
