"""The simulation-cost bench (chimed/benches/simcost.py) and the solver study's judgement
(chimed/benches/solver_study.py): the real deck's pause/resume statistics on a small stand-in
core, the parse refusing what it cannot read, the spread and the verdicts at their limits."""
import dataclasses
import math
import re

import pytest

from chimed import ngspice, spec
from chimed.benches import simcost, solver_study, system

PINS = ("VDD", "VDDO", "VDDD", "VDDP", "VSS", "INP", "INN", "CMI", "OUTA", "OUTB", "EN", "BEN",
        "MUTE", "RAMP3", "RAMP2", "RAMP1", "RAMP0", "TRIM2", "TRIM1", "TRIM0", "DT1", "DT0",
        "CLK", "OC")


class StandIn:
    """A passive network under the core's name and pins: the bench's real deck around it runs
    in a second (the real core takes minutes); 3 resistors, 2 capacitors, 4 nodes inside."""
    name = "chimed_core_earpiece"
    pins = PINS
    kind = "schematic"

    def netlist(self) -> str:
        return (f".subckt {self.name} {' '.join(PINS)}\n"
                "R1 INP OUTA 1k\nC1 OUTA VSS 1n\nR2 INN OUTB 2k\nC2 OUTB VSS 1n\n"
                "R3 VDD CLK 10k\n.ends\n")


@pytest.fixture(scope="module")
def s():
    return spec.load("earpiece")


@pytest.fixture(scope="module")
def standin_run(s):
    st = system.CornerState([c for c in s.ci_corners if c.process == "tt"][0])
    st.tc, st.t0 = 4e-6, system.T_SETTLE
    periods = 1
    text = simcost.deck(s, StandIn(), st, "fs085", periods)
    r = ngspice.run(text, "standin_fs085", subdir="test_simcost", expect=("done", "npts"),
                    files=simcost.FILES)
    window = periods * st.tc
    return r, window, system.T_SETTLE + window


def test_real_deck_pauses_and_resumes(standin_run):
    """The system deck with cost_from pauses at the window's start and resumes to the end (the
    pause is not taken for a failure), and its two statistics blocks are read."""
    r, window, tstop = standin_run
    w = simcost.analyze_run(r, window, tstop)
    assert w["accepted"] > 100
    # tmax 5 ns over a 4 µs window: at least 800 accepted points (every step ≤ tmax)
    assert w["accepted"] >= window / system.TMAX_SIG * 0.99
    assert w["mean_step_ns"] == pytest.approx(window / w["accepted"] * 1e9)
    assert w["mean_step_ns"] <= system.TMAX_SIG * 1e9 * 1.001
    assert simcost.cross_checks(w) == []
    # independent: the window's accepted points are the points the deck wrote from tstart
    assert abs(w["npts"] - w["accepted"]) <= 0.02 * w["accepted"] + 3
    assert w["equations"] > 0 and w["cost"] >= 0
    # the CPU the deck read at the end is the OS's count for the process, less the writes after
    assert w["cpu_end"] <= w["cpu_run"] + 0.05
    assert w["cpu_end"] >= 0.95 * w["cpu_run"] - 2


def test_cpu_files_missing_or_garbled_are_refused(standin_run, tmp_path):
    r = standin_run[0]
    assert simcost.read_cpu(r.workdir, "end") >= simcost.read_cpu(r.workdir, "start")
    with pytest.raises(simcost.CostParseError, match="not written"):
        simcost.read_cpu(tmp_path, "start")
    (tmp_path / "cpu_start.txt").write_text("awk: syntax error\n")
    with pytest.raises(simcost.CostParseError, match="not a number"):
        simcost.read_cpu(tmp_path, "start")
    (tmp_path / "cpu_start.txt").write_text("-1\n")
    with pytest.raises(simcost.CostParseError, match="not a number"):
        simcost.read_cpu(tmp_path, "start")


