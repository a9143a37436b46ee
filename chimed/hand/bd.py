"""Three-level (BD) modulation at idle: what leg mismatch costs in a filterless resistive load.

With matched legs both bridge outputs switch in phase at zero input and V_diff = 0
(Colli-Menchi 000:1400-1416).  A delay mismatch dt between the legs leaves, at each of the two
carrier edges per period, a differential pulse of width dt and height VDD (opposite signs on the
two edges); a comparator offset V_os shortens one leg's pulse at both edges (same sign: DC).  With
no filter and a resistive 8 ohm load every such pulse drives VDD/R_L through the load from the
supply, so the idle current budget sets the allowed mismatch.

Closed form (pulse-train energy and Fourier series) is checked against a numpy PWM model (one
triangle, two comparators, sampled on a 1 ps grid) and, for the closed loop, against the
ngspice loop model of ota.py (sharp comparators), which also shows how the loop changes things:
a delay is stretched by (1 + s_int/s_tri), a comparator offset is divided by the OTA's DC gain.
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

REF = "/work/shared/references/"
IDLE_PULSE_BUDGET = 1e-6      # A: supply current allowed per mismatch mechanism (criterion)
VOS_COMP_ASSUMED = 10e-3      # V: comparator offset assumed (3 sigma) until the comparator cell's MC
DELAYS_PLOT = (0.0, 5e-9, 20e-9)
NGRID = 2 ** 22               # samples per carrier period in the numpy model (~1 ps at 250 kHz)


# ------------------------------------------------------------------------------------------
# closed form (open-loop modulator; ideal bridge, R_on = 0: the worst case)
# ------------------------------------------------------------------------------------------
def delay_closed_form(vdd: float, r_load: float, fc: float, dt: float) -> dict:
    """Idle differential output for a leg-to-leg delay dt: two pulses of +-VDD, width dt, per
    carrier period."""
    duty = 2 * dt * fc                      # fraction of time |V_diff| = VDD
    return dict(mean=0.0, vrms=vdd * math.sqrt(duty), p_load=vdd ** 2 * duty / r_load,
                i_supply=vdd / r_load * duty)


def delay_lines(vdd: float, fc: float, dt: float, n: np.ndarray) -> np.ndarray:
    """Peak amplitude of the carrier harmonics n*fc of the delay pulse train (+ at 0, - at T/2):
    4 VDD dt fc |sinc(n fc dt)| for odd n, 0 for even n."""
    n = np.asarray(n)
    a = 4 * vdd * dt * fc * np.abs(np.sinc(n * fc * dt))
    return np.where(n % 2 == 1, a, 0.0)


def offset_closed_form(vdd: float, r_load: float, fc: float, v_tri_pp: float, vos: float) -> dict:
    """Open-loop comparator offset vos on one leg: its edges move by tau = vos / s_tri at both
    carrier edges, in the same direction of V_diff: duty 2 tau fc = vos / V_tri,pp."""
    tau = abs(vos) / (2 * v_tri_pp * fc)
    duty = 2 * tau * fc
    return dict(tau=tau, mean=vdd * duty * np.sign(vos), vrms=vdd * math.sqrt(duty),
                p_load=vdd ** 2 * duty / r_load, i_supply=vdd / r_load * duty)


def offset_lines(vdd: float, fc: float, v_tri_pp: float, vos: float, n: np.ndarray) -> np.ndarray:
    """Peak amplitude at n*fc (n >= 1) of the offset pulse train: two pulses of width tau whose
    centres are T/2 + tau apart (one before the rising-ramp crossing, one after the falling-ramp
    crossing): 2 VDD tau fc |sinc(n fc tau)| * 2|cos(pi n (1/2 + fc tau))| -- mostly even n."""
    tau = abs(vos) / (2 * v_tri_pp * fc)
    n = np.asarray(n)
    return (2 * vdd * tau * fc * np.abs(np.sinc(n * fc * tau))
            * 2 * np.abs(np.cos(np.pi * n * (0.5 + fc * tau))))


def loop_delay_factor(spec, vdd: float | None = None) -> float:
    """In the closed loop the delayed leg's integrator keeps ramping for dt past its crossing, so
    its next crossing moves by dt*s_int/s_tri too: the edges move by dt*(1 + s_int/s_tri), with
    s_int = (VDD/2)/(R_fb C_int) at idle and s_tri = 2 V_tri,pp fc."""
    d = ota.loop_design(spec)
    vdd = spec.supply_nom if vdd is None else vdd
    s_int = (vdd / 2) / (d["r_fb"] * d["c_int"])
    return 1 + s_int / d["s_tri"]


def max_offset_ota(spec, budget: float = IDLE_PULSE_BUDGET) -> float:
    """Largest leg-to-leg offset at the integrator input: it reaches the differential output
    times the noise gain 1 + R_fb/R_in, and an output offset dV draws dV/R_L from the supply
    (filterless resistive load: pulses of VDD for a fraction dV/VDD of the time)."""
    return budget * spec.load_ohm / (1 + spec.gain)


def required_a0_db(spec, vos_comp: float, budget: float = IDLE_PULSE_BUDGET) -> float:
    """OTA DC gain (dB, rounded up) that divides a comparator offset vos_comp enough to keep its
    output offset inside the budget."""
    return math.ceil(20 * math.log10(vos_comp / max_offset_ota(spec, budget)))


# ------------------------------------------------------------------------------------------
# numpy PWM model (independent of the closed form)
# ------------------------------------------------------------------------------------------
def triangle(t: np.ndarray, fc: float, lo: float, hi: float) -> np.ndarray:
    ph = np.mod(t * fc, 1.0)
    return lo + (hi - lo) * np.where(ph < 0.5, 2 * ph, 2 - 2 * ph)


def pwm_idle(vdd: float, r_load: float, fc: float, v_tri_pp: float, dt: float = 0.0,
             vos: float = 0.0, n: int = NGRID) -> dict:
    """One carrier period of two comparators (integrator outputs at VCM: idle, open loop)
    against one triangle; leg B delayed by dt and with offset vos.  Returns mean, rms, load
    power, supply current and the carrier-harmonic amplitudes (FFT, one period = coherent)."""
    vcm = vdd / 2
    lo, hi = vcm - v_tri_pp / 2, vcm + v_tri_pp / 2
    t = (np.arange(n) + 0.5) / (n * fc)
    a = np.where(vcm > triangle(t, fc, lo, hi), vdd, 0.0)
    b = np.where(vcm - vos > triangle(t - dt, fc, lo, hi), vdd, 0.0)
    vd = a - b
    i_load = vd / r_load
    lines = np.abs(np.fft.rfft(vd)) / n * 2
    return dict(t=t, vd=vd, mean=float(vd.mean()), vrms=float(np.sqrt(np.mean(vd ** 2))),
                p_load=float(np.mean(vd * i_load)), i_supply=float(np.mean(np.abs(i_load))),
                lines=lines)


# ------------------------------------------------------------------------------------------
# closed-loop check in ngspice (loop model of ota.py, sharp comparators)
# ------------------------------------------------------------------------------------------
def closed_loop_idle(spec, cases: list[tuple[str, dict]]) -> dict:
    des = ota.loop_design(spec)
    pts = []
    for name, over in cases:
        p = ota.loop_params(spec, des, vin_amp=0.0, kcmp=3e4, ron=0.0, tstep=0.5e-9,
                            tmax=0.5e-9, tstart=50e-6, tstop=150e-6)
        p.update(over)
        pts.append((name, p))
    res = run_many([(n, render(ota.TEMPLATE, **p)) for n, p in pts], subdir="hand/bd",
                   expect=("npts",))
    out = {}
    for r, (name, p) in zip(res, pts):
        f = r.workdir / "vd.txt"
        if not f.exists():
            raise SimulationError(f"{name}: no vd.txt", r.log)
        d = np.loadtxt(f)
        t, v = d[:, 0], d[:, 1]
        span = t[-1] - t[0]
        if span < 0.99 * (p["tstop"] - p["tstart"]):
            raise SimulationError(f"{name}: short record", r.log)
        out[name] = dict(mean=float(np.trapezoid(v, t) / span),
                         vrms=float(np.sqrt(np.trapezoid(v * v, t) / span)), wall=r.wall)
    return out


# ------------------------------------------------------------------------------------------
def analyze(spec, kit=None) -> Section:
    cfg = spec.config
    outdir = REPORTS / "hand" / cfg
    outdir.mkdir(parents=True, exist_ok=True)
    des = ota.loop_design(spec)
    vdd, rl, fc, vpp = spec.supply_nom, spec.load_ohm, spec.carrier_hz, des["v_tri_pp"]
    vdd_max, fc_max = spec.supply_max, spec.carrier_hz * (1 + spec.carrier_tol)

    # sweep: closed form and numpy model
    dts = np.array([0, 0.5, 1, 2, 5, 10, 15, 20]) * 1e-9
    cf = [delay_closed_form(vdd, rl, fc, d) for d in dts]
    t0 = time.monotonic()
    nm = [pwm_idle(vdd, rl, fc, vpp, dt=d) for d in dts]
    t_np = time.monotonic() - t0
    err_p = max(abs(n["p_load"] - c["p_load"]) / c["p_load"] for n, c in zip(nm, cf)
                if c["p_load"] > 0)
    idle0 = nm[0]
    vos_demo = 10e-3
    cf_os = offset_closed_form(vdd, rl, fc, vpp, vos_demo)
    nm_os = pwm_idle(vdd, rl, fc, vpp, vos=vos_demo)

    # closed loop in ngspice: delay 5 and 20 ns, comparator offset 10 mV at A0 60 dB
    k_loop = loop_delay_factor(spec)
    a0_demo_db = 60.0
    t0 = time.monotonic()
    cl = closed_loop_idle(spec, [
        ("idle_matched", dict()),
        ("idle_delay5n", dict(delay_b=5e-9)),
        ("idle_delay20n", dict(delay_b=20e-9)),
        ("idle_os10m_a60", dict(comp_os_b=vos_demo, a0=10 ** (a0_demo_db / 20))),
    ])
    t_cl = time.monotonic() - t0
    cl_pred = {n: delay_closed_form(vdd, rl, fc, d * k_loop)["vrms"]
               for n, d in (("idle_delay5n", 5e-9), ("idle_delay20n", 20e-9))}
    os_pred = vos_demo * (1 + spec.gain) / 10 ** (a0_demo_db / 20)

    # criteria (worst case: VDD max, carrier at its upper tolerance, closed-loop stretch)
    k_max = loop_delay_factor(spec, vdd_max)
    dt_max = IDLE_PULSE_BUDGET * rl / (vdd_max * 2 * fc_max * k_max)
    dv_out_max = IDLE_PULSE_BUDGET * rl
    vos_ota_max = max_offset_ota(spec)
    vos_comp_ol = dv_out_max * vpp / vdd
    a0_req = required_a0_db(spec, VOS_COMP_ASSUMED)
    i5 = delay_closed_form(vdd, rl, fc, 5e-9 * k_loop)["i_supply"]
    l5 = delay_lines(vdd, fc, 5e-9 * k_loop, np.array([1, 3]))
    dbuv = lambda a: 20 * math.log10(a / 1e-6)  # noqa: E731

    plots = _plots(outdir, spec, des, dts, cf, nm)

    figs = [
        Figure("idle V_diff rms, matched legs (numpy model)", cfg, "ideal", idle0["vrms"], "V",
               1e-9, "max"),
        Figure("closed form vs numpy: idle load power, worst rel. error", cfg, "ideal",
               err_p * 100, "%", 1.0, "max"),
        Figure("closed loop vs closed form: V_diff rms at 5 ns", cfg, "ngspice-loop",
               abs(cl["idle_delay5n"]["vrms"] / cl_pred["idle_delay5n"] - 1) * 100, "%", 5.0,
               "max"),
        Figure("closed loop: comparator offset to output (10 mV, A0 60 dB)", cfg,
               "ngspice-loop", cl["idle_os10m_a60"]["mean"] * 1e6, "uV", None, "info",
               f"predicted {os_pred * 1e6:.1f} uV"),
        Figure("supply current at 5 ns delay mismatch (closed loop)", cfg, "closed-form",
               i5 * 1e6, "uA", None, "info", f"budget {IDLE_PULSE_BUDGET * 1e6:g} uA"),
        Figure("allowed leg delay mismatch", cfg, "derived", dt_max * 1e12, "ps"),
        Figure("allowed leg-to-leg OTA offset", cfg, "derived", vos_ota_max * 1e6, "uV"),
        Figure("OTA DC gain for a 10 mV comparator offset", cfg, "derived", a0_req, "dB"),
    ]

    rows = " · ".join(f"{d * 1e9:g} ns: {c['vrms'] * 1e3:.1f} mV rms, {c['p_load'] * 1e3:.3f} mW, "
                      f"{c['i_supply'] * 1e6:.0f} µA" for d, c in zip(dts[1:], cf[1:])
                      if d in (1e-9, 5e-9, 20e-9))
    text = f"""\
