* rhotrim analog macro
.include slice.spice

.subckt rhotrim_core VDDA VSSA VDDD VREF VIN1 VIN2 VIN3 VIN4 VIN5 VIN6 VIN7 CLK EN CAL SHIFT_DOWN SHIFT_UP COARSE1_0 COARSE1_1 COARSE1_2 COARSE1_3 FINE1_0 FINE1_1 FINE1_2 FINE1_3 COARSE2_0 COARSE2_1 COARSE2_2 COARSE2_3 FINE2_0 FINE2_1 FINE2_2 FINE2_3 COARSE3_0 COARSE3_1 COARSE3_2 COARSE3_3 FINE3_0 FINE3_1 FINE3_2 FINE3_3 COARSE4_0 COARSE4_1 COARSE4_2 COARSE4_3 FINE4_0 FINE4_1 FINE4_2 FINE4_3 COARSE5_0 COARSE5_1 COARSE5_2 COARSE5_3 FINE5_0 FINE5_1 FINE5_2 FINE5_3 COARSE6_0 COARSE6_1 COARSE6_2 COARSE6_3 FINE6_0 FINE6_1 FINE6_2 FINE6_3 COARSE7_0 COARSE7_1 COARSE7_2 COARSE7_3 FINE7_0 FINE7_1 FINE7_2 FINE7_3 THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6

* enable and clock from the logic supply
xenable_shift VDDA VDDD VSSA EN enable enable_b level_shifter
* The clock is gated on VDDD, ahead of its shifter, so that in power-down nothing on VDDA toggles
* while CLK still runs at the pin.
xclock_gate clock_gated EN CLK VDDD VSSA sg13g2_and2_1
xclock_shift VDDA VDDD VSSA clock_gated clock_shifted clock_shifted_b level_shifter
xclock_buffer clock_int clock_shifted VDDA VSSA sg13g2_buf_4

* Calibration target on the logic supply: SHIFT_DOWN alone picks the midpoint below each nominal
* tap, SHIFT_UP alone the one above, and neither or both the tap itself. While CAL is high exactly
* one of the three select lines is high.
xshift_down_inv SHIFT_DOWN_B SHIFT_DOWN VDDD VSSA sg13g2_inv_1
xshift_up_inv SHIFT_UP_B SHIFT_UP VDDD VSSA sg13g2_inv_1
xshift_none shift_none SHIFT_DOWN SHIFT_UP VDDD VSSA sg13g2_xnor2_1
xcal_down cal_down CAL SHIFT_DOWN SHIFT_UP_B VDDD VSSA sg13g2_and3_1
xcal_up cal_up CAL SHIFT_UP SHIFT_DOWN_B VDDD VSSA sg13g2_and3_1
xcal_nominal cal_nominal CAL shift_none VDDD VSSA sg13g2_and2_1

* bias and reference drive
xbias VDDA VSSA enable enable_b PB PF NT BOOST BOOST_B bias
xdrive VDDA VSSA enable enable_b VREF L24 F16 F0 PF NT PB BOOST BOOST_B ref_drive

* ladder, centre tap on VREF, and the midpoints M5 to M18
xladder VSSA enable L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 VREF L13 L14 L15 L16 L17 L18 L19 L20 L21 L22 L23 L24 M5 M6 M7 M8 M9 M10 M11 M12 M13 M14 M15 M16 M17 M18 ladder

* Trim string, centre held by the replica. Three followers in parallel charge the string's 1.5 pF
* three times faster at wake-up, and their mismatch averages down. While the bias boost is on, the
* string pre-charges itself and ties both ends to F8.
xstring VDDA VSSA F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 BOOST BOOST_B trim_string
xreplica1 VDDA VSSA VREF F8 F8 PF follower
xreplica2 VDDA VSSA VREF F8 F8 PF follower
xreplica3 VDDA VSSA VREF F8 F8 PF follower

