* rhotrim fine codes of all seven slices stepped together, whole macro

.param period=5n
.param vref=0.2
.param vin_level={vref+2m}
.param vin_step=-2m

* The fine codes go from 0 to 15 on the rising clock edge at t_up and back on the one at t_down.
* The input then steps to give the followers' gain. A settling time is trusted only when the trips
* then stay settled as long again, so a hold of 160 ns judges up to 80 ns.
.param hold_ns=160
.param t_up=5n
.param t_down={t_up+hold_ns*1n}
.param t_step={t_down+hold_ns*1n}
.param t_end={t_step+8n}
.csparam t_end={t_end}

.include ../spice/rhotrim_analog.spice

* supplies and reference
vvdda VDDA 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source VREF 20

* Enabled from the start, so the run begins at an operating point with every fine code at 0.
xen_tie EN VDDD 0 sg13g2_tiehi

* The clock gives the two edges that launch the code steps and nothing between, and each edge is also
* a decision. With the clock at 200 MHz throughout, as the search runs it, the trips settled within
* a clock of this, but a record long enough to judge both steps would take about 17 CPU-minutes.
vclk clk_source 0 pwl(0 0 {t_up-25p} 0 {t_up+25p} {vddd} {t_up+period/2-25p} {vddd} {t_up+period/2+25p} 0
+ {t_down-25p} 0 {t_down+25p} {vddd} {t_down+period/2-25p} {vddd} {t_down+period/2+25p} 0)
.include common/logic_side.sp

* static codes
xtie_hi code_hi VDDD 0 sg13g2_tiehi
xtie_lo code_lo VDDD 0 sg13g2_tielo

* Fine codes from a kit flop clocked by CLK, as the retention register's, buffered to the 28 pins.
* All four bits move together in this step, so one flop serves them. Its reset holds 0 through the
* operating point, and D moves a quarter period before each code edge.
vreset reset_source 0 pwl(0 0 1n 0 {1n+100p} {vddd})
vstep step_source 0 pwl(0 0 {t_up-period/4} 0 {t_up-period/4+100p} {vddd} {t_down-period/4} {vddd} {t_down-period/4+100p} 0)
xfine_flop fine_q fine_qb CLK step_source reset_source VDDD 0 sg13g2_dfrbp_1
xfine_buffer fine_code fine_q VDDD 0 sg13g2_buf_8

vin vin_source 0 pwl(0 {vin_level} {t_step} {vin_level} {t_step+100p} {vin_level+vin_step})
rin vin_source VIN 1k

xdut VDDA 0 VDDD VREF VIN CLK EN code_lo shift_lo shift_lo code_lo code_hi code_hi code_lo fine_code fine_code fine_code fine_code code_hi code_hi code_hi code_lo fine_code fine_code fine_code fine_code code_hi code_hi code_hi code_lo fine_code fine_code fine_code fine_code code_hi code_hi code_hi code_lo fine_code fine_code fine_code fine_code code_lo code_lo code_lo code_hi fine_code fine_code fine_code fine_code code_lo code_lo code_lo code_hi fine_code fine_code fine_code fine_code code_lo code_lo code_lo code_hi fine_code fine_code fine_code fine_code THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 rhotrim_analog

* SHIFT at none, the 3-bit converter
xshift_tie shift_lo VDDD 0 sg13g2_tielo

.control
save v(CLK) v(vin_source) v(VIN) v(fine_code) v(xdut.xcore.xslice1.xcore.ref_shift) v(xdut.xcore.xslice1.xcore.in_shift) v(xdut.xcore.xslice2.xcore.ref_shift) v(xdut.xcore.xslice2.xcore.in_shift) v(xdut.xcore.xslice3.xcore.ref_shift) v(xdut.xcore.xslice3.xcore.in_shift) v(xdut.xcore.xslice4.xcore.ref_shift) v(xdut.xcore.xslice4.xcore.in_shift) v(xdut.xcore.xslice5.xcore.ref_shift) v(xdut.xcore.xslice5.xcore.in_shift) v(xdut.xcore.xslice6.xcore.ref_shift) v(xdut.xcore.xslice6.xcore.in_shift) v(xdut.xcore.xslice7.xcore.ref_shift) v(xdut.xcore.xslice7.xcore.in_shift)
option method=trap
tran 50p $&t_end 0 5n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata codestep.txt v(clk) v(vin_source) v(vin) v(fine_code) v(xdut.xcore.xslice1.xcore.ref_shift) v(xdut.xcore.xslice1.xcore.in_shift) v(xdut.xcore.xslice2.xcore.ref_shift) v(xdut.xcore.xslice2.xcore.in_shift) v(xdut.xcore.xslice3.xcore.ref_shift) v(xdut.xcore.xslice3.xcore.in_shift) v(xdut.xcore.xslice4.xcore.ref_shift) v(xdut.xcore.xslice4.xcore.in_shift) v(xdut.xcore.xslice5.xcore.ref_shift) v(xdut.xcore.xslice5.xcore.in_shift) v(xdut.xcore.xslice6.xcore.ref_shift) v(xdut.xcore.xslice6.xcore.in_shift) v(xdut.xcore.xslice7.xcore.ref_shift) v(xdut.xcore.xslice7.xcore.in_shift)
.endc
.end
