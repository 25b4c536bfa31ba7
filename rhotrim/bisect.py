"""Trip points of several comparators found at once by bisection."""


def bisect_trips(decide, low, high, steps, count=None, check_ends=True):
    """Bisect every comparator's trip point in the same run.

    decide(inputs) converts once with comparator k's input at inputs[k] and returns
    True where the comparator says the input is above its trip. low and high bracket
    each trip (lists, or one number for all with `count`). Returns the midpoints after `steps` halvings
    and, per comparator, whether the bracket held (high decided above, low below).

    With check_ends false the two ends are never converted. A trip outside its bracket then
    ends in the last resolution step next to an edge, so a bracket holds only where the
    midpoint lies more than one resolution inside both edges.
    """
    if steps < 1:
        raise ValueError("bisection needs at least one step")
    for bound in (low, high):
        if isinstance(bound, (list, tuple)):
            count = len(bound) if count is None else count
    if count is None:
        raise ValueError("give the number of comparators where both bounds are single numbers")
    low = list(low) if isinstance(low, (list, tuple)) else [low] * count
    high = list(high) if isinstance(high, (list, tuple)) else [high] * count
    if len(low) != len(high):
        raise ValueError("low and high differ in length")
    if any(b <= a for a, b in zip(low, high)):
        raise ValueError("every bracket must have low below high")

    if check_ends:
        ends = decide(high), decide(low)
        if len(ends[0]) != count or len(ends[1]) != count:
            raise ValueError("decide gave the wrong number of decisions")
        bracketed = [bool(up) and not bool(down) for up, down in zip(*ends)]
    edges = list(zip(low, high))

    for _ in range(steps):
        middle = [(a + b) / 2 for a, b in zip(low, high)]
        above = decide(middle)
        if len(above) != count:
            raise ValueError("decide gave the wrong number of decisions")
        # above the trip at the middle: the trip lies below it
        high = [m if up else b for b, m, up in zip(high, middle, above)]
        low = [a if up else m for a, m, up in zip(low, middle, above)]
    found = [(a + b) / 2 for a, b in zip(low, high)]
    if not check_ends:
        bracketed = [bottom + (top - bottom) / 2 ** steps < trip < top - (top - bottom) / 2 ** steps
                     for trip, (bottom, top) in zip(found, edges)]
    return found, bracketed
