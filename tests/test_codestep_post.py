import math
import os
import subprocess
import sys

import pytest

from rhotrim.codestep_post import code_edges, step_settle

PERIOD = 5e-9
VDD = 1.08
GAIN = 0.9
LEVEL = 0.202
MOVE = 8e-3
DELAY = 0.3e-9
UP = 5e-9
DOWN = 105e-9
STEP = 205e-9
END = 213e-9
GRID = 0.1e-9


def exact_settle(amplitude, tau, band=0.1e-3, end=100e-9):
    """Time after the code edge at which an exponential that starts DELAY after it enters band of its value at end."""
    return DELAY - tau * math.log(band / amplitude + math.exp(-(end - DELAY) / tau))


def decay(tau, start=0.0, end=100e-9):
    times = [start + n * GRID for n in range(round((end - start) / GRID) + 1)]
    return times, [MOVE * math.exp(-max(t - start - DELAY, 0.0) / tau) for t in times]


def test_known_settle_with_the_gain():
    times, values = decay(10e-9)
    output = [GAIN * value for value in values]
    time, slowest = step_settle(times, [output], 0.0, 100e-9, GAIN)
    assert (time, slowest) == (pytest.approx(exact_settle(MOVE, 10e-9), abs=0.005e-9), 0)
    assert time == pytest.approx(44.08e-9, abs=0.01e-9)
    # half the gain doubles the step at the input, which takes about ln 2 time constants more
    times, values = decay(10e-9, end=120e-9)
    output = [GAIN * value for value in values]
    assert exact_settle(2 * MOVE, 10e-9, end=120e-9) == pytest.approx(51.04e-9, abs=0.01e-9)
    assert step_settle(times, [output], 0.0, 120e-9, GAIN / 2)[0] == pytest.approx(51.04e-9, abs=0.01e-9)


def test_slowest_slice_in_both_orders():
    times, slow = decay(10e-9)
    fast = [-value for value in decay(3e-9)[1]]
    assert step_settle(times, [slow, fast], 0.0, 100e-9, 1.0) == (pytest.approx(44.08e-9, abs=0.01e-9), 0)
    assert step_settle(times, [fast, slow], 0.0, 100e-9, 1.0) == (pytest.approx(44.08e-9, abs=0.01e-9), 1)


def test_the_band_is_measured_from_the_value_at_the_end():
    times, values = decay(10e-9)
    # the same decay onto 0.5 mV settles at the same time, and counted from 0 V it would not settle at all
    shifted = [value + 0.5e-3 for value in values]
    assert step_settle(times, [shifted], 0.0, 100e-9, 1.0)[0] == pytest.approx(44.08e-9, abs=0.01e-9)


def test_a_step_that_moves_nothing_or_stays_settled_too_briefly_fails():
    times, values = decay(10e-9, end=80e-9)
    with pytest.raises(ValueError):
        step_settle(times, [[0.2] * len(times)], 0.0, 80e-9, 1.0)
    # settles at 44 ns and the record ends at 80 ns
    with pytest.raises(ValueError):
        step_settle(times, [values], 0.0, 80e-9, 1.0)
    with pytest.raises(ValueError):
        step_settle(times, [values[:-1]], 0.0, 80e-9, 1.0)


def test_code_edges_take_the_rising_edge_before_the_change():
    rises = [5e-9, 105e-9]
    assert code_edges(rises, [5.3e-9, 105.4e-9]) == [5e-9, 105e-9]
    # a change that no edge launched just before, or one before the first edge
    with pytest.raises(ValueError):
        code_edges(rises, [7.6e-9, 105.4e-9])
    with pytest.raises(ValueError):
        code_edges(rises, [4e-9])


