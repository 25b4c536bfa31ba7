# rhotrim datasheet

rhotrim digitises the error of a power converter's feedback voltage around the 0.20 V reference of its
controller. Seven comparators trip at VREF - 24, -16, -8, 0, +8, +16 and +24 mV, and the seven-bit
thermometer code on THERM0..6 tells the controller which 8 mV bin the input lies in. The converter runs
at 200 MS/s from a 1.2 V analog supply on IHP SG13G2 low-voltage devices.

## Conversion

A conversion starts on the rising edge of CLK. The StrongARM latches evaluate while CLK is high, the SR
latches hold their decisions through the low phase, and the logic captures THERM on the falling edge.
The input reaches each comparator through a PMOS source follower whose n-well is tied to its own
source, and the comparator's reference tap reaches it through a matched follower. Both followers shift
their signals up by one gate-source voltage (about 0.55 to 0.65 V), which puts the NMOS preamplifier's
inputs where it has headroom. The preamplifier has a gain of about 4 to 6 and a MIM capacitor on each
output, which sets its pole near 420 MHz and its noise bandwidth.

Every current that sets a voltage is made from VREF across a resistor of the kind it flows through.
Loop A forces VREF on R_set (50 rppd units of 147 Ohm) and mirrors I_L = VREF/R_set into the top of the
ladder, so each ladder unit drops VREF/50 = 4 mV at every corner. The ladder's centre tap L12 is tied to
VREF itself, so the error of the mirror flows into the reference and not into the taps. Loop B does the
same with R_tset (40 rhigh units) for the trim string, so a string segment is VREF/40 = 5 mV. The preamp
tails are mirrored from I_L, so their load drop is a fixed fraction of VREF too.

## Trim

Each comparator has a coarse code of 0 to 12 and a fine code of 0 to 15.

| Code | Moves | Step at the trip | Range |
|---|---|---|---|
| COARSE | reference tap, 4 mV a code on the ladder | about 3.3 mV | codes 0 to 12, +-24 mV of taps |
| FINE | n-well of the reference follower, 5 mV a code on the string | 0.69 to 0.93 mV | 15 steps, 10.3 to 13.9 mV |

The trim mux is a binary tree of transmission gates. The string taps lie between 0.63 V at ff_hot and
0.81 V at ss_cold, where the PMOS halves do the work. In power-down the string falls to 0 V and only the
NMOS halves conduct, so they hold every well on the string until the next wake-up.

A tap 4 mV up moves the reference follower's source by only about 4/(1 + eta) mV, because its well stays
on the string while its source moves, and the kit's PMOS gives eta of 0.17 to 0.20. The outer comparators
therefore trip about 3 to 4 mV inside their ideal points with centred codes, and the default codes
correct this. The trim string's centre F8 is held by three replica followers whose gates sit at VREF,
so a reference follower on the centre tap with fine code 8 has its well exactly on its source, and the
window tracks the process and temperature.

Calibration raises CAL, which connects each comparator's input follower to its own nominal tap (coarse
position 6). The search holds FINE at 0 and steps COARSE up from 0 until a majority of 16 decisions says
the reference has passed the input, then steps back one code. It then steps FINE up from 0 the same way
and keeps whichever code around the crossing has its vote count nearer 8 of 16. The default codes, which
are the retention register's reset values, are the codes that this search finds at tt without mismatch:

| Slice | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| COARSE | 6 | 7 | 7 | 7 | 8 | 8 | 8 |
| FINE | 3 | 0 | 2 | 4 | 0 | 3 | 4 |

They were found by `signoff sim signoff/rhotrim.toml trim --corner tt --samples 0` on 2026-12-19, which
also gave the trips before and after trim below (tt, no mismatch).

| Slice | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| Centred codes, trip from ideal (mV) | +4.12 | +2.83 | +1.47 | +0.22 | +0.02 | -2.29 | -3.42 |
| Default codes, trip from ideal (mV) | +0.16 | +0.03 | +0.09 | +0.34 | -1.09 | +0.53 | +0.09 |

The centred codes in that run were (6, 8) on every slice. That run came before two changes that leave
the nominal circuit the same: the replica became three followers in parallel, and the bench's code pins
were driven through kit buffers instead of sources and 200 Ohm.

## Power-down

EN low switches off R_set, R_tset and the bottom of the ladder, pulls both loop amplifiers' outputs to
their off rails, holds PF at VDDA and NT at VSSA, and opens the EN switches in series with the bias start-up injector
and its sense branch.
CLK enters through a static AND with EN, so nothing inside VDDA toggles while the clock keeps running
at the pin. EN must change only while CLK is low. On EN rising, a boost drives the bias lines PF and NT
towards their levels and is released when the bias reference reaches about 80% of its current.

