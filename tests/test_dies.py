from pathlib import Path

import pytest

from rhotrim.dies import (MARGINAL, NEAR, NOISE, SHORT, Die, Script, bench_dies, offset_for, placed_die, read_corners,
                          result_failures, rules_on_trips, shifted_dies, spread_taps)
from rhotrim.model import BodyEffect, Model
from rhotrim.search import Result, search

CASES = Path(__file__).parent / "cases"

CORNER = """
[[corner]]
name = "tt"
source_gate_0 = 0.5310
gamma = 0.3542
two_phi = 0.9157
ladder = [0.15253, 0.20001, 0.24852]
string = [0.69, 0.731, 0.772]
offsets_mv = [0.5, -0.2, 0.1, 0.0, 0.3, -0.4, 0.2]
"""


def corner_file(tmp_path, text=CORNER):
    path = tmp_path / "corners.toml"
    path.write_text(text)
    return path


def tt(tmp_path):
    return read_corners(corner_file(tmp_path))["tt"]


def linear_trip(start, coarse_step=3.3e-3, fine_step=0.8e-3):
    return lambda coarse, fine: start + coarse * coarse_step + fine * fine_step


def test_taps_are_linear_on_each_half():
    assert spread_taps(0.1, 0.2, 0.4, 5) == pytest.approx([0.1, 0.15, 0.2, 0.3, 0.4])


@pytest.mark.parametrize("ends, count", [((0.2, 0.1, 0.4), 5), ((0.1, 0.2, 0.4), 4)])
def test_taps_refuse_bad_ends(ends, count):
    with pytest.raises(ValueError):
        spread_taps(*ends, count)


def test_corner_is_read(tmp_path):
    corner = tt(tmp_path)
    assert corner.body.phi == pytest.approx(0.9157 / 2)
    assert corner.ladder[12] == pytest.approx(0.20001)
    assert corner.string[0] == pytest.approx(0.69) and corner.string[16] == pytest.approx(0.772)
    assert corner.offsets[0] == pytest.approx(0.5e-3)


@pytest.mark.parametrize("change", ["missing", "garbled", "offsets", "twice", "empty", "nan"])
def test_bad_corner_files_fail(tmp_path, change):
    text = {"missing": CORNER.replace("gamma = 0.3542\n", ""),
            "garbled": CORNER.replace("gamma = 0.3542", "gamma = 0.35.42"),
            "offsets": CORNER.replace("0.3, -0.4, 0.2]", "0.3, -0.4]"),
            "twice": CORNER + CORNER,
            "empty": "",
            "nan": CORNER.replace("gamma = 0.3542", "gamma = nan")}[change]
    with pytest.raises(ValueError):
        read_corners(corner_file(tmp_path, text))


def test_project_corners_cover_the_four_corners():
    corners = read_corners(CASES / "logic_corners.toml")
    assert set(corners) == {"tt", "ss_cold", "ss_hot", "ff_hot"}


def test_rules_step_back_and_keep_the_lower_code():
    # coarse 3 is the first to pass (+1.9 mV), so coarse 2 (-1.4 mV), where fine 2 is the first to pass
    # (+0.2 mV) and fine 1 (-0.6 mV) is kept
    expected = rules_on_trips(linear_trip(-8.001e-3), 0.0)
    assert (expected.coarse, expected.fine, expected.first_code_pass, expected.last_code_miss) == (2, 1, False, False)


def test_rules_flag_both_ends():
    first = rules_on_trips(linear_trip(1e-3), 0.0)
    assert (first.coarse, first.fine, first.first_code_pass) == (0, 0, True)
    miss = rules_on_trips(linear_trip(-60e-3), 0.0)
    assert (miss.coarse, miss.fine, miss.last_code_miss) == (12, 15, True)


def test_placed_trip_sits_at_its_margin(tmp_path):
    corner = tt(tmp_path)
    die = placed_die("placed", corner, [(5, 3, NEAR)] + [(6, 0, -1e-3)] * 6)
    assert die.error(0, 5, 3) == pytest.approx(NEAR, abs=1e-9)
    assert die.error(1, 6, 0) == pytest.approx(-1e-3, abs=1e-9)
    assert offset_for(corner, 0, 5, 3, NEAR) == pytest.approx(die.model.offsets[0])


def test_noiseless_votes_are_all_or_none(tmp_path):
    die = placed_die("placed", tt(tmp_path), [(5, 3, NEAR)] * 7)
    assert die.votes([(5, 3)] * 7) == [16] * 7
    assert die.votes([(5, 2)] * 7) == [0] * 7


def test_noisy_votes_repeat_with_the_seed_and_sit_near_half(tmp_path):
    corner = tt(tmp_path)
    one = placed_die("noisy", corner, [(5, 3, 0.0)] * 7, noise=0.4e-3, seed=3)
    other = placed_die("noisy", corner, [(5, 3, 0.0)] * 7, noise=0.4e-3, seed=3)
    votes = one.votes([(5, 3)] * 7)
    assert votes == other.votes([(5, 3)] * 7)
    assert 3 <= sum(votes) / 7 <= 13
    assert placed_die("noisy", corner, [(5, 3, 0.0)] * 7, noise=0.4e-3, seed=4).votes([(5, 3)] * 7) != votes


