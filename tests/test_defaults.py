import re
from pathlib import Path

import pytest

from rhotrim.defaults import DEFAULT_CODES, code_nets

DECKS = ["benches/staircase.sp", "benches/wake.sp", "benches/powerdown.sp"]


@pytest.mark.parametrize("deck", DECKS)
def test_macro_benches_carry_the_default_codes(deck):
    line = next(line for line in Path(deck).read_text().splitlines() if line.startswith("xdut "))
    nets = re.findall(r"code_(?:hi|lo)", line)
    # CAL comes first, tied low
    assert nets[0] == "code_lo"
    assert nets[1:] == code_nets()


def test_code_nets_are_little_endian_and_per_slice():
    nets = code_nets([(5, 10)] + [(0, 0)] * 6)
    assert nets[:8] == ["code_hi", "code_lo", "code_hi", "code_lo", "code_lo", "code_hi", "code_lo", "code_hi"]
    assert set(nets[8:]) == {"code_lo"}


def test_defaults_are_in_range():
    assert len(DEFAULT_CODES) == 7
    assert all(0 <= coarse <= 12 and 0 <= fine <= 15 for coarse, fine in DEFAULT_CODES)
