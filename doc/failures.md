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

## PMOS-only trim mux left the wells floating

The trim mux's NMOS halves see at most 0.27 V of Vgs at ss_cold while the macro runs, so a PMOS-only tree
was drawn to save 30 devices a slice (5560 against 7636 um2 for the drawn comparator, and about a sixth
of the device evaluations of every whole-core transient). Its comparator sign-off passed with the same
decision times and hysteresis. The wake bench at ss_cold then gave 143.8 mV of well forward bias at the
EN edge, against 94.4 mV before, because in power-down the string sits at 0 V, where a PMOS switch does
not conduct, and each reference follower's well floated below its source. The transmission gates were
restored. Only their NMOS halves hold the wells on the string in power-down.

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

## Well sweep biased by the bias block alone

The first well sweep of the trim bench had only the bias cell behind its follower. PF then sat 0.14 V
below VDDA at ss_cold, against about 0.53 V in the core, and the sweep jumped between two solutions.
ref_drive makes PF and NT from I_L, and the bias cell reaches them only through its boost. The sweep
deck now holds the whole reference environment, and its PF agrees with the core's within 3 mV.

## Trim harness kept every node

The harness had no save list and each restart added a plot that was never freed, so one ngspice grew to
about 3 GB. A save list alone did not hold, because the `delete all` that clears the stop points clears
the saves too. The harness now issues its save list after every `delete all` and destroys old plots at
each restart, which gives a peak of about 106 MB.

## Looser tolerance rejected for the trim harness

One trip set at the default codes, bisected to 8 uV at reltol 1e-4 and at 1e-3, differed by up to
0.375 mV at ss_cold and 0.203 mV at ff_hot, against the 0.05 mV that a looser tolerance must meet. The
harness stays at 1e-4.

## String ties alone left the wells forward

Tying F0 and F16 to F8 during the bias boost left the reference followers' wells about 190 mV forward
of their sources. The lag was F8 itself behind the sources, because PF collapses when the boost ends
before loop A's current is up, and the replicas then charge the string slowly. The string is now
pre-charged from VDDA through a small PMOS during the boost, and the replicas sink the excess.

## Loop B mirror left off its level after the boost

An NT-gated sink on loop B's mirror node left it about 40 mV high at ss_cold or drove it 150 mV low at
ff_hot, and the node then recovered with its own 25 ns time constant. A diode switched in beside the
mirror's master during the boost now sets where the node stops.

## Wake devices leaked in power-down

A 4 um sink switch and a 2 um pre-charge PMOS added about 10 nA at ff_hot through gate and junction
leakage, and longer channels leaked more. Narrow, short devices cut it to 7.4 nA.

## Wake input dithered at ff_hot

At VREF + 23 mV slice 7 dithered at ff_hot, because its trip there lies about 1 mV below ideal. The
wake input is now VREF + 22 mV, and `trip_settle_ns` judges the settling of every trip whatever the input.

## Vias on narrow fingers

The generator's source and drain vias sat 0.105 um from the gate via on 0.5 um fingers (M2.b). The
layout script draws its own vias at the finger ends, with Metal1 pads for V1.c and V1.c1.

## Guard rings, short tracks and wells

Without a bottom gate contact the guard ring sat too close to the gate end (pSD.i, pSD.j), short Metal3
tracks failed M3.d, and n-wells of different nets 0.8 um apart failed NW.b1. The guard offset was set,
every track is drawn at least 0.9 um long, and wells of different nets are 1.2 um further apart.

## Resistors lost in LVS

rppd came out of Magic without EXTBlock, so LVS found no resistors. A KLayout pass adds EXTBlock over
each resistor's pSD outline.

## Asymmetric first routing of the StrongARM

The first StrongARM wiring put 15.9 fF on XN against 9.1 fF on XP, which moved the trip by 26 mV and
slowed the decision to 0.89 ns. The rows and spine slots are now mirrored about the centre line.

## Coupling into the well and the latch

QB coupled 2.6 fF into the reference follower's well, which moved the well 6.6 mV between decisions,
and CLK ran 2.5 fF against latch_p, which gave a 16 mV latch offset. The hold rows were moved away from
the trim and follower rows, CLK got a track with an empty one beyond it, and mirrored nets cross by
swapping the inner track from channel to channel. The drawn trip is now within 0.9 mV of VREF.

## Latch bench missed a decision on the drawn core

