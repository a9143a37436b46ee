"""Layout of the dead-time cell (input gating, delay line, 2-level mux, NAND/NOR requests).

Drawn from the DeadTime cell's rendered subcircuit by chimed.signoff.rowlayout: the nfets and
pfets grouped logic-style (rowlayout.auto_units: series stacks of NAND/NOR gates and the
transmission-gate pairs' shared nodes in one diffusion each, uncontacted inner nodes), in
netlist order, in ``N_ROWS`` pairs of rows (nfet row in a p-tap ring, pfet row in an n-tap ring
in its n-well), automatic channel routing, pins on m3 at the top edge.
"""
from __future__ import annotations

from ..signoff import rowlayout as rl
from .deadtime import DeadTime

N_ROWS = 2
FAULTS = ("missize", "open")


def plan(cell: DeadTime, faults: tuple[str, ...] = ()) -> rl.Placed:
    bad = set(faults) - set(FAULTS)
    if bad:
        raise KeyError(f"unknown faults {sorted(bad)}")
    sub = rl.parse_subckt(cell.netlist(), cell.name)
    pl = rl.Plan(cell.name, cell.pins)
    rl.logic_rows(pl, sub, list(sub.devices.values()), N_ROWS)
    if "missize" in faults:  # first delay-unit nfet drawn at L + 20 %
        for row in pl.rows:
            for isl in row:
                for i, u in enumerate(isl.units):
                    if "nda0" in getattr(u, "devs", [getattr(u, "dev", "")]):
                        isl.units[i] = type(u)(**{**u.__dict__, "l": rl.g5(u.l * 1.2)})
    placed = pl.build()
    if "open" in faults:  # the gp pin's trunk cut: remove its port label (pin not connected)
        c = placed.layout.cells[cell.name]
        c.ports = [p for p in c.ports if p[0] != "gp"]
    placed.meta["n_rows"] = N_ROWS
    return placed


def run(spec, workdir=None, steps=None, faults=(), **overrides):
    from ..signoff import cellflow
    cell = DeadTime(spec, **overrides)
    placed = plan(cell, faults)
    return cellflow.run(placed, cell.netlist(), cell.name, workdir,
                        **({"steps": steps} if steps is not None else {}))


def report(spec, res, write: bool = True) -> tuple:
    """reports/layout/<config>/<cell>.md, JSON twin and PNG; write=False: (path, figures)."""
    from ..signoff import cellflow
    m = res.placed.meta
    text = f"""Drawn by chimed/cells/deadtime_layout.py from the dead-time cell's subcircuit
(chimed/signoff/rowlayout.py: devices from poly over diffusion, every island in a closed tap ring,
automatic m2/m3 channel routing, pins on m3 at the top edge). Logic-style arrangement: NAND/NOR
stacks and parallel pairs share one diffusion (uncontacted inner nodes), in netlist order, in
{m['n_rows']} nfet/pfet row pairs. The delay units (L = 2 µm inverters) are single fingers; no matched pair
in this cell (the two mux paths are equal by construction: same devices, same order)."""
    return cellflow.report(res, spec, "Dead-time generator", text, "deadtime", write=write, instances=2)


def main(argv=None) -> int:
    import argparse
    from .. import spec as spec_mod
    from ..paths import SPECS
    ap = argparse.ArgumentParser(description="deadtime layout + sign-off + report")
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
