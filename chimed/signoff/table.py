"""Sign-off table: every measured figure of the whole driver held against the spec's table.

    python -m chimed.signoff.table --config earpiece [--full | --form ci|short|full] [--reuse]
    chimed signoff --config earpiece [--full]

Runs the system benches (chimed.benches.system: switching transients; sys_avg: averaged model
in AC — loop gain, PSRR, Monte Carlo; sys_pop: start-up pop with the co-simulated controller) at
the form's corners, then prints per row of specs/<config>.yaml: limit, the brief's figure, the
measured value at each corner, the worst value, its margin and pass/fail.  The Monte Carlo row
(psrr_20hz) prints the yield with its 95 % Clopper–Pearson interval.  Rows no bench of this form
measured print NOT MEASURED and count as not signed off.  Exit status: 0 only when every row
passes; 1 when a row fails or is not measured.

Forms: ``ci`` (what CI runs: trim, idle, THD 1 kHz at tt, averaged model, pop at tt), ``short``
(every bench, short records, the spec's CI corners; the default of ``make signoff``), ``full``
(``--full``: every bench at every corner — long).  Reports: reports/signoff/<config>.md with its
JSON twin and the plots in reports/signoff/<config>/.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..paths import REPORTS, build_dir
from ..results import Figure, fmt, write_report
from ..spec import EQUAL_TOL, Corner, Row, Spec

RESULTS = "signoff"


# =============================================================================================
# evaluation (pure: from a results dict, testable without simulation)
# =============================================================================================
@dataclass
class RowResult:
    row: Row
    values: dict                     # corner name -> value in SI (NaN = failed measurement)
    worst: float | None = None
    margin: float | None = None
    passed: bool | None = None       # None = not measured
    note: str = ""
    yield_: float | None = None
    yield_ci: tuple | None = None
    samples: int = 0
    extra: dict = field(default_factory=dict)


def _get(d: dict, *keys, default=None):
    for k in keys:
        if not isinstance(d, dict) or k not in d:
            return default
        d = d[k]
    return d


def idle_no_figure(corners: dict) -> dict[str, str]:
    """Corner -> why its idle record gives no figure (chimed/benches/system.py idle_no_figure):
    it did not run at the reference solver setting (reltol at most system.RELTOL_REF), or it is
    not a steady state (idle_steady); a record without the check or without its reltol gives
    none either."""
    from ..benches.system import idle_no_figure as why
    return {cn: why(c["idle"]) for cn, c in corners.items() if c.get("idle") and why(c["idle"])}


def idle_not_reference(corners: dict) -> dict[str, str]:
    """Corner -> why its idle record did not run at the reference solver setting."""
    from ..benches.system import idle_not_reference as why
    return {cn: why(c["idle"]) for cn, c in corners.items() if c.get("idle") and why(c["idle"])}


def idle_values(corners: dict, key: str, note: str) -> tuple[dict, str]:
    """One average of the idle record per corner, NaN (a failed measurement) where the record
    gives no figure (not at the reference setting, not a steady state), and the note with the
    reason."""
    bad = idle_no_figure(corners)
    vals = {cn: math.nan if cn in bad else c["idle"][key]
            for cn, c in corners.items() if c.get("idle")}
    return vals, note + "".join(f"; {cn}: FAILED, the idle record gives no figure "
                                f"({why})" for cn, why in bad.items())


def row_values(spec: Spec, rid: str, res: dict) -> tuple[dict, str]:
    """Measured SI value per corner of one row, and a note on where it comes from."""
    corners = res.get("corners", {})
    b = res.get("benches", {})
    if rid == "supply":
        return ({cn: float(c["corner_supply"]) for cn, c in corners.items()},
                "supply of every corner the benches ran at")
    if rid == "load":
        return ({cn: spec.load_ohm for cn in corners}, "the load of every system bench (R_L in "
                f"series with {spec.load_henry * 1e6:g} µH, or behind the 45 µH/1.5 µF filter)")
    if rid == "carrier":
        # the clock's own figure stands in a record that is not a steady state, but not in one
        # that did not run at the reference solver setting
        bad = idle_not_reference(corners)
        return ({cn: math.nan if cn in bad else c["idle"]["fc"]
                 for cn, c in corners.items() if c.get("idle")},
                "idle bench: F between clk rising edges, trim = best code of the trim search"
                + "".join(f"; {cn}: FAILED, {why}" for cn, why in bad.items()))
    if rid == "osc_current":
        return idle_values(corners, "i_vddo",
                           "idle bench: VDDO current averaged over whole carrier periods")
    if rid == "idle_current":
        return idle_values(corners, "i_total",
                           "idle bench: all four supply pins, 6 whole carrier periods after 30 µs")
    if rid == "efficiency":
        return ({cn: v["efficiency"] for cn, v in b.get("efficiency", {}).items()},
                "P_load/P_supply (all supply pins) over half a 1 kHz period at ~50 mW")
    if rid == "output_power":
        return ({cn: v["p10"] for cn, v in b.get("output_power", {}).items()},
                "amplitude sweep at 1 kHz, THD+N (to 20 kHz) vs P_load, log-log interpolation")
    if rid == "thd":
        return ({cn: v["thd"] for cn, v in b.get("thd1k", {}).items()},
                "coherent FFT at 1 kHz, 0.85 FS, harmonics 2..20 (to 20 kHz), across R_L")
    if rid == "overdrive":
        vals = {}
        for cn, v in b.get("overdrive", {}).items():
            ok_tone = v["spur_dbc"] <= -60.0
            vals[cn] = v["recovery"] if ok_tone else float("nan")
        return vals, ("1.2 FS → 0.85 FS at 6 kHz: recovery within 1 % FS of the steady state "
                      "(20 kHz band); NaN when a non-harmonic tone after it exceeds −60 dBc")
    if rid in ("pop_peak", "pop_energy"):
        return ({cn: v[rid] for cn, v in res.get("pop", {}).items()},
                "start-up with the co-simulated controller, A-weighted 20 Hz–20 kHz across R_L")
    if rid == "psrr_20hz":
        return ({cn: v["psrr_20"] for cn, v in _get(res, "avg", "psrr", default={}).items()},
                "averaged model (transistor-level bias, mute, integrator), nominal devices; "
                "the row is the Monte Carlo yield")
    if rid == "core_area":
        lay = res.get("layout")
        if not lay:
            return {}, "layout bench: not run with these results"
        return ({"layout": lay["core_area_mm2"] * 1e-6},   # SI: m²
                f"bounding box of the core layout (chimed/core_layout.py plan, "
                f"{lay['bbox_um'][2] - lay['bbox_um'][0]:.1f} × "
                f"{lay['bbox_um'][3] - lay['bbox_um'][1]:.1f} µm, controller reserve included)")
    return {}, f"no system bench measures bench '{spec.rows[rid].bench}'"


def evaluate(spec: Spec, res: dict) -> list[RowResult]:
    out = []
    for rid, row in spec.rows.items():
        vals, note = row_values(spec, rid, res)
        rr = RowResult(row, vals, note=note)
        if rid == "psrr_20hz":
            mc = _get(res, "avg", "mc", default={})
            s = mc.get("psrr_20") or []
            if s:
                from ..hand.psrr import yield_ci
                k = sum(1 for x in s if x >= row.limit)
                rr.samples = len(s)
                rr.yield_ = k / len(s)
                rr.yield_ci = yield_ci(k, len(s))
                rr.worst = float(min(s))
                rr.margin = rr.yield_ - (row.yield_min or 1.0)
                rr.passed = yield_passes(k, len(s), row.yield_min or 1.0)
                rr.extra = {"median": float(np.median(s)), "corner": mc.get("corner"),
                            "seed": mc.get("seed"), "k": k,
                            "k_min": yield_samples_needed(len(s), row.yield_min or 1.0)}
            out.append(rr)
            continue
        if not vals:
            out.append(rr)
            continue
        checks = {cn: row.check(v) for cn, v in vals.items()}
        worst_cn = min(checks, key=lambda cn: (checks[cn][1] if math.isfinite(checks[cn][1])
                                               else -math.inf))
        rr.worst = vals[worst_cn]
        rr.margin = checks[worst_cn][1]
        rr.passed = all(ok for ok, _ in checks.values())
        rr.extra = {"worst_corner": worst_cn}
        out.append(rr)
    return out


def yield_samples_needed(n: int, y_min: float) -> int:
    """Samples that must pass out of n for a yield of at least y_min (integer arithmetic, so
    34 of 40 meets 85 % and 33 does not, whatever the float rounding of 0.85·40)."""
    if not 0 < y_min <= 1:
        raise ValueError(f"yield limit {y_min!r} must be in (0, 1]")
    return math.ceil(round(y_min * n, 9))


def yield_passes(k: int, n: int, y_min: float) -> bool:
    return n > 0 and 0 <= k <= n and k >= yield_samples_needed(n, y_min)


def row_figures(spec: Spec, rows: list[RowResult]) -> list[Figure]:
    """Every measured row as gated Figures (chimed.unmet): one per corner, value and limit in
    the row's unit, named by the row id; the Monte Carlo row as its passing-sample count against
    the count its yield needs.  A row no bench of these results measured gives no figure."""
    out: list[Figure] = []
    for rr in rows:
        r = rr.row
        if r.yield_min is not None:
            if rr.samples:
                out.append(Figure(f"{r.id} yield: samples ≥ {fmt(r.limit)} {r.unit}", spec.config,
                                  str(rr.extra.get("corner")), rr.extra["k"], "samples",
                                  rr.extra["k_min"], "min",
                                  f"{rr.samples} samples, seed {rr.extra.get('seed')}, yield ≥ "
                                  f"{r.yield_min * 100:g} %"))
            continue
        for cn, v in rr.values.items():
            out.append(r.figure(spec.config, cn, v, rr.note))
    return out


def unit_value(row: Row, v: float | None) -> str:
    if v is None:
        return "—"
    if not math.isfinite(v):
        return "FAILED"
    return fmt(v / row.scale, 4)


def limit_text(row: Row, lim) -> str:
    if lim is None:
        return "—"
    if row.sense == "range":
        return f"{fmt(lim[0])} … {fmt(lim[1])}"
    return {"min": "≥ ", "max": "≤ ", "equal": "= "}[row.sense] + fmt(lim)


def status(rr: RowResult) -> str:
    return {True: "pass", False: "**FAIL**", None: "NOT MEASURED"}[rr.passed]


def table_lines(spec: Spec, rows: list[RowResult], corners: list[str], md: bool) -> list[str]:
    head = ["row", "unit", "limit", "brief", *corners, "worst", "margin", "result"]
    lines = []
    if md:
        lines.append("| " + " | ".join(head) + " |")
        lines.append("|" + "---|" * len(head))
    for rr in rows:
        r = rr.row
        lim = limit_text(r, r.limit)
        if r.yield_min is not None:
            lim += f" (yield ≥ {r.yield_min * 100:g} %)"
        cells = [r.id, r.unit, lim, limit_text(r, r.brief_limit) + f" [{r.status}]"]
        if rr.yield_ is not None:
            lo, hi = rr.yield_ci
            cells += [(f"MC {rr.samples}: yield {rr.yield_ * 100:.1f} % "
                       f"(95 % CI {lo * 100:.1f}–{hi * 100:.1f} %)") if cn == rr.extra.get(
                "corner") else (unit_value(r, rr.values[cn]) + " nom." if cn in rr.values
                                else "—") for cn in corners]
            cells += [f"{fmt(rr.worst)} dB (min sample)",
                      f"{rr.margin * 100:+.1f} % yield", status(rr)]
        else:
            cells += [unit_value(r, rr.values.get(cn)) for cn in corners]
            cells += [unit_value(r, rr.worst),
                      "—" if rr.margin is None else fmt(rr.margin, 3), status(rr)]
        if md:
            lines.append("| " + " | ".join(cells) + " |")
        else:
            lines.append("  ".join(f"{c:<14}" if i < 4 else f"{c:>12}" for i, c in
                                   enumerate(cells)))
    if not md:
        lines.insert(0, "  ".join(f"{c:<14}" if i < 4 else f"{c:>12}" for i, c in
                                  enumerate(head)))
    return lines


# =============================================================================================
# bench figures that are not rows (each with its own limit and reason)
# =============================================================================================
def bench_figures(spec: Spec, res: dict) -> list[Figure]:
    cfg = spec.config
    figs: list[Figure] = []
    b = res.get("benches", {})
    design_gain = res.get("design_gain", spec.gain)
    # the idle bench's current per supply-pin group against the sum of the budgets of the
    # blocks that pin feeds (the spec's per-block budgets: the datasheet's idle breakdown)
    from ..views.datasheet import PIN_GROUPS
    no_figure = idle_no_figure(res.get("corners", {}))
    for cn, c in res.get("corners", {}).items():
        i = c.get("idle") or {}
        # an average over a record that is not a steady state, or that did not run at the
        # reference solver setting, is no figure: NaN fails it
        bad = no_figure.get(cn)
        why = f"; FAILED, the idle record gives no figure ({bad})" if bad else ""
        for g, (keys, blocks) in PIN_GROUPS.items():
            if all(k in i for k in keys) and any(bl in spec.budget_current for bl in blocks):
                bud = sum(spec.budget_current.get(bl, 0.0) for bl in blocks) * 1e6
                v = math.nan if bad else sum(i[k] for k in keys) * 1e6
                figs.append(Figure(f"idle current {g}", cfg, cn, v, "uA", bud, "max",
                                   "budget.idle_current: " + " + ".join(
                                       bl for bl in blocks if bl in spec.budget_current) + why))
        if "i_total" in i and spec.budget_current:
            # all pins against the sum of every block's budget: the row less what the
            # allocation holds back (earpiece 54 of 60 µA), so a core that meets the row only
            # by eating that margin shows here
            figs.append(Figure("idle current, all pins", cfg, cn,
                               math.nan if bad else i["i_total"] * 1e6, "uA",
                               sum(spec.budget_current.values()) * 1e6, "max",
                               "the sum of the spec's per-block budgets (budget.idle_current)"
                               + why))
        if i:
            figs += steady_figures(cfg, cn, i, spec.cm_loop and spec.cm_loop["idle_cm_pp_max"])
    for cn, v in b.get("thd1k", {}).items():
        figs.append(Figure("THD+N 1 kHz 0.85 FS (20 kHz band)", cfg, cn, v["thdn"] * 100, "%"))
        figs.append(Figure("gain at 1 kHz (bridge output / input)", cfg, cn, v["gain"], "V/V"))
        err = abs(v["gain"] / design_gain - 1) * 100
        figs.append(Figure("gain error vs R_fb/R_in", cfg, cn, err, "%", 2.0, "max",
                           "closed-loop gain within 2 % of R_fb/R_in (the resistors' ratio; "
                           "the loop gain at 1 kHz is ~34 dB)"))
        if math.isfinite(v.get("joint_ratio", float("nan"))):
            figs.append(Figure("segment joints: step / median step", cfg, cn, v["joint_ratio"],
                               "", 20.0, "max", "a joint of two segments must not stand out "
                               "of the band-limited waveform (settled concatenation)"))
    for cn, v in b.get("thd6k", {}).items():
        figs.append(Figure("THD 6 kHz 0.85 FS", cfg, cn, v["thd"] * 100, "%", 0.1, "max",
                           "added check at 6 kHz against the thd row's 0.1 % (hand analysis "
                           "predicted 1 dB of margin)"))
        figs.append(Figure("THD+N 6 kHz 0.85 FS", cfg, cn, v["thdn"] * 100, "%"))
    for cn, v in b.get("efficiency", {}).items():
        figs.append(Figure("P_load of the efficiency point", cfg, cn, v["p_load"] * 1e3, "mW"))
    for cn, v in b.get("psrr1k", {}).items():
        if "nominal" in v:
            figs.append(Figure("PSRR 1 kHz, switching transient, nominal", cfg, cn,
                               v["nominal"]["psrr_db"], "dB"))
        if "planted" in v:
            avgv = _get(res, "avg", "psrr", cn, "psrr_planted_1000")
            figs.append(Figure("PSRR 1 kHz, switching, planted ΔR_in", cfg, cn,
                               v["planted"]["psrr_db"], "dB"))
            if avgv is not None:
                d = abs(avgv - v["planted"]["psrr_db"])
                figs.append(Figure("averaged vs switching PSRR (planted ΔR_in), |Δ|", cfg, cn,
                                   d, "dB", 3.0, "max",
                                   "the averaged model stands in for the 20 Hz switching "
                                   "transient only if it agrees within 3 dB at tt"))
    for cn, v in _get(res, "avg", "loop", default={}).items():
        figs.append(Figure("loop UGF (averaged model, Middlebrook)", cfg, cn, v["ugf"] / 1e3,
                           "kHz"))
        figs.append(Figure("loop UGF closed form VDD/(2π V_tri R_fb C_int)", cfg, cn,
                           v["ugf_calc"] / 1e3, "kHz"))
        figs.append(Figure("loop phase margin", cfg, cn, v["pm"], "deg", 45.0, "min",
                           "differential loop of the averaged model: ≥ 45°"))
    cm_avg = _get(res, "avg", "cm", default={})
    if cm_avg:
        from ..benches.cmloop import avgcore_figures
        from ..cells.integrator import Integrator
        cell = Integrator(spec, vcm_internal=False)
        for cn, v in cm_avg.items():
            figs += avgcore_figures(spec, cell, cn, v, "schematic", v["vcm"], v.get("error", ""))
    for cn, v in _get(res, "avg", "psrr", default={}).items():
        figs.append(Figure("PSRR 1 kHz (averaged, nominal)", cfg, cn, v["psrr_1000"], "dB"))
    for cn, v in b.get("overdrive", {}).items():
        figs.append(Figure("overdrive: largest non-harmonic tone after recovery", cfg, cn,
                           v["spur_dbc"], "dBc", -60.0, "max",
                           "overdrive row: no idle or sub-harmonic tone above −60 dBc"))
    for cn, v in b.get("filter", {}).items():
        for t in v["tones"]:
            d = 20 * math.log10(t["h"] / t["h_calc"])
            figs.append(Figure(f"filtered load |H| at {t['f'] / 1e3:.1f} kHz − closed form",
                               cfg, cn, abs(d), "dB", 1.0, "max",
                               f"|measured − closed form| ≤ 1 dB (signed: {d:+.3g} dB)"))
    for cn, v in res.get("pop", {}).items():
        figs.append(Figure("pop: unweighted 20 kHz-band peak", cfg, cn, v["peak_20k"] * 1e3,
                           "mV"))
        mm = v.get("mismatch")
        if mm:
            figs.append(Figure("pop bench: planted DC input offset (3σ of the offset limit)",
                               cfg, cn, mm["vos_in"] * 1e3, "mV", None, "info",
                               f"applied at the pins as {mm['vos_pins'] * 1e3:.4g} mV"))
            figs.append(Figure("pop bench: planted R_in mismatch (3σ of the ratio limit)",
                               cfg, cn, mm["r_in_extra"], "ohm", None, "info",
                               "in series with INP"))
        figs.append(Figure("pop bench: controller reached RUN (un-muted)", cfg, cn,
                           1.0 if v["unmuted"] else 0.0, "", 1.0, "min",
                           "the co-simulated controller must un-mute"))
        if v.get("fc"):
            figs.append(Figure("carrier with the controller's trim (pop bench)", cfg, cn,
                               v["fc"] / 1e3, "kHz", spec.rows["carrier"].limit[0], "min",
                               "carrier row, cross-check with the trim applied by the "
                               "co-simulated controller"))
    return figs


def steady_figures(cfg: str, cn: str, i: dict, cm_max: float | None = None) -> list[Figure]:
    """The idle record's steady-state check (system.idle_steady) as gated figures: the two
    halves' mean currents agree, and every carrier period has one edge each way per leg.  A
    record without the check gives NaN (fails): no check is no pass.  ``cm_max``: the spec's
    stability.cm_loop.idle_cm_pp_max [V], the limit of the integrator outputs' common-mode
    p-p (None: reported only).  A record that did not run at the reference solver setting
    (system.idle_not_reference: reltol at most RELTOL_REF, read from the deck that ran) gives
    NaN in all three: a verdict must hold at the reference (the CM p-p of the extracted core
    moved from 98.9 to 101.7 mV between reltol 1e-3 and 1e-4)."""
    from ..benches.system import IDLE_SPREAD_MAX, N_IDLE, idle_not_reference
    st = i.get("steady") or {}
    off = idle_not_reference(i)
    spread = math.nan if off else st.get("window_spread", math.nan) * 100
    w = st.get("windows")
    reasons = "; ".join(([f"FAILED, {off}"] if off else []) + (st.get("reasons") or [])) or (
        "no steady-state check in the record" if not st else "")
    cm = i.get("int_cm_pp")
    cm = math.nan if cm is None or off else cm * 1e3
    return [
        Figure("idle record: current of its two halves, |w1 − w2| / mean", cfg, cn, spread, "%",
               IDLE_SPREAD_MAX * 100, "max",
               "mean total supply current of the first and second half of the record"
               + (f": {w[0] * 1e6:.2f} / {w[1] * 1e6:.2f} µA" if w else "")
               + (f"; {reasons}" if reasons else "")),
        Figure("idle record: carrier periods with one edge each way per leg", cfg, cn,
               math.nan if off else st.get("clean_periods", math.nan), "periods",
               st.get("periods", N_IDLE), "min",
               "v(outa) and v(outb) cross VDD/2 once up and once down per period (BD at idle)"
               + (f"; {reasons}" if reasons else "")),
        Figure("idle record: integrator common mode peak-to-peak", cfg, cn, cm, "mV",
               None if cm_max is None else cm_max * 1e3, "info" if cm_max is None else "max",
               "(v(inta) + v(intb))/2 over the record's carrier periods; limit "
               "stability.cm_loop.idle_cm_pp_max (the comparators cross once per ramp); "
               + (f"FAILED, {off}" if off else f"reltol {i.get('reltol'):g} (the reference)")),
    ]


# =============================================================================================
# plots
# =============================================================================================
def plots(spec: Spec, res: dict, outdir: Path) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    outdir.mkdir(parents=True, exist_ok=True)
    paths = []
    b = res.get("benches", {})

    def save(fig, name):
        p = outdir / f"{name}.png"
        fig.tight_layout()
        fig.savefig(p, dpi=90)
        plt.close(fig)
        paths.append(p)

    th = b.get("thd1k", {})
    if th:
        fig, ax = plt.subplots(figsize=(8, 4))
        for cn, v in th.items():
            s = np.asarray(v["spectrum"])
            f = np.arange(len(s)) * v["df"]
            ax.semilogx(f[1:], 20 * np.log10(np.maximum(s[1:], 1e-9) / v["fund_vr"]),
                        lw=0.8, label=cn)
        ax.axvline(20e3, color="k", ls=":", lw=0.8)
        ax.set(xlabel="Hz", ylabel="dBc", title="output spectrum, 1 kHz 0.85 FS (across R_L)",
               ylim=(-140, 5))
        ax.legend(fontsize=7)
        save(fig, "spectrum_1k")
    po = b.get("output_power", {})
    if po:
        fig, (a1, a2) = plt.subplots(1, 2, figsize=(10, 4))
        for cn, v in po.items():
            pts = sorted(v["sweep"], key=lambda x: x["p_load"])
            extra = [x for x in (b.get("thd1k", {}).get(cn),) if x]
            pts = sorted(pts + extra, key=lambda x: x["p_load"])
            p = [x["p_load"] * 1e3 for x in pts]
            a1.loglog(p, [x["thdn"] * 100 for x in pts], "o-", label=cn)
            eff = [x["p_load"] / (res["corners"][cn]["corner_supply"] * x["i_supply"]) * 100
                   for x in pts]
            e = b.get("efficiency", {}).get(cn)
            if e:
                p.append(e["p_load"] * 1e3)
                eff.append(e["efficiency"] * 100)
                order = np.argsort(p)
                p, eff = list(np.asarray(p)[order]), list(np.asarray(eff)[order])
            a2.plot(p, eff, "o-", label=cn)
        a1.axhline(10, color="r", ls=":")
        a1.set(xlabel="P_load (mW)", ylabel="THD+N (%)", title="THD+N vs output power, 1 kHz")
        a2.set(xlabel="P_load (mW)", ylabel="efficiency (%)", title="efficiency vs output power")
        a1.legend(fontsize=7)
        a2.legend(fontsize=7)
        save(fig, "thdn_eff_vs_power")
    mc = _get(res, "avg", "mc", default={})
    if mc.get("psrr_20"):
        fig, ax = plt.subplots(figsize=(6, 4))
        ax.hist(mc["psrr_20"], bins=15)
        ax.axvline(spec.rows["psrr_20hz"].limit, color="r", ls=":")
        ax.set(xlabel="PSRR at 20 Hz (dB)", ylabel="samples",
               title=f"PSRR Monte Carlo ({len(mc['psrr_20'])} samples, seed {mc['seed']})")
        save(fig, "psrr_histogram")
    cs = res.get("corners", {})
    if any(c.get("f_codes") for c in cs.values()):
        fig, ax = plt.subplots(figsize=(7, 4))
        for cn, c in cs.items():
            if c.get("f_codes"):
                ax.plot(range(len(c["f_codes"])), np.asarray(c["f_codes"]) / 1e3, "o-", ms=3,
                        label=cn)
                ax.plot([c["trim"]], [c["idle"]["fc"] / 1e3] if c.get("idle") else [],
                        "k*", ms=10)
        lo, hi = spec.rows["carrier"].limit
        ax.axhspan(lo, hi, color="g", alpha=0.15)
        ax.set(xlabel="trim code", ylabel="F (kHz)",
               title="oscillator frequency vs corner and trim (★ system, chosen code)")
        ax.legend(fontsize=7)
        save(fig, "osc_trim")
    lo_ = _get(res, "avg", "loop", default={})
    if lo_:
        fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
        for cn, v in lo_.items():
            a1.semilogx(v["f"], v["t_db"], label=cn)
            a2.semilogx(v["f"], v["t_ph"], label=cn)
        a1.axhline(0, color="k", lw=0.5)
        a1.set(ylabel="|T| (dB)", title="loop gain (averaged model, Middlebrook)")
        a2.set(xlabel="Hz", ylabel="∠T (deg)")
        a1.legend(fontsize=7)
        save(fig, "loop_gain")
        fig, ax = plt.subplots(figsize=(7, 4))
        from ..benches.sys_avg import filter_h
        for cn, v in lo_.items():
            ax.semilogx(v["f"], 20 * np.log10(v["filter_mag"]), label=f"averaged {cn}")
        f = np.logspace(2, 5.5, 200)
        ax.semilogx(f, [20 * math.log10(abs(filter_h(x, spec))) for x in f], "k:",
                    label="closed form")
        for cn, v in b.get("filter", {}).items():
            ax.semilogx([t["f"] for t in v["tones"]],
                        [20 * math.log10(t["h"]) for t in v["tones"]], "o",
                        label=f"switching {cn}")
        ax.set(xlabel="Hz", ylabel="dB re R_fb/R_in", ylim=(-40, 6),
               title="filtered load 45 µH / 1.5 µF / 8 Ω (BTL)")
        ax.legend(fontsize=7)
        save(fig, "filter_response")
    pop = res.get("pop", {})
    if pop:
        fig, ax = plt.subplots(figsize=(8, 4))
        for cn, v in pop.items():
            ax.plot(np.asarray(v["t"]) * 1e6, np.asarray(v["vr"]) * 1e3, lw=0.5,
                    label=f"{cn} across R_L")
            ax.plot(np.asarray(v["va_t"]) * 1e6, np.asarray(v["va"]) * 1e3, lw=1,
                    label=f"{cn} A-weighted")
        ax.set(xlabel="µs", ylabel="mV", title="start-up pop (co-simulated controller)")
        ax.legend(fontsize=7)
        save(fig, "pop")
    od = b.get("overdrive", {})
    if od:
        fig, ax = plt.subplots(figsize=(8, 4))
        for cn, v in od.items():
            ax.plot(np.asarray(v["t_after"]) * 1e6, v["y_after"], lw=0.7, label=cn)
        ax.axvline(0, color="k", ls=":")
        ax.set(xlabel="µs after the switch to 0.85 FS", ylabel="V across R_L (20 kHz band)",
               title="overdrive 1.2 FS → 0.85 FS")
        ax.legend(fontsize=7)
        save(fig, "overdrive")
    return paths


# =============================================================================================
# running the benches and writing the report
# =============================================================================================
def layout_figures(spec: Spec) -> dict:
    """The core_area row: the bounding box of the whole core as chimed.core_layout places it
    (the same plan its DRC/LVS sign-off draws; ~12 s)."""
    from ..core_layout import plan
    t0 = time.monotonic()
    p = plan(spec)
    return {"core_area_mm2": p.area_um2 / 1e6, "bbox_um": list(p.bbox_um),
            "wall": time.monotonic() - t0}


def results_path(spec: Spec, form: str) -> Path:
    return build_dir(RESULTS, spec.config, "results") / f"signoff_{form}.json"


def mc_samples(spec: Spec, form: str) -> int:
    """Monte Carlo samples of the PSRR row in a form: the spec's full count in the full form,
    its CI count in the ci and short forms (smoke: 10, a code-path check, not a sign-off)."""
    if form not in AVG_FORMS:
        raise ValueError(f"form must be one of {sorted(AVG_FORMS)}, got {form!r}")
    return {"full": spec.mc_full_samples, "smoke": 10}.get(form, spec.mc_ci_samples)


AVG_FORMS = {"ci": ("ci", "tt"), "short": ("ci", "ci"), "full": ("all", "ci"),
             "smoke": ("tt", "tt")}
POP_FORMS = {"ci": "tt", "short": "tt", "full": "ci", "smoke": "none"}


def collect(spec: Spec, form: str, reuse: bool = False) -> dict:
    """Run (or with reuse, read back) every bench of the form.  Trim search and idle first;
    then the signal benches, the averaged model and the pop bench in one parallel batch.
    Results: build/signoff/<config>/results/signoff_<form>.json (the system benches' own file
    system_<form>.json beside it)."""
    from ..benches import sys_avg, sys_pop, system
    from ..core import Core
    path = results_path(spec, form)
    if reuse and path.exists():
        print(f"reusing {path}")
        return json.loads(path.read_text())
    t0 = time.monotonic()
    core = Core(spec)
    f = system.make_form(spec, form)
    plan = {}

    def extra(states):
        ci = [c for c in spec.ci_corners if c.name in states]
        tt = [c for c in ci if c.process == "tt"][:1]
        # "all": every corner the form's trim and idle ran at (the full form: all 45), the
        # differential loop and the CMFB loop of the averaged core (chimed/benches/cmloop.py)
        every = [c for c in spec.all_corners if c.name in states]
        loop_c = {"all": every, "ci": ci}.get(AVG_FORMS[form][0], tt)
        psrr_c = ci if AVG_FORMS[form][1] == "ci" else tt
        n_mc = mc_samples(spec, form)
        d1, plan["avg"] = sys_avg.decks(spec, states, core, loop_c, psrr_c, n_mc,
                                        system.PSRR_DR, tt[0] if tt else None)
        return d1

    def early(states):
        # the pop bench needs only the trim code and the carrier period: it runs beside idle
        ci = [c for c in spec.ci_corners if c.name in states]
        tt = [c for c in ci if c.process == "tt"][:1]
        plan["pop"] = {"tt": tt, "ci": ci, "none": []}[POP_FORMS[form]]
        return sys_pop.decks(spec, core, states, plan["pop"], form)

    res = system.run(spec, form, core=core, extra=extra, early=early)
    states, by = res.pop("states"), res.pop("extra_results")
    for cn, c in res["corners"].items():
        c["corner_supply"] = states[cn].corner.supply
    res["avg"] = sys_avg.analyze(spec, states, core, plan["avg"], by)
    res["pop"] = sys_pop.analyze(spec, states, plan["pop"], by, core)
    res["design_gain"] = core.integ.ratio
    res["wall_all"] = time.monotonic() - t0
    res["cpu_all"] = (res["cpu_total"] + sum(c for _, c in res["avg"]["timing"].values())
                      + sum(v["cpu"] for v in res["pop"].values()))
    res["form_corners"] = {b: [c.name for c in cs] for b, cs in f.corners.items()}
    path.write_text(json.dumps(res, indent=1, default=float))
    return res


# --- post-layout: the same benches on the extracted core ---------------------------------------
# Which system benches run on the extracted core per form.  CI: trim + idle at tt (carrier,
# oscillator current, idle current after extraction); the extracted core simulates
# ~5x slower than the schematic (~15 CPU-min per idle run), so the CI form's 6 kHz record on it
# would alone take ~35 CPU-min: the loop's post-layout figures in CI come from the extracted
# integrator in the averaged loop (tests/test_postlayout_integrator.py: UGF, PM, gain).  The
# short and full forms add the signal benches on the extracted core.
PEX_BENCHES = {"ci": ("trim", "idle"),            # at tt only (collect_postlayout)
               "short": ("trim", "idle", "thd1k", "thd6k", "efficiency", "output_power"),
               "full": ("trim", "idle", "thd1k", "thd6k", "efficiency", "output_power",
                        "overdrive", "filter"),
               "smoke": ("trim", "idle")}
# rows and bench figures compared extracted against schematic
PEX_COMPARE = ("carrier", "osc_current", "idle_current", "efficiency", "output_power", "thd")


def collect_postlayout(spec: Spec, form: str, reuse: bool = False) -> dict:
    """Extract the core (chimed/signoff/postlayout.py: Magic, parasitic C, parallel fingers
    merged) and run the form's PEX_BENCHES on it; results in signoff_<form>_pex.json."""
    from ..benches import system
    from .postlayout import PexCore, extract_core
    path = results_path(spec, f"{form}_pex")
    if reuse and path.exists():
        print(f"reusing {path}")
        return json.loads(path.read_text())
    t0 = time.monotonic()
    net = extract_core(spec)
    print(f"extracted core: {net.n_devices} devices, {net.n_caps} capacitors "
          f"({net.c_total_f * 1e12:.2f} pF), {net.wall:.0f} s")
    core = PexCore(spec, net)
    # CI: the extracted core at tt only (one idle run ~15 CPU-min, ~5x the schematic's); the
    # short and full forms at every corner of their benches
    only = [c.name for c in spec.ci_corners if c.process == "tt"][:1] if form == "ci" else None
    res = system.run(spec, form, benches=PEX_BENCHES[form], core=core, label=f"{form}_pex",
                     only=only)
    states = res.pop("states")
    res.pop("extra_results", None)
    for cn, c in res["corners"].items():
        c["corner_supply"] = states[cn].corner.supply
    res["extraction"] = {"netlist": str(net.path), "devices": net.n_devices, "caps": net.n_caps,
                         "c_total_f": net.c_total_f, "negative_caps": net.negative_caps,
                         "wall": net.wall, "probes": sorted(net.probes)}
    res["form_benches"] = list(PEX_BENCHES[form])
    res["wall_all"] = time.monotonic() - t0
    res["cpu_all"] = res["cpu_total"]
    path.write_text(json.dumps(res, indent=1, default=float))
    return res


