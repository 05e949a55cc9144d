import numpy as np
import pytest

from measure import tune
from measure.waveform import MeasureError, read_table
from synthetic import ROOT, TWO_PI, parse_figures, run_cli, time_grid, write_wrdata

SLOT = 10e-9  # each setting holds this long, measured over its middle 8 ns
LOWEST = [2474, 2460, 2447, 2433, 2420, 2408, 2395, 2380]  # MHz, codes 0 to 7
WIDTH = 30  # least overlap is 15 MHz, between codes 7 and 6


def tune_case(lowest=LOWEST, reverse=False, jump=None):
    """Windows and a record of the points; jump = (row, MHz) adds MHz for the second half of a row's slot."""
    rows = []
    for code, low in enumerate(lowest):
        points = [(0.2, low + WIDTH), (1.6, low)] if code % 2 else [(0.2, low), (0.9, low + 10), (1.6, low + WIDTH)]
        rows += [(code, vtune, mhz * 1e6) for vtune, mhz in points]
    if reverse:
        rows.reverse()

    # one output frequency a half slot
    halves = np.repeat([row[2] for row in rows], 2)
    if jump:
        halves[2 * jump[0] + 1] += jump[1] * 1e6
    half = SLOT / 2
    starts = half * np.arange(len(halves))
    time = time_grid(SLOT * len(rows))
    index = np.minimum((time // half).astype(int), len(halves) - 1)
    phase = np.concatenate(([0], np.cumsum(halves * half)))[index] + halves[index] * (time - starts[index])

    # every window a run of its own
    windows = {"run": np.arange(len(rows), dtype=float), "code": np.array([row[0] for row in rows], dtype=float),
               "vtune": np.array([row[1] for row in rows]),
               "start": SLOT * np.arange(len(rows)) + 1e-9, "stop": SLOT * np.arange(len(rows)) + SLOT - 1e-9}
    return {"time": time, "outd": 0.3 * np.sin(TWO_PI * phase), "cored": np.sin(TWO_PI * phase / 3),
            "copy": np.zeros_like(time)}, windows


@pytest.mark.parametrize("reverse", [False, True])
def test_range_and_overlap(reverse):
    figures = tune.figures(*tune_case(reverse=reverse))
    assert figures["low_ghz"] == pytest.approx(2.380, abs=1e-5)
    assert figures["high_ghz"] == pytest.approx(2.504, abs=1e-5)
    assert figures["overlap_mhz"] == pytest.approx(15, abs=0.05)
    assert figures["vrefq_ppm"] == pytest.approx(0, abs=1e-9)
    assert figures["settle_ppm"] < 1


def test_least_overlap_at_the_top():
    lowest = list(LOWEST)
    lowest[0] = 2478  # codes 1 and 0 now overlap by 12 MHz
    assert tune.figures(*tune_case(lowest))["overlap_mhz"] == pytest.approx(12, abs=0.05)


def test_gap_is_negative():
    lowest = list(LOWEST)
    lowest[7] = 2360  # 2390 to 2395 MHz is missed between codes 7 and 6
    assert tune.figures(*tune_case(lowest))["overlap_mhz"] == pytest.approx(-5, abs=0.05)


def test_settling_inside_a_window():
    # row 15 is code 6 at 0.2 V, 2395 MHz, and 0.48 MHz more for its second half is 200 ppm
    figures = tune.figures(*tune_case(jump=(15, 0.48)))
    assert figures["settle_ppm"] == pytest.approx(200.4, abs=2)


# BIAS COPY
# Two runs, at 0.2 and 1.6 V, each ending on code 1, whose Kvco is 40 MHz over 1.4 V at the output.

COPY_WINDOWS = {"run": np.array([0.0, 0.0, 1.0, 1.0]), "code": np.array([0.0, 1.0, 0.0, 1.0]),
                "vtune": np.array([0.2, 0.2, 1.6, 1.6]),
                "start": np.array([0, 10, 20, 30]) * 1e-9, "stop": np.array([8, 18, 28, 38]) * 1e-9}
COPY_OUTPUT = np.array([2.40e9, 2.36e9, 2.44e9, 2.40e9])


def copy_record(first_end, second_end):
    time = np.linspace(0, 40e-9, 4001)
    copy = np.where(time < 20e-9, first_end, second_end)
    return {"time": time, "copy": copy}


@pytest.mark.parametrize("first_end, second_end, ppm, millivolts", [
    (2e-3, -3e-3, 3e-3 * 40e6 / 1.4 / 2.40e9 * 1e6, -3.0),
    (-3e-3, 2e-3, 3e-3 * 40e6 / 1.4 / 2.36e9 * 1e6, -3.0),
    (0.5e-3, 0.25e-3, 0.5e-3 * 40e6 / 1.4 / 2.36e9 * 1e6, 0.5),
])
def test_copy_distance_at_the_worse_end(first_end, second_end, ppm, millivolts):
    found, offset = tune.copy_distance(copy_record(first_end, second_end), COPY_WINDOWS, COPY_OUTPUT)
    assert found == pytest.approx(ppm, rel=1e-3)
    assert offset * 1e3 == pytest.approx(millivolts, rel=1e-3)


@pytest.mark.parametrize("codes, vtune, message", [
    ((0, 1, 2), (0.2, 0.2, 0.2), "from code 1 to 2"),
    ((4, 6, 6), (0.2, 0.2, 0.2), "from code 6 to 6"),
    ((0, 1, 3), (0.2, 0.2, 1.6), "more than one vtune"),
])
def test_run_that_turns_a_bit_off_or_moves_vtune_fails(codes, vtune, message):
    windows = {"run": np.zeros(3), "code": np.array(codes, dtype=float), "vtune": np.array(vtune),
               "start": np.array([0, 10, 20]) * 1e-9, "stop": np.array([8, 18, 28]) * 1e-9}
    with pytest.raises(MeasureError, match=message):
        tune.check_runs(windows)


def test_run_checked_in_time_order():
    windows = {"run": np.zeros(4), "code": np.array([7.0, 0.0, 3.0, 1.0]), "vtune": np.full(4, 0.2),
               "start": np.array([30, 0, 20, 10]) * 1e-9, "stop": np.array([38, 8, 28, 18]) * 1e-9}
    tune.check_runs(windows)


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
    data["copy"] = np.full_like(data["time"], -1e-3)
    write_wrdata(tmp_path / "tune.txt", data)
    names = tune.WINDOW_COLUMNS + (tune.RUN,)
    table = np.column_stack([windows[name] for name in names])
    np.savetxt(tmp_path / "tune_windows.txt", table, fmt="%.8g", header=" ".join(names), comments="")
    result = run_cli("tune", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["low_ghz"] == pytest.approx(2.380, abs=1e-5)
    assert figures["high_ghz"] == pytest.approx(2.504, abs=1e-5)
    assert figures["overlap_mhz"] == pytest.approx(15, abs=0.05)
    # each window is a run, and the worst is code 7 at 1.6 V, 2380 MHz, with 30 MHz over its 1.4 V
    assert figures["vrefq_ppm"] == pytest.approx(1e-3 * 30 / 1.4 / 2380 * 1e6, rel=1e-3)
    assert figures["vrefq_mv"] == pytest.approx(-1, rel=1e-6)

    (tmp_path / "tune_windows.txt").write_text("run code vtune start\n0 0 0.2 1e-9\n")
    result = run_cli("tune", folder=tmp_path)
    assert (result.returncode, result.stdout) == (1, "")
    assert "missing column stop" in result.stderr

    del data["copy"]
    write_wrdata(tmp_path / "tune.txt", data)
    result = run_cli("tune", folder=tmp_path)
    assert (result.returncode, result.stdout) == (1, "")
    assert "missing column copy" in result.stderr


def test_committed_window_table():
    windows = read_table(ROOT / "benches" / "tune_windows.txt", tune.WINDOW_COLUMNS + (tune.RUN,))
    tune.check_windows(windows)
    tune.check_runs(windows)
    assert np.all(np.diff(windows["start"]) > 0)
    for code in tune.CODES:
        assert set(windows["vtune"][windows["code"] == code]) == {0.2, 1.6}
