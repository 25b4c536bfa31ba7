"""Trip-point model of the seven slices: ladder tap, body effect of the reference follower, and offset."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, curve_fit

from rhotrim.codes import read_table
from rhotrim.search import COARSE_MAX, FINE_MAX, VOTES

SLICES = 7
LADDER_TAPS = 25
STRING_TAPS = 17

# calibration target of a macro: its nominal taps, or a quarter LSB (half a ladder unit) below or above
SHIFTS = {-1: "down", 0: "none", 1: "up"}

# Input noise of one decision, for searches on the model that stand in for the transistors. It is the
# noise bench's estimate from .noise at ss_hot, the worst corner of the noise row, in the sign-off run
# of commit 54ab0ef.
DECISION_NOISE = 0.528e-3


def nominal_tap(slice_index):
    """Ladder tap n_k that a slice's input sees under CAL, for slices counted from 0."""
    return 6 + 2 * slice_index


# ladder units with a midpoint divider, unit n from L(n) to L(n + 1), next to the nominal taps
MIDPOINT_UNITS = range(nominal_tap(0) - 1, nominal_tap(SLICES - 1) + 1)


def body_curve(reverse_bias, source_gate_0, gamma, phi):
    """Source-gate voltage of a PMOS follower against its well-to-source reverse bias u.

    This is equation A.12 of "Digitally-Calibrated Reconfigurable Analog-to-Digital Converters"
    (Appendix A.1.2), with u in place of -V_BS because the device is a PMOS in its own n-well.
    """
    return source_gate_0 + gamma * (np.sqrt(2 * phi + reverse_bias) - np.sqrt(2 * phi))


@dataclass(frozen=True)
class BodyEffect:
    """h(u) of one follower, fitted to a DC sweep of its well."""

    source_gate_0: float
    gamma: float
    phi: float
    residual: float = 0.0

    def __call__(self, reverse_bias):
        return body_curve(reverse_bias, self.source_gate_0, self.gamma, self.phi)

    def slope(self, reverse_bias):
        return self.gamma / (2 * np.sqrt(2 * self.phi + reverse_bias))


# sweep limits
LEAST_POINTS = 9
LEAST_SPAN = 0.2
WORST_RESIDUAL = 0.5e-3


def fit_body(reverse_bias, source_gate):
    """Fit h(u) to a sweep of the well, u in V (reverse positive) against the source-gate voltage in V."""
    reverse_bias = np.asarray(reverse_bias, dtype=float)
    source_gate = np.asarray(source_gate, dtype=float)

    # sanity of the sweep
    if reverse_bias.ndim != 1 or reverse_bias.shape != source_gate.shape:
        raise ValueError("the sweep needs one source-gate voltage for each well bias")
    if len(reverse_bias) < LEAST_POINTS:
        raise ValueError(f"the sweep has {len(reverse_bias)} points, fewer than {LEAST_POINTS}")
    if not (np.all(np.isfinite(reverse_bias)) and np.all(np.isfinite(source_gate))):
        raise ValueError("the sweep holds a value that is not a number")
    order = np.argsort(reverse_bias)
    reverse_bias, source_gate = reverse_bias[order], source_gate[order]
    if reverse_bias[0] > -LEAST_SPAN / 2 or reverse_bias[-1] < LEAST_SPAN / 2:
        raise ValueError(f"the sweep covers u from {reverse_bias[0]:.3f} to {reverse_bias[-1]:.3f} V, "
                         f"not both sides of the source by {LEAST_SPAN / 2:.2f} V")
    if np.any(np.diff(source_gate) <= 0):
        raise ValueError("the source-gate voltage does not rise with reverse bias everywhere")

    # Start near the kit's PMOS and keep 2 phi above the deepest forward bias, where the root would
    # turn imaginary.
    centre = source_gate[np.argmin(np.abs(reverse_bias))]
    least_phi = (0.02 - reverse_bias[0]) / 2
    try:
        values, _ = curve_fit(body_curve, reverse_bias, source_gate, p0=[centre, 0.3, max(0.4, 1.5 * least_phi)],
                              bounds=([0.0, 0.0, least_phi], [2.0, 3.0, 3.0]))
    except (RuntimeError, ValueError) as error:
        raise ValueError(f"the body-effect curve does not fit the sweep: {error}") from error

    residual = float(np.max(np.abs(body_curve(reverse_bias, *values) - source_gate)))
    if residual > WORST_RESIDUAL:
        raise ValueError(f"the body-effect curve misses the sweep by up to {residual * 1e3:.2f} mV")
    return BodyEffect(*(float(value) for value in values), residual=residual)


