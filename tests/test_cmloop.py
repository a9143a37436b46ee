"""The integrator's common-mode loop bench (chimed/benches/cmloop.py).

* the probe's arithmetic (sign conventions of the two injections, Middlebrook's formula) against
  the closed form of a one-pole loop with a loaded break point, simulated by ngspice in the same
  source arrangement as the bench (tests/cases/middlebrook_loaded_break.cir); voltage injection
  alone is off there, so the check can tell the two apart;
* margins() against the closed form of a three-pole loop (UGF, phase and gain margin found by
  bisection on the analytic T), a stable and an unstable one, and a loop that never reaches
  0 dB;
* step_figures() on a second-order step with its closed-form overshoot and settling, and on a
  record that keeps ringing;
* the break: exactly the sense gates move, on the schematic and on an extraction-like netlist
  with fragment names; a netlist it cannot read is refused;
* the figures: each limit of the spec's stability.cm_loop just past and just inside;
* the extracted integrator (R+C) at the CI corners: phase and gain margin through the unmet gate;
* the probe inside the averaged core (the bridge's common mode returning through R_fb) at tt,
  schematic and R+C-extracted, against the cell bench at the two vcm levels around the corner's
  triangle centre; its state checks (common mode off vcm, an output outside the triangle) just
  past their limits, and a deck without its sweep.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np
import pytest

from chimed import spec as spec_mod
from chimed import unmet
from chimed.benches import cmloop
from chimed.benches.sys_avg import middlebrook
from chimed.cells.integrator import Integrator
from chimed.ngspice import read_table, run
from chimed.signoff import pex

CASES = Path(__file__).parent / "cases"
SPEC = spec_mod.load("earpiece")


def _cell():
    return Integrator(SPEC, vcm_internal=False)


# --- the probe --------------------------------------------------------------------------------
def test_probe_matches_closed_form_of_a_loaded_break():
    r = run((CASES / "middlebrook_loaded_break.cir").read_text(), "middlebrook_toy",
            subdir="tests/cmloop")
    d = {k.lower(): np.asarray(v) for k, v in read_table(r.workdir / "probe.txt").items()}
    cx = {n: d[f"{n}_re"] + 1j * d[f"{n}_im"] for n in ("tvn", "tvd", "tin", "tid")}
    tv = cx["tvn"] / cx["tvd"]
    t = middlebrook(tv, cx["tin"] / cx["tid"])
    s = 2j * math.pi * d["frequency"]
    zl = 100e3 / (1 + s * 100e3 * 1e-9)
    calc = 10 * zl / (10e3 + zl)
    assert np.max(np.abs(t / calc - 1)) < 1e-6
    # the load matters here: voltage injection alone is 10 % off at DC and more above the pole
    assert np.max(np.abs(tv / calc - 1)) > 0.09


# --- margins ----------------------------------------------------------------------------------
def _three_pole(a0, poles):
    def t(f):
        s = 2j * math.pi * np.asarray(f, float)
        out = a0 * np.ones_like(s)
        for p in poles:
            out = out / (1 + s / (2 * math.pi * p))
        return out
    return t


def _bisect(fun, lo, hi):
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if fun(lo) * fun(mid) <= 0:
            hi = mid
        else:
            lo = mid
    return math.sqrt(lo * hi)


@pytest.mark.parametrize("a0,poles", [(1e4, (1e3, 3e6, 2e7)), (1e4, (1e3, 3e5, 1e6))],
                         ids=["stable", "unstable"])
def test_margins_against_closed_form(a0, poles):
    t = _three_pole(a0, poles)
    ugf = _bisect(lambda f: abs(t(f)) - 1, 1e3, 1e9)
    ph_u = math.degrees(-sum(math.atan(ugf / p) for p in poles))
    f180 = _bisect(lambda f: -sum(math.atan(f / p) for p in poles) + math.pi, 1e3, 1e10)
    gm = -20 * math.log10(abs(t(f180)))
    f = np.logspace(1, 9, 8 * 40 + 1)
    m = cmloop.margins(f, t(f))
    assert m["ugf"] == pytest.approx(ugf, rel=0.01)
    assert m["pm"] == pytest.approx(180 + ph_u, abs=0.5)
    assert m["gm"] == pytest.approx(gm, abs=0.2)
    assert m["f180"] == pytest.approx(f180, rel=0.01)
    # the unstable loop's margins are negative (its −180° lies below its unity gain)
    assert (m["pm"] < 0 and m["gm"] < 0) == (poles[1] < 1e6)


def test_margins_without_unity_crossing_are_nan_and_fail():
    f = np.logspace(1, 9, 321)
    m = cmloop.margins(f, _three_pole(0.5, (1e3, 1e6, 1e7))(f))
    assert math.isnan(m["ugf"]) and math.isnan(m["pm"])
    figs = cmloop.cm_figures(SPEC, _cell(), "tt_1.80V_27C",
                             {k: {**m, "gm": math.nan} for k in ("lo", "hi")}, "schematic")
    judged = [x for x in figs if x.sense != "info"]
    assert judged and all(x.passed is False for x in judged)


# --- step -------------------------------------------------------------------------------------
def _second_order(zeta, fn, t, t0, v0, dv):
    wn = 2 * math.pi * fn
    wd = wn * math.sqrt(1 - zeta ** 2)
    x = np.clip(t - t0, 0, None)
    y = 1 - np.exp(-zeta * wn * x) * (np.cos(wd * x) + zeta / math.sqrt(1 - zeta ** 2)
                                      * np.sin(wd * x))
    return v0 + dv * np.where(t >= t0, y, 0.0)


def test_step_figures_against_second_order():
    t = np.linspace(0, cmloop.T_STOP, 60001)
    zeta, fn = 0.3, 2e6
    cm = _second_order(zeta, fn, t, cmloop.T_STEP, 0.75, 0.01)
    s = cmloop.step_figures(t, cm)
    over = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert s["overshoot"] == pytest.approx(over, rel=0.01)
    assert s["dv"] == pytest.approx(0.01, rel=1e-3)
    # the last instant outside ±5 %: on the envelope exp(−ζωn t)/√(1−ζ²) = 0.05, within a
    # half period of the ringing
    env = -math.log(0.05 * math.sqrt(1 - zeta ** 2)) / (zeta * 2 * math.pi * fn)
    half = 0.5 / (fn * math.sqrt(1 - zeta ** 2))
    assert env - half <= s["settle"] <= env + 1e-9
    assert s["ring_pp"] < 1e-6


def test_step_that_keeps_ringing_does_not_settle():
    t = np.linspace(0, cmloop.T_STOP, 30001)
    cm = 0.75 + 0.01 * (t > cmloop.T_STEP) + 0.3 * np.sin(2 * math.pi * 670e3 * t)
    s = cmloop.step_figures(t, cm)
    assert s["ring_pp"] > 0.5
    assert math.isnan(s["settle"]) or s["settle"] > cmloop.T_STOP - cmloop.T_STEP - 1e-6


def test_step_record_too_short_is_an_error():
    t = np.linspace(0, 11e-6, 50)
    with pytest.raises(ValueError, match="too short"):
        cmloop.step_figures(t, np.zeros_like(t))


def _closed_meas(off=0.0):
    """A state with both probe copies closed at both levels (ocm at vcm + off, fb on the
    outputs)."""
    meas = {}
    for k, v in zip(("lo", "hi"), cmloop.VCM_RANGE):
        for cp in ("", "i"):
            meas[f"ocm{cp}_{k}"] = v + off
            meas[f"dfb{cp}_{k}"] = 1e-9
    return meas


@pytest.mark.parametrize("copy", ["", "i"], ids=["voltage_copy", "current_copy"])
@pytest.mark.parametrize("level", ["lo", "hi"])
@pytest.mark.parametrize("off,ok", [(0.0499, True), (-0.0499, True), (0.0501, False),
                                    (-0.0501, False), (None, False)],
                         ids=["above_inside", "below_inside", "above_past", "below_past",
                              "missing"])
def test_margins_read_only_with_the_loop_closed(copy, level, off, ok):
    """Each copy, each level alone just inside or just past the 50 mV window (the other three
    1 mV off vcm), or missing."""
    meas = _closed_meas(0.001)
    v = dict(zip(("lo", "hi"), cmloop.VCM_RANGE))[level]
    if off is None:
        del meas[f"ocm{copy}_{level}"]
    else:
        meas[f"ocm{copy}_{level}"] = v + off
    if ok:
        cmloop.loop_closed(meas)
    else:
        what = "voltage" if copy == "" else "current"
        with pytest.raises(ValueError, match=f"vcm {v:g} V.*{what}-injection copy"):
            cmloop.loop_closed(meas)


@pytest.mark.parametrize("copy", ["", "i"], ids=["voltage_copy", "current_copy"])
@pytest.mark.parametrize("level", ["lo", "hi"])
@pytest.mark.parametrize("dfb,ok", [(0.999e-3, True), (1.001e-3, False), (None, False)],
                         ids=["inside", "past", "missing"])
def test_margins_read_only_at_a_dc_solution(copy, level, dfb, ok):
    """The fb nodes (tied to the outputs by the AC copies' inductors) within DFB_TOL of the
    outputs in both copies, else the operating point is no DC solution (ngspice's transient-op
    fallback)."""
    meas = _closed_meas()
    if dfb is None:
        del meas[f"dfb{copy}_{level}"]
    else:
        meas[f"dfb{copy}_{level}"] = dfb
    v = dict(zip(("lo", "hi"), cmloop.VCM_RANGE))[level]
    if ok:
        cmloop.loop_closed(meas)
    else:
        with pytest.raises(ValueError, match=f"vcm {v:g} V.*copy.*not a DC solution"):
            cmloop.loop_closed(meas)


def test_margins_refuse_a_loop_gain_of_neither_sign():
    """A loop gain whose phase at the sweep's bottom is +93° (measured on a deck whose operating
    point was no DC solution) has no margins; at DC ∠T must lie within 10° of 0° or of ±180°:
    9.9° and 170.1° still read (the second as a loop of negative gain), 10.1° and 169.9° do not."""
    f = np.logspace(-1, 9, 401)
    good = _three_pole(1e4, (1e3, 1e6, 1e7))(f)      # −0.06° at the first decade's top
    for deg, ok in ((93, False), (9.9, True), (-9.9, True), (10.1, False), (-10.1, False),
                    (170.1, True), (-170.1, True), (169.9, False), (-169.9, False)):
        t = good * np.exp(1j * math.radians(deg))
        if ok:
            m = cmloop.margins(f, t)
            assert math.isfinite(m["pm"]) and (m["t_dc"] > 0) == (abs(deg) < 90)
        else:
            with pytest.raises(ValueError, match="neither a negative-feedback loop"):
                cmloop.margins(f, t)


def test_margins_refuse_a_sweep_that_does_not_start_at_dc():
    """T must be flat over the sweep's first decade (0.5 dB, 10°), else its sign at DC is not
    known: the cell's first pole at ~25 Hz seen from 1 kHz (∠T −89°) is refused; a first decade
    that moves 0.49 dB reads, 0.51 dB does not (phase held at 0°: the magnitude term alone)."""
    f = np.logspace(3, 9, 241)
    with pytest.raises(ValueError, match="neither"):
        cmloop.margins(f, _three_pole(1e4, (25, 1e6, 1e7))(f))
    f = np.logspace(-1, 9, 401)
    t = _three_pole(1e4, (1e2, 1e6, 1e7))(f)
    ramp = np.clip(np.log10(f / f[0]), 0, 1)        # 0 → 1 over the first decade, then held
    for db, ok in ((0.49, True), (0.51, False)):
        tt = t * 10 ** (-db * ramp / 20) / np.exp(1j * np.angle(t)) * np.exp(
            1j * np.where(f <= 10 * f[0], 0.0, np.angle(t)))
        if ok:
            assert math.isfinite(cmloop.margins(f, tt)["ugf"])
        else:
            with pytest.raises(ValueError, match="not flat"):
                cmloop.margins(f, tt)
    ph = np.where(f <= 10 * f[0], np.radians(9.0) * ramp, np.angle(t))
    cmloop.margins(f, np.abs(t) * np.exp(1j * ph))            # 9° inside the first decade
    with pytest.raises(ValueError, match="not flat"):
        ph = np.where(f <= 10 * f[0], np.radians(11.0) * ramp, np.angle(t))
        cmloop.margins(f, np.abs(t) * np.exp(1j * ph))


def _cond_stable(k, f_rhp, f1, f2):
    """T = −k / ((1 − s/ω_r)(1 + s/ω_1)(1 + s/ω_2)): negative at DC, one right-half-plane pole
    (the averaged core's CM loop broken at the sense gates, cm-loop-measured.md: −77 at tt, an
    RHP pole near 21 kHz)."""
    def t(f):
        s = 2j * math.pi * np.asarray(f, float)
        return -k / ((1 - s / (2 * math.pi * f_rhp)) * (1 + s / (2 * math.pi * f1))
                     * (1 + s / (2 * math.pi * f2)))
    return t


def test_margins_of_a_loop_of_negative_gain_at_dc():
    """Against the closed form: phase unwrapped from −180° at DC; phase margin at the unity
    crossing; the gain-reduction margin is |T(0)| (the loop gain may fall 77× before the closed
    loop's pole crosses into the right half-plane at DC); no −180° crossing above: gain margin
    +inf.  The closed loop's poles (np.roots of the characteristic polynomial) are all in the
    left half-plane, and the fit finds them."""
    k, fr, f1, f2 = 77.0, 21e3, 2e6, 20e6
    t = _cond_stable(k, fr, f1, f2)
    f = np.logspace(-1, 9, 401)
    m = cmloop.loop_figures(f, t(f))
    ugf = _bisect(lambda x: abs(t(x)) - 1, 1e4, 1e9)
    ph = math.degrees(-math.pi + math.atan(ugf / fr) - math.atan(ugf / f1) - math.atan(ugf / f2))
    assert m["t_dc"] == pytest.approx(-k, rel=1e-6)
    assert m["ugf"] == pytest.approx(ugf, rel=0.01)
    assert m["pm"] == pytest.approx(180 + ph, abs=0.5)
    assert m["gm_low"] == pytest.approx(20 * math.log10(k), abs=0.01)
    # above the unity crossing the two LHP poles take ∠T back through −180°
    f180 = _bisect(lambda x: math.atan(x / fr) - math.atan(x / f1) - math.atan(x / f2), ugf,
                   1e10)
    assert m["gm"] == pytest.approx(-20 * math.log10(abs(t(f180))), abs=0.05)
    w = [2 * math.pi * x for x in (fr, f1, f2)]
    # (1 − s/ω_r)(1 + s/ω_1)(1 + s/ω_2) − k
    den = np.polynomial.polynomial.polymul(np.polynomial.polynomial.polymul(
        [1, -1 / w[0]], [1, 1 / w[1]]), [1, 1 / w[2]])
    roots = np.roots(np.polynomial.polynomial.polysub(den, [k])[::-1])
    assert all(r.real < 0 for r in roots)
    exact = sorted((abs(r) / (2 * math.pi), -r.real / abs(r)) for r in roots if r.imag >= 0)
    got = m["cl"]["poles"]
    assert m["cl"]["stable"] and len(got) == len(exact)
    for (fe, ze), (fg, zg) in zip(exact, got):
        assert fg == pytest.approx(fe, rel=1e-3) and zg == pytest.approx(ze, abs=1e-3)
    assert cmloop.backing(m) == ""


@pytest.mark.parametrize("first_smaller", [True, False])
def test_gain_reduction_margin_is_the_least_of_its_crossings(first_smaller):
    """Two −180° points below the unity crossing (the phase dips under −180° and comes back),
    |T| 20 dB at one and 30 dB at the other, in both orders: the margin is the 20 dB one, never
    the larger (a min/max swap fails one of the two orders)."""
    f = np.logspace(-1, 9, 401)
    lf = np.log10(f)
    m_a, m_b = (20, 30) if first_smaller else (30, 20)
    # |T| (not a physical loop: the arithmetic alone): 60 dB to 100 Hz, m_a at 10 kHz, m_b at
    # 100 kHz, unity at 1 MHz; ∠T: 0° at DC, down through −180° at 10 kHz, back up through it at
    # 100 kHz, −120° at the unity crossing
    mag = np.interp(lf, [-1, 2, 4, 5, 6, 9], [60, 60, m_a, m_b, 0, -30])
    ph = np.interp(lf, [-1, 1, 3.7, 4, 4.2, 4.8, 5, 5.3, 6, 9],
                   [0, 0, -170, -180, -185, -185, -180, -170, -120, -200])
    t = 10 ** (mag / 20) * np.exp(1j * np.radians(ph))
    m = cmloop.margins(f, t)
    assert m["pm"] == pytest.approx(60, abs=0.5)
    assert m["gm_low"] == pytest.approx(20, abs=0.3)


# --- the break --------------------------------------------------------------------------------
def _gates(text, name="integrator_cmbrk"):
    body = text[text.index(f".subckt {name}"):]
    return [ln for ln in body.splitlines() if ln.startswith("X") and " cmsg " in f" {ln} "]


def test_break_moves_only_the_sense_gate_schematic():
    cell = _cell()
    text = cmloop.break_sense_gate(cell.netlist(), cell)
    head = re.search(r"^\.subckt integrator_cmbrk (.*)$", text, re.M).group(1).split()
    assert head == list(cell.pins) + ["cmsd", "cmsg", "cmtail"]
    g = _gates(text)
    assert len(g) == 1 and g[0].split()[0] == "Xcmfb_ms1"
    assert re.search(r"^Vcmsd_tie cmsd cmfb_cms 0$", text, re.M)
    # the tail brought out is the pair's common source, mt's drain
    assert re.search(r"^Vcmtail_tie cmtail cmfb_tc 0$", text, re.M)
    assert re.search(r"^Xcmfb_mt cmfb_tc ", text, re.M)
    # ms2 still on vcm, the averaging network still on cms
    assert re.search(r"^Xcmfb_ms2 \S+ vcm ", text, re.M)
    assert len(re.findall(r"^Xcmfb_rcm[ab] out[ab] cmfb_cms ", text, re.M)) == 2


EXTRACTED_LIKE = """* a stand-in for Magic's R+C output: the pair as two unit fingers per side, fragment names
.subckt integrator ina inb fba fbb outa outb vcm ibias vdd vss
X1 a_10_20.t0 vcm.t0 a_5_5.t1 vss.t3 sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=2
X2 a_30_40.t1 a_7_7.t4 a_5_5.t4 vss.t9 sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=2
X3 a_30_40.t0 a_7_7.t5 a_5_5.t3 vss.n9 sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=2
X4 a_10_20.t2 vcm.t1 a_5_5.t0 vss.t4 sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=2
X5 a_5_5.t2 ibias vss.t1 vss.t2 sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=4
R1 a_7_7.t4 a_7_7.t5 12.5
R2 vss.t1 vss.n9 3.0
C1 a_7_7.t4 outa 1f
.ends
"""


def test_break_on_extraction_fragments():
    cell = _cell()
    text = cmloop.break_sense_gate(EXTRACTED_LIKE, cell)
    g = _gates(text)
    assert sorted(ln.split()[0] for ln in g) == ["X2", "X3"]
    assert re.search(r"^Vcmsd_tie cmsd a_7_7\.t4 0$", text, re.M)
    assert re.search(r"^R1 a_7_7\.t4 a_7_7\.t5 ", text, re.M)   # the driving net is untouched


@pytest.mark.parametrize("garble,match", [
    (("X3 a_30_40.t0 a_7_7.t5", "X3 a_30_40.t0 a_8_8.t5"), "different nets"),
    (("w=4 l=2\nX4", "w=3 l=2\nX4"), "adds up to W"),
    (("vcm.t0", "a_9_9.t0"), "adds up to W"),
    (("l=2", "l=3"), "not found"),
    ((".subckt integrator ", ".subckt other "), "subckt integrator"),
    (("\n.ends", "\n"), "subckt integrator|no .ends"),
], ids=["sense_gates_split", "finger_missized", "ref_side_lost", "no_pair", "no_subckt",
        "no_ends"])
def test_break_refuses_a_netlist_it_cannot_read(garble, match):
    old, new = garble
    bad = EXTRACTED_LIKE.replace(old, new)
    assert bad != EXTRACTED_LIKE
    with pytest.raises(ValueError, match=match):
        cmloop.break_sense_gate(bad, _cell())


def test_short_nets_keeps_signal_resistors():
    text, n = pex.short_nets(EXTRACTED_LIKE, ("vss", "vdd"))
    assert n == 1                                    # R2, vss to vss
    assert "R1 a_7_7.t4 a_7_7.t5 12.5" in text
    assert "vss.t" not in text and "vss.n" not in text
    assert "X5 a_5_5.t2 ibias vss vss " in text


# --- the figures' limits ----------------------------------------------------------------------
STABLE_CL = {"poles": [(8e4, 1.0), (1.1e6, 0.74), (3e6, 1.0)], "stable": True, "zeta_min": 0.74,
             "f_zeta_min": 1.1e6, "order": 6, "err": 5e-5}
OK_LOOP = {"ugf": 1e6, "pm": 80.0, "gm": 20.0, "gm_low": math.inf, "f180": 1e7, "t_dc": 1e3,
           "t_dc_db": 60.0, "cl": STABLE_CL, "vtc": 0.3}


@pytest.mark.parametrize("key,field,good,bad", [
    ("pm", "phase_margin_min", 60.01, 59.99), ("gm", "gain_margin_min", 10.01, 9.99),
    ("gm_low", "gain_margin_min", 10.01, 9.99),
    ("settle", "step_settle_max", 1.99e-6, 2.01e-6)])
@pytest.mark.parametrize("level", ["lo", "hi"])
def test_each_limit_just_past_and_inside(key, field, good, bad, level):
    ok = {**OK_LOOP, "settle": 1e-7, "overshoot": 0.1, "ring_pp": 0.0, "dv": 0.01,
          "pre_pp": 0.0}
    assert SPEC.cm_loop[field] == pytest.approx(good if key != "settle" else 2e-6, rel=0.01)

    def figs(v):
        cm = {"lo": dict(ok), "hi": dict(ok)}
        cm[level][key] = v
        return [f for f in cmloop.cm_figures(SPEC, _cell(), "tt_1.80V_27C", cm, "schematic")
                if f.sense != "info"]
    assert all(f.passed for f in figs(good))
    failing = [f for f in figs(bad) if not f.passed]
    assert len(failing) == 1 and f"vcm {dict(zip(('lo', 'hi'), cmloop.VCM_RANGE))[level]:g} V" \
        in failing[0].name


@pytest.mark.parametrize("level", ["lo", "hi"])
@pytest.mark.parametrize("zeta,ok", [(1e-3, True), (-1e-3, False)], ids=["inside", "past"])
def test_margins_fail_when_one_closed_loop_pole_is_unstable(level, zeta, ok):
    """Three closed-loop poles, one of them (the 4.3 MHz pair) just inside or just past the
    imaginary axis, at one level: there all three margins (which read as passing values at the
    break) carry no value and fail, naming the pole; the other level passes."""
    cl = {**STABLE_CL, "poles": [(8e4, 1.0), (1.1e6, 0.74), (4.3e6, zeta)],
          "stable": zeta > 0, "zeta_min": zeta, "f_zeta_min": 4.3e6}
    cm = {"lo": dict(OK_LOOP), "hi": dict(OK_LOOP)}
    cm[level]["cl"] = cl
    figs = [f for f in cmloop.cm_figures(SPEC, _cell(), "tt_1.80V_27C", cm, "schematic")
            if f.sense != "info"]
    v = f"vcm {dict(zip(('lo', 'hi'), cmloop.VCM_RANGE))[level]:g} V"
    bad = [f for f in figs if not f.passed]
    if ok:
        assert not bad
    else:
        assert len(bad) == 3 and all(v in f.name and math.isnan(f.value) for f in bad)
        assert all("4.3 MHz" in f.note and "right half-plane" in f.note for f in bad)


@pytest.mark.parametrize("cl", [None, "fit failed"], ids=["no_fit", "fit_error"])
def test_margins_without_closed_loop_poles_fail(cl):
    """No fit in the result, or a fit that did not reach its tolerance: not backed, all three
    margins fail at that level."""
    m = {k: v for k, v in OK_LOOP.items() if k != "cl"}
    if cl:
        m["cl_error"] = cl
    figs = [f for f in cmloop.cm_figures(SPEC, _cell(), "tt_1.80V_27C",
                                         {"lo": m, "hi": dict(OK_LOOP)}, "schematic")
            if f.sense != "info"]
    bad = [f for f in figs if not f.passed]
    assert len(bad) == 3 and all("vcm 0.6 V" in f.name and "not backed" in f.note for f in bad)


def test_cell_limits_are_the_specs():
    lim = {l.name: l for l in _cell().limits()}
    assert lim["cm_phase_margin"].limit == SPEC.cm_loop["phase_margin_min"] == 60
    assert lim["cm_gain_margin"].limit == SPEC.cm_loop["gain_margin_min"] == 10
    assert lim["cm_settle"].limit == pytest.approx(2e-6)
    assert (lim["cm_phase_margin"].sense, lim["cm_gain_margin"].sense,
            lim["cm_settle"].sense) == ("min", "min", "max")


# --- the extracted integrator at the CI corners -----------------------------------------------
@pytest.fixture(scope="module")
def extracted():
    """The integrator as the core draws it, R+C-extracted (supplies' networks shorted)."""
    return cmloop.extracted_netlist(SPEC, _cell())


@pytest.fixture(scope="module")
def extracted_cell_figs(extracted):
    return cmloop.run(SPEC, SPEC.ci_corners, "extracted", step_corners=[], netlist=extracted)


def test_extracted_cell_cm_loop_at_the_ci_corners(extracted_cell_figs):
    """R+C extraction of the integrator as the core draws it; the AC probe at every CI corner.
    The step is not run here: its transient on the extracted cell costs 90–120 s of CPU a corner
    (python -m chimed.benches.cmloop CONFIG --view extracted runs it; unmet.yaml)."""
    figs = extracted_cell_figs
    pms = [f for f in figs if f.name.startswith("CMFB loop phase margin")]
    assert len(pms) == 2 * len(SPEC.ci_corners)
    assert not [f for f in figs if "step" in f.name]
    for f in figs:
        print(f"{f.corner:16s} {f.name:62s} {f.value:.4g} {f.unit}")
    # phase and gain margin at both vcm levels of every CI corner
    unmet.assert_met(figs, "cell:integrator", min_checked=2 * 2 * len(SPEC.ci_corners))


# --- the closed-loop poles against the loop's own time response ---------------------------------
def _pencil_poles(t, y, t0, dt=5e-9, t_end=None, res_max=2e-7):
    """Poles of the record y(t) after t0 as a sum of damped exponentials, by the matrix pencil
    (Y. Hua and T. K. Sarkar, IEEE Trans. ASSP 38(5), 1990) on samples every dt: the lowest
    order whose exponentials leave an rms residual below res_max (V).  Returns [(f_n, ζ, |a|)]
    with one entry per real pole or pair."""
    tu = np.arange(t0 + 4 * dt, (t_end or t[-1]) - dt, dt)
    y = np.interp(tu, t, y)
    n = len(y)
    L = n // 2
    Y = np.array([y[i:i + L + 1] for i in range(n - L)])
    vh = np.linalg.svd(Y, full_matrices=False)[2]
    for m in range(2, 12):
        v = vh[:m].conj().T
        z = np.linalg.eigvals(np.linalg.pinv(v[:-1]) @ v[1:]).astype(complex)
        p = np.log(z) / dt
        A = np.exp(np.outer(np.arange(n) * dt, p))
        a = np.linalg.lstsq(A, y, rcond=None)[0]
        if np.sqrt(np.mean(np.abs(A @ a - y) ** 2)) < res_max:
            return [(abs(q) / (2 * math.pi), -q.real / abs(q), abs(x))
                    for q, x in zip(p, a) if q.imag >= 0 and abs(q) > 0]
    raise AssertionError("matrix pencil: no order up to 11 fits the kick's record")


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_closed_loop_poles_against_the_kick_transient(view, extracted, extracted_cell_figs):
    """The same broken circuit as the AC deck, in the time domain: a 1 mV step in the loop's
    series source at tt, the outputs' common mode fitted by the matrix pencil (an independent
    calculation: time domain, another method).  Its complex pair, at both vcm levels, matches the
    least-damped pole the AC deck's fit of 1/(1 + T) reports within 5 % in frequency and 0.03 in
    ζ (measured on the schematic at tt: 1.142/1.179 MHz ζ 0.889/0.903 against 1.163/1.195 MHz
    ζ 0.882/0.900): a factor of 2, a pole from the wrong sign of T, a mixed-up level fall outside."""
    tt = _tt()
    net = _cell().netlist() if view == "schematic" else extracted
    figs = ([f for f in extracted_cell_figs if f.corner == tt.name] if view == "extracted"
            else cmloop.run(SPEC, [tt], view, step_corners=[], netlist=net))
    rec = cmloop.kick_records(SPEC, [tt], view, netlist=net)[tt.name]
    for lev, v in zip(("lo", "hi"), cmloop.VCM_RANGE):
        ac = next(f for f in figs if f.name.startswith("CMFB closed-loop least damping")
                  and f"vcm {v:g} V" in f.name)
        f_ac = float(re.search(rf"([0-9.]+) MHz ζ {ac.value:.3f}", ac.note).group(1)) * 1e6
        pairs = [(fn, z, a) for fn, z, a in _pencil_poles(rec["time"], rec[lev],
                                                          cmloop.T_KICK)
                 if abs(z) < 0.999]
        assert pairs, f"vcm {v:g} V: the kick's record holds no complex pair"
        fn, z, _ = max(pairs, key=lambda q: q[2])
        print(f"{view} vcm {v:g} V: kick {fn / 1e6:.4g} MHz ζ {z:.3f}; "
              f"AC fit {f_ac / 1e6:.4g} MHz ζ {ac.value:.3f}")
        assert fn == pytest.approx(f_ac, rel=0.05)
        assert z == pytest.approx(ac.value, abs=0.03)


# --- the probe inside the averaged core -------------------------------------------------------
def _tt():
    return next(c for c in SPEC.ci_corners if c.process == "tt")


def _triangle_tt():
    # the oscillator cell's measured extremes at tt (chimed.views.vamodel.triangle without a
    # build folder: the same input whatever ran before in this worker)
    from chimed.views import vamodel
    return vamodel.triangle(SPEC)[0]


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_avgcore_cm_loop_at_tt_against_the_cell(view, extracted, extracted_cell_figs):
    """The CMFB loop inside the averaged core at tt (vcm the triangle's centre, 0.72 V) and the
    cell bench on the same netlist at vcm 0.6 and 1.0 V: the bridge's common-mode path through
    R_fb moves the loop little (measured at tt: schematic 1.16 MHz / 71.2° / 25.7 dB against the
    cell's 1.10–1.16 MHz / 72.5–73.4° / 24.6–26.7 dB).  The averaged core's UGF lies within
    ±25 % and its phase margin within 6° of the cell's span: a factor of 2 in the loop gain, a
    swapped injection or a probe outside the loop falls outside.  Its margins go through the
    gate."""
    from chimed.core import Core
    core = Core(SPEC)
    net = core.integ.netlist() if view == "schematic" else extracted
    idle = _triangle_tt()
    avg = cmloop.run_avgcore(SPEC, core, {_tt(): idle}, view, netlist=net)
    cell = ([f for f in extracted_cell_figs if f.corner == _tt().name] if view == "extracted"
            else cmloop.run(SPEC, [_tt()], view, step_corners=[], netlist=net))
    assert len(cell) == 14
    for f in avg + cell:
        print(f"{f.corner:16s} {f.name:72s} {f.value:.4g} {f.unit}")
    a = {f.name.split(" (")[0]: f.value for f in avg}
    c = {}
    for f in cell:
        c.setdefault(f.name.split(" (")[0], []).append(f.value)
    assert 0.6 <= idle["tcm"] <= 1.0
    lo, hi = min(c["CMFB loop unity frequency"]), max(c["CMFB loop unity frequency"])
    assert 0.75 * lo <= a["CMFB loop unity frequency"] <= 1.25 * hi
    lo, hi = min(c["CMFB loop phase margin"]), max(c["CMFB loop phase margin"])
    assert lo - 6 <= a["CMFB loop phase margin"] <= hi + 6
    # what backs them: the cell (fb AC-grounded) is a negative-feedback loop at DC; inside the
    # core the bridge's common mode returns through R_fb and T is negative at DC (measured −77
    # at tt, cm-loop-measured.md), its gain-reduction margin |T(0)| in dB; the closed loops'
    # least-damped poles are the same pair within ±25 % in frequency and 0.1 in ζ
    assert all(v > 1e3 for v in c["CMFB loop gain at DC"])
    t0 = a["CMFB loop gain at DC"]
    assert t0 < -1
    assert a["CMFB loop gain-reduction margin"] == pytest.approx(20 * math.log10(-t0), abs=0.01)
    zc = c["CMFB closed-loop least damping"]
    assert min(zc) - 0.1 <= a["CMFB closed-loop least damping"] <= max(zc) + 0.1
    unmet.assert_met(avg, "cell:integrator", min_checked=3)


IDLE_TRI = {"tri_min": 0.45, "tri_max": 1.0, "tcm": 0.72}


def _state(**kw):
    m = {f"{q}_{c}": IDLE_TRI["tcm"] for q in ("ocm", "inta", "intb") for c in ("v", "i")}
    m.update(kw)
    return m


@pytest.mark.parametrize("key,good,bad", [
    ("ocm_v", 0.72 + 0.0499, 0.72 + 0.0501), ("ocm_i", 0.72 - 0.0499, 0.72 - 0.0501),
    ("inta_v", 0.4501, 0.4499), ("intb_i", 0.9999, 1.0001)])
def test_avgcore_state_just_inside_and_past(key, good, bad):
    """One item of the state off, the rest in place: the common mode OCM_TOL (50 mV) from vcm on
    either side in either copy, an output at either end of the triangle."""
    cmloop.avgcore_state(_state(**{key: good}), IDLE_TRI)
    with pytest.raises(ValueError, match="not closed|clamped"):
        cmloop.avgcore_state(_state(**{key: bad}), IDLE_TRI)
    with pytest.raises(ValueError):
        cmloop.avgcore_state({k: v for k, v in _state().items() if k != key}, IDLE_TRI)


def test_avgcore_deck_without_its_sweep_fails(tmp_path):
    from chimed.ngspice import Result, SimulationError
    log = tmp_path / "ngspice.log"
    log.write_text("MEAS done = 1\n")
    r = Result("cm_avg_x", _state(), log, 0.0, 0.0, tmp_path)
    with pytest.raises(SimulationError, match="no sweep.txt"):
        cmloop.analyze_avgcore(r, IDLE_TRI)
    (tmp_path / "sweep.txt").write_text("frequency tvn_re\n1e3 1\n")
    with pytest.raises(SimulationError, match="lacks"):
        cmloop.analyze_avgcore(r, IDLE_TRI)
    log.write_text("Note: Transient op started\nMEAS done = 1\n")
    with pytest.raises(SimulationError, match="transient op"):
        cmloop.analyze_avgcore(r, IDLE_TRI)


def test_avgcore_figure_without_value_fails():
    """A deck that gave no margins (sys_avg.analyze records the reason) is judged: it fails."""
    from chimed.signoff import table
    res = {"avg": {"cm": {"tt_1.80V_27C": {"ugf": math.nan, "pm": math.nan, "gm": math.nan,
                                            "error": "no DC solution", "vcm": 0.72}}}}
    figs = [f for f in table.bench_figures(SPEC, res) if "averaged core" in f.name]
    judged = [f for f in figs if f.sense != "info"]
    assert len(judged) == 3 and all(f.passed is False for f in judged)
    assert all("no DC solution" in f.note for f in figs)


# --- planted fault: the CMFB's compensation removed from the drawn layout -----------------------
def test_planted_cmfb_caps_removed_fails_the_extracted_phase_margin():
    """tests/faults/integrator_cmfb_caps_removed.py (a deliberate test bug) deletes the CMFB's
    two feed-forward capacitors from a copy of the drawn integrator; the copy is R+C-extracted as
    cmloop.extracted_netlist extracts the clean cell, and the CM loop bench runs on it at tt.
    The phase margin must fail at both vcm levels (measured at the CI corners: 51.3–54.5° against
    60°; the clean extraction: 60.4–64.2°, test_extracted_cell_cm_loop_at_the_ci_corners).
    The schematic cell without the caps keeps 64–66° (unmet.yaml lists the parameter fault
    cmfb_no_feedforward as not caught there)."""
    from chimed.cells import integrator_layout as il
    from chimed.paths import build_dir
    from planted import FAULTS, run_edit_script
    cell = _cell()
    wd = build_dir("faults", "integrator_cmfb_caps_removed")   # the worker's own build folder
    drawn = il.run(SPEC, workdir=wd / "draw", steps=(), vcm_internal=False).built.gds
    bad = run_edit_script(FAULTS / "integrator_cmfb_caps_removed.py", drawn,
                          wd / "integrator.gds")
    px = pex.extract(bad, il.TOP, "rc", wd / "pex")
    text = pex.subckt_with_pins(px.netlist.read_text(), il.TOP, cell.pins, cell.name)
    text = pex.short_nets(text, ("vss", "vdd"))[0]
    n_mim = len(re.findall(r"sky130_fd_pr__cap_mim_m3_2", text))
    assert n_mim == len(re.findall(r"sky130_fd_pr__cap_mim_m3_2",
                                   il.flat_netlist(cell.netlist()))) - 2
    figs = cmloop.run(SPEC, [_tt()], "extracted", cell, step_corners=[], netlist=text)
    pms = [f for f in figs if f.name.startswith("CMFB loop phase margin")]
    for f in pms:
        print(f"{f.corner:16s} {f.name:62s} {f.value:.4g} {f.unit}")
    assert len(pms) == 2 and all(f.passed is False for f in pms)


def test_loud_cm_loop_decks_are_earpieces():
    """loud's integrator is earpiece's design: the CM loop bench's decks (the cell as the core
    draws it, both vcm levels, AC probe and step) render to the same text at every CI corner of
    both specs, with the same limits, so the runs of this file (earpiece, schematic and
    extracted cell) are loud's runs too; the averaged core differs (triangle, bridge) and runs
    in loud's system form only (not in CI, unmet.yaml).
    The day the two cells differ this fails, and loud needs runs of its own."""
    loud = spec_mod.load("loud")
    assert [c.name for c in loud.ci_corners] == [c.name for c in SPEC.ci_corners]
    assert loud.cm_loop == SPEC.cm_loop
    a, b = _cell(), Integrator(loud, vcm_internal=False)
    # the drawn cell (chimed/cells/integrator_layout.py plan) is a function of these two alone:
    # the extracted view is the same too
    assert a.netlist() == b.netlist() and a.params == b.params
    la = {l.name: (l.limit, l.sense) for l in a.limits() if l.name.startswith("cm_")}
    lb = {l.name: (l.limit, l.sense) for l in b.limits() if l.name.startswith("cm_")}
    assert la == lb and len(la) >= 3
    for ca, cb in zip(SPEC.ci_corners, loud.ci_corners):
        da = cmloop.cell_decks(SPEC, ca, a.netlist(), a, "schematic")
        db = cmloop.cell_decks(loud, cb, b.netlist(), b, "schematic")
        assert da == db


def test_triangles_from_a_system_run(tmp_path):
    """The averaged core's triangle per corner comes from a system run's results; a missing file,
    corner or value, or a centre outside the extremes, is an error naming it."""
    import json
    tt, ss = SPEC.ci_corners[0], SPEC.ci_corners[1]
    good = {"tri_min": 0.45, "tri_max": 1.0, "tcm": 0.72}
    path = tmp_path / "r.json"
    path.write_text(json.dumps({"corners": {tt.name: {"idle": good}}}))
    assert cmloop.triangles(path, [tt]) == {tt: good}
    with pytest.raises(ValueError, match=ss.name):
        cmloop.triangles(path, [tt, ss])
    with pytest.raises(ValueError, match="no system results"):
        cmloop.triangles(tmp_path / "none.json", [tt])
    for k, v in (("tcm", None), ("tri_max", float("nan")), ("tcm", 1.01), ("tcm", 0.44)):
        path.write_text(json.dumps({"corners": {tt.name: {"idle": {**good, k: v}}}}))
        with pytest.raises(ValueError, match=tt.name):
            cmloop.triangles(path, [tt])


def test_avgcore_one_corner_without_a_closed_loop_fails_alone():
    """Two corners in one run: tt with its measured triangle, ss with a triangle planted above
    the outputs (V_L 0.80 V over a 0.72 V centre: the averaged bridge sits clamped, the state
    check refuses it).  ss gives figures without a value that fail, with the reason; tt's pass."""
    from chimed.core import Core
    tt, ss = _tt(), next(c for c in SPEC.ci_corners if c.process == "ss")
    good = _triangle_tt()
    bad = {"tri_min": good["tcm"] + 0.08, "tri_max": good["tcm"] + 0.6, "tcm": good["tcm"]}
    figs = cmloop.run_avgcore(SPEC, Core(SPEC), {tt: good, ss: bad}, "schematic",
                              tag="planted_clamp_")
    judged = {(f.corner, f.name.split(" (")[0]): f for f in figs if f.sense != "info"}
    assert len(judged) == 6
    for name in ("CMFB loop phase margin", "CMFB loop gain margin",
                 "CMFB loop gain-reduction margin"):
        assert judged[(tt.name, name)].passed is True
        f = judged[(ss.name, name)]
        assert f.passed is False and math.isnan(f.value)
        assert "outside the triangle" in f.note
