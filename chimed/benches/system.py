"""System benches of the whole driver at transistor level (chimed.core): switching transients.

Every deck is a Jinja2-rendered ngspice control script (templates bench_sys_*.spice.j2) around
the core ``chimed_core_<config>``; decks run in parallel with chimed.ngspice.run_many (one ngspice
thread each) and every run's wall and ngspice CPU time is printed and kept.

Controller: in these benches the controller's outputs are held by ideal sources in the RUN state
(bridge_en = 1, ramp = 15, mute = 0, trim = the corner's best code, dt = the default code 1),
because co-simulation adds nothing to a steady-state figure and costs time; the start-up pop
bench (chimed.benches.sys_pop) runs with the co-simulated controller (d_cosim, Verilator).

Sequence per corner (three phases; each phase's decks all run at once):

1. **trim** — the core's bias + oscillator, every trim code in turn (the controller's
   production-test step: measure F, pick the code nearest the carrier).  Gives the
   "oscillator frequency vs corner and trim" data.
2. **idle** — the whole core enabled, no input, speaker load (R_L + L_spk): after ``T_SETTLE``
   the supply currents are averaged over ``N_IDLE`` (6) whole carrier periods between clk rising
   edges (idle_current row; VDDO alone is the osc_current row; F between those edges is the
   carrier row).  It also fixes the time origin t0 (the first clk rising edge after T_SETTLE)
   and the period Tc that make the signal benches coherent with the carrier, and the triangle's
   extremes and centre (the averaged model's modulator).  On the schematic core every block's
   supply connection has a source of its own (chimed/benches/idle_split.py), so the run also
   gives the current per block; chimed/benches/idle_corners.py runs it at every corner.  The
   averages are a figure only if the record is a steady state (``idle_steady``: the two halves
   of the record agree, each leg switches once each way per carrier period); the sign-off
   table fails the idle figures of a record that is not.  The idle record runs at the reference
   solver setting (reltol ``RELTOL_REF`` = 1e-4, ``RELTOL_IDLE``): every figure read from it is
   a verdict, and the table fails the figures of a record that did not run there
   (``idle_not_reference``, reading the deck that ran).  Where a signal bench runs at a corner,
   a second idle run at the records' setting (``RELTOL_SIG``) gives their t0 and carrier period
   (``idle_phase``; the carrier moves by a few 0.1 % between the two settings); no verdict reads
   that run.
3. **signal benches**, coherent with BOTH the signal and the carrier: a record is N carrier
   periods long and holds k signal periods, f = k/(N·Tc) (so "1 kHz" is fc/250, within the
   carrier's ±5 %).  A record is simulated as S segments of M = N/S carrier periods, each its
   own run from power-up: segment j starts its record at t0 with the input's phase advanced by
   2π·k·j/S.  The oscillator does not see the input (own supply pin, gate loads on tri), so all
   segments share the carrier's time axis and the concatenation equals one continuous record in
   steady state (the loop settles in ~20 µs; T_SETTLE is 30 µs).  The segments run in parallel.
   Each segment is cut between its own clk rising edges nearest t0 and M periods later and
   resampled (exact cell averages) to NFFT/S cells.

Step: the distortion benches and idle/trim run with tmax = 5 ns (``TMAX_SIG``; the measured
step study is at the constant), because the PWM edges must be resolved to ~1 ns; 50 ns read
1.27 % THD at 1 kHz where the edges jitter by ±22 ns; reltol 1e-3 (``RELTOL_SIG``) for the signal
records and the trim search, kept by the solver study (chimed/benches/solver_study.py); the idle
record at the reference 1e-4 (above).  What one µs of the whole core then costs is
measured by ``make bench`` (chimed/benches/simcost.py, reports/bench.md).

Forms: ``ci`` (tests): trim + idle at the CI corners, THD at 5.95 kHz on a 42-period record at tt
(the 1 kHz row needs a 1 ms record, ≈ 40 CPU-minutes: short/full forms only); ``short``
(``make signoff``): every bench at the CI corners (output power at the lowest-supply corner,
PSRR-1k validation, overdrive and the filtered load at tt); ``full``: every corner.

Figures (what the rows read):
* THD / THD+N at 0.85 FS, 1 kHz (N = 250, k = 1) and 6 kHz (N = 125, k = 3): on the voltage
  across the speaker's resistance (R_L × the load current: what becomes sound), harmonics 2…n to
  20 kHz, THD+N = everything in 0–20 kHz but DC and the fundamental (chimed.signoff.fft).
* gain at 1 kHz: fundamental of V(OUTA) − V(OUTB) over the input's, against R_fb/R_in.
* efficiency at 50 mW: P_load = R_L·mean(i²) over half a signal period (the first S/2 segments:
  sin² repeats every half period and BTL is symmetric) over Σ VDD·I of all four supply pins.
* output power at 10 % THD+N: amplitude sweep, log-log interpolation of THD+N vs P_load.
* PSRR at 1 kHz (switching): ripple on all supply pins, inputs at CMI, the output tone over the
  ripple; with a planted input-resistor mismatch it validates the averaged model (sys_avg).
* overdrive: 1.2 FS, then 0.85 FS from a zero crossing; recovery = first time after which the
  band-limited (20 kHz) load voltage stays within 1 % of full scale of its 0.85 FS steady state
  (the 6 kHz THD record, same frequency and phase); the spectrum after recovery is searched for
  tones that are not harmonics (sub-harmonic / idle tones).
* filtered load (45 µH / 1.5 µF / 8 Ω, BTL arrangement in sys_avg.filter_response): multi-tone
  response against the closed form.

``python -m chimed.benches.system <config> [--form ci|short|full] [--bench NAME ...]``
"""
from __future__ import annotations

import argparse
import json
import math
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from ..core import BIAS_OUTS_N, BIAS_OUTS_P, Core
from ..ngspice import Result, SimulationError, read_table, run_many
from ..paths import build_dir
from ..render import render
from ..signoff import fft
from ..spec import Corner, Spec
from . import corner_header, idle_split
from .bridge_bench import DEFAULT_CODE

