"""bridge.py against independent calculations on a fake kit with known per-µm numbers; on the
kit's own characterisation, every bridge figure with a limit through the unmet gate."""
import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

from chimed import spec as spec_mod
from chimed.hand import bridge

CASE = Path(__file__).parent / "cases" / "hand_fake_kit.json"


class FakeKit:
    """ron = table[process]·1.62/vgs·L/0.15 (so the worst corner ss/1.62 V at L = 0.15 gives the
    table value); qg ∝ L; leakage from the table at 125 °C and 1.98 V (see the JSON)."""

    def __init__(self, d, ron_scale=1.0, leak_scale=1.0):
        self.d, self.s, self.ls = d, ron_scale, leak_scale
        self.cap_density = d["cap_density"]

    def ron_w(self, dev, l, process, temp, vgs):
        return self.s * self.d["ron"][dev][process] * 1.62 / vgs * l / 0.15

    def qg_w(self, dev, l, process, temp):
        return self.d["qg"][dev] * l / 0.15

    def leak_w(self, dev, l, process, temp, vds):
        base = self.d["leak"][dev][f"{l:g}"] * self.d["leak_process"][process]
        return self.ls * base * (1.0 if temp >= 100 else 1e-3) * vds / 1.98

    def cgg_w(self, dev, l, process, temp):
        return self.d["cgg"][dev]

    def cj_w(self, dev, process, temp):
        return self.d["cj"][dev]


@pytest.fixture(scope="module")
def data():
    return json.loads(CASE.read_text())


@pytest.fixture(scope="module")
def kit(data):
    return FakeKit(data)


@pytest.fixture(scope="module")
def ear():
    return spec_mod.load("earpiece")


def loss_indep(w, k, d, vdd, f, p, rl, kdrv, l=0.15):
    """Written separately: switch loss of both legs at output power p (ron_w worst = table at
    L = 0.15; ron and qg ∝ L)."""
    rn, rp = d["ron"]["nfet_01v8"]["ss"] * l / 0.15, d["ron"]["pfet_01v8"]["ss"] * l / 0.15
    qn, qp = d["qg"]["nfet_01v8"] * l / 0.15, d["qg"]["pfet_01v8"] * l / 0.15
    cn, cp = d["cj"]["nfet_01v8"], d["cj"]["pfet_01v8"]
    i2 = p / rl
    cond = i2 * (rn / w + rp / (k * w))
    gate = 2 * f * vdd * (vdd / 1.8) * kdrv * (qn * w + qp * k * w)
    junc = 2 * f * vdd * vdd * (cn * w + cp * k * w)
    return cond + gate + junc


def test_worst_corner_ron_is_table(kit, ear):
    d = bridge.per_um(kit, bridge.worst_corner(ear), 0.15)
    assert d.ron_n == pytest.approx(1000.0)
    assert bridge.worst_corner(ear).name == "ss_1.62V_125C"


def test_optimum_w_is_stationary(kit, data, ear):
    wc = bridge.worst_corner(ear)
    d = bridge.per_um(kit, wc, 0.15)
    for k, kdrv in ((1.0, 1.0), (2.5, 1.3), (1.6, 1.1)):
        w = bridge.optimum_wn(d, k, wc.supply, 250e3, 0.05, 8.0, kdrv)
        h = w * 1e-4
        dp = (loss_indep(w + h, k, data, 1.62, 250e3, 0.05, 8.0, kdrv)
              - loss_indep(w - h, k, data, 1.62, 250e3, 0.05, 8.0, kdrv)) / (2 * h)
        scale = loss_indep(w, k, data, 1.62, 250e3, 0.05, 8.0, kdrv) / w
        assert abs(dp) < 1e-6 * scale
        # closed form of the stated model: W* = sqrt(I²(rn + rp/k) / (2 f V (b_n + k b_p)))
        i2 = 0.05 / 8
        bn = 4.5e-15 * 0.9 * kdrv + 0.8e-15 * 1.62
        bp = 4.0e-15 * 0.9 * kdrv + 1.0e-15 * 1.62
        assert w == pytest.approx(math.sqrt(i2 * (1000 + 2500 / k) / (2 * 250e3 * 1.62 * (bn + k * bp))),
                                  rel=1e-9)


