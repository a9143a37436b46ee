"""Oscillator bench: frequency at every trim code and corner, current, triangle quality, Monte Carlo.

The oscillator is fed by the real bias cell (``ibn_osc``) on its own supply; the oscillator's supply
is the one measured (its current includes I_b, which flows through its input diode).  Bench loads:
20 fF on tri (the PWM comparators' gates), 10 fF on clk (the controller's input).  Every run
starts from all-zero initial conditions with a 1 µs VDD ramp (``uic``): the start-up is part of
every run; the first ``T_SETTLE`` is discarded and the last ``N_PER`` full clk periods are measured.

Per run (one trim code): F = N / (last − first clk rising edge); supply current averaged over
those periods; triangle p-p, min and max; linearity = max deviation of tri from a least-squares
line over the middle 80 % (in time) of each ramp, in % of p-p; symmetry = mean ramp-up time /
mean ramp-down time (clk low / clk high).  A cell that does not oscillate gives F = 0 (failing
figures), not an exception; a simulator failure raises SimulationError.

Decks: ``CODES_PER_DECK`` codes per deck, run one after another with ``alter`` of the trim
sources (one model load for several runs); the grouping is fixed so that results do not depend
on the machine's core count.  Monte Carlo: tt_mm (mismatch), ``MC_PER_DECK`` samples per deck,
deck k seeded with spec.mc_seed + k, ``mc_source`` once per sample, one run per sample at
``MC_CODE``; the frequency at code c is estimated as F(MC_CODE)·F_nom(c)/F_nom(MC_CODE) with the
trim curve of the nominal corner (tt, nominal supply, 27 °C; else the first) — the deviation of that shape over the corners, where
every code is simulated, is reported.

Short form: spec.ci_corners, spec.mc_ci_samples.  Full form: spec.all_corners,
spec.mc_full_samples.  ``python -m chimed.benches.osc_bench <config> [--full]``.
"""
from __future__ import annotations

import argparse
import math
import os
import time
from pathlib import Path

import numpy as np

from ..cells.bias import Bias
from ..cells.oscillator import Oscillator, trim_factor
from ..ngspice import read_table, run_many
from ..render import render
from ..results import Figure
from ..spec import Corner, Spec
from . import corner_header

SUBDIR = "cells/oscillator"
T_RAMP = 1e-6
T_SETTLE = 8e-6
N_PER = 10
C_TRI, C_CLK = 20e-15, 10e-15
CODES_PER_DECK = 4
MC_PER_DECK = 5
MC_CODE = 4  # Monte Carlo: one run per sample at this code (the nominal +4 %)
# Large time steps occasionally mis-resolve the latch (a one-step excursion to its metastable point
# with no input: a runt on clk that a 1 ns run of the same case does not show).  10 ns at reltol
# 3e-4 is within 0.5 % of F of a 1 ns reference; a run that shows a runt is simulated again at
# MAXSTEP_FINE and that run is the one reported (verify pass in run()).
STEP, MAXSTEP, RELTOL = 2e-9, 10e-9, 3e-4
MAXSTEP_FINE = 1e-9


# --- waveform analysis ------------------------------------------------------------------------
def _crossings(t, y, level, rising):
    s = y - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else \
        np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] + (level - y[idx]) * (t[idx + 1] - t[idx]) / (y[idx + 1] - y[idx])


def _clean_edges(rise: np.ndarray, fall: np.ndarray, t_from: float,
                 frac: float = 0.05) -> tuple[np.ndarray, np.ndarray, int]:
    """Drop runt clk pulses (high or low shorter than frac of the median period).

    Returns the cleaned rising and falling edges and the number of runts removed at or after
    t_from (the measured window; start-up cycles before it may be irregular): a latch that
    chatters (or a time step too coarse to resolve it) is counted, never measured as a period."""
    ev = sorted([(x, 1) for x in rise] + [(x, 0) for x in fall])
    if len(rise) < 3:
        return rise, fall, 0
    thr = frac * float(np.median(np.diff(rise)))
    runts, i = 0, 0
    while i < len(ev) - 1:
        if ev[i + 1][0] - ev[i][0] < thr:
            runts += ev[i][0] >= t_from
            del ev[i:i + 2]
            i = max(i - 1, 0)
        else:
            i += 1
    return (np.array([x for x, k in ev if k == 1]), np.array([x for x, k in ev if k == 0]), runts)


