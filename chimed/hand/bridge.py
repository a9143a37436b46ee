"""H-bridge sizing for the filterless BTL three-level (BD) output stage.

Loss model (Colli-Menchi 2015, §3.1.2, eq. 3.1–3.5), stated once here and
used by analyze(), the trade curve and the tests:

* conduction  P_CL  = I_rms² · (R_n + R_p),  R_x = ron_w,x / W_x  (eq. 3.3).  In BD the load
  current flows through the pfet of one leg and the nfet of the other in the active states and
  through two nfets or two pfets in the zero states, so on average it sees R_n + R_p
  (= 2·R_on when both are equal).  I_rms = sqrt(P_o / R_L): the speaker's inductance carries the
  audio current; for a purely resistive load the ratio P_CL / P_o = (R_n + R_p)/R_L is the same.
* gate charge P_G = 2 legs · f · V_DD · (qg_n·W_n + qg_p·W_p) · (V_DD/1.8 V) · k_drv, where
  qg_w is the kit's 0→1.8 V gate charge (Miller included), scaled linearly to V_DD, and k_drv
  = 1 + C_chain/C_L is the tapered driver's own switched capacitance (taper.py).
* junction    P_J  = 2 legs · f · V_DD² · (cj_n·W_n + cj_p·W_p)   (eq. 3.4, V_CP = V_DD).
* quiescent   P_Q  = V_DD · (idle budget of every other block, spec.budget_current).
* body diode  (eq. 3.5) is left out: with a few ns of dead time at 250 kHz it is
  V_SD·f·I_pk·t_dt ≈ 0.7 V·250 kHz·0.2 A·5 ns ≈ 0.2 mW; it is stated, not optimised.

With W_p = k·W_n the switch loss is A/W_n + B·W_n, A = I²(ron_n + ron_p/k),
B = 2 f V_DD (b_n + k b_p), b_x = qg_x (V_DD/1.8) k_drv + cj_x V_DD.  Its minimum is at
W_n* = sqrt(A/B) and the ratio that minimises the product A·B is k* = sqrt(ron_p b_n / (ron_n b_p))
(the geometric mean of the equal-R_on ratio and the equal-capacitance ratio).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..paths import REPORTS
from ..results import Figure
from ..spec import Corner, Spec
from . import Section

NFET, PFET = "nfet_01v8", "pfet_01v8"
QG_VREF = 1.8  # the kit's qg_w is the charge for a 0 -> 1.8 V gate swing
# Finger width of the bridge switches: the pfet model's off-state leakage per µm at L = 0.18 µm is
# lowest near 5 µm fingers (ngspice op at ff and fs, 1.98 V, 125 °C: 0.71 / 0.84 nA/µm at 5 µm,
# 1.61 / 1.34 at 3.5 µm, 1.11 / 1.10 at 4 µm — the model's width bins), which is also the width
# the kit characterises; the m1 stripes' current density is met by a wider source/drain stripe
# (chimed/cells/bridge_layout.py, SD).
FINGER_UM = 5.0
P_EFF_W = 50e-3  # efficiency is specified at 50 mW
THD_LIMIT = 0.10


# --- kit access ---------------------------------------------------------------------------
@dataclass
class PerUm:
    """Per-µm-of-width device data of one corner (SI units per µm)."""
    ron_n: float
    ron_p: float
    qg_n: float
    qg_p: float
    cj_n: float
    cj_p: float
    cgg_n: float
    cgg_p: float


def per_um(kit, corner: Corner, l_um: float) -> PerUm:
    p, t, v = corner.process, corner.temperature, corner.supply
    return PerUm(
        ron_n=kit.ron_w(NFET, l_um, p, t, v), ron_p=kit.ron_w(PFET, l_um, p, t, v),
        qg_n=kit.qg_w(NFET, l_um, p, t), qg_p=kit.qg_w(PFET, l_um, p, t),
        cj_n=kit.cj_w(NFET, p, t), cj_p=kit.cj_w(PFET, p, t),
        cgg_n=kit.cgg_w(NFET, l_um, p, t), cgg_p=kit.cgg_w(PFET, l_um, p, t))


def worst_corner(spec: Spec) -> Corner:
    """Worst corner for efficiency and output power: slow devices, low supply, hot."""
    proc = "ss" if "ss" in spec.process else spec.process[0]
    return Corner(proc, spec.supply_min, max(spec.temperatures))


def nominal_corner(spec: Spec) -> Corner:
    return Corner("tt", spec.supply_nom, 27.0)


# --- the loss model -------------------------------------------------------------------------
def charge_per_cycle(d: PerUm, wn: float, wp: float, vdd: float, k_drv: float) -> float:
    """Charge drawn from V_DD per carrier cycle by BOTH legs (gates incl. driver, junctions)."""
    qg = (d.qg_n * wn + d.qg_p * wp) * (vdd / QG_VREF) * k_drv
    qj = (d.cj_n * wn + d.cj_p * wp) * vdd
    return 2.0 * (qg + qj)


def losses(d: PerUm, wn: float, wp: float, vdd: float, f: float, p_out: float, r_load: float,
           k_drv: float, i_rest: float) -> dict:
    i2 = p_out / r_load
    p_cl = i2 * (d.ron_n / wn + d.ron_p / wp)
    p_g = 2 * f * vdd * (d.qg_n * wn + d.qg_p * wp) * (vdd / QG_VREF) * k_drv
    p_j = 2 * f * vdd ** 2 * (d.cj_n * wn + d.cj_p * wp)
    p_q = vdd * i_rest
    tot = p_cl + p_g + p_j + p_q
    eta = p_out / (p_out + tot) if p_out > 0 else 0.0
    return {"p_cl": p_cl, "p_gate": p_g, "p_junc": p_j, "p_q": p_q, "p_loss": tot, "eta": eta}


def ab_coeffs(d: PerUm, k: float, vdd: float, f: float, p_out: float, r_load: float,
              k_drv: float) -> tuple[float, float]:
    """Switch loss = A/W_n + B·W_n for W_p = k·W_n."""
    a = p_out / r_load * (d.ron_n + d.ron_p / k)
    bn = d.qg_n * (vdd / QG_VREF) * k_drv + d.cj_n * vdd
    bp = d.qg_p * (vdd / QG_VREF) * k_drv + d.cj_p * vdd
    b = 2 * f * vdd * (bn + k * bp)
    return a, b


def optimum_ratio(d: PerUm, vdd: float, k_drv: float) -> float:
    bn = d.qg_n * (vdd / QG_VREF) * k_drv + d.cj_n * vdd
    bp = d.qg_p * (vdd / QG_VREF) * k_drv + d.cj_p * vdd
    return math.sqrt(d.ron_p * bn / (d.ron_n * bp))


def optimum_wn(d: PerUm, k: float, vdd: float, f: float, p_out: float, r_load: float,
               k_drv: float) -> float:
    a, b = ab_coeffs(d, k, vdd, f, p_out, r_load, k_drv)
    return math.sqrt(a / b)


# --- clipping and 10 % THD+N ------------------------------------------------------------------
def clipped_sine_thd(amp: float, n: int = 4096) -> tuple[float, float]:
    """(THD, total power relative to a unit-amplitude sine) of sin clipped at ±1."""
    th = 2 * np.pi * np.arange(n) / n
    x = np.clip(amp * np.sin(th), -1.0, 1.0)
    spec = np.fft.rfft(x) / (n / 2)
    fund = abs(spec[1])
    total_rms2 = float(np.mean(x ** 2))
    harm_rms2 = max(total_rms2 - fund ** 2 / 2, 0.0)
    return math.sqrt(harm_rms2) / (fund / math.sqrt(2)), total_rms2 / 0.5


def thd_power_factor(thd: float = THD_LIMIT) -> dict:
    """Drive level where a hard-clipped sine reaches `thd`, and its power / P_clip."""
    from scipy.optimize import brentq
    a = brentq(lambda x: clipped_sine_thd(x)[0] - thd, 1.0 + 1e-9, 5.0, xtol=1e-9)
    t, ptot = clipped_sine_thd(a)
    th = 2 * np.pi * np.arange(4096) / 4096
    x = np.clip(a * np.sin(th), -1, 1)
    fund = abs(np.fft.rfft(x)[1]) / 2048
    return {"amplitude": a, "factor_total": ptot, "factor_fund": fund ** 2, "thd": t}


def p_clip(vdd: float, r_load: float, r_sum: float) -> float:
    """Largest unclipped sine power of the BTL bridge: peak V_DD·R_L/(R_L + R_n + R_p)."""
    return (vdd * r_load / (r_load + r_sum)) ** 2 / (2 * r_load)


# --- sizing -----------------------------------------------------------------------------
@dataclass
class Sizing:
    wn: float
    wp: float
    k: float
    k_drv: float
    feasible: bool
    window: tuple[float, float]
    limits: dict
    idle_corner: str = ""   # the corner of the full set where drivers + bridge idle most
    idle: dict | None = None  # idle_parts() there (A)


def _k_drv(kit, spec, d_nom: PerUm, wn: float, wp: float) -> float:
    from . import taper
    c_l = (d_nom.qg_n * wn + d_nom.qg_p * wp) / QG_VREF
    return taper.design(kit, spec, c_l)["overhead"]


def context(spec: Spec, kit, l_um: float | None = None) -> dict:
    """Kit data and limits of one sizing at the bridge length l_um (default: the spec's
    design.bridge_l_um); the driver chains are drawn at the bridge's length (chimed/cells/
    driver.py), so their leakage is taken there too."""
    l_um = float(spec.design.get("bridge_l_um", 0.15)) if l_um is None else float(l_um)
    wc, nc = worst_corner(spec), nominal_corner(spec)
    i_rest = sum(v for k, v in spec.budget_current.items() if k != "drivers_bridge")
    p_target = spec.row("output_power").limit_si
    eta_target = spec.row("efficiency").limit_si
    return {"l_um": l_um, "wc": wc, "nc": nc, "dw": per_um(kit, wc, l_um),
            "dn": per_um(kit, nc, l_um), "i_rest": i_rest, "p_target": p_target,
            "eta_target": eta_target, "i_budget": spec.budget_current.get("drivers_bridge", 0.0),
            "f": spec.carrier_hz, "rl": spec.load_ohm, "thd": thd_power_factor(),
            "cds": [corner_data(kit, c, l_um, l_um) for c in spec.all_corners]}


def evaluate(ctx: dict, wn: float, wp: float, k_drv: float) -> dict:
    """All figures of one bridge size: η at 50 mW, R_n + R_p and P10 at the worst power corner,
    the charge-only idle at nominal (i_idle) and the idle with leakage at the corner of the full
    set where it is highest (i_idle_worst, idle_corner)."""
    dw, dn, wc, nc = ctx["dw"], ctx["dn"], ctx["wc"], ctx["nc"]
    f, rl = ctx["f"], ctx["rl"]
    lw = losses(dw, wn, wp, wc.supply, f, P_EFF_W, rl, k_drv, ctx["i_rest"])
    r_sum = dw.ron_n / wn + dw.ron_p / wp
    pc = p_clip(wc.supply, rl, r_sum)
    i_idle = charge_per_cycle(dn, wn, wp, nc.supply, k_drv) * f
    wic, parts = worst_idle(ctx["cds"], wn, wp, k_drv, f)
    return {"eta50": lw["eta"], "losses50": lw, "r_sum_worst": r_sum, "p_clip": pc,
            "p10": ctx["thd"]["factor_total"] * pc, "i_idle": i_idle,
            "i_idle_worst": parts["total"], "idle_corner": wic.name, "idle_parts": parts}


def _largest_within(fn, limit: float, lo: float = 1.0, hi: float = 1e6) -> float:
    """Largest W (µm) with fn(W) ≤ limit for fn increasing in W (bisection in log W); 0 when
    even lo exceeds it, hi when nothing up to hi does."""
    if fn(lo) > limit:
        return 0.0
    if fn(hi) <= limit:
        return hi
    a, b = math.log(lo), math.log(hi)
    for _ in range(60):
        m = 0.5 * (a + b)
        a, b = (m, b) if fn(math.exp(m)) <= limit else (a, m)
    return math.exp(a)


def size(spec: Spec, kit, ctx: dict | None = None, l_um: float | None = None
         ) -> tuple[Sizing, dict]:
    """Choose k = W_p/W_n (minimum loss) and W_n against the three limits, each at its own worst
    corner: P10 and η at 50 mW at the worst power corner (worst_corner), the drivers + bridge
    idle budget (gate and junction charge, off-state leakage of the bridge and of its driver
    chains) at the corner of the spec's full set where that idle is highest.

    Inside the window the size with the largest smallest relative margin.  Without a window
    the idle budget and η hold and P10 takes the miss: the largest bridge inside the budget
    (the idle row holds in every configuration; a missed output power stays on the unmet list),
    or, when even η cannot be met inside it, the largest smallest margin."""
    ctx = ctx or context(spec, kit, l_um)
    dw, wc = ctx["dw"], ctx["wc"]
    f, rl, budget = ctx["f"], ctx["rl"], ctx["i_budget"]
    k_drv = 1.2  # first guess; replaced by taper.design() on the chosen size
    for _ in range(6):
        k = optimum_ratio(dw, wc.supply, k_drv)
        w_opt = optimum_wn(dw, k, wc.supply, f, P_EFF_W, rl, k_drv)
        # window: P10 at the worst corner (lower bound on W), idle current at its worst corner
        # (upper bound), efficiency at 50 mW (a band around w_opt)
        kt = ctx["thd"]["factor_total"]
        # p10 = kt * (V R/(R + r))^2/(2R)  >= P  ->  r <= V R / sqrt(2 R P / kt) - R
        r_max = wc.supply * rl / math.sqrt(2 * rl * ctx["p_target"] / kt) - rl
        w_lo_p = (dw.ron_n + dw.ron_p / k) / r_max if r_max > 0 else math.inf
        w_hi_i = _largest_within(
            lambda w, k=k, k_drv=k_drv: worst_idle(ctx["cds"], w, k * w, k_drv, f)[1]["total"],
            budget)
        a, b = ab_coeffs(dw, k, wc.supply, f, P_EFF_W, rl, k_drv)
        eta_budget = P_EFF_W * (1 / ctx["eta_target"] - 1) - wc.supply * ctx["i_rest"]
        disc = eta_budget ** 2 - 4 * a * b
        if eta_budget > 0 and disc >= 0:
            w_lo_e = (eta_budget - math.sqrt(disc)) / (2 * b)
            w_hi_e = (eta_budget + math.sqrt(disc)) / (2 * b)
        else:
            w_lo_e, w_hi_e = math.inf, -math.inf
        lo, hi = max(w_lo_p, w_lo_e), min(w_hi_e, w_hi_i)
        feasible = lo <= hi

        def margins(w, k=k, k_drv=k_drv):
            e = evaluate(ctx, w, k * w, k_drv)
            return (e["eta50"] / ctx["eta_target"] - 1, e["p10"] / ctx["p_target"] - 1,
                    (budget - e["i_idle_worst"]) / max(budget, 1e-12))
        if feasible:
            grid = np.geomspace(lo, hi, 400)
            wn = float(grid[int(np.argmax([min(margins(w)) for w in grid]))])
            rnd = round
        elif w_lo_e <= min(w_hi_e, w_hi_i):
            wn, rnd = min(w_hi_e, w_hi_i), math.floor  # idle and η held, P10 as large as they allow
        else:
            grid = np.geomspace(50, 60000, 800)
            wn = float(grid[int(np.argmax([min(margins(w)) for w in grid]))])
            rnd = round
        # whole fingers (rounded down when the size sits on the budget's edge)
        wn = max(1, rnd(wn / FINGER_UM)) * FINGER_UM
        wp = max(1, rnd(k * wn / FINGER_UM)) * FINGER_UM
        new = _k_drv(kit, spec, ctx["dn"], wn, wp)
        if abs(new - k_drv) < 1e-4:
            k_drv = new
            break
        k_drv = new
    e = evaluate(ctx, wn, wp, k_drv)
    lim = {"w_opt_um": w_opt, "w_min_p10_um": w_lo_p, "w_max_idle_um": w_hi_i,
           "w_eta_band_um": (w_lo_e, w_hi_e), "r_sum_max_p10": r_max,
           "min_relative_margin": min(margins(wn))}
    return Sizing(wn, wp, k, k_drv, feasible, (lo, hi), lim, e["idle_corner"],
                  e["idle_parts"]), ctx


def tradeoff(ctx: dict, k: float, k_drv: float, n: int = 40) -> list[dict]:
    """Idle current vs P10 (worst corner) vs efficiency at 50 mW, W_p = k·W_n."""
    out = []
    for wn in np.geomspace(200, 20000, n):
        e = evaluate(ctx, wn, k * wn, k_drv)
        out.append({"wn_um": float(wn), "wp_um": float(k * wn), "i_idle_uA": e["i_idle"] * 1e6,
                    "i_idle_worst_uA": e["i_idle_worst"] * 1e6,
                    "p10_mW": e["p10"] * 1e3, "eta50_pct": e["eta50"] * 100,
                    "r_sum_worst_ohm": e["r_sum_worst"]})
    return out


def point_for_p10(ctx: dict, k: float, k_drv: float, p10: float) -> dict | None:
    """The trade-curve point (W_n solved) where P10 at the worst corner equals p10."""
    from scipy.optimize import brentq
    g = lambda lw: evaluate(ctx, math.exp(lw), k * math.exp(lw), k_drv)["p10"] - p10
    lo, hi = math.log(1.0), math.log(1e7)
    if g(hi) < 0:
        return None
    wn = math.exp(brentq(g, lo, hi, xtol=1e-9))
    e = evaluate(ctx, wn, k * wn, k_drv)
    return {"wn_um": wn, "wp_um": k * wn, "i_idle_uA": e["i_idle"] * 1e6,
            "i_idle_worst_uA": e["i_idle_worst"] * 1e6, "idle_corner": e["idle_corner"],
            "p10_mW": e["p10"] * 1e3, "eta50_pct": e["eta50"] * 100,
            "r_sum_worst_ohm": e["r_sum_worst"]}


# --- idle current with leakage, at every corner ---------------------------------------------
# Lengths the kit measures leakage at; the trade is made among them (leak_w interpolates log I
# in between, but a drawn length between grid points gains nothing the table does not show).
TRADE_L = (0.15, 0.18, 0.25)


def driver_widths(w_load: float) -> list[tuple[float, float]]:
    """(nfet, pfet) width of each stage of the gate-driver chain that drives a power gate of
    width w_load, as the driver cell draws it (chimed/cells/driver.py: STAGES stages from a
    minimum first stage, pfet beta times the nfet)."""
    from ..cells import driver as drv
    from .taper import BETA
    u = drv.taper_for(w_load, drv.STAGES, BETA)
    return [(wn, BETA * wn) for wn in drv.stage_widths(w_load, drv.STAGES, u, BETA)]


@dataclass
class CornerData:
    """Per-µm data of one corner at the bridge length and at the drivers' length."""
    corner: Corner
    d: PerUm
    leak_n: float       # A/µm, off, |V_DS| = the corner's supply
    leak_p: float
    drv_leak_n: float   # the same at the drivers' length
    drv_leak_p: float


