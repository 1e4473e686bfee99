"""Build the logic with Icarus, run the cocotb cases and print failures and cases."""

import argparse
import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
# the RTL in compile order, one file a line
SOURCES = (ROOT / "rtl" / "sources.f").read_text().split()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("work", type=Path)
    parser.add_argument("--cases", type=Path, default=ROOT / "tests" / "cases")
    parser.add_argument("--only", default=None, help="run the cases whose names match this pattern")
    arguments = parser.parse_args()
    work = arguments.work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    for corner in ("tt", "ss", "ff"):
        table = arguments.cases / f"blocks_{corner}.json"
        if not table.is_file():
            print(f"logic bench: block table {table} is missing", file=sys.stderr)
            return 1
    delays = arguments.cases / "logic_delays.json"
    if not delays.is_file():
        print(f"logic bench: routed delays {delays} are missing (make delays)", file=sys.stderr)
        return 1

    results = work / "logic_results.jsonl"
    xml = work / "results.xml"
    for stale in (results, xml):
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / name for name in SOURCES], hdl_toplevel="pll_logic",
                 build_dir=work / "build", timescale=("1ns", "1ps"), always=True,
                 log_file=work / "build.log")
    environment = {"LOGIC_CASES": str(arguments.cases.resolve()), "LOGIC_RESULTS": str(results),
                   "PYTHONPATH": os.pathsep.join([str(ROOT / "model"), str(ROOT / "tests" / "logic"),
                                                  os.environ.get("PYTHONPATH", "")])}
    runner.test(test_module="logic_cases", hdl_toplevel="pll_logic", build_dir=work / "build",
                test_dir=work, extra_env=environment, results_xml=str(xml), seed=1,
                test_filter=arguments.only, log_file=work / "cases.log")

    # every case that cocotb ran, and every check that missed
    if not xml.is_file():
        print("logic bench: cocotb wrote no results", file=sys.stderr)
        return 1
    tests = ElementTree.parse(xml).getroot().iter("testcase")
    ran = {test.get("name"): test.find("failure") is not None or test.find("error") is not None
           for test in tests}
    recorded = {}
    if results.is_file():
        for line in results.read_text().splitlines():
            entry = json.loads(line)
            recorded[entry["case"]] = entry
    failures = 0
    watchdog_failures = 0
    for name, failed in sorted(ran.items()):
        entry = recorded.get(name)
        if entry is None:
            missed = 1
            print(f"miss: {name}: the case stopped before its checks were recorded")
        else:
            missed = len(entry["misses"])
            for miss in entry["misses"]:
                print(f"miss: {name}: {miss}")
            if failed and not entry["misses"]:
                missed = 1
                print(f"miss: {name}: cocotb reports a failure")
        failures += missed
        if name.startswith("reference_lost"):
            watchdog_failures += missed
    if not ran:
        print("logic bench: no case ran", file=sys.stderr)
        return 1
    if not any(name.startswith("reference_lost") for name in ran):
        print("logic bench: no reference-loss case ran", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"cases = {len(ran)}")
    print(f"watchdog_failures = {watchdog_failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
