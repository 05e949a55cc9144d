import argparse
import os
import sys

import numpy as np

from . import cli, pn
from .waveform import MeasureError, read_wrdata

KEYS = ("vref_hz", "vtune_hz", "vdd_hz", "fit_start_s", "fit_stop_s")
COLUMNS = ("cored", "vref", "vtune", "vdd", "vrefq", "gate")
TONES = ("vref", "vtune", "vdd")
TRANSIENT = "tone_tran.txt"
MIN_TONE_CYCLES = 2
MIN_SEPARATION = 0.75  # tones at least this many cycles of the window apart


# INPUTS

def read_values(path):
    values = pn.read_pairs(path, KEYS)
    for key in KEYS:
        if values[key] <= 0:
            raise MeasureError(f"{key} must be positive, not {values[key]:g}")
    if values["fit_start_s"] >= values["fit_stop_s"]:
        raise MeasureError("the fit window must end after it starts")
    return values


def load(path):
    values = read_values(path)
    data = read_wrdata(os.path.join(os.path.dirname(path), TRANSIENT), COLUMNS)
    return values, pn.cycle_record(data, COLUMNS[1:])


# FIT

def fit_tones(time, series, frequencies):
    """Phasors of series at each frequency, with an offset and a linear drift fitted alongside.

    A phasor P stands for Re(P exp(j w t)) on the record's own time axis, so phasors of two
    series at one frequency divide into their transfer. Also returns the residual's rms.
    """
    length = time[-1] - time[0]
    if length * min(frequencies) < MIN_TONE_CYCLES:
        raise MeasureError(f"the fit window of {length:.4g} s holds fewer than {MIN_TONE_CYCLES} cycles "
                           f"of {min(frequencies):.4g} Hz")
    ordered = np.sort(frequencies)
    if np.any(np.diff(ordered) * length < MIN_SEPARATION):
        raise MeasureError(f"two tones lie closer than {MIN_SEPARATION} cycles of the fit window")

    omega = 2 * np.pi * np.asarray(frequencies)
    design = [np.ones_like(time), time - np.mean(time)]
    for w in omega:
        design += [np.cos(w * time), np.sin(w * time)]
    design = np.column_stack(design)
    coefficients = np.linalg.lstsq(design, series, rcond=None)[0]
    residual = np.sqrt(np.mean((design @ coefficients - series) ** 2))
    return coefficients[2::2] - 1j * coefficients[3::2], residual


def sensitivities(values, record):
    time = record["time"]
    inside = (time >= values["fit_start_s"]) & (time <= values["fit_stop_s"])
    if np.count_nonzero(inside) < 100:
        raise MeasureError("the record holds too few cycles in the fit window")
    frequencies = [values[f"{name}_hz"] for name in TONES]
    t = time[inside]
    phasors = {name: fit_tones(t, record[name][inside], frequencies)[0] for name in ("vref", "vtune", "vdd", "gate")}
    deviation, residual = fit_tones(t, record["frequency"][inside], frequencies)
    index = {name: k for k, name in enumerate(TONES)}

    # Kvco over the varactor's own bias, and the vref transfer with the gates' move taken out,
    # as the pn bench takes them.
    vtune = index["vtune"]
    bias = phasors["vtune"][vtune] - phasors["gate"][vtune]
    if abs(bias) < 1e-4:
        raise MeasureError(f"the vtune tone moves the varactor's bias by {abs(bias) * 1e3:.3g} mV")
    kvco = deviation[vtune] / bias
    vref = index["vref"]
    if abs(phasors["vref"][vref]) < 1e-4:
        raise MeasureError(f"the vref tone is {abs(phasors['vref'][vref]) * 1e3:.3g} mV")
    kref = (deviation[vref] + np.real(kvco) * phasors["gate"][vref]) / phasors["vref"][vref]
    vdd = index["vdd"]
    if abs(phasors["vdd"][vdd]) < 1e-4:
        raise MeasureError(f"the vdd tone is {abs(phasors['vdd'][vdd]) * 1e3:.3g} mV")
    kvdd = deviation[vdd] / phasors["vdd"][vdd]
    amplitudes = tuple(abs(phasors[name][index[name]]) for name in TONES)
    return {"kvco": kvco, "kref": kref, "kvdd": kvdd, "deviation": deviation, "residual": residual,
            "amplitudes": amplitudes, "window": t[-1] - t[0]}


