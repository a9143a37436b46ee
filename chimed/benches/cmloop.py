"""The integrator's common-mode (CMFB) loop: loop gain by Middlebrook's double injection, on the
cell alone and inside the averaged core, on the schematic and on the R+C-extracted integrator.

Why a probe and not a break.  The cell bench used to break the CMFB loop between the CMFB's output
cmc and the OTA's load gates with a 1 GH / 1 F pair: the side that drives cmc (the CMFB diode mcd)
then no longer carries the load gates' capacitance, so the pole at cmc sat several times too high
and the bench read 62° where the loop has 19° (tt, earpiece, the design before issue 34).  Here the
loop stays closed at DC and at AC; a series voltage source and a shunt current source at one point
give T_v and T_i, and T = (T_v·T_i − 1)/(T_v + T_i + 2) is the loop gain with the real loading on
both sides (checked against the closed form of a one-pole loop with a loaded break point in
tests/test_cmloop.py).

Where the loop is broken.  At the gate(s) of the CMFB's sense device ms1, whose gate is the
averaged outputs cms: ``break_sense_gate`` finds the CMFB pair in any netlist of the cell — the
schematic (flattened) or Magic's extraction, where the pair is drawn as unit fingers and the nets
are fragments ``a_x_y.tN`` — as the nfets of length l_cm whose source net is shared with an nfet
of length l_cm gated by vcm, the vcm-gated ones being ms2, the others ms1.  Their widths must add
up to w_cm on each side, or the break refuses (a netlist it cannot read is an error, never a
guess).  It moves ms1's gates onto a new port ``cmsg``; ``cmsd`` is the net that drove them.

Inside the averaged core (``avgcore_deck``, ``run_avgcore``): the same break and probe with the
integrator in chimed/benches/sys_avg.py's averaged core (bias and mute cells at transistor level,
the comparators and bridge legs averaged, the speaker load), where the bridge's common mode
follows (inta + intb)/2 and returns through R_fb: at the corner's triangle centre as vcm.  The
system CI form runs it with the schematic integrator at the CI corners (sys_avg), the full form at
every corner; tests/test_cmloop.py with the R+C-extracted one at tt.  Before its margins are read
the deck must be at a DC solution (no transient-op fallback) with the outputs' common mode at vcm
and both outputs inside the triangle (``avgcore_state``).

Figures (limits in the spec's ``stability.cm_loop``): unity-gain frequency, phase margin (180° +
∠T at |T| = 1), gain margin (−|T| in dB where ∠T crosses −180° above the unity crossing; +inf
when it never does below the sweep's top) and gain-reduction margin (the least |T| at a −180°
point below the unity crossing, DC itself where T < 0 there) at each corner and at both ends of
the vcm range the core can present (the triangle's centre, chimed/cells/oscillator.py), and from
a transient of the same cell: the output common mode's overshoot after a small step of vcm and its
residual ringing at the end of the record.

What backs a margin read at this one break (the loop also closes through R_fb and the bridge in
the core, and through couplings after extraction; the break at the CMFB output cmc reads 4–5°
less after extraction, cm-loop-measured.md): the sweep starts at DC (0.1 Hz) and T's sign there
is reported (``margins`` refuses a sweep that is not flat at its bottom, or a T of neither sign);
the closed loop's poles are fitted to the same sweep (chimed/benches/loopfit.py) and reported with
their least damping, and a margin whose closed loop has a pole on or right of the imaginary axis,
or whose poles could not be fitted, carries no value and fails (``backing``).  Both probe copies'
operating points are checked (``loop_closed``), and the CMFB tail's node (mt's V_DS) is reported
beside them.
"""
from __future__ import annotations

import hashlib
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..cells.bias import ptat_expected
from ..cells.integrator import Integrator
from ..ngspice import SimulationError, read_table, run_many
from ..render import render
from ..results import Figure
from ..spec import Corner, Spec
from . import corner_header
from .loopfit import closed_loop_poles
from .sys_avg import middlebrook

SUBDIR = "cells/integrator_cm"
BROKEN = "integrator_cmbrk"
C_LOAD = 20e-15               # comparator input per output (as chimed/benches/integrator_bench.py)
# vcm in the core is the oscillator's triangle centre, VL + ΔV/2 with VL a diode V_GS: 0.65–0.95 V
# over the corners (chimed/cells/oscillator.py); the CM loop is judged at both ends of a range that
# holds it with 50 mV to spare on each side.
VCM_RANGE = (0.6, 1.0)
# The sweep starts at DC (0.1 Hz: the loop's first pole lies at ~25 Hz on the schematic cell,
# tt; at 1 kHz ∠T is already −89°, where a loop of negative gain at DC cannot be told from one
# with two poles below the sweep) and ends far above the unity crossing (~1 MHz).
F_LO, F_HI, PPD = 0.1, 1e9, 40
DC_FLAT_DB, DC_FLAT_DEG = 0.5, 10.0     # "at DC": T flat over the sweep's first decade
K_B_Q = 8.617333e-5                      # k/q, V/K
# Closed-loop poles (chimed/benches/loopfit.py) are judged a decade inside the sweep at each end.
CL_BAND = (10 * F_LO, F_HI / 10)
STEP_V, T_STEP, T_STOP = 0.01, 10e-6, 30e-6    # CM step: 10 mV on vcm at 10 µs, record to 30 µs
RING_WINDOW = 5e-6                              # residual ringing read over the last 5 µs
KICK_V, T_KICK, T_KICK_STOP = 1e-3, 1e-6, 5e-6  # kick: 1 mV in the loop at 1 µs, record to 5 µs
SETTLE_BAND = 0.05                              # settled: within ±5 % of the step's change
# The margins are read only when the loop is closed at its operating point: the outputs' common
# mode within OCM_TOL of vcm.  Measured (commit 6e4354e, the AC decks at the CI corners, both
# levels, schematic and R+C-extracted): within 15 mV (0.6 V: 4–15 mV above, 1.0 V: < 1.1 mV).
OCM_TOL = 0.05
# ... and only at a DC solution: each fb node within DFB_TOL of its output (they are tied by the
# AC copies' 1 GH inductors).  ngspice's transient-op fallback, taken when Newton, gmin and source
# stepping fail, left them 0.59 V apart on an R+C-extracted variant (ss 1.62 V 125 °C) while the
# outputs' common mode sat at vcm; a DC solution has them within µV.
DFB_TOL = 1e-3


