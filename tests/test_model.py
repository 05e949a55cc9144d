from pathlib import Path

import numpy as np
import pytest

from measure import model, model_plot
from measure.waveform import MeasureError

CASES = Path(__file__).resolve().parent / "cases"

TANK = {"c_fixed": 3.05e-12, "c_bit0": 0.14e-12, "c_bit1": 0.27e-12, "c_bit2": 0.55e-12,
        "var_span": 0.9e-12, "var_centre": 0.85, "var_width": 0.35}
WAKE = {"env_final": 1.1, "tau_grow": 1.5e-9, "start_delay": 4e-9, "env_ab": 2.2, "tau_loop": 20e-9}


def fit_points():
    code, vtune = map(np.array, zip(*[(c, v) for v, codes in model.FIT_RUNS for c in codes]))
    return code, vtune, model.tuned_frequency(TANK, code, vtune)


# TUNING

def test_tuned_frequency_of_a_known_tank():
    # code 0 at the varactor's centre: 3.05 pF plus half of 7.3 pF in series with 0.93 pF
    total = 3.05e-12 + 0.5 * 7.3e-12 * 0.93e-12 / (7.3e-12 + 0.93e-12)
    expected = 3 / (2 * np.pi * np.sqrt(10e-9 * total))
    assert model.tuned_frequency(TANK, 0, 0.85) == pytest.approx(expected, rel=1e-12)


def test_frequency_rises_with_vtune_and_falls_with_code():
    assert model.tuned_frequency(TANK, 0, 1.6) > model.tuned_frequency(TANK, 0, 0.2)
    assert model.tuned_frequency(TANK, 4, 0.9) < model.tuned_frequency(TANK, 3, 0.9)


def test_fit_returns_the_parameters_of_synthetic_frequencies():
    parameters, worst = model.fit_tuning(*fit_points())
    assert worst < 1e-6
    for name, value in TANK.items():
        assert parameters[name] == pytest.approx(value, rel=1e-5), name


def test_fit_starts_far_from_a_shifted_tank():
    shifted = {**TANK, "c_fixed": 2.6e-12, "var_centre": 1.05, "var_width": 0.2}
    code, vtune, _ = fit_points()
    parameters, _ = model.fit_tuning(code, vtune, model.tuned_frequency(shifted, code, vtune))
    assert parameters["var_centre"] == pytest.approx(1.05, rel=1e-5)
    assert parameters["c_fixed"] == pytest.approx(2.6e-12, rel=1e-5)


def test_fit_refuses_too_few_points():
    code, vtune, measured = fit_points()
    with pytest.raises(MeasureError, match="cannot fit"):
        model.fit_tuning(code[:5], vtune[:5], measured[:5])


def test_fit_refuses_a_bit_never_seen_alone():
    code, vtune, measured = fit_points()
    code = np.where(code == 4, 5, code)
    with pytest.raises(MeasureError, match="bit 2"):
        model.fit_tuning(code, vtune, measured)


@pytest.mark.parametrize("bad", [np.nan, -2.4e9])
def test_fit_refuses_a_garbled_frequency(bad):
    code, vtune, measured = fit_points()
    measured[3] = bad
    with pytest.raises(MeasureError, match="not a positive number"):
        model.fit_tuning(code, vtune, measured)


# POINTS AND RUNS

def test_compared_points_are_never_fitted():
    fitted_codes = {code for _, codes in model.FIT_RUNS for code in codes}
    fitted_vtune = sorted(volts for volts, _ in model.FIT_RUNS)
    compared_codes = {code for _, codes in model.COMPARE_RUNS for code in codes}
    assert compared_codes - fitted_codes == {3, 6}
    assert {1, 2, 4} <= fitted_codes
    for volts, codes in model.COMPARE_RUNS:
        assert volts not in fitted_vtune
        below = max(v for v in fitted_vtune if v < volts)
        above = min(v for v in fitted_vtune if v > volts)
        assert volts == pytest.approx((below + above) / 2)


