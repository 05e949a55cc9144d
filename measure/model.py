import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import cli, ngspice
from .lo_search import harness
from .signal import envelope, envelope_mean, frequency
from .waveform import MeasureError, clip, mean, read_table, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "resco_model.osdi"

# POINTS
# Each run holds one vtune, starts from an operating point on its first code and then only turns
# bank bits on. Once the quiet timer has opened, a vtune step moves the varactors' bias copy,
# which takes microseconds to return, and a cell turned off while the circuit runs keeps its
# drain and source near vlo for tens of microseconds, because the PMOS of its bias inverter
# passes only nanoamperes. Code 0 is fitted at every fitted vtune, and codes 1, 2 and 4 show each
# bank bit alone. No compared point is fitted: each compared vtune lies halfway between two
# fitted ones, and codes 3 and 6 are compared only.
FIT_RUNS = ((0.2, (0, 4)), (0.55, (0, 1)), (0.9, (0, 2)), (1.25, (0,)), (1.6, (0, 4)))
COMPARE_RUNS = ((0.375, (2, 6)), (1.075, (1, 3)))
CODES = range(8)
SWEEP = (0.2, 1.6, 0.025)  # compiled model's band set; holds every compared vtune

# RUNS
# The first code ends 200 ns after enable and each later one 130 ns after its step, with the
# frequency taken over the last 40 ns. The amplitude loop's slow tail after a step still pulls
# the frequency by about 100 ppm at 100 ns. The 4x cell's switch turns on slowly at ss_cold,
# where the frequency lands some 60 ns after the step, so its step holds 200 ns.
ENABLE = 10e-9
FIRST = 200e-9
STEP = 130e-9
STEP_BIT2 = 200e-9
WINDOW = 40e-9
STARTUP = 110e-9  # the envelope fit's start-up period ends here
RUNS_AT_ONCE = 2  # the runs are independent, so two go side by side, one ngspice thread each
FINAL = 50e-9  # settled envelope and gate bias, the end of the first code

# DESIGN VALUES
# Taken from the circuit, not fitted: the tank inductor, the coupling caps, the varactor at the
# middle of its transition, the enable kick and the envelope at the handover.
DESIGN = {"l_tank": 10e-9, "c_couple": 7.3e-12, "var_mid": 0.93e-12, "env_kick": 0.02, "handover": 0.9}
TUNING = ("c_fixed", "c_bit0", "c_bit1", "c_bit2", "var_span", "var_centre", "var_width")
UNITS = np.array([1e-12, 1e-12, 1e-12, 1e-12, 1e-12, 1.0, 1.0])
START = np.array([3.0, 0.13, 0.26, 0.52, 0.8, 0.9, 0.3])


# TUNING CURVE

def tuned_frequency(parameters, code, vtune):
    """Output carrier (three times the tank) in Hz, as resco_model.va computes it."""
    p = {**DESIGN, **parameters}
    code = np.asarray(code)
    varactor = p["var_mid"] - 0.5 * p["var_span"] * np.tanh((np.asarray(vtune) - p["var_centre"]) / p["var_width"])
    total = (p["c_fixed"] + (code & 1) * p["c_bit0"] + (code >> 1 & 1) * p["c_bit1"] + (code >> 2 & 1) * p["c_bit2"]
             + 0.5 * p["c_couple"] * varactor / (p["c_couple"] + varactor))
    return 3 / (2 * np.pi * np.sqrt(p["l_tank"] * total))