## Wake-up

The bias boost also starts loop B and the trim string, which would otherwise be the last to settle.
Loop B's mirror node sits at VDDA in power-down and carries the gates of three 16 um by 4 um devices,
so I_T alone needs well over 100 ns to pull it down at ss_cold. While the boost is on, a sink made of
six copies of the NT diode pulls it down, and a diode switched in beside the mirror's master takes that
current, so the node stops near its own level when the boost ends. At the same time a small PMOS pre-
charges the string from VDDA, the replicas sink what it gives above their level, and switches tie F0
and F16 to F8. The string is then near its level before PF comes down, and the reference followers'
wells keep up with their sources. Every boost device is off in power-down.

The wake bench starts from a discharged macro with the SR latches holding 0000000, and the input
2 mV below the ideal trip of slice 7, whose reference settles last. It samples each slice's
reference-minus-input follower output at every rising CLK edge, refers it to the input through the
input followers' gain, and finds the last edge at which any trip is more than 0.5 mV from where it
ends the 524 ns record.

| Figure (schematic slices, `signoff sim` of commit 1c77c88) | ss_cold | ff_hot | Limit |
|---|---|---|---|
| Enable to first correct code (ns) | 53.8 | 53.9 | 150 at ss_cold |
| Enable to every trip within 0.5 mV (ns) | 61.3 | 61.4 | 150 at ss_cold |
| Worst forward bias of a well against its source (mV) | 57.3 | 79.3 | 150 |

In the sign-off run of commit a07b327, with the drawn comparator in every slice, the same figures were
58.8 ns, 66.3 ns and 94.4 mV at ss_cold, and 74.6 mV of well forward bias at ff_hot. At ff_hot the bench
records only 200 ns, since the bias lines, the string ends and every trip settle there within 125 ns.

Before the boost started loop B, the string reached its gradient only after about 300 ns at ss_cold,
and the wells ran up to 0.19 V forward of their sources just after the boost ended.

## Drawn comparator

The comparator core (both followers, the trim mux, the preamplifier with its MIMs, the StrongARM, the SR
latch and the reference filter MIM) is drawn in Magic by `layout/comparator.tcl` from the kit's device
generators, and `make layout` writes its GDS to build/. The two followers sit side by side in the same
orientation, each in its own n-well. The preamp pair is an ABBA quad of 24 um halves with shorted
dummies at the row ends, and its load resistors are drawn as interleaved series halves (R1 R2 R2 R1).
The StrongARM and SR latch rows are mirrored about CLK on the centre line, with empty tracks around it,
and mirrored nets cross by swapping the inner track from channel to channel. Every port is labelled on
Metal4 in the top cell.

![Drawn comparator](comparator_layout.png)

The cell measures 47.95 um by 136.1 um of rows (7636 um2 with its spines, `comparator.area_um2`) and
carries 659 fF of wiring capacitance (`comparator.wiring_fF`). It is clean in the kit's KLayout DRC deck
(density and antenna rules are not run on a single cell) and matches its schematic in netgen. Every
bench that holds a slice simulates its C-only extraction.

The drawn core has hysteresis. The trip after a low decision lies 0.37 to 0.92 mV above the trip after a
high one, against about 0.1 mV on the schematic at tt, because the extra wiring load keeps part of one
decision's kickback on the follower outputs at the next. Both latch benches therefore bisect one trip
for each direction of the decision before it and time each decision from its own trip. This is open in
`signoff/pending`.

## Crossed corners

Each block's shortest bench was run once outside CI at corners that cross the specification's ranges,
by `make crossed` (the configuration `benches/crossed.toml`) on commit 8b95568 with the drawn comparator,
on 2026-12-20. The trim bench ran without mismatch. Its runs at the three slow crossings first stopped on a latch that
was still undecided at the capture edge. They were run again on commit c765d24 (ss_cold_fastpass and
ss_hot_fastpass), which takes such a latch by its side of half the supply, and on commit 3be84ac
(ss_cold_typ), which also makes a conversion again where ngspice stalls.

| Case | Process, supply, temperature, passives |
|---|---|
| ss_cold_typ | ss, 1.08 V, -40 C, typical resistors and capacitors |
| ff_hot_lv | ff, 1.08 V, 105 C, fast passives (bcs) |
| ss_cold_fastpass | ss, 1.08 V, -40 C, fast passives (bcs) |
| ss_hot_fastpass | ss, 1.08 V, 105 C, fast passives (bcs) |
| ff_hot_slowpass | ff, 1.32 V, 105 C, slow passives (wcs) |

