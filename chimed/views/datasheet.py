"""Datasheet of a config (issue 7): ``reports/datasheet/<config>.md`` with its JSON twin
``reports/datasheet/<config>.json`` and the PNGs in ``reports/datasheet/<config>/``.

    python -m chimed.views --config earpiece          (chimed.views.write_all writes it)
    python -m chimed.views.datasheet --config earpiece [--results FILE]   (the datasheet alone)

Every number comes from one of three places, never from this file:

* the spec (specs/<config>.yaml): limits, the brief's figures, supply range, corner temperatures,
  load, budgets per block;
* the sign-off results written by chimed.signoff.table.collect:
  ``build/signoff/<config>/results/signoff_<form>.json``, the most complete form present
  (``FORMS``: full, then short, then ci, then smoke).  **Extracted** (post-layout) results are
  read from the same dict under the key ``"extracted"`` (``EXTRACTED_KEY``): a results dict of
  the same shape as the schematic one (``corners``, ``benches``, ``avg``, ``pop``), produced by
  the same benches on the extracted core; until it exists every extracted column reads
  "not measured";
* the layout reports: ``reports/layout/<config>/<cell>.json`` (one bounding-box area figure per
  cell, unit mm2) and their PNGs; when the whole core is drawn,
  ``reports/layout/<config>/core.json``
  (a figure whose name contains "area", unit mm2) and ``core.png`` take their place.

Where a figure is not measured the datasheet says "not measured" (JSON: value null,
status "not measured") and why.  The electrical characteristics reuse the sign-off table's
evaluation (chimed.signoff.table.evaluate) so that the datasheet and the sign-off agree.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..paths import BUILD, REPORTS, ROOT, portable
from ..results import commit_id, fmt
from ..spec import Corner, Row, Spec

FORMS = ("full", "short", "ci", "smoke")       # most complete first
EXTRACTED_KEY = "extracted"
NM = "not measured"
NM_FORM = "not measured in this form"

# Which supply pin feeds which budget block (chimed/core.py docstring: VDD analog/logic supply of
# bias, integrator, PWM comparators, mute, over-current sense; VDDO the oscillator; VDDD dead time
# and drivers; VDDP the power devices).  The budget's ``drivers_bridge`` spans VDDD and VDDP, so
# those two pins are one group.  The controller is RTL outside the transistor-level core: no core
# pin measures it.
PIN_GROUPS: dict[str, tuple[tuple[str, ...], tuple[str, ...]]] = {
    "VDD": (("i_vdd",), ("bias", "integrator", "pwm_comparators", "mute", "oc_sense")),
    "VDDO": (("i_vddo",), ("oscillator",)),
    "VDDD + VDDP": (("i_vddd", "i_vddp"), ("deadtime", "drivers_bridge")),
}
OFF_CORE_BLOCKS = ("controller",)

# layout cell (reports/layout/<config>/<cell>.json) -> area budget block of the spec
LAYOUT_BUDGET = {"bias": "bias", "oscillator": "oscillator", "mute": "mute",
                 "integrator": "integrator", "comparator": "pwm_comparators",
                 "deadtime": "deadtime", "drv_p": "drivers", "drv_n": "drivers",
                 "bridge": "bridge", "ocsense": "oc_sense"}

# typical-performance plots the issue asks for: (title, png stem, what data it needs)
TYPICAL_PLOTS = (
    ("THD+N vs output power (1 kHz)", "thdn_eff_vs_power",
     "the output_power bench (amplitude sweep at 1 kHz)"),
    ("efficiency vs output power", "thdn_eff_vs_power",
     "the output_power bench (amplitude sweep at 1 kHz)"),
    ("FFT at 1 kHz, 0.85 FS", "spectrum_1k", "the thd1k bench"),
    ("PSRR vs frequency", "psrr_vs_freq",
     "the averaged-model PSRR (20 Hz, 1 kHz) or the 1 kHz switching PSRR bench"),
    ("PSRR at 20 Hz, Monte Carlo histogram", "psrr_histogram", "the PSRR Monte Carlo"),
    ("oscillator frequency vs trim code and corner", "osc_trim", "the trim search"),
    ("start-up waveform (pop)", "pop", "the start-up pop bench"),
)


# =============================================================================================
# inputs
# =============================================================================================
def results_file(config: str, build: Path | None = None) -> tuple[str, Path] | None:
    """(form, path) of the most complete sign-off results present, or None."""
    d = (build or BUILD) / "signoff" / config / "results"
    for form in FORMS:
        p = d / f"signoff_{form}.json"
        if p.exists():
            return form, p
    return None


def typ_corner(spec: Spec) -> str:
    """Name of the typical corner: tt, nominal supply, 27 °C (the middle temperature of the spec
    when 27 °C is not one of its corners)."""
    temps = sorted(spec.temperatures)
    t = 27 if 27 in temps else temps[len(temps) // 2]
    return Corner("tt", spec.supply_nom, t).name


def _finite(x) -> bool:
    return isinstance(x, (int, float)) and math.isfinite(x)


def _num(x):
    """JSON value: a finite float, else None."""
    return float(x) if _finite(x) else None


def clean(o):
    """JSON-safe copy: NaN/inf -> None, tuples -> lists, Paths -> str."""
    if isinstance(o, float):
        return o if math.isfinite(o) else None
    if isinstance(o, dict):
        return {str(k): clean(v) for k, v in o.items()}
    if isinstance(o, (list, tuple)):
        return [clean(v) for v in o]
    if isinstance(o, Path):
        return str(o)
    if isinstance(o, (np.floating, np.integer)):
        return clean(o.item())
    return o


def vtext(x, digits: int = 4) -> str:
    """A value in the datasheet: a number, "failed" for a NaN measurement, NM for None."""
    if x is None:
        return NM
    if not math.isfinite(x):
        return "failed"
    return fmt(float(x), digits)


def limit_text(row: Row, lim) -> str:
    from ..signoff.table import limit_text as lt
    return lt(row, lim)


def limit_cell(row: Row) -> str:
    """The limit, with the brief's figure beside it when the spec revised it."""
    s = limit_text(row, row.limit)
    if row.yield_min is not None:
        s += f" in ≥ {row.yield_min * 100:g} % of MC"
    if revised(row):
        s += f" (revised; brief: {limit_text(row, row.brief_limit)})"
    return s


def revised(row: Row) -> bool:
    return row.status == "revised" or (row.brief_limit is not None
                                       and row.brief_limit != row.limit)


