* rhotrim switch gates at the logic supply: coarse tap resistance and trim mux leakage
.include common/reference.sp

.options reltol=1e-5 abstol=1e-14 vntol=1e-8

* supplies, reference and enable
vdda vdda 0 {vdd}
vref vref 0 0.2
ven en 0 {vdd}
venb enb 0 0

xenvironment vdda vdda vdda 0 en enb vref pbias pf nt
+ l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23 l24
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16
+ m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 reference_environment

* Code bits as the VDDD inverters give them, swept by the DC analyses below. Each bit and its
* complement swing between 0 and vddd.
vcoarse coarse 0 0
vfine fine 0 0
bc0 c0 0 v = {vddd} * (floor(v(coarse)/1 + 0.01) - 2*floor(v(coarse)/2 + 0.01))
bc1 c1 0 v = {vddd} * (floor(v(coarse)/2 + 0.01) - 2*floor(v(coarse)/4 + 0.01))
bc2 c2 0 v = {vddd} * (floor(v(coarse)/4 + 0.01) - 2*floor(v(coarse)/8 + 0.01))
bc3 c3 0 v = {vddd} * (floor(v(coarse)/8 + 0.01) - 2*floor(v(coarse)/16 + 0.01))
bc0b c0b 0 v = {vddd} - v(c0)
bc1b c1b 0 v = {vddd} - v(c1)
bc2b c2b 0 v = {vddd} - v(c2)
bc3b c3b 0 v = {vddd} - v(c3)
bf0 s0 0 v = {vddd} * (floor(v(fine)/1 + 0.01) - 2*floor(v(fine)/2 + 0.01))
bf1 s1 0 v = {vddd} * (floor(v(fine)/2 + 0.01) - 2*floor(v(fine)/4 + 0.01))
bf2 s2 0 v = {vddd} * (floor(v(fine)/4 + 0.01) - 2*floor(v(fine)/8 + 0.01))
bf3 s3 0 v = {vddd} * (floor(v(fine)/8 + 0.01) - 2*floor(v(fine)/16 + 0.01))
bf0b s0b 0 v = {vddd} - v(s0)
bf1b s1b 0 v = {vddd} - v(s1)
bf2b s2b 0 v = {vddd} - v(s2)
bf3b s3b 0 v = {vddd} - v(s3)

* Coarse mux of the top slice, whose taps sit highest above ground and furthest from VREF, with a
* test current drawn from its output
xcoarse 0 vref l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23 l24 c0 c1 c2 c3 c0b c1b c2b c3b tap coarse_mux
itest tap 0 0
bselected selected 0 v = v(coarse) < 0.5 ? v(vref) : v(coarse) < 1.5 ? v(l13) : v(coarse) < 2.5 ? v(l14) :
+ v(coarse) < 3.5 ? v(l15) : v(coarse) < 4.5 ? v(l16) : v(coarse) < 5.5 ? v(l17) : v(coarse) < 6.5 ? v(l18) :
+ v(coarse) < 7.5 ? v(l19) : v(coarse) < 8.5 ? v(l20) : v(coarse) < 9.5 ? v(l21) : v(coarse) < 10.5 ? v(l22) :
+ v(coarse) < 11.5 ? v(l23) : v(l24)

* trim mux into the well of a reference follower on that tap
xtrim vdda 0 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 s0 s1 s2 s3 s0b s1b s2b s3b well trim_mux
xreference vdda 0 tap ref_shift well pf follower
bstring string 0 v = v(fine) < 0.5 ? v(f0) : v(fine) < 1.5 ? v(f1) : v(fine) < 2.5 ? v(f2) : v(fine) < 3.5 ? v(f3) :
+ v(fine) < 4.5 ? v(f4) : v(fine) < 5.5 ? v(f5) : v(fine) < 6.5 ? v(f6) : v(fine) < 7.5 ? v(f7) :
+ v(fine) < 8.5 ? v(f8) : v(fine) < 9.5 ? v(f9) : v(fine) < 10.5 ? v(f10) : v(fine) < 11.5 ? v(f11) :
+ v(fine) < 12.5 ? v(f12) : v(fine) < 13.5 ? v(f13) : v(fine) < 14.5 ? v(f14) : v(f15)

.csparam logic_volts={vddd}

.control
set noaskquit

* coarse codes 0 to 12, without and with 1 uA drawn from the tap
dc vcoarse 0 12 1 itest 0 1u 1u
let idle = v(tap)[0,12]
let loaded = v(tap)[13,25]
let tap_ohm = (idle - loaded) / 1u
let tap_error_uv = 1e6 * abs(idle - v(selected)[0,12])
let coarse_ohm = vecmax(tap_ohm)
let coarse_error_uv = vecmax(tap_error_uv)
echo "coarse_ohm = $&coarse_ohm"
echo "coarse_tap_error_uv = $&coarse_error_uv"

* fine codes 0 to 15 with the tap at VREF
dc vfine 0 15 1
let well_error_uv = 1e6 * abs(v(well) - v(string))
let trim_error_uv = vecmax(well_error_uv)
let highest_tap = vecmax(v(f0))
let gate_margin_mv = 1e3 * ($&logic_volts - highest_tap)
echo "trim_well_error_uv = $&trim_error_uv"
echo "highest_string_tap_v = $&highest_tap"
echo "off_gate_margin_mv = $&gate_margin_mv"
.endc
.end
