import numpy as np
import pytest

from rhotrim.codes import LSB, TRIPS, VREF
from rhotrim.histogram import (CODES4, LSB4, dnl, inl, ramp_transitions, read_histogram, sine_transitions, worst,
                               write_histogram)

# trips of a known converter: code 3 one LSB wide, code 2 half a LSB too wide, the top trip 2 mV high
KNOWN = np.array(TRIPS) + np.array([0.0, 0.0, 0.004, 0.004, 0.004, 0.004, 0.006])


def ramp_counts(trips, start, step, samples, codes=8):
    levels = start + step * np.arange(samples)
    found = np.searchsorted(np.sort(trips), levels, side="left")
    return np.bincount(found, minlength=codes)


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


# merged code of a shifted pair: transition 6 (code 5 to 6) 1 mV high
KNOWN4 = np.array([VREF + (n - 6.5) * 0.004 for n in range(14)]) + np.where(np.arange(14) == 5, 0.001, 0.0)


def test_merged_ramp_dnl_and_inl_in_four_bit_lsb():
    step = 1e-6
    levels = ramp_transitions(ramp_counts(KNOWN4, 0.15, step, 100000, CODES4), 0.15, step, CODES4)
    assert levels == pytest.approx(KNOWN4, abs=step)
    # code 5 is 5 mV wide and code 6 is 3 mV wide, a quarter of the 4 mV LSB either way
    expected = np.zeros(13)
    expected[4], expected[5] = 0.25, -0.25
    assert dnl(levels, LSB4, CODES4) == pytest.approx(expected, abs=2e-3)
    ideal = [VREF + (n - 6.5) * 0.004 for n in range(14)]
    assert inl(levels, ideal, LSB4) == pytest.approx(np.where(np.arange(14) == 5, 0.25, 0.0), abs=2e-3)


def test_merged_dnl_of_a_low_transition_has_the_other_sign():
    lowered = KNOWN4 - np.where(np.arange(14) == 5, 0.002, 0.0)
    widths = dnl(lowered, LSB4, CODES4)
    assert widths[4] == pytest.approx(-0.25) and widths[5] == pytest.approx(0.25)


def test_merged_sine_gives_the_transitions_back():
    samples = 400000
    phase = 2 * np.pi * np.arange(samples) * (1001 / samples + 1e-9)
    levels = VREF + 0.040 * np.sin(phase)
    counts = np.bincount(np.searchsorted(KNOWN4, levels, side="left"), minlength=CODES4)
    assert sine_transitions(counts, 0.040, VREF, CODES4) == pytest.approx(KNOWN4, abs=3e-5)


def test_merged_histograms_of_the_wrong_size_fail():
    with pytest.raises(ValueError):
        ramp_transitions([10] * 8, 0.15, 1e-6, CODES4)
    with pytest.raises(ValueError):
        sine_transitions([10] * 14 + [0], 0.04, 0.2, CODES4)
    with pytest.raises(ValueError):
        dnl(TRIPS, LSB4, CODES4)
    with pytest.raises(ValueError):
        inl(KNOWN4[:-1], list(KNOWN4), LSB4)


def test_four_bit_lsb_is_half_the_converter_step():
    assert LSB4 == pytest.approx(0.004) and CODES4 == 15
