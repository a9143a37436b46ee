"""The idle bench's steady-state check (chimed/benches/system.py idle_steady, idle_analyze) and
how the sign-off table judges it (chimed/signoff/table.py): an idle record whose halves disagree,
or in which a leg switches other than once each way per carrier period, is no figure.

Every record here is a small synthetic waveform written for this test (no simulation): a clk
square wave of period TC, both legs high for the middle half of each period (BD at idle), the
four supply currents constant per carrier period, the integrator outputs a carrier ripple in
antiphase over a slow common-mode sine of known amplitude.
"""
from __future__ import annotations

import math

import numpy as np
import pytest

from chimed import spec as spec_mod
from chimed.benches import system
from chimed.ngspice import Result, SimulationError
from chimed.signoff import table
from chimed.spec import Corner

VDD = 1.8
TC = 4e-6
DT = 1e-9                        # sample step: every edge below falls on a sample
N = system.N_IDLE
T_CLK0 = system.T_SETTLE + 0.3 * TC  # the first clk rising edge after T_SETTLE
I_PINS = {"vvdd": 20e-6, "vvddo": 3e-6, "vvddd": 10e-6, "vvddp": 9e-6}
CM_SLOW = 0.02                   # amplitude of the slow common-mode sine (V): p-p 2 × this
CM_SLOW_PERIODS = 3              # its period in carrier periods (N a whole number of them)


def _square(t, start, stop):
    """VDD where start ≤ t < stop (one pulse)."""
    return np.where((t >= start) & (t < stop), VDD, 0.0)


def record(n: int = N, scale=None, glitch=None, missing=None) -> dict:
    """A synthetic idle record (keys as system.load gives them) with n whole carrier periods
    after T_CLK0.  scale[k]: factor on every supply current in period k; glitch = (leg, k): a
    20 ns pulse of the opposite level in that leg's low phase of period k (one extra rising and
    one extra falling edge); missing = (leg, k): the leg stays high from its rise in period k to
    its fall in period k + 1 (one falling edge of period k missing, one rising of k + 1)."""
    t = np.round(np.arange(0.0, T_CLK0 + (n + 0.6) * TC, DT) / DT) * DT
    d = {"time": t}
    k_all = np.floor((t - T_CLK0) / TC)
    phase = (t - T_CLK0) / TC - k_all
    d["v(clk)"] = np.where(phase < 0.5, VDD, 0.0)
    for leg in system.LEGS:
        v = np.where((phase >= 0.25) & (phase < 0.75), VDD, 0.0)
        if glitch and glitch[0] == leg:
            s = T_CLK0 + (glitch[1] + 0.85) * TC
            v = np.maximum(v, _square(t, s, s + 20e-9))
        if missing and missing[0] == leg:
            a = T_CLK0 + (missing[1] + 0.25) * TC
            v = np.maximum(v, _square(t, a, a + 1.5 * TC))
        d[f"v({leg})"] = v
    f = np.ones_like(t)
    for k, x in (scale or {}).items():
        f[k_all == k] = x
    for s, i in I_PINS.items():
        d[f"i({s})"] = -i * f          # a source delivering current: negative branch current
    ripple = 0.05 * np.sin(2 * np.pi * (t - T_CLK0) / TC)
    cm = 0.9 + CM_SLOW * np.sin(2 * np.pi * (t - T_CLK0) / (CM_SLOW_PERIODS * TC) + 0.3)
    d["v(xcore.inta)"], d["v(xcore.intb)"] = cm + ripple, cm - ripple
    d["v(xcore.tri)"] = 0.45 + 0.55 * np.abs(2 * phase - 1)
    d["v(xcore.tcm)"] = np.full_like(t, 0.725)
    d["i(vil)"] = np.zeros_like(t)
    return d


def edges(n: int = N) -> np.ndarray:
    return T_CLK0 + TC * np.arange(n + 1)


def steady(d: dict, n: int = N) -> dict:
    return system.idle_steady(d["time"], d, edges(n), VDD, system.idle_total_current(d))


# --- the check itself ---------------------------------------------------------------------------
def test_steady_record_passes():
    st = steady(record())
    assert st["ok"] is True and st["reasons"] == []
    assert st["clean_periods"] == st["periods"] == N
    for leg in system.LEGS:
        assert st["edges"][leg] == {"rising": [1] * N, "falling": [1] * N}
    assert st["window_spread"] == pytest.approx(0.0, abs=1e-9)
    assert st["i_periods"] == pytest.approx([sum(I_PINS.values())] * N, rel=1e-9)


