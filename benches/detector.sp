* Detector hold step at two tone levels, ripple, settling and droop

* Supply and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
idet vdd ib_det 50u
icmp vdd ib_cmp 50u

* Tone at rfout: Thevenin source of the 50 ohm tap into 50 ohm.
* The amplitude rises by step_db when hold B starts to track. The -30 dBm
* tone leaves the calibrated LNA at 39 mV (S21 of 11.85 dB at ss_hot) to
* 50 mV (13.9 dB at ff_cold), from the sparam bench with both cores
* extracted, so the step is taken at both amplitudes.
.param tone=0.039 step_db=0.5 fc=2.44g tstep=40n toggling=0
brf rf_src 0 v = {tone} * (time < tstep ? 1 : pwr(10, step_db/20)) * sin(2*pi*fc*time)
rrf rf_src rfout 25

* Logic through kit buffers, 100 ps edges.
* Both holds take the first level up to 20 ns, as after an earlier code
* of equal gain. A tracks on to 40 ns, B tracks the stepped tone from
* 40 to 60 ns, then both hold. With toggling at 1, swap toggles at 70 + 40k
* and 80 + 40k ns as in the calibration. The long run keeps swap low, so its
* droop is the leakage alone, and the short run toggles.
vsa sa_src 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
vsb sb_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0)
vsw sw_src 0 pulse(0 {toggling*vdd} 70n 100p 100p 9.9n 40n)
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
* Read the level with no tone at the operating point, where the tone is 0
op
let va0 = -10
let va0 = v(va)
if va0 < -5
  echo "error: level with no tone not read"
  quit 1
end
set level = "$&va0"

* Cap the step at 5 ps. Coarser steps rectify the tone numerically, and
* the detector output then wanders by about 0.3 mV with the clock edges.
tran 5p 660n 0 5p

* Read the held difference 4.5 ns after B opens and 590 ns later, both
* at the same clock phase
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
let swing = 1000*($level - va1)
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

* Show the supply current
let idd = 10
meas tran idd avg i(vsup) from=20n to=60n
if idd > 5
  echo "error: supply current not read"
  quit 1
end
let imua = -1e6*idd
echo "supply current while tracking: $&imua uA"

echo "step_low_mv = $&step"
echo "swing_low_mv = $&swing"
echo "ripple_mv = $&ripple_mv"
echo "settle_ns = $&settle"
echo "droop_mv = $&droop"

* Keep the step as text, because the next run starts a new plot
set step_low = "$&step"

* Repeat the step at the higher amplitude with swap toggling, to 150 ns
alterparam tone = 0.05
alterparam toggling = 1
reset
op
let vah0 = -10
let vah0 = v(va)
set level = "$&vah0"
tran 5p 150n 0 5p
let vah1 = -10
meas tran vah1 find v(va) at=64.5n
let vbh1 = -10
meas tran vbh1 find v(vb) at=64.5n
if $level < -5
  echo "error: level with no tone not read at 60 mV"
  quit 1
end
if vah1 < -5
  echo "error: hold A not read at 60 mV"
  quit 1
end
if vbh1 < -5
  echo "error: hold B not read at 60 mV"
  quit 1
end
let step_high = 1000*(vah1 - vbh1)
let swing_high = 1000*($level - vah1)

* Take the held difference after four toggles (70, 80, 110 and 120 ns)
* and the first two decisions, swap 0 then 1
let vah2 = -10
meas tran vah2 find v(va) at=144.5n
let vbh2 = -10
meas tran vbh2 find v(vb) at=144.5n
let d1 = -10
meas tran d1 find v(dec) at=69.8n
let d2 = -10
meas tran d2 find v(dec) at=79.8n
if vah2 < -5
  echo "error: hold A not read after the toggles"
  quit 1
end
if vbh2 < -5
  echo "error: hold B not read after the toggles"
  quit 1
end
if d1 < -5
  echo "error: first decision not read"
  quit 1
end
if d2 < -5
  echo "error: second decision not read"
  quit 1
end
echo "decisions after hold B opens, swap 0 then 1: $&d1 $&d2"
let toggle_loss = 1000*((vah1 - vbh1) - (vah2 - vbh2))/4
let toggle_best = 1000*(vbh2 - vbh1)/4
let step_least = $step_low
if step_high < step_least
  let step_least = step_high
end
echo "step_high_mv = $&step_high"
echo "swing_high_mv = $&swing_high"
echo "held_high_v = $&vbh1"
echo "toggle_loss_mv = $&toggle_loss"
echo "toggle_best_mv = $&toggle_best"
echo "step_mv = $&step_least"
.endc
.end
