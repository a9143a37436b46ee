"""Solver settings chosen by measurement: the CI form's transient figures under each candidate
setting against a reference run with tight settings (``make solverstudy``).

For every candidate (``CANDIDATES``: integration method, matrix solver, reltol, trtol, step
limit) the CI form's own benches run on the schematic core (chimed/benches/system.py): the
trim search and idle at every CI corner, the 6 kHz THD record at tt 1.8 V 27 °C, and the
averaged model's PSRR at tt, whose modulator takes the triangle's extremes and centre from that
idle run; each figure is compared with the reference's:

* carrier frequency, idle current (all four supply pins) and the oscillator's current, at every
  CI corner: |Δ| < 1 %;
* PSRR at 20 Hz of the averaged model with the planted input-resistor mismatch (the figure the
  row's Monte Carlo reads; the matched nominal is at the numerical floor): |Δ| < 1 % of the
  ripple gain, i.e. < 0.086 dB;
* THD at 6 kHz, 0.85 FS: |Δ| < 0.5 dB.

A candidate is kept when every figure holds; the cheapest kept one (CPU per µs of circuit time
of its idle run and its THD segments) is what the system benches should use.  ``gminsteps`` and
the other operating-point aids are not candidates: every system transient starts from ``uic``
(no operating point is solved).

Each candidate runs in its own forked process (the settings live in the module-level
system._FORM); all share the run's job slots (chimed.cores).  The report:
reports/studies/<config>_solver_settings.md with its JSON twin.

``python -m chimed.benches.solver_study <config> [--only NAME ...]``
"""
from __future__ import annotations

import argparse
import json
import math
import os
import sys
import time
from pathlib import Path

from ..paths import REPORTS, build_dir
from ..results import write_command_report
from ..spec import Spec

# name → system._FORM overrides (absent keys: the CI form's settings, system.py)
CANDIDATES: dict[str, dict] = {
    # tight: a tenth of the CI form's reltol and the step limit the PWM-edge study of
    # chimed/benches/system.py took as its reference (2 ns)
    "reference": {"reltol": 1e-4, "tmax": 2e-9},
    "ci": {},
    "reltol2m": {"reltol": 2e-3},
    "reltol3m": {"reltol": 3e-3},
    "tmax10n": {"tmax": 10e-9},
    "tmax20n": {"tmax": 20e-9},
    "tmax10n_reltol3m": {"tmax": 10e-9, "reltol": 3e-3},
    "trap": {"method": "trap"},
    "sparse": {"solver": "sparse"},
}
REFERENCE = "reference"
TOL_REL = 0.01           # carrier, idle current, oscillator current, PSRR (as a ripple gain)
TOL_THD_DB = 0.5


def run_one(spec: Spec, name: str) -> dict:
    """One candidate's figures (in this process: it sets system._FORM)."""
    from ..core import Core
    from ..ngspice import run_many
    from . import sys_avg, system
    if name not in CANDIDATES:
        raise KeyError(f"unknown candidate {name!r}: {sorted(CANDIDATES)}")
    system._FORM.clear()
    system._FORM.update({"name": f"solver_{name}", **CANDIDATES[name]})
    tt = [c for c in spec.ci_corners if c.process == "tt"][0]
    core = Core(spec)
    t0 = time.monotonic()
    # trim and idle at every CI corner (the carrier and idle rows), THD at tt (the CI form's)
    out = system.run(spec, "ci", benches=("trim", "idle", "thd6k"), core=core,
                     label=f"solver_{name}")
    st = out["states"][tt.name]
    decks, plan = sys_avg.decks(spec, {tt.name: st}, core, [], [tt], 0, system.PSRR_DR)
    res = {r.name: r for r in run_many(decks, subdir=f"study/solver/{name}",
                                       expect=("done",))}
    avg = sys_avg.analyze(spec, {tt.name: st}, core, plan, res)
    idle = st.idle
    thd = out["benches"]["thd6k"][tt.name]
    n_thd, _, s_thd = system.make_form(spec, "ci").thd6k
    tstop_idle = system.T_SETTLE + (system.N_IDLE + 1.5) * st.tc
    tstop_seg = st.t0 + n_thd // s_thd * st.tc * 1.03
    return {
        "name": name, "settings": CANDIDATES[name], "corner": tt.name,
        "carrier": idle["fc"], "idle_current": idle["i_total"], "osc_current": idle["i_vddo"],
        "thd6k": thd["thd"], "psrr20_planted": avg["psrr"][tt.name]["psrr_planted_20"],
        "psrr20_nominal": avg["psrr"][tt.name]["psrr_20"],
        "trim": st.trim, "tri_min": idle["tri_min"], "tri_max": idle["tri_max"],
        "cost_idle": idle["cpu"] / (tstop_idle * 1e6),
        "cost_thd": thd["cpu"] / (s_thd * tstop_seg * 1e6),
        "cpu": out["cpu_total"], "wall": time.monotonic() - t0,
        "corners": {cn: {"carrier": s_.idle["fc"], "idle_current": s_.idle["i_total"],
                         "osc_current": s_.idle["i_vddo"]}
                    for cn, s_ in out["states"].items() if cn != tt.name},
    }


