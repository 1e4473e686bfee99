from pathlib import Path

import numpy as np
import pytest

from pllmodel import step, table
from pllmodel.loop import Loop
from pllmodel.regulator import Regulator
from pllmodel.table import BlockError

SYNTHETIC = Path(__file__).parent / "cases" / "blocks_synthetic.json"
F_REF = 50e6


def second_order(**changes):
    values = dict(ratio=20, icp=5e-6, kvco=1.9e9, r=12.4e3, c1=40e-12, c2=0.0)
    values.update(changes)
    return Loop(**values)


def recurrence(loop, periods, phase0, offset, latency=0.0, probe=None):
    """The C2 = 0 loop by hand: v1 holds between edges, so e falls by k v1 dt, and each edge's
    charge Icp e_k lifts v1 by Icp e_k / C1 and moves e at once by -k R Icp e_k. probe is a
    time within each period at which e is also returned."""
    k = loop.kvco / (loop.ratio * F_REF)
    period = 1 / F_REF
    error, v1 = phase0, offset
    edges, probes = [], []
    for _ in range(periods):
        edges.append(error)
        sampled = error
        if probe is not None and probe < latency:
            probes.append(error - k * v1 * probe)
        error -= k * v1 * latency
        charge = loop.icp * sampled
        v1 += charge / loop.c1
        error -= k * loop.r * charge
        if probe is not None and probe >= latency:
            probes.append(error - k * v1 * (probe - latency))
        error -= k * v1 * (period - latency)
    return np.array(edges), np.array(probes)


def test_sampled_loop_against_the_recurrence():
    loop = second_order()
    edges = np.arange(150) / F_REF
    expected, _ = recurrence(loop, 150, 2e-9, 0.0)
    assert np.max(np.abs(step.loop_phase_error(loop, edges, 2e-9) - expected)) < 1e-9 * 2e-9
    expected, _ = recurrence(loop, 150, 0.0, 20e-3)
    predicted = step.loop_phase_error(loop, edges, 0.0, 20e-3)
    assert np.max(np.abs(predicted - expected)) < 1e-9 * np.max(np.abs(expected))
    # C1 above the lock voltage runs the ring fast, so the feedback edge comes early first
    assert predicted[5] < -1e-9


def test_latency_and_times_between_edges():
    loop = second_order(latency=3e-9)
    edges, probes = recurrence(loop, 100, 2e-9, 5e-3, latency=3e-9, probe=1e-9)
    _, late = recurrence(loop, 100, 2e-9, 5e-3, latency=3e-9, probe=12e-9)
    times = np.arange(100) / F_REF
    assert np.max(np.abs(step.loop_phase_error(loop, times, 2e-9, 5e-3) - edges)) < 1e-21
    assert np.max(np.abs(step.loop_phase_error(loop, times + 1e-9, 2e-9, 5e-3, 0.0) - probes)) < 1e-21
    assert np.max(np.abs(step.loop_phase_error(loop, times + 12e-9, 2e-9, 5e-3, 0.0) - late)) < 1e-21
    # the latency matters: without it the edges differ by more than 0.2% of the start
    prompt = step.loop_phase_error(second_order(), times, 2e-9, 5e-3)
    assert np.max(np.abs(prompt - edges)) > 0.002 * 2e-9


def closed_form(loop, times, phase0, offset, f_ref):
    """e(t) of the continuous second-order loop: (e0 s - k dv) / (s^2 + 2 zeta wn s + wn^2)."""
    a = loop.icp * f_ref * loop.kvco / (loop.ratio * f_ref * loop.c1)
    natural = np.sqrt(a)
    zeta = loop.r * loop.c1 * natural / 2
    assert zeta < 1
    damped = natural * np.sqrt(1 - zeta ** 2)
    decay = np.exp(-zeta * natural * times)
    k = loop.kvco / (loop.ratio * f_ref)
    return (phase0 * decay * (np.cos(damped * times) - zeta / np.sqrt(1 - zeta ** 2) * np.sin(damped * times))
            - k * offset / damped * decay * np.sin(damped * times))