def test_optimum_ratio_by_brute_force(kit, data, ear):
    wc = bridge.worst_corner(ear)
    d = bridge.per_um(kit, wc, 0.15)
    k_code = bridge.optimum_ratio(d, 1.62, 1.2)
    ks = np.linspace(0.5, 5, 901)
    ws = np.geomspace(1e3, 1e6, 3000)
    best = [min(loss_indep(ws, k, data, 1.62, 250e3, 0.05, 8.0, 1.2)) for k in ks]
    assert k_code == pytest.approx(ks[int(np.argmin(best))], abs=0.02)


def _clipped_analytic(a):
    """Describing function of a unit clip and the mean square of the clipped sine (quadrature)."""
    b1 = a * (2 / math.pi) * (math.asin(1 / a) + (1 / a) * math.sqrt(1 - 1 / a ** 2))
    ms = quad(lambda t: min(abs(a * math.sin(t)), 1.0) ** 2, 0, math.pi / 2, limit=200)[0] / (math.pi / 2)
    return b1, ms


def test_thd_factor_against_describing_function():
    r = bridge.thd_power_factor(0.10)
    b1, ms = _clipped_analytic(r["amplitude"])
    thd = math.sqrt(ms - b1 ** 2 / 2) / (b1 / math.sqrt(2))
    assert thd == pytest.approx(0.10, rel=1e-3)
    assert r["factor_total"] == pytest.approx(ms / 0.5, rel=1e-3)
    assert 1.2 < r["factor_total"] < 1.35  # the usual "1.25" rule


def test_p_clip_closed_form():
    assert bridge.p_clip(1.62, 8.0, 1.0) == pytest.approx((1.62 * 8 / 9) ** 2 / 16)


def test_chosen_size_meets_limits_independently(kit, data, ear, tmp_path):
    sec = bridge.analyze(ear, kit, outdir=tmp_path)
    dv = sec.derived
    wn, wp, kdrv, l = dv["w_nfet_um"], dv["w_pfet_um"], dv["k_drv"], dv["l_um"]
    sl = l / 0.15
    assert dv["feasible"]
    # efficiency at 50 mW, worst corner, rest of chip from the budget
    i_rest = sum(v for k, v in ear.budget_current.items() if k != "drivers_bridge")
    loss = loss_indep(wn, wp / wn, data, 1.62, 250e3, 0.05, 8.0, kdrv, l) + 1.62 * i_rest
    eta = 0.05 / (0.05 + loss)
    assert eta == pytest.approx(dv["eta_50mW"], rel=1e-9)
    assert eta >= 0.80
    r = (1000 / wn + 2500 / wp) * sl
    assert dv["ron_n_worst"] + dv["ron_p_worst"] == pytest.approx(r)
    p10 = dv["thd_factor"] * (1.62 * 8 / (8 + r)) ** 2 / 16
    assert p10 >= 0.100 and p10 == pytest.approx(dv["p10_w"])
    # idle current at tt/1.8 V: ron irrelevant, charge per cycle of both legs
    q = 2 * ((4.5e-15 * wn + 4.0e-15 * wp) * sl * kdrv + (0.8e-15 * wn + 1.0e-15 * wp) * 1.8)
    assert q * 250e3 == pytest.approx(dv["i_bridge_idle"], rel=1e-9)
    assert dv["i_bridge_idle"] <= ear.budget_current["drivers_bridge"]
    assert dv["c_gate_total"] == pytest.approx((4.5e-15 * wn + 4.0e-15 * wp) * sl / 1.8)
    assert dv["nf_nfet"] * dv["finger_w_um"] == pytest.approx(wn)
    # figures carry the limits
    f = {x.name: x for x in sec.figures}
    assert f["efficiency at 50 mW (hand)"].passed and f["P_out at 10 % THD+N (hand)"].passed
    # plots: small PNGs
    from matplotlib.image import imread
    for p in sec.plots:
        h, w = imread(p).shape[:2]
        assert (w, h) == (600, 400)
    # trade curve: more width, more idle current, more P10
    tr = dv["tradeoff"]
    assert all(b["i_idle_uA"] > a["i_idle_uA"] and b["p10_mW"] > a["p10_mW"]
               for a, b in zip(tr, tr[1:]))


