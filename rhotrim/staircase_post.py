"""Wrong codes of the staircase bench and of the jumps after it, from the waveforms that its deck writes."""

import os
import sys
from pathlib import Path

from rhotrim.codes import VREF, check, encoder_check, read_table, value_at

# Levels closer than this are the same level held.
SAME_LEVEL = 1e-4

PLACES = {1: "first", 2: "second"}


def split_jumps(table, results, marker="v(jumps)", level="v(vin_source)"):
    """The staircase's conversions, and those of the jumps after it.

    Each jump conversion comes as (result, place, level before the jump, level), where place is 1
    for the first conversion on a new level and 2 for the second. The marker must rise once, between
    the staircase and the first jump, and every jump level must be held for at most two conversions.
    """
    times = table["time"]
    inside = [value_at(times, table[marker], result[0]) >= 0.5 for result in results]
    if not any(inside):
        raise ValueError("no conversion lies after the jump marker")
    first = inside.index(True)
    if not all(inside[first:]) or first == 0:
        raise ValueError("the jump marker must rise once, after the staircase's conversions")

    levels = [value_at(times, table[level], result[0]) for result in results]
    jumps, place, before = [], 0, None
    for number in range(first, len(results)):
        if abs(levels[number] - levels[number - 1]) > SAME_LEVEL:
            place, before = 1, levels[number - 1]
        elif number == first:
            raise ValueError("the first conversion after the jump marker holds the staircase's last level")
        else:
            place += 1
        if place > len(PLACES):
            raise ValueError(f"a jump level is held for more than two conversions, at {results[number][0] * 1e9:.2f} ns")
        jumps.append((results[number], place, before, levels[number]))
    return results[:first], jumps


def millivolts(level):
    return f"{(level - VREF) * 1e3:+.1f}"


def tally(table, vdd, vddd, window="v(window)", marker="v(jumps)"):
    """Lines to print and figures of one staircase with its jumps, read in the given window."""
    results, wrong = check(table, vdd, window=window)
    _, disagreeing = encoder_check(table, results, vddd)
    staircase, jumps = split_jumps(table, results, marker=marker)

    lines = []
    for start, _, want, got in wrong:
        shown = "".join("x" if bit is None else str(bit) for bit in got)
        lines.append(f"wrong at {start * 1e9:.2f} ns: expected {''.join(map(str, want))}, got {shown}")
    for start, code, count in disagreeing:
        lines.append(f"encoder wrong at {start * 1e9:.2f} ns: code {'x' if code is None else code}, THERM counts {count}")

    # A conversion is wrong when THERM is, or when the logic's code does not count it.
    either = {start for start, *_ in wrong} | {start for start, *_ in disagreeing}
    staircase_starts = {result[0] for result in staircase}

    missed, verdicts = {place: [] for place in PLACES}, []
    for (start, *_), place, before, level in jumps:
        if place == 1:
            verdicts.append([f"jump {millivolts(before)} to {millivolts(level)} mV at {start * 1e9:.2f} ns"])
        verdicts[-1].append(f"{PLACES[place]} conversion {'wrong' if start in either else 'right'}")
        if start in either:
            missed[place].append(start)
    lines += [f"{words[0]}: {', '.join(words[1:])}" for words in verdicts]

    figures = {
        "conversions": len(staircase),
        "wrong_therm_codes": sum(result[0] in staircase_starts for result in wrong),
        "wrong_encoder_codes": sum(start in staircase_starts for start, *_ in disagreeing),
        "wrong_codes": len(either & staircase_starts),
        "jump_conversions": len(jumps),
        "jumps": sum(place == 1 for _, place, *_ in jumps),
        "jump_first_wrong_codes": len(missed[1]),
        "jump_second_wrong_codes": len(missed[2]),
        "jump_wrong_codes": len(missed[1]) + len(missed[2]),
    }
    return lines, figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    lines, figures = tally(read_table(folder / "staircase.txt"), vdd, vddd)
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        print(f"staircase post-processing failed: {error}", file=sys.stderr)
        sys.exit(1)
