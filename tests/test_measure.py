import numpy as np
import pytest

from pllmodel.measure import (MeasureError, crossings, load_columns, lock_figures, mean_power,
                              pair_skew, spur_dbc)

T_REF = 20e-9


def square(time, period, delay=0.0, duty=0.5, swing=1.8, edge=50e-12):
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * period) / edge, 0, 1)
    return swing * (rise - fall)


def test_crossings_period_and_edge_sense():
    time = np.arange(0, 100e-9, 1e-12)
    wave = square(time, 10e-9, delay=1e-9, duty=0.3)
    rising = crossings(time, wave, 0.9, rising=True)
    falling = crossings(time, wave, 0.9, rising=False)
    assert np.allclose(np.diff(rising), 10e-9, atol=1e-13)
    assert rising[0] == pytest.approx(1e-9 + 25e-12, abs=1e-13)
    assert falling[0] == pytest.approx(1e-9 + 3e-9 + 25e-12, abs=1e-13)


def test_crossings_refuse_garbled_input():
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], [0.0, np.nan], 0.5)
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


def test_skew_sign_follows_feedback():
    ref = np.arange(10) * T_REF
    assert np.allclose(pair_skew(ref, ref + 30e-12), 30e-12)
    assert np.allclose(pair_skew(ref, ref - 30e-12), -30e-12)


def locked_edges(cycles, spe, drift_per_cycle=0.0, ratio=20, period_scale=1.0):
    ref = np.arange(cycles) * T_REF + 5e-9
    fb = ref + spe + drift_per_cycle * np.arange(cycles)
    out = np.arange(cycles * ratio) * T_REF / ratio * period_scale + 5e-9
    return ref, fb, out


def test_lock_figures_locked_case():
    ref, fb, out = locked_edges(150, 25e-12)
    figures = lock_figures(ref, fb, out, 20, 1 / T_REF)
    assert figures["locked"] == 1
    assert figures["spe"] == pytest.approx(25e-12, rel=1e-6)
    assert figures["spe_signed"] == pytest.approx(25e-12, rel=1e-6)


def test_lock_figures_reports_magnitude_of_early_feedback():
    ref, fb, out = locked_edges(150, -40e-12)
    figures = lock_figures(ref, fb, out, 20, 1 / T_REF)
    assert figures["spe"] == pytest.approx(40e-12, rel=1e-6)
    assert figures["spe_signed"] == pytest.approx(-40e-12, rel=1e-6)


def test_lock_figures_drifting_and_off_frequency_are_unlocked():
    ref, fb, out = locked_edges(150, 0.0, drift_per_cycle=0.1e-12)
    assert lock_figures(ref, fb, out, 20, 1 / T_REF)["locked"] == 0
    ref, fb, out = locked_edges(150, 0.0, period_scale=1.002)
    assert lock_figures(ref, fb, out, 20, 1 / T_REF)["locked"] == 0
    ref, fb, out = locked_edges(150, 150e-12)
    assert lock_figures(ref, fb, out, 20, 1 / T_REF)["locked"] == 0


def test_lock_figures_need_enough_cycles():
    ref, fb, out = locked_edges(60, 0.0)
    with pytest.raises(MeasureError):
        lock_figures(ref, fb, out, 20, 1 / T_REF)


def modulated_edges(amplitude, f_out=1e9, f_tone=50e6, count=5000):
    ideal = np.arange(count) / f_out
    return ideal + amplitude * np.sin(2 * np.pi * f_tone * ideal + 0.3)


def test_spur_known_answer_and_scaling():
    stop = 5000 / 1e9
    one = spur_dbc(modulated_edges(1e-12), 50e6, 0.0, stop)
    two = spur_dbc(modulated_edges(2e-12), 50e6, 0.0, stop)
    assert one == pytest.approx(20 * np.log10(np.pi * 1e-3), abs=0.05)
    assert two - one == pytest.approx(6.02, abs=0.05)


def test_spur_ignores_other_tones():
    stop = 5000 / 1e9
    level = spur_dbc(modulated_edges(5e-12, f_tone=37e6), 50e6, 0.0, stop)
    assert level < -90


def test_spur_needs_edges():
    with pytest.raises(MeasureError):
        spur_dbc(np.arange(5) * 1e-9, 50e6, 0.0, 5e-9)


def test_mean_power_known_answer():
    time = np.linspace(0, 1e-6, 1001)
    current = np.where(time < 0.5e-6, 2e-3, 6e-3)
    assert mean_power(time, np.full_like(time, 1.8), current, 0.0, 1e-6) == pytest.approx(7.2e-3, rel=1e-3)
    assert mean_power(time, np.full_like(time, 1.8), current, 0.6e-6, 1e-6) == pytest.approx(10.8e-3, rel=1e-6)
    with pytest.raises(MeasureError):
        mean_power(time, np.full_like(time, 1.8), current, 2e-6, 3e-6)


def test_load_columns_refuses_bad_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1e-9 1.5 1e-9 2.5\n")
    time, columns = load_columns(good, ["a", "b"])
    assert columns["b"][1] == 2.5
    with pytest.raises(MeasureError):
        load_columns(good, ["a"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 x 2\n")
    with pytest.raises(MeasureError):
        load_columns(garbled, ["a", "b"])
    with pytest.raises(MeasureError):
        load_columns(tmp_path / "missing.txt", ["a"])