The drawn core has 0.37 to 0.92 mV of hysteresis, close to the 0.5 mV overdrive, and a trip bisected
from three equal conversions sat inside that band, so one decision at ff_hot was missed and the bench
reported 10.3 ns. Both latch benches now bisect one trip for each direction of the decision before
it, primed by a 2 mV step, and time each decision from its own trip. A 50 mV priming step did not
settle through the input follower in 2.3 ns and faked 30 mV of hysteresis.

## Hysteresis of the drawn comparator (explained as input memory)

On the extracted core the trip after a low decision lay 0.37 to 0.92 mV above the trip after a high
one, against about 0.1 mV on the schematic. Removing every coupling capacitor of the extraction left
0.72 mV at tt and removing all wiring capacitance left 0.34 mV, so we first took it for one decision's
kickback kept on the follower outputs at the next by the extra wiring load.

The model bench's runs showed that the trip follows the previous input, not the previous decision.
With the input held 4 mV below its trip before each bisection step the trips came out 0.61 to 0.83 mV
higher at tt, with it held 4 mV above they came out lower by about as much, and every conversion made
twice at the same input matched trips from a fresh operating point within 0.1 mV. With CLK held low and
a 4 mV step on one slice's input, 19 to 26% of the step is still missing at the preamp output when the
comparator decides 2.5 ns later (0.189 at tt, 0.247 at ss_cold, 0.263 at ss_hot, 0.186 at ff_hot, runs
of the model bench on 2026-12-20). That is an input path with a time constant near 1.5 ns, about
100 MHz of bandwidth, and the extraction's wiring load on the followers and preamp outputs is what
slowed it. The bisection benches step the input half a period before each decision, which turns this
bandwidth into an apparent hysteresis.

Fix: the model carries the share as `memory`, and the model and trim benches place each input so that
the memory cancels and every decision is taken on the middle of its bracket. The comparator benches,
which time each decision from the trip of its own direction, are unchanged. The row left
`signoff/pending`, since no static trip depends on the decision before it.

## Range flags on good dies

The first model long runs flagged 87 to 168 of 1000 dies a corner although no die ended beyond 3 mV.
The search flagged the ends of each pass. An outer slice often fails at COARSE 12 and is then trimmed by
FINE, and the fine pass starts on the coarse code that has just failed, so with noisy votes it can pass
at FINE 0. Fix: the logic and the Python search flag only the ends of the whole range (COARSE 0 with
FINE 0 passing, COARSE 12 with FINE 15 missing), where no code can place the trip. The long runs then
flagged no die, with the same errors.

## Router passes of the logic

At 40% utilisation the stock flow's detailed router started rhotrim_logic with 527 violations, mostly
shorts and spacing on Metal2 next to the cell pins, and needed five passes and 9:43 CPU-minutes. At 25%
utilisation and a placement density of 0.45 it needed 7:15 on two threads, and the whole flow took 10
CPU-minutes on one thread against 12 on two. The platform's own tracks, which miss the cells' grid, made
global routing alone take over 10 CPU-minutes, so the flow keeps tracks on the cells' pitches.

## Noise bench named schematic resistors

The noise bench read the preamp loads' noise by their schematic names, which the extracted core does
not have. It now writes every noise total and a short script sums the thermal noise of the kit
resistors inside the comparator, which are the preamp loads alone.

## Trim runs stopped on a balanced latch

