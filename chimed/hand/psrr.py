"""BTL PSRR at 20 Hz set by feedback-network ratio mismatch; size the resistor units for the MC yield.

At high loop gain each summing node balances (v_in,i - x_i)/R_in,i + (v_o,i - x_i)/R_fb,i = 0,
so v_o,i = x_i(1 + k_i) - k_i·v_in,i with k_i = R_fb,i/R_in,i.  How the supply ripple reaches x_i
and v_in,i depends on the integrator and bias topology (TOPOLOGIES below); in each case the
differential output is proportional to k_1 - k_2, i.e. to the ratio mismatch ε = Δk/k of the two
legs.  "fd" reproduces Fan's PSRR_ΔRin = (R_in/ΔR_in)(2A+2)/A (001:702).  Derivations and the
comparison with the references are in the section text.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import special

from ..paths import REPORTS
from ..results import Figure, fmt
from . import Section

W_UM = 1.41  # sky130_fd_pr__res_high_po_1p41 drawn width
CM = "Colli-Menchi 2015"   # ../shared/references/INDEX.md
FAN = "Fan 2023"   # ../shared/references/INDEX.md


# --- statistics ------------------------------------------------------------------------------
def yield_ci(k: int, n: int, conf: float = 0.95, method: str = "clopper-pearson"
             ) -> tuple[float, float]:
    """Two-sided confidence interval of a binomial proportion k/n.

    clopper-pearson (exact): lower = B⁻¹(a/2; k, n-k+1), upper = B⁻¹(1-a/2; k+1, n-k), with
    B⁻¹ the inverse regularised incomplete beta function and a = 1 - conf.
    wilson: (p̂ + z²/2n ± z·sqrt(p̂(1-p̂)/n + z²/4n²)) / (1 + z²/n).
    """
    if not (0 <= k <= n and n > 0):
        raise ValueError(f"need 0 <= k <= n, n > 0 (k={k}, n={n})")
    if not 0 < conf < 1:
        raise ValueError(f"conf must be in (0, 1), got {conf}")
    a = 1.0 - conf
    if method == "clopper-pearson":
        lo = 0.0 if k == 0 else float(special.betaincinv(k, n - k + 1, a / 2))
        hi = 1.0 if k == n else float(special.betaincinv(k + 1, n - k, 1 - a / 2))
        return lo, hi
    if method == "wilson":
        z = math.sqrt(2) * float(special.erfinv(conf))
        p = k / n
        den = 1 + z * z / n
        c = (p + z * z / (2 * n)) / den
        h = z * math.sqrt(p * (1 - p) / n + z * z / (4 * n * n)) / den
        return max(0.0, c - h), min(1.0, c + h)
    raise ValueError(f"method must be 'clopper-pearson' or 'wilson', got {method!r}")


def prob_mc_passes(p: float, n: int, yield_min: float) -> float:
    """Probability that an n-sample MC with true pass probability p shows >= yield_min."""
    kmin = math.ceil(yield_min * n - 1e-9)
    ks = np.arange(kmin, n + 1)
    logpmf = (special.gammaln(n + 1) - special.gammaln(ks + 1) - special.gammaln(n - ks + 1)
              + ks * math.log(max(p, 1e-300)) + (n - ks) * math.log(max(1 - p, 1e-300)))
    return float(np.exp(logpmf).sum())


# --- model -----------------------------------------------------------------------------------
# How the supply ripple v_n reaches the two legs (see the section text for the derivations):
#   fd          one fully differential integrator; the bridge's output common mode is not
#               regulated by the differential loop and carries D·v_n (Fan's architecture, 001:702)
#   se_half_vdd two single-ended integrators (ota.py), references at VCM = VDD/2 from a divider,
#               inputs AC-grounded to a ripple-free node: c = 1/2
#   se_tracking two single-ended integrators whose inputs are biased from the same VCM node as
#               their references (or a ripple-free VCM): c = 0, no ratio-mismatch conversion
TOPOLOGIES = ("fd", "se_half_vdd", "se_tracking")
TOPOLOGY = "fd"  # one fully differential integrator with CMFB: the supply enters as common mode (chosen for area: 0.012 mm² of resistor for 99 % yield, against 0.19 mm² single-ended)
SE_C = {"se_half_vdd": 0.5, "se_tracking": 0.0}


def conversion(k1, k2, topology: str = TOPOLOGY, duty: float = 0.5):
    """v_od/v_n from the two legs' ratios k_i = R_fb,i/R_in,i at high loop gain (exact)."""
    k1, k2 = np.asarray(k1, float), np.asarray(k2, float)
    if topology == "fd":
        return duty * (k1 - k2) / (1 + 0.5 * (k1 + k2))
    if topology in SE_C:
        return SE_C[topology] * (k1 - k2)
    raise ValueError(f"topology must be one of {TOPOLOGIES}, got {topology!r}")