# =============================================================================================
# electrical characteristics
# =============================================================================================
@dataclass
class Column:
    """One column set (schematic or extracted) of one row, values in the row's unit."""
    values: dict = field(default_factory=dict)      # corner -> value (NaN = failed)
    mn: float | None = None
    typ: float | None = None
    mx: float | None = None
    typ_label: str = ""
    passed: bool | None = None
    margin: float | None = None
    worst_corner: str | None = None
    yield_: float | None = None
    yield_ci: tuple | None = None
    samples: int = 0
    note: str = ""


@dataclass
class Char:
    row: Row
    sch: Column
    ext: Column


def _column(spec: Spec, rr, typ: str) -> Column:
    """Column from a chimed.signoff.table.RowResult (None: nothing measured)."""
    if rr is None:
        return Column(note=NM)
    r = rr.row
    c = Column(note=rr.note, passed=rr.passed)
    if rr.yield_ is not None:                       # Monte Carlo row
        c.values = {cn: v / r.scale for cn, v in rr.values.items()}
        c.yield_, c.yield_ci, c.samples = rr.yield_, rr.yield_ci, rr.samples
        c.margin = rr.margin * 100                  # in % of yield
        return c
    if not rr.values:
        return c
    c.values = {cn: v / r.scale for cn, v in rr.values.items()}
    fin = [v for v in c.values.values() if _finite(v)]
    if fin:
        c.mn, c.mx = min(fin), max(fin)
    if typ in c.values:
        c.typ, c.typ_label = c.values[typ], typ
    c.margin = rr.margin if _finite(rr.margin) else None
    c.worst_corner = rr.extra.get("worst_corner")
    if any(not _finite(v) for v in c.values.values()):
        c.mn = c.mn if fin else float("nan")
        c.mx = c.mx if fin else float("nan")
    return c


def _mc_column(c: Column, mc: dict) -> Column:
    s = mc.get("psrr_20") or []
    if s:
        c.mn, c.typ, c.mx = float(min(s)), float(np.median(s)), float(max(s))
        c.typ_label = f"median of {len(s)} MC samples at {mc.get('corner')}"
    return c


def core_layout_area(layout_dir: Path) -> float | None:
    """Area of the drawn core in mm2 (reports/layout/<config>/core.json), None until it exists."""
    p = layout_dir / "core.json"
    if not p.exists():
        return None
    figs = [f for f in json.loads(p.read_text()).get("figures", [])
            if f.get("unit") == "mm2" and _finite(f.get("value"))]
    for f in figs:                  # "core area (bounding box)" first, else any other area
        if f.get("name", "").lower().startswith("core area"):
            return float(f["value"])
    for f in figs:
        n = f.get("name", "").lower()
        if "area" in n and "sum" not in n and "cell" not in n:
            return float(f["value"])
    return None


def characteristics(spec: Spec, res: dict | None, layout_dir: Path,
                    area: dict | None = None) -> list[Char]:
    from ..signoff.table import evaluate
    typ = typ_corner(spec)
    sch = {r.row.id: r for r in evaluate(spec, res)} if res else {}
    ext_res = (res or {}).get(EXTRACTED_KEY)
    ext = {r.row.id: r for r in evaluate(spec, ext_res)} if ext_res else {}
    out = []
    for rid, row in spec.rows.items():
        cs = _column(spec, sch.get(rid), typ)
        ce = _column(spec, ext.get(rid), typ)
        if rid == "psrr_20hz":
            cs = _mc_column(cs, (res or {}).get("avg", {}).get("mc", {}))
            ce = _mc_column(ce, (ext_res or {}).get("avg", {}).get("mc", {}))
        if rid == "core_area":
            a_mm2 = core_layout_area(layout_dir)
            if a_mm2 is not None:
                a = a_mm2 * 1e-6 / row.scale              # mm² -> the row's unit
                ok, m = row.check(a_mm2 * 1e-6)
                # a layout figure: the same drawn core in both columns
                cs = Column(values={"layout": a}, mn=a, typ=a, mx=a, typ_label="layout",
                            passed=ok, margin=m, worst_corner="layout",
                            note="bounding box of the drawn core "
                                 "(reports/layout/<config>/core.json)")
                ce = Column(**{**cs.__dict__, "values": dict(cs.values)})
            else:
                tot = (area or {}).get("total")
                note = ("the core is not drawn yet (no reports/layout/<config>/core.json)")
                if tot is not None:
                    note += (f"; the cells' bounding boxes sum to {fmt(tot)} mm² (a lower bound:"
                             f" no routing), see Area")
                cs = Column(note=note)
                ce = Column(note=note)
                if tot is not None and row.sense == "max" and tot > row.limit:
                    cs.passed = False           # the lower bound alone breaks the limit
        out.append(Char(row, cs, ce))
    return out


def _result_text(c: Column) -> str:
    return {True: "pass", False: "**FAIL**", None: NM}[c.passed]


def _col_cells(c: Column) -> list[str]:
    return [vtext(c.mn), vtext(c.typ), vtext(c.mx)]


