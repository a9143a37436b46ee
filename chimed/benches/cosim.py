"""Mixed-signal benches: the Verilator-built controller (d_cosim) with transistor-level cells.

The controller is rtl/chimed_ctrl_fast.v (RAMP_STEP_CYCLES=4, OC_QUAL=3, RETRY_CYCLES=20) built by
``make -C rtl`` into build/shared/rtl/cosim/ (RETRY_EN=1) and build/shared/rtl/cosim_noretry/
(RETRY_EN=0, the planted fault); the Makefile rebuilds only when the RTL changes.  Around it:
adc_bridge (thresholds 0.3/0.7 V_DD, 1 ns) and dac_bridge (0 … V_DD, 1 ns edges); d_cosim output
delay 10 ns (1 ns gave an "impossible delay" warning, rtl/README.md).

1. Over-current bench (``bench_cosim_oc.spice.j2``).  Both legs of the H-bridge (each: dead-time
   cell + pfet/nfet tapered drivers + power devices, cells.bridge.Leg) with the 8 Ω + 33 µH load,
   an ocsense cell (replica sense FET + comparator) on each leg's power nfet, flags ORed by a
   bench gate (the top-level OR) into the controller's ``oc``; ``bridge_en`` drives both dead-time
   cells' ``en`` (0 = safe state, both outputs low), the controller's ``dt`` their delay code.  The
   PWM source drives the legs in antiphase at the carrier (full V_DD across the load at all
   times) with leg a low around each clk rising edge.  At T_SHORT a conductance across the load
   is ramped in (0 → G_SHORT in T_SRAMP, so the trip level is crossed slowly enough to read the
   trip current), left in through two fault/retry cycles and removed at T_REMOVE; the controller
   must then restart and run (reach full gain, ``mute`` falling) with fault_count = 2.
2. Trim bench (``bench_cosim_trim.spice.j2``).  The bias cell + oscillator (transistor level)
   clock the controller (osc clk → adc_bridge → controller clk); the controller's ``trim`` pins
   (dac_bridge) drive the oscillator's trim inputs.  Codes are loaded through ``trim_in`` during
   a reset pulse per segment; after the release the pins are changed to the next code, which the
   controller must ignore (captured at the first clk edge).  F per code from the clk edges.

Short form: spec.ci_corners.  ``python -m chimed.benches.cosim <config>``.  CI form (the tests):
``run(..., oc_rs=CI_RAMP_STEP_CYCLES)``, the over-current bench on the RAMP_STEP_CYCLES=1 builds
(same circuit and sequence, 344 µs instead of 524 µs, about half the CPU)."""
from __future__ import annotations

import argparse
import math
import os
import time
from pathlib import Path

import numpy as np

from ..cells.bias import Bias
from ..cells.bridge import Leg
from ..cells.ocsense import OcSense, trip_window
from ..cells.oscillator import Oscillator, trim_factor
from ..ngspice import SimulationError, read_table, run_many
from .. import cores
from ..paths import REPORTS, ROOT, SHARED, SharedInputMissing, shared_readonly
from ..render import render
from ..results import Figure, figure_table, write_report
from ..spec import Corner, Spec
from . import corner_header
from .bridge_bench import DEFAULT_CODE, crossings, idn_vec

SUBDIR = "cosim"
RTL = ROOT / "rtl"

# controller build parameters (rtl/chimed_ctrl_fast.v); the bench's checks are derived from them
RAMP_STEP_CYCLES, OC_QUAL, RETRY_CYCLES = 4, 3, 20
# The CI form of the over-current bench runs on the RAMP_STEP_CYCLES=1 builds (rtl/Makefile:
# cosim_ramp1, cosim_noretry_ramp1): the same circuit and the same fault/retry sequence, every
# check the same (the soft-start checks scale with RAMP_STEP_CYCLES), 180 µs shorter: the final
# soft start takes 15 carrier periods instead of 60, and the switching bridge is what costs
# (≈ 0.7 s CPU per µs switching, ≈ 0.02 s per µs with the bridge off).
CI_RAMP_STEP_CYCLES = 1


# --- the Verilator builds -----------------------------------------------------------------------
def so_path(retry: bool = True, ramp_step_cycles: int = RAMP_STEP_CYCLES) -> Path:
    """Where a controller build lies: build/shared/rtl/<variant>/ (a shared input, made before
    test workers start: chimed.prepare)."""
    if ramp_step_cycles == 1:
        return SHARED / "rtl" / ("cosim_ramp1" if retry else "cosim_noretry_ramp1") / \
            "chimed_ctrl_fast.so"
    if ramp_step_cycles != RAMP_STEP_CYCLES:
        raise ValueError(f"no controller build with RAMP_STEP_CYCLES={ramp_step_cycles}")
    return SHARED / "rtl" / ("cosim" if retry else "cosim_noretry") / "chimed_ctrl_fast.so"


SO_VARIANTS = ((True, RAMP_STEP_CYCLES), (False, RAMP_STEP_CYCLES), (True, 1), (False, 1))


