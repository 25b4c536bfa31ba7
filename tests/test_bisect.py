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


def test_unchecked_bisection_converts_only_the_steps():
    trips = [0.1923, 0.2071]
    calls = []

    def decide(inputs):
        calls.append(inputs)
        return [v > t for v, t in zip(inputs, trips)]

    found, held = bisect_trips(decide, 0.17, 0.23, 14, count=2, check_ends=False)
    assert len(calls) == 14
    assert found == pytest.approx(trips, abs=1e-5)
    assert held == [True, True]
    found, held = bisect_trips(lambda inputs: [v > t for v, t in zip(inputs, trips[::-1])], 0.17, 0.23, 14,
                               count=2, check_ends=False)
    assert found == pytest.approx(trips[::-1], abs=1e-5)
    assert held == [True, True]


@pytest.mark.parametrize("trip", [0.25, 0.15, 0.2299, 0.1701])
def test_unchecked_trip_at_or_past_an_edge_fails(trip):
    # 0.06 V in 8 steps is 0.23 mV a step, so 0.1 mV from an edge lies in the last step
    _, held = bisect_trips(lambda inputs: [v > trip for v in inputs], 0.17, 0.23, 8, count=1, check_ends=False)
    assert held == [False]


def test_unchecked_trip_two_steps_inside_holds():
    # resolution 0.234 mV: 0.5 mV inside either edge is the second step in
    for trip in (0.2295, 0.1705):
        found, held = bisect_trips(lambda inputs: [v > trip for v in inputs], 0.17, 0.23, 8, count=1,
                                   check_ends=False)
        assert held == [True]
        assert found[0] == pytest.approx(trip, abs=0.12e-3)


def test_unchecked_swapped_sense_fails():
    _, held = bisect_trips(lambda inputs: [v < 0.2 for v in inputs], 0.17, 0.23, 10, count=1, check_ends=False)
    assert held == [False]
