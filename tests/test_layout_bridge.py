"""Bridge power-device layout: clean sign-off at full size, and every planted fault caught.

Independent references: the drawn gate width is measured from the GDS (poly ∩ diff areas / L)
and compared with the cell's parameters; the peak current and the drain-bus loading are
recomputed here from the spec and the LEF lines; faults are drawn to break one thing each."""
from __future__ import annotations

import math
import os

import pytest

from chimed import spec as spec_mod
from chimed import unmet
from chimed.cells import bridge_layout as bl
from chimed.cells.bridge import Bridge
from chimed.paths import build_dir
from chimed.signoff import checks, pex

SPEC = spec_mod.load("specs/earpiece.yaml")


def _wd(tag: str):
    return build_dir("layout", "bridge_tests", f"{tag}_{os.environ.get('PYTEST_XDIST_WORKER', 'w')}")


def _gate_width_um(gds, top: str, imp: tuple[int, int]) -> tuple[float, float]:
    """(total gate width, gate length) of the devices of one implant, measured in the GDS."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(top)

    def reg(l, d):
        return db.Region(c.begin_shapes_rec(ly.layer(l, d))).merged()
    gates = reg(66, 20) & reg(65, 20) & reg(*imp)
    area = gates.area() * ly.dbu ** 2
    # gate length: the narrow side of every gate rectangle
    lengths = {round(min(p.bbox().width(), p.bbox().height()) * ly.dbu, 4) for p in gates.each()}
    assert len(lengths) == 1, lengths
    l = lengths.pop()
    return area / l, l


def test_full_size_signoff_clean():
    """The earpiece bridge as specified: KLayout full deck and Magic drc(full) clean, LVS clean
    with properties, every row in a closed ring, every strap and via array within the LEF."""
    res = bl.run(SPEC, "full", workdir=_wd("full"))
    # DRC counts, LVS, rings, current density and the area against budget.area.bridge: the
    # one gate (chimed.unmet); the extracted R_on needs the full-size R+C extraction (~5 CPU-
    # min, make layout) and is on unmet.yaml's list of figures CI does not measure
    _, figs = bl.report(SPEC, res, write=False)
    unmet.assert_met(figs, "layout:bridge", min_checked=7)
    assert res.clean
    # 2 legs x n_sub sub-arrays x 2 rows, per device type
    n_sub = res.plan.meta["n_sub"]
    assert res.rings.n_devices == 2 * 2 * (2 * n_sub)
    # the drawn widths are the cell's (both legs)
    p = Bridge(SPEC).params
    wn, ln = _gate_width_um(res.built.gds, "bridge", (93, 44))
    wp, lp = _gate_width_um(res.built.gds, "bridge", (94, 20))
    assert wn == pytest.approx(2 * p["w_n"], rel=1e-6) and ln == pytest.approx(p["l"])
    assert wp == pytest.approx(2 * p["w_p"], rel=1e-6) and lp == pytest.approx(p["l"])
    # sizing: each drain bus (two rows, m2 + m3) carries I_pk / n_sub; recomputed here from the
    # LEF numbers: n_sub is the smallest count whose bus stays below 1/1.1 of its limit
    i_pk = max(math.sqrt(2 * max(0.1, p10()) / SPEC.load_ohm), SPEC.supply_max / SPEC.load_ohm)
    assert res.plan.meta["i_pk_a"] == pytest.approx(i_pk)
    w = res.plan.meta["dbus_um"]
    r2, r3 = checks.layer("met2").rsq, checks.layer("met3").rsq
    s3 = (1 / r3) / (1 / r2 + 1 / r3)

    def util(n):
        i = i_pk / n * 1e3
        return max((1 - s3) * i / (w * checks.layer("met2").j_dc), s3 * i / (w * checks.layer("met3").j_dc))
    assert util(n_sub) * 1.1 <= 1 < util(n_sub - 1) * 1.1


def p10() -> float:
    from chimed.cells.bridge import hand_defaults
    return hand_defaults(SPEC).get("p10_w") or 0.0


@pytest.fixture(scope="module")
def medium():
    return bl.run(SPEC, "medium", steps=("current", "rings"), workdir=_wd("medium"))


def test_medium_clean_checks(medium):
    assert medium.rings.passed
    assert medium.current.passed
    # the medium variant loads its drain bus like the full layout (same share per bus)
    bus = [w for w in medium.current.worst if w.what.endswith("(m2+m3)")]
    assert len(bus) == 1 and 0.5 < bus[0].utilisation <= 1


# narrow_strap, ring_gap, short and open are planted faults of chimed.signoff.faults
# (tests/test_faults.py); ring_contacts and spacing stay here.


@pytest.mark.parametrize("fault,layers", [("ring_contacts", {"licon row", "mcon row"})])
def test_fault_ring_fails_closure_check(fault, layers):
    r = bl.run(SPEC, "small", faults=(fault,), steps=("rings",), workdir=_wd(fault))
    assert not r.rings.passed
    text = " ".join(r.rings.failures)
    for l in layers:
        assert l in text
    # only the nfet rows of leg A's faulty sub-array are open
    assert r.rings.n_devices - r.rings.n_enclosed == 2


def test_fault_spacing_fails_klayout_drc():
    r = bl.run(SPEC, "small", faults=("spacing",), steps=("kdrc",), workdir=_wd("spacing"))
    assert r.kdrc.by_rule.get("m1.2", 0) >= 1


def test_small_clean_lvs_and_drc():
    r = bl.run(SPEC, "small", steps=("kdrc", "mdrc", "lvs"), workdir=_wd("small"))
    assert r.kdrc.clean and r.mdrc.clean
    assert r.lvs.passed, r.lvs.reason


@pytest.mark.parametrize("fault,word", [("missize", "property errors")])
def test_fault_lvs(fault, word):
    r = bl.run(SPEC, "small", faults=(fault,), steps=("lvs",), workdir=_wd(fault))
    assert not r.lvs.passed
    assert word in r.lvs.reason


def test_pex_netlists_simulate(medium):
    """C and R+C extraction of the medium layout: both simulate; C alone leaves the DC on-
    resistance as the schematic's, the R network adds to it (straps, vias, contacts)."""
    gds = medium.built.gds
    pc = pex.extract(gds, "bridge", "c")
    pr = pex.extract(gds, "bridge", "rc")
    b, _, _ = bl.variant(SPEC, "medium")
    assert pc.n_devices == pr.n_devices == 2 * (b.params["nf_n"] + b.params["nf_p"])
    assert pr.n_res > 1000 and pc.n_res == 0
    sch = medium.workdir / "bridge.sch.spice"
    sch.write_text(b.netlist())
    ron = bl.ron_compare(SPEC, {"schematic": sch.resolve(), "pex_c": pc.netlist.resolve(),
                                "pex_rc": pr.netlist.resolve()})
    for k in ("ron_p", "ron_n"):
        assert ron["pex_c"][k] == pytest.approx(ron["schematic"][k], rel=1e-3)
        assert ron["pex_rc"][k] > ron["schematic"][k] * 1.01