def fit_tuning(code, vtune, measured, iterations=200):
    """Least-squares fit of the tuning parameters to output frequencies, Levenberg-Marquardt."""
    code, vtune, measured = (np.asarray(values, dtype=float) for values in (code, vtune, measured))
    if not (code.shape == vtune.shape == measured.shape) or code.ndim != 1:
        raise MeasureError("codes, vtune values and frequencies must be lists of one length")
    if len(measured) <= len(TUNING):
        raise MeasureError(f"{len(measured)} points cannot fit {len(TUNING)} tuning parameters")
    if not np.all(np.isfinite(measured)) or np.any(measured <= 0):
        raise MeasureError("a measured frequency is not a positive number")
    code = code.astype(int)
    for bit in range(3):
        if not np.any(code == 1 << bit):
            raise MeasureError(f"no fitted code has bank bit {bit} set alone")

    def residual(x):
        return tuned_frequency(dict(zip(TUNING, x * UNITS)), code, vtune) / measured - 1

    # Starting point: the fixed capacitance that puts code 0 at mid vtune where it was measured.
    x = START.copy()
    low = code == code.min()
    target = 1 / (DESIGN["l_tank"] * (2 * np.pi * measured[low] / 3) ** 2)
    x[0] += np.mean(target - 1 / (DESIGN["l_tank"] * (2 * np.pi * tuned_frequency(
        dict(zip(TUNING, x * UNITS)), code[low], vtune[low]) / 3) ** 2)) / UNITS[0]

    r = residual(x)
    cost = r @ r
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(r), len(x)))
        for k in range(len(x)):
            delta = 1e-6 * max(abs(x[k]), 1e-3)
            up, down = x.copy(), x.copy()
            up[k] += delta
            down[k] -= delta
            jacobian[:, k] = (residual(up) - residual(down)) / (2 * delta)
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while True:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
            trial = x + step
            trial[6] = max(trial[6], 0.01)
            trial_r = residual(trial)
            if np.all(np.isfinite(trial_r)) and trial_r @ trial_r <= cost:
                break
            damping *= 4
            if damping > 1e12:
                break
        if damping > 1e12:
            break
        moved = np.max(np.abs(trial - x) / np.maximum(np.abs(x), 1e-3))
        x, r, cost = trial, trial_r, trial_r @ trial_r
        damping = max(damping / 3, 1e-9)
        if moved < 1e-10:
            break

    if not np.all(np.isfinite(x)) or x[4] < 0:
        raise MeasureError(f"the tuning fit did not converge: {dict(zip(TUNING, x))}")
    return dict(zip(TUNING, x * UNITS)), 100 * np.max(np.abs(r))


def worst_error_pct(model, transistors):
    model, transistors = np.asarray(model, dtype=float), np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.size == 0:
        raise MeasureError("model and transistor frequencies must be non-empty lists of one length")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))) or np.any(transistors <= 0):
        raise MeasureError("a frequency to compare is missing or not positive")
    return 100 * np.max(np.abs(model / transistors - 1))


def band_set(bands):
    """Lowest and highest frequency and least adjacent overlap, from each code's (low, high)."""
    if len(bands) < 2:
        raise MeasureError("a band set needs at least two bands")
    bands = sorted(bands, key=lambda band: band[0] + band[1])
    if any(low > high for low, high in bands):
        raise MeasureError("a band's low end lies above its high end")
    overlap = min(lower[1] - upper[0] for lower, upper in zip(bands[:-1], bands[1:]))
    return bands[0][0], bands[-1][1], overlap


# ENVELOPE

def envelope_model(times, parameters, enable=ENABLE, step=0.05e-9):
    """The envelope of resco_model.va after enable, Euler steps, one column a parameter set."""
    p = {**DESIGN, **parameters}
    shape = np.broadcast(*(np.asarray(p[name]) for name in ("env_ab", "tau_loop"))).shape
    ramp, amp, latch = 0.0, np.zeros(shape), np.zeros(shape)
    level = np.broadcast_to(np.asarray(p["env_ab"], dtype=float), shape).copy()
    grid = np.arange(enable, times[-1] + step, step)
    trace = np.empty((len(grid),) + shape)
    for k in range(len(grid)):
        trace[k] = amp
        run = 0.5 * (1 + np.tanh((ramp - 0.632) / 0.01))
        ramp += step * (1 - ramp) / p["start_delay"]
        latch = np.maximum(latch, amp >= p["handover"] * p["env_final"])
        level = level + step * latch * (p["env_final"] - level) / p["tau_loop"]
        amp = amp + step * run * (np.maximum(amp, 0) + p["env_kick"]) * (1 - amp / level) / p["tau_grow"]
    flat = trace.reshape(len(grid), -1)
    return np.stack([np.interp(times, grid, flat[:, k]) for k in range(flat.shape[1])], axis=-1).reshape(
        (len(times),) + shape)


