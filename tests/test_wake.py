import numpy as np
import pytest

from measure import stress, wake
from measure.waveform import MeasureError
from synthetic import FO, TWO_PI, parse_figures, pulse_train, run_cli, time_grid, write_wrdata

ENABLE = 50e-9
RUN = 1e-6  # record length after enable
DELAY = 20e-9  # vgb holds at its start level this long after enable
START = 1.4  # vgb start level after the preset
HANDOVER = 30e-9  # the latch clears start this long after enable
ONE_DB = 1 - 10 ** (-1 / 20)
SHIFT = 3000e-6  # output frequency starts this far above its final value
STEP = RUN - 150e-9  # vtune steps this long after enable, which ends the final window
VTUNE_STEP = 0.02
KVCO = 30000.0  # ppm of the output frequency per volt of vtune
COPY = -0.5e-3  # vrefq from vref


def wake_data(envelope_tau, vgb_tau, frequency_tau=10e-9, overshoot_db=0.0, angles=(150, 130), drift_ppm=0.0,
              shortest=1e-12):
    time = time_grid(ENABLE + RUN, shortest=shortest)
    after = np.maximum(time - ENABLE, 0)
    en = np.interp(time, [0, ENABLE - 50e-12, ENABLE + 50e-12, 1], [0, 0, 1.8, 1.8])

    # frequency decays onto FO with frequency_tau, plus an optional linear drift, then steps with vtune
    drift = drift_ppm * 1e-6 / 100e-9
    stepped = np.maximum(after - STEP, 0)
    core_phase = TWO_PI * FO * (time + SHIFT * frequency_tau * (1 - np.exp(-after / frequency_tau))
                                + drift * after ** 2 / 2 + KVCO * 1e-6 * VTUNE_STEP * stepped)
    vtune = 0.9 + VTUNE_STEP * (after > STEP)

    # envelope rises with envelope_tau, with a bump 100 ns after enable for an overshoot
    bump = 10 ** (overshoot_db / 20) - 1
    amplitude = 0.5 * (1 - np.exp(-after / envelope_tau)) + 0.5 * bump * np.exp(-((after - 100e-9) / 20e-9) ** 2)
    amplitude[time < ENABLE] = 0

    # vgb is preset from 1.8 V to 1.4 V, holds, then falls to 0.5 V, and icore follows it from 8 mA to
    # 3 mA after a 50 mA kick
    preset = START + (1.8 - START) * np.exp(-after / 0.5e-9)
    vgb = np.where(after < DELAY, preset, 0.5 + (START - 0.5) * np.exp(-np.maximum(after - DELAY, 0) / vgb_tau))
    icore = np.where(after == 0, 0, np.where(after <= 5e-9, 50e-3, 3e-3 + 5e-3 * (vgb - 0.5) / (START - 0.5)))

    # stress nodes, with higher peaks before enable that must not count
    data = {"time": time}
    data.update(dict.fromkeys(stress.COLUMNS, np.zeros_like(time)))
    times = [0, ENABLE - 30e-9, ENABLE - 5e-9, ENABLE + 100e-9, ENABLE + 200e-9, ENABLE + RUN]
    data["core_ga"] = np.interp(time, times, [0, 3.0, 0, 2.2, -1.7, 0])
    data["bank_d2"] = np.interp(time, times, [0, -3.0, 0, -2.4, 2.0, 0])
    data.update({"vtune": vtune, "var_ga": vtune, "var_gb": vtune, "vref": np.full_like(time, 0.9),
                 "vrefq": np.full_like(time, 0.9 + COPY)})

    start = np.interp(time, [0, ENABLE + HANDOVER - 50e-12, ENABLE + HANDOVER + 50e-12, 1], [1.8, 1.8, 0, 0])
    data.update({"en": en, "start": start, "cored": amplitude * np.sin(core_phase),
                 "outd": 0.6 * amplitude * np.sin(3 * core_phase + 0.5), "vgb": vgb, "icore": icore,
                 "m1_id": pulse_train(core_phase, 1.5 * np.pi, angles[0], 5e-3),
                 "m2_id": pulse_train(core_phase, 0.5 * np.pi, angles[1], 4e-3)})
    return data


