"""Test-session timing table (issue 8: CI prints a timing table per stage at the end).

Every test's setup + call + teardown time is summed per stage (the stage is read from the test
file's name) on the controlling process, so the table is right under pytest-xdist too.  The
table gives, per stage, the number of tests, the summed test time (≈ the CPU the stage keeps
busy, since each test runs its simulations in parallel) and the longest single test, and the
session's wall time.  It is written to build/ci_timing.json as well.

CPU: every test's CPU (its process and the children it waited for: ngspice, Magic, KLayout, ...,
from os.times around setup, call and teardown) is measured on the process that runs it (an xdist
worker) and sent with its report (user_properties "cpu_s").  The table gives it per stage and the
estimated wall time of the whole session on a 2-core CI machine: summed CPU / 2 (the best case
with both cores busy all the time; the CI budget is 60 min).

Build folders (issue 13): every worker writes only under its own folder, build/tests/<worker>/
(CHIMED_BUILD, set here before chimed is imported); the inputs that several workers read are made
once in build/shared/ by chimed.prepare on the controlling process, before the workers start, and
are read-only for the workers (CHIMED_SHARED_READONLY=1).  Cores: one job server for the whole
run (chimed.cores: as many slots as the CPUs of os.sched_getaffinity), made here on the
controlling process and inherited by the workers, so the workers' tool processes together never
outnumber the cores; the budget is printed in the session header.
"""
from __future__ import annotations

import json
import os
import time
from collections import defaultdict
from pathlib import Path

import pytest

_ROOT = Path(__file__).resolve().parent.parent
_BASE = Path(os.environ.setdefault("CHIMED_BUILD_BASE",
                                   os.environ.get("CHIMED_BUILD", str(_ROOT / "build"))))
os.environ.setdefault("CHIMED_SHARED", str(_BASE / "shared"))
_WORKER = os.environ.get("PYTEST_XDIST_WORKER")
os.environ["CHIMED_BUILD"] = str(_BASE / "tests" / (_WORKER or "main"))
if _WORKER:
    os.environ["CHIMED_SHARED_READONLY"] = "1"
# the workers' own arithmetic (NumPy's BLAS) in one thread each: the job slots count the tools,
# a BLAS pool of one thread per CPU in every worker would sit outside the budget
for _v in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_v, "1")

from chimed import cores  # noqa: E402  (after CHIMED_BUILD: chimed.paths reads it on import)

if not _WORKER:
    cores.ensure()          # the run's job server; the workers inherit CHIMED_JOBSERVER


def pytest_configure(config):
    """On the controlling process: the shared inputs, before pytest-xdist starts the workers."""
    if hasattr(config, "workerinput") or config.option.collectonly:
        return
    from chimed import prepare
    prepare.prepare(verbose=False)


def pytest_sessionstart(session):
    """The core budget, printed at the start of the run (also under -q)."""
    if hasattr(session.config, "workerinput"):
        return
    n = getattr(session.config.option, "numprocesses", None)
    tr = session.config.pluginmanager.get_plugin("terminalreporter")
    if tr is None:
        return
    for line in (cores.describe(),
                 f"pytest workers: {n if n else 1} (their tool runs share the job slots)",
                 f"build folders: {_BASE / 'tests'}/<worker>; shared inputs (read-only): "
                 f"{os.environ['CHIMED_SHARED']}"):
        tr.write_line(line)


STAGES = (
    ("spec/unit", ("test_spec", "test_frozen_table", "test_ngspice", "test_cores", "test_home",
                   "test_simcost",
                   "test_signoff_tools", "test_signoff_table")),
    ("kit + hand analysis", ("test_kit", "test_hand_")),
    ("cells (schematic benches)", ("test_cell_",)),
    ("layout (DRC, LVS, checks)", ("test_layout_",)),
    ("controller (RTL, gates, cosim)", ("test_rtl", "test_cosim")),
    ("system sign-off (pre-layout)", ("test_system", "test_loop_study", "test_idle_")),
    ("post-layout", ("test_postlayout", "test_core_layout")),
    ("planted faults", ("test_faults",)),
    ("views", ("test_views",)),
)

_T0 = time.monotonic()
_times: dict[str, float] = defaultdict(float)
_cpu: dict[str, float] = defaultdict(float)
_stage_of: dict[str, str] = {}
CI_CORES = 2
CI_BUDGET_S = 60 * 60


def _cpu_now() -> float:
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_setup(item):
    item._ci_cpu0 = _cpu_now()
    yield


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_call(item):
    item._ci_cpu0 = _cpu_now()
    yield


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_teardown(item, nextitem):
    item._ci_cpu0 = _cpu_now()
    yield


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    rep = outcome.get_result()
    c0 = getattr(item, "_ci_cpu0", None)
    if c0 is not None:
        rep.user_properties.append(("cpu_s", _cpu_now() - c0))
    # the figures this phase held against the gate (chimed.unmet), sent with the report so the
    # controlling process sees every worker's
    from chimed import unmet
    seen = unmet.drain_seen()
    if seen:
        rep.user_properties.append(("unmet_seen", json.dumps(seen)))


