"""PWM comparator bench: propagation delay (rising/falling) over the input common-mode range,
output edges into the dead-time cell's input, supply current, and Monte Carlo offset and delay.

* ``bench_cmp_tran`` per corner: one comparator per crossing level L (low, mid, high: the
  common-mode range the triangle and the integrator output cover); inm = L, inp = a triangle of
  the oscillator's amplitude centred on L at the carrier frequency, so the input crosses L with
  the carrier's slope, rising and falling.  Delay = output crossing VDD/2 minus the input's
  crossing instant; 10–90 % edges into C_LOAD; supply current averaged over one period (bias
  source excluded).
* ``bench_cmp_mc``: tt_mm, spec.mc_ci_samples (full: mc_full_samples) samples at the mid level,
  `setseed mc_seed+i` + `mc_source` per sample: trip point of a DC sweep (offset) and the delays.

Short form: spec.ci_corners; full: spec.all_corners.  The bias current follows the bias cell's
PTAT law at the corner temperature (chimed.cells.bias.ptat_expected).
"""
from __future__ import annotations

import argparse
import math
import time
from pathlib import Path

import numpy as np

from ..cells.bias import ptat_expected
from ..cells.comparator import C_LOAD, V_TRI_PP, Comparator
from ..ngspice import SimulationError, run_many
from ..render import render
from ..results import Figure
from ..spec import Corner, Spec
from . import corner_header

SUBDIR = "cells/comparator"
MC_PER_DECK = 5
LEVEL_LOW = 0.45          # the triangle's valley at its lowest (oscillator VL ≈ 0.4–0.7 V) + margin
LEVEL_HIGH_ABOVE_MID = V_TRI_PP / 2 + 0.1  # the integrator's output reaches VDD/2 + V_tri/2 + 0.1 V


def levels(vdd: float) -> list[float]:
    return [LEVEL_LOW, round(vdd / 2, 4), round(vdd / 2 + LEVEL_HIGH_ABOVE_MID, 4)]


def _base(spec: Spec, cell: Comparator, c: Corner) -> dict:
    period = 1.0 / spec.carrier_hz
    amp = V_TRI_PP / 2
    return dict(cell=cell.name, corner=str(c), netlist=cell.netlist(), c_load=C_LOAD,
                i_bias=ptat_expected(cell.params["i_unit"], c.temperature), period=period,
                amp=amp, freq=spec.carrier_hz, slope=2 * V_TRI_PP * spec.carrier_hz,
                tmax=period / 1000, vdd=c.supply)


def decks(spec: Spec, cell: Comparator, corners: list[Corner], n_mc: int, tag: str = ""):
    out = []
    for c in corners:
        out.append((f"{tag}tran_{c.name}", render(
            "spice/bench_cmp_tran.spice.j2", header=corner_header(c), levels=levels(c.supply),
            **_base(spec, cell, c))))
    tt = Corner("tt", spec.supply_nom, 27.0)
    for first in range(0, n_mc, MC_PER_DECK):
        cnt = min(MC_PER_DECK, n_mc - first)
        out.append((f"{tag}mc_{first:04d}", render(
            "spice/bench_cmp_mc.spice.j2", header=corner_header(tt, mismatch=True),
            section="tt_mm", seed=spec.mc_seed, first=first, count=cnt,
            level=round(tt.supply / 2, 4), **_base(spec, cell, tt))))
    return out


def sigma(xs) -> float:
    return float(np.std(np.asarray(xs, float), ddof=1))


def run(spec: Spec, corners: list[Corner] | None = None, full: bool = False,
        cell: Comparator | None = None, tag: str = "", n_mc: int | None = None,
        timing: dict | None = None) -> list[Figure]:
    corners = corners or (spec.all_corners if full else spec.ci_corners)
    cell = cell or Comparator(spec)
    if n_mc is None:
        n_mc = spec.mc_full_samples if full else spec.mc_ci_samples
    return run_set(spec, [(tag, cell, corners, n_mc)], timing)[tag]


def run_set(spec: Spec, jobs: list, timing: dict | None = None) -> dict[str, list[Figure]]:
    """Several (tag, cell, corners, n_mc) bench sets in ONE run_many (all decks in parallel):
    {tag: figures}.  Used by run() and by the tests' planted faults."""
    t0 = time.monotonic()
    all_decks = []
    for tag, cell, corners, n_mc in jobs:
        all_decks += decks(spec, cell, corners, n_mc, tag)
    res = run_many(all_decks, subdir=SUBDIR)
    if timing is not None:
        timing["comparator benches (wall)"] = time.monotonic() - t0
    by = {r.name: r for r in res}
    return {tag: evaluate(spec, cell, corners, n_mc, by, tag) for tag, cell, corners, n_mc in jobs}


