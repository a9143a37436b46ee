"""Relaxation oscillator: triangle carrier and clock, with its comparators and 3-bit trim.

    .subckt oscillator vdd vss ibias trim2 trim1 trim0 tri clk
        vdd vss      supply (1.62–1.98 V)
        ibias        bias input: a diode-connected pfet to vdd; connect the bias cell's unit
                     sink ``ibn_osc`` (I_b = 0.5 µA nominal).  The frequency does not depend on
                     I_b to first order (below); the cell's current scales with it.
        trim2..0     trim code (digital 0 / vdd, from the controller), binary, trim2 = MSB
        tri          triangle carrier (high impedance: gate loads only — the PWM comparators)
        clk          square clock, full swing, 50 % duty: rises at the triangle's top (start of
                     the falling ramp), falls at its bottom

Operation (Colli-Menchi 2015, §3.3.2, eq. 3.39):
a MIM capacitor C is charged by I_chg and discharged by I_chg between VL and VH, so
F = I_chg / (2·C·ΔV).  Here the thresholds are made from the same reference as the charging
current: a pfet mirror drives I_t = (n_t/n_ref)·I_b through a res_high_po resistor R_t into a
diode-connected nfet; VL is the diode's V_GS and VH = VL + I_t·R_t.  With
I_chg = ((dac_fixed + code)/n_ref)·I_b:

    F = (dac_fixed + code) / n_t / (2 · R_t · C)

independent of I_b, of VDD and of the fet process corner (the five corners tt/ss/ff/sf/fs keep
the nominal res_high_po and MIM), leaving R_t's temperature coefficient, the comparator delays
and mismatch for the trim.  Code c scales the current by (9 + c)/12.5 = 0.72 + 0.08·c: code 0 →
−28 %, code 7 → +28 %, "code 3.5" = nominal, exactly spec.trim_range in spec.trim_step steps.

Amplitude choice: ΔV = I_t·R_t is a fixed ~0.5 V p-p (PTAT with the bias, ±25 % over
−40…125 °C), NOT supply-ratiometric, centred ≈ 0.75 V (VL ≈ V_GS).  A supply-ratiometric
amplitude would cancel the modulator gain's dependence on VDD (feed-forward PSRR, Colli-Menchi
ch. 4), but its thresholds need a divider across VDD: at ≤ 0.5 µA that is a 3.6 MΩ res_high_po
(≈ 15 mm of resistor, over the area budget), and a ladder of diode-connected fets conducts
pA–nA at VDD/3 per device (measured), far too slow to settle.  The loop's integrator gain at
20 Hz gives the PSRR instead (hand analysis, psrr row); the amplitude's tolerance only moves the
loop's unity-gain frequency.  Pick it up in the integrator/comparator design: triangle from
≈ VL to VL + 0.5 V with VL 0.4–0.7 V over corners.

The charge source is DAC 2 (always on, into tri); the discharge is a sink_ratio× (1.95) copy of
DAC 1 (through the nfet diode nd), switched in by dnd = dn delayed by two inverters, so the net
discharge is ≈ −I_chg (the ratio is a little under 2 to cancel the charge the sink's drain node
takes from tri at each turn-on, a ~40 mV step at the triangle's top; delaying the switch keeps
that step from cutting comparator H's set pulse short).  Comparator H (nfet pair, VH side) and
comparator L (pfet pair, VL side, its pfets in their own n-well) set/reset a NOR latch (L = 0.15
for fast regeneration); dn is buffered to clk.  Other logic at L = 0.5 µm (leakage at hot ff).
No ideal element inside.

Comparators (reworked against the post-layout slowdown, 2026-12): each is a differential pair
with a current-mirror load and a class-A second stage, tri on the pair's OUTPUT-side input, so
that the edge that triggers the latch is the strong one (the second-stage fet turned on hard),
not the one pulled by the stage's small bias current (which is the reset, half a period later);
tails n_cmp_t = 16 units (0.5 µA), second stages 4 units (0.125 µA); second-stage gates small
(wc2n/wc2p), every comparator device in one layout row.  Before this the extracted cell ran at a
10.3 µs period against 3.77 µs for the schematic: the wiring capacitance (~50–150 fF) of the
first- and second-stage nodes, slewed by 31–125 nA, added ~3 µs per turn.  The threshold branch
carries I_t = I_b (n_t = 16) through R_t = 1 MΩ (res_high_po_0p35, rt_n = 16 resistors of one
segment each, drawn under the MIM capacitor): the 0.5 µA it gave up pays for the tails.

Sizes were set by simulation (osc_bench): comparator pairs 4/1 µm (pfet) and 2/1 µm (nfet) keep
the Monte Carlo σ(F) small; pfet mirror units 4/4 µm (same gate area as the former 1/16 µm, a
quarter of the drawn area) and the nd mirror 2/4 µm.  The comparator delays and the layout's
parasitic capacitance lengthen the period: C is sized (``k_delay``) so that the schematic
(≈ +17 % at the middle codes, tt; k_delay 0.82) and the extracted cell (≈ −14 %) straddle the
carrier and both reach it with a trim code at every corner (tests/test_postlayout_oscillator.py).
Inside the extracted CORE the carrier is slower again (≈ 156 kHz at the schematic's code, tt: the
core's wiring on tri and over the nA comparator nodes), out of the trim range: a known failure,
reports/signoff/<config>.md.
"""
from __future__ import annotations