# --- simulation settings ---------------------------------------------------------------------
T_RAMP = 1e-6            # supply ramp from 0 (uic start)
T_SETTLE = 30e-6         # the loop settles in ~20 µs (measured at tt); records start after this
N_IDLE = 6               # carrier periods averaged by the idle bench
TSTEP, TMAX, TRTOL = 1e-9, 50e-9, 7
# Distortion benches: the PWM edges must be resolved to ~1 ns (1 ns of one leg's pulse is
# 0.45 mV of a period's mean against 1.5 V).  Measured at tt, 0.85 FS, 1 kHz, 10 carrier periods
# against tmax = 2 ns: per-period mean of V(OUTA) − V(OUTB) off by 7.8 mV rms at 50 ns (period
# jitter ±22 ns, THD read 1.27 %), 3.5 mV at 20 ns, 2.5 mV at 10 ns, 1.4 mV at 5 ns (period
# ±2.8 ns); CPU 66 / 78 / 108 / 167 / 295 s for 50 / 20 / 10 / 5 / 2 ns.  trtol = 1 or
# reltol = 1e-4 at 50 ns did not help (6.0 / 6.5 mV).  Idle and trim search use 5 ns too.
TMAX_SIG = 5e-9
TMAX_POP = 20e-9
RELTOL, ABSTOL, VNTOL = 1e-3, 1e-10, 1e-5
# reltol of the benches the solver study measures (trim search, idle, the signal records and the
# overdrive run; make solverstudy, reports/studies/<config>_solver_settings.md).  Against a
# reltol 1e-4 / tmax 2 ns reference: 3e-3 held every figure at tt within 0.4 % (THD 0.11 dB) at
# 0.54x the THD segments' CPU, but moved the idle current at ss 1.62 V 125 °C by +1.2 % (60.1
# against 59.4 µA, across the row's 60 µA limit); 1e-3 holds carrier and idle within 0.7 % at
# every CI corner and reads THD 0.57 dB above the reference.  No candidate held everything; 1e-3
# stays, since a false verdict on a row at its limit costs more than 0.57 dB on a THD that misses
# its limit fourfold.  The records are made coherent with the carrier period of an idle run at
# this same setting (idle_phase: "signal_timing"); the idle verdicts run at RELTOL_REF (below).
RELTOL_SIG = RELTOL
# The reference solver setting: a verdict must hold at reltol 1e-4 (a pass that flips with the
# solver tolerance is no pass).  The idle record is the one every idle verdict reads (idle current,
# per-pin groups, oscillator current, carrier, its steady-state check and the integrator CM p-p
# against stability.cm_loop.idle_cm_pp_max), so it runs at the reference (RELTOL_IDLE).  Measured
# with this bench's idle deck at 837cf34, trim code of the CI flow, reltol 1e-3 -> 1e-4 (issue 34):
# * extracted earpiece core (postlayout.extract_core) at tt: CM p-p 98.90 -> 101.68 mV (its p-p
#   is set by < 100 ns spikes at each bridge edge: the 1e-3 pass flips), idle 32.74 -> 32.81 µA,
#   carrier 164.80 -> 164.38 kHz; 408 -> 654 s ngspice CPU (1.60x);
# * schematic earpiece core at the 5 CI idle corners: CM p-p 43.2-62.5 -> 43.4-62.8 mV (|Δ| <=
#   0.3 mV), idle |Δ| <= 0.8 %, carrier |Δ| <= 0.23 %, the halves' spread 0.10-0.50 % -> <= 0.02 %;
#   966 -> 1798 s CPU in all (1.43-2.47x per corner, 1.86x summed).
# A guard band instead would be a constant measured once: it is 0.3 mV on the schematic and
# 2.8 mV after extraction, so it belongs to a view and a layout and would go stale unseen; the
# idle row has read either side of its limit with the setting before (the solver study at
# ss 1.62 V 125 °C: 60.1 µA at reltol 3e-3 against 59.4 at the reference, limit 60).  One rule:
# the idle verdicts at the reference, in every view.
# The signal records stay at RELTOL_SIG and must be coherent with a carrier measured at their
# own setting (the carrier moves by up to 0.4 % between 1e-3 and 1e-4): where a signal bench
# runs, a second idle run at RELTOL_SIG gives their t0 and period only (idle_phase,
# "signal_timing"); no verdict reads it.
RELTOL_REF = 1e-4
RELTOL_IDLE = RELTOL_REF
# Matrix solver (tran_deck klu=): KLU on the signal records and the pop deck (measured
# at tt against SPARSE 1.3, side by side: THD-6k segment 1056 -> 669 s CPU, pop 1501 -> 946 s,
# THD -2.1 %, gain -0.02 %, pop peak/energy 0.03 %); the idle deck too (443 -> 311 s CPU,
# matching figures at tt and ff; I(VDDP) -3.5 % / I(VDDD) +2.0 % at ss, within the per-period
# scatter of the idle currents, several % with either solver), because the signal records are
# made coherent with the carrier period it measures (idle_deck).  method=trap was faster again
# but moved I(VDDP) at idle by -37 % (tt): not used.
TRIM_T = 8e-6            # trim search: start-up discarded per code
TRIM_NPER = 6            # periods measured per code
TRIM_TMAX = 5e-9         # 20 ns let the oscillator's latch runt in the cell bench (cosim.py)
# trim search loads: wiring on tri (the PWM comparators themselves are in the deck: with a 20 fF
# stand-in for them the search picked a code 4-5 % fast, and the core ran below the carrier
# window at ss and ff), the controller's clk input, the dead-time cells' inputs
C_TRI, C_CLK, C_PWM = 20e-15, 10e-15, 10e-15
DT_CODE = DEFAULT_CODE
NFFT = fft.NFFT
VSUPPLIES = ("vvdd", "vvddo", "vvddd", "vvddp")
FS_THD = 0.85
FS_OVER = 1.2
P_EFF = 50e-3            # efficiency row: 50 mW


_FORM = {"name": "ci"}    # the form being run: each form simulates in its own build folder
# Solver settings a run may override in _FORM (chimed/benches/simcost.py measures candidates
# against a tight reference; the defaults above are the ones it kept): integration method,
# matrix solver ("klu" or "sparse"), reltol, trtol and the step limit of the transistor-level
# transients (every bench's own tmax when absent).
SOLVER_KEYS = ("method", "solver", "reltol", "trtol", "tmax")


def solver_option(klu: bool) -> str:
    """The deck's `.option` line: the method and matrix solver, _FORM's when it sets them."""
    method = _FORM.get("method", "gear")
    solver = _FORM.get("solver", "klu" if klu else "sparse")
    if method not in ("gear", "trap") or solver not in ("klu", "sparse"):
        raise ValueError(f"solver settings: method must be gear or trap and solver klu or "
                         f"sparse, got {method!r} / {solver!r}")
    return f".option method={method}" + (" klu" if solver == "klu" else "")


def subdir(spec: Spec) -> str:
    return f"signoff/{spec.config}/{_FORM['name']}"


def results_dir(spec: Spec) -> Path:
    return build_dir("signoff", spec.config, "results")


# --- small helpers ------------------------------------------------------------------------------
def crossings(t: np.ndarray, y: np.ndarray, level: float, rising: bool = True) -> np.ndarray:
    s = y - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else \
        np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] + (level - y[idx]) * (t[idx + 1] - t[idx]) / (y[idx + 1] - y[idx])


def clk_edges(t: np.ndarray, clk: np.ndarray, vdd: float, frac: float = 0.3) -> np.ndarray:
    """Rising clk edges with runts removed (an edge closer than frac × median period to the
    previous kept one is a runt: counted out, never taken for a period)."""
    r = crossings(t, clk, vdd / 2, True)
    if r.size < 3:
        return r
    per = float(np.median(np.diff(r)))
    keep = [r[0]]
    for x in r[1:]:
        if x - keep[-1] >= frac * per:
            keep.append(x)
    return np.asarray(keep)


def load(res: Result, name: str = "data.txt") -> dict[str, np.ndarray]:
    f = res.workdir / name
    if not f.exists():
        raise SimulationError(f"{res.name}: no {name} written", res.log)
    d = {k.lower(): np.asarray(v) for k, v in read_table(f).items()}
    for k, v in d.items():
        if not np.all(np.isfinite(v)):
            raise SimulationError(f"{res.name}: non-finite values in {k}", res.log)
    return d


def avg(t: np.ndarray, y: np.ndarray, a: float, b: float) -> float:
    """Time average of the piecewise-linear y over [a, b] (exact for the saved points)."""
    q = np.concatenate([[0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))])
    qa, qb = np.interp([a, b], t, q)
    return float((qb - qa) / (b - a))


def timing_line(res: list[Result]) -> str:
    return ", ".join(f"{r.name} {r.wall:.0f} s wall / {r.cpu:.0f} s CPU" for r in res)


def print_timing(tag: str, res: list[Result], wall: float) -> None:
    cpu = sum(r.cpu for r in res)
    print(f"[{tag}] {len(res)} runs in {wall:.1f} s wall, {cpu:.1f} s ngspice CPU")
    for r in res:
        print(f"    {r.name}: {r.wall:.1f} s wall, {r.cpu:.1f} s CPU")


# =============================================================================================
# decks
# =============================================================================================
@dataclass
class CornerState:
    """What the later phases need from trim search and idle for one corner."""
    corner: Corner
    trim: int = 3
    f_codes: list = field(default_factory=list)
    i_codes: list = field(default_factory=list)
    t0: float = T_SETTLE
    tc: float = 4e-6
    fc: float = 250e3
    idle: dict = field(default_factory=dict)

    def as_dict(self) -> dict:
        d = asdict(self)
        d["corner"] = self.corner.name
        return d


