"""BTL PSRR at 20 Hz set by feedback-network mismatch; size the resistor units for the MC yield.

Model (derived in the section text, compared with the references):

Fully differential integrator (one OTA, output common mode of the bridge NOT regulated by the
differential loop: it is the duty-cycle average D·VDD of each leg).  Per leg i, R_in,i from the
(AC-grounded) input to the summing node x_i, R_fb,i from the switching output to x_i, C_int from
x_i to the integrator output.  At 20 Hz the loop gain is large, so x_1 = x_2 = x and no current
flows in C_int; the charge balance of each summing node then reads

    (0 - x)/R_in,i + (v_o,i - x)/R_fb,i = 0   ->   v_o,i = x·(1 + k_i),   k_i = R_fb,i/R_in,i.

With the output common mode v_cm = D·v_n (supply ripple v_n, D = 0.5 at idle):
x = v_cm/(1 + k̄), k̄ = (k_1 + k_2)/2, and v_od = x·(k_1 - k_2).  Hence

    PSRR = v_n/v_od = (1 + k̄) / (D · |k_1 - k_2|) = (1 + k)/(D·k·|ε|),   ε = (k_1 - k_2)/k

which for D = 1/2 is Fan's PSRR_ΔRin = (R_in/ΔR_in)·(2A+2)/A (001:702) with ε = ΔR_in/R_in —
but ε here is the mismatch of the two legs' R_fb/R_in ratios, so R_fb counts as much as R_in.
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
REF0 = "000_585f3b6e88a0e666.txt"
REF1 = "001_486895c77564297b.txt"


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
def psrr_db(k1, k2, duty: float = 0.5):
    """Exact PSRR (dB) of the fully-differential integrator bridge for ratios k1, k2 (arrays)."""
    k1, k2 = np.asarray(k1, float), np.asarray(k2, float)
    kbar = 0.5 * (k1 + k2)
    return 20 * np.log10((1 + kbar) / (duty * np.abs(k1 - k2)))


def eps_max(gain: float, psrr_min_db: float, duty: float = 0.5) -> float:
    """Largest ratio mismatch |ε| = |k1-k2|/k that still gives psrr_min_db (first order)."""
    return (1 + gain) / (duty * gain * 10 ** (psrr_min_db / 20))


def yield_erf(sigma_eps: float, emax: float) -> float:
    """P(|ε| <= emax) for ε ~ N(0, σ²)."""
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


def mc_psrr(net: Network, samples: int, seed: int, duty: float = 0.5,
            chunk: int = 20000) -> np.ndarray:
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
        out[i:i + nc] = psrr_db(k1, k2, duty)
    return out


# --- the section -----------------------------------------------------------------------------
def _r_in_choice(spec, kit, r_in):
    if r_in is not None:
        return float(r_in), "argument"
    try:  # the project-wide design values, once chimed.hand provides them
        from . import design_values  # type: ignore
        dv = design_values(spec)
        if "r_in" in dv:
            return float(dv["r_in"]), "chimed.hand.design_values"
    except Exception:  # noqa: BLE001  not there yet
        pass
    try:  # another engineer's OTA analysis fixes R_in
        from . import ota  # type: ignore
        dv = ota.analyze(spec, kit).derived
        if "r_in" in dv:
            return float(dv["r_in"]), "chimed/hand/ota.py derived['r_in']"
    except Exception:  # noqa: BLE001  ota.py not written yet, or it failed: say so in the text
        pass
    return 100e3, "default: chimed/hand/ota.py does not provide r_in yet"


def analyze(spec, kit, r_in: float | None = None, target_yield: float = 0.95,
            duty: float = 0.5, samples: int = 200_000, n_max: int = 10,
            loop_gain_20hz_db: float = 60.0, path_delta: float = 0.10) -> Section:
    row = spec.rows["psrr_20hz"]
    psrr_min = row.limit  # dB
    ymin = row.yield_min
    gain = spec.gain
    r_in, r_src = _r_in_choice(spec, kit, r_in)
    emax = eps_max(gain, psrr_min, duty)

    sweep = []
    for n in range(1, n_max + 1):
        net = network(kit, n, r_in, gain)
        sweep.append((n, net, yield_erf(net.sigma_eps, emax)))
    chosen = next((s for s in sweep if s[2] >= target_yield), sweep[-1])
    n_sel, net, y_an = chosen

    ps = mc_psrr(net, samples, spec.mc_seed, duty)
    k_mc = int((ps >= psrr_min).sum())
    y_mc = k_mc / samples
    ci_mc = yield_ci(k_mc, samples)
    n_ci = spec.mc_ci_samples
    ci40 = yield_ci(round(y_an * n_ci), n_ci)
    p40 = prob_mc_passes(y_an, n_ci, ymin)
    p_full = prob_mc_passes(y_an, spec.mc_full_samples, ymin)
    if n_sel > 1:
        n_lo, net_lo, y_lo = sweep[n_sel - 2]
        below = (f"One unit fewer (N = {n_lo}, {fmt(net_lo.area_um2, 4)} µm²) gives "
                 f"{fmt(y_lo * 100, 4)} %, and a {n_ci}-sample MC would show ≥ {ymin:.0%} with "
                 f"probability {fmt(prob_mc_passes(y_lo, n_ci, ymin) * 100, 3)} %.  The area "
                 f"steps as N² at fixed R_in; intermediate points scale R_in (area ∝ N²·R_in).")
    else:
        below = ""
    # Fan's design point: 8 units (001:704) in our network
    net8 = network(kit, 8, r_in, gain) if n_max < 8 else next(s[1] for s in sweep if s[0] == 8)
    # the SE alternative: two single-ended integrators referenced to a VDD/2 divider
    emax_se = 1 / (duty * gain * 10 ** (psrr_min / 20))
    y_se = yield_erf(net.sigma_eps, emax_se)
    # loop-gain-limited term of eq. 4.6 (000:1603) for a path mismatch δ
    psrr_loop = -20 * math.log10(duty) + loop_gain_20hz_db - 20 * math.log10(path_delta)

    # plots
    out = REPORTS / "hand" / spec.config
    out.mkdir(parents=True, exist_ok=True)
    plots = _plots(out, sweep, ps, psrr_min, ymin, target_yield, n_sel)

    area_sel = net.area_um2
    figs = [
        Figure("psrr_eps_max", spec.config, "mismatch", emax * 100, "%",
               note="largest |ε| = |Δk|/k that gives the PSRR limit"),
        Figure("psrr_input_units", spec.config, "mismatch", n_sel, "units"),
        Figure("psrr_unit_length", spec.config, "mismatch", net.l_um, "um"),
        Figure("psrr_resistor_area", spec.config, "mismatch", area_sel * 1e-6, "mm2",
               limit=spec.budget_area.get("integrator", math.inf) * 1e6, sense="max",
               note="R_in+R_fb of both legs, drawn body; vs the whole integrator area budget"),
        Figure("psrr_sigma_ratio", spec.config, "mismatch", net.sigma_eps * 100, "%"),
        Figure("psrr_yield_erf", spec.config, "mismatch", y_an * 100, "%",
               limit=target_yield * 100, sense="min"),
        Figure("psrr_yield_mc", spec.config, f"mismatch MC {samples}", y_mc * 100, "%",
               limit=ymin * 100, sense="min"),
        Figure("psrr_median_mc", spec.config, f"mismatch MC {samples}",
               float(np.median(ps)), "dB", limit=psrr_min, sense="min"),
        Figure("psrr_p_ci_mc_passes", spec.config, f"{n_ci}-sample MC", p40 * 100, "%",
               note=f"P(>= {ymin:.0%} of {n_ci} samples pass) at the predicted yield"),
        Figure("psrr_loop_term", spec.config, "eq. 4.6", psrr_loop, "dB", limit=psrr_min + 20,
               sense="min", note=f"LG(20 Hz) = {loop_gain_20hz_db:g} dB, δ = {path_delta:g}"),
    ]
    derived = {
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
    }

    rows = "\n".join(
        f"| {n} | {s.s_in}×{fmt(s.l_um, 3)} µm / {s.s_fb}×{fmt(s.l_um, 3)} µm | "
        f"{fmt(s.sigma_in * 100, 3)} / {fmt(s.sigma_fb * 100, 3)} | {fmt(s.sigma_eps * 100, 3)} | "
        f"{fmt(s.area_um2, 4)} | {fmt(y * 100, 4)} |" for n, s, y in sweep)
    text = f"""\
