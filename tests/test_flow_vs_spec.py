"""What the flow uses equals what the spec says (no simulation): the corners of each form, the
Monte Carlo seed and sample counts of every bench, the limits in the committed sign-off reports,
the extraction corner of CI's post-layout run.  The CI form's own run is compared in
tests/test_system.py (test_the_form_ran_what_the_spec_says)."""
from __future__ import annotations

import json
import re

import pytest

from chimed import spec as spec_mod
from chimed.benches import system
from chimed.paths import REPORTS
from chimed.signoff import table

CONFIGS = spec_mod.configs()


@pytest.mark.parametrize("config", CONFIGS)
def test_forms_run_the_spec_corners(config):
    s = spec_mod.load(config)
    ci = [c.name for c in s.ci_corners]
    # the idle bench (and the trim search it needs) also at corners.ci_idle, written out here
    extra = [f"{c['process']}_{c['supply']:.2f}V_{c['temperature']:g}C".replace("-", "m")
             for c in s.raw["corners"].get("ci_idle", [])]
    ci_idle = ci + [e for e in extra if e not in ci]
    tt = [c.name for c in s.ci_corners if c.process == "tt"][:1]
    allc = [c.name for c in s.all_corners]
    f = system.make_form(s, "ci")
    names = {b: [c.name for c in cs] for b, cs in f.corners.items()}
    assert names["trim"] == ci_idle and names["idle"] == ci_idle and names["thd6k"] == tt
    f = system.make_form(s, "short")
    names = {b: [c.name for c in cs] for b, cs in f.corners.items()}
    assert names["trim"] == ci_idle and names["idle"] == ci_idle
    for b in ("thd1k", "thd6k", "efficiency"):
        assert names[b] == ci, b
    f = system.make_form(s, "full")
    names = {b: [c.name for c in cs] for b, cs in f.corners.items()}
    for b in ("trim", "idle", "thd1k", "thd6k", "efficiency", "output_power"):
        assert names[b] == allc, b
    assert len(allc) == len(s.process) * len(s.supplies) * len(s.temperatures)
    # the averaged model: loop gain at the CI corners in CI; the Monte Carlo at tt
    assert table.AVG_FORMS["ci"] == ("ci", "tt") and table.POP_FORMS["ci"] == "tt"
    # post-layout in CI: the extracted core at the spec's tt CI corner
    assert set(table.PEX_BENCHES["ci"]) == {"trim", "idle"}


@pytest.mark.parametrize("config", CONFIGS)
def test_monte_carlo_seed_and_count_are_the_specs(config):
    """The averaged model's PSRR Monte Carlo as table.collect renders it: the first deck seeded
    with spec.mc_seed, one mc_source per sample, spec.mc_ci_samples samples in CI and
    spec.mc_full_samples in the full form (read from the deck text)."""
    from types import SimpleNamespace
    from chimed.benches import sys_avg
    from chimed.core import Core
    s = spec_mod.load(config)
    tt = next(c for c in s.ci_corners if c.process == "tt")
    states = {tt.name: SimpleNamespace(idle={"tri_min": 0.45, "tri_max": 0.99, "tcm": 0.72,
                                             "fc": 250e3})}
    core = Core(s)
    for form, n in (("ci", s.mc_ci_samples), ("short", s.mc_ci_samples),
                    ("full", s.mc_full_samples)):
        assert table.mc_samples(s, form) == n
        decks, plan = sys_avg.decks(s, states, core, [], [], n, 0.0, tt)
        seeds = [int(x) for _, d in decks for x in re.findall(r"^setseed\s+(\d+)", d, re.M)]
        draws = sum(len(re.findall(r"^mc_source\s*$", d, re.M)) for _, d in decks)
        assert seeds and min(seeds) == s.mc_seed, seeds
        assert draws == n and plan["mc_samples"] == n


@pytest.mark.parametrize("config", CONFIGS)
def test_committed_signoff_report_limits_are_the_specs(config):
    """Every row figure of reports/signoff/<config>.json carries the spec's limit and sense."""
    s = spec_mod.load(config)
    p = REPORTS / "signoff" / f"{config}.json"
    figs = json.loads(p.read_text())["figures"]
    rows = [f for f in figs if f["name"] in s.rows]
    assert rows, f"{p}: no row figure"
    for f in rows:
        r = s.rows[f["name"]]
        lim = tuple(f["limit"]) if isinstance(f["limit"], list) else f["limit"]
        assert f["sense"] == r.sense and lim == r.limit and f["unit"] == r.unit, (p, f)
    for f in figs:
        if f["name"].startswith("extracted: ") and f["name"][11:] in s.rows:
            r = s.rows[f["name"][11:]]
            lim = tuple(f["limit"]) if isinstance(f["limit"], list) else f["limit"]
            assert lim == r.limit and f["sense"] == r.sense, (p, f)


@pytest.mark.parametrize("config", CONFIGS)
def test_committed_datasheet_limits_are_the_specs(config):
    """Every row of reports/datasheet/<config>.json carries the spec's limit, sense, unit and the
    brief's figure beside it."""
    s = spec_mod.load(config)
    p = REPORTS / "datasheet" / f"{config}.json"
    figs = [f for f in json.loads(p.read_text())["figures"] if f.get("row") in s.rows]
    assert {f["row"] for f in figs} == set(s.rows), p
    for f in figs:
        r = s.rows[f["row"]]
        norm = (lambda x: tuple(x) if isinstance(x, list) else x)
        assert norm(f["limit"]) == r.limit and f["sense"] == r.sense and f["unit"] == r.unit, f
        assert norm(f["brief_limit"]) == r.brief_limit and f["status"] == r.status, f
