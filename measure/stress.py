from collections import namedtuple

import numpy as np

from .waveform import MeasureError, clip

Device = namedtuple("Device", "group instance drain gate source")

# DEVICES
# Terminals are wrdata columns, each the voltage of one node of resco_top.
DEVICES = (
    Device("core", "xcore.xm1", "ta", "core_ga", "tail"),
    Device("core", "xcore.xm2", "tb", "core_gb", "tail"),
    Device("switch", "xbank.xm0", "bank_d0", "bank_gate0", "bank_s0"),
    Device("switch", "xbank.xm1", "bank_d1", "bank_gate1", "bank_s1"),
    Device("switch", "xbank.xm2", "bank_d2", "bank_gate2", "bank_s2"),
    Device("lo", "xmix.xlo1", "mp", "ta", "mix_common"),
    Device("lo", "xmix.xlo2", "mn", "tb", "mix_common"),
    Device("buffer", "xbuf.xm1", "outp", "mp", "buffer_common"),
    Device("buffer", "xbuf.xm2", "outn", "mn", "buffer_common"),
    Device("var", "xvar.xva", "vtune", "var_ga", "vtune"),  # MOS varactor, the well is drain and source
    Device("var", "xvar.xvb", "vtune", "var_gb", "vtune"),
)

COLUMNS = tuple(dict.fromkeys(node for device in DEVICES for node in (device.drain, device.gate, device.source)))

# FIGURES
VOLTAGES = (("vgd", "gate", "drain"), ("vgs", "gate", "source"), ("vds", "drain", "source"))
FIGURES = tuple((f"stress_{group}_{voltage}_v", group, first, second)
                for group in ("core", "switch", "lo", "buffer") for voltage, first, second in VOLTAGES)
FIGURES += (("stress_var_v", "var", "gate", "source"),)


def peaks(data, start, stop):
    missing = [name for name in COLUMNS if name not in data]
    if missing:
        raise MeasureError(f"no stress column {', '.join(missing)}")

    time = data["time"]
    result = {}
    for figure, group, first, second in FIGURES:
        devices = [device for device in DEVICES if device.group == group]
        result[figure] = max(
            np.max(np.abs(clip(time, data[getattr(device, first)] - data[getattr(device, second)], start, stop)[1]))
            for device in devices)
    return result