def compare(ref: dict, c: dict) -> dict:
    """Each figure's deviation from the reference and the candidate's verdict."""
    dev = {}
    for k in ("carrier", "idle_current", "osc_current"):
        dev[k] = (c[k] - ref[k]) / ref[k]
    # PSRR in dB: the ripple gain's relative change is 10^(-Δ/20) − 1
    dev["psrr20_planted"] = 10 ** (-(c["psrr20_planted"] - ref["psrr20_planted"]) / 20) - 1
    dev["thd6k_db"] = 20 * math.log10(c["thd6k"] / ref["thd6k"])
    # the other CI corners' carrier, idle and oscillator current (key "figure@corner")
    for cn, fr in ref.get("corners", {}).items():
        fc = c.get("corners", {}).get(cn)
        for k in ("carrier", "idle_current", "osc_current"):
            dev[f"{k}@{cn}"] = (fc[k] - fr[k]) / fr[k] if fc else math.inf
    ok = {k: abs(v) < TOL_REL for k, v in dev.items() if k != "thd6k_db"}
    ok["thd6k_db"] = abs(dev["thd6k_db"]) < TOL_THD_DB
    return {"dev": dev, "ok": ok, "kept": all(ok.values())}


def choose(results: dict) -> str | None:
    """The cheapest kept candidate (THD segments' cost, the bulk of every signal bench)."""
    if REFERENCE not in results:
        raise ValueError("no reference run: nothing can be judged")
    kept = [n for n, r in results.items() if n != REFERENCE
            and compare(results[REFERENCE], r)["kept"]]
    return min(kept, key=lambda n: results[n]["cost_thd"]) if kept else None


def _settings_text(s: dict) -> str:
    if not s:
        from . import system
        return (f"the signal benches' own (gear, KLU, reltol {system.RELTOL_SIG:g}, trtol "
                f"{system.TRTOL:g}, tmax {system.TMAX_SIG * 1e9:g} ns)")
    parts = []
    for k, v in s.items():
        parts.append(f"{k} {v * 1e9:g} ns" if k == "tmax" else f"{k} {v:g}"
                     if isinstance(v, float) else f"{k} {v}")
    return ", ".join(parts)


