import math

import numpy as np
import pytest

from rhotrim.model import LADDER_TAPS, SLICES, STRING_TAPS, BodyEffect, Model, body_curve, fit_body, nominal_tap, sweep_from_table
from rhotrim.search import search

# a follower near the kit's PMOS at tt
SOURCE_GATE_0, GAMMA, PHI = 0.6, 0.4, 0.4
LADDER = [0.2 + (n - 12) * 0.004 for n in range(25)]
STRING = [0.8 + (n - 8) * 0.005 for n in range(17)]


def known_model(offsets=None):
    return Model(BodyEffect(SOURCE_GATE_0, GAMMA, PHI), LADDER, STRING, offsets)


def hand_trip(tap, well):
    """Trip by the quadratic in s = sqrt(2 phi + u), with u = well - y and y = tap + h(u)."""
    root = math.sqrt(2 * PHI)
    constant = 2 * PHI + well - tap - SOURCE_GATE_0 + GAMMA * root
    s = (-GAMMA + math.sqrt(GAMMA ** 2 + 4 * constant)) / 2
    return tap + GAMMA * (s - root)


def test_body_curve_is_recovered():
    bias = np.linspace(-0.15, 0.15, 31)
    body = fit_body(bias, body_curve(bias, SOURCE_GATE_0, GAMMA, PHI))
    assert body.source_gate_0 == pytest.approx(SOURCE_GATE_0, abs=1e-6)
    assert body.gamma == pytest.approx(GAMMA, rel=1e-3)
    assert body.phi == pytest.approx(PHI, rel=1e-3)
    assert body.residual < 1e-6


def test_doubled_gamma_is_seen_as_such():
    bias = np.linspace(-0.15, 0.15, 31)
    body = fit_body(bias, body_curve(bias, SOURCE_GATE_0, 2 * GAMMA, PHI))
    assert body.gamma == pytest.approx(2 * GAMMA, rel=1e-3)


def test_sweep_order_does_not_matter():
    bias = np.linspace(0.15, -0.15, 31)
    body = fit_body(bias, body_curve(bias, SOURCE_GATE_0, GAMMA, PHI))
    assert body.gamma == pytest.approx(GAMMA, rel=1e-3)


@pytest.mark.parametrize("change", ["empty", "short", "nan", "lengths", "falling", "one_side", "noise"])
def test_bad_sweeps_fail(change):
    bias = np.linspace(-0.15, 0.15, 31)
    source_gate = body_curve(bias, SOURCE_GATE_0, GAMMA, PHI)
    if change == "empty":
        bias, source_gate = [], []
    elif change == "short":
        bias, source_gate = bias[:5], source_gate[:5]
    elif change == "nan":
        source_gate[4] = float("nan")
    elif change == "lengths":
        source_gate = source_gate[:-1]
    elif change == "falling":
        # a sweep read with the wrong sign of u
        source_gate = source_gate[::-1]
    elif change == "one_side":
        bias, source_gate = bias[15:], source_gate[15:]
    elif change == "noise":
        source_gate = source_gate + np.where(np.arange(31) % 2, 2e-3, -2e-3)
        source_gate[1::2] += 8e-3
    with pytest.raises(ValueError):
        fit_body(bias, source_gate)


def test_sweep_table_is_read(tmp_path):
    path = tmp_path / "sweep.txt"
    bias = np.linspace(-0.15, 0.15, 13)
    source = 0.8 - 0.02 * bias
    lines = ["v(well) v(ref_shift) v(vref)"]
    lines += [f"{source_level + u:.9f} {source_level:.9f} 0.2" for u, source_level in zip(bias, source)]
    path.write_text("\n".join(lines) + "\n")
    reverse_bias, source_gate = sweep_from_table(path)
    assert reverse_bias == pytest.approx(bias, abs=1e-8)
    assert source_gate == pytest.approx(source - 0.2, abs=1e-8)


@pytest.mark.parametrize("text", ["", "v(well) v(ref_shift) v(vref)\n0.8 0.7\n",
                                  "v(well) v(ref_shift) v(vref)\n0.8 0.7 nan\n",
                                  "v(well) v(ref_shift)\n0.8 0.7\n"])
