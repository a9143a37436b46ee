"""Over-current sense cell layout: DRC (KLayout full deck + Magic) and LVS clean; planted faults caught.

Independent reference: the gate area of each FET type measured in the GDS (poly ∩ diff under
the implant) against Σ W·L of the schematic's devices (parsed from the rendered netlist text)."""
from __future__ import annotations

import os
import time

import pytest

from chimed import spec as spec_mod
from chimed import unmet
from chimed.cells import ocsense_layout as dl
from chimed.cells.ocsense import OcSense
from chimed.paths import build_dir
from chimed.signoff import rowlayout as rl

SPEC = spec_mod.load("specs/earpiece.yaml")


def _wd(tag):
    return build_dir("layout", "ocsense_tests",
                     f"{tag}_{os.environ.get('PYTEST_XDIST_WORKER', 'w')}")


def gate_area_um2(gds, top, imp):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(top)

    def reg(l, d):
        return db.Region(c.begin_shapes_rec(ly.layer(l, d))).merged()
    return (reg(66, 20) & reg(65, 20) & reg(*imp)).area() * ly.dbu ** 2


def test_ocsense_layout_clean():
    t0 = time.monotonic()
    res = dl.run(SPEC, workdir=_wd("clean"))
    wall = time.monotonic() - t0
    # every sign-off figure (DRC counts, LVS, rings, coverage, area) through the one gate
    _, figs = dl.report(SPEC, res, write=False)
    unmet.assert_met(figs, "layout:ocsense", min_checked=6)
    sub = rl.parse_subckt(OcSense(SPEC).netlist(), "ocsense")
    for kind, imp in (("n", (93, 44)), ("p", (94, 20))):
        want = sum(d.params["w"] * d.params["l"] for d in sub.devices.values() if d.kind == kind)
        assert gate_area_um2(res.built.gds, "ocsense", imp) == pytest.approx(want, rel=2e-3)
    # wall time is reported by the CI timing table (tests/conftest.py), not asserted: it
    # depends on the machine and its load
    print(f"layout sign-off wall {wall:.1f} s")


def test_ocsense_replica_is_one_series_diffusion():
    """The replica (every r<k> device: one long nfet, or a few in series) is drawn as one
    diffusion: in the GDS, exactly as many nfet gates of the replica's drawn W × L as the
    schematic has replica devices, all over one merged diffusion polygon that holds no other
    gate."""
    import klayout.db as db
    res = dl.run(SPEC, workdir=_wd("stack"), steps=())
    sub = rl.parse_subckt(OcSense(SPEC).netlist(), "ocsense")
    reps = [d for k, d in sub.devices.items() if k.startswith("r") and k[1:].isdigit()]
    w, l = reps[0].params["w"], reps[0].params["l"]
    ly = db.Layout()
    ly.read(str(res.built.gds))
    c = ly.cell("ocsense")

    def reg(a, b):
        return db.Region(c.begin_shapes_rec(ly.layer(a, b))).merged()
    diff, poly, nsdm = reg(65, 20), reg(66, 20), reg(93, 44)
    gates = (diff & poly & nsdm).merged()
    um = ly.dbu

    def is_rep(g):
        b = g.bbox()
        dims = sorted((b.width() * um, b.height() * um))
        return g.area() == b.area() and dims == pytest.approx(sorted((w, l)), abs=0.006)
    rep_gates = [g for g in gates.each() if is_rep(g)]
    assert len(rep_gates) == len(reps), (len(rep_gates), len(reps))
    owners = [p for p in diff.each() if any(db.Region(p).interacting(db.Region(g)).count()
                                            for g in rep_gates)]
    assert len(owners) == 1
    assert (gates & db.Region(owners[0])).count() == len(reps)


def test_ocsense_fault_missize_fails_lvs():
    res = dl.run(SPEC, workdir=_wd("missize"), steps=("lvs",), faults=("missize",))
    assert not res.lvs.passed and "property errors" in res.lvs.reason, res.lvs.reason
