"""Over-current sense bench: trip current per corner and in Monte Carlo, flag delay, false
flags while switching, supply current.

The cell (cells.ocsense.OcSense) senses one leg's power nfet (cells.bridge.Bridge's bridge_leg),
both gates at the supply (nfet on, pfet off) as the drivers hold them; an ideal current source
pushes the load current into OUT; the bias current I_B is an ideal sink on ibn.

* trip current: the load current ramped slowly (0 → 2 × the window's top in 100 µs; a DC sweep
  needs source stepping at every point), the current where `oc` rises through V_DD/2;
* Monte Carlo: tt_mm (device mismatch), ``setseed`` + ``mc_source`` per sample, spec.mc_seed,
  spec.mc_ci_samples (mc_full_samples for the full form), split over parallel decks with
  seeds mc_seed + deck index;
* flag delay: load current stepped from 0 to 1.5 × the designed trip current in 10 ns;
* switching: the gates switch as in BD idle (50 %, 5 ns dead time) with the largest normal
  peak current flowing: `oc` must stay low; with no load current the cell's mean supply current.

Replica characterisation (the measured kit data the cell's K comes from, and its tracking over
the corners): ``replica_table`` and ``tracking`` (template spice/ocsense_replica.spice.j2), single
devices with their gates at the supply and one swept drain voltage.

``python -m chimed.benches.ocsense_bench <config> [--full]``;
``python -m chimed.benches.ocsense_bench [<config> ...] --table`` prints the replica table the cell
holds (the power device at the lengths it holds and at each configuration's bridge L and finger);
``python -m chimed.benches.ocsense_bench <config> --tracking [--full]`` prints the tracking table.
"""
from __future__ import annotations

import argparse
import time
from pathlib import Path

import numpy as np

from ..cells.bridge import Bridge
from ..cells.ocsense import OcSense, i_peak_max
from ..ngspice import run_many
from ..render import render
from ..results import Figure
from ..spec import Corner, Spec
from . import corner_header

SUBDIR = "cells/ocsense"
MC_PER_DECK = 10
# power nfet of the replica decks: NF_P of the bridge's fingers at its L (R_on·W does not depend
# on the finger count; it does on the finger's width: at L = 0.18 µm 3.5 µm fingers give 2 % more
# than 5 µm ones)
NF_P = 20


def _replica_deck(c: Corner, mode: str, stacks: list[tuple[int, float, float]], l_p: float,
                  w_f: float, v_hi: float = 0.32, **kw) -> str:
    from ..cells.driver import fet
    return render("spice/ocsense_replica.spice.j2", mode=mode, corner=c.name,
                  header=corner_header(c), fet=fet, w_p=NF_P * w_f, nf_p=NF_P, l_p=l_p,
                  stacks=stacks, v_lo=0.0, v_hi=v_hi, v_step=0.001, **kw)


def replica_table(w_r: float, ls: tuple[float, ...], vs: tuple[float, ...], l_p: float = 0.15,
                  corner: Corner | None = None, m: int = 1, w_f: float = 5.0
                  ) -> tuple[list[float], list[list[float]]]:
    """Measured at one corner (tt, 1.8 V, 27 °C by default): the power nfet's R_on·W (Ω·µm) at
    L = l_p, fingers w_f wide, at each drain voltage of vs, and the resistance (Ω) of m nfets in
    series, each W = w_r, L = each of ls, at each drain voltage across the stack:
    (rho_p[v], r[l][v])."""
    c = corner or Corner("tt", 1.8, 27.0)
    deck = _replica_deck(c, "table", [(m, w_r, l) for l in ls], l_p, w_f, vs=vs)
    name = f"rep_table_{c.name}_lp{l_p:g}_wf{w_f:g}_m{m}"
    r = run_many([(name, deck)], subdir=SUBDIR)[0]
    rho = [v / r[f"ip_{j}"] * NF_P * w_f for j, v in enumerate(vs)]
    res = [[v / r[f"ir_{i}_{j}"] for j, v in enumerate(vs)] for i in range(len(ls))]
    return rho, res


def tracking(spec: Spec, corners: list[Corner], cell: OcSense | None = None,
             i_ref: float | None = None, tag: str = "") -> dict[str, float]:
    """Trip current per corner of an ideal comparator with an ideal reference current: the
    replica (the cell's stack) carries I_ref at V*, the power nfet (the bridge's W, L and finger)
    carries I_trip at V*.  The replica's tracking of the power device, nothing else.  The drain
    is swept to 0.8 V: at the hot, low-supply corners V* is well above its nominal value."""
    cell = cell or OcSense(spec)
    p = cell.params
    i_ref = i_ref if i_ref is not None else p["n_ref"] * p["i_b"]
    st = [(p["m_stack"], p["w_u"], p["l_u"])]
    decks = [(f"{tag}rep_trk_{c.name}", _replica_deck(c, "track", st, p["l"], p["w_finger"],
                                                      v_hi=0.8, i_ref=i_ref))
             for c in corners]
    res = {r.name: r for r in run_many(decks, subdir=SUBDIR)}
    w_p = NF_P * p["w_finger"]
    return {c.name: res[f"{tag}rep_trk_{c.name}"]["ip_0"] * p["w_power"] / w_p for c in corners}


