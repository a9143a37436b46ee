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
