* Logic held at the code under test, clock stopped
* Both holds track, as in reset, so the detector's trim gate and the holds
* have a DC path. With the holds open the operating point failed at ss_cold
* and fell back to a transient one with the LNA unbiased.
vcode0 code0_l 0 {vdd*bit0}
vcode1 code1_l 0 {vdd*bit1}
vcode2 code2_l 0 {vdd*bit2}
vcode3 code3_l 0 {vdd*bit3}
vclk clk_l 0 0
vrst rst_l 0 0
vsample_a sample_a_l 0 {vdd}
vsample_b sample_b_l 0 {vdd}
vswap swap_l 0 0
vfast fast_l 0 0
vdone done_l 0 0