def _deck(spec: Spec, c: Corner, cell: OcSense, mode: str, mismatch: bool = False, **kw) -> str:
    period = 1.0 / spec.carrier_hz
    lo, hi = cell.limits()[0].limit, cell.limits()[1].limit
    args = dict(mode=mode, corner=c.name, header=corner_header(c, mismatch),
                bridge=Bridge(spec).netlist(), ocsense=cell.netlist(), i_b=cell.params["i_b"],
                vdd=c.supply, i_max=2.0 * hi, t_ramp=100e-6, period=period, t_e=0.5e-9,
                dead=5e-9, t_on_n=0.25 * period, t_stop=0.25 * period + 2 * period,
                i_load=0.0, t_step=1e-6, i_step=1.5 * cell.i_trip_design)
    args.update(kw)
    return render("spice/bench_oc.spice.j2", **args)


def run(spec: Spec, corners: list[Corner] | None = None, full: bool = False,
        cell: OcSense | None = None, tag: str = "", mc: bool = True) -> list[Figure]:
    corners = corners or (spec.all_corners if full else spec.ci_corners)
    cell = cell or OcSense(spec)
    lim = {l.name: l for l in cell.limits()}
    decks = []
    for c in corners:
        decks += [(f"{tag}oc_dc_{c.name}", _deck(spec, c, cell, "dc")),
                  (f"{tag}oc_delay_{c.name}", _deck(spec, c, cell, "delay")),
                  (f"{tag}oc_sw_{c.name}", _deck(spec, c, cell, "sw", i_load=i_peak_max(spec))),
                  (f"{tag}oc_idle_{c.name}", _deck(spec, c, cell, "sw", i_load=0.0))]
    n_mc = spec.mc_full_samples if full else spec.mc_ci_samples
    mc_corner = Corner("tt", spec.supply_nom, 27.0)
    if mc:
        for j, first in enumerate(range(0, n_mc, MC_PER_DECK)):
            n = min(MC_PER_DECK, n_mc - first)
            decks.append((f"{tag}oc_mc{j}", _deck(spec, mc_corner, cell, "mc", mismatch=True,
                                                  seed=spec.mc_seed + j, n_samples=n,
                                                  first=first)))
    res = {r.name: r for r in run_many(decks, subdir=SUBDIR)}
    figs, cfg = [], spec.config
    for c in corners:
        it = res[f"{tag}oc_dc_{c.name}"].meas.get("itrip", float("nan"))
        figs += [Figure("trip current", cfg, c.name, it, "A", lim["trip_min"].limit, "min",
                        lim["trip_min"].reason),
                 Figure("trip current (max)", cfg, c.name, it, "A", lim["trip_max"].limit, "max",
                        lim["trip_max"].reason),
                 Figure("flag delay at 1.5 × design trip", cfg, c.name,
                        res[f"{tag}oc_delay_{c.name}"].meas.get("delay", float("nan")), "s",
                        lim["flag_delay"].limit, "max", lim["flag_delay"].reason),
                 Figure("oc max while switching at the normal peak current", cfg, c.name,
                        res[f"{tag}oc_sw_{c.name}"]["oc_max"] / c.supply, "V/VDD",
                        lim["false_flag"].limit, "max", lim["false_flag"].reason),
                 Figure("I ocsense (1 leg, BD idle)", cfg, c.name,
                        res[f"{tag}oc_idle_{c.name}"]["i_avg"], "A", lim["idle_current"].limit,
                        "max", lim["idle_current"].reason)]
    if mc:
        trips = []
        for r in res.values():
            if r.name.startswith(f"{tag}oc_mc"):
                trips += [v for k, v in r.meas.items() if k.startswith("itrip_")]
        trips = np.asarray(trips, dtype=float)
        if trips.size != n_mc or not np.all(np.isfinite(trips)):
            from ..ngspice import SimulationError
            raise SimulationError(f"Monte Carlo gave {np.isfinite(trips).sum()} valid trip "
                                  f"currents of {n_mc}")
        mcn = f"{mc_corner.name} MC×{n_mc}"
        figs += [Figure("MC trip current min", cfg, mcn, float(trips.min()), "A",
                        lim["trip_min"].limit, "min", lim["trip_min"].reason),
                 Figure("MC trip current max", cfg, mcn, float(trips.max()), "A",
                        lim["trip_max"].limit, "max", lim["trip_max"].reason),
                 Figure("MC trip current mean", cfg, mcn, float(trips.mean()), "A"),
                 Figure("MC trip current sigma/mean", cfg, mcn,
                        float(trips.std(ddof=1) / trips.mean()), "")]
    return figs


