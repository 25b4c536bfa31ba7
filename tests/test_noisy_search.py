import numpy as np
import pytest

from rhotrim.dies import Die, offset_for, read_corners
from rhotrim.logic import ROOT, search_in_icarus
from rhotrim.model import DECISION_NOISE, SLICES
from rhotrim.search import search
from rhotrim.trim import NOMINAL_SEED, vote_seed

CORNERS = read_corners(ROOT / "tests" / "cases" / "logic_corners.toml")

# codes whose trips each slice's input is placed near, low in the fine range so that the coarse pass stops there
CODES = [(4, 2), (5, 3), (6, 2), (6, 3), (7, 2), (8, 3), (9, 2)]


def placed_model(share):
    """Model whose slice k trips `share` of a fine step above its input at CODES[k]."""
    corner = CORNERS["tt"]
    plain = corner.model([0.0] * SLICES)
    offsets = [offset_for(corner, k, coarse, fine, share * plain.fine_step(k, coarse, fine - 1))
               for k, (coarse, fine) in enumerate(CODES)]
    return corner.model(offsets)


def kept_fines(model, noise, seed):
    die = Die("placed", model, model.calibration_inputs(), noise, seed)
    result = search(die.votes, SLICES)
    assert [coarse for coarse, _ in CODES] == result.coarse
    return result.fine


def test_noise_free_search_keeps_the_lower_code():
    # the code just above the input passes with all 16 votes, the one below with none, and they tie
    assert kept_fines(placed_model(0.15), 0.0, 1) == [fine - 1 for _, fine in CODES]


def test_noisy_search_keeps_the_nearer_code():
    # 0.15 of a step above is about 0.11 mV, so the code above wins about 9 votes and the one below 2
    assert kept_fines(placed_model(0.15), DECISION_NOISE, 10001) == [fine for _, fine in CODES]
    # and the code below stays when it is the nearer one
    assert kept_fines(placed_model(0.85), DECISION_NOISE, 10001) == [fine - 1 for _, fine in CODES]


def test_noisy_search_is_nearer_over_many_seeds():
    near = far = 0
    for seed in range(1, 21):
        for share, nearer in ((0.2, 0), (0.8, -1)):
            for fine, (_, target) in zip(kept_fines(placed_model(share), DECISION_NOISE, seed), CODES):
                near += fine == target + nearer
                far += fine != target + nearer
    assert near >= 0.9 * (near + far)


def test_noisy_icarus_search_matches_python_on_the_same_votes(tmp_path):
    model = placed_model(0.15)
    found = search_in_icarus(model, tmp_path, DECISION_NOISE, 10001)
    assert found.fine == kept_fines(model, DECISION_NOISE, 10001)


def test_shifted_icarus_search_aims_at_the_shifted_target(tmp_path):
    model = CORNERS["tt"].model()
    for shift in (-1, 1):
        found = search_in_icarus(model, tmp_path / str(shift), shift=shift)
        trips = model.trips(list(zip(found.coarse, found.fine)))
        targets = model.calibration_inputs(shift)
        # without noise every trip ends at most a fine step below its own target
        assert all(0 <= target - trip < 1e-3 for trip, target in zip(trips, targets))
        assert all(shift * (trip - tap) > 0.9e-3 for trip, tap in zip(trips, model.calibration_inputs()))


def test_noise_is_the_noise_rows_estimate():
    assert DECISION_NOISE == pytest.approx(0.528e-3)


def test_vote_seed_is_the_samples_or_the_nominal_one():
    assert vote_seed("10002") == 10002
    assert vote_seed("") == NOMINAL_SEED
    with pytest.raises(ValueError):
        vote_seed("ten")


def test_noisy_votes_repeat_with_their_seed():
    model = placed_model(0.5)
    first = Die("a", model, model.calibration_inputs(), DECISION_NOISE, 7).votes(CODES)
    again = Die("b", model, model.calibration_inputs(), DECISION_NOISE, 7).votes(CODES)
    other = Die("c", model, model.calibration_inputs(), DECISION_NOISE, 8).votes(CODES)
    assert first == again and first != other
    assert 0 < np.mean(first) < 16
