import math
import os
import subprocess
import sys

import pytest

from rhotrim.codes import expected, thermometer_count
from rhotrim.wake_post import follower_gain, input_step, trip_settle, well_forward

PERIOD = 5e-9
ENABLE = 21e-9
STEP = 325.5e-9
END = 339.5e-9
VDD = 1.08
LEVEL = 0.1935
JUMP = 0.003
GAIN = 0.9
TAU = 20e-9


def test_trip_settle_finds_the_last_edge_outside_the_band():
    edges = [n * 5e-9 for n in range(40)]
    # 4 mV at the first edge, decaying with 20 ns: outside 0.5 mV until ln(8) time constants
    slow = [0.004 * math.exp(-t / TAU) for t in edges]
    fast = [0.004 * math.exp(-t / 5e-9) for t in edges]
    last = max(t for t, value in zip(edges, slow) if abs(value - slow[-1]) > 0.5e-3)
    assert trip_settle(edges, [fast, slow], 1.0) == (last, 1)
    assert trip_settle(edges, [slow, fast], 1.0) == (last, 0)
    assert last == pytest.approx(40e-9)


def test_trip_settle_refers_to_the_input_through_the_gain():
    edges = [n * 1e-9 for n in range(10)]
    # 0.4 mV at the follower output is 0.8 mV at the input when the gain is 0.5
    values = [0.0004] * 5 + [0.0] * 5
    assert trip_settle(edges, [values], 0.5)[0] == pytest.approx(4e-9)
    with pytest.raises(ValueError):
        trip_settle(edges, [values], 1.0)


def test_trip_settle_uses_the_distance_from_the_last_value_on_both_sides():
    edges = [n * 1e-9 for n in range(6)]
    below = [-0.002, 0.0003, 0.0, 0.0, 0.0, 0.0]
    above = [0.0, 0.0, 0.0009, 0.0, 0.0, 0.0]
    assert trip_settle(edges, [below, above], 1.0) == (2e-9, 1)


def test_trip_settle_refuses_ragged_samples():
    with pytest.raises(ValueError):
        trip_settle([0.0, 1.0, 2.0], [[0.01, 0.0]], 1.0)


def test_well_forward_takes_the_worst_forward_bias_after_the_start():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    sources = [[0.9, 0.5, 0.5, 0.5, 0.5], [0.5, 0.5, 0.58, 0.5, 0.5]]
    wells = [[0.5, 0.5, 0.5, 0.52, 0.5], [0.5, 0.5, 0.5, 0.5, 0.5]]
    # the 0.4 V at t = 0 lies before the start
    bias, at, follower = well_forward(times, sources, wells, 0.5)
    assert (bias, at, follower) == (pytest.approx(0.08), 2.0, 1)
    bias, at, follower = well_forward(times, sources[::-1], wells[::-1], 0.5)
    assert (bias, at, follower) == (pytest.approx(0.08), 2.0, 0)


def test_well_forward_is_source_minus_well_and_zero_when_reversed():
    times = [0.0, 1.0, 2.0]
    assert well_forward(times, [[0.5, 0.5, 0.5]], [[0.6, 0.55, 0.7]], 0.0) == (0.0, 0.0, None)
    assert well_forward(times, [[0.6, 0.55, 0.7]], [[0.5, 0.5, 0.5]], 0.0)[0] == pytest.approx(0.2)


def test_follower_gain_and_input_step():
    times = [0.0, 1.0, 2.0, 2.1, 3.0]
    vin = [0.2, 0.2, 0.2, 0.203, 0.203]
    shifts = [[0.8 + GAIN * (v - 0.2) for v in vin], [0.81 + 0.8 * (v - 0.2) for v in vin]]
    assert follower_gain(times, vin, shifts, 1.0, 3.0) == pytest.approx((GAIN + 0.8) / 2)
    assert input_step(times, vin) == pytest.approx(2.05)
    with pytest.raises(ValueError):
        follower_gain(times, vin, shifts, 0.0, 1.0)
    with pytest.raises(ValueError):
        follower_gain(times, vin, [[2 * v for v in vin]], 1.0, 3.0)
    with pytest.raises(ValueError):
        input_step(times, [0.2] * 5)


