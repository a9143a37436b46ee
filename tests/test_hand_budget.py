"""budget.py: sums, the oscillator equation, liberty parsing, area checks (fake kit)."""
import json
import math
import re
from pathlib import Path

import pytest

from chimed import spec as spec_mod
from chimed.hand import budget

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


OTA = {"source": "test", "gbw": 2e6, "cc": 2e-12, "r_in": 400e3, "c_int": 16e-12}


@pytest.fixture(scope="module")
def sec(tmp_path_factory):
    kit = FakeKit(json.loads(CASE.read_text()))
    return budget.analyze(spec_mod.load("earpiece"), kit,
                          outdir=tmp_path_factory.mktemp("b"), ota=OTA)


def test_sums_equal_components(sec):
    d = sec.derived
    assert d["idle_total"] == pytest.approx(math.fsum(d["idle_current"].values()))
    assert d["area_total"] == pytest.approx(math.fsum(d["area"].values()))
    f = {x.name: x for x in sec.figures}
    assert f["idle current: total (hand)"].value == pytest.approx(d["idle_total"] * 1e6)
    assert f["idle current: total (hand)"].limit == pytest.approx(60.0)
    assert f["area: total (hand)"].limit == pytest.approx(0.25)
    # every budget block has a derived figure with its limit
    s = spec_mod.load("earpiece")
    for k, v in s.budget_current.items():
        assert f[f"idle current: {k}"].limit == pytest.approx(v * 1e6)
    for k, v in s.budget_area.items():
        assert f[f"area: {k}"].limit == pytest.approx(v * 1e6)


def test_oscillator_and_integrator_equations(sec):
    p = budget.PARAMS
    # ramp 2·C·ΔV·f = 0.6 µA; comparators 2 × 2·20 fF·0.9 V/40 ns = 1.8 µA; ladder 1.8 V/2 MΩ
    osc = 2 * 2e-12 * 0.6 * 250e3 + 2 * (2 * 20e-15 * 0.9 / 40e-9) + 1.8 / 2e6
    assert sec.derived["idle_current"]["oscillator"] == pytest.approx(osc)
    gm = 2 * math.pi * 2e6 * 2e-12
    # single-stage fully differential OTA: tail = 2·gm/(gm/Id = 22), plus 25 % for the CMFB
    assert sec.derived["idle_current"]["integrator"] == pytest.approx(2 * gm / 22 * 1.25)


def test_liberty_against_grep():
    cells = budget.liberty_cells()
    txt = budget.LIB.read_text()
    i = txt.index('cell ("sky130_fd_sc_hd__nand2_1")')
    j = txt.index('cell (', i + 10)
    body = txt[i:j]
    area = float(re.search(r"area : ([0-9.]+)", body).group(1))
    leak = float(re.search(r"cell_leakage_power : ([0-9.eE+-]+)", body).group(1))
    assert cells["sky130_fd_sc_hd__nand2_1"]["area"] == pytest.approx(area)
    assert cells["sky130_fd_sc_hd__nand2_1"]["leakage"] == pytest.approx(leak * 1e-9)  # 1nW unit


def test_sheet_resistance_and_density():
    assert 100 < budget.sheet_resistance("res_high_po") < 1000
    assert budget.sheet_resistance("res_xhigh_po") > budget.sheet_resistance("res_high_po")

    class K:
        cap_density = 2.0  # fF/µm²
    assert budget.cap_density(K) == pytest.approx(2e-15)
    K.cap_density = 2e-3  # F/m²
    assert budget.cap_density(K) == pytest.approx(2e-15)


def test_integrator_area_optimum():
    s = spec_mod.load("earpiece")
    kit = FakeKit(json.loads(CASE.read_text()))
    r, a = budget.integrator_area_optimum(s, kit)
    rs = budget.sheet_resistance("res_high_po")

    def area(rin):
        res = 2 * (rin + 4 * rin) / rs * 1.41 ** 2 * 2
        cap = 2 * 1.2 / (2 * math.pi * 25e3 * rin) / 2e-15
        return res + cap
    assert area(r) * 1e-12 == pytest.approx(a)
    assert area(r) < area(r * 1.05) and area(r) < area(r * 0.95)


def test_ota_values_from_prior_section():
    s = spec_mod.load("earpiece")
    kit = FakeKit(json.loads(CASE.read_text()))
    prior = {"ota": {"gbw_hz": 5e6, "dc_gain_db": 70, "r_in": 200e3, "r_fb": 800e3, "c_int": 12e-12}}
    o = budget.ota_values(s, kit, budget.PARAMS, prior)
    assert o["source"] == "ota.py" and o["gbw"] == 5e6 and o["r_fb"] == 800e3
    assert o["cc"] == pytest.approx(1.2e-12)  # the single-stage OTA's own output load
    cur, _ = budget.block_currents(s, kit, 20e-6, budget.PARAMS, o)
    gm = 2 * math.pi * 5e6 * 1.2e-12
    assert cur["integrator"] == pytest.approx(2 * gm / 22 * 1.25)
    assert cur["drivers_bridge"] == 20e-6
