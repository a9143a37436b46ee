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

Per side a **two-stage cascade with binary-tree selection driven directly by the code bits**
(no decoder): stage A (coarse, from the input) is a 40 kΩ res_high_po_1p41 ladder with taps at
≈ 0 / −12 / −24 / −36 dB, selected by a 2-level tree of transmission gates (RAMP2 at the taps,
RAMP3 next: 3 two-way muxes, 6 gates); its output feeds stage B (fine), a 100 kΩ ladder with
taps at ≈ 0 / −3 / −6 / −9 dB, selected by RAMP0 and then by sh / sl (RAMP1 and its complement,
both off when muted) into R_in.  A wide bypass gate in → out carries code 15 (code 15 AND NOT
mute; the tree's output level is then off, so the full-gain signal passes ONE switch and no
nonlinear tree path hangs on the output), a shunt gate out → cm is on when muted or at code 0
(the tree's output level is then off too: ≥ 60 dB off-isolation).  Steps are **dB-linear**,
3 dB per code (code k: −3·(15−k) dB, code 1 = −42 dB, code 0 = muted): loudness is perceived
logarithmically, so equal dB steps make a smooth fade.  114 FETs (56 in the gates, 8 well
selectors, 50 logic) and 8 ladder segments per side (drawn as 15 pieces of ≤ L_MAX µm in series:
the ladders then fold into rows as narrow as the switch rows) instead of 264 FETs and 52
resistors: the core loses ~150 of its ~850 device instances.

Tap positions are solved numerically for the loaded network (``solve_ladders``: stage A's tap
as a Thevenin source through two gates into stage B's ladder, whose tap drives R_in through two
more; nominal gate resistance R_ON_W / W; least squares, then minimax over codes 1–14):
the two stages do not separate exactly — stage B's input impedance depends on its tap (R_in
hangs across more of it at the top tap), so a stage A tap sees a code-dependent load — and the
best compromise leaves ±0.11 dB at tt (independent of R_B to first order: it scales with stage
A's Thevenin resistance over R_in).  ``cascade_gain`` is the closed form; the cell test checks
it against a separate nodal analysis and against the simulation.

Choices, by measurement (DC bench at full scale, the hard corners ss/sf/fs 1.62 V −40 °C, ss
1.62 V 125 °C, ff 1.98 V 125 °C):

* Gate resistance is what limits the steps: R_on·W of a gate at the signal's cm ± 0.225 V is
  1.5–7.9 kΩ·µm at tt/27 °C but up to 114 kΩ·µm at ss/1.62 V/−40 °C (near cm + 0.11 V both
  devices sit at threshold).  Stage A's gates work into stage B's ladder (67–95 kΩ), stage B's
  into R_in: tree gates of 16 µm gave a worst code error of 0.45 dB (sf/−40 °C, code 14), 24 µm
  0.26 dB, 32 µm 0.25 dB (the fit residual dominates): 24 µm.
* Stage B's ladder: 100 kΩ so that it loads stage A little (the input sees 40 kΩ ∥ 100 kΩ ∥
  R_in ≈ 25 kΩ at code 15 — the former design 40 kΩ ∥ R_in = 33 kΩ —, ≈ 38–40 kΩ at codes
  0–11).  res_xhigh_po (2 kΩ/□, 6× less area) was tried and dropped: its model's body resistor
  is a behavioural expression whose temperature coefficient ngspice does not apply (measured:
  the same resistance from −40 to 125 °C, while the model card says −2.5e-3/K), and with it the
  DC operating point at ss/1.62 V/125 °C, code 9, converged to a non-physical solution (a node
  at 170 V, the code 28 dB off).
