import re
import subprocess
from pathlib import Path

import pytest

MEASURE = Path(__file__).resolve().parents[1] / "benches" / "pump_measure.inc"
I_PUMP = 20e-6
T_REF = 20e-9
STAGE_DELAY = 150e-12


def offset_current(zero_ps):
    """Static current that puts the zero-charge skew of the behavioural pump at zero_ps."""
    return -zero_ps * 1e-12 * I_PUMP / T_REF


def source_nodes(lag_on_ps, lag_off_ps, stage_error_ps):
    """Source nodes a and b, with b switching lag_on_ps and lag_off_ps after a plus the skew.

    Node a follows REF with 100 ps edges and node b follows FB with 20 ps edges, so the edges
    are timed at 90 % of the supply on a and 10 % on b, not at the 50 % points. b's falling edge
    starts 22 ps later than the wanted lag: a crosses 90 % 40 ps after REF's 50 % point, b crosses
    10 % 18 ps into its fall. Its width carries the difference of the two lags and the 16 ps by which
    the turn-off crossings (10 ps into a's fall, 2 ps into b's rise) differ from the turn-on ones.
    """
    b_start = f"{{tdref+skew_first+{stage_error_ps}p+50p+{lag_on_ps + 22}p}}"
    b_width = f"{{300p+{lag_off_ps - lag_on_ps + 16}p}}"
    return (f".subckt cp_behavioural\n"
            f"va a 0 pulse(0 {{vdd}} {{tdref}} 100p 100p 300p {{tref}})\n"
            f"vb b 0 pulse({{vdd}} 0 {b_start} 20p 20p {b_width} {{tref+skew_step}})\n"
            f".ends\n")


def run_deck(tmp_path, zeros_ps=(25.0, -10.0, 5.0), lags_ps=(7.0, -3.0), sign=1, connected=True,
             stage_error_ps=0.0, node_b=True, fb=True):
    low, centre, high = (offset_current(zero) for zero in zeros_ps)
    # Net charge a cycle is I_PUMP times the skew, because REF and FB have the same edges.
    pump = (f"bpump_behavioural 0 vctrl I = v(gate) * {sign * I_PUMP} * (v(ref) - v(fb)) / 1.8 + "
            f"(v(hold) < 0.85 ? {low} : (v(hold) < 1.05 ? {centre} : {high}))")
    nodes = source_nodes(*lags_ps, stage_error_ps)
    if not node_b:
        nodes = nodes.replace("vb b 0 pulse(", "vb b 0 {vdd}\n* pulse(")
    # a matched line delays TC by the stage's delay, plus an error that the bench does not know of
    stage = (f".subckt fb_stage VDD VSS TC FB FBL\n"
             f"tline TC VSS far VSS z0=50 td={STAGE_DELAY * 1e12 + stage_error_ps}p\n"
             f"rfar far VSS 50\nrfbl FBL VSS 1k\n"
             + ("efb FB VSS far VSS 2\n" if fb else "rfb FB VSS 1k\n")
             + ".ends\n")
    deck = f"""pump measurement test with a behavioural pump
.param vdd=1.8 fb_stage_delay={STAGE_DELAY * 1e12}p
vsup vsrc 0 {{vdd}}
* the pump acts only within 1 ns of the rising edges, as a PFD with a short reset does
vgate gate 0 pulse(0 1 {{tdref-1n}} 0 0 2n {{tref}})
{pump if connected else ''}
{stage}
{nodes}
xcp cp_behavioural
.option method=trap reltol=1e-5
.include {MEASURE}
.end
"""
    path = tmp_path / "pump_test.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                pass
    return figures, result.stdout


def test_known_zero_charge_skews(tmp_path):
    figures, _ = run_deck(tmp_path)
    assert figures["spe_075_ps"] == pytest.approx(25.0, abs=1.0)
    assert figures["spe_095_ps"] == pytest.approx(-10.0, abs=1.0)
    assert figures["spe_115_ps"] == pytest.approx(5.0, abs=1.0)
    assert figures["spe_ps"] == pytest.approx(25.0, abs=1.0)


