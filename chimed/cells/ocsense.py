"""Over-current sense of one bridge leg (low side: the power nfet).

    .subckt ocsense out ng oc ibn vdd vss
        out  the leg output = drain of the power nfet (its source is vss)
        ng   the power nfet's gate (the replica gets the same gate drive)
        oc   digital flag, high while the power nfet is on and carries more than the trip current
        ibn  bias: the bias block sinks I_B (nominal I_B_NOM) from this pin (a pfet diode here)
        vdd vss  supply

Scheme (stated as the brief asks): the sense FET of Colli-Menchi eq. 3.44
(000_585f3b6e88a0e666.txt:1499–1515) is a *replica* K times weaker than
the power nfet — m_stack nfets of width w_u in series, the power nfet's L, gate on ng — so in
triode its resistance is K·R_on and tracks the power device over process, supply and
temperature.  Instead of forcing equal V_DS with an amplifier (bias current the budget has no
room for), the replica carries a reference current I_ref = n_ref·I_B; a comparator flags
V(out) = I·R_on > V(rep) = I_ref·K·R_on, i.e. I > I_trip = K·I_ref — eq. 3.44 with R_sense
replaced by I_ref.  While the nfet is off the replica is off, the reference source has no
headroom and the comparator's tail sits in triode: the cell draws current only while the nfet
is on (half the time in BD idle).  The comparator output is reset low while ng is low, so the
switching edges cannot raise a false flag; the two legs' flags are ORed at the top level.
Limitation: only the low-side current is seen (a short of OUT to ground is carried by a pfet);
in BTL a short across the load or to V_DD always passes through a low-side nfet.
"""
from __future__ import annotations

import math

from ..render import render
from ..spec import Spec
from . import Cell, CellLimit, check_no_ideal
from .driver import fet

I_B_NOM = 0.2e-6  # bias current the bias block sinks from ibn (A)
I_TAIL = 2 * I_B_NOM  # comparator tail while the nfet is on (A): see default_params


def i_peak_max(spec: Spec) -> float:
    """Largest load current of normal operation: full clipping (square wave) at the highest
    supply into R_L with zero switch resistance, V_DD,max / R_L (≥ the P10 % peak)."""
    return spec.supply_max / spec.load_ohm


def trip_window(spec: Spec) -> tuple[float, float]:
    """(lowest, highest) allowed trip current.

    Low: 1.2 × the largest normal peak (a speaker's impedance dips to ~0.8 × its nominal value
    near resonance).  High: 3 × that peak — the power nfet then still works in triode
    (V_DS = I·R_on ≤ 0.3 V, its saturation current is several amperes) and the output straps and
    pads must carry it: the layout sizes them for this current (stated constraint)."""
    i = i_peak_max(spec)
    return 1.2 * i, 3.0 * i


def stack_units(spec: Spec, w_u: float, i_ref: float, w_power: float) -> int:
    """Series replica units for a designed trip at the window's geometric middle:
    I_trip = K·I_ref with K = m·W_n/w_u (series units of the same L)."""
    lo, hi = trip_window(spec)
    return max(1, round(math.sqrt(lo * hi) * w_u / (i_ref * w_power)))


class OcSense(Cell):
    name = "ocsense"
    template = "spice/ocsense.spice.j2"
    pins = ("out", "ng", "oc", "ibn", "vdd", "vss")

    def __init__(self, spec: Spec, **overrides):
        super().__init__(spec, **overrides)
        p = self.params
        if "m_stack" not in overrides:
            # the stack follows the reference current actually used (the core renders the cell
            # with n_ref = 2 at i_b = 0.5 µA: I_ref = 1 µA, not the 0.8 µA of the defaults)
            p["m_stack"] = stack_units(spec, p["w_u"], p["n_ref"] * p["i_b"], p["w_power"])
        if "n_tail" not in overrides:
            # the comparator tail is a current (I_TAIL), whatever unit the bias block delivers
            p["n_tail"] = max(1, round(I_TAIL / p["i_b"]))

    def default_params(self, spec: Spec) -> dict:
        from .bridge import Bridge
        b = Bridge(spec).params
        # replica unit 1 µm wide (not the 0.5 µm minimum): a 0.5 µm unit's resistance per square
        # is 11–34 % above the power nfet's 5 µm fingers (narrow-width effect; simulated over
        # tt/ss/ff and −40…125 °C, build/cmp/rep.py), which put the trip 25–35 % above
        # K·I_ref; at 1 µm the excess is 3–16 %
        n_ref, w_u = 4, 1.0
        i_ref = n_ref * I_B_NOM
        # I_trip = K·I_ref with K = m·W_n/w_u (series units of the same L)
        m = stack_units(spec, w_u, i_ref, b["w_n"])
        return {"w_u": w_u, "m_stack": m, "l": b["l"], "w_power": b["w_n"], "n_ref": n_ref,
                # comparator: at the trip its inputs differ by only I_trip·R_on ≈ 25–50 mV, so
                # its offset is the trip's spread: input pair 8/2 µm and mirror load 1/4 µm
                # (4× the pair's and 2× the load's gate area, the load further into strong
                # inversion: offset σ ≈ 7 % of the trip, was 11 %); tail two units of I_B so
                # the larger load's gates settle after the reset within a switching edge
                "n_tail": 2, "w_mir": 1.0, "l_mir": 4.0, "w_in": 8.0, "l_in": 2.0,
                "w_ld": 1.0, "l_ld": 4.0, "i_b": I_B_NOM}

    @property
    def k_ratio(self) -> float:
        p = self.params
        return p["m_stack"] * p["w_power"] / p["w_u"]

    @property
    def i_trip_design(self) -> float:
        return self.k_ratio * self.params["n_ref"] * self.params["i_b"]

    def netlist(self) -> str:
        text = render(self.template, name=self.name, pins=self.pins, fet=fet,
                      k_ratio=self.k_ratio, **self.params)
        check_no_ideal(text, self.name)
        return text

    def limits(self) -> list[CellLimit]:
        s = self.spec
        lo, hi = trip_window(s)
        ipk = i_peak_max(s)
        return [
            CellLimit("trip_min", "min", lo, "A",
                      f"1.2 × the largest normal peak current V_DD,max/R_L = {ipk:.3f} A "
                      "(full clipping, zero switch resistance; speaker impedance dips ~20 %)"),
            CellLimit("trip_max", "max", hi, "A",
                      f"3 × {ipk:.3f} A: power nfet still in triode, output metal/pads sized for "
                      "it (layout constraint)"),
            CellLimit("flag_delay", "max", 0.1 / s.carrier_hz, "s",
                      "≤ 10 % of a carrier period at 1.5 × the trip current: the controller "
                      "qualifies oc over 3 clock cycles (rtl/README.md), the flag must be there "
                      "within the nfet's on-time"),
            CellLimit("idle_current", "max", s.budget_current["oc_sense"] / 2, "A",
                      "budget.idle_current.oc_sense shared by the two legs, BD idle"),
            CellLimit("false_flag", "max", 0.5, "V/VDD",
                      "no flag while switching at the largest normal peak current"),
        ]
