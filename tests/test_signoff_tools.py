"""Sign-off infrastructure: LEF limits, report parsers, and each tool on tiny hand-made cells.

Expected values come from the files themselves read another way (the tech LEF line by line),
from closed-form arithmetic, or from geometry drawn to violate one rule by construction."""
from __future__ import annotations

import math
import os
from pathlib import Path

import pytest

from chimed.paths import PDK, build_dir
from chimed.signoff import checks, drc, lvs, magic

CASES = Path(__file__).parent / "cases" / "signoff"
TLEF = PDK / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"


def _tag(name: str) -> str:
    return f"{name}_{os.environ.get('PYTEST_XDIST_WORKER', 'w')}"


def _lef_dc(layer: str) -> float:
    """DC average current density of ``layer`` read line by line (independent of the parser)."""
    inside = False
    for line in TLEF.read_text().splitlines():
        s = line.split("#")[0].split()
        if s[:2] == ["LAYER", layer]:
            inside = True
        elif inside and s[:2] == ["END", layer]:
            break
        elif inside and s[:2] == ["DCCURRENTDENSITY", "AVERAGE"]:
            return float(s[2])
    raise AssertionError(f"{layer}: no DCCURRENTDENSITY in {TLEF}")


@pytest.mark.parametrize("gds,lef", [("met1", "met1"), ("met3", "met3"), ("met5", "met5"),
                                     ("mcon", "mcon"), ("via1", "via"), ("via4", "via4")])
def test_tlef_limits_read_from_file(gds, lef):
    lim = checks.layer(gds)
    assert lim.j_dc == pytest.approx(_lef_dc(lef))
    assert lim.temp_c == 90.0  # the LEF comments: "Iavg_max at Tj = 90oC"


def test_strap_utilisation_closed_form():
    # one layer: I / (w J)
    j3 = _lef_dc("met3")
    assert checks.strap_utilisation(["met3"], [2.0], 0.010) == pytest.approx(10 / (2 * j3))
    # m2 + m3 of equal width: currents split by sheet conductance (R_sq from the LEF)
    r2, r3 = checks.layer("met2").rsq, checks.layer("met3").rsq
    i = 0.05
    i3 = i * (1 / r3) / (1 / r2 + 1 / r3)
    i2 = i - i3
    w = 4.0
    expect = max(i2 * 1e3 / (w * _lef_dc("met2")), i3 * 1e3 / (w * j3))
    assert checks.strap_utilisation(["met2", "met3"], [w, w], i) == pytest.approx(expect)
    # the width the sizing helper returns reaches utilisation 1/margin exactly
    ws = checks.strap_width_um(["met2", "met3"], i, 1.1)
    assert checks.strap_utilisation(["met2", "met3"], [ws, ws], i) == pytest.approx(1 / 1.1)


def test_peak_current_independent(tmp_path):
    from chimed import spec
    s = spec.load("specs/earpiece.yaml")
    p = 0.2  # W, above the row's 100 mW: the hand value wins
    pk = checks.peak_current(s, p)
    assert pk.p10_sine == pytest.approx(math.sqrt(2 * 0.2 / 8.0))
    assert pk.clip == pytest.approx(1.98 / 8.0)
    assert pk.value == pytest.approx(max(math.sqrt(0.4 / 8), 1.98 / 8))
    assert checks.peak_current(s, None).p_used_w == pytest.approx(0.100)


# A hand-written KLayout report database (three violations in two rules), written to a
# temporary file at run time: no .lyrdb is tracked (they are DRC outputs, kept in build/).
THREE_ITEMS_LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>hand-written: three violations in two rules</description>
 <categories>
  <category><name>m1.2</name><description>m1.2 : min. m1 spacing : 0.14um</description></category>
  <category><name>li.3</name><description>li.3 : min. li spacing</description></category>
 </categories>
 <cells><cell><name>TOP</name></cell></cells>
 <items>
  <item><tags/><category>'m1.2'</category><cell>TOP</cell><visited>false</visited><multiplicity>1</multiplicity><values><value>edge-pair: (0,0.5;5,0.5)|(5,0.6;0,0.6)</value></values></item>
  <item><tags/><category>'m1.2'</category><cell>TOP</cell><visited>false</visited><multiplicity>1</multiplicity><values><value>edge-pair: (0,1.5;5,1.5)|(5,1.6;0,1.6)</value></values></item>
  <item><tags/><category>'li.3'</category><cell>TOP</cell><visited>false</visited><multiplicity>1</multiplicity><values><value>edge-pair: (0,2;1,2)|(1,2.1;0,2.1)</value></values></item>
 </items>
