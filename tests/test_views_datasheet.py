"""Datasheet (chimed/views/datasheet.py) from a small results fixture written for this test
(tests/cases/datasheet/: sign-off results of two corners with a failing THD at ss and a failing
PSRR yield, no pop/overdrive/output-power bench; three layout cells; the core's placement
structure).  No simulation: the spec is the real one, the results are the fixture."""
from __future__ import annotations

import copy
import json
import re
from pathlib import Path

import pytest
import yaml

from chimed import spec as spec_mod
from chimed.core import PINS
from chimed.views import datasheet as ds
from chimed.views.symbol import directions

CASES = Path(__file__).parent / "cases" / "datasheet"


def _write(spec, tmp: Path, plots: bool = False):
    res = json.loads((CASES / "signoff_fixture.json").read_text())
    p = ds.write(spec, res, "ci", CASES / "signoff_fixture.json", outdir=tmp,
                 layout_dir=CASES / "layout", netlist=(CASES / "core_netlist.spice").read_text(),
                 plots=plots)
    return p.read_text(), json.loads(p.with_suffix(".json").read_text())


def _revised_spec(tmp: Path):
    """earpiece with its output_power row revised (tightened: ≥ 150 mW against the brief's
    100 mW; a revision never eases a limit of the brief's table, the loader refuses that)."""
    raw = yaml.safe_load((spec_mod.SPECS / "earpiece.yaml").read_text())
    raw = copy.deepcopy(raw)
    row = raw["table"]["output_power"]
    row.update({"limit": 150, "status": "revised",
                "reason": "test fixture: the limit is raised above the brief's figure to check "
                          "that the datasheet shows both side by side"})
    return spec_mod.parse(raw, tmp / "earpiece.yaml")


