import os
import sys

import numpy as np

from . import cli
from .signal import frequency
from .waveform import MeasureError, clip, read_table, read_wrdata

COLUMNS = ("outd", "cored")
WINDOW_COLUMNS = ("code", "vtune", "start", "stop")
CODES = range(8)
RATIO_TOLERANCE = 0.01  # a window whose output is not the tripled core is not a tuning point


def check_windows(windows):
    codes = windows["code"]
    if np.any((codes != np.round(codes)) | (codes < CODES[0]) | (codes > CODES[-1])):
        raise MeasureError(f"band code outside {CODES[0]} to {CODES[-1]} or not an integer")
    for code in CODES:
        points = len(np.unique(windows["vtune"][codes == code]))
        if points < 2:
            raise MeasureError(f"band code {code} has {points} vtune points, two or more are needed")


def figures(data, windows):
    check_windows(windows)
    time = data["time"]

    output = []
    for start, stop in zip(windows["start"], windows["stop"]):
        span = f"from {start:.4g} to {stop:.4g} s"
        out = frequency(*clip(time, data["outd"], start, stop), f"outd {span}")
        core = frequency(*clip(time, data["cored"], start, stop), f"cored {span}")
        if abs(out / (3 * core) - 1) > RATIO_TOLERANCE:
            raise MeasureError(f"output at {out / 1e9:.4g} GHz is not three times the core at "
                               f"{core / 1e9:.4g} GHz {span}")
        output.append(out)
    output = np.array(output)

    # adjacent bands, ordered by the centres of their ranges
    bands = [(np.min(output[windows["code"] == code]), np.max(output[windows["code"] == code])) for code in CODES]
    bands.sort(key=lambda band: band[0] + band[1])
    overlap = min(lower[1] - upper[0] for lower, upper in zip(bands[:-1], bands[1:]))

    return {"low_ghz": np.min(output) / 1e9, "high_ghz": np.max(output) / 1e9, "overlap_mhz": overlap / 1e6}


def measure(path, windows_path=None):
    windows_path = windows_path or os.path.join(os.path.dirname(path), "tune_windows.txt")
    data = read_wrdata(path, COLUMNS)
    return figures(data, read_table(windows_path, WINDOW_COLUMNS))


def main(argv=None):
    arguments = cli.parser("tune", "Tuning range and least band overlap at the output.")
    arguments.add_argument("--windows", metavar="FILE", help="window table, default tune_windows.txt beside the file")
    args = arguments.parse_args(argv)
    return cli.run(lambda: measure(cli.input_path(args.file, "tune"), args.windows))


if __name__ == "__main__":
    sys.exit(main())