def pex_comparison(spec: Spec, sch: dict, pex: dict) -> list[dict]:
    """Extracted versus schematic: every row of PEX_COMPARE and the THD-6k / gain figures the
    extracted run measured, per corner: schematic, extracted, delta, and pass (the extracted
    value meets the row's limit: the block still meets its specification after extraction)."""
    out = []
    rows = {r.row.id: r for r in evaluate(spec, pex)}
    srows = {r.row.id: r for r in evaluate(spec, sch)}
    for rid in PEX_COMPARE:
        if rid not in rows:
            continue
        row = spec.rows[rid]
        for cn, v in rows[rid].values.items():
            sv = srows[rid].values.get(cn) if rid in srows else None
            ok, margin = row.check(v)
            out.append({"name": rid, "corner": cn, "unit": row.unit,
                        "schematic": None if sv is None else sv / row.scale,
                        "extracted": v / row.scale,
                        "delta": None if sv is None else (v - sv) / row.scale,
                        "limit": row.limit, "pass": bool(ok),
                        # why a value is missing (an idle record that is not a steady state)
                        "note": "" if math.isfinite(v) else rows[rid].note})
    b, sb = pex.get("benches", {}), sch.get("benches", {})
    for cn, v in b.get("thd6k", {}).items():
        sv = _get(sb, "thd6k", cn)
        out.append({"name": "THD 6 kHz 0.85 FS", "corner": cn, "unit": "%",
                    "schematic": None if sv is None else sv["thd"] * 100,
                    "extracted": v["thd"] * 100,
                    "delta": None if sv is None else (v["thd"] - sv["thd"]) * 100,
                    "limit": spec.rows["thd"].limit, "pass": v["thd"] * 100 <=
                    spec.rows["thd"].limit})
        g = spec.gain
        out.append({"name": "gain at 6 kHz (differential, V/V)", "corner": cn, "unit": "V/V",
                    "schematic": None if sv is None else sv["gain"], "extracted": v["gain"],
                    "delta": None if sv is None else v["gain"] - sv["gain"],
                    "limit": f"{g:g} ± 2 %", "pass": abs(v["gain"] / g - 1) <= 0.02})
    return out


