* rhotrim bias start-up from zero state, after an EN edge and during a slow supply ramp
.include common/reference.sp
.param vref=0.2
.param ramp=0
.param t_supply={ramp ? 10u : 1n}
.param t_enable={ramp ? 1p : 200n}
.param t_rise={ramp ? 10u : 100p}
.param t_end={ramp ? 10.5u : 700n}
.csparam t_end={t_end}
.csparam half={vdd/2}

* supplies, one source for each block so that its own power-down current can be read
vsupply vdda 0 pwl(0 0 {t_supply} {vdd})
vbias_supply vdda vdda_bias 0
vdrive_supply vdda vdda_drive 0
vload_supply vdda vdda_load 0
vref vref 0 {vref}

* EN from a kit buffer, so it has a real edge and follows VDDA during the ramp
ven en_source 0 pwl(0 0 {t_enable} 0 {t_enable+t_rise} {vdd})
xen_buffer en en_source vdda 0 sg13g2_buf_1
xen_inverter enb en vdda 0 sg13g2_inv_1

* bias, reference drive, ladder and string, with the rest of the macro on the bias lines
xenvironment vdda_bias vdda_drive vdda_load 0 en enb vref pb pf nt
+ l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23 l24
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16
+ m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 reference_environment
xloads vdda_load 0 vref pf nt bias_line_loads

* The reference current is read from a copy of the bias block's reference PMOS (M3, 4u x 1u).
vprobe probe 0 0.5
xprobe probe pb vdda vdda sg13_lv_pmos w=4u l=1u ng=1 m=1

.control
save v(en) v(pf) v(nt) v(pb) i(vprobe) i(vsupply) i(vbias_supply) i(vdrive_supply) v(xenvironment.boost)

* EN edge with VDDA up
tran 50p $&t_end 0 0.2n uic
let reference = i(vprobe)
meas tran final avg reference from=600n to=700n
let error = abs(reference/final - 1)
meas tran t_edge when v(en)=$&half cross=1
meas tran t_in when error=0.1 cross=last
meas tran t_release when v(xenvironment.boost)=$&half cross=last
meas tran i_release find reference at=t_release
meas tran pf_final avg v(pf) from=600n to=700n
let pf_error = abs(v(pf) - pf_final)
meas tran t_pf when pf_error=0.01 cross=last
meas tran off avg i(vsupply) from=150n to=195n
meas tran off_bias avg i(vbias_supply) from=150n to=195n
meas tran off_drive avg i(vdrive_supply) from=150n to=195n
let time_ns = (t_in - t_edge)*1e9
let current_ua = final*1e6
let release_pct = 100*i_release/final
let pf_ns = (t_pf - t_edge)*1e9
let off_current_ua = -off*1e6
let bias_off_ua = off_bias*1e6
let drive_off_ua = off_drive*1e6
echo "time_ns = $&time_ns"
echo "current_ua = $&current_ua"
echo "off_current_ua = $&off_current_ua"
echo "bias_off_ua = $&bias_off_ua"
echo "drive_off_ua = $&drive_off_ua"
echo "boost_release_pct = $&release_pct"
echo "pf_settle_ns = $&pf_ns"

* VDDA ramp over 10 us with EN high
alterparam ramp=1
reset
tran 1n 10.5u 0 2n uic
let reference = i(vprobe)
meas tran final avg reference from=10.4u to=10.5u
let error = abs(reference/final - 1)
meas tran t_in when error=0.1 cross=last
let time_ns = (t_in - 10u)*1e9
if time_ns < 0
  let time_ns = 0
end
let current_ua = final*1e6
echo "time_ns = $&time_ns"
echo "current_ua = $&current_ua"
.endc
.end
