"""Regulator response from vctrl to vreg, normalised to its DC gain."""

import numpy as np
from scipy.signal import tf2ss

from .table import BlockError, vector

# Fit orders tried, (numerator, denominator), smallest first
FIT_ORDERS = ((0, 0), (0, 1), (1, 1), (1, 2), (2, 2), (2, 3), (3, 3), (3, 4), (4, 4))
FIT_TOLERANCE = 0.01
FIT_ITERATIONS = 20


class Regulator:
    """H_reg(s) = (vreg / vctrl)(s) / (vreg / vctrl)(0).

    Inside the measured band the response is the table, interpolated in log-magnitude and in phase
    against log-frequency. Outside it, and for the time-domain model, a rational fit
    H(s) = N(s) / D(s) with N(0) = D(0) is used. The fit is the lowest order in FIT_ORDERS whose
    largest error over the table is below FIT_TOLERANCE of the DC gain, or else the best stable one.
    """

    def __init__(self, freq_hz, gain, phase_deg):
        self.freq_hz = np.asarray(freq_hz, dtype=float)
        self.dc_gain = float(gain[0])
        self.magnitude = np.asarray(gain, dtype=float) / self.dc_gain
        self.phase_deg = np.unwrap(np.radians(phase_deg)) * 180 / np.pi
        self.measured = self.magnitude * np.exp(1j * np.radians(self.phase_deg))
        self.numerator, self.denominator, self.scale, self.fit_error = fit_rational(self.freq_hz,
                                                                                    self.measured)

    @classmethod
    def from_table(cls, table):
        freq = vector(table, "regulator.freq_hz", positive=True, ascending=True)
        return cls(freq, vector(table, "regulator.gain", freq.size, positive=True),
                   vector(table, "regulator.phase_deg", freq.size))

    def fitted(self, s):
        """The rational fit at complex frequencies s (rad/s)."""
        s = np.asarray(s, dtype=complex) / self.scale
        return np.polyval(self.numerator, s) / np.polyval(self.denominator, s)

    def response(self, freq_hz):
        """Normalised H_reg(j 2 pi f): the table inside its band, the fit outside."""
        freq = np.atleast_1d(np.asarray(freq_hz, dtype=float))
        result = self.fitted(2j * np.pi * freq)
        inside = (freq >= self.freq_hz[0]) & (freq <= self.freq_hz[-1])
        if self.freq_hz.size > 1 and np.any(inside):
            log_freq = np.log(freq[inside])
            magnitude = np.exp(np.interp(log_freq, np.log(self.freq_hz), np.log(self.magnitude)))
            phase = np.interp(log_freq, np.log(self.freq_hz), self.phase_deg)
            result[inside] = magnitude * np.exp(1j * np.radians(phase))
        return result

    def phase_deg_at(self, freq_hz):
        """Unwrapped phase of H_reg in degrees, continuous with the table's phase."""
        freq = np.atleast_1d(np.asarray(freq_hz, dtype=float))
        inside = (freq >= self.freq_hz[0]) & (freq <= self.freq_hz[-1])
        result = np.empty(freq.size)
        if np.any(inside):
            result[inside] = np.interp(np.log(freq[inside]), np.log(self.freq_hz), self.phase_deg)
        outside = ~inside
        if np.any(outside):
            # unwrap the fit upward from well below the table, where its phase is near zero
            grid = np.union1d(np.geomspace(min(freq.min(), self.freq_hz[0]) / 100, freq.max(), 4000),
                              freq[outside])
            fitted = np.degrees(np.unwrap(np.angle(self.fitted(2j * np.pi * grid))))
            result[outside] = np.interp(freq[outside], grid, fitted)
        return result

    def state_space(self):
        """(A, B, C, D) of the rational fit in s (rad/s), for the time-domain model."""
        if len(self.denominator) == 1:
            return (np.zeros((0, 0)), np.zeros((0, 1)), np.zeros((1, 0)),
                    np.array([[self.numerator[0] / self.denominator[0]]]))
        # realised in the fit's normalised frequency, then scaled, to keep A well conditioned
        a, b, c, d = tf2ss(self.numerator, self.denominator)
        return a * self.scale, b * self.scale, c, d


def fit_rational(freq_hz, response, orders=FIT_ORDERS, tolerance=FIT_TOLERANCE):
    """Fit N(s)/D(s) to a normalised response by Sanathanan-Koerner iteration.

    Returns the numerator and denominator (highest power first) in the normalised frequency
    s / scale, the scale in rad/s, and the largest error of the fit over the points as a share of
    the DC gain. D(0) = 1 and N(0) is set so that H(0) = 1. Fits with a pole in the right
    half-plane are rejected.
    """
    freq = np.asarray(freq_hz, dtype=float)
    response = np.asarray(response, dtype=complex)
    scale = 2 * np.pi * float(np.exp(np.mean(np.log(freq))))
    s = 2j * np.pi * freq / scale
    best = None
    for numerator_order, denominator_order in orders:
        if numerator_order + denominator_order + 1 > 2 * freq.size:
            break
        candidate = _fit_order(s, response, numerator_order, denominator_order)
        if candidate is None:
            continue
        numerator, denominator = candidate
        error = float(np.max(np.abs(np.polyval(numerator, s) / np.polyval(denominator, s) - response)))
        if best is None or error < best[2] - 1e-12:
            best = (numerator, denominator, error)
        if error <= tolerance:
            break
    if best is None:
        raise BlockError("regulator response cannot be fitted by a stable rational function")
    numerator, denominator, error = best
    return numerator, denominator, scale, error


def _fit_order(s, response, numerator_order, denominator_order):
    columns = [s ** k for k in range(numerator_order + 1)]
    columns += [-response * s ** k for k in range(1, denominator_order + 1)]
    basis = np.column_stack(columns)
    weight = np.ones(s.size)
    for _ in range(FIT_ITERATIONS):
        # N(s) - H (D(s) - 1) = H with D(s) = 1 + d1 s + ..., weighted by 1 / |D_previous|
        system = basis * weight[:, None]
        stacked = np.vstack([system.real, system.imag])
        norms = np.linalg.norm(stacked, axis=0)
        target = response * weight
        solution, *_ = np.linalg.lstsq(stacked / norms, np.concatenate([target.real, target.imag]), rcond=None)
        solution = solution / norms
        denominator = np.concatenate([[1.0], solution[numerator_order + 1:]])
        weight = 1 / np.maximum(np.abs(np.polyval(denominator[::-1], s)), 1e-12)
    numerator = solution[:numerator_order + 1][::-1]
    denominator = denominator[::-1]
    if denominator_order and np.any(np.roots(denominator).real >= 0):
        return None
    if numerator[-1] == 0:
        return None
    numerator = numerator / numerator[-1]
    return numerator, denominator
