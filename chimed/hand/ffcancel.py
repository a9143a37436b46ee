"""Feed-forward supply-noise cancellation (Colli-Menchi ch. 4.3–4.4): the mismatch/gain contour.

The FFPSNC path G_FF = -(R5/R6) is built with one amplifier A2 (eq. 4.24).  Its error α (eq. 4.8,
4.9) has two parts: the R5/R6 mismatch α1 and the gain error 1/(A2·β_FF) with
β_FF = (R6//R7)/(R5 + R6//R7) (eq. 4.25).  Eq. 4.27 (first order in 1/A):

    G_FF,a ≈ G_i(1 ± α1) − G_i(1 ± α1)/A + G_i²(1 ± α1)²(1 + R6/R7)/A,   G_i = −R5/R6

and the PSRR improvement is −20·log|(G_FF,a − G_i)/G_i| (eq. 4.28).  Note 1/β_FF =
1 + (R5/R6)(1 ± α1)(1 + R6/R7), so the relative error is α1 − (1 ± α1)/(A·β_FF): the two terms
have opposite signs for a positive α1 and can cancel, so the worst case (α1 negative, or the
magnitudes added) is what a design can rely on.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
from scipy import optimize

from ..paths import REPORTS
from ..results import Figure, fmt
from . import Section

CM = "Colli-Menchi 2015"   # ../shared/references/INDEX.md
GFF_DISS = 0.25  # D/G_M = 0.5/2 (Colli-Menchi 2015, §4.4.2, Table 4.1)
R6_R7_DISS = 1.0  # R7 = R6 (Colli-Menchi 2015, §4.3.2)


def alpha_427(alpha1, a_gain, gff: float = GFF_DISS, r6_r7: float = R6_R7_DISS):
    """Relative error α = (G_FF,a − G_FF,i)/G_FF,i from eq. 4.27 (α1 signed, A in V/V)."""
    a1 = np.asarray(alpha1, float)
    a = np.asarray(a_gain, float)
    gi = -gff
    ga = gi * (1 + a1) - gi * (1 + a1) / a + gi ** 2 * (1 + a1) ** 2 / a * (1 + r6_r7)
    return (ga - gi) / gi


def alpha_426(alpha1, a_gain, gff: float = GFF_DISS, r6_r7: float = R6_R7_DISS):
    """Same from the unapproximated eq. 4.26."""
    a1 = np.asarray(alpha1, float)
    a = np.asarray(a_gain, float)
    gi = -gff
    ga = gi * (1 + a1) / (1 + (1 + gff * (1 + a1) * (1 + r6_r7)) / a)
    return (ga - gi) / gi


def psrr_imp_db(alpha1, a_gain_db, gff: float = GFF_DISS, r6_r7: float = R6_R7_DISS,
                worst: bool = True, exact: bool = False):
    """PSRR improvement (dB), eq. 4.28.  alpha1 = |mismatch| (fraction); a_gain_db = A_o,2 (dB).
    worst=True takes the sign of α1 that adds to the gain error (min over ±)."""
    f = alpha_426 if exact else alpha_427
    a = 10 ** (np.asarray(a_gain_db, float) / 20)
    m = np.abs(np.asarray(alpha1, float))
    if worst:
        err = np.maximum(np.abs(f(m, a, gff, r6_r7)), np.abs(f(-m, a, gff, r6_r7)))
    else:
        err = np.abs(f(m, a, gff, r6_r7))
    with np.errstate(divide="ignore"):
        return -20 * np.log10(err)


def gain_equal_db(mismatch: float, gff: float = GFF_DISS, r6_r7: float = R6_R7_DISS) -> float:
    """A_o,2 (dB) at which the gain-error term of eq. 4.27 equals the mismatch term α1."""
    m = abs(mismatch)
    # |(1+α1)/A·(1 + gff(1+α1)(1+R6/R7))| = α1 (α1 < 0 branch, the worst case)
    k = (1 - m) * (1 + gff * (1 - m) * (1 + r6_r7))
    return 20 * math.log10(k / m)


def required_gain_db(mismatch: float, target_db: float, gff: float = GFF_DISS,
                     r6_r7: float = R6_R7_DISS) -> float:
    """Least A_o,2 (dB) giving a worst-case improvement >= target_db; inf if the mismatch alone
    already exceeds the target error."""
    if -20 * math.log10(abs(mismatch)) <= target_db:
        return math.inf
    g = lambda adb: float(psrr_imp_db(mismatch, adb, gff, r6_r7)) - target_db  # noqa: E731
    return optimize.brentq(g, 0.0, 300.0, xtol=1e-6)


def analyze(spec, kit=None, gff: float = GFF_DISS, r6_r7: float = R6_R7_DISS) -> Section:
    out = REPORTS / "hand" / spec.config
    out.mkdir(parents=True, exist_ok=True)
    tgt = spec.rows["psrr_20hz"].limit  # 60 dB: our PSRR target, used as one contour target
    beta_inv = 1 + gff * (1 + r6_r7)

    ge_01 = gain_equal_db(1e-3, gff, r6_r7)
    ge_002 = gain_equal_db(2e-4, gff, r6_r7)
    ge_1 = gain_equal_db(1e-2, gff, r6_r7)
    m_at60 = beta_inv / 10 ** (60 / 20)  # mismatch whose term equals the gain term at 60 dB
    ceil_002 = -20 * math.log10(2e-4)
    at80_002 = float(psrr_imp_db(2e-4, 80.0, gff, r6_r7))
    at80_002_best = float(psrr_imp_db(2e-4, 80.0, gff, r6_r7, worst=False))
    req = {t: required_gain_db(2e-4, t, gff, r6_r7) for t in (tgt, 70.0, ceil_002 - 3,
                                                              ceil_002 - 1)}
    exact_vs_approx = float(psrr_imp_db(2e-4, 60.0, gff, r6_r7, exact=True)
                            - psrr_imp_db(2e-4, 60.0, gff, r6_r7))
    # the dissertation's own design points (Colli-Menchi 2015, §4.4.1 and §4.4.2, Table 4.1)
    pts = [(1e-2, 70.0, 40.0, "§4.4.2, Table 4.1"), (0.10, 50.0, 20.0, "§4.4.2, Table 4.1"),
           (2e-2, 50.0, 30.0, "§4.4.2, Table 4.1"), (2e-2, 54.0, 34.0, "§4.4.1")]
    pts_v = [(m, a, c, r, float(psrr_imp_db(m, a, gff, r6_r7))) for m, a, c, r in pts]

    plots = [_plot(out, gff, r6_r7)]
    c = spec.config
    figs = [
        Figure("ff_gain_equal_1pct", c, "eq. 4.27", ge_1, "dB",
               note="A_o,2 where gain-error term = 1 % mismatch term"),
        Figure("ff_gain_equal_0p1pct", c, "eq. 4.27", ge_01, "dB",
               note="A_o,2 where gain-error term = 0.1 % mismatch term"),
        Figure("ff_gain_equal_0p02pct", c, "eq. 4.27", ge_002, "dB",
               note="A_o,2 where gain-error term = 0.02 % mismatch term"),
        Figure("ff_mismatch_equal_at_60db", c, "eq. 4.27", m_at60 * 100, "%",
               note="mismatch whose term equals the gain term at A_o,2 = 60 dB"),
        Figure("ff_psrr_0p02pct_80db", c, "eq. 4.28 worst sign", at80_002, "dB",
               note=f"ceiling at infinite gain {ceil_002:.1f} dB"),
        Figure(f"ff_gain_for_{tgt:g}db_0p02pct", c, "eq. 4.28 worst sign", req[tgt], "dB"),
        Figure("ff_gain_for_70db_0p02pct", c, "eq. 4.28 worst sign", req[70.0], "dB"),
        Figure("ff_gain_for_ceiling_minus_1db_0p02pct", c, "eq. 4.28 worst sign",
               req[ceil_002 - 1], "dB"),
    ] + [Figure(f"ff_table41_{m * 100:g}pct_{a:g}db", c, "eq. 4.28 worst sign", v, "dB",
                note=f"dissertation quotes ≈ {cl:g} dB ({CM}, {r})")
         for m, a, cl, r, v in pts_v]

    tbl = "\n".join(f"| {fmt(m * 100, 3)} % | {a:g} dB | ≈ {cl:g} dB ({CM}, {r}) | "
                    f"{fmt(v, 3)} dB |" for m, a, cl, r, v in pts_v)
    text = f"""\