@dataclass
class Devline:
    idx: int
    tokens: list[str]

    @property
    def params(self) -> dict[str, float]:
        out = {}
        for t in self.tokens:
            if "=" in t:
                k, v = t.split("=", 1)
                try:
                    out[k.lower()] = float(v)
                except ValueError:
                    pass
        return out

    @property
    def nodes(self) -> list[str]:
        """Terminals (the positional tokens between the name and the model)."""
        return [t for t in self.tokens[1:] if "=" not in t][:-1]


def _base(net: str) -> str:
    """Magic's R+C extraction splits a net into fragments a_x_y.t0, a_x_y.t1, …: the net itself."""
    return re.sub(r"\.[tn]\d+$", "", net)


def _joined(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def break_sense_gate(text: str, cell: Integrator, top: str = "integrator") -> str:
    """``text`` (the integrator's schematic netlist, hierarchical or flat, or its extraction) as
    one flat ``.subckt integrator_cmbrk <pins> cmsd cmsg cmtail`` with the gates of the CMFB's
    sense device ms1 on cmsg (cmtail: the pair's tail node, brought out for the state check).  Raises ValueError naming what it did not find."""
    from ..cells.integrator_layout import flat_netlist
    if re.search(rf"^\.subckt\s+{re.escape(top)}_cmfb\b", text, re.M | re.I):
        text = flat_netlist(text, top)
    lines = _joined(text)
    head = [i for i, ln in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(top)}\s", ln,
                                                         re.I)]
    if len(head) != 1:
        raise ValueError(f"CM-loop break: {len(head)} '.subckt {top}' lines in the netlist")
    ends = next((i for i in range(head[0] + 1, len(lines))
                 if re.match(r"\.ends\b", lines[i], re.I)), None)
    if ends is None:
        raise ValueError(f"CM-loop break: no .ends after .subckt {top}")
    pins = lines[head[0]].split()[2:]
    if list(pins) != list(cell.pins):
        raise ValueError(f"CM-loop break: .subckt {top} pins {pins}, expected {list(cell.pins)}")
    p = cell.params
    devs = [Devline(i, lines[i].split()) for i in range(head[0] + 1, ends)
            if re.match(r"[xX]\S*\s", lines[i]) and "nfet_01v8" in lines[i]]
    pair = [d for d in devs if abs(d.params.get("l", -1) - p["l_cm"]) < 1e-6]
    ref = [d for d in pair if _base(d.nodes[1]) == "vcm"]
    tails = {_base(d.nodes[2]) for d in ref}
    sense = [d for d in pair if _base(d.nodes[1]) != "vcm" and _base(d.nodes[2]) in tails]

    def width(ds):
        return sum(d.params.get("w", 0.0) * d.params.get("m", 1.0) for d in ds)
    if not ref or not sense or len(tails) != 1:
        raise ValueError(f"CM-loop break: CMFB pair not found (nfets of l={p['l_cm']:g}: "
                         f"{len(pair)}, gated by vcm: {len(ref)}, sense side: {len(sense)}, "
                         f"tail nets: {sorted(tails)})")
    for side, ds in (("vcm side (ms2)", ref), ("sense side (ms1)", sense)):
        if abs(width(ds) - p["w_cm"]) > 1e-3 * p["w_cm"]:
            raise ValueError(f"CM-loop break: the CMFB pair's {side} adds up to W = "
                             f"{width(ds):g} µm, the cell's w_cm is {p['w_cm']:g} µm")
    drive = sense[0].nodes[1]
    for d in sense:
        if _base(d.nodes[1]) != _base(drive):
            raise ValueError(f"CM-loop break: the sense fingers' gates are on different nets "
                             f"({drive}, {d.nodes[1]})")
    out = list(lines)
    tail = ref[0].nodes[2]
    for d in sense:
        tok = list(d.tokens)
        gi = tok.index(d.nodes[1], 1)
        tok[gi] = "cmsg"
        out[d.idx] = " ".join(tok)
    # cmsd is the net that drove the gates, brought out through a 0 V tie (bench copy only);
    # cmtail, the CMFB pair's tail (the drain of its current source mt), likewise: the state
    # check reads mt's V_DS there
    out[head[0]] = (f".subckt {BROKEN} {' '.join(pins)} cmsd cmsg cmtail\n"
                    f"Vcmsd_tie cmsd {drive} 0\nVcmtail_tie cmtail {tail} 0")
    out[ends] = f".ends {BROKEN}"
    return "\n".join(out) + "\n"


def margin_figures(spec: Spec, cell: Integrator, corner: str, m: dict, tail: str, where: str,
                   why: str = "") -> list[Figure]:
    """The loop figures of one loop_figures() result ``m``, each named base + ``tail``: unity
    frequency, T at DC and the closed loop's least damping (info); phase margin, gain margin and
    gain-reduction margin, judged against the spec's stability.cm_loop through the cell's limits
    (the gain-reduction margin against the gain margin's limit: the loop gain may fall as far as
    it may grow).  The three margins carry no value, with the reason, when ``why`` says the deck
    gave none or when the closed-loop poles do not back them (``backing``): they then fail."""
    lim = {l.name: l for l in cell.limits()}
    temps = {c.name: c.temperature for c in spec.all_corners}
    bad = why or backing(m)
    note = f"no value: {bad}" if bad else f"{where}; {pole_text(m)}"
    cl = m.get("cl") if isinstance(m.get("cl"), dict) else {}
    sign = ("" if not math.isfinite(m.get("t_dc", math.nan)) else
            "negative feedback at DC" if m["t_dc"] > 0 else
            "T < 0 at DC: the loop broken here holds a right-half-plane pole; the closed loop is "
            "stable only while the gain stays above the gain-reduction margin")
    out = [Figure("CMFB loop unity frequency" + tail, spec.config, corner, m.get("ugf", math.nan),
                  "Hz", note=f"no value: {why}" if why else where),
           Figure("CMFB loop gain at DC" + tail, spec.config, corner, m.get("t_dc", math.nan),
                  "V/V", note=f"no value: {why}" if why else sign),
           Figure("CMFB closed-loop least damping" + tail, spec.config, corner,
                  cl.get("zeta_min", math.nan), "", note=f"no value: {why}" if why
                  else pole_text(m)),
           Figure("CMFB tail V_DS (mt)" + tail, spec.config, corner, m.get("vtc", math.nan), "V",
                  note=f"no value: {why}" if why else
                  f"the CMFB pair's tail node at the operating point; 4·kT/q here "
                  f"{4 * K_B_Q * (temps[corner] + 273.15) * 1e3:.0f} mV (below it mt "
                  f"leaves saturation and the CMFB's gain falls, cm-loop-measured.md)")]
    for name, key, k in (("CMFB loop phase margin", "cm_phase_margin", "pm"),
                         ("CMFB loop gain margin", "cm_gain_margin", "gm"),
                         ("CMFB loop gain-reduction margin", "cm_gain_margin", "gm_low")):
        L = lim[key]
        if k == "gm_low" and not bad and m.get(k) == math.inf:
            # no −180° point below the unity crossing (T > 0 at DC): no gain reduction turns
            # the loop unstable, there is nothing to judge
            out.append(Figure(name + tail, spec.config, corner, math.inf, L.unit,
                              note="no −180° point below the unity crossing: the loop gain may "
                                   "fall without limit"))
            continue
        out.append(Figure(name + tail, spec.config, corner,
                          math.nan if bad else m.get(k, math.nan), L.unit, L.limit, L.sense,
                          note if bad else f"{L.reason}; {note}"))
    return out


