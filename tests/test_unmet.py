"""The list of unmet figures (unmet.yaml) and the gate every figure with a limit goes through
(chimed.unmet): the loader rejects bad entries naming file, entry and field; the gate fails an
unlisted miss, a listed figure that now passes, a listed limit that differs from the flow's, an
entry that says CI does not measure what CI measured; the release check fails while any entry is
not out of reach; the repository's own list loads and its commits exist."""
from __future__ import annotations

import copy
import subprocess

import pytest
import yaml

from chimed import unmet
from chimed.paths import ROOT
from chimed.results import Figure

ENTRY = {
    "id": "thd6k-tt", "config": "earpiece", "figure": "THD 6 kHz 0.85 FS", "view": "schematic",
    "corner": "tt_1.80V_27C", "limit": {"sense": "max", "value": 0.1, "unit": "%"},
    "best": {"value": 0.48, "unit": "%", "commit": "ae36284", "source": "CI run"},
    "ci": True,
    "attempts": [{"date": "2026-12-16", "commit": "ae36284", "tried": "loop study",
                  "result": "0.48 %"}],
}
NB = {"id": "eff-ci", "kind": "row", "config": "earpiece", "item": "efficiency not in CI",
      "note": "short form only", "figure": "efficiency", "view": "schematic"}


def make(figures=(ENTRY,), not_built=(NB,)):
    return unmet.parse({"figures": [copy.deepcopy(f) for f in figures],
                        "not_built": [copy.deepcopy(n) for n in not_built]}, "test.yaml")


def thd(v, lim=0.1, corner="tt_1.80V_27C", name="THD 6 kHz 0.85 FS"):
    return Figure(name, "earpiece", corner, v, "%", lim, "max")


# --- the loader -------------------------------------------------------------------------------
def _bad(mutate, field, fragment):
    e = copy.deepcopy(ENTRY)
    mutate(e)
    with pytest.raises(unmet.UnmetError) as ei:
        unmet.parse({"figures": [e], "not_built": []}, "test.yaml")
    err = ei.value
    assert err.field == field, str(err)
    assert "test.yaml" in str(err) and "thd6k-tt" in str(err)
    assert fragment in str(err), str(err)


def test_loader_names_file_entry_and_field():
    _bad(lambda e: e.pop("corner"), "corner", "missing")
    _bad(lambda e: e.update(view="layout"), "view", "cell:<name>")
    _bad(lambda e: e.update(config="nokit"), "config", "not allowed")
    _bad(lambda e: e["limit"].update(sense="at most"), "limit.sense", "not allowed")
    _bad(lambda e: e["best"].update(value="high"), "best.value", "number")
    _bad(lambda e: e["best"].update(value=0.05), "best.value", "meets the limit")
    _bad(lambda e: e["best"].update(unit="dB"), "best.unit", "does not convert")
    _bad(lambda e: e["best"].update(commit="HEAD"), "best.commit", "commit id")
    _bad(lambda e: e.update(attempts=[ENTRY["attempts"][0]] * 4), "attempts", "at most 3")
    _bad(lambda e: e["attempts"][0].update(date="yesterday"), "attempts[0].date", "date")
    _bad(lambda e: e.update(out_of_reach=True), "out_of_reach", "3 recorded attempts")
    _bad(lambda e: e.update(ci="yes"), "ci", "true or false")
    _bad(lambda e: e.update(colour="red"), "colour", "unknown key")


def test_out_of_reach_needs_three_attempts_and_an_analysis():
    e = copy.deepcopy(ENTRY)
    e["attempts"] = [ENTRY["attempts"][0]] * 3
    e["out_of_reach"] = True
    with pytest.raises(unmet.UnmetError, match="analysis"):
        unmet.parse({"figures": [e], "not_built": []}, "t.yaml")
    e["analysis"] = ("The loop's first-order integrator cannot reach this at 6 kHz: the loop "
                     "gain there is 14 dB and the modulator's own distortion is 0.3 %.")
    u = unmet.parse({"figures": [e], "not_built": []}, "t.yaml")
    assert u.figures[0].out_of_reach and u.releasable


def test_duplicates_are_rejected():
    e2 = copy.deepcopy(ENTRY)
    e2["id"] = "other"
    with pytest.raises(unmet.UnmetError, match="same figure"):
        make(figures=(ENTRY, e2))
    nb = dict(NB, id="thd6k-tt")
    with pytest.raises(unmet.UnmetError, match="used by another"):
        make(not_built=(nb,))


