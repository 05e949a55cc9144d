import sys

import numpy as np

from . import cli
from .signal import crossing_times, envelope, envelope_mean, settle_time
from .waveform import MeasureError, clip, mean, read_wrdata, stress_peaks

COLUMNS = ("en", "cored", "vgb", "icore")
FINAL = 100e-9  # final values are means over the end of the run
ENVELOPE_DB = 1.0
VGB_TOLERANCE = 0.1
KICK = 5e-9  # start-up current skips the kick and the charging of Ctail
START_FALL = 0.9


def figures(data):
    time, en, vgb, icore = data["time"], data["en"], data["vgb"], data["icore"]
    end = time[-1]

    # enable edge
    rising = crossing_times(time, en - en[-1] / 2, direction=1) if en[-1] > 0 else []
    if len(rising) == 0:
        raise MeasureError("en never rises through half its final value")
    enable = rising[0]

    # final values
    peak_times, peaks = envelope(time, data["cored"], "cored")
    envelope_final = envelope_mean(peak_times, peaks, end - FINAL, end, "envelope of cored")
    vgb_final = mean(time, vgb, end - FINAL, end)

    # wake-up time
    awake = peak_times >= enable
    factor = 10 ** (ENVELOPE_DB / 20)
    envelope_settled = settle_time(peak_times[awake], peaks[awake], envelope_final / factor, envelope_final * factor,
                                   "envelope of cored")
    t, v = clip(time, vgb, enable, end)
    margin = VGB_TOLERANCE * abs(vgb_final)
    vgb_settled = settle_time(t, v, vgb_final - margin, vgb_final + margin, "vgb")

    # start-up current
    level = START_FALL * np.interp(enable, time, vgb)
    falls = crossing_times(t, v - level, direction=-1)
    if len(falls) == 0:
        raise MeasureError(f"vgb never falls below {level:.4g} V, 90% of its value at enable")
    if falls[0] <= enable + KICK:
        raise MeasureError(f"vgb falls 10% within {KICK * 1e9:g} ns of enable, before the start-up window opens")
    final_current = mean(time, icore, end - FINAL, end)
    if final_current == 0:
        raise MeasureError("icore is zero at the end of the run")

    result = {
        "wake_ns": 1e9 * (max(envelope_settled, vgb_settled) - enable),
        "start_ratio": mean(time, icore, enable + KICK, falls[0]) / final_current,
    }
    result.update(stress_peaks(data, enable, end))
    return result


def main(argv=None):
    arguments = cli.parser("wake", "Wake-up time, start-up current ratio and stress peaks after enable.")
    args = arguments.parse_args(argv)
    return cli.run(lambda: figures(read_wrdata(cli.input_path(args.file, "wake"), COLUMNS)))


if __name__ == "__main__":
    sys.exit(main())