def cm_figures(spec: Spec, cell: Integrator, corner: str, cm: dict, view: str) -> list[Figure]:
    """Figures of the CM loop bench at one corner (cmloop.analyze_cell's result), each vcm level
    its own figure, judged against the spec's stability.cm_loop through the cell's limits."""
    lim = {l.name: l for l in cell.limits()}
    out = []
    for lev, v in zip(("lo", "hi"), VCM_RANGE):
        m = cm[lev]
        out += margin_figures(spec, cell, corner, m, f" (Middlebrook), vcm {v:g} V, {view}",
                              f"vcm {v:g} V")
        at = f", vcm {v:g} V, {view}"
        if "settle" in m:
            L = lim["cm_settle"]
            out += [Figure("CM settling after a 10 mV vcm step" + at, spec.config, corner,
                           m["settle"], "s", L.limit, L.sense, L.reason),
                    Figure("CM overshoot after a 10 mV vcm step" + at, spec.config, corner,
                           m["overshoot"], "")]
    return out


def cell_decks(spec: Spec, corner: Corner, netlist: str, cell: Integrator, view: str,
               tag: str = "", step: bool = True, mode: str = "ac",
               nodesets: list[str] | None = None) -> list[tuple[str, str]]:
    """The AC probe deck (the cell broken at ms1's gates) and, with ``step``, the CM-step
    transient deck (the cell as it is) of one corner; ``netlist`` is the cell's schematic or
    extracted text.  ``mode="op"``: instead of the AC deck, its circuit's operating point alone,
    every node voltage written (``seed_nodesets`` turns them into ``nodesets`` for the AC deck).
    ``mode="kick"``: the AC deck's circuit (voltage-injection copy) in the time domain, a step of
    KICK_V in its series source at T_KICK, the outputs' common mode written (cm_kick.txt): the
    closed loop's response, an independent look at the poles the AC deck's fit reports."""
    levels = [(k, v) for k, v in zip(("lo", "hi"), VCM_RANGE)]
    common = dict(cell=cell.name, view=view, corner=corner.name, header=corner_header(corner),
                  broken=BROKEN, levels=levels,
                  i_bias=ptat_expected(cell.params["i_unit"], corner.temperature),
                  c_load=C_LOAD, ppd=PPD, f_lo=F_LO, f_hi=F_HI, step=STEP_V, t_step=T_STEP,
                  t_stop=T_STOP, t_print=2e-9, t_max=2e-9)
    out = [(f"{tag}cm_{mode}_{view}_{corner.name}",
            render("spice/bench_int_cm.spice.j2", mode=mode, nodesets=nodesets or [],
                   netlist=break_sense_gate(netlist, cell), kick=KICK_V, t_kick=T_KICK,
                   t_kick_stop=T_KICK_STOP, **common))]
    if step and mode == "ac":
        out.append((f"{tag}cm_step_{view}_{corner.name}",
                    render("spice/bench_int_cm.spice.j2", mode="step", netlist=netlist,
                           nodesets=[], **common)))
    return out


def seed_nodesets(op, netlist: str, fb_levels=("lo", "hi")) -> list[str]:
    """``.nodeset`` lines for every node of the AC deck of the R+C-extracted ``netlist``, from the
    operating point ``op`` of the same deck on that netlist with every net's wiring resistance
    shorted (``op_nodes.txt``, ngspice's ``print all``): each fragment ``net.tN``/``net.nN`` of a
    copy's net gets that net's voltage (the wiring's drops at µA are µV).  Checked first: a DC
    solution (no transient-op fallback, the fb nodes on the outputs).  Why: seeded only at the
    outputs, the AC deck of the R+C netlist failed Newton, gmin and source stepping at one CI
    corner or another from one extraction to the next (ngspice then takes a transient op: no DC
    solution); the shorted netlist's operating point converged at every corner tried."""
    transient_op(op)
    for k in fb_levels:
        dfb = op.meas.get(f"dfb_{k}", math.nan)
        if not abs(dfb) <= DFB_TOL:
            raise SimulationError(f"CM loop bench, op pass: the fb nodes sit {dfb * 1e3:.4g} mV "
                                  f"off the outputs at vcm level {k}: no DC solution", op.log)
    path = op.workdir / "op_nodes.txt"
    volts = {}
    for ln in (path.read_text().splitlines() if path.exists() else []):
        m = re.match(r"^\s*([^\s=()#]+)\s*=\s*([-+0-9.eE]+)\s*$", ln)
        if m and not m.group(1).endswith("#branch"):
            volts[m.group(1).lower()] = m.group(2)
    if len(volts) < 10:
        raise SimulationError(f"CM loop bench, op pass: {len(volts)} node voltages in {path}",
                              op.log)
    frags = sorted({t.lower() for t in re.findall(r"(?<![^\s])(\S+\.[tn]\d+)(?![^\s])",
                                                   netlist)})
    lines = [f".nodeset v({n})={v}" for n, v in sorted(volts.items())]
    # every instance path that holds nets of the netlist: "xivlo" in the cell deck,
    # "xcv.xint" in the averaged core's
    copies = sorted({n.rsplit(".", 1)[0] for n in volts if "." in n})
    for cp in copies:
        for fr in frags:
            v = volts.get(f"{cp}.{_base(fr)}")
            if v is not None:
                lines.append(f".nodeset v({cp}.{fr})={v}")
    return lines


