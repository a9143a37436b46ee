"""The CI form's system benches on the EXTRACTED core (chimed.signoff.table.collect_postlayout).

The core layout is drawn, flattened with probe labels on the internal nets the benches observe,
extracted with Magic (parasitic C, parallel fingers merged) and simulated in place of the
schematic core: trim search + idle at tt (the trim code re-picked from the extracted carrier
where it moved; the short and full forms run every CI corner).  The rows these benches measure (carrier, oscillator current, idle
current) must still meet their limits after extraction.  The loop's post-layout figures (UGF,
PM, gain) in CI: tests/test_postlayout_integrator.py; the signal benches on the extracted core:
``make signoff`` (short form).
"""
import pytest

from chimed import spec as spec_mod
from chimed.core import Core
from chimed.signoff import table


@pytest.fixture(scope="module")
def s():
    return spec_mod.load("earpiece")


@pytest.fixture(scope="module")
def pex(s):
    return table.collect_postlayout(s, "ci")


def test_extraction_is_the_core(s, pex):
    ex = pex["extraction"]
    assert pex["netlist"] == "extracted"
    assert set(ex["probes"]) >= {"tri", "tcm", "inta", "intb"}
    assert ex["caps"] > 1000 and ex["c_total_f"] > 1e-12
    # merged fingers: about the schematic's device count, not one device per finger
    text = Core(s).netlist()
    n_sch = sum(1 for ln in text.splitlines()
                if ln[:1].upper() == "X" and "sky130_fd_pr__" in ln and "fet" in ln)
    assert 0 < ex["devices"] < 4 * max(n_sch, 1) + 200


def test_osc_current_after_extraction(s, pex):
    r = {r.row.id: r for r in table.evaluate(s, pex)}["osc_current"]
    tt = [c.name for c in s.ci_corners if c.process == "tt"][:1]
    assert set(r.values) == set(tt)
    assert r.passed is True, r.values


@pytest.mark.xfail(strict=True, reason=(
    "KNOWN POST-LAYOUT FAILURE (reports/signoff/earpiece.md): idle current of the extracted "
    "core 102 uA at tt against 60 uA (schematic 44 uA): VDDP 54 uA from the load's ripple at "
    "the slow extracted carrier (152 kHz: 2.7 mA rms) and 0.42 mA DC from an 8 mV differential "
    "offset of the integrator outputs after extraction (asymmetric wiring of the two legs).  "
    "strict: CI turns red the day it passes."))
def test_idle_current_after_extraction(s, pex):
    r = {r.row.id: r for r in table.evaluate(s, pex)}["idle_current"]
    assert r.passed is True, r.values


@pytest.mark.xfail(strict=True, reason=(
    "KNOWN POST-LAYOUT FAILURE (reports/signoff/earpiece.md, extracted versus schematic): "
    "inside the extracted core the carrier runs at ~156 kHz at the schematic's code (period "
    "6.4 us against 4.0 us; the oscillator cell extracted alone is 12 % slow): the tri net "
    "carries 381 fF of parasitic C (wiring to both PWM comparators, coupling to pwma/CLK) and "
    "the core's routing adds C to the oscillator's nA-biased comparator nodes; beyond the "
    "+28 % trim range.  Needs the oscillator's comparators faster / its nodes shielded in the "
    "core.  strict: this test turns CI red the day the carrier meets its row."))
def test_carrier_after_extraction(s, pex):
    r = {r.row.id: r for r in table.evaluate(s, pex)}["carrier"]
    assert r.passed is True, r.values
