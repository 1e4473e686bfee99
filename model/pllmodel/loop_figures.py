"""Print the loop bench figures from a wrdata file of the locked run.

usage: python3 -m pllmodel.loop_figures WAVES RATIO [--power]
WAVES holds, in this order, v(ref) v(fb) v(out) and with --power v(vdd_pin) i(vsupply).
"""

import sys

from .constants import F_REF
from .measure import MeasureError, crossings, load_columns, lock_figures, mean_power, spur_dbc


def main(argv):
    if len(argv) < 2:
        print("usage: loop_figures WAVES RATIO [--power]", file=sys.stderr)
        return 2
    path, ratio = argv[0], int(argv[1])
    with_power = "--power" in argv[2:]
    names = ["ref", "fb", "out"] + (["vdd", "isupply"] if with_power else [])
    try:
        time, wave = load_columns(path, names)
        swing = {name: (wave[name].max() + wave[name].min()) / 2 for name in ("ref", "fb", "out")}
        ref = crossings(time, wave["ref"], swing["ref"])
        fb = crossings(time, wave["fb"], swing["fb"])
        out = crossings(time, wave["out"], swing["out"])
        lock = lock_figures(ref, fb, out, ratio, F_REF)
        spur = spur_dbc(out, F_REF, lock["start"], lock["stop"])
        power = (mean_power(time, wave["vdd"], -wave["isupply"], lock["start"], lock["stop"])
                 if with_power else None)
    except MeasureError as error:
        print(f"loop_figures: {error}", file=sys.stderr)
        return 1

    # The phase error, spur and power are defined in lock only. An unlocked run prints its
    # last skew means under other names, so that no row reads them as figures of a locked loop.
    print(f"locked = {lock['locked']}")
    suffix = "" if lock["locked"] else "_unlocked"
    print(f"spe{suffix}_ps = {lock['spe'] * 1e12:.3f}")
    print(f"spe_signed{suffix}_ps = {lock['spe_signed'] * 1e12:.3f}")
    print(f"spe_before{suffix}_ps = {lock['spe_before'] * 1e12:.3f}")
    print(f"skew_peak_ps = {lock['skew_peak'] * 1e12:.3f}")
    print(f"period_error_ppm = {lock['period_error'] * 1e6:.1f}")
    print(f"spur{suffix}_dbc = {spur:.2f}")
    if power is not None:
        print(f"power{suffix}_mw = {power * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
