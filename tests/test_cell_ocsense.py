"""Over-current sense: the trip window from the spec (closed form); the short form (corners +
Monte Carlo) passes; the trip agrees with K·I_ref within the replica's model error; a sense
replica of the wrong ratio puts the trip out of the window."""
import pytest

from chimed import unmet
from chimed import spec
from chimed.benches import ocsense_bench
from chimed.cells import check_no_ideal
from chimed.cells.ocsense import OcSense, trip_window


@pytest.fixture(scope="module")
def s():
    return spec.load("earpiece")


def test_window(s):
    lo, hi = trip_window(s)
    assert lo == pytest.approx(1.2 * 1.98 / 8)
    assert hi == pytest.approx(3.0 * 1.98 / 8)


def test_netlist(s):
    o = OcSense(s)
    text = o.netlist()
    check_no_ideal(text, "ocsense")
    p = o.params
    assert text.count(f"w={p['w_u']:g} l={p['l']:g}") == p["m_stack"]


@pytest.fixture(scope="module")
def short_form(s):
    return ocsense_bench.run(s, tag="t_")


def test_short_form_passes(short_form, s):
    unmet.assert_met(short_form, "cell:ocsense", min_checked=10)
    assert any(f.name == "MC trip current max" for f in short_form)


def test_trip_near_k_iref(short_form, s):
    p = OcSense(s).params
    k_iref = p["m_stack"] * p["w_power"] / p["w_u"] * p["n_ref"] * p["i_b"]
    for c in s.ci_corners:
        it = next(f for f in short_form if f.name == "trip current" and f.corner == c.name).value
        assert it == pytest.approx(k_iref, rel=0.4)


def test_wrong_ratio_fails(s):
    m = OcSense(s).params["m_stack"]
    cell = OcSense(s, m_stack=2 * m)
    c = s.ci_corners[0]
    figs = ocsense_bench.run(s, [c], cell=cell, tag="t_k2_", mc=False)
    f = next(f for f in figs if f.name == "trip current (max)")
    assert f.passed is False, f.value
