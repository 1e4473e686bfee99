"""Figures of the loop bench's runs, and the behavioural oscillator fitted to a block table.

usage: python3 -m pllmodel.loop_figures oscillator BLOCKS RATIO BAND
       python3 -m pllmodel.loop_figures settling WAVES RATIO VDD CLOSE [BLOCKS BAND CODE VLOCK]
       python3 -m pllmodel.loop_figures lead WAVES RATIO VDD
       python3 -m pllmodel.loop_figures transistor WAVES RATIO VDD ZERO_SKEW ENABLE
       python3 -m pllmodel.loop_figures whole WAVES RATIO VDD
       python3 -m pllmodel.loop_figures behavioural WAVES RATIO
"""

import json
import sys

import numpy as np
from scipy.interpolate import PchipInterpolator

from .constants import F_REF
from .measure import (MeasureError, correction, crossings, cycle_counts, divided_edges, load_columns,
                      lock_figures, lock_time, mean_period, mean_power, pair_skew, spectrum_spur_dbc,
                      spur_dbc)

SETTLING_WAVES = ["ref", "fb", "vctrl", "vc1"]
LEAD_WAVES = ["fb", "out", "vctrl", "vc1"]
TRANSISTOR_WAVES = ["ref", "fb", "out", "vdd", "isupply", "vctrl", "vc1"]
OSCILLATOR_STEP_V = 2.5e-3
REGULATOR_BAND_HZ = 50e6
REGULATOR_ORDERS = ((0, 1), (1, 1), (1, 2), (2, 2))
MODEL_SPAN_S = 2e-6
SPUR_CYCLES = 6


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
    }
    if model is not None:
        figures["step_error"] = step_error(figures, ratio, *model)
    return figures


def step_error(figures, ratio, blocks, band, code, vlock):
    """Largest difference of the model's phase error from the settling run's, as a share of the
    start's phase error, over the first MODEL_SPAN_S after closing."""
    from . import step

    inside = figures["times"] <= MODEL_SPAN_S
    times = figures["times"][inside]
    predicted = step.predict_phase_error(blocks, ratio, band, code, times, figures["phase0"],
                                         figures["vc1_close"] - vlock)
    return step.step_error_pct(predicted, figures["skew"][inside], figures["phase0"])


def lead(path, ratio, vdd, cycles=2):
    """Output frequency over the lead-in's last cycles, its last feedback edges and C1 voltages."""
    time, wave = load_columns(path, LEAD_WAVES)
    fb = crossings(time, wave["fb"], vdd / 2)
    out = crossings(time, wave["out"], vdd / 2)
    if fb.size < 2:
        raise MeasureError("fewer than two feedback edges in the lead-in")
    period = mean_period(out, time[-1] - cycles / F_REF, time[-1])
    return {
        "f_out": 1 / period,
        "fb_a": float(fb[-2]),
        "fb_b": float(fb[-1]),
        "vctrl_end": float(wave["vctrl"][-1]),
        "vc1_end": float(wave["vc1"][-1]),
        "vc1_mid": float(np.interp(time[-1] / 2, time, wave["vc1"])),
    }


def transistor(path, ratio, vdd, zero_skew, enable):
    """Count, correction, spur and power of the ten-cycle transistor run, whose pump is enabled
    just after the reference edge at `enable`; earlier reference edges only clear the PFD."""
    time, wave = load_columns(path, TRANSISTOR_WAVES)
    ref = crossings(time, wave["ref"], vdd / 2)
    ref = ref[ref >= enable - 1e-9]
    fb = crossings(time, wave["fb"], vdd / 2)
    rising = crossings(time, wave["out"], vdd / 2)
    falling = crossings(time, wave["out"], vdd / 2, rising=False)
    if ref.size < SPUR_CYCLES + 2:
        raise MeasureError(f"{ref.size} reference edges, need {SPUR_CYCLES + 2}")
    counts = cycle_counts(fb[(fb >= ref[0] - 0.5 / F_REF) & (fb <= ref[-1] + 0.5 / F_REF)], rising)
    if counts.size == 0:
        raise MeasureError("no whole feedback cycle in the run")
    period = mean_period(rising, ref[0], ref[-1])
    skew = pair_skew(ref, fb)
    vc1 = np.interp(ref, time, wave["vc1"])
    verdict = correction(skew, vc1, zero_skew)

    start = ref[-1] - SPUR_CYCLES / F_REF
    stop = ref[-1]
    spur = spur_dbc([rising, falling], F_REF, start, stop)
    spectrum = spectrum_spur_dbc(time, wave["out"], ratio * F_REF, F_REF, start, stop)
    power = mean_power(time, wave["vdd"], -wave["isupply"], start, stop)
    period_error = abs(period * ratio * F_REF - 1)
    good = bool(np.all(counts == ratio) and period_error <= 1e-3 and verdict["right_sign"])
    return {
        "good": int(good),
        "cycles": int(ref.size - 1),
        "count_min": int(counts.min()),
        "count_max": int(counts.max()),
        "period_error": period_error,
        "right_sign": verdict["right_sign"],
        "phase_sum": verdict["phase_sum"],
        "vc1_change": verdict["vc1_change"],
        "skew_first": float(skew[0]),
        "skew_last": float(skew[-1]),
        "spur": spur,
        "spur_spectrum": spectrum,
        "power": power,
    }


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
    if not argv or argv[0] not in ("oscillator", "settling", "lead", "transistor", "whole", "behavioural"):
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
                try:
                    from . import step  # noqa: F401
                except ImportError as error:
                    print(f"loop_figures: no model step response ({error}), so no step_error_pct",
                          file=sys.stderr)
                else:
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
                print(f"step_error_pct = {lock['step_error']:.2f}")
        elif command == "lead" and len(arguments) == 3:
            for name, value in lead(arguments[0], int(arguments[1]), float(arguments[2])).items():
                print(f"{name} = {value!r}")
        elif command == "transistor" and len(arguments) == 5:
            run = transistor(arguments[0], int(arguments[1]), float(arguments[2]), float(arguments[3]),
                             float(arguments[4]))
            for name, key, scale, form in [
                    ("transistor_good", "good", 1, "d"), ("transistor_cycles", "cycles", 1, "d"),
                    ("count_min", "count_min", 1, "d"), ("count_max", "count_max", 1, "d"),
                    ("transistor_period_error_ppm", "period_error", 1e6, ".1f"),
                    ("correction_right", "right_sign", 1, "d"), ("phase_sum_ps", "phase_sum", 1e12, ".1f"),
                    ("vc1_change_uv", "vc1_change", 1e6, ".2f"), ("skew_first_ps", "skew_first", 1e12, ".1f"),
                    ("skew_last_ps", "skew_last", 1e12, ".1f"), ("spur_edges_dbc", "spur", 1, ".2f"),
                    ("spur_spectrum_dbc", "spur_spectrum", 1, ".2f"), ("power_run_mw", "power", 1e3, ".3f")]:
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
