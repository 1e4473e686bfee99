import json
import re
import tomllib
from pathlib import Path

import pytest

from pllmodel import calibration

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "pump.sp"
LIMITS = ROOT / "signoff" / "pll.limits.toml"
RATIO = 20


def code_table(text):
    """The pump bench's code per corner, {corner: code}, from its .param line."""
    match = re.search(r"(?m)^\.param\s+((?:code_(?:ss|tt|ff)=\d+\s*){3})$", text)
    if not match:
        raise ValueError("no .param line with code_ss, code_tt and code_ff")
    return {name: int(value) for name, value in re.findall(r"code_(\w+)=(\d+)", match[1])}


def code_at(text, vdd):
    """The code that the deck's supply test picks at a corner's supply."""
    match = re.search(r"(?m)^\.param\s+code=\{vdd < ([\d.]+) \? code_ss : \(vdd > ([\d.]+) \? code_ff : code_tt\)\}", text)
    if not match:
        raise ValueError("no .param code= that picks the corner's code by the supply")
    table = code_table(text)
    low, high = float(match[1]), float(match[2])
    return table["ss"] if vdd < low else table["ff"] if vdd > high else table["tt"]


def corner_supplies():
    return {corner["name"]: corner["vdd"] for corner in tomllib.loads(LIMITS.read_text())["corner"]}


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_deck_runs_the_calibrated_code(corner):
    blocks = json.loads((ROOT / "tests" / "cases" / f"blocks_{corner}.json").read_text())
    result = calibration.emulate(blocks, RATIO)
    assert not result["failed"] and not result["clamped"]
    assert code_at(DECK.read_text(), corner_supplies()[corner]) == result["code"]


def test_known_table_and_supply_choice():
    text = (".param code_ss=21 code_tt=16 code_ff=19\n"
            ".param code={vdd < 1.75 ? code_ss : (vdd > 1.85 ? code_ff : code_tt)}\n")
    assert code_table(text) == {"ss": 21, "tt": 16, "ff": 19}
    assert [code_at(text, vdd) for vdd in (1.71, 1.8, 1.89)] == [21, 16, 19]


def test_missing_table_is_refused():
    with pytest.raises(ValueError):
        code_table(".param code_ss=21 code_tt=16\n")
    with pytest.raises(ValueError):
        code_at(".param code_ss=21 code_tt=16 code_ff=19\n.param code=18\n", 1.8)
