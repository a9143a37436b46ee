"""The run's budget of cores and its job slots (chimed/cores.py), and the per-worker build folders.

The job server's invariant is shown by counts, never by time: with n slots, n takes succeed and
the next one finds none (in this process or another one), and a slot given back can be taken
again; tool runs in several processes and threads never hold more slots at once than there are.
Each scenario runs in a fresh Python process with a job server of its own, so the test session's
(made by tests/conftest.py and shared by all workers) is not disturbed.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

from chimed import cores, paths

ROOT = Path(__file__).resolve().parent.parent


def _py(code: str, env: dict | None = None, **kw) -> subprocess.CompletedProcess:
    e = {k: v for k, v in os.environ.items() if k not in (cores.ENV_FIFO, cores.ENV_JOBS)}
    e.update(env or {})
    return subprocess.run([sys.executable, "-c", textwrap.dedent(code)], cwd=ROOT, env=e,
                          capture_output=True, text=True, **kw)


# --- the budget ---------------------------------------------------------------------------------
def test_budget_is_the_affinity(monkeypatch):
    monkeypatch.delenv(cores.ENV_JOBS, raising=False)
    assert cores.cpus() == len(os.sched_getaffinity(0))
    assert cores.budget() == cores.cpus()


def test_budget_follows_a_narrower_affinity():
    """taskset / a cpuset narrows the budget (the pinned CI run): a child pinned to one CPU."""
    r = _py("import os; os.sched_setaffinity(0, {min(os.sched_getaffinity(0))});"
            "from chimed import cores; print(cores.budget())")
    assert r.returncode == 0, r.stderr
    assert r.stdout.split() == ["1"]


@pytest.mark.parametrize("value,ok", [("1", True), ("0", False), ("abc", False),
                                      ("cpus", True), ("cpus+1", False)])
def test_chimed_jobs_may_only_lower_the_budget(monkeypatch, value, ok):
    n = cores.cpus()
    v = value.replace("cpus+1", str(n + 1)).replace("cpus", str(n))
    monkeypatch.setenv(cores.ENV_JOBS, v)
    if ok:
        assert cores.budget() == int(v)
    else:
        with pytest.raises(cores.BudgetError, match=rf"{cores.ENV_JOBS}.*1\.\.{n}"):
            cores.budget()


# --- the slots ----------------------------------------------------------------------------------
def test_n_slots_then_none_then_one_given_back():
    r = _py("""
        from chimed import cores
        cores.create(3)
        got = [cores.try_slot() for _ in range(3)]
        assert all(got), got
        assert cores.try_slot() is None          # a 4th: none free
        cores.give_back(got.pop())
        t = cores.try_slot()
        assert t is not None                     # the one given back
        assert cores.try_slot() is None
        print("held", cores.held())
        """)
    assert r.returncode == 0, r.stderr
    assert r.stdout.split() == ["held", "3"]


def test_slots_are_shared_between_processes():
    """A child that inherits the job server (CHIMED_JOBSERVER) takes 2 of 3 slots: its parent
    then gets one, and no more until the child gives its back."""
    r = _py("""
        import os, subprocess, sys
        from chimed import cores
        cores.create(3)
        child = subprocess.Popen([sys.executable, "-c",
            "from chimed import cores; a = cores.try_slot(); b = cores.try_slot();"
            "assert a and b; print('took', flush=True); input(); cores.give_back(a);"
            "cores.give_back(b); print('gave', flush=True)"],
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True)
        assert child.stdout.readline().strip() == "took"
        mine = cores.try_slot()
        assert mine is not None
        assert cores.try_slot() is None          # 2 held by the child, 1 by me
        child.stdin.write("\\n"); child.stdin.flush()
        assert child.stdout.readline().strip() == "gave"
        child.wait()
        assert cores.try_slot() is not None and cores.try_slot() is not None
        assert cores.try_slot() is None
        print("ok")
        """)
    assert r.returncode == 0, r.stderr
    assert r.stdout.split() == ["ok"]


def test_tool_runs_never_outnumber_the_slots(tmp_path):
    """Three processes, each with a pool of 6 threads, run 18 tool processes through
    cores.run on a job server of 2 slots.  Every tool run appends 'start'/'end' with a counter of
    runs in progress (under an exclusive open of a counter file): the counter never passes 2."""
    log = tmp_path / "events.txt"
    probe = tmp_path / "probe.py"
    probe.write_text(textwrap.dedent(f"""
        import fcntl, time
        def bump(d):
            with open({str(tmp_path / "count")!r}, "a+") as f:
                fcntl.flock(f, fcntl.LOCK_EX)
                f.seek(0); n = int(f.read() or 0) + d
                f.seek(0); f.truncate(); f.write(str(n))
                with open({str(log)!r}, "a") as g:
                    g.write(("start " if d > 0 else "end ") + str(n) + chr(10))
        bump(1); time.sleep(0.05); bump(-1)
        """))
    worker = tmp_path / "worker.py"
    worker.write_text(textwrap.dedent(f"""
        import sys
        from concurrent.futures import ThreadPoolExecutor
        from chimed import cores
        with ThreadPoolExecutor(6) as ex:
            list(ex.map(lambda i: cores.run([sys.executable, {str(probe)!r}], {str(tmp_path)!r},
                                            what="probe", hang_after=600), range(6)))
        """))
    r = _py(f"""
        import subprocess, sys
        from chimed import cores
        cores.create(2)
        ps = [subprocess.Popen([sys.executable, {str(worker)!r}]) for _ in range(3)]
        assert all(p.wait() == 0 for p in ps)
        """)
    assert r.returncode == 0, r.stderr
    ev = log.read_text().split("\n")
    starts = [int(x.split()[1]) for x in ev if x.startswith("start")]
    assert len(starts) == 18
    assert max(starts) <= 2, f"{max(starts)} tool runs at once on 2 slots"


def test_planted_fault_the_counter_sees_overcommit(tmp_path):
    """The check above can fail: the same probe run without the job server (plain threads) with
    a barrier that holds 3 runs in progress at once is counted as 3."""
    count = tmp_path / "count"
    code = f"""
        import fcntl, threading
        barrier = threading.Barrier(3)
        peak = []
        def bump(d):
            with open({str(count)!r}, "a+") as f:
                fcntl.flock(f, fcntl.LOCK_EX)
                f.seek(0); n = int(f.read() or 0) + d
                f.seek(0); f.truncate(); f.write(str(n))
                peak.append(n)
        def run():
            bump(1); barrier.wait(); bump(-1)
        ts = [threading.Thread(target=run) for _ in range(3)]
        [t.start() for t in ts]; [t.join() for t in ts]
        print(max(peak))
        """
    r = _py(code)
    assert r.returncode == 0, r.stderr
    assert int(r.stdout) == 3 and not int(r.stdout) <= 2


def test_nested_slot_is_refused():
    r = _py("""
        from chimed import cores
        cores.create(2)
        with cores.slot():
            try:
                with cores.slot():
                    pass
            except RuntimeError as e:
                print("refused" if "nested" in str(e) else e)
        """)
    assert r.returncode == 0, r.stderr
    assert r.stdout.split() == ["refused"]


def test_extra_slots_only_when_free():
    r = _py("""
        from chimed import cores
        cores.create(3)
        other = cores.try_slot()
        with cores.slot(extra=5) as n:
            print(n, cores.try_slot())
        """)
    assert r.returncode == 0, r.stderr
    assert r.stdout.split() == ["2", "None"]


def test_hang_guard(tmp_path):
    """A tool that never ends is killed by its hang guard and reported as hung, with its log."""
    with pytest.raises(cores.ToolHung, match="hung") as e:
        cores.run(["sleep", "infinity"], tmp_path, what="sleep", hang_after=0.5,
                  log=tmp_path / "sleep.log")
    assert e.value.log.exists()


# --- this session -------------------------------------------------------------------------------
def test_session_has_one_job_server_of_the_budget():
    """tests/conftest.py made one job server on the controlling process; every worker uses it."""
    path = os.environ.get(cores.ENV_FIFO)
    assert path and Path(path).exists()
    assert cores.slots() == cores.budget()


def test_worker_writes_its_own_folder():
    w = os.environ.get("PYTEST_XDIST_WORKER")
    base = Path(os.environ["CHIMED_BUILD_BASE"])
    assert paths.BUILD == base / "tests" / (w or "main")
    assert paths.SHARED == base / "shared"
    if w:
        assert paths.shared_readonly()


def test_no_folder_locks_or_run_ids_in_the_test_path():
    """Workers no longer take turns on folder locks nor share results through a run id."""
    hits = subprocess.run(["git", "grep", "-n", "-E", r"fcntl|\bflock\b|TESTRUNUID", "--",
                           "chimed", "tests", "rtl/Makefile", ":!tests/test_cores.py"],
                          cwd=ROOT, capture_output=True, text=True).stdout
    assert hits == "", hits


def test_no_test_asserts_on_a_time():
    pat = re.compile(r"^\s*assert .*(\b(wall|cpu|cpu_s|wall_s|compile_s|elapsed|duration)\b|"
                     r"monotonic\(|perf_counter|time\.time)")
    bad = [f"{p.name}:{i}: {ln.strip()}" for p in sorted((ROOT / "tests").glob("*.py"))
           for i, ln in enumerate(p.read_text().splitlines(), 1) if pat.search(ln)]
    assert bad == [], bad


def test_every_tool_runs_in_a_slot():
    """Only chimed/cores.py starts tool processes in chimed/ (git alone is run directly)."""
    out = subprocess.run(["git", "grep", "-n", "-E", r"subprocess\.(run|Popen|call|check_)",
                          "--", "chimed"], cwd=ROOT, capture_output=True, text=True).stdout
    bad = [ln for ln in out.splitlines()
           if not ln.startswith("chimed/cores.py") and '"git"' not in ln]
    assert bad == [], bad


def test_kit_paths_need_pdk_root():
    r = _py("import chimed.paths as p; print(p.PDK)", env={"PDK_ROOT": ""})
    assert r.returncode != 0 and "PDK_ROOT is not set" in r.stderr
    r = _py("import chimed.paths as p; print(p.PDK)", env={"PDK": "nokit"})
    assert r.returncode != 0 and "PDK='nokit'" in r.stderr and "sky130A" in r.stderr
    r = _py("import chimed.paths as p; print(p.PDK)", env={"PDK_ROOT": str(ROOT / "nokit")})
    assert r.returncode != 0 and "no sky130A/libs.tech" in r.stderr
    # what does not need the kit runs without it
    r = _py("from chimed import spec; print(spec.load('earpiece').config)", env={"PDK_ROOT": ""})
    assert r.returncode == 0 and r.stdout.strip() == "earpiece", r.stderr


def test_portable_names_no_machine_folder():
    text = json.dumps({"a": str(paths.BUILD / "x.spice"), "b": str(paths.ROOT / "reports/y.png"),
                       "c": f".lib {paths.SKY130_LIB} tt"})
    out = paths.portable(text)
    assert str(paths.ROOT) not in out and str(paths.PDK_ROOT) not in out
    assert '"build/x.spice"' in out and '"./reports/y.png"' in out
    assert "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" in out