* slices
xslice1 VDDA VSSA VDDD VIN1 CAL cal_down cal_nominal cal_up L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 VREF M5 M6 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 COARSE1_0 COARSE1_1 COARSE1_2 COARSE1_3 FINE1_0 FINE1_1 FINE1_2 FINE1_3 PF NT clock_int decision1 slice
xslice2 VDDA VSSA VDDD VIN2 CAL cal_down cal_nominal cal_up L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 VREF L13 L14 M7 M8 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 COARSE2_0 COARSE2_1 COARSE2_2 COARSE2_3 FINE2_0 FINE2_1 FINE2_2 FINE2_3 PF NT clock_int decision2 slice
xslice3 VDDA VSSA VDDD VIN3 CAL cal_down cal_nominal cal_up L4 L5 L6 L7 L8 L9 L10 L11 VREF L13 L14 L15 L16 M9 M10 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 COARSE3_0 COARSE3_1 COARSE3_2 COARSE3_3 FINE3_0 FINE3_1 FINE3_2 FINE3_3 PF NT clock_int decision3 slice
xslice4 VDDA VSSA VDDD VIN4 CAL cal_down cal_nominal cal_up L6 L7 L8 L9 L10 L11 VREF L13 L14 L15 L16 L17 L18 M11 M12 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 COARSE4_0 COARSE4_1 COARSE4_2 COARSE4_3 FINE4_0 FINE4_1 FINE4_2 FINE4_3 PF NT clock_int decision4 slice
xslice5 VDDA VSSA VDDD VIN5 CAL cal_down cal_nominal cal_up L8 L9 L10 L11 VREF L13 L14 L15 L16 L17 L18 L19 L20 M13 M14 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 COARSE5_0 COARSE5_1 COARSE5_2 COARSE5_3 FINE5_0 FINE5_1 FINE5_2 FINE5_3 PF NT clock_int decision5 slice
xslice6 VDDA VSSA VDDD VIN6 CAL cal_down cal_nominal cal_up L10 L11 VREF L13 L14 L15 L16 L17 L18 L19 L20 L21 L22 M15 M16 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 COARSE6_0 COARSE6_1 COARSE6_2 COARSE6_3 FINE6_0 FINE6_1 FINE6_2 FINE6_3 PF NT clock_int decision6 slice
xslice7 VDDA VSSA VDDD VIN7 CAL cal_down cal_nominal cal_up VREF L13 L14 L15 L16 L17 L18 L19 L20 L21 L22 L23 L24 M17 M18 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 COARSE7_0 COARSE7_1 COARSE7_2 COARSE7_3 FINE7_0 FINE7_1 FINE7_2 FINE7_3 PF NT clock_int decision7 slice

* outputs
xout1 THERM0 decision1 VDDA VSSA sg13g2_buf_1
xout2 THERM1 decision2 VDDA VSSA sg13g2_buf_1
xout3 THERM2 decision3 VDDA VSSA sg13g2_buf_1
xout4 THERM3 decision4 VDDA VSSA sg13g2_buf_1
xout5 THERM4 decision5 VDDA VSSA sg13g2_buf_1
xout6 THERM5 decision6 VDDA VSSA sg13g2_buf_1
xout7 THERM6 decision7 VDDA VSSA sg13g2_buf_1

