"""PWM comparator: continuous-time, rail-to-rail input, latch-free, full-swing output.
One cell, instantiated twice (leg a: integrator outa vs the triangle; leg b: outb vs the triangle).

    .subckt comparator inp inm out ibias vdd vss
        inp        integrator output of the leg (gate load)
        inm        triangle carrier (gate load)
        out        digital PWM, full swing: high when inp > inm (to the dead-time cell's input)
        ibias      unit bias current input: the bias cell SOURCES i_unit (0.5 µA) into this pin
                   (bias.ibp_cmp; one per comparator), terminated in an nfet diode
        vdd, vss   supply

Why rail-to-rail: the crossing point moves over the whole triangle, whose valley is VL ≈ an nfet
V_GS (0.4–0.7 V, chimed/cells/oscillator.py) and whose peak is ≈ VL + 0.5 V, while the
integrator's output centres on VDD/2 ± 0.4 V.  An nfet pair has no tail headroom at a 0.45 V
common mode, a pfet pair none at 1.2 V on a 1.62 V supply (pfet_01v8 |V_GS| ≈ 0.5–1 V), so both
pairs work in parallel and their currents add at one high-impedance node x (Colli-Menchi's
push-pull comparator, 000:1288–1316, Fig. 3.44, doubled for the input range): I(x) =
K·[(I_M2 + I_M3) − (I_M4 + I_M1)].  No latch: a continuous-time chain has no clock and a delay
that does not depend on a reset phase; three inverters give full swing and the drive for the
dead-time cell's input.
"""
from __future__ import annotations

from ..render import render
from ..spec import Spec
from . import Cell, CellLimit, check_no_ideal
from .driver import fet

C_LOAD = 10e-15          # the dead-time cell's input (NAND gate of wn 0.42 / wp 0.84 µm) + wire
V_TRI_PP = 0.5           # triangle amplitude of chimed/cells/oscillator.py (ΔV ≈ 0.5 V p-p)


def scaled_wl(w: float, l: float, scale: float) -> tuple[float, float]:
    """(W, L) with W/L = scale·w/l: W scaled down to the 0.42 µm minimum, then L stretched."""
    wt = w * scale
    if wt >= 0.42 - 1e-9:
        return wt, l
    return 0.42, l * 0.42 / wt


def delay_sigma_limit(spec: Spec) -> float:
    """max_delay_mismatch/(3·√2) from the hand report (bd), else 0.1 % of the period."""
    import json
    import math
    from ..paths import REPORTS
    hj = REPORTS / "hand" / f"{spec.config}.json"
    if hj.exists():
        bd = json.loads(hj.read_text()).get("derived", {}).get("bd", {})
        if "max_delay_mismatch_s" in bd:
            return float(bd["max_delay_mismatch_s"]) / (3 * math.sqrt(2))
    return 0.001 / spec.carrier_hz


