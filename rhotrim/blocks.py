"""Block simulations that give the model its parameters at one corner."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from rhotrim.codes import PERIOD
from rhotrim.model import LADDER_TAPS, MIDPOINT_UNITS, STRING_TAPS, fit_body, sweep_from_table
from rhotrim.ngspice import Failed, Session, inline, subcircuits

# well sweep around the follower's source
SWEEP_SPAN = 0.175
SWEEP_STEP = 0.005

CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# The harness changes the inputs 0.1 ns before a falling clock edge, so the comparator decides on an
# input that has had 2.6 ns to settle. Its StrongARM samples over the first 0.1 ns or so after the edge.
SETTLE_TIME = PERIOD / 2 + 0.1e-9 + 0.1e-9
MEMORY_STEP = 0.004

# input memory as a figure, 2.5 ns after the step at 200 MS/s and 1.75 ns after it at 400 MS/s
MEMORY_FIGURES = {"memory": 2.5e-9, "memory_fast": 1.75e-9}


def sweep_deck_text(root, header, netlist):
    """One reference follower with the core's own bias, ladder and string, its well on a bench source."""
    cells = Path(os.environ["PDK_ROOT"]) / CELLS
    ladder = " ".join(f"L{n}" for n in range(LADDER_TAPS) if n != 12)
    string = " ".join(f"F{n}" for n in range(STRING_TAPS))
    midpoints = " ".join(f"M{n}" for n in MIDPOINT_UNITS)
    return "\n".join([
        "* rhotrim follower well sweep", f".include {header}", f".include {netlist}", f".include {cells}",
        f".include {root}/benches/common/reference.sp", "",
        "vvdda VDDA 0 {vdd}", "vvdd_logic VDDD 0 {vdd}", "vvref vref_source 0 0.2", "rvref vref_source VREF 20",
        "xtie_hi EN VDDD 0 sg13g2_tiehi", "xenable_inv ENB EN VDDA 0 sg13g2_inv_1", "",
        "* PF and NT come from ref_drive with its own ladder and string, as in the core",
        f"xenvironment VDDA VDDA VDDA 0 EN ENB VREF PB PF NT {ladder} {string} {midpoints} reference_environment", "",
        "* follower pair of one comparator, loaded by its preamplifier",
        "xinput VDDA 0 VREF in_shift in_shift PF follower",
        "xreference VDDA 0 VREF ref_shift well PF follower",
        "xpreamp VDDA 0 in_shift ref_shift pre_p pre_n NT preamp",
        "* well fed through about the trim mux's resistance",
        "vwell well_source 0 0.8", "rwell well_source well 10k",
        ".end"]) + "\n"


def well_sweep(folder, header, netlist, vdd, temperature, taps=()):
    """h(u) of the reference follower, fitted to a DC sweep of its well, with PF and the voltages of
    `taps` (vector names) at the operating point."""
    folder = Path(folder)
    deck = folder / "sweep.sp"
    deck.write_text(sweep_deck_text(Path.cwd(), header, netlist))
    taps = list(taps)
    saved = list(dict.fromkeys(["v(ref_shift)", "v(well)", "v(vref)", "v(pf)"] + taps))
    session = Session(deck, folder, "sweep.log")
    try:
        text = session.run(f"option temp={temperature}", "save " + " ".join(saved), "op")
        if f"TEMP = {temperature:.6f}" not in text:
            raise Failed(f"the well sweep did not run at {temperature} C")
        source, pf = session.values(["v(ref_shift)", "v(pf)"])
        if vdd - pf < 0.2:
            raise Failed(f"the well sweep's follower is unbiased (PF {pf:.3f} V)")
        values = session.values(taps) if taps else []
        session.run(f"dc vwell {source - SWEEP_SPAN:.6f} {source + SWEEP_SPAN:.6f} {SWEEP_STEP}",
                    "set wr_singlescale", "set wr_vecnames", "wrdata sweep.txt v(well) v(ref_shift) v(vref)")
    finally:
        session.close()
    reverse_bias, source_gate = sweep_from_table(folder / "sweep.txt")
    return fit_body(reverse_bias, source_gate), pf, values


def reference_sweep(folder, header, netlist, vdd, temperature):
    """Body-effect curve of a reference follower, and the ladder and string taps at the operating point.

    The follower sits on the core's own bias, reference drive, ladder, string and replicas, so its
    taps are those of the core without mismatch of the slices.
    """
    ladder = [f"v(l{n})" if n != 12 else "v(vref)" for n in range(LADDER_TAPS)]
    string = [f"v(f{n})" for n in range(STRING_TAPS)]
    body, _, taps = well_sweep(folder, header, netlist, vdd, temperature, ladder + string)
    return body, taps[:LADDER_TAPS], taps[LADDER_TAPS:]


def _batch(folder, name, text):
    """Run a deck in batch mode in folder and return its output."""
    deck = Path(folder) / name
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    (Path(folder) / (deck.stem + ".log")).write_text(output)
    if result.returncode != 0 or re.search(r"^\s*(error|fatal)", output, re.IGNORECASE | re.MULTILINE):
        raise Failed(f"{name} stopped: " + " ".join(output.strip().splitlines()[-3:]))
    return output


