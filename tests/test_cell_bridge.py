"""Bridge cell and bench: the short form passes at the CI corners; R_on agrees with the kit's
measured ron·W divided by the drawn width (an independent computation); a halved nfet fails
the R_on limit; dead-time code 0 fails the shoot-through limit."""
import math

import pytest

from chimed import unmet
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
    unmet.assert_met(short_form, "cell:bridge", min_checked=10)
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


# the halved power nfet (→ R_on limit) is the planted fault nfet_halved of chimed.signoff.faults


# code 0 (zero dead time) → shoot-through: the planted fault dt_zero_rtl of chimed.signoff.faults
# drives it from the RTL (tests/test_faults.py)
