import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest
import tcl_procs

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "benches" / "blocks.tcl"


def run_tcl(tmp_path, body):
    return tcl_procs.run_tcl(tmp_path, BLOCKS, body)


def tcl_value(tmp_path, expression):
    result = run_tcl(tmp_path, f"puts [{expression}]")
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


def tcl_numbers(tmp_path, expression):
    return [float(word) for word in tcl_value(tmp_path, expression).split()]


def tcl_fails(tmp_path, expression, words):
    result = run_tcl(tmp_path, expression)
    assert result.returncode != 0
    assert words in result.stderr


def tcl_list(values):
    return "{" + " ".join(f"{value:.12g}" for value in values) + "}"


def square(time, period, delay=0.0, duty=0.5, swing=1.8, edge=20e-12):
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * period) / edge, 0, 1)
    return swing * (rise - fall)


# Edges and frequency

def test_crossings_find_rising_and_falling_edges(tmp_path):
    time = np.arange(0, 10e-9, 2e-12)
    wave = square(time, 1e-9, delay=0.1e-9, duty=0.3)
    rising = tcl_numbers(tmp_path, f"crossings {tcl_list(time)} {tcl_list(wave)} 0.9 rise")
    falling = tcl_numbers(tmp_path, f"crossings {tcl_list(time)} {tcl_list(wave)} 0.9 fall")
    assert rising[0] == pytest.approx(0.1e-9 + 10e-12, abs=1e-14)
    assert falling[0] == pytest.approx(0.1e-9 + 0.3e-9 + 10e-12, abs=1e-14)
    assert np.allclose(np.diff(rising), 1e-9, atol=1e-14)


def test_window_frequency_takes_whole_cycles_of_its_own_window(tmp_path):
    # 1 GHz for 20 ns, then 1.25 GHz
    edges = list(np.arange(0, 20e-9, 1e-9)) + list(20e-9 + np.arange(0, 20e-9, 0.8e-9))
    slow = float(tcl_value(tmp_path, f"window_frequency {tcl_list(edges)} 2e-9 18.5e-9"))
    fast = float(tcl_value(tmp_path, f"window_frequency {tcl_list(edges)} 25e-9 39e-9"))
    assert slow == pytest.approx(1e9, rel=1e-9)
    assert fast == pytest.approx(1.25e9, rel=1e-9)


def test_window_frequency_needs_three_edges(tmp_path):
    tcl_fails(tmp_path, "window_frequency {1e-9 2e-9 3e-9} 1.5e-9 3.5e-9", "edges between")


def test_crossings_refuse_garbled_series(tmp_path):
    tcl_fails(tmp_path, "crossings {0 1e-9 2e-9} {0 x 1.8} 0.9 rise", "not a number")
    tcl_fails(tmp_path, "crossings {0 1e-9 2e-9} {0 nan 1.8} 0.9 rise", "not a number")
    tcl_fails(tmp_path, "crossings {0 1e-9 2e-9} {0 1.8} 0.9 rise", "differ in length")
    tcl_fails(tmp_path, "crossings {0 2e-9 1e-9} {0 1.8 0} 0.9 rise", "backwards")
    tcl_fails(tmp_path, "crossings {0 1e-9} {0 1.8} 0.9 up", "rise or fall")


def test_read_waves_columns_and_garbled_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0.0 1.0 2.0\n 1e-9 1.5 2.5\n 2e-9 1.8 3.0\n")
    columns = tcl_value(tmp_path, f"read_waves {good} 2")
    assert columns == "{0.0 1e-9 2e-9} {1.0 1.5 1.8} {2.0 2.5 3.0}"
    short = tmp_path / "short.txt"
    short.write_text(" 0.0 1.0 2.0\n 1e-9 1.5\n")
    tcl_fails(tmp_path, f"read_waves {short} 2", "expected 3")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0.0 1.0 2.0\n 1e-9 nan? 2.5\n")
    tcl_fails(tmp_path, f"read_waves {garbled} 2", "not a number")
    tcl_fails(tmp_path, f"read_waves {tmp_path / 'missing.txt'} 2", "no waveform file")
    for word in ("nan", "-inf"):
        path = tmp_path / f"{word}.txt"
        path.write_text(f" 0.0 1.0 2.0\n 1e-9 {word} 2.5\n")
        tcl_fails(tmp_path, f"read_waves {path} 2", "not a number")


def test_window_average_of_a_ramp(tmp_path):
    time = np.linspace(0, 10e-9, 101)
    ramp = time * 1e9
    value = float(tcl_value(tmp_path, f"window_average {tcl_list(time)} {tcl_list(ramp)} 2e-9 6e-9"))
    assert value == pytest.approx(4.0, rel=1e-9)
    tcl_fails(tmp_path, f"window_average {tcl_list(time)} {tcl_list(ramp)} 2e-9 12e-9", "outside")


def test_overlap_time_of_two_pulses_either_order(tmp_path):
    time = np.arange(0, 20e-9, 1e-12)
    early = square(time, 20e-9, delay=5e-9, duty=3e-9 / 20e-9)
    late = square(time, 20e-9, delay=7e-9, duty=3e-9 / 20e-9)
    first = float(tcl_value(tmp_path, f"overlap_time {tcl_list(time)} {tcl_list(early)} {tcl_list(late)} 0.9 0 19e-9"))
    second = float(tcl_value(tmp_path, f"overlap_time {tcl_list(time)} {tcl_list(late)} {tcl_list(early)} 0.9 0 19e-9"))
    assert first == pytest.approx(1e-9, abs=2e-12)
    assert second == pytest.approx(first, abs=1e-15)


# Impulse sensitivity

