"""Behavioural plant of the logic bench: ring, divider, preset, pump and filter from a block table."""

import math

import numpy as np
from cocotb.triggers import ReadOnly, Timer

from pllmodel import calibration
from pllmodel import constants as k

PERIOD_PS = round(1e12 / k.F_REF)
PERIOD = PERIOD_PS * 1e-12
HANDOVER_ALLOWED = 4

CONTROLS = ("pd", "cp_en", "code", "preset_en", "tap", "step", "ldo_pre", "ring_en", "band", "m",
            "sel", "out_en")

# sequencer steps whose counts the plant aligns the divider to, and the edge counter's delay in
# reference cycles (two synchroniser flops and the decoded count's register)
BAND_SETTLE = 3
GAIN_SETTLE = 7
COUNTER_DELAY = 3


def scaled_table(blocks, transform):
    """A copy of a block table with every ring frequency passed through transform(band, vctrl, f)."""
    copy = dict(blocks)
    ring = dict(blocks["ring"])
    vctrl = np.asarray(ring["vctrl_v"], dtype=float)
    ring["freq_hz"] = [[float(transform(band, v, f)) for v, f in zip(vctrl, row)]
                       for band, row in enumerate(blocks["ring"]["freq_hz"])]
    copy["ring"] = ring
    return copy


def divider_ratio(controls):
    """N = 2M from the controls, or 0 while M is unknown or zero."""
    return 2 * controls["m"] if controls["m"] else 0


