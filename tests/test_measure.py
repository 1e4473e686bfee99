import numpy as np
import pytest

from pllmodel.measure import (MeasureError, correction, crossings, cycle_average, cycle_counts, divided_edges,
                              load_columns, lock_figures, lock_time, mean_period, mean_power, pair_skew,
                              spectrum_spur_dbc, spur_dbc)
from waves import edge_wave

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


def test_lock_figures_use_the_last_cycles_only():
    ref, fb, out = locked_edges(200, 12e-12)
    fb[:100] += 400e-12
    figures = lock_figures(ref, fb, out, 20, 1 / T_REF)
    assert figures["locked"] == 1
    assert figures["spe_signed"] == pytest.approx(12e-12, rel=1e-6)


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


def test_lock_time_finds_the_settled_edge():
    # skew decays by half every 10 cycles from 1 ns; the 2 ps rule first holds near cycle 194
    cycles = 400
    ref = np.arange(cycles) * T_REF
    fb = ref + 1e-9 * 0.5 ** (np.arange(cycles) / 10)
    out = divided_edges(fb, 20)
    found = lock_time(ref, fb, out, 20, 1 / T_REF, 0.0)
    means = [abs(np.mean(fb[end - 50:end] - ref[end - 50:end]) - np.mean(fb[end - 100:end - 50] - ref[end - 100:end - 50]))
             for end in range(101, cycles + 1)]
    first = 101 + int(np.argmax(np.array(means) <= 2e-12))
    assert found == pytest.approx(ref[first - 1])
    assert lock_time(ref[:150], fb, out, 20, 1 / T_REF, 0.0) is None


def test_divided_edges_and_counts():
    fb = np.array([0.0, 20e-9, 40.2e-9])
    out = divided_edges(fb, 20)
    assert out.size == 41
    assert out[1] == pytest.approx(1e-9)
    assert out[21] == pytest.approx(20e-9 + 1.01e-9)
    assert list(cycle_counts(fb, out)) == [20, 20]
    assert list(cycle_counts(fb, np.delete(out, 30))) == [20, 19]
    with pytest.raises(MeasureError):
        divided_edges([1e-9], 20)


def test_mean_period_window():
    edges = np.concatenate([np.arange(10) * 2e-9, 18e-9 + np.arange(1, 11) * 1e-9])
    assert mean_period(edges, 19e-9, 28e-9) == pytest.approx(1e-9)
    assert mean_period(edges, 0, 18e-9) == pytest.approx(2e-9)
    with pytest.raises(MeasureError):
        mean_period(edges, 30e-9, 40e-9)


def modulated_edges(amplitude, f_out=1e9, f_tone=50e6, count=5000, offset=0.0):
    ideal = np.arange(count) / f_out + offset
    return ideal + amplitude * np.sin(2 * np.pi * f_tone * ideal + 0.3)


def test_spur_known_answer_and_scaling():
    stop = 5000 / 1e9
    one = spur_dbc([modulated_edges(1e-12)], 50e6, 0.0, stop)
    two = spur_dbc([modulated_edges(2e-12)], 50e6, 0.0, stop)
    assert one == pytest.approx(20 * np.log10(np.pi * 1e-3), abs=0.05)
    assert two - one == pytest.approx(6.02, abs=0.05)


def test_spur_from_both_edges_is_their_mean():
    # falling edges carry 1.5 times the rising edges' tone, as in the loop
    stop = 5000 / 1e9
    rising = modulated_edges(1e-12)
    falling = modulated_edges(1.5e-12, offset=0.5e-9)
    both = spur_dbc([rising, falling], 50e6, 0.0, stop)
    assert both == pytest.approx(20 * np.log10(np.pi * 1.25e-3), abs=0.05)
    assert both - spur_dbc([rising], 50e6, 0.0, stop) == pytest.approx(20 * np.log10(1.25), abs=0.05)


def test_spur_is_taken_at_the_reference_not_twice_it():
    stop = 5000 / 1e9
    edges = modulated_edges(1e-12) + 4e-12 * np.sin(2 * np.pi * 100e6 * np.arange(5000) / 1e9)
    assert spur_dbc([edges], 50e6, 0.0, stop) == pytest.approx(20 * np.log10(np.pi * 1e-3), abs=0.1)


def test_spur_ignores_other_tones():
    stop = 5000 / 1e9
    level = spur_dbc([modulated_edges(5e-12, f_tone=37e6)], 50e6, 0.0, stop)
    assert level < -90


