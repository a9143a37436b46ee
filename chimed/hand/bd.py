"""Three-level (BD) modulation at idle: what leg mismatch costs with the speaker as the load.

With matched legs both bridge outputs switch in phase at zero input and V_diff = 0
(Colli-Menchi 000:1400-1416): the load sees none of the common-mode square wave.  A delay
mismatch dt between the legs leaves, at each of the two carrier edges per period, a differential
pulse of width dt and height VDD (opposite signs on the two edges); an output offset V_os is a
pair of same-sign pulses per period whose mean is V_os.

The load is the speaker, R_L in series with its voice-coil inductance L (spec.load_henry).  Each
pulse builds a current step dI = VDD dt / L that decays with tau = L / R_tot (R_tot = R_L + 2 R_on:
the load current always flows through two switches).  Between pulses the current circulates
through both high-side or both low-side switches and the supply sees none of it; during a pulse the
supply carries the load current, first backwards (the bridge returns the inductor's energy to the
supply through the switches or their body diodes) and then forwards.  Over a period the inductor's
energy is unchanged, so the supply pays exactly what R_L and the switches dissipate,
P = I_rms^2 R_tot, and the supply current is P / VDD.  For a delay this is quadratic in dt; for an
offset it is V_os^2 / R (plus a small ripple term), not the V_os VDD / R of a bare resistor.

Closed form (exact periodic solution of the R-L current under the pulse pair) is checked against
a numpy time-domain model (two comparators against one triangle on a 1 ps grid, then the R-L
current integrated over many periods to steady state, supply current from the switch states) and
against the ngspice loop model of ota.py with the inductor in the load (closed loop: a delay is
stretched by 1 + s_int/s_tri, a comparator offset divided by the OTA's DC gain).
The pure-resistor results are kept: they are why the spec carries the inductance.
"""
from __future__ import annotations

import math
import time

import numpy as np

from ..ngspice import SimulationError, run_many
from ..paths import REPORTS
from ..render import render
from ..results import Figure
from . import Section
from . import ota

IDLE_PULSE_BUDGET = 1e-6      # A: supply current allowed per mismatch mechanism (criterion)
VOS_COMP_ASSUMED = 10e-3      # V: comparator offset assumed (3 sigma) until the comparator cell's MC
R_ON = ota.R_ON               # ohm per switch (the efficiency row allows 2 R_on ~ 12 % of R_L)
DELAYS_PLOT = (5e-9, 20e-9)
NGRID = 2 ** 22               # samples per carrier period in the numpy PWM model (~1 ps at 250 kHz)
H_MAX = 2e-9                  # numpy R-L integrator: longest sub-step
PERIODS = 40                  # numpy R-L integrator: carrier periods to steady state
TSTEP_CL = 0.2e-9             # ngspice idle runs: 0.5 ns puts the 5 ns power ~4 % low, 0.1 ns 2 %


# ------------------------------------------------------------------------------------------
# closed form, bare resistor (ideal bridge, R_on = 0): kept as the reason for the inductance
# ------------------------------------------------------------------------------------------
def delay_closed_form(vdd: float, r_load: float, fc: float, dt: float) -> dict:
    """Resistive load: two pulses of +-VDD, width dt, per carrier period; each draws VDD/R."""
    duty = 2 * dt * fc                      # fraction of time |V_diff| = VDD
    return dict(mean=0.0, vrms=vdd * math.sqrt(duty), p_load=vdd ** 2 * duty / r_load,
                i_supply=vdd / r_load * duty)


def delay_lines(vdd: float, fc: float, dt: float, n: np.ndarray) -> np.ndarray:
    """Peak amplitude of the carrier harmonics n*fc of the delay pulse train (+ at 0, - at T/2):
    4 VDD dt fc |sinc(n fc dt)| for odd n, 0 for even n (the voltage; the same with an R-L load)."""
    n = np.asarray(n)
    a = 4 * vdd * dt * fc * np.abs(np.sinc(n * fc * dt))
    return np.where(n % 2 == 1, a, 0.0)


def offset_closed_form(vdd: float, r_load: float, fc: float, v_tri_pp: float, vos: float) -> dict:
    """Resistive load, open-loop comparator offset vos on one leg: its edges move by
    tau = vos / s_tri at both carrier edges, in the same direction of V_diff: duty vos/V_tri,pp."""
    tau = abs(vos) / (2 * v_tri_pp * fc)
    duty = 2 * tau * fc
    return dict(tau=tau, mean=vdd * duty * np.sign(vos), vrms=vdd * math.sqrt(duty),
                p_load=vdd ** 2 * duty / r_load, i_supply=vdd / r_load * duty)


def offset_lines(vdd: float, fc: float, v_tri_pp: float, vos: float, n: np.ndarray) -> np.ndarray:
    """Peak amplitude at n*fc (n >= 1) of the offset pulse train: two pulses of width tau whose
    centres are T/2 + tau apart: 2 VDD tau fc |sinc(n fc tau)| * 2|cos(pi n (1/2 + fc tau))|."""
    tau = abs(vos) / (2 * v_tri_pp * fc)
    n = np.asarray(n)
    return (2 * vdd * tau * fc * np.abs(np.sinc(n * fc * tau))
            * 2 * np.abs(np.cos(np.pi * n * (0.5 + fc * tau))))


