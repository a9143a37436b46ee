"""Loop distortion study: the PWM loop alone (integrator, both PWM comparators, both legs) at
transistor level, fed by an ideal triangle and ideal bias currents, for fast design iterations on
THD, with ideal stand-ins for one block at a time to find where the distortion comes from.

The whole core's cost per µs of circuit time at the step the distortion needs is measured by
`make bench` (reports/bench.md); the mute attenuator, the oscillator and the over-current sense
do not shape the loop's distortion at full gain.  This bench keeps what does (the integrator
with its networks, both comparators, both legs with dead time, drivers and power devices, the
speaker load R_L + L) and replaces the rest by
bench elements: an ideal triangle between ``tri[0]`` and ``tri[1]`` at exactly the carrier with
its centre on the integrator's vcm, ideal unit bias currents (0.5 µA sourced into the integrator's
and each comparator's ibias), the input straight onto the integrator's inputs (the mute ladder at
full gain left out).  Its THD is a design aid, not a sign-off figure: the sign-off THD comes from
chimed.benches.system on the whole core.  A run at 6 kHz (one signal period in 42 carrier
periods) takes ~25 s of CPU with ideal legs, ~160 s with the real legs.

Stand-ins (``Variant``), each an ideal bench element in place of one part:

* ``legs="ideal"``: each leg a tanh switch to VDD with 0.4 Ω (no dead time, no driver delay);
* ``ideal_int``: an ideal fully differential integrator (the cell's R_in, R_fb, C_int as ideal
  elements, outputs exactly at the triangle's centre ± v_d/2);
* ``beh_ota=(gbw, a0_db)``: the cell's OTA and CMFB replaced by a single-pole differential gain
  with ideal output common mode; the cell's passive networks kept as they are;
* ``ideal_res``: every res_high_po_1p41 of the integrator an ideal resistor of the kit's fitted
  value: no distributed capacitance to the substrate;
* ``cmp_diff``: the comparators see only the integrator's differential output around the
  triangle's centre (its common mode removed);
* ``overrides``: cell parameters (``{"integrator": {"m_sink": 12}}``), e.g. the integrator's
  study options cff_w / cmx (chimed/cells/integrator.py).

Measured with it (earpiece, tt, 0.85 FS, triangle 0.454–0.992 V as in the core at tt; THD on
R_L·i(L), coherent, harmonics to 20 kHz; reports/studies/earpiece_loop_thd.md): the cell as it
is 0.60 % at 6 kHz and 0.48 % at 1 kHz (real legs 0.50 % at 6 kHz; the whole core 0.42 %); the
ideal integrator 0.03 %.  At 6 kHz the integrator resistors' distributed capacitance to the
substrate dominates (ideal resistors: 0.08 %); at 1 kHz the feedback's common mode through the
CMFB (cancelled: 0.17 %) and that capacitance (ideal OTA: 0.11 %) add; both removed, with the
real OTA, 0.08 %.

    python -m chimed.benches.loop_study earpiece [--corner NAME] [--fs 0.85 ...] [--nper 42]
        [--legs ideal|real] [--ideal-int] [--ideal-res] [--beh-ota GBW A0_DB] [--cmp-diff]
        [--res-w 0.69] [--set integrator.m_sink=12 ...] [--name TAG] | --report
"""
from __future__ import annotations

import argparse
import json
import math
import re
from dataclasses import dataclass, field

import numpy as np

from ..cells.oscillator import RT_DEV as RES_DEV, res_weff   # res_high_po widths → device names
from ..core import Core
from ..ngspice import run_many
from ..signoff import fft
from ..spec import Corner, Spec, load as load_spec
from . import corner_header
from .system import load as load_data

T_SETTLE = 40e-6            # the loop settles in ~20 µs
TMAX = 5e-9                 # as the system's distortion benches (PWM edges to ~1 ns)
TRI_TT = (0.454, 0.992)     # the triangle's valley and peak in the core at tt (idle bench)
N_CELLS = fft.NFFT // 4


