from pathlib import Path

import numpy as np
import pytest

from pllmodel import isf, noise, table
from pllmodel import loop as loops
from pllmodel.table import BlockError

SYNTHETIC = Path(__file__).parent / "cases" / "blocks_synthetic.json"


def test_flat_psd_integrates_to_its_width():
    freq = np.geomspace(1e3, 1e9, 13)
    psd = np.full(freq.size, 3e-12)
    assert noise.integrate(freq, psd, 10e3, 25e6) == pytest.approx(3e-12 * (25e6 - 10e3), rel=1e-9)


def test_power_law_psds_integrate_exactly():
    freq = np.geomspace(1e3, 1e9, 7)
    # 1/f^2 and 1/f on a coarse grid: each segment is a power law, so the sum is exact
    assert noise.integrate(freq, 5.0 / freq ** 2, 10e3, 25e6) == pytest.approx(5.0 * (1 / 10e3 - 1 / 25e6),
                                                                               rel=1e-9)
    assert noise.integrate(freq, 5.0 / freq, 10e3, 25e6) == pytest.approx(5.0 * np.log(25e6 / 10e3), rel=1e-9)


def test_jitter_of_a_flat_phase_noise():
    freq = np.array([1e3, 1e9])
    s_phi = np.full(2, 1e-12)
    expected = np.sqrt(1e-12 * (25e6 - 10e3)) / (2 * np.pi * 1e9)
    assert noise.jitter_from_phase_noise(freq, s_phi, 1e9) == pytest.approx(expected, rel=1e-9)
    # the same phase noise at half the frequency is twice the jitter
    assert noise.jitter_from_phase_noise(freq, s_phi, 0.5e9) == pytest.approx(2 * expected, rel=1e-9)


def test_psd_short_of_the_band_fails():
    freq = np.geomspace(20e3, 1e9, 10)
    with pytest.raises(BlockError):
        noise.integrate(freq, np.ones(10), 10e3, 25e6)
    with pytest.raises(BlockError):
        noise.integrate(np.array([1e3, 1e9]), np.array([1.0, np.nan]))
    with pytest.raises(BlockError):
        noise.integrate(np.array([1e9, 1e3]), np.array([1.0, 1.0]))


def test_gamma_rms_of_a_sine():
    phase = np.arange(64) / 64
    gamma = 0.8 * np.sin(2 * np.pi * phase)
    assert isf.gamma_rms(phase, gamma) == pytest.approx(0.8 / np.sqrt(2), rel=2e-3)
    assert isf.gamma_dc(phase, gamma) == pytest.approx(0.0, abs=1e-12)
    # shuffled, uneven kicks and an offset
    rng = np.random.default_rng(7)
    phase = np.sort(rng.uniform(0, 1, 200))
    order = rng.permutation(phase.size)
    gamma = 0.3 + 0.8 * np.sin(2 * np.pi * phase)
    assert isf.gamma_rms(phase[order], gamma[order]) == pytest.approx(np.sqrt(0.3 ** 2 + 0.32), rel=5e-3)
    assert isf.gamma_dc(phase[order], gamma[order]) == pytest.approx(0.3, abs=5e-3)


def test_gamma_rms_of_a_triangle():
    # a triangle of peak 1 has rms 1 / sqrt(3); straight segments make it exact
    phase = np.array([0, 0.25, 0.5, 0.75])
    gamma = np.array([0, 1, 0, -1.0])
    assert isf.gamma_rms(phase, gamma) == pytest.approx(1 / np.sqrt(3), rel=1e-12)


@pytest.mark.parametrize("phase, gamma", [
    ([0, 0.25, 0.5, 1.0], [0, 1, 0, -1]),
    ([0, 0.25, 0.5], [0, 1, 0]),
    ([0, 0.25, 0.5, 0.75], [0, 1, 0]),
    ([0, 0.25, 0.25, 0.75], [0, 1, 0, -1]),
    ([0, 0.25, 0.5, 0.75], [0, 1, np.nan, -1]),
])
def test_garbled_isf_fails(phase, gamma):
    with pytest.raises(BlockError):
        isf.gamma_rms(phase, gamma)


