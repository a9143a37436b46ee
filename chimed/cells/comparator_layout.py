"""Layout of the PWM comparator (rail-to-rail input pairs, diode loads with cross-injection
mirrors, push-pull summing node, three inverters).

Drawn from the Comparator cell's rendered subcircuit by chimed.signoff.rowlayout:

* the ibias-gated nfet mirror (the ibias diode mb, the nfet tail m5, the pfet-bias sink mbp) as
  unit fingers of mbp's width, symmetric about mbp: mb m5 mb mbp mb m5 mb;
* the nfet input pair m1/m2 ABBA (one-finger units of half the device), its own p-tap ring; the
  pfet input pair m3/m4 ABBA in its own n-well (body tp, the pair's common source);
* the pfet diode loads and mirrors as unit fingers of half a diode: mpa/mpax ABBA; mpb and the
  ×k_out output source mxp in one common-centroid row (mpb's two units at mirrored positions);
  the pb-gated tail m6 around its diode mbpd;
* the nfet mirrors: mnb and the ×k_out output sink mxn in one common-centroid row (mnb in the
  middle), mna beside its mirror copy mnax (one unit each: adjacent, not common-centroid);
* the three inverters logic-style (rowlayout.auto_units).
Every island in a closed tap ring.
"""
from __future__ import annotations

from ..signoff import rowlayout as rl
from .comparator import Comparator

FAULTS = ("missize", "spacing")
TOP = "comparator"


def _abba(d, a, b):
    ua, ub = rl.fet_units(d[a], 2, nf=1), rl.fet_units(d[b], 2, nf=1)
    return [ua[0], ub[0], ub[1], ua[1]]


