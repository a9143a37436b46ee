"""Layout of the tapered gate-driver chains drv_n and drv_p (one per power gate of a leg).

Drawn from each Driver cell's rendered subcircuit by chimed.signoff.rowlayout: one nfet row (in a
p-tap ring) and one pfet row (in an n-tap ring in its n-well), stages left to right in chain
order (stage k's output next to stage k+1's gate); each stage one device of nf fingers at most
``WF_MAX`` µm wide, sources on the ring side (m2 bar to the ring), drains on an m2 bar; automatic
channel routing, pins on m3 at the top edge.
"""
from __future__ import annotations

from ..signoff import rowlayout as rl
from .driver import Driver

WF_MAX = 5.0
KINDS = ("n", "p")
FAULTS = ("missize",)


def plan(cell: Driver, faults: tuple[str, ...] = ()) -> rl.Placed:
    bad = set(faults) - set(FAULTS)
    if bad:
        raise KeyError(f"unknown faults {sorted(bad)}")
    sub = rl.parse_subckt(cell.netlist(), cell.name)
    devs = list(sub.devices.values())
    n_units = [rl.fet_units(d, 1, wf_max=WF_MAX)[0] for d in devs if d.kind == "n"]
    p_units = [rl.fet_units(d, 1, wf_max=WF_MAX)[0] for d in devs if d.kind == "p"]
    if "missize" in faults:  # last nfet stage drawn with 2 fingers fewer
        u = n_units[-1]
        n_units[-1] = rl.Fet(**{**u.__dict__, "nf": u.nf - 2})
    pl = rl.Plan(cell.name, cell.pins)
    pl.row(rl.Island("n", "vss", n_units))
    pl.row(rl.Island("p", "vdd", p_units))
    placed = pl.build()
    placed.meta["fingers"] = {u.dev: (u.nf, u.wf / 1000) for u in n_units + p_units}
    return placed


def run(spec, kind: str = "n", workdir=None, steps=None, faults=(), **overrides):
    from ..signoff import cellflow
    cell = Driver(spec, kind, **overrides)
    placed = plan(cell, faults)
    return cellflow.run(placed, cell.netlist(), cell.name, workdir,
                        **({"steps": steps} if steps is not None else {}))


def report(spec, res, write: bool = True) -> tuple:
    """reports/layout/<config>/<cell>.md, JSON twin and PNG; write=False: (path, figures)."""
    from ..signoff import cellflow
    f = res.placed.meta["fingers"]
    fingers = ", ".join(f"{k} {n}×{w:g} µm" for k, (n, w) in f.items())
    text = f"""Drawn by chimed/cells/driver_layout.py from the {res.top} subcircuit
(chimed/signoff/rowlayout.py: devices from poly over diffusion, every island in a closed tap ring,
automatic m2/m3 channel routing with m4 jumpers, pins on m3 at the top edge). One nfet row and
one pfet row, the stages in chain order; fingers: {fingers}. The budget row (drivers) covers both
chains of a leg pair."""
    return cellflow.report(res, spec, f"Gate driver {res.top}", text, None, write=write)


def main(argv=None) -> int:
    import argparse
    from .. import spec as spec_mod
    from ..paths import SPECS
    ap = argparse.ArgumentParser(description="driver layouts + sign-off + reports")
    ap.add_argument("--config", action="append", default=None)
    a = ap.parse_args(argv)
    ok = True
    for cfg in a.config or ["earpiece"]:
        s = spec_mod.load(SPECS / f"{cfg}.yaml")
        for k in KINDS:
            res = run(s, k)
            path, figs = report(s, res)
            ok &= res.clean
            print(path, "clean" if res.clean else "NOT CLEAN", res.times)
    return 0 if ok else 1


if __name__ == "__main__":
    raise SystemExit(main())
