"""Long runs on the model at one corner: code histograms and calibration statistics over many dies."""

import argparse
import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

from rhotrim.blocks import input_memory, input_noise, reference_sweep
from rhotrim.calibration import TRIM_LIMIT, calibrate, histograms, histograms4, pair_population, population, summary
from rhotrim.defaults import DEFAULT_CODES
from rhotrim.histogram import worst
from rhotrim.model import Model
from rhotrim.ngspice import Failed, Session
from rhotrim.trim import Harness, bisect_set, deck_text

SEED = 20261220

# The long runs take their offsets on the transistors without mismatch, where they have stayed within
# 0.5 mV of the model without offsets at every corner, so a set of 3 steps over +-1.5 mV serves.
OFFSET_BRACKET, OFFSET_STEPS = 0.0015, 3


def parameters(folder, header, netlist, vdd, temperature):
    """The model of this corner from block simulations and one trip set on the core at the default codes."""
    body, ladder, string = reference_sweep(folder, header, netlist, vdd, temperature)
    memory = input_memory(folder, header, netlist)
    noise, gain = input_noise(folder, header, netlist)

    deck = folder / "longrun.sp"
    deck.write_text(deck_text(Path.cwd(), header, netlist))
    session = Session(deck, folder)
    try:
        session.run("option noopiter")
        harness = Harness(session, vdd, float(os.environ["SIGNOFF_VDDD"]))
        found = bisect_set(harness, DEFAULT_CODES, Model(body, ladder, string).trips(DEFAULT_CODES), OFFSET_BRACKET,
                           OFFSET_STEPS, memory)
        if not all(found.inside):
            raise Failed("a trip at the default codes lies beyond the bracket around the model without offsets")
    finally:
        session.close()
    model = Model(body, harness.ladder, harness.string, noise=noise, memory=memory)
    model.fit_offsets(DEFAULT_CODES, found.trips)
    return model, gain


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dies", type=int, default=1000)
    parser.add_argument("--offset-sigma-mv", type=float, required=True,
                        help="spread of each slice's offset from die to die, one sigma")
    options = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    corner = os.environ["SIGNOFF_CORNER"]
    model, gain = parameters(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, temperature)
    steps = np.diff(model.table(), axis=2)
    print(f"model at {corner}: h'(0) = {model.body.slope(0.0):.4f}, fine step {steps.min() * 1e3:.3f} to "
          f"{steps.max() * 1e3:.3f} mV, noise {model.noise * 1e3:.3f} mV rms (an estimate from .noise), "
          f"memory {model.memory:.3f}, offsets " + ", ".join(f"{offset * 1e3:+.3f}" for offset in model.offsets) + " mV")

    generator = np.random.default_rng(SEED)

    # the die without mismatch, trimmed by the search, and its long records
    nominal = calibrate(model, model.offsets, generator)
    records = histograms(model, nominal.codes, generator)

    # calibration over many dies
    dies = population(model, options.dies, options.offset_sigma_mv * 1e-3, generator)
    statistics = summary(dies)
    failures = [{"die": number, "offsets_mv": [o * 1e3 for o in die.offsets], "codes": die.codes,
                 "errors_mv": [e * 1e3 for e in die.errors], "first_code_pass": die.first_code_pass,
                 "last_code_miss": die.last_code_miss}
                for number, die in enumerate(dies) if die.worst > TRIM_LIMIT or die.flagged]
    errors = np.array([die.errors for die in dies]) * 1e3

    # Pairs of macros shifted down and up, whose merged code has 15 levels. They draw from a generator
    # of their own, so the 3-bit figures stay those of the same seed without them.
    generator = np.random.default_rng([SEED, 4])
    down = calibrate(model, model.offsets, generator, -1)
    up = calibrate(model, model.offsets, generator, 1)
    records4 = histograms4(model, down.codes, up.codes, generator)
    pairs = pair_population(model, options.dies, options.offset_sigma_mv * 1e-3, generator)
    statistics4 = summary(pairs)
    failures4 = [{"pair": number, "codes": [pair.down.codes, pair.up.codes],
                  "errors_mv": [[e * 1e3 for e in pair.down.errors], [e * 1e3 for e in pair.up.errors]],
                  "first_code_pass": pair.first_code_pass, "last_code_miss": pair.last_code_miss}
                 for number, pair in enumerate(pairs) if pair.worst > TRIM_LIMIT or pair.flagged]
    errors4 = np.array([pair.errors for pair in pairs]) * 1e3

    result = {
        "corner": corner, "seed": SEED, "offset_sigma_mv": options.offset_sigma_mv,
        "model": {"h0_v": model.body(0.0), "gamma": model.body.gamma, "two_phi_v": 2 * model.body.phi,
                  "noise_mv": model.noise * 1e3, "preamp_gain": gain, "memory": model.memory,
                  "offsets_mv": [o * 1e3 for o in model.offsets],
                  "fine_step_min_mv": float(steps.min() * 1e3), "fine_step_max_mv": float(steps.max() * 1e3)},
        "nominal": {"codes": nominal.codes, "errors_mv": [e * 1e3 for e in nominal.errors]},
        "histograms": records,
        "calibration": statistics,
        "error_histogram_mv": np.histogram(errors, bins=np.linspace(-3, 3, 61))[0].tolist(),
        "worst_histogram_mv": np.histogram([die.worst * 1e3 for die in dies], bins=np.linspace(0, 3, 31))[0].tolist(),
        "failures": failures,
        "four_bit": {
            "nominal": {"down": {"codes": down.codes, "errors_mv": [e * 1e3 for e in down.errors]},
                        "up": {"codes": up.codes, "errors_mv": [e * 1e3 for e in up.errors]}},
            "histograms": records4,
            "calibration": statistics4,
            "error_histogram_mv": np.histogram(errors4, bins=np.linspace(-3, 3, 61))[0].tolist(),
            "failures": failures4,
        },
    }
    (folder / "longrun.json").write_text(json.dumps(result, indent=1) + "\n")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice took {usage.ru_utime + usage.ru_stime:.1f} CPU-seconds, at most {usage.ru_maxrss / 1024:.0f} MB resident")
    for name in ("ramp", "sine"):
        _, dnl_worst = worst(records[name]["dnl_lsb"])
        _, inl_worst = worst(records[name]["inl_lsb"])
        print(f"{name}_dnl_lsb = {abs(dnl_worst):.4f}")
        print(f"{name}_inl_lsb = {abs(inl_worst):.4f}")
    for name in ("ramp", "sine"):
        _, dnl_worst = worst(records4[name]["dnl_lsb"])
        _, inl_worst = worst(records4[name]["inl_lsb"])
        print(f"{name}4_dnl_lsb = {abs(dnl_worst):.4f}")
        print(f"{name}4_inl_lsb = {abs(inl_worst):.4f}")
    print(f"dies = {statistics['dies']}")
    print(f"yield = {statistics['yield']:.4f}")
    print(f"failed_dies = {statistics['failures']}")
    print(f"flagged_dies = {statistics['flagged']}")
    print(f"error_rms_mv = {statistics['error_rms_mv']:.4f}")
    print(f"error_worst_mv = {statistics['error_worst_mv']:.4f}")
    print(f"pairs = {statistics4['dies']}")
    print(f"pair_failed = {statistics4['failures']}")
    print(f"pair_flagged = {statistics4['flagged']}")
    print(f"pair_error_rms_mv = {statistics4['error_rms_mv']:.4f}")
    print(f"pair_error_p99_mv = {statistics4['error_p99_mv']:.4f}")
    print(f"pair_error_worst_mv = {statistics4['error_worst_mv']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (Failed, KeyError, OSError, ValueError) as error:
        print(f"long run failed: {error}", file=sys.stderr)
        sys.exit(1)
