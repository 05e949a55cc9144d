import math

BOLTZMANN = 1.380649e-23
TRIPLING_DB = 20 * math.log10(3)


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
