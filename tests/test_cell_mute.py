"""Mute attenuator: the short form passes; the measured attenuation per code agrees with a
separately written ladder calculation (kit sheet and head resistance, segment geometry, R_in
load); a shorted ladder resistor fails the code-error limit."""
import math

import pytest

from chimed import unmet
from chimed import kit, spec
from chimed.benches import mute_bench
from chimed.cells import check_no_ideal
from chimed.cells.mute import Mute


@pytest.fixture(scope="module")
def s():
    return spec.load("earpiece")


def ladder_atten_db(params, r_sheet, r_end):
    """Independent: series ladder of segments (l, n parallel), tap k Thevenin into R_load."""
    rs = [(r_sheet * l / 1.41 + r_end) / n for l, n in params["segments"]]
    total = sum(rs)
    out = {}
    for k in range(1, 16):
        below = sum(rs[:k])
        v_open = below / total
        r_th = below * (total - below) / total
        out[k] = -20 * math.log10(v_open * params["r_load"] / (params["r_load"] + r_th))
    return out


def test_netlist(s):
    m = Mute(s)
    text = m.netlist()
    check_no_ideal(text, "mute")
    n_res = sum(n for _, n in m.params["segments"]) * 2
    assert text.count("sky130_fd_pr__res_high_po_1p41") == n_res


def test_shared_wells(s):
    """body_mode shared: per side one p-well body and one n-well body for all gates, each set
    by a cross-coupled pair between the side's input and cm (min for the p-well, max for the
    n-well): 4 well nets, no per-gate body switch."""
    from chimed.signoff import rowlayout as rl
    sub = rl.parse_subckt(Mute(s).netlist(), "mute")
    d = sub.devices
    bodies = {x.nets[3] for x in d.values() if x.kind in "np"} - {"vss", "vdd"}
    assert bodies == {"bnp", "bnn", "bpp", "bpn"}
    assert not [n for n in d if n.startswith(("bna", "bnb", "bpa", "bpb"))]
    for side in "pn":
        assert d[f"sna{side}"].nets == [f"bn{side}", "cm", f"in{side}", f"bn{side}"]
        assert d[f"snb{side}"].nets == [f"bn{side}", f"in{side}", "cm", f"bn{side}"]
        assert d[f"spa{side}"].nets == [f"bp{side}", "cm", f"in{side}", f"bp{side}"]
        assert d[f"spb{side}"].nets == [f"bp{side}", f"in{side}", "cm", f"bp{side}"]
        tgs = [x for n, x in d.items() if n.startswith((f"tn{side}", f"tp{side}"))]
        assert len(tgs) == 32 and {x.nets[3] for x in tgs} == {f"bn{side}", f"bp{side}"}


@pytest.fixture(scope="module")
def short_form(s):
    return mute_bench.run(s, tag="t_")


def test_short_form_passes(short_form):
    unmet.assert_met(short_form, "cell:mute", min_checked=10)


def test_attenuation_matches_ladder(short_form, s):
    k = kit.characterize()
    c = s.ci_corners[0]
    want = ladder_atten_db(Mute(s).params, k.res_sheet(c.process, c.temperature),
                           k.res_end(c.process, c.temperature))
    for code in range(1, 16):
        got = next(f for f in short_form if f.name == f"attenuation code {code}"
                   and f.corner == c.name).value
        assert got == pytest.approx(want[code], abs=0.3), code


def test_shorted_resistor_fails(s):
    cell = Mute(s, shorted=[2])
    c = s.ci_corners[0]
    figs = mute_bench.run(s, [c], cell=cell, tag="t_short_")
    f = next(f for f in figs if f.name == "largest code error (codes 1–15)")
    assert f.passed is False, f.value
