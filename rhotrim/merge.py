"""15-level code of a pair of macros, one shifted down a quarter LSB and the other up."""

SLICES = 7
LEVELS = 2 * SLICES + 1


def interleave(down, up):
    """The 14 decisions in the order of their trips: slice k of the down macro sits 4 mV below slice k
    of the up macro, and both lie 4 mV below slice k + 1 of the down macro."""
    if len(down) != SLICES or len(up) != SLICES:
        raise ValueError(f"each macro gives {SLICES} decisions")
    bits = []
    for low, high in zip(down, up):
        if low not in (0, 1) or high not in (0, 1):
            raise ValueError(f"decisions must be 0 or 1, not {low!r} and {high!r}")
        bits += [low, high]
    return bits


def merge(down, up):
    """Code 0 to 14: the interleaved thermometer code with each bit replaced by the majority of itself
    and its two neighbours (1 below the lowest trip, 0 above the highest), then counted."""
    padded = [1, *interleave(down, up), 0]
    return sum(1 for k in range(1, len(padded) - 1) if padded[k - 1] + padded[k] + padded[k + 1] >= 2)
