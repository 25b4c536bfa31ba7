* rhotrim wake-up from a discharged macro with a wrong code held

.param period=5n
.param t_enable=21n
.param vref=0.2
.param vin_level={vref+22m}
.param vin_step=-2m

* The trips are read to 0.1 mV on follower outputs near 0.85 V, so the sign-off's reltol of 1e-4
* stays. The record runs record_ns past the enable request, which EN follows about 4 ns later, then
* the input steps away from the trip to give the input followers' gain. A settling time is trusted
* only when the trips then stay settled as long again, so the trips' settling is judged only on a
* record of at least 300 ns after EN, which covers the 150 ns limit.
.param record_ns=304.5
.param t_step={t_enable+record_ns*1n}
.param t_end={t_step+14n}
.csparam t_end={t_end}

* With the level shifters in, the run stopped with a time step too small 13 ns after the request at
* ss_cold. A 1 TOhm shunt on every node carries it through, as in the staircase deck.
.options rshunt=1e12

.include ../spice/rhotrim_analog.spice

* supplies and reference
vvdda VDDA 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source VREF 20

* sampling clock
vclk clk_source 0 pulse(0 {vddd} {period/2} 50p 50p {period/2-50p} {period})
.include common/logic_side.sp

* The controller asks for the macro at t_enable, and the calibration logic launches EN on the next
* falling clock edge through a kit buffer. The logic drives CAL and the codes from its retention
* register, and its encoder gives the 3-bit code.
vrequest enable_request 0 pwl(0 0 {t_enable} 0 {t_enable+100p} {vddd})
.include common/logic_cosim.sp
xen_buf EN en_drive VDDD 0 sg13g2_buf_1

* The input moved while the macro was off. Every node starts discharged, but the SR latches hold
* code 0000000 from before power-down. The input sits 2 mV below the ideal trip of slice 7, whose
* reference settles last and from below at ss_cold. That trip settles about 1 mV above ideal at
* ss_cold and about 1 mV below at ff_hot, so a nearer input would not be decided at one of them.
vin vin_source 0 pwl(0 {vin_level} {t_step} {vin_level} {t_step+100p} {vin_level+vin_step})
rin vin_source VIN 1k
.ic v(xdut.xcore.decision1)=0 v(xdut.xcore.decision2)=0 v(xdut.xcore.decision3)=0 v(xdut.xcore.decision4)=0
.ic v(xdut.xcore.decision5)=0 v(xdut.xcore.decision6)=0 v(xdut.xcore.decision7)=0
.ic v(xdut.xcore.xslice1.qb)={vdd} v(xdut.xcore.xslice2.qb)={vdd} v(xdut.xcore.xslice3.qb)={vdd}
.ic v(xdut.xcore.xslice4.qb)={vdd} v(xdut.xcore.xslice5.qb)={vdd} v(xdut.xcore.xslice6.qb)={vdd}
.ic v(xdut.xcore.xslice7.qb)={vdd}

xdut VDDA 0 VDDD VREF VIN CLK EN cal shift_lo shift_lo coarse1_0 coarse1_1 coarse1_2 coarse1_3 fine1_0 fine1_1 fine1_2 fine1_3 coarse2_0 coarse2_1 coarse2_2 coarse2_3 fine2_0 fine2_1 fine2_2 fine2_3 coarse3_0 coarse3_1 coarse3_2 coarse3_3 fine3_0 fine3_1 fine3_2 fine3_3 coarse4_0 coarse4_1 coarse4_2 coarse4_3 fine4_0 fine4_1 fine4_2 fine4_3 coarse5_0 coarse5_1 coarse5_2 coarse5_3 fine5_0 fine5_1 fine5_2 fine5_3 coarse6_0 coarse6_1 coarse6_2 coarse6_3 fine6_0 fine6_1 fine6_2 fine6_3 coarse7_0 coarse7_1 coarse7_2 coarse7_3 fine7_0 fine7_1 fine7_2 fine7_3 THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 rhotrim_analog

