"""Loop integrator of the two bridge legs: one fully differential OTA with CMFB, the R_in/R_fb
networks on res_high_po_1p41, C_int on cap_mim_m3_2, a VDD/2 common-mode reference.

    .subckt integrator ina inb fba fbb outa outb vcm ibias vdd vss
        ina, inb   audio inputs of leg a / leg b, each through its R_in to the summing node vga /
                   vgb.  Common mode must be near VDD/2 (AC-coupled inputs self-bias through R_fb
                   to the bridge's D·VDD; the OTA input range is ≈ 0.55 … VDD−0.6 V)
        fba, fbb   switching outputs of leg a / leg b, each through its R_fb to vga / vgb
        outa, outb integrator outputs to the PWM comparators (outa = −∫(ina/R_in + fba/R_fb)/C_int
                   around the common mode vcm; outb likewise); common mode held at vcm by the CMFB
        vcm        common-mode reference of the outputs.  Default (vcm_internal): an on-chip VDD/2
                   made by two diode pfets — an output, gate loads only (~nA source).  With
                   vcm_internal=False it is an input (gate loads only): connect the triangle's
                   centre, so that the idle duty is 50 % whatever the triangle's position
        ibias      unit bias current input: the bias cell SOURCES i_unit = 0.5 µA into this pin
                   (bias.ibp_int); terminated in an nfet diode, the pin sits at one V_GS
        vdd, vss   supply; vss is also the substrate of the resistors

Architecture: one fully differential OTA (two-stage Miller, nfet input pair, pfet loads driven by a
CMFB that averages the outputs through two res_high_po_1p41 and compares with vcm in one nfet
pair, pfet common-source second stages, nulling Rz) — the topology chosen in
chimed/hand/psrr.py (TOPOLOGY = "fd": the supply ripple enters as common mode, so the resistor
network needs 0.012 mm² instead of 0.19 mm² for the PSRR yield).  Against two single-ended
integrators it also saves one input stage of current, and its differential offset and noise are
those of ONE input stage (two single-ended OTAs add theirs in quadrature); the price is the CMFB
loop, whose loop gain and phase margin the bench measures like the differential loop's.
The nfet input pair: pfet_01v8 needs |V_GS| ≈ 0.9–1.1 V at sub-µA for L ≥ 1 µm (measured), no
headroom at a VDD/2 common mode on 1.62 V.  The pfet loads are current sources (not a mirror):
long-L, strong inversion, so their mismatch adds little offset; the second stages need not match
them because the CMFB absorbs any current imbalance.

Resistors follow the PSRR analysis: R_in = n_par strings of s_in segments, R_fb = n_par strings of
s_fb segments of the SAME segment, so R_fb/R_in = s_fb/s_in exactly (heads and sheet cancel); each
segment is its own instance (`mult` does not divide R in ngspice — measured).
"""
from __future__ import annotations

import json
import math
from functools import lru_cache

from ..paths import REPORTS
from ..render import render
from ..spec import Spec
from . import Cell, CellLimit, check_no_ideal
from .driver import fet

RES_W = 1.41
CAP_UNIT_MAX_UM = 30.0            # side of one C_int unit (an array of equal squares)
SWING_MARGIN = 0.1                # V beyond the triangle's peaks the integrator must reach
# Start values of the brief, replaced by chimed/hand when its analysis gives them
FALLBACK = {"r_in": 100e3, "c_int": 10e-12, "dc_gain_db": 60.0, "gbw_hz": 5e6, "v_tri_pp": 0.6}
K_B = 1.380649e-23