def trim_deck(spec: Spec, core: Core, c: Corner) -> str:
    tper = 1.0 / (0.7 * spec.carrier_hz)
    return render("spice/bench_sys_trim.spice.j2", corner=c.name, header=corner_header(c),
                  core_name=core.name, bias=core.bias.netlist(), osc=core.osc.netlist(),
                  cmp=core.cmp.netlist(), bias_n=list(BIAS_OUTS_N), bias_p=list(BIAS_OUTS_P),
                  t_ramp=T_RAMP, c_tri=C_TRI, c_clk=C_CLK, c_pwm=C_PWM,
                  codes=list(range(2 ** spec.trim_bits)),
                  vdd=c.supply, reltol=_FORM.get("reltol", RELTOL_SIG), abstol=ABSTOL,
                  vntol=VNTOL, tstep=TSTEP, tstop=TRIM_T + (TRIM_NPER + 1.5) * tper,
                  tmax=_FORM.get("tmax", TRIM_TMAX), option=solver_option(False))


def trim_analyze(spec: Spec, res: Result, st: CornerState) -> None:
    fs, cur = [], []
    for code in range(2 ** spec.trim_bits):
        d = load(res, f"code{code}.txt")
        t = d["time"]
        r = clk_edges(t, d["v(clk)"], st.corner.supply)
        r = r[r >= TRIM_T]
        if r.size < 3:
            fs.append(0.0)
            cur.append(float("nan"))
            continue
        fs.append((r.size - 1) / (r[-1] - r[0]))
        cur.append(-avg(t, d["i(vddo)"], r[0], r[-1]))
    st.f_codes, st.i_codes = fs, cur
    err = [abs(f / spec.carrier_hz - 1) for f in fs]
    st.trim = int(np.argmin(err))


def tran_deck(spec: Spec, core: Core, st: CornerState, title: str, tstop: float,
              tstart: float = 0.0, sig: str = "0", sig_desc: str = "none",
              amp_pwl=(0, 1), load: str = "speaker", ripple: tuple | None = None,
              r_in_extra: float = 0.0, saves: list[str] | None = None,
              extra_data: list[str] = (), cosim: dict | None = None, vdd_ramp=None,
              cmi_ramp=None, tmax: float = TMAX, dt: int = DT_CODE,
              klu: bool = False, cost_from: float | None = None,
              reltol: float = RELTOL, core_text: str | None = None) -> str:
    """One transient deck of the whole core.  ``cost_from``: the simulated time from which the
    run's cost is measured (chimed/benches/simcost.py): the run pauses there, prints ngspice's
    statistics (``rusage all``), resumes and prints them again at the end.  ``core_text``: a
    bench copy of the core's netlist to use instead of core.netlist() (the idle bench's copy
    with an ammeter on every block's supply, chimed/benches/idle_split.py)."""
    c = st.corner
    saves = list(saves or ["v(outa)", "v(outb)", "v(clk)", "i(vil)"] +
                 [f"i({s})" for s in VSUPPLIES]) + list(extra_data)
    ld = {"speaker": f"speaker R_L {spec.load_ohm:g} ohm + {spec.load_henry * 1e6:g} uH",
          "filter": "BTL LC filter 45 uH + 1.5 uF per output, R_L between the filter nodes"}
    return render(
        "spice/bench_sys_tran.spice.j2", title=title, corner=c.name, header=corner_header(c),
        core=core_text or core.netlist(), core_name=core.name, cosim=bool(cosim), trim=st.trim,
        dt=dt,
        ripple_amp=ripple[0] if ripple else 0, ripple_f=ripple[1] if ripple else 0,
        ripple_phase=ripple[2] if ripple else 0, vdd_ramp=vdd_ramp, cmi_ramp=cmi_ramp,
        t_ramp=T_RAMP, sig=sig, sig_desc=sig_desc, amp_pwl=[f"{x:.9g}" for x in amp_pwl],
        r_in_extra=r_in_extra, load=load, load_desc=ld[load], r_load=spec.load_ohm,
        l_load=spec.load_henry, l_f=45e-6, c_f=1.5e-6, reltol=_FORM.get("reltol", reltol),
        abstol=ABSTOL, vntol=VNTOL, trtol=_FORM.get("trtol", TRTOL), saves=saves, tstep=TSTEP, tstop=tstop, tstart=tstart,
        tmax=_FORM.get("tmax", tmax), lets=[],
        data=saves, vdd=c.supply, option=solver_option(klu), klu=klu, cost_from=cost_from,
        **(cosim or {}))


# the extracted core's carrier is not known before its idle run (the trim search runs the
# schematic oscillator): its idle record is long enough for N_IDLE periods down to 1/1.7 of the
# schematic's frequency (measured: 0.62 at tt, reports/signoff)
PEX_IDLE_STRETCH = 1.7


def idle_deck(spec: Spec, core: Core, st: CornerState, dt: int = DT_CODE,
              reltol: float = RELTOL_IDLE) -> str:
    """The idle record: at RELTOL_IDLE (the reference) for the verdicts that read it; at
    RELTOL_SIG where it only times the signal records (run())."""
    stretch = PEX_IDLE_STRETCH if getattr(core, "kind", "schematic") != "schematic" else 1.0
    tstop = T_SETTLE + (N_IDLE + 1.5) * st.tc * stretch
    # same step as the signal benches: the carrier period they are made coherent with is
    # this run's (the period depends on the step: 2.5 % longer at 2 ns than at 50 ns)
    # KLU like the signal records: the carrier period measured here makes their tones
    # coherent, and it depends on the solver (SPARSE vs KLU: 0.14 % at tt, more in other
    # circuits); a 0.14 % error leaks ~0.1 % of the fundamental into H2 at 1 kHz, the size of
    # the THD limit.  (KLU moved the ss idle current of VDDP by 3.5 % against SPARSE: within
    # the per-period scatter of the idle currents, several % with either solver.)
    text, taps = idle_taps(core)
    return tran_deck(spec, core, st, "idle current (no input, enabled)", tstop,
                     extra_data=["v(xcore.tri)", "v(xcore.tcm)", "v(xcore.inta)",
                                 "v(xcore.intb)"] + [tp["vector"] for tp in taps],
                     tmax=TMAX_SIG, dt=dt, klu=True, reltol=reltol, core_text=text)


def idle_taps(core: Core) -> tuple[str | None, list[dict]]:
    """The schematic core with an ammeter on every block's supply connection, and the taps
    (chimed/benches/idle_split.py); the extracted core is flat and keeps only its pin currents."""
    if getattr(core, "kind", "schematic") != "schematic":
        return None, []
    return idle_split.tap(core.netlist(), core.name, f"PWL(0 0 {T_RAMP:g} {{VDD}})")


# --- the idle record must be a steady state ----------------------------------------------------
# An average over N_IDLE periods is the idle current only if the record repeats itself: on the
# extracted core the integrator's common mode oscillated, each leg switched several extra times
# per period and the average moved between 64 and 141 µA from one window to the next (issue 34).
# IDLE_SPREAD_MAX: the allowed |w1 - w2| / mean of the mean total supply current (all four pins)
# over the record's first and second halves (N_IDLE/2 periods each).  The schematic core at the
# CI idle corners (decks of commit c65bedc, CHIMED_JOBS=3 python -c "from chimed import spec; from
# chimed.benches import system; system.run(spec.load('earpiece'), 'ci', benches=('trim',
# 'idle'))"): halves 0.21 / 0.018 / 0.045 / 0.027 / 0.15 % apart at tt 1.80 V 27 °C / ss 1.62 V
# 125 °C / ff 1.98 V -40 °C / ff 1.98 V 125 °C / fs 1.98 V 125 °C, single periods within
# 0.55 / 1.16 / 1.12 / 0.24 / 0.47 % (max - min over the mean); each leg crossed VDD/2 once
# each way in every period, rising 0.22-0.25 and falling 0.77 of a period after the clk edge
# (far from the period boundaries the edges are counted between).  loud at the same corners
# (same commit, pytest tests/test_idle_corners.py::test_loud_idle_at_every_ci_corner): halves
# at most 0.35 % apart (ff 1.98 V -40 °C), single periods within 1.2 %, every period clean.
# 2 % is six to ten times the largest halves' spread and above the largest single-period
# scatter, so scatter of that size cannot cross it; 64 against 141 µA is a spread of 75 %.
IDLE_SPREAD_MAX = 0.02
LEGS = ("outa", "outb")