def report(spec: Spec, full: bool = False) -> Path:
    from .cellreport import write_cell_report
    corners = spec.all_corners if full else spec.ci_corners
    t0 = time.monotonic()
    figs = run(spec, corners, full)
    wall = time.monotonic() - t0
    cell = OcSense(spec)
    p = cell.params
    lo, hi = cell.limits()[0].limit, cell.limits()[1].limit
    intro = f"""
Over-current sense of a leg's power nfet (`ocsense`, pins and scheme in chimed/cells/ocsense.py).
Sense FET per Colli-Menchi 2015, §3.3.5, eq. 3.44, here a replica
K = {cell.k_ratio:.4g} times weaker than the power nfet ({p['m_stack']} nfet(s) W = {p['w_u']:g} µm,
L = {p['l_u']:g} µm in series, gate on the power gate; K = R_replica/R_on at the trip voltage from the
measured table in chimed/cells/ocsense.py, the power nfet {p['w_power']:g} µm at L = {p['l']:g} µm).  It
carries I_ref = {p['n_ref']} × I_B = {p['n_ref'] * p['i_b'] * 1e6:.2g} µA; a pfet-input comparator flags
V(OUT) > V(rep) ⇔ I > K·I_ref = {cell.i_trip_design:.3f} A (design).  Trip window {lo:.3f}–{hi:.3f} A:
above 1.2 × the largest normal peak V_DD,max/R_L = {i_peak_max(spec):.3f} A (≥ the P10 % peak), below
3 × it (power nfet still in triode, output metal sized for it).  The design trip sits at the
window's geometric middle divided by the middle of the measured corner span (replica tracking ×
the bias block's I_B, table and error budget in chimed/cells/ocsense.py); the figures below use
an ideal I_B = {p['i_b'] * 1e6:.2g} µA, so the bias block's spread (×0.80…×1.245 over the corners) adds
to them.  Only the low-side current is sensed; the two legs' flags are ORed at the top level.
"""
    return write_cell_report("ocsense", spec.config, intro, figs, [c.name for c in corners],
                             timing={"ocsense bench (wall)": wall})


def main(argv=None) -> int:
    from .. import spec as spec_mod
    ap = argparse.ArgumentParser()
    ap.add_argument("config", nargs="*", default=["earpiece"])
    ap.add_argument("--full", action="store_true")
    ap.add_argument("--table", action="store_true",
                    help="print the replica table the cell holds (tt, 1.8 V, 27 °C), the power "
                         "device at the lengths it holds and at the bridge's of each config")
    ap.add_argument("--tracking", action="store_true",
                    help="print the replica's tracking (ideal comparator) over the corners")
    a = ap.parse_args(argv)
    if a.table:
        from ..cells import ocsense as ocm
        # the power device at each length the table holds (with the finger it was measured
        # with) and at the bridge's length and finger of each configuration given
        power = dict(ocm.RHO_P_FINGER)
        for c in a.config:
            b = Bridge(spec_mod.load(c)).params
            power[round(b["l"], 4)] = round(b["w_n"] / b["nf_n"], 3)
        print("RHO_P = {")
        for l_p, w_f in sorted(power.items()):
            rho, _ = replica_table(ocm.W_REP, ocm.TABLE_L[:1], ocm.TABLE_V, l_p=l_p, w_f=w_f)
            print(f"    {l_p:g}: {tuple(round(x, 1) for x in rho)},  # fingers {w_f:g} µm")
        print("}")
        print("R_REP = {")
        for m in sorted(ocm.R_REP):
            print(f"    {m}: (")
            _, r = replica_table(ocm.W_REP, ocm.TABLE_L, ocm.TABLE_V, m=m)
            for l, row in zip(ocm.TABLE_L, r):
                print(f"        ({', '.join(f'{x / 1e3:.3f}' for x in row)}),  # L = {l:g}")
            print("    ),")
        print("}")
        return 0
    for c in a.config:
        if a.tracking:
            s = spec_mod.load(c)
            cs = s.all_corners if a.full else s.ci_corners
            t = tracking(s, cs)
            nom = OcSense(s).i_trip_design
            for k, v in t.items():
                print(f"{c} {k}: {v:.4f} A  ({v / nom:.3f} of K·I_ref = {nom:.4f} A)")
            continue
        print(f"wrote {report(spec_mod.load(c), a.full)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
