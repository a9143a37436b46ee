"""Simulation cost of the whole core: CPU seconds per µs of circuit time (``make bench``).

Why it matters: every system figure of the table is a transient of the whole core at
transistor level, resolved to ~1 ns at the PWM edges.  What one µs of circuit time costs decides
how much of the table CI can prove on every landing (a coherent 1 kHz record is 1 ms).

What is measured, per view (``schematic``: ``Core(spec)``; ``extracted``: the core layout
extracted with every parasitic C, chimed/signoff/postlayout.py) and operating point (``idle``: no
input; ``fs085``: 0.85 FS differential sine of one period per 42 carrier periods, ≈ 6 kHz), at
tt 1.8 V 27 °C, one ngspice thread, with the signal benches' solver settings
(chimed/benches/system.py ``solver_option``, ``TMAX_SIG``, ``RELTOL_SIG``, ``TRTOL``; ``--set``
overrides them):

* the deck is the system benches' own (``system.tran_deck``): power-up, ``T_SETTLE`` for the
  loop to settle, then a window of ``periods`` carrier periods; ngspice pauses at the window's
  start (``stop when``), prints its statistics (``rusage all``), resumes and prints them again at
  the end, so the window's cost is the difference: start-up transients do not count;
* **cost** = the ngspice process's CPU seconds (user + system, read from /proc by ``CPU_SH``,
  which the deck runs at the window's start and end) over the window's µs.  ngspice's own
  "analysis time" is a wall-clock time in this build (measured: 295 s against 210 s of CPU on a
  loaded machine), so it is kept as the window's wall time only.  The whole run's CPU as the OS
  counts it for the process (chimed.cores) over the whole simulated time is given beside it, and
  the CPU read at the end is cross-checked against that count;
* time-step statistics of the window: accepted and rejected time points, Newton iterations per
  accepted point, mean step; the window's accepted points are cross-checked against the points
  the deck wrote from the window's start (``npts``);
* size: circuit equations and matrix non-zeroes (ngspice), devices by kind and circuit nodes
  (counted on ngspice's expanded listing of the deck, ``listing e``).

Each point runs ``repeats`` times (3); the table gives min / median / max, because the machines
are shared and noisy: compare ratios within one run.  All runs of one bench go in one batch in
the run's job slots (chimed.cores).  The judgement (``verdict``): the schematic core at 0.85 FS
against the spec's ``simulation.cost_max`` (median of the repeats), the extracted core's cost
over the schematic's at the same point against ``simulation.extracted_ratio_max``.

``python -m chimed.benches.simcost <config> [--views schematic extracted] [--repeats 3]
[--periods 5] [--set tmax=10n ...]`` → reports/bench.md and its JSON twin reports/bench.json
(``--out`` elsewhere; a study of other settings should not overwrite the committed report).
"""
from __future__ import annotations

import argparse
import json
import math
import re
import statistics
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..ngspice import Result, SimulationError, run_many
from ..paths import REPORTS, build_dir
from ..results import write_command_report
from ..spec import Spec
from . import system

SUBDIR = "bench"
OPS = ("idle", "fs085")
VIEWS = ("schematic", "extracted")
N_TONE = 42            # carrier periods per signal period at fs085 (the CI form's 6 kHz record)
REPEATS = 3
PERIODS = 5            # carrier periods in the measured window


class CostParseError(SimulationError):
    """A run's statistics could not be read: a cost that cannot be read is no cost."""


# Run by the deck (`shell sh cpu.sh start|end`): the CPU seconds, user + system, of the ngspice
# process that runs it, into cpu_<mark>.txt.  ngspice's `$` substitution leaves no way to name
# the parent's pid on the command line itself, hence the file.
CPU_SH = """# CPU seconds (user + system) of the ngspice process that runs this script -> cpu_$1.txt
p=$PPID
while [ "$p" -gt 1 ] && [ "$(cat /proc/$p/comm)" != ngspice ]; do
  p=$(cut -d' ' -f4 /proc/$p/stat)
done
awk -v t="$(getconf CLK_TCK)" '{print ($14 + $15) / t}' /proc/$p/stat > "cpu_$1.txt"
"""
FILES = {"cpu.sh": CPU_SH}