def _ramp_linearity(t, y, ta, tb, pp):
    """Max |deviation| from a least-squares line over the middle 80 % of [ta, tb], % of pp."""
    a, b = ta + 0.1 * (tb - ta), tb - 0.1 * (tb - ta)
    tg = np.linspace(a, b, 200)
    yg = np.interp(tg, t, y)
    k = np.polyfit(tg, yg, 1)
    return 100 * float(np.max(np.abs(yg - np.polyval(k, tg)))) / pp


def analyze(d: dict[str, np.ndarray], vdd: float, n_per: int = N_PER,
            t_settle: float = T_SETTLE) -> dict[str, float]:
    """Frequency, current and triangle figures of one run (see the module docstring)."""
    t, tri, clk = d["time"], d["v(tri)"], d["v(clk)"]
    idd = -d["i(vddo)"]
    r_raw = _crossings(t, clk, vdd / 2, True)
    t_win = t[-1] - (n_per + 1.5) * float(np.median(np.diff(r_raw))) if r_raw.size > 2 else 0.0
    r, f_, runts = _clean_edges(r_raw, _crossings(t, clk, vdd / 2, False),
                                max(t_settle, t_win))
    r = r[r >= t_settle]
    nan = float("nan")
    if r.size < 4:
        return {"f": 0.0, "idd": float(np.mean(idd[t >= t_settle])), "pp": nan, "vmin": nan,
                "vmax": nan, "lin": nan, "sym": nan, "n": float(max(r.size - 1, 0)),
                "runts": float(runts)}
    r = r[-(min(n_per, r.size - 1) + 1):]
    t0, t1 = r[0], r[-1]
    n = r.size - 1
    m = (t >= t0) & (t <= t1)
    i_avg = float(np.trapezoid(idd[m], t[m]) / (t[m][-1] - t[m][0]))
    vmax, vmin = float(np.max(tri[m])), float(np.min(tri[m]))
    pp = vmax - vmin
    ups, downs, lins = [], [], []
    for k in range(n):
        fa = f_[(f_ > r[k]) & (f_ < r[k + 1])]
        if fa.size != 1:
            continue
        tf = fa[0]
        downs.append(tf - r[k])          # clk high: ramp down
        ups.append(r[k + 1] - tf)        # clk low: ramp up
        lins.append(_ramp_linearity(t, tri, r[k], tf, pp))
        lins.append(_ramp_linearity(t, tri, tf, r[k + 1], pp))
    sym = float(np.mean(ups) / np.mean(downs)) if ups else nan
    return {"f": n / (t1 - t0), "idd": i_avg, "pp": pp, "vmin": vmin, "vmax": vmax,
            "lin": float(max(lins)) if lins else nan, "sym": sym, "n": float(n),
            "runts": float(runts)}


def _load(res, name):
    return {k.lower(): np.asarray(v) for k, v in read_table(res.workdir / name).items()}


# --- decks ------------------------------------------------------------------------------------
def _run_entry(osc: Oscillator, code: int, vdd: float, file: str, draw: bool = False,
               maxstep: float = MAXSTEP, skip: bool = False) -> dict:
    f_est = 0.7 * osc.f_design(code)  # pessimistic: delays and a slow corner only lengthen it
    return {"code": code, "v": [vdd * ((code >> k) & 1) for k in range(3)], "file": file,
            "tstop": T_SETTLE + (N_PER + 2) / f_est, "draw": draw, "maxstep": maxstep,
            "skip": skip}


def _deck(c: Corner, bias: Bias, osc: Oscillator, runs: list[dict], title: str,
          mc: bool = False, seed: int = 0) -> str:
    return render("spice/bench_osc.spice.j2", title=title,
                  header=corner_header(c, mismatch=mc), bias=bias.netlist(), osc=osc.netlist(),
                  t_ramp=T_RAMP, c_tri=C_TRI, c_clk=C_CLK, runs=runs, mc=mc, seed=seed,
                  step=STEP, maxstep=MAXSTEP, reltol=RELTOL)


