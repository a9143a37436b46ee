"""Tapered inverter chain driving one bridge leg's gates (Colli-Menchi 000:1340–1398, built
driver 000:2795–2800, Choi & Lee [86] at 000:2476: tapered buffer for minimum power-delay product).

Model (stated once, used by analyze() and the tests):

* unit inverter: nfet 1 µm / pfet β µm at L = 0.15 µm (β = 2); input capacitance
  C_in = cgg_n + β·cgg_p, self-loading C_self = cj_n + β·cj_p (drain junctions), γ = C_self/C_in;
  equivalent resistance R_u = ½(ron_n + ron_p/β) (mean of pull-down and pull-up), all from the kit.
* stage i (i = 1…N) is the unit scaled by u^(i-1); with F = C_L/C_in and u = F^(1/N) every stage
  has the same delay 0.69·R_u·C_in·(γ + u) = τ(γ + u): total delay D = N·τ·(γ + u).
  ron_w is the triode resistance; an inverter's switching resistance is larger by a constant
  factor, which scales τ and D but moves neither optimum below (D and PDP are ∝ τ).
* energy per carrier cycle from V_DD: E = (C_L + C_chain)·V_DD², C_chain = (1+γ)·C_in·Σ u^(i-1)
  = (1+γ)·C_in·(F-1)/(u-1); energy per edge E/2.  Short-circuit current is neglected (dead-time
  logic drives the chain with sharp edges; it would push the PDP optimum to larger u still).
* minimum delay: dD/du = 0 at u(ln u - 1) = γ (u = e for γ = 0); minimum PDP: min over N of E·D.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from ..paths import REPORTS
from ..results import Figure
from ..spec import Spec
from . import Section

CM = "Colli-Menchi 2015"   # ../shared/references/INDEX.md
BETA = 2.0  # pfet/nfet width ratio of every stage
WN1_UM = 1.0  # first stage nfet width
L_UM = 0.15
LN2 = math.log(2)


def unit(kit, spec: Spec) -> dict:
    from .bridge import per_um, nominal_corner
    d = per_um(kit, nominal_corner(spec), L_UM)
    c_in = (d.cgg_n + BETA * d.cgg_p) * WN1_UM
    c_self = (d.cj_n + BETA * d.cj_p) * WN1_UM
    r_u = 0.5 * (d.ron_n + d.ron_p / BETA) / WN1_UM
    return {"c_in": c_in, "c_self": c_self, "gamma": c_self / c_in, "r_u": r_u,
            "tau": LN2 * r_u * c_in}


def chain(f_ratio: float, n: float, gamma: float) -> dict:
    """Delay (in τ), switched chain capacitance (in C_in) of an N-stage chain, fan-out F."""
    u = f_ratio ** (1.0 / n)
    delay = n * (gamma + u)
    c_chain = (1 + gamma) * ((f_ratio - 1) / (u - 1) if abs(u - 1) > 1e-12 else n)
    energy = f_ratio + c_chain  # (C_L + C_chain)/C_in, × C_in·V_DD² per cycle
    return {"u": u, "delay": delay, "c_chain": c_chain, "energy": energy, "pdp": delay * energy}


def min_delay_taper(gamma: float) -> float:
    """Solve u (ln u - 1) = γ."""
    from scipy.optimize import brentq
    return brentq(lambda u: u * (math.log(u) - 1) - gamma, math.e * (1 - 1e-12), 100.0) \
        if gamma > 0 else math.e


def min_pdp_taper(f_ratio: float, gamma: float) -> float:
    """Continuous-N optimum of E·D over u."""
    from scipy.optimize import minimize_scalar
    r = minimize_scalar(lambda lu: chain(f_ratio, math.log(f_ratio) / lu, gamma)["pdp"],
                        bounds=(0.3, math.log(f_ratio)), method="bounded",
                        options={"xatol": 1e-7})
    return math.exp(r.x)


def best_integer(f_ratio: float, gamma: float, key: str) -> tuple[int, dict]:
    nmax = max(2, int(math.ceil(math.log(f_ratio))) + 6)
    cands = {n: chain(f_ratio, n, gamma) for n in range(1, nmax + 1)}
    n = min(cands, key=lambda k: cands[k][key])
    return n, cands[n]


def design(kit, spec: Spec, c_load: float) -> dict:
    """The minimum-PDP chain for load c_load (F), with figures in SI."""
    un = unit(kit, spec)
    fr = c_load / un["c_in"]
    g = un["gamma"]
    n, ch = best_integer(fr, g, "pdp")
    n_d, ch_d = best_integer(fr, g, "delay")
    vdd, f = spec.supply_nom, spec.carrier_hz
    c_chain = ch["c_chain"] * un["c_in"]
    widths = [(WN1_UM * ch["u"] ** i, BETA * WN1_UM * ch["u"] ** i) for i in range(n)]
    r_last = un["r_u"] / widths[-1][0]
    return {
        "n_stages": n, "taper": ch["u"], "fanout": fr, "gamma": g, "tau": un["tau"],
        "c_in": un["c_in"], "c_load": c_load, "c_chain": c_chain,
        "stage_widths_um": widths,
        "delay": ch["delay"] * un["tau"],
        "edge_at_load": 2.2 * r_last * (c_load + g * un["c_in"] * ch["u"] ** (n - 1)),
        "energy_per_edge": 0.5 * (c_load + c_chain) * vdd ** 2,
        "energy_per_edge_chain": 0.5 * c_chain * vdd ** 2,
        "overhead": 1.0 + c_chain / c_load,
        "i_driver_idle": 2 * c_chain * vdd * f,  # two legs, one chain each
        "pdp": ch["pdp"], "min_delay": {"n_stages": n_d, "taper": ch_d["u"],
                                        "delay": ch_d["delay"] * un["tau"], "pdp": ch_d["pdp"],
                                        "overhead": 1 + ch_d["c_chain"] * un["c_in"] / c_load},
        "u_min_delay_cont": min_delay_taper(g), "u_min_pdp_cont": min_pdp_taper(fr, g),
    }


def _plot(spec, d: dict, outdir: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    outdir.mkdir(parents=True, exist_ok=True)
    fr, g = d["fanout"], d["gamma"]
    us = np.linspace(1.5, 40, 400)
    cont = [chain(fr, math.log(fr) / math.log(u), g) for u in us]
    ref = chain(fr, d["min_delay"]["n_stages"], g)["pdp"]
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(7.5, 5), dpi=80)
    a1.semilogx(us, [c["pdp"] / ref for c in cont], label="PDP (continuous N)")
    a1.semilogx(us, [c["delay"] / chain(fr, d["min_delay"]["n_stages"], g)["delay"]
                     for c in cont], label="delay")
    a1.semilogx(us, [c["energy"] / chain(fr, d["min_delay"]["n_stages"], g)["energy"]
                     for c in cont], label="energy")
    for n in range(1, int(math.ceil(math.log(fr))) + 4):
        c = chain(fr, n, g)
        if 1.5 <= c["u"] <= 40:
            a1.plot(c["u"], c["pdp"] / ref, "ko", ms=4)
            a1.annotate(f"N={n}", (c["u"], c["pdp"] / ref), fontsize=7)
    a1.axvline(d["taper"], color="r", ls="--", lw=0.8, label=f"min PDP u={d['taper']:.1f}")
    a1.axvline(d["min_delay"]["taper"], color="g", ls=":", lw=0.8,
               label=f"min delay u={d['min_delay']['taper']:.1f}")
    a1.set_ylim(0.5, 3); a1.set_xlabel("taper u"); a1.set_ylabel("relative to min-delay chain")
    a1.grid(True, which="both", alpha=0.3); a1.legend(fontsize=7)
    # heat map: PDP for integer N and a free taper u (last stage not matched), normalised
    ns = np.arange(1, 11)
    ug = np.geomspace(1.5, 40, 120)
    z = np.full((len(ns), len(ug)), np.nan)
    for i, n in enumerate(ns):
        for j, u in enumerate(ug):
            # stages scaled by u; last stage drives C_L: delay term (γ + F/u^(N-1))
            last = fr / u ** (n - 1)
            delay = (n - 1) * (g + u) + g + last
            c_chain = (1 + g) * sum(u ** k for k in range(n))
            z[i, j] = math.log10(delay * (fr + c_chain) / ref)
    im = a2.pcolormesh(ug, ns, z, shading="auto", cmap="viridis", vmax=1)
    a2.set_xscale("log"); a2.set_xlabel("taper u"); a2.set_ylabel("stages N")
    a2.plot(d["taper"], d["n_stages"], "rx", ms=9)
    fig.colorbar(im, ax=a2, label="log10 PDP / PDP(min-delay)")
    for ax in (a1, a2):
        ax.set_xticks([2, 3, 5, 10, 20, 40])
        ax.set_xticklabels(["2", "3", "5", "10", "20", "40"])
        ax.minorticks_off()
    fig.suptitle(f"{spec.config}: tapered driver, F = {fr:.0f}, γ = {g:.2f}", fontsize=10)
    fig.tight_layout()
    p = outdir / "taper_pdp.png"
    fig.savefig(p); plt.close(fig)
    return p


def analyze(spec: Spec, kit, outdir: Path | None = None) -> Section:
    from . import bridge
    outdir = Path(outdir) if outdir else REPORTS / "hand" / spec.config
    sz, _ = bridge.size(spec, kit)
    dn = bridge.per_um(kit, bridge.nominal_corner(spec), L_UM)
    c_l = (dn.qg_n * sz.wn + dn.qg_p * sz.wp) / bridge.QG_VREF
    d = design(kit, spec, c_l)
    md = d["min_delay"]
    cfg, nc = spec.config, bridge.nominal_corner(spec).name
    figs = [
        Figure("driver stages N", cfg, nc, d["n_stages"], "-", note="minimum power-delay product"),
        Figure("driver taper u", cfg, nc, d["taper"], "-",
               note=f"min-delay chain: N={md['n_stages']}, u={md['taper']:.2f}"),
        Figure("driver delay (hand)", cfg, nc, d["delay"] * 1e9, "ns"),
        Figure("driver energy per edge", cfg, nc, d["energy_per_edge"] * 1e12, "pJ",
               note="chain + bridge gates of one leg"),
        Figure("driver idle current (2 chains)", cfg, nc, d["i_driver_idle"] * 1e6, "uA",
               note="chain only; the bridge gate charge is in the bridge figure"),
    ]
    widths = ", ".join(f"{a:.1f}/{b:.1f}" for a, b in d["stage_widths_um"])
    text = f"""
