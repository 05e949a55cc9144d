import numpy as np
import pytest

from measure import stress
from measure.waveform import MeasureError

STOP = 10e-9


def node_data(**profiles):
    # every node at 0 V, except those given as peaks of a triangle in the window
    time = np.linspace(0, STOP, 1001)
    data = {"time": time}
    data.update(dict.fromkeys(stress.COLUMNS, np.zeros_like(time)))
    for name, peak in profiles.items():
        data[name] = np.interp(time, [0, 1e-9, 2e-9, 6e-9, STOP], [0, 5.0, 0, peak, 0])
    return data


def test_table_covers_every_group():
    assert [row[0] for row in stress.FIGURES] == [
        f"stress_{group}_{voltage}_v" for group in ("core", "switch", "lo", "buffer")
        for voltage in ("vgd", "vgs", "vds")] + ["stress_var_v"]
    assert {device.group for device in stress.DEVICES} == {row[1] for row in stress.FIGURES}
    assert len(stress.COLUMNS) == len(set(stress.COLUMNS)) == 23


@pytest.mark.parametrize("first, second", [(1.9, 1.2), (1.2, 1.9)])
def test_core_takes_the_worse_device(first, second):
    figures = stress.peaks(node_data(core_ga=first, core_gb=second), 3e-9, STOP)
    assert figures["stress_core_vgd_v"] == pytest.approx(1.9)
    assert figures["stress_core_vgs_v"] == pytest.approx(1.9)
    assert figures["stress_core_vds_v"] == 0


@pytest.mark.parametrize("peaks", [(2.1, 1.0, 0.5), (0.5, 2.1, 1.0), (1.0, 0.5, 2.1)])
def test_switch_takes_the_worst_of_three(peaks):
    figures = stress.peaks(node_data(bank_s0=peaks[0], bank_s1=peaks[1], bank_s2=peaks[2]), 3e-9, STOP)
    assert figures["stress_switch_vgs_v"] == pytest.approx(2.1)
    assert figures["stress_switch_vds_v"] == pytest.approx(2.1)
    assert figures["stress_switch_vgd_v"] == 0


def test_signs_and_shared_nodes():
    # mn is the drain of xlo2 and the gate of the buffer's xm2, and the two sources move apart.
    figures = stress.peaks(node_data(mix_common=-1.4, mn=0.6, buffer_common=0.8), 3e-9, STOP)
    assert figures["stress_lo_vgs_v"] == pytest.approx(1.4)
    assert figures["stress_lo_vds_v"] == pytest.approx(2.0)
    assert figures["stress_lo_vgd_v"] == pytest.approx(0.6)
    assert figures["stress_buffer_vgs_v"] == pytest.approx(0.8)
    assert figures["stress_buffer_vds_v"] == pytest.approx(0.8)
    assert figures["stress_buffer_vgd_v"] == pytest.approx(0.6)


@pytest.mark.parametrize("gate_a, gate_b, well", [(1.7, 0.4, 0), (0.4, 1.7, 0), (0, 0, -1.7)])
def test_varactor_gate_to_well(gate_a, gate_b, well):
    figures = stress.peaks(node_data(var_ga=gate_a, var_gb=gate_b, vtune=well), 3e-9, STOP)
    assert figures["stress_var_v"] == pytest.approx(1.7)


def test_window_leaves_out_the_start():
    data = node_data(core_ga=1.2)
    assert stress.peaks(data, 3e-9, STOP)["stress_core_vgd_v"] == pytest.approx(1.2)
    assert stress.peaks(data, 0, STOP)["stress_core_vgd_v"] == pytest.approx(5.0)


def test_missing_column_fails():
    data = node_data()
    del data["bank_gate1"]
    with pytest.raises(MeasureError, match="no stress column bank_gate1"):
        stress.peaks(data, 3e-9, STOP)
