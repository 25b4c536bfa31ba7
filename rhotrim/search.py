"""Offset calibration search, as the retention logic runs it on all seven comparators at once."""

from dataclasses import dataclass, field

COARSE_MAX = 12
FINE_MAX = 15
VOTES = 16


@dataclass
class Result:
    coarse: list
    fine: list
    first_code_pass: list = field(default_factory=list)
    last_code_miss: list = field(default_factory=list)
    steps: int = 0


def passed(votes, total=VOTES):
    """A majority of decisions says the reference has passed the input."""
    return 2 * votes > total


def _pass_up(decide, codes, index, top, total):
    """Step one code of every unfinished comparator up from 0 until it passes.

    decide(codes) gives, per comparator, how many of `total` decisions say that the
    reference has passed the input. Returns the step at which each passed (None if
    never), the votes seen at each step, and the number of steps taken.
    """
    count = len(codes)
    crossing = [None] * count
    history = [[] for _ in range(count)]
    steps = 0
    for step in range(top + 1):
        active = [k for k in range(count) if crossing[k] is None]
        if not active:
            break
        for k in active:
            codes[k][index] = step
        votes = decide([tuple(code) for code in codes])
        steps += 1
        if len(votes) != count:
            raise ValueError(f"decide gave {len(votes)} vote counts for {count} comparators")
        for k in active:
            if not 0 <= votes[k] <= total:
                raise ValueError(f"vote count {votes[k]} outside 0..{total}")
            history[k].append(votes[k])
            if passed(votes[k], total):
                crossing[k] = step
    return crossing, history, steps


def search(decide, count=7, total=VOTES):
    """Coarse pass with FINE held at 0, then a fine pass from 0.

    The coarse code steps back one from the first passing code. The fine code keeps
    whichever of the two codes around its crossing has its vote count nearer half of
    `total`; on a tie the lower code is kept. Both codes saturate. A comparator is flagged
    when its fine pass passes on the first code of the whole range (coarse 0, fine 0) or
    never passes on the last one (coarse 12, fine 15), where no code can place its trip.
    An end of one pass alone is not flagged, because the other code still reaches the
    crossing: the coarse pass often fails at 12 on an outer slice whose fine code then
    trims it, and a fine pass that starts on the coarse code that just failed can pass
    there on noisy votes.
    """
    codes = [[0, 0] for _ in range(count)]
    first, miss = [False] * count, [False] * count

    crossing, _, coarse_steps = _pass_up(decide, codes, 0, COARSE_MAX, total)
    for k in range(count):
        if crossing[k] is None:
            codes[k][0] = COARSE_MAX
        elif crossing[k] == 0:
            codes[k][0] = 0
        else:
            codes[k][0] = crossing[k] - 1
        codes[k][1] = 0

    crossing, history, fine_steps = _pass_up(decide, codes, 1, FINE_MAX, total)
    for k in range(count):
        if crossing[k] is None:
            codes[k][1], miss[k] = FINE_MAX, codes[k][0] == COARSE_MAX
        elif crossing[k] == 0:
            codes[k][1], first[k] = 0, codes[k][0] == 0
        else:
            above, below = history[k][crossing[k]], history[k][crossing[k] - 1]
            nearer_above = abs(2 * above - total) < abs(2 * below - total)
            codes[k][1] = crossing[k] if nearer_above else crossing[k] - 1

    return Result([code[0] for code in codes], [code[1] for code in codes], first, miss, coarse_steps + fine_steps)