def synthetic_record(path, first_right=140e-9, settle=80e-9, forward=0.09, forward_slice=6, step_at=STEP,
                     encoder_miss=None):
    """A wake record with known figures: each trip decays to its last value with 20 ns.

    The logic's code counts the THERM of the conversion before, from 0.2 ns after each rising edge,
    except that it is one too high for the conversion that starts near encoder_miss.
    """
    names = ["time", "v(clk)", "v(vin_source)", "v(vin)", "v(en)"] + [f"v(therm{k})" for k in range(7)]
    names += [f"v(code{k})" for k in range(3)]
    names += [f"v(xdut.xcore.{n})" for n in ["pf", "nt", "l24", "f16", "f0"]]
    for k in range(1, 8):
        names += [f"v(xdut.xcore.xslice{k}.xcore.{n})" for n in ["ref_shift", "in_shift", "well"]]
    # slice 5 starts high and comes within 0.5 mV of its last value, referred to the input, at settle
    start = 0.5e-3 * GAIN * math.exp((settle - ENABLE) / TAU)
    rows = []
    step = 0.125e-9
    first_rise = PERIOD / 2 + step / 2

    def therm(t):
        return expected(LEVEL + (JUMP if t > step_at else 0.0)) if t > first_right - PERIOD / 2 else (0,) * 7

    for n in range(int((END - STEP + step_at) / step) + 1):
        t = n * step
        phase = t % PERIOD
        clk = VDD if PERIOD / 2 + 50e-12 <= phase < PERIOD - 50e-12 else 0.0
        en = VDD if t > ENABLE + 50e-12 else 0.0
        level = LEVEL + (JUMP if t > step_at else 0.0)
        code = therm(t)
        before = first_rise + (math.floor((t - first_rise - 0.2e-9) / PERIOD) - 1) * PERIOD
        count = thermometer_count(therm(before + PERIOD / 2 - 0.5e-9)) if before > 0 else 0
        if encoder_miss is not None and abs(before - encoder_miss) < PERIOD / 2:
            count += 1
        row = [t, clk, level, level, en] + [VDD * bit for bit in code] + [VDD * (count >> k & 1) for k in range(3)]
        row += [0.55, 0.49, 0.248, 0.81, 0.73]
        since = max(t - ENABLE, 0.0)
        for k in range(1, 8):
            shift = 0.77 + GAIN * (level - 0.2)
            reference = 0.77 + (k - 4) * 0.008 * GAIN + (start * math.exp(-since / TAU) if k == 5 else 0.0)
            # wells 10 mV reverse, except one sample of one follower
            well = reference - forward if k == forward_slice and abs(t - 60e-9) < 1e-10 else reference + 0.01
            row += [reference, shift, well]
        rows.append(row)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD), SIGNOFF_VDDD=str(VDD))
    return subprocess.run([sys.executable, "-m", "rhotrim.wake_post"], env=environment, capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines())}


def test_post_prints_known_figures(tmp_path):
    synthetic_record(tmp_path / "wake.txt")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["wrong_encoder_codes"] == 0
    # EN crosses at about 21.06 ns, and the first right code is read at the falling edge near 140 ns
    assert values["first_code_ns"] == pytest.approx(140 - 21, abs=0.2)
    assert values["follower_gain"] == pytest.approx(GAIN, rel=1e-3)
    # the last rising edge before 80 ns, near 77.56 ns, is the last one outside 0.5 mV
    assert values["trip_settle_slice"] == 5
    assert values["trip_settle_ns"] == pytest.approx(77.5 - 21, abs=0.2)
    assert values["well_forward_mv"] == pytest.approx(90, abs=0.01)
    assert values["well_forward_slice"] == 6


def test_a_wrong_encoder_code_delays_the_first_code(tmp_path):
    synthetic_record(tmp_path / "wake.txt", encoder_miss=157.5e-9)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["wrong_encoder_codes"] == 1
    assert values["first_code_ns"] == pytest.approx(165 - 21, abs=0.2)


def test_post_fails_unless_the_trips_stay_settled_as_long_again(tmp_path):
    # the last edges outside the band, 126.5 and 156.5 ns after EN, are followed by 175 and 145 ns of record
    synthetic_record(tmp_path / "wake.txt", settle=150e-9)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["trip_settle_ns"] == pytest.approx(147.5 - 21, abs=0.2)
    synthetic_record(tmp_path / "wake.txt", settle=180e-9)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "trip_settle_ns" not in result.stdout


def test_post_fails_on_a_missing_column(tmp_path):
    synthetic_record(tmp_path / "wake.txt")
    lines = (tmp_path / "wake.txt").read_text().splitlines()
    header = lines[0].replace("v(xdut.xcore.xslice3.xcore.well)", "v(xdut.xcore.xslice3.xcore.other)")
    (tmp_path / "wake.txt").write_text("\n".join([header] + lines[1:]) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout.find("well_forward_mv") < 0


def test_post_fails_on_a_garbled_record(tmp_path):
    synthetic_record(tmp_path / "wake.txt")
    lines = (tmp_path / "wake.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    (tmp_path / "wake.txt").write_text("\n".join(lines) + "\n")
    assert run_post(tmp_path).returncode != 0


def test_post_fails_on_a_short_record(tmp_path):
    synthetic_record(tmp_path / "wake.txt")
    lines = (tmp_path / "wake.txt").read_text().splitlines()
    (tmp_path / "wake.txt").write_text("\n".join(lines[:2000]) + "\n")
    assert run_post(tmp_path).returncode != 0


def test_a_record_under_300_ns_gives_the_well_bias_and_first_code_alone(tmp_path):
    synthetic_record(tmp_path / "wake.txt", step_at=ENABLE + 199.5e-9)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert any(line.startswith("trip settling not judged: the record is 199.") for line in lines)
    values = figures("\n".join(line for line in lines if "=" in line))
    assert "trip_settle_ns" not in values and "follower_trip5_mv" not in values
    assert values["first_code_ns"] == pytest.approx(140 - 21, abs=0.2)
    assert values["well_forward_mv"] == pytest.approx(90, abs=0.01)
    # under 100 ns nothing is judged
    synthetic_record(tmp_path / "wake.txt", step_at=ENABLE + 90e-9)
    assert run_post(tmp_path).returncode != 0


def test_post_fails_without_a_record(tmp_path):
    assert run_post(tmp_path).returncode != 0
