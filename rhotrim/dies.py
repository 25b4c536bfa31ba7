"""Model dies for the logic bench: per-clock comparator decisions and the codes that the search must find."""

import math
import tomllib
from dataclasses import dataclass, field

import numpy as np

from rhotrim.model import DECISION_NOISE, LADDER_TAPS, SHIFTS, SLICES, STRING_TAPS, BodyEffect, Model
from rhotrim.search import COARSE_MAX, FINE_MAX, VOTES

# offset spread of one comparator before trim (architecture's offset budget), and its input noise
OFFSET_SIGMA = 4.4e-3
NOISE = DECISION_NOISE

# A crossing placed "just" above or below a code misses it by this much.
NEAR = 0.02e-3

# Nine votes of 16 with the last one set, for scripted slices. A logic that counts one decision early
# loses that last vote to an unsettled one, and 8 is no majority.
MARGINAL = tuple(position % 2 == 0 or position == VOTES - 1 for position in range(VOTES))

# Eight votes with the first one clear. A first count that takes in the decision of a macro still
# waking in place of that one, where every slice votes, reaches 9.
SHORT = tuple(position % 2 == 1 for position in range(VOTES))

@dataclass(frozen=True)
class Corner:
    name: str
    body: BodyEffect
    ladder: tuple
    string: tuple
    offsets: tuple

    def model(self, offsets=None):
        return Model(self.body, self.ladder, self.string, self.offsets if offsets is None else offsets)


def spread_taps(bottom, centre, top, count):
    """Taps from the printed bottom, centre and top ones, linear on each half."""
    half = (count - 1) // 2
    if count != 2 * half + 1:
        raise ValueError(f"{count} taps have no centre tap")
    if not bottom < centre < top:
        raise ValueError(f"taps {bottom}, {centre}, {top} do not rise")
    lower = np.linspace(bottom, centre, half + 1)
    upper = np.linspace(centre, top, half + 1)
    return tuple(float(value) for value in np.concatenate([lower, upper[1:]]))


