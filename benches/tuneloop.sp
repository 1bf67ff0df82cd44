tune_gm loop ringing after a gate kick at the end and middle codes
.include $ROOT/design/coils.spice
.include $ROOT/build/spice/lna_core.spice
.include $ROOT/build/spice/tune_dac.spice

.param code=0
.param bit0={floor(code/1) - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}

* Supply and the three blocks' bias currents
vdd vdd 0 {vdd}
vss vss 0 0
ib_lna vdd ib_lna 50u
ib_tune vdd ib_tune 50u
ib_dac vdd ib_dac 50u

* Source and load, no RF
rsrc rfin 0 50
cpad rfin 0 100f
rload rfout 0 50

* Code held by static levels, vtune filters in
vb0 b0 0 {vdd*bit0}
vb1 b1 0 {vdd*bit1}
vb2 b2 0 {vdd*bit2}
vb3 b3 0 {vdd*bit3}
vfast fast 0 0

* Current doublet into the sensed gate node, no net charge
ikick 0 sense pwl(0 0 5n 0 5.02n 100u 5.2n 100u 5.24n -100u 5.42n -100u 5.44n 0)

xfmr rfin gate_in pri vdd transformer
xcore gate_in src drain rfout sense ib_lna vdd vss lna_core
xdegen src vss coil_ls
xload vdd drain coil_load
xdac b0 b1 b2 b3 vtune_p vtune_n ib_dac vdd vss tune_dac
xdut sense pri vtune_p vtune_n fast ib_tune vdd vss tune_gm

.save v(rfout)

.control
set wr_singlescale
set wr_vecnames
foreach ci 0 7 8 15
  alterparam code = $ci
  reset

  * Kick at 5 ns and record 35 ns
  tran 10p 40n 0 10p
  let v_rfout = v(rfout)
  wrdata kick_{$ci}.txt v_rfout
end
.endc
.end
