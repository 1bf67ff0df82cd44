listune noise figure over the tuning codes
.include $ROOT/design/coils.spice
.include $ROOT/design/listune.spice
.include $ROOT/benches/logic_levels.inc

* Supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 50u

* Source and load, both noiseless, so the output noise is the amplifier's own
vin emf 0 dc 0 ac 1
rsrc emf rfin 50 noisy=0
cpad rfin 0 100f
rload rfout 0 50 noisy=0

* Logic held at the code under test, clock stopped
.include $ROOT/benches/held_code.inc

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
