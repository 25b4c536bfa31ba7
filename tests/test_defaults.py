import re
from pathlib import Path

import pytest

from rhotrim.defaults import DEFAULT_CODES, SHIFTED_CODES, code_nets

TIED = ["benches/powerdown.sp"]
FROM_REGISTER = ["benches/staircase.sp", "benches/wake.sp"]


MACRO_DECKS = TIED + FROM_REGISTER + ["benches/codestep.sp", "benches/calibrate.sp"]


def macro_nets(deck):
    return next(line for line in Path(deck).read_text().splitlines() if line.startswith("xdut ")).split()


def macro_pins(deck):
    nets = macro_nets(deck)
    # VDDA VSSA VDDD VREF VIN CLK EN ahead of CAL, SHIFT_DOWN, SHIFT_UP and the codes
    assert nets[3].startswith("VDDD")
    return [nets[8]] + nets[11:67]


@pytest.mark.parametrize("deck", MACRO_DECKS)
def test_every_macro_pin_is_wired(deck):
    text = Path("spice/rhotrim_analog.spice").read_text()
    ports = re.search(r"(?m)^\.subckt rhotrim_analog (.*)$", text)[1].split()
    assert ports[7:10] == ["CAL", "SHIFT_DOWN", "SHIFT_UP"]
    assert len(macro_nets(deck)) == len(ports) + 2


@pytest.mark.parametrize("deck", MACRO_DECKS)
def test_shift_is_tied_to_none(deck):
    down, up = macro_nets(deck)[9:11]
    assert down == up
    assert re.search(rf"(?m)^x\S+ {down} VDDD 0 sg13g2_tielo$", Path(deck).read_text())


@pytest.mark.parametrize("deck", TIED)
def test_tied_benches_carry_the_default_codes(deck):
    nets = macro_pins(deck)
    # CAL comes first, tied low
    assert nets[0] == "code_lo"
    assert nets[1:] == code_nets()


@pytest.mark.parametrize("deck", FROM_REGISTER)
def test_register_drives_every_code_pin(deck):
    pins = ["cal"] + [f"{kind}{k}_{bit}" for k in range(1, 8) for kind in ("coarse", "fine") for bit in range(4)]
    assert macro_pins(deck) == pins


def test_codestep_steps_every_fine_pin_at_the_default_coarse_codes():
    nets = macro_pins("benches/codestep.sp")
    assert nets[0] == "code_lo"
    for k, (coarse, _) in enumerate(DEFAULT_CODES):
        assert nets[1 + 8 * k:5 + 8 * k] == code_nets([(coarse, 0)])[:4]
        assert nets[5 + 8 * k:9 + 8 * k] == ["fine_code"] * 4


def test_register_resets_to_the_default_codes():
    text = Path("rtl/rhotrim_logic.sv").read_text()
    block = re.search(r"DEFAULT_CODES\s*=\s*\{([^}]*)\}", text)
    values = [int(value) for value in re.findall(r"4'd(\d+)", block[1])]
    # listed from the highest trip down, coarse before fine
    pairs = [(values[i], values[i + 1]) for i in range(0, len(values), 2)][::-1]
    assert pairs == DEFAULT_CODES


def test_code_nets_are_little_endian_and_per_slice():
    nets = code_nets([(5, 10)] + [(0, 0)] * 6)
    assert nets[:8] == ["code_hi", "code_lo", "code_hi", "code_lo", "code_lo", "code_hi", "code_lo", "code_hi"]
    assert set(nets[8:]) == {"code_lo"}


def test_defaults_are_in_range():
    assert len(DEFAULT_CODES) == 7
    assert all(0 <= coarse <= 12 and 0 <= fine <= 15 for coarse, fine in DEFAULT_CODES)


@pytest.mark.parametrize("instance, shift, pins", [("xdown", -1, ["code_hi", "code_lo"]), ("xup", 1, ["code_lo", "code_hi"])])
def test_pair_carries_the_shifted_codes(instance, shift, pins):
    text = Path("benches/staircase4.sp").read_text()
    nets = next(line for line in text.splitlines() if line.startswith(instance + " ")).split()
    assert nets[-1] == "rhotrim_analog" and len(nets) == 75
    assert nets[8] == "code_lo"
    assert nets[9:11] == pins
    assert nets[11:67] == code_nets(SHIFTED_CODES[shift])
