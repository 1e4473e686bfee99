from pathlib import Path

import numpy as np
import pytest
import tcl_procs

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "watchdog_cosim.tcl"

VDD = 1.8
COLUMNS = "{ref fb cpen rtlcpen lostfb vctrl vc1 fbpfd}"
VECTORS = "{v(ref) v(fb) v(cpen) v(rtlcpen) v(lostfb) v(xcore.vctrl) v(xcore.vc1) v(xcore.fbpfd)}"
HEADER = "time v(ref) v(fb) v(cpen) v(rtlcpen) v(lostfb) v(xcore.vctrl) v(xcore.vc1) v(xcore.fbpfd)"
NS = 1e-9


def square(time, rises, width):
    """A 0/VDD wave with 0.1 ns edges centred on each rise and on rise + width."""
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - (rise - 0.05 * NS)) / (0.1 * NS), 0, 1)
        down = np.clip((time - (rise + width - 0.05 * NS)) / (0.1 * NS), 0, 1)
        wave += up - down
    return VDD * wave


def step(time, at, high_before):
    ramp = np.clip((time - (at - 0.05 * NS)) / (0.1 * NS), 0, 1)
    return VDD * (1 - ramp if high_before else ramp)


def waves(tmp_path, disable=400 * NS, core_follows=True, droop=1.4e-3 / 1e-6, end=1500 * NS,
          ref_rises=(10 * NS, 30 * NS, 50 * NS, 70 * NS), lost="disable"):
    """Four reference edges, the last at 70 ns, feedback edges every 20 ns from 9.5 ns, the pump
    enabled at 10.5 ns and disabled at `disable` (None: never), vctrl falling 0.1 V under DN
    until then and drooping at `droop` V/s from 0.95 V after. lost_fb rises at `lost` (None:
    never), by default with the disable."""
    time = np.arange(0, end + 0.01 * NS, 0.05 * NS)
    ref = square(time, ref_rises, 10 * NS)
    fb = square(time, np.arange(9.5 * NS, end, 20 * NS), 10 * NS)
    enable = step(time, 10.5 * NS, False)
    if disable is None:
        rtl = enable
        vctrl = np.where(time < 70 * NS, 1.0, 1.0 - 0.1 * np.clip((time - 70 * NS) / (330 * NS), 0, 1))
    else:
        rtl = np.minimum(enable, step(time, disable, True))
        vctrl = np.where(time < 70 * NS, 1.0,
                         np.where(time < disable, 1.0 - 0.1 * (time - 70 * NS) / (disable - 70 * NS),
                                  0.95 - droop * (time - disable)))
    cpen = rtl if core_follows else enable
    if lost == "disable":
        lost = disable
    flag = np.zeros_like(time) if lost is None else step(time, lost, False)
    path = tmp_path / "waves.txt"
    fbpfd = square(time, np.arange(9.33 * NS, end, 20 * NS), 10 * NS)
    data = np.column_stack([time, ref, fb, cpen, rtl, flag, vctrl, vctrl + 0.001, fbpfd])
    np.savetxt(path, data, fmt="%.9e", header=HEADER, comments="")
    return path


def run(tmp_path, body):
    return tcl_procs.run_tcl(tmp_path, BENCH, body)


def figures(tmp_path, path, guarded=1, settle=100 * NS, fit_min=300 * NS):
    result = run(tmp_path, f"set data [watchdog_read_waves {{{path}}} {COLUMNS} {VECTORS}]\n"
                           f"puts [watchdog_figures $data {VDD} {guarded} {settle} {fit_min}]")
    assert result.returncode == 0, result.stderr
    words = result.stdout.split()
    return {key: float(value) for key, value in zip(words[0::2], words[1::2])}


def verdict(tmp_path, path, guarded=1):
    """The reasons for which the case fails, one a line."""
    result = run(tmp_path, f"set data [watchdog_read_waves {{{path}}} {COLUMNS} {VECTORS}]\n"
                           f"set figures [watchdog_figures $data {VDD} {guarded} 100e-9 300e-9]\n"
                           f"puts [join [watchdog_verdict $figures {guarded} 300e-9] \\n]")
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


