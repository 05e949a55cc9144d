import math
import os
import sys

import numpy as np

from . import cli
from .leeson import (TRIPLING_DB, density_for_rise, leeson_dbc, modulation_dbc, noise_factor, power_sum_dbc,
                     tank_power)
from .signal import crossing_times, settle_time
from .waveform import MeasureError, read_table, read_wrdata

KEYS = ("f0_hz", "q_loaded", "rp_ohm", "swing_v", "in2_active", "temp_c",
        "s_ota", "s_ref", "s_gate_a", "s_gate_b", "s_vrefq", "s_vtune", "s_tail",
        "enable_s", "vtune_step_s", "vref_step_s", "vdd_step_s")
POSITIVE = ("f0_hz", "q_loaded", "rp_ohm", "swing_v",
            "s_ota", "s_ref", "s_gate_a", "s_gate_b", "s_vrefq", "s_vtune", "s_tail")
COLUMNS = ("cored", "vgb", "vdet", "vref", "vtune", "vdd", "vrefq", "gate")
DETECTOR_COLUMNS = ("phase", "current_noise", "admittance")
TRANSIENT = "pn_tran.txt"
DETECTOR = "pn_detector.txt"

OFFSET = 1e6
MIN_PHASES = 8
BASELINE = 200e-9  # each step's baseline is fitted over at most this window before it
SKIP = 30e-9  # and from this long after the step before it
CURVED = 0.8  # an exponential joins the baseline's line where it leaves this share of the residual
DECAYS = np.geomspace(20e-9, 400e-9, 25)  # time constants tried for a baseline's decaying part
GUARD = 3e-9  # the baseline ends, and the response starts, this long before the edge, over half a span of CYCLES
SETTLED = 30e-9  # a settled change is the mean over the end of its window
LATE = 50e-9  # a tail is fitted to the slopes over the last two spans of this length
FINAL = 5e-9  # s(T) is the mean over the last few cycles of a window
CYCLES = 4  # the frequency record is a mean over this many core cycles
SETTLE_PPM = 100
SETTLE_CYCLES = 8


# INPUTS

def read_pairs(path, keys):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    values = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path} line {number}: expected 'name value', got {len(fields)} fields")
        name, text = fields
        if name in values:
            raise MeasureError(f"{path} line {number}: {name} is given twice")
        try:
            values[name] = float(text)
        except ValueError:
            raise MeasureError(f"{path} line {number}: non-numeric value '{text}'") from None
        if not math.isfinite(values[name]):
            raise MeasureError(f"{path} line {number}: {name} is {text}")

    if not values:
        raise MeasureError(f"{path} is empty")
    missing = [key for key in keys if key not in values]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return values


def read_values(path):
    values = read_pairs(path, KEYS)
    for key in POSITIVE:
        if values[key] <= 0:
            raise MeasureError(f"{key} must be positive, not {values[key]:g}")
    if values["in2_active"] < 0:
        raise MeasureError(f"in2_active must not be negative, not {values['in2_active']:g}")
    if values["temp_c"] + 273.15 <= 0:
        raise MeasureError(f"temp_c of {values['temp_c']:g} lies below absolute zero")
    if not values["enable_s"] < values["vref_step_s"] < values["vtune_step_s"] < values["vdd_step_s"]:
        raise MeasureError("enable and the vref, vtune and vdd steps must come in that order")
    return values


def detector_density(table):
    current, admittance = table["current_noise"], table["admittance"]
    if len(current) < MIN_PHASES:
        raise MeasureError(f"the detector is sampled at {len(current)} phases, fewer than {MIN_PHASES}")
    if len(set(table["phase"])) != len(current):
        raise MeasureError("a detector phase is repeated")
    if np.any(current <= 0) or np.any(admittance <= 0):
        raise MeasureError("the detector's current noise and admittance must be positive at every phase")

    # Power average of the short-circuit current over the cycle, over the mean admittance.
    return np.sqrt(np.mean(current ** 2)) / np.mean(admittance)


# CYCLE-BY-CYCLE RECORD

def cycle_record(data, names=COLUMNS[1:], cycles=CYCLES):
    """The core's frequency over spans of a few whole cycles, and the other nodes' means over each.

    A crossing's timing error lengthens one cycle and shortens the next, so a span of several
    cycles reads far steadier than a single one.
    """
    time = data["time"]
    edges = crossing_times(time, data["cored"], direction=1)
    if len(edges) < cycles + 2:
        raise MeasureError(f"cored has {max(len(edges) - 1, 0)} full cycles, too few for a frequency record")
    first, last = edges[:-cycles], edges[cycles:]
    record = {"time": (first + last) / 2, "frequency": cycles / (last - first)}
    integral = {name: np.concatenate(([0.0], np.cumsum((data[name][1:] + data[name][:-1]) / 2 * np.diff(time))))
                for name in names}
    for name in names:
        record[name] = (np.interp(last, time, integral[name]) - np.interp(first, time, integral[name])) / (last - first)
    return record


