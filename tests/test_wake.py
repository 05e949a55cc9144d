import numpy as np
import pytest

from measure import wake
from measure.waveform import MeasureError
from synthetic import FO, TWO_PI, parse_figures, run_cli, time_grid, write_wrdata

ENABLE = 50e-9
DELAY = 20e-9  # vgb holds at vdd this long after enable
ONE_DB = 1 - 10 ** (-1 / 20)


def wake_data(envelope_tau, vgb_tau, shortest=1e-12):
    time = time_grid(ENABLE + 1e-6, shortest=shortest)
    after = np.maximum(time - ENABLE, 0)
    en = np.interp(time, [0, ENABLE - 50e-12, ENABLE + 50e-12, 1], [0, 0, 1.8, 1.8])

    # vgb falls from 1.8 V to 0.5 V, and icore follows it from 8 mA to 3 mA after a 50 mA kick
    amplitude = 0.5 * (1 - np.exp(-after / envelope_tau))
    vgb = 0.5 + 1.3 * np.exp(-np.maximum(after - DELAY, 0) / vgb_tau)
    icore = np.where(after == 0, 0, np.where(after <= 5e-9, 50e-3, 3e-3 + 5e-3 * (vgb - 0.5) / 1.3))

    times = [0, ENABLE - 30e-9, ENABLE - 5e-9, ENABLE + 100e-9, ENABLE + 200e-9, ENABLE + 1e-6]
    return {"time": time, "en": en, "cored": amplitude * np.sin(TWO_PI * FO * time), "vgb": vgb, "icore": icore,
            "stress_vgd": np.interp(time, times, [0, 3.0, 0, 2.2, -1.7, 0]),
            "stress_vds": np.interp(time, times, [0, -3.0, 0, -2.4, 2.0, 0])}


@pytest.mark.parametrize("envelope_tau, vgb_tau, expected", [
    (40e-9, 20e-9, 40 * np.log(1 / ONE_DB)),  # envelope settles last, 88.8 ns
    (30e-9, 30e-9, 20 + 30 * np.log(1.3 / 0.05)),  # vgb settles last, 117.7 ns
])
def test_wake_time(envelope_tau, vgb_tau, expected):
    assert wake.figures(wake_data(envelope_tau, vgb_tau))["wake_ns"] == pytest.approx(expected, abs=0.5)


def test_start_ratio_and_stress():
    figures = wake.figures(wake_data(40e-9, 30e-9))

    # 8 mA from 5 to 20 ns, then 3 mA + 5 mA exp(-t/30 ns) until vgb is down to 1.62 V
    fall = 30 * np.log(1.3 / 1.12)
    charge = 8 * (DELAY * 1e9 - 5) + 3 * fall + 5 * 30 * (1 - 1.12 / 1.3)
    assert figures["start_ratio"] == pytest.approx(charge / (DELAY * 1e9 - 5 + fall) / 3, abs=0.01)

    assert figures["stress_vgd_v"] == pytest.approx(2.2, abs=1e-3)
    assert figures["stress_vds_v"] == pytest.approx(2.4, abs=1e-3)


def test_never_settles():
    data = wake_data(40e-9, 30e-9)
    data["cored"] *= np.exp(data["time"] / 100e-9)
    with pytest.raises(MeasureError, match="envelope of cored never settles"):
        wake.figures(data)


def test_vgb_never_falls():
    data = wake_data(40e-9, 30e-9)
    data["vgb"] = np.full_like(data["time"], 1.8)
    with pytest.raises(MeasureError, match="vgb never falls"):
        wake.figures(data)


def test_enable_never_rises():
    data = wake_data(40e-9, 30e-9)
    data["en"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError, match="en never rises"):
        wake.figures(data)


def test_command_line(tmp_path):
    write_wrdata(tmp_path / "wake.txt", wake_data(40e-9, 20e-9, shortest=3e-12))
    result = run_cli("wake", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == ["wake_ns", "start_ratio", "stress_vgd_v", "stress_vds_v"]
    assert figures["wake_ns"] == pytest.approx(40 * np.log(1 / ONE_DB), abs=0.5)