def psrr_db(k1, k2, topology: str = TOPOLOGY, duty: float = 0.5):
    """PSRR (dB) = 20·log(v_n/v_od) for ratios k1, k2 (arrays); inf for a perfect match."""
    with np.errstate(divide="ignore"):
        return -20 * np.log10(np.abs(conversion(k1, k2, topology, duty)))


def eps_max(gain: float, psrr_min_db: float, topology: str = TOPOLOGY,
            duty: float = 0.5) -> float:
    """Largest ratio mismatch |ε| = |k1-k2|/k that still gives psrr_min_db (first order)."""
    c = duty / (1 + gain) if topology == "fd" else SE_C[topology]
    if c == 0:
        return math.inf
    return 1 / (c * gain * 10 ** (psrr_min_db / 20))


def yield_erf(sigma_eps: float, emax: float) -> float:
    """P(|ε| <= emax) for ε ~ N(0, σ²)."""
    if math.isinf(emax):
        return 1.0
    return float(special.erf(emax / (sigma_eps * math.sqrt(2))))


@dataclass
class Network:
    """R_in: n_par strings of s_in segments; R_fb: n_par strings of s_fb segments; all segments
    one res_high_po_1p41 of length l_um."""
    n_par: int
    s_in: int
    s_fb: int
    l_um: float
    r_seg: float
    sigma_seg: float  # σ(ΔR/R) of one segment (kit)
    sigma_in: float  # σ(ΔR/R) of R_in (kit, mult = n_par, /sqrt(series))
    sigma_fb: float

    @property
    def r_in(self) -> float:
        return self.r_seg * self.s_in / self.n_par

    @property
    def r_fb(self) -> float:
        return self.r_seg * self.s_fb / self.n_par

    @property
    def segments_per_leg(self) -> int:
        return self.n_par * (self.s_in + self.s_fb)

    @property
    def area_um2(self) -> float:
        """Drawn body area W·L of both legs' R_in and R_fb (no spacing, no heads)."""
        return 2 * self.segments_per_leg * W_UM * self.l_um

    @property
    def sigma_ratio_leg(self) -> float:
        return math.hypot(self.sigma_in, self.sigma_fb)

    @property
    def sigma_eps(self) -> float:
        """σ of ε = (k1 - k2)/k between the two legs."""
        return math.sqrt(2) * self.sigma_ratio_leg


def _kit_sheet(kit) -> float:
    try:
        return float(kit.res_sheet("tt", 27.0))
    except TypeError:
        return float(kit.res_sheet())


def _kit_end(kit) -> float:
    f = getattr(kit, "res_end", None)
    if f is None:
        return 0.0
    return float(f() if callable(f) else f)


def network(kit, n_par: int, r_in: float, gain: float, l_max_um: float = 100.0) -> Network:
    """Size the network for n_par parallel strings (each string = n_par·R_in) of segments no
    longer than l_max_um; R_fb uses the same segment, round(gain·s_in) in series."""
    rho, r_end = _kit_sheet(kit), _kit_end(kit)
    r_string = n_par * r_in
    l_eq = (r_string) * W_UM / rho  # length if it were one segment (ends ignored)
    s_in = max(1, math.ceil(l_eq / l_max_um))
    l_um = W_UM / rho * (r_string / s_in - r_end)
    if l_um <= 0:
        raise ValueError(f"R_in = {r_in:g} ohm too small for res_high_po_1p41 with end "
                         f"resistance {r_end:g} ohm")
    s_fb = max(1, round(gain * s_in))
    r_seg = rho * l_um / W_UM + r_end
    sig_seg = float(kit.res_sigma(l_um, 1))
    sig_in = float(kit.res_sigma(l_um, n_par)) / math.sqrt(s_in)
    sig_fb = float(kit.res_sigma(l_um, n_par)) / math.sqrt(s_fb)
    return Network(n_par, s_in, s_fb, l_um, r_seg, sig_seg, sig_in, sig_fb)


