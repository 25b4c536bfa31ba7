import itertools
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# kit cells of the decode: output first, then inputs, then VDD and VSS
CELLS = {
    "sg13g2_inv_1": lambda a: not a,
    "sg13g2_xnor2_1": lambda a, b: a == b,
    "sg13g2_and2_1": lambda a, b: a and b,
    "sg13g2_and3_1": lambda a, b, c: a and b and c,
}


def core_lines():
    text = (ROOT / "spice/rhotrim_analog.spice").read_text()
    body = re.search(r"(?ms)^\.subckt rhotrim_core .*?^\.ends rhotrim_core", text)[0]
    return [line.split() for line in body.splitlines() if line.lower().startswith("x")]


def select_lines(cal, down, up):
    """Levels of every net that the decode's kit cells drive, from the pins."""
    levels = {"CAL": cal, "SHIFT_DOWN": down, "SHIFT_UP": up}
    gates = [words for words in core_lines() if words[-1] in CELLS and words[-3:-1] == ["VDDD", "VSSA"]
             and not {"EN", "CLK"} & set(words)]
    for _ in gates:
        for words in gates:
            inputs = words[2:-3]
            if all(net in levels for net in inputs):
                levels[words[1]] = CELLS[words[-1]](*(levels[net] for net in inputs))
    return levels


@pytest.mark.parametrize("cal, down, up", list(itertools.product([False, True], repeat=3)))
def test_one_switch_closes_under_cal(cal, down, up):
    levels = select_lines(cal, down, up)
    chosen = {"cal_down": down and not up, "cal_up": up and not down}
    chosen["cal_nominal"] = not (chosen["cal_down"] or chosen["cal_up"])
    for net, wanted in chosen.items():
        assert levels[net] == (cal and wanted), net


def test_decode_sits_on_the_logic_supply():
    for words in core_lines():
        if any(net in ("SHIFT_DOWN", "SHIFT_UP", "cal_down", "cal_nominal", "cal_up") for net in words[1:-3]) \
                and words[-1].startswith("sg13g2_"):
            assert words[-3:-1] == ["VDDD", "VSSA"], words[0]


def test_slices_get_their_own_midpoints():
    slices = [words for words in core_lines() if words[-1] == "slice"]
    ports = re.search(r"(?m)^\.subckt slice (.*)$", (ROOT / "spice/slice.spice").read_text())[1].split()
    assert len(slices) == 7
    for k, words in enumerate(slices, start=1):
        pins = dict(zip(ports, words[1:-1]))
        assert (pins["CAL"], pins["CAL_DOWN"], pins["CAL_NOMINAL"], pins["CAL_UP"]) == \
            ("CAL", "cal_down", "cal_nominal", "cal_up")
        n = 6 + 2 * (k - 1)
        assert pins["T6"] == ("VREF" if n == 12 else f"L{n}")
        assert (pins["MIDPOINT_DOWN"], pins["MIDPOINT_UP"]) == (f"M{n - 1}", f"M{n}")


def test_switches_in_the_slice():
    text = (ROOT / "spice/slice.spice").read_text()
    switches = {words[0]: words[1:4] for words in (line.split() for line in text.splitlines())
                if words and words[0].startswith("xcal_")}
    assert switches["xcal_in"] == ["VIN", "CAL_B", "sense"]
    assert switches["xcal_tap"] == ["T6", "CAL_NOMINAL", "sense"]
    assert switches["xcal_down"] == ["MIDPOINT_DOWN", "CAL_DOWN", "sense"]
    assert switches["xcal_up"] == ["MIDPOINT_UP", "CAL_UP", "sense"]
