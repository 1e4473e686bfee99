import json
from pathlib import Path

import numpy as np
import pytest

from pllmodel import noise, plot_noise, plot_tuning, table
from pllmodel.table import BlockError

TYPICAL = Path(__file__).parent / "cases" / "blocks_tt.json"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def written_png(path):
    data = path.read_bytes()
    assert data.startswith(PNG_SIGNATURE)
    assert 10_000 < len(data) < 100_000
    return data


@pytest.fixture
def garbled(tmp_path):
    """Broken copies of the typical table: not JSON, no ring table, a band that falls, and no pump
    noise."""
    blocks = json.loads(TYPICAL.read_text())
    paths = {"missing": tmp_path / "absent.json", "not_json": tmp_path / "not_json.json"}
    paths["not_json"].write_text(TYPICAL.read_text()[:5000])
    no_ring = dict(blocks)
    del no_ring["ring"]
    paths["no_ring"] = tmp_path / "no_ring.json"
    paths["no_ring"].write_text(json.dumps(no_ring))
    falling = json.loads(json.dumps(blocks))
    row = falling["ring"]["freq_hz"][3]
    row[1], row[2] = row[2], row[1]
    paths["falling"] = tmp_path / "falling.json"
    paths["falling"].write_text(json.dumps(falling))
    quiet = json.loads(json.dumps(blocks))
    del quiet["noise"]["pump_a2_per_hz"]
    paths["no_pump_noise"] = tmp_path / "no_pump_noise.json"
    paths["no_pump_noise"].write_text(json.dumps(quiet))
    return paths


def test_tuning_curves_pass_through_the_table():
    blocks = table.load(TYPICAL, noise=False)
    curves = plot_tuning.curves(blocks)
    assert sorted(curves) == list(range(8))
    for band, curve in curves.items():
        assert np.array_equal(curve["freq"], np.asarray(blocks["ring"]["freq_hz"][band]))
        assert curve["fine_vctrl"][0] == pytest.approx(0.75)
        assert curve["fine_vctrl"][-1] == pytest.approx(1.15)
        assert curve["fine_freq"][0] == pytest.approx(curve["freq"][0], rel=1e-12)
        assert curve["fine_freq"][-1] == pytest.approx(curve["freq"][-1], rel=1e-12)
        assert np.all(np.diff(curve["fine_freq"]) > 0)
    # band 0 is the fastest
    assert curves[0]["freq"][-1] > curves[1]["freq"][-1] > curves[7]["freq"][-1]


def test_tuning_plot_is_written(tmp_path):
    output = tmp_path / "tuning.png"
    assert plot_tuning.main([str(TYPICAL), str(output)]) == 0
    written_png(output)


@pytest.mark.parametrize("case", ["missing", "not_json", "no_ring", "falling"])
def test_tuning_plot_fails_on_a_bad_table(garbled, tmp_path, case):
    output = tmp_path / "tuning.png"
    assert plot_tuning.main([str(garbled[case]), str(output)]) == 1
    assert not output.exists()


def test_level_is_single_sideband():
    # S_phi of 2e-10 rad^2/Hz is L(f) = 1e-10, -100 dBc/Hz
    assert plot_noise.dbc_per_hz(2e-10) == pytest.approx(-100.0, abs=1e-9)
    assert plot_noise.dbc_per_hz(np.array([2e-12, 2e-8])) == pytest.approx([-120.0, -80.0], abs=1e-9)


def test_noise_spectra_agree_with_the_model_bench():
    blocks = table.load(TYPICAL)
    result = plot_noise.spectra(blocks, 20)
    assert sorted(result["sources"]) == ["pump", "regulator", "resistor", "ring"]
    assert np.allclose(result["total"], sum(result["sources"].values()), rtol=1e-12)
    freq = result["freq"]
    for name, s_phi in result["sources"].items():
        share = noise.jitter_from_phase_noise(freq, s_phi, 1e9)
        assert share == pytest.approx(result["jitter"][name], rel=0.01)
    # the sources are independent, so the sum's jitter adds in power
    summed = noise.jitter_from_phase_noise(freq, result["total"], 1e9)
    in_power = np.sqrt(sum(result["jitter"][name] ** 2 for name in result["sources"]))
    assert summed == pytest.approx(in_power, rel=0.01)


def test_noise_plot_is_written(tmp_path):
    output = tmp_path / "noise.png"
    assert plot_noise.main([str(TYPICAL), "20", str(output)]) == 0
    written_png(output)


@pytest.mark.parametrize("case", ["missing", "not_json", "no_ring", "falling", "no_pump_noise"])
def test_noise_plot_fails_on_a_bad_table(garbled, tmp_path, case):
    output = tmp_path / "noise.png"
    assert plot_noise.main([str(garbled[case]), "20", str(output)]) != 0
    assert not output.exists()


@pytest.mark.parametrize("ratio", ["19", "22", "8", "twenty"])
def test_noise_plot_refuses_a_ratio_out_of_range(tmp_path, ratio):
    output = tmp_path / "noise.png"
    assert plot_noise.main([str(TYPICAL), ratio, str(output)]) != 0
    assert not output.exists()


def test_noise_spectra_fail_when_calibration_fails():
    blocks = table.load(TYPICAL)

    def failing(blocks, ratio):
        return {"failed": True}

    with pytest.raises(BlockError, match="calibration fails"):
        plot_noise.spectra(blocks, 20, emulate=failing)


def test_lock_plot_names_the_extracted_cells(tmp_path):
    from pllmodel.plot_lock import netlist_source
    assert netlist_source(tmp_path) == "netlist not kept"
    cells = tmp_path / "cells.spice"
    cells.write_text("* The cells of bench loop\n* pfd, extracted by Magic\n.subckt pfd a b\n.ends\n"
                     "* cp, extracted by Magic\n.subckt cp a b\n.ends\n* ring\n.subckt ring a\n.ends\n")
    assert netlist_source(tmp_path) == "pfd and cp extracted, other blocks schematic"
    cells.write_text("* The cells of bench loop\n* pfd\n.subckt pfd a b\n.ends\n")
    assert netlist_source(tmp_path) == "schematic"