def mc_psrr(net: Network, samples: int, seed: int, topology: str = TOPOLOGY,
            duty: float = 0.5, chunk: int = 20000) -> np.ndarray:
    """Monte Carlo of the PSRR: every segment of the four resistors drawn independently with the
    kit's per-segment σ, the series/parallel network evaluated exactly, then psrr_db()."""
    rng = np.random.default_rng(seed)
    out = np.empty(samples)

    def res(nc: int, s: int) -> np.ndarray:
        seg = 1 + net.sigma_seg * rng.standard_normal((nc, net.n_par, s))
        strings = seg.sum(axis=2)  # series
        return 1 / (1 / strings).sum(axis=1)  # parallel (common factor r_seg cancels in ratios)

    for i in range(0, samples, chunk):
        nc = min(chunk, samples - i)
        k1 = res(nc, net.s_fb) / res(nc, net.s_in)
        k2 = res(nc, net.s_fb) / res(nc, net.s_in)
        out[i:i + nc] = psrr_db(k1, k2, topology, duty)
    return out


# --- the section -----------------------------------------------------------------------------
def _ota_design(spec):
    """R_in and the loop's unity-gain frequency from chimed/hand/ota.py (closed form, no sim)."""
    try:
        from . import ota  # type: ignore
        d = ota.loop_design(spec)
        return float(d["r_in"]), float(d["ugf_hz"]), "chimed/hand/ota.py loop_design()"
    except Exception:  # noqa: BLE001  ota.py absent or changed: say so in the text
        return 100e3, 0.2 * spec.carrier_hz, "default (chimed/hand/ota.py gave no r_in)"


def size(kit, gain, r_in, emax, target, n_max):
    sweep = []
    for n in range(1, n_max + 1):
        net = network(kit, n, r_in, gain)
        sweep.append((n, net, yield_erf(net.sigma_eps, emax)))
    chosen = next((t for t in sweep if t[2] >= target), sweep[-1])
    return sweep, chosen