| Bench, figure | ss_cold_typ | ff_hot_lv | ss_cold_fastpass | ss_hot_fastpass | ff_hot_slowpass | Limit |
|---|---|---|---|---|---|---|
| staircase, wrong codes at 200 MS/s | 0 | 0 | 0 | 0 | 0 | 0 |
| staircase, active power (mW) | 1.10 | 1.39 | 1.19 | 1.29 | 1.58 | 2.0 at tt |
| trim, error after trim (mV) | 0.44 | 0.69 | 0.56 | 0.69 | 0.69 | 3.0 |
| latch, decision time at 0.5 mV (ns) | 1.25 | 0.66 | 1.26 | 1.13 | 0.45 | 2.5 |
| noise, input estimate (mV rms) | 0.26 | 0.43 | 0.26 | 0.42 | 0.43 | 0.6 |
| powerdown, current (uA) | 0.24 | 2.26 | 0.24 | 0.51 | 2.57 | 5 |
| stability, worst phase margin (deg) | 76.8 | 72.7 | 73.7 | 73.2 | 79.1 | 60 |
| startup, time from an EN edge (ns) | 40.5 | 56.1 | 31.8 | 69.5 | 20.6 | 100 |
| startup, bias current (uA) | 7.19 | 15.9 | 8.38 | 15.2 | 13.0 | at least 1 |
| wake, first correct code (ns) | | 48.8 | 48.8 | | | 150 at ss_cold |
| wake, every trip within 0.5 mV (ns) | | 51.3 | 76.3 | | | 150 at ss_cold |
| wake, worst well forward bias (mV) | | 59.9 | 86.2 | | | 150 |

No block stopped working and no figure missed its limit at these crossings. The wake bench ran only at
the two crossings where the string or the bias lines are fastest against the wells.

## Characteristics

All figures are from the whole sign-off run of commit a07b327 made by `.ci/run` on 2026-12-20. Every
slice holds the C-only extraction of the drawn comparator, and the other blocks are schematics. Trim
figures cover five fixed-seed mismatch samples at each corner.

| Parameter | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| Wrong codes, 200 MS/s staircase | 0 | 0 | 0 | 0 | 0 |
| Wrong codes, 400 MS/s staircase (stretch) | 0 | 14 | 14 | 0 | 0 |
| Active power at 200 MS/s (mW) | 1.38 | 1.03 | 1.11 | 1.83 | 2.0 at tt |
| Preamp output common mode (V) | 0.92 | 0.82 | 0.80 | 1.03 | |
| Worst trip error after trim (mV) | 0.89 | 0.97 | 1.19 | 1.11 | 3.0 |
| Worst trip offset before trim, default codes (mV) | 5.1 to 8.1 | 3.9 to 8.1 | 5.1 to 8.1 | 6.4 to 9.1 | reported only |
| Body-effect slope h'(0), fitted in each trim run | 0.185 | 0.171 | 0.196 | 0.204 | |
| Input noise, estimate from .noise (mV rms) | | | 0.40 | | 0.6 at ss_hot |
| Decision time, 0.5 mV overdrive (ns) | | 1.27 | | | 2.5 at ss_cold |
| Enable to first correct code (ns) | | 58.8 | | | 150 at ss_cold |
| Enable to every trip within 0.5 mV (ns) | | 66.3 | | | 150 at ss_cold |
| Worst well forward bias at wake-up (mV) | | 94.4 | | 74.6 | 150 |
| Power-down current, VDDA and VREF (uA) | | | | 2.57 | 5 at ff_hot |
| Loop phase margin, worst of A and B (deg) | 76.9 | 79.3 | 78.9 | 73.0 | 60 |
| Bias start-up from an EN edge (ns) | 23.2 | 46.6 | 63.1 | 34.1 | 100 |
| Bias reference current (uA) | 10.4 | 6.3 | 11.4 | 17.5 | at least 1 |
| Drawn comparator alone, decision time at 0.5 mV (ns) | 0.49 | 1.21 | 0.96 | 0.33 | 2.5 |
| Drawn comparator alone, hysteresis (mV) | 0.68 | 0.92 | 0.87 | 0.37 | |

The slopes h'(0) come from the well sweeps of the trim runs, and the five samples of each corner agree
within 0.0002. The sweep deck holds one follower pair on the reference environment, so it is the same
whether the slices are drawn or not. A fine step is 0.78 mV at tt. With codes found at 27 C, the trips
stayed within 2.38 mV of ideal at -40 C and 105 C (three samples, stretch row). The trips after trim are
bisected to 0.25 mV, so each lies within 0.125 mV of the figure given.

## Plots

![Staircase at tt](staircase_tt.png)

The staircase plot is written by `make staircase` from the staircase bench at tt and 200 MS/s, with the
extracted comparator, on commit 3be84ac (2026-12-20). The layout picture is written by `make layout_png`.
