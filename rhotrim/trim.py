"""Trim bench: trips at the default codes, the search on the model, and trips at the codes it picks."""

import argparse
import os
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from rhotrim import logic
from rhotrim.bisect import bisect_trips
from rhotrim.blocks import CELLS, input_memory, well_sweep
from rhotrim.codes import PERIOD, TRIPS, VREF
from rhotrim.defaults import DEFAULT_CODES
from rhotrim.dies import Die
from rhotrim.model import DECISION_NOISE, LADDER_TAPS, SLICES, STRING_TAPS, Model
from rhotrim.ngspice import Failed, Session, inline, subcircuits
from rhotrim.search import search

FIRST_EDGE = 1e-9
RECORD = 2e-6

# A trip is taken at the middle of its last bracket. The set before trim only fits the offsets, which
# are reported and feed the model, so it ends at 0.5 mV. trimtemp's set after trim ends at 0.25 mV, so
# its trips are known within 0.125 mV against its 4 mV limit.
BEFORE_BRACKET, BEFORE_STEPS = 0.016, 6
AFTER_BRACKET, AFTER_STEPS = 0.008, 6

# After a trim at the corner's own temperature the set is centred on the model's predicted trips and
# bisected with the input memory taken out, as the model bench does. It ends at 0.375 mV, so a trip is
# known within 0.19 mV, and a trip beyond 2.6 mV of its prediction fails the run. Before the memory was
# taken out of both sets the predictions came within 1.4 mV over every corner and sample.
PREDICTED_BRACKET, PREDICTED_STEPS = 0.003, 4

# seed of the decision noise in a run without mismatch; a mismatch sample draws with its own seed
NOMINAL_SEED = 0

# conversions made again after ngspice stalled, within the 20 of a run
RETRIES = 3

# Trapezoidal integration takes a fifth fewer Newton iterations a conversion than the sign-off's gear.
# One trip set at the default codes, bisected to 8 uV under both, differed by at most 31 uV at
# ss_cold and not at all at ff_hot. A conversion made again after a stall uses gear.
METHOD, FALLBACK = "trap", "gear"


def resolution_of(bracket, steps):
    """Width of the last bracket of a bisection that halves +-bracket steps times."""
    return 2 * bracket / 2 ** steps


def deck_text(root, header, netlist):
    cells = Path(os.environ["PDK_ROOT"]) / CELLS
    ports = []
    for k in range(1, 8):
        ports += [f"coarse{k}_{b}" for b in range(4)] + [f"fine{k}_{b}" for b in range(4)]
    cores = inline(Path(root) / "spice/rhotrim_analog.spice", subcircuits(netlist))
    lines = ["* rhotrim trim harness", f".include {header}", f".include {netlist}", f".include {cells}",
             cores,
             "vvdda VDDA 0 {vdd}", "vvdd_logic VDDD 0 {vddd}", "vvref vref_source 0 0.2", "rvref vref_source VREF 20", "",
             f"vclk clk_source 0 pulse(0 {{vddd}} {FIRST_EDGE} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})",
             "xclk_inv1 clk_mid clk_source VDDD 0 sg13g2_inv_2", "xclk_inv2 CLK clk_mid VDDD 0 sg13g2_inv_4", "",
             "xtie_hi EN VDDD 0 sg13g2_tiehi", "vcal cal_source 0 0", "xcal_buf CAL cal_source VDDD 0 sg13g2_buf_1", "",
             "* Code and SHIFT bits change only at a restart, so a source and 200 Ohm stand for the retention",
             "* register.",
             "* Kit buffers here would add a quarter to the devices of every step."]
    for port in ["shift_down", "shift_up"] + ports:
        lines += [f"v{port} {port}_source 0 0", f"r{port} {port}_source {port} 200"]
    for k in range(1, 8):
        lines += [f"vin{k} in{k}_source 0 {TRIPS[k - 1]}", f"rin{k} in{k}_source VIN{k} 1k"]
    therm = " ".join(f"THERM{k}" for k in range(7))
    lines += ["", "xdut VDDA 0 VDDD VREF " + " ".join(f"VIN{k}" for k in range(1, 8)) + " CLK EN CAL shift_down shift_up "
              + " ".join(ports) + f" {therm} rhotrim_core"]
    lines += [f"xload{k} load{k} THERM{k} VDDD 0 sg13g2_inv_1" for k in range(7)]
    lines += [".end"]
    return "\n".join(lines) + "\n"