def _cc_row(d, big: str, small: str, unit_w: float) -> list:
    """Unit fingers of ``big`` with ``small``'s units at mirrored positions (1 unit: centre)."""
    nb = round(d[big].params["w"] / unit_w)
    ns = round(d[small].params["w"] / unit_w)
    ub, us = rl.fet_units(d[big], nb, nf=1), rl.fet_units(d[small], ns, nf=1)
    n = nb + ns
    if ns == 1:
        pos = {n // 2}
    elif ns == 2:
        q = max(1, nb // 4)
        pos = {q, n - 1 - q}
    else:
        raise ValueError(f"{small}: {ns} units")
    return [us.pop() if i in pos else ub.pop() for i in range(n)]


def plan(cell: Comparator, faults: tuple[str, ...] = ()) -> rl.Placed:
    bad = set(faults) - set(FAULTS)
    if bad:
        raise KeyError(f"unknown faults {sorted(bad)}")
    sub = rl.parse_subckt(cell.netlist(), TOP)
    d = sub.devices
    # ibias-gated nfet mirror, unit = mbp's width
    wu = d["mbp"].params["w"]
    if abs(d["mbp"].params["l"] - d["mb"].params["l"]) > 1e-9 or \
            abs(d["m5"].params["l"] - d["mb"].params["l"]) > 1e-9:
        raise ValueError("mb, m5, mbp: equal L expected")
    cnt = {n: round(d[n].params["w"] / wu) for n in ("mb", "m5")}
    pool = {n: rl.fet_units(d[n], cnt[n], nf=1) for n in cnt}
    pool["mbp"] = rl.fet_units(d["mbp"], 1, nf=1)
    half = []
    for k in range(max(cnt.values())):
        for n in ("mb", "m5"):
            if 2 * (k + 1) <= cnt[n]:
                half.append(n)
    order = half + ["mbp"] + half[::-1]
    if any(order.count(n) != cnt[n] for n in cnt):
        raise ValueError(f"nb mirror: unit counts {cnt} not even")
    nmir = [pool[n].pop() for n in order]
    npair = _abba(d, "m1", "m2")
    if "missize" in faults:      # one m1 unit drawn 50 % wider
        npair[0] = rl.Fet(**{**npair[0].__dict__, "wf": rl.g5(npair[0].wf * 1.5)})
    ppair = _abba(d, "m3", "m4")
    # pfet side: diode loads and mirrors (unit = half a diode)
    wpu = d["mpa"].params["w"] / 2
    pa_row = _abba(d, "mpa", "mpax")
    pb_row = _cc_row(d, "mxp", "mpb", wpu)
    m6u = rl.fet_units(d["m6"], round(d["m6"].params["w"] / d["mbpd"].params["w"]), nf=1)
    ptail = m6u[:len(m6u) // 2] + rl.fet_units(d["mbpd"], 1, nf=1) + m6u[len(m6u) // 2:]
    # nfet mirrors (unit = mnb's width)
    nb_row = _cc_row(d, "mxn", "mnb", d["mnb"].params["w"]) + \
        rl.fet_units(d["mna"], 1, nf=1) + rl.fet_units(d["mnax"], 1, nf=1)
    done = {"mb", "m5", "mbp", "m1", "m2", "m3", "m4", "mpa", "mpax", "mpb", "mxp", "m6",
            "mbpd", "mxn", "mnb", "mna", "mnax"}
    logic = [x for n, x in d.items() if n not in done]
    ln = rl.auto_units([x for x in logic if x.kind == "n"], sub, body="vss")
    lp = rl.auto_units([x for x in logic if x.kind == "p"], sub, body="vdd")
    tp = d["m3"].nets[3]
    pl = rl.Plan(TOP, cell.pins)
    pl.row(rl.Island("n", "vss", npair), rl.Island("n", "vss", nb_row + ln))
    pl.row(rl.Island("n", "vss", nmir))
    pl.row(rl.Island("p", tp, ppair), rl.Island("p", "vdd", ptail + pa_row))
    pl.row(rl.Island("p", "vdd", pb_row + lp))
    placed = pl.build()
    if "spacing" in faults:      # m1 0.10 µm right of the bottom row's left ring side
        placed.layout.cells[TOP].rect("m1", 245, 2000, 445, 3000)
    placed.meta.update({"rows": {
        "nfet pair": [u.dev for u in npair], "ibias mirror": [u.dev for u in nmir],
        "nfet mirrors": [u.dev for u in nb_row], "pfet pair": [u.dev for u in ppair],
        "pfet tail": [u.dev for u in ptail], "pfet mirror pa": [u.dev for u in pa_row],
        "pfet mirror pb": [u.dev for u in pb_row]}})
    return placed


def run(spec, workdir=None, steps=None, faults=(), **overrides):
    from ..signoff import cellflow
    cell = Comparator(spec, **overrides)
    placed = plan(cell, faults)
    return cellflow.run(placed, cell.netlist(), TOP, workdir,
                        **({"steps": steps} if steps is not None else {}))


def report(spec, res, write: bool = True) -> tuple:
    """reports/layout/<config>/<cell>.md, JSON twin and PNG; write=False: (path, figures)."""
    from ..results import Figure
    from ..signoff import cellflow
    rows = res.placed.meta["rows"]
    lines = "\n".join(f"    {k:15s} {' '.join(v)}" for k, v in rows.items())
    text = f"""Drawn by chimed/cells/comparator_layout.py from the comparator's subcircuit
(chimed/signoff/rowlayout.py: devices from poly over diffusion, every island in a closed tap ring,
automatic m2/m3 channel routing with m4 jumpers, pins on m3 at the top edge). Unit orders:

{lines}

Input pairs ABBA (the pfet pair in its own n-well, body tp); mpa/mpax ABBA; mpb and mnb at the
common centroid of their ×k_out output copies mxp/mxn; the pb tail around its diode; the ibias
mirror symmetric about mbp. mna and mnax are one 0.5 µm unit each: drawn adjacent (no common
centroid possible in one row). The inverters logic-style. The cell is used twice (leg a and b):
the budget pwm_comparators covers both, so the table compares twice this cell's area with it."""
    b = res.built
    budget = spec.budget_area.get("pwm_comparators")
    figs = [Figure("two comparators' area (2 × bounding box)", spec.config, "layout",
                   2 * b.area_um2 * 1e-6, "mm2", budget * 1e6 if budget else None,
                   "max" if budget else "info", "budget.area.pwm_comparators")]
    return cellflow.report(res, spec, "PWM comparator", text, None, extra_figs=figs, write=write)


def main(argv=None) -> int:
    import argparse
    from .. import spec as spec_mod
    from ..paths import SPECS
    ap = argparse.ArgumentParser(description="comparator layout + sign-off + report")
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
