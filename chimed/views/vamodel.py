"""Verilog-A averaged model of the whole amplifier (a hand-over view), and its validation.

    views/<config>/chimed_amp_<config>.va          (committed: the rendered model text)
    build/views/<config>/chimed_amp_<config>.osdi  (OpenVAF, ~0.1 s)

The model (chimed/templates/va/chimed_amp.va.j2, pins VDD VDDO VDDD VDDP VSS INP INN CMI OUTA
OUTB EN — the core's names) is the same structure as the averaged bench chimed/benches/sys_avg.py
with every block reduced to its parameters: mute ladders' input load at code 15, R_in/R_fb/C_int around
a fully differential OTA of DC gain a0 and bandwidth gbw, per leg the average VDDP·d behind
R_on(d) (d from the integrator output against the triangle VL…VH), clipping at d = 0/1, the
idle current of each supply pin.  Every parameter comes from the design source, in this order
of preference (``model_params`` records which one in the model's header):

* sign-off results of the config (build/signoff/<config>/results/signoff_*.json, from
  chimed.signoff.table.collect): triangle extremes and centre, idle current of each supply pin
  at tt;
* the committed reports: reports/signoff/<config>.json (measured idle-current row),
  reports/cells/<config>/{integrator,oscillator,bridge}.json (measured OTA gain/GBW, triangle,
  R_on, block currents at tt) — or those of another config whose cell netlist is identical;
* the hand analysis / cell parameters (reports/hand/<config>.json, Core(spec) parameters).

Validation (``validate``) against the transistor-level circuit: the averaged bench of sys_avg
(transistor-level bias + mute + integrator, averaged modulator; its own template, rendered by
``sys_avg._render``) at tt and the model in the same test circuit (same copies, same load, same
measurements, one ngspice run each):

* closed-loop gain at 1 kHz (tolerance ±2 %);
* PSRR at 20 Hz and 1 kHz with the planted input-resistor mismatch (2 kΩ in series with INP,
  chimed.benches.system.PSRR_DR) (±3 dB);
* clipping level: the model's differential output at a DC input of +1.2 FS against the
  transistor-level bridge in the clipped state (both legs of the core, one high, one low, into
  R_L: the bridge bench's R_on deck) (±5 %); and the averaged bench must be saturated there
  (its loop reaches full duty: the transistor-level integrator clips as the model's does);
* closed-loop −3 dB bandwidth (±15 %, the sign-off's tolerance on the UGF).
"""
from __future__ import annotations

import json
import math
import time
from dataclasses import dataclass
from pathlib import Path

from ..core import Core
from .. import cores
from ..paths import REPORTS, ROOT, build_dir, shared_dir, shared_readonly
from ..render import render
from ..spec import Corner, Spec

OPENVAF = "openvaf"
# compile_va(text, config, SHARED_TAG) outside a test worker writes the shared copy (chimed.prepare)
SHARED_TAG = "shared"
VIEWS = ROOT / "views"
FS_CLIP = 1.2               # input for the clipping check, in full scales (system.FS_OVER)
TOL = {"gain_1k": 0.02, "psrr_db": 3.0, "clip": 0.05, "bw": 0.15}
SPOT = (20.0, 1000.0)
VA_PINS = ("VDD", "VDDO", "VDDD", "VDDP", "VSS", "INP", "INN", "CMI", "OUTA", "OUTB", "EN")


@dataclass
class Param:
    name: str
    value: float
    unit: str
    source: str


def module_name(config: str) -> str:
    return f"chimed_amp_{config}"


def va_path(config: str) -> Path:
    return VIEWS / config / f"{module_name(config)}.va"


def tt_corner(spec: Spec) -> Corner:
    return next((c for c in spec.ci_corners if c.process == "tt"),
                Corner("tt", spec.supply_nom, 27.0))


