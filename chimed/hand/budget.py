"""Idle-current and area budget per block, each entry derived and checked against the spec.

The current of each block comes from a stated, first-order design equation whose parameters are
listed in PARAMS (and printed in the report); bridge and driver figures come from bridge.py and
taper.py, the integrator's GBW from ota.py once it exists (else from eq. 3.36 of the reference),
the controller's leakage and cell areas from the sky130_fd_sc_hd liberty file, resistor sheet
values from the PDK's model parameters.  Each block is compared with spec.budget_current /
spec.budget_area; the totals with the idle-current and core-area rows.
"""
from __future__ import annotations

import math
import re
from functools import lru_cache
from pathlib import Path

from ..paths import PDK, REPORTS
from ..results import Figure
from ..spec import Spec
from . import Section

LIB = PDK / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
RES_PARAMS = PDK / "libs.tech" / "combined" / "continuous" / "parameters_res_nom.spice"

# Stated design parameters of the first-order block estimates (SI units).
PARAMS = {
    # oscillator (eq. 3.39): ramp capacitor and swing, two threshold comparators, a threshold ladder
    "osc_c": 2e-12, "osc_dv": 0.6, "osc_ladder_ohm": 2e6,
    # comparators: slew-limited delay t = C_L·(V_DD/2)/I into the next gate; the delay spread
    # over corners is taken as ±50 % of its value; the push-pull output (Fig. 3.44) copies the
    # tail current, so a comparator draws 2× the slewing current
    "cmp_cl": 20e-15, "cmp_delay_spread": 0.5, "cmp_branches": 2, "period_spread": 0.01,
    "oc_delay": 200e-9, "oc_ref_current": 0.5e-6,
    # integrator OTA: one fully differential single-stage (telescopic-cascode) OTA. In the
    # integrator C_int closes the loop around it (feedback factor ≈ 1 at the crossover), so its
    # unity-gain frequency is gm/C_L,eff with C_L,eff the output node's own load: comparator
    # input, MIM bottom-plate share (~5 % of C_int) and wiring, ≈ 1.2 pF. A two-stage Miller OTA
    # (C_c > 0.22·C_L, Colli-Menchi 2015, §3.3.1) would need a second stage burning ~2× the tail current.
    # gm/I_D of the input pair in weak/moderate inversion (large pair, also for offset); CMFB share.
    "ota_cc": 1.2e-12, "cc_ratio": 0.0, "gm_id": 22.0, "ota_second_stage": 0.0, "ota_cmfb": 0.25, "n_ota": 1,
    "ota_vmax": 0.9, "ota_vdsat": 0.1,
    # loop passives when ota.py does not provide them: R_in for noise as in Colli-Menchi 2015, §3.3.1,
    # integrator UGF = F_SW/10 (Colli-Menchi 2015, §3.3.1)
    "r_in_ohm": 400e3, "ugf_ratio": 0.1,
    # bias: core branches, start-up, one reference leg per biased block
    "bias_core_branches": 2, "bias_iref": 0.5e-6, "bias_startup": 0.1e-6,
    "bias_outputs": 6, "bias_out_current": 0.25e-6,
    # dead time: the drawn cell (chimed/cells/deadtime.py) is a delay line of long-channel
    # inverters with no bias current, so only its switched capacitance (both legs' lines and
    # gates) counts; the current-starved delay legs first assumed here (4 × 0.25 µA) were not
    # built
    "dt_bias_legs": 0, "dt_bias_leg_current": 0.25e-6, "dt_switched_c": 0.32e-12,
    # mute: a static pull-down reference only
    "mute_current": 0.1e-6,
    # controller (rtl/chimed_ctrl.v, clocked by the carrier): cell counts, switched energy
    "ctrl_flops": 80, "ctrl_gates": 250, "ctrl_c_sw": 5e-15, "ctrl_gate_activity": 0.1,
    "ctrl_utilisation": 0.7,
    # area: finger pitch = L + licon 0.17 + 2×0.055 licon–poly; row overhead for poly end caps,
    # gate strap and source/drain power straps; guard ring and n-well margins; power routing
    "licon": 0.17, "licon_poly": 0.055, "row_overhead_um": 3.0, "guard_um": 2.0,
    "nwell_um": 1.0, "bridge_routing": 1.3, "cap_overhead": 1.2, "res_pitch_factor": 2.0,
    "cmp_area_um2": 300.0, "ota_area_um2": 2500.0, "bias_area_um2": 3000.0,
    "dt_area_um2": 1500.0, "oc_area_um2": 2000.0, "mute_area_um2": 800.0,
    "routing_fraction": 0.2,
}


