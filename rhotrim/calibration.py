"""Calibration statistics and code histograms on the model."""

from dataclasses import dataclass

import numpy as np

from rhotrim.codes import TRIPS, VREF
from rhotrim.histogram import dnl, inl, ramp_transitions, sine_transitions
from rhotrim.model import SLICES
from rhotrim.search import VOTES, search

TRIM_LIMIT = 3e-3


@dataclass
class Die:
    offsets: list
    codes: list
    trips: list
    first_code_pass: list
    last_code_miss: list

    @property
    def errors(self):
        return [trip - ideal for trip, ideal in zip(self.trips, TRIPS)]

    @property
    def worst(self):
        return max(abs(error) for error in self.errors)

    @property
    def flagged(self):
        return any(self.first_code_pass) or any(self.last_code_miss)


def calibrate(model, offsets, generator):
    """The search on one die, whose slices have the given offsets, with the model's noise on every vote."""
    table = model.table() + np.asarray(offsets)[:, None, None]
    inputs = np.asarray(model.calibration_inputs())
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
    return Die(list(offsets), codes, trips, result.first_code_pass, result.last_code_miss)


def population(model, count, sigma, generator):
    """Dies whose offsets are the model's own plus an independent Gaussian draw for each slice."""
    if count < 1 or not sigma >= 0:
        raise ValueError("a population needs at least one die and a spread of at least 0")
    base = np.asarray(model.offsets)
    return [calibrate(model, base + generator.normal(0.0, sigma, SLICES), generator) for _ in range(count)]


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