def test_infeasible_is_reported(data, ear, tmp_path):
    kit = FakeKit(data, ron_scale=6.0)  # six times the on-resistance: 100 mW needs too much W
    sec = bridge.analyze(ear, kit, outdir=tmp_path)
    assert not sec.derived["feasible"]
    assert "cannot be met" in sec.text
    assert any(f.passed is False for f in sec.figures)


# --- leakage ------------------------------------------------------------------------------
def driver_widths_indep(w_load):
    """The driver cell's drawn chain, written separately: 3 stages from a 0.42 µm first nfet,
    pfet 2x, taper u = (w_load / (3 · 0.42))^(1/3), stage k nfet = w_load / u^(4-k) / 3."""
    u = (w_load / (3 * 0.42)) ** (1 / 3)
    return [(max(w_load / u ** (4 - k) / 3, 0.42), 2 * max(w_load / u ** (4 - k) / 3, 0.42))
            for k in (1, 2, 3)]


def test_idle_with_leakage_independent(kit, data, ear):
    """Charge of both legs + ½·2 legs·(leak_n W_n + leak_p W_p) + the chains' leakage, at the
    leakiest corner of the fake kit (ff, 1.98 V, 125 °C: leak_process ff = 1)."""
    wn, wp, kdrv = 2000.0, 4000.0, 1.3
    c = spec_mod.Corner("ff", 1.98, 125.0)
    cd = bridge.corner_data(kit, c, 0.15, 0.15)
    got = bridge.idle_parts(cd, wn, wp, kdrv, 250e3)
    qn, qp, cn, cp = 4.5e-15, 4.0e-15, 0.8e-15, 1.0e-15
    charge = 2 * ((qn * wn + qp * wp) * (1.98 / 1.8) * kdrv + (cn * wn + cp * wp) * 1.98) * 250e3
    ln, lp = 4e-10, 1.3e-7
    drv = sum(ln * a + lp * b for w in (wn, wp) for a, b in driver_widths_indep(w))
    assert got["charge"] == pytest.approx(charge, rel=1e-9)
    assert got["leak_bridge"] == pytest.approx(ln * wn + lp * wp, rel=1e-9)
    assert got["leak_drivers"] == pytest.approx(drv, rel=1e-9)
    assert got["total"] == pytest.approx(charge + ln * wn + lp * wp + drv, rel=1e-9)


def test_worst_idle_corner_in_both_orders(kit, ear):
    """The greatest idle current, whatever the order of the corners (min for max fails)."""
    cds = [bridge.corner_data(kit, c, 0.15, 0.15) for c in ear.all_corners]
    a = bridge.worst_idle(cds, 2000.0, 4000.0, 1.3, 250e3)
    b = bridge.worst_idle(cds[::-1], 2000.0, 4000.0, 1.3, 250e3)
    assert a[0] == b[0] == spec_mod.Corner("ff", 1.98, 125.0)
    least = min(bridge.idle_parts(cd, 2000.0, 4000.0, 1.3, 250e3)["total"] for cd in cds)
    assert a[1]["total"] > 10 * least


def test_length_choice_follows_the_leakage(data, ear):
    """Without leakage the shortest length wins (least R_on and charge per µm); with the fake
    kit's L = 0.15 leakage (130 nA/µm for the pfet) a longer one, and the 0.15 µm option's idle
    at its worst corner, ff 1.98 V 125 °C, is over the budget."""
    quiet = FakeKit(data, leak_scale=0.0)
    assert bridge.leakage_trade(ear, quiet)["choice"]["l_um"] == 0.15
    leaky = FakeKit(data)
    tr = bridge.leakage_trade(ear, leaky)
    assert tr["choice"]["l_um"] > 0.15 and tr["choice"]["feasible"]
    short = next(o for o in tr["options"] if o["l_um"] == 0.15)
    assert not short["feasible"]
    budget = ear.budget_current["drivers_bridge"]
    ch = tr["choice"]
    assert ch["idle"]["total"] <= budget
    assert ch["p10"] >= ear.row("output_power").limit_si
    assert ch["eta50"] >= ear.row("efficiency").limit_si
    # the drawn bridge is the option at the spec's length
    assert tr["drawn"]["l_um"] == ear.design["bridge_l_um"]


