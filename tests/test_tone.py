import numpy as np
import pytest

from measure import pn, tone
from measure.waveform import MeasureError
from synthetic import CASES, TWO_PI, parse_figures, run_cli, write_wrdata

FO = 820e6
START, STOP = 20e-9, 2.4e-6
VREF_HZ, VDD_HZ, VTUNE_HZ = 2.5 / STOP, 3.7 / STOP, 5.1 / STOP  # no whole number of cycles in the window
KVCO = 37e6
KREF = 12e6 * np.exp(1j * np.radians(150))  # falls as vref rises, and lags
KVDD = 14e6 * np.exp(-1j * np.radians(140))
GATE_SHARE = 0.03  # the gates follow the vtune tone by this much, in phase


def tone_wave(time, amplitude, frequency, phase=0.0):
    return amplitude * np.cos(TWO_PI * frequency * time + phase)


def carrier(time):
    vref = 0.9 + tone_wave(time, 2e-3, VREF_HZ)
    vtune = 0.9 + tone_wave(time, 5e-3, VTUNE_HZ)
    vdd = 1.8 + tone_wave(time, 10e-3, VDD_HZ)
    # the gates: vrefq a quarter cycle behind a 60 uV copy of the vref tone, and the vtune pumping
    gate = 0.899 + tone_wave(time, 60e-6, VREF_HZ, -np.pi / 2) + GATE_SHARE * (vtune - 0.9)
    frequency = (FO + 20e3 * time / 1e-6
                 + KVCO * ((vtune - 0.9) - (gate - 0.899))
                 + np.abs(KREF) * tone_wave(time, 2e-3, VREF_HZ, np.angle(KREF))
                 + np.abs(KVDD) * tone_wave(time, 10e-3, VDD_HZ, np.angle(KVDD)))
    return {"frequency": frequency, "vref": vref, "vtune": vtune, "vdd": vdd, "vrefq": gate, "gate": gate}


def values():
    return {"vref_hz": VREF_HZ, "vtune_hz": VTUNE_HZ, "vdd_hz": VDD_HZ, "fit_start_s": START, "fit_stop_s": STOP}


def record():
    time = (np.arange(int(STOP * FO)) + 0.5) / FO
    return {"time": time, **carrier(time)}


def waveform(path):
    time = np.arange(0, STOP + 10e-9, 20e-12)
    nodes = carrier(time)
    phase = TWO_PI * np.concatenate(([0.0], np.cumsum((nodes["frequency"][1:] + nodes["frequency"][:-1]) / 2
                                                      * np.diff(time))))
    columns = {"time": time, "cored": 0.9 * np.sin(phase), **{name: nodes[name] for name in tone.COLUMNS[1:]}}
    return write_wrdata(path, columns)


def test_fit_of_two_tones_on_fm():
    # 30 kHz and 120 kHz of deviation at 1 and 1.5 MHz on a drifting 820 MHz carrier, fitted
    # to the frequency that the zero crossings give.
    time = np.arange(0, 2.2e-6, 10e-12)
    frequency = FO + 30e3 * np.cos(TWO_PI * 1e6 * time + 0.4) + 120e3 * np.cos(TWO_PI * 1.5e6 * time - 2.0) \
        + 50e3 * time / 1e-6
    phase = TWO_PI * np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))))
    data = {"time": time, "cored": np.sin(phase), "vref": np.zeros_like(time)}
    cycles = pn.cycle_record(data, ("vref",))
    phasors, residual = tone.fit_tones(cycles["time"], cycles["frequency"], [1e6, 1.5e6])
    assert abs(phasors[0]) == pytest.approx(30e3, rel=5e-3)
    assert abs(phasors[1]) == pytest.approx(120e3, rel=5e-3)
    assert np.angle(phasors[0]) == pytest.approx(0.4, abs=0.02)
    assert np.angle(phasors[1]) == pytest.approx(-2.0, abs=0.02)
    assert residual < 3e3


