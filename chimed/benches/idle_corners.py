"""Idle current at every corner of the spec, per supply pin and per block (``make idletable``).

The idle row (≤ the spec's limit, switching included) holds at every corner of the spec's full
set (process × supply × temperature, 45 corners), but CI runs the idle bench only at the spec's
CI corners.  This bench runs the system benches' own trim search and idle bench
(chimed/benches/system.py; the trim code is the best one of each corner, as the controller's
search picks it) at every corner, with an ammeter on every block's supply
(chimed/benches/idle_split.py), and writes

* the table of the total and the four supply pins at all corners, each against the row's limit;
* the corners that decide the row (highest first) and whether the spec's CI list holds the worst
  one (tests/test_idle_corners.py holds the CI list against this table);
* the breakdown per block at each config's worst corner against the spec's block budget and the
  hand analysis's estimate (chimed/hand/budget.py at nominal; the drivers and bridge with
  leakage at that corner from chimed/hand/bridge.py), the blocks above their estimate named.

``python -m chimed.benches.idle_corners --config earpiece --config loud`` →
reports/signoff/<config>_idle.md and its JSON twin (one report per config).  Schematic core.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path

from ..paths import REPORTS
from ..results import fmt, write_command_report
from ..spec import Corner, Spec
from . import idle_split, system

LABEL = "idle_corners"     # build folder of the runs (one per form label)
PINS = ("i_vdd", "i_vddo", "i_vddd", "i_vddp")


# Why a block draws more than the hand analysis estimates (chimed/hand/budget.py at nominal);
# the report names every block more than 20 % above it and gives the reason written here, or
# says that none is written yet.
REASONS = {
    "pwm_comparators": "the estimate is the slewing current that meets the delay target at "
                       "nominal; the drawn comparators (8-unit bias split, k_out 2) draw "
                       "2.05–2.6 µA each at 125 °C, over their cell limit of 2 µA (unmet.yaml: "
                       "the comparator cell's supply-current entries)",
    "oc_sense": "the estimate counts a 0.5 µA threshold reference and the comparator; the replica "
                "nfet as the core renders it carries 1.27 µA per leg (unmet.yaml: the "
                "over-current sense entry) and the core renders the cell with n_ref = 2, which "
                "doubles its comparator tail (chimed/core.py)",
    "bridge": "the hand analysis puts the gate charge with its Miller part (the kit's qg_w) on "
              "the drivers' supply; the circuit delivers the drain side of it and the output "
              "node's swing from the bridge supply, so charge moves from the drivers' figure to "
              "the bridge's while their sum stays with the estimate (tests/test_idle_corners.py "
              "holds the sum within 10 %); the bridge supply also carries the integrator's "
              "feedback current (below)",
    "drivers": "off-state leakage of the driver chains' last stages at their drawn length",
    "integrator": "the estimate is at tt 27 °C, where the drawn integrator stays within it (this "
                  "table's tt rows); its tails are copies of the bias block's currents, which "
                  "rise by about a quarter at 125 °C (reports/cells/<config>/bias.md)",
}


def report_path(spec: Spec) -> Path:
    return REPORTS / "signoff" / f"{spec.config}_idle.md"


def run(spec: Spec, reuse: bool = False) -> dict:
    """Trim search and idle at every corner of the full set; results per corner (A, Hz).
    ``reuse``: read the last run's results (build/signoff/<config>/results/) instead."""
    path = system.results_dir(spec) / f"system_{LABEL}.json"
    if reuse:
        if not path.exists():
            raise FileNotFoundError(f"idle_corners: --reuse, but {path} does not exist")
        res = json.loads(path.read_text())
    else:
        res = system.run(spec, "full", benches=("trim", "idle"), label=LABEL)
    out = {}
    for cn, c in res["corners"].items():
        i = c.get("idle") or {}
        out[cn] = {"trim": c.get("trim"), "fc": i.get("fc"), "tcm": i.get("tcm"),
                   **{k: i.get(k) for k in ("i_total", *PINS)},
                   "blocks": i.get("blocks", {}), "taps": i.get("taps", {}),
                   "not_steady": system.idle_no_figure(i), "cpu": i.get("cpu")}
    return {"corners": out, "cpu_total": res.get("cpu_total")}