# ------------------------------------------------------------------------------------------
# closed form, speaker load R_L + L (R_tot = R_L + 2 R_on)
# ------------------------------------------------------------------------------------------
def rl_pulse_pair(vdd: float, r_tot: float, l_h: float, fc: float, w: float,
                  sign: int) -> dict:
    """Exact periodic R-L current under two pulses per carrier period: +VDD for w at t = 0 and
    sign*VDD for w at t = T/2, zero (both legs at the same rail) otherwise.

    With p = exp(-w/tau), q = exp(-(T/2 - w)/tau), I_inf = VDD/R_tot, the current i0 at the
    start of the first pulse satisfies i0 = sign * q * (I_inf + (i0 - I_inf) p), so
    i0 = sign I_inf (1-p) q / (1 - sign p q).  The supply delivers VDD * integral(i) during each
    pulse = VDD (I_inf w + (i0 - I_inf) tau (1-p)) (the part with i < 0 is returned), and that is
    what R_tot dissipates."""
    tau = l_h / r_tot
    half = 0.5 / fc
    p = math.exp(-w / tau)
    q = math.exp(-(half - w) / tau)
    i_inf = vdd / r_tot
    i0 = sign * i_inf * (1 - p) * q / (1 - sign * p * q)
    i1 = i_inf + (i0 - i_inf) * p            # just after the first pulse
    e_pulse = vdd * (i_inf * w + (i0 - i_inf) * tau * (1 - p))
    pw = 2 * fc * e_pulse
    return dict(tau=tau, i0=i0, i1=i1, p=pw, i_rms=math.sqrt(pw / r_tot), i_supply=pw / vdd,
                i_mean=(0.0 if sign < 0 else 2 * fc * vdd * w / r_tot))


def delay_closed_form_rl(vdd: float, r_load: float, r_on: float, l_h: float, fc: float,
                         dt: float) -> dict:
    """Speaker load, leg delay dt: dI = VDD dt/L per edge, alternating sign; supply power = the
    dissipation.  Small dt: P = fc VDD^2 dt^2 tanh(R_tot/(4 fc L)) / L."""
    r_tot = r_load + 2 * r_on
    x = r_tot / (2 * fc * l_h)                # half period / tau
    ex = rl_pulse_pair(vdd, r_tot, l_h, fc, dt, -1)
    p_approx = fc * vdd ** 2 * dt ** 2 * math.tanh(x / 2) / l_h
    return dict(p=ex["p"], i_supply=ex["i_supply"], p_load=ex["p"] * r_load / r_tot,
                p_switch=ex["p"] * 2 * r_on / r_tot, i_rms=ex["i_rms"], i_pp=2 * ex["i1"],
                d_i=vdd * dt / l_h, tau=ex["tau"], p_approx=p_approx,
                i_supply_approx=p_approx / vdd, mean=0.0)


def offset_closed_form_rl(vdd: float, r_load: float, r_on: float, l_h: float, fc: float,
                          v_out: float) -> dict:
    """Speaker load, output offset v_out (mean voltage at the bridge outputs = across the speaker,
    what the loop regulates).  The switch nodes carry v_sw = v_out R_tot / R_L as two same-sign
    pulses of width w = v_sw / (2 VDD fc) per period.  Current = v_out / R_L DC plus ripple;
    small w: P = v_sw^2 / R_tot * (x/2) / tanh(x/2), x/2 = R_tot / (4 fc L)."""
    r_tot = r_load + 2 * r_on
    v_sw = abs(v_out) * r_tot / r_load
    w = v_sw / (2 * vdd * fc)
    ex = rl_pulse_pair(vdd, r_tot, l_h, fc, w, +1)
    h = r_tot / (4 * fc * l_h)
    p_approx = v_sw ** 2 / r_tot * h / math.tanh(h)
    i_dc = abs(v_out) / r_load
    return dict(p=ex["p"], i_supply=ex["i_supply"], i_dc=i_dc, p_dc=i_dc ** 2 * r_tot,
                p_approx=p_approx, i_supply_approx=p_approx / vdd, w=w, v_sw=v_sw,
                i_pp=ex["i1"] - ex["i0"], i_supply_resistive=abs(v_out) / r_load)


def current_lines_rl(v_lines: np.ndarray, n: np.ndarray, fc: float, r_tot: float,
                     l_h: float) -> np.ndarray:
    """Carrier-harmonic current amplitudes: voltage lines over |R_tot + j n w_c L|."""
    return np.asarray(v_lines) / np.abs(r_tot + 2j * np.pi * np.asarray(n) * fc * l_h)


def _solve_increasing(f, target: float, lo: float, hi: float) -> float:
    """x in [lo, hi] with f(x) = target, f increasing (bisection, 60 steps)."""
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if f(mid) < target:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def loop_delay_factor(spec, vdd: float | None = None) -> float:
    """In the closed loop the delayed leg's integrator keeps ramping for dt past its crossing, so
    its next crossing moves by dt*s_int/s_tri too: the edges move by dt*(1 + s_int/s_tri), with
    s_int = (VDD/2)/(R_fb C_int) at idle and s_tri = 2 V_tri,pp fc."""
    d = ota.loop_design(spec)
    vdd = spec.supply_nom if vdd is None else vdd
    s_int = (vdd / 2) / (d["r_fb"] * d["c_int"])
    return 1 + s_int / d["s_tri"]


