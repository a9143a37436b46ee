"""Bridge cell and bench: the short form passes at the CI corners; R_on agrees with the kit's
measured ron·W divided by the drawn width (an independent computation); a halved nfet fails
the R_on limit; dead-time code 0 fails the shoot-through limit."""
import math

import pytest

from chimed import kit, spec
from chimed.benches import bridge_bench
from chimed.cells import IdealElementError, check_no_ideal
from chimed.cells.bridge import Bridge, Leg, ron_limit_total
from chimed.spec import Corner


@pytest.fixture(scope="module")
def s():
    return spec.load("earpiece")


def _fig(figs, name, corner):
    return next(f for f in figs if f.name == name and f.corner == corner)


def test_netlist_fingers_and_no_ideal(s):
    b = Bridge(s)
    text = b.netlist()
    p = b.params
    assert p["nf_n"] == math.ceil(p["w_n"] / 5.0 - 1e-9)
    assert f"w={p['w_n']:.6g}" in text and f"nf={p['nf_n']}" in text
    with pytest.raises(IdealElementError):
        check_no_ideal(text.replace(".ends bridge_leg", "R1 out 0 1\n.ends bridge_leg"), "x")


def test_ron_limit_closed_form(s):
    # P_CL/P_o = (Rn+Rp)/R_L ≤ 12 %
    assert ron_limit_total(s) == pytest.approx(0.12 * 8.0)


@pytest.fixture(scope="module")
def short_form(s):
    return bridge_bench.run(s, tag="t_")


def test_short_form_passes(short_form, s):
    bad = [(f.name, f.corner, f.value, f.limit) for f in short_form if f.passed is False]
    assert not bad, bad
    corners = {f.corner for f in short_form}
    assert corners == {c.name for c in s.ci_corners}


def test_ron_matches_kit(short_form, s):
    k = kit.characterize()
    b = Bridge(s).params
    for c in s.ci_corners:
        rn = k.ron_w("nfet", b["l"], c.process, c.temperature, c.supply) / b["w_n"]
        rp = k.ron_w("pfet", b["l"], c.process, c.temperature, c.supply) / b["w_p"]
        assert _fig(short_form, "R_on nfet", c.name).value == pytest.approx(rn, rel=0.1)
        assert _fig(short_form, "R_on pfet", c.name).value == pytest.approx(rp, rel=0.1)


def test_halved_nfet_fails_ron(s):
    b = Bridge(s).params
    leg = Leg(s, bridge={"w_n": b["w_n"] / 2, "nf_n": b["nf_n"] // 2})
    worst = Corner("ss", s.supply_min, 125.0)
    figs = bridge_bench.run(s, [worst], leg=leg, tag="t_half_")
    f = _fig(figs, "R_on nfet + pfet", worst.name)
    assert f.passed is False


def test_code0_fails_shoot_through(s):
    c = s.ci_corners[0]
    figs = bridge_bench.run(s, [c], code=0, tag="t_c0_")
    st = [f for f in figs if f.name.startswith("shoot-through charge")]
    assert any(f.passed is False for f in st), [(f.name, f.value) for f in st]
