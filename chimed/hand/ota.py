"""Integrator OTA specification from a behavioural loop model (Fan 001:477-496 method).

The loop (template spice/hand_loop_bd.spice.j2): per leg an inverting integrator R_in / R_fb /
C_int around an "ideal OTA" (DC gain A0 and one pole, Fan Fig. 3.3 described at 001:481), a
comparator against the one triangle and an ideal bridge leg; the filterless switching output
itself is fed back through R_fb.  Legs get -vin/2 and +vin/2, so they compare opposite signals
with the same triangle: three-level (BD) modulation.  The load is the speaker, R_L in series with
its voice-coil inductance (spec.load_henry); THD is taken on the voltage across R_L.

THD is measured by a coherent FFT: the record holds an integer number of signal (and carrier)
periods; the simulator's non-uniform record is resampled onto 2^N equal cells by the exact cell
average of the piecewise-linear waveform (an integrate-and-dump, which also keeps carrier
sidebands from aliasing into the audio band; droop at 20 kHz is < 1e-6), no window; harmonics
2..n up to 20 kHz (a brick-wall 20 kHz measurement bandwidth).

Starting from A0 = 120 dB, GBW = 1 GHz, A0 and GBW are lowered one at a time over a grid until
the THD degrades by 1 dB; the knee plus margin is the THD requirement.  The DC gain spec is the
larger of that and the gain that keeps a comparator offset inside the idle budget (bd.py).
"""
from __future__ import annotations

import math
import time
from dataclasses import dataclass

import numpy as np

from ..ngspice import SimulationError, run_many
from ..paths import REPORTS
from ..render import render
from ..results import Figure
from . import Section

TEMPLATE = "spice/hand_loop_bd.spice.j2"
FMAX = 20e3                       # measurement bandwidth (brick wall)
# --- design choices (reasons in the report text) -----------------------------------------
R_IN = 200e3                      # per leg, res_high_po_1p41
V_TRI_PP = 0.6                    # triangle amplitude assumed (oscillator's dV)
UGF_FRACTION = 0.2                # loop unity-gain frequency = carrier / 5
# --- simulation settings (convergence shown in the report) --------------------------------
TMAX = 5e-9                       # 20 ns moves THD by 3 dB, 40 ns by 30 dB (see report)
K_CMP = 300.0                     # comparator tanh gain [1/V]: edges ~10 ns, fine for THD
SETTLE = 1e-3
RECORD = 2e-3
NFFT = 2 ** 16
R_ON = 0.5                         # per switch: the efficiency row allows 2 R_on ~ 12 % of 8 ohm
A0_GRID_DB = (100, 80, 70, 60, 55, 50, 45, 40, 35, 30, 25)
GBW_GRID = (300e6, 100e6, 30e6, 20e6, 10e6, 7e6, 5e6, 4e6, 3e6, 2e6, 1e6)
A0_REF_DB, GBW_REF = 120.0, 1e9
MARGIN_A0_DB, MARGIN_GBW = 6.0, 2.0
MARGIN_OFFSET_DB = 6.0            # the comparator offset may use half the allowed output offset
ORDER2_RATIO, ORDER2_FZ, ORDER2_R2 = 1.0, 10e3, 400e3   # second-order option evaluated
KT = 1.380649e-23 * 300.15


