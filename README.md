# rhotrim

rhotrim is a 3-bit windowed flash error ADC for the digital power-conversion controller of a
microcontroller, on IHP SG13G2. Seven comparators trip 8 mV apart around a 0.20 V reference that the
controller supplies, so the output is a seven-bit thermometer code with zero error on the middle
comparator. It converts at 200 MS/s from 1.08 to 1.32 V over -40 to 105 C and is powered down between
control bursts.

Each comparator's offset is trimmed in two steps. A coarse code picks another tap of a resistor ladder
(4 mV a tap), and a fine code moves the n-well of the PMOS source follower that buffers that tap. The
body effect turns 4.5 mV on the well into about 0.7 mV on the trip point. The input passes through a
matched follower whose well is tied to its own source. The codes live in an always-on retention
register, so a wake-up needs no new calibration.

Two macros calibrated a quarter LSB (2 mV) below and above their 3-bit trips make a 4-bit converter:
their 14 trips lie 4 mV apart, and the logic merges the two thermometer codes into a code of 0 to 14
whose middle level is the bin from VREF - 2 mV to VREF + 2 mV (datasheet, 4-bit mode).

## Block diagram

```
VREF ─┬─► ref_drive: loop A forces VREF on R_set (rppd) ─► I_L ─┬─► ladder top L24 (12 units to L12 = VREF)
      │              loop B forces VREF on R_tset (rhigh) ─► I_T │   L12 on VREF, 50 units below to an EN switch
      │                                                          ├─► preamp tails (NT), follower sources (PF)
      └─► 3 replica followers (well = source) ─► F8 of trim_string ◄┴── I_T in at F16, out at F0, 4.5 mV a segment

slice k (k = 1…7, nominal tap n_k = 6 + 2(k - 1)):
  VIN, or under CAL one of L(n_k), M(n_k - 1), M(n_k) ─► input follower (well = source) ─► preamp ─► strongarm ─► srlatch ─► THERM[k-1]
  L(n_k - 6 … n_k + 6) ─► coarse_mux ─► MIM filter ─► reference follower (well = trim_mux output) ─┘   ▲
  F0…F15 ─► trim_mux (FINE_k) ─► well of the reference follower                                      │
bias (constant-gm mirror, EN-gated start-up, wake boost) ─► loop amplifier tails                      │
wake boost ─► loop B's mirror pulled to its level, string pre-charged, F0 and F16 tied to F8     │
CLK ─► static AND with EN (kit cells, VDDD) ─► level shifter ─► clock buffer (VDDA) ─────────────────┘
EN ─► level shifter ─► EN and its complement on VDDA;  CAL, COARSEk, FINEk ─► inverters on VDDD ─► switch gates
SHIFT_DOWN, SHIFT_UP ─► decode with CAL on VDDD ─► cal switch gates;  M5…M18: 2 x 41.2 kOhm dividers with 0.4 pF, one across each unit L(n)-L(n+1)
```

## Results

Every row of both configurations, from the whole sign-off run of commit d6356e7 made by `.ci/run` in a
clean clone on 2026-12-21. Both configurations ended `SIGNOFF PASS`. Every bench that holds a slice
simulated the C-only extraction of the drawn comparator core, and the other blocks (ladder, ref_drive,
bias, string, muxes, replicas, kit cells) as schematics, at the corners of the limits files. The trim
rows used five fixed-seed mismatch samples and the temperature row three. signoff labels a row "met on
the schematic" whenever any block of its netlist is a schematic, so the Netlist column below says which
parts were extracted. Each worst value is the worst over corners and samples, and the margin is the
distance from the worst value to the limit.

