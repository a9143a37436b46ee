"""The full-corner idle table (chimed/benches/idle_corners.py, make idletable) against the spec's
CI corner list, and the table's own judgement on planted data.

The committed table (reports/signoff/<config>_idle.json) is read only to hold the spec's CI list
against it: its worst corner must be a CI corner, so that CI runs the corner that decides the
idle row.  Every other case here is planted data (no simulation).
"""
from __future__ import annotations

import json

import pytest

from chimed import spec as spec_mod
from chimed.benches import idle_corners as ic
from chimed.paths import REPORTS


@pytest.mark.parametrize("config", spec_mod.configs())
def test_ci_list_holds_the_worst_idle_corner(config):
    sp = spec_mod.load(config)
    twin = json.loads((REPORTS / "signoff" / f"{config}_idle.json").read_text())
    assert ic.check_ci(sp, twin) == []


def _twin(sp, values: dict[str, float] | None = None, base: float = 40.0) -> dict:
    vals = {c.name: base for c in sp.all_corners}
    vals.update(values or {})
    return {"config": sp.config, "corners": {cn: {"total_uA": v} for cn, v in vals.items()}}


@pytest.fixture(scope="module")
def ear():
    return spec_mod.load("earpiece")


@pytest.mark.parametrize("which", ["ci", "ci_idle"])
def test_planted_worst_outside_the_ci_list_fails(ear, which):
    """The worst corner must be one CI runs the idle bench at: a CI corner or a corners.ci_idle
    one (each kind planted in turn)."""
    assert ear.ci_idle_extra, "the spec names no corners.ci_idle corner to plant"
    not_ci = next(c.name for c in ear.all_corners if c not in ear.ci_idle_corners)
    ci = (ear.ci_corners[-1] if which == "ci" else ear.ci_idle_extra[0]).name
    # one corner a hair above all others decides: outside the CI list it fails, inside it passes
    assert any("not among the corners CI runs the idle bench at" in p
               for p in ic.check_ci(ear, _twin(ear, {not_ci: 40.001})))
    assert ic.check_ci(ear, _twin(ear, {ci: 40.001})) == []
    # the same two corners, the other one ahead: the verdict follows the greater (min for max)
    assert ic.check_ci(ear, _twin(ear, {ci: 40.002, not_ci: 40.001})) == []
    assert ic.check_ci(ear, _twin(ear, {ci: 40.001, not_ci: 40.002})) != []


def test_worst_in_both_orders():
    assert ic.worst({"a": 1.0, "b": 2.0}) == "b"
    assert ic.worst({"b": 2.0, "a": 1.0}) == "b"
    assert ic.worst({"a": 2.0, "b": 1.0}) == "a"


@pytest.mark.parametrize("bad", [{}, {"a": None}, {"a": float("nan"), "b": 1.0}])
def test_worst_refuses_what_it_cannot_judge(bad):
    with pytest.raises(ValueError):
        ic.worst(bad)


def test_missing_or_garbled_table_fails(ear):
    tw = _twin(ear)
    cn = ear.all_corners[5].name
    assert ic.check_ci(ear, {}) != []                                # no corners section
    assert ic.check_ci(ear, {"config": "earpiece", "corners": "x"}) != []  # unparsed
    bad = json.loads(json.dumps(tw))
    bad["corners"][cn]["total_uA"] = "n/a"
    assert ic.check_ci(ear, bad) != []
    short = json.loads(json.dumps(tw))
    del short["corners"][cn]                                          # one corner missing
    assert any(cn in p for p in ic.check_ci(ear, short))
    nan = json.loads(json.dumps(tw))
    nan["corners"][cn]["total_uA"] = float("nan")
    assert ic.check_ci(ear, nan) != []
    other = dict(tw, config="loud")
    assert ic.check_ci(ear, other) != []


def test_markdown_names_the_single_corner_over_the_limit(ear):
    """One corner just past the limit among 45 under it is the only one listed over; one just
    under it is not."""
    limit = 60e-6
    names = [c.name for c in ear.all_corners]

    _, tw = ic.markdown(ear, _data(names, names[7], 60.001e-6), limit)
    assert tw["over"] == [names[7]] and tw["worst"] == names[7]
    _, tw = ic.markdown(ear, _data(names, names[7], 59.999e-6), limit)
    assert tw["over"] == [] and tw["worst"] == names[7] and tw["not_steady"] == {}


def _data(names: list[str], over_at: str, v: float) -> dict:
    cs = {cn: {"trim": 3, "fc": 250e3, "tcm": 0.9, "i_total": 40e-6, "i_vdd": 20e-6,
               "i_vddo": 2e-6, "i_vddd": 10e-6, "i_vddp": 8e-6, "blocks": {},
               "not_steady": ""} for cn in names}
    cs[over_at]["i_total"] = v
    return {"corners": cs}


@pytest.mark.parametrize("why", ["outa crossed VDD/2 2 time(s) up", None])
def test_markdown_fails_a_corner_whose_record_is_not_steady(ear, why):
    """A corner under the limit whose idle record is not a steady state (or holds no check:
    a record from before it) fails with its reason; the others pass."""
    names = [c.name for c in ear.all_corners]
    d = _data(names, names[3], 30e-6)
    if why is None:
        del d["corners"][names[3]]["not_steady"]
    else:
        d["corners"][names[3]]["not_steady"] = why
    md, tw = ic.markdown(ear, d, 60e-6)
    assert list(tw["not_steady"]) == [names[3]] and tw["over"] == []
    reason = why or "no steady-state check"
    assert reason in tw["not_steady"][names[3]] and reason in md
    line = next(ln for ln in md.splitlines() if ln.startswith(f"| {names[3]}"))
    assert "**FAIL** (no figure)" in line
    assert sum("**FAIL**" in ln for ln in md.splitlines() if ln.startswith("| ")) == 1


