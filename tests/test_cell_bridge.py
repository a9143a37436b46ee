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
    """Written out for earpiece (η ≥ 80 % at 50 mW, idle ≤ 60 µA, P10 ≥ 100 mW, 1.62 V, 8 Ω):
    efficiency allows 8·(1/0.8 − 1 − 1.62·60 µA/50 mW) = 1.9844 Ω; P10 allows
    1.62·8/√(16·0.1/1.2877) − 8 ≈ 3.62 Ω; the smaller decides.  loud's 180 mW: P10 decides."""
    assert ron_limit_total(s) == pytest.approx(8 * (0.25 - 1.62 * 60e-6 / 0.05), rel=1e-9)
    loud = spec.load("loud")
    kt = 1.2877
    assert ron_limit_total(loud) == pytest.approx(1.62 * 8 / math.sqrt(16 * 0.18 / kt) - 8,
                                                  rel=2e-3)
    assert ron_limit_total(loud) < ron_limit_total(s)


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