def test_listing_counts_the_core_only(standin_run):
    """Devices and nodes of the core's instance (the bench's sources and load not counted):
    the stand-in holds 3 resistors, 2 capacitors; its nets INP OUTA INN OUTB VDD CLK (VSS is
    the bench's ground 0)."""
    r, window, tstop = standin_run
    c = simcost.count_listing((r.workdir / "listing.txt").read_text())
    assert c["devices"] == {"resistor": 3, "capacitor": 2}
    assert c["nodes"] == 6


def test_count_listing_refuses_unknown_kind():
    with pytest.raises(ValueError, match="kind 'z'"):
        simcost.count_listing("  12 : z.xcore.x1 a b c\n")
    with pytest.raises(ValueError, match="no element inside"):
        simcost.count_listing("  12 : r1 a b 1k\n")


def _log(standin_run):
    r = standin_run[0]
    return r.log.read_text(errors="replace")


def test_parse_refuses_a_missing_or_garbled_section(standin_run):
    text = _log(standin_run)
    simcost.parse_cost_log(text)                       # the real log reads
    with pytest.raises(simcost.CostParseError, match="no 'COST mark = start'"):
        simcost.parse_cost_log(text.replace(simcost.MARK_START, "COST mark = begin"))
    with pytest.raises(simcost.CostParseError, match="no 'COST mark = start'"):
        simcost.parse_cost_log(text.replace(simcost.MARK_END, ""))
    # one statistics line removed from the end block
    i = text.find(simcost.MARK_END)
    cut = text[:i] + re.sub(r"Accepted timepoints = \S+\n", "", text[i:], count=1)
    with pytest.raises(simcost.CostParseError, match="Accepted timepoints"):
        simcost.parse_cost_log(cut)
    # a value that is not a number
    garbled = text[:i] + re.sub(r"(Transient analysis time = )\S+", r"\1n/a", text[i:],
                                count=1)
    with pytest.raises(simcost.CostParseError, match="not a number"):
        simcost.parse_cost_log(garbled)
    # the end block before the start block (a run that never paused)
    a, b = text.find(simcost.MARK_START), text.find(simcost.MARK_END)
    swapped = text.replace(simcost.MARK_START, "@@").replace(simcost.MARK_END,
                                                              simcost.MARK_START)
    swapped = swapped.replace("@@", simcost.MARK_END)
    assert a < b
    with pytest.raises(simcost.CostParseError):
        simcost.parse_cost_log(swapped)


def test_window_that_did_not_advance_is_refused():
    st = {k: 1.0 for k in simcost.STATS.values()}
    with pytest.raises(simcost.CostParseError, match="make no sense"):
        simcost.window_cost(st, dict(st), 4e-6, (1.0, 2.0))
    with pytest.raises(ValueError, match="window length"):
        simcost.window_cost(st, {**st, "accepted": 2.0}, 0.0, (1.0, 2.0))
    with pytest.raises(simcost.CostParseError, match="below its start"):
        simcost.window_cost(st, {**st, "accepted": 2.0}, 4e-6, (2.0, 1.0))


def test_window_cost_arithmetic():
    """Cost = Δ CPU / window in µs (8 s over 4 µs = 2 CPU-s per µs, not 0.5); the wall
    time (ngspice's analysis time) is kept apart and does not enter the cost."""
    a = {k: 0.0 for k in simcost.STATS.values()}
    a.update(tran_s=10.0, accepted=1000.0, iterations=3000.0, rejected=10.0)
    b = dict(a, tran_s=30.0, accepted=1800.0, iterations=5400.0, rejected=30.0)
    w = simcost.window_cost(a, b, 4e-6, (100.0, 108.0))
    assert w["cost"] == pytest.approx(2.0)
    assert w["wall_window"] == pytest.approx(20.0)
    assert w["iter_per_point"] == pytest.approx(3.0)
    assert w["rejected"] == 20.0
    assert w["mean_step_ns"] == pytest.approx(5.0)


