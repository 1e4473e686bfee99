import json
from pathlib import Path

import numpy as np
import pytest

from pllmodel import loop_figures, table
from pllmodel.measure import divided_edges
import waves

T_REF = 20e-9
VDD = 1.8
BLOCKS = Path(__file__).parent / "cases" / "blocks_synthetic.json"


def edge_wave(time, rising, falling, swing=VDD, edge=40e-12):
    """Clock with 40 ps edges crossing swing / 2 at the given times."""
    return waves.edge_wave(time, rising, falling, swing, edge)


def slow_reference(time, rising, overshoot_at):
    """Reference with 1 ns edges and one overshoot to 2.6 V, so that the midpoint of its extremes
    (1.3 V) would move every crossing by 222 ps against the fixed VDD / 2."""
    corners = [(time[0], 0.0)]
    for at in rising:
        corners += [(at - 0.5e-9, 0.0), (at + 0.5e-9, VDD), (at + T_REF / 2 - 0.5e-9, VDD),
                    (at + T_REF / 2 + 0.5e-9, 0.0)]
    corners.append((time[-1], 0.0))
    points = np.array(corners)
    wave = np.interp(time, points[:, 0], points[:, 1])
    spike = np.abs(time - overshoot_at) < 30e-12
    wave[spike] = 2.6
    return wave


def write(path, time, columns):
    data = []
    for column in columns:
        data += [time, column]
    np.savetxt(path, np.column_stack(data))


def settling_waves(path, cycles=130, late=30e-12, early_skew=500e-12):
    time = np.arange(0, (cycles + 1) * T_REF, 10e-12)
    ref = 5e-9 + np.arange(cycles) * T_REF
    skew = np.where(np.arange(cycles) < cycles - 100, early_skew, late)
    fb = ref + skew
    # feedback with a 30% duty cycle, so that its falling edges sit far from the rising ones
    wave_ref = slow_reference(time, ref, ref[-20] + 5e-9)
    wave_fb = edge_wave(time, fb, fb + 0.3 * T_REF)
    vc1 = np.full_like(time, 0.947)
    write(path, time, [wave_ref, wave_fb, vc1 + 1e-3, vc1])
    return ref[0] + 1e-9


def figures(text):
    return dict((name.strip(), float(value)) for name, value in
                (line.split("=") for line in text.strip().splitlines()))


