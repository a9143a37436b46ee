"""chimed.hand.psrr: checks against closed forms, scipy's binomial intervals and a nodal solve."""
import math

import numpy as np
import pytest
from scipy import stats

from chimed import spec as spec_mod
from chimed.hand import psrr


class FakeKit:
    """Model-card mismatch (toolflow.md): σ = 2.06e-2/sqrt(w·l·mult), high_po ≈ 320 Ω/sq."""

    def res_sigma(self, l_um, mult=1):
        return 2.06e-2 / math.sqrt(1.41 * l_um * mult)

    def res_sheet(self, process="tt", temp=27.0):
        return 320.0

    def res_end(self):
        return 0.0


# --- yield_ci ------------------------------------------------------------------------------
@pytest.mark.parametrize("k,n", [(0, 40), (1, 40), (34, 40), (38, 40), (40, 40), (88, 100),
                                 (5, 7)])
@pytest.mark.parametrize("method,sp", [("clopper-pearson", "exact"), ("wilson", "wilson")])
def test_yield_ci_matches_scipy(k, n, method, sp):
    lo, hi = psrr.yield_ci(k, n, 0.95, method)
    ref = stats.binomtest(k, n).proportion_ci(0.95, method=sp)
    assert lo == pytest.approx(ref.low, abs=1e-9)
    assert hi == pytest.approx(ref.high, abs=1e-9)


def test_yield_ci_hand_worked():
    # all pass: the exact lower bound solves p^n = a/2
    lo, hi = psrr.yield_ci(40, 40, 0.95)
    assert hi == 1.0 and lo == pytest.approx(0.025 ** (1 / 40), rel=1e-12)
    lo, hi = psrr.yield_ci(0, 40, 0.90)
    assert lo == 0.0 and hi == pytest.approx(1 - 0.05 ** (1 / 40), rel=1e-12)
    with pytest.raises(ValueError):
        psrr.yield_ci(5, 4)


def test_prob_mc_passes_matches_binomial():
    for p in (0.8, 0.9, 0.944, 0.99):
        assert psrr.prob_mc_passes(p, 40, 0.85) == pytest.approx(
            stats.binom.sf(33, 40, p), rel=1e-9)  # >= 34 of 40


# --- the model -----------------------------------------------------------------------------
def test_psrr_hand_values():
    # k1 = 4.004, k2 = 4: (1 + 4.002)/(0.5·0.004) = 2501 -> 67.962 dB
    assert float(psrr.psrr_db(4.004, 4.0, "fd")) == pytest.approx(20 * math.log10(2501),
                                                                  abs=1e-9)
    # gain 4, 60 dB: |ε| <= 5/(0.5·4·1000) = 2.5e-3
    assert psrr.eps_max(4.0, 60.0, "fd") == pytest.approx(2.5e-3)
    # se_half_vdd: v_od = (v_n/2)(k1 - k2) -> 1/(0.5·0.004) = 500 -> 53.98 dB; ε_max = 2/(4·1000)
    assert float(psrr.psrr_db(4.004, 4.0, "se_half_vdd")) == pytest.approx(
        20 * math.log10(500), abs=1e-9)
    assert psrr.eps_max(4.0, 60.0, "se_half_vdd") == pytest.approx(5e-4)
    assert math.isinf(psrr.eps_max(4.0, 60.0, "se_tracking"))
    with pytest.raises(ValueError):
        psrr.psrr_db(4.0, 4.1, "nonsense")


def test_fan_formula_limit():
    """Only R_in mismatched, D = 1/2: PSRR -> (R/ΔR)(2A+2)/A (Fan, 001:702) for small ΔR."""
    A, d = 4.0, 1e-4
    rin1, rin2, rfb = 1.0, 1.0 + d, A
    fan = (1 / d) * (2 * A + 2) / A
    got = 10 ** (float(psrr.psrr_db(rfb / rin1, rfb / rin2, "fd")) / 20)
    assert got == pytest.approx(fan, rel=2e-4)


def test_nodal_solve_agrees():
    """Independent DC nodal solve: fully differential OTA (gain A0, CMFB), modulator gain G,
    bridge output common mode forced to v_cm = D·v_n.  At large A0·G the differential output
    must equal the closed form."""
    rin = np.array([100e3, 100.3e3])
    rfb = np.array([400.1e3, 399.8e3])
    vn, D = 1.0, 0.5
    for a0, tol in ((1e9, 1e-6), (1e4, 1e-2)):
        G = 4.0
        # unknowns: x1 x2 vi1 vi2 vo1 vo2
        M = np.zeros((6, 6))
        b = np.zeros(6)
        for i in (0, 1):  # summing-node KCL, input AC-grounded, no DC current in C_int
            M[i, i] = -1 / rin[i] - 1 / rfb[i]
            M[i, 4 + i] = 1 / rfb[i]
        M[2, [2, 3, 0, 1]] = [1, -1, a0, -a0]  # vi1 - vi2 = -A0 (x1 - x2)
        M[3, [2, 3]] = [0.5, 0.5]  # OTA CMFB: integrator output CM fixed (ripple-free)
        M[4, [4, 5, 2, 3]] = [1, -1, -G, G]  # vo1 - vo2 = G (vi1 - vi2)
        M[5, [4, 5]] = [0.5, 0.5]
        b[5] = D * vn
        x = np.linalg.solve(M, b)
        psrr_nodal = 20 * math.log10(vn / abs(x[4] - x[5]))
        assert float(psrr.psrr_db(rfb[0] / rin[0], rfb[1] / rin[1], "fd", D)) == pytest.approx(
            psrr_nodal, abs=20 * math.log10(1 + tol) + 1e-9)