def test_worst_level_in_either_order(tmp_path):
    figures, _ = run_deck(tmp_path, zeros_ps=(5.0, -10.0, -30.0))
    assert figures["spe_ps"] == pytest.approx(30.0, abs=1.0)
    figures, _ = run_deck(tmp_path, zeros_ps=(-30.0, -10.0, 5.0))
    assert figures["spe_ps"] == pytest.approx(30.0, abs=1.0)


def test_skew_is_taken_at_the_detector(tmp_path):
    # The stage is 40 ps slower than the bench assumes, which shifts the sweep but not the zero.
    figures, _ = run_deck(tmp_path, stage_error_ps=40.0)
    assert figures["spe_075_ps"] == pytest.approx(25.0, abs=1.0)
    assert figures["spe_095_ps"] == pytest.approx(-10.0, abs=1.0)
    assert figures["source_on_095_ps"] == pytest.approx(-10.0 + 7.0, abs=0.5)


def test_source_node_edges_at_the_zero_charge_skew(tmp_path):
    # At the zero-charge skew s, b switches s + 7 ps after a at turn-on and s - 3 ps at turn-off.
    figures, _ = run_deck(tmp_path, zeros_ps=(25.0, -10.0, 5.0), lags_ps=(7.0, -3.0))
    assert figures["source_on_095_ps"] == pytest.approx(-3.0, abs=0.5)
    assert figures["source_off_095_ps"] == pytest.approx(-13.0, abs=0.5)
    assert figures["source_lag_095_ps"] == pytest.approx(-8.0, abs=0.5)
    assert figures["source_lag_075_ps"] == pytest.approx(27.0, abs=0.5)
    assert figures["source_lag_115_ps"] == pytest.approx(7.0, abs=0.5)
    assert figures["source_lag_ps"] == pytest.approx(27.0, abs=0.5)


def test_source_lag_sign_and_worst_in_either_order(tmp_path):
    # b ahead of a at both edges gives a negative lag, and the worst level is taken by magnitude
    figures, _ = run_deck(tmp_path, zeros_ps=(0.0, 0.0, -6.0), lags_ps=(-20.0, -30.0))
    assert figures["source_lag_075_ps"] == pytest.approx(-25.0, abs=0.5)
    assert figures["source_lag_115_ps"] == pytest.approx(-31.0, abs=0.5)
    assert figures["source_lag_ps"] == pytest.approx(31.0, abs=0.5)
    figures, _ = run_deck(tmp_path, zeros_ps=(-6.0, 0.0, 0.0), lags_ps=(-20.0, -30.0))
    assert figures["source_lag_ps"] == pytest.approx(31.0, abs=0.5)


def test_reversed_pump_is_refused(tmp_path):
    figures, output = run_deck(tmp_path, sign=-1)
    assert "spe_ps" not in figures
    assert "source_lag_ps" not in figures
    assert "net charge falls as FB lags" in output


def test_zero_outside_the_sweep_is_refused(tmp_path):
    figures, output = run_deck(tmp_path, zeros_ps=(25.0, 300.0, 5.0))
    assert "spe_ps" not in figures
    assert "spe_095_ps" not in figures
    assert "source_lag_095_ps" not in figures
    assert "0 zero crossings at 0.95 V" in output


def test_disconnected_pump_is_refused(tmp_path):
    figures, output = run_deck(tmp_path, connected=False)
    assert "spe_ps" not in figures
    assert "no zero-charge skew at every level" in output


def test_missing_source_node_edge_is_refused(tmp_path):
    figures, output = run_deck(tmp_path, node_b=False)
    assert "spe_ps" not in figures
    assert "source_lag_ps" not in figures
    assert not any(name.startswith("source_") for name in figures)
    assert "an edge of a source node is missing in cycle" in output


def test_missing_feedback_is_refused(tmp_path):
    figures, output = run_deck(tmp_path, fb=False)
    assert "spe_ps" not in figures
    assert "source_lag_ps" not in figures
    assert "an edge of REF or FB is missing in cycle" in output