# --------------------------------------------------------------------------------------------
# parameter sources
# --------------------------------------------------------------------------------------------
def signoff_results(spec: Spec, build: Path | None = None) -> tuple[dict | None, Path | None]:
    """The newest sign-off results of the config (chimed.signoff.table.collect) in the build
    folder `build`, if any.  Without `build` none are read: the parameters then come from the
    committed reports only, so that a test's model does not depend on which test ran before it
    in the same worker (the views command passes its build folder)."""
    if build is None:
        return None, None
    d = Path(build) / "signoff" / spec.config / "results"
    files = sorted(d.glob("signoff_*.json"), key=lambda p: p.stat().st_mtime, reverse=True) \
        if d.is_dir() else []
    for f in files:
        try:
            return json.loads(f.read_text()), f
        except (OSError, ValueError):
            continue
    return None, None


def _report_figs(path: Path) -> list[dict]:
    try:
        return json.loads(path.read_text()).get("figures", [])
    except (OSError, ValueError):
        return []


def cell_figure(spec: Spec, cell: str, name: str, corner: str,
                netlist_of=None) -> tuple[float, str] | None:
    """A measured figure of reports/cells/<config>/<cell>.json at `corner`; when this config has
    no report of the cell, that of another config whose cell netlist (netlist_of(spec)) is
    identical.  Returns (value, source) or None."""
    from ..spec import configs, load
    cands = [spec.config] + ([c for c in configs() if c != spec.config] if netlist_of else [])
    mine = netlist_of(spec) if netlist_of else None
    for c in cands:
        path = REPORTS / "cells" / c / f"{cell}.json"
        for f in _report_figs(path):
            if f.get("name") == name and f.get("corner") == corner and f.get("value") is not None:
                if c != spec.config:
                    try:
                        if netlist_of(load(c)) != mine:
                            break
                    except Exception:       # noqa: BLE001 - another config's spec is not ours
                        break
                    return float(f["value"]), (f"reports/cells/{c}/{cell}.json '{name}' at "
                                               f"{corner} (same {cell} netlist as {spec.config})")
                return float(f["value"]), f"reports/cells/{c}/{cell}.json '{name}' at {corner}"
    return None


def _hand(spec: Spec) -> dict:
    try:
        return json.loads((REPORTS / "hand" / f"{spec.config}.json").read_text())["derived"]
    except (OSError, ValueError, KeyError):
        return {}


def triangle(spec: Spec, core: Core | None = None,
             build: Path | None = None) -> tuple[dict, str]:
    """{tri_min, tri_max, tcm} of the carrier at tt and its source: the sign-off idle bench
    (the oscillator inside the core), else the oscillator cell report, else the hand analysis's
    v_tri_pp around the cell's V_L (as a last resort)."""
    res, path = signoff_results(spec, build)
    cn = tt_corner(spec).name
    if res:
        idle = res.get("corners", {}).get(cn, {}).get("idle", {})
        if all(k in idle for k in ("tri_min", "tri_max", "tcm")):
            return ({k: float(idle[k]) for k in ("tri_min", "tri_max", "tcm")},
                    f"sign-off idle bench at {cn} ({path.name})")
    from ..cells.oscillator import Oscillator

    def osc_net(s):
        return Oscillator(s).netlist()
    lo = cell_figure(spec, "oscillator", "triangle minimum", cn, osc_net)
    hi = cell_figure(spec, "oscillator", "triangle maximum", cn, osc_net)
    if lo and hi:
        return ({"tri_min": lo[0], "tri_max": hi[0], "tcm": 0.5 * (lo[0] + hi[0])},
                f"{lo[1]} and 'triangle maximum'; centre = (min + max)/2")
    core = core or Core(spec)
    from ..cells.integrator import hand_values
    h, src = hand_values(spec)
    vpp = h["v_tri_pp"]
    # the oscillator's VL ≈ a diode V_GS (chimed/cells/oscillator.py); without a measurement
    # the triangle is placed at the integrator's input-range centre VDD/2
    c = 0.5 * spec.supply_nom
    return ({"tri_min": c - vpp / 2, "tri_max": c + vpp / 2, "tcm": c},
            f"hand analysis v_tri_pp ({src.get('v_tri_pp', '?')}), centred at VDD/2 "
            f"(no triangle measurement found)")


