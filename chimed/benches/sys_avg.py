"""Averaged model of the driver (AC): loop gain, PSRR (nominal + Monte Carlo), gain, filtered load.

The modulator + bridge are replaced by their average (per leg: V(VDDP)·duty behind R_on, duty =
(V(int) − VL)/(VH − VL) with VL/VH the triangle's extremes measured by the idle bench at the same
corner); everything in front of them — the bias cell, the mute attenuator at code 15 and the fully
differential integrator with its R_in/R_fb/C_int networks — is the core's transistor-level
subcircuits.  The integrator's vcm is the triangle's centre measured by the idle bench (an ideal
DC source here: VL and VH come from current-source/diode references that do not follow VDD).

* **Loop gain** of the differential loop by Middlebrook's double injection at the point where
  each leg's output enters its R_fb (antiphase in the two legs = the differential mode):
  T_v = −v_y/v_x with a series voltage source, T_i = i_y/i_x with a shunt current source
  (x = forward side into R_fb, y = return side at the bridge), T = (T_v·T_i − 1)/(T_v + T_i + 2).
  The source side is the bridge (R_on ≈ 0.5 Ω), the load side R_fb = 800 kΩ, so T_v alone is
  already within ~1e-6 of T.  UGF and phase margin at each corner; the closed form is
  UGF = VDD/(2π·V_tri,pp·R_fb·C_int) (chimed/hand/ota.py loop_design).
* **CMFB loop** of the integrator in the same averaged core, at each loop corner (a deck of its
  own, chimed/benches/cmloop.py avgcore_deck): broken at the gates of the CMFB's sense device,
  Middlebrook's probe there; the bridge's common mode follows the outputs' and returns through
  R_fb, which the cell bench (fb AC-grounded) leaves out.  Limits: the spec's stability.cm_loop.
* **PSRR** at 20 Hz and 1 kHz: AC 1 V on VDD and VDDP, inputs at CMI (AC-grounded), PSRR =
  1/|V(OUTA) − V(OUTB)|.  Monte Carlo (device and resistor mismatch, ``tt_mm``, fixed seed,
  spec.mc_ci_samples in CI): the PSRR_20Hz row's yield with its Clopper–Pearson interval.  This
  is the CI method for 20 Hz (a 20 Hz switching transient is 50 ms); it is validated against the
  switching transient at tt at 1 kHz with a planted input-resistor mismatch (system.py psrr1k):
  both must agree within 3 dB.
* **Gain** (closed loop, 1 kHz) and the **filtered load** response (45 µH + 1.5 µF per output,
  8 Ω between the filter nodes) against the closed form ``filter_h``.
"""
from __future__ import annotations

import cmath
import math
import time

import numpy as np

from ..core import BIAS_OUTS_N, BIAS_OUTS_P, Core
from ..ngspice import SimulationError, read_table, run_many
from ..render import render
from ..spec import Corner, Spec
from . import corner_header

R_ON = 0.5                 # per leg (chimed/hand/ota.py R_ON; the loop gain does not depend on it)
L_F, C_F = 45e-6, 1.5e-6   # the filtered-load case (Colli-Menchi 000:2795-2800)
PSRR_SPOT = (20, 1000)
MC_PER_DECK = 10
# Operating point of the loop deck: ngspice's dynamic and true gmin stepping fail on it before
# source stepping finds the operating point; .option gminsteps=0 goes to source stepping straight
# away.  Same circuit, same operating point: at tt 128 s → 30 s ngspice CPU with UGF, PM, gain and
# the filter response identical to every printed digit (measured side by side on this machine).
# Not on the PSRR decks: their operating point converges without gmin stepping (no CPU saved: MC
# deck of 10 samples 32 s either way) and PSRR, a difference of two nearly equal outputs, moves
# by up to 0.2 dB (MC samples) with the slightly different operating point source stepping finds.
LOOP_GMINSTEPS0 = True


