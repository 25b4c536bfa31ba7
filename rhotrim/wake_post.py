"""Wake-up figures of the wake bench: first correct code, trip settling, well forward bias."""

import os
import sys
from pathlib import Path

from rhotrim.codes import TRIPS, check, crossings, encoder_check, first_lasting, read_table, settle_time, value_at

SETTLING = {"pf": 0.005, "nt": 0.005, "l24": 0.0005, "f16": 0.001, "f0": 0.001}
SLICES = range(1, 8)
TRIP_BAND = 0.5e-3
SHORTEST_RECORD = 300e-9
SHORTEST_SETTLED = 100e-9
GAIN_WAIT = 5e-9
SMALLEST_STEP = 1e-3


def node(slice_number, name):
    return f"v(xdut.xcore.xslice{slice_number}.xcore.{name})"


def sampled(times, values, edges):
    return [value_at(times, values, edge) for edge in edges]


def input_step(times, source):
    """Time of the one step of the input source, at the middle of its edge."""
    first, last = source[0], source[-1]
    if abs(last - first) < SMALLEST_STEP:
        raise ValueError(f"the input steps by {(last - first) * 1e3:.3f} mV, at least 1 mV expected")
    found = crossings(times, source, (first + last) / 2, last > first)
    if len(found) != 1:
        raise ValueError(f"the input crosses the middle of its step {len(found)} times, once expected")
    return found[0]


def follower_gain(times, vin, shifts, before, after):
    """Mean gain from VIN to the input followers' outputs between two instants."""
    step = value_at(times, vin, after) - value_at(times, vin, before)
    if abs(step) < SMALLEST_STEP:
        raise ValueError(f"VIN moves by {step * 1e3:.3f} mV between the gain samples")
    gains = [(value_at(times, shift, after) - value_at(times, shift, before)) / step for shift in shifts]
    gain = sum(gains) / len(gains)
    if not 0.5 < gain < 1.05:
        raise ValueError(f"input follower gain {gain:.3f} is not that of a source follower")
    return gain


def trip_settle(edges, differences, gain, band=TRIP_BAND):
    """Last edge at which any slice's difference, referred to the input, lies outside band of its last value.

    differences holds one list per slice, sampled at edges. Returns the edge time and the slice.
    """
    worst = None
    for number, values in enumerate(differences):
        if len(values) != len(edges):
            raise ValueError(f"slice {number + 1} has {len(values)} samples for {len(edges)} edges")
        final = values[-1]
        outside = [i for i, value in enumerate(values) if abs(value - final) / gain > band]
        if outside and (worst is None or edges[outside[-1]] > worst[0]):
            worst = (edges[outside[-1]], number)
    if worst is None:
        raise ValueError("every trip lies within its band from the first edge, so no wake-up is in the record")
    return worst


def well_forward(times, sources, wells, start):
    """Worst forward bias of a follower's well against its source from start on, 0 when never forward.

    Returns the bias, its time and the follower's index.
    """
    worst = (0.0, start, None)
    for number, (source, well) in enumerate(zip(sources, wells)):
        if len(source) != len(times) or len(well) != len(times):
            raise ValueError(f"follower {number + 1} has a column of the wrong length")
        for time, high, low in zip(times, source, well):
            if time >= start and high - low > worst[0]:
                worst = (high - low, time, number)
    return worst


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    table = read_table(folder / "wake.txt")
    times = table["time"]

    # enable edge and the input step that ends the record
    enable = crossings(times, table["v(en)"], vddd / 2, True)
    if len(enable) != 1:
        raise ValueError(f"EN rises {len(enable)} times in the record, once expected")
    enable = enable[0]
    step = input_step(times, table["v(vin_source)"])
    if step - enable < SHORTEST_SETTLED:
        raise ValueError(f"the record before the input step is {(step - enable) * 1e9:.1f} ns long")
    # A shorter record serves the well bias and the first code alone.
    full = step - enable >= SHORTEST_RECORD
    edges = [edge for edge in crossings(times, table["v(clk)"], vddd / 2, True) if edge > enable]
    record = [edge for edge in edges if edge < step]
    after = [edge for edge in edges if edge >= step + GAIN_WAIT]
    if not record or not after:
        raise ValueError("the record needs clock edges both before and after the input step")

    # first lasting correct code, on THERM and on the logic's code
    results, _ = check(table, vdd, window="v(en)", window_level=vddd / 2)
    _, disagreeing = encoder_check(table, results, vddd)
    first = first_lasting(results, {start for start, *_ in disagreeing})
    if first is None or first == len(results) - 1:
        raise ValueError("no lasting correct code before the end of the record")

    # trips, referred to the input through the followers' own gain
    shifts = [table[node(k, "in_shift")] for k in SLICES]
    gain = follower_gain(times, table["v(vin)"], shifts, record[-1], after[-1])
    if full:
        differences = [
            [reference - signal for reference, signal in zip(sampled(times, table[node(k, "ref_shift")], record),
                                                              sampled(times, table[node(k, "in_shift")], record))]
            for k in SLICES
        ]
        settled, slowest = trip_settle(record, differences, gain)
        # trusted only when the trips then stay settled as long again
        if record[-1] - settled < max(settled - enable, SHORTEST_SETTLED):
            raise ValueError(f"slice {slowest + 1} settles {(settled - enable) * 1e9:.1f} ns after EN and stays settled "
                             f"for only {(record[-1] - settled) * 1e9:.1f} ns before the step")
        level = value_at(times, table["v(vin)"], record[-1])
        for number, values in zip(SLICES, differences):
            trip = level + values[-1] / gain
            print(f"follower_trip{number}_mv = {(trip - TRIPS[number - 1]) * 1e3:.3f}")
    else:
        print(f"trip settling not judged: the record is {(step - enable) * 1e9:.1f} ns, "
              f"at least {SHORTEST_RECORD * 1e9:.0f} ns needed")

    # reference followers' wells, from the enable edge on
    sources = [table[node(k, "ref_shift")] for k in SLICES]
    wells = [table[node(k, "well")] for k in SLICES]
    forward, forward_at, follower = well_forward(times, sources, wells, enable)

    # bias lines, ladder top and string ends, up to the input step
    kept = sum(1 for time in times if time < step)
    for name, band in SETTLING.items():
        settled_line = settle_time(times[:kept], table[f"v(xdut.xcore.{name})"][:kept], band)
        print(f"settle_{name}_ns = {(settled_line - enable) * 1e9:.2f}")
    print(f"follower_gain = {gain:.5f}")
    print(f"wrong_encoder_codes = {len(disagreeing)}")
    print(f"first_code_ns = {(results[first][1] - enable) * 1e9:.2f}")
    if full:
        print(f"trip_settle_slice = {slowest + 1}")
        print(f"trip_settle_ns = {(settled - enable) * 1e9:.2f}")
    if follower is not None:
        print(f"well_forward_slice = {follower + 1}")
        print(f"well_forward_at_ns = {(forward_at - enable) * 1e9:.2f}")
    print(f"well_forward_mv = {forward * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError, IndexError) as error:
        print(f"wake post-processing failed: {error}", file=sys.stderr)
        sys.exit(1)
