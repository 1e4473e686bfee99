"""Figures of the loop bench's runs, and the behavioural oscillator fitted to a block table.

usage: python3 -m pllmodel.loop_figures oscillator BLOCKS RATIO BAND
       python3 -m pllmodel.loop_figures settling WAVES RATIO VDD CLOSE [BLOCKS BAND CODE VLOCK]
       python3 -m pllmodel.loop_figures held WAVES RATIO VDD LEVEL_END [LEVEL_END ...]
       python3 -m pllmodel.loop_figures transistor WAVES RATIO VDD SETTLED STRETCH_START STEP_TIME STEP [BLOCKS BAND CODE]
       python3 -m pllmodel.loop_figures whole WAVES RATIO VDD
       python3 -m pllmodel.loop_figures behavioural WAVES RATIO
"""

import json
import sys

import numpy as np
from scipy.interpolate import PchipInterpolator

from . import step
from .constants import F_REF
from .measure import (MeasureError, correction, crossings, cycle_counts, divided_edges, load_columns,
                      lock_figures, lock_time, mean_period, mean_power, pair_skew, spectrum_spur_dbc,
                      spur_dbc)

SETTLING_WAVES = ["ref", "fb", "vctrl", "vc1"]
HELD_WAVES = ["fb", "out", "vctrl", "vc1"]
TRANSISTOR_WAVES = ["ref", "fb", "out", "vdd", "isupply", "vctrl", "vc1"]
OSCILLATOR_STEP_V = 2.5e-3
REGULATOR_BAND_HZ = 50e6
REGULATOR_ORDERS = ((0, 1), (1, 1), (1, 2), (2, 2))
MODEL_SPAN_S = 2e-6
STRETCH_CYCLES = 6
STRETCH_SPAN_S = 2e-12
STEP_CYCLES = 10


class FigureError(ValueError):
    """A run or table that cannot give the loop figures."""


def oscillator(blocks, ratio, band):
    """The behavioural oscillator of the settling run, fitted to a corner's block table."""
    from . import calibration, table
    from .regulator import Regulator, fit_rational

    try:
        table.check(blocks, noise=False)
        vlock, kvco = table.lock_point(blocks, ratio, band)
        grid, freq = table.band_curve(blocks, band)
        regulator = Regulator.from_table(blocks)
        # Only the loop's band is fitted, by a low order: a fit out to the table's last point has
        # poles at hundreds of MHz, and XSPICE then takes steps of femtoseconds.
        inside = regulator.freq_hz <= REGULATOR_BAND_HZ
        if np.count_nonzero(inside) < 4:
            raise table.BlockError(f"regulator table has fewer than 4 points up to {REGULATOR_BAND_HZ:g} Hz")
        numerator, denominator, scale, fit_error = fit_rational(regulator.freq_hz[inside],
                                                                regulator.measured[inside], REGULATOR_ORDERS)
        latency = table.number(blocks, "latency_divider_s", positive=True)
        found = calibration.emulate(blocks, ratio)
    except (table.BlockError, calibration.CalibrationError) as error:
        raise FigureError(str(error)) from error
    if found["failed"] or found["band"] != band:
        raise FigureError(f"calibration at N = {ratio} ends in band {found['band']} "
                          f"(failed {found['failed']}), not band {band}")

    # the band's curve, dense enough that the oscillator's straight segments follow the cubic,
    # and carried on straight past the table so that the oscillator never clamps
    count = int(round((grid[-1] - grid[0]) / OSCILLATOR_STEP_V)) + 1
    control = np.linspace(grid[0], grid[-1], count)
    curve = PchipInterpolator(grid, freq)(control)
    low_slope = (freq[1] - freq[0]) / (grid[1] - grid[0])
    high_slope = (freq[-1] - freq[-2]) / (grid[-1] - grid[-2])
    below = max(grid[0] - 0.5, grid[0] - 0.9 * freq[0] / low_slope)
    control = np.concatenate([[below], control, [grid[-1] + 0.5]])
    curve = np.concatenate([[freq[0] + (below - grid[0]) * low_slope], curve,
                            [freq[-1] + 0.5 * high_slope]])
    # the lock voltage itself, so that the held oscillator runs at exactly N f_ref
    keep = np.abs(control - vlock) > 1e-6
    control = np.append(control[keep], vlock)
    curve = np.append(curve[keep], ratio * F_REF)
    order = np.argsort(control)
    control, curve = control[order], curve[order]

    return {
        "vlock_v": vlock,
        "kvco_hz_per_v": kvco,
        "tap": int(found["tap"]),
        "tap_v": float(blocks["preset"]["tap_v"][found["tap"]]),
        "control_v": control.tolist(),
        "freq_hz": curve.tolist(),
        "regulator_numerator": [float(value) for value in numerator],
        "regulator_denominator": [float(value) for value in denominator],
        "regulator_scale_rad_s": float(scale),
        "regulator_fit_error": float(fit_error),
        "latency_s": latency,
    }