@dataclass
class Variant:
    name: str = "cell"
    legs: str = "ideal"
    ideal_int: bool = False
    ideal_res: bool = False
    beh_ota: tuple | None = None
    cmp_diff: bool = False
    overrides: dict = field(default_factory=dict)
    res_w: float | None = None      # R_in/R_fb/R_cm/cmx on a narrower res_high_po, same R


def behavioural_ota(text: str, gbw: float, a0_db: float) -> str:
    """The integrator's OTA and CMFB replaced by ideal elements: single-pole differential gain
    a0 with unity-gain frequency gbw, outputs exactly at vcm ± v_d/2."""
    a0 = 10 ** (a0_db / 20)
    rc = a0 / (2 * math.pi * gbw)
    ota = ("\n.subckt integrator_ota ga gb outa outb cmc nb vdd vss\n"
           f"Ed nd vss ga gb {-a0:g}\nRd nd nd2 1k\nCd nd2 vss {rc / 1e3:g}\n"
           "Eoa outa vss VOL = 'v(cmc, vss) + 0.5 * v(nd2, vss)'\n"
           "Eob outb vss VOL = 'v(cmc, vss) - 0.5 * v(nd2, vss)'\n"
           "Rnb nb vss 1e6\n.ends integrator_ota\n")
    cmfb = ("\n.subckt integrator_cmfb outa outb vcm cmc nb vdd vss\n"
            "Ec cmc vss vcm vss 1\n.ends integrator_cmfb\n")
    out = re.sub(r"\n\.subckt integrator_ota .*?\.ends integrator_ota\n", ota, text, flags=re.S)
    out = re.sub(r"\n\.subckt integrator_cmfb .*?\.ends integrator_cmfb\n", cmfb, out,
                 flags=re.S)
    if out.count("Ed nd vss") != 1 or out.count("Ec cmc vss") != 1:
        raise ValueError("behavioural_ota: the integrator's _ota/_cmfb subcircuits not found")
    return out


def ideal_resistors(text: str, corner: Corner) -> str:
    """Every res_high_po_1p41 instance as an ideal resistor of the kit's fitted value."""
    from .. import kit
    k = kit.characterize()

    def ideal(m):
        r = k.res_value(float(m.group(4)), 1, corner.process, corner.temperature)
        return f"R{m.group(1)} {m.group(2)} {m.group(3)} {r:.6g}"
    out, n = re.subn(r"^X(\S+) (\S+) (\S+) \S+ sky130_fd_pr__res_high_po_1p41 l=(\S+)",
                     ideal, text, flags=re.M)
    if not n:
        raise ValueError("ideal_resistors: no res_high_po_1p41 in the integrator")
    return out




def narrow_resistors(text: str, w: float) -> str:
    """Every res_high_po_1p41 of the integrator's networks (R_in, R_fb, the CMFB's averaging
    resistors, the cmx network; not Rz) on res_high_po of width w with the same body resistance
    (length scaled by the kit's effective widths): the same R with (w/1.41)² of the area, hence
    of the distributed capacitance, and 1.41/w times the mismatch σ."""
    if w not in RES_DEV:
        raise ValueError(f"narrow_resistors: width {w} not one of {sorted(RES_DEV)}")
    k = res_weff(w) / res_weff(1.41)

    def rep(m):
        l2 = (float(m.group(2)) + 0.247) * k - 0.247
        return f"{m.group(1)}sky130_fd_pr__res_high_po_{RES_DEV[w]} l={l2:.5g}"
    out, n = re.subn(r"^(X(?!rz)\S+ \S+ \S+ \S+ )sky130_fd_pr__res_high_po_1p41 l=(\S+)", rep,
                     text, flags=re.M)
    if not n:
        raise ValueError("narrow_resistors: no res_high_po_1p41 in the integrator")
    return out


