* rhotrim comparator core
.subckt comparator VDDA VSSA INP REF PF NT CLK S0 S1 S2 S3 S0B S1B S2B S3B F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 Q QB

* input follower, well on its own source
xinput VDDA VSSA INP in_shift in_shift PF follower

* reference follower, well from the fine trim
xreference VDDA VSSA REF ref_shift well PF follower
xtrim VDDA VSSA F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 S0 S1 S2 S3 S0B S1B S2B S3B well trim_mux

* Gate filter of the reference follower. About 0.3 pF against the 3 kOhm of ladder and mux keeps
* kickback and resistor noise off the reference and still settles in a few ns after a coarse step.
xcfilter REF VSSA cap_cmim w=14u l=14u m=1

* preamplifier, latch, hold
xpreamp VDDA VSSA in_shift ref_shift pre_p pre_n NT preamp
xlatch VDDA VSSA CLK pre_p pre_n latch_p latch_n strongarm
xhold VDDA VSSA latch_n latch_p Q QB srlatch
.ends comparator