# --- PDK data ------------------------------------------------------------------------------
@lru_cache(maxsize=None)
def liberty_cells(lib: str = str(LIB)) -> dict[str, dict]:
    """{cell: {area µm², leakage W}} from the liberty file (leakage_power_unit honoured)."""
    txt = Path(lib).read_text(errors="replace")
    m = re.search(r'leakage_power_unit\s*:\s*"1(\w+)"', txt)
    unit = {"nW": 1e-9, "pW": 1e-12, "uW": 1e-6, "mW": 1e-3}[m.group(1)] if m else 1e-9
    cells = {}
    for cm in re.finditer(r'\n\s*cell\s*\(\s*"([^"]+)"\s*\)\s*\{', txt):
        name = cm.group(1)
        nxt = txt.find('\n    cell (', cm.end())
        body = txt[cm.end(): nxt if nxt > 0 else len(txt)]
        a = re.search(r'\n\s*area\s*:\s*([0-9.eE+-]+)', body)
        lk = re.search(r'cell_leakage_power\s*:\s*([0-9.eE+-]+)', body)
        if a:
            cells[name] = {"area": float(a.group(1)),
                           "leakage": float(lk.group(1)) * unit if lk else 0.0}
    return cells


def sheet_resistance(name: str = "res_high_po", path: Path = RES_PARAMS) -> float:
    """Nominal sheet resistance Ω/□ of sky130_fd_pr__<name> from the PDK's model parameters."""
    txt = Path(path).read_text()
    m = re.search(rf"sw_sky130_fd_pr__{name}_rs\s*=\s*\{{\s*([0-9.]+)", txt)
    if not m:
        raise ValueError(f"{path}: no sheet resistance for {name}")
    return float(m.group(1))


def kit_sheet(kit) -> float:
    """res_high_po sheet resistance: measured by the kit when it offers it, else the PDK's."""
    f = getattr(kit, "res_sheet", None)
    return float(f()) if callable(f) else sheet_resistance("res_high_po")


def cap_density(kit) -> float:
    """MIM capacitance density in F/µm² from the kit (accepts F/m², fF/µm² or F/µm²)."""
    v = kit.cap_density
    v = v() if callable(v) else v
    v = float(v)
    if v > 0.1:  # fF/µm²
        return v * 1e-15
    if v > 1e-6:  # F/m²
        return v * 1e-12
    return v  # F/µm²


# --- block currents --------------------------------------------------------------------------
def comparator_current(c_l: float, vdd: float, t_d: float, branches: float) -> float:
    return branches * c_l * (vdd / 2) / t_d


def ota_values(spec: Spec, kit, p: dict, prior: dict | None = None) -> dict:
    """GBW and loop passives from ota.py (its derived values, from `prior` when the report has
    already run it, else by running it), or eq. 3.36 and stated values when it is missing."""
    out = {"source": "stated"}
    d = (prior or {}).get("ota")
    if d is None:
        try:
            import importlib
            d = importlib.import_module("chimed.hand.ota").analyze(spec, kit).derived
        except ImportError:
            d = None
    if d is not None and "gbw_hz" in d:
        out.update(source="ota.py", gbw=float(d["gbw_hz"]), dc_gain_db=d.get("dc_gain_db"))
        for key, names in (("c_int", ("c_int", "c_int_f")), ("r_in", ("r_in", "r_in_ohm")),
                           ("r_fb", ("r_fb", "r_fb_ohm")), ("cc", ("cc_f", "c_c"))):
            for n in names:
                if n in d:
                    out[key] = float(d[n])
                    break
    else:
        out["source"] = "stated (ota.py not available)"
    if "gbw" not in out:
        out["gbw"] = spec.carrier_hz * p["ota_vmax"] / p["ota_vdsat"]  # eq. 3.36
    out.setdefault("r_in", p["r_in_ohm"])
    out.setdefault("c_int", 1 / (2 * math.pi * p["ugf_ratio"] * spec.carrier_hz * out["r_in"]))
    out.setdefault("r_fb", spec.gain * out["r_in"])
    # effective output load of the single-stage OTA (PARAMS["ota_cc"], see PARAMS)
    out.setdefault("cc", max(p["ota_cc"], p["cc_ratio"] * out["c_int"]))
    return out


