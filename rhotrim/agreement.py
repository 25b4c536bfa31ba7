"""Model bench: the model's trip against the transistors' over the whole trim range."""

import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

from rhotrim.blocks import MEMORY_FIGURES, SETTLE_TIME, input_settling, reference_sweep
from rhotrim.codes import VREF
from rhotrim.defaults import DEFAULT_CODES
from rhotrim.model import SLICES, Model
from rhotrim.ngspice import Failed, Session
from rhotrim.trim import BEFORE_BRACKET, BEFORE_STEPS, Harness, bisect_set, deck_text

# Offsets are fitted from one set at the default codes, centred on the model without offsets. It spans
# the trim bench's first set, because a mismatched die's offsets reach 9 mV. One step more than that set
# ends it at 0.25 mV, since half its resolution goes into the agreement bound of every code point.
OFFSET_BRACKET, OFFSET_STEPS = BEFORE_BRACKET, BEFORE_STEPS + 1

# Code points are bisected around the model's prediction. A trip that ends next to an edge lies at
# least the bracket less one resolution from the prediction, 1.125 mV here, which fails the 1 mV row.
POINT_BRACKET, POINT_STEPS = 0.0015, 3

COARSE = [coarse for coarse, _ in DEFAULT_CODES]


def _point_sets():
    """Three sets of seven code points: fine 0..6, fine 9..15, and both ends and the centre of coarse.

    The fine codes of the first two sets stay at each slice's default coarse code and avoid its
    default fine code, so that each slice spans at least 5 fine codes at one coarse code.
    """
    low = [0, 1, 3, 2, 4, 6, 5]
    high = [15, 14, 13, 12, 11, 10, 9]
    # The upper fine codes go first: a slip in the fine bits shows most there, and the bench stops at the
    # first set with a trip beyond its bracket.
    return [
        ("fine 9..15", [(COARSE[k], high[k]) for k in range(SLICES)]),
        ("fine 0..6", [(COARSE[k], low[k]) for k in range(SLICES)]),
        ("coarse 0, 6, 12", [(0, 0), (0, 15), (6, 7), (6, 8), (12, 8), (12, 0), (12, 15)]),
    ]


POINT_SETS = _point_sets()


def fine_steps(points):
    """Fine step of each slice over the widest span of fine codes measured at one coarse code.

    points maps (slice, coarse, fine) to a trip. Returns, per slice, (step, first fine, last fine).
    """
    steps = {}
    for k in range(SLICES):
        for coarse in {c for (slice_index, c, _) in points if slice_index == k}:
            fines = sorted(f for (slice_index, c, f) in points if slice_index == k and c == coarse)
            if len(fines) < 2:
                continue
            first, last = fines[0], fines[-1]
            step = (points[(k, coarse, last)] - points[(k, coarse, first)]) / (last - first)
            if k not in steps or last - first > steps[k][2] - steps[k][1]:
                steps[k] = (step, first, last)
    return steps


def worst_index(values):
    """Index of the largest magnitude, the first of equals."""
    if not values:
        raise ValueError("no values to pick the worst from")
    return max(range(len(values)), key=lambda i: (abs(values[i]), -i))