def test_fast_sampling_meets_the_continuous_loop():
    # 100 times the reference at a hundredth of N and of Icp: the same continuous loop, sampled finely
    loop = Loop(ratio=0.2, icp=0.05e-6, kvco=1.9e9, r=12.4e3, c1=40e-12, c2=0.0, f_ref=5e9)
    times = np.arange(0, 3e-6, 1 / 5e9)[::50]
    for phase0, offset in ((2e-9, 0.0), (0.0, 20e-3)):
        expected = closed_form(loop, times, phase0, offset, 5e9)
        predicted = step.loop_phase_error(loop, times, phase0, offset, 0.0)
        assert np.max(np.abs(predicted - expected)) < 0.01 * np.max(np.abs(expected))


def test_regulator_settles_on_the_preset():
    freq = np.geomspace(1e4, 1e9, 26)
    response = 1.2 / (1 + 1j * freq / 30e6)
    regulator = Regulator(freq, np.abs(response), np.degrees(np.angle(response)))
    loop = second_order(c2=0.67e-12, regulator=regulator)
    times = np.arange(100) / F_REF
    with_regulator = step.loop_phase_error(loop, times, 0.0, 10e-3)
    plain = step.loop_phase_error(second_order(c2=0.67e-12), times, 0.0, 10e-3)
    # a 30 MHz pole changes a 2.5 MHz loop's response only a little, and the start is settled
    assert np.max(np.abs(with_regulator - plain)) < 0.05 * np.max(np.abs(plain))
    assert with_regulator[1] == pytest.approx(plain[1], rel=0.01)


def test_prediction_from_the_table():
    blocks = table.load(SYNTHETIC)
    times = np.arange(0, 4e-6, 20e-9)
    error = step.predict_phase_error(blocks, 20, 2, 16, times, 2e-9, 0.0)
    assert error[0] == pytest.approx(2e-9)
    assert abs(error[-1]) < 5e-12
    early = step.predict_phase_error(blocks, 20, 2, 16, times, 0.0, 20e-3)
    late = step.predict_phase_error(blocks, 20, 2, 16, times, 0.0, -20e-3)
    assert np.min(early) < -1e-9 and np.max(late) > 1e-9
    assert np.allclose(early, -late, atol=1e-15)
    # the first edge 12 ns after closing: the ring runs 12 ns open first
    shifted = step.predict_phase_error(blocks, 20, 2, 16, times + 12e-9, 0.0, 20e-3)
    assert shifted[0] == pytest.approx(-1.9e9 * 20e-3 / 1e9 * 12e-9, rel=1e-3)


def test_times_must_be_ordered():
    loop = second_order()
    with pytest.raises(BlockError):
        step.loop_phase_error(loop, [0, 2e-9], 1e-9, 0.0, 25e-9)
    with pytest.raises(BlockError):
        step.loop_phase_error(loop, [0, 2e-9, 1e-9], 1e-9)
    with pytest.raises(BlockError):
        step.loop_phase_error(loop, [-1e-9, 0], 1e-9)
    with pytest.raises(BlockError):
        step.loop_phase_error(loop, [], 1e-9)


def test_step_error_share():
    predicted = np.array([2e-9, 1.0e-9, 0.2e-9, 0.0])
    measured = np.array([2e-9, 1.3e-9, 0.1e-9, 0.0])
    assert step.step_error_pct(predicted, measured, 2e-9) == pytest.approx(15.0)
    assert step.step_error_pct(measured, predicted, -2e-9) == pytest.approx(15.0)
    # the largest difference wins wherever it sits
    assert step.step_error_pct(predicted[::-1], measured[::-1], 2e-9) == pytest.approx(15.0)


@pytest.mark.parametrize("predicted, measured, size", [
    ([1.0, 2.0], [1.0], 1.0),
    ([1.0, 2.0], [1.0, np.nan], 1.0),
    ([1.0, 2.0], [1.0, 2.0], 0.0),
    ([], [], 1.0),
])
def test_step_error_of_garbled_input_fails(predicted, measured, size):
    with pytest.raises(BlockError):
        step.step_error_pct(predicted, measured, size)


def test_lock_time_of_a_second_order_loop():
    loop = second_order()
    expected, _ = recurrence(loop, 1000, 2e-9, 0.0)
    last = np.nonzero(np.abs(expected) > 100e-12)[0][-1]
    assert step.lock_time(loop) == pytest.approx((last + 1) / F_REF, abs=1e-12)
    # a smaller start locks sooner
    assert step.lock_time(loop, phase0_s=1e-9) < step.lock_time(loop)


def test_unstable_loop_fails():
    loop = second_order(icp=2e-3)
    with pytest.raises(BlockError):
        step.lock_time(loop)
