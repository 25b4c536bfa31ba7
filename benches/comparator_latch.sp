* rhotrim comparator core alone: decision time with overdrive_mv beyond its own trip points

* supply and reference
vdda vdda 0 {vdd}
vssa vssa 0 0
vref vref 0 0.2

* Bias currents. VREF is copied across 50 units of rppd 4u x 2u, the size of R_set in the reference
* drive, so the current follows I_L over corners. It feeds the NT diode with the 38/32 ratio of the
* reference drive's mirrors, and PF is mirrored from NT by the same kit devices as there.
vset vref_copy 0 0.2
vsense vref_copy rset_top 0
xrset1 rset_top rset1 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset2 rset1 rset2 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset3 rset2 rset3 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset4 rset3 rset4 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset5 rset4 rset5 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset6 rset5 rset6 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset7 rset6 rset7 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset8 rset7 rset8 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset9 rset8 rset9 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset10 rset9 rset10 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset11 rset10 rset11 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset12 rset11 rset12 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset13 rset12 rset13 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset14 rset13 rset14 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset15 rset14 rset15 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset16 rset15 rset16 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset17 rset16 rset17 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset18 rset17 rset18 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset19 rset18 rset19 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset20 rset19 rset20 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset21 rset20 rset21 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset22 rset21 rset22 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset23 rset22 rset23 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset24 rset23 rset24 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset25 rset24 rset25 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset26 rset25 rset26 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset27 rset26 rset27 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset28 rset27 rset28 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset29 rset28 rset29 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset30 rset29 rset30 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset31 rset30 rset31 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset32 rset31 rset32 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset33 rset32 rset33 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset34 rset33 rset34 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset35 rset34 rset35 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset36 rset35 rset36 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset37 rset36 rset37 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset38 rset37 rset38 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset39 rset38 rset39 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset40 rset39 rset40 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset41 rset40 rset41 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset42 rset41 rset42 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset43 rset42 rset43 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset44 rset43 rset44 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset45 rset44 rset45 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset46 rset45 rset46 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset47 rset46 rset47 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset48 rset47 rset48 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset49 rset48 rset49 vssa rppd w=4e-6 l=2e-6 m=1 b=0
xrset50 rset49 0 vssa rppd w=4e-6 l=2e-6 m=1 b=0
bnt vdda nt i=i(vsense)*38/32
xdiode_nt nt nt vssa vssa sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xmirror_pf pf nt vssa vssa sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xdiode_pf pf pf vdda vdda sg13_lv_pmos w=28u l=0.5u ng=7 m=1

* Well level from a replica follower with its well on its source, as in the macro, on the trim string
xreplica_source replica pf vdda vdda sg13_lv_pmos w=16u l=0.5u ng=4 m=1
xreplica vssa vref replica replica sg13_lv_pmos w=16u l=0.5u ng=4 m=1
vcentre replica f8 0
xstring0 f1 f0 vssa rhigh w=1e-6 l=0.6e-6 m=1 b=0
xstring1 f2 f1 vssa rhigh w=1e-6 l=0.6e-6 m=1 b=0
xstring2 f3 f2 vssa rhigh w=1e-6 l=0.6e-6 m=1 b=0
xstring3 f4 f3 vssa rhigh w=1e-6 l=0.6e-6 m=1 b=0
xstring4 f5 f4 vssa rhigh w=1e-6 l=0.6e-6 m=1 b=0
xstring5 f6 f5 vssa rhigh w=1e-6 l=0.6e-6 m=1 b=0
xstring6 f7 f6 vssa rhigh w=1e-6 l=0.6e-6 m=1 b=0
xstring7 f8 f7 vssa rhigh w=1e-6 l=0.6e-6 m=1 b=0
xstring8 f9 f8 vssa rhigh w=1e-6 l=0.6e-6 m=1 b=0
xstring9 f10 f9 vssa rhigh w=1e-6 l=0.6e-6 m=1 b=0
xstring10 f11 f10 vssa rhigh w=1e-6 l=0.6e-6 m=1 b=0
xstring11 f12 f11 vssa rhigh w=1e-6 l=0.6e-6 m=1 b=0
xstring12 f13 f12 vssa rhigh w=1e-6 l=0.6e-6 m=1 b=0
xstring13 f14 f13 vssa rhigh w=1e-6 l=0.6e-6 m=1 b=0
xstring14 f15 f14 vssa rhigh w=1e-6 l=0.6e-6 m=1 b=0
xstring15 f16 f15 vssa rhigh w=1e-6 l=0.6e-6 m=1 b=0

* codes: fine 8 selects F8, the string centre
vhigh high 0 {vdd}
vlow low 0 0

* Clock through two kit inverters, 50 ps edges at the source, first rising edge at 0.5 ns
vclk clk_source 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 5n)
xclk1 clk_bar clk_source vdda vssa sg13g2_inv_1
xclk2 clk clk_bar vdda vssa sg13g2_inv_4

* Input and reference through rppd 1u x 11u, about 3 kOhm like the ladder and coarse mux in front of
* a slice. The input's first level holds from the operating point through the first decision, and a
* step with a 100 ps edge follows just after the first falling clock edge. The control block alters
* the level and the step between runs, so that the deck is parsed only once.
vfirst inp_first 0 0.2
vunit unit 0 pwl(0 0 3.1n 0 3.2n 1)
estep inp_source inp_first unit 0 0
xrin inp_source inp vssa rppd w=1e-6 l=11e-6 m=1 b=0
xrref vref ref vssa rppd w=1e-6 l=11e-6 m=1 b=0

xdut vdda vssa inp ref pf nt clk low low low high high high high low
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 q qb comparator
xload_q q_buffered q vdda vssa sg13g2_buf_1
xload_qb qb_buffered qb vdda vssa sg13g2_buf_1

* overdrive as a node, so that the control block can read the parameter
vod od 0 {overdrive_mv*1e-3}

.control
set noaskquit
save v(q) v(qb) v(clk) v(inp) v(vdda) v(od)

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
let above_ns = 0
let below_ns = 0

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

* One timed decision each way, each from CLK at the comparator pin to the first of Q and QB. The
* input stands overdrive_mv on the other side of the trip, so that the first decision goes the other
* way. It then steps beyond the target by the memory's share, so that the second decision sees trip
* + or - overdrive_mv.
let target = trip_low + $overdrive
let start_level = trip - $overdrive
let step_level = target + memory_rise_low / (1 - memory_rise_low) * (target - start_level)
let step = step_level - start_level
alter vfirst dc=$&start_level
alter estep gain=$&step
tran 5p 8n
meas tran q_rise trig v(clk) val=$half rise=2 targ v(q) val=$half rise=1 td=5n
meas tran qb_fall trig v(clk) val=$half rise=2 targ v(qb) val=$half fall=1 td=5n
let above_ns = min(q_rise, qb_fall) * 1e9
destroy all
let target = trip_high - $overdrive
let start_level = trip + $overdrive
let step_level = target - memory_fall_low / (1 - memory_fall_low) * (start_level - target)
let step = step_level - start_level
alter vfirst dc=$&start_level
alter estep gain=$&step
tran 5p 8n
meas tran q_fall trig v(clk) val=$half rise=2 targ v(q) val=$half fall=1 td=5n
meas tran qb_rise trig v(clk) val=$half rise=2 targ v(qb) val=$half rise=1 td=5n
let below_ns = min(q_fall, qb_rise) * 1e9
let resolve_ns = max(above_ns, below_ns)
echo "below_ns = $&below_ns"
echo "above_ns = $&above_ns"
echo "resolve_ns = $&resolve_ns"
.endc
.end
