import numpy as np
import pytest

from measure import lo
from measure.waveform import MeasureError
from synthetic import FO, TWO_PI, parse_figures, run_cli, time_grid, write_wrdata

STOP = 300e-9
START = STOP - lo.WINDOW


def lo_data(fo_db=-40, f2o_db=-50, seed=1):
    time = time_grid(STOP, seed)
    late = time >= START - 10e-9

    # Before the window the output runs at 2fo and the current is high, which the figures must ignore.
    tripled = np.where(late, np.sin(TWO_PI * 3 * FO * time + 0.5), np.sin(TWO_PI * 2 * FO * time))
    outd = 0.3 * (tripled + 10 ** (fo_db / 20) * np.sin(TWO_PI * FO * time + 1.1)
                  + 10 ** (f2o_db / 20) * np.cos(TWO_PI * 2 * FO * time + 0.3))
    cored = 1.0 * np.sin(TWO_PI * FO * time + 0.2)
    idd = np.where(late, 4e-3 + 2e-3 * (time - START) / lo.WINDOW, 20e-3)

    # the peaks before the window must not count
    profile = [0, 3.0, 0, 1.9, -1.2, 0]
    times = [0, START - 150e-9, START - 90e-9, START + 0.25 * lo.WINDOW, START + 0.5 * lo.WINDOW, STOP]
    return {"time": time, "outd": outd, "cored": cored, "idd": idd,
            "stress_vgd": np.interp(time, times, profile),
            "stress_var": np.interp(time, times, [0, -3.0, 0, 1.5, -2.1, 0])}


def test_figures():
    figures = lo.figures(lo_data())
    assert list(figures) == ["ratio", "fo_dbc", "f2o_dbc", "swing_mv", "idd_ma", "stress_vgd_v", "stress_var_v"]
    assert figures["ratio"] == pytest.approx(3, abs=1e-4)
    assert figures["fo_dbc"] == pytest.approx(-40, abs=0.2)
    assert figures["f2o_dbc"] == pytest.approx(-50, abs=0.2)
    assert figures["swing_mv"] == pytest.approx(300, abs=1)
    assert figures["idd_ma"] == pytest.approx(5, abs=1e-3)
    assert figures["stress_vgd_v"] == pytest.approx(1.9, abs=1e-3)
    assert figures["stress_var_v"] == pytest.approx(2.1, abs=1e-3)


def test_spurs_swap():
    figures = lo.figures(lo_data(fo_db=-55, f2o_db=-35))
    assert figures["fo_dbc"] == pytest.approx(-55, abs=0.2)
    assert figures["f2o_dbc"] == pytest.approx(-35, abs=0.2)


def test_pure_tone_has_no_spurs():
    figures = lo.figures(lo_data(fo_db=-400, f2o_db=-400, seed=2))
    assert figures["fo_dbc"] < -90
    assert figures["f2o_dbc"] < -90


def test_short_window_fails():
    with pytest.raises(MeasureError, match="too few cycles"):
        lo.figures(lo_data(), window=10e-9)
    with pytest.raises(MeasureError, match="does not fit"):
        lo.figures(lo_data(), window=400e-9)


def test_silent_core_fails():
    data = lo_data()
    data["cored"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError, match="cored crosses zero 0 times"):
        lo.figures(data)


def test_command_line(tmp_path):
    write_wrdata(tmp_path / "lo.txt", lo_data())
    result = run_cli("lo", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["ratio"] == pytest.approx(3, abs=1e-4)
    assert figures["fo_dbc"] == pytest.approx(-40, abs=0.2)
    assert figures["stress_var_v"] == pytest.approx(2.1, abs=1e-3)

    result = run_cli("lo", tmp_path / "lo.txt", "--window", "10e-9")
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error: ")