def ensure_so(retry: bool = True, ramp_step_cycles: int = RAMP_STEP_CYCLES) -> Path:
    """The controller's shared object, built through rtl/Makefile when missing or stale.  A test
    worker (CHIMED_SHARED_READONLY=1) only reads it: chimed.prepare made it before the workers
    started, and a missing one is an error, not a build racing another worker's."""
    so = so_path(retry, ramp_step_cycles)
    if shared_readonly():
        if not so.exists():
            raise SharedInputMissing(f"{so}: the controller build is missing; `make prepare` "
                                     "(python -m chimed.prepare) makes it before the tests")
        return so
    so.parent.mkdir(parents=True, exist_ok=True)
    try:
        r = cores.run(["make", "-C", str(RTL), f"B={so.parent.parent}", str(so)], RTL,
                      what=f"make -C rtl {so.name}", hang_after=3600,
                      log=so.parent / "make.log")
    except cores.ToolHung as e:
        raise SimulationError(str(e)) from e
    if r.returncode != 0 or not so.exists():
        raise SimulationError(f"make -C rtl {so} failed:\n{(r.stdout + r.stderr)[-3000:]}")
    return so


def _load(res, name: str = "data.txt") -> dict[str, np.ndarray]:
    return {k.lower(): np.asarray(v) for k, v in read_table(res.workdir / name).items()}


def _edges(t, y, level, rising=True):
    return crossings(t, y, level, rising)


def _at(t, y, tq):
    return float(np.interp(tq, t, y))


# =============================================================================================
# 1. over-current bench
# =============================================================================================
T_E = 1e-9
T_RST, T_EN = 6e-6, 10e-6
T_SHORT, T_SRAMP = 40e-6, 20e-6
G_SHORT = 2.0          # S: 0.5 Ω across the load when fully in
TRIM_CODE = 4          # irrelevant here (no oscillator), loaded through the pins


def oc_times(spec: Spec, rs: int = RAMP_STEP_CYCLES) -> dict[str, float]:
    """Bench schedule (from the controller's parameters and the carrier period)."""
    T = 1.0 / spec.carrier_hz
    t_clk0 = T / 2
    # first fault ~ T_SHORT + T_SRAMP/2 + (OC_QUAL+2) T; second = first + RETRY + (OC_QUAL+2) T;
    # the short is removed in the middle of the second off interval
    t_off1 = T_SHORT + T_SRAMP + (OC_QUAL + 2) * T
    t_off2 = t_off1 + (RETRY_CYCLES + OC_QUAL + 3) * T
    t_remove = t_off2 + RETRY_CYCLES * T / 2
    t_on3 = t_off2 + RETRY_CYCLES * T
    t_stop = t_on3 + (15 * rs + 5) * T
    return {"period": T, "t_clk0": t_clk0, "t_remove": t_remove, "t_stop": t_stop}


def oc_deck(spec: Spec, c: Corner, title: str, so: Path, rs: int = RAMP_STEP_CYCLES) -> str:
    leg = Leg(spec)
    oc = OcSense(spec)
    tm = oc_times(spec, rs)
    saves = ["v(clk)", "v(oca)", "v(ocb)", "v(oc)", "v(bridge_en)", "v(mute)", "v(fault)",
             "v(fc3)", "v(fc2)", "v(fc1)", "v(fc0)", "v(ramp3)", "v(ramp2)", "v(ramp1)",
             "v(ramp0)", "v(outa)", "v(outb)", "i(vsh)", idn_vec("a"), idn_vec("b")]
    return render("spice/bench_cosim_oc.spice.j2", title=title, corner=c.name,
                  header=corner_header(c), leg=leg.netlist(), ocsense=oc.netlist(),
                  vdd=c.supply, period=tm["period"], t_clk0=tm["t_clk0"], t_e=T_E,
                  t_rst=T_RST, t_en=T_EN, trim_code=TRIM_CODE, dt_code=DEFAULT_CODE,
                  r_load=spec.load_ohm, l_load=spec.load_henry, t_short=T_SHORT,
                  t_sramp=T_SRAMP, g_short=G_SHORT, t_remove=tm["t_remove"],
                  i_b=oc.params["i_b"], so=str(so), saves=saves, step="10n",
                  t_stop=tm["t_stop"], maxstep="50n")


# =============================================================================================
# 2. trim bench
# =============================================================================================
T_RAMP = 1e-6              # supply ramp (uic start, as the oscillator bench)
T_START = 8e-6             # oscillator start-up, discarded (first segment only)
T_RSTLOW = 1e-6            # reset pulse per segment
N_PER = 8                  # clk periods measured per code
CODES_PER_DECK = 4
C_TRI, C_CLK = 20e-15, 10e-15
T_PIN = 10e-9              # pin edge
# 20 ns (the oscillator bench's) gave a 1 ns numerical runt on clk at tt with reltol=1e-3 (gone
# with 5 ns or with reltol=1e-4, F within 0.05 % between the two): 5 ns here
TRIM_MAXSTEP = "5n"


def _t_max(osc: Oscillator, code: int) -> float:
    """Pessimistic period (delays and a slow corner only lengthen it, as in osc_bench)."""
    return 1.0 / (0.7 * osc.f_design(code))


def trim_schedule(osc: Oscillator, codes: list[int]) -> list[dict]:
    """Per segment: reset pulse [s, s + T_RSTLOW] with trim_in = code; pins changed to the decoy
    7 − code 1.5 slow periods after the release (after the capturing clk edge); measured window
    from 2.5 slow periods after the release over N_PER + 1 periods."""
    segs, s = [], 0.0
    for j, c in enumerate(codes):
        tm = max(_t_max(osc, c), _t_max(osc, 0))
        rel = s + T_RSTLOW + (T_START if j == 0 else 0.0)
        decoy_t = rel + 1.5 * tm
        w0 = rel + 2.5 * tm
        w1 = w0 + (N_PER + 1) * _t_max(osc, c)
        segs.append({"code": c, "decoy": 7 - c, "s": s, "rel": rel, "decoy_t": decoy_t,
                     "w0": w0, "w1": w1})
        s = w1 + 0.2e-6
    return segs