def model_params(spec: Spec, core: Core | None = None, build: Path | None = None) -> list[Param]:
    """Every parameter of the model with its value (SI) and source."""
    core = core or Core(spec)
    cn = tt_corner(spec).name
    ip = core.integ.params
    out = [
        Param("r_fb_over_r_in", ip["s_fb"] / ip["s_in"], "V/V",
              f"integrator segments s_fb/s_in = {ip['s_fb']}/{ip['s_in']} (Core(spec).integ)"),
        Param("r_in", ip["r_in"], "ohm", "integrator r_in (Core(spec).integ, per leg)"),
        Param("c_int", ip["c_int"], "F", "integrator c_int (Core(spec).integ)"),
        Param("r_lad", core.mute.input_shunt(), "ohm",
              "mute ladders at code 15, INP/INN to CMI (Core(spec).mute.input_shunt(): stage "
              "A beside stage B)"),
    ]
    from ..cells.integrator import Integrator, hand_values
    h, hsrc = hand_values(spec)

    def integ_net(s):
        return Integrator(s, vcm_internal=False).netlist()
    a0 = cell_figure(spec, "integrator", "OTA DC gain (differential)", cn, integ_net)
    gbw = cell_figure(spec, "integrator", "OTA GBW (integrator load)", cn, integ_net)
    out.append(Param("a0", 10 ** (a0[0] / 20), "V/V", a0[1]) if a0 else
               Param("a0", 10 ** (h["dc_gain_db"] / 20), "V/V", hsrc.get("dc_gain_db", "hand")))
    out.append(Param("gbw", gbw[0], "Hz", gbw[1]) if gbw else
               Param("gbw", h["gbw_hz"], "Hz", hsrc.get("gbw_hz", "hand")))
    tri, tsrc = triangle(spec, core, build)
    out.append(Param("v_tri_pp", tri["tri_max"] - tri["tri_min"], "V", tsrc))
    out.append(Param("tcm", tri["tcm"], "V", tsrc))
    # bridge R_on per device (tt): the bridge cell report (measured), else the hand analysis
    hd = _hand(spec)
    for dev, key in (("n", "R_on nfet"), ("p", "R_on pfet")):
        m = cell_figure(spec, "bridge", key, cn)
        if m:
            out.append(Param(f"r_on_{dev}", m[0], "ohm", m[1]))
        elif cn in hd.get("bridge", {}).get("ron", {}):
            out.append(Param(f"r_on_{dev}", hd["bridge"]["ron"][cn][f"ron_{dev}"], "ohm",
                             f"reports/hand/{spec.config}.json bridge.ron at {cn}"))
        else:
            r = hd.get("bd", {}).get("r_on_assumed")
            if r is None:
                raise KeyError(f"{spec.config}: no R_on (bridge report or hand analysis)")
            out.append(Param(f"r_on_{dev}", r, "ohm",
                             f"reports/hand/{spec.config}.json bd.r_on_assumed"))
    out += idle_params(spec, build)
    return out


