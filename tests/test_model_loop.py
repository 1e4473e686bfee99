import copy
import json
from pathlib import Path

import numpy as np
import pytest

from pllmodel import loop as loops
from pllmodel import table
from pllmodel.loop import Loop
from pllmodel.regulator import Regulator, fit_rational

SYNTHETIC = Path(__file__).parent / "cases" / "blocks_synthetic.json"


def second_order(**changes):
    values = dict(ratio=20, icp=14e-6, kvco=1.9e9, r=12.4e3, c1=40e-12, c2=0.0, sampling=False)
    values.update(changes)
    return Loop(**values)


def test_second_order_bandwidth_and_margin():
    loop = second_order()
    a = loop.icp * loop.kvco / (loop.ratio * loop.c1)
    tau = loop.r * loop.c1
    # |G| = a sqrt(1 + w^2 tau^2) / w^2 = 1
    omega = np.sqrt((a * a * tau * tau + np.sqrt(a ** 4 * tau ** 4 + 4 * a * a)) / 2)
    assert loop.bandwidth() == pytest.approx(omega / (2 * np.pi), rel=1e-6)
    assert loop.phase_margin() == pytest.approx(np.degrees(np.arctan(omega * tau)), abs=1e-4)


def test_third_order_at_the_optimum_crossover():
    r, c1, c2, kvco, ratio = 12.4e3, 40e-12, 0.67e-12, 1.9e9, 20
    tau_zero = r * c1
    tau_pole = r * c1 * c2 / (c1 + c2)
    omega = 1 / np.sqrt(tau_zero * tau_pole)
    # Icp that puts |G| = 1 at the geometric mean of zero and pole
    icp = (ratio * (c1 + c2) * omega ** 2 * np.sqrt(1 + (omega * tau_pole) ** 2)
           / (kvco * np.sqrt(1 + (omega * tau_zero) ** 2)))
    loop = Loop(ratio=ratio, icp=icp, kvco=kvco, r=r, c1=c1, c2=c2, sampling=False)
    assert loop.bandwidth() == pytest.approx(omega / (2 * np.pi), rel=1e-6)
    margin = np.degrees(np.arctan(np.sqrt(tau_zero / tau_pole)) - np.arctan(np.sqrt(tau_pole / tau_zero)))
    assert loop.phase_margin() == pytest.approx(margin, abs=1e-4)
    # the same margin from C1 / C2 alone: atan((b - 1) / (2 sqrt(b))), b = 1 + C1 / C2
    b = 1 + c1 / c2
    assert margin == pytest.approx(np.degrees(np.arctan((b - 1) / (2 * np.sqrt(b)))), abs=1e-9)


def test_third_order_against_the_cubic():
    loop = Loop(ratio=12, icp=20e-6, kvco=1.5e9, r=12.4e3, c1=40e-12, c2=0.67e-12, sampling=False)
    gain = loop.icp * loop.kvco / (loop.ratio * (loop.c1 + loop.c2))
    tau_zero = loop.r * loop.c1
    tau_pole = loop.r * loop.c1 * loop.c2 / (loop.c1 + loop.c2)
    # |G| = 1: tau_p^2 x^3 + x^2 - gain^2 tau_z^2 x - gain^2 = 0 with x = w^2
    roots = np.roots([tau_pole ** 2, 1, -gain ** 2 * tau_zero ** 2, -gain ** 2])
    omega = np.sqrt(max(root.real for root in roots if abs(root.imag) < 1e-6 * abs(root)))
    assert loop.bandwidth() == pytest.approx(omega / (2 * np.pi), rel=1e-6)


def test_delay_takes_its_phase_at_the_crossover():
    plain = second_order(c2=0.67e-12)
    crossover = plain.bandwidth()
    latency = second_order(c2=0.67e-12, latency=5e-9)
    assert latency.bandwidth() == pytest.approx(crossover, rel=1e-9)
    assert plain.phase_margin() - latency.phase_margin() == pytest.approx(360 * crossover * 5e-9, abs=1e-6)
    sampled = second_order(c2=0.67e-12, sampling=True)
    assert plain.phase_margin() - sampled.phase_margin() == pytest.approx(180 * crossover / 50e6, abs=1e-6)