def _vector(d: dict, name: str) -> np.ndarray:
    if name not in d:
        raise ValueError(f"the idle record has no {name} (saved: {', '.join(sorted(d))})")
    return np.asarray(d[name], dtype=float)


def idle_total_current(d: dict, taps: list[dict] = ()) -> np.ndarray:
    """Current all four supply pins deliver at each saved point (A): the pins' own sources and,
    in the tapped schematic copy, every block's source (the pin totals idle_analyze averages)."""
    names = [f"i({s})" for s in VSUPPLIES] + [tp["vector"] for tp in taps]
    return -sum(_vector(d, n) for n in names)


def leg_edges(t: np.ndarray, v: np.ndarray, vdd: float, edges: np.ndarray) -> dict:
    """Crossings of VDD/2 by one leg's output, rising and falling, counted in each carrier
    period [edges[k], edges[k + 1])."""
    out = {}
    for key, rising in (("rising", True), ("falling", False)):
        x = crossings(t, v, vdd / 2, rising)
        out[key] = [int(np.count_nonzero((x >= lo) & (x < hi)))
                    for lo, hi in zip(edges[:-1], edges[1:])]
    return out


def idle_steady(t: np.ndarray, d: dict, edges, vdd: float, i_tot: np.ndarray) -> dict:
    """Whether the idle record between the clk rising edges ``edges`` (N + 1 of them) is a
    steady state: the mean total supply current ``i_tot`` of the first and second N/2 periods
    within IDLE_SPREAD_MAX of each other, and each leg (v(outa), v(outb)) crossing VDD/2 once
    up and once down in every period (BD modulation at idle).  Returns ok, the reasons it is
    not, the window spread and means, the edge counts per leg and period, the number of clean
    periods, the mean current per period and the peak-to-peak of the integrator outputs' common
    mode over the record.  Raises ValueError when it cannot judge (fewer than 2 periods, a
    vector missing, a record that does not cover the periods)."""
    edges = np.asarray(edges, dtype=float)
    n = edges.size - 1
    if n < 2:
        raise ValueError(f"the idle record has {max(n, 0)} carrier period(s) between clk edges; "
                         "the steady-state check needs at least 2")
    if t[0] > edges[0] or t[-1] < edges[-1]:
        raise ValueError("the idle record does not cover its carrier periods")
    i_per = [avg(t, i_tot, lo, hi) for lo, hi in zip(edges[:-1], edges[1:])]
    h = n // 2
    w = (avg(t, i_tot, edges[0], edges[h]), avg(t, i_tot, edges[h], edges[2 * h]))
    mean = 0.5 * (w[0] + w[1])
    spread = abs(w[0] - w[1]) / mean if mean > 0 else math.inf
    reasons = []
    if not spread <= IDLE_SPREAD_MAX:
        reasons.append(f"the mean total supply current of periods 1-{h} ({w[0] * 1e6:.2f} µA) "
                       f"and {h + 1}-{2 * h} ({w[1] * 1e6:.2f} µA) differ by {spread * 100:.2f} "
                       f"% (allowed {IDLE_SPREAD_MAX * 100:g} %)")
    legs = {leg: leg_edges(t, _vector(d, f"v({leg})"), vdd, edges) for leg in LEGS}
    clean = [True] * n
    for leg, e in legs.items():
        for k, (nr, nf) in enumerate(zip(e["rising"], e["falling"])):
            if (nr, nf) != (1, 1):
                clean[k] = False
                reasons.append(f"{leg} crossed VDD/2 {nr} time(s) up and {nf} down in carrier "
                               f"period {k + 1} of {n} ({edges[k] * 1e6:.3f}-"
                               f"{edges[k + 1] * 1e6:.3f} µs): once each way expected")
    cm = 0.5 * (_vector(d, "v(xcore.inta)") + _vector(d, "v(xcore.intb)"))
    m = (t >= edges[0]) & (t <= edges[-1])
    return {"ok": not reasons, "reasons": reasons, "window_spread": spread, "windows": list(w),
            "spread_max": IDLE_SPREAD_MAX, "edges": legs, "clean_periods": sum(clean),
            "periods": n, "i_periods": i_per, "int_cm_pp": float(np.ptp(cm[m]))}


def deck_reltol(res: Result) -> float | None:
    """The reltol the run's deck set (its ``option reltol=`` line, as ngspice ran it); None when
    the deck is missing or does not set exactly one finite value."""
    import re
    try:
        text = (res.workdir / "deck.cir").read_text(errors="replace")
    except OSError:
        return None
    vals = set(re.findall(r"^\s*\.?option\b[^\n]*?\breltol\s*=\s*(\S+)", text, re.M | re.I))
    if len(vals) != 1:
        return None
    try:
        v = float(vals.pop())
    except ValueError:
        return None
    return v if math.isfinite(v) and v > 0 else None


def idle_not_reference(idle: dict) -> str:
    """Why an idle result did not run at the reference solver setting (reltol at most
    RELTOL_REF), "" when it did.  A result that does not say its reltol, or says something that
    is not a positive number, is not at the reference (no setting is no pass)."""
    r = idle.get("reltol")
    if isinstance(r, bool) or not isinstance(r, (int, float)) or not math.isfinite(r) or r <= 0:
        return (f"the idle record does not say at which reltol it ran (reltol: {r!r}); a "
                f"verdict needs the reference reltol {RELTOL_REF:g}")
    if r > RELTOL_REF:
        return (f"the idle record ran at reltol {r:g}; a verdict needs the reference reltol "
                f"{RELTOL_REF:g} or tighter")
    return ""


def idle_no_figure(idle: dict) -> str:
    """Why the averages and checks of an idle result are no figure, "" when they are: not run at
    the reference solver setting (idle_not_reference), or not a steady state (idle_not_steady)."""
    ns = idle_not_steady(idle)
    if ns and idle.get("steady"):
        ns = "not a steady state: " + ns
    return "; ".join(w for w in (idle_not_reference(idle), ns) if w)


def idle_not_steady(idle: dict) -> str:
    """Why an idle result (idle_analyze's dict) is not a steady state, "" when it is; a result
    that holds no steady-state check is not judged steady (no check is no pass)."""
    st = idle.get("steady")
    if not st:
        return "the idle record holds no steady-state check"
    return "" if st.get("ok") is True else "; ".join(st.get("reasons") or ["not a steady state"])


def idle_analyze(spec: Spec, res: Result, st: CornerState, taps: list[dict] = ()) -> dict:
    d = load(res)
    t, vdd = d["time"], st.corner.supply
    r = clk_edges(t, d["v(clk)"], vdd)
    r = r[r >= T_SETTLE]
    if r.size < N_IDLE + 1:
        raise SimulationError(f"{res.name}: only {r.size} clk edges after {T_SETTLE} s "
                              f"(oscillator not running?)", res.log)
    a, b = r[0], r[N_IDLE]
    cur = {s: -avg(t, d[f"i({s})"], a, b) for s in VSUPPLIES}
    sp = None
    if taps:
        # the tapped copy: each block on its own source; a pin's current is its taps' sum
        sp = idle_split.split(taps, t, d, a, b, avg)
        try:
            idle_split.check_untapped({s[1:].upper(): v for s, v in cur.items()}, sp["pins"])
        except ValueError as e:
            raise SimulationError(f"{res.name}: {e}", res.log) from None
        cur = {s: v + sp["pins"].get(s[1:].upper(), 0.0) for s, v in cur.items()}
    m = (t >= a) & (t <= b)
    il = d["i(vil)"]
    out = {"i_total": sum(cur.values()), **{f"i_{s[1:]}": v for s, v in cur.items()},
           "fc": N_IDLE / (b - a), "tc": (b - a) / N_IDLE, "t0": float(a),
           "tri_min": float(d["v(xcore.tri)"][m].min()),
           "tri_max": float(d["v(xcore.tri)"][m].max()),
           "tcm": avg(t, d["v(xcore.tcm)"], a, b),
           "int_cm": 0.5 * (avg(t, d["v(xcore.inta)"], a, b) + avg(t, d["v(xcore.intb)"], a, b)),
           "int_diff": avg(t, d["v(xcore.inta)"] - d["v(xcore.intb)"], a, b),
           "i_load_rms": math.sqrt(max(avg(t, il * il, a, b), 0.0)),
           "i_load_dc": avg(t, il, a, b), "wall": res.wall, "cpu": res.cpu,
           "reltol": deck_reltol(res)}
    if sp:
        out["blocks"], out["taps"] = sp["blocks"], sp["taps"]
    try:
        steady = idle_steady(t, d, r[:N_IDLE + 1], vdd, idle_total_current(d, taps))
    except ValueError as e:
        raise SimulationError(f"{res.name}: {e}", res.log) from None
    out["i_periods"], out["int_cm_pp"] = steady.pop("i_periods"), steady.pop("int_cm_pp")
    out["steady"] = steady
    st.t0, st.tc, st.fc, st.idle = out["t0"], out["tc"], out["fc"], out
    return out


