import math

import pytest

from measure.leeson import (TRIPLING_DB, density_for_rise, leeson_dbc, modulation_dbc, noise_factor, power_sum_dbc,
                            tank_power)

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


def test_modulation_term_against_hand_calculation():
    # 43 nV/rtHz at 11.6 MHz/V is 0.4988 Hz/rtHz of FM at fo and 1.4964 Hz/rtHz at the output,
    # so (1.4964)^2 / (2 * 1e12) = 1.1196e-12, -119.51 dBc/Hz at 1 MHz.
    assert modulation_dbc(11.6e6, 43e-9, 1e6) == pytest.approx(-119.51, abs=0.01)
    assert modulation_dbc(-11.6e6, 43e-9, 1e6) == pytest.approx(-119.51, abs=0.01)
    # 1 Hz/rtHz of FM at fo gives -113.5 dBc/Hz, and twice the density 6 dB more
    assert modulation_dbc(1e6, 1e-6, 1e6) == pytest.approx(-113.47, abs=0.01)
    assert modulation_dbc(1e6, 2e-6, 1e6) - modulation_dbc(1e6, 1e-6, 1e6) == pytest.approx(6.02, abs=0.01)


def test_power_sum():
    assert power_sum_dbc([-120, -120]) == pytest.approx(-116.99, abs=0.01)
    assert power_sum_dbc([-110, -130]) == pytest.approx(-109.957, abs=1e-3)
    assert power_sum_dbc([-130, -110]) == pytest.approx(-109.957, abs=1e-3)


def test_density_for_one_db():
    # -110 dBc/Hz rises by 1 dB with 2.589e-12 more, which 75.85 nV/rtHz at 10 MHz/V gives.
    density = density_for_rise(-110, 10e6, 1e6)
    assert density == pytest.approx(75.85e-9, rel=1e-3)
    assert power_sum_dbc([-110, modulation_dbc(10e6, density, 1e6)]) == pytest.approx(-109, abs=1e-6)
