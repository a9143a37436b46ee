"""Over-current sense: the trip window from the spec (closed form); the replica table the cell's K
comes from is the kit's (measured again); the short form (corners + Monte Carlo) passes; the trip
agrees with K·I_ref (measured-table K) within the comparator's offset at the nominal corner and
within the measured tracking elsewhere; a sense replica of the wrong ratio puts the trip out of
the window."""
import pytest

from chimed import unmet
from chimed import spec
from chimed.benches import ocsense_bench
from chimed.cells import check_no_ideal
from chimed.cells import ocsense as ocm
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


def test_replica_table_is_kit_data():
    """The cell's K comes from a table of resistances measured with the kit models: measured
    again here (tt, 1.8 V, 27 °C) at three lengths and two voltages, independent of the stored
    numbers, they agree within 0.5 %."""
    ls, vs = (4.0, 10.0, 16.0), (0.06, 0.14)
    rho, r = ocsense_bench.replica_table(ocm.W_REP, ls, vs)
    for j, v in enumerate(vs):
        assert rho[j] == pytest.approx(ocm.rho_power(v), rel=5e-3)
        for i, l in enumerate(ls):
            assert r[i][j] == pytest.approx(ocm.r_replica_unit(l, v), rel=5e-3)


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
    p = OcSense(s).params
    cell = OcSense(s, m_stack=2 * p["m_stack"], l_u=p["l_u"])   # twice the replica: K × 2
    c = s.ci_corners[0]
    figs = ocsense_bench.run(s, [c], cell=cell, tag="t_k2_", mc=False)
    f = next(f for f in figs if f.name == "trip current (max)")
    assert f.passed is False, f.value