def _pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


def trim_deck(spec: Spec, c: Corner, codes: list[int], title: str, so: Path,
              osc: Oscillator | None = None, bias: Bias | None = None) -> tuple[str, list[dict]]:
    osc = osc or Oscillator(spec)
    bias = bias or Bias(spec)
    segs = trim_schedule(osc, codes)
    v = c.supply
    rst = [(0.0, 0.0)]
    pins = {b: [(0.0, v * ((segs[0]["code"] >> b) & 1))] for b in range(3)}
    for j, sg in enumerate(segs):
        if j > 0:
            rst += [(sg["s"], v), (sg["s"] + T_PIN, 0.0)]
            for b in range(3):  # this code's pins, 0.1 µs before the reset pulse
                pins[b] += [(sg["s"] - 0.1e-6, pins[b][-1][1]),
                            (sg["s"] - 0.1e-6 + T_PIN, v * ((sg["code"] >> b) & 1))]
        rst += [(sg["rel"], 0.0), (sg["rel"] + T_PIN, v)]
        for b in range(3):      # decoy after the capturing edge
            pins[b] += [(sg["decoy_t"], pins[b][-1][1]),
                        (sg["decoy_t"] + T_PIN, v * ((sg["decoy"] >> b) & 1))]
    t_stop = segs[-1]["w1"]
    deck = render("spice/bench_cosim_trim.spice.j2", title=title, corner=c.name,
                  header=corner_header(c), bias=bias.netlist(), osc=osc.netlist(), vdd=v,
                  codes=codes, t_ramp=T_RAMP, c_tri=C_TRI, c_clk=C_CLK, so=str(so),
                  pwl_rst=_pwl(rst), pwl_t2=_pwl(pins[2]), pwl_t1=_pwl(pins[1]),
                  pwl_t0=_pwl(pins[0]), step="2n", maxstep=TRIM_MAXSTEP, t_stop=t_stop)
    return deck, segs


def trim_analyze(d: dict[str, np.ndarray], segs: list[dict], vdd: float) -> list[dict]:
    """F per segment from the clk rising edges inside its window; the code the controller drove
    on the trim pins over the window (None if it changed or sat between the rails)."""
    t = d["time"]
    r = _edges(t, d["v(clk)"], vdd / 2, True)
    out = []
    for sg in segs:
        m = (t >= sg["w0"]) & (t <= sg["w1"])
        bits = []
        for b in (2, 1, 0):
            y = d[f"v(trim{b})"][m]
            if np.all(y > 0.9 * vdd):
                bits.append(1)
            elif np.all(y < 0.1 * vdd):
                bits.append(0)
            else:
                bits.append(None)
        driven = None if None in bits else bits[0] * 4 + bits[1] * 2 + bits[2]
        e = r[(r >= sg["w0"]) & (r <= sg["w1"])]
        f = (e.size - 1) / (e[-1] - e[0]) if e.size >= 3 else 0.0
        out.append({"code": sg["code"], "driven": driven, "f": float(f),
                    "n": int(max(e.size - 1, 0))})
    return out


# =============================================================================================
# analysis: over-current bench
# =============================================================================================
T_TOL = 0.1e-6   # digital timing tolerance (bridge and cosim delays are ~10–20 ns)


def _code(d, names, tq, vdd):
    return sum(int(_at(d["time"], d[n], tq) > vdd / 2) << k for k, n in enumerate(reversed(names)))


