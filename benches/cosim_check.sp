* cal_fsm d_cosim hookup check

* Supply
vsup vdd 0 {vdd}

* Clock, reset and comparator answer through kit buffers
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
xclk clk clk_src vdd 0 sg13g2_buf_2
vrst rst_src 0 pwl(0 0 25n 0 25.1n {vdd})
xrst rst_n rst_src vdd 0 sg13g2_buf_2
edec dec_src 0 pattern 0 {vdd}
xdec dec dec_src vdd 0 sg13g2_buf_2

* Comparator answers, one line a code from the first rising edge at 32 ns.
* Each line gives d1 (clk low in compare) then d2 (clk low in compare swapped).
* The answer is "new is smaller" (0, 1) except codes 4 and 10, which win (1, 0),
* code 12, whose decisions disagree (1, 1), and code 13, a tie (0, 0), so code 10 is chosen.
vpattern pattern 0 pwl(0 0
+ 57.4n 0 57.5n 0 67.4n 0 67.5n 1
+ 97.4n 1 97.5n 0 107.4n 0 107.5n 1
+ 137.4n 1 137.5n 0 147.4n 0 147.5n 1
+ 177.4n 1 177.5n 0 187.4n 0 187.5n 1
+ 217.4n 1 217.5n 1 227.4n 1 227.5n 0
+ 257.4n 0 257.5n 0 267.4n 0 267.5n 1
+ 297.4n 1 297.5n 0 307.4n 0 307.5n 1
+ 337.4n 1 337.5n 0 347.4n 0 347.5n 1
+ 377.4n 1 377.5n 0 387.4n 0 387.5n 1
+ 417.4n 1 417.5n 0 427.4n 0 427.5n 1
+ 457.4n 1 457.5n 1 467.4n 1 467.5n 0
+ 497.4n 0 497.5n 0 507.4n 0 507.5n 1
+ 537.4n 1 537.5n 1 547.4n 1 547.5n 1
+ 577.4n 1 577.5n 0 587.4n 0 587.5n 0
+ 617.4n 0 617.5n 0 627.4n 0 627.5n 1
+ 657.4n 1 657.5n 0 667.4n 0 667.5n 1)

* Logic inputs, first node on the most significant bit of digital_in.
* Both thresholds sit at half supply because a band between them is passed on
* as unknown, and Icarus takes 0 to x to 1 on clk as two rising edges.
ain [clk rst_n dec] [clk_d rst_n_d dec_d] to_logic
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)

* Calibration logic in Icarus
acal [clk_d rst_n_d dec_d]
+ [code3_d code2_d code1_d code0_d sample_a_d sample_b_d swap_d fast_d done_d] cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_fsm_cosim.vvp"] delay=200p

* Logic outputs, first node on the most significant bit of digital_out
aout [code3_d code2_d code1_d code0_d sample_a_d sample_b_d swap_d fast_d done_d]
+ [code3_l code2_l code1_l code0_l sample_a_l sample_b_l swap_l fast_l done_l] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)

* Output buffers
xb3 code3 code3_l vdd 0 sg13g2_buf_2
xb2 code2 code2_l vdd 0 sg13g2_buf_2
xb1 code1 code1_l vdd 0 sg13g2_buf_2
xb0 code0 code0_l vdd 0 sg13g2_buf_2
xbsa sample_a sample_a_l vdd 0 sg13g2_buf_2
xbsb sample_b sample_b_l vdd 0 sg13g2_buf_2
xbsw swap swap_l vdd 0 sg13g2_buf_2
xbf fast fast_l vdd 0 sg13g2_buf_2
xbd done done_l vdd 0 sg13g2_buf_2

* Estimated loads of the analog inputs
cl3 code3 0 20f
cl2 code2 0 20f
cl1 code1 0 20f
cl0 code0 0 20f
clsa sample_a 0 20f
clsb sample_b 0 20f
clsw swap 0 20f
clf fast 0 20f
cld done 0 20f

.save v(vdd) v(clk) v(rst_n) v(dec) v(code3) v(code2) v(code1) v(code0)
+ v(sample_a) v(sample_b) v(swap) v(fast) v(done)

.control
tran 20p 720n

* Time reset release and done at half supply
let half = v(vdd)[0] / 2
let t_release = vecmin(time + (v(rst_n) lt half))
let t_done = vecmin(time + (v(done) lt half))

* Read the applied code at the end of the run
let last = length(time) - 1
let chosen_code = 8 * (v(code3)[last] gt half) + 4 * (v(code2)[last] gt half)
let chosen_code = chosen_code + 2 * (v(code1)[last] gt half) + (v(code0)[last] gt half)

echo "chosen_code = $&chosen_code"
if t_done lt 1
  let done_ns = (t_done - t_release) * 1e9
  echo "done_ns = $&done_ns"
else
  echo "done never rose"
end
.endc

.end
