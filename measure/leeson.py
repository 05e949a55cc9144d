import math

BOLTZMANN = 1.380649e-23
MULTIPLIER = 3  # the output runs at three times the core
TRIPLING_DB = 20 * math.log10(MULTIPLIER)


def tank_power(swing, rp):
    return swing ** 2 / (2 * rp)


def noise_factor(in2_active, rp, kelvin):
    return 1 + in2_active / (4 * BOLTZMANN * kelvin / rp)


def leeson_dbc(offset, f0, q, power, factor, kelvin, corner=0.0):
    """Phase noise in dBc/Hz by Leeson's formula.

    The result is an estimate, because ngspice has no periodic noise analysis
    and the inputs come from .noise and .ac at the average operating point.
    """
    return 10 * math.log10(2 * factor * BOLTZMANN * kelvin / power
                           * (1 + (f0 / (2 * q * offset)) ** 2)
                           * (1 + corner / offset))


# MODULATION TERMS

def modulation_dbc(sensitivity, density, offset, multiplier=MULTIPLIER):
    """Phase noise in dBc/Hz at the output from a node that moves the core's frequency.

    sensitivity is in Hz/V at the core and density in V/rtHz at the offset. The FM noise
    at the core, multiplied at the output, gives (N K S)^2 / (2 fm^2) for small deviations.
    """
    deviation = multiplier * abs(sensitivity) * density
    return 20 * math.log10(deviation / offset) - 10 * math.log10(2)


def power_sum_dbc(levels):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


def density_for_rise(total, sensitivity, offset, rise=1.0, multiplier=MULTIPLIER):
    """Noise density in V/rtHz on a node of this sensitivity that raises total (dBc/Hz) by rise dB."""
    added = 10 ** (total / 10) * (10 ** (rise / 10) - 1)
    return offset * math.sqrt(2 * added) / (multiplier * abs(sensitivity))
