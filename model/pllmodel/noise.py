"""Output phase noise of the locked loop, source by source, and its integrated jitter."""

import numpy as np

from . import isf
from .table import BlockError, number, vector

JITTER_LOW_HZ = 10e3
JITTER_HIGH_HZ = 25e6
GRID_POINTS = 801
RING_NODES = 3

# Budget lines of the jitter budget, not simulated
REFERENCE_JITTER_S = 0.5e-12
DIVIDER_JITTER_S = 1.0e-12

SOURCES = ("ring", "regulator", "resistor", "pump", "reference", "divider")
ESTIMATED = ("ring", "regulator", "resistor", "pump")


def psd_at(freq_table, psd_table, freq, name="PSD"):
    """A tabulated PSD at freq, interpolated as a straight line in log-log; no extrapolation."""
    freq_table = np.asarray(freq_table, dtype=float)
    freq = np.asarray(freq, dtype=float)
    # a relative slack of 1e-9 lets a table that ends exactly on a band edge through
    if freq.min() < freq_table[0] * (1 - 1e-9) or freq.max() > freq_table[-1] * (1 + 1e-9):
        raise BlockError(f"{name} covers {freq_table[0]:.3g} to {freq_table[-1]:.3g} Hz, "
                         f"needed {freq.min():.3g} to {freq.max():.3g} Hz")
    clipped = np.clip(freq, freq_table[0], freq_table[-1])
    return np.exp(np.interp(np.log(clipped), np.log(freq_table), np.log(psd_table)))


def integrate(freq, psd, f_low=None, f_high=None):
    """Integral of a PSD from f_low to f_high, each segment taken as a power law between its end
    values (exact for flat, 1/f and 1/f^2 PSDs)."""
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq.shape != psd.shape or freq.size < 2:
        raise BlockError("a PSD needs two or more points and one value a frequency")
    if np.any(np.diff(freq) <= 0) or np.any(freq <= 0) or np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise BlockError("a PSD needs ascending positive frequencies and finite non-negative values")
    f_low = freq[0] if f_low is None else f_low
    f_high = freq[-1] if f_high is None else f_high
    if f_high <= f_low:
        raise BlockError("empty integration band")
    inner = freq[(freq > f_low) & (freq < f_high)]
    points = np.concatenate([[f_low], inner, [f_high]])
    values = psd_at(freq, np.maximum(psd, 1e-300), points)
    values[values <= 1e-300] = 0.0
    total = 0.0
    for fa, fb, pa, pb in zip(points[:-1], points[1:], values[:-1], values[1:]):
        if pa == 0 or pb == 0:
            total += 0.5 * (pa + pb) * (fb - fa)
            continue
        slope = np.log(pb / pa) / np.log(fb / fa)
        if abs(slope + 1) < 1e-9:
            total += pa * fa * np.log(fb / fa)
        else:
            total += pa * fa / (slope + 1) * ((fb / fa) ** (slope + 1) - 1)
    return float(total)


def jitter_from_phase_noise(freq, s_phi, f_out, f_low=JITTER_LOW_HZ, f_high=JITTER_HIGH_HZ):
    """RMS jitter in s: sqrt(integral of S_phi(f) df) / (2 pi f_out), S_phi one-sided in rad^2/Hz."""
    return float(np.sqrt(integrate(freq, s_phi, f_low, f_high)) / (2 * np.pi * f_out))


def output_phase_noise(loop, table, freq=None):
    """One-sided output phase noise S_phi(f) in rad^2/Hz of each simulated source, at the lock point.

    ring:      2 L_ring(f) (f_out / f_isf)^2 |1 / (1 + G)|^2
    regulator: S_vreg (Kvco / A_reg)^2 / f^2 |1 / (1 + G)|^2
    resistor:  S_vR |Z_C2 / (R + Z_C1 + Z_C2)|^2 Kvco^2 |H_reg|^2 / f^2 |1 / (1 + G)|^2
    pump:      S_i (code / code_noise) (t_on f_ref) (2 pi N / Icp)^2 |G / (1 + G)|^2
    """
    freq = np.geomspace(JITTER_LOW_HZ, JITTER_HIGH_HZ, GRID_POINTS) if freq is None else np.asarray(freq)
    offsets = vector(table, "noise.freq_hz", positive=True, ascending=True)

    def source(key):
        return psd_at(offsets, vector(table, f"noise.{key}", offsets.size, positive=True), freq,
                      f"noise.{key}")

    f_out = loop.ratio * loop.f_ref
    error = np.abs(loop.error_transfer(freq)) ** 2
    closed = np.abs(loop.closed_loop(freq)) ** 2

    # ring, scaled from the frequency at which its ISF was taken
    rms = isf.gamma_rms(vector(table, "isf.phase"), vector(table, "isf.gamma"))
    free_running = isf.phase_noise(freq, source("ring_a2_per_hz"), rms,
                                   number(table, "isf.q_max_c", positive=True), RING_NODES)
    scale = (f_out / number(table, "isf.freq_hz", positive=True)) ** 2
    ring = 2 * free_running * scale * error

    # regulator output noise, through the ring's gain from vreg
    reg_gain = loop.regulator.dc_gain if loop.regulator is not None else 1.0
    regulator = source("regulator_v2_per_hz") * (loop.kvco / reg_gain) ** 2 / freq ** 2 * error

    # filter resistor, divided onto vctrl by the filter's own capacitors
    s = 2j * np.pi * freq
    if loop.c2 > 0:
        divider = (1 / (s * loop.c2)) / (loop.r + 1 / (s * loop.c1) + 1 / (s * loop.c2))
    else:
        divider = np.ones_like(s)
    regulator_response = np.abs(loop.regulator_response(freq)) ** 2
    resistor = (source("resistor_v2_per_hz") * np.abs(divider) ** 2 * loop.kvco ** 2 * regulator_response
                / freq ** 2 * error)

    # pump, on only while both sources conduct, scaled to the code in use
    duty = number(table, "noise.on_time_s", positive=True) * loop.f_ref
    if duty > 1:
        raise BlockError("noise.on_time_s is longer than a reference period")
    code_scale = loop.code / number(table, "noise.pump_code", positive=True)
    pump = source("pump_a2_per_hz") * code_scale * duty * (2 * np.pi * loop.ratio / loop.icp) ** 2 * closed

    return freq, {"ring": ring, "regulator": regulator, "resistor": resistor, "pump": pump}


def jitter(loop, table):
    """Integrated jitter of each source and in all (s), from 10 kHz to 25 MHz.

    The simulated sources are estimates from small-signal device noise and the ring's ISF. The
    reference and the divider with the PFD are budget lines, and every source adds in power.
    """
    f_out = loop.ratio * loop.f_ref
    freq, spectra = output_phase_noise(loop, table)
    shares = {name: jitter_from_phase_noise(freq, value, f_out) for name, value in spectra.items()}
    shares["reference"] = REFERENCE_JITTER_S
    shares["divider"] = DIVIDER_JITTER_S
    shares["total"] = float(np.sqrt(sum(shares[name] ** 2 for name in SOURCES)))
    return shares