def test_spur_needs_edges():
    with pytest.raises(MeasureError):
        spur_dbc([np.arange(5) * 1e-9], 50e6, 0.0, 5e-9)
    with pytest.raises(MeasureError):
        spur_dbc([], 50e6, 0.0, 5e-9)


def clock_with_tone(rise_amplitude, fall_amplitude, cycles=6, f_out=1e9, f_tone=50e6, step=2e-12):
    count = int(cycles * f_out / f_tone)
    ideal = np.arange(count + 2) / f_out
    rising = ideal + rise_amplitude * np.sin(2 * np.pi * f_tone * ideal)
    falling = ideal + 0.5 / f_out + fall_amplitude * np.sin(2 * np.pi * f_tone * (ideal + 0.5 / f_out))
    time = np.arange(-1e-9, cycles / f_tone + 2e-9, step)
    return time, edge_wave(time, rising, falling), rising, falling


def test_spectrum_agrees_with_both_edges():
    # second method: the output's spectrum against the fit to both edges
    time, wave, rising, falling = clock_with_tone(2e-12, 3e-12)
    stop = 6 / 50e6
    from_edges = spur_dbc([rising, falling], 50e6, 0.0, stop)
    from_spectrum = spectrum_spur_dbc(time, wave, 1e9, 50e6, 0.0, stop)
    expected = 20 * np.log10(np.pi * 1e9 * 2.5e-12)
    assert from_edges == pytest.approx(expected, abs=0.1)
    assert from_spectrum == pytest.approx(expected, abs=0.3)


def test_spectrum_takes_the_larger_sideband_either_side():
    time = np.arange(0, 6 / 50e6 + 10e-12, 5e-12)
    carrier = np.sin(2 * np.pi * 1e9 * time)
    lower = carrier + 0.02 * np.sin(2 * np.pi * 0.95e9 * time) + 0.01 * np.sin(2 * np.pi * 1.05e9 * time)
    upper = carrier + 0.01 * np.sin(2 * np.pi * 0.95e9 * time) + 0.02 * np.sin(2 * np.pi * 1.05e9 * time)
    for wave in (lower, upper):
        assert spectrum_spur_dbc(time, wave, 1e9, 50e6, 0.0, 6 / 50e6) == pytest.approx(
            20 * np.log10(0.02), abs=0.1)


def test_spectrum_refuses_a_window_of_broken_periods():
    time = np.arange(0, 200e-9, 5e-12)
    wave = np.sin(2 * np.pi * 1e9 * time)
    with pytest.raises(MeasureError):
        spectrum_spur_dbc(time, wave, 1e9, 50e6, 0.0, 130e-9)
    with pytest.raises(MeasureError):
        spectrum_spur_dbc(time, wave, 1e9, 50e6, 0.0, 300e-9)


def test_mean_power_known_answer():
    time = np.linspace(0, 1e-6, 1001)
    current = np.where(time < 0.5e-6, 2e-3, 6e-3)
    assert mean_power(time, np.full_like(time, 1.8), current, 0.0, 1e-6) == pytest.approx(7.2e-3, rel=1e-3)
    assert mean_power(time, np.full_like(time, 1.8), current, 0.6e-6, 1e-6) == pytest.approx(10.8e-3, rel=1e-6)
    with pytest.raises(MeasureError):
        mean_power(time, np.full_like(time, 1.8), current, 2e-6, 3e-6)


def test_cycle_average_known_answer():
    time = np.linspace(0, 40e-9, 4001)
    value = np.where(time < 20e-9, 1.0, 0.0) + 0.5 * np.sin(2 * np.pi * time / 20e-9)
    starts, means = cycle_average(time, value, [0.0, 20e-9, 40e-9])
    assert list(starts) == [0.0, 20e-9]
    assert means == pytest.approx([1.0, 0.0], abs=1e-3)


def test_correction_sign_both_ways_and_too_small():
    skew = np.array([60e-12, 50e-12, 40e-12, 30e-12, 25e-12])
    rising = correction(skew, np.linspace(0.95, 0.9501, 5), 10e-12)
    assert rising["right_sign"] == 1
    assert rising["phase_sum"] == pytest.approx(140e-12)
    assert correction(skew, np.linspace(0.95, 0.9499, 5), 10e-12)["right_sign"] == 0
    falling = correction(-skew, np.linspace(0.95, 0.9499, 5), 10e-12)
    assert falling["right_sign"] == 1
    with pytest.raises(MeasureError):
        correction(np.full(5, 12e-12), np.linspace(0.95, 0.9501, 5), 10e-12)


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
