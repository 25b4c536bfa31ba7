"""Calibration statistics and code histograms on the model."""

from dataclasses import dataclass

import numpy as np

from rhotrim.codes import LSB, TRIPS, VREF
from rhotrim.histogram import CODES4, LSB4, dnl, inl, ramp_transitions, sine_transitions
from rhotrim.merge import merge
from rhotrim.model import SLICES
from rhotrim.search import VOTES, search

TRIM_LIMIT = 3e-3


def shifted_trips(shift):
    """Ideal trips of a macro calibrated at a shifted target, a quarter LSB below or above the others."""
    return [trip + shift * LSB / 4 for trip in TRIPS]


# ideal trips of the merged code of a pair, VREF - 26 mV to VREF + 26 mV
TRIPS4 = sorted(shifted_trips(-1) + shifted_trips(1))


@dataclass
class Die:
    offsets: list
    codes: list
    trips: list
    first_code_pass: list
    last_code_miss: list
    shift: int = 0

    @property
    def errors(self):
        return [trip - ideal for trip, ideal in zip(self.trips, shifted_trips(self.shift))]

    @property
    def worst(self):
        return max(abs(error) for error in self.errors)

    @property
    def flagged(self):
        return any(self.first_code_pass) or any(self.last_code_miss)


def calibrate(model, offsets, generator, shift=0):
    """The search on one die, whose slices have the given offsets, with the model's noise on every vote.

    With a shift of -1 or +1 the die is calibrated at the target below or above its nominal taps.
    """
    table = model.table() + np.asarray(offsets)[:, None, None]
    inputs = np.asarray(model.calibration_inputs(shift))
    slices = np.arange(SLICES)

    def decide(codes):
        coarse, fine = np.array(codes).T
        trips = table[slices, coarse, fine]
        if model.noise > 0:
            votes = np.sum(trips + generator.normal(0.0, model.noise, (VOTES, SLICES)) > inputs, axis=0)
        else:
            votes = np.where(trips > inputs, VOTES, 0)
        return [int(vote) for vote in votes]

    result = search(decide, SLICES)
    codes = list(zip(result.coarse, result.fine))
    trips = [float(table[k, c, f]) for k, (c, f) in enumerate(codes)]
    return Die(list(offsets), codes, trips, result.first_code_pass, result.last_code_miss, shift)


def population(model, count, sigma, generator):
    """Dies whose offsets are the model's own plus an independent Gaussian draw for each slice."""
    if count < 1 or not sigma >= 0:
        raise ValueError("a population needs at least one die and a spread of at least 0")
    base = np.asarray(model.offsets)
    return [calibrate(model, base + generator.normal(0.0, sigma, SLICES), generator) for _ in range(count)]


@dataclass
class Pair:
    """Two macros on the same input, one calibrated at the target below its taps and the other above."""

    down: Die
    up: Die

    @property
    def errors(self):
        return self.down.errors + self.up.errors

    @property
    def worst(self):
        return max(self.down.worst, self.up.worst)

    @property
    def flagged(self):
        return self.down.flagged or self.up.flagged

    @property
    def first_code_pass(self):
        return self.down.first_code_pass + self.up.first_code_pass

    @property
    def last_code_miss(self):
        return self.down.last_code_miss + self.up.last_code_miss


def pair_population(model, count, sigma, generator):
    """Pairs of macros, each macro with its own offsets drawn as in population and searched at its own target."""
    if count < 1 or not sigma >= 0:
        raise ValueError("a population needs at least one pair and a spread of at least 0")
    base = np.asarray(model.offsets)
    pairs = []
    for _ in range(count):
        down = calibrate(model, base + generator.normal(0.0, sigma, SLICES), generator, -1)
        up = calibrate(model, base + generator.normal(0.0, sigma, SLICES), generator, 1)
        pairs.append(Pair(down, up))
    return pairs


def summary(dies, limit=TRIM_LIMIT):
    worst = np.array([die.worst for die in dies])
    errors = np.array([die.errors for die in dies])
    return {
        "dies": len(dies),
        "yield": float(np.mean(worst <= limit)),
        "failures": int(np.sum(worst > limit)),
        "flagged": int(sum(die.flagged for die in dies)),
        "first_code_pass": int(sum(any(die.first_code_pass) for die in dies)),
        "last_code_miss": int(sum(any(die.last_code_miss) for die in dies)),
        "error_rms_mv": float(np.sqrt(np.mean(errors ** 2)) * 1e3),
        "error_worst_mv": float(worst.max() * 1e3),
        "error_p99_mv": float(np.percentile(worst, 99) * 1e3),
        "trip_p99_mv": float(np.percentile(np.abs(errors), 99) * 1e3),
    }