@lru_cache(maxsize=8)
def _hand(config: str, file: str) -> tuple:
    from ..spec import load
    spec = load(file)
    out, src = dict(FALLBACK), {k: "brief start value" for k in FALLBACK}
    try:
        from ..hand import ota as hota
        ld = hota.loop_design(spec)
        for k in ("r_in", "c_int", "v_tri_pp"):
            if k in ld:
                out[k], src[k] = float(ld[k]), "chimed/hand/ota.py loop_design()"
    except (ImportError, AttributeError, KeyError, TypeError, ValueError):
        pass
    # the OTA spec and the idle-mismatch limits need the hand analysis's simulations: take them
    # from its committed report (reports/hand/<config>.json, 'derived'), the light accessor
    hj = REPORTS / "hand" / f"{config}.json"
    if hj.exists():
        der = json.loads(hj.read_text()).get("derived", {})
        o, bd = der.get("ota", {}), der.get("bd", {})
        for k, key in (("dc_gain_db", "dc_gain_db"), ("gbw_spec_hz", "gbw_hz"),
                       ("gbw_knee_hz", "knee_gbw_hz")):
            if key in o:
                out[k], src[k] = float(o[key]), f"reports/hand/{config}.json ota.{key}"
        if "knee_gbw_hz" in o:
            out["gbw_hz"] = float(o["knee_gbw_hz"])
            src["gbw_hz"] = (f"reports/hand/{config}.json ota.knee_gbw_hz (the 1-dB THD knee; "
                             f"the hand spec adds ×{o.get('margin_gbw', 2):g}: "
                             f"{float(o.get('gbw_hz', 0)) / 1e6:g} MHz, see the report)")
        for k in ("max_offset_v", "max_delay_mismatch_s", "r_on_assumed"):
            if k in bd:
                out[k], src[k] = float(bd[k]), f"reports/hand/{config}.json bd.{k}"
    net = None
    try:
        from .. import kit
        from ..hand import psrr
        d = psrr.analyze(spec, kit.characterize(), r_in=out["r_in"]).derived
        net = {"n_par": int(d["input_units"]), "s_in": int(d["unit_series_segments"]),
               "s_fb": int(d["feedback_series_segments"]), "unit_l": float(d["unit_length_um"]),
               "sigma_ratio": float(d["sigma_ratio"])}
        src["network"] = "chimed/hand/psrr.py analyze()"
    except (ImportError, AttributeError, KeyError, TypeError, ValueError):
        src["network"] = "fallback: spec.design.input_units parallel strings of one segment"
    if net is None:
        n = int(spec.design.get("input_units", 8))
        s_fb = round(spec.gain)
        net = {"n_par": n, "s_in": 1, "s_fb": s_fb,
               "unit_l": res_unit_length(n * out["r_in"]), "sigma_ratio": math.nan}
    out.update(net)
    return tuple(sorted(out.items())), tuple(sorted(src.items()))


def hand_values(spec: Spec) -> tuple[dict, dict]:
    vals, src = _hand(spec.config, str(spec.file))
    return dict(vals), dict(src)


def res_unit_length(r_unit: float) -> float:
    """Length of one res_high_po_1p41 of value r_unit at tt/27 °C from the kit's fitted line
    R = R_sheet·l/1.41 + R_end."""
    from .. import kit
    k = kit.characterize()
    return (r_unit - k.res_end()) * RES_W / k.res_sheet()


def cap_units(c: float) -> tuple[int, float]:
    """(count, side) of equal square cap_mim_m3_2 units giving c (kit area + perimeter)."""
    from .. import kit
    k = kit.characterize()
    ca, cp = k.cap_density(), k.cap_perimeter()
    cmax = ca * CAP_UNIT_MAX_UM ** 2 + cp * 4 * CAP_UNIT_MAX_UM
    n = max(1, math.ceil(c / cmax - 1e-9))
    cu = c / n
    s = (-4 * cp + math.sqrt(16 * cp * cp + 4 * ca * cu)) / (2 * ca)  # ca·s² + 4·cp·s = cu
    return n, round(s, 3)


def noise_limit(spec: Spec) -> float:
    """Input-referred noise (rms, 20 Hz–20 kHz, differential) allowed: one tenth of the THD+N
    budget at the THD row's 0.85 FS (THD limit × 0.85·FS/√2), i.e. 20 dB below it."""
    thd = spec.rows["thd"].limit_si
    return 0.1 * thd * 0.85 * spec.full_scale_v / math.sqrt(2)


