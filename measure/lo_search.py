import os
import sys
from pathlib import Path

import numpy as np

from . import cli, lo, ngspice, stress
from .signal import frequency
from .waveform import MeasureError, clip, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
EDGES = {"2400": 2.400e9, "2483": 2.4835e9}
TOLERANCE = 5e6  # the output must land this close to each edge
CODES = range(8)
VTUNE = (0.2, 1.6)
SURVEY_CODES = (2, 5)
SURVEY_VTUNE = (0.9, 0.55, 1.25)  # the setting seldom leaves this span, where a parabola holds best
SURVEY_STOP = 130e-9  # each survey point is a wake of its own from enable at 10 ns
SURVEY_WINDOW = 40e-9
FINAL_STOP = 250e-9  # swing, spurs and current hold within 0.3% and 0.1 dB from 150 ns on
FINAL_START = FINAL_STOP - lo.WINDOW - 10e-9
RERUNS = 2  # the survey's vtune parabola is least exact far from 0.9 V
COLUMNS = ("outd", "cored", "idd") + stress.COLUMNS

SAVES = {
    "outd": "v(outp) - v(outn)", "cored": "v(xdut.ta) - v(xdut.tb)", "idd": "-vdd#branch + viref#branch",
    "ta": "v(xdut.ta)", "tb": "v(xdut.tb)", "tail": "v(xdut.tail)", "core_ga": "v(xdut.xcore.ga)",
    "core_gb": "v(xdut.xcore.gb)", "mp": "v(xdut.mp)", "mn": "v(xdut.mn)", "mix_common": "v(xdut.xmix.common)",
    "outp": "v(outp)", "outn": "v(outn)", "buffer_common": "v(xdut.xbuf.common)", "vtune": "v(vtune)",
    "var_ga": "v(xdut.xvar.ga)", "var_gb": "v(xdut.xvar.gb)",
}
for bit in range(3):
    for node in ("d", "gate", "s"):
        SAVES[f"bank_{node}{bit}"] = f"v(xdut.xbank.{node}{bit})"


# DECKS

def harness():
    text = (ROOT / "benches" / "harness.sp").read_text()
    top = ROOT / "spice" / "resco_top.spice"
    return text.replace(".include ../spice/resco_top.spice", f".include {top}")


def deck(code, vtune, stop, start, columns, record):
    saves = sorted({token for name in columns for token in SAVES[name].replace("-", " ").replace("+", " ").split()
                    if token.startswith(("v(", "vdd#", "viref#"))})
    lets = "\n".join(f"let {name} = {SAVES[name]}" for name in columns)
    bits = [(code >> bit) & 1 for bit in range(3)]
    return f"""lo search run
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
{harness()}
.param band0_set={bits[0]} band1_set={bits[1]} band2_set={bits[2]}
ven enp 0 pwl(0 0 10n 0 10.2n {{vdd}})
vtn vtp 0 {vtune:.4f}
vrf vrp 0 0.9
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save {' '.join(saves)}
tran 5p {stop:.4e} {start:.4e} {ngspice.MAX_STEP:.4e}
{lets}
wrdata {record} {' '.join(columns)}
.endc
.end
"""


def simulate(folder, name, code, vtune, stop, start, columns):
    record = f"{name}.txt"
    ngspice.run(folder, name, deck(code, vtune, stop, start, columns, record), records=[record])
    return read_wrdata(Path(folder) / record, columns)


# TUNING MODEL
# The tank capacitance is taken as smooth in vtune and as linear in the band code, so 1/f^2 is
# a + b (code - 5) + q(vtune), with q a parabola through the three vtune points at code 5. The
# bank is not exactly additive, so a code that the survey has run at the first vtune takes its
# own offset from that run instead of the line.

def output_frequency(data, start, stop):
    return 3 * frequency(*clip(data["time"], data["cored"], start, stop), "cored")


def tuning_model(low_code, high_code):
    x_low = 1 / low_code ** 2
    x_high = np.array([1 / f ** 2 for f in high_code])
    per_code = (x_high[0] - x_low) / (SURVEY_CODES[1] - SURVEY_CODES[0])
    parabola = np.polyfit(SURVEY_VTUNE, x_high, 2)
    return per_code, parabola


