"""Tapered-driver bench: delay, gate edges, energy per cycle, shoot-through inside the chains.

One complete leg (cells.bridge.Leg) in BD idle at the carrier, 50 % duty, dead-time code
bridge_bench.DEFAULT_CODE, so each chain drives its real power gate.  Per chain (pfet gate PG,
nfet gate NG) and corner, from the second of two periods:

* delay from the chain input (dead-time cell output) to the power gate at V_DD/2, both edges;
* 10–90 % rise and fall at the power gate;
* crowbar fraction: Σ_stages ∫ min(I_d,n, I_d,p) dt over the period, while the stage's input is
  away from both rails (by GATE_ON_V; with the input at a rail the current is leakage, reported
  apart), divided by the charge the chain's pfets deliver, Σ_stages ∫ I_d,p dt (channel
  currents; over a full period the capacitive currents integrate to zero);
* energy per carrier cycle and mean current of the driver supply of the leg (both chains:
  power-gate charge + the chains' own charge + crowbar).

For comparison the hand analysis's minimum-PDP chain (chimed/hand/taper.py) is run at the
nominal corner (information rows).

``python -m chimed.benches.driver_bench <config> [--full]``
"""
from __future__ import annotations

import argparse
import time
from pathlib import Path

import numpy as np

from ..cells.bridge import Leg, hand_defaults
from ..cells.driver import stage_widths
from ..ngspice import run_many
from ..results import Figure
from ..spec import Corner, Spec
from . import bridge_bench as bb

SUBDIR = "cells/driver"


def _stage_vecs(chain: str, n: int) -> list[tuple[str, str, str]]:
    out = []
    for k in range(1, n + 1):
        out.append((f"{chain}n{k}", f"@m.xa.xd{chain}.xn{k}.msky130_fd_pr__nfet_01v8[id]",
                    f"@m.xa.xd{chain}.xp{k}.msky130_fd_pr__pfet_01v8[id]"))
    return out


def _deck(spec: Spec, c: Corner, leg: Leg, name: str):
    saves = ["v(xa.gpi)", "v(xa.gni)", "v(pga)", "v(nga)", "i(vdd)"]
    lets, data = [], ["v(xa.gpi)", "v(xa.gni)", "v(pga)", "v(nga)"]
    for chain, drv in (("p", leg.drv_p), ("n", leg.drv_n)):
        for k in range(1, drv.n_stages):
            saves.append(f"v(xa.xd{chain}.s{k})")
            data.append(f"v(xa.xd{chain}.s{k})")
        for tag, vn, vp in _stage_vecs(chain, drv.n_stages):
            saves += [vn, vp]
            lets += [(f"i{tag}", vn), (f"i{tag.replace(chain + 'n', chain + 'p', 1)}", vp)]
            data += [f"i{tag}", f"i{tag.replace(chain + 'n', chain + 'p', 1)}"]
    return (name, bb.tran_deck(spec, c, leg, ("a",), bb.DEFAULT_CODE, saves, data, lets,
                               [("i_drv", "-i(vdd)")], title="tapered drivers of one leg"))


