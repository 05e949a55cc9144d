import sys

import numpy as np

from . import cli
from .signal import count_falls, crossing_times, envelope, envelope_mean, overshoot_pct
from .waveform import MeasureError, clip, mean, read_wrdata

COLUMNS = ("vref", "vgb", "cored")
SETTLE = 50e-9  # settled values are means over the end of each segment


def figures(data):
    time, vref, vgb = data["time"], data["vref"], data["vgb"]

    # steps of vref
    steps = crossing_times(time, vref - (vref.min() + vref.max()) / 2)
    if len(steps) < 2:
        raise MeasureError(f"vref steps {len(steps)} times, two or more are needed")
    ends = np.append(steps[1:], time[-1])
    if np.any(ends - steps < SETTLE):
        raise MeasureError(f"a step of vref holds for less than {SETTLE * 1e9:g} ns")

    # overshoot of vgb
    worst = 0.0
    for step, end in zip(steps, ends):
        before = mean(time, vgb, step - SETTLE, step)
        after = mean(time, vgb, end - SETTLE, end)
        worst = max(worst, overshoot_pct(clip(time, vgb, step, end)[1], before, after))

    # squegging, against half the settled envelope of each segment
    peak_times, peaks = envelope(time, data["cored"], "cored")
    half = [envelope_mean(peak_times, peaks, end - SETTLE, end, "envelope of cored") / 2 for end in ends]
    segment = np.searchsorted(steps, peak_times, side="right") - 1
    thresholds = np.where(segment >= 0, np.take(half, segment), np.inf)  # before the first step nothing counts

    return {"overshoot_pct": worst, "squeg_events": count_falls(peaks, thresholds)}


def main(argv=None):
    arguments = cli.parser("step", "Gate-bias overshoot and squegging events after steps of vref.")
    args = arguments.parse_args(argv)
    return cli.run(lambda: figures(read_wrdata(cli.input_path(args.file, "step"), COLUMNS)))


if __name__ == "__main__":
    sys.exit(main())
