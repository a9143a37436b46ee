"""Sign-off flow and short report of one small cell drawn with chimed.signoff.rowlayout.

``run(placed, schematic, top)``: draw (Magic), KLayout full-deck DRC, Magic drc(full), LVS
(Magic extraction + netgen against the cell's rendered subcircuit), guard-ring closure, and the
coverage check (every schematic device drawn at its W and L — or its resistor length — computed
from the plan, independent of the extraction).  Each step's wall time is kept.

``report(res, ...)``: reports/layout/<config>/<cell>.md + .json twin + .png.
"""
from __future__ import annotations

import time
from dataclasses import dataclass, field
from pathlib import Path

from ..paths import REPORTS, build_dir
from . import checks, drc, lvs, magic
from .rowlayout import Placed, Subckt, parse_subckt

STEPS = ("kdrc", "mdrc", "lvs", "rings")
# every sign-off step a layout flow can run, and what passing it means
ALL_STEPS = ("kdrc", "mdrc", "lvs", "rings", "current")


def step_passed(step: str, result) -> bool:
    """A step that did not run (result None) has not passed."""
    if result is None:
        return False
    if step in ("kdrc", "mdrc"):
        return result.total == 0
    if step in ("lvs", "rings", "current"):
        return bool(result.passed)
    raise ValueError(f"unknown sign-off step {step!r}; one of {ALL_STEPS}")


def signed_off(res, steps: tuple[str, ...]) -> bool:
    """Every one of ``steps`` ran on ``res`` and passed."""
    return all(step_passed(s, getattr(res, s, None)) for s in steps)


def step_figures(res, config: str, steps: tuple[str, ...]) -> list:
    """The gated figures of the sign-off steps (chimed.unmet): DRC counts ≤ 0, LVS = 1, every
    device in a closed ring, current-density utilisation ≤ 1.  A step that did not run gives
    its figure as NaN, which fails: a missing step is never a pass."""
    from ..results import Figure
    nan = float("nan")
    out = []
    for st in steps:
        r = getattr(res, st, None)
        if st == "kdrc":
            out.append(Figure("KLayout DRC violations (sky130A_mr.drc, feol+beol+offgrid)",
                              config, "layout", nan if r is None else r.total, "", 0, "max",
                              "" if r is None else f"{dict(r.by_rule)}"))
        elif st == "mdrc":
            out.append(Figure("Magic DRC violations (drc(full))", config, "layout",
                              nan if r is None else r.total, "", 0, "max",
                              "" if r is None else f"{dict(r.by_rule)}"))
        elif st == "lvs":
            out.append(Figure("LVS (netgen, W/L and resistor l compared)", config, "layout",
                              nan if r is None else (1.0 if r.passed else 0.0), "pass", 1,
                              "equal", "step did not run" if r is None else r.reason))
        elif st == "rings":
            out.append(Figure("devices inside closed guard rings", config, "layout",
                              nan if r is None else r.n_enclosed, "",
                              1 if r is None else max(r.n_devices, 1), "min",
                              "step did not run" if r is None else
                              "; ".join(r.failures[:3]) or "tap + licon + li + mcon + m1 loops"))
            out.append(Figure("guard-ring problems", config, "layout",
                              nan if r is None else len(r.failures), "", 0, "max",
                              "" if r is None else "; ".join(r.failures[:3])))
        elif st == "current":
            out.append(Figure("current density: worst utilisation (straps and via arrays)",
                              config, "layout", nan if r is None else r.max_utilisation, "", 1.0,
                              "max", "" if r is None else
                              "; ".join(f.what for f in r.failures[:3])))
        else:
            raise ValueError(f"unknown sign-off step {st!r}; one of {ALL_STEPS}")
    return out


