"""chimed.hand.bd: closed-form idle pulse trains and R-L (speaker) currents against the numpy
model and hand formulas written here, and the closed-loop effects (delay stretch, OTA and
comparator offsets, supply power with the inductor) against the ngspice loop model."""
import math
from pathlib import Path

import numpy as np
import pytest
import yaml

from chimed import spec as spec_mod
from chimed.hand import bd, ota

C = yaml.safe_load((Path(__file__).parent / "cases" / "hand_bd.yaml").read_text())
ARGS = (C["vdd"], C["r_load"], C["fc"], C["v_tri_pp"])
R_TOT = C["r_load"] + 2 * C["r_on"]


def _p_delay_hand(vdd, r_tot, l_h, fc, dt):
    """Small-dt R-L delay power, by hand: steps +-dI = VDD dt/L decaying with tau = L/R_tot;
    periodic peak a = dI/(1+e^-x), x = T/(2 tau); energy per pulse VDD dt a (1-e^-x)/2."""
    x = r_tot / (2 * fc * l_h)
    di = vdd * dt / l_h
    a = di / (1 + math.exp(-x))
    return 2 * fc * vdd * dt * a * (1 - math.exp(-x)) / 2, 2 * a


def _p_offset_hand(vdd, r_tot, l_h, fc, v_sw):
    """R-L offset power, by hand (small pulses): pulses of width w = v_sw/(2 VDD fc) at 2 fc; the
    current before a pulse is i0 = dI e^-2h/(1-e^-2h), dI = VDD w/L, h = R_tot/(4 fc L); the supply
    gives VDD w (i0 + dI/2) per pulse, i.e. P = v_sw^2/R_tot * h / tanh(h)."""
    h = r_tot / (4 * fc * l_h)
    w = v_sw / (2 * vdd * fc)
    di = vdd * w / l_h
    i0 = di * math.exp(-2 * h) / (1 - math.exp(-2 * h))
    return 2 * (2 * fc) * vdd * w * (i0 + di / 2) / 2


def test_matched_legs_give_zero_idle_output():
    m = bd.pwm_idle(*ARGS, n=2 ** 18)
    assert np.all(m["vd"] == 0)
    r = bd.rl_response(m, C["vdd"], C["r_load"], C["r_on"], C["l_load"], C["fc"], periods=3)
    assert r["i_rms"] == 0 and r["i_supply"] == 0


@pytest.mark.parametrize("dt", C["delays"])
def test_delay_closed_form_vs_numpy_resistive(dt):
    vdd, rl, fc, _ = ARGS
    m = bd.pwm_idle(*ARGS, dt=dt)
    # by hand: two pulses of +-VDD, width dt, per period
    duty = 2 * dt * fc
    assert m["vrms"] == pytest.approx(vdd * math.sqrt(duty), rel=2e-3)
    assert m["p_load"] == pytest.approx(vdd ** 2 * duty / rl, rel=3e-3)
    assert m["i_supply"] == pytest.approx(vdd * duty / rl, rel=3e-3)
    assert abs(m["mean"]) < 1e-3 * vdd * duty
    cf = bd.delay_closed_form(vdd, rl, fc, dt)
    assert cf["p_load"] == pytest.approx(m["p_load"], rel=3e-3)
    n = np.arange(1, 12)
    want = bd.delay_lines(vdd, fc, dt, n)
    assert m["lines"][1:12] == pytest.approx(want, rel=5e-3, abs=1e-3 * want.max())


@pytest.mark.parametrize("vos", C["offsets"])
def test_offset_closed_form_vs_numpy_resistive(vos):
    vdd, rl, fc, vpp = ARGS
    m = bd.pwm_idle(*ARGS, vos=vos)
    assert m["mean"] == pytest.approx(vdd * vos / vpp, rel=2e-3)
    cf = bd.offset_closed_form(vdd, rl, fc, vpp, vos)
    assert cf["mean"] == pytest.approx(m["mean"], rel=2e-3)
    assert cf["p_load"] == pytest.approx(m["p_load"], rel=2e-3)
    n = np.arange(1, 12)
    want = bd.offset_lines(vdd, fc, vpp, vos, n)
    assert m["lines"][1:12] == pytest.approx(want, rel=5e-3, abs=1e-3 * want.max())


