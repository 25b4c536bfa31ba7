"""Reset test of rhotrim_logic in Icarus: outputs that were ever X or Z once reset was applied."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl" / "rhotrim_logic.sv"
BENCH = ROOT / "benches" / "logic" / "reset_tb.sv"

UNKNOWN = re.compile(r"^unknown (\w+) during (.+) at ([0-9.]+) ns$")
DONE = re.compile(r"^reset test done: (\d+) samples of (\d+) outputs$")


class Failed(Exception):
    pass


def unknown_outputs(text):
    """Outputs that the test saw unknown, from its printout, which must end with its closing line."""
    names, done = [], None
    for line in text.splitlines():
        line = line.strip()
        if match := UNKNOWN.match(line):
            if match[1] not in names:
                names.append(match[1])
        elif match := DONE.match(line):
            done = match
    if done is None:
        raise ValueError("the reset test stopped before its closing line")
    if int(done[1]) == 0 or int(done[2]) == 0:
        raise ValueError(f"the reset test looked at nothing ({done[0]})")
    if len(names) > int(done[2]):
        raise ValueError(f"the reset test names {len(names)} unknown outputs of {done[2]}")
    return names


def run(folder, source=SOURCE, bench=BENCH):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise Failed(f"{tool} is not installed")
    program = folder / "reset.vvp"
    program.unlink(missing_ok=True)
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program), str(source), str(bench)],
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
        if UNKNOWN.match(line.strip()):
            print(line.strip())
    print(f"unknown_outputs = {len(unknown_outputs(text))}")


if __name__ == "__main__":
    try:
        main()
    except (Failed, OSError, ValueError) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        sys.exit(1)
