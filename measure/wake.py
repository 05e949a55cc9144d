import sys

import numpy as np

from . import cli, stress
from .signal import (MIN_CYCLES, crossing_times, envelope, envelope_mean, frequency, settle_time, sliding_frequency,
                     time_above)
from .waveform import MeasureError, clip, mean, read_wrdata

CURRENTS = {"xcore.xm1": "m1_id", "xcore.xm2": "m2_id"}  # drain currents of the core pair's replicas
COLUMNS = ("en", "start", "cored", "outd", "vgb", "icore", "vref", "vrefq") + tuple(CURRENTS.values()) + stress.COLUMNS
FINAL = 100e-9  # final values are means over the window that ends at the vtune step
ENVELOPE_DB = 1.0
VGB_TOLERANCE = 0.1
FREQUENCY_PPM = 100
DRIFT_PPM = 20  # largest move of the output frequency across the final window
CORE_CYCLES = 8
OUTPUT_CYCLES = 3 * CORE_CYCLES  # outd runs at three times the core
KICK = 5e-9  # start-up current skips the kick and the charging of Ctail
CONDUCTION_FRACTION = 0.05
PRESET_DELAY = 20e-9  # the preset's distance from final is read this long after the handover
STEP_MIN = 5e-3  # a vtune move of at least this much after enable is the Kvco step
STEP_BIN = 20e-9  # about 32 cycles of the 2fo ripple on the pin, so a bin mean holds it within 2 mV
STEP_SEARCH = 200e-9  # the step is looked for this long after enable, past the start
STEP_SETTLE = 60e-9  # the varactor gates settle within this after the step


def enable_time(time, en):
    rising = crossing_times(time, en - en[-1] / 2, direction=1) if en[-1] > 0 else []
    if len(rising) == 0:
        raise MeasureError("en never rises through half its final value")
    return rising[0]


def vtune_step(time, vtune, enable):
    """Start of the vtune step after enable, from means over bins of STEP_BIN.

    The pin carries the tank's ripple through its source resistance, so single samples move by
    far more than the step; the bin means do not.
    """
    edges = np.arange(enable + STEP_SEARCH, time[-1], STEP_BIN)
    if len(edges) < 3:
        raise MeasureError("the record after enable is too short to find the vtune step")
    means = np.array([mean(time, vtune, first, first + STEP_BIN) for first in edges[:-1]])
    jumps = np.flatnonzero(np.abs(np.diff(means)) >= STEP_MIN)
    if len(jumps) == 0:
        raise MeasureError(f"vtune never moves by {STEP_MIN * 1e3:g} mV between {STEP_BIN * 1e9:g} ns means after enable, "
                           "so there is no step for Kvco")
    step = edges[jumps[0]]  # the bin before the first jump, so the final window ends before the step
    if time[-1] - step < STEP_SETTLE + STEP_BIN + 2 * FINAL / 5:
        raise MeasureError(f"the record ends {1e9 * (time[-1] - step):.0f} ns after the vtune step, too soon for Kvco")
    return step


def frequency_settled(time, outd, enable, end):
    centres, means = sliding_frequency(*clip(time, outd, enable, end), OUTPUT_CYCLES, "outd after enable")

    # The final value is the mean of the 8-cycle means, not a plain count of crossings, because a
    # count that is not a whole number of core cycles picks up the pattern of the fo spur.
    inside = centres - OUTPUT_CYCLES / means / 2 >= end - FINAL
    if np.count_nonzero(inside) < 2:
        raise MeasureError("too few cycles of outd in the final window for its frequency")
    final = np.mean(means[inside])

    # Drift is the slope of a line fitted to the 8-cycle means, over the length of the window, so that
    # every cycle counts rather than the two ends alone.
    drift = np.polyfit(centres[inside], means[inside], 1)[0] * FINAL / final * 1e6
    if abs(drift) >= DRIFT_PPM:
        raise MeasureError(f"output frequency still moves by {drift:+.1f} ppm across the final {FINAL * 1e9:g} ns, "
                           f"where a settled record moves by less than {DRIFT_PPM} ppm")

    margin = FREQUENCY_PPM * 1e-6 * final
    return settle_time(centres, means, final - margin, final + margin, "output frequency"), final


