"""Shift bench: trips after trim at the 4-bit targets, a quarter LSB below and above the 3-bit ones."""

import os
import resource
import sys
from pathlib import Path

from rhotrim.blocks import input_memory
from rhotrim.codes import TRIPS, VREF
from rhotrim.defaults import DEFAULT_CODES
from rhotrim.model import DECISION_NOISE, MIDPOINT_UNITS, SHIFTS, SLICES, Model, nominal_tap
from rhotrim.ngspice import Failed, Session
from rhotrim.trim import (BEFORE_BRACKET, BEFORE_STEPS, FIRST_EDGE, Harness, bisect_set, body_effect, bound_mv,
                          deck_text, inside_or_fail, search_in_icarus, vote_seed, worst_mv)

QUARTER_LSB = 0.002

# The trips at the picked codes are bisected around the model's prediction to 0.15 mV, so each is known
# within 0.075 mV. A prediction more than 2.3 mV off the transistors fails the run.
SHIFTED_BRACKET, SHIFTED_STEPS = 0.0024, 5

# A comparator decides on its input of about the last half nanosecond before its clock edge, over which
# the CAL input is averaged.
CAL_WINDOW = 0.5e-9

# The coarse reach is printed in sigmas of the trim budget's offset spread, which lies above the trim
# bench's measured 3.6 to 3.8 mV.
OFFSET_SIGMA = 4.8e-3


def shifted_trips(shift):
    return [trip + shift * QUARTER_LSB for trip in TRIPS]


class ShiftHarness(Harness):
    """The trim harness, reading the dividers' midpoints at its first conversion with the ladder taps,
    and each comparator's input while CAL is raised at a shifted target."""

    MIDPOINTS = [f"v(xdut.m{n})" for n in MIDPOINT_UNITS]
    SENSE = [f"v(xdut.xslice{k}.sense)" for k in range(1, SLICES + 1)]
    CLOCK = "v(xdut.clock_int)"

    def __init__(self, session, vdd, vddd):
        super().__init__(session, vdd, vddd)
        self.midpoints = None
        self.sensing = False

    def _saves(self):
        commands = super()._saves()
        if self.midpoints is None:
            commands[-1] += " " + " ".join(self.MIDPOINTS)
        if self.sensing:
            commands[-1] += " " + " ".join(self.SENSE + [self.CLOCK])
        return commands

    def cal_load(self, codes, shift):
        """Each comparator's input under CAL at the shifted target, less its midpoint with the switches open.

        The input is averaged over the last CAL_WINDOW before the internal clock's rising edge of the
        second conversion after a fresh operating point. The reset's kickback and the input follower's
        recovery from it leave the input off its midpoint, by the same amount from that conversion on.
        """
        if self.midpoints is None:
            raise Failed("the midpoints are read at the first conversion, before any CAL conversion")
        pins = self._set("vshift_down", self.vddd if shift < 0 else 0.0) + self._set("vshift_up", self.vddd if shift > 0 else 0.0)
        self.session.run(*pins)
        self.sensing = True
        try:
            self.restart(codes, True, TRIPS)
            self.next(TRIPS)
        finally:
            self.sensing = False
        self.session.run(f"meas tran decision when {self.CLOCK}={self.vdd / 2:.6g} rise=2")
        (decision,) = self.session.values(["decision"])
        if not self._pause(0) < decision < self._pause(1):
            raise Failed(f"the internal clock rose at {decision * 1e9:.3f} ns, not within the second conversion")
        self.session.run(*[f"meas tran sensed{k} avg {node} from={decision - CAL_WINDOW:.6g} to={decision:.6g}"
                           for k, node in enumerate(self.SENSE)])
        sensed = self.session.values([f"sensed{k}" for k in range(SLICES)])
        self.session.run(*self._set("vshift_down", 0.0), *self._set("vshift_up", 0.0))
        units = [nominal_tap(k) + min(shift, 0) for k in range(SLICES)]
        return [value - self.midpoints[unit] for value, unit in zip(sensed, units)]

    def _read(self):
        above = super()._read()
        if self.midpoints is None:
            self.midpoints = dict(zip(MIDPOINT_UNITS, self._probe(self.MIDPOINTS)))
        return above

    def midpoint_errors(self):
        """Each divider's midpoint against the middle of its two ladder taps."""
        return {n: value - (self.ladder[n] + self.ladder[n + 1]) / 2 for n, value in self.midpoints.items()}