# ------------------------------------------------------------------------------------------
# closed-form loop design
# ------------------------------------------------------------------------------------------
def loop_design(spec, r_in: float = R_IN, v_tri_pp: float = V_TRI_PP,
                ugf_fraction: float = UGF_FRACTION) -> dict:
    """Integrator components and loop figures (closed form, no simulation).

    Per leg the modulator gain is VDD/V_tri,pp (the leg's mean output moves 0..VDD as the duty
    goes 0..1) and the integrator through R_fb is 1/(s R_fb C_int), so the loop gain is
    L(s) = VDD / (V_tri,pp s R_fb C_int) and UGF = VDD / (2 pi V_tri,pp R_fb C_int).
    """
    vdd, fc = spec.supply_nom, spec.carrier_hz
    r_fb = spec.gain * r_in
    ugf_target = ugf_fraction * fc
    c_raw = vdd / (2 * math.pi * v_tri_pp * r_fb * ugf_target)
    c_int = round(c_raw * 1e12 * 2) / 2 * 1e-12          # 0.5 pF grid
    ugf = vdd / (2 * math.pi * v_tri_pp * r_fb * c_int)
    s_tri = 2 * v_tri_pp * fc                              # triangle slope [V/s]
    # integrator slope: idle (leg at a rail, VCM at the virtual ground) and worst case
    # (input current at full scale adding to the feedback current)
    s_idle = (vdd / 2) / (r_fb * c_int)
    s_worst = ((vdd / 2) / r_fb + (spec.full_scale_v / 2) / r_in) / c_int
    ripple_pp_idle = s_idle * 0.5 / fc
    # thermal noise of R_in || R_fb per leg, referred to the differential output, 20 kHz
    en_leg2 = 4 * KT * r_in * (1 + r_in / r_fb) * FMAX
    vn_out = math.sqrt(2 * en_leg2) * spec.gain
    # idle supply current of the feedback resistors: each leg's output sits at VDD half the
    # time and drives (VDD/2)/R_fb into the virtual ground
    i_rfb = 2 * 0.5 * (vdd / 2) / r_fb
    return dict(r_in=r_in, r_fb=r_fb, c_int=c_int, v_tri_pp=v_tri_pp, ugf_hz=ugf,
                s_tri=s_tri, s_int_idle=s_idle, s_int_worst=s_worst,
                slope_ratio_worst=s_worst / s_tri, ripple_pp_idle=ripple_pp_idle,
                vn_out_rms=vn_out, i_rfb_idle=i_rfb)


def loop_params(spec, design: dict, **over) -> dict:
    """Template parameters for one loop simulation (THD settings by default)."""
    vcm = spec.supply_nom / 2
    p = dict(reltol=1e-3, vdd=spec.supply_nom, vtri_lo=vcm - design["v_tri_pp"] / 2,
             vtri_hi=vcm + design["v_tri_pp"] / 2, fc=spec.carrier_hz, comp_os_b=0.0,
             delay_b=0.0, vin_amp=0.85 * spec.full_scale_v, fin=1e3, rin=design["r_in"],
             rfb=design["r_fb"], cint=design["c_int"], a0=10 ** (A0_REF_DB / 20), gbw=GBW_REF,
             kcmp=K_CMP, ron=R_ON, rload=spec.load_ohm, lload=spec.load_henry, ota_os_b=0.0,
             order2=False, r2=0.0, r2z=0.0, c2=0.0, tstep=TMAX, tmax=TMAX,
             tstart=SETTLE, tstop=SETTLE + RECORD)
    p.update(over)
    return p