def measure(spec: Spec, res, corner: Corner, leg: Leg) -> dict:
    period = 1.0 / spec.carrier_hz
    tm0 = 0.25 * period + period
    d = bb.load_data(res)
    t, vdd = d["time"], corner.supply
    h = vdd / 2
    out = {"i_drv": res["i_drv"], "e_cycle": res["i_drv"] * vdd * period}
    for chain, drv, vin, vout in (("p", leg.drv_p, "v(xa.gpi)", "v(pga)"),
                                  ("n", leg.drv_n, "v(xa.gni)", "v(nga)")):
        inv = drv.inverting
        # the gate's rising edge (output) and the chain input edge that causes it
        d_r = []
        for rising_out, after in ((True, tm0), (False, tm0)):
            t_out = bb.cross(t, d[vout], h, rising_out, after, f"{chain} gate")
            t_in = max(bb.crossings(t, d[vin], h, rising_out != inv)[
                bb.crossings(t, d[vin], h, rising_out != inv) <= t_out])
            d_r.append(t_out - t_in)
        out[f"{chain}_delay_rise"], out[f"{chain}_delay_fall"] = d_r
        out[f"{chain}_edge_rise"] = bb.edge_time(t, d[vout], 0, vdd, True, tm0, f"{chain} gate")
        out[f"{chain}_edge_fall"] = bb.edge_time(t, d[vout], 0, vdd, False, tm0, f"{chain} gate")
        m = (t >= tm0 - 0.1 * period) & (t <= tm0 + 0.9 * period)
        q_cb = q_sup = q_leak = 0.0
        for k in range(1, drv.n_stages + 1):
            i_n, i_p = np.abs(d[f"i{chain}n{k}"]), np.abs(d[f"i{chain}p{k}"])
            v_g = d[vin] if k == 1 else d[f"v(xa.xd{chain}.s{k - 1})"]
            # crowbar only while the stage's input is away from both rails; with the input at a
            # rail the through-current is the off device's leakage (counted apart)
            mid = (v_g > bb.GATE_ON_V) & (v_g < vdd - bb.GATE_ON_V)
            both = np.minimum(i_n, i_p)
            q_cb += float(np.trapezoid((both * mid)[m], t[m]))
            q_leak += float(np.trapezoid((both * ~mid)[m], t[m]))
            q_sup += float(np.trapezoid(i_p[m], t[m]))
        out[f"{chain}_crowbar"] = q_cb / q_sup
        out[f"{chain}_leak"] = q_leak / period
        out[f"{chain}_q_supply"] = q_sup
    return out


def run(spec: Spec, corners: list[Corner] | None = None, full: bool = False,
        leg: Leg | None = None, tag: str = "", reference: bool = True) -> list[Figure]:
    corners = corners or (spec.all_corners if full else spec.ci_corners)
    leg = leg or Leg(spec)
    decks = [_deck(spec, c, leg, f"{tag}drv_{c.name}") for c in corners]
    ref_leg = None
    if reference:
        h = hand_defaults(spec)
        n, u = int(h["n_stages"]), float(h["taper"])
        ref_leg = Leg(spec, drv_p={"wn": stage_widths(h["w_pfet_um"], n, u, h["beta"])},
                      drv_n={"wn": stage_widths(h["w_nfet_um"], n, u, h["beta"])},
                      dt={"invert": n % 2 == 1})
        decks.append(_deck(spec, corners[0], ref_leg, f"{tag}drv_hand_{corners[0].name}"))
    res = {r.name: r for r in run_many(decks, subdir=SUBDIR)}
    lim = {l.name: l for l in leg.drv_n.limits()}
    figs, cfg = [], spec.config
    for c in corners:
        m = measure(spec, res[f"{tag}drv_{c.name}"], c, leg)
        for chain, gate in (("p", "PG"), ("n", "NG")):
            for e in ("rise", "fall"):
                figs.append(Figure(f"{gate} chain delay ({gate} {e})", cfg, c.name,
                                   m[f"{chain}_delay_{e}"], "s", lim["delay"].limit, "max",
                                   lim["delay"].reason))
            for e in ("rise", "fall"):
                figs.append(Figure(f"{gate} {e} 10-90", cfg, c.name, m[f"{chain}_edge_{e}"], "s",
                                   lim["edge_10_90"].limit, "max", lim["edge_10_90"].reason))
            figs.append(Figure(f"{gate} chain crowbar fraction", cfg, c.name,
                               m[f"{chain}_crowbar"], "", lim["chain_shoot_fraction"].limit,
                               "max", lim["chain_shoot_fraction"].reason))
            figs.append(Figure(f"{gate} chain static leakage", cfg, c.name, m[f"{chain}_leak"],
                               "A", note="through-current with the stage inputs at a rail"))
        figs += [Figure("driver energy per cycle (1 leg)", cfg, c.name, m["e_cycle"], "J"),
                 Figure("driver supply current (1 leg)", cfg, c.name, m["i_drv"], "A",
                        note="power-gate charge + chains + crowbar; the drivers_bridge budget "
                             "is checked in the bridge bench")]
    if ref_leg is not None:
        c = corners[0]
        m = measure(spec, res[f"{tag}drv_hand_{c.name}"], c, ref_leg)
        n = ref_leg.drv_n.n_stages
        figs += [Figure(f"hand chain (N={n}): driver supply current (1 leg)", cfg, c.name,
                        m["i_drv"], "A", note="reference: chimed/hand/taper.py minimum-PDP chain"),
                 Figure(f"hand chain (N={n}): NG fall 10-90", cfg, c.name, m["n_edge_fall"], "s"),
                 Figure(f"hand chain (N={n}): PG rise 10-90", cfg, c.name, m["p_edge_rise"], "s"),
                 Figure(f"hand chain (N={n}): NG crowbar fraction", cfg, c.name, m["n_crowbar"],
                        ""),
                 Figure(f"hand chain (N={n}): PG crowbar fraction", cfg, c.name, m["p_crowbar"],
                        "")]
    return figs