# STEP RESPONSES

def exponential_fit(t, y, decay):
    design = np.column_stack((np.ones_like(t), t, np.exp(-t / decay)))
    coefficients = np.linalg.lstsq(design, y, rcond=None)[0]
    return np.sum((design @ coefficients - y) ** 2), coefficients


def baseline(time, values, step, start):
    """The record's course without the step, fitted from start to just before it.

    The tail of whatever came before the step (the wake, an earlier step) can still decay
    through the window, and a line alone would carry its slope on and bend the response. A
    decaying exponential joins the line only where it takes out most of what the line leaves,
    because on a straight record it fits the noise and throws the extrapolation off.
    """
    inside = (time >= max(start, step - BASELINE)) & (time <= step - GUARD)
    if np.count_nonzero(inside) < 16:
        raise MeasureError(f"too few cycles before the step at {step:.4g} s for a baseline")
    t, y = time[inside] - step, values[inside]
    slope, offset = np.polyfit(t, y, 1)
    straight = np.sum((offset + slope * t - y) ** 2)

    # best time constant on a grid, then a golden-section search between its neighbours
    residuals = [exponential_fit(t, y, decay)[0] for decay in DECAYS]
    best = int(np.argmin(residuals))
    low, high = np.log(DECAYS[max(best - 1, 0)]), np.log(DECAYS[min(best + 1, len(DECAYS) - 1)])
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(30):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if exponential_fit(t, y, np.exp(left))[0] < exponential_fit(t, y, np.exp(right))[0]:
            high = right
        else:
            low = left
    decay = np.exp((low + high) / 2)
    residual, (offset_e, slope_e, amplitude) = exponential_fit(t, y, decay)
    if residual > CURVED * straight:
        return lambda x: offset + slope * (x - step)
    return lambda x: offset_e + slope_e * (x - step) + amplitude * np.exp(-(x - step) / decay)


def step_response(time, values, step, stop, start):
    if not time[0] <= start < step or not stop <= time[-1]:
        raise MeasureError(f"the record from {time[0]:.4g} to {time[-1]:.4g} s does not hold the step at "
                           f"{step:.4g} s with its window to {stop:.4g} s")
    # A cycle's mean straddles the edge, so the response starts a cycle or so before it, at
    # zero, and input and output see the same smoothing.
    level = baseline(time, values, step, start)
    inside = (time > step - GUARD) & (time <= stop)
    return time[inside] - step, values[inside] - level(time[inside])


def step_transfer(delay, response, frequency):
    """Transfer at frequency of a system whose response to a unit step is response(delay).

    H(jw) = jw times the integral of s(t) e^(-jwt) up to T, plus s(T) e^(-jwT), which is exact
    when the response has settled by T. The record starts just before the step, where s is
    zero, and s(T) is the mean of the window's last few cycles.
    """
    if len(delay) < 4 or delay[0] >= 0:
        raise MeasureError("a step window must hold four cycles or more, from before the step")
    omega = 2 * np.pi * frequency
    rotated = response * np.exp(-1j * omega * delay)
    integral = np.sum((rotated[1:] + rotated[:-1]) / 2 * np.diff(delay))
    final = np.mean(response[delay >= delay[-1] - FINAL])
    return 1j * omega * integral + final * np.exp(-1j * omega * delay[-1])


def tail_transfer(delay, response, frequency):
    """Transfer at frequency of what the response still does after its window.

    The tail is taken as an exponential whose slope falls from the window's last but one
    LATE to its last, and adds R e^(-jwT) / (1 + jw tau) for a remaining move R. A slope that
    does not fall leaves no exponential to fit, and gives None.
    """
    end = delay[-1]
    earlier = (delay >= end - 2 * LATE) & (delay < end - LATE)
    later = delay >= end - LATE
    if np.count_nonzero(earlier) < 4 or np.count_nonzero(later) < 4:
        raise MeasureError("a step window is too short for its tail")
    first = np.polyfit(delay[earlier], response[earlier], 1)[0]
    second = np.polyfit(delay[later], response[later], 1)[0]
    if first == 0 or second / first <= 0 or abs(second) >= abs(first):
        return None
    constant = LATE / np.log(first / second)
    remaining = second * np.exp(-LATE / (2 * constant)) * constant
    omega = 2 * np.pi * frequency
    return remaining * np.exp(-1j * omega * end) / (1 + 1j * omega * constant)


