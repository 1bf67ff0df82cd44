* cal_fsm d_cosim hookup check

.include $ROOT/benches/logic_levels.inc

* Supply
vsup vdd 0 {vdd}
vss vss 0 0

* Clock, reset and comparator answer through kit buffers
vclk clk_l 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
vrst rst_l 0 pwl(0 0 25n 0 25.1n {vdd})
edec dec_src 0 pattern 0 {vdd}
xdec dec dec_src vdd vss sg13g2_buf_2

* Comparator answers, one line a code from the rising edge at 52 ns, where
* the search starts two cycles after the release.
* Each line gives d1 (clk low in compare) then d2 (clk low in compare swapped).
* The answer is "new is smaller" (0, 1) except codes 4 and 10, which win (1, 0),
* code 12, whose decisions disagree (1, 1), and code 13, a tie (0, 0), so code 10 is chosen.
vpattern pattern 0 pwl(0 0
+ 77.4n 0 77.5n 0 87.4n 0 87.5n 1
+ 117.4n 1 117.5n 0 127.4n 0 127.5n 1
+ 157.4n 1 157.5n 0 167.4n 0 167.5n 1
+ 197.4n 1 197.5n 0 207.4n 0 207.5n 1
+ 237.4n 1 237.5n 1 247.4n 1 247.5n 0
+ 277.4n 0 277.5n 0 287.4n 0 287.5n 1
+ 317.4n 1 317.5n 0 327.4n 0 327.5n 1
+ 357.4n 1 357.5n 0 367.4n 0 367.5n 1
+ 397.4n 1 397.5n 0 407.4n 0 407.5n 1
+ 437.4n 1 437.5n 0 447.4n 0 447.5n 1
+ 477.4n 1 477.5n 1 487.4n 1 487.5n 0
+ 517.4n 0 517.5n 0 527.4n 0 527.5n 1
+ 557.4n 1 557.5n 1 567.4n 1 567.5n 1
+ 597.4n 1 597.5n 0 607.4n 0 607.5n 0
+ 637.4n 0 637.5n 0 647.4n 0 647.5n 1
+ 677.4n 1 677.5n 0 687.4n 0 687.5n 1)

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

* Estimated loads of the analog inputs
cl3 b3 0 20f
cl2 b2 0 20f
cl1 b1 0 20f
cl0 b0 0 20f
clsa sample_a 0 20f
clsb sample_b 0 20f
clsw swap 0 20f
clf fast 0 20f
cld done 0 20f

.save v(vdd) v(clk) v(rst_n) v(dec) v(b3) v(b2) v(b1) v(b0)
+ v(sample_a) v(sample_b) v(swap) v(fast) v(done)

.control
tran 20p 760n

* Time reset release and done at half supply
* A done that never rises fails the measure, and the figure built on it
* then voids the run.
let half = v(vdd)[0] / 2
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
let done_ns = (t_done - t_release) * 1e9

* Read the applied code at the end of the run
let last = length(time) - 1
let chosen_code = 8 * (v(b3)[last] gt half) + 4 * (v(b2)[last] gt half)
let chosen_code = chosen_code + 2 * (v(b1)[last] gt half) + (v(b0)[last] gt half)

echo "chosen_code = $&chosen_code"
echo "done_ns = $&done_ns"
.endc

.end
