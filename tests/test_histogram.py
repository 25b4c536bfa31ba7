import numpy as np
import pytest

from rhotrim.codes import LSB, TRIPS
from rhotrim.histogram import (dnl, inl, ramp_transitions, read_histogram, sine_transitions, worst,
                               write_histogram)

# trips of a known converter: code 3 one LSB wide, code 2 half a LSB too wide, the top trip 2 mV high
KNOWN = np.array(TRIPS) + np.array([0.0, 0.0, 0.004, 0.004, 0.004, 0.004, 0.006])


def ramp_counts(trips, start, step, samples):
    levels = start + step * np.arange(samples)
    codes = np.searchsorted(np.sort(trips), levels, side="left")
    return np.bincount(codes, minlength=8)


def test_ramp_gives_the_trips_back():
    step = 1e-6
    found = ramp_transitions(ramp_counts(KNOWN, 0.15, step, 100000), 0.15, step)
    assert found == pytest.approx(KNOWN, abs=step)


def test_ramp_dnl_and_inl_of_known_trips():
    step = 1e-6
    found = ramp_transitions(ramp_counts(KNOWN, 0.15, step, 100000), 0.15, step)
    # code 2 is 12 mV wide, code 6 is 10 mV wide, the rest 8 mV
    assert dnl(found) == pytest.approx([0.0, 0.5, 0.0, 0.0, 0.0, 0.25], abs=2e-3)
    assert inl(found) == pytest.approx([0.0, 0.0, 0.5, 0.5, 0.5, 0.5, 0.75], abs=2e-3)


def test_ramp_step_scales_levels():
    # a ramp read with twice its step must not give the same trips
    step = 1e-6
    counts = ramp_counts(KNOWN, 0.15, step, 100000)
    assert not np.allclose(ramp_transitions(counts, 0.15, 2 * step), KNOWN, atol=1e-4)


def test_sine_gives_the_trips_back():
    samples = 200000
    amplitude, offset = 0.045, 0.2
    # incoherent sampling over whole periods
    phase = 2 * np.pi * np.arange(samples) * (1001 / samples + 1e-9)
    levels = offset + amplitude * np.sin(phase)
    codes = np.searchsorted(KNOWN, levels, side="left")
    found = sine_transitions(np.bincount(codes, minlength=8), amplitude, offset)
    assert found == pytest.approx(KNOWN, abs=2e-5)
    assert dnl(found) == pytest.approx([0.0, 0.5, 0.0, 0.0, 0.0, 0.25], abs=5e-3)


def test_sine_sign_matters():
    # a cosine term of the wrong sign mirrors the trips about the offset
    counts = np.array([100, 50, 80, 60, 60, 70, 50, 100])
    low = sine_transitions(counts, 0.04, 0.2)
    assert np.all(np.diff(low) > 0)
    assert low[0] < 0.2 < low[-1]


def test_dnl_sign():
    # a narrow code gives negative DNL, a wide one positive
    levels = np.array(TRIPS) + np.array([0, 0, 0.002, -0.002, 0, 0, 0])
    assert dnl(levels)[1] == pytest.approx(0.25)
    assert dnl(levels)[2] == pytest.approx(-0.5)
    assert dnl(levels)[3] == pytest.approx(0.25)


def test_worst_keeps_sign_in_both_orders():
    assert worst([0.1, -0.5, 0.3]) == (1, -0.5)
    assert worst([0.3, -0.5, 0.1]) == (1, -0.5)
    assert worst([0.5, -0.1]) == (0, 0.5)
    assert worst([-0.1, 0.5]) == (1, 0.5)


@pytest.mark.parametrize("counts", [
    [0, 10, 10, 10, 10, 10, 10, 10],       # no underrange
    [10, 10, 10, 10, 10, 10, 10, 0],       # no overrange
    [10, 10, 10, 10, 10, 10, 10],          # a code short
    [10, 10, -1, 10, 10, 10, 10, 10],      # negative
    [10, 10, 2.5, 10, 10, 10, 10, 10],     # not whole
    [10, 10, np.nan, 10, 10, 10, 10, 10],  # not a number
])
def test_bad_histograms_fail(counts):
    with pytest.raises(ValueError):
        ramp_transitions(counts, 0.15, 1e-6)
    with pytest.raises(ValueError):
        sine_transitions(counts, 0.04, 0.2)


def test_missing_code_is_kept():
    # a missing inner code is a DNL of -1, not an error
    levels = ramp_transitions([10, 10, 0, 10, 10, 10, 10, 10], 0.0, 0.008 / 10)
    assert dnl(levels)[1] == pytest.approx(-1.0)


def test_bad_transitions_fail():
    with pytest.raises(ValueError):
        dnl(TRIPS[:-1])
    with pytest.raises(ValueError):
        inl([float("nan")] * 7)
    with pytest.raises(ValueError):
        worst([])


def test_histogram_file_round_trip(tmp_path):
    path = tmp_path / "ramp.csv"
    counts = [5, 1, 2, 3, 4, 5, 6, 7]
    write_histogram(path, counts, "made by a test")
    assert list(read_histogram(path)) == counts


@pytest.mark.parametrize("text", [
    "",
    "code,count\n",
    "code,count\n0,5\n1,1\n2,2\n3,3\n4,4\n5,5\n6,6\n",
    "code,count\n0,5\n1,1\n2,2\n3,3\n4,4\n5,5\n6,6\n7,x\n",
    "code,count\n0,5\n1,1\n2,2\n3,3\n4,4\n5,5\n6,6\n6,7\n",
    "code,count\n0,5\n1,1\n2,2\n3,3\n4,4\n5,5\n6,6\n7,7,1\n",
    "code,count\n0,5\n1,1\n2,2\n3,3\n4,4\n5,5\n6,6\n8,7\n",
    "count,code\n0,5\n1,1\n2,2\n3,3\n4,4\n5,5\n6,6\n7,7\n",
])
def test_garbled_histogram_files_fail(tmp_path, text):
    path = tmp_path / "histogram.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_histogram(path)


def test_missing_histogram_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_histogram(tmp_path / "absent.csv")


def test_lsb_is_the_converter_step():
    assert LSB == pytest.approx(0.008)
