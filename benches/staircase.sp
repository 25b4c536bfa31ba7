* rhotrim staircase at fclk_mhz, whole macro

.param fclk_mhz=200
.param period={1u/fclk_mhz}
.param t_start={2*period}
.param vref=0.2

* Codes are checked with 4 mV of margin, so a looser tolerance than the trim benches' is enough. The
* faster comparator stopped ngspice with a time step too small while a latch switched, at tt with reltol
* 1e-3 and at ss_cold with fast passives at 5e-4. A 1 TOhm shunt on every node let both run through.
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
.param t_jumps={t_start+32*period+0.8*period}

* The record ends once the last level's second code can be read.
.param t_end={t_start+48*period+2*period}
.csparam t_start={t_start}
.csparam t_jumps={t_jumps}
.csparam t_end={t_end}
.csparam vref_volts={vref}
.csparam vdda_volts={vdd}
.csparam vddd_volts={vddd}

.include ../spice/rhotrim_analog.spice

* supplies and reference
vvdda VDDA 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source VREF 20

* Enabled from the start: the run begins at an operating point, and the wake bench covers wake-up.
* EN comes from a kit tie cell. A buffer with its input on a DC source stopped ngspice at ss_cold and
* 400 MS/s with a time step too small on its inner node.
xen_tie EN VDDD 0 sg13g2_tiehi

* sampling clock
vclk clk_source 0 pulse(0 {vddd} {period/2} 50p 50p {period/2-50p} {period})
.include common/logic_side.sp

* The calibration logic drives CAL and the codes from its retention register, and its encoder
* gives the 3-bit code. Its enable request is held high, as EN is.
xrequest_tie enable_request VDDD 0 sg13g2_tiehi
.include common/logic_cosim.sp

* Input staircase and jumps through 1 kOhm with 100 ps edges. Each step comes 0.3 period after a rising
* clock edge, once the latches have decided: a step 0.05 period after the edge crossed slice 7's trip while
* its latch was still regenerating, and ngspice stopped there at ss_hot with a time step too small.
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
+ {t_start+46*period+0.8*period} {vref+lv22} {t_start+46*period+0.8*period+100p} {vref+lv23})
rin vin_source VIN 1k

* measurement window marker, not connected to the circuit
vwindow window 0 pwl(0 0 {t_start-period/4} 0 {t_start-period/4+10p} 1)
rwindow window 0 1meg

* start of the jumps, marker as above
vjumps jumps 0 pwl(0 0 {t_jumps} 0 {t_jumps+10p} 1)
rjumps jumps 0 1meg

* the macro's own share of the logic supply, read through 0 V
vvddd_macro VDDD VDDD_macro 0

xdut VDDA 0 VDDD_macro VREF VIN CLK EN cal shift_lo shift_lo coarse1_0 coarse1_1 coarse1_2 coarse1_3 fine1_0 fine1_1 fine1_2 fine1_3 coarse2_0 coarse2_1 coarse2_2 coarse2_3 fine2_0 fine2_1 fine2_2 fine2_3 coarse3_0 coarse3_1 coarse3_2 coarse3_3 fine3_0 fine3_1 fine3_2 fine3_3 coarse4_0 coarse4_1 coarse4_2 coarse4_3 fine4_0 fine4_1 fine4_2 fine4_3 coarse5_0 coarse5_1 coarse5_2 coarse5_3 fine5_0 fine5_1 fine5_2 fine5_3 coarse6_0 coarse6_1 coarse6_2 coarse6_3 fine6_0 fine6_1 fine6_2 fine6_3 coarse7_0 coarse7_1 coarse7_2 coarse7_3 fine7_0 fine7_1 fine7_2 fine7_3 THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 rhotrim_analog

* SHIFT at none, the 3-bit converter
xshift_tie shift_lo VDDD 0 sg13g2_tielo

.control
save v(CLK) v(vin_source) v(window) v(jumps) v(THERM0) v(THERM1) v(THERM2) v(THERM3) v(THERM4) v(THERM5) v(THERM6) v(code0) v(code1) v(code2) i(vvdda) i(vvref) i(vvddd_macro) v(xdut.xcore.xslice4.xcore.pre_p) v(xdut.xcore.xslice4.xcore.pre_n)
* The logic's XSPICE bridges would make ngspice lower trtol from 7 to 1 for the whole circuit. The
* analog part keeps 7, as it had with tie cells, and the logic's events set their own breakpoints.
set xtrtol=7
tran 50p $&t_end 0 0.5n
* power and common mode over the staircase alone
meas tran idda avg i(vvdda) from=$&t_start to=$&t_jumps
meas tran iref avg i(vvref) from=$&t_start to=$&t_jumps
meas tran iddd avg i(vvddd_macro) from=$&t_start to=$&t_jumps
meas tran cm_p avg v(xdut.xcore.xslice4.xcore.pre_p) from=$&t_start to=$&t_jumps
meas tran cm_n avg v(xdut.xcore.xslice4.xcore.pre_n) from=$&t_start to=$&t_jumps
let active_mw = 1e3*(abs(idda)*vdda_volts + abs(iref)*vref_volts + abs(iddd)*vddd_volts)
let preamp_cm_v = (cm_p + cm_n)/2
echo "active_mw = $&active_mw"
echo "preamp_cm_v = $&preamp_cm_v"
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata staircase.txt v(clk) v(vin_source) v(window) v(jumps) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(code0) v(code1) v(code2)
.endc
.end
