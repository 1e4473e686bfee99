"""Edge and lock measurements on simulated loop waveforms."""

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


def load_columns(path, names):
    """Read an ngspice wrdata file: one (time, value) pair of columns per vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns, got {data.shape}")
    time = data[:, 0]
    if not np.all(np.diff(time) >= 0):
        raise MeasureError(f"{path}: time is not increasing")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal vectors of two or more points")
    if not np.all(np.isfinite(value)):
        raise MeasureError("waveform holds a value that is not finite")
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pair_skew(ref_edges, fb_edges):
    """Skew of each reference edge to the nearest feedback edge (positive: feedback late)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no reference or no feedback edges")
    position = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1)
    before = fb_edges[position - 1]
    after = fb_edges[position]
    nearest = np.where(np.abs(before - ref_edges) <= np.abs(after - ref_edges), before, after)
    return nearest - ref_edges


def lock_figures(ref_edges, fb_edges, out_edges, ratio, f_ref, cycles=50,
                 skew_limit=100e-12, drift_limit=2e-12, period_limit=1e-3):
    """Lock state and static phase error over the last two stretches of `cycles` reference cycles."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < 2 * cycles + 1:
        raise MeasureError(f"{ref_edges.size} reference edges, need {2 * cycles + 1}")
    skew = pair_skew(ref_edges, fb_edges)
    last = skew[-cycles:]
    before = skew[-2 * cycles:-cycles]
    start, stop = ref_edges[-cycles - 1], ref_edges[-1]

    out_edges = np.asarray(out_edges, dtype=float)
    inside = out_edges[(out_edges >= start) & (out_edges <= stop)]
    if inside.size < 2:
        raise MeasureError("no output edges in the last stretch")
    out_period = (inside[-1] - inside[0]) / (inside.size - 1)
    period_error = abs(out_period * ratio * f_ref - 1.0)

    drift = abs(last.mean() - before.mean())
    locked = bool(np.max(np.abs(last)) <= skew_limit and drift <= drift_limit
                  and period_error <= period_limit)
    return {
        "locked": int(locked),
        "spe": float(abs(last.mean())),
        "spe_signed": float(last.mean()),
        "spe_before": float(before.mean()),
        "skew_peak": float(np.max(np.abs(last))),
        "drift": float(drift),
        "out_period": float(out_period),
        "period_error": float(period_error),
        "start": float(start),
        "stop": float(stop),
    }


def spur_dbc(out_edges, f_tone, start, stop):
    """Sideband of a tone in the phase of the output edges, in dBc."""
    edges = np.asarray(out_edges, dtype=float)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 16:
        raise MeasureError("too few output edges for a spur")
    count = np.arange(edges.size)
    slope, offset = np.polyfit(count, edges, 1)
    error = edges - (offset + slope * count)
    # fit a sine and cosine at the tone over whole tone periods (the stretch is whole reference cycles)
    basis = np.column_stack([np.cos(2 * np.pi * f_tone * edges), np.sin(2 * np.pi * f_tone * edges),
                             np.ones_like(edges)])
    solution, *_ = np.linalg.lstsq(basis, error, rcond=None)
    amplitude = np.hypot(solution[0], solution[1])
    beta = 2 * np.pi * amplitude / slope
    if beta <= 0:
        return -300.0
    return float(20 * np.log10(beta / 2))


def mean_power(time, supply_volts, supply_current, start, stop):
    """Mean power drawn from a supply over [start, stop] (current positive out of the source)."""
    time = np.asarray(time, dtype=float)
    if stop <= start:
        raise MeasureError("empty power window")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no samples in the power window")
    power = np.asarray(supply_volts, dtype=float)[inside] * np.asarray(supply_current, dtype=float)[inside]
    return float(np.trapezoid(power, time[inside]) / (time[inside][-1] - time[inside][0]))
