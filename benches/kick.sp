listune kick response over the tuning codes
.include $ROOT/design/coils.spice
.include $ROOT/design/listune.spice
.include $ROOT/benches/logic_levels.inc

* Supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 50u

* Source and load, no RF
rsrc rfin 0 50
cpad rfin 0 100f
rload rfout 0 50

* Current doublet into the M1 gate, no net charge
ikick 0 xdut.sense pwl(0 0 5n 0 5.02n 100u 5.2n 100u 5.24n -100u 5.42n -100u 5.44n 0)

* Logic held at the code under test, clock stopped
.include $ROOT/benches/held_code.inc

.save v(rfout)
xdut rfin rfout vdd vss ibias clk b0 b1 b2 b3 sample_a sample_b swap fast dec listune

.control
set wr_singlescale
set wr_vecnames
foreach ci 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $ci
  reset

  * Kick at 5 ns and record 35 ns
  tran 10p 40n 0 10p
  let v_rfout = v(rfout)
  wrdata kick_{$ci}.txt v_rfout

end
.endc
.end
