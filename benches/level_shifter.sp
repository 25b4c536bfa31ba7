* rhotrim level shifter: state at power-up in either supply order, and the clock edge delays

* Four shifters, each with its input held low by a kit inverter on its own VDDD, as the logic holds
* EN and the gated clock in reset. The supplies come up 200 ns apart, in 1 us or in 10 ns.
vdda_first_slow a_slow 0 pwl(0 0 100n 0 1.1u {vdd})
vddd_second_slow d_slow 0 pwl(0 0 1.3u 0 2.3u {vddd})
vddd_first_slow e_slow 0 pwl(0 0 100n 0 1.1u {vddd})
vdda_second_slow b_slow 0 pwl(0 0 1.3u 0 2.3u {vdd})
vdda_first_fast a_fast 0 pwl(0 0 100n 0 110n {vdd})
vddd_second_fast d_fast 0 pwl(0 0 310n 0 320n {vddd})
vddd_first_fast e_fast 0 pwl(0 0 100n 0 110n {vddd})
vdda_second_fast b_fast 0 pwl(0 0 310n 0 320n {vdd})

xhold1 in1 d_slow d_slow 0 sg13g2_inv_1
xhold2 in2 e_slow e_slow 0 sg13g2_inv_1
xhold3 in3 d_fast d_fast 0 sg13g2_inv_1
xhold4 in4 e_fast e_fast 0 sg13g2_inv_1
xanalog_first_slow a_slow d_slow 0 in1 out1 outb1 level_shifter
xlogic_first_slow b_slow e_slow 0 in2 out2 outb2 level_shifter
xanalog_first_fast a_fast d_fast 0 in3 out3 outb3 level_shifter
xlogic_first_fast b_fast e_fast 0 in4 out4 outb4 level_shifter

* clock at 400 MHz through kit inverters on VDDD into the clock buffer's load
vanalog analog 0 {vdd}
vlogic logic 0 {vddd}
vclk clk_source 0 pulse(0 {vddd} 2.5u 50p 50p 1.2n 2.5n)
xclk1 clk_mid clk_source logic 0 sg13g2_inv_2
xclk2 clk clk_mid logic 0 sg13g2_inv_2
xclock analog logic 0 clk clock_shifted clock_shifted_b level_shifter
xbuffer clock_int clock_shifted analog 0 sg13g2_buf_4
cclock clock_int 0 40f

.csparam half_analog={vdd/2}
.csparam half_logic={vddd/2}

.control
set noaskquit
save v(out1) v(out2) v(out3) v(out4) v(outb1) v(outb2) v(outb3) v(outb4) v(clk) v(clock_shifted)
tran 20p 2.52u 0 0.5n

* With only the first supply up, and again with both, every output must be low and its
* complement high. The slow pair is read at 1.2 us and 2.4 us, the fast pair at 250 ns and 2.4 us.
let start_wrong = 0
foreach output out1 out2
  meas tran first find v($output) at=1.2u
  meas tran both find v($output) at=2.4u
  if first > $&half_analog * 0.2
    let start_wrong = start_wrong + 1
  end
  if both > $&half_analog * 0.2
    let start_wrong = start_wrong + 1
  end
end
foreach output out3 out4
  meas tran first find v($output) at=250n
  meas tran both find v($output) at=2.4u
  if first > $&half_analog * 0.2
    let start_wrong = start_wrong + 1
  end
  if both > $&half_analog * 0.2
    let start_wrong = start_wrong + 1
  end
end
foreach output outb1 outb2 outb3 outb4
  meas tran complement find v($output) at=2.4u
  if complement < $&half_analog * 1.8
    let start_wrong = start_wrong + 1
  end
end
echo "start_wrong = $&start_wrong"

* delays of the third clock edges from half VDDD at the input to half VDDA at the output
meas tran rise trig v(clk) val=$&half_logic rise=3 targ v(clock_shifted) val=$&half_analog rise=3
meas tran fall trig v(clk) val=$&half_logic fall=3 targ v(clock_shifted) val=$&half_analog fall=3
let rise_ps = 1e12 * rise
let fall_ps = 1e12 * fall
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
.endc
.end
