import json

import numpy as np
import pytest

from pllmodel import calibration
from pllmodel import constants as k


def table(scale=1.0, slope=2.0):
    """Bands 25% apart, band 7 at 300 MHz at V_MID, frequency linear in vctrl with a relative slope."""
    vctrl = [0.75, 0.95, 1.15]
    freq = [[scale * 300e6 * 1.25 ** (7 - band) * (1 + slope * (v - 0.95)) for v in vctrl]
            for band in range(8)]
    taps = np.array([0.85, 0.90, 0.95, 1.00, 1.05])
    return {"ring": {"vctrl_v": vctrl, "freq_hz": freq},
            "preset": {"tap_v": list(taps), "source_v": list(taps + 0.03), "sink_v": list(taps - 0.03)}}


def test_known_answer_at_n10():
    # Target 500 MHz, 64-cycle counts floor(f / 7.8125 MHz): band 7 38, band 6 48, band 5 60,
    # band 4 75 (past the target, so the search stops). Band 4 is kept although band 5 is nearer
    # (4 counts off against 11). Band 4 runs 585.94 MHz at V_MID.
    # Tap: (64 - 75) * 256 / (75 * 29) = -1.29 taps, so tap 1 (0.90 V).
    # Gain counts at 0.93 V and 0.87 V (562.5 and 492.19 MHz): floor(256 * 562.5 / 500) = 288 and
    # floor(256 * 492.19 / 500) = 252, so D = 36 and code = round(475 / 36) = 13.
    result = calibration.emulate(table(), 10)
    assert result["band_counts"] == [38, 48, 60, 75]
    assert result["band"] == 4
    assert result["tap"] == 1
    assert result["gain_counts"] == [252, 288]
    assert result["code"] == 13
    assert not result["failed"] and not result["clamped"]


def test_stopping_band_nearest_the_target():
    # Every band 0.9 times as fast: band 7 34, band 6 43, band 5 54, band 4 67. Here the band where
    # the search stops is also the nearest (3 counts off against 10), so band 4 again.
    # Tap: (64 - 67) * 256 / (67 * 29) = -0.40 taps, so the middle tap (0.95 V).
    # Gain counts at 0.98 V and 0.92 V (558.98 and 495.70 MHz): floor(286.2) = 286 and
    # floor(253.8) = 253, so D = 33 and code = round(475 / 33) = 14.
    result = calibration.emulate(table(scale=0.9), 10)
    assert result["band_counts"] == [34, 43, 54, 67]
    assert result["band"] == 4
    assert result["tap"] == 2
    assert result["gain_counts"] == [253, 286]
    assert result["code"] == 14
    assert not result["failed"] and not result["clamped"]


def test_count_on_the_target_stops_the_search():
    # Every band 0.86 times as fast: band 5 (403.1 MHz) counts 51 and band 4 (503.9 MHz) counts
    # floor(64.5) = 64, exactly the target, so the search stops there with the middle tap.
    result = calibration.emulate(table(scale=0.86), 10)
    assert result["band_counts"][-1] == 64 and result["band"] == 4
    assert len(result["band_counts"]) == 4
    assert result["tap"] == 2


def test_lock_point_estimate_both_directions():
    # a band count 4 below the target moves up a tap, 4 above moves down a tap
    assert calibration.nearest_tap(60, 29) == 3
    assert calibration.nearest_tap(68, 29) == 1
    assert calibration.nearest_tap(64, 29) == 2
    # 16 below with half the nominal gain is far past the top tap
    assert calibration.nearest_tap(48, 14) == 4
    assert calibration.nearest_tap(80, 14) == 0
    # no gain means no estimate: the middle tap
    assert calibration.nearest_tap(50, 0) == 2


