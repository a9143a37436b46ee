"""reports/kit/kit.md + kit.json (+ PNGs): the measured kit data and how each figure was got."""
from __future__ import annotations

import math
from pathlib import Path

from ..paths import REPORTS
from ..results import Figure, fmt, write_report
from . import decks as D
from .data import RES_W, KitData

OUT = REPORTS / "kit"


def _c(p: str, t: float) -> str:
    return f"{p}/{t:g}C"


def figures(k: KitData) -> list[Figure]:
    f: list[Figure] = []
    add = lambda name, corner, value, unit, note="": f.append(  # noqa: E731
        Figure(name, "kit", corner, float(value), unit, None, "info", note))
    for (dev, l, p, t, v), x in sorted(k.ron.items()):
        add(f"ron_w {dev} L={l:g} Vgs={v:g}", _c(p, t), x, "ohm*um")
    for (dev, l, p, t, v), x in sorted(k.leak.items()):
        add(f"leak_w {dev} L={l:g} Vds={v:g} (off, Vgs=0)", _c(p, t), x * 1e9, "nA/um")
    for (dev, l, p, t), x in sorted(k.qg.items()):
        add(f"qg_w {dev} L={l:g} (0->1.8 V, Miller)", _c(p, t), x, "C/um")
    for (dev, l, p, t), x in sorted(k.cgg.items()):
        add(f"cgg_w {dev} L={l:g} (Vds=0)", _c(p, t), x, "F/um")
    for (dev, p, t), x in sorted(k.cj.items()):
        add(f"cj_w {dev} (drain junction, nf={D.SW_NF})", _c(p, t), x, "F/um")
    for (dev, p, t), x in sorted(k.cj_nogeo.items()):
        add(f"cj_w {dev} with ad/as/pd/ps left at model default 0", _c(p, t), x, "F/um")
    for (dev, p, t), x in sorted(k.cdoff.items()):
        add(f"cdoff_w {dev} (total off drain)", _c(p, t), x, "F/um")
    for (dev, l, p, t), x in sorted(k.vth_t.items()):
        add(f"vth {dev} L={l:g} (sqrt(Id) extrapolation)", _c(p, t), x, "V")
    for (dev, l, p, t), x in sorted(k.vth_cc.items()):
        add(f"vth_cc {dev} L={l:g} (100 nA*W/L)", _c(p, t), x, "V")
    for (dev, l, p, t), x in sorted(k.kp_t.items()):
        add(f"kp {dev} L={l:g}", _c(p, t), x, "A/V^2")
    for (p, t), x in sorted(k.rsh.items()):
        add("res_sheet res_high_po_1p41", _c(p, t), x, "ohm/sq")
    for (p, t), x in sorted(k.rend.items()):
        add("res_end res_high_po_1p41", _c(p, t), x, "ohm")
    for (p, t), x in sorted(k.cden.items()):
        add("cap_density cap_mim_m3_2", _c(p, t), x * 1e12, "F/m^2")
    for (p, t), x in sorted(k.cper.items()):
        add("cap_perimeter cap_mim_m3_2", _c(p, t), x * 1e6, "F/m")
    for l, m, s, n in k.res_mc:
        add(f"res_sigma L={l:g} mult={m} (MC, n={n})", "tt_mm/27C", s, "1")
    for w, l, m, s, n in k.cap_mc:
        add(f"cap_sigma {w:g}x{l:g} mf={m} (MC, n={n})", "tt_mm/27C", s, "1")
    add("res_A (single-term fit)", "tt_mm/27C", k.res_A, "um", "model card 2.06e-2")
    add("res_A_body (two-term fit)", "tt_mm/27C", k.res_A_body, "um")
    add("res_A_head (two-term fit)", "tt_mm/27C", k.res_A_head, "sqrt(um)")
    add("cap_A", "tt_mm/27C", k.cap_A, "um", "model card 4.7e-3")
    return f


