import shutil

import numpy as np
import pytest

from measure import pn
from measure.waveform import MeasureError, read_table
from synthetic import CASES, TWO_PI, parse_figures, run_cli, write_wrdata

# A core at 820 MHz woken at 10 ns, with the steps of the deck. The loop answers a vref step
# as -14 MHz/V through a 30 ns pole, so |kref| at 1 MHz is 14 / |1 + j 0.1885| = 13.758 MHz/V.
# vgb follows half of it and vdet all of it, so the OTA's gain is 0.5 / 0.1885 = 2.653 and the
# gate transfer 13.758 / 2.653 = 5.187 MHz/V. Pushing is -10 MHz/V plus a -25 MHz/V part that
# decays in 30 ns, |-10 - 25 j0.1885 / (1 + j0.1885)| = 11.773 MHz/V.
ENABLE, VREF_STEP, VTUNE_STEP, VDD_STEP, STOP = 10e-9, 350e-9, 650e-9, 760e-9, 910e-9
FO = 820e6
KVCO = 36e6
LOOP = -14e6
POLE = 30e-9
KREF = 13.7577e6
GAIN = 2.65258
KGATE = 5.18654e6
KVDD = 11.7729e6

# The terms of tests/cases/pn.txt with these sensitivities, 20 log(3 K S / 1 MHz) - 3.010:
# OTA 43 nV at 13.758 MHz/V, -118.028; detector, (1 and 2 pA alternating, rms 1.581 pA) over
# 50 uS mean, 31.62 nV, -120.697; reference 4 nV, -138.656; gates 7 nV a side at 18 MHz/V,
# -131.460 each, -128.450 together; vrefq 2 nV at 36 MHz/V, -136.321; vtune 4 nV, -130.301;
# tail 8 nV at 5.187 MHz/V, -141.109; Leeson -125.143 (test_leeson). The power sum is -115.209.
TERMS = {"pn_ota_dbc": -118.028, "pn_detector_dbc": -120.697, "pn_reference_dbc": -138.656,
         "pn_varactor_dbc": -128.450, "pn_vrefq_dbc": -136.321, "pn_vtune_dbc": -130.301,
         "pn_tail_dbc": -141.109, "pn_leeson_dbc": -125.143}
TOTAL = -115.209


def rise(time, when, constant):
    return np.where(time > when, 1 - np.exp(-np.clip(time - when, 0, None) / constant), 0.0)


def since(time, when):
    return np.clip(time - when, 0, None)


def carrier(time):
    """The core's frequency and the slow nodes, as functions of time."""
    vref = 0.9 + 2e-3 * rise(time, VREF_STEP, 0.3e-9)
    vtune = 0.9 + 10e-3 * rise(time, VTUNE_STEP, 4e-9)
    vdd = 1.8 + 10e-3 * rise(time, VDD_STEP, 0.3e-9)
    # vrefq left 1 mV low by the start, the vref step's creep through it, the vtune step's pumping
    gate = (0.9 - 1e-3 * np.exp(-since(time, 150e-9) / 5.3e-6) + 2e-3 * since(time, VREF_STEP) / 5.3e-6
            + 0.3e-3 * rise(time, VTUNE_STEP, 35e-9))
    loop = rise(time, VREF_STEP, POLE)
    wake = FO * 300e-6 * np.exp(-since(time, ENABLE) / 20e-9)
    slow = 40e3 * np.exp(-since(time, ENABLE) / 90e-9)  # a linear baseline would bend the vref response
    push = np.where(time > VDD_STEP, 10e-3 * (-10e6 - 25e6 * np.exp(-since(time, VDD_STEP) / POLE)), 0.0)
    frequency = (FO - wake + slow + KVCO * ((vtune - 0.9) - (gate - 0.9)) + LOOP * 2e-3 * loop + push)
    return {"frequency": frequency, "vgb": 1.11 + 1e-3 * loop, "vdet": 0.887 + 2e-3 * loop, "vref": vref,
            "vtune": vtune, "vdd": vdd, "vrefq": gate, "gate": gate}


