"""Flow bench: rhotrim_logic with its merge encoder through the stock OpenROAD flow, and its slack at the slow
and fast corners."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

DESIGN = "rhotrim_logic"
PLATFORM = "ihp-sg13g2"
PAIR_PORTS = [f"partner_therm[{k}]" for k in range(7)] + [f"merged_code[{k}]" for k in range(4)]
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}

# One thread: the bench shares the machine with the ngspice benches of the same sign-off, and the router
# spent a fifth more CPU time on two threads than on one.
THREADS = 1


class Failed(Exception):
    pass


def run(command, log, env):
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        tail = Path(log).read_text().splitlines()[-15:]
        raise Failed(f"{' '.join(command[:3])} ... exited {done.returncode}:\n" + "\n".join(tail))


def route_violations(report):
    """Violations left by the detailed router; its report is empty when there are none."""
    if not report.exists():
        raise Failed(f"no router report {report}")
    return len(re.findall(r"violation type:", report.read_text()))


def antenna_violations(logs):
    """Net and pin violations of the last antenna check in the routed design."""
    counts = re.findall(r"ANT-000[12]\] Found (\d+) (?:net|pin) violations", (logs / "5_2_route.log").read_text())
    if len(counts) < 2:
        raise Failed("the routing log has no antenna check")
    return int(counts[-1]) + int(counts[-2])


def unconnected_pair_ports(netlist):
    """Ports of the merge encoder that no cell pin or assignment of the routed netlist reaches."""
    if not netlist.exists():
        raise Failed(f"no routed netlist {netlist}")
    text = netlist.read_text()
    if not re.search(r"^\s*module\s+" + DESIGN + r"\b", text, re.MULTILINE):
        raise Failed(f"{netlist} holds no module {DESIGN}")
    unconnected = []
    for port in PAIR_PORTS:
        name = re.escape(port)
        if not re.search(rf"\.\w+\(\s*{name}\s*\)|\bassign\s+{name}\s*=|=\s*{name}\s*;", text):
            unconnected.append(port)
    return unconnected


def check_counts(report):
    """Slew, fanout and capacitance violations from the flow's final report."""
    text = report.read_text()
    counts = {}
    for kind in ("slew", "fanout", "cap"):
        found = re.search(rf"max {kind} violation count (\d+)", text)
        if not found:
            raise Failed(f"{report} has no max {kind} violation count")
        counts[kind] = int(found.group(1))
    return counts


def timing(results, library, folder, corner, env):
    """Worst setup and hold slack at one corner, read from the flow's own extraction."""
    log = folder / f"timing_{corner}.log"
    env = dict(env, RESULTS=str(results), CORNER_LIB=str(library))
    run(["openroad", "-no_init", "-exit", str(Path.cwd() / "flow/timing.tcl")], log, env)
    return timing_figures(log.read_text(), log)


def timing_figures(text, name="timing log"):
    figures = dict(re.findall(r"^timing (\w+) (\S+)$", text, re.MULTILINE))
    for figure in ("setup_slack_ns", "hold_slack_ns", "slew_violations", "capacitance_violations"):
        if figure not in figures:
            raise Failed(f"{name} has no {figure}")
    try:
        return {figure: float(value) for figure, value in figures.items()}
    except ValueError as error:
        raise Failed(f"{name}: {error}") from error


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    flow_home = Path(os.environ["FLOW_HOME"])
    work = folder / "flow"
    env = dict(os.environ, TMPDIR="/tmp")

    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={Path.cwd() / 'flow/config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={THREADS}"], folder / "flow.log", env)

    tail = Path(PLATFORM) / DESIGN / "base"
    results, reports, logs = work / "results" / tail, work / "reports" / tail, work / "logs" / tail
    violations = {"route": route_violations(reports / "5_route_drc.rpt"), "antenna": antenna_violations(logs)}

    # A merge encoder that synthesis dropped would leave its ports hanging.
    unconnected = unconnected_pair_ports(results / "6_final.v")
    if unconnected:
        raise Failed("the routed logic leaves the merge encoder's ports " + ", ".join(unconnected) + " unconnected")
    print(f"merge encoder: all {len(PAIR_PORTS)} ports of the pair connected in the routed netlist")
    violations.update(check_counts(reports / "6_finish.rpt"))

    setup, hold = [], []
    for corner, library in CORNERS.items():
        figures = timing(results, flow_home / "platforms" / PLATFORM / "lib" / library, folder, corner, env)
        print(f"{corner}: setup slack {figures['setup_slack_ns']:.3f} ns, hold slack {figures['hold_slack_ns']:.3f} ns, "
              f"{figures['slew_violations']:.0f} slew and {figures['capacitance_violations']:.0f} capacitance violations")
        setup.append(figures["setup_slack_ns"])
        hold.append(figures["hold_slack_ns"])
        violations[f"slew {corner}"] = int(figures["slew_violations"])
        violations[f"capacitance {corner}"] = int(figures["capacitance_violations"])

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"the flow and timing took {usage.ru_utime + usage.ru_stime:.1f} CPU-seconds, "
          f"at most {usage.ru_maxrss / 1024:.0f} MB resident")
    print("violations by kind: " + ", ".join(f"{kind} {count}" for kind, count in violations.items()))
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    print(f"violations = {sum(violations.values())}")


if __name__ == "__main__":
    try:
        main()
    except (Failed, KeyError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