@pytest.mark.parametrize("vals", [[1.0, 2.0, 5.0], [5.0, 2.0, 1.0], [2.0, 5.0, 1.0]])
def test_spread_any_order(vals):
    sp = simcost.spread(vals)
    assert (sp["min"], sp["median"], sp["max"]) == (1.0, 2.0, 5.0)


def test_spread_refuses_nothing_or_nan():
    with pytest.raises(ValueError):
        simcost.spread([])
    with pytest.raises(ValueError):
        simcost.spread([1.0, math.nan])


def _pt(cost, checks=()):
    return {"cost": {"min": cost, "median": cost, "max": cost, "n": 3}, "checks": list(checks)}


def test_verdict_at_and_just_past_the_limits(s):
    lim, rl = s.sim_cost_max, s.sim_extracted_ratio_max
    ok = simcost.verdict(s, {"schematic/fs085": _pt(lim), "extracted/fs085": _pt(lim * rl)})
    assert ok["schematic"]["status"] == "pass" and ok["extracted_ratio"]["status"] == "pass"
    bad = simcost.verdict(s, {"schematic/fs085": _pt(lim * 1.0001),
                              "extracted/fs085": _pt(lim * rl)})
    assert bad["schematic"]["status"] == "FAIL"
    # the ratio just past while the schematic passes
    bad = simcost.verdict(s, {"schematic/fs085": _pt(lim * 0.5),
                              "extracted/fs085": _pt(lim * 0.5 * rl * 1.0001)})
    assert bad["schematic"]["status"] == "pass"
    assert bad["extracted_ratio"]["status"] == "FAIL"


def test_verdict_not_run_is_not_a_pass(s):
    v = simcost.verdict(s, {"schematic/idle": _pt(0.1)})
    assert v["schematic"]["status"] == "not run"
    assert v["extracted_ratio"]["status"] == "not run"
    nolim = dataclasses.replace(s, sim_cost_max=None, sim_extracted_ratio_max=None)
    v = simcost.verdict(nolim, {"schematic/fs085": _pt(0.1)})
    assert v["schematic"]["status"] == "no limit in the spec"


def test_one_point_disagreeing_fails_the_cross_checks(s):
    pts = {"schematic/idle": _pt(0.1), "schematic/fs085": _pt(0.1),
           "extracted/idle": _pt(0.2, ["window: 900 accepted points but 950 written"]),
           "extracted/fs085": _pt(0.2)}
    v = simcost.verdict(s, pts)
    assert v["cross_checks"]["status"] == "FAIL"
    assert v["cross_checks"]["disagree"] == ["extracted/idle: window: 900 accepted points but "
                                             "950 written"]
    pts["extracted/idle"] = _pt(0.2)
    assert simcost.verdict(s, pts)["cross_checks"]["status"] == "pass"


def test_cross_checks_catch_a_cpu_or_point_mismatch():
    good = {"cpu_end": 103.0, "cpu_run": 104.0, "cpu_window": 20.0, "wall_window": 25.0,
            "npts": 1000, "accepted": 1001}
    assert simcost.cross_checks(good) == []
    assert simcost.cross_checks({**good, "cpu_end": 104.2})            # above the OS's count
    assert simcost.cross_checks({**good, "cpu_end": 52.0})             # half of it
    assert simcost.cross_checks({**good, "cpu_window": 26.5})          # above its clock time
    assert simcost.cross_checks({**good, "npts": 1040})                # 4 % off


def test_settings_parse_and_refuse():
    assert simcost._settings(["tmax=10n", "reltol=3e-3", "solver=sparse"]) == {
        "tmax": 10e-9, "reltol": 3e-3, "solver": "sparse"}
    with pytest.raises(ValueError, match="key must be one of"):
        simcost._settings(["gmin=1e-12"])
    system._FORM["method"] = "euler"
    try:
        with pytest.raises(ValueError, match="method must be gear or trap"):
            system.solver_option(True)
    finally:
        system._FORM.pop("method")


