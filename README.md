# rhotrim

rhotrim is a 3-bit windowed flash error ADC for the digital power-conversion controller of a
microcontroller, on IHP SG13G2. Seven comparators trip 8 mV apart around a 0.20 V reference that the
controller supplies, so the output is a seven-bit thermometer code with zero error on the middle
comparator. It converts at 200 MS/s from 1.08 to 1.32 V over -40 to 105 C and is powered down between
control bursts.

Each comparator's offset is trimmed in two steps. A coarse code picks another tap of a resistor ladder
(4 mV a tap), and a fine code moves the n-well of the PMOS source follower that buffers that tap. The
body effect turns 5 mV on the well into about 0.8 mV on the trip point. The input passes through a
matched follower whose well is tied to its own source. The codes live in an always-on retention
register, so a wake-up needs no new calibration.

## Block diagram

```
VREF ─┬─► ref_drive: loop A forces VREF on R_set (rppd) ─► I_L ─┬─► ladder top L24 (12 units to L12 = VREF)
      │              loop B forces VREF on R_tset (rhigh) ─► I_T │   L12 on VREF, 50 units below to an EN switch
      │                                                          ├─► preamp tails (NT), follower sources (PF)
      └─► 3 replica followers (well = source) ─► F8 of trim_string ◄┴── I_T in at F16, out at F0, 5 mV a segment

slice k (k = 1…7, nominal tap n_k = 6 + 2(k - 1)):
  VIN ─► cal switch ─► input follower (well = source) ──────────────► preamp ─► strongarm ─► srlatch ─► THERM[k-1]
  L(n_k - 6 … n_k + 6) ─► coarse_mux ─► MIM filter ─► reference follower (well = trim_mux output) ─┘   ▲
  F0…F15 ─► trim_mux (FINE_k) ─► well of the reference follower                                      │
bias (constant-gm mirror, EN-gated start-up, wake boost) ─► loop amplifier tails                      │
wake boost ─► loop B's mirror pulled to its level, string pre-charged, F0 and F16 tied to F8     │
CLK ─► static AND with EN (kit cells) ─► clock buffer ───────────────────────────────────────────────┘
```

## Results

Every row of both configurations, from the whole sign-off run of commit a07b327 made by `.ci/run` in a
clean clone on 2026-12-20 (verdicts `SIGNOFF OPEN` for `rhotrim` and `SIGNOFF PASS` for `comparator`).
Every bench that holds a slice simulated the C-only extraction of the drawn comparator core, and the
other blocks (ladder, ref_drive, bias, string, muxes, replicas, kit cells) as schematics, at the corners
of the limits files. The trim rows used five fixed-seed mismatch samples and the temperature row three.
signoff labels a row "met on the schematic" whenever any block of its netlist is a schematic, so the
Netlist column below says which parts were extracted. Each worst value is the worst over corners and
samples.

