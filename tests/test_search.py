import random

import pytest

from rhotrim.search import COARSE_MAX, FINE_MAX, search


def linear_comparators(trips, coarse_step=3.5, fine_step=0.6, noise=0.0, seed=1):
    """Comparators whose reference moves linearly with both codes; trips in mV from coarse 0, fine 0."""
    generator = random.Random(seed)

    def decide(codes):
        votes = []
        for trip, (coarse, fine) in zip(trips, codes):
            reference = coarse * coarse_step + fine * fine_step
            margin = reference - trip
            if noise == 0:
                votes.append(16 if margin > 0 else 0)
            else:
                votes.append(sum(margin + generator.gauss(0, noise) > 0 for _ in range(16)))
        return votes

    return decide


def test_codes_land_next_to_the_crossing():
    # crossing at 10.0 mV: coarse 2 (7.0 mV) stays below, fine then adds 0.6 mV steps
    result = search(linear_comparators([10.0, 20.2]), count=2)
    assert result.coarse == [2, 5]
    assert result.fine[0] in (4, 5)
    assert 7.0 + 0.6 * result.fine[0] == pytest.approx(10.0, abs=0.6)
    assert 17.5 + 0.6 * result.fine[1] == pytest.approx(20.2, abs=0.6)
    assert not any(result.first_code_pass + result.last_code_miss)


def test_order_of_comparators_does_not_matter():
    one = search(linear_comparators([5.0, 30.0]), count=2)
    other = search(linear_comparators([30.0, 5.0]), count=2)
    assert one.coarse == other.coarse[::-1] and one.fine == other.fine[::-1]


def test_fine_held_at_zero_during_coarse_pass():
    seen = []

    def decide(codes):
        seen.append(codes)
        return [16 if coarse >= 3 else 0 for coarse, fine in codes]

    search(decide, count=1)
    coarse_pass = [codes for codes in seen if codes[0][1] == 0][:4]
    assert [codes[0] for codes in coarse_pass] == [(0, 0), (1, 0), (2, 0), (3, 0)]


def test_low_end_saturates_and_flags():
    result = search(linear_comparators([-5.0]), count=1)
    assert result.coarse == [0] and result.fine == [0]
    assert result.first_code_pass == [True]


def test_high_end_saturates_and_flags():
    result = search(linear_comparators([200.0]), count=1)
    assert result.coarse == [COARSE_MAX] and result.fine == [FINE_MAX]
    assert result.last_code_miss == [True]


def test_vote_nearer_half_is_kept():
    # votes 2 below the crossing and 10 at it: 10 is nearer 8, so the crossing code stays
    def decide(codes):
        coarse, fine = codes[0]
        if fine == 0:
            return [16 if coarse >= 1 else 0]
        return [{0: 0, 1: 0, 2: 2, 3: 10}.get(fine, 16)]

    assert search(decide, count=1).fine == [3]

    def decide_other(codes):
        coarse, fine = codes[0]
        if fine == 0:
            return [16 if coarse >= 1 else 0]
        return [{0: 0, 1: 0, 2: 7, 3: 16}.get(fine, 16)]

    assert search(decide_other, count=1).fine == [2]


def test_noisy_votes_stay_near_the_crossing():
    trips = [2.0, 9.3, 17.7, 21.0, 26.1, 33.4, 40.2]
    result = search(linear_comparators(trips, noise=0.4, seed=7), count=7)
    for trip, coarse, fine in zip(trips, result.coarse, result.fine):
        assert abs(coarse * 3.5 + fine * 0.6 - trip) < 1.0


def test_bad_vote_counts_fail():
    with pytest.raises(ValueError):
        search(lambda codes: [17], count=1)
    with pytest.raises(ValueError):
        search(lambda codes: [0, 0], count=1)