class Plant:
    """Turns the logic's controls into FB edges, once a reference cycle, and checks the mode rules.

    The divider's phase is set to zero COUNTER_DELAY reference cycles before every count window
    opens, so that each window holds floor(cycles * f / (N f_ref)) edges, the count that
    calibration.emulate takes. Outside those instants the phase runs on freely. After CP_EN the
    loop is a per-cycle phase-domain step: pump charge from the code and the phase error into R,
    C1 and C2, and the frequency from the table. The detector keeps its phase error while the pump
    is gated and the core is powered, because the core's CP_EN reaches the pump alone, not the PFD.

    The logic sees FB's rising and falling edges earlier than the loop does, by leads (rise, fall)
    in ps: the routed netlist's delay from a REF edge to the watchdog's samples on that edge of FB,
    less FB's own clock latency to them (tests/cases/logic_delays.json). A sample in the zero-delay
    RTL then sees a count that changed at the REF edge when a routed one would. The loop's phase
    and its detector are not moved.
    """

    def __init__(self, dut, blocks, leads_ps=(0, 0)):
        self.dut = dut
        self.set_table(blocks)
        self.vctrl = 0.0
        self.vc1 = 0.0
        self.phase = 0.0
        self.leads = tuple(lead / PERIOD_PS for lead in leads_ps)
        self.emitted = 0.0
        self.fb_level = 0
        self.ref_running = True
        self.ref_count = 0
        self.pfd_offset = None
        self.stalled = False
        self.divider_top = None
        self.overspeed = False
        self.forced_rate = None
        self.in_reset = False
        self.tick = 0
        self.previous = None
        self.sel_low_ticks = 10 ** 6
        self.violations = []
        self.trace = []
        self.last_rate = 0.0
        self.fb_edges = 0

    def set_table(self, blocks):
        self.blocks = blocks
        self.table = calibration.read_blocks(blocks)
        pump = blocks["pump"]
        self.pump_vout = np.asarray(pump["vout_v"], dtype=float)
        self.pump_codes = np.asarray(pump["code"], dtype=float)
        self.pump_up = np.asarray(pump["up_a"], dtype=float)
        self.pump_down = np.asarray(pump["down_a"], dtype=float)
        self.r = float(blocks["filter"]["r_ohm"])
        self.c1 = float(blocks["filter"]["c1_f"])
        self.c2 = float(blocks["filter"]["c2_f"])

    # pump current of a code at the output voltage, interpolated in the table
    def pump_current(self, currents, code, vout):
        if code <= 0:
            return 0.0
        by_code = [np.interp(vout, self.pump_vout, row) for row in currents]
        return float(np.interp(code, self.pump_codes, by_code))

    def held_voltage(self):
        """The filter's charge as a voltage over C1 and C2, moved only by the pump and the preset."""
        return (self.c1 * self.vc1 + self.c2 * self.vctrl) / (self.c1 + self.c2)

    def frequency(self, band, vctrl):
        return calibration.ring_frequency(self.table, band, vctrl)

    def read_controls(self):
        values = {}
        for name in CONTROLS:
            signal = getattr(self.dut, name).value
            values[name] = int(signal) if signal.is_resolvable else None
        return values

    def preset_voltage(self, controls):
        tap = min(controls["tap"], k.TAP_COUNT - 1)
        if controls["step"] == 1:
            return self.table["source"][tap]
        if controls["step"] == 2:
            return self.table["sink"][tap]
        return self.table["tap"][tap]

    # mode rules, checked on every reference edge
    def check(self, controls):
        previous = self.previous
        if any(value is None for value in controls.values()):
            self.violate(f"unknown control {controls}")
            return
        if controls["sel"] and not (controls["ring_en"] and not controls["pd"] and
                                    controls["out_en"] and not controls["preset_en"]):
            self.violate(f"SEL high with the loop not running: {controls}")
        if previous is not None and not self.in_reset:
            changed = []
            if controls["band"] != previous["band"]:
                changed.append("BAND")
            if controls["m"] != previous["m"]:
                changed.append("M")
            if controls["preset_en"] and not previous["preset_en"]:
                changed.append("PRESET_EN rise")
            if previous["ring_en"] and not controls["ring_en"]:
                changed.append("RING_EN fall")
            if controls["pd"] and not previous["pd"]:
                changed.append("PD rise")
                if previous["out_en"]:
                    self.violate("PD rose while the output was still enabled")
            if changed and self.sel_low_ticks < HANDOVER_ALLOWED:
                self.violate(f"{', '.join(changed)} only {self.sel_low_ticks} cycles after SEL fell")
        self.sel_low_ticks = 0 if controls["sel"] else self.sel_low_ticks + 1

    def violate(self, message):
        self.violations.append(f"cycle {self.tick}: {message}")

    def aligned_now(self):
        state = self.dut.u_sequencer.state.value
        timer = self.dut.u_sequencer.timer.value
        if not (state.is_resolvable and timer.is_resolvable):
            return False
        return int(state) in (BAND_SETTLE, GAIN_SETTLE) and int(timer) == COUNTER_DELAY - 1

    # one reference cycle of ring, preset, pump and filter
    def advance(self, controls):
        powered = not controls["pd"] and controls["ring_en"]
        band = controls["band"]
        ratio = divider_ratio(controls)
        charge = 0.0

        if controls["preset_en"]:
            self.vctrl = self.vc1 = float(self.preset_voltage(controls))
            self.pfd_offset = None
        elif controls["cp_en"] and powered:
            code = controls["code"]
            if self.pfd_offset is None:
                self.pfd_offset = math.floor(self.ref_count - self.phase)
            if self.stalled or self.overspeed:
                charge = self.pump_current(self.pump_up, code, self.vctrl) * PERIOD
            elif not self.ref_running:
                charge = -self.pump_current(self.pump_down, code, self.vctrl) * PERIOD
            else:
                error = self.ref_count - self.phase - self.pfd_offset
                while error >= 1:
                    self.pfd_offset += 1
                    error -= 1
                while error <= -1:
                    self.pfd_offset -= 1
                    error += 1
                currents = self.pump_up if error > 0 else self.pump_down
                charge = self.pump_current(currents, code, self.vctrl) * error * PERIOD
        elif not powered:
            self.pfd_offset = None

        # filter: the charge lands on C2, then the two capacitors share it through R
        total = self.c1 + self.c2
        vctrl = self.vctrl + charge / self.c2
        average = (self.c1 * self.vc1 + self.c2 * vctrl) / total
        difference = vctrl - self.vc1
        tau = self.r * self.c1 * self.c2 / total
        decay = math.exp(-PERIOD / tau)
        self.vctrl = min(max(average + difference * self.c1 / total * decay, 0.0), 1.8)
        self.vc1 = min(max(average - difference * self.c2 / total * decay, 0.0), 1.8)

        if not powered or ratio == 0:
            self.overspeed = False
            self.last_rate = 0.0
            return 0.0
        if self.forced_rate is not None and not controls["preset_en"]:
            self.last_rate = self.forced_rate
            return self.forced_rate
        frequency = self.frequency(band, average)
        slope = (self.frequency(band, average + 1e-3) - self.frequency(band, average - 1e-3)) / 2e-3
        cycles = frequency * PERIOD + slope * difference * self.c1 / total * tau * (1 - decay)

        # a ring above the divider's top speed stalls it, and the PFD then holds UP
        self.overspeed = self.divider_top is not None and cycles > self.divider_top * PERIOD
        self.last_rate = 0.0 if self.overspeed else max(cycles, 0.0) / ratio
        return self.last_rate

    def events(self, advance, ratio):
        """FB transitions within the coming cycle, as (offset in ps, level).

        FB rises at each whole divider phase and falls one counter clock (2/N of a period) later,
        as divcnt makes it. Each edge is driven its lead ahead of the loop's phase, at this cycle's
        rate. An edge is known by its phase, and every edge after the last one driven is driven
        once, so that none is lost or doubled when the rate or the lead moves an edge across a
        cycle's end.
        """
        start = self.phase
        self.phase += advance
        if advance <= 0:
            return []
        rise, fall = (lead * advance for lead in self.leads)
        high = 2 / ratio if ratio else 0.5
        due = []
        for whole in range(math.floor(self.emitted - high), math.floor(self.phase + max(rise, fall)) + 1):
            for point, level, lead in ((whole, 1, rise), (whole + high, 0, fall)):
                if point > self.emitted and point - lead <= self.phase:
                    due.append((point, level, lead))
        due.sort()
        if due:
            self.emitted = due[-1][0]
        if self.stalled:
            return []
        found = []
        for point, level, lead in due:
            offset = round((point - lead - start) / advance * PERIOD_PS)
            found.append((min(max(offset, 1), PERIOD_PS - 1), level))
        return found

    async def run(self):
        dut = self.dut
        while True:
            if self.ref_running:
                dut.ref_clk.value = 1
                self.ref_count += 1
            await ReadOnly()
            controls = self.read_controls()
            self.check(controls)
            if controls != self.previous:
                self.trace.append((self.tick, controls))
            self.previous = controls
            align = self.aligned_now()
            advance = self.advance(controls) if None not in controls.values() else 0.0
            if align:
                # the divider's phase as the logic sees its rising edges
                self.phase = 1e-9 - self.leads[0] * advance
                self.emitted = 1e-9
            plan = self.events(advance, divider_ratio(controls))
            if self.ref_running:
                plan.append((PERIOD_PS // 2, None))
            plan.sort(key=lambda item: item[0])
            elapsed = 0
            for offset, level in plan:
                if offset > elapsed:
                    await Timer(offset - elapsed, unit="ps")
                    elapsed = offset
                elif elapsed == 0:
                    await Timer(1, unit="ps")
                    elapsed = 1
                if level is None:
                    dut.ref_clk.value = 0
                elif level != self.fb_level:
                    self.fb_level = level
                    self.fb_edges += level
                    dut.fb.value = level
            await Timer(PERIOD_PS - elapsed, unit="ps")
            self.tick += 1
