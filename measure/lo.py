import sys

import numpy as np

from . import cli
from .signal import envelope, envelope_mean, frequency, tone_powers
from .waveform import MeasureError, clip, mean, read_wrdata, stress_peaks

COLUMNS = ("outd", "cored", "idd")
WINDOW = 100e-9


def figures(data, window=WINDOW):
    if window <= 0:
        raise MeasureError(f"window of {window} s")
    time = data["time"]
    stop = time[-1]
    start = stop - window
    t, outd = clip(time, data["outd"], start, stop)
    _, cored = clip(time, data["cored"], start, stop)

    # tones at multiples of the core frequency
    fo = frequency(t, cored, "cored")
    powers = tone_powers(t, outd, (fo, 2 * fo, 3 * fo))

    result = {
        "ratio": frequency(t, outd, "outd") / fo,
        "fo_dbc": 10 * np.log10(powers[0] / powers[2]),
        "f2o_dbc": 10 * np.log10(powers[1] / powers[2]),
        "swing_mv": 1e3 * envelope_mean(*envelope(t, outd, "outd"), start, stop, "envelope of outd"),
        "idd_ma": 1e3 * mean(time, data["idd"], start, stop),
    }
    result.update(stress_peaks(data, start, stop))
    return result


def main(argv=None):
    arguments = cli.parser("lo", "Steady-state figures of the LO: frequency ratio, spurs, swing, supply current.")
    arguments.add_argument("--window", type=float, default=WINDOW, metavar="SECONDS",
                           help=f"measure over the last SECONDS of the run (default {WINDOW:g})")
    args = arguments.parse_args(argv)
    return cli.run(lambda: figures(read_wrdata(cli.input_path(args.file, "lo"), COLUMNS), args.window))


if __name__ == "__main__":
    sys.exit(main())
