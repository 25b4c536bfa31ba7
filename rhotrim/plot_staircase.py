"""Input and output code of a staircase run and its jumps, as a small PNG for the datasheet."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from rhotrim.codes import VREF, check, read_table  # noqa: E402
from rhotrim.staircase_post import split_jumps  # noqa: E402


def plot(folder, output):
    runs = sorted(Path(folder).glob("tt*/staircase.txt"))
    if not runs:
        raise FileNotFoundError(f"no staircase.txt under {folder}/tt*")
    table = read_table(runs[0])
    vdd = max(table["v(clk)"])
    results, wrong = check(table, vdd)
    staircase, jumps = split_jumps(table, results)
    wrong_starts = {result[0] for result in wrong}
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
    axis.axvspan((jumps[0][0][0] - start) * 1e9, times[-1], color="0.92", zorder=0, label="jumps")
    staircase_wrong = sum(result[0] in wrong_starts for result in staircase)
    jump_wrong = sum(result[0] in wrong_starts for result, *_ in jumps)
    axis.set_title(f"staircase at tt, THERM wrong {staircase_wrong} of {len(staircase)}, "
                   f"jumps {jump_wrong} of {len(jumps)} ({runs[0].parent.name})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2])
