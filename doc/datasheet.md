# rhotrim datasheet

rhotrim digitises the error of a power converter's feedback voltage around the 0.20 V reference of its
controller. Seven comparators trip at VREF - 24, -16, -8, 0, +8, +16 and +24 mV, and the seven-bit
thermometer code on THERM0..6 tells the controller which 8 mV bin the input lies in. The converter runs
at 200 MS/s from a 1.2 V analog supply on IHP SG13G2 low-voltage devices and is powered down between
control bursts. The IP is two parts: the analog macro `rhotrim_analog` (transistors, VDDA, with its
code inputs on VDDD) and the calibration logic `rhotrim_logic` (SystemVerilog, always-on VDDD), which
holds the trim codes, runs the offset calibration and encodes THERM into a 3-bit code.

Each comparator's offset is trimmed through the body of a PMOS source follower. The comparator's
reference tap passes through that follower, and a fine code moves the follower's own n-well along a
resistor string, which shifts the trip by about 0.7 mV a code. A coarse code picks another ladder tap,
about 3.3 mV a code at the trip.

Two macros calibrated a quarter LSB below and above their 3-bit trips make a 4-bit converter with 4 mV
bins and a zero-error bin around VREF (4-bit mode, below).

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
CLK ─► static AND with EN (kit cells, VDDD) ─► level shifter ─► clock buffer (VDDA) ─────────────────┘
EN ─► level shifter ─► EN and its complement on VDDA;  CAL, COARSEk, FINEk ─► inverters on VDDD ─► switch gates
SHIFT_DOWN, SHIFT_UP ─► decode with CAL on VDDD ─► cal switch gates;  M5…M18: 2 x 41.2 kOhm dividers with 0.4 pF, one across each unit L(n)-L(n+1)

rhotrim_logic (VDDD): retention register ─► CAL, COARSEk, FINEk     THERM ─► falling-edge capture ─►
                      calibration search ◄─ votes of THERM           majority bubble removal ─► code[2:0]
                      enable request ─► EN on the falling edge
