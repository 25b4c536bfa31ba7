"""Transition levels, DNL and INL of the converter from code histograms."""

import csv
import math

import numpy as np

from rhotrim.codes import LSB, TRIPS
from rhotrim.merge import LEVELS

CODES = len(TRIPS) + 1

# merged code of a shifted pair of macros: 15 levels, 4 mV apart
CODES4 = LEVELS
LSB4 = LSB / 2


def _counts(counts, codes=CODES):
    counts = np.asarray(counts)
    if counts.shape != (codes,):
        raise ValueError(f"a histogram needs {codes} counts, one for each code, got shape {counts.shape}")
    if not np.all(np.isfinite(counts)) or np.any(counts < 0) or np.any(counts != np.round(counts)):
        raise ValueError("histogram counts must be whole numbers of at least 0")
    if counts[0] == 0 or counts[-1] == 0:
        # without samples beyond both end trips the outer transitions are unknown
        raise ValueError("the signal must overrange both ends: the lowest and highest codes need samples")
    return counts.astype(np.int64)


def ramp_transitions(counts, start, step, codes=CODES):
    """Transition levels from the histogram of a ramp sampled at start + i * step, i = 0, 1, ...

    Transition k (code k - 1 to k) lies half a step below the first sample of code k or above, which
    is sample number C_k, the count of all samples below code k.
    """
    counts = _counts(counts, codes)
    if not step > 0:
        raise ValueError("the ramp must rise")
    below = np.cumsum(counts)[:-1]
    return start + step * (below - 0.5)


def sine_transitions(counts, amplitude, offset, codes=CODES):
    """Transition levels from the histogram of a sine of known amplitude and offset.

    A sine spends the share arccos(-(T - offset) / amplitude) / pi of its period below the level T, so
    transition k lies at offset - amplitude * cos(pi * C_k / N) for C_k samples below code k of N.
    The sine must be sampled incoherently over whole periods.
    """
    counts = _counts(counts, codes)
    if not amplitude > 0:
        raise ValueError("the sine amplitude must be positive")
    below = np.cumsum(counts)[:-1]
    return offset - amplitude * np.cos(np.pi * below / counts.sum())


def dnl(transitions, lsb=LSB, codes=CODES):
    """Width of each inner code against the ideal step, in LSB, less one."""
    transitions = _transitions(transitions, codes)
    return np.diff(transitions) / lsb - 1


def inl(transitions, ideal=TRIPS, lsb=LSB):
    """Distance of each transition from its ideal level, in LSB.

    The trips of this converter are trimmed to fixed levels around VREF, so the INL is taken against
    those levels and includes offset and gain error.
    """
    transitions = _transitions(transitions, len(ideal) + 1)
    return (transitions - np.asarray(ideal)) / lsb


def _transitions(transitions, codes=CODES):
    transitions = np.asarray(transitions, dtype=float)
    if transitions.shape != (codes - 1,):
        raise ValueError(f"{codes - 1} transition levels expected, got shape {transitions.shape}")
    if not np.all(np.isfinite(transitions)):
        raise ValueError("a transition level is not a number")
    return transitions


def worst(values):
    """Index and value of the entry largest in magnitude, keeping its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no worst of an empty list or one that holds a value that is not a number")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def write_histogram(path, counts, comment):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {comment}\n")
        writer = csv.writer(handle)
        writer.writerow(["code", "count"])
        for code, count in enumerate(counts):
            writer.writerow([code, int(count)])


def read_histogram(path):
    """Counts of codes 0 to 7 from a file of 'code,count' rows under a header, # lines skipped."""
    with open(path, newline="") as handle:
        rows = [row for row in csv.reader(line for line in handle if not line.startswith("#")) if row]
    if not rows or [word.strip() for word in rows[0]] != ["code", "count"]:
        raise ValueError(f"{path}: no 'code,count' header")
    counts = [None] * CODES
    for number, row in enumerate(rows[1:], 2):
        if len(row) != 2:
            raise ValueError(f"{path}: row {number} has {len(row)} fields, two expected")
        try:
            code, count = int(row[0]), float(row[1])
        except ValueError:
            raise ValueError(f"{path}: row {number} is not two numbers") from None
        if not 0 <= code < CODES or counts[code] is not None:
            raise ValueError(f"{path}: row {number} names code {code} again or outside 0..{CODES - 1}")
        if not math.isfinite(count):
            raise ValueError(f"{path}: row {number} has count {row[1]}")
        counts[code] = count
    if None in counts:
        raise ValueError(f"{path}: no count for codes {[code for code, count in enumerate(counts) if count is None]}")
    return _counts(counts)