def settling(path, ratio, vdd, close, model=None):
    """Lock figures of the settling run; model = (blocks, band, code, vlock) adds step_error_pct."""
    time, wave = load_columns(path, SETTLING_WAVES)
    ref = crossings(time, wave["ref"], vdd / 2)
    fb = crossings(time, wave["fb"], vdd / 2)
    after = ref[ref > close]
    if after.size < 101:
        raise MeasureError(f"{after.size} reference edges after closing, need 101")
    before = ref[ref <= close]
    if before.size == 0:
        raise MeasureError("no reference edge before the loop closes")
    out = divided_edges(fb[fb > before[-1] - 0.5 / F_REF], ratio)
    lock = lock_figures(after, fb, out, ratio, F_REF)
    since = lock_time(after, fb, out, ratio, F_REF, close)
    window = (time >= lock["start"]) & (time <= lock["stop"])
    skew = pair_skew(after, fb)
    figures = {
        "locked": lock["locked"],
        "spe_signed": lock["spe_signed"],
        "spe_before": lock["spe_before"],
        "spe": lock["spe"],
        "skew_peak": lock["skew_peak"],
        "period_error": lock["period_error"],
        "phase0": float(pair_skew(before[-1:], fb)[0]),
        "lock_after": None if since is None else since - close,
        "vctrl_final": float(wave["vctrl"][window].mean()),
        "vc1_final": float(wave["vc1"][window].mean()),
        "vc1_close": float(np.interp(close, time, wave["vc1"])),
        "times": after - close,
        "skew": skew,
        "vc1_edges": np.interp(after, time, wave["vc1"]),
    }
    if model is not None:
        figures["step_error"] = step_error(figures, ratio, *model)
    return figures


def step_error(figures, ratio, blocks, band, code, vlock):
    """Largest difference of the model's phase error from the settling run's over the first
    MODEL_SPAN_S after closing, as a share of the start's phase error. The pump is enabled inside
    the closing cycle, whose charge the sampled model has no edge for, so the comparison starts
    at the next reference edge from the skew and C1 voltage measured there."""
    times = figures["times"]
    inside = np.nonzero(times <= MODEL_SPAN_S)[0][1:]
    if inside.size < 2:
        raise MeasureError("fewer than two reference edges to compare with the model")
    first = inside[0]
    predicted = step.predict_phase_error(blocks, ratio, band, code, times[inside] - times[first],
                                         figures["skew"][first], figures["vc1_edges"][first] - vlock, 0.0)
    return step.step_error_pct(predicted, figures["skew"][inside], figures["phase0"])


def held(path, ratio, vdd, level_ends, cycles=2):
    """Output frequency over the last cycles of each held level (N over the feedback period), the
    run's last feedback edges and its closing vctrl and C1 voltages."""
    time, wave = load_columns(path, HELD_WAVES)
    fb = crossings(time, wave["fb"], vdd / 2)
    if fb.size < 2:
        raise MeasureError("fewer than two feedback edges in the held run")
    ends = [float(end) for end in level_ends]
    if not ends or any(b <= a for a, b in zip(ends, ends[1:])) or ends[-1] > time[-1] * (1 + 1e-9):
        raise MeasureError("level ends must rise and lie inside the run")
    # the output carries the reference until the output select has switched, so the frequency is
    # taken from the feedback edges
    figures = {f"f_out_{index + 1}": ratio / mean_period(fb, end - cycles / F_REF, end)
               for index, end in enumerate(ends)}
    figures.update({
        "fb_a": float(fb[-2]),
        "fb_b": float(fb[-1]),
        "vctrl_end": float(wave["vctrl"][-1]),
        "vc1_end": float(wave["vc1"][-1]),
    })
    return figures