def fails(tmp_path, path, words, guarded=1):
    result = run(tmp_path, f"set data [watchdog_read_waves {{{path}}} {COLUMNS} {VECTORS}]\n"
                           f"puts [watchdog_figures $data {VDD} {guarded} 100e-9 300e-9]")
    assert result.returncode != 0
    assert words in result.stderr


def test_guarded_run(tmp_path):
    path = waves(tmp_path)
    result = figures(tmp_path, path)
    assert result["pump_disabled"] == 1
    assert result["pump_disabled_ns"] == pytest.approx(330, abs=0.05)
    assert result["run_after_stop_ns"] == pytest.approx(1430, abs=0.1)
    assert result["fb_edges_after_stop"] == 71
    assert result["vctrl_disable_v"] == pytest.approx(0.9, abs=1e-3)
    assert result["fb_cycles_to_disable"] == 16
    assert result["vctrl_droop_mv_per_us"] == pytest.approx(1.4, rel=0.01)
    assert result["vc1_droop_mv_per_us"] == pytest.approx(1.4, rel=0.01)
    end = 0.95 - 1.4e-3 * 1.095
    assert result["vctrl_change_mv"] == pytest.approx((end - 1.0) * 1e3, abs=0.01)
    assert result["vctrl_stop_v"] == pytest.approx(1.0, abs=1e-6)
    assert result["vctrl_lowest_v"] == pytest.approx(0.9, abs=1e-4)
    assert result["hold_ns"] == pytest.approx(1000, abs=0.1)
    assert result["fb_period_ns"] == pytest.approx(20, abs=0.01)
    assert verdict(tmp_path, path) == ""


def test_flag_after_fast_disable(tmp_path):
    path = waves(tmp_path, disable=100 * NS, lost=500 * NS)
    result = figures(tmp_path, path)
    assert result["pump_disabled_ns"] == pytest.approx(30, abs=0.05)
    assert result["lost_fb_ns"] == pytest.approx(430, abs=0.05)
    assert result["fb_cycles_to_lost"] == 21
    assert result["fb_cycles_to_disable"] < result["fb_cycles_to_lost"]
    assert verdict(tmp_path, path) == ""


def test_flag_with_disable_counts_same_cycles(tmp_path):
    result = figures(tmp_path, waves(tmp_path))
    assert result["lost_fb_ns"] == pytest.approx(result["pump_disabled_ns"], abs=0.05)
    assert result["fb_cycles_to_lost"] == result["fb_cycles_to_disable"]


def test_flag_never_raised_fails(tmp_path):
    path = waves(tmp_path, disable=100 * NS, lost=None)
    result = figures(tmp_path, path)
    assert "lost_fb_ns" not in result and "fb_cycles_to_lost" not in result
    assert verdict(tmp_path, path) == "the watchdog never raised lost_fb after the reference stopped"
    unguarded = waves(tmp_path, disable=100 * NS, lost=None, core_follows=False)
    assert verdict(tmp_path, unguarded, guarded=0) == ""


def test_flag_before_stop_is_not_counted(tmp_path):
    path = waves(tmp_path, disable=100 * NS, lost=40 * NS)
    assert "lost_fb_ns" not in figures(tmp_path, path)


def test_droop_sign_follows_vctrl(tmp_path):
    rising = figures(tmp_path, waves(tmp_path, droop=-2.8e-3 / 1e-6))
    assert rising["vctrl_droop_mv_per_us"] == pytest.approx(-2.8, rel=0.01)


def test_later_disable_counts_more_cycles(tmp_path):
    result = figures(tmp_path, waves(tmp_path, disable=500 * NS))
    assert result["pump_disabled_ns"] == pytest.approx(430, abs=0.05)
    assert result["fb_cycles_to_disable"] == 21


def test_unguarded_run(tmp_path):
    result = figures(tmp_path, waves(tmp_path, core_follows=False), guarded=0)
    assert result["pump_disabled_ns"] == pytest.approx(330, abs=0.05)
    assert "vctrl_droop_mv_per_us" not in result
    assert result["vctrl_change_mv"] == pytest.approx((0.95 - 1.4e-3 * 1.095 - 1.0) * 1e3, abs=0.01)