def deck(spec: Spec, corner: Corner, v: Variant, fs: float, n_per: int, k_sig: int,
         tri: tuple[float, float]) -> str:
    core = Core(spec, overrides=v.overrides)
    vdd = corner.supply
    tc = 1.0 / spec.carrier_hz
    lo, hi = tri
    mid = (lo + hi) / 2
    amp = fs * spec.full_scale_v
    w_sig = 2 * math.pi * k_sig / (n_per * tc)
    tstop = T_SETTLE + n_per * tc * 1.01
    integ = core.integ.netlist()
    if v.beh_ota:
        integ = behavioural_ota(integ, *v.beh_ota)
    if v.ideal_res:
        integ = ideal_resistors(integ, corner)
    if v.res_w:
        integ = narrow_resistors(integ, v.res_w)
    parts = [f"* loop study {v.name}: {spec.config} {corner.name} {fs:g} FS, "
             f"{k_sig} signal period(s) in {n_per} carrier periods",
             corner_header(corner), integ, core.cmp.netlist()]
    if v.legs == "real":
        parts.append(core.leg.netlist())
    parts += [
        f"Vdd vdd 0 {vdd:g}", f"Vddp vddp 0 {vdd:g}", f"Vddd vddd 0 {vdd:g}",
        # ideal triangle, valley at t = 0
        f"Vtri tri 0 PWL(0 {lo:g} {tc / 2:.9g} {hi:g} {tc:.9g} {lo:g}) r=0",
        f"Vtcm tcm 0 {mid:g}",
        "Iint 0 ibi 0.5u", "Icmpa 0 ibca 0.5u", "Icmpb 0 ibcb 0.5u",
        f"Bina ina 0 V = {vdd / 2:g} - 0.5 * {amp:.9g} * sin({w_sig:.12g} * (time - {T_SETTLE:.9g}))",
        f"Binb inb 0 V = {vdd / 2:g} + 0.5 * {amp:.9g} * sin({w_sig:.12g} * (time - {T_SETTLE:.9g}))",
    ]
    if v.ideal_int:
        ip = core.integ.params
        r_in, r_fb, c = ip["r_in"], ip["r_in"] * core.integ.ratio, ip["c_int"]
        parts += [f"Bxd xd 0 I = (v(ina) - v(inb)) / {r_in:g} + (v(outa) - v(outb)) / {r_fb:g}",
                  f"Cxd xd 0 {c:g}", "Rxd xd 0 1e9",
                  f"Bia inta 0 V = {mid:g} + 0.5 * v(xd)", f"Bib intb 0 V = {mid:g} - 0.5 * v(xd)"]
    else:
        parts.append("Xint ina inb outa outb inta intb tcm ibi vdd 0 integrator")
    if v.cmp_diff:
        parts += [f"Bcda cda 0 V = {mid:g} + 0.5 * (v(inta) - v(intb))",
                  f"Bcdb cdb 0 V = {mid:g} - 0.5 * (v(inta) - v(intb))",
                  "Xcmpa cda tri pwma ibca vdd 0 comparator",
                  "Xcmpb cdb tri pwmb ibcb vdd 0 comparator"]
    else:
        parts += ["Xcmpa inta tri pwma ibca vdd 0 comparator",
                  "Xcmpb intb tri pwmb ibcb vdd 0 comparator"]
    if v.legs == "real":
        parts += [f"Ven en 0 {vdd:g}", "Vdt1 dt1 0 0", f"Vdt0 dt0 0 {vdd:g}",
                  "Xlega pwma en dt1 dt0 outa pga nga vddd vddd vddp 0 0 leg",
                  "Xlegb pwmb en dt1 dt0 outb pgb ngb vddd vddd vddp 0 0 leg"]
    elif v.legs == "ideal":
        for s in "ab":
            parts += [f"Bsw{s} sw{s} 0 V = {vdd:g} * (1 + tanh(40 * (v(pwm{s}) - {vdd / 2:g}))) / 2",
                      f"Rsw{s} sw{s} out{s} 0.4"]
    else:
        raise ValueError(f"legs must be 'real' or 'ideal', got {v.legs!r}")
    vecs = "v(outa) v(outb) i(vil) v(inta) v(intb) v(pwma) v(pwmb)"
    parts += [f"Rload outa lm {spec.load_ohm:g}", f"Lload lm li {spec.load_henry:g}",
              "Vil li outb 0", ".option method=gear klu",
              ".control", "set wr_singlescale", "set wr_vecnames", f"save {vecs}",
              "option reltol=1e-3 abstol=1e-10 vntol=1e-5 trtol=7",
              f"tran 1n {tstop:.9g} {T_SETTLE - 2 * tc:.9g} {TMAX:g} uic",
              f"wrdata data.txt {vecs}", 'echo "MEAS done = 1"', ".endc", ".end"]
    return "\n".join(parts) + "\n"


