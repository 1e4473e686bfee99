import copy
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from pllmodel import margin, report, table
from pllmodel.constants import F_REF

ROOT = Path(__file__).parent.parent
SYNTHETIC = Path(__file__).parent / "cases" / "blocks_synthetic.json"
LIMIT_HZ = report.BANDWIDTH_LIMIT_HZ


def blocks(**changes):
    """The synthetic table cut to what the margin bench writes, with a flat regulator."""
    full = json.loads(SYNTHETIC.read_text())
    result = {"corner": "tt", "temp_c": 27.0, "vdd_v": 1.8, "filter": dict(full["filter"]),
              "latency_s": full["latency_s"],
              "regulator": {"freq_hz": [1e5, 1e9], "gain": [1.2, 1.2], "phase_deg": [0.0, 0.0]}}
    result.update(changes)
    return result


def closed_form(r, c1, c2, latency, regulator_deg=0.0):
    omega = 2 * math.pi * LIMIT_HZ
    series = c1 * c2 / (c1 + c2)
    return (math.degrees(math.atan(omega * r * c1)) - math.degrees(math.atan(omega * r * series))
            - 360 * LIMIT_HZ * (0.5 / F_REF + latency) + regulator_deg)


def test_known_margin():
    values = blocks()
    expected = closed_form(values["filter"]["r_ohm"], values["filter"]["c1_f"], values["filter"]["c2_f"],
                           values["latency_s"])
    assert margin.margin_at_limit(values) == pytest.approx(expected, abs=1e-6)


def test_latency_lowers_margin_by_its_phase():
    # a doubled latency costs 360 f latency more, never less
    base = blocks()
    doubled = blocks(latency_s=2 * base["latency_s"])
    loss = margin.margin_at_limit(base) - margin.margin_at_limit(doubled)
    assert loss == pytest.approx(360 * LIMIT_HZ * base["latency_s"], abs=1e-6)


def test_regulator_lag_lowers_margin():
    lagging = blocks(regulator={"freq_hz": [1e5, 1e9], "gain": [1.2, 1.2], "phase_deg": [-5.0, -5.0]})
    assert margin.margin_at_limit(blocks()) - margin.margin_at_limit(lagging) == pytest.approx(5.0, abs=1e-6)


def test_small_c1_loses_margin():
    values = blocks()
    small = blocks(filter=dict(values["filter"], c1_f=values["filter"]["c1_f"] * 2 / 22))
    assert margin.margin_at_limit(small) < margin.margin_at_limit(values) - 30


def test_agrees_with_the_model_bench_on_a_full_table():
    full = table.load(SYNTHETIC)
    result = report.evaluate_ratio(full, 20, 2, 16, with_noise=False)
    assert margin.margin_at_limit(full) == pytest.approx(result["pm_at_limit_deg"], abs=1e-9)


@pytest.mark.parametrize("change", [
    {"filter": None},
    {"filter": {"r_ohm": "12k", "c1_f": 4e-11, "c2_f": 6.7e-13}},
    {"filter": {"r_ohm": 0.0, "c1_f": 4e-11, "c2_f": 6.7e-13}},
    {"latency_s": -1e-9},
    {"regulator": {"freq_hz": [1e5, 1e9], "gain": [1.2], "phase_deg": [0.0, 0.0]}},
])
def test_garbled_table_fails(change):
    values = blocks()
    for key, value in change.items():
        if value is None:
            del values[key]
        else:
            values[key] = value
    with pytest.raises(table.BlockError):
        margin.margin_at_limit(values)


def run(path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "model"))
    return subprocess.run([sys.executable, "-m", "pllmodel.margin", str(path)], capture_output=True, text=True,
                          env=environment)


def test_command_prints_the_figure(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(blocks()))
    done = run(path)
    assert done.returncode == 0
    name, value = done.stdout.strip().split("=")
    assert name.strip() == "pm_at_bw_limit_deg"
    assert float(value) == pytest.approx(margin.margin_at_limit(blocks()), abs=1e-3)


def test_command_fails_on_missing_or_garbled_file(tmp_path):
    assert run(tmp_path / "none.json").returncode == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{not json")
    assert run(garbled).returncode == 1
    cut = copy.deepcopy(blocks())
    del cut["latency_s"]
    path = tmp_path / "cut.json"
    path.write_text(json.dumps(cut))
    done = run(path)
    assert done.returncode == 1 and "latency_s" in done.stderr
