"""The CI form's system benches on the EXTRACTED core (chimed.signoff.table.collect_postlayout).

The core layout is drawn, flattened with probe labels on the internal nets the benches observe,
extracted with Magic (parasitic C, parallel fingers merged) and simulated in place of the
schematic core: trim search + idle at tt (the trim code re-picked from the extracted carrier
where it moved; the short and full forms run every CI corner).  The rows these benches measure (carrier, oscillator current, idle
current) are held against their limits through the one gate (chimed.unmet); the misses are on
unmet.yaml with their measured causes.  The loop's post-layout figures (UGF,
PM, gain) in CI: tests/test_postlayout_integrator.py; the signal benches on the extracted core:
``make signoff`` (short form).
"""
import pytest

from chimed import spec as spec_mod
from chimed import unmet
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


PEX_CI_ROWS = {"supply", "load", "carrier", "osc_current", "idle_current"}


def test_rows_after_extraction(s, pex):
    """The rows the extracted core's CI benches measure (trim + idle at tt), through the one
    gate (chimed.unmet): a miss not on unmet.yaml fails (today the carrier and the idle current
    are listed there with their measured causes), and so does a listed figure that passes."""
    rows = table.evaluate(s, pex)
    assert {r.row.id for r in rows if r.passed is not None} == PEX_CI_ROWS
    tt = [c.name for c in s.ci_corners if c.process == "tt"][:1]
    assert set(pex["corners"]) == set(tt)
    figs = table.row_figures(s, rows) + table.bench_figures(s, pex)
    unmet.assert_met(figs, "extracted", min_checked=len(PEX_CI_ROWS))
