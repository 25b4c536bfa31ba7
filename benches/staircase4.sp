* rhotrim 4-bit staircase: two macros a quarter LSB apart on one input, merged into 15 levels

.param fclk_mhz=200
.param period={1u/fclk_mhz}
.param t_start={2*period}
.param vref=0.2

* Codes are checked with 2 mV of margin to either trip, at the staircase deck's tolerances.
.options reltol=5e-4 rshunt=1e12

* the 15 bin centres, one way up
.param lv0=-28m
.param lv1=-24m
.param lv2=-20m
.param lv3=-16m
.param lv4=-12m
.param lv5=-8m
.param lv6=-4m
.param lv7=0m
.param lv8=4m
.param lv9=8m
.param lv10=12m
.param lv11=16m
.param lv12=20m
.param lv13=24m
.param lv14=28m

* Full-window jumps follow, each from the level before: -78, +100, -78, +52, -48 and +28 mV. Two
* levels lie 22 mV outside the window, where the code is 0 or 14.
.param lv15=-50m
.param lv16=50m
.param lv17=-28m
.param lv18=24m
.param lv19=-24m
.param lv20=4m
.param t_jumps={t_start+30*period+0.8*period}

* The merged code follows its capture by one clock more than the 3-bit code, so the record ends
* once the last level's second merged code can be read.
.param t_end={t_start+42*period+3*period}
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

* enabled from the start, as in the 3-bit staircase
xen_tie EN VDDD 0 sg13g2_tiehi

* sampling clock, THERM capture of the down macro, and the merge encoder
vclk clk_source 0 pulse(0 {vddd} {period/2} 50p 50p {period/2-50p} {period})
.include common/logic_side.sp
.include common/merge_cosim.sp

* CAL low, SHIFT and the codes that the search on the model picked at tt for each macro
xtie_hi code_hi VDDD 0 sg13g2_tiehi
xtie_lo code_lo VDDD 0 sg13g2_tielo

* Input staircase and jumps through 1 kOhm with 100 ps edges, each step 0.3 period after a rising
* clock edge, once the latches have decided, as in the 3-bit staircase.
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
+ {t_start+40*period+0.8*period} {vref+lv19} {t_start+40*period+0.8*period+100p} {vref+lv20})
rin vin_source VIN 1k

* measurement window and start of the jumps, markers not connected to the circuit
vwindow window 0 pwl(0 0 {t_start-period/4} 0 {t_start-period/4+10p} 1)
rwindow window 0 1meg
vjumps jumps 0 pwl(0 0 {t_jumps} 0 {t_jumps+10p} 1)
rjumps jumps 0 1meg

* both macros' share of the logic supply, read through 0 V
vvddd_macro VDDD VDDD_macro 0

* shifted down, on THERM0..6
xdown VDDA 0 VDDD_macro VREF VIN CLK EN code_lo code_hi code_lo code_hi code_lo code_hi code_lo code_lo code_lo code_hi code_lo code_lo code_hi code_hi code_lo code_hi code_lo code_lo code_lo code_lo code_hi code_hi code_lo code_lo code_hi code_lo code_lo code_lo code_hi code_hi code_lo code_lo code_lo code_hi code_lo code_hi code_hi code_hi code_lo code_lo code_hi code_lo code_lo code_hi code_hi code_hi code_lo code_hi code_hi code_lo code_lo code_lo code_lo code_lo code_hi code_lo code_lo code_lo code_lo THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 rhotrim_analog
* shifted up, on therm_up0..6
xup VDDA 0 VDDD_macro VREF VIN CLK EN code_lo code_lo code_hi code_lo code_hi code_hi code_lo code_lo code_lo code_hi code_lo code_hi code_hi code_hi code_lo code_lo code_hi code_lo code_lo code_hi code_hi code_hi code_lo code_hi code_hi code_lo code_lo code_lo code_lo code_lo code_hi code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_hi code_lo code_hi code_lo code_lo code_lo code_lo code_lo code_hi code_lo code_lo code_hi code_lo code_hi code_lo code_lo code_hi code_hi code_lo code_lo code_lo therm_up0 therm_up1 therm_up2 therm_up3 therm_up4 therm_up5 therm_up6 rhotrim_analog

.control
save v(CLK) v(vin_source) v(window) v(jumps) v(THERM0) v(THERM1) v(THERM2) v(THERM3) v(THERM4) v(THERM5) v(THERM6) v(therm_up0) v(therm_up1) v(therm_up2) v(therm_up3) v(therm_up4) v(therm_up5) v(therm_up6) v(code0) v(code1) v(code2) v(code3) i(vvdda) i(vvref) i(vvddd_macro)
set xtrtol=7
tran 50p $&t_end 0 0.5n
* power of the pair over the staircase alone
meas tran idda avg i(vvdda) from=$&t_start to=$&t_jumps
meas tran iref avg i(vvref) from=$&t_start to=$&t_jumps
meas tran iddd avg i(vvddd_macro) from=$&t_start to=$&t_jumps
let pair_mw = 1e3*(abs(idda)*vdda_volts + abs(iref)*vref_volts + abs(iddd)*vddd_volts)
echo "pair_mw = $&pair_mw"
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata staircase4.txt v(clk) v(vin_source) v(window) v(jumps) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm_up0) v(therm_up1) v(therm_up2) v(therm_up3) v(therm_up4) v(therm_up5) v(therm_up6) v(code0) v(code1) v(code2) v(code3)
.endc
.end
