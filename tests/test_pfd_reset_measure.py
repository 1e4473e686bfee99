import re
from pathlib import Path

import pytest

from ngspice_batch import run_batch

MEASURE = Path(__file__).resolve().parents[1] / "benches" / "pfd_reset_measure.inc"
VDD = 1.8
EDGE = 20e-12


def timing():
    """Clock period, first edge and cycle counts, as the measurement file sets them."""
    line = next(line for line in MEASURE.read_text().splitlines() if line.startswith(".param"))
    values = dict(re.findall(r"(\w+)=(\S+)", line))
    scale = {"n": 1e-9, "p": 1e-12}
    number = {name: float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)
              for name, value in values.items()}
    return number["tref"], number["tdref"], int(number["cycles"]), int(number["lead"])


def pulse_source(name, pulses):
    """PWL source whose pulses cross half swing at the given (rise, fall) times."""
    points = [(0.0, 0.0)]
    for rise, fall in pulses:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD), (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    corners = " ".join(f"{time:.6e} {level}" for time, level in points)
    return f"v{name} {name} 0 pwl({corners})\nr{name} {name} 0 1meg\n"


def run_deck(tmp_path, up=(100e-12, 300e-12), dn=(150e-12, 280e-12), cycles=None):
    """Run the measurement on behavioural UP and DN pulses.

    up and dn are (rise, fall) after each clock edge. cycles maps a cycle index to that cycle's
    own lists of UP and DN pulses, which may be empty or hold two."""
    period, first, count, _ = timing()
    up_pulses, dn_pulses = [], []
    for index in range(count):
        edge = first + index * period
        up_here, dn_here = (cycles or {}).get(index, ([up], [dn]))
        up_pulses += [(edge + rise, edge + fall) for rise, fall in up_here]
        dn_pulses += [(edge + rise, edge + fall) for rise, fall in dn_here]
    deck = f"""pfd_reset measurement test with behavioural pulses
.param vdd={VDD}
{pulse_source("up", up_pulses)}{pulse_source("dn", dn_pulses)}.include {MEASURE}
.end
"""
    return run_batch(tmp_path, "pfd_reset_test.sp", deck)


def test_known_overlap_and_skews(tmp_path):
    figures, _ = run_deck(tmp_path)
    _, _, count, lead = timing()
    for index in range(lead, count):
        assert figures[f"overlap_c{index}_ps"] == pytest.approx(130.0, abs=1.0)
        assert figures[f"up_dn_rise_c{index}_ps"] == pytest.approx(-50.0, abs=1.0)
        assert figures[f"up_dn_fall_c{index}_ps"] == pytest.approx(20.0, abs=1.0)
    assert figures["reset_ps"] == pytest.approx(130.0, abs=1.0)
    assert figures["up_dn_rise_ps"] == pytest.approx(-50.0, abs=1.0)
    assert figures["up_dn_fall_ps"] == pytest.approx(20.0, abs=1.0)
    assert figures["up_dn_edge_ps"] == pytest.approx(50.0, abs=1.0)


def test_small_edge_differences(tmp_path):
    # UP rises 3 ps before DN and falls 4 ps after it, the size that the row judges
    figures, _ = run_deck(tmp_path, up=(100e-12, 304e-12), dn=(103e-12, 300e-12))
    assert figures["up_dn_rise_ps"] == pytest.approx(-3.0, abs=0.3)
    assert figures["up_dn_fall_ps"] == pytest.approx(4.0, abs=0.3)
    assert figures["up_dn_edge_ps"] == pytest.approx(4.0, abs=0.3)


@pytest.mark.parametrize("up, dn, rise, fall", [
    ((150e-12, 300e-12), (100e-12, 290e-12), 50.0, 10.0),
    ((100e-12, 280e-12), (110e-12, 320e-12), -10.0, -40.0),
])
def test_edge_figure_takes_the_larger_difference(tmp_path, up, dn, rise, fall):
    figures, _ = run_deck(tmp_path, up=up, dn=dn)
    assert figures["up_dn_rise_ps"] == pytest.approx(rise, abs=1.0)
    assert figures["up_dn_fall_ps"] == pytest.approx(fall, abs=1.0)
    assert figures["up_dn_edge_ps"] == pytest.approx(max(abs(rise), abs(fall)), abs=1.0)


def test_worst_edge_cycle_in_either_order(tmp_path):
    _, _, count, lead = timing()
    # UP and DN 1 ps apart in every cycle but two: one of +6 ps rise and -7 ps fall, and one of
    # -4 ps rise and +5 ps fall, whose differences are smaller but of the other sign
    large = ([(100e-12, 300e-12)], [(94e-12, 307e-12)])
    small = ([(100e-12, 300e-12)], [(104e-12, 295e-12)])
    # The lead cycle is worse still and must be left out.
    lead_cycle = {lead - 1: ([(100e-12, 300e-12)], [(140e-12, 250e-12)])}
    for order in ({lead: large, count - 1: small}, {lead: small, count - 1: large}):
        figures, _ = run_deck(tmp_path, up=(100e-12, 300e-12), dn=(101e-12, 299e-12),
                              cycles={**lead_cycle, **order})
        assert figures["up_dn_rise_ps"] == pytest.approx(6.0, abs=0.3)
        assert figures["up_dn_fall_ps"] == pytest.approx(-7.0, abs=0.3)
        assert figures["up_dn_edge_ps"] == pytest.approx(7.0, abs=0.3)


def test_worst_cycle_in_either_order(tmp_path):
    _, _, count, lead = timing()
    wide = ([(100e-12, 330e-12)], [(100e-12, 340e-12)])
    # The lead cycle is wider still and must be left out.
    lead_cycle = {lead - 1: ([(100e-12, 500e-12)], [(100e-12, 500e-12)])}
    figures, _ = run_deck(tmp_path, cycles={**lead_cycle, lead: wide})
    assert figures["reset_ps"] == pytest.approx(230.0, abs=1.0)
    figures, _ = run_deck(tmp_path, cycles={**lead_cycle, count - 1: wide})
    assert figures["reset_ps"] == pytest.approx(230.0, abs=1.0)


def test_up_and_dn_swapped(tmp_path):
    figures, _ = run_deck(tmp_path, up=(150e-12, 280e-12), dn=(100e-12, 300e-12))
    assert figures["reset_ps"] == pytest.approx(130.0, abs=1.0)
    assert figures["up_dn_rise_ps"] == pytest.approx(50.0, abs=1.0)
    assert figures["up_dn_fall_ps"] == pytest.approx(-20.0, abs=1.0)
    assert figures["up_dn_edge_ps"] == pytest.approx(50.0, abs=1.0)


def test_gap_between_pulses_is_negative(tmp_path):
    figures, _ = run_deck(tmp_path, up=(100e-12, 200e-12), dn=(250e-12, 350e-12))
    assert figures["reset_ps"] == pytest.approx(-50.0, abs=1.0)


def test_missing_pulse_fails(tmp_path):
    _, _, count, _ = timing()
    figures, output = run_deck(tmp_path, cycles={count - 2: ([(100e-12, 300e-12)], [])})
    assert "reset_ps" not in figures
    assert "up_dn_edge_ps" not in figures
    assert f"cycle {count - 2}: dn has no pulse" in output


def test_flat_up_fails(tmp_path):
    _, _, count, lead = timing()
    figures, output = run_deck(tmp_path, cycles={index: ([], [(100e-12, 300e-12)]) for index in range(count)})
    for name in ("reset_ps", "up_dn_rise_ps", "up_dn_fall_ps", "up_dn_edge_ps"):
        assert name not in figures
    assert f"cycle {lead}: up has no pulse" in output


def test_second_pulse_fails(tmp_path):
    _, _, _, lead = timing()
    twice = [(100e-12, 300e-12), (2e-9, 2.2e-9)]
    figures, output = run_deck(tmp_path, cycles={lead + 1: (twice, [(150e-12, 280e-12)])})
    assert "reset_ps" not in figures
    assert "up_dn_edge_ps" not in figures
    assert f"cycle {lead + 1}: up pulses more than once" in output


def test_pulse_across_the_edge_fails(tmp_path):
    period, _, _, lead = timing()
    # UP rises late in each cycle and falls after the next clock edge
    figures, output = run_deck(tmp_path, up=(0.7 * period, 1.1 * period))
    assert "reset_ps" not in figures
    assert f"cycle {lead}: up falls before it rises" in output
