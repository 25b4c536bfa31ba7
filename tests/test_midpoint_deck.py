import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"


def measure(tmp_path, offsets=None, replace=()):
    """error_mv and the worst midpoint's name from the bench's own control block on ideal taps."""
    circuit = (CASES / "midpoint_taps.sp").read_text()
    for n, volts in (offsets or {}).items():
        circuit = circuit.replace(f".param offset{n}=0\n", f".param offset{n}={volts}\n")
    for old, new in replace:
        assert old in circuit
        circuit = circuit.replace(old, new)
    bench = (ROOT / "benches/midpoint.sp").read_text()
    control = bench[bench.index(".control"):bench.index(".endc") + len(".endc")]
    deck = tmp_path / "midpoint.sp"
    deck.write_text(circuit + control + "\n.end\n")
    output = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60).stdout
    figure = re.search(r"(?m)^error_mv = (\S+)$", output)
    worst = re.search(r"(?m)^worst midpoint (\S+)$", output)
    return (float(figure[1]) if figure else None), (worst[1].upper() if worst else None)


def test_ideal_midpoints_read_zero(tmp_path):
    error, _ = measure(tmp_path)
    assert error == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("offsets, worst", [({9: 50e-6, 14: -80e-6}, "M14"), ({9: 80e-6, 14: -50e-6}, "M9")])
def test_worst_midpoint_either_way(tmp_path, offsets, worst):
    assert measure(tmp_path, offsets) == (pytest.approx(0.08, rel=1e-3), worst)


@pytest.mark.parametrize("n", [11, 12])
def test_midpoints_beside_vref(tmp_path, n):
    assert measure(tmp_path, {n: -30e-6}) == (pytest.approx(0.03, rel=1e-3), f"M{n}")


def test_worst_over_the_input_range(tmp_path):
    # 0.2 mV off only with the input at 0.25 V
    old = "bm7 m7 0 v={0.182 + offset7}\n"
    error, worst = measure(tmp_path, replace=[(old, "bm7 m7 0 v=0.182 + 2e-3 * (v(vin) - 0.15)\n")])
    assert (error, worst) == (pytest.approx(0.2, rel=1e-3), "M7")


def test_missing_midpoint_prints_no_figure(tmp_path):
    old = "bm16 m16 0 v={0.218 + offset16}\n"
    assert measure(tmp_path, {9: 50e-6}, replace=[(old, "bm16 m16_moved 0 v={0.218 + offset16}\n")]) == (None, None)


def test_missing_tap_prints_no_figure(tmp_path):
    assert measure(tmp_path, replace=[("vl19 l19 0 0.228\n", "vl19 l19_moved 0 0.228\n")]) == (None, None)