@pytest.mark.parametrize("dt", C["delays"])
def test_delay_rl_closed_form_vs_numpy(dt):
    vdd, rl, fc, _ = ARGS
    lh, ron = C["l_load"], C["r_on"]
    m = bd.pwm_idle(*ARGS, dt=dt)
    r = bd.rl_response(m, vdd, rl, ron, lh, fc)
    p_hand, ipp_hand = _p_delay_hand(vdd, R_TOT, lh, fc, dt)
    # supply (from the switch states) pays the dissipation: energy balance
    assert r["p_supply"] == pytest.approx(r["p_load"] + r["p_switch"], rel=3e-3)
    assert r["p_load"] / r["p_switch"] == pytest.approx(rl / (2 * ron), rel=1e-9)
    # small-dt hand formula (its own error grows as dt/tau: < 1 % at 20 ns)
    assert r["p_supply"] == pytest.approx(p_hand, rel=1.2e-2)
    assert r["i_pp"] == pytest.approx(ipp_hand, rel=1.2e-2)
    assert abs(r["i_mean"]) < 1e-3 * ipp_hand
    # exact closed form
    cf = bd.delay_closed_form_rl(vdd, rl, ron, lh, fc, dt)
    assert cf["p"] == pytest.approx(r["p_supply"], rel=3e-3)
    assert cf["i_supply"] == pytest.approx(r["i_supply"], rel=3e-3)
    assert cf["i_pp"] == pytest.approx(r["i_pp"], rel=3e-3)
    # and it is orders of magnitude below the bare resistor
    assert cf["i_supply"] < 0.05 * bd.delay_closed_form(vdd, rl, fc, dt)["i_supply"]


@pytest.mark.parametrize("vos", C["offsets"])
def test_offset_rl_closed_form_vs_numpy(vos):
    vdd, rl, fc, vpp = ARGS
    lh, ron = C["l_load"], C["r_on"]
    m = bd.pwm_idle(*ARGS, vos=vos)
    r = bd.rl_response(m, vdd, rl, ron, lh, fc)
    v_sw = vdd * vos / vpp                              # switch-node mean, by hand
    assert r["i_mean"] == pytest.approx(v_sw / R_TOT, rel=3e-3)
    assert r["p_supply"] == pytest.approx(r["p_load"] + r["p_switch"], rel=3e-3)
    assert r["p_supply"] == pytest.approx(_p_offset_hand(vdd, R_TOT, lh, fc, v_sw), rel=5e-3)
    # not the bare-resistor V_os*VDD/R
    assert r["p_supply"] < 0.1 * v_sw * vdd / R_TOT
    v_out = m["mean"] * rl / R_TOT                      # across the speaker
    cf = bd.offset_closed_form_rl(vdd, rl, ron, lh, fc, v_out)
    assert cf["p"] == pytest.approx(r["p_supply"], rel=3e-3)
    assert cf["i_dc"] == pytest.approx(r["i_mean"], rel=3e-3)


