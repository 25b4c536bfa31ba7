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
| FINE | n-well of the reference follower, 5 mV a code on the string | 0.74 to 0.80 mV | 15 steps, about 11 to 12 mV |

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

The centred codes in that run were (6, 8) on every slice.

## Power-down

EN low switches off R_set, R_tset and the bottom of the ladder, pulls both loop amplifiers' outputs to
their off rails, holds PF at VDDA and NT at VSSA, and removes the supply of the bias start-up branch.
CLK enters through a static AND with EN, so nothing inside VDDA toggles while the clock keeps running
at the pin. EN must change only while CLK is low. On EN rising, a boost drives the bias lines PF and NT
towards their levels and is released when the bias reference reaches about 80% of its current.

## Characteristics

CHARACTERISTICS

## Plots

![Staircase at tt](staircase_tt.png)

The staircase plot is written by `make staircase` from the staircase bench at tt and 200 MS/s.
