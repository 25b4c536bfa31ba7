import math

import pytest

from rhotrim.noise_post import loads_mv, read_gain, read_totals

LOAD = "onoise_total_n.xslice.xcore.x{}.nr1_body thermal noise"


def write(tmp_path, text, name="noise_totals.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_loads_sum_in_power_and_refer_to_the_input(tmp_path):
    text = "\n".join([f"{LOAD.format(24)} = 3.0e-04", f"{LOAD.format(30)} = 4.0e-04",
                      "onoise_total_n.xslice.xcore.x24.nr1_body 1/f noise = 9.0e-04",
                      "onoise_total_n.xslice.x2.nr1_body thermal noise = 9.0e-04",
                      "inoise_total_n.xslice.xcore.x24.nr1_body thermal noise = 9.0e-04",
                      "onoise_total = 1.0e-03"])
    totals = read_totals(write(tmp_path, text))
    # 0.3 and 0.4 mV add to 0.5 mV at the output, 0.125 mV at the input with a gain of 4
    assert loads_mv(totals, 4.0) == pytest.approx(0.125, rel=1e-9)


def test_order_of_the_loads_does_not_matter(tmp_path):
    first = read_totals(write(tmp_path, f"{LOAD.format(1)} = 1e-4\n{LOAD.format(2)} = 7e-4\n"))
    second = read_totals(write(tmp_path, f"{LOAD.format(2)} = 7e-4\n{LOAD.format(1)} = 1e-4\n"))
    assert loads_mv(first, 2.0) == loads_mv(second, 2.0) == pytest.approx(1e3 * math.sqrt(50e-8) / 2)


def test_gain_is_read_once(tmp_path):
    assert read_gain(write(tmp_path, "x\npreamp_gain = 3.9\ny\n", "run.log")) == pytest.approx(3.9)
    with pytest.raises(ValueError):
        read_gain(write(tmp_path, "preamp_gain = 3.9\npreamp_gain = 4.1\n", "run.log"))
    with pytest.raises(ValueError):
        read_gain(write(tmp_path, "nothing here\n", "run.log"))


@pytest.mark.parametrize("text", ["", "garbage line\n", f"{LOAD.format(1)} = nan\n", f"{LOAD.format(1)} = abc\n"])
def test_garbled_totals_fail(tmp_path, text):
    with pytest.raises(ValueError):
        read_totals(write(tmp_path, text))


def test_missing_loads_fail(tmp_path):
    totals = read_totals(write(tmp_path, f"{LOAD.format(1)} = 1e-4\nonoise_total = 1e-3\n"))
    with pytest.raises(ValueError):
        loads_mv(totals, 4.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_totals(tmp_path / "absent.txt")