def transient_op(res) -> None:
    """Raise unless ngspice solved the deck's operating point as a DC problem: its fallback, a
    transient op, leaves a state that is no DC solution (measured: the fb nodes 0.6–2 V off the
    outputs), and an AC sweep around it read a loop gain of the wrong sign."""
    text = Path(res.log).read_text(errors="replace") if Path(res.log).exists() else ""
    if "Transient op started" in text:
        raise SimulationError("CM loop bench: ngspice fell back to a transient op (Newton, gmin "
                              "and source stepping failed): no DC solution to read", res.log)


def margins(f, t) -> dict:
    """Unity-gain frequency, phase margin, gain margin and gain-reduction margin of the complex
    loop gain t(f), and T at DC (its sign says which kind of loop the margins describe).

    T at DC: the sweep must start where T is flat (within DC_FLAT_DB over its first decade and
    DC_FLAT_DEG of the real axis): there ∠T ≈ 0° is a negative-feedback loop (T_dc > 0), ∠T ≈
    ±180° a loop whose gain is negative at DC (T_dc < 0: inside the averaged core the bridge's
    common mode returns through R_fb as positive feedback around the OTA, and the loop broken at
    the sense gates then holds one right-half-plane pole: stable only while its gain stays large
    enough, measured in cm-loop-measured.md).  Anything else is refused: a sweep that does not
    reach DC, or a loop gain of neither sign (+93° was measured on a deck whose operating point was
    no DC solution).
    Phase: unwrapped from DC, where it is 0° (T_dc > 0) or −180° (T_dc < 0).  Phase margin:
    180° + ∠T at the first unity crossing.  Gain margin: −|T|dB at the first −180° crossing
    above the unity crossing (+inf if none in the sweep); with a negative phase margin, at the
    last one below it (negative: an unstable loop).  Gain-reduction margin: the least |T|dB at a
    −180° point below the unity crossing where |T| > 1 — DC itself when T_dc < 0 — the factor by
    which the loop gain may fall before the loop turns unstable (+inf when there is none)."""
    f = np.asarray(f, float)
    t = np.asarray(t, complex)
    mag_db = 20 * np.log10(np.abs(t))
    first = f <= 10 * f[0]
    if np.count_nonzero(first) < 2:
        raise ValueError(f"the sweep's first decade from {f[0]:g} Hz holds fewer than 2 points")
    ph_raw = np.degrees(np.angle(t))
    ph0 = float(ph_raw[0])
    if abs(ph0) <= DC_FLAT_DEG:
        sign, ref = 1, 0.0
    elif abs(ph0) >= 180.0 - DC_FLAT_DEG:
        sign, ref = -1, -180.0
    else:
        raise ValueError(f"loop gain at {f[0]:g} Hz has phase {ph0:.1f}°: neither a negative-"
                         f"feedback loop (0°) nor a loop of negative gain (±180°) at DC "
                         f"(expected within {DC_FLAT_DEG:g}° of the real axis)")
    ph = np.degrees(np.unwrap(np.angle(t)))
    ph -= 360.0 * round((ph[0] - ref) / 360.0)
    if np.ptp(mag_db[first]) > DC_FLAT_DB or np.max(np.abs(ph[first] - ref)) > DC_FLAT_DEG:
        raise ValueError(f"loop gain not flat over the sweep's first decade ({f[0]:g}–"
                         f"{10 * f[0]:g} Hz: {np.ptp(mag_db[first]):.2f} dB, ∠T "
                         f"{np.min(ph[first]):.1f}…{np.max(ph[first]):.1f}°): the sweep does not "
                         f"start at DC, T's sign there is not known")
    out = {"t_dc": sign * float(np.abs(t[0])), "t_dc_db": float(mag_db[0]), "ugf": math.nan,
           "pm": math.nan, "gm": math.nan, "gm_low": math.nan, "f180": math.nan}
    idx = np.nonzero((mag_db[:-1] > 0) & (mag_db[1:] <= 0))[0]
    if idx.size == 0:
        return out
    i = int(idx[0])
    u = mag_db[i] / (mag_db[i] - mag_db[i + 1])
    lf = math.log10(f[i]) + u * (math.log10(f[i + 1]) - math.log10(f[i]))
    out["ugf"] = 10 ** lf
    out["pm"] = 180.0 + float(ph[i] + u * (ph[i + 1] - ph[i]))
    # every crossing of −180° (either way), interpolated in log f: (f, |T|dB)
    cross = []
    d = ph + 180.0
    for k in np.nonzero(((d[:-1] > 0) & (d[1:] <= 0)) | ((d[:-1] <= 0) & (d[1:] > 0)))[0]:
        w = d[k] / (d[k] - d[k + 1])
        cross.append((10 ** (math.log10(f[k]) + w * (math.log10(f[k + 1]) - math.log10(f[k]))),
                      float(mag_db[k] + w * (mag_db[k + 1] - mag_db[k]))))
    below = [c for c in cross if c[0] < out["ugf"]]
    above = [c for c in cross if c[0] >= out["ugf"]]
    pick = (above[0] if above else None) if out["pm"] >= 0 else (below[-1] if below else None)
    if pick is None:
        out["gm"] = math.inf
    else:
        out["f180"], out["gm"] = pick[0], -pick[1]
    low = [db for fc, db in below if db > 0] + ([out["t_dc_db"]] if sign < 0 else [])
    if out["pm"] >= 0:
        out["gm_low"] = min(low) if low else math.inf
    return out