</report-database>
"""


def test_parse_lyrdb(tmp_path):
    f = tmp_path / "three_items.lyrdb"
    f.write_text(THREE_ITEMS_LYRDB)
    counts, first = drc.parse_lyrdb(f)
    assert counts == {"m1.2": 2, "li.3": 1}
    assert "m1.2" in first


@pytest.mark.parametrize("case,passed,word", [
    ("netgen_clean.txt", True, "match uniquely"),
    ("netgen_property.txt", False, "property errors"),
    ("netgen_short.txt", False, "do not match"),
])
def test_lvs_judge(case, passed, word):
    ok, reason, _ = lvs.judge((CASES / case).read_text())
    assert ok is passed
    assert word in reason


def _two_wires(gap_nm: int, name: str) -> magic.Layout:
    lay = magic.Layout(name)
    c = lay.cell(name)
    c.port("a", "m1", 0, 0, 5000, 500)
    c.port("b", "m1", 0, 500 + gap_nm, 5000, 1000 + gap_nm)
    return lay


@pytest.mark.parametrize("gap_nm,bad", [(140, False), (100, True)])
def test_drc_tools_on_m1_spacing(gap_nm, bad):
    """Two m1 wires 0.14 µm apart are legal (rule m1.2), 0.10 µm apart are not: both Magic and
    the KLayout deck must agree."""
    name = f"wires{gap_nm}"
    b = magic.build(_two_wires(gap_nm, name), build_dir("layout", "tests", _tag(name)))
    k = drc.run(b.gds, name)
    m = magic.drc(b.workdir, name)
    if bad:
        assert k.by_rule.get("m1.2", 0) >= 1
        assert m.total >= 1 and any("met1.2" in w for w in m.by_rule)
    else:
        assert k.total == 0 and m.total == 0


def test_lvs_never_passes_an_unchecked_cell():
    """netgen does not compare a cell without devices ("Not checked"): that must not read as a
    pass (the bridge tests cover real matches, shorts, opens and property errors)."""
    name = "wires_lvs"
    b = magic.build(_two_wires(140, name), build_dir("layout", "tests", _tag(name)))
    r = lvs.run(b.gds, name, f".subckt {name} a b\n.ends {name}\n")
    assert not r.passed
    assert "Not checked" in r.reason


# ---------------------------------------------------------------------------------------------
# Guard-ring closure (checks.guard_rings) on tiny GDS files drawn here with klayout.db: one
# device inside one square tap ring (centre lines 0 … 6.12 µm), li and m1 loops, licon and mcon
# cuts (0.17 µm) on the centre lines at Magic's pitches (licon 0.34 µm, mcon 0.36 µm: 0.17 and
# 0.19 µm between cuts), checked with the default gap_max: ONE missing cut leaves 0.51 / 0.55 µm
# and opens its row.

RING_S, CUT = 6.12, 0.17
PITCH = {"licon": 0.34, "mcon": 0.36}
GDS_L = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
         "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "nwell": (64, 20),
         "nsdm": (93, 44), "psdm": (94, 20), "capm": (89, 44), "cap2m": (97, 44)}
RING_DEVICES = {  # kind -> (layer, box µm) of the device inside the ring; implant drawn around
    "nfet": [("diff", (2, 2, 4, 4)), ("nsdm", (1.875, 1.875, 4.125, 4.125))],
    "resistor": [("poly", (2.3, 1.0, 3.71, 5.0)), ("polyres", (2.3, 1.6, 3.71, 4.4))],
    "mim cap": [("capm", (2, 2, 4, 4))],
    "mim cap2": [("cap2m", (2, 2, 4, 4))],
}
MID = {"licon": (0.0, 3.06), "mcon": (0.0, 3.24)}    # a cut near the middle of the left side


def _ring_cut_centres(cut: str) -> list[tuple[float, float]]:
    n = round(RING_S / PITCH[cut])
    c = [round(k * PITCH[cut], 6) for k in range(n + 1)]
    pts = {(x, y) for x in c for y in (0.0, RING_S)} | {(x, y) for x in (0.0, RING_S) for y in c}
    return sorted(pts)


def _ring_gds(path: Path, device: str, omit=(), m1_loop: bool = True) -> Path:
    """Cell ``T``: the device of RING_DEVICES[device] in a closed p-tap ring; ``omit``: cuts
    (layer, centre) left out; ``m1_loop``: False leaves the m1 loop out."""
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("T")

    def box(name, x0, y0, x1, y1):
        top.shapes(ly.layer(*GDS_L[name])).insert(db.DBox(x0, y0, x1, y1))

    def loop(name, h):
        S = RING_S
        for b in ((-h, -h, S + h, h), (-h, S - h, S + h, S + h), (-h, -h, h, S + h),
                  (S - h, -h, S + h, S + h)):
            box(name, *b)
    loop("tap", 0.25)
    loop("psdm", 0.375)
    loop("li", 0.165)
    if m1_loop:
        loop("met1", 0.145)
    for cut in ("licon", "mcon"):
        for x, y in _ring_cut_centres(cut):
            if (cut, (x, y)) not in omit:
                box(cut, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    for name, b in RING_DEVICES[device]:
        box(name, *b)
    ly.write(str(path))
    return path


def test_ring_cut_pitch_makes_one_missing_cut_an_open_row():
    for cut, p in PITCH.items():
        assert p - CUT <= checks.GAP_MAX_UM < 2 * p - CUT, cut
        assert MID[cut] in _ring_cut_centres(cut)


@pytest.mark.parametrize("device,kind", [("nfet", "nfet"), ("resistor", "resistor"),
                                         ("mim cap", "mim cap"), ("mim cap2", "mim cap")])
def test_ring_closed_passes(tmp_path, device, kind):
    r = checks.guard_rings(_ring_gds(tmp_path / "t.gds", device), "T")
    assert r.passed, r.failures
    assert (r.n_devices, r.n_enclosed) == (1, 1)
    assert tuple(r.by_kind[kind]) == (1, 1)
    assert all(tuple(c) == (0, 0) for k, c in r.by_kind.items() if k != kind)


@pytest.mark.parametrize("device,kind,omit,layer", [
    ("nfet", "nfet", "licon", "licon row"),
    ("nfet", "nfet", "mcon", "mcon row"),
    ("resistor", "resistor", "mcon", "mcon row"),
    ("resistor", "resistor", "licon", "licon row"),
    ("mim cap", "mim cap", "mcon", "mcon row"),
])
def test_ring_missing_one_cut_fails(tmp_path, device, kind, omit, layer):
    """One cut left out in the middle of the left side: the ring's row is open."""
    gds = _ring_gds(tmp_path / "t.gds", device, omit=((omit, MID[omit]),))
    r = checks.guard_rings(gds, "T")
    assert not r.passed
    assert tuple(r.by_kind[kind]) == (1, 0)
    assert len(r.failures) == 1
    assert r.failures[0].startswith(kind + " ") and layer in r.failures[0], r.failures
    # the other rows and loops are closed: only the named one is reported
    assert r.failures[0].endswith("ring not closed in " + layer), r.failures


def test_ring_without_m1_loop_fails_a_mim(tmp_path):
    r = checks.guard_rings(_ring_gds(tmp_path / "t.gds", "mim cap", m1_loop=False), "T")
    assert not r.passed
    assert tuple(r.by_kind["mim cap"]) == (1, 0)
    assert any(f.startswith("mim cap") and f.endswith("in m1") for f in r.failures), r.failures


def test_ring_corners_need_no_contact(tmp_path):
    """Magic's guard rings leave the corner squares without cuts: every cut within 0.4 µm of a
    corner removed, the rows still count as closed; a larger gap_max hides a missing cut."""
    near = tuple((cut, (x, y)) for cut in PITCH for x, y in _ring_cut_centres(cut)
                 if min(x, RING_S - x) <= 0.4 and min(y, RING_S - y) <= 0.4)
    assert len(near) >= 8
    assert checks.guard_rings(_ring_gds(tmp_path / "c.gds", "nfet", omit=near), "T").passed
    gds = _ring_gds(tmp_path / "m.gds", "resistor", omit=(("licon", MID["licon"]),))
    assert not checks.guard_rings(gds, "T").passed
    assert checks.guard_rings(gds, "T", gap_max_um=0.6).passed
