from pathlib import Path

import numpy as np
import pytest
import tcl_procs
from waves import edge_wave

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "lock_cosim.tcl"

VDD = 1.8
PERIOD = 20e-9
WINDOW = 4
ENABLE = 45e-9
CYCLES = 30


def ref_rises():
    return [1e-9 + index * PERIOD for index in range(CYCLES)]


def fb_rises():
    return [edge + 0.5e-9 for edge in ref_rises()]


def falls(rises):
    return [edge + PERIOD / 2 for edge in rises]


def level(time, rises, drops=()):
    return edge_wave(time, rises, drops, swing=VDD) if rises else np.zeros_like(time)


def write_waves(path, fb=None, locked=(), unlocked=(), lost=(), stop=CYCLES * PERIOD + 5e-9):
    time = np.arange(0.0, stop, 0.25e-9)
    fb = fb_rises() if fb is None else fb
    columns = [time, edge_wave(time, ref_rises(), falls(ref_rises()), swing=VDD),
               edge_wave(time, fb, [edge + 4e-9 for edge in fb], swing=VDD), level(time, list(locked), list(unlocked)),
               level(time, list(lost), [edge + 2e-9 for edge in lost])]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")
    return path


def lock_lines(tmp_path, path, enable=ENABLE):
    body = (f"set figures [cosim_lock_figures {{{path}}} {VDD} {enable} {WINDOW}]\n"
            f"puts [join [cosim_lock_lines $figures {enable}] \\n]")
    result = tcl_procs.run_tcl(tmp_path, BENCH, body)
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    return {name: value for name, value in pairs}


def lock_error(tmp_path, path, enable=ENABLE):
    body = f"puts [cosim_lock_figures {{{path}}} {VDD} {enable} {WINDOW}]"
    result = tcl_procs.run_tcl(tmp_path, BENCH, body)
    assert result.returncode != 0
    return result.stderr


# The first enabled edge is the fourth (61 ns), so window k ends at edge 3 + 4k - 1 and the
# fourth window at edge 18 (361 ns).
def test_lock_held_after_four_windows(tmp_path):
    figures = lock_lines(tmp_path, write_waves(tmp_path / "held.txt", locked=[362.6e-9]))
    assert figures["cosim_locked"] == "1"
    assert figures["lock_windows_before"] == "4"
    assert figures["lock_raised_us"] == "0.318"
    assert figures["windows_complete"] == "6"
    assert (figures["window_fb_edges_min"], figures["window_fb_edges_max"]) == ("4", "4")


def test_lock_in_fifth_window(tmp_path):
    figures = lock_lines(tmp_path, write_waves(tmp_path / "late.txt", locked=[442.6e-9]))
    assert figures["cosim_locked"] == "1"
    assert figures["lock_windows_before"] == "5"
    assert figures["lock_raised_us"] == "0.398"


def test_lock_that_drops(tmp_path):
    figures = lock_lines(tmp_path, write_waves(tmp_path / "drop.txt", locked=[362.6e-9], unlocked=[500e-9]))
    assert figures["cosim_locked"] == "0"
    assert figures["lock_falls"] == "1"
    assert figures["lock_windows_before"] == "4"


def test_lock_that_drops_and_returns(tmp_path):
    path = write_waves(tmp_path / "again.txt", locked=[362.6e-9, 540e-9], unlocked=[500e-9])
    figures = lock_lines(tmp_path, path)
    assert figures["cosim_locked"] == "0"
    assert (figures["lock_rises"], figures["lock_falls"]) == ("2", "1")


def test_lost_pulse_is_no_lock(tmp_path):
    figures = lock_lines(tmp_path, write_waves(tmp_path / "lost.txt", locked=[362.6e-9], lost=[450e-9]))
    assert figures["cosim_locked"] == "0"
    assert figures["lock_lost_pulses"] == "1"


def test_never_raised(tmp_path):
    figures = lock_lines(tmp_path, write_waves(tmp_path / "never.txt"))
    assert figures["cosim_locked"] == "0"
    assert "lock_raised_us" not in figures
    assert figures["lock_rises"] == "0"


def test_raised_before_enable_is_no_lock(tmp_path):
    figures = lock_lines(tmp_path, write_waves(tmp_path / "early.txt", locked=[30e-9]))
    assert figures["cosim_locked"] == "0"


@pytest.mark.parametrize("change, low, high", [
    ("drop_first", "3", "4"), ("drop_last", "3", "4"), ("extra_first", "4", "5"), ("extra_last", "4", "5")])