def idle_params(spec: Spec, build: Path | None = None) -> list[Param]:
    """Idle current of each supply pin at tt: the sign-off idle bench per pin; else the block
    breakdown (hand budget + bridge cell report) per pin, scaled to the measured idle-current
    row of reports/signoff/<config>.json when it is there."""
    cn = tt_corner(spec).name
    res, path = signoff_results(spec, build)
    pins = ("vdd", "vddo", "vddd", "vddp")
    if res:
        idle = res.get("corners", {}).get(cn, {}).get("idle", {})
        if all(f"i_{p}" in idle for p in pins):
            return [Param(f"i_{p}", float(idle[f"i_{p}"]), "A",
                          f"sign-off idle bench at {cn}, {path.name}") for p in pins]
    hd = _hand(spec)
    blocks = hd.get("budget", {}).get("idle_current", {})
    src = f"reports/hand/{spec.config}.json budget.idle_current"
    if not blocks:
        blocks = dict(spec.budget_current)
        src = f"specs/{spec.config}.yaml budget (no hand analysis report)"
    # per supply pin (chimed/core.py): VDDO oscillator; VDDD dead time + drivers; VDDP power
    # devices; VDD the rest (bias, integrator, comparators, over-current sense, mute).
    # The bridge cell report splits drivers_bridge into drivers / power devices / dead time.
    split = {}
    for key, name in (("drv", "I drivers (2 legs)"), ("pwr", "I power devices (2 legs)"),
                      ("dt", "I dead-time cells (2 legs)")):
        m = cell_figure(spec, "bridge", name, cn)
        if m:
            split[key] = m[0]
    db = blocks.get("drivers_bridge", 0.0)
    if len(split) == 3:
        s_drv = split["drv"] + split["dt"]
        s_pwr = split["pwr"]
        bsrc = f"reports/cells/{spec.config}/bridge.json (drivers, dead time, power) at {cn}"
    else:
        s_drv, s_pwr = db + blocks.get("deadtime", 0.0), 0.0
        bsrc = "hand budget drivers_bridge + deadtime on VDDD (no bridge report)"
    # the controller (rtl/) is not part of the core: its current is not in the model
    cur = {"vddo": blocks.get("oscillator", 0.0),
           "vddd": s_drv,
           "vddp": s_pwr,
           "vdd": sum(v for k, v in blocks.items()
                      if k not in ("oscillator", "drivers_bridge", "deadtime", "controller"))}
    total = sum(cur.values())
    scale, ssrc = 1.0, ""
    for f in _report_figs(REPORTS / "signoff" / f"{spec.config}.json"):
        if f.get("name") == "row idle_current" and f.get("corner") == cn \
                and f.get("value") is not None and math.isfinite(f["value"]):
            scale = float(f["value"]) / total
            ssrc = (f"; scaled ×{scale:.3f} to the measured idle_current row at {cn} "
                    f"(reports/signoff/{spec.config}.json: {f['value'] * 1e6:.1f} µA)")
            break
    return [Param(f"i_{p}", cur[p] * scale, "A", f"{src} + {bsrc}{ssrc}") for p in pins]


# --------------------------------------------------------------------------------------------
# rendering, compiling
# --------------------------------------------------------------------------------------------
def render_va(spec: Spec, params: list[Param] | None = None, core: Core | None = None,
              override: dict | None = None, build: Path | None = None) -> str:
    """The model's Verilog-A text.  override {name: value} replaces parameters (planted faults)
    and says so in the source column."""
    core = core or Core(spec)
    params = list(params if params is not None else model_params(spec, core, build))
    for k, v in (override or {}).items():
        i = next(i for i, p in enumerate(params) if p.name == k)
        params[i] = Param(k, v, params[i].unit, "OVERRIDE (planted)")
    return render("va/chimed_amp.va.j2", module=module_name(spec.config), config=spec.config,
                  params=params, describe=core.describe().replace("`", ""))


def write_va(spec: Spec, text: str | None = None) -> Path:
    p = va_path(spec.config)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text if text is not None else render_va(spec))
    return p


class CompileError(RuntimeError):
    pass


def compile_va(text: str, config: str, tag: str = "") -> Path:
    """Compile a model text with OpenVAF; returns the .osdi path.  The file is named after a hash
    of the text: one compiled before the test workers started (chimed.prepare, in
    build/shared/views/<config>/va/) is used as it is; else it is compiled into this process's
    build/views/<config>/va[_tag]/ (an unchanged text is not compiled again), written under a
    temporary name and moved into place."""
    import hashlib
    import os
    h = hashlib.sha256(text.encode()).hexdigest()[:12]
    stem = f"{module_name(config)}_{h}"
    shared = shared_dir("views", config, "va") / f"{stem}.osdi"
    if shared.exists():
        return shared
    d = shared.parent if tag == SHARED_TAG and not shared_readonly() else \
        build_dir("views", config, "va" + (f"_{tag}" if tag else ""))
    osdi = d / f"{stem}.osdi"
    if osdi.exists():
        return osdi
    src = d / f"{stem}.{os.getpid()}.va"
    tmp = d / f"{stem}.{os.getpid()}.osdi"
    src.write_text(text)
    try:
        try:
            r = cores.run([OPENVAF, str(src), "-o", str(tmp)], d, what=f"openvaf {src.name}",
                          hang_after=600, log=d / f"{stem}.openvaf.log")
        except cores.ToolHung as e:
            raise CompileError(str(e)) from e
        if r.returncode != 0 or not tmp.exists():
            raise CompileError(f"openvaf failed on {src}:\n{r.stdout}\n{r.stderr}")
        os.replace(tmp, osdi)
        os.replace(src, d / f"{stem}.va")
    finally:
        src.unlink(missing_ok=True)
        tmp.unlink(missing_ok=True)
    return osdi