def worst_case(spec) -> dict:
    """Conditions under which each mechanism draws most: a delay at VDD max and the carrier's
    upper tolerance (P grows with VDD^2 and with fc), an offset at VDD min (P fixed by v_out,
    I = P/VDD)."""
    return dict(vdd_delay=spec.supply_max, fc_delay=spec.carrier_hz * (1 + spec.carrier_tol),
                vdd_offset=spec.supply_min, fc_offset=spec.carrier_hz * (1 - spec.carrier_tol))


def max_delay_mismatch(spec, budget: float = IDLE_PULSE_BUDGET, r_on: float = R_ON,
                       l_h: float | None = None) -> float:
    """Largest leg delay mismatch (as the legs' own mismatch, before the loop's stretch) whose
    ripple costs `budget` of supply current, speaker load, worst case."""
    w = worst_case(spec)
    l_h = spec.load_henry if l_h is None else l_h
    k = loop_delay_factor(spec, w["vdd_delay"])
    f = lambda dt: delay_closed_form_rl(w["vdd_delay"], spec.load_ohm, r_on, l_h,  # noqa: E731
                                        w["fc_delay"], dt * k)["i_supply"]
    return _solve_increasing(f, budget, 0.0, 1e-6)


def max_output_offset(spec, budget: float = IDLE_PULSE_BUDGET, r_on: float = R_ON,
                      l_h: float | None = None) -> float:
    """Largest output offset (across the speaker) whose supply current is `budget`, worst case."""
    w = worst_case(spec)
    l_h = spec.load_henry if l_h is None else l_h
    f = lambda v: offset_closed_form_rl(w["vdd_offset"], spec.load_ohm, r_on, l_h,  # noqa: E731
                                        w["fc_offset"], v)["i_supply"]
    return _solve_increasing(f, budget, 0.0, 0.5)


def max_offset_ota(spec, budget: float = IDLE_PULSE_BUDGET) -> float:
    """Largest leg-to-leg offset at the integrator input: it reaches the output times the noise
    gain 1 + R_fb/R_in."""
    return max_output_offset(spec, budget) / (1 + spec.gain)


def required_a0_db(spec, vos_comp: float, budget: float = IDLE_PULSE_BUDGET,
                   margin_db: float = 0.0) -> float:
    """OTA DC gain (dB, rounded up) that divides a comparator offset vos_comp enough to keep its
    output offset, vos_comp (1 + gain) / A0, inside the budget, plus margin_db."""
    return math.ceil(20 * math.log10(vos_comp / max_offset_ota(spec, budget)) + margin_db)


def required_a0_resistive_db(spec, vos_comp: float, budget: float = IDLE_PULSE_BUDGET) -> float:
    """The same for a bare resistor (output offset V draws V/R_L): the earlier, superseded
    requirement, kept for the comparison."""
    return math.ceil(20 * math.log10(vos_comp * (1 + spec.gain) / (budget * spec.load_ohm)))


# ------------------------------------------------------------------------------------------
# numpy time-domain model (independent of the closed form)
# ------------------------------------------------------------------------------------------
def triangle(t: np.ndarray, fc: float, lo: float, hi: float) -> np.ndarray:
    ph = np.mod(t * fc, 1.0)
    return lo + (hi - lo) * np.where(ph < 0.5, 2 * ph, 2 - 2 * ph)


def pwm_idle(vdd: float, r_load: float, fc: float, v_tri_pp: float, dt: float = 0.0,
             vos: float = 0.0, n: int = NGRID) -> dict:
    """One carrier period of two comparators (integrator outputs at VCM: idle, open loop)
    against one triangle; leg B delayed by dt and with offset vos.  Returns the leg states, the
    differential voltage, and for a bare resistor its mean, rms, load power, supply current and
    the carrier-harmonic amplitudes (FFT, one period = coherent)."""
    vcm = vdd / 2
    lo, hi = vcm - v_tri_pp / 2, vcm + v_tri_pp / 2
    t = (np.arange(n) + 0.5) / (n * fc)
    a = np.where(vcm > triangle(t, fc, lo, hi), 1.0, 0.0)
    b = np.where(vcm - vos > triangle(t - dt, fc, lo, hi), 1.0, 0.0)
    vd = vdd * (a - b)
    i_load = vd / r_load
    lines = np.abs(np.fft.rfft(vd)) / n * 2
    return dict(t=t, a=a, b=b, vd=vd, mean=float(vd.mean()),
                vrms=float(np.sqrt(np.mean(vd ** 2))), p_load=float(np.mean(vd * i_load)),
                i_supply=float(np.mean(np.abs(i_load))), lines=lines)