def char_table(chars: list[Char]) -> list[str]:
    head = ["parameter", "conditions", "unit", "min", "typ", "max", "extracted min",
            "extracted typ", "extracted max", "limit", "brief's figure", "result"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for ch in chars:
        r = ch.row
        res = _result_text(ch.sch)
        if ch.sch.yield_ is not None:
            lo, hi = ch.sch.yield_ci
            res += (f" (yield {ch.sch.yield_ * 100:.1f} %, 95 % CI {lo * 100:.1f}–"
                    f"{hi * 100:.1f} %)")
        if ch.ext.passed is not None:
            res += f"; extracted: {_result_text(ch.ext)}"
        cells = [f"`{r.id}`", (r.condition or "—").replace("|", "/"), r.unit,
                 *_col_cells(ch.sch), *_col_cells(ch.ext), limit_cell(r),
                 f"{r.brief} [{r.status}]".replace("|", "/"), res]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def char_figures(spec: Spec, chars: list[Char]) -> list[dict]:
    """One JSON figure per row, column and corner (value null where not measured)."""
    figs = []
    for ch in chars:
        r = ch.row
        lim = list(r.limit) if isinstance(r.limit, tuple) else r.limit
        for col, c in (("schematic", ch.sch), ("extracted", ch.ext)):
            base = {"name": f"{r.id} ({col})", "row": r.id, "column": col, "config": spec.config,
                    "unit": r.unit, "limit": lim, "sense": r.sense,
                    "brief_limit": (list(r.brief_limit) if isinstance(r.brief_limit, tuple)
                                    else r.brief_limit), "status": r.status}
            summary = {"min": _num(c.mn), "typ": _num(c.typ), "max": _num(c.mx),
                       "typ_corner": c.typ_label or None,
                       "text": dict(zip(("min", "typ", "max"), _col_cells(c))),
                       "pass": c.passed, "margin": _num(c.margin),
                       "worst_corner": c.worst_corner, "note": c.note}
            if c.yield_ is not None:
                summary.update({"yield": c.yield_, "yield_ci": list(c.yield_ci),
                                "samples": c.samples})
            figs.append({**base, "corner": "summary", "value": summary["typ"],
                         "margin": summary["margin"], "pass": c.passed, "summary": summary,
                         "measured": bool(c.values) or c.mn is not None})
            for cn, v in c.values.items():
                if c.yield_ is not None:                  # nominal values of an MC row: info
                    ok, m = r.check(v * r.scale) if _finite(v) else (False, None)
                    figs.append({**base, "corner": cn, "value": _num(v),
                                 "margin": _num(m), "pass": ok if _finite(v) else False,
                                 "note": "nominal devices (the row's pass is the MC yield)"})
                    continue
                ok, m = r.check(v * r.scale)
                figs.append({**base, "corner": cn, "value": _num(v), "margin": _num(m),
                             "pass": bool(ok), **({} if _finite(v) else
                                                  {"status_value": "failed measurement"})})
    return figs


# =============================================================================================
# pinout, conditions
# =============================================================================================
def pin_descriptions() -> dict[str, str]:
    """Pin -> description, parsed from chimed/core.py's docstring (the one place pins are
    described); pins it does not describe get their group's heading."""
    from .. import core
    from ..core import PINS
    doc = core.__doc__ or ""
    lines = doc.split("Pins", 1)[-1].split("Signal path", 1)[0].splitlines()
    out: dict[str, str] = {}
    group = ""

    def expand(tok: str) -> list[str]:
        m = re.fullmatch(r"([A-Z]+)(\d)\.\.(\d)", tok)
        if m:
            a, b = int(m.group(2)), int(m.group(3))
            step = -1 if a > b else 1
            return [f"{m.group(1)}{i}" for i in range(a, b + step, step)]
        return [tok] if tok in PINS else []

    def assign(text: str):
        segs = [s.strip() for s in text.split(";")]
        names, desc = [], []
        for s in segs:
            toks = s.split()
            lead = []
            while toks and expand(toks[0]):
                lead += expand(toks.pop(0))
            if lead:
                if names:
                    for n in names:
                        out[n] = "; ".join(desc)
                names, desc = lead, [" ".join(toks)]
            else:
                desc.append(s)
        for n in names:
            out[n] = "; ".join(desc)

    cur = ""
    for ln in lines:
        if re.match(r"^ {4}---", ln):
            if cur:
                assign(cur)
                cur = ""
            group = ln.strip(" -")
            continue
        if re.match(r"^ {4}\S", ln) and expand(ln.split()[0]):
            if cur:
                assign(cur)
            cur = ln.strip()
        elif re.match(r"^ {5,}\S", ln) and cur:
            cur += " " + ln.strip()
        else:
            if cur:
                assign(cur)
            cur = ""
        for p in PINS:
            out.setdefault(f"__group_{p}", group)
    if cur:
        assign(cur)
    res = {}
    for p in PINS:
        d = out.get(p) or out.get(f"__group_{p}") or ""
        res[p] = " ".join(d.split())
    return res


def pinout(spec: Spec) -> list[dict]:
    from ..core import core_name
    from .symbol import directions
    desc = pin_descriptions()
    return [{"pin": p, "number": i + 1, "direction": d, "description": desc[p],
             "subckt": core_name(spec)} for i, (p, d) in enumerate(directions().items())]


def conditions(spec: Spec) -> list[dict]:
    """Recommended operating conditions, all from the spec."""
    sup = spec.rows["supply"]
    out = [
        {"name": "supply voltage VDD = VDDO = VDDD = VDDP", "min": spec.supply_min,
         "typ": spec.supply_nom, "max": spec.supply_max, "unit": "V",
         "source": "spec supply (table row `supply`, " + sup.status + ")"},
        {"name": "ambient/junction temperature (corner range)", "min": min(spec.temperatures),
         "typ": 27 if 27 in spec.temperatures else None, "max": max(spec.temperatures),
         "unit": "°C", "source": "spec corners.temperature"},
        {"name": "load resistance (BTL, between OUTA and OUTB)", "min": None,
         "typ": spec.load_ohm, "max": None, "unit": "Ω", "source": "spec load"},
        {"name": "load inductance (speaker voice coil, in series)", "min": None,
         "typ": spec.load_henry * 1e6, "max": None, "unit": "µH", "source": "spec load"},
        {"name": "differential input full scale (peak)", "min": None, "typ": None,
         "max": spec.full_scale_v, "unit": "V", "source": "spec amplifier"},
        {"name": "closed-loop differential gain", "min": None, "typ": spec.gain, "max": None,
         "unit": "V/V", "source": "spec amplifier"},
        {"name": "carrier frequency (after trim)", "min": spec.carrier_hz * (1 - spec.carrier_tol)
         / 1e3, "typ": spec.carrier_hz / 1e3,
         "max": spec.carrier_hz * (1 + spec.carrier_tol) / 1e3, "unit": "kHz",
         "source": f"spec carrier ({spec.trim_bits}-bit trim)"},
    ]
    return out


# =============================================================================================
# idle current and area
# =============================================================================================
def _worst(vals: dict) -> tuple[float | None, str | None]:
    """The greatest value and its corner; a failed one (NaN) is the worst."""
    if not vals:
        return None, None
    cn = next((c for c, v in vals.items() if not math.isfinite(v)), None) or max(vals, key=vals.get)
    return vals[cn], cn


def idle_breakdown(spec: Spec, res: dict | None) -> dict:
    from ..signoff.table import idle_no_figure
    corners = {cn: c["idle"] for cn, c in (res or {}).get("corners", {}).items() if c.get("idle")}
    # an average over a record that is not a steady state (system.idle_steady), or that did not
    # run at the reference solver setting, is no figure (system.idle_no_figure)
    bad = idle_no_figure((res or {}).get("corners", {}))
    typ = typ_corner(spec)
    budget = spec.budget_current
    assigned = {b for _, bl in PIN_GROUPS.values() for b in bl}
    groups = []
    for g, (keys, blocks) in PIN_GROUPS.items():
        bud = sum(budget.get(b, 0.0) for b in blocks) * 1e6
        meas = {cn: math.nan if cn in bad else sum(i[k] for k in keys) * 1e6
                for cn, i in corners.items() if all(k in i for k in keys)}
        mx, mx_cn = _worst(meas)
        groups.append({"pins": g, "blocks": [b for b in blocks if b in budget],
                       "budget_uA": bud, "values_uA": meas,
                       "typ_uA": meas.get(typ), "max_uA": mx, "max_corner": mx_cn})
    other = [b for b in budget if b not in assigned]
    return {"typ": typ, "groups": groups, "off_core": [
        {"block": b, "budget_uA": budget[b] * 1e6,
         "why": ("the controller is RTL (rtl/chimed_ctrl.v) outside the transistor-level core; "
                 "the benches hold or co-simulate it, no core pin carries its current")
         if b in OFF_CORE_BLOCKS else "no supply pin assigned to this block in PIN_GROUPS"}
        for b in other],
        "total_budget_uA": sum(budget.values()) * 1e6,
        "total_uA": {cn: math.nan if cn in bad else i["i_total"] * 1e6
                     for cn, i in corners.items() if "i_total" in i},
        "not_steady": bad,
        "limit_uA": spec.rows["idle_current"].limit_si * 1e6,
        "blocks_uA": {b: v * 1e6 for b, v in budget.items()}}


def instance_counts(netlist: str, top: str) -> dict[str, int]:
    """How many times each subcircuit is placed in `top` (recursively), from a SPICE netlist."""
    children: dict[str, list[str]] = {}
    cur = None
    for ln in netlist.splitlines():
        t = ln.split()
        if not t:
            continue
        if t[0].lower() == ".subckt":
            cur = t[1]
            children.setdefault(cur, [])
        elif t[0].lower() == ".ends":
            cur = None
        elif cur and t[0][:1] in "Xx":
            names = [x for x in t[1:] if "=" not in x]
            if names:
                children[cur].append(names[-1])
    counts: dict[str, int] = {}

    def walk(s: str, k: int):
        for c in children.get(s, []):
            counts[c] = counts.get(c, 0) + k
            walk(c, k)
    walk(top, 1)
    counts["__children__"] = children             # type: ignore[assignment]
    return counts


def cell_count(cell: str, counts: dict) -> int | None:
    """Placements of a layout cell in the core: its subcircuit's (or core_<cell>'s) instance
    count; a layout cell that groups several placed subcircuits (the bridge: both legs'
    bridge_leg) counts as instances of its child / children per cell."""
    for name in (cell, f"core_{cell}"):
        if counts.get(name):
            return int(counts[name])
    kids = counts.get("__children__", {}).get(cell)
    if kids:
        per = {k: kids.count(k) for k in kids}
        n = {counts.get(k, 0) / v for k, v in per.items()}
        if len(n) == 1 and (x := n.pop()) > 0 and float(x).is_integer():
            return int(x)
    return None


def area_table(spec: Spec, layout_dir: Path, netlist: str | None) -> dict:
    from ..core import core_name
    counts = instance_counts(netlist, core_name(spec)) if netlist else {}
    cells = []
    for p in sorted(layout_dir.glob("*.json")):
        if p.stem == "core":
            continue
        figs = json.loads(p.read_text()).get("figures", [])
        a = next((f["value"] for f in figs if f.get("unit") == "mm2" and "area" in
                  f.get("name", "").lower() and f.get("name", "").startswith(p.stem)
                  and _finite(f.get("value"))), None)
        if a is None:
            continue
        n = cell_count(p.stem, counts) if counts else None
        cells.append({"cell": p.stem, "area_mm2": float(a), "count": n,
                      "total_mm2": None if n is None else n * float(a),
                      "budget_block": LAYOUT_BUDGET.get(p.stem),
                      "png": (layout_dir / f"{p.stem}.png") if (layout_dir / f"{p.stem}.png")
                      .exists() else None})
    total = (sum(c["total_mm2"] for c in cells)
             if cells and all(c["total_mm2"] is not None for c in cells) else None)
    bud = {b: v * 1e6 for b, v in spec.budget_area.items()}
    per_block: dict[str, float] = {}
    for c in cells:
        if c["budget_block"] and c["total_mm2"] is not None:
            per_block[c["budget_block"]] = per_block.get(c["budget_block"], 0.0) + c["total_mm2"]
    return {"cells": cells, "total": total, "core": core_layout_area(layout_dir),
            "budget_mm2": bud, "per_block_mm2": per_block,
            "source": ("drawn core (core.json)" if core_layout_area(layout_dir) is not None else
                       "sum of the cells' bounding boxes × placements (no routing, no core "
                       "layout yet)")}


# =============================================================================================
# plots of the datasheet's own
# =============================================================================================
def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def block_diagram(spec: Spec, path: Path) -> Path:
    """Boxes and arrows of the core's blocks (the structure of chimed/core.py)."""
    plt = _plt()
    from matplotlib.patches import FancyBboxPatch
    fig, ax = plt.subplots(figsize=(12, 5.6))
    ax.set_xlim(0, 20.5)
    ax.set_ylim(0.3, 9.8)
    ax.axis("off")

    def box(x, y, w, h, text, sup, fc="#e8f0fb"):
        ax.add_patch(FancyBboxPatch((x, y), w, h, boxstyle="round,pad=0.04", fc=fc, ec="k",
                                    lw=1))
        ax.text(x + w / 2, y + h / 2 + (0.17 if sup else 0), text, ha="center", va="center",
                fontsize=8.5)
        if sup:
            ax.text(x + w / 2, y + h / 2 - 0.35, sup, ha="center", va="center", fontsize=7,
                    color="#555")

    def route(pts, text="", at=0, color="k", ls="-", dx=0.08, dy=0.12, ha="left"):
        xs, ys = zip(*pts)
        ax.plot(xs[:-1] + (xs[-1],), ys, color=color, lw=0.9, ls=ls)
        ax.annotate("", xy=pts[-1], xytext=pts[-2],
                    arrowprops={"arrowstyle": "-|>", "color": color, "lw": 0.9,
                                "shrinkA": 0, "shrinkB": 0})
        if text:
            ax.text(pts[at][0] + dx, pts[at][1] + dy, text, fontsize=6.8, color=color, ha=ha)

    y0, h, m = 5.0, 1.3, 5.65
    box(1.5, y0, 2.2, h, "mute / soft start", "VDD")
    box(4.4, y0, 2.4, h, "integrator\n(fully differential)", "VDD")
    box(7.8, y0, 2.4, h, "PWM\ncomparators ×2", "VDD")
    box(11.2, y0, 1.9, h, "dead time ×2", "VDDD")
    box(13.8, y0, 1.9, h, "drivers ×2", "VDDD")
    box(16.6, 4.7, 2.0, 1.9, "H-bridge", "VDDP")
    box(1.5, 8.0, 2.2, h, "bias", "VDD")
    box(7.8, 8.0, 2.4, h, "oscillator\n(3-bit trim)", "VDDO")
    box(16.6, 2.2, 2.0, h, "OC sense ×2", "VDD")
    box(7.8, 1.0, 7.9, 1.4, "controller (RTL rtl/chimed_ctrl.v, outside the core)", "",
        fc="#f3f3f3")
    ax.text(0.1, m, "INP\nINN\nCMI", fontsize=8, va="center")
    ax.text(19.5, m, "OUTA\nOUTB", fontsize=8, va="center")
    route([(0.8, m), (1.5, m)])
    route([(3.7, m), (4.4, m)])
    route([(6.8, m), (7.8, m)], "inta/b", dx=0.05)
    route([(10.2, m), (11.2, m)], "pwm a/b", dx=0.02)
    route([(13.1, m), (13.8, m)])
    route([(15.7, m), (16.6, m)], "gates", dx=0.05)
    route([(18.6, m), (19.4, m)])
    route([(9.0, 8.0), (9.0, 6.3)], "triangle", at=1, dy=0.35)
    route([(3.7, 8.65), (5.0, 8.65), (5.0, 6.3)], "bias currents (also osc, cmp, OC)", at=0,
          dy=0.12, dx=0.0)
    route([(7.8, 8.95), (6.2, 8.95), (6.2, 6.3)], "vcm", at=2, dx=0.08, dy=0.45)
    route([(10.2, 8.65), (10.7, 8.65), (10.7, 2.4)], "CLK", at=2, dx=0.08, dy=0.2)
    route([(7.8, 1.9), (7.3, 1.9), (7.3, 8.3), (7.8, 8.3)], "TRIM2..0", at=1, dx=-0.1,
          dy=0.15, ha="right", color="#3060a0")
    route([(12.15, 2.4), (12.15, y0)], "EN·BEN, DT1..0", at=0, dy=0.3, color="#3060a0")
    route([(7.8, 1.4), (2.6, 1.4), (2.6, y0)], "MUTE, RAMP3..0", at=1, dy=0.12,
          color="#3060a0")
    route([(17.6, 4.7), (17.6, 3.5)], "OUT, gate", at=1, dy=0.45)
    route([(16.6, 2.85), (16.2, 2.85), (16.2, 1.7), (15.7, 1.7)], "OC", at=2, dy=0.12)
    route([(17.6, 6.6), (17.6, 7.35), (5.6, 7.35), (5.6, 6.3)],
          "R_fb feedback from OUTA/OUTB; vcm = triangle centre tap (closed-loop gain "
          f"{fmt(spec.gain)} V/V)", at=1,
          dx=-11.5, dy=0.12, color="#a03030", ls="--")
    ax.set_title(f"chimed_core_{spec.config}: block diagram (supply pin of each block under its "
                 "name)", fontsize=10)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path


PSRR_OFF_SCALE = 150.0   # dB: above it a nominal (perfectly matched) PSRR is numerical, not drawn


def psrr_plot(spec: Spec, res: dict, path: Path) -> Path | None:
    """PSRR at the frequencies measured (spot points: no swept PSRR bench exists).  Nominal
    devices give a perfectly matched bridge whose PSRR is only numerical (> PSRR_OFF_SCALE): it
    is named in the legend, not drawn; the planted-mismatch points and the MC spread are."""
    ps = res.get("avg", {}).get("psrr", {})
    sw = res.get("benches", {}).get("psrr1k", {})
    mc = res.get("avg", {}).get("mc", {})
    if not ps and not sw and not mc:
        return None
    plt = _plt()
    fig, ax = plt.subplots(figsize=(7, 4))

    def spots(v, key):
        fs = sorted(int(m.group(1)) for k in v if (m := re.fullmatch(key + r"_(\d+)", k)))
        return fs, [v[f"{key}_{f}"] for f in fs]

    def draw(fs, ys, fmt_, label):
        if not fs:
            return
        ys = np.asarray(ys, dtype=float)
        if np.all(ys > PSRR_OFF_SCALE):
            ax.plot([], [], " ", label=f"{label}: {', '.join(f'{y:.0f}' for y in ys)} dB "
                                        f"(off scale)")
            return
        ax.plot(fs, ys, fmt_, label=label)

    for cn, v in ps.items():
        draw(*spots(v, "psrr"), "o-", f"averaged, nominal, {cn}")
        if v.get("r_in_extra"):
            draw(*spots(v, "psrr_planted"), "o--",
                 f"averaged, planted ΔR_in {fmt(v['r_in_extra'])} Ω, {cn}")
    for cn, v in sw.items():
        for key, lab in (("nominal", "nominal"), ("planted", "planted ΔR_in")):
            if key in v:
                draw([v[key].get("f", 1e3)], [v[key]["psrr_db"]], "s",
                     f"switching transient, {lab}, {cn}")
    fs, _ = spots(mc, "psrr")
    fs = [f for f in fs if mc[f"psrr_{f}"]]
    if fs:
        ax.boxplot([mc[f"psrr_{f}"] for f in fs], positions=fs,
                   widths=[f * 0.3 for f in fs], manage_ticks=False)
        ax.plot([], [], "k-", label=f"Monte Carlo ({len(mc[f'psrr_{fs[0]}'])} samples, "
                                    f"{mc.get('corner')})")
    r = spec.rows["psrr_20hz"]
    ax.axhline(r.limit, color="r", ls=":", label=f"psrr_20hz limit {fmt(r.limit)} dB")
    ax.set_xscale("log")
    ax.set(xlabel="ripple frequency (Hz)", ylabel="PSRR (dB)",
           title="PSRR at the measured frequencies (spot points, not a sweep)")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path


def idle_plot(spec: Spec, idle: dict, path: Path) -> Path | None:
    if not any(g["values_uA"] for g in idle["groups"]):
        return None
    plt = _plt()
    fig, ax = plt.subplots(figsize=(7, 4))
    names = [g["pins"] for g in idle["groups"]]
    x = np.arange(len(names))
    bottom = np.zeros(len(names))
    cmap = plt.get_cmap("tab20")
    k = 0
    for gi, g in enumerate(idle["groups"]):
        for bl in g["blocks"]:
            v = idle["blocks_uA"][bl]
            ax.bar(gi - 0.2, v, 0.38, bottom=bottom[gi], color=cmap(k % 20), ec="k", lw=0.4)
            ax.text(gi - 0.2, bottom[gi] + v / 2, bl, ha="center", va="center", fontsize=6)
            bottom[gi] += v
            k += 1
    corners = list(dict.fromkeys(cn for g in idle["groups"] for cn in g["values_uA"]))
    w = 0.38 / max(len(corners), 1)
    greys = plt.get_cmap("Greys")
    for ci, cn in enumerate(corners):
        ax.bar(x + 0.01 + w * ci + w / 2, [g["values_uA"].get(cn, np.nan) for g in idle["groups"]],
               w, label=f"measured {cn}", ec="k", lw=0.4,
               color=greys(0.35 + 0.5 * ci / max(len(corners) - 1, 1)))
    ax.set_xticks(x, names)
    ax.set(ylabel="µA", title="idle current per supply pin: budget per block (left) vs measured")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path


def layout_montage(area: dict, path: Path) -> Path | None:
    cells = [c for c in area["cells"] if c["png"] is not None]
    if not cells:
        return None
    plt = _plt()
    n = len(cells)
    cols = min(4, n)
    rows = (n + cols - 1) // cols
    fig, axs = plt.subplots(rows, cols, figsize=(3.2 * cols, 3.4 * rows), squeeze=False)
    for a in axs.flat:
        a.axis("off")
    for a, c in zip(axs.flat, cells):
        a.imshow(plt.imread(c["png"]))
        cnt = "" if c["count"] is None else f" ×{c['count']}"
        a.set_title(f"{c['cell']}{cnt}: {fmt(c['area_mm2'], 3)} mm²", fontsize=8)
    fig.suptitle("layout of the cells (each to its own scale)", fontsize=10)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)
    return path


