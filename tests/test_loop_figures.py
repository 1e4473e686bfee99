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


STEP = 300e-12
LEAD, STRETCH, AFTER = 2, 6, 12


def step_response(cycles):
    """Skew after the step, relative to the settled skew: the model's answer on the synthetic table."""
    blocks = synthetic_blocks()
    times = np.arange(cycles + 1) * T_REF
    return loop_figures.step_prediction(blocks, 20, 1, 16, times, -STEP, 0.0)


def transistor_waves(path, settled=10e-12, drift=0.0, kick=0.0, response=None, rise_tone=2e-12, fall_tone=3e-12,
                     second_tone=5e-12, inside_ma=4.0, outside_ma=2.0, vc1_sign=-1, count_slip=False):
    """A run of LEAD cycles, a locked STRETCH and AFTER cycles after the reference is delayed by STEP.
    The skew is settled, less drift spread over the lead and the stretch, with kick added in the
    middle of the stretch, and after the step it
    follows response (the model's by default). Returns the run's stretch start and step time."""
    step_at = LEAD + STRETCH + 1
    edges = step_at + AFTER + 1
    ref = 3e-9 + np.arange(edges) * T_REF
    ref[step_at:] += STEP
    before = settled + drift * (1 - np.arange(step_at) / (step_at - 1))
    before[LEAD + STRETCH // 2] += kick
    after = settled + (step_response(AFTER) if response is None else response)
    skew = np.concatenate([before, after])
    fb = ref + skew
    time = np.arange(0, ref[-1] + 0.5 * T_REF, 5e-12)
    # the output edges follow the feedback, with one every 20th a little ahead of each FB edge
    ideal = divided_edges(np.append(fb, fb[-1] + T_REF), 20) - 0.2e-9
    if count_slip:
        ideal = np.delete(ideal, 20 * (step_at + 3) + 7)
    tone = 2 * np.pi * 50e6
    rising = ideal + rise_tone * np.sin(tone * ideal) + second_tone * np.sin(2 * tone * ideal)
    falling = (ideal + T_REF / 40 + fall_tone * np.sin(tone * ideal)
               + second_tone * np.sin(2 * tone * ideal))
    out = edge_wave(time, rising, falling)
    stretch_start, step_time = ref[LEAD], ref[step_at]
    current = np.where((time >= stretch_start) & (time <= ref[step_at - 1]), inside_ma, outside_ma) * -1e-3
    vc1 = 0.947 + vc1_sign * 10e-6 * np.clip((time - step_time) / (AFTER * T_REF), 0, 1)
    write(path, time, [edge_wave(time, ref, ref + T_REF / 2), edge_wave(time, fb, fb + 2e-9), out,
                       np.full_like(time, VDD), current, vc1, vc1])
    return stretch_start, step_time


def run_transistor(path, capsys, stretch_start, step_time, model=True, step=STEP, settled=10e-12):
    arguments = ["transistor", str(path), "20", str(VDD), repr(settled), repr(float(stretch_start)),
                 repr(float(step_time)), repr(float(step))]
    if model:
        arguments += [str(BLOCKS), "1", "16"]
    status = loop_figures.main(arguments)
    return status, figures(capsys.readouterr().out) if status == 0 else {}


def test_transistor_known_answer(tmp_path, capsys):
    path = tmp_path / "transistor.txt"
    status, printed = run_transistor(path, capsys, *transistor_waves(path))
    assert status == 0
    assert printed["transistor_good"] == 1 and printed["stretch_refused"] == 0
    assert printed["stretch_cycles"] == STRETCH
    assert printed["stretch_skew_ps"] == pytest.approx(10, abs=0.01)
    assert printed["count_min"] == 20 and printed["count_max"] == 20
    assert printed["correction_right"] == 1
    assert printed["step_first_ps"] == pytest.approx(-300, abs=0.05)
    # the model's own response, so the only difference is the waveform's resolution
    assert printed["step_error_pct"] < 0.2
    # the 50 MHz tone of the fundamental's phase is the mean of the edges' (2.5 ps), not the
    # 100 MHz one; power is the stretch's (4 mA), not the run's
    expected = 20 * np.log10(np.pi * 1e9 * 2.5e-12)
    assert printed["spur_edges_dbc"] == pytest.approx(expected, abs=0.2)
    assert printed["spur_spectrum_dbc"] == pytest.approx(expected, abs=0.5)
    assert printed["power_stretch_mw"] == pytest.approx(7.2, abs=0.01)


def test_transistor_step_error_scales_with_the_miss(tmp_path, capsys):
    # a response that recovers half as far as the model's misses it by half its recovery
    path = tmp_path / "transistor.txt"
    model = step_response(AFTER)
    slow = -STEP + 0.5 * (model + STEP)
    status, printed = run_transistor(path, capsys, *transistor_waves(path, response=slow))
    assert status == 0
    expected = 100 * np.max(np.abs(slow - model)) / STEP
    assert printed["step_error_pct"] == pytest.approx(expected, rel=0.01)
    assert expected > 20


def test_transistor_unsettled_stretch_is_refused(tmp_path, capsys):
    # the skew still falls 3 ps over the lead and the stretch: no spur and no power
    path = tmp_path / "transistor.txt"
    status, printed = run_transistor(path, capsys, *transistor_waves(path, drift=3e-12 * (STRETCH + LEAD) / STRETCH))
    assert status == 0
    assert printed["stretch_refused"] == 1 and printed["transistor_good"] == 0
    assert printed["stretch_trend_ps"] == pytest.approx(-3.0, abs=0.01)
    assert "spur_edges_dbc" not in printed and "power_stretch_mw" not in printed
    # rising by 3 ps is refused as well
    status, printed = run_transistor(path, capsys, *transistor_waves(path, drift=-3e-12 * (STRETCH + LEAD) / STRETCH))
    assert printed["stretch_refused"] == 1 and printed["stretch_trend_ps"] == pytest.approx(3.0, abs=0.01)
    # 1.5 ps over the stretch is settled
    status, printed = run_transistor(path, capsys, *transistor_waves(path, drift=1.5e-12 * (STRETCH + LEAD) / STRETCH))
    assert printed["stretch_refused"] == 0
    assert printed["stretch_span_ps"] == pytest.approx(0.75, abs=0.01)
    # a steady stretch 3 ps off the settling run's skew is settled, and its offset is printed
    for settled, offset in ((7e-12, 3.0), (13e-12, -3.0)):
        status, printed = run_transistor(path, capsys, *transistor_waves(path), settled=settled)
        assert printed["stretch_refused"] == 0
        assert printed["stretch_offset_ps"] == pytest.approx(offset, abs=0.01)


def test_transistor_cycle_scatter_is_refused(tmp_path, capsys):
    # one skew 2.5 ps off a steady stretch
    path = tmp_path / "transistor.txt"
    stretch_start, step_time = transistor_waves(path, kick=2.5e-12)
    status, printed = run_transistor(path, capsys, stretch_start, step_time)
    assert status == 0
    assert printed["stretch_refused"] == 1
    assert abs(printed["stretch_trend_ps"]) < 2


def test_transistor_wrong_correction_or_count_fails(tmp_path, capsys):
    # feedback early after the step must lower C1
    path = tmp_path / "transistor.txt"
    status, printed = run_transistor(path, capsys, *transistor_waves(path, vc1_sign=1))
    assert status == 0
    assert printed["correction_right"] == 0 and printed["transistor_good"] == 0
    status, printed = run_transistor(path, capsys, *transistor_waves(path, count_slip=True))
    assert status == 0
    assert printed["count_min"] == 19 and printed["transistor_good"] == 0


def test_transistor_step_on_the_wrong_edge_fails(tmp_path, capsys):
    path = tmp_path / "transistor.txt"
    stretch_start, step_time = transistor_waves(path)
    # a step time a cycle early finds no delayed edge there; a step that is an advance is refused
    status, _ = run_transistor(path, capsys, stretch_start, step_time - 0.3 * T_REF)
    assert status == 1
    status, _ = run_transistor(path, capsys, stretch_start, step_time, step=-STEP)
    assert status == 1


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
    assert loop_figures.main(["transistor", str(tmp_path / "missing.txt"), "20", "1.8", "0", "0", "1e-7", "3e-10"]) == 1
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


def test_held_known_answer(tmp_path, capsys):
    path = tmp_path / "held.txt"
    time = np.arange(0, 22.6 * T_REF, 10e-12)
    first_end, second_end = 14.6 * T_REF, float(time[-1])
    # FB 0.3% slow up to the end of the first level, then 0.4% fast; the output carries the
    # reference (50 MHz) until 10 cycles before the end, which must not count
    fb = np.concatenate([3e-9 + np.arange(15) / (1e9 / 20 * 0.997),
                         first_end + 1e-9 + np.arange(8) / (1e9 / 20 * 1.004)])
    out_rising = np.concatenate([np.arange(12) * T_REF + 1e-9, second_end - 10 * T_REF + np.arange(195) * 1e-9])
    vc1 = np.linspace(0.950, 0.949, time.size)
    write(path, time, [edge_wave(time, fb, fb + 2e-9), edge_wave(time, out_rising, out_rising + 0.4e-9),
                       vc1 + 1e-4, vc1])
    assert loop_figures.main(["held", str(path), "20", str(VDD), repr(first_end), repr(float(second_end))]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["f_out_1"] == pytest.approx(0.997e9, rel=1e-5)
    assert printed["f_out_2"] == pytest.approx(1.004e9, rel=1e-5)
    assert printed["fb_b"] == pytest.approx(fb[-1], abs=1e-13)
    assert printed["fb_b"] - printed["fb_a"] == pytest.approx(T_REF / 1.004, abs=1e-13)
    assert printed["vc1_end"] == pytest.approx(0.949, abs=1e-6)
    assert printed["vctrl_end"] == pytest.approx(0.9491, abs=1e-6)
    # levels out of order, past the run, or no file
    assert loop_figures.main(["held", str(path), "20", str(VDD), repr(float(second_end)), repr(first_end)]) == 1
    assert loop_figures.main(["held", str(path), "20", str(VDD), repr(float(second_end + T_REF))]) == 1
    assert loop_figures.main(["held", str(tmp_path / "none.txt"), "20", str(VDD), "1e-7"]) == 1