def read_cpu(workdir: Path, mark: str) -> float:
    f = Path(workdir) / f"cpu_{mark}.txt"
    if not f.exists():
        raise CostParseError(f"{f}: not written (the deck's `shell sh cpu.sh {mark}` did not "
                             f"run)")
    txt = f.read_text().strip()
    try:
        v = float(txt)
    except ValueError:
        raise CostParseError(f"{f}: {txt!r} is not a number of CPU seconds")
    if not (math.isfinite(v) and v >= 0):
        raise CostParseError(f"{f}: {txt!r} is not a number of CPU seconds")
    return v


# --- ngspice statistics ------------------------------------------------------------------------
# `rusage all` lines read (name as ngspice prints it → key)
STATS = {
    "Transient analysis time": "tran_s",
    "Transient timepoints": "timepoints",
    "Accepted timepoints": "accepted",
    "Rejected timepoints": "rejected",
    "Transient iterations": "iterations",
    "Circuit Equations": "equations",
    "Circuit total non-zeroes": "nonzeros",
    "Transient load time": "load_s",
    "Transient factor time": "factor_s",
    "Transient solve time": "solve_s",
}
_STAT_LINE = re.compile(r"^(" + "|".join(re.escape(k) for k in STATS) + r")\s*=\s*(\S+)\s*$",
                        re.M)
MARK_START, MARK_END = "COST mark = start", "COST mark = end"


def parse_stats(block: str, where: str) -> dict[str, float]:
    """The STATS of one `rusage all` block; every one must be there and be a number."""
    got: dict[str, float] = {}
    for name, val in _STAT_LINE.findall(block):
        try:
            got[STATS[name]] = float(val)
        except ValueError:
            raise CostParseError(f"{where}: '{name} = {val}' is not a number")
    missing = [k for k, v in STATS.items() if v not in got]
    if missing:
        raise CostParseError(f"{where}: ngspice's statistics lack {', '.join(missing)}")
    return got


def parse_cost_log(text: str, where: str = "ngspice output") -> tuple[dict, dict]:
    """(statistics at the window's start, at the end) from a cost run's output."""
    i, j = text.find(MARK_START), text.find(MARK_END)
    if i < 0 or j < 0 or j < i:
        raise CostParseError(f"{where}: no '{MARK_START}' … '{MARK_END}' section (the run did "
                             f"not pause and resume at the window's start)")
    return parse_stats(text[i:j], f"{where} (window start)"), \
        parse_stats(text[j:], f"{where} (end)")


def window_cost(start: dict, end: dict, window_s: float, cpu: tuple[float, float]) -> dict:
    """Cost and step statistics of the window between the two statistics blocks; `cpu`: the
    process's CPU seconds at the window's start and end."""
    if not window_s > 0:
        raise ValueError(f"window length must be > 0 s, got {window_s!r}")
    if not cpu[1] >= cpu[0]:
        raise CostParseError(f"CPU at the window's end ({cpu[1]} s) below its start ({cpu[0]} s)")
    d = {k: end[k] - start[k] for k in ("tran_s", "accepted", "rejected", "iterations",
                                       "load_s", "factor_s", "solve_s")}
    if d["accepted"] <= 0 or d["tran_s"] < 0:
        raise CostParseError(f"window statistics make no sense: {d} (did the run resume?)")
    us = window_s * 1e6
    cpu_w = cpu[1] - cpu[0]
    return {"cost": cpu_w / us, "cpu_window": cpu_w, "wall_window": d["tran_s"],
            "window_us": us, "cpu_end": cpu[1],
            "accepted": d["accepted"], "rejected": d["rejected"],
            "iter_per_point": d["iterations"] / d["accepted"],
            "mean_step_ns": window_s / d["accepted"] * 1e9,
            "points_per_us": d["accepted"] / us,
            "load_frac": d["load_s"] / d["tran_s"] if d["tran_s"] > 0 else math.nan,
            "factor_solve_frac": (d["factor_s"] + d["solve_s"]) / d["tran_s"]
            if d["tran_s"] > 0 else math.nan,
            "equations": end["equations"], "nonzeros": end["nonzeros"]}


