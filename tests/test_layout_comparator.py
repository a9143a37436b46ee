"""PWM comparator layout: DRC (KLayout full deck + Magic) and LVS (with properties) clean, rings
closed, coverage empty; planted faults caught.

Independent reference: the gate area of each FET type measured in the GDS (poly ∩ diff under the
implant) against Σ W·L of the schematic's devices (parsed from the rendered netlist text); the
matched pairs' unit orders (ABBA / common centroid) from the plan."""
from __future__ import annotations

import os
import time

import pytest

from chimed import spec as spec_mod
from chimed import unmet
from chimed.cells import comparator_layout as cl
from chimed.cells.comparator import Comparator
from chimed.paths import build_dir
from chimed.signoff import rowlayout as rl

SPEC = spec_mod.load("specs/earpiece.yaml")


def _wd(tag):
    return build_dir("layout", "comparator_tests",
                     f"{tag}_{os.environ.get('PYTEST_XDIST_WORKER', 'w')}")


def gate_area_um2(gds, top, imp):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(top)

    def reg(l, d):
        return db.Region(c.begin_shapes_rec(ly.layer(l, d))).merged()
    return (reg(66, 20) & reg(65, 20) & reg(*imp)).area() * ly.dbu ** 2


def _centroid(row, dev):
    pos = [i for i, n in enumerate(row) if n == dev]
    return sum(pos) / len(pos)


def test_comparator_layout_clean():
    t0 = time.monotonic()
    res = cl.run(SPEC, workdir=_wd("clean"))
    wall = time.monotonic() - t0
    print(f"comparator layout sign-off wall {wall:.1f} s {res.times}")
    # every sign-off figure (DRC counts, LVS, rings, coverage, area) through the one gate
    _, figs = cl.report(SPEC, res, write=False)
    unmet.assert_met(figs, "layout:comparator", min_checked=6)
    sub = rl.parse_subckt(Comparator(SPEC).netlist(), "comparator")
    for kind, imp in (("n", (93, 44)), ("p", (94, 20))):
        want = sum(d.params["w"] * d.params["l"] for d in sub.devices.values() if d.kind == kind)
        assert gate_area_um2(res.built.gds, "comparator", imp) == pytest.approx(want, rel=2e-3)
    rows = res.placed.meta["rows"]
    for key, a, b in (("nfet pair", "m1", "m2"), ("pfet pair", "m3", "m4"),
                      ("pfet mirror pa", "mpa", "mpax"), ("pfet mirror pb", "mpb", "mxp"),
                      ("ibias mirror", "mb", "m5"), ("ibias mirror", "mbp", "mb")):
        assert _centroid(rows[key], a) == pytest.approx(_centroid(rows[key], b)), key
    # wall time is reported by the CI timing table (tests/conftest.py), not asserted: it
    # depends on the machine and its load
    print(f"layout sign-off wall {wall:.1f} s")


def test_comparator_fault_missize_fails_lvs():
    res = cl.run(SPEC, workdir=_wd("missize"), steps=("lvs",), faults=("missize",))
    assert not res.lvs.passed and "property errors" in res.lvs.reason, res.lvs.reason
    assert any(c.startswith("m1:") for c in res.coverage)


def test_comparator_fault_spacing_fails_klayout_drc():
    res = cl.run(SPEC, workdir=_wd("spacing"), steps=("kdrc",), faults=("spacing",))
    assert res.kdrc.by_rule.get("m1.2", 0) >= 1, res.kdrc.by_rule
