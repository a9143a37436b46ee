"""Start-up pop with the co-simulated controller (the one system bench with d_cosim).

The core at transistor level with rtl/chimed_ctrl_fast.v (Verilator build through ngspice's
vlnggen, chimed.benches.cosim.ensure_so) in a d_cosim instance: clk from the core's oscillator,
oc from the core's over-current flag, en = the EN pin; the controller drives bridge_en, mute,
ramp, trim and dt.  The trim code is loaded by the controller from its trim_in pins at reset (the
corner's best code from the trim search); dt from dt_in (default code).

Sequence: all supplies ramp 0 → VDD over T_VDD (CMI follows at VDD/2), rst_n released at T_RST,
EN raised at T_EN; the controller enables the bridge 3 clk edges later and un-mutes through its
soft-start ramp (the fast build: 15 codes × 4 cycles = 60 carrier periods, 240 µs, in the short
and full forms; 15 × 1 in the CI form; the production build takes 15.4 ms, a gentler ramp — the
fast ones are the harsher tests).  No input
(INP = INN = CMI).  The run ends T_TAIL after mute falls.

Figures: the voltage across the speaker's resistance (R_L × load current) over the whole run,
resampled to 2 MHz, zero-padded to 2^16 points (32.8 ms: 20 Hz resolvable), then
* peak of the A-weighted (IEC 61672), 20 Hz–20 kHz band-limited waveform (pop_peak row),
* click energy ∫ v_A² / R_L dt of the same waveform (pop_energy row),
* the unweighted 20 kHz band-limited peak (information),
* the controller's timing (bridge_en, mute) and, after un-mute, the carrier frequency and the
  oscillator's supply current with the trim the controller applied (carrier / osc_current at
  this corner, a cross-check of the idle bench's).
"""
from __future__ import annotations

import math
import time

import numpy as np

from ..ngspice import run_many
from ..signoff import fft
from ..spec import Spec
from .system import (VSUPPLIES, CornerState, avg, clk_edges, load, print_timing, subdir,
                     tran_deck, DT_CODE, TMAX_POP)

T_VDD = 10e-6
T_RST = 15e-6
T_EN = 25e-6
RAMP_STEPS = 15              # chimed_ctrl_fast: ramp codes 1..15, RAMP_STEP_CYCLES each
# RAMP_STEP_CYCLES per form: 4 (60 carrier periods, 240 µs) in the short and full forms; the CI
# form runs a build with 1 (15 periods, 60 µs), a harsher un-mute (the same 15 gain steps in a
# quarter of the time put more of the offset steps' energy into the audio band) on a record
# 2.5 times shorter.  The production controller takes 15.4 ms.
RAMP_STEP_BY_FORM = {"ci": 1}
T_TAIL = 30e-6
# A pop is an asymmetry: the matched bridge of the schematic pops by nothing (measured: ~5 nV),
# so the bench plants the 3σ mismatch the cell limits allow, as bench elements: a DC
# differential input equal to 3 × the integrator's offset-σ limit (referred to the input pins:
# × (1 + k)/k, k = R_fb/R_in) and 3 × the ratio-σ limit as extra input resistance on INP.
# With them the step of every enable/un-mute code reaches the speaker as it would on a
# 3σ part.
MISMATCH_SIGMAS = 3.0
FS_RESAMPLE = 2e6
N_PAD = 2 ** 16


def planted_mismatch(spec: Spec, core) -> dict:
    from ..cells.integrator import offset_sigma_limit, psrr_sigma_limit
    k = core.integ.ratio
    vos = MISMATCH_SIGMAS * offset_sigma_limit(spec)
    return {"vos_in": vos, "vos_pins": vos * (1 + k) / k,
            "r_in_extra": MISMATCH_SIGMAS * psrr_sigma_limit(spec) * core.integ.params["r_in"],
            "sigmas": MISMATCH_SIGMAS}


