import numpy as np
import pytest

from measure import sleep
from synthetic import parse_figures, run_cli, time_grid, write_wrdata


def sleep_data():
    # 5 uA while the supply settles, then leakage creeping from 600 nA to 1000 nA over the last half
    time = time_grid(200e-9)
    idd = np.interp(time, [0, 90e-9, time[-1] / 2, time[-1]], [5e-6, 5e-6, 600e-9, 1000e-9])
    return {"time": time, "idd": idd}


def test_last_half_mean():
    assert sleep.figures(sleep_data())["idd_na"] == pytest.approx(800, abs=0.01)


def test_command_line(tmp_path):
    write_wrdata(tmp_path / "sleep.txt", sleep_data())
    result = run_cli("sleep", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout) == {"idd_na": pytest.approx(800, abs=0.01)}
