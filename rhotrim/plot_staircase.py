"""Input and output code of a staircase run, as a small PNG for the datasheet."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from rhotrim.codes import VREF, check, read_table  # noqa: E402


def plot(folder, output):
    runs = sorted(Path(folder).glob("tt*/staircase.txt"))
    if not runs:
        raise FileNotFoundError(f"no staircase.txt under {folder}/tt*")
    table = read_table(runs[0])
    vdd = max(table["v(clk)"])
    results, wrong = check(table, vdd)
    start = results[0][0]
    times = [(t - start) * 1e9 for t in table["time"] if t >= start]
    level = [(v - VREF) * 1e3 for t, v in zip(table["time"], table["v(vin_source)"]) if t >= start]
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(times, level, color="tab:blue", label="input - VREF (mV)")
    axis.set_xlabel("time from first conversion (ns)")
    axis.set_ylabel("input - VREF (mV)")
    codes = axis.twinx()
    codes.step([(r[1] - start) * 1e9 for r in results], [sum(b or 0 for b in r[3]) for r in results],
               where="post", color="tab:red", label="output code")
    codes.set_ylabel("thermometer count")
    codes.set_ylim(-0.5, 7.5)
    axis.set_title(f"staircase at tt, {len(results)} conversions, {len(wrong)} wrong ({runs[0].parent.name})")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2])
