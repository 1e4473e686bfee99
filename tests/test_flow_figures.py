from pathlib import Path

import pytest
import tcl_procs

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "flow.tcl"

SLOW = "ss_100C_1v60"
FAST = "ff_n40C_1v95"
DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")


def run_tcl(tmp_path, body):
    return tcl_procs.run_tcl(tmp_path, BENCH, body)


def tcl_dict(tmp_path, expression):
    result = run_tcl(tmp_path, f"puts [{expression}]")
    assert result.returncode == 0, result.stderr
    words = result.stdout.split()
    return dict(zip(words[0::2], words[1::2]))


def tcl_fails(tmp_path, expression, words):
    result = run_tcl(tmp_path, f"puts [{expression}]")
    assert result.returncode != 0
    assert words in result.stderr


def corner_report(corner, library, setup, hold, derates=DERATES):
    lines = [f"corner {corner} sky130_fd_sc_hd__{library}.lib"]
    lines += [f"derate {line}" for line in derates]
    lines += [f"worst slack max {setup:.4f}", f"worst slack min {hold:.4f}"]
    lines += ["Startpoint: u_watchdog.lost_fb$_DFFE_PN0P_", "   5.0000    5.0000   max_delay"]
    return "\n".join(lines) + "\n"


def drc_report(count):
    violation = ("  violation type: Short\n    srcs: net:_101_ net:_102_ \n"
                 "    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1\n")
    return violation * count


def route_log(*checks):
    lines = ["[INFO DRT-0199]   Number of violations = 0."]
    for nets, pins in checks:
        lines += [f"[INFO ANT-0002] Found {nets} net violations.",
                  f"[INFO ANT-0001] Found {pins} pin violations."]
    return "\n".join(lines) + "\n"


def cell_report(fill=8662, tap=1144, antenna=1, logic=2815, area=29456, used=34):
    rows = [("Fill cell", fill), ("Tap cell", tap), ("Antenna cell", antenna),
            ("Sequential cell", 406), ("Multi-Input combinational cell", logic - 406)]
    total = fill + tap + antenna + logic
    lines = ["Cell type report:                       Count       Area"]
    lines += [f"  {name:<36}{count:>6}   {count * 2.5:.2f}" for name, count in rows]
    lines += [f"  {'Total':<36}{total:>6}   {total * 2.5:.2f}", "Report metrics stage 6, finish...",
              f"Design area {area} um^2 {used}% utilization."]
    return "\n".join(lines) + "\n"


def write_run(folder, slow=(1.39, 0.27), fast=(2.46, 0.105), drc=0, antennas=((0, 0),), cells=None,
              derates=(DERATES, DERATES)):
    reports = folder / "reports"
    logs = folder / "logs"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_sta_slow.rpt").write_text(corner_report("slow", SLOW, *slow, derates[0]))
    (reports / "6_sta_fast.rpt").write_text(corner_report("fast", FAST, *fast, derates[1]))
    (reports / "5_route_drc.rpt").write_text(drc_report(drc))
    (logs / "5_2_route.log").write_text(route_log(*antennas))
    (logs / "6_report.log").write_text(cells if cells is not None else cell_report())
    return reports, logs


def figures(tmp_path, reports, logs):
    values = tcl_dict(tmp_path, f"flow_figures {{{reports}}} {{{logs}}}")
    return {key: float(value) for key, value in values.items()}


# Whole run

def test_both_corners_keep_their_own_slacks(tmp_path):
    reports, logs = write_run(tmp_path / "run", slow=(1.39, 0.27), fast=(2.46, 0.105))
    values = figures(tmp_path, reports, logs)
    assert values["setup_slack_slow_ns"] == pytest.approx(1.39)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.27)
    assert values["setup_slack_fast_ns"] == pytest.approx(2.46)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.105)
    assert values["derate_pct"] == pytest.approx(5.0)
    assert values["route_violations"] == 0
    assert values["cells"] == 2815
    assert values["cell_area_um2"] == 29456
    assert values["utilisation_pct"] == 34


def test_negative_slack_keeps_its_sign(tmp_path):
    reports, logs = write_run(tmp_path / "run", slow=(-0.125, 0.3), fast=(1.0, -0.04))
    values = figures(tmp_path, reports, logs)
    assert values["setup_slack_slow_ns"] == pytest.approx(-0.125)
    assert values["hold_slack_fast_ns"] == pytest.approx(-0.04)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_derate_of_the_run_is_the_smaller_corners(tmp_path, order):
    pairs = (DERATES, ("set_timing_derate -early 0.9700", "set_timing_derate -late 1.0300"))
    reports, logs = write_run(tmp_path / "run", derates=(pairs[order[0]], pairs[order[1]]))
    assert figures(tmp_path, reports, logs)["derate_pct"] == pytest.approx(3.0)


def test_route_violations_add_drc_and_antennas(tmp_path):
    reports, logs = write_run(tmp_path / "run", drc=2, antennas=((4, 1), (1, 2)))
    # two DRC markers, and the last antenna check's one net and two pins
    assert figures(tmp_path, reports, logs)["route_violations"] == 5


def test_missing_report_fails(tmp_path):
    for name in ("reports/6_sta_fast.rpt", "reports/5_route_drc.rpt", "logs/5_2_route.log",
                 "logs/6_report.log"):
        run = tmp_path / name.replace("/", "_")
        reports, logs = write_run(run)
        (run / name).unlink()
        tcl_fails(tmp_path, f"flow_figures {{{reports}}} {{{logs}}}", "no report")