@pytest.mark.parametrize("leg", system.LEGS)
@pytest.mark.parametrize("fault", ["glitch", "missing"])
def test_an_edge_too_many_or_missing_fails_naming_leg_and_period(leg, fault):
    """One period of one leg wrong, the other leg and the currents clean: not a steady state,
    and the reason names that leg and period (a missing fall also leaves the next period
    without its rise: both periods are named)."""
    k = 2
    st = steady(record(**{fault: (leg, k)}))
    other = next(x for x in system.LEGS if x != leg)
    assert st["ok"] is False
    assert st["edges"][other] == {"rising": [1] * N, "falling": [1] * N}
    e = st["edges"][leg]
    if fault == "glitch":
        assert (e["rising"][k], e["falling"][k]) == (2, 2)
        bad = [k]
    else:
        assert (e["rising"][k], e["falling"][k]) == (1, 0)
        assert (e["rising"][k + 1], e["falling"][k + 1]) == (0, 1)
        bad = [k, k + 1]
    assert st["clean_periods"] == N - len(bad)
    assert len(st["reasons"]) == len(bad)
    for r, j in zip(st["reasons"], bad):
        assert r.startswith(f"{leg} crossed") and f"period {j + 1} of {N}" in r


def _x_for(spread: float) -> float:
    """Factor on the currents of one half that makes |w1 − w2| / mean = spread."""
    return (2 + spread) / (2 - spread)


