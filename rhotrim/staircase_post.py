"""Wrong codes of the staircase bench, from the waveforms that its deck writes."""

import os
import sys
from pathlib import Path

from rhotrim.codes import check, read_table


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    results, wrong = check(read_table(folder / "staircase.txt"), vdd)
    for start, _, want, got in wrong:
        shown = "".join("x" if bit is None else str(bit) for bit in got)
        print(f"wrong at {start * 1e9:.2f} ns: expected {''.join(map(str, want))}, got {shown}")
    print(f"conversions = {len(results)}")
    print(f"wrong_codes = {len(wrong)}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        print(f"staircase post-processing failed: {error}", file=sys.stderr)
        sys.exit(1)
