"""Bias cell layout: DRC (KLayout full deck + Magic) and LVS clean; planted faults caught.

Independent reference: the gate area of every FET type measured in the GDS (poly ∩ diff under
the implant) against Σ W·L of the schematic's devices, and rb's drawn poly-resistor length
against the schematic's l (the resistor-id layer's area / 1.41 µm)."""
from __future__ import annotations

import os
import time

import pytest

from chimed import spec as spec_mod
from chimed import unmet
from chimed.cells import bias_layout as bl
from chimed.cells.bias import Bias
from chimed.paths import build_dir
from chimed.signoff import rowlayout as rl

SPEC = spec_mod.load("specs/earpiece.yaml")


def _wd(tag):
    return build_dir("layout", "bias_tests", f"{tag}_{os.environ.get('PYTEST_XDIST_WORKER', 'w')}")


def gate_area_um2(gds, top, imp):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(top)

    def reg(l, d):
        return db.Region(c.begin_shapes_rec(ly.layer(l, d))).merged()
    return (reg(66, 20) & reg(65, 20) & reg(*imp)).area() * ly.dbu ** 2


def res_length_um(gds, top):
    """Length of poly resistor drawn: area of the resistor-id layer (66/13, what Magic
    extracts l from) / the 1.41 µm width."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(top)
    return db.Region(c.begin_shapes_rec(ly.layer(66, 13))).merged().area() * ly.dbu ** 2 / 1.41


def test_bias_layout_clean():
    t0 = time.monotonic()
    res = bl.run(SPEC, workdir=_wd("clean"))
    wall = time.monotonic() - t0
    # every sign-off figure (DRC counts, LVS, rings, coverage, area) through the one gate
    _, figs = bl.report(SPEC, res, write=False)
    unmet.assert_met(figs, "layout:bias", min_checked=6)
    # independent: Σ W·L per type from the schematic text vs gate area in the GDS
    sub = rl.parse_subckt(Bias(SPEC).netlist(), "bias")
    for kind, imp in (("n", (93, 44)), ("p", (94, 20))):
        want = sum(d.params["w"] * d.params["l"] for d in sub.devices.values() if d.kind == kind)
        got = gate_area_um2(res.built.gds, "bias", imp)
        assert got == pytest.approx(want, rel=2e-3), kind
    rb = sub.devices["rb"].params["l"]
    assert res_length_um(res.built.gds, "bias") == pytest.approx(rb, abs=0.01)
    # wall time is reported by the CI timing table (tests/conftest.py), not asserted: it
    # depends on the machine and its load
    print(f"layout sign-off wall {wall:.1f} s")


# planted faults missize (LVS), spacing (m1.2) and spacing_li (li.3) on this cell run in
# tests/test_faults.py (chimed.signoff.faults).
