"""Bias bench: unit currents over corners, supply rejection, start-up from a VDD ramp.

One deck per corner (``bench_bias.spice.j2``), everything in one ngspice run:

* operating point with every output terminated as the consumers do (sinks one pfet V_SG below
  vdd, sources one nfet V_GS above vss): each output current and the cell's own supply current
  (core, start-up leak and the pfet source outputs — the sinks' current comes from the consumers);
* DC sweep of VDD over the supply row (1.62 → 1.98 V): supply rejection of the oscillator's
  output, |I(1.98) − I(1.62)| / I(mid);
* start-up: two more copies of the cell powered by a fast (2 µs) and a slow (1 ms) ramp from
  0 V, transient from all-zero initial conditions (``uic``): the time from VDD crossing
  min(1.62 V, final) until the oscillator output reaches — and stays above — 90 % of its
  operating-point value (0 when it is there before VDD reaches 1.62 V).

Each output is checked against the PTAT law I_unit·(T/300.15 K)·R(27 °C)/R(T) (an independent
closed form, ``chimed.cells.bias.ptat_expected``) within the band of ``Bias.limits()``.
Short form: spec.ci_corners; full form: spec.all_corners.
``python -m chimed.benches.bias_bench <config> [--full]``.
"""
from __future__ import annotations

import argparse
import os
import time
from pathlib import Path

import numpy as np

from ..cells.bias import Bias, ptat_expected
from ..ngspice import SimulationError, read_table, run_many
from ..render import render
from ..results import Figure
from ..spec import Corner, Spec
from . import corner_header

SUBDIR = "cells/bias"
T_FAST, T_SLOW = 2e-6, 1e-3


def _deck(spec: Spec, c: Corner, cell: Bias) -> str:
    return render("spice/bench_bias.spice.j2", corner=c.name, header=corner_header(c),
                  cell=cell.netlist(), outs_n=cell.params["outs_n"],
                  outs_p=cell.params["outs_p"], vmin=spec.supply_min, vmax=spec.supply_max,
                  t_fast=T_FAST, t_fast_stop=T_FAST + 100e-6, t_slow=T_SLOW,
                  t_slow_stop=T_SLOW * 1.1)


def _load(res, name):
    return {k.lower(): np.asarray(v) for k, v in read_table(res.workdir / name).items()}


def startup_time(t: np.ndarray, vdd: np.ndarray, i: np.ndarray, v_on: float, i_final: float,
                 what: str, log=None) -> float:
    """Time from vdd first reaching v_on until |i| first reaches 90 % of i_final."""
    k_on = np.nonzero(vdd >= v_on - 1e-6)[0]
    if k_on.size == 0:
        raise SimulationError(f"{what}: supply never reached {v_on} V", log)
    t_on = t[k_on[0]]
    k = t90_index(i, i_final)
    if k is None:
        return float("inf")  # never starts: a failing figure, not an error
    return max(0.0, float(t[k] - t_on))


def t90_index(i: np.ndarray, i_final: float) -> int | None:
    """First sample from which |i| stays ≥ 90 % of i_final to the end (None: never settles).
    'Stays' matters: with uic the first time points carry capacitive spikes."""
    below = np.nonzero(np.abs(i) < 0.9 * abs(i_final))[0]
    if below.size == 0:
        return 0
    if below[-1] == i.size - 1:
        return None
    return int(below[-1] + 1)


