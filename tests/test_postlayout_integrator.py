"""Post-layout integrator in the averaged-model loop bench (issues 6 and 8).

The integrator is drawn (chimed/cells/integrator_layout.py, the core's variant: vcm_internal=False,
vcm an input), extracted by Magic with every parasitic capacitance (chimed/signoff/pex.py, mode
"c") and put in place of the schematic subcircuit in chimed/benches/sys_avg.loop_deck
(``integ_text``), at tt (the spec's CI tt corner).  Checks, as tests/test_system.py applies them to
the schematic (test_loop_gain_closed_form, test_gain_against_resistor_counts):

* loop UGF within 15 % of the closed form VDD/(2π·V_tri,pp·R_fb·C_int), phase margin ≥ 45°;
* closed-loop gain at 1 kHz within 2 % of s_fb/s_in.

The clean extracted integrator passes them; the planted layout fault ``cap_short`` (one C_int
unit's m4 island drawn onto its bottom plate: the leg's integrating capacitor shorted) fails the
loop-gain check.  The schematic-versus-extracted table goes to
build/signoff/<config>/postlayout_integrator.json.

Triangle (VL, VH, centre) for the averaged modulator: the oscillator cell's measured extremes at
the tt corner (reports/cells/<config>/oscillator.json, "triangle minimum" / "triangle maximum",
extremes over the trim codes) with the centre their mean (chimed.views.vamodel.triangle without a
build folder) — one input whatever other tests ran before in this worker.  The closed form uses
the same V_tri,pp, so the checks hold the loop to it whichever triangle is used (recorded).

Convergence: the bench's operating point with the schematic integrator fails ngspice's dynamic and
true gmin stepping before source stepping finds it (≈140 s CPU on this machine; ≈35 s with source
stepping alone).  Every deck here gets ``.option gminsteps=0`` (source stepping straight away):
the same circuit and the same operating point (UGF, PM and gain agree to all printed digits with
and without it), only found faster."""
from __future__ import annotations

import json
import math
import os
import re
import time

import pytest

from chimed import spec as spec_mod
from chimed import unmet
from chimed.benches import sys_avg
from chimed.cells import integrator_layout as il
from chimed.core import Core
from chimed.ngspice import run_many
from chimed.paths import build_dir

SPEC = spec_mod.load("specs/earpiece.yaml")
UGF_REL, PM_MIN, GAIN_REL = 0.15, 45.0, 0.02


def _tt():
    return next(c for c in SPEC.ci_corners if c.process == "tt")


def idle_tt() -> tuple[dict, str]:
    """The triangle at tt as chimed.views.vamodel.triangle gives it without a build folder: the
    oscillator cell's measured extremes at that corner (the committed cell report), the same
    input whatever ran before in this worker."""
    from chimed.views import vamodel
    return vamodel.triangle(SPEC)


def _deck(core, idle, text):
    d = sys_avg.loop_deck(SPEC, core, _tt(), idle, integ_text=text)
    assert d.count("\n.control\n") == 1
    return d.replace("\n.control\n", "\n.option gminsteps=0\n.control\n", 1)


def _run(core, idle, texts: dict[str, str]) -> dict[str, dict]:
    w = os.environ.get("PYTEST_XDIST_WORKER", "w")
    res = run_many([(f"postlayout_integ_{n}_{w}", _deck(core, idle, t)) for n, t in texts.items()],
                   subdir=f"signoff/{SPEC.config}/postlayout_integrator", expect=("done",))
    out = {}
    for n, r in zip(texts, res):
        lo = sys_avg.loop_analyze(SPEC, r, idle)
        lo["ugf_calc"] = sys_avg.ugf_closed_form(SPEC, core, _tt().supply, lo["v_tri_pp"])
        lo["t_max_db"] = max(lo["t_db"])
        out[n] = lo
    return out


def loop_failures(lo: dict, k: float) -> list[str]:
    """The checks of test_loop_gain_closed_form and the 1 kHz gain check; empty = pass."""
    out = []
    ugf, calc = lo["ugf"], lo["ugf_calc"]
    if not (math.isfinite(ugf) and abs(ugf / calc - 1) <= UGF_REL):
        out.append(f"loop UGF {ugf:.4g} Hz vs closed form {calc:.4g} Hz (±{UGF_REL:.0%})"
                   + ("" if math.isfinite(ugf) else
                      f": |T| never crosses 0 dB (max {lo['t_max_db']:.1f} dB)"))
    if not (math.isfinite(lo["pm"]) and lo["pm"] >= PM_MIN):
        out.append(f"phase margin {lo['pm']:.1f}° < {PM_MIN:g}°")
    if not abs(lo["gain_1k_avg"] / k - 1) <= GAIN_REL:
        out.append(f"gain at 1 kHz {lo['gain_1k_avg']:.4f} vs s_fb/s_in {k:g} (±{GAIN_REL:.0%})")
    return out


def loop_figures(lo: dict, k: float, view: str) -> list:
    """UGF against the closed form, phase margin and closed-loop gain of the averaged loop with
    this view's integrator, as gated figures (the limits of loop_failures)."""
    from chimed.results import Figure
    c, cfg = _tt().name, SPEC.config
    tag = f" (averaged loop, {view} integrator)"
    ugf, calc = lo["ugf"], lo["ugf_calc"]
    err = abs(ugf / calc - 1) * 100 if math.isfinite(ugf) else float("nan")
    return [Figure("loop UGF − closed form VDD/(2π V_tri R_fb C_int), |Δ|" + tag, cfg, c, err,
                   "%", UGF_REL * 100, "max", f"UGF {ugf:.4g} Hz, closed form {calc:.4g} Hz"),
            Figure("loop phase margin" + tag, cfg, c, lo["pm"], "deg", PM_MIN, "min"),
            Figure("gain error vs R_fb/R_in at 1 kHz" + tag, cfg, c,
                   abs(lo["gain_1k_avg"] / k - 1) * 100, "%", GAIN_REL * 100, "max",
                   f"gain {lo['gain_1k_avg']:.5g}, s_fb/s_in {k:g}")]


