"""Loop figures of one corner over every N, after the emulated calibration."""

from . import loop as loops
from . import noise, step
from .constants import FC_TARGET, N_MAX, N_MIN
from .regulator import Regulator
from .table import BlockError, at_other_temperature, number

RATIOS = tuple(range(N_MIN, N_MAX + 1, 2))
BANDWIDTH_LIMIT_HZ = 1.3 * FC_TARGET


def calibration_emulator():
    """calibration.emulate(blocks, ratio, gain_nominal=None), or a BlockError when it is missing."""
    try:
        from .calibration import emulate
    except ImportError as error:
        raise BlockError(f"the calibration emulation cannot be imported: {error}") from error
    return emulate


def calibrate(emulate, table, ratio):
    """Band and code from the emulation, checked; band and code are None when it failed."""
    try:
        result = emulate(table, ratio)
    except ValueError as error:
        raise BlockError(f"calibration at N = {ratio}: {error}") from error
    if not isinstance(result, dict) or "failed" not in result:
        raise BlockError(f"calibration at N = {ratio} returned no 'failed' field: {result!r}")
    failed = bool(result["failed"])
    clamped = bool(result.get("clamped", False))
    if failed:
        return {"failed": True, "clamped": clamped, "band": None, "code": None}
    try:
        band, code = int(result["band"]), int(result["code"])
    except (KeyError, TypeError, ValueError) as error:
        raise BlockError(f"calibration at N = {ratio} gave no band or code: {result!r}") from error
    return {"failed": False, "clamped": clamped, "band": band, "code": code}


def evaluate_ratio(table, ratio, band, code, regulator=None, with_noise=True):
    """Lock point, bandwidth, phase margin, lock time and (with_noise) jitter at one N."""
    loop = loops.from_table(table, ratio, band, code, regulator)
    result = {
        "ratio": ratio, "band": band, "code": code,
        "vlock_v": loop.vlock, "kvco_hz_per_v": loop.kvco, "icp_a": loop.icp,
        "bw_hz": loop.bandwidth(), "pm_deg": loop.phase_margin(),
        "window_margin_v": loop.window_margin(),
        # the phase of G does not depend on Icp, so this is the margin of a code that put the
        # crossover at the bandwidth's upper limit
        "pm_at_limit_deg": float(180 + loop.open_loop_phase_deg(BANDWIDTH_LIMIT_HZ)[0]),
    }
    if with_noise:
        # an unstable or unsettled loop has no lock time, and still prints its other figures
        try:
            result["lock_time_s"] = step.lock_time(loop)
        except BlockError:
            result["lock_time_s"] = None
        result["jitter_s"] = noise.jitter(loop, table)
        result["jitter_total_s"] = result["jitter_s"]["total"]
    return result


def worst(results, key, pick):
    """The result whose key is smallest (pick=min) or largest (pick=max)."""
    if not results:
        raise BlockError(f"no N gave a figure for {key}")
    return pick(results, key=lambda result: result[key])


def evaluate(table, emulate=None):
    """Every N from 10 to 20, then the temperature cases when the table has other_temp."""
    emulate = emulate or calibration_emulator()
    regulator = Regulator.from_table(table)
    per_ratio, failed, clamped = [], [], []
    calibration = {}
    for ratio in RATIOS:
        found = calibrate(emulate, table, ratio)
        calibration[ratio] = found
        if found["clamped"]:
            clamped.append(ratio)
        if found["failed"]:
            failed.append(ratio)
            continue
        per_ratio.append(evaluate_ratio(table, ratio, found["band"], found["code"], regulator))

    summary = {
        "calibration": calibration, "per_ratio": per_ratio,
        "failed_calibrations": len(failed), "clamped_codes": len(clamped),
        "regulator_fit_error": regulator.fit_error, "area_um2": number(table, "area_um2"),
    }
    if per_ratio:
        summary["bw_min_hz"] = worst(per_ratio, "bw_hz", min)["bw_hz"]
        summary["bw_max_hz"] = worst(per_ratio, "bw_hz", max)["bw_hz"]
        summary["pm_min_deg"] = worst(per_ratio, "pm_deg", min)["pm_deg"]
        summary["window_margin_v"] = worst(per_ratio, "window_margin_v", min)["window_margin_v"]
        summary["pm_at_limit_deg"] = worst(per_ratio, "pm_at_limit_deg", min)["pm_at_limit_deg"]
        settled = [result for result in per_ratio if result["lock_time_s"] is not None]
        summary["unsettled"] = len(per_ratio) - len(settled)
        if not summary["unsettled"]:
            summary["lock_time_s"] = worst(settled, "lock_time_s", max)["lock_time_s"]
        jitter_worst = worst(per_ratio, "jitter_total_s", max)
        summary["jitter"] = jitter_worst["jitter_s"]
        summary["jitter_ratio"] = jitter_worst["ratio"]
    if "other_temp" in table:
        summary["drift"] = drift(table, emulate, regulator)
    return summary


def drift(table, emulate, regulator):
    """Calibrate at one end of the temperature range and run at the other, band and code held,
    both ways round."""
    other = at_other_temperature(table)
    cases, failed = [], 0
    for calibrated, running, direction in ((table, other, "corner_to_other"), (other, table, "other_to_corner")):
        for ratio in RATIOS:
            found = calibrate(emulate, calibrated, ratio)
            if found["failed"]:
                failed += 1
                continue
            case = evaluate_ratio(running, ratio, found["band"], found["code"], regulator, with_noise=False)
            case["direction"] = direction
            cases.append(case)
    if not cases:
        raise BlockError("no calibration succeeded in the temperature cases")
    return {
        "cases": cases, "failed_calibrations": failed,
        "other_temp_c": number(other, "temp_c"),
        "bw_min_hz": worst(cases, "bw_hz", min)["bw_hz"],
        "bw_max_hz": worst(cases, "bw_hz", max)["bw_hz"],
        "pm_min_deg": worst(cases, "pm_deg", min)["pm_deg"],
        "window_margin_v": worst(cases, "window_margin_v", min)["window_margin_v"],
    }
