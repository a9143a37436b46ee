"""Dead-time cell layout: DRC (KLayout full deck + Magic) and LVS clean; planted faults caught.

Independent reference: the gate area of each FET type measured in the GDS (poly ∩ diff under
the implant) against Σ W·L of the schematic's devices (parsed from the rendered netlist text)."""
from __future__ import annotations

import os
import time

import pytest

from chimed import spec as spec_mod
from chimed import unmet
from chimed.cells import deadtime_layout as dl
from chimed.cells.deadtime import DeadTime
from chimed.paths import build_dir
from chimed.signoff import rowlayout as rl

SPEC = spec_mod.load("specs/earpiece.yaml")


def _wd(tag):
    return build_dir("layout", "deadtime_tests",
                     f"{tag}_{os.environ.get('PYTEST_XDIST_WORKER', 'w')}")


def gate_area_um2(gds, top, imp):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(top)

    def reg(l, d):
        return db.Region(c.begin_shapes_rec(ly.layer(l, d))).merged()
    return (reg(66, 20) & reg(65, 20) & reg(*imp)).area() * ly.dbu ** 2


def test_deadtime_layout_clean():
    t0 = time.monotonic()
    res = dl.run(SPEC, workdir=_wd("clean"))
    wall = time.monotonic() - t0
    # every sign-off figure (DRC counts, LVS, rings, coverage, area) through the one gate
    _, figs = dl.report(SPEC, res, write=False)
    unmet.assert_met(figs, "layout:deadtime", min_checked=6)
    sub = rl.parse_subckt(DeadTime(SPEC).netlist(), "deadtime")
    for kind, imp in (("n", (93, 44)), ("p", (94, 20))):
        want = sum(d.params["w"] * d.params["l"] for d in sub.devices.values() if d.kind == kind)
        assert gate_area_um2(res.built.gds, "deadtime", imp) == pytest.approx(want, rel=2e-3)
    # wall time is reported by the CI timing table (tests/conftest.py), not asserted: it
    # depends on the machine and its load
    print(f"layout sign-off wall {wall:.1f} s")


@pytest.mark.parametrize("fault,word", [("missize", "property errors"), ("open", "pin")])
def test_deadtime_fault_fails_lvs(fault, word):
    res = dl.run(SPEC, workdir=_wd(fault), steps=("lvs",), faults=(fault,))
    assert not res.lvs.passed and word in res.lvs.reason, res.lvs.reason
