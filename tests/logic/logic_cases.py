"""Cases of the logic bench, run by cocotb on Icarus around the plant."""

import enum
import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from pllmodel import calibration
from pllmodel import constants as k
from plant import PERIOD_PS, Plant, scaled_table

CTRL, DIV, BAND, CODE, GAIN, STATUS, CAL = range(7)
LOCK, DONE, FAILED, CLAMPED, LOST_LOCK, REF_LOST, REFUSED, BUSY = (1 << bit for bit in range(8))
RUN, BYPASS, POWER_DOWN = 0, 1, 2
RESTART, AUTO_RELOCK = 0x04, 0x08

CASES = Path(os.environ.get("LOGIC_CASES", "tests/cases"))
# the routed netlist's delays from REF into the watchdog's samples, made by `make delays`
DELAYS = CASES / "logic_delays.json"
RESULTS = Path(os.environ.get("LOGIC_RESULTS", "logic_results.jsonl"))
CORNERS = ("tt", "ss", "ff")
LOCK_LIMIT = 8000
# the fast pump gate: the longest allowed delay from a missing reference edge, in reference
# periods, and the reference cycles of a loss that it alone must cover
GATE_PERIODS = 1.5
SHORT_LOSS_CYCLES = 6
# reference cycles that a locked loop is held with no pump gate
HOLD_CYCLES = 300


class Step(enum.IntEnum):
    """Sequencer steps, as CTRL[7:4] reads them."""

    OFF = 0
    BIAS_UP = 1
    PRECHARGE = 2
    BAND_SETTLE = 3
    BAND_COUNT = 4
    BAND_CHECK = 5
    TAP_ESTIMATE = 6
    GAIN_SETTLE = 7
    GAIN_COUNT = 8
    DIVIDE = 9
    TRACK = 10
    FAILED = 11
    HANDOVER = 12
    SHUTDOWN = 13


CALIBRATING = {Step.PRECHARGE, Step.BAND_SETTLE, Step.BAND_COUNT, Step.BAND_CHECK, Step.TAP_ESTIMATE,
               Step.GAIN_SETTLE, Step.GAIN_COUNT, Step.DIVIDE}
BAND_STEPS = [Step.BAND_SETTLE, Step.BAND_COUNT, Step.BAND_CHECK]
GAIN_STEPS = [Step.GAIN_SETTLE, Step.GAIN_COUNT, Step.GAIN_SETTLE, Step.GAIN_COUNT, Step.DIVIDE]


def load_table(corner):
    with open(CASES / f"blocks_{corner}.json") as handle:
        return json.load(handle)


def fb_leads_ps(blocks):
    """How much earlier than the loop's FB the logic sees FB's rising and falling edges, in ps, at
    the delays of the flow corner that the block table's corner takes."""
    with open(DELAYS) as handle:
        delays = json.load(handle)
    corner = delays["corners"][delays["tables"][blocks.get("corner", "tt")]]
    return tuple(round(1000 * corner[f"fb_{edge}_lead_ns"]) for edge in ("rise", "fall"))


class Case:
    """Checks of one case; each check that fails is kept with its reason."""

    def __init__(self, name):
        self.name = name
        self.checks = 0
        self.misses = []
        self.figures = {}

    def figure(self, name, value):
        """Keep a timing figure; an event that never came leaves none, and its check misses."""
        if value is not None:
            self.figures[name] = value

    def expect(self, condition, message):
        self.checks += 1
        if not condition:
            self.misses.append(message)
            cocotb.log.error(f"{self.name}: {message}")
        return condition

    def close(self, plant):
        self.checks += 1
        for violation in plant.violations[:20]:
            self.misses.append(f"mode rule: {violation}")
        if len(plant.violations) > 20:
            self.misses.append(f"{len(plant.violations) - 20} more mode-rule violations")
        self.figures.update(step_figures(plant.steps))
        with open(RESULTS, "a") as handle:
            handle.write(json.dumps({"case": self.name, "checks": self.checks,
                                     "misses": self.misses, "figures": self.figures}) + "\n")
        assert not self.misses, f"{self.name}: {len(self.misses)} misses"


# step timing for doc/timing.md

async def log_steps(dut, plant):
    """Sequencer step, pd, lock and whether the plant runs freely, once a reference cycle."""
    while True:
        await FallingEdge(dut.ref_clk)
        values = [dut.u_sequencer.state.value, dut.pd.value, dut.locked.value]
        if all(value.is_resolvable for value in values):
            free = plant.ref_running and not plant.stalled and plant.forced_rate is None
            plant.steps.append((plant.tick, *(int(value) for value in values), free))


def step_figures(log):
    """Reference cycles of each sequencer step, from a log of (tick, step, pd, locked, free).

    A step is timed only when the log shows its end. Start-up figures run from pd falling, because
    the sequencer already sits in bias up during reset, and restart figures from the first
    handover cycle. Lock is timed only when the plant ran freely from the close until lock (no
    stopped reference, stalled divider or forced rate).
    """
    runs = []
    for index, (tick, step, pd, locked, free) in enumerate(log):
        if not runs or (runs[-1]["step"], runs[-1]["pd"]) != (step, pd):
            runs.append({"step": step, "pd": pd, "first": tick, "index": index})
    for run, following in zip(runs, runs[1:]):
        run["cycles"] = following["first"] - run["first"]

    def steps_from(position, wanted):
        return [run["step"] for run in runs[position:position + len(wanted)]] == wanted

    figures = {}

    def keep(name, value):
        figures.setdefault(name, []).append(value)

    for position, run in enumerate(runs):
        step = run["step"]
        following = runs[position + 1]["step"] if position + 1 < len(runs) else None
        previous = runs[position - 1]["step"] if position else None
        if "cycles" in run:
            if step == Step.BIAS_UP and run["pd"] == 0:
                keep("bias_up_cycles", run["cycles"])
            elif step == Step.PRECHARGE:
                keep("precharge_cycles", run["cycles"])
            elif step == Step.TAP_ESTIMATE and following in (Step.GAIN_SETTLE, Step.FAILED):
                keep("tap_estimate_cycles", run["cycles"])
            elif step == Step.DIVIDE and following == Step.TRACK:
                keep("code_cycles", run["cycles"])
            elif step == Step.HANDOVER and following == Step.BAND_SETTLE:
                keep("handover_restart_cycles", run["cycles"])
            elif step == Step.HANDOVER and following == Step.SHUTDOWN:
                keep("handover_power_down_cycles", run["cycles"])
            elif step == Step.SHUTDOWN and following == Step.OFF:
                keep("shutdown_cycles", run["cycles"])

        # each band, and the whole search up to the tap estimate
        if steps_from(position, BAND_STEPS) and position + 3 < len(runs):
            keep("band_cycles", runs[position + 3]["first"] - run["first"])
        if step == Step.BAND_SETTLE and previous in (Step.PRECHARGE, Step.HANDOVER):
            end = position
            while steps_from(end, BAND_STEPS):
                end += 3
            if end < len(runs) and runs[end]["step"] == Step.TAP_ESTIMATE:
                keep("band_search_cycles", runs[end]["first"] - run["first"])
        if step == Step.GAIN_SETTLE and previous == Step.TAP_ESTIMATE and steps_from(position, GAIN_STEPS):
            keep("gain_count_cycles", runs[position + 4]["first"] - run["first"])

        # close and lock, back to the start-up or restart that led to them
        if step != Step.TRACK or previous != Step.DIVIDE:
            continue
        origin = position - 1
        while origin >= 0 and runs[origin]["step"] in CALIBRATING:
            origin -= 1
        if origin < 0:
            continue
        if runs[origin]["step"] == Step.BIAS_UP and runs[origin]["pd"] == 0:
            kind = "startup"
        elif runs[origin]["step"] == Step.HANDOVER:
            kind = "restart"
        else:
            continue
        keep(f"{kind}_close_cycles", run["first"] - runs[origin]["first"])
        stop = runs[position + 1]["index"] if position + 1 < len(runs) else len(log)
        for tick, _, _, locked, free in log[run["index"]:stop]:
            if not free or locked:
                if free and tick > run["first"]:
                    keep("lock_cycles", tick - run["first"])
                    keep(f"{kind}_lock_cycles", tick - runs[origin]["first"])
                break
    return figures


