* rhotrim calibration on the whole macro: staircase and jumps, one search, staircase and jumps again

.param fclk_mhz=200
.param period={1u/fclk_mhz}
.param t_start={2*period}
.param vref=0.2

* A search takes at most 29 steps of 33 clocks after the request's edge. The second staircase starts
* search_periods after that edge, which leaves the last codes 16 clocks or more to settle. A shorter
* value only suits a die whose search is known to end earlier.
.param search_periods=975
.param t_request={t_start+50*period+0.8*period}
.param t_second={t_start+52*period+search_periods*period}

* The codes are checked with 4 mV of margin. The run is twenty staircases long, and at reltol 1e-3
* both samples stopped with a time step too small while the latches regenerated, as the staircase
* did, so it takes the staircase deck's 5e-4 with a 1 TOhm shunt on every node.
.options reltol=5e-4 rshunt=1e12
.param lv0=-28m
.param lv1=-20m
.param lv2=-12m
.param lv3=-4m
.param lv4=4m
.param lv5=12m
.param lv6=20m
.param lv7=28m
.param lv8=28m
.param lv9=20m
.param lv10=12m
.param lv11=4m
.param lv12=-4m
.param lv13=-12m
.param lv14=-20m
.param lv15=-28m

* Full-window jumps follow the staircase, and every new level is a jump from the one before it:
* +56, -56, +40, -32, +24, -24, +32 and -40 mV.
.param lv16=28m
.param lv17=-28m
.param lv18=12m
.param lv19=-20m
.param lv20=4m
.param lv21=-20m
.param lv22=12m
.param lv23=-28m

* start of each set of jumps, and the end of the record once the last code can be read
.param t_jumps={t_start+32*period+0.8*period}
.param t_jumps_second={t_second+32*period+0.8*period}
.param t_end={t_second+50*period}
.param t_stop={t_end}
.csparam t_stop={t_stop}

.include ../spice/rhotrim_analog.spice

* supplies and reference
vvdda VDDA 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source VREF 20

* Keep the kit cells ahead of the macro as they are. Mismatch is drawn in netlist order, and these
* take exactly the draws of the cells ahead of the core in the trim bench's deck (two inverters and
* two four-transistor cells), so the core of a sample is the same die in both benches.
vclk clk_source 0 pulse(0 {vddd} {period/2} 50p 50p {period/2-50p} {period})
vvddd VDDD 0 {vddd}
xclk_inv1 clk_mid clk_source VDDD 0 sg13g2_inv_2
xclk_inv2 CLK clk_mid VDDD 0 sg13g2_inv_4
xen_tie EN VDDD 0 sg13g2_tiehi
xrequest_tie enable_request VDDD 0 sg13g2_tiehi

xdut VDDA 0 VDDD VREF VIN CLK EN cal shift_lo shift_lo coarse1_0 coarse1_1 coarse1_2 coarse1_3 fine1_0 fine1_1 fine1_2 fine1_3 coarse2_0 coarse2_1 coarse2_2 coarse2_3 fine2_0 fine2_1 fine2_2 fine2_3 coarse3_0 coarse3_1 coarse3_2 coarse3_3 fine3_0 fine3_1 fine3_2 fine3_3 coarse4_0 coarse4_1 coarse4_2 coarse4_3 fine4_0 fine4_1 fine4_2 fine4_3 coarse5_0 coarse5_1 coarse5_2 coarse5_3 fine5_0 fine5_1 fine5_2 fine5_3 coarse6_0 coarse6_1 coarse6_2 coarse6_3 fine6_0 fine6_1 fine6_2 fine6_3 coarse7_0 coarse7_1 coarse7_2 coarse7_3 fine7_0 fine7_1 fine7_2 fine7_3 THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 rhotrim_analog

* SHIFT at none, the 3-bit converter
xshift_tie shift_lo VDDD 0 sg13g2_tielo

* each THERM bit into a kit latch, transparent while CLK is low, as in logic_side.sp
xclk_b CLK_B CLK VDDD 0 sg13g2_inv_1
xcapture0 capture0 THERM0 CLK_B VDDD 0 sg13g2_dlhq_1
xcapture1 capture1 THERM1 CLK_B VDDD 0 sg13g2_dlhq_1
xcapture2 capture2 THERM2 CLK_B VDDD 0 sg13g2_dlhq_1
xcapture3 capture3 THERM3 CLK_B VDDD 0 sg13g2_dlhq_1
xcapture4 capture4 THERM4 CLK_B VDDD 0 sg13g2_dlhq_1
xcapture5 capture5 THERM5 CLK_B VDDD 0 sg13g2_dlhq_1
xcapture6 capture6 THERM6 CLK_B VDDD 0 sg13g2_dlhq_1