At the slow crossed corners the trim bench stopped in three of three runs. A bisection step had put one
slice's input within microvolts of its trip, and with no noise in ngspice the latch still rested
between the rails at the capture edge (0.573 V at 1.08 V), or stalled the time step ("trouble with node
vref"). The input then lies on the trip far inside the bisection's resolution, so the harness now takes
such a decision by its side of half the supply and counts it, and makes a stalled conversion again from
a fresh operating point, at most three times a run and within the 20 conversions.

## Staircase at 400 MS/s on the drawn comparator (open)

With the extracted comparator in every slice, the stretch staircase at 400 MS/s gave 14 wrong codes at
ss_cold and at ss_hot in the sign-off runs of commits 2ecd730 and a07b327, and none at tt and ff_hot.
The drawn core decides 0.5 mV in 1.27 ns at ss_cold against 0.72 ns on the schematic, because of its
wiring load, and the half period at 400 MHz is 1.25 ns. The row is a stretch row and stays listed in `signoff/pending`.

## Whole sign-off over its CPU budget

With the trim bench at 15 conversions, the whole `.ci/run` of commit 2ecd730 still took 236.8
core-minutes against 180. The trim runs took 89, the two wake runs 53 (524 ns of the whole macro at
reltol 1e-4 each), the staircases 36, the trimtemp runs 27 and the two latch benches about 25. Device
evaluation dominates every run, so the fixes cut the time points, the conversions and the records:

- The trim harness integrates with the trapezoidal rule. One trip set at the default codes, bisected
  to 8 uV under gear and under trap in the same deck, differed by at most 31 uV at ss_cold and not at
  all at ff_hot, and took 181 and 141 CPU-seconds against 229 and 173. A conversion made again after a
  stall falls back to gear.
- The trim sets end at 0.25 mV instead of 0.125 mV, and the set after trim is centred on the model's
  predicted trips with +-4 mV, so a trim run takes 12 conversions and a trimtemp run 13. ngspice goes
  straight to gmin stepping for the operating point, since plain Newton never reached it.
- The wake deck integrates with the trapezoidal rule. At ss_cold it took 18.5 CPU-minutes against 26
  and gave the same first code, trip settling and well bias (58.8 ns, 66.3 ns, 94.4 mV).
- The well row at ff_hot runs the wake deck on a 200 ns record, which gave 74.6 mV against 74.7 mV on
  the 524 ns record, in 8.6 CPU-minutes.
- The latch benches bisect 12 steps over +-16 mV instead of 14 over +-24 or +-50 mV, and read each step
  before the falling clock edge, which cut both by about 36%.

Tried and not kept: reltol 3e-4 and trtol 14 in the harness moved single trips by up to 125 uV and
94 uV, and reltol 1e-3 by 1.8 mV at ff_hot. The trapezoidal rule in the staircase saved only 3 to 10%.
KLU was not faster on the trim deck. Inverter loads on THERM in place of the kit latches made the
400 MS/s staircase at ss_cold stop with a time step too small on VREF, and the PMOS-only trim mux
(above) left the wells floating in power-down.

The whole `.ci/run` of commit a07b327 then took 154.7 core-minutes and 32 min 34 s on 8 cores.

The model bench at four corners, its planted fault, the flow bench and the codestep bench then brought
the run of commit 4ab5676 to 179.6 core-minutes, with one staircase stopped early. The trim bench took the
input memory out of its sets, which let the set after trim end at 0.375 mV in 4 steps around the model's
prediction, and the set before trim, which only fits the offsets, now ends at 0.5 mV. A trim run takes 10
conversions and a trimtemp run 12, the model bench runs its upper fine codes first so that its planted
fault stops after one point set, and the flow's router runs on one thread, which spent 10 CPU-minutes
against 12 on two. The run of commit fae765c took 175.2 core-minutes.

## Codestep deck with the clock running

The first codestep deck ran the 200 MHz clock through its whole record, as the search does while it
waits. At ss_cold a 164 ns record took 516 CPU-seconds, about 100 time points a clock period at 0.15
CPU-seconds each, and a record long enough to judge the settled value of both steps would have taken
about 17 CPU-minutes against a share of 4. The deck now gives only the two clock edges that launch the
code steps, and it takes about a minute. Over the first 55 ns after each step the trips of the clocked
run moved as those of the pulsed one within 0.25 mV at the first edge and 0.08 mV from the second on.
Its step down came within 0.1 mV of the level before the steps about a clock later, near 42 ns, where
the pulsed deck takes 37.8 ns to its own last value. The comparators' kickback in the clocked run
shifted every trip by 0.1 to 0.2 mV, which does not enter a settling time.

## Icarus ports wider than 32 bits

A d_cosim test with one 40-bit output port put its bits on the wrong nodes, because the Icarus shim of
ngspice 45 keeps the value of a port in one 32-bit word. The logic's wrapper for the macro benches splits
its 61 outputs into ports of 28, 28 and 5 bits, which d_cosim joins into its one output vector.

## Staircase slowed by the XSPICE bridges

The first staircase at tt with the logic in d_cosim was still running after 450 CPU-seconds, against
266 with tie cells. ngspice had lowered trtol from 7 to 1 for the whole circuit, as it does once an
XSPICE device is in it, and that run also left the logic's enable input on a floating node. The
staircase and wake decks now set xtrtol to 7, the tolerance of the tie-cell decks, and the logic's
events still stop the time step through their own breakpoints. The staircase then took 270
CPU-seconds with 3.6% more time points than with tie cells.

## Staircase stopped at ss_hot with the logic in the deck

The whole sign-off of commit 4ab5676, the first with the calibration logic in the staircase through
d_cosim, lost the 200 MS/s staircase at ss_hot: ngspice stopped 83.2 ns in with a time step too small.
The input stepped 0.05 period after each rising clock edge, and this step took the input from 4 mV
below slice 7's trip to 4 mV above it while that latch was still regenerating, so it hung near its
balance point. The same step had passed in the tie-cell deck, whose operating point differs only in the
last digits. Fix: the input steps 0.3 period after the rising edge, once the latches have decided, and
settles for 0.7 period before the next one. All eight staircase runs then completed, with 0 wrong codes
at 200 MS/s and 0, 14, 15 and 0 at 400 MS/s (tt, ss_cold, ss_hot, ff_hot).


## Slow input path

The drawn comparator left 21 to 30% of an input step missing at its preamp output 2.5 ns after the step,
and the first conversion after a large input jump could miss. We probed the extracted comparator alone
with CLK held low and a 56 mV step through 3 kOhm at its input, and fitted the tail of both the input
follower's output and the preamp's differential output. Both ended on one mode of 1.42 ns at tt and
1.59 ns at ss_hot (1.14 and 1.27 ns on the schematic). We did not use .pz. To find the node, we added
20 fF at one node at a time on the schematic at tt and read how far the slow time constant moved,
which gives the resistance that the mode sees there:

| Node given 20 fF more | Slow time constant at tt |
|---|---|
| none | 1.136 ns |
| input follower output (in_shift) | 1.202 ns |
| each preamp output | 1.231 ns |
| comparator input (INP) | 1.134 ns |
| preamp tail | 1.134 ns |

The input follower ran at 21 uA with gm of 0.21 mS (8 um by 0.5 um, gm/Id of 10), so its output sat
behind 4.7 kOhm. It carried the gates of the 48 um pair (26 fF for each 24 um half), their Cgd times
the preamp gain, and 28 fF of extracted wiring. The preamp output (8.6 kOhm against about 60 fF) sits
behind it, and the pair's Cgd ties the two nodes into one mode. The output MIM alone mattered little
(1.136 to 1.045 ns with it nearly removed). Halving the pair gave 0.52 ns and doubling the follower's
width 0.79 ns.

Fix: the pair is now 16 um a side (two 8 um halves in the same common-centroid quad), and every
follower, replicas included, is 16 um by 0.5 um at the same 20 uA, deeper in weak inversion. The
freed preamp output pole then set the settling, so the load is 6.9 kOhm at a 25% larger tail (the
same 0.3 V drop and gain) and its MIM 10 fF. The fine step fell with the wider followers, so R_tset
went from 40 to 44 string units. On the redrawn, extracted comparator with the same probe the step
left 1.1, 1.7, 2.9 and 0.8% at 2.5 ns (tt, ss_cold, ss_hot, ff_hot) and 5.1, 7.1, 10.2 and 4.6% at
1.75 ns. The price, from single bench runs at one corner each on commit 3f1c3b1: noise at ss_hot
0.528 mV (0.396 before), active power at tt 1.516 mW (1.383), latch 1.34 ns at ss_cold (1.27), and
the largest fine step at ss_hot 0.78 mV (0.93). The preamp gain fell to 3.0 at ss_hot and 3.7 at tt,
so the latch's offset weighs more, but the offsets fitted by the trim runs of the sign-off run of commit
23de182 still had a standard deviation of 3.61 mV, within the 4.8 mV that the coarse reach needs.

## Staircase stopped at tt after the input path was sped up

With the resized comparator, the 200 MS/s staircase at tt stopped 152.9 ns in with a time step too
small, 0.44 ns after a rising clock edge while the latches regenerated on a level that had stood for
1.5 periods, so no input step was involved. The same run with the time step capped at 0.2 ns stopped
at 208 ns, and with xtrtol at 5 at 158 ns. At reltol 5e-4 instead of 1e-3 it ran to the end with no
wrong code (316 CPU-seconds with the jumps, against about 312 for the old comparator at 1e-3), and the
sign-off run of commit 63f9ddc passed every staircase at 5e-4. The crossed corners then stopped the
same way at ss_cold with fast passives, 149.1 ns in, while slice 3's SR latch switched, and at exactly
that time with the THERM bridges given hysteresis, with itl4 at 40, and under the trapezoidal rule at
5e-4 and 1e-3. reltol 2e-4 ran through but cost 476 CPU-seconds. A shunt of 1 TOhm on every node
(`rshunt`), at 5e-4, ran through in 273 CPU-seconds with no wrong code, so the deck now carries both.
The cause inside the latch was not traced further.
## Settled wake trips from an operating point

To shorten the wake record, we took the settled trips from an operating point of the enabled macro at
the same input, codes and temperature, with EN raised by the DC value of a source in series with the
logic's EN. d_cosim cannot start Icarus twice in one session, so that operating point had to run in a
second ngspice. At ss_cold it put every trip 0.32 to 0.49 mV below the trip sampled at the rising clock
edges at the end of the record, and `trip_settle_ns` came out 62.07 ns against 67.07 ns. With the clock
stopped, VIN sits 0.28 mV lower, since the kickback's mean current no longer flows through the bench's
1 kOhm, and the follower difference takes its value averaged over a period, 0.1 to 0.2 mV away from
its value at the edge. An operating point therefore cannot stand in for the sampled trips against a
0.5 mV band.

Fix: the record compares each trip with its own end as before, but runs 300 ns after EN instead of
524 ns, and a settling time counts only when the trips then stay settled for as long again. On the
524 ns record of the same deck, the trips at 303 ns lay within 2 uV of those at 520 ns, and the figure
was 67.07 ns with either end.

## Model refused an overshooting input path

The first whole run after the resizing lost the model bench at tt: the step on one slice's input
overshot slightly, so the share still missing at the decision was -0.008 (and -0.017 at 2.5 ns), and
the model refused any memory outside 0 to 1. A negative share means that a decision sees a little more
than the step, which the model's effective input already expresses. The model now takes any share
between -1 and 1, and the same bench at tt then gave an agreement bound of 0.5 mV.

## Latch bench bracket after the resizing

With the input memory gone, the turn after a 2 mV step in the latch benches moved to the other side of
the static trip, by up to 0.4 mV at ff_hot and 0.63 mV at ff with slow passives (`make crossed`), where
the bench's bracket of -0.5 to +1 mV around the trip had been placed for a positive memory. The bench
stopped there with its bracket error. The bracket now spans 1.5 mV either way in six steps, which keeps
the resolution at 47 uV. The pull itself follows the previous decision: a decision low leaves the next
trip lower. A 2 pF capacitor on the reference follower's well and 100 Ohm sources in place of the
bench's 3 kOhm did not change it at ff_hot, so it comes neither from the well nor from the inputs, and
its cause is still open.

## Power-down current with the logic supply below VDDA

At ff_hot with VDDD at 1.08 V and VDDA at 1.32 V the power-down bench drew 23.2 uA against the 5 uA
limit (run of ea4fdb3). Every configuration had tied VDDD to VDDA, so nothing had shown it. The code
bits at 1.08 V sat on the gates of the 63 code inverters on VDDA and left their PMOS 0.24 V from off,
and CLK did the same to the clock gate for half of each period. The fix puts each slice's code and CAL
inverters on a new VDDD pin of the macro, gates the clock on VDDD, and passes EN and the gated clock
through level shifters into VDDA. The same case then drew 2.66 uA. The switch gates now swing to VDDD,
which the switches bench checks at 1.08 V.

## Wake bench stopped at ss_cold after the level shifters went in

In the first whole run with the level shifters (commit 7d7671a) the wake at ss_cold stopped with a time
step too small 34.1 ns in, 13 ns after the enable request, while the bias lines and the first clock
edges came up. The same wake at ss_cold with VDDD at 1.32 V, and the one at ff_hot, ran through. Run
again from its own folder to 60 ns, the deck stopped at the same time under the trapezoidal rule and
ran through with gear or with a 1 TOhm shunt on every node (`rshunt`). The deck now carries the shunt,
as the staircase does, and keeps the trapezoidal rule, which the wake's figures were compared under.
The node that stalled was not traced.

## Calibration run stopped at reltol 1e-3

The first `make calibrate` (commit 7d7671a) ran the deck at reltol 1e-3 with the 1 TOhm node shunt.
Both samples stopped with a time step too small, at 1.758 us and 2.268 us, each about 0.65 ns after a
rising clock edge while the latches regenerated, which is how the staircase had stopped at 1e-3. The
first sample had finished its coarse pass by then, with the same coarse codes as the trim bench's
search on the model. The deck now runs at the staircase's 5e-4.

## Coarse reach of a shifted outer slice short of 4 sigma at ss_hot

In the first whole run with the 4-bit mode (commit 2b1e164) the up-shifted slice 7 could trim out
offsets only down to -19.15 mV at ss_hot, 3.989 times the offset budget's 4.8 mV sigma, against the
project row's 4. The ladder's top tap sat 0.16 mV low there, and its bottom tap L0 0.56 mV high. The
EN switch under the ladder, about 86 Ohm at ss_hot, is in series with the 50 units below L12, so it
shrank every unit by 1.2%, and the identical switch under R_set carried the same share into I_L. Both
switches went from 10 to 40 um. At ss_hot L0 then sat 0.17 mV high and L24 0.24 mV high, the reach
became 19.48 mV (4.06 sigma), and the ladder's error at the shifted targets fell from 0.35 to 0.14 mV.
The top half now sits slightly high at every corner (L24 +0.24 to +0.70 mV), which is the I_L mirror's
own excess. Its cause has not been traced.

## Staircase decks stopped under trapezoidal integration

To save CPU time the staircase deck and the new two-macro deck were moved from the sign-off's gear to
the trapezoidal rule, which took 256 CPU-seconds at tt against 335 and gave the same codes at tt, at
ss_cold and 400 MS/s and at ss_hot and 200 MS/s. In the next whole run (commit 4fa27c0, after the
ladder's EN switches were widened) the staircase at ss_cold and 200 MS/s stopped with a time step too
small 83 ns in, and the pair at tt 168 ns in, so three rows had no value. Both decks went back to gear
with the 1 TOhm node shunt, under which the staircase had never stopped, and the pair then ran through
at tt with 0 wrong codes. The pair takes about twice as long under gear as under the trapezoidal rule.

## Start-up bench lost its reference environment

Commit 13b79e1 brought the ladder's midpoints out of the shared reference environment as ports M5 to
M18 and added them to every bench that instantiates it but one, the start-up bench. Its instance had
fourteen nodes fewer than the subcircuit, ngspice refused the deck, and the whole run of that commit
failed both `bias_startup` rows and the planted fault `bias_startup`, which found its row failing
without the fault. The bench was only rerun at one corner per changed user before that commit, and the
start-up bench was not among them. Fix: the start-up bench's instance names the midpoints too, and at
ss_cold it gives 6.271 uA and 46.8 ns again.

## Solver settings tried for the staircase's CPU time

The whole run is over its 180 core-minutes, and the staircase decks are its largest part. A 40 ns
piece of the staircase deck at tt (the operating point and eight periods) spent 44 of its 52 seconds
of analysis loading the matrix, that is evaluating its 1426 PSP transistors and 233 resistors, at 5
Newton iterations a time point, and 5 s factoring it. KLU in place of Sparse 1.3 would have cut the
time by a quarter, but gave NaN on every node at the first time point, so the run had no result.
abstol 1e-11 and vntol 1e-5 left the iterations and the time as they were (54.2 and 55.3 s against
54.5 s), and maxord 1 took 2.5 times as long. None of them went in. The cost lies in the number of
time points, which the clock and latch edges set.

## Comparator input off its midpoint under CAL

The shift bench's search ran on the model with each slice aiming at its midpoint as the dividers give
it with the cal switches open, so nothing in CI looked at the comparator's input while CAL holds it on
a midpoint. Scratch runs of the shift harness (CAL raised with SHIFT down and then up, default codes,
circuits of commit 57f59b2) read each slice's input node against its open-switch midpoint, averaged
over the 0.5 ns before the internal clock's rising edge: +0.14 to +0.24 mV at ss_cold and +0.03 to
+0.04 mV at tt, the same from the second conversion to the twentieth. The midpoint's own node stayed
within 0.01 mV of its DC level over a period, so the offset lay across the 0.5 um cal switch: the
reset's kickback disturbs the input about 1 ns after the internal clock falls, and the input follower
draws current through the switch while it recovers. The first scratch runs averaged over the 1.5 ns
before the bench's clock edge, which lags the internal edge by about 0.6 ns, and read -0.2 to -0.7 mV;
those windows held the reset kick itself and were not the decision's input. A MIM four times as large
only halved that misleading figure at tt. Fix: the shifted cal switches are 2 um by 0.13 um, as the
others, and the same measurement then read +0.01 to +0.02 mV at ss_cold and -0.01 to -0.02 mV at tt.
The shift bench now measures this input at every corner and the search on the model aims at it, so
`shift_error` carries it, and the bench prints it as `cal_load_mv`. The midpoint bench's open switches
were widened with them.