**Model.** The FFPSNC path injects the supply ripple at the modulator input with
G_FF = D/G_M (eq. 4.7, {CM}, §4.3), so the residual is D·α/LG with α its relative error
(eq. 4.8–4.9, {CM}, §4.3.1).  Built as −R5/R6 around amplifier A2 (eq. 4.24), α has a
resistor-mismatch part α1 and a finite-gain part 1/(A_o,2·β_FF), β_FF from eq. 4.25
({CM}, §4.4); eq. 4.27 ({CM}, §4.4) expands G_FF,a to first order in 1/A_o,2 and eq. 4.28
({CM}, §4.4) gives the improvement −20·log|α|.  Writing eq. 4.27 out,
α = α1 − (1 + α1)·[1 + G_FF(1 + α1)(1 + R6/R7)]/A_o,2, i.e. α1 − (1 + α1)/(A_o,2·β_FF): with
the dissertation's G_FF = {gff:g} and R7 = R6 ({CM}, §4.3.2 and §4.4.2, Table 4.1), 1/β_FF = {beta_inv:g}.  The
two terms have opposite signs for α1 > 0 and cancel along a ridge A_o,2 = 1/(α1·β_FF); the contour
below (mismatch 0.001–1 %, A_o,2 40–120 dB) is drawn for the sign that adds (the one a design
can count on).  Eq. 4.26 unapproximated differs from 4.27 by {fmt(exact_vs_approx, 2)} dB at
0.02 %/60 dB, so the first-order form is adequate here.