* The logic drives CAL and the codes from its retention register and gives the encoder's code. Its
* calibrate input is held for exactly one rising clock edge, since the logic in IDLE starts a search
* on every edge that finds it high.
vrequest calibrate_request 0 pwl(0 0 {t_request} 0 {t_request+100p} {vddd} {t_request+period} {vddd}
+ {t_request+period+100p} 0)
.include common/calibrate_cosim.sp

* Input through 1 kOhm with 100 ps edges, as in the staircase deck. It rests at the last level, which
* is also the first, through the search, while the cal switches hold each comparator on its own tap.
vin vin_source 0 pwl(0 {vref+lv0}
+ {t_start+2*period+0.8*period} {vref+lv0} {t_start+2*period+0.8*period+100p} {vref+lv1}
+ {t_start+4*period+0.8*period} {vref+lv1} {t_start+4*period+0.8*period+100p} {vref+lv2}
+ {t_start+6*period+0.8*period} {vref+lv2} {t_start+6*period+0.8*period+100p} {vref+lv3}
+ {t_start+8*period+0.8*period} {vref+lv3} {t_start+8*period+0.8*period+100p} {vref+lv4}
+ {t_start+10*period+0.8*period} {vref+lv4} {t_start+10*period+0.8*period+100p} {vref+lv5}
+ {t_start+12*period+0.8*period} {vref+lv5} {t_start+12*period+0.8*period+100p} {vref+lv6}
+ {t_start+14*period+0.8*period} {vref+lv6} {t_start+14*period+0.8*period+100p} {vref+lv7}
+ {t_start+16*period+0.8*period} {vref+lv7} {t_start+16*period+0.8*period+100p} {vref+lv8}
+ {t_start+18*period+0.8*period} {vref+lv8} {t_start+18*period+0.8*period+100p} {vref+lv9}
+ {t_start+20*period+0.8*period} {vref+lv9} {t_start+20*period+0.8*period+100p} {vref+lv10}
+ {t_start+22*period+0.8*period} {vref+lv10} {t_start+22*period+0.8*period+100p} {vref+lv11}
+ {t_start+24*period+0.8*period} {vref+lv11} {t_start+24*period+0.8*period+100p} {vref+lv12}
+ {t_start+26*period+0.8*period} {vref+lv12} {t_start+26*period+0.8*period+100p} {vref+lv13}
+ {t_start+28*period+0.8*period} {vref+lv13} {t_start+28*period+0.8*period+100p} {vref+lv14}
+ {t_start+30*period+0.8*period} {vref+lv14} {t_start+30*period+0.8*period+100p} {vref+lv15}
+ {t_start+32*period+0.8*period} {vref+lv15} {t_start+32*period+0.8*period+100p} {vref+lv16}
+ {t_start+34*period+0.8*period} {vref+lv16} {t_start+34*period+0.8*period+100p} {vref+lv17}
+ {t_start+36*period+0.8*period} {vref+lv17} {t_start+36*period+0.8*period+100p} {vref+lv18}
+ {t_start+38*period+0.8*period} {vref+lv18} {t_start+38*period+0.8*period+100p} {vref+lv19}
+ {t_start+40*period+0.8*period} {vref+lv19} {t_start+40*period+0.8*period+100p} {vref+lv20}
+ {t_start+42*period+0.8*period} {vref+lv20} {t_start+42*period+0.8*period+100p} {vref+lv21}
+ {t_start+44*period+0.8*period} {vref+lv21} {t_start+44*period+0.8*period+100p} {vref+lv22}
+ {t_start+46*period+0.8*period} {vref+lv22} {t_start+46*period+0.8*period+100p} {vref+lv23}
+ {t_second+2*period+0.8*period} {vref+lv0} {t_second+2*period+0.8*period+100p} {vref+lv1}
+ {t_second+4*period+0.8*period} {vref+lv1} {t_second+4*period+0.8*period+100p} {vref+lv2}
+ {t_second+6*period+0.8*period} {vref+lv2} {t_second+6*period+0.8*period+100p} {vref+lv3}
+ {t_second+8*period+0.8*period} {vref+lv3} {t_second+8*period+0.8*period+100p} {vref+lv4}
+ {t_second+10*period+0.8*period} {vref+lv4} {t_second+10*period+0.8*period+100p} {vref+lv5}
+ {t_second+12*period+0.8*period} {vref+lv5} {t_second+12*period+0.8*period+100p} {vref+lv6}
+ {t_second+14*period+0.8*period} {vref+lv6} {t_second+14*period+0.8*period+100p} {vref+lv7}
+ {t_second+16*period+0.8*period} {vref+lv7} {t_second+16*period+0.8*period+100p} {vref+lv8}
+ {t_second+18*period+0.8*period} {vref+lv8} {t_second+18*period+0.8*period+100p} {vref+lv9}
+ {t_second+20*period+0.8*period} {vref+lv9} {t_second+20*period+0.8*period+100p} {vref+lv10}
+ {t_second+22*period+0.8*period} {vref+lv10} {t_second+22*period+0.8*period+100p} {vref+lv11}
+ {t_second+24*period+0.8*period} {vref+lv11} {t_second+24*period+0.8*period+100p} {vref+lv12}
+ {t_second+26*period+0.8*period} {vref+lv12} {t_second+26*period+0.8*period+100p} {vref+lv13}
+ {t_second+28*period+0.8*period} {vref+lv13} {t_second+28*period+0.8*period+100p} {vref+lv14}
+ {t_second+30*period+0.8*period} {vref+lv14} {t_second+30*period+0.8*period+100p} {vref+lv15}
+ {t_second+32*period+0.8*period} {vref+lv15} {t_second+32*period+0.8*period+100p} {vref+lv16}
+ {t_second+34*period+0.8*period} {vref+lv16} {t_second+34*period+0.8*period+100p} {vref+lv17}
+ {t_second+36*period+0.8*period} {vref+lv17} {t_second+36*period+0.8*period+100p} {vref+lv18}
+ {t_second+38*period+0.8*period} {vref+lv18} {t_second+38*period+0.8*period+100p} {vref+lv19}
+ {t_second+40*period+0.8*period} {vref+lv19} {t_second+40*period+0.8*period+100p} {vref+lv20}
+ {t_second+42*period+0.8*period} {vref+lv20} {t_second+42*period+0.8*period+100p} {vref+lv21}
+ {t_second+44*period+0.8*period} {vref+lv21} {t_second+44*period+0.8*period+100p} {vref+lv22}
+ {t_second+46*period+0.8*period} {vref+lv22} {t_second+46*period+0.8*period+100p} {vref+lv23})
rin vin_source VIN 1k

