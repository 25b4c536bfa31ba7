"""Settling of the trips after a fine-code step of all seven slices, from the codestep deck's waveforms."""

import os
import sys
from pathlib import Path

from rhotrim.codes import crossings, read_table, value_at
from rhotrim.wake_post import follower_gain, input_step, node

SLICES = range(1, 8)
TRIP_BAND = 0.1e-3
GAIN_WAIT = 5e-9
CLOCK_TO_CODE = 1e-9
BEFORE_STEP = 1e-9
SMALLEST_MOVE = 1e-3


def code_edges(rises, code_times, latest=CLOCK_TO_CODE):
    """Rising clock edge that launched each code change, the last one at most latest before it."""
    edges = []
    for time in code_times:
        before = [rise for rise in rises if rise <= time]
        if not before or time - before[-1] > latest:
            raise ValueError(f"the code changes at {time * 1e9:.2f} ns, not just after a rising clock edge")
        edges.append(before[-1])
    return edges


def step_settle(times, differences, start, end, gain, band=TRIP_BAND):
    """Settling time after a code edge at start, and the slowest slice.

    differences holds one column per slice over times. A trip has settled once its difference,
    referred to the input, stays within band of its value at end. The instant is interpolated where
    the distance crosses the band. The value at end is trusted only when every trip then stays settled
    for at least as long as it took to settle.
    """
    inside = [i for i, time in enumerate(times) if start < time <= end]
    if len(inside) < 2:
        raise ValueError(f"fewer than two time points between {start * 1e9:.2f} and {end * 1e9:.2f} ns")
    settled, slowest = start, None
    for number, values in enumerate(differences):
        if len(values) != len(times):
            raise ValueError(f"slice {number + 1} has {len(values)} values for {len(times)} time points")
        final = value_at(times, values, end)
        excess = [abs(values[i] - final) / gain - band for i in inside]
        outside = [n for n, value in enumerate(excess) if value > 0]
        if not outside:
            continue
        last = outside[-1]
        if last + 1 == len(inside):
            raise ValueError(f"slice {number + 1} is still outside its band at {end * 1e9:.2f} ns")
        low, high = times[inside[last]], times[inside[last + 1]]
        instant = low + excess[last] / (excess[last] - excess[last + 1]) * (high - low)
        if instant > settled:
            settled, slowest = instant, number
    if slowest is None:
        raise ValueError(f"every trip lies within its band from {start * 1e9:.2f} ns on, so the code step moved nothing")
    if end - settled < settled - start:
        raise ValueError(f"slice {slowest + 1} settles {(settled - start) * 1e9:.1f} ns after {start * 1e9:.2f} ns "
                         f"and then stays settled for only {(end - settled) * 1e9:.1f} ns")
    return settled - start, slowest


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vddd = float(os.environ["SIGNOFF_VDDD"])
    table = read_table(folder / "codestep.txt")
    times = table["time"]

    # the two code edges and the input step that ends the record
    rises = crossings(times, table["v(clk)"], vddd / 2, True)
    up = crossings(times, table["v(fine_code)"], vddd / 2, True)
    down = crossings(times, table["v(fine_code)"], vddd / 2, False)
    if len(up) != 1 or len(down) != 1 or not up[0] < down[0]:
        raise ValueError(f"the fine codes rise {len(up)} and fall {len(down)} times, once each and up first expected")
    up_edge, down_edge = code_edges(rises, [up[0], down[0]])
    step = input_step(times, table["v(vin_source)"])
    if step - BEFORE_STEP <= down_edge or times[-1] - step < GAIN_WAIT:
        raise ValueError("the input must step after the second code step and at least 5 ns before the end")

    # trips referred to the input through the followers' own gain
    shifts = [table[node(k, "in_shift")] for k in SLICES]
    gain = follower_gain(times, table["v(vin)"], shifts, step - BEFORE_STEP, times[-1])
    differences = [[reference - signal for reference, signal in zip(table[node(k, "ref_shift")], table[node(k, "in_shift")])]
                   for k in SLICES]

    results = {
        "up": step_settle(times, differences, up_edge, down_edge, gain),
        "down": step_settle(times, differences, down_edge, step - BEFORE_STEP, gain),
    }

    # every trip must move by the fine range and come back
    for number, values in enumerate(differences):
        start = value_at(times, values, up_edge)
        moved = (value_at(times, values, down_edge) - start) / gain
        back = (value_at(times, values, step - BEFORE_STEP) - start) / gain
        print(f"fine_range{number + 1}_mv = {moved * 1e3:.3f}")
        if abs(moved) < SMALLEST_MOVE:
            raise ValueError(f"slice {number + 1}'s trip moves by {moved * 1e3:.3f} mV over the whole fine range")
        if abs(back) > abs(moved) / 2:
            raise ValueError(f"slice {number + 1}'s trip ends {back * 1e3:.3f} mV from where it started")

    print(f"follower_gain = {gain:.5f}")
    for name, (time, slowest) in results.items():
        print(f"settle_{name}_ns = {time * 1e9:.2f}")
        print(f"settle_{name}_slice = {slowest + 1}")
    print(f"settle_ns = {max(time for time, _ in results.values()) * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError, IndexError) as error:
        print(f"codestep post-processing failed: {error}", file=sys.stderr)
        sys.exit(1)
