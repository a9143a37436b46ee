"""Gate-driver chain layouts (drv_n, drv_p): DRC (KLayout full deck + Magic) and LVS clean;
a planted fault caught.

Independent reference: the gate area of each FET type measured in the GDS (poly ∩ diff under
the implant) against Σ W·L of the schematic's devices (parsed from the rendered netlist text)."""
from __future__ import annotations

import os
import time

import pytest

from chimed import spec as spec_mod
from chimed import unmet
from chimed.cells import driver_layout as dl
from chimed.cells.driver import Driver
from chimed.paths import build_dir
from chimed.signoff import rowlayout as rl

SPEC = spec_mod.load("specs/earpiece.yaml")


def _wd(tag):
    return build_dir("layout", "driver_tests", f"{tag}_{os.environ.get('PYTEST_XDIST_WORKER', 'w')}")


def gate_area_um2(gds, top, imp):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(top)

    def reg(l, d):
        return db.Region(c.begin_shapes_rec(ly.layer(l, d))).merged()
    return (reg(66, 20) & reg(65, 20) & reg(*imp)).area() * ly.dbu ** 2


@pytest.mark.parametrize("kind", ["n", "p"])
def test_driver_layout_clean(kind):
    t0 = time.monotonic()
    res = dl.run(SPEC, kind, workdir=_wd(f"clean_{kind}"))
    wall = time.monotonic() - t0
    # every sign-off figure (DRC counts, LVS, rings, coverage, area) through the one gate
    _, figs = dl.report(SPEC, res, write=False)
    unmet.assert_met(figs, f"layout:{res.top}", min_checked=6)
    top = f"drv_{kind}"
    sub = rl.parse_subckt(Driver(SPEC, kind).netlist(), top)
    for k, imp in (("n", (93, 44)), ("p", (94, 20))):
        want = sum(d.params["w"] * d.params["l"] for d in sub.devices.values() if d.kind == k)
        # finger widths snapped to the 5 nm grid: within 0.1 %
        assert gate_area_um2(res.built.gds, top, imp) == pytest.approx(want, rel=1e-3)
    # wall time is reported by the CI timing table (tests/conftest.py), not asserted: it
    # depends on the machine and its load
    print(f"layout sign-off wall {wall:.1f} s")


def test_driver_fault_missize_fails_lvs():
    res = dl.run(SPEC, "n", workdir=_wd("missize"), steps=("lvs",), faults=("missize",))
    assert not res.lvs.passed and "property errors" in res.lvs.reason, res.lvs.reason
