import numpy as np
import pytest

from measure import tune
from measure.waveform import MeasureError
from synthetic import TWO_PI, parse_figures, run_cli, time_grid, write_wrdata

SLOT = 10e-9  # each setting holds this long, measured over its middle 8 ns
LOWEST = [2474, 2460, 2447, 2433, 2420, 2408, 2395, 2380]  # MHz, codes 0 to 7
WIDTH = 30  # least overlap is 15 MHz, between codes 7 and 6


def tune_case(lowest=LOWEST, reverse=False):
    rows = []
    for code, low in enumerate(lowest):
        points = [(0.2, low + WIDTH), (1.6, low)] if code % 2 else [(0.2, low), (0.9, low + 10), (1.6, low + WIDTH)]
        rows += [(code, vtune, mhz * 1e6) for vtune, mhz in points]
    if reverse:
        rows.reverse()

    starts = SLOT * np.arange(len(rows))
    output = np.array([row[2] for row in rows])
    time = time_grid(SLOT * len(rows))
    slot = np.minimum((time // SLOT).astype(int), len(rows) - 1)
    phase = np.concatenate(([0], np.cumsum(output * SLOT)))[slot] + output[slot] * (time - starts[slot])

    windows = {"code": np.array([row[0] for row in rows], dtype=float),
               "vtune": np.array([row[1] for row in rows]),
               "start": starts + 1e-9, "stop": starts + SLOT - 1e-9}
    return {"time": time, "outd": 0.3 * np.sin(TWO_PI * phase), "cored": np.sin(TWO_PI * phase / 3)}, windows


@pytest.mark.parametrize("reverse", [False, True])
def test_range_and_overlap(reverse):
    figures = tune.figures(*tune_case(reverse=reverse))
    assert figures["low_ghz"] == pytest.approx(2.380, abs=1e-5)
    assert figures["high_ghz"] == pytest.approx(2.504, abs=1e-5)
    assert figures["overlap_mhz"] == pytest.approx(15, abs=0.05)


def test_least_overlap_at_the_top():
    lowest = list(LOWEST)
    lowest[0] = 2478  # codes 1 and 0 now overlap by 12 MHz
    assert tune.figures(*tune_case(lowest))["overlap_mhz"] == pytest.approx(12, abs=0.05)


def test_gap_is_negative():
    lowest = list(LOWEST)
    lowest[7] = 2360  # 2390 to 2395 MHz is missed between codes 7 and 6
    assert tune.figures(*tune_case(lowest))["overlap_mhz"] == pytest.approx(-5, abs=0.05)


def edit(windows, column, index, value):
    edited = {name: values.copy() for name, values in windows.items()}
    edited[column][index] = value
    return edited


@pytest.mark.parametrize("column, row, value, message", [
    ("code", 0, 8, "band code outside"),
    ("code", 0, -1, "band code outside"),
    ("code", 0, 2.5, "not an integer"),
    ("code", 3, 0, "band code 1 has 1 vtune points"),
    ("vtune", 4, 0.2, "band code 1 has 1 vtune points"),
    ("start", 2, 200e-9, "does not fit"),
    ("stop", 2, 0.5e-9, "does not fit"),
])
def test_bad_window_table_fails(column, row, value, message):
    data, windows = tune_case()
    with pytest.raises(MeasureError, match=message):
        tune.figures(data, edit(windows, column, row, value))


def test_window_without_cycles_fails():
    data, windows = tune_case()
    windows["stop"][5] = windows["start"][5] + 0.5e-9
    with pytest.raises(MeasureError, match="too few cycles"):
        tune.figures(data, windows)


def test_output_not_tripled_fails():
    data, windows = tune_case()
    data["outd"] = np.where(data["time"] < SLOT, np.sin(TWO_PI * 800e6 * data["time"]), data["outd"])
    with pytest.raises(MeasureError, match="not three times the core"):
        tune.figures(data, windows)


def test_command_line(tmp_path):
    data, windows = tune_case()
    write_wrdata(tmp_path / "tune.txt", data)
    table = np.column_stack([windows[name] for name in tune.WINDOW_COLUMNS])
    np.savetxt(tmp_path / "tune_windows.txt", table, fmt="%.8g", header="code vtune start stop", comments="")
    result = run_cli("tune", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout) == {"low_ghz": pytest.approx(2.380, abs=1e-5),
                                            "high_ghz": pytest.approx(2.504, abs=1e-5),
                                            "overlap_mhz": pytest.approx(15, abs=0.05)}

    (tmp_path / "tune_windows.txt").write_text("code vtune start\n0 0.2 1e-9\n")
    result = run_cli("tune", folder=tmp_path)
    assert (result.returncode, result.stdout) == (1, "")
    assert "missing column stop" in result.stderr
