"""Mute attenuator layout: DRC (KLayout full deck + Magic) and LVS clean; planted faults caught.

Independent references (from the rendered netlist text): Σ W·L of each FET type against the gate
area in the GDS; the ladders' total resistor length against the resistor-id layer (66/13) area /
1.41 µm; one isolated p-well per switched-body nfet: the deep n-well's n-well holes (p-well
islands) counted in the GDS against the number of distinct nfet body nets other than vss."""
from __future__ import annotations

import os
import time

import pytest

from chimed import spec as spec_mod
from chimed import unmet
from chimed.cells import mute_layout as ml
from chimed.cells.mute import Mute
from chimed.paths import build_dir
from chimed.signoff import rowlayout as rl

SPEC = spec_mod.load("specs/earpiece.yaml")


def _wd(tag):
    return build_dir("layout", "mute_tests", f"{tag}_{os.environ.get('PYTEST_XDIST_WORKER', 'w')}")


def _region(gds, top, l, d):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(top)
    return db.Region(c.begin_shapes_rec(ly.layer(l, d))).merged(), ly.dbu


@pytest.fixture(scope="module")
def clean():
    t0 = time.monotonic()
    res = ml.run(SPEC, workdir=_wd("clean"))
    return res, time.monotonic() - t0


def test_mute_layout_clean(clean):
    res, wall = clean
    # every sign-off figure (DRC counts, LVS, rings, coverage, area) through the one gate
    _, figs = ml.report(SPEC, res, write=False)
    unmet.assert_met(figs, "layout:mute", min_checked=6)
    # wall time is reported by the CI timing table (tests/conftest.py), not asserted: it
    # depends on the machine and its load
    print(f"layout sign-off wall {wall:.1f} s")


def test_mute_drawn_sizes_and_wells(clean):
    import klayout.db as db
    res, _ = clean
    gds = res.built.gds
    sub = rl.parse_subckt(Mute(SPEC).netlist(), "mute")
    poly, dbu = _region(gds, "mute", 66, 20)
    diff, _ = _region(gds, "mute", 65, 20)
    for kind, imp in (("n", (93, 44)), ("p", (94, 20))):
        want = sum(d.params["w"] * d.params["l"] for d in sub.devices.values() if d.kind == kind)
        implant, _ = _region(gds, "mute", *imp)
        assert (poly & diff & implant).area() * dbu ** 2 == pytest.approx(want, rel=2e-3)
    rid, _ = _region(gds, "mute", 66, 13)
    l_r = sum(d.params["l"] for d in sub.devices.values() if d.kind == "r")
    assert rid.area() * dbu ** 2 / 1.41 == pytest.approx(l_r, abs=0.05)
    # isolated p-wells: holes of the n-well inside the deep n-well
    nwell, _ = _region(gds, "mute", 64, 20)
    dnw, _ = _region(gds, "mute", 64, 18)
    holes = db.Region()
    for p in nwell.each():
        for h in range(p.holes()):
            holes.insert(db.Polygon(list(p.each_point_hole(h))))
    holes = holes.merged() & dnw
    bodies = {d.nets[3] for d in sub.devices.values() if d.kind == "n" and d.nets[3] != "vss"}
    assert holes.count() == len(bodies)


@pytest.mark.parametrize("fault,word", [("missize", "property errors"), ("short", "not match")])
def test_mute_fault_fails_lvs(fault, word):
    res = ml.run(SPEC, workdir=_wd(fault), steps=("lvs",), faults=(fault,))
    assert not res.lvs.passed and word in res.lvs.reason, res.lvs.reason