def oc_analyze(d: dict[str, np.ndarray], spec: Spec, vdd: float,
               rs: int = RAMP_STEP_CYCLES) -> dict:
    """Events and figures of one over-current run (NaN where an event did not happen);
    rs: the controller build's RAMP_STEP_CYCLES."""
    tm = oc_times(spec, rs)
    T = tm["period"]
    t = d["time"]
    h = vdd / 2
    nan = float("nan")
    fc = ["v(fc3)", "v(fc2)", "v(fc1)", "v(fc0)"]
    rp = ["v(ramp3)", "v(ramp2)", "v(ramp1)", "v(ramp0)"]
    on = _edges(t, d["v(bridge_en)"], h, True)
    off = _edges(t, d["v(bridge_en)"], h, False)
    clk = _edges(t, d["v(clk)"], h, True)
    pick = lambda a, k: float(a[k]) if a.size > k else nan
    ev = {"t_on1": pick(on, 0), "t_off1": pick(off, 0), "t_on2": pick(on, 1),
          "t_off2": pick(off, 1), "t_on3": pick(on, 2), "n_on": int(on.size),
          "n_off": int(off.size)}
    # first flag of either leg after the short starts, and the low-side current at that moment
    fa = _edges(t, d["v(oca)"], h, True)
    fb = _edges(t, d["v(ocb)"], h, True)
    fa, fb = fa[fa > T_SHORT], fb[fb > T_SHORT]
    ida, idb = d[idn_vec("a").lower()], d[idn_vec("b").lower()]
    cands = [(float(fa[0]), ida) if fa.size else None, (float(fb[0]), idb) if fb.size else None]
    cands = [c for c in cands if c]
    if cands:
        t_flag, idv = min(cands, key=lambda c: c[0])
        ev["t_flag1"] = t_flag
        ev["i_trip"] = _at(t, idv, t_flag)
        # current at the same leg 20 ns earlier (comparator delay allowance, information)
        ev["i_trip_m20n"] = _at(t, idv, t_flag - 20e-9)
    else:
        ev["t_flag1"] = ev["i_trip"] = ev["i_trip_m20n"] = nan
    # first clk edge at which the (ORed) flag the controller sees is high
    e1 = [e for e in clk if e > T_SHORT and _at(t, d["v(oc)"], e) > h]
    ev["t_edge1"] = float(e1[0]) if e1 else nan
    ev["t_off1_expected"] = ev["t_edge1"] + (OC_QUAL + 1) * T
    # safe state reached: the short's current stays below 10 % of the design trip current
    ish = np.abs(d["i(vsh)"])
    i_small = 0.1 * OcSense(spec).i_trip_design

    def pwr_off(t_en_fall, t_next):
        if not math.isfinite(t_en_fall):
            return nan
        t_end = t_next if math.isfinite(t_next) else t[-1]
        m = (t >= t_en_fall) & (t <= t_end) & (ish > i_small)
        return float(t[m][-1]) if m.any() else t_en_fall
    ev["t_pwr_off1"] = pwr_off(ev["t_off1"], ev["t_on2"])
    ev["t_pwr_off2"] = pwr_off(ev["t_off2"], ev["t_on3"])
    ev["i_short_peak"] = float(ish[(t > T_SHORT) & (t < tm["t_remove"])].max())
    ev["retry1"] = ev["t_on2"] - ev["t_off1"]
    ev["retry2"] = ev["t_on3"] - ev["t_off2"]
    # second trip: flag -> off as for the first (edge at which the flag is seen after t_on2)
    e2 = [e for e in clk if math.isfinite(ev["t_on2"]) and e > ev["t_on2"]
          and _at(t, d["v(oc)"], e) > h]
    ev["t_edge2"] = float(e2[0]) if e2 else nan
    ev["t_off2_expected"] = ev["t_edge2"] + (OC_QUAL + 1) * T
    # fault counter and fault flag along the way
    q = lambda tq: _code(d, fc, tq, vdd) if math.isfinite(tq) and tq < t[-1] else -1
    ev["fc_before"] = q(T_SHORT)
    ev["fc_after1"] = q(ev["t_off1"] + T / 2)
    ev["fc_after2"] = q(ev["t_off2"] + T / 2)
    ev["fc_end"] = q(t[-1] - 1e-9)
    ev["fault_in_off1"] = _at(t, d["v(fault)"], ev["t_off1"] + T / 2) > h \
        if math.isfinite(ev["t_off1"]) else False
    # soft start after each restart: ramp code k held over [t_on + k·RS·T, t_on + (k+1)·RS·T)
    RS = rs

    def ramp_ok(t_on, n_steps):
        if not math.isfinite(t_on):
            return False
        return all(_code(d, rp, t_on + (k + 0.5) * RS * T, vdd) == k
                   and _at(t, d["v(mute)"], t_on + (k + 0.5) * RS * T) > h
                   for k in range(n_steps))
    ev["ramp_ok_2"] = ramp_ok(ev["t_on2"], 1)            # restart 2 begins at ramp 0, muted
    ev["ramp_ok_3"] = ramp_ok(ev["t_on3"], 15)           # restart 3: the whole ramp
    un = _edges(t, d["v(mute)"], h, False)
    un = un[un > ev["t_on3"]] if math.isfinite(ev["t_on3"]) else np.array([])
    ev["t_unmute3"] = float(un[0]) if un.size else nan
    ev["ramp_time3"] = ev["t_unmute3"] - ev["t_on3"]
    ev["ramp_end"] = _code(d, rp, t[-1] - 1e-9, vdd)
    ev["bridge_end"] = _at(t, d["v(bridge_en)"], t[-1] - 1e-9) > h
    return ev