def test_pump_never_disabled_fails(tmp_path):
    path = waves(tmp_path, disable=None)
    result = figures(tmp_path, path)
    assert result["pump_disabled"] == 0
    assert "pump_disabled_ns" not in result and "vctrl_droop_mv_per_us" not in result
    assert result["vctrl_change_mv"] == pytest.approx(-100, abs=0.01)
    assert result["fb_last_edge_ns"] == pytest.approx(1489.5 - 70, abs=0.05)
    assert "never disabled the pump: 71 feedback edges" in verdict(tmp_path, path)


def test_pump_disabled_while_reference_runs_fails(tmp_path):
    fails(tmp_path, waves(tmp_path, disable=40 * NS), "while the reference ran")


def test_core_not_following_rtl_fails(tmp_path):
    fails(tmp_path, waves(tmp_path, core_follows=False), "does not follow")


def test_unguarded_pump_that_falls_fails(tmp_path):
    fails(tmp_path, waves(tmp_path), "unguarded run fell", guarded=0)


def test_short_hold_fails(tmp_path):
    path = waves(tmp_path, end=700 * NS)
    result = figures(tmp_path, path)
    assert result["hold_ns"] == pytest.approx(200, abs=0.1)
    assert "vctrl_droop_mv_per_us" not in result
    assert "only 200 ns of hold" in verdict(tmp_path, path)


def test_unguarded_verdict_needs_no_hold(tmp_path):
    assert verdict(tmp_path, waves(tmp_path, core_follows=False), guarded=0) == ""


def test_no_reference_stop_fails(tmp_path):
    fails(tmp_path, waves(tmp_path, ref_rises=(10 * NS,)), "reference edges")


def test_missing_file_fails(tmp_path):
    fails(tmp_path, tmp_path / "none.txt", "no waveform file")


def test_garbled_row_fails(tmp_path):
    path = waves(tmp_path)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    fails(tmp_path, path, "not a number")