def corner_data(kit, corner: Corner, l_um: float, l_drv: float) -> CornerData:
    p, t, v = corner.process, corner.temperature, corner.supply
    return CornerData(corner, per_um(kit, corner, l_um),
                      kit.leak_w(NFET, l_um, p, t, v), kit.leak_w(PFET, l_um, p, t, v),
                      kit.leak_w(NFET, l_drv, p, t, v), kit.leak_w(PFET, l_drv, p, t, v))


def idle_parts(cd: CornerData, wn: float, wp: float, k_drv: float, f: float) -> dict:
    """Idle current of bridge + driver chains at one corner (A), by cause.

    Charge: both legs switch in phase at 50 % duty, gate (with the chain's overhead k_drv) and
    junction charge once per carrier cycle.  Leakage: at every instant one device of each leg
    is off with the supply across it, the nfet half of the time and the pfet the other half:
    2 legs × ½(leak_n·W_n + leak_p·W_p).  The driver chains leak the same way, stage by stage
    (every inverter has one device off), two chains per leg."""
    v = cd.corner.supply
    charge = charge_per_cycle(cd.d, wn, wp, v, k_drv) * f
    leak_bridge = cd.leak_n * wn + cd.leak_p * wp
    leak_drv = 0.0
    for w_load in (wn, wp):
        for a, b in driver_widths(w_load):
            leak_drv += cd.drv_leak_n * a + cd.drv_leak_p * b
    return {"charge": charge, "leak_bridge": leak_bridge, "leak_drivers": leak_drv,
            "total": charge + leak_bridge + leak_drv}


