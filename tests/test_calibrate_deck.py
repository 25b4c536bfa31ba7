"""The calibration deck's core draws the same mismatch as the trim bench's core of the same sample.

ngspice draws mismatch in netlist order, so every transistor ahead of the core must match in count.
"""

import os
import re
from pathlib import Path

import pytest

from rhotrim.blocks import CELLS
from rhotrim.trim import deck_text

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELLS


def transistors(cell):
    text = KIT_CELLS.read_text()
    body = re.search(rf"(?ims)^\.subckt {cell}\s.*?^\.ends", text)
    if body is None:
        raise ValueError(f"no kit cell {cell}")
    return len(re.findall(r"(?im)^x\S*\s.*\bsg13_(lv|hv)_[np]mos\b", body[0]))


def ahead_of(text, instance):
    """Kit cells instantiated at the top level before the instance, in order."""
    cells, depth = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in (".subckt", ".ends"):
            depth += 1 if words[0].lower() == ".subckt" else -1
        if depth or not words or not words[0].lower().startswith("x"):
            continue
        if words[0].lower() == instance:
            return cells
        if re.fullmatch(r"sg13g2_\w+", words[-1]):
            cells.append(words[-1])
        else:
            raise ValueError(f"{words[0]} ahead of {instance} is no kit cell, so its draws can't be counted")
    raise ValueError(f"no instance {instance}")


def test_counting_reads_cells():
    assert transistors("sg13g2_inv_1") == 2 and transistors("sg13g2_buf_1") == 4
    assert ahead_of("xa a b sg13g2_inv_1\n.subckt m 1 2\nxi 1 2 own\n.ends m\nxdut 1 2 m\nxb c d sg13g2_buf_1\n", "xdut") \
        == ["sg13g2_inv_1"]
    with pytest.raises(ValueError):
        ahead_of("xa a b own_cell\nxdut 1 2 macro\n", "xdut")


def test_core_comes_first_in_the_macro():
    text = (ROOT / "spice/rhotrim_analog.spice").read_text()
    macro = text[text.lower().index(".subckt rhotrim_analog"):]
    first = next(line for line in macro.splitlines()[1:] if line.lower().startswith("x"))
    assert first.split()[-1] == "rhotrim_core"


def test_same_draws_ahead_of_the_core(tmp_path):
    (tmp_path / "cells.spice").write_text("* no cells\n")
    trim = ahead_of(deck_text(ROOT, tmp_path / "header.spice", tmp_path / "cells.spice"), "xdut")
    calibrate = ahead_of((ROOT / "benches/calibrate.sp").read_text(), "xdut")
    assert trim and calibrate
    assert sum(map(transistors, calibrate)) == sum(map(transistors, trim))