def read_corners(path):
    """Corner figures of the test input: body effect, ladder and string ends, offsets at the default codes."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    corners = {}
    for entry in table.get("corner", []):
        try:
            name = entry["name"]
            body = BodyEffect(float(entry["source_gate_0"]), float(entry["gamma"]), float(entry["two_phi"]) / 2)
            ladder = spread_taps(*map(float, entry["ladder"]), LADDER_TAPS)
            string = spread_taps(*map(float, entry["string"]), STRING_TAPS)
            offsets = tuple(float(value) * 1e-3 for value in entry["offsets_mv"])
        except (KeyError, TypeError) as error:
            raise ValueError(f"{path}: corner entry {entry.get('name', '?')} lacks {error}") from error
        values = [body.source_gate_0, body.gamma, body.phi, *ladder, *string, *offsets]
        if len(offsets) != SLICES or not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}: corner {name} needs {SLICES} offsets and finite figures")
        if name in corners:
            raise ValueError(f"{path}: corner {name} given twice")
        corners[name] = Corner(name, body, ladder, string, offsets)
    if not corners:
        raise ValueError(f"{path}: no corners")
    return corners


@dataclass(frozen=True)
class Script:
    """Votes of one slice set by hand: none below the crossing codes, sixteen from them on.

    The coarse pass passes from coarse_pass up, and the fine pass at coarse_pass - 1 from fine_pass up.
    kind "coarse" or "fine" gives that pass's passing codes MARGINAL votes in place of sixteen, and
    "wake" gives the first code of the search SHORT votes.
    """

    coarse_pass: int
    fine_pass: int
    kind: str

    def pattern(self, coarse, fine):
        if fine == 0 and coarse >= self.coarse_pass:
            return MARGINAL if self.kind == "coarse" else (True,) * VOTES
        if self.kind == "wake" and (coarse, fine) == (0, 0):
            return SHORT
        if coarse == self.coarse_pass - 1 and fine >= self.fine_pass:
            return MARGINAL if self.kind == "fine" else (True,) * VOTES
        return (False,) * VOTES

    def expected(self):
        # All-or-none votes on both sides of the fine crossing tie, and the lower code is kept
        fine = self.fine_pass if self.kind == "fine" else self.fine_pass - 1
        return Expected(self.coarse_pass - 1, fine, False, False)


@dataclass(frozen=True)
class Expected:
    coarse: int
    fine: int
    first_code_pass: bool
    last_code_miss: bool


def rules_on_trips(trip, level):
    """Codes that the search rules give a noiseless comparator with trip(coarse, fine), input at level.

    Written from the rules rather than from the search, so that it checks both: the first passing
    coarse code less one, then the last fine code that does not pass, since an all-or-none vote ties.
    """
    coarse_pass = next((c for c in range(COARSE_MAX + 1) if trip(c, 0) > level), None)
    coarse = COARSE_MAX if coarse_pass is None else max(coarse_pass - 1, 0)
    fine_pass = next((f for f in range(FINE_MAX + 1) if trip(coarse, f) > level), None)

    # flags only at the ends of the whole range, where no code places the trip
    if fine_pass is None:
        return Expected(coarse, FINE_MAX, False, coarse == COARSE_MAX)
    if fine_pass == 0:
        return Expected(coarse, 0, coarse == 0, False)
    return Expected(coarse, fine_pass - 1, False, False)


@dataclass
class Die:
    """One die: its model, each comparator's input under CAL, its decision noise and its own seed.

    shift is the calibration target that the inputs belong to (-1 down, 0 none, +1 up), which the
    bench writes to the SHIFT field before the search and expects on the SHIFT pins.
    """

    name: str
    model: Model
    inputs: list
    noise: float = 0.0
    seed: int = 0
    scripts: dict = field(default_factory=dict)
    # EN before the request: "off", "on" long before, or "late", raised one clock before
    enable: str = "on"
    shift: int = 0

    def __post_init__(self):
        self._trips = {}
        self._patterns = {}
        if len(self.inputs) != SLICES:
            raise ValueError(f"die {self.name} needs {SLICES} inputs")
        if self.noise < 0:
            raise ValueError(f"die {self.name} has negative noise")
        if self.shift not in SHIFTS:
            raise ValueError(f"die {self.name} has shift {self.shift}, none of {sorted(SHIFTS)}")

    def trip(self, slice_index, coarse, fine):
        key = (slice_index, coarse, fine)
        if key not in self._trips:
            self._trips[key] = self.model.trip(slice_index, coarse, fine)
        return self._trips[key]

    def pattern(self, slice_index, coarse, fine):
        """Sixteen decisions at these codes once settled, True where the reference has passed the input.

        Each code gets its own seeded draw, so any 16 settled decisions in a row hold the same votes
        and the Python search sees what the logic counted, however the steps fall.
        """
        key = (slice_index, coarse, fine)
        if key not in self._patterns:
            if slice_index in self.scripts:
                pattern = self.scripts[slice_index].pattern(coarse, fine)
            else:
                margin = self.trip(slice_index, coarse, fine) - self.inputs[slice_index]
                if self.noise == 0:
                    pattern = (bool(margin > 0),) * VOTES
                else:
                    generator = np.random.default_rng([self.seed, slice_index, coarse, fine])
                    pattern = tuple(bool(value) for value in margin + generator.normal(0.0, self.noise, VOTES) > 0)
            self._patterns[key] = pattern
        return self._patterns[key]

    def lagging(self, slice_index, old):
        """Decision while the reference still moves away from the old codes.

        It is the old codes' decision without noise, since the reference has not left them yet. A
        scripted slice's reference is taken to come from below, so it never votes then.
        """
        if slice_index in self.scripts:
            return False
        return bool(self.trip(slice_index, *old) > self.inputs[slice_index])

    def votes(self, codes):
        return [sum(self.pattern(k, coarse, fine)) for k, (coarse, fine) in enumerate(codes)]

    def expected(self, slice_index):
        if slice_index in self.scripts:
            return self.scripts[slice_index].expected()
        return rules_on_trips(lambda c, f: self.trip(slice_index, c, f), self.inputs[slice_index])

    def error(self, slice_index, coarse, fine):
        return self.trip(slice_index, coarse, fine) - self.inputs[slice_index]

    def best_error(self, slice_index):
        """Smallest trip error over every code pair."""
        return min(abs(self.error(slice_index, c, f)) for c in range(COARSE_MAX + 1) for f in range(FINE_MAX + 1))

    def fine_step(self, slice_index, coarse, fine):
        """Larger of the fine steps on either side of a code."""
        steps = [self.trip(slice_index, coarse, f + 1) - self.trip(slice_index, coarse, f)
                 for f in (fine - 1, fine) if 0 <= f < FINE_MAX]
        return max(steps)

    def table(self):
        """Every code pair's settled decisions as a 16-bit word (bit i for the i-th decision after settling),
        and its decision without noise, which a lagging reference gives, for the bench in Icarus."""
        words = [[[sum(1 << i for i, vote in enumerate(self.pattern(k, c, f)) if vote) for f in range(FINE_MAX + 1)]
                  for c in range(COARSE_MAX + 1)] for k in range(SLICES)]
        lagging = [[[self.lagging(k, (c, f)) for f in range(FINE_MAX + 1)] for c in range(COARSE_MAX + 1)]
                   for k in range(SLICES)]
        return {"name": self.name, "enable": self.enable, "shift": self.shift, "words": words, "lagging": lagging}


def offset_for(corner, slice_index, coarse, fine, margin):
    """Offset that puts a slice's trip at (coarse, fine) margin above its calibration input."""
    model = corner.model([0.0] * SLICES)
    return model.calibration_inputs()[slice_index] + margin - model.trip(slice_index, coarse, fine)