def pex_md(cmp: list[dict], pex: dict) -> str:
    ex = pex.get("extraction", {})
    lines = [f"Extracted core: {ex.get('devices')} devices (parallel fingers merged), "
             f"{ex.get('caps')} parasitic capacitors, {ex.get('c_total_f', 0) * 1e12:.2f} pF in "
             f"all ({ex.get('negative_caps')} negative); probes on {', '.join(ex.get('probes', []))}."
             f"  Benches: {', '.join(pex.get('form_benches', []))}; the trim code is re-picked "
             "from the extracted carrier (as the controller's search would) and idle re-run "
             "where it changes.", "",
             "| figure | corner | schematic | extracted | delta | unit | limit | pass |",
             "|---|---|---|---|---|---|---|---|"]
    for c in cmp:
        lines.append(f"| {c['name']} | {c['corner']} | {fmt(c['schematic'])} | "
                     f"{fmt(c['extracted'])} | {fmt(c['delta'])} | {c['unit']} | "
                     f"{c['limit']} | {'pass' if c['pass'] else '**FAIL**'} |")
    return "\n".join(lines)


def timing_md(res: dict) -> str:
    rows = ["| phase | run | wall (s) | ngspice CPU (s) |", "|---|---|---|---|"]
    for ph, runs in res.get("timing", {}).items():
        for n, (w, c) in runs.items():
            rows.append(f"| {ph} | {n} | {w:.0f} | {c:.0f} |")
    for n, (w, c) in _get(res, "avg", "timing", default={}).items():
        rows.append(f"| averaged | {n} | {w:.0f} | {c:.0f} |")
    for cn, v in res.get("pop", {}).items():
        rows.append(f"| pop (cosim) | pop_{cn} | {v['wall']:.0f} | {v['cpu']:.0f} |")
    rows.append(f"| **total** | | {res.get('wall_all', float('nan')):.0f} | "
                f"{res.get('cpu_all', float('nan')):.0f} |")
    return "\n".join(rows)


