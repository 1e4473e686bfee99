"""Phase error at the PFD after the loop closes, from the sampled linear loop in the time domain."""

import numpy as np
from scipy.linalg import expm

from . import loop as loops
from .table import BlockError

LOCK_SKEW_S = 100e-12
LOCK_START_S = 2e-9
LOCK_HORIZON_S = 20e-6


class SampledLoop:
    """The loop as the PFD sees it: sampled once a reference period.

    The state is x = [e, filter, regulator]. e is the skew at the PFD in s, positive when the
    feedback edge is late. Between reference edges the loop runs open:

        C1 dv1/dt = (v2 - v1) / R,  C2 dv2/dt = -(v2 - v1) / R,  de/dt = -Kvco y / (N f_ref)

    with y the regulator's fit driven by vctrl = v2 (v1 when C2 = 0) and referred to vctrl. At
    each reference edge t_k the PFD samples e_k, and `latency` later the pump's charge Icp e_k
    lands on vctrl as an impulse, x += b Icp e_k. The pulse's own width is left out.
    """

    def __init__(self, loop):
        self.loop = loop
        if loop.c2 > 0:
            a_filter = np.array([[-1 / (loop.r * loop.c1), 1 / (loop.r * loop.c1)],
                                 [1 / (loop.r * loop.c2), -1 / (loop.r * loop.c2)]])
            b_filter = np.array([0.0, 1 / loop.c2])
            c_filter = np.array([0.0, 1.0])
            d_filter = 0.0
        else:
            a_filter = np.zeros((1, 1))
            b_filter = np.array([1 / loop.c1])
            c_filter = np.array([1.0])
            d_filter = loop.r
        if loop.regulator is not None:
            a_reg, b_reg, c_reg, d_reg = loop.regulator.state_space()
        else:
            a_reg, b_reg, c_reg, d_reg = np.zeros((0, 0)), np.zeros((0, 1)), np.zeros((1, 0)), np.ones((1, 1))
        b_reg, c_reg, d_reg = b_reg[:, 0], c_reg[0], float(d_reg[0, 0])

        filters, regulators = a_filter.shape[0], a_reg.shape[0]
        self.size = 1 + filters + regulators
        self.filter = slice(1, 1 + filters)
        self.regulator = slice(1 + filters, self.size)
        gain = loop.kvco / (loop.ratio * loop.f_ref)

        # open loop, and the jump that a unit charge makes
        a = np.zeros((self.size, self.size))
        a[0, self.filter] = -gain * d_reg * c_filter
        a[0, self.regulator] = -gain * c_reg
        a[self.filter, self.filter] = a_filter
        a[self.regulator, self.filter] = np.outer(b_reg, c_filter)
        a[self.regulator, self.regulator] = a_reg
        b = np.zeros(self.size)
        b[0] = -gain * d_reg * d_filter
        b[self.filter] = b_filter
        b[self.regulator] = b_reg * d_filter
        self.a, self.b = a, b
        self.a_reg, self.b_reg = a_reg, b_reg
        self.period = 1 / loop.f_ref
        if not 0 <= loop.latency < self.period:
            raise BlockError(f"latency {loop.latency:.3g} s must lie within a reference period")
        self._cache = {}

    def propagate(self, step):
        key = round(step * 1e15)
        if key not in self._cache:
            self._cache[key] = expm(self.a * step)
        return self._cache[key]

    def landed(self, state):
        """x at the edge's latency, with the charge for the skew sampled at the edge (state)."""
        return self.propagate(self.loop.latency) @ state + self.b * self.loop.icp * state[0]

    def edge_map(self):
        """x at one reference edge to x at the next."""
        latency = self.loop.latency
        sampled = np.outer(self.b * self.loop.icp, np.eye(self.size)[0])
        return self.propagate(self.period - latency) @ (self.propagate(latency) + sampled)

    def start(self, phase0_s, vc1_offset_v):
        """Skew phase0_s, C1 and vctrl vc1_offset_v above the lock voltage, regulator settled."""
        x = np.zeros(self.size)
        x[0] = phase0_s
        x[self.filter] = vc1_offset_v
        if self.a_reg.shape[0]:
            x[self.regulator] = -np.linalg.solve(self.a_reg, self.b_reg * vc1_offset_v)
        return x

    def run(self, x0, times_s, first_edge_s):
        """e at each time (s, ascending, 0 or later), reference edges at first_edge_s + k T_ref."""
        times = np.asarray(times_s, dtype=float)
        if times.ndim != 1 or times.size == 0 or not np.all(np.isfinite(times)):
            raise BlockError("times must be a non-empty list of finite values")
        if times[0] < 0 or np.any(np.diff(times) < 0):
            raise BlockError("times must start at 0 or later and never fall")
        if not 0 <= first_edge_s <= self.period * (1 + 1e-9):
            raise BlockError(f"the first reference edge at {first_edge_s:.3g} s is not within a period of closing")
        if np.max(np.abs(np.linalg.eigvals(self.edge_map()))) >= 1:
            raise BlockError("the sampled loop is unstable at this lock point")

        result = np.empty(times.size)
        latency = self.loop.latency
        edge_map = self.edge_map()
        edge, state = first_edge_s, self.propagate(first_edge_s) @ x0
        for index, time in enumerate(times):
            if time < first_edge_s:
                result[index] = (self.propagate(time) @ x0)[0]
                continue
            # step whole periods while the next edge is not after the requested time
            whole = int(np.floor((time - edge) / self.period + 1e-9))
            for _ in range(whole):
                state = edge_map @ state
            edge += whole * self.period
            since = time - edge
            if since < latency or abs(since) < 1e-18:
                x = self.propagate(since) @ state
            else:
                x = self.propagate(since - latency) @ self.landed(state)
            result[index] = x[0]
        return result