| Row | Limit | Worst value | Margin | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| `staircase_tt` | at most 0 codes | 0 codes | none to spare | tt fclk_mhz=200 | extracted comparator, logic in d_cosim | met |
| `staircase` | at most 0 codes | 0 codes | none to spare | all four corners, fclk_mhz=200 | extracted comparator, logic in d_cosim | met |
| `staircase_400` | at most 0 codes | 14 codes | missed by 14 | ss_cold and ss_hot fclk_mhz=400 (0 at tt and ff_hot) | extracted comparator, logic in d_cosim | missed (stretch) |
| `trim_error` | at most 3 mV | 1.4189 mV | 1.58 mV (53%) | tt sample 3 | extracted comparator, search in Icarus | met |
| `trim_offset` | none | 9.5 mV | | greatest of 20 | extracted comparator | measured (stretch) |
| `trim_temperature` | at most 4 mV | 1.75 mV | 2.25 mV (56%) | tt temp=-40 sample 1 | extracted comparator, search in Icarus | met (stretch) |
| `noise` | at most 0.6 mV | 0.5260 mV | 0.074 mV (12%) | ss_hot | extracted comparator | met |
| `latch` | at most 2.5 ns | 1.351 ns | 1.15 ns (46%) | ss_cold overdrive_mv=0.5 | extracted comparator | met |
| `wake` | at most 150 ns | 54.70 ns | 95.3 ns (64%) | ss_cold | extracted comparator, logic in d_cosim | met |
| `active_power` | at most 2 mW | 1.553 mW | 0.45 mW (22%) | tt fclk_mhz=200 | extracted comparator | met |
| `powerdown_current` | at most 5 uA | 3.081 uA | 1.92 uA (38%) | ff_hot | extracted comparator | met |
| `loop_stability` | at least 60 deg | 73.02 deg | 13.0 deg (22%) | ff_hot | schematic | met |
| `bias_startup_time` | at most 100 ns | 63.28 ns | 36.7 ns (37%) | ss_hot | schematic | met |
| `bias_startup_current` | at least 1 uA | 6.271 uA | 5.27 uA | ss_cold | schematic | met |
| `model_agreement` | at most 1 mV | 0.875 mV | 0.125 mV (12%) | ff_hot (0.5 at the other corners) | extracted comparator against the model | met |
| `logic_bench` | at most 0 checks | 0 checks | none to spare | Icarus, no corners | RTL around the model | met |
| `logic_reset` | at most 0 outputs | 0 outputs | none to spare | Icarus, no corners | RTL | met |
| `flow_setup_slack` | at least 0 ns | 0.2659 ns | 0.27 ns | slow and fast corners, 5% derate | routed logic with the merge encoder | met |
| `flow_hold_slack` | at least 0 ns | 0.0969 ns | 0.10 ns | slow and fast corners, 5% derate | routed logic with the merge encoder | met |
| `flow_violations` | at most 0 violations | 0 violations | none to spare | routed logic | routed logic with the merge encoder | met |
| `wake_trip_settle` (project) | at most 150 ns | 67.20 ns | 82.8 ns (55%) | ss_cold | extracted comparator, logic in d_cosim | met |
| `wake_well_forward` (project) | at most 150 mV | 101.18 mV | 48.8 mV (33%) | ss_cold | extracted comparator, logic in d_cosim | met |
| `wake_well_forward_fast` (project) | at most 150 mV | 62.68 mV | 87.3 mV (58%) | ff_hot record_ns=200 | extracted comparator, logic in d_cosim | met |
| `jumps` (project) | at most 0 codes | 0 codes | none to spare | all four corners, fclk_mhz=200 | extracted comparator, logic in d_cosim | met |
| `model_fine_step` (project) | at most 1 mV | 0.798 mV | 0.20 mV (20%) | ff_hot | extracted comparator | met |
| `input_memory` (project) | at most 0.05 | 0.0324 | 0.018 (35%) | ss_hot | extracted comparator | met |
| `input_memory_400` (project) | at most 0.12 | 0.1048 | 0.015 (13%) | ss_hot | extracted comparator | met (stretch) |
| `codestep_settle` (project) | at most 80 ns | 38.45 ns | 41.6 ns (52%) | ss_cold | extracted comparator | met |
| `powerdown_low_logic_supply` (project) | at most 5 uA | 3.059 uA | 1.94 uA (39%) | ff_hot vddd=1.08 | extracted comparator | met |
| `level_shifter_start` (project) | at most 0 shifters | 0 shifters | none to spare | all four corners | schematic | met |
| `coarse_tap_resistance` (project) | at most 3000 Ohm | 2615 Ohm | 385 Ohm (13%) | ss_hot vddd=1.08 | schematic | met |
| `trim_well_error` (project) | at most 100 uV | 9.57 uV | 90 uV (90%) | ss_hot vddd=1.08 | schematic | met |
| `logic_reset_values` (project) | at most 0 outputs | 0 outputs | none to spare | Icarus, no corners | RTL | met |
| `midpoint_error` (project) | at most 0.1 mV | 0.0152 mV | 0.085 mV (85%) | tt sample 2 (sub-uV without mismatch) | schematic, five mismatch samples | met |
| `shift_error` (project) | at most 1.5 mV | 0.6334 mV | 0.87 mV (58%) | tt (0.44 to 0.63 over the corners) | extracted comparator, search in Icarus | met |
| `shift_coarse_reach` (project) | at least 4 sigma | 4.059 sigma | 0.059 sigma (1.5%) | ss_hot | model of the extracted comparator | met |
| `staircase4` (project) | at most 0 codes | 0 codes | none to spare | tt | extracted comparator, merge encoder in d_cosim | met |
| `jumps4` (project) | at most 0 codes | 0 codes | none to spare | tt | extracted comparator, merge encoder in d_cosim | met |
| `comparator_latch` (comparator) | at most 2.5 ns | 1.011 ns | 1.49 ns (60%) | ss_cold overdrive_mv=0.5 | extracted layout | met |

Notes on the table:

- The trim codes are picked by `rhotrim_logic` in Icarus on each sample's fitted model, and the trips
  are bisected on the whole core. Each trip after trim is known within 0.19 mV (0.075 mV in the shift
  bench), and `trim_error`, `trim_offset`, `trim_temperature` and `shift_error` are bounds: the worst
  distance from the middle of a trip's last bracket plus half the bisection's resolution.
- `model_agreement` is a bound: the worst difference between the model's trip and the middle of the
  transistors' bracket over every fine code and coarse codes 0, 6 and 12, plus the half resolutions of
  both sides (see the model bench below).
- `input_memory` is signed. At tt the input path overshoots slightly and the share still missing is
  -0.0175, which lies as far inside the limit as +0.0175 would.
- The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis.
- `latch` and `comparator_latch` time each decision with exactly the overdrive beyond the static trip.
  The benches bisect the static trip from operating points, where the input has stood still, measure
  the share of a step that the next decision misses once in each direction, and place each timed input
  beyond its target by that share. After a 2 mV step the trips of the two directions now differ by
  -0.11 to -0.73 mV (`memory_split_mv`, comparator alone, ss_cold to ff_hot): a decision low leaves the
  next trip lower. The input memory at ff_hot (0.007) explains only about 0.03 mV of this, so the rest
  follows the previous decision. Its cause has not been traced.
