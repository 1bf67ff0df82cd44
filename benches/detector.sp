* Detector hold step, settling and droop

* Supply and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
idet vdd ib_det 50u
icmp vdd ib_cmp 50u

* Tone at rfout: Thevenin source of the 50 ohm tap into 50 ohm.
* The amplitude rises by step_db when hold B starts to track.
.param tone=0.06 step_db=0.5 fc=2.44g tstep=40n
brf rf_src 0 v = {tone} * (time < tstep ? 1 : pwr(10, step_db/20)) * sin(2*pi*fc*time)
rrf rf_src rfout 25

* Logic through kit buffers, 100 ps edges.
* Both holds take the first level up to 20 ns, as after an earlier code
* of equal gain. A tracks on to 40 ns, B tracks the stepped tone from
* 40 to 60 ns, then both hold while swap toggles at 70 + 40k and 80 + 40k ns.
vsa sa_src 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
vsb sb_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0)
vsw sw_src 0 pulse(0 {vdd} 70n 100p 100p 9.9n 40n)
vck ck_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
xbsa sample_a sa_src vdd vss sg13g2_buf_2
xbsb sample_b sb_src vdd vss sg13g2_buf_2
xbsw swap sw_src vdd vss sg13g2_buf_2
xbck clk ck_src vdd vss sg13g2_buf_2

xdet rfout sample_a sample_b va vb ib_det vdd vss detector
xcmp va vb swap clk dec ib_cmp vdd vss comparator
xbdec dec_load dec vdd vss sg13g2_buf_2

.options method=gear reltol=1e-4
.save v(va) v(vb) v(dec) i(vsup)

.control
* Cap the step at 5 ps. Coarser steps rectify the tone numerically, and
* the detector output then wanders by about 0.3 mV with the clock edges.
tran 5p 660n 0 5p

* Read the held difference 4.5 ns after B opens and 590 ns later,
* both at the same clock and swap phase
let va1 = -10
let vb1 = -10
let va2 = -10
let vb2 = -10
meas tran va1 find v(va) at=64.5n
meas tran vb1 find v(vb) at=64.5n
meas tran va2 find v(va) at=654.5n
meas tran vb2 find v(vb) at=654.5n
if va1 < -5
  echo "error: hold A not read"
  quit 1
end
if vb1 < -5
  echo "error: hold B not read"
  quit 1
end
if va2 < -5
  echo "error: hold A not read at the end"
  quit 1
end
if vb2 < -5
  echo "error: hold B not read at the end"
  quit 1
end
let step = 1000*(va1 - vb1)
let droop = 1000*abs((va2 - vb2) - (va1 - vb1))

* Work on the difference of the holds, because the latch kicks both alike
let dab = v(va) - v(vb)

* Take the ripple while A tracks a settled tone, clear of the latch kicks
let ripple = -10
meas tran ripple pp dab from=31.5n to=34.9n
if ripple < -5
  echo "error: ripple not read"
  quit 1
end
let ripple_mv = 1000*ripple

* Find the last one-period average outside 1 % of the final level.
* Skip the 1.5 ns after each clock edge: the latch kick decays there on
* the tracking hold and stays on the open one, and holds only ever open
* on a rising edge, where every hold takes the same kick.
let period = 1/2.44g
let tend = 59.9n
let tlastwin = tend - period
let mfinal = -10
meas tran mfinal avg dab from=$&tlastwin to=$&tend
if mfinal < -5
  echo "error: hold B not read"
  quit 1
end
let band = 0.01*abs(va1 - vb1)
let tlast = 40n
let t1 = 40n
while t1 < tend - period
  let t2 = t1 + period
  let mwin = -10
  meas tran mwin avg dab from=$&t1 to=$&t2
  if mwin < -5
    echo "error: settling window at $&t1 not read"
    quit 1
  end
  let phase = t1 - 5n*floor(t1/5n)
  if phase > 1.5n
    if abs(mwin - mfinal) > band
      let tlast = t2
    end
  end
  let t1 = t2
end
let settle = 1e9*(tlast - 40n)

* Show the first two decisions and the supply current, for reading only
meas tran d1 find v(dec) at=69.8n
meas tran d2 find v(dec) at=79.8n
meas tran idd avg i(vsup) from=20n to=60n
let imua = -1e6*idd
echo "decisions after hold B opens, swap 0 then 1: $&d1 $&d2"
echo "supply current while tracking: $&imua uA"

echo "step_mv = $&step"
echo "ripple_mv = $&ripple_mv"
echo "settle_ns = $&settle"
echo "droop_mv = $&droop"
.endc
.end
