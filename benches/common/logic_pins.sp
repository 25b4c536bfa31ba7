* hold latches, bridges and pin resistors between the logic's d_cosim and the macro

* Reset pulse of the always-on logic, over before the first rising clock edge. The bench gives the
* logic's enable request on node enable_request and takes EN from en_drive where it uses it.
vlogic_reset logic_reset 0 pwl(0 {vddd} 0.5n {vddd} 0.6n 0 1.4n 0 1.5n {vddd})

* digital side of the bridges
.model logic_inputs adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model logic_outputs dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p

* d_cosim gives 0 on every output through the operating point, so each pin passes a latch that holds
* the register's reset value until 2 ns, when the register itself has driven it for over 1 ns. The
* latches and their initial states are written from the RTL by Icarus at build time.
vhold_release hold_release 0 pwl(0 0 2n 0 {2n+100p} {vddd})
.model hold_low d_dlatch ic=0 data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model hold_high d_dlatch ic=1 data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.include $ROOT/build/logic/register_reset.sp

* pins through about a kit flop's output resistance, EN for a kit buffer, and the encoder's code
alogic_outputs [d_cal_held d_coarse1_0_held d_coarse1_1_held d_coarse1_2_held d_coarse1_3_held
+ d_fine1_0_held d_fine1_1_held d_fine1_2_held d_fine1_3_held d_coarse2_0_held d_coarse2_1_held
+ d_coarse2_2_held d_coarse2_3_held d_fine2_0_held d_fine2_1_held d_fine2_2_held d_fine2_3_held
+ d_coarse3_0_held d_coarse3_1_held d_coarse3_2_held d_coarse3_3_held d_fine3_0_held d_fine3_1_held
+ d_fine3_2_held d_fine3_3_held d_coarse4_0_held d_coarse4_1_held d_coarse4_2_held d_coarse4_3_held
+ d_fine4_0_held d_fine4_1_held d_fine4_2_held d_fine4_3_held d_coarse5_0_held d_coarse5_1_held
+ d_coarse5_2_held d_coarse5_3_held d_fine5_0_held d_fine5_1_held d_fine5_2_held d_fine5_3_held
+ d_coarse6_0_held d_coarse6_1_held d_coarse6_2_held d_coarse6_3_held d_fine6_0_held d_fine6_1_held
+ d_fine6_2_held d_fine6_3_held d_coarse7_0_held d_coarse7_1_held d_coarse7_2_held d_coarse7_3_held
+ d_fine7_0_held d_fine7_1_held d_fine7_2_held d_fine7_3_held d_en d_code2 d_code1 d_code0]
+ [cal_drive coarse1_0_drive coarse1_1_drive coarse1_2_drive coarse1_3_drive fine1_0_drive
+ fine1_1_drive fine1_2_drive fine1_3_drive coarse2_0_drive coarse2_1_drive coarse2_2_drive
+ coarse2_3_drive fine2_0_drive fine2_1_drive fine2_2_drive fine2_3_drive coarse3_0_drive
+ coarse3_1_drive coarse3_2_drive coarse3_3_drive fine3_0_drive fine3_1_drive fine3_2_drive
+ fine3_3_drive coarse4_0_drive coarse4_1_drive coarse4_2_drive coarse4_3_drive fine4_0_drive
+ fine4_1_drive fine4_2_drive fine4_3_drive coarse5_0_drive coarse5_1_drive coarse5_2_drive
+ coarse5_3_drive fine5_0_drive fine5_1_drive fine5_2_drive fine5_3_drive coarse6_0_drive
+ coarse6_1_drive coarse6_2_drive coarse6_3_drive fine6_0_drive fine6_1_drive fine6_2_drive
+ fine6_3_drive coarse7_0_drive coarse7_1_drive coarse7_2_drive coarse7_3_drive fine7_0_drive
+ fine7_1_drive fine7_2_drive fine7_3_drive en_drive code2 code1 code0] logic_outputs
rpin_cal cal_drive cal 2k
rpin_coarse1_0 coarse1_0_drive coarse1_0 2k
rpin_coarse1_1 coarse1_1_drive coarse1_1 2k
rpin_coarse1_2 coarse1_2_drive coarse1_2 2k
rpin_coarse1_3 coarse1_3_drive coarse1_3 2k
rpin_fine1_0 fine1_0_drive fine1_0 2k
rpin_fine1_1 fine1_1_drive fine1_1 2k
rpin_fine1_2 fine1_2_drive fine1_2 2k
rpin_fine1_3 fine1_3_drive fine1_3 2k
rpin_coarse2_0 coarse2_0_drive coarse2_0 2k
rpin_coarse2_1 coarse2_1_drive coarse2_1 2k
rpin_coarse2_2 coarse2_2_drive coarse2_2 2k
rpin_coarse2_3 coarse2_3_drive coarse2_3 2k
rpin_fine2_0 fine2_0_drive fine2_0 2k
rpin_fine2_1 fine2_1_drive fine2_1 2k
rpin_fine2_2 fine2_2_drive fine2_2 2k
rpin_fine2_3 fine2_3_drive fine2_3 2k
rpin_coarse3_0 coarse3_0_drive coarse3_0 2k
rpin_coarse3_1 coarse3_1_drive coarse3_1 2k
rpin_coarse3_2 coarse3_2_drive coarse3_2 2k
rpin_coarse3_3 coarse3_3_drive coarse3_3 2k
rpin_fine3_0 fine3_0_drive fine3_0 2k
rpin_fine3_1 fine3_1_drive fine3_1 2k
rpin_fine3_2 fine3_2_drive fine3_2 2k
rpin_fine3_3 fine3_3_drive fine3_3 2k
rpin_coarse4_0 coarse4_0_drive coarse4_0 2k
rpin_coarse4_1 coarse4_1_drive coarse4_1 2k
rpin_coarse4_2 coarse4_2_drive coarse4_2 2k
rpin_coarse4_3 coarse4_3_drive coarse4_3 2k
rpin_fine4_0 fine4_0_drive fine4_0 2k
rpin_fine4_1 fine4_1_drive fine4_1 2k
rpin_fine4_2 fine4_2_drive fine4_2 2k
rpin_fine4_3 fine4_3_drive fine4_3 2k
rpin_coarse5_0 coarse5_0_drive coarse5_0 2k
rpin_coarse5_1 coarse5_1_drive coarse5_1 2k
rpin_coarse5_2 coarse5_2_drive coarse5_2 2k
rpin_coarse5_3 coarse5_3_drive coarse5_3 2k
rpin_fine5_0 fine5_0_drive fine5_0 2k
rpin_fine5_1 fine5_1_drive fine5_1 2k
rpin_fine5_2 fine5_2_drive fine5_2 2k
rpin_fine5_3 fine5_3_drive fine5_3 2k
rpin_coarse6_0 coarse6_0_drive coarse6_0 2k
rpin_coarse6_1 coarse6_1_drive coarse6_1 2k
rpin_coarse6_2 coarse6_2_drive coarse6_2 2k
rpin_coarse6_3 coarse6_3_drive coarse6_3 2k
rpin_fine6_0 fine6_0_drive fine6_0 2k
rpin_fine6_1 fine6_1_drive fine6_1 2k
rpin_fine6_2 fine6_2_drive fine6_2 2k
rpin_fine6_3 fine6_3_drive fine6_3 2k
rpin_coarse7_0 coarse7_0_drive coarse7_0 2k
rpin_coarse7_1 coarse7_1_drive coarse7_1 2k
rpin_coarse7_2 coarse7_2_drive coarse7_2 2k
rpin_coarse7_3 coarse7_3_drive coarse7_3 2k
rpin_fine7_0 fine7_0_drive fine7_0 2k
rpin_fine7_1 fine7_1_drive fine7_1 2k
rpin_fine7_2 fine7_2_drive fine7_2 2k
rpin_fine7_3 fine7_3_drive fine7_3 2k