def body_effect(folder, header, netlist, vdd, temperature):
    """h(u) of the reference follower at the given temperature, with PF and F8 of the sweep deck."""
    body, pf, (centre,) = well_sweep(folder, header, netlist, vdd, temperature, ["v(f8)"])
    return body, pf, centre


def read_decisions(volts, vdd):
    """Decisions from the THERM levels at the capture edge, and the slices still between the rails.

    ngspice has no noise, so an input within microvolts of a trip can leave a latch undecided at the
    capture edge. Its input then lies on the trip to far better than the bisection's resolution, so it
    is taken by its side of half the supply and counted.
    """
    if not volts or not all(-0.1 * vdd < level < 1.1 * vdd for level in volts):
        raise Failed(f"decision levels {volts} lie outside the supply")
    above = [level > vdd / 2 for level in volts]
    unresolved = [k for k, level in enumerate(volts) if 0.1 * vdd < level < 0.9 * vdd]
    return above, unresolved


def next_or_restart(harness, codes, inputs, settled):
    """Decisions of the next conversion at inputs, and the inputs that it took.

    A latch held on its balance point can stall ngspice's time step. The conversion is then made again
    from a fresh operating point at `settled`, whose other history moves the trip off that point, and
    the rest of the set runs under gear.
    """
    try:
        return harness.next(inputs), inputs
    except Failed as error:
        if "timestep too small" not in str(error).lower() or harness.retries >= RETRIES:
            raise
        harness.retries += 1
        harness.conversions += 1
        print(f"conversion {harness.conversions} stopped with a time step too small, made again after a restart "
              f"under {FALLBACK}")
        return harness.restart(codes, False, settled, FALLBACK), settled