- `staircase_400` (stretch) gave 0 wrong codes at tt and ff_hot, and 14 on the staircase with 8 more at
  the first conversion after a jump at both ss_cold and ss_hot. The input now settles there (`memory_fast`
  at most 0.104), and the misses come from the decision, which takes 1.36 ns on 0.5 mV at ss_cold in the
  slice bench against the 1.25 ns half period at 400 MHz. It is listed in `signoff/pending`.
- `wake` starts from a discharged macro with the SR latches holding 0000000 and the input 2 mV below
  the ideal trip of slice 7, which settles last. The controller asks for conversions at 20 ns and the
  logic launches EN on the next falling clock edge. At ss_cold the bench records 300 ns after EN and
  compares every trip with its value at the end of the record. A settling time counts only when the
  record then holds every trip settled for as long again, so 300 ns cover the 150 ns limit. At
  ff_hot, where only the well bias is judged, it records 200 ns, since the bias lines, the string ends
  and every trip settled there within 125 ns of EN in a 524 ns record of the first drawn comparator.
- The staircase steps its input 0.3 period after a rising clock edge, once the latches have decided, and
  ends with eight full-window jumps, whose wrong codes the `jumps` row counts.
- The drawn comparator is clean in the kit's KLayout DRC deck and matches in netgen, and its planted
  layout fault (`follower_well`) fails LVS. The planted faults `bias_startup` (start-up injector on the
  wrong gate line), `fine_bits` (the slice's two lowest fine bits exchanged, which puts a trip beyond
  its bracket in the model bench, so `model_agreement` reads the lower bound 1.125 mV),
  `search_step_back` (the coarse pass keeps its first passing code), `code_inverters_on_vdda` (slice
  3's VDDD pin on VDDA, 7.00 uA in `powerdown_low_logic_supply`) and `midpoint_wrong_unit` (the divider
  of M11 drawn across L10-L11, 3.99 mV in `midpoint_error`) each failed their rows in that run.
- The power-down and active power figures count the macro's own VDDD pin with VDDA and VREF. With
  VDDD at 1.08 V the macro drew 3.06 uA in power-down at ff_hot, against 23.2 uA before the code
  inverters moved to VDDD (doc/failures.md). The power-down record now ends 150 ns after EN falls,
  where the macro is still discharging, so both power-down figures read about 0.2 uA above those of
  the 300 ns record of commit 54ab0ef (2.85 and 2.68 uA). The switch rows hold the switch gates at 1.08 V at every
  corner, which is also the crossing with VDDA at 1.32 V at ff_hot.
- The 400 MS/s staircase missed the same codes as before the level shifters went in.
- The 4-bit rows are described in the datasheet (4-bit mode). `shift_error` trims each corner's model
  at the targets 2 mV below and above and bisects the trips at the picked codes on the whole core, and
  prints each term of its budget. `shift_coarse_reach` holds the coarse reach of slice 1 shifted down
  and slice 7 shifted up to 4 sigma of the trim budget's 4.8 mV offset spread. It reached 3.99 sigma
  at ss_hot in the first run (commit 2b1e164), before the ladder's EN switches were widened
  (doc/failures.md). `staircase4` and `jumps4` run two macros shifted down and up on one input at the
  shift bench's codes at tt. `midpoint_error` judges five mismatch samples beside each corner, because
  without mismatch only switch leakage moves a midpoint.
- `shift_error` draws its noisy votes with seed 0. Reruns of the command by hand with seeds 1 and 2
  (outside CI, commit d6356e7) read up to 1.009 mV at tt and 1.110 mV at ff_hot, within the 1.5 mV;
  the datasheet (4-bit mode) gives each.

**Offset before trim.** The trim bench fits one offset to each slice of each sample. Over the 140
offsets of that run (seven slices, five seeds, four corners) the mean was -0.23 mV, the sample standard
deviation 3.58 mV and the largest magnitude 9.78 mV. The same five seeds serve every corner, so the
140 values are 35 die-slices seen at four corners and the sigma is an estimate from them. The SHIFT
decode and the new cal switches changed the netlist order in which ngspice draws mismatch again, so
these are other dies than those of commit 54ab0ef (3.77 mV then) and of the runs before commit 7799410
(3.61 mV). The coarse code reaches about 20 mV either way, and 19.48 mV on the outer side of a shifted
outer slice, which is 5.4 sigma of 3.58 mV.

## Trim bench and model