def rl_response(m: dict, vdd: float, r_load: float, r_on: float, l_h: float, fc: float,
                periods: int = PERIODS, h_max: float = H_MAX) -> dict:
    """R-L load current under the leg states of a pwm_idle period, repeated `periods` times from
    i = 0.  The one-period record is cut into runs of constant leg states, each run into sub-steps
    of at most h_max; each sub-step is advanced with the exact zero-order-hold update
    i <- v/R_tot + (i - v/R_tot) exp(-h/tau).  Averages over the last period by the trapezoid rule:
    supply current i_vdd = (a - b) i (a leg at VDD sources its output current from the supply),
    dissipation in R_L and in the two conducting switches."""
    r_tot = r_load + 2 * r_on
    tau = l_h / r_tot
    s = m["a"] - m["b"]
    n = len(s)
    cuts = np.flatnonzero(np.diff(s)) + 1
    starts = np.concatenate([[0], cuts])
    ends = np.concatenate([cuts, [n]])
    h_grid = 1.0 / (n * fc)
    steps_v, steps_h = [], []
    for a0, a1 in zip(starts, ends):
        dur = (a1 - a0) * h_grid
        k = max(1, math.ceil(dur / h_max))
        steps_v += [s[a0]] * k
        steps_h += [dur / k] * k
    sv = np.array(steps_v)
    sh = np.array(steps_h)
    dec = np.exp(-sh / tau)
    target = vdd * sv / r_tot
    i = 0.0
    for _ in range(periods - 1):
        for j in range(len(sv)):
            i = target[j] + (i - target[j]) * dec[j]
    ib = np.empty(len(sv) + 1)
    ib[0] = i
    for j in range(len(sv)):
        ib[j + 1] = target[j] + (ib[j] - target[j]) * dec[j]
    T = 1 / fc
    i_mid = 0.5 * (ib[1:] + ib[:-1])
    i2 = 0.5 * (ib[1:] ** 2 + ib[:-1] ** 2)
    i_vdd = float(np.sum(sv * i_mid * sh) / T)
    ms = float(np.sum(i2 * sh) / T)
    tb = np.concatenate([[0.0], np.cumsum(sh)])
    return dict(t=tb, i=ib, i_mean=float(np.sum(i_mid * sh) / T), i_rms=math.sqrt(ms),
                p_load=ms * r_load, p_switch=ms * 2 * r_on, i_supply=i_vdd,
                p_supply=vdd * i_vdd, i_pp=float(ib.max() - ib.min()),
                periodic_err=abs(ib[-1] - ib[0]))


# ------------------------------------------------------------------------------------------
# closed-loop check in ngspice (loop model of ota.py, sharp comparators, speaker load)
# ------------------------------------------------------------------------------------------
def closed_loop_idle(spec, cases: list[tuple[str, dict]], subdir: str = "hand/bd") -> dict:
    """Idle loop runs (speaker load and R_ON unless overridden).  Per case: mean and rms of the
    bridge output vd, mean of the voltage across R_L, load current mean/rms/pp, the supply power
    mean(v_sw * i_L) (v_sw: the ideal switch nodes; the supply's share of the load current) and
    the dissipation mean(i_L^2) (R_L + 2 R_on)."""
    des = ota.loop_design(spec)
    pts = []
    for name, over in cases:
        p = ota.loop_params(spec, des, vin_amp=0.0, kcmp=3e4, ron=R_ON, tstep=TSTEP_CL,
                            tmax=TSTEP_CL, tstart=50e-6, tstop=150e-6)
        p.update(over)
        pts.append((name, p))
    res = run_many([(n, render(ota.TEMPLATE, **p)) for n, p in pts], subdir=subdir,
                   expect=("npts",))
    out = {}
    for r, (name, p) in zip(res, pts):
        d = ota.read_record(r)
        t = d["t"]
        span = t[-1] - t[0]
        if span < 0.99 * (p["tstop"] - p["tstart"]):
            raise SimulationError(f"{name}: short record", r.log)
        avg = lambda y: float(np.trapezoid(y, t) / span)  # noqa: E731
        il = d["il"]
        r_tot = p["rload"] + 2 * p["ron"]
        # the output offset is taken from the smooth voltage across R_L (the inductor has no DC
        # drop); the mean of the switched vd carries the trapezoid's edge-timing error (~10 uV)
        out[name] = dict(mean=avg(d["vd"]), vrms=math.sqrt(avg(d["vd"] ** 2)),
                         v_out=avg(d["vr"]), il_mean=avg(il), il_rms=math.sqrt(avg(il ** 2)),
                         il_pp=float(il.max() - il.min()), p_supply=avg(d["vsw"] * il),
                         p_diss=avg(il ** 2) * r_tot, vdd=p["vdd"], wall=r.wall)
        out[name]["i_supply"] = out[name]["p_supply"] / p["vdd"]
    return out


