import math

import pytest

from measure.leeson import TRIPLING_DB, leeson_dbc, noise_factor, tank_power

KELVIN = 300.15


def test_leeson_against_hand_calculation():
    # 1.0 V peak on 400 ohm is 1.25 mW, kT is 4.1440e-21 J and F is 2,
    # so 2FkT/Ps is -168.774 dB and (810 MHz / (2 * 8 * 1 MHz))^2 + 1 is 34.089 dB.
    factor = noise_factor(4 * 1.380649e-23 * KELVIN / 400, 400, KELVIN)
    assert factor == pytest.approx(2)
    assert tank_power(1.0, 400) == pytest.approx(1.25e-3)
    assert leeson_dbc(1e6, 810e6, 8, 1.25e-3, factor, KELVIN) == pytest.approx(-134.685, abs=0.1)


def test_leeson_terms():
    core = leeson_dbc(1e6, 810e6, 8, 1.25e-3, 1.0, KELVIN)
    assert leeson_dbc(1e6, 810e6, 8, 1.25e-3, 2.0, KELVIN) - core == pytest.approx(10 * math.log10(2))
    assert leeson_dbc(1e6, 810e6, 16, 1.25e-3, 1.0, KELVIN) - core == pytest.approx(-6.01, abs=0.01)
    assert leeson_dbc(1e6, 810e6, 8, 1.25e-3, 1.0, KELVIN, corner=1e6) - core == pytest.approx(10 * math.log10(2))
    # far out only the floor 2kT/Ps is left, 6.630e-18 per Hz
    assert leeson_dbc(1e10, 810e6, 8, 1.25e-3, 1.0, KELVIN) == pytest.approx(-171.78, abs=0.1)


def test_tripling_penalty():
    assert TRIPLING_DB == pytest.approx(9.542, abs=1e-3)