def vgb_time(vgb_tau):
    return DELAY + vgb_tau * np.log((START - 0.5) / 0.05)


def frequency_time(tau):
    # the final window ends where the bins first see the vtune step, and its mean is still a
    # little above FO
    data = wake_data(40e-9, 20e-9)
    end = wake.vtune_step(data["time"], data["vtune"], ENABLE) - ENABLE
    assert STEP - 2 * wake.STEP_BIN <= end <= STEP
    final = SHIFT * tau * (np.exp(-(end - 100e-9) / tau) - np.exp(-end / tau)) / 100e-9
    return tau * np.log(SHIFT / (final + 100e-6 * (1 + final)))


@pytest.mark.parametrize("envelope_tau, vgb_tau, frequency_tau, last", [
    (40e-9, 20e-9, 10e-9, "wake_envelope_ns"),  # 88.8 ns against 77.8 and 34.0
    (30e-9, 30e-9, 10e-9, "wake_vgb_ns"),  # 106.7 ns against 66.6 and 34.0
    (40e-9, 20e-9, 150e-9, "wake_frequency_ns"),  # 502 ns against 88.8 and 77.8
])
def test_wake_time_is_the_latest(envelope_tau, vgb_tau, frequency_tau, last):
    figures = wake.figures(wake_data(envelope_tau, vgb_tau, frequency_tau))
    assert figures["wake_envelope_ns"] == pytest.approx(1e9 * envelope_tau * np.log(1 / ONE_DB), abs=0.5)
    assert figures["wake_vgb_ns"] == pytest.approx(1e9 * vgb_time(vgb_tau), abs=0.5)
    assert figures["wake_frequency_ns"] == pytest.approx(1e9 * frequency_time(frequency_tau), abs=1)
    assert figures["wake_ns"] == figures[last]
    assert figures["wake_ns"] == max(figures[name] for name in ("wake_envelope_ns", "wake_vgb_ns",
                                                                 "wake_frequency_ns"))


@pytest.mark.parametrize("overshoot_db", [0, 3])
def test_envelope_overshoot(overshoot_db):
    figures = wake.figures(wake_data(10e-9, 20e-9, overshoot_db=overshoot_db))
    assert figures["env_overshoot_db"] == pytest.approx(overshoot_db, abs=0.02)


def test_start_ratio():
    # 8 mA from 5 to 20 ns, then 3 mA + 5 mA exp(-t/30 ns) until start falls at 30 ns, over 3 mA at the end
    figures = wake.figures(wake_data(40e-9, 30e-9))
    charge = 8 * (DELAY * 1e9 - 5) + 3 * 10 + 5 * 30 * (1 - np.exp(-10 / 30))
    assert figures["start_ratio"] == pytest.approx(charge / (HANDOVER * 1e9 - 5) / 3, abs=0.01)


@pytest.mark.parametrize("angles", [(150, 130), (130, 150)])
def test_conduction_takes_the_wider_device(angles):
    assert wake.figures(wake_data(30e-9, 20e-9, angles=angles))["conduction_deg"] == pytest.approx(150, abs=0.5)


def test_stress_after_enable():
    figures = wake.figures(wake_data(30e-9, 20e-9))
    assert figures["stress_core_vgd_v"] == pytest.approx(2.2, abs=1e-3)
    assert figures["stress_core_vgs_v"] == pytest.approx(2.2, abs=1e-3)
    assert figures["stress_switch_vds_v"] == pytest.approx(2.4, abs=1e-3)
    assert figures["stress_var_v"] == 0


@pytest.mark.parametrize("drift_ppm", [30, -30])
def test_drifting_frequency_fails(drift_ppm):
    with pytest.raises(MeasureError, match="still moves by [+-]30.0 ppm"):
        wake.figures(wake_data(30e-9, 20e-9, drift_ppm=drift_ppm))


def test_small_drift_passes():
    assert wake.figures(wake_data(30e-9, 20e-9, drift_ppm=10))["wake_ns"] > 0


def test_never_settles():
    data = wake_data(40e-9, 30e-9)
    data["cored"] = data["cored"] * np.exp(data["time"] / 100e-9)
    with pytest.raises(MeasureError, match="envelope of cored never settles"):
        wake.figures(data)


