"""Open-loop gain, bandwidth and phase margin of the charge-pump loop."""

from dataclasses import dataclass

import numpy as np

from . import table as blocks
from .constants import F_REF, VCTRL_HIGH, VCTRL_LOW
from .regulator import Regulator

SEARCH_LOW_HZ = 1e3
SEARCH_POINTS = 4000


@dataclass
class Loop:
    """Small-signal loop around one lock point.

    icp in A, kvco in Hz per volt of vctrl (the regulator's DC gain included), r, c1, c2 in ohm and
    F, latency in s. sampling=False drops the half-period sampling delay, regulator=None the
    regulator's dynamics; both exist for the closed-form tests.
    """

    ratio: float
    icp: float
    kvco: float
    r: float
    c1: float
    c2: float
    latency: float = 0.0
    regulator: Regulator | None = None
    sampling: bool = True
    f_ref: float = F_REF
    vlock: float = float("nan")
    code: float = float("nan")

    @property
    def delay(self):
        """Total loop delay: T_ref / 2 for sampling plus the divider, PFD and pump latency."""
        return (0.5 / self.f_ref if self.sampling else 0.0) + self.latency

    def impedance(self, s):
        """Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))."""
        s = np.asarray(s, dtype=complex)
        total = self.c1 + self.c2
        return (1 + s * self.r * self.c1) / (s * total * (1 + s * self.r * self.c1 * self.c2 / total))

    def regulator_response(self, freq_hz):
        if self.regulator is None:
            return np.ones(np.shape(np.atleast_1d(freq_hz)), dtype=complex)
        return self.regulator.response(freq_hz)

    def open_loop(self, freq_hz):
        """G(s) = Icp / (2 pi) Z(s) Kvco_rad H_reg(s) exp(-s T_ref / 2) exp(-s latency) / (N s)."""
        freq = np.atleast_1d(np.asarray(freq_hz, dtype=float))
        s = 2j * np.pi * freq
        kvco_rad = 2 * np.pi * self.kvco
        return (self.icp / (2 * np.pi) * self.impedance(s) * kvco_rad * self.regulator_response(freq)
                * np.exp(-s * self.delay) / (self.ratio * s))

    def open_loop_phase_deg(self, freq_hz):
        """Unwrapped phase of G in degrees: -180 from the two integrators, the zero, the pole,
        the regulator and the delay."""
        freq = np.atleast_1d(np.asarray(freq_hz, dtype=float))
        omega = 2 * np.pi * freq
        total = self.c1 + self.c2
        phase = (-180 + np.degrees(np.arctan(omega * self.r * self.c1))
                 - np.degrees(np.arctan(omega * self.r * self.c1 * self.c2 / total))
                 - 360 * freq * self.delay)
        if self.regulator is not None:
            phase = phase + self.regulator.phase_deg_at(freq)
        return phase

    def crossings(self, f_high=None):
        """Every frequency below f_high (default f_ref / 2) where |G| passes through 1."""
        f_high = f_high or self.f_ref / 2
        grid = np.geomspace(SEARCH_LOW_HZ, f_high, SEARCH_POINTS)
        excess = np.log(np.abs(self.open_loop(grid)))
        found = []
        for index in np.nonzero(np.sign(excess[:-1]) != np.sign(excess[1:]))[0]:
            low, high = np.log(grid[index]), np.log(grid[index + 1])
            sign_low = np.sign(excess[index])
            for _ in range(80):
                middle = 0.5 * (low + high)
                if np.sign(np.log(np.abs(self.open_loop(np.exp(middle))[0]))) == sign_low:
                    low = middle
                else:
                    high = middle
            found.append(float(np.exp(0.5 * (low + high))))
        return found

    def bandwidth(self):
        """Unity-gain frequency of |G| (Hz), the lowest crossing."""
        found = self.crossings()
        if not found:
            raise blocks.BlockError(f"|G| never crosses 1 below {self.f_ref / 2:.3g} Hz")
        return found[0]

    def phase_margin(self):
        """180 degrees plus the phase of G, the smallest over every unity-gain crossing."""
        found = self.crossings()
        if not found:
            raise blocks.BlockError(f"|G| never crosses 1 below {self.f_ref / 2:.3g} Hz")
        return float(np.min(180 + self.open_loop_phase_deg(np.array(found))))

    def closed_loop(self, freq_hz):
        """G / (1 + G): output phase over N times reference phase."""
        gain = self.open_loop(freq_hz)
        return gain / (1 + gain)

    def error_transfer(self, freq_hz):
        """1 / (1 + G): oscillator phase to output phase."""
        return 1 / (1 + self.open_loop(freq_hz))

    def window_margin(self):
        """Distance of the lock voltage from the nearer edge of the control window (V), negative
        outside it."""
        return min(self.vlock - VCTRL_LOW, VCTRL_HIGH - self.vlock)


def from_table(table, ratio, band, code, regulator=None):
    """The loop at a corner's lock point for feedback ratio N, band and pump code."""
    vlock, kvco = blocks.lock_point(table, ratio, band)
    if kvco <= 0:
        raise blocks.BlockError(f"band {band}: Kvco {kvco:.3g} Hz/V at {vlock:.3f} V is not positive")
    r, c1, c2 = blocks.filter_values(table)
    return Loop(ratio=ratio, icp=blocks.pump_current(table, code, vlock), kvco=kvco, r=r, c1=c1, c2=c2,
                latency=blocks.number(table, "latency_s"),
                regulator=regulator if regulator is not None else Regulator.from_table(table),
                vlock=vlock, code=code)
