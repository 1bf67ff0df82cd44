lna_core S-parameters with its own coils
.include $ROOT/design/coils.spice

* Supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ib 50u

* Ports on the M1 gate through the DC block, and on the tap
vport1 gate_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

xdut gate_in src drain rfout sense ib vdd vss lna_core
xdegen src vss coil_ls
xload vdd drain coil_load

.control
set wr_singlescale
set wr_vecnames

* Sweep the stability band, 100 MHz steps ending on 20 GHz
sp lin 200 0.1G 20G
wrdata core_sp.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