# =============================================================================================
# the document
# =============================================================================================
def _rel(p: Path, base: Path) -> str:
    return os.path.relpath(p, base).replace(os.sep, "/")


def _disp(p: Path) -> str:
    """A path as the datasheet names it: relative to the repository when inside it."""
    p = Path(p).resolve()
    try:
        return str(p.relative_to(ROOT))
    except ValueError:
        return str(p)


def build(spec: Spec, res: dict | None, form: str | None, results_path: Path | None = None,
          outdir: Path | None = None, layout_dir: Path | None = None,
          netlist: str | None = None, plots: bool = True) -> tuple[str, dict]:
    """(markdown, JSON twin) of the datasheet; PNGs written into outdir/<config>/."""
    from ..signoff import table
    outdir = Path(outdir or REPORTS / "datasheet")
    layout_dir = Path(layout_dir or REPORTS / "layout" / spec.config)
    pngdir = outdir / spec.config
    pngdir.mkdir(parents=True, exist_ok=True)
    for old in pngdir.glob("*.png"):
        old.unlink()
    cfg = spec.config
    commit = commit_id()
    corners = list((res or {}).get("corners", {}))
    typ = typ_corner(spec)
    area = area_table(spec, layout_dir, netlist)
    chars = characteristics(spec, res, layout_dir, area)
    idle = idle_breakdown(spec, res)
    figures: list[dict] = char_figures(spec, chars)

    md = [f"# chimed_core_{cfg} — class-D BTL audio driver, SKY130 1.8 V: datasheet", ""]
    src = f"`{_disp(results_path)}`" if results_path else "none"
    md += [f"Generated at commit `{commit}` from the sign-off results {src} "
           f"(**{form or 'no'} form**; corners: {', '.join(corners) or 'none'}; typical corner "
           f"{typ}).  Extracted columns: results key `{EXTRACTED_KEY}` "
           f"({'present' if (res or {}).get(EXTRACTED_KEY) else 'absent: not measured'}).", ""]
    if res and res.get("form_corners"):
        md += ["Corners per bench in this form: " + "; ".join(
            f"{b}: {', '.join(cs) or '—'}" for b, cs in res["form_corners"].items()) + ".", ""]
    if not res:
        md += ["**No sign-off results found** (build/signoff/<config>/results/signoff_<form>.json"
               "): every measured figure below reads \"not measured\".", ""]

    # --- description and block diagram
    md += ["## Description", "", " ".join(spec.description.split()), ""]
    if res and res.get("core"):
        md += [f"Core as simulated: {res['core']}", ""]
    if plots:
        p = block_diagram(spec, pngdir / "block_diagram.png")
        md += [f"![block diagram]({_rel(p, outdir)})", ""]

    # --- pinout
    pins = pinout(spec)
    md += ["## Pinout", "",
           f"Subcircuit `chimed_core_{cfg}`, ports in this order (chimed/core.py `PINS`; "
           "directions as chimed/views/symbol.py draws them):", "",
           "| # | pin | direction | function |", "|---|---|---|---|"]
    md += [f"| {p['number']} | {p['pin']} | {p['direction']} | {p['description']} |" for p in pins]
    md += [""]

    # --- conditions
    conds = conditions(spec)
    md += ["## Absolute maximum ratings", "",
           f"Not specified: specs/{cfg}.yaml states no absolute maximum ratings and no bench "
           "stresses the core beyond the recommended range (the supply corners end at "
           f"{fmt(spec.supply_max)} V, the temperature corners at {fmt(max(spec.temperatures))} "
           "°C).  The sky130 1.8 V devices' own ratings (PDK documentation) apply; this "
           "datasheet does not restate them.", "",
           "## Recommended operating conditions", "",
           "| parameter | min | typ | max | unit | from |", "|---|---|---|---|---|---|"]
    for c in conds:
        md.append(f"| {c['name']} | {fmt(c['min']) if c['min'] is not None else '—'} | "
                  f"{fmt(c['typ']) if c['typ'] is not None else '—'} | "
                  f"{fmt(c['max']) if c['max'] is not None else '—'} | {c['unit']} | "
                  f"{c['source']} |")
        figures.append({"name": f"condition: {c['name']}", "config": cfg, "corner": "spec",
                        "value": c["typ"], "min": c["min"], "max": c["max"], "unit": c["unit"],
                        "limit": None, "margin": None, "pass": None})
    md += [""]

    # --- electrical characteristics
    npass = sum(ch.sch.passed is True for ch in chars)
    nfail = sum(ch.sch.passed is False for ch in chars)
    nnm = sum(ch.sch.passed is None for ch in chars)
    md += ["## Electrical characteristics", "",
           (f"Over the corners this form measured ({len(corners)}: {', '.join(corners)});"
            if corners else "No sign-off results: nothing below is measured;")
           + f" min and max over those corners, typ at {typ} (\"not measured\" when that corner did"
           " not run the bench).  Schematic: transistor-level core; extracted: post-layout "
           f"(results key `{EXTRACTED_KEY}`).  The PSRR row gives min / median / max of its "
           "Monte Carlo samples and passes on the yield.  Where the spec revised a figure of "
           "the brief, the brief's figure stands beside it.", "",
           f"**{npass} pass, {nfail} fail, {nnm} not measured** (schematic).", "",
           *char_table(chars), ""]
    notes = []
    for ch in chars:
        r = ch.row
        if ch.sch.passed is None:
            notes.append(f"* `{r.id}`: not measured — {ch.sch.note or NM}")
        elif ch.sch.passed is False:
            vals = ", ".join(f"{cn} {vtext(v)}" for cn, v in ch.sch.values.items())
            notes.append(f"* `{r.id}`: **FAIL** against {limit_text(r, r.limit)} {r.unit}"
                         + (f" (measured {vals})" if vals and ch.sch.yield_ is None else "")
                         + (f" — yield {ch.sch.yield_ * 100:.1f} %" if ch.sch.yield_ is not None
                            else ""))
        for rv in r.revisions:
            notes.append(f"* `{r.id}` revision {rv.get('date', '')}: limit {rv['limit']} — "
                         f"{rv['reason']}")
        if revised(r):
            notes.append(f"* `{r.id}` revised from the brief's {limit_text(r, r.brief_limit)} to "
                         f"{limit_text(r, r.limit)} {r.unit}: {r.reason}")
    if notes:
        md += ["Notes:", "", *notes, ""]
    if res:
        bf = table.bench_figures(spec, res)
        if bf:
            from ..results import figure_table
            md += ["### Further measured characteristics (sign-off bench figures)", "",
                   figure_table(bf), ""]
            figures += [{**f.as_dict(), "group": "bench figure"} for f in bf]

    # --- typical performance
    made: dict[str, Path] = {}
    if plots and res:
        for p in table.plots(spec, res, pngdir):
            made[p.stem] = p
        for stem, fn in (("psrr_vs_freq", psrr_plot),):
            q = fn(spec, res, pngdir / f"{stem}.png")
            if q:
                made[stem] = q
    md += ["## Typical performance characteristics", ""]
    plot_status = []
    shown = set()
    for title, stem, need in TYPICAL_PLOTS:
        if stem in made:
            plot_status.append({"plot": title, "png": _rel(made[stem], outdir), "status": "ok"})
            md += [f"**{title}**", ""]
            if stem in shown:
                md += [f"(right-hand panel of the figure above)", ""]
            else:
                md += [f"![{title}]({_rel(made[stem], outdir)})", ""]
                shown.add(stem)
        else:
            why = (f"{NM_FORM}: needs {need}, which the {form} form did not run" if res else
                   f"{NM}: no sign-off results")
            plot_status.append({"plot": title, "png": None, "status": why})
            md += [f"**{title}**: {why}.", ""]
    extra = [s for s in made if s not in {t[1] for t in TYPICAL_PLOTS}]
    if extra:
        md += ["Further plots of the sign-off benches:", ""]
        md += [f"![{s}]({_rel(made[s], outdir)})" for s in extra] + [""]

    # --- idle-current breakdown
    md += ["## Idle-current breakdown", "",
           "Idle bench (no input, enabled, RUN state): current of each supply pin averaged over "
           "whole carrier periods, against the spec's budget of the blocks on that pin.", "",
           "| supply pin(s) | blocks | budget (µA) | typ "
           f"({typ}) (µA) | max over corners (µA) | margin to budget (µA) | within budget |",
           "|---|---|---|---|---|---|---|"]
    for g in idle["groups"]:
        mx = g["max_uA"]
        m = None if mx is None else g["budget_uA"] - mx
        ok = None if mx is None else bool(m >= 0)
        md.append(f"| {g['pins']} | {', '.join(g['blocks'])} | {fmt(g['budget_uA'])} | "
                  f"{vtext(g['typ_uA'])} | "
                  f"{vtext(mx)}{'' if mx is None else ' (' + g['max_corner'] + ')'} | "
                  f"{vtext(m)} | {({True: 'yes', False: '**no**', None: NM})[ok]} |")
        for cn, v in (g["values_uA"] or {"—": None}).items():
            figures.append({"name": f"idle current {g['pins']}", "config": cfg, "corner": cn,
                            "value": _num(v), "unit": "uA", "limit": g["budget_uA"],
                            "sense": "max", "margin": None if v is None else g["budget_uA"] - v,
                            "pass": None if v is None else bool(v <= g["budget_uA"]),
                            **({"note": "the idle record gives no figure: "
                                + idle["not_steady"][cn]} if cn in idle["not_steady"] else {}),
                            "group": "idle breakdown"})
    for o in idle["off_core"]:
        md.append(f"| — | {o['block']} | {fmt(o['budget_uA'])} | {NM} | {NM} | — | {NM} |")
        figures.append({"name": f"idle current {o['block']}", "config": cfg, "corner": "—",
                        "value": None, "unit": "uA", "limit": o["budget_uA"], "sense": "max",
                        "margin": None, "pass": None, "status": NM, "note": o["why"],
                        "group": "idle breakdown"})
    tot = idle["total_uA"]
    tot_max = _worst(tot)[0]
    tot_ok = None if tot_max is None else bool(tot_max <= idle["limit_uA"])
    md.append(f"| **all pins** | (budget total) | {fmt(idle['total_budget_uA'])} | "
              f"{vtext(tot.get(typ))} | {vtext(tot_max)} | "
              f"{vtext(None if tot_max is None else idle['limit_uA'] - tot_max)} (to the "
              f"idle_current limit {fmt(idle['limit_uA'])}) | "
              f"{({True: 'yes', False: '**no**', None: NM})[tot_ok]} |")
    md += [""]
    if idle["not_steady"]:
        md += ["Failed: the idle record gives no figure at "
               + "; ".join(f"{cn} ({why})" for cn, why in idle["not_steady"].items()), ""]
    for o in idle["off_core"]:
        md.append(f"* {o['block']}: not measured — {o['why']}.")
    if plots:
        q = idle_plot(spec, idle, pngdir / "idle_breakdown.png")
        if q:
            md += ["", f"![idle breakdown]({_rel(q, outdir)})"]
    md += [""]

    # --- layout and area
    md += ["## Layout and area", ""]
    core_png = layout_dir / "core.png"
    if core_png.exists():
        md += [f"![core layout]({_rel(core_png, outdir)})", ""]
    elif plots and (q := layout_montage(area, pngdir / "layout_cells.png")):
        md += ["The whole core is not drawn yet (no reports/layout/<config>/core.png); the cells "
               "as drawn:", "", f"![cells]({_rel(q, outdir)})", ""]
    else:
        md += [f"No layout picture: neither core.png nor cell PNGs in {_disp(layout_dir)}.", ""]
    ca = spec.rows["core_area"]
    if area["core"] is not None:
        md += [f"Core area (drawn core, core.json): **{fmt(area['core'])} mm²** against "
               f"{limit_text(ca, ca.limit)} mm².", ""]
    md += [f"Area source: {area['source']}.", "",
           "| cell | bounding box (mm²) | placements in the core | total (mm²) | budget block |",
           "|---|---|---|---|---|"]
    for c in area["cells"]:
        bb = c["budget_block"]
        md.append(f"| {c['cell']} | {fmt(c['area_mm2'])} | "
                  f"{c['count'] if c['count'] is not None else 'unknown'} | "
                  f"{vtext(c['total_mm2'])} | {bb or '—'} |")
        figures.append({"name": f"area {c['cell']} (bounding box × placements)", "config": cfg,
                        "corner": "layout", "value": c["total_mm2"], "unit": "mm2",
                        "limit": None, "margin": None, "pass": None, "group": "area",
                        "count": c["count"], "bbox_mm2": c["area_mm2"]})
    md.append(f"| **sum of cells** | | | **{vtext(area['total'])}** | (all blocks' budget: "
              f"{fmt(sum(area['budget_mm2'].values()))} mm²) |")
    not_drawn = [b for b in area["budget_mm2"] if b not in area["per_block_mm2"]]
    md += ["", "Per budget block (cells × placements against specs/<config>.yaml "
           "budget.area; an over-budget block is information, the row is `core_area`):", "",
           "| block | drawn (mm²) | budget (mm²) | margin (mm²) | within budget |",
           "|---|---|---|---|---|"]
    for blk, bud in area["budget_mm2"].items():
        v = area["per_block_mm2"].get(blk)
        m = None if v is None else bud - v
        md.append(f"| {blk} | {vtext(v)} | {fmt(bud)} | {vtext(m)} | "
                  f"{({True: 'yes', False: '**no**', None: NM})[None if v is None else m >= 0]}"
                  " |")
        figures.append({"name": f"area of block {blk} (cells)", "config": cfg,
                        "corner": "layout", "value": v, "unit": "mm2", "limit": bud,
                        "sense": "max", "margin": m, "pass": None if v is None else m >= 0,
                        "group": "area budget"})
    lim = ca.limit
    figures.append({"name": "area: sum of cell bounding boxes", "config": cfg,
                    "corner": "layout", "value": area["total"], "unit": "mm2",
                    "limit": lim, "sense": "max",
                    "margin": None if area["total"] is None else lim - area["total"],
                    "pass": None, "group": "area",
                    "note": "lower bound of the core area (no routing); core_area is not "
                            "measured until the core layout exists"})
    if area["core"] is not None and area["total"] is not None:
        rest = area["core"] - area["total"]
        md += ["", f"Blocks without a cell of their own ({', '.join(not_drawn) or 'none'}): "
               f"the drawn core's bounding box less the placed cells is {fmt(rest)} mm² "
               "(routing, spacing, the controller's reserve).  The `core_area` row "
               f"({limit_text(ca, ca.limit)} mm²) is {fmt(area['core'])} mm² (drawn core).", ""]
        figures.append({"name": "area: core bounding box less the cells", "config": cfg,
                        "corner": "layout", "value": rest, "unit": "mm2", "limit": None,
                        "margin": None, "pass": None, "group": "area"})
    else:
        md += ["", f"Not drawn as cells (area {NM}): {', '.join(not_drawn) or 'none'}.  "
               f"The `core_area` row ({limit_text(ca, ca.limit)} mm²) is {NM}: the sum of "
               f"cells ({vtext(area['total'])} mm²) is a lower bound without routing, wells "
               "and the controller.", ""]

    md += ["## Sources", "",
           "Spec: " + f"specs/{cfg}.yaml; results: {src}; layout: "
           f"{_disp(layout_dir)}; generator: chimed/views/datasheet.py.", ""]
    text = "\n".join(md)
    twin = {"commit": commit, "config": cfg, "form": form,
            "results": str(results_path) if results_path else None, "corners": corners,
            "typ_corner": typ, "extracted_key": EXTRACTED_KEY,
            "extracted_present": bool((res or {}).get(EXTRACTED_KEY)),
            "figures": figures, "pins": pins, "conditions": conds,
            "plots": plot_status, "idle": idle,
            "area": {**area, "cells": [{**c, "png": str(c["png"]) if c["png"] else None}
                                       for c in area["cells"]]}}
    return text, twin


