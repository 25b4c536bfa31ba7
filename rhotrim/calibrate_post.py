"""Calibration bench on the whole macro: the codes that the search kept, its last votes, and wrong codes before and after it."""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from rhotrim.codes import crossings, read_table
from rhotrim.model import SLICES
from rhotrim.staircase_post import tally

RECORD = "calibrate.txt"
VOTES = "calibrate_votes.txt"
VOTE_COUNT = 16
PASSES = ("coarse", "fine")
TRIM_CODES = re.compile(r"^codes slice (\d+): coarse (\d+), fine (\d+)\b")
SAMPLE = re.compile(r"sample_(\d+)$")


@dataclass
class Step:
    time_ns: float
    name: str
    number: int
    active: list
    votes: list
    below: list
    coarse: list
    fine: list


@dataclass
class Search:
    start_ns: float
    end_ns: float
    steps: list
    first_pass: list
    last_miss: list
    coarse: list
    fine: list


def bits(word, what):
    """Slice k's flag from a %b word of the logic, whose last character is slice 1."""
    if len(word) != SLICES or set(word) - {"0", "1"}:
        raise ValueError(f"{what} {word!r} is not {SLICES} bits")
    return [word[SLICES - 1 - k] == "1" for k in range(SLICES)]


def numbers(words, count, top, what):
    if len(words) != count:
        raise ValueError(f"{what} has {len(words)} values, not {count}")
    values = [int(word) for word in words]
    if any(not 0 <= value <= top for value in values):
        raise ValueError(f"{what} lies outside 0 to {top}: {values}")
    return values


def read_votes(path):
    """The search as the logic wrote it: its start, every counted step, and the codes and flags it kept.

    A record without its end fails, so a run stopped early says what it saw and then fails.
    """
    start, steps, done = None, [], None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            where = f"{path}:{number}"
            if not words or words[0].startswith("#"):
                continue
            if words[0] == "start" and len(words) == 2 and start is None and not steps:
                start = float(words[1])
            elif words[0] == "step" and start is not None and done is None:
                if len(words) != 5 + 4 * SLICES or words[2] not in PASSES:
                    raise ValueError(f"{where}: garbled step line")
                step = Step(float(words[1]), words[2], int(words[3]), bits(words[4], f"{where}: active"),
                            numbers(words[5:5 + SLICES], SLICES, VOTE_COUNT, f"{where}: votes"),
                            numbers(words[5 + SLICES:5 + 2 * SLICES], SLICES, VOTE_COUNT, f"{where}: votes below"),
                            numbers(words[5 + 2 * SLICES:5 + 3 * SLICES], SLICES, 15, f"{where}: coarse"),
                            numbers(words[5 + 3 * SLICES:], SLICES, 15, f"{where}: fine"))
                steps.append(step)
            elif words[0] == "done" and start is not None and done is None and len(words) == 4 + 2 * SLICES:
                done = (float(words[1]), bits(words[2], f"{where}: first_pass"), bits(words[3], f"{where}: last_miss"),
                        numbers(words[4:4 + SLICES], SLICES, 15, f"{where}: coarse"),
                        numbers(words[4 + SLICES:], SLICES, 15, f"{where}: fine"))
            else:
                raise ValueError(f"{where}: unexpected line {line.strip()!r}")
    for before, after in zip(steps, steps[1:]):
        expected = after.number == before.number + 1 if after.name == before.name else (before.name, after.name, after.number) == ("coarse", "fine", 0)
        if not expected or after.time_ns <= before.time_ns:
            raise ValueError(f"{path}: step {after.name} {after.number} at {after.time_ns} ns does not follow {before.name} {before.number}")
    if steps and (steps[0].name, steps[0].number) != ("coarse", 0):
        raise ValueError(f"{path}: the first step is {steps[0].name} {steps[0].number}, not coarse 0")
    return start, steps, done


def last_votes(steps):
    """For each pass and slice, the last step that counted the slice: (step, votes, votes of the step before)."""
    found = {name: [None] * SLICES for name in PASSES}
    for step in steps:
        for k in range(SLICES):
            if step.active[k]:
                found[step.name][k] = (step.number, step.votes[k], step.below[k] if step.number else None)
    return found


def read_trim_codes(path):
    """Codes that the trim bench's search on the model picked, from its printed lines."""
    codes = {}
    for line in Path(path).read_text().splitlines():
        if match := TRIM_CODES.match(line):
            k = int(match[1])
            if k in codes or not 1 <= k <= SLICES:
                raise ValueError(f"{path}: slice {k} printed twice or out of range")
            codes[k] = (int(match[2]), int(match[3]))
    if sorted(codes) != list(range(1, SLICES + 1)):
        raise ValueError(f"{path}: codes of slices {sorted(codes)} only")
    return [codes[k] for k in range(1, SLICES + 1)]


def first_sample(folder):
    """The run folder of the lowest sample under a bench's folder, or the folder itself when it is a run."""
    folder = Path(folder)
    samples = sorted((int(match[1]), path) for path in folder.iterdir() if path.is_dir() and (match := SAMPLE.search(path.name)))
    if samples:
        return samples[0][1]
    if any((folder / name).exists() for name in ("run.sp", "command.log", RECORD)):
        return folder
    raise ValueError(f"{folder} holds no run of a sample")


