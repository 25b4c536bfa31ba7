* logic side of a macro bench: VDDD supply, clock driver, THERM capture
vvddd VDDD 0 {vddd}

* the bench's clock_source through two kit inverters on VDDD, edges of a real gate
xclk_inv1 clk_mid clk_source VDDD 0 sg13g2_inv_2
xclk_inv2 CLK clk_mid VDDD 0 sg13g2_inv_4

* each THERM bit into a kit latch, transparent while CLK is low
xclk_b CLK_B CLK VDDD 0 sg13g2_inv_1
xcapture0 capture0 THERM0 CLK_B VDDD 0 sg13g2_dlhq_1
xcapture1 capture1 THERM1 CLK_B VDDD 0 sg13g2_dlhq_1
xcapture2 capture2 THERM2 CLK_B VDDD 0 sg13g2_dlhq_1
xcapture3 capture3 THERM3 CLK_B VDDD 0 sg13g2_dlhq_1
xcapture4 capture4 THERM4 CLK_B VDDD 0 sg13g2_dlhq_1
xcapture5 capture5 THERM5 CLK_B VDDD 0 sg13g2_dlhq_1
xcapture6 capture6 THERM6 CLK_B VDDD 0 sg13g2_dlhq_1
