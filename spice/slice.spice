* rhotrim slice: comparator with coarse tap choice and calibration switches
.include comparator.spice

.subckt slice VDDA VSSA VDDD VIN CAL CAL_DOWN CAL_NOMINAL CAL_UP T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 MIDPOINT_DOWN MIDPOINT_UP F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 COARSE0 COARSE1 COARSE2 COARSE3 FINE0 FINE1 FINE2 FINE3 PF NT CLK Q

* Code and CAL complements on the logic supply, so that the switch gates swing between VSSA and
* VDDD and no VDDD level reaches a VDDA gate
xinv_c0 COARSE0_B COARSE0 VDDD VSSA sg13g2_inv_1
xinv_c1 COARSE1_B COARSE1 VDDD VSSA sg13g2_inv_1
xinv_c2 COARSE2_B COARSE2 VDDD VSSA sg13g2_inv_1
xinv_c3 COARSE3_B COARSE3 VDDD VSSA sg13g2_inv_1
xinv_f0 FINE0_B FINE0 VDDD VSSA sg13g2_inv_1
xinv_f1 FINE1_B FINE1 VDDD VSSA sg13g2_inv_1
xinv_f2 FINE2_B FINE2 VDDD VSSA sg13g2_inv_1
xinv_f3 FINE3_B FINE3 VDDD VSSA sg13g2_inv_1
xinv_cal CAL_B CAL VDDD VSSA sg13g2_inv_1

* Calibration switches. NMOS alone is enough because both sides sit near 0.2 V, and 2u/0.13u gives
* about 300 Ohm there with its gate at 1.08 V, small against the 1 kOhm source that the input
* already has.
xcal_in VIN CAL_B sense VSSA sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcal_tap T6 CAL_NOMINAL sense VSSA sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* Shifted targets, 2u as the others: at 0.5u the input's recovery current left 0.24 mV across it at ss_cold.
xcal_down MIDPOINT_DOWN CAL_DOWN sense VSSA sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcal_up MIDPOINT_UP CAL_UP sense VSSA sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* coarse tap choice
xcoarse VSSA T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 COARSE0 COARSE1 COARSE2 COARSE3 COARSE0_B COARSE1_B COARSE2_B COARSE3_B tap coarse_mux

xcore VDDA VSSA sense tap PF NT CLK FINE0 FINE1 FINE2 FINE3 FINE0_B FINE1_B FINE2_B FINE3_B F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 Q QB comparator

* estimated wire loads
xcw_sense sense VSSA cparasitic C=5f
xcw_tap tap VSSA cparasitic C=8f
xcw_q Q VSSA cparasitic C=3f
.ends slice
