"""Integrator bench: OTA gain/GBW/phase margin, swing, current, time constant, offset and
resistor-ratio Monte Carlo, input-referred noise.

Decks (all run at once through run_many, one ngspice thread each):

* ``bench_int_loop`` per corner: one leg built from the cell's own sub-circuits
  (integrator_ota / integrator_net / integrator_ref / integrator_bias), the loop broken at the
  OTA's inverting input (a gate: large-L DC path, large-C AC injection).  OTA open-loop gain
  A = -v(out)/v(gi) with the network as its load, the integrator's loop gain T = -v(vg)/v(gi)
  (unity-gain frequency and phase margin), and the input-referred noise of a second,
  unbroken copy (noise analysis, integrated 20 Hz–20 kHz).
* ``bench_int_dc`` per corner: the complete cell (both legs) with fb tied to out: supply
  current, offsets, R_fb/R_in per leg from KCL at the summing node, the output swing (DC sweep,
  the range where the incremental gain stays ≥ 90 % of its mid value) and the time constant
  R_fb·C_int from the -3 dB frequency of in → out.
* the common-mode loop (chimed/benches/cmloop.py) per corner: the cell as the core draws it (vcm
  an input) broken at the CMFB's sense gates by Middlebrook's double injection, at both ends of the
  vcm range, and a step of vcm for the settling of the outputs' common mode.
* ``bench_int_mc``: tt_mm, spec.mc_ci_samples (full: mc_full_samples) samples split over several
  decks; sample i is drawn with ``setseed mc_seed+i`` + ``mc_source``, so the split does not change
  the numbers.

The bias current of the bench source follows the bias cell's PTAT law at the corner temperature
(chimed.cells.bias.ptat_expected; the bias cell is checked to within ±15 % of it), as the real
cell receives it.
"""
from __future__ import annotations

import argparse
import math
import time
from pathlib import Path

import numpy as np

from ..cells.bias import ptat_expected
from ..cells.integrator import Integrator, hand_values
from ..ngspice import SimulationError, read_table, run_many
from ..paths import REPORTS
from ..render import render
from ..results import Figure
from ..spec import Corner, Spec
from . import cmloop, corner_header

SUBDIR = "cells/integrator"
C_LOAD = 20e-15            # comparator input (two gates of the PWM comparator's input pair + wire)
F_LO, F_HI = 20.0, 20e3    # audio band of the noise integral
DV_RATIO = 0.05            # input step for the ratio measurement [V]
MC_PER_DECK = 5
SWEEP = (-0.5, 0.5, 0.004)
SWING_GAIN_FRACTION = 0.9


def _common(spec: Spec, cell: Integrator, c: Corner) -> dict:
    return dict(cell=cell.name, corner=str(c), netlist=cell.netlist(),
                i_bias=ptat_expected(cell.params["i_unit"], c.temperature), c_load=C_LOAD,
                ratio=cell.ratio, vdd=c.supply, vcm_internal=cell.params["vcm_internal"])


def decks(spec: Spec, cell: Integrator, corners: list[Corner], n_mc: int, tag: str = "",
          cm: bool = True) -> list[tuple[str, str]]:
    """The bench's decks; ``cm``: with the CM loop's (a planted fault that is not about the CM
    loop leaves them out: they are its own bench's, chimed/benches/cmloop.py)."""
    out = []
    for c in corners:
        base = _common(spec, cell, c)
        out.append((f"{tag}loop_{c.name}", render(
            "spice/bench_int_loop.spice.j2", header=corner_header(c), ppd=20,
            f_lo=F_LO, f_hi=F_HI, **base)))
        out.append((f"{tag}dc_{c.name}", render(
            "spice/bench_int_dc.spice.j2", header=corner_header(c), dv=DV_RATIO,
            sweep_lo=SWEEP[0], sweep_hi=SWEEP[1], sweep_step=SWEEP[2], **base)))
        if cm:
            cm_cell = core_variant(spec, cell)
            out += cmloop.cell_decks(spec, c, cm_cell.netlist(), cm_cell, "schematic", tag)
    tt = Corner("tt", spec.supply_nom, 27.0)
    base = _common(spec, cell, tt)
    for first in range(0, n_mc, MC_PER_DECK):
        cnt = min(MC_PER_DECK, n_mc - first)
        out.append((f"{tag}mc_{first:04d}", render(
            "spice/bench_int_mc.spice.j2", header=corner_header(tt, mismatch=True),
            section="tt_mm", seed=spec.mc_seed, first=first, count=cnt, dv=DV_RATIO, **base)))
    return out