def step_prediction(blocks, ratio, band, code, times, phase0, frequency_error):
    """The model's skew after a reference phase step, from the measured state at the step: the
    skew phase0 (s) at the step's edge and the output's relative frequency error, which sets C1
    and vctrl off the lock voltage by frequency_error N f_ref / Kvco."""
    from . import table

    _, kvco = table.lock_point(blocks, ratio, band)
    offset = frequency_error * ratio * F_REF / kvco
    return step.predict_phase_error(blocks, ratio, band, code, times, phase0, offset, 0.0)


def transistor(path, ratio, vdd, settled, stretch_start, step_time, step_s, model=None):
    """Figures of the transistor run: a locked stretch from stretch_start to the reference phase
    step, whose first delayed reference edge comes at step_time, then the response to the step.

    The run starts at the settled skew of the settling run (settled, s). The stretch gives the spur
    and the power, and is refused when it still moves: when any of its skews lies more than
    STRETCH_SPAN_S from its mean, or its straight-line trend over the stretch exceeds that. Its
    offset from the settling run's skew is printed beside it. The count and the correction's sign are judged on the step, and with
    model = (blocks, band, code) the skew after the step is compared with the model's prediction
    from the measured skew and frequency at the step.
    """
    if not step_s > 0:
        raise MeasureError(f"the reference step must be a positive delay, not {step_s!r}")
    time, wave = load_columns(path, TRANSISTOR_WAVES)
    ref = crossings(time, wave["ref"], vdd / 2)
    fb = crossings(time, wave["fb"], vdd / 2)
    rising = crossings(time, wave["out"], vdd / 2)
    falling = crossings(time, wave["out"], vdd / 2, rising=False)
    stretch = ref[(ref >= stretch_start - 1e-12) & (ref < step_time - 0.5 / F_REF)]
    after = ref[ref >= step_time - 0.5 / F_REF]
    if stretch.size < STRETCH_CYCLES + 1:
        raise MeasureError(f"{stretch.size} reference edges in the stretch, need {STRETCH_CYCLES + 1}")
    if after.size < STEP_CYCLES + 1:
        raise MeasureError(f"{after.size} reference edges from the step on, need {STEP_CYCLES + 1}")
    if abs(after[0] - step_time) > 0.25 / F_REF:
        raise MeasureError(f"no reference edge at the step ({step_time:.4g} s)")

    # stretch
    skew = pair_skew(stretch, fb)
    mean = float(skew.mean())
    span = float(np.max(np.abs(skew - mean)))
    trend = float(np.polyfit(stretch - stretch[0], skew, 1)[0] * (stretch[-1] - stretch[0]))
    start, stop = float(stretch[0]), float(stretch[-1])
    fb_stretch = fb[(fb >= start - 0.5 / F_REF) & (fb <= stop + 0.5 / F_REF)]
    frequency_error = 1 / (mean_period(fb_stretch, start - 0.5 / F_REF, stop + 0.5 / F_REF) * F_REF) - 1
    refused = span > STRETCH_SPAN_S or abs(trend) > STRETCH_SPAN_S
    figures = {
        "stretch_refused": int(refused),
        "stretch_cycles": int(stretch.size - 1),
        "stretch_skew": mean,
        "stretch_span": span,
        "stretch_trend": trend,
        "stretch_offset": mean - settled,
        "stretch_frequency_error": float(frequency_error),
    }
    if not refused:
        figures["spur"] = spur_dbc([rising, falling], F_REF, start, stop)
        figures["spur_spectrum"] = spectrum_spur_dbc(time, wave["out"], ratio * F_REF, F_REF, start, stop)
        figures["power"] = mean_power(time, wave["vdd"], -wave["isupply"], start, stop)

    # step: every feedback cycle counts N output edges, and C1 moves the way the phase error asks
    counts = cycle_counts(fb[(fb >= ref[0] - 0.5 / F_REF) & (fb <= ref[-1] + 0.5 / F_REF)], rising)
    if counts.size == 0:
        raise MeasureError("no whole feedback cycle in the run")
    step_skew = pair_skew(after, fb)
    vc1 = np.interp(after, time, wave["vc1"])
    verdict = correction(step_skew, vc1, mean)
    error = step_skew - mean
    figures.update({
        "count_min": int(counts.min()),
        "count_max": int(counts.max()),
        "right_sign": verdict["right_sign"],
        "phase_sum": verdict["phase_sum"],
        "vc1_change": verdict["vc1_change"],
        "step": float(error[0]),
        "step_last": float(error[-1]),
        "step_cycles": int(after.size - 1),
    })
    figures["good"] = int(figures["count_min"] == ratio and figures["count_max"] == ratio
                          and verdict["right_sign"] == 1 and not refused)
    if model is not None:
        blocks, band, code = model
        predicted = step_prediction(blocks, ratio, band, code, after - after[0], error[0], frequency_error)
        figures["step_error"] = step.step_error_pct(predicted, error, step_s)
    return figures


