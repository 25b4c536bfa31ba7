"""First correct code after enable, and the settling of the references, from the wake bench's waveforms."""

import os
import sys
from pathlib import Path

from rhotrim.codes import check, crossings, first_lasting, read_table, settle_time

SETTLING = {"pf": 0.005, "nt": 0.005, "l24": 0.0005, "f16": 0.001, "f0": 0.001}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    table = read_table(folder / "wake.txt")
    times = table["time"]
    enable = crossings(times, table["v(en)"], vddd / 2, True)
    if len(enable) != 1:
        raise ValueError(f"EN rises {len(enable)} times in the record, once expected")
    results, _ = check(table, vdd, window="v(en)", window_level=vddd / 2)
    first = first_lasting(results)
    if first is None or first == len(results) - 1:
        raise ValueError("no lasting correct code before the end of the record")
    for name, band in SETTLING.items():
        settled = settle_time(times, table[f"v(xdut.xcore.{name})"], band)
        print(f"settle_{name}_ns = {(settled - enable[0]) * 1e9:.2f}")
    print(f"first_code_ns = {(results[first][1] - enable[0]) * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        print(f"wake post-processing failed: {error}", file=sys.stderr)
        sys.exit(1)