def test_loud_idle_at_every_ci_corner():
    """CI runs the idle bench at every CI corner of both configs, the worst leakage corner among
    them.  earpiece's run in the CI form of its sign-off (tests/test_system.py); loud's system
    benches are not in CI (unmet.yaml: loud-system-not-in-ci), so its trim search and idle bench
    run here at the corners CI runs the idle bench at (corners.ci and corners.ci_idle): the
    row, each supply pin's group against its blocks' budgets and all pins against the sum of the
    budgets, through the one gate (a miss is printed in the unmet list, a miss not on it
    fails)."""
    from chimed import unmet
    from chimed.benches import system
    from chimed.signoff import table
    sp = spec_mod.load("loud")
    twin = json.loads((REPORTS / "signoff" / "loud_idle.json").read_text())
    ci = [c.name for c in sp.ci_idle_corners]
    assert twin["worst"] in ci
    res = system.run(sp, "ci", benches=("trim", "idle"), label="ci_idle")
    assert list(res["corners"]) == ci
    row = sp.rows["idle_current"]
    for cn in ci:
        i = res["corners"][cn]["idle"]
        assert sum(i["blocks"].values()) == pytest.approx(i["i_total"], rel=1e-3)
    # the row as the sign-off reads it: no value where the record is not a steady state
    vals, note = table.row_values(sp, "idle_current", res)
    figs = [row.figure(sp.config, cn, v, note) for cn, v in vals.items()]
    figs += [f for f in table.bench_figures(sp, res)
             if f.name.startswith(("idle current", "idle record:"))]
    assert {f.name for f in figs} >= {"idle_current", "idle current, all pins",
                                      "idle record: carrier periods with one edge each way "
                                      "per leg"}
    unmet.assert_met(figs, "schematic", min_checked=len(ci) * 7)


@pytest.mark.parametrize("config", spec_mod.configs())
def test_worst_corner_bridge_and_drivers_against_the_hand_analysis(config):
    """The committed table's bridge and driver currents at the worst idle corner against an
    independent calculation: the hand analysis's gate and junction charge and off-state leakage
    of the drawn bridge and driver chains from the kit (chimed/hand/bridge.py).  Their sum, less
    the integrator's feedback current the bridge supply also carries (computed from R_fb and the
    measured common mode), within 10 %: a factor of 2, a swapped supply (charge ∝ V_DD²) or a
    missing leakage term (20 % of it at the worst corner) fails.  Each block within a factor of
    1.6: the hand model puts the gate charge with its Miller part on the drivers' supply, where
    the circuit delivers the drain side of it and the output's swing from the bridge supply, so
    the split between the two moves by ~30 % while the sum holds."""
    sp = spec_mod.load(config)
    twin = json.loads((REPORTS / "signoff" / f"{config}_idle.json").read_text())
    corner = next(c for c in sp.all_corners if c.name == twin["worst"])
    est = {b: v * 1e6 for b, v in ic.bridge_driver_estimates(sp, corner).items()}
    got = twin["worst_blocks_uA"]
    fb = twin["worst_feedback_estimate_uA"]
    assert 0 < fb < 0.2 * got["bridge"]
    assert got["bridge"] + got["drivers"] - fb == pytest.approx(est["bridge"] + est["drivers"],
                                                                rel=0.10)
    for b in ("bridge", "drivers"):
        assert 1 / 1.6 < got[b] / est[b] < 1.6, b


def test_reuse_without_a_last_run_fails(ear, tmp_path, monkeypatch):
    """--reuse reads the last run's results; with none there it raises, naming the file (never
    an empty table)."""
    from chimed.benches import system
    monkeypatch.setattr(system, "results_dir", lambda spec: tmp_path)
    with pytest.raises(FileNotFoundError, match="system_idle_corners.json"):
        ic.run(ear, reuse=True)


@pytest.mark.parametrize("reuse", [False, True])
def test_report_names_the_command_it_ran(ear, monkeypatch, reuse):
    """The report's command line says --reuse when the table was re-rendered from an earlier
    run's results, and not otherwise (the run and the table planted: no simulation)."""
    asked = {}

    def fake_run(spec, reuse=False):
        asked["reuse"] = reuse
        return {"corners": {}, "cpu_total": 1.0}
    monkeypatch.setattr(ic, "run", fake_run)
    monkeypatch.setattr(ic, "markdown", lambda spec, data, limit: (
        "table", {"worst": "tt_1.80V_27C", "worst_uA": 40.0, "over": [], "not_steady": {}}))
    seen = {}

    def fake_write(path, md, cmd, twin):
        seen["cmd"] = cmd
        return path
    monkeypatch.setattr(ic, "write_command_report", fake_write)
    assert ic.main(["--config", "earpiece"] + (["--reuse"] if reuse else [])) == 0
    assert asked["reuse"] == reuse
    assert seen["cmd"].endswith(" --reuse") == reuse
    assert "--config earpiece" in seen["cmd"]
