"""Mute / soft-start attenuator bench: attenuation per code, monotonicity, mute depth, THD.

The cell (cells.mute.Mute) drives the integrator's input resistors R_in (ideal, one per side)
into ideal virtual grounds at cm; the output is the differential current into them, the
reference the same current without the attenuator, 2·v_in/R_in.  Per corner:

* DC operating point at every code 0…15 with mute = 0, and at code 15 with mute = 1:
  attenuation 20·log10(I_ref/|I|), its error from −3·(15−k) dB, the step between codes, the
  depth at mute; the supply current (decoder leakage: the signal current comes from the input);
* transient at code 15, full-scale differential sine at 1 kHz (v_in = full_scale/2 per side),
  three periods, the last two analysed: THD (harmonics 2–10) of the attenuator alone.

``python -m chimed.benches.mute_bench <config> [--full]``
"""
from __future__ import annotations

import argparse
import math
import time
from pathlib import Path

import numpy as np

from ..cells.mute import N_CODES, STEP_DB, Mute, target_gain
from ..ngspice import SimulationError, run_many
from ..render import render
from ..results import Figure
from ..spec import Corner, Spec
from . import corner_header
from .bridge_bench import load_data

SUBDIR = "cells/mute"
F_IN = 1e3


def thd_percent(t: np.ndarray, y: np.ndarray, f0: float, t0: float, n_per: int = 2,
                n_harm: int = 10) -> float:
    """THD (%) from n_per whole periods starting at t0 (uniform resampling, DFT bins)."""
    n = 4096 * n_per
    tu = t0 + np.arange(n) * (n_per / f0) / n
    yu = np.interp(tu, t, y)
    yu = yu - yu.mean()
    spec = np.abs(np.fft.rfft(yu)) / n
    fund = spec[n_per]
    harm = np.sqrt(sum(spec[n_per * h] ** 2 for h in range(2, n_harm + 1)))
    return 100.0 * harm / fund


def _decks(spec: Spec, c: Corner, cell: Mute, tag: str):
    cases = [(k, 0) for k in range(N_CODES)] + [(N_CODES - 1, 1)]
    common = dict(corner=c.name, header=corner_header(c), cell=cell.netlist(),
                  r_load=cell.params["r_load"], vdd=c.supply, code0=N_CODES - 1)
    v_fs = spec.full_scale_v / 2
    return [(f"{tag}mute_dc_{c.name}", render("spice/bench_mute.spice.j2", mode="dc",
                                               v_in=v_fs, cases=cases, **common)),
            (f"{tag}mute_thd_{c.name}", render("spice/bench_mute.spice.j2", mode="thd",
                                                v_in=v_fs, f_in=F_IN, t_step=0.5e-6,
                                                t_stop=3 / F_IN, **common))]


def run(spec: Spec, corners: list[Corner] | None = None, full: bool = False,
        cell: Mute | None = None, tag: str = "") -> list[Figure]:
    corners = corners or (spec.all_corners if full else spec.ci_corners)
    cell = cell or Mute(spec)
    lim = {l.name: l for l in cell.limits()}
    decks = []
    for c in corners:
        decks += _decks(spec, c, cell, tag)
    res = {r.name: r for r in run_many(decks, subdir=SUBDIR)}
    figs, cfg = [], spec.config
    v_fs = spec.full_scale_v / 2
    i_ref = 2 * v_fs / cell.params["r_load"]
    for c in corners:
        r = res[f"{tag}mute_dc_{c.name}"]
        att = {}
        for k in range(N_CODES):
            i = abs(r.meas.get(f"i_c{k}_m0", math.nan))
            if not math.isfinite(i):
                raise SimulationError(f"no output current at code {k}", r.log)
            att[k] = 20 * math.log10(i_ref / i) if i > 0 else math.inf
        mute_db = 20 * math.log10(i_ref / abs(r[f"i_c{N_CODES - 1}_m1"]))
        figs.append(Figure("attenuation at code 0", cfg, c.name, att[0], "dB",
                           lim["mute_atten"].limit, "min", lim["mute_atten"].reason))
        figs.append(Figure("attenuation with mute = 1 (code 15)", cfg, c.name, mute_db, "dB",
                           lim["mute_atten"].limit, "min", lim["mute_atten"].reason))
        errs = [abs(att[k] - STEP_DB * (N_CODES - 1 - k)) for k in range(1, N_CODES)]
        kw = int(np.argmax(errs)) + 1
        figs.append(Figure("largest code error (codes 1–15)", cfg, c.name, max(errs), "dB",
                           lim["step_error"].limit, "max",
                           lim["step_error"].reason + f" (worst: code {kw})"))
        steps = [att[k - 1] - att[k] for k in range(1, N_CODES)]
        ks = int(np.argmin(steps)) + 1
        figs.append(Figure("smallest step between codes", cfg, c.name, min(steps), "dB",
                           lim["step_min"].limit, "min",
                           lim["step_min"].reason + f" (smallest: code {ks - 1}→{ks})"))
        for k in range(1, N_CODES):
            figs.append(Figure(f"attenuation code {k}", cfg, c.name, att[k], "dB",
                               note=f"target {STEP_DB * (N_CODES - 1 - k):g} dB"))
        # the load the attenuator puts on the source at full gain: INP's current at code 15
        # (the ladders beside the bypass into R_in; Mute.input_shunt is the ladders' part)
        iin = r.meas.get(f"iin_c{N_CODES - 1}_m0", math.nan)
        if not (math.isfinite(iin) and iin > 0):
            raise SimulationError(f"no input current at code {N_CODES - 1}", r.log)
        figs.append(Figure("input resistance per side at code 15", cfg, c.name, v_fs / iin,
                           "ohm", note="INP to cm, R_in included"))
        isup = max(v for k, v in r.meas.items() if k.startswith("isup_"))
        figs.append(Figure("supply current (largest over codes)", cfg, c.name, isup, "A",
                           lim["idle_current"].limit, "max", lim["idle_current"].reason))
        d = load_data(res[f"{tag}mute_thd_{c.name}"])
        thd = thd_percent(d["time"], d["idiff"], F_IN, 1 / F_IN)
        figs.append(Figure("THD at code 15, full scale, 1 kHz", cfg, c.name, thd, "%",
                           lim["thd"].limit, "max", lim["thd"].reason))
    return figs