def analyze(spec, kit, r_in: float | None = None, topology: str = TOPOLOGY,
            target_yield: float = 0.95, duty: float = 0.5, samples: int = 200_000,
            n_max: int = 10, a0_db: float = 60.0, path_delta: float = 0.10) -> Section:
    row = spec.rows["psrr_20hz"]
    psrr_min, ymin, gain = row.limit, row.yield_min, spec.gain
    r_ota, ugf, r_src = _ota_design(spec)
    if r_in is None:
        r_in = r_ota
    else:
        r_src = "argument"
    emax = eps_max(gain, psrr_min, topology, duty)
    sweep, (n_sel, net, y_an) = size(kit, gain, r_in, emax, target_yield, n_max)

    # loop-gain-limited term of eq. 4.6 (000:1603): LG(20 Hz) = min(UGF/20 Hz, OTA A0)
    lg20_db = min(20 * math.log10(ugf / 20.0), a0_db)
    psrr_loop = -20 * math.log10(duty) + lg20_db - 20 * math.log10(path_delta)
    ps = mc_psrr(net, samples, spec.mc_seed, topology, duty)
    if topology == "se_tracking":  # no ratio conversion: the eq. 4.6 term is what is left
        ps = np.minimum(ps, psrr_loop)
    k_mc = int((ps >= psrr_min).sum())
    y_mc = k_mc / samples
    ci_mc = yield_ci(k_mc, samples)
    n_ci = spec.mc_ci_samples
    ci40 = yield_ci(round(y_an * n_ci), n_ci)
    p40 = prob_mc_passes(y_an, n_ci, ymin)
    p_full = prob_mc_passes(y_an, spec.mc_full_samples, ymin)
    # all topologies side by side
    topo_rows = []
    for t in TOPOLOGIES:
        em = eps_max(gain, psrr_min, t, duty)
        sw, (nt, nett, yt) = size(kit, gain, r_in, em, target_yield, n_max)
        topo_rows.append((t, em, nt, nett, yt, sw))
    budget_int = spec.budget_area.get("integrator", math.inf) * 1e12  # um^2
    # continuous minimum body area for the target at any R_in (σ² ∝ 1/area, body term only)
    if math.isinf(emax):
        a_min = 0.0
    else:
        s_need = emax / (math.sqrt(2) * float(special.erfinv(target_yield)))
        a_min = sweep[0][1].area_um2 * (sweep[0][1].sigma_eps / s_need) ** 2

    out = REPORTS / "hand" / spec.config
    out.mkdir(parents=True, exist_ok=True)
    plots = _plots(out, sweep, ps, psrr_min, ymin, target_yield, n_sel, topology)

    area_sel = net.area_um2
    c = spec.config
    figs = [
        Figure("psrr_eps_max", c, topology, emax * 100, "%",
               note="largest |ε| = |Δk|/k that gives the PSRR limit"),
        Figure("psrr_input_units", c, topology, n_sel, "units"),
        Figure("psrr_unit_length", c, topology, net.l_um, "um"),
        Figure("psrr_resistor_area", c, topology, area_sel * 1e-6, "mm2",
               limit=budget_int * 1e-6, sense="max",
               note="R_in+R_fb of both legs (drawn body) vs the whole integrator area budget"),
        Figure("psrr_sigma_ratio", c, topology, net.sigma_eps * 100, "%"),
        Figure("psrr_yield_erf", c, topology, y_an * 100, "%", limit=target_yield * 100,
               sense="min"),
        Figure("psrr_yield_mc", c, f"{topology} MC {samples}", y_mc * 100, "%",
               limit=ymin * 100, sense="min"),
        Figure("psrr_median_mc", c, f"{topology} MC {samples}", float(np.median(ps)), "dB",
               limit=psrr_min, sense="min"),
        Figure("psrr_p_ci_mc_passes", c, f"{n_ci}-sample MC", p40 * 100, "%",
               note=f"P(>= {ymin:.0%} of {n_ci} samples pass) at the predicted yield"),
        Figure("psrr_loop_term", c, "eq. 4.6", psrr_loop, "dB", limit=psrr_min + 20, sense="min",
               note=f"LG(20 Hz) = {lg20_db:.1f} dB, δ = {path_delta:g}"),
    ]
    derived = {
        "topology": topology,
        "input_units": n_sel,
        "unit_length_um": net.l_um,
        "unit_series_segments": net.s_in,
        "feedback_series_segments": net.s_fb,
        "r_in": net.r_in,
        "r_fb": net.r_fb,
        "resistor_area_um2": area_sel,
        "sigma_ratio": net.sigma_eps,
        "sigma_ratio_leg": net.sigma_ratio_leg,
        "psrr_eps_max": emax,
        "psrr_yield": y_an,
        "psrr_yield_mc": y_mc,
    }
    rows = "\n".join(
        f"| {n} | {t.s_in}×{fmt(t.l_um, 3)} µm / {t.s_fb}×{fmt(t.l_um, 3)} µm | "
        f"{fmt(t.sigma_in * 100, 3)} / {fmt(t.sigma_fb * 100, 3)} | {fmt(t.sigma_eps * 100, 3)} | "
        f"{fmt(t.area_um2, 4)} | {fmt(y * 100, 4)} |" for n, t, y in sweep)
    trows = "\n".join(
        f"| {t} | {fmt(em * 100, 3)} % | {nt} | {fmt(nett.area_um2, 4)} µm² | {fmt(yt * 100, 4)} % | "
        f"{'%.4g' % (next(y for n, _, y in sw if n == 1) * 100)} % |"
        for t, em, nt, nett, yt, sw in topo_rows)
    if n_sel > 1:
        n_lo, net_lo, y_lo = sweep[n_sel - 2]
        below = (f"One unit fewer (N = {n_lo}, {fmt(net_lo.area_um2, 4)} µm²) gives "
                 f"{fmt(y_lo * 100, 4)} %, and a {n_ci}-sample MC would show ≥ {ymin:.0%} with "
                 f"probability {fmt(prob_mc_passes(y_lo, n_ci, ymin) * 100, 3)} %.  At fixed R_in "
                 f"the area steps as N²; at any R_in the body area this target needs is "
                 f"≈ {fmt(a_min, 3)} µm² (σ² ∝ 1/area).")
    else:
        below = ""
    verdict = ""
    if area_sel > budget_int:
        verdict = (f"\n**This does not fit**: {fmt(area_sel, 4)} µm² of resistor body against the "
                   f"{fmt(budget_int, 4)} µm² integrator budget (≥ {fmt(a_min, 3)} µm² at any R_in). "
                   "With per-leg integrators the bias block must make the input common mode and "
                   "the integrator references carry the same ripple (inputs biased from the VCM "
                   "node, topology se_tracking) or keep VCM ripple-free; the fully differential "
                   "integrator (fd) needs "
                   f"{next(r[2] for r in topo_rows if r[0] == 'fd')} unit(s).\n")
    text = f"""\
**Where the ripple goes.** In the single-ended model a supply ripple v_n reaches the output as
D·v_n/(1 + LG) (eq. 4.1, {CM}, §4.2.1); in the BTL model it cancels except for the difference of
the two loops, D·δ/LG (eq. 4.4–4.6, {CM}, §4.2.2), δ being set by the matching of the two
feedback networks ({CM}, §4.2.2).  At 20 Hz that term is small: the integrator's loop gain is
UGF/f = {fmt(ugf / 1e3, 3)} kHz/20 Hz, capped by the OTA DC gain (taken {a0_db:g} dB), so
LG(20 Hz) ≈ {fmt(lg20_db, 3)} dB and even δ = {path_delta:g} leaves −20·log D + 20·log LG −
20·log δ = {fmt(psrr_loop, 3)} dB.  What limits a bridge at 20 Hz is ripple that enters *at the
loop's input*, where the loop cannot tell it from signal: the loop makes each output follow its
feedback network faithfully, mismatch included, and only errors injected inside the loop (the
eq. 4.6 term, comparator and C_int mismatch, all divided by LG) are suppressed.  At high loop
gain C_int carries no 20 Hz current and each summing node x_i balances
(v_in,i − x_i)/R_in,i + (v_o,i − x_i)/R_fb,i = 0, i.e. v_o,i = x_i(1 + k_i) − k_i·v_in,i with
k_i = R_fb,i/R_in,i and ε = (k₁ − k₂)/k:

* **fd** — one fully differential integrator (Fan's): the differential loop does not regulate the
  output common mode, each leg averages D·VDD, so v_cm = D·v_n; x₁ = x₂ = v_cm/(1 + k̄) and
  v_od = x(k₁ − k₂): PSRR = (1 + k)/(D·k·|ε|).  For D = ½ and ε = ΔR_in/R_in this is
  PSRR_ΔRin = (R_in/ΔR_in)·(2A + 2)/A ({FAN}, §4.4).
* **se_half_vdd** — two single-ended integrators (as chimed/hand/ota.py models them), each
  referenced to VCM = VDD/2 from a divider (x_i = v_n/2) with the inputs AC-grounded to a
  ripple-free node (v_in,i = 0): v_o,i = (v_n/2)(1 + k_i), PSRR = 2/(k·|ε|), (1 + k) = {fmt(20 * math.log10(1 + gain), 3)} dB
  worse than fd.  The ripple sits on both outputs in common mode, amplified, and converts by ε.
* **se_tracking** — the same, with the inputs biased from the same VCM node (or VCM
  ripple-free): v_o,i = VCM-ripple only, no conversion; PSRR set by the eq. 4.6 term.

In all cases ε is the mismatch of the *ratios*: both legs' R_fb count as much as their R_in,
σ_ε² = 2(σ_Rin² + σ_Rfb²), where Fan's formula names only R_in; and A = k = {gain:g} is not "much
larger than 1" ({FAN}, §4.4), so fd's (1 + A)/A is worth {fmt(20 * math.log10((1 + gain) / gain), 3)} dB.
Sized here for **{topology}** (module constant TOPOLOGY, conservative until the bias block fixes
how VCM and the input bias are made).

**Sizing.** Gain {gain:g}, PSRR ≥ {psrr_min:g} dB ⇔ |ε| ≤ ε_max = {fmt(emax * 100, 4)} %; ε Gaussian
of σ_ε ⇒ yield = erf(ε_max/(σ_ε√2)).  R_in = {fmt(r_in / 1e3, 4)} kΩ ({r_src}).  Topology of the
resistors: R_in = N parallel strings, each string N·R_in made of s_in series segments of
res_high_po_1p41 (W = 1.41 µm, L = l ≤ 100 µm, R_seg = sheet·l/W + end, kit.res_sheet/res_end); R_fb = N parallel
strings of s_fb = k·s_in of the same segment (identical unit elements: the ratio is set by counts).
σ per resistor = kit.res_sigma(l, mult = N)/√s (two-term Pelgrom fit of the ngspice MC, single-term
res_A = {fmt(getattr(kit, 'res_A', math.nan) * 100, 3)} %·µm).  Area = drawn body W·l of every
segment of both legs' R_in and R_fb (spacing, heads, dummies extra); it grows as N² while σ falls
as 1/N.

| N | R_in / R_fb strings | σ_Rin / σ_Rfb (%) | σ_ε (%) | area (µm²) | yield (erf, %) |
|---|---|---|---|---|---|
{rows}

Chosen: the smallest N with yield ≥ {target_yield:.0%} (limit {ymin:.0%}; the margin covers the
{n_ci}-sample CI): **N = {n_sel}**, segment l = {fmt(net.l_um, 4)} µm, R_in = {net.s_in} segments in
series / {n_sel} in parallel, R_fb = {net.s_fb}/{n_sel} ({fmt(net.r_fb / 1e3, 4)} kΩ), σ_ε =
{fmt(net.sigma_eps * 100, 3)} %, area {fmt(area_sel, 5)} µm².  Yield: erf {fmt(y_an * 100, 4)} %; Monte Carlo
({samples} samples, seed {spec.mc_seed}, every segment drawn with the kit's σ and the network
evaluated exactly) {fmt(y_mc * 100, 4)} % (95 % CI {fmt(ci_mc[0] * 100, 4)}–{fmt(ci_mc[1] * 100, 4)} %),
median PSRR {fmt(float(np.median(ps)), 3)} dB.  A {n_ci}-sample MC (what CI runs) at this yield sees
about {round(y_an * n_ci)}/{n_ci}, 95 % Clopper–Pearson interval {fmt(ci40[0] * 100, 3)}–{fmt(ci40[1] * 100, 3)} %;
it shows ≥ {ymin:.0%} with probability {fmt(p40 * 100, 3)} % ({fmt(p_full * 100, 3)} % for the
{spec.mc_full_samples}-sample full MC).  {below}
{verdict}
| topology | ε_max | N for {target_yield:.0%} | area | yield | yield at N = 1 |
|---|---|---|---|---|---|
{trows}

Fan's 8 parallel units ({FAN}, §4.4) would give here σ_ε = {fmt(network(kit, 8, r_in, gain).sigma_eps * 100, 3)} %;
spec.design.input_units = {spec.design.get('input_units')}.
"""
    return Section(key="psrr", title="PSRR at 20 Hz: feedback-network mismatch", text=text,
                   figures=figs, plots=plots, derived=derived)