def loop_phase_error(loop, times_s, phase0_s, vc1_offset_v=0.0, first_edge_s=None):
    """Skew at the PFD against time after closing, for a Loop; the first reference edge is at
    first_edge_s, by default the first of times_s."""
    sampled = SampledLoop(loop)
    times = np.asarray(times_s, dtype=float)
    if first_edge_s is None:
        if times.size == 0:
            raise BlockError("times must be a non-empty list of finite values")
        first_edge_s = float(times[0])
    return sampled.run(sampled.start(phase0_s, vc1_offset_v), times, first_edge_s)


def predict_phase_error(blocks, ratio, band, code, times_s, phase0_s, vc1_offset_v, first_edge_s=None):
    """Predicted skew at the PFD (s, positive when the feedback edge is late) at times_s after
    the pump is enabled. At closing the skew is phase0_s, and C1 and vctrl sit vc1_offset_v above
    the lock voltage of band and code at ratio N, with the regulator settled there. The reference
    edges fall at first_edge_s + k T_ref, by default from the first of times_s, so that a list of
    the run's reference edges after closing needs no more. The loop is the sampled linear model
    (SampledLoop), with the regulator's rational fit."""
    loop = loops.from_table(blocks, ratio, band, code)
    return loop_phase_error(loop, times_s, phase0_s, vc1_offset_v, first_edge_s)


def step_error_pct(predicted, measured, step):
    """Largest |predicted - measured| as a share of the step, in percent."""
    predicted = np.asarray(predicted, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if predicted.shape != measured.shape or predicted.ndim != 1 or predicted.size == 0:
        raise BlockError(f"predicted and measured differ in shape: {predicted.shape}, {measured.shape}")
    if not (np.all(np.isfinite(predicted)) and np.all(np.isfinite(measured))):
        raise BlockError("predicted or measured phase error holds a value that is not finite")
    if not np.isfinite(step) or step == 0:
        raise BlockError(f"step {step!r} must be finite and non-zero")
    return float(100 * np.max(np.abs(predicted - measured)) / abs(step))


def lock_time(loop, phase0_s=LOCK_START_S, limit_s=LOCK_SKEW_S, horizon_s=LOCK_HORIZON_S):
    """Time after closing from which the skew at every reference edge stays within limit_s, from
    a phase0_s start with C1 and vctrl at the lock voltage and the first edge at closing (s)."""
    edges = np.arange(0, horizon_s, 1 / loop.f_ref)
    error = loop_phase_error(loop, edges, phase0_s, 0.0, 0.0)
    outside = np.nonzero(np.abs(error) > limit_s)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == edges.size - 1:
        raise BlockError(f"the skew is still over {limit_s * 1e12:.0f} ps after {horizon_s * 1e6:.0f} us")
    return float(edges[last + 1])
