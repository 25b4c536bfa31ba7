* rhotrim noise bench: input-referred comparator noise of one slice, an estimate from .noise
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

* Clock held low through the kit inverters, so the StrongARM is in precharge
vclk clk_source 0 0
xclk1 clk_bar clk_source vdda vssa sg13g2_inv_1
xclk2 clk clk_bar vdda vssa sg13g2_inv_4

* Input at VREF through 1 kOhm. The source resistor belongs to the bench and is kept silent.
vin vin_source 0 dc 0.2 ac 1
rin vin_source vin 1k noisy=0

* cal switches open, both midpoint inputs on the nominal tap
xslice vdda vssa vddd vin low low low low l6 l7 l8 l9 l10 l11 vref l13 l14 l15 l16 l17 l18 vref vref
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ low high high low low low low high pf nt clk q slice
xload q_buffered q vdda vssa sg13g2_buf_1

* StrongARM at the start of evaluation. CLK is high, so the tail is on and the precharge is off,
* and both outputs are held at VDDA by 0 V sources, as they are before regeneration. The
* differential current into the holds is the latch's noise, read as a voltage through 1 kOhm
* transresistors. The inputs sit at the preamp output common mode, which the control block sets.
vlatch_p latch_inp 0 dc 0.8 ac 1
vlatch_n latch_inn 0 dc 0.8
vhold_p vdda held_p 0
vhold_n vdda held_n 0
xheld vdda vssa vdda latch_inp latch_inn held_p held_n strongarm
hsense_p sense_p 0 vhold_p 1k
hsense_n sense_n 0 vhold_n 1k

* StrongARM with a real clock edge and the SR latch load, for the integration time
vclk_edge edge_source 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 5n)
xedge1 edge_bar edge_source vdda vssa sg13g2_inv_1
xedge2 edge edge_bar vdda vssa sg13g2_inv_4
xtimed vdda vssa edge latch_inp latch_inn timed_p timed_n strongarm
xtimed_hold vdda vssa timed_n timed_p timed_q timed_qb srlatch

* threshold of a regeneration PMOS, read from the model at its own operating point
xthreshold vtp vtp vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1
ithreshold vtp vssa 1u

.control
set noaskquit

* Values are carried between plots as shell variables, because a new analysis starts a new plot.
* Each noise run leaves its spectra in the first of its two plots (noise1, noise3).

* operating point and preamp output common mode
op
let common = (v(xslice.xcore.pre_p) + v(xslice.xcore.pre_n)) / 2
let threshold = @n.xthreshold.nsg13_lv_pmos[vth]
let level = v(vdda) - threshold
let half = 0.5 * v(vdda)
set common = $&common
set threshold = $&threshold
set level = $&level
set half = $&half
alter vlatch_p dc = $common
alter vlatch_n dc = $common
echo "preamp_cm_v = $common"
echo "vtp_v = $threshold"

* integration time: the clock edge to the output common mode falling by one PMOS threshold
tran 2p 2n
let outputs = (v(timed_p) + v(timed_n)) / 2
meas tran tint trig v(edge) val=$half rise=1 targ outputs val=$level fall=1
set tint = $&tint
let tint_ps = tint * 1e12
echo "tint_ps = $&tint_ps"

* front end: followers, reference path and preamp, StrongARM in precharge
noise v(xslice.xcore.pre_p, xslice.xcore.pre_n) vin dec 20 1k 100G 1
setplot noise1
let gain = onoise_spectrum[0] / inoise_spectrum[0]
set gain = $&gain
echo "preamp_gain = $gain"
setplot noise2
let frontend_mv = 1000 * onoise_total / $gain
set frontend_mv = $&frontend_mv
echo "frontend_mv = $frontend_mv"
print all > noise_totals.txt

* latch share, sinc-weighted over the integration time, referred to the slice input
noise v(sense_p, sense_n) vlatch_p dec 50 1k 100G 1
setplot noise3
let x = pi * frequency * $tint
let window = (sin(x) / x)^2
let density = inoise_spectrum^2 * window
let area = integ(density)
let latch_input_mv = 1000 * sqrt(area[length(area) - 1])
let latch_mv = latch_input_mv / $gain
let input_mv = sqrt($frontend_mv^2 + latch_mv^2)
echo "latch_input_mv = $&latch_input_mv"
echo "latch_mv = $&latch_mv"
echo "input_mv = $&input_mv"
echo "input_mv is an estimate from .noise, since ngspice has no periodic noise analysis"
.endc
.end