def test_scripted_patterns():
    assert sum(MARGINAL) == 9 and MARGINAL[-1]
    assert sum(SHORT) == 8 and not SHORT[0]
    script = Script(5, 3, "fine")
    assert script.pattern(4, 0) == (False,) * 16 and script.pattern(5, 0) == (True,) * 16
    assert script.pattern(4, 2) == (False,) * 16 and script.pattern(4, 3) == MARGINAL
    assert (script.expected().coarse, script.expected().fine) == (4, 3)
    assert (Script(5, 3, "coarse").expected().coarse, Script(5, 3, "coarse").expected().fine) == (4, 2)
    assert Script(5, 3, "wake").pattern(0, 0) == SHORT


def test_table_holds_the_votes(tmp_path):
    die = placed_die("noisy", tt(tmp_path), [(5, 3, 0.0)] * 7, noise=0.4e-3, seed=3)
    table = die.table()
    assert bin(table["words"][2][5][3]).count("1") == die.votes([(5, 3)] * 7)[2]
    assert table["lagging"][2][5][4] is True and table["lagging"][2][5][2] is False


def test_fine_step_takes_the_larger_side():
    ladder = [0.2 + (n - 12) * 0.004 for n in range(25)]
    string = [0.8 + (n - 8) * 0.005 for n in range(17)]
    model = Model(BodyEffect(0.6, 0.4, 0.4), ladder, string)
    die = Die("steps", model, model.calibration_inputs())
    below = die.trip(0, 6, 5) - die.trip(0, 6, 4)
    above = die.trip(0, 6, 6) - die.trip(0, 6, 5)
    assert below != pytest.approx(above, rel=1e-6)
    assert die.fine_step(0, 6, 5) == pytest.approx(max(below, above))
    assert die.fine_step(0, 6, 0) == pytest.approx(die.trip(0, 6, 1) - die.trip(0, 6, 0))
    assert die.fine_step(0, 6, 15) == pytest.approx(die.trip(0, 6, 15) - die.trip(0, 6, 14))


def test_bench_dies_reach_both_ends_and_both_flags():
    dies = bench_dies(read_corners(CASES / "logic_corners.toml"))
    results = [search(die.votes, 7) for die in dies]
    coarse = [c for result in results for c in result.coarse]
    fine = [f for result in results for f in result.fine]
    assert 0 in coarse and 12 in coarse and 0 in fine and 15 in fine
    assert any(f for result in results for f in result.first_code_pass)
    assert any(m for result in results for m in result.last_code_miss)
    assert any(die.noise > 0 for die in dies) and any(die.scripts for die in dies)
    assert {die.enable for die in dies} == {"off", "on", "late"}


def test_results_are_judged_against_the_rules_and_the_model(tmp_path):
    die = placed_die("placed", tt(tmp_path), [(5, 3, NEAR)] * 7)
    reference = search(die.votes, 7)
    assert reference.coarse == [5] * 7 and reference.fine == [2] * 7
    assert result_failures(die, reference, reference) == []

    wrong = Result(list(reference.coarse), [3] + reference.fine[1:], list(reference.first_code_pass),
                   list(reference.last_code_miss))
    failures = result_failures(die, wrong, reference)
    assert len(failures) == 2 and all("slice 1" in failure for failure in failures)

    flagged = Result(list(reference.coarse), list(reference.fine), [False] * 6 + [True], list(reference.last_code_miss))
    assert len(result_failures(die, flagged, reference)) == 2


def test_noisy_result_far_from_the_input_fails(tmp_path):
    die = placed_die("noisy", tt(tmp_path), [(5, 3, 0.0)] * 7, noise=0.4e-3, seed=3)
    far = Result([5] * 7, [10] * 7, [False] * 7, [False] * 7)
    failures = result_failures(die, far, far)
    assert len(failures) == 7 and all("from the input" in failure for failure in failures)


def test_shifted_dies_cover_every_corner_both_ways_with_noise():
    corners = read_corners(CASES / "logic_corners.toml")
    dies = shifted_dies(corners)
    assert {(die.name.split()[0], die.shift) for die in dies} == {(name, shift) for name in corners for shift in (-1, 1)}
    assert all(die.noise == NOISE and die.table()["shift"] == die.shift for die in dies)
    assert [die.seed for die in dies] == [die.seed for die in shifted_dies(corners)]
    assert {die.enable for die in dies} == {"off", "on", "late"}
    assert sum(die.shift != 0 for die in bench_dies(corners)) == len(dies)


def test_shifted_inputs_sit_half_a_ladder_unit_off_the_tap(tmp_path):
    corner = tt(tmp_path)
    nominal = corner.model().calibration_inputs()
    for shift in (-1, 1):
        die = next(die for die in shifted_dies({"tt": corner}) if die.shift == shift)
        moves = [level - tap for level, tap in zip(die.inputs, nominal)]
        # the ladder unit of this corner is about 4 mV
        assert all(shift * move == pytest.approx(2e-3, abs=0.1e-3) for move in moves)


def test_die_refuses_another_shift():
    ladder = [0.2 + (n - 12) * 0.004 for n in range(25)]
    string = [0.8 + (n - 8) * 0.005 for n in range(17)]
    model = Model(BodyEffect(0.6, 0.4, 0.4), ladder, string)
    with pytest.raises(ValueError):
        Die("two", model, model.calibration_inputs(), shift=2)
