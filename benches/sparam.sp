listune S-parameters over the tuning codes
.include $ROOT/design/coils.spice
.include $ROOT/design/listune.spice
.include $ROOT/benches/logic_levels.inc

* Supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 50u

* Ports, with the pad and ESD load on rfin (estimated)
.param pad_cap=100f
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
cpad rfin 0 {pad_cap}
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* Logic held at the code under test, clock stopped
.include $ROOT/benches/held_code.inc

xdut rfin rfout vdd vss ibias clk b0 b1 b2 b3 sample_a sample_b swap fast dec listune

.control
set wr_singlescale
set wr_vecnames
foreach ci 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $ci
  reset

  * Sweep the stability band in 100 MHz steps
  * A decade sweep from 0.1 GHz would stop short of 20 GHz in sp.
  sp lin 200 0.1G 20G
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
