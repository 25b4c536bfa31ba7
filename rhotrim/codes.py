"""Thermometer codes of the converter and their check on a simulated staircase."""

import math

VREF = 0.20
LSB = 0.008
TRIPS = [VREF + (k - 3) * LSB for k in range(7)]
PERIOD = 5e-9


def expected(level):
    """Thermometer code for an input level in volts: bit k is 1 above the ideal trip k."""
    return tuple(int(level > trip) for trip in TRIPS)


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        names = handle.readline().split()
        if not names:
            raise ValueError(f"{path}: no header line")
        columns = {name: [] for name in names}
        for number, line in enumerate(handle, 2):
            words = line.split()
            if len(words) != len(names):
                raise ValueError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
            for name, word in zip(names, words):
                value = float(word)
                if not math.isfinite(value):
                    raise ValueError(f"{path}:{number}: {word} in column {name}")
                columns[name].append(value)
    if not columns[names[0]]:
        raise ValueError(f"{path}: no data")
    return columns


def value_at(times, values, at):
    """Linear interpolation, refusing a time outside the record."""
    if not times[0] <= at <= times[-1]:
        raise ValueError(f"time {at:.4g} s lies outside the record ({times[0]:.4g} to {times[-1]:.4g} s)")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = 0.0 if span == 0 else (at - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def crossings(times, values, threshold, rising):
    """Times where a waveform crosses the threshold in one direction."""
    found = []
    for i in range(1, len(times)):
        before, after = values[i - 1] - threshold, values[i] - threshold
        if (before < 0 <= after) if rising else (before >= 0 > after):
            share = before / (before - after)
            found.append(times[i - 1] + share * (times[i] - times[i - 1]))
    return found


def check(columns, vdd, clock="v(clk)", level="v(vin_source)", window="v(window)", bits="v(therm{})", window_level=0.5):
    """Conversions in the window and the wrong ones among them.

    A conversion starts at a rising clock edge and is read at the next falling edge,
    as the logic captures it. Its expected code comes from the source level at the rising
    edge. A bit between 10% and 90% of vdd counts as wrong.
    """
    times = columns["time"]
    rises = crossings(times, columns[clock], vdd / 2, True)
    falls = crossings(times, columns[clock], vdd / 2, False)
    results = []
    for start in rises:
        if value_at(times, columns[window], start) < window_level:
            continue
        end = next((fall for fall in falls if fall > start), None)
        if end is None:
            continue
        want = expected(value_at(times, columns[level], start))
        got = []
        for k in range(7):
            volts = value_at(times, columns[bits.format(k)], end)
            got.append(1 if volts > 0.9 * vdd else 0 if volts < 0.1 * vdd else None)
        results.append((start, end, want, tuple(got)))
    if not results:
        raise ValueError("no conversion lies in the measurement window")
    wrong = [result for result in results if result[2] != result[3]]
    return results, wrong


def thermometer_count(bits):
    """Ones of a thermometer code after each bit takes the majority of itself and its neighbours.

    Below the lowest bit the code counts as 1 and above the highest as 0, so a lone bubble is removed.
    """
    padded = [1, *bits, 0]
    return sum(padded[k] + padded[k + 1] + padded[k + 2] >= 2 for k in range(len(bits)))


def encoder_check(columns, results, vdd, clock="v(clk)", bits="v(code{})"):
    """The logic's 3-bit code for each conversion, and the conversions whose code disagrees with THERM.

    The encoder registers THERM on the falling edge that reads a conversion and gives its code from
    the next rising edge on, so the code is read a quarter period after that edge and compared with
    the thermometer count of THERM. A code bit between 10% and 90% of vdd reads as None and disagrees.
    A conversion with an undecided THERM bit is not judged, since check() already counts it wrong.
    """
    times = columns["time"]
    rises = crossings(times, columns[clock], vdd / 2, True)
    if len(rises) < 2:
        raise ValueError("the clock rises fewer than twice, so it has no period")
    quarter = (rises[-1] - rises[0]) / (len(rises) - 1) / 4
    codes, wrong = [], []
    for start, end, _, got in results:
        following = next((rise for rise in rises if rise > end), None)
        if following is None or following + quarter > times[-1]:
            raise ValueError(f"the record ends before the code of the conversion at {start * 1e9:.2f} ns")
        code = []
        for k in range(3):
            volts = value_at(times, columns[bits.format(k)], following + quarter)
            code.append(1 if volts > 0.9 * vdd else 0 if volts < 0.1 * vdd else None)
        value = None if None in code else code[0] + 2 * code[1] + 4 * code[2]
        codes.append((start, value))
        if None not in got and value != thermometer_count(got):
            wrong.append((start, value, thermometer_count(got)))
    return codes, wrong


def first_lasting(results, also_wrong=()):
    """Index of the first conversion from which every later one is right, or None.

    also_wrong holds the start times of conversions that are wrong for another reason.
    """
    index = None
    for number, (start, _, want, got) in enumerate(results):
        if want != got or start in also_wrong:
            index = None
        elif index is None:
            index = number
    return index


def settle_time(times, values, band):
    """Last time that a waveform lies outside its final value plus or minus band."""
    final = values[-1]
    for i in range(len(values) - 1, -1, -1):
        if abs(values[i] - final) > band:
            return times[min(i + 1, len(times) - 1)]
    return times[0]