**Claim (a)** ({CM}, §4.4.1, Fig. 4.13): "the resistor mismatch (α1) is the dominant error parameter … when
the DC open-loop gain A_o,2 is higher than 60 dB."  The two terms are equal at
A_o,2 = 20·log((1 − α1)·(1/β_FF)/α1): {fmt(ge_1, 3)} dB for 1 %, {fmt(ge_01, 3)} dB for 0.1 %,
{fmt(ge_002, 3)} dB for 0.02 %.  At 60 dB the gain term equals a mismatch of
{fmt(m_at60 * 100, 3)} %, so the statement holds for mismatch above ≈ {fmt(m_at60 * 100, 2)} % (the
dissertation's own 2 % design, {CM}, §4.4.1, is deep in that region) and not for better-matched
resistors: at 0.02 % the gain term still dominates up to {fmt(ge_002, 3)} dB.

**Claim (b)** ({CM}, §4.4.1): "if the resistor mismatch is less than 0.02 %, then A_o,2 needs to be
higher than 80 dB or it will become the limiting factor."  The equal-term gain at 0.02 % is
{fmt(ge_002, 3)} dB, so "≈ 80 dB" is where the gain stops being the larger error — consistent
with the claim read that way.  In terms of a PSRR target it depends on the target: 0.02 % alone
caps the improvement at {fmt(ceil_002, 3)} dB; with 80 dB the worst-sign improvement is
{fmt(at80_002, 3)} dB ({fmt(at80_002_best, 3)} dB for the cancelling sign).  Reaching
{tgt:g} dB needs only {fmt(req[tgt], 3)} dB of gain, 70 dB needs {fmt(req[70.0], 3)} dB, and getting
within 3 dB / 1 dB of the mismatch ceiling needs {fmt(req[ceil_002 - 3], 3)} / {fmt(req[ceil_002 - 1], 3)} dB.
So 80 dB is neither necessary for a 60–70 dB improvement nor sufficient to use the full 0.02 %
match; it marks the crossover.

**The dissertation's design points** (eq. 4.28, worst sign):

| mismatch | A_o,2 | quoted | eq. 4.28 |
|---|---|---|---|
{tbl}

For chimed: the technique is for single-ended bridges; the dissertation itself judges it
"not very feasible for BTL implementations" ({CM}, §4.3) because each leg would need its own
matched path.  Our BTL PSRR is set by the feedback-network ratio mismatch (psrr.py); this
section is a reference comparison, not a design input.
"""
    derived = {"ff_gain_equal_db_0p1pct": ge_01, "ff_gain_equal_db_0p02pct": ge_002,
               "ff_gain_for_target_db_0p02pct": req[tgt]}
    return Section(key="ffcancel", title="Feed-forward supply-noise cancellation: mismatch vs gain",
                   text=text, figures=figs, plots=plots, derived=derived)


def _plot(out: Path, gff: float, r6_r7: float) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    m = np.logspace(-5, -2, 200)
    a = np.linspace(40, 120, 161)
    mm, aa = np.meshgrid(m, a)
    z = psrr_imp_db(mm, aa, gff, r6_r7)
    p = out / "ffcancel_contour.png"
    fig, ax = plt.subplots(figsize=(5.8, 4.0))
    cs = ax.contour(mm * 100, aa, z, levels=[30, 40, 50, 60, 70, 80, 90], cmap="viridis")
    ax.clabel(cs, fmt="%g dB", fontsize=7)
    ax.plot(m * 100, [gain_equal_db(x, gff, r6_r7) for x in m], "k--", lw=0.8,
            label="mismatch term = gain term")
    ax.set_xscale("log")
    ax.set_xlabel("resistor mismatch α1 (%)")
    ax.set_ylabel("A_o,2 (dB)")
    ax.set_ylim(40, 120)
    ax.set_title("PSRR improvement, eq. 4.27–4.28 (worst sign)", fontsize=9)
    ax.legend(fontsize=7, loc="lower left")
    ax.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(p, dpi=80)
    plt.close(fig)
    return p
