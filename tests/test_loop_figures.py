import numpy as np

from pllmodel import loop_figures

T_REF = 20e-9


def square(time, period, delay):
    phase = np.mod(time - delay, period)
    return 1.8 * ((phase > 20e-12) & (phase < period / 2)).astype(float)


def write_waves(path, cycles, feedback_drift):
    time = np.arange(0, cycles * T_REF, 5e-12)
    ref = square(time, T_REF, 1e-9)
    fb = square(time - feedback_drift * time / T_REF, T_REF, 1e-9 + 30e-12)
    out = square(time, T_REF / 20, 1e-9)
    vdd = np.full_like(time, 1.8)
    current = np.full_like(time, -2e-3)
    columns = [time, ref, time, fb, time, out, time, vdd, time, current]
    np.savetxt(path, np.column_stack(columns))


def figures(lines):
    return dict((name.strip(), float(value)) for name, value in
                (line.split("=") for line in lines.strip().splitlines()))


def test_locked_run_prints_row_figures(tmp_path, capsys):
    path = tmp_path / "waves.txt"
    write_waves(path, 110, 0.0)
    assert loop_figures.main([str(path), "20", "--power"]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["locked"] == 1
    assert abs(printed["spe_ps"] - 30) < 6
    assert abs(printed["power_mw"] - 3.6) < 0.01
    assert "spur_dbc" in printed


def test_unlocked_run_hides_row_figures(tmp_path, capsys):
    path = tmp_path / "waves.txt"
    write_waves(path, 110, 0.2e-12)
    assert loop_figures.main([str(path), "20", "--power"]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["locked"] == 0
    assert "spe_ps" not in printed and "spur_dbc" not in printed and "power_mw" not in printed
    assert "spe_unlocked_ps" in printed


def test_missing_or_short_waves_fail(tmp_path):
    assert loop_figures.main([str(tmp_path / "missing.txt"), "20"]) == 1
    path = tmp_path / "waves.txt"
    write_waves(path, 40, 0.0)
    assert loop_figures.main([str(path), "20", "--power"]) == 1
