"""Wrong codes of the staircase bench, from the waveforms that its deck writes."""

import os
import sys
from pathlib import Path

from rhotrim.codes import check, encoder_check, read_table


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    table = read_table(folder / "staircase.txt")
    results, wrong = check(table, vdd)
    _, disagreeing = encoder_check(table, results, vddd)
    for start, _, want, got in wrong:
        shown = "".join("x" if bit is None else str(bit) for bit in got)
        print(f"wrong at {start * 1e9:.2f} ns: expected {''.join(map(str, want))}, got {shown}")
    for start, code, count in disagreeing:
        print(f"encoder wrong at {start * 1e9:.2f} ns: code {'x' if code is None else code}, THERM counts {count}")

    # A conversion is wrong when THERM is, or when the logic's code does not count it.
    either = {start for start, *_ in wrong} | {start for start, *_ in disagreeing}
    print(f"conversions = {len(results)}")
    print(f"wrong_therm_codes = {len(wrong)}")
    print(f"wrong_encoder_codes = {len(disagreeing)}")
    print(f"wrong_codes = {len(either)}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        print(f"staircase post-processing failed: {error}", file=sys.stderr)
        sys.exit(1)