def growth(times, peaks, level, enable=ENABLE):
    """Growth time constant and start delay of de/dt = (e + kick) (1 - e / level) / tau from zero.

    Its integral G(e) = level / (level + kick) ln((e + kick) / (level - e)) is straight in time,
    with G(0) at the end of the start delay.
    """
    kick = DESIGN["env_kick"]
    if np.isinf(level):
        integral = np.log(peaks + kick)
        start = np.log(kick)
    else:
        if np.any(peaks >= level):
            raise MeasureError("a growing envelope peak lies above the class AB level")
        integral = level / (level + kick) * np.log((peaks + kick) / (level - peaks))
        start = level / (level + kick) * np.log(kick / level)
    slope, offset = np.polyfit(times, integral, 1)
    if slope <= 0:
        raise MeasureError("the envelope does not grow after enable")
    return {"tau_grow": 1 / slope, "start_delay": max((start - offset) / slope - enable, 0.1e-9)}


def fit_envelope(time, cored, vgb, enable=ENABLE, first=STARTUP):
    """Envelope and gate-bias parameters from one wake-up.

    The amplitude loop is still pulling the envelope and gate bias in at the end of the first
    period, so their final values are taken from the end of the record.
    """
    end = time[-1]
    peak_times, peaks = envelope(*clip(time, cored, enable, end), "cored after enable")
    final = envelope_mean(peak_times, peaks, end - FINAL, end, "settled envelope")
    figures = {"env_final": final}
    first_period = peak_times <= first
    peak_times, peaks = peak_times[first_period], peaks[first_period]

    # growth from 3% to 60% of final, before the envelope first reaches 80%
    reached = np.flatnonzero(peaks >= 0.8 * final)
    if not len(reached):
        raise MeasureError("the envelope never reaches 80% of its settled value")
    early = np.arange(len(peaks)) < reached[0]
    growing = early & (peaks >= 0.03 * final) & (peaks <= 0.6 * final)
    if np.count_nonzero(growing) < 3:
        raise MeasureError("fewer than three envelope peaks between 3% and 60% of final")

    # gate bias: sleep level, level at the handover, settled level, and the preset's speed
    figures["vgb_sleep"] = mean(time, vgb, enable - 5e-9, enable)
    figures["vgb_final"] = mean(time, vgb, end - FINAL, end)
    handover = np.flatnonzero(peaks >= DESIGN["handover"] * final)[0]
    figures["vgb_ab"] = float(np.interp(peak_times[handover], time, vgb))
    t, v = clip(time, vgb, enable, peak_times[handover])
    swing = figures["vgb_ab"] - figures["vgb_sleep"]
    moved = np.flatnonzero((v - figures["vgb_sleep"]) / swing >= 1 - np.exp(-1)) if swing else [0]
    if not len(moved):
        raise MeasureError("the gate bias never moves towards its handover level")
    figures["tau_vgb"] = max(t[moved[0]] - enable, 0.1e-9)

    # Growth, then the class AB level and the loop's settling by a grid against the whole
    # wake-up, twice, because the growth fit needs the class AB level.
    ab_level = np.inf
    for _ in range(2):
        figures.update(growth(peak_times[growing], peaks[growing], ab_level, enable))
        ab = final * np.linspace(1.05, 4.0, 40)[:, None]
        loop = np.geomspace(1e-9, 200e-9, 40)[None, :]
        trial = envelope_model(peak_times, {**figures, "env_ab": ab, "tau_loop": loop}, enable)
        cost = np.sum((trial - peaks[:, None, None]) ** 2, axis=0)
        i, k = np.unravel_index(np.argmin(cost), cost.shape)
        ab_level = ab[i, 0]
    figures["env_ab"] = ab_level
    figures["tau_loop"] = loop[0, k]
    return figures


