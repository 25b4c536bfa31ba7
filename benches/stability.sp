* rhotrim reference loops: loop gain and phase margin of both ref_drive loops with their real loads
.include common/reference.sp
.param vref=0.2
vsupply vdda 0 {vdd}

* VREF carries the AC stimulus. Each loop is a unity follower from VREF to its resistor top, so
* its closed-loop response H gives the loop gain as T = H/(1 - H) with nothing inside broken.
vref vref 0 dc {vref} ac 1

* EN from a kit buffer, ENB from a kit inverter, as in the macro
ven en_source 0 {vdd}
xen_buffer en en_source vdda 0 sg13g2_buf_1
xen_inverter enb en vdda 0 sg13g2_inv_1

* bias, reference drive, ladder and string, with the rest of the macro on the bias lines
xenvironment vdda vdda vdda 0 en enb vref pb pf nt
+ l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23 l24
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16
+ m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 reference_environment
xloads vdda 0 vref pf nt bias_line_loads

.control
save v(xenvironment.xdrive.seta) v(xenvironment.xdrive.setb) v(vref)
op
let seta_mv = v(xenvironment.xdrive.seta)*1e3
let setb_mv = v(xenvironment.xdrive.setb)*1e3
echo "seta_mv = $&seta_mv"
echo "setb_mv = $&setb_mv"

ac dec 40 10k 2g
let closed_a = v(xenvironment.xdrive.seta)/v(vref)
let closed_b = v(xenvironment.xdrive.setb)/v(vref)
let loop_a = closed_a/(1 - closed_a)
let loop_b = closed_b/(1 - closed_b)
let gain_a = db(loop_a)
let gain_b = db(loop_b)
let phase_a = 180/pi*cph(loop_a)
let phase_b = 180/pi*cph(loop_b)
meas ac dc_gain_a find gain_a at=10k
meas ac dc_gain_b find gain_b at=10k
meas ac ugf_a when gain_a=0
meas ac ugf_b when gain_b=0
meas ac phase_at_a find phase_a when gain_a=0
meas ac phase_at_b find phase_b when gain_b=0
let margin_a = 180 + phase_at_a
let margin_b = 180 + phase_at_b
let ugf_a_mhz = ugf_a/1e6
let ugf_b_mhz = ugf_b/1e6
echo "phase_margin_deg = $&margin_a"
echo "phase_margin_deg = $&margin_b"
echo "ugf_a_mhz = $&ugf_a_mhz"
echo "ugf_b_mhz = $&ugf_b_mhz"
echo "dc_gain_a_db = $&dc_gain_a"
echo "dc_gain_b_db = $&dc_gain_b"
.endc
.end