# --------------------------------------------------------------------------------------------
# validation decks: the model and the transistor-level averaged bench in the same test circuit
# --------------------------------------------------------------------------------------------
def _copies(r_extra: float) -> list[dict]:
    """Copy g: differential AC input (gain, bandwidth, DC clipping); copy d: inputs at CMI with
    r_extra in series with INP (planted mismatch) for the PSRR.  Both on the speaker load."""
    return [{"name": "g", "kind": "plain", "input": True, "r_in_extra": 0,
             "desc": "closed loop, differential AC input, speaker load", "load": "speaker"},
            {"name": "d", "kind": "plain", "input": False, "r_in_extra": r_extra,
             "desc": f"inputs at CMI, {r_extra:g} ohm in series with INP, supply AC 1 V",
             "load": "speaker"}]


def _control(vin_clip: float, idle: bool, f_max: float = 100e3) -> str:
    """Shared measurements (both decks have copies g and d with the same node/source names).
    Every ``ac``/``op`` of the transistor-level bench recomputes its operating point (~2-8 s
    each, with gmin stepping), so ONE linear AC sweep whose grid holds both spot frequencies
    (20 Hz + n·980 Hz: 20 Hz, 1 kHz, … up to f_max) gives the spots and the -3 dB bandwidth,
    and one ``op`` at +1.2 FS the clipping (the circuit is symmetric: −1.2 FS and the idle supply
    current are measured in the model deck only)."""
    lo, hi = SPOT
    step = hi - lo
    n = int(math.ceil((f_max - lo) / step)) + 1
    lines = [".control", "option reltol=1e-4", "set wr_singlescale", "set wr_vecnames",
             f"ac lin {n} {lo:g} {lo + (n - 1) * step:g}",
             "let gg = abs(v(oag) - v(obg))", "let pp = -db(v(oad) - v(obd))"]
    for i, f in zip((0, 1), SPOT):
        lines += [f"let m_ = gg[{i}]", f'echo "MEAS gain_{f:g} = $&m_"',
                  f"let m_ = pp[{i}]", f'echo "MEAS psrr_{f:g} = $&m_"']
    lines += ["let gmag = gg", "wrdata gain.txt gmag", "destroy all"]
    for tag, v in (("pos", vin_clip), ("neg", -vin_clip))[:2 if idle else 1]:
        lines += [f"alter vipg dc = {v / 2:.9g}", f"alter ving dc = {-v / 2:.9g}", "op",
                  "let m_ = v(oag) - v(obg)", f'echo "MEAS clip_{tag} = $&m_"', "destroy all"]
    if idle:
        lines += ["alter vipg dc = 0", "alter ving dc = 0", "op",
                  "let m_ = -i(vdd) - i(vddp)", 'echo "MEAS isup_idle = $&m_"']
    lines += ['echo "MEAS done = 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bench_deck(spec: Spec, core: Core, corner: Corner, tri: dict, r_extra: float,
               vin_clip: float) -> str:
    """The sys_avg bench (its template, rendered by sys_avg._render) with our measurements."""
    from ..benches import sys_avg
    text = sys_avg._render(spec, core, corner, tri, _copies(r_extra),
                           title="Verilog-A model validation (transistor-level reference)",
                           ac_supply=1.0)
    circuit = text.split("\n.control\n")[0]
    if circuit == text:
        raise ValueError("sys_avg bench: no .control section to replace")
    return circuit + "\n" + _control(vin_clip, idle=False)


def model_deck(spec: Spec, osdi: Path, corner: Corner, r_extra: float, vin_clip: float) -> str:
    return render("spice/bench_va_model.spice.j2", config=spec.config, corner=corner.name,
                  vdd=corner.supply, osdi=str(osdi), module=module_name(spec.config),
                  copies=_copies(r_extra), r_load=spec.load_ohm, l_load=spec.load_henry) \
        + _control(vin_clip, idle=True)