def coarse_reach(model, slice_index, target):
    """How far an offset may push the slice's trip down and up before no code brings it back to target."""
    table = model.table()[slice_index]
    return target - table.min(), table.max() - target


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    body, _, _ = body_effect(folder, header, netlist, vdd, temperature)
    memory = input_memory(folder, header, netlist)
    print(f"body effect: h(0) = {body(0.0):.4f} V, gamma = {body.gamma:.4f} V^0.5, 2 phi = {2 * body.phi:.4f} V; "
          f"input memory {memory:.3f}")

    deck = folder / "trim.sp"
    deck.write_text(deck_text(Path.cwd(), header, netlist))
    session = Session(deck, folder)
    picked, after, predicted, halves, targets = {}, {}, {}, [], {}
    try:
        session.run("option noopiter")
        harness = ShiftHarness(session, vdd, vddd)

        # offsets at the default codes, and the taps and midpoints of the first conversion
        first = bisect_set(harness, DEFAULT_CODES, TRIPS, BEFORE_BRACKET, BEFORE_STEPS, memory)
        midpoints = harness.midpoint_errors()
        before = inside_or_fail(first, BEFORE_BRACKET)
        model = Model(body, harness.ladder, harness.string)
        model.fit_offsets(DEFAULT_CODES, before)
        print("offsets: " + ", ".join(f"{offset * 1e3:+.3f}" for offset in model.offsets) + " mV")

        # The search aims at what each comparator sees under CAL, as it does on silicon.
        for shift in (-1, 1):
            model.cal_load[shift] = harness.cal_load(DEFAULT_CODES, shift)
            print(f"comparator inputs under CAL, shift {SHIFTS[shift]}, against their midpoints: "
                  + ", ".join(f"{load * 1e3:+.3f}" for load in model.cal_load[shift]) + " mV")
        seed = vote_seed(os.environ.get("SIGNOFF_SEED", ""))
        print(f"search on the model with {DECISION_NOISE * 1e3:.3f} mV rms of noise on every decision, "
              f"votes drawn with seed {seed}")

        for shift in (-1, 1):
            name = SHIFTS[shift]
            result = search_in_icarus(model, folder / f"logic_{name}", DECISION_NOISE, seed, shift)["result"]
            codes = list(zip(result.coarse, result.fine))
            picked[shift] = codes
            predicted[shift] = model.trips(codes)
            targets[shift] = model.calibration_inputs(shift)
            found = bisect_set(harness, codes, predicted[shift], SHIFTED_BRACKET, SHIFTED_STEPS, memory)
            after[shift] = inside_or_fail(found, SHIFTED_BRACKET)
            ideal = shifted_trips(shift)
            for k, (coarse, fine) in enumerate(codes):
                half = model.fine_step(k, coarse, min(fine, 14)) / 2
                halves.append(half)
                flags = " first-code pass" * result.first_code_pass[k] + " last-code miss" * result.last_code_miss[k]
                print(f"shift {name} slice {k + 1}: coarse {coarse}, fine {fine}{flags}; trip "
                      f"{(after[shift][k] - VREF) * 1e3:+.3f} mV from VREF, {(after[shift][k] - ideal[k]) * 1e3:+.3f} mV "
                      f"from its target, model {(predicted[shift][k] - ideal[k]) * 1e3:+.3f} mV, half a fine step "
                      f"{half * 1e3:.3f} mV")
    finally:
        session.close()

    # coarse reach of the outer slices, whose shifted targets lie furthest out
    reaches = []
    for shift, k in ((-1, 0), (1, 0), (-1, SLICES - 1), (1, SLICES - 1)):
        down, up = coarse_reach(model, k, shifted_trips(shift)[k])
        reaches += [down, up]
        print(f"coarse reach of slice {k + 1} shifted {SHIFTS[shift]}: an offset of {-up * 1e3:+.2f} to "
              f"{down * 1e3:+.2f} mV is trimmed")

    worst_midpoint = max(midpoints, key=lambda n: abs(midpoints[n]))
    # The error is a bound: each trip lies within half the set's resolution of its bracket's middle.
    errors = [bound_mv(after[shift], shifted_trips(shift), found.resolution) for shift in (-1, 1)]
    model_errors = [worst_mv(after[shift], predicted[shift]) for shift in (-1, 1)]
    bisection = found.resolution / 2
    # The search aims at the ladder's own midpoints as the comparators see them under CAL, which sit off
    # the ideal shifted trips by the ladder's error and the CAL load, and keeps a code within about half a
    # fine step of its aim.
    terms = {"search_mv": max(worst_mv(predicted[shift], targets[shift]) for shift in (-1, 1)),
             "model_error_mv": max(model_errors), "bisection_mv": bisection * 1e3,
             "midpoint_mv": abs(midpoints[worst_midpoint]) * 1e3,
             "cal_load_mv": max(abs(load) for shift in (-1, 1) for load in model.cal_load[shift]) * 1e3,
             "ladder_mv": max(worst_mv([aim - load for aim, load in zip(targets[shift], model.cal_load[shift])],
                                       shifted_trips(shift)) for shift in (-1, 1))}

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice and Icarus took {usage.ru_utime + usage.ru_stime:.1f} CPU-seconds, "
          f"at most {usage.ru_maxrss / 1024:.0f} MB resident")
    print(f"worst midpoint: M{worst_midpoint}, between L{worst_midpoint} and L{worst_midpoint + 1}")
    print(f"conversions = {harness.conversions}")
    print(f"unresolved_decisions = {harness.unresolved}")
    print(f"retried_conversions = {harness.retries}")
    print(f"half_step_mv = {max(halves) * 1e3:.4f}")
    for name, value in terms.items():
        print(f"{name} = {value:.4f}")
    print(f"budget_mv = {sum(terms.values()):.4f}")
    print(f"reach_sigmas = {min(reaches) / OFFSET_SIGMA:.3f}")
    print(f"reach_mv = {min(reaches) * 1e3:.3f}")
    print(f"error_down_mv = {errors[0]:.4f}")
    print(f"error_up_mv = {errors[1]:.4f}")
    print(f"error_mv = {max(errors):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (Failed, KeyError, OSError, ValueError) as error:
        print(f"shift bench failed: {error}", file=sys.stderr)
        sys.exit(1)
