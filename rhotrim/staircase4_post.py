"""Wrong 15-level codes of the 4-bit staircase bench and of the jumps after it."""

import os
import sys
from pathlib import Path

from rhotrim.codes import TRIPS, crossings, read_table, value_at
from rhotrim.merge import LEVELS, SLICES, merge
from rhotrim.staircase_post import PLACES, millivolts, split_jumps

QUARTER_LSB = 0.002
DOWN_TRIPS = [trip - QUARTER_LSB for trip in TRIPS]
UP_TRIPS = [trip + QUARTER_LSB for trip in TRIPS]
CODE_BITS = 4


def expected_code(level):
    """Trips of either macro that the level lies above, which is the 15-level code."""
    return sum(level > trip for trip in DOWN_TRIPS + UP_TRIPS)


def logic_level(volts, supply):
    return 1 if volts > 0.9 * supply else 0 if volts < 0.1 * supply else None


def conversions(table, vdd, vddd, window="v(window)"):
    """Each conversion in the window as (start, end, level, down bits, up bits, merged code).

    THERM is read at the falling edge after the conversion's rising edge, where the merge encoder
    captures it. The encoder holds the cleaned bits on the next rising edge and registers their count
    on the one after, so the merged code is read a quarter period after that. A bit or code between
    10% and 90% of its supply reads as None.
    """
    times = table["time"]
    rises = crossings(times, table["v(clk)"], vddd / 2, True)
    falls = crossings(times, table["v(clk)"], vddd / 2, False)
    if len(rises) < 2:
        raise ValueError("the clock rises fewer than twice, so it has no period")
    quarter = (rises[-1] - rises[0]) / (len(rises) - 1) / 4
    found = []
    for start in rises:
        if value_at(times, table[window], start) < 0.5:
            continue
        end = next((fall for fall in falls if fall > start), None)
        following = next((rise for rise in rises if rise > start), None)
        read = None if following is None else next((rise for rise in rises if rise > following), None)
        if end is None or read is None or read + quarter > times[-1]:
            continue
        down = tuple(logic_level(value_at(times, table[f"v(therm{k})"], end), vdd) for k in range(SLICES))
        up = tuple(logic_level(value_at(times, table[f"v(therm_up{k})"], end), vdd) for k in range(SLICES))
        bits = [logic_level(value_at(times, table[f"v(code{b})"], read + quarter), vddd) for b in range(CODE_BITS)]
        code = None if None in bits else sum(bit << b for b, bit in enumerate(bits))
        found.append((start, end, value_at(times, table["v(vin_source)"], start), down, up, code))
    if not found:
        raise ValueError("no conversion lies in the measurement window")
    return found


def shown(bits):
    return "".join("x" if bit is None else str(bit) for bit in bits)


def tally(table, vdd, vddd):
    """Lines to print and figures of the 4-bit staircase with its jumps."""
    found = conversions(table, vdd, vddd)
    results = [(start, end, None, None) for start, end, *_ in found]
    staircase, jumps = split_jumps(table, results)
    staircase_starts = {result[0] for result in staircase}

    lines, wrong, disagreeing = [], set(), set()
    for start, _, level, down, up, code in found:
        want = expected_code(level)
        merged = None if None in down or None in up else merge(down, up)
        if code != merged:
            disagreeing.add(start)
            lines.append(f"encoder wrong at {start * 1e9:.2f} ns: code {'x' if code is None else code}, "
                         f"THERM merges to {'x' if merged is None else merged}")
        if code != want:
            wrong.add(start)
            lines.append(f"wrong at {start * 1e9:.2f} ns, {millivolts(level)} mV: expected {want}, got "
                         f"{'x' if code is None else code} (down {shown(down)}, up {shown(up)})")

    missed, verdicts = {place: [] for place in PLACES}, []
    for (start, *_), place, before, level in jumps:
        if place == 1:
            verdicts.append([f"jump {millivolts(before)} to {millivolts(level)} mV at {start * 1e9:.2f} ns"])
        verdicts[-1].append(f"{PLACES[place]} conversion {'wrong' if start in wrong else 'right'}")
        if start in wrong:
            missed[place].append(start)
    lines += [f"{words[0]}: {', '.join(words[1:])}" for words in verdicts]

    reached = {expected_code(level) for start, _, level, *_ in found if start in staircase_starts}
    if reached != set(range(LEVELS)):
        raise ValueError(f"the staircase reaches codes {sorted(reached)}, not every one of 0 to {LEVELS - 1}")

    figures = {
        "conversions": len(staircase),
        "wrong_encoder_codes": len(disagreeing),
        "wrong_codes": len(wrong & staircase_starts),
        "jump_conversions": len(jumps),
        "jumps": sum(place == 1 for _, place, *_ in jumps),
        "jump_first_wrong_codes": len(missed[1]),
        "jump_wrong_codes": len(missed[2]),
    }
    return lines, figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    lines, figures = tally(read_table(folder / "staircase4.txt"), vdd, vddd)
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        print(f"4-bit staircase post-processing failed: {error}", file=sys.stderr)
        sys.exit(1)
