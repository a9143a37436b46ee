"""Kit data against independent references: separately written ngspice decks (other sizes,
other drives, Ohm's law), closed-form junction/oxide arithmetic on the sky130 model-card
parameters, and the model card's stated mismatch coefficients.

The short characterisation is shared by the session (and by later sessions through the deck-hash
cache in build/shared/kit/cache); the independent decks run in parallel in one go (~10 s).
"""
from __future__ import annotations

import math
from pathlib import Path

import pytest

from chimed import kit, ngspice
from chimed.kit import decks as kdecks
from chimed.render import render_string

CASES = Path(__file__).resolve().parent / "cases"
EPS0 = 8.854e-12

# sky130 model-card values (libs.tech/combined/continuous/), the independent references:
CARD = {
    # models_fet.spice, nshort_model (nfet_01v8), tt: sw_nsd_pw_cj = 1.35e-3 F/m^2
    "cj": 1.35e-3, "mj": 0.44, "pb": 0.729,
    "cjsw": 3.67354204e-11, "mjsw": 9e-4, "pbsw": 0.2,
    "cjswg": 2.38232788e-10, "mjswg": 0.8, "pbswg": 0.95578,
    "toxe": 4.148e-9,
    "res_mm": 2.06e-2,   # models_global.spice sw_mm_sky130_fd_pr__res_high_po
    "cap_mm": 4.7e-3,    # models_global.spice sw_mm_cmim
    "cap_ca": 2e-15,     # parameters_cap_nom.spice sw_cap_mim_ca [F/um^2]
}


def q_junction(c0: float, pb: float, m: float, v: float) -> float:
    """Charge of a junction of zero-bias capacitance c0 reverse-biased from 0 to v."""
    return c0 * pb / (1 - m) * ((1 + v / pb) ** (1 - m) - 1)


@pytest.fixture(scope="session")
def data():
    return kit.characterize(full=False)


@pytest.fixture(scope="session")
def checks(data):
    """The independent deck at tt/27 and ss/125 (MEAS dict per corner)."""
    tmpl = (CASES / "kit_check.cir.j2").read_text()
    todo = {}
    for proc, t in (("tt", 27.0), ("ss", 125.0)):
        vd = data.vth("nfet", 1.0, proc, t) + 0.3
        todo[(proc, t)] = render_string(tmpl, lib=ngspice.lib_line(proc), process=proc,
                                        temp=f"{t:g}", vdiode=f"{vd:.6f}")
    res = ngspice.run_many([(f"check_{p}_{t:g}", d) for (p, t), d in todo.items()],
                           subdir="kit_test",
                           expect=("r400", "r150", "von", "idiode", "qg2", "vd2", "qba", "qbb"))
    return {k: r.meas for k, r in zip(todo, res)}


CORNERS = [("tt", 27.0), ("ss", 125.0)]


@pytest.mark.parametrize("corner", CORNERS)
def test_res_sheet_ohms_law(data, checks, corner):
    m = checks[corner]
    p, t = corner
    # a 400 um resistor is 284 squares: the end resistance is <0.3 % of it
    assert data.res_sheet(p, t) * 400 / 1.41 == pytest.approx(m["r400"], rel=0.02)
    # the full line (sheet + end) predicts a 150 um resistor, not among the fitted lengths
    r150 = data.res_sheet(p, t) * 150 / 1.41 + data.res_end(p, t)
    assert r150 == pytest.approx(m["r150"], rel=0.002)


def test_res_sheet_band_and_tc(data):
    # model card: 325 ohm/sq nominal, tc1 = 0.514e-3/K (tnom 30)
    assert 300 < data.res_sheet("tt", 27) < 350
    ratio = data.res_sheet("tt", 125) / data.res_sheet("tt", -40)
    assert ratio == pytest.approx((1 + 0.514e-3 * 95 + 1.22e-6 * 95 ** 2)
                                  / (1 + 0.514e-3 * -70 + 1.22e-6 * 70 ** 2), rel=0.01)
    assert data.res_sheet("ll", 27) < data.res_sheet("tt", 27) < data.res_sheet("hh", 27)


def test_ron_sane_and_ordered(data):
    r = {p: data.ron_w("nfet", 0.15, p, 27, 1.8) for p in ("ss", "tt", "ff")}
    assert 300 < r["tt"] < 3000
    assert r["ss"] > r["tt"] > r["ff"]
    assert data.ron_w("pfet", 0.15, "tt", 27, 1.8) > 2 * r["tt"]
    # more gate drive, less resistance; longer channel, more
    assert data.ron_w("nfet", 0.15, "tt", 27, 1.98) < r["tt"] < data.ron_w("nfet", 0.15, "tt", 27, 1.62)
    assert data.ron_w("nfet", 0.25, "tt", 27, 1.8) > data.ron_w("nfet", 0.15, "tt", 27, 1.8)
    # interpolation lies between its neighbours
    mid = data.ron_w("nfet", 0.15, "tt", 27, 1.71)
    assert r["tt"] < mid < data.ron_w("nfet", 0.15, "tt", 27, 1.62)