def report(spec: Spec, res: dict, rows: list[RowResult], figs: list[Figure],
           plot_paths: list[Path], form: str, pex: dict | None = None,
           pex_cmp: list[dict] | None = None) -> Path:
    corners = list(res.get("corners", {}))
    path = REPORTS / "signoff" / f"{spec.config}.md"
    failed = [r for r in rows if r.passed is False]
    unmeas = [r for r in rows if r.passed is None]
    bfail = [f for f in figs if f.passed is False]
    md = [f"# Sign-off — `{spec.config}` ({form} form)", "",
          f"Core: {res.get('core', '')}.", "",
          "Benches (chimed/benches/system.py, sys_avg.py, sys_pop.py): switching transients of "
          "the whole core at transistor level with the controller's outputs held by ideal "
          "sources in RUN (bridge_en = 1, ramp = 15, mute = 0, trim = the corner's best code, "
          "dt = 1); the start-up pop bench runs with the co-simulated controller (d_cosim, "
          "Verilator build of rtl/chimed_ctrl_fast.v).  THD/THD+N: coherent FFT (integer "
          "signal AND carrier periods, 2^16 equal cells by exact cell averaging, no window), "
          "harmonics 2…n ≤ 20 kHz, THD+N over 0–20 kHz (brick wall): **measurement bandwidth "
          "20 kHz**, on the voltage across the speaker's 8 Ω (R_L × load current).  PSRR at "
          "20 Hz and the loop gain: averaged model (modulator + bridge averaged, bias, mute and "
          "integrator at transistor level) in AC; it is validated against the switching "
          "transient at 1 kHz with a planted 2 kΩ input-resistor mismatch (figure below).",
          "",
          f"**Result: {'PASS' if not failed and not unmeas and not bfail else 'NOT SIGNED OFF'}**"
          f" — {len(failed)} row(s) fail, {len(unmeas)} not measured by this form, "
          f"{len(bfail)} bench figure(s) fail.", "",
          "## Table", "", *table_lines(spec, rows, corners, md=True), ""]
    md.append("Where each row comes from:")
    md.append("")
    for r in rows:
        md.append(f"* `{r.row.id}` ({status(r)}): {r.note}")
    if failed or unmeas:
        md += ["", "## What fails and why", ""]
        md += [f"* `{r.row.id}`: {why(spec, r, res)}" for r in failed]
        md += [f"* `{r.row.id}`: not measured — {r.note}" for r in unmeas]
        md += [f"* bench figure `{f.name}` at {f.corner}: {fmt(f.value)} {f.unit} against "
               f"{fmt(f.limit)} ({f.note})" for f in bfail]
    md += ["", "## Bench figures", "", figure_table_short(figs), ""]
    if pex is not None:
        pbad = [c for c in pex_cmp or [] if not c["pass"]]
        md += ["## Extracted versus schematic", "",
               f"**Post-layout: {'PASS' if not pbad else f'{len(pbad)} figure(s) FAIL'}**", "",
               pex_md(pex_cmp or [], pex), ""]
    elif form != "smoke":
        md += ["## Extracted versus schematic", "", "Not run with these results "
               "(`--postlayout`).", ""]
    md += ["## Details", "", details_md(spec, res), ""]
    md += ["## Plots", ""]
    for p in plot_paths:
        md.append(f"![{p.stem}]({p.relative_to(path.parent)})")
    cpu = res.get("cpu_all", float("nan"))
    md += ["", "## Timing (this run; ngspice CPU per run from wait4)", "",
           f"Total ngspice CPU {cpu:.0f} s; on a 2-core CI machine (one ngspice thread per core, "
           f"no other load) this form needs at least {cpu / 2 / 60:.1f} min of wall time.  What "
           "one µs of circuit time of the whole core costs, with its device, node and equation "
           "counts, is measured by `make bench` (reports/bench.md).  Wall times below depend "
           "on the load of a shared machine; the CPU times are the comparable figure.", "", timing_md(res)]
    # the gated row figures (row id, the row's unit; the Monte Carlo row as its sample count),
    # and each row's value per corner in SI units as info (what the Verilog-A view reads)
    row_figs = row_figures(spec, rows)
    for r in rows:
        for cn, v in r.values.items():
            row_figs.append(Figure(f"row {r.row.id}", spec.config, cn, v, "SI", None, "info",
                                   f"{r.note} (SI units; the gated figure is '{r.row.id}')"))
    extra = {"rows": [{"id": r.row.id, "values": r.values, "worst": r.worst,
                       "margin": r.margin, "pass": r.passed, "yield": r.yield_,
                       "yield_ci": r.yield_ci, "samples": r.samples, "note": r.note}
                      for r in rows],
             "form": form, "timing": {"wall": res.get("wall_all"), "cpu": res.get("cpu_all")}}
    pex_figs = []
    for c in pex_cmp or []:
        note = f"schematic {fmt(c['schematic'])}, delta {fmt(c['delta'])}" + (
            f"; {c['note']}" if c.get("note") else "")
        if c["name"] in spec.rows:          # a row: gated with the row's limit
            row = spec.rows[c["name"]]
            pex_figs.append(row.figure(spec.config, c["corner"], c["extracted"] * row.scale,
                                       note, name=f"extracted: {c['name']}"))
        elif c["name"].startswith("THD"):
            pex_figs.append(Figure(f"extracted: {c['name']}", spec.config, c["corner"],
                                   c["extracted"], c["unit"], spec.rows["thd"].limit, "max",
                                   note))
        else:
            pex_figs.append(Figure(f"extracted: {c['name']}", spec.config, c["corner"],
                                   c["extracted"], c["unit"], None, "info",
                                   f"limit {c['limit']}: {'pass' if c['pass'] else 'FAIL'}; "
                                   + note))
    for cn, c in (pex or {}).get("corners", {}).items():
        # the extracted idle record's steady-state check: its averages are no figure without it
        if c.get("idle"):
            for f in steady_figures(spec.config, cn, c["idle"],
                                    spec.cm_loop and spec.cm_loop["idle_cm_pp_max"]):
                f.name = f"extracted: {f.name}"
                pex_figs.append(f)
    if pex is not None:
        extra["postlayout"] = {"comparison": pex_cmp, "extraction": pex.get("extraction"),
                               "timing": {"wall": pex.get("wall_all"),
                                          "cpu": pex.get("cpu_all")},
                               "pass": all(c["pass"] for c in pex_cmp or [])}
    write_report(path, "\n".join(md), row_figs + figs + pex_figs,
                 corners + sorted(set((pex or {}).get("corners", {})) - set(corners)), extra)
    return path