def agreement_bound(differences, resolution, offset_resolution):
    """Worst |model - transistors| that the bisected brackets allow.

    differences are the model's trips less the middles of the transistors' brackets. A transistor trip
    lies within half its set's resolution of the middle, and the model's offset, fitted on another set,
    within half of that set's.
    """
    return abs(differences[worst_index(differences)]) + (resolution + offset_resolution) / 2


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # block simulations at this corner
    body, ladder, string = reference_sweep(folder, header, netlist, vdd, temperature)
    memory, *settling = input_settling(folder, header, netlist, [SETTLE_TIME, *MEMORY_FIGURES.values()])
    print(f"body effect: h(0) = {body(0.0):.4f} V, gamma = {body.gamma:.4f} V^0.5, 2 phi = {2 * body.phi:.4f} V, "
          f"h'(0) = {body.slope(0.0):.4f}, fit within {body.residual * 1e6:.1f} uV")
    print(f"input memory: a decision sees {memory:.3f} of the step from the input before it; "
          + ", ".join(f"{share:.3f} is missing {delay * 1e9:g} ns after it"
                      for share, delay in zip(settling, MEMORY_FIGURES.values())))

    deck = folder / "model.sp"
    deck.write_text(deck_text(Path.cwd(), header, netlist))
    session = Session(deck, folder)
    try:
        session.run("option noopiter")
        harness = Harness(session, vdd, float(os.environ["SIGNOFF_VDDD"]))

        # offsets at the default codes, the model taken on the taps of the well sweep's reference environment
        sweep_model = Model(body, ladder, string)
        offset_set = bisect_set(harness, DEFAULT_CODES, sweep_model.trips(DEFAULT_CODES), OFFSET_BRACKET,
                                OFFSET_STEPS, memory)
        if not all(offset_set.inside):
            missing = [k + 1 for k, inside in enumerate(offset_set.inside) if not inside]
            raise Failed(f"at the default codes the trips of slices {missing} lie beyond "
                         f"+-{OFFSET_BRACKET * 1e3:.1f} mV of the model without offsets")
        model = Model(body, harness.ladder, harness.string, memory=memory)
        model.fit_offsets(DEFAULT_CODES, offset_set.trips)
        print("offsets at the default codes: " + ", ".join(f"{offset * 1e3:+.3f}" for offset in model.offsets)
              + f" mV, each within {offset_set.resolution / 2 * 1e3:.3f} mV")

        points = {(k, c, f): trip for k, ((c, f), trip) in enumerate(zip(DEFAULT_CODES, offset_set.trips))}
        differences, beyond, record = [], [], []
        for name, codes in POINT_SETS:
            predicted = model.trips(codes)
            found = bisect_set(harness, codes, predicted, POINT_BRACKET, POINT_STEPS, memory)
            for k, ((coarse, fine), model_trip, trip, inside) in enumerate(zip(codes, predicted, found.trips,
                                                                               found.inside)):
                record.append({"slice": k + 1, "coarse": coarse, "fine": fine, "model": float(model_trip),
                               "transistors": float(trip) if inside else None, "inside": bool(inside)})
                label = f"{name}, slice {k + 1} coarse {coarse:2d} fine {fine:2d}: model {(model_trip - VREF) * 1e3:+8.3f} mV"
                if inside:
                    points[(k, coarse, fine)] = trip
                    differences.append(model_trip - trip)
                    print(f"{label}, transistors {(trip - VREF) * 1e3:+8.3f} mV from VREF, "
                          f"model less transistors {(model_trip - trip) * 1e3:+.3f} mV")
                else:
                    side = "above" if trip > model_trip else "below"
                    beyond.append(k)
                    print(f"{label}, transistors {side} the bracket, at least "
                          f"{(POINT_BRACKET - found.resolution) * 1e3:.3f} mV from the model")
            # The row has failed once a trip lies beyond its bracket, so the sets left are not run.
            if beyond:
                left = [set_name for set_name, _ in POINT_SETS[len(record) // SLICES:]]
                if left:
                    print(f"sets not run after a trip beyond its bracket: {', '.join(left)}")
                break
    finally:
        session.close()

    # fine step and range on the transistors
    steps = fine_steps(points)
    for k, (step, first, last) in sorted(steps.items()):
        modelled = (model.trip(k, COARSE[k], last) - model.trip(k, COARSE[k], first)) / (last - first)
        print(f"fine step of slice {k + 1} at coarse {COARSE[k]}, fine {first} to {last}: transistors "
              f"{step * 1e3:.3f} mV, model {modelled * 1e3:.3f} mV")
    model_steps = np.diff(model.table(), axis=2)
    print(f"model fine step over every slice and code: {model_steps.min() * 1e3:.3f} to {model_steps.max() * 1e3:.3f} mV")
    range_codes = [(0, 15)] if (0, COARSE[0], 0) in points and (0, COARSE[0], 15) in points else []
    for first, last in range_codes:
        span = points[(0, COARSE[0], last)] - points[(0, COARSE[0], first)]
        print(f"fine range of slice 1 at coarse {COARSE[0]}: transistors {span * 1e3:.3f} mV, model "
              f"{(model.trip(0, COARSE[0], last) - model.trip(0, COARSE[0], first)) * 1e3:.3f} mV")

    curves = model.table()[np.arange(SLICES), COARSE, :] + np.asarray(model.offsets)[:, None]
    (folder / "points.json").write_text(json.dumps({
        "corner": os.environ.get("SIGNOFF_CORNER"), "resolution": found.resolution,
        "offset_resolution": offset_set.resolution, "offset_set": [
            {"slice": k + 1, "coarse": c, "fine": f, "transistors": float(trip)}
            for k, ((c, f), trip) in enumerate(zip(DEFAULT_CODES, offset_set.trips))],
        "points": record, "default_coarse_curves": curves.tolist()}, indent=1) + "\n")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice took {usage.ru_utime + usage.ru_stime:.1f} CPU-seconds, at most {usage.ru_maxrss / 1024:.0f} MB resident")
    print(f"conversions = {harness.conversions}")
    print(f"unresolved_decisions = {harness.unresolved}")
    print(f"retried_conversions = {harness.retries}")
    print(f"memory_decision = {memory:.4f}")
    for name, share in zip(MEMORY_FIGURES, settling):
        print(f"{name} = {share:.4f}")
    print(f"resolution_mv = {found.resolution * 1e3:.4f}")
    if steps:
        values = [step for step, _, _ in steps.values()]
        print(f"fine_step_max_mv = {max(values) * 1e3:.4f}")
        print(f"fine_step_min_mv = {min(values) * 1e3:.4f}")
    for first, last in range_codes:
        print(f"fine_range_mv = {(points[(0, COARSE[0], last)] - points[(0, COARSE[0], first)]) * 1e3:.4f}")
    if beyond:
        print(f"slices {sorted({k + 1 for k in beyond})} ended at a bracket edge: agreement_mv is only a lower bound")
        print(f"agreement_mv = {(POINT_BRACKET - found.resolution) * 1e3:.4f}")
    else:
        worst = differences[worst_index(differences)]
        print(f"worst model less transistors {worst * 1e3:+.4f} mV between the middles of the brackets; each "
              f"transistor trip lies within {found.resolution / 2 * 1e3:.4f} mV of its middle, and each offset "
              f"within {offset_set.resolution / 2 * 1e3:.4f} mV")
        print(f"agreement_mv = {agreement_bound(differences, found.resolution, offset_set.resolution) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (Failed, KeyError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
