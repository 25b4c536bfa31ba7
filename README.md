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
CLK ─► static AND with EN (kit cells) ─► clock buffer ───────────────────────────────────────────────┘
```

## Results

Every row of the specification, from the whole sign-off run of commit d1fc793 made by `.ci/run` in a
clean clone on 2026-12-19 (verdict `SIGNOFF OPEN`). All transistor figures come from the schematic
netlists with the kit's models, at the corners of the limits file, with five fixed-seed mismatch samples
for the trim rows and three for the temperature row.

| Row | Limit | Worst value | Where | Netlist | Status |
|---|---|---|---|---|---|
| `staircase_tt` | at most 0 codes | 0 codes | tt fclk_mhz=200 | schematic | met on the schematic |
| `staircase` | at most 0 codes | 0 codes | tt fclk_mhz=200 | schematic | met on the schematic |
| `staircase_400` | at most 0 codes | - |  | - | not measured (stretch) |
| `trim_error` | at most 3 mV | 1.1562 mV | ss_hot sample 4 | schematic | met on the schematic |
| `trim_offset` | none | 4.5898 mV | tt sample 1 | schematic | measured on the schematic (stretch) |
| `trim_temperature` | at most 4 mV | 1.6562 mV | tt temp=105 sample 2 | schematic | met on the schematic (stretch) |
| `noise` | at most 0.6 mV | 0.44689 mV | ss_hot | schematic | met on the schematic |
| `latch` | at most 2.5 ns | 0.71836 ns | ss_cold overdrive_mv=0.5 | schematic | met on the schematic |
| `wake` | at most 150 ns | 138.8 ns | ss_cold | schematic | met on the schematic |
| `active_power` | at most 2 mW | 1.3278 mW | tt fclk_mhz=200 | schematic | met on the schematic |
| `powerdown_current` | at most 5 uA | 2.4521 uA | ff_hot | schematic | met on the schematic |
| `loop_stability` | at least 60 deg | 73.009 deg | ff_hot | schematic | met on the schematic |
| `bias_startup_time` | at most 100 ns | 62.957 ns | ss_hot | schematic | met on the schematic |
| `bias_startup_current` | at least 1 uA | 6.2708 uA | ss_cold | schematic | met on the schematic |
| `model_agreement` | at most 1 mV | - | - | - | pending, not built yet |
| `logic_bench` | at most 0 checks | - | - | - | pending, not built yet |
| `logic_reset` | at most 0 outputs | - | - | - | pending, not built yet |
| `flow_setup_slack` | at least 0 ns | - | - | - | pending, not built yet |
| `flow_hold_slack` | at least 0 ns | - | - | - | pending, not built yet |
| `flow_violations` | at most 0 violations | - | - | - | pending, not built yet |

Notes on the table:

- `trim_error` is met, but in that run its codes came from the calibration search run on the transistors
  by the trim bench. The bench now searches on the model (see the trim bench below), and single runs of
  it are listed there. The slice is a schematic, not an extracted layout, and the search is not yet the
  logic's own in Icarus. Both stay open under `logic` and `comparator_layout` in `signoff/pending`.
- `noise` and `latch` are measured on one slice schematic. The noise figure is an estimate from .noise
  (front end 0.40 mV, latch share 0.19 mV at ss_hot), because ngspice has no periodic noise analysis.
- `staircase_400` (stretch) was not measured at ss_cold: ngspice stopped with a time step too small at
  the testbench's EN buffer. It was met at tt, ss_hot and ff_hot (0 wrong codes).
- `wake` starts from a discharged macro with the SR latches holding 0000000 and the input at VREF + 2 mV.
  In that run the bias lines settled in 51 ns (PF) and 47 ns (NT), the ladder top in 82 ns, and the
  string ends to 1 mV in 201 ns (F16) and 297 ns (F0); the first lasting correct code came at 138.8 ns.
- The model, the logic and its flow, the drawn comparator and three of the four planted faults are not
  built yet; their rows are listed in `signoff/pending`.

A row that is not met stands in `signoff/pending` with its reason, and CI prints that list. Only `SIGNOFF PASS` on the last line of `signoff run` is signed off; `SIGNOFF OPEN`
means that everything that failed is on the pending list.

## Trim bench and model

Each run of the trim bench (`rhotrim/trim.py`) serves one corner and one mismatch sample. It first
sweeps the n-well of one reference follower from about 0.15 V forward to 0.15 V reverse of its source,
in a small deck with the real bias, ref_drive, ladder, string and replicas, and fits the body-effect
curve to the sweep. It then bisects the seven trips on the whole core at the default codes and reads
this sample's ladder and string taps from the core at the first conversion. The model takes those taps,
fits one offset to each slice, and the search runs on it with the logic's rules. Last, the trips are
bisected again at the codes that the search picked. The two trip sets take 15 conversions (8 steps over
+-16 mV and 7 steps over +-8 mV, both 0.125 mV in the end). No conversion is spent on bracket checks,
so a trip that ends within one resolution of its bracket's edge fails the run.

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
with u in place of -V_BS for a PMOS. The coarse gain is dT/dL = 1/(1 + h'(u)). At tt the sweep gives
h(0) = 0.531 V, gamma = 0.354 V^0.5 and 2 phi = 0.916 V, with the fit within 2 uV of the sweep, so
h'(0) = 0.185, the coarse gain is 0.84 and a fine step is 0.78 mV.

The search's votes are all 16 or none without noise, so the two codes around a crossing always tie and
the lower one is kept. That leaves each trip up to one fine step below its tap, which the model
predicts. The model's error against the measured trips comes mostly from the comparator's hysteresis,
which the model does not have (see the drawn comparator in the datasheet).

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
| `benches/` | ngspice testbenches, one for each figure of the specification |
| `rhotrim/` | Python of the benches: trip model, trim harness and calibration search, trip bisection, code checks |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review table, design failures, plots |

## Tools

The project needs these tools, which the machine image provides:

- ngspice 45 with the PDK's OSDI models
- xschem 3.4
- the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`)
- `signoff`, the project's sign-off command (`signoff help`)
- Python 3.11 with numpy, scipy, matplotlib and pytest (installed by `make setup` from `requirements.txt`)