def figures(values, record):
    found = sensitivities(values, record)
    print(f"note: sensitivities at fo from tones of {values['vref_hz'] / 1e6:.3g} MHz on vref, "
          f"{values['vtune_hz'] / 1e6:.3g} MHz on vtune and {values['vdd_hz'] / 1e6:.3g} MHz on vdd, fitted to "
          f"the frequency over {pn.CYCLES} core cycles with an offset and a drift; Kvco is over the varactor's "
          f"bias and the vref transfer has the gates' move with vrefq taken out, as in the pn bench",
          file=sys.stderr)
    return {
        "kvco_tone_mhz_v": abs(found["kvco"]) / 1e6,
        "kref_tone_mhz_v": abs(found["kref"]) / 1e6,
        "kvdd_tone_mhz_v": abs(found["kvdd"]) / 1e6,
        "residual_khz": found["residual"] / 1e3,
    }


# RECORD

def agreement_db(tone, step):
    return 20 * np.log10(abs(tone) / abs(step))


def corner_rows(folder, corner):
    tone_values, tone_record = load(os.path.join(folder, f"tone_{corner}", "spec", "tone", corner, "tone.txt"))
    tones = sensitivities(tone_values, tone_record)
    values, record, detector = pn.load(os.path.join(folder, f"pn_{corner}", "spec", "pn", corner, "pn.txt"))
    at_1mhz = pn.sensitivities(values, record, pn.OFFSET)
    at_vdd = pn.sensitivities(values, record, tone_values["vdd_hz"])
    at_vref = pn.sensitivities(values, record, tone_values["vref_hz"])

    steps = []
    for name, step, stop, start in (("vref", values["vref_step_s"], values["vtune_step_s"], values["enable_s"]),
                                    ("vtune", values["vtune_step_s"], values["vdd_step_s"], values["vref_step_s"]),
                                    ("vdd", values["vdd_step_s"], record["time"][-1], values["vtune_step_s"])):
        delay, move = pn.step_response(record["time"], record[name], step, stop - pn.GUARD, start + pn.SKIP)
        steps.append(abs(pn.settled_change(delay, move)))

    s_det = pn.detector_density(detector)
    levels = pn.estimate(values, at_1mhz, s_det)[0]
    swapped = dict(at_1mhz, kvco=np.real(tones["kvco"]), kref=tones["kref"])
    with_tones = pn.estimate(values, swapped, s_det)[0]
    return {
        "corner": corner,
        "kvco": (abs(tones["kvco"]), abs(at_1mhz["kvco"])),
        "kref": (abs(tones["kref"]), abs(at_vref["kref"])),
        "kvdd": (abs(tones["kvdd"]), abs(at_vdd["kvdd"]), abs(at_1mhz["kvdd"])),
        "residual": tones["residual"],
        "total": (levels["pn_1mhz_dbc"], with_tones["pn_1mhz_dbc"]),
        "frequencies": tuple(tone_values[f"{name}_hz"] for name in TONES),
        "window": tones["window"],
        "tones": tones["amplitudes"],
        "steps": tuple(steps),
    }


