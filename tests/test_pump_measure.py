import re
import subprocess
from pathlib import Path

import pytest

MEASURE = Path(__file__).resolve().parents[1] / "benches" / "pump_measure.inc"
I_PUMP = 20e-6
T_REF = 20e-9


def offset_current(zero_ps):
    """Static current that puts the zero-charge skew of the behavioural pump at zero_ps."""
    return -zero_ps * 1e-12 * I_PUMP / T_REF


def run_deck(tmp_path, zeros_ps=(25.0, -10.0, 5.0), sign=1, connected=True, a_to_b_ps=(7.0, -3.0)):
    low, centre, high = (offset_current(zero) for zero in zeros_ps)
    # Net charge a cycle is I_PUMP times the skew, because REF and FB have the same edges.
    pump = (f"bpump_behavioural 0 vctrl I = v(gate) * {sign * I_PUMP} * (v(ref) - v(fb)) / 1.8 + "
            f"(v(hold) < 0.85 ? {low} : (v(hold) < 1.05 ? {centre} : {high}))")
    on, off = a_to_b_ps
    deck = f"""pump measurement test with a behavioural pump
.param vdd=1.8
vsup vsrc 0 {{vdd}}
* the pump acts only within 2 ns of the rising edges, as a PFD with a short reset does
vgate gate 0 pulse(0 1 {{tdref-2n}} 0 0 4n {{tref}})
{pump if connected else ''}
.subckt cp_behavioural
va a 0 pulse(0 {{vdd}} {{tdref}} {{tedge}} {{tedge}} {{tref/2-tedge}} {{tref}})
vb b 0 pulse({{vdd}} 0 {{tdref+skew_first+{on}p}} {{tedge}} {{tedge}} {{tref/2-tedge+{off - on}p}} {{tref+skew_step}})
.ends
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


def test_source_node_skews_and_worst_edge(tmp_path):
    figures, _ = run_deck(tmp_path, a_to_b_ps=(7.0, -3.0))
    assert figures["ab_on_095_ps"] == pytest.approx(7.0, abs=0.5)
    assert figures["ab_off_095_ps"] == pytest.approx(-3.0, abs=0.5)
    assert figures["ab_skew_ps"] == pytest.approx(7.0, abs=0.5)
    figures, _ = run_deck(tmp_path, a_to_b_ps=(4.0, -12.0))
    assert figures["ab_skew_ps"] == pytest.approx(-12.0, abs=0.5)


def test_reversed_pump_is_refused(tmp_path):
    figures, output = run_deck(tmp_path, sign=-1)
    assert "spe_ps" not in figures
    assert "net charge falls as FB lags" in output


def test_zero_outside_the_sweep_is_refused(tmp_path):
    figures, output = run_deck(tmp_path, zeros_ps=(25.0, 300.0, 5.0))
    assert "spe_ps" not in figures
    assert "spe_095_ps" not in figures
    assert "0 zero crossings at 0.95 V" in output


def test_disconnected_pump_is_refused(tmp_path):
    figures, output = run_deck(tmp_path, connected=False)
    assert "spe_ps" not in figures
    assert "no zero-charge skew at every level" in output