* SHIFT at none, the 3-bit converter
xshift_tie shift_lo VDDD 0 sg13g2_tielo

.control
save v(CLK) v(vin_source) v(VIN) v(EN) v(THERM0) v(THERM1) v(THERM2) v(THERM3) v(THERM4) v(THERM5) v(THERM6) v(code0) v(code1) v(code2) v(xdut.xcore.pf) v(xdut.xcore.nt) v(xdut.xcore.l24) v(xdut.xcore.f16) v(xdut.xcore.f0) v(xdut.xcore.xslice1.xcore.ref_shift) v(xdut.xcore.xslice1.xcore.in_shift) v(xdut.xcore.xslice1.xcore.well) v(xdut.xcore.xslice2.xcore.ref_shift) v(xdut.xcore.xslice2.xcore.in_shift) v(xdut.xcore.xslice2.xcore.well) v(xdut.xcore.xslice3.xcore.ref_shift) v(xdut.xcore.xslice3.xcore.in_shift) v(xdut.xcore.xslice3.xcore.well) v(xdut.xcore.xslice4.xcore.ref_shift) v(xdut.xcore.xslice4.xcore.in_shift) v(xdut.xcore.xslice4.xcore.well) v(xdut.xcore.xslice5.xcore.ref_shift) v(xdut.xcore.xslice5.xcore.in_shift) v(xdut.xcore.xslice5.xcore.well) v(xdut.xcore.xslice6.xcore.ref_shift) v(xdut.xcore.xslice6.xcore.in_shift) v(xdut.xcore.xslice6.xcore.well) v(xdut.xcore.xslice7.xcore.ref_shift) v(xdut.xcore.xslice7.xcore.in_shift) v(xdut.xcore.xslice7.xcore.well)
* The clock's edges bound the step, so the cap is one period. A 0.5 ns cap gave the same figures.
* Trapezoidal integration took 18.5 CPU-minutes at ss_cold against 26 under the sign-off's gear, with
* the same first code, trip settling and well bias to 0.1 ns and 0.1 mV.
option method=trap
* The logic's XSPICE bridges would make ngspice lower trtol from 7 to 1 for the whole circuit. The
* analog part keeps 7, as it had with tie cells, and the logic's events set their own breakpoints.
set xtrtol=7
tran 50p $&t_end 0 5n uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wake.txt v(clk) v(vin_source) v(vin) v(en) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(code0) v(code1) v(code2) v(xdut.xcore.pf) v(xdut.xcore.nt) v(xdut.xcore.l24) v(xdut.xcore.f16) v(xdut.xcore.f0) v(xdut.xcore.xslice1.xcore.ref_shift) v(xdut.xcore.xslice1.xcore.in_shift) v(xdut.xcore.xslice1.xcore.well) v(xdut.xcore.xslice2.xcore.ref_shift) v(xdut.xcore.xslice2.xcore.in_shift) v(xdut.xcore.xslice2.xcore.well) v(xdut.xcore.xslice3.xcore.ref_shift) v(xdut.xcore.xslice3.xcore.in_shift) v(xdut.xcore.xslice3.xcore.well) v(xdut.xcore.xslice4.xcore.ref_shift) v(xdut.xcore.xslice4.xcore.in_shift) v(xdut.xcore.xslice4.xcore.well) v(xdut.xcore.xslice5.xcore.ref_shift) v(xdut.xcore.xslice5.xcore.in_shift) v(xdut.xcore.xslice5.xcore.well) v(xdut.xcore.xslice6.xcore.ref_shift) v(xdut.xcore.xslice6.xcore.in_shift) v(xdut.xcore.xslice6.xcore.well) v(xdut.xcore.xslice7.xcore.ref_shift) v(xdut.xcore.xslice7.xcore.in_shift) v(xdut.xcore.xslice7.xcore.well)
.endc
.end
