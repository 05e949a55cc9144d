import numpy as np
import pytest

from measure import step
from measure.waveform import MeasureError
from synthetic import FO, TWO_PI, parse_figures, run_cli, time_grid, write_wrdata

STEPS = (300.5e-9, 800.5e-9)
STOP = 1300e-9
VGB = (0.6, 0.5, 0.7)  # before, between and after the steps


def vgb_response(time, overshoots):
    breaks, levels = [0.0], [VGB[0]]
    for when, before, after, overshoot in zip(STEPS, VGB, VGB[1:], overshoots):
        breaks += [when, when + 20e-9, when + 60e-9]
        levels += [before, after + overshoot / 100 * (after - before), after]
    return np.interp(time, breaks + [STOP], levels + [VGB[-1]])


def amplitude(time, dips):
    base = np.interp(time, [0, STEPS[0], STEPS[0] + 10e-9, STEPS[1], STEPS[1] + 10e-9, STOP],
                     [0.5, 0.5, 0.4, 0.4, 0.5, 0.5])
    for centre, low in dips:
        depth = np.interp(centre, time, base) - low
        base = base - depth * np.exp(-((time - centre) / 10e-9) ** 2)
    return base


def step_data(overshoots=(15, 8), dips=()):
    time = time_grid(STOP)
    vref = np.interp(time, [0, STEPS[0] - 0.5e-9, STEPS[0] + 0.5e-9, STEPS[1] - 0.5e-9, STEPS[1] + 0.5e-9, STOP],
                     [0.9, 0.9, 0.8, 0.8, 0.9, 0.9])
    cored = amplitude(time, dips) * np.sin(TWO_PI * FO * time)
    return {"time": time, "vref": vref, "vgb": vgb_response(time, overshoots), "cored": cored}


@pytest.mark.parametrize("overshoots", [(15, 8), (8, 15), (15, 0), (0, 15)])
def test_worst_overshoot(overshoots):
    assert step.figures(step_data(overshoots))["overshoot_pct"] == pytest.approx(15, abs=0.05)


def test_no_overshoot():
    assert step.figures(step_data((0, 0)))["overshoot_pct"] == pytest.approx(0, abs=1e-6)


def test_squegging_against_each_segment():
    # Half the settled envelope is 0.2 V after the first step and 0.25 V after the second.
    dips = [(150e-9, 0.10),  # before the steps, not counted
            (450e-9, 0.15), (600e-9, 0.23),
            (950e-9, 0.22), (1100e-9, 0.30)]
    assert step.figures(step_data(dips=dips))["squeg_events"] == 2
    assert step.figures(step_data())["squeg_events"] == 0


def test_one_step_fails():
    data = step_data()
    data["vref"] = np.where(data["time"] < STEPS[1] - 1e-9, data["vref"], 0.8)
    with pytest.raises(MeasureError, match="vref steps 1 times"):
        step.figures(data)


def test_command_line(tmp_path):
    write_wrdata(tmp_path / "step.txt", step_data((8, 15), dips=[(450e-9, 0.15)]))
    result = run_cli("step", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout) == {"overshoot_pct": pytest.approx(15, abs=0.05), "squeg_events": 1}
