"""Sign-off table and its helpers, checked against independent calculations (no simulation).

* coherent THD / THD+N of synthetic records with known harmonics and noise (closed form)
* A-weighting at the IEC 61672 table values
* the BTL filter's f0 / Q / peaking / −3 dB against a dense numerical sweep of the transfer
  function written out separately here
* Middlebrook's double-injection formula against a loop with known source/load impedances
* segment phases: the concatenation of the generated segment inputs is one continuous sine
* P at 10 % THD+N interpolation on a synthetic power law
* the table: worst corner, margin, pass/fail, Monte Carlo yield and its Clopper–Pearson
  interval (scipy.stats.beta, an independent route), and a failing row making main() exit 1
"""
import json
import math

import numpy as np
import pytest
from scipy import stats

from chimed import spec as spec_mod
from chimed.benches import sys_avg, system
from chimed.signoff import fft, table


def test_thd_coherent_known_harmonics():
    n, cyc, rec = 4096, 3, 3e-3
    t = (np.arange(n) + 0.5) / n * rec
    f0 = cyc / rec
    x = 1.0 * np.sin(2 * np.pi * f0 * t) + 0.01 * np.sin(2 * np.pi * 2 * f0 * t) \
        + 0.003 * np.cos(2 * np.pi * 5 * f0 * t) + 0.002 * np.sin(2 * np.pi * 8 * f0 * t)
    m = fft.thdn_coherent(x, cyc, rec, fmax=7.5 * f0)   # H8 outside the band
    # cell-centred samples of a sine: amplitude × sinc(k/n) — negligible at k ≪ n
    assert m["thd"] == pytest.approx(math.hypot(0.01, 0.003), rel=1e-3)
    # THD+N: an in-band non-harmonic tone adds to THD+N only
    y = x + 0.004 * np.sin(2 * np.pi * (f0 * 4 / 3) * t)   # bin 4, not a harmonic of bin 3
    m2 = fft.thdn_coherent(y, cyc, rec, fmax=7.5 * f0)
    assert m2["thd"] == pytest.approx(m["thd"], rel=1e-6)
    assert m2["thdn"] == pytest.approx(math.sqrt(0.01 ** 2 + 0.003 ** 2 + 0.004 ** 2), rel=1e-3)


# IEC 61672-1 table: nominal frequencies are the exact base-10 ones rounded (20 Hz = 10^1.3)
@pytest.mark.parametrize("f,db", [(10 ** 2, -19.1), (10 ** 3, 0.0), (10 ** 4, -2.5),
                                  (10 ** 1.3, -50.5), (10 ** 3.6, 1.0)])
def test_a_weighting_iec_table(f, db):
    assert 20 * math.log10(fft.a_weight(np.array([f]))[0]) == pytest.approx(db, abs=0.1)


def test_filter_closed_form_against_sweep():
    s = spec_mod.load("earpiece")
    c = sys_avg.filter_calc(s)
    L, C, R = 45e-6, 1.5e-6, s.load_ohm
    # independent: node equations of the differential half circuit written out here
    f = np.linspace(100, 60e3, 600001)
    w = 2 * np.pi * f
    zc = 1 / (1j * w * C)
    zload = zc * (R / 2) / (zc + R / 2)
    h = np.abs(zload / (zload + 1j * w * L))
    assert c["f0"] == pytest.approx(1 / (2 * np.pi * np.sqrt(L * C)), rel=1e-9)
    assert c["f0"] == pytest.approx(19.37e3, rel=2e-3)
    assert c["q_single_ended"] == pytest.approx(1.46, abs=0.01)     # the issue's ≈ 1.5
    assert c["peak"] == pytest.approx(h.max(), rel=1e-5)
    i3 = np.nonzero(h < 1 / np.sqrt(2))[0][0]
    assert c["f3db"] == pytest.approx(f[i3], rel=1e-3)


def test_middlebrook_against_known_loop():
    # return side: controlled source −G·v(node) behind Z_s; forward side: Z_l.  True loop gain
    # at the injection point G·Z_l/(Z_s + Z_l); injection ratios derived in the docstring
    for g, zs, zl in [(10.0, 0.5, 8e5), (3.0 - 2j, 50.0, 100.0), (0.7j, 10.0, 1.0)]:
        tv = g + zs / zl
        ti = (1 + g) * zl / zs
        t = sys_avg.middlebrook(tv, ti)
        assert complex(t) == pytest.approx(g * zl / (zs + zl), rel=1e-9)


