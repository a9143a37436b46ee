"""The whole core layout (chimed/core_layout.py): the clean core passes every check; planted
faults fail the check that should catch them.

Wall times measured on the (busy, 8-core) machine: the clean core's full sign-off runs ONCE
(module fixture): plan 12 s, draw 5 s, then KLayout DRC 43 s, Magic drc(full) 118 s and LVS
(flatten + extraction + netgen) 58 s run in parallel (three processes: 118-149 s wall; one after
the other ~240 s), ring and current checks 3 s each: ~140 s for the fixture.  The open-route
fault runs plan + draw + LVS only (60-71 s); the narrowed strap plan + draw + the current check
(16-19 s).  Whole file: 215-232 s.
"""
import os
import re

import pytest

from chimed import core_layout as cl
from chimed import spec as spec_mod
from chimed import unmet
from chimed.core import PINS, Core
from chimed.paths import build_dir

SPEC = spec_mod.load("specs/earpiece.yaml")


def _wd(tag):
    return build_dir("layout", "core_tests", f"{tag}_{os.environ.get('PYTEST_XDIST_WORKER', 'w')}")


@pytest.fixture(scope="module")
def clean():
    return cl.run(SPEC, workdir=_wd("clean"))


def test_clean_core_passes_all_checks(clean):
    r = clean
    # DRC counts, LVS, rings, current density and the core_area row: the one gate
    unmet.assert_met(cl.figures(SPEC, r), "layout:core", min_checked=7)
    assert r.clean
    # every output-path extension to the pins is among the measured straps
    nets = {w.net for w in r.current.worst}
    assert {"OUTA", "OUTB"} <= nets or any("extension" in w.what for w in r.current.worst)
    assert r.plan.area_um2 > 0


def test_core_pins_in_order(clean):
    top = clean.plan.layout.cells[clean.plan.top]
    assert tuple(p[0] for p in top.ports) == PINS
    # the extracted netlist's top ports are the core's pins (LVS also compares them)
    text = re.sub(r"\n\+", " ", clean.lvs.layout_spice.read_text())
    m = re.search(rf"^\.subckt {clean.plan.top} (.*?)$", text, re.M)
    assert set(m.group(1).split()) >= set(PINS)


def test_no_internal_net_is_a_pin_by_case():
    """SPICE is case-insensitive: an internal net named like a pin apart from case IS the pin
    (the EN·BEN gate's output was once 'ben', i.e. the BEN pin).  None may remain, and the
    detector finds a planted one."""
    core = Core(SPEC)
    text = core.netlist()
    assert cl.case_collisions(text, core.name) == {}
    planted = text.replace(" ben_i ", " ben ")
    assert planted != text
    assert "ben" in cl.case_collisions(planted, core.name)


def test_open_route_fails_lvs():
    r = cl.run(SPEC, faults=("open",), steps=("lvs",), workdir=_wd("open"))
    assert not r.lvs.passed


def test_narrow_strap_fails_current_check():
    r = cl.run(SPEC, faults=("narrow_strap",), steps=("current",), workdir=_wd("narrow"))
    assert not r.current.passed
    assert any("OUTA" in f.what and "extension" in f.what for f in r.current.failures)


def test_floorplan_is_the_smallest_candidate(clean):
    """The plan adapts to the cells' sizes: of the arrangements placed and routed, the one drawn
    has the smallest bounding box; the controller reserve keeps its budgeted area."""
    m = clean.plan.meta
    areas = [a[2] for a in m["arrangements_mm2"]]
    assert len(areas) == len(cl.ARRANGEMENTS) * len(cl.BIAS_VARIANTS)
    assert clean.plan.area_um2 / 1e6 == pytest.approx(min(areas), abs=1e-5)
    c = m["controller_reserve_um"]
    assert (c[2] - c[0]) * (c[3] - c[1]) >= cl.CTRL_W * cl.CTRL_H / 1e6 * (1 - 1e-3)


def test_zone_clash_detector():
    """Left and right channel tracks of different nets closer than m4 spacing in the spine zone
    are caught (the right region then moves up); the same net's tracks may touch."""
    near = {"L0": {"a": (1000, 1400, 0, 5000)}, "R1": {"b": (1500, 1900, 4000, 9000)}}
    assert cl._zone_clash(near)
    same = {"L0": {"VSS": (1000, 1400, 0, 5000)}, "R1": {"VSS": (1500, 1900, 4000, 9000)}}
    assert not cl._zone_clash(same)
    apart = {"L0": {"a": (1000, 1400, 0, 5000)}, "R1": {"b": (2200, 2600, 4000, 9000)}}
    assert not cl._zone_clash(apart)
