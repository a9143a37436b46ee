"""Layout of the mute / soft-start attenuator (per side two res_high_po ladders, the coarse and
fine selection trees, bypass and shunt gates; body_mode "shared": one isolated p-well and one
n-well per side; the code logic in the middle).

Drawn from the Mute cell's rendered subcircuit by chimed.signoff.rowlayout, bottom to top:

* the p-side ladders as resistor stacks (rowlayout.ResStack: pieces in ladder order, cm first,
  serpentine, series pieces of one segment adjacent), one stack per row (LADDER_ROWS: stage B,
  then stage A next to the switches);
* the p-side nfets (bypass, shunt, the stage A and stage B tree gates, the min(in, cm) selector
  pair) in ONE isolated p-well (body bnp, rowlayout.IsoGroup), then the p-side pfets in ONE
  n-well (body bpp); gate fingers of at most WF_MAX µm;
* the code logic in LOGIC_ROWS nfet/pfet row pairs;
* the n-side pfets, the n-side isolated nfets, the n-side ladders (mirror image).

The former 16-tap design (264 FETs, 52 resistors) measured 0.021 mm²; this one 0.0138 mm² (the
islands alone, devices in their closed tap rings, 0.0071 mm²) against a budget of 0.004 mm²:
what fills it is the 2 × 140 kΩ of res_high_po_1p41 (~1.2 mm of 1.41 µm resistor, ~0.0026 mm²
with its heads) and ~2.8 mm of gate width (the 400 µm bypass gates for THD at ss/−40 °C, the
24 µm tree gates for the code error at the cold corners), plus the row channels.  Reaching the
budget would need narrower resistors (res_high_po_0p35: a quarter of the area per kΩ) and
low-Vt gates (R_on·W about 10× lower at ss/1.62 V/−40 °C: gates 10× narrower), neither of
which rowlayout draws today.
"""
from __future__ import annotations

from ..signoff import rowlayout as rl
from .mute import Mute

LADDER_ROWS = (("b",), ("a",))   # ladder stacks per row (away from the switches first)
WF_MAX = 7.0                     # gate finger width (µm)
LOGIC_ROWS = 1
FAULTS = ("missize", "short")


def _chain(sub, st: str, side: str) -> list[tuple[str, int, str, str]]:
    """ResStack items of one ladder (stage st, side), cm first: every piece between its two
    nodes, parallel copies adjacent, serpentine (each node on one side)."""
    d = sub.devices
    names = sorted((n for n in d if n.startswith(f"r{st}{side}")),
                   key=lambda n: (int(n[3:].split("_")[0]), int(n.split("_")[1])))
    items, node, step = [], "cm", 0
    while names:
        here = [n for n in names if node in d[n].nets[:2]]
        if not here:
            raise ValueError(f"ladder {st}{side}: broken at {node}")
        nxt = {x for n in here for x in d[n].nets[:2]} - {node}
        if len(nxt) != 1:
            raise ValueError(f"ladder {st}{side}: {here} do not all lead from {node} to one node")
        top = nxt.pop()
        step += 1
        for n in here:
            left, right = (node, top) if step % 2 else (top, node)
            items.append((n, rl.g5(d[n].params["l"] * 1000), left, right))
            names.remove(n)
        node = top
    return items