| Row | Limit | Worst value | Where | Netlist | Status |
|---|---|---|---|---|---|
| `staircase_tt` | at most 0 codes | 0 codes | tt fclk_mhz=200 | extracted comparator | met |
| `staircase` | at most 0 codes | 0 codes | all four corners, fclk_mhz=200 | extracted comparator | met |
| `staircase_400` | at most 0 codes | 14 codes | ss_cold and ss_hot, fclk_mhz=400 | extracted comparator | missed (stretch) |
| `trim_error` | at most 3 mV | 1.1905 mV | ss_hot sample 2 | extracted comparator | met |
| `trim_offset` | none | 9.125 mV | ff_hot sample 5 | extracted comparator | measured (stretch) |
| `trim_temperature` | at most 4 mV | 2.375 mV | tt temp=105 sample 3 | extracted comparator | met (stretch) |
| `noise` | at most 0.6 mV | 0.396 mV | ss_hot | extracted comparator | met |
| `latch` | at most 2.5 ns | 1.272 ns | ss_cold overdrive_mv=0.5 | extracted comparator | met |
| `wake` | at most 150 ns | 58.81 ns | ss_cold | extracted comparator | met |
| `active_power` | at most 2 mW | 1.383 mW | tt fclk_mhz=200 | extracted comparator | met |
| `powerdown_current` | at most 5 uA | 2.568 uA | ff_hot | extracted comparator | met |
| `loop_stability` | at least 60 deg | 73.01 deg | ff_hot | schematic | met |
| `bias_startup_time` | at most 100 ns | 63.15 ns | ss_hot | schematic | met |
| `bias_startup_current` | at least 1 uA | 6.271 uA | ss_cold | schematic | met |
| `model_agreement` | at most 1 mV | - | - | - | pending, not built yet |
| `logic_bench` | at most 0 checks | - | - | - | pending, not built yet |
| `logic_reset` | at most 0 outputs | - | - | - | pending, not built yet |
| `flow_setup_slack` | at least 0 ns | - | - | - | pending, not built yet |
| `flow_hold_slack` | at least 0 ns | - | - | - | pending, not built yet |
| `flow_violations` | at most 0 violations | - | - | - | pending, not built yet |
| `wake_trip_settle` (project) | at most 150 ns | 66.3 ns | ss_cold | extracted comparator | met |
| `wake_well_forward` (project) | at most 150 mV | 94.39 mV | ss_cold | extracted comparator | met |
| `wake_well_forward_fast` (project) | at most 150 mV | 74.61 mV | ff_hot record_ns=200 | extracted comparator | met |
| `comparator_latch` | at most 2.5 ns | 1.214 ns | ss_cold overdrive_mv=0.5 | extracted layout | met |

Notes on the table:

- The trim codes are picked by the search on the model, and the trips are bisected on the whole core.
  The search is not yet the logic's own in Icarus, which stays open under `logic` in `signoff/pending`.
- The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis.
- `latch` and `comparator_latch` time each decision from the trip of its own direction, because the
  drawn comparator has 0.37 to 0.92 mV of hysteresis (datasheet, drawn comparator). The hysteresis is
  open in `signoff/pending`.
- `staircase_400` (stretch) gave 0 wrong codes at tt and ff_hot. At ss_cold and ss_hot the extracted
  comparator's decision no longer fits the 1.25 ns half period at 400 MHz. It is listed in
  `signoff/pending`.
- The drawn comparator is clean in the kit's KLayout DRC deck and matches in netgen, and its planted
  layout fault (`follower_well`) fails LVS. The planted `bias_startup` fault fails its row.
- `wake` starts from a discharged macro with the SR latches holding 0000000 and the input 2 mV below
  the ideal trip of slice 7, which settles last. At ss_cold it records 524 ns after EN. At ff_hot, where
  only the well bias is judged, it records 200 ns, since the bias lines, the string ends and every trip
  settle there within 125 ns of EN.
- The staircase and wake rows above came from decks with tie cells on the code pins. Those decks now
  carry the calibration logic in Icarus (see Logic in the macro benches). One staircase at tt and
  fclk_mhz=200 then gave 0 wrong codes, 0 wrong encoder codes and 1.383 mW, and one wake at ss_cold gave
  the first code at 59.58 ns, trip settling at 67.07 ns, 91.79 mV of well bias and 0 wrong encoder codes.
  EN there follows the enable request on the next falling clock edge, 4 ns after the old deck's EN.
- The project row `codestep_settle` (at most 80 ns) came after that run. Its bench gave 37.78 ns at
  ss_cold.

A row that is not met stands in `signoff/pending` with its reason, and CI prints that list. Only
`SIGNOFF PASS` on the last line of `signoff run` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list.

## Trim bench and model