class Integrator(Cell):
    name = "integrator"
    template = "spice/integrator.spice.j2"
    pins = ("ina", "inb", "fba", "fbb", "outa", "outb", "vcm", "ibias", "vdd", "vss")

    def default_params(self, spec: Spec) -> dict:
        h, _ = hand_values(spec)
        n_c, c_w = cap_units(h["c_int"])
        return {
            # loop values (documentation + limits)
            "r_in": h["r_in"], "c_int": h["c_int"], "i_unit": 0.5e-6,
            # networks (chimed/hand/psrr.py)
            "n_par": h["n_par"], "s_in": h["s_in"], "s_fb": h["s_fb"],
            "unit_l": round(h["unit_l"], 3), "n_c": n_c, "c_w": c_w,
            # nfet bias unit (2/4 µm): the ibias diode has m_b units, so a unit carries
            # i_unit/m_b; tail m_tail units, second-stage sinks m_sink units each, CMFB tail m_cm.
            # m_sink 8 (was 6): in the BD loop near the signal peaks an output sinks its R_fb and
            # R_in currents through C_int at once, more than 3 µA: the class-A sinks slewed, the
            # summing nodes lost the virtual ground and the output CM rippled (system THD)
            # m_cd: units into the CMFB diode mcd beside ms1's current (see the CMFB below)
            "wu_n": 2.0, "l_bias": 4.0, "m_b": 1, "m_tail": 6, "m_sink": 8, "m_cm": 1, "m_cd": 1,
            # width factor of the tail device alone (1; a planted fault mis-sizes it)
            "tail_scale": 1.0,
            # input pair (weak inversion: gm/I high; large area for offset and 1/f noise)
            "w_in": 48.0, "l_in": 4.0, "nf_in": 12,
            # pfet loads M3/M4: fingers of w_cd x l_ld, as the nf_cd fingers of the CMFB diode mcd,
            # so many that they carry half the tail when the CMFB pair is balanced
            # (load_fingers).  0.7/2.8 µm (was 1/4, the same W/L): the fingers' gates and wiring
            # are the capacitance of cmc, the CMFB's inner node; half the area raises its pole
            # and, at the same current density, the loads' part of the offset grows by √2
            # (σ 0.88 → 1.2 mV against the limit 1.66 mV; the report's MC figures)
            "l_ld": 2.8, "w_cd": 0.7, "nf_cd": 3,
            # second stages
            "w_p2": 20.0, "l_p2": 1.0, "nf_p2": 4,
            # Miller compensation (per side): MIM cc_w², nulling res_high_po_1p41 of rz_l µm
            # (160: with the m_sink 8 second stage, rz_l 200 put the loop's unity gain at
            # ~20 MHz with 26–48° of phase margin over the corners; 160 gives 8–10 MHz, ~70°)
            "cc_w": 18.0, "rz_l": 160.0,
            # CMFB: averaging resistors (res_high_po_1p41, µm each) with feed-forward MIM, pair
            # w_cm/l_cm 8/2 (was 1/8): in the core vcm is the triangle's centre (≈ 0.72–0.75 V
            # at tt), where the 1/8 pair's V_GS left its tail nfet in triode (tail node ≈ 70 mV)
            # and the output CM 30 mV above vcm; the wider, shorter pair keeps it in saturation.
            # rcm_l 1100 / ccm_w 17 (were 2200 / 10): the pole of cms (R_cm/2 with the pair's gate
            # and the resistors' own capacitance) sat inside the CM loop's band; ccm loads each
            # output differentially (the OTA's GBW fell to 6.6 MHz at ccm 20, limit 7 MHz),
            # halving R_cm costs only DC gain (74 dB against 51).  Issue 34's trials: README
            "rcm_l": 1100.0, "ccm_w": 17.0, "w_cm": 8.0, "l_cm": 2.0, "nf_cm": 1,
            # VDD/2 reference: two diode pfets, decoupling MIM to vdd and vss.  vcm_internal =
            # False leaves it out: vcm becomes an input (e.g. the triangle's centre)
            "vcm_internal": True, "w_ref": 1.0, "l_ref": 8.0, "cref_w": 20.0,
            # THD study options (chimed/benches/loop_study.py, reports/studies/): off, and not
            # drawn (integrator_layout.plan refuses them).  cff_w: a MIM of cff_w² µm² across
            # each R_fb, against R_fb's distributed substrate capacitance; cmx: cancellation of
            # the feedback's common mode (inverters + R_x, R_y segments, R_x + R_y = R_fb)
            "cff_w": 0.0, "cmx": False, "cmx_x": h["s_fb"] // 2,
            "cmx_y": h["s_fb"] - h["s_fb"] // 2,
        }

    # --- derived quantities ---------------------------------------------------------------
    @property
    def ratio(self) -> float:
        return self.params["s_fb"] / self.params["s_in"]

    @property
    def currents(self) -> dict[str, float]:
        """Design branch currents at the unit current (tt): tail, each second stage, CMFB (its
        pair's tail and mcs's fixed share of the diode)."""
        p = self.params
        iu = p["i_unit"] / p["m_b"]
        return {"tail": iu * p["m_tail"], "stage2": iu * p["m_sink"],
                "cmfb": iu * (p["m_cm"] + p["m_cd"])}

    def load_fingers(self) -> int:
        """Fingers of each pfet load, each a copy of one of the nf_cd fingers of the CMFB diode
        mcd.  At balance mcd carries half the CMFB tail (ms1) and mcs's m_cd units, a load half
        the input tail: nf_cd·(m_tail/2)/(m_cm/2 + m_cd) fingers, which must be whole."""
        p = self.params
        q = p["nf_cd"] * (p["m_tail"] / 2) / (p["m_cm"] / 2 + p["m_cd"])
        if abs(q - round(q)) > 1e-9 or round(q) < 1 or p["m_cd"] < 1:
            raise ValueError(f"integrator: load fingers nf_cd·(m_tail/2)/(m_cm/2 + m_cd) = {q:g} "
                             f"(nf_cd={p['nf_cd']}, m_tail={p['m_tail']}, m_cm={p['m_cm']}, "
                             f"m_cd={p['m_cd']}) must be whole, with m_cd ≥ 1")
        return round(q)

    def netlist(self) -> str:
        p = dict(self.params)
        p["nf_ld"], p["w_ld"] = self.load_fingers(), self.load_fingers() * p["w_cd"]
        from .comparator import scaled_wl
        p["w_tail"], p["l_tail"] = scaled_wl(p["wu_n"] * p["m_tail"], p["l_bias"], p["tail_scale"])
        p["nf_tail"] = max(1, min(p["m_tail"], int(p["w_tail"] / p["wu_n"])))
        text = render(self.template, name=self.name, pins=self.pins, fet=fet, **p)
        check_no_ideal(text, self.name)
        return text

    def describe(self) -> str:
        p = self.params
        cur = self.currents
        return (f"Fully differential two-stage Miller OTA with resistive-averaging CMFB; "
                f"nfet pair {p['w_in']:g}/{p['l_in']:g} µm, pfet loads "
                f"{self.load_fingers() * p['w_cd']:g}/{p['l_ld']:g} µm, "
                f"second stages pfet {p['w_p2']:g}/{p['l_p2']:g} µm; currents at tt (unit "
                f"{p['i_unit'] * 1e6:g} µA): tail {cur['tail'] * 1e6:g} µA, each second stage "
                f"{cur['stage2'] * 1e6:g} µA, CMFB {cur['cmfb'] * 1e6:g} µA.  Cc = MIM "
                f"{p['cc_w']:g}² µm², Rz = res_high_po_1p41 {p['rz_l']:g} µm.  Per leg R_in = "
                f"{p['n_par']}×{p['s_in']} segments, R_fb = {p['n_par']}×{p['s_fb']} segments of "
                f"{p['unit_l']:g} µm; C_int = {p['n_c']} MIM of {p['c_w']:g}² µm².  VDD/2: two "
                f"diode pfets {p['w_ref']:g}/{p['l_ref']:g} µm in their own wells.")

    def swing_limits(self, vdd: float) -> tuple[float, float]:
        """(highest allowed low end, lowest allowed high end) of the output swing."""
        h, _ = hand_values(self.spec)
        half = h["v_tri_pp"] / 2 + SWING_MARGIN
        return vdd / 2 - half, vdd / 2 + half

    def limits(self) -> list[CellLimit]:
        s = self.spec
        h, src = hand_values(s)
        p = self.params
        tau = p["r_in"] * p["c_int"]
        v_lo, v_hi = self.swing_limits(s.supply_nom)
        return [
            CellLimit("dc_gain", "min", h["dc_gain_db"], "dB",
                      f"OTA DC gain spec ({src['dc_gain_db']})"),
            CellLimit("gbw", "min", h["gbw_hz"], "Hz",
                      f"OTA GBW spec with the integrator as load ({src['gbw_hz']})"),
            CellLimit("phase_margin", "min", 50.0, "deg",
                      "differential loop of the integrator (loop broken at the OTA inputs): "
                      "45° plus 5° for layout parasitics, no ringing on the carrier's edges"),
            *cm_limits(s),
            CellLimit("current", "max", s.budget_current["integrator"], "A",
                      "budget.idle_current.integrator (whole cell: OTA, CMFB, reference), "
                      "bias current at the bias cell's PTAT value of the corner"),
            CellLimit("swing_low", "max", v_lo, "V",
                      f"output must reach the triangle's valley VDD/2 − V_tri/2 minus "
                      f"{SWING_MARGIN:g} V (ripple at full modulation), V_tri = "
                      f"{h['v_tri_pp']:g} V p-p ({src['v_tri_pp']}); limit at the corner's VDD"),
            CellLimit("swing_high", "min", v_hi, "V",
                      "output must reach the triangle's peak VDD/2 + V_tri/2 plus "
                      f"{SWING_MARGIN:g} V; limit at the corner's VDD"),
            CellLimit("tau_max", "max", 1.2 * tau, "s",
                      f"R_in·C_int within ±20 % of the hand design {tau * 1e6:.3g} µs "
                      f"({src['r_in']}, {src['c_int']}): the loop's unity-gain frequency (carrier/5) "
                      "and the THD/stability margins of chimed/hand/ota.py assume it"),
            CellLimit("tau_min", "min", 0.8 * tau, "s", "as tau_max"),
            CellLimit("noise", "max", noise_limit(s), "V",
                      "differential input-referred noise 20 Hz–20 kHz ≤ 1/10 of the THD+N budget "
                      "at 0.85 FS (THD row × 0.85·FS/√2): 20 dB below"),
            CellLimit("vcm_error", "max", 0.02, "V/V",
                      "|vcm/VDD − 1/2| ≤ 2 %: the idle duty is the output common mode over the "
                      "triangle; 2 % of VDD costs 4 % of the modulation headroom of one side"),
            CellLimit("offset_sigma", "max", offset_sigma_limit(s), "V",
                      "σ of the differential input offset: the mean supply current it costs with "
                      "the speaker load, (1+k)²σ²·R_tot/(R_L²·VDD_min) (chimed/hand/bd.py's "
                      "model), stays within the idle-current row minus the block budgets"),
            CellLimit("ratio_diff_sigma", "max", psrr_sigma_limit(s), "",
                      "σ of (k_a − k_b)/k between the legs ≤ the PSRR analysis's σ_ε ×1.25 "
                      "(chimed/hand/psrr.py sized the segments for the PSRR yield with it)"),
            CellLimit("ratio_mean", "max", 0.002, "",
                      "|mean R_fb/R_in / gain − 1| ≤ 0.2 %: the closed-loop gain"),
        ]