def spread(values: list[float]) -> dict:
    """min / median / max of the repeats (any order in, the same answer out)."""
    if not values:
        raise ValueError("no values")
    if not all(math.isfinite(v) for v in values):
        raise ValueError(f"non-finite value among {values}")
    return {"min": min(values), "median": statistics.median(values), "max": max(values),
            "n": len(values)}


# --- circuit size from ngspice's expanded listing ---------------------------------------------
# element letter → how many node tokens follow its name (the rest are models and values)
_NODES_OF = {"m": 4, "r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "e": 4, "g": 4,
             "f": 2, "h": 2, "q": 3, "j": 3}
KIND = {"m": "MOSFET", "r": "resistor", "c": "capacitor", "d": "diode", "v": "source",
        "b": "source", "e": "source", "i": "source", "l": "inductor"}


def count_listing(text: str, scope: str = "xcore.") -> dict:
    """Devices by kind and nodes of the expanded listing's elements inside `scope` (the core's
    instance: the bench's sources and load are not counted).  An element letter this does not
    know is an error, never a silent zero."""
    devices: dict[str, int] = {}
    nodes: set[str] = set()
    for line in text.splitlines():
        m = re.match(r"^\s*\d+\s*:\s*(\S+)\s+(.*)$", line)
        if not m or m.group(1).startswith("."):
            continue
        name, rest = m.group(1).lower(), m.group(2).split()
        letter = name[0]
        inside = name[2:] if name[1:2] == "." else name[1:]
        if not inside.startswith(scope):
            continue
        if letter not in _NODES_OF:
            raise ValueError(f"listing: element {name!r}: kind {letter!r} not counted here")
        kind = KIND.get(letter, letter)
        devices[kind] = devices.get(kind, 0) + 1
        for n in rest[:_NODES_OF[letter]]:
            if n != "0":
                nodes.add(n)
    if not devices:
        raise ValueError(f"listing: no element inside {scope!r}")
    return {"devices": devices, "n_devices": sum(devices.values()), "nodes": len(nodes)}


# --- the runs ------------------------------------------------------------------------------------
@dataclass
class Point:
    view: str
    op: str
    runs: list = field(default_factory=list)   # per repeat: window_cost(...) + whole-run figures


def _settings(pairs: list[str]) -> dict:
    """--set key=value pairs → system._FORM overrides (tmax in s or with n/u suffix)."""
    out = {}
    for p in pairs:
        k, _, v = p.partition("=")
        if k not in system.SOLVER_KEYS or not v:
            raise ValueError(f"--set {p!r}: key must be one of {system.SOLVER_KEYS} with a value")
        if k in ("method", "solver"):
            out[k] = v
        else:
            mult = {"n": 1e-9, "u": 1e-6, "p": 1e-12}.get(v[-1], 1.0)
            out[k] = float(v[:-1] if mult != 1.0 else v) * mult
    return out


def _state(spec: Spec) -> system.CornerState:
    """tt corner, its trim code from the oscillator's trim search (chimed's own, the same deck
    as the system benches)."""
    tt = [c for c in spec.ci_corners if c.process == "tt"][0]
    from ..core import Core
    st = system.CornerState(tt)
    r = run_many([(f"trim_{tt.name}", system.trim_deck(spec, Core(spec), tt))],
                 subdir=f"{SUBDIR}/{spec.config}", expect=("done",))[0]
    system.trim_analyze(spec, r, st)
    st.fc = st.f_codes[st.trim]
    st.tc = 1.0 / st.fc
    st.t0 = system.T_SETTLE
    return st


def deck(spec: Spec, core, st: system.CornerState, op: str, periods: int) -> str:
    t_a = system.T_SETTLE
    tstop = t_a + periods * st.tc
    if op == "idle":
        sig, desc = "0", "none"
    elif op == "fs085":
        sig, desc = system.sig_expr([(1, system.FS_THD * spec.full_scale_v)], t_a, N_TONE,
                                    st.tc, 0.0)
    else:
        raise ValueError(f"operating point must be one of {OPS}, got {op!r}")
    text = system.tran_deck(spec, core, st, f"simulation cost, {op}", tstop, tstart=t_a,
                            sig=sig, sig_desc=desc, tmax=system.TMAX_SIG, klu=True,
                            cost_from=t_a, reltol=system.RELTOL_SIG)
    # ngspice's expanded listing (devices and nodes), before the analysis
    return text.replace(".control\n", ".control\nlisting e > listing.txt\n", 1)