from ..render import render
from ..spec import Spec
from . import Cell, CellLimit, check_no_ideal
from .driver import fet

# res_high_po_<w> of the kit model (continuous/models_resistors.spice): body 325 ohm/sq on the
# effective width w_eff = w - 0.001 - 0.0672·max(0.69 - w, 0) with length l + 0.247 um, plus one
# head of 345.8 ohm·um/(w_eff + 0.156 um).  R_t is drawn at 0.35 um (res_high_po_0p35): a quarter
# of the length of the 1.41 um resistor for the same R, so that R_t fits under the MIM capacitor.
RT_W = 0.35
RT_DEV = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41"}


def res_weff(w: float = RT_W) -> float:
    return w - 0.001 - 0.0672 * max(0.69 - w, 0.0)


RSH, DL = 325.0, 0.247
W_EFF = res_weff(RT_W)
RHEAD = 345.8312 / (W_EFF + 0.1558)
# cap_mim_m3_2: 2 fF/um^2 on (w + 0.15) x (l + 0.15)
CA, DW = 2e-15, 0.15


def res_length(r_ohm: float) -> float:
    """Drawn length (um) of one res_high_po_1p41 of resistance r_ohm at 30 °C (model tnom)."""
    return (r_ohm - RHEAD) * W_EFF / RSH - DL


def cap_side(c_f: float) -> float:
    """Side (um) of a square cap_mim_m3_2 of capacitance c_f."""
    return (c_f / CA) ** 0.5 - DW


def trim_factor(code: int, spec: Spec) -> float:
    """Relative charging current of a trim code: 1 + range[0] + step·code (0.72 … 1.28)."""
    return 1 + spec.trim_range[0] + spec.trim_step * code


