import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import cli, wake
from .lo import COLUMNS, WINDOW
from .signal import blackman_harris, envelope, frequency, sliding_frequency
from .waveform import clip, read_wrdata, resample


def plot_lo(data, folder):
    time = data["time"]
    stop = time[-1]
    t, outd = clip(time, data["outd"], stop - WINDOW, stop)
    _, cored = clip(time, data["cored"], stop - WINDOW, stop)
    fo = frequency(t, cored, "cored")

    # waveforms over the last 5 ns
    shown = t >= stop - 5e-9
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot((t[shown] - t[shown][0]) * 1e9, cored[shown], label="core, ta - tb")
    axis.plot((t[shown] - t[shown][0]) * 1e9, outd[shown], label="output, outp - outn")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("differential voltage (V)")
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(Path(folder) / "lo_waveforms.png")
    plt.close(figure)

    # output spectrum over the whole window
    uniform, samples = resample(t, outd, len(t))
    count = len(samples)
    window = blackman_harris(count)
    spectrum = np.abs(np.fft.rfft(samples * window)) * 2 / window.sum()
    frequencies = np.fft.rfftfreq(count, uniform[1] - uniform[0])
    level = 20 * np.log10(np.maximum(spectrum, 1e-9) / spectrum.max())
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    band = frequencies < 4.5 * fo
    axis.plot(frequencies[band] / 1e9, level[band])
    for harmonic in (1, 2, 3):
        axis.axvline(harmonic * fo / 1e9, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("output level (dBc)")
    axis.set_ylim(-110, 5)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(Path(folder) / "lo_spectrum.png")
    plt.close(figure)


def plot_wake(data, folder):
    time, enable = data["time"], wake.enable_time(data["time"], data["en"])
    peak_times, peaks = envelope(time, data["cored"], "cored")
    end = wake.vtune_step(time, data["vtune"], enable)  # the run ends in a vtune step for Kvco
    centres, means = sliding_frequency(*clip(time, data["outd"], enable, end), wake.OUTPUT_CYCLES, "outd")
    final = np.mean(means[centres >= end - wake.FINAL])
    shown = time <= enable + 600e-9

    figure, axes = plt.subplots(3, 1, figsize=(6, 5.4), dpi=100, sharex=True)
    after = (peak_times - enable) * 1e9
    axes[0].plot(after[peak_times <= enable + 600e-9], peaks[peak_times <= enable + 600e-9])
    axes[0].set_ylabel("core envelope (V)")
    axes[1].plot((time[shown] - enable) * 1e9, data["vgb"][shown])
    axes[1].set_ylabel("vgb (V)")
    late = centres <= enable + 600e-9
    axes[2].plot((centres[late] - enable) * 1e9, (means[late] / final - 1) * 1e6)
    axes[2].axhline(100, color="grey", linestyle=":", linewidth=0.8)
    axes[2].axhline(-100, color="grey", linestyle=":", linewidth=0.8)
    axes[2].set_ylim(-1000, 1000)
    axes[2].set_ylabel("frequency error (ppm)")
    axes[2].set_xlabel("time after enable (ns)")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(Path(folder) / "wake.png")
    plt.close(figure)


def main(argv=None):
    def both(lo_file, wake_file, folder):
        plot_lo(read_wrdata(lo_file, COLUMNS), folder)
        plot_wake(read_wrdata(wake_file, ("en", "cored", "outd", "vgb")), folder)

    return cli.three_paths(argv, "python3 -m measure.plot LO_FILE WAKE_FILE FOLDER", both)


if __name__ == "__main__":
    sys.exit(main())