def area_figures(top: str, config: str, area_um2: float, bbox_um, budget_m2: float | None,
                 budget_key: str | None = None, instances: int = 1) -> list:
    """The cell's bounding-box area against its block budget (max); a block of several
    instances (the two dead-time cells, the two over-current senses) is gated as instances ×
    bounding box.  Info only when the block has no budget."""
    from ..results import Figure
    size = f"{bbox_um[2] - bbox_um[0]:.1f} x {bbox_um[3] - bbox_um[1]:.1f} µm"
    if instances == 1:
        return [Figure(f"{top} area (bounding box)", config, "layout", area_um2 * 1e-6, "mm2",
                       budget_m2 * 1e6 if budget_m2 else None, "max" if budget_m2 else "info",
                       size + (f"; budget.area.{budget_key}" if budget_m2 else ""))]
    return [Figure(f"{top} area (bounding box)", config, "layout", area_um2 * 1e-6, "mm2",
                   None, "info", size),
            Figure(f"{top} block area ({instances} × bounding box)", config, "layout",
                   instances * area_um2 * 1e-6, "mm2", budget_m2 * 1e6 if budget_m2 else None,
                   "max" if budget_m2 else "info",
                   f"{instances} instances in the core" + (f"; budget.area.{budget_key}"
                                                           if budget_m2 else ""))]


@dataclass
class CellResult:
    top: str
    placed: Placed
    built: object = None
    kdrc: object = None
    mdrc: object = None
    lvs: object = None
    rings: object = None
    coverage: list[str] = field(default_factory=list)
    times: dict = field(default_factory=dict)

    @property
    def clean(self) -> bool:
        """Every sign-off step ran and passed, and every device is drawn (a step that did not
        run is not a pass)."""
        return signed_off(self, STEPS) and not self.coverage


def coverage(placed: Placed, sub: Subckt, rel: float = 2e-3) -> list[str]:
    """Problems (empty = none): a schematic device not drawn, drawn at another L, another total
    W (FETs), or another total length per parallel copy (resistors: the series segments of each
    drawn copy must add up to l, and the number of copies must be the device's mult)."""
    out = []
    for name, d in sub.devices.items():
        e = placed.drawn.get(name)
        if e is None:
            out.append(f"{name}: not drawn")
            continue
        if d.kind in "np":
            w, l = d.params["w"], d.params["l"]
            if abs(e["w"] - w) > rel * w:
                out.append(f"{name}: drawn W {e['w']:.4g} µm, schematic {w:.4g}")
            if any(abs(x - l) > 1e-3 for x in e["l"]):
                out.append(f"{name}: drawn L {e['l']}, schematic {l:.4g}")
        elif d.kind == "r":
            copies = e["segs"]
            m = int(d.params.get("mult", 1))
            if len(copies) != m:
                out.append(f"{name}: {len(copies)} copies drawn, mult {m}")
            for segs in copies:
                if abs(sum(segs) - d.params["l"]) > 0.006:
                    out.append(f"{name}: drawn l {sum(segs):.4g} µm, schematic {d.params['l']:.4g}")
        elif d.kind == "c":
            if abs(e["w"] - d.params["w"]) > 0.006 or abs(e["l"] - d.params["l"]) > 0.006:
                out.append(f"{name}: drawn {e['w']}x{e['l']}, schematic {d.params['w']}x"
                           f"{d.params['l']}")
    for name in placed.drawn:
        if name not in sub.devices:
            out.append(f"{name}: drawn but not in the schematic")
    return out


