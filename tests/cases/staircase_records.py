"""Writes the staircase_jumps_*.txt records beside it (python3 tests/cases/staircase_records.py [FOLDER])."""

import sys
from pathlib import Path

PERIOD = 5e-9
VDD = 1.2
VREF = 0.2

# one conversion a level down the staircase, then jump levels held two conversions each
STAIRCASE = [28, 20, 12, 4, -4, -12, -20, -28]
JUMPS = [28, 28, -28, -28, 12, 12, -20, -20]


def ideal(millivolts):
    return tuple(int(millivolts > 8 * (k - 3)) for k in range(7))


def record(levels, jump_from, therm=None, encoded=None, columns=("window", "jumps")):
    """Four rows a period: the clock rises at 1/8 and falls at 5/8 of it, and the logic's code of
    conversion n shows from a quarter period into period n + 1. One period more ends the record.
    """
    therm = therm or [ideal(level) for level in levels]
    encoded = encoded or [sum(code) for code in therm]
    names = ["time", "v(clk)", "v(vin_source)"] + [f"v({name})" for name in columns]
    names += [f"v(therm{k})" for k in range(7)] + [f"v(code{k})" for k in range(3)]
    lines = [" ".join(names)]
    for n in range(len(levels) + 1):
        level, code = (levels + levels[-1:])[n], (therm + therm[-1:])[n]
        markers = {"window": float(n < len(levels)), "jumps": float(jump_from <= n < len(levels))}
        for i in range(4):
            shown = n - 1 if i >= 1 else n - 2
            value = encoded[shown] if 0 <= shown < len(encoded) else 0
            row = [(n + i / 4) * PERIOD, VDD if i in (1, 2) else 0.0, VREF + level / 1e3]
            row += [markers[name] for name in columns]
            row += [VDD * bit for bit in code] + [VDD * (value >> k & 1) for k in range(3)]
            lines.append(" ".join(f"{number:.7g}" for number in row))
    return "\n".join(lines) + "\n"


def records():
    levels = STAIRCASE + JUMPS
    start = len(STAIRCASE)
    found = {"staircase_jumps_right.txt": record(levels, start)}

    # Staircase: THERM wrong at conversions 2 and 3, the code alone at 5, both at 6.
    # Jumps: the first conversions at -28 to +28 (THERM) and +12 to -20 (THERM, the code counting it),
    # and the second at +12 (the code alone).
    therm = [ideal(level) for level in levels]
    encoded = [sum(code) for code in therm]
    therm[2], encoded[2] = (1, 1, 1, 1, 0, 0, 0), 4
    therm[3], encoded[3] = (1, 1, 1, 0, 0, 0, 0), 3
    encoded[5] = 3
    therm[6], encoded[6] = (1,) * 7, 2
    therm[start], encoded[start] = (1, 1, 1, 1, 1, 1, 0), 6
    therm[start + 6], encoded[start + 6] = (1, 1, 0, 0, 0, 0, 0), 2
    encoded[start + 5] = 4
    found["staircase_jumps_missed.txt"] = record(levels, start, therm, encoded)

    right = found["staircase_jumps_right.txt"].splitlines()
    garbled = right[:40] + [" ".join(right[40].split()[:-2])] + right[41:]
    found["staircase_jumps_garbled.txt"] = "\n".join(garbled) + "\n"
    # ends before the code of the last conversion
    found["staircase_jumps_short.txt"] = "\n".join(right[:1 + 4 * len(levels) + 1]) + "\n"

    found["staircase_jumps_unmarked.txt"] = record(levels, len(levels))
    found["staircase_jumps_no_marker.txt"] = record(levels, start, columns=("window",))
    found["staircase_jumps_held.txt"] = record(STAIRCASE + [28, 28, 28, -28], start)
    return found


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
    for name, text in records().items():
        (folder / name).write_text(text)
