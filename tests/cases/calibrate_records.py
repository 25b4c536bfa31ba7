"""Writes the calibrate_* records beside it (python3 tests/cases/calibrate_records.py [FOLDER])."""

import sys
from pathlib import Path

PERIOD = 5e-9
VDD = 1.2
VREF = 0.2
SEARCH_PERIODS = 6

# one conversion a level down the staircase, then jump levels held two conversions each
STAIRCASE = [28, 20, 12, 4, -4, -12, -20, -28]
JUMPS = [28, 28, -28, -28, 12, 12, -20, -20]

NAMES = ["window", "jumps", "window_second", "jumps_second"]


def ideal(millivolts):
    return tuple(int(millivolts > 8 * (k - 3)) for k in range(7))


def periods(late=False):
    """Each period's level, THERM, markers, busy and CAL: a staircase with its jumps, the search, the same again.

    With late, the second window opens in the last period of the search. Before the search THERM misses at the third staircase conversion and at the first after the first jump.
    """
    levels = STAIRCASE + JUMPS
    rows = []
    for number, level in enumerate(levels):
        therm = ideal(level)
        if number == 2:
            therm = (1, 1, 1, 1, 0, 0, 0)
        if number == len(STAIRCASE):
            therm = (1, 1, 1, 1, 1, 1, 0)
        rows.append((level, therm, (1, int(number >= len(STAIRCASE)), 0, 0), 0))
    for number in range(SEARCH_PERIODS):
        rows.append((levels[-1], ideal(levels[-1]), (0, 0, int(late and number == SEARCH_PERIODS - 1), 0), 1))
    for number, level in enumerate(levels):
        rows.append((level, ideal(level), (0, 0, 1, int(number >= len(STAIRCASE))), 0))
    return rows


def waveform(rows, busy_fall=True):
    """Four rows a period: the clock rises at 1/8 and falls at 5/8 of it, and the logic's code of
    conversion n shows from a quarter period into period n + 1. One idle period ends the record.
    """
    rows = rows + [(rows[-1][0], rows[-1][1], (0, 0, 0, 0), 0)]
    names = ["time", "v(clk)", "v(vin_source)"] + [f"v({name})" for name in NAMES]
    names += [f"v(therm{k})" for k in range(7)] + [f"v(code{k})" for k in range(3)] + ["v(cal)", "v(busy)"]
    lines, held = [" ".join(names)], 0
    for n, (level, therm, markers, busy) in enumerate(rows):
        held = busy or held and not busy_fall
        busy = held
        for i in range(4):
            shown = n - 1 if i >= 1 else n - 2
            value = sum(rows[shown][1]) if shown >= 0 else 0
            row = [(n + i / 4) * PERIOD, VDD if i in (1, 2) else 0.0, VREF + level / 1e3, *markers]
            row += [VDD * bit for bit in therm] + [VDD * (value >> k & 1) for k in range(3)]
            row += [VDD * busy, VDD * busy]
            lines.append(" ".join(f"{number:.7g}" for number in row))
    return "\n".join(lines) + "\n"


def step(time, name, number, active, votes, below, coarse, fine):
    words = ["step", f"{time:.3f}", name, str(number), "".join(str(bit) for bit in reversed(active))]
    return " ".join(words + [str(value) for value in votes + below + coarse + fine])


def votes_log(done=True):
    """A short search: slices 1, 4 and 7 pass at COARSE 1 and the others at 2, then FINE passes at 1 or 2."""
    start = len(STAIRCASE + JUMPS) * PERIOD * 1e9
    every, rest = [1] * 7, [0, 1, 1, 0, 1, 1, 0]
    lines = ["# time_ns pass step active votes1..7 votes_below1..7 coarse1..7 fine1..7", f"start {start:.3f}",
             step(start + 5, "coarse", 0, every, [0] * 7, [0] * 7, [0] * 7, [0] * 7),
             step(start + 10, "coarse", 1, every, [16, 0, 0, 16, 0, 0, 16], [0] * 7, [1] * 7, [0] * 7),
             step(start + 15, "coarse", 2, rest, [16, 12, 13, 16, 14, 15, 16], [16, 0, 0, 16, 0, 0, 16],
                  [0, 2, 2, 0, 2, 2, 0], [0] * 7),
             step(start + 20, "fine", 0, every, [2] * 7, [16, 12, 13, 16, 14, 15, 16], [0, 1, 1, 0, 1, 1, 0], [0] * 7),
             step(start + 25, "fine", 1, every, [9, 9, 9, 5, 5, 5, 5], [2] * 7, [0, 1, 1, 0, 1, 1, 0], [1] * 7),
             step(start + 30, "fine", 2, [0, 0, 0, 1, 1, 1, 1], [16, 16, 16, 10, 11, 12, 13], [9, 9, 9, 5, 5, 5, 5],
                  [0, 1, 1, 0, 1, 1, 0], [1, 1, 1, 2, 2, 2, 2])]
    if done:
        lines.append(f"done {start + 35:.3f} 0000001 1000000 0 1 1 0 1 1 0 1 1 1 2 2 2 2")
    return "\n".join(lines) + "\n"


TRIM_LOG = "".join(f"codes slice {k}: coarse {coarse}, fine {fine}; offset +0.000 mV\n"
                   for k, (coarse, fine) in enumerate([(0, 3), (1, 1), (2, 0), (0, 2), (1, 2), (1, 4), (0, 2)], 1))


def records():
    found = {"calibrate_record.txt": waveform(periods()), "calibrate_votes.txt": votes_log(),
             "calibrate_votes_unfinished.txt": votes_log(done=False), "calibrate_trim.log": TRIM_LOG,
             "calibrate_record_busy.txt": waveform(periods(), busy_fall=False),
             "calibrate_record_late.txt": waveform(periods(late=True))}
    votes = found["calibrate_votes.txt"].splitlines()
    found["calibrate_votes_garbled.txt"] = "\n".join(votes[:4] + [" ".join(votes[4].split()[:-3])] + votes[5:]) + "\n"
    found["calibrate_votes_order.txt"] = "\n".join(votes[:3] + votes[4:5] + votes[3:4] + votes[5:]) + "\n"
    found["calibrate_trim_short.log"] = "".join(TRIM_LOG.splitlines(keepends=True)[:6])
    return found


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
    for name, text in records().items():
        (folder / name).write_text(text)