# ------------------------------------------------------------------------------------------
# coherent FFT
# ------------------------------------------------------------------------------------------
def resample_uniform(t, v, t0: float, t1: float, n: int) -> np.ndarray:
    """Exact cell averages of the piecewise-linear (t, v) over n equal cells of [t0, t1]."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    slack = 1e-6 * (t1 - t0)  # ngspice starts the saved record a step after tstart
    if t[0] > t0 + slack or t[-1] < t1 - slack:
        raise ValueError(f"record [{t[0]}, {t[-1]}] does not cover [{t0}, {t1}]")
    q = np.concatenate([[0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))])
    e = np.linspace(t0, t1, n + 1)
    i = np.clip(np.searchsorted(t, e, side="right") - 1, 0, len(t) - 2)
    dt = e - t[i]
    h = t[i + 1] - t[i]
    s = np.divide(v[i + 1] - v[i], h, out=np.zeros_like(h), where=h > 0)
    qe = q[i] + v[i] * dt + 0.5 * s * dt * dt
    return np.diff(qe) / ((t1 - t0) / n)


def thd_coherent(x, cycles: int, record_s: float, fmax: float = FMAX) -> dict:
    """THD of an equally spaced record holding exactly `cycles` signal periods (no window).

    Returns thd (ratio), the fundamental and harmonic amplitudes (peak) and the harmonic orders
    counted (2..n, n f0 <= fmax)."""
    x = np.asarray(x, float)
    spec = np.fft.rfft(x) / len(x) * 2
    f0 = cycles / record_s
    n = int(math.floor(fmax / f0 + 1e-9))
    if n < 2:
        raise ValueError(f"no harmonic of {f0:g} Hz below {fmax:g} Hz")
    amps = np.abs(spec[[k * cycles for k in range(1, n + 1)]])
    thd = float(np.sqrt(np.sum(amps[1:] ** 2)) / amps[0])
    return dict(thd=thd, fund=float(amps[0]), harm=amps[1:], orders=list(range(2, n + 1)),
                f0=f0, spectrum=np.abs(spec), df=1 / record_s)


COLS = dict(vd=1, vr=2, il=3, vsw=4)   # columns of vd.txt after the time


def read_record(res) -> dict:
    """Time and the saved vectors (vd, vr, il, vsw) of one finished loop simulation."""
    f = res.workdir / "vd.txt"
    if not f.exists():
        raise SimulationError(f"{res.name}: no vd.txt written", res.log)
    d = np.loadtxt(f)
    if d.ndim != 2 or d.shape[1] != 1 + len(COLS) or len(d) < 1000 or not np.all(np.isfinite(d)):
        raise SimulationError(f"{res.name}: bad or short record in {f}", res.log)
    return dict(t=d[:, 0], **{k: d[:, c] for k, c in COLS.items()})


def measure(res, p: dict, col: str = "vr") -> dict:
    """THD and gain of one finished loop simulation, on the voltage across the load's R
    (col='vr': R times the speaker current, what the speaker turns into sound) or the bridge
    output voltage (col='vd')."""
    r = read_record(res)
    t, v = r["t"], r[col]
    t1 = p["tstop"]
    rec = p["tstop"] - p["tstart"]
    cycles = int(round(rec * p["fin"]))
    if abs(cycles - rec * p["fin"]) > 1e-6 or abs(rec * p["fc"] - round(rec * p["fc"])) > 1e-6:
        raise ValueError("record is not coherent with the signal and the carrier")
    x = resample_uniform(t, v, t1 - rec, t1, NFFT)
    m = thd_coherent(x, cycles, rec)
    m["gain"] = m["fund"] / p["vin_amp"]
    m["x"] = x
    m["x_vd"] = x if col == "vd" else resample_uniform(t, r["vd"], t1 - rec, t1, NFFT)
    m["wall"] = res.wall
    return m


def simulate(spec, points: list[tuple[str, dict]], subdir: str = "hand/ota") -> dict:
    """Run (name, params) loop simulations in parallel; return name -> measurement."""
    decks = [(n, render(TEMPLATE, **p)) for n, p in points]
    results = run_many(decks, subdir=subdir, expect=("npts",))
    return {r.name: measure(r, p) for r, (_, p) in zip(results, points)}


def _db(x: float) -> float:
    return 20 * math.log10(x)


def _name_a0(a: float) -> str:
    return f"a0_{a:g}dB"


def _name_gbw(g: float) -> str:
    return f"gbw_{g / 1e6:g}MHz"


def _knee(values, thd_db, ref_db):
    """Lowest grid value (values in decreasing order) with THD within 1 dB of the reference,
    all values above it also within 1 dB."""
    knee = None
    for v, t in zip(values, thd_db):
        if t - ref_db > 1.0:
            break
        knee = v
    return knee


def order2_params(ratio: float = ORDER2_RATIO, fz: float = ORDER2_FZ,
                  r2: float = ORDER2_R2) -> dict:
    """Template parameters of the second-order option: a second inverting integrator per leg,
    R2 in, R2z + C2 in the feedback: (1 + s R2z C2)/(s R2 C2).  Above f_z = 1/(2 pi R2z C2) the
    loop is the first-order one times R2z/R2 (ratio), below it 1/s^2."""
    return dict(order2=True, r2=r2, r2z=ratio * r2, c2=1 / (2 * math.pi * fz * ratio * r2))


# ------------------------------------------------------------------------------------------
def analyze(spec, kit=None) -> Section:
    from . import bd  # offset requirement on A0 (closed form, speaker load)

    cfg = spec.config
    outdir = REPORTS / "hand" / cfg
    outdir.mkdir(parents=True, exist_ok=True)
    des = loop_design(spec)
    des_slow = loop_design(spec, ugf_fraction=UGF_FRACTION / 2)
    ref_over = dict(a0=10 ** (A0_REF_DB / 20), gbw=GBW_REF)
    o2 = order2_params()

    # batch 1: reference (speaker load), convergence check, one-at-a-time grids, and the
    # comparisons: bare resistor (R_on 0.5 and the previous 0.1 ohm), second-order loop,
    # first-order loop at half the UGF
    pts = [("ref", loop_params(spec, des)),
           ("ref_6k", loop_params(spec, des, fin=6e3))]
    for tm in (2.5e-9, 10e-9, 20e-9):
        pts.append((f"ref_tmax{tm * 1e9:g}ns", loop_params(spec, des, tmax=tm, tstep=tm)))
    for a in A0_GRID_DB:
        pts.append((_name_a0(a), loop_params(spec, des, a0=10 ** (a / 20))))
    for g in GBW_GRID:
        pts.append((_name_gbw(g), loop_params(spec, des, gbw=g)))
    cmp_runs = [("R_1k", dict(lload=0.0)), ("R_6k", dict(lload=0.0, fin=6e3)),
                ("R_ron0.1_6k", dict(lload=0.0, ron=0.1, fin=6e3)),
                ("o2_1k", dict(o2)), ("o2_6k", dict(o2, fin=6e3))]
    pts += [(n, loop_params(spec, des, **o)) for n, o in cmp_runs]
    pts.append(("ref_6k_fs05", loop_params(spec, des, fin=6e3, vin_amp=0.5 * spec.full_scale_v)))
    pts.append(("ref_6k_kcmp3000", loop_params(spec, des, fin=6e3, kcmp=3000.0)))
    pts.append(("slow_1k", loop_params(spec, des_slow)))
    pts.append(("slow_6k", loop_params(spec, des_slow, fin=6e3)))
    t0 = time.monotonic()
    m1 = simulate(spec, pts)
    wall1 = time.monotonic() - t0
    ref_db = _db(m1["ref"]["thd"])
    a0s = [A0_REF_DB, *A0_GRID_DB]
    gbws = [GBW_REF, *GBW_GRID]
    a0_thd = [ref_db] + [_db(m1[_name_a0(a)]["thd"]) for a in A0_GRID_DB]
    gbw_thd = [ref_db] + [_db(m1[_name_gbw(g)]["thd"]) for g in GBW_GRID]
    a0_knee = _knee(a0s, a0_thd, ref_db)
    gbw_knee = _knee(gbws, gbw_thd, ref_db)
    a0_thd_spec_db = a0_knee + MARGIN_A0_DB
    gbw_spec = gbw_knee * MARGIN_GBW
    # DC gain needed so that the comparator offset, divided by A0 and multiplied by the noise
    # gain, uses at most half the output offset the idle budget allows (bd.py, speaker load)
    a0_offset_db = bd.required_a0_db(spec, bd.VOS_COMP_ASSUMED, margin_db=MARGIN_OFFSET_DB)
    a0_spec_db = max(a0_thd_spec_db, a0_offset_db)
    a0_from = "THD" if a0_thd_spec_db >= a0_offset_db else "the comparator offset"
    v_out_max = bd.max_output_offset(spec)

    # batch 2: the spec point at 1 kHz and 6 kHz, the joint knee
    spec_over = dict(a0=10 ** (a0_spec_db / 20), gbw=gbw_spec)
    knee_over = dict(a0=10 ** (a0_knee / 20), gbw=gbw_knee)
    pts2 = [("spec_1k", loop_params(spec, des, **spec_over)),
            ("spec_6k", loop_params(spec, des, fin=6e3, **spec_over)),
            ("knee_joint_1k", loop_params(spec, des, **knee_over))]
    t0 = time.monotonic()
    m2 = simulate(spec, pts2)
    wall2 = time.monotonic() - t0
    m = {**m1, **m2}
    walls = [r["wall"] for r in m.values()]
    thd1k, thd6k = m["spec_1k"]["thd"], m["spec_6k"]["thd"]
    gain_err = m["ref"]["gain"] / spec.gain - 1
    lh, rl = spec.load_henry, spec.load_ohm
    att6k = rl / abs(rl + 2j * math.pi * 6e3 * lh)

    plots = _plots(outdir, a0s, a0_thd, gbws, gbw_thd, ref_db, a0_knee, gbw_knee, m["spec_1k"],
                   a0_spec_db, gbw_spec)

    thd_limit = spec.row("thd").limit_si
    figs = [
        Figure("THD 1 kHz 0.85 FS, OTA at spec, speaker load", cfg, "ideal-loop", thd1k * 100,
               "%", thd_limit * 100, "max", f"{_db(thd1k):.1f} dB, harmonics to 20 kHz"),
        Figure("THD 6 kHz 0.85 FS, OTA at spec, speaker load (added check)", cfg, "ideal-loop",
               thd6k * 100, "%", thd_limit * 100, "max", f"{_db(thd6k):.1f} dB"),
        Figure("THD 6 kHz 0.85 FS, reference OTA, bare resistor", cfg, "ideal-loop",
               m["R_6k"]["thd"] * 100, "%", None, "info",
               f"R_on 0.1 ohm: {m['R_ron0.1_6k']['thd'] * 100:.4f} %"),
        Figure("THD 6 kHz 0.85 FS, second-order loop option", cfg, "ideal-loop",
               m["o2_6k"]["thd"] * 100, "%", None, "info",
               f"closed-loop gain {m['o2_6k']['gain']:.3f}"),
        Figure("THD degradation at spec vs reference OTA", cfg, "ideal-loop",
               _db(thd1k) - ref_db, "dB", 1.0, "max"),
        Figure("closed-loop gain error vs R_fb/R_in", cfg, "ideal-loop", abs(gain_err) * 100,
               "%", 2.0, "max"),
        Figure("integrator slope / triangle slope (worst)", cfg, "closed-form",
               des["slope_ratio_worst"], "", 1.0, "max", "< 1 for one crossing per edge"),
        Figure("loop unity-gain frequency", cfg, "closed-form", des["ugf_hz"] / 1e3, "kHz"),
        Figure("OTA DC gain spec", cfg, "derived", a0_spec_db, "dB"),
        Figure("OTA GBW spec", cfg, "derived", gbw_spec / 1e6, "MHz"),
    ]

    area = ""
    if kit is not None:
        try:
            rsh, cden = kit.res_sheet(), kit.cap_density()
            sq = 2 * (des["r_in"] + des["r_fb"]) / rsh
            a_c = 2 * des["c_int"] / cden  # um^2 (cden in F/um^2)
            area = (f" With the kit's {rsh:.0f} Ω/□ (res_high_po_1p41) and "
                    f"{cden * 1e15:.2f} fF/µm² (cap_mim_m3_2) the two legs need "
                    f"{sq:.0f} squares of resistor ({sq * 1.41 ** 2:.0f} µm² of "
                    f"body) and {a_c:.0f} µm² of capacitor.")
        except Exception:  # kit without passives: leave the area to the budget section
            area = ""

    fs_out = spec.gain * spec.full_scale_v / math.sqrt(2)
    rows_a0 = " · ".join(f"{a:g} dB: {t:.2f}" for a, t in zip(a0s, a0_thd))
    rows_gbw = " · ".join(f"{g / 1e6:g} MHz: {t:.2f}" for g, t in zip(gbws, gbw_thd))
    conv = " · ".join(f"{k}: {_db(m1[n]['thd']):.2f} dB" for k, n in
                      (("2.5 ns", "ref_tmax2.5ns"), ("5 ns", "ref"), ("10 ns", "ref_tmax10ns"),
                       ("20 ns", "ref_tmax20ns")))
    h3 = lambda k: _db(m[k]["harm"][1] / m[k]["fund"])  # noqa: E731
    pct = lambda k: f"{m[k]['thd'] * 100:.4f} %"  # noqa: E731
    text = f"""\