def analyze_run(r: Result, window_s: float, tstop: float) -> dict:
    out_text = r.log.read_text(errors="replace")
    start, end = parse_cost_log(out_text, str(r.log))
    w = window_cost(start, end, window_s, (read_cpu(r.workdir, "start"),
                                           read_cpu(r.workdir, "end")))
    if "npts" not in r.meas:
        raise CostParseError(f"{r.name}: the deck printed no point count (npts)", r.log)
    w["npts"] = r.meas["npts"]
    w["cpu_run"] = r.cpu
    w["cost_run"] = r.cpu / (tstop * 1e6)
    lst = r.workdir / "listing.txt"
    if not lst.exists():
        raise CostParseError(f"{r.name}: no listing.txt written", r.log)
    w.update(count_listing(lst.read_text(errors="replace")))
    return w


def cross_checks(w: dict) -> list[str]:
    """Independent checks of one run's figures; a list of what disagrees (empty: consistent).

    * the process's CPU read from /proc at the window's end against the OS's count for the
      whole process when it ended (chimed.cores): only writing the data and the statistics
      come after the read, so it is at most that count and within 5 % + 2 s of it;
    * the window's CPU against its wall time (one thread cannot use more CPU than wall time);
    * the window's accepted time points against the points the deck wrote from the window's
      start (wrdata writes every accepted point after tstart): within 2 % + 3 points."""
    bad = []
    if w["cpu_end"] > w["cpu_run"] + 0.05 or w["cpu_end"] < 0.95 * w["cpu_run"] - 2:
        bad.append(f"CPU read at the window's end {w['cpu_end']:.1f} s against the OS's "
                   f"{w['cpu_run']:.1f} s for the whole process")
    if w["cpu_window"] > 1.02 * w["wall_window"] + 0.5:
        bad.append(f"window CPU {w['cpu_window']:.1f} s exceeds its wall time "
                   f"{w['wall_window']:.1f} s")
    if abs(w["npts"] - w["accepted"]) > 0.02 * w["accepted"] + 3:
        bad.append(f"window: {w['accepted']:.0f} accepted points but {w['npts']:.0f} written")
    return bad


def run(spec: Spec, views=VIEWS, ops=OPS, repeats: int = REPEATS, periods: int = PERIODS,
        settings: dict | None = None, extracted=None) -> dict:
    """Run the bench; returns the results (also build/bench/<config>/bench.json)."""
    from ..core import Core
    bad = [v for v in views if v not in VIEWS] + [o for o in ops if o not in OPS]
    if bad:
        raise ValueError(f"unknown view or operating point {bad}: views {VIEWS}, ops {OPS}")
    if repeats < 1 or periods < 1:
        raise ValueError("repeats and periods must be ≥ 1")
    saved = dict(system._FORM)
    system._FORM.update(settings or {})
    try:
        t0 = time.monotonic()
        st = _state(spec)
        cores = {}
        if "schematic" in views:
            cores["schematic"] = Core(spec)
        if "extracted" in views:
            if extracted is None:
                from ..signoff.postlayout import PexCore, extract_core
                extracted = PexCore(spec, extract_core(spec, build_dir(SUBDIR, spec.config,
                                                                       "pex")))
            cores["extracted"] = extracted
        decks, meta = [], {}
        for v, core in cores.items():
            for op in ops:
                for i in range(repeats):
                    name = f"{v}_{op}_r{i}"
                    decks.append((name, deck(spec, core, st, op, periods)))
                    meta[name] = (v, op)
        res = run_many(decks, subdir=f"{SUBDIR}/{spec.config}", expect=("done", "npts"),
                       timeout=6 * 3600, files=FILES)
        window_s = periods * st.tc
        tstop = system.T_SETTLE + window_s
        points: dict[tuple, Point] = {}
        for r in sorted(res, key=lambda r: r.name):
            v, op = meta[r.name]
            w = analyze_run(r, window_s, tstop)
            w["checks"] = cross_checks(w)
            points.setdefault((v, op), Point(v, op)).runs.append(w)
        out = {"config": spec.config, "corner": st.corner.name, "trim": st.trim,
               "carrier_hz": st.fc, "periods": periods, "repeats": repeats,
               "window_us": window_s * 1e6, "t_settle_us": system.T_SETTLE * 1e6,
               "settings": solver_settings(), "points": {}, "wall": time.monotonic() - t0}
        for (v, op), p in points.items():
            out["points"][f"{v}/{op}"] = summarize(p)
        out["verdict"] = verdict(spec, out["points"])
    finally:
        system._FORM.clear()
        system._FORM.update(saved)
    path = build_dir(SUBDIR, spec.config) / "bench.json"
    path.write_text(json.dumps(out, indent=1, default=float))
    return out