def settle_expected():
    time = np.linspace(ENABLE, VREF_STEP, 200001)
    frequency = carrier(time)["frequency"]
    outside = np.abs(frequency - frequency[-1]) > 100e-6 * frequency[-1]
    return time[np.flatnonzero(outside)[-1]] - ENABLE


def columns():
    time = np.arange(ENABLE, STOP + 2e-9, 10e-12)  # as the bench steps
    nodes = carrier(time)
    phase = TWO_PI * np.concatenate(([0.0], np.cumsum((nodes["frequency"][1:] + nodes["frequency"][:-1]) / 2
                                                      * np.diff(time))))
    return {"time": time, "cored": 0.9 * np.sin(phase), **{name: nodes[name] for name in pn.COLUMNS[1:]}}


def record():
    return pn.cycle_record(columns())


def values():
    return pn.read_values(CASES / "pn.txt")


def detector():
    return read_table(CASES / "pn_detector.txt", pn.DETECTOR_COLUMNS)


def waveform(path):
    return write_wrdata(path, columns())


# STEP TRANSFER

# The windows start a cycle or two before the step, as the bench's do.
DELAY = (np.arange(-2, 300) + 0.5) / FO


@pytest.mark.parametrize("sign", [1, -1])
def test_first_order_transfer(sign):
    response = sign * np.where(DELAY > 0, 1 - np.exp(-DELAY / POLE), 0)
    expected = sign / (1 + 1j * TWO_PI * 1e6 * POLE)
    assert abs(expected) == pytest.approx(0.98270, abs=1e-5)
    assert abs(pn.step_transfer(DELAY, response, 1e6) - expected) < 2e-3 * abs(expected)


def test_step_passes_unchanged():
    assert pn.step_transfer(DELAY, np.where(DELAY > 0, 2e-3, 0), 1e6) == pytest.approx(2e-3, rel=1e-3)


def test_window_must_start_before_the_step():
    with pytest.raises(MeasureError, match="from before the step"):
        pn.step_transfer(DELAY[DELAY > 0], np.ones(np.count_nonzero(DELAY > 0)), 1e6)


def test_slow_tail_is_continued():
    # A 150 ns pole has moved only 81% of its way at the end of a 250 ns window.
    delay = DELAY[:207]
    response = np.where(delay > 0, 1 - np.exp(-delay / 150e-9), 0)
    expected = 1 / (1 + 1j * TWO_PI * 1e6 * 150e-9)
    window = pn.step_transfer(delay, response, 1e6)
    continued, share = pn.transfer(delay, response, 1e6)
    assert abs(window - expected) > 0.1 * abs(expected)
    assert abs(continued - expected) < 0.01 * abs(expected)
    assert 0.1 < share < 0.5


def test_settled_response_has_no_tail():
    share = pn.transfer(DELAY, np.where(DELAY > 0, 1.0, 0), 1e6)[1]
    assert np.isnan(share) or share < 1e-6


# SENSITIVITIES AND TERMS

def test_sensitivities_from_the_steps():
    found = pn.sensitivities(values(), record(), 1e6)
    assert found["kvco"] == pytest.approx(KVCO, rel=5e-3)
    assert abs(found["kref"]) == pytest.approx(KREF, rel=5e-3)
    assert np.real(found["kref"]) < 0
    assert abs(found["gain"]) == pytest.approx(GAIN, rel=2e-2)
    assert abs(found["kvdd"]) == pytest.approx(KVDD, rel=1e-2)


def test_vrefq_creep_is_taken_out():
    # The same carrier with the gates' creep left in the frequency but not in the gate record.
    data = record()
    data["gate"] = np.where(data["time"] < VREF_STEP, data["gate"], np.interp(VREF_STEP, data["time"], data["gate"]))
    assert abs(abs(pn.sensitivities(values(), data, 1e6)["kref"]) - KREF) > 0.02 * KREF