def supplies(folder):
    """vdd and vddd of a run, from the environment under signoff or else from the deck that it ran."""
    if "SIGNOFF_VDD" in os.environ and "SIGNOFF_VDDD" in os.environ:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    found = dict(re.findall(r"(?m)^\.param (vddd?)=(\S+)$", (Path(folder) / "run.sp").read_text()))
    if set(found) != {"vdd", "vddd"}:
        raise ValueError(f"{folder}/run.sp sets no vdd or vddd")
    return float(found["vdd"]), float(found["vddd"])


def busy_span(table, vddd):
    """Rise and fall of busy, which must each happen once, with CAL high over the whole span."""
    times = table["time"]
    rises = crossings(times, table["v(busy)"], vddd / 2, True)
    falls = crossings(times, table["v(busy)"], vddd / 2, False)
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise ValueError(f"busy rose {len(rises)} and fell {len(falls)} times, not once each")
    inside = [value for time, value in zip(times, table["v(cal)"]) if rises[0] + 0.5e-9 < time < falls[0]]
    if not inside or min(inside) < 0.9 * vddd:
        raise ValueError("CAL fell while the search was busy")
    second = crossings(times, table["v(window_second)"], 0.5, True)
    if not second or second[0] < falls[0]:
        raise ValueError("the second staircase does not start after busy falls")
    return rises[0], falls[0]


def report(folder, trim=None, plot=None):
    vdd, vddd = supplies(folder)
    start, steps, done = read_votes(Path(folder) / VOTES)
    table = read_table(Path(folder) / RECORD)

    # before the search first, so that a run stopped during the search still shows the default codes' misses
    before_lines, before = tally(table, vdd, vddd, "v(window)", "v(jumps)")
    for line in before_lines:
        print(f"before calibration: {line}")
    for name, value in before.items():
        print(f"{name}_before = {value}")

    for step in steps:
        print(f"{step.name} step {step.number} at {step.time_ns:.1f} ns: votes " + " ".join(f"{v:2d}" for v in step.votes)
              + ", searching " + "".join(str(k + 1) if step.active[k] else "-" for k in range(SLICES)))
    found = last_votes(steps)
    for name in PASSES:
        for k, last in enumerate(found[name]):
            if last is not None:
                number, votes, below = last
                shown = "" if below is None else f", {below} of {VOTE_COUNT} at step {number - 1}"
                print(f"last {name} votes slice {k + 1}: {votes} of {VOTE_COUNT} at step {number}{shown}")

    if done is None:
        raise ValueError(f"the search did not end within the record ({len(steps)} steps counted)")
    if not steps or steps[-1].name != "fine":
        raise ValueError("the search ended without a fine pass")
    end_ns, first_pass, last_miss, coarse, fine = done
    search = Search(start, end_ns, steps, first_pass, last_miss, coarse, fine)
    rise, fall = busy_span(table, vddd)
    after_lines, after = tally(table, vdd, vddd, "v(window_second)", "v(jumps_second)")

    for k in range(SLICES):
        flags = " first-code pass" * first_pass[k] + " last-code miss" * last_miss[k]
        print(f"kept slice {k + 1}: coarse {coarse[k]}, fine {fine[k]}{flags}")
    for address, flags in ((8, first_pass), (9, last_miss)):
        print(f"register {address}: {sum(flag << k for k, flag in enumerate(flags)):#04x}")
    if trim is not None:
        for k, (trim_coarse, trim_fine) in enumerate(read_trim_codes(trim)):
            print(f"trim bench slice {k + 1}: coarse {trim_coarse}, fine {trim_fine}; "
                  f"kept minus trim bench: coarse {coarse[k] - trim_coarse:+d}, fine {fine[k] - trim_fine:+d}")
    for line in after_lines:
        print(f"after calibration: {line}")

    print(f"search_ns = {(fall - rise) * 1e9:.1f}")
    print(f"coarse_steps = {sum(step.name == 'coarse' for step in steps)}")
    print(f"fine_steps = {sum(step.name == 'fine' for step in steps)}")
    print(f"first_code_passes = {sum(first_pass)}")
    print(f"last_code_misses = {sum(last_miss)}")
    for name, value in after.items():
        print(f"{name}_after = {value}")

    if plot is not None:
        from rhotrim.plot_calibrate import plot_search
        plot_search(search, table, vddd, plot)
    return search


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", help="run folder, or the bench's folder for its first sample (default: $SIGNOFF_DIR)")
    parser.add_argument("--trim", help="the trim bench's run folder or bench folder, whose printed codes are compared")
    parser.add_argument("--plot", help="PNG of the codes and votes over the search")
    options = parser.parse_args(argv)
    folder = first_sample(options.folder) if options.folder else Path(os.environ["SIGNOFF_DIR"])
    trim = None
    if options.trim:
        trim = Path(options.trim)
        trim = trim if trim.is_file() else first_sample(trim) / "command.log"
        print(f"calibration run {folder}, trim run {trim.parent}")
    report(folder, trim, options.plot)


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        print(f"calibration post-processing failed: {error}", file=sys.stderr)
        sys.exit(1)
