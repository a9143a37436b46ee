"""PWM comparator: the short-form bench passes at the CI corners for earpiece; two independent
measurements of the offset agree per Monte Carlo sample (DC trip point vs the rising/falling
delay asymmetry times the triangle slope); the delay is positive and the output full swing;
every planted fault (tests/cases/comparator_faults.yaml) makes its figure FAIL."""
from pathlib import Path

import numpy as np
import pytest
import yaml

from chimed import unmet
from chimed import spec
from chimed.benches import comparator_bench as cb
from chimed.cells import check_no_ideal
from chimed.cells.comparator import V_TRI_PP, Comparator
from chimed.ngspice import run_many
from chimed.spec import Corner

CASES = yaml.safe_load((Path(__file__).parent / "cases" / "comparator_faults.yaml").read_text())


@pytest.fixture(scope="module")
def s():
    return spec.load("earpiece")


@pytest.fixture(scope="module")
def runs(s):
    tt = Corner("tt", s.supply_nom, 27.0)
    jobs = [("nom_", Comparator(s), s.ci_corners, s.mc_ci_samples)]
    for name, case in CASES.items():
        jobs.append((f"f_{name}_", Comparator(s, **case["overrides"]), [tt], case["n_mc"]))
    return cb.run_set(s, jobs)


def test_netlist_has_no_ideal_element(s):
    text = Comparator(s).netlist()
    check_no_ideal(text, "comparator")
    assert text.count("sky130_fd_pr__pfet_01v8") >= 8


def test_short_form_passes(runs):
    unmet.assert_met(runs["nom_"], "cell:comparator", min_checked=10)


def test_delays_positive(runs):
    for f in runs["nom_"]:
        if f.name.startswith("delay (mean of edges) @"):
            assert f.value > 0


def test_offset_two_ways_agree(s):
    """Per Monte Carlo sample the DC trip point and (t_rise − t_fall)/2 × slope measure the same
    offset: they must correlate and agree within a few mV (the delay's own asymmetry)."""
    cell = Comparator(s)
    res = run_many(cb.decks(s, cell, [], 10, tag="agree_"), subdir=cb.SUBDIR)
    vals = {}
    for r in res:
        for k, v in r.meas.items():
            vals.setdefault(k.rsplit("_", 1)[0], {})[int(k.rsplit("_", 1)[1])] = v
    idx = sorted(vals["offset"])
    dc = np.array([vals["offset"][i] for i in idx])
    slope = 2 * V_TRI_PP * s.carrier_hz
    edge = np.array([(vals["delayrise"][i] - vals["delayfall"][i]) / 2 * slope for i in idx])
    assert np.corrcoef(dc, edge)[0, 1] > 0.9
    assert np.max(np.abs(dc - edge - np.median(dc - edge))) < 3e-3


@pytest.mark.parametrize("name", sorted(CASES))
def test_planted_fault_fails(runs, name):
    fails = CASES[name]["fails"]
    fails = [fails] if isinstance(fails, str) else fails
    figs = runs[f"f_{name}_"]
    for fname in fails:
        hits = [f for f in figs if f.name == fname]
        assert hits, f"{name}: no figure {fname!r}"
        assert any(f.passed is False for f in hits), \
            f"{name}: {fname} still passes: {[(f.value, f.limit) for f in hits]}"
