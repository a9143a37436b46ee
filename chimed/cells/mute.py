"""Mute / soft-start attenuator in the audio input, before the integrator's input resistors.

    .subckt mute inp inn outp outn cm ramp3 ramp2 ramp1 ramp0 mute vdd vss
        inp inn     differential audio input (around cm)
        outp outn   to the integrator's input resistors R_in (each to a virtual ground at cm)
        cm          common-mode reference (bottom of both ladders)
        ramp3..0    the controller's soft-start code, binary, 0 = fully muted … 15 = full gain
                    (rtl/README.md)
        mute        1 = muted whatever the code (the controller holds it high in IDLE, FAULT and
                    during the ramp; code 0 is muted too)
        vdd vss     supply of the decoder and the transmission gates

Per side a resistor ladder of res_high_po_1p41 from the input (top, code 15) to cm (bottom,
code 0 = mute) with 16 taps; one transmission gate per tap to the output, selected by a 4→16
decoder of the code (forced to 0 by `mute`).  Steps are **dB-linear**, 3 dB per code (code k:
−3·(15−k) dB, code 1 = −42 dB, code 0 = cm): loudness is perceived logarithmically, so equal dB
steps make a smooth fade; linear steps would be inaudibly fine at the top and leave a −23.5 dB
jump to mute at the bottom.  The taps are placed for the loaded gain (Thevenin resistance of
the tap into R_in), each segment is one resistor (mult in parallel where it is short) whose body is
at least its head resistance, so that the ratios — hence the attenuation — move little with the
sheet and head resistances' different temperature coefficients.  With the input at cm (no signal) no current flows: the cell's idle
current is the decoder's leakage (decoder logic at L = 0.25 µm for it).

Transmission gates: the signal sits at cm = V_DD/2, the worst point for a CMOS switch at
1.62 V and −40 °C (both devices near threshold, body effect adding ~0.2 V).  With rail-tied
bodies the full-form bench measured 0.49 % THD and 3.2 dB code error at ss/1.62 V/−40 °C, so the
bodies follow the signal.  ``body_mode``:

* ``"shared"`` (default): per side ONE isolated p-well (deep n-well) holds all 16 nfets and ONE
  n-well all 16 pfets.  The p-well sits at min(in, cm), the n-well at max(in, cm), each set by
  a cross-coupled pair of minimum fets inside the well (sna/snb, spa/spb: gate cm / gate in).
  Every tap and the output lie between in and cm, so no source/drain junction is ever forward
  biased (a forward-biased junction of an off gate leaked enough at 125 °C to shift the low
  codes by 0.7 dB), and the body effect is at most |in − cm| (full scale: 0.225 V) instead of
  V_DD/2.  4 wells per cell instead of 64, and 8 selector fets instead of 128 body switches.
* ``"switched"`` (the former design): each gate's bodies switched, to its tap while selected and
  to the rails while off, every pfet in its own n-well and every nfet in its own isolated p-well
  (64 wells: most of the former layout's 0.044 mm²).  Kept for comparison; the layout draws
  ``"shared"`` only.

At the hard corners (ss/sf/fs 1.62 V −40 °C, ss 1.62 V 125 °C, ff 1.98 V 125 °C) the bench
measured the two modes alike: largest code error 0.348 dB shared against 0.343 dB switched
(ss/−40 °C), THD at code 15 0.0080 % for both (ss/−40 °C, limit 0.01 %: the 400 µm code-15 gate
is what holds it; 200 µm gave 0.016 %, so its width stays), mute depth ≥ 97 dB (ss/125 °C).
The code-15 gate is 400 µm wide (R_on ≪ R_in).
"""
from __future__ import annotations

import math
from fractions import Fraction

from ..render import render
from ..spec import Spec
from . import Cell, CellLimit, check_no_ideal
from .driver import fet

STEP_DB = 3.0
N_CODES = 16
RES_W = 1.41


def r_in_integrator() -> float:
    """The integrator's input resistor per leg (chimed/hand/ota.py), the attenuator's load."""
    try:
        from ..hand.ota import R_IN
        return float(R_IN)
    except ImportError:  # pragma: no cover - the hand analysis is part of the tree
        return 200e3


def target_gain(code: int) -> float:
    return 0.0 if code == 0 else 10 ** (-STEP_DB * (N_CODES - 1 - code) / 20)


def tap_fractions(r_lad: float, r_load: float) -> list[float]:
    """Tap positions a_k (0 = cm … 1 = input) so that the loaded gain is the target:
    g = a·R_L/(R_L + R_lad·a(1−a))  →  g·R_lad·a² + (R_L − g·R_lad)·a − g·R_L = 0."""
    out = [0.0]
    for k in range(1, N_CODES):
        g = target_gain(k)
        if k == N_CODES - 1:
            out.append(1.0)
            continue
        b = r_load - g * r_lad
        a = (-b + math.sqrt(b * b + 4 * g * g * r_lad * r_load)) / (2 * g * r_lad)
        out.append(a)
    return out