def kvco_ppm_per_v(time, outd, vtune, step, final):
    """Output frequency change per volt of vtune after the step, in ppm of the final frequency."""
    after = frequency(*clip(time, outd, step + STEP_BIN + STEP_SETTLE, time[-1]), "outd after the vtune step")
    move = mean(time, vtune, step + STEP_BIN + STEP_SETTLE, time[-1]) - mean(time, vtune, step - FINAL, step)
    return (after / final - 1) * 1e6 / move


def conduction_deg(time, cored, current, start, stop, name):
    edges = crossing_times(*clip(time, cored, start, stop), direction=1)
    if len(edges) < MIN_CYCLES + 1:
        raise MeasureError(f"cored has {max(len(edges) - 1, 0)} full cycles in the final window")
    t, i = clip(time, current, edges[0], edges[-1])
    angles = []
    for first, last in zip(edges[:-1], edges[1:]):
        cycle_time, cycle_current = clip(t, i, first, last)
        peak = np.max(cycle_current)
        if peak <= 0:
            raise MeasureError(f"{name} carries no drain current in the core cycle at {first:.4g} s")
        angles.append(360 * time_above(cycle_time, cycle_current, CONDUCTION_FRACTION * peak) / (last - first))
    return np.mean(angles)


def figures(data):
    time, vgb, icore = data["time"], data["vgb"], data["icore"]
    enable = enable_time(time, data["en"])
    end = vtune_step(time, data["vtune"], enable)

    # final values
    peak_times, peaks = envelope(time, data["cored"], "cored")
    envelope_final = envelope_mean(peak_times, peaks, end - FINAL, end, "envelope of cored")
    vgb_final = mean(time, vgb, end - FINAL, end)

    # wake-up time
    awake = (peak_times >= enable) & (peak_times <= end)
    factor = 10 ** (ENVELOPE_DB / 20)
    envelope_settled = settle_time(peak_times[awake], peaks[awake], envelope_final / factor, envelope_final * factor,
                                   "envelope of cored")
    t, v = clip(time, vgb, enable, end)
    margin = VGB_TOLERANCE * abs(vgb_final)
    vgb_settled = settle_time(t, v, vgb_final - margin, vgb_final + margin, "vgb")
    frequency_time, frequency_final = frequency_settled(time, data["outd"], enable, end)

    # start-up current, until the handover latch turns the start tail off
    start = data["start"]
    ends = crossing_times(*clip(time, start - start[0] / 2, enable, end), direction=-1) if start[0] > 0 else []
    if len(ends) == 0:
        raise MeasureError("start never falls through half its level at enable, so the handover never happens")
    if ends[0] <= enable + KICK:
        raise MeasureError(f"start falls within {KICK * 1e9:g} ns of enable, before the start-up window opens")
    final_current = mean(time, icore, end - FINAL, end)
    if final_current == 0:
        raise MeasureError("icore is zero at the end of the run")

    # class C
    conduction = [conduction_deg(time, data["cored"], data[column], end - FINAL, end, device)
                  for device, column in CURRENTS.items()]

    # preset and varactor bias copy
    preset = np.interp(ends[0] + PRESET_DELAY, time, vgb) - vgb_final
    copy = mean(time, data["vrefq"] - data["vref"], end - FINAL, end)
    kvco = kvco_ppm_per_v(time, data["outd"], data["vtune"], end, frequency_final)

    result = {
        "wake_ns": 1e9 * (max(envelope_settled, vgb_settled, frequency_time) - enable),
        "wake_envelope_ns": 1e9 * (envelope_settled - enable),
        "wake_vgb_ns": 1e9 * (vgb_settled - enable),
        "wake_frequency_ns": 1e9 * (frequency_time - enable),
        "env_overshoot_db": 20 * np.log10(np.max(peaks[awake]) / envelope_final),
        "start_ratio": mean(time, icore, enable + KICK, ends[0]) / final_current,
        "conduction_deg": max(conduction),
        "preset_mv": 1e3 * preset,
        "copy_mv": 1e3 * copy,
        "copy_ppm": -kvco * copy,
        "kvco_ppm_v": kvco,
    }
    result.update(stress.peaks(data, enable, time[-1]))
    return result


def main(argv=None):
    arguments = cli.parser("wake", "Wake-up time, envelope overshoot, start-up current ratio, conduction angle "
                                   "and stress peaks after enable.")
    args = arguments.parse_args(argv)
    return cli.run(lambda: figures(read_wrdata(cli.input_path(args.file, "wake"), COLUMNS)))


if __name__ == "__main__":
    sys.exit(main())