def oc_figures(ev: dict, spec: Spec, corner: str, tag: str = "",
               rs: int = RAMP_STEP_CYCLES) -> list[Figure]:
    T = 1.0 / spec.carrier_hz
    cfg = spec.config
    lo, hi = trip_window(spec)
    oc = OcSense(spec)
    rc = RETRY_CYCLES * T
    rr = 15 * rs * T
    n = lambda s: f"{tag}{s}"
    bad = lambda ok: 0.0 if ok else 1.0
    return [
        Figure(n("trip current (low-side nfet current at the first flag)"), cfg, corner,
               ev["i_trip"], "A", lo, "min", f"ocsense trip window (design {oc.i_trip_design:.3f} A)"),
        Figure(n("trip current ≤"), cfg, corner, ev["i_trip"], "A", hi, "max",
               "ocsense trip window top"),
        Figure(n("short start → first flag"), cfg, corner, ev["t_flag1"] - T_SHORT, "s",
               note=f"short ramped 0 → {G_SHORT:g} S over {T_SRAMP * 1e6:g} µs"),
        Figure(n("bridge_en fall − (first clk edge with oc) ≥"), cfg, corner,
               ev["t_off1"] - ev["t_edge1"], "s", (OC_QUAL + 1) * T, "min",
               f"OC_QUAL+2 = {OC_QUAL + 2} edges incl. the first (rtl/README.md)"),
        Figure(n("bridge_en fall − (first clk edge with oc) ≤"), cfg, corner,
               ev["t_off1"] - ev["t_edge1"], "s", (OC_QUAL + 1) * T + T_TOL, "max",
               "same, + 0.1 µs of bridge/cosim delays"),
        Figure(n("bridge_en fall → short current < 10 % of trip (safe state)"), cfg, corner,
               ev["t_pwr_off1"] - ev["t_off1"], "s", 0.1 * T, "max",
               "both outputs low within 10 % of a carrier period (dead-time cell + drivers)"),
        Figure(n("short start → bridge off (1st fault)"), cfg, corner,
               ev["t_pwr_off1"] - T_SHORT, "s", T_SRAMP + (OC_QUAL + 3) * T, "max",
               "ramp of the short + qualification + 1 cycle of sampling phase"),
        Figure(n("first flag → bridge off (1st fault)"), cfg, corner,
               ev["t_pwr_off1"] - ev["t_flag1"], "s"),
        Figure(n("retry interval 1 ≥"), cfg, corner, ev["retry1"], "s", rc - T_TOL, "min",
               f"RETRY_CYCLES = {RETRY_CYCLES} clk cycles"),
        Figure(n("retry interval 1 ≤"), cfg, corner, ev["retry1"], "s", rc + T_TOL, "max",
               f"RETRY_CYCLES = {RETRY_CYCLES} clk cycles"),
        Figure(n("2nd fault: bridge_en fall − (first clk edge with oc after restart) ≤"), cfg,
               corner, ev["t_off2"] - ev["t_edge2"], "s", (OC_QUAL + 1) * T + T_TOL, "max",
               "short still present: trips again"),
        Figure(n("bridge_en fall → safe state (2nd fault)"), cfg, corner,
               ev["t_pwr_off2"] - ev["t_off2"], "s", 0.1 * T, "max", "as the first"),
        Figure(n("retry interval 2 ≥"), cfg, corner, ev["retry2"], "s", rc - T_TOL, "min",
               "restart after the short is removed"),
        Figure(n("retry interval 2 ≤"), cfg, corner, ev["retry2"], "s", rc + T_TOL, "max",
               "restart after the short is removed"),
        Figure(n("fault_count before / after 1st / after 2nd / end: errors"), cfg, corner,
               float(sum(a != b for a, b in zip(
                   (ev["fc_before"], ev["fc_after1"], ev["fc_after2"], ev["fc_end"]),
                   (0, 1, 2, 2)))), "", 0.0, "max",
               f"expected 0/1/2/2, got {ev['fc_before']}/{ev['fc_after1']}/{ev['fc_after2']}/"
               f"{ev['fc_end']}"),
        Figure(n("soft-start after restarts (ramp codes 0…14, muted): errors"), cfg, corner,
               bad(ev["ramp_ok_2"]) + bad(ev["ramp_ok_3"]), "", 0.0, "max",
               "restart 2 begins at ramp 0; restart 3 steps 0…14, RAMP_STEP_CYCLES each"),
        Figure(n("restart 3 → full gain (mute falls) ≥"), cfg, corner, ev["ramp_time3"], "s",
               rr - T_TOL, "min", f"15 × {rs} clk cycles"),
        Figure(n("restart 3 → full gain (mute falls) ≤"), cfg, corner, ev["ramp_time3"], "s",
               rr + T_TOL, "max", f"15 × {rs} clk cycles"),
        Figure(n("bridge on and ramp = 15 at the end: errors"), cfg, corner,
               bad(ev["bridge_end"]) + bad(ev["ramp_end"] == 15), "", 0.0, "max",
               "runs after the short is removed"),
        Figure(n("short-circuit current peak"), cfg, corner, ev["i_short_peak"], "A",
               note=f"{G_SHORT:g} S across the load"),
    ]


