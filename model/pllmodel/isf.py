"""Impulse sensitivity function of the ring and its phase noise (Hajimiri and Lee)."""

import numpy as np

from .table import BlockError


def _periodic(phase, gamma):
    phase = np.asarray(phase, dtype=float)
    gamma = np.asarray(gamma, dtype=float)
    if phase.shape != gamma.shape or phase.ndim != 1 or phase.size < 4:
        raise BlockError("the ISF needs four or more (phase, gamma) pairs of equal length")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(gamma))):
        raise BlockError("the ISF holds a value that is not finite")
    if np.any(phase < 0) or np.any(phase >= 1):
        raise BlockError("ISF phases must lie in [0, 1) of a period")
    order = np.argsort(phase)
    phase, gamma = phase[order], gamma[order]
    if np.any(np.diff(phase) <= 0):
        raise BlockError("ISF phases repeat")
    # close the period so that the trapezoid wraps from the last kick to the first
    return np.append(phase, phase[0] + 1), np.append(gamma, gamma[0])


def gamma_rms(phase, gamma):
    """Gamma_rms = sqrt(integral of Gamma(x)^2 dx over one period), x the phase as a fraction of
    the period; the samples are joined by straight lines and wrap around."""
    x, y = _periodic(phase, gamma)
    # exact integral of the square of each straight segment
    y0, y1 = y[:-1], y[1:]
    return float(np.sqrt(np.sum(np.diff(x) * (y0 * y0 + y0 * y1 + y1 * y1) / 3)))


def gamma_dc(phase, gamma):
    """Gamma_dc, the mean of Gamma over one period."""
    x, y = _periodic(phase, gamma)
    return float(np.sum(np.diff(x) * (y[:-1] + y[1:]) / 2))


def phase_noise(offset_hz, current_psd, rms, q_max, nodes):
    """Single-sideband phase noise L(df) in 1/Hz of `nodes` equal noise currents:

        L(df) = nodes Gamma_rms^2 (i_n^2 / df) / (2 q_max^2 (2 pi df)^2)

    current_psd is the one-sided i_n^2 / df of one node at the offsets, in A^2/Hz.
    """
    offset = np.asarray(offset_hz, dtype=float)
    return nodes * rms ** 2 * np.asarray(current_psd, dtype=float) / (2 * q_max ** 2 * (2 * np.pi * offset) ** 2)