def report(spec: Spec, full: bool = False) -> Path:
    from .cellreport import write_cell_report
    corners = spec.all_corners if full else spec.ci_corners
    t0 = time.monotonic()
    figs = run(spec, corners, full)
    wall = time.monotonic() - t0
    leg = Leg(spec)
    h = hand_defaults(spec)
    c0 = corners[0].name
    mine = next(f.value for f in figs if f.name == "driver supply current (1 leg)"
                and f.corner == c0)
    hand = next(f.value for f in figs if f.name.endswith("driver supply current (1 leg)")
                and f.name.startswith("hand chain"))
    d_i = hand - mine

    def widths(drv):
        b = drv.params["beta"]
        return ", ".join(f"{w:.3g}/{w * b:.3g}" for w in drv.params["wn"])
    intro = f"""
Tapered inverter chains (`drv_p`, `drv_n`, pins in chimed/cells/driver.py), L = {leg.drv_p.params['l']:g} µm (the bridge's), pfet
β = {leg.drv_p.params['beta']:g}× the nfet.  Stage widths nfet/pfet [µm]: PG chain {widths(leg.drv_p)}
(taper {leg.drv_p.params['taper']:.1f}); NG chain {widths(leg.drv_n)} (taper
{leg.drv_n.params['taper']:.1f}).  The hand analysis (chimed/hand/taper.py) chose the minimum
power-delay chain N = {h['n_stages']}, u = {h['taper']:.2f}, for the combined gate load of a leg; its
model neglects the short-circuit current and the chains' own junctions.  Measured at
{corners[0].name} (rows "hand chain") it draws {d_i * 1e6:.2f} µA more per leg than the chains used
here, {2 * d_i * 1e6:.2f} µA for the bridge — against the bridge report's drivers + bridge margin to
the {spec.budget_current['drivers_bridge'] * 1e6:g} µA budget — so the cells use
**N = {leg.drv_n.n_stages}** with a minimum first stage (taper
(W_gate/(3·0.42 µm))^(1/N) per chain): less switched chain capacitance, gate edges still below 1 ns,
well inside the dead time (dead-time report).  Same parity as the hand's N: the chains invert and
the dead-time cell supplies the inverse requests.  Bench: one complete leg in BD idle at
{spec.carrier_hz / 1e3:g} kHz, dead-time code {bb.DEFAULT_CODE}.
"""
    return write_cell_report("driver", spec.config, intro, figs, [c.name for c in corners],
                             timing={"driver bench (wall)": wall})


def main(argv=None) -> int:
    from .. import spec as spec_mod
    ap = argparse.ArgumentParser()
    ap.add_argument("config", nargs="*", default=["earpiece"])
    ap.add_argument("--full", action="store_true")
    a = ap.parse_args(argv)
    for c in a.config:
        print(f"wrote {report(spec_mod.load(c), a.full)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
