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


def record(n: int = N, scale=None, glitch=None, missing=None, tc: float = TC) -> dict:
    """A synthetic idle record (keys as system.load gives them) with n whole carrier periods
    after T_CLK0.  scale[k]: factor on every supply current in period k; glitch = (leg, k): a
    20 ns pulse of the opposite level in that leg's low phase of period k (one extra rising and
    one extra falling edge); missing = (leg, k): the leg stays high from its rise in period k to
    its fall in period k + 1 (one falling edge of period k missing, one rising of k + 1).
    tc: the carrier period (TC unless given; the first clk edge then 0.3 tc after T_SETTLE)."""
    TC, T_CLK0 = tc, system.T_SETTLE + 0.3 * tc      # noqa: N806 (this record's own)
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
def _result(tmp_path, d: dict, deck: str | None = None) -> Result:
    """The record written as a run's output; ``deck``: the deck.cir beside it (by default the
    control line of the system benches' template at the reference reltol; None writes none)."""
    names = list(d)
    np.savetxt(tmp_path / "data.txt", np.column_stack([d[k] for k in names]),
               header=" ".join(names), comments="")
    (tmp_path / "ngspice.log").write_text("")
    if deck is not None:
        (tmp_path / "deck.cir").write_text(deck)
    return Result("idle_synthetic", {"done": 1.0}, tmp_path / "ngspice.log", 0.0, 0.0, tmp_path)


def _deck(reltol) -> str:
    return (".option method=gear klu\n.control\n* a .option reltol line in the netlist did not "
            f"take effect\noption reltol={reltol} abstol=1e-10 vntol=1e-05 trtol=7\n"
            "tran 1e-09 5e-05 0 5e-09 uic\n.endc\n")


@pytest.fixture(scope="module")
def spec():
    return spec_mod.load("earpiece")


def _analyze(spec, tmp_path, d, deck: str | None = _deck(system.RELTOL_REF)):
    st = system.CornerState(Corner("tt", VDD, 27.0))
    return system.idle_analyze(spec, _result(tmp_path, d, deck), st)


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
         "i_total": 42e-6, "int_cm_pp": 0.04, "reltol": system.RELTOL_REF}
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


@pytest.mark.parametrize("pp,ok", [(0.09999, True), (0.10001, False), (None, False)],
                         ids=["inside", "just_past", "missing"])
def test_integrator_cm_pp_against_the_specs_limit(spec, pp, ok):
    """The integrator outputs' common-mode p-p at idle is held to stability.cm_loop.idle_cm_pp_max
    (100 mV): just inside passes, just past fails, no value fails."""
    from chimed.signoff.table import steady_figures
    assert spec.cm_loop["idle_cm_pp_max"] == pytest.approx(0.1)
    i = {"steady": {"ok": True, "window_spread": 0.0, "windows": [1e-6, 1e-6],
                    "clean_periods": N, "periods": N, "reasons": []},
         "reltol": system.RELTOL_REF}
    if pp is not None:
        i["int_cm_pp"] = pp
    f = next(f for f in steady_figures("earpiece", "tt_1.80V_27C", i,
                                       spec.cm_loop["idle_cm_pp_max"])
             if "common mode" in f.name)
    assert f.sense == "max" and f.limit == pytest.approx(100.0) and f.unit == "mV"
    assert bool(f.passed) is ok


# --- the verdict holds at the reference solver setting (issue 34) -------------------------------
# The idle record's figures are judged only when the record ran at reltol RELTOL_REF or tighter:
# the extracted earpiece core's CM p-p read 98.90 mV at reltol 1e-3 and 101.68 mV at 1e-4 (the
# same bench, 837cf34), a verdict that flips with the solver tolerance.
def test_the_reference_is_the_rules():
    """The verdict setting is the project's reference (reltol 1e-4), and the idle record, the
    one the verdicts read, runs at it by default; the signal records keep their own."""
    assert system.RELTOL_REF == 1e-4
    assert system.RELTOL_IDLE <= system.RELTOL_REF
    assert system.RELTOL_SIG > system.RELTOL_REF


