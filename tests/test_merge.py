import pytest

from rhotrim.merge import LEVELS, interleave, merge


def thermometer(level):
    bits = [int(k < level) for k in range(LEVELS - 1)]
    return bits[0::2], bits[1::2]


def test_every_clean_level():
    for level in range(LEVELS):
        assert merge(*thermometer(level)) == level


def test_interleave_order():
    assert interleave([1, 0, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 0, 1]) == [1, 0] + [0] * 11 + [1]


def test_single_bubbles_in_either_macro():
    # a 0 inside the ones, or a 1 above them, is voted out
    down, up = thermometer(9)
    down[2] = 0
    assert merge(down, up) == 9
    down, up = thermometer(4)
    up[4] = 1
    assert merge(down, up) == 4


def test_bubble_at_the_edge_moves_the_code_by_one():
    # at level 5 a 0 just below the top one turns the majority: the bubble is filled and the top one lost
    down, up = thermometer(5)
    up[1] = 0
    assert merge(down, up) == 4


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        merge([0] * 6, [0] * 7)
    with pytest.raises(ValueError):
        merge([0, 1, 0, 0, 0, 0, 0], [0, 0, 0, 2, 0, 0, 0])