def stage_of(nodeid: str) -> str:
    f = Path(nodeid.split("::")[0]).stem
    for name, prefixes in STAGES:
        if any(f.startswith(p) for p in prefixes):
            return name
    return "other"


_unmet_seen: list[dict] = []


def pytest_runtest_logreport(report):
    _times[report.nodeid] += getattr(report, "duration", 0.0) or 0.0
    for k, v in getattr(report, "user_properties", ()) or ():
        if k == "cpu_s":
            _cpu[report.nodeid] += float(v)
        elif k == "unmet_seen":
            _unmet_seen.extend(dict(x, test=report.nodeid) for x in json.loads(v))
    _stage_of[report.nodeid] = stage_of(report.nodeid)


def pytest_sessionfinish(session, exitstatus):
    """On the controlling process: every gated figure of the run to build/unmet_seen.json,
    which `make test` prints beside unmet.yaml's recorded best values (python -m chimed.unmet)."""
    if hasattr(session.config, "workerinput"):
        return
    try:
        out = _BASE
        out.mkdir(parents=True, exist_ok=True)
        tmp = out / "unmet_seen.json.tmp"
        tmp.write_text(json.dumps(_unmet_seen, indent=0))
        tmp.replace(out / "unmet_seen.json")
    except OSError:
        pass


def pytest_terminal_summary(terminalreporter):
    if not _times:
        return
    wall = time.monotonic() - _T0
    agg: dict[str, list] = {}
    for nid, t in _times.items():
        a = agg.setdefault(_stage_of[nid], [0, 0.0, 0.0, "", 0.0])
        a[0] += 1
        a[1] += t
        a[4] += _cpu.get(nid, 0.0)
        if t > a[2]:
            a[2], a[3] = t, nid
    tr = terminalreporter
    tr.write_sep("=", "timing per stage")
    tr.write_line(f"{'stage':34s} {'tests':>5s} {'sum (s)':>9s} {'CPU (s)':>9s} "
                  f"{'longest (s)':>11s}  longest test")
    order = [s for s, _ in STAGES] + ["other"]
    for s in order:
        if s in agg:
            n, tot, mx, nid, cpu = agg[s]
            tr.write_line(f"{s:34s} {n:5d} {tot:9.0f} {cpu:9.0f} {mx:11.0f}  {nid}")
    tot = sum(a[1] for a in agg.values())
    cpu = sum(a[4] for a in agg.values())
    est = cpu / CI_CORES
    tr.write_line(f"{'all':34s} {len(_times):5d} {tot:9.0f} {cpu:9.0f}   session wall {wall:.0f} s")
    from chimed import cores as _cores
    tr.write_line(f"estimated wall on a {CI_CORES}-core CI machine: summed test CPU / {CI_CORES} = "
                  f"{est:.0f} s ({est / 60:.1f} min; budget {CI_BUDGET_S / 60:.0f} min"
                  f"{', OVER' if est > CI_BUDGET_S else ''}); this session's wall {wall:.0f} s "
                  f"({wall / 60:.1f} min)")
    tr.write_line(f"(CPU summed with {_cores.budget()} tool(s) at once: a simulation takes more CPU "
                  f"the more run beside it, so on many cores the estimate reads high; the measure "
                  f"is a run pinned to {CI_CORES} cores, taskset -c 0,1 bash .ci/run)")
    try:
        out = _BASE
        out.mkdir(parents=True, exist_ok=True)
        (out / "ci_timing.json").write_text(json.dumps(
            {"wall": wall, "cpu": cpu, f"est_wall_{CI_CORES}core": est,
             "stages": {s: {"tests": a[0], "sum": a[1], "cpu": a[4], "longest": a[2],
                            "longest_test": a[3]} for s, a in agg.items()},
             "tests": _times, "tests_cpu": dict(_cpu)}, indent=1))
    except OSError:
        pass


# The longest files first: with --dist loadfile each file is one unit of work, handed out in
# collection order, so a long file collected last (the system benches) would start only when a
# worker frees up and stretch the whole run.  Measured longest first (CI timing table).
LONG_FIRST = ("test_system", "test_postlayout_system", "test_cosim", "test_layout_bridge", "test_layout_core",
              "test_cell_oscillator", "test_postlayout_oscillator", "test_idle_corners",
              "test_cell_integrator",
              "test_cell_comparator",
              "test_cell_mute", "test_faults", "test_cell_ocsense", "test_cell_deadtime")


def pytest_collection_modifyitems(session, config, items):
    def rank(item):
        f = Path(str(item.fspath)).stem
        return LONG_FIRST.index(f) if f in LONG_FIRST else len(LONG_FIRST)
    items[:] = [it for _, it in sorted(enumerate(items), key=lambda p: (rank(p[1]), p[0]))]
