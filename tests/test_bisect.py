import pytest

from rhotrim.bisect import bisect_trips


def test_trips_found_in_both_orders():
    trips = [0.1923, 0.2071]
    found, held = bisect_trips(lambda inputs: [v > t for v, t in zip(inputs, trips)], 0.17, 0.23, 14, count=2)
    assert found == pytest.approx(trips, abs=1e-5)
    assert held == [True, True]
    found, _ = bisect_trips(lambda inputs: [v > t for v, t in zip(inputs, trips[::-1])], 0.17, 0.23, 14, count=2)
    assert found == pytest.approx(trips[::-1], abs=1e-5)


def test_swapped_sense_is_caught():
    # a comparator that answers backwards leaves its bracket unconfirmed
    found, held = bisect_trips(lambda inputs: [v < 0.2 for v in inputs], 0.17, 0.23, 10, count=1)
    assert held == [False]


def test_trip_outside_bracket_is_flagged():
    found, held = bisect_trips(lambda inputs: [v > 0.3 for v in inputs], 0.17, 0.23, 10, count=1)
    assert held == [False]


def test_bad_arguments_fail():
    with pytest.raises(ValueError):
        bisect_trips(lambda inputs: [True], 0.2, 0.1, 5, count=1)
    with pytest.raises(ValueError):
        bisect_trips(lambda inputs: [True], 0.1, 0.2, 0, count=1)
    with pytest.raises(ValueError):
        bisect_trips(lambda inputs: [True], 0.1, 0.2, 3)
    with pytest.raises(ValueError):
        bisect_trips(lambda inputs: [True, False], [0.1], [0.2], 3)
