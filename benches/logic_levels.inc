* Logic levels and kit buffers

* Bits of the tuning code, set by alterparam code
.param code=0
.param bit0={floor(code/1) - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}

* Logic outputs into the analog blocks through kit buffers
xb0 b0 code0_l vdd vss sg13g2_buf_2
xb1 b1 code1_l vdd vss sg13g2_buf_2
xb2 b2 code2_l vdd vss sg13g2_buf_2
xb3 b3 code3_l vdd vss sg13g2_buf_2
xbsa sample_a sample_a_l vdd vss sg13g2_buf_2
xbsb sample_b sample_b_l vdd vss sg13g2_buf_2
xbsw swap swap_l vdd vss sg13g2_buf_2
xbf fast fast_l vdd vss sg13g2_buf_2
xbd done done_l vdd vss sg13g2_buf_2

* Clock and reset through kit buffers
xbclk clk clk_l vdd vss sg13g2_buf_2
xbrst rst_n rst_l vdd vss sg13g2_buf_2

* Comparator output loaded by the logic's input buffer
xbdec dec_load dec vdd vss sg13g2_buf_2
