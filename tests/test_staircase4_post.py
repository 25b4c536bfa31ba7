import pytest

from rhotrim.codes import VREF
from rhotrim.merge import merge
from rhotrim.staircase4_post import DOWN_TRIPS, UP_TRIPS, expected_code, tally

PERIOD = 5e-9
T_START = 2 * PERIOD
STEP = 0.05e-9
LEVELS = [-28 + 4 * j for j in range(15)] + [-50, 50, -28, 24, -24, 4]
T_JUMPS = T_START + 30.8 * PERIOD
T_END = T_START + 45 * PERIOD
SUPPLY = 1.2


def level_at(time):
    j = 0
    while j + 1 < len(LEVELS) and time >= T_START + (2 * (j + 1) + 0.8) * PERIOD:
        j += 1
    return VREF + LEVELS[j] * 1e-3


def rises():
    return [PERIOD / 2 + n * PERIOD for n in range(int(T_END / PERIOD) + 1)]


def table(tamper=lambda start, down, up, code: (down, up, code)):
    """An ideal pair: THERM from each rising edge on, merged code two rising edges later."""
    edges = rises()
    decided = {}
    for start in edges:
        level = level_at(start)
        down = [int(level > trip) for trip in DOWN_TRIPS]
        up = [int(level > trip) for trip in UP_TRIPS]
        decided[start] = tamper(start, down, up, merge(down, up))
    columns = {name: [] for name in ["time", "v(clk)", "v(vin_source)", "v(window)", "v(jumps)"]
               + [f"v(therm{k})" for k in range(7)] + [f"v(therm_up{k})" for k in range(7)]
               + [f"v(code{b})" for b in range(4)]}
    count = int(T_END / STEP)
    for i in range(count + 1):
        time = i * STEP
        phase = (time - PERIOD / 2) % PERIOD
        columns["time"].append(time)
        columns["v(clk)"].append(SUPPLY if time >= PERIOD / 2 and phase < PERIOD / 2 else 0.0)
        columns["v(vin_source)"].append(level_at(time))
        columns["v(window)"].append(1.0 if time > T_START - PERIOD / 4 else 0.0)
        columns["v(jumps)"].append(1.0 if time > T_JUMPS else 0.0)
        past = [edge for edge in edges if edge + 0.5e-9 <= time]
        down, up, _ = decided[past[-1]] if past else ([0] * 7, [0] * 7, 0)
        for k in range(7):
            columns[f"v(therm{k})"].append(SUPPLY * down[k])
            columns[f"v(therm_up{k})"].append(SUPPLY * up[k])
        code = decided[past[-3]][2] if len(past) >= 3 else 0
        for b in range(4):
            columns[f"v(code{b})"].append(SUPPLY * (code >> b & 1))
    return columns


def test_bin_centres_give_every_code():
    assert [expected_code(VREF + level * 1e-3) for level in LEVELS[:15]] == list(range(15))
    assert expected_code(VREF - 0.050) == 0 and expected_code(VREF + 0.050) == 14


def test_ideal_pair_has_no_wrong_code():
    _, figures = tally(table(), SUPPLY, SUPPLY)
    assert figures["conversions"] == 31
    assert figures["jumps"] == 6 and figures["jump_conversions"] == 12
    assert figures["wrong_codes"] == figures["jump_first_wrong_codes"] == figures["jump_wrong_codes"] == 0
    assert figures["wrong_encoder_codes"] == 0


def test_a_missed_trip_in_the_staircase_counts_once():
    target = rises()[6]

    def tamper(start, down, up, code):
        if start == target:
            up = up[:]
            up[0] = 1 - up[0]
            return down, up, merge(down, up)
        return down, up, code

    lines, figures = tally(table(tamper), SUPPLY, SUPPLY)
    assert figures["wrong_codes"] == 1 and figures["jump_wrong_codes"] == 0
    assert any("wrong at" in line for line in lines)


def test_first_and_second_conversion_after_a_jump_are_told_apart():
    jump_edges = [edge for edge in rises() if edge > T_JUMPS]

    def tamper(start, down, up, code):
        if start in (jump_edges[0], jump_edges[5]):
            return down, up, min(code + 1, 14)
        return down, up, code

    _, figures = tally(table(tamper), SUPPLY, SUPPLY)
    assert figures["jump_first_wrong_codes"] == 1
    assert figures["jump_wrong_codes"] == 1
    assert figures["wrong_encoder_codes"] == 2


def test_missing_column_fails():
    columns = table()
    del columns["v(therm_up3)"]
    with pytest.raises(KeyError):
        tally(columns, SUPPLY, SUPPLY)
