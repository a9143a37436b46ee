"""chimed.hand.bd: closed-form idle pulse trains against the numpy PWM model, and the closed-loop
effects (delay stretch, comparator offset / A0) against the ngspice loop model."""
import math
from pathlib import Path

import numpy as np
import pytest
import yaml

from chimed import spec as spec_mod
from chimed.hand import bd, ota

C = yaml.safe_load((Path(__file__).parent / "cases" / "hand_bd.yaml").read_text())
ARGS = (C["vdd"], C["r_load"], C["fc"], C["v_tri_pp"])


def test_matched_legs_give_zero_idle_output():
    m = bd.pwm_idle(*ARGS, n=2 ** 18)
    assert np.all(m["vd"] == 0)


@pytest.mark.parametrize("dt", C["delays"])
def test_delay_closed_form_vs_numpy(dt):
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
def test_offset_closed_form_vs_numpy(vos):
    vdd, rl, fc, vpp = ARGS
    m = bd.pwm_idle(*ARGS, vos=vos)
    assert m["mean"] == pytest.approx(vdd * vos / vpp, rel=2e-3)
    cf = bd.offset_closed_form(vdd, rl, fc, vpp, vos)
    assert cf["mean"] == pytest.approx(m["mean"], rel=2e-3)
    assert cf["p_load"] == pytest.approx(m["p_load"], rel=2e-3)
    n = np.arange(1, 12)
    want = bd.offset_lines(vdd, fc, vpp, vos, n)
    assert m["lines"][1:12] == pytest.approx(want, rel=5e-3, abs=1e-3 * want.max())


def test_limits_by_hand():
    s = spec_mod.load("earpiece")
    # offset: dV_out / R_L <= budget, dV_out = V_os (1 + gain)
    assert bd.max_offset_ota(s) == pytest.approx(bd.IDLE_PULSE_BUDGET * 8 / 5)
    a0 = bd.required_a0_db(s, 10e-3)
    assert 10e-3 / 10 ** (a0 / 20) <= bd.max_offset_ota(s) < 10e-3 / 10 ** ((a0 - 1) / 20)


def test_closed_loop_matches_predictions():
    s = spec_mod.load("earpiece")
    d = ota.loop_design(s)
    vdd, fc = s.supply_nom, s.carrier_hz
    k = 1 + (vdd / 2 / (d["r_fb"] * d["c_int"])) / (2 * d["v_tri_pp"] * fc)
    assert bd.loop_delay_factor(s) == pytest.approx(k)
    a0 = 1e3
    r = bd.closed_loop_idle(s, [("t_delay10n", dict(delay_b=10e-9)),
                                ("t_os10m", dict(comp_os_b=10e-3, a0=a0))])
    assert r["t_delay10n"]["vrms"] == pytest.approx(vdd * math.sqrt(2 * k * 10e-9 * fc), rel=0.05)
    assert r["t_os10m"]["mean"] == pytest.approx(10e-3 * (1 + s.gain) / a0, rel=0.05)
