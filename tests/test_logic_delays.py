"""scripts/logic_delays.tcl: the plant's delays from the flow's crossing reports."""

import json
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "logic_delays.tcl"
LIBRARIES = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}


def crossing(end, start, launch_edge, launch, data, capture_edge, capture, setup=0.3,
             kind="crossing", clocks="ref fb"):
    return (f"{kind} {clocks} {end} from {start} launch {launch_edge:.4f} {launch:.4f} "
            f"data {data:.4f} capture {capture_edge:.4f} {capture:.4f} setup {setup:.4f}")


def report(corner, lines, commit="abc1234"):
    return "\n".join([f"corner {corner} sky130_fd_sc_hd__{LIBRARIES[corner]}.lib",
                      f"commit {commit}", *lines]) + "\n"


def samples(scale):
    """The watchdog's count into its rising- and falling-edge samples, and two other crossings."""
    return [
        crossing("u_watchdog.gray_meta[0]$_DFF_PN0_/D", "u_watchdog.ref_gray[0]$_DFF_NN0_/Q",
                 10.0, 10.0 + 1.2 * scale, 10.0 + 2.0 * scale, 0.0, 0.6 * scale),
        crossing("u_watchdog.gray_meta[3]$_DFF_PN0_/D", "u_watchdog.ref_binary[3]$_DFF_NN0_/Q",
                 10.0, 10.0 + 1.2 * scale, 10.0 + 2.1 * scale, 0.0, 0.6 * scale),
        crossing("u_watchdog.gray_fall[0]$_DFF_NN0_/D", "u_watchdog.ref_gray[0]$_DFF_NN0_/Q",
                 10.0, 10.0 + 1.2 * scale, 10.0 + 2.0 * scale, 1.0899, 1.0899 + 0.7 * scale),
        crossing("u_watchdog.ack_sync[0]$_DFF_PN0_/D", "u_watchdog.lost_ref$_DFF_PN0_/Q",
                 0.0, 1.3, 5.0, 0.0, 0.6),
        crossing("u_counter.gray_meta[0]$_DFF_PN0_/D", "u_counter.gray_fb[0]$_DFF_PN0_/Q",
                 0.0, 0.7, 1.5, 0.0, 1.2, clocks="fb ref"),
    ]


def write_flow(tmp_path, slow, fast):
    reports = tmp_path / "flow" / "reports" / "sky130hd" / "pll_logic" / "base"
    reports.mkdir(parents=True)
    (reports / "6_crossings_slow.rpt").write_text(slow)
    (reports / "6_crossings_fast.rpt").write_text(fast)
    return tmp_path / "flow"


def run(tmp_path, flow):
    output = tmp_path / "logic_delays.json"
    result = subprocess.run(["tclsh", str(SCRIPT), str(flow), str(output)], capture_output=True,
                            text=True, timeout=60)
    return result, output


def test_leads_from_the_watchdog_samples(tmp_path):
    flow = write_flow(tmp_path, report("slow", samples(1.0)), report("fast", samples(0.5)))
    result, output = run(tmp_path, flow)
    assert result.returncode == 0, result.stderr
    delays = json.loads(output.read_text())
    assert delays["flow_commit"] == "abc1234"
    assert "make delays" in delays["generated_by"]
    assert delays["tables"] == {"tt": "slow", "ss": "slow", "ff": "fast"}
    slow = delays["corners"]["slow"]
    # the latest count change at a rising-edge sample, less FB's latency to it
    assert slow["fb_rise_lead_ns"] == pytest.approx(2.1 - 0.6)
    assert slow["fb_fall_lead_ns"] == pytest.approx(2.0 - 0.7)
    assert slow["ref_clock_latency_ns"] == pytest.approx(1.2)
    assert [sample["end"] for sample in slow["fb_rise_samples"]] == [
        "u_watchdog.gray_meta[0]$_DFF_PN0_/D", "u_watchdog.gray_meta[3]$_DFF_PN0_/D"]
    assert slow["fb_rise_samples"][1]["ref_to_sample_ns"] == pytest.approx(0.9)
    fast = delays["corners"]["fast"]
    assert fast["fb_rise_lead_ns"] == pytest.approx(0.5 * 2.1 - 0.5 * 0.6)
    assert fast["library"] == "sky130_fd_sc_hd__ff_n40C_1v95.lib"


def test_an_edge_with_no_sample_moves_with_the_other(tmp_path):
    rising = [line for line in samples(1.0) if "gray_fall" not in line]
    flow = write_flow(tmp_path, report("slow", rising), report("fast", rising))
    result, output = run(tmp_path, flow)
    assert result.returncode == 0, result.stderr
    slow = json.loads(output.read_text())["corners"]["slow"]
    assert slow["fb_fall_lead_ns"] == slow["fb_rise_lead_ns"]


@pytest.mark.parametrize("change, words", [
    (lambda slow, fast: (slow.replace("crossing ref fb u_watchdog.ack", "undeclared ref fb u_watchdog.ack"), fast),
     "outside the declared synchronisers"),
    (lambda slow, fast: (slow, fast.replace("commit abc1234", "commit def5678")), "different runs"),
    (lambda slow, fast: (slow.replace("ss_100C_1v60", "tt_025C_1v80"), fast), "not the slow corner"),
    (lambda slow, fast: (slow.replace("data 12.0000", "data twelve"), fast), "unreadable"),
    (lambda slow, fast: (report("slow", samples(1.0)[3:]), fast), "lists no path"),
])
def test_reports_that_fail(tmp_path, change, words):
    slow, fast = change(report("slow", samples(1.0)), report("fast", samples(0.5)))
    result, _ = run(tmp_path, write_flow(tmp_path, slow, fast))
    assert result.returncode != 0
    assert words in result.stderr


def test_a_missing_report_names_make_flow(tmp_path):
    result, _ = run(tmp_path, tmp_path / "nothing")
    assert result.returncode != 0
    assert "run make flow first" in result.stderr