def _bandwidth(res) -> float:
    """Closed-loop −3 dB frequency (from the low-frequency gain), log interpolation."""
    from ..ngspice import read_table
    import numpy as np
    d = {k.lower(): np.asarray(v) for k, v in read_table(res.workdir / "gain.txt").items()}
    f, g = d["frequency"], d["gmag"]
    ref = g[0]
    idx = np.nonzero(g < ref / math.sqrt(2))[0]
    if idx.size == 0 or idx[0] == 0:
        return math.nan
    i = idx[0]
    y0, y1 = math.log(g[i - 1] / ref), math.log(g[i] / ref)
    u = (math.log(1 / math.sqrt(2)) - y0) / (y1 - y0)
    return float(10 ** (math.log10(f[i - 1]) + u * (math.log10(f[i]) - math.log10(f[i - 1]))))


def _figures(res) -> dict:
    m = res.meas
    return {"gain_1k": m["gain_1000"], "gain_20": m["gain_20"],
            "psrr_1k": m["psrr_1000"], "psrr_20": m["psrr_20"],
            "clip": m["clip_pos"], "clip_neg": m.get("clip_neg", math.nan),
            "isup_idle": m.get("isup_idle", math.nan), "bw": _bandwidth(res), "wall": res.wall}


def bridge_clip_deck(spec: Spec, core: Core, corner: Corner) -> str:
    """The clipped state at transistor level: both legs of the core (dead time, drivers, power
    devices: Core(spec).leg), leg a high and leg b low into R_L — the bridge bench's R_on deck
    (chimed/benches/bridge_bench.py, its template).  V(OUTA) − V(OUTB) = I_load·R_L is the
    output at full clipping (the speaker's inductance is a short at DC)."""
    from ..benches import corner_header
    return render("spice/bench_br_ron.spice.j2", corner=corner.name,
                  header=corner_header(corner), leg=core.leg.netlist(), r_load=spec.load_ohm)


def _run_all(decks: list[tuple[str, str]], spec: Spec, expect: tuple[str, ...]) -> dict:
    """Run the decks in parallel; the bridge deck expects its own measurements."""
    from concurrent.futures import ThreadPoolExecutor
    from ..ngspice import run
    sub = f"views/{spec.config}"
    with ThreadPoolExecutor(max_workers=len(decks)) as ex:
        futs = {n: ex.submit(run, d, n, sub, ("iload", "ron_n", "ron_p") if n ==
                             "va_bridge_clip" else expect, 600) for n, d in decks}
        return {n: f.result() for n, f in futs.items()}


def validate(spec: Spec, va_text: str | None = None, core: Core | None = None,
             tag: str = "", bench: dict | None = None, build: Path | None = None) -> dict:
    """Compile and run the model and (unless `bench`, a previous result's "bench" entry, is given)
    the transistor-level averaged bench at tt; returns figures of both, the closed forms and the
    list of failed checks (``errors``: empty = the model agrees)."""
    from ..benches.system import PSRR_DR
    t0 = time.monotonic()
    core = core or Core(spec)
    params = model_params(spec, core, build)
    text = va_text if va_text is not None else render_va(spec, params, core)
    tc = time.monotonic()
    osdi = compile_va(text, spec.config, tag)
    t_compile = time.monotonic() - tc
    c = tt_corner(spec)
    tri, tsrc = triangle(spec, core, build)
    vin_clip = FS_CLIP * spec.full_scale_v
    decks = [(f"va_model{('_' + tag) if tag else ''}",
              model_deck(spec, osdi, c, PSRR_DR, vin_clip))]
    if bench is None:
        decks.append(("va_bench", bench_deck(spec, core, c, tri, PSRR_DR, vin_clip)))
        decks.append(("va_bridge_clip", bridge_clip_deck(spec, core, c)))
    expect = ("done", "clip_pos") + tuple(f"{q}_{f:g}" for q in ("gain", "psrr") for f in SPOT)
    res = _run_all(decks, spec, expect)
    model = _figures(res[decks[0][0]])
    if bench is None:
        from ..benches.sys_avg import R_ON
        bench = _figures(res["va_bench"])
        br = res["va_bridge_clip"]
        bench["clip_bridge"] = br["iload"] * spec.load_ohm
        bench["clip_bridge_ron"] = br["ron_n"] + br["ron_p"]
        bench["clip_full_duty"] = c.supply * spec.load_ohm / (spec.load_ohm + 2 * R_ON)
        bench["wall_bridge"] = br.wall
    p = {q.name: q.value for q in params}
    out = {"config": spec.config, "corner": c.name, "triangle": tri, "triangle_source": tsrc,
           "model": model, "bench": bench, "r_in_extra": PSRR_DR, "vin_clip": vin_clip,
           "compile_s": t_compile, "closed_form": closed_forms(spec, core, p, c.supply, PSRR_DR),
           "wall": time.monotonic() - t0}
    out["errors"] = compare(out)
    return out


