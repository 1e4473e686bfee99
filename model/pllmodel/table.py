"""Block table of one corner: reading, checks and the small-signal values at a lock point."""

import copy
import json
import math

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from .constants import BAND_MAX, BAND_MIN, F_REF

BOLTZMANN = 1.380649e-23


class BlockError(ValueError):
    """A block table that is missing, garbled or cannot give the value asked for."""


def _get(table, path):
    node = table
    for key in path.split("."):
        if not isinstance(node, dict) or key not in node:
            raise BlockError(f"block table has no {path}")
        node = node[key]
    return node


def number(table, path, positive=False):
    value = _get(table, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BlockError(f"{path} is not a number: {value!r}")
    if positive and value <= 0:
        raise BlockError(f"{path} must be positive: {value!r}")
    return float(value)


def vector(table, path, length=None, positive=False, ascending=False):
    return _array(_get(table, path), path, length, positive, ascending)


def _array(value, path, length=None, positive=False, ascending=False):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise BlockError(f"{path} is not a list of numbers") from error
    if array.ndim != 1 or array.size == 0:
        raise BlockError(f"{path} must be a flat list of numbers")
    if not np.all(np.isfinite(array)):
        raise BlockError(f"{path} holds a value that is not finite")
    if length is not None and array.size != length:
        raise BlockError(f"{path} has {array.size} values, expected {length}")
    if positive and np.any(array <= 0):
        raise BlockError(f"{path} holds a value that is not positive")
    if ascending and np.any(np.diff(array) <= 0):
        raise BlockError(f"{path} is not strictly ascending")
    return array


def matrix(table, path, rows, columns, positive=False):
    value = _get(table, path)
    if not isinstance(value, list) or len(value) != rows:
        raise BlockError(f"{path} must hold {rows} lists")
    result = []
    for index, row in enumerate(value):
        if not isinstance(row, list):
            raise BlockError(f"{path}[{index}] is not a list")
        result.append(_array(row, f"{path}[{index}]", columns, positive))
    return np.vstack(result)


TEMPERATURE_KEYS = ("temp_c", "ring", "pump", "filter", "preset")


def check(table, noise=True):
    """Read every field that the model uses once, so that a garbled table fails before any figure."""
    if not isinstance(table, dict):
        raise BlockError("block table is not a JSON object")
    ring_grid = vector(table, "ring.vctrl_v", ascending=True)
    if ring_grid.size < 2:
        raise BlockError("ring.vctrl_v needs two or more voltages")
    matrix(table, "ring.freq_hz", BAND_MAX - BAND_MIN + 1, ring_grid.size, positive=True)
    vout = vector(table, "pump.vout_v", ascending=True)
    codes = vector(table, "pump.code", positive=True, ascending=True)
    matrix(table, "pump.up_a", codes.size, vout.size, positive=True)
    matrix(table, "pump.down_a", codes.size, vout.size, positive=True)
    number(table, "filter.r_ohm", positive=True)
    number(table, "filter.c1_f", positive=True)
    if number(table, "filter.c2_f") < 0:
        raise BlockError("filter.c2_f is negative")
    frequencies = vector(table, "regulator.freq_hz", positive=True, ascending=True)
    vector(table, "regulator.gain", frequencies.size, positive=True)
    vector(table, "regulator.phase_deg", frequencies.size)
    if number(table, "latency_s") < 0:
        raise BlockError("latency_s is negative")
    if noise:
        phase = vector(table, "isf.phase")
        vector(table, "isf.gamma", phase.size)
        number(table, "isf.q_max_c", positive=True)
        number(table, "isf.freq_hz", positive=True)
        offsets = vector(table, "noise.freq_hz", positive=True, ascending=True)
        for key in ("pump_a2_per_hz", "resistor_v2_per_hz", "regulator_v2_per_hz", "ring_a2_per_hz"):
            vector(table, f"noise.{key}", offsets.size, positive=True)
        number(table, "noise.pump_code", positive=True)
        number(table, "noise.on_time_s", positive=True)
        # A density below the resistor's thermal floor is most likely its short-circuit current
        # density (A2/Hz) written where the series voltage belongs.
        floor = 4 * BOLTZMANN * (number(table, "temp_c") + 273.15) * number(table, "filter.r_ohm", positive=True)
        if vector(table, "noise.resistor_v2_per_hz")[-1] < 0.5 * floor:
            raise BlockError(f"noise.resistor_v2_per_hz ends at {vector(table, 'noise.resistor_v2_per_hz')[-1]:.3g} "
                             f"V2/Hz, below half of 4kTR ({floor:.3g} V2/Hz)")
    if "other_temp" in table:
        other = at_other_temperature(table)
        check(other, noise=False)
    return table


def load(path, noise=True):
    """Read and check a block table written by the model bench."""
    try:
        with open(path) as handle:
            table = json.load(handle)
    except OSError as error:
        raise BlockError(f"{path}: {error}") from error
    except json.JSONDecodeError as error:
        raise BlockError(f"{path}: not JSON: {error}") from error
    return check(table, noise)


def at_other_temperature(table):
    """The table with its temperature-dependent sections taken from other_temp."""
    other = table.get("other_temp")
    if not isinstance(other, dict):
        raise BlockError("block table has no other_temp section")
    result = copy.deepcopy(table)
    del result["other_temp"]
    for key in TEMPERATURE_KEYS:
        if key not in other:
            raise BlockError(f"other_temp has no {key}")
        result[key] = copy.deepcopy(other[key])
    return result


def band_curve(table, band):
    """Ring output frequency f(vctrl) of one band, a shape-preserving cubic through the table."""
    if not BAND_MIN <= band <= BAND_MAX or int(band) != band:
        raise BlockError(f"band {band} is outside {BAND_MIN} to {BAND_MAX}")
    grid = vector(table, "ring.vctrl_v", ascending=True)
    freq = matrix(table, "ring.freq_hz", BAND_MAX - BAND_MIN + 1, grid.size, positive=True)[int(band)]
    if np.any(np.diff(freq) <= 0):
        raise BlockError(f"ring.freq_hz of band {band} does not rise with vctrl")
    return grid, freq


def lock_point(table, ratio, band):
    """Lock voltage and Kvco of a band: f(v_lock) = N f_ref, Kvco = df/dvctrl there (Hz/V).

    Inside the table, f(vctrl) is a monotone cubic (PCHIP). Beyond its ends the end segment's
    straight line is extended, so that a lock point outside the control window still gets a
    voltage (and the window margin goes negative) instead of no answer.
    """
    grid, freq = band_curve(table, band)
    target = ratio * F_REF
    if target < freq[0]:
        slope = (freq[1] - freq[0]) / (grid[1] - grid[0])
        return float(grid[0] + (target - freq[0]) / slope), float(slope)
    if target > freq[-1]:
        slope = (freq[-1] - freq[-2]) / (grid[-1] - grid[-2])
        return float(grid[-1] + (target - freq[-1]) / slope), float(slope)
    curve = PchipInterpolator(grid, freq)
    vlock = brentq(lambda v: float(curve(v)) - target, grid[0], grid[-1], xtol=1e-12)
    return float(vlock), float(curve.derivative()(vlock))


def pump_current(table, code, vout):
    """Icp at a code and output voltage, the mean of the up and down magnitudes (A).

    Each measured code is interpolated linearly in vout. Between measured codes the current is
    interpolated linearly in code; beyond the measured codes it is scaled in proportion to the
    code from the nearest measured one.
    """
    if code <= 0:
        raise BlockError(f"pump code {code} is not positive")
    vout_grid = vector(table, "pump.vout_v", ascending=True)
    codes = vector(table, "pump.code", positive=True, ascending=True)
    up = matrix(table, "pump.up_a", codes.size, vout_grid.size, positive=True)
    down = matrix(table, "pump.down_a", codes.size, vout_grid.size, positive=True)
    mean = 0.5 * (up + down)
    if vout_grid.size == 1:
        per_code = mean[:, 0]
    else:
        per_code = np.array([_linear(vout_grid, row, vout) for row in mean])
    if code <= codes[0]:
        return float(per_code[0] * code / codes[0])
    if code >= codes[-1]:
        return float(per_code[-1] * code / codes[-1])
    return float(np.interp(code, codes, per_code))


def _linear(x, y, at):
    """Piecewise-linear interpolation, extended with the end segments."""
    if at <= x[0]:
        return y[0] + (at - x[0]) * (y[1] - y[0]) / (x[1] - x[0])
    if at >= x[-1]:
        return y[-1] + (at - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2])
    return float(np.interp(at, x, y))


def filter_values(table):
    """R, C1 and C2 of the loop filter."""
    return (number(table, "filter.r_ohm", positive=True), number(table, "filter.c1_f", positive=True),
            number(table, "filter.c2_f"))