# DECKS

def code_ends(codes):
    ends = [ENABLE + FIRST]
    for before, after in zip(codes[:-1], codes[1:]):
        ends.append(ends[-1] + (STEP_BIT2 if (after ^ before) & 4 else STEP))
    return ends


def code_pwl(codes, bit):
    # code steps take 1 ns through the pins' 1 kohm
    levels = ["0", "{vdd}"]
    level = (codes[0] >> bit) & 1
    points = [f"0 {levels[level]}"]
    for time, code in zip(code_ends(codes), codes[1:]):
        new = (code >> bit) & 1
        if new != level:
            points.append(f"{time:.4e} {levels[level]} {time + 1e-9:.4e} {levels[new]}")
            level = new
    return " ".join(points)


def transistor_deck(vtune, codes, record):
    for before, after in zip(codes[:-1], codes[1:]):
        if after & before != before or after == before:
            raise MeasureError(f"a run cannot step from code {before} to {after}, it may only turn bits on")
    stop = code_ends(codes)[-1] + 1e-9  # past the last window, which float rounding could clip
    bits = "\n".join(f"vb{bit} b{bit}l 0 pwl({code_pwl(codes, bit)})" for bit in range(3))
    return f"""model bench, vtune {vtune} V, codes {' '.join(map(str, codes))}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
{harness()}
.param band0_set=0 band1_set=0 band2_set=0
ven enp 0 pwl(0 0 {ENABLE - 0.1e-9:.4e} 0 {ENABLE + 0.1e-9:.4e} {{vdd}})
vtn vtp 0 {vtune:.4f}
vrf vrp 0 0.9
{bits}
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(xdut.ta) v(xdut.tb) v(xdut.vgb)
tran 5p {stop:.4e} 0 {ngspice.MAX_STEP:.4e}
let cored = v(xdut.ta) - v(xdut.tb)
let vgb = v(xdut.vgb)
wrdata {record} cored vgb
.endc
.end
"""