def test_garbled_sweep_table_fails(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        sweep_from_table(path)


def test_missing_sweep_table_fails(tmp_path):
    with pytest.raises(OSError):
        sweep_from_table(tmp_path / "none.txt")


def test_centre_trip_sits_on_its_tap():
    # slice 4 at coarse 6 and fine 8: the well sits on the source and the trip on VREF
    assert known_model().trip(3, 6, 8) == pytest.approx(0.2, abs=1e-12)


@pytest.mark.parametrize("slice_index, coarse, fine", [(3, 6, 12), (0, 2, 0), (6, 11, 15), (4, 6, 3)])
def test_trip_matches_the_hand_solution(slice_index, coarse, fine):
    tap = LADDER[nominal_tap(slice_index) + coarse - 6]
    assert known_model().trip(slice_index, coarse, fine) == pytest.approx(hand_trip(tap, STRING[fine]), abs=1e-9)


def test_trip_by_numbers():
    # slice 4, coarse 6, fine 12: s = 0.903527 so the trip is 0.2 + 0.4 * (s - 0.894427)
    assert known_model().trip(3, 6, 12) * 1e3 == pytest.approx(203.640, abs=1e-3)


def test_fine_step_rises_with_the_code():
    # 5 mV on the well times h'/(1 + h') with h'(0) = 0.4 / (2 sqrt(0.8)) = 0.2236
    step = known_model().fine_step(3, 6, 8)
    assert step * 1e3 == pytest.approx(5 * 0.2236 / 1.2236, rel=0.01)


def test_coarse_gain():
    model = known_model()
    assert model.coarse_gain(3, 6, 8) == pytest.approx(1 / 1.22361, rel=1e-4)
    # against a numerical derivative at another code
    shifted = Model(model.body, [tap + 1e-5 for tap in LADDER], STRING)
    numeric = (shifted.trip(1, 3, 5) - model.trip(1, 3, 5)) / 1e-5
    assert model.coarse_gain(1, 3, 5) == pytest.approx(numeric, rel=1e-4)
    # a higher tap lowers the well bias, so the gain falls
    assert model.coarse_gain(3, 12, 8) < model.coarse_gain(3, 0, 8)


def test_offsets_are_fitted_in_both_orders():
    offsets = [0.0031, -0.0042, 0.0007, -0.0001, 0.0055, -0.0063, 0.002]
    codes = [(6, 3), (7, 0), (7, 2), (7, 4), (8, 0), (8, 3), (8, 4)]
    measured = known_model(offsets).trips(codes)
    assert known_model().fit_offsets(codes, measured) == pytest.approx(offsets, abs=1e-12)
    reverse = known_model(offsets[::-1]).trips(codes)
    assert known_model().fit_offsets(codes, reverse) == pytest.approx(offsets[::-1], abs=1e-12)


def test_offset_fit_refuses_bad_input():
    codes = [(6, 8)] * 7
    with pytest.raises(ValueError):
        known_model().fit_offsets(codes, [0.2] * 6)
    with pytest.raises(ValueError):
        known_model().fit_offsets(codes, [0.2] * 6 + [float("nan")])


def test_bad_taps_and_codes_fail():
    body = BodyEffect(SOURCE_GATE_0, GAMMA, PHI)
    with pytest.raises(ValueError):
        Model(body, LADDER[:-1], STRING)
    with pytest.raises(ValueError):
        Model(body, LADDER[::-1], STRING)
    with pytest.raises(ValueError):
        Model(body, LADDER, STRING[:16] + [float("nan")])
    with pytest.raises(ValueError):
        known_model().trip(0, 13, 0)
    with pytest.raises(ValueError):
        known_model().trip(0, 0, 16)


def test_decide_votes_by_the_trip():
    model = known_model()
    codes = [(6, 8)] * 7
    trips = model.trips(codes)
    inputs = [trip - 1e-4 if k % 2 else trip + 1e-4 for k, trip in enumerate(trips)]
    assert model.decide(codes, inputs) == [0, 16, 0, 16, 0, 16, 0]


def test_noisy_votes_are_seeded_and_spread():
    model = known_model()
    codes = [(6, 8)] * 7
    # the trip lies one sigma above the input, so about 84% of the votes pass
    inputs = [trip - 0.5e-3 for trip in model.trips(codes)]
    first = model.decide(codes, inputs, noise=0.5e-3, generator=np.random.default_rng(3))
    again = model.decide(codes, inputs, noise=0.5e-3, generator=np.random.default_rng(3))
    assert first == again
    generator = np.random.default_rng(5)
    counts = [sum(model.decide(codes, inputs, noise=0.5e-3, generator=generator)) for _ in range(200)]
    assert np.mean(counts) / (7 * 16) == pytest.approx(0.841, abs=0.02)
    with pytest.raises(ValueError):
        model.decide(codes, inputs, noise=0.5e-3)


def test_search_on_the_model_lands_on_each_tap():
    offsets = [0.005, -0.004, 0.003, 0.0, -0.002, 0.004, -0.005]
    model = known_model(offsets)
    inputs = model.calibration_inputs()
    result = search(lambda codes: model.decide(codes, inputs), 7)
    assert not any(result.first_code_pass + result.last_code_miss)
    # votes of 0 or 16 tie, so the last code below each tap is kept
    for k, (coarse, fine) in enumerate(zip(result.coarse, result.fine)):
        below = inputs[k] - model.trip(k, coarse, fine)
        assert 0 <= below < model.fine_step(k, coarse, fine)


def test_table_matches_trip():
    model = known_model([0.001, -0.002, 0, 0, 0, 0, 0.003])
    table = model.table()
    assert table.shape == (7, 13, 16)
    for k, coarse, fine in [(0, 0, 0), (3, 6, 8), (6, 12, 15), (1, 7, 3)]:
        assert table[k, coarse, fine] + model.offsets[k] == pytest.approx(model.trip(k, coarse, fine), abs=1e-12)


def test_memory_takes_a_share_of_the_step_before():
    model = Model(BodyEffect(SOURCE_GATE_0, GAMMA, PHI), LADDER, STRING, memory=0.2)
    effective = model.effective([0.20, 0.21, 0.21, 0.19])
    # the first conversion starts settled
    assert effective == pytest.approx([0.20, 0.208, 0.21, 0.194])


def test_negative_memory_overshoots_the_step():
    model = Model(BodyEffect(SOURCE_GATE_0, GAMMA, PHI), LADDER, STRING, memory=-0.05)
    effective = model.effective([0.20, 0.21, 0.19])
    assert effective == pytest.approx([0.20, 0.2105, 0.189])


@pytest.mark.parametrize("keyword", [{"memory": 1.0}, {"memory": -1.0}, {"memory": float("nan")},
                                     {"noise": -1e-3}, {"noise": float("nan")}])
def test_bad_parameters_fail(keyword):
    with pytest.raises(ValueError):
        Model(BodyEffect(SOURCE_GATE_0, GAMMA, PHI), LADDER, STRING, **keyword)


def test_convert_counts_trips_below_the_input():
    model = known_model()
    codes = [(6, 8)] * 7
    trips = model.trips(codes)
    levels = [trips[0] - 1e-3, trips[2] + 1e-4, trips[6] + 1e-3]
    assert list(model.convert(levels, codes, np.random.default_rng(1))) == [0, 3, 7]


def test_convert_noise_spreads_decisions_at_a_trip():
    model = Model(BodyEffect(SOURCE_GATE_0, GAMMA, PHI), LADDER, STRING, noise=0.5e-3)
    codes = [(6, 8)] * 7
    trip = model.trips(codes)[3]
    result = model.convert(np.full(20000, trip), codes, np.random.default_rng(2))
    # half the conversions land on each side of trip 4, with a spread of sqrt(N)/2 about 71
    assert set(result) == {3, 4}
    assert abs(np.mean(result == 4) - 0.5) < 0.02
    # one sigma above the trip, 84% decide high
    result = model.convert(np.full(20000, trip + 0.5e-3), codes, np.random.default_rng(3))
    assert np.mean(result == 4) == pytest.approx(0.841, abs=0.02)


def test_shifted_calibration_inputs_are_unit_midpoints():
    ladder = [0.2 + 0.004 * (n - 12) + 1e-5 * n * n for n in range(LADDER_TAPS)]
    model = Model(BodyEffect(0.5, 0.3, 0.4), ladder, [0.6 + 0.01 * n for n in range(STRING_TAPS)])
    for k in range(SLICES):
        n = 6 + 2 * k
        assert model.calibration_inputs()[k] == ladder[n]
        assert model.calibration_inputs(-1)[k] == pytest.approx((ladder[n - 1] + ladder[n]) / 2)
        assert model.calibration_inputs(1)[k] == pytest.approx((ladder[n] + ladder[n + 1]) / 2)
    with pytest.raises(ValueError):
        model.calibration_inputs(2)


def test_decisions_are_the_thermometer_code_that_convert_counts():
    model = Model(BodyEffect(SOURCE_GATE_0, GAMMA, PHI), LADDER, STRING, noise=0.5e-3)
    codes = [(6, 8)] * 7
    trips = model.trips(codes)
    levels = np.linspace(trips[0] - 2e-3, trips[-1] + 2e-3, 500)
    bits = model.decisions(levels, codes, np.random.default_rng(4))
    assert bits.shape == (500, 7)
    assert list(bits[0]) == [False] * 7 and list(bits[-1]) == [True] * 7
    assert list(bits.sum(axis=1)) == list(model.convert(levels, codes, np.random.default_rng(4)))