def block_currents(spec: Spec, kit, bridge_i: float, p: dict = PARAMS, ota: dict | None = None
                   ) -> tuple[dict[str, float], dict[str, str]]:
    vdd, f = spec.supply_nom, spec.carrier_hz
    T = 1 / f
    ota = ota or ota_values(spec, kit, p)
    cur, how = {}, {}
    # oscillator: ramp current, two comparators (2 delays per period, their spread ≤ 1 % of T)
    i_ramp = 2 * p["osc_c"] * p["osc_dv"] * f
    t_osc = p["period_spread"] * T / (2 * p["cmp_delay_spread"])
    i_cmp_osc = comparator_current(p["cmp_cl"], vdd, t_osc, p["cmp_branches"])
    i_ladder = vdd / p["osc_ladder_ohm"]
    cur["oscillator"] = i_ramp + 2 * i_cmp_osc + i_ladder
    how["oscillator"] = (f"ramp 2·C·ΔV·f = 2·{p['osc_c'] * 1e12:g} pF·{p['osc_dv']:g} V·"
                         f"{f / 1e3:g} kHz = {i_ramp * 1e6:.2f} µA (Colli-Menchi 2015, §3.3.2, eq. 3.39) + "
                         f"2 comparators {i_cmp_osc * 1e6:.2f} µA (t_d {t_osc * 1e9:.0f} ns) + "
                         f"threshold ladder {i_ladder * 1e6:.2f} µA")
    # bias
    cur["bias"] = (p["bias_core_branches"] * p["bias_iref"] + p["bias_startup"]
                   + p["bias_outputs"] * p["bias_out_current"])
    how["bias"] = (f"{p['bias_core_branches']} core branches × {p['bias_iref'] * 1e6:g} µA + "
                   f"start-up {p['bias_startup'] * 1e6:g} µA + {p['bias_outputs']} reference legs × "
                   f"{p['bias_out_current'] * 1e6:g} µA")
    # integrator
    gm = 2 * math.pi * ota["gbw"] * ota["cc"]
    i_tail = 2 * gm / p["gm_id"]
    cur["integrator"] = p["n_ota"] * i_tail * (1 + p["ota_second_stage"] + p["ota_cmfb"])
    how["integrator"] = (f"GBW {ota['gbw'] / 1e6:.2f} MHz ({ota['source']}), gm = 2π·GBW·C_L,eff "
                         f"({ota['cc'] * 1e12:g} pF) = {gm * 1e6:.1f} µS, gm/I_D = {p['gm_id']:g} → "
                         f"tail {i_tail * 1e6:.2f} µA; ×(1 + {p['ota_second_stage']:g} second stage + "
                         f"{p['ota_cmfb']:g} CMFB), {p['n_ota']} fully differential OTA")
    # PWM comparators: one per leg (BD), delay spread ≤ 1 % of T
    t_pwm = p["period_spread"] * T / p["cmp_delay_spread"]
    i_pwm = comparator_current(p["cmp_cl"], vdd, t_pwm, p["cmp_branches"])
    cur["pwm_comparators"] = 2 * i_pwm
    how["pwm_comparators"] = (f"2 × {p['cmp_branches']}·C_L·(V_DD/2)/t_d, C_L "
                              f"{p['cmp_cl'] * 1e15:g} fF, t_d {t_pwm * 1e9:.0f} ns "
                              f"(±{p['cmp_delay_spread'] * 100:.0f} % spread = 1 % of T)")
    cur["deadtime"] = (p["dt_bias_legs"] * p["dt_bias_leg_current"]
                       + p["dt_switched_c"] * vdd * f)
    how["deadtime"] = (f"{p['dt_bias_legs']} current-starved delay legs × "
                       f"{p['dt_bias_leg_current'] * 1e6:g} µA + {p['dt_switched_c'] * 1e12:g} pF·V_DD·f")
    cur["drivers_bridge"] = bridge_i
    how["drivers_bridge"] = "bridge.py: 2 legs × (Q_g·k_drv + C_j·V_DD)·f at nominal"
    i_oc = comparator_current(p["cmp_cl"], vdd, p["oc_delay"], p["cmp_branches"])
    cur["oc_sense"] = 2 * (i_oc + p["oc_ref_current"])
    how["oc_sense"] = (f"2 legs × (comparator {i_oc * 1e6:.2f} µA at t_d "
                       f"{p['oc_delay'] * 1e9:.0f} ns + threshold reference "
                       f"{p['oc_ref_current'] * 1e6:g} µA)")
    cur["mute"] = p["mute_current"]
    how["mute"] = "static pull-down reference only"
    cells = liberty_cells()
    ff = cells["sky130_fd_sc_hd__dfrtp_1"]
    gate_names = [n for n in ("sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor2_1",
                              "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__a21oi_1",
                              "sky130_fd_sc_hd__o21ai_0", "sky130_fd_sc_hd__xor2_1",
                              "sky130_fd_sc_hd__mux2_1") if n in cells]
    g_leak = sum(cells[n]["leakage"] for n in gate_names) / len(gate_names)
    leak = p["ctrl_flops"] * ff["leakage"] + p["ctrl_gates"] * g_leak
    dyn = (p["ctrl_flops"] + p["ctrl_gates"] * p["ctrl_gate_activity"]) * p["ctrl_c_sw"] * vdd * f
    cur["controller"] = dyn + leak / vdd
    how["controller"] = (f"{p['ctrl_flops']} flops clocked at {f / 1e3:g} kHz + "
                         f"{p['ctrl_gates']} gates at activity {p['ctrl_gate_activity']:g}, "
                         f"{p['ctrl_c_sw'] * 1e15:g} fF each: {dyn * 1e6:.3f} µA; liberty leakage "
                         f"(dfrtp_1 {ff['leakage'] * 1e9:.4f} nW) {leak / vdd * 1e9:.2f} nA")
    return cur, how


