"""Tapered inverter chain driving one power gate of a bridge leg (pfet or nfet chain).

Subcircuit ``drv_p`` / ``drv_n`` (one per power device of a leg):

    .subckt drv_<kind> in out vdd vss
        in   from the dead-time cell (gate level requested for the power device: the chain is
             non-inverting when it has an even stage count; the dead-time cell inverts its
             outputs when the count is odd, see deadtime.py)
        out  the power device's gate (pg or ng)
        vdd, vss  driver supply

Stage k (1 … N, N drives the gate) is an inverter with nfet width wn_k and pfet width
beta·wn_k, all at the bridge's length (0.18 µm: at 0.15 µm the chains' off devices leak tens
of µA at ff, 1.98 V, 125 °C; chimed/hand/bridge.py chooses the length for both): the input width of stage k is u^(N-k+1) times smaller than the
load's gate width (taper u).  Sizes come from the hand analysis (chimed/hand/taper.py) when it
is there, else from the fallback in bridge.hand_defaults.

The module also holds ``fet()``: one sky130 1.8 V FET instance line with finger count and
drain/source diffusion geometry (used by every transistor-level cell of this family).
"""
from __future__ import annotations

import math

from ..render import render
from ..spec import Spec
from . import Cell, CellLimit, check_no_ideal

# Contacted source/drain stripe length between two gates (licon 0.17 + 2 × 0.06 enclosure)
# used for AD/AS/PD/PS: the junction capacitance of the output node and the gate nodes matters
# for the switching energy and is zero if these are left out (the kit defaults them to 0).
SD_STRIPE_UM = 0.29
FINGER_MAX_UM = 5.0  # toolflow.md: a very wide single finger fails to load; use nf


def fet(name: str, d: str, g: str, s: str, b: str, kind: str, w: float, l: float,
        finger_max: float = FINGER_MAX_UM, nf: int | None = None,
        sd: float = SD_STRIPE_UM) -> str:
    """One instance line of sky130_fd_pr__{n,p}fet_01v8; w is the TOTAL width in µm; sd the
    source/drain stripe length between two gates as drawn (µm)."""
    if kind not in ("n", "p"):
        raise ValueError(f"fet {name}: kind must be 'n' or 'p', got {kind!r}")
    if w < 0.42 - 1e-9 or l < 0.15 - 1e-9:
        raise ValueError(f"fet {name}: W={w} L={l} below the 1.8 V device minimum (0.42/0.15)")
    if nf is None:
        nf = max(1, math.ceil(w / finger_max - 1e-9))
    wf = w / nf
    if wf < 0.42 - 1e-9:
        raise ValueError(f"fet {name}: finger width {wf:.3g} µm below 0.42 µm (W={w}, nf={nf})")
    n_d = nf // 2 + nf % 2  # drain stripes (shared between two fingers inside)
    n_s = nf // 2 + 1 if nf > 1 else 1
    ad, as_ = n_d * wf * sd, n_s * wf * sd
    pd, ps = n_d * 2 * (wf + sd), n_s * 2 * (wf + sd)
    return (f"X{name} {d} {g} {s} {b} sky130_fd_pr__{kind}fet_01v8 w={w:.6g} l={l:.6g} nf={nf} "
            f"ad={ad:.5g} as={as_:.5g} pd={pd:.5g} ps={ps:.5g}")


def gate_area_um2(w: float, l: float) -> float:
    return w * l


def stage_widths(w_load: float, n_stages: int, taper: float, beta: float) -> list[float]:
    """nfet width of each stage (first … last) for a load of gate width w_load (µm).

    The last stage's input width wn(1+beta) is w_load/u; each earlier stage u times smaller.
    """
    out = []
    for k in range(1, n_stages + 1):
        wn = w_load / (taper ** (n_stages - k + 1)) / (1 + beta)
        out.append(max(wn, 0.42))
    return out


STAGES = 3
W_FIRST_UM = 0.42  # first-stage nfet: minimum width (pfet beta times wider)


def taper_for(w_load: float, n_stages: int, beta: float, w_first: float = W_FIRST_UM) -> float:
    """Taper that takes a minimum first stage to the load in n_stages (u^N = C_L/C_in)."""
    return (w_load / ((1 + beta) * w_first)) ** (1.0 / n_stages)


class Driver(Cell):
    """Tapered chain for one power gate; kind 'p' drives the pfet gate, 'n' the nfet gate."""
    template = "spice/driver.spice.j2"
    pins = ("in", "out", "vdd", "vss")

    def __init__(self, spec: Spec, kind: str = "n", **overrides):
        if kind not in ("n", "p"):
            raise ValueError("Driver kind must be 'n' or 'p'")
        self.kind = kind
        self.name = f"drv_{kind}"
        super().__init__(spec, **overrides)

    def default_params(self, spec: Spec) -> dict:
        from .bridge import hand_defaults
        h = hand_defaults(spec)
        w_load = h["w_nfet_um"] if self.kind == "n" else h["w_pfet_um"]
        beta = float(h["beta"])
        # Stage count: the hand analysis's minimum-PDP chain (N = 5, u ≈ 5.4, chimed/hand/taper.py)
        # neglects short-circuit current and measured 25.2 µA for drivers + bridge at tt (budget
        # 24 µA, see reports/cells/<config>/driver.md); N = STAGES with the minimum first stage
        # measured 21.6 µA with gate edges still far inside the dead time.  Same parity as the
        # hand's N, so the dead-time cell's output polarity is unchanged.
        n = STAGES
        u = taper_for(w_load, n, beta)
        return {"wn": stage_widths(w_load, n, u, beta), "beta": beta, "l": float(h["l_um"]),
                "w_load": float(w_load), "taper": u, "hand_n_stages": int(h["n_stages"]),
                "hand_taper": float(h["taper"])}

    @property
    def n_stages(self) -> int:
        return len(self.params["wn"])

    @property
    def inverting(self) -> bool:
        return self.n_stages % 2 == 1

    def netlist(self) -> str:
        p = self.params
        text = render(self.template, name=self.name, pins=self.pins, fet=fet,
                      stages=[(wn, wn * p["beta"]) for wn in p["wn"]], l=p["l"])
        check_no_ideal(text, self.name)
        return text

    def limits(self) -> list[CellLimit]:
        s = self.spec
        period = 1.0 / s.carrier_hz
        return [
            CellLimit("delay", "max", 0.01 * period, "s",
                      "1 % of the carrier period: the delay adds to the loop's excess phase "
                      "(first-order loop, carrier 250 kHz → 40 ns)"),
            CellLimit("edge_10_90", "max", 0.005 * period, "s",
                      "power-gate edge ≤ 0.5 % of the period (20 ns): the dead time must cover it "
                      "and slow gate edges add shoot-through in the power stage"),
            CellLimit("chain_shoot_fraction", "max", 0.25, "",
                      "crowbar charge of the chain's own inverters ≤ 25 % of its supply charge "
                      "(taper ≈ 4–6 gives 10–20 % by Choi & Lee, ref 000:2476)"),
        ]