def worst_idle(cds: list[CornerData], wn: float, wp: float, k_drv: float, f: float
               ) -> tuple[Corner, dict]:
    parts = [(cd.corner, idle_parts(cd, wn, wp, k_drv, f)) for cd in cds]
    return max(parts, key=lambda cp: cp[1]["total"])


def option(spec: Spec, kit, l_um: float) -> dict:
    """The sizing of size() at bridge length l_um, as one row of the length trade."""
    sz, ctx = size(spec, kit, l_um=l_um)
    e = evaluate(ctx, sz.wn, sz.wp, sz.k_drv)
    w_max = sz.limits["w_max_idle_um"]
    out = {"l_um": l_um, "l_drv_um": l_um, "k": sz.k, "k_drv": sz.k_drv, "wn": sz.wn,
           "wp": sz.wp, "feasible": sz.feasible,
           "window_um": list(sz.window) if sz.feasible else None,
           "min_margin": float(sz.limits["min_relative_margin"]), "eta50": e["eta50"],
           "p10": e["p10"], "r_sum_worst": e["r_sum_worst"], "idle_corner": sz.idle_corner,
           "idle": sz.idle, "budget": ctx["i_budget"], "w_max_idle_um": w_max,
           "drivers_last": {kind: list(driver_widths(w)[-1]) for kind, w in
                            (("nfet gate", sz.wn), ("pfet gate", sz.wp))}}
    if 0 < w_max < 1e6:
        em = evaluate(ctx, w_max, sz.k * w_max, sz.k_drv)
        out["at_w_max"] = {"wn": w_max, "wp": sz.k * w_max, "p10": em["p10"],
                           "eta50": em["eta50"]}
    return out


