"""A case just past every gate: each limit kind fails one part in 10⁴ beyond its limit and passes
at the limit itself, on the functions that sign off (results.Figure, the spec's Row.check that
table.evaluate uses, the Monte Carlo yield row, the DRC and LVS parsers and their step figures,
the ring and current-density checks, the area check), and a sense the code does not know is an
error.  The unmet-list gate itself is tested in tests/test_unmet.py."""
from __future__ import annotations

import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from chimed import spec as spec_mod
from chimed.benches import system
from chimed.results import Figure
from chimed.signoff import cellflow, checks, drc, lvs, table

EPS = 1e-4
CASES = Path(__file__).parent / "cases" / "signoff"


def fig(v, lim, sense, **kw):
    return Figure("x", "earpiece", "tt", v, "u", lim, sense, **kw)


# --- results.Figure -----------------------------------------------------------------------------
@pytest.mark.parametrize("lim", [0.1, 60.0, 1.0, 237.5])
def test_figure_max(lim):
    assert fig(lim, lim, "max").passed is True
    assert fig(lim * (1 + EPS), lim, "max").passed is False
    assert fig(lim * (1 - EPS), lim, "max").passed is True


@pytest.mark.parametrize("lim", [45.0, 80.0, 100.0, 1.0])
def test_figure_min(lim):
    assert fig(lim, lim, "min").passed is True
    assert fig(lim * (1 - EPS), lim, "min").passed is False
    assert fig(lim * (1 + EPS), lim, "min").passed is True


def test_figure_range_both_sides():
    lo, hi = 237.5, 262.5
    assert fig(lo, (lo, hi), "range").passed is True
    assert fig(hi, (lo, hi), "range").passed is True
    assert fig(lo * (1 - EPS), (lo, hi), "range").passed is False
    assert fig(hi * (1 + EPS), (lo, hi), "range").passed is False
    assert fig(250.0, [lo, hi], "range").passed is True          # a list is taken as a range
    with pytest.raises(ValueError):
        fig(250.0, (hi, lo), "range")                             # low above high


def test_figure_equal():
    assert fig(1.0, 1.0, "equal").passed is True
    assert fig(1.0 + EPS, 1.0, "equal").passed is False
    assert fig(0.0, 1.0, "equal").passed is False                 # an LVS fail (0 against 1)
    assert fig(8.0 * (1 + 0.01), 8.0, "equal", tol=0.08).passed is True
    assert fig(8.0 * (1 + 0.01 + EPS), 8.0, "equal", tol=0.08).passed is False


def test_figure_nan_and_inf_fail():
    for s, lim in (("max", 1.0), ("min", 1.0), ("range", (0.0, 2.0)), ("equal", 1.0)):
        assert fig(math.nan, lim, s).passed is False
    assert fig(math.inf, 1.0, "min").passed is False


def test_figure_unknown_sense_is_an_error():
    with pytest.raises(ValueError, match="sense"):
        fig(1.0, 1.0, "maximum")
    with pytest.raises(ValueError, match="needs a limit"):
        fig(1.0, None, "max")
    with pytest.raises(ValueError):
        fig(1.0, (0.0, 2.0), "max")                               # a range limit on a max
    assert fig(1.0, None, "info").passed is None


# --- the spec's rows (table.evaluate) -----------------------------------------------------------
S = spec_mod.load("earpiece")


def _res_with(**corner_values):
    """A minimal results dict whose idle bench gives the named values at one corner."""
    idle = {"fc": 250e3, "i_vddo": 3e-6, "i_total": 45e-6}
    idle.update(corner_values)
    # a steady record (chimed/benches/system.py idle_steady): otherwise its averages are no figure
    idle["steady"] = {"ok": True, "reasons": [], "window_spread": 0.0,
                      "windows": [idle["i_total"]] * 2, "clean_periods": 6, "periods": 6}
    # run at the reference solver setting (system.idle_not_reference): otherwise no figure
    idle["reltol"] = system.RELTOL_REF
    return {"corners": {"tt_1.80V_27C": {"corner_supply": 1.8, "idle": idle}}, "benches": {}}


def _row(res, rid):
    return {r.row.id: r for r in table.evaluate(S, res)}[rid]


def test_row_max_just_past():
    lim = S.rows["idle_current"].limit_si
    assert _row(_res_with(i_total=lim), "idle_current").passed is True
    assert _row(_res_with(i_total=lim * (1 + EPS)), "idle_current").passed is False


def test_row_range_just_past_both_sides():
    lo, hi = S.rows["carrier"].limit_si
    assert _row(_res_with(fc=lo), "carrier").passed is True
    assert _row(_res_with(fc=hi), "carrier").passed is True
    assert _row(_res_with(fc=lo * (1 - EPS)), "carrier").passed is False
    assert _row(_res_with(fc=hi * (1 + EPS)), "carrier").passed is False


