import math
import re
from pathlib import Path

import pytest

from ngspice_batch import run_batch

MEASURE = Path(__file__).resolve().parents[1] / "benches" / "divider_ratio_measure.inc"
VALUES = range(5, 11)
FIN = 1.6e9
FB_DELAY = 7e-9
SKIP = 40e-9
STOP = 45e-9 + 160 / FIN


def run_deck(tmp_path, ck_period="1/fin", fb_period="2*mcode/fin", fb_level="1", fb=True, ck=True):
    """Run the ratio measurement on pulse sources whose periods and FB swing are expressions of
    mcode, which the measurement steps from 5 to 10. fb_level scales FB's swing from VDD."""
    lines = [f"vck ck 0 pulse(0 {{vdd}} 6n {{0.15/fin}} {{0.15/fin}} {{ck_period/2}} {{ck_period}})"]
    lines.append(f"vfbp fbp 0 pulse(0 {{vdd}} {FB_DELAY} {{0.15/fin}} {{0.15/fin}} {{fb_period/2}} {{fb_period}})")
    lines.append("bfb fb 0 V = {fb_level} * v(fbp)")
    if not ck:
        lines[0] = "rck ckx 0 1k"
    if not fb:
        lines[2] = "rfb fbx 0 1k"
    deck = f"""divider ratio measurement test with pulse sources
.param vdd=1.8 fin={FIN} mcode=5
.param ck_period={{{ck_period}}} fb_period={{{fb_period}}} fb_level={{{fb_level}}}
{chr(10).join(lines)}
.tran 20p {STOP}
.include {MEASURE}
.end
"""
    return run_batch(tmp_path, "divider_ratio_test.sp", deck)


def fb_edges(period):
    """Rising FB edges after the skip and before the stop, crossing half swing mid-ramp."""
    ramp = 0.15 / FIN
    return sum(1 for k in range(1000) if SKIP < FB_DELAY + ramp / 2 + k * period < STOP)


def test_divides_by_two_m(tmp_path):
    figures, _ = run_deck(tmp_path)
    for m in VALUES:
        assert figures[f"n_m{m}"] == pytest.approx(2 * m, abs=1e-3)
        assert figures[f"fb_edges_m{m}"] == fb_edges(2 * m / FIN)
    assert figures["ratio_errors"] == 0


@pytest.mark.parametrize("wrong", [5, 10])
def test_one_wrong_ratio_at_either_end(tmp_path, wrong):
    figures, _ = run_deck(tmp_path, fb_period=f"(2*mcode + 2*(mcode == {wrong}))/fin")
    assert figures[f"n_m{wrong}"] == pytest.approx(2 * wrong + 2, abs=1e-3)
    for m in VALUES:
        if m != wrong:
            assert figures[f"n_m{m}"] == pytest.approx(2 * m, abs=1e-3)
    assert figures["ratio_errors"] == 1


def test_half_the_ratio(tmp_path):
    figures, _ = run_deck(tmp_path, fb_period="mcode/fin")
    for m in VALUES:
        assert figures[f"n_m{m}"] == pytest.approx(m, abs=1e-3)
    assert figures["ratio_errors"] == 6


def test_swapped_input_and_output(tmp_path):
    figures, _ = run_deck(tmp_path, ck_period="2*mcode/fin", fb_period="1/fin")
    for m in VALUES:
        assert figures[f"n_m{m}"] == pytest.approx(1 / (2 * m), rel=1e-3)
    assert figures["ratio_errors"] == 6


def test_fb_without_edges_is_no_ratio(tmp_path):
    # FB stuck at 0.18 V, as divcnt was at ss and -40 C
    figures, output = run_deck(tmp_path, fb_level="0.1")
    for m in VALUES:
        assert figures[f"fb_edges_m{m}"] == 0
        assert f"n_m{m}" not in figures
        assert f"M = {m}: FB rises 0 times" in output
    assert figures["ratio_errors"] == 6


def test_one_m_without_edges(tmp_path):
    figures, _ = run_deck(tmp_path, fb_level="(mcode == 8 ? 0.1 : 1)")
    assert figures["fb_edges_m8"] == 0
    assert "n_m8" not in figures
    for m in VALUES:
        if m != 8:
            assert figures[f"n_m{m}"] == pytest.approx(2 * m, abs=1e-3)
    assert figures["ratio_errors"] == 1


def test_a_single_fb_edge_is_no_ratio(tmp_path):
    # one rising edge after the skip, then FB stays high
    period = 120e-9
    assert fb_edges(period) == 1
    figures, output = run_deck(tmp_path, fb_period=f"{period}")
    for m in VALUES:
        assert figures[f"fb_edges_m{m}"] == 1
        assert f"n_m{m}" not in figures
    assert figures["ratio_errors"] == 6
    assert "FB rises 1 times" in output


def test_ck_without_edges_between_fb_edges_is_no_ratio(tmp_path):
    # CK rises once at 6 ns, before the FB edges that are measured
    figures, output = run_deck(tmp_path, ck_period="300e-9")
    assert not any(name.startswith("n_m") for name in figures)
    assert figures["ratio_errors"] == 6
    assert "CK rises 0 times between the first and last FB edge" in output


def test_missing_fb_fails(tmp_path):
    figures, output = run_deck(tmp_path, fb=False)
    assert not any(name.startswith("n_m") for name in figures)
    assert figures["ratio_errors"] == 6
    assert "the run has no FB waveform" in output


def test_missing_ck_fails(tmp_path):
    figures, output = run_deck(tmp_path, ck=False)
    assert not any(name.startswith("n_m") for name in figures)
    assert figures["ratio_errors"] == 6
    assert "the run has no CK waveform" in output


def test_bench_uses_this_measurement():
    deck = (MEASURE.parent / "divider_ratio.sp").read_text()
    assert re.search(r"^\.include divider_ratio_measure\.inc$", deck, re.MULTILINE)
    assert not re.search(r"^\.control", deck, re.MULTILINE)
    assert math.isclose(float(re.search(r"\.param fin=(\S+)", deck)[1]), FIN)
