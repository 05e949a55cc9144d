import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .lo import COLUMNS, WINDOW
from .signal import blackman_harris, frequency
from .waveform import MeasureError, clip, read_wrdata, resample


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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m measure.plot LO_FILE FOLDER", file=sys.stderr)
        return 2
    try:
        plot_lo(read_wrdata(argv[0], COLUMNS), argv[1])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