@pytest.mark.parametrize("text,want", [
    (_deck("0.0001"), 1e-4), (_deck("1e-3"), 1e-3), (_deck("1e-05"), 1e-5),
    (_deck("abc"), None), (_deck("nan"), None), (_deck("-1e-4"), None),
    (_deck("1e-4") + "option reltol=1e-3\n", None),       # two settings: which one ran?
    (".control\noption abstol=1e-10\ntran 1n 1u\n.endc\n", None),
    ("* option reltol=1e-4 (a comment)\n.control\ntran 1n 1u\n.endc\n", None),
    (None, None)], ids=["ref", "1e-3", "tighter", "garbled", "nan", "negative", "two",
                        "no_reltol", "comment_only", "no_deck"])
def test_deck_reltol_reads_the_deck_that_ran(tmp_path, text, want):
    r = _result(tmp_path, record(n=2), text)
    got = system.deck_reltol(r)
    assert got == (pytest.approx(want, rel=1e-12) if want is not None else None)


def test_idle_analyze_records_the_reltol_it_ran_at(spec, tmp_path):
    out = _analyze(spec, tmp_path, record())
    assert out["reltol"] == pytest.approx(system.RELTOL_REF, rel=1e-12)
    assert system.idle_not_reference(out) == "" and system.idle_no_figure(out) == ""


def _ref_figs(spec, reltol, pp=0.04, drop=False):
    st = steady(record())
    st.pop("i_periods"), st.pop("int_cm_pp")
    i = _idle(st)
    i["int_cm_pp"] = pp
    if drop:
        del i["reltol"]
    else:
        i["reltol"] = reltol
    return _figs(spec, i)


_SETTINGS = [(1e-4, True), (1e-5, True), (1e-4 * (1 + 1e-4), False), (1e-3, False),
             (None, False), ("1e-4", False), (math.nan, False), (0.0, False), (-1e-4, False),
             (True, False), ("drop", False)]
_SET_IDS = ["reference", "tighter", "just_past", "ci_1e-3", "none", "string", "nan", "zero",
            "negative", "bool", "missing"]


@pytest.mark.parametrize("reltol,ok", _SETTINGS, ids=_SET_IDS)
def test_idle_verdicts_need_the_reference_setting(spec, reltol, ok):
    """A steady record with every figure inside its limit: at the reference reltol (or tighter)
    every idle figure passes; just past it (1e-4 × (1 + 1e-4)), at the CI's former 1e-3, or with
    the setting missing or garbled, every figure that reads the record gets no value (NaN:
    FAILED) and says why: the rows (idle current, oscillator current, carrier), the pin-group
    figures and the three steady-state figures, the CM p-p among them."""
    rows, figs = _ref_figs(spec, reltol, drop=reltol == "drop")
    idle_figs = [f for n, f in figs.items() if n.startswith(("idle current", "idle record:"))]
    assert len(idle_figs) >= 4
    cm = figs["idle record: integrator common mode peak-to-peak"]
    assert cm.sense == "max" and cm.limit == pytest.approx(100.0)
    for rid in ("idle_current", "osc_current", "carrier"):
        r = rows[rid]
        assert r.passed is ok, rid
        if not ok:
            assert math.isnan(r.values["tt_1.80V_27C"]) and "reltol" in r.note
    for f in idle_figs:
        assert f.passed is ok, f.name
        if not ok:
            assert math.isnan(f.value) and "reltol" in f.note, f.name