def test_segments_concatenate_to_one_sine():
    n, s, k, tc, t0 = 250, 5, 3, 4e-6, 40e-6
    m = n // s
    parts = []
    for j in range(s):
        expr, _ = system.sig_expr([(k, 0.7)], t0, n, tc, j / s)
        tt = t0 + np.linspace(0, m * tc, 1000, endpoint=False)
        parts.append(eval(expr, {"sin": np.sin, "time": tt}))
    x = np.concatenate(parts)
    tau = np.linspace(0, n * tc, 1000 * s, endpoint=False)
    assert np.allclose(x, 0.7 * np.sin(2 * np.pi * k / (n * tc) * tau), atol=1e-9)


def test_p10_interpolation_power_law():
    # THD+N = a·P^3 (steep clipping law): exact in log-log
    a = 0.1 / 0.12 ** 3
    sweep = [{"p_fund": p, "p_load": p, "thdn": a * p ** 3} for p in (0.08, 0.11, 0.15)]
    r = system.p10_interp(sweep)
    assert r["p10"] == pytest.approx(0.12, rel=1e-9)
    assert math.isnan(system.p10_interp(sweep[:1])["p10"])


def _steady(i_total: float) -> dict:
    """A steady idle record's check (chimed/benches/system.py idle_steady): both halves at the
    mean, one edge each way per leg in each of the 6 periods."""
    return {"ok": True, "reasons": [], "window_spread": 0.0, "windows": [i_total, i_total],
            "clean_periods": 6, "periods": 6}


def _fake_results(s, idle_tt=42e-6, thd=(0.0005, 0.0008), psrr=None):
    cs = {"tt_1.80V_27C": 1.8, "ss_1.62V_125C": 1.62}
    res = {"corners": {}, "benches": {"thd1k": {}}, "avg": {"psrr": {}, "mc": {}},
           "pop": {}}
    for (cn, v), th in zip(cs.items(), thd):
        res["corners"][cn] = {"corner_supply": v, "trim": 4, "f_codes": [],
                              "idle": {"fc": 251e3, "i_vddo": 3e-6, "i_vdd": 20e-6,
                                       "i_vddd": 10e-6, "i_vddp": 10e-6, "tri_min": 0.45,
                                       "tri_max": 1.0, "tcm": 0.75, "int_cm": 0.76,
                                       "i_load_rms": 0.0,
                                       "i_total": idle_tt if cn.startswith("tt") else 50e-6}}
        i = res["corners"][cn]["idle"]
        i["steady"] = _steady(i["i_total"])
        i["reltol"] = system.RELTOL_REF      # the reference setting: otherwise no figure
        res["benches"]["thd1k"][cn] = {"thd": th, "thdn": th * 1.1, "gain": 4.0, "f0": 1e3,
                                       "fund_vr": 1.5, "harm_vr": [1e-4] * 19, "thd_vd": th,
                                       "spectrum": [1e-6] * 100, "df": 1e3,
                                       "joint_ratio": 1.0}
    if psrr is not None:
        res["avg"]["mc"] = {"corner": "tt_1.80V_27C", "seed": 1, "psrr_20": psrr,
                            "psrr_1000": psrr}
    return res


def test_table_worst_margin_and_yield():
    s = spec_mod.load("earpiece")
    psrr = [70.0] * 35 + [55.0] * 5
    rows = {r.row.id: r for r in table.evaluate(s, _fake_results(s, psrr=psrr))}
    thd = rows["thd"]
    assert thd.worst == pytest.approx(0.0008)
    assert thd.margin == pytest.approx(0.1 - 0.08)        # % units
    assert thd.passed is True
    assert rows["idle_current"].worst == pytest.approx(50e-6)
    assert rows["idle_current"].margin == pytest.approx(10.0)
    p = rows["psrr_20hz"]
    assert p.yield_ == pytest.approx(35 / 40)
    lo = stats.beta.ppf(0.025, 35, 6)
    hi = stats.beta.ppf(0.975, 36, 5)
    assert p.yield_ci[0] == pytest.approx(lo, rel=1e-6)
    assert p.yield_ci[1] == pytest.approx(hi, rel=1e-6)
    assert p.passed is True                                # 87.5 % ≥ 85 %
    assert rows["core_area"].passed is None                # not measured by these benches
    rows = {r.row.id: r for r in table.evaluate(s, _fake_results(
        s, idle_tt=61e-6, thd=(0.0005, 0.0012), psrr=[70.0] * 33 + [55.0] * 7))}
    assert rows["thd"].passed is False and rows["thd"].extra["worst_corner"] == "ss_1.62V_125C"
    assert rows["idle_current"].passed is False
    assert rows["psrr_20hz"].passed is False               # 82.5 % < 85 %


