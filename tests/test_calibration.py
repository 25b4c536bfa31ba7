import numpy as np
import pytest

from rhotrim.blocks import MEMORY_FIGURES, memory_from_output
from rhotrim.calibration import (TRIPS4, calibrate, histograms, histograms4, merged_codes, pair_population, population,
                                  shifted_trips, summary)
from rhotrim.codes import TRIPS
from rhotrim.defaults import DEFAULT_CODES
from rhotrim.merge import merge
from rhotrim.model import BodyEffect, Model
from rhotrim.ngspice import Failed

LADDER = [0.2 + (n - 12) * 0.004 for n in range(25)]
STRING = [0.731 + (n - 8) * 0.005 for n in range(17)]


def corner_model(noise=0.0, memory=0.0):
    model = Model(BodyEffect(0.531, 0.354, 0.458), LADDER, STRING, noise=noise, memory=memory)
    model.fit_offsets(DEFAULT_CODES, TRIPS)
    return model


def test_die_without_noise_trims_within_a_fine_step():
    die = calibrate(corner_model(), corner_model().offsets, np.random.default_rng(1))
    assert die.worst < 0.8e-3
    assert not die.flagged


def test_large_offset_is_flagged_and_fails():
    model = corner_model()
    offsets = list(model.offsets)
    # 30 mV is beyond the coarse range of about 20 mV
    offsets[3] += 0.030
    die = calibrate(model, offsets, np.random.default_rng(1))
    assert die.first_code_pass[3]
    assert die.worst > 3e-3
    offsets[3] -= 0.060
    die = calibrate(model, offsets, np.random.default_rng(1))
    assert die.last_code_miss[3]
    assert die.worst > 3e-3


def test_population_is_seeded_and_counted():
    model = corner_model(noise=0.3e-3)
    first = summary(population(model, 50, 4.4e-3, np.random.default_rng(5)))
    again = summary(population(model, 50, 4.4e-3, np.random.default_rng(5)))
    assert first == again
    assert first["dies"] == 50
    assert first["failures"] == round((1 - first["yield"]) * 50)
    wide = summary(population(model, 200, 15e-3, np.random.default_rng(5)))
    assert wide["yield"] < 1.0
    assert wide["last_code_miss"] + wide["first_code_pass"] > 0


def test_histograms_of_a_trimmed_die_are_near_ideal():
    model = corner_model(noise=0.3e-3, memory=0.19)
    die = calibrate(model, model.offsets, np.random.default_rng(1))
    records = histograms(model, die.codes, np.random.default_rng(2))
    for name in ("ramp", "sine"):
        found = np.array(records[name]["transitions_mv"]) * 1e-3 + 0.2
        assert found == pytest.approx(die.trips, abs=0.05e-3)
        assert sum(records[name]["counts"]) == 1 << 20


def exponential_step(path, sign=1.0):
    # the preamp output moves from 0 to 10 mV with a 1 ns time constant from 1 ns on
    times = np.linspace(0, 4e-9, 401)
    moving = np.where(times < 1e-9, 0.0, 0.010 * (1 - np.exp(-(times - 1e-9) / 1e-9)))
    path.write_text("\n".join(f"{t:.6e} {sign * v:.9e}" for t, v in zip(times, moving)))
    return f"after = {sign * 0.010}\n"


def test_memory_from_a_known_step(tmp_path):
    path = tmp_path / "memory.txt"
    output = exponential_step(path)
    assert memory_from_output(output, path, [2e-9], start=1e-9) == pytest.approx([np.exp(-2)], rel=1e-3)
    # a falling step gives the same share
    output = exponential_step(path, -1.0)
    assert memory_from_output(output, path, [2e-9], start=1e-9) == pytest.approx([np.exp(-2)], rel=1e-3)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_memory_figures_at_their_own_delays(tmp_path, sign):
    path = tmp_path / "memory.txt"
    output = exponential_step(path, sign)
    delays = [MEMORY_FIGURES["memory"], MEMORY_FIGURES["memory_fast"]]
    memory, fast = memory_from_output(output, path, delays, start=1e-9)
    assert memory == pytest.approx(np.exp(-2.5), rel=1e-3)
    assert fast == pytest.approx(np.exp(-1.75), rel=1e-3)


def test_record_short_of_the_fast_figure_fails(tmp_path):
    path = tmp_path / "memory.txt"
    times = np.linspace(0, 3e-9, 301)
    path.write_text("\n".join(f"{t:.6e} {0.01 * (t > 1e-9):.6e}" for t in times))
    with pytest.raises(ValueError):
        memory_from_output("after = 0.01\n", path, list(MEMORY_FIGURES.values()), start=1e-9)


