Design review
=============

The plan was reviewed before design work by readers who had no part in it and were given only the
requirements and the plan. They worked cases by hand and with the PDK's model files, and ran no
simulation. A second reading of the plan and the specification added the cases R1 and R2. Each row
names the bench or run in this project that covers the case. A bench that is listed as pending in
``signoff/pending`` covers its case only once its row is met.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Wake-up at ss_cold. About 2.7 pF of follower current-source gates must move 0.6 V, which a 10 uA
       mirror does in about 160 ns, past the start-up and wake limits.
     - serious
     - EN-triggered boost on the bias lines, released at 80% of the reference current. C times dV over I
       counted in the start-up budget.
     - ``startup`` bench at every corner (``time_ns``), ``wake`` bench at ss_cold
   * - DR2
     - Power-down at ff_hot. With the bias lines clamped, the start-up branch sees the zero-current state
       and injects 8 uA or more into the clamps.
     - serious
     - EN switch in series with the start-up injector and its sense branch.
     - ``powerdown`` bench, ``startup`` bench (``off_current_ua``)
   * - DR3
     - Power-down at ff_hot. A loop amplifier output that floats low keeps the R_set pass device and the
       ladder mirror on, about 70 uA through R_set and into VREF.
     - serious
     - EN pulls each loop output to its off rail, and EN switches sit at the ground ends of R_set and R_tset.
     - ``powerdown`` bench, which counts VDDA and VREF
   * - DR4
     - Power-down at ff_hot. A latch-based clock gate on VDDA spends about 2.9 uA on its clock pin at 200 MHz.
     - minor
     - CLK enters through a static AND (a kit cell) whose EN input holds its output low.
     - ``powerdown`` bench with CLK running at the pin
   * - DR5
     - Search. Stepping back from code 0 wraps a 4-bit code to 15, and a fine pass that starts from the reset
       value cannot reach one coarse step.
     - serious
     - FINE held at 0 during the coarse pass, saturating codes (COARSE 0 to 12, FINE 0 to 15), flags for a
       first-code pass and a last-code miss at the ends of the whole range.
     - ``logic`` bench (cocotb on rhotrim_logic in Icarus: dies at both ends of both codes and with noisy
       votes near a crossing, row ``logic_bench``), ``tests/test_search.py``, ``trim`` bench, and
       ``make calibrate`` (the search on the whole macro at tt, one mismatch sample, outside CI: every
       slice crossed inside both ranges, no flag)
   * - DR6
     - Search. Keeping the last code that did not pass leaves a one-sided error of up to a fine step.
     - minor
     - Keep whichever of the two codes around the crossing has its vote count nearer 8 of 16.
     - ``logic`` bench (crossings 0.02 mV below and above a code, votes scripted at 8 and 9 of 16),
       ``tests/test_search.py``, ``trim`` bench, and ``make calibrate`` (codes kept on the transistors
       against the trim bench's search on the model of the same die, explained in the datasheet)
   * - DR7
     - Fine step across corners. A string current from the constant-gm mirror varies the segment from 0.74
       to 1.62 times typical, and the fine range falls below one coarse step at ss_cold.
     - serious
     - The string current is I_T = VREF/R_tset through an rhigh replica (loop B), so a segment is 5 mV at
       every corner.
     - ``model`` bench at every corner: trip against every fine code on the transistors beside the model
       (row ``model_agreement``), the fine step (project row ``model_fine_step``) and the fine range
   * - DR8
     - Preamp at ss_hot. A tail from the constant-gm mirror rises 1.6 to 3 times over temperature and the
       StrongARM input common mode collapses.
     - serious
     - Preamp tails are mirrored from I_L = VREF/R_set, so the load drop is a fixed fraction of VREF.
     - ``staircase`` bench at every corner (``preamp_cm_v``), ``latch`` bench
   * - DR9
     - Coarse range against offset. A coarse step moves the trip only 4/(1 + eta) mV, so the outer slices
       reach about 18 mV outward, 3.6 sigma at 5 mV.
     - minor
     - Offset sigma target of 4.4 mV (preamp gain of at least 3.5).
     - ``trim`` bench (``offset_mv`` over corners and samples)
   * - DR10
     - CPU. A trim on the whole macro with one shared input needs about 560 conversions a trip set.
     - serious
     - The trim benches give each slice its own input and bisect all seven trips at once.
     - CPU time of one whole ``signoff run``, recorded in the README
   * - DR11
     - Noise at ss_hot. An unbounded preamp pole and a 10 kOhm reference path give about 650 uV.
     - serious
     - A MIM on each preamp output sets the pole at 400 to 450 MHz. Ladder and coarse mux stay under 3 kOhm
       and a MIM at the reference follower's gate filters them.
     - ``noise`` bench at ss_hot, which prints each contribution
   * - DR12
     - Latch noise. .noise has no valid operating point for a StrongARM with CLK low or high.
     - minor
     - The latch share is taken with the StrongARM biased as at the start of evaluation and integrated over
       1/(2 T_int).
     - ``noise`` bench, which prints the method and the latch share
   * - R1
     - Calibration cannot see the ladder's own error. If L12 is only a copy of VREF made by loop A, a 2 mV
       amplifier offset and a 1% mirror error raise every tap by about 4 mV, and a trim bench that never
       raises CAL fits this error away.
     - serious
     - L12 is tied to VREF, so mirror error flows into the reference. The trim bench reads every ladder and
       string tap of its sample from the core and runs the search on the model with each comparator input
       on its own nominal tap, as CAL sets it, so the taps that it trims to are the real ones.
     - ``trim`` bench (taps from the core, trips from external inputs)
   * - R2
     - The ladder is a 20 kOhm source when its top is fed by a current source and L12 sees only its 50 units
       to ground. With 2 pF on the taps that is a 40 ns time constant and about 180 ns to settle from
       discharged taps.
     - serious
     - L12 tied to VREF and R_u lowered to about 150 Ohm. The wake bench starts with taps, follower sources
       and wells discharged.
     - ``wake`` bench at ss_cold from zero state

Review of the first built design
--------------------------------

The schematic design was read again block by block, three benches were rerun outside CI with more nodes
saved or another input, and the changed plan was read by one more reader with no part in it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR13
     - CPU. The whole sign-off took 382 core-minutes. A trim run took 56 to 59 conversions of the whole
       core at 9 to 12 CPU-seconds each, and only 15 to 19 of them were the search.
     - serious
     - The trim bench takes the body-effect curve from a DC simulation of one follower and the taps from
       the core's own operating point, fits only each slice's offset to the trips at the default codes,
       searches on the model, and bisects the trips at the picked codes without bracket checks, 13
       conversions in all. The trim harness and the wake deck integrate with the trapezoidal rule.
     - ``conversions`` printed by every ``trim`` and ``trimtemp`` run (at most 20), the model's predicted
       trip beside each measured one, core-minutes of one whole ``.ci/run`` in the README
   * - DR14
     - Wake at ss_cold. Loop B's current starts 90 to 100 ns after EN and the string ends settle at 201
       and 297 ns, so with the input 1 mV above the -8 mV trip the first correct code came at 173.8 ns.
     - serious
     - Loop B starts with the bias boost, and F0 and F16 are shorted to F8 while the boost is on, so the
       replicas charge the string from three points.
     - ``wake`` bench: ``trip_settle_ns`` (project row ``wake_trip_settle``, at most 150 at ss_cold) and
       ``first_code_ns``
   * - DR15
     - Wells at wake-up. With the string charged only at F8, F0 lagged by about 180 mV and the reference
       followers' wells sat 189 mV forward of their sources for about 8 ns.
     - serious
     - The three-point charge of DR14.
     - ``wake`` bench: ``well_forward_mv``, at most 150 at ss_cold on the full record (project row
       ``wake_well_forward``) and at ff_hot on a 200 ns record (``wake_well_forward_fast``)
   * - DR16
     - The drawn comparator's own bench with fixed currents would miss the 9% drop of I_L at ss_cold.
     - minor
     - Bench currents copy VREF across a kit rppd of R_set's size.
     - ``comparator_latch`` bench in ``signoff/comparator.toml``
   * - DR17
     - The search steps every slice's fine code at once, so a wait measured with one slice moving is too
       short.
     - minor
     - A ``codestep`` bench moves all seven fine codes together, and the search's wait covers it.
     - ``codestep`` bench: ``settle_ns`` at ss_cold (project row ``codestep_settle``), at most the
       search's wait of 16 clocks (80 ns); ``make calibrate`` ran the search with that wait on the
       whole macro at tt and converted without a wrong code afterwards
   * - DR18
     - Memory. The trim harness saved every node of the whole core and one ngspice grew to about 3 GB.
     - serious
     - The harness and every long transient deck save only the nodes that they read.
     - peak resident memory of one trim run, recorded in the README beside its CPU time
   * - DR19
     - 4-bit trip error. Only the target moves by a quarter LSB and no error term shrinks with it, so a
       noise-free search (a whole fine step), the model's error at the picked codes and the midpoint add
       to about 1.9 mV against a 1.5 mV budget.
     - serious
     - Seeded input noise in the model's votes, trips at the picked codes bisected to 0.1 mV, the model's
       error at the picked codes held to 0.5 mV.
     - ``shift`` bench at every corner (project row ``shift_error``, 1.5 mV), which prints each term of
       the budget; the trim bench's and the shift bench's searches run with the model's seeded decision
       noise; ``midpoint`` bench with five mismatch samples at every corner (project row
       ``midpoint_error``, with the planted fault ``midpoint_wrong_unit``); the comparator's input under
       CAL at its midpoint is a term of the shift budget since DR25
   * - DR20
     - Input memory. The follower and preamp outputs of the drawn comparator ended on one slow mode of
       1.3 to 1.5 ns, so a decision still saw a fifth of the input step made 2.5 ns earlier and the first
       conversion after a large jump could miss.
     - serious
     - The mode was the input follower's output against the preamp pair's gate load. The pair went from
       48 to 16 um a side, the followers from 8 to 16 um at the same current, the load to 6.9 kOhm at a
       25% larger tail and the output MIM to 10 fF (see doc/failures.md, "Slow input path").
     - ``model`` bench: ``memory`` at most 0.05 at every corner (project row ``input_memory``) and
       ``memory_fast`` (stretch row ``input_memory_400``); ``staircase`` deck: ``jump_wrong_codes`` 0 at
       every corner at 200 MS/s (project row ``jumps``)
   * - DR21
     - 4-bit jumps. A bin centre lies 2 mV from both trips, so the first 4-bit code after a full-window
       jump can be one level off.
     - serious
     - The 4-bit jump row counts from the second conversion after each jump and prints the first.
     - ``staircase4`` deck at tt: two macros shifted down and up on one VIN at the shift bench's codes,
       through the 15 bin centres and six jumps of up to 100 mV (project rows ``staircase4`` and
       ``jumps4``)
   * - DR22
     - CPU. The new rows would take one whole run past 180 core-minutes.
     - serious
     - The staircase decks were moved to trapezoidal integration, which took 256 CPU-seconds at tt
       against 335 under gear with the same codes. The 4-bit staircase runs at tt only and one way, the shifted
       trips run in one command bench without mismatch, and the midpoint row is a DC deck. The
       trapezoidal rule stalled two runs in the next whole run and was taken out again, and the
       power-down record went from 300 to 150 ns. The wake's record and the latch benches were left as
       they were. Every new row carries its cost in the README.
     - core-minutes of one whole ``.ci/run`` in the README, at most 180. Met in the runs of commits
       57f59b2 (154.8 core-minutes) and d6356e7 (178.1, with the shift bench's CAL conversions), not in
       the runs of commits af4029b (224.2) and 1631bcc (209.5) with nearly the same benches, where the
       same ngspice runs took about a third more CPU time; listed as not held, ``ci_core_minutes`` in
       ``signoff/pending``
   * - DR23
     - Coarse reach. Six coarse steps reach about 20 mV, so with a shifted target the outer slices stay
       4 sigma only while the offset sigma is 4.8 mV or less.
     - minor
     - Offset sigma held at 4.8 mV or less.
     - ``trim`` bench's fitted offsets over corners and samples, with sigma estimated in the README;
       ``shift`` bench prints the reach of slices 1 and 7 with each shift at every corner (project row
       ``shift_coarse_reach``, at least 4 sigma of 4.8 mV)
   * - DR24
     - Retained codes from a lower logic supply. At ff_hot with VDDD at 1.08 V and VDDA at 1.32 V the
       VDDA code inverters and the clock gate draw 23.2 uA in power-down.
     - serious
     - Every gate that a VDDD signal reaches sits on VDDD or behind a level shifter. Each slice's code
       and CAL inverters moved to a new VDDD pin of the macro, the clock is gated on VDDD, and EN and
       the gated clock cross into VDDA through two level shifters that come out low in either supply
       order.
     - ``powerdown`` bench at ff_hot with VDDD at 1.08 V (project row ``powerdown_low_logic_supply``,
       with the planted fault ``code_inverters_on_vdda``); ``switches`` bench with the switch gates at
       1.08 V at every corner (``coarse_tap_resistance``, ``trim_well_error``); ``level_shifter`` bench
       at every corner (``level_shifter_start``); both supply crossings in the datasheet's crossed table
       (``make crossed``)
   * - DR25
     - Comparator input under CAL at a shifted target. The reset's kickback and the input follower's
       recovery current left each comparator's input +0.14 to +0.24 mV off its midpoint at ss_cold,
       0.5 ns before the decision, across the 0.5 um shifted cal switches (scratch runs of the shift
       harness on commit 57f59b2). The search on the model aimed at the open-switch midpoint and did not
       see it.
     - minor
     - The shifted cal switches are 2 um by 0.13 um, as the other two, which leaves +0.01 to +0.02 mV.
     - ``shift`` bench measures each comparator's input under CAL with each shift at every corner,
       prints its worst departure (``cal_load_mv``) and aims the search on the model at it, so
       ``shift_error`` carries it