def test_estimate_inside_the_taps_both_directions():
    # GAIN 29: count 50 puts the lock point 2.47 taps above V_MID, inside half a step of the top
    # tap; count 49 puts it 2.70 taps above, beyond. Downward, 89 is 2.48 and 90 is 2.55 taps.
    assert calibration.tap_estimate(50, 29) == (4, True)
    assert calibration.tap_estimate(49, 29) == (4, False)
    assert calibration.tap_estimate(89, 29) == (0, True)
    assert calibration.tap_estimate(90, 29) == (0, False)
    # half the gain doubles the offset: 58 is 1.89 taps, 55 is 2.99
    assert calibration.tap_estimate(58, 14) == (4, True)
    assert calibration.tap_estimate(55, 14) == (4, False)
    # no gain gives no estimate, so only a count on the target is inside
    assert calibration.tap_estimate(64, 0) == (2, True)
    assert calibration.tap_estimate(63, 0) == (2, False)


def test_fastest_band_short_of_the_target_is_kept():
    # band 0 counts 52 at N = 20, 12 short: the lock point is 2.04 taps above V_MID, so tap 4
    result = calibration.emulate(table(scale=0.575), 20)
    assert result["band_counts"][-1] == 52 and result["band"] == 0
    assert not result["failed"]
    assert result["tap"] == 4 and result["code"] > 0


def test_gain_code_rounding_and_clamps():
    assert calibration.gain_code(29) == (16, False)
    assert calibration.gain_code(50) == (10, False)  # 9.5 rounds up
    assert calibration.gain_code(16) == (30, False)
    assert calibration.gain_code(15) == (k.CODE_MAX, True)  # 31.7
    assert calibration.gain_code(1000) == (k.CODE_MIN, True)  # 0.475
    assert calibration.gain_code(0) == (k.CODE_MAX, True)
    assert calibration.gain_code(-5) == (k.CODE_MAX, True)


def test_code_clamps_on_a_flat_ring():
    result = calibration.emulate(table(slope=0.1), 10)
    assert not result["failed"]
    assert result["clamped"] and result["code"] == k.CODE_MAX


def test_target_beyond_the_last_band_fails():
    # even band 0 counts 27 at N = 20: the lock point would be 12 taps above V_MID
    result = calibration.emulate(table(scale=0.3), 20)
    assert result["failed"]
    assert result["band"] == 0 and len(result["band_counts"]) == 8
    assert result["code"] == 0 and result["tap"] == 2


def test_target_below_the_first_band_fails():
    result = calibration.emulate(table(scale=3.0), 10)
    assert result["failed"]
    assert result["band_counts"] == [115] and result["band"] == 7


def test_ratio_and_gain_are_checked():
    for ratio in (9, 15, 22, 8):
        with pytest.raises(calibration.CalibrationError):
            calibration.emulate(table(), ratio)
    with pytest.raises(calibration.CalibrationError):
        calibration.emulate(table(), 10, gain_nominal=300)


def test_missing_or_garbled_table_fails():
    good = table()
    broken = [{}, {"ring": good["ring"]}, {"preset": good["preset"]}, "ring"]
    short = json.loads(json.dumps(good))
    short["ring"]["freq_hz"] = short["ring"]["freq_hz"][:7]
    broken.append(short)
    nan = json.loads(json.dumps(good))
    nan["ring"]["freq_hz"][3][1] = float("nan")
    broken.append(nan)
    unsorted = json.loads(json.dumps(good))
    unsorted["ring"]["vctrl_v"] = [0.95, 0.75, 1.15]
    broken.append(unsorted)
    taps = json.loads(json.dumps(good))
    taps["preset"]["sink_v"] = taps["preset"]["sink_v"][:4]
    broken.append(taps)
    words = json.loads(json.dumps(good))
    words["preset"]["tap_v"][0] = "high"
    broken.append(words)
    for blocks in broken:
        with pytest.raises(calibration.CalibrationError):
            calibration.emulate(blocks, 10)


def test_command_line(tmp_path, capsys):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(table()))
    assert calibration.main([str(path), "10"]) == 0
    assert json.loads(capsys.readouterr().out)["code"] == 13
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"ring\": [")
    assert calibration.main([str(garbled), "10"]) == 1
    assert calibration.main([str(tmp_path / "missing.json"), "10"]) == 1
    assert calibration.main([str(path)]) == 2