def _plots(out: Path, sweep, ps, psrr_min, ymin, target, n_sel, topology) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    p1 = out / "psrr_yield_vs_units.png"
    fig, ax = plt.subplots(figsize=(5.5, 3.6))
    ns = [s[0] for s in sweep]
    ax.plot(ns, [s[2] * 100 for s in sweep], "o-")
    ax.axhline(ymin * 100, color="r", ls="--", label=f"limit {ymin:.0%}")
    ax.axhline(target * 100, color="g", ls=":", label=f"target {target:.0%}")
    ax.axvline(n_sel, color="k", lw=0.8)
    ax.set_xlabel("parallel units N")
    ax.set_title(topology, fontsize=9)
    ax.set_ylabel(f"P(PSRR ≥ {psrr_min:g} dB) (%)")
    ax2 = ax.secondary_xaxis("top", functions=(lambda n: n, lambda n: n))
    ax2.set_xticks(ns)
    ax2.set_xticklabels([f"{s[1].area_um2 / 1e3:.0f}" for s in sweep], fontsize=6)
    ax2.set_xlabel("area (10³ µm²)", fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(p1, dpi=80)
    plt.close(fig)

    p2 = out / "psrr_histogram.png"
    fig, ax = plt.subplots(figsize=(5.5, 3.6))
    ax.hist(np.clip(ps, None, 120), bins=80)
    ax.axvline(psrr_min, color="r", ls="--", label=f"{psrr_min:g} dB")
    ax.set_xlabel("PSRR at 20 Hz (dB, clipped at 120)")
    ax.set_ylabel("samples")
    ax.set_title(f"{topology}, N = {n_sel}: {np.mean(ps >= psrr_min):.1%} ≥ {psrr_min:g} dB", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(p2, dpi=80)
    plt.close(fig)
    return [p1, p2]
