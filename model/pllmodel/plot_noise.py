"""Output phase noise by source at one N, from a block table.

usage: python3 -m pllmodel.plot_noise BLOCKS.json N OUTPUT.png
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import loop as loops  # noqa: E402
from . import noise, report  # noqa: E402
from .constants import BAND_MAX, BAND_MIN, F_REF, N_MAX, N_MIN  # noqa: E402
from .plot_tuning import save  # noqa: E402
from .regulator import Regulator  # noqa: E402
from .table import BlockError, band_curve, load  # noqa: E402

PLOT_LOW_HZ = 1e3
PLOT_HIGH_HZ = F_REF
PLOT_POINTS = 601


def spectra(blocks, ratio, emulate=None):
    """The calibrated loop at N, each simulated source's S_phi (rad^2/Hz) and their sum, and the
    jitter shares that the model bench prints."""
    if not N_MIN <= ratio <= N_MAX or ratio % 2:
        raise BlockError(f"N = {ratio} is not an even ratio from {N_MIN} to {N_MAX}")

    # The calibration only reads each band at V_MID, so a garbled band would pass it unseen.
    for band in range(BAND_MIN, BAND_MAX + 1):
        band_curve(blocks, band)

    found = report.calibrate(emulate or report.calibration_emulator(), blocks, ratio)
    if found["failed"]:
        raise BlockError(f"the emulated calibration fails at N = {ratio}")
    loop = loops.from_table(blocks, ratio, found["band"], found["code"], Regulator.from_table(blocks))
    freq, sources = noise.output_phase_noise(loop, blocks, np.geomspace(PLOT_LOW_HZ, PLOT_HIGH_HZ, PLOT_POINTS))
    total = sum(sources.values())
    return {"loop": loop, "band": found["band"], "code": found["code"], "freq": freq,
            "sources": sources, "total": total, "jitter": noise.jitter(loop, blocks)}


def dbc_per_hz(s_phi):
    """Single-sideband L(f) in dBc/Hz of a one-sided phase PSD in rad^2/Hz."""
    return 10 * np.log10(np.asarray(s_phi) / 2)


def plot(blocks, ratio, output, source="the block table"):
    result = spectra(blocks, ratio)
    jitter = result["jitter"]
    freq = result["freq"]
    f_out = ratio * F_REF

    figure, axis = plt.subplots(figsize=(8.4, 4.4))
    for name, s_phi in result["sources"].items():
        axis.semilogx(freq, dbc_per_hz(s_phi), linewidth=1.0,
                      label=f"{name}: {jitter[name] * 1e12:.2f} ps")
    axis.semilogx(freq, dbc_per_hz(result["total"]), color="black", linewidth=1.6,
                  label=f"sum of these: {noise.jitter_from_phase_noise(freq, result['total'], f_out) * 1e12:.2f} ps")
    axis.plot([], [], " ", label=f"with reference {jitter['reference'] * 1e12:.1f} ps and divider "
                                 f"{jitter['divider'] * 1e12:.1f} ps budget lines: {jitter['total'] * 1e12:.2f} ps")

    axis.axvspan(noise.JITTER_LOW_HZ, noise.JITTER_HIGH_HZ, color="tab:green", alpha=0.08,
                 label="integration band 10 kHz to 25 MHz")
    for edge in (noise.JITTER_LOW_HZ, noise.JITTER_HIGH_HZ):
        axis.axvline(edge, color="tab:green", linewidth=0.8)

    corner = blocks.get("corner", "?")
    axis.set_title(f"Output phase noise at {corner}, N = {ratio} ({f_out / 1e6:.0f} MHz), band {result['band']}, "
                   f"code {result['code']}\nestimate: model from .noise and the ring's impulse sensitivity "
                   "function", fontsize=9)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_xlim(PLOT_LOW_HZ, PLOT_HIGH_HZ)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1), title="jitter, 10 kHz to 25 MHz",
                title_fontsize=7)
    save(figure, output, "pllmodel.plot_noise", source)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m pllmodel.plot_noise BLOCKS.json N OUTPUT.png", file=sys.stderr)
        return 2
    try:
        ratio = int(argv[1])
    except ValueError:
        print(f"plot_noise: N must be an integer, not {argv[1]!r}", file=sys.stderr)
        return 2
    try:
        blocks = load(argv[0])
        plot(blocks, ratio, Path(argv[2]), argv[0])
    except BlockError as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