def worst(values: dict[str, float]) -> str:
    """The corner of the greatest value (the idle row's sense is max)."""
    if not values:
        raise ValueError("idle_corners: no corner was measured")
    bad = [cn for cn, v in values.items() if v is None or not math.isfinite(v)]
    if bad:
        raise ValueError(f"idle_corners: no idle current at {', '.join(sorted(bad))}")
    return max(values, key=lambda cn: values[cn])


def check_ci(spec: Spec, twin: dict) -> list[str]:
    """What is wrong with the spec's CI corner list against a full-corner idle table (the JSON
    twin of reports/signoff/<config>_idle.md): the table must be this config's, hold every
    corner of the spec's full set with a finite current, and its worst corner must be a CI
    corner.  An empty list: the CI list holds the corner that decides the idle row."""
    try:
        corners = twin["corners"]
        vals = {cn: float(c["total_uA"]) for cn, c in corners.items()}
    except (KeyError, TypeError, ValueError, AttributeError) as e:
        return [f"the idle table has no readable corners ({type(e).__name__}: {e})"]
    out = []
    if twin.get("config") != spec.config:
        out.append(f"the idle table is for config {twin.get('config')!r}, not {spec.config!r}")
    want = {c.name for c in spec.all_corners}
    if set(vals) != want:
        miss, extra = sorted(want - set(vals)), sorted(set(vals) - want)
        out.append(f"the idle table's corners differ from the spec's full set (missing: "
                   f"{', '.join(miss) or 'none'}; not in the spec: {', '.join(extra) or 'none'})")
    try:
        w = worst(vals)
    except ValueError as e:
        return out + [str(e)]
    if w not in {c.name for c in spec.ci_idle_corners}:
        out.append(f"the worst idle corner {w} ({vals[w]:.1f} µA) is not among the corners CI "
                   f"runs the idle bench at ({', '.join(c.name for c in spec.ci_idle_corners)}: "
                   "corners.ci and corners.ci_idle)")
    return out


def bridge_driver_estimates(spec: Spec, corner: Corner) -> dict[str, float]:
    """The hand analysis's drivers and bridge at ``corner`` (A), the drawn size
    (chimed/hand/bridge.py): gate charge (with the chains' own) and the chains' leakage flow
    through the drivers' supply; junction charge and the bridge's leakage through the bridge's."""
    from .. import kit
    from ..hand import bridge
    k = kit.characterize()
    sz, ctx = bridge.size(spec, k)
    cd = bridge.corner_data(k, corner, ctx["l_um"], ctx["l_um"])  # chains at the bridge length
    parts = bridge.idle_parts(cd, sz.wn, sz.wp, sz.k_drv, spec.carrier_hz)
    junction = 2 * (cd.d.cj_n * sz.wn + cd.d.cj_p * sz.wp) * corner.supply * spec.carrier_hz
    return {"drivers": parts["charge"] - junction + parts["leak_drivers"],
            "bridge": junction + parts["leak_bridge"]}


def hand_estimates(spec: Spec, corner: Corner) -> dict[str, float]:
    """The hand analysis's estimate per block (A): chimed/hand/budget.py's first-order
    equations (nominal) and bridge_driver_estimates at ``corner``."""
    from .. import kit
    from ..hand import budget
    cur, _ = budget.block_currents(spec, kit.characterize(), 0.0)
    cur.pop("drivers_bridge", None)
    cur.update(bridge_driver_estimates(spec, corner))
    return cur