def test_malformed_file(tmp_path):
    p = tmp_path / "unmet.yaml"
    p.write_text("figures: [\n")
    with pytest.raises(unmet.UnmetError, match="malformed YAML"):
        unmet.load(p)
    with pytest.raises(unmet.UnmetError, match="no such file"):
        unmet.load(tmp_path / "none.yaml")


# --- the gate ---------------------------------------------------------------------------------
def test_unlisted_miss_fails():
    u = make(figures=())
    v = unmet.check([thd(0.48)], "schematic", u, record=False, in_ci=True)
    assert not v.ok and "not on unmet.yaml" in v.problems[0]
    with pytest.raises(AssertionError, match="not on unmet.yaml"):
        unmet.assert_met([thd(0.48)], "schematic", unmet=u, in_ci=True)


def test_listed_miss_passes_and_is_recorded():
    u = make()
    v = unmet.check([thd(0.45)], "schematic", u, record=False, in_ci=True)
    assert v.ok and len(v.listed_misses) == 1 and v.listed_misses[0][0].id == "thd6k-tt"


def test_listed_figure_that_now_passes_fails():
    u = make()
    v = unmet.check([thd(0.1)], "schematic", u, record=False, in_ci=True)   # at the limit
    assert not v.ok and "remove entry thd6k-tt" in v.problems[0]


def test_listed_limit_must_equal_the_flows():
    u = make()
    v = unmet.check([thd(0.48, lim=0.2)], "schematic", u, record=False, in_ci=True)
    assert not v.ok and "differs" in " ".join(v.problems)


def test_units_convert_between_list_and_flow():
    e = copy.deepcopy(ENTRY)
    e.update(figure="supply current", view="cell:comparator", corner="ff_1.98V_125C",
             limit={"sense": "max", "value": 2.0, "unit": "uA"},
             best={"value": 2.597, "unit": "uA", "commit": "bcd635a", "source": "full form"})
    u = make(figures=(e,), not_built=())
    f = Figure("supply current", "earpiece", "ff_1.98V_125C", 2.5e-6, "A", 2e-6, "max")
    v = unmet.check([f], "cell:comparator", u, record=False, in_ci=True)
    assert v.ok, v.problems
    f2 = Figure("supply current", "earpiece", "ff_1.98V_125C", 2.5e-6, "A", 2.1e-6, "max")
    assert not unmet.check([f2], "cell:comparator", u, record=False, in_ci=True).ok


def test_ci_false_entry_measured_in_ci_fails():
    e = dict(copy.deepcopy(ENTRY), ci=False)
    u = make(figures=(e,))
    assert not unmet.check([thd(0.45)], "schematic", u, record=False, in_ci=True).ok
    assert unmet.check([thd(0.45)], "schematic", u, record=False, in_ci=False).ok


def test_not_built_figure_measured_fails():
    u = make()
    f = Figure("efficiency", "earpiece", "tt_1.80V_27C", 92.0, "%", 80.0, "min")
    v = unmet.check([f], "schematic", u, record=False, in_ci=True)
    assert not v.ok and "eff-ci" in v.problems[0]
    # another view or config of the same figure is not covered by that entry
    assert unmet.check([f], "extracted", u, record=False, in_ci=True).ok


def test_a_gate_that_sees_nothing_fails():
    u = make()
    info = Figure("runtime", "earpiece", "-", 3.0, "s")
    with pytest.raises(AssertionError, match="at least 1"):
        unmet.assert_met([info], "schematic", unmet=u, in_ci=True)


def test_nan_is_a_miss():
    u = make(figures=())
    assert not unmet.check([thd(float("nan"))], "schematic", u, record=False, in_ci=True).ok


def test_seen_record_and_table():
    u = make()
    unmet.drain_seen()
    unmet.check([thd(0.45)], "schematic", u, in_ci=True)
    seen = unmet.drain_seen()
    assert seen == [{"config": "earpiece", "figure": "THD 6 kHz 0.85 FS", "view": "schematic",
                     "corner": "tt_1.80V_27C", "value": 0.45, "unit": "%", "passed": False,
                     "entry": "thd6k-tt"}]
    text = unmet.table(u, seen)
    assert "0.45 %" in text and "0.48 %" in text
    assert text.splitlines()[-1] == "unmet: 1 figures, 1 not built"
    assert unmet.unseen_ci_entries(u, []) == u.figures
    assert unmet.unseen_ci_entries(u, seen) == []


