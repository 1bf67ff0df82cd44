listune S-parameters over the tuning codes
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

* Ports, with the pad and ESD load on rfin (estimated)
.param pad_cap=100f
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
cpad rfin 0 {pad_cap}
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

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

xdut rfin rfout vdd vss ibias clk b0 b1 b2 b3 sample_a sample_b swap fast dec listune

.control
set wr_singlescale
set wr_vecnames
foreach ci 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $ci
  reset

  * Sweep the stability band, placed so a point falls on 20 GHz
  sp dec 40 94.6302e6 20G
  wrdata sp_{$ci}.txt S_1_1 S_2_1 S_1_2 S_2_2

  * Take the band centre
  sp lin 1 2.44G 2.44G
  wrdata sp244_{$ci}.txt S_1_1 S_2_1 S_1_2 S_2_2

  * Take the current ratio of the transformer
  ac lin 1 2.44G 2.44G
  let beta = i(l.xdut.xfmr.l1)/i(l.xdut.xfmr.l2)
  wrdata beta_{$ci}.txt beta

end
.endc
.end