def record_text(rows, commit):
    vref_hz, vtune_hz, vdd_hz = rows[0]["frequencies"]
    amplitudes, steps, window = rows[0]["tones"], rows[0]["steps"], rows[0]["window"]
    lines = [
        "# Tone check of the phase-noise sensitivities",
        "",
        f"Generated by `make tone` on commit {commit}, from the whole circuit with the drawn cells extracted "
        "and the rest on the schematic. It is rewritten by every run of the target, so it is not edited by hand.",
        "",
        "The pn bench takes the sensitivities of its modulation terms from steps in its own transient: Kvco from "
        f"the settled move after a {steps[1] * 1e3:.0f} mV vtune step, over the varactor's own bias, and the "
        f"loop's vref transfer and the pushing from the responses to a {steps[0] * 1e3:.0f} mV vref step and a "
        f"{steps[2] * 1e3:.0f} mV supply step. The tone bench puts {amplitudes[0] * 1e3:.0f} mV at "
        f"{vref_hz / 1e6:.3g} MHz on vref, {amplitudes[1] * 1e3:.0f} mV at {vtune_hz / 1e6:.3g} MHz on vtune and "
        f"{amplitudes[2] * 1e3:.0f} mV at {vdd_hz / 1e6:.3g} MHz on vdd into one transient after the carrier has "
        "settled, and fits a sinusoid at each tone's frequency, with an offset and a linear drift, to the core's "
        f"frequency over {window * 1e6:.1f} us. Both take the gates' move with vrefq out of the vref transfer. "
        "The step-derived transfers below are taken at the tones' frequencies, Kvco at the step's settled move, "
        "and the agreement is the tone's figure over the step's, in dB.",
        "",
        "## Sensitivities at fo",
        "",
        f"| Corner | Kvco, tone at {vtune_hz / 1e6:.3g} MHz | Kvco, step | Agreement | vref transfer, tone "
        f"at {vref_hz / 1e6:.3g} MHz | vref transfer, step | Agreement | Pushing, tone at {vdd_hz / 1e6:.3g} MHz "
        "| Pushing, step | Agreement | Fit residual |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        kvco, kref, kvdd = row["kvco"], row["kref"], row["kvdd"]
        lines.append(f"| {row['corner']} | {kvco[0] / 1e6:.2f} MHz/V | {kvco[1] / 1e6:.2f} MHz/V | "
                     f"{agreement_db(*kvco):+.2f} dB | {kref[0] / 1e6:.2f} MHz/V | {kref[1] / 1e6:.2f} MHz/V | "
                     f"{agreement_db(*kref):+.2f} dB | {kvdd[0] / 1e6:.2f} MHz/V | {kvdd[1] / 1e6:.2f} MHz/V | "
                     f"{agreement_db(kvdd[0], kvdd[1]):+.2f} dB | {row['residual'] / 1e3:.2f} kHz |")
    lines += [
        "",
        "## Effect on the estimate",
        "",
        "The pn bench's estimate at 1 MHz, and the same estimate with the tones' Kvco and vref transfer in "
        "place of the steps'. Pushing is no term of the estimate, because the bench's supply is ideal.",
        "",
        "| Corner | pn_1mhz_dbc, steps | With the tones' sensitivities | Pushing at 1 MHz, step |",
        "|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['total'][0]:.1f} dBc/Hz | {row['total'][1]:.1f} dBc/Hz | "
                     f"{row['kvdd'][2] / 1e6:.2f} MHz/V |")
    return "\n".join(lines) + "\n"


def write_record(folder, output, corners, commit):
    rows = [corner_rows(folder, corner) for corner in corners]
    text = record_text(rows, commit)
    with open(output, "w") as handle:
        handle.write(text)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["record"]:
        arguments = argparse.ArgumentParser(prog="python3 -m measure.tone record",
                                            description="Write the tone record from tone and pn runs.")
        arguments.add_argument("folder", help="folder holding tone_CORNER and pn_CORNER run folders")
        arguments.add_argument("output", help="markdown file to write")
        arguments.add_argument("--corners", nargs="+", required=True)
        arguments.add_argument("--commit", required=True, help="commit the runs were made on")
        args = arguments.parse_args(argv[1:])
        try:
            write_record(args.folder, args.output, args.corners, args.commit)
        except MeasureError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0

    arguments = cli.parser("tone", f"Sensitivities of the core's frequency from tones, with {TRANSIENT} "
                                   "beside the input file.")
    args = arguments.parse_args(argv)
    return cli.run(lambda: figures(*load(cli.input_path(args.file, "tone"))))


if __name__ == "__main__":
    sys.exit(main())
