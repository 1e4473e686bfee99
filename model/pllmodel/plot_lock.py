"""Plot the lock transient of a loop bench run folder.

usage: python3 -m pllmodel.plot_lock RUN_FOLDER OUTPUT.png
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .measure import MeasureError, crossings, load_columns, pair_skew  # noqa: E402


def main(argv):
    if len(argv) != 2:
        print("usage: plot_lock RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    folder, output = Path(argv[0]), Path(argv[1])
    try:
        time, control = load_columns(folder / "loop_vctrl.txt", ["vctrl", "vc1"])
        wave_time, wave = load_columns(folder / "loop_waves.txt", ["ref", "fb", "out", "vdd", "isupply"])
        ref = crossings(wave_time, wave["ref"], wave["ref"].max() / 2)
        fb = crossings(wave_time, wave["fb"], wave["fb"].max() / 2)
    except MeasureError as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 1
    skew = pair_skew(ref, fb)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    upper.plot(time * 1e6, control["vctrl"], label="vctrl")
    upper.plot(time * 1e6, control["vc1"], label="C1 top plate")
    upper.set_ylabel("V")
    upper.legend()
    upper.grid(True)
    lower.plot(ref * 1e6, skew * 1e12, ".", markersize=2)
    lower.set_ylabel("FB - REF skew (ps)")
    lower.set_xlabel("time (us)")
    lower.set_ylim(-300, 300)
    lower.grid(True)
    figure.suptitle(f"Transistor loop, N = 20 ({folder.name} corner, schematic)")
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