class Oscillator(Cell):
    name = "oscillator"
    template = "spice/oscillator.spice.j2"
    pins = ("vdd", "vss", "ibias", "trim2", "trim1", "trim0", "tri", "clk")

    def default_params(self, spec: Spec) -> dict:
        lo, step = spec.trim_range[0], spec.trim_step
        dac_fixed = round((1 + lo) / step)  # 0.72/0.08 = 9 units
        if abs(dac_fixed * step - (1 + lo)) > 1e-9:
            raise ValueError("oscillator: trim range/step must give an integer fixed DAC part")
        n_ref, n_t = 16, 16
        dv = 0.5                     # design ΔV = I_t·R_t at 27 °C
        i_b = 0.5e-6
        i_t = i_b * n_t / n_ref
        r_t = dv / i_t
        rt_n = 16                # one resistor per serpentine segment (no extra heads);
        #                          a multiple of 4: the core taps the centre node rt<n/2>
        i_nom = i_b * (dac_fixed + (2 ** spec.trim_bits - 1) / 2) / n_ref
        # C from F = I/(2 C ΔV), less an allowance for the comparator delays (k_delay) and the
        # parasitic capacitance on tri (c_par): both lower F
        k_delay, c_par = 0.82, 0.05e-12
        c = k_delay * i_nom / (2 * spec.carrier_hz * dv) - c_par
        # the MIM capacitor is drawn over R_t (oscillator_layout.RCBlock), as wide as the
        # mirror array: a fixed length cl, the width from the area
        cl = 13.0
        cw = c / CA / (cl + DW) - DW
        return {
            "i_b": i_b, "dv": dv,
            # pfet mirror unit (every pfet current: reference, I_t, DACs, comparator bias)
            "wpu": 4.0, "lpu": 4.0, "n_ref": n_ref, "n_t": n_t, "dac_fixed": dac_fixed,
            "dac_scale": 1,          # fingers per DAC unit (planted fault: 4 = mirrors 4x wider)
            "rt_n": rt_n, "rt_l": round(res_length(r_t / rt_n), 2), "rt_dev": RT_DEV[RT_W],
            "wnl": 24.0, "lnl": 1.0, "nfnl": 8,
            "wnu": 2.0, "lnu": 4.0, "n_nd": 2,
            # discharge sink = sink_ratio × nd (net −(sink_ratio − 1)·I_chg): a little under 2 to
            # cancel the charge the switched sink's drain takes from tri at each turn-on; 1.95
            # centres the ramp-time ratio (1.88 gave rise/fall 0.92 at tt and a Monte Carlo
            # minimum of 0.79 against the 0.82 limit with the 4/4 µm mirror units)
            "sink_ratio": 1.95,
            "cw": round(cw, 2), "cl": cl,
            # comparators: tail n_cmp_t units (0.5 µA), second stage n_cmp_2 units (0.125 µA);
            # small devices at short L: the delay (≈ sqrt(C·ΔV/(g_m·slope))) sets F's spread
            "n_cmp_t": 16, "n_cmp_2": 4,
            "wcl": 4.0, "lcl": 1.0, "wcln": 1.0, "lcln": 1.0,
            "wch": 2.0, "lch": 1.0, "wchp": 1.0, "lchp": 1.0,
            # second stages l5/h5: small gates on the first stages' high-impedance outputs (their
            # gate capacitance is part of the delay); strong against the n_cmp_2 current anyway
            "wc2n": 2.0, "wc2p": 2.0, "lc2": 1.0,
            # logic and switches at L = 0.5 µm: at ff/1.98 V/125 °C minimum-length gates leaked
            # 1.6 µA (5.6 µA total, over the row); speed is no issue at 250 kHz
            "wn": 0.42, "wp": 0.84, "l": 0.5, "wn_out": 0.84, "wp_out": 1.68,
            "wsw": 0.42, "lsw": 0.5,
            "l_latch": 0.15,         # the latch at minimum L: fast regeneration (at 0.5 µm a
            #                          slow flip gave one-step runts on clk at hot corners)
        }

    def netlist(self) -> str:
        text = render(self.template, name=self.name, pins=self.pins, fet=fet, **self.params)
        check_no_ideal(text, self.name)
        return text

    def f_design(self, code: float) -> float:
        """Hand value F = (dac_fixed + code)/n_t/(2 R_t C) from the drawn R and C (no delays)."""
        p = self.params
        r_t = p["rt_n"] * (RSH * (p["rt_l"] + DL) / W_EFF + RHEAD)
        c = CA * (p["cw"] + DW) * (p["cl"] + DW)
        return (p["dac_fixed"] + code) / p["n_t"] / (2 * r_t * c)

    def limits(self) -> list[CellLimit]:
        s = self.spec
        row = s.rows["carrier"]
        lo, hi = row.limit_si
        return [
            CellLimit("f_best_code", "range", (lo, hi), "Hz",
                      f"table.carrier: {row.brief} — at every corner some trim code lands inside"),
            CellLimit("osc_current", "max", s.rows["osc_current"].limit_si, "A",
                      "table.osc_current (≤ 5 µA): all of the cell's supply current incl. the "
                      "bias input I_b, comparators and threshold branch, at every code"),
            CellLimit("amplitude_min", "min", 0.3, "V",
                      "triangle p-p ≥ 0.3 V: PWM comparator offsets (few mV) stay < 2 % of it"),
            CellLimit("amplitude_max", "max", 0.9, "V",
                      "triangle p-p ≤ 0.9 V and inside 0.2 V … vdd − 0.3 V so that the current "
                      "sources stay saturated (Colli-Menchi 000:1334: cropped peaks)"),
            CellLimit("linearity", "max", 2.0, "%",
                      "max deviation from straight lines over the middle 80 % of each ramp ≤ 2 % "
                      "of p-p: the modulator's gain error along the ramp"),
            CellLimit("symmetry", "range", (0.45 / 0.55, 0.55 / 0.45), "",
                      "ramp-up/ramp-down time ratio within 45/55 … 55/45, i.e. clk duty 45–55 % "
                      "(a clock spec for the controller).  The PWM itself stays linear with any "
                      "ratio as long as the ramps are straight: both BD legs meet the same "
                      "triangle, so an asymmetric carrier only shifts the pulses' centres"),
            CellLimit("mc_coverage", "min", 1.0, "",
                      "Monte Carlo (mismatch, tt): fraction of samples whose untrimmed frequency "
                      "can be brought inside the carrier row by a code; all must be"),
        ]