def _summary(lo: dict) -> dict:
    return {k: lo[k] for k in ("ugf", "ugf_calc", "pm", "gain_1k_avg", "t20_db", "v_tri_pp",
                               "t_max_db", "wall", "cpu")}


def _table_path():
    return build_dir("signoff", SPEC.config) / "postlayout_integrator.json"


def _fmt(v, nd=4):
    return f"{v:.{nd}g}" if isinstance(v, float) and math.isfinite(v) else str(v)


@pytest.fixture(scope="module")
def clean():
    core = Core(SPEC)
    assert core.integ.params["vcm_internal"] is False
    idle, src = idle_tt()
    t0 = time.monotonic()
    text = il.extracted(SPEC, vcm_internal=False)
    t_ext = time.monotonic() - t0
    t0 = time.monotonic()
    lo = _run(core, idle, {"schematic": core.integ.netlist(), "extracted": text})
    return {"core": core, "idle": idle, "src": src, "text": text, "loop": lo,
            "t_extract": t_ext, "t_sim": time.monotonic() - t0}


def test_extracted_integrator_subckt(clean):
    """Same name and pin order as the schematic's subckt; the kit's device names as X lines."""
    core, text = clean["core"], clean["text"]
    head = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M).groups()
    assert head[0] == core.integ.name == "integrator"
    assert tuple(head[1].split()) == core.integ.pins
    n_c = core.integ.params["n_c"]
    assert len(re.findall(r"^X\S+ .*sky130_fd_pr__cap_mim_m3_2", text, re.M)) >= 2 * n_c
    assert re.search(r"^C\S+ ", text, re.M), "no parasitic capacitance extracted"


def test_bias_and_cmfb_lines_coupling_to_outputs(clean):
    """Issue 34: the bias line nb and the CMFB's output cmc couple to outa, outb and the
    first-stage outputs o1a/o1b by at most NB_COUPLING_MAX and CMC_COUPLING_MAX in sum (the
    extraction of this module's fixture): a path for the outputs' common mode around the CMFB's
    sense gates.  Measured: nb 72.6 fF, cmc 17.7 fF at 837cf34; 11.6 and 6.3 fF after the
    integrator's routing rules."""
    c = il.bypass_coupling(clean["text"])
    for net, lim in (("ibias", il.NB_COUPLING_MAX), ("cmc", il.CMC_COUPLING_MAX)):
        tot = sum(c[net].values())
        print(f"{net} coupling (fF): " + ", ".join(f"{k} {v * 1e15:.2f}"
                                                   for k, v in c[net].items())
              + f"; sum {tot * 1e15:.2f} (max {lim * 1e15:g})")
        assert tot <= lim, net


def test_postlayout_integrator_loop(clean):
    core, lo = clean["core"], clean["loop"]
    k = core.integ.params["s_fb"] / core.integ.params["s_in"]
    rows = []
    for q, key, unit in (("loop UGF", "ugf", "Hz"), ("phase margin", "pm", "deg"),
                         ("closed-loop gain at 1 kHz", "gain_1k_avg", "V/V"),
                         ("loop gain at 20 Hz", "t20_db", "dB")):
        s, e = lo["schematic"][key], lo["extracted"][key]
        rows.append({"quantity": q, "unit": unit, "schematic": s, "extracted": e,
                     "delta": e - s, "delta_rel": (e / s - 1) if s else None})
    fails = {n: loop_failures(v, k) for n, v in lo.items()}
    table = {"config": SPEC.config, "corner": _tt().name, "idle": clean["idle"],
             "idle_source": clean["src"], "closed_form_ugf": lo["extracted"]["ugf_calc"],
             "gain_target": k, "extraction": "Magic, parasitic C (pex mode c), core variant "
             "vcm_internal=False", "rows": rows,
             "pass": {n: not f for n, f in fails.items()}, "failures": fails,
             "runs": {n: _summary(v) for n, v in lo.items()},
             "wall_s": {"extract": clean["t_extract"], "simulate": clean["t_sim"]}}
    path = _table_path()
    old = json.loads(path.read_text()) if path.exists() else {}
    table["faults"] = old.get("faults", {})
    path.write_text(json.dumps(table, indent=1, default=float))
    print(f"\npost-layout integrator at {_tt().name} (triangle: {clean['src']})")
    print(f"closed-form UGF {_fmt(lo['extracted']['ugf_calc'])} Hz, gain target {k:g}")
    print(f"{'quantity':28s} {'schematic':>12s} {'extracted':>12s} {'delta':>9s}")
    for r in rows:
        d = f"{100 * r['delta_rel']:+.2f} %" if r["delta_rel"] is not None else ""
        print(f"{r['quantity']:28s} {_fmt(r['schematic'], 6):>12s} "
              f"{_fmt(r['extracted'], 6):>12s} {d:>9s}")
    print(f"extraction {clean['t_extract']:.1f} s, simulation {clean['t_sim']:.1f} s wall; "
          f"table {path}")
    # the same three figures with their limits, schematic and extracted integrator, through
    # the one gate (chimed.unmet)
    for view, v in lo.items():
        unmet.assert_met(loop_figures(v, k, view), view, min_checked=3)


# The planted fault cap_short (C_int shorted in the layout → loop-gain check fails) runs in the
# planted-fault runner (chimed.signoff.faults, tests/test_system.py on the system's idle state).
