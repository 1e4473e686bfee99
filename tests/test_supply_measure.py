import math
import re
from pathlib import Path

import pytest

from ngspice_batch import run_batch

MEASURE = Path(__file__).resolve().parents[1] / "benches" / "supply_measure.inc"
START = 20e-9
LEVEL = 60e-9
WINDOW = 40e-9


def run_deck(tmp_path, mid=(800e6, 0.3, -0.5), top=(1.6e9, 0.2, -0.1), drift_per_us=0.0,
             load_ma=10.0, corner_hz=10e6, transfer=0.1, edges=True):
    """Run the supply measurement on a behavioural ring and regulator.

    mid and top give the nominal frequency and the shift in percent for the 1 % step up and the
    1 % step down, at band 3 and at band 0. The frequency drifts linearly in time by
    drift_per_us (a fraction a microsecond), and VREG follows VDD through a high-pass of
    transfer times s/(s + corner)."""
    frequency = (f"(abs({{band}}) < 0.5 ? {top[0]} : {mid[0]}) * (1 + {drift_per_us} * time / 1u)"
                 f" * (1 + (v(vdd) > 1.8 ? (abs({{band}}) < 0.5 ? {top[1]} : {mid[1]}) : (abs({{band}}) < 0.5 ? {top[2]} : {mid[2]}))"
                 f" * abs(v(vdd) / 1.8 - 1) / 0.01 / 100)")
    clock = "0.9 + 0.9 * sin(2 * pi * v(phase))" if edges else "0.2"
    high_pass_c = 1 / (2 * math.pi * 1e3 * corner_hz)
    deck = f"""supply measurement test with a behavioural ring and regulator
.param vdd=1.8 band=3 vc=0.95 start={START} level={LEVEL} window={WINDOW}
.csparam start={{start}}
.csparam level={{level}}
.csparam window={{window}}
vsupply supply 0 dc {{vdd}} ac 0 pwl(
+ 0 {{vdd}} {{start+level}} {{vdd}}
+ {{start+level+1n}} {{1.01*vdd}} {{start+2*level}} {{1.01*vdd}}
+ {{start+2*level+1n}} {{vdd}} {{start+3*level}} {{vdd}}
+ {{start+3*level+1n}} {{0.99*vdd}} {{start+4*level}} {{0.99*vdd}}
+ {{start+4*level+1n}} {{vdd}})
rsupply supply vdd 0.5

* ring as a phase integrator, one volt a cycle
bphase_behavioural 0 phase I = 1e-9 * {frequency}
cphase phase 0 1n
rphase phase 0 1e15
.ic v(phase)=0
bclk_behavioural clk 0 V = {clock}

* regulator as a high-pass from VDD on a fixed level
evdd_behavioural scaled 0 vdd 0 {transfer}
chigh scaled pass {high_pass_c}
rhigh pass 0 1k
bvreg_behavioural vreg 0 V = 1.0 + v(pass)
vring_meter vreg vreg_ring 0
rload vreg_ring 0 {1.0 / (load_ma * 1e-3)}
rring vreg 0 1e9
.option method=trap reltol=1e-6
.include {MEASURE}
.end
"""
    return run_batch(tmp_path, "supply_test.sp", deck)


def rejection_db(frequency, corner_hz=10e6, transfer=0.1):
    ratio = frequency / corner_hz
    return 20 * math.log10(transfer * ratio / math.sqrt(1 + ratio ** 2))


def test_known_shifts_and_frequencies(tmp_path):
    figures, _ = run_deck(tmp_path)
    assert figures["shift_mid_up_pct"] == pytest.approx(0.3, abs=0.01)
    assert figures["shift_mid_down_pct"] == pytest.approx(-0.5, abs=0.01)
    assert figures["shift_top_up_pct"] == pytest.approx(0.2, abs=0.01)
    assert figures["shift_top_down_pct"] == pytest.approx(-0.1, abs=0.01)
    assert figures["freq_shift_pct"] == pytest.approx(0.5, abs=0.01)
    assert figures["f_mid_mhz"] == pytest.approx(800, rel=1e-3)
    assert figures["f_top_mhz"] == pytest.approx(1600, rel=1e-3)
    assert figures["i_mid_ma"] == pytest.approx(10.0, rel=1e-3)


def test_worst_shift_in_either_order(tmp_path):
    figures, _ = run_deck(tmp_path, mid=(800e6, -0.6, 0.2), top=(1.6e9, 0.1, -0.3))
    assert figures["freq_shift_pct"] == pytest.approx(0.6, abs=0.01)
    figures, _ = run_deck(tmp_path, mid=(800e6, 0.1, 0.3), top=(1.6e9, -0.2, -0.6))
    assert figures["freq_shift_pct"] == pytest.approx(0.6, abs=0.01)


def test_drift_cancels_in_the_shift(tmp_path):
    # 1 % a microsecond moves the frequency by 0.24 % from the first nominal window to the last.
    figures, _ = run_deck(tmp_path, drift_per_us=0.01)
    assert figures["drift_mid_pct"] == pytest.approx(0.24, abs=0.01)
    assert figures["drift_top_pct"] == pytest.approx(0.24, abs=0.01)
    assert figures["shift_mid_up_pct"] == pytest.approx(0.3, abs=0.01)
    assert figures["shift_top_down_pct"] == pytest.approx(-0.1, abs=0.01)


def test_known_rejection(tmp_path):
    figures, _ = run_deck(tmp_path)
    assert figures["psrr_1m_db"] == pytest.approx(rejection_db(1e6), abs=0.1)
    assert figures["psrr_10m_db"] == pytest.approx(rejection_db(10e6), abs=0.1)
    assert figures["psrr_50m_db"] == pytest.approx(rejection_db(50e6), abs=0.1)
    figures, _ = run_deck(tmp_path, corner_hz=2e6, transfer=0.02)
    assert figures["psrr_1m_db"] == pytest.approx(rejection_db(1e6, 2e6, 0.02), abs=0.1)
    assert figures["psrr_50m_db"] == pytest.approx(rejection_db(50e6, 2e6, 0.02), abs=0.1)


def test_clock_without_edges_fails(tmp_path):
    figures, output = run_deck(tmp_path, edges=False)
    assert re.search(r"meas.*fail|out of interval", output, re.IGNORECASE)


@pytest.mark.xfail(strict=True, reason="the deck goes on after a failed measure and prints zero; signoff voids such a run")
def test_clock_without_edges_prints_no_shift(tmp_path):
    figures, _ = run_deck(tmp_path, edges=False)
    assert "freq_shift_pct" not in figures