def cm_limits(spec: Spec) -> list[CellLimit]:
    """The CMFB loop's limits from the spec (stability.cm_loop; chimed/benches/cmloop.py)."""
    cm = spec.cm_loop
    if cm is None:
        raise ValueError(f"{spec.file}: no stability.cm_loop: the CM loop's limits are the "
                         f"spec's (phase_margin_min, gain_margin_min, step_settle_max, "
                         f"idle_cm_pp_max)")
    why = "stability.cm_loop in the spec (reasons there); Middlebrook probe at the sense gates"
    return [CellLimit("cm_phase_margin", "min", cm["phase_margin_min"], "deg", why),
            CellLimit("cm_gain_margin", "min", cm["gain_margin_min"], "dB", why),
            CellLimit("cm_settle", "max", cm["step_settle_max"], "s",
                      why + "; to ±5 % of the change after a 10 mV step of vcm")]


def offset_sigma_limit(spec: Spec) -> float:
    """σ of the differential input offset allowed by the idle-current margin (table row minus the
    sum of the block budgets), averaged over the Monte Carlo population.  An input offset V_os
    appears at the bridge output as (1+k)·V_os; with the speaker (R_L + 33 µH) the supply then
    delivers V_out²·R_tot/(R_L²·VDD) (chimed/hand/bd.py, R_tot = R_L + 2·r_on), so
    E[I] = (1+k)²·σ²·R_tot/(R_L²·VDD_min) ≤ margin."""
    margin = spec.rows["idle_current"].limit_si - sum(spec.budget_current.values())
    margin = max(margin, 0.5e-6)
    h, _ = hand_values(spec)
    r_tot = spec.load_ohm + 2 * h.get("r_on_assumed", 0.5)
    k = spec.gain
    return math.sqrt(margin * spec.load_ohm ** 2 * spec.supply_min / r_tot) / (1 + k)


def psrr_sigma_limit(spec: Spec) -> float:
    """1.25 × the σ of (k_a − k_b)/k the PSRR analysis predicts for the chosen network (the
    margin covers the 40-sample estimate's spread); 0.1 % if the analysis is absent."""
    h, _ = hand_values(spec)
    s = h.get("sigma_ratio", math.nan)
    return 1.25 * s if math.isfinite(s) else 1e-3
