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

* Clock through two kit inverters, 50 ps edges at the source
vclk clk_source 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
xclk1 clk_bar clk_source vdda vssa sg13g2_inv_1
xclk2 clk clk_bar vdda vssa sg13g2_inv_4

* Input and reference through rppd 1u x 11u, about 3 kOhm like the ladder and coarse mux in front of
* a slice, with 100 ps edges at the input source. Each of the four levels is held from just after a
* falling clock edge, so each conversion sees its own.
.param first = 0.2
.param second = 0.2
.param third = 0.2
.param fourth = 0.2
vin inp_source 0 pwl(0 {first} 5.1n {first} 5.2n {second} 10.1n {second}
+ 10.2n {third} 15.1n {third} 15.2n {fourth})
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

* low, then +, -, + around the trip of each direction, each decision timed from CLK at the
* comparator pin to the first of Q and QB
let up = trip_rise + $overdrive
let down = trip_fall - $overdrive
let prime = trip_fall - 0.002
alterparam first = $&prime
alterparam second = $&up
alterparam third = $&down
alterparam fourth = $&up
reset
tran 5p 22n
meas tran q_rise trig v(clk) val=$half rise=2 targ v(q) val=$half rise=1 td=7n
meas tran qb_fall trig v(clk) val=$half rise=2 targ v(qb) val=$half fall=1 td=7n
meas tran q_fall trig v(clk) val=$half rise=3 targ v(q) val=$half fall=1 td=12n
meas tran qb_rise trig v(clk) val=$half rise=3 targ v(qb) val=$half rise=1 td=12n
meas tran q_rise_again trig v(clk) val=$half rise=4 targ v(q) val=$half rise=1 td=17n
meas tran qb_fall_again trig v(clk) val=$half rise=4 targ v(qb) val=$half fall=1 td=17n
let above = max(min(q_rise, qb_fall), min(q_rise_again, qb_fall_again))
let below = min(q_fall, qb_rise)
let worst = max(below, above)
let below_ns = below * 1e9
let above_ns = above * 1e9
let resolve_ns = worst * 1e9
echo "below_ns = $&below_ns"
echo "above_ns = $&above_ns"
echo "resolve_ns = $&resolve_ns"
.endc
.end