@pytest.mark.parametrize("corner", CORNERS)
def test_ron_other_width_current_driven(data, checks, corner):
    # 50 um / 10 fingers with 1 mA forced into the drain: V/I * W
    ron = checks[corner]["von"] / 1e-3 * 50
    assert data.ron_w("nfet", 0.15, *corner, 1.8) == pytest.approx(ron, rel=0.05)


@pytest.mark.parametrize("corner", CORNERS)
def test_qg_independent_2mm_switch(data, checks, corner):
    m = checks[corner]
    assert m["vd2"] < 0.02 * 1.8  # the 2 mm switch did switch its drain
    assert data.qg_w("nfet", 0.15, *corner) * 2000 == pytest.approx(abs(m["qg2"]), rel=0.05)


def test_miller_adds_charge(data):
    for dev in ("nfet", "pfet"):
        for l in kdecks.SW_L:
            for p, t in data.corners:
                assert data.qg_w(dev, l, p, t) > data.cgg_w(dev, l, p, t) * 1.8


def test_cgg_oxide_closed_form(data):
    """dCgg/dL is the oxide capacitance times the part of the 1.8 V swing above threshold."""
    cox = 3.9 * EPS0 / CARD["toxe"] * 1e-12  # F/um^2
    dcdl = (data.cgg_w("nfet", 0.25, "tt", 27) - data.cgg_w("nfet", 0.15, "tt", 27)) / 0.10
    vt = data.vth("nfet", 0.5, "tt", 27)
    assert dcdl == pytest.approx(cox * (1.8 - vt) / 1.8, rel=0.2)


def test_cj_closed_form(data, checks):
    """nfet drain junction, tt/27: area + field sidewall + gate-edge terms of the model card."""
    g = kdecks.fet_geometry(kdecks.SW_W, kdecks.SW_NF)
    w = kdecks.SW_W
    q = (q_junction(CARD["cj"] * g["ad"] * 1e-12, CARD["pb"], CARD["mj"], 1.8)
         + q_junction(CARD["cjsw"] * (g["pd"] - w) * 1e-6, CARD["pbsw"], CARD["mjsw"], 1.8)
         + q_junction(CARD["cjswg"] * w * 1e-6, CARD["pbswg"], CARD["mjswg"], 1.8))
    assert data.cj_w("nfet", "tt", 27) == pytest.approx(q / 1.8 / w, rel=0.03)
    # separately simulated: the area part alone (ad 16.5 vs 0 um^2, all else equal)
    m = checks[("tt", 27.0)]
    qa = q_junction(CARD["cj"] * 16.5e-12, CARD["pb"], CARD["mj"], 1.8)
    assert abs(m["qba"] - m["qbb"]) == pytest.approx(qa, rel=0.03)
    # and the total drain charge of the off device holds more than the junction
    assert data.cdoff_w("nfet", "tt", 27) > data.cj_w("nfet", "tt", 27)


@pytest.mark.parametrize("corner", CORNERS)
def test_vth_kp_predict_other_device(data, checks, corner):
    # diode nfet W/L = 20/1 at Vgs = Vth + 0.3 V: square law with the kit's kp
    kp = data.kp("nfet", 1.0, *corner)
    assert checks[corner]["idiode"] == pytest.approx(kp / 2 * 20 / 1 * 0.3 ** 2, rel=0.2)
    assert 0.3 < data.vth("nfet", 1.0, *corner) < 0.9
    assert 0.5 < data.vth("pfet", 1.0, *corner) < 1.3


def test_cap_density(data):
    assert data.cap_density("tt") == pytest.approx(CARD["cap_ca"], rel=0.01)
    # C = Ca (W + 0.15)(L + 0.15): perimeter term Ca * 0.075 um
    assert data.cap_perimeter("tt") == pytest.approx(CARD["cap_ca"] * 0.075, rel=0.05)


def test_mismatch_against_model_card(data):
    assert data.res_A == pytest.approx(CARD["res_mm"], rel=0.30)
    assert data.res_A_body == pytest.approx(CARD["res_mm"], rel=0.15)
    assert data.cap_A == pytest.approx(CARD["cap_mm"], rel=0.30)
    # parallel segments: sigma falls as 1/sqrt(mult)
    assert data.res_sigma(20, 4) == pytest.approx(data.res_sigma(20, 1) / 2, rel=1e-9)
    assert data.cap_sigma(10, 10, 4) == pytest.approx(data.cap_sigma(20, 20, 1), rel=1e-9)


