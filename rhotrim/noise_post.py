"""Share of the preamplifier loads in the noise bench's front-end figure."""

import math
import os
import re
import sys
from pathlib import Path

# The preamp loads are the comparator's only kit resistors, and every kit resistor model holds NR1.
LOAD_PATTERN = re.compile(r"^onoise_total_n\.xslice\.xcore\..*\.nr1_body thermal noise$")
LINE = re.compile(r"^(.+?)\s+=\s+(\S+)$")


def read_totals(path):
    """Integrated noise of each contributor, from ngspice's 'print all' of the noise totals plot."""
    totals = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ValueError(f"{path}:{number}: not a 'name = value' line")
        value = float(match.group(2))
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{path}:{number}: {match.group(2)} is no noise voltage")
        totals[match.group(1)] = value
    if not totals:
        raise ValueError(f"{path}: no noise totals")
    return totals


def read_gain(path):
    found = re.findall(r"^preamp_gain = (\S+)$", Path(path).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} lines 'preamp_gain = number', one expected")
    gain = float(found[0])
    if not gain > 0:
        raise ValueError(f"{path}: preamp gain {gain} is not positive")
    return gain


def loads_mv(totals, gain, least=2):
    """Input-referred rms noise of the preamp loads' thermal noise, in mV."""
    loads = [value for name, value in totals.items() if LOAD_PATTERN.match(name)]
    if len(loads) < least:
        raise ValueError(f"{len(loads)} preamp load resistors in the noise totals, at least {least} expected")
    return 1e3 * math.sqrt(sum(value ** 2 for value in loads)) / gain


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    share = loads_mv(read_totals(folder / "noise_totals.txt"), read_gain(folder / "run.log"))
    print(f"loads_mv = {share:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"noise post-processing failed: {error}", file=sys.stderr)
        sys.exit(1)
