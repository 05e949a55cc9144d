import re
import subprocess
from pathlib import Path

from .waveform import MeasureError

# ngspice exits 0 after a failed analysis inside a control section, so its log is read too.
FAILED = re.compile(r"^\s*Error|simulation\(s\) aborted", re.MULTILINE)

# The trapezoidal rule runs the 810 MHz tank about 200 ppm slow at a 10 ps step, against 54 ppm
# at 5 ps, and moves the output's swing and spurs by under 1% and 0.2 dB.
MAX_STEP = 10e-12


def run(folder, name, deck, records=()):
    """Write name.sp into folder, run it there in batch mode and return its log."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or FAILED.search(text):
        raise MeasureError(f"ngspice failed in run {name}, see {log}")
    missing = [record for record in records if not (folder / record).exists()]
    if missing:
        raise MeasureError(f"run {name} wrote no {', '.join(missing)}, see {log}")
    return text