def model_deck(card, name, vdd):
    lines = [f"model bench, compiled model {name}", f".include {card}",
             f"vdd vdd 0 {vdd}", "ven en 0 0", "vtn vtune 0 0.9"]
    lines += [f"vb{bit} band{bit} 0 0" for bit in range(3)]
    lines += [f"nmodel en vtune band0 band1 band2 freq env vgb div vdd 0 {name}", ".control", f"pre_osdi {OSDI}",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    for code in CODES:
        for bit in range(3):
            lines.append(f"alter vb{bit} dc={vdd * ((code >> bit) & 1)}")
        lines += [f"dc vtn {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}", "let freq_ghz = v(freq)",
                  f"wrdata model_code{code}.txt freq_ghz"]
    return "\n".join(lines + [".endc", ".end", ""])


def transistors(folder, name, vtune, codes):
    """One run: its record, the output frequency at the end of each code, and the largest move
    between the halves of one of those windows, relative."""
    record = f"{name}.txt"
    ngspice.run(folder, name, transistor_deck(vtune, codes, record), records=[record])
    data = read_wrdata(Path(folder) / record, ("cored", "vgb"))
    time, measured, moved = data["time"], [], 0.0
    for end, code in zip(code_ends(codes), codes):
        span = f"cored of code {code} in {name}"
        measured.append(3 * frequency(*clip(time, data["cored"], end - WINDOW, end), span))
        first = frequency(*clip(time, data["cored"], end - WINDOW, end - WINDOW / 2), span)
        second = frequency(*clip(time, data["cored"], end - WINDOW / 2, end), span)
        moved = max(moved, abs(second / first - 1))
    return data, measured, moved


def read_sweep(path):
    table = read_table(path, ("v-sweep", "freq_ghz"))
    if np.any(np.diff(table["v-sweep"]) <= 0) or np.any(table["freq_ghz"] <= 0):
        raise MeasureError(f"{path}: vtune must rise and the frequency be positive")
    return table["v-sweep"], table["freq_ghz"] * 1e9


def model_sweeps(folder):
    return {code: read_sweep(Path(folder) / f"model_code{code}.txt") for code in CODES}


def at_points(sweeps, code, values):
    vtune, freq = sweeps[code]
    picked = []
    for volts in values:
        k = np.argmin(np.abs(vtune - volts))
        if abs(vtune[k] - volts) > 1e-6:
            raise MeasureError(f"the model sweep has no point at vtune {volts} V")
        picked.append(freq[k])
    return picked


# CARD

def card(name, parameters, corner):
    lines = [f"* Generated by python3 -m measure.model, the model bench of signoff/resco.toml, at corner {corner}.",
             "* make model-cards fits it again.",
             f".model {name} resco_model ("]
    lines += [f"+ {key}={value:.6g}" for key, value in parameters.items()]
    return "\n".join(lines + ["+ )", ""])


# BENCH

def bench(folder, corner, vdd):
    if not OSDI.exists():
        raise MeasureError(f"{OSDI} is missing, run make model")

    runs = [(f"fit{n}", volts, codes) for n, (volts, codes) in enumerate(FIT_RUNS)]
    runs += [(f"compare{n}", volts, codes) for n, (volts, codes) in enumerate(COMPARE_RUNS)]
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        records = list(pool.map(lambda run: transistors(folder, *run), runs))

    fitted, compared, wakes = [], [], []
    for (name, volts, codes), (data, measured, _) in zip(runs, records):
        points = [(code, volts, f) for code, f in zip(codes, measured)]
        if name.startswith("fit"):
            fitted += points
            first = data["time"] <= code_ends(codes)[0]
            wakes.append(fit_envelope(data["time"][first], data["cored"][first], data["vgb"][first]))
        else:
            compared += points
    moves = [moved for _, _, moved in records]

    tuning, fit_pct = fit_tuning(*zip(*fitted))
    wake = {key: float(np.mean([figures[key] for figures in wakes])) for key in wakes[0]}
    parameters = {**{key: DESIGN[key] for key in ("l_tank", "c_couple", "var_mid")}, **tuning,
                  **{key: DESIGN[key] for key in ("env_kick", "handover")}, **wake}

    name = f"resco_{corner}"
    path = Path(folder) / f"{name}.model"
    path.write_text(card(name, parameters, corner))
    ngspice.run(folder, "model_sweep", model_deck(path, name, vdd))
    sweeps = model_sweeps(folder)

    def model_at(points):
        return [at_points(sweeps, code, [volts])[0] for code, volts, _ in points]

    low, high, overlap = band_set([(np.min(sweeps[code][1]), np.max(sweeps[code][1])) for code in CODES])
    return {
        "freq_error_pct": worst_error_pct(model_at(compared), [f for _, _, f in compared]),
        "fit_error_pct": worst_error_pct(model_at(fitted), [f for _, _, f in fitted]),
        "low_ghz": low / 1e9,
        "high_ghz": high / 1e9,
        "overlap_mhz": overlap / 1e6,
        "settle_ppm": max(moves) * 1e6,
        "env_final_v": wake["env_final"],
        "tau_grow_ns": wake["tau_grow"] * 1e9,
        "start_delay_ns": wake["start_delay"] * 1e9,
        "vgb_final_v": wake["vgb_final"],
    }


def main(argv=None):
    arguments = cli.parser("model", "Fit the Verilog-A model to the transistors, and compare it at other points.")
    arguments.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    if any(name not in os.environ for name in names):
        print(f"error: {', '.join(names)} must be set by signoff", file=sys.stderr)
        return 1
    return cli.run(lambda: bench(folder, os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])))


if __name__ == "__main__":
    sys.exit(main())