# --- segmented coherent records ---------------------------------------------------------------
@dataclass
class Record:
    """A coherent record: N carrier periods holding k signal periods of each tone, as S
    segments (only `segs` of them simulated, e.g. half a period for power)."""
    name: str
    n: int
    s: int
    tones: list              # [(cycles k, peak differential amplitude V)]
    load: str = "speaker"
    segs: list | None = None
    ripple: float = 0.0      # supply ripple amplitude (V) at the first tone's frequency, no input
    r_in_extra: float = 0.0

    @property
    def m(self) -> int:
        if self.n % self.s:
            raise ValueError(f"{self.name}: N = {self.n} not divisible by S = {self.s}")
        return self.n // self.s

    def seg_list(self) -> list[int]:
        return list(range(self.s)) if self.segs is None else list(self.segs)


def sig_expr(tones, t0: float, n: int, tc: float, phase_cycles: float) -> tuple[str, str]:
    """Sum of sines A·sin(2π k/(N Tc)·(t − t0) + 2π k·phase_cycles)."""
    terms, desc = [], []
    for k, a in tones:
        f = k / (n * tc)
        ph = 2 * math.pi * ((k * phase_cycles) % 1.0)
        terms.append(f"{a:.9g} * sin({2 * math.pi * f:.12g} * (time - {t0:.12g}) + {ph:.12g})")
        desc.append(f"{a:.4g} V at {f:.6g} Hz")
    return " + ".join(terms) if terms else "0", " + ".join(desc) if desc else "0"


def record_decks(spec: Spec, core: Core, st: CornerState, rec: Record) -> list[tuple[str, str]]:
    out = []
    for j in rec.seg_list():
        frac = j / rec.s
        if rec.ripple:
            k = rec.tones[0][0]
            f = k / (rec.n * st.tc)
            # ripple sine phase-aligned like the signal: sin(2π f (t − t0) + 2π k j/S), as
            # SIN(0 A f 0 0 phase°) in series with the supply's ramp
            ph = (k * frac - f * st.t0) % 1.0 * 360.0
            sig, desc = "0", "none (inputs at CMI)"
            ripple = (rec.ripple, f, ph)
        else:
            sig, desc = sig_expr(rec.tones, st.t0, rec.n, st.tc, frac)
            ripple = None
        tstop = st.t0 + rec.m * st.tc * 1.03
        extra = ["v(fa)", "v(fb)"] if rec.load == "filter" else []
        name = f"{rec.name}_{st.corner.name}_s{j}"
        out.append((name, tran_deck(spec, core, st, f"{rec.name} segment {j}/{rec.s}", tstop,
                                    tstart=max(st.t0 - 0.5 * st.tc, 0.0), sig=sig,
                                    sig_desc=desc, load=rec.load, ripple=ripple,
                                    r_in_extra=rec.r_in_extra, extra_data=extra,
                                    tmax=TMAX_SIG, klu=True, reltol=RELTOL_SIG)))
    return out


def record_analyze(spec: Spec, st: CornerState, rec: Record, res: dict[str, Result]) -> dict:
    """Concatenate the segments into equally spaced records (NFFT/S cells each)."""
    n_seg = NFFT // rec.s
    vdd = st.corner.supply
    parts: dict[str, list] = {}
    dur, cpu, wall, joints = 0.0, 0.0, 0.0, []
    for j in rec.seg_list():
        r = res[f"{rec.name}_{st.corner.name}_s{j}"]
        cpu += r.cpu
        wall = max(wall, r.wall)
        d = load(r)
        t = d["time"]
        e = clk_edges(t, d["v(clk)"], vdd)
        if e.size < rec.m + 1:
            raise SimulationError(f"{r.name}: {e.size} clk edges, need {rec.m + 1}", r.log)
        i0 = int(np.argmin(np.abs(e - st.t0)))
        if i0 + rec.m >= e.size:
            raise SimulationError(f"{r.name}: record runs past the simulated time", r.log)
        a, b = e[i0], e[i0 + rec.m]
        dur += b - a
        vecs = {"vd": d["v(outa)"] - d["v(outb)"], "vr": spec.load_ohm * d["i(vil)"],
                "il2": d["i(vil)"] ** 2}
        for s in VSUPPLIES:
            vecs[s] = -d[f"i({s})"]
        if rec.load == "filter":
            vecs["vf"] = d["v(fa)"] - d["v(fb)"]
        for k, v in vecs.items():
            parts.setdefault(k, []).append(fft.resample_uniform(t, v, a, b, n_seg))
    out = {k: np.concatenate(v) for k, v in parts.items()}
    out["record_s"] = dur
    out["cpu"], out["wall"] = cpu, wall
    # joint check: step of the 20 kHz band-limited load voltage across each joint, relative
    # to the largest step between neighbouring cells (a settled concatenation has none)
    if len(rec.seg_list()) == rec.s and rec.s > 1:
        bl = fft.band_limited(out["vr"], dur / len(out["vr"]))
        steps = np.abs(np.diff(np.concatenate([bl, bl[:1]])))
        jidx = [(j + 1) * n_seg - 1 for j in range(rec.s)]
        out["joint_ratio"] = float(max(steps[jidx]) / np.median(steps))
    return out


def thd_figures(spec: Spec, rec: Record, data: dict, vin: float) -> dict:
    k = rec.tones[0][0]
    m = fft.thdn_coherent(data["vr"], k, data["record_s"])
    g = fft.thdn_coherent(data["vd"], k, data["record_s"])
    p_sup = sum(float(np.mean(data[s])) for s in VSUPPLIES)
    return {"thd": m["thd"], "thdn": m["thdn"], "fund_vr": m["fund"], "f0": m["f0"],
            "thd_vd": g["thd"], "thdn_vd": g["thdn"], "gain": g["fund"] / vin,
            "harm_vr": [float(x) for x in m["harm"]],
            "p_fund": m["fund"] ** 2 / 2 / spec.load_ohm,
            "p_load": spec.load_ohm * float(np.mean(data["il2"])),
            "i_supply": p_sup, "joint_ratio": data.get("joint_ratio", float("nan")),
            "spectrum": [float(x) for x in fft.spectrum(data["vr"])[:int(4 * fft.FMAX
                                                                          * data["record_s"])]],
            "df": 1 / data["record_s"], "cpu": data["cpu"], "wall": data["wall"]}


# =============================================================================================
# benches (definitions of the records per form)
# =============================================================================================
@dataclass
class Form:
    name: str
    corners: dict            # bench -> list of Corner
    s_1k: int                # segments of a 1 kHz record (N = 250: S divides it, 2 or 5)
    p10_points: tuple        # amplitude sweep, × the clip amplitude
    thd6k: tuple             # (N, k, S)
    n_1k: int = 250          # carrier periods of a "1 kHz" record (k = 1)
    filter_tones: tuple = (1, 3, 6, 10, 14, 17, 19, 22, 27)
    od_periods: int = 2      # overdrive: periods of the 6 kHz tone at 1.2 FS


def _tt(spec: Spec) -> list[Corner]:
    return [c for c in spec.ci_corners if c.process == "tt"][:1]


