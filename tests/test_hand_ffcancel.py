"""chimed.hand.ffcancel: eq. 4.27/4.28 evaluated by hand at a point, monotonicity, crossovers."""
import math

import numpy as np
import pytest

from chimed import spec as spec_mod
from chimed.hand import ffcancel as ff


def test_eq427_hand_point():
    # α1 = -1 %, A = 70 dB, G_i = -0.25, R6 = R7:
    # G_a = G_i(1+α1) - G_i(1+α1)/A + G_i²(1+α1)²(1+R6/R7)/A
    A = 10 ** (70 / 20)  # 3162.2777
    ga = -0.25 * 0.99 + 0.25 * 0.99 / A + 0.0625 * 0.99 ** 2 * 2 / A
    # = -0.2475 + 7.8267e-5 + 3.8742e-5 = -0.24738299
    assert ga == pytest.approx(-0.24738299, abs=1e-8)
    alpha = (ga + 0.25) / -0.25  # -0.01046804
    assert float(ff.alpha_427(-0.01, A)) == pytest.approx(alpha, rel=1e-9)
    assert float(ff.psrr_imp_db(0.01, 70.0)) == pytest.approx(39.6027, abs=1e-3)


def test_eq426_close_to_427():
    for m, adb in ((2e-4, 60.0), (1e-2, 50.0), (1e-3, 90.0)):
        d = float(ff.psrr_imp_db(m, adb, exact=True) - ff.psrr_imp_db(m, adb))
        assert abs(d) < 0.1


def test_monotonic():
    g = np.linspace(40, 120, 41)
    p = ff.psrr_imp_db(2e-4, g)
    assert np.all(np.diff(p) > 0)
    m = np.logspace(-5, -2, 31)
    p = ff.psrr_imp_db(m, 80.0)
    assert np.all(np.diff(p) < 0)
    # bounded by the mismatch alone
    assert np.all(p <= -20 * np.log10(m) + 1e-9)


def test_gain_equal_and_required():
    for m in (1e-3, 2e-4):
        gdb = ff.gain_equal_db(m)
        a = 10 ** (gdb / 20)
        gain_term = abs(float(ff.alpha_427(-m, a)) + m)  # α minus the mismatch part
        assert gain_term == pytest.approx(m, rel=1e-9)
    # hand: 1/β = 1.5, equal at A ≈ 1.5(1-α1)/α1 -> 0.02 %: 77.5 dB
    assert ff.gain_equal_db(2e-4) == pytest.approx(20 * math.log10(1.5 / 2e-4), abs=0.01)
    r = ff.required_gain_db(2e-4, 70.0)
    assert float(ff.psrr_imp_db(2e-4, r)) == pytest.approx(70.0, abs=1e-4)
    assert math.isinf(ff.required_gain_db(2e-4, 75.0))  # above the 74 dB mismatch ceiling


def test_analyze_section():
    sec = ff.analyze(spec_mod.load("earpiece"), None)
    assert all(p.exists() for p in sec.plots)
    assert "eq. 4.27 (Colli-Menchi 2015, §4.4)" in sec.text
