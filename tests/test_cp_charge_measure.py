from pathlib import Path

import pytest

from ngspice_batch import run_batch

MEASURE = Path(__file__).resolve().parents[1] / "benches" / "cp_charge_measure.inc"
I_UP = 16e-6
OVERLAP = 250e-12
LEVELS = ("075", "095", "115")


def run_deck(tmp_path, charges_fc=(0.2, -0.35, 0.1), sign=1, connected=True):
    """Run the measurement on a behavioural pump whose net charge a cycle at each held level is known.

    The pump sources I_UP while UP is high and sinks a level-dependent current while DN is high, so
    each overlapping pair of 250 ps pulses leaves (I_UP - I_DN) times 250 ps."""
    sinks = [I_UP - charge * 1e-15 / OVERLAP for charge in charges_fc]
    down = f"(v(vc1) < 0.85 ? {sinks[0]} : (v(vc1) < 1.05 ? {sinks[1]} : {sinks[2]}))"
    pump = f"bpump_behavioural 0 vctrl I = {sign} * ({I_UP} * v(up) - {down} * v(dn)) / 1.8"
    deck = f"""cp_charge measurement test with a behavioural pump
.param vdd=1.8
{pump if connected else ''}
rpump vctrl 0 1e12
* loop filter: C2 beside R1, C1 behind it
rfilter vc1 vctrl 12.5k
cfilter2 vctrl 0 0.55p
cfilter1 vc1 0 40p
.option method=trap reltol=1e-5
.include {MEASURE}
.end
"""
    return run_batch(tmp_path, "cp_charge_test.sp", deck)


def test_known_charges(tmp_path):
    figures, _ = run_deck(tmp_path)
    for level, charge in zip(LEVELS, (0.2, -0.35, 0.1)):
        assert figures[f"net_{level}_fc"] == pytest.approx(charge, abs=0.01)
    assert figures["charge_fc"] == pytest.approx(0.35, abs=0.01)
    # a lone pulse is I times 250 ps, less the little that C2 still holds at the window's ends
    assert figures["up_095_fc"] == pytest.approx(4.0, rel=0.03)
    assert figures["dn_095_fc"] == pytest.approx(-4.35, rel=0.03)


def test_worst_level_in_either_order(tmp_path):
    figures, _ = run_deck(tmp_path, charges_fc=(0.1, 0.2, 0.4))
    assert figures["charge_fc"] == pytest.approx(0.4, abs=0.01)
    figures, _ = run_deck(tmp_path, charges_fc=(0.4, 0.2, 0.1))
    assert figures["charge_fc"] == pytest.approx(0.4, abs=0.01)


def test_negative_charge_counts_by_size(tmp_path):
    figures, _ = run_deck(tmp_path, charges_fc=(-0.45, 0.1, 0.2))
    assert figures["net_075_fc"] == pytest.approx(-0.45, abs=0.01)
    assert figures["charge_fc"] == pytest.approx(0.45, abs=0.01)


def test_missing_output_is_refused(tmp_path):
    figures, output = run_deck(tmp_path, connected=False)
    assert "charge_fc" not in figures
    assert "UP alone gave" in output
    assert "the pump output is missing or reversed" in output


def test_reversed_pump_is_refused(tmp_path):
    figures, output = run_deck(tmp_path, sign=-1)
    assert "charge_fc" not in figures
    assert "DN alone gave" in output
