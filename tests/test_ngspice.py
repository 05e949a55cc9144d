import pytest

from measure import ngspice
from measure.waveform import MeasureError

DIVIDER = """divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
{line}
print v(b) > record.txt
.endc
.end
"""


def test_clean_run_returns_its_log(tmp_path):
    log = ngspice.run(tmp_path, "divider", DIVIDER.format(line=""), records=["record.txt"])
    assert "divider" in log
    assert (tmp_path / "divider.sp").exists()
    value = float((tmp_path / "record.txt").read_text().split("=")[1])
    assert value == pytest.approx(0.75, rel=1e-6)


def test_error_in_a_zero_exit_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="ngspice failed in run divider"):
        ngspice.run(tmp_path, "divider", DIVIDER.format(line="let x = v(nowhere)"))


def test_failed_analysis_fails(tmp_path):
    with pytest.raises(MeasureError, match="ngspice failed"):
        ngspice.run(tmp_path, "divider", DIVIDER.format(line="dc v1 0 1 0"))


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="wrote no other.txt"):
        ngspice.run(tmp_path, "divider", DIVIDER.format(line=""), records=["record.txt", "other.txt"])
