"""Integrator cell: the short-form bench passes at the CI corners for earpiece; the measured
figures agree with independent closed forms (time constant from the kit's R and C, exact
resistor ratio by construction, noise above the resistors' thermal floor, current from the
design's branch currents, ratio spread near the PSRR analysis's σ); every planted fault
(tests/cases/integrator_faults.yaml) makes its figure FAIL."""
import math
from pathlib import Path

import pytest
import yaml

from chimed import unmet
from chimed import kit, spec
from chimed.benches import integrator_bench as ib
from chimed.cells import check_no_ideal
from chimed.cells.integrator import Integrator
from chimed.spec import Corner

CASES = yaml.safe_load((Path(__file__).parent / "cases" / "integrator_faults.yaml").read_text())
K_B = 1.380649e-23


@pytest.fixture(scope="module")
def s():
    return spec.load("earpiece")


@pytest.fixture(scope="module")
def runs(s):
    """Nominal short form (CI corners, spec.mc_ci_samples) and all planted faults (tt) in one
    run_many."""
    tt = Corner("tt", s.supply_nom, 27.0)
    jobs = [("nom_", Integrator(s), s.ci_corners, s.mc_ci_samples)]
    for name, case in CASES.items():
        # the CM loop's decks only where the fault is meant to fail a CM figure
        cm = any(f.startswith("CMFB") or f.startswith("CM ") for f in _fails(case))
        jobs.append((f"f_{name}_", Integrator(s, **case["overrides"]), [tt], case["n_mc"], cm))
    return ib.run_set(s, jobs)


def _fails(case) -> list[str]:
    f = case["fails"]
    return [f] if isinstance(f, str) else list(f)


def _fig(figs, name, corner=None):
    hits = [f for f in figs if f.name == name and (corner is None or f.corner == corner)]
    assert hits, f"no figure {name!r} at {corner}"
    return hits[0]


def test_netlist_has_no_ideal_element_and_the_network(s):
    c = Integrator(s)
    text = c.netlist()
    check_no_ideal(text, "integrator")
    p = c.params
    # every resistor segment is its own instance: n_par·(s_in + s_fb) per leg net (one subckt)
    assert text.count("sky130_fd_pr__res_high_po_1p41 l=%g" % p["unit_l"]) == \
        p["n_par"] * (p["s_in"] + p["s_fb"])
    assert text.count(f"sky130_fd_pr__cap_mim_m3_2 w={p['c_w']:g} l={p['c_w']:g}") == p["n_c"]


def test_short_form_passes(runs):
    unmet.assert_met(runs["nom_"], "cell:integrator", min_checked=10)


def test_time_constant_matches_kit_closed_form(runs, s):
    """R_in·C_int from the kit's fitted R(l) and C(w, l), independent of the bench."""
    c = Integrator(s)
    p = c.params
    k = kit.characterize()
    r_in = k.res_value(p["unit_l"]) * p["s_in"] / p["n_par"]
    c_int = p["n_c"] * k.cap_value(p["c_w"], p["c_w"])
    tau = _fig(runs["nom_"], "R_in·C_int (upper)", "tt_1.80V_27C").value
    assert tau == pytest.approx(r_in * c_int, rel=0.03)


def test_ratio_is_exact_by_construction(runs, s):
    c = Integrator(s)
    for corner in s.ci_corners:
        v = _fig(runs["nom_"], "R_fb/R_in leg a", corner.name).value
        assert v == pytest.approx(c.params["s_fb"] / c.params["s_in"], rel=1e-3)


def test_noise_above_resistor_floor(runs, s):
    """Differential input noise ≥ the thermal noise of both legs' R_in with R_fb's referred to
    the input: 2·4kT·R_in·(1 + R_in/R_fb)·B (the OTA only adds)."""
    c = Integrator(s)
    r_in = c.params["r_in"]
    r_fb = r_in * c.ratio
    for corner in s.ci_corners:
        t = corner.temperature + 273.15
        floor = math.sqrt(2 * 4 * K_B * t * r_in * (1 + r_in / r_fb) * (ib.F_HI - ib.F_LO))
        v = _fig(runs["nom_"], "input-referred noise 20 Hz–20 kHz (differential)",
                 corner.name).value
        assert floor < v < 4 * floor


def test_current_matches_design_branches(runs, s):
    c = Integrator(s)
    cur = c.currents
    design = cur["tail"] + 2 * cur["stage2"] + cur["cmfb"]
    v = _fig(runs["nom_"], "supply current (whole cell)", "tt_1.80V_27C").value
    assert v == pytest.approx(design, rel=0.1)


def test_ratio_spread_near_psrr_model(runs, s):
    """σ of (k_a − k_b)/k from ngspice MC vs the PSRR analysis's kit-based σ_ε (a separate
    numpy computation): within the spread of a 40-sample σ estimate."""
    from chimed.cells.integrator import hand_values
    h, _ = hand_values(s)
    v = _fig(runs["nom_"], "(k_a − k_b)/k σ between legs").value
    assert 0.6 * h["sigma_ratio"] < v < 1.5 * h["sigma_ratio"]


@pytest.mark.parametrize("name", sorted(CASES))
def test_planted_fault_fails(runs, name):
    """Each planted fault fails the figures its case names.  A fault that the design no longer
    lets fail them is a listed miss (unmet.yaml not_built, kind fault, id
    integrator-fault-<name>-not-caught): it stays in, and the listing fails the day it is caught
    again (the entry must then go)."""
    from chimed import unmet
    fails = _fails(CASES[name])
    figs = runs[f"f_{name}_"]
    listed = next((n for n in unmet.load().not_built
                   if n.id == f"integrator-fault-{name}-not-caught"), None)
    caught = []
    for fname in fails:
        hits = [f for f in figs if f.name == fname]
        assert hits, f"{name}: no figure {fname!r}"
        caught.append(any(f.passed is False for f in hits))
        if listed is None:
            assert caught[-1], \
                f"{name}: {fname} still passes: {[(f.value, f.limit) for f in hits]}"
    if listed is not None:
        assert not any(caught), f"{name} is caught again: remove {listed.id} from unmet.yaml"