# --- block areas ------------------------------------------------------------------------------
def switch_area(w_um: float, finger_um: float, l_um: float, p: dict, pfet: bool) -> float:
    """µm² of one switch: fingers × pitch × (finger + row overhead), guard ring (+ n-well)."""
    nf = max(1, round(w_um / finger_um))
    pitch = l_um + p["licon"] + 2 * p["licon_poly"]
    core = nf * pitch * (finger_um + p["row_overhead_um"])
    side = math.sqrt(core)
    margin = p["guard_um"] + (p["nwell_um"] if pfet else 0.0)
    return (side + 2 * margin) ** 2


def block_areas(spec: Spec, kit, br: dict, tp: dict, ota: dict, p: dict = PARAMS
                ) -> tuple[dict[str, float], dict[str, str]]:
    """m² per block."""
    um2 = 1e-12
    area, how = {}, {}
    dens = cap_density(kit)  # F/µm²
    rs_hi = kit_sheet(kit)
    rs_xhi = sheet_resistance("res_xhigh_po")
    w_res = 1.41

    def res_area(r, rs):
        return r / rs * w_res * w_res * p["res_pitch_factor"]  # squares × w² × pitch

    a_sw = 2 * (switch_area(br["w_nfet_um"], br["finger_w_um"], br["l_um"], p, False)
                + switch_area(br["w_pfet_um"], br["finger_w_um"], br["l_um"], p, True))
    area["bridge"] = a_sw * p["bridge_routing"] * um2
    how["bridge"] = (f"2 legs of {br['nf_nfet']}+{br['nf_pfet']} fingers, pitch "
                     f"{br['l_um'] + p['licon'] + 2 * p['licon_poly']:.3f} µm, guard rings, "
                     f"×{p['bridge_routing']:g} power routing")
    pitch = 0.15 + p["licon"] + 2 * p["licon_poly"]
    drv = 0.0
    for wn, wp in tp["stage_widths_um"]:
        fw = min(wn, 5.0)  # fingers of at most 5 µm, like the bridge
        drv += (wn + wp) / fw * pitch * (fw + p["row_overhead_um"])
    area["drivers"] = 2 * drv * 2.0 * um2  # two chains, ×2 for wells and taps
    how["drivers"] = f"2 chains of {tp['n_stages']} stages, finger area ×2 for wells/taps"
    a_ci = 2 * ota["c_int"] / dens * p["cap_overhead"]
    r_fb = ota.get("r_fb", spec.gain * ota["r_in"])
    a_r = 2 * (res_area(ota["r_in"], rs_hi) + res_area(r_fb, rs_hi))
    a_cc = p["n_ota"] * 2 * ota["cc"] / dens * p["cap_overhead"]
    area["integrator"] = (a_ci + a_r + a_cc + p["n_ota"] * p["ota_area_um2"]) * um2
    how["integrator"] = (f"2 × C_int {ota['c_int'] * 1e12:.1f} pF at {dens * 1e15:.2f} fF/µm² "
                         f"({a_ci:.0f} µm²) + R_in {ota['r_in'] / 1e3:.0f} kΩ and R_fb "
                         f"{r_fb / 1e3:.0f} kΩ ×2 of res_high_po ({rs_hi:.0f} Ω/□, {a_r:.0f} µm²) + "
                         f"C_c ({a_cc:.0f} µm²) + OTA {p['ota_area_um2']:g} µm²")
    a_osc = (p["osc_c"] / dens * p["cap_overhead"] + 2 * p["cmp_area_um2"]
             + res_area(p["osc_ladder_ohm"], rs_xhi))
    area["oscillator"] = a_osc * um2
    how["oscillator"] = (f"C {p['osc_c'] * 1e12:g} pF, 2 comparators, ladder "
                         f"{p['osc_ladder_ohm'] / 1e6:g} MΩ of res_xhigh_po ({rs_xhi:g} Ω/□)")
    area["bias"] = p["bias_area_um2"] * um2
    area["pwm_comparators"] = 2 * p["cmp_area_um2"] * um2
    area["deadtime"] = p["dt_area_um2"] * um2
    area["oc_sense"] = p["oc_area_um2"] * um2
    area["mute"] = p["mute_area_um2"] * um2
    for k in ("bias", "deadtime", "oc_sense", "mute"):
        how[k] = "stated estimate (PARAMS)"
    how["pwm_comparators"] = f"2 × {p['cmp_area_um2']:g} µm²"
    cells = liberty_cells()
    g_names = [n for n in cells if re.fullmatch(
        r"sky130_fd_sc_hd__(nand2|nor2|inv|a21oi|o21ai|xor2|mux2)_1", n)]
    g_area = sum(cells[n]["area"] for n in g_names) / len(g_names)
    ff_area = cells["sky130_fd_sc_hd__dfrtp_1"]["area"]
    area["controller"] = ((p["ctrl_flops"] * ff_area + p["ctrl_gates"] * g_area)
                          / p["ctrl_utilisation"]) * um2
    how["controller"] = (f"{p['ctrl_flops']} × dfrtp_1 ({ff_area:g} µm²) + {p['ctrl_gates']} gates "
                         f"(mean {g_area:.2f} µm²) at {p['ctrl_utilisation']:.0%} utilisation")
    area["routing"] = p["routing_fraction"] * sum(area.values())
    how["routing"] = f"{p['routing_fraction']:.0%} of the blocks"
    return area, how