* Bypass 400 µm: the THD at code 15 is the bypass gate's R_on modulation against R_in: 0.0082 %
  at ss/1.62 V/−40 °C with 400 µm (limit 0.01 %; the former design's 200 µm gave 0.016 %).
  With the tree's output level left on at code 15 beside the bypass, THD was 0.016 % at 400 µm:
  the nonlinear tree path loads the output, so sh is also off at code 15.
* Shunt 4 µm: with the tree's output level off, the output's only paths are off gates; the
  shunt holds it at cm even with no virtual ground behind R_in (integrator off): mute depth
  ≥ 96 dB (ss/1.62 V/125 °C).

The taps are placed for the loaded gain; each segment is a res_high_po_1p41 whose body is at
least its head resistance (``segment_geometry``), so that the ratios move little with the sheet
and head resistances' different temperature coefficients.  With the input at cm (no signal) no
current flows: the idle current is the logic's leakage (L = 0.25 µm).  Noise at code 15: the
signal passes the bypass gate only (R_on ≈ 9 Ω at tt, ≤ 290 Ω at ss/−40 °C) and the ladders
hang on the (ideal or low-impedance) source side: the network adds at most 290 Ω / 200 kΩ, i.e.
+0.006 dB, to R_in's own thermal noise (+0.0002 dB at tt).

Transmission gates: the signal sits at cm = V_DD/2, the worst point for a CMOS switch at
1.62 V and −40 °C (both devices near threshold, body effect adding ~0.2 V), so the bodies
follow the signal.  ``body_mode`` ``"shared"`` (the only one): per side ONE isolated p-well (deep
n-well) holds all nfets of the side and ONE n-well all its pfets.  The p-well sits at min(in, cm),
the n-well at max(in, cm), each set by a cross-coupled pair of minimum fets inside the well
(sna/snb, spa/spb: gate cm / gate in).  Every node of a side (taps, tree nodes, output) lies
between in and cm, so no source/drain junction is ever forward biased, and the body effect is
at most |in − cm| (full scale: 0.225 V).  The former design's per-gate switched bodies (64
wells) measured alike at the hard corners (0.348 dB against 0.343 dB largest code error) and
were dropped with the decoder.
"""
from __future__ import annotations

import math

import numpy as np

from ..render import render
from ..spec import Spec
from . import Cell, CellLimit, check_no_ideal
from .driver import fet

STEP_DB = 3.0
N_CODES = 16
RES_W = 1.41
N_TAPS = 4                      # taps per stage (2-level binary tree)
COARSE_DB = 4 * STEP_DB         # stage A tap spacing (RAMP3 RAMP2)
# R_on·W (Ω·µm) of one transmission gate (nfet + pfet of equal W, L 0.15, bodies as in
# body_mode "shared") at tt / 27 °C, averaged over the DC bench's signal range (cm ± the
# full-scale half amplitude, both sides): the nominal switch resistance the taps are solved
# with.  Measured (ngspice, combined models): 1.5–7.9 kΩ·µm at tt/27 °C; up to 114 kΩ·µm at
# ss/1.62 V/−40 °C near cm + 0.11 V (both devices near threshold).
R_ON_W = 3.6e3
R_LAD_B = 100e3   # stage B ladder (Ω)
L_MAX = 60.0      # longest drawn resistor piece (µm): longer segments are split in series
W_A = 24.0        # stage A tree gates (µm, nfet and pfet each)
W_B = 24.0        # stage B tree gates
W_BY = 400.0      # bypass gate (code 15)
W_SH = 4.0        # shunt gate (muted)


def r_in_integrator() -> float:
    """The integrator's input resistor per leg (chimed/hand/ota.py), the attenuator's load."""
    try:
        from ..hand.ota import R_IN
        return float(R_IN)
    except ImportError:  # pragma: no cover - the hand analysis is part of the tree
        return 200e3


def target_gain(code: int) -> float:
    return 0.0 if code == 0 else 10 ** (-STEP_DB * (N_CODES - 1 - code) / 20)


def code_taps(code: int) -> tuple[int, int]:
    """(stage A tap, stage B tap) of a code, 0 = the stage's top (its input) … 3: stage A tap
    i = 3 − (RAMP3 RAMP2), stage B tap j = 3 − (RAMP1 RAMP0)."""
    return N_TAPS - 1 - (code >> 2), N_TAPS - 1 - (code & 3)


def fractions(seg_r: list[float]) -> list[float]:
    """Tap fractions (0 = top … 3) of a ladder given its segment resistances, cm first."""
    tot = sum(seg_r)
    return [sum(seg_r[:N_TAPS - i]) / tot for i in range(N_TAPS)]


def cascade_gain(ra: list[float], rb: list[float], i: int, j: int, r_load: float,
                 r_sa: float, r_sb: float) -> float:
    """Loaded gain (output current × r_load / input voltage) of the path stage A tap i →
    stage B tap j, closed form: stage A's tap as a Thevenin source (α·v, R_A·α(1−α)) through
    the series resistance r_sa (stage A's two tree gates) into stage B's ladder, whose tap j
    drives r_load through r_sb (stage B's two tree gates).  ra, rb: segment resistances, cm
    first."""
    tot_a, tot_b = sum(ra), sum(rb)
    alpha = fractions(ra)[i]
    beta = fractions(rb)[j]
    r_s = tot_a * alpha * (1 - alpha) + r_sa
    r_up, r_dn, r_o = tot_b * (1 - beta), tot_b * beta, r_sb + r_load
    r_p = r_dn * r_o / (r_dn + r_o)
    z = r_up + r_p
    v_top = alpha * z / (z + r_s)
    return v_top * r_p / (r_up + r_p) / r_o * r_load


def network_gains(ra: list[float], rb: list[float], r_load: float, r_sa: float, r_sb: float,
                  r_by: float) -> list[float]:
    """Gain of every code: 0 at code 0 (shunt), the bypass gate alone at code 15 (the tree
    path beside it is neglected), the cascade otherwise."""
    out = [0.0]
    for k in range(1, N_CODES - 1):
        out.append(cascade_gain(ra, rb, *code_taps(k), r_load, r_sa, r_sb))
    out.append(r_load / (r_load + r_by))
    return out


def solve_ladders(r_a: float, r_b: float, r_load: float, r_sa: float, r_sb: float
                  ) -> tuple[list[float], list[float]]:
    """Segment resistances (cm first) of both ladders so that codes 1–14 hit −3·(15−k) dB in
    the loaded network (least squares on the dB errors over the six tap fractions)."""
    from scipy.optimize import least_squares

    def segs(x):
        fa = [1.0] + list(np.exp(-np.cumsum(np.exp(x[:3]))))     # decreasing fractions
        fb = [1.0] + list(np.exp(-np.cumsum(np.exp(x[3:]))))
        ra = [r_a * (fa[N_TAPS - 1 - m] - (fa[N_TAPS - m] if m else 0.0))
              for m in range(N_TAPS)]
        rb = [r_b * (fb[N_TAPS - 1 - m] - (fb[N_TAPS - m] if m else 0.0))
              for m in range(N_TAPS)]
        return ra, rb

    def err(x):
        ra, rb = segs(x)
        return [20 * math.log10(cascade_gain(ra, rb, *code_taps(k), r_load, r_sa, r_sb)
                                / target_gain(k)) for k in range(1, N_CODES - 1)]

    step_a = math.log(10 ** (COARSE_DB / 20))
    step_b = math.log(10 ** (STEP_DB / 20))
    x0 = [math.log(step_a)] * 3 + [math.log(step_b)] * 3
    sol = least_squares(err, x0, xtol=1e-12, ftol=1e-12)
    # then minimax: the limit is on the largest error
    from scipy.optimize import minimize
    mm = minimize(lambda x: max(abs(e) for e in err(x)), sol.x, method="Nelder-Mead",
                  options={"xatol": 1e-9, "fatol": 1e-9, "maxiter": 20000})
    return segs(mm.x if mm.fun < max(abs(e) for e in err(sol.x)) else sol.x)


def segment_geometry(r: float, r_sheet: float, r_end: float, grid: float = 0.01,
                     l_max: float = L_MAX) -> tuple[float, int, int]:
    """(length µm, count in parallel, count in series) of one res_high_po_1p41 ladder segment
    of resistance r: equal pieces, each with its own two heads.

    mult (parallel pieces) keeps the body at least as large as the head resistance, so that
    every segment is body-dominated: the sheet and head resistances drift differently with
    temperature (kit: sheet +9 %, head +2 % from −40 to 125 °C), and the ladder's ratios — the
    attenuation — only stay put when all segments have similar body/head shares.  A segment
    longer than l_max is split into equal pieces in series (the ladders then fold into rows as
    narrow as the switch rows)."""
    mult = max(1, math.ceil(2 * r_end / r))
    nser = 1
    if mult == 1:
        nser = max(1, math.ceil((r - r_end) * RES_W / r_sheet / l_max - 1e-9))
    l = (r * mult / nser - r_end) * RES_W / r_sheet
    return round(round(max(l, grid) / grid) * grid, 6), mult, nser


def segment_r(seg: tuple[float, int, int], r_sheet: float, r_end: float) -> float:
    l, m, s = seg
    return s * (r_sheet * l / RES_W + r_end) / m


def design_ladders(p: dict) -> tuple[list, list]:
    """Drawn segments (l µm, count in parallel), cm first, of stage A and stage B."""
    ra, rb = solve_ladders(p["r_lad"], p["r_lad_b"], p["r_load"], 2 * R_ON_W / p["w_a"],
                           2 * R_ON_W / p["w_b"])
    return ([segment_geometry(r, p["r_sheet"], p["r_end"]) for r in ra],
            [segment_geometry(r, p["r_sheet"], p["r_end"]) for r in rb])


def loaded_gains(p: dict, r_sheet: float, r_end: float) -> list[float]:
    """Gain per code from the drawn ladders at the given sheet / head resistance (closed form,
    nominal gate resistances R_ON_W / W); a shorted segment counts 0 Ω."""
    ra = [0.0 if f"a{m + 1}" in p["shorted"] else segment_r(s, r_sheet, r_end)
          for m, s in enumerate(p["segments_a"])]
    rb = [0.0 if f"b{m + 1}" in p["shorted"] else segment_r(s, r_sheet, r_end)
          for m, s in enumerate(p["segments_b"])]
    return network_gains(ra, rb, p["r_load"], 2 * R_ON_W / p["w_a"], 2 * R_ON_W / p["w_b"],
                         R_ON_W / p["w_by"])


class Mute(Cell):
    name = "mute"
    template = "spice/mute.spice.j2"
    pins = ("inp", "inn", "outp", "outn", "cm", "ramp3", "ramp2", "ramp1", "ramp0", "mute",
            "vdd", "vss")

    def default_params(self, spec: Spec) -> dict:
        from .. import kit
        k = kit.characterize()
        p = {"r_lad": 40e3, "r_lad_b": R_LAD_B, "r_load": r_in_integrator(),
             "r_sheet": k.res_sheet(), "r_end": k.res_end(), "shorted": [],
             "w_a": W_A, "w_b": W_B, "w_by": W_BY, "w_sh": W_SH, "l": 0.15, "l_logic": 0.25,
             "body_mode": "shared", "w_sel": 1.0}
        p["segments_a"], p["segments_b"] = design_ladders(p)
        return p

    def netlist(self) -> str:
        p = dict(self.params)
        if p["body_mode"] != "shared":
            raise ValueError("mute: body_mode 'shared' only (one isolated p-well and one n-well "
                             "per side, see the module docstring)")
        segs = []
        p["taps_a"], p["taps_b"] = {}, {}
        for side in ("p", "n"):
            for st, top, inner in (("a", f"in{side}", f"a{side}"), ("b", f"f{side}0", f"f{side}")):
                # nodes cm first: cm, tap 3, tap 2, tap 1, top
                names = ["cm"] + [f"{inner}{i}" for i in range(N_TAPS - 1, 0, -1)] + [top]
                nodes = ["cm"]
                for m in range(1, N_TAPS + 1):
                    if f"{st}{m}" in p["shorted"]:
                        if m == N_TAPS:
                            raise ValueError("a ladder's top segment cannot be shorted by "
                                             "renaming nodes; short a lower one")
                        nodes.append(nodes[-1])
                        continue
                    l, mult, nser = p[f"segments_{st}"][m - 1]
                    # parallel pieces as separate instances: the kit subcircuit's `mult`
                    # parameter does not divide the resistance in ngspice (measured: l = 1.56
                    # µm gives 637 Ω with mult = 1 and with mult = 2); series pieces through
                    # inner nodes <tap>_1, <tap>_2 …
                    inner = [nodes[-1]] + [f"{names[m]}_{q}" for q in range(1, nser)] + [names[m]]
                    for q in range(nser):
                        for j in range(mult):
                            segs.append((f"r{st}{side}{m}_{q * mult + j}", inner[q + 1],
                                         inner[q], l))
                    nodes.append(names[m])
                p[f"taps_{st}"][side] = nodes[::-1][:N_TAPS]
        text = render(self.template, name=self.name, pins=self.pins, fet=fet,
                      resistors=segs, **p)
        check_no_ideal(text, self.name)
        return text

    def design_gains(self) -> list[float]:
        p = self.params
        return loaded_gains(p, p["r_sheet"], p["r_end"])

    def input_shunt(self) -> float:
        """Resistance from one input pin to cm through the ladders at code 15 (the path
        through the bypass into R_in not included): stage A's ladder beside stage B's, which
        stage A's tree, resting on its top tap, connects to the input through its two gates.
        The averaged model (chimed/views/vamodel.py) loads the input with it."""
        p = self.params
        ra = sum(segment_r(sg, p["r_sheet"], p["r_end"]) for sg in p["segments_a"])
        rb = sum(segment_r(sg, p["r_sheet"], p["r_end"]) for sg in p["segments_b"]) \
            + 2 * R_ON_W / p["w_a"]
        return ra * rb / (ra + rb)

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