def _figure(output, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", output, re.MULTILINE)
    if len(found) != 1:
        raise Failed(f"{len(found)} lines '{name} = number' in the output, one expected")
    value = float(found[0])
    if not np.isfinite(value):
        raise Failed(f"{name} is {found[0]}")
    return value


def _slice_deck_head(root, header, netlist, title):
    cells = Path(os.environ["PDK_ROOT"]) / CELLS
    return [title, f".include {header}", f".include {netlist}", f".include {cells}"], subcircuits(netlist)


def input_noise(folder, header, netlist, root=None):
    """Input-referred rms noise of one slice in V, from the noise bench's own deck and estimate."""
    root = Path.cwd() if root is None else Path(root)
    lines, skip = _slice_deck_head(root, header, netlist, "* rhotrim model: input noise of one slice")
    # the noise bench's title line is kept as a comment below ours
    lines.append(inline(root / "benches/noise.sp", skip))
    output = _batch(folder, "noise.sp", "\n".join(lines) + "\n")
    return _figure(output, "input_mv") * 1e-3, _figure(output, "preamp_gain")


def memory_deck_text(root, header, netlist, level=0.2, step=MEMORY_STEP, start=1e-9, record=SETTLE_TIME + 0.2e-9):
    """One slice on the reference environment, clock held low, with a step on its input.

    The preamp output is taken over a transient of `record` after the step, which starts from the
    operating point before the step, and at the operating point after it.
    """
    root = Path(root)
    lines, skip = _slice_deck_head(root, header, netlist, "* rhotrim model: input settling of one slice")
    ladder = " ".join(f"l{n}" for n in range(LADDER_TAPS) if n != 12)
    string = " ".join(f"f{n}" for n in range(STRING_TAPS))
    midpoints = " ".join(f"m{n}" for n in MIDPOINT_UNITS)
    difference = "v(xslice.xcore.pre_p) - v(xslice.xcore.pre_n)"
    lines += [inline(root / "spice/slice.spice", skip), inline(root / "benches/common/reference.sp", skip),
              "vdda vdda 0 {vdd}", "vssa vssa 0 0", "vref vref 0 0.2", "ven en 0 {vdd}", "venb enb 0 0",
              f"xenvironment vdda vdda vdda vssa en enb vref pbias pf nt {ladder} {string} {midpoints} reference_environment",
              "vvddd vddd 0 {vddd}", "vhigh high 0 {vddd}", "vlow low 0 0",
              "vclk clk_source 0 0", "xclk1 clk_bar clk_source vdda vssa sg13g2_inv_1",
              "xclk2 clk clk_bar vdda vssa sg13g2_inv_4",
              "* the step comes at once, as the harness applies it, through the bench's 1 kOhm",
              f"vin vin_source 0 pwl(0 {level} {start} {level} {start + 1e-12} {level + step})",
              "vafter vin_moved vin_source 0", "rin vin_moved vin 1k",
              "* coarse 6 and fine 8, no calibration",
              "xslice vdda vssa vddd vin low low low low l6 l7 l8 l9 l10 l11 vref l13 l14 l15 l16 l17 l18 vref vref",
              "+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15",
              "+ low high high low low low low high pf nt clk q slice",
              "xload q_buffered q vdda vssa sg13g2_buf_1",
              ".control", "set noaskquit", "save v(xslice.xcore.pre_p) v(xslice.xcore.pre_n)",
              f"tran 5p {start + record:.4g} 0 20p", f"let moving = {difference}",
              "set wr_singlescale", "wrdata memory.txt moving",
              f"alter vafter dc={step}", "op", f"let after = {difference}", "echo after = $&after",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def memory_from_output(output, path, delays, start=1e-9):
    """Share of an input step still missing at the preamp output at each of `delays` after the step."""
    after = _figure(output, "after")
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    try:
        if not rows or any(len(row) != 2 for row in rows):
            raise ValueError
        times, moving = np.array(rows, dtype=float).T
    except ValueError:
        raise ValueError(f"{path}: not two columns of numbers") from None
    if not (np.all(np.isfinite(moving)) and np.all(np.diff(times) > 0)):
        raise ValueError(f"{path}: times that do not rise or values that are not finite")
    if times[0] > start or times[-1] < start + max(delays):
        raise ValueError(f"{path}: the record does not hold the step and its settling")
    before = moving[0]
    if abs(after - before) < 1e-6:
        raise ValueError("the preamp output did not move with the step")
    return [float((after - np.interp(start + delay, times, moving)) / (after - before)) for delay in delays]


def input_settling(folder, header, netlist, delays, root=None):
    """Shares of a step on one slice's input still missing at the preamp output at each of `delays`."""
    root = Path.cwd() if root is None else Path(root)
    output = _batch(folder, "memory.sp", memory_deck_text(root, header, netlist, record=max(delays) + 0.2e-9))
    return memory_from_output(output, Path(folder) / "memory.txt", delays)


def input_memory(folder, header, netlist, root=None):
    """Share of the previous input that a decision still sees, from a step on one slice."""
    return input_settling(folder, header, netlist, [SETTLE_TIME], root)[0]