def test_terms_against_hand_calculation():
    figures = pn.figures(values(), record(), detector())
    for name, level in TERMS.items():
        assert figures[name] == pytest.approx(level, abs=0.1), name
    assert figures["pn_1mhz_dbc"] == pytest.approx(TOTAL, abs=0.05)
    assert figures["kgate_mhz_v"] == pytest.approx(KGATE / 1e6, rel=1e-2)
    assert figures["s_det_nv"] == pytest.approx(31.623, rel=1e-4)
    assert figures["settle_ns"] == pytest.approx(settle_expected() * 1e9, abs=2)


def test_detector_power_average():
    table = detector()
    table["current_noise"] = np.where(table["phase"] < 8, 1e-12, 3e-12)
    table["admittance"] = np.where(table["phase"] < 8, 6e-5, 4e-5)
    assert pn.detector_density(table) == pytest.approx(np.sqrt(5e-24) / 5e-5)


def test_unsettled_carrier_fails():
    data = record()
    data["frequency"] = data["frequency"] + 10e-6 * FO * (data["time"] - ENABLE) / 1e-9  # 10 ppm/ns
    with pytest.raises(MeasureError, match="never settles"):
        pn.figures(values(), data, detector())


def test_step_missing_from_record():
    data = {name: series[record()["time"] < VDD_STEP - 50e-9] for name, series in record().items()}
    with pytest.raises(MeasureError, match="does not hold the step"):
        pn.sensitivities(values(), data, 1e6)


# COMMAND LINE

def test_command_line(tmp_path):
    shutil.copy(CASES / "pn.txt", tmp_path / "pn.txt")
    shutil.copy(CASES / "pn_detector.txt", tmp_path / "pn_detector.txt")
    waveform(tmp_path / "pn_tran.txt")
    result = run_cli("pn", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["pn_1mhz_dbc"] == pytest.approx(TOTAL, abs=0.1)
    assert figures["kref_mhz_v"] == pytest.approx(KREF / 1e6, rel=1e-2)
    assert figures["kvco_mhz_v"] == pytest.approx(KVCO / 1e6, rel=1e-2)
    assert "estimate" in result.stderr and "left out" in result.stderr


def test_command_line_without_waveform(tmp_path):
    shutil.copy(CASES / "pn.txt", tmp_path / "pn.txt")
    shutil.copy(CASES / "pn_detector.txt", tmp_path / "pn_detector.txt")
    result = run_cli("pn", folder=tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "pn_tran.txt" in result.stderr


@pytest.mark.parametrize("case, message", [
    ("pn_missing.txt", "cannot read"),
    ("pn_empty.txt", "empty"),
    ("pn_missing_key.txt", "missing temp_c"),
    ("pn_nonnumeric.txt", "non-numeric value 'eight'"),
    ("pn_extra_field.txt", "line 3: expected 'name value'"),
    ("pn_equals.txt", "line 1: expected 'name value'"),
    ("pn_duplicate.txt", "swing_v is given twice"),
    ("pn_negative.txt", "rp_ohm must be positive"),
    ("pn_nan.txt", "swing_v is nan"),
    ("pn_zero_density.txt", "s_tail must be positive"),
    ("pn_step_order.txt", "must come in that order"),
])
def test_garbled_values_fail(case, message, capsys):
    assert pn.main([str(CASES / case)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error: ")
    assert message in captured.err


@pytest.mark.parametrize("case, message", [
    ("pn_detector_short.txt", "4 phases"),
    ("pn_detector_negative.txt", "must be positive"),
    ("pn_detector_repeated.txt", "repeated"),
    ("pn_detector_no_admittance.txt", "missing column admittance"),
])
def test_garbled_detector_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        pn.detector_density(read_table(CASES / case, pn.DETECTOR_COLUMNS))