# One corner

@pytest.mark.parametrize("order", [(0.5, -0.2), (-0.2, 0.5)])
def test_worst_of_several_slack_lines_is_taken(tmp_path, order):
    text = corner_report("slow", SLOW, 1.0, 1.0)
    text += "".join(f"worst slack max {value}\nworst slack min {value + 0.1}\n" for value in order)
    values = tcl_dict(tmp_path, f"corner_figures {{{text}}} slow {SLOW}")
    assert float(values["setup"]) == pytest.approx(-0.2)
    assert float(values["hold"]) == pytest.approx(-0.1)


@pytest.mark.parametrize("derates, percent", [
    (("set_timing_derate -early 0.9700", "set_timing_derate -late 1.0500"), 3.0),
    (("set_timing_derate -late 1.0500", "set_timing_derate -early 0.9700"), 3.0),
    (("set_timing_derate -early 0.9000", "set_timing_derate -late 1.0600"), 6.0),
    (("set_timing_derate -late 1.0500",), 0.0),
    (("set_timing_derate -cell_delay -early 0.9500", "set_timing_derate -cell_delay -late 1.0500"), 0.0),
    (("set_timing_derate -cell_delay -early 0.9500", "set_timing_derate -net_delay -early 0.9400",
      "set_timing_derate -cell_delay -late 1.0800", "set_timing_derate -net_delay -late -data 1.0500",
      "set_timing_derate -net_delay -late -clock 1.0700"), 5.0),
    (("set_timing_derate -early 0.9500", "set_timing_derate -late -data 1.0500"), 0.0),
    (DERATES + ("set_timing_derate -cell_check -late 1.0100",), 5.0),
    ((), 0.0),
])
def test_derate_is_the_smallest_of_every_kind_and_direction(tmp_path, derates, percent):
    text = corner_report("fast", FAST, 1.0, 0.1, derates)
    values = tcl_dict(tmp_path, f"corner_figures {{{text}}} fast {FAST}")
    assert float(values["derate_pct"]) == pytest.approx(percent)


@pytest.mark.parametrize("corner, library", [("slow", FAST), ("fast", SLOW), ("fast", FAST)])
def test_corner_report_of_the_other_corner_fails(tmp_path, corner, library):
    text = corner_report(corner, library, 1.0, 0.1)
    tcl_fails(tmp_path, f"corner_figures {{{text}}} slow {SLOW}", "made for corner")


@pytest.mark.parametrize("bad, words", [
    ("worst slack max abc", "unreadable line"),
    ("worst slack max nan", "unreadable line"),
    ("worst slack  max 1.0", "unreadable line"),
    ("derate set_timing_derate -late -rise 1.05", "unreadable derate"),
    ("derate set_timing_derate -late 1,05", "unreadable derate"),
    ("derate set_timing_derate -late 1.05 [get_cells u1]", "unreadable derate"),
])
def test_garbled_corner_line_fails(tmp_path, bad, words):
    text = corner_report("slow", SLOW, 1.0, 0.1) + bad + "\n"
    tcl_fails(tmp_path, f"corner_figures {{{text}}} slow {SLOW}", words)


def test_corner_report_without_slack_or_header_fails(tmp_path):
    text = corner_report("slow", SLOW, 1.0, 0.1).replace("worst slack min", "best slack min")
    tcl_fails(tmp_path, f"corner_figures {{{text}}} slow {SLOW}", "no worst min slack")
    text = corner_report("slow", SLOW, 1.0, 0.1).split("\n", 1)[1]
    tcl_fails(tmp_path, f"corner_figures {{{text}}} slow {SLOW}", "no corner line")


# Route checks and cells

def test_drc_report_counts_violations_and_refuses_other_lines(tmp_path):
    result = run_tcl(tmp_path, f"puts [drc_violations {{{drc_report(3)}}}]")
    assert result.stdout.strip() == "3"
    result = run_tcl(tmp_path, "puts [drc_violations {}]")
    assert result.stdout.strip() == "0"
    tcl_fails(tmp_path, f"drc_violations {{{drc_report(1)}routing stopped early\n}}", "unreadable line")


def test_antenna_check_missing_or_garbled_fails(tmp_path):
    tcl_fails(tmp_path, "antenna_violations {[INFO DRT-0199]   Number of violations = 0.}",
              "no antenna check")
    text = route_log((0, 0)).replace("Found 0 pin", "Found x pin")
    tcl_fails(tmp_path, f"antenna_violations {{{text}}}", "unreadable antenna counts")


def test_cells_leave_out_fill_taps_and_diodes(tmp_path):
    values = tcl_dict(tmp_path, f"cell_figures {{{cell_report(fill=500, tap=300, antenna=7, logic=1200)}}}")
    assert int(values["cells"]) == 1200
    text = cell_report(antenna=0, logic=1200).replace("  Antenna cell", "  Clock buffer")
    assert int(tcl_dict(tmp_path, f"cell_figures {{{text}}}")["cells"]) == 1200


def test_cell_report_garbled_or_without_area_fails(tmp_path):
    text = cell_report().replace("1144", "11a4")
    tcl_fails(tmp_path, f"cell_figures {{{text}}}", "unreadable line")
    text = cell_report().replace("Design area", "Core area")
    tcl_fails(tmp_path, f"cell_figures {{{text}}}", "no design area")
    text = "\n".join(line for line in cell_report().splitlines() if "Total" not in line)
    tcl_fails(tmp_path, f"cell_figures {{{text}}}", "unreadable line")