def test_sensitivities_from_tones():
    found = tone.sensitivities(values(), record())
    assert abs(found["kvco"]) == pytest.approx(KVCO, rel=2e-3)
    assert found["kref"] == pytest.approx(KREF, rel=2e-3)
    assert found["kvdd"] == pytest.approx(KVDD, rel=2e-3)


def test_gates_move_is_taken_out():
    data = record()
    data["gate"] = 0.899 + GATE_SHARE * (data["vtune"] - 0.9)
    assert abs(tone.sensitivities(values(), data)["kref"] - KREF) > 0.05 * abs(KREF)


def test_tones_too_close_fail():
    time = record()["time"]
    with pytest.raises(MeasureError, match="closer than 0.75 cycles"):
        tone.fit_tones(time, np.zeros_like(time), [1e6, 1.2e6])


def test_short_window_fails():
    time = record()["time"][:1000]
    with pytest.raises(MeasureError, match="fewer than 2 cycles"):
        tone.fit_tones(time, np.zeros_like(time), [1e6])


def test_command_line(tmp_path):
    (tmp_path / "tone.txt").write_text(
        "".join(f"{name} {value!r}\n" for name, value in values().items()))
    waveform(tmp_path / "tone_tran.txt")
    result = run_cli("tone", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["kvco_tone_mhz_v"] == pytest.approx(KVCO / 1e6, rel=1e-2)
    assert figures["kref_tone_mhz_v"] == pytest.approx(abs(KREF) / 1e6, rel=1e-2)
    assert figures["kvdd_tone_mhz_v"] == pytest.approx(abs(KVDD) / 1e6, rel=1e-2)


@pytest.mark.parametrize("text, message", [
    ("vref_hz 1e6\nvtune_hz 1.33e6\nvdd_hz 1.67e6\nfit_start_s 5e-7\n", "missing fit_stop_s"),
    ("vref_hz 1e6\nvtune_hz 1.33e6\nvdd_hz 1.67e6\nfit_start_s 5e-7\nfit_stop_s 4e-7\n", "must end after"),
    ("vref_hz -1e6\nvtune_hz 1.33e6\nvdd_hz 1.67e6\nfit_start_s 5e-7\nfit_stop_s 4e-6\n", "vref_hz must be positive"),
    ("vref_hz one\n", "non-numeric value 'one'"),
])
def test_garbled_values_fail(tmp_path, text, message):
    (tmp_path / "tone.txt").write_text(text)
    with pytest.raises(MeasureError, match=message):
        tone.read_values(tmp_path / "tone.txt")


def test_missing_waveform_fails(tmp_path):
    (tmp_path / "tone.txt").write_text("".join(f"{name} {value!r}\n" for name, value in values().items()))
    result = run_cli("tone", folder=tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "tone_tran.txt" in result.stderr


# RECORD

def test_agreement_in_db():
    # 12 against 11 MHz/V is 20 log(12 / 11) = +0.756 dB, and the other way round -0.756 dB.
    assert tone.agreement_db(12e6, 11e6) == pytest.approx(0.756, abs=1e-3)
    assert tone.agreement_db(11e6, -12e6) == pytest.approx(-0.756, abs=1e-3)


def test_record_names_commit_and_corners():
    rows = [{"corner": corner, "kvco": (37e6, 36e6), "kref": (12e6, 11e6), "kvdd": (14e6, 14e6, 13e6),
             "residual": 900.0, "total": (-101.3, -100.5), "frequencies": (1e6, 4e6 / 3, 5e6 / 3),
             "window": 3e-6, "tones": (2e-3, 5e-3, 10e-3), "steps": (5e-3, 10e-3, 10e-3)}
            for corner in ("tt", "ff_hot")]
    text = tone.record_text(rows, "abc1234")
    assert "Generated by `make tone` on commit abc1234" in text
    assert "| tt | 37.00 MHz/V | 36.00 MHz/V | +0.24 dB | 12.00 MHz/V | 11.00 MHz/V | +0.76 dB |" in text
    assert "| ff_hot |" in text


def test_record_without_runs_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        tone.write_record(tmp_path, tmp_path / "tone.md", ["tt"], "abc1234")