def filter_h(f: float, spec: Spec, l_f: float = L_F, c_f: float = C_F) -> complex:
    """BTL arrangement: one L_F in series with each output, one C_F from each filter node to
    ground, the load R_L between the filter nodes.  Differential half circuit: L_F, C_F, R_L/2:
    H(s) = 1/(1 + s·L_F/(R_L/2) + s²·L_F·C_F) (bridge source impedance neglected)."""
    s = 2j * math.pi * f
    return 1 / (1 + s * l_f / (spec.load_ohm / 2) + s * s * l_f * c_f)


def filter_calc(spec: Spec, l_f: float = L_F, c_f: float = C_F) -> dict:
    f0 = 1 / (2 * math.pi * math.sqrt(l_f * c_f))
    q = (spec.load_ohm / 2) * math.sqrt(c_f / l_f)
    if q > 1 / math.sqrt(2):
        fp = f0 * math.sqrt(1 - 1 / (2 * q * q))
        peak = q / math.sqrt(1 - 1 / (4 * q * q))
    else:
        fp, peak = 0.0, 1.0
    # single-ended reference (one L in series with C across R): Q = R·sqrt(C/L)
    q_se = spec.load_ohm * math.sqrt(c_f / l_f)
    # -3 dB frequency of the BTL arrangement: |H| = 1/√2
    lo, hi = 1.0, 1e6
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if abs(filter_h(mid, spec, l_f, c_f)) > 1 / math.sqrt(2):
            lo = mid
        else:
            hi = mid
    return {"f0": f0, "q": q, "f_peak": fp, "peak": peak, "peak_db": 20 * math.log10(peak),
            "q_single_ended": q_se, "f3db": lo}


def _render(spec: Spec, core: Core, c: Corner, idle: dict, copies: list[dict], *,
            title: str, ac_supply: float = 0.0, mc: bool = False, samples: int = 1,
            seed: int = 0, spot=(), spot_meas=(), sweep: bool = False, sweep_lets=(),
            ppd: int = 20, f_lo: float = 10.0, f_hi: float = 10e6,
            integ_text: str | None = None, gminsteps0: bool = False, cm_probe: str = "",
            nodesets=(), op_only: bool = False, op_meas=()) -> str:
    """``integ_text``: a substitute for ``core.integ.netlist()`` (e.g. the extracted
    integrator, chimed.cells.integrator_layout.extracted: same subckt name and pin order);
    None (default) keeps the schematic.  ``gminsteps0``: ``.option gminsteps=0`` (source
    stepping straight away, see LOOP_GMINSTEPS0).  ``cm_probe``: the name of the integrator's
    subckt with its CMFB loop broken (``integ_text`` then holds it; chimed/benches/cmloop.py
    avgcore_deck), with ``nodesets`` (lines), ``op_only`` (the operating point alone, every node
    written) and ``op_meas`` ((name, expression) read at the operating point)."""
    vcm_internal = core.vcm == "vdd2"
    integ = core.integ.netlist() if integ_text is None else integ_text
    return render("spice/bench_sys_avg.spice.j2", title=title, corner=c.name,
                  header=corner_header(c, mismatch=mc), bias=core.bias.netlist(),
                  mute=core.mute.netlist(), integ=integ,
                  bias_n=list(BIAS_OUTS_N), bias_p=list(BIAS_OUTS_P),
                  vl=idle["tri_min"], vh=idle["tri_max"], r_on=R_ON, vcm=idle["tcm"],
                  vcm_internal=vcm_internal, ac_supply=ac_supply, copies=copies,
                  l_f=L_F, c_f=C_F, r_load=spec.load_ohm, l_load=spec.load_henry,
                  reltol=1e-4, mc=mc, samples=samples, seed=seed, spot=list(spot),
                  spot_meas=list(spot_meas), sweep=sweep, sweep_lets=list(sweep_lets),
                  ppd=ppd, f_lo=f_lo, f_hi=f_hi, gminsteps0=gminsteps0,
                  cm_probe=bool(cm_probe), broken=cm_probe, nodesets=list(nodesets),
                  op_only=op_only, op_meas=list(op_meas))