**Where the ripple goes.** In the single-ended model a supply ripple v_n reaches the output as
D·v_n/(1 + LG) (eq. 4.1, {REF0}:1568); in the BTL model it is cancelled except for the
difference of the two loops, D·δ/LG (eq. 4.4–4.6, {REF0}:1591–1603), and the dissertation notes
that δ is set by the matching of the two feedback networks ({REF0}:1612).  Eq. 4.6 alone would
give a very high PSRR at 20 Hz: with LG(20 Hz) ≥ {loop_gain_20hz_db:g} dB (an integrator's loop
gain rises as 1/f and is capped by the OTA DC gain) and even δ = {path_delta:g},
−20·log D + 20·log LG − 20·log δ = {fmt(psrr_loop, 3)} dB.  That is not what limits our bridge.
With one fully differential integrator the differential loop does not regulate the bridge's
output common mode: each leg averages D·VDD, so v_cm = D·v_n sits on both outputs *outside* the
loop's control and is fed back through R_fb,i into the summing nodes like an input signal.  With
the loop gain high at 20 Hz the summing nodes are equal (x₁ = x₂ = x) and C_int carries no
current, so each node balances (0 − x)/R_in,i + (v_o,i − x)/R_fb,i = 0, i.e. v_o,i = x·(1 + k_i)
with k_i = R_fb,i/R_in,i.  The common mode fixes x = v_cm/(1 + k̄) and the difference is
v_od = x·(k₁ − k₂):