def report(spec: Spec, full: bool = False) -> Path:
    from .cellreport import write_cell_report
    corners = spec.all_corners if full else spec.ci_corners
    t0 = time.monotonic()
    figs = run(spec, corners, full)
    wall = time.monotonic() - t0
    cell = Mute(spec)
    p = cell.params

    def segs(st):
        return ", ".join(f"{l:g}/{m}/{n}" for l, m, n in p[f"segments_{st}"])
    n_fet = sum(1 for ln in cell.netlist().splitlines() if ln.startswith("X") and "fet_01v8" in ln)
    n_res = sum(1 for ln in cell.netlist().splitlines() if ln.startswith("X") and "res_" in ln)
    intro = f"""
Soft-start / mute attenuator (`mute`, pins and reasons in chimed/cells/mute.py) in the audio
input before the integrator's input resistors (R_in = {p['r_load'] / 1e3:g} kΩ per side,
chimed/hand/ota.py).  The controller's ramp code is binary, 0 = muted … 15 = full gain
(rtl/README.md); `mute` forces code 0.  Per side a two-stage cascade of res_high_po_1p41
ladders with binary-tree selection by the code bits (no decoder): stage A (coarse, from the
input, {p['r_lad'] / 1e3:g} kΩ) taps ≈ 0/−12/−24/−36 dB by RAMP3 RAMP2, its tree output feeds stage B
(fine, {p['r_lad_b'] / 1e3:g} kΩ) taps ≈ 0/−3/−6/−9 dB by RAMP1 RAMP0 into R_in; tree gates {p['w_a']:g} / {p['w_b']:g} µm;
a {p['w_by']:g} µm bypass gate in → out at code 15 (not muted: the full-gain signal passes one
switch), a {p['w_sh']:g} µm shunt out → cm when muted or at code 0 (the tree's output level then
off).  body_mode {p['body_mode']}: per side all nfets in one deep-n-well p-well at min(in, cm), all pfets
in one n-well at max(in, cm), each set by a cross-coupled pair, so no junction is forward
biased.  {n_fet} FETs and {n_res} resistor pieces (the former 16-tap ladder with a 4→16 decoder: 264 + 52).
**dB-linear steps of {STEP_DB:g} dB** (code 1 = −42 dB, code 0 = muted).  Taps solved for the loaded
network (stage A's Thevenin source through its gates into stage B, stage B's tap through its
gates into R_in, nominal gate resistance; minimax over codes 1–14); segments (l µm / count in
parallel / count in series), cm first: A {segs('a')}; B {segs('b')} — each body ≥ its head
resistance so the ratios hold over temperature.  With no signal no current flows: the supply
current is the logic's leakage.
"""
    return write_cell_report("mute", spec.config, intro, figs, [c.name for c in corners],
                             timing={"mute bench (wall)": wall})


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