def _plots(k: KitData) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    OUT.mkdir(parents=True, exist_ok=True)
    procs = sorted({c[0] for c in k.corners}, key=["tt", "ss", "ff", "sf", "fs"].index)
    temps = sorted({c[1] for c in k.corners})
    paths = []

    fig, axs = plt.subplots(1, 2, figsize=(7.5, 3.0))
    for ax, dev in zip(axs, ("nfet", "pfet")):
        for p in procs:
            for v, ls in ((1.62, ":"), (1.8, "-"), (1.98, "--")):
                ax.plot(temps, [k.ron_w(dev, 0.15, p, t, v) for t in temps], ls, marker="o",
                        ms=3, label=f"{p} {v:g} V" if v == 1.8 or p == "tt" else None,
                        color={"tt": "k", "ss": "C3", "ff": "C0", "sf": "C2", "fs": "C1"}[p])
        ax.set_title(f"{dev}_01v8 L=0.15: ron*W", fontsize=9)
        ax.set_xlabel("temperature [°C]")
        ax.set_ylabel("ohm*um")
        ax.grid(alpha=0.3)
        ax.legend(fontsize=6)
    fig.tight_layout()
    p = OUT / "ron_w_vs_temp.png"
    fig.savefig(p, dpi=80)
    plt.close(fig)
    paths.append(p)

    fig, ax = plt.subplots(figsize=(4.5, 3.0))
    ws = [0, 2000, 4000, 8000, 12000]
    for dev, col in (("nfet", "C0"), ("pfet", "C3")):
        ax.plot([w / 1e3 for w in ws], [k.qg_w(dev, 0.15, "tt", 27) * w * 1e12 for w in ws],
                "-", color=col, label=f"{dev} Qg (Miller)")
        ax.plot([w / 1e3 for w in ws],
                [k.cgg_w(dev, 0.15, "tt", 27) * 1.8 * w * 1e12 for w in ws],
                "--", color=col, label=f"{dev} Cgg*1.8 V")
    ax.set_xlabel("total width [mm], L=0.15 um")
    ax.set_ylabel("gate charge 0->1.8 V [pC]")
    ax.set_title("gate charge, tt 27 °C", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    p = OUT / "qg_vs_width.png"
    fig.savefig(p, dpi=80)
    plt.close(fig)
    paths.append(p)

    fig, ax = plt.subplots(figsize=(4.5, 3.0))
    ls = [0.0] + list(D.RES_L)
    for t, col in zip(temps, ("C0", "k", "C3", "C1", "C2")):
        ax.plot(ls, [k.res_value(l, 1, "tt", t) / 1e3 for l in ls], "-", color=col,
                label=f"tt {t:g} °C fit")
    for pr in ("ll", "hh"):
        if any(c[0] == pr for c in k.rsh):
            ax.plot(ls, [k.res_value(l, 1, pr, 27) / 1e3 for l in ls], ":", label=f"{pr} 27 °C")
    ax.set_xlabel("L [um] (W = 1.41 um)")
    ax.set_ylabel("R [kohm]")
    ax.set_title("res_high_po_1p41", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    p = OUT / "res_vs_l.png"
    fig.savefig(p, dpi=80)
    plt.close(fig)
    paths.append(p)
    return paths


def _tab(header: list[str], rows: list[list]) -> str:
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for r in rows:
        out.append("| " + " | ".join(x if isinstance(x, str) else fmt(x) for x in r) + " |")
    return "\n".join(out)


def markdown(k: KitData, plots: list[Path]) -> str:
    procs = sorted({c[0] for c in k.corners}, key=["tt", "ss", "ff", "sf", "fs"].index)
    temps = sorted({c[1] for c in k.corners})
    vgs = sorted({key[4] for key in k.ron})
    g = D.fet_geometry(D.SW_W, D.SW_NF)
    m = k.meta
    md = ["# sky130 kit data, measured with ngspice", ""]
    md += [f"Models: `{m.get('models', '?')}` (combined library, `scale=1u`: W, L in µm, W is the "
           f"total width). Corners: processes {', '.join(procs)} × temperatures "
           f"{', '.join(f'{t:g}' for t in temps)} °C for the FETs; resistor and MIM also at the "
           f"resistance/capacitance corners "
           f"{', '.join(sorted({p for p, _ in k.rsh} - set(procs)))}. "
           f"{'Full' if m.get('full') else 'Short'} form: {m.get('decks')} decks, "
           f"{m.get('wall_s')} s wall, {m.get('cpu_s')} s CPU on {m.get('jobs')} parallel jobs "
           f"(one ngspice thread each; the machine was shared with other jobs). "
           f"Generated by `chimed kit` (chimed/kit/); cached in build/shared/kit/cache keyed by the "
           f"hash of the rendered decks.", ""]

    md += ["## Device geometry (what the per-µm figures refer to)", "",
           f"FET figures use a switch-like device: W = {D.SW_W:g} µm total in nf = {D.SW_NF} "
           f"fingers of {D.SW_W / D.SW_NF:g} µm, normalised by the total W. The sky130 FET "
           "subcircuits (`sky130_fd_pr__nfet_01v8`, `..._pfet_01v8`) default to "
           "`ad=as=pd=ps=0` and do **not** derive them from `nf`, so a device netlisted "
           "without them has no area or field-edge junction capacitance at all — only the "
           "gate-edge sidewall term (cjswg·W) remains: measured at tt/27 °C it gives "
           f"{fmt(k.cj_nogeo[('nfet', 'tt', 27.0)] * 1e15, 3)} fF/µm (nfet) and "
           f"{fmt(k.cj_nogeo[('pfet', 'tt', 27.0)] * 1e15, 3)} fF/µm (pfet) against "
           f"{fmt(k.cj_w('nfet', 'tt', 27) * 1e15, 3)} and {fmt(k.cj_w('pfet', 'tt', 27) * 1e15, 3)} "
           "fF/µm with the layout's junctions. The decks therefore pass the values Magic extracts for its own "
           "multi-finger generator (`magic::gencell_create ... {w 5 l 0.15 nf 20}` + `ext2spice`): "
           f"shared S/D strip {D.SD_SHARED_UM} µm, end strip {D.SD_END_UM} µm, perimeter of every "
           "strip 2·(w_finger + strip) with the gate edges included (BSIM4 `perMod=1` removes "
           f"them). Drain on the {D.SW_NF // 2} shared interior strips, source on the rest: "
           f"`ad={g['ad']:g} as={g['as']:g} pd={g['pd']:g} ps={g['ps']:g}` (µm², µm). "
           "`chimed.kit.fet_geometry(w_total, nf)` returns these for any size — cells should use "
           "it in their netlists so their junction capacitance is not silently zero.", ""]

    md += ["## On-resistance × width", "",
           f"Each device in deep triode: |V_DS| = {D.VDS_RON * 1e3:g} mV, |V_GS| swept over "
           f"{', '.join(f'{v:g}' for v in vgs)} V (the supply corners), source and bulk at the "
           "source rail (pfet measured mirrored: source/bulk 0 V, gate and drain negative). "
           "ron·W = |V_DS|/|I_D|·W. `ron_w` interpolates linearly in L, temperature and V_GS "
           "between the measured points. These are the intrinsic device values: metal, contact "
           "and via resistance of the layout are not included.", ""]
    rows = []
    for dev in ("nfet", "pfet"):
        for l in D.SW_L:
            for p in procs:
                rows.append([dev, f"{l:g}", p] + [k.ron_w(dev, l, p, t, 1.8) for t in temps])
    md += [_tab(["device", "L [µm]", "process"] + [f"{t:g} °C" for t in temps], rows), "",
           "ron·W [Ω·µm] at |V_GS| = 1.8 V. At the supply corners (L = 0.15, tt, 27 °C): " +
           "; ".join(dev + " " + ", ".join(f"{v:g} V: {fmt(k.ron_w(dev, 0.15, 'tt', 27, v))}"
                                           for v in (vgs[0], 1.8, vgs[-1]))
                     for dev in ("nfet", "pfet")) + " Ω·µm.", ""]
    if plots:
        md += [f"![ron*W vs temperature]({plots[0].name})", ""]
    md += ["For scale: the design example of Colli-Menchi (a 180 nm process) needs a 12 mm PMOS "
           "and a 3 mm NMOS for R_dsON = 0.2 Ω, with 16 pF and 4 pF of gate capacitance "
           "(Colli-Menchi 2015, §3.3.3, Fig. 3.47); with the sky130 numbers "
           f"above 0.2 Ω needs {fmt(k.ron_w('nfet', 0.15, 'tt', 27, 1.8) / 0.2 / 1e3, 3)} mm of "
           f"nfet and {fmt(k.ron_w('pfet', 0.15, 'tt', 27, 1.8) / 0.2 / 1e3, 3)} mm of pfet "
           f"(L = 0.15, tt, 27 °C), with C_gg·1.8 V gate charges of "
           f"{fmt(k.cgg_w('nfet', 0.15, 'tt', 27) * k.ron_w('nfet', 0.15, 'tt', 27, 1.8) / 0.2 * 1e12, 3)} pF and "
           f"{fmt(k.cgg_w('pfet', 0.15, 'tt', 27) * k.ron_w('pfet', 0.15, 'tt', 27, 1.8) / 0.2 * 1e12, 3)} pF "
           "equivalent.", ""]

    md += _leak_md(k, procs, temps, vgs)

    md += ["## Gate charge with Miller charge, and plain C_gg", "",
           "Q_g (`qg_w`, C/µm) is measured on the device used as a switch: an ideal voltage "
           "source swings the gate 0 → 1.8 V (pfet 1.8 → 0 V) in 0.5 ns while the drain is "
           f"loaded by {D.RLOAD / 1e3:g} kΩ to the opposite rail, so the drain falls from 1.8 V "
           "to ≈0 (pfet: rises from 0 to ≈1.8 V) during the edge. Q_g = |∫ i_gate dt| of the gate "
           f"source over 0–{D.TSTOP * 1e9:g} ns, i.e. everything the driver must deliver: "
           "gate-source, gate-bulk and the gate-drain charge whose drain end moves by 1.8 V "
           "(the Miller charge). The deck checks that the drain has switched to within 2 % of the "
           "rail at the end of the window, else it is an error. Because the BSIM4 charges are "
           "state functions, this is the charge between the two end states and does not depend "
           "on the edge shape. The plain value `cgg_w` (F/µm) is the same gate swing with drain = "
           "source = bulk (V_DS = 0), divided by 1.8 V: the large-signal average C_gg. The "
           "difference Q_g − 1.8 V·C_gg is the Miller (drain-end) contribution; it is small for "
           "the pfet because the sky130 pfet model's gate-drain overlap (cgdo ≈ 0.05 fF/µm) is "
           "five times lower than the nfet's (≈ 0.24 fF/µm).", ""]
    rows = []
    for dev in ("nfet", "pfet"):
        for l in D.SW_L:
            for p in procs:
                q, c = k.qg_w(dev, l, p, 27), k.cgg_w(dev, l, p, 27)
                rows.append([dev, f"{l:g}", p, q * 1e15, c * 1.8e15, c * 1e15,
                             (q - 1.8 * c) * 1e15])
    md += [_tab(["device", "L", "process", "Q_g [fC/µm]", "C_gg·1.8 V [fC/µm]",
                 "C_gg [fF/µm]", "Miller [fC/µm]"], rows),
           "", "(27 °C; all temperatures in kit.json.)", ""]
    if len(plots) > 1:
        md += [f"![Qg vs width]({plots[1].name})", ""]

    md += ["## Drain junction capacitance", "",
           f"`cj_w` (F/µm of total width): the {D.SW_W:g} µm / nf = {D.SW_NF} device (L = 0.15) "
           "with the layout AD/PD above, gate and source held at the off rail, drain ramped "
           "0 → 1.8 V (pfet 1.8 → 0 V, bulk = n-well at 1.8 V). The junction charge is the charge "
           "that flows out of the **bulk** terminal (∫ i_bulk dt, through a 0 V source), divided "
           "by 1.8 V and W — a large-signal average over the 1.8 V swing, as the switching node "
           "sees it. `cdoff_w` is the total charge into the drain over the same ramp / (1.8 V·W): "
           "junction plus the gate-drain overlap/fringe of the off device, the output capacitance "
           "of one off switch.", ""]
    rows = []
    for dev in ("nfet", "pfet"):
        for p in procs:
            rows.append([dev, p] + [k.cj_w(dev, p, t) * 1e15 for t in temps]
                        + [k.cdoff_w(dev, p, 27) * 1e15])
    md += [_tab(["device", "process"] + [f"C_j {t:g} °C [fF/µm]" for t in temps]
                + ["C_d,off 27 °C [fF/µm]"], rows), ""]

    md += ["## Threshold voltage and current factor", "",
           f"Diode-connected devices (gate = drain, |V_DS| = |V_GS|, saturated), W = {D.VT_W:g} µm "
           f"in nf = {D.VT_NF}, L = {', '.join(f'{l:g}' for l in D.VT_L)} µm, |V_GS| swept "
           f"0 → 1.8 V in {D.VT_STEP * 1e3:g} mV steps. `vth` is the extrapolation to zero of the "
           "tangent to √I_D(V_GS) at its steepest point and `kp` = 2·L/W·(slope)², so that "
           "I_D = kp/2·W/L·(V_GS − V_th)² matches the device at that point (drawn W/L; a square "
           "law fit, use it for first sizing only). `vth_const_current` is V_GS at "
           "I_D = 100 nA·W/L.", ""]
    rows = []
    for dev in ("nfet", "pfet"):
        for l in D.VT_L:
            for p in procs:
                rows.append([dev, f"{l:g}", p, k.vth(dev, l, p, 27),
                             k.vth_const_current(dev, l, p, 27), k.kp(dev, l, p, 27) * 1e6,
                             k.vth(dev, l, p, temps[0]), k.vth(dev, l, p, temps[-1])])
    md += [_tab(["device", "L", "process", "V_th 27 °C [V]", "V_GS@100nA·W/L [V]",
                 "kp 27 °C [µA/V²]", f"V_th {temps[0]:g} °C", f"V_th {temps[-1]:g} °C"], rows), ""]

    md += ["## res_high_po_1p41: sheet and end resistance", "",
           f"Resistors of L = {', '.join(f'{l:g}' for l in D.RES_L)} µm (W fixed at 1.41 µm, "
           f"substrate pin at 0 V) each biased at {D.VRES:g} V (op); R = V/I. A straight line "
           "R = R_sq·L/1.41 µm + R_end is fitted: `res_sheet` is its slope × 1.41 µm (squares "
           "counted on the drawn width) and `res_end` its intercept, the resistance of both "
           "heads/contacts together plus the model's 0.247 µm body extension. Largest deviation "
           "of any length from the line: "
           f"{fmt(max(k.rfit_err.values()) * 100, 2)} %. The tt/ss/ff library sections share the "
           "nominal resistor parameters (ss/ff differ only through the poly CD); ll/hh are the "
           "low/high resistance (and capacitance) corners.", ""]
    rows = [[p] + [k.res_sheet(p, t) for t in temps] + [k.res_end(p, t) for t in temps]
            for p in sorted({p for p, _ in k.rsh}, key=lambda s: (len(s), s))]
    md += [_tab(["process"] + [f"R_sq {t:g} °C [Ω/sq]" for t in temps]
                + [f"R_end {t:g} °C [Ω]" for t in temps], rows), ""]
    if len(plots) > 2:
        md += [f"![R vs L]({plots[2].name})", ""]

    md += ["## cap_mim_m3_2: density and perimeter", "",
           f"Capacitors of {', '.join(f'{w:g}×{l:g}' for w, l in D.CAP_SIZES)} µm driven by a "
           "1 V AC source at 1 MHz; C = Im(I)/(2π f). C = C_a·W·L + C_p·2(W+L) fitted by "
           "relative least squares. (The model is C = C_a·(W+0.15)(L+0.15) µm: the 0.15 µm "
           "edge growth appears as the perimeter term C_a·0.075 µm.)", ""]
    rows = [[p, k.cap_density(p) * 1e12 * 1e3, k.cap_perimeter(p) * 1e6 * 1e9]
            for p in sorted({p for p, _ in k.cden}, key=lambda s: (len(s), s))]
    md += [_tab(["process", "C_a [fF/µm²]", "C_p [fF/µm]"], rows), "",
           "No temperature or voltage dependence is modelled (identical at all temperatures).", ""]

    md += ["## Mismatch (Monte Carlo)", "",
           f"Section `tt_mm` (device mismatch on), 27 °C, {m.get('mc_decks')} decks of "
           f"{m.get('mc_samples')} samples × {m.get('mc_copies')} copies of each size; deck N "
           "runs `setseed N` then `mc_source` before every "
           "sample; every instance draws its own mismatch, so one sample of a deck holding "
           "several copies of each size gives several independent draws. σ is the standard "
           "deviation of value/mean over all draws. A resistor or capacitor of `mult m` is "
           "built as m separate instances in parallel (see findings below).", ""]
    rows = [[f"{l:g}", str(mm), str(n), s * 100, s * math.sqrt(RES_W * l * mm) * 100,
             k.res_sigma(l, mm) * 100] for l, mm, s, n in k.res_mc]
    md += [_tab(["L [µm]", "mult", "draws", "σ(ΔR/R) [%]", "σ·√(W·L·m) [%·µm]",
                 "two-term model [%]"], rows), ""]
    md += [f"Single-term Pelgrom fit σ = A/√(W·L·mult) (log least squares over these sizes): "
           f"**res_A = {fmt(k.res_A, 3)} µm** (model card `sw_mm_sky130_fd_pr__res_high_po` = "
           f"2.06e-2, {fmt((k.res_A / 2.06e-2 - 1) * 100, 2)} %). The single term over-reads "
           "because the model also gives the head (contact) resistance its own mismatch "
           "(`sw_mm_..._res_generic_po_head` = 6.3e-2/√(W·mult)), which dominates short "
           "resistors. `res_sigma(l, mult)` therefore uses a two-term fit "
           "σ² = (A_b·f_b)²/(W·L·m) + (A_h·f_h)²/(W·m), f_b and f_h the body and end shares of R: "
           f"A_b = {fmt(k.res_A_body, 3)} µm (card 2.06e-2), A_h = {fmt(k.res_A_head, 3)} √µm "
           "(card 6.3e-2 referred to the 221 Ω head; R_end also holds the 0.247 µm body "
           "extension, hence ≈ 6.3e-2·221/278 = 5.0e-2 expected).", ""]
    rows = [[f"{w:g}×{l:g}", str(mm), str(n), s * 100, s * math.sqrt(w * l * mm) * 100,
             k.cap_sigma(w, l, mm) * 100] for w, l, mm, s, n in k.cap_mc]
    md += [_tab(["W×L [µm]", "MF", "draws", "σ(ΔC/C) [%]", "σ·√(W·L·MF) [%·µm]",
                 "fit [%]"], rows), "",
           f"**cap_A = {fmt(k.cap_A, 3)} µm** (model card `sw_mm_cmim` = 4.7e-3, "
           f"{fmt((k.cap_A / 4.7e-3 - 1) * 100, 2)} %; the card divides by √((W+0.15)(L+0.15)), "
           "so the drawn-area fit reads ≈1 % high at 10 µm). σ of a difference of two "
           "independent devices is √2 times these single-device values.", ""]

    md += ["## Findings for the rest of the team", "",
           "* FET junction capacitance is zero unless AD/AS/PD/PS are given (see geometry). Use "
           "`kit.fet_geometry`.",
           "* `mult` on `sky130_fd_pr__res_high_po_1p41` (and `cap_mim_m3_2`) is **not** a "
           "multiplier: it only divides the mismatch term by √mult; R (C) stays that of one "
           "element. `m=` on `res_high_po_1p41` parallelled the element when it was the only "
           "such instance in a deck but was ignored when other `res_high_po_1p41` instances "
           "were present (ngspice 45, hsa mode; side checks while writing this). For "
           "parallel segments write separate instances.",
           _order_note(k),
           "* The MIM capacitor model has no voltage or temperature coefficient and the resistor "
           "has no voltage coefficient (commented out in the model); tc1 = 0.514e-3/K.", ""]
    return "\n".join(md)


def _leak_md(k: KitData, procs: list[str], temps: list[float], vds: list[float]) -> list[str]:
    """Off-state leakage per width against L, at every process and temperature, the highest
    supply across the device; the other supplies in a second table at 125 degC."""
    if not k.leak:
        return []
    md = ["## Off-state leakage", "",
          f"The switch devices of the on-resistance table (W = {D.SW_W:g} µm in nf = {D.SW_NF}, "
          "layout junctions) turned off: gate at the source rail (V_GS = 0), the whole supply "
          "across the device (nfet: drain at V_DS, source, gate and bulk at 0; pfet: source, "
          "gate and n-well at V_DS, drain at 0), V_DS swept over "
          f"{', '.join(f'{v:g}' for v in vds)} V. `leak_w` is the drain current per µm of total "
          "width: subthreshold, drain-junction and gate-induced drain leakage together — what "
          "an off switch draws from the supply. It interpolates the logarithm of the leakage "
          "in L, temperature and V_DS. In a class-D leg one of the two power devices is off at "
          "every instant with the supply across it, so a bridge of W_n + W_p leaks about "
          "leak_n·W_n + leak_p·W_p on average over the two legs at 50 % duty.", ""]
    vmax = vds[-1]
    rows = []
    for dev in ("nfet", "pfet"):
        for l in D.SW_L:
            for p in procs:
                rows.append([dev, f"{l:g}", p] + [k.leak_w(dev, l, p, t, vmax) * 1e9
                                                  for t in temps])
    md += [_tab(["device", "L [µm]", "process"] + [f"{t:g} °C" for t in temps], rows), "",
           f"Leakage [nA/µm] at |V_DS| = {vmax:g} V, V_GS = 0.", ""]
    hot = temps[-1]
    rows = []
    for dev in ("nfet", "pfet"):
        for l in D.SW_L:
            worst = max(procs, key=lambda p: k.leak_w(dev, l, p, hot, vmax))
            rows.append([dev, f"{l:g}", worst] + [k.leak_w(dev, l, worst, hot, v) * 1e9
                                                  for v in vds]
                        + [k.ron_w(dev, l, worst, hot, vmax)])
    md += [_tab(["device", "L [µm]", f"leakiest process at {hot:g} °C"]
                + [f"{v:g} V [nA/µm]" for v in vds] + [f"ron·W at V_GS {vmax:g} V [Ω·µm]"],
                rows), "",
           "The trade a switch makes with its length: a longer channel costs on-resistance "
           "(last column, same corner) and gate charge (next section) but removes the "
           "short-channel leakage, which at L = 0.15 µm and 125 °C dominates a bridge's idle "
           "current.", ""]
    return md


def _order_note(k: KitData) -> str:
    """Where the process corners do not order ron as ss > tt > ff (model binning)."""
    bad = []
    for (dev, l, p, t, v), x in sorted(k.ron.items()):
        if p != "tt" or abs(v - 1.8) > 1e-9:
            continue
        ss, ff = k.ron.get((dev, l, "ss", t, v)), k.ron.get((dev, l, "ff", t, v))
        if ss is not None and ff is not None and not (ss > x > ff):
            bad.append(f"{dev} L={l:g} {t:g} °C (ss {fmt(ss)}, tt {fmt(x)}, ff {fmt(ff)})")
    if not bad:
        return "* ron·W orders ss > tt > ff at every measured L and temperature."
    return ("* ron·W does **not** order ss > tt > ff at: " + "; ".join(bad) + " Ω·µm (|V_GS| = "
            "1.8 V). This is the model, not the measurement: the sky130 ff corner is binned by "
            "finger width and length, and a side check while writing this (same deck, ff, "
            "125 °C, L = 0.15, fingers of 2, 5 and 10 µm) gave a different ron·W for each finger "
            "width with the 5 µm one the highest. Corner checks of the bridge must therefore "
            "use the finger width actually drawn (here 5 µm) and take the worst of ss/ff, not "
            "assume ss is worst.")


def write(k: KitData) -> Path:
    plots = _plots(k)
    figs = figures(k)
    md = markdown(k, plots)
    path = OUT / "kit.md"
    corners = [_c(p, t) for p, t in k.corners]
    write_report(path, md, figs, corners,
                 extra={"kit": k.to_dict(), "fet_geometry": {
                     "w_total": D.SW_W, "nf": D.SW_NF, **D.fet_geometry(D.SW_W, D.SW_NF)}})
    return path