def test_settling_known_answer(tmp_path, capsys):
    path = tmp_path / "settling.txt"
    close = settling_waves(path)
    assert loop_figures.main(["settling", str(path), "20", str(VDD), str(close)]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["settling_locked"] == 1
    # FB late is positive, taken from rising edges at VDD / 2, over the last 50 cycles only
    assert printed["spe_signed_ps"] == pytest.approx(30, abs=0.05)
    assert printed["spe_ps"] == pytest.approx(30, abs=0.05)
    assert printed["vc1_final_v"] == pytest.approx(0.947, abs=1e-6)
    assert printed["vctrl_final_v"] == pytest.approx(0.948, abs=1e-6)
    assert "step_error_pct" not in printed


def test_settling_early_feedback_is_negative(tmp_path, capsys):
    path = tmp_path / "settling.txt"
    close = settling_waves(path, late=-45e-12, early_skew=-300e-12)
    assert loop_figures.main(["settling", str(path), "20", str(VDD), str(close)]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["spe_signed_ps"] == pytest.approx(-45, abs=0.05)
    assert printed["spe_ps"] == pytest.approx(45, abs=0.05)


def test_settling_unlocked_hides_row_figures(tmp_path, capsys):
    path = tmp_path / "settling.txt"
    close = settling_waves(path, late=140e-12)
    assert loop_figures.main(["settling", str(path), "20", str(VDD), str(close)]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["settling_locked"] == 0
    assert "spe_ps" not in printed and "spe_unlocked_ps" in printed


def transistor_waves(path, cycles=12, late=60e-12, zero_skew=10e-12, rise_tone=2e-12, fall_tone=3e-12,
                     second_tone=5e-12, inside_ma=4.0, outside_ma=2.0, vc1_rise=True):
    time = np.arange(0, (cycles + 1.5) * T_REF, 5e-12)
    ref = 19e-9 + np.arange(cycles + 1) * T_REF
    skew = zero_skew + (late - zero_skew) * 0.7 ** np.arange(cycles + 1)
    fb = ref + skew
    # the output edges follow the feedback, with one every 20th a little ahead of each FB edge
    ideal = divided_edges(np.append(fb, fb[-1] + T_REF), 20) - 0.2e-9
    tone = 2 * np.pi * 50e6
    rising = ideal + rise_tone * np.sin(tone * ideal) + second_tone * np.sin(2 * tone * ideal)
    falling = (ideal + T_REF / 40 + fall_tone * np.sin(tone * ideal)
               + second_tone * np.sin(2 * tone * ideal))
    out = edge_wave(time, rising, falling)
    window = ref[-1] - 6 * T_REF
    current = np.where(time >= window, inside_ma, outside_ma) * -1e-3
    change = np.cumsum(np.where(np.isin(np.arange(time.size), np.searchsorted(time, ref)), 1.0, 0.0))
    vc1 = 0.947 + (1 if vc1_rise else -1) * 10e-6 * change
    # a reference edge that only clears the PFD comes 17 ns ahead of the first real one
    clear = np.concatenate([[ref[0] - 17e-9], ref])
    write(path, time, [edge_wave(time, clear, clear + 5e-9), edge_wave(time, fb, fb + 0.3 * T_REF), out,
                       np.full_like(time, VDD), current, vc1, vc1])
    return zero_skew, ref[0] + 0.3e-9


def test_transistor_known_answer(tmp_path, capsys):
    path = tmp_path / "transistor.txt"
    zero, enable = transistor_waves(path)
    assert loop_figures.main(["transistor", str(path), "20", str(VDD), str(zero), str(enable)]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["transistor_good"] == 1
    assert printed["count_min"] == 20 and printed["count_max"] == 20
    assert printed["correction_right"] == 1
    assert printed["skew_first_ps"] == pytest.approx(60, abs=0.05)
    # the 50 MHz tone of the fundamental's phase is the mean of the edges' (2.5 ps), not the
    # 100 MHz one; power is the window's (4 mA), not the run's
    expected = 20 * np.log10(np.pi * 1e9 * 2.5e-12)
    assert printed["spur_edges_dbc"] == pytest.approx(expected, abs=0.2)
    assert printed["spur_spectrum_dbc"] == pytest.approx(expected, abs=0.5)
    assert printed["power_run_mw"] == pytest.approx(7.2, abs=0.01)


def test_transistor_wrong_correction_fails(tmp_path, capsys):
    path = tmp_path / "transistor.txt"
    zero, enable = transistor_waves(path, vc1_rise=False)
    assert loop_figures.main(["transistor", str(path), "20", str(VDD), str(zero), str(enable)]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["correction_right"] == 0
    assert printed["transistor_good"] == 0


def test_transistor_early_feedback_needs_falling_c1(tmp_path, capsys):
    path = tmp_path / "transistor.txt"
    zero, enable = transistor_waves(path, late=-40e-12, zero_skew=5e-12, vc1_rise=False)
    assert loop_figures.main(["transistor", str(path), "20", str(VDD), str(zero), str(enable)]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["correction_right"] == 1
    assert printed["skew_first_ps"] == pytest.approx(-40, abs=0.05)


def test_transistor_in_lock_without_error_cannot_judge(tmp_path, capsys):
    path = tmp_path / "transistor.txt"
    zero, enable = transistor_waves(path, late=10e-12)
    assert loop_figures.main(["transistor", str(path), "20", str(VDD), str(zero), str(enable)]) == 1


def whole_waves(path, cycles=110, late=30e-12, inside_ma=3.0, outside_ma=1.0):
    time = np.arange(0, (cycles + 0.5) * T_REF, 10e-12)
    ref = 1e-9 + np.arange(cycles) * T_REF
    fb = ref + np.where(np.arange(cycles) < cycles - 100, 400e-12, late)
    out_rising = ref[0] + np.arange(cycles * 20) * T_REF / 20
    window = ref[-51]
    current = np.where(time >= window, inside_ma, outside_ma) * -1e-3
    write(path, time, [slow_reference(time, ref, ref[-10] + 5e-9), edge_wave(time, fb, fb + 0.3 * T_REF),
                       edge_wave(time, out_rising, out_rising + T_REF / 40), np.full_like(time, VDD), current,
                       np.full_like(time, 1.0), np.full_like(time, 1.0)])


def test_whole_known_answer(tmp_path, capsys):
    path = tmp_path / "whole.txt"
    whole_waves(path)
    assert loop_figures.main(["whole", str(path), "20", str(VDD)]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["locked"] == 1
    assert printed["spe_signed_ps"] == pytest.approx(30, abs=0.05)
    assert printed["power_mw"] == pytest.approx(5.4, abs=0.01)
    assert printed["spur_dbc"] < -100


def test_missing_short_or_garbled_runs_fail(tmp_path):
    assert loop_figures.main(["settling", str(tmp_path / "missing.txt"), "20", "1.8", "0"]) == 1
    assert loop_figures.main(["transistor", str(tmp_path / "missing.txt"), "20", "1.8", "0", "0"]) == 1
    path = tmp_path / "short.txt"
    close = settling_waves(path, cycles=60)
    assert loop_figures.main(["settling", str(path), "20", str(VDD), str(close)]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 x\n")
    assert loop_figures.main(["whole", str(garbled), "20", "1.8"]) == 1
    assert loop_figures.main(["sideways", str(garbled)]) == 2


def synthetic_blocks():
    blocks = json.loads(BLOCKS.read_text())
    blocks["latency_divider_s"] = 0.9e-9
    return blocks


def test_oscillator_follows_the_table():
    blocks = synthetic_blocks()
    fitted = loop_figures.oscillator(blocks, 20, 1)
    assert fitted["latency_s"] == 0.9e-9
    vlock, kvco = table.lock_point(blocks, 20, 1)
    control = np.array(fitted["control_v"])
    freq = np.array(fitted["freq_hz"])
    assert fitted["vlock_v"] == pytest.approx(vlock)
    assert np.all(np.diff(control) > 0) and np.all(freq > 0)
    # held at the lock voltage, the oscillator runs at exactly N f_ref
    assert np.interp(vlock, control, freq) == pytest.approx(20 * 50e6, rel=1e-12)
    slope = (np.interp(vlock + 1e-3, control, freq) - np.interp(vlock - 1e-3, control, freq)) / 2e-3
    assert slope == pytest.approx(kvco, rel=0.02)
    assert fitted["tap_v"] == blocks["preset"]["tap_v"][fitted["tap"]]


def test_oscillator_refuses_another_band_or_a_garbled_table():
    blocks = synthetic_blocks()
    # band 2 counts nearest the target at N = 20, but the search stops at band 1
    for band in (2, 0):
        with pytest.raises(loop_figures.FigureError):
            loop_figures.oscillator(blocks, 20, band)
    for key in ("regulator", "latency_divider_s"):
        garbled = synthetic_blocks()
        del garbled[key]
        with pytest.raises(loop_figures.FigureError):
            loop_figures.oscillator(garbled, 20, 1)


def test_lead_known_answer(tmp_path, capsys):
    path = tmp_path / "lead.txt"
    time = np.arange(0, 14.6 * T_REF, 10e-12)
    # output 0.3% fast, but only over the last two reference cycles
    late = time[-1] - 2 * T_REF
    out_rising = np.concatenate([np.arange(0.5e-9, late, 1.1e-9), late + np.arange(0, 45) / 1.003e9])
    fb = np.arange(14) * T_REF + 3e-9
    vc1 = np.linspace(0.950, 0.949, time.size)
    write(path, time, [edge_wave(time, fb, fb + T_REF / 2), edge_wave(time, out_rising, out_rising + 0.4e-9),
                       vc1 + 1e-4, vc1])
    assert loop_figures.main(["lead", str(path), "20", str(VDD)]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["f_out"] == pytest.approx(1.003e9, rel=1e-5)
    assert printed["fb_b"] == pytest.approx(fb[-1], abs=1e-13)
    assert printed["fb_b"] - printed["fb_a"] == pytest.approx(T_REF, abs=1e-13)
    assert printed["vc1_end"] == pytest.approx(0.949, abs=1e-6)
    assert printed["vctrl_end"] == pytest.approx(0.9491, abs=1e-6)
    assert loop_figures.main(["lead", str(tmp_path / "none.txt"), "20", str(VDD)]) == 1