def run(placed: Placed, schematic: str, top: str, workdir: Path | str | None = None,
        steps: tuple[str, ...] = STEPS, flat: bool = False) -> CellResult:
    wd = Path(workdir) if workdir else build_dir("layout", top)
    res = CellResult(top, placed)
    res.coverage = coverage(placed, parse_subckt(schematic, top))
    res.built = magic.build(placed.layout, wd)
    res.times["draw_s"] = res.built.wall
    if "kdrc" in steps:
        res.kdrc = drc.run(res.built.gds, top, threads=1)
        res.times["klayout_drc_s"] = res.kdrc.wall
    if "mdrc" in steps:
        res.mdrc = magic.drc(res.built.workdir, top)
        res.times["magic_drc_s"] = res.mdrc.wall
    if "lvs" in steps:
        res.lvs = lvs.run(res.built.gds, top, schematic, flat=flat)
        res.times["lvs_extract_s"] = res.lvs.extract_wall
        res.times["lvs_netgen_s"] = res.lvs.netgen_wall
    if "rings" in steps:
        t = time.monotonic()
        res.rings = checks.guard_rings(res.built.gds, top)
        res.times["ring_check_s"] = time.monotonic() - t
    return res


def figures(res: CellResult, spec, budget_key: str | None = None,
            extra_figs: list | None = None, instances: int = 1) -> list:
    """Every figure of a cell's layout sign-off (the report's table and the gate's input):
    the steps (a step that did not run fails), drawn-versus-schematic coverage, the area
    against budget.area.<budget_key>, the cell's own extra figures, the runtimes (info)."""
    from ..results import Figure
    cfg = spec.config
    top, b = res.top, res.built
    budget = spec.budget_area.get(budget_key) if budget_key else None
    figs = step_figures(res, cfg, STEPS) + [
        Figure("schematic devices drawn at their W/L (coverage problems)", cfg, "layout",
               len(res.coverage), "", 0, "max", "; ".join(res.coverage[:3])),
    ] + area_figures(top, cfg, b.area_um2, b.bbox_um, budget, budget_key, instances) \
        + list(extra_figs or [])
    for k, v in res.times.items():
        figs.append(Figure(f"runtime {k}", cfg, "-", v, "s"))
    return figs


def report(res: CellResult, spec, title: str, text: str, budget_key: str | None = None,
           outdir: Path | str | None = None, png_size: tuple[int, int] = (640, 640),
           extra_figs: list | None = None, extra: dict | None = None,
           write: bool = True, instances: int = 1) -> tuple[Path, list]:
    """reports/layout/<config>/<top>.md, its JSON twin and PNG; ``write=False`` only returns
    (path, figures) — what the tests hold against the gate."""
    from ..results import figure_table, write_report
    from . import png
    cfg = spec.config
    out = Path(outdir) if outdir else REPORTS / "layout" / cfg
    top, b = res.top, res.built
    figs = figures(res, spec, budget_key, extra_figs, instances)
    if not write:
        return out / f"{top}.md", figs
    out.mkdir(parents=True, exist_ok=True)
    png.render(b.gds, top, out / f"{top}.png", *png_size)
    md = f"""# {title} — layout ({cfg})

{text.strip()}

![{top}]({top}.png)

{figure_table(figs)}

Sign-off: KLayout full deck (`sky130A_mr.drc`, feol=1 beol=1 offgrid=1) {res.kdrc.total} violations;
Magic `drc(full)` on the GDS read back {res.mdrc.total}; LVS (Magic extraction of the GDS, netgen with
`sky130A_setup.tcl` against the cell's own rendered subcircuit): **{'pass' if res.lvs.passed else 'FAIL'}** —
{res.lvs.reason} (layout {res.lvs.devices_layout} FET fingers, schematic {res.lvs.devices_schematic} FETs: netgen
merges parallel fingers and units, adds series resistor segments). Nothing is waived.
"""
    tw = {"meta": res.placed.meta, "times_s": res.times,
          "drc_klayout_by_rule": res.kdrc.by_rule, "drc_magic_by_rule": res.mdrc.by_rule,
          "lvs_reason": res.lvs.reason, "ring_failures": res.rings.failures,
          "coverage": res.coverage, "bbox_um": b.bbox_um}
    if extra:
        tw.update(extra)
    write_report(out / f"{top}.md", md, figs, ["layout"], extra=tw)
    return out / f"{top}.md", figs