**Loop.** Per leg an inverting integrator: R_in = {des['r_in'] / 1e3:.0f} kΩ from the audio input
(±vin/2 around VCM), R_fb = gain·R_in = {des['r_fb'] / 1e3:.0f} kΩ from the switched output leg
(filterless: the bridge output itself is fed back), C_int = {des['c_int'] * 1e12:.1f} pF; each
integrator output is compared with the one triangle of {des['v_tri_pp']:.2f} V pp, and since the
legs carry opposite signals the bridge switches in three levels (BD; Colli-Menchi 2015, §3.3.3,
Fig. 3.50–3.51).
Per leg the loop gain is VDD/(V_tri,pp·s·R_fb·C_int), so the loop's unity-gain frequency is
{des['ugf_hz'] / 1e3:.1f} kHz = fc/{spec.carrier_hz / des['ugf_hz']:.1f} (Colli-Menchi 2015, §3.3.1, picks
fc/10; fc/5 keeps {_db(des['ugf_hz'] / 1e3):.0f} dB of loop gain at 1 kHz).
C_int is set by that UGF; the ripple check is the slope condition: the integrator's worst-case slope
({des['s_int_worst'] / 1e6:.3f} V/µs, a leg at the rail plus full-scale input current) is
{des['slope_ratio_worst']:.2f} of the triangle's ({des['s_tri'] / 1e6:.2f} V/µs), so each carrier edge
gives exactly one crossing; the idle ripple is {des['ripple_pp_idle'] * 1e3:.0f} mV pp against the
{des['v_tri_pp']:.2f} V triangle. R_in = {des['r_in'] / 1e3:.0f} kΩ (upper end of 50–200 kΩ): the
resistors' noise at the output is {des['vn_out_rms'] * 1e6:.0f} µV rms in 20 kHz (4kT·R_in·(1+R_in/R_fb)
per leg, ×√2, ×gain: {_db(fs_out / des['vn_out_rms']):.0f} dB below the {fs_out:.2f} V rms full-scale output),
the feedback resistors draw {des['i_rfb_idle'] * 1e6:.2f} µA from the supply at idle (falls as 1/R), and a
larger R would shrink C_int further below the OTA's own load; Colli-Menchi 2015, §3.3.1,
Table 3.5 is the procedure.{area}

