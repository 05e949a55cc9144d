import math
import sys

from . import cli
from .leeson import TRIPLING_DB, leeson_dbc, noise_factor, tank_power
from .waveform import MeasureError

KEYS = ("f0_hz", "q_loaded", "rp_ohm", "swing_v", "in2_active", "temp_c")
POSITIVE = ("f0_hz", "q_loaded", "rp_ohm", "swing_v")
OFFSET = 1e6


def read_values(path):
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
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return values


def figures(values):
    for key in POSITIVE:
        if values[key] <= 0:
            raise MeasureError(f"{key} must be positive, not {values[key]:g}")
    if values["in2_active"] < 0:
        raise MeasureError(f"in2_active must not be negative, not {values['in2_active']:g}")
    kelvin = values["temp_c"] + 273.15
    if kelvin <= 0:
        raise MeasureError(f"temp_c of {values['temp_c']:g} lies below absolute zero")

    factor = noise_factor(values["in2_active"], values["rp_ohm"], kelvin)
    power = tank_power(values["swing_v"], values["rp_ohm"])
    core = leeson_dbc(OFFSET, values["f0_hz"], values["q_loaded"], power, factor, kelvin)
    print(f"note: pn_1mhz_dbc is an estimate, Leeson's formula with F = {factor:.3g} and no flicker corner, "
          f"plus {TRIPLING_DB:.2f} dB for tripling", file=sys.stderr)
    return {"pn_1mhz_dbc": core + TRIPLING_DB}


def main(argv=None):
    arguments = cli.parser("pn", "Phase-noise estimate of the tripled output at 1 MHz offset.")
    args = arguments.parse_args(argv)
    return cli.run(lambda: figures(read_values(cli.input_path(args.file, "pn"))))


if __name__ == "__main__":
    sys.exit(main())