def setting(target, per_code, parabola, surveyed=None):
    """Band code and vtune for a target output frequency, the vtune nearest mid-range.

    surveyed maps a code to its output frequency at the first survey vtune.
    """
    surveyed = surveyed or {}
    grid = np.linspace(*VTUNE, 281)
    curve = np.polyval(parabola, grid) - np.polyval(parabola, SURVEY_VTUNE[0])
    top = np.polyval(parabola, SURVEY_VTUNE[0])
    best = None
    for code in CODES:
        offset = 1 / surveyed[code] ** 2 if code in surveyed else top + per_code * (code - SURVEY_CODES[1])
        residual = curve + offset - 1 / target ** 2
        sign = np.sign(residual)
        crossings = np.flatnonzero(sign[:-1] != sign[1:])
        for i in crossings:
            vtune = grid[i] - residual[i] * (grid[i + 1] - grid[i]) / (residual[i + 1] - residual[i])
            if best is None or abs(vtune - 0.9) < abs(best[1] - 0.9):
                best = (code, vtune)
    if best is None:
        raise MeasureError(f"no band code reaches {target / 1e9:.4g} GHz within vtune "
                           f"{VTUNE[0]} to {VTUNE[1]} V by the survey's tuning model")
    return best


def slope(parabola, vtune):
    return np.polyval(np.polyder(parabola), vtune)


# SEARCH

def survey_point(folder, name, code, vtune):
    data = simulate(folder, name, code, vtune, SURVEY_STOP, SURVEY_STOP - SURVEY_WINDOW - 10e-9, ("cored",))
    return output_frequency(data, SURVEY_STOP - SURVEY_WINDOW, SURVEY_STOP)


def search(folder):
    low_code = survey_point(folder, "survey_low", SURVEY_CODES[0], SURVEY_VTUNE[0])
    high_code = [survey_point(folder, f"survey_high{n}", SURVEY_CODES[1], volts)
                 for n, volts in enumerate(SURVEY_VTUNE)]
    per_code, parabola = tuning_model(low_code, high_code)
    surveyed = {SURVEY_CODES[0]: low_code, SURVEY_CODES[1]: high_code[0]}

    results = {}
    for edge, target in EDGES.items():
        code, vtune = setting(target, per_code, parabola, surveyed)
        while code not in surveyed:
            surveyed[code] = survey_point(folder, f"survey_code{code}", code, SURVEY_VTUNE[0])
            code, vtune = setting(target, per_code, parabola, surveyed)
        for attempt in range(RERUNS + 1):
            data = simulate(folder, f"lo_{edge}", code, vtune, FINAL_STOP, FINAL_START, COLUMNS)
            figures = lo.figures(data)
            landed = frequency(*clip(data["time"], data["outd"], FINAL_STOP - lo.WINDOW, FINAL_STOP), "outd")
            if abs(landed - target) <= TOLERANCE:
                break
            vtune += (1 / target ** 2 - 1 / landed ** 2) / slope(parabola, vtune)
            vtune = min(max(vtune, VTUNE[0]), VTUNE[1])
        else:
            raise MeasureError(f"the output lands at {landed / 1e9:.5g} GHz for the {target / 1e9:.5g} GHz edge, "
                               f"more than {TOLERANCE / 1e6:g} MHz away")
        figures.update(stress.peaks(data, FINAL_STOP - lo.WINDOW, FINAL_STOP))
        figures[f"code_{edge}"] = code
        figures[f"vtune_{edge}"] = vtune
        figures[f"fout_{edge}_ghz"] = landed / 1e9
        figures[f"runs_{edge}"] = attempt + 1
        results[edge] = figures
    return results


def worst(results):
    edges = list(results.values())
    combined = {
        "ratio": max((edge["ratio"] for edge in edges), key=lambda ratio: abs(ratio - 3)),
        "fo_dbc": max(edge["fo_dbc"] for edge in edges),
        "f2o_dbc": max(edge["f2o_dbc"] for edge in edges),
        "swing_mv": min(edge["swing_mv"] for edge in edges),
        "idd_ma": max(edge["idd_ma"] for edge in edges),
    }
    for name, _, _, _ in stress.FIGURES:
        combined[name] = max(edge[name] for edge in edges)
    for edge in EDGES:
        for name in (f"code_{edge}", f"vtune_{edge}", f"fout_{edge}_ghz", f"runs_{edge}"):
            combined[name] = results[edge][name]
    return combined


def main(argv=None):
    arguments = cli.parser("lo_search", "Band code and vtune for both band edges, then the lo figures of the worse edge.")
    args = arguments.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        print("error: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set by signoff", file=sys.stderr)
        return 1
    return cli.run(lambda: worst(search(folder)))


if __name__ == "__main__":
    sys.exit(main())