**Method** (Fan 2023, §3.4.1): the OTA is an "ideal OTA" with DC gain A0 and one
pole (VCVS + RC + unity buffer clamped to the rails), the comparators are tanh B-sources
(gain {K_CMP:g}/V), the bridge legs ideal sources with R_on = {R_ON:g} Ω each. The load is the
speaker, {rl:g} Ω in series with {lh * 1e6:g} µH (spec `load.inductance`); THD is taken on the voltage
across its resistance (R_L × speaker current, what becomes sound). 1 kHz, 0.85 FS
({0.85 * spec.full_scale_v:.4g} V peak differential input): coherent FFT of a
{RECORD * 1e3:g} ms record after {SETTLE * 1e3:g} ms settling ({RECORD * 1e3:g} signal periods, {RECORD * spec.carrier_hz:.0f} carrier periods),
resampled to {NFFT} equal cells by exact cell averaging, no window, harmonics 2..{int(FMAX / 1e3)} inside a brick-wall
20 kHz band. Step size: `tran` with TMAX {TMAX * 1e9:g} ns, gear, reltol 1e-3 (reference THD vs TMAX:
{conv}). Reference (A0 {A0_REF_DB:g} dB, GBW 1 GHz): THD {ref_db:.2f} dB ({pct('ref')}), H3 {h3('ref'):.1f} dBc.