class Comparator(Cell):
    name = "comparator"
    template = "spice/comparator.spice.j2"
    pins = ("inp", "inm", "out", "ibias", "vdd", "vss")

    def default_params(self, spec: Spec) -> dict:
        # Sizing (2026-12-16 rework, build/cmp/ sweeps over tt, ss/fs/sf at 1.62 V −40 °C and
        # ss 1.62 V 125 °C; MC offset at tt): the delay is set by the summing node x, charged by
        # k_out·gm·(input ramp)·t, and by the diode nodes' gate capacitance (C/gm), while the
        # offset (3σ ≤ 25 mV) is set by the pairs' and the mirrors' gate area.  Changes from the
        # first version (worst 89 ns at fs 1.62 V −40 °C, 34 mV edge offset at sf):
        #   * bias unit i_unit/8 (m_b 8): tails 6 units = 0.375 µA each (was 0.25) and the pfet
        #     bias branch 1 unit = 62.5 nA (was 125 nA): the current goes where it buys speed;
        #   * k_out 2 (was 4): the ×k_out output copies' gates load the diode nodes pbn/nbn and
        #     their drains load x, and the crowbar through x near the crossing grows with k_out
        #     (≈ 0.19·k_out·(I_tn + I_tp) averaged over the triangle): k_out 4 → 8 was slower;
        #   * pairs 4/2 µm (was 8/1: same area, half the drain junction on the diode nodes);
        #   * pfet diodes 3/0.5 µm (was 2/0.5): the output copy mxp has half its old units at
        #     k_out 2, so the pb mirror's area is kept for the offset (σ 7.8 mV ≤ 8.3 mV);
        #     longer pfet diodes (L 0.8) matched as well but cost headroom at 1.62 V (systematic
        #     offset 30 mV at the cold skewed corners).
        # Result (full corner set, reports/cells/earpiece/comparator.md): 30–69 ns (limit
        # 80 ns), spread over the levels ≤ 30 ns, edge offset ≤ 15 mV, MC offset σ 7.9 mV.
        # Open: the loop's THD analysis asks ≤ 20 ns; this push-pull topology does not get
        # there inside 2 µA with the offset limit (sweeps: the configs near 30 ns had offset
        # σ 12–14 mV); and at 125 °C with 1.8–1.98 V the supply current exceeds 2 µA (up to
        # 2.6 µA at ff: PTAT bias ×1.33 and the pairs' incomplete switching at ±125 mV keep
        # current in the x crowbar; the first version measured 2.24 µA there too).
        return {
            "i_unit": 0.5e-6,
            # nfet bias unit (1/4 µm) and pfet bias unit; the ibias diode has m_b units, so one
            # unit carries i_unit/m_b
            "wu_n": 1.0, "l_bias": 4.0, "m_b": 8, "wu_p": 1.0, "l_pbias": 2.0,
            "m_pb": 1, "m_pbd": 1,          # pfet bias branch: one unit current
            "m_tn": 6, "m_tp": 6,           # tails: six units each (even: symmetric layout)
            "tail_scale": 1.0,              # width factor of both tail devices (planted faults)
            # input pairs
            "w_n": 4.0, "nf_n": 2, "w_p": 4.0, "nf_p": 2, "l_in": 2.0,
            # diode loads / mirrors (short, small: node capacitance sets the delay)
            # pfet side short (headroom: the nfet pair's drains sit one pfet V_GS below vdd, and
            # at 1.62 V / −40 °C the pair must still work at a 1.16 V common mode), nfet side
            # long (matching: these mirrors set the offset)
            "w_dp": 3.0, "l_dp": 0.5, "w_dn": 0.5, "l_dn": 2.0, "k_out": 2,
            # inverters: minimum size (the first one's gate is part of the node x capacitance)
            "w_i1n": 0.42, "w_i1p": 0.42, "l_i1": 0.15,
            "w_i2n": 0.42, "w_i2p": 0.84, "w_i3n": 0.42, "w_i3p": 0.84, "l_i3": 0.15,
        }

    @property
    def unit_current(self) -> float:
        return self.params["i_unit"] / self.params["m_b"]

    def netlist(self) -> str:
        p = dict(self.params)
        p["w_tn"], p["l_tn"] = scaled_wl(p["wu_n"] * p["m_tn"], p["l_bias"], p["tail_scale"])
        p["w_tp"], p["l_tp"] = scaled_wl(p["wu_p"] * p["m_tp"], p["l_pbias"], p["tail_scale"])
        p["nf_tn"] = max(1, min(p["m_tn"], int(p["w_tn"] / 0.42)))
        p["nf_tp"] = max(1, min(p["m_tp"], int(p["w_tp"] / 0.42)))
        text = render(self.template, name=self.name, pins=self.pins, fet=fet, **p)
        check_no_ideal(text, self.name)
        return text

    def describe(self) -> str:
        p = self.params
        iu = self.unit_current
        return (f"Rail-to-rail input (nfet pair {p['w_n']:g}/{p['l_in']:g} µm, tail "
                f"{p['m_tn'] * iu * 1e6:g} µA; pfet pair {p['w_p']:g}/{p['l_in']:g} µm in its own "
                f"well, tail {p['m_tp'] * iu * 1e6:g} µA), diode loads with cross-injection "
                f"mirrors, push-pull summing node ×{p['k_out']}, three inverters (first "
                f"{p['w_i1n']:g}/{p['l_i1']:g} µm).  Bias: ibias diode {p['m_b']} units, pfet bias "
                f"branch {p['m_pb'] * iu * 1e6:g} µA.")

    def limits(self) -> list[CellLimit]:
        s = self.spec
        period = 1.0 / s.carrier_hz
        slope = 2 * V_TRI_PP * s.carrier_hz
        return [
            CellLimit("current", "max", s.budget_current["pwm_comparators"] / 2, "A",
                      "budget.idle_current.pwm_comparators shared by the two comparators; average "
                      "over a carrier period with the triangle input, bias current at the bias "
                      "cell's PTAT value of the corner"),
            CellLimit("delay", "max", 0.02 * period, "s",
                      f"propagation delay (mean of the rising and falling edge, free of the "
                      f"offset) ≤ 2 % of the carrier period ({0.02 * period * 1e9:.0f} ns): excess "
                      "loop delay; at the loop's unity-gain frequency (carrier/5) it costs "
                      "360°·f_c/5·t_d ≤ 1.5° of phase.  (The brief's 'e.g. < 50 ns' was at 4 µA "
                      "per comparator; the frozen budget gives 2 µA.)"),
            CellLimit("delay_spread", "max", 0.01 * period, "s",
                      "spread of that delay over the crossing level ≤ 1 % of the period (40 ns): "
                      "a level-dependent pulse-width error is distortion, suppressed by the loop "
                      "gain at 1 kHz (UGF/1 kHz ≈ 50): ≈ 0.02 % THD at most, 1/5 of the THD row"),
            CellLimit("delay_sigma", "max", delay_sigma_limit(s), "s",
                      "σ of that delay in Monte Carlo: the two comparators' delay difference "
                      "(σ·√2) is a leg-to-leg pulse-width error, and 3σ of it must stay within the "
                      "allowed leg delay mismatch of chimed/hand/bd.py (the whole budget: the "
                      "dead-time and driver chains' share must be added at the top level)"),
            CellLimit("offset", "max", 0.05 * V_TRI_PP, "V",
                      "|systematic offset| (from the edges' asymmetry: (t_fall − t_rise)/2 × the "
                      f"triangle slope {slope / 1e6:g} V/µs) ≤ 5 % of the triangle p-p: both "
                      "comparators share it (no differential effect) and the loop removes it at "
                      "DC; it only moves the clipping point"),
            CellLimit("offset_sigma", "max", 0.05 * V_TRI_PP / 3, "V",
                      "3σ of the random offset ≤ 5 % of the triangle p-p: it sits after the "
                      "integrator, so the loop removes it at DC; it moves one leg's clipping point"),
            CellLimit("edge", "max", 0.0005 * period, "s",
                      f"output 10–90 % into {C_LOAD * 1e15:g} fF ≤ 2 ns (0.05 % of the period): "
                      "a clean digital edge for the dead-time cell"),
        ]
