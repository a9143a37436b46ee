"""Closed-loop poles from a loop gain (chimed/benches/loopfit.py), against the exact poles of
loops whose characteristic polynomial is known (np.roots): stable, unstable and conditionally
stable (negative at DC, one right-half-plane pole in the open loop), a pair just either side of
the imaginary axis, the least-damped pole in both orders, and inputs the fit must refuse.
"""
from __future__ import annotations

import math

import numpy as np
import pytest
from numpy.polynomial import polynomial as P

from chimed.benches import loopfit

F = np.logspace(-1, 9, 401)            # the CM bench's sweep: 0.1 Hz to 1 GHz, 40 points a decade
BAND = (1.0, 1e8)
W = 2 * math.pi


def _loop(k, corners):
    """T = k / Π(1 + s/ω) (ω < 0: a right-half-plane pole) and the exact closed-loop poles, the
    roots of Π(1 + s/ω) + k, as (f_n, ζ) with one entry per real pole or pair."""
    den = np.array([1.0])
    for w in corners:
        den = P.polymul(den, [1.0, 1.0 / w])
    roots = np.roots(P.polyadd(den, [k])[::-1])
    s = 1j * W * F
    t = k / np.prod([1 + s / w for w in corners], axis=0)
    exact = sorted((abs(r) / W, -r.real / abs(r)) for r in roots if r.imag >= 0)
    return t, exact


def _same(got, exact):
    assert len(got) == len(exact)
    for (fg, zg), (fe, ze) in zip(got, exact):
        assert fg == pytest.approx(fe, rel=1e-4)
        assert zg == pytest.approx(ze, abs=1e-4)


@pytest.mark.parametrize("k,corners,stable", [
    (1e4, (W * 1e3, W * 3e6, W * 2e7), True),
    (1e4, (W * 1e3, W * 3e5, W * 1e6), False),
    (-77.0, (-W * 21e3, W * 2e6, W * 20e6), True)],
    ids=["stable", "unstable", "negative_at_dc"])
def test_poles_against_the_characteristic_polynomial(k, corners, stable):
    t, exact = _loop(k, corners)
    r = loopfit.closed_loop_poles(F, t, BAND)
    _same(r["poles"], exact)
    assert r["stable"] is stable
    assert all(z > 0 for _, z in exact) is stable


def test_a_fit_of_higher_order_than_needed_adds_no_unstable_pole():
    """The three-pole loop fitted at order 4 put a fourth pole in the right half-plane with a
    residue of 1e-12; the lowest order that fits (3) is taken, and the loop reads stable."""
    t, exact = _loop(1e4, (W * 1e3, W * 3e6, W * 2e7))
    r = loopfit.closed_loop_poles(F, t, BAND)
    assert r["order"] == 3 and r["stable"]
    _same(r["poles"], exact)


def _critical_gain(corners):
    den = np.array([1.0])
    for w in corners:
        den = P.polymul(den, [1.0, 1.0 / w])
    lo, hi = 1.0, 1e6
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if max(np.roots(P.polyadd(den, [mid])[::-1]).real) < 0:
            lo = mid
        else:
            hi = mid
    return lo


@pytest.mark.parametrize("factor,stable", [(0.995, True), (1.005, False)],
                         ids=["just_inside", "just_past"])
def test_one_pole_just_either_side_of_the_axis(factor, stable):
    """The loop gain 0.5 % below and above the gain at which its complex pair crosses the
    imaginary axis (ζ ≈ ±0.0009): the pair alone decides, the real pole beside it stays
    stable."""
    corners = (W * 1e3, W * 3e5, W * 1e6)
    t, exact = _loop(_critical_gain(corners) * factor, corners)
    r = loopfit.closed_loop_poles(F, t, BAND)
    _same(r["poles"], exact)
    assert r["stable"] is stable
    zs = sorted(z for _, z in r["poles"])
    assert (zs[0] > 0) is stable and zs[1] == pytest.approx(1.0)
    assert abs(r["zeta_min"]) < 2e-3


@pytest.mark.parametrize("low_first", [True, False])
def test_least_damping_in_both_orders(low_first):
    """Two pairs, ζ 0.3 and 0.6, the less damped one at the lower frequency or at the higher:
    zeta_min is 0.3 and f_zeta_min its pair's frequency either way (a min/max swap reads 0.6)."""
    fz = {(True): ((1e5, 0.3), (1e6, 0.6)), (False): ((1e5, 0.6), (1e6, 0.3))}[low_first]
    d = np.array([1.0])
    for fn, z in fz:
        w = W * fn
        d = P.polymul(d, [w * w, 2 * z * w, 1.0])
    n = np.array([1.0])
    for fw in (1e3, 1e4, 3e4, 1e5):        # |h| at DC 3e-6 (the cell's 1/(1 + T): 1.6e-5)
        n = P.polymul(n, [W * fw, 1.0])
    s = 1j * W * F
    h = P.polyval(s, n) / P.polyval(s, d)
    r = loopfit.closed_loop_poles(F, 1 / h - 1, BAND)
    _same(r["poles"], sorted(fz))
    assert r["zeta_min"] == pytest.approx(0.3, abs=1e-4)
    assert r["f_zeta_min"] == pytest.approx(1e5 if low_first else 1e6, rel=1e-4)


@pytest.mark.parametrize("garble", ["nan", "short", "falling", "noise"])
def test_the_fit_refuses_what_it_cannot_read(garble):
    t, _ = _loop(1e4, (W * 1e3, W * 3e6, W * 2e7))
    f = F
    if garble == "nan":
        t = t.copy()
        t[100] = np.nan
    elif garble == "short":
        f, t = F[:10], t[:10]
    elif garble == "falling":
        f = F[::-1]
    else:
        # a sweep of noise: no rational function of order ≤ 30 fits it within 1e-4
        rng = np.random.default_rng(34)
        t = t * (1 + 0.05 * rng.standard_normal(t.size))
    with pytest.raises(ValueError, match="closed-loop fit"):
        loopfit.closed_loop_poles(f, t, BAND)