def whole(path, ratio, vdd):
    """Lock figures of a whole-transistor run from the preset: the old single run."""
    time, wave = load_columns(path, TRANSISTOR_WAVES)
    ref = crossings(time, wave["ref"], vdd / 2)
    fb = crossings(time, wave["fb"], vdd / 2)
    rising = crossings(time, wave["out"], vdd / 2)
    falling = crossings(time, wave["out"], vdd / 2, rising=False)
    lock = lock_figures(ref, fb, rising, ratio, F_REF)
    lock["spur"] = spur_dbc([rising, falling], F_REF, lock["start"], lock["stop"])
    lock["power"] = mean_power(time, wave["vdd"], -wave["isupply"], lock["start"], lock["stop"])
    return lock


def behavioural(path, ratio):
    """Lock figures of the behavioural deck, whose logic levels are 0 and 1."""
    time, wave = load_columns(path, ["ref", "fb", "out"])
    edges = {name: crossings(time, wave[name], 0.5) for name in wave}
    return lock_figures(edges["ref"], edges["fb"], edges["out"], ratio, F_REF)


def _print_locked(lock, names):
    # The phase error, spur and power are defined in lock only. An unlocked run prints them
    # under other names, so that no row reads them as figures of a locked loop.
    suffix = "" if lock["locked"] else "_unlocked"
    for name, key, scale, form in names:
        print(f"{name.format(suffix)} = {lock[key] * scale:{form}}")