def write(spec: Spec, res: dict | None = None, form: str | None = None,
          results_path: Path | None = None, outdir: Path | None = None,
          layout_dir: Path | None = None, netlist: str | None = None, core=None,
          plots: bool = True) -> Path:
    """Write reports/datasheet/<config>.md and .json (and the PNGs).  Without `res` the most
    complete sign-off results present are read; `netlist` (or `core`) gives the placements of
    each layout cell (Core(spec).netlist() when neither is given)."""
    if res is None:
        found = results_file(spec.config)
        if found:
            form, results_path = found
            res = json.loads(results_path.read_text())
    if netlist is None:
        try:
            if core is None:
                from ..core import Core
                core = Core(spec)
            netlist = core.netlist()
        except Exception as e:          # noqa: BLE001 — the area table then says "unknown"
            print(f"datasheet: no core netlist ({e}); cell placements unknown", file=sys.stderr)
    outdir = Path(outdir or REPORTS / "datasheet")
    text, twin = build(spec, res, form, results_path, outdir, layout_dir, netlist, plots)
    outdir.mkdir(parents=True, exist_ok=True)
    path = outdir / f"{spec.config}.md"
    head = (f"<!-- generated by chimed.views.datasheet; commit {twin['commit']}; form "
            f"{form}; corners: {', '.join(twin['corners'])} -->\n")
    tmp = path.with_suffix(".md.tmp")
    # committed files name no folder of this machine (paths.portable)
    tmp.write_text(portable(head + text.rstrip() + "\n"))
    tmp.replace(path)
    jt = path.with_suffix(".json.tmp")
    jt.write_text(portable(json.dumps(clean(twin), indent=1, default=str, allow_nan=False))
                  + "\n")
    jt.replace(path.with_suffix(".json"))
    return path


def main(argv: list[str] | None = None) -> int:
    from .. import spec as spec_mod
    ap = argparse.ArgumentParser(prog="chimed.views.datasheet", description=__doc__.split("\n")[0])
    ap.add_argument("--config", action="append", default=None)
    ap.add_argument("--results", type=Path, default=None,
                    help="a signoff_<form>.json (default: the most complete present)")
    a = ap.parse_args(argv)
    for c in a.config or spec_mod.configs():
        s = spec_mod.load(c)
        res = form = None
        if a.results:
            res = json.loads(a.results.read_text())
            form = res.get("form") or a.results.stem.split("_")[-1]
        p = write(s, res, form, a.results)
        print(f"{c}: wrote {p}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