def solver_settings() -> dict:
    """The settings the decks ran with (the CI form's unless overridden in system._FORM)."""
    f = system._FORM
    return {"method": f.get("method", "gear"), "solver": f.get("solver", "klu"),
            "reltol": f.get("reltol", system.RELTOL_SIG), "trtol": f.get("trtol", system.TRTOL),
            "tmax": f.get("tmax", system.TMAX_SIG), "abstol": system.ABSTOL,
            "vntol": system.VNTOL}


def summarize(p: Point) -> dict:
    keys = ("cost", "cost_run", "cpu_window", "wall_window", "accepted", "rejected", "iter_per_point",
            "mean_step_ns", "load_frac", "factor_solve_frac")
    s = {k: spread([w[k] for w in p.runs]) for k in keys}
    first = p.runs[0]
    for k in ("equations", "nonzeros", "n_devices", "nodes", "devices"):
        vals = [json.dumps(w[k], sort_keys=True) for w in p.runs]
        if len(set(vals)) != 1:
            raise ValueError(f"{p.view}/{p.op}: {k} differs between repeats: {vals}")
        s[k] = first[k]
    s["checks"] = sorted({c for w in p.runs for c in w["checks"]})
    return s


def verdict(spec: Spec, points: dict) -> dict:
    """The spec's simulation budget judged on the medians: the schematic core at 0.85 FS
    (cost_max), the extracted core over the schematic at 0.85 FS (extracted_ratio_max).  A
    figure that was not measured is 'not run', never a pass; a spec without the budget is 'no
    limit in the spec'."""
    out = {}
    sch, ext = points.get("schematic/fs085"), points.get("extracted/fs085")
    lim = spec.sim_cost_max
    if lim is None:
        out["schematic"] = {"status": "no limit in the spec"}
    elif sch is None:
        out["schematic"] = {"status": "not run", "limit": lim}
    else:
        v = sch["cost"]["median"]
        out["schematic"] = {"value": v, "limit": lim, "status": "pass" if v <= lim else "FAIL"}
    rl = spec.sim_extracted_ratio_max
    if rl is None:
        out["extracted_ratio"] = {"status": "no limit in the spec"}
    elif sch is None or ext is None:
        out["extracted_ratio"] = {"status": "not run", "limit": rl}
    else:
        v = ext["cost"]["median"] / sch["cost"]["median"]
        out["extracted_ratio"] = {"value": v, "limit": rl,
                                  "status": "pass" if v <= rl else "FAIL"}
    checks = [f"{k}: {c}" for k, p in points.items() for c in p["checks"]]
    out["cross_checks"] = {"status": "FAIL" if checks else "pass", "disagree": checks}
    return out


# --- report --------------------------------------------------------------------------------------
def _f(x: float, d: int = 3) -> str:
    return f"{x:.{d}g}"