def first_tick(plant, since, name, value):
    """First reference cycle from since on at which control name changed to value, or None."""
    return next((tick for tick, controls in plant.trace if tick >= since and controls[name] == value), None)


# bench actions

async def log_gates(dut, plant):
    """Reference cycles at which the fast gate took the pump from the sequencer."""
    while True:
        await RisingEdge(dut.ref_missed)
        if int(dut.cp_en_sequencer.value):
            plant.gates.append(plant.tick)


async def start(dut, blocks, reset_cycles=4):
    plant = Plant(dut, blocks, fb_leads_ps(blocks))
    plant.steps = []
    plant.gates = []
    cocotb.start_soon(log_steps(dut, plant))
    cocotb.start_soon(log_gates(dut, plant))
    dut.rst_n.value = 0
    dut.fb.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0
    plant.in_reset = True
    cocotb.start_soon(plant.run())
    await Timer(reset_cycles * PERIOD_PS + PERIOD_PS // 4, unit="ps")
    dut.rst_n.value = 1
    plant.in_reset = False
    # the reference domain leaves reset on the second edge after rst_n rises
    await cycles(dut, 3)
    return plant


async def write(dut, address, value):
    await FallingEdge(dut.ref_clk)
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    dut.reg_we.value = 1
    await FallingEdge(dut.ref_clk)
    dut.reg_we.value = 0


async def read(dut, address):
    dut.reg_addr.value = address
    await ReadOnly()
    value = int(dut.reg_rdata.value)
    await Timer(1, unit="ps")
    return value


async def cycles(dut, count):
    for _ in range(count):
        await FallingEdge(dut.ref_clk)


async def wait_status(dut, mask, limit):
    """Reference cycles until STATUS shows every bit of mask set, or None."""
    for cycle in range(limit):
        await FallingEdge(dut.ref_clk)
        if await read(dut, STATUS) & mask == mask:
            return cycle
    return None


async def wait_for_step(dut, wanted, limit, **controls):
    """Wait until the sequencer is in step wanted with the named controls at the values given."""
    for _ in range(limit):
        await FallingEdge(dut.ref_clk)
        state = dut.u_sequencer.state.value
        if state.is_resolvable and int(state) == wanted and \
                all(int(getattr(dut, name).value) == value for name, value in controls.items()):
            return True
    return False


async def lock_at(dut, blocks, ratio, case, limit=LOCK_LIMIT):
    plant = await start(dut, blocks)
    await write(dut, DIV, ratio // 2)
    cycle = await wait_status(dut, LOCK, limit)
    case.expect(cycle is not None, f"no lock at N = {ratio} within {limit} cycles")
    return plant


async def check_calibration(dut, blocks, ratio, case, plant, since=0, gain=None):
    expected = calibration.emulate(blocks, ratio, gain)
    cal = await read(dut, CAL)
    status = await read(dut, STATUS)
    label = f"{blocks.get('corner', 'table')} N = {ratio}"
    case.expect(cal >> 5 == expected["band"], f"{label}: band {cal >> 5}, emulation {expected['band']}")
    case.expect(cal & 31 == expected["code"], f"{label}: code {cal & 31}, emulation {expected['code']}")
    case.expect(bool(status & CLAMPED) == expected["clamped"], f"{label}: clamped flag differs")
    taps = {controls["tap"] for tick, controls in plant.trace if tick >= since and controls["step"]}
    case.expect(taps == {expected["tap"]}, f"{label}: gain-count taps {taps}, emulation {expected['tap']}")
    bands = [controls["band"] for tick, controls in plant.trace
             if tick >= since and controls["preset_en"] and not controls["step"]]
    visited = list(dict.fromkeys(bands))
    wanted = list(range(k.BAND_MAX, k.BAND_MAX - len(expected["band_counts"]), -1))
    case.expect(visited[:len(wanted)] == wanted, f"{label}: bands counted {visited}, emulation {wanted}")
    return expected


def durations(plant, name, value):
    """Lengths in reference cycles of each stretch where control name holds value."""
    stretches, begin = [], None
    for tick, controls in plant.trace:
        if controls[name] == value and begin is None:
            begin = tick
        elif controls[name] != value and begin is not None:
            stretches.append(tick - begin)
            begin = None
    return stretches


def sequence_timing(plant, case):
    trace = plant.trace
    first_pd_low = next(tick for tick, controls in trace if controls["pd"] == 0)
    first_preset = next(tick for tick, controls in trace if controls["preset_en"])
    case.expect(first_preset - first_pd_low == k.BIAS_SETTLE_CYCLES,
                f"bias step {first_preset - first_pd_low} cycles")
    case.expect(durations(plant, "ldo_pre", 1)[:1] == [k.PRECHARGE_CYCLES],
                f"precharge {durations(plant, 'ldo_pre', 1)[:1]} cycles")
    dwell = []
    previous = None
    for tick, controls in trace:
        if controls["preset_en"] and not controls["step"] and not controls["ldo_pre"]:
            if previous is None or controls["band"] != previous[1]:
                if previous is not None:
                    dwell.append(tick - previous[0])
                previous = (tick, controls["band"])
    band_step = k.BAND_SETTLE_CYCLES + k.BAND_COUNT_CYCLES + 1
    case.expect(dwell and all(value == band_step for value in dwell),
                f"band dwell {dwell} cycles, {band_step} wanted")
    gain_step = k.GAIN_SETTLE_CYCLES + k.GAIN_COUNT_CYCLES
    case.expect(durations(plant, "step", 1)[:1] == [gain_step], f"sourced step {durations(plant, 'step', 1)}")
    sunk = durations(plant, "step", 2)[:1]
    case.expect(bool(sunk) and gain_step < sunk[0] <= gain_step + 34, f"sunk step and code {sunk} cycles")
    closing = [tick for tick, controls in trace if controls["cp_en"] and not controls["preset_en"]]
    releases = [tick for index, (tick, controls) in enumerate(trace)
                if index and trace[index - 1][1]["preset_en"] and not controls["preset_en"]]
    case.expect(bool(closing) and bool(releases) and closing[0] == releases[0],
                "preset release and pump enable not on the same edge")


# start-up to lock with each corner's table

async def startup(dut, corner, ratio):
    case = Case(f"startup_{corner}_n{ratio}")
    blocks = load_table(corner)
    plant = await lock_at(dut, blocks, ratio, case)
    case.figures["lock_cycle"] = plant.tick
    case.figures["close_cycle"] = next((tick for tick, controls in plant.trace if controls["cp_en"]), None)
    case.figures["pump_gates_to_lock"] = len(plant.gates)
    await check_calibration(dut, blocks, ratio, case, plant)
    await cycles(dut, 2)
    case.expect(int(dut.sel.value) == 1, "output not on the PLL clock after lock")
    case.expect(0.75 <= plant.vctrl <= 1.15, f"locked at vctrl {plant.vctrl:.3f} V, outside the window")
    case.expect(abs(plant.last_rate - 1) < 0.002, f"divider rate {plant.last_rate:.4f} of the reference")
    if corner == "tt" and ratio == 20:
        sequence_timing(plant, case)
    case.close(plant)


def register(name, run, *arguments):
    """A cocotb test named name that awaits run(dut, *arguments)."""
    async def case(dut):
        await run(dut, *arguments)
    case.__name__ = case.__qualname__ = name
    globals()[name] = cocotb.test()(case)


for _corner in CORNERS:
    for _ratio in (10, 14, 20):
        register(f"startup_{_corner}_n{_ratio}", startup, _corner, _ratio)


# lock held at the top ratios, where FB's high time is shortest

async def hold_lock(dut, corner, ratio):
    case = Case(f"hold_lock_{corner}_n{ratio}")
    blocks = load_table(corner)
    plant = await lock_at(dut, blocks, ratio, case)
    closed = next((tick for tick, controls in plant.trace if controls["cp_en"]), None)
    locked = plant.tick
    case.figure("fb_rise_lead_ps", plant.leads[0] * PERIOD_PS)
    case.figure("fb_fall_lead_ps", plant.leads[1] * PERIOD_PS)
    case.figure("pump_gates_to_lock", len([tick for tick in plant.gates if tick >= (closed or 0)]))
    case.expect(int(dut.cp_en.value) == 1, "pump gated when lock is declared")
    pump = []
    cocotb.start_soon(watch_pump(dut, pump))
    await cycles(dut, HOLD_CYCLES)
    gates = [tick - locked for tick in plant.gates if tick >= locked]
    case.expect(not gates and not pump,
                f"pump gated {len(gates)} times in {HOLD_CYCLES} cycles of lock, first "
                f"{gates[:8]} cycles after lock; enable falls and rises (ps) {pump[:8]}")
    case.expect(int(dut.cp_en.value) == 1, f"pump gated after {HOLD_CYCLES} cycles of lock")
    case.expect(int(dut.lost_fb.value) == 0, "watchdog flag raised in lock")
    status = await read(dut, STATUS)
    case.expect(status & (LOCK | LOST_LOCK | REF_LOST) == LOCK, f"STATUS {status:#04x} after the hold")
    case.expect(abs(plant.last_rate - 1) < 0.002, f"divider rate {plant.last_rate:.4f} of the reference")
    case.close(plant)


for _corner in CORNERS:
    for _ratio in (16, 18, 20):
        register(f"hold_lock_{_corner}_n{_ratio}", hold_lock, _corner, _ratio)


# band and code against the emulation at the other ratios

async def finished_calibration(dut, blocks, ratio, case, plant, since, gain=None):
    """Wait for calibration to end, then hold the RTL to the emulation, a failure included."""
    label = f"{blocks.get('corner', 'table')} N = {ratio}" + (f", GAIN {gain}" if gain else "")
    expected = calibration.emulate(blocks, ratio, gain)
    wanted = FAILED if expected["failed"] else DONE
    cycle = await wait_status(dut, wanted, 3000)
    case.expect(cycle is not None, f"{label}: calibration not {'failed' if expected['failed'] else 'done'}")
    if not expected["failed"]:
        await check_calibration(dut, blocks, ratio, case, plant, since, gain)

async def agreement(dut, corner):
    case = Case(f"agreement_{corner}")
    blocks = load_table(corner)
    plant = await start(dut, blocks)
    for ratio in (12, 16, 18):
        since = plant.tick
        await write(dut, DIV, ratio // 2)
        if ratio != 12:
            await write(dut, CTRL, AUTO_RELOCK | RESTART)
            await cycles(dut, 3)
        await finished_calibration(dut, blocks, ratio, case, plant, since)

    # a small GAIN puts the estimate at the outer taps, or beyond them where calibration fails
    for ratio, gain in ((10, 6), (20, 6), (14, 3), (20, 14)):
        since = plant.tick
        await write(dut, DIV, ratio // 2)
        await write(dut, GAIN, gain)
        await write(dut, CTRL, AUTO_RELOCK | RESTART)
        await cycles(dut, 3)
        await finished_calibration(dut, blocks, ratio, case, plant, since, gain)
    case.close(plant)


for _corner in CORNERS:
    register(f"agreement_{_corner}", agreement, _corner)


# calibration that can't succeed

async def failing(dut, name, scale, ratio):
    case = Case(name)
    blocks = scaled_table(load_table("tt"), lambda band, v, f: f * scale)
    expected = calibration.emulate(blocks, ratio)
    case.expect(expected["failed"], "emulation does not fail on this table")
    plant = await start(dut, blocks)
    await write(dut, DIV, ratio // 2)
    cycle = await wait_status(dut, FAILED, 3000)
    case.expect(cycle is not None, "STATUS never shows the failed calibration")
    await cycles(dut, 1000)
    status = await read(dut, STATUS)
    case.expect(not status & (LOCK | DONE), f"STATUS {status:#04x} shows lock or done")
    case.expect(int(dut.cp_en.value) == 0, "pump enabled after a failed calibration")
    case.expect(int(dut.preset_en.value) == 1 and int(dut.tap.value) == (k.TAP_COUNT - 1) // 2
                and int(dut.step.value) == 0, "vctrl not held at V_MID")
    case.expect(abs(plant.vctrl - blocks["preset"]["tap_v"][2]) < 1e-9, "plant vctrl not at V_MID")
    case.expect(int(dut.sel.value) == 0 and int(dut.out_en.value) == 1, "output not on the reference")
    case.close(plant)


@cocotb.test()
async def calibration_fails_slow(dut):
    await failing(dut, "calibration_fails_slow", 0.4, 20)


@cocotb.test()
async def calibration_fails_fast(dut):
    await failing(dut, "calibration_fails_fast", 3.0, 10)


# a code that clamps

@cocotb.test()
async def code_clamps(dut):
    case = Case("code_clamps")
    tt = load_table("tt")
    # every band keeps its V_MID frequency but gains only 10% a volt
    def flatten(band, v, f):
        centre = np.interp(k.V_MID, tt["ring"]["vctrl_v"], tt["ring"]["freq_hz"][band])
        return centre * (1 + 0.1 * (v - k.V_MID))

    blocks = scaled_table(tt, flatten)
    ratio = 14
    expected = calibration.emulate(blocks, ratio)
    case.expect(expected["clamped"] and expected["code"] == k.CODE_MAX,
                f"emulation gives code {expected['code']}, not a clamp")
    plant = await start(dut, blocks)
    await write(dut, DIV, ratio // 2)
    cycle = await wait_status(dut, DONE, 3000)
    case.expect(cycle is not None, "calibration not done")
    await check_calibration(dut, blocks, ratio, case, plant)
    await cycles(dut, 2)
    case.expect(int(dut.code.value) == k.CODE_MAX, f"pump code {int(dut.code.value)}")
    case.close(plant)


# reference lost and back (the watchdog on the divider clock)

async def watch_pump(dut, record):
    """Time in ps of every fall of cp_en while the sequencer enables the pump, and of the rise after it."""
    while True:
        await FallingEdge(dut.cp_en)
        if int(dut.cp_en_sequencer.value):
            record.append(("fall", get_sim_time(unit="ps")))
            await RisingEdge(dut.cp_en)
            record.append(("rise", get_sim_time(unit="ps")))


async def stop_reference(dut, plant):
    """Stop the reference from the next rising edge on; return that missing edge's time in ps."""
    await FallingEdge(dut.ref_clk)
    plant.ref_running = False
    return get_sim_time(unit="ps") + PERIOD_PS - PERIOD_PS // 2


def pump_gated_in_time(case, pump, missing, label):
    """Check that the pump enable fell within GATE_PERIODS reference periods of a missing edge.

    In lock FB runs at the reference rate, so a reference period is one FB period. The plant sinks
    the whole DN current over the period after the missing edge, which slows the ring, so the FB
    edge that ends that period comes a few nanoseconds late.
    """
    falls = [time for kind, time in pump if kind == "fall" and time >= missing]
    latency = falls[0] - missing if falls else None
    case.expect(latency is not None and 0.5 * PERIOD_PS <= latency <= GATE_PERIODS * PERIOD_PS,
                f"{label}: pump disabled {latency} ps after the missing reference edge")
    return latency


async def reference_lost(dut, name, relock):
    case = Case(name)
    blocks = load_table("tt")
    plant = await lock_at(dut, blocks, 14, case)
    if not relock:
        await write(dut, CTRL, RUN)
    await cycles(dut, 10)
    pump = []
    cocotb.start_soon(watch_pump(dut, pump))

    # stop the reference for 10 us
    missing = await stop_reference(dut, plant)
    stopped = plant.fb_edges
    stopped_tick = plant.tick
    disabled = None
    flagged = None
    held = None
    for _ in range(500):
        await Timer(PERIOD_PS, unit="ps")
        if disabled is None and int(dut.cp_en.value) == 0:
            disabled = plant.fb_edges - stopped
            # from the first reference edge that did not come
            case.figure("ref_loss_detect_cycles", plant.tick - stopped_tick - 1)
        elif disabled is not None and held is None:
            held = plant.held_voltage()
        if flagged is None and int(dut.lost_fb.value):
            flagged = plant.fb_edges - stopped
            case.figure("ref_loss_watchdog_cycles", plant.tick - stopped_tick - 1)
    pump_gated_in_time(case, pump, missing, "reference stopped")
    case.expect(len(pump) == 1, f"pump enable toggled while the reference was stopped: {pump}")
    # 16 divider cycles, and three more through the watchdog's synchroniser
    case.expect(flagged is not None and k.WATCHDOG_CYCLES <= flagged <= k.WATCHDOG_CYCLES + 4,
                f"lost_fb raised {flagged} divider cycles after the reference stopped")
    if held is not None:
        case.expect(abs(plant.held_voltage() - held) < 1e-9, "vctrl moved while the pump was held off")
    case.expect(int(dut.sel.value) == 1, "output left the PLL clock with the reference stopped")

    # reference back: flagged, output to the reference, recalibrated, locked again
    resumed = plant.tick
    plant.ref_running = True
    cycle = await wait_status(dut, REF_LOST, 20)
    case.expect(cycle is not None, "STATUS does not flag the lost reference")
    case.figure("ref_loss_flag_cycles", None if cycle is None else plant.tick - resumed - 1)
    since = plant.tick
    cycle = await wait_status(dut, LOCK, LOCK_LIMIT)
    case.expect(cycle is not None, "no lock after the reference returned")
    case.figure("ref_loss_relock_cycles", None if cycle is None else plant.tick - resumed - 1)
    restarts = [tick for tick, controls in plant.trace if tick >= resumed and controls["preset_en"]]
    case.expect(bool(restarts), "no recalibration after the reference returned")
    await check_calibration(dut, blocks, 14, case, plant, since)
    await write(dut, STATUS, REF_LOST)
    status = await read(dut, STATUS)
    case.expect(not status & REF_LOST, "reference-lost flag does not clear")
    case.close(plant)


@cocotb.test()
async def reference_lost_relock(dut):
    await reference_lost(dut, "reference_lost_relock", True)


@cocotb.test()
async def reference_lost_no_relock(dut):
    await reference_lost(dut, "reference_lost_no_relock", False)


# a short loss: the fast gate alone, and the pump back with the reference

@cocotb.test()
async def reference_lost_short(dut):
    case = Case("reference_lost_short")
    blocks = load_table("tt")
    plant = await lock_at(dut, blocks, 14, case)
    pump = []
    cocotb.start_soon(watch_pump(dut, pump))
    await cycles(dut, 300)
    case.expect(not pump, f"pump gated while locked: {pump}")

    missing = await stop_reference(dut, plant)
    await Timer((SHORT_LOSS_CYCLES - 1) * PERIOD_PS, unit="ps")
    gated = plant.held_voltage()
    case.expect(int(dut.cp_en.value) == 0, "pump enabled with the reference stopped")
    await Timer(PERIOD_PS, unit="ps")
    case.expect(abs(plant.held_voltage() - gated) < 1e-9, "vctrl moved while the pump was gated")
    returned = get_sim_time(unit="ps") + PERIOD_PS - PERIOD_PS // 2
    plant.ref_running = True
    await Timer(3 * PERIOD_PS, unit="ps")

    latency = pump_gated_in_time(case, pump, missing, "short loss")
    rises = [time for kind, time in pump if kind == "rise"]
    back = rises[0] - returned if rises else None
    # the first returning edge is seen at the next falling FB edge and compared on the rising one
    case.expect(back is not None and 0 < back <= 2 * PERIOD_PS,
                f"pump enabled {back} ps after the reference returned")
    case.expect(len(pump) == 2, f"pump enable toggled {len(pump)} times for one short loss: {pump}")
    status = await read(dut, STATUS)
    case.expect(int(dut.lost_fb.value) == 0 and not status & REF_LOST,
                "a loss shorter than the watchdog's count was flagged")
    case.figure("ref_gate_ps", latency)
    case.figure("ref_gate_release_ps", back)
    cycle = await wait_status(dut, LOCK, LOCK_LIMIT)
    case.expect(cycle is not None, "no lock after a short loss")
    case.close(plant)


# divider stalled

async def pump_held(dut, plant, case, stalled, label):
    """Check that the pump is gated within two lock windows of a stall and stays off while it lasts."""
    gated = None
    for _ in range(2 * k.LOCK_WINDOW_CYCLES + 10):
        await FallingEdge(dut.ref_clk)
        if not int(dut.cp_en.value):
            gated = plant.tick
            break
    case.expect(gated is not None, f"{label}: pump still enabled two windows into the stall")
    case.figure("stall_gate_cycles", None if gated is None else gated - stalled - 1)
    held = plant.held_voltage()
    for _ in range(300):
        await FallingEdge(dut.ref_clk)
        if int(dut.cp_en.value):
            break
    case.expect(not int(dut.cp_en.value), f"{label}: pump enabled again with the divider stalled")
    case.expect(abs(plant.held_voltage() - held) < 1e-9, f"{label}: vctrl moved while the pump was gated")
    case.expect(bool(await read(dut, STATUS) & LOST_LOCK), f"{label}: the stall is not flagged in STATUS")


async def divider_stalled(dut, name, relock):
    case = Case(name)
    blocks = load_table("tt")
    plant = await lock_at(dut, blocks, 14, case)
    await write(dut, CTRL, RUN | (AUTO_RELOCK if relock else 0))
    await cycles(dut, 10)
    stalled = plant.tick
    plant.stalled = True
    cycle = await wait_status(dut, LOST_LOCK, 2 * k.LOCK_WINDOW_CYCLES + 10)
    case.expect(cycle is not None, "no loss of lock with the divider stalled")
    # from the first reference cycle without divider edges
    case.figure("lock_loss_detect_cycles", None if cycle is None else plant.tick - stalled - 1)
    status = await read(dut, STATUS)
    case.expect(not status & LOCK, "lock still shown with the divider stalled")
    await cycles(dut, 2)
    case.expect(int(dut.sel.value) == 0, "output still on the PLL clock after loss of lock")
    output_moved = first_tick(plant, stalled, "sel", 0)
    case.figure("lock_loss_output_cycles", None if output_moved is None else output_moved - stalled - 1)
    if relock:
        # every band counts zero, so the calibration fails and holds V_MID
        cycle = await wait_status(dut, FAILED, 2000)
        case.expect(cycle is not None, "recalibration with a stalled divider does not fail")
        plant.stalled = False
        await write(dut, STATUS, LOST_LOCK)
        await write(dut, CTRL, RUN | AUTO_RELOCK | RESTART)
        cycle = await wait_status(dut, LOCK, LOCK_LIMIT)
        case.expect(cycle is not None, "no lock after restart")
    else:
        await pump_held(dut, plant, case, stalled, "locked")
        await cycles(dut, 300)
        presets = [tick for tick, controls in plant.trace if tick >= stalled and controls["preset_en"]]
        case.expect(not presets, "recalibration started with auto-relock off")
        running = plant.tick
        plant.stalled = False
        cycle = await wait_status(dut, LOCK, LOCK_LIMIT)
        case.expect(cycle is not None, "no lock once the divider runs again")
        case.figure("lock_loss_recovery_cycles", None if cycle is None else plant.tick - running - 1)
        # the ring comes back fast, from the vctrl that the stall pumped up
        case.figure("pump_gates_to_relock", len([tick for tick in plant.gates if tick >= running]))
    await cycles(dut, 2)
    case.expect(int(dut.sel.value) == 1, "output not back on the PLL clock")
    status = await read(dut, STATUS)
    case.expect(bool(status & LOST_LOCK) != relock, "sticky loss-of-lock flag wrong after clearing")
    case.close(plant)


@cocotb.test()
async def divider_stalled_relock(dut):
    await divider_stalled(dut, "divider_stalled_relock", True)


@cocotb.test()
async def divider_stalled_no_relock(dut):
    await divider_stalled(dut, "divider_stalled_no_relock", False)


async def closed_before_lock(dut, blocks, ratio, case, auto_relock):
    """Start up at ratio and return the plant 100 cycles after the close, before lock."""
    plant = await start(dut, blocks)
    await write(dut, DIV, ratio // 2)
    await write(dut, CTRL, RUN | (AUTO_RELOCK if auto_relock else 0))
    closed = await wait_for_step(dut, Step.TRACK, 3000)
    case.expect(closed, "loop never closed")
    await cycles(dut, 100)
    case.expect(not await read(dut, STATUS) & LOCK, "lock shown 100 cycles after the close")
    return plant


@cocotb.test()
async def divider_stalled_before_lock(dut):
    """A stall during the pull-in with auto-relock off: pump gated and flagged, lock once it runs."""
    case = Case("divider_stalled_before_lock")
    blocks = load_table("tt")
    plant = await closed_before_lock(dut, blocks, 14, case, False)
    stalled = plant.tick
    plant.stalled = True
    await pump_held(dut, plant, case, stalled, "before lock")
    presets = [tick for tick, controls in plant.trace if tick >= stalled and controls["preset_en"]]
    case.expect(not presets, "recalibration started with auto-relock off")
    plant.stalled = False
    cycle = await wait_status(dut, LOCK, LOCK_LIMIT)
    case.expect(cycle is not None, "no lock once the divider runs again")
    await check_calibration(dut, blocks, 14, case, plant)
    case.close(plant)


@cocotb.test()
async def divider_overspeed_before_lock(dut):
    """A ring pushed above the divider's top speed during the pull-in: auto-relock recalibrates.

    The divider stops above 650 MHz, which the search at V_MID and the gain count at N = 10 stay
    below. A short stall holds UP, the ring passes the top speed and the divider stays stopped.
    """
    case = Case("divider_overspeed_before_lock")
    blocks = load_table("tt")
    ratio = 10
    plant = await closed_before_lock(dut, blocks, ratio, case, True)
    plant.divider_top = 650e6
    stalled = plant.tick
    plant.stalled = True
    await cycles(dut, 30)
    plant.stalled = False
    case.expect(plant.overspeed, "the ring did not pass the divider's top speed")
    restarted = await wait_for_step(dut, Step.HANDOVER, 2 * k.LOCK_WINDOW_CYCLES + 10)
    case.expect(restarted, "no restart two windows into the overspeed stall")
    case.figure("stall_restart_cycles", plant.tick - stalled - 1 if restarted else None)
    since = plant.tick
    cycle = await wait_status(dut, LOCK, LOCK_LIMIT)
    case.expect(cycle is not None, "no lock after the restart")
    await check_calibration(dut, blocks, ratio, case, plant, since)
    case.expect(bool(await read(dut, STATUS) & LOST_LOCK), "the stall is not flagged in STATUS")
    case.close(plant)


# a restart written during precharge is ignored

@cocotb.test()
async def restart_in_precharge(dut):
    case = Case("restart_in_precharge")
    blocks = load_table("tt")
    ratio = 20
    plant = await start(dut, blocks)
    await write(dut, DIV, ratio // 2)
    reached = await wait_for_step(dut, Step.PRECHARGE, 2 * k.BIAS_SETTLE_CYCLES)
    case.expect(reached, "precharge never started")
    await cycles(dut, 8)
    await write(dut, CTRL, RUN | AUTO_RELOCK | RESTART)
    cycle = await wait_status(dut, LOCK, LOCK_LIMIT)
    case.expect(cycle is not None, f"no lock at N = {ratio}")
    precharge = durations(plant, "ldo_pre", 1)[:1]
    case.expect(precharge == [k.PRECHARGE_CYCLES], f"precharge {precharge} cycles")
    handovers = [tick for tick, step, *_ in plant.steps if step == Step.HANDOVER]
    case.expect(not handovers, "the restart started a handover")
    await check_calibration(dut, blocks, ratio, case, plant)
    case.close(plant)


# reference gaps during calibration, too short for the watchdog

async def reference_gap(plant, missing):
    """Stop the reference from its next rising edge on for missing cycles, then let it run."""
    await FallingEdge(plant.dut.ref_clk)
    plant.ref_running = False
    await Timer(missing * PERIOD_PS, unit="ps")
    plant.ref_running = True


def steps_entered(plant, step):
    """Times the sequencer entered step."""
    log = [entry[1] for entry in plant.steps]
    return sum(1 for previous, now in zip([None] + log, log) if now == step and previous != step)


async def gap_in_count(dut, name, missing, count_step, late=False, **controls):
    """A gap of missing reference cycles in a count at N = 20, tt.

    The gap falls 20 cycles into the count. With late set, the reference comes back on the third
    edge before the count's end, the last edge whose FB cycles the count still holds, and a gap
    that only just trips the flag has it reach the sequencer after the count.
    """
    case = Case(name)
    blocks = load_table("tt")
    ratio = 20
    expected = calibration.emulate(blocks, ratio)
    plant = await start(dut, blocks)
    await write(dut, DIV, ratio // 2)
    reached = await wait_for_step(dut, count_step, 3000, **controls)
    case.expect(reached, f"count with {controls} never reached")
    if late:
        # stop while the timer reads 3
        while int(dut.u_sequencer.timer.value) > 4:
            await FallingEdge(dut.ref_clk)
    else:
        await cycles(dut, 20)
    await reference_gap(plant, missing)
    ended = plant.tick
    cycle = await wait_status(dut, LOCK, LOCK_LIMIT)
    case.expect(cycle is not None, f"no lock at N = {ratio} after the gap")
    await check_calibration(dut, blocks, ratio, case, plant)
    status = await read(dut, STATUS)
    case.expect(status & (REF_LOST | DONE) == REF_LOST | DONE, f"STATUS {status:#04x} after the gap")
    wanted = len(expected["band_counts"]) + 2 + 1
    counted = steps_entered(plant, Step.BAND_COUNT) + steps_entered(plant, Step.GAIN_COUNT)
    case.expect(counted == wanted, f"{counted} counts with one repeated, {wanted} wanted")
    if late:
        # The sunk count ends and the code is being worked out when the flag comes. Five missing
        # edges trip the flag at the FB phase that the plant has at that point.
        log = [entry[1] for entry in plant.steps if entry[0] >= ended]
        runs = [step for index, step in enumerate(log) if not index or log[index - 1] != step]
        case.expect(runs[:3] == [Step.GAIN_COUNT, Step.DIVIDE, Step.GAIN_SETTLE],
                    f"the flag did not repeat the count after it ended: steps {runs[:3]}")
    case.close(plant)


@cocotb.test()
async def reference_gap_band_count(dut):
    await gap_in_count(dut, "reference_gap_band_count", 8, Step.BAND_COUNT, band=1)


@cocotb.test()
async def reference_gap_sourced_count(dut):
    await gap_in_count(dut, "reference_gap_sourced_count", 8, Step.GAIN_COUNT, step=1)


@cocotb.test()
async def reference_gap_sunk_count(dut):
    await gap_in_count(dut, "reference_gap_sunk_count", 12, Step.GAIN_COUNT, step=2)


@cocotb.test()
async def reference_gap_sunk_count_end(dut):
    await gap_in_count(dut, "reference_gap_sunk_count_end", 5, Step.GAIN_COUNT, late=True, step=2)


# DIV written while locked, during calibration, and with illegal values

@cocotb.test()
async def div_written_locked(dut):
    case = Case("div_written_locked")
    blocks = load_table("tt")
    plant = await lock_at(dut, blocks, 20, case)
    await cycles(dut, 2)
    await FallingEdge(dut.ref_clk)
    dut.reg_addr.value = DIV
    dut.reg_wdata.value = 6
    dut.reg_we.value = 1
    await FallingEdge(dut.ref_clk)
    written = plant.tick
    dut.reg_we.value = 0
    status = await read(dut, STATUS)
    case.expect(not status & LOCK, "lock still shown on the cycle after the DIV write")
    case.expect(int(dut.sel.value) == 0, "output still on the PLL clock on the cycle after the DIV write")
    case.expect(int(dut.m.value) == 10, "M changed before the output moved to the reference")
    cycle = await wait_status(dut, LOCK, LOCK_LIMIT)
    case.expect(cycle is not None, "no lock at N = 12 after the DIV write")
    await check_calibration(dut, blocks, 12, case, plant, written)
    case.expect(int(dut.m.value) == 6, f"M is {int(dut.m.value)} after the DIV write")

    # illegal values are refused and the old M kept, with no restart
    since = plant.tick
    for value in (11, 4, 0, 0x16):
        await write(dut, DIV, value)
        status = await read(dut, STATUS)
        case.expect(bool(status & REFUSED), f"DIV = {value} not flagged")
        case.expect(await read(dut, DIV) == 6, f"DIV = {value} changed the register")
        await write(dut, STATUS, REFUSED)
        case.expect(not await read(dut, STATUS) & REFUSED, "refused flag does not clear")
    await cycles(dut, 300)
    case.expect(bool(await read(dut, STATUS) & LOCK), "lock lost after refused writes")
    presets = [tick for tick, controls in plant.trace if tick >= since and controls["preset_en"]]
    case.expect(not presets, "a refused write restarted the calibration")
    case.close(plant)


@cocotb.test()
async def div_written_calibrating(dut):
    case = Case("div_written_calibrating")
    blocks = load_table("ss")
    plant = await start(dut, blocks)
    for _ in range(3000):
        await FallingEdge(dut.ref_clk)
        if int(dut.step.value):
            break
    case.expect(int(dut.step.value) != 0, "gain count never started")
    await write(dut, DIV, 7)
    case.expect(await read(dut, DIV) == 7, "DIV does not read back")
    # the write is held until this calibration closes, so the recalibration is judged from the
    # end of its gain count
    for _ in range(2 * (k.GAIN_SETTLE_CYCLES + k.GAIN_COUNT_CYCLES) + 40):
        await FallingEdge(dut.ref_clk)
        if not int(dut.step.value):
            break
    case.expect(int(dut.step.value) == 0, "the gain count never ends after the DIV write")
    since = plant.tick
    seen_lock_at = []
    for _ in range(LOCK_LIMIT):
        await FallingEdge(dut.ref_clk)
        if await read(dut, STATUS) & LOCK:
            seen_lock_at.append(int(dut.m.value))
            break
    case.expect(seen_lock_at == [7], f"lock seen with M = {seen_lock_at}, only M = 7 wanted")
    await check_calibration(dut, blocks, 14, case, plant, since)
    case.close(plant)


# band and code overrides, held until a restart

def covering_neighbour(blocks, band, ratio):
    target = ratio * k.F_REF
    vctrl = blocks["ring"]["vctrl_v"]
    for neighbour in (band - 1, band + 1):
        if k.BAND_MIN <= neighbour <= k.BAND_MAX:
            row = blocks["ring"]["freq_hz"][neighbour]
            low = np.interp(0.80, vctrl, row)
            high = np.interp(1.10, vctrl, row)
            if low < target < high:
                return neighbour
    return None


@cocotb.test()
async def overrides(dut):
    case = Case("overrides")
    blocks = load_table("tt")
    ratio = 14
    expected = calibration.emulate(blocks, ratio)
    forced_band = covering_neighbour(blocks, expected["band"], ratio)
    case.expect(forced_band is not None, "no neighbouring band covers the target")
    forced_band = expected["band"] if forced_band is None else forced_band
    plant = await lock_at(dut, blocks, ratio, case)

    # held: the running loop does not change
    since = plant.tick
    await write(dut, BAND, 0x80 | forced_band)
    await write(dut, CODE, 0x80 | 20)
    case.expect(await read(dut, BAND) == 0x80 | forced_band, "BAND does not read back")
    case.expect(await read(dut, CODE) == 0x80 | 20, "CODE does not read back")
    await cycles(dut, 300)
    case.expect(int(dut.band.value) == expected["band"] and int(dut.code.value) == expected["code"],
                "override changed the running loop before a restart")
    case.expect(bool(await read(dut, STATUS) & LOCK), "lock lost before the restart")
    presets = [tick for tick, controls in plant.trace if tick >= since and controls["preset_en"]]
    case.expect(not presets, "an override write restarted the calibration")

    # restart: the forced band is the only one counted, the forced code drives the pump
    since = plant.tick
    await write(dut, CTRL, AUTO_RELOCK | RESTART)
    cycle = await wait_status(dut, LOCK, LOCK_LIMIT)
    case.expect(cycle is not None, f"no lock in forced band {forced_band}")
    bands = {controls["band"] for tick, controls in plant.trace if tick > since + k.HANDOVER_CYCLES}
    case.expect(bands == {forced_band}, f"bands {bands} driven with band {forced_band} forced")
    cal = await read(dut, CAL)
    case.expect(cal >> 5 == forced_band, f"CAL band {cal >> 5} with band {forced_band} forced")
    case.expect(int(dut.code.value) == 20, f"pump code {int(dut.code.value)} with code 20 forced")

    # overrides off: back to the emulated band and code
    since = plant.tick
    await write(dut, BAND, 0)
    await write(dut, CODE, 0)
    await write(dut, CTRL, AUTO_RELOCK | RESTART)
    await cycles(dut, 3)
    cycle = await wait_status(dut, LOCK, LOCK_LIMIT)
    case.expect(cycle is not None, "no lock with the overrides cleared")
    await check_calibration(dut, blocks, ratio, case, plant, since)
    case.expect(int(dut.code.value) == expected["code"], "pump code not the calibrated one")
    case.close(plant)


# reference bypass and power-down

@cocotb.test()
async def bypass(dut):
    case = Case("bypass")
    blocks = load_table("tt")
    plant = await lock_at(dut, blocks, 10, case)
    await cycles(dut, 2)
    case.expect(int(dut.sel.value) == 1, "not on the PLL clock before bypass")
    await write(dut, CTRL, BYPASS | AUTO_RELOCK)
    written = plant.tick
    await cycles(dut, 1)
    case.expect(int(dut.sel.value) == 0, "output not on the reference in bypass")
    moved = first_tick(plant, written, "sel", 0)
    case.figure("bypass_entry_cycles", None if moved is None else moved - written)
    await cycles(dut, 1000)
    case.expect(int(dut.sel.value) == 0 and int(dut.out_en.value) == 1, "bypass output not the reference")
    case.expect(int(dut.cp_en.value) == 1 and bool(await read(dut, STATUS) & LOCK),
                "core stopped or lost lock in bypass")
    await write(dut, CTRL, RUN | AUTO_RELOCK)
    written = plant.tick
    await cycles(dut, 2)
    case.expect(int(dut.sel.value) == 1, "output not back on the PLL clock after bypass")
    moved = first_tick(plant, written, "sel", 1)
    case.figure("bypass_exit_cycles", None if moved is None else moved - written)

    # a start-up in bypass locks the core but keeps the output on the reference
    since = plant.tick
    await write(dut, DIV, 8)
    await write(dut, CTRL, BYPASS | AUTO_RELOCK)
    cycle = await wait_status(dut, LOCK, LOCK_LIMIT)
    case.expect(cycle is not None, "no lock at N = 16 in bypass")
    selected = [tick for tick, controls in plant.trace if tick > since and controls["sel"]]
    case.expect(not selected, "PLL clock selected in bypass")
    case.close(plant)


@cocotb.test()
async def power_down(dut):
    case = Case("power_down")
    blocks = load_table("ff")
    plant = await lock_at(dut, blocks, 16, case)
    await cycles(dut, 2)
    since = plant.tick
    await write(dut, CTRL, POWER_DOWN | AUTO_RELOCK)
    written = plant.tick
    await cycles(dut, 3 * k.HANDOVER_CYCLES)
    trace = [(tick, controls) for tick, controls in plant.trace if tick >= since]
    sel_low = next((tick for tick, controls in trace if not controls["sel"]), None)
    gated = next((tick for tick, controls in trace if not controls["out_en"]), None)
    off = next((tick for tick, controls in trace if controls["pd"]), None)
    case.figure("power_down_cycles", None if off is None else off - written)
    case.expect(None not in (sel_low, gated, off), f"power-down steps missing: {sel_low} {gated} {off}")
    if None not in (sel_low, gated, off):
        case.expect(sel_low < gated < off, f"SEL low at {sel_low}, OUT_EN low at {gated}, PD at {off}")
        case.expect(gated - sel_low >= 4, "output gated before it had moved to the reference")
    case.expect(int(dut.pd.value) == 1 and not int(dut.ring_en.value) and not int(dut.cp_en.value)
                and not int(dut.preset_en.value) and not int(dut.ldo_pre.value), "blocks left on")
    await cycles(dut, 200)
    case.expect(plant.last_rate == 0.0, "divider edges in power-down")

    # power-down, then bypass: start-up with the output on the reference
    since = plant.tick
    await write(dut, CTRL, BYPASS | AUTO_RELOCK)
    await cycles(dut, 4)
    case.expect(int(dut.pd.value) == 0 and int(dut.out_en.value) == 1 and int(dut.sel.value) == 0,
                "bypass after power-down does not carry the reference")
    cycle = await wait_status(dut, LOCK, LOCK_LIMIT)
    case.expect(cycle is not None, "no lock after power-down")
    await write(dut, CTRL, RUN | AUTO_RELOCK)
    await cycles(dut, 3)
    case.expect(int(dut.sel.value) == 1, "output not on the PLL clock in run")
    case.close(plant)


# lock and loss-of-lock tolerances, with the divider held at exact rates

@cocotb.test()
async def lock_rule(dut):
    case = Case("lock_rule")
    plant = await start(dut, load_table("tt"))
    await write(dut, DIV, 7)
    for _ in range(3000):
        await FallingEdge(dut.ref_clk)
        if int(dut.cp_en.value):
            break
    case.expect(int(dut.cp_en.value) == 1, "loop never closed")
    window = k.LOCK_WINDOW_CYCLES
    lock_wait = (k.LOCK_WINDOWS + 2) * window

    # two edges too many in every window: never lock
    plant.forced_rate = (window + k.LOCK_TOLERANCE + 1) / window
    case.expect(await wait_status(dut, LOCK, lock_wait) is None, "lock with windows 2 edges off")

    # one edge off: lock within the windows needed
    plant.forced_rate = (window + k.LOCK_TOLERANCE) / window
    cycle = await wait_status(dut, LOCK, lock_wait)
    case.expect(cycle is not None and cycle >= (k.LOCK_WINDOWS - 1) * window,
                f"lock after {cycle} cycles with windows 1 edge off")

    # four edges off keeps lock, five loses it
    plant.forced_rate = (window + k.UNLOCK_TOLERANCE) / window
    await cycles(dut, 3 * window)
    case.expect(await read(dut, STATUS) & (LOCK | LOST_LOCK) == LOCK, "lock lost with windows 4 edges off")
    await write(dut, CTRL, RUN)
    short = plant.tick
    plant.forced_rate = (window - k.UNLOCK_TOLERANCE - 1) / window
    cycle = await wait_status(dut, LOST_LOCK, 2 * window + 4)
    case.expect(cycle is not None, "lock kept with windows 5 edges short")
    case.figure("lock_loss_detect_cycles", None if cycle is None else plant.tick - short - 1)
    case.expect(not await read(dut, STATUS) & LOCK, "lock shown after loss of lock")
    case.close(plant)


@cocotb.test()
async def power_down_in_handover(dut):
    case = Case("power_down_in_handover")
    plant = await lock_at(dut, load_table("tt"), 14, case)
    since = plant.tick
    await write(dut, DIV, 6)
    await write(dut, CTRL, POWER_DOWN | AUTO_RELOCK)
    await cycles(dut, 3 * k.HANDOVER_CYCLES)
    trace = [controls for tick, controls in plant.trace if tick > since]
    case.expect(int(dut.pd.value) == 1, "not powered down after a power-down during a handover")
    case.expect(not any(controls["preset_en"] for controls in trace), "recalibration started on the way down")
    case.expect(all(controls["m"] == 7 for controls in trace), "M changed on the way down")
    case.close(plant)


# a ring whose gain varies across the window (DR-10)

@cocotb.test()
async def gain_curvature(dut):
    case = Case("gain_curvature")
    tt = load_table("tt")
    blocks = scaled_table(tt, lambda band, v, f: f * (1 + 0.8 * (v - k.V_MID) ** 2 + 0.4 * (v - k.V_MID)))
    vctrl = np.asarray(blocks["ring"]["vctrl_v"])
    gains = np.diff(blocks["ring"]["freq_hz"][3]) / np.diff(vctrl)
    case.expect(gains.max() / gains.min() > 1.15, f"gain spread only {gains.max() / gains.min():.2f}")
    plant = await lock_at(dut, blocks, 16, case)
    await check_calibration(dut, blocks, 16, case, plant)
    case.close(plant)


# register block

@cocotb.test()
async def registers(dut):
    case = Case("registers")
    plant = await start(dut, load_table("tt"))
    resets = {CTRL: AUTO_RELOCK | (1 << 4), DIV: k.M_MAX, BAND: 0, CODE: 0, GAIN: k.GAIN_NOMINAL, 7: 0}
    for address, value in resets.items():
        got = await read(dut, address)
        case.expect(got == value, f"register {address} reads {got:#04x} after reset, {value:#04x} wanted")
    status = await read(dut, STATUS)
    case.expect(status == BUSY, f"STATUS {status:#04x} after reset")

    await write(dut, GAIN, 40)
    case.expect(await read(dut, GAIN) == 40, "GAIN does not read back")
    await write(dut, CTRL, 0x03 | AUTO_RELOCK)
    case.expect(await read(dut, CTRL) & 0x0f == AUTO_RELOCK, "mode 3 accepted")
    case.expect(bool(await read(dut, STATUS) & REFUSED), "mode 3 not flagged")
    await write(dut, STATUS, REFUSED)
    await write(dut, CODE, 0x80)
    case.expect(await read(dut, CODE) == 0, "CODE override with code 0 accepted")
    case.expect(bool(await read(dut, STATUS) & REFUSED), "CODE override with code 0 not flagged")
    await write(dut, CAL, 0xff)
    case.expect(await read(dut, CAL) == 0, "CAL is writable")
    case.close(plant)
