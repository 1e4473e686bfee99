"""Plot the loop bench's settling and transistor runs from its run folder.

usage: python3 -m pllmodel.plot_lock RUN_FOLDER OUTPUT.png
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .constants import F_REF  # noqa: E402
from .loop_figures import SETTLING_WAVES, TRANSISTOR_WAVES  # noqa: E402
from .measure import MeasureError, crossings, cycle_average, load_columns, lock_figures, pair_skew  # noqa: E402
from .measure import divided_edges  # noqa: E402


def settling_panels(folder, facts, acquisition, settled, control):
    vdd, ratio, close = facts["vdd_v"], facts["ratio"], facts["close_s"]
    time, wave = load_columns(folder / "settling.txt", SETTLING_WAVES)
    ref = crossings(time, wave["ref"], vdd / 2)
    fb = crossings(time, wave["fb"], vdd / 2)
    after = ref[ref > close]
    skew = pair_skew(after, fb)
    lock = lock_figures(after, fb, divided_edges(fb, ratio), ratio, F_REF)
    since = (after - close) * 1e6
    window = ((lock["stop"] - 100 / F_REF - close) * 1e6, (lock["stop"] - close) * 1e6)

    acquisition.plot(since, skew * 1e9, ".-", markersize=2, linewidth=0.6)
    acquisition.axvspan(*window, color="tab:green", alpha=0.15, label="lock rule window")
    acquisition.axvline(0, color="tab:red", linewidth=0.8, label="pump enabled, preset released")
    acquisition.set_ylabel("FB - REF skew (ns)")
    acquisition.set_title("Acquisition (settling run)")
    acquisition.legend(fontsize=7, loc="upper right")

    tail = since >= since[-1] - 3
    settled.plot(since[tail], skew[tail] * 1e12, ".", markersize=2)
    for first, last, label in ((lock["stop"] - 100 / F_REF, lock["stop"] - 50 / F_REF, "mean, 50 cycles before"),
                               (lock["stop"] - 50 / F_REF, lock["stop"], "mean, last 50 cycles")):
        mean = skew[(after > first) & (after <= last)].mean()
        settled.hlines(mean * 1e12, (first - close) * 1e6, (last - close) * 1e6, colors="tab:orange"
                       if "last" in label else "tab:purple", label=f"{label}: {mean * 1e12:.1f} ps")
    settled.axvspan(*window, color="tab:green", alpha=0.15)
    settled.set_ylabel("skew (ps)")
    settled.set_title("Settled (settling run)")
    settled.legend(fontsize=7, loc="upper right")

    starts, vctrl = cycle_average(time, wave["vctrl"], ref)
    control.plot((starts - close) * 1e6, vctrl * 1e3, label="vctrl, mean over each reference cycle")
    control.plot((time - close) * 1e6, wave["vc1"] * 1e3, linewidth=0.8, label="C1 top plate")
    control.axvline(0, color="tab:red", linewidth=0.8)
    control.axvspan(*window, color="tab:green", alpha=0.15)
    control.set_ylabel("mV")
    control.set_xlabel("time after closing (us)")
    control.set_title("Control voltage (settling run)")
    control.legend(fontsize=7)
    for axis in (acquisition, settled):
        axis.set_xlabel("time after closing (us)")


def transistor_panel(folder, facts, axis):
    vdd, start, step = facts["vdd_v"], facts["stretch_start_s"], facts["step_time_s"]
    time, wave = load_columns(folder / "transistor.txt", TRANSISTOR_WAVES)
    ref = crossings(time, wave["ref"], vdd / 2)
    fb = crossings(time, wave["fb"], vdd / 2)
    skew = pair_skew(ref, fb)
    starts, vctrl = cycle_average(time, wave["vctrl"], ref)
    axis.plot((ref - step) * 1e9, skew * 1e12, "o-", markersize=3, label="FB - REF skew (ps)")
    axis.axhline(facts["zero_skew_s"] * 1e12, color="gray", linewidth=0.8, linestyle="--",
                 label="settled skew of the settling run")
    axis.axvspan((start - step) * 1e9, (ref[ref < step - 0.5 / F_REF][-1] - step) * 1e9, color="tab:green",
                 alpha=0.15, label="locked stretch: spur and power")
    axis.axvline(0, color="tab:red", linewidth=0.8, label=f"reference delayed {facts['step_s'] * 1e12:.0f} ps")
    axis.set_xlabel("time after the phase step (ns)")
    axis.set_ylabel("skew (ps)")
    right = axis.twinx()
    right.plot((starts - step) * 1e9, (vctrl - vctrl[0]) * 1e6, "s-", color="tab:brown", markersize=3,
               label="vctrl, cycle mean, from the first (uV)")
    right.set_ylabel("uV")
    axis.set_title("Lock and a phase step (transistor run)")
    lines = axis.get_legend_handles_labels()
    more = right.get_legend_handles_labels()
    axis.legend(lines[0] + more[0], lines[1] + more[1], fontsize=7, loc="lower right")


def netlist_source(folder):
    """Which cells of the run's netlist are extracted layouts, from signoff's section titles."""
    cells = folder / "cells.spice"
    if not cells.exists():
        return "netlist not kept"
    extracted = [line[2:].split(",")[0] for line in cells.read_text().splitlines()
                 if line.startswith("* ") and line.endswith(", extracted by Magic")]
    if not extracted:
        return "schematic"
    return f"{' and '.join(extracted)} extracted, other blocks schematic"


def main(argv):
    if len(argv) != 2:
        print("usage: plot_lock RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    folder, output = Path(argv[0]), Path(argv[1])
    try:
        facts = json.loads((folder / "loop_runs.json").read_text())
        figure, axes = plt.subplots(2, 2, figsize=(11, 7))
        settling_panels(folder, facts, axes[0, 0], axes[0, 1], axes[1, 0])
        transistor_panel(folder, facts, axes[1, 1])
    except (OSError, ValueError, KeyError, MeasureError) as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 1
    for axis in axes.flat:
        axis.grid(True, linewidth=0.4)
    figure.suptitle(f"Loop at N = {facts['ratio']}, {facts['corner']} corner, {netlist_source(folder)}:\n"
                    "settling run with behavioural oscillator and divider, then the whole loop on transistors")
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
