"""Start-up calibration of the logic, emulated on a block table: band search, tap choice, gain count."""

import json
import math
import sys

import numpy as np

from pllmodel import constants as k


class CalibrationError(ValueError):
    """A block table that the calibration cannot read."""


def _vector(table, section, key, length=None):
    try:
        values = np.asarray(table[section][key], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise CalibrationError(f"block table: no numeric {section}.{key}") from error
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise CalibrationError(f"block table: {section}.{key} is not a list of finite numbers")
    if length is not None and values.size != length:
        raise CalibrationError(f"block table: {section}.{key} has {values.size} values, not {length}")
    return values


def read_blocks(blocks):
    """Check the parts of a block table that the calibration uses and return them as arrays."""
    if not isinstance(blocks, dict):
        raise CalibrationError("block table: not a JSON object")
    vctrl = _vector(blocks, "ring", "vctrl_v")
    if vctrl.size < 2 or np.any(np.diff(vctrl) <= 0):
        raise CalibrationError("block table: ring.vctrl_v must hold two or more ascending voltages")
    try:
        rows = blocks["ring"]["freq_hz"]
        freq = np.asarray(rows, dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise CalibrationError("block table: no numeric ring.freq_hz") from error
    bands = k.BAND_MAX - k.BAND_MIN + 1
    if freq.shape != (bands, vctrl.size):
        raise CalibrationError(f"block table: ring.freq_hz must be {bands} lists of {vctrl.size} frequencies")
    if not np.all(np.isfinite(freq)) or np.any(freq < 0):
        raise CalibrationError("block table: ring.freq_hz holds a negative or non-finite frequency")
    return {
        "vctrl": vctrl,
        "freq": freq,
        "tap": _vector(blocks, "preset", "tap_v", k.TAP_COUNT),
        "source": _vector(blocks, "preset", "source_v", k.TAP_COUNT),
        "sink": _vector(blocks, "preset", "sink_v", k.TAP_COUNT),
    }


def ring_frequency(table, band, vctrl):
    """Output frequency of a band at a control voltage, interpolated in the table."""
    return float(np.interp(vctrl, table["vctrl"], table["freq"][band - k.BAND_MIN]))


def edge_count(table, band, vctrl, ratio, cycles):
    """Divider edges in a window of reference cycles, with the divider aligned to the window."""
    return math.floor(cycles * ring_frequency(table, band, vctrl) / (ratio * k.F_REF))


def tap_estimate(count, gain):
    """Tap nearest the estimated lock point, and whether the estimate lies within the taps.

    GAIN is the ring's frequency change per tap step in 1/GAIN_SCALE of its frequency. The offset
    in taps is (target - count) * GAIN_SCALE / (count * GAIN), with the count saturated as in the
    logic; the middle tap is tried first and then its neighbours outward, and a later tap wins
    only with a strictly smaller error |numerator - (tap - middle) * denominator|. The estimate
    is inside when 2 * error <= denominator: the offset is within half a step of that tap.
    Returns (tap, inside).
    """
    count = min(count, k.ESTIMATE_COUNT_MAX)
    middle = (k.TAP_COUNT - 1) // 2
    numerator = (k.BAND_COUNT_CYCLES - count) * k.GAIN_SCALE
    denominator = count * gain
    order = [middle]
    for distance in range(1, middle + 1):
        order += [middle - distance, middle + distance]
    best, best_error = middle, None
    for tap in order:
        error = abs(numerator - (tap - middle) * denominator)
        if best_error is None or error < best_error:
            best, best_error = tap, error
    return best, 2 * best_error <= denominator


def nearest_tap(count, gain):
    """Tap nearest the estimated lock point (see tap_estimate)."""
    return tap_estimate(count, gain)[0]


def gain_code(difference):
    """Pump code round(K / difference), clamped to the code range; returns (code, clamped)."""
    if difference <= 0:
        return k.CODE_MAX, True
    quotient = (2 * k.GAIN_CONSTANT + difference) // (2 * difference)
    if quotient > k.CODE_MAX:
        return k.CODE_MAX, True
    if quotient < k.CODE_MIN:
        return k.CODE_MIN, True
    return int(quotient), False


def emulate(blocks, ratio, gain_nominal=None):
    """Run the logic's calibration on a block table at feedback ratio N.

    The band search counts at the middle tap from the slowest band upward and keeps the band
    where it stops: the first whose count reaches the target, or the fastest band when none does.
    Returns band, code, tap, failed and clamped as the logic leaves them, with the band counts in
    the order counted (band 7 first) and the gain counts [low, high]. A failed calibration leaves
    code 0 (pump off) and the middle tap.
    """
    if not isinstance(ratio, (int, np.integer)) or ratio % 2 or not k.N_MIN <= ratio <= k.N_MAX:
        raise CalibrationError(f"ratio N must be even, {k.N_MIN} to {k.N_MAX}: {ratio!r}")
    gain = k.GAIN_NOMINAL if gain_nominal is None else int(gain_nominal)
    if not 0 <= gain <= 255:
        raise CalibrationError(f"GAIN is an 8-bit register: {gain}")
    table = read_blocks(blocks)
    middle = (k.TAP_COUNT - 1) // 2
    target = k.BAND_COUNT_CYCLES

    # band search, slowest band first
    band_counts = []
    for band in range(k.BAND_MAX, k.BAND_MIN - 1, -1):
        count = edge_count(table, band, table["tap"][middle], ratio, k.BAND_COUNT_CYCLES)
        band_counts.append(count)
        if count >= target:
            break

    # lock point: a band whose estimate falls beyond the taps fails the calibration
    result = {"band": band, "band_counts": band_counts, "ratio": int(ratio), "gain": gain}
    tap, inside = tap_estimate(count, gain)
    if not inside:
        result.update(code=0, tap=middle, failed=True, clamped=False, gain_counts=[0, 0])
        return result

    # gain count
    high = edge_count(table, band, table["source"][tap], ratio, k.GAIN_COUNT_CYCLES)
    low = edge_count(table, band, table["sink"][tap], ratio, k.GAIN_COUNT_CYCLES)
    code, clamped = gain_code(high - low)
    result.update(code=code, tap=tap, failed=False, clamped=clamped, gain_counts=[low, high])
    return result


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m pllmodel.calibration BLOCKS.json N [GAIN]", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as handle:
            blocks = json.load(handle)
        ratio = int(argv[1])
        gain = int(argv[2]) if len(argv) == 3 else None
        result = emulate(blocks, ratio, gain)
    except (OSError, ValueError) as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1
    print(json.dumps(result))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
