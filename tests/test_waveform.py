import numpy as np
import pytest

from measure.waveform import MeasureError, clip, mean, read_wrdata, resample, stress_peaks
from synthetic import CASES, time_grid


def test_reads_columns_by_name():
    data = read_wrdata(CASES / "valid.txt", ("outd", "vref"))
    assert list(data)[:3] == ["time", "outd", "cored"]
    assert data["time"][1] == pytest.approx(3.1e-12)
    assert data["outd"][3] == pytest.approx(4.8e-3)
    assert np.all(data["vref"] == 0.9)


@pytest.mark.parametrize("case, message", [
    ("missing.txt", "cannot read"),
    ("empty.txt", "empty"),
    ("header_only.txt", "no data"),
    ("single_point.txt", "single time point"),
    ("no_header.txt", "no header"),
    ("time_not_first.txt", "first column must be time"),
    ("repeated_column.txt", "repeated"),
    ("nonnumeric.txt", "non-numeric field 'abc'"),
    ("ragged.txt", "line 3: ragged"),
    ("nan.txt", "line 4: NaN"),
    ("infinite.txt", "line 4: NaN or infinite"),
    ("time_backwards.txt", "does not increase"),
    ("time_repeated.txt", "does not increase"),
])
def test_garbled_file_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / case, ("outd",))


def test_missing_column_is_named():
    with pytest.raises(MeasureError, match="missing column stress_m1"):
        read_wrdata(CASES / "valid.txt", ("outd", "stress_m1"))


def test_mean_weights_by_time():
    # Dense samples early and sparse late, so a plain sample mean of the ramp reads low.
    time = np.concatenate((np.arange(0, 10e-9, 1e-12), np.arange(10e-9, 20.001e-9, 5e-12)))
    ramp = time / 20e-9
    assert np.mean(ramp) < 0.4
    assert mean(time, ramp, 0, 20e-9) == pytest.approx(0.5, abs=1e-9)
    assert mean(time, ramp, 5.0005e-9, 15.0025e-9) == pytest.approx(0.500075, abs=1e-9)


def test_clip_interpolates_the_ends():
    time = time_grid(10e-9)
    t, x = clip(time, 2 * time, 3.3e-9, 7.7e-9)
    assert (t[0], t[-1]) == (3.3e-9, 7.7e-9)
    assert x[0] == pytest.approx(6.6e-9) and x[-1] == pytest.approx(15.4e-9)
    assert np.all(np.diff(t) > 0)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (5e-9, 11e-9), (6e-9, 5e-9)])
def test_window_outside_record_fails(start, stop):
    time = time_grid(10e-9)
    with pytest.raises(MeasureError, match="does not fit"):
        mean(time, time, start, stop)


def test_resample_is_uniform():
    time = time_grid(10e-9)
    uniform, x = resample(time, np.sin(1e9 * time), 1001)
    assert np.allclose(np.diff(uniform), uniform[1] - uniform[0])
    assert np.allclose(x, np.sin(1e9 * uniform), atol=1e-5)


@pytest.mark.parametrize("positive, negative", [(1.9, -1.2), (1.2, -1.9)])
def test_stress_peak_takes_either_sign(positive, negative):
    time = np.linspace(0, 10e-9, 1001)
    stress = np.interp(time, [0, 2e-9, 4e-9, 6e-9, 8e-9, 10e-9], [0, 3.0, 0, positive, negative, 0])
    data = {"time": time, "stress_m1_vgd": stress, "outd": 5 * stress}
    assert stress_peaks(data, 4e-9, 10e-9) == {"stress_m1_vgd_v": pytest.approx(max(positive, -negative))}
