import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from pllmodel import bench, report, table
from pllmodel import loop as loops
from pllmodel.table import BlockError

ROOT = Path(__file__).parent.parent
SYNTHETIC = Path(__file__).parent / "cases" / "blocks_synthetic.json"
NAMES = ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "jitter_ps", "lock_time_us", "area_um2",
         "failed_calibrations", "clamped_codes", "jitter_ring_ps", "jitter_regulator_ps",
         "jitter_resistor_ps", "jitter_pump_ps", "jitter_reference_ps", "bw_min_drift_mhz",
         "bw_max_drift_mhz", "pm_min_drift_deg", "window_margin_drift_mv")


def printed(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.strip().splitlines())}


def fixed(bands, codes, failed=(), clamped=()):
    """A stand-in calibration with a band and code given for each N."""
    def emulate(blocks, ratio, gain_nominal=None):
        return {"band": bands[ratio], "code": codes[ratio], "tap": 2,
                "failed": ratio in failed, "clamped": ratio in clamped}
    return emulate


BANDS = {10: 5, 12: 4, 14: 4, 16: 3, 18: 2, 20: 2}
CODES = {10: 14, 12: 14, 14: 16, 16: 15, 18: 14, 20: 16}


@pytest.mark.parametrize("values", [[3.1, 2.2, 2.7], [2.2, 3.1, 2.7], [2.7, 3.1, 2.2]])
def test_worst_over_n_in_any_order(values):
    results = [{"ratio": ratio, "bw_hz": value} for ratio, value in zip((10, 12, 14), values)]
    assert report.worst(results, "bw_hz", min)["bw_hz"] == 2.2
    assert report.worst(results, "bw_hz", max)["bw_hz"] == 3.1
    with pytest.raises(BlockError):
        report.worst([], "bw_hz", min)


def test_margin_at_the_bandwidth_limit():
    blocks = table.load(SYNTHETIC)
    result = report.evaluate_ratio(blocks, 20, 2, 16, with_noise=False)
    loop = loops.from_table(blocks, 20, 2, 16)
    # the code that would put the crossover at 3.25 MHz
    loop.icp /= abs(loop.open_loop(3.25e6)[0])
    assert loop.bandwidth() == pytest.approx(3.25e6, rel=1e-6)
    assert result["pm_at_limit_deg"] == pytest.approx(loop.phase_margin(), abs=1e-6)
    assert result["pm_at_limit_deg"] < result["pm_deg"]


def test_unstable_loop_prints_no_lock_time(capsys):
    blocks = json.loads(SYNTHETIC.read_text())
    # ten times R puts the crossover past 10 MHz, where the delays leave no margin
    blocks["filter"]["r_ohm"] = 124e3
    blocks["noise"]["resistor_v2_per_hz"] = [2e-15] * len(blocks["noise"]["freq_hz"])
    result = report.evaluate_ratio(table.check(blocks), 10, 5, 31)
    assert result["pm_deg"] < 0 and result["lock_time_s"] is None
    summary = report.evaluate(blocks, fixed(BANDS, {**CODES, 10: 31}))
    assert summary["unsettled"] >= 1 and "lock_time_s" not in summary
    printed = dict(bench.lines(summary))
    assert printed["unsettled_ratios"] == summary["unsettled"] and "lock_time_us" not in printed
    assert printed["pm_min_deg"] < 0


def test_failed_and_clamped_calibrations_are_counted():
    blocks = table.load(SYNTHETIC)
    summary = report.evaluate(blocks, fixed(BANDS, CODES, failed=(12,), clamped=(14, 20)))
    assert summary["failed_calibrations"] == 1
    assert summary["clamped_codes"] == 2
    assert [result["ratio"] for result in summary["per_ratio"]] == [10, 14, 16, 18, 20]


def test_summary_takes_the_worst_n():
    blocks = table.load(SYNTHETIC)
    # a low code at N = 16 makes it the slowest loop, a high one at N = 10 the fastest
    codes = {**CODES, 16: 10, 10: 20}
    summary = report.evaluate(blocks, fixed(BANDS, codes))
    by_ratio = {result["ratio"]: result for result in summary["per_ratio"]}
    assert summary["bw_min_hz"] == by_ratio[16]["bw_hz"]
    assert summary["bw_max_hz"] == by_ratio[10]["bw_hz"]
    assert summary["pm_min_deg"] == min(result["pm_deg"] for result in by_ratio.values())
    assert summary["jitter"]["total"] == max(result["jitter_total_s"] for result in by_ratio.values())


