* rhotrim latch bench: decision time of one slice with overdrive_mv around its own trip point
.include ../spice/slice.spice
.include common/reference.sp

* supply, reference and enable
vdda vdda 0 {vdd}
vssa vssa 0 0
vref vref 0 0.2
ven en 0 {vdd}
venb enb 0 0

* bias, reference drive, ladder and trim string of the macro, with one slice on them
xenvironment vdda vdda vdda vssa en enb vref pbias pf nt
+ l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23 l24
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 reference_environment

* codes: coarse 6 (tap at VREF), fine 8 (string centre), no calibration
vhigh high 0 {vdd}
vlow low 0 0

* Clock through two kit inverters, 50 ps edges at the source
vclk clk_source 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
xclk1 clk_bar clk_source vdda vssa sg13g2_inv_1
xclk2 clk clk_bar vdda vssa sg13g2_inv_4

* Input through 1 kOhm with 100 ps edges. Each of the four levels is held from just after a falling
* clock edge, so each conversion sees its own.
.param first = 0.2
.param second = 0.2
.param third = 0.2
.param fourth = 0.2
vin vin_source 0 pwl(0 {first} 5.1n {first} 5.2n {second} 10.1n {second}
+ 10.2n {third} 15.1n {third} 15.2n {fourth})
rin vin_source vin 1k

xslice vdda vssa vin low l6 l7 l8 l9 l10 l11 vref l13 l14 l15 l16 l17 l18
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ low high high low low low low high pf nt clk q slice
xload q_buffered q vdda vssa sg13g2_buf_1

* overdrive as a node, so that the control block can read the parameter
vod od 0 {overdrive_mv*1e-3}

.control
set noaskquit
save v(q) v(clk) v(vin) v(vdda) v(od)

* half supply and overdrive, carried as shell variables across the plots below
op
let half = 0.5 * v(vdda)
let overdrive = v(od)
set half = $&half
set overdrive = $&overdrive
setplot const

* The kickback of one decision is still on the follower outputs at the next, so the trip depends on
* the decision before it. Each trip is found by bisection after a decision the other way, forced by
* 2 mV at the first conversion. A larger step would not settle through the input follower in time.
* Twelve steps over +-16 mV find it to 8 uV. The decision is read just before the second falling
* clock edge, by when a decision on 0.5 mV has been held for at least 0.8 ns at ss_cold.
let trip_rise = 0
let trip_fall = 0
let low_side = 0
let high_side = 0
let middle = 0
let prime = 0
let side = 0
while side < 2
  let low_side = 0.184
  let high_side = 0.216
  let count = 0
  while count < 12
    let middle = (low_side + high_side) / 2
    if side = 0
      let prime = middle - 0.002
    else
      let prime = middle + 0.002
    end
    alterparam first = $&prime
    alterparam second = $&middle
    alterparam third = $&middle
    reset
    tran 10p 9.95n
    meas tran decision find v(q) at=9.9n
    if decision > $half
      let high_side = middle
    else
      let low_side = middle
    end
    destroy all
    let count = count + 1
  end
  if side = 0
    let trip_rise = (low_side + high_side) / 2
  else
    let trip_fall = (low_side + high_side) / 2
  end
  let side = side + 1
end
let trip_rise_mv = trip_rise * 1000
let trip_fall_mv = trip_fall * 1000
let hysteresis_mv = trip_rise_mv - trip_fall_mv
echo "trip_rise_mv = $&trip_rise_mv"
echo "trip_fall_mv = $&trip_fall_mv"
echo "hysteresis_mv = $&hysteresis_mv"

* low, then +, -, + around the trip of each direction, each decision timed from CLK at the slice pin
let up = trip_rise + $overdrive
let down = trip_fall - $overdrive
let prime = trip_fall - 0.002
alterparam first = $&prime
alterparam second = $&up
alterparam third = $&down
alterparam fourth = $&up
reset
tran 5p 22n
meas tran rise_1 trig v(clk) val=$half rise=2 targ v(q) val=$half rise=1 td=7n
meas tran fall_1 trig v(clk) val=$half rise=3 targ v(q) val=$half fall=1 td=12n
meas tran rise_2 trig v(clk) val=$half rise=4 targ v(q) val=$half rise=1 td=17n
let worst = max(max(rise_1, fall_1), rise_2)
let resolve_ns = worst * 1e9
echo "resolve_ns = $&resolve_ns"
.endc
.end