def segment_geometry(r: float, r_sheet: float, r_end: float, grid: float = 0.01
                     ) -> tuple[float, int]:
    """(length µm, count in parallel) of one res_high_po_1p41 segment of resistance r.

    mult (parallel segments) keeps the body at least as large as the head resistance, so that
    every segment is body-dominated: the sheet and head resistances drift differently with
    temperature (kit: sheet +9 %, head +2 % from −40 to 125 °C), and the ladder's ratios — the
    attenuation — only stay put when all segments have similar body/head shares."""
    mult = max(1, math.ceil(2 * r_end / r))
    l = (r * mult - r_end) * RES_W / r_sheet
    return round(round(max(l, grid) / grid) * grid, 6), mult


def design_ladder(r_lad: float, r_load: float, r_sheet: float, r_end: float
                  ) -> list[tuple[float, int]]:
    a = tap_fractions(r_lad, r_load)
    return [segment_geometry(r_lad * (a[k] - a[k - 1]), r_sheet, r_end)
            for k in range(1, N_CODES)]


def segment_r(seg: tuple[float, int], r_sheet: float, r_end: float) -> float:
    l, m = seg
    return (r_sheet * l / RES_W + r_end) / m


def loaded_gains(segments: list[tuple[float, int]], r_sheet: float, r_end: float,
                 r_load: float, shorted=()) -> list[float]:
    """Gain per code from the drawn ladder (closed form, TG resistance neglected)."""
    r = [0.0 if k in shorted else segment_r(sg, r_sheet, r_end)
         for k, sg in enumerate(segments, 1)]
    tot = sum(r)
    out = [0.0]
    for k in range(1, N_CODES):
        lo = sum(r[:k])
        a = lo / tot
        rth = lo * (tot - lo) / tot
        out.append(a * r_load / (r_load + rth))
    return out


class Mute(Cell):
    name = "mute"
    template = "spice/mute.spice.j2"
    pins = ("inp", "inn", "outp", "outn", "cm", "ramp3", "ramp2", "ramp1", "ramp0", "mute",
            "vdd", "vss")

    def default_params(self, spec: Spec) -> dict:
        from .. import kit
        k = kit.characterize()
        r_lad = 40e3
        r_load = r_in_integrator()
        rs, re = k.res_sheet(), k.res_end()
        return {"r_lad": r_lad, "r_load": r_load, "r_sheet": rs, "r_end": re,
                "segments": design_ladder(r_lad, r_load, rs, re), "shorted": [],
                "w_tg": 4.0, "w_tg_top": 400.0, "l": 0.15, "l_logic": 0.25,
                "body_mode": "shared", "w_sel": 1.0}

    def netlist(self) -> str:
        p = dict(self.params)
        # ladder: tap nodes t0 = cm … t15 = input; a shorted segment merges its two nodes
        segs = []
        for side in ("p", "n"):
            nodes = ["cm"]
            for k in range(1, N_CODES):
                top = f"in{side}" if k == N_CODES - 1 else f"t{side}{k}"
                if k in p["shorted"]:
                    if k == N_CODES - 1:
                        raise ValueError("the top segment cannot be shorted by renaming nodes; "
                                         "short a lower one")
                    nodes.append(nodes[-1])
                    continue
                l, mult = p["segments"][k - 1]
                # parallel segments as separate instances: the kit subcircuit's `mult`
                # parameter does not divide the resistance in ngspice (measured: l = 1.56 µm
                # gives 637 Ω with mult = 1 and with mult = 2)
                for j in range(mult):
                    segs.append((f"r{side}{k}_{j}", top, nodes[-1], l))
                nodes.append(top)
            p[f"taps_{side}"] = nodes
        text = render(self.template, name=self.name, pins=self.pins, fet=fet,
                      resistors=segs, n_codes=N_CODES,
                      literals=[[("g" if (k >> i) & 1 else "gb") + str(i) for i in range(4)]
                                for k in range(N_CODES)], **p)
        check_no_ideal(text, self.name)
        return text

    def design_gains(self) -> list[float]:
        p = self.params
        return loaded_gains(p["segments"], p["r_sheet"], p["r_end"], p["r_load"], p["shorted"])

    def limits(self) -> list[CellLimit]:
        s = self.spec
        return [
            CellLimit("mute_atten", "min", 60.0, "dB",
                      "brief: attenuation at mute ≥ 60 dB (code 0 and mute = 1)"),
            CellLimit("step_error", "max", 0.5, "dB",
                      f"each code within ±0.5 dB of −{STEP_DB:g}·(15−k) dB: every step stays "
                      "between 2 and 4 dB, a smooth monotonic fade"),
            CellLimit("step_min", "min", 1.0, "dB", "monotonic: each code ≥ 1 dB louder than the "
                      "one below"),
            CellLimit("thd", "max", 0.01, "%",
                      "attenuator alone at code 15, full scale, 1 kHz: ≤ 1/10 of the thd row "
                      "(0.1 %), which is the whole amplifier's"),
            CellLimit("idle_current", "max", s.budget_current["mute"], "A",
                      "budget.idle_current.mute"),
        ]