def analyze(spec: Spec, corner: Corner, res, n_per: int, k_sig: int, fs: float) -> dict:
    d = load_data(res)
    t = d["time"]
    a = T_SETTLE
    b = a + n_per / spec.carrier_hz
    vr = fft.resample_uniform(t, spec.load_ohm * d["i(vil)"], a, b, N_CELLS)
    vd = fft.resample_uniform(t, d["v(outa)"] - d["v(outb)"], a, b, N_CELLS)
    m = fft.thdn_coherent(vr, k_sig, b - a)
    g = fft.thdn_coherent(vd, k_sig, b - a)
    w = (t >= a) & (t <= b)
    ia, ib = d["v(inta)"][w], d["v(intb)"][w]
    cm = 0.5 * (ia + ib)
    # periods in which a leg never switched (duty pinned at 0 or 100 %): clipping
    pinned = 0
    for s in ("pwma", "pwmb"):
        x = fft.resample_uniform(t, (d[f"v({s})"] > corner.supply / 2).astype(float), a, b,
                                 n_per * 64).reshape(n_per, 64).mean(axis=1)
        pinned += int(np.sum((x > 0.995) | (x < 0.005)))
    return {"thd": m["thd"], "thdn": m["thdn"], "gain": g["fund"] / (fs * spec.full_scale_v),
            "harm_dbc": [round(20 * math.log10(max(h, 1e-12) / m["fund"]), 1)
                         for h in m["harm"][:5]],
            "int_cm_pp": float(cm.max() - cm.min()),
            "int_max": float(max(ia.max(), ib.max())), "int_min": float(min(ia.min(), ib.min())),
            "pinned_periods": pinned, "cpu": res.cpu, "wall": res.wall}


def study(spec: Spec, variants: list[Variant], corner: Corner | None = None,
          fs: float = 0.85, n_per: int = 42, k_sig: int = 1,
          tri: tuple[float, float] = TRI_TT) -> dict[str, dict]:
    """Run every variant in parallel; {variant name: figures}."""
    corner = corner or next(c for c in spec.ci_corners if c.process == "tt")
    decks = [(f"{v.name}_{corner.name}_fs{fs:g}_n{n_per}",
              deck(spec, corner, v, fs, n_per, k_sig, tri)) for v in variants]
    res = run_many(decks, subdir=f"loop_study/{spec.config}")
    return {v.name: analyze(spec, corner, r, n_per, k_sig, fs) for v, r in zip(variants, res)}


