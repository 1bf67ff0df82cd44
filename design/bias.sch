v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -600 -1050 0 0 0.6 0.6 {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=ibias}
C {opin.sym} -600 -860 0 0 {name=p2 lab=ib_lna}
C {opin.sym} -600 -820 0 0 {name=p3 lab=ib_tune}
C {opin.sym} -600 -780 0 0 {name=p4 lab=ib_dac}
C {opin.sym} -600 -740 0 0 {name=p5 lab=ib_det}
C {opin.sym} -600 -700 0 0 {name=p6 lab=ib_cmp}
C {iopin.sym} -600 -660 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -620 0 0 {name=p8 lab=vss}
T {PMOS input and outputs} 300 -950 0 0 0.3 0.3 {}
T {Each output is a cascode whose gate sits one resistor drop (about 0.13 V) below the bottom gate,
so both devices stay saturated from 0.3 V to vdd - 0.35 V at 1.08 V.} 300 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=RP
w=1e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -630 0 1 {name=l1 sig_type=std_logic lab=pb}
C {lab_pin.sym} 0 -570 0 1 {name=l2 sig_type=std_logic lab=pa}
T {2.6 kohm, cascode gate drop} -60 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -800 0 0 {name=MPB0
l=0.5u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -830 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -800 0 0 {name=l4 sig_type=std_logic lab=pb}
C {lab_pin.sym} 320 -770 0 1 {name=l5 sig_type=std_logic lab=p0}
C {lab_pin.sym} 320 -800 0 1 {name=l6 sig_type=std_logic lab=vdd}
T {low Vdsat at 50 uA} 260 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=MPC0
l=0.5u
w=96u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -630 0 1 {name=l7 sig_type=std_logic lab=p0}
C {lab_pin.sym} 280 -600 0 0 {name=l8 sig_type=std_logic lab=pa}
C {lab_pin.sym} 320 -570 0 1 {name=l9 sig_type=std_logic lab=pb}
C {lab_pin.sym} 320 -600 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {3x wide for headroom} 260 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -800 0 0 {name=MPB1
l=0.5u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -830 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -800 0 0 {name=l12 sig_type=std_logic lab=pb}
C {lab_pin.sym} 620 -770 0 1 {name=l13 sig_type=std_logic lab=p1}
C {lab_pin.sym} 620 -800 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {copy of MPB0} 560 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MPC1
l=0.5u
w=96u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -630 0 1 {name=l15 sig_type=std_logic lab=p1}
C {lab_pin.sym} 580 -600 0 0 {name=l16 sig_type=std_logic lab=pa}
C {lab_pin.sym} 620 -570 0 1 {name=l17 sig_type=std_logic lab=ib_lna}
C {lab_pin.sym} 620 -600 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {copy of MPC0} 560 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -800 0 0 {name=MPB2
l=0.5u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -830 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -800 0 0 {name=l20 sig_type=std_logic lab=pb}
C {lab_pin.sym} 920 -770 0 1 {name=l21 sig_type=std_logic lab=p2}
C {lab_pin.sym} 920 -800 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {copy of MPB0} 860 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -600 0 0 {name=MPC2
l=0.5u
w=96u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -630 0 1 {name=l23 sig_type=std_logic lab=p2}
C {lab_pin.sym} 880 -600 0 0 {name=l24 sig_type=std_logic lab=pa}
C {lab_pin.sym} 920 -570 0 1 {name=l25 sig_type=std_logic lab=ib_tune}
C {lab_pin.sym} 920 -600 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {copy of MPC0} 860 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -800 0 0 {name=MPB3
l=0.5u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -830 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -800 0 0 {name=l28 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1220 -770 0 1 {name=l29 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1220 -800 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {copy of MPB0} 1160 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MPC3
l=0.5u
w=96u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -630 0 1 {name=l31 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1180 -600 0 0 {name=l32 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1220 -570 0 1 {name=l33 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1220 -600 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {copy of MPC0} 1160 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -800 0 0 {name=MPB4
l=0.5u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -830 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -800 0 0 {name=l36 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1520 -770 0 1 {name=l37 sig_type=std_logic lab=p4}
C {lab_pin.sym} 1520 -800 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {copy of MPB0} 1460 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -600 0 0 {name=MPC4
l=0.5u
w=96u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -630 0 1 {name=l39 sig_type=std_logic lab=p4}
C {lab_pin.sym} 1480 -600 0 0 {name=l40 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1520 -570 0 1 {name=l41 sig_type=std_logic lab=ib_det}
C {lab_pin.sym} 1520 -600 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {copy of MPC0} 1460 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -800 0 0 {name=MPB5
l=0.5u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -830 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -800 0 0 {name=l44 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1820 -770 0 1 {name=l45 sig_type=std_logic lab=p5}
C {lab_pin.sym} 1820 -800 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {copy of MPB0} 1760 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -600 0 0 {name=MPC5
l=0.5u
w=96u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -630 0 1 {name=l47 sig_type=std_logic lab=p5}
C {lab_pin.sym} 1780 -600 0 0 {name=l48 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1820 -570 0 1 {name=l49 sig_type=std_logic lab=ib_cmp}
C {lab_pin.sym} 1820 -600 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {copy of MPC0} 1760 -550 0 0 0.2 0.2 {}
T {NMOS input and mirror} 300 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -250 0 0 {name=RN
w=1e-6
l=10e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -280 0 1 {name=l51 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 -220 0 1 {name=l52 sig_type=std_logic lab=nb}
T {2.6 kohm, cascode gate lift} -60 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -250 0 0 {name=MNC0
l=1u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -280 0 1 {name=l53 sig_type=std_logic lab=nb}
C {lab_pin.sym} 280 -250 0 0 {name=l54 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 -220 0 1 {name=l55 sig_type=std_logic lab=n0}
C {lab_pin.sym} 320 -250 0 1 {name=l56 sig_type=std_logic lab=vss}
T {wide, small Vgs keeps n0 high} 260 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -50 0 0 {name=MNB0
l=1u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -80 0 1 {name=l57 sig_type=std_logic lab=n0}
C {lab_pin.sym} 280 -50 0 0 {name=l58 sig_type=std_logic lab=nb}
C {lab_pin.sym} 320 -20 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -50 0 1 {name=l60 sig_type=std_logic lab=vss}
T {reference device, 50 uA} 260 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=MNC1
l=1u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -280 0 1 {name=l61 sig_type=std_logic lab=pa}
C {lab_pin.sym} 580 -250 0 0 {name=l62 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 -220 0 1 {name=l63 sig_type=std_logic lab=n1}
C {lab_pin.sym} 620 -250 0 1 {name=l64 sig_type=std_logic lab=vss}
T {copy of MNC0} 560 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -50 0 0 {name=MNB1
l=1u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -80 0 1 {name=l65 sig_type=std_logic lab=n1}
C {lab_pin.sym} 580 -50 0 0 {name=l66 sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 -20 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -50 0 1 {name=l68 sig_type=std_logic lab=vss}
T {copy of MNB0} 560 0 0 0 0.2 0.2 {}
T {Estimated wire loads} 900 -400 0 0 0.3 0.3 {}
C {capa.sym} 900 -250 0 0 {name=C1
m=1
value=20f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 900 -280 0 1 {name=l69 sig_type=std_logic lab=pb}
C {lab_pin.sym} 900 -220 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {estimated wire load, gate bus} 860 -200 0 0 0.2 0.2 {}
C {capa.sym} 1200 -250 0 0 {name=C2
m=1
value=20f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 1200 -280 0 1 {name=l71 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1200 -220 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {estimated wire load, gate bus} 1160 -200 0 0 0.2 0.2 {}
C {capa.sym} 1500 -250 0 0 {name=C3
m=1
value=5f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 1500 -280 0 1 {name=l73 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1500 -220 0 1 {name=l74 sig_type=std_logic lab=vss}
T {estimated wire load} 1460 -200 0 0 0.2 0.2 {}
C {capa.sym} 1800 -250 0 0 {name=C4
m=1
value=5f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 1800 -280 0 1 {name=l75 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1800 -220 0 1 {name=l76 sig_type=std_logic lab=vss}
T {estimated wire load} 1760 -200 0 0 0.2 0.2 {}