def _worst_power(spec: Spec) -> list[Corner]:
    """Lowest supply, hottest, slow: the output-power and efficiency worst case."""
    cs = sorted(spec.ci_corners, key=lambda c: (c.supply, -c.temperature))
    return cs[:1]


def make_form(spec: Spec, name: str) -> Form:
    ci, tt = list(spec.ci_corners), _tt(spec)
    ci_idle = spec.ci_idle_corners   # the CI corners and the worst idle corner (corners.ci_idle)
    if name == "ci":
        # THD at 6 kHz on a short record (42 carrier periods, one signal period, 5.95 kHz at
        # 250 kHz): the distortion check that fits CI; the thd row (1 kHz, 1 ms record) is
        # measured by the short and full forms
        return Form(name, {"trim": ci_idle, "idle": ci_idle, "thd6k": tt}, s_1k=2, p10_points=(),
                    thd6k=(42, 1, 2))
    if name == "short":
        return Form(name, {"trim": ci_idle, "idle": ci_idle, "thd1k": ci, "thd6k": ci,
                           "efficiency": ci,
                           "output_power": _worst_power(spec), "psrr1k": tt, "overdrive": tt,
                           "filter": tt}, s_1k=5, p10_points=(1.15, 1.4), thd6k=(125, 3, 5))
    if name == "full":
        allc = spec.all_corners
        return Form(name, {"trim": allc, "idle": allc, "thd1k": allc, "thd6k": allc,
                           "efficiency": allc, "output_power": allc, "psrr1k": tt,
                           "overdrive": ci, "filter": ci}, s_1k=5,
                    p10_points=(1.05, 1.15, 1.3, 1.45), thd6k=(125, 3, 5))
    if name == "smoke":   # code-path check only: tiny records at tt (not a measurement)
        return Form(name, {b: tt for b in ("trim", "idle", "thd1k", "thd6k", "efficiency",
                                            "output_power", "psrr1k", "overdrive", "filter")},
                    s_1k=5, p10_points=(1.15, 1.4), thd6k=(30, 1, 5), n_1k=30,
                    filter_tones=(1, 2, 3), od_periods=1)
    raise ValueError(f"form must be ci, short or full, got {name!r}")


def clip_input(spec: Spec, c: Corner, r_on: float | None = None) -> float:
    """Differential input peak at which the bridge reaches its rails: VDD·R/(R + 2 R_on)/gain.

    r_on: one switch's on-resistance at c; by default the drawn bridge's at that corner from
    the kit (the mean of its nfet's and pfet's, chimed/hand/bridge.py per_um), so that the
    output-power sweep's points (multiples of this input) straddle 10 % THD+N whatever the
    bridge's width and corner."""
    if r_on is None:
        from .. import kit
        from ..cells.bridge import Bridge
        from ..hand import bridge as hb
        b = Bridge(spec).params
        d = hb.per_um(kit.characterize(), c, b["l"])
        r_on = 0.5 * (d.ron_n / b["w_n"] + d.ron_p / b["w_p"])
    return c.supply * spec.load_ohm / (spec.load_ohm + 2 * r_on) / spec.gain


def eff_input(spec: Spec) -> float:
    """Input peak for P_EFF into R_L: V_R = sqrt(2 P R), over the gain and the speaker's
    R/|R + jωL| at 1 kHz."""
    w = 2 * math.pi * 1e3
    h = spec.load_ohm / abs(complex(spec.load_ohm, w * spec.load_henry))
    return math.sqrt(2 * P_EFF * spec.load_ohm) / spec.gain / h


def records(spec: Spec, form: Form, bench: str, c: Corner) -> list[tuple[Record, float]]:
    """(Record, input peak used for the gain) of one bench at one corner."""
    fs = spec.full_scale_v
    s1, n1 = form.s_1k, form.n_1k
    if bench == "thd1k":
        return [(Record("thd1k", n1, s1, [(1, FS_THD * fs)]), FS_THD * fs)]
    if bench == "thd6k":
        n, k, s = form.thd6k
        return [(Record("thd6k", n, s, [(k, FS_THD * fs)]), FS_THD * fs)]
    if bench == "efficiency":
        v = eff_input(spec)
        # half a signal period: segment 0 of a 2-segment record (125 carrier periods)
        return [(Record("eff", n1, 2, [(1, v)], segs=[0]), v)]
    if bench == "output_power":
        vc = clip_input(spec, c)
        return [(Record(f"p10_{x:g}".replace(".", "p"), n1, s1, [(1, x * vc)]), x * vc)
                for x in form.p10_points]
    if bench == "psrr1k":
        return [(Record("psrr1k", n1, s1, [(1, 0.0)], ripple=0.1), 0.0),
                (Record("psrr1k_dr", n1, s1, [(1, 0.0)], ripple=0.1,
                        r_in_extra=PSRR_DR), 0.0)]
    if bench == "filter":
        return [(Record("filter", n1, s1, [(k, 0.05 * fs) for k in form.filter_tones],
                        load="filter"), 0.05 * fs)]
    raise KeyError(bench)


PSRR_DR = 2e3                     # planted mismatch: 2 kΩ in series with INP (≈ 1 % of R_in)
FILTER_TONES = (1, 3, 6, 10, 14, 17, 19, 22, 27)   # kHz at N = 250 (fc/250 each)
OVERDRIVE_PERIODS = 2             # 6 kHz periods at 1.2 FS


# --- overdrive ------------------------------------------------------------------------------
def overdrive_deck(spec: Spec, core: Core, st: CornerState, form: Form) -> tuple[str, dict]:
    """One continuous run: 1.2 FS for OVERDRIVE_PERIODS periods of the 6 kHz tone, then 0.85 FS
    (amplitude switched at a zero crossing of the sine) for one record of the THD-6k length."""
    n, k, _ = form.thd6k
    f = k / (n * st.tc)
    t_sw = st.t0 + form.od_periods / f
    rec_len = n * st.tc
    tstop = t_sw + rec_len + 2 * st.tc
    fs = spec.full_scale_v
    amp = (0, FS_OVER * fs, t_sw, FS_OVER * fs, t_sw + 1e-9, FS_THD * fs)
    sig = f"v(amp) * sin({2 * math.pi * f:.12g} * (time - {st.t0:.12g}))"
    deck = tran_deck(spec, core, st, "overdrive 1.2 FS -> 0.85 FS", tstop,
                     tstart=max(st.t0 - 0.5 * st.tc, 0.0), sig=sig,
                     sig_desc=f"v(amp) x sin at {f:.6g} Hz", amp_pwl=amp, tmax=TMAX_SIG,
                     reltol=RELTOL_SIG)
    return deck, {"f": f, "t_sw": t_sw, "n": n, "k": k}