def test_row_min_just_past():
    row = S.rows["efficiency"]
    lim = row.limit_si
    res = _res_with()
    res["benches"]["efficiency"] = {"tt_1.80V_27C": {"efficiency": lim}}
    assert _row(res, "efficiency").passed is True
    res["benches"]["efficiency"]["tt_1.80V_27C"]["efficiency"] = lim * (1 - EPS)
    assert _row(res, "efficiency").passed is False


def test_row_equal_within_its_one_percent():
    row = S.rows["load"]
    assert row.check(8.0 * 1.01)[0] is True
    assert row.check(8.0 * (1.01 + EPS))[0] is False
    assert row.check(8.0 * (0.99 - EPS))[0] is False
    f = row.figure("earpiece", "tt", 8.0 * (1.01 + EPS))
    assert f.passed is False and f.sense == "equal"


def test_row_unknown_sense_is_an_error():
    import copy
    row = copy.deepcopy(S.rows["thd"])
    row.sense = "at most"
    with pytest.raises(ValueError, match="sense"):
        row.check(0.05e-2)


def test_row_figures_carry_row_limits():
    figs = table.row_figures(S, table.evaluate(S, _res_with()))
    by = {f.name: f for f in figs}
    assert by["idle_current"].limit == S.rows["idle_current"].limit
    assert by["idle_current"].unit == "uA" and by["idle_current"].value == pytest.approx(45.0)
    assert by["carrier"].sense == "range" and by["carrier"].limit == (237.5, 262.5)


# --- the Monte Carlo yield row ------------------------------------------------------------------
def _mc_res(k, n=40):
    lim = S.rows["psrr_20hz"].limit
    s = [lim + 5.0] * k + [lim - 5.0] * (n - k)
    return {"corners": {}, "benches": {},
            "avg": {"mc": {"psrr_20": s, "corner": "tt_1.80V_27C", "seed": S.mc_seed}}}


def test_yield_33_of_40_fails_34_passes():
    assert S.rows["psrr_20hz"].yield_min == 0.85
    assert _row(_mc_res(34), "psrr_20hz").passed is True
    assert _row(_mc_res(33), "psrr_20hz").passed is False
    f = [x for x in table.row_figures(S, table.evaluate(S, _mc_res(33))) if "yield" in x.name]
    assert len(f) == 1 and f[0].passed is False and f[0].limit == 34
    f = [x for x in table.row_figures(S, table.evaluate(S, _mc_res(34))) if "yield" in x.name]
    assert f[0].passed is True


def test_yield_sample_at_the_limit_counts():
    lim = S.rows["psrr_20hz"].limit
    res = _mc_res(0)
    res["avg"]["mc"]["psrr_20"] = [lim] * 34 + [lim * (1 - EPS)] * 6
    assert _row(res, "psrr_20hz").passed is True
    res["avg"]["mc"]["psrr_20"] = [lim] * 33 + [lim * (1 - EPS)] * 7
    assert _row(res, "psrr_20hz").passed is False


def test_yield_needed_samples():
    assert table.yield_samples_needed(40, 0.85) == 34
    assert table.yield_samples_needed(400, 0.85) == 340
    assert table.yield_samples_needed(7, 0.85) == 6        # 5.95 → 6
    assert not table.yield_passes(0, 0, 0.85)               # no samples is not a yield
    with pytest.raises(ValueError):
        table.yield_samples_needed(40, 0.0)


# --- DRC and LVS ------------------------------------------------------------------------------
ONE_ITEM = """<?xml version="1.0" encoding="utf-8"?>
<report-database><categories><category><name>m1.2</name></category></categories>
 <cells><cell><name>TOP</name></cell></cells>
 <items><item><category>'m1.2'</category><cell>TOP</cell><values><value>edge-pair: (0,0;1,0)|(1,0.1;0,0.1)</value></values></item></items>
</report-database>
"""
NO_ITEM = """<?xml version="1.0" encoding="utf-8"?>
<report-database><categories/><cells><cell><name>TOP</name></cell></cells><items/></report-database>
"""


def _drc(text, tmp_path):
    p = tmp_path / "r.lyrdb"
    p.write_text(text)
    counts, first = drc.parse_lyrdb(p)
    return drc.DrcResult(sum(counts.values()), counts, 0.0, p, p, first)


def test_one_drc_item_fails(tmp_path):
    one, none = _drc(ONE_ITEM, tmp_path), _drc(NO_ITEM, tmp_path)
    assert one.total == 1 and not one.clean and none.clean
    assert cellflow.step_passed("kdrc", one) is False and cellflow.step_passed("kdrc", none)
    f = cellflow.step_figures(SimpleNamespace(kdrc=one), "earpiece", ("kdrc",))[0]
    assert f.passed is False
    f = cellflow.step_figures(SimpleNamespace(kdrc=none), "earpiece", ("kdrc",))[0]
    assert f.passed is True