class Harness:
    """Conversions on the core, one at a time.

    A restart applies new codes and solves a fresh operating point, so the references and
    wells start exactly settled; the first conversion follows 1 ns later. Between restarts the
    transient is paused just before each falling clock edge, the inputs are changed, and it
    resumes to the next conversion.
    """

    SAVED = [f"v(therm{k})" for k in range(SLICES)] + ["v(xdut.nt)", "v(xdut.pf)"]
    # L12 is VREF itself, which is a port of the core
    LADDER = [f"v(xdut.l{n})" if n != 12 else "v(vref)" for n in range(LADDER_TAPS)]
    STRING = [f"v(xdut.f{n})" for n in range(STRING_TAPS)]

    def __init__(self, session, vdd, vddd):
        self.session, self.vdd, self.vddd = session, vdd, vddd
        self.levels = {}
        self.conversion = 0
        self.conversions = 0
        self.unresolved = 0
        self.retries = 0
        self.temperature = None
        self.method = None
        self.pf = None
        self.ladder = self.string = None

    def _set(self, source, value):
        if self.levels.get(source) != value:
            self.levels[source] = value
            return [f"alter {source} dc={value:.6g}"]
        return []

    def _codes(self, codes):
        commands = []
        for k, (coarse, fine) in enumerate(codes, 1):
            for b in range(4):
                commands += self._set(f"vcoarse{k}_{b}", self.vddd if coarse >> b & 1 else 0.0)
                commands += self._set(f"vfine{k}_{b}", self.vddd if fine >> b & 1 else 0.0)
        return commands

    def _inputs(self, inputs):
        commands = []
        for k, level in enumerate(inputs, 1):
            commands += self._set(f"vin{k}", level)
        return commands

    def _saves(self):
        # `delete all` drops the save list too, and without one ngspice keeps every node of the core
        taps = self.LADDER + self.STRING if self.ladder is None else []
        return ["delete all", "save " + " ".join(self.SAVED + taps)]

    def _probe(self, expressions):
        self.session.run("let last = length(time) - 1",
                         *[f"let probe{i} = {expression}[last]" for i, expression in enumerate(expressions)])
        return self.session.values([f"probe{i}" for i in range(len(expressions))])

    def _read(self):
        """Decisions of the conversion that the transient has just paused in."""
        self.conversions += 1
        *decisions, nt, pf, now = self._probe(self.SAVED + ["time"])
        if abs(now - self._pause(self.conversion)) > 0.2e-9:
            raise Failed(f"the transient paused at {now * 1e9:.3f} ns, not at conversion {self.conversion}")
        if nt < 0.2 or self.vdd - pf < 0.2:
            raise Failed(f"the macro is unbiased (NT {nt:.3f} V, PF {pf:.3f} V)")
        self.pf = pf
        if self.ladder is None:
            taps = self._probe(self.LADDER + self.STRING)
            self.ladder, self.string = taps[:LADDER_TAPS], taps[LADDER_TAPS:]
        above, unresolved = read_decisions(decisions, self.vdd)
        for k in unresolved:
            self.unresolved += 1
            print(f"slice {k + 1} unresolved at {decisions[k]:.3f} V in conversion {self.conversions}, "
                  f"taken as {'high' if above[k] else 'low'}")
        return above

    @staticmethod
    def _pause(conversion):
        # rising edges at 1 ns + n periods, falling edges half a period later
        return FIRST_EDGE + conversion * PERIOD + PERIOD / 2 - 0.1e-9

    def restart(self, codes, cal, inputs, method=METHOD):
        self.conversion = 0
        commands = self._codes(codes) + self._set("vcal", self.vddd if cal else 0.0) + self._inputs(inputs)
        if method != self.method:
            commands.append(f"option method={method}")
            self.method = method
        # old plots are freed, because every restart adds one
        text = self.session.run(*commands, "destroy all", *self._saves(), f"stop when time > {self._pause(0):.6g}",
                                f"tran 20p {RECORD:.6g} 0 0.5n")
        if self.temperature is not None and f"TEMP = {self.temperature:.6f}" not in text:
            raise Failed(f"the transient did not run at {self.temperature} C")
        return self._read()

    def next(self, inputs):
        self.conversion += 1
        self.session.run(*self._inputs(inputs), *self._saves(), f"stop when time > {self._pause(self.conversion):.6g}",
                         "resume")
        return self._read()

    def set_temperature(self, temperature):
        self.session.run(f"option temp={temperature}")
        self.temperature = temperature

    def trips(self, codes, centre, bracket, steps):
        """Bisect the seven trips around centre (list) within +-bracket, one conversion a step."""
        started = []

        def decide(inputs):
            if not started:
                started.append(True)
                return self.restart(codes, False, inputs)
            return next_or_restart(self, codes, inputs, inputs)[0]

        found, held = bisect_trips(decide, [c - bracket for c in centre], [c + bracket for c in centre], steps,
                                   check_ends=False)
        if not all(held):
            missing = [k + 1 for k, ok in enumerate(held) if not ok]
            resolution = resolution_of(bracket, steps)
            raise Failed(f"trips of slices {missing} ended within {resolution * 1e3:.3f} mV of the edge of their "
                         f"+-{bracket * 1e3:.0f} mV bracket")
        return found


@dataclass
class Bisected:
    trips: list
    inside: list
    resolution: float


def bisect_set(harness, codes, centre, bracket, steps, memory):
    """Bisect seven trips at once around centre within +-bracket.

    A decision still sees `memory` of the input before it, so each input after the first is set
    beyond the middle of its bracket by that share of its move, and the decision is taken on the
    middle itself. The first conversion after a restart starts settled.
    """
    low = [c - bracket for c in centre]
    high = [c + bracket for c in centre]
    previous = None
    for _ in range(steps):
        middle = [(a + b) / 2 for a, b in zip(low, high)]
        if previous is None:
            inputs = middle
            above = harness.restart(codes, False, inputs)
        else:
            shifted = [m + memory / (1 - memory) * (m - p) for m, p in zip(middle, previous)]
            # after a restart the conversion starts settled, so it is taken on the middle itself
            above, inputs = next_or_restart(harness, codes, shifted, middle)
        previous = inputs
        high = [m if up else b for b, m, up in zip(high, middle, above)]
        low = [a if up else m for a, m, up in zip(low, middle, above)]
    resolution = resolution_of(bracket, steps)
    found = [float((a + b) / 2) for a, b in zip(low, high)]
    inside = [bool(c - bracket + resolution < trip < c + bracket - resolution) for trip, c in zip(found, centre)]
    return Bisected(found, inside, resolution)