def integrator_area_optimum(spec: Spec, kit, p: dict = PARAMS, ugf: float | None = None,
                            gain: float | None = None) -> tuple[float, float]:
    """R_in minimising 2·(R_in + R_fb) resistor + 2·C_int capacitor area at a fixed integrator
    unity-gain frequency (C_int = 1/(2π·UGF·R_in)); returns (R_in Ω, area m²)."""
    ugf = ugf or p["ugf_ratio"] * spec.carrier_hz
    gain = gain or spec.gain
    rs = kit_sheet(kit)
    a_r = 2 * (1 + gain) * 1.41 ** 2 * p["res_pitch_factor"] / rs  # µm² per Ω of R_in
    a_c = 2 * p["cap_overhead"] / (2 * math.pi * ugf * cap_density(kit))  # µm²·Ω
    r = math.sqrt(a_c / a_r)
    return r, 2 * math.sqrt(a_r * a_c) * 1e-12


# --- the section --------------------------------------------------------------------------
def _plot(spec, cur, area, outdir: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    outdir.mkdir(parents=True, exist_ok=True)
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(7.5, 5), dpi=80)
    for ax, vals, bud, scale, unit in ((a1, cur, spec.budget_current, 1e6, "µA"),
                                       (a2, area, spec.budget_area, 1e6, "mm²")):
        keys = list(dict.fromkeys([*bud, *vals]))
        y = range(len(keys))
        ax.barh([i + 0.2 for i in y], [bud.get(k, 0) * scale for k in keys], 0.4,
                label="budget", color="lightgray")
        ax.barh([i - 0.2 for i in y], [vals.get(k, 0) * scale for k in keys], 0.4,
                label="derived",
                color=["tab:red" if vals.get(k, 0) > bud.get(k, 0) * (1 + 1e-9) else "tab:green"
                       for k in keys])
        ax.set_yticks(list(y)); ax.set_yticklabels(keys, fontsize=7)
        ax.set_xlabel(unit); ax.grid(True, axis="x", alpha=0.3)
    a1.set_title("idle current", fontsize=9); a2.set_title("area", fontsize=9)
    a1.legend(fontsize=7)
    fig.suptitle(f"{spec.config}: budget per block (red = over its budget)", fontsize=10)
    fig.tight_layout()
    p = outdir / "budget.png"
    fig.savefig(p); plt.close(fig)
    return p


