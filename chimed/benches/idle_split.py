"""Where the idle current goes: a 0 V ammeter on every supply connection of every block.

The core (chimed/core.py) keeps four supply pins apart (VDD, VDDO, VDDD, VDDP), but VDD feeds five
blocks and VDDD two per leg.  The idle bench therefore simulates a copy of the core (a bench
copy; the product netlist is not changed) in which each supply connection of each instance in
the top subcircuit has a supply source of its own, to ground, with the bench supply's waveform.
The supply pins of the copy are then left without a load; the bench checks that their own
sources deliver no current (a connection the copy missed would show there).

Why sources to ground and not 0 V ammeters in series with the pins (measured at tt, earpiece,
side by side, 2026-12-17, against the plain deck's 35 µs simulated in 100 s): with eight 0 V
sources on VDD the KLU solver slowed ~50x (1.2 µs in 5 min) or stopped with "incomplete or empty
netlist"; with the supplies on sources to ground it ran at the plain deck's speed, until 0 V
ammeters on the integrator's and sense cells' output connections were added beside the legs'
taps (0.44 µs in 45 s; any one of the three groups left out ran at full speed).  So the outputs
are not tapped: the integrator's feedback network draws its current from the bridge supply
through OUTA/OUTB while that output is high, and that current stays in the bridge's figure
(``feedback_estimate`` gives its size from the drawn R_fb and the measured common mode).

What a block's figure holds: the current its own supply pins draw.  A reference current the bias
cell *sources* (ibp_int, ibp_cmpa, ibp_cmpb) is counted in the bias block; a reference current it
*sinks* (ibn_osc, ibn_ocsa, ibn_ocsb) is drawn from the supply of the block it biases and counted
there.  The bridge's figure is the VDDP current: junction and gate-drain charge, off-state
leakage, any cross-conduction, the load's ripple current and what the feedback network and the
sense cells draw through the outputs while the high-side switches are on.
"""
from __future__ import annotations

import re

import numpy as np

SUPPLIES = ("VDD", "VDDO", "VDDD", "VDDP")

# instance (lower case) [: port of its subcircuit] -> block of the spec's idle budget
BLOCK_OF = {
    "xbias": "bias", "xosc": "oscillator", "xmute": "mute", "xint": "integrator",
    "xcmpa": "pwm_comparators", "xcmpb": "pwm_comparators",
    "xlega:vdt": "deadtime", "xlegb:vdt": "deadtime",
    "xlega:vdd": "drivers", "xlegb:vdd": "drivers",
    "xlega:vddp": "bridge", "xlegb:vddp": "bridge",
    "xocsa": "oc_sense", "xocsb": "oc_sense",
    "glue": "glue",
}
# the spec's budget entry each measured block belongs to (drivers and bridge share one entry;
# the glue logic, EN·BEN and the OR of the flags, has no entry of its own)
BUDGET_OF = {"bias": "bias", "oscillator": "oscillator", "mute": "mute",
             "integrator": "integrator", "pwm_comparators": "pwm_comparators",
             "deadtime": "deadtime", "drivers": "drivers_bridge", "bridge": "drivers_bridge",
             "oc_sense": "oc_sense", "glue": None}


def _ports(text: str) -> dict[str, list[str]]:
    out = {}
    for m in re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M | re.I):
        out[m.group(1).lower()] = m.group(2).split()
    return out


