* listune top level

* The analog part of the IP. The calibration logic (rtl/cal_fsm.sv) drives
* b0 to b3, sample_a, sample_b, swap and fast, reads dec, and takes clk from
* the same buffered clock that strobes the comparator. rfin carries the pad.
.subckt listune rfin rfout vdd vss ibias clk b0 b1 b2 b3 sample_a sample_b swap fast dec

* Bias
xbias ibias ib_lna ib_tune ib_dac ib_det ib_cmp vdd vss bias

* RF path
xfmr rfin gate_in pri vdd transformer
xcore gate_in src drain rfout sense ib_lna vdd vss lna_core
xdegen src vss coil_ls
xload vdd drain coil_load

* Tuning
xtune sense pri vtune_p vtune_n fast ib_tune vdd vss tune_gm
xdac b0 b1 b2 b3 vtune_p vtune_n ib_dac vdd vss tune_dac

* Detector and comparator
* The held voltage falls as the tone grows, so the holds enter the comparator
* crossed. dec = 1 then means that the hold routed to the positive side (A
* while swap is low) saw more power, as the logic expects.
xdet rfout sample_a sample_b va vb ib_det vdd vss detector
xcmp vb va swap clk dec ib_cmp vdd vss comparator
.ends listune
