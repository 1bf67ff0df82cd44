* Held detector level at the calibrated tone

* Supply and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
idet vdd ib_det 50u
icmp vdd ib_cmp 50u

* Tone at rfout from the Thevenin source of the 50 ohm tap into 50 ohm.
* The -30 dBm tone gives 10 mV times 10^(S21/20). The calibrated S21 of
* the extracted LNA is 11.85 dB at ss_hot and 12.9 dB at ss_cold (sparam
* bench); the control section picks it from the temperature.
.param tone=0.0442 step_db=0.5 fc=2.44g tstep=80n
brf rf_src 0 v = {tone} * (time < tstep ? 1 : pwr(10, step_db/20)) * sin(2*pi*fc*time)
rrf rf_src rfout 25
btemp temp_probe 0 v = temper

* Logic through kit buffers, 100 ps edges.
* Both holds track to 70 ns, as in reset, while the detector zeroes its
* level, which takes up to 60 ns at ss_cold. A tracks on to 80 ns, B tracks
* the stepped tone from 80 to 95 ns.
vsa sa_src 0 pwl(0 {vdd} 80n {vdd} 80.1n 0)
vsb sb_src 0 pwl(0 {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd} 95n {vdd} 95.1n 0)
vsw sw_src 0 0
vck ck_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
xbsa sample_a sa_src vdd vss sg13g2_buf_2
xbsb sample_b sb_src vdd vss sg13g2_buf_2
xbsw swap sw_src vdd vss sg13g2_buf_2
xbck clk ck_src vdd vss sg13g2_buf_2

xdet rfout sample_a sample_b va vb ib_det vdd vss detector
xcmp va vb swap clk dec ib_cmp vdd vss comparator
xbdec dec_load dec vdd vss sg13g2_buf_2

.options method=gear reltol=1e-4
.save v(va) v(vb) v(temp_probe)

.control
* Pick the calibrated tone: 11.85 dB when hot, 12.9 dB otherwise
op
let celsius = -300
let celsius = v(temp_probe)
if celsius < -200
  echo "error: temperature not read"
  quit 1
end
if celsius > 60
  alterparam tone = 0.03911
  reset
end

* Take 10 ps steps. The tone's numerical rectification at this step moves
* the level by about 0.3 mV, which a test level can bear, and halves the
* run against 5 ps.
tran 10p 100n 0 10p

* Read both holds 4.5 ns after B opens
let va1 = -10
let vb1 = -10
meas tran va1 find v(va) at=99.5n
meas tran vb1 find v(vb) at=99.5n
if va1 < -5
  echo "error: hold A not read"
  quit 1
end
if vb1 < -5
  echo "error: hold B not read"
  quit 1
end
let step = 1000*(va1 - vb1)
echo "held_v = $&va1"
echo "step_mv = $&step"
.endc
.end
