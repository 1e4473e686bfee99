import re
from pathlib import Path

import pytest

from ngspice_batch import behavioural_ring, run_batch

MEASURE = Path(__file__).resolve().parents[1] / "benches" / "band_steps_measure.inc"
HOLD_START = 100e-9
HOLD_BAND = 60e-9
WINDOW = 20e-9
GAP = 25e-9


def hold_start(band):
    """Start of band b's hold: band 7 from 0, band b from HOLD_START + (6 - b) HOLD_BAND."""
    return 0.0 if band == 7 else HOLD_START + (6 - band) * HOLD_BAND


def hold_end(band):
    return HOLD_START + (7 - band) * HOLD_BAND


def frequencies(steps, slowest=300e6):
    """Band frequencies, band 0 first, from the steps in percent between adjacent bands, fastest pair first."""
    freq = [slowest]
    for step in reversed(steps):
        freq.insert(0, freq[0] * (1 + step / 100))
    return freq


def run_deck(tmp_path, steps, drift=None, edges=True):
    """Run the band-step measurement on a behavioural ring that runs each band at its frequency.

    drift = (band, percent): that band runs that far below its final frequency until 22 ns
    before its hold ends, between the two windows, so the window one gap earlier reads low and
    the last window does not."""
    terms = []
    for band, f in enumerate(frequencies(steps)):
        term = f"{f}"
        if drift and drift[0] == band:
            term += f" * (time < {hold_end(band) - 22e-9} ? {1 - drift[1] / 100} : 1)"
        terms.append(f"(time >= {hold_start(band)} && time < {hold_end(band)} ? {term} : 0)")
    deck = f"""band step measurement test with a behavioural ring
.param hold_start={HOLD_START} hold_band={HOLD_BAND} window={WINDOW} gap={GAP} tmax=20p
.csparam hold_start={{hold_start}}
.csparam hold_band={{hold_band}}
.csparam window={{window}}
.csparam gap={{gap}}
.csparam tmax={{tmax}}
{behavioural_ring(" + ".join(terms), edges)}.include {MEASURE}
.end
"""
    return run_batch(tmp_path, "band_steps_test.sp", deck)


def test_known_steps(tmp_path):
    steps = (21.0, 18.0, 24.0, 15.0, 19.0, 26.0, 20.0)
    figures, output = run_deck(tmp_path, steps)
    assert figures["band_step_min_pct"] == pytest.approx(15.0, abs=0.02)
    assert figures["band_step_max_pct"] == pytest.approx(26.0, abs=0.02)
    band_3 = re.search(r"band 3 at vctrl 0.95 V: (\S+) MHz", output)
    assert float(band_3[1]) == pytest.approx(frequencies(steps)[3] / 1e6, rel=1e-4)
    step_2 = re.search(r"step from band 2 to band 3: (\S+) %", output)
    assert float(step_2[1]) == pytest.approx(24.0, abs=0.02)


def test_smallest_and_largest_step_in_either_order(tmp_path):
    figures, _ = run_deck(tmp_path, (12.0, 20.0, 20.0, 20.0, 20.0, 20.0, 30.0))
    assert figures["band_step_min_pct"] == pytest.approx(12.0, abs=0.02)
    assert figures["band_step_max_pct"] == pytest.approx(30.0, abs=0.02)
    figures, _ = run_deck(tmp_path, (30.0, 20.0, 20.0, 20.0, 20.0, 20.0, 12.0))
    assert figures["band_step_min_pct"] == pytest.approx(12.0, abs=0.02)
    assert figures["band_step_max_pct"] == pytest.approx(30.0, abs=0.02)


def test_swapped_bands_give_a_negative_step(tmp_path):
    # band 4 faster than band 3: the step from 3 to 4 is below zero, and the next one doubles
    figures, _ = run_deck(tmp_path, (20.0, 20.0, 20.0, -10.0, 33.0, 20.0, 20.0))
    assert figures["band_step_min_pct"] == pytest.approx(-10.0, abs=0.02)
    assert figures["band_step_max_pct"] == pytest.approx(33.0, abs=0.02)


def test_drift_of_the_worst_band_in_either_sign(tmp_path):
    figures, output = run_deck(tmp_path, (20.0,) * 7, drift=(5, 0.5))
    assert figures["band_drift_max_pct"] == pytest.approx(0.5, abs=0.01)
    band_5 = re.search(r"band 5 at vctrl 0.95 V: \S+ MHz, drift (\S+) %", output)
    assert float(band_5[1]) == pytest.approx(0.5, abs=0.01)
    figures, _ = run_deck(tmp_path, (20.0,) * 7, drift=(1, -0.8))
    assert figures["band_drift_max_pct"] == pytest.approx(0.8, abs=0.01)
    figures, _ = run_deck(tmp_path, (20.0,) * 7)
    assert figures["band_drift_max_pct"] < 0.005


def test_clock_without_edges_fails(tmp_path):
    figures, output = run_deck(tmp_path, (20.0,) * 7, edges=False)
    assert re.search(r"meas.*fail|out of interval", output, re.IGNORECASE)
