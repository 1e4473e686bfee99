"""Margin bench: phase margin of a loop crossing at the bandwidth's upper limit.

usage: python3 -m pllmodel.margin BLOCKS.json

The phase of the open-loop gain does not depend on Icp, Kvco or N, so the filter, the latency and
the regulator's response alone give the margin that any trimmed code would have if it put the
crossover at 1.3 times the target bandwidth.
"""

import json
import sys

from .loop import Loop
from .regulator import Regulator
from .report import BANDWIDTH_LIMIT_HZ
from .table import BlockError, filter_values, number, vector


def check(table):
    """Read every field the margin uses, so that a garbled table fails before the figure."""
    if not isinstance(table, dict):
        raise BlockError("block table is not a JSON object")
    filter_values(table)
    if number(table, "filter.c2_f") < 0:
        raise BlockError("filter.c2_f is negative")
    if number(table, "latency_s") < 0:
        raise BlockError("latency_s is negative")
    frequencies = vector(table, "regulator.freq_hz", positive=True, ascending=True)
    vector(table, "regulator.gain", frequencies.size, positive=True)
    vector(table, "regulator.phase_deg", frequencies.size)
    return table


def margin_at_limit(table):
    """180 degrees plus the open-loop phase at the bandwidth's upper limit, in degrees."""
    r, c1, c2 = filter_values(check(table))
    loop = Loop(ratio=1.0, icp=float("nan"), kvco=float("nan"), r=r, c1=c1, c2=c2,
                latency=number(table, "latency_s"), regulator=Regulator.from_table(table))
    return float(180 + loop.open_loop_phase_deg(BANDWIDTH_LIMIT_HZ)[0])


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m pllmodel.margin BLOCKS.json", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as handle:
            table = json.load(handle)
        margin = margin_at_limit(table)
    except (OSError, json.JSONDecodeError, BlockError) as error:
        print(f"margin: {error}", file=sys.stderr)
        return 1
    print(f"pm_at_bw_limit_deg = {margin:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