def single_pole(pole_hz, dc_gain=1.2, points=26):
    freq = np.geomspace(1e4, 1e9, points)
    response = dc_gain / (1 + 1j * freq / pole_hz)
    return Regulator(freq, np.abs(response), np.degrees(np.angle(response)))


def test_regulator_pole_costs_its_phase():
    regulator = single_pole(20e6)
    plain = second_order(c2=0.67e-12)
    with_pole = second_order(c2=0.67e-12, regulator=regulator)
    crossover = with_pole.bandwidth()
    # the pole lowers |G| a little, so the crossover moves; the margin loses atan(fc / fp)
    expected = (plain.open_loop_phase_deg(crossover)[0] + 180
                - np.degrees(np.arctan(crossover / 20e6)))
    assert with_pole.phase_margin() == pytest.approx(expected, abs=0.1)
    assert abs(with_pole.open_loop(crossover)[0]) == pytest.approx(1, rel=1e-6)
    assert regulator.dc_gain == pytest.approx(1.2, rel=1e-6)


def test_margin_is_the_worst_of_several_crossings():
    # a regulator resonance at 12 MHz lifts |G| through 1 again above the first crossover
    freq = np.geomspace(1e4, 1e9, 121)
    s = 2j * np.pi * freq
    natural = 2 * np.pi * 12e6
    response = natural ** 2 / (s ** 2 + s * natural / 40 + natural ** 2)
    regulator = Regulator(freq, 1.2 * np.abs(response), np.degrees(np.unwrap(np.angle(response))))
    loop = second_order(c2=0.67e-12, regulator=regulator)
    found = loop.crossings()
    assert len(found) == 3
    margins = 180 + loop.open_loop_phase_deg(np.array(found))
    assert loop.bandwidth() == found[0]
    assert loop.phase_margin() == pytest.approx(margins.min(), abs=1e-9)
    assert margins.min() < margins[0] - 10


def test_regulator_fit_of_a_doublet():
    # lag doublet near the loop (zero 2.4 MHz, pole 2 MHz) and a pole at 50 MHz
    freq = np.geomspace(1e4, 1e9, 31)
    s = 2j * np.pi * freq
    response = (1 + s / (2 * np.pi * 2.4e6)) / ((1 + s / (2 * np.pi * 2e6)) * (1 + s / (2 * np.pi * 50e6)))
    numerator, denominator, scale, error = fit_rational(freq, response)
    assert error < 0.01
    fitted = np.polyval(numerator, s / scale) / np.polyval(denominator, s / scale)
    assert np.max(np.abs(fitted - response)) < 0.01
    poles = np.sort(np.abs(np.roots(denominator) * scale / (2 * np.pi)))
    assert poles[0] == pytest.approx(2e6, rel=0.02)
    assert poles[-1] == pytest.approx(50e6, rel=0.02)


def test_regulator_response_between_points_and_beyond():
    regulator = single_pole(50e6)
    for freq in (3.3e6, 47e6, 2e9):
        expected = 1 / (1 + 1j * freq / 50e6)
        assert abs(regulator.response(freq)[0] - expected) < 0.01
        assert regulator.phase_deg_at(freq)[0] == pytest.approx(np.degrees(np.angle(expected)), abs=0.5)


def linear_table():
    return table.load(SYNTHETIC)


def test_lock_point_on_a_straight_band():
    blocks = linear_table()
    vlock, kvco = table.lock_point(blocks, 20, 2)
    assert vlock == pytest.approx(0.95 + (1000 / 950 - 1) / 2, abs=1e-9)
    assert kvco == pytest.approx(1.9e9, rel=1e-9)


def test_lock_point_on_a_curved_band():
    blocks = linear_table()
    grid = np.array(blocks["ring"]["vctrl_v"])
    # f = 900 MHz (1 + 3 (v - 0.95) + 4 (v - 0.95)^2), Kvco rising with vctrl
    blocks["ring"]["freq_hz"][2] = list(900e6 * (1 + 3 * (grid - 0.95) + 4 * (grid - 0.95) ** 2))
    vlock, kvco = table.lock_point(blocks, 20, 2)
    x = (-3 + np.sqrt(9 + 16 * (1000 / 900 - 1))) / 8
    assert vlock == pytest.approx(0.95 + x, abs=1e-3)
    assert kvco == pytest.approx(900e6 * (3 + 8 * x), rel=0.03)