def figure_table_short(figs: list[Figure]) -> str:
    from ..results import figure_table
    return figure_table(figs)


def why(spec: Spec, r: RowResult, res: dict) -> str:
    vals = ", ".join(f"{cn}: {unit_value(r.row, v)}" for cn, v in r.values.items())
    base = (f"limit {limit_text(r.row, r.row.limit)} {r.row.unit}; measured {vals}"
            if r.yield_ is None else
            f"yield {r.yield_ * 100:.1f} % < {r.row.yield_min * 100:g} %")
    hints = {
        "thd": "distortion of the loop at transistor level (see the spectrum); levers: more loop "
               "gain at 1 kHz (a larger modulator gain VDD/V_tri or a smaller C_int), lower "
               "comparator/driver delay spread, or a second-order loop",
        "idle_current": "sum of the block currents (idle bench per supply pin in Details)",
        "efficiency": "conduction and switching losses of the bridge at this corner",
        "output_power": "bridge on-resistance and the modulator's clipping behaviour",
        "carrier": "the trim code nearest 250 kHz misses ±5 % at this corner",
        "osc_current": "oscillator supply current at the chosen code",
        "overdrive": "recovery slower than the limit or a non-harmonic tone after it",
        "pop_peak": "the bridge's start or the un-mute step reaches the speaker",
        "pop_energy": "the bridge's start or the un-mute step reaches the speaker",
    }
    return base + ("; " + hints[r.row.id] if r.row.id in hints else "")