def pop_deck(spec: Spec, core, st: CornerState, so, ramp_step_cycles: int = 4) -> tuple[str, float]:
    c = st.corner
    mm = planted_mismatch(spec, core)
    t_stop = T_EN + (3 + RAMP_STEPS * ramp_step_cycles + 2) * st.tc + T_TAIL
    vr = [0, 0, T_VDD, "{VDD}"]
    cr = [0, 0, T_VDD, "{VDD/2}"]
    cos = {"so": str(so), "rst_pwl": [0, 0, T_RST, 0, T_RST + 10e-9, "{VDD}"],
           "en_pwl": [0, 0, T_EN, 0, T_EN + 10e-9, "{VDD}"]}
    saves = ["v(outa)", "v(outb)", "v(clk)", "i(vil)", "v(ben)", "v(mute)", "v(ramp3)",
             "v(ramp0)", "v(trim2)", "v(trim1)", "v(trim0)"] + [f"i({s})" for s in VSUPPLIES]
    deck = tran_deck(spec, core, st, "start-up pop (co-simulated controller), 3-sigma mismatch",
                     t_stop, sig=f"{mm['vos_pins']:.6g}",
                     sig_desc=f"planted DC offset {mm['vos_pins'] * 1e3:.4g} mV (3σ of the "
                              f"integrator's offset limit, referred to the pins)",
                     r_in_extra=mm["r_in_extra"], saves=saves, cosim=cos, vdd_ramp=vr,
                     cmi_ramp=cr, tmax=TMAX_POP, klu=True)   # KLU: system.py, solver note
    return deck, t_stop


def pop_analyze(spec: Spec, st: CornerState, res) -> dict:
    d = load(res)
    t = d["time"]
    vdd = st.corner.supply
    ben = d["v(ben)"]
    mute = d["v(mute)"]
    t_ben = t[np.argmax(ben > vdd / 2)] if np.any(ben > vdd / 2) else float("nan")
    after = (t > T_EN) & (mute < vdd / 2)
    t_unmute = float(t[np.argmax(after)]) if np.any(after) else float("nan")
    vr = spec.load_ohm * d["i(vil)"]
    dt = 1 / FS_RESAMPLE
    n = int((t[-1] - t[0]) / dt)
    x = fft.resample_uniform(t, vr, t[0], t[0] + n * dt, n)
    xp = np.zeros(max(N_PAD, n))
    xp[:n] = x
    va = fft.a_weighted(xp, dt)
    vb = fft.band_limited(xp, dt)
    e = float(np.sum(va[:n] ** 2) * dt / spec.load_ohm)
    e_all = float(np.sum(va ** 2) * dt / spec.load_ohm)
    out = {"pop_peak": float(np.max(np.abs(va))), "pop_energy": e_all,
           "pop_energy_in_record": e, "peak_20k": float(np.max(np.abs(vb))),
           "t_bridge_en": float(t_ben), "t_unmute": t_unmute, "cpu": res.cpu, "wall": res.wall,
           "t": [float(v) for v in t[::max(1, len(t) // 4000)]],
           "vr": [float(v) for v in vr[::max(1, len(t) // 4000)]],
           "va_t": [float(i * dt) for i in range(0, n, max(1, n // 4000))],
           "va": [float(v) for v in va[:n:max(1, n // 4000)]]}
    # trim applied by the controller: code on the trim pins after reset, F and VDDO current
    # over the last whole periods
    code = sum((1 << k) * int(d[f"v(trim{k})"][-1] > vdd / 2) for k in range(3))
    out["trim_applied"] = code
    r = clk_edges(t, d["v(clk)"], vdd)
    r = r[r >= T_RST + 10e-6]
    if r.size >= 4:
        out["fc"] = (r.size - 1) / (r[-1] - r[0])
        out["i_osc"] = -avg(t, d["i(vvddo)"], r[0], r[-1])
    else:
        out["fc"], out["i_osc"] = 0.0, float("nan")
    out["unmuted"] = bool(np.isfinite(t_unmute))
    return out


def decks(spec: Spec, core, states: dict, corners, form: str = "short") -> list[tuple[str, str]]:
    from .cosim import RAMP_STEP_CYCLES, ensure_so
    rs = RAMP_STEP_BY_FORM.get(form, RAMP_STEP_CYCLES)
    so = ensure_so(True, rs)
    return [(f"pop_{c.name}", pop_deck(spec, core, states[c.name], so, rs)[0]) for c in corners]


def analyze(spec: Spec, states: dict, corners, by: dict, core=None) -> dict:
    out = {c.name: pop_analyze(spec, states[c.name], by[f"pop_{c.name}"]) for c in corners}
    if core is not None:
        for v in out.values():
            v["mismatch"] = planted_mismatch(spec, core)
    return out


def run(spec: Spec, core, states: dict, corners) -> dict:
    d = decks(spec, core, states, corners)
    t0 = time.monotonic()
    res = run_many(d, subdir=subdir(spec), expect=("npts",), timeout=6 * 3600)
    print_timing("pop (cosim)", res, time.monotonic() - t0)
    return analyze(spec, states, corners, {r.name: r for r in res}, core)


__all__ = ["run", "decks", "analyze", "pop_deck", "pop_analyze", "DT_CODE", "math"]
