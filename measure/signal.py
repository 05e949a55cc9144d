import numpy as np

from .waveform import MeasureError, resample

MIN_CYCLES = 2  # for a frequency or an envelope mean
MIN_TONE_CYCLES = 20  # keeps the tones well clear of each other's main lobes

# 4-term Blackman-Harris, highest sidelobe -92 dB, main lobe 4 bins each side
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE_BINS = 5


# ZERO CROSSINGS

def crossing_indices(x, direction=0):
    above = x > 0
    index = np.flatnonzero(above[1:] != above[:-1])
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[above[index]]
    return index


def crossing_times(time, x, direction=0):
    i = crossing_indices(x, direction)
    return time[i] - x[i] * (time[i + 1] - time[i]) / (x[i + 1] - x[i])


def frequency(time, x, name="signal"):
    times = crossing_times(time, x)
    if len(times) < 2 * MIN_CYCLES + 1:
        raise MeasureError(f"{name} crosses zero {len(times)} times, too few cycles for a frequency")
    return (len(times) - 1) / 2 / (times[-1] - times[0])


def sliding_frequency(time, x, cycles, name="signal"):
    times = crossing_times(time, x)
    span = 2 * cycles
    if len(times) <= span:
        raise MeasureError(f"{name} crosses zero {len(times)} times, too few for a mean over {cycles} cycles")
    first, last = times[:-span], times[span:]
    return (first + last) / 2, cycles / (last - first)


# ENVELOPE

def envelope(time, x, name="signal"):
    edges = crossing_indices(x)
    if len(edges) < 2:
        raise MeasureError(f"{name} has no full half-cycle, so no envelope")
    peaks = [first + 1 + np.argmax(np.abs(x[first + 1:last + 1])) for first, last in zip(edges[:-1], edges[1:])]
    return time[peaks], np.abs(x[peaks])


def envelope_mean(peak_times, peaks, start, stop, name="envelope"):
    inside = (peak_times >= start) & (peak_times <= stop)
    if np.count_nonzero(inside) < 2 * MIN_CYCLES:
        raise MeasureError(f"{name} has too few cycles from {start:.4g} to {stop:.4g} s")
    return np.mean(peaks[inside])


# SPECTRUM

def blackman_harris(count):
    phase = 2 * np.pi * np.arange(count) / count
    return sum((-1) ** k * a * np.cos(k * phase) for k, a in enumerate(BLACKMAN_HARRIS))


def tone_powers(time, x, frequencies):
    uniform, samples = resample(time, x, len(time))
    count = len(samples)
    duration = count * (uniform[1] - uniform[0])
    if min(frequencies) * duration < MIN_TONE_CYCLES:
        raise MeasureError(f"window of {duration:.4g} s holds too few cycles of {min(frequencies):.4g} Hz")

    power = np.abs(np.fft.rfft(samples * blackman_harris(count))) ** 2

    # Sum the whole main lobe so that a tone between bins reads the same.
    powers = []
    for tone in frequencies:
        centre = round(tone * duration)
        if centre + LOBE_BINS >= len(power):
            raise MeasureError(f"{tone:.4g} Hz lies above the Nyquist frequency of the resampled record")
        powers.append(np.sum(power[centre - LOBE_BINS:centre + LOBE_BINS + 1]))
    return np.array(powers)


# PULSES

def time_above(time, x, level):
    # Linear between samples, so a segment that crosses the level counts its part above it.
    ends = np.column_stack((x[:-1], x[1:])) - level
    high, low = ends.max(axis=1), ends.min(axis=1)
    fraction = np.where(low > 0, 1.0, np.divide(np.maximum(high, 0), high - low, out=np.zeros_like(high),
                                                 where=high > low))
    return np.sum(fraction * np.diff(time))


# STEP RESPONSE

def settle_time(time, x, low, high, name="signal"):
    outside = (x < low) | (x > high)
    if len(x) == 0 or outside[-1]:
        raise MeasureError(f"{name} never settles between {low:.4g} and {high:.4g}")
    if not outside.any():
        return time[0]
    i = np.flatnonzero(outside)[-1]
    edge = low if x[i] < low else high
    return time[i] + (edge - x[i]) * (time[i + 1] - time[i]) / (x[i + 1] - x[i])


def overshoot_pct(x, before, after):
    move = after - before
    if move == 0:
        raise MeasureError("no move to take an overshoot from")
    excursion = np.max(np.sign(move) * (x - after))
    return max(excursion, 0.0) / abs(move) * 100


def count_falls(x, thresholds):
    return int(np.count_nonzero((x[:-1] >= thresholds[1:]) & (x[1:] < thresholds[1:])))
