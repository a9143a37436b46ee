"""Oscillator layout: DRC (KLayout full deck + Magic) and LVS clean; planted fault caught.

Independent references (from the rendered netlist text, not from the layout code): Σ W·L of each
FET type against the gate area in the GDS; R_t's total length against the resistor-id layer
(66/13) area / the resistor's width (res_high_po_0p35: 0.35 µm); the MIM capacitor's w·l against the capm2 layer (97/44) area; the mirror
array's common centroid: every mirror device's unit-gate centroid at the array's centre."""
from __future__ import annotations

import os
import time

import pytest

from chimed import spec as spec_mod
from chimed import unmet
from chimed.cells import oscillator_layout as ol
from chimed.cells.oscillator import Oscillator
from chimed.paths import build_dir
from chimed.signoff import rowlayout as rl

SPEC = spec_mod.load("specs/earpiece.yaml")


def _wd(tag):
    return build_dir("layout", "osc_tests", f"{tag}_{os.environ.get('PYTEST_XDIST_WORKER', 'w')}")


def _region(gds, top, l, d):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(top)
    return db.Region(c.begin_shapes_rec(ly.layer(l, d))).merged(), ly.dbu


@pytest.fixture(scope="module")
def clean():
    t0 = time.monotonic()
    res = ol.run(SPEC, workdir=_wd("clean"))
    return res, time.monotonic() - t0


def test_oscillator_layout_clean(clean):
    res, wall = clean
    # every sign-off figure (DRC counts, LVS, rings, coverage, area) through the one gate
    _, figs = ol.report(SPEC, res, write=False)
    unmet.assert_met(figs, "layout:oscillator", min_checked=6)
    # wall time is reported by the CI timing table (tests/conftest.py), not asserted: it
    # depends on the machine and its load
    print(f"layout sign-off wall {wall:.1f} s")


def test_oscillator_drawn_sizes(clean):
    res, _ = clean
    gds = res.built.gds
    sub = rl.parse_subckt(Oscillator(SPEC).netlist(), "oscillator")
    poly, dbu = _region(gds, "oscillator", 66, 20)
    diff, _ = _region(gds, "oscillator", 65, 20)
    for kind, imp in (("n", (93, 44)), ("p", (94, 20))):
        want = sum(d.params["w"] * d.params["l"] for d in sub.devices.values() if d.kind == kind)
        implant, _ = _region(gds, "oscillator", *imp)
        assert (poly & diff & implant).area() * dbu ** 2 == pytest.approx(want, rel=2e-3)
    rid, _ = _region(gds, "oscillator", 66, 13)
    l_rt = sum(d.params["l"] for d in sub.devices.values() if d.kind == "r")
    w_rt = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41}[Oscillator(SPEC).params["rt_dev"]]
    assert rid.area() * dbu ** 2 / w_rt == pytest.approx(l_rt, abs=0.02)
    capm, _ = _region(gds, "oscillator", 97, 44)
    c = [d for d in sub.devices.values() if d.kind == "c"][0]
    assert capm.area() * dbu ** 2 == pytest.approx(c.params["w"] * c.params["l"], rel=1e-3)


def test_mirror_array_common_centroid(clean):
    res, _ = clean
    grid = res.placed.meta["grid"]
    nr, nc = len(grid), len(grid[0])
    cells: dict[str, list] = {}
    for r, row in enumerate(grid):
        for c_, n in enumerate(row):
            if n:
                cells.setdefault(n, []).append((r, c_))
    for n, pos in cells.items():
        if len(pos) % 2:
            continue   # the odd leftovers mirror each other (checked below)
        cy = sum(p[0] for p in pos) / len(pos)
        cx = sum(p[1] for p in pos) / len(pos)
        assert cy == pytest.approx((nr - 1) / 2) and cx == pytest.approx((nc - 1) / 2), n
    # odd counts (the DACs' fixed parts and LSBs): DAC 1's and DAC 2's units together are
    # centrally symmetric (the leftovers sit at mirrored positions)
    for a in [k for k, v in cells.items() if len(v) % 2 and k.startswith("d1")]:
        both = cells[a] + cells["d2" + a[2:]]
        assert sorted((nr - 1 - r, nc - 1 - c_) for r, c_ in both) == sorted(both)


def test_oscillator_fault_missize_fails_lvs():
    res = ol.run(SPEC, workdir=_wd("missize"), steps=("lvs",), faults=("missize",))
    assert not res.lvs.passed and "property errors" in res.lvs.reason, res.lvs.reason
