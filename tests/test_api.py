import json
import math
from pathlib import Path

import numpy as np
import pytest

from pllmodel import api, report, table
from pllmodel.table import BlockError

CASES = Path(__file__).parent / "cases"
SYNTHETIC = CASES / "blocks_synthetic.json"
TT = CASES / "blocks_tt.json"


def synthetic():
    return json.loads(SYNTHETIC.read_text())


def open_loop(f, icp, kvco, ratio):
    """G(j 2 pi f) of the synthetic table written out: filter, one-pole regulator at 60 MHz, delays."""
    s = 2j * math.pi * f
    r, c1, c2 = 12.4e3, 40e-12, 0.67e-12
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    regulator = 1 / (1 + f / 60e6 * 1j)
    delay = np.exp(-s * (10e-9 + 1.5e-9))
    return icp / (2 * math.pi) * impedance * 2 * math.pi * kvco * regulator * delay / (ratio * s)


def test_calibration_at_n20_by_hand():
    # Band 2 runs 950 MHz at V_MID, so its 64-cycle count at N = 20 is floor(64 * 0.95) = 60, and
    # band 1 (1150 MHz) counts floor(64 * 1.15) = 73, which ends the search. Band 1 is kept although
    # 60 is nearer 64. The estimate (64 - 73) * 256 / (73 * 29) = -1.09 taps picks tap 1 (0.90 V).
    # With the step at 0.925 and 0.875 V the band runs 1092.5 and 977.5 MHz, so the gain counts are
    # floor(279.68) = 279 and floor(250.24) = 250, D = 29 and the code is round(475 / 29) = 16.
    found = api.calibration(SYNTHETIC, 20)
    assert found == api.Calibration(ratio=20, band=1, code=16, failed=False, clamped=False)


def test_loop_figures_at_n20_by_hand():
    figures = api.summary(SYNTHETIC, 20)
    assert figures.output_hz == 1e9
    # band 1: f = 1150 MHz (1 + 2 (v - 0.95)) = 1 GHz at 0.95 - 3 / 46 = 0.88478 V, where the
    # slope is 2.3 GHz/V; the lock point is 0.13478 V above the window's lower edge
    assert figures.vlock_v == pytest.approx(0.95 - 3 / 46, abs=1e-9)
    assert figures.kvco_hz_per_v == pytest.approx(2.3e9, rel=1e-6)
    # up and down are 2% apart in opposite directions, so their mean is the code times 1 uA
    assert figures.icp_a == pytest.approx(16e-6, rel=1e-9)
    assert figures.window_margin_v == pytest.approx(0.95 - 3 / 46 - 0.75, abs=1e-9)

    # |G| = 1 at the bandwidth, and the margin is 180 degrees plus the phase of G there
    gain = open_loop(figures.bandwidth_hz, 16e-6, 2.3e9, 20)
    assert abs(gain) == pytest.approx(1, rel=2e-3)
    assert figures.phase_margin_deg == pytest.approx(180 + math.degrees(np.angle(gain)), abs=0.1)
    assert 2e6 < figures.bandwidth_hz < 4e6
    assert api.bandwidth(SYNTHETIC, 20) == figures.bandwidth_hz
    assert api.phase_margin(SYNTHETIC, 20) == figures.phase_margin_deg

    # the lock time falls on a reference edge after closing
    assert api.lock_time(SYNTHETIC, 20) == figures.lock_time_s
    cycles = figures.lock_time_s * 50e6
    assert cycles == pytest.approx(round(cycles), abs=1e-6) and 0 < cycles < 1000


def test_jitter_shares():
    jitter = api.jitter(SYNTHETIC, 20)
    assert set(jitter.sources_s) == {"ring", "regulator", "resistor", "pump", "reference", "divider"}
    assert jitter.sources_s["reference"] == 0.5e-12 and jitter.sources_s["divider"] == 1e-12
    assert jitter.total_s == pytest.approx(math.sqrt(sum(value ** 2 for value in jitter.sources_s.values())))
    assert sum(jitter.shares.values()) == pytest.approx(1)
    assert jitter.shares["divider"] == pytest.approx((1e-12 / jitter.total_s) ** 2)
    assert jitter.shares["divider"] == pytest.approx(4 * jitter.shares["reference"])
    assert api.summary(SYNTHETIC, 20).jitter == jitter