# --- the solver study's judgement ------------------------------------------------------------------
REF = {"carrier": 250e3, "idle_current": 45e-6, "osc_current": 3e-6, "psrr20_planted": 70.0,
       "thd6k": 0.004, "cost_thd": 3.0}


def _cand(**kw):
    return {**REF, **kw}


def test_study_keeps_within_and_drops_just_past():
    assert solver_study.compare(REF, _cand(carrier=250e3 * 1.0099))["kept"]
    assert not solver_study.compare(REF, _cand(carrier=250e3 * 1.0101))["kept"]
    assert not solver_study.compare(REF, _cand(idle_current=45e-6 * 0.9899))["kept"]
    assert not solver_study.compare(REF, _cand(osc_current=3e-6 * 1.0101))["kept"]
    # PSRR: 1 % of the ripple gain is 0.0864 dB
    assert solver_study.compare(REF, _cand(psrr20_planted=70.085))["kept"]
    assert not solver_study.compare(REF, _cand(psrr20_planted=70.088))["kept"]
    assert not solver_study.compare(REF, _cand(psrr20_planted=69.912))["kept"]
    # THD: 0.5 dB either way
    assert solver_study.compare(REF, _cand(thd6k=0.004 * 10 ** (0.49 / 20)))["kept"]
    assert not solver_study.compare(REF, _cand(thd6k=0.004 * 10 ** (0.51 / 20)))["kept"]
    assert not solver_study.compare(REF, _cand(thd6k=0.004 * 10 ** (-0.51 / 20)))["kept"]


def test_study_one_other_corner_just_past_drops_a_candidate():
    """Carrier and idle at every CI corner: one corner's idle 1.01 % off (either side) while
    every other figure holds drops the candidate; 0.99 % keeps it; a corner the candidate did
    not run drops it too."""
    ref = {**REF, "corners": {"ss": {"carrier": 256e3, "idle_current": 59e-6,
                                     "osc_current": 3.5e-6},
                              "ff": {"carrier": 252e3, "idle_current": 42e-6,
                                     "osc_current": 2.2e-6}}}

    def cand(ss_idle):
        return {**REF, "corners": {"ss": {**ref["corners"]["ss"], "idle_current": ss_idle},
                                   "ff": dict(ref["corners"]["ff"])}}
    assert solver_study.compare(ref, cand(59e-6 * 1.0099))["kept"]
    assert not solver_study.compare(ref, cand(59e-6 * 1.0101))["kept"]
    assert not solver_study.compare(ref, cand(59e-6 * 0.9899))["kept"]
    missing = {**REF, "corners": {"ff": dict(ref["corners"]["ff"])}}
    assert not solver_study.compare(ref, missing)["kept"]


@pytest.mark.parametrize("order", [("cheap", "dear"), ("dear", "cheap")])
def test_study_chooses_the_cheapest_kept_in_any_order(order):
    c = {"cheap": _cand(cost_thd=1.0), "dear": _cand(cost_thd=2.0),
         "cheapest_but_off": _cand(cost_thd=0.5, thd6k=0.008)}
    res = {"reference": REF, **{n: c[n] for n in order}, "cheapest_but_off": c[
        "cheapest_but_off"]}
    assert solver_study.choose(res) == "cheap"


def test_study_without_reference_refuses():
    with pytest.raises(ValueError, match="no reference"):
        solver_study.choose({"ci": REF})


def test_study_reference_is_tighter_than_every_candidate():
    """The reference's reltol and step limit are at or below every candidate's."""
    ref = solver_study.CANDIDATES[solver_study.REFERENCE]
    for n, c in solver_study.CANDIDATES.items():
        assert c.get("reltol", system.RELTOL) >= ref["reltol"], n
        assert c.get("tmax", system.TMAX_SIG) >= ref["tmax"], n