@pytest.fixture(scope="module")
def sheet(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("ds")
    spec = spec_mod.load("earpiece")
    md, twin = _write(spec, tmp, plots=True)
    return spec, md, twin, tmp


def _row_line(md: str, rid: str) -> list[str]:
    lines = [ln for ln in md.splitlines() if ln.startswith(f"| `{rid}` |")]
    assert len(lines) == 1, f"row {rid}: {len(lines)} table lines"
    return [c.strip() for c in lines[0].strip("|").split(" | ")]


def test_every_row_with_its_brief(sheet):
    spec, md, twin, _ = sheet
    for rid, row in spec.rows.items():
        cells = _row_line(md, rid)
        assert f"{row.brief} [{row.status}]".replace("|", "/") in cells
        assert cells[2] == row.unit


def test_revised_limit_shows_the_brief(tmp_path):
    spec = _revised_spec(tmp_path)
    md, twin = _write(spec, tmp_path)
    cells = _row_line(md, "output_power")
    assert "≥ 150 (revised; brief: ≥ 100)" in cells, cells
    f = next(x for x in twin["figures"] if x["row"] == "output_power" and x["corner"] == "summary"
             and x["column"] == "schematic")
    assert f["limit"] == 150 and f["brief_limit"] == 100 and f["status"] == "revised"
    # an unrevised row shows no "brief:" in its limit cell
    assert not any("brief:" in c for c in _row_line(md, "thd"))


def test_failing_figure_is_fail(sheet):
    spec, md, twin, _ = sheet
    assert _row_line(md, "thd")[-1].startswith("**FAIL**")       # 0.15 % at ss > 0.1 %
    assert _row_line(md, "psrr_20hz")[-1].startswith("**FAIL**")  # yield 5/6 < 85 %
    assert _row_line(md, "idle_current")[-1] == "pass"
    ss = next(f for f in twin["figures"] if f.get("row") == "thd" and f["corner"] ==
              "ss_1.62V_125C" and f["column"] == "schematic")
    assert ss["pass"] is False and ss["value"] == pytest.approx(0.15)


def test_missing_figure_not_measured(sheet):
    spec, md, twin, _ = sheet
    for rid in ("pop_peak", "output_power", "overdrive", "core_area"):
        cells = _row_line(md, rid)
        assert cells[3:9] == [ds.NM] * 6, rid          # min/typ/max, schematic and extracted
        assert cells[-1] == ds.NM
        assert not re.search(r"\d", " ".join(cells[3:9]))
        f = next(x for x in twin["figures"] if x.get("row") == rid and x["corner"] == "summary"
                 and x["column"] == "schematic")
        assert f["value"] is None and f["pass"] is None and not f["measured"]
    # no extracted results in the fixture: every extracted column reads not measured
    for rid in spec.rows:
        assert _row_line(md, rid)[6:9] == [ds.NM] * 3
    assert "start-up waveform (pop)**: not measured in this form" in md
    assert "| — | controller |" in md and twin["idle"]["off_core"][0]["block"] == "controller"


def test_json_twin_matches_markdown(sheet):
    spec, md, twin, _ = sheet
    summ = {(f["row"], f["column"]): f for f in twin["figures"] if f["corner"] == "summary"}
    assert {r for r, _ in summ} == set(spec.rows)
    for rid in spec.rows:
        cells = _row_line(md, rid)
        for i, col in ((3, "schematic"), (6, "extracted")):
            s = summ[(rid, col)]["summary"]
            assert cells[i:i + 3] == [s["text"]["min"], s["text"]["typ"], s["text"]["max"]]
            for k in ("min", "typ", "max"):
                v = s[k]
                assert (s["text"][k] == ds.NM) == (v is None)
                if v is not None:
                    assert float(s["text"][k]) == pytest.approx(v, rel=1e-3)
        res = {True: "pass", False: "**FAIL**", None: ds.NM}[summ[(rid, "schematic")]["pass"]]
        assert cells[-1].startswith(res)
    # every figure has the twin's fields
    for f in twin["figures"]:
        assert {"name", "config", "corner", "value", "unit", "limit", "margin", "pass"} <= set(f)
    assert twin["form"] == "ci" and twin["corners"] == ["tt_1.80V_27C", "ss_1.62V_125C"]
    assert f"commit {twin['commit']}" in md.splitlines()[0]
    # typ is the tt corner's value: idle current 41.5 µA in the fixture
    assert summ[("idle_current", "schematic")]["summary"]["typ"] == pytest.approx(41.5)


def test_pinout_idle_area_plots(sheet):
    spec, md, twin, tmp = sheet
    d = directions()
    assert [p["pin"] for p in twin["pins"]] == list(PINS)
    for p in twin["pins"]:
        assert f"| {p['number']} | {p['pin']} | {d[p['pin']]} |" in md
        assert p["description"]
    g = {x["pins"]: x for x in twin["idle"]["groups"]}
    assert g["VDDD + VDDP"]["values_uA"]["tt_1.80V_27C"] == pytest.approx(20.0)
    assert g["VDDO"]["budget_uA"] == pytest.approx(spec.budget_current["oscillator"] * 1e6)
    cells = {c["cell"]: c for c in twin["area"]["cells"]}
    assert cells["comparator"]["count"] == 2 and cells["bridge"]["count"] == 1
    assert twin["area"]["total"] == pytest.approx(0.006 + 2 * 0.002 + 0.03)
    for pl in twin["plots"]:
        if pl["png"]:
            assert (tmp / pl["png"]).exists()
            assert f"]({pl['png']})" in md
        else:
            assert "not measured" in pl["status"]
    assert (tmp / "earpiece" / "block_diagram.png").exists()


def test_idle_record_not_steady_fails_the_breakdown(tmp_path):
    """An idle record that is not a steady state (chimed/benches/system.py idle_steady) at one
    corner: the idle row and that corner's breakdown figures fail with the reason, never a pass
    on its average."""
    spec = spec_mod.load("earpiece")
    res = json.loads((CASES / "signoff_fixture.json").read_text())
    why = "outa crossed VDD/2 2 time(s) up and 2 down in carrier period 3 of 6"
    res["corners"]["ss_1.62V_125C"]["idle"]["steady"].update(ok=False, reasons=[why])
    p = ds.write(spec, res, "ci", CASES / "signoff_fixture.json", outdir=tmp_path,
                 layout_dir=CASES / "layout", netlist=(CASES / "core_netlist.spice").read_text(),
                 plots=False)
    md, twin = p.read_text(), json.loads(p.with_suffix(".json").read_text())
    assert _row_line(md, "idle_current")[-1].startswith("**FAIL**")
    assert f"gives no figure at ss_1.62V_125C (not a steady state: {why})" in md
    figs = [f for f in twin["figures"] if f.get("group") == "idle breakdown"
            and f["corner"] == "ss_1.62V_125C"]
    assert figs and all(f["pass"] is False and why in f["note"] for f in figs)
    tt = [f for f in twin["figures"] if f.get("group") == "idle breakdown"
          and f["corner"] == "tt_1.80V_27C"]
    assert tt and all(f["pass"] is True for f in tt)
