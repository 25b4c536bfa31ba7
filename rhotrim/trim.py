"""Trim bench: trips of the seven slices before trim, the calibration search, and trips after it.

Runs one ngspice session on the whole core with a separate input for each slice. Every
step starts from a fresh operating point with the step's codes and inputs, then converts
twice, and the second decision counts, so the latch starts each step from a decision of its
own. Transient noise is absent in ngspice, so every one of the 16 votes of a search step is
that decision.
"""

import argparse
import os
import sys
from pathlib import Path

from rhotrim.bisect import bisect_trips
from rhotrim.codes import TRIPS, VREF
from rhotrim.defaults import DEFAULT_CODES
from rhotrim.ngspice import Failed, Session
from rhotrim.search import FINE_MAX, VOTES, search

SLICES = 7
PERIOD = 5e-9
FIRST_EDGE = 1e-9
RECORD = 2e-6


def deck_text(root, header, netlist):
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    ports = []
    for k in range(1, 8):
        ports += [f"coarse{k}_{b}" for b in range(4)] + [f"fine{k}_{b}" for b in range(4)]
    lines = ["* rhotrim trim harness", f".include {header}", f".include {netlist}", f".include {cells}",
             f".include {root}/spice/rhotrim_analog.spice", "",
             "vvdda VDDA 0 {vdd}", "vvdd_logic VDDD 0 {vdd}", "vvref vref_source 0 0.2", "rvref vref_source VREF 20", "",
             f"vclk clk_source 0 pulse(0 {{vdd}} {FIRST_EDGE} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})",
             "xclk_inv1 clk_mid clk_source VDDD 0 sg13g2_inv_2", "xclk_inv2 CLK clk_mid VDDD 0 sg13g2_inv_4", "",
             "xtie_hi EN VDDD 0 sg13g2_tiehi", "vcal cal_source 0 0", "xcal_buf CAL cal_source VDDD 0 sg13g2_buf_1", "",
             "* Code bits change only at a restart, so a source and 200 Ohm stand for the retention register.",
             "* Kit buffers here would add a quarter to the devices of every step."]
    for port in ports:
        lines += [f"v{port} {port}_source 0 0", f"r{port} {port}_source {port} 200"]
    for k in range(1, 8):
        lines += [f"vin{k} in{k}_source 0 {TRIPS[k - 1]}", f"rin{k} in{k}_source VIN{k} 1k"]
    therm = " ".join(f"THERM{k}" for k in range(7))
    lines += ["", "xdut VDDA 0 VREF " + " ".join(f"VIN{k}" for k in range(1, 8)) + " CLK EN CAL "
              + " ".join(ports) + f" {therm} rhotrim_core"]
    lines += [f"xload{k} load{k} THERM{k} VDDD 0 sg13g2_inv_1" for k in range(7)]
    lines += [".end"]
    return "\n".join(lines) + "\n"


