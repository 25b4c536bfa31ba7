* merge encoder of a pair in Icarus through d_cosim: THERM of the down macro on THERM0..6, of the up
* macro on therm_up0..6, code of 0 to 14 on code0..3

.model rhotrim_merge_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/rhotrim_merge_cosim.vvp"] delay=100p
.model merge_inputs adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model merge_outputs dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p

* reset pulse, over before the first rising clock edge
vmerge_reset merge_reset 0 pwl(0 {vddd} 0.5n {vddd} 0.6n 0 1.4n 0 1.5n {vddd})

amerge_inputs [CLK merge_reset THERM6 THERM5 THERM4 THERM3 THERM2 THERM1 THERM0 therm_up6 therm_up5
+ therm_up4 therm_up3 therm_up2 therm_up1 therm_up0] [d_clk d_rst_n d_down6 d_down5 d_down4 d_down3
+ d_down2 d_down1 d_down0 d_up6 d_up5 d_up4 d_up3 d_up2 d_up1 d_up0] merge_inputs
amerge [d_clk d_rst_n d_down6 d_down5 d_down4 d_down3 d_down2 d_down1 d_down0 d_up6 d_up5 d_up4 d_up3
+ d_up2 d_up1 d_up0] [d_code3 d_code2 d_code1 d_code0] rhotrim_merge_model
amerge_outputs [d_code3 d_code2 d_code1 d_code0] [code3 code2 code1 code0] merge_outputs

* the up macro's THERM into kit latches like the down macro's, transparent while CLK is low
xcapture_up0 capture_up0 therm_up0 CLK_B VDDD 0 sg13g2_dlhq_1
xcapture_up1 capture_up1 therm_up1 CLK_B VDDD 0 sg13g2_dlhq_1
xcapture_up2 capture_up2 therm_up2 CLK_B VDDD 0 sg13g2_dlhq_1
xcapture_up3 capture_up3 therm_up3 CLK_B VDDD 0 sg13g2_dlhq_1
xcapture_up4 capture_up4 therm_up4 CLK_B VDDD 0 sg13g2_dlhq_1
xcapture_up5 capture_up5 therm_up5 CLK_B VDDD 0 sg13g2_dlhq_1
xcapture_up6 capture_up6 therm_up6 CLK_B VDDD 0 sg13g2_dlhq_1