def steady_text(i: dict) -> str:
    """The idle record's steady-state check in words (Details)."""
    from ..benches.system import idle_not_reference
    st = i.get("steady")
    if not st:
        return "**no steady-state check in the record**"
    off = idle_not_reference(i)
    per = ", ".join(f"{x * 1e6:.2f}" for x in i.get("i_periods", []))
    head = "steady state" if st["ok"] else "**not a steady state**: " + "; ".join(st["reasons"])
    return (f"{head} (total per carrier period {per} µA; halves differ by "
            f"{st['window_spread'] * 100:.2f} %; {st['clean_periods']} of {st['periods']} "
            f"periods with one edge each way per leg; integrator CM "
            f"{i.get('int_cm_pp', math.nan) * 1e3:.1f} mV p-p; "
            + (f"**no figure: {off}**" if off else f"reltol {i['reltol']:g}, the reference")
            + ")")


def details_md(spec: Spec, res: dict) -> str:
    out = []
    for cn, c in res.get("corners", {}).items():
        i = c.get("idle", {})
        if not i:
            continue
        out.append(f"* {cn}: trim code {c['trim']} (codes: "
                   + ", ".join(f"{f / 1e3:.1f}" for f in c.get("f_codes", [])) + " kHz); idle "
                   f"F = {i['fc'] / 1e3:.2f} kHz, currents VDD {i['i_vdd'] * 1e6:.2f} / VDDO "
                   f"{i['i_vddo'] * 1e6:.2f} / VDDD {i['i_vddd'] * 1e6:.2f} / VDDP "
                   f"{i['i_vddp'] * 1e6:.2f} µA (total {i['i_total'] * 1e6:.2f} µA); triangle "
                   f"{i['tri_min']:.3f}…{i['tri_max']:.3f} V, centre tap {i['tcm']:.3f} V, "
                   f"integrator CM {i['int_cm']:.3f} V; idle load current rms "
                   f"{i['i_load_rms'] * 1e6:.3g} µA; " + steady_text(i))
    b = res.get("benches", {})
    for cn, v in b.get("thd1k", {}).items():
        h = ", ".join(f"H{k + 2} {20 * math.log10(max(x, 1e-12) / v['fund_vr']):.1f}"
                      for k, x in enumerate(v["harm_vr"][:5]))
        out.append(f"* THD 1 kHz {cn}: f = {v['f0']:.1f} Hz, fundamental {v['fund_vr']:.4f} V "
                   f"peak across R_L, THD {v['thd'] * 100:.4f} %, THD+N {v['thdn'] * 100:.4f} %"
                   f" ({h} dBc); on the bridge voltage THD {v['thd_vd'] * 100:.4f} %; gain "
                   f"{v['gain']:.4f} (design {res.get('design_gain', spec.gain):g})")
    from ..benches.sys_avg import filter_calc
    fc = filter_calc(spec)
    out.append(f"* Filtered load, BTL arrangement: one 45 µH in series with each output, one "
               f"1.5 µF from each filter node to ground, 8 Ω between the filter nodes.  The "
               f"differential half circuit is 45 µH / 1.5 µF / 4 Ω: f0 = "
               f"{fc['f0'] / 1e3:.2f} kHz, Q = (R_L/2)·√(C/L) = {fc['q']:.3f} (the single-ended "
               f"45 µH / 1.5 µF across 8 Ω would give Q = {fc['q_single_ended']:.2f}); peaking "
               f"{fc['peak_db']:.3f} dB, −3 dB at {fc['f3db'] / 1e3:.2f} kHz.")
    for cn, v in _get(res, "avg", "loop", default={}).items():
        out.append(f"* Loop {cn}: UGF {v['ugf'] / 1e3:.1f} kHz (closed form "
                   f"{v['ugf_calc'] / 1e3:.1f} kHz with the measured V_tri "
                   f"{v['v_tri_pp']:.3f} V), PM {v['pm']:.1f}°, |T| at 20 Hz "
                   f"{v['t20_db']:.1f} dB, averaged gain at 1 kHz {v['gain_1k_avg']:.4f}")
    for cn, v in b.get("overdrive", {}).items():
        out.append(f"* Overdrive {cn}: recovery {v['recovery'] * 1e6:.1f} µs "
                   f"({v['recovery_ref']}); after it THD {v['thd_after'] * 100:.3f} %, largest "
                   f"non-harmonic tone {v['spur_dbc']:.1f} dBc at {v['spur_f'] / 1e3:.2f} kHz")
    for cn, v in res.get("pop", {}).items():
        out.append(f"* Pop {cn}: bridge_en at {v['t_bridge_en'] * 1e6:.1f} µs, un-mute at "
                   f"{v['t_unmute'] * 1e6:.1f} µs; A-weighted peak {v['pop_peak'] * 1e3:.4g} mV"
                   f", energy {v['pop_energy'] * 1e12:.4g} pJ; trim applied by the controller "
                   f"{v['trim_applied']}, F {v.get('fc', 0) / 1e3:.2f} kHz, oscillator "
                   f"{v.get('i_osc', float('nan')) * 1e6:.2f} µA")
    mc = _get(res, "avg", "mc", default={})
    if mc.get("psrr_20"):
        s = np.asarray(mc["psrr_20"])
        out.append(f"* PSRR Monte Carlo ({mc['corner']}, seed {mc['seed']}, {len(s)} samples): "
                   f"median {np.median(s):.1f} dB, min {s.min():.1f} dB (20 Hz); 1 kHz median "
                   f"{np.median(mc['psrr_1000']):.1f} dB")
    return "\n".join(out)