def markdown(spec: Spec, data: dict, limit: float) -> tuple[str, dict]:
    cs = data["corners"]
    tot = {cn: c["i_total"] for cn, c in cs.items()}
    w = worst(tot)
    order = sorted(cs, key=lambda cn: -tot[cn])
    over = [cn for cn in order if tot[cn] > limit]
    budget_sum = sum(spec.budget_current.values())
    over_budget = [cn for cn in order if tot[cn] > budget_sum]
    # a corner whose record gives no figure (not a steady state, system.idle_steady, or not
    # run at the reference solver setting, system.idle_not_reference) fails whatever its
    # average; so does a corner without the check
    unsteady = {cn: cs[cn].get("not_steady", "the idle record holds no steady-state check")
                for cn in order}
    unsteady = {cn: why for cn, why in unsteady.items() if why}
    ci = [c.name for c in spec.ci_idle_corners]
    md = [f"# Idle current at every corner: {spec.config}", "",
          f"Schematic core `chimed_core_{spec.config}`, no input, enabled, speaker load; at each "
          f"of the {len(cs)} corners of the spec's full set the trim search picks the best code "
          "and the idle bench (chimed/benches/system.py) averages each supply pin's current over "
          f"{system.N_IDLE} whole carrier periods after {system.T_SETTLE * 1e6:g} µs. Limit: the "
          f"idle row, ≤ {limit * 1e6:g} µA at every corner.", "",
          f"**Worst corner: {w}, {tot[w] * 1e6:.1f} µA**; {len(over)} of {len(cs)} corners above "
          f"the limit, {len(over_budget)} above the sum of the spec's block budgets "
          f"({budget_sum * 1e6:.1f} µA: the row less the margin the allocation holds back). The "
          f"corners CI runs the idle bench at (corners.ci and corners.ci_idle): {', '.join(ci)} — "
          "the worst corner is "
          + ("among them." if w in ci else "**not** among them."), "",
          "Corners whose record gives no figure (not a steady state, or not run at the "
          f"reference solver setting, reltol ≤ {system.RELTOL_REF:g}): "
          + ("; ".join(f"**{cn}**: {why}" for cn, why in unsteady.items()) or "none") + ".", "",
          "| corner | trim | carrier kHz | total µA | VDD µA | VDDO µA | VDDD µA | VDDP µA | pass |",
          "|---|---|---|---|---|---|---|---|---|"]
    for cn in order:
        c = cs[cn]
        md.append(f"| {cn}{' (CI)' if cn in ci else ''} | {c['trim']} | "
                  f"{fmt(c['fc'] / 1e3, 4)} | {fmt(tot[cn] * 1e6, 4)} | "
                  + " | ".join(fmt(c[p] * 1e6, 4) for p in PINS)
                  + f" | {'pass' if tot[cn] <= limit and cn not in unsteady else '**FAIL**'}"
                  + (" (no figure)" if cn in unsteady else "") + " |")
    twin = {"config": spec.config, "limit_uA": limit * 1e6, "worst": w,
            "worst_uA": tot[w] * 1e6, "over": over, "not_steady": unsteady,
            "budget_sum_uA": budget_sum * 1e6,
            "over_budget_sum": over_budget, "ci_corners": ci,
            "corners": {cn: {"trim": c["trim"], "fc_hz": c["fc"],
                             "total_uA": c["i_total"] * 1e6,
                             **{p[2:] + "_uA": c[p] * 1e6 for p in PINS},
                             "blocks_uA": {b: v * 1e6 for b, v in c["blocks"].items()}}
                        for cn, c in cs.items()}}
    blocks = cs[w]["blocks"]
    if blocks:
        corner = next(c for c in spec.all_corners if c.name == w)
        est = hand_estimates(spec, corner)
        md += ["", f"## Where the idle current goes at {w}", "",
               "An ammeter on every supply connection of every block (chimed/benches/"
               "idle_split.py says what each figure holds). Budget: the spec's per-block idle "
               "budget (drivers and bridge share one entry). Hand: chimed/hand/budget.py's "
               "first-order estimate (nominal), the drivers' and bridge's gate charge, "
               "junction charge and off-state leakage at this corner (chimed/hand/bridge.py, "
               "the drawn size).", "",
               "| block | measured µA | hand µA | budget µA | above the hand estimate |",
               "|---|---|---|---|---|"]
        above = []
        for b in sorted(blocks, key=lambda b: -blocks[b]):
            bk = idle_split.BUDGET_OF.get(b)
            bud = spec.budget_current.get(bk) if bk else None
            e = est.get(b)
            hi = e is not None and blocks[b] > 1.2 * e + 0.2e-6
            if hi:
                above.append(b)
            bud_txt = "—" if bud is None else fmt(bud * 1e6, 4)
            if bud is not None and bk == "drivers_bridge":   # one budget for both blocks
                bud_txt += f" (shared with {'bridge' if b == 'drivers' else 'drivers'})"
            md.append(f"| {b} | {fmt(blocks[b] * 1e6, 4)} | "
                      f"{'—' if e is None else fmt(e * 1e6, 4)} | {bud_txt} | "
                      f"{'**yes**' if hi else 'no'} |")
        from ..core import Core
        integ = Core(spec).integ
        r_fb = integ.params["r_in"] * integ.ratio
        i_fb = idle_split.feedback_estimate(r_fb, corner.supply, cs[w]["tcm"])
        why = [f"**{b}**: {REASONS.get(b, 'no reason written yet (not analysed)')}."
               for b in above]
        md += ["", f"Sum of the blocks {fmt(sum(blocks.values()) * 1e6, 4)} µA against the pins' "
               f"{fmt(tot[w] * 1e6, 4)} µA. Blocks more than 20 % (and 0.2 µA) above their hand "
               f"estimate: {', '.join(above) if above else 'none'}."]
        md += (["", "Why:", ""] + [f"* {x}" for x in why]) if why else []
        md += ["", "The bridge's figure holds "
               f"the integrator's feedback current, which the bridge supply delivers through the "
               f"outputs: ≈ {fmt(i_fb * 1e6, 3)} µA here (2 × ½ × (V_DD − V_CM)/R_fb, R_fb "
               f"{r_fb / 1e3:.0f} kΩ, V_CM {cs[w]['tcm']:.3f} V the measured triangle centre; "
               "computed, not measured: chimed/benches/idle_split.py says why the outputs are "
               "not tapped)."]
        twin["worst_feedback_estimate_uA"] = i_fb * 1e6
        twin["worst_blocks_uA"] = {b: v * 1e6 for b, v in blocks.items()}
        twin["worst_hand_uA"] = {b: v * 1e6 for b, v in est.items()}
        twin["above_hand"] = above
    return "\n".join(md), twin


def main(argv=None) -> int:
    from .. import spec as spec_mod
    ap = argparse.ArgumentParser(prog="python -m chimed.benches.idle_corners",
                                 description=__doc__.split("\n")[0])
    ap.add_argument("--config", action="append", required=True)
    ap.add_argument("--reuse", action="store_true",
                    help="rewrite the report from the last run's results (no simulation)")
    a = ap.parse_args(argv)
    rc = 0
    for cfg in a.config:
        spec = spec_mod.load(cfg)
        data = run(spec, reuse=a.reuse)
        limit = spec.row("idle_current").limit_si
        md, twin = markdown(spec, data, limit)
        twin["cpu_s"] = data.get("cpu_total")
        # the report names what was run: a --reuse report re-renders an earlier run's results
        cmd = f"python -m chimed.benches.idle_corners --config {cfg}" + (
            " --reuse" if a.reuse else "")
        p = write_command_report(report_path(spec), md, cmd, twin)
        print(f"{cfg}: worst {twin['worst']} {twin['worst_uA']:.1f} µA; {p}")
        rc |= 1 if twin["over"] or twin["not_steady"] else 0
    return rc


if __name__ == "__main__":
    sys.exit(main())
