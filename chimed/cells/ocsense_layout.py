"""Layout of the over-current sense cell (replica stack, reference mirror, comparator, flag logic).

Drawn from the OcSense cell's rendered subcircuit by chimed.signoff.rowlayout:

* the replica: m_stack nfets (normally one: a minimum-width nfet of long L, sized from the
  measured table in chimed/cells/ocsense.py) in series in ONE diffusion (no contact between the
  gates), in its own p-tap guard ring — the sense device.  It is drawn here, in
  this cell (chimed/cells/bridge_layout.py does not draw a sense FET); at the core's assembly
  the cell goes beside the bridge's nfet array so that the replica sits next to the device it
  copies (stated: not done here);
* the reference mirror: the bias diode pb, the replica's source pr and the comparator tail pt
  as unit fingers of the diode's width, pr's units around the diode (common centroid);
* the comparator: input pfets i1/i2 ABBA (half-width units), nfet mirror l1/l2 ABBA;
* the reset switch, the inverters and the NOR gate logic-style (rowlayout.auto_units).
"""
from __future__ import annotations

from ..signoff import rowlayout as rl
from .ocsense import OcSense

FAULTS = ("missize",)


def plan(cell: OcSense, faults: tuple[str, ...] = ()) -> rl.Placed:
    bad = set(faults) - set(FAULTS)
    if bad:
        raise KeyError(f"unknown faults {sorted(bad)}")
    sub = rl.parse_subckt(cell.netlist(), cell.name)
    d = sub.devices
    stack = sorted((n for n in d if n.startswith("r") and n[1:].isdigit()), key=lambda n: int(n[1:]))
    # the chain from vss upwards: r(last) has source vss ... r0 has drain rep
    chain = [d[n] for n in reversed(stack)]
    rep = rl.series_unit(chain)
    if "missize" in faults:   # replica drawn at its L + 20 %
        rep = rl.Fet(**{**rep.__dict__, "l": rl.g5(rep.l * 1.2)})
    # reference mirror, unit = the diode's width
    wu = d["pb"].params["w"]
    nu = {n: round(d[n].params["w"] / wu) for n in ("pb", "pr", "pt")}
    mir = {n: rl.fet_units(d[n], nu[n], nf=1) for n in nu}
    half = nu["pr"] // 2
    mrow = mir["pr"][:half] + mir["pb"] + mir["pt"] + mir["pr"][half:]
    # comparator pairs ABBA
    i1, i2 = rl.fet_units(d["i1"], 2, nf=1), rl.fet_units(d["i2"], 2, nf=1)
    l1, l2 = rl.fet_units(d["l1"], 2, nf=1), rl.fet_units(d["l2"], 2, nf=1)
    pair_p = [i1[0], i2[0], i2[1], i1[1]]
    pair_n = [l1[0], l2[0], l2[1], l1[1]]
    done = set(stack) | set(nu) | {"i1", "i2", "l1", "l2"}
    rest = [x for n, x in d.items() if n not in done]
    rn = rl.auto_units([x for x in rest if x.kind == "n"], sub, body="vss")
    rp = rl.auto_units([x for x in rest if x.kind == "p"], sub, body="vdd")
    pl = rl.Plan(cell.name, cell.pins)
    pl.row(rl.Island("n", "vss", [rep]), rl.Island("n", "vss", pair_n + rn))
    pl.row(rl.Island("p", "vdd", mrow + pair_p + rp))
    placed = pl.build()
    placed.meta.update({"replica_gates": len(stack), "replica_w": d[stack[0]].params["w"],
                        "replica_l": d[stack[0]].params["l"], "mirror_row": [u.dev for u in mrow]})
    return placed


def run(spec, workdir=None, steps=None, faults=(), **overrides):
    from ..signoff import cellflow
    cell = OcSense(spec, **overrides)
    placed = plan(cell, faults)
    return cellflow.run(placed, cell.netlist(), cell.name, workdir,
                        **({"steps": steps} if steps is not None else {}))


def report(spec, res, write: bool = True) -> tuple:
    """reports/layout/<config>/<cell>.md, JSON twin and PNG; write=False: (path, figures)."""
    from ..signoff import cellflow
    m = res.placed.meta
    text = f"""Drawn by chimed/cells/ocsense_layout.py from the over-current sense cell's subcircuit
(chimed/signoff/rowlayout.py: devices from poly over diffusion, every island in a closed tap ring,
automatic m2/m3 channel routing with m4 jumpers, pins on m3 at the top edge). The replica — {m['replica_gates']}
nfet(s) W = {m['replica_w']:g} µm, L = {m['replica_l']:g} µm in series (sized from measured kit data,
chimed/cells/ocsense.py) — is one diffusion with {m['replica_gates']} gate(s) in its own p-tap guard
ring. The bridge layout (chimed/cells/bridge_layout.py) draws no sense FET: the replica is here, and
the cell is to be placed beside the bridge's nfet array when the core is assembled (not done
here). Reference mirror row: {' '.join(m['mirror_row'])} (pr around the diode); comparator input pair
and nfet mirror ABBA; reset switch, inverters and NOR logic-style."""
    return cellflow.report(res, spec, "Over-current sense", text, "oc_sense", write=write, instances=2)


def main(argv=None) -> int:
    import argparse
    from .. import spec as spec_mod
    from ..paths import SPECS
    ap = argparse.ArgumentParser(description="ocsense layout + sign-off + report")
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