def loop_deck(spec: Spec, core: Core, c: Corner, idle: dict,
              integ_text: str | None = None) -> str:
    copies = [{"name": "v", "kind": "vinj", "desc": "voltage injection", "load": "speaker"},
              {"name": "i", "kind": "iinj", "desc": "current injection", "load": "speaker"},
              {"name": "g", "kind": "plain", "input": True, "r_in_extra": 0,
               "desc": "closed loop, differential AC input, speaker load", "load": "speaker"},
              {"name": "f", "kind": "plain", "input": True, "r_in_extra": 0,
               "desc": "closed loop, differential AC input, filtered load", "load": "filter"}]
    # Numerators and denominators of T_v and T_i are written separately and divided in Python:
    # with the loop broken (a planted open R_fb) the injected current i_x is zero and a division
    # inside ngspice would abort the whole deck, taking the gain and filter copies with it.
    parts = {"tvn": "-(v(oav) - v(obv))", "tvd": "(v(fav) - v(fbv))",
             "tin": "(i(vsyai) - i(vsybi))", "tid": "(i(vsxai) - i(vsxbi))",
             "g": "(v(oag) - v(obg))", "f": "(v(laf) - v(lbf))"}
    lets = [x for k, e in parts.items() for x in ((f"{k}_re", f"real({e})"),
                                                  (f"{k}_im", f"imag({e})"))]
    return _render(spec, core, c, idle, copies, title="loop gain, gain, filtered load",
                   sweep=True, sweep_lets=lets, ppd=40, f_lo=10.0, f_hi=20e6,
                   integ_text=integ_text, gminsteps0=LOOP_GMINSTEPS0)


def psrr_copies(r_extra: float = 0.0) -> list[dict]:
    cp = [{"name": "n", "kind": "plain", "input": False, "r_in_extra": 0,
           "desc": "inputs at CMI, supply AC 1 V", "load": "speaker"}]
    if r_extra:
        cp.append({"name": "d", "kind": "plain", "input": False, "r_in_extra": r_extra,
                   "desc": f"as n with {r_extra:g} ohm in series with INP", "load": "speaker"})
    return cp


def psrr_deck(spec: Spec, core: Core, c: Corner, idle: dict, r_extra: float,
              integ_text: str | None = None) -> str:
    meas = [("psrr_n", "-db(v(oan) - v(obn))")]
    if r_extra:
        meas.append(("psrr_d", "-db(v(oad) - v(obd))"))
    return _render(spec, core, c, idle, psrr_copies(r_extra), title="PSRR (nominal)",
                   ac_supply=1.0, spot=PSRR_SPOT, spot_meas=meas, integ_text=integ_text)


def psrr_mc_deck(spec: Spec, core: Core, c: Corner, idle: dict, first: int, count: int,
                 integ_text: str | None = None) -> str:
    return _render(spec, core, c, idle, psrr_copies(), title=f"PSRR Monte Carlo, samples "
                   f"{first}..{first + count - 1}", ac_supply=1.0, mc=True, samples=count,
                   seed=spec.mc_seed + first, spot=PSRR_SPOT,
                   spot_meas=[("psrr_n", "-db(v(oan) - v(obn))")], integ_text=integ_text)


def middlebrook(tv, ti):
    """Middlebrook's double-injection loop gain from the voltage- and current-injection ratios
    (T_v = −v_y/v_x, T_i = i_y/i_x; x forward side, y return side): (T_v·T_i − 1)/(T_v + T_i + 2)."""
    tv = np.asarray(tv, complex)
    ti = np.asarray(ti, complex)
    return (tv * ti - 1) / (tv + ti + 2)