def test_hajimiri_phase_noise():
    # 3 nodes, Gamma_rms 0.5 / sqrt 2, 1e-22 A^2/Hz, q_max 10 fC, 1 MHz offset: 4.749e-9 (-83.2 dBc/Hz)
    value = isf.phase_noise(1e6, 1e-22, 0.5 / np.sqrt(2), 1e-14, 3)
    assert value == pytest.approx(4.749e-9, rel=1e-3)
    assert isf.phase_noise(2e6, 1e-22, 0.5 / np.sqrt(2), 1e-14, 3) == pytest.approx(value / 4, rel=1e-12)


def synthetic_loop():
    blocks = table.load(SYNTHETIC)
    return blocks, loops.from_table(blocks, 20, 2, 16)


def test_ring_noise_is_high_passed_and_pump_noise_low_passed():
    blocks, loop = synthetic_loop()
    freq, spectra = noise.output_phase_noise(loop, blocks, np.array([10e3, 100e3, 20e6]))
    rms = isf.gamma_rms(blocks["isf"]["phase"], blocks["isf"]["gamma"])
    current = 5e-23 * (1 + 1e6 / freq)
    free = 2 * isf.phase_noise(freq, current, rms, 20e-15, noise.RING_NODES) * (1000 / 950) ** 2
    # the loop high-passes the ring by |1 / (1 + G)|^2, near 1 far above the bandwidth
    shaping = np.abs(loop.error_transfer(freq)) ** 2
    assert spectra["ring"] == pytest.approx(free * shaping, rel=1e-9)
    assert shaping[2] == pytest.approx(1, abs=0.15)
    assert spectra["ring"][0] < 1e-3 * free[0]
    # in band, the pump's noise reaches the output as (2 pi N / Icp)^2 times its gated PSD
    gated = 4e-24 * (1 + 1e6 / 10e3) * (16 / 16) * (0.3e-9 * 50e6)
    assert spectra["pump"][0] == pytest.approx(gated * (2 * np.pi * 20 / 16e-6) ** 2, rel=0.01)
    assert spectra["pump"][2] < 0.05 * spectra["pump"][0]
    # regulator noise above the bandwidth: S_v (Kvco / A_reg)^2 / f^2
    regulator = 5e-16 * (1 + 1e5 / 20e6) * (1.9e9 / 1.2) ** 2 / 20e6 ** 2
    assert spectra["regulator"][2] == pytest.approx(regulator, rel=0.05)


def test_resistor_noise_through_the_filter():
    blocks, loop = synthetic_loop()
    freq = np.array([1e6, 20e6])
    _, spectra = noise.output_phase_noise(loop, blocks, freq)
    r, c1, c2 = 12.4e3, 40e-12, 0.67e-12
    # onto vctrl: C1 / (C1 + C2) below the filter pole at 1 / (2 pi R C1 C2 / (C1 + C2))
    pole = 1 / (2 * np.pi * r * c1 * c2 / (c1 + c2))
    divider = (c1 / (c1 + c2)) ** 2 / (1 + (freq / pole) ** 2)
    regulator = 1 / (1 + (freq / 60e6) ** 2)
    shaping = np.abs(loop.error_transfer(freq)) ** 2
    expected = 2e-16 * divider * 1.9e9 ** 2 * regulator / freq ** 2 * shaping
    assert spectra["resistor"] == pytest.approx(expected, rel=0.01)


def test_jitter_shares_add_in_power():
    blocks, loop = synthetic_loop()
    shares = noise.jitter(loop, blocks)
    assert shares["reference"] == 0.5e-12
    total = np.sqrt(sum(shares[name] ** 2 for name in noise.SOURCES))
    assert shares["total"] == pytest.approx(total, rel=1e-12)
    for name in noise.ESTIMATED:
        assert 0 < shares[name] < shares["total"]


def test_noise_table_short_of_the_band_fails():
    blocks, loop = synthetic_loop()
    blocks["noise"]["freq_hz"] = list(np.geomspace(20e3, 1e9, len(blocks["noise"]["freq_hz"])))
    with pytest.raises(BlockError):
        noise.jitter(loop, blocks)