def test_dict_round_trip(data):
    k2 = kit.KitData.from_dict(data.to_dict())
    assert k2.ron_w("pfet_01v8", 0.18, "ss", 100.0, 1.7) == data.ron_w("pfet", 0.18, "ss", 100.0, 1.7)
    assert k2.res_sigma(15) == data.res_sigma(15)
    assert k2.corners == data.corners


def test_refuses_unmeasured(data):
    with pytest.raises(ValueError):
        data.ron_w("nfet", 0.15, "tt", 150.0, 1.8)
    with pytest.raises(KeyError):
        data.qg_w("nfet", 0.15, "xx", 27.0)


def test_fet_geometry():
    g = kit.fet_geometry(100, 20)  # 10 shared drain strips of 5 x 0.33 um
    assert g["ad"] == pytest.approx(10 * 5 * 0.33)
    assert g["pd"] == pytest.approx(10 * 2 * (5 + 0.33))
    assert g["as"] == pytest.approx(9 * 5 * 0.33 + 2 * 5 * 0.31)


def test_cache_resimulates_when_deck_changes(data, monkeypatch):
    calls = []

    class Ran(Exception):
        pass

    def spy(decks, *a, **k):
        calls.append([d for _, d in decks])
        raise Ran

    monkeypatch.setattr(ngspice, "run_many", spy)
    kit.characterize()          # unchanged decks: served from the cache
    assert calls == []
    real = kdecks.render
    monkeypatch.setattr(kdecks, "render",
                        lambda t, **p: real(t, **p) + "* template edited\n")
    with pytest.raises(Ran):
        kit.characterize()      # edited template: new hash, simulates again
    assert calls and all("* template edited" in d for d in calls[0])


# --- off-state leakage -------------------------------------------------------------------
# (process, temperature, pfet L, pfet |V_DS|, nfet L, nfet V_DS): the leakiest pfet of the kit
# (ff, 125 degC, L = 0.15, 1.98 V), a longer pfet at fs, and a cold point where it is tiny
LEAK_POINTS = [("ff", 125.0, 0.15, 1.98, 0.15, 1.98), ("fs", 125.0, 0.18, 1.8, 0.25, 1.62),
               ("sf", 27.0, 0.25, 1.62, 0.18, 1.8)]


@pytest.fixture(scope="session")
def leak_checks():
    tmpl = (CASES / "kit_leak_check.cir.j2").read_text()
    decks = [(f"leak_{p}_{t:g}", render_string(tmpl, lib=ngspice.lib_line(p), process=p,
                                               temp=f"{t:g}", lp=lp, vp=vp, ln=ln, vn=vn))
             for p, t, lp, vp, ln, vn in LEAK_POINTS]
    res = ngspice.run_many(decks, subdir="kit_test", expect=("ip", "in"))
    return [r.meas for r in res]


@pytest.mark.parametrize("k", range(len(LEAK_POINTS)))
def test_leakage_single_device_operating_point(data, leak_checks, k):
    """leak_w at a grid point against an op of a device of twice the width: a factor of 2, a
    sign, a swapped device or a swapped V_DS/L axis cannot pass (the values span decades)."""
    p, t, lp, vp, ln, vn = LEAK_POINTS[k]
    m = leak_checks[k]
    assert data.leak_w("pfet", lp, p, t, vp) == pytest.approx(m["ip"], rel=0.03)
    assert data.leak_w("nfet", ln, p, t, vn) == pytest.approx(m["in"], rel=0.03)


def test_leakage_falls_with_length_and_rises_with_heat(data):
    for p in ("tt", "ss", "ff", "sf", "fs"):
        for dev in ("nfet", "pfet"):
            hot = [data.leak_w(dev, l, p, 125.0, 1.98) for l in kdecks.SW_L]
            assert hot[0] > hot[1] > hot[2], (p, dev, hot)
            assert data.leak_w(dev, 0.15, p, 125.0, 1.98) > data.leak_w(dev, 0.15, p, 27.0, 1.98)
    # the measured point: the ff pfet at L = 0.15, 125 degC, 1.98 V leaks ~134 nA/um
    assert data.leak_w("pfet", 0.15, "ff", 125.0, 1.98) == pytest.approx(134e-9, rel=0.05)


def test_leakage_interpolates_the_logarithm(data):
    a = data.leak_w("pfet", 0.15, "ff", 125.0, 1.98)
    b = data.leak_w("pfet", 0.18, "ff", 125.0, 1.98)
    mid = data.leak_w("pfet", 0.165, "ff", 125.0, 1.98)
    assert mid == pytest.approx(math.sqrt(a * b), rel=1e-9)
    with pytest.raises(ValueError):
        data.leak_w("pfet", 0.3, "ff", 125.0, 1.98)
    with pytest.raises(ValueError):
        data.leak_w("pfet", 0.15, "ff", 125.0, 2.2)
