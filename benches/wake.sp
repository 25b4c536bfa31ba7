* rhotrim wake-up from a discharged macro with a wrong code held

.param period=5n
.param t_enable=21n
.param vref=0.2

* Codes are checked with 4 mV of margin, so a looser tolerance than the trim benches' is enough.
.options reltol=1e-3
.param t_end={t_enable+300n}
.csparam t_end={t_end}

.include ../spice/rhotrim_analog.spice

* supplies and reference
vvdda VDDA 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source VREF 20

* enable rises while CLK is low, from the logic side
ven en_source 0 pwl(0 0 {t_enable} 0 {t_enable+100p} {vddd})
xen_buf EN en_source VDDD 0 sg13g2_buf_1

.include common/logic_side.sp

* The input moved to VREF + 2 mV while the macro was off. Every node starts discharged, but the
* SR latches hold code 0000000 from before power-down.
vin vin_source 0 {vref+2m}
rin vin_source VIN 1k
.ic v(xdut.xcore.decision1)=0 v(xdut.xcore.decision2)=0 v(xdut.xcore.decision3)=0 v(xdut.xcore.decision4)=0
.ic v(xdut.xcore.decision5)=0 v(xdut.xcore.decision6)=0 v(xdut.xcore.decision7)=0
.ic v(xdut.xcore.xslice1.qb)={vdd} v(xdut.xcore.xslice2.qb)={vdd} v(xdut.xcore.xslice3.qb)={vdd}
.ic v(xdut.xcore.xslice4.qb)={vdd} v(xdut.xcore.xslice5.qb)={vdd} v(xdut.xcore.xslice6.qb)={vdd}
.ic v(xdut.xcore.xslice7.qb)={vdd}

xdut VDDA 0 VREF VIN CLK EN code_lo code_lo code_hi code_hi code_lo code_hi code_hi code_lo code_lo code_hi code_hi code_hi code_lo code_lo code_lo code_lo code_lo code_hi code_hi code_hi code_lo code_lo code_hi code_lo code_lo code_hi code_hi code_hi code_lo code_lo code_lo code_hi code_lo code_lo code_lo code_lo code_hi code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_hi code_hi code_hi code_lo code_lo code_lo code_lo code_lo code_hi code_lo code_lo code_hi code_lo THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 rhotrim_analog

.control
save v(CLK) v(vin_source) v(EN) v(THERM0) v(THERM1) v(THERM2) v(THERM3) v(THERM4) v(THERM5) v(THERM6) v(xdut.xcore.pf) v(xdut.xcore.nt) v(xdut.xcore.l24) v(xdut.xcore.f16) v(xdut.xcore.f0)
tran 50p $&t_end 0 0.5n uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wake.txt v(clk) v(vin_source) v(en) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(xdut.xcore.pf) v(xdut.xcore.nt) v(xdut.xcore.l24) v(xdut.xcore.f16) v(xdut.xcore.f0)
.endc
.end