def test_temperature_cases_run_both_ways():
    blocks = table.load(SYNTHETIC)
    seen = []

    def emulate(table_at, ratio, gain_nominal=None):
        seen.append(table_at["temp_c"])
        return {"band": BANDS[ratio], "code": CODES[ratio], "failed": False, "clamped": False}

    drift = report.drift(blocks, emulate, None)
    assert sorted(set(seen)) == [-40, 27]
    directions = [case["direction"] for case in drift["cases"]]
    assert directions.count("corner_to_other") == 6 and directions.count("other_to_corner") == 6
    # the cold table's pump is 0.7 times the corner's and its ring 0.92 times slower
    cold = [case for case in drift["cases"] if case["direction"] == "corner_to_other"]
    hot = [case for case in drift["cases"] if case["direction"] == "other_to_corner"]
    assert all(case["icp_a"] < 0.71 * CODES[case["ratio"]] * 1e-6 for case in cold)
    assert all(case["icp_a"] == pytest.approx(CODES[case["ratio"]] * 1e-6) for case in hot)
    assert drift["window_margin_v"] == min(case["window_margin_v"] for case in drift["cases"])


@pytest.mark.parametrize("answer", [None, {"band": 2}, {"failed": False, "band": "two", "code": 3},
                                    {"failed": False, "code": 3}])
def test_garbled_calibration_fails(answer):
    with pytest.raises(BlockError):
        report.calibrate(lambda blocks, ratio: answer, {}, 20)


def test_calibration_error_becomes_a_block_error():
    def emulate(blocks, ratio):
        raise ValueError("block table: no numeric preset.tap_v")
    with pytest.raises(BlockError):
        report.calibrate(emulate, {}, 20)


def test_bench_prints_every_figure(capsys):
    assert bench.main([str(SYNTHETIC)]) == 0
    figures = printed(capsys.readouterr().out)
    for name in NAMES:
        assert name in figures
    for ratio in range(10, 22, 2):
        assert f"code_n{ratio}" in figures and f"band_n{ratio}" in figures
    # the search stops at the synthetic band 1, which runs 1150 MHz (1 + 2 (vctrl - 0.95)), so
    # N = 20 locks at 0.95 - 3 / 46 = 0.884783 V with a slope of 2300 MHz/V
    assert figures["band_n20"] == 1
    assert figures["vlock_n20_v"] == pytest.approx(0.884783, abs=2e-6)
    assert figures["kvco_n20_mhz_per_v"] == pytest.approx(2300, rel=1e-5)
    assert figures["icp_n20_ua"] == pytest.approx(figures["code_n20"], rel=1e-5)
    assert figures["area_um2"] == 25000
    assert figures["jitter_reference_ps"] == 0.5
    assert figures["failed_calibrations"] == 0


def test_bench_with_fixed_codes(capsys):
    assert bench.main([str(SYNTHETIC)], fixed(BANDS, CODES, failed=(18,))) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["failed_calibrations"] == 1
    assert figures["failed_n18"] == 1 and "code_n18" not in figures and "bw_n18_mhz" not in figures
    assert figures["code_n14"] == 16
    assert figures["code_min"] == 14 and figures["code_max"] == 16
    assert figures["bw_min_mhz"] <= figures["bw_n14_mhz"] <= figures["bw_max_mhz"]


def test_bench_fails_on_a_missing_or_garbled_table(tmp_path, capsys):
    assert bench.main([str(tmp_path / "missing.json")]) == 1
    broken = json.loads(SYNTHETIC.read_text())
    broken["pump"]["down_a"] = broken["pump"]["down_a"][:-1]
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(broken))
    assert bench.main([str(path)]) == 1
    path.write_text("bw = 2.5\n")
    assert bench.main([str(path)]) == 1
    assert bench.main([]) == 2
    assert capsys.readouterr().out == ""


def test_bench_as_a_command():
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "model"))
    done = subprocess.run([sys.executable, "-m", "pllmodel.bench", str(SYNTHETIC)], capture_output=True,
                          text=True, env=environment, timeout=120)
    assert done.returncode == 0, done.stderr
    assert "bw_min_mhz = " in done.stdout
    done = subprocess.run([sys.executable, "-m", "pllmodel.bench", str(SYNTHETIC) + ".none"],
                          capture_output=True, text=True, env=environment, timeout=120)
    assert done.returncode == 1 and done.stdout == ""