## Running

The main job converts the staircase at the typical corner and writes `doc/staircase_tt.png`:

```
make staircase
```

The tests, which are what CI runs through `.ci/run`, install the Python packages, netlist the
schematics, run the pytest cases and the whole sign-off, print `signoff/pending`, and fail unless
the verdict is `SIGNOFF PASS` or `SIGNOFF OPEN`:

```
make check
```

While designing, one bench at one corner is run with
`signoff sim signoff/rhotrim.toml BENCH --corner tt --out build/NAME`.

## CPU time

The whole sign-off run of commit d1fc793 by `.ci/run` on 8 cores took 50 min 40 s of wall time and
382 core-minutes (user plus system time of the whole `.ci/run`), against a target of about 180
core-minutes. The trim benches take most of it: 20 trim runs and 6 temperature runs of 60 to 100 ngspice
steps each, at about 15 s a step on the whole core of about 1500 transistors, so each run takes 10 to 22
minutes. One whole-macro staircase at tt takes about 4 min 15 s with the other runs on the machine.

Since that run the trim bench takes 17 conversions instead of 56 to 59, and saves only the nodes that
it reads. One run now takes 190 to 330 CPU-seconds and at most about 107 MB of resident memory (the
runs in the table above), against 3 GB before. From these runs the 26 trim and trimtemp runs of a
sign-off should take about 100 core-minutes.

The harness stays at reltol 1e-4. One trip set at the default codes, bisected to 8 uV at reltol 1e-4
and 1e-3 in the same sample, differed by up to 0.375 mV at ss_cold and 0.203 mV at ff_hot, against
the 0.05 mV that a looser tolerance must meet. The looser tolerance saved 40% of the CPU time.
