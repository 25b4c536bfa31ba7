* rhotrim reference loops: loop gain and phase margin of both ref_drive loops with their real loads
.param vref=0.2
vsupply vdda 0 {vdd}

* VREF carries the AC stimulus. Each loop is a unity follower from VREF to its resistor top, so
* its closed-loop response H gives the loop gain as T = H/(1 - H) with nothing inside broken.
vref vref 0 dc {vref} ac 1

* EN from a kit buffer, ENB from a kit inverter, as in the macro
ven en_source 0 {vdd}
xen_buffer en en_source vdda 0 sg13g2_buf_1
xen_inverter enb en vdda 0 sg13g2_inv_1

xbias vdda 0 en enb pb pf nt bias
xdrive vdda 0 en enb vref l24 f16 f0 pf nt pb ref_drive
xladder 0 en l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 vref l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23 l24 ladder
xstring 0 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 trim_string
xreplica1 vdda 0 vref f8 f8 pf follower
xreplica2 vdda 0 vref f8 f8 pf follower
xreplica3 vdda 0 vref f8 f8 pf follower

* PF load: the 14 followers of the seven slices besides the three replicas
xfollow1 vdda 0 vref out1 out1 pf follower
xfollow2 vdda 0 vref out2 out2 pf follower
xfollow3 vdda 0 vref out3 out3 pf follower
xfollow4 vdda 0 vref out4 out4 pf follower
xfollow5 vdda 0 vref out5 out5 pf follower
xfollow6 vdda 0 vref out6 out6 pf follower
xfollow7 vdda 0 vref out7 out7 pf follower
xfollow8 vdda 0 vref out8 out8 pf follower
xfollow9 vdda 0 vref out9 out9 pf follower
xfollow10 vdda 0 vref out10 out10 pf follower
xfollow11 vdda 0 vref out11 out11 pf follower
xfollow12 vdda 0 vref out12 out12 pf follower
xfollow13 vdda 0 vref out13 out13 pf follower
xfollow14 vdda 0 vref out14 out14 pf follower

* NT load: seven preamp tails, drains near their working level
vtail tail 0 0.3
xtail1 tail nt 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 m=1
xtail2 tail nt 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 m=1
xtail3 tail nt 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 m=1
xtail4 tail nt 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 m=1
xtail5 tail nt 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 m=1
xtail6 tail nt 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 m=1
xtail7 tail nt 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 m=1

.control
save v(xdrive.seta) v(xdrive.setb) v(vref)
op
let seta_mv = v(xdrive.seta)*1e3
let setb_mv = v(xdrive.setb)*1e3
echo "seta_mv = $&seta_mv"
echo "setb_mv = $&setb_mv"

ac dec 40 10k 2g
let closed_a = v(xdrive.seta)/v(vref)
let closed_b = v(xdrive.setb)/v(vref)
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
