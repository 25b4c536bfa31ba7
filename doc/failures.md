# Design failures

Each entry is a failure met while building rhotrim, with its cause and the fix.

## Staircase bench too slow for CI

The first whole-macro staircase at tt (380 ns from a discharged macro) took about 16 minutes. The deck
capped the time step at 50 ps, which forced about 200 time points a clock period on roughly 1200 PSP
transistors, at 17 ms a Newton iteration. The fix starts the staircase from an operating point with EN
high (the wake bench covers the wake itself), lifts the step cap, and runs the decks that only check codes
and currents at a relative tolerance of 1e-3.
