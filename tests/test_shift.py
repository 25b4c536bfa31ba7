import numpy as np
import pytest

from rhotrim.codes import TRIPS
from rhotrim.model import LADDER_TAPS, STRING_TAPS, BodyEffect, Model
from rhotrim.shift import MIDPOINT_UNITS, ShiftHarness, coarse_reach, shifted_trips
from rhotrim.trim import bound_mv


def model():
    ladder = [0.2 + 0.004 * (n - 12) for n in range(LADDER_TAPS)]
    string = [0.62 + 0.0045 * n for n in range(STRING_TAPS)]
    return Model(BodyEffect(0.47, 0.35, 0.457), ladder, string)


def test_shifted_trips_are_a_quarter_lsb_off():
    assert shifted_trips(-1)[0] == pytest.approx(TRIPS[0] - 0.002)
    assert shifted_trips(1)[6] == pytest.approx(TRIPS[6] + 0.002)
    assert shifted_trips(0) == pytest.approx(TRIPS)


def test_midpoints_are_the_units_next_to_the_nominal_taps():
    assert list(MIDPOINT_UNITS) == list(range(5, 19))


def test_coarse_reach_shrinks_on_the_shifted_side():
    outer = model()
    down_low, down_high = coarse_reach(outer, 6, shifted_trips(-1)[6])
    up_low, up_high = coarse_reach(outer, 6, shifted_trips(1)[6])
    # a target moved up by 4 mV leaves 4 mV more below it and 4 mV less above
    assert up_low - down_low == pytest.approx(0.004, abs=1e-9)
    assert down_high - up_high == pytest.approx(0.004, abs=1e-9)
    table = outer.table()[6]
    assert up_high == pytest.approx(table.max() - shifted_trips(1)[6])


def test_midpoint_errors_against_the_taps():
    harness = ShiftHarness.__new__(ShiftHarness)
    harness.ladder = [0.2 + 0.004 * (n - 12) for n in range(LADDER_TAPS)]
    harness.midpoints = {n: (harness.ladder[n] + harness.ladder[n + 1]) / 2 for n in MIDPOINT_UNITS}
    harness.midpoints[9] += 30e-6
    harness.midpoints[14] -= 50e-6
    errors = harness.midpoint_errors()
    assert errors[9] == pytest.approx(30e-6) and errors[14] == pytest.approx(-50e-6)
    assert max(errors, key=lambda n: abs(errors[n])) == 14
    assert np.count_nonzero([abs(value) > 1e-9 for value in errors.values()]) == 2


def test_error_bound_adds_half_the_resolution():
    # a trip 1.1 mV from its reference, bisected to 0.25 mV, lies at most 1.225 mV from it
    assert bound_mv([0.2011, 0.1995], [0.2, 0.2], 0.00025) == pytest.approx(1.225)


def test_calibration_inputs_carry_the_cal_load():
    # the search aims at what each comparator sees under CAL: its midpoint moved by the measured load
    die = model()
    plain = die.calibration_inputs(-1)
    die.cal_load[-1] = [0.0002 * k for k in range(7)]
    moved = die.calibration_inputs(-1)
    assert moved == pytest.approx([p + 0.0002 * k for k, p in enumerate(plain)])
    assert die.calibration_inputs(1) == pytest.approx(model().calibration_inputs(1))