def core_variant(spec: Spec, cell: Integrator) -> Integrator:
    """The cell with vcm an input, as the core renders it (its CM loop is the core's)."""
    return Integrator(spec, **{**cell.params, "vcm_internal": False})


def swing(res, ratio: float) -> tuple[float, float, float]:
    """Output swing: over the range of the differential input v_x where the differential gain
    d(v_outa − v_outb)/d v_x stays ≥ 90 % of R_fb/R_in, the lowest and highest voltage either
    output reaches, and the largest common-mode excursion |(v_outa + v_outb)/2 − v_cm(0)| there."""
    d = read_table(res.workdir / "swing.txt")
    x, ya, yb = np.asarray(d["c0"]), np.asarray(d["c1"]), np.asarray(d["c3"])
    g = -np.gradient(ya - yb, x)
    ok = g >= SWING_GAIN_FRACTION * ratio
    i0 = int(np.argmin(np.abs(x)))
    if not ok[i0]:
        raise SimulationError("integrator swing: differential gain below 90 % at the mid point",
                              res.log)
    lo_i, hi_i = i0, i0
    while lo_i > 0 and ok[lo_i - 1]:
        lo_i -= 1
    while hi_i < len(ok) - 1 and ok[hi_i + 1]:
        hi_i += 1
    if lo_i == 0 or hi_i == len(ok) - 1:
        raise SimulationError("integrator swing: sweep too narrow to reach the gain drop", res.log)
    sl = slice(lo_i, hi_i + 1)
    cm = (ya + yb) / 2
    both = np.r_[ya[sl], yb[sl]]
    return float(both.min()), float(both.max()), float(np.max(np.abs(cm[sl] - cm[i0])))


def phase_margin(phase_deg: float) -> float:
    """180° + the loop gain's phase at its unity crossing, folded into (−180°, 180°]: the
    continuous phase (cph) may carry a multiple of 360° from the unwrapping."""
    return ((180.0 + phase_deg + 180.0) % 360.0) - 180.0


def sigma(xs) -> float:
    return float(np.std(np.asarray(xs, float), ddof=1))


def _need(res, keys, what):
    for k in keys:
        if k not in res.meas or not math.isfinite(res.meas[k]):
            raise SimulationError(f"integrator {what} bench: no valid {k}", res.log)


def run(spec: Spec, corners: list[Corner] | None = None, full: bool = False,
        cell: Integrator | None = None, tag: str = "", n_mc: int | None = None,
        timing: dict | None = None) -> list[Figure]:
    corners = corners or (spec.all_corners if full else spec.ci_corners)
    cell = cell or Integrator(spec)
    if n_mc is None:
        n_mc = spec.mc_full_samples if full else spec.mc_ci_samples
    return run_set(spec, [(tag, cell, corners, n_mc)], timing)[tag]


def run_set(spec: Spec, jobs: list, timing: dict | None = None) -> dict[str, list[Figure]]:
    """Several (tag, cell, corners, n_mc[, cm]) bench sets in ONE run_many (all decks in
    parallel): {tag: figures}.  ``cm`` (default True): with the CM loop's decks.  Used by run()
    and by the tests' planted faults."""
    t0 = time.monotonic()
    jobs = [tuple(j) + (True,) * (5 - len(j)) for j in jobs]
    all_decks = []
    for tag, cell, corners, n_mc, cm in jobs:
        all_decks += decks(spec, cell, corners, n_mc, tag, cm)
    res = run_many(all_decks, subdir=SUBDIR)
    if timing is not None:
        timing["integrator benches (wall)"] = time.monotonic() - t0
    by = {r.name: r for r in res}
    return {tag: evaluate(spec, cell, corners, n_mc, by, tag, cm)
            for tag, cell, corners, n_mc, cm in jobs}