Each bridge leg's gates (C_L = Q_g/1.8 V of its nfet + pfet = {c_l * 1e12:.2f} pF at
{nc.replace('_', ' ')}) are driven by a tapered inverter chain ({CM}, §3.3.3, Tables 3.7 and 3.8;
the built driver had N = 4, u = 11, {CM}, Appendix B.2; Choi & Lee's minimum power-delay product,
{CM}, reference [86]). The first stage is an nfet {WN1_UM:g} µm / pfet {BETA * WN1_UM:g} µm inverter at
L = {L_UM} µm: C_in = {d['c_in'] * 1e15:.2f} fF, self-loading γ = C_j/C_gg = {d['gamma']:.2f}, so the
fan-out is F = {d['fanout']:.0f}. Model: stage delay 0.69·R_u·C_in·(γ + u) with
R_u = ½(ron_n + ron_p/β) from the kit (τ = {d['tau'] * 1e12:.1f} ps, triode R_on: the absolute delay
is optimistic by a constant factor that moves neither optimum), switched energy per cycle
(C_L + (1+γ)·C_in·Σu^i)·V_DD², short-circuit current neglected.

Minimum delay needs u(ln u − 1) = γ, u = {d['u_min_delay_cont']:.2f} (e = 2.72 for γ = 0); with an
integer stage count N = {md['n_stages']}, u = {md['taper']:.2f}, delay {md['delay'] * 1e9:.2f} ns.
The minimum power-delay product is at a larger taper: continuous u = {d['u_min_pdp_cont']:.1f}, integer
**N = {d['n_stages']}, u = {d['taper']:.2f}**, delay {d['delay'] * 1e9:.2f} ns, PDP {d['pdp'] / md['pdp']:.2f}×
the min-delay chain's with its switched capacitance down from {md['overhead']:.3f} to
{d['overhead']:.3f} × C_L. The chain's own charge is an overhead k_drv = {d['overhead']:.3f} on the
bridge gate charge (used by bridge.py). Stage widths nfet/pfet [µm]: {widths}. Energy per edge
{d['energy_per_edge'] * 1e12:.2f} pJ (chain alone {d['energy_per_edge_chain'] * 1e12:.3f} pJ); edge at the
bridge gate ≈ {d['edge_at_load'] * 1e9:.1f} ns (10–90 %, same optimistic R). Idle current of the two
chains at {spec.carrier_hz / 1e3:g} kHz: {d['i_driver_idle'] * 1e6:.2f} µA. An odd N inverts: the
dead-time logic takes the polarity.
"""
    derived = {k: v for k, v in d.items()}
    derived["stage_widths_um"] = [list(w) for w in d["stage_widths_um"]]
    plots = [_plot(spec, d, outdir)]
    return Section("taper", "Tapered gate driver", text, figs, plots, derived)
