import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cli, ngspice
from .waveform import MeasureError, read_table

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "resco_band_search.sv"
WRAPPER = ROOT / "benches" / "logic_cosim.sv"
RESET_BENCH = ROOT / "benches" / "logic_reset.sv"
OSDI = ROOT / "build" / "model" / "resco_model.osdi"
CARD = ROOT / "model" / "cards" / "resco_tt.model"

VDD = 1.8
CLOCK = 32e6
VTUNE = (0.2, 1.6)
VTUNE_MID = 0.9
SWEEP_STEP = 0.01
CODES = range(8)
EDGE = 1e-9
BRIDGE_DELAY = 100e-12
MAX_STEP = 0.2e-9  # the model's fo/8 keeps its rate within 0.05% at this step
INSET = 0.1  # end targets sit this fraction of the band's span inside its ends

# SEQUENCE
# A SAR ends 450 clk_ref cycles after en rises, 14.1 us, and a later wake decides after
# 152 cycles, 4.75 us. Each wake is held a little longer than that.
RESET = 100e-9
SAR_WAKE = 14.8e-6
WAKE = 5.2e-6
SLEEP = 0.4e-6
END_WAKES = 2
WALKS = ((0, 5), (7, 2))  # codes whose 0.9 V frequencies are the SAR target, then the next
WALK_WAKES = 7


# LOGIC PARAMETERS

def rtl_parameter(name, text=None):
    text = RTL.read_text() if text is None else text
    match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
    if not match:
        raise MeasureError(f"parameter {name} not found in {RTL.name}")
    return int(match.group(1))


def to_count(ghz, window):
    return ghz * 1e9 / 24 * window / CLOCK


def to_ghz(count, window):
    return count * 24 * CLOCK / window / 1e9


# RESET TEST

def parse_reset(text):
    values = {}
    for name in ("checked_bits", "unknown_outputs"):
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1 or not found[0].isdigit():
            raise MeasureError(f"the reset test printed no single integer {name}")
        values[name] = int(found[0])
    if values["checked_bits"] == 0:
        raise MeasureError("the reset test checked no output")
    return values["unknown_outputs"]


def reset_test(folder):
    program = folder / "logic_reset.vvp"
    run(f"iverilog -g2012 -o {program} {RESET_BENCH} {RTL}", folder, "logic_reset_build")
    return parse_reset(run(f"vvp -n {program}", folder, "logic_reset"))


def run(command, folder, name):
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(command, shell=True, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"'{command}' failed, see {log}")
    text = log.read_text()
    if ngspice.FAILED.search(text):
        raise MeasureError(f"'{command}' reports an error, see {log}")
    return text


# BANDS OF THE MODEL

