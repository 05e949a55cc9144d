import numpy as np
import pytest

from measure import lo_search, stress
from measure.waveform import MeasureError
from synthetic import run_cli

# A tank whose 1/f^2 is exactly 1/(2.44 GHz)^2 at code 5 and 0.9 V, grows 3.3% a code and
# falls with vtune along a parabola, as the model assumes.
X0 = 1 / 2.44e9 ** 2
PER_CODE = 0.033 * X0
PARABOLA = np.array([0.004, -0.036, 0.0]) * X0  # q(v) - q(0.9), added to X0 below


def tank(code, vtune, bump=0.0):
    """bump adds to 1/f^2 away from the survey codes, as a bank that is not exactly additive."""
    q = np.polyval(PARABOLA, vtune) - np.polyval(PARABOLA, 0.9)
    return 1 / np.sqrt(X0 + PER_CODE * (code - 5) + q + bump * X0 * (code not in lo_search.SURVEY_CODES))


def survey():
    low = tank(lo_search.SURVEY_CODES[0], 0.9)
    high = [tank(lo_search.SURVEY_CODES[1], v) for v in lo_search.SURVEY_VTUNE]
    return lo_search.tuning_model(low, high)


def test_model_recovers_the_tank():
    per_code, parabola = survey()
    assert per_code == pytest.approx(PER_CODE, rel=1e-6)
    assert np.polyval(parabola, 1.6) - np.polyval(parabola, 0.9) == pytest.approx(
        np.polyval(PARABOLA, 1.6) - np.polyval(PARABOLA, 0.9), rel=1e-6)


@pytest.mark.parametrize("target", [2.400e9, 2.4835e9])
def test_setting_lands_on_the_target(target):
    code, vtune = lo_search.setting(target, *survey())
    assert lo_search.VTUNE[0] <= vtune <= lo_search.VTUNE[1]
    assert tank(code, vtune) == pytest.approx(target, abs=0.2e6)


@pytest.mark.parametrize("target", [2.400e9, 2.4835e9])
def test_surveyed_code_takes_its_own_offset(target):
    # 0.5% more 1/f^2 off the survey codes, which the line through them cannot see
    bump = 0.005
    code, vtune = lo_search.setting(target, *survey())
    assert code not in lo_search.SURVEY_CODES
    assert abs(tank(code, vtune, bump) - target) > 5e6
    surveyed = {code: tank(code, 0.9, bump) for code in lo_search.CODES}
    code, vtune = lo_search.setting(target, *survey(), surveyed)
    assert tank(code, vtune, bump) == pytest.approx(target, abs=0.2e6)


def test_higher_target_takes_a_lower_code():
    # code 0 is the highest band, so 2.4835 GHz needs no more capacitance than 2.400 GHz
    low_code, _ = lo_search.setting(2.400e9, *survey())
    high_code, _ = lo_search.setting(2.4835e9, *survey())
    assert high_code <= low_code
    assert low_code - high_code >= 1


def test_unreachable_target_fails():
    with pytest.raises(MeasureError, match="no band code reaches"):
        lo_search.setting(4.0e9, *survey())


def edge_figures(swing, fo, f2o, idd, ratio, core_vgd):
    figures = {"ratio": ratio, "fo_dbc": fo, "f2o_dbc": f2o, "swing_mv": swing, "idd_ma": idd}
    figures.update({name: 1.0 for name, _, _, _ in stress.FIGURES})
    figures["stress_core_vgd_v"] = core_vgd
    return figures


@pytest.mark.parametrize("order", [("2400", "2483"), ("2483", "2400")])
def test_worst_edge_in_both_orders(order):
    bad, good = order
    results = {bad: edge_figures(300, -35, -50, 6.0, 3.002, 1.9), good: edge_figures(420, -45, -60, 5.5, 2.9995, 1.7)}
    for edge in lo_search.EDGES:
        results[edge].update({f"code_{edge}": 3, f"vtune_{edge}": 0.9, f"fout_{edge}_ghz": 2.44, f"runs_{edge}": 1})
    combined = lo_search.worst(results)
    assert combined["swing_mv"] == 300
    assert combined["fo_dbc"] == -35
    assert combined["f2o_dbc"] == -50
    assert combined["idd_ma"] == 6.0
    assert combined["ratio"] == 3.002
    assert combined["stress_core_vgd_v"] == 1.9


def test_needs_signoff_environment():
    result = run_cli("lo_search")
    assert result.returncode == 1
    assert "SIGNOFF_HEADER" in result.stderr