def test_short_row_fails(tmp_path):
    path = waves(tmp_path)
    lines = path.read_text().splitlines()
    lines[100] = " ".join(lines[100].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    fails(tmp_path, path, "expected 9")


def test_wrong_header_fails(tmp_path):
    path = waves(tmp_path)
    path.write_text(path.read_text().replace("v(xcore.vc1)", "v(xcore.vc2)", 1))
    fails(tmp_path, path, "header")


def test_crossings(tmp_path):
    body = ("puts [watchdog_crossings {0 1 2 3 4} {0 2 0 2 0} 1 rise]\n"
            "puts [watchdog_crossings {0 1 2 3 4} {0 2 0 2 0} 1 fall]")
    result = run(tmp_path, body)
    assert result.returncode == 0, result.stderr
    rises, falls = result.stdout.splitlines()
    assert [float(value) for value in rises.split()] == pytest.approx([0.5, 2.5])
    assert [float(value) for value in falls.split()] == pytest.approx([1.5, 3.5])


RING = "vctrl_v {0.75 0.85 0.95} freq_hz {{900e6 1100e6 1300e6} {700e6 800e6 1000e6}}"


def test_lock_point(tmp_path):
    result = run(tmp_path, f"puts [watchdog_lock_point {{{RING}}} 1 900e6]\n"
                           f"puts [watchdog_lock_point {{{RING}}} 0 1000e6]")
    assert result.returncode == 0, result.stderr
    first, second = result.stdout.splitlines()
    assert [float(value) for value in first.split()] == pytest.approx([0.9, 2e9])
    assert [float(value) for value in second.split()] == pytest.approx([0.8, 2e9])


def test_lock_point_out_of_table_fails(tmp_path):
    result = run(tmp_path, f"puts [watchdog_lock_point {{{RING}}} 1 1200e6]")
    assert result.returncode != 0
    assert "does not reach" in result.stderr


@pytest.mark.parametrize("main, other, run_temp, chosen", [
    (-40, 125, 125, 125), (-40, 125, -40, -40), (125, -40, 125, 125), (125, -40, 20, -40)])
def test_section_nearest_temperature(tmp_path, main, other, run_temp, chosen):
    blocks = f"temp_c {main} ring {{a 1}} other_temp {{temp_c {other} ring {{a 2}}}}"
    result = run(tmp_path, f"puts [dict get [watchdog_section {{{blocks}}} {run_temp}] temp_c]")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == chosen


# Return of the reference: four edges up to 70 ns, a gap of 8 periods, then edges every 20 ns
# from 230 ns. FB at the PFD is late by `late` for the first ten returned edges and 20 ps early
# after them, and the core's FB output lags it by 170 ps.
# vctrl sits at 1.0 V, 0.98 V from 100 ns, and climbs back to 1.0 V by `recover` (None: never).
PERIOD = 20 * NS
RETURN_AT = 230 * NS


def return_waves(tmp_path, reenable=245 * NS, disable=100 * NS, late=3 * NS, lost=None,
                 recover=630 * NS, end=RETURN_AT + 60 * PERIOD, ref_rises=None, settled=-20e-12):
    time = np.arange(0, end + 0.01 * NS, 0.05 * NS)
    if ref_rises is None:
        ref_rises = [10 * NS, 30 * NS, 50 * NS, 70 * NS] + list(np.arange(RETURN_AT, end - 1 * NS, PERIOD))
    ref = square(time, ref_rises, 10 * NS)
    returned = [edge for edge in ref_rises if edge >= RETURN_AT]
    fb_rises = list(np.arange(9.5 * NS, 71 * NS, PERIOD)) + list(89.5 * NS + 20.5 * NS * np.arange(6))
    fb_rises += [edge + (late if index < 10 else settled) for index, edge in enumerate(returned)]
    fbpfd = square(time, fb_rises, 5 * NS)
    fb = square(time, np.asarray(fb_rises) + 170e-12, 5 * NS)
    enable = step(time, 10.5 * NS, False)
    rtl = enable if disable is None else np.minimum(enable, step(time, disable, True))
    if disable is not None and reenable is not None:
        rtl = np.maximum(rtl, step(time, reenable, False))
    vctrl = np.where(time < 100 * NS, 1.0, 0.98)
    if recover is not None:
        vctrl = np.where(time < RETURN_AT, vctrl,
                         0.98 + 0.02 * np.clip((time - RETURN_AT) / (recover - RETURN_AT), 0, 1))
    flag = np.zeros_like(time) if lost is None else step(time, lost, False)
    path = tmp_path / "return.txt"
    data = np.column_stack([time, ref, fb, rtl, rtl, flag, vctrl, vctrl, fbpfd])
    np.savetxt(path, data, fmt="%.9e", header=HEADER, comments="")
    return path


RETURN_CALL = "watchdog_return_figures $data {vdd} 20e-9 50e-12 32 10e-3"


def return_run(tmp_path, path, tail):
    return run(tmp_path, f"set data [watchdog_read_waves {{{path}}} {COLUMNS} {VECTORS}]\n"
                         f"set figures [{RETURN_CALL.format(vdd=VDD)}]\n{tail}")


def return_figures(tmp_path, path):
    result = return_run(tmp_path, path, "puts $figures")
    assert result.returncode == 0, result.stderr
    words = result.stdout.split()
    return {key: float(value) for key, value in zip(words[0::2], words[1::2])}


def return_verdict(tmp_path, path):
    result = return_run(tmp_path, path, "puts [join [watchdog_return_verdict $figures] \\n]")
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


def test_return_relocks(tmp_path):
    path = return_waves(tmp_path)
    result = return_figures(tmp_path, path)
    assert result["gap_ns"] == pytest.approx(160, abs=0.01)
    assert result["reference_stop_ns"] == pytest.approx(70, abs=0.01)
    assert result["cycles_after_return"] == 60
    assert result["pump_disabled_ns"] == pytest.approx(30, abs=0.05)
    assert result["pump_reenabled_ns"] == pytest.approx(15, abs=0.05)
    assert result["pump_gated_after_return"] == 0
    assert result["lost_fb_low"] == 1
    assert result["vctrl_gap_change_mv"] == pytest.approx(-20, abs=0.01)
    assert result["phase_error_first_ps"] == pytest.approx(3000, abs=1)
    assert result["phase_error_max_ps"] == pytest.approx(3000, abs=1)
    assert result["phase_error_end_ps"] == pytest.approx(-20, abs=1)
    assert result["relocked"] == 1
    assert result["relock_cycles"] == 10
    assert result["relock_ns"] == pytest.approx(200, abs=0.01)
    assert result["vctrl_relock_v"] == pytest.approx((0.995 * 200 + 420) / 620, abs=2e-4)
    assert return_verdict(tmp_path, path) == ""


def test_return_early_feedback_sign(tmp_path):
    result = return_figures(tmp_path, return_waves(tmp_path, late=-4 * NS))
    assert result["phase_error_first_ps"] == pytest.approx(-4000, abs=1)
    assert result["phase_error_max_ps"] == pytest.approx(4000, abs=1)


def test_return_waits_for_vctrl(tmp_path):
    # Phase within the window from the tenth edge, but vctrl climbs 20 mV over 80 periods: the
    # 32-cycle mean first comes within 10 mV of 1.0 V in the window from edge 25 on.
    path = return_waves(tmp_path, recover=RETURN_AT + 80 * PERIOD, end=RETURN_AT + 80 * PERIOD)
    result = return_figures(tmp_path, path)
    assert result["relock_cycles"] == 25
    assert result["relock_ns"] == pytest.approx(500, abs=0.01)
    assert result["vctrl_relock_v"] == pytest.approx(0.990125, abs=2e-5)


def test_return_without_vctrl_recovery_fails(tmp_path):
    path = return_waves(tmp_path, recover=None)
    assert return_figures(tmp_path, path)["relocked"] == 0
    assert "no relock in the 60 reference cycles" in return_verdict(tmp_path, path)


def test_return_phase_outside_window_fails(tmp_path):
    path = return_waves(tmp_path, settled=60e-12)
    result = return_figures(tmp_path, path)
    assert result["relocked"] == 0
    assert result["phase_error_end_ps"] == pytest.approx(60, abs=1)
    assert "no relock" in return_verdict(tmp_path, path)


def test_return_pump_never_reenabled_fails(tmp_path):
    path = return_waves(tmp_path, reenable=None)
    assert return_figures(tmp_path, path)["pump_reenabled"] == 0
    assert return_verdict(tmp_path, path) == "the pump was never enabled again after the reference came back"


def test_return_pump_reenabled_in_gap_fails(tmp_path):
    path = return_waves(tmp_path, reenable=200 * NS)
    assert return_figures(tmp_path, path)["pump_reenabled_ns"] == pytest.approx(-30, abs=0.05)
    assert "enabled again 30.0 ns before" in return_verdict(tmp_path, path)


def test_return_pump_not_disabled_fails(tmp_path):
    path = return_waves(tmp_path, disable=None)
    assert return_figures(tmp_path, path)["pump_disabled"] == 0
    assert "did not disable the pump" in return_verdict(tmp_path, path)


def test_return_lost_fb_fails(tmp_path):
    path = return_waves(tmp_path, lost=300 * NS)
    assert return_figures(tmp_path, path)["lost_fb_low"] == 0
    assert "lost_fb rose" in return_verdict(tmp_path, path)


@pytest.mark.parametrize("rises, gaps", [
    ([10 * NS, 30 * NS, 50 * NS, 70 * NS, 90 * NS], 0),
    ([10 * NS, 70 * NS, 90 * NS, 150 * NS, 170 * NS], 2)])
def test_return_needs_one_gap(tmp_path, rises, gaps):
    path = return_waves(tmp_path, ref_rises=rises, end=400 * NS)
    result = return_run(tmp_path, path, "puts $figures")
    assert result.returncode != 0
    assert f"{gaps} gaps between reference edges" in result.stderr


def test_return_garbled_row_fails(tmp_path):
    path = return_waves(tmp_path)
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = return_run(tmp_path, path, "puts $figures")
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_phase_errors_pair_nearest_edges(tmp_path):
    result = run(tmp_path, "puts [watchdog_phase_errors {0 20 40 60} {1 18 41.5 50 59}]")
    assert result.returncode == 0, result.stderr
    assert [float(value) for value in result.stdout.split()] == pytest.approx([1, -2, 1.5, -1])


def test_phase_errors_without_feedback_fail(tmp_path):
    result = run(tmp_path, "puts [watchdog_phase_errors {0 20} {}]")
    assert result.returncode != 0
    assert "no feedback edges" in result.stderr
