import numpy as np
import pytest

from measure.signal import (count_falls, crossing_times, envelope, envelope_mean, frequency, overshoot_pct,
                            settle_time, sliding_frequency, time_above, tone_powers)
from measure.waveform import MeasureError
from synthetic import FO, TWO_PI, time_grid


def dbc(powers):
    return 10 * np.log10(powers / powers[-1])


def test_frequency_of_offset_sine():
    time = time_grid(50e-9)
    assert frequency(time, 0.2 + np.sin(TWO_PI * FO * time + 0.4)) == pytest.approx(FO, rel=1e-6)


def test_frequency_needs_cycles():
    time = time_grid(2e-9)
    with pytest.raises(MeasureError, match="too few cycles"):
        frequency(time, np.sin(TWO_PI * FO * time + 0.1))
    with pytest.raises(MeasureError, match="crosses zero 0 times"):
        frequency(time, 1 + time)


def test_crossing_directions():
    delay = 0.3e-9
    time = time_grid(10e-9)
    x = np.sin(TWO_PI * FO * (time - delay))
    rising = crossing_times(time, x, direction=1)
    falling = crossing_times(time, x, direction=-1)
    assert rising[0] == pytest.approx(delay, abs=1e-14)
    assert falling[0] == pytest.approx(delay + 0.5 / FO, abs=1e-14)
    assert len(crossing_times(time, x)) == len(rising) + len(falling)


def test_envelope_follows_amplitude():
    time = time_grid(40e-9)
    amplitude = 0.2 + 0.1 * time / 40e-9
    peak_times, peaks = envelope(time, amplitude * np.sin(TWO_PI * FO * time))
    assert len(peaks) == pytest.approx(2 * FO * 40e-9, abs=2)
    assert np.allclose(peaks, 0.2 + 0.1 * peak_times / 40e-9, rtol=1e-3)
    assert envelope_mean(peak_times, peaks, 10e-9, 30e-9) == pytest.approx(0.25, rel=2e-3)


def test_spur_levels():
    time = time_grid(200e-9)
    x = (0.3 * np.sin(TWO_PI * 3 * FO * time + 0.5)
         + 0.003 * np.sin(TWO_PI * FO * time + 1.1)
         + 0.3 * 10 ** (-50 / 20) * np.cos(TWO_PI * 2 * FO * time))
    levels = dbc(tone_powers(time, x, (FO, 2 * FO, 3 * FO)))
    assert levels[0] == pytest.approx(-40, abs=0.2)
    assert levels[1] == pytest.approx(-50, abs=0.2)


def test_leakage_of_a_pure_tone():
    time = time_grid(200e-9, seed=3)
    x = 0.05 + 0.3 * np.sin(TWO_PI * 3 * FO * time + 0.7)
    levels = dbc(tone_powers(time, x, (FO, 2 * FO, 3 * FO)))
    assert np.all(levels[:2] < -90)


def test_spectrum_needs_cycles():
    time = time_grid(20e-9)
    with pytest.raises(MeasureError, match="too few cycles"):
        tone_powers(time, np.sin(TWO_PI * 3 * FO * time), (FO, 2 * FO, 3 * FO))


def test_settling_from_below_and_above():
    tau = 10e-9
    time = time_grid(200e-9)
    rise = 1 - np.exp(-time / tau)
    ring = 1 + 0.5 * np.exp(-time / tau)
    assert settle_time(time, rise, 0.9, 1.1) == pytest.approx(tau * np.log(10), rel=1e-4)
    assert settle_time(time, ring, 0.9, 1.1) == pytest.approx(tau * np.log(5), rel=1e-4)
    assert settle_time(time, ring, 0.5, 2.0) == time[0]


def test_never_settles():
    time = time_grid(100e-9)
    with pytest.raises(MeasureError, match="never settles"):
        settle_time(time, time / 100e-9, 0.8, 0.9)


@pytest.mark.parametrize("before, after", [(0.6, 0.5), (0.5, 0.7)])
def test_overshoot_in_the_direction_of_the_move(before, after):
    move = after - before
    x = np.array([before, before - 0.3 * move, after + 0.15 * move, after - 0.05 * move, after])
    assert overshoot_pct(x, before, after) == pytest.approx(15)
    assert overshoot_pct(np.array([before, after]), before, after) == 0


def test_falls_count_each_crossing_once():
    x = np.array([1.0, 0.4, 0.6, 0.5, 0.49, 0.3, 1.0, 0.2])
    assert count_falls(x, np.full(len(x), 0.5)) == 3
    assert count_falls(x, np.full(len(x), 0.25)) == 1


def test_sliding_frequency_follows_a_ramp():
    time = time_grid(100e-9)
    rate = 1e15  # Hz/s, 1 MHz over 1 ns
    centres, means = sliding_frequency(time, np.sin(TWO_PI * (FO * time + rate * time ** 2 / 2)), 8)
    assert len(centres) == pytest.approx(2 * (FO * 100e-9 + rate * 100e-9 ** 2 / 2) - 16, abs=2)
    assert np.allclose(means, FO + rate * centres, rtol=1e-6)


def test_sliding_frequency_needs_cycles():
    time = time_grid(8e-9)
    with pytest.raises(MeasureError, match="too few for a mean over 8 cycles"):
        sliding_frequency(time, np.sin(TWO_PI * FO * time + 0.1), 8)


@pytest.mark.parametrize("level, expected", [(0.5, 3.0), (1.5, 1.0), (0.0, 4.0), (-1.0, 4.0), (3.0, 0.0)])
def test_time_above_interpolates(level, expected):
    # a triangle from 0 up to 2 and back over 4 units of time, sampled coarsely
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    x = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert time_above(time, x, level) == pytest.approx(expected)
