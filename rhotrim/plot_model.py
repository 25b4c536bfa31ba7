"""Plots and tables of the model for the datasheet, from a model-bench run and the long runs."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from rhotrim.codes import VREF  # noqa: E402
from rhotrim.defaults import DEFAULT_CODES  # noqa: E402
from rhotrim.histogram import worst  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
COLOURS = ["tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown", "tab:pink"]


def _read(path):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: {error}") from None


def plot_trips(points_path, picture, command):
    """Trip against fine code at each slice's default coarse code, and the model's error at every point."""
    data = _read(points_path)
    curves = np.array(data["default_coarse_curves"])
    figure, (axis, error_axis) = plt.subplots(2, 1, figsize=(6.4, 5.6), dpi=100, height_ratios=[3, 2], sharex=True)
    fines = np.arange(curves.shape[1])
    for k, curve in enumerate(curves):
        coarse = DEFAULT_CODES[k][0]
        axis.plot(fines, (curve - VREF) * 1e3, color=COLOURS[k], linewidth=1, label=f"slice {k + 1}, coarse {coarse}")
        measured = [(p["fine"], p["transistors"]) for p in data["points"]
                    if p["slice"] == k + 1 and p["coarse"] == coarse and p["transistors"] is not None]
        measured += [(p["fine"], p["transistors"]) for p in data["offset_set"] if p["slice"] == k + 1]
        if measured:
            x, y = zip(*measured)
            axis.plot(x, (np.array(y) - VREF) * 1e3, "o", color=COLOURS[k], markersize=4)
    for point in data["points"]:
        if point["transistors"] is None:
            continue
        marker = "o" if point["coarse"] == DEFAULT_CODES[point["slice"] - 1][0] else "s"
        error_axis.plot(point["fine"], (point["model"] - point["transistors"]) * 1e3, marker,
                        color=COLOURS[point["slice"] - 1], markersize=4)
    for limit in (-1, 1):
        error_axis.axhline(limit, color="black", linewidth=0.8, linestyle="--")
    axis.set_ylabel("trip from VREF (mV)")
    axis.set_title(f"Trip against fine code at {data['corner']}: model (lines), transistors (dots)", fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    error_axis.set_xlabel("fine code")
    error_axis.set_ylabel("model less transistors (mV)")
    error_axis.set_ylim(-1.5, 1.5)
    error_axis.set_title(f"every code point (squares at coarse 0, 6, 12), each within "
                         f"{data['resolution'] / 2 * 1e3:.2f} mV; dashed: the 1 mV limit", fontsize=8)
    for each in (axis, error_axis):
        each.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture, metadata={"Source": command})


def _runs(folders):
    runs = {}
    for folder in folders:
        data = _read(Path(folder) / "longrun.json")
        runs[data["corner"]] = data
    missing = [corner for corner in CORNERS if corner not in runs]
    if missing:
        raise ValueError(f"no long run at {', '.join(missing)}")
    return [runs[corner] for corner in CORNERS]


def plot_linearity(runs, picture, command):
    figure, axes = plt.subplots(1, 2, figsize=(7.2, 3.2), dpi=100)
    for number, run in enumerate(runs):
        for record, marker in (("ramp", "o-"), ("sine", "x--")):
            values = run["histograms"][record]
            axes[0].plot(range(1, 7), values["dnl_lsb"], marker, color=COLOURS[number], markersize=3,
                         label=f"{run['corner']} {record}")
            axes[1].plot(range(1, 8), values["inl_lsb"], marker, color=COLOURS[number], markersize=3)
    axes[0].set_xlabel("code")
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].set_xlabel("transition")
    axes[1].set_ylabel("INL against ideal trips (LSB)")
    for axis in axes:
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=6, ncol=2)
    figure.suptitle("Model, trimmed die without mismatch, from code histograms", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture, metadata={"Source": command})


def plot_linearity4(runs, picture, command):
    figure, axes = plt.subplots(1, 2, figsize=(7.2, 3.2), dpi=100)
    for number, run in enumerate(runs):
        for record, marker in (("ramp", "o-"), ("sine", "x--")):
            values = run["four_bit"]["histograms"][record]
            axes[0].plot(range(1, len(values["dnl_lsb"]) + 1), values["dnl_lsb"], marker, color=COLOURS[number],
                         markersize=3, label=f"{run['corner']} {record}")
            axes[1].plot(range(1, len(values["inl_lsb"]) + 1), values["inl_lsb"], marker, color=COLOURS[number],
                         markersize=3)
    axes[0].set_xlabel("code")
    axes[0].set_ylabel("DNL (4 mV LSB)")
    axes[0].set_xticks(range(1, 14))
    axes[1].set_xlabel("transition")
    axes[1].set_ylabel("INL against ideal trips (4 mV LSB)")
    axes[1].set_xticks(range(1, 15))
    for axis in axes:
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    figure.legend(*axes[0].get_legend_handles_labels(), loc="lower center", ncol=4, fontsize=6)
    figure.suptitle("Model, merged 15-level code of a pair shifted down and up, from code histograms", fontsize=9)
    figure.tight_layout(rect=(0, 0.12, 1, 1))
    figure.savefig(picture, metadata={"Source": command})


def plot_calibration(runs, picture, command):
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    edges = np.linspace(-3, 3, 61)
    centres = (edges[:-1] + edges[1:]) / 2
    for number, run in enumerate(runs):
        counts = np.array(run["error_histogram_mv"])
        axis.step(centres, counts, where="mid", color=COLOURS[number],
                  label=f"{run['corner']}: yield {run['calibration']['yield'] * 100:.1f}%")
    axis.set_xlabel("trip error after the search (mV)")
    axis.set_ylabel("trips")
    axis.set_title(f"Model, {runs[0]['calibration']['dies']} dies a corner, offsets {runs[0]['offset_sigma_mv']} mV rms",
                   fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(picture, metadata={"Source": command})


def table(runs, command):
    lines = [f"<!-- made by `{command}`; do not edit -->", "",
             "| Corner | Noise (mV rms) | Memory | Fine step (mV) | Ramp DNL, INL (LSB) | Sine DNL, INL (LSB) "
             "| Dies | Yield | Over 3 mV | Flagged (first pass, last miss) | Error rms, worst (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for run in runs:
        model, statistics = run["model"], run["calibration"]
        cells = [run["corner"], f"{model['noise_mv']:.3f}", f"{model['memory']:.3f}",
                 f"{model['fine_step_min_mv']:.3f} to {model['fine_step_max_mv']:.3f}"]
        for record in ("ramp", "sine"):
            values = run["histograms"][record]
            cells.append(f"{worst(values['dnl_lsb'])[1]:+.3f}, {worst(values['inl_lsb'])[1]:+.3f}")
        cells += [str(statistics["dies"]), f"{statistics['yield'] * 100:.1f}%", str(statistics["failures"]),
                  f"{statistics['flagged']} ({statistics['first_code_pass']}, {statistics['last_code_miss']})",
                  f"{statistics['error_rms_mv']:.3f}, {statistics['error_worst_mv']:.3f}"]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", "Histogram counts of the trimmed die without mismatch, codes 0 to 7:", "",
              "| Corner | Record | Counts |", "|---|---|---|"]
    for run in runs:
        for record in ("ramp", "sine"):
            lines.append(f"| {run['corner']} | {record} | {' '.join(str(c) for c in run['histograms'][record]['counts'])} |")
    lines += ["", "Dies over the 3 mV limit or flagged by the search, by corner (first ten of each):", ""]
    for run in runs:
        failures = run["failures"]
        lines.append(f"- {run['corner']}: {len(failures)} dies")
        for failure in failures[:10]:
            errors = ", ".join(f"{e:+.2f}" for e in failure["errors_mv"])
            flags = [f"slice {k + 1} first-code pass" for k, flag in enumerate(failure["first_code_pass"]) if flag]
            flags += [f"slice {k + 1} last-code miss" for k, flag in enumerate(failure["last_code_miss"]) if flag]
            lines.append(f"  - die {failure['die']}: errors {errors} mV; {'; '.join(flags) or 'no flag'}")
    return "\n".join(lines + table4(runs)) + "\n"


def table4(runs):
    lines = ["", "## Pairs shifted down and up", "",
             "Each pair holds two macros calibrated a quarter LSB (2 mV) below and above their nominal taps, "
             "whose thermometer codes are merged into the 15-level code. DNL and INL are in the 4 mV LSB of that "
             "code, and trip errors are taken against the shifted ideal trips.", "",
             "| Corner | Ramp DNL, INL (LSB) | Sine DNL, INL (LSB) | Pairs | Over 3 mV | Flagged (first pass, last miss) "
             "| Error rms, 99th percentile of trips, 99th percentile of pairs' worst, worst (mV) |",
             "|---|---|---|---|---|---|---|"]
    for run in runs:
        four = run["four_bit"]
        statistics = four["calibration"]
        cells = [run["corner"]]
        for record in ("ramp", "sine"):
            values = four["histograms"][record]
            cells.append(f"{worst(values['dnl_lsb'])[1]:+.3f}, {worst(values['inl_lsb'])[1]:+.3f}")
        cells += [str(statistics["dies"]), str(statistics["failures"]),
                  f"{statistics['flagged']} ({statistics['first_code_pass']}, {statistics['last_code_miss']})",
                  f"{statistics['error_rms_mv']:.3f}, {statistics['trip_p99_mv']:.3f}, {statistics['error_p99_mv']:.3f}, "
                  f"{statistics['error_worst_mv']:.3f}"]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", "Trip errors of the pair without mismatch, down then up, slices 1 to 7 (mV):", "",
              "| Corner | Down | Up |", "|---|---|---|"]
    for run in runs:
        nominal = run["four_bit"]["nominal"]
        lines.append(f"| {run['corner']} | " + " | ".join(" ".join(f"{e:+.2f}" for e in nominal[side]["errors_mv"])
                                                          for side in ("down", "up")) + " |")
    lines += ["", "Histogram counts of the pair without mismatch, codes 0 to 14:", "",
              "| Corner | Record | Counts |", "|---|---|---|"]
    for run in runs:
        for record in ("ramp", "sine"):
            counts = run["four_bit"]["histograms"][record]["counts"]
            lines.append(f"| {run['corner']} | {record} | {' '.join(str(c) for c in counts)} |")
    lines += ["", "Pairs over the 3 mV limit or flagged by the search, by corner (first ten of each):", ""]
    for run in runs:
        failures = run["four_bit"]["failures"]
        lines.append(f"- {run['corner']}: {len(failures)} pairs")
        for failure in failures[:10]:
            errors = "; ".join(", ".join(f"{e:+.2f}" for e in side) for side in failure["errors_mv"])
            flagged = sum(failure["first_code_pass"]) + sum(failure["last_code_miss"])
            lines.append(f"  - pair {failure['pair']}: errors down, up {errors} mV; {flagged} flags")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--command", required=True, help="the command that made these files, written into them")
    sub = parser.add_subparsers(dest="what", required=True)
    trips = sub.add_parser("trips")
    trips.add_argument("points")
    trips.add_argument("picture")
    longrun = sub.add_parser("longrun")
    longrun.add_argument("folders", nargs="+")
    longrun.add_argument("--table", required=True)
    longrun.add_argument("--linearity", required=True)
    longrun.add_argument("--calibration", required=True)
    longrun.add_argument("--linearity4", required=True)
    options = parser.parse_args()

    if options.what == "trips":
        plot_trips(options.points, options.picture, options.command)
    else:
        runs = _runs(options.folders)
        plot_linearity(runs, options.linearity, options.command)
        plot_calibration(runs, options.calibration, options.command)
        plot_linearity4(runs, options.linearity4, options.command)
        Path(options.table).write_text(table(runs, options.command))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"model plots failed: {error}", file=sys.stderr)
        sys.exit(1)
