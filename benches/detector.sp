* Detector hold step at both ends of the gain range, ripple, settling and droop

* Supply and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
idet vdd ib_det 50u
icmp vdd ib_cmp 50u

* Tone at rfout: Thevenin source of the 50 ohm tap into 50 ohm.
* The -30 dBm tone leaves an LNA of 11 to 17 dB at 35.5 to 70.8 mV
* (10 mV times 10^(S21/20)), so the step is taken at both amplitudes.
* The amplitude rises by step_db when hold B starts to track.
.param tone=0.0355 step_db=0.5 fc=2.44g tstep=120n toggling=0
brf rf_src 0 v = {tone} * (time < tstep ? 1 : pwr(10, step_db/20)) * sin(2*pi*fc*time)
rrf rf_src rfout 25

* Logic through kit buffers, 100 ps edges.
* Both holds track up to 100 ns, as in reset, where the detector zeroes
* its level with the tone on. A tracks on to 120 ns, B tracks the stepped
* tone from 120 to 140 ns, then both hold. With toggling at 1, swap toggles
* at 150 + 40k and 160 + 40k ns as in the calibration. The long run keeps
* swap low, so its droop is the leakage alone, and the short run toggles.
vsa sa_src 0 pwl(0 {vdd} 120n {vdd} 120.1n 0)
vsb sb_src 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 120n 0 120.1n {vdd} 140n {vdd} 140.1n 0)
vsw sw_src 0 pulse(0 {toggling*vdd} 150n 100p 100p 9.9n 40n)
vck ck_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
xbsa sample_a sa_src vdd vss sg13g2_buf_2
xbsb sample_b sb_src vdd vss sg13g2_buf_2
xbsw swap sw_src vdd vss sg13g2_buf_2
xbck clk ck_src vdd vss sg13g2_buf_2

xdet rfout sample_a sample_b va vb ib_det vdd vss detector
xcmp va vb swap clk dec ib_cmp vdd vss comparator
xbdec dec_load dec vdd vss sg13g2_buf_2

.options method=gear reltol=1e-4
.save v(va) v(vb) v(dec) i(vsup) v(xdet.fo)

.control
* Shift every reading by the 80 ns that reset runs longer here than in the
* reading scripts' own schedule. The zeroing loop takes up to 80 ns to take
* in a 70.8 mV tone at ss_cold, and the whole circuit gives it 200 ns.
set reset_end = 100n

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
tran 5p 150n 0 5p

* Read step, ripple and settling
source $ROOT/benches/detector_track.ngs

* Hold both levels for 590 ns and read the droop of the holds and the drift
* of the zeroed level. Both are leakage, which the tone hardly bears on, so
* this long run goes without the tone and takes 50 ps steps.
alterparam tone = 0
reset
tran 50p 740n 0 50p
source $ROOT/benches/detector_droop.ngs

* Read the drift of the zeroed detector output over the same 590 ns, each
* level the mean of ten tone periods
let period = 1/2.44g
let fo1 = -10
let fo2 = -10
let tfrom = 144.5n
let tto = 144.5n + 10*period
meas tran fo1 avg v(xdet.fo) from=$&tfrom to=$&tto
let tfrom = 734.5n - 10*period
let tto = 734.5n
meas tran fo2 avg v(xdet.fo) from=$&tfrom to=$&tto
if fo1 < -5
  echo "error: detector output not read after B opens"
  quit 1
end
if fo2 < -5
  echo "error: detector output not read at the end"
  quit 1
end
let zero_drift = 1000*(fo2 - fo1)
echo "zero_drift_mv = $&zero_drift"

* Repeat the step at the higher amplitude with swap toggling, to 230 ns
alterparam tone = 0.0708
alterparam toggling = 1
reset
op
let vah0 = -10
let vah0 = v(va)
set level = "$&vah0"
tran 5p 230n 0 5p
source $ROOT/benches/detector_toggle.ngs

* Scale the toggle figures to a 5 mV held difference, as between codes near
* the peak. Charge sharing with the comparator input moves the holds in
* proportion to their difference, which here is the whole step.
let scale = 5/step_high
let toggle_loss_5 = toggle_loss*scale
let toggle_best_5 = toggle_best*scale
echo "toggle_loss_5mv = $&toggle_loss_5"
echo "toggle_best_5mv = $&toggle_best_5"
.endc
.end