@pytest.mark.parametrize("topology,vref,vin", [("se_half_vdd", 0.5, 0.0),
                                               ("se_tracking", 0.5, 0.5)])
def test_nodal_solve_single_ended(topology, vref, vin):
    """Two single-ended integrators: OTA + input at VCM (ripple vref·v_n), R_in to an input at
    vin·v_n, modulator v_o = D·v_n + G·v_int (leg output averages D·VDD).  Solve at DC."""
    rin = np.array([100e3, 100.3e3])
    rfb = np.array([400.1e3, 399.8e3])
    vn, D, G, a0 = 1.0, 0.5, 3.0, 1e9
    vo = []
    for i in (0, 1):
        # unknowns x, vint, vo: KCL at x; vint = -A0 (x - vref); vo = D vn + G vint
        M = np.array([[-1 / rin[i] - 1 / rfb[i], 0, 1 / rfb[i]],
                      [a0, 1, 0],
                      [0, -G, 1]])
        b = np.array([-vin * vn / rin[i], a0 * vref * vn, D * vn])
        vo.append(np.linalg.solve(M, b)[2])
    vod = abs(vo[0] - vo[1])
    got = float(psrr.psrr_db(rfb[0] / rin[0], rfb[1] / rin[1], topology))
    if topology == "se_tracking":
        assert math.isinf(got) and vod < 1e-6  # only the 1/(A0·G) residue is left
    else:
        assert got == pytest.approx(20 * math.log10(vn / vod), abs=1e-4)


def test_network_topology_and_sigma():
    kit = FakeKit()
    for n in (1, 2, 3):
        net = psrr.network(kit, n, 100e3, 4.0)
        assert net.r_in == pytest.approx(100e3, rel=1e-9)
        assert net.r_fb == pytest.approx(400e3, rel=1e-9)
        assert net.l_um <= 100.0
        # σ of a resistor = model-card σ over its total drawn area
        area_in = 1.41 * net.l_um * n * net.s_in
        assert net.sigma_in == pytest.approx(2.06e-2 / math.sqrt(area_in), rel=1e-9)
        # total area: 5 × R_in area per leg (R_fb = 4 R_in of identical segments), 2 legs;
        # R_in alone has n² · (100 kΩ / 320 Ω/sq) squares of 1.41 µm
        assert net.area_um2 == pytest.approx(2 * 5 * n * n * 1e5 / 320 * 1.41 ** 2, rel=1e-9)


@pytest.mark.parametrize("topology,n_par", [("fd", 1), ("se_half_vdd", 5)])
def test_mc_yield_matches_erf_within_ci(topology, n_par):
    kit = FakeKit()
    net = psrr.network(kit, n_par, 100e3, 4.0)
    emax = psrr.eps_max(4.0, 60.0, topology)
    # closed form written here: σ_ε² = 2(σ_in² + σ_fb²), yield = erf(ε_max/(σ_ε√2))
    s_in = 2.06e-2 / math.sqrt(1.41 * net.l_um * net.s_in * n_par)
    s_fb = 2.06e-2 / math.sqrt(1.41 * net.l_um * net.s_fb * n_par)
    y = math.erf(emax / (math.sqrt(2 * (s_in ** 2 + s_fb ** 2)) * math.sqrt(2)))
    assert 0.7 < y < 0.99  # a point where the test can fail
    n = 40000
    ps = psrr.mc_psrr(net, n, 12345, topology)
    k = int((ps >= 60.0).sum())
    lo, hi = psrr.yield_ci(k, n, 0.999)
    assert lo <= y <= hi


def test_yield_monotonic_in_units():
    kit = FakeKit()
    emax = psrr.eps_max(4.0, 60.0, "fd")
    nets = [psrr.network(kit, n, 100e3, 4.0) for n in range(1, 6)]
    ys = [psrr.yield_erf(t.sigma_eps, emax) for t in nets]
    assert all(b > a for a, b in zip(ys, ys[1:]))
    assert all(b.area_um2 > a.area_um2 for a, b in zip(nets, nets[1:]))
    # a larger gain needs a smaller mismatch
    for t in ("fd", "se_half_vdd"):
        assert psrr.eps_max(8.0, 60.0, t) < psrr.eps_max(4.0, 60.0, t)


def test_analyze_section():
    sp = spec_mod.load("earpiece")
    sec = psrr.analyze(sp, FakeKit(), samples=20000, topology="fd")
    d = sec.derived
    for key in ("input_units", "unit_length_um", "resistor_area_um2", "sigma_ratio"):
        assert key in d
    assert d["psrr_yield"] >= 0.95
    assert all(p.exists() for p in sec.plots)
    assert "(Fan 2023, §4.4)" in sec.text