* markers of both windows and of the jumps in each, not connected to the circuit
vwindow window 0 pwl(0 0 {t_start-period/4} 0 {t_start-period/4+10p} 1 {t_start+49*period} 1 {t_start+49*period+10p} 0)
rwindow window 0 1meg
vjumps jumps 0 pwl(0 0 {t_jumps} 0 {t_jumps+10p} 1 {t_start+49*period} 1 {t_start+49*period+10p} 0)
rjumps jumps 0 1meg
vwindow_second window_second 0 pwl(0 0 {t_second-period/4} 0 {t_second-period/4+10p} 1)
rwindow_second window_second 0 1meg
vjumps_second jumps_second 0 pwl(0 0 {t_jumps_second} 0 {t_jumps_second+10p} 1)
rjumps_second jumps_second 0 1meg

.control
save v(CLK) v(vin_source) v(window) v(jumps) v(window_second) v(jumps_second) v(THERM0) v(THERM1) v(THERM2) v(THERM3) v(THERM4) v(THERM5) v(THERM6) v(code0) v(code1) v(code2) v(cal) v(busy)
* The logic's XSPICE bridges would make ngspice lower trtol from 7 to 1 for the whole circuit. The
* analog part keeps 7, as it had with tie cells, and the logic's events set their own breakpoints.
set xtrtol=7
tran 50p $&t_stop 0 0.5n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata calibrate.txt v(clk) v(vin_source) v(window) v(jumps) v(window_second) v(jumps_second) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(code0) v(code1) v(code2) v(cal) v(busy)
.endc
.end