def loop_figures(f, t) -> dict:
    """margins() of t(f) and the poles of the closed loop 1/(1 + T) fitted to the same sweep
    (chimed/benches/loopfit.py), which back them: {…margins, cl: {poles, stable, zeta_min,
    f_zeta_min, order, err} or cl_error: why the poles are not known}."""
    m = margins(f, t)
    try:
        m["cl"] = closed_loop_poles(f, t, CL_BAND)
    except ValueError as e:
        m["cl_error"] = str(e)
    return m


def backing(m: dict) -> str:
    """'' when the closed-loop poles back the margins of ``m`` (a loop_figures() result): the
    fit was made and no pole of its band lies on or right of the imaginary axis; else the reason
    the margins are not read."""
    cl = m.get("cl")
    if not isinstance(cl, dict):
        return ("not backed by closed-loop poles: "
                + (m.get("cl_error") or "no fit of 1/(1 + T) in this result"))
    if not cl.get("stable"):
        bad = [(fn, z) for fn, z in cl.get("poles", []) if not z > 0]
        where = ", ".join(f"{fn / 1e6:.4g} MHz ζ {z:.3g}" for fn, z in bad) or "?"
        return f"the closed loop has a pole in the right half-plane ({where}): no margin"
    return ""


def pole_text(m: dict) -> str:
    """The closed-loop poles of a loop_figures() result, for a figure's note."""
    cl = m.get("cl")
    if not isinstance(cl, dict):
        return "closed-loop poles not known: " + (m.get("cl_error") or "no fit")
    return ("closed-loop poles (fit of 1/(1+T), order " + str(cl["order"]) + "): "
            + ", ".join(f"{fn / 1e6:.4g} MHz ζ {z:.3f}" for fn, z in cl["poles"]))


def step_figures(t, cm, step: float = STEP_V, t_step: float = T_STEP,
                 window: float = RING_WINDOW, band: float = SETTLE_BAND) -> dict:
    """The output common mode after a step of vcm at ``t_step``: its change dv (the settled value
    is the mean over the last ``window`` of the record), the overshoot (fraction of dv), the
    settling time (after the step, the last instant it is outside ±band·dv of the settled value)
    and the residual p-p over the last window (a loop still ringing there shows it as p-p and as a
    settling time that reaches the record's end)."""
    t = np.asarray(t, float)
    cm = np.asarray(cm, float)
    pre = cm[(t > t_step - 2e-6) & (t < t_step)]
    end = cm[t >= t[-1] - window]
    if pre.size < 10 or end.size < 10:
        raise ValueError("CM step record too short for its windows")
    v0, v1 = float(np.mean(pre)), float(np.mean(end))
    dv = v1 - v0
    out = {"dv": dv, "ring_pp": float(np.ptp(end)), "pre_pp": float(np.ptp(pre)),
           "overshoot": math.nan, "settle": math.nan}
    if abs(dv) < 0.2 * step:
        return out        # the CM did not follow the reference: no step response to judge
    m = t >= t_step
    ta, dev = t[m], (cm[m] - v1) / dv
    out["overshoot"] = max(float(np.max(dev)), 0.0)
    outside = np.nonzero(np.abs(dev) > band)[0]
    out["settle"] = float(ta[outside[-1]] - t_step) if outside.size else 0.0
    return out


def loop_closed(meas: dict, levels=VCM_RANGE) -> None:
    """Raise ValueError unless the AC deck's operating point, in both probe copies (the voltage-
    and the current-injection copy: T is made of both), has the outputs' common mode within
    OCM_TOL of vcm at each level (the CMFB holding it: the state the margins describe) and the fb
    nodes within DFB_TOL of the outputs (a DC solution)."""
    for k, v in zip(("lo", "hi"), levels):
        for cp, copy in (("", "voltage-injection"), ("i", "current-injection")):
            ocm = meas.get(f"ocm{cp}_{k}", math.nan)
            if not abs(ocm - v) <= OCM_TOL:
                raise ValueError(f"CM loop bench: at vcm {v:g} V the outputs' common mode of the "
                                 f"{copy} copy sits at {ocm:.4g} V, not within "
                                 f"{OCM_TOL * 1e3:g} mV of vcm: the loop is not closed at its "
                                 f"operating point, its margins are not read")
            dfb = meas.get(f"dfb{cp}_{k}", math.nan)
            if not abs(dfb) <= DFB_TOL:
                raise ValueError(f"CM loop bench: at vcm {v:g} V the fb nodes of the {copy} copy "
                                 f"sit {dfb * 1e3:.4g} mV off the outputs: the operating point "
                                 f"is not a DC solution (ngspice's transient op?), its margins "
                                 f"are not read")


def analyze_cell(ac, step=None) -> dict[str, dict]:
    """{level: {ugf, pm, gm, gm_low, f180, t_dc, t_dc_db, cl[, overshoot, settle, ring_pp, dv,
    pre_pp]}} of one
    corner's AC result and, where it ran, its step result."""
    transient_op(ac)
    try:
        loop_closed(ac.meas)
    except ValueError as e:
        raise SimulationError(str(e), ac.log) from None
    d = {k.lower(): np.asarray(v) for k, v in read_table(ac.workdir / "cm_ac.txt").items()}
    s = ({k.lower(): np.asarray(v) for k, v in read_table(step.workdir / "cm_step.txt").items()}
         if step is not None else None)
    out = {}
    for k in ("lo", "hi"):
        if f"tvn{k}_re" not in d:
            raise SimulationError(f"CM loop bench: no AC data for vcm level {k}", ac.log)
        if s is not None and f"cm{k}" not in s:
            raise SimulationError(f"CM loop bench: no step data for vcm level {k}", step.log)
        cx = {n: d[f"{n}{k}_re"] + 1j * d[f"{n}{k}_im"] for n in ("tvn", "tvd", "tin", "tid")}
        with np.errstate(divide="ignore", invalid="ignore"):
            t = middlebrook(cx["tvn"] / cx["tvd"], cx["tin"] / cx["tid"])
        if not np.all(np.isfinite(t)):
            raise SimulationError("CM loop bench: loop gain not finite (probe not in the loop?)",
                                  ac.log)
        try:
            m = loop_figures(d["frequency"], t)
        except ValueError as e:
            raise SimulationError(f"CM loop bench, vcm level {k}: {e}", ac.log) from None
        if s is not None:
            m.update(step_figures(s["time"], s[f"cm{k}"]))
        m["vtc"] = min(ac.meas.get(f"vtc_{k}", math.nan), ac.meas.get(f"vtci_{k}", math.nan))
        out[k] = m
    return out