def placed_die(name, corner, targets, noise=0.0, seed=0):
    """Die whose slice k trips at targets[k] = (coarse, fine, margin) against its input."""
    offsets = [offset_for(corner, k, *target) for k, target in enumerate(targets)]
    model = corner.model(offsets)
    return Die(name, model, model.calibration_inputs(), noise, seed)


def bench_dies(corners, seed=1, mismatch=3):
    """Dies of the logic bench: every corner of the test input, mismatch, both ends and near crossings."""
    generator = np.random.default_rng(seed)
    dies = []

    # corners as printed, then mismatch drawn around them
    for corner in corners.values():
        model = corner.model()
        dies.append(Die(f"{corner.name} as printed", model, model.calibration_inputs()))
        for sample in range(1, mismatch + 1):
            offsets = np.array(corner.offsets) + generator.normal(0.0, OFFSET_SIGMA, SLICES)
            model = corner.model(offsets)
            dies.append(Die(f"{corner.name} mismatch {sample}", model, model.calibration_inputs()))
        offsets = np.array(corner.offsets) + generator.normal(0.0, OFFSET_SIGMA, SLICES)
        model = corner.model(offsets)
        dies.append(Die(f"{corner.name} mismatch noisy", model, model.calibration_inputs(), NOISE,
                        int(generator.integers(1 << 30))))

    first = corners.get("tt", next(iter(corners.values())))

    # Both ends of both codes, one slice each: a pass on the first coarse code, coarse 0 kept from a
    # pass on coarse 1, the coarse code run out with the fine one in range, both run out, the fine
    # crossing just above and just below fine 15 at coarse 12, and the fine crossing just past fine 0.
    ends = [(0, 0, 2e-3), (0, 3, 0.3e-3), (12, 6, 0.3e-3), (12, 15, -2e-3),
            (12, 15, NEAR), (12, 15, -NEAR), (6, 0, -NEAR)]
    dies.append(placed_die("ends", first, ends))

    # crossings just below a code (it passes) and just above one (it does not), then the same with noise
    codes = [(1, 0), (3, 2), (5, 3), (6, 0), (8, 1), (10, 2), (11, 3)]
    below = [(c, f, NEAR) for c, f in codes]
    above = [(c, f, -NEAR) for c, f in codes]
    dies.append(placed_die("crossing just below a code", first, below))
    dies.append(placed_die("crossing just above a code", first, above))
    dies.append(placed_die("crossing just below a code, noisy", first, below, NOISE, 11))
    dies.append(placed_die("crossing just above a code, noisy", first, above, NOISE, 12))

    # Nine votes on each passing code of one pass, so counting a decision early or late changes the
    # codes, and eight on the first code, so counting one while the macro wakes does too
    model = first.model()
    scripts = {1: Script(5, 3, "coarse"), 3: Script(6, 2, "wake"), 5: Script(8, 5, "fine")}
    for enable in ("off", "late", "on"):
        dies.append(Die(f"marginal votes, EN {enable}", model, model.calibration_inputs(), scripts=scripts,
                        enable=enable))

    # every way of enabling, in turn
    for number, die in enumerate(dies[:-3]):
        die.enable = ("off", "on", "late")[number % 3]
    return dies + shifted_dies(corners)


