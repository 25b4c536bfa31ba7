* logic side of a macro bench: VDDD supply, clock driver, tie cells, THERM loads
vvddd VDDD 0 {vddd}

* clock through two kit inverters on VDDD, edges of a real gate
vclk clk_source 0 pulse(0 {vddd} {period/2} 50p 50p {period/2-50p} {period})
xclk_inv1 clk_mid clk_source VDDD 0 sg13g2_inv_2
xclk_inv2 CLK clk_mid VDDD 0 sg13g2_inv_4

* static codes from tie cells
xtie_hi code_hi VDDD 0 sg13g2_tiehi
xtie_lo code_lo VDDD 0 sg13g2_tielo

* THERM loads
* Each bit drives one kit inverter, the load of the logic's capture latch, whose D input is one
* inverter of about this size. The latches themselves held a ninth of the devices of a macro bench
* and nothing read their outputs.
xload0 load0 THERM0 VDDD 0 sg13g2_inv_1
xload1 load1 THERM1 VDDD 0 sg13g2_inv_1
xload2 load2 THERM2 VDDD 0 sg13g2_inv_1
xload3 load3 THERM3 VDDD 0 sg13g2_inv_1
xload4 load4 THERM4 VDDD 0 sg13g2_inv_1
xload5 load5 THERM5 VDDD 0 sg13g2_inv_1
xload6 load6 THERM6 VDDD 0 sg13g2_inv_1