def extracted_netlist(spec: Spec, cell: Integrator) -> str:
    """The integrator as the core draws it (``cell``: vcm an input), R+C-extracted by Magic
    (chimed/cells/integrator_layout.py ``extracted``), with the supplies' resistor networks
    shorted (chimed/signoff/pex.py ``short_nets``: 66 000 of its 69 000 resistors; the cell draws
    ≈ 12 µA, a few mV at most across them)."""
    from ..cells import integrator_layout
    from ..signoff import pex
    base = Integrator(spec, vcm_internal=False)
    over = {k: v for k, v in cell.params.items() if base.params.get(k) != v}
    # vcm_internal named: extracted() draws the cell's default (the VDD/2 reference inside)
    # unless told, and the core's variant has none
    text = integrator_layout.extracted(spec, rc=True, **{**over, "vcm_internal": False})
    return pex.short_nets(text, ("vss", "vdd"))[0]


def cell_seeds(spec: Spec, corners: list[Corner], netlist: str, cell: Integrator, view: str,
               tag: str = "") -> dict:
    """{corner name: nodeset lines or None}: for the extracted cell an operating-point pass on
    its wiring-shorted copy first, whose node voltages seed the decks (``seed_nodesets``); the
    schematic needs none."""
    if view == "schematic":
        return {c.name: None for c in corners}
    from ..signoff import pex
    nets = sorted({_base(t) for t in re.findall(r"(?<![^\s])(\S+\.[tn]\d+)(?![^\s])",
                                                netlist)})
    shorted = pex.short_nets(netlist, nets)[0]
    ops = [d for c in corners for d in cell_decks(spec, c, shorted, cell, view, tag,
                                                  step=False, mode="op")]
    res = run_many(ops, subdir=SUBDIR, expect=("done",))
    return {c.name: seed_nodesets(r, netlist) for c, r in zip(corners, res)}


def kick_records(spec: Spec, corners: list[Corner], view: str = "schematic",
                 netlist: str | None = None) -> dict:
    """{corner name: {"time": t, "lo": cm, "hi": cm}}: the kick deck (the AC deck's circuit in the
    time domain, a KICK_V step in the loop at T_KICK) at each corner, the outputs' common mode at
    both vcm levels; the closed loop's response, to set beside the poles the AC deck's fit
    reports (tests/test_cmloop.py)."""
    cell = Integrator(spec, vcm_internal=False)
    if netlist is None:
        netlist = cell.netlist() if view == "schematic" else extracted_netlist(spec, cell)
    seeds = cell_seeds(spec, corners, netlist, cell, view)
    decks = [d for c in corners for d in cell_decks(spec, c, netlist, cell, view, step=False,
                                                   mode="kick", nodesets=seeds[c.name])]
    out = {}
    for c, r in zip(corners, run_many(decks, subdir=SUBDIR, expect=("done",))):
        transient_op(r)
        path = r.workdir / "cm_kick.txt"
        if not path.exists():
            raise SimulationError(f"CM kick: no {path.name}", r.log)
        d = {k.lower(): np.asarray(v) for k, v in read_table(path).items()}
        if not {"time", "cmlo", "cmhi"} <= set(d):
            raise SimulationError(f"CM kick: {path.name} lacks time, cmlo or cmhi", r.log)
        out[c.name] = {"time": d["time"], "lo": d["cmlo"], "hi": d["cmhi"]}
    return out


def run(spec: Spec, corners: list[Corner], view: str = "schematic",
        cell: Integrator | None = None, step_corners: list[Corner] | None = None,
        netlist: str | None = None) -> list[Figure]:
    """The CM loop bench of the core's integrator at ``corners`` (the step transient at
    ``step_corners``, default all of them) on the schematic or the extracted cell."""
    cell = cell or Integrator(spec, vcm_internal=False)
    if netlist is None:
        netlist = cell.netlist() if view == "schematic" else extracted_netlist(spec, cell)
    steps = {c.name for c in (corners if step_corners is None else step_corners)}
    # a design trial (parameters other than the core's) runs in decks of its own names
    base = Integrator(spec, vcm_internal=False).params
    trial = sorted((k, v) for k, v in cell.params.items() if base.get(k) != v)
    tag = (hashlib.sha1(repr(trial).encode()).hexdigest()[:8] + "_") if trial else ""
    seeds = cell_seeds(spec, corners, netlist, cell, view, tag)
    decks = []
    for c in corners:
        decks += cell_decks(spec, c, netlist, cell, view, tag, step=c.name in steps,
                            nodesets=seeds[c.name])
    by = {r.name: r for r in run_many(decks, subdir=SUBDIR, expect=("done",))}
    figs = []
    for c in corners:
        cm = analyze_cell(by[f"{tag}cm_ac_{view}_{c.name}"],
                          by.get(f"{tag}cm_step_{view}_{c.name}"))
        figs += cm_figures(spec, cell, c.name, cm, view)
    return figs