def closed_forms(spec: Spec, core: Core, p: dict, vdd: float, r_extra: float) -> dict:
    k = p["r_fb_over_r_in"]
    r_th = r_extra * p["r_lad"] / (r_extra + p["r_lad"])
    eps = p["r_in"] / (p["r_in"] + r_th) - 1
    ugf = vdd / (2 * math.pi * p["v_tri_pp"] * k * p["r_in"] * p["c_int"])
    return {"gain": k, "ugf": ugf,
            "psrr_planted_db": 20 * math.log10((1 + k) / (0.5 * k * abs(eps))),
            "clip": vdd * spec.load_ohm / (spec.load_ohm + p["r_on_n"] + p["r_on_p"]),
            "idle_total": sum(p[f"i_{s}"] for s in ("vdd", "vddo", "vddd", "vddp"))}


def compare(r: dict) -> list[str]:
    """Failed checks of model vs bench (empty = pass)."""
    m, b, errs = r["model"], r["bench"], []

    def rel(key, tol, what):
        if not (math.isfinite(m[key]) and math.isfinite(b[key])) or \
                abs(m[key] / b[key] - 1) > tol:
            errs.append(f"{what}: model {m[key]:.5g} vs transistor-level {b[key]:.5g} "
                        f"(tolerance ±{tol * 100:g} %)")
    rel("gain_1k", TOL["gain_1k"], "closed-loop gain at 1 kHz")
    for key, f in (("psrr_1k", "1 kHz"), ("psrr_20", "20 Hz")):
        if not (math.isfinite(m[key]) and math.isfinite(b[key])) or \
                abs(m[key] - b[key]) > TOL["psrr_db"]:
            errs.append(f"PSRR at {f} (planted {r['r_in_extra']:g} ohm): model {m[key]:.2f} dB "
                        f"vs transistor-level {b[key]:.2f} dB (tolerance ±{TOL['psrr_db']:g} dB)")
    # clipping level: the model at +1.2 FS against the transistor-level bridge in the clipped
    # state; and the transistor-level loop (averaged bench) must saturate there too (full duty:
    # its output = VDD·R_L/(R_L + 2·R_ON of the bench))
    if "clip_bridge" in b:
        if not math.isfinite(m["clip"]) or abs(m["clip"] / b["clip_bridge"] - 1) > TOL["clip"]:
            errs.append(f"clipping level at +{FS_CLIP:g} FS: model {m['clip']:.4f} V vs "
                        f"transistor-level bridge {b['clip_bridge']:.4f} V "
                        f"(tolerance ±{TOL['clip'] * 100:g} %)")
        if not math.isfinite(b["clip"]) or abs(b["clip"] / b["clip_full_duty"] - 1) > 1e-3:
            errs.append(f"averaged bench at +{FS_CLIP:g} FS: {b['clip']:.4f} V, not saturated "
                        f"(full duty {b['clip_full_duty']:.4f} V)")
    else:
        errs.append("no transistor-level clipping level (bridge deck) to compare with")
    rel("bw", TOL["bw"], "closed-loop -3 dB bandwidth")
    return errs


def write_validation(res: dict) -> Path:
    p = build_dir("views", res["config"]) / "va_validation.json"
    p.write_text(json.dumps(res, indent=1, default=float))
    return p


__all__ = ["model_params", "render_va", "write_va", "compile_va", "validate", "compare",
           "closed_forms", "triangle", "va_path", "VA_PINS"]
