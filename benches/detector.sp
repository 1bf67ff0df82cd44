* detector held step, ripple, settling and droop on the calibration schedule

* Supply and bias currents
vsup vdd 0 {vdd}
vgnd vss 0 0
idet vdd ib_det 50u
icmp vdd ib_cmp 50u

* Tone at rfout: Thevenin source of the 50 ohm tap into 50 ohm.
* The amplitude rises by step_db when hold B starts to track.
.param tone=0.06 step_db=0.5 fc=2.44g tstep=40n
brf rf_src 0 v = (time < tstep ? tone : tone*pwr(10, step_db/20)) * sin(2*pi*fc*time)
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

* Cap the step at 5 ps: coarser steps rectify the tone numerically,
* and the detector output then wanders by about 0.3 mV with the clock edges.
.save v(va) v(vb) v(dec) i(vsup)

.control
tran 5p 660n 0 5p

* Step: held difference right after B opens, 4.5 ns into a reset phase
meas tran va1 find v(va) at=64.5n
meas tran vb1 find v(vb) at=64.5n
let step = 1000*(va1 - vb1)

* The latch kicks both holds alike, so ripple and settling are read on
* the difference of the holds
let dab = v(va) - v(vb)

* Ripple: hold A tracking a settled tone
meas tran ripple pp dab from=30n to=39.5n
let ripple_mv = 1000*ripple

* Settling: one-period averages while B tracks, against its last period
let period = 1/2.44g
let tend = 59.9n
let tlastwin = tend - period
let mfinal = -10
meas tran mfinal avg dab from=$&tlastwin to=$&tend
let mstart = -10
meas tran mstart find dab at=40n
let band = 0.01*abs(mstart - mfinal)
let tlast = 40n
let t1 = 40n
while t1 < tend - period
  let t2 = t1 + period
  let mwin = -10
  meas tran mwin avg dab from=$&t1 to=$&t2
  if mwin < -5
    echo "error: settling window at $&t1 failed"
    quit 1
  end
  if abs(mwin - mfinal) > band
    let tlast = t2
  end
  let t1 = t2
end
let settle = 1e9*(tlast - 40n)

* Droop: held difference 590 ns later, same clock and swap phase
meas tran va2 find v(va) at=654.5n
meas tran vb2 find v(vb) at=654.5n
let droop = 1000*abs((va2 - vb2) - (va1 - vb1))

* Decisions in the first compare cycles, shown for reading only
meas tran d1 find v(dec) at=69.8n
meas tran d2 find v(dec) at=79.8n
meas tran idd avg i(vsup) from=20n to=60n
let imua = -1e6*idd
echo "decisions after hold B opens (swap 0 then 1): $&d1 $&d2"
echo "supply current while tracking: $&imua uA"

if mfinal < -5
  echo "error: hold B not measured"
  quit 1
end
if mstart < -5
  echo "error: hold B not measured"
  quit 1
end
echo "step_mv = $&step"
echo "ripple_mv = $&ripple_mv"
echo "settle_ns = $&settle"
echo "droop_mv = $&droop"
.endc
.end