class Harness:
    """Conversions on the core, one at a time.

    A restart applies new codes and solves a fresh operating point, so the references and
    wells start exactly settled; the first conversion follows 1 ns later. Between restarts the
    transient is paused just before each falling clock edge, the inputs are changed, and it
    resumes to the next conversion.
    """

    def __init__(self, session, vdd):
        self.session, self.vdd = session, vdd
        self.levels = {}
        self.conversion = 0
        self.conversions = 0
        self.temperature = None

    def _set(self, source, value):
        if self.levels.get(source) != value:
            self.levels[source] = value
            return [f"alter {source} dc={value:.6g}"]
        return []

    def _codes(self, codes):
        commands = []
        for k, (coarse, fine) in enumerate(codes, 1):
            for b in range(4):
                commands += self._set(f"vcoarse{k}_{b}", self.vdd if coarse >> b & 1 else 0.0)
                commands += self._set(f"vfine{k}_{b}", self.vdd if fine >> b & 1 else 0.0)
        return commands

    def _inputs(self, inputs):
        commands = []
        for k, level in enumerate(inputs, 1):
            commands += self._set(f"vin{k}", level)
        return commands

    def _read(self):
        """Decisions of the conversion that the transient has just paused in."""
        self.conversions += 1
        expressions = [f"v(therm{k})" for k in range(SLICES)] + ["v(xdut.nt)", "v(xdut.pf)", "time"]
        self.session.run("let last = length(time) - 1",
                         *[f"let probe{i} = {expression}[last]" for i, expression in enumerate(expressions)])
        values = self.session.values([f"probe{i}" for i in range(len(expressions))])
        *decisions, nt, pf, now = values
        if abs(now - self._pause(self.conversion)) > 0.2e-9:
            raise Failed(f"the transient paused at {now * 1e9:.3f} ns, not at conversion {self.conversion}")
        if nt < 0.2 or self.vdd - pf < 0.2:
            raise Failed(f"the macro is unbiased (NT {nt:.3f} V, PF {pf:.3f} V)")
        for volts in decisions:
            if 0.1 * self.vdd < volts < 0.9 * self.vdd:
                raise Failed(f"a decision rests at {volts:.3f} V, between the rails")
        return [volts > self.vdd / 2 for volts in decisions]

    @staticmethod
    def _pause(conversion):
        # rising edges at 1 ns + n periods, falling edges half a period later
        return FIRST_EDGE + conversion * PERIOD + PERIOD / 2 - 0.1e-9

    def restart(self, codes, cal, inputs):
        self.conversion = 0
        commands = self._codes(codes) + self._set("vcal", self.vdd if cal else 0.0) + self._inputs(inputs)
        text = self.session.run(*commands, "delete all", f"stop when time > {self._pause(0):.6g}",
                                f"tran 20p {RECORD:.6g} 0 0.5n")
        if self.temperature is not None and f"TEMP = {self.temperature:.6f}" not in text:
            raise Failed(f"the transient did not run at {self.temperature} C")
        return self._read()

    def next(self, inputs):
        self.conversion += 1
        self.session.run(*self._inputs(inputs), "delete all", f"stop when time > {self._pause(self.conversion):.6g}",
                         "resume")
        return self._read()

    def trips(self, codes, centre, bracket, steps):
        """Bisect the seven trips around centre (list) within +-bracket, one conversion a step."""
        started = []

        def decide(inputs):
            if not started:
                started.append(True)
                return self.restart(codes, False, inputs)
            return self.next(inputs)

        found, held = bisect_trips(decide, [c - bracket for c in centre], [c + bracket for c in centre], steps)
        if not all(held):
            missing = [k + 1 for k, ok in enumerate(held) if not ok]
            raise Failed(f"trips of slices {missing} lie outside +-{bracket * 1e3:.0f} mV of where they were sought")
        return found

    def calibrate(self):
        def decide(codes):
            # the reference has passed the input where the decision is low
            return [0 if above else VOTES for above in self.restart(codes, True, TRIPS)]

        return search(decide, SLICES)


def report(name, trips):
    for k, trip in enumerate(trips, 1):
        print(f"{name} slice {k}: {(trip - VREF) * 1e3:+.3f} mV from VREF, {(trip - TRIPS[k - 1]) * 1e3:+.3f} mV from ideal")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--calibrate-at", type=float, help="temperature of the search in C; trips at the corner's own")
    options = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    deck = folder / "trim.sp"
    deck.write_text(deck_text(Path.cwd(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))

    session = Session(deck, folder)
    try:
        harness = Harness(session, vdd)
        before = None
        if options.calibrate_at is None:
            before = harness.trips(DEFAULT_CODES, TRIPS, 0.020, 10)
            report("before trim", before)
        else:
            # the search runs at the calibration temperature, the trips at the corner's own
            session.run(f"option temp={options.calibrate_at}")
            harness.temperature = options.calibrate_at

        result = harness.calibrate()
        for k, (coarse, fine) in enumerate(zip(result.coarse, result.fine), 1):
            flags = " first-code pass" * result.first_code_pass[k - 1] + " last-code miss" * result.last_code_miss[k - 1]
            print(f"codes slice {k}: coarse {coarse}, fine {fine}{flags}")
        codes = list(zip(result.coarse, result.fine))

        if options.calibrate_at is not None:
            session.run(f"option temp={temperature}")
            harness.temperature = temperature
        after = harness.trips(codes, TRIPS, 0.008, 8)
        report("after trim", after)

        if options.calibrate_at is None:
            # A fine range can reach about 13 mV, so each end is sought on its own side of the trim.
            low = harness.trips([(coarse, 0) for coarse, _ in codes], [a - 0.006 for a in after], 0.010, 7)
            high = harness.trips([(coarse, FINE_MAX) for coarse, _ in codes], [a + 0.006 for a in after], 0.010, 7)
            ranges = [(b - a) * 1e3 for a, b in zip(low, high)]
            print(f"fine_range_min_mv = {min(ranges):.4f}")
            print(f"fine_range_max_mv = {max(ranges):.4f}")
            print(f"fine_step_min_mv = {min(ranges) / FINE_MAX:.4f}")
            print(f"fine_step_max_mv = {max(ranges) / FINE_MAX:.4f}")
    finally:
        session.close()

    print(f"conversions = {harness.conversions}")
    if before is not None:
        print(f"offset_mv = {max(abs(t - i) for t, i in zip(before, TRIPS)) * 1e3:.4f}")
    print(f"error_mv = {max(abs(t - i) for t, i in zip(after, TRIPS)) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (Failed, KeyError, OSError, ValueError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