def shifted_dies(corners, seed=2):
    """Dies calibrated to the targets of a pair: at every corner, shifted down and up, as printed and
    with mismatch, each with noisy votes."""
    generator = np.random.default_rng(seed)
    dies = []
    for corner in corners.values():
        for shift in (-1, 1):
            label = f"{corner.name} shifted {SHIFTS[shift]}"
            mismatched = np.array(corner.offsets) + generator.normal(0.0, OFFSET_SIGMA, SLICES)
            for name, model in ((f"{label}, noisy", corner.model()),
                                (f"{label}, mismatch noisy", corner.model(mismatched))):
                dies.append(Die(name, model, model.calibration_inputs(shift), NOISE,
                                int(generator.integers(1 << 30)), shift=shift))
    for number, die in enumerate(dies):
        die.enable = ("late", "off", "on")[number % 3]
    return dies


def result_failures(die, result, reference):
    """What the logic found on one die against the Python search with the same votes and against the model.

    result and reference hold coarse, fine, first_code_pass and last_code_miss lists.
    """
    failures = []
    for k in range(SLICES):
        got = (result.coarse[k], result.fine[k], bool(result.first_code_pass[k]), bool(result.last_code_miss[k]))
        rules = (reference.coarse[k], reference.fine[k], reference.first_code_pass[k], reference.last_code_miss[k])
        if got != rules:
            failures.append(f"{die.name}, slice {k + 1}: logic gave {describe(got)}, the search rules {describe(rules)}")
        if not (0 <= got[0] <= COARSE_MAX and 0 <= got[1] <= FINE_MAX):
            failures.append(f"{die.name}, slice {k + 1}: codes {got[:2]} outside their range")
            continue

        expected = die.expected(k)
        if die.noise == 0 or k in die.scripts:
            model = (expected.coarse, expected.fine, expected.first_code_pass, expected.last_code_miss)
            if got != model:
                failures.append(f"{die.name}, slice {k + 1}: logic gave {describe(got)}, the model {describe(model)}")
        elif not (expected.first_code_pass or expected.last_code_miss):
            # with noise, a code that the votes put next to the best one is as good
            error = abs(die.error(k, got[0], got[1]))
            allowed = die.best_error(k) + die.fine_step(k, got[0], got[1]) + 3 * die.noise
            if error > allowed:
                failures.append(f"{die.name}, slice {k + 1}: trip {error * 1e3:.3f} mV from the input at "
                                f"{describe(got)}, more than {allowed * 1e3:.3f} mV")
    return failures


def describe(codes):
    coarse, fine, first, miss = codes
    flags = " first-code pass" * bool(first) + " last-code miss" * bool(miss)
    return f"coarse {coarse}, fine {fine}{flags}"
