"""Model bench: loop figures of one corner from its block table.

usage: python3 -m pllmodel.bench BLOCKS.json
"""

import sys

from . import noise, report, table


def lines(summary):
    """The figures as (name, value) pairs, in the order printed."""
    out = []
    if "bw_min_hz" in summary:
        out += [("bw_min_mhz", summary["bw_min_hz"] / 1e6), ("bw_max_mhz", summary["bw_max_hz"] / 1e6),
                ("pm_min_deg", summary["pm_min_deg"]), ("jitter_ps", summary["jitter"]["total"] * 1e12)]
        if "lock_time_s" in summary:
            out.append(("lock_time_us", summary["lock_time_s"] * 1e6))
        out += [("unsettled_ratios", summary["unsettled"]),
                ("window_margin_mv", summary["window_margin_v"] * 1e3),
                ("pm_at_bw_limit_deg", summary["pm_at_limit_deg"])]
    out += [("area_um2", summary["area_um2"]), ("failed_calibrations", summary["failed_calibrations"]),
            ("clamped_codes", summary["clamped_codes"])]
    codes = [found["code"] for found in summary["calibration"].values() if not found["failed"]]
    if codes:
        out += [("code_min", min(codes)), ("code_max", max(codes))]
    if "jitter" in summary:
        out += [(f"jitter_{name}_ps", summary["jitter"][name] * 1e12) for name in noise.SOURCES]
        out.append(("jitter_worst_n", summary["jitter_ratio"]))
    out.append(("regulator_fit_error_pct", summary["regulator_fit_error"] * 100))

    # per N
    for ratio, found in summary["calibration"].items():
        out.append((f"failed_n{ratio}", int(found["failed"])))
        if not found["failed"]:
            out += [(f"band_n{ratio}", found["band"]), (f"code_n{ratio}", found["code"])]
    for result in summary["per_ratio"]:
        ratio = result["ratio"]
        out += [(f"vlock_n{ratio}_v", result["vlock_v"]), (f"kvco_n{ratio}_mhz_per_v", result["kvco_hz_per_v"] / 1e6),
                (f"icp_n{ratio}_ua", result["icp_a"] * 1e6), (f"bw_n{ratio}_mhz", result["bw_hz"] / 1e6),
                (f"pm_n{ratio}_deg", result["pm_deg"]), (f"jitter_n{ratio}_ps", result["jitter_total_s"] * 1e12)]

    drift = summary.get("drift")
    if drift:
        out += [("bw_min_drift_mhz", drift["bw_min_hz"] / 1e6), ("bw_max_drift_mhz", drift["bw_max_hz"] / 1e6),
                ("pm_min_drift_deg", drift["pm_min_deg"]),
                ("window_margin_drift_mv", drift["window_margin_v"] * 1e3),
                ("failed_calibrations_drift", drift["failed_calibrations"]),
                ("other_temp_c", drift["other_temp_c"])]
    return out


def main(argv, emulate=None):
    if len(argv) != 1:
        print("usage: python3 -m pllmodel.bench BLOCKS.json", file=sys.stderr)
        return 2
    try:
        blocks = table.load(argv[0])
        summary = report.evaluate(blocks, emulate)
    except table.BlockError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in lines(summary):
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