def test_release_check_and_cli(tmp_path, capsys):
    p = tmp_path / "unmet.yaml"
    p.write_text(yaml.safe_dump({"figures": [ENTRY], "not_built": []}))
    assert unmet.main(["--file", str(p)]) == 0
    assert unmet.main(["--file", str(p), "--release-check"]) == 1
    assert "block a release" in capsys.readouterr().err
    p.write_text(yaml.safe_dump({"figures": [], "not_built": []}))
    assert unmet.main(["--file", str(p), "--release-check"]) == 0
    seen = tmp_path / "seen.json"
    seen.write_text("[]")
    p.write_text(yaml.safe_dump({"figures": [ENTRY], "not_built": []}))
    assert unmet.main(["--file", str(p), "--seen", str(seen), "--require-ci-seen"]) == 1
    p.write_text("figures: 3\nnot_built: []\n")
    assert unmet.main(["--file", str(p)]) == 2


# --- the repository's list --------------------------------------------------------------------
def test_the_repository_list_loads_and_names_real_commits():
    u = unmet.load()
    assert u.figures or u.not_built
    commits = {e.best_commit for e in u.figures} | {a.commit for e in u.figures
                                                    for a in e.attempts}
    for c in sorted(commits):
        r = subprocess.run(["git", "cat-file", "-e", f"{c}^{{commit}}"], cwd=ROOT,
                           capture_output=True)
        assert r.returncode == 0, f"unmet.yaml names commit {c}, which is not in the history"


def test_release_check_fails_today():
    """The list is not empty (issue 12's done-when: make release-check fails)."""
    assert not unmet.load().releasable
    assert subprocess.run(["make", "-s", "release-check"], cwd=ROOT,
                          capture_output=True).returncode != 0


# --- every miss in a committed sign-off report is on the list ---------------------------------
def report_misses() -> list[tuple[str, str, str, str, str]]:
    """(config, figure, view, corner, report) of every failing figure of the committed sign-off
    reports: cells (view cell:<name>), layouts (layout:<top>), the system sign-off (schematic;
    'extracted: X' → X in view extracted), the controller's co-simulation (cell:controller) and
    the hand analysis (hand).  The datasheet restates these; design studies are not sign-off."""
    import json
    out = []
    rep = ROOT / "reports"
    sources = ([(p, f"cell:{p.stem}") for p in sorted(rep.glob("cells/*/*.json"))]
               + [(p, f"layout:{p.stem}") for p in sorted(rep.glob("layout/*/*.json"))]
               + [(p, "schematic") for p in sorted(rep.glob("signoff/*.json"))
                  if not p.stem.endswith("_idle")]
               + [(p, "cell:controller") for p in sorted(rep.glob("cosim/*.json"))]
               + [(p, "hand") for p in sorted(rep.glob("hand/*.json"))])
    for p, view in sources:
        cfg = p.parent.name if p.parent.parent.name in ("cells", "layout") else p.stem
        for f in json.loads(p.read_text()).get("figures", []):
            if f.get("pass") is not False:
                continue
            name, v = f["name"], view
            if view == "schematic" and name.startswith("extracted: "):
                name, v = name[len("extracted: "):], "extracted"
            out.append((cfg, name, v, f["corner"], str(p.relative_to(ROOT))))
    # the full-corner idle tables (make idletable): every corner above the idle row's limit
    for p in sorted(rep.glob("signoff/*_idle.json")):
        tw = json.loads(p.read_text())
        for cn in tw["over"]:
            out.append((tw["config"], "idle_current", "schematic", cn,
                        str(p.relative_to(ROOT))))
    return out


def test_every_miss_in_a_committed_report_is_listed():
    u = unmet.load()
    missing = [m for m in report_misses() if u.lookup(*m[:4]) is None]
    assert not missing, "failing figures of committed reports that unmet.yaml does not list:\n" \
        + "\n".join(f"  {m}" for m in missing)


def test_report_stamp_dirty_only_for_sources(tmp_path, monkeypatch):
    """A report's commit stamp: '+dirty' when a tracked source differs from HEAD, not when the
    run itself has rewritten tracked reports (every earlier report read '+dirty' for that)."""
    from chimed import results
    env = {"GIT_AUTHOR_NAME": "t", "GIT_AUTHOR_EMAIL": "t@t", "GIT_COMMITTER_NAME": "t",
           "GIT_COMMITTER_EMAIL": "t@t", "HOME": str(tmp_path), "PATH": __import__("os").environ["PATH"]}

    def git(*a):
        subprocess.run(["git", *a], cwd=tmp_path, check=True, capture_output=True, env=env)
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "r.md").write_text("old\n")
    (tmp_path / "src.py").write_text("x = 1\n")
    git("init", "-q")
    git("add", "-A")
    git("commit", "-q", "-m", "c")
    monkeypatch.setattr(results, "ROOT", tmp_path)
    assert not results.commit_id().endswith("+dirty")
    (tmp_path / "reports" / "r.md").write_text("new\n")
    assert not results.commit_id().endswith("+dirty")
    (tmp_path / "src.py").write_text("x = 2\n")
    assert results.commit_id().endswith("+dirty")


