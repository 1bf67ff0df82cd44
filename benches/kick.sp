listune kick response over the tuning codes
.include $ROOT/design/coils.spice
.include $ROOT/design/listune.spice

.param code=0
.param bit0={floor(code/1) - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}

* Supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 50u

* Source and load, no RF
rsrc rfin 0 50
cpad rfin 0 100f
rload rfout 0 50

* Current doublet into the M1 gate, no net charge
ikick 0 xdut.sense pwl(0 0 5n 0 5.02n 100u 5.2n 100u 5.24n -100u 5.42n -100u 5.44n 0)
* Logic levels through kit buffers
vcode0 code0 0 {vdd*bit0}
vcode1 code1 0 {vdd*bit1}
vcode2 code2 0 {vdd*bit2}
vcode3 code3 0 {vdd*bit3}
vlow low 0 0
xbuf0 b0 code0 vdd vss sg13g2_buf_2
xbuf1 b1 code1 vdd vss sg13g2_buf_2
xbuf2 b2 code2 vdd vss sg13g2_buf_2
xbuf3 b3 code3 vdd vss sg13g2_buf_2
xbufc clk low vdd vss sg13g2_buf_2
xbufa sample_a low vdd vss sg13g2_buf_2
xbufb sample_b low vdd vss sg13g2_buf_2
xbufs swap low vdd vss sg13g2_buf_2
xbuff fast low vdd vss sg13g2_buf_2
xbufd decbuf dec vdd vss sg13g2_buf_2

.save v(rfout)
xdut rfin rfout vdd vss ibias clk b0 b1 b2 b3 sample_a sample_b swap fast dec listune

.control
set wr_singlescale
set wr_vecnames
foreach ci 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $ci
  reset

  * Kick at 5 ns and record 35 ns
  tran 10p 40n 0 10p
  let v_rfout = v(rfout)
  wrdata kick_{$ci}.txt v_rfout

end
.endc
.end
