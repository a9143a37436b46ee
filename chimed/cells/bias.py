"""Bias: the shared current reference (beta multiplier in weak inversion, PTAT) with start-up.

    .subckt bias vdd vss ibn_osc ibn_int ibn_cmp ibn_ocs ibp_int ibp_cmp
        vdd vss    supply (1.62–1.98 V)
        ibn_<blk>  unit-current SINK (nfet drain): pulls I_unit out of the block's pin; the block
                   terminates it in a diode-connected pfet to its own vdd, so this current is
                   counted in the consuming block's supply current, not in the bias cell's.
                   osc = oscillator (its ``ibias`` pin), int = integrator, cmp = PWM comparators,
                   ocs = over-current sense.
        ibp_<blk>  unit-current SOURCE (pfet drain): pushes I_unit into a block's diode-connected
                   nfet; drawn from the bias cell's own vdd (counted in the bias budget).

Unit current I_unit = 0.5 µA at tt/1.8 V/27 °C (``i_unit``).  Each output needs ≥ 0.25 V of
headroom (sink: pin ≥ vss + 0.25 V; source: pin ≤ vdd − 0.45 V).

Core (Razavi, *Design of Analog CMOS ICs*, beta multiplier): M1 (diode, 1×) and M2 (k×) at the
same current set by the pfet mirror M3/M4; in weak inversion ΔV_GS = n·V_T·ln k appears across
rb, so I_unit = n·V_T·ln(k)/R: proportional to absolute temperature over R(T).  This is the
constant-gm reference: every consumer that biases a subthreshold pair from it keeps
gm = I/(n·V_T) nearly constant over temperature, which is what comparator delay and OTA
bandwidth need.  The price is a current that rises ≈ +26 % at 125 °C and falls ≈ −20 % at
−40 °C; the bench checks each corner against this law (limit band around n·V_T·ln k/R(T)).

Start-up: a chain of long pfets (gates at vss) leaks a few tens of nA into node st while the core
is off; ms (nfet) then pulls the mirror gate pb low and the core starts.  Once running, mpd (a
copy of M1, 0.5 µA) holds st at vss, and ms is off; the leak current is the only overhead.
"""
from __future__ import annotations

import math

from ..render import render
from ..spec import Spec
from . import Cell, CellLimit, check_no_ideal
from .driver import fet

OUTS_N = ("osc", "int", "cmp", "ocs")
OUTS_P = ("int", "cmp")
K_B = 1.380649e-23
Q_E = 1.602176634e-19


class Bias(Cell):
    name = "bias"
    template = "spice/bias.spice.j2"
    pins = ("vdd", "vss") + tuple(f"ibn_{o}" for o in OUTS_N) + tuple(f"ibp_{o}" for o in OUTS_P)

    def default_params(self, spec: Spec) -> dict:
        return {
            "i_unit": 0.5e-6,        # design unit current at tt/27 °C (documentation + limits)
            # core nfets M1 (1x) / M2 (k x): wide, long enough for output resistance; weak inversion
            "wn": 16.0, "ln": 4.0, "nfn": 4, "k": 4,
            "wc": 8.0, "lc": 1.0, "nfc": 2,          # nfet cascodes (core M2, sink outputs)
            # degeneration resistor (res_high_po_1p41): n·V_T·ln k / I_unit
            "rb_l": 410.0, "rb_mult": 1,
            # core pfet mirror M3/M4 (strong-ish inversion, long for supply rejection)
            "wp": 4.0, "lp": 8.0, "nfp": 1,
            # start-up leaker: lk_n pfets of lk_w/lk_l in series (gates at vss)
            "lk_n": 6, "lk_w": 0.42, "lk_l": 20.0,
            "ms_w": 0.42, "ms_l": 1.0,
            "out_ratio": 1,
            "outs_n": list(OUTS_N), "outs_p": list(OUTS_P),
        }

    def netlist(self) -> str:
        text = render(self.template, name=self.name, pins=self.pins, fet=fet, **self.params)
        check_no_ideal(text, self.name)
        return text

    # --- the PTAT law the limits are built on (an independent closed form) ---------------
    @staticmethod
    def ptat_ratio(temp_c: float, tc1: float, tc2: float = 0.0, tnom_c: float = 27.0) -> float:
        """I(T)/I(Tnom) of I = n·V_T·ln k / R(T), R(T) = R0·(1 + tc1·dT + tc2·dT²)."""
        t, t0 = temp_c + 273.15, tnom_c + 273.15
        d = temp_c - tnom_c
        return (t / t0) / (1 + tc1 * d + tc2 * d * d)

    def limits(self) -> list[CellLimit]:
        s = self.spec
        i0 = self.params["i_unit"]
        n_out = len(self.params["outs_p"])
        return [
            CellLimit("i_unit_band", "max", 0.10, "fraction",
                      "each output within ±10 % of the PTAT law I_unit·(T/300 K)·R(27 °C)/R(T) "
                      "(res_high_po tc1) at every corner: the consumers (oscillator comparators, "
                      "integrator OTA, PWM comparators, OC sense) are sized for constant gm at "
                      "this current; ±10 % covers process (n, body effect) and supply"),
            CellLimit("i_core_supply", "max", s.budget_current["bias"], "A",
                      f"bias cell's own supply current (core, start-up leak and the {n_out} pfet "
                      f"source outputs) ≤ budget.idle_current.bias"),
            CellLimit("supply_rejection", "max", 0.05, "fraction",
                      "|ΔI/I| of the oscillator output for VDD 1.62 → 1.98 V ≤ 5 %: the blocks' "
                      "currents (and so the idle current) must not follow the battery"),
            CellLimit("startup_time", "max", 50e-6, "s",
                      "after VDD reaches 1.62 V the output reaches 90 % of its final value within "
                      "50 µs (a fraction of the controller's power-on reset and mute time) for a "
                      "fast (2 µs) and a slow (1 ms) VDD ramp"),
        ]


def ptat_expected(i_unit: float, temp_c: float) -> float:
    """Expected unit current at temp_c from the PTAT law with res_high_po tc1/tc2 of the kit
    model (continuous/models_resistors.spice: tc1 = 0.514e-3, tc2 = 0.122e-5, tnom 30 °C)."""
    tc1, tc2 = 0.514e-3, 0.122e-5

    def r(t):
        d = t - 30.0
        return 1 + tc1 * d + tc2 * d * d

    return i_unit * ((temp_c + 273.15) / 300.15) * r(27.0) / r(temp_c)


__all__ = ["Bias", "ptat_expected", "OUTS_N", "OUTS_P", "math"]