@pytest.mark.parametrize("output, text", [
    ("", "0 0\n1e-9 0\n4e-9 0.01\n"),
    ("after = 0.01\nafter = 0.01\n", "0 0\n1e-9 0\n4e-9 0.01\n"),
    ("after = 0.01\n", "0 0\n1e-9 x\n4e-9 0.01\n"),
    ("after = 0.01\n", "0 0\n1e-9 0\n2e-9 0.01\n"),
    ("after = 0.0\n", "0 0\n1e-9 0\n4e-9 0.0\n"),
    ("after = 0.01\n", "0 0\n1e-9 0 0\n4e-9 0.01\n"),
    ("after = 0.01\n", "0 0\n2e-9 0\n1e-9 0.01\n4e-9 0.01\n"),
    ("after = 0.01\n", "0 0\n1e-9 nan\n4e-9 0.01\n"),
    ("after = 0.01\n", ""),
])
def test_garbled_memory_records_fail(tmp_path, output, text):
    path = tmp_path / "memory.txt"
    path.write_text(text)
    with pytest.raises((ValueError, Failed)):
        memory_from_output(output, path, [2e-9, 3e-9], start=1e-9)


def test_shifted_dies_trim_to_their_own_targets():
    model = corner_model()
    down = calibrate(model, model.offsets, np.random.default_rng(1), -1)
    up = calibrate(model, model.offsets, np.random.default_rng(1), 1)
    # without noise each trip ends within a fine step below its shifted ideal trip
    for die, shift in ((down, -1), (up, 1)):
        assert all(-0.8e-3 < error <= 0 for error in die.errors)
        assert all(shift * (trip - ideal) > 1.2e-3 for trip, ideal in zip(die.trips, TRIPS))
    assert shifted_trips(-1)[3] == pytest.approx(0.198) and shifted_trips(1)[3] == pytest.approx(0.202)
    assert TRIPS4[0] == pytest.approx(0.174) and TRIPS4[-1] == pytest.approx(0.226)


def test_pairs_are_seeded_and_hold_both_macros():
    model = corner_model(noise=0.5e-3)
    pairs = pair_population(model, 30, 4.4e-3, np.random.default_rng(5))
    again = pair_population(model, 30, 4.4e-3, np.random.default_rng(5))
    assert summary(pairs) == summary(again)
    assert [pair.down.shift for pair in pairs] == [-1] * 30 and [pair.up.shift for pair in pairs] == [1] * 30
    assert len(pairs[0].errors) == 14
    assert pairs[0].worst == max(abs(error) for error in pairs[0].errors)
    # the two macros of a pair draw their own offsets
    assert pairs[0].down.offsets != pairs[0].up.offsets
    with pytest.raises(ValueError):
        pair_population(model, 0, 4.4e-3, np.random.default_rng(5))


def test_merged_codes_follow_the_merge_in_both_orders():
    generator = np.random.default_rng(3)
    down, up = generator.random((500, 7)) > 0.5, generator.random((500, 7)) > 0.5
    found = merged_codes(down, up)
    assert list(found) == [merge([int(b) for b in d], [int(b) for b in u]) for d, u in zip(down, up)]
    swapped = merged_codes(up, down)
    assert list(swapped) == [merge([int(b) for b in u], [int(b) for b in d]) for d, u in zip(down, up)]
    assert list(found) != list(swapped)
    with pytest.raises(ValueError):
        merged_codes(down[:, :6], up[:, :6])
    with pytest.raises(ValueError):
        merged_codes(down, up[:-1])


def test_merged_histograms_of_a_trimmed_pair_are_near_ideal():
    model = corner_model(noise=0.3e-3, memory=0.02)
    down = calibrate(model, model.offsets, np.random.default_rng(1), -1)
    up = calibrate(model, model.offsets, np.random.default_rng(1), 1)
    records = histograms4(model, down.codes, up.codes, np.random.default_rng(2))
    trips = np.sort(down.trips + up.trips)
    for name in ("ramp", "sine"):
        record = records[name]
        assert sum(record["counts"]) == 1 << 20 and len(record["counts"]) == 15
        found = np.array(record["transitions_mv"]) * 1e-3 + 0.2
        assert found == pytest.approx(trips, abs=0.05e-3)
        assert record["inl_lsb"] == pytest.approx((trips - np.array(TRIPS4)) / 0.004, abs=0.02)
        assert record["dnl_lsb"] == pytest.approx(np.diff(trips) / 0.004 - 1, abs=0.03)