**Idle with matched legs.** Both comparators see the same triangle and, at zero input, the same
integrator level, so both bridge legs switch together and V_diff is zero (three-level switching,
{REF}000_585f3b6e88a0e666.txt:1400-1416): numpy model {idle0['vrms']:.1e} V rms, ngspice loop
{cl['idle_matched']['vrms']:.1e} V rms. That holds only for matched legs: any mismatch between the legs
puts pulses of full VDD across the 8 Ω, and with no filter each pulse draws VDD/R_L =
{vdd / rl * 1e3:.0f} mA from the supply.

**Delay mismatch Δt** (comparator, driver, bridge; open-loop modulator): two pulses per carrier
period, +VDD at one edge and -VDD at the other, width Δt. Duty 2Δt·fc, so V_diff,rms = VDD·√(2Δt·fc),
P_load = VDD²·2Δt·fc/R_L and the supply current VDD·2Δt·fc/R_L (R_on = 0, the worst case). Closed form:
{rows}. Spectrum: odd carrier harmonics only, 4·VDD·Δt·fc·|sinc(n·fc·Δt)|, flat to 1/Δt — at 5 ns
{dbuv(l5[0]):.0f} dBµV at {fc / 1e3:g} kHz and {dbuv(l5[1]):.0f} dBµV at {3 * fc / 1e3:g} kHz
(differential, closed-loop stretch included), the lines BD modulation was chosen to remove. The numpy
model (two comparators and a triangle on a {1 / (NGRID * fc) * 1e12:.2f} ps grid, independent of the
formula) agrees within {err_p * 100:.2f} % in load power over 0.5–20 ns ({t_np:.1f} s). **In the loop**
the delayed leg's integrator keeps ramping for Δt past its crossing, which moves its next crossing as
well: the edges move by Δt·(1 + s_int/s_tri) = {k_loop:.3f}·Δt (s_int = (VDD/2)/(R_fb·C_int),
s_tri = 2·V_tri,pp·fc). ngspice loop model (sharp comparators, T-line delay): {cl['idle_delay5n']['vrms'] * 1e3:.1f}
mV rms at 5 ns (predicted {cl_pred['idle_delay5n'] * 1e3:.1f}), {cl['idle_delay20n']['vrms'] * 1e3:.1f} mV rms
at 20 ns (predicted {cl_pred['idle_delay20n'] * 1e3:.1f}).