def test_handover_never_happens():
    data = wake_data(40e-9, 30e-9)
    data["start"] = np.full_like(data["time"], 1.8)
    with pytest.raises(MeasureError, match="handover never happens"):
        wake.figures(data)


def test_handover_before_the_window():
    data = wake_data(40e-9, 30e-9)
    data["start"] = np.interp(data["time"], [0, ENABLE + 2e-9, ENABLE + 2.1e-9, 1], [1.8, 1.8, 0, 0])
    with pytest.raises(MeasureError, match="within 5 ns of enable"):
        wake.figures(data)


def test_enable_never_rises():
    data = wake_data(40e-9, 30e-9)
    data["en"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError, match="en never rises"):
        wake.figures(data)


def test_dead_replica_fails():
    data = wake_data(40e-9, 30e-9)
    data["m2_id"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError, match="xcore.xm2 carries no drain current"):
        wake.figures(data)


def test_missing_stress_column_fails():
    data = wake_data(40e-9, 30e-9)
    del data["buffer_common"]
    with pytest.raises(MeasureError, match="no stress column buffer_common"):
        wake.figures(data)


def test_preset_distance():
    # vgb falls from 1.4 V towards 0.5 V with 30 ns after 20 ns, so 20 ns after the handover at 30 ns
    # it is 0.9 exp(-1) V above a final value that sits within a microvolt of 0.5 V
    figures = wake.figures(wake_data(40e-9, 30e-9))
    assert figures["preset_mv"] == pytest.approx(900 * np.exp(-1), abs=0.1)


@pytest.mark.parametrize("copy", [-0.5e-3, 0.8e-3])
def test_copy_distance_and_kvco(copy):
    data = wake_data(40e-9, 20e-9)
    data["vrefq"] = data["vref"] + copy
    figures = wake.figures(data)
    assert figures["kvco_ppm_v"] == pytest.approx(KVCO, rel=0.02)
    assert figures["copy_mv"] == pytest.approx(1e3 * copy, abs=1e-6)
    # a copy above vref lowers the frequency, as vtune falling would
    assert figures["copy_ppm"] == pytest.approx(-KVCO * copy, rel=0.02)


def test_vtune_ripple_does_not_hide_the_step():
    # the pin carries the tank's 2fo through its source resistance, far larger than the step
    data = wake_data(40e-9, 20e-9)
    data["vtune"] = data["vtune"] + 0.19 * np.sin(2 * TWO_PI * FO * data["time"])
    figures = wake.figures(data)
    assert figures["kvco_ppm_v"] == pytest.approx(KVCO, rel=0.03)


def test_no_vtune_step_fails():
    data = wake_data(40e-9, 20e-9)
    data["vtune"] = np.full_like(data["time"], 0.9)
    with pytest.raises(MeasureError, match="vtune never moves"):
        wake.figures(data)


def test_step_too_late_fails():
    data = wake_data(40e-9, 20e-9)
    data["vtune"] = np.where(data["time"] > data["time"][-1] - 70e-9, 0.92, 0.9)
    with pytest.raises(MeasureError, match="too soon for Kvco"):
        wake.figures(data)


def test_command_line(tmp_path):
    write_wrdata(tmp_path / "wake.txt", wake_data(40e-9, 20e-9, shortest=3e-12))
    result = run_cli("wake", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == ["wake_ns", "wake_envelope_ns", "wake_vgb_ns", "wake_frequency_ns", "env_overshoot_db",
                             "start_ratio", "conduction_deg", "preset_mv", "copy_mv", "copy_ppm",
                             "kvco_ppm_v"] + [row[0] for row in stress.FIGURES]
    assert figures["wake_ns"] == pytest.approx(40 * np.log(1 / ONE_DB), abs=0.5)
    assert figures["conduction_deg"] == pytest.approx(150, abs=0.5)


def test_command_line_drifting_record_fails(tmp_path):
    write_wrdata(tmp_path / "wake.txt", wake_data(40e-9, 20e-9, frequency_tau=600e-9, shortest=3e-12))
    result = run_cli("wake", tmp_path / "wake.txt")
    assert (result.returncode, result.stdout) == (1, "")
    assert result.stderr.startswith("error: output frequency still moves by")