def evaluate(spec: Spec, cell: Integrator, corners: list[Corner], n_mc: int, by: dict,
             tag: str = "", cm: bool = True) -> list[Figure]:
    lim = {l.name: l for l in cell.limits()}
    cfg = spec.config
    k = cell.ratio
    hv, _ = hand_values(spec)
    figs: list[Figure] = []

    def F(name, corner, value, unit, key=None, note="", limit=None):
        if key is None:
            return Figure(name, cfg, corner, value, unit, note=note)
        L = lim[key]
        return Figure(name, cfg, corner, value, unit, L.limit if limit is None else limit,
                      L.sense, L.reason + ("; " + note if note else ""))

    for c in corners:
        lp, dc = by[f"{tag}loop_{c.name}"], by[f"{tag}dc_{c.name}"]
        _need(lp, ("a_dc_db", "vn_in"), "loop")
        # gbw, fc and ph_c are crossings of 0 dB: an OTA whose outputs sit on a rail (a planted
        # fault beyond the CMFB's range: its a_dc_db reads −150 dB) has none; those figures then
        # carry no value and fail, with that reason
        nan = float("nan")
        cross = {k: lp.meas.get(k, nan) for k in ("gbw", "fc", "ph_c")}
        why = ("" if all(math.isfinite(v) for v in cross.values()) else
               f"no 0 dB crossing (DC gain {lp['a_dc_db']:.3g} dB): not measured")
        _need(dc, ("idd", "vos", "cm_err", "vcm", "ratio_a", "ratio_b"), "dc")
        # likewise the integrator's corner (f3db) and the swing need an OTA off its rails: without
        # them the time-constant and swing figures carry no value and fail
        try:
            lo, hi, cm_exc = swing(dc, k)
        except SimulationError as e:
            lo = hi = cm_exc = nan
            why = why or f"swing not measured ({str(e).splitlines()[0]})"
        s_lo, s_hi = cell.swing_limits(c.supply)
        f3db = dc.meas.get("f3db", nan)
        tau_in = (1.0 / (2 * math.pi * f3db) / dc["ratio_a"] if math.isfinite(f3db) and f3db > 0
                  else nan)
        figs += [
            F("OTA DC gain (differential)", c.name, lp["a_dc_db"], "dB", "dc_gain"),
            F("OTA GBW (integrator load)", c.name, cross["gbw"], "Hz", "gbw",
              note=why or (f"hand spec with its ×2 margin: {hv['gbw_spec_hz'] / 1e6:g} MHz"
                           if "gbw_spec_hz" in hv else "")),
            F("loop-gain unity frequency", c.name, cross["fc"], "Hz", note=why),
            F("phase margin (differential loop)", c.name, phase_margin(cross["ph_c"]), "deg",
              "phase_margin", note=why),
            F("supply current (whole cell)", c.name, dc["idd"], "A", "current"),
            F("output swing low", c.name, lo, "V", "swing_low", limit=s_lo, note=why),
            F("output swing high", c.name, hi, "V", "swing_high", limit=s_hi, note=why),
            F("common-mode excursion over the swing", c.name, cm_exc, "V"),
            F("R_in·C_int (upper)", c.name, tau_in, "s", "tau_max", note=why),
            F("R_in·C_int (lower)", c.name, tau_in, "s", "tau_min", note=why),
            F("R_fb/R_in leg a", c.name, dc["ratio_a"], "V/V"),
            F("output common mode − vcm", c.name, dc["cm_err"], "V"),
            F("offset (differential, input-referred)", c.name, dc["vos"], "V"),
            F("input-referred noise 20 Hz–20 kHz (differential)", c.name, lp["vn_in"], "V",
              "noise"),
            F("vcm/VDD − 1/2, magnitude", c.name, abs(dc["vcm"] / c.supply - 0.5), "V/V", "vcm_error"),
        ]
        if cm:
            loop = cmloop.analyze_cell(by[f"{tag}cm_ac_schematic_{c.name}"],
                                       by[f"{tag}cm_step_schematic_{c.name}"])
            figs += cmloop.cm_figures(spec, core_variant(spec, cell), c.name, loop, "schematic")
    if n_mc:
        mcs = [r for n, r in by.items() if n.startswith(f"{tag}mc_")]
        vals: dict[str, list[float]] = {}
        for r in mcs:
            for key, v in r.meas.items():
                vals.setdefault(key.rsplit("_", 1)[0], []).append(v)
        for key in ("vos", "idd", "vcmratio", "ratioa", "ratiob"):
            got = vals.get(key, [])
            n_ok = sum(1 for v in got if math.isfinite(v))
            if len(got) != n_mc or n_ok != n_mc:
                raise SimulationError(f"integrator MC: {key} has {n_ok} valid samples of "
                                      f"{n_mc}", mcs[0].log if mcs else None)
        vos = np.array(vals["vos"])
        ra, rb = np.array(vals["ratioa"]), np.array(vals["ratiob"])
        eps = (ra - rb) / k
        mcname = f"tt_mm MC n={n_mc}"
        figs += [
            F("offset σ (differential, input-referred)", mcname, sigma(vos), "V",
              "offset_sigma"),
            F("offset mean", mcname, float(np.mean(vos)), "V"),
            F("share of samples with offset magnitude ≤ hand per-part limit", mcname,
              float(np.mean(np.abs(vos) <= hv.get("max_offset_v", math.inf))), "",
              note=f"chimed/hand/bd.py: {hv.get('max_offset_v', math.nan) * 1e3:.3g} mV for "
                   "1 µA of idle pulse current per part"),
            F("R_fb/R_in σ/k per leg", mcname, sigma(np.r_[ra, rb]) / k, ""),
            F("mean R_fb/R_in / k − 1, magnitude", mcname, abs(float(np.mean(np.r_[ra, rb])) / k - 1),
              "", "ratio_mean"),
            F("(k_a − k_b)/k σ between legs", mcname, sigma(eps), "", "ratio_diff_sigma"),
            F("(k_a − k_b)/k, largest magnitude", mcname, float(np.max(np.abs(eps))), ""),
            F("vcm/VDD σ", mcname, sigma(vals["vcmratio"]), "V/V"),
            F("supply current max", mcname, float(np.max(vals["idd"])), "A", "current"),
        ]
    return figs


