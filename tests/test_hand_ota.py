"""chimed.hand.ota: the coherent-FFT THD on synthetic signals with known harmonics, the exact
cell-average resampling, the closed-form loop design, and the loop model's closed-loop gain
against R_fb/R_in (one short ngspice run)."""
import math
from pathlib import Path

import numpy as np
import pytest
import yaml

from chimed import spec as spec_mod
from chimed.hand import ota

CASES = yaml.safe_load((Path(__file__).parent / "cases" / "hand_ota_thd.yaml").read_text())


def _signal(case, t):
    w = 2 * math.pi * case["f0"]
    x = np.sin(w * t)
    for k, (a, ph) in case["harmonics"].items():
        x = x + a * np.sin(int(k) * w * t + math.radians(ph))
    return x


@pytest.mark.parametrize("case", CASES, ids=[c["name"] for c in CASES])
def test_thd_uniform(case):
    rec = case["cycles"] / case["f0"]
    n = 2 ** 14
    t = np.arange(n) * rec / n
    m = ota.thd_coherent(_signal(case, t), case["cycles"], rec)
    assert m["thd"] == pytest.approx(case["thd"], rel=1e-9)
    assert m["fund"] == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("case", CASES, ids=[c["name"] for c in CASES])
def test_thd_after_resampling_nonuniform_record(case):
    rec = case["cycles"] / case["f0"]
    rng = np.random.default_rng(1)
    # a simulator-like record: random steps, starting before and ending after the window
    steps = rng.uniform(0.2, 1.8, 400_000) * rec / 200_000
    t = -rec / 7 + np.concatenate([[0], np.cumsum(steps)])
    t = t[t <= rec * 1.1]
    x = ota.resample_uniform(t, _signal(case, t), 0.0, rec, 2 ** 14)
    m = ota.thd_coherent(x, case["cycles"], rec)
    # cell averaging multiplies harmonic k by sinc(k f0 / fs): < 1e-5 here
    assert m["thd"] == pytest.approx(case["thd"], rel=1e-3)


def test_resample_is_exact_cell_average():
    # piecewise-linear waveform with corners inside cells: cell averages by hand
    t = np.array([0.0, 0.3, 0.35, 1.0, 1.7, 2.0])
    v = np.array([0.0, 3.0, -1.0, 2.0, 2.0, 0.0])
    x = ota.resample_uniform(t, v, 0.0, 2.0, 4)

    # exact: trapezoid over the union of the breakpoints and the cell edges
    want = []
    for a in (0.0, 0.5, 1.0, 1.5):
        pts = np.unique(np.concatenate([[a, a + 0.5], t[(t > a) & (t < a + 0.5)]]))
        want.append(np.trapezoid(np.interp(pts, t, v), pts) / 0.5)
    assert x == pytest.approx(want, abs=1e-12)


def test_resample_rejects_short_record():
    with pytest.raises(ValueError):
        ota.resample_uniform([0.1, 1.0], [0, 1], 0.0, 1.0, 8)


def test_loop_design_closed_form():
    s = spec_mod.load("earpiece")
    d = ota.loop_design(s)
    assert d["r_fb"] / d["r_in"] == pytest.approx(s.gain)
    # UGF of VDD/(Vpp s R_fb C), recomputed here
    ugf = s.supply_nom / (2 * math.pi * d["v_tri_pp"] * d["r_fb"] * d["c_int"])
    assert d["ugf_hz"] == pytest.approx(ugf)
    assert abs(ugf / (s.carrier_hz * ota.UGF_FRACTION) - 1) < 0.05
    # one crossing per edge: worst integrator slope below the triangle slope
    s_int = (s.supply_nom / 2 / d["r_fb"] + s.full_scale_v / 2 / d["r_in"]) / d["c_int"]
    assert s_int / (2 * d["v_tri_pp"] * s.carrier_hz) == pytest.approx(d["slope_ratio_worst"])
    assert d["slope_ratio_worst"] < 1


def test_loop_closed_loop_gain_equals_resistor_ratio():
    s = spec_mod.load("earpiece")
    d = ota.loop_design(s)
    p = ota.loop_params(s, d, tmax=10e-9, tstep=10e-9, tstart=0.4e-3, tstop=1.4e-3)
    m = ota.simulate(s, [("gain_check", p)], subdir="test/hand_ota")["gain_check"]
    # fundamental of the differential output by a direct Fourier sum over the record
    # (independent of thd_coherent): one period, cell averages
    x = m["x"]
    n = len(x)
    ph = 2 * np.pi * (np.arange(n) + 0.5) / n
    a1 = 2 / n * abs(np.sum(x * np.exp(-1j * ph)))
    assert a1 / p["vin_amp"] == pytest.approx(d["r_fb"] / d["r_in"], rel=0.02)
    assert m["thd"] < s.row("thd").limit_si
    # the speaker is in the load: the voltage across R_L is the bridge output times
    # R/(R + j w L) at the fundamental (magnitude and the 1.5 degree phase lag)
    assert p["lload"] == s.load_henry > 0
    c_vr = np.sum(x * np.exp(-1j * ph))
    c_vd = np.sum(m["x_vd"] * np.exp(-1j * ph))
    want = s.load_ohm / (s.load_ohm + 2j * math.pi * p["fin"] * s.load_henry)
    assert abs(c_vr / c_vd) == pytest.approx(abs(want), rel=1e-3)
    assert math.degrees(np.angle(c_vr / c_vd)) == pytest.approx(math.degrees(np.angle(want)),
                                                                abs=0.03)


def test_order2_params_closed_form():
    o = ota.order2_params(ratio=0.5, fz=20e3, r2=400e3)
    assert o["order2"] and o["r2z"] == pytest.approx(200e3)
    assert 1 / (2 * math.pi * o["r2z"] * o["c2"]) == pytest.approx(20e3)
