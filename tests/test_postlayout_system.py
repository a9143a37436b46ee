"""The CI form's system benches on the EXTRACTED core (chimed.signoff.table.collect_postlayout).

The core layout is drawn, flattened with probe labels on the internal nets the benches observe,
extracted with Magic (parasitic C, parallel fingers merged) and simulated in place of the
schematic core: trim search + idle at the CI corners (the trim code re-picked from the extracted
carrier where it moved).  The rows these benches measure (carrier, oscillator current, idle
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


def test_rows_after_extraction(s, pex):
    rows = {r.row.id: r for r in table.evaluate(s, pex)}
    for rid in ("carrier", "osc_current", "idle_current"):
        r = rows[rid]
        assert set(r.values) == {c.name for c in s.ci_corners}, rid
        assert r.passed is True, (rid, r.values)