def test_lvs_property_error_fails_though_netgen_says_match_uniquely():
    text = (CASES / "netgen_property.txt").read_text()
    assert "Circuits match uniquely" in text
    ok, reason, _ = lvs.judge(text)
    assert ok is False and "property" in reason
    r = SimpleNamespace(passed=ok, reason=reason)
    f = cellflow.step_figures(SimpleNamespace(lvs=r), "earpiece", ("lvs",))[0]
    assert f.passed is False
    ok, reason, _ = lvs.judge((CASES / "netgen_clean.txt").read_text())
    f = cellflow.step_figures(SimpleNamespace(lvs=SimpleNamespace(passed=ok, reason=reason)),
                              "earpiece", ("lvs",))[0]
    assert f.passed is True


def test_a_step_that_did_not_run_is_not_passed():
    res = SimpleNamespace(kdrc=None, mdrc=None, lvs=None, rings=None, current=None)
    for st in cellflow.ALL_STEPS:
        assert cellflow.step_passed(st, None) is False
    figs = cellflow.step_figures(res, "earpiece", cellflow.ALL_STEPS)
    assert figs and all(f.passed is False for f in figs)
    assert not cellflow.signed_off(res, cellflow.ALL_STEPS)
    clean_drc = SimpleNamespace(total=0)
    res.kdrc = res.mdrc = clean_drc
    res.lvs = SimpleNamespace(passed=True)
    assert not cellflow.signed_off(res, ("kdrc", "mdrc", "lvs", "rings"))   # rings did not run
    res.rings = SimpleNamespace(passed=True)
    assert cellflow.signed_off(res, ("kdrc", "mdrc", "lvs", "rings"))
    with pytest.raises(ValueError):
        cellflow.step_passed("antenna", clean_drc)


def test_cell_and_bridge_and_core_results_count_missing_steps():
    from chimed.cells.bridge_layout import SignoffResult
    from chimed.core_layout import CoreResult
    ok = SimpleNamespace(total=0, passed=True)
    c = cellflow.CellResult("x", None, kdrc=ok, mdrc=ok, lvs=ok, rings=None)
    assert c.clean is False
    c.rings = ok
    assert c.clean is True
    b = SignoffResult("earpiece", "full", None, None, kdrc=ok, mdrc=ok, lvs=ok, rings=ok)
    assert b.clean is False                   # the current-density step did not run
    b.current = ok
    assert b.clean is True
    k = CoreResult(None, kdrc=ok, mdrc=ok, lvs=ok, rings=ok)
    assert k.clean is False
    k.current = ok
    assert k.clean is True


# --- rings and current density -----------------------------------------------------------------
def test_ring_result_one_device_outside_fails():
    r = checks.RingResult(10, 9, [], 1.0)
    assert r.passed is False
    assert checks.RingResult(10, 10, [], 1.0).passed is True
    assert checks.RingResult(0, 0, [], 1.0).passed is False       # nothing found is no pass
    f = cellflow.step_figures(SimpleNamespace(rings=r), "earpiece", ("rings",))
    assert any(x.passed is False for x in f)


def _strap_gds(tmp_path, w_um=2.0, l_um=20.0):
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("strap")
    li = ly.layer(70, 20)                     # met3
    top.shapes(li).insert(db.Box(0, 0, int(l_um * 1000), int(w_um * 1000)))
    p = tmp_path / "strap.gds"
    ly.write(str(p))
    return p


def test_current_density_just_past_fails(tmp_path):
    """A 2 µm met3 strap carrying exactly its LEF current passes; 1.0001× of it fails."""
    w = 2.0
    gds = _strap_gds(tmp_path, w)
    i_max = w * checks.layer("met3").j_dc * 1e-3          # A at utilisation 1
    item = {"what": "test strap", "net": "n", "kind": "strap", "layers": ["met3"],
            "axis": "x", "box": (0, 0, 20000, 2000), "current_a": i_max}
    at = checks.current_density(gds, "strap", [item])
    assert at.max_utilisation == pytest.approx(1.0, rel=1e-9)
    assert at.passed is True
    past = checks.current_density(gds, "strap", [item], scale=1 + EPS)
    assert past.passed is False and past.max_utilisation == pytest.approx(1 + EPS, rel=1e-9)
    f = cellflow.step_figures(SimpleNamespace(current=past), "earpiece", ("current",))[0]
    assert f.passed is False


# --- area ---------------------------------------------------------------------------------------
def test_area_just_past_budget_fails():
    budget = S.budget_area["bias"]                        # m²
    a_um2 = budget * 1e12
    at = cellflow.area_figures("bias", "earpiece", a_um2, (0, 0, 1, 1), budget, "bias")
    past = cellflow.area_figures("bias", "earpiece", a_um2 * (1 + EPS), (0, 0, 1, 1), budget,
                                 "bias")
    assert at[0].passed is True and past[0].passed is False
    two = cellflow.area_figures("deadtime", "earpiece", a_um2 / 2 * (1 + EPS), (0, 0, 1, 1),
                                budget, "deadtime", instances=2)
    assert two[0].sense == "info" and two[1].passed is False
    row = S.rows["core_area"]
    assert row.figure("earpiece", "layout", row.limit_si).passed is True
    assert row.figure("earpiece", "layout", row.limit_si * (1 + EPS)).passed is False
