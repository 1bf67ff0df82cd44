listune noise figure over the tuning codes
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

* Source and load, both noiseless, so the output noise is the amplifier's own
vin emf 0 dc 0 ac 1
rsrc emf rfin 50 noisy=0
cpad rfin 0 100f
rload rfout 0 50 noisy=0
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

  * Take the gain from the EMF
  ac lin 1 2.44G 2.44G
  let s21 = 2*v(rfout)
  wrdata gain_{$ci}.txt s21

  * Take the noise and every contribution
  noise v(rfout) vin lin 1 2.44G 2.44G 1
  setplot noise1
  let sv_in = inoise_spectrum^2
  let out_total = onoise_spectrum^2
  wrdata noise_{$ci}.txt sv_in out_total
  print all > parts_{$ci}.txt

  * Drop the plots, so the next code writes noise1 again
  destroy all

end
.endc
.end