def mc_main(spec: Spec, n: int) -> int:
    """PSRR at 20 Hz in Monte Carlo with n fixed-seed samples (averaged model at tt; trim search
    and idle at tt first for the triangle): prints the yield and its 95 % CI."""
    from ..benches import sys_avg, system
    from ..core import Core
    from ..hand.psrr import yield_ci
    core = Core(spec)
    tt = [c for c in spec.ci_corners if c.process == "tt"][:1]
    res = system.run(spec, "ci", benches=("trim", "idle"), core=core, only=[tt[0].name])
    out = sys_avg.run(spec, res["states"], core, [], [], n, 0.0, tt[0])
    s = out["mc"]["psrr_20"]
    row = spec.rows["psrr_20hz"]
    k = sum(1 for x in s if x >= row.limit)
    lo, hi = yield_ci(k, len(s))
    p = build_dir(RESULTS, spec.config, "results") / f"mc_{n}.json"
    p.write_text(json.dumps(out, indent=1, default=float))
    print(f"PSRR 20 Hz Monte Carlo, {spec.config}, {len(s)} samples (seed {spec.mc_seed}): "
          f"{k}/{len(s)} ≥ {row.limit:g} dB, yield {100 * k / len(s):.1f} % "
          f"(95 % CI {100 * lo:.1f}–{100 * hi:.1f} %), median {np.median(s):.1f} dB; "
          f"limit yield ≥ {100 * row.yield_min:g} %: "
          f"{'PASS' if k / len(s) >= row.yield_min else 'FAIL'}; wrote {p}")
    return 0 if k / len(s) >= row.yield_min else 1


