"""Closed-loop poles from a measured loop gain: the check that backs a margin read at one break.

Why.  A phase or gain margin is read at one break of the loop.  In a circuit with several loops
(the integrator's CMFB loop inside the core also closes through the bridge and R_fb, and after
extraction through the couplings of the bias line nb) the margin depends on where the loop is
broken, while the closed loop's poles do not: they are the zeros of 1 + T at any break that cuts
every loop once.  So each margin is reported beside (a) the sign of T at DC and (b) the poles of
1/(1 + T), fitted to the same sweep; a margin whose closed loop has a pole in the right half-plane
is no margin.

How.  H(s) = 1/(1 + T(s)) is fitted by vector fitting (B. Gustavsen and A. Semlyen, "Rational
approximation of frequency domain responses by vector fitting", IEEE Trans. Power Delivery 14(3),
1999; the relaxed form of B. Gustavsen, IEEE Trans. Power Delivery 21(3), 2006): H ≈ d +
Σ r_k/(s − p_k), poles relocated from a start set spread over the sweep, unstable poles kept (not
flipped: finding them is the point), weighted by 1/|H| so that the fit is relative over the
sweep's whole range.  The order grows one at a time until the weighted rms
error is below ``tol``; the lowest order that reaches it is taken (a higher one only adds poles
of no weight, some of them outside the sweep or on the imaginary axis at its bottom), and a pole
whose term carries less than ``tol`` of |H| anywhere in the sweep is dropped as one the data do
not hold (measured: a three-pole loop fitted at order 4 put its fourth pole in the right
half-plane with a residue of 1e-12).

What it does not see: a pair nearly cancelled by a zero, whose term carries less than the fit's
tolerance.  On the R+C-extracted cell at tt (vcm 0.6 V) the lowest order that fits (6) gives
1.05 MHz ζ 0.74 as the least-damped pole; fits of order 10 to 16 add a pair near 3–5 MHz with
ζ 0.3–0.56 whose term is ~1e-3 of the dominant pair's (cm-loop-measured.md found a 4.2–4.4 MHz
pair, ζ 0.40, in the extracted core).  Such a pair moves the response by less than the tolerance;
it is reported only where the fit needs it.

Poles are judged only inside ``band`` (a decade inside the sweep at each end): outside it the
data do not fix them (measured on the cell's sweep from 0.1 Hz: the bench's 1 GH / 1 F DC tie
gives a pole at ~10 µHz; an order above the one needed puts poles of ~1e-3 damping below 1 Hz).
"""
from __future__ import annotations

import math

import numpy as np

FIT_TOL = 1e-4          # weighted rms error of the fit of 1/(1 + T) (relative to |H|)
ORDER_MAX = 30
ITERATIONS = 30


def _basis(s: np.ndarray, poles: list[complex]) -> np.ndarray:
    """Columns with real coefficients: 1/(s − p) for a real pole; for a complex pair (p with
    Im p > 0 and its conjugate) 1/(s − p) + 1/(s − p*) and j/(s − p) − j/(s − p*), whose
    coefficients c', c'' make the residue c' + j·c''."""
    cols = []
    for p in poles:
        if p.imag == 0:
            cols.append(1 / (s - p))
        else:
            a, b = 1 / (s - p), 1 / (s - np.conj(p))
            cols += [a + b, 1j * a - 1j * b]
    return np.column_stack(cols)


def _realization(poles: list[complex]) -> tuple[np.ndarray, np.ndarray]:
    """Real state matrix A and input vector B of the basis (a pair: [[a, b], [−b, a]], [2, 0])."""
    n = sum(1 if p.imag == 0 else 2 for p in poles)
    A, B, i = np.zeros((n, n)), np.zeros(n), 0
    for p in poles:
        if p.imag == 0:
            A[i, i], B[i] = p.real, 1.0
            i += 1
        else:
            A[i:i + 2, i:i + 2] = [[p.real, p.imag], [-p.imag, p.real]]
            B[i:i + 2] = [2.0, 0.0]
            i += 2
    return A, B


def _lstsq(M: np.ndarray, rhs: np.ndarray, w: np.ndarray) -> np.ndarray:
    """Real least squares of the weighted complex system M·x = rhs (columns scaled first)."""
    Mw = M * w[:, None]
    R = np.vstack([Mw.real, Mw.imag])
    y = np.concatenate([(rhs * w).real, (rhs * w).imag])
    scale = np.linalg.norm(R, axis=0)
    scale[scale == 0] = 1.0
    x = np.linalg.lstsq(R / scale, y, rcond=None)[0]
    return x / scale


def _one_per_pair(eig: np.ndarray) -> list[complex]:
    out = []
    for z in eig:
        if abs(z.imag) <= 1e-9 * abs(z):
            out.append(complex(z.real, 0.0))
        elif z.imag > 0:
            out.append(complex(z))
    return out