Each run of the trim bench (`rhotrim/trim.py`) serves one corner and one mismatch sample. It first
sweeps the n-well of one reference follower from about 0.15 V forward to 0.15 V reverse of its source,
in a small deck with the real bias, ref_drive, ladder, string and replicas, and fits the body-effect
curve to the sweep. It then bisects the seven trips on the whole core at the default codes and reads
this sample's ladder and string taps from the core at the first conversion. The model takes those taps,
fits one offset to each slice, and the search runs on it with the logic's rules. Last, the trips are
bisected again at the codes that the search picked. The first set takes 7 steps over +-16 mV around the
ideal trips. The second takes 5 steps over +-4 mV around the model's predicted trips, or in `trimtemp`,
whose model belongs to 27 C, 6 steps over +-8 mV around the ideal ones. Every set ends at 0.25 mV, so
each trip is known within 0.125 mV, and a run takes 12 conversions (13 in `trimtemp`). No conversion is
spent on bracket checks, so a trip that ends within one resolution of its bracket's edge fails the run.
The harness integrates with the trapezoidal rule, which takes a fifth fewer iterations than gear, and
falls back to gear for a conversion made again after a stall.

ngspice has no noise, so a bisection step can put an input within microvolts of a trip. The latch then
may still rest between the rails at the capture edge, or stall ngspice's time step. The first is taken
by its side of half the supply and counted (`unresolved_decisions`), and the second is made again from a
fresh operating point, at most three times a run (`retried_conversions`, counted in `conversions`).

The model (`rhotrim/model.py`) gives slice k at coarse code c and fine code f the trip

```
T_k(c, f) = L(n_k + c - 6) + h(F_f - y) - h(0) + offset_k,   where   y = L(n_k + c - 6) + h(F_f - y)
h(u) = Vsg0 + gamma * (sqrt(2 phi + u) - sqrt(2 phi))
```

