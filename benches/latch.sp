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
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16
+ m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 reference_environment

* codes: coarse 6 (tap at VREF), fine 8 (string centre), no calibration
vvddd vddd 0 {vddd}
vhigh high 0 {vddd}
vlow low 0 0

* Clock through two kit inverters, 50 ps edges at the source, first rising edge at 0.5 ns
vclk clk_source 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 5n)
xclk1 clk_bar clk_source vdda vssa sg13g2_inv_1
xclk2 clk clk_bar vdda vssa sg13g2_inv_4

* Input through 1 kOhm. Its first level holds from the operating point through the first decision,
* and a step with a 100 ps edge follows just after the first falling clock edge. The control block
* alters the level and the step between runs, so that the deck is parsed only once.
vfirst vin_first 0 0.2
vunit unit 0 pwl(0 0 3.1n 0 3.2n 1)
estep vin_source vin_first unit 0 0
rin vin_source vin 1k

* cal switches open, both midpoint inputs on the nominal tap
xslice vdda vssa vddd vin low low low low l6 l7 l8 l9 l10 l11 vref l13 l14 l15 l16 l17 l18 vref vref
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

* Every vector is made here in the const plot, which destroy all keeps.
setplot const
let low_side = 0
let high_side = 0
let middle = 0
let highs = 0
let count = 0
let trip = 0
let trip_low = 0
let trip_high = 0
let prime = 0
let turn = 0
let side = 0
let memory_rise = 0
let memory_fall = 0
let memory_rise_low = 0
let memory_fall_low = 0
let target = 0
let start_level = 0
let step_level = 0
let step = 0
let rise_ns = 0
let fall_ns = 0

* Static trip. Each step starts from the operating point, so the input has stood still forever and
* the first decision remembers no earlier input. Twelve steps over +-16 mV find it to 8 uV. A
* decision is read 2.4 ns after its rising clock edge, just before the falling one, by when a
* decision on 0.5 mV has been held for at least 0.8 ns at ss_cold.
let low_side = 0.184
let high_side = 0.216
let count = 0
while count < 12
  let middle = (low_side + high_side) / 2
  alter vfirst dc=$&middle
  alter estep gain=0
  tran 10p 2.95n
  meas tran decision find v(q) at=2.9n
  if decision > $half
    let high_side = middle
    let highs = highs + 1
  else
    let low_side = middle
  end
  destroy all
  let count = count + 1
end
if highs = 0 | highs = 12
  echo "error: the static trip lies outside its bracket of +-16 mV"
end
let trip_low = low_side
let trip_high = high_side
let trip = (low_side + high_side) / 2

* Input memory. A decision still sees part of the input step made just before it, so the trip found
* after a step lies off the static trip. For each direction the input stands 2 mV beyond the trip
* and then steps to the level under test, and six steps over +-1.5 mV around the static trip find where
* the second decision turns to 47 uV. The previous decision also pulls the trip, by up to 0.6 mV at
* ff with slow passives, so the bracket is that wide. The memory is the share of the step that
* the decision misses there. Only its lower bound over both brackets is used below, so that a timed
* decision never sees more than overdrive_mv. A 50 ps cap on the time step would halve the cost of
* these runs, but it moved a turn by one bracket at ss_cold.
let side = 0
while side < 2
  if side = 0
    let prime = trip - 0.002
  else
    let prime = trip + 0.002
  end
  let low_side = trip - 0.0015
  let high_side = trip + 0.0015
  alter vfirst dc=$&prime
  let highs = 0
  let count = 0
  while count < 6
    let middle = (low_side + high_side) / 2
    let step = middle - prime
    alter estep gain=$&step
    tran 10p 7.95n
    meas tran decision find v(q) at=7.9n
    if decision > $half
      let high_side = middle
      let highs = highs + 1
    else
      let low_side = middle
    end
    destroy all
    let count = count + 1
  end
  if highs = 0 | highs = 6
    echo "error: the trip after a 2 mV step lies outside its bracket"
  end
  let turn = (low_side + high_side) / 2
  if side = 0
    let memory_rise = (turn - trip) / (turn - prime)
    let memory_rise_low = (low_side - trip_high) / (low_side - prime)
  else
    let memory_fall = (trip - turn) / (prime - turn)
    let memory_fall_low = (trip_low - high_side) / (prime - high_side)
  end
  let side = side + 1
end
let trip_mv = trip * 1000
let memory_split_mv = 2 * (memory_rise + memory_fall)
echo "trip_mv = $&trip_mv"
echo "memory_rise = $&memory_rise"
echo "memory_fall = $&memory_fall"
echo "memory_split_mv = $&memory_split_mv"

* One timed decision each way, each from CLK at the slice pin. The input stands overdrive_mv on the
* other side of the trip, so that the first decision goes the other way. It then steps beyond the
* target by the memory's share, so that the second decision sees trip + or - overdrive_mv.
let target = trip_low + $overdrive
let start_level = trip - $overdrive
let step_level = target + memory_rise_low / (1 - memory_rise_low) * (target - start_level)
let step = step_level - start_level
alter vfirst dc=$&start_level
alter estep gain=$&step
tran 5p 8n
meas tran rise_time trig v(clk) val=$half rise=2 targ v(q) val=$half rise=1 td=5n
let rise_ns = rise_time * 1e9
destroy all
let target = trip_high - $overdrive
let start_level = trip + $overdrive
let step_level = target - memory_fall_low / (1 - memory_fall_low) * (start_level - target)
let step = step_level - start_level
alter vfirst dc=$&start_level
alter estep gain=$&step
tran 5p 8n
meas tran fall_time trig v(clk) val=$half rise=2 targ v(q) val=$half fall=1 td=5n
let fall_ns = fall_time * 1e9
let resolve_ns = max(rise_ns, fall_ns)
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "resolve_ns = $&resolve_ns"
.endc
.end