def vector_fit(s: np.ndarray, h: np.ndarray, order: int,
               iterations: int = ITERATIONS) -> tuple[list[complex], list[float], float]:
    """Poles (one of each complex pair) of a fit of ``h`` at ``s`` (normalised by the caller)
    of ``order``, each pole's weight (the largest share of |h| its term carries anywhere in the
    sweep: a pole the data do not need has next to none), and the fit's weighted rms error
    (weights 1/|h|)."""
    w = 1.0 / np.abs(h)
    lo, hi = np.abs(s).min(), np.abs(s).max()
    poles = [complex(-b / 100, b) for b in np.logspace(math.log10(lo), math.log10(hi),
                                                       order // 2)] if order >= 2 else []
    if order % 2:
        poles.append(complex(-math.sqrt(lo * hi), 0.0))
    n_s = len(s)
    for _ in range(iterations):
        phi = _basis(s, poles)
        k = phi.shape[1]
        # relaxed vector fitting (Gustavsen, IEEE Trans. Power Delivery 21(3), 2006):
        # σ(s)·h(s) = Σ c φ + d with σ = Σ c̃ φ + d̃, linear in (c, d, c̃, d̃); the relaxation row
        # Re Σ_s σ(s) = n_s fixes the scale in place of d̃ = 1 (converges where the plain form
        # wandered off: measured on a two-pair response spanning 12 decades of |h|)
        M = np.hstack([phi, np.ones((n_s, 1)), -h[:, None] * phi, -h[:, None]]) * w[:, None]
        R = np.vstack([M.real, M.imag])
        scale = np.linalg.norm(w * h) / n_s
        relax = np.concatenate([np.zeros(k + 1), np.sum(phi.real, axis=0), [n_s]]) * scale
        R = np.vstack([R, relax])
        y = np.zeros(R.shape[0])
        y[-1] = n_s * scale
        col = np.linalg.norm(R, axis=0)
        col[col == 0] = 1.0
        x = np.linalg.lstsq(R / col, y, rcond=None)[0] / col
        ct, dt = x[k + 1:2 * k + 1], x[2 * k + 1]
        if abs(dt) < 1e-8:
            dt = 1e-8 if dt >= 0 else -1e-8
        A, B = _realization(poles)
        new = _one_per_pair(np.linalg.eigvals(A - np.outer(B, ct) / dt))
        if not new:
            break
        poles = new
    phi = _basis(s, poles)
    M = np.hstack([phi, np.ones((len(s), 1))])
    x = _lstsq(M, h, w)
    model = M @ x
    weights, j = [], 0
    for p in poles:
        k = 1 if p.imag == 0 else 2
        weights.append(float(np.max(np.abs(phi[:, j:j + k] @ x[j:j + k]) * w)))
        j += k
    return poles, weights, float(np.sqrt(np.mean(np.abs((model - h) * w) ** 2)))


def closed_loop_poles(f, t, band: tuple[float, float], tol: float = FIT_TOL,
                      order_max: int = ORDER_MAX) -> dict:
    """The poles of 1/(1 + T) from the loop gain ``t`` sampled at ``f`` (Hz).

    Returns {order, err, poles: [(f_n Hz, ζ), …] inside ``band`` (natural frequency |p|/2π and
    damping −Re p/|p|, one entry per real pole or complex pair, lowest first), stable (no pole
    of the band with ζ ≤ 0), zeta_min, f_zeta_min (the least-damped pole of the band)}.
    Raises ValueError when no order up to ``order_max`` fits within ``tol`` (the poles are then
    not known, and a margin they should back is not backed)."""
    f = np.asarray(f, float)
    t = np.asarray(t, complex)
    if f.size < 20 or not np.all(np.isfinite(t)) or not np.all(np.diff(f) > 0):
        raise ValueError("closed-loop fit: the sweep needs ≥ 20 finite points at rising "
                         "frequencies")
    h = 1.0 / (1.0 + t)
    f0 = math.sqrt(f[0] * f[-1])
    s = 2j * math.pi * f / f0
    best = None
    for n in range(1, order_max + 1):
        poles, weights, err = vector_fit(s, h, n)
        if best is None or err < best[2]:
            best = (poles, weights, err, n)
        if err <= tol:
            break
    poles, weights, err, n = best
    if not err <= tol:
        raise ValueError(f"closed-loop fit: no order up to {order_max} fits 1/(1 + T) within "
                         f"{tol:g} (best {err:.3g} at order {n})")
    inband = []
    for p, wt in zip(poles, weights):
        fn = abs(p) * f0 / (2 * math.pi)
        if band[0] <= fn <= band[1] and wt >= tol:
            inband.append((fn, -p.real / abs(p)))
    inband.sort()
    out = {"order": n, "err": err, "poles": inband, "stable": all(z > 0 for _, z in inband),
           "zeta_min": math.nan, "f_zeta_min": math.nan}
    if inband:
        fz, z = min(inband, key=lambda q: q[1])
        out["zeta_min"], out["f_zeta_min"] = z, fz
    return out
