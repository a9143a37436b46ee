"""Oscillator cell: the short bench passes for earpiece; physics against closed forms; faults fail.

One module-scoped fixture runs, at once: the short-form bench (spec.ci_corners, every trim code,
spec.mc_ci_samples Monte Carlo samples) of the nominal cell, and at the nominal corner two planted
faults — the timing capacitor at half width (F doubles: no code may land in the carrier window)
and both charge DACs 4x wider (the current limit must fail).

Independent checks (computed here from the kit model card, not from chimed's code):
* F = I/(2·C·ΔV) with comparator delay: 1/F(c) = 2·R·C·n_t/(9 + c) + t_d must be a straight line
  in 1/(9 + c), with the slope of the drawn R and C;
* the supply current grows by two DAC units (2·I_b/n_ref) per code, I_b from the PTAT law.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from chimed import spec as spec_mod
from chimed import unmet
from chimed.benches import osc_bench
from chimed.cells import IdealElementError, check_no_ideal
from chimed.cells.oscillator import Oscillator

CODES = range(8)


@pytest.fixture(scope="module")
def runs():
    sp = spec_mod.load("earpiece")
    nom = Oscillator(sp)
    tt = sp.ci_corners[:1]
    jobs = {
        "nominal": dict(corners=sp.ci_corners, osc=nom),
        "cap_half": dict(corners=tt, osc=Oscillator(sp, cw=nom.params["cw"] / 2), n_mc=0),
        "dac_4x": dict(corners=tt, osc=Oscillator(sp, dac_scale=4), n_mc=0),
    }
    with ThreadPoolExecutor(len(jobs)) as ex:
        futs = {k: ex.submit(osc_bench.run, sp, tag=f"test_{k}_", **kw) for k, kw in jobs.items()}
        return sp, nom, {k: f.result() for k, f in futs.items()}


def _f(figs, name, corner=None):
    out = [x for x in figs if x.name == name and (corner is None or x.corner == corner)]
    assert out, (name, corner)
    return out


def _freqs(figs, corner):
    return np.array([_f(figs, f"F code {k}", corner)[0].value for k in CODES])


def test_short_bench_passes(runs):
    _, _, r = runs
    unmet.assert_met(r["nominal"], "cell:oscillator", min_checked=20)


def test_every_ci_corner_has_a_code_in_the_carrier_window(runs):
    sp, _, r = runs
    for c in sp.ci_corners:
        f = _freqs(r["nominal"], c.name)
        assert np.min(np.abs(f / 250e3 - 1)) <= 0.05, (c.name, f)
        assert np.all(np.diff(f) > 0), (c.name, f)   # monotonic trim


def test_frequency_law_against_drawn_r_and_c(runs):
    sp, osc, r = runs
    p = osc.params
    # kit model card (continuous/models_resistors.spice, models_capacitors.spice)
    rsh, dl, rhead, tc1, tc2 = 325.0, 0.247, 345.8312, 0.514e-3, 1.22e-6
    w = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41}[p["rt_dev"]]
    weff = w - 0.001 - 0.0672 * max(0.69 - w, 0)      # the model's effective width
    for c in sp.ci_corners:
        d = c.temperature - 30.0
        r_seg = rsh * (p["rt_l"] + dl) / weff * (1 + tc1 * d + tc2 * d * d) + rhead / (weff + 0.1558)
        # the MIM, plus the gate capacitance of the two comparator inputs on tri (Cox of the
        # 1.8 V devices, 4.1 nm oxide: 8.4 fF/µm²) and the bench's 20 fF load
        cap = 2e-15 * (p["cw"] + 0.15) * (p["cl"] + 0.15) \
            + 8.4e-15 * (p["wcl"] * p["lcl"] + p["wch"] * p["lch"]) + osc_bench.C_TRI
        slope_hand = 2 * p["rt_n"] * r_seg * cap * p["n_t"]
        f = _freqs(r["nominal"], c.name)
        x = 1.0 / (9 + np.arange(8))
        k, t_d = np.polyfit(x, 1 / f, 1)
        resid = np.max(np.abs((k * x + t_d) * f - 1))
        assert resid < 0.01, (c.name, resid)
        # slope from drawn R and C (the rest of the tri node's junctions: a few %)
        assert k == pytest.approx(slope_hand, rel=0.12), (c.name, k, slope_hand)
        assert 0 < t_d < 0.25 / 250e3, (c.name, t_d)  # comparator delays: < 25 % of a period


def test_current_grows_by_two_dac_units_per_code(runs):
    sp, osc, r = runs
    p = osc.params
    for c in sp.ci_corners:
        t, t0 = c.temperature + 273.15, 300.15
        rr = lambda tc: 1 + 0.514e-3 * (tc - 30) + 1.22e-6 * (tc - 30) ** 2
        i_b = 0.5e-6 * t / t0 * rr(27.0) / rr(c.temperature)
        want = 2 * i_b / p["n_ref"]
        i0 = _f(r["nominal"], "oscillator supply current, code 4", c.name)[0].value
        imax = _f(r["nominal"], "oscillator supply current (max over codes)", c.name)[0].value
        per_code = (imax - i0) / 3      # code 7 draws the most
        # + the gates' switching current, which grows with F (≈ +8 % of F per code)
        assert per_code == pytest.approx(want, rel=0.4), (c.name, per_code, want)


def test_monte_carlo_spread_is_covered_by_the_trim(runs):
    sp, _, r = runs
    figs = r["nominal"]
    mean = [x for x in figs if x.name.startswith("MC F untrimmed") and "mean" in x.name][0].value
    sig = [x for x in figs if x.name.startswith("MC F untrimmed") and "sigma" in x.name][0].value
    lo, hi = sp.trim_range
    # 3 sigma around the mean must stay inside what the trim can pull back to the window
    assert abs(mean / 250e3 - 1) + 3 * sig / 100 < min(-lo, hi), (mean, sig)
    cov = [x for x in figs if x.name.startswith("MC trim coverage")][0]
    assert cov.value == 1.0


def test_half_capacitor_puts_every_code_out_of_the_window(runs):
    sp, _, r = runs
    c = sp.ci_corners[0].name
    f = _freqs(r["cap_half"], c)
    assert np.all(np.abs(f / 250e3 - 1) > 0.05), f
    assert any(x.passed is False for x in _f(r["cap_half"], "F at best code ≤", c))


def test_dac_4x_wider_fails_the_current_limit(runs):
    sp, _, r = runs
    c = sp.ci_corners[0].name
    cur = _f(r["dac_4x"], "oscillator supply current (max over codes)", c)[0]
    assert cur.passed is False and cur.value > 5e-6


def test_trim_mapping_from_the_netlist():
    """Code c scales the charging current by (9 + c)/12.5 = 0.72 + 0.08·c: read the DAC widths
    from the rendered netlist and compare with the spec's trim range."""
    sp = spec_mod.load("earpiece")
    text = Oscillator(sp).netlist()
    w = {}
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].lower() in ("xd2f", "xd2u0", "xd2u1", "xd2u2"):
            w[tok[0].lower()] = float([t for t in tok if t.lower().startswith("w=")][0][2:])
    unit = w["xd2u0"]
    assert w["xd2u1"] == pytest.approx(2 * unit) and w["xd2u2"] == pytest.approx(4 * unit)
    for code in CODES:
        units = w["xd2f"] / unit + sum(((code >> k) & 1) * 2 ** k for k in range(3))
        factor = units / (w["xd2f"] / unit + 3.5)
        want = 1 + sp.trim_range[0] + sp.trim_step * code
        assert factor == pytest.approx(want, abs=1e-9)


def test_netlist_pins_and_no_ideal_element():
    sp = spec_mod.load("earpiece")
    o = Oscillator(sp)
    text = o.netlist()
    head = [l for l in text.splitlines() if l.lower().startswith(".subckt")][0].split()
    assert head[2:] == ["vdd", "vss", "ibias", "trim2", "trim1", "trim0", "tri", "clk"]
    with pytest.raises(IdealElementError):
        check_no_ideal(text.replace(".ends", "C1 tri vss 1p\n.ends"), "oscillator")