def main(argv=None) -> int:
    from ..spec import load
    ap = argparse.ArgumentParser(prog="chimed.signoff.table", description=__doc__.split("\n")[0])
    ap.add_argument("--config", required=True)
    ap.add_argument("--full", action="store_true", help="every bench at every corner")
    ap.add_argument("--form", choices=("ci", "short", "full", "smoke"), default=None)
    ap.add_argument("--reuse", action="store_true",
                    help="re-evaluate the last results of this form without simulating")
    ap.add_argument("--schematic-only", action="store_true",
                    help="skip the post-layout run (by default the form's PEX_BENCHES also "
                         "run on the extracted core, compared with the schematic)")
    ap.add_argument("--mc", type=int, default=None, metavar="N",
                    help="only the PSRR Monte Carlo with N samples (make mc N=...)")
    a = ap.parse_args(argv)
    if a.mc:
        return mc_main(load(a.config), a.mc)
    form = "full" if a.full else (a.form or "short")
    spec = load(a.config)
    t0 = time.monotonic()
    res = collect(spec, form, a.reuse)
    res["layout"] = layout_figures(spec)
    rows = evaluate(spec, res)
    figs = bench_figures(spec, res)
    pl = plots(spec, res, REPORTS / "signoff" / spec.config)
    pex = pex_cmp = None
    if not a.schematic_only and form != "smoke":
        pex = collect_postlayout(spec, form, a.reuse)
        pex_cmp = pex_comparison(spec, res, pex)
        # the datasheet's extracted columns read the post-layout results from the same file
        res["extracted"] = pex
        results_path(spec, form).write_text(json.dumps(res, indent=1, default=float))
    path = report(spec, res, rows, figs, pl, form, pex, pex_cmp)
    corners = list(res.get("corners", {}))
    print(f"\nSign-off table — {spec.config} ({form} form)")
    for line in table_lines(spec, rows, corners, md=False):
        print(line)
    bad = [r.row.id for r in rows if r.passed is not True]
    bfail = [f"{f.name}@{f.corner}" for f in figs if f.passed is False]
    if pex_cmp:
        print("\nExtracted versus schematic")
        for c in pex_cmp:
            print(f"  {c['name']:<36} {c['corner']:<16} schematic {fmt(c['schematic']):>10} "
                  f"extracted {fmt(c['extracted']):>10} {c['unit']:<4} "
                  f"{'pass' if c['pass'] else 'FAIL'}")
        bfail += [f"extracted {c['name']}@{c['corner']}" for c in pex_cmp if not c["pass"]]
    print(f"\nwrote {path}; {time.monotonic() - t0:.0f} s wall, "
          f"{res.get('cpu_all', float('nan')):.0f} s ngspice CPU")
    if bad or bfail:
        print("NOT SIGNED OFF: " + ", ".join(bad + bfail))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
