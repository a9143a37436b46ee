"""Bias cell: the short bench passes for earpiece; planted faults make it fail.

One module-scoped fixture runs the short-form bench (spec.ci_corners) for the nominal cell and two
planted faults at once: the degeneration resistor at half length (current ~2x: the PTAT band must
fail) and the start-up leaker removed (the core stays in its zero-current state: start-up must
fail).  The PTAT check below is an independent closed form (written here, not imported).
"""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor

import pytest

from chimed import spec as spec_mod
from chimed import unmet
from chimed.benches import bias_bench
from chimed.cells import IdealElementError, check_no_ideal
from chimed.cells.bias import Bias


@pytest.fixture(scope="module")
def runs():
    sp = spec_mod.load("earpiece")
    nom = Bias(sp)
    cells = {"nominal": nom,
             "r_half": Bias(sp, rb_l=nom.params["rb_l"] / 2),
             "no_startup": Bias(sp, lk_n=0)}
    with ThreadPoolExecutor(len(cells)) as ex:
        futs = {k: ex.submit(bias_bench.run, sp, sp.ci_corners, False, c, f"test_{k}_")
                for k, c in cells.items()}
        return sp, {k: f.result() for k, f in futs.items()}


def _figs(figs, name_start, corner=None):
    return [f for f in figs if f.name.startswith(name_start) and (corner is None or f.corner == corner)]


def test_short_bench_passes(runs):
    _, r = runs
    unmet.assert_met(r["nominal"], "cell:bias", min_checked=10)


def test_ptat_law_independent(runs):
    """I(T) ∝ T/R(T): the ratio between two CI corners against the closed form (tc from the kit
    model card: res_high_po tc1 = 0.514e-3 /K, tc2 = 1.22e-6 /K², tnom 30 °C)."""
    sp, r = runs
    def r_rel(t):
        d = t - 30.0
        return 1 + 0.514e-3 * d + 1.22e-6 * d * d
    i = {c.name: _figs(r["nominal"], "I ibn_osc", c.name)[0].value for c in sp.ci_corners}
    ref = sp.ci_corners[0]
    for c in sp.ci_corners[1:]:
        want = ((c.temperature + 273.15) / (ref.temperature + 273.15)
                * r_rel(ref.temperature) / r_rel(c.temperature))
        got = i[c.name] / i[ref.name]
        assert got == pytest.approx(want, rel=0.06), (c.name, got, want)
    # the design unit current at the nominal corner
    assert i[ref.name] == pytest.approx(0.5e-6, rel=0.10)


def test_own_supply_current_within_budget(runs):
    sp, r = runs
    for f in _figs(r["nominal"], "bias cell supply current"):
        assert 0 < f.value <= sp.budget_current["bias"]


def test_resistor_half_length_fails_the_current_band(runs):
    sp, r = runs
    band = _figs(r["r_half"], "output error vs PTAT law")
    assert band and all(f.passed is False for f in band)
    # and the current went the way the closed form says (I ∝ 1/R: about twice)
    for c in sp.ci_corners:
        ratio = (_figs(r["r_half"], "I ibn_osc", c.name)[0].value
                 / _figs(r["nominal"], "I ibn_osc", c.name)[0].value)
        assert 1.6 < ratio < 2.3, (c.name, ratio)


def test_missing_startup_fails(runs):
    _, r = runs
    st = _figs(r["no_startup"], "start-up to 90 %")
    assert st and all(f.passed is False for f in st)
    assert all(math.isinf(f.value) for f in st)


def test_netlist_has_no_ideal_element_and_pins():
    sp = spec_mod.load("earpiece")
    b = Bias(sp)
    text = b.netlist()
    head = [l for l in text.splitlines() if l.lower().startswith(".subckt")][0].split()
    assert head[2:] == list(b.pins)
    assert {"ibn_osc", "ibn_int", "ibn_cmp", "ibn_ocs"} <= set(b.pins)
    bad = text.replace(".ends", "R1 sr vss 100k\n.ends")
    with pytest.raises(IdealElementError):
        check_no_ideal(bad, "bias")