def model_name(card):
    found = re.findall(r"^\s*\.model\s+(\S+)\s+resco_model\b", Path(card).read_text(), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise MeasureError(f"{card} holds no single resco_model card")
    return found[0]


def sweep_deck(card, name):
    sweeps = []
    for code in CODES:
        sweeps += [f"alter vb{bit} dc = {VDD * (code >> bit & 1):g}" for bit in range(3)]
        sweeps += [f"dc vtune {VTUNE[0]} {VTUNE[1]} {SWEEP_STEP}", "let ghz = v(freq)", f"wrdata band_{code}.txt ghz"]
    # The model sleeps through the sweep, because its start-up states have no operating
    # point of their own with en high. The tuned frequency does not depend on en.
    return f"""logic bench, band sweep of the model
.include {card}
vdd vdd 0 {VDD}
ven en 0 0
vtune vtune 0 {VTUNE_MID}
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
nmodel en vtune band0 band1 band2 freq env vgb div vdd 0 {name}
.control
pre_osdi {OSDI}
set wr_singlescale
set wr_vecnames
option numdgt=8
{chr(10).join(sweeps)}
.endc
.end
"""


def band(path):
    """Lowest, highest and mid-vtune output frequency of one code's sweep, in GHz."""
    data = read_table(path, ("ghz",))
    names = list(data)
    vtune, ghz = data[names[0]], data["ghz"]
    if vtune.min() > VTUNE[0] + 1e-6 or vtune.max() < VTUNE[1] - 1e-6:
        raise MeasureError(f"{path}: the sweep does not span vtune {VTUNE[0]} to {VTUNE[1]} V")
    if np.any(ghz <= 0):
        raise MeasureError(f"{path}: a frequency at or below zero")
    order = np.argsort(vtune)
    return float(ghz.min()), float(ghz.max()), float(np.interp(VTUNE_MID, vtune[order], ghz[order]))


def bands(folder, card):
    ngspice.run(folder, "sweep", sweep_deck(card, model_name(card)))
    return {code: band(folder / f"band_{code}.txt") for code in CODES}


def valid_codes(ghz, table):
    return {code for code, (low, high, _) in table.items() if low <= ghz <= high}


# CASES

@dataclass
class Case:
    name: str
    targets: list  # one count for each wake, the first one the SAR's
    wakes: list = field(default_factory=list)  # (on, off, next) times of each wake


def cases(table, window):
    found = []
    for code in CODES:
        low, high, _ = table[code]
        inset = INSET * (high - low)
        for end, ghz in (("low", low + inset), ("high", high - inset)):
            target = round(to_count(ghz, window))
            found.append(Case(f"band {code} {end} end", [target] * (1 + END_WAKES)))
    for start, finish in WALKS:
        first = round(to_count(table[start][2], window))
        second = round(to_count(table[finish][2], window))
        found.append(Case(f"walk from band {start} to band {finish}", [first] + [second] * WALK_WAKES))
    return found


def schedule(found):
    """Times of every wake, and the (time, rst_n, en, target) steps of the sources."""
    time = 0.0
    steps = []
    for case in found:
        steps.append((time, 0, 0, case.targets[0]))
        time += RESET
        steps.append((time, 1, 0, case.targets[0]))
        time += SLEEP
        for number, target in enumerate(case.targets):
            steps.append((time, 1, 1, target))
            off = time + (SAR_WAKE if number == 0 else WAKE)
            case.wakes.append((time, off, off + SLEEP))
            following = case.targets[number + 1] if number + 1 < len(case.targets) else target
            steps.append((off, 1, 0, following))
            time = off + SLEEP
    return steps, time


def pwl(steps, value):
    points = []
    last = None
    for time, *levels in steps:
        level = value(*levels)
        if last is None:
            points.append((0.0, level))
        elif level != last:
            points += [(time, last), (time + EDGE, level)]
        last = level
    return "pwl(" + " ".join(f"{time:.6e} {level:g}" for time, level in points) + ")"


def cosim_deck(card, name, steps, stop, width):
    sources = [f"vrst rst_n 0 {pwl(steps, lambda reset, en, target: VDD * reset)}",
               f"ven en 0 {pwl(steps, lambda reset, en, target: VDD * en)}"]
    for bit in range(width):
        sources.append(f"vt{bit} target{bit} 0 {pwl(steps, lambda reset, en, target, bit=bit: VDD * (target >> bit & 1))}")
    analog = " ".join(["clk_ref", "rst_n", "en", "div"] + [f"target{bit}" for bit in range(width)])
    digital = " ".join(["d_clk", "d_rst", "d_en", "d_div"] + [f"d_target{bit}" for bit in range(width)])
    # the wrapper's vectors are declared high bit first, and d_cosim takes them in that order
    logic_in = " ".join([f"d_target{bit}" for bit in reversed(range(width))] + ["d_div", "d_en", "d_rst", "d_clk"])
    half = 0.5 / CLOCK
    return f"""logic bench around the model
.include {card}
vdd vdd 0 {VDD}
vclk clk_ref 0 pulse(0 {VDD} 0 {EDGE:g} {EDGE:g} {half - EDGE:.6e} {1 / CLOCK:.6e})
{chr(10).join(sources)}
vtune vtune 0 {VTUNE_MID}
nmodel en vtune band0 band1 band2 freq env vgb div vdd 0 {name}
.model sense adc_bridge(in_low={VDD / 2} in_high={VDD / 2} rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g})
.model drive dac_bridge(out_low=0 out_high={VDD} t_rise={EDGE:g} t_fall={EDGE:g})
.model search d_cosim simulation="ivlng" sim_args=["logic.vvp"]
asense [{analog}] [{digital}] sense
asearch [{logic_in}] [d_done d_code2 d_code1 d_code0] search
adrive [d_code0 d_code1 d_code2] [band0 band1 band2] drive
.control
pre_osdi {OSDI}
tran {MAX_STEP:g} {stop:.6e} 0 {MAX_STEP:g}
eprvcd d_en d_rst d_done d_code2 d_code1 d_code0 > logic.vcd
.endc
.end
"""


# RECORD

def read_vcd(text):
    """Changes of each digital node as lists of (seconds, '0', '1', 'x' or 'z')."""
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s*\$end", text)
    if not scale:
        raise MeasureError("the VCD record has no timescale")
    unit = int(scale.group(1)) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[scale.group(2)]
    names = dict(re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", text))
    if not names:
        raise MeasureError("the VCD record declares no signal")
    body = text.split("$enddefinitions", 1)
    if len(body) != 2:
        raise MeasureError("the VCD record has no end of definitions")
    changes = {name: [] for name in names.values()}
    time = 0.0
    for token in body[1].split()[1:]:
        if token.startswith("#"):
            try:
                time = int(token[1:]) * unit
            except ValueError:
                raise MeasureError(f"the VCD record has a garbled time '{token}'") from None
        elif token in ("$dumpvars", "$end"):
            continue
        elif token[0] in "01xzXZ" and token[1:] in names:
            changes[names[token[1:]]].append((time, token[0].lower()))
        else:
            raise MeasureError(f"the VCD record has a garbled change '{token}'")
    for name, values in changes.items():
        if not values:
            raise MeasureError(f"the VCD record holds no value of {name}")
    return changes


def value_at(changes, time):
    """The value after every change up to and including time."""
    value = "x"
    for when, level in changes:
        if when > time:
            break
        value = level
    return value


def code_at(record, time):
    bits = [value_at(record[f"d_code{bit}"], time) for bit in range(3)]
    if any(bit not in "01" for bit in bits):
        return None
    return sum(int(bit) << n for n, bit in enumerate(bits))


# JUDGEMENT

def judge(record, found, table, window):
    """The code after each wake and the failures of each case, as text."""
    for name in ("d_en", "d_done", "d_code0", "d_code1", "d_code2"):
        if name not in record:
            raise MeasureError(f"the VCD record has no {name}")
    code_changes = sorted(time for bit in range(3) for time, _ in record[f"d_code{bit}"][1:])

    results = {}
    for case in found:
        problems = []
        start, end = case.wakes[0][0], case.wakes[-1][2]
        for time in code_changes:
            if start <= time <= end and value_at(record["d_en"], time) == "1" \
                    and value_at(record["d_done"], time - 1e-12) == "1":
                problems.append(f"code changes at {time * 1e6:.3f} us with en high after the SAR")

        codes = []
        for number, (_, _, following) in enumerate(case.wakes):
            valid = valid_codes(to_ghz(case.targets[number], window), table)
            after = code_at(record, following)
            before = codes[-1] if codes else None
            codes.append(after)
            if after is None:
                problems.append(f"wake {number} leaves the code unknown")
                break
            if number == 0:
                if value_at(record["d_done"], following) != "1":
                    problems.append("done is not high after the SAR wake")
                if after not in valid:
                    problems.append(f"the SAR ends on code {after}, valid {sorted(valid)}")
            elif before in valid:
                if after not in valid:
                    problems.append(f"wake {number} moves the code from {before} to {after}, valid {sorted(valid)}")
            elif after - before != np.sign(nearest(valid, before) - before):
                problems.append(f"wake {number} moves the code from {before} to {after}, "
                                f"not by one towards {sorted(valid)}")
        if codes[-1] is not None and codes[-1] not in valid_codes(to_ghz(case.targets[-1], window), table):
            problems.append(f"the case ends on code {codes[-1]}")
        results[case.name] = (codes, problems)
    return results


def nearest(valid, code):
    if not valid:
        raise MeasureError("no band of the model holds the target")
    return min(valid, key=lambda candidate: abs(candidate - code))


def logic_bench(folder, card):
    window = rtl_parameter("WINDOW")
    width = rtl_parameter("WIDTH")
    table = bands(folder, card)
    found = cases(table, window)
    steps, stop = schedule(found)
    for case in found:
        if max(case.targets) >= 1 << width:
            raise MeasureError(f"{case.name}: a target of {max(case.targets)} does not fit {width} bits")

    run(f"iverilog -g2012 -o logic.vvp {WRAPPER} {RTL}", folder, "logic_build")
    ngspice.run(folder, "logic", cosim_deck(card, model_name(card), steps, stop, width), records=["logic.vcd"])
    vcd = folder / "logic.vcd"
    results = judge(read_vcd(vcd.read_text()), found, table, window)

    lines = [f"band {code}: {low:.4f} to {high:.4f} GHz, {mid:.4f} GHz at {VTUNE_MID} V "
             f"({to_count(mid, window):.1f} counts)" for code, (low, high, mid) in table.items()]
    for case in found:
        codes, problems = results[case.name]
        lines.append(f"{case.name}: targets {case.targets}, codes {codes}: {'; '.join(problems) or 'pass'}")
    (folder / "logic_cases.txt").write_text("\n".join(lines) + "\n")
    for name, (_, problems) in results.items():
        for problem in problems:
            print(f"{name}: {problem}", file=sys.stderr)
    return sum(1 for _, problems in results.values() if problems), len(found)


def main(argv=None):
    arguments = argparse.ArgumentParser(prog="python3 -m measure.logic",
                                        description="Reset test and self-checking bench of the band search.")
    arguments.add_argument("--card", default=str(CARD), help="model card, default the tt card")
    args = arguments.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR must be set", file=sys.stderr)
        return 1
    folder = Path(folder).resolve()
    init = folder / ".spiceinit"
    if not init.exists():
        init.write_text("set num_threads=1\n")

    def compute():
        for path in (RTL, WRAPPER, RESET_BENCH, OSDI, Path(args.card)):
            if not path.exists():
                raise MeasureError(f"{path} is missing")
        unknown = reset_test(folder)
        failures, count = logic_bench(folder, Path(args.card).resolve())
        return {"unknown_outputs": unknown, "failures": failures, "cases": count}

    return cli.run(compute)


if __name__ == "__main__":
    sys.exit(main())
