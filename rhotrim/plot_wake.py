"""Wake-up waveforms of one wake run, as a small PNG for the datasheet."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from rhotrim.codes import crossings, read_table  # noqa: E402
from rhotrim.wake_post import SLICES, node  # noqa: E402


def plot(table_path, output, title):
    table = read_table(table_path)
    times = table["time"]
    vdd = max(table["v(en)"])
    enable = crossings(times, table["v(en)"], vdd / 2, True)
    if not enable:
        raise ValueError(f"{table_path}: EN never rises")
    start = enable[0]
    shown = [i for i, t in enumerate(times) if t >= start - 20e-9]
    axis_time = [(times[i] - start) * 1e9 for i in shown]

    figure, (bias, wells) = plt.subplots(2, 1, figsize=(6, 4.6), dpi=100, sharex=True)
    for name, label in (("v(xdut.xcore.pf)", "PF"), ("v(xdut.xcore.nt)", "NT"), ("v(xdut.xcore.f0)", "F0"),
                        ("v(xdut.xcore.f16)", "F16"), ("v(en)", "EN")):
        bias.plot(axis_time, [table[name][i] for i in shown], label=label)
    bias.set_ylabel("V")
    bias.legend(loc="lower right", fontsize=8, ncol=5)
    bias.set_title(title, fontsize=9)

    # forward bias positive, source above its well
    for k in SLICES:
        wells.plot(axis_time, [1e3 * (table[node(k, "ref_shift")][i] - table[node(k, "well")][i]) for i in shown],
                   linewidth=0.8, label=f"slice {k}")
    for limit in (150, -150):
        wells.axhline(limit, color="black", linestyle="--", linewidth=0.8)
    wells.set_ylabel("source - well (mV)")
    wells.set_xlabel("time from EN rising (ns)")
    wells.legend(loc="lower right", fontsize=7, ncol=4)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table", type=Path, help="wake.txt of one wake run")
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="wake-up")
    options = parser.parse_args()
    plot(options.table, options.output, options.title)
