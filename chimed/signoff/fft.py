"""Coherent-FFT utilities of the system benches: THD, THD+N, tones, A-weighting, click energy.

The exact cell-averaging resampler and the coherent THD are the hand analysis's
(chimed/hand/ota.py ``resample_uniform``, ``thd_coherent``), imported, not rewritten.  A record
holds an integer number of signal periods AND (in the system benches) an integer number of
carrier periods, is resampled to a power of two of equal cells and transformed without a window.

Measurement bandwidth: a brick wall at ``FMAX`` = 20 kHz (the audio band): harmonics 2…n with
n·f0 ≤ 20 kHz count in THD; THD+N counts every bin from the first above DC to 20 kHz except the
fundamental's.  The filterless output's carrier (250 kHz and up) is outside the band.
"""
from __future__ import annotations

import math

import numpy as np

from ..hand.ota import FMAX, resample_uniform, thd_coherent

__all__ = ["FMAX", "resample_uniform", "thd_coherent", "spectrum", "thdn_coherent", "tone",
           "a_weight", "a_weighted", "band_limited", "NFFT"]

NFFT = 2 ** 16


def spectrum(x: np.ndarray) -> np.ndarray:
    """Single-sided peak-amplitude spectrum of an equally spaced record (no window)."""
    x = np.asarray(x, float)
    s = np.abs(np.fft.rfft(x)) / len(x) * 2
    s[0] /= 2
    return s


def thdn_coherent(x: np.ndarray, cycles: int, record_s: float, fmax: float = FMAX) -> dict:
    """THD, THD+N (to fmax) and the fundamental of a coherent record of `cycles` periods.

    THD+N = sqrt(sum of |X_b|² over bins 1 … fmax except the fundamental bin) / |X_f0|: DC is
    excluded, noise and every spur below fmax count."""
    x = np.asarray(x, float)
    m = thd_coherent(x, cycles, record_s, fmax)
    s = m["spectrum"]
    df = 1.0 / record_s
    top = int(math.floor(fmax / df + 1e-9))
    bins = np.arange(1, min(top, len(s) - 1) + 1)
    bins = bins[bins != cycles]
    rest = float(np.sqrt(np.sum(s[bins] ** 2)))
    m["thdn"] = rest / m["fund"]
    m["df"] = df
    return m


def tone(x: np.ndarray, cycles: int) -> complex:
    """Complex peak amplitude of the component at bin `cycles` (phase re sine at t=0: the
    returned value a satisfies x ≈ Im(a·e^{jωt}) … use abs() for the amplitude)."""
    x = np.asarray(x, float)
    return complex(np.fft.rfft(x)[cycles] / len(x) * 2)


def a_weight(f: np.ndarray) -> np.ndarray:
    """IEC 61672-1 A-weighting, linear gain (1 at 1 kHz)."""
    f = np.asarray(f, float)
    f2 = f * f
    ra = (12194.0 ** 2 * f2 * f2) / ((f2 + 20.6 ** 2) * np.sqrt((f2 + 107.7 ** 2) *
                                                                  (f2 + 737.9 ** 2))
                                     * (f2 + 12194.0 ** 2))
    return ra * 10 ** (2.0 / 20)


def band_limited(x: np.ndarray, dt: float, fmax: float = FMAX, fmin: float = 0.0,
                 weight=None) -> np.ndarray:
    """x through a brick-wall band fmin…fmax (FFT of the record, zero outside, inverse FFT),
    optionally multiplied by weight(f) inside the band."""
    x = np.asarray(x, float)
    X = np.fft.rfft(x)
    f = np.fft.rfftfreq(len(x), dt)
    g = ((f <= fmax) & (f >= fmin)).astype(float)
    if weight is not None:
        g = g * weight(f)
    return np.fft.irfft(X * g, len(x))


def a_weighted(x: np.ndarray, dt: float, fmax: float = FMAX, fmin: float = 20.0) -> np.ndarray:
    """A-weighted, 20 Hz … 20 kHz band-limited copy of an equally spaced record."""
    return band_limited(x, dt, fmax, fmin, a_weight)
