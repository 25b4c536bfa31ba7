import dataclasses

import pytest

from rhotrim.logic_checks import Sample, encode, level_words, merge_cases, merge_code, split_codes, trace_failures

WAIT, WAKE = 4, 6
DEFAULTS = [(6, 3)] * 7

# a search whose coarse code first passes at 3 and whose fine code first passes at 3, kept at 2
STEPS = [(0, 0), (1, 0), (2, 0), (3, 0), (2, 0), (2, 1), (2, 2), (2, 3)]
FINAL = (2, 2)


def trace(steps=STEPS, final=FINAL, wait=WAIT, wake=WAKE, en_off=False, idle=3, after=4):
    """Pins of one calibration as the logic drives them: wait + 17 clocks a step, wake more after EN."""
    samples = []

    def add(codes, cal, en, busy):
        samples.append(Sample(len(samples), tuple(c for c, _ in codes), tuple(f for _, f in codes), cal, en, busy))

    for _ in range(idle):
        add(DEFAULTS, 0, int(not en_off), 0)
    for number, codes in enumerate(steps):
        for _ in range(wait + 17 + (wake if en_off and number == 0 else 0)):
            add([codes] * 7, 1, 1, 1)
    for _ in range(after):
        add([final] * 7, 0, int(not en_off), 0)
    return samples


def replace(samples, index, **change):
    samples = list(samples)
    samples[index] = dataclasses.replace(samples[index], **change)
    return samples


def test_encoder_counts_ones_after_majority():
    assert encode(0) == 0
    assert encode(0b1111111) == 7
    assert encode(0b0000111) == 3
    # lone bubbles are voted away in either direction
    assert encode(0b0001011) == 3
    assert encode(0b0011101) == 5


def test_encoder_pads_one_below_and_zero_above():
    # a lone 1 on the lowest slice stands, a lone 1 on the highest does not
    assert encode(0b0000001) == 1
    assert encode(0b1000000) == 0
    assert encode(0b0111111) == 6
    assert encode(0b1111110) == 7


@pytest.mark.parametrize("word", [-1, 128])
def test_encoder_refuses_words_of_other_widths(word):
    with pytest.raises(ValueError):
        encode(word)


def test_codes_split_by_slice():
    assert split_codes(0x8765432) == (2, 3, 4, 5, 6, 7, 8)


def test_clean_search_passes():
    assert trace_failures(trace(), WAIT, WAKE) == []
    assert trace_failures(trace(en_off=True), WAIT, WAKE) == []


def test_short_wait_fails():
    failures = trace_failures(trace(), WAIT + 2, WAKE)
    assert len(failures) == 1 and "clocks apart" in failures[0]


def test_short_wake_fails():
    # the logic waits WAKE + WAIT before its first count, and the rule asks for WAKE alone
    failures = trace_failures(trace(en_off=True), WAIT, WAKE + WAIT + 1)
    assert len(failures) == 1 and "after EN rose" in failures[0]


def test_cal_dropped_during_the_search_fails():
    failures = trace_failures(replace(trace(), 40, cal=0), WAIT, WAKE)
    assert len(failures) == 1 and "CAL or EN low" in failures[0]


def test_cal_left_high_fails():
    samples = trace()
    failures = trace_failures(replace(samples, len(samples) - 1, cal=1), WAIT, WAKE)
    assert len(failures) == 1 and "after the search" in failures[0]


def test_coarse_moving_after_fine_fails():
    steps = [(0, 0), (1, 0), (1, 1), (2, 1), (2, 2)]
    failures = trace_failures(trace(steps, (2, 1)), WAIT, WAKE)
    assert any("COARSE moved" in failure for failure in failures)


def test_step_of_two_fails():
    steps = [(0, 0), (2, 0), (3, 0), (2, 0), (2, 1)]
    failures = trace_failures(trace(steps, (2, 0)), WAIT, WAKE)
    assert any("not up by one" in failure for failure in failures)


def test_wrap_to_zero_fails():
    steps = [(0, 0), (1, 0), (0, 0)] + [(0, f) for f in range(1, 16)] + [(0, 0)]
    failures = trace_failures(trace(steps, (0, 0)), WAIT, WAKE)
    assert any("not up by one" in failure for failure in failures)


def test_code_past_its_top_fails():
    steps = [(c, 0) for c in range(14)] + [(12, f) for f in range(16)]
    failures = trace_failures(trace(steps, (12, 15)), WAIT, WAKE)
    assert any("past 12" in failure for failure in failures)


def test_search_not_starting_at_zero_fails():
    failures = trace_failures(trace([(1, 0)] + STEPS[2:]), WAIT, WAKE)
    assert any("codes 0" in failure for failure in failures)


def test_codes_moving_after_the_search_fail():
    samples = trace()
    last = samples[-1]
    failures = trace_failures(replace(samples, len(samples) - 1, coarse=(3,) + last.coarse[1:]), WAIT, WAKE)
    assert len(failures) == 1 and "after the search" in failures[0]


def test_too_many_steps_fail():
    steps = STEPS + [(2, 3)] * 25
    failures = trace_failures(trace(steps, (2, 3)), WAIT, WAKE)
    assert len(failures) == 1 and "took" in failures[0]


@pytest.mark.parametrize("change", ["unknown", "never", "unfinished", "empty", "gap"])
def test_broken_traces_fail(change):
    samples = trace()
    samples = {"unknown": replace(samples, 30, fine=None),
               "never": [dataclasses.replace(s, busy=0) for s in samples],
               "unfinished": samples[:60],
               "empty": [],
               "gap": samples[:20] + samples[21:]}[change]
    assert trace_failures(samples, WAIT, WAKE) != []


def test_levels_rise_through_the_interleaved_trips():
    assert level_words(0) == (0, 0)
    assert level_words(1) == (0b0000001, 0)
    assert level_words(2) == (0b0000001, 0b0000001)
    assert level_words(7) == (0b0001111, 0b0000111)
    assert level_words(14) == (0b1111111, 0b1111111)
    assert [merge_code(*level_words(level)) for level in range(15)] == list(range(15))


def test_merge_code_by_hand():
    # a lone 1 on the lowest trip stands, and one on the next trip up is voted in by the padding
    assert merge_code(0b0000001, 0) == 1
    assert merge_code(0, 0b0000001) == 1
    # down slice 4 set above level 4 is voted away, up slice 2 clear below level 6 is filled
    assert merge_code(0b0001011, 0b0000011) == 4
    assert merge_code(0b0000111, 0b0000101) == 6
    # down slices 5 and 6 set above level 2 interleave as 1, 0, 1, so the up bit between them stands
    assert merge_code(0b0110001, 0b0000001) == 3


@pytest.mark.parametrize("words", [(128, 0), (0, -1)])
def test_merge_code_refuses_words_of_other_widths(words):
    with pytest.raises(ValueError):
        merge_code(*words)


def test_merge_cases_cover_every_level_and_bubble():
    cases = merge_cases()
    assert len(cases) == len(set(cases))
    assert {merge_code(*case) for case in cases} == set(range(15))
    assert all(level_words(level) in cases for level in range(15))
    # single and double bubbles of the down macro at level 7, and of the up macro
    down, up = level_words(7)
    assert (down ^ 0b0100000, up) in cases and (down, up ^ 0b0011000) in cases
    with pytest.raises(ValueError):
        level_words(15)