Here y is the reference follower's source, L and F are the ladder's and the string's taps, and h is
the follower's source-gate voltage against its well-to-source reverse bias u. h is the body-effect form
of equation A.12 in "Digitally-Calibrated Reconfigurable Analog-to-Digital Converters" (Appendix A.1.2),
with u in place of -V_BS for a PMOS. The coarse gain is dT/dL = 1/(1 + h'(u)). In one trim run at tt
without mismatch (`signoff sim signoff/rhotrim.toml trim --corner tt --samples 0`, 2026-12-20) the sweep gave
h(0) = 0.531 V, gamma = 0.354 V^0.5 and 2 phi = 0.916 V, with the fit within 2 uV of the sweep, so
h'(0) = 0.185, the coarse gain is 0.84 and a fine step is 0.78 mV.

The search's votes are all 16 or none without noise, so the two codes around a crossing always tie and
the lower one is kept. That leaves each trip up to one fine step below its tap, which the model
predicts. The model's error against the measured trips comes mostly from the comparator's hysteresis,
which the model does not have (see the drawn comparator in the datasheet).

## Logic in the macro benches

The staircase and wake benches run the calibration logic (`rtl/rhotrim_logic.sv`) in Icarus Verilog
inside ngspice, through XSPICE's d_cosim. Its retention register drives CAL and the 56 code pins at its
reset values, and its encoder's 3-bit code is written beside THERM. In the wake bench the controller
asks for the macro at `t_enable`, and the logic launches EN on the next falling clock edge through a
kit buffer. The staircase keeps EN on a kit tie cell, since it starts from an operating point.

| Signal | Direction | Path |
|---|---|---|
| CLK, reset, enable request, THERM0..6 | into the logic | adc_bridge at half of VDDD, 10 ps |
| CAL, COARSEk_3..0, FINEk_3..0 | to the macro | d_cosim 100 ps, hold latch, dac_bridge with 100 ps edges at VDDD levels, 2 kOhm |
| EN | to the macro | d_cosim 100 ps, dac_bridge, kit buffer |
| code[2:0] | to the post script | d_cosim 100 ps, dac_bridge |

`make netlist` compiles the wrapper `benches/common/logic_cosim.sv` with the RTL into
`build/logic/rhotrim_logic_cosim.vvp`. The decks name it through signoff's `$ROOT`, and signoff links it
into each run folder. Three traps of d_cosim shaped the wrapper and `benches/common/logic_cosim.sp`:

- The Icarus shim of ngspice 45 carries at most 32 bits a port, so the wrapper's outputs are three
  ports of 28 coarse, 28 fine and 5 status bits, which d_cosim joins into its one output vector. The
  first node of a d_cosim vector goes to the most significant bit of the first port.
- d_cosim gives 0 on every output through the operating point. Each pin therefore passes an XSPICE
  latch that holds the register's reset value until 2 ns, when the register has driven the same value
  for over a nanosecond. The latches and their initial states are written at build time by
  `benches/common/logic_cosim_reset.sv`, which resets the logic in Icarus and fails on an unknown pin.
- With an XSPICE device in the circuit ngspice lowers trtol from 7 to 1 for the whole circuit. The
  decks set `xtrtol` to 7, the tolerance that they had with tie cells.

The post scripts read the code a quarter period after the rising edge that follows a conversion's
capture edge, and compare it with the thermometer count of THERM after the encoder's three-input
majority. A conversion is wrong when THERM or the code is wrong (`wrong_codes`), and the code's own
misses are printed as `wrong_encoder_codes`. In the wake bench the first correct code must have a right
code too.

### Wait of the search

After each code step the search waits WAIT = 16 clocks before it counts votes, because a well that moves
to another string tap settles with the string, not with the mux. The `codestep` bench sets that wait. It
starts from an operating point at ss_cold with the default coarse codes, CAL low and the input at
VREF + 2 mV, steps the fine codes of all seven slices from 0 to 15 together on a rising clock edge, from
a kit flop on VDDD through a kit buffer, and steps them back 160 ns later. Each trip is the reference
follower's output minus the input follower's, divided by the input followers' gain, which a 2 mV step of
the input at the end gives as in the wake bench. CAL stays low so that the input followers see that
step. The search raises CAL, which moves only the input followers' gates to their taps.

In one run (`signoff sim signoff/rhotrim.toml codestep --corner ss_cold`, 64 CPU-seconds) every trip
moved by 11.0 to 11.2 mV over the fine range and came within 0.1 mV of its settled value 36.9 ns after
the step up and 37.8 ns after the step down (`settle_ns` = 37.8). Sixteen clocks (80 ns) leave a margin
of two, and 30 steps of 16 + 16 clocks take 4.8 us, under the 10 us planned for a calibration. The
project row `codestep_settle` holds `settle_ns` under 80 ns at ss_cold, the slowest corner. The same
deck gave 33.1 ns at ss_hot, 27.4 ns at tt and 19.4 ns at ff_hot. A settling time is trusted only when
the trips then stay settled as long again, so the 160 ns hold judges up to 80 ns.

The clock gives only the two edges that launch the steps, and each is also a decision. With the
200 MHz clock running throughout, as in the search, the step down came within 0.1 mV about a clock
later (near 42 ns), and a record long enough for both steps would take about 17 CPU-minutes (see
doc/failures.md).

## Ports of rhotrim_analog

| Port | Direction | Level | Function |
|---|---|---|---|
| VDDA, VSSA | supply | 1.08 to 1.32 V | analog supply and ground |
| VREF | in | 0.20 V | reference from the controller, ladder centre tap |
| VIN | in | 0.15 to 0.25 V | feedback voltage to be converted |
| CLK | in | CMOS | sampling clock, 200 MHz, latches evaluate while high |
| EN | in | CMOS | high to convert, low for power-down, changed only while CLK is low |
| CAL | in | CMOS | high connects each comparator input to its own nominal tap |
| COARSEk_3..0 | in | CMOS | coarse code of slice k, 0 to 12 (13 to 15 act as 12) |
| FINEk_3..0 | in | CMOS | fine code of slice k, 0 to 15 |
| THERM0..6 | out | CMOS | decisions, valid from about 1 ns after CLK rises until the next rise |

THERM is captured by the logic on the falling edge of CLK. The code inputs come from the retention
register at the VDDA level.

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: `ref_drive`, `ladder`, `bias`, `follower`, `trim_string`, `trim_mux`, `coarse_mux`, `preamp`, `strongarm`, `srlatch` |
| `spice/` | hand-written levels above them: `comparator`, `slice`, `rhotrim_analog` (with `rhotrim_core`, whose slices have their own inputs) |
| `layout/` | Magic script that draws the comparator core, the KLayout pass that adds EXTBlock over its resistors, and its picture |
| `benches/` | ngspice testbenches, one for each figure of the specification, their shared reference environment, and the crossed-corner configuration |
| `rhotrim/` | Python of the benches: trip model, trim harness and calibration search, trip bisection, code checks |
| `signoff/` | sign-off configurations of the macro and of the drawn comparator, the locked limits and the pending list |
| `tests/` | pytest cases, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review table, design failures, plots |

## Tools

The project needs these tools, which the machine image provides:

- ngspice 45 with the PDK's OSDI models
- xschem 3.4
- Magic 8.3 and netgen 1.5 with the kit's technology files, and KLayout 0.30 with its Python module
- the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`)
- `signoff`, the project's sign-off command (`signoff help`)
- Python 3.11 with numpy, scipy, matplotlib, klayout and pytest (installed by `make setup` from `requirements.txt`)
- Icarus Verilog 13 (`iverilog`, `vvp`) and ngspice's `ivlng` library, through which XSPICE's d_cosim runs it

## Running

The main job converts the staircase at the typical corner and writes `doc/staircase_tt.png`:

```
make staircase
```

The tests, which are what CI runs through `.ci/run`, install the Python packages, netlist the
schematics, draw the comparator, run the pytest cases and the whole sign-off of both configurations
(`signoff/rhotrim.toml` and `signoff/comparator.toml`), print `signoff/pending`, and fail unless each
verdict is `SIGNOFF PASS` or `SIGNOFF OPEN`:

```
make check
```

`make layout` draws the comparator into build/layout, `make layout_png` renews its picture in doc/, and
`make crossed` runs the crossed corners of the datasheet outside CI.

While designing, one bench at one corner is run with
`signoff sim signoff/rhotrim.toml BENCH --corner tt --out build/NAME`.

## CPU time and memory

The whole run of commit a07b327 by `.ci/run` in a clean clone on 8 cores (`/usr/bin/time -v bash
.ci/run`, 2026-12-20) took 32 min 34 s of wall time and 154.7 core-minutes (9246 s user and 35 s
system), within the budget of 180 core-minutes. The largest process of the run peaked at 409 MB of
resident memory. Each run of a bench is one single-threaded ngspice, so its wall time from the run
folder's file times is its CPU time:

| Bench | Runs | Core-minutes |
|---|---|---|
| trim | 20 | 51.8 |
| staircase (200 and 400 MS/s) | 8 | 37.2 |
| wake (ss_cold 524 ns, ff_hot 200 ns) | 2 | 23.6 |
| trimtemp | 6 | 16.7 |
| comparator_latch (the comparator's own sign-off) | 4 | 9.3 |
| latch | 1 | 5.3 |
| powerdown | 1 | 4.5 |
| startup, stability, noise | 9 | 3.3 |
| faults, netlists, layout, DRC, LVS, extraction and pytest | | about 3 |

Every trim run took 12 conversions and every trimtemp run 13, against the limit of 20, and no
conversion was made again. Their ngspice processes took 129 to 189 CPU-seconds each and peaked at 124 MB
of resident memory, against 3 GB before the harness saved only the nodes that it reads.

With the logic in Icarus, one staircase at tt took 269.6 CPU-seconds against 266.4 and 250.8 in two
runs of the tie-cell deck, with 3.6% more time points, and one wake at ss_cold took 1169 against about
1253. The codestep bench, added since, takes about a minute.

The first whole run (commit d1fc793, schematic slices) took 382 core-minutes, and the run of commit
2ecd730, with the drawn comparator in and 15 conversions a trim run, took 236.8. The cuts since then are
in doc/failures.md. The harness and the wake deck integrate with the trapezoidal rule, which one trip
set at the default codes, bisected to 8 uV under both rules, moved by at most 31 uV at ss_cold and not
at all at ff_hot. The harness stays at reltol 1e-4, since under the trapezoidal rule reltol 3e-4 moved a
trip by up to 0.125 mV and 1e-3 by up to 1.8 mV, against the 0.05 mV that a looser tolerance must meet.