def test_limits_by_hand():
    s = spec_mod.load("earpiece")
    d = ota.loop_design(s)
    lh, rl, ron = s.load_henry, s.load_ohm, bd.R_ON
    r_tot = rl + 2 * ron
    budget = 1e-6
    assert bd.IDLE_PULSE_BUDGET == budget
    # delay: VDD max, fc max, closed-loop stretch; small-dt formula P = fc VDD^2 dt^2 th / L
    vdd, fc = s.supply_max, s.carrier_hz * (1 + s.carrier_tol)
    k = 1 + (vdd / 2 / (d["r_fb"] * d["c_int"])) / (2 * d["v_tri_pp"] * fc)
    th = math.tanh(r_tot / (4 * fc * lh))
    dt_hand = math.sqrt(budget * vdd * lh / (fc * vdd ** 2 * th)) / k
    assert bd.max_delay_mismatch(s) == pytest.approx(dt_hand, rel=1e-2)
    # offset: VDD min, fc min; P = v_sw^2/R_tot * h/tanh(h), v_sw = v_out R_tot / R_L
    vdd, fc = s.supply_min, s.carrier_hz * (1 - s.carrier_tol)
    h = r_tot / (4 * fc * lh)
    v_sw = math.sqrt(budget * vdd * r_tot * math.tanh(h) / h)
    v_out = v_sw * rl / r_tot
    assert bd.max_output_offset(s) == pytest.approx(v_out, rel=1e-3)
    assert bd.max_offset_ota(s) == pytest.approx(v_out / (1 + s.gain), rel=1e-3)
    a0 = bd.required_a0_db(s, 10e-3)
    assert 10e-3 / 10 ** (a0 / 20) <= bd.max_offset_ota(s) < 10e-3 / 10 ** ((a0 - 1) / 20)
    # the bare-resistor requirement it replaces: V_out/R_L <= budget
    a0r = bd.required_a0_resistive_db(s, 10e-3)
    assert 10e-3 * (1 + s.gain) / 10 ** (a0r / 20) <= budget * rl


def test_closed_loop_matches_predictions():
    s = spec_mod.load("earpiece")
    d = ota.loop_design(s)
    vdd, fc, rl, lh = s.supply_nom, s.carrier_hz, s.load_ohm, s.load_henry
    r_tot = rl + 2 * bd.R_ON
    k = 1 + (vdd / 2 / (d["r_fb"] * d["c_int"])) / (2 * d["v_tri_pp"] * fc)
    assert bd.loop_delay_factor(s) == pytest.approx(k)
    a0 = 1e3
    r = bd.closed_loop_idle(s, [("t_rl_delay10n", dict(delay_b=10e-9)),
                                ("t_rl_otaos1m", dict(ota_os_b=1e-3)),
                                ("t_r_delay10n", dict(delay_b=10e-9, lload=0.0)),
                                ("t_os10m", dict(comp_os_b=10e-3, a0=a0))],
                            subdir="test/hand_bd")
    # speaker load, delay: supply power = dissipation; P = hand formula at the stretched delay
    # (ngspice comes out ~2 % lower at a 0.2 ns step, 4 % at 0.5 ns)
    rd = r["t_rl_delay10n"]
    assert rd["p_supply"] == pytest.approx(rd["p_diss"], rel=1e-2)
    p_hand, ipp_hand = _p_delay_hand(vdd, r_tot, lh, fc, k * 10e-9)
    assert rd["p_supply"] == pytest.approx(p_hand, rel=0.05)
    assert rd["il_pp"] == pytest.approx(ipp_hand, rel=0.05)
    # speaker load, OTA offset 1 mV on one leg: x (1 + gain) at the output, P ~ V^2 R_tot / R^2
    ro = r["t_rl_otaos1m"]
    assert abs(ro["v_out"]) == pytest.approx(1e-3 * (1 + s.gain), rel=0.02)
    assert abs(ro["il_mean"]) == pytest.approx(abs(ro["v_out"]) / rl, rel=1e-3)
    v_sw = abs(ro["v_out"]) * r_tot / rl
    assert ro["p_supply"] == pytest.approx(_p_offset_hand(vdd, r_tot, lh, fc, v_sw), rel=0.03)
    assert ro["i_supply"] < 0.01 * abs(ro["v_out"]) / rl
    # bare resistor, delay: pulses of VDD R_L/R_tot, width k*dt, twice per period
    assert r["t_r_delay10n"]["vrms"] == pytest.approx(
        vdd * rl / r_tot * math.sqrt(2 * k * 10e-9 * fc), rel=0.05)
    # comparator offset divided by A0, times the noise gain
    assert r["t_os10m"]["v_out"] == pytest.approx(10e-3 * (1 + s.gain) / a0, rel=0.05)