* estimated wire loads
xcw_clock clock_int VSSA cparasitic C=40f
xcw_vref VREF VSSA cparasitic C=15f
xcw_l0 L0 VSSA cparasitic C=6f
xcw_l1 L1 VSSA cparasitic C=6f
xcw_l2 L2 VSSA cparasitic C=6f
xcw_l3 L3 VSSA cparasitic C=6f
xcw_l4 L4 VSSA cparasitic C=6f
xcw_l5 L5 VSSA cparasitic C=6f
xcw_l6 L6 VSSA cparasitic C=6f
xcw_l7 L7 VSSA cparasitic C=6f
xcw_l8 L8 VSSA cparasitic C=6f
xcw_l9 L9 VSSA cparasitic C=6f
xcw_l10 L10 VSSA cparasitic C=6f
xcw_l11 L11 VSSA cparasitic C=6f
xcw_l13 L13 VSSA cparasitic C=6f
xcw_l14 L14 VSSA cparasitic C=6f
xcw_l15 L15 VSSA cparasitic C=6f
xcw_l16 L16 VSSA cparasitic C=6f
xcw_l17 L17 VSSA cparasitic C=6f
xcw_l18 L18 VSSA cparasitic C=6f
xcw_l19 L19 VSSA cparasitic C=6f
xcw_l20 L20 VSSA cparasitic C=6f
xcw_l21 L21 VSSA cparasitic C=6f
xcw_l22 L22 VSSA cparasitic C=6f
xcw_l23 L23 VSSA cparasitic C=6f
xcw_l24 L24 VSSA cparasitic C=6f
xcw_m5 M5 VSSA cparasitic C=6f
xcw_m6 M6 VSSA cparasitic C=6f
xcw_m7 M7 VSSA cparasitic C=6f
xcw_m8 M8 VSSA cparasitic C=6f
xcw_m9 M9 VSSA cparasitic C=6f
xcw_m10 M10 VSSA cparasitic C=6f
xcw_m11 M11 VSSA cparasitic C=6f
xcw_m12 M12 VSSA cparasitic C=6f
xcw_m13 M13 VSSA cparasitic C=6f
xcw_m14 M14 VSSA cparasitic C=6f
xcw_m15 M15 VSSA cparasitic C=6f
xcw_m16 M16 VSSA cparasitic C=6f
xcw_m17 M17 VSSA cparasitic C=6f
xcw_m18 M18 VSSA cparasitic C=6f
xcw_cal_down cal_down VSSA cparasitic C=30f
xcw_cal_nominal cal_nominal VSSA cparasitic C=30f
xcw_cal_up cal_up VSSA cparasitic C=30f
xcw_f0 F0 VSSA cparasitic C=12f
xcw_f1 F1 VSSA cparasitic C=12f
xcw_f2 F2 VSSA cparasitic C=12f
xcw_f3 F3 VSSA cparasitic C=12f
xcw_f4 F4 VSSA cparasitic C=12f
xcw_f5 F5 VSSA cparasitic C=12f
xcw_f6 F6 VSSA cparasitic C=12f
xcw_f7 F7 VSSA cparasitic C=12f
xcw_f8 F8 VSSA cparasitic C=12f
xcw_f9 F9 VSSA cparasitic C=12f
xcw_f10 F10 VSSA cparasitic C=12f
xcw_f11 F11 VSSA cparasitic C=12f
xcw_f12 F12 VSSA cparasitic C=12f
xcw_f13 F13 VSSA cparasitic C=12f
xcw_f14 F14 VSSA cparasitic C=12f
xcw_f15 F15 VSSA cparasitic C=12f
xcw_f16 F16 VSSA cparasitic C=12f
.ends rhotrim_core

.subckt rhotrim_analog VDDA VSSA VDDD VREF VIN CLK EN CAL SHIFT_DOWN SHIFT_UP COARSE1_0 COARSE1_1 COARSE1_2 COARSE1_3 FINE1_0 FINE1_1 FINE1_2 FINE1_3 COARSE2_0 COARSE2_1 COARSE2_2 COARSE2_3 FINE2_0 FINE2_1 FINE2_2 FINE2_3 COARSE3_0 COARSE3_1 COARSE3_2 COARSE3_3 FINE3_0 FINE3_1 FINE3_2 FINE3_3 COARSE4_0 COARSE4_1 COARSE4_2 COARSE4_3 FINE4_0 FINE4_1 FINE4_2 FINE4_3 COARSE5_0 COARSE5_1 COARSE5_2 COARSE5_3 FINE5_0 FINE5_1 FINE5_2 FINE5_3 COARSE6_0 COARSE6_1 COARSE6_2 COARSE6_3 FINE6_0 FINE6_1 FINE6_2 FINE6_3 COARSE7_0 COARSE7_1 COARSE7_2 COARSE7_3 FINE7_0 FINE7_1 FINE7_2 FINE7_3 THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6
xcore VDDA VSSA VDDD VREF VIN VIN VIN VIN VIN VIN VIN CLK EN CAL SHIFT_DOWN SHIFT_UP COARSE1_0 COARSE1_1 COARSE1_2 COARSE1_3 FINE1_0 FINE1_1 FINE1_2 FINE1_3 COARSE2_0 COARSE2_1 COARSE2_2 COARSE2_3 FINE2_0 FINE2_1 FINE2_2 FINE2_3 COARSE3_0 COARSE3_1 COARSE3_2 COARSE3_3 FINE3_0 FINE3_1 FINE3_2 FINE3_3 COARSE4_0 COARSE4_1 COARSE4_2 COARSE4_3 FINE4_0 FINE4_1 FINE4_2 FINE4_3 COARSE5_0 COARSE5_1 COARSE5_2 COARSE5_3 FINE5_0 FINE5_1 FINE5_2 FINE5_3 COARSE6_0 COARSE6_1 COARSE6_2 COARSE6_3 FINE6_0 FINE6_1 FINE6_2 FINE6_3 COARSE7_0 COARSE7_1 COARSE7_2 COARSE7_3 FINE7_0 FINE7_1 FINE7_2 FINE7_3 THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 rhotrim_core
xcw_vin VIN VSSA cparasitic C=20f
.ends rhotrim_analog