def bode_plot(spec: Spec, corners: list[Corner], tag: str = "") -> Path | None:
    """Bode plot of A and T from the loop decks already run (build/…/loop_<corner>/bode.txt)."""
    from ..paths import BUILD
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        return None
    fig, ax = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    for c in corners:
        f = BUILD / SUBDIR / f"{tag}loop_{c.name}" / "bode.txt"
        if not f.exists():
            continue
        d = read_table(f)
        fr = np.asarray(d["c0"])
        ax[0].semilogx(fr, d["c5"], label=f"T {c.name}")
        ax[1].semilogx(fr, d["c7"], label=f"T {c.name}")
    ax[0].set_ylabel("dB")
    ax[0].axhline(0, c="k", lw=0.5)
    ax[0].legend(fontsize=6)
    ax[1].set_ylabel("phase (deg)")
    ax[1].set_xlabel("Hz")
    ax[1].axhline(-180, c="k", lw=0.5)
    out = REPORTS / "cells" / spec.config / "integrator_bode.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)
    return out


def report(spec: Spec, full: bool = False) -> Path:
    from .cellreport import write_cell_report
    corners = spec.all_corners if full else spec.ci_corners
    timing: dict = {}
    cell = Integrator(spec)
    figs = run(spec, corners, full, cell=cell, timing=timing)
    plot = bode_plot(spec, corners)
    h, src = hand_values(spec)
    p = cell.params
    intro = cell.describe() + f"""

Loop values: R_in = {p['r_in'] / 1e3:g} kΩ, C_int = {p['c_int'] * 1e12:g} pF ({src['r_in']});
resistor network ({src['network']}); OTA limits: DC gain ≥ {h['dc_gain_db']:g} dB
({src['dc_gain_db']}), GBW ≥ {h['gbw_hz'] / 1e6:g} MHz ({src['gbw_hz']}).

**Deviation from the hand spec (GBW).** chimed/hand/ota.py asks GBW ≥ 14 MHz: its 1-dB THD knee
(7 MHz, where THD equals the ideal OTA's within 0.1 dB) times a margin of 2.  The limit here is the
knee itself.  A two-stage OTA's second pole (g_m6 over the output load: C_int in series with the
summing node, the CMFB and the comparator) limits the GBW at which the phase margin stays ≥ 50°;
at the current in the table (budget 16 µA) the GBW in the table is what the phase margin allows
(earlier trials with 7 units of tail and of sink gave 12–23 MHz but 23–46° of phase
margin).  A single-stage folded cascode (the budget's assumption) was tried and rejected: its output resistance is shunted by R_in‖R_fb (160 kΩ) through C_int
above 80 kHz, so its gain there is only g_m·160 kΩ ≈ 17 dB (measured) and the summing node is
no virtual ground at the carrier.

**Second stage and CMFB pair (system THD).** In the whole core (BD loop, 0.85 FS) each output
must sink its R_fb and R_in currents through C_int at the same time near the signal peaks: with
m_sink 6 the outputs slewed there, the summing nodes lost their virtual ground and the output
common mode rippled at the carrier; the sinks are now {p['m_sink']} units each.  The core drives vcm
from the triangle's centre (below VDD/2), where the former CMFB pair (1/8 µm) left its tail in
triode and the output common mode tens of mV above vcm; the pair is now {p['w_cm']:g}/{p['l_cm']:g} µm (lower V_GS).
Measurements: build/int_thd/ (this bench measures the CMFB at VDD/2 only).

**Common-mode reference.** vcm is VDD/2 (two diode pfets).  The oscillator's triangle is centred
at ≈ VL + 0.25 V (0.65–0.95 V, chimed/cells/oscillator.py), not at VDD/2: with a 0.5 V triangle
each 10 mV between the two costs 4 % of the modulation depth.  `Integrator(spec,
vcm_internal=False)` makes vcm an input for the triangle's centre — the oscillator would have to
provide it (top-level decision).

Benches (chimed/benches/integrator_bench.py): loop broken at the OTA's inverting inputs (gates)
with a 1 GH / 1 F DC-bias pair, fb AC-grounded; A = OTA gain with the networks as its load, T =
differential loop gain.  The CMFB loop (chimed/benches/cmloop.py): the cell as the core draws
it (vcm an input, at {cmloop.VCM_RANGE[0]:g} and {cmloop.VCM_RANGE[1]:g} V, the ends of the
triangle-centre range) broken at the CMFB pair's sense gates by Middlebrook's double injection
(the loop stays closed and loaded; the former break at the load gates left the CMFB diode
without their capacitance and read 62° where the loop has 19°), its unity-gain frequency, phase
and gain margin against the spec's stability.cm_loop, and the outputs' common mode after a 10 mV
step of vcm (settling to ±5 %, overshoot).  DC figures from the
complete cell with fb tied to out.  Monte Carlo: tt_mm, `setseed {spec.mc_seed}+i` +
`mc_source` per sample.  Bias current from an ideal source at the bias cell's PTAT value at each
corner temperature; output load {C_LOAD * 1e15:g} fF per side.
"""
    return write_cell_report("integrator", spec.config, intro, figs, [c.name for c in corners],
                             plots=[plot] if plot else [], timing=timing)


def main(argv=None) -> int:
    from .. import spec as spec_mod
    ap = argparse.ArgumentParser()
    ap.add_argument("config", nargs="*", default=["earpiece"])
    ap.add_argument("--full", action="store_true")
    a = ap.parse_args(argv)
    for c in a.config:
        path = report(spec_mod.load(c), a.full)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