def transfer(delay, response, frequency):
    """Step transfer with the tail continued, and the tail's share of it."""
    window = step_transfer(delay, response, frequency)
    tail = tail_transfer(delay, response, frequency)
    if tail is None:
        return window, np.nan
    return window + tail, abs(tail) / abs(window + tail)


def settled_change(delay, response):
    return np.mean(response[delay >= delay[-1] - SETTLED])


def settle_after_enable(record, enable, step):
    """Time from enable until the frequency stays within SETTLE_PPM of its level before the step."""
    time, frequency = record["time"], record["frequency"]
    level = np.mean(frequency[(time >= step - SETTLED) & (time <= step - GUARD)])
    awake = (time >= enable) & (time < step - SETTLED)
    if np.count_nonzero(awake) < SETTLE_CYCLES:
        raise MeasureError("too few cycles between enable and the first step")
    means = np.convolve(frequency[awake], np.ones(SETTLE_CYCLES) / SETTLE_CYCLES, mode="valid")
    centres = np.convolve(time[awake], np.ones(SETTLE_CYCLES) / SETTLE_CYCLES, mode="valid")
    margin = SETTLE_PPM * 1e-6 * level
    return settle_time(centres, means, level - margin, level + margin, "core frequency before the first step") - enable


def sensitivities(values, record, frequency):
    """Kvco, the loop's vref transfer, the OTA's gain and pushing at frequency, from the steps."""
    time = record["time"]
    vref_step, vtune_step, vdd_step = values["vref_step_s"], values["vtune_step_s"], values["vdd_step_s"]
    found = {}

    # Kvco over the varactor's own bias, vtune less the gates, so that the slow copy vrefq,
    # which the step pumps by a few percent, does not count.
    delay, df = step_response(time, record["frequency"], vtune_step, vdd_step - GUARD, vref_step + SKIP)
    _, dbias = step_response(time, record["vtune"] - record["gate"], vtune_step, vdd_step - GUARD, vref_step + SKIP)
    change = settled_change(delay, dbias)
    if abs(change) < 1e-4:
        raise MeasureError(f"the varactor's bias moves by {change * 1e3:.3g} mV after the vtune step")
    found["kvco"] = settled_change(delay, df) / change

    # The gates' slow move with vrefq is taken out of the loop's transfer and left to the
    # vrefq term.
    fixed_gate = record["frequency"] + found["kvco"] * record["gate"]
    responses = {name: step_response(time, series, vref_step, vtune_step - GUARD, values["enable_s"] + SKIP)
                 for name, series in (("f", fixed_gate), ("vref", record["vref"]), ("vgb", record["vgb"]),
                                      ("vdet", record["vdet"]))}
    moves = {name: transfer(*response, frequency) for name, response in responses.items()}
    reference = moves["vref"][0]
    if abs(reference) < 1e-4:
        raise MeasureError(f"vref steps by {abs(reference) * 1e3:.3g} mV")
    found["kref"] = moves["f"][0] / reference
    found["kref_tail"] = moves["f"][1]
    found["gain"] = moves["vgb"][0] / (reference - moves["vdet"][0])

    delay, df = step_response(time, record["frequency"], vdd_step, time[-1], vtune_step + SKIP)
    _, dvdd = step_response(time, record["vdd"], vdd_step, time[-1], vtune_step + SKIP)
    supply = transfer(delay, dvdd, frequency)[0]
    if abs(supply) < 1e-4:
        raise MeasureError(f"vdd steps by {abs(supply) * 1e3:.3g} mV")
    pushing, found["kvdd_tail"] = transfer(delay, df, frequency)
    found["kvdd"] = pushing / supply
    return found


# ESTIMATE

def tail_share(share):
    return "none" if np.isnan(share) else f"{100 * share:.2g}%"