def report(spec: Spec, results: dict, command: str, path: Path | None = None) -> Path:
    ref = results[REFERENCE]
    best = choose(results)
    lines = [f"# Solver settings of the system benches — {spec.config}", "",
             f"`{command}` (chimed/benches/solver_study.py): the CI form's transient figures on "
             f"the schematic core (THD and PSRR at {ref['corner']}; carrier and idle at every CI "
             "corner, the second table) under each candidate setting, against the "
             f"reference ({_settings_text(ref['settings'])}).  Kept: every figure within 1 % "
             "(PSRR: 1 % of the ripple gain, 0.086 dB) and THD within 0.5 dB.  Cost: CPU-s of "
             "ngspice per µs of circuit time, whole runs (start-up included), the idle run and "
             "the 6 kHz THD segments; the runs of all candidates shared the machine at once, so "
             "compare costs within this table.",
             "",
             "| candidate | settings | carrier (kHz) | idle (µA) | osc (µA) | THD 6 kHz (%) | "
             "PSRR 20 Hz planted (dB) | Δ carrier | Δ idle | Δ osc | Δ PSRR gain | Δ THD (dB) "
             "| cost idle | cost THD | kept |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for n, r in results.items():
        cmp_ = compare(ref, r) if n != REFERENCE else None
        d = cmp_["dev"] if cmp_ else {}

        def pc(k):
            if not cmp_:
                return "—"
            txt = f"{d[k] * 100:+.2f} %"
            return txt if cmp_["ok"][k] else f"**{txt}**"
        dth = "—" if not cmp_ else (f"{d['thd6k_db']:+.2f}" if cmp_["ok"]["thd6k_db"]
                                    else f"**{d['thd6k_db']:+.2f}**")
        kept = "reference" if not cmp_ else ("yes" if cmp_["kept"] else "no")
        lines.append(
            f"| {n} | {_settings_text(r['settings'])} | {r['carrier'] / 1e3:.3f} | "
            f"{r['idle_current'] * 1e6:.2f} | {r['osc_current'] * 1e6:.3f} | "
            f"{r['thd6k'] * 100:.4f} | {r['psrr20_planted']:.2f} | {pc('carrier')} | "
            f"{pc('idle_current')} | {pc('osc_current')} | {pc('psrr20_planted')} | {dth} | "
            f"{r['cost_idle']:.2f} | {r['cost_thd']:.2f} | {kept} |")
    others = sorted(ref.get("corners", {}))
    if others:
        lines += ["", "Other CI corners (trim search and idle; a candidate is kept only where "
                  "these hold too):", "",
                  "| candidate | " + " | ".join(f"carrier / idle at {cn}" for cn in others) + " |",
                  "|---|" + "---|" * len(others)]
        for n, r in results.items():
            cmp_ = compare(ref, r) if n != REFERENCE else None
            cells = []
            for cn in others:
                v = r.get("corners", {}).get(cn)
                if v is None:
                    cells.append("not run")
                    continue
                txt = f"{v['carrier'] / 1e3:.3f} kHz / {v['idle_current'] * 1e6:.2f} µA"
                if cmp_:
                    parts = []
                    for k, lab in (("carrier", "Δf"), ("idle_current", "ΔI")):
                        d = cmp_["dev"][f"{k}@{cn}"]
                        t = f"{lab} {d * 100:+.2f} %"
                        parts.append(t if cmp_["ok"][f"{k}@{cn}"] else f"**{t}**")
                    txt += " (" + ", ".join(parts) + ")"
                cells.append(txt)
            lines.append(f"| {n} | " + " | ".join(cells) + " |")
    lines += ["", f"Cheapest kept candidate: **{best or 'none'}**"
              + (f" ({_settings_text(results[best]['settings'])})" if best else "") + "."]
    path = Path(path) if path else REPORTS / "studies" / f"{spec.config}_solver_settings.md"
    twin = {"reference": REFERENCE, "chosen": best,
            "tolerances": {"relative": TOL_REL, "thd_db": TOL_THD_DB},
            "candidates": {n: {**r, **({"compare": compare(ref, r)} if n != REFERENCE else {})}
                           for n, r in results.items()}}
    return write_command_report(path, "\n".join(lines), command, twin)


def _one_to_file(config: str, name: str, out: str) -> None:
    """A forked worker: one candidate, its output in <out>.out, its figures in <out>."""
    from .. import spec as spec_mod
    log = open(Path(out).with_suffix(".out"), "w")
    sys.stdout = sys.stderr = log
    r = run_one(spec_mod.load(config), name)
    Path(out).write_text(json.dumps(r, indent=1, default=float))
    log.close()


def main(argv=None) -> int:
    import multiprocessing as mp
    from concurrent.futures import ProcessPoolExecutor

    from .. import cores
    from .. import spec as spec_mod
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("config", nargs="?", default="earpiece")
    ap.add_argument("--only", nargs="+", default=None, choices=sorted(CANDIDATES))
    ap.add_argument("--out", type=Path, default=None)
    a = ap.parse_args(argv)
    spec = spec_mod.load(a.config)
    names = a.only or list(CANDIDATES)
    if REFERENCE not in names:
        names = [REFERENCE] + names
    d = build_dir("study", "solver")
    todo = [n for n in names if not ((d / f"{n}.json").exists()
                                     and os.environ.get("CHIMED_REUSE_RUNS") == "1")]
    # one forked process per candidate (the settings live in the module-level system._FORM);
    # their tool runs share this run's job slots (chimed.cores), as the fault runner's forks do
    cores.ensure()
    failed = []
    if todo:
        with ProcessPoolExecutor(max_workers=len(todo), mp_context=mp.get_context("fork")) as ex:
            futs = {n: ex.submit(_one_to_file, a.config, n, str(d / f"{n}.json")) for n in todo}
            for n, f in futs.items():
                try:
                    f.result()
                except Exception as e:  # noqa: BLE001 - every candidate's failure is reported
                    failed.append(f"{n}: {e}")
    if failed:
        raise SystemExit("solver study: candidate(s) failed (see " + str(d) + "/<name>.out):\n  "
                         + "\n  ".join(failed))
    results = {n: json.loads((d / f"{n}.json").read_text()) for n in names}
    cmd = "python -m chimed.benches.solver_study " + " ".join(argv if argv is not None
                                                               else sys.argv[1:])
    p = report(spec, results, cmd.strip(), a.out)
    print(p.read_text())
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