@pytest.mark.parametrize("path", [SYNTHETIC, TT])
def test_agrees_with_the_report(path):
    blocks = table.load(path)
    summary = report.evaluate(blocks)
    results = {result["ratio"]: result for result in summary["per_ratio"]}
    for ratio, found in summary["calibration"].items():
        figures = api.summary(str(path), ratio)
        assert (figures.calibration.band, figures.calibration.code) == (found["band"], found["code"])
        assert (figures.calibration.failed, figures.calibration.clamped) == (found["failed"], found["clamped"])
        result = results[ratio]
        assert figures.vlock_v == pytest.approx(result["vlock_v"], rel=1e-12)
        assert figures.icp_a == pytest.approx(result["icp_a"], rel=1e-12)
        assert figures.bandwidth_hz == pytest.approx(result["bw_hz"], rel=1e-9)
        assert figures.phase_margin_deg == pytest.approx(result["pm_deg"], rel=1e-9)
        assert figures.lock_time_s == pytest.approx(result["lock_time_s"], rel=1e-9)
        assert figures.jitter.total_s == pytest.approx(result["jitter_total_s"], rel=1e-9)
        for name, value in figures.jitter.sources_s.items():
            assert value == pytest.approx(result["jitter_s"][name], rel=1e-9)
    # the integrated jitter of the worst N is the bench's jitter_ps
    worst = max(api.summary(blocks, ratio).jitter.total_s for ratio in results)
    assert worst == pytest.approx(summary["jitter"]["total"], rel=1e-9)


def test_tt_table_at_n20():
    # band 0 and code 16 at tt: band 1 counts 58, short of 64, and band 0 counts 71, where the
    # search stops although 58 is nearer the target
    figures = api.summary(TT, 20).as_dict()
    assert figures["calibration"] == {"ratio": 20, "band": 0, "code": 16, "failed": False, "clamped": False}
    assert set(figures["jitter"]) == {"total_s", "sources_s", "shares"}
    json.dumps(figures)


def test_failed_calibration():
    blocks = synthetic()
    # every band 0.4 times as fast: band 0 counts floor(64 * 0.56) = 35 at N = 20
    blocks["ring"]["freq_hz"] = [[0.4 * f for f in row] for row in blocks["ring"]["freq_hz"]]
    found = api.calibration(blocks, 20)
    assert found.failed and found.band is None and found.code is None
    figures = api.summary(blocks, 20)
    assert figures.calibration == found
    assert figures.bandwidth_hz is None and figures.jitter is None and figures.lock_time_s is None
    for question in (api.bandwidth, api.phase_margin, api.lock_time, api.jitter):
        with pytest.raises(api.CalibrationFailed):
            question(blocks, 20)


def test_loop_that_never_settles():
    blocks = synthetic()
    # R ten thousand times smaller and C1 a thousand times larger leave 6 degrees of margin
    blocks["filter"].update(r_ohm=12.4, c1_f=40e-9)
    blocks["noise"]["resistor_v2_per_hz"] = [4e-17] * len(blocks["noise"]["freq_hz"])
    assert api.summary(blocks, 20).lock_time_s is None
    with pytest.raises(BlockError):
        api.lock_time(blocks, 20)


QUESTIONS = (api.calibration, api.bandwidth, api.phase_margin, api.lock_time, api.jitter, api.summary)


@pytest.mark.parametrize("ratio", [9, 11, 8, 22, 0, -20, 20.0, "20", True, None])
def test_wrong_ratio_raises(ratio):
    for question in QUESTIONS:
        with pytest.raises(BlockError):
            question(SYNTHETIC, ratio)


def test_numpy_ratio_is_taken():
    assert api.calibration(SYNTHETIC, np.int64(20)).code == 16


def test_missing_or_garbled_table_raises(tmp_path):
    garbled = tmp_path / "blocks.json"
    garbled.write_text("bw = 2.5\n")
    short = synthetic()
    short["pump"]["down_a"] = short["pump"]["down_a"][:-1]
    no_ring = synthetic()
    del no_ring["ring"]
    for blocks in (tmp_path / "missing.json", garbled, str(garbled), short, no_ring, [1, 2], 42, None):
        for question in QUESTIONS:
            with pytest.raises(BlockError):
                question(blocks, 20)


def test_jitter_needs_the_noise_tables():
    blocks = synthetic()
    del blocks["noise"]
    assert api.bandwidth(blocks, 20) == pytest.approx(api.bandwidth(SYNTHETIC, 20))
    for question in (api.jitter, api.summary):
        with pytest.raises(BlockError):
            question(blocks, 20)