**Offset.** Open loop, a comparator offset V_os on one leg moves both its edges by V_os/s_tri, so
V_diff has two pulses of the same sign: a duty offset V_os/V_tri,pp, DC = VDD·V_os/V_tri,pp (10 mV:
{cf_os['mean'] * 1e3:.1f} mV closed form, {nm_os['mean'] * 1e3:.1f} mV numpy) and mostly even carrier harmonics.
In the loop the integrator removes it: the comparator offset reaches the output divided by the OTA's
DC gain and multiplied by the noise gain 1+R_fb/R_in = {1 + spec.gain:g} (10 mV at A0 = {a0_demo_db:g} dB:
ngspice {cl['idle_os10m_a60']['mean'] * 1e6:.1f} µV, predicted {os_pred * 1e6:.1f} µV). The OTA's own
offset reaches the output times {1 + spec.gain:g} with nothing to remove it. With a resistive filterless
load an output offset ΔV means pulses of VDD for a fraction ΔV/VDD of the time: supply current ΔV/R_L,
independent of VDD.

**Criterion and limits.** Each mechanism may draw at most {IDLE_PULSE_BUDGET * 1e6:g} µA (the budget
blocks sum to {sum(spec.budget_current.values()) * 1e6:.1f} µA of the {spec.row('idle_current').limit_si * 1e6:g} µA
idle row, leaving {(spec.row('idle_current').limit_si - sum(spec.budget_current.values())) * 1e6:.1f} µA). At
VDD = {vdd_max:g} V and fc = {fc_max / 1e3:.1f} kHz (worst) the leg-to-leg **delay mismatch must stay below
{dt_max * 1e12:.1f} ps** (comparator + driver + bridge, closed-loop stretch {k_max:.3f}); the output offset
below {dv_out_max * 1e6:.0f} µV, i.e. a **leg-to-leg OTA offset below {vos_ota_max * 1e6:.2f} µV** and a
comparator offset below {vos_ota_max * 1e6:.2f} µV·A0 ({vos_comp_ol * 1e6:.1f} µV for a modulator without the
loop). For an assumed {VOS_COMP_ASSUMED * 1e3:g} mV comparator offset the OTA needs A0 ≥ {a0_req:g} dB
(ota section). **These limits are far tighter than an ordinary OTA (mV offset) or a pair of comparator
chains (tens of ps) can meet**: a 5 ns mismatch alone draws {i5 * 1e6:.0f} µA, a 1 mV output offset {1e-3 / rl * 1e6:.0f} µA.
Either the integrator is offset-cancelled (chopped or auto-zeroed) and the two legs' edges are derived
from one timing path, or the idle row is measured with the speaker's inductance in the load (a series L
turns the pulses into a small ripple current; the DC part ΔV/R_L then flows only a ΔV/VDD fraction of
the time from the supply). This needs a decision on the idle bench's load before the cells are signed off.