def main(argv):
    if not argv or argv[0] not in ("oscillator", "settling", "held", "transistor", "whole", "behavioural"):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    command, arguments = argv[0], argv[1:]
    try:
        if command == "oscillator" and len(arguments) == 3:
            with open(arguments[0]) as handle:
                blocks = json.load(handle)
            print(json.dumps(oscillator(blocks, int(arguments[1]), int(arguments[2]))))
        elif command == "settling" and len(arguments) in (4, 8):
            path, ratio, vdd, close = arguments[0], int(arguments[1]), float(arguments[2]), float(arguments[3])
            model = None
            if len(arguments) == 8:
                with open(arguments[4]) as handle:
                    blocks = json.load(handle)
                model = (blocks, int(arguments[5]), int(arguments[6]), float(arguments[7]))
            lock = settling(path, ratio, vdd, close, model)
            _print_locked(lock, [("settling_locked", "locked", 1, "d"), ("spe{}_ps", "spe", 1e12, ".3f"),
                                 ("spe_signed{}_ps", "spe_signed", 1e12, ".3f"),
                                 ("spe_before{}_ps", "spe_before", 1e12, ".3f"),
                                 ("skew_peak_ps", "skew_peak", 1e12, ".3f"),
                                 ("period_error_ppm", "period_error", 1e6, ".1f"),
                                 ("phase0_ps", "phase0", 1e12, ".1f"),
                                 ("vctrl_final_v", "vctrl_final", 1, ".5f"),
                                 ("vc1_final_v", "vc1_final", 1, ".5f"),
                                 ("vc1_close_v", "vc1_close", 1, ".5f")])
            if lock["lock_after"] is not None:
                print(f"lock_after_us = {lock['lock_after'] * 1e6:.3f}")
            if "step_error" in lock:
                print(f"settling_step_error_pct = {lock['step_error']:.2f}")
        elif command == "held" and len(arguments) >= 4:
            ends = [float(value) for value in arguments[3:]]
            for name, value in held(arguments[0], int(arguments[1]), float(arguments[2]), ends).items():
                print(f"{name} = {value!r}")
        elif command == "transistor" and len(arguments) in (7, 10):
            model = None
            if len(arguments) == 10:
                with open(arguments[7]) as handle:
                    model = (json.load(handle), int(arguments[8]), int(arguments[9]))
            run = transistor(arguments[0], int(arguments[1]), float(arguments[2]),
                             *[float(value) for value in arguments[3:7]], model)
            rows = [("transistor_good", "good", 1, "d"), ("stretch_refused", "stretch_refused", 1, "d"),
                    ("stretch_cycles", "stretch_cycles", 1, "d"), ("stretch_skew_ps", "stretch_skew", 1e12, ".3f"),
                    ("stretch_span_ps", "stretch_span", 1e12, ".3f"), ("stretch_trend_ps", "stretch_trend", 1e12, ".3f"),
                    ("stretch_offset_ps", "stretch_offset", 1e12, ".3f"),
                    ("stretch_frequency_error_ppm", "stretch_frequency_error", 1e6, ".2f"),
                    ("count_min", "count_min", 1, "d"), ("count_max", "count_max", 1, "d"),
                    ("correction_right", "right_sign", 1, "d"), ("phase_sum_ps", "phase_sum", 1e12, ".1f"),
                    ("vc1_change_uv", "vc1_change", 1e6, ".2f"), ("step_first_ps", "step", 1e12, ".1f"),
                    ("step_last_ps", "step_last", 1e12, ".1f"), ("step_cycles", "step_cycles", 1, "d"),
                    ("spur_edges_dbc", "spur", 1, ".2f"), ("spur_spectrum_dbc", "spur_spectrum", 1, ".2f"),
                    ("power_stretch_mw", "power", 1e3, ".3f"), ("step_error_pct", "step_error", 1, ".2f")]
            for name, key, scale, form in rows:
                if key in run:
                    print(f"{name} = {run[key] * scale:{form}}")
        elif command == "whole" and len(arguments) == 3:
            lock = whole(arguments[0], int(arguments[1]), float(arguments[2]))
            print(f"locked = {lock['locked']}")
            _print_locked(lock, [("spe{}_ps", "spe", 1e12, ".3f"), ("spe_signed{}_ps", "spe_signed", 1e12, ".3f"),
                                 ("spe_before{}_ps", "spe_before", 1e12, ".3f"),
                                 ("skew_peak_ps", "skew_peak", 1e12, ".3f"),
                                 ("period_error_ppm", "period_error", 1e6, ".1f"),
                                 ("spur{}_dbc", "spur", 1, ".2f"), ("power{}_mw", "power", 1e3, ".3f")])
        elif command == "behavioural" and len(arguments) == 2:
            lock = behavioural(arguments[0], int(arguments[1]))
            print(f"locked = {lock['locked']}")
            _print_locked(lock, [("spe{}_ps", "spe", 1e12, ".3f"), ("spe_signed{}_ps", "spe_signed", 1e12, ".3f"),
                                 ("spe_before{}_ps", "spe_before", 1e12, ".3f")])
        else:
            print(__doc__.strip(), file=sys.stderr)
            return 2
    except (OSError, ValueError, KeyError, IndexError) as error:
        print(f"loop_figures {command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
