import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def simulating_targets(text):
    """Targets whose own recipe calls signoff sim or signoff run."""
    targets, current = set(), None
    for line in text.splitlines():
        rule = re.match(r"^([A-Za-z0-9_.-]+):(?!=)", line)
        if rule:
            current = rule.group(1)
        elif line.startswith("\t") and current and re.match(r"\t@?signoff (sim|run)\b", line):
            targets.add(current)
        elif line.strip() and not line.startswith("\t"):
            current = None
    return sorted(targets)


def test_targets_are_found():
    text = (ROOT / "Makefile").read_text()
    targets = simulating_targets(text)
    assert {"staircase", "check", "signoff", "model_trips"} <= set(targets)
    assert simulating_targets("staircase: netlist\n\tsignoff sim a.toml staircase\nother:\n\techo signoff\n") == ["staircase"]


def layout_before_signoff(lines):
    """True when the comparator is drawn before the first call of signoff."""
    draw = next((i for i, line in enumerate(lines) if "magic" in line and "comparator.tcl" in line), None)
    call = next((i for i, line in enumerate(lines) if re.match(r"\s*signoff (sim|run)\b", line)), None)
    if call is None:
        raise ValueError("make -n printed no call of signoff")
    return draw is not None and draw < call


def test_order_check_reads_both_ways():
    assert layout_before_signoff(["xschem x", "cd build/layout && magic -dnull layout/comparator.tcl", "signoff sim a"])
    assert not layout_before_signoff(["signoff sim a", "cd build/layout && magic -dnull layout/comparator.tcl"])
    assert not layout_before_signoff(["xschem x", "signoff sim a"])
    with pytest.raises(ValueError):
        layout_before_signoff(["xschem x"])


def test_every_simulating_target_draws_the_layout_first(tmp_path):
    clone = tmp_path / "clone"
    subprocess.run(["git", "clone", "--quiet", str(ROOT), str(clone)], check=True)
    assert not (clone / "build").exists()
    targets = simulating_targets((clone / "Makefile").read_text())
    assert targets
    for target in targets:
        result = subprocess.run(["make", "-n", target], cwd=clone, capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        assert layout_before_signoff(result.stdout.splitlines()), f"make {target} calls signoff before the layout"