def mc_corner(spec: Spec) -> Corner:
    return Corner("tt", spec.supply_nom, 27.0)


def build(spec: Spec, corners: list[Corner], osc: Oscillator, bias: Bias, n_mc: int,
          codes_per_deck: int = CODES_PER_DECK, tag: str = "") -> list[tuple[str, str]]:
    codes = list(range(2 ** spec.trim_bits))
    decks = []
    for c in corners:
        for g in range(0, len(codes), codes_per_deck):
            grp = codes[g:g + codes_per_deck]
            runs = [_run_entry(osc, k, c.supply, f"c{k}.txt") for k in grp]
            decks.append((f"{tag}osc_{c.name}_g{g // codes_per_deck}",
                          _deck(c, bias, osc, runs, f"corner {c.name}, codes {grp}")))
    mcc = mc_corner(spec)
    for k in range(math.ceil(n_mc / MC_PER_DECK)):
        n = min(MC_PER_DECK, n_mc - k * MC_PER_DECK)
        runs = [_run_entry(osc, MC_CODE, mcc.supply, f"s{s}.txt", draw=True) for s in range(n)]
        decks.append((f"{tag}osc_mc{k}", _deck(mcc, bias, osc, runs,
                                               f"Monte Carlo (mismatch) deck {k}", mc=True,
                                               seed=spec.mc_seed + k)))
    return decks


def _verify_runts(spec, corners, osc, bias, n_mc, codes_per_deck, tag, res) -> int:
    """Simulate every run that shows a runt clk pulse again at MAXSTEP_FINE; the fine run's data
    file replaces the coarse one (same name, in its own deck folder; the result dict entry of the
    original deck is pointed at it).  Monte Carlo samples are replayed: the same seed and the same
    sequence of ``mc_source`` draws, only the flagged sample simulated.  Returns the count."""
    codes = list(range(2 ** spec.trim_bits))
    redo = []
    for c in corners:
        for g in range(0, len(codes), codes_per_deck):
            name = f"{tag}osc_{c.name}_g{g // codes_per_deck}"
            for k in codes[g:g + codes_per_deck]:
                if analyze(_load(res[name], f"c{k}.txt"), c.supply)["runts"] > 0:
                    runs = [_run_entry(osc, k, c.supply, f"c{k}.txt", maxstep=MAXSTEP_FINE)]
                    redo.append((name, f"c{k}.txt", f"{name}_fine_c{k}",
                                 _deck(c, bias, osc, runs, f"fine rerun, corner {c.name}, code {k}")))
    mcc = mc_corner(spec)
    for d in range(math.ceil(n_mc / MC_PER_DECK)):
        name = f"{tag}osc_mc{d}"
        for s in range(min(MC_PER_DECK, n_mc - d * MC_PER_DECK)):
            if analyze(_load(res[name], f"s{s}.txt"), mcc.supply)["runts"] > 0:
                runs = [_run_entry(osc, MC_CODE, mcc.supply, f"s{s}.txt", draw=True,
                                   maxstep=MAXSTEP_FINE, skip=(i < s)) for i in range(s + 1)]
                redo.append((name, f"s{s}.txt", f"{name}_fine_s{s}",
                             _deck(mcc, bias, osc, runs, f"fine rerun, Monte Carlo deck {d} sample {s}",
                                   mc=True, seed=spec.mc_seed + d)))
    if not redo:
        return 0
    fine = {r.name: r for r in run_many([(n, deck) for _, _, n, deck in redo], subdir=SUBDIR)}
    for orig, fname, n, _ in redo:
        # the fine data replaces the coarse file (kept as *.coarse.txt) for every later reader
        src = res[orig].workdir / fname
        src.replace(src.with_suffix(".coarse.txt"))
        src.write_text((fine[n].workdir / fname).read_text())
    return len(redo)


