import os
import sys

import numpy as np

from . import cli
from .signal import frequency
from .waveform import MeasureError, clip, mean, read_table, read_wrdata

COLUMNS = ("outd", "cored")
COPY = "copy"  # v(xdut.vrefq) - v(vref), the varactors' bias copy against the reference
WINDOW_COLUMNS = ("code", "vtune", "start", "stop")
RUN = "run"  # the transient that a window belongs to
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


def window_frequencies(data, windows):
    """Output frequency of every window, and the largest move between the halves of one."""
    time = data["time"]
    output, moved = [], 0.0
    for start, stop in zip(windows["start"], windows["stop"]):
        span = f"from {start:.4g} to {stop:.4g} s"
        out = frequency(*clip(time, data["outd"], start, stop), f"outd {span}")
        core = frequency(*clip(time, data["cored"], start, stop), f"cored {span}")
        if abs(out / (3 * core) - 1) > RATIO_TOLERANCE:
            raise MeasureError(f"output at {out / 1e9:.4g} GHz is not three times the core at "
                               f"{core / 1e9:.4g} GHz {span}")
        middle = (start + stop) / 2
        first = frequency(*clip(time, data["cored"], start, middle), f"cored {span}, first half")
        second = frequency(*clip(time, data["cored"], middle, stop), f"cored {span}, second half")
        moved = max(moved, abs(second / first - 1))
        output.append(out)
    return np.array(output), moved


def check_runs(windows):
    """Each run holds one vtune and only turns bank bits on, because a cell turned off while the
    circuit runs keeps its drain and source near vlo for tens of microseconds."""
    for run in np.unique(windows[RUN]):
        rows = np.flatnonzero(windows[RUN] == run)
        rows = rows[np.argsort(windows["start"][rows])]
        if len(np.unique(windows["vtune"][rows])) != 1:
            raise MeasureError(f"run {run:g} holds more than one vtune")
        codes = windows["code"][rows].astype(int)
        for before, after in zip(codes[:-1], codes[1:]):
            if after & before != before or after == before:
                raise MeasureError(f"run {run:g} steps from code {before} to {after}, "
                                   f"which turns a bit off or none on")


def copy_distance(data, windows, output):
    """The copy's distance from vref at the end of each run, in mV and in ppm of fo, the larger.

    The ppm come from the Kvco of the run's last code, the secant of its frequency over the vtune
    range. A volt on the copy moves fo as a volt on vtune does, and the secant overstates the
    local slope at either end of the range, so the figure errs high.
    """
    ends = []
    for run in np.unique(windows[RUN]):
        rows = np.flatnonzero(windows[RUN] == run)
        last = rows[np.argmax(windows["stop"][rows])]
        same = np.flatnonzero(windows["code"] == windows["code"][last])
        low, high = same[np.argmin(windows["vtune"][same])], same[np.argmax(windows["vtune"][same])]
        kvco = (output[high] - output[low]) / (windows["vtune"][high] - windows["vtune"][low])
        offset = mean(data["time"], data[COPY], windows["start"][last], windows["stop"][last])
        ends.append((abs(offset * kvco / output[last]) * 1e6, offset))
    return max(ends)


def figures(data, windows):
    check_windows(windows)
    check_runs(windows)
    output, moved = window_frequencies(data, windows)

    # adjacent bands, ordered by the centres of their ranges
    bands = [(np.min(output[windows["code"] == code]), np.max(output[windows["code"] == code])) for code in CODES]
    bands.sort(key=lambda band: band[0] + band[1])
    overlap = min(lower[1] - upper[0] for lower, upper in zip(bands[:-1], bands[1:]))

    ppm, offset = copy_distance(data, windows, output)
    return {"low_ghz": np.min(output) / 1e9, "high_ghz": np.max(output) / 1e9, "overlap_mhz": overlap / 1e6,
            "vrefq_mv": offset * 1e3, "vrefq_ppm": ppm, "settle_ppm": moved * 1e6}


def measure(path, windows_path=None):
    windows_path = windows_path or os.path.join(os.path.dirname(path), "tune_windows.txt")
    data = read_wrdata(path, COLUMNS + (COPY,))
    return figures(data, read_table(windows_path, WINDOW_COLUMNS + (RUN,)))


def main(argv=None):
    arguments = cli.parser("tune", "Tuning range and least band overlap at the output, and the varactors' bias "
                                   "copy against vref at the end of each run.")
    arguments.add_argument("--windows", metavar="FILE", help="window table, default tune_windows.txt beside the file")
    args = arguments.parse_args(argv)
    return cli.run(lambda: measure(cli.input_path(args.file, "tune"), args.windows))


if __name__ == "__main__":
    sys.exit(main())