**Grid.** THD (dB) vs A0 at GBW 1 GHz: {rows_a0}. THD (dB) vs GBW at A0 120 dB: {rows_gbw}.
The 1 dB knee is A0 = {a0_knee:g} dB and GBW = {gbw_knee / 1e6:g} MHz; both at the knee together give
{_db(m['knee_joint_1k']['thd']):.2f} dB. With margin (+{MARGIN_A0_DB:g} dB, ×{MARGIN_GBW:g}) the THD
spec is A0 ≥ {a0_thd_spec_db:g} dB, GBW ≥ {gbw_spec / 1e6:g} MHz.
**Offset.** In closed loop a comparator offset reaches the output divided by A0 and multiplied by the
noise gain 1+R_fb/R_in; with the speaker load an output offset V_os costs ≈ V_os²·R_tot/R_L²/VDD of
supply current (section bd), so the idle budget allows {v_out_max * 1e3:.2f} mV at the output. For the
assumed {bd.VOS_COMP_ASSUMED * 1e3:g} mV comparator offset, using at most half of that (margin
{MARGIN_OFFSET_DB:g} dB, the other half left to the OTA's own offset) needs A0 ≥ {a0_offset_db:g} dB
(the bare-resistor analysis asked {bd.required_a0_resistive_db(spec, bd.VOS_COMP_ASSUMED):g} dB without margin). The DC gain is set by {a0_from}.
OTA spec: **A0 ≥ {a0_spec_db:g} dB, GBW ≥ {gbw_spec / 1e6:g} MHz**, unity-gain stable into C_int =
{des['c_int'] * 1e12:.1f} pF, leg-to-leg input offset ≤ {v_out_max / (1 + spec.gain) * 1e3:.2f} mV (section bd);
its slew need is small (the integrator swings {des['s_int_worst'] / 1e6:.3f} V/µs at worst). At the spec:
THD {_db(thd1k):.2f} dB ({thd1k * 100:.4f} %) at 1 kHz and {_db(thd6k):.2f} dB ({thd6k * 100:.4f} %) at 6 kHz.
Closed-loop gain {m['ref']['gain']:.4f} against R_fb/R_in = {spec.gain:g} at 1 kHz (the speaker current
rolls off as R/|R+jωL|: {att6k:.4f} at 6 kHz). The slew rate and output swing of a real OTA are not in
this model (the buffer is only clamped to the rails).

**Speaker load vs bare resistor, and the loop's own distortion.** Reference OTA, 0.85 FS: bare
{rl:g} Ω {pct('R_1k')} at 1 kHz and {pct('R_6k')} at 6 kHz (R_on {R_ON:g} Ω; {pct('R_ron0.1_6k')} at the previous
R_on = 0.1 Ω of the earlier analysis); speaker load {pct('ref')} at 1 kHz and {pct('ref_6k')} at
6 kHz. The inductor smooths the load current, so R_on no longer carries VDD/R_L pulses; what is left
is the first-order loop's own distortion, H3 ({h3('ref_6k'):.1f} dBc at 18 kHz). It grows as the
amplitude squared (0.5 FS: {pct('ref_6k_fs05')}, {_db(m['ref_6k']['thd'] / m['ref_6k_fs05']['thd']):.1f} dB less for
{_db(0.85 / 0.5):.1f} dB less signal), does not depend on the comparator's sharpness (gain 3000/V:
{pct('ref_6k_kcmp3000')}) or the step (above), and hardly on the loop's UGF: at half the UGF (C_int ×2,
half the ripple and half the loop gain) it is {pct('slow_1k')} at 1 kHz and {pct('slow_6k')} at 6 kHz. That
is what the ripple fed back through R_fb does (the integrator turns it into a signal-dependent
triangle at the comparator); the report does not prove the mechanism further. **Risk for the thd
row:** none at 1 kHz ({_db(thd_limit / thd1k):.0f} dB below the 0.1 % limit at the OTA spec); at 6 kHz (an
added check, not the row) the margin is only {_db(thd_limit / thd6k):.1f} dB. **Second-order option**
evaluated (a second inverting integrator per leg with a zero, R2z/R2 = {ORDER2_RATIO:g},
f_z = {ORDER2_FZ / 1e3:g} kHz, the same UGF): {pct('o2_1k')} at 1 kHz and {pct('o2_6k')} at 6 kHz — worse. The
1/s² loop peaks in band (closed-loop gain {m['o2_6k']['gain']:.3f} at 6 kHz: {m['o2_6k']['gain'] * 0.85 * spec.full_scale_v:.2f} V
peak asked of a bridge that gives about VDD·R_L/(R_L+2·R_on) = {spec.supply_nom * rl / (rl + 2 * R_ON):.2f} V), so
the output clips at 0.85 FS, and the extra integrator carries the same ripple. As it stands a
second-order loop does not help; if the 6 kHz margin matters, ripple compensation (or a higher
carrier) is the lever, not more loop gain.