PSRR = (1 + k)/(D·k·|ε|),  ε = (k₁ − k₂)/k  (exact form (1 + k̄)/(D·|k₁ − k₂|) used in the MC).

For D = ½ and ε = ΔR_in/R_in this is Fan's PSRR_ΔRin = (R_in/ΔR_in)·(2A + 2)/A
({REF1}:702, A the closed-loop gain).  Two differences: ε is the mismatch of the *ratios*, so the
two R_fb matter exactly as much as the two R_in (σ_ε² = 2(σ_Rin² + σ_Rfb²)); and A is not "much
larger than 1" here (k = {gain:g}), so the (1 + A)/A factor is worth {fmt(20 * math.log10((1 + gain) / gain), 3)} dB.
Loop gain does not help because this conversion happens at the loop's own input: the loop makes
the outputs follow the feedback network faithfully, mismatch included; it only suppresses
errors injected *inside* the loop (eq. 4.6 term above, and the C_int mismatch, which at 20 Hz is
divided by LG too).  Had the two legs been single-ended integrators referenced to a VDD/2
divider, the reference ripple v_n/2 would be amplified by (1 + k_i) in each leg and
PSRR = 1/(D·k·|ε|), {fmt(20 * math.log10(1 + gain), 3)} dB worse: with the network below that
architecture would yield only {fmt(y_se * 100, 3)} %.

**Sizing.** Gain {gain:g}, PSRR ≥ {psrr_min:g} dB ⇔ |ε| ≤ ε_max = (1 + k)/(D·k·10^(PSRR/20)) =
{fmt(emax * 100, 4)} %.  With ε Gaussian of σ_ε, yield = erf(ε_max/(σ_ε√2)).  R_in = {fmt(r_in / 1e3, 4)} kΩ
({r_src}).  Topology: R_in = N parallel strings, each string N·R_in made of s_in series segments
of res_high_po_1p41 (W = 1.41 µm, L = l ≤ 100 µm); R_fb = the same segment, N parallel strings of
s_fb = k·s_in in series (unit elements, so the ratio is set by counts, not by lengths).  σ per
resistor = kit.res_sigma(l, mult = N)/√s.  Area is drawn body W·l of all segments of both legs'
R_in and R_fb (spacing and heads extra); it grows as N² while σ falls as 1/N.

| N | R_in / R_fb strings | σ_Rin / σ_Rfb (%) | σ_ε (%) | area (µm²) | yield (erf, %) |
|---|---|---|---|---|---|
{rows}

Chosen: the smallest N with yield ≥ {target_yield:.0%} (the limit is {ymin:.0%}, the margin covers
the {n_ci}-sample CI): **N = {n_sel}**, segment l = {fmt(net.l_um, 4)} µm, R_in =
{net.s_in}×seg/{n_sel}, R_fb = {net.s_fb}×seg/{n_sel} ({fmt(net.r_fb / 1e3, 4)} kΩ), σ_ε =
{fmt(net.sigma_eps * 100, 3)} %, area {fmt(area_sel, 5)} µm².  Yield: erf {fmt(y_an * 100, 4)} %;
Monte Carlo ({samples} samples, seed {spec.mc_seed}, every segment drawn, network evaluated
exactly) {fmt(y_mc * 100, 4)} % (95 % CI {fmt(ci_mc[0] * 100, 4)}–{fmt(ci_mc[1] * 100, 4)} %), median
PSRR {fmt(float(np.median(ps)), 3)} dB.  A {n_ci}-sample MC (what CI runs) at this yield would see
about {round(y_an * n_ci)}/{n_ci}, whose 95 % Clopper–Pearson interval is
{fmt(ci40[0] * 100, 3)}–{fmt(ci40[1] * 100, 3)} %; the probability that it shows ≥ {ymin:.0%} is
{fmt(p40 * 100, 3)} % ({fmt(p_full * 100, 3)} % for the {spec.mc_full_samples}-sample full MC).
{below}
Fan's 8 parallel units ({REF1}:704) would give here σ_ε = {fmt(net8.sigma_eps * 100, 3)} % and
{fmt(net8.area_um2, 4)} µm²; spec.design.input_units = {spec.design.get('input_units')}.
"""
    return Section(key="psrr", title="PSRR at 20 Hz: feedback-network mismatch", text=text,
                   figures=figs, plots=plots, derived=derived)


def _plots(out: Path, sweep, ps, psrr_min, ymin, target, n_sel) -> list[Path]:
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
    ax.set_title(f"N = {n_sel}: {np.mean(ps >= psrr_min):.1%} ≥ {psrr_min:g} dB", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(p2, dpi=80)
    plt.close(fig)
    return [p1, p2]
