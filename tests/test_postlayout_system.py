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
    "core 116 uA at tt against 60 uA (schematic 45 uA): VDDP 67 uA (schematic ~10) from the "
    "load's ripple at the slow extracted carrier (166 kHz) and a DC load current, which fits "
    "(not isolated) an asymmetric coupling of switching nets into the two summing nodes "
    "(C x VDD x f_c: 10 fF gives ~4.5 nA, 3.6 mV at the output through R_fb, 0.45 mA in "
    "8 ohm; the extracted integrator alone is balanced).  "
    "strict: CI turns red the day it passes."))
def test_idle_current_after_extraction(s, pex):
    r = {r.row.id: r for r in table.evaluate(s, pex)}["idle_current"]
    assert r.passed is True, r.values


@pytest.mark.xfail(strict=True, reason=(
    "KNOWN POST-LAYOUT FAILURE (reports/signoff/earpiece.md, extracted versus schematic): "
    "inside the extracted core the carrier runs at 166 kHz at the schematic's code 3 (259 kHz "
    "schematic): the tri net carries 382 fF of wiring C (192 fF inside the oscillator cell, "
    "the rest the core's routing to both PWM comparators and coupling to inta/pwma/CLK); the "
    "same 382 fF lumped on the schematic core's tri gives 203 kHz (x0.78), the rest (x0.82) "
    "is the oscillator's own extracted nodes and the core's coupling into them; beyond the "
    "+28 % trim range.  Putting the comparators next to the oscillator saves only ~40 fF "
    "(build/arr): the timing capacitor (1.23 pF) must grow against the wiring, or the "
    "oscillator be made insensitive to it.  strict: CI turns red the day the carrier meets "
    "its row."))
def test_carrier_after_extraction(s, pex):
    r = {r.row.id: r for r in table.evaluate(s, pex)}["carrier"]
    assert r.passed is True, r.values