def test_lock_point_outside_the_window_is_extended():
    blocks = linear_table()
    # band 0 is at 840 MHz at 0.75 V, so 600 MHz lies below the window
    vlock, kvco = table.lock_point(blocks, 12, 0)
    assert vlock == pytest.approx(0.75 - 240e6 / 2.8e9, abs=1e-9)
    loop = loops.from_table(blocks, 12, 0, 10)
    assert loop.window_margin() == pytest.approx(vlock - 0.75, abs=1e-12)
    assert loop.window_margin() < 0


def test_pump_current_averages_and_interpolates():
    blocks = linear_table()
    # up and down differ by 2% either way, so their mean is code x 1 uA everywhere
    assert table.pump_current(blocks, 16, 0.95) == pytest.approx(16e-6, rel=1e-9)
    assert table.pump_current(blocks, 12, 1.05) == pytest.approx(12e-6, rel=1e-9)
    blocks["pump"]["up_a"][3] = [20e-6, 18e-6, 14e-6]
    blocks["pump"]["down_a"][3] = [16e-6, 16e-6, 16e-6]
    # code 16 at 1.05 V: up 16 uA, down 16 uA; code 20 halfway to code 24
    assert table.pump_current(blocks, 16, 1.05) == pytest.approx(16e-6, rel=1e-9)
    assert table.pump_current(blocks, 16, 0.85) == pytest.approx(17.5e-6, rel=1e-9)
    assert table.pump_current(blocks, 20, 0.95) == pytest.approx((17e-6 + 24e-6) / 2, rel=1e-9)


def test_loop_from_the_synthetic_table():
    blocks = linear_table()
    loop = loops.from_table(blocks, 20, 2, 16)
    assert loop.icp == pytest.approx(16e-6, rel=1e-9)
    assert loop.kvco == pytest.approx(1.9e9, rel=1e-9)
    assert loop.delay == pytest.approx(10e-9 + 1.5e-9)
    assert 2.0e6 < loop.bandwidth() < 3.5e6


@pytest.mark.parametrize("path, value", [
    ("ring.vctrl_v", [0.75, 0.7, 1.15]),
    ("ring.freq_hz", [[1e9] * 9] * 7),
    ("pump.up_a", "many"),
    ("filter.r_ohm", -12.4e3),
    ("filter.c1_f", None),
    ("regulator.gain", [1.2, 1.1]),
    ("noise.ring_a2_per_hz", [1e-23, float("nan")]),
    ("latency_s", "1.5n"),
    ("noise.resistor_v2_per_hz", [1.3e-24] * 31),
])
def test_garbled_table_fails(tmp_path, path, value):
    blocks = json.loads(SYNTHETIC.read_text())
    node = blocks
    keys = path.split(".")
    for key in keys[:-1]:
        node = node[key]
    node[keys[-1]] = value
    target = tmp_path / "blocks.json"
    target.write_text(json.dumps(blocks))
    with pytest.raises(table.BlockError):
        table.load(target)


def test_missing_section_or_file_fails(tmp_path):
    blocks = json.loads(SYNTHETIC.read_text())
    del blocks["regulator"]
    target = tmp_path / "blocks.json"
    target.write_text(json.dumps(blocks))
    with pytest.raises(table.BlockError):
        table.load(target)
    with pytest.raises(table.BlockError):
        table.load(tmp_path / "missing.json")
    target.write_text('{"ring": ')
    with pytest.raises(table.BlockError):
        table.load(target)


def test_other_temperature_replaces_its_sections():
    blocks = linear_table()
    other = table.at_other_temperature(blocks)
    assert other["temp_c"] == -40
    assert other["filter"]["r_ohm"] == 11.8e3
    assert other["regulator"] == blocks["regulator"]
    assert "other_temp" not in other
    broken = copy.deepcopy(blocks)
    del broken["other_temp"]["pump"]
    with pytest.raises(table.BlockError):
        table.at_other_temperature(broken)
