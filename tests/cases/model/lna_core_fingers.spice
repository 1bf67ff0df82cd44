* lna_core fingers for the model bench's netlist reader
.subckt tune_gm sense pri vtune_p vtune_n fast ib vdd vss
X1 pri sense src vss sg13_lv_nmos w=10u l=0.13u
.ends tune_gm
.subckt lna_core gate_in src drain rfout sense ib vdd vss
X0 casc vdd drain vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.13u pre_layout=0
X3 src sense casc vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X4 casc sense src vss
+ sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.13u pre_layout=0
X17 ib ib vss vss sg13_lv_nmos ad=2.074p pd=12.88u as=2.074p ps=12.88u w=6.1u l=0.13u pre_layout=0
X10 drain vss cap_cmim l=16.8u w=16.8u
XM1 casc sense src vss sg13_lv_nmos w=440u l=0.13u ng=44 m=1
.ends lna_core
