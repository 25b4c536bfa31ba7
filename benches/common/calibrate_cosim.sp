* calibration logic in Icarus through d_cosim, as in logic_cosim.sp, with a calibration request on
* node calibrate_request and the search's status on busy, first_pass1..7 and last_miss1..7

.model rhotrim_calibrate_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/rhotrim_calibrate_cosim.vvp"] delay=100p

alogic_inputs [CLK logic_reset enable_request calibrate_request THERM6 THERM5 THERM4 THERM3 THERM2
+ THERM1 THERM0 hold_release] [d_clk d_rst_n d_enable d_calibrate d_therm6 d_therm5 d_therm4
+ d_therm3 d_therm2 d_therm1 d_therm0 d_released] logic_inputs
alogic [d_clk d_rst_n d_enable d_calibrate d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1
+ d_therm0]
+ [d_coarse7_3 d_coarse7_2 d_coarse7_1 d_coarse7_0 d_coarse6_3 d_coarse6_2 d_coarse6_1 d_coarse6_0
+ d_coarse5_3 d_coarse5_2 d_coarse5_1 d_coarse5_0 d_coarse4_3 d_coarse4_2 d_coarse4_1 d_coarse4_0
+ d_coarse3_3 d_coarse3_2 d_coarse3_1 d_coarse3_0 d_coarse2_3 d_coarse2_2 d_coarse2_1 d_coarse2_0
+ d_coarse1_3 d_coarse1_2 d_coarse1_1 d_coarse1_0 d_fine7_3 d_fine7_2 d_fine7_1 d_fine7_0 d_fine6_3
+ d_fine6_2 d_fine6_1 d_fine6_0 d_fine5_3 d_fine5_2 d_fine5_1 d_fine5_0 d_fine4_3 d_fine4_2
+ d_fine4_1 d_fine4_0 d_fine3_3 d_fine3_2 d_fine3_1 d_fine3_0 d_fine2_3 d_fine2_2 d_fine2_1
+ d_fine2_0 d_fine1_3 d_fine1_2 d_fine1_1 d_fine1_0 d_cal d_en d_code2 d_code1 d_code0
+ d_shift_down d_shift_up d_busy d_last_miss7 d_last_miss6 d_last_miss5 d_last_miss4 d_last_miss3
+ d_last_miss2 d_last_miss1 d_first_pass7 d_first_pass6 d_first_pass5 d_first_pass4 d_first_pass3
+ d_first_pass2 d_first_pass1]
+ rhotrim_calibrate_model

.include logic_pins.sp

* search status for the post script, not connected to the macro
asearch_outputs [d_busy d_first_pass1 d_first_pass2 d_first_pass3 d_first_pass4 d_first_pass5
+ d_first_pass6 d_first_pass7 d_last_miss1 d_last_miss2 d_last_miss3 d_last_miss4 d_last_miss5
+ d_last_miss6 d_last_miss7] [busy first_pass1 first_pass2 first_pass3 first_pass4 first_pass5
+ first_pass6 first_pass7 last_miss1 last_miss2 last_miss3 last_miss4 last_miss5 last_miss6
+ last_miss7] logic_outputs
