import os
import subprocess
import sys
from pathlib import Path

import pytest

CASES = Path("tests/cases")
VDD = 1.2


def run_post(tmp_path, case):
    (tmp_path / "staircase.txt").write_bytes((CASES / case).read_bytes())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD), SIGNOFF_VDDD=str(VDD))
    return subprocess.run([sys.executable, "-m", "rhotrim.staircase_post"], env=environment, capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines() if "=" in line)}


def test_records_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "staircase_records.py"), str(tmp_path)], check=True)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written and written == sorted(path.name for path in CASES.glob("staircase_jumps_*.txt"))
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


def test_right_codes(tmp_path):
    result = run_post(tmp_path, "staircase_jumps_right.txt")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "conversions": 8, "wrong_therm_codes": 0, "wrong_encoder_codes": 0, "wrong_codes": 0,
        "jump_conversions": 8, "jumps": 4, "jump_first_wrong_codes": 0, "jump_second_wrong_codes": 0,
        "jump_wrong_codes": 0,
    }


def test_staircase_and_jump_misses_count_apart(tmp_path):
    result = run_post(tmp_path, "staircase_jumps_missed.txt")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "conversions": 8, "wrong_therm_codes": 3, "wrong_encoder_codes": 2, "wrong_codes": 4,
        "jump_conversions": 8, "jumps": 4, "jump_first_wrong_codes": 2, "jump_second_wrong_codes": 1,
        "jump_wrong_codes": 3,
    }
    lines = result.stdout.splitlines()
    assert any(line.startswith("encoder wrong at 25.6") and line.endswith("code 3, THERM counts 2") for line in lines)
    verdicts = [line.split(": ", 1) for line in lines if line.startswith("jump ") and "=" not in line]
    assert [(words.split(" at ")[0], verdict) for words, verdict in verdicts] == [
        ("jump -28.0 to +28.0 mV", "first conversion wrong, second conversion right"),
        ("jump +28.0 to -28.0 mV", "first conversion right, second conversion right"),
        ("jump -28.0 to +12.0 mV", "first conversion right, second conversion wrong"),
        ("jump +12.0 to -20.0 mV", "first conversion wrong, second conversion right"),
    ]


@pytest.mark.parametrize("case, reason", [
    ("staircase_jumps_garbled.txt", "13 values for 15 columns"),
    ("staircase_jumps_short.txt", "the record ends before the code"),
    ("staircase_jumps_unmarked.txt", "no conversion lies after the jump marker"),
    ("staircase_jumps_no_marker.txt", "v(jumps)"),
    ("staircase_jumps_held.txt", "held for more than two conversions"),
])
def test_broken_records_fail(tmp_path, case, reason):
    result = run_post(tmp_path, case)
    assert result.returncode != 0 and reason in result.stderr
    assert "wrong_codes" not in result.stdout


def test_missing_record_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD), SIGNOFF_VDDD=str(VDD))
    result = subprocess.run([sys.executable, "-m", "rhotrim.staircase_post"], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