def _margin_from_sweep(f, mag, ph):
    """UGF (|T| = 1, log interpolation) and phase margin 180° + ∠T there."""
    db = 20 * np.log10(mag)
    idx = np.nonzero((db[:-1] > 0) & (db[1:] <= 0))[0]
    if idx.size == 0:
        return float("nan"), float("nan")
    i = idx[0]
    u = db[i] / (db[i] - db[i + 1])
    lf = math.log10(f[i]) + u * (math.log10(f[i + 1]) - math.log10(f[i]))
    phu = ph[i] + u * (ph[i + 1] - ph[i])
    pm = 180.0 + math.degrees(phu)
    pm = (pm + 180.0) % 360.0 - 180.0
    return 10 ** lf, pm


def loop_analyze(spec: Spec, res, idle: dict) -> dict:
    d = {k.lower(): np.asarray(v) for k, v in read_table(res.workdir / "sweep.txt").items()}
    f = d["frequency"]
    cx = {k: d[f"{k}_re"] + 1j * d[f"{k}_im"] for k in ("tvn", "tvd", "tin", "tid", "g", "f")}
    with np.errstate(divide="ignore", invalid="ignore"):
        tv = cx["tvn"] / cx["tvd"]
        ti = cx["tin"] / cx["tid"]
    t = middlebrook(tv, ti)
    ph = np.unwrap(np.angle(t))
    ugf, pm = _margin_from_sweep(f, np.abs(t), ph)
    ugf_v, pm_v = _margin_from_sweep(f, np.abs(tv), np.unwrap(np.angle(tv)))
    g, hf = cx["g"], cx["f"]
    g1k = float(np.interp(3.0, np.log10(f), np.abs(g)))
    t20 = float(np.interp(math.log10(20), np.log10(f), 20 * np.log10(np.abs(t))))
    vtri = idle["tri_max"] - idle["tri_min"]
    from ..cells.integrator import Integrator  # noqa: F401  (documentation of the values)
    return {"ugf": ugf, "pm": pm, "ugf_tv": ugf_v, "pm_tv": pm_v, "t20_db": t20,
            "gain_1k_avg": g1k, "v_tri_pp": vtri,
            "f": f.tolist(), "t_db": (20 * np.log10(np.abs(t))).tolist(),
            "t_ph": np.degrees(ph).tolist(), "filter_mag": (np.abs(hf) / spec.gain).tolist(),
            "gain_mag": np.abs(g).tolist(), "cpu": res.cpu, "wall": res.wall}


def ugf_closed_form(spec: Spec, core: Core, vdd: float, v_tri_pp: float) -> float:
    p = core.integ.params
    r_fb = p["r_in"] * core.integ.ratio
    return vdd / (2 * math.pi * v_tri_pp * r_fb * p["c_int"])


def decks(spec: Spec, states: dict, core: Core, corners_loop: list[Corner],
          corners_psrr: list[Corner], mc_samples: int, r_extra: float,
          mc_corner: Corner | None = None) -> tuple[list, dict]:
    """(name, deck) list and the plan for ``analyze``; states: corner name -> CornerState."""
    out, plan = [], {"loop": [c.name for c in corners_loop],
                     "psrr": [c.name for c in corners_psrr], "mc": {}, "r_extra": r_extra,
                     "mc_corner": mc_corner.name if mc_corner is not None else None,
                     "mc_samples": mc_samples}
    from .cmloop import avgcore_deck
    for c in corners_loop:
        out.append((f"avg_loop_{c.name}", loop_deck(spec, core, c, states[c.name].idle)))
        # the integrator's CMFB loop inside the same averaged core (chimed/benches/cmloop.py)
        out.append((f"avg_cm_{c.name}", avgcore_deck(spec, core, c, states[c.name].idle,
                                                     core.integ.netlist(), "schematic")))
    for c in corners_psrr:
        out.append((f"avg_psrr_{c.name}", psrr_deck(spec, core, c, states[c.name].idle,
                                                     r_extra)))
    if mc_samples and mc_corner is not None:
        idle = states[mc_corner.name].idle
        for first in range(0, mc_samples, MC_PER_DECK):
            n = min(MC_PER_DECK, mc_samples - first)
            out.append((f"avg_mc_{mc_corner.name}_{first}",
                        psrr_mc_deck(spec, core, mc_corner, idle, first, n)))
            plan["mc"][f"avg_mc_{mc_corner.name}_{first}"] = (first, n)
    return out, plan


