* rhotrim power-down current with CLK running at the pin

.param period=5n
.param vref=0.2

* Only an average current is taken, so a looser tolerance than the trim benches' is enough.
.options reltol=1e-3
.param t_off=21n
* The record ends 150 ns after EN falls and the current is averaged over its last 80 ns. The macro is
* still discharging there, so this reads about 0.2 uA above the average from 100 to 300 ns after EN
* (3.08 against 2.87 uA at ff_hot), at half the CPU time.
.param t_end={t_off+150n}
.csparam t_off={t_off}
.csparam t_end={t_end}
.csparam t_measure={t_end-80n}
.csparam vref_volts={vref}
.csparam vdda_volts={vdd}

.include ../spice/rhotrim_analog.spice

* supplies and reference
vvdda VDDA 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source VREF 20

* Starts converting from an operating point, so every node has its working level, then EN falls
* while CLK is low.
ven en_source 0 pwl(0 {vddd} {t_off} {vddd} {t_off+100p} 0)
xen_buf EN en_source VDDD 0 sg13g2_buf_1

* sampling clock
vclk clk_source 0 pulse(0 {vddd} {period/2} 50p 50p {period/2-50p} {period})
.include common/logic_side.sp

* static codes
xtie_hi code_hi VDDD 0 sg13g2_tiehi
xtie_lo code_lo VDDD 0 sg13g2_tielo

* the macro's own share of the logic supply, read through 0 V
vvddd_macro VDDD VDDD_macro 0

vin vin_source 0 {vref+2m}
rin vin_source VIN 1k

xdut VDDA 0 VDDD_macro VREF VIN CLK EN code_lo shift_lo shift_lo code_lo code_hi code_hi code_lo code_hi code_hi code_lo code_lo code_hi code_hi code_hi code_lo code_lo code_lo code_lo code_lo code_hi code_hi code_hi code_lo code_lo code_hi code_lo code_lo code_hi code_hi code_hi code_lo code_lo code_lo code_hi code_lo code_lo code_lo code_lo code_hi code_lo code_lo code_lo code_lo code_lo code_lo code_lo code_hi code_hi code_hi code_lo code_lo code_lo code_lo code_lo code_hi code_lo code_lo code_hi code_lo THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 rhotrim_analog

* SHIFT at none, the 3-bit converter
xshift_tie shift_lo VDDD 0 sg13g2_tielo

.control
save i(vvdda) i(vvref) i(vvddd_macro) v(EN) v(CLK)
tran 50p $&t_end 0 1n
meas tran idda avg i(vvdda) from=$&t_measure to=$&t_end
meas tran iref avg i(vvref) from=$&t_measure to=$&t_end
meas tran iddd avg i(vvddd_macro) from=$&t_measure to=$&t_end
meas tran clk_swing pp v(clk) from=$&t_measure to=$&t_end
let current_ua = 1e6*(abs(idda) + abs(iref) + abs(iddd))
let vdda_ua = 1e6*abs(idda)
let vref_ua = 1e6*abs(iref)
let vddd_ua = 1e6*abs(iddd)
echo "vdda_ua = $&vdda_ua"
echo "vref_ua = $&vref_ua"
echo "vddd_ua = $&vddd_ua"
echo "clock_swing_v = $&clk_swing"
echo "current_ua = $&current_ua"
.endc
.end