Each run of the trim bench (`rhotrim/trim.py`) serves one corner and one mismatch sample. It first
sweeps the n-well of one reference follower from about 0.15 V forward to 0.15 V reverse of its source,
in a small deck with the real bias, ref_drive, ladder, string and replicas, and fits the body-effect
curve to the sweep. It then bisects the seven trips on the whole core at the default codes and reads
this sample's ladder and string taps from the core at the first conversion. The model takes those taps,
fits one offset to each slice, and `rhotrim_logic` runs its search on the model in Icarus. The bench
fails unless the Python copy of the search (`rhotrim/search.py`) picks the same codes and flags on the
same model. Last, the trips are bisected again at the codes that the logic picked. The first set takes
6 steps over +-16 mV around the ideal trips and ends at 0.5 mV, so each offset is known within 0.25 mV.
The second takes 4 steps over +-3 mV around the model's predicted trips and ends at 0.375 mV, so a trip
there is known within 0.19 mV. Both sets place each input so that the input memory (see the model bench
below), measured at the start of the run on one slice, cancels, and a run takes 10 conversions. In
`trimtemp`, whose model belongs to 27 C and whose sets run at two temperatures, the second set takes
6 steps over +-8 mV around the ideal trips and ends at 0.25 mV, both sets are plain bisections, and a
run takes 12 conversions. No conversion is spent on bracket checks, so a trip that ends within one
resolution of its bracket's edge fails the run. The harness
integrates with the trapezoidal rule, which takes a fifth fewer iterations than gear, and falls back to
gear for a conversion made again after a stall.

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
with u in place of -V_BS for a PMOS. The coarse gain is dT/dL = 1/(1 + h'(u)). In the model bench's run at tt
of the sign-off run of commit 23de182 the sweep of the resized follower (16 um by 0.5 um) gave h(0) = 0.472 V, gamma = 0.351 V^0.5
and 2 phi = 0.914 V, with the fit within 2.7 uV of the sweep, so h'(0) = 0.184, the coarse gain is 0.84
and a fine step on the 4.5 mV string segment is 0.71 to 0.75 mV on the transistors.

ngspice's devices are silent in a transient, so the trim bench gives each decision of the model
0.528 mV rms of Gaussian input noise (`DECISION_NOISE` in `rhotrim/model.py`, the noise row's .noise
estimate at ss_hot in the sign-off run of commit 54ab0ef), drawn from the sample's mismatch seed, or
seed 0 without mismatch, and prints both. The votes around a crossing then split as they do on
silicon, and the search keeps the nearer of the two codes. Without noise the two codes always tied and
the lower one was kept, which left a trip up to a whole fine step below its tap. In runs at tt and
ff_hot with seed 1, two samples each, on the tree before the 4-bit macro (commits 0b93e2a without and
e9783d4 with the noise), the mean trip error after trim over the 28 trips fell from 0.50 to 0.38 mV,
and the worst sample went from 1.22 to 1.11 mV. Two samples got worse: at tt from 0.72 to 1.11 mV, where
16 votes drew 2 at one code and 12 at the next, and at ff_hot from 0.72 to 1.00 mV. Over the whole sign-off, the locked `trim_error` row
read 1.2095 mV (ff_hot sample 1) without the noise in the run of commit 54ab0ef, and 1.2314 mV (tt
sample 3) with it in the run of commit af4029b, where the 4-bit macro's new devices had also changed
the mismatch draws and the ladder's EN switches had been widened, so the dies are not the same. Those
two figures are the distance from the middle of the trip's last bracket. Since commit 17c4050 the row
prints its bound, half the 0.375 mV resolution more: 1.4189 mV for the same trip in the run of commit
57f59b2.

Before the trim bench took the input memory out of its sets, the model's predictions missed
the measured trips by up to 1.375 mV (run of commit a07b327), mostly because the first set moves its
inputs by up to 8 mV a step. In the run of commit fae765c they missed by at most 0.94 mV, and in the
sign-off run of commit 23de182 by at most 0.94 mV again (ff_hot, sample 5).

## Model bench and long runs

The model's parameters at a corner all come from block simulations that the bench itself runs at that
corner, and nothing is carried from one bench to another:

| Parameter | Block simulation |
|---|---|
| body-effect curve h(u) | DC sweep of one reference follower's well on the core's reference environment |
| ladder and string taps | the core at its first conversion (the environment's operating point for the first set) |
| offset of each slice | one trip set on the core at the default codes |
| input memory | a 4 mV step on one slice's input, clock held low, on the reference environment |
| input noise (long runs) | the noise bench's own deck, an estimate from .noise |

**Input memory.** A decision sees its input through the input follower and the preamplifier, which
must settle a new input in the half period between an input change and the next rising clock edge.
The first drawn comparator did not: 19 to 26% of a step was still missing at the preamp output when
the comparator decided (sign-off run of commit fae765c), so a trip followed the previous input by about a
fifth of its distance, and the latch benches read 0.37 to 0.92 mV between the trips of the two
directions. The slow mode was the input follower's output against the preamp pair's gate load, and the
resized comparator (doc/failures.md, "Slow input path") leaves about 2% or less.

The model still carries the share of a step missing at the preamp output 2.7 ns after it, when the
StrongARM samples in the harness, as `memory_decision`, and a conversion decides on its input less that
share times the step from the input before it. The harness places its inputs by the same share. An
input path that overshoots gives a small negative share, as at tt. From the same transient the model
bench prints the share still missing 2.5 ns after the step as `memory` and 1.75 ns after it as
`memory_fast`, the half periods at 200 and 400 MS/s. The project row `input_memory` holds `memory` to
0.05 at every corner, and the stretch row `input_memory_400` holds `memory_fast` to 0.12. Both are
read on the extracted comparator, here in the sign-off run of commit 23de182:

| Figure (model bench) | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| `memory`, 2.5 ns after the step | -0.0175 | 0.0207 | 0.0324 | 0.0072 | 0.05 |
| `memory_fast`, 1.75 ns after the step (stretch) | 0.0483 | 0.0753 | 0.1042 | 0.0208 | 0.12 |
| `memory_decision`, 2.7 ns after the step | -0.0081 | 0.0146 | 0.0229 | 0.0049 | |

**Model bench.** `model` (`rhotrim/agreement.py`) bisects seven trips at once on the whole core, each
slice at another code point. The first set, at the default codes, is centred on the model without
offsets and fits each slice's offset. Three more sets measure 21 code points around the model's
predictions: fine codes 0 to 6 and 9 to 15 at each slice's default coarse code, and coarse codes 0, 6 and
12 at fine codes 0, 7, 8 and 15. Together they cover every fine code, both ends and the centre of the
coarse code, and ladder taps L0 to L24. The first set spans +-16 mV like the trim bench's first set, so
that a mismatched die's offsets (up to 9 mV) fall inside it, and takes 7 steps, so each offset is known
within 0.125 mV. The code-point sets take 3 steps over +-1.5 mV, so each of their trips is known within
0.19 mV, and a run takes 16 conversions. Each input after the first of a set is placed beyond the middle
of its bracket by m/(1 - m) of its move, where m is `memory_decision`, so that the decision is taken on
the middle itself. Without this, a set at tt put two trips 0.34 mV off.

`agreement_mv` is the worst difference between the model and the middle of a transistor bracket plus
both half resolutions, 0.31 mV, so it bounds the true difference. A trip that ends next to its
bracket's edge lies at least 1.125 mV from the model, and the bench then prints that lower bound as
`agreement_mv` and says so. On the first drawn comparator a run at tt gave 0.5625 mV between the
middles and a bound of 0.875 mV in 151 CPU-seconds of ngspice, against 106 CPU-seconds and 12
conversions when the first set took 3 steps over +-1.5 mV. With 6 steps in the first set, as in the
trim bench, the bound was exactly 1 mV, so the first set takes one step more. On the resized comparator
the bound was 0.5 mV at tt, ss_cold and ss_hot and 0.875 mV at ff_hot in the sign-off run of commit 23de182, and the two mismatched dies of `signoff sim signoff/rhotrim.toml model --corner
ss_hot --samples 2 --seed 5`, whose offsets reach 8.3 mV, gave bounds of 0.5 and 0.875 mV (run of 2026-12-21 on commit 63f9ddc).

The bench also prints the fine step of each slice over its widest span of fine codes at its default
coarse code, and the fine range of slice 1 (fine 0 to 15 at coarse 6). The row `model_fine_step` holds
the largest step to 1 mV at every corner.

**Long runs.** `make model_longrun` runs the command bench `longrun` of `benches/model.toml` at each
corner. It makes the model from that corner's block simulations and one trip set on the core, trims the
die without mismatch with the search, converts a ramp and a sine of 2^20 samples each for the code
histograms, DNL and INL, and runs the search on 1000 dies whose slice offsets are drawn with the 4.4 mV
rms of the offset budget, noise on every vote. `make model_trips` plots trip against fine code from one
model-bench run at tt. The long runs' table, with the dies that failed or were flagged, is
`doc/model_longrun.md`. In the run of 2026-12-21 on the circuits of commit af4029b every one of the
1000 dies of each corner trimmed within 1.13 mV of ideal on the model, no die was flagged, and the
histograms gave DNL within 0.085 LSB and INL within 0.069 LSB. The noise on the votes comes from the
noise bench's deck at each corner, which gave 0.45 mV at tt and 0.63 mV at ff_hot, where the latch's
short integration widens its share. An earlier run, whose search flagged the
end of either pass, flagged 87 to 168 dies a corner with none beyond 3 mV, so the logic now flags only
the ends of the whole trim range. These statistics hold
the model's own trips, so the model's error against the transistors (within 1 mV) comes on top.

Each corner also trims a pair of model dies for the 4-bit mode, one at the midpoints below its taps and
one above, with noisy votes, converts the ramp and the sine through the merged 15-level code
(`rhotrim/merge.py`, the same rule as `rhotrim_merge`), and runs 1000 such pairs whose two macros draw
their own offsets. In the same run the 4-bit DNL stayed within 0.23 LSB and the INL within 0.16 LSB of
4 mV, and every trip of the 1000 pairs of each corner lay within 1.13 mV of its shifted ideal, with
none flagged.

![Trip against fine code at tt](doc/model_trips.png)

![DNL and INL on the model](doc/model_linearity.png)

![Calibration statistics on the model](doc/model_calibration.png)

![4-bit DNL and INL on the model](doc/model_linearity4.png)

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

The staircase deck ends with full-window jumps. From the staircase's last level (-28 mV) the input moves
to +28, -28, +12, -20, +4, -20, +12 and -28 mV, so every new level is a jump, and the eight jumps are
56, 40, 32 and 24 mV in both directions. Each level is a bin centre held for two conversions, with the
staircase's edges and timing. A marker node (`jumps`) rises with the first jump. The staircase's
figures (`conversions`, `wrong_codes`, `active_mw`) cover the staircase alone, and the jumps are counted
apart:

| Figure | Counts |
|---|---|
| `jump_wrong_codes` | wrong conversions over the jumps, THERM or code |
| `jump_first_wrong_codes` | the first conversion after a jump |
| `jump_second_wrong_codes` | the second conversion on the same level |
| `jump_conversions`, `jumps` | 16 conversions and 8 jumps |

The post script also prints one line for each jump that says which of its two conversions missed. The
project row `jumps` holds `jump_wrong_codes` at 0 at every corner at 200 MS/s. It reads the staircase's
own runs, so it needs no run of its own. On the first drawn comparator (single runs at tt and ss_cold)
the first conversion after each 56 mV jump missed, with slice 7 still low on the way up and slice 1
still high on the way down, and at ss_cold the 40 mV jump up missed as well. Every second conversion was
right. With the resized comparator every jump gave the right code at its first conversion at all four
corners at 200 MS/s (sign-off run of commit 23de182). At 400 MS/s the slow corners still miss codes on the staircase
and at the first conversion after a jump (14 staircase codes and 8 first conversions after a jump at ss_cold and at ss_hot), because the decision itself no longer fits the half
period there (see Results). The jumps add 17 periods to the record.

A deck with the logic runs exactly one analysis, because every analysis after the first in an ngspice
session starts d_cosim again, and Icarus then refuses to run its simulation a second time.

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
| VDDD | supply | 1.08 to 1.32 V | logic supply of the code inverters, the clock gate and the level shifters' inputs |
| VREF | in | 0.20 V | reference from the controller, ladder centre tap, from a low-impedance source (20 Ohm in the benches) |
| VIN | in | 0.15 to 0.25 V | feedback voltage to be converted, from a source of 1 kOhm or less |
| CLK | in | CMOS, VDDD | sampling clock, 200 MHz, latches evaluate while high |
| EN | in | CMOS, VDDD | high to convert, low for power-down, changed only while CLK is low |
| CAL | in | CMOS, VDDD | high connects each comparator input to its calibration target |
| SHIFT_DOWN, SHIFT_UP | in | CMOS, VDDD | calibration target: the nominal tap, or with one of them high the midpoint 2 mV below or above it |
| COARSEk_3..0 | in | CMOS, VDDD | coarse code of slice k, 0 to 12 (13 to 15 act as 12) |
| FINEk_3..0 | in | CMOS, VDDD | fine code of slice k, 0 to 15 |
| THERM0..6 | out | CMOS, VDDA | decisions, valid by the falling edge of CLK, where the logic captures them, until the next rise |

THERM is captured by the logic on the falling edge of CLK. The code and CAL inputs come from the
retention register at the VDDD level and stay in the VDDD domain up to the switch gates. EN and the
clock, which is gated with EN on VDDD, cross into VDDA through the `level_shifter` cell.

## Calibration logic

`rtl/rhotrim_logic.sv` holds the retention register, the calibration search and the thermometer
encoder, and resets to the default codes. A request on `calibrate` raises CAL and EN, sets every code to
0, and then counts 16 decisions a step, each count after a wait of WAIT clocks. When EN was low, or rose
fewer than WAKE clocks before the request, the first wait also covers the rest of WAKE. A search takes
at most 29 steps of WAIT + 17 clocks. Reset is asynchronous and EN falls with it, so the controller
asserts reset while CLK is low or while the macro is already off.

| Address | Read | Write (idle only) |
|---|---|---|
| 0 to 6 | coarse code (bits 7:4) and fine code (bits 3:0) of slice 1 to 7 | the same |
| 7 | SHIFT (bits 1:0): bit 0 down, bit 1 up, 00 none | the same, except 11, which is refused and leaves the field as it was |
| 8 | low-end flags, bit k for slice k + 1: FINE 0 passed at COARSE 0 | - |
| 9 | high-end flags, bit k for slice k + 1: FINE 15 missed at COARSE 12 | - |
| 10 | busy (bit 0) | - |

The logic bench (`rhotrim/logic.py`, whose cocotb side is `rhotrim/logic_bench.py`) drives THERM from
the trip model, one decision a slice 1 ns after each rising edge, and unknown from the edge until then.
Its dies are built from the trim printouts typed into `tests/cases/logic_corners.toml`. They are the four
corners as printed, three mismatch samples at each (4.4 mV rms, fixed seed) and one more with 0.528 mV rms
of decision noise, the ends of both codes, crossings 0.02 mV above and below a code with and without
noise, and slices whose votes are scripted at 8 or 9 of 16. Until the codes have stood WAIT clocks a
slice gives its old codes' decision, and while the macro is off or within WAKE clocks of EN rising every
slice votes, so a count taken too early changes the codes. Each search is checked against the Python
search with the same votes and against the model's own codes. At the pins, CAL and EN must stay high
through the search, FINE must stay at 0 while COARSE moves, codes must step up by one with at most one
final step back and stop at 12 and 15, and code launches must leave room for WAIT clocks and 16
decisions. The encoder is checked on every clock, and EN must change only while CLK is low. The whole
set runs at the logic's own WAIT and again at WAIT 2, below WAKE. One run of its 44 dies, 16 of them
shifted, took 16.4 s, of which 11.4 CPU-seconds were Icarus (branch of the merge encoder, commit
bc69907).

In a pair for the 4-bit mode, this logic's macro is shifted down and its partner up. `rhotrim_merge`,
inside `rhotrim_logic`, captures both THERM words on the same falling edge, interleaves them, applies
the three-input majority and counts the 14 bits. The count takes a whole period at the slow corner, so
the merged code follows the 3-bit code by one clock. The logic bench also checks the merge on 426 word
pairs (every level, with single and double bubbles in either macro) against `rhotrim.merge`, and on
every clock of the searches against seeded partner words. It runs the search on 16 noisy dies shifted
down and up at every corner, with the SHIFT field written, read back, refused at 11 and ignored during
the search.

The reset test (`benches/logic/reset_tb.sv`, run by `rhotrim/reset.py`) holds every input at a known
level and reads every output on both halves of each clock, from reset at power-up, through idle register
reads, and after a second reset in the middle of a calibration.

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: `ref_drive`, `ladder`, `bias`, `follower`, `trim_string`, `trim_mux`, `coarse_mux`, `preamp`, `strongarm`, `srlatch` |
| `spice/` | hand-written levels above them: `comparator`, `slice`, `rhotrim_analog` (with `rhotrim_core`, whose slices have their own inputs) |
| `layout/` | Magic script that draws the comparator core, the KLayout pass that adds EXTBlock over its resistors, and its picture |
| `benches/` | ngspice testbenches, one for each figure of the specification, their shared reference environment, the d_cosim wrappers of the logic and of the merge encoder, the logic's reset testbench, and the crossed-corner and long-run model configurations |
| `rtl/` | calibration logic `rhotrim_logic` and its pair's merge encoder `rhotrim_merge` (SystemVerilog) |
| `flow/` | configuration, constraints and timing script of the stock OpenROAD flow for `rhotrim_logic` |
| `rhotrim/` | Python of the benches: model of errors and noise, model bench and long runs, trim harness, calibration search, trip bisection, code and histogram checks, logic bench, reset test and flow bench |
| `signoff/` | sign-off configurations of the macro and of the drawn comparator, the locked limits and the pending list |
| `tests/` | pytest cases, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review table, design failures, the model's long-run table, plots |

## Tools

The project needs these tools, which the machine image provides:

- ngspice 45 with the PDK's OSDI models
- xschem 3.4
- Magic 8.3 and netgen 1.5 with the kit's technology files, and KLayout 0.30 with its Python module
- the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`)
- `signoff`, the project's sign-off command (`signoff help`). Its last line is the verdict, and only
  `SIGNOFF PASS` is signed off
- Icarus Verilog 13 (`iverilog`, `vvp`) and ngspice's `ivlng` library, through which XSPICE's d_cosim runs it
- OpenROAD-flow-scripts under `FLOW_HOME` with the `ihp-sg13g2` platform, OpenROAD and Yosys
- Python 3.11 with numpy, scipy, matplotlib, klayout, pytest and cocotb 2.1 (installed by `make setup` from
  `requirements.txt`)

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

`make layout` draws the comparator into build/layout, `make layout_png` renews its picture in doc/,
`make crossed` runs the crossed corners of the datasheet outside CI, `make model_trips` and
`make model_longrun` renew the model's plots and table in doc/ (about 3 and 2 minutes on two cores, the
second 3.1 CPU-minutes), and
`make wake_png` renews the wake-up plot (about 8 CPU-minutes). `make calibrate` runs the calibration
search on the whole macro at tt for two mismatch samples of seed 1, with a staircase and jumps before
and after it, compares the kept codes with the trim bench's search on the model of the same dies, and
renews doc/calibrate_tt.png. Its run of commit 54ab0ef took 2 h 10 min on two cores (4.2 CPU-hours,
206 MB at peak), and every slice of both samples converted right after calibration (datasheet,
Calibration on the transistors).

While designing, one bench at one corner is run with
`signoff sim signoff/rhotrim.toml BENCH --corner tt --out build/NAME`.

## CPU time and memory

The whole run of commit d6356e7 by `.ci/run` in a clean clone on 8 cores (`/usr/bin/time -v bash
.ci/run`, 2026-12-21, nothing else running) took 34 min 53 s of wall time and 178.1 core-minutes
(10644 s user and 45 s system), within the budget of 180 by 1.9, with a peak of 620 MB resident in the
stock flow's router. It adds four CAL conversions to each shift run and the wider shifted cal
switches to the run of commit 57f59b2 before it, which took 32 min 54 s and 154.8 core-minutes (9249 s
user and 39 s system) with the circuits and benches of the two runs below, apart from the trim and
shift figures printed as bounds. The same ngspice runs took about a third less CPU time in the run of
57f59b2 than in the run of af4029b (the model bench at tt 142.6 CPU-seconds against 218.3, trim at tt
sample 1 91.8 against 145.6), and 9 to 18% more again in the run of d6356e7 (155.1 and 108.3), so the
machine's speed moves the total more than the work does. Because two of the last four runs were over
180 and the last one held it by 1%, the budget stays listed in `signoff/pending` as not held.

The whole run of commit af4029b by `.ci/run` in a clean clone on 8 cores (`/usr/bin/time -v bash
.ci/run`, 2026-12-21, nothing else running) took 45 min 58 s of wall time and 224.2 core-minutes
(13390 s user and 60 s system). A second run of the same circuits and benches (commit 1631bcc, which
changed only documents and the pending list) took 40 min 23 s and 209.5 core-minutes, with the same
figures. Both are over the budget of 180 core-minutes, and the budget is listed as missed in
`signoff/pending`. The largest process peaked at 620 MB of resident memory, in the stock
flow's router. The first whole run of the 4-bit mode (commit 2b1e164, staircase decks under the
trapezoidal rule) took 158.5 core-minutes, and the next (commit 4fa27c0, the same decks) 213.1, with
three rows left without a value by stalled runs (doc/failures.md). The same work costs up to a third
more CPU time from one run to the next on this machine, so the 180 are only held with a large margin.
The run of 57f59b2 was the fast end of that spread.
Each run of a bench is one single-threaded process, so its wall time from the run folder's file times
is about its CPU time, and the table sums those times.

| Bench | Runs | Core-minutes (commit d6356e7) | Core-minutes (commit 57f59b2) | Core-minutes (commit af4029b) | Core-minutes (commit 54ab0ef) |
|---|---|---|---|---|---|
| staircase (200 and 400 MS/s, with the jumps) | 8 | 51.0 | 40.7 | 59.7 | 62.3 |
| trim | 20 | 36.4 | 30.1 | 49.6 | 46.4 |
| wake (ss_cold 300 ns, ff_hot 200 ns) | 2 | 16.1 | 15.5 | 20.5 | 19.1 |
| trimtemp | 6 | 12.9 | 10.4 | 17.1 | 15.6 |
| staircase4 (new) | 1 | 11.0 | 11.6 | 14.8 | |
| model | 4 | 10.2 | 9.3 | 13.8 | 14.1 |
| shift (new) | 4 | 13.1 | 11.0 | 12.9 | |
| planted faults of `rhotrim` | 15 | 14.5 | 15.4 | 20.0 | 11.0 |
| flow (one thread) | 1 | 5.6 | 5.5 | 6.6 | 6.6 |
| powerdown (VDDD at the corner's level and at 1.08 V) | 2 | 3.4 | 3.2 | 4.6 | 7.4 |
| comparator_latch (the comparator's own sign-off) | 4 | 2.3 | 2.4 | 3.2 | 2.9 |
| latch | 1 | 1.8 | 1.4 | 2.5 | 2.3 |
| startup, codestep, stability, noise, logic, reset | 15 | 3.3 | 2.6 | 4.3 | 3.3 |
| level_shifter, switches, midpoint (new) | 13 | 0.8 | 0.7 | 0.8 | 0.9 |
| netlists, layout, DRC, LVS, extraction and pytest | | about 3 | about 3 | about 3 | about 2 |

The 4-bit rows cost 24.4 core-minutes in the run of d6356e7, 22.9 in that of 57f59b2 and 28.0 in that
of af4029b: the two-macro staircase (11.0, 11.6 and 14.8), the shift bench (13.1 with its CAL
conversions, 11.0 and 12.9), the midpoint bench (0.1) and its planted fault (0.2). The planted fault `fine_bits` runs the model bench at every corner, which stops
after its first point set (10 of 16 conversions), and took 11.2 of the faults' 15.4 in the run of
57f59b2 (14.5 of 20.0 in that of af4029b). Two savings went in first. The power-down record was cut
from 300 to 150 ns (7.4 to 4.6 core-minutes), and the staircase decks were moved to the trapezoidal
rule (256 against 335 CPU-seconds at tt), which stalled in the next whole run and was taken out again.
Of the savings that the plan names, the wake's settled trips from an operating point were tried before
and cannot stand in for the sampled trips (doc/failures.md, Settled wake trips from an operating
point). KLU, a looser abstol or vntol and a first-order gear on a piece of the staircase deck gave no
result, no saving or a slower run (doc/failures.md, Solver settings tried for the staircase's CPU
time): the time goes into evaluating the transistors at the time points that the clock and latch
edges set.

The rows of the logic supply cost about 7.4 core-minutes in the run of commit 54ab0ef: the power-down run at VDDD
1.08 V (3.7), its planted fault (2.8) and the level shifter and switch benches (0.9). The other
benches, the wake with its new node shunt among them, grew by about a fifth over the run of 23de182.
We put that down to the two extra runs on the machine, and did not measure it on an idle one. The level shifter bench first took
2 minutes a corner with ngspice's default step cap of one print step, and takes seconds with a 0.5 ns
cap and the same delays to 0.1 ps.

The wake record now ends 300 ns after EN instead of 524 ns, and the latch benches bisect the static
trip from operating points and measure the input memory once instead of priming each step. Those two
changes saved about 18 core-minutes, measured first on single runs:

| Bench | Corner | User CPU-seconds before | After | Figure before | After |
|---|---|---|---|---|---|
| wake | ss_cold | 883 | 463 | `trip_settle_ns` 67.07 | 67.07 |
| latch | ss_cold | 182 | 94 | `resolve_ns` 1.272 | 1.282 |
| latch | tt | 178 | 98 | `resolve_ns` 0.643 | 0.649 |
| comparator_latch | ss_cold | 79 | 41 | `resolve_ns` 1.214 | 0.933 |
| comparator_latch | tt | 72 | 39 | `resolve_ns` 0.495 | 0.445 |

Those runs were made on 2026-12-21 on the first drawn comparator, on a machine shared with other work.
The old `comparator_latch` read longer decision times than the new one gives for the same comparator,
because its primed bisections gave the first timed rise less than the overdrive. The staircase grew by
the 17 periods of the jumps and by its tighter tolerance (5e-4 instead of 1e-3, with a 1 TOhm node
shunt, see doc/failures.md), and the model bench by four conversions (16 a run), which make
`model_agreement` a bound.

In the runs of commits af4029b, 57f59b2 and d6356e7 every trim run took 10 conversions (one 11 in the
run of af4029b) and every trimtemp run 12, and every shift run 16 before d6356e7 and 20 with its four CAL conversions, against the
limit of 20. At ss_cold sample 2 one trim conversion stalled and was
made again after a restart under gear, 11 in all. The trim and shift benches' ngspice peaked at 127 MB
in that run, against 3 GB before the harness saved only the nodes that it reads.

The first whole run (commit d1fc793, schematic slices) took 382 core-minutes, and the run of commit
2ecd730, with the drawn comparator in and 15 conversions a trim run, took 236.8. The cuts since then are
in doc/failures.md. The harness and the wake deck integrate with the trapezoidal rule, which one trip
set at the default codes, bisected to 8 uV under both rules, moved by at most 31 uV at ss_cold and not
at all at ff_hot. The harness stays at reltol 1e-4, since under the trapezoidal rule reltol 3e-4 moved a
trip by up to 0.125 mV and 1e-3 by up to 1.8 mV, against the 0.05 mV that a looser tolerance must meet.