def test_window_edge_counts(tmp_path, change, low, high):
    fb = fb_rises()
    # window 1 holds the FB edges of REF edges 3 to 6, the last window those of 23 to 26
    index = 4 if change.endswith("first") else 24
    if change.startswith("drop"):
        del fb[index]
    else:
        fb = sorted(fb + [fb[index] + PERIOD / 4])
    figures = lock_lines(tmp_path, write_waves(tmp_path / f"{change}.txt", fb=fb, locked=[362.6e-9]))
    assert (figures["window_fb_edges_min"], figures["window_fb_edges_max"]) == (low, high)


def test_window_cut_by_the_run_end_is_left_out(tmp_path):
    figures = lock_lines(tmp_path, write_waves(tmp_path / "cut.txt", locked=[362.6e-9], stop=525e-9))
    assert figures["windows_complete"] == "5"
    assert figures["window_fb_edges_min"] == "4"


def test_missing_file_fails(tmp_path):
    assert "no waveform file" in lock_error(tmp_path, tmp_path / "absent.txt")


def test_garbled_line_fails(tmp_path):
    path = write_waves(tmp_path / "garbled.txt", locked=[362.6e-9])
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert "not a number" in lock_error(tmp_path, path)


def test_missing_column_fails(tmp_path):
    path = write_waves(tmp_path / "short.txt", locked=[362.6e-9])
    path.write_text("\n".join(line.rsplit(" ", 1)[0] for line in path.read_text().splitlines()) + "\n")
    assert "expected 5" in lock_error(tmp_path, path)


def test_no_edge_after_enable_fails(tmp_path):
    path = write_waves(tmp_path / "late_enable.txt", locked=[362.6e-9])
    assert "no reference edge" in lock_error(tmp_path, path, enable=1e-6)


DECK = """
set env(SIGNOFF_VDD) 1.8
set env(SIGNOFF_HEADER) header.spice
set env(SIGNOFF_NETLIST) cells.spice
set ::loop_ratio 20
set ::loop_constants [dict create f_ref 50e6]
set oscillator [dict create latency_s 7e-10 tap 3 vlock_v 1.006 regulator_numerator {1} \\
    regulator_denominator {1 1} regulator_scale_rad_s 1e7 control_v {0.5 1.5} freq_hz {5e8 1.5e9}]
lassign [cosim_deck $oscillator 21 0.9995 1e-9 /run/lock_top.vvp /run/waves.txt /run/lock.txt] text close
puts "close $close"
puts $text
"""


def test_deck_is_the_loop_deck_with_the_cosim_lines(tmp_path):
    result = tcl_procs.run_tcl(tmp_path, BENCH, DECK)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    # first REF crossing at 1.501 ns - 1 ns (the FB stage adds 0.3 ns), closing 15 cycles and 0.3 ns
    # after its pulse starts
    close = float(lines[0].split()[1])
    assert close == pytest.approx(300.751e-9, abs=1e-15)
    deck = lines[1:]
    loop = (ROOT / "benches" / "loop_settling_behavioural.sp").read_text().splitlines()
    assert deck[0] == loop[0].replace("@RATIO@", "20")
    assert sum(line.startswith(".save ") for line in deck) == 1
    assert sum(line.startswith(".tran ") for line in deck) == 1
    tran = next(line for line in deck if line.startswith(".tran ")).split()
    assert float(tran[2]) == pytest.approx(close + 1300.5 * 20e-9, rel=1e-9)
    assert any('sim_args=["/run/lock_top.vvp"]' in line for line in deck)
    sources = {line.split()[0]: line.split("pwl(")[1].rstrip(")").split() for line in deck
               if line.startswith(("vcosim_enable ", "vcosim_reset "))}
    assert float(sources["vcosim_enable"][2]) == pytest.approx(close, rel=1e-9)
    assert float(sources["vcosim_reset"][2]) == pytest.approx(50.501e-9, rel=1e-9)
    assert not any("@" in line for line in deck if not line.startswith("*"))


def test_rtl_inputs_are_nodes_of_the_top_level():
    # every RTL input is a node that a top-level element of the deck drives
    import re
    cosim = (ROOT / "benches" / "lock_cosim.sp").read_text()
    settling = (ROOT / "benches" / "loop_settling_behavioural.sp").read_text()
    inputs = re.search(r"^acosim_inputs \[([^\]]*)\]", cosim, re.M).group(1).split()
    driven = set()
    for line in (settling + cosim).splitlines():
        words = line.split()
        if words and words[0][0].lower() in "xvre" and not line.startswith("acosim"):
            driven.update(word.lower() for word in words[1:])
    for node in inputs:
        assert "." not in node, node
        assert node.lower() in driven, node