def main(argv=None) -> int:
    """python -m chimed.benches.cmloop CONFIG [--view schematic|extracted] [--full]
    [--set name=value ...] [--avgcore [--triangles RESULTS.json]]: the CM loop figures of the
    core's integrator (``--set``: a cell parameter override, e.g. a design trial ``--set m_cm=2``;
    numbers are read as numbers).  ``--avgcore``: the probe inside the averaged core instead of
    the cell, at each corner's triangle as a system run measured it (``--triangles``: a system
    results file; by default the full-corner idle table's, ``make idletable``, for --full, else
    the CI form's); a corner the file does not hold is an error, never a guessed triangle."""
    import argparse
    from .. import spec as spec_mod
    from ..results import limit_text
    ap = argparse.ArgumentParser(prog="python -m chimed.benches.cmloop")
    ap.add_argument("config")
    ap.add_argument("--view", choices=("schematic", "extracted"), default="schematic")
    ap.add_argument("--full", action="store_true", help="every corner (default: the CI corners)")
    ap.add_argument("--set", action="append", default=[], metavar="NAME=VALUE")
    ap.add_argument("--avgcore", action="store_true",
                    help="the probe inside the averaged core (the core's integrator)")
    ap.add_argument("--triangles", default=None, metavar="RESULTS.json",
                    help="a system run's results with each corner's idle triangle")
    a = ap.parse_args(argv)
    spec = spec_mod.load(a.config)
    over = {}
    for kv in a.set:
        k, _, v = kv.partition("=")
        if k not in Integrator(spec).params or not v:
            raise SystemExit(f"--set {kv!r}: NAME must be a parameter of the integrator "
                             f"({', '.join(sorted(Integrator(spec).params))})")
        try:
            over[k] = int(v) if v.lstrip("-").isdigit() else float(v)
        except ValueError:
            over[k] = v
    cell = Integrator(spec, **{**over, "vcm_internal": False})
    corners = spec.all_corners if a.full else spec.ci_corners
    if a.avgcore:
        if over:
            raise SystemExit("--avgcore runs the core's integrator: no --set")
        from ..core import Core
        from ..paths import build_dir
        path = Path(a.triangles) if a.triangles else build_dir(
            "signoff", spec.config, "results") / ("system_idle_corners.json" if a.full
                                                  else "signoff_ci.json")
        figs = run_avgcore(spec, Core(spec), triangles(path, corners), a.view)
    else:
        figs = run(spec, corners, a.view, cell)
    bad = 0
    for f in figs:
        ok = {True: "pass", False: "FAIL", None: "info"}[f.passed]
        bad += f.passed is False
        print(f"{f.corner:16s} {f.name:62s} {f.value:11.4g} {f.unit:4s} {limit_text(f):>10s} {ok}")
    return 1 if bad else 0


# --- the CM loop inside the averaged core -----------------------------------------------------
# The cell bench AC-grounds the fb nodes (the bridge's low impedance).  In the core the bridge
# follows the integrator's outputs: the averaged legs (chimed/benches/sys_avg.py) give the
# bridge's common mode V(vddp)·((inta + intb)/2 − VL)/(VH − VL), which R_fb returns to both
# summing nodes.  This bench probes the CMFB loop (broken at ms1's gates as above) inside that
# averaged core: the bias and mute cells at transistor level, the integrator schematic or
# R+C-extracted, the speaker load, vcm the corner's triangle centre and the triangle's extremes
# from the corner's idle state.
AVG_COPIES = ({"name": "v", "kind": "cmv", "load": "speaker",
               "desc": "CM probe, series voltage injection at ms1's gates"},
              {"name": "i", "kind": "cmi", "load": "speaker",
               "desc": "CM probe, shunt current injection at ms1's gates"})
AVG_SWEEP = {"tvn": "-v(sdv)", "tvd": "v(sgv)", "tin": "1 + i(vxii)", "tid": "-i(vxii)"}


def avgcore_deck(spec: Spec, core, corner: Corner, idle: dict, netlist: str, view: str,
                 mode: str = "ac", nodesets: list[str] | None = None) -> str:
    """The averaged core's CM-probe deck at one corner (``mode`` "ac": the sweep, then the
    operating point's state; "op": the operating point alone, every node written, for
    ``seed_nodesets``).  ``netlist``: the core's integrator, schematic or extracted; ``idle``:
    the corner's triangle {tri_min, tri_max, tcm}."""
    from .sys_avg import _render
    lets = [x for k, e in AVG_SWEEP.items() for x in ((f"{k}_re", f"real({e})"),
                                                      (f"{k}_im", f"imag({e})"))]
    meas = [(f"{q}_{cp['name']}", e.format(c=cp["name"])) for cp in AVG_COPIES
            for q, e in (("ocm", "(v(xc{c}.inta) + v(xc{c}.intb)) / 2"),
                         ("inta", "v(xc{c}.inta)"), ("intb", "v(xc{c}.intb)"),
                         ("vtc", "v(xc{c}.cmtail)"))]
    if not nodesets:
        # the state the loop holds as the first guess (as the cell deck's): the outputs and the
        # sensed common mode at vcm, the bridge at its duty there
        vb = corner.supply * (idle["tcm"] - idle["tri_min"]) / (idle["tri_max"] - idle["tri_min"])
        nodesets = [".nodeset " + " ".join(
            f"v({n})={v:.6g}" for cp in AVG_COPIES for n, v in (
                (f"xc{cp['name']}.inta", idle["tcm"]), (f"xc{cp['name']}.intb", idle["tcm"]),
                (f"sd{cp['name']}", idle["tcm"]), (f"oa{cp['name']}", vb),
                (f"ob{cp['name']}", vb)))]
    return _render(spec, core, corner, idle, [dict(c) for c in AVG_COPIES],
                   title=f"CMFB loop inside the averaged core, {view} integrator, {mode}",
                   sweep=mode == "ac", sweep_lets=lets, ppd=PPD, f_lo=F_LO, f_hi=F_HI,
                   integ_text=break_sense_gate(netlist, core.integ), gminsteps0=False,
                   cm_probe=BROKEN, nodesets=nodesets or [], op_only=mode == "op",
                   op_meas=meas)


def avgcore_state(meas: dict, idle: dict) -> None:
    """Raise ValueError unless both probe copies sit where the CM figures describe the loop: the
    outputs' common mode within OCM_TOL of vcm (the triangle's centre) and each output inside
    the triangle (the averaged bridge not clamped: the modulator's loop closed)."""
    for cp in AVG_COPIES:
        c = cp["name"]
        ocm = meas.get(f"ocm_{c}", math.nan)
        if not abs(ocm - idle["tcm"]) <= OCM_TOL:
            raise ValueError(f"averaged-core CM probe, copy {c}: the outputs' common mode sits at "
                             f"{ocm:.4g} V, not within {OCM_TOL * 1e3:g} mV of vcm "
                             f"{idle['tcm']:.4g} V: the CMFB loop is not closed, its margins "
                             f"are not read")
        for o in ("inta", "intb"):
            v = meas.get(f"{o}_{c}", math.nan)
            if not idle["tri_min"] < v < idle["tri_max"]:
                raise ValueError(f"averaged-core CM probe, copy {c}: {o} at {v:.4g} V, outside "
                                 f"the triangle ({idle['tri_min']:.4g}–{idle['tri_max']:.4g} V): "
                                 f"the averaged bridge is clamped, the loop not closed")


