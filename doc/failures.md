# Design failures

Each entry is a failure met while building rhotrim, with its cause and the fix.

## Staircase bench too slow for CI

The first whole-macro staircase at tt (380 ns from a discharged macro) took about 16 minutes. The deck
capped the time step at 50 ps, which forced about 200 time points a clock period on roughly 1200 PSP
transistors, at 17 ms a Newton iteration. The fix starts the staircase from an operating point with EN
high (the wake bench covers the wake itself), lifts the step cap, and runs the decks that only check codes
and currents at a relative tolerance of 1e-3.

## Wake bench stuck on a wrong code

The first wake run at ss_cold never reached a correct code, and one slice's reference tap sat at T12.
The code nets of the wake and power-down decks had been typed by hand and set coarse code 12 on every
slice. The fix writes the nets of all three macro decks from the default codes, and a pytest case
checks every macro deck against them.

## Reference loops latched with the amplifier output at 0 V

The first ref_drive had loop A's sense input on the wrong side of the amplifier for an NMOS follower as
pass device, so the loop had positive feedback and settled with the output at 0 V. Swapping the input
pair's drains fixed the sign.

## Loop gain too low for the tap accuracy

A single-stage loop amplifier gave only about 28 dB of loop gain, and the top of R_set sat -3.5 to
+10 mV away from VREF, so I_L was up to 5% off. Even 2 um devices give little intrinsic gain here. Two
stages with a Miller capacitor and a nulling resistor raised the gain to 53 to 60 dB and the error
below 0.2 mV.

## Trim string currents unequal

The currents into F16 and out of F0 differed by 6 to 10% because the kit's NMOS has a low output
resistance even at 4 um length. The difference flows into the replicas and tilts the string. A
cascoded NMOS mirror on the bottom brought the mismatch under 0.5%.

## Bias boost released too early

The boost's release comparator looked at the NMOS line while the start-up injector was still pulling
the PMOS line, so it read a current that was not there yet and released within 3 ns. The release node
is now held low while the injector runs, and a weaker injector stopped the 2.5 times overshoot of the
reference current.

## Trim segment of 1.8 kOhm

A trim string segment of rhigh at 0.5 um width came out near 1.8 kOhm, because rhigh has a minimum
length of 0.5 um. The unit is now 1 um by 0.6 um (about 1.05 kOhm at tt), and R_tset is made of 40 of
the same units, so the segment stays VREF/40.

## Slow well settling

The first trim mux settled a code change in 115 ns and a wake in 236 ns at ss_cold, and wider switches
made it worse. Settling is set by the string's 1.5 pF, which one replica's 20 uA must charge through up
to 15 kOhm, and wider switches only add junction capacitance. The switches were kept small (PMOS 1 um,
NMOS 0.5 um), and three replica followers in parallel hold F8.

## SR latch hysteresis

In the first SR latch the NMOS driven by SB or RB sat at the top of each NAND stack, so its channel
charge depended on Q. This loaded the StrongARM outputs unequally and favoured the last decision, which
moved the trip by about 1.9 mV at ss_cold. The SB and RB devices now sit at the bottom of the stacks,
where their channels are at 0 V in both states.

## Preamplifier gain below 3.5

The first preamplifier (16 um by 0.5 um pair, 0.21 V load drop) had a gain of 3.35 at tt. A 48 um by
0.5 um pair with 8 fingers and a 0.26 V load drop gives 3.8 to 5.8 over the corners.

## Fine range outside the trim bench's bracket

The first whole sign-off run stopped one trim run at ss_hot, because the trip of slice 2 at fine code 15
lay more than 12 mV above its trimmed trip, outside the bracket that the bench searched. The fine range
is 11 to 13 mV, so a bracket centred on the trimmed trip was too narrow. Each end of the range is now
sought on its own side, from 16 mV below to 4 mV above the trimmed trip for fine code 0, and the
mirror of that for fine code 15.

## Staircase at 400 MS/s stopped at ss_cold

In the sign-off run of commit d1fc793 the stretch staircase at 400 MS/s and ss_cold stopped at 54 ns
with a time step too small, and ngspice named the inner node of the testbench's EN buffer, whose input
sat on a DC source. The circuit was not involved. The staircase deck now takes its static EN from a kit
tie cell, as the trim harness does, and the same run gave 0 wrong codes
(`signoff sim signoff/rhotrim.toml staircase --corner ss_cold --at fclk_mhz=400`, 2026-12-20).