def tap(text: str, name: str, wave: str) -> tuple[str, list[dict]]:
    """Copy of the rendered core ``text`` whose top subcircuit ``name`` gives every supply
    connection of every instance its own source ``wave`` (the bench supply's waveform, e.g.
    ``PWL(0 0 1u {VDD})``) to ground.  Returns the text and the taps: {source, vector, inst,
    port, net, node, block}; the current into the block is minus the saved vector
    (i(v.xcore.<source>) in a bench that instantiates the core as xcore: a source delivering
    current carries a negative branch current)."""
    ports = _ports(text)
    lines = text.split("\n")
    try:
        start = next(i for i, ln in enumerate(lines)
                     if re.match(rf"\.subckt\s+{re.escape(name)}\s", ln, re.I))
        end = next(i for i in range(start, len(lines))
                   if re.match(r"\.ends\b", lines[i], re.I))
    except StopIteration:
        raise ValueError(f"idle_split: no subcircuit {name!r} in the core text") from None
    taps: dict[str, dict] = {}
    body = []
    for ln in lines[start + 1:end]:
        tok = ln.split()
        if tok and tok[0].startswith("+"):
            raise ValueError(f"idle_split: continuation lines are not handled: {ln!r}")
        if not tok or not tok[0].lower().startswith("x"):
            body.append(ln)
            continue
        inst = tok[0].lower()
        params = [t for t in tok[1:] if "=" in t]
        nodes_sub = [t for t in tok[1:] if "=" not in t]
        nodes, sub = nodes_sub[:-1], nodes_sub[-1].lower()
        pl = ports.get(sub)
        if pl is None and sub.startswith("sky130_fd_pr__"):  # a kit device: the glue logic
            key = "glue"
        elif pl is None:
            raise ValueError(f"idle_split: {inst} instantiates {sub!r}, not a subcircuit of the "
                             "core text nor a kit device")
        elif len(pl) != len(nodes):
            raise ValueError(f"idle_split: {inst} has {len(nodes)} nodes, {sub} {len(pl)} ports")
        new = []
        for k, n in enumerate(nodes):
            if n not in SUPPLIES:
                new.append(n)
                continue
            port = "" if pl is None else pl[k].lower()
            ikey = key if pl is None else inst
            block = BLOCK_OF.get(f"{ikey}:{port}") or BLOCK_OF.get(ikey)
            if block is None:
                raise ValueError(f"idle_split: no block for {inst} port {port}")
            src = f"vtap_{ikey}_{port or n.lower()}" if pl is not None else f"vtap_glue_{n.lower()}"
            node = f"{n}_{src[5:]}"
            taps.setdefault(src, {"source": src, "vector": f"i(v.xcore.{src})", "inst": ikey,
                                  "port": port or n.lower(), "net": n, "node": node,
                                  "block": block})
            new.append(node)
        body.append(" ".join([tok[0], *new, nodes_sub[-1], *params]))
    probes = ["* idle_split: a supply source of its own for every block supply connection"]
    probes += [f"{t['source']} {t['node']} 0 {wave}" for t in taps.values()]
    out = lines[:start + 1] + probes + body + lines[end:]
    return "\n".join(out), list(taps.values())


def split(taps: list[dict], t: np.ndarray, data: dict, a: float, b: float, avg) -> dict:
    """Average current per tap over [a, b], the per-block sums and the per-pin sums (A);
    ``avg(t, y, a, b)`` the bench's own time average (the one of the pin currents)."""
    per_tap, blocks, pins = {}, {}, {}
    for tp in taps:
        v = -avg(t, np.asarray(data[tp["vector"]]), a, b)
        per_tap[tp["source"]] = v
        pins[tp["net"]] = pins.get(tp["net"], 0.0) + v
        blocks[tp["block"]] = blocks.get(tp["block"], 0.0) + v
    return {"taps": per_tap, "blocks": blocks, "pins": pins}


def feedback_estimate(r_fb: float, vdd: float, v_cm: float) -> float:
    """Current the bridge supply delivers into the integrator's two feedback resistors at idle
    (A): each output is high half the period and drives (V_DD − V_CM)/R_fb into its resistor's
    virtual-ground end (the resistors' distributed capacitance and the sense cells left out)."""
    return 2 * 0.5 * (vdd - v_cm) / r_fb


def check_untapped(pins: dict[str, float], tapped: dict[str, float], rel: float = 1e-3,
                   abs_a: float = 1e-9) -> None:
    """In the tapped copy every block draws from its own source, so the pin's own bench source
    must deliver (almost) nothing: a connection the copy missed draws its current there."""
    for net, i_pin in pins.items():
        ref = abs(tapped.get(net, 0.0))
        if abs(i_pin) > rel * ref + abs_a:
            raise ValueError(f"idle_split: {net}'s own source still delivers "
                             f"{i_pin * 1e6:.4f} µA beside the taps' {ref * 1e6:.4f} µA: a "
                             "supply connection was not tapped")