def test_drawn_size_idle_with_leakage_independent(data, ear, tmp_path):
    """The drawn size's idle at its worst corner, written out from the fake kit's tables (the
    driver chains at the bridge's length), is within the budget and is the corner's maximum."""
    kit = FakeKit(data)
    dv = bridge.analyze(ear, kit, outdir=tmp_path).derived
    wn, wp, kdrv, l = dv["w_nfet_um"], dv["w_pfet_um"], dv["k_drv"], dv["l_um"]
    assert l == ear.design["bridge_l_um"]

    def idle(c):
        q = 2 * ((4.5e-15 * wn + 4.0e-15 * wp) * l / 0.15 * (c.supply / 1.8) * kdrv
                 + (0.8e-15 * wn + 1.0e-15 * wp) * c.supply) * 250e3
        ln = kit.leak_w("nfet_01v8", l, c.process, c.temperature, c.supply)
        lp = kit.leak_w("pfet_01v8", l, c.process, c.temperature, c.supply)
        drv = sum(ln * a + lp * b for w in (wn, wp) for a, b in driver_widths_indep(w))
        return q + ln * wn + lp * wp + drv
    vals = {c.name: idle(c) for c in ear.all_corners}
    w = max(vals, key=vals.get)
    assert dv["idle_corner"] == w
    assert dv["i_bridge_idle_worst"] == pytest.approx(vals[w], rel=1e-9)
    assert vals[w] <= ear.budget_current["drivers_bridge"]
    assert dv["feasible"]


def test_infeasible_holds_the_idle_budget(data):
    """With no window (loud's 180 mW out of reach inside its idle budget on the fake kit) the
    drawn size is the largest inside the idle budget: idle and η held, P10 missed; two fingers
    more would break the budget."""
    ear = spec_mod.load("loud")
    kit = FakeKit(data)
    sz, ctx = bridge.size(ear, kit)
    assert not sz.feasible
    e = bridge.evaluate(ctx, sz.wn, sz.wp, sz.k_drv)
    budget = ear.budget_current["drivers_bridge"]
    assert e["i_idle_worst"] <= budget
    assert e["eta50"] >= ear.row("efficiency").limit_si
    assert e["p10"] < ear.row("output_power").limit_si
    more = bridge.evaluate(ctx, sz.wn + 2 * bridge.FINGER_UM, sz.k * (sz.wn + 2 * bridge.FINGER_UM),
                           sz.k_drv)
    assert more["i_idle_worst"] > budget * 0.995


@pytest.mark.parametrize("config", spec_mod.configs())
def test_bridge_figures_on_the_kit_through_the_gate(config):
    """The bridge hand analysis on the kit characterisation CI prepares (the short form: every
    process, both extreme temperatures and supplies): every figure with a limit — the drawn
    bridge's idle with leakage at its worst corner, its efficiency and P_out at 10 % THD+N, the
    spec's length against the hand's choice, loud's largest bridge inside its budget — goes
    through the one gate,
    so a miss not on unmet.yaml fails, and a listed one that now passes fails."""
    from chimed import kit, unmet
    sp = spec_mod.load(config)
    figs = [f for f in bridge.analyze(sp, kit.characterize()).figures if f.sense != "info"]
    names = {f.name for f in figs}
    assert {"bridge+driver idle current with leakage, worst corner",
            "P_out at 10 % THD+N (hand)", "efficiency at 50 mW (hand)",
            "bridge length: the spec's against the hand analysis's choice"} <= names, names
    unmet.assert_met(figs, "hand", min_checked=len(figs))