def leakage_trade(spec: Spec, kit) -> dict:
    """The sizing at each length of TRADE_L; the choice is the length with the largest smallest
    margin (feasible first).  The drawn bridge is the sizing at the spec's design.bridge_l_um."""
    l_spec = float(spec.design.get("bridge_l_um", 0.15))
    options = [option(spec, kit, l) for l in TRADE_L]
    choice = max(options, key=lambda o: (o["feasible"], o["min_margin"]))
    drawn = next((o for o in options if abs(o["l_um"] - l_spec) < 1e-9), None)
    drawn = drawn or option(spec, kit, l_spec)
    return {"options": options, "choice": choice, "drawn": drawn,
            "spec_length_is_choice": abs(choice["l_um"] - l_spec) < 1e-9}


def leakage_md(spec: Spec, tr: dict) -> str:
    ch, dr = tr["choice"], tr["drawn"]
    ua = lambda x: f"{x * 1e6:.1f}"  # noqa: E731
    rows = ["| L [µm] | k = W_p/W_n | W_n [µm] | W_p [µm] | worst idle corner | charge [µA] | "
            "bridge leakage [µA] | driver leakage [µA] | idle, drivers + bridge [µA] | "
            "η at 50 mW [%] | P10 [mW] | smallest margin | window of W_n [µm] |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for o in tr["options"]:
        i = o["idle"]
        win = ("—" if o["window_um"] is None else
               f"{o['window_um'][0]:.0f}…{o['window_um'][1]:.0f}")
        rows.append(f"| {o['l_um']:g} | {o['k']:.2f} | {o['wn']:.0f} | {o['wp']:.0f} | "
                    f"{o['idle_corner']} | {ua(i['charge'])} | {ua(i['leak_bridge'])} | "
                    f"{ua(i['leak_drivers'])} | {ua(i['total'])} | {o['eta50'] * 100:.1f} | "
                    f"{o['p10'] * 1e3:.1f} | {o['min_margin'] * 100:+.1f} % | {win} |")
    same = tr["spec_length_is_choice"]
    lines = ["**The channel length.** Leakage makes the length a design choice: at L = 0.15 µm "
             "the kit's pfet leaks over a hundred nA per µm at ff, 1.98 V, 125 °C (kit report, "
             "off-state leakage), which a bridge of millimetres of width turns into "
             "milliamperes. The sizing above, repeated at each length the kit measures leakage "
             "at (the driver chains at the bridge's length, each limit at its own worst corner):",
             "", *rows, "",
             f"The length with the largest smallest margin (a length that meets all three "
             f"first) is **L = {ch['l_um']:g} µm**; the spec draws L = {dr['l_um']:g} µm"
             + (" (design.bridge_l_um), the same." if same else
                f" (design.bridge_l_um), **not the hand analysis's choice**.")]
    if not dr["feasible"] and "at_w_max" in dr:
        a = dr["at_w_max"]
        lines += ["", f"At L = {dr['l_um']:g} µm no size meets all three limits: the idle "
                  f"budget ({ua(dr['budget'])} µA at the worst idle corner) allows at most "
                  f"W_n ≈ {a['wn']:.0f} µm, where P10 = {a['p10'] * 1e3:.1f} mW against the "
                  f"{spec.row('output_power').limit:g} mW limit. The idle row holds in every "
                  "configuration, so the drawn bridge is the largest inside the budget (rounded "
                  "down to whole fingers) and the output-power row takes the miss (unmet.yaml)."]
    return "\n".join(lines)


# --- plots -----------------------------------------------------------------------------
def _plots(spec, ctx, sz: Sizing, curve: list[dict], outdir: Path) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    outdir.mkdir(parents=True, exist_ok=True)
    dw, wc = ctx["dw"], ctx["wc"]
    paths = []
    ws = np.geomspace(200, 20000, 200)
    comp = [losses(dw, w, sz.k * w, wc.supply, ctx["f"], P_EFF_W, ctx["rl"], sz.k_drv,
                   ctx["i_rest"]) for w in ws]
    fig, ax = plt.subplots(figsize=(7.5, 5), dpi=80)
    for key, lab in (("p_cl", "conduction I²(Rn+Rp)"), ("p_gate", "gate charge (incl. driver)"),
                     ("p_junc", "junction charge"), ("p_q", "rest of chip (idle budget)"),
                     ("p_loss", "total")):
        ax.loglog(ws, [c[key] * 1e3 for c in comp], label=lab, lw=2 if key == "p_loss" else 1)
    ax.axvline(sz.wn, color="k", ls="--", lw=0.8, label=f"chosen W_n = {sz.wn:.0f} µm")
    ax.set_xlabel(f"W_n [µm] (W_p = {sz.k:.2f}·W_n)")
    ax.set_ylabel("loss [mW]")
    ax.set_title(f"{spec.config}: bridge loss at 50 mW, {wc}")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    p = outdir / "bridge_loss_vs_w.png"
    fig.tight_layout(); fig.savefig(p); plt.close(fig); paths.append(p)

    fig, ax = plt.subplots(figsize=(7.5, 5), dpi=80)
    po = np.geomspace(1e-4, 0.3, 200)
    for corner, d in ((wc, dw), (ctx["nc"], ctx["dn"])):
        pmax = ctx["thd"]["factor_total"] * p_clip(corner.supply, ctx["rl"],
                                                   d.ron_n / sz.wn + d.ron_p / sz.wp)
        pp = po[po <= pmax]
        eta = [losses(d, sz.wn, sz.wp, corner.supply, ctx["f"], x, ctx["rl"], sz.k_drv,
                      ctx["i_rest"])["eta"] * 100 for x in pp]
        ax.semilogx(pp * 1e3, eta, label=str(corner))
    ax.axhline(ctx["eta_target"] * 100, color="r", ls=":", label="limit at 50 mW")
    ax.axvline(50, color="r", ls=":")
    ax.set_xlabel("output power [mW]"); ax.set_ylabel("efficiency [%]")
    ax.set_ylim(0, 100); ax.grid(True, which="both", alpha=0.3); ax.legend(fontsize=8)
    ax.set_title(f"{spec.config}: efficiency (whole chip idle included), up to P(10 % THD+N)")
    p = outdir / "bridge_efficiency.png"
    fig.tight_layout(); fig.savefig(p); plt.close(fig); paths.append(p)

    fig, ax = plt.subplots(figsize=(7.5, 5), dpi=80)
    sc = ax.scatter([c["p10_mW"] for c in curve], [c["i_idle_worst_uA"] for c in curve],
                    c=[c["eta50_pct"] for c in curve], cmap="viridis", s=18)
    fig.colorbar(sc, label="efficiency at 50 mW, worst corner [%]")
    ax.set_xlabel("P_out at 10 % THD+N, worst corner [mW]")
    ax.set_ylabel("bridge + driver idle current, worst corner [µA]")
    ax.plot([sz_p10(ctx, sz)], [ctx_idle(ctx, sz)], "rx", ms=10, label="chosen")
    ax.grid(True, alpha=0.3); ax.legend(fontsize=8)
    ax.set_title(f"{spec.config}: idle current vs output power (W_n 200 µm…20 mm)")
    p = outdir / "bridge_tradeoff.png"
    fig.tight_layout(); fig.savefig(p); plt.close(fig); paths.append(p)
    return paths


def sz_p10(ctx, sz):
    return evaluate(ctx, sz.wn, sz.wp, sz.k_drv)["p10"] * 1e3


def ctx_idle(ctx, sz):
    return evaluate(ctx, sz.wn, sz.wp, sz.k_drv)["i_idle_worst"] * 1e6


# --- the section -----------------------------------------------------------------------
def analyze(spec: Spec, kit, outdir: Path | None = None) -> Section:
    outdir = Path(outdir) if outdir else REPORTS / "hand" / spec.config
    sz, ctx = size(spec, kit)
    ev = evaluate(ctx, sz.wn, sz.wp, sz.k_drv)
    wc, nc, cfg = ctx["wc"], ctx["nc"], spec.config
    corners = list(dict.fromkeys([*spec.ci_corners, wc, nc]))
    ron = {}
    for c in corners:
        d = per_um(kit, c, ctx["l_um"])
        ron[c.name] = {"ron_n": d.ron_n / sz.wn, "ron_p": d.ron_p / sz.wp}
    # idle current of drivers + bridge at every CI corner: charge and leakage
    idle = {}
    for c in corners:
        cd = corner_data(kit, c, ctx["l_um"], ctx["l_um"])
        idle[c.name] = idle_parts(cd, sz.wn, sz.wp, sz.k_drv, ctx["f"])["total"]
    c_gate_leg = (ctx["dn"].qg_n * sz.wn + ctx["dn"].qg_p * sz.wp) / QG_VREF
    curve = tradeoff(ctx, sz.k, sz.k_drv)
    thd = ctx["thd"]
    lw = ev["losses50"]
    nf_n = round(sz.wn / FINGER_UM)
    nf_p = round(sz.wp / FINGER_UM)
    ip, budget = sz.idle, ctx["i_budget"]
    tr = leakage_trade(spec, kit)
    ch = tr["choice"]
    figs = [
        Figure("bridge W_n", cfg, "—", sz.wn, "um", note=f"{nf_n} fingers × {FINGER_UM:g} µm"),
        Figure("bridge W_p", cfg, "—", sz.wp, "um", note=f"{nf_p} fingers × {FINGER_UM:g} µm"),
        Figure("bridge R_n + R_p", cfg, wc.name, ev["r_sum_worst"], "ohm"),
        Figure("efficiency at 50 mW (hand)", cfg, wc.name, ev["eta50"] * 100, "%",
               ctx["eta_target"] * 100, "min", "whole-chip idle budget included"),
        Figure("P_out at 10 % THD+N (hand)", cfg, wc.name, ev["p10"] * 1e3, "mW",
               ctx["p_target"] * 1e3, "min",
               f"{thd['factor_total']:.3f} × P_clip, P_clip = {ev['p_clip'] * 1e3:.1f} mW"),
        Figure("bridge+driver idle current", cfg, nc.name, ev["i_idle"] * 1e6, "uA",
               budget * 1e6, "max", "gate and junction charge only; budget_current.drivers_bridge"),
        Figure("bridge+driver idle current with leakage, worst corner", cfg, sz.idle_corner,
               ip["total"] * 1e6, "uA", budget * 1e6, "max",
               "charge + off-state leakage of bridge and driver chains (kit leak_w), the corner "
               "of the full set where it is highest"),
        Figure("bridge length: the spec's against the hand analysis's choice", cfg, "—",
               ctx["l_um"], "um", ch["l_um"], "equal",
               "design.bridge_l_um against the length with the largest smallest margin"),
    ]
    p10_at = {t: point_for_p10(ctx, sz.k, sz.k_drv, t * 1e-3) for t in (100, 150, 175, 200)}
    p10_at = {t: c for t, c in p10_at.items() if c is not None}
    p10_inf = ctx["thd"]["factor_total"] * p_clip(wc.supply, ctx["rl"], 0.0)
    trade_lines = "; ".join(f"P10 ≥ {t} mW needs W_n ≈ {c['wn_um']:.0f} µm, "
                            f"I_idle ≈ {c['i_idle_worst_uA']:.1f} µA at {c['idle_corner']}, "
                            f"η50 ≈ {c['eta50_pct']:.1f} %"
                            for t, c in p10_at.items())
    trade_lines += (f"; the ceiling (R_on → 0) is {p10_inf * 1e3:.0f} mW at "
                    f"{wc.supply:g} V")
    lim = sz.limits
    if sz.feasible:
        feas = ("All three limits can be met together: the window of W_n is "
                f"{sz.window[0]:.0f}…{sz.window[1]:.0f} µm (P10, idle and η bounds); the chosen "
                "size maximises the smallest relative margin of the three "
                f"({lim['min_relative_margin'] * 100:.1f} %) rather than sitting on the idle "
                "budget's edge.")
    else:
        feas = ("**The three limits cannot be met together** with this loss model: "
                f"P10 ≥ {ctx['p_target'] * 1e3:.0f} mW needs W_n ≥ {lim['w_min_p10_um']:.0f} µm, "
                f"the idle budget allows W_n ≤ {lim['w_max_idle_um']:.0f} µm, and η ≥ "
                f"{ctx['eta_target'] * 100:.0f} % needs W_n in {lim['w_eta_band_um'][0]:.0f}…"
                f"{lim['w_eta_band_um'][1]:.0f} µm. The idle row holds in every configuration: "
                "the chosen size is the largest inside the idle budget and the η band, and the "
                "output power takes the miss.")
    text = f"""
Filterless BTL bridge with BD (three-level) modulation into {spec.load_ohm:g} Ω at
{spec.carrier_hz / 1e3:g} kHz, switches at L = {ctx['l_um']:g} µm (design.bridge_l_um; the
length is chosen below). Losses follow Colli-Menchi
2015, §3.1.2, eq. 3.1–3.5: conduction I_rms²·(R_n + R_p) (in BD the load current sees one
pfet and one nfet, or two of a kind in the zero states), gate charge Q_g·V_DD·f per leg from the
kit's qg_w (0→1.8 V, Miller included, scaled ∝ V_DD) times the tapered driver's overhead
k_drv = {sz.k_drv:.3f} (taper.py), junction charge C_j·V_DD²·f per leg, and the idle current of
every other block ({ctx['i_rest'] * 1e6:.1f} µA from the budget) as P_Q. Body-diode loss (eq. 3.5) is
≈ 0.2 mW at 5 ns dead time and is not optimised. R_on is taken at the worst corner for
efficiency and output power, {wc}. The idle current of drivers and bridge is taken at the
corner of the spec's full set where it is highest: gate and junction charge (both legs switch
in phase at 50 % duty, no load current), the bridge's off-state leakage (at every instant one
switch of each leg is off with the supply across it, the nfet half the time and the pfet the
other half) and that of its driver chains, drawn at the bridge's length (one device of every
inverter off), from the kit's leak_w.

With W_p = k·W_n the switch loss is A/W_n + B·W_n; the ratio minimising it is
k = √(ron_p·b_n / (ron_n·b_p)) = {sz.k:.2f} (b = charge per µm), between equal R_on
({ctx['dw'].ron_p / ctx['dw'].ron_n:.2f}) and equal capacitance; the loss optimum at 50 mW is
W_n* = √(A/B) = {lim['w_opt_um']:.0f} µm, far above what the idle budget allows. {feas}
Chosen: W_n = {sz.wn:.0f} µm ({nf_n} × {FINGER_UM:g} µm fingers), W_p = {sz.wp:.0f} µm
({nf_p} × {FINGER_UM:g} µm); at {wc} R_n + R_p = {ev['r_sum_worst']:.3f} Ω, losses at 50 mW:
conduction {lw['p_cl'] * 1e3:.2f} mW, gate {lw['p_gate'] * 1e3:.3f} mW, junction
{lw['p_junc'] * 1e3:.3f} mW, rest of chip {lw['p_q'] * 1e3:.3f} mW → η = {ev['eta50'] * 100:.1f} %.
Idle current of bridge + drivers: {ev['i_idle'] * 1e6:.1f} µA of charge at {nc}; at
{sz.idle_corner}, its worst corner, **{ip['total'] * 1e6:.1f} µA** ({ip['charge'] * 1e6:.1f} µA
charge, {ip['leak_bridge'] * 1e6:.1f} µA bridge leakage, {ip['leak_drivers'] * 1e6:.1f} µA driver
leakage) against the {budget * 1e6:g} µA budget of drivers and bridge.

Maximum output power: the bridge clips at a peak of V_DD·R_L/(R_L + R_n + R_p), P_clip =
{ev['p_clip'] * 1e3:.1f} mW at {wc}. A hard-clipped sine reaches 10 % THD at a drive of
{thd['amplitude']:.3f}× the clip level (numeric FFT in `thd_power_factor`), where its total power is
{thd['factor_total']:.3f}× P_clip (fundamental alone {thd['factor_fund']:.3f}×) — the usual 1.25
rule; so P(10 % THD+N) ≈ {ev['p10'] * 1e3:.1f} mW. Dead-time and minimum-pulse effects of the
modulator near full scale are not in this estimate.

Trade curve for choosing `loud`'s targets (worst corner for P10 and η, idle with leakage at its
worst corner, same k and length): {trade_lines}. The full curve is in `derived['tradeoff']`.

{leakage_md(spec, tr)}
"""
    derived = {
        "w_nfet_um": sz.wn, "w_pfet_um": sz.wp, "l_um": ctx["l_um"], "ratio_p_n": sz.k,
        "finger_w_um": FINGER_UM, "nf_nfet": nf_n, "nf_pfet": nf_p,
        "ron": ron, "ron_n_worst": ron[wc.name]["ron_n"], "ron_p_worst": ron[wc.name]["ron_p"],
        "c_gate_total": c_gate_leg, "k_drv": sz.k_drv, "i_bridge_idle": ev["i_idle"],
        "i_bridge_idle_worst": ip["total"], "idle_corner": sz.idle_corner, "idle_parts": ip,
        "i_bridge_idle_corners": idle, "eta_50mW": ev["eta50"], "p_clip_w": ev["p_clip"],
        "p10_w": ev["p10"], "thd_factor": thd["factor_total"], "feasible": sz.feasible,
        "window_um": list(sz.window), "limits": {k: (list(v) if isinstance(v, tuple) else v)
                                                 for k, v in sz.limits.items()},
        "worst_corner": wc.name, "tradeoff": curve, "leakage_trade": tr,
    }
    plots = _plots(spec, ctx, sz, curve, outdir)
    return Section("bridge", "Output bridge sizing", text, figs, plots, derived)
