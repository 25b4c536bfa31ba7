"""Reset test of rhotrim_logic in Icarus: outputs that were ever X or Z once reset was applied, and
outputs off their reset value while reset was low."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl" / "rhotrim_logic.sv"
MERGE_SOURCE = ROOT / "rtl" / "rhotrim_merge.sv"
BENCH = ROOT / "benches" / "logic" / "reset_tb.sv"

UNKNOWN = re.compile(r"^unknown (\w+) during (.+) at ([0-9.]+) ns$")
WRONG = re.compile(r"^wrong (\w+) during (.+) at ([0-9.]+) ns$")
DONE = re.compile(r"^reset test done: (\d+) samples of (\d+) outputs, (\d+) in reset of (\d+) reset values$")


class Failed(Exception):
    pass


def read_printout(text):
    """Outputs that the test saw unknown, and those that it saw off their reset value in reset, from
    its printout, which must end with its closing line."""
    unknown, wrong, done = [], [], None
    for line in text.splitlines():
        line = line.strip()
        if match := UNKNOWN.match(line):
            if match[1] not in unknown:
                unknown.append(match[1])
        elif match := WRONG.match(line):
            if match[1] not in wrong:
                wrong.append(match[1])
        elif match := DONE.match(line):
            done = match
    if done is None:
        raise ValueError("the reset test stopped before its closing line")
    if 0 in (int(done[1]), int(done[2]), int(done[3]), int(done[4])):
        raise ValueError(f"the reset test looked at nothing ({done[0]})")
    if len(unknown) > int(done[2]):
        raise ValueError(f"the reset test names {len(unknown)} unknown outputs of {done[2]}")
    if len(wrong) > int(done[4]):
        raise ValueError(f"the reset test names {len(wrong)} wrong reset values of {done[4]}")
    return unknown, wrong


def unknown_outputs(text):
    return read_printout(text)[0]


def wrong_reset_values(text):
    return read_printout(text)[1]


def run(folder, source=SOURCE, bench=BENCH, merge_source=MERGE_SOURCE):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise Failed(f"{tool} is not installed")
    program = folder / "reset.vvp"
    program.unlink(missing_ok=True)
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program), str(source), str(merge_source), str(bench)],
                           capture_output=True, text=True)
    (folder / "build.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0 or not program.exists():
        raise Failed(f"iverilog failed:\n{built.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    (folder / "reset.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise Failed(f"vvp exited with {ran.returncode}:\n{ran.stderr.strip()}")
    return ran.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    text = run(folder)
    for line in text.splitlines():
        if UNKNOWN.match(line.strip()) or WRONG.match(line.strip()):
            print(line.strip())
    unknown, wrong = read_printout(text)
    print(f"unknown_outputs = {len(unknown)}")
    print(f"wrong_reset_values = {len(wrong)}")


if __name__ == "__main__":
    try:
        main()
    except (Failed, OSError, ValueError) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        sys.exit(1)