def analyze_avgcore(res, idle: dict) -> dict:
    """{ugf, pm, gm, gm_low, f180, t_dc, t_dc_db, cl} of one averaged-core CM-probe deck."""
    transient_op(res)
    try:
        avgcore_state(res.meas, idle)
    except ValueError as e:
        raise SimulationError(str(e), res.log) from None
    path = res.workdir / "sweep.txt"
    if not path.exists():
        raise SimulationError(f"averaged-core CM probe: no {path.name}", res.log)
    d = {k.lower(): np.asarray(v) for k, v in read_table(path).items()}
    missing = [f"{k}_{p}" for k in AVG_SWEEP for p in ("re", "im") if f"{k}_{p}" not in d]
    if missing or "frequency" not in d:
        raise SimulationError(f"averaged-core CM probe: {path.name} lacks "
                              f"{', '.join(missing) or 'frequency'}", res.log)
    cx = {k: d[f"{k}_re"] + 1j * d[f"{k}_im"] for k in AVG_SWEEP}
    with np.errstate(divide="ignore", invalid="ignore"):
        t = middlebrook(cx["tvn"] / cx["tvd"], cx["tin"] / cx["tid"])
    if not np.all(np.isfinite(t)):
        raise SimulationError("averaged-core CM probe: loop gain not finite", res.log)
    try:
        m = loop_figures(d["frequency"], t)
    except ValueError as e:
        raise SimulationError(f"averaged-core CM probe: {e}", res.log) from None
    m["vtc"] = min(res.meas.get(f"vtc_{cp['name']}", math.nan) for cp in AVG_COPIES)
    return m


def avgcore_figures(spec: Spec, cell: Integrator, corner: str, m: dict, view: str,
                    vcm: float, why: str = "") -> list[Figure]:
    """The CMFB loop's figures inside the averaged core (margin_figures), judged against the
    spec's stability.cm_loop through the cell's limits.  ``why``: the reason a deck gave no
    margins (its figures then carry no value and that note, and fail)."""
    return margin_figures(spec, cell, corner, m, f" (Middlebrook, averaged core), {view}",
                          f"vcm {vcm:.4g} V (the corner's triangle centre)", why)


def reason(e: SimulationError) -> str:
    """One line for a figure's note: the error's first line and its log."""
    first = str(e).splitlines()[0] if str(e) else type(e).__name__
    return first + (f" (log: {e.log})" if getattr(e, "log", None) else "")


def triangles(path: Path, corners: list[Corner]) -> dict:
    """{Corner: {tri_min, tri_max, tcm}} from a system run's results file (the idle bench of each
    corner); a missing file, corner or value raises ValueError naming it."""
    import json
    try:
        res = json.loads(Path(path).read_text())
    except (OSError, ValueError) as e:
        raise ValueError(f"{path}: no system results to read the triangles from ({e})") from None
    out = {}
    for c in corners:
        idle = (res.get("corners", {}).get(c.name) or {}).get("idle") or {}
        vals = {k: idle.get(k) for k in ("tri_min", "tri_max", "tcm")}
        bad = [k for k, v in vals.items() if not isinstance(v, (int, float)) or not math.isfinite(v)]
        if bad:
            raise ValueError(f"{path}: corner {c.name}: no idle {', '.join(bad)}")
        if not vals["tri_min"] < vals["tcm"] < vals["tri_max"]:
            raise ValueError(f"{path}: corner {c.name}: triangle centre {vals['tcm']:g} V not "
                             f"between its extremes {vals['tri_min']:g} and {vals['tri_max']:g} V")
        out[c] = {k: float(v) for k, v in vals.items()}
    return out


def run_avgcore(spec: Spec, core, idles: dict, view: str = "schematic",
                netlist: str | None = None, tag: str = "") -> list[Figure]:
    """The averaged-core CM probe at each corner of ``idles`` ({Corner: triangle dict}) with the
    core's integrator, schematic or R+C-extracted (``netlist``, default: drawn and extracted
    here); the extracted one's AC decks are seeded from an op pass on its wiring-shorted copy."""
    cell = core.integ
    if netlist is None:
        netlist = cell.netlist() if view == "schematic" else extracted_netlist(spec, cell)
    seeds = {c.name: None for c in idles}
    errors: dict[str, str] = {}
    if view != "schematic":
        from ..signoff import pex
        nets = sorted({_base(t) for t in re.findall(r"(?<![^\s])(\S+\.[tn]\d+)(?![^\s])",
                                                    netlist)})
        shorted = pex.short_nets(netlist, nets)[0]
        ops = [(f"{tag}cm_avg_op_{view}_{c.name}",
                avgcore_deck(spec, core, c, i, shorted, view, mode="op"))
               for c, i in idles.items()]
        res = run_many(ops, subdir=SUBDIR, expect=("done",))
        for (c, i), r in zip(idles.items(), res):
            try:
                avgcore_state(r.meas, i)
                seeds[c.name] = seed_nodesets(r, netlist, fb_levels=())
            except (ValueError, SimulationError) as e:
                errors[c.name] = f"op pass: {e}"
    todo = [(c, i) for c, i in idles.items() if c.name not in errors]
    decks = [(f"{tag}cm_avg_ac_{view}_{c.name}",
              avgcore_deck(spec, core, c, i, netlist, view, nodesets=seeds[c.name]))
             for c, i in todo]
    by = {c.name: r for (c, _), r in zip(todo, run_many(decks, subdir=SUBDIR,
                                                          expect=("done",)))}
    figs = []
    for c, i in idles.items():
        # a deck that gives no margins (no DC solution, the loop not closed) is a figure without
        # a value and with its reason: it fails, and the other corners are still read
        try:
            if c.name in errors:
                raise SimulationError(errors[c.name])
            m, why = analyze_avgcore(by[c.name], i), ""
        except SimulationError as e:
            m, why = {"ugf": math.nan, "pm": math.nan, "gm": math.nan}, reason(e)
        figs += avgcore_figures(spec, cell, c.name, m, view, i["tcm"], why)
    return figs


if __name__ == "__main__":
    raise SystemExit(main())
