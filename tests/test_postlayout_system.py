"""The CI form's system benches on the EXTRACTED core (chimed.signoff.table.collect_postlayout).

The core layout is drawn, flattened with probe labels on the internal nets the benches observe,
extracted with Magic (parasitic C, parallel fingers merged) and simulated in place of the
schematic core: trim search + idle at tt (the trim code re-picked from the extracted carrier
where it moved; the short and full forms run every CI corner).  The idle record runs at the
reference solver setting (reltol chimed.benches.system.RELTOL_REF = 1e-4): every figure read
from it (carrier, currents, steady state, the integrator's CM p-p) is judged there.  The rows these benches measure (carrier, oscillator current, idle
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


# --- planted fault: inta coupled to a switching net in the extracted core -----------------------
FAULT_NOT_CAUGHT = "fault-core-inta-coupled-100f-not-caught"


def test_planted_inta_coupling_fails_the_extracted_idle_check(s, pex):
    """tests/faults/core_inta_coupled_100f.patch (a deliberate test bug) adds 100 fF from the
    integrator output inta to the PWM comparator output pwmb in a copy of the extracted core's
    netlist; the idle bench runs on it at tt with the trim state of the clean run (the same code,
    carrier period and settling time), at the reference solver setting like the clean run.  The
    idle check (the idle row with the record's steady-state terms and the CM p-p) must fail on a
    figure that the clean copy passes: a figure the clean core already fails cannot tell the
    fault from the design.  While the design does not let the fault fail such a figure, that is
    a listed miss (unmet.yaml not_built, kind fault, id FAULT_NOT_CAUGHT, as
    tests/test_cell_integrator.py does it): the test then holds that it is still not caught, and
    fails the day it is caught again (the entry must then go).  Measured at 632d6b1 (at reltol 1e-3, before the verdict moved to
    the reference): the common mode rings 178.3 mV p-p against the 100 mV limit (clean 97.98
    mV), the idle current stays 32.8 µA (clean 32.7 µA)."""
    import dataclasses
    from pathlib import Path

    from chimed.benches import system
    from chimed.ngspice import run_many
    from chimed.paths import build_dir
    from chimed.signoff.postlayout import CorePexNetlist, PexCore
    from planted import FAULTS, apply_patch, fresh_copy
    tt = next(c for c in s.ci_corners if c.process == "tt")
    clean = pex["corners"][tt.name]
    src = Path(pex["extraction"]["netlist"])
    bad = apply_patch(FAULTS / "core_inta_coupled_100f.patch",
                      fresh_copy(src, build_dir("faults", "core_inta_coupled_100f")))
    lines = bad.read_text().splitlines()
    at = next(i for i, ln in enumerate(lines) if ln.startswith("Cfault_inta_pwmb "))
    assert lines[at - 3].startswith(".subckt chimed_core_earpiece "), \
        "the patch's lines did not land right after the core's .subckt line"
    net = CorePexNetlist(bad, Core(s).name, {}, pex["extraction"]["devices"],
                         pex["extraction"]["caps"] + 1, pex["extraction"]["c_total_f"] + 100e-15,
                         pex["extraction"]["negative_caps"], 0.0)
    core = PexCore(s, net)
    st = system.CornerState(corner=tt, trim=clean["trim"], t0=clean["t0"], tc=clean["tc"],
                            fc=clean["fc"])
    r = run_many([("idle_fault_inta_pwmb", system.idle_deck(s, core, st))],
                 subdir="faults/core_inta_coupled_100f", expect=("done",))[0]
    system.idle_analyze(s, r, st, [])
    fres = {"corners": {tt.name: {"idle": st.idle, "corner_supply": tt.supply,
                                  "trim": st.trim, "fc": st.fc, "tc": st.tc, "t0": st.t0}},
            "benches": {}}
    rows = [r_ for r_ in table.evaluate(s, fres) if r_.row.id == "idle_current"]
    figs = [f for f in table.bench_figures(s, fres) if f.corner == tt.name
            and (f.name.startswith("idle") or f.name.startswith("idle record"))]
    for f in figs:
        print(f"{f.name:64s} {f.value:.4g} {f.unit} {'pass' if f.passed else 'FAIL'}")
    print(f"idle_current row: {rows[0].values} passed={rows[0].passed}")
    assert rows and figs and any(f.name.startswith("idle record: integrator common mode")
                                 for f in figs)
    assert system.idle_not_reference(st.idle) == "", "the faulted record is no verdict"
    failing = [f.name for f in figs if f.passed is False] + \
        [r_.row.id for r_ in rows if r_.passed is not True]
    assert failing, "the idle check passed the core with inta coupled to pwmb"
    # the clean copy's verdicts on the same figures (test_rows_after_extraction's record)
    cres = {"corners": {tt.name: pex["corners"][tt.name]}, "benches": {}}
    c_fail = {f.name for f in table.bench_figures(s, cres) if f.corner == tt.name
              and f.passed is False} | {r_.row.id for r_ in table.evaluate(s, cres)
                                        if r_.row.id == "idle_current" and r_.passed is not True}
    new = [n for n in failing if n not in c_fail]
    print(f"failing with the fault: {failing}; failing clean: {sorted(c_fail)}")
    listed = next((n for n in unmet.load().not_built if n.id == FAULT_NOT_CAUGHT), None)
    if listed is not None:
        assert not new, (f"the fault fails {new}, which the clean extracted core passes: it is "
                         f"caught again, remove {listed.id} from unmet.yaml")
    else:
        assert new, ("the fault fails only figures the clean extracted core fails too "
                     f"({', '.join(failing)}): the idle check does not tell it from the design "
                     f"(a listed miss would be unmet.yaml not_built id {FAULT_NOT_CAUGHT})")