# --- the bench --------------------------------------------------------------------------------
def run(spec: Spec, corners: list[Corner] | None = None, full: bool = False,
        osc: Oscillator | None = None, bias: Bias | None = None, tag: str = "",
        n_mc: int | None = None, codes_per_deck: int = CODES_PER_DECK,
        details: dict | None = None) -> list[Figure]:
    """Figures of the oscillator over corners, every trim code, and Monte Carlo.

    ``details`` (a dict, optional) receives the per-run tables for the report and plots.
    """
    corners = corners or (spec.all_corners if full else spec.ci_corners)
    osc = osc or Oscillator(spec)
    bias = bias or Bias(spec)
    n_mc = (spec.mc_full_samples if full else spec.mc_ci_samples) if n_mc is None else n_mc
    decks = build(spec, corners, osc, bias, n_mc, codes_per_deck, tag)
    t0, c0 = time.monotonic(), os.times()
    res = {r.name: r for r in run_many(decks, subdir=SUBDIR)}
    n_fine = _verify_runts(spec, corners, osc, bias, n_mc, codes_per_deck, tag, res)
    wall, c2 = time.monotonic() - t0, os.times()
    # CPU of all ngspice children together (independent of other users' load)
    cpu = (c2.children_user - c0.children_user) + (c2.children_system - c0.children_system)
    cfg = spec.config
    f0 = spec.carrier_hz
    tol = spec.carrier_tol
    f_lo, f_hi = spec.rows["carrier"].limit_si
    i_max = spec.rows["osc_current"].limit_si
    lim = {l.name: l for l in osc.limits()}
    codes = list(range(2 ** spec.trim_bits))
    figs: list[Figure] = []
    table: dict[str, dict[int, dict]] = {}
    for c in corners:
        per: dict[int, dict] = {}
        for g in range(0, len(codes), codes_per_deck):
            r = res[f"{tag}osc_{c.name}_g{g // codes_per_deck}"]
            for k in codes[g:g + codes_per_deck]:
                per[k] = analyze(_load(r, f"c{k}.txt"), c.supply)
                per[k]["deck"] = r.name
        table[c.name] = per
        fs = np.array([per[k]["f"] for k in codes])
        for k in codes:
            figs.append(Figure(f"F code {k}", cfg, c.name, per[k]["f"], "Hz"))
        best = int(np.argmin(np.abs(fs / f0 - 1)))
        f_mid = float(np.mean(fs[[len(codes) // 2 - 1, len(codes) // 2]]))
        figs += [
            Figure("F untrimmed (mean of the two middle codes)", cfg, c.name, f_mid, "Hz",
                   note=f"{100 * (f_mid / f0 - 1):+.1f} % from {f0 / 1e3:g} kHz"),
            Figure("best trim code", cfg, c.name, best, ""),
            Figure("F at best code ≥", cfg, c.name, fs[best], "Hz", f_lo, "min",
                   lim["f_best_code"].reason),
            Figure("F at best code ≤", cfg, c.name, fs[best], "Hz", f_hi, "max",
                   lim["f_best_code"].reason),
        ]
        if np.all(fs > 0):
            steps = (fs[1:] - fs[:-1]) / f0
            figs += [Figure("trim step (F(c+1) − F(c))/F0 min", cfg, c.name,
                            100 * float(steps.min()), "%", 0.0, "min",
                            "the trim must be monotonic"),
                     Figure("trim step (F(c+1) − F(c))/F0 max", cfg, c.name,
                            100 * float(steps.max()), "%", 100 * 2 * tol, "max",
                            "a step wider than the ±tolerance window could jump over it")]
        else:
            figs.append(Figure("trim step (F(c+1) − F(c))/F0 min", cfg, c.name, -100.0, "%",
                               0.0, "min", "does not oscillate at every code"))
        ii = max(per[k]["idd"] for k in codes)
        pps = [per[k]["pp"] for k in codes]
        lins = [per[k]["lin"] for k in codes]
        syms = [per[k]["sym"] for k in codes]
        vmins = [per[k]["vmin"] for k in codes]
        vmaxs = [per[k]["vmax"] for k in codes]
        nanmin = lambda x: float(np.min(x)) if np.all(np.isfinite(x)) else float("nan")
        nanmax = lambda x: float(np.max(x)) if np.all(np.isfinite(x)) else float("nan")
        figs += [
            Figure("clk runt pulses (all codes)", cfg, c.name,
                   float(sum(per[k]["runts"] for k in codes)), "", 0.0, "max",
                   "a clean clock: no latch chatter at the turning points"),
            Figure("oscillator supply current (max over codes)", cfg, c.name, ii, "A", i_max,
                   "max", lim["osc_current"].reason),
            Figure("oscillator supply current, code 4", cfg, c.name, per[4]["idd"], "A"),
            Figure("triangle p-p (min over codes)", cfg, c.name, nanmin(pps), "V",
                   lim["amplitude_min"].limit, "min", lim["amplitude_min"].reason),
            Figure("triangle p-p (max over codes)", cfg, c.name, nanmax(pps), "V",
                   lim["amplitude_max"].limit, "max", lim["amplitude_max"].reason),
            Figure("triangle minimum", cfg, c.name, nanmin(vmins), "V", 0.2, "min",
                   "discharge sink + switch stay saturated"),
            Figure("triangle maximum", cfg, c.name, nanmax(vmaxs), "V", c.supply - 0.3, "max",
                   "charge source stays saturated (vdd − 0.3 V)"),
            Figure("linearity (max over codes and ramps)", cfg, c.name, nanmax(lins), "%",
                   lim["linearity"].limit, "max", lim["linearity"].reason),
            Figure("symmetry rise/fall (min over codes)", cfg, c.name, nanmin(syms), "",
                   lim["symmetry"].limit[0], "min", lim["symmetry"].reason),
            Figure("symmetry rise/fall (max over codes)", cfg, c.name, nanmax(syms), "",
                   lim["symmetry"].limit[1], "max", lim["symmetry"].reason),
        ]
    # --- trim-curve shape: F(c)/F(MC_CODE) at every corner vs the first (nominal) corner
    nominal = next((c for c in corners if c.process == "tt" and abs(c.supply - spec.supply_nom)
                    < 1e-9 and c.temperature == 27.0), corners[0])
    ref = table[nominal.name]
    shape_ref = np.array([ref[k]["f"] / ref[MC_CODE]["f"] if ref[MC_CODE]["f"] > 0
                          else (trim_factor(k, spec) / trim_factor(MC_CODE, spec))
                          for k in codes])
    shape_err = 0.0
    for cn, per in table.items():
        if per[MC_CODE]["f"] > 0:
            sh = np.array([per[k]["f"] / per[MC_CODE]["f"] for k in codes])
            shape_err = max(shape_err, float(np.max(np.abs(sh / shape_ref - 1))))
    figs.append(Figure(f"trim-curve shape F(c)/F({MC_CODE}) deviation from {nominal.name}",
                       cfg, "all", 100 * shape_err, "%",
                       note="justifies the Monte Carlo's one-code-per-sample scaling"))
    # --- Monte Carlo: F(MC_CODE) per sample; code c estimated as F(MC_CODE)·shape_ref(c)
    mc_rows = []
    if n_mc:
        mcc = mc_corner(spec)
        for k in range(math.ceil(n_mc / MC_PER_DECK)):
            r = res[f"{tag}osc_mc{k}"]
            for s in range(min(MC_PER_DECK, n_mc - k * MC_PER_DECK)):
                mc_rows.append(analyze(_load(r, f"s{s}.txt"), mcc.supply))
        f_un = np.array([a["f"] for a in mc_rows])
        covered = sum(bool(f > 0 and np.min(np.abs(f * shape_ref / f0 - 1)) <= tol)
                      for f in f_un)
        name = f"mc_{mcc.name}"
        mean = float(np.mean(f_un))
        sig = float(np.std(f_un, ddof=1)) if len(f_un) > 1 else float("nan")
        figs += [
            Figure(f"MC F untrimmed (code {MC_CODE}) mean", cfg, name, mean, "Hz",
                   note=f"{len(f_un)} samples, seed {spec.mc_seed}+deck"),
            Figure(f"MC F untrimmed (code {MC_CODE}) sigma/mean", cfg, name, 100 * sig / mean, "%"),
            Figure(f"MC F untrimmed (code {MC_CODE}) min", cfg, name, float(np.min(f_un)), "Hz"),
            Figure(f"MC F untrimmed (code {MC_CODE}) max", cfg, name, float(np.max(f_un)), "Hz"),
            Figure("MC trim coverage (fraction of samples with a code in the window)", cfg, name,
                   covered / len(f_un), "", lim["mc_coverage"].limit, "min",
                   lim["mc_coverage"].reason),
            Figure("MC oscillator current max", cfg, name,
                   float(max(a["idd"] for a in mc_rows)), "A", i_max, "max",
                   lim["osc_current"].reason),
            Figure("MC clk runt pulses (all samples)", cfg, name,
                   float(sum(a["runts"] for a in mc_rows)), "", 0.0, "max",
                   "a clean clock: no latch chatter at the turning points"),
            Figure("MC linearity max", cfg, name, float(max(a["lin"] for a in mc_rows)), "%",
                   lim["linearity"].limit, "max", lim["linearity"].reason),
            Figure("MC symmetry rise/fall min", cfg, name,
                   float(min(a["sym"] for a in mc_rows)), "", lim["symmetry"].limit[0], "min",
                   lim["symmetry"].reason),
            Figure("MC symmetry rise/fall max", cfg, name,
                   float(max(a["sym"] for a in mc_rows)), "", lim["symmetry"].limit[1], "max",
                   lim["symmetry"].reason),
        ]
    if details is not None:
        details.update({"table": table, "mc": mc_rows, "wall": wall, "cpu": cpu,
                        "fine_reruns": n_fine,
                        "deck_wall": {n: r.wall for n, r in res.items()},
                        "decks": len(decks), "res": res})
    return figs


# --- report -----------------------------------------------------------------------------------
def _plots(spec: Spec, det: dict, out_dir: Path) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    table = det["table"]
    fig, ax = plt.subplots(1, 2, figsize=(10, 3.6))
    codes = sorted(next(iter(table.values())))
    for cn, per in table.items():
        ax[0].plot(codes, [per[k]["f"] / 1e3 for k in codes], "o-", label=cn, ms=3)
    f0 = spec.carrier_hz / 1e3
    ax[0].axhspan(f0 * (1 - spec.carrier_tol), f0 * (1 + spec.carrier_tol), color="g", alpha=0.15)
    ax[0].set_xlabel("trim code")
    ax[0].set_ylabel("F (kHz)")
    ax[0].grid(alpha=0.3)
    if len(table) <= 6:
        ax[0].legend(fontsize=7)
    nom = spec.ci_corners[0].name if spec.ci_corners[0].name in table else next(iter(table))
    r = det["res"][table[nom][4]["deck"]]
    d = _load(r, "c4.txt")
    t = d["time"]
    m = t > t[-1] - 3 / table[nom][4]["f"]
    ax[1].plot((t[m] - t[m][0]) * 1e6, d["v(tri)"][m], label="tri")
    ax[1].plot((t[m] - t[m][0]) * 1e6, d["v(clk)"][m], label="clk", alpha=0.6)
    ax[1].set_xlabel("t (µs)")
    ax[1].set_ylabel("V")
    ax[1].set_title(f"{nom}, code 4", fontsize=9)
    ax[1].legend(fontsize=7)
    ax[1].grid(alpha=0.3)
    fig.tight_layout()
    p = out_dir / "oscillator.png"
    fig.savefig(p, dpi=110)
    plt.close(fig)
    paths.append(p)
    return paths


def report(spec: Spec, full: bool = False) -> Path:
    from ..paths import REPORTS
    from .cellreport import write_cell_report
    corners = spec.all_corners if full else spec.ci_corners
    det: dict = {}
    t0 = time.monotonic()
    figs = run(spec, corners, full, details=det)
    wall = time.monotonic() - t0
    o = Oscillator(spec)
    p = o.params
    out_dir = REPORTS / "cells" / spec.config
    plots = _plots(spec, det, out_dir)
    codes = list(range(2 ** spec.trim_bits))
    head = "| corner | " + " | ".join(f"c{k}" for k in codes) + " | I max (µA) | p-p (V) | lin (%) | rise/fall |"
    rows = [head, "|" + "---|" * (len(codes) + 5)]
    for cn, per in det["table"].items():
        rows.append(f"| {cn} | " + " | ".join(f"{per[k]['f'] / 1e3:.1f}" for k in codes)
                    + f" | {max(per[k]['idd'] for k in codes) * 1e6:.2f}"
                    + f" | {per[4]['pp']:.3f} | {max(per[k]['lin'] for k in codes):.2f}"
                    + f" | {per[4]['sym']:.3f} |")
    hand = ", ".join(f"c{k} {o.f_design(k) / 1e3:.0f}" for k in (0, 4, 7))
    mapping = ", ".join(f"{k}→{100 * (trim_factor(k, spec) - 1):+.0f} %" for k in codes)
    extra = (f"### Frequency (kHz) per corner and trim code\n\n" + "\n".join(rows) +
             f"\n\nHand values without comparator delays, F = (9 + code)/n_t/(2·R_t·C) from the "
             f"drawn R_t and C: {hand} kHz.  Trim mapping (charging current): {mapping}.")
    intro = f"""
Relaxation oscillator (Colli-Menchi 2015, §3.3.2, eq. 3.39):
a cap_mim_m3_2 of {p['cw']:g} × {p['cl']:g} µm is charged by a pfet DAC (always on) and discharged by a
{p['sink_ratio']:g}× nfet copy of a second DAC (switched) between VL (V_GS of an nfet diode carrying I_t) and VH = VL + I_t·R_t
(res_high_po_{p['rt_dev']}, {p['rt_n']} × {p['rt_l']:g} µm, drawn under the capacitor).  I_t and the DAC currents mirror the same bias input
(I_t = {p['n_t']}/{p['n_ref']}·I_b, I_chg = (9 + code)/{p['n_ref']}·I_b), so F = (9 + code)/{p['n_t']}/(2·R_t·C):
independent of the bias current, of VDD and of the fet corner; R_t's temperature coefficient, the
comparator delays and mismatch are what the 3-bit trim absorbs.  Triangle amplitude I_t·R_t ≈ 0.5 V
p-p at 27 °C (fixed, not supply-ratiometric: see chimed/cells/oscillator.py for why), from VL ≈ 0.4–0.55 V.
Two continuous-time comparators (nfet pair at VH, pfet pair at VL, {p['n_cmp_t'] / p['n_ref'] * 0.5:g} µA tails at I_b = 0.5 µA, tri on the
output-side input so that the latch is set by the strong edge of the second stage) and a NOR latch;
clk rises at the triangle's top.  Bias from the bias cell (ibn_osc); bench loads {C_TRI * 1e15:g} fF
on tri, {C_CLK * 1e15:g} fF on clk.  Trim code c scales the charging current by 0.72 + 0.08·c.
Monte Carlo: tt_mm at {spec.supply_nom:g} V/27 °C, one run per sample at code {MC_CODE}; other codes scaled
with the nominal corner's trim curve (its deviation over the corners is reported).  The comparator
delays lengthen the period against the delay-free hand value (below); the capacitor is sized so that
the schematic and the extracted layout (tests/test_postlayout_oscillator.py) straddle the carrier.  At the triangle's top the switched sink's drain takes a ~40 mV step of charge from
tri; the linearity figure (middle 80 % of each ramp) excludes it, the PWM comparators meet it only
above ~95 % duty.
"""
    if det["fine_reruns"]:
        extra += (f"\n\n{det['fine_reruns']} run(s) showed a runt clk pulse at the {MAXSTEP * 1e9:g} ns "
                  f"step and were simulated again at {MAXSTEP_FINE * 1e9:g} ns; the figures are "
                  "from the fine run (a runt there is a real one).")
    timing = {"oscillator bench (wall)": wall,
              "ngspice CPU (all decks)": det["cpu"],
              "estimated wall on 8 cores": det["cpu"] / 8,
              "estimated wall on 2 cores": det["cpu"] / 2}
    return write_cell_report("oscillator", spec.config, intro, figs, [c.name for c in corners],
                             plots=plots, extra_md=extra, timing=timing)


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
