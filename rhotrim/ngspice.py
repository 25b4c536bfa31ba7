"""A running ngspice that takes commands through a pipe, for searches that decide step by step."""

import re
import subprocess
import time
from pathlib import Path


class Failed(RuntimeError):
    pass


class Session:
    """ngspice in pipe mode on one deck. Results go through files, because its console output is reordered."""

    def __init__(self, deck, folder, log_name="ngspice.log"):
        self.folder = Path(folder)
        self.count = 0
        self.log = open(self.folder / log_name, "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.run("echo started")

    def run(self, *commands):
        """Send commands and wait until ngspice has carried them all out. Any error line fails."""
        self.count += 1
        marker = f"@@done{self.count}@@"
        began = time.monotonic()
        self.process.stdin.write("\n".join(commands) + f"\necho {marker}\n")
        self.process.stdin.flush()
        seen = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(seen))
                self.log.flush()
                raise Failed("ngspice stopped: " + "".join(seen[-5:]).strip())
            seen.append(line)
            if marker in line and "->" not in line:
                break
        text = "".join(seen)
        self.log.write(text + f"# {time.monotonic() - began:.2f} s\n")
        self.log.flush()
        for line in seen:
            lowered = line.lower()
            if lowered.lstrip().startswith(("error", "fatal")) or "timestep too small" in lowered \
                    or "simulation(s) aborted" in lowered or "no such vector" in lowered:
                raise Failed(f"ngspice: {line.strip()}")
        return text

    def values(self, expressions):
        """Evaluate expressions of the last analysis, one number each."""
        path = self.folder / "values.txt"
        path.unlink(missing_ok=True)
        self.run("echo " + " ".join(f"$&{expression}" for expression in expressions) + " > values.txt")
        words = path.read_text().split()
        if len(words) != len(expressions):
            raise Failed(f"ngspice gave {len(words)} values for {len(expressions)} expressions")
        return [float(word) for word in words]

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=30)
        except (OSError, subprocess.TimeoutExpired):
            self.process.kill()
        self.log.close()


SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)


def subcircuits(path):
    """Names of the subcircuits that a netlist file defines, in lower case."""
    return {match.group(1).lower() for line in Path(path).read_text().splitlines() if (match := SUBCKT.match(line))}


def inline(path, skip=(), depth=0):
    """Text of a SPICE file with its .include lines resolved, less the subcircuits named in skip.

    A command bench gets the listed cells from signoff's netlist, and ngspice would keep the first of two
    definitions without an error, so the copies in the project's own files are dropped here.
    """
    if depth > 8:
        raise Failed(f"{path}: includes nest too deep")
    path = Path(path)
    skip = {name.lower() for name in skip}
    lines, dropping = [], None
    for line in path.read_text().splitlines():
        if dropping:
            if ENDS.match(line):
                dropping = None
            continue
        subckt, include = SUBCKT.match(line), INCLUDE.match(line)
        if subckt and subckt.group(1).lower() in skip:
            dropping = subckt.group(1)
        elif include:
            lines.append(inline(path.parent / include.group(1).strip("\"'"), skip, depth + 1).rstrip("\n"))
        else:
            lines.append(line)
    if dropping:
        raise Failed(f"{path}: .subckt {dropping} has no .ends")
    return "\n".join(lines) + "\n"