# the variants of the committed study report (name, description, Variant fields)
REPORT_VARIANTS = (
    ("cell", "the cell as drawn (real OTA, kit resistors), ideal legs", {}),
    ("cell_real_legs", "the cell, real legs (dead time, drivers, power devices)",
     {"legs": "real"}),
    ("ideal_int", "ideal integrator (R_in, R_fb, C_int ideal), real comparators",
     {"ideal_int": True}),
    ("ideal_res", "real OTA, every integrator resistor ideal (no substrate capacitance)",
     {"ideal_res": True}),
    ("ideal_ota", "ideal OTA and CMFB (1 GHz, 100 dB), the cell's resistors and capacitors",
     {"beh_ota": (1e9, 100.0)}),
    ("ideal_ota_cff", "ideal OTA + 87 fF MIM across each R_fb (≈ C_p/6, study option cff_w)",
     {"beh_ota": (1e9, 100.0), "overrides": {"integrator": {"cff_w": 6.45}}}),
    ("cmx", "the cell + CM cancellation of the feedback (study option cmx)",
     {"overrides": {"integrator": {"cmx": True}}}),
    ("cmp_diff", "the cell, comparators fed the differential output only",
     {"cmp_diff": True}),
    ("cmx_ideal_res", "the cell + cmx, every integrator resistor ideal",
     {"ideal_res": True, "overrides": {"integrator": {"cmx": True}}}),
    ("cmx_0p69", "the cell + cmx, networks on res_high_po_0p69 (same R: 1/4 of the "
     "capacitance, 2× the mismatch σ)", {"res_w": 0.69, "overrides": {"integrator": {"cmx": True}}}),
    ("cmx_0p35", "the cell + cmx, networks on res_high_po_0p35 (same R: ~1/16 of the "
     "capacitance, ~4× the mismatch σ)", {"res_w": 0.35, "overrides": {"integrator": {"cmx": True}}}),
)


def report(spec: Spec, n_pers: tuple[int, ...] = (42, 250)) -> list:
    """Run REPORT_VARIANTS at 6 kHz and 1 kHz (tt, 0.85 FS) and write
    reports/studies/<config>_loop_thd.md and its JSON twin."""
    from ..paths import REPORTS
    from ..results import Figure, figure_table, write_report
    corner = next(c for c in spec.ci_corners if c.process == "tt")
    lim = spec.rows["thd"].limit_si if "thd" in spec.rows else None
    figs, rows = [], []
    for n_per in n_pers:
        # the real legs at 6 kHz only (a 1 kHz record with them costs ~15 CPU-minutes)
        todo = [(n, d, kw) for n, d, kw in REPORT_VARIANTS
                if n_per <= 42 or kw.get("legs", "ideal") == "ideal"]
        vs = [Variant(n, **kw) for n, _, kw in todo]
        out = study(spec, vs, corner, 0.85, n_per, 1, TRI_TT)
        f_sig = spec.carrier_hz / n_per
        for n, desc, _ in todo:
            r = out[n]
            figs.append(Figure(f"THD {f_sig / 1e3:.3g} kHz 0.85 FS, {n}", spec.config,
                               corner.name, 100 * r["thd"], "%",
                               100 * lim if lim else None, "max" if lim else "info", desc))
            rows.append(f"| {n} | {desc} | {f_sig / 1e3:.3g} | {100 * r['thd']:.3f} | "
                        f"{r['harm_dbc'][1]:.1f} | {r['gain']:.4f} | {1e3 * r['int_cm_pp']:.0f} | "
                        f"{r['pinned_periods']} | {r['cpu']:.0f} |")
    md = "\n".join([
        f"# Loop distortion study — `{spec.config}`", "",
        "chimed/benches/loop_study.py: the PWM loop alone (integrator, both PWM comparators, "
        "legs) with an ideal triangle of the core's tt amplitude "
        f"({TRI_TT[0]:g}–{TRI_TT[1]:g} V), ideal bias currents, the input on the integrator; "
        "one block at a time replaced by an ideal stand-in.  A design aid: the thd row is "
        "measured on the whole core (chimed.benches.system).  The limit column is the thd "
        "row's (a 1 kHz row; the 6 kHz lines are held against it as the CI's added check).",
        "", "| variant | what | f (kHz) | THD (%) | H3 (dBc) | gain | CM p-p (mV) | "
        "pinned periods | CPU (s) |", "|---|---|---|---|---|---|---|---|---|", *rows, "",
        "**Reading.** The ideal integrator is clean at both frequencies.  At 6 kHz the "
        "integrator's resistors dominate: with them ideal (no poly-to-substrate capacitance, "
        "≈ 0.5 pF distributed along each 800 kΩ R_fb, which delays and rounds the feedback "
        "square by ~0.1–0.2 µs against ~300 ns pulses at 0.85 FS) the real OTA gives 0.08 %.  "
        "At 1 kHz (the row) two parts of similar size add: the feedback's common mode (both "
        "legs switch together in BD: ~1 µA of CM square per side through R_fb into C_int, "
        "which the CMFB does not hold at the carrier: cancelled (cmx) or kept from the "
        "comparators (cmp_diff) 0.48 → 0.17 %) and the resistors' substrate capacitance "
        "(ideal OTA with the kit's resistors 0.11 %; a ≈ C_p/6 MIM across each R_fb cancels it "
        "with the ideal OTA, 0.027 %).  Both together, with the real OTA (cmx_ideal_res), "
        "reach the row.  The compensating MIM alone adds a CM step at every edge that needs "
        "cmx beside it, and its optimum is narrow (MIM and poly capacitance vary apart over "
        "process): lowering the network's own capacitance is the sturdier lever (cmx_0p69, "
        "cmx_0p35), at a price in matching: for a given R the distributed delay goes as W² and "
        "the ratio mismatch σ as 1/W, so 0p69 costs ~6 dB of the PSRR Monte Carlo's margin "
        "(or the network's impedance comes down instead: delay ∝ R², σ ∝ 1/√R, but C_int and "
        "the feedback's idle current go up).  None of the study options is drawn "
        "(chimed/cells/integrator_layout.py refuses them).",
        "", figure_table(figs)])
    write_report(REPORTS / "studies" / f"{spec.config}_loop_thd.md", md, figs, [corner.name],
                 extra={"triangle_v": list(TRI_TT)})
    return figs


