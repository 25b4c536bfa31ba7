import pytest

from rhotrim.agreement import (OFFSET_BRACKET, OFFSET_STEPS, POINT_BRACKET, POINT_SETS, agreement_bound, bisect_set,
                                fine_steps, worst_index)
from rhotrim.defaults import DEFAULT_CODES
from rhotrim.ngspice import Failed

TRIPS = [0.1761, 0.1843, 0.1922, 0.1996, 0.2083, 0.2158, 0.2244]


class Core:
    """Seven comparators whose decision sees `memory` of the input before it, as the drawn core does."""

    def __init__(self, trips, memory, stall_at=None):
        self.trips, self.memory = trips, memory
        self.previous = None
        self.conversions = self.retries = 0
        self.stall_at = stall_at
        self.methods = []

    def _decide(self, inputs):
        self.conversions += 1
        seen = [x - self.memory * (x - p) for x, p in zip(inputs, self.previous)]
        self.previous = list(inputs)
        return [level > trip for level, trip in zip(seen, self.trips)]

    def restart(self, codes, cal, inputs, method="trap"):
        self.methods.append(method)
        self.previous = list(inputs)
        return self._decide(inputs)

    def next(self, inputs):
        if self.conversions == self.stall_at:
            self.stall_at = None
            raise Failed("ngspice: doAnalyses: TRAN:  Timestep too small")
        return self._decide(inputs)


def test_memory_is_taken_out():
    centre = [t + 0.0007 for t in TRIPS]
    core = Core(TRIPS, 0.19)
    found = bisect_set(core, DEFAULT_CODES, centre, 0.0015, 3, 0.19)
    assert found.resolution == pytest.approx(0.375e-3)
    assert found.trips == pytest.approx(TRIPS, abs=found.resolution / 2)
    assert all(found.inside)
    assert core.conversions == 3


def test_memory_left_in_misleads():
    # the same set without the correction puts at least one trip a whole resolution off
    centre = [t + 0.0007 for t in TRIPS]
    found = bisect_set(Core(TRIPS, 0.19), DEFAULT_CODES, centre, 0.0015, 3, 0.0)
    assert max(abs(f - t) for f, t in zip(found.trips, TRIPS)) > found.resolution / 2


def test_trip_beyond_the_bracket_is_flagged_on_both_sides():
    centre = list(TRIPS)
    centre[1] += 0.002
    centre[5] -= 0.002
    found = bisect_set(Core(TRIPS, 0.19), DEFAULT_CODES, centre, 0.0015, 3, 0.19)
    assert found.inside == [True, False, True, True, True, False, True]


def test_stall_is_made_again_from_a_restart():
    core = Core(TRIPS, 0.19, stall_at=2)
    found = bisect_set(core, DEFAULT_CODES, [t + 0.0003 for t in TRIPS], 0.0015, 3, 0.19)
    assert core.methods == ["trap", "gear"]
    assert core.retries == 1
    assert found.trips == pytest.approx(TRIPS, abs=found.resolution / 2)


def test_fine_steps_take_the_widest_span():
    points = {(0, 6, 3): 0.1760, (0, 6, 0): 0.1737, (0, 6, 15): 0.1853, (1, 7, 4): 0.185, (1, 7, 6): 0.1866,
              (2, 0, 0): 0.15}
    steps = fine_steps(points)
    assert steps[0] == pytest.approx(((0.1853 - 0.1737) / 15, 0, 15))
    assert steps[1] == pytest.approx((0.0008, 4, 6))
    # one code at a coarse code gives no step
    assert 2 not in steps


def test_worst_index_in_both_orders():
    assert worst_index([0.3e-3, -0.8e-3, 0.5e-3]) == 1
    assert worst_index([0.5e-3, -0.8e-3, 0.3e-3]) == 1
    assert worst_index([-0.2e-3, 0.9e-3]) == 1
    assert worst_index([0.9e-3, -0.2e-3]) == 0
    with pytest.raises(ValueError):
        worst_index([])


def test_point_sets_cover_the_trim_range():
    fines = {f for _, codes in POINT_SETS for _, f in codes}
    coarses = {c for _, codes in POINT_SETS for c, _ in codes}
    assert fines == set(range(16))
    assert {0, 6, 12} <= coarses
    for _, codes in POINT_SETS:
        assert len(codes) == 7
        # no code point repeats one of the offset set
        assert not set(codes) & set(DEFAULT_CODES) or all(c != d for c, d in zip(codes, DEFAULT_CODES))


def test_lower_bound_fails_the_row():
    # a trip at a bracket edge is reported as at least the bracket less one resolution
    assert POINT_BRACKET - 2 * POINT_BRACKET / 2 ** 3 > 1e-3


def test_bound_adds_both_uncertainties_to_the_worst_difference():
    differences = [0.0002, -0.0005, 0.0003]
    assert agreement_bound(differences, 0.000375, 0.0005) == pytest.approx(0.0005 + 0.0001875 + 0.00025)
    assert agreement_bound(differences[::-1], 0.000375, 0.0005) == pytest.approx(0.0009375)
    # a positive worst counts as much as a negative one
    assert agreement_bound([0.0005, -0.0002], 0.000375, 0.0) == pytest.approx(0.0006875)
    with pytest.raises(ValueError):
        agreement_bound([], 0.000375, 0.0005)


def test_offset_set_spans_a_mismatched_die():
    # offsets of a mismatched die reach 9 mV, and the set must end inside its bracket for them
    centre = [t - 0.0091 for t in TRIPS]
    core = Core(TRIPS, 0.19)
    found = bisect_set(core, DEFAULT_CODES, centre, OFFSET_BRACKET, OFFSET_STEPS, 0.19)
    assert all(found.inside)
    assert found.trips == pytest.approx(TRIPS, abs=found.resolution / 2)
