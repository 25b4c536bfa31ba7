* rhotrim midpoint bench: each ladder midpoint against the middle of its two taps
.include common/reference.sp

* supply, reference and enable
vdda vdda 0 {vdd}
vref vref 0 0.2
ven en 0 {vdd}
venb enb 0 0

* bias, reference drive, ladder with its dividers, trim string and replicas, wired as in rhotrim_core
xenvironment vdda vdda vdda 0 en enb vref pbias pf nt
+ l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23 l24
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16
+ m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 reference_environment
xloads vdda 0 vref pf nt bias_line_loads

* Each midpoint carries one slice's open cal switch, 2u/0.13u as in the slice, whose other side follows
* the input. The sweep puts the input at both ends of its range, so that each switch leaks its most one
* way or the other.
vin vin 0 0.2
xswitch5 m5 0 vin 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xswitch6 m6 0 vin 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xswitch7 m7 0 vin 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xswitch8 m8 0 vin 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xswitch9 m9 0 vin 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xswitch10 m10 0 vin 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xswitch11 m11 0 vin 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xswitch12 m12 0 vin 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xswitch13 m13 0 vin 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xswitch14 m14 0 vin 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xswitch15 m15 0 vin 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xswitch16 m16 0 vin 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xswitch17 m17 0 vin 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xswitch18 m18 0 vin 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1

.control
set noaskquit
dc vin 0.15 0.25 0.1

* each midpoint's error in mV, worst over the input range
let error5 = 1e3 * vecmax(abs(v(m5) - (v(l5) + v(l6)) / 2))
let error6 = 1e3 * vecmax(abs(v(m6) - (v(l6) + v(l7)) / 2))
let error7 = 1e3 * vecmax(abs(v(m7) - (v(l7) + v(l8)) / 2))
let error8 = 1e3 * vecmax(abs(v(m8) - (v(l8) + v(l9)) / 2))
let error9 = 1e3 * vecmax(abs(v(m9) - (v(l9) + v(l10)) / 2))
let error10 = 1e3 * vecmax(abs(v(m10) - (v(l10) + v(l11)) / 2))
let error11 = 1e3 * vecmax(abs(v(m11) - (v(l11) + v(vref)) / 2))
let error12 = 1e3 * vecmax(abs(v(m12) - (v(vref) + v(l13)) / 2))
let error13 = 1e3 * vecmax(abs(v(m13) - (v(l13) + v(l14)) / 2))
let error14 = 1e3 * vecmax(abs(v(m14) - (v(l14) + v(l15)) / 2))
let error15 = 1e3 * vecmax(abs(v(m15) - (v(l15) + v(l16)) / 2))
let error16 = 1e3 * vecmax(abs(v(m16) - (v(l16) + v(l17)) / 2))
let error17 = 1e3 * vecmax(abs(v(m17) - (v(l17) + v(l18)) / 2))
let error18 = 1e3 * vecmax(abs(v(m18) - (v(l18) + v(l19)) / 2))

* A missing node leaves its error undefined and uncounted, and then no figure is printed.
let error_mv = 0
let read = 0
set worst = none
foreach n 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  if error$n >= 0
    let read = read + 1
  end
  if error$n > error_mv
    let error_mv = error$n
    set worst = M$n
  end
end
if read = 14
  echo "error_mv = $&error_mv"
  echo "worst midpoint $worst"
else
  echo "midpoints read: $&read of 14"
end
.endc
.end
