"""Integrator layout: DRC (KLayout full deck + Magic) and LVS (with properties) clean, rings closed,
coverage empty; the resistor array common-centroid with dummies; planted faults caught.

Independent references, from the rendered (hierarchical) netlist text, each sub-circuit counted
as often as it is instantiated: Σ W·L of each FET type against the gate area in the GDS (poly ∩
diff under the implant); Σ l of every resistor (plus the dummies) against the resistor-id layer
(66/13) area / 1.41 µm; Σ w·l of every MIM capacitor against the cap2m layer (97/44) area.  The
array's centroids are checked on the resistor bodies' positions measured in the GDS."""
from __future__ import annotations

import os
import re
import time

import pytest

from chimed import spec as spec_mod
from chimed import unmet
from chimed.cells import integrator_layout as il
from chimed.cells.integrator import Integrator
from chimed.paths import build_dir
from chimed.signoff import rowlayout as rl

SPEC = spec_mod.load("specs/earpiece.yaml")


def _wd(tag):
    return build_dir("layout", "integrator_tests",
                     f"{tag}_{os.environ.get('PYTEST_XDIST_WORKER', 'w')}")


def _region(gds, top, l, d):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(top)
    return db.Region(c.begin_shapes_rec(ly.layer(l, d))).merged(), ly.dbu


def _hier_sums(text: str, name: str = "integrator", mult: int = 1, acc=None) -> dict:
    """Σ W·L per FET type, Σ resistor l, Σ MIM w·l and device counts, expanding the sub-circuit
    instances of the hierarchical netlist (not the layout module's flattening)."""
    acc = acc if acc is not None else {"n": 0.0, "p": 0.0, "r": 0.0, "c": 0.0, "count": 0}
    sub = rl.parse_subckt(text, name)
    for d in sub.devices.values():
        if d.model.startswith("sky130_fd_pr__"):
            k = d.kind
            if k in "np":
                acc[k] += mult * d.params["w"] * d.params["l"]
            elif k == "r":
                acc["r"] += mult * d.params["l"]
            else:
                acc["c"] += mult * d.params["w"] * d.params["l"]
            acc["count"] += mult
        else:
            _hier_sums(text, d.model, mult, acc)
    return acc


@pytest.fixture(scope="module")
def clean():
    t0 = time.monotonic()
    res = il.run(SPEC, workdir=_wd("clean"))
    wall = time.monotonic() - t0
    print(f"integrator layout sign-off wall {wall:.1f} s {res.times}")
    return res, wall


def test_integrator_layout_clean(clean):
    res, wall = clean
    # every sign-off figure (DRC counts, LVS, rings, coverage, area) through the one gate
    _, figs = il.report(SPEC, res, write=False)
    unmet.assert_met(figs, "layout:integrator", min_checked=6)
    assert "property" not in res.lvs.reason.replace("no property errors", "")
    # wall time is reported by the CI timing table (tests/conftest.py), not asserted: it
    # depends on the machine and its load
    print(f"layout sign-off wall {wall:.1f} s")


def test_integrator_drawn_sizes(clean):
    res, _ = clean
    gds = res.built.gds
    cell = Integrator(SPEC)
    want = _hier_sums(cell.netlist())
    poly, dbu = _region(gds, "integrator", 66, 20)
    diff, _ = _region(gds, "integrator", 65, 20)
    for kind, imp in (("n", (93, 44)), ("p", (94, 20))):
        implant, _ = _region(gds, "integrator", *imp)
        got = (poly & diff & implant).area() * dbu ** 2
        assert got == pytest.approx(want[kind], rel=2e-3), kind
    dums = res.placed.meta["array"]["dummies"]
    rid, _ = _region(gds, "integrator", 66, 13)
    l_want = want["r"] + sum(l for _, l in dums)
    # 5 nm grid: each segment within 2.5 nm of its schematic l
    n_seg = len(list(rid.each()))
    assert rid.area() * dbu ** 2 / 1.41 == pytest.approx(l_want, abs=0.0025 * n_seg)
    cap, _ = _region(gds, "integrator", 97, 44)
    assert cap.area() * dbu ** 2 == pytest.approx(want["c"], rel=1e-3)


def test_integrator_lvs_reference_adds_only_shorted_dummies():
    """The LVS reference = the flattened netlist + dummy lines, each with all terminals on vss
    (no effect on any simulation); the flattening keeps every device."""
    cell = Integrator(SPEC)
    placed = il.plan(cell)
    flat = il.flat_netlist(cell.netlist())
    lvs = il.lvs_netlist(cell, placed)
    added = [ln for ln in lvs.splitlines() if ln not in flat.splitlines()]
    assert len(added) == len(placed.meta["array"]["dummies"]) >= 3
    for ln in added:
        assert re.fullmatch(r"Xdum\d+ vss vss vss sky130_fd_pr__res_high_po_1p41 l=[0-9.]+", ln), ln
    assert _hier_sums(flat) == pytest.approx(_hier_sums(cell.netlist()))