def estimate(values, found, s_det):
    """Leeson's term, the modulation terms and their power sum, all in dBc/Hz at the output."""
    kelvin = values["temp_c"] + 273.15
    factor = noise_factor(values["in2_active"], values["rp_ohm"], kelvin)
    power = tank_power(values["swing_v"], values["rp_ohm"])
    kvco, kref = abs(found["kvco"]), abs(found["kref"])
    # A source in series with the pair's gates reaches fo as vref does, less the OTA's gain.
    kgate = kref / abs(found["gain"])
    terms = {
        "pn_leeson_dbc": leeson_dbc(OFFSET, values["f0_hz"], values["q_loaded"], power, factor, kelvin) + TRIPLING_DB,
        "pn_ota_dbc": modulation_dbc(kref, values["s_ota"], OFFSET),
        "pn_detector_dbc": modulation_dbc(kref, s_det, OFFSET),
        "pn_reference_dbc": modulation_dbc(kref, values["s_ref"], OFFSET),
        "pn_varactor_dbc": power_sum_dbc([modulation_dbc(kvco / 2, values["s_gate_a"], OFFSET),
                                          modulation_dbc(kvco / 2, values["s_gate_b"], OFFSET)]),
        "pn_vrefq_dbc": modulation_dbc(kvco, values["s_vrefq"], OFFSET),
        "pn_vtune_dbc": modulation_dbc(kvco, values["s_vtune"], OFFSET),
        "pn_tail_dbc": modulation_dbc(kgate, values["s_tail"], OFFSET),
    }
    return {"pn_1mhz_dbc": power_sum_dbc(terms.values()), **terms}, factor, kgate


def figures(values, record, detector):
    settle = settle_after_enable(record, values["enable_s"], values["vref_step_s"])
    found = sensitivities(values, record, OFFSET)
    s_det = detector_density(detector)
    levels, factor, kgate = estimate(values, found, s_det)
    kref, kvdd = abs(found["kref"]), abs(found["kvdd"])
    reference_1db = density_for_rise(levels["pn_1mhz_dbc"], kref, OFFSET)
    supply_1db = density_for_rise(levels["pn_1mhz_dbc"], kvdd, OFFSET)

    print(f"note: pn_1mhz_dbc is an estimate, the power sum of Leeson's formula (F = {factor:.3g} from .noise "
          f"at the class-C mean current, no flicker corner, plus {TRIPLING_DB:.2f} dB for tripling) and the "
          f"low-frequency terms, each a .noise density at 1 MHz times a sensitivity from this run's steps, the "
          f"terms taken as uncorrelated; the detector's density is a power average over {len(detector['phase'])} "
          f"phases of the cycle, an upper bound for the part of its gate resistors and bias replica; the gates' "
          f"move with vrefq is taken out of kref and counted in the vrefq term, while kref keeps vref's direct "
          f"path through the bank bias (under 0.1% of it at tt); the responses are continued past their windows "
          f"as exponentials ({tail_share(found['kref_tail'])} of kref, {tail_share(found['kvdd_tail'])} of the "
          f"pushing); left out are the supply's noise (the bench's supply is ideal; pushing is "
          f"{kvdd / 1e6:.3g} MHz/V, so {supply_1db * 1e9:.3g} nV/rtHz on vdd would add 1 dB), the pair's mismatch "
          f"flicker (size not known), and the mixer's, buffer's and divider's own noise and the divider's load on "
          f"the tank (a floor below -150 dBc/Hz and under 1% of the tank loss, both by hand)", file=sys.stderr)

    return {
        **levels,
        "kvco_mhz_v": found["kvco"] / 1e6,
        "kref_mhz_v": kref / 1e6,
        "kgate_mhz_v": kgate / 1e6,
        "ota_gain": abs(found["gain"]),
        "kvdd_mhz_v": kvdd / 1e6,
        "s_ota_nv": values["s_ota"] * 1e9,
        "s_det_nv": s_det * 1e9,
        "s_ref_nv": values["s_ref"] * 1e9,
        "s_gate_a_nv": values["s_gate_a"] * 1e9,
        "s_gate_b_nv": values["s_gate_b"] * 1e9,
        "s_vrefq_nv": values["s_vrefq"] * 1e9,
        "s_vtune_nv": values["s_vtune"] * 1e9,
        "s_tail_nv": values["s_tail"] * 1e9,
        "noise_factor": factor,
        "q_loaded": values["q_loaded"],
        "swing_mv": values["swing_v"] * 1e3,
        "settle_ns": settle * 1e9,
        "ref_1db_nv": reference_1db * 1e9,
        "vdd_1db_nv": supply_1db * 1e9,
    }


def load(path):
    folder = os.path.dirname(path)
    values = read_values(path)
    record = cycle_record(read_wrdata(os.path.join(folder, TRANSIENT), COLUMNS))
    detector = read_table(os.path.join(folder, DETECTOR), DETECTOR_COLUMNS)
    return values, record, detector


def main(argv=None):
    arguments = cli.parser("pn", "Phase-noise estimate of the tripled output at 1 MHz offset, with "
                                 f"{TRANSIENT} and {DETECTOR} beside the input file.")
    args = arguments.parse_args(argv)
    return cli.run(lambda: figures(*load(cli.input_path(args.file, "pn"))))


if __name__ == "__main__":
    sys.exit(main())