# =============================================================================================
# analysis: trim bench
# =============================================================================================
def trim_figures(rows: list[dict], glitches: int, spec: Spec, corner: str) -> list[Figure]:
    cfg = spec.config
    f0, step = spec.carrier_hz, spec.trim_step
    f_lo, f_hi = spec.rows["carrier"].limit_si
    rows = sorted(rows, key=lambda r: r["code"])
    fs = np.array([r["f"] for r in rows])
    codes = [r["code"] for r in rows]
    n = len(codes)
    figs = [Figure(f"F code {r['code']} (trim pins driven by the controller)", cfg, corner,
                   r["f"], "Hz") for r in rows]
    wrong = sum(r["driven"] != r["code"] for r in rows)
    figs.append(Figure("trim pins ≠ loaded code (decoy after capture ignored): errors", cfg,
                       corner, float(wrong), "", 0.0, "max",
                       "trim = trim_in captured at the first clk edge after reset; later pin "
                       "changes ignored (rtl/README.md)"))
    figs.append(Figure("clk runt pulses (period < half the median)", cfg, corner,
                       float(glitches), "", 0.0, "max",
                       "the controller must see one clean edge per period"))
    f_mid = float(np.mean(fs[[n // 2 - 1, n // 2]]))
    steps = (fs[1:] - fs[:-1]) / f_mid
    figs += [Figure("trim step (F(c+1) − F(c))/F(mid) min", cfg, corner, float(steps.min()), "",
                    0.5 * step, "min", f"monotonic and about spec.trim_step = {step:g}"),
             Figure("trim step (F(c+1) − F(c))/F(mid) max", cfg, corner, float(steps.max()), "",
                    1.5 * step, "max", f"about spec.trim_step = {step:g}")]
    best = int(np.argmin(np.abs(fs / f0 - 1)))
    figs += [Figure("chosen code (closest to the carrier)", cfg, corner, float(codes[best]), ""),
             Figure("F at the chosen code ≥", cfg, corner, float(fs[best]), "Hz", f_lo, "min",
                    f"table.carrier: {spec.rows['carrier'].brief}"),
             Figure("F at the chosen code ≤", cfg, corner, float(fs[best]), "Hz", f_hi, "max",
                    f"table.carrier: {spec.rows['carrier'].brief}")]
    return figs


def count_runts(t, clk, vdd) -> int:
    r = _edges(t, clk, vdd / 2, True)
    if r.size < 3:
        return 0
    p = np.diff(r)
    return int(np.sum(p < 0.5 * np.median(p)))


# =============================================================================================
# the benches
# =============================================================================================
def build(spec: Spec, corners: list[Corner], neg_corners: list[Corner] | None = None,
          oc: bool = True, trim: bool = True, tag: str = "",
          oc_rs: int = RAMP_STEP_CYCLES) -> tuple[list, dict]:
    """(name, deck) pairs of every deck, and what the analysis needs per deck.  oc_rs: the
    RAMP_STEP_CYCLES of the over-current bench's controller builds (CI_RAMP_STEP_CYCLES: the
    CI form)."""
    decks, meta = [], {}
    if oc:
        so = ensure_so(True, oc_rs)
        for c in corners:
            name = f"{tag}oc_{c.name}"
            decks.append((name, oc_deck(spec, c, f"controller RETRY_EN=1, RAMP_STEP_CYCLES={oc_rs}",
                                        so, oc_rs)))
            meta[name] = {"kind": "oc", "corner": c, "retry": True, "rs": oc_rs}
        if neg_corners:
            so0 = ensure_so(False, oc_rs)
            for c in neg_corners:
                name = f"{tag}oc_noretry_{c.name}"
                decks.append((name, oc_deck(spec, c, "planted fault: controller RETRY_EN=0, "
                                            f"RAMP_STEP_CYCLES={oc_rs}", so0, oc_rs)))
                meta[name] = {"kind": "oc", "corner": c, "retry": False, "rs": oc_rs}
    if trim:
        so = ensure_so(True)
        osc, bias = Oscillator(spec), Bias(spec)
        codes = list(range(2 ** spec.trim_bits))
        for c in corners:
            for g in range(0, len(codes), CODES_PER_DECK):
                grp = codes[g:g + CODES_PER_DECK]
                name = f"{tag}trim_{c.name}_g{g // CODES_PER_DECK}"
                deck, segs = trim_deck(spec, c, grp, f"codes {grp}", so, osc, bias)
                decks.append((name, deck))
                meta[name] = {"kind": "trim", "corner": c, "segs": segs}
    return decks, meta


def run(spec: Spec, corners: list[Corner] | None = None, neg_corners: list[Corner] | None = None,
        oc: bool = True, trim: bool = True, tag: str = "", details: dict | None = None,
        oc_rs: int = RAMP_STEP_CYCLES) -> list[Figure]:
    """Figures of both benches (RETRY_EN=1 build) at `corners`; the planted-fault runs
    (RETRY_EN=0) at `neg_corners` go into details['neg'] (figures that must fail).  oc_rs=
    CI_RAMP_STEP_CYCLES: the CI form of the over-current bench (RAMP_STEP_CYCLES=1 builds)."""
    corners = corners or spec.ci_corners
    decks, meta = build(spec, corners, neg_corners, oc, trim, tag, oc_rs)
    t0, c0 = time.monotonic(), os.times()
    res = {r.name: r for r in run_many(decks, subdir=SUBDIR, expect=("done",))}
    wall, c1 = time.monotonic() - t0, os.times()
    cpu = (c1.children_user - c0.children_user) + (c1.children_system - c0.children_system)
    figs: list[Figure] = []
    neg: dict[str, list[Figure]] = {}
    events: dict[str, dict] = {}
    trim_rows: dict[str, list[dict]] = {}
    runts: dict[str, int] = {}
    for name, m in meta.items():
        c, r = m["corner"], res[name]
        if m["kind"] == "oc":
            ev = oc_analyze(_load(r), spec, c.supply, m["rs"])
            events[name] = ev
            if m["retry"]:
                figs += oc_figures(ev, spec, c.name, rs=m["rs"])
            else:
                neg[c.name] = oc_figures(ev, spec, c.name, tag="[RETRY_EN=0] ", rs=m["rs"])
        else:
            d = _load(r)
            trim_rows.setdefault(c.name, []).extend(trim_analyze(d, m["segs"], c.supply))
            runts[c.name] = runts.get(c.name, 0) + count_runts(d["time"], d["v(clk)"], c.supply)
    for c in corners:
        if c.name in trim_rows:
            figs += trim_figures(trim_rows[c.name], runts[c.name], spec, c.name)
    if details is not None:
        details.update({"wall": wall, "cpu": cpu, "neg": neg, "events": events,
                        "trim": trim_rows, "runts": runts, "res": res, "meta": meta,
                        "deck_wall": {n: r.wall for n, r in res.items()},
                        "deck_cpu": {n: r.cpu for n, r in res.items()}})
    return figs


# =============================================================================================
# report
# =============================================================================================
def _plots(spec: Spec, det: dict, out_dir: Path) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    oc_names = [n for n, m in det["meta"].items() if m["kind"] == "oc"]
    if oc_names:
        fig, ax = plt.subplots(len(oc_names), 1, figsize=(10, 2.3 * len(oc_names)),
                               sharex=True, squeeze=False)
        for a, n in zip(ax[:, 0], oc_names):
            m = det["meta"][n]
            d = _load(det["res"][n])
            t = d["time"] * 1e6
            v = m["corner"].supply
            fc = sum((d[f"v(fc{k})"] > v / 2).astype(int) << k for k in range(4))
            ramp = sum((d[f"v(ramp{k})"] > v / 2).astype(int) << k for k in range(4))
            a.plot(t, np.abs(d["i(vsh)"]), lw=0.6, label="|I short| (A)")
            a.plot(t, d["v(bridge_en)"] / v * 1.5 + 0.05, lw=1, label="bridge_en")
            a.plot(t, d["v(oc)"] / v * 0.5 + 1.7, lw=0.5, label="oc (ORed flags)")
            a.plot(t, fc * 0.25, lw=1.2, label="fault_count × 0.25")
            a.plot(t, ramp / 15.0 * 0.8, lw=0.8, label="ramp / 15 × 0.8")
            a.set_title(f"{n}  ({'RETRY_EN=1' if m['retry'] else 'RETRY_EN=0, planted fault'})",
                        fontsize=8)
            a.grid(alpha=0.3)
        ax[0, 0].legend(fontsize=6, ncol=5, loc="upper right")
        ax[-1, 0].set_xlabel("t (µs)")
        fig.tight_layout()
        p = out_dir / f"{spec.config}_oc_sequence.png"
        fig.savefig(p, dpi=100)
        plt.close(fig)
        paths.append(p)
    if det["trim"]:
        fig, ax = plt.subplots(figsize=(6, 3.5))
        for cn, rows in det["trim"].items():
            rows = sorted(rows, key=lambda r: r["code"])
            ax.plot([r["code"] for r in rows], [r["f"] / 1e3 for r in rows], "o-", ms=3, label=cn)
        lo, hi = spec.rows["carrier"].limit_si
        ax.axhspan(lo / 1e3, hi / 1e3, color="g", alpha=0.15)
        ax.set_xlabel("trim code (loaded through the controller)")
        ax.set_ylabel("F (kHz)")
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)
        fig.tight_layout()
        p = out_dir / f"{spec.config}_trim.png"
        fig.savefig(p, dpi=110)
        plt.close(fig)
        paths.append(p)
    return paths


def report(spec: Spec, corners: list[Corner] | None = None,
           neg_corners: list[Corner] | None = None) -> Path:
    corners = corners or spec.ci_corners
    neg_corners = neg_corners if neg_corners is not None else corners[:1]
    det: dict = {}
    t0 = time.monotonic()
    figs = run(spec, corners, neg_corners, details=det)
    wall = time.monotonic() - t0
    out_dir = REPORTS / "cosim"
    plots = _plots(spec, det, out_dir)
    T = 1.0 / spec.carrier_hz
    failed = [f for f in figs if f.passed is False]
    neg_failed = {cn: [f for f in fl if f.passed is False] for cn, fl in det["neg"].items()}
    caught = bool(neg_failed) and all(neg_failed.values())
    oc = OcSense(spec)
    ev_rows = ["| run | I_trip (A) | short→flag (µs) | flag→bridge off (µs) | short→bridge off (µs) "
               "| retry 1 (µs) | retry 2 (µs) | fault_count 0/1/2/end | restart→full gain (µs) |",
               "|---|---|---|---|---|---|---|---|---|"]
    us = lambda x: f"{x * 1e6:.3f}" if math.isfinite(x) else "—"
    for n, ev in det["events"].items():
        ev_rows.append(f"| {n} | {ev['i_trip']:.3f} | {us(ev['t_flag1'] - T_SHORT)} | "
                       f"{us(ev['t_pwr_off1'] - ev['t_flag1'])} | {us(ev['t_pwr_off1'] - T_SHORT)} | "
                       f"{us(ev['retry1'])} | {us(ev['retry2'])} | {ev['fc_before']}/"
                       f"{ev['fc_after1']}/{ev['fc_after2']}/{ev['fc_end']} | {us(ev['ramp_time3'])} |")
    codes = list(range(2 ** spec.trim_bits))
    tr_rows = ["| corner | " + " | ".join(f"c{k}" for k in codes) + " | chosen | runts |",
               "|" + "---|" * (len(codes) + 3)]
    for cn, rows in det["trim"].items():
        fr = {r["code"]: r["f"] for r in rows}
        best = min(codes, key=lambda k: abs(fr[k] / spec.carrier_hz - 1))
        tr_rows.append(f"| {cn} | " + " | ".join(f"{fr[k] / 1e3:.1f}" for k in codes)
                       + f" | {best} | {det['runts'][cn]} |")
    dw = "; ".join(f"{n} {w:.0f} s" for n, w in sorted(det["deck_wall"].items()))
    tm = oc_times(spec)
    md = [f"# Mixed-signal benches (controller in d_cosim + transistor-level cells) — {spec.config}",
          "",
          f"Controller: `rtl/chimed_ctrl_fast.v` built by `make -C rtl` (Verilator through ngspice's "
          f"vlnggen) with RAMP_STEP_CYCLES={RAMP_STEP_CYCLES}, OC_QUAL={OC_QUAL}, "
          f"RETRY_CYCLES={RETRY_CYCLES}; adc_bridge thresholds 0.3/0.7 V_DD with 1 ns delay, "
          "dac_bridge 0…V_DD with 1 ns edges, d_cosim delay 10 ns.  Short form at the CI corners "
          f"({', '.join(c.name for c in corners)}); `.option method=gear reltol=1e-3`; only the "
          "needed vectors saved.",
          "",
          "**Over-current bench.**  Both legs of the H-bridge at transistor level (dead-time cell + "
          "tapered pfet/nfet drivers + power devices each, `cells.bridge.Leg`), "
          f"{spec.load_ohm:g} Ω + {spec.load_henry * 1e6:g} µH between OUTA and OUTB, an `ocsense` "
          "cell (replica sense FET + comparator) on each power nfet with ideal I_B = "
          f"{oc.params['i_b'] * 1e6:g} µA, flags ORed by a bench d_or gate (the top-level OR) into "
          "the controller's `oc`; `bridge_en` → both dead-time cells' `en` (safe state: both outputs "
          "low), the controller's `dt` (code 1 loaded through `dt_in`) → their delay code.  Ideal "
          f"250 kHz clock (period {T * 1e6:g} µs).  PWM: legs in antiphase at the carrier (full V_DD "
          "across the load), leg a low ±T/4 around each clk rising edge.  At "
          f"{T_SHORT * 1e6:g} µs a conductance across the load is ramped 0 → {G_SHORT:g} S over "
          f"{T_SRAMP * 1e6:g} µs (the trip current is read as the low-side nfet current at the first "
          f"flag), left in through two faults and removed at {tm['t_remove'] * 1e6:g} µs (inside the "
          "second off interval).  Pass: trip inside the ocsense window, bridge_en falls OC_QUAL+2 "
          "clk edges after the first edge that sees the flag, safe state within 10 % of a period, "
          f"retry after exactly {RETRY_CYCLES} cycles (±0.1 µs) twice, second trip, fault_count "
          "0→1→2→2, each restart through the soft-start ramp, full gain 15×RAMP_STEP_CYCLES cycles "
          "after the third start, bridge still on at the end.  The same bench on the RETRY_EN=0 "
          "build (planted fault) must fail.",
          "",
          "**Trim bench.**  Bias cell + oscillator (transistor level, loads 20 fF on tri, 10 fF on "
          "clk) clock the controller; the controller's `trim[2:0]` (dac_bridge) drive the oscillator's "
          f"trim pins.  Each code is loaded through `trim_in` in its own reset pulse ({CODES_PER_DECK} "
          "codes per deck); 1.5 slow periods after the release the pins change to the decoy 7 − code, "
          f"which the controller must ignore.  F from {N_PER}+ clk periods per code.  Pass: trim pins "
          "equal the loaded code over every window, no clk runt, each step (F(c+1) − F(c))/F(mid) "
          f"within 0.5…1.5 × spec.trim_step ({spec.trim_step:g}), and the code closest to "
          f"{spec.carrier_hz / 1e3:g} kHz lands inside the carrier row.  Maximum time step 5 ns: with "
          "20 ns a 1 ns numerical runt appeared on clk (gone at 5 ns or reltol=1e-4, F equal within "
          "0.05 %).",
          "",
          f"**Result: {'PASS' if not failed else f'FAIL ({len(failed)} figures)'}**; planted fault "
          f"(RETRY_EN=0) {'caught' if caught else '**NOT caught**'} "
          f"({', '.join(f'{cn}: {len(v)} failing figures' for cn, v in neg_failed.items())}).",
          "",
          "### Over-current sequence", "", "\n".join(ev_rows), "",
          "### Frequency (kHz) per trim code, loaded through the controller", "",
          "\n".join(tr_rows), "",
          "### Figures", "", figure_table(figs), ""]
    for cn, fl in det["neg"].items():
        md += [f"### Planted fault RETRY_EN=0 ({cn}) — must fail", "", figure_table(fl), ""]
    md += ["### Limitations and observations", "",
           "* The PWM is an ideal source with fixed duty; the controller's `ramp`/`mute` are checked "
           "as outputs but do not scale the modulation (the modulator is not in this bench).",
           "* The ocsense flag is only valid while its power nfet is on, and the controller samples "
           "`oc` on the clk rising edge (triangle top).  This bench places the low phase of leg a "
           "there.  In BD modulation both outputs are equal at the triangle's extremes, so a short "
           "*across the load* carries no current at the sampling instant and would not be seen by "
           "the present oc path (a short of an output to V_DD would); a per-cycle latch of the ORed "
           "flag (set by `oc`, cleared after the sampling edge) at the top level closes this "
           "(analysis, not simulated here).",
           "* I_B of the ocsense cells is ideal (the bias cell's spread adds to the trip spread); "
           "the OR of the two flags is a bench gate.",
           "",
           f"Timing: all decks in parallel (chimed.ngspice.run_many, one thread each): wall "
           f"{det['wall']:.0f} s, ngspice CPU {det['cpu']:.0f} s (bench total wall {wall:.0f} s); "
           f"per deck wall: {dw}.  Wall times include other users' load on the machine."]
    for p in plots:
        md.append(f"\n![{p.stem}]({p.name})")
    path = out_dir / f"{spec.config}.md"
    extra = {"timing": {"wall": det["wall"], "cpu": det["cpu"], "deck_wall": det["deck_wall"],
                        "deck_cpu": det["deck_cpu"]},
             "planted_fault_caught": caught,
             "planted_fault_figures": {cn: [f.as_dict() for f in fl]
                                       for cn, fl in det["neg"].items()},
             "oc_events": det["events"],
             "trim": det["trim"]}
    write_report(path, "\n".join(md), figs, [c.name for c in corners], extra)
    return path


def main(argv=None) -> int:
    from .. import spec as spec_mod
    ap = argparse.ArgumentParser()
    ap.add_argument("config", nargs="*", default=["earpiece"])
    a = ap.parse_args(argv)
    for c in a.config:
        print(f"wrote {report(spec_mod.load(c))}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