# ------------------------------------------------------------------------------------------
def analyze(spec, kit=None) -> Section:
    cfg = spec.config
    outdir = REPORTS / "hand" / cfg
    outdir.mkdir(parents=True, exist_ok=True)
    des = ota.loop_design(spec)
    vdd, rl, fc, vpp = spec.supply_nom, spec.load_ohm, spec.carrier_hz, des["v_tri_pp"]
    lh, ron = spec.load_henry, R_ON
    r_tot = rl + 2 * ron
    tau = lh / r_tot
    wc = worst_case(spec)
    budget = IDLE_PULSE_BUDGET

    # sweep: closed form and numpy model (speaker load, and the bare resistor for comparison)
    dts = np.array([0.5, 1, 2, 5, 10, 20]) * 1e-9
    cf_r = [delay_closed_form(vdd, rl, fc, d) for d in dts]
    cf = [delay_closed_form_rl(vdd, rl, ron, lh, fc, d) for d in dts]
    t0 = time.monotonic()
    pw = [pwm_idle(vdd, rl, fc, vpp, dt=d) for d in dts]
    nm = [rl_response(m, vdd, rl, ron, lh, fc) for m in pw]
    vos_cmp = [2e-3, 10e-3]                         # open-loop comparator offsets (numpy)
    pw_os = [pwm_idle(vdd, rl, fc, vpp, vos=v) for v in vos_cmp]
    nm_os = [rl_response(m, vdd, rl, ron, lh, fc) for m in pw_os]
    t_np = time.monotonic() - t0
    err_d = max(abs(n["p_supply"] / c["p"] - 1) for n, c in zip(nm, cf))
    err_bal = max(abs(n["p_supply"] / (n["p_load"] + n["p_switch"]) - 1) for n in nm + nm_os)
    cf_os = [offset_closed_form_rl(vdd, rl, ron, lh, fc, m["mean"] * rl / r_tot) for m in pw_os]
    err_o = max(abs(n["p_supply"] / c["p"] - 1) for n, c in zip(nm_os, cf_os))
    idle0 = pwm_idle(vdd, rl, fc, vpp, n=2 ** 18)
    err_r = max(abs(n["p_load"] - c["p_load"]) / c["p_load"] for n, c in zip(pw, cf_r))

    # closed loop in ngspice, speaker load: delays, OTA offset, comparator offset / A0;
    # one bare-resistor run for the comparison
    k_loop = loop_delay_factor(spec)
    a0_demo_db = 40.0
    vos_ota_demo = 1e-3
    t0 = time.monotonic()
    cl = closed_loop_idle(spec, [
        ("idle_matched", dict()),
        ("idle_delay5n", dict(delay_b=5e-9)),
        ("idle_delay20n", dict(delay_b=20e-9)),
        ("idle_otaos1m", dict(ota_os_b=vos_ota_demo)),
        ("idle_os10m_a40", dict(comp_os_b=VOS_COMP_ASSUMED, a0=10 ** (a0_demo_db / 20))),
        ("idle_R_delay5n", dict(delay_b=5e-9, lload=0.0)),
        ("idle_R_otaos1m", dict(ota_os_b=vos_ota_demo, lload=0.0)),
    ])
    t_cl = time.monotonic() - t0
    cl_pred = {n: delay_closed_form_rl(vdd, rl, ron, lh, fc, d * k_loop)
               for n, d in (("idle_delay5n", 5e-9), ("idle_delay20n", 20e-9))}
    err_cl = max(abs(cl[n]["p_supply"] / c["p"] - 1) for n, c in cl_pred.items())
    os_cl = cl["idle_otaos1m"]
    os_cl_pred = offset_closed_form_rl(vdd, rl, ron, lh, fc, os_cl["v_out"])
    os_cmp_pred = VOS_COMP_ASSUMED * (1 + spec.gain) / 10 ** (a0_demo_db / 20)
    # bare resistor with R_on: pulses of VDD R_L/R_tot across the load
    r5_pred = delay_closed_form(vdd, r_tot, fc, 5e-9 * k_loop)["vrms"] * rl / r_tot
    r_os = cl["idle_R_otaos1m"]

    # criteria (each mechanism <= budget, worst case)
    dt_max = max_delay_mismatch(spec)
    dt_max_l70 = max_delay_mismatch(spec, l_h=0.7 * lh)
    k_max = loop_delay_factor(spec, wc["vdd_delay"])
    dv_out_max = max_output_offset(spec)
    vos_ota_max = dv_out_max / (1 + spec.gain)
    a0_req = required_a0_db(spec, VOS_COMP_ASSUMED)
    vos_comp_ol = dv_out_max * r_tot / rl * vpp / wc["vdd_offset"]
    # the bare-resistor limits (previous analysis), same worst case
    k_r = loop_delay_factor(spec, wc["vdd_delay"])
    dt_max_r = budget * rl / (wc["vdd_delay"] * 2 * wc["fc_delay"] * k_r)
    dv_out_max_r = budget * rl
    i1n_r = delay_closed_form(vdd, rl, fc, 1e-9)["i_supply"]
    i1n = delay_closed_form_rl(vdd, rl, ron, lh, fc, 1e-9)["i_supply"]
    at_max = delay_closed_form_rl(wc["vdd_delay"], rl, ron, lh, wc["fc_delay"], dt_max * k_max)
    at_vmax = offset_closed_form_rl(wc["vdd_offset"], rl, ron, lh, wc["fc_offset"], dv_out_max)
    n_lines = np.array([1, 3])
    v5 = delay_lines(vdd, fc, 5e-9 * k_loop, n_lines)
    i5 = current_lines_rl(v5, n_lines, fc, r_tot, lh)
    i_cm_per_pf = 2 * vdd * fc * 1e-12

    plots = _plots(outdir, spec, des, cl, k_loop)

    figs = [
        Figure("idle V_diff rms, matched legs (numpy model)", cfg, "ideal", idle0["vrms"], "V",
               1e-9, "max"),
        Figure("idle load current rms, matched legs (ngspice loop)", cfg, "ngspice-loop",
               cl["idle_matched"]["il_rms"] * 1e6, "uA", 1.0, "max"),
        Figure("R-L delay: closed form vs numpy, supply power, worst rel. error", cfg, "ideal",
               err_d * 100, "%", 1.0, "max"),
        Figure("R-L offset: closed form vs numpy, supply power, worst rel. error", cfg, "ideal",
               err_o * 100, "%", 1.0, "max"),
        Figure("numpy: supply power vs dissipation (energy balance), worst rel. error", cfg,
               "ideal", err_bal * 100, "%", 0.5, "max"),
        Figure("closed loop vs closed form: supply power at 5/20 ns (R-L)", cfg, "ngspice-loop",
               err_cl * 100, "%", 5.0, "max"),
        Figure("closed loop: supply current for a 1 mV OTA offset (R-L)", cfg, "ngspice-loop",
               os_cl["i_supply"] * 1e6, "uA", None, "info",
               f"closed form {os_cl_pred['i_supply'] * 1e6:.3f} uA; bare R: "
               f"{r_os['i_supply'] * 1e6:.0f} uA"),
        Figure("supply current at 1 ns delay mismatch, R-L load", cfg, "closed-form",
               i1n * 1e6, "uA", None, "info", f"bare resistor {i1n_r * 1e6:.0f} uA"),
        Figure("allowed leg delay mismatch", cfg, "derived", dt_max * 1e9, "ns"),
        Figure("allowed output offset", cfg, "derived", dv_out_max * 1e3, "mV"),
        Figure("allowed leg-to-leg OTA offset", cfg, "derived", vos_ota_max * 1e3, "mV"),
        Figure("OTA DC gain for a 10 mV comparator offset", cfg, "derived", a0_req, "dB"),
    ]

    dbuv = lambda a: 20 * math.log10(a / 1e-6)  # noqa: E731
    rows = " · ".join(
        f"{d * 1e9:g} ns: {c['i_supply'] * 1e9:.3g} nA (ripple {c['i_pp'] * 1e6:.0f} µA pp; "
        f"bare R {r['i_supply'] * 1e6:.0f} µA)"
        for d, c, r in zip(dts, cf, cf_r) if d in (1e-9, 5e-9, 20e-9))
    text = f"""\
**Load.** The speaker: R_L = {rl:g} Ω in series with its voice-coil inductance L = {lh * 1e6:g} µH
(spec `load.inductance`), the load filterless class-D datasheets quote their idle current with.
The bridge's switches are R_on = {ron:g} Ω each (the efficiency row allows 2·R_on ≈ 12 % of R_L);
the load current always flows through two of them, so R_tot = R_L + 2·R_on = {r_tot:g} Ω and
τ = L/R_tot = {tau * 1e6:.2f} µs, against the half carrier period {0.5 / fc * 1e6:g} µs.

**Idle with matched legs.** Both comparators see the same triangle and, at zero input, the same
integrator level, so both bridge legs switch together and V_diff is zero (three-level switching,
Colli-Menchi 2015, §3.3.3, Fig. 3.50–3.51): numpy model {idle0['vrms']:.1e} V rms; ngspice loop
with the speaker load {cl['idle_matched']['vrms']:.1e} V rms, load current
{cl['idle_matched']['il_rms'] * 1e9:.2g} nA rms. The common mode swings rail to rail at fc on both
outputs together; the load sees none of it, but every pF from an output to ground is charged by it:
2·VDD·fc·C = {i_cm_per_pf * 1e6:.2f} µA per pF per output pair (the bridge's own junction
charge is in the bridge budget; the speaker leads' capacitance adds to it).

**Supply model.** Between differential pulses the load current circulates through both high-side
(or both low-side) switches and the supply sees none of it; during a pulse the supply carries it,
first backwards — the bridge returns the inductor's energy to the supply through the switches (their
body diodes in the dead time) — and then forwards. Over a period the inductor's energy is unchanged,
so the supply pays exactly the dissipation, P = I_rms²·(R_L + 2·R_on), and the supply current is
P/VDD. The numpy model computes the supply current directly from the switch states, mean((a−b)·i),
and it equals the dissipation within {err_bal * 100:.3f} %.

**Delay mismatch Δt** (comparator, driver, bridge). Two pulses per period, +VDD at one carrier
edge and −VDD at the other, width Δt: each builds ΔI = VDD·Δt/L ({vdd / lh * 1e-9 * 1e6:.1f} µA per ns),
which decays with τ between pulses. Periodic solution: the current swings between ±ΔI/(1+e^(−x)),
x = R_tot/(2·fc·L) = {r_tot / (2 * fc * lh):.3f}, and P = fc·VDD²·Δt²·tanh(x/2)/L (exact form with
the pulse width in `rl_pulse_pair`). The supply current is quadratic in Δt: {rows}.
The numpy model (two comparators and a triangle on a {1 / (NGRID * fc) * 1e12:.2f} ps grid, the R-L
current integrated over {PERIODS} periods with ≤ {H_MAX * 1e9:g} ns exact-hold sub-steps) agrees
within {err_d * 100:.2f} % in supply power over 0.5–20 ns ({t_np:.1f} s for all cases). **In the loop**
the delayed leg's integrator keeps ramping for Δt past its crossing, so the edges move by
Δt·(1 + s_int/s_tri) = {k_loop:.3f}·Δt. ngspice loop model with the inductor (sharp comparators,
T-line delay, R_on {ron:g} Ω): supply power {cl['idle_delay5n']['p_supply'] * 1e9:.1f} nW at 5 ns (closed
form with the stretch {cl_pred['idle_delay5n']['p'] * 1e9:.1f} nW), {cl['idle_delay20n']['p_supply'] * 1e6:.3f} µW
at 20 ns ({cl_pred['idle_delay20n']['p'] * 1e6:.3f} µW), ripple {cl['idle_delay20n']['il_pp'] * 1e3:.2f} mA pp at
20 ns ({cl_pred['idle_delay20n']['i_pp'] * 1e3:.2f} mA). The voltage spectrum is the one of a bare
resistor (odd carrier harmonics, 4·VDD·Δt·fc·|sinc(n·fc·Δt)|: at 5 ns {dbuv(v5[0]):.0f} dBµV at
{fc / 1e3:g} kHz), the current's is that over |R_tot + j·n·ωc·L| ({i5[0] * 1e6:.1f} µA at {fc / 1e3:g} kHz,
{i5[1] * 1e6:.2f} µA at {3 * fc / 1e3:g} kHz).

**Output offset V_os.** The loop holds the bridge outputs' mean at V_os, so the speaker carries
V_os/R_L DC; the switch nodes carry two same-sign pulses per period of total duty
V_os·(R_tot/R_L)/VDD. The supply pays P = V_os²·R_tot/R_L² × (x/2)/tanh(x/2) (the second factor,
{(r_tot / (4 * fc * lh)) / math.tanh(r_tot / (4 * fc * lh)):.3f}, is the ripple at 2·fc), not V_os·VDD/R_L:
the pulses last only V_os/VDD of the time while the DC current flows all the time, most of it
circulating through the switches. Numpy (open-loop comparator offsets 2 and 10 mV) agrees within
{err_o * 100:.2f} %. ngspice loop, 1 mV OTA offset on one leg (× (1+R_fb/R_in) = {1 + spec.gain:g}): output
offset {os_cl['v_out'] * 1e3:.3f} mV, speaker current {os_cl['il_mean'] * 1e6:.0f} µA DC, supply current
{os_cl['i_supply'] * 1e6:.3f} µA (closed form {os_cl_pred['i_supply'] * 1e6:.3f} µA); with a bare resistor the same
offset draws {r_os['i_supply'] * 1e6:.0f} µA (V_os/R_L = {abs(r_os['v_out']) / rl * 1e6:.0f} µA). A comparator offset is divided
by the OTA's DC gain: 10 mV at A0 = {a0_demo_db:g} dB gives {cl['idle_os10m_a40']['v_out'] * 1e6:.0f} µV at the output
(predicted {os_cmp_pred * 1e6:.0f} µV).

**Criterion and limits.** Each mechanism may draw at most {budget * 1e6:g} µA (the budget blocks sum to
{sum(spec.budget_current.values()) * 1e6:.1f} µA of the {spec.row('idle_current').limit_si * 1e6:g} µA idle row).
Worst case for a delay: VDD = {wc['vdd_delay']:g} V, fc = {wc['fc_delay'] / 1e3:.1f} kHz, loop stretch
{k_max:.3f}: the leg-to-leg **delay mismatch must stay below {dt_max * 1e9:.1f} ns** ({at_max['i_pp'] * 1e3:.2f} mA pp
ripple there); the current grows as 1/L² for small x, so a speaker with 30 % less inductance allows
{dt_max_l70 * 1e9:.1f} ns. Worst case for an offset: VDD = {wc['vdd_offset']:g} V: the **output offset must
stay below {dv_out_max * 1e3:.2f} mV** ({at_vmax['i_dc'] * 1e6:.0f} µA DC in the speaker), i.e. a **leg-to-leg OTA
offset below {vos_ota_max * 1e3:.3f} mV** and a comparator offset below {vos_ota_max * 1e3:.3f} mV·A0 ({vos_comp_ol * 1e3:.2f} mV
for a modulator without the loop). For an assumed {VOS_COMP_ASSUMED * 1e3:g} mV comparator offset the OTA needs
A0 ≥ {a0_req:g} dB (ota section adds margin). The OTA's own offset is the tight one: {vos_ota_max * 1e3:.2f} mV
leg to leg asks for large input pairs (or trimming/chopping): the OTA cell's Monte Carlo must show it.

**Why the spec carries the inductance.** With a bare {rl:g} Ω resistor and no filter every pulse
draws VDD/R_L = {vdd / rl * 1e3:.0f} mA from the supply for its whole width: {i1n_r * 1e6:.0f} µA per ns of
delay mismatch (linear in Δt) and V_os/R_L for an offset. The same 1 µA criterion then allowed
only {dt_max_r * 1e12:.1f} ps of delay mismatch and {dv_out_max_r * 1e6:.0f} µV of output offset
({dv_out_max_r / (1 + spec.gain) * 1e6:.1f} µV at the OTA input, hence A0 = {required_a0_resistive_db(spec, VOS_COMP_ASSUMED):g} dB for a {VOS_COMP_ASSUMED * 1e3:g} mV comparator),
which no comparator chain or OTA can meet. ngspice, bare resistor: V_diff {cl['idle_R_delay5n']['vrms'] * 1e3:.1f} mV rms at
5 ns (predicted {r5_pred * 1e3:.1f} mV, R_on {ron:g} Ω). The plots compare the two loads.

ngspice closed-loop checks: {len(cl)} runs in {t_cl:.1f} s in parallel (0.15 ms each, {TSTEP_CL * 1e9:g} ns step;
single runs {min(c['wall'] for c in cl.values()):.1f}–{max(c['wall'] for c in cl.values()):.1f} s).
"""
    derived = dict(
        idle_pulse_budget_a=IDLE_PULSE_BUDGET,
        load_henry=lh, r_on_assumed=ron,
        max_delay_mismatch_s=dt_max,
        max_delay_mismatch_s_l70=dt_max_l70,
        max_offset_v=vos_ota_max,
        max_output_offset_v=dv_out_max,
        max_comp_offset_open_loop_v=vos_comp_ol,
        comp_offset_over_a0_v=vos_ota_max,
        dc_gain_db_for_comp_offset=a0_req,
        vos_comp_assumed_v=VOS_COMP_ASSUMED,
        loop_delay_factor=k_loop,
        idle_vrms_matched=idle0["vrms"],
        cm_current_per_pf_a=i_cm_per_pf,
        resistive=dict(max_delay_mismatch_s=dt_max_r, max_output_offset_v=dv_out_max_r,
                       i_supply_per_ns_a=i1n_r),
        delay_sweep=dict(dt_s=[float(d) for d in dts], i_supply_a=[c["i_supply"] for c in cf],
                         i_supply_numpy_a=[n["i_supply"] for n in nm],
                         i_supply_resistive_a=[c["i_supply"] for c in cf_r]),
        closed_loop=cl, sim_wall_s=round(t_cl, 1), numpy_wall_s=round(t_np, 1),
        err_resistive_numpy=err_r,
    )
    return Section("bd", "BD three-level modulation: idle ripple and leg mismatch (speaker load)",
                   text, figs, plots, derived)


