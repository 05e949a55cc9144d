import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

FO = 810e6
TWO_PI = 2 * np.pi


def time_grid(stop, seed=1, shortest=1e-12, longest=5e-12):
    """Adaptive-looking time points from 0 to stop, as ngspice writes them."""
    steps = np.random.default_rng(seed).uniform(shortest, longest, int(stop / shortest) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time < stop]


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    header = "".join(f" {name:<15}" for name in names)
    np.savetxt(path, table, fmt=" %.8e", delimiter=" ", header=header, comments="")
    return path


def run_cli(bench, *arguments, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", f"measure.{bench}", *map(str, arguments)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def pulse_train(phase, centre, angle, peak=1.0, fraction=0.05):
    """Drain-current pulses once a cycle of phase, above fraction of their peak for exactly angle degrees."""
    half = np.radians(angle) / 2
    floor = (np.cos(half) - fraction) / (1 - fraction)
    return peak * np.maximum(np.cos(phase - centre) - floor, 0) / (1 - floor)
