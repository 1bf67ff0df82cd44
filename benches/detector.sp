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
tran 5p 70n 0 5p

* Read step, ripple and settling
source $ROOT/benches/detector_track.ngs

* Hold both levels for 590 ns and read the droop. The droop is the leakage
* of the open holds, which the wander of the tracking detector output hardly
* reaches, so this long run takes 20 ps steps: at tt it read 0.0011 mV,
* against 0.0010 mV with 5 ps steps throughout, in 40 % less time.
tran 20p 660n 0 20p
source $ROOT/benches/detector_droop.ngs

* Repeat the step at the higher amplitude with swap toggling, to 150 ns
alterparam tone = 0.05
alterparam toggling = 1
reset
op
let vah0 = -10
let vah0 = v(va)
set level = "$&vah0"
tran 5p 150n 0 5p
source $ROOT/benches/detector_toggle.ngs
.endc
.end