def _plots(outdir, spec, des, cl, k_loop):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    vdd, rl, fc, vpp = spec.supply_nom, spec.load_ohm, spec.carrier_hz, des["v_tri_pp"]
    lh, ron = spec.load_henry, R_ON
    r_tot = rl + 2 * ron
    out = []

    # waveforms: R-L current over one period (numpy) for two delays and an offset
    fig, ax = plt.subplots(1, 2, figsize=(8, 3.2))
    for d in DELAYS_PLOT:
        m = pwm_idle(vdd, rl, fc, vpp, dt=d, n=2 ** 20)
        r = rl_response(m, vdd, rl, ron, lh, fc)
        ax[0].plot(r["t"] * 1e6, r["i"] * 1e3, lw=0.8, label=f"Δt = {d * 1e9:g} ns")
    m = pwm_idle(vdd, rl, fc, vpp, vos=2e-3, n=2 ** 20)
    r = rl_response(m, vdd, rl, ron, lh, fc)
    ax[0].plot(r["t"] * 1e6, r["i"] * 1e3, lw=0.8,
               label=f"offset {m['mean'] * rl / r_tot * 1e3:.1f} mV")
    ax[0].set(xlabel="time [µs]", ylabel="speaker current [mA]",
              title=f"idle, one period, {rl:g} Ω + {lh * 1e6:g} µH")
    m = pwm_idle(vdd, rl, fc, vpp, dt=20e-9, n=2 ** 20)
    ax[1].plot(m["t"] * 1e6, m["vd"], lw=0.8, label="V_diff, Δt = 20 ns")
    ax[1].set(xlabel="time [µs]", ylabel="V_diff [V]",
              title="bare resistor: the load current is V_diff/R")
    for a in ax:
        a.grid(alpha=0.3)
        a.legend(fontsize=7)
    fig.tight_layout()
    p = outdir / "bd_idle_waveforms.png"
    fig.savefig(p, dpi=80)
    plt.close(fig)
    out.append(p)

    # supply current, R vs R-L, against delay and offset
    fig, ax = plt.subplots(1, 2, figsize=(8, 3.2))
    dfine = np.logspace(-12, -7, 60)
    ax[0].loglog(dfine * 1e9, [delay_closed_form(vdd, rl, fc, d * k_loop)["i_supply"] * 1e6
                               for d in dfine], label="bare 8 Ω")
    ax[0].loglog(dfine * 1e9, [delay_closed_form_rl(vdd, rl, ron, lh, fc, d * k_loop)["i_supply"]
                               * 1e6 for d in dfine], label=f"8 Ω + {lh * 1e6:g} µH")
    for name, d in (("idle_delay5n", 5e-9), ("idle_delay20n", 20e-9)):
        ax[0].loglog(d * 1e9, cl[name]["i_supply"] * 1e6, "ko", ms=4)
    ax[0].loglog(5, cl["idle_R_delay5n"]["i_supply"] * 1e6, "ko", ms=4,
                 label="ngspice loop")
    ax[0].axhline(IDLE_PULSE_BUDGET * 1e6, c="r", ls="--", lw=0.8, label="budget")
    ax[0].set(xlabel=f"leg delay mismatch Δt [ns] (in loop: ×{k_loop:.2f})", ylabel="supply current [µA]",
              ylim=(1e-6, 1e5))
    vfine = np.logspace(-6, -1, 60)
    ax[1].loglog(vfine * 1e3, vfine / rl * 1e6, label="bare 8 Ω: V_os/R")
    ax[1].loglog(vfine * 1e3, [offset_closed_form_rl(vdd, rl, ron, lh, fc, v)["i_supply"] * 1e6
                               for v in vfine], label="8 Ω + L: ≈ V_os²·R_tot/(R²·VDD)")
    for name in ("idle_otaos1m", "idle_R_otaos1m"):
        ax[1].loglog(abs(cl[name]["v_out"]) * 1e3, cl[name]["i_supply"] * 1e6, "ko", ms=4)
    ax[1].axhline(IDLE_PULSE_BUDGET * 1e6, c="r", ls="--", lw=0.8)
    ax[1].set(xlabel="output offset [mV]", ylabel="supply current [µA]", ylim=(1e-6, 1e5))
    for a in ax:
        a.grid(alpha=0.3, which="both")
        a.legend(fontsize=7)
    fig.suptitle(f"idle supply current per mechanism, VDD {vdd:g} V, R_on {ron:g} Ω", fontsize=9)
    fig.tight_layout()
    p = outdir / "bd_idle_power.png"
    fig.savefig(p, dpi=80)
    plt.close(fig)
    out.append(p)
    return out