ngspice closed-loop checks: {len(cl)} runs in {t_cl:.1f} s (0.15 ms each, 0.5 ns step).
"""
    derived = dict(
        idle_pulse_budget_a=IDLE_PULSE_BUDGET,
        max_delay_mismatch_s=dt_max,
        max_offset_v=vos_ota_max,
        max_output_offset_v=dv_out_max,
        max_comp_offset_open_loop_v=vos_comp_ol,
        comp_offset_over_a0_v=vos_ota_max,
        dc_gain_db_for_comp_offset=a0_req,
        vos_comp_assumed_v=VOS_COMP_ASSUMED,
        loop_delay_factor=k_loop,
        idle_vrms_matched=idle0["vrms"],
        delay_sweep=dict(dt_s=[float(d) for d in dts], p_load_w=[c["p_load"] for c in cf],
                         i_supply_a=[c["i_supply"] for c in cf],
                         vrms_v=[c["vrms"] for c in cf]),
        closed_loop=cl, sim_wall_s=round(t_cl, 1),
    )
    return Section("bd", "BD three-level modulation: idle ripple and leg mismatch", text, figs,
                   plots, derived)


def _plots(outdir, spec, des, dts, cf, nm):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    vdd, rl, fc, vpp = spec.supply_nom, spec.load_ohm, spec.carrier_hz, des["v_tri_pp"]
    out = []
    fig, ax = plt.subplots(1, 2, figsize=(8, 3.2))
    for d in DELAYS_PLOT:
        m = pwm_idle(vdd, rl, fc, vpp, dt=d, n=2 ** 18)
        ax[0].plot(m["t"] * 1e6, m["vd"], lw=0.8, label=f"Δt = {d * 1e9:g} ns")
        # zoom on the first edge (triangle crosses VCM at T/4)
        te = 0.25 / fc
        z = pwm_idle(vdd, rl, fc, vpp, dt=d, n=2 ** 22)
        sel = np.abs(z["t"] - te) < 40e-9
        ax[1].plot((z["t"][sel] - te) * 1e9, z["vd"][sel], lw=1.0, label=f"Δt = {d * 1e9:g} ns")
    ax[0].set(xlabel="time [µs]", ylabel="V_diff [V]", title="idle, one carrier period")
    ax[1].set(xlabel="time from edge [ns]", ylabel="V_diff [V]", title="zoom on one edge")
    for a in ax:
        a.grid(alpha=0.3)
        a.legend(fontsize=7)
    fig.tight_layout()
    p = outdir / "bd_idle_waveforms.png"
    fig.savefig(p, dpi=80)
    plt.close(fig)
    out.append(p)

    fig, ax = plt.subplots(1, 2, figsize=(8, 3.2))
    dfine = np.linspace(0, 20e-9, 81)
    k = loop_delay_factor(spec)
    ax[0].plot(dfine * 1e9, [delay_closed_form(vdd, rl, fc, d)["p_load"] * 1e3 for d in dfine],
               label="closed form")
    ax[0].plot(dfine * 1e9, [delay_closed_form(vdd, rl, fc, d * k)["p_load"] * 1e3
                             for d in dfine], "--", label="closed form, in loop")
    ax[0].plot(dts * 1e9, [m["p_load"] * 1e3 for m in nm], "o", label="numpy PWM model")
    ax[0].set(xlabel="leg delay mismatch Δt [ns]", ylabel="idle load power [mW]")
    ax0b = ax[0].twinx()
    ax0b.set_ylabel("supply current [mA]")
    lo, hi = ax[0].get_ylim()
    ax0b.set_ylim(lo / vdd, hi / vdd)
    ax[0].legend(fontsize=7)
    ax[0].grid(alpha=0.3)
    n = np.arange(1, 81)
    for d in (1e-9, 5e-9, 20e-9):
        a = delay_lines(vdd, fc, d, n)
        sel = a > 0
        ax[1].semilogx(n[sel] * fc, 20 * np.log10(a[sel] / 1e-6), "o-", ms=2, lw=0.6,
                       label=f"Δt = {d * 1e9:g} ns")
    ax[1].set(xlabel="frequency [Hz]", ylabel="line amplitude [dBµV]",
              title="idle V_diff carrier harmonics")
    ax[1].legend(fontsize=7)
    ax[1].grid(alpha=0.3)
    fig.tight_layout()
    p = outdir / "bd_idle_power.png"
    fig.savefig(p, dpi=80)
    plt.close(fig)
    out.append(p)
    return out
