import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import cli, lo, stress
from .signal import frequency
from .waveform import MeasureError, clip, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
EDGES = {"2400": 2.400e9, "2483": 2.4835e9}
TOLERANCE = 5e6  # the output must land this close to each edge
CODES = range(8)
VTUNE = (0.2, 1.6)
SURVEY_CODES = (2, 5)
SURVEY_VTUNE = (0.9, 0.4, 1.4)
FIRST = 250e-9  # survey time at the first setting, measured over its last 70 ns
STEP = 100e-9  # survey time at each vtune after the first
SETTLE = 50e-9  # survey time left for the tank to settle after a vtune step
FINAL_STOP = 500e-9
FINAL_START = 280e-9  # records start here, so lo.figures takes its window from 300 ns on
RERUNS = 2  # the survey's model is least exact far from the survey codes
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


def deck(code, vtune_points, stop, start, columns, record):
    # vtune_points is a list of (time, volts); vtune steps take 1 ns through the pin's 1 kohm
    pwl = []
    for time, volts in vtune_points:
        if pwl:
            pwl.append(f"{time:.4e} {pwl[-1].split()[1]}")
            time += 1e-9
        pwl.append(f"{time:.4e} {volts:.4f}")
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
vtn vtp 0 pwl({' '.join(pwl)})
vrf vrp 0 0.9
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save {' '.join(saves)}
tran 5p {stop:.4e} {start:.4e} 5p
{lets}
wrdata {record} {' '.join(columns)}
.endc
.end
"""


def simulate(folder, name, code, vtune_points, stop, start, columns):
    path = Path(folder)
    record = path / f"{name}.txt"
    (path / f"{name}.sp").write_text(deck(code, vtune_points, stop, start, columns, record))
    with open(path / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=path, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not record.exists():
        raise MeasureError(f"ngspice failed in run {name}, see {path / (name + '.log')}")
    return read_wrdata(record, columns)


# TUNING MODEL
# The tank capacitance is taken as linear in the band code and smooth in vtune, so 1/f^2 is
# a + b (code - 5) + q(vtune), with q a parabola through the three vtune points at code 5.

def output_frequency(data, start, stop):
    return 3 * frequency(*clip(data["time"], data["cored"], start, stop), "cored")


def tuning_model(low_code, high_code):
    x_low = 1 / low_code ** 2
    x_high = np.array([1 / f ** 2 for f in high_code])
    per_code = (x_high[0] - x_low) / (SURVEY_CODES[1] - SURVEY_CODES[0])
    parabola = np.polyfit(SURVEY_VTUNE, x_high, 2)
    return per_code, parabola


def setting(target, per_code, parabola):
    """Band code and vtune for a target output frequency, the vtune nearest mid-range."""
    grid = np.linspace(*VTUNE, 281)
    curve = np.polyval(parabola, grid)
    best = None
    for code in CODES:
        residual = curve + per_code * (code - SURVEY_CODES[1]) - 1 / target ** 2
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

def search(folder):
    survey_stop = FIRST + STEP * (len(SURVEY_VTUNE) - 1)
    low = simulate(folder, "survey_low", SURVEY_CODES[0], [(0, SURVEY_VTUNE[0])], FIRST, 150e-9, ("cored",))
    points = [(0, SURVEY_VTUNE[0])] + [(FIRST + STEP * i, v) for i, v in enumerate(SURVEY_VTUNE[1:])]
    high = simulate(folder, "survey_high", SURVEY_CODES[1], points, survey_stop, 150e-9, ("cored",))
    high_code = [output_frequency(high, FIRST - 70e-9, FIRST)]
    for i in range(1, len(SURVEY_VTUNE)):
        end = FIRST + STEP * i
        high_code.append(output_frequency(high, end - STEP + SETTLE, end))
    per_code, parabola = tuning_model(output_frequency(low, FIRST - 70e-9, FIRST), high_code)

    results = {}
    for edge, target in EDGES.items():
        code, vtune = setting(target, per_code, parabola)
        for attempt in range(RERUNS + 1):
            data = simulate(folder, f"lo_{edge}", code, [(0, vtune)], FINAL_STOP, FINAL_START, COLUMNS)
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
        for name in (f"code_{edge}", f"vtune_{edge}", f"fout_{edge}_ghz"):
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
