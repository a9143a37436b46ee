"""Dead-time cell: short form passes (codes 1–3 at every CI corner, safe state); the dead time
grows with the delay line's tap count (independent: a linear line gives code 3/code 1 ≈ taps
ratio); too short delay units fail the dead-time limit."""
import pytest

from chimed import unmet
from chimed import spec
from chimed.benches import deadtime_bench
from chimed.cells import check_no_ideal
from chimed.cells.bridge import Leg
from chimed.cells.deadtime import DeadTime


@pytest.fixture(scope="module")
def s():
    return spec.load("earpiece")


def _v(figs, name, corner):
    return next(f for f in figs if f.name == name and f.corner == corner).value


def test_netlist(s):
    d = DeadTime(s)
    text = d.netlist()
    check_no_ideal(text, "deadtime")
    assert text.count(f"l={d.params['l_d']:g} ") == 4 * d.params["taps"][2]


@pytest.fixture(scope="module")
def short_form(s):
    return deadtime_bench.run(s, tag="t_")


def test_short_form_passes(short_form):
    unmet.assert_met(short_form, "cell:deadtime", min_checked=10)


def test_dead_time_scales_with_taps(short_form, s):
    taps = DeadTime(s).params["taps"]
    for c in s.ci_corners:
        for edge in ("rise", "fall"):
            d0 = _v(short_form, f"dead time code 0, {edge} edge", c.name)
            d1 = _v(short_form, f"dead time code 1, {edge} edge", c.name)
            d3 = _v(short_form, f"dead time code 3, {edge} edge", c.name)
            assert (d3 - d0) / (d1 - d0) == pytest.approx(taps[2] / taps[0], rel=0.35)
            assert abs(d0) < 1e-9  # code 0: no dead time


def test_safe_state_in_short_form(short_form, s):
    for c in s.ci_corners:
        assert _v(short_form, "en=0: max V(OUT)", c.name) < 0.1 * c.supply
        assert _v(short_form, "en=0: min V(PG)", c.name) > 0.9 * c.supply


def test_short_delay_units_fail(s):
    leg = Leg(s, dt={"l_d": 0.15, "wp_d": 0.42})
    c = s.ci_corners[2]  # ff: fastest
    figs = deadtime_bench.run(s, [c], leg=leg, codes=(1,), tag="t_short_")
    f = next(f for f in figs if f.name == "dead time code 1, rise edge, margin over required")
    assert f.passed is False
