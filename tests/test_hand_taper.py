"""taper.py: classic results of the tapered-buffer model, computed independently."""
import json
import math
from pathlib import Path

import numpy as np
import pytest

from chimed import spec as spec_mod
from chimed.hand import taper

CASE = Path(__file__).parent / "cases" / "hand_fake_kit.json"


class FakeKit:
    def __init__(self, d):
        self.d = d
        self.cap_density = d["cap_density"]

    def ron_w(self, dev, l, process, temp, vgs):
        return self.d["ron"][dev][process] * 1.62 / vgs

    def qg_w(self, dev, l, process, temp):
        return self.d["qg"][dev]

    def cgg_w(self, dev, l, process, temp):
        return self.d["cgg"][dev]

    def cj_w(self, dev, process, temp):
        return self.d["cj"][dev]

    def leak_w(self, dev, l, process, temp, vds):
        """Off-state leakage from the case's table at 125 °C and 1.98 V, 1e-3 of it colder,
        ∝ V_DS (as tests/test_hand_bridge.py's fake kit): the bridge is sized with it."""
        base = self.d["leak"][dev][f"{l:g}"] * self.d["leak_process"][process]
        return base * (1.0 if temp >= 100 else 1e-3) * vds / 1.98


@pytest.fixture(scope="module")
def kit():
    return FakeKit(json.loads(CASE.read_text()))


def delay_grid(f_ratio, gamma):
    """Brute force: the u minimising N(γ+u) with N = ln F / ln u (continuous N)."""
    us = np.linspace(1.5, 8, 200001)
    d = np.log(f_ratio) / np.log(us) * (gamma + us)
    return us[int(np.argmin(d))]


def test_gamma_zero_gives_e():
    assert taper.min_delay_taper(0.0) == pytest.approx(math.e, rel=0.05)
    assert delay_grid(1000.0, 0.0) == pytest.approx(math.e, rel=1e-3)
    # integer chain for F = e^6: six stages of e
    n, ch = taper.best_integer(math.e ** 6, 0.0, "delay")
    assert n == 6 and ch["u"] == pytest.approx(math.e, rel=0.05)


@pytest.mark.parametrize("gamma", [0.3, 0.7, 1.2])
def test_min_delay_with_self_loading(gamma):
    assert taper.min_delay_taper(gamma) == pytest.approx(delay_grid(1000.0, gamma), rel=1e-3)


@pytest.mark.parametrize("f_ratio,gamma", [(300, 0.0), (3000, 0.5), (30000, 1.0)])
def test_pdp_optimum_is_larger_taper(f_ratio, gamma):
    u_pdp = taper.min_pdp_taper(f_ratio, gamma)
    assert u_pdp > taper.min_delay_taper(gamma) * 1.2
    # independent brute force of E·D, E = F + (1+γ)·Σ_{i<N} u^i for continuous N
    us = np.geomspace(1.5, 60, 100001)
    n = np.log(f_ratio) / np.log(us)
    e = f_ratio + (1 + gamma) * (f_ratio - 1) / (us - 1)
    assert u_pdp == pytest.approx(us[int(np.argmin(n * (gamma + us) * e))], rel=2e-3)


def test_chain_sums_stagewise():
    f_ratio, n, g = 2000.0, 4, 0.6
    ch = taper.chain(f_ratio, n, g)
    u = f_ratio ** 0.25
    cap = sum((1 + g) * u ** i for i in range(n))  # stage inputs and their own drains
    assert ch["c_chain"] == pytest.approx(cap)
    delay = sum(g * u ** i / u ** i + u ** (i + 1) / u ** i for i in range(n))
    assert ch["delay"] == pytest.approx(delay)


def test_design_on_fake_kit(kit, tmp_path):
    s = spec_mod.load("earpiece")
    c_l = 15e-12
    d = taper.design(kit, s, c_l)
    c_in = 2.0e-15 + 2 * 1.8e-15
    gamma = (0.8e-15 + 2 * 1.0e-15) / c_in
    assert d["c_in"] == pytest.approx(c_in) and d["gamma"] == pytest.approx(gamma)
    assert d["taper"] ** d["n_stages"] == pytest.approx(c_l / c_in, rel=1e-9)
    widths = d["stage_widths_um"]
    c_chain = sum((1 + gamma) * (2.0e-15 * wn + 1.8e-15 * wp) for wn, wp in widths)
    assert d["c_chain"] == pytest.approx(c_chain, rel=1e-9)
    assert d["overhead"] == pytest.approx(1 + c_chain / c_l)
    assert d["i_driver_idle"] == pytest.approx(2 * c_chain * 1.8 * 250e3)
    assert d["energy_per_edge"] == pytest.approx(0.5 * (c_l + c_chain) * 1.8 ** 2)
    assert d["taper"] > d["min_delay"]["taper"]
    assert d["pdp"] <= d["min_delay"]["pdp"]
    sec = taper.analyze(s, kit, outdir=tmp_path)
    assert sec.plots and sec.plots[0].exists()
    assert sec.derived["n_stages"] >= 1
