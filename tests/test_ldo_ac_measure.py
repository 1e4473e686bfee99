import math
import re
from pathlib import Path

import numpy as np
import pytest

from ngspice_batch import run_batch
from scipy.optimize import brentq

MEASURE = Path(__file__).resolve().parents[1] / "benches" / "ldo_ac_measure.inc"
VCTRL = 0.95
R1 = 10e3
R2 = 1e3
LOAD = 1e-3
RING_CAP = 2e-12
RING_HZ = 700e6
ON = dict(gain1=10.0, gain2=100.0, pole1=1e5, pole2=4e7, beta=0.5)
OFF = dict(gain1=10.0, gain2=100.0, pole1=1e5, pole2=2e8, beta=0.5)
PRE = dict(gain1=20.0, gain2=100.0, pole1=1e5, pole2=5e7, beta=0.4)


class Regulator:
    """Two-stage behavioural regulator, with the ring's load on its output when running."""

    def __init__(self, gain1, gain2, pole1, pole2, beta, ring=False):
        self.gain1, self.gain2, self.pole1, self.pole2, self.beta = gain1, gain2, pole1, pole2, beta
        self.c2 = 1 / (2 * math.pi * R2 * pole2)
        self.ring = ring
        gain = gain1 * gain2
        # Average VREG with the running ring's current drawn from it, as the transient sees it
        self.vreg = (gain * VCTRL - R2 * LOAD) / (1 + gain * beta) if ring else gain * VCTRL / (1 + gain * beta)
        self.ring_load = self.vreg / LOAD

    def forward(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        admittance = 1 / R2 + s * self.c2
        if self.ring:
            admittance = admittance + s * RING_CAP + 1 / self.ring_load
        return self.gain1 / (1 + s / (2 * math.pi * self.pole1)) * self.gain2 / R2 / admittance

    def loop(self, frequency):
        return self.forward(frequency) * self.beta

    def closed(self, frequency):
        return self.forward(frequency) / (1 + self.loop(frequency))

    def margin(self):
        crossing = brentq(lambda f: abs(self.loop(f)) - 1, 1e3, 3e9)
        phase = np.unwrap(np.angle(self.loop(np.geomspace(1e3, crossing, 2000))))[-1]
        return 180 + math.degrees(phase), crossing

    def peaking_db(self):
        grid = np.geomspace(1e3, 3e9, 20000)
        gain_db = 20 * np.log10(abs(self.closed(grid)))
        return gain_db.max() - gain_db[0]

    def phase_deg(self, frequency):
        grid = np.geomspace(1e3, frequency, 2000)
        phase = np.unwrap(np.angle(self.closed(grid)))
        return math.degrees(phase[-1] - phase[0])


def regulator_subckt():
    return f""".subckt ldo_behavioural vctrl vreg gain1=10 gain2=100 c1=1p c2=1p beta=0.5
g1_behavioural 0 x vctrl fb {{gain1/{R1}}}
r1 x 0 {R1}
c1 x 0 {{c1}}
g2_behavioural 0 vreg x 0 {{gain2/{R2}}}
r2 vreg 0 {R2}
c2 vreg 0 {{c2}}
efb_behavioural fbx 0 vreg 0 {{beta}}
rfb fbx fb 1k
.ends
"""


def instance(name, ctrl, reg, values):
    c1 = 1 / (2 * math.pi * R1 * values["pole1"])
    c2 = 1 / (2 * math.pi * R2 * values["pole2"])
    return (f"{name} {ctrl} {reg} ldo_behavioural gain1={values['gain1']} gain2={values['gain2']}"
            f" c1={c1:.6e} c2={c2:.6e} beta={values['beta']}")


def run_deck(tmp_path, on=ON, off=OFF, pre=PRE, edges=True):
    clock = "0.5 + 0.5 * sin(2 * pi * v(phase))" if edges else "0.2"
    deck = f"""regulator AC measurement test with behavioural regulators
{regulator_subckt()}
* ring running
vctrl_on ctrl_on_source 0 dc {VCTRL} ac 0
rctrl_on ctrl_on_source vctrl_on 1k
{instance("xldo_on", "vctrl_on", "vreg_on", on)}
vring_meter vreg_on vreg_ring 0
cring vreg_ring 0 {RING_CAP}
bring_behavioural vreg_ring 0 I = time > 1n ? {LOAD} : 0
rring vreg_on 0 1e9
ifb_on 0 xldo_on.fb dc 0 ac 0
ireg_on 0 vreg_on dc 0 ac 0
bphase_behavioural 0 phase I = {RING_HZ * 1e-9}
cphase phase 0 1n
rphase phase 0 1e15
.ic v(phase)=0
bring_out_behavioural ring_out 0 V = {clock}

* ring off
vctrl_off ctrl_off_source 0 dc {VCTRL} ac 0
rctrl_off ctrl_off_source vctrl_off 1k
{instance("xldo_off", "vctrl_off", "vreg_off", off)}
ifb_off 0 xldo_off.fb dc 0 ac 0
ireg_off 0 vreg_off dc 0 ac 0

* precharge
vctrl_pre ctrl_pre_source 0 dc {VCTRL} ac 0
rctrl_pre ctrl_pre_source vctrl_pre 1k
{instance("xldo_pre", "vctrl_pre", "vreg_pre", pre)}
ifb_pre 0 xldo_pre.fb dc 0 ac 0
ireg_pre 0 vreg_pre dc 0 ac 0
.option method=trap reltol=1e-6
.include {MEASURE}
.end
"""
    return run_batch(tmp_path, "ldo_ac_test.sp", deck)


def test_ring_load_and_frequency(tmp_path):
    figures, _ = run_deck(tmp_path)
    running = Regulator(**ON, ring=True)
    assert figures["ring_current_ma"] == pytest.approx(LOAD * 1e3, rel=1e-3)
    assert figures["ring_load_ohm"] == pytest.approx(running.ring_load, rel=1e-3)
    assert figures["ring_mhz"] == pytest.approx(RING_HZ / 1e6, rel=1e-3)
    assert figures["ring_cap_pf"] == pytest.approx(RING_CAP * 1e12, rel=1e-3)


def test_known_margins_and_crossings(tmp_path):
    figures, _ = run_deck(tmp_path)
    for name, values, ring in (("on", ON, True), ("off", OFF, False), ("pre", PRE, False)):
        margin, crossing = Regulator(**values, ring=ring).margin()
        assert figures[f"pm_{name}_deg"] == pytest.approx(margin, abs=0.3), name
        assert figures[f"fc_{name}_mhz"] == pytest.approx(crossing / 1e6, rel=0.01), name
    assert figures["loop_dc_off_db"] == pytest.approx(20 * math.log10(1000 * 0.5), abs=0.01)


def test_margin_follows_each_regulator(tmp_path):
    figures, _ = run_deck(tmp_path, off=PRE, pre=OFF)
    assert figures["pm_off_deg"] == pytest.approx(Regulator(**PRE).margin()[0], abs=0.3)
    assert figures["pm_pre_deg"] == pytest.approx(Regulator(**OFF).margin()[0], abs=0.3)


def test_known_peaking_and_phase(tmp_path):
    figures, _ = run_deck(tmp_path)
    running = Regulator(**ON, ring=True)
    assert figures["peak_on_db"] == pytest.approx(running.peaking_db(), abs=0.05)
    assert figures["peak_off_db"] == pytest.approx(Regulator(**OFF).peaking_db(), abs=0.05)
    assert figures["peak_pre_db"] == pytest.approx(Regulator(**PRE).peaking_db(), abs=0.05)
    assert figures["phase_3m25_deg"] == pytest.approx(running.phase_deg(3.25e6), abs=0.3)
    assert figures["gain_dc"] == pytest.approx(abs(running.closed(1e3)), rel=1e-3)


def test_clock_without_edges_fails(tmp_path):
    figures, output = run_deck(tmp_path, edges=False)
    assert re.search(r"meas.*fail|out of interval", output, re.IGNORECASE)


def test_loop_without_crossing_fails(tmp_path):
    figures, output = run_deck(tmp_path, off=dict(OFF, gain1=0.01))
    assert re.search(r"meas.*fail|out of interval", output, re.IGNORECASE)
    assert "pm_off_deg" not in figures