def test_main_exits_nonzero_on_failure(monkeypatch, tmp_path):
    s = spec_mod.load("earpiece")
    res = _fake_results(s, thd=(0.0005, 0.002), psrr=[70.0] * 40)
    monkeypatch.setattr(table, "collect", lambda spec, form, reuse=False: res)
    monkeypatch.setattr(table, "REPORTS", tmp_path)
    assert table.main(["--config", "earpiece", "--form", "ci", "--schematic-only"]) == 1
    j = json.loads((tmp_path / "signoff" / "earpiece.json").read_text())
    thd = next(r for r in j["rows"] if r["id"] == "thd")
    assert thd["pass"] is False
    md = (tmp_path / "signoff" / "earpiece.md").read_text()
    assert "What fails and why" in md and "`thd`" in md


def test_postlayout_comparison_fails_the_signoff(monkeypatch, tmp_path):
    """A schematic that passes with an extracted core that does not: main exits non-zero, the
    report's extracted-versus-schematic table marks the row, and its JSON twin carries it."""
    s = spec_mod.load("earpiece")
    good = _fake_results(s, thd=(0.0005, 0.0008), psrr=[70.0] * 40)
    bad = json.loads(json.dumps(_fake_results(s, idle_tt=61e-6, thd=(0.0005, 0.0008),
                                              psrr=[70.0] * 40)))
    bad["extraction"] = {"devices": 880, "caps": 9000, "c_total_f": 3e-11, "negative_caps": 0,
                         "probes": ["tri"]}
    cmp = table.pex_comparison(s, good, bad)
    idle = [c for c in cmp if c["name"] == "idle_current"]
    assert idle and any(not c["pass"] for c in idle)
    tt = next(c for c in idle if c["corner"].startswith("tt"))
    assert tt["extracted"] == pytest.approx(61.0) and tt["delta"] > 0
    ok = table.pex_comparison(s, good, json.loads(json.dumps(good)))
    assert ok and all(c["pass"] for c in ok if c["name"] != "core_area")
    monkeypatch.setattr(table, "collect", lambda spec, form, reuse=False: good)
    monkeypatch.setattr(table, "collect_postlayout", lambda spec, form, reuse=False: bad)
    monkeypatch.setattr(table, "layout_figures", lambda spec: {"core_area_mm2": 0.2,
                                                                "bbox_um": [0, 0, 500, 400]})
    monkeypatch.setattr(table, "REPORTS", tmp_path)
    assert table.main(["--config", "earpiece", "--form", "ci"]) == 1
    md = (tmp_path / "signoff" / "earpiece.md").read_text()
    assert "Extracted versus schematic" in md and "**FAIL**" in md.split(
        "Extracted versus schematic")[1]
    j = json.loads((tmp_path / "signoff" / "earpiece.json").read_text())
    assert j["postlayout"]["pass"] is False


@pytest.mark.parametrize("config", spec_mod.configs())
@pytest.mark.parametrize("side", [-1, 1])
def test_idle_all_pins_against_the_budget_sum_one_corner(config, side):
    """"idle current, all pins" judges every corner against the sum of the spec's block budgets
    (earpiece 54 µA, loud 60 µA): one corner planted 0.1 µA above it fails alone, the same 0.1 µA
    below passes, whichever position the corner holds."""
    s = spec_mod.load(config)
    lim = sum(s.budget_current.values())
    names = [c.name for c in s.ci_corners]
    for k in range(len(names)):
        corners = {}
        for j, cn in enumerate(names):
            tot = lim + side * 0.1e-6 if j == k else 0.8 * lim
            corners[cn] = {"idle": {"i_total": tot, "i_vdd": 0.0, "i_vddo": 0.0,
                                    "i_vddd": 0.0, "i_vddp": 0.0, "steady": _steady(tot),
                                    "reltol": system.RELTOL_REF}}
        figs = [f for f in table.bench_figures(s, {"corners": corners})
                if f.name == "idle current, all pins"]
        assert [f.corner for f in figs] == names
        assert all(f.limit == pytest.approx(lim * 1e6) for f in figs)
        failed = [f.corner for f in figs if not f.passed]
        assert failed == ([names[k]] if side > 0 else [])