@pytest.mark.parametrize("high", ["first", "second"])
@pytest.mark.parametrize("side", [-1, 1])
def test_window_spread_at_the_limit(high, side):
    """The two halves' mean currents 1 % of the limit inside it pass, 1 % past it fail, with
    either half the higher one."""
    lim = system.IDLE_SPREAD_MAX
    target = lim * (1 + side * 0.01)
    x = _x_for(target)
    ks = range(N // 2) if high == "first" else range(N // 2, N)
    st = steady(record(scale={k: x for k in ks}))
    assert st["window_spread"] == pytest.approx(target, rel=1e-4)
    w1, w2 = st["windows"]
    assert (w1 > w2) == (high == "first")
    assert st["clean_periods"] == N
    assert st["ok"] is (side < 0)
    if side > 0:
        assert len(st["reasons"]) == 1 and "differ by" in st["reasons"][0]


def test_the_scatter_of_issue_34_fails_clearly():
    """64 against 141 µA between windows (the extracted core of issue 34) is far past the
    limit, and so is the scatter spread over single periods."""
    st = steady(record(scale={k: (141 / 64 if k < N // 2 else 1.0) for k in range(N)}))
    assert st["window_spread"] > 5 * system.IDLE_SPREAD_MAX and st["ok"] is False


def test_int_cm_pp_against_the_waveform():
    """The common mode's peak-to-peak over the record: the slow sine's 2 × CM_SLOW (N periods
    hold whole periods of it; the carrier ripple is in antiphase and cancels), and numpy on the
    same samples."""
    d = record()
    st = steady(d)
    e = edges()
    m = (d["time"] >= e[0]) & (d["time"] <= e[-1])
    cm = (d["v(xcore.inta)"][m] + d["v(xcore.intb)"][m]) / 2
    assert st["int_cm_pp"] == pytest.approx(float(cm.max() - cm.min()), rel=1e-12)
    assert st["int_cm_pp"] == pytest.approx(2 * CM_SLOW, rel=1e-4)


@pytest.mark.parametrize("vec", ["v(outa)", "v(outb)", "v(xcore.inta)", "i(vvddp)"])
def test_a_missing_vector_is_an_error(vec):
    d = record()
    del d[vec]
    with pytest.raises(ValueError) as ei:
        steady(d)
    assert f"no {vec}" in str(ei.value)


@pytest.mark.parametrize("n", [0, 1])
def test_too_few_periods_is_an_error(n):
    d = record()
    with pytest.raises(ValueError, match="at least 2"):
        system.idle_steady(d["time"], d, edges(n), VDD, system.idle_total_current(d))


# --- idle_analyze on a written record ------------------------------------------------------------
def _result(tmp_path, d: dict) -> Result:
    names = list(d)
    np.savetxt(tmp_path / "data.txt", np.column_stack([d[k] for k in names]),
               header=" ".join(names), comments="")
    (tmp_path / "ngspice.log").write_text("")
    return Result("idle_synthetic", {"done": 1.0}, tmp_path / "ngspice.log", 0.0, 0.0, tmp_path)


@pytest.fixture(scope="module")
def spec():
    return spec_mod.load("earpiece")


def _analyze(spec, tmp_path, d):
    st = system.CornerState(Corner("tt", VDD, 27.0))
    return system.idle_analyze(spec, _result(tmp_path, d), st)


def test_idle_analyze_keeps_the_check(spec, tmp_path):
    out = _analyze(spec, tmp_path, record())
    assert out["steady"]["ok"] is True
    assert out["t0"] == pytest.approx(T_CLK0, abs=DT)
    assert len(out["i_periods"]) == N
    # the periods' currents average to the record's figure (equal periods)
    assert np.mean(out["i_periods"]) == pytest.approx(out["i_total"], rel=1e-6)
    assert out["int_cm_pp"] == pytest.approx(2 * CM_SLOW, rel=1e-3)
    assert system.idle_not_steady(out) == ""


def test_idle_analyze_fails_without_outa(spec, tmp_path):
    d = record()
    del d["v(outa)"]
    with pytest.raises(SimulationError, match=r"no v\(outa\)"):
        _analyze(spec, tmp_path, d)


def test_idle_analyze_fails_with_too_few_periods(spec, tmp_path):
    with pytest.raises(SimulationError, match="clk edges"):
        _analyze(spec, tmp_path, record(n=N - 1))


# --- the sign-off table ---------------------------------------------------------------------------
def _res(idle: dict) -> dict:
    return {"corners": {"tt_1.80V_27C": {"corner_supply": VDD, "idle": idle}}, "benches": {}}


def _idle(st: dict | None) -> dict:
    i = {"fc": 250e3, "i_vddo": 3e-6, "i_vdd": 20e-6, "i_vddd": 10e-6, "i_vddp": 9e-6,
         "i_total": 42e-6, "int_cm_pp": 0.04}
    if st is not None:
        i["steady"] = st
    return i


def _figs(spec, idle):
    res = _res(idle)
    rows = {r.row.id: r for r in table.evaluate(spec, res)}
    return rows, {f.name: f for f in table.bench_figures(spec, res)}


def test_table_passes_a_steady_record(spec):
    st = steady(record())
    st.pop("i_periods"), st.pop("int_cm_pp")
    rows, figs = _figs(spec, _idle(st))
    assert rows["idle_current"].passed is True and rows["osc_current"].passed is True
    assert figs["idle current, all pins"].passed is True
    assert figs["idle record: current of its two halves, |w1 − w2| / mean"].passed is True
    assert figs["idle record: carrier periods with one edge each way per leg"].passed is True


@pytest.mark.parametrize("case", ["glitch", "spread", "no check"])
def test_table_fails_a_record_that_is_not_steady(spec, case):
    """Not a steady state (or no check at all): the idle rows and the pin-group figures get no
    value (NaN: FAILED), their notes carry the reason, and a steady-state figure fails."""
    if case == "no check":
        st = None
    else:
        d = record(glitch=("outb", 4)) if case == "glitch" else \
            record(scale={k: _x_for(2 * system.IDLE_SPREAD_MAX) for k in range(N // 2)})
        st = steady(d)
        st.pop("i_periods"), st.pop("int_cm_pp")
    rows, figs = _figs(spec, _idle(st))
    why = {"glitch": "outb crossed", "spread": "differ by",
           "no check": "no steady-state check"}[case]
    for rid in ("idle_current", "osc_current"):
        assert rows[rid].passed is False and math.isnan(rows[rid].values["tt_1.80V_27C"])
        assert why in rows[rid].note
        f = next(f for f in table.row_figures(spec, [rows[rid]]))
        assert f.passed is False and why in f.note
    assert rows["carrier"].passed is True          # the clock's own figure stands
    idle_figs = [f for n, f in figs.items() if n.startswith("idle current")]
    assert idle_figs and all(f.passed is False and why in f.note for f in idle_figs)
    checks = [f for n, f in figs.items() if n.startswith("idle record:") and f.sense != "info"
              and "common mode" not in n]
    assert len(checks) == 2 and any(f.passed is False for f in checks)
    if case == "glitch":
        assert figs["idle record: carrier periods with one edge each way per leg"].value == N - 1
    if case == "spread":
        assert figs["idle record: current of its two halves, |w1 − w2| / mean"].passed is False


def test_total_current_adds_the_block_taps():
    """On the tapped schematic copy the pins' own sources deliver ~nothing and every block has a
    source of its own: the total is the pins' and the taps' currents together (the pin totals
    idle_analyze averages)."""
    d = record()
    taps = [{"vector": "i(v.xcore.vtap_xbias_vdd)"}, {"vector": "i(v.xcore.vtap_xlega_vddp)"}]
    d["i(v.xcore.vtap_xbias_vdd)"] = np.full_like(d["time"], -4e-6)
    d["i(v.xcore.vtap_xlega_vddp)"] = np.full_like(d["time"], -6e-6)
    tot = system.idle_total_current(d, taps)
    assert tot == pytest.approx(np.full_like(d["time"], sum(I_PINS.values()) + 10e-6), rel=1e-12)
    del d["i(v.xcore.vtap_xlega_vddp)"]
    with pytest.raises(ValueError, match="vtap_xlega_vddp"):
        system.idle_total_current(d, taps)


@pytest.mark.parametrize("pp,ok", [(0.0999, True), (0.1001, False), (None, False)],
                         ids=["inside", "just_past", "missing"])
def test_integrator_cm_pp_against_the_specs_limit(spec, pp, ok):
    """The integrator outputs' common-mode p-p at idle is held to stability.cm_loop.idle_cm_pp_max
    (100 mV): just inside passes, just past fails, no value fails."""
    from chimed.signoff.table import steady_figures
    assert spec.cm_loop["idle_cm_pp_max"] == pytest.approx(0.1)
    i = {"steady": {"ok": True, "window_spread": 0.0, "windows": [1e-6, 1e-6],
                    "clean_periods": N, "periods": N, "reasons": []}}
    if pp is not None:
        i["int_cm_pp"] = pp
    f = next(f for f in steady_figures("earpiece", "tt_1.80V_27C", i,
                                       spec.cm_loop["idle_cm_pp_max"])
             if "common mode" in f.name)
    assert f.sense == "max" and f.limit == pytest.approx(100.0) and f.unit == "mV"
    assert bool(f.passed) is ok