def analyze(spec: Spec, kit, outdir: Path | None = None, params: dict | None = None,
            ota: dict | None = None, prior: dict | None = None) -> Section:
    from . import bridge, taper
    outdir = Path(outdir) if outdir else REPORTS / "hand" / spec.config
    p = dict(PARAMS, **(params or {}))
    sz, ctx = bridge.size(spec, kit)
    ev = bridge.evaluate(ctx, sz.wn, sz.wp, sz.k_drv)
    c_l = (ctx["dn"].qg_n * sz.wn + ctx["dn"].qg_p * sz.wp) / bridge.QG_VREF
    tp = taper.design(kit, spec, c_l)
    br = {"w_nfet_um": sz.wn, "w_pfet_um": sz.wp, "finger_w_um": bridge.FINGER_UM,
          "l_um": ctx["l_um"], "nf_nfet": round(sz.wn / bridge.FINGER_UM),
          "nf_pfet": round(sz.wp / bridge.FINGER_UM)}
    ota = ota or ota_values(spec, kit, p, prior)
    cur, how_i = block_currents(spec, kit, ev["i_idle"], p, ota)
    area, how_a = block_areas(spec, kit, br, tp, ota, p)
    cfg, nc = spec.config, bridge.nominal_corner(spec).name
    figs = []
    for k, v in cur.items():
        b = spec.budget_current.get(k)
        figs.append(Figure(f"idle current: {k}", cfg, nc, v * 1e6, "uA",
                           None if b is None else b * 1e6, "max" if b is not None else "info"))
    tot_i = sum(cur.values())
    lim_i = spec.row("idle_current").limit_si
    figs.append(Figure("idle current: total (hand)", cfg, nc, tot_i * 1e6, "uA", lim_i * 1e6, "max"))
    for k, v in area.items():
        b = spec.budget_area.get(k)
        figs.append(Figure(f"area: {k}", cfg, "—", v * 1e6, "mm2",
                           None if b is None else b * 1e6, "max" if b is not None else "info"))
    tot_a = sum(area.values())
    lim_a = spec.row("core_area").limit_si
    figs.append(Figure("area: total (hand)", cfg, "—", tot_a * 1e6, "mm2", lim_a * 1e6, "max"))
    fails = [f.name for f in figs if f.passed is False]
    ugf_int = 1 / (2 * math.pi * ota["r_in"] * ota["c_int"])
    r_opt, a_opt = integrator_area_optimum(spec, kit, p, ugf_int,
                                           ota.get("r_fb", spec.gain * ota["r_in"]) / ota["r_in"])
    k_int = 2 * (1 + p["ota_second_stage"] + p["ota_cmfb"]) * p["n_ota"] / p["gm_id"]
    gbw_cc_max = spec.budget_current["integrator"] / (k_int * 2 * math.pi)
    int_note = (f"Integrator: I = {k_int:.3f}·2π·GBW·C_c; the {spec.budget_current['integrator'] * 1e6:g} µA "
                f"budget allows GBW·C_c ≤ {gbw_cc_max * 1e6:.2f} MHz·pF, i.e. C_c ≤ "
                f"{gbw_cc_max / ota['gbw'] * 1e12:.2f} pF at GBW {ota['gbw'] / 1e6:.2f} MHz "
                f"(here C_c = {ota['cc'] * 1e12:.2f} pF = max(2 pF, 0.22·C_int), Colli-Menchi 2015, §3.3.1), "
                f"or GBW ≤ {gbw_cc_max / ota['cc'] / 1e6:.2f} MHz at this C_c.")
    rows_i = "\n".join(f"| {k} | {cur[k] * 1e6:.2f} | "
                       f"{spec.budget_current.get(k, float('nan')) * 1e6:.2f} | "
                       f"{'pass' if cur[k] <= spec.budget_current.get(k, 0) * (1 + 1e-9) else '**over**'}"
                       f" | {how_i[k]} |" for k in cur)
    rows_a = "\n".join(f"| {k} | {area[k] * 1e6:.4f} | "
                       f"{spec.budget_area.get(k, float('nan')) * 1e6:.4f} | "
                       f"{'pass' if area[k] <= spec.budget_area.get(k, 0) * (1 + 1e-9) else '**over**'}"
                       f" | {how_a[k]} |" for k in area)
    text = f"""
Idle current per block at {nc.replace('_', ' ')} (switching at {spec.carrier_hz / 1e3:g} kHz
included, no signal) from first-order design equations with the parameters stated in
`chimed/hand/budget.py:PARAMS`; bridge and drivers from the two sections above. Total
**{tot_i * 1e6:.1f} µA** against the {lim_i * 1e6:g} µA limit (budget entries sum to
{sum(spec.budget_current.values()) * 1e6:.1f} µA).

| block | derived µA | budget µA | | how |
|---|---|---|---|---|
{rows_i}

Area per block: total **{tot_a * 1e6:.4f} mm²** against {lim_a * 1e6:g} mm² (budget entries sum to
{sum(spec.budget_area.values()) * 1e6:.4f} mm²). MIM density {cap_density(kit) * 1e15:.2f} fF/µm² and res_high_po sheet
{kit_sheet(kit):.0f} Ω/□ from the kit (PDK model parameters `{RES_PARAMS.relative_to(PDK)}` for
res_xhigh_po, and for res_high_po if the kit lacks it), cell areas and leakage from
`{LIB.name}`.

| block | derived mm² | budget mm² | | how |
|---|---|---|---|---|
{rows_a}

{int_note}

Integrator passives: at the same 1/(2π·R_in·C_int) = {ugf_int / 1e3:.1f} kHz and R_fb/R_in, the
area a_R·R_in + a_C/R_in is smallest at R_in = {r_opt / 1e3:.0f} kΩ ({a_opt * 1e6:.4f} mm² of R and C);
MIM capacitors (metal 3–4) may also be stacked over other circuits, which this sum does not credit.

{'Over budget: ' + ', '.join(fails) + '.' if fails else 'Every block is within its budget.'}
"""
    derived = {"idle_current": cur, "idle_total": tot_i, "area": area, "area_total": tot_a,
               "ota": ota, "params": p, "fails": fails}
    plots = [_plot(spec, cur, area, outdir)]
    return Section("budget", "Idle-current and area budget", text, figs, plots, derived)