def parse_sets(items: list[str]) -> dict:
    over: dict = {}
    for it in items or []:
        key, val = it.split("=", 1)
        cell, par = key.split(".", 1)
        try:
            v = json.loads(val)
        except json.JSONDecodeError:
            v = val
        over.setdefault(cell, {})[par] = v
    return over


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("config")
    ap.add_argument("--corner", default=None)
    ap.add_argument("--fs", type=float, default=0.85)
    ap.add_argument("--nper", type=int, default=42, help="carrier periods (42: 6 kHz, 250: 1 kHz)")
    ap.add_argument("--tri", type=float, nargs=2, default=TRI_TT)
    ap.add_argument("--legs", choices=("real", "ideal"), default="ideal")
    ap.add_argument("--ideal-int", action="store_true")
    ap.add_argument("--ideal-res", action="store_true")
    ap.add_argument("--beh-ota", type=float, nargs=2, default=None, metavar=("GBW", "A0_DB"))
    ap.add_argument("--cmp-diff", action="store_true")
    ap.add_argument("--res-w", type=float, default=None, choices=sorted(RES_DEV),
                    help="the integrator's networks on a narrower res_high_po (same R)")
    ap.add_argument("--set", nargs="*", default=[], help="cell.param=value overrides")
    ap.add_argument("--name", default="cell")
    ap.add_argument("--report", action="store_true",
                    help="run the study's variants at 6 and 1 kHz, write reports/studies/")
    a = ap.parse_args(argv)
    spec = load_spec(a.config)
    if a.report:
        report(spec)
        return 0
    corner = next(c for c in spec.ci_corners if a.corner in (None, c.name))
    v = Variant(a.name, a.legs, a.ideal_int, a.ideal_res,
                tuple(a.beh_ota) if a.beh_ota else None, a.cmp_diff, parse_sets(a.set),
                a.res_w)
    out = study(spec, [v], corner, a.fs, a.nper, 1, tuple(a.tri))[v.name]
    print(v.name, json.dumps({k: (round(x, 5) if isinstance(x, float) else x)
                              for k, x in out.items()}))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