def pwl_level(text, time, vdd=1.8):
    values = [float(value.replace("{vdd}", str(vdd))) for value in text.split()]
    return np.interp(time, values[0::2], values[1::2])


@pytest.mark.parametrize("codes", [(0, 1, 3, 7), (2, 6), (4, 5), (6,), (0, 4)])
def test_code_staircase_holds_each_code_over_its_window(codes):
    ends = model.code_ends(codes)
    assert ends[0] == pytest.approx(model.ENABLE + model.FIRST)
    dwell = [model.STEP_BIT2 if (after ^ before) & 4 else model.STEP for before, after in zip(codes, codes[1:])]
    assert np.diff(ends) == pytest.approx(dwell)
    for end, code in zip(ends, codes):
        for time in (end - model.WINDOW, end):
            found = sum(round(pwl_level(model.code_pwl(codes, bit), time) / 1.8) << bit for bit in range(3))
            assert found == code


def test_code_ends_of_known_runs():
    assert model.code_ends((0, 1, 3)) == pytest.approx([210e-9, 340e-9, 470e-9])
    assert model.code_ends((2, 6, 7)) == pytest.approx([210e-9, 410e-9, 540e-9])


@pytest.mark.parametrize("codes", [(0,), (0, 4), (2, 6, 7)])
def test_run_outlasts_its_last_window(codes, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    deck = model.transistor_deck(0.9, codes, "record.txt")
    stop = float(next(line for line in deck.splitlines() if line.startswith("tran ")).split()[2])
    assert stop > model.code_ends(codes)[-1]


@pytest.mark.parametrize("codes", [(1, 2), (3, 1), (4, 4)])
def test_run_that_turns_a_bit_off_is_refused(codes, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    with pytest.raises(MeasureError, match="only turn bits on"):
        model.transistor_deck(0.9, codes, "record.txt")


# COMPARISON

@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_is_the_largest_in_either_order(order):
    measured = np.array([2.40e9, 2.45e9, 2.50e9])
    predicted = measured * np.array([1.001, 0.996, 1.002])
    assert model.worst_error_pct(predicted[::order], measured[::order]) == pytest.approx(0.4, rel=1e-9)


def test_worst_error_keeps_its_sign_out():
    assert model.worst_error_pct([2.49e9], [2.5e9]) == pytest.approx(0.4, rel=1e-9)
    assert model.worst_error_pct([2.51e9], [2.5e9]) == pytest.approx(0.4, rel=1e-9)


def test_worst_error_refuses_missing_values():
    with pytest.raises(MeasureError):
        model.worst_error_pct([2.4e9, 2.5e9], [2.4e9])
    with pytest.raises(MeasureError):
        model.worst_error_pct([], [])
    with pytest.raises(MeasureError):
        model.worst_error_pct([2.4e9, np.nan], [2.4e9, 2.5e9])


@pytest.mark.parametrize("order", [1, -1])
def test_band_set_in_either_order(order):
    bands = [(2.60e9, 2.70e9), (2.55e9, 2.62e9), (2.49e9, 2.565e9)]
    low, high, overlap = model.band_set(bands[::order])
    assert (low, high) == (2.49e9, 2.70e9)
    assert overlap == pytest.approx(15e6)


def test_band_set_reports_a_gap_as_negative():
    assert model.band_set([(2.50e9, 2.56e9), (2.58e9, 2.65e9)])[2] == pytest.approx(-20e6)


def test_sweep_reads_and_picks_points():
    sweeps = {0: model.read_sweep(CASES / "model_sweep.txt")}
    assert model.at_points(sweeps, 0, [0.9, 0.2]) == pytest.approx([2.5e9, 2.4509316e9])
    with pytest.raises(MeasureError, match="no point"):
        model.at_points(sweeps, 0, [0.375])


@pytest.mark.parametrize("name", ["model_sweep_garbled.txt", "model_sweep_missing.txt", "empty.txt"])
def test_sweep_refuses_garbled_or_missing_files(name):
    with pytest.raises(MeasureError):
        model.read_sweep(CASES / name)


# ENVELOPE

def wake_record():
    time = np.arange(0, 181e-9, 5e-12)
    awake = time >= model.ENABLE
    envelope = np.zeros_like(time)
    envelope[awake] = model.envelope_model(time[awake], {**WAKE, "env_ab": np.array(2.2),
                                                          "tau_loop": np.array(20e-9)})
    cored = envelope * np.sin(2 * np.pi * 0.81e9 * time)
    vgb = np.where(awake, 1.05 + 0.3 * np.exp(-(time - model.ENABLE) / 3e-9), 0.9)
    return time, cored, vgb


def test_envelope_fit_returns_a_synthetic_wake():
    figures = model.fit_envelope(*wake_record())
    assert figures["env_final"] == pytest.approx(1.1, rel=0.01)
    assert figures["tau_grow"] == pytest.approx(1.5e-9, rel=0.1)
    assert figures["start_delay"] == pytest.approx(4e-9, abs=0.5e-9)
    assert figures["env_ab"] == pytest.approx(2.2, rel=0.1)
    assert figures["tau_loop"] == pytest.approx(20e-9, rel=0.2)
    assert figures["vgb_sleep"] == pytest.approx(0.9, abs=1e-3)
    assert figures["vgb_final"] == pytest.approx(1.05, abs=1e-3)


def test_envelope_fit_refuses_a_core_that_never_starts():
    time, cored, vgb = wake_record()
    with pytest.raises(MeasureError):
        model.fit_envelope(time, 0.01 * np.sin(2 * np.pi * 0.81e9 * time), vgb)


def test_growth_of_a_known_exponential():
    times = np.linspace(20e-9, 24e-9, 9)
    peaks = model.DESIGN["env_kick"] * (np.exp((times - model.ENABLE - 5e-9) / 2e-9) - 1)
    figures = model.growth(times, peaks, np.inf)
    assert figures["tau_grow"] == pytest.approx(2e-9, rel=1e-6)
    assert figures["start_delay"] == pytest.approx(5e-9, rel=1e-6)


def test_card_names_its_generator():
    text = model.card("resco_tt", {"c_fixed": 3e-12}, "tt")
    assert text.splitlines()[0].startswith("* Generated by python3 -m measure.model")
    assert ".model resco_tt resco_model (" in text and "+ c_fixed=3e-12" in text


# SEQUENCE PLOT

def sequence_records(wake_ups):
    time = np.linspace(0, 4e-6, 400)
    en = np.where((time % 1e-6) > 0.6e-6, 1.8, 0.0)
    first = {"time": time, "v(en)": en, "v(vtune)": np.full_like(time, 0.9), "v(freq)": np.full_like(time, 2.45),
             "v(env)": en / 2, "v(vgb)": np.full_like(time, 1.0)}
    steps = np.arange(wake_ups + 1) * 1e-6
    sequence = {"time": steps, "v(vtune)": np.full_like(steps, 0.9), "v(freq)": np.full_like(steps, 2.45),
                "v(env)": np.full_like(steps, 0.9), "v(vgb)": np.full_like(steps, 1.0)}
    return first, sequence


def test_sequence_plot_is_written(tmp_path):
    model_plot.plot(*sequence_records(1000), tmp_path / "sequence.png")
    assert (tmp_path / "sequence.png").stat().st_size > 0


def test_sequence_plot_refuses_a_short_or_dead_sequence(tmp_path):
    with pytest.raises(MeasureError, match="fewer than"):
        model_plot.plot(*sequence_records(500), tmp_path / "sequence.png")
    first, sequence = sequence_records(1000)
    sequence["v(env)"][300] = 0
    with pytest.raises(MeasureError, match="no envelope"):
        model_plot.plot(first, sequence, tmp_path / "sequence.png")