def overdrive_analyze(spec: Spec, st: CornerState, res: Result, info: dict,
                      ref: dict | None) -> dict:
    """Recovery time against the 0.85 FS steady state (the THD-6k record of the same corner,
    same frequency and phase), and the spectrum of the last N carrier periods after it."""
    d = load(res)
    t = d["time"]
    f, t_sw, n, k = info["f"], info["t_sw"], info["n"], info["k"]
    vr = spec.load_ohm * d["i(vil)"]
    e = clk_edges(t, d["v(clk)"], st.corner.supply)
    # the record after the switch: the last N carrier periods
    e_after = e[e >= t_sw]
    if e_after.size < n + 1:
        raise SimulationError(f"{res.name}: too few clk edges after the switch", res.log)
    a_rec, b_rec = e_after[-(n + 1)], e_after[-1]
    x = fft.resample_uniform(t, vr, a_rec, b_rec, NFFT)
    m = fft.thdn_coherent(x, k, b_rec - a_rec)
    s = m["spectrum"]
    df = 1 / (b_rec - a_rec)
    top = int(fft.FMAX / df)
    harm = {k * i for i in range(1, top // k + 1)}
    spur_bins = [b for b in range(1, top + 1) if b not in harm]
    spur = max(s[spur_bins]) / m["fund"] if spur_bins else 0.0
    spur_f = spur_bins[int(np.argmax(s[spur_bins]))] * df if spur_bins else 0.0
    out = {"thd_after": m["thd"], "thdn_after": m["thdn"], "spur_dbc": 20 * math.log10(
        max(spur, 1e-12)), "spur_f": spur_f, "f": f, "cpu": res.cpu, "wall": res.wall}
    # recovery: the load voltage through a zero-phase 20 kHz low-pass (4th-order Butterworth,
    # filtfilt) against the 0.85 FS steady state through the same filter; the last 20 µs are
    # left out (filter edge)
    from scipy import signal as sps
    dt = 1.0 / 2e6
    tg = np.arange(t_sw - 1 / f, b_rec, dt)
    bb, aa = sps.butter(4, fft.FMAX, fs=1 / dt)
    y = sps.filtfilt(bb, aa, np.interp(tg, t, vr))
    fsv = spec.gain * spec.full_scale_v
    tail = tg <= tg[-1] - 20e-6
    if ref is not None and "vr" in ref:
        rr = np.asarray(ref["vr"])
        rec_s = ref["record_s"]
        tr = (np.arange(len(rr)) + 0.5) * rec_s / len(rr)
        yref = np.interp((tg - st.t0) % rec_s, tr, rr, period=rec_s)
        yref = sps.filtfilt(bb, aa, yref)
        err = np.abs(y - yref)
        bad = np.nonzero((err > 0.01 * fsv) & (tg >= t_sw) & tail)[0]
        out["recovery"] = float(tg[bad[-1]] - t_sw) if bad.size else 0.0
        out["recovery_ref"] = "0.85 FS steady state from the THD-6k record (1 % FS, 20 kHz LP)"
        out["err_after"] = [float(x) for x in err[::20]]
    else:
        per = 1 / f
        pk = []
        tt_ = t_sw
        while tt_ + per <= tg[tail][-1]:
            mm = (tg >= tt_) & (tg < tt_ + per)
            pk.append((tt_, float(np.max(np.abs(y[mm])))))
            tt_ += per
        final = pk[-1][1] if pk else float("nan")
        bad = [p for p in pk if abs(p[1] - final) > 0.01 * fsv]
        out["recovery"] = float(bad[-1][0] + per - t_sw) if bad else 0.0
        out["recovery_ref"] = "per-period peak vs the last period's (no THD-6k reference)"
    out["t_after"] = [float(x) for x in (tg[::20] - t_sw)]
    out["y_after"] = [float(x) for x in y[::20]]
    return out


# =============================================================================================
# the runner
# =============================================================================================
ALL_BENCHES = ("trim", "idle", "thd1k", "thd6k", "efficiency", "output_power", "psrr1k",
               "overdrive", "filter")


def _cached(spec: Spec, name: str, deck: str) -> Result | None:
    """A finished run of exactly this deck (CHIMED_REUSE_RUNS=1): re-analysis without
    re-simulation.  The deck text must be identical and the run must have printed MEAS done."""
    import os
    import re
    if os.environ.get("CHIMED_REUSE_RUNS") != "1":
        return None
    wd = build_dir(subdir(spec), name)
    try:
        if (wd / "deck.cir").read_text() != deck:
            return None
        out = (wd / "stdout.txt").read_text(errors="replace")
        tm = json.loads((wd / "timing.json").read_text())
    except (OSError, ValueError):
        return None
    meas = {k: float(v) for k, v in re.findall(r"^MEAS\s+(\S+)\s*=\s*(\S+)", out, re.M)}
    if "done" not in meas:
        return None
    return Result(name, meas, wd / "ngspice.log", tm["wall"], tm["cpu"], wd)


def idle_phase(spec: Spec, core: Core, states: dict, sig_corners, taps: list[dict],
               suffix: str, tag: str) -> dict[str, tuple]:
    """The idle runs of the corners ``states``, all in one parallel batch: at every corner the
    verdict record at RELTOL_IDLE (its figures go to st.idle, which the rows and checks read),
    and at the corners of ``sig_corners`` a second record at RELTOL_SIG that only times the
    signal records: st.t0, st.tc and st.fc are then its own, and st.idle["signal_timing"] says
    what it measured (no verdict reads it).  Returns {run name: (wall, cpu)}."""
    decks = [(f"idle_{n}{suffix}", idle_deck(spec, core, st)) for n, st in states.items()]
    sig = [n for n in states if n in sig_corners]
    decks += [(f"idle_{n}{suffix}_sigtiming", idle_deck(spec, core, states[n],
                                                        reltol=RELTOL_SIG)) for n in sig]
    res = _run(decks, spec, tag)
    for n, st in states.items():
        idle_analyze(spec, res[f"idle_{n}{suffix}"], st, taps)
    for n in sig:
        st = states[n]
        ref = st.idle
        tm = CornerState(st.corner, trim=st.trim, t0=st.t0, tc=st.tc, fc=st.fc)
        i = idle_analyze(spec, res[f"idle_{n}{suffix}_sigtiming"], tm, taps)
        st.t0, st.tc, st.fc, st.idle = tm.t0, tm.tc, tm.fc, ref
        st.idle["signal_timing"] = {
            "reltol": i["reltol"], "t0": i["t0"], "tc": i["tc"], "fc": i["fc"],
            "i_total": i["i_total"], "int_cm_pp": i["int_cm_pp"],
            "steady": i["steady"]["ok"], "cpu": i["cpu"], "wall": i["wall"],
            "note": "idle run at the signal records' setting: their t0 and carrier period "
                    "only; no verdict reads it"}
    return {n: (r.wall, r.cpu) for n, r in res.items()}


def _run(decks: list[tuple[str, str]], spec: Spec, tag: str) -> dict[str, Result]:
    if not decks:
        return {}
    t0 = time.monotonic()
    cached = {n: _cached(spec, n, d) for n, d in decks}
    todo = [(n, d) for n, d in decks if cached[n] is None]
    res = run_many(todo, subdir=subdir(spec), expect=("done",), timeout=12 * 3600) \
        if todo else []
    for r in res:
        (r.workdir / "timing.json").write_text(json.dumps({"wall": r.wall, "cpu": r.cpu}))
    res += [r for r in cached.values() if r is not None]
    print_timing(tag + (f" ({len(decks) - len(todo)} reused)" if len(todo) < len(decks)
                        else ""), res, time.monotonic() - t0)
    return {r.name: r for r in res}


def run(spec: Spec, form: str = "ci", benches: tuple[str, ...] | None = None,
        core: Core | None = None, only: list[str] | None = None, extra=None,
        early=None, label: str | None = None) -> dict:
    """Run the transient system benches of one form; returns and writes the results
    (build/signoff/<config>/results/system_<form>.json).

    extra(states) -> list of (name, deck): further decks (averaged model, pop) that need the
    trim search and idle results; they run in the same parallel batch as the signal benches and
    their Results come back in out["extra_results"] (not written to the JSON).
    early(states) -> list of (name, deck): decks that need only the trim search (the pop bench:
    trim code and carrier period); they start right after it and run beside the idle bench."""
    f = make_form(spec, form)
    label = label or form
    _FORM["name"] = label
    core = core or Core(spec)
    benches = [b for b in (benches or ALL_BENCHES) if b in f.corners]
    used: dict[str, Corner] = {}
    for b in benches:
        for c in f.corners[b]:
            if only is None or c.name in only:
                used.setdefault(c.name, c)
    # trim search and idle run at every corner a bench uses (they give t0, Tc and the trim)
    states = {n: CornerState(c) for n, c in used.items()}
    timing: dict[str, dict] = {}
    t_all = time.monotonic()

    r1 = _run([(f"trim_{n}", trim_deck(spec, core, st.corner)) for n, st in states.items()],
              spec, "trim")
    for n, st in states.items():
        trim_analyze(spec, r1[f"trim_{n}"], st)
        if st.f_codes[st.trim] > 0:   # the idle bench refines these in the core
            st.fc, st.tc = st.f_codes[st.trim], 1.0 / st.f_codes[st.trim]
    timing["trim"] = {n: (r.wall, r.cpu) for n, r in r1.items()}
    early_names, early_fut, pool = [], None, None
    if early is not None:
        from concurrent.futures import ThreadPoolExecutor
        ed = early(states)
        early_names = [n for n, _ in ed]
        pool = ThreadPoolExecutor(max_workers=1)
        early_fut = pool.submit(_run, ed, spec, "early")

    # the corners a signal record or the overdrive run uses: their t0 and carrier period come
    # from an idle run at the records' own setting (signal_timing)
    sig_corners = {c.name for b in benches if b not in ("trim", "idle")
                   for c in f.corners.get(b, []) if c.name in states}
    taps = idle_taps(core)[1]
    timing["idle"] = idle_phase(spec, core, states, sig_corners, taps, "", "idle")
    if getattr(core, "kind", "schematic") != "schematic":
        # the trim search ran on the schematic oscillator; the controller trims the real one
        # by counting its clock: re-pick the code from the extracted carrier (the schematic's
        # code curve scaled by the measured ratio) and run idle again where it changes
        redo = {}
        for n, st in states.items():
            # the carrier of the verdict record (st.fc may be the signal-timing run's)
            fc_idle = st.idle["fc"]
            k = fc_idle / st.f_codes[st.trim] if st.f_codes[st.trim] > 0 else 1.0
            err = [abs(fc * k / spec.carrier_hz - 1) if fc > 0 else 9 for fc in st.f_codes]
            code = int(np.argmin(err))
            st.idle["trim_first"], st.idle["fc_first"] = st.trim, fc_idle
            st.idle["trim_best_predicted"] = code
            st.idle["fc_best_predicted"] = st.f_codes[code] * k
            lo, hi = spec.rows["carrier"].limit_si if "carrier" in spec.rows else (0, 1e99)
            # re-run only where the new code can land in the window: otherwise the carrier
            # row fails whatever the code, on the measured figures of the first run
            if code != st.trim and lo <= st.f_codes[code] * k <= hi:
                st.trim = code
                redo[n] = st
        if redo:
            first = {n: {k: st.idle[k] for k in ("trim_first", "fc_first")}
                     for n, st in redo.items()}
            timing["idle"].update(idle_phase(spec, core, redo, sig_corners, taps, "_retrim",
                                             "idle (re-trimmed)"))
            for n, st in redo.items():
                st.idle.update(first[n])

    decks, plan, od = [], [], {}
    for b in benches:
        if b in ("trim", "idle"):
            continue
        for c in f.corners.get(b, []):
            if c.name not in states:
                continue
            st = states[c.name]
            if b == "overdrive":
                deck, info = overdrive_deck(spec, core, st, f)
                name = f"overdrive_{c.name}"
                decks.append((name, deck))
                od[c.name] = (name, info)
                continue
            for rec, vin in records(spec, f, b, c):
                decks += record_decks(spec, core, st, rec)
                plan.append((b, c.name, rec, vin))
    extra_names = []
    if extra is not None:
        ed = extra(states)
        extra_names = [n for n, _ in ed]
        decks += ed
    r3 = _run(decks, spec, "signal")
    if early_fut is not None:
        r3.update(early_fut.result())
        pool.shutdown()
        extra_names += early_names
    timing["signal"] = {n: (r.wall, r.cpu) for n, r in r3.items() if n not in extra_names}

    out: dict = {"config": spec.config, "form": form, "label": label,
                 "netlist": getattr(core, "kind", "schematic"), "core": core.describe(),
                 "corners": {n: st.as_dict() for n, st in states.items()}, "benches": {}}
    thd6k_data = {}
    for b, cn, rec, vin in plan:
        st = states[cn]
        data = record_analyze(spec, st, rec, r3)
        bo = out["benches"].setdefault(b, {}).setdefault(cn, {})
        if b in ("thd1k", "thd6k", "filter", "output_power"):
            fig = thd_figures(spec, rec, data, vin)
            fig["vin"] = vin
            if b == "thd6k":
                thd6k_data[cn] = data
            if b == "output_power":
                bo.setdefault("sweep", []).append(fig)
            elif b == "filter":
                bo.update(filter_tones(spec, rec, data, st))
            else:
                bo.update(fig)
        elif b == "efficiency":
            p_load = spec.load_ohm * float(np.mean(data["il2"]))
            p_sup = st.corner.supply * sum(float(np.mean(data[s])) for s in VSUPPLIES)
            bo.update({"p_load": p_load, "p_supply": p_sup, "efficiency": p_load / p_sup,
                       "vin": vin, "cpu": data["cpu"], "wall": data["wall"]})
        elif b == "psrr1k":
            k = rec.tones[0][0]
            a = abs(fft.tone(data["vr"], k))
            ad = abs(fft.tone(data["vd"], k))
            key = "planted" if rec.r_in_extra else "nominal"
            bo[key] = {"ripple": rec.ripple, "out_vr": a, "out_vd": ad,
                       "psrr_db": 20 * math.log10(rec.ripple / max(ad, 1e-15)),
                       "r_in_extra": rec.r_in_extra, "cpu": data["cpu"], "wall": data["wall"],
                       "f": k / data["record_s"]}
    for b, cn, rec, vin in plan:
        if b == "output_power":
            bo = out["benches"][b][cn]
            bo["sweep"].sort(key=lambda x: x["vin"])
            bo.update(p10_interp(bo["sweep"]))
    for cn, (name, info) in od.items():
        ref = None
        if cn in thd6k_data:
            ref = thd6k_data[cn]
        out["benches"].setdefault("overdrive", {})[cn] = overdrive_analyze(
            spec, states[cn], r3[name], info, ref)
    out["timing"] = timing
    out["wall_total"] = time.monotonic() - t_all
    out["cpu_total"] = sum(c for ph in timing.values() for _, c in ph.values())
    path = results_dir(spec) / f"system_{label}.json"
    path.write_text(json.dumps(out, indent=1, default=float))
    print(f"wrote {path}; {out['wall_total']:.0f} s wall, {out['cpu_total']:.0f} s ngspice CPU")
    out["extra_results"] = {n: r3[n] for n in extra_names}
    out["states"] = states
    return out


def p10_interp(sweep: list[dict], target: float = 0.10) -> dict:
    """P_load at THD+N = 10 % by log-log interpolation between the sweep points around it;
    NaN (with the reason) when the sweep does not bracket 10 %."""
    pts = [(s["p_fund"], s["thdn"], s["p_load"]) for s in sweep]
    for (p1, t1, q1), (p2, t2, q2) in zip(pts, pts[1:]):
        if t1 <= target <= t2 and t2 > t1:
            u = (math.log(target) - math.log(t1)) / (math.log(t2) - math.log(t1))
            return {"p10": math.exp(math.log(q1) + u * (math.log(q2) - math.log(q1))),
                    "p10_note": "log-log interpolation of THD+N vs P_load"}
    if pts and pts[-1][1] < target:
        return {"p10": float("nan"),
                "p10_note": f"THD+N stays below 10 % up to {pts[-1][2] * 1e3:.1f} mW "
                            f"(sweep does not reach it)"}
    return {"p10": float("nan"), "p10_note": "THD+N above 10 % at every sweep point"}


def filter_tones(spec: Spec, rec: Record, data: dict, st: CornerState) -> dict:
    """Response of the filtered load per tone: V(fa) − V(fb) over the input tone, normalised
    by R_fb/R_in, against the closed form (sys_avg.filter_h)."""
    from .sys_avg import filter_h
    out = []
    rs = data["record_s"]
    for k, a in rec.tones:
        v = abs(fft.tone(data["vf"], k))
        f = k / rs
        out.append({"f": f, "h": v / a / spec.gain, "h_calc": abs(filter_h(f, spec))})
    return {"tones": out, "cpu": data["cpu"], "wall": data["wall"]}


def main(argv=None) -> int:
    from ..spec import load as load_spec
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("config")
    ap.add_argument("--form", default="ci", choices=("ci", "short", "full", "smoke"))
    ap.add_argument("--bench", action="append", default=None, choices=ALL_BENCHES)
    a = ap.parse_args(argv)
    run(load_spec(a.config), a.form, tuple(a.bench) if a.bench else None)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
