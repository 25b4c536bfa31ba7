"""Checks of the logic's pins over one calibration, and the encoders' expected codes."""

from dataclasses import dataclass

from rhotrim.merge import LEVELS, merge
from rhotrim.search import COARSE_MAX, FINE_MAX, VOTES

SLICES = 7
STEPS = COARSE_MAX + 1 + FINE_MAX + 1

# SHIFT field (bit 0 down, bit 1 up) and pins (shift_down, shift_up) of each shift
SHIFT_FIELD = {-1: 0b01, 0: 0b00, 1: 0b10}
SHIFT_PINS = {-1: (1, 0), 0: (0, 0), 1: (0, 1)}


def encode(therm):
    """3-bit code of a seven-bit THERM word (bit k for slice k): three-input majority, then the ones."""
    if not 0 <= therm < 1 << SLICES:
        raise ValueError(f"THERM word {therm} is not seven bits")
    bits = [1] + [therm >> k & 1 for k in range(SLICES)] + [0]
    return sum(bits[k] + bits[k + 1] + bits[k + 2] >= 2 for k in range(SLICES))


def _bits(therm):
    if not 0 <= therm < 1 << SLICES:
        raise ValueError(f"THERM word {therm} is not seven bits")
    return [therm >> k & 1 for k in range(SLICES)]


def merge_code(down, up):
    """15-level code of the THERM words of the macro shifted down and of the one shifted up."""
    return merge(_bits(down), _bits(up))


def level_words(level):
    """THERM words of the down and up macros at a merged level of 0 to 14, without bubbles.

    The trips rise down slice 1, up slice 1, down slice 2 and so on, and the lowest `level` of them
    have passed.
    """
    if not 0 <= level < LEVELS:
        raise ValueError(f"level {level} is outside 0 to {LEVELS - 1}")
    down = sum(1 << position // 2 for position in range(0, level, 2))
    up = sum(1 << position // 2 for position in range(1, level, 2))
    return down, up


def merge_cases():
    """Word pairs for the merge: every level, then each with one wrong bit or two adjacent wrong bits
    of either macro, then with one wrong bit in each macro on neighbouring trips."""
    flips = [1 << k for k in range(SLICES)] + [3 << k for k in range(SLICES - 1)]
    cases = []
    for level in range(LEVELS):
        down, up = level_words(level)
        cases.append((down, up))
        for mask in flips:
            cases += [(down ^ mask, up), (down, up ^ mask)]
        for k in range(SLICES):
            cases.append((down ^ 1 << k, up ^ 1 << k))
            if k + 1 < SLICES:
                cases.append((down ^ 1 << k + 1, up ^ 1 << k))
    return list(dict.fromkeys(cases))


@dataclass(frozen=True)
class Sample:
    """Pins sampled in the low half of one clock, after the rising edge numbered index."""

    index: int
    coarse: tuple
    fine: tuple
    cal: int
    en: int
    busy: int
    shift: tuple = None

    def codes(self):
        return tuple(zip(self.coarse, self.fine))


def split_codes(word, slices=SLICES):
    return tuple(word >> 4 * k & 15 for k in range(slices))


def _changes(samples):
    """Indices of the samples whose codes differ from the sample before."""
    return [now.index for before, now in zip(samples, samples[1:]) if now.codes() != before.codes()]


def _steps(values):
    return [after - before for before, after in zip(values, values[1:]) if after != before]


def trace_failures(samples, wait, wake, name="search"):
    """Pin-level rules of one calibration, from samples that start before it and end after it.

    The search is the run of samples with busy high. Through it CAL and EN stay high, the codes start
    at 0, every code steps up by one except one final step back, the coarse codes stop before any fine
    code leaves 0, and each code launch leaves room for wait settling clocks and 16 decisions (and
    wake clocks after EN rises) before the next. After it the codes stay and CAL is low.
    """
    failures = []
    if not samples:
        return [f"{name}: no samples"]
    if any(None in (s.coarse, s.fine, s.cal, s.en, s.busy) for s in samples):
        return [f"{name}: a pin was unknown during the calibration"]
    indices = [s.index for s in samples]
    if indices != list(range(indices[0], indices[0] + len(indices))):
        return [f"{name}: samples are not one a clock"]

    busy = [position for position, s in enumerate(samples) if s.busy]
    if not busy:
        return [f"{name}: the search never started"]
    start, end = busy[0], busy[-1]
    if busy != list(range(start, end + 1)):
        failures.append(f"{name}: busy fell during the search")
    if start == 0 or end + 1 >= len(samples):
        return failures + [f"{name}: the samples do not cover the whole search"]
    search = samples[start:end + 1]
    after = samples[end + 1:]

    # CAL and EN through the search, CAL released after it
    low = [s.index for s in search if not (s.cal and s.en)]
    if low:
        failures.append(f"{name}: CAL or EN low during the search, first after edge {low[0]}")
    if any(s.cal for s in after):
        failures.append(f"{name}: CAL high after the search")

    # start at 0, then up by one, one step back at most, and never past the top
    if search[0].codes() != ((0, 0),) * SLICES:
        failures.append(f"{name}: the search did not start from codes 0, but {search[0].codes()}")
    span = search + after[:1]
    for k in range(SLICES):
        for label, values, top in (("COARSE", [s.coarse[k] for s in span], COARSE_MAX),
                                   ("FINE", [s.fine[k] for s in span], FINE_MAX)):
            steps = _steps(values)
            backs = [position for position, step in enumerate(steps) if step != 1]
            if max(values) > top:
                failures.append(f"{name}: {label} of slice {k + 1} reached {max(values)}, past {top}")
            if backs and (steps[backs[0]] != -1 or backs[0] != len(steps) - 1):
                failures.append(f"{name}: {label} of slice {k + 1} stepped {steps}, not up by one with one step back last")

    # FINE at 0 while COARSE moves
    fine_moved = False
    for before, now in zip(span, span[1:]):
        if now.coarse != before.coarse and (fine_moved or any(now.fine)):
            failures.append(f"{name}: COARSE moved after edge {now.index}, once FINE had left 0")
            break
        fine_moved = fine_moved or any(now.fine)

    # settling and votes between launches, counted from the search's first edge and from EN's rise
    launches = [search[0].index] + [index for index in _changes(span) if index > search[0].index]
    gaps = [later - earlier for earlier, later in zip(launches, launches[1:])]
    short = [gap for gap in gaps if gap < wait + VOTES]
    if short:
        failures.append(f"{name}: codes launched {min(short)} clocks apart, fewer than {wait} + {VOTES}")
    rise = next((s.index for before, s in zip(samples, samples[1:]) if s.en and not before.en), None)
    if rise is not None and len(launches) > 1 and launches[1] < rise + wake + 1 + VOTES:
        failures.append(f"{name}: codes launched {launches[1] - rise} clocks after EN rose, fewer than "
                        f"{wake} + 1 + {VOTES}")
    if len(search) > wake + STEPS * (wait + VOTES + 1) + 1:
        failures.append(f"{name}: the search took {len(search)} clocks, more than {STEPS} steps allow")

    # final codes held
    held = [s.index for s in after if s.codes() != after[0].codes()]
    if held:
        failures.append(f"{name}: codes changed after the search, at edge {held[0]}")
    return failures
