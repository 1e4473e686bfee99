import re
from pathlib import Path

import pytest

from ngspice_batch import behavioural_ring, run_batch

MEASURE = Path(__file__).resolve().parents[1] / "benches" / "ring_measure.inc"
HOLD = 70e-9
WINDOW = 20e-9
GAP = 30e-9
LEVELS = (0.75, 0.95, 1.15)
SLOWEST = 300e6


def band_bottoms(ratios):
    """Frequency of each band at vctrl 0.75, from the ratio of each band to the next slower one."""
    bottoms = [SLOWEST]
    for ratio in reversed(ratios):
        bottoms.insert(0, bottoms[0] * ratio)
    return bottoms


def frequency(bottom, gain, vctrl):
    return bottom * (1 + gain * (vctrl - 0.75))


def run_deck(tmp_path, ratios=(1.2,) * 7, gains=(1.5,) * 8, drifts=None, f_top_band7=600e6, edges=True):
    """Run the ring measurement on a behavioural ring whose frequency is linear in vctrl.

    drifts maps (band, level) to a drift in percent: the frequency of that level sits that far
    below its final value until 25 ns before the level ends, between the two windows."""
    bottoms = band_bottoms(ratios)
    terms = []
    for band in range(8):
        term = f"{bottoms[band]} * (1 + {gains[band]} * (v(vctrl) - 0.75))"
        for (drift_band, level), drift in (drifts or {}).items():
            if drift_band == band:
                level_end = HOLD * (level + 1)
                term += f" * (time > {level_end - HOLD} && time < {level_end - 25e-9} ? {1 - drift / 100} : 1)"
        terms.append(f"(abs({{band}} - {band}) < 0.5 ? {term} : 0)")
    deck = f"""ring measurement test with a behavioural ring
.param vdd=1.8 band=0
.param hold_start={HOLD} hold_level={HOLD}
.param window={WINDOW} gap={GAP}
.param f_top_band7={f_top_band7}
.csparam hold_start={{hold_start}}
.csparam hold_level={{hold_level}}
.csparam window={{window}}
.csparam gap={{gap}}
.csparam f_top_band7={{f_top_band7}}
vsupply vdd 0 {{vdd}}
rsupply vdd 0 1k
vctrl_source ctrl_source 0 pwl(
+ 0 0.75 {{hold_start}} 0.75
+ {{hold_start+1n}} 0.95 {{hold_start+hold_level}} 0.95
+ {{hold_start+hold_level+1n}} 1.15 {{hold_start+2*hold_level}} 1.15)
rctrl ctrl_source vctrl 1k

{behavioural_ring(" + ".join(terms), edges)}.include {MEASURE}
.end
"""
    return run_batch(tmp_path, "ring_test.sp", deck)


def test_known_range_gain_and_ratio(tmp_path):
    figures, output = run_deck(tmp_path)
    bottoms = band_bottoms((1.2,) * 7)
    assert figures["f_low_mhz"] == pytest.approx(SLOWEST / 1e6, rel=1e-4)
    assert figures["f_high_mhz"] == pytest.approx(frequency(bottoms[0], 1.5, 1.15) / 1e6, rel=1e-4)
    for band in (0, 3, 7):
        assert figures[f"f_mid_b{band}_mhz"] == pytest.approx(frequency(bottoms[band], 1.5, 0.95) / 1e6, rel=1e-4)
        assert figures[f"kv_b{band}_mhz_per_v"] == pytest.approx(bottoms[band] * 1.5 / 1e6, rel=1e-3)
        assert figures[f"kv_relative_b{band}_per_v"] == pytest.approx(1.5 / 1.3, rel=1e-3)
    assert figures["mid_ratio_b2_b3"] == pytest.approx(1.2, rel=1e-4)
    assert "vdd current 1.8 mA" in output


def test_overlap_is_a_share_of_the_narrower_span(tmp_path):
    # The faster band spans 1.2 times the slower one, so the slower band sets the share.
    figures, _ = run_deck(tmp_path)
    assert figures["overlap_min_pct"] == pytest.approx(100 * 0.4 / 0.6, abs=0.05)
    # Here the faster band 4 is the narrower one and sets the share (46 %, where the slower
    # band's span would give 42 %).
    ratios = (1.2,) * 4 + (1.35,) + (1.2,) * 2
    gains = (1.5,) * 4 + (1.0,) + (1.5,) * 3
    figures, _ = run_deck(tmp_path, ratios=ratios, gains=gains)
    bottoms = band_bottoms(ratios)
    slower_top = frequency(bottoms[5], 1.5, 1.15)
    share = 100 * (slower_top - bottoms[4]) / (bottoms[4] * 1.0 * 0.4)
    assert figures["overlap_min_pct"] == pytest.approx(share, abs=0.05)


def test_smallest_overlap_in_either_order(tmp_path):
    figures, _ = run_deck(tmp_path, ratios=(1.2, 1.3) + (1.2,) * 5)
    assert figures["overlap_min_pct"] == pytest.approx(100 * 0.3 / 0.6, abs=0.05)
    figures, _ = run_deck(tmp_path, ratios=(1.2,) * 5 + (1.3, 1.2))
    assert figures["overlap_min_pct"] == pytest.approx(100 * 0.3 / 0.6, abs=0.05)


def test_points_per_cycle(tmp_path):
    # Each faster band starts from 1.35 times the last band's top, so a band step of 1.2 gives
    # 50 * 1.35 / 1.2 points, and band 7 gets 50 * 600 / 480.
    figures, output = run_deck(tmp_path)
    assert figures["points_per_cycle_min"] == pytest.approx(50 * 1.35 / 1.2, rel=1e-3)
    band_7 = re.search(r"table band 7: .* (\S+) points a cycle at the top", output)
    assert float(band_7[1]) == pytest.approx(62.5, rel=1e-3)
    figures, _ = run_deck(tmp_path, f_top_band7=500e6)
    assert figures["points_per_cycle_min"] == pytest.approx(50 * 500 / 480, rel=1e-3)
    figures, _ = run_deck(tmp_path, ratios=(1.5,) + (1.2,) * 6)
    assert figures["points_per_cycle_min"] == pytest.approx(50 * 1.35 / 1.5, rel=1e-3)


def test_worst_drift_in_either_order(tmp_path):
    figures, output = run_deck(tmp_path, drifts={(2, 1): 0.5, (5, 2): -0.8})
    assert figures["settle_drift_max_pct"] == pytest.approx(0.8, abs=0.01)
    band_2 = re.search(r"settling band 2: drift (\S+) (\S+)", output)
    assert float(band_2[2]) == pytest.approx(0.5, abs=0.01)
    band_5 = re.search(r"settling band 5: drift (\S+) (\S+) (\S+)", output)
    assert float(band_5[3]) == pytest.approx(-0.8, abs=0.01)
    figures, _ = run_deck(tmp_path, drifts={(2, 1): 0.8, (5, 2): -0.5})
    assert figures["settle_drift_max_pct"] == pytest.approx(0.8, abs=0.01)


def test_clock_without_edges_fails(tmp_path):
    figures, output = run_deck(tmp_path, edges=False)
    assert re.search(r"meas.*fail|out of interval", output, re.IGNORECASE)


@pytest.mark.xfail(strict=True, reason="the deck goes on after a failed measure and prints zero; signoff voids such a run")
def test_clock_without_edges_prints_no_range(tmp_path):
    figures, _ = run_deck(tmp_path, edges=False)
    assert "f_low_mhz" not in figures