def sweep_from_table(path, source="v(ref_shift)", gate="v(vref)", well="v(well)"):
    """Well bias u and source-gate voltage of one follower from a wrdata file of its DC sweep."""
    columns = read_table(path)
    for name in (source, gate, well):
        if name not in columns:
            raise ValueError(f"{path}: no column {name}")
    follower = np.array(columns[source])
    return np.array(columns[well]) - follower, follower - np.array(columns[gate])


def _voltages(values, count, name):
    values = np.asarray(values, dtype=float)
    if values.shape != (count,):
        raise ValueError(f"{name} needs {count} tap voltages, got {values.size}")
    if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} taps must be numbers that rise from the bottom tap up")
    return values


class Model:
    """Trip points T_k(c, f) of the seven slices from one sample's taps and body-effect curve.

    The reference follower's source y solves y = L + h(F - y), where L is the ladder tap that the
    coarse code picks and F the string tap that the fine code puts on its well. The input follower
    shifts its input by h(0), so the slice trips at T = y - h(0) + offset.
    """

    def __init__(self, body, ladder, string, offsets=None, noise=0.0, memory=0.0):
        self.body = body
        self.ladder = _voltages(ladder, LADDER_TAPS, "the ladder")
        self.string = _voltages(string, STRING_TAPS, "the trim string")
        self.offsets = [0.0] * SLICES if offsets is None else list(offsets)
        if len(self.offsets) != SLICES:
            raise ValueError(f"the model needs {SLICES} offsets")
        if not (np.isfinite(noise) and noise >= 0):
            raise ValueError("the input noise must be a number of at least 0")
        # A slightly underdamped input path overshoots, and its share still missing is then negative.
        if not (np.isfinite(memory) and -1 < memory < 1):
            raise ValueError("the input memory must lie between -1 and 1")
        self.noise = float(noise)
        self.memory = float(memory)
        # Each comparator input's departure from its target at the decision while CAL is raised, for
        # each shift: the reset's kickback and the input follower's recovery current through the cal
        # switch. The shift bench measures it at the midpoints. At the nominal taps (shift none) it
        # stays 0, and the trim bench does not measure it.
        self.cal_load = {shift: [0.0] * SLICES for shift in SHIFTS}
        self._table = None

    def tap(self, slice_index, coarse):
        if not 0 <= coarse <= COARSE_MAX:
            raise ValueError(f"coarse code {coarse} outside 0..{COARSE_MAX}")
        return self.ladder[nominal_tap(slice_index) + coarse - 6]

    def well(self, fine):
        if not 0 <= fine <= FINE_MAX:
            raise ValueError(f"fine code {fine} outside 0..{FINE_MAX}")
        return self.string[fine]

    def source(self, tap, well):
        """Reference follower source y, the root of y - tap - h(well - y)."""
        def balance(source):
            return source - tap - self.body(well - source)

        # The root lies where the well bias keeps the square root real, and balance rises with y.
        highest = well + 2 * self.body.phi - 1e-9
        lowest = min(tap, highest - 2.0)
        if balance(lowest) > 0 or balance(highest) < 0:
            raise ValueError(f"no follower source for tap {tap:.4f} V and well {well:.4f} V")
        return brentq(balance, lowest, highest, xtol=1e-12)

    def trip(self, slice_index, coarse, fine):
        source = self.source(self.tap(slice_index, coarse), self.well(fine))
        return source - self.body(0.0) + self.offsets[slice_index]

    def trips(self, codes):
        return [self.trip(k, coarse, fine) for k, (coarse, fine) in enumerate(codes)]

    def fine_step(self, slice_index, coarse, fine):
        """Trip moved by one fine code up from fine."""
        return self.trip(slice_index, coarse, fine + 1) - self.trip(slice_index, coarse, fine)

    def coarse_gain(self, slice_index, coarse, fine):
        """dT/dL, the share of a ladder step that reaches the trip."""
        well = self.well(fine)
        source = self.source(self.tap(slice_index, coarse), well)
        return 1 / (1 + self.body.slope(well - source))

    def fit_offsets(self, codes, trips):
        """Offset of each slice from one measured trip at known codes."""
        if len(codes) != SLICES or len(trips) != SLICES:
            raise ValueError(f"the offset fit needs codes and a trip for each of {SLICES} slices")
        if not all(np.isfinite(trips)):
            raise ValueError("a measured trip is not a number")
        self.offsets = [0.0] * SLICES
        self.offsets = [trip - model for trip, model in zip(trips, self.trips(codes))]
        return self.offsets

    def table(self):
        """Trips without offsets of every slice at every coarse and fine code, [slice, coarse, fine]."""
        if self._table is None:
            table = np.empty((SLICES, COARSE_MAX + 1, FINE_MAX + 1))
            for k in range(SLICES):
                for coarse in range(COARSE_MAX + 1):
                    for fine in range(FINE_MAX + 1):
                        table[k, coarse, fine] = self.source(self.tap(k, coarse), self.well(fine))
            self._table = table - self.body(0.0)
        return self._table

    def effective(self, levels):
        """Input that each conversion decides on: its own level, less the share of the step from the one before.

        The follower and preamp settle each new input only partly in the half period before the
        clock edge, so a decision still sees `memory` of the previous input.
        """
        levels = np.asarray(levels, dtype=float)
        if levels.ndim != 1 or levels.size == 0 or not np.all(np.isfinite(levels)):
            raise ValueError("the input needs one level a conversion, all numbers")
        previous = np.concatenate([levels[:1], levels[:-1]])
        return levels - self.memory * (levels - previous)

    def decisions(self, levels, codes, generator):
        """Thermometer code of each conversion, [conversion, slice], each decision with its own Gaussian noise."""
        trips = np.asarray(self.trips(codes))
        effective = self.effective(levels)
        noise = generator.normal(0.0, self.noise, (effective.size, SLICES)) if self.noise > 0 else 0.0
        return effective[:, None] + noise > trips[None, :]

    def convert(self, levels, codes, generator):
        """Output codes 0..7 of a run of conversions: the count of slices whose trip the input passes.

        A bubble in the thermometer code is counted as the encoder's majority vote would count it,
        which for trips 8 mV apart is the count of ones.
        """
        return np.sum(self.decisions(levels, codes, generator), axis=1)

    def calibration_inputs(self, shift=0):
        """Each comparator input while CAL is raised: the slice's own nominal tap, or with a shift of -1
        or +1 the midpoint of the ladder unit below or above it, which the divider across that unit gives,
        moved by the comparator's own load on it (cal_load)."""
        if shift not in SHIFTS:
            raise ValueError(f"shift {shift} is none of {sorted(SHIFTS)}")
        return [(self.ladder[nominal_tap(k)] + self.ladder[nominal_tap(k) + shift]) / 2 + self.cal_load[shift][k]
                for k in range(SLICES)]

    def decide(self, codes, inputs, noise=0.0, generator=None):
        """Votes of 16 per slice that the trip has passed the input, each vote with its own Gaussian noise."""
        if len(codes) != SLICES or len(inputs) != SLICES:
            raise ValueError(f"decide needs codes and an input for each of {SLICES} slices")
        if noise < 0:
            raise ValueError("noise must not be negative")
        if noise > 0 and generator is None:
            raise ValueError("noisy votes need a seeded generator")
        votes = []
        for trip, level in zip(self.trips(codes), inputs):
            if noise == 0:
                votes.append(VOTES if trip > level else 0)
            else:
                votes.append(int(np.sum(trip + generator.normal(0.0, noise, VOTES) > level)))
        return votes