def analyze(spec: Spec, states: dict, core: Core, plan: dict, by: dict) -> dict:
    """Figures from the finished runs (by: run name -> Result)."""
    from .cmloop import analyze_avgcore, reason
    names = [f"avg_loop_{c}" for c in plan["loop"]] + [f"avg_cm_{c}" for c in plan["loop"]] \
        + [f"avg_psrr_{c}" for c in plan["psrr"]] + list(plan["mc"])
    out: dict = {"loop": {}, "cm": {}, "psrr": {}, "mc": {},
                 "timing": {n: (by[n].wall, by[n].cpu) for n in names}}
    for cn in plan["loop"]:
        c = states[cn].corner
        lo = loop_analyze(spec, by[f"avg_loop_{cn}"], states[cn].idle)
        lo["ugf_calc"] = ugf_closed_form(spec, core, c.supply, lo["v_tri_pp"])
        out["loop"][cn] = lo
        # the CMFB loop's margins; a deck whose state is not the one they describe (no DC
        # solution, the loop not closed) gives no figure and the reason (judged: fails)
        idle = states[cn].idle
        try:
            cm = analyze_avgcore(by[f"avg_cm_{cn}"], idle)
        except SimulationError as e:
            cm = {"ugf": math.nan, "pm": math.nan, "gm": math.nan, "error": reason(e)}
        out["cm"][cn] = {**cm, "vcm": idle["tcm"]}
    for cn in plan["psrr"]:
        r = by[f"avg_psrr_{cn}"]
        e = {f"psrr_{f}": r.meas[f"psrr_n_{f}_0"] for f in PSRR_SPOT}
        if plan["r_extra"]:
            e.update({f"psrr_planted_{f}": r.meas[f"psrr_d_{f}_0"] for f in PSRR_SPOT})
        e["r_in_extra"] = plan["r_extra"]
        out["psrr"][cn] = e
    if plan["mc"]:
        vals = {f: [] for f in PSRR_SPOT}
        for name, (first, n) in sorted(plan["mc"].items(), key=lambda x: x[1][0]):
            r = by[name]
            for i in range(n):
                for f in PSRR_SPOT:
                    key = f"psrr_n_{f}_{i}"
                    if key not in r.meas:
                        raise SimulationError(f"{name}: no {key}", r.log)
                    vals[f].append(r.meas[key])
        out["mc"] = {"corner": plan["mc_corner"], "seed": spec.mc_seed,
                     "samples": plan["mc_samples"],
                     **{f"psrr_{f}": v for f, v in vals.items()}}
    return out


def run(spec: Spec, states: dict, core: Core, corners_loop: list[Corner],
        corners_psrr: list[Corner], mc_samples: int, r_extra: float,
        mc_corner: Corner | None = None) -> dict:
    """Build, run (in parallel) and analyse the averaged-model decks."""
    d, plan = decks(spec, states, core, corners_loop, corners_psrr, mc_samples, r_extra,
                    mc_corner)
    t0 = time.monotonic()
    res = run_many(d, subdir=f"signoff/{spec.config}", expect=("done",), timeout=3600)
    from .system import print_timing
    print_timing("averaged", res, time.monotonic() - t0)
    return analyze(spec, states, core, plan, {r.name: r for r in res})


__all__ = ["filter_h", "filter_calc", "run", "decks", "analyze", "loop_deck", "psrr_deck",
           "psrr_mc_deck", "middlebrook", "cmath"]