@pytest.mark.parametrize("pp,ok", [(0.09999, True), (0.10001, False)], ids=["inside", "just_past"])
@pytest.mark.parametrize("reltol", [1e-4, 1e-3], ids=["reference", "ci_1e-3"])
def test_cm_pp_judged_only_at_the_reference(spec, pp, reltol, ok):
    """Both limits together: the CM p-p just inside 100 mV passes only from a record at the
    reference; just past it fails at either setting."""
    _, figs = _ref_figs(spec, reltol, pp=pp)
    f = figs["idle record: integrator common mode peak-to-peak"]
    assert f.passed is (ok and reltol <= system.RELTOL_REF)
    if reltol <= system.RELTOL_REF:
        assert f.value == pytest.approx(pp * 1e3, rel=1e-12)


def test_a_record_without_its_deck_gives_no_figure(spec, tmp_path):
    """idle_analyze on a run whose deck is gone: no reltol, and the table fails its figures."""
    out = _analyze(spec, tmp_path, record(), deck=None)
    assert out["reltol"] is None and "does not say" in system.idle_not_reference(out)
    rows, figs = _figs(spec, out)
    assert rows["idle_current"].passed is False and rows["carrier"].passed is False
    assert figs["idle record: integrator common mode peak-to-peak"].passed is False


def test_idle_phase_times_the_signal_records_at_their_own_setting(spec, tmp_path, monkeypatch):
    """system.idle_phase: every corner's verdict record runs at the reference (its deck sets
    reltol RELTOL_IDLE, its figures are st.idle), and only the corners of a signal bench get a
    second record at RELTOL_SIG whose carrier period and t0 time the signal records (st.tc,
    st.t0) and that no verdict reads.  The runs are stood in for by synthetic records (no
    simulation) with a different carrier period per setting, so each figure shows which run it
    came from."""
    from chimed.core import Core
    core = Core(spec)
    cs = list(spec.ci_idle_corners)[:2]
    states = {c.name: system.CornerState(c, trim=3, tc=TC, fc=1 / TC) for c in cs}
    tc_ref, tc_sig = TC, TC * 1.003          # the carrier moves ~0.2-0.4 % between the settings
    decks = {}

    def fake_run(dk, spec_, tag):
        out = {}
        for name, deck in dk:
            wd = tmp_path / name
            wd.mkdir()
            decks[name] = deck
            d = record(tc=tc_sig if name.endswith("_sigtiming") else tc_ref)
            out[name] = _result(wd, d, deck)
            out[name].name = name
        return out

    monkeypatch.setattr(system, "_run", fake_run)
    sig = {cs[0].name}
    tm = system.idle_phase(spec, core, states, sig, [], "", "idle")
    assert sorted(tm) == sorted([f"idle_{c.name}" for c in cs] + [f"idle_{cs[0].name}_sigtiming"])
    for c in cs:
        assert f"option reltol={system.RELTOL_IDLE}" in decks[f"idle_{c.name}"]
        st = states[c.name]
        assert st.idle["reltol"] == pytest.approx(system.RELTOL_REF, rel=1e-12)
        assert st.idle["fc"] == pytest.approx(1 / tc_ref, rel=1e-6)
        assert system.idle_no_figure(st.idle) == ""
    assert f"option reltol={system.RELTOL_SIG}" in decks[f"idle_{cs[0].name}_sigtiming"]
    timed, plain = states[cs[0].name], states[cs[1].name]
    assert timed.tc == pytest.approx(tc_sig, rel=1e-6) and timed.fc == pytest.approx(1 / tc_sig)
    assert timed.t0 == pytest.approx(system.T_SETTLE + 0.3 * tc_sig, abs=DT)
    t = timed.idle["signal_timing"]
    assert t["reltol"] == pytest.approx(system.RELTOL_SIG) and t["tc"] == pytest.approx(tc_sig)
    assert plain.tc == pytest.approx(tc_ref, rel=1e-6) and "signal_timing" not in plain.idle
    # the verdicts read the reference record only: its carrier, not the timing run's
    rows, _ = _figs(spec, timed.idle)
    assert rows["carrier"].values["tt_1.80V_27C"] == pytest.approx(1 / tc_ref, rel=1e-6)