def inside_or_fail(found, bracket):
    """Trips of a bisected set, failing where one ended within a resolution of its bracket's edge."""
    if not all(found.inside):
        missing = [k + 1 for k, inside in enumerate(found.inside) if not inside]
        raise Failed(f"trips of slices {missing} ended within {found.resolution * 1e3:.3f} mV of the edge of their "
                     f"+-{bracket * 1e3:.1f} mV bracket")
    return found.trips


def report(name, trips, predicted=None):
    for k, trip in enumerate(trips):
        line = f"{name} slice {k + 1}: {(trip - VREF) * 1e3:+.3f} mV from VREF, {(trip - TRIPS[k]) * 1e3:+.3f} mV from ideal"
        if predicted is not None:
            line += f", model {(predicted[k] - TRIPS[k]) * 1e3:+.3f} mV from ideal"
        print(line)


def search_in_icarus(model, folder, noise, seed, shift=0):
    """Codes that rhotrim_logic picks in Icarus on the model, checked against the Python search.

    ngspice's devices are silent in a transient, so the model's decisions get the noise of the
    transistors' input instead. The search then keeps the nearer of the two codes around a crossing,
    as on silicon, where votes without noise would tie and leave the lower one.
    """
    before, started = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
    try:
        result = logic.search_in_icarus(model, folder, noise, seed, shift)
    except logic.Failed as error:
        raise Failed(f"search in Icarus: {error}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    # the same seeded votes as the die in Icarus
    die = Die("trim", model, model.calibration_inputs(shift), noise, seed)
    reference = search(die.votes, SLICES)
    found = (result.coarse, result.fine, result.first_code_pass, result.last_code_miss)
    if found != (reference.coarse, reference.fine, reference.first_code_pass, reference.last_code_miss):
        raise Failed(f"the logic in Icarus picked coarse {result.coarse} and fine {result.fine}, "
                     f"the Python search coarse {reference.coarse} and fine {reference.fine}")
    print(f"search in Icarus: {time.monotonic() - started:.1f} s, {cpu:.1f} CPU-seconds, "
          f"the same codes and flags as the Python search")
    return {"result": result, "cpu": cpu}


def vote_seed(sample_seed):
    """Seed of the model's decision noise: the sample's own mismatch seed, or NOMINAL_SEED without mismatch."""
    if sample_seed.strip() == "":
        return NOMINAL_SEED
    return int(sample_seed)


def worst_mv(values, references):
    return max(abs(value - reference) for value, reference in zip(values, references)) * 1e3


def bound_mv(values, references, resolution):
    """Worst distance of bisected trips from their references, as a bound: each trip lies within half a
    resolution of the middle of its last bracket."""
    return worst_mv(values, references) + resolution / 2 * 1e3


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--calibrate-at", type=float, help="temperature of the fit and search in C; trips at the corner's own")
    options = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    calibration = temperature if options.calibrate_at is None else options.calibrate_at

    # body effect at the calibration temperature
    body, sweep_pf, sweep_f8 = body_effect(folder, header, netlist, vdd, calibration)
    print(f"body effect at {calibration:g} C: h(0) = {body(0.0):.4f} V, gamma = {body.gamma:.4f} V^0.5, "
          f"2 phi = {2 * body.phi:.4f} V, h'(0) = {body.slope(0.0):.4f}, fit within {body.residual * 1e6:.1f} uV")

    # The trim at the corner's own temperature bisects with the input memory taken out. trimtemp keeps the
    # plain bisection, since its sets run at two temperatures and the memory is measured at one.
    memory = None
    if options.calibrate_at is None:
        memory = input_memory(folder, header, netlist)
        print(f"input memory: a decision sees {memory:.3f} of the step from the input before it")

    deck = folder / "trim.sp"
    deck.write_text(deck_text(Path.cwd(), header, netlist))
    session = Session(deck, folder)
    try:
        # Plain Newton never reaches the core's operating point, so go straight to gmin stepping.
        session.run("option noopiter")
        harness = Harness(session, vdd, float(os.environ["SIGNOFF_VDDD"]))
        if options.calibrate_at is not None:
            harness.set_temperature(calibration)

        # trips at the default codes, and this sample's taps from the first conversion
        if memory is None:
            before = harness.trips(DEFAULT_CODES, TRIPS, BEFORE_BRACKET, BEFORE_STEPS)
        else:
            before = inside_or_fail(bisect_set(harness, DEFAULT_CODES, TRIPS, BEFORE_BRACKET, BEFORE_STEPS, memory),
                                    BEFORE_BRACKET)
        report("before trim", before)
        print(f"PF {harness.pf:.4f} V in the core, {sweep_pf:.4f} V in the well sweep; "
              f"F8 {harness.string[8]:.4f} V in the core, {sweep_f8:.4f} V in the well sweep")
        print("ladder taps L0, L12, L24: " + ", ".join(f"{harness.ladder[n]:.5f}" for n in (0, 12, 24))
              + " V; string taps F0, F8, F16: " + ", ".join(f"{harness.string[n]:.5f}" for n in (0, 8, 16)) + " V")

        # model of this sample, and the logic's search on it in Icarus
        model = Model(body, harness.ladder, harness.string)
        model.fit_offsets(DEFAULT_CODES, before)
        seed = vote_seed(os.environ["SIGNOFF_SEED"])
        print(f"search on the model with {DECISION_NOISE * 1e3:.3f} mV rms of noise on every decision, "
              f"votes drawn with seed {seed}")
        icarus = search_in_icarus(model, folder / "logic", DECISION_NOISE, seed)
        result = icarus["result"]
        codes = list(zip(result.coarse, result.fine))
        predicted = model.trips(codes)
        for k, (coarse, fine) in enumerate(codes):
            flags = " first-code pass" * result.first_code_pass[k] + " last-code miss" * result.last_code_miss[k]
            print(f"codes slice {k + 1}: coarse {coarse}, fine {fine}{flags}; offset {model.offsets[k] * 1e3:+.3f} mV, "
                  f"coarse gain {model.coarse_gain(k, coarse, fine):.4f}, "
                  f"fine step {model.fine_step(k, coarse, min(fine, 14)) * 1e3:.3f} mV")

        if options.calibrate_at is None:
            after = inside_or_fail(bisect_set(harness, codes, predicted, PREDICTED_BRACKET, PREDICTED_STEPS, memory),
                                   PREDICTED_BRACKET)
            after_resolution = resolution_of(PREDICTED_BRACKET, PREDICTED_STEPS)
        else:
            harness.set_temperature(temperature)
            after = harness.trips(codes, TRIPS, AFTER_BRACKET, AFTER_STEPS)
            after_resolution = resolution_of(AFTER_BRACKET, AFTER_STEPS)
        report("after trim", after, predicted)
    finally:
        session.close()

    # With --calibrate-at the offsets and the model are those of the calibration temperature, so
    # offset_mv is taken there and model_error_mv includes the drift to the corner's temperature.
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice took {usage.ru_utime + usage.ru_stime - icarus['cpu']:.1f} CPU-seconds, "
          f"at most {usage.ru_maxrss / 1024:.0f} MB resident")
    print(f"conversions = {harness.conversions}")
    print(f"unresolved_decisions = {harness.unresolved}")
    print(f"retried_conversions = {harness.retries}")
    if memory is not None:
        print(f"memory_decision = {memory:.4f}")
    # Each figure is a bound: the worst trip's distance from the middle of its last bracket plus half the
    # set's resolution.
    print(f"offset_mv = {bound_mv(before, TRIPS, resolution_of(BEFORE_BRACKET, BEFORE_STEPS)):.4f}")
    print(f"error_mv = {bound_mv(after, TRIPS, after_resolution):.4f}")
    print(f"model_error_mv = {bound_mv(after, predicted, after_resolution):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (Failed, KeyError, OSError, ValueError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
