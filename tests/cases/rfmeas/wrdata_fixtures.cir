rfmeas fixtures written by ngspice wrdata

* Matched 6 dB pi attenuator
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
ra1 p1 0 150
ra2 p1 p2 37.5
ra3 p2 0 150
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50

* Amplifier noise equal to the source
* The source resistor is noiseless and the deck runs at 290 K, so F is exactly 2.
vemf emf 0 dc 0 ac 1
rsrc emf nin 50 noisy=0
ramp nin nmid 25
rtune nmid nsense 25
esense nout 0 nsense 0 2
rload nout 0 1k noisy=0

* Kicked parallel RLC tank
ikick 0 tank pulse(0 10m 2n 1p 1p 10p 1)
rtank tank 0 400
ltank tank 0 253.3n
ctank tank 0 10p

* DC and two tones into an RC low-pass
vtone1 t1 0 dc 0.3 sin(0.3 0.2 2.44g)
vtone2 t2 t1 dc 0 sin(0 0.1 4.88g)
rtone t2 tout 50
ctone tout 0 1p

.temp 16.85

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sqrnoise

* Write S-parameters
sp lin 5 0.1g 20g
wrdata atten_sp.txt S_1_1 S_2_1 S_1_2 S_2_2
sp lin 1 2.44g 2.44g
wrdata atten_sp244.txt S_1_1 S_2_1 S_1_2 S_2_2

* Write noise densities
noise v(nout) vemf lin 1 2.44g 2.44g 1
let sv_in = inoise_spectrum
let out_total = onoise_spectrum
let out_tune = onoise_rtune
wrdata noise_3db.txt sv_in out_total out_tune

* Write transient records
tran 50p 36n 0 100p
let v_rfout = v(tank)
wrdata ring.txt v_rfout
tran 10p 8n 0 10p
let v_tone = v(tout)
wrdata tone.txt v_tone
.endc
.end
