"""Codes and votes of one calibration run over its search, as a small PNG for the datasheet."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from rhotrim.model import SLICES  # noqa: E402

TITLE = "calibration at tt, one mismatch sample (make calibrate)"


def plot_search(search, table, vddd, output, title=TITLE):
    """Coarse and fine codes as counted at each step, then the kept ones, and each step's votes."""
    start = search.start_ns
    times = [(step.time_ns - start) / 1e3 for step in search.steps] + [(search.end_ns - start) / 1e3]

    figure, (coarse, fine, votes) = plt.subplots(3, 1, figsize=(6, 6), dpi=100, sharex=True)
    for k in range(SLICES):
        colour = f"C{k}"
        coarse.step(times, [step.coarse[k] for step in search.steps] + [search.coarse[k]], where="post", color=colour,
                    linewidth=0.9, label=f"slice {k + 1}")
        fine.step(times, [step.fine[k] for step in search.steps] + [search.fine[k]], where="post", color=colour, linewidth=0.9)
        votes.plot(times[:-1], [step.votes[k] if step.active[k] else None for step in search.steps], "o", color=colour,
                   markersize=3)

    # busy from the waveform, as the controller sees it
    busy_times = [(time * 1e9 - start) / 1e3 for time in table["time"]]
    votes.plot(busy_times, [16 * value / vddd for value in table["v(busy)"]], color="black", linewidth=0.6, label="busy")

    coarse.set_ylabel("COARSE")
    coarse.set_title(title, fontsize=9)
    coarse.legend(loc="lower right", fontsize=7, ncol=4)
    fine.set_ylabel("FINE")
    votes.axhline(8.5, color="grey", linestyle="--", linewidth=0.6)
    votes.set_ylabel("votes of 16")
    votes.set_xlabel("time from the calibration request (us)")
    votes.set_xlim(min(times) - 0.2, max(times) + 0.2)
    votes.legend(loc="upper left", fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