```

## Ports

`rhotrim_analog`:

| Port | Direction | Level | Function |
|---|---|---|---|
| VDDA, VSSA | supply | 1.08 to 1.32 V | analog supply and ground |
| VDDD | supply | 1.08 to 1.32 V | the logic's always-on supply, for the code inverters, the clock gate and the level shifters' inputs |
| VREF | in | 0.20 V | reference from the controller, ladder centre tap, from a low-impedance source (20 Ohm in the benches) |
| VIN | in | 0.15 to 0.25 V | feedback voltage to be converted, from a source of 1 kOhm or less |
| CLK | in | CMOS, VDDD | sampling clock, 200 MHz, latches evaluate while high |
| EN | in | CMOS, VDDD | high to convert, low for power-down, changed only while CLK is low |
| CAL | in | CMOS, VDDD | high connects each comparator input to its calibration target |
| SHIFT_DOWN, SHIFT_UP | in | CMOS, VDDD | calibration target: the nominal tap, or with one of them high the midpoint 2 mV below or above it (4-bit mode) |
| COARSEk_3..0 | in | CMOS, VDDD | coarse code of slice k, 0 to 12 (13 to 15 act as 12) |
| FINEk_3..0 | in | CMOS, VDDD | fine code of slice k, 0 to 15 |
| THERM0..6 | out | CMOS, VDDA | decisions, bit k high when VIN is above trip k |

`rhotrim_logic`:

| Port | Direction | Function |
|---|---|---|
| clk | in | the macro's CLK, 200 MHz |
| rst_n | in | asynchronous reset to the default codes; assert it while CLK is low or the macro is off, because EN falls with it |
| enable | in | request for conversions; EN follows on the next falling clock edge |
| calibrate | in | one clock high starts a calibration |
| reg_write, reg_address[3:0], reg_write_data[7:0] | in | register writes, taken only while no calibration runs |
| reg_read_data[7:0] | out | register read, combinational from reg_address |
| busy | out | high while a calibration runs |
| code[2:0] | out | output code, 0 below the lowest trip to 7 above the highest |
| merged_code[3:0] | out | code of a pair in the 4-bit mode, 0 below the lowest of its 14 trips to 14 above the highest, one clock after code of the same conversion |
| therm[6:0] | in | THERM of the macro |
| partner_therm[6:0] | in | THERM of the partner macro, shifted up while this one is shifted down; tie it when the macro is used alone |
| en, cal, coarse[27:0], fine[27:0] | out | EN, CAL and the codes of the macro, slice k in bits 4k+3..4k |
| shift_down, shift_up | out | SHIFT_DOWN and SHIFT_UP of the macro, from the SHIFT field |

## Supplies

VDDA and VDDD may each lie anywhere in 1.08 to 1.32 V, and either may come up first. Every gate that a
VDDD signal reaches sits on VDDD or behind a level shifter. Each slice inverts its code and CAL bits on
VDDD, so the bits and their complements reach the coarse mux, the trim mux and the cal switch at the
VDDD level. Those switches pass voltages near 0.2 V (coarse mux, cal switch) and 0.56 to 0.69 V (trim
mux), so a gate at 1.08 V turns an NMOS switch fully on and holds an off trim PMOS at least 0.39 V
above its source. The clock is gated with EN on VDDD, so in power-down nothing on VDDA toggles.

EN and the gated clock cross into VDDA through the `level_shifter` cell. It is a cross-coupled PMOS
pair on VDDA whose NMOS pull-downs, three times as wide, are driven by the input and its complement on
VDDD. A weak pair of about 1 uA pulls the shifter's output low while VDDD is still down, so EN and the
internal clock end low whichever supply rises first. When VDDA rises within some tens of nanoseconds
while VDDD is down, the output first follows VDDA and stays high for some nanoseconds, so the macro is
enabled and its wake boost fires briefly. This was seen with a 10 ns ramp of VDDA on the cell alone at
every corner and on the whole macro at ss_cold and ff_hot (runs outside sign-off).

The clock shifter delays the rising edge by 33 to 70 ps and the falling edge by 116 to 260 ps
(level_shifter bench at the four corners). A decision starts on the rising edge, so the later fall only
shortens the precharge phase. The 400 MS/s staircase missed the same 14 codes at ss_cold and ss_hot
with the shifter as without it.

THERM leaves the macro at the VDDA level. With VDDA below VDDD, a high THERM bit leaves the PMOS of
the logic's capture gates slightly on. That current flows in the logic's own supply, outside the
macro's power-down figure.

| Figure, switch gates at 1.08 V | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| Ladder and coarse mux seen from the top slice's reference follower (Ohm) | 2320 | 2598 | 2616 | 2133 | 3000 |
| Well against its selected string tap (uV) | 0.16 | 0.11 | 9.6 | 5.2 | 100 |
| Off trim PMOS gate above the highest string tap (mV) | 444 | 390 | 450 | 518 | |
| Level shifters still high 100 to 140 ns after the first supply is up, or with both up, either order, 1 us or 10 ns ramps | 0 | 0 | 0 | 0 | 0 |

The figures are from the whole sign-off run of commit 54ab0ef (switches and level_shifter benches).

## Conversion

A conversion starts on the rising edge of CLK. The StrongARM latches evaluate while CLK is high, the SR
latches hold their decisions through the low phase, and the logic captures THERM on the falling edge.

| Event | Time from the rising edge |
|---|---|
| comparator decides 0.5 mV of overdrive, ss_cold, from the slice's own clock | 1.36 ns at worst (latch bench, one slice, extracted comparator) |
| THERM captured by the logic | 2.5 ns (falling edge) |
| code[2:0] valid | 5.0 ns (next rising edge), so a code trails its conversion by one clock |

From the CLK pin THERM comes later, because the clock passes the clock gate, the level shifter and the
clock buffer first, and a falling THERM passes both gates of the SR latch. THERM is therefore read on
the falling edge.

The encoder takes each THERM bit as the majority of itself and its two neighbours (below THERM0 a 1, above
THERM6 a 0), which removes a single bubble, and counts the ones.

The input reaches each comparator through a PMOS source follower whose n-well is tied to its own
source, and the comparator's reference tap reaches it through a matched follower. Both followers shift
their signals up by one gate-source voltage (about 0.55 to 0.65 V), which puts the NMOS preamplifier's
inputs where it has headroom. The preamplifier has a gain of about 3 at ss_hot and 3.7 at tt (noise
bench) and a 10 fF MIM capacitor on each output, which sets its pole and its noise bandwidth.

The input path settles a new input within one conversion. Each follower is 16 um by 0.5 um at 20 uA, deep in
weak inversion, so its gm is 0.28 mS at tt (0.21 mS for the first 8 um follower). The preamplifier's
pair is only 16 um a side, so the followers see little gate and Miller load. The preamp loads are 6.9 kOhm with
10 fF MIMs. On the drawn comparator a step at the input is complete at the preamp output to within
3.3% 2.5 ns later and within 10.5% 1.75 ns later (model bench, sign-off run of commit 54ab0ef), so a decision sees
its own input and not the one before it. A slightly underdamped path overshoots at tt, which the model
bench prints as a negative share.

The staircase bench ends with full-window jumps (+56, -56, +40, -32, +24, -24, +32 and -40 mV, each
level held two conversions), and every first conversion after a jump gave the right code at all four
corners at 200 MS/s (sign-off run of commit 54ab0ef). A converter's error input moves far more slowly than this in a closed
control loop. These figures are for VIN driven through 1 kOhm, as in every bench. With a 10 kOhm
source, first conversions after full-window jumps were wrong at tt (whole macro, runs outside
sign-off), so a divider of higher impedance needs a buffer.

Every current that sets a voltage is made from VREF across a resistor of the kind it flows through.
Loop A forces VREF on R_set (50 rppd units of 147 Ohm) and mirrors I_L = VREF/R_set into the top of the
ladder, so each ladder unit drops VREF/50 = 4 mV at every corner. The ladder's centre tap L12 is tied to
VREF itself, so the error of the mirror flows into the reference and not into the taps. That current
flows through the reference's source, whose resistance moves VREF at the pin, and every tap and trip
with it, by the current times the resistance. The calibration trims to the same taps and cannot remove
it, and a source of 5 kOhm moved most trips beyond the limit of the trim row (operating points of the
whole macro at ff_hot and at tt with mismatch, outside sign-off). Loop B does the same with R_tset (44
rhigh units) for the trim string, so a string segment is VREF/44 = 4.5 mV. The preamp tails are mirrored
from I_L, so their load drop is a fixed fraction of VREF too.

## Trim

Each comparator has a coarse code of 0 to 12 and a fine code of 0 to 15.

| Code | Moves | Step at the trip | Range |
|---|---|---|---|
| COARSE | reference tap, 4 mV a code on the ladder | about 3.3 mV | codes 0 to 12, +-24 mV of taps |
| FINE | n-well of the reference follower, 4.5 mV a code on the string | 0.65 to 0.80 mV on the transistors | 15 steps, 10.1 to 11.3 mV |

The trim mux is a binary tree of transmission gates. The string taps lie between 0.63 V at ff_hot and
0.81 V at ss_cold, where the PMOS halves do the work. In power-down the string falls to 0 V and only the
NMOS halves conduct, so they hold every well on the string until the next wake-up.

A tap 4 mV up moves the reference follower's source by only about 4/(1 + eta) mV, because its well stays
on the string while its source moves, and the kit's PMOS gives eta of 0.17 to 0.20. The outer comparators
therefore trip about 3 to 4 mV inside their ideal points with centred codes, and the default codes
correct this. The trim string's centre F8 is held by three replica followers whose gates sit at VREF,
so a reference follower on the centre tap with fine code 8 has its well exactly on its source, and the
window tracks the process and temperature.

### Register map

| Address | Read | Write (while no calibration runs) | Reset value |
|---|---|---|---|
| 0 to 6 | coarse code (bits 7:4) and fine code (bits 3:0) of slice 1 to 7 | the same | default codes below |
| 7 | SHIFT of the macro (bits 1:0): 01 down, 10 up, 00 none | the same, except 11, which is refused | 00 |
| 8 | low-end flags, bit k for slice k + 1: FINE 0 passed at COARSE 0 | - | 0 |
| 9 | high-end flags, bit k for slice k + 1: FINE 15 missed at COARSE 12 | - | 0 |
| 10 | busy (bit 0) | - | 0 |

The default codes are the register's reset values. They are the codes that the search found at tt
without mismatch on 2026-12-19, with the schematic comparator:

| Slice | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| COARSE | 6 | 7 | 7 | 7 | 8 | 8 | 8 |
| FINE | 3 | 0 | 2 | 4 | 0 | 3 | 4 |

With the resized drawn comparator (circuits of commit 63f9ddc) the search at tt without mismatch picks
other codes, because the wider followers give a smaller fine step (0.70 to 0.72 mV) and the slices now
lie 0.3 to 0.9 mV above the model at the defaults:

| Slice | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| COARSE | 6 | 6 | 7 | 7 | 7 | 8 | 8 |
| FINE | 1 | 3 | 0 | 2 | 4 | 1 | 3 |

At tt the defaults put every trip within 1.25 mV of ideal and the picked codes within 0.73 mV (trim
bench at tt without mismatch, 2026-12-21). The defaults have not been changed to the new codes yet, so a
die that was never calibrated starts up to 1.25 mV off at tt, which the staircase's 4 mV margins cover.

### Calibration

A one-clock pulse on `calibrate` raises CAL, which connects each comparator's input follower to its own
nominal tap (coarse position 6), and EN if it was low. For all seven comparators at once, the search
holds FINE at 0 and steps COARSE up from 0 until a majority of 16 decisions says the reference has passed
the input, then steps back one code. It then steps FINE up from 0 the same way and keeps whichever code
around the crossing has its vote count nearer 8 of 16. Both codes saturate. After each code step the
search waits WAIT = 16 clocks before it counts, because a well that moves to another string tap settles
with the string's time constant: all seven fine codes stepped from 0 to 15 at once settle within 0.1 mV
in 38.5 ns at ss_cold (codestep bench, row `codestep_settle`, run of commit 54ab0ef). When EN was low, or rose less than
WAKE = 32 clocks before, the first wait also covers the rest of WAKE. A calibration takes at most
13 coarse and 16 fine steps of 33 clocks, plus WAKE, so under 5 us.

A range flag is raised only where no code can place the trip: FINE 0 passing at COARSE 0, or FINE 15
missing at COARSE 12. The end of one pass alone is not flagged, because the other code still reaches the
crossing.

### Calibration on the transistors

`make calibrate` runs the whole macro at tt on one mismatch sample, with the logic in Icarus through
d_cosim, in one transient. The macro first converts the staircase and its jumps at the default codes.
The controller then requests a calibration, and the logic runs its search on the real cal switches,
ladder and string, with its wait of 16 clocks. After busy falls the staircase and jumps are converted
again at the codes that the search kept. The deck puts the same kit transistors ahead of the core as
the trim bench's deck, and ngspice draws mismatch in netlist order, so its sample 10001 (seed 1) is
the trim bench's sample 10001. The run of commit 7d7671a stopped at reltol 1e-3 (doc/failures.md).
The figures below are from the run of commit 54ab0ef on 2026-12-21 at reltol 5e-4, which took 2 hours
10 minutes of wall time and 4.2 CPU-hours for both samples and the trim runs.

| Slice | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| Codes kept by the logic on the transistors (coarse, fine) | 5, 1 | 6, 2 | 7, 1 | 7, 2 | 9, 0 | 8, 1 | 7, 3 |
| Codes of the trim bench's search on the model | 5, 1 | 6, 1 | 7, 1 | 7, 2 | 8, 3 | 8, 0 | 7, 3 |
| Last coarse votes, passing and the step before | 16, 0 | 16, 0 | 16, 0 | 16, 0 | 16, 8 | 16, 0 | 16, 0 |
| Last fine votes, passing and the step before | 16, 0 | 16, 8 | 16, 0 | 16, 0 | 16, 8 | 16, 8 | 16, 8 |

The search took 11 coarse and 5 fine steps, 2.64 us from the request, and raised no flag. Every slice
crossed inside both ranges. Four slices kept the model's codes. Slices 2 and 6 kept one fine step
more than the model, about 0.7 mV. On the transistors their kept code drew 8 of 16 votes, so its trip
sat on the input, and the model had put that trip a fraction of a step lower. Slice 5 drew 8
of 16 at coarse 9 with FINE 0, so the search stepped back from coarse 10 to 9 and kept fine 0, where
the votes split again. The model picked coarse 8 and fine 3, whose trip lies about 1.2 mV below that
of coarse 9 and fine 0, within the model's error at the picked codes (0.56 mV at tt) plus a fine step.
Since that run the trim bench's search gives the model's decisions their own noise (Model section).
On the same die, in a trim run at tt on commit e9783d4, it kept 5,1 6,2 7,1 7,3 8,4 8,1 7,3, which
agree with the codes kept on the transistors at slices 1, 2, 3, 6 and 7.
There is no noise source in the transient. We take the split votes to come from the comparator
itself, since a previous decision moves the next trip by a few tenths of a millivolt
(`memory_split_mv` of the latch benches), which would toggle the decisions of an input that sits on
its trip. That was not traced in this run.

| Staircase and jumps of sample 10001 | Before calibration | After calibration |
|---|---|---|
| Wrong codes of 33 staircase conversions | 6 | 0 |
| Wrong codes of 16 conversions after 8 jumps (first, second) | 5 (2, 3) | 0 |

Before calibration slice 1 read low at the -20 mV level and slice 7 at +28 mV. The second sample of the
same run (10002) gave 12 wrong staircase codes before calibration and 0 after, with 12 coarse and 6
fine steps and no flag.

![Codes and votes of the search at tt](calibrate_tt.png)

The plot is drawn by `rhotrim/plot_calibrate.py` from that run by `make calibrate`.

## Power-down

EN low switches off R_set, R_tset and the bottom of the ladder, pulls both loop amplifiers' outputs to
their off rails, holds PF at VDDA and NT at VSSA, and opens the EN switches in series with the bias
start-up injector and its sense branch. CLK enters through a static AND with EN on VDDD, ahead of its
level shifter, so nothing inside VDDA toggles while the clock keeps running at the pin. EN must change only while CLK is low, which the logic
guarantees by launching it on the falling edge. On EN rising, a boost drives the bias lines PF and NT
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

The wake bench starts from a discharged macro with the SR latches holding 0000000 and the codes in the
retention register, and the controller asks for conversions at 20 ns. The logic launches EN on the next
falling clock edge. The input sits 2 mV below the ideal trip of slice 7, whose reference settles last.
The bench samples each slice's reference-minus-input follower output at every rising CLK edge, refers it
to the input through the input followers' gain, and finds the last edge at which any trip is more than
0.5 mV from where it ends the record. The record runs 300 ns after EN, and a settling time counts only
when every trip then stays settled for as long again.

| Figure (extracted comparator, sign-off run of commit 54ab0ef) | ss_cold | ff_hot | Limit |
|---|---|---|---|
| EN to first correct code, THERM and code[2:0] (ns) | 54.7 | 49.8 | 150 at ss_cold |
| EN to every trip within 0.5 mV (ns) | 62.2 | | 150 at ss_cold |
| Worst forward bias of a well against its source after EN (mV) | 103.6 | 63.1 | 150 |

![Wake-up at ss_cold](wake_ss_cold.png)

The plot shows the bias lines, the string ends and EN, and each reference follower's source less its
well (forward bias positive). It is drawn by `make wake_png` from a wake run at ss_cold on the circuits
of commit 63f9ddc. In power-down the sources sit about 102 mV above their wells. From about 5 to 30 ns
after EN the wells lie up to 0.19 V reverse of their sources while the sources come down with PF, which
does the junctions no harm, and the trims settle within the figures above. While the deck's supplies
and logic come up from its starting state, 25 ns before EN, the wells sat up to 190 mV forward of their
sources for a moment, and under 147 mV from 5 ns on. The wake rows judge only the time after EN, so no
row holds that start-up moment, and no run has looked at it beyond this plot.

## 4-bit mode

Two macros on the same VIN, VREF, CLK and EN make a 4-bit converter. One is calibrated with every
trip a quarter LSB (2 mV) below its 3-bit point and the other with every trip 2 mV above, so their 14
trips lie 4 mV apart from VREF - 26 mV to VREF + 26 mV. Slice k of the down macro and slice k of the up
macro form a pair around the 3-bit trip k. The logic merges the two thermometer codes into a code of 0
to 14. Its middle level 7 is the bin from VREF - 2 mV to VREF + 2 mV, which a power converter can
regulate into. A trip at VREF itself gives no such bin. A multiphase controller can pair the converters
of two phases this way, and a single-phase one places two macros. With SHIFT at none either macro is
the 3-bit converter of the rest of this datasheet.

### Placing and wiring a pair

| Net | Down macro | Up macro |
|---|---|---|
| VIN, VREF, CLK, EN, VDDA, VDDD | shared | shared |
| CAL, SHIFT_DOWN, SHIFT_UP, COARSEk, FINEk | from its own `rhotrim_logic` | from its own `rhotrim_logic` |
| THERM0..6 | `therm` of its own logic | `therm` of its own logic, and `partner_therm` of the down macro's logic |

The down macro's logic gives the merged code on `merged_code[3:0]`, one clock after its 3-bit code of
the same conversion. Each logic's SHIFT field is written while idle (01 in the down macro's, 10 in
the up macro's), and each macro is then calibrated as in the 3-bit mode. The search is unchanged. It
only aims at another target.

VIN drives 14 input followers instead of 7. The pair's input capacitance is twice that of one macro,
which the staircase deck below holds, with both macros behind the same 1 kOhm source.

### Shifted targets

SHIFT chooses what CAL connects each comparator's input to. SHIFT_DOWN alone picks the midpoint
between L(n_k - 1) and L(n_k), SHIFT_UP alone the midpoint between L(n_k) and L(n_k + 1), and neither
or both the nominal tap L(n_k). The decode sits in the core on VDDD, as every gate that a VDDD signal
reaches does, and gives three select lines of which exactly one is high while CAL is high. Each
slice's cal switch is three NMOS switches from the three targets to its comparator input, so nothing
in the signal path changes.

Each midpoint is a divider of two rppd resistors of 41.2 kOhm (0.5 um by 80 um) across one ladder
unit, from L5-L6 up to L18-L19. The 14 dividers take 0.18% of a 147 Ohm unit's current each and lower
the top tap L24 by 51 uV at tt. A 0.40 pF MIM from each midpoint to VSSA holds its kT/C noise near
0.1 mV rms while CAL samples it through 20 kOhm.

While CAL samples a midpoint, the comparator's input node sits off the midpoint at the decision: the
reset's kickback disturbs it about 1 ns after the internal clock falls, and the input follower draws
current through the cal switch while it recovers. With the first 0.5 um switches this left the input
+0.14 to +0.24 mV off at ss_cold and +0.03 to +0.04 mV at tt, averaged over the 0.5 ns before the
internal clock's rising edge (scratch runs of the shift harness on the circuits of commit 57f59b2,
doc/failures.md). The midpoint's own node stayed within 0.01 mV of its DC level over a period. The
shifted cal switches are now 2 um by 0.13 um, as the others, and the shift bench measures the same
input at every corner in two conversions for each shift; the search on the model aims at it, and its
worst departure is printed as `cal_load_mv` (0.016 mV at ss_cold and 0.009 mV at tt in single runs of
the shift bench on the circuits of commit d6356e7, and 0.006 to 0.016 mV over the corners in its
sign-off run).

| SHIFT_DOWN | SHIFT_UP | Target of slice k while CAL is high |
|---|---|---|
| 0 | 0 | L(n_k), nominal |
| 1 | 0 | (L(n_k - 1) + L(n_k)) / 2, 2 mV below |
| 0 | 1 | (L(n_k) + L(n_k + 1)) / 2, 2 mV above |
| 1 | 1 | L(n_k), nominal |

The SHIFT field of `rhotrim_logic` is register 7, reset to none:

| Bits 1:0 | Read | Write (idle only) |
|---|---|---|
| 00 | none | none |
| 01 | down | down |
| 10 | up | up |
| 11 | never read | refused, the field keeps its value |

### Merged code

`rhotrim_merge` captures both THERM words on the same falling edge and interleaves them, with the down
macro's slice k below the up macro's slice k. A three-input majority over the 14 bits (a 1 below the
lowest, a 0 above the highest) removes a single bubble, and the ones are counted.

| Code | Input, mV from VREF | Code | Input, mV from VREF |
|---|---|---|---|
| 0 | below -26 | 8 | +2 to +6 |
| 1 | -26 to -22 | 9 | +6 to +10 |
| 2 | -22 to -18 | 10 | +10 to +14 |
| 3 | -18 to -14 | 11 | +14 to +18 |
| 4 | -14 to -10 | 12 | +18 to +22 |
| 5 | -10 to -6 | 13 | +22 to +26 |
| 6 | -6 to -2 | 14 | above +26 |
| 7 | -2 to +2 | | |

### Trip error and settling

A 4-bit bin centre lies only 2 mV from its two trips, and the trim errors do not shrink with the LSB.
The shifted trips therefore have their own budget of 1.5 mV, 3/8 of the 4 mV LSB as 3 mV is of 8 mV.
The shift bench fits each corner's model as the trim bench does, runs the logic's search in Icarus on
the model with its decision noise at each shifted target, and bisects the trips at the picked codes on
the whole core to 0.15 mV. It prints each term of the budget:

| Shift bench, sign-off run of commit d6356e7 (mV unless noted) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Search's distance from its aim (half a fine step of 0.33 to 0.39 mV, and the noisy votes) | 0.394 | 0.473 | 0.497 | 0.495 |
| Model against the transistors at the picked codes | 0.375 | 0.225 | 0.375 | 0.375 |
| Bisection of the trips at the picked codes | 0.075 | 0.075 | 0.075 | 0.075 |
| Midpoint against the middle of its two taps, in the core | 0.012 | 0.015 | 0.024 | 0.022 |
| Comparator input under CAL against its midpoint, 0.5 ns before the decision (`cal_load_mv`) | 0.009 | 0.016 | 0.006 | 0.010 |
| Ladder's midpoints against the ideal shifted trips | 0.269 | 0.165 | 0.140 | 0.404 |
| Sum of the terms | 1.134 | 0.969 | 1.117 | 1.380 |
| Worst trip error at the shifted targets, bound with half the bisection's resolution (row `shift_error`, 1.5 mV) | 0.633 | 0.530 | 0.443 | 0.608 |
| Smallest coarse reach of slice 1 down or slice 7 up | 19.89 | 19.84 | 19.48 | 19.83 |
| The same in sigmas of 4.8 mV (row `shift_coarse_reach`, at least 4) | 4.144 | 4.132 | 4.059 | 4.132 |

The search keeps the code nearer its aim only as well as 16 noisy votes tell the two apart, so a trip
can end up to a whole fine step from its aim where the votes mislead it. At every corner the search
kept a code within 0.50 mV of its aim, a little beyond half a fine step, with the sign-off's vote seed
0. The same command run again by hand outside CI on the circuits of commit d6356e7, with vote seeds 1
and 2, read a `shift_error` of 1.009 and 0.633 mV at tt and 1.110 and 0.773 mV at ff_hot: with seed 1
the search kept codes 0.68 mV (tt) and 0.44 mV (ff_hot) from their aims, and the worst trip moved with
them. Every seed stayed within the 1.5 mV, and the sign-off's figure is the least of the three at tt
and ff_hot. No other corner or seed was run. The ladder term is the
ladder's own error at the midpoints. Its top half sits up to 0.7 mV high at L24 at ff_hot (doc/failures.md),
and it counts in the 3-bit trips as well. The terms are each a worst over 14 trips, so their sum
(0.97 to 1.38 mV) bounds the worst trip error (0.44 to 0.63 mV, each with the 0.075 mV of the bisection in it) loosely.

The coarse code of an outer slice reaches 6 coarse steps one way from its nominal tap. Shifting slice 1
down or slice 7 up moves its target 2 mV towards the end of that reach, which then trims offsets of
at least 19.48 mV (ss_hot) to 19.89 mV (tt) on that side. That is 4.06 sigma of the 4.8 mV offset
spread of the trim budget, and 5.4 sigma of the 3.58 mV that the trim bench's 140 fitted offsets
showed in the same run. The first run of the 4-bit mode reached only 3.99 sigma at ss_hot, before the
ladder's EN switches were widened (doc/failures.md).

A 4 mV step between bins leaves about 0.2 mV of input memory, so every code of a staircase through the
bin centres must be right. A full-window jump of up to 100 mV leaves 3% of its size, up to 3 mV, which
is more than the 2 mV from a bin centre to its trips, so the 4-bit mode settles such a jump in two
conversions: the code is right from the second conversion after the jump. The 3-bit mode keeps its
8 mV bins right from the first conversion.

The `staircase4` deck places both macros behind one 1 kOhm source at 200 MS/s, ties them to the codes
that the shift bench's search picked at tt (`SHIFTED_CODES` in `rhotrim/defaults.py`), converts the 15
bin centres from -28 to +28 mV, two conversions a level, and then jumps -78, +100, -78, +52, -48 and
+28 mV, with two levels 22 mV outside the window. The merge encoder runs in Icarus through d_cosim.

| Figure, tt, sign-off run of commit d6356e7 | Value | Limit |
|---|---|---|
| Wrong 15-level codes of the 31 staircase conversions (row `staircase4`) | 0 | 0 |
| Wrong codes at the second conversion after a jump (row `jumps4`) | 0 | 0 |
| Wrong codes at the first conversion after a jump (printed) | 0 | |
| Power of the pair from VDDA, VREF and VDDD | 3.10 mW | |

Every first conversion after a jump was right at tt too, which the 2 mV margin does not promise at the
other corners. The pair was run at tt only, as its cost (about 16 CPU-minutes under gear) allows.

### Linearity on the model

![4-bit DNL and INL on the model](model_linearity4.png)

`make model_longrun` trims a pair of model dies at each corner, one shifted down and one up, with the
model's decision noise on every vote, and converts a ramp and a sine of 2^20 samples through the merged
code. In its run on the circuits of commit af4029b the 4-bit DNL lay within 0.23 LSB and the INL within
0.16 LSB of 4 mV at every corner, and over 1000 pairs of each corner, whose macros drew their own
offsets, every trip lay within 1.13 mV of its shifted ideal on the model, with none flagged
(doc/model_longrun.md). The model's own error against the transistors, up to 0.875 mV
(`model_agreement`), comes on top of these figures.

## Model

The Python model (`rhotrim/model.py`) gives slice k at coarse code c and fine code f the trip

```
T_k(c, f) = L(n_k + c - 6) + h(F_f - y) - h(0) + offset_k,   where   y = L(n_k + c - 6) + h(F_f - y)
h(u) = Vsg0 + gamma * (sqrt(2 phi + u) - sqrt(2 phi))
```

where y is the reference follower's source, L and F are the ladder's and the string's taps, and h is
the follower's source-gate voltage against its well-to-source reverse bias u, the body-effect form of
equation A.12 in "Digitally-Calibrated Reconfigurable Analog-to-Digital Converters" (Appendix A.1.2).
At each corner the model bench takes h from a DC sweep of one follower's well, the taps from the core,
the offsets from one trip set at the default codes and the input memory from a step on one slice, and
then bisects 21 more code points on the transistors: every fine code, and coarse codes 0, 6 and 12.

| Figure (model bench, sign-off run of commit 54ab0ef) | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| Worst model less transistors over the trim range, bound (mV) | 0.50 | 0.50 | 0.50 | 0.88 | 1.0 |
| Largest fine step on the transistors (mV) | 0.70 | 0.70 | 0.75 | 0.81 | 1.0 |
| Fine range of slice 1, fine 0 to 15 (mV) | 10.4 | 10.1 | 11.3 | 11.6 | at least one coarse step |
| Share of an input step missing 2.5 ns after it | -0.018 | 0.021 | 0.032 | 0.007 | 0.05 |
| Share of an input step missing 1.75 ns after it (stretch) | 0.048 | 0.075 | 0.104 | 0.021 | 0.12 |

The agreement is a bound: the worst difference between the model and the middle of a transistor
bracket, plus the half resolutions of the bracket (0.19 mV) and of the offset (0.125 mV). The fine range
spans 2.9 coarse steps at ss_cold and 3.2 to 3.4 at the other corners.

![Trip against fine code at tt](model_trips.png)

The long runs on the model (`make model_longrun`, table in doc/model_longrun.md) trim 1000 dies a corner
with offsets of 4.4 mV rms and noise on every vote, and convert a slow ramp and a sine of 2^20 samples
each on the trimmed die without mismatch. In the run of 2026-12-21 on the circuits of commit af4029b every die trimmed
within 1.13 mV of ideal on the model, so the yield against the 3 mV limit was 100% at every corner, and
no die was flagged. The code histograms gave DNL within 0.085 LSB and INL within 0.069 LSB. The model's own error
against the transistors (within 1 mV) comes on top of these figures.

![DNL and INL on the model](model_linearity.png)

![Calibration statistics on the model](model_calibration.png)

## Drawn comparator

The comparator core (both followers, the trim mux, the preamplifier with its MIMs, the StrongARM, the SR
latch and the reference filter MIM) is drawn in Magic by `layout/comparator.tcl` from the kit's device
generators, and `make layout` writes its GDS to build/. The two followers sit side by side in the same
orientation, each in its own n-well. The preamp pair is an ABBA quad of 8 um halves with shorted
dummies at the row ends, and its load resistors are drawn as interleaved series halves (R1 R2 R2 R1).
The StrongARM and SR latch rows are mirrored about CLK on the centre line, with empty tracks around it,
and mirrored nets cross by swapping the inner track from channel to channel. Every port is labelled on
Metal4 in the top cell.

![Drawn comparator](comparator_layout.png)

The cell measures 56.1 um by 129.9 um (7288 um2, `comparator.area_um2`) and carries 633 fF of wiring
capacitance (`comparator.wiring_fF`), in sign-off run of commit 54ab0ef. It is clean in the kit's KLayout DRC deck
(density and antenna rules are not run on a single cell) and matches its schematic in netgen. Every
bench that holds a slice simulates its C-only extraction.

The first drawn core's input path was much slower than its schematic's, and a 2 mV input step just
before a decision moved its trip by 0.19 to 0.46 mV. The resized core's input settles within the half
period (see Conversion), and what remains between the trips after a step the other way is -0.11 to -0.73 mV
(`memory_split_mv`, latch benches). Both latch benches bisect the static trip from operating points,
measure the memory once in each direction, and step the input to each timed decision so that the
comparator sees exactly the overdrive beyond the static trip.

## Crossed corners

Each block's shortest bench was run once outside CI at corners that cross the specification's ranges,
by `make crossed` (the configuration `benches/crossed.toml`) on 2026-12-21, on the circuits of commit
63f9ddc. That run stopped two benches, and both decks were mended (doc/failures.md): the staircase at
ss_cold_fastpass stopped with a time step too small, and the latch at ff_hot_slowpass found its turn
after a step outside the bracket. The five staircases and that latch run were made again with the mended
decks of commit 23de182. The trim bench ran without mismatch, and the staircase and wake carried the
logic through d_cosim.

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
| staircase, wrong codes over the jumps | 0 | 0 | 0 | 0 | 0 | 0 |
| staircase, active power (mW) | 1.23 | 1.51 | 1.33 | 1.42 | 1.71 | 2.0 at tt |
| trim, error after trim (mV) | 0.38 | 0.83 | 0.37 | 1.30 | 1.07 | 3.0 |
| trim, input memory at the decision | 0.010 | 0.000 | 0.007 | 0.013 | 0.017 | |
| latch, decision time at 0.5 mV (ns) | 1.38 | 0.68 | 1.36 | 1.17 | 0.46 | 2.5 |
| noise, input estimate (mV rms) | 0.35 | 0.58 | 0.36 | 0.56 | 0.59 | 0.6 |
| powerdown, current (uA) | 0.20 | 2.47 | 0.20 | 0.46 | 2.73 | 5 |
| stability, worst phase margin (deg) | 76.7 | 72.7 | 73.7 | 73.2 | 78.9 | 60 |
| startup, time from an EN edge (ns) | 40.4 | 56.1 | 31.7 | 69.5 | 20.6 | 100 |
| startup, bias current (uA) | 7.19 | 15.9 | 8.38 | 15.2 | 13.0 | at least 1 |
| wake, first correct code (ns) | | 49.7 | 49.6 | | | 150 at ss_cold |
| wake, every trip within 0.5 mV (ns) | | 52.2 | 72.1 | | | 150 at ss_cold |
| wake, worst well forward bias (mV) | | 51.2 | 95.3 | | | 150 |

No block stopped working and no figure missed its limit at these crossings once the two decks were
mended. The wake bench ran only at the two crossings where the string or the bias lines are fastest
against the wells, and on commit 23de182.

The logic supply and the analog supply were then crossed, each at one end of 1.08 to 1.32 V, by the
last two commands of `make crossed` on 2026-12-21 on the circuits of commit 422bb89. The staircase and
wake carried the logic through d_cosim.

| Bench, figure | ff_hot_logic_low | ss_cold_logic_high | Limit |
|---|---|---|---|
| Process, supplies, temperature, passives | ff, VDDD 1.08 V, VDDA 1.32 V, 105 C, bcs | ss, VDDD 1.32 V, VDDA 1.08 V, -40 C, wcs | |
| powerdown, current with the macro's VDDD (uA) | 2.68 | | 5 |
| staircase, wrong codes at 200 MS/s | 0 | 0 | 0 |
| staircase, wrong codes over the jumps | 0 | 0 | 0 |
| staircase, active power with the macro's VDDD (mW) | 2.02 | 1.17 | 2.0 at tt |
| wake, first correct code (ns) | | 54.8 | 150 at ss_cold |
| wake, every trip within 0.5 mV (ns) | | 62.3 | 150 at ss_cold |
| wake, worst well forward bias (mV) | | 80.8 | 150 |
| switches, ladder and coarse mux at the top slice (Ohm) | 2133 | 2230 | 3000 |
| switches, well against its string tap (uV) | 5.2 | 0.05 | 100 |
| switches, off trim PMOS gate above the highest string tap (mV) | 518 | 630 | |
| level_shifter, shifters still high 100 to 140 ns after the first supply is up, or with both up | 0 | 0 | 0 |
| level_shifter, clock rise and fall delay (ps) | 46, 143 | 48, 207 | |

No figure missed its limit at either supply crossing.

## Characteristics

All figures are from the whole sign-off run of commit d6356e7 made by `.ci/run` in a clean clone on
2026-12-21, in which both configurations ended `SIGNOFF PASS`, unless a row says otherwise. The Netlist column says what was
simulated: "extracted" is the C-only extraction of the drawn comparator in every slice with the other
blocks as schematics, "schematic" is schematics only, "model" is the Python model and "RTL" is the logic
in Icarus. Trim figures cover five fixed-seed mismatch samples at each corner.

| Parameter | tt | ss_cold | ss_hot | ff_hot | Limit | Netlist |
|---|---|---|---|---|---|---|
| Wrong codes, 200 MS/s staircase (THERM or code[2:0]) | 0 | 0 | 0 | 0 | 0 | extracted, RTL in d_cosim |
| Wrong codes, 200 MS/s full-window jumps, from the first conversion | 0 | 0 | 0 | 0 | 0 | extracted, RTL in d_cosim |
| Wrong codes, 400 MS/s staircase (stretch) | 0 | 14 | 14 | 0 | 0 | extracted, RTL in d_cosim |
| Active power at 200 MS/s, VDDA, VREF and the macro's VDDD (mW) | 1.55 | 1.17 | 1.24 | 2.03 | 2.0 at tt | extracted |
| Preamp output common mode (V) | 0.92 | 0.81 | 0.80 | 1.03 | | extracted |
| Worst trip error after trim, bound (mV) | 1.42 | 0.83 | 1.04 | 1.24 | 3.0 | extracted, codes from RTL on the noisy model |
| Worst trip offset before trim, default codes, over the samples, bound (mV) | 4.5 to 7.0 | 3.5 to 5.5 | 5.5 to 7.0 | 5.5 to 9.5 | reported only | extracted |
| Model's predicted trips after trim, worst miss, bound (mV) | 0.75 | 0.38 | 0.75 | 0.75 | | extracted and model |
| Body-effect slope h'(0) | 0.184 | 0.171 | 0.197 | 0.202 | | schematic follower |
| Share of an input step missing 2.5 ns after it | -0.018 | 0.021 | 0.032 | 0.007 | 0.05 | extracted |
| Model against transistors over the trim range, bound (mV) | 0.50 | 0.50 | 0.50 | 0.88 | 1.0 | extracted and model |
| Fine step on the transistors, smallest to largest (mV) | 0.67 to 0.70 | 0.65 to 0.70 | 0.71 to 0.78 | 0.66 to 0.80 | 1.0 | extracted |
| Full fine-code step settled within 0.1 mV (ns) | | 38.5 | | | 80 at ss_cold | extracted |
| Input noise, estimate from .noise (mV rms) | 0.45 | 0.34 | 0.53 | 0.63 | 0.6 at ss_hot | extracted |
| Decision time, 0.5 mV overdrive (ns) | | 1.35 | | | 2.5 at ss_cold | extracted |
| Enable to first correct code (ns) | | 54.7 | | 49.8 | 150 at ss_cold | extracted, RTL in d_cosim |
| Enable to every trip within 0.5 mV (ns) | | 67.2 | | | 150 at ss_cold | extracted, RTL in d_cosim |
| Worst well forward bias at wake-up (mV) | | 101.2 | | 62.7 | 150 | extracted, RTL in d_cosim |
| Power-down current, VDDA, VREF and the macro's VDDD, 80 to 150 ns after EN falls (uA) | | | | 3.08 | 5 at ff_hot | extracted |
| The same with VDDD at 1.08 V (uA) | | | | 3.06 | 5 at ff_hot | extracted |
| Ladder and coarse mux at the top slice, gates at 1.08 V (Ohm) | 2320 | 2598 | 2616 | 2133 | 3000 | schematic |
| Well against its string tap, trim mux gates at 1.08 V (uV) | 0.16 | 0.11 | 9.6 | 5.2 | 100 | schematic |
| Level shifters still high 100 to 140 ns after the first supply is up, or with both up, either supply first | 0 | 0 | 0 | 0 | 0 | schematic |
| Clock level shifter, rising and falling delay (ps) | 45, 163 | 70, 260 | 70, 256 | 33, 116 | | schematic |
| Loop phase margin, worst of A and B (deg) | 76.8 | 79.1 | 78.7 | 73.0 | 60 | schematic |
| Bias start-up from an EN edge (ns) | 23.2 | 46.5 | 63.1 | 34.1 | 100 | schematic |
| Bias reference current (uA) | 10.4 | 6.3 | 11.4 | 17.5 | at least 1 | schematic |
| Drawn comparator alone, decision time at 0.5 mV (ns) | 0.47 | 1.01 | 0.84 | 0.32 | 2.5 | extracted layout |
| Drawn comparator alone, trip split after a 2 mV step (mV) | -0.32 | -0.11 | -0.20 | -0.73 | | extracted layout |

The noise bench runs at ss_hot alone in sign-off. Its other figures come from the same deck run by
`make model_longrun` on the comparator of commit 23de182, which later commits leave as it was. At ff_hot the estimate exceeds 0.6 mV: the latch integrates
for 34 ps there against 170 ps at ss_cold, so its share (0.43 mV, divided by a preamp gain of
3.1) grows. The specification sets the noise limit at slow and 105 C, where it is met.

The offsets before trim had a mean of -0.23 mV and a standard deviation of 3.58 mV over the 140 slice
offsets of the trim runs (the same five seeds at every corner). With codes found at 27 C, the trips
stayed within 1.75 mV of ideal at -40 C and 105 C (tt, three samples, stretch row, limit 4 mV). The
trips after trim are bisected to 0.375 mV (0.25 mV in the temperature runs, 0.5 mV before trim), and
every trim figure above is a bound: the worst distance from the middle of a last bracket plus half the
resolution.

The logic has no corners of its own:

| Parameter | Value | Limit | Netlist |
|---|---|---|---|
| Failed checks of the logic bench (44 model dies, 16 of them shifted, twice, and 426 merge cases) | 0 | 0 | RTL in Icarus, model |
| Unknown outputs after reset | 0 | 0 | RTL in Icarus |
| Outputs off their reset value while reset is low | 0 | 0 | RTL in Icarus |
| Worst setup slack at 200 MHz, slow and fast corners, 5% derate (ns) | 0.266 | at least 0 | routed logic with the merge encoder |
| Worst hold slack, same corners (ns) | 0.097 | at least 0 | routed logic with the merge encoder |
| Routing, antenna, slew, capacitance and fanout violations | 0 | 0 | routed logic |
| Cell area after routing, with the merge encoder | 25955 um2 (30% of the core) | | routed logic |

## Plots

![Staircase at tt](staircase_tt.png)

The staircase plot is drawn by `rhotrim/plot_staircase.py` from a staircase run at tt and 200 MS/s by
`make staircase` on commit 63f9ddc, with the jumps shaded. The model plots come from `make model_trips`
and `make model_longrun`, the wake plot from `make wake_png` and the layout picture from `make
layout_png`, all on 2026-12-21 on the circuits of that commit.