# long records on the model
RAMP_SPAN = 0.040
RAMP_SAMPLES = 1 << 20
SINE_AMPLITUDE = 0.040
SINE_SAMPLES = 1 << 20
# cycles in the sine record: prime, so that every phase is visited once
SINE_CYCLES = 1009


def ramp_histogram(model, codes, generator, span=RAMP_SPAN, samples=RAMP_SAMPLES):
    """Codes of a slow ramp from VREF - span to VREF + span, and the ramp's start and step."""
    start, step = VREF - span, 2 * span / samples
    levels = start + step * np.arange(samples)
    counts = np.bincount(model.convert(levels, codes, generator), minlength=SLICES + 1)
    return counts, start, step


def sine_histogram(model, codes, generator, amplitude=SINE_AMPLITUDE, samples=SINE_SAMPLES, cycles=SINE_CYCLES):
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    levels = VREF + amplitude * np.sin(phase)
    return np.bincount(model.convert(levels, codes, generator), minlength=SLICES + 1)


def linearity(transitions):
    return {"transitions_mv": [float((t - VREF) * 1e3) for t in transitions],
            "dnl_lsb": [float(value) for value in dnl(transitions)],
            "inl_lsb": [float(value) for value in inl(transitions)]}


def histograms(model, codes, generator):
    counts, start, step = ramp_histogram(model, codes, generator)
    sine = sine_histogram(model, codes, generator)
    return {
        "ramp": {"counts": [int(c) for c in counts], "start": start, "step": step,
                 **linearity(ramp_transitions(counts, start, step))},
        "sine": {"counts": [int(c) for c in sine], "amplitude": SINE_AMPLITUDE, "offset": VREF,
                 **linearity(sine_transitions(sine, SINE_AMPLITUDE, VREF))},
    }


def merged_codes(down, up):
    """Code 0 to 14 of each conversion from the thermometer codes of the two macros, [conversion, slice].

    The merge runs once for each distinct pair of thermometer codes in the record.
    """
    down, up = np.asarray(down, dtype=bool), np.asarray(up, dtype=bool)
    if down.shape != up.shape or down.ndim != 2 or down.shape[1] != SLICES:
        raise ValueError(f"both macros need {SLICES} decisions for each conversion")
    weights = 1 << np.arange(SLICES)
    keys = ((down @ weights) << SLICES) | (up @ weights)
    distinct, index = np.unique(keys, return_inverse=True)
    codes = [merge([int((key >> (SLICES + k)) & 1) for k in range(SLICES)], [int((key >> k) & 1) for k in range(SLICES)])
             for key in distinct]
    return np.asarray(codes)[index]


def convert_pair(model, down_codes, up_codes, levels, generator):
    """Merged codes of a pair whose macros share the model and the input, each with its own decision noise."""
    down = model.decisions(levels, down_codes, generator)
    up = model.decisions(levels, up_codes, generator)
    return merged_codes(down, up)


def linearity4(transitions):
    return {"transitions_mv": [float((t - VREF) * 1e3) for t in transitions],
            "dnl_lsb": [float(value) for value in dnl(transitions, LSB4, CODES4)],
            "inl_lsb": [float(value) for value in inl(transitions, TRIPS4, LSB4)]}


def histograms4(model, down_codes, up_codes, generator, samples=RAMP_SAMPLES):
    """Histograms of the merged code of a pair over the ramp and the sine of the 3-bit records, in 4 mV LSB."""
    start, step = VREF - RAMP_SPAN, 2 * RAMP_SPAN / samples
    ramp = np.bincount(convert_pair(model, down_codes, up_codes, start + step * np.arange(samples), generator),
                       minlength=CODES4)
    phase = 2 * np.pi * SINE_CYCLES * np.arange(samples) / samples
    sine = np.bincount(convert_pair(model, down_codes, up_codes, VREF + SINE_AMPLITUDE * np.sin(phase), generator),
                       minlength=CODES4)
    return {
        "ramp": {"counts": [int(c) for c in ramp], "start": start, "step": step,
                 **linearity4(ramp_transitions(ramp, start, step, CODES4))},
        "sine": {"counts": [int(c) for c in sine], "amplitude": SINE_AMPLITUDE, "offset": VREF,
                 **linearity4(sine_transitions(sine, SINE_AMPLITUDE, VREF, CODES4))},
    }
