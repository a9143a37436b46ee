"""Over-current sense: the trip window from the spec (closed form); the replica table the cell's K
comes from is the kit's (measured again, at the bridge's power-device length) and holds measured
lengths only; the short form (corners + Monte Carlo) passes; the trip
agrees with K·I_ref (measured-table K) within the comparator's offset at the nominal corner and
within the measured tracking elsewhere; a sense replica of the wrong ratio puts the trip out of
the window."""
import pytest

from chimed import unmet
from chimed import spec
from chimed.benches import ocsense_bench
from chimed.cells import check_no_ideal
from chimed.cells import ocsense as ocm
from chimed.cells.bridge import Bridge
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
    assert text.count(f"w={p['w_u']:g} l={p['l_u']:g} ") == p["m_stack"]
    # the replica is sized, not a long stack: at most a few devices in both configurations,
    # also as the core renders the cell (n_ref = 2 at i_b = 0.5 µA)
    for cfg in ("earpiece", "loud"):
        for kw in ({}, {"n_ref": 2, "i_b": 0.5e-6}):
            assert OcSense(spec.load(cfg), **kw).params["m_stack"] <= 2


def test_replica_table_is_kit_data(s):
    """The cell's K comes from a table of resistances measured with the kit models: measured
    again here (tt, 1.8 V, 27 °C) at three lengths and two voltages, the power device at the
    length and finger the bridge now uses, the replica as one nfet and as a stack of two;
    independent of the stored numbers, they agree within 0.5 %."""
    b = Bridge(s).params
    l_p, w_f = b["l"], b["w_n"] / b["nf_n"]
    ls, vs = (4.0, 10.0, 16.0), (0.06, 0.14)
    for m in (1, 2):
        rho, r = ocsense_bench.replica_table(ocm.W_REP, ls, vs, l_p=l_p, m=m, w_f=w_f)
        for j, v in enumerate(vs):
            assert rho[j] == pytest.approx(ocm.rho_power(v, l_p), rel=5e-3)
            for i, l in enumerate(ls):
                assert r[i][j] == pytest.approx(ocm.r_replica(m, l, v), rel=5e-3)


def test_unmeasured_power_length_raises(s):
    """The power device's table holds measured lengths only: another L (or a replica stack the
    table does not hold) is an error naming it, not a silent fallback to a measured row."""
    with pytest.raises(ValueError, match=r"L = 0\.25 µm .*0\.15, 0\.18"):
        ocm.rho_power(0.1, 0.25)
    with pytest.raises(ValueError, match=r"L = 0\.25 µm"):
        OcSense(s, l=0.25)
    with pytest.raises(ValueError, match="stack of 3"):
        ocm.r_replica(3, 10.0, 0.1)


@pytest.fixture(scope="module")
def short_form(s):
    return ocsense_bench.run(s, tag="t_")


def test_short_form_passes(short_form, s):
    unmet.assert_met(short_form, "cell:ocsense", min_checked=10)
    assert any(f.name == "MC trip current max" for f in short_form)


def test_trip_near_k_iref(short_form, s):
    """Simulated trip (whole cell, comparator included) against the design formula K·I_ref, K
    from the measured table: within the comparator's systematic offset (5 %) at the nominal
    corner, and within the replica's measured tracking (−15 %/+20 %, module docstring) plus that
    offset at the other CI corners.  Independently, the replica-only simulation
    (ocsense_bench.tracking: ideal comparator) gives K·I_ref at the nominal corner within 1 %."""
    o = OcSense(s)
    p = o.params
    k_iref = o.k_ratio * p["n_ref"] * p["i_b"]
    nominal = next(c for c in s.ci_corners if c.process == "tt" and c.temperature == 27.0)
    ideal = ocsense_bench.tracking(s, [nominal], cell=o, tag="t_")[nominal.name]
    assert ideal == pytest.approx(k_iref, rel=0.01)
    for c in s.ci_corners:
        it = next(f for f in short_form if f.name == "trip current" and f.corner == c.name).value
        if c is nominal:
            assert it == pytest.approx(k_iref, rel=0.05)
        else:
            assert 0.80 * k_iref < it < 1.25 * k_iref, (c.name, it, k_iref)


def test_wrong_ratio_fails(s):
    """Half the replica (K / 2: one nfet of the stack's L, or one of half the L) puts the trip
    below the window.  (Twice the replica would carry I_ref at ≈ 0.4 V, beyond the measured
    table, since the 0.18 µm power nfet puts V* near 0.2 V.)"""
    p = OcSense(s).params
    if p["m_stack"] == 2:
        cell = OcSense(s, m_stack=1, l_u=p["l_u"])
    else:
        cell = OcSense(s, m_stack=1, l_u=round(p["l_u"] / 2, 3))
    c = s.ci_corners[0]
    figs = ocsense_bench.run(s, [c], cell=cell, tag="t_k2_", mc=False)
    f = next(f for f in figs if f.name == "trip current")
    assert f.passed is False, f.value