def synthetic_record(path, up_tau=10e-9, down_tau=6e-9, slow_up=3, slow_down=6):
    """A codestep record: the slow slice settles with up_tau after the rise and down_tau after the fall."""
    names = ["time", "v(clk)", "v(vin_source)", "v(vin)", "v(fine_code)"]
    for k in range(1, 8):
        names += [f"v(xdut.xcore.xslice{k}.xcore.ref_shift)", f"v(xdut.xcore.xslice{k}.xcore.in_shift)"]
    edges = [round(UP / GRID), round(DOWN / GRID)]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for n in range(round(END / GRID) + 1):
            t = n * GRID
            # each clock edge crosses half the supply on a time point
            high = any(edge < n < edge + round(PERIOD / 2 / GRID) for edge in edges)
            clk = VDD / 2 if n in edges else VDD if high else 0.0
            code = UP + DELAY <= t < DOWN + DELAY
            level = LEVEL - (2e-3 if t > STEP else 0.0)
            row = [t, clk, level, level, VDD if code else 0.0]
            for k in range(1, 8):
                # the trip, referred to the input, lies MOVE above its start while the code is 15
                if t < UP + DELAY:
                    trip = 0.0
                elif t < DOWN + DELAY:
                    trip = MOVE * (1 - math.exp(-(t - UP - DELAY) / (up_tau if k == slow_up else 2e-9)))
                else:
                    trip = MOVE * math.exp(-(t - DOWN - DELAY) / (down_tau if k == slow_down else 2e-9))
                shift = 0.77 + GAIN * (level - 0.2)
                row += [0.77 + (k - 4) * 0.008 * GAIN + GAIN * trip, shift]
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD), SIGNOFF_VDDD=str(VDD))
    return subprocess.run([sys.executable, "-m", "rhotrim.codestep_post"], env=environment, capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines())}


def test_post_prints_known_figures(tmp_path):
    synthetic_record(tmp_path / "codestep.txt")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["follower_gain"] == pytest.approx(GAIN, rel=1e-3)
    assert values["settle_up_ns"] == pytest.approx(exact_settle(MOVE, 10e-9) * 1e9, abs=0.01)
    assert values["settle_up_slice"] == 3
    assert values["settle_down_ns"] == pytest.approx(exact_settle(MOVE, 6e-9) * 1e9, abs=0.01)
    assert values["settle_down_slice"] == 6
    assert values["settle_ns"] == pytest.approx(exact_settle(MOVE, 10e-9) * 1e9, abs=0.01)
    # the trips move up by the fine range
    assert values["fine_range3_mv"] == pytest.approx(8, abs=0.01)


def test_post_takes_the_slower_step_in_both_orders(tmp_path):
    synthetic_record(tmp_path / "codestep.txt", up_tau=6e-9, down_tau=10e-9)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_up_ns"] == pytest.approx(exact_settle(MOVE, 6e-9) * 1e9, abs=0.01)
    assert values["settle_down_ns"] == pytest.approx(exact_settle(MOVE, 10e-9) * 1e9, abs=0.01)
    assert values["settle_ns"] == pytest.approx(exact_settle(MOVE, 10e-9) * 1e9, abs=0.01)


def test_post_fails_on_a_missing_column(tmp_path):
    synthetic_record(tmp_path / "codestep.txt")
    lines = (tmp_path / "codestep.txt").read_text().splitlines()
    header = lines[0].replace("v(xdut.xcore.xslice5.xcore.ref_shift)", "v(xdut.xcore.xslice5.xcore.other)")
    (tmp_path / "codestep.txt").write_text("\n".join([header] + lines[1:]) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "settle_ns" not in result.stdout


def test_post_fails_on_a_garbled_or_short_record(tmp_path):
    synthetic_record(tmp_path / "codestep.txt")
    lines = (tmp_path / "codestep.txt").read_text().splitlines()
    garbled = lines[:700] + [lines[700].replace("e-", "x-", 1)] + lines[701:]
    (tmp_path / "codestep.txt").write_text("\n".join(garbled) + "\n")
    assert run_post(tmp_path).returncode != 0
    # cut before the input step, so no gain and no second settling
    (tmp_path / "codestep.txt").write_text("\n".join(lines[:1600]) + "\n")
    assert run_post(tmp_path).returncode != 0


def test_post_fails_without_a_record(tmp_path):
    assert run_post(tmp_path).returncode != 0