def report_md(spec: Spec, out: dict, command: str) -> str:
    s = out["settings"]
    lines = [
        f"# Simulation cost of the whole core — {spec.config}",
        "",
        f"`{command}` (chimed/benches/simcost.py): CPU seconds (user + system, from /proc) of "
        f"one ngspice thread per µs "
        f"of circuit time, at {out['corner']} (trim code {out['trim']}, carrier "
        f"{out['carrier_hz'] / 1e3:.1f} kHz of the schematic's trim search), measured over a "
        f"window of {out['periods']} carrier periods ({out['window_us']:.1f} µs) after "
        f"{out['t_settle_us']:.0f} µs of start-up (ngspice's statistics at the window's start "
        f"and end; start-up not counted).  {out['repeats']} runs per point, all in one batch: "
        "min / median / max, compare ratios within one run (shared machines).",
        "",
        f"Solver settings: method {s['method']}, {s['solver'].upper()}, reltol {s['reltol']:g}, "
        f"trtol {s['trtol']:g}, tmax {s['tmax'] * 1e9:g} ns, abstol {s['abstol']:g}, vntol "
        f"{s['vntol']:g}.",
        "",
        "| view / point | CPU-s per µs (min / median / max) | whole run CPU-s per µs (median) "
        "| accepted points per µs | rejected (median) | Newton iterations per point | mean "
        "step (ns) | device evaluation share | equations | non-zeroes | devices | nodes |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for k, p in out["points"].items():
        c = p["cost"]
        dev = ", ".join(f"{n} {kind}" for kind, n in sorted(p["devices"].items()))
        lines.append(
            f"| {k} | {_f(c['min'])} / **{_f(c['median'])}** / {_f(c['max'])} | "
            f"{_f(p['cost_run']['median'])} | "
            f"{_f(p['accepted']['median'] / out['window_us'])} | "
            f"{p['rejected']['median']:.0f} | {_f(p['iter_per_point']['median'])} | "
            f"{_f(p['mean_step_ns']['median'])} | {p['load_frac']['median'] * 100:.0f} % | "
            f"{p['equations']:.0f} | {p['nonzeros']:.0f} | {dev} | {p['nodes']} |")
    v = out["verdict"]
    lines += ["", "## Against the spec's simulation budget", ""]
    sch = v["schematic"]
    if "value" in sch:
        lines.append(f"- schematic core at 0.85 FS: **{sch['value']:.3g} CPU-s per µs** against "
                     f"≤ {sch['limit']:g} (`simulation.cost_max`): **{sch['status']}**")
    else:
        lines.append(f"- schematic core at 0.85 FS: {sch['status']}")
    er = v["extracted_ratio"]
    if "value" in er:
        lines.append(f"- extracted over schematic at 0.85 FS: **{er['value']:.3g}×** against "
                     f"≤ {er['limit']:g}× (`simulation.extracted_ratio_max`): "
                     f"**{er['status']}**")
    else:
        lines.append(f"- extracted over schematic at 0.85 FS: {er['status']}")
    cc = v["cross_checks"]
    lines.append(f"- cross-checks (CPU read by the deck against the OS's count; window CPU "
                 f"against its wall time; accepted points against the points written): "
                 f"{cc['status']}"
                 + ("".join(f"\n  - {d}" for d in cc["disagree"]) if cc["disagree"] else ""))
    lines += ["", f"Wall time of the bench: {out['wall']:.0f} s."]
    return "\n".join(lines)


def write_report(spec: Spec, out: dict, command: str, path: Path | None = None) -> Path:
    return write_command_report(Path(path) if path else REPORTS / "bench.md",
                                report_md(spec, out, command), command, out)


def main(argv=None) -> int:
    from .. import spec as spec_mod
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("config", nargs="?", default="earpiece")
    ap.add_argument("--views", nargs="+", default=list(VIEWS), choices=VIEWS)
    ap.add_argument("--ops", nargs="+", default=list(OPS), choices=OPS)
    ap.add_argument("--repeats", type=int, default=REPEATS)
    ap.add_argument("--periods", type=int, default=PERIODS)
    ap.add_argument("--set", nargs="*", default=[], metavar="KEY=VALUE",
                    help=f"solver setting overrides: {', '.join(system.SOLVER_KEYS)}")
    ap.add_argument("--out", type=Path, default=None,
                    help="report path (default reports/bench.md)")
    a = ap.parse_args(argv)
    s = spec_mod.load(a.config)
    out = run(s, a.views, a.ops, a.repeats, a.periods, _settings(a.set))
    cmd = "python -m chimed.benches.simcost " + " ".join(argv if argv is not None else
                                                        __import__("sys").argv[1:])
    p = write_report(s, out, cmd.strip(), a.out)
    print(report_md(s, out, cmd.strip()))
    print(f"wrote {p}")
    bad = [k for k, v in out["verdict"].items() if v.get("status") == "FAIL"]
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