def evaluate(spec: Spec, cell: Comparator, corners: list[Corner], n_mc: int, by: dict,
             tag: str = "") -> list[Figure]:
    lim = {l.name: l for l in cell.limits()}
    cfg = spec.config
    figs: list[Figure] = []
    slope = 2 * V_TRI_PP * spec.carrier_hz

    def F(name, corner, value, unit, key=None, note=""):
        if key is None:
            return Figure(name, cfg, corner, value, unit, note=note)
        L = lim[key]
        return Figure(name, cfg, corner, value, unit, L.limit, L.sense,
                      L.reason + ("; " + note if note else ""))

    for c in corners:
        r = by[f"{tag}tran_{c.name}"]
        for k, lv in enumerate(levels(c.supply)):
            keys = [f"{q}_{k}" for q in ("delay_rise", "delay_fall", "edge_rise", "edge_fall",
                                         "idd")]
            for q in keys:
                if q not in r.meas or not math.isfinite(r.meas[q]):
                    raise SimulationError(f"comparator bench: no valid {q} (level {lv} V)", r.log)
            d_r, d_f = r[f"delay_rise_{k}"], r[f"delay_fall_{k}"]
            note = f"crossing at {lv:g} V"
            figs += [
                F(f"delay (mean of edges) @ {lv:g} V", c.name, (d_r + d_f) / 2, "s", "delay",
                  note),
                F(f"delay rising @ {lv:g} V", c.name, d_r, "s"),
                F(f"delay falling @ {lv:g} V", c.name, d_f, "s"),
                F(f"offset magnitude from edge asymmetry @ {lv:g} V", c.name, abs(d_f - d_r) / 2 * slope,
                  "V", "offset", note),
                F(f"output rise 10–90 % @ {lv:g} V", c.name, r[f"edge_rise_{k}"], "s", "edge"),
                F(f"output fall 10–90 % @ {lv:g} V", c.name, r[f"edge_fall_{k}"], "s", "edge"),
                F(f"supply current @ {lv:g} V", c.name, r[f"idd_{k}"], "A", "current", note),
            ]
        dm = [(r[f"delay_rise_{k}"] + r[f"delay_fall_{k}"]) / 2 for k in range(3)]
        figs.append(F("delay spread over the levels", c.name, max(dm) - min(dm), "s",
                      "delay_spread"))
    if n_mc:
        mcs = [r for n, r in by.items() if n.startswith(f"{tag}mc_")]
        vals: dict[str, list[float]] = {}
        for r in mcs:
            for key, v in r.meas.items():
                vals.setdefault(key.rsplit("_", 1)[0], []).append(v)
        for key in ("offset", "delayrise", "delayfall"):
            got = vals.get(key, [])
            n_ok = sum(1 for v in got if math.isfinite(v))
            if len(got) != n_mc or n_ok != n_mc:
                raise SimulationError(f"comparator MC: {key} has {n_ok} valid samples of "
                                      f"{n_mc}", mcs[0].log if mcs else None)
        mc = f"tt_mm MC n={n_mc}"
        dmean = (np.asarray(vals["delayrise"]) + np.asarray(vals["delayfall"])) / 2
        figs += [
            F("offset σ (DC trip point)", mc, sigma(vals["offset"]), "V", "offset_sigma"),
            F("offset mean", mc, float(np.mean(vals["offset"])), "V"),
            F("delay (mean of edges) σ", mc, sigma(dmean), "s", "delay_sigma"),
            F("delay (mean of edges) max", mc, float(np.max(dmean)), "s", "delay"),
            F("delay rising σ (offset included)", mc, sigma(vals["delayrise"]), "s"),
        ]
    return figs


def report(spec: Spec, full: bool = False) -> Path:
    from .cellreport import write_cell_report
    corners = spec.all_corners if full else spec.ci_corners
    timing: dict = {}
    cell = Comparator(spec)
    figs = run(spec, corners, full, cell=cell, timing=timing)
    intro = cell.describe() + f"""

Bench (chimed/benches/comparator_bench.py): per corner one comparator at each crossing level
(0.45 V, VDD/2, VDD/2 + V_tri/2 + 0.1 V: the triangle's lowest valley and the integrator's highest output);
inm at the level, inp a {V_TRI_PP:g} V p-p triangle around it at {spec.carrier_hz / 1e3:g} kHz
(the oscillator's slope {2 * V_TRI_PP * spec.carrier_hz / 1e6:g} V/µs).  Delay from the input's
crossing to out = VDD/2; edges 10–90 % into {C_LOAD * 1e15:g} fF (the dead-time cell's input);
supply current averaged over one period, bias source excluded.  Monte Carlo: tt_mm at VDD/2,
`setseed {spec.mc_seed}+i` + `mc_source` per sample, offset from a DC sweep of inp.  Bias
current: ideal source at the bias cell's PTAT value of the corner temperature.
"""
    return write_cell_report("comparator", spec.config, intro, figs, [c.name for c in corners],
                             timing=timing)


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