def kicked_edges(period, count, kicks, shifts):
    quiet = np.arange(count) * period
    kicked = quiet.copy()
    for kick, shift in zip(kicks, shifts):
        kicked[quiet > kick] += shift
    return quiet, kicked


def test_kick_gamma_sign_and_size(tmp_path):
    period = 1e-9
    kicks = [10.3e-9, 15.6e-9, 20.1e-9]
    shifts = [-1e-12, 2e-12, 0.0]  # advance, delay, nothing
    quiet, kicked = kicked_edges(period, 30, kicks, shifts)
    q_kick, q_max = 1e-15, 200e-15
    gamma = tcl_numbers(tmp_path, f"kick_gamma {tcl_list(quiet)} {tcl_list(kicked)} {tcl_list(kicks)} "
                                  f"{period} 2e-9 {q_kick} {q_max}")
    scale = 2 * math.pi / period * q_max / q_kick
    assert gamma == pytest.approx([1e-12 * scale, -2e-12 * scale, 0.0], abs=1e-6)


def test_kick_gamma_refuses_missing_edges(tmp_path):
    tcl_fails(tmp_path, "kick_gamma {0 1e-9 2e-9} {} {0.5e-9 1.5e-9} 1e-9 0.2e-9 1e-15 1e-13", "no edge")
    tcl_fails(tmp_path, "kick_gamma {0 1e-9} {0 1e-9} {0.5e-9 1.5e-9} 1e-9 0.2e-9 0 1e-13", "positive")


def test_kick_phases(tmp_path):
    edges = [0.0, 1e-9, 2e-9, 3e-9]
    phases = tcl_numbers(tmp_path, f"kick_phases {tcl_list(edges)} {{0.25e-9 1.75e-9}}")
    assert phases == pytest.approx([0.25, 0.75], abs=1e-9)


# Filter

def admittance(frequency, r, c1, c2):
    s = 2j * math.pi * frequency
    y = s * c2 + s * c1 / (1 + s * r * c1)
    return y.real, y.imag


def test_filter_fit_recovers_the_values(tmp_path):
    r, c1, c2 = 12.4e3, 40e-12, 0.67e-12
    g_mid, b_mid = admittance(1e6, r, c1, c2)
    g_high, b_high = admittance(1e9, r, c1, c2)
    found = tcl_numbers(tmp_path, f"filter_fit 1e6 {{{g_mid!r} {b_mid!r}}} 1e9 {{{g_high!r} {b_high!r}}}")
    assert found == pytest.approx([r, c1, c2], rel=1e-6)


def test_filter_fit_refuses_garbled_input(tmp_path):
    tcl_fails(tmp_path, "filter_fit 1e6 {1e-5 x} 1e9 {1e-6 4e-3}", "not a number")
    tcl_fails(tmp_path, "filter_fit 1e9 {1e-5 1e-4} 1e6 {1e-6 4e-3}", "ascending")
    tcl_fails(tmp_path, "filter_fit 1e6 {-1e-5 1e-4} 1e9 {1e-6 4e-3}", "does not fit")


# Area

TINY = """* tiny netlist
.subckt unit a b
XM1 a b b b sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' m=2
XC1 a b sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=3 m=3
XR1 a b b sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
cw_a a b 5f m=1
.ends
.subckt top a b
x1 a b unit
x2 b a unit
XM2 a a b b sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1
.ends
.subckt lone a b
XM3 a a b b sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4
.ends
"""


def test_netlist_area_of_a_tiny_netlist(tmp_path):
    path = tmp_path / "tiny.spice"
    path.write_text(TINY)
    # unit: 2 * 0.5 * 2 + 10 * 10 * 3 + 1 * 20 = 322; top: 2 * 322 + 1; lone: 1.4
    assert float(tcl_value(tmp_path, f"netlist_area {path}")) == pytest.approx(646.4, rel=1e-9)


def test_netlist_area_refuses_bad_netlists(tmp_path):
    tcl_fails(tmp_path, f"netlist_area {tmp_path / 'none.spice'}", "no netlist")
    path = tmp_path / "expression.spice"
    path.write_text(TINY.replace("W=10 L=10", "W='5*2' L=10"))
    tcl_fails(tmp_path, f"netlist_area {path}", "not a number")
    path = tmp_path / "undefined.spice"
    path.write_text(TINY.replace("x2 b a unit", "x2 b a other"))
    tcl_fails(tmp_path, f"netlist_area {path}", "not defined")
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n")
    tcl_fails(tmp_path, f"netlist_area {path}", "no subcircuit")


# Band steps and ring schedule

def test_band_steps_fastest_first(tmp_path):
    steps = tcl_numbers(tmp_path, "band_steps {1.452e9 1.2e9 1e9}")
    assert steps == pytest.approx([21.0, 20.0], rel=1e-9)
    assert tcl_numbers(tmp_path, "band_steps {1e9 1.2e9}")[0] < 0
    tcl_fails(tmp_path, "band_steps {1e9}", "two or more")
    tcl_fails(tmp_path, "band_steps {1e9 x}", "not a positive number")


def test_ring_schedule_walks_up_then_down(tmp_path):
    points = tcl_value(tmp_path, "ring_schedule {0 1} {0.75 0.95 1.15} {400 100 150 50}")
    assert points == ("{0 0.75 0.0 400.0} {0 0.95 400.0 500.0} {0 1.15 500.0 600.0} "
                      "{1 1.15 600.0 650.0} {1 0.95 650.0 800.0} {1 0.75 800.0 950.0}")


# Driver

def test_driver_fails_without_its_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run(["tclsh", "benches/pll.tcl", "model"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
    result = subprocess.run(["tclsh", "benches/pll.tcl", "whole"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "usage" in result.stderr
