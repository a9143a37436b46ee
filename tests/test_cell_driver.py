"""Tapered drivers: stage widths follow u^k (closed form); the short form passes; a last NG
stage 100× too small fails the gate-edge limit."""
import math

import pytest

from chimed import unmet
from chimed import spec
from chimed.benches import driver_bench
from chimed.cells import check_no_ideal
from chimed.cells.bridge import Leg
from chimed.cells.driver import Driver, fet


@pytest.fixture(scope="module")
def s():
    return spec.load("earpiece")


def test_geometric_taper(s):
    for kind in "pn":
        d = Driver(s, kind)
        wn, u, beta = d.params["wn"], d.params["taper"], d.params["beta"]
        # last stage input width (1+beta)·wn_N = W_gate/u; each stage u times the previous
        assert (1 + beta) * wn[-1] * u == pytest.approx(d.params["w_load"], rel=1e-9)
        for a, b in zip(wn[:-1], wn[1:]):
            assert b / a == pytest.approx(u, rel=1e-9) or a == pytest.approx(0.42)
        check_no_ideal(d.netlist(), d.name)


def test_fet_fingers():
    line = fet("m", "d", "g", "s", "b", "n", 12.0, 0.15)
    assert "nf=3" in line and "w=12 " in line
    with pytest.raises(ValueError):
        fet("m", "d", "g", "s", "b", "n", 0.3, 0.15)


def test_short_form_passes(s):
    figs = driver_bench.run(s, tag="t_")
    unmet.assert_met(figs, "cell:driver", min_checked=10)


def test_small_last_stage_fails(s):
    wn = list(Driver(s, "n").params["wn"])
    wn[-1] = max(0.42, wn[-1] / 100)
    leg = Leg(s, drv_n={"wn": wn})
    c = s.ci_corners[1]  # slow corner
    figs = driver_bench.run(s, [c], leg=leg, tag="t_small_", reference=False)
    f = next(f for f in figs if f.name == "NG fall 10-90")
    assert f.passed is False, f.value