**Wall time.** {len(pts)} simulations in {wall1:.1f} s and {len(pts2)} in {wall2:.1f} s, run_many in
parallel, one thread each; single runs took {min(walls):.1f}–{max(walls):.1f} s
({SETTLE * 1e3 + RECORD * 1e3:g} ms simulated each).
"""
    derived = dict(
        dc_gain_db=a0_spec_db, gbw_hz=gbw_spec, dc_gain_db_thd=a0_thd_spec_db,
        dc_gain_db_offset=a0_offset_db, dc_gain_from=a0_from, knee_dc_gain_db=a0_knee,
        knee_gbw_hz=gbw_knee, margin_a0_db=MARGIN_A0_DB, margin_gbw=MARGIN_GBW,
        margin_offset_db=MARGIN_OFFSET_DB,
        r_in=des["r_in"], r_fb=des["r_fb"], c_int=des["c_int"], v_tri_pp=des["v_tri_pp"],
        loop_ugf_hz=des["ugf_hz"], slope_ratio_worst=des["slope_ratio_worst"],
        load_henry=lh, r_on=R_ON,
        thd_ref_1k=m["ref"]["thd"], thd_1k=thd1k, thd_6k=thd6k, thd_ref_6k=m["ref_6k"]["thd"],
        thd_resistive_1k=m["R_1k"]["thd"], thd_resistive_6k=m["R_6k"]["thd"],
        thd_resistive_ron01_6k=m["R_ron0.1_6k"]["thd"],
        thd_order2_1k=m["o2_1k"]["thd"], thd_order2_6k=m["o2_6k"]["thd"],
        gain_order2_6k=m["o2_6k"]["gain"],
        thd_half_ugf_1k=m["slow_1k"]["thd"], thd_half_ugf_6k=m["slow_6k"]["thd"],
        closed_loop_gain=m["ref"]["gain"],
        grid_a0=dict(zip([float(a) for a in a0s], a0_thd)),
        grid_gbw=dict(zip([float(g) for g in gbws], gbw_thd)),
        sim_wall_s=dict(batch1=round(wall1, 1), batch2=round(wall2, 1),
                        per_run_min=round(min(walls), 2), per_run_max=round(max(walls), 2)),
    )
    return Section("ota", "Integrator OTA specification (loop model, speaker load)", text, figs,
                   plots, derived)


def _plots(outdir, a0s, a0_thd, gbws, gbw_thd, ref_db, a0_knee, gbw_knee, mspec, a0_spec,
           gbw_spec):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = []
    fig, ax = plt.subplots(1, 2, figsize=(8, 3.2))
    ax[0].plot(a0s, a0_thd, "o-")
    ax[0].axhline(ref_db + 1, ls="--", c="r", lw=0.8, label="ref + 1 dB")
    ax[0].axvline(a0_knee, ls=":", c="k", lw=0.8, label="knee")
    ax[0].axvline(a0_spec, ls="-.", c="g", lw=0.8, label="spec")
    ax[0].set(xlabel="OTA DC gain [dB] (GBW 1 GHz)", ylabel="THD [dB]")
    ax[0].legend(fontsize=7)
    ax[0].grid(alpha=0.3)
    ax[1].semilogx(gbws, gbw_thd, "o-")
    ax[1].axhline(ref_db + 1, ls="--", c="r", lw=0.8)
    ax[1].axvline(gbw_knee, ls=":", c="k", lw=0.8)
    ax[1].axvline(gbw_spec, ls="-.", c="g", lw=0.8)
    ax[1].set(xlabel="OTA GBW [Hz] (A0 120 dB)", ylabel="THD [dB]")
    ax[1].grid(alpha=0.3)
    fig.suptitle("THD 1 kHz, 0.85 FS, harmonics to 20 kHz", fontsize=9)
    fig.tight_layout()
    p = outdir / "ota_thd_grid.png"
    fig.savefig(p, dpi=80)
    plt.close(fig)
    out.append(p)

    sp = mspec["spectrum"]
    f = np.arange(len(sp)) * mspec["df"]
    fig, ax = plt.subplots(figsize=(6, 3.2))
    sel = (f > 0) & (f <= 2e6)
    ax.semilogx(f[sel], 20 * np.log10(np.maximum(sp[sel], 1e-12)), lw=0.6)
    ax.axvline(FMAX, c="r", ls="--", lw=0.8, label="20 kHz")
    ax.set(xlabel="frequency [Hz]", ylabel="differential output [dBV peak]", ylim=(-200, 10))
    ax.set_title("Output spectrum, 1 kHz 0.85 FS, OTA at spec", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    p = outdir / "ota_spectrum.png"
    fig.savefig(p, dpi=80)
    plt.close(fig)
    out.append(p)
    return out