def test_integrator_array_centroids_in_gds(clean):
    """Resistor bodies measured in the GDS inside the array: one per slot at the planned x, a
    dummy at each end, every group's centroid at the array centre (±10 nm)."""
    res, _ = clean
    a = res.placed.meta["array"]
    x0, y0 = a["origin_um"]
    rid, dbu = _region(res.built.gds, "integrator", 66, 13)
    w = a["x_um"][-1] + 1.0
    xs = sorted((p.bbox().center().x * dbu - x0) for p in rid.each()
                if -0.1 < p.bbox().center().x * dbu - x0 < w)
    assert len(xs) == len(a["order"])
    assert xs == pytest.approx(a["x_um"], abs=0.005)
    assert il.centroid_problems(a["order"], xs, 0.01) == []
    counts = {g: a["order"].count(g) for g in a["counts"]}
    assert counts == a["counts"]


@pytest.mark.parametrize("fault", ["cc_order", "no_dummy"])
def test_integrator_fault_array_check(fault):
    placed = il.plan(Integrator(SPEC), faults=(fault,))
    probs = il.array_problems(placed)
    assert probs, fault
    assert ("dummy" in probs[0]) == (fault == "no_dummy"), probs


def test_integrator_fault_missize_fails_lvs():
    t0 = time.monotonic()
    res = il.run(SPEC, workdir=_wd("missize"), steps=("lvs",), faults=("missize",))
    print(f"missize wall {time.monotonic() - t0:.1f} s")
    assert not res.lvs.passed and "property errors" in res.lvs.reason, res.lvs.reason
    assert any(c.startswith("ota_m1:") for c in res.coverage)


def test_integrator_fault_spacing_fails_klayout_drc():
    t0 = time.monotonic()
    res = il.run(SPEC, workdir=_wd("spacing"), steps=("kdrc",), faults=("spacing",))
    print(f"spacing wall {time.monotonic() - t0:.1f} s")
    assert res.kdrc.by_rule.get("m1.2", 0) >= 1, res.kdrc.by_rule


def test_integrator_resistors_and_caps_in_closed_rings(clean):
    """The sign-off ring check (chimed.signoff.checks.guard_rings) counts every resistor segment
    and every MIM capacitor the plan drew, and finds each inside a closed p-tap ring (tap,
    licon row, li, mcon row, m1); the planted fault res_ring_gap (tests/test_faults.py) shows
    an open ring around them fails it."""
    res, _ = clean
    drawn = res.placed.drawn.values()
    n_seg = sum(len(c) for e in drawn if e["kind"] == "r" for c in e["segs"])
    n_cap = sum(1 for e in drawn if e["kind"] == "c")
    by = res.rings.by_kind
    assert n_seg > 90 and n_cap > 0
    assert tuple(by["resistor"]) == (n_seg, n_seg), res.rings.failures[:5]
    assert tuple(by["mim cap"]) == (n_cap, n_cap), res.rings.failures[:5]
    assert res.rings.passed, res.rings.failures[:5]


def test_integrator_bias_line_between_quiet_tracks():
    """Issue 34: in every channel the bias line nb (ibias) runs in, its track lies between a vss
    track and a vdd track that each cover its whole x range, and no APART pair (o1a/o1b, cmc,
    vcm against the outputs, o1 against the outputs) shares a common x range on adjacent
    tracks; the nb mirror's gate and drain stubs stand ≥ 2 stub pitches apart."""
    placed = il.plan(Integrator(SPEC))
    chans = placed.meta["channels"]
    seen = 0
    for tracks in chans:
        k = [i for i, t in enumerate(tracks) if any(n == "ibias" for n, _, _ in t)]
        if not k:
            continue
        seen += 1
        k = k[0]
        _, a, b = next(x for x in tracks[k] if x[0] == "ibias")
        for kk, q in ((k - 1, "vss"), (k + 1, "vdd")):
            assert 0 <= kk < len(tracks)
            assert any(n == q and x0 <= a and x1 >= b for n, x0, x1 in tracks[kk]), (kk, q)
        for lo, hi in zip(tracks, tracks[1:]):
            for n1, a1, b1 in lo:
                for n2, a2, b2 in hi:
                    assert (frozenset((n1, n2)) not in il.APART or b1 <= a2 or b2 <= a1), \
                        (n1, n2, a1, b1, a2, b2)
    assert seen == 2      # the channels above the two FET rows
    # one m7a unit as the plan draws it (the mirror's units: one finger of wu_n each)
    sub = rl.parse_subckt(il.flat_netlist(Integrator(SPEC).netlist()), "integrator")
    d = sub.devices["ota_m7a"]
    u = rl.fet_units(d, round(d.params["w"] / Integrator(SPEC).params["wu_n"]))[0]
    u.spread = il.SPREAD_NB
    wslot = rl.unit_width(u, "vss")
    cols = rl.fet_cols(u, "vss", 0, wslot)
    assert len(cols) == 2 and cols[1] - cols[0] >= 2 * rl.COL
