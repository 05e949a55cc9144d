import shutil

import pytest

from measure import pn
from synthetic import CASES, parse_figures, run_cli

# 1.0 V on 400 ohm with F = 2 at 27 C and Q = 8 gives -134.685 dBc/Hz at 1 MHz from 810 MHz,
# and tripling adds 9.542 dB.
EXPECTED = -125.143


def test_estimate():
    assert pn.figures(pn.read_values(CASES / "pn.txt"))["pn_1mhz_dbc"] == pytest.approx(EXPECTED, abs=0.1)


def test_noise_factor_counts():
    values = pn.read_values(CASES / "pn.txt")
    values["in2_active"] = 0
    assert pn.figures(values)["pn_1mhz_dbc"] == pytest.approx(EXPECTED - 3.01, abs=0.1)


def test_command_line(tmp_path):
    shutil.copy(CASES / "pn.txt", tmp_path / "pn.txt")
    result = run_cli("pn", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout) == {"pn_1mhz_dbc": pytest.approx(EXPECTED, abs=0.1)}
    assert "estimate" in result.stderr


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
])
def test_garbled_values_fail(case, message, capsys):
    assert pn.main([str(CASES / case)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error: ")
    assert message in captured.err
