import os
import subprocess
import sys

import pytest

from rhotrim.codes import expected

PERIOD = 5e-9
VDD = 1.2
LEVELS = [0.172, 0.180, 0.188, 0.196, 0.204, 0.212, 0.220, 0.228]


def write_record(path, therm=None, encoded=None):
    """A staircase record: one conversion a period, the logic's code of conversion n from the rise of n + 1."""
    therm = therm or [expected(level) for level in LEVELS]
    encoded = encoded or [sum(code) for code in therm]
    names = ["time", "v(clk)", "v(vin_source)", "v(window)"] + [f"v(therm{k})" for k in range(7)]
    names += [f"v(code{k})" for k in range(3)]
    step = PERIOD / 10
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for n in range(len(LEVELS) + 1):
            level, code = (LEVELS + LEVELS[-1:])[n], (therm + therm[-1:])[n]
            for i in range(10):
                shown = n - 1 if i >= 2 else n - 2
                value = encoded[shown] if 0 <= shown < len(encoded) else 0
                row = [n * PERIOD + i * step, VDD if 1 <= i <= 5 else 0.0, level, 1.0 if n < len(LEVELS) else 0.0]
                row += [VDD * bit for bit in code] + [VDD * (value >> k & 1) for k in range(3)]
                handle.write(" ".join(f"{number:.9e}" for number in row) + "\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD), SIGNOFF_VDDD=str(VDD))
    return subprocess.run([sys.executable, "-m", "rhotrim.staircase_post"], env=environment, capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines() if "=" in line)}


def test_right_codes(tmp_path):
    write_record(tmp_path / "staircase.txt")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"conversions": 8, "wrong_therm_codes": 0, "wrong_encoder_codes": 0, "wrong_codes": 0}


def test_wrong_encoder_and_therm_codes_count_once_each_conversion(tmp_path):
    therm = [expected(level) for level in LEVELS]
    encoded = [sum(code) for code in therm]
    # conversion 2 has a wrong THERM bit that the encoder counts, conversion 5 a wrong code,
    # and conversion 6 both
    therm[2] = (1, 1, 1, 1, 0, 0, 0)
    encoded[2] = 4
    encoded[5] = 3
    therm[6] = (1, 1, 1, 1, 1, 1, 1)
    encoded[6] = 2
    write_record(tmp_path / "staircase.txt", therm, encoded)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["wrong_therm_codes"] == 2
    assert values["wrong_encoder_codes"] == 2
    assert values["wrong_codes"] == 3
    assert "encoder wrong at 25.25 ns: code 3, THERM counts 5" in result.stdout


def test_missing_code_column_fails(tmp_path):
    write_record(tmp_path / "staircase.txt")
    lines = (tmp_path / "staircase.txt").read_text().splitlines()
    (tmp_path / "staircase.txt").write_text("\n".join([lines[0].replace("v(code1)", "v(other)")] + lines[1:]) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and "wrong_codes" not in result.stdout


@pytest.mark.parametrize("keep", [0, 60, 81])
def test_empty_or_short_record_fails(tmp_path, keep):
    write_record(tmp_path / "staircase.txt")
    lines = (tmp_path / "staircase.txt").read_text().splitlines()
    (tmp_path / "staircase.txt").write_text("\n".join(lines[:keep + 1]) + "\n")
    assert run_post(tmp_path).returncode != 0
