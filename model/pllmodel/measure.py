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
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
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
    if fb_edges.size == 1:
        return fb_edges[0] - ref_edges
    position = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1)
    before = fb_edges[position - 1]
    after = fb_edges[position]
    nearest = np.where(np.abs(before - ref_edges) <= np.abs(after - ref_edges), before, after)
    return nearest - ref_edges


def divided_edges(fb_edges, ratio):
    """Output edges of a behavioural oscillator, spread evenly over each feedback cycle."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size < 2:
        raise MeasureError("need two or more feedback edges")
    fraction = np.arange(ratio) / ratio
    inner = fb_edges[:-1, None] + np.diff(fb_edges)[:, None] * fraction[None, :]
    return np.append(inner.ravel(), fb_edges[-1])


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
    out_period = mean_period(out_edges, start, stop)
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


def lock_time(ref_edges, fb_edges, out_edges, ratio, f_ref, since, cycles=50):
    """First reference edge after `since` at which the lock rule holds over the cycles before it,
    and holds at every later edge. None when it does not hold at the last edge."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    found = None
    for end in range(ref_edges.size, 2 * cycles, -1):
        if ref_edges[end - 1] < since:
            break
        if not lock_figures(ref_edges[:end], fb_edges, out_edges, ratio, f_ref, cycles)["locked"]:
            break
        found = ref_edges[end - 1]
    return found


def mean_period(edges, start, stop):
    """Average period of the edges inside [start, stop]."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2:
        raise MeasureError("fewer than two edges in the window")
    return float((inside[-1] - inside[0]) / (inside.size - 1))


def cycle_counts(fb_edges, out_edges):
    """Output edges in each feedback cycle [fb_i, fb_i+1)."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size < 2:
        raise MeasureError("need two or more feedback edges")
    position = np.searchsorted(np.asarray(out_edges, dtype=float), fb_edges)
    return np.diff(position)


def spur_dbc(edge_sets, f_tone, start, stop):
    """Sideband of a tone in the phase of the output, in dBc, from one or more sets of edges.

    Each set (rising edges, falling edges) gets its own offset and all share the period and the
    tone, so the result is the tone in the phase of the output's fundamental.
    """
    sets = []
    for edges in edge_sets:
        edges = np.asarray(edges, dtype=float)
        sets.append(edges[(edges >= start) & (edges <= stop)])
    if not sets or min(edges.size for edges in sets) < 16:
        raise MeasureError("too few output edges for a spur")

    times = np.concatenate(sets)
    columns = []
    for index, edges in enumerate(sets):
        columns.append(np.concatenate([np.full(e.size, 1.0 if i == index else 0.0)
                                       for i, e in enumerate(sets)]))
    count = np.concatenate([np.arange(edges.size, dtype=float) for edges in sets])
    columns += [count, np.cos(2 * np.pi * f_tone * times), np.sin(2 * np.pi * f_tone * times)]
    # fit over whole tone periods (the window is whole reference cycles)
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), times, rcond=None)
    period = solution[len(sets)]
    amplitude = np.hypot(solution[-2], solution[-1])
    if period <= 0:
        raise MeasureError("output edges do not advance")
    beta = 2 * np.pi * amplitude / period
    if beta <= 0:
        return -300.0
    return float(20 * np.log10(beta / 2))


def spectrum_spur_dbc(time, value, f_carrier, f_tone, start, stop, step=None):
    """Larger sideband at f_carrier +- f_tone against the carrier, from the output's spectrum.

    The waveform is resampled evenly over [start, stop], which must hold whole tone periods, and
    weighted by a Hann window.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    span = stop - start
    periods = span * f_tone
    if span <= 0 or abs(periods - round(periods)) > 1e-3 or round(periods) < 2:
        raise MeasureError("the spectrum window must hold two or more whole tone periods")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the spectrum window runs past the waveform")
    step = step or 1 / (256 * f_carrier)
    count = int(round(span / step))
    grid = start + np.arange(count) * span / count
    samples = np.interp(grid, time, value)
    samples = samples - samples.mean()
    spectrum = np.abs(np.fft.rfft(samples * np.hanning(count)))
    resolution = 1 / span

    def bin_at(freq):
        index = int(round(freq / resolution))
        if abs(index * resolution - freq) > 1e-6 * freq or index >= spectrum.size:
            raise MeasureError(f"{freq:g} Hz is not on the spectrum's grid")
        return spectrum[index]

    carrier = bin_at(f_carrier)
    if carrier <= 0:
        raise MeasureError("no carrier in the spectrum")
    side = max(bin_at(f_carrier - f_tone), bin_at(f_carrier + f_tone))
    return float(20 * np.log10(max(side, 1e-15 * carrier) / carrier))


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


def cycle_average(time, value, edges):
    """Mean of value over each interval between consecutive edges."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges >= time[0]) & (edges <= time[-1])]
    if edges.size < 2:
        raise MeasureError("need two or more edges inside the waveform")
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    at_edges = np.interp(edges, time, integral)
    return edges[:-1], np.diff(at_edges) / np.diff(edges)


def correction(skew, vc1_at_edges, zero_skew, floor=100e-12):
    """Does C1 move the way the phase error asks? FB late (skew above the zero-charge skew) must
    raise C1. Returns the summed phase error (s times cycles), the change of C1 (V) and the verdict.
    A phase error too small to judge raises MeasureError."""
    skew = np.asarray(skew, dtype=float)
    vc1 = np.asarray(vc1_at_edges, dtype=float)
    if skew.size < 2 or vc1.size != skew.size:
        raise MeasureError("need a skew and a C1 voltage at each of two or more reference edges")
    # the pump acts on the skew of each edge, and C1 shows it by the next edge
    error = float(np.sum(skew[:-1] - zero_skew))
    change = float(vc1[-1] - vc1[0])
    if abs(error) < floor:
        raise MeasureError(f"summed phase error {error * 1e12:.1f} ps is too small to judge the correction")
    return {"phase_sum": error, "vc1_change": change, "right_sign": int(error * change > 0)}