def run(spec: Spec, corners: list[Corner] | None = None, full: bool = False,
        cell: Bias | None = None, tag: str = "") -> list[Figure]:
    corners = corners or (spec.all_corners if full else spec.ci_corners)
    cell = cell or Bias(spec)
    lim = {l.name: l for l in cell.limits()}
    i0 = cell.params["i_unit"]
    decks = [(f"{tag}bias_{c.name}", _deck(spec, c, cell)) for c in corners]
    expect = ("idd",) + tuple(f"in_{o}" for o in cell.params["outs_n"])
    res = run_many(decks, subdir=SUBDIR, expect=expect)
    cfg = spec.config
    figs: list[Figure] = []
    band = lim["i_unit_band"]
    for c, r in zip(corners, res):
        m = r.meas
        i_exp = ptat_expected(i0, c.temperature)
        outs = {f"ibn_{o}": m[f"in_{o}"] for o in cell.params["outs_n"]}
        outs.update({f"ibp_{o}": m[f"ip_{o}"] for o in cell.params["outs_p"]})
        worst = max(outs, key=lambda k: abs(outs[k] / i_exp - 1))
        for k, v in outs.items():
            figs.append(Figure(f"I {k}", cfg, c.name, v, "A", note=f"PTAT law {i_exp:.4g} A"))
        figs.append(Figure("output error vs PTAT law (worst output)", cfg, c.name,
                           100 * abs(outs[worst] / i_exp - 1), "%", 100 * band.limit, "max",
                           f"{worst}; " + band.reason))
        i_own = -m["idd"]
        figs.append(Figure("bias cell supply current", cfg, c.name, i_own, "A",
                           lim["i_core_supply"].limit, "max", lim["i_core_supply"].reason))
        dc = _load(r, "dc.txt")
        vs, io = dc["v-sweep"], dc["i(vmn_osc)"]
        i_lo, i_hi = float(np.interp(spec.supply_min, vs, io)), float(np.interp(spec.supply_max, vs, io))
        i_mid = float(np.interp(spec.supply_nom, vs, io))
        psr = abs(i_hi - i_lo) / i_mid
        figs.append(Figure("supply rejection |ΔI/I| 1.62→1.98 V", cfg, c.name, 100 * psr, "%",
                           100 * lim["supply_rejection"].limit, "max",
                           lim["supply_rejection"].reason))
        i_fin = outs["ibn_osc"]
        v_on = min(spec.supply_min, c.supply)
        for kind, fname, ramp in (("fast", "fast.txt", T_FAST), ("slow", "slow.txt", T_SLOW)):
            d = _load(r, fname)
            vcol = [k for k in d if k.startswith("v(")][0]
            icol = [k for k in d if k.startswith("i(")][0]
            ts = startup_time(d["time"], d[vcol], d[icol], v_on, i_fin, kind, r.log)
            figs.append(Figure(f"start-up to 90 %, {kind} ramp ({ramp * 1e6:g} µs)", cfg,
                               c.name, ts, "s", lim["startup_time"].limit, "max",
                               lim["startup_time"].reason + "; 0 = on before VDD reached it"))
            k90 = t90_index(d[icol], i_fin)
            if k90 is not None:
                figs.append(Figure(f"VDD at 90 % output, {kind} ramp", cfg, c.name,
                                   float(d[vcol][k90]), "V"))
    return figs


def report(spec: Spec, full: bool = False) -> Path:
    from .cellreport import write_cell_report
    corners = spec.all_corners if full else spec.ci_corners
    t0, c0 = time.monotonic(), os.times()
    figs = run(spec, corners, full)
    wall, c1 = time.monotonic() - t0, os.times()
    cpu = (c1.children_user - c0.children_user) + (c1.children_system - c0.children_system)
    b = Bias(spec)
    p = b.params
    intro = f"""
Beta-multiplier current reference in weak inversion (PTAT, constant-gm) with a start-up leaker,
from devices only: M1 nfet {p['wn']:g}/{p['ln']:g} µm, M2 = {p['k']}× M1 over
res_high_po_1p41 l = {p['rb_l']:g} µm, pfet mirror {p['wp']:g}/{p['lp']:g} µm; nfet cascodes
{p['wc']:g}/{p['lc']:g} µm hold M2's drain at M1's (the core's ΔV_GS is only n·V_T·ln k ≈ 50 mV, so a
1 mV DIBL difference moved the current 2 %: without them the supply rejection was 6–9 %) and cascode
the sink outputs; start-up: {p['lk_n']}
pfets {p['lk_w']:g}/{p['lk_l']:g} µm in series leak into the gate of a pull-down on the mirror
gate until a copy of M1 turns it off.  Unit current I_unit = {p['i_unit'] * 1e6:g} µA at 27 °C on
every output: sinks {', '.join('ibn_' + o for o in p['outs_n'])} (counted in the consuming
block's supply) and sources {', '.join('ibp_' + o for o in p['outs_p'])} (counted here).
I = n·V_T·ln k/R: the current follows T/R(T) (+26 % at 125 °C, −20 % at −40 °C) so that the
consumers' subthreshold gm = I/(n·V_T) stays constant; each output is checked against that law.
Bench: operating point with realistic terminations, VDD DC sweep {spec.supply_min:g}–{spec.supply_max:g} V,
start-up from 0 V with {T_FAST * 1e6:g} µs and {T_SLOW * 1e3:g} ms ramps (uic).
"""
    return write_cell_report("bias", spec.config, intro, figs, [c.name for c in corners],
                             timing={"bias bench (wall)": wall, "ngspice CPU (all decks)": cpu,
                                     "estimated wall on 8 cores": max(cpu / 8, cpu / len(corners)),
                                     "estimated wall on 2 cores": max(cpu / 2, cpu / len(corners))})


def main(argv=None) -> int:
    from .. import spec as spec_mod
    ap = argparse.ArgumentParser()
    ap.add_argument("config", nargs="*", default=["earpiece"])
    ap.add_argument("--full", action="store_true")
    a = ap.parse_args(argv)
    for c in a.config:
        p = report(spec_mod.load(c), a.full)
        print(f"wrote {p}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
