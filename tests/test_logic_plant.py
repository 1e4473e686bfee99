"""The logic bench's plant: FB's waveform and the leads of its edges."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "logic"))

from plant import PERIOD_PS, Plant  # noqa: E402


def plant(leads=(0, 0)):
    blocks = json.loads((ROOT / "tests" / "cases" / "blocks_tt.json").read_text())
    return Plant(None, blocks, leads)


def drive(model, rates, ratio):
    """FB edges over one cycle a rate, as (time in ps from the first cycle's start, level)."""
    edges = []
    for cycle, rate in enumerate(rates):
        edges += [(cycle * PERIOD_PS + offset, level) for offset, level in model.events(rate, ratio)]
    return edges


@pytest.mark.parametrize("ratio", [10, 16, 20])
def test_high_for_one_counter_clock(ratio):
    edges = drive(plant(), [1.0] * 6, ratio)
    rises = [time for time, level in edges if level == 1]
    falls = [time for time, level in edges if level == 0]
    # each rising edge ends a cycle, clamped 1 ps inside it, and FB falls 2/N of a period later
    assert rises == [PERIOD_PS * cycle - 1 for cycle in range(1, 7)]
    assert falls == [round(2 / ratio * PERIOD_PS) + PERIOD_PS * cycle for cycle in range(6)]


def test_leads_move_the_edges_the_logic_sees():
    ratio = 20
    plain = drive(plant(), [1.0] * 8, ratio)
    led = drive(plant((1500, 700)), [1.0] * 8, ratio)
    shift = {1: 1500, 0: 700}
    # every edge comes its lead earlier; those pulled across a cycle's end are not lost
    assert [level for _, level in led[:len(plain)]] == [level for _, level in plain]
    for (time, level), (reference, _) in zip(led, plain):
        clamp = 1 if level == 1 else 0
        assert reference + clamp - time == shift[level]


def test_no_edge_lost_or_doubled_when_the_rate_moves():
    rates = [0.9, 1.1, 0.95, 1.2, 0.7, 1.0, 1.3, 0.8] * 5
    edges = drive(plant((1500, 700)), rates, 16)
    levels = [level for _, level in edges]
    assert all(first != second for first, second in zip(levels, levels[1:]))
    assert sum(levels) == int(sum(rates))
    times = [time for time, _ in edges]
    assert times == sorted(times)


def test_a_stalled_divider_drives_nothing_and_comes_back_in_step():
    model = plant((1500, 700))
    drive(model, [1.0] * 3, 20)
    model.stalled = True
    assert drive(model, [1.0] * 4, 20) == []
    model.stalled = False
    edges = drive(model, [1.0] * 3, 20)
    # FB was left high: it falls and rises again once a divider period
    assert [level for _, level in edges] == [0, 1, 0, 1, 0, 1]
    assert [time for time, _ in edges][::2] == [2000 - 700 + PERIOD_PS * cycle for cycle in range(3)]