# folders of one machine (written so that this file does not name them itself)
MACHINE_PATH = r"/(?:work/|root/|home/|tmp/|mnt/|opt/pdk)"


def test_no_machine_path_in_any_tracked_file():
    """No committed file names a folder of one machine: code and tests cite a reference by its
    file name and line and find their folders from the repository, the kit from PDK_ROOT; the
    reports name build/, ./ and $PDK_ROOT (chimed.paths.portable).  Every tracked text file is
    searched (PNG pictures are binary)."""
    r = subprocess.run(["git", "grep", "-n", "-I", "-E", MACHINE_PATH, "--", "."],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.stdout == "", r.stdout[:3000]


def test_machine_path_check_catches_a_planted_path(tmp_path):
    """The pattern finds a report line naming a build folder of this machine and the kit's
    install folder (a planted fault), and not the portable forms."""
    import re
    pat = re.compile(MACHINE_PATH)
    tmp, kit = "/" + "tmp", "/" + "opt" + "/pdk"
    assert pat.search(f'"netlist": "{tmp}/regen/build/layout/core/x.spice"')
    assert pat.search(f"Models: `.lib {kit}/sky130A/libs.tech/combined/sky130.lib.spice`")
    assert not pat.search('"netlist": "build/layout/core/x.spice"')
    assert not pat.search("Models: `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`")


def test_best_may_be_nan_but_nothing_else_unmeasurable():
    """A figure whose event never happened (no trip, no edge) has NaN as its best and is still
    a miss; infinity or text is refused, naming the field."""
    e = copy.deepcopy(ENTRY)
    e["best"]["value"] = float("nan")
    u = unmet.parse({"figures": [e], "not_built": []}, "test.yaml")
    assert u.lookup("earpiece", "THD 6 kHz 0.85 FS", "schematic", "tt_1.80V_27C") is not None
    unmet.assert_met([thd(float("nan"))], "schematic", unmet=u)   # a NaN measurement: listed
    with pytest.raises(AssertionError):
        unmet.assert_met([thd(0.05)], "schematic", unmet=u)          # now met: remove the entry
    _bad(lambda x: x["best"].__setitem__("value", float("inf")), "best.value", "finite")
    _bad(lambda x: x["best"].__setitem__("value", "nan"), "best.value", "finite")


def test_show_prints_matching_figures_with_their_verdicts(tmp_path, capsys):
    """make test prints the CM-loop margins of the run (--show): each matching figure with its
    value and verdict; with --require-ci-seen a pattern that matches nothing fails the run."""
    import json
    seen = [{"config": "earpiece", "figure": "CMFB loop phase margin (Middlebrook), vcm 0.6 V, "
             "extracted", "view": "cell:integrator", "corner": "tt_1.80V_27C", "value": 59.9,
             "unit": "deg", "passed": False, "entry": None},
            {"config": "earpiece", "figure": "CMFB loop gain margin (Middlebrook), vcm 0.6 V, "
             "extracted", "view": "cell:integrator", "corner": "tt_1.80V_27C", "value": None,
             "unit": "dB", "passed": False, "entry": None},
            {"config": "earpiece", "figure": "loop phase margin", "view": "schematic",
             "corner": "tt_1.80V_27C", "value": 91.5, "unit": "deg", "passed": True,
             "entry": None}]
    text = unmet.shown(seen, r"^CMFB loop (phase|gain) margin")
    lines = text.splitlines()
    assert lines[0].endswith(": 2") and len(lines) == 3
    assert "59.9 deg" in text and "FAIL" in text and "no value" in text
    assert "loop phase margin " not in text.replace("CMFB loop phase margin", "")
    path = tmp_path / "seen.json"
    path.write_text(json.dumps(seen))
    assert unmet.main(["--seen", str(path), "--show", "^nothing here"]) == 0
    assert unmet.main(["--seen", str(path), "--show", "^nothing here",
                       "--require-ci-seen"]) == 1
    assert "measured no such figure" in capsys.readouterr().err