def plan(cell: Mute, faults: tuple[str, ...] = ()) -> rl.Placed:
    bad = set(faults) - set(FAULTS)
    if bad:
        raise KeyError(f"unknown faults {sorted(bad)}")
    if cell.params.get("body_mode") != "shared":
        raise ValueError("mute layout: drawn for body_mode = 'shared' (one isolated p-well and "
                         "one n-well per side)")
    sub = rl.parse_subckt(cell.netlist(), cell.name)
    d = sub.devices
    used = set()

    def units(names, wf_max):
        used.update(names)
        return [u for x in names for u in rl.fet_units(d[x], 1, wf_max=wf_max)]

    # per side: the bypass at the left, the shunt, the stage A tree, the stage B tree (tap
    # gates next to the ones that share their output), the well selectors at the right
    order = ["by", "sh", "a0", "a1", "ah", "a2", "a3", "al", "b0", "b1", "bh", "b2", "b3", "bl"]
    tg = {}
    for side in ("p", "n"):
        nn = units([f"tn{side}_{k}" for k in order], WF_MAX) + units(
            [f"sna{side}", f"snb{side}"], WF_MAX)
        pp = units([f"tp{side}_{k}" for k in order], WF_MAX) + units(
            [f"spa{side}", f"spb{side}"], WF_MAX)
        tg[side] = (nn, pp)
    if "missize" in faults:   # a p-side stage A tree nfet drawn 1.5x wide
        nn = tg["p"][0]
        i = next(j for j, u in enumerate(nn) if u.dev == "tnp_a3")
        nn[i] = rl.Fet(**{**nn[i].__dict__, "wf": rl.g5(nn[i].wf * 1.5)})
    logic = [x for n, x in d.items() if x.kind in "np" and n not in used]
    pl = rl.Plan(cell.name, cell.pins)

    lad = {(st, side): rl.ResStack(_chain(sub, st, side)) for st in "ab" for side in "pn"}

    def lad_rows(side):
        return [[rl.Island("r", "vss", [lad[(st, side)]]) for st in row] for row in LADDER_ROWS]

    for r in lad_rows("p"):
        pl.row(*r)
    pl.row(rl.IsoGroup([rl.Island("n", "bnp", tg["p"][0])], nwell="vdd"))
    pl.row(rl.Island("p", "bpp", tg["p"][1]), x0=rl.ISO_RING)
    rl.logic_rows(pl, sub, logic, LOGIC_ROWS, gap=rl.COL)
    pl.row(rl.Island("p", "bpn", tg["n"][1]), x0=rl.ISO_RING)
    pl.row(rl.IsoGroup([rl.Island("n", "bnn", tg["n"][0])], nwell="vdd"))
    for r in reversed(lad_rows("n")):
        pl.row(*r)
    placed = pl.build()
    if "short" in faults:   # an m3 bar across the first two pins' trunks at the top edge
        c = placed.layout.cells[cell.name]
        ports = {p[0]: p for p in c.ports}
        a, b = ports[cell.pins[0]], ports[cell.pins[1]]
        c.rect("m3", a[2], a[3] + 200, b[4], a[3] + 700)
    placed.meta.update({"wells": 4})
    return placed


def run(spec, workdir=None, steps=None, faults=(), **overrides):
    from ..signoff import cellflow
    cell = Mute(spec, **overrides)
    placed = plan(cell, faults)
    return cellflow.run(placed, cell.netlist(), cell.name, workdir,
                        **({"steps": steps} if steps is not None else {}))


def island_area_um2(gds, top: str) -> float:
    """Area of the islands: every closed tap ring (65/44) filled, merged (µm²)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(top)
    tap = db.Region(c.begin_shapes_rec(ly.layer(65, 44))).merged()
    filled = db.Region()
    for p in tap.each():
        filled.insert(db.Polygon(list(p.each_point_hull())))
    return filled.merged().area() * ly.dbu ** 2


def report(spec, res, write: bool = True) -> tuple:
    """reports/layout/<config>/<cell>.md, JSON twin and PNG; write=False: (path, figures)."""
    from ..results import Figure
    from ..signoff import cellflow
    isl = island_area_um2(res.built.gds, res.placed.layout.top) / 1e6
    text = f"""Drawn by chimed/cells/mute_layout.py from the mute cell's subcircuit (chimed/signoff/rowlayout.py:
devices from poly over diffusion, every island in a closed tap ring, automatic m2/m3 channel
routing with m4 jumpers, pins on m3 at the top edge). Bottom to top: the p-side ladders (stage B,
then stage A; resistor stacks in ladder order, serpentine, series pieces adjacent), the p-side
transmission-gate nfets (bypass, shunt, both selection trees) with their well selector in ONE
isolated p-well (deep n-well), the p-side pfets with theirs in ONE n-well, the code logic
({LOGIC_ROWS} nfet/pfet row pair), the n-side pfets, the n-side isolated nfets and the n-side ladders.
body_mode "shared" ({res.placed.meta['wells']} wells). The islands alone (devices in their closed tap rings) cover {isl:.4f} mm²,
more than the budget ({spec.budget_area['mute'] * 1e6:g} mm²): 2 × 140 kΩ of res_high_po_1p41 and the wide gates (400 µm
bypass for THD at ss/−40 °C, 24 µm tree gates for the code error at the cold corners); the row
channels and the trunk zone take the rest of the bounding box. The former 16-tap design with its
4→16 decoder measured 0.021 mm². Meeting the budget would need narrower resistors
(res_high_po_0p35) and low-Vt gates, which rowlayout does not draw today."""
    figs = [Figure("mute islands (closed tap rings, filled)", spec.config, "layout", isl, "mm2",
                   None, "info")]
    return cellflow.report(res, spec, "Mute attenuator", text, "mute", png_size=(420, 860),
                           extra_figs=figs, write=write)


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
