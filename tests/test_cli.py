import pytest

from measure import lo, sleep, step, tune, wake
from synthetic import CASES, run_cli

BENCHES = {"lo": lo, "wake": wake, "step": step, "sleep": sleep, "tune": tune}


def fails(bench, arguments, capsys, message):
    assert BENCHES[bench].main([str(argument) for argument in arguments]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error: ") and captured.err.count("\n") == 1
    assert message in captured.err


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("case, message", [
    ("missing.txt", "cannot read"),
    ("empty.txt", "is empty"),
    ("header_only.txt", "no data"),
    ("no_header.txt", "no header"),
    ("nonnumeric.txt", "non-numeric"),
    ("ragged.txt", "ragged"),
    ("nan.txt", "NaN"),
    ("time_backwards.txt", "does not increase"),
])
def test_garbled_waveform_fails(bench, case, message, capsys):
    fails(bench, [CASES / case], capsys, message)


@pytest.mark.parametrize("bench", BENCHES)
def test_missing_column_fails(bench, tmp_path, capsys):
    for column in BENCHES[bench].COLUMNS:
        lines = (CASES / "valid.txt").read_text().splitlines()
        lines[0] = (lines[0] + " ").replace(f" {column} ", " other ")
        (tmp_path / "cut.txt").write_text("\n".join(lines) + "\n")
        fails(bench, [tmp_path / "cut.txt"], capsys, f"missing column {column}")


@pytest.mark.parametrize("bench, message", [
    ("lo", "does not fit in the record"),
    ("wake", "en never rises"),
    ("step", "vref steps 0 times"),
])
def test_too_short_a_record_fails(bench, message, capsys):
    fails(bench, [CASES / "valid.txt"], capsys, message)


def test_default_file_needs_signoff_dir():
    result = run_cli("sleep")
    assert (result.returncode, result.stdout) == (1, "")
    assert result.stderr == "error: no input file given and SIGNOFF_DIR is not set\n"
