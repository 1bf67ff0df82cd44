v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tune_dac} -600 -1100 0 0 0.6 0.6 {}
C {ipin.sym} -600 -900 0 0 {name=p1 lab=b0}
C {ipin.sym} -600 -860 0 0 {name=p2 lab=b1}
C {ipin.sym} -600 -820 0 0 {name=p3 lab=b2}
C {ipin.sym} -600 -780 0 0 {name=p4 lab=b3}
C {opin.sym} -600 -720 0 0 {name=p5 lab=vtune_p}
C {opin.sym} -600 -680 0 0 {name=p6 lab=vtune_n}
C {iopin.sym} -600 -620 0 0 {name=p7 lab=ib}
C {iopin.sym} -600 -580 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -540 0 0 {name=p9 lab=vss}
T {Unit sources} 0 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -900 0 0 {name=MPD
l=2u
w=40u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -930 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -900 0 0 {name=l2 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -870 0 1 {name=l3 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -900 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {ten units of 4 uA} -40 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -900 0 0 {name=MPH
l=2u
w=4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -930 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -900 0 0 {name=l6 sig_type=std_logic lab=pg}
C {lab_pin.sym} 320 -870 0 1 {name=l7 sig_type=std_logic lab=half}
C {lab_pin.sym} 320 -900 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {half LSB, one unit} 260 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -900 0 0 {name=MP0
l=2u
w=8u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -930 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -900 0 0 {name=l10 sig_type=std_logic lab=pg}
C {lab_pin.sym} 620 -870 0 1 {name=l11 sig_type=std_logic lab=s0}
C {lab_pin.sym} 620 -900 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {bit 0, 8 uA} 560 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -900 0 0 {name=MP1
l=2u
w=16u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -930 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -900 0 0 {name=l14 sig_type=std_logic lab=pg}
C {lab_pin.sym} 920 -870 0 1 {name=l15 sig_type=std_logic lab=s1}
C {lab_pin.sym} 920 -900 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {bit 1, 16 uA} 860 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -900 0 0 {name=MP2
l=2u
w=32u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -930 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -900 0 0 {name=l18 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1220 -870 0 1 {name=l19 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1220 -900 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {bit 2, 32 uA} 1160 -850 0 0 0.2 0.2 {}
T {L = 2 um on every unit for matching and output resistance} 0 -820 0 0 0.2 0.2 {}
T {Magnitude steering} 0 -750 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -650 0 0 {name=MSP0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -680 0 1 {name=l21 sig_type=std_logic lab=s0}
C {lab_pin.sym} -20 -650 0 0 {name=l22 sig_type=std_logic lab=b0n}
C {lab_pin.sym} 20 -620 0 1 {name=l23 sig_type=std_logic lab=p}
C {lab_pin.sym} 20 -650 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {2 um, small drop and charge} -40 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -650 0 0 {name=MSQ0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -680 0 1 {name=l25 sig_type=std_logic lab=s0}
C {lab_pin.sym} 280 -650 0 0 {name=l26 sig_type=std_logic lab=b0}
C {lab_pin.sym} 320 -620 0 1 {name=l27 sig_type=std_logic lab=q}
C {lab_pin.sym} 320 -650 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {2 um, small drop and charge} 260 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -650 0 0 {name=MSP1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -680 0 1 {name=l29 sig_type=std_logic lab=s1}
C {lab_pin.sym} 580 -650 0 0 {name=l30 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 620 -620 0 1 {name=l31 sig_type=std_logic lab=p}
C {lab_pin.sym} 620 -650 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {2 um, small drop and charge} 560 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -650 0 0 {name=MSQ1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -680 0 1 {name=l33 sig_type=std_logic lab=s1}
C {lab_pin.sym} 880 -650 0 0 {name=l34 sig_type=std_logic lab=b1}
C {lab_pin.sym} 920 -620 0 1 {name=l35 sig_type=std_logic lab=q}
C {lab_pin.sym} 920 -650 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {2 um, small drop and charge} 860 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -650 0 0 {name=MSP2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -680 0 1 {name=l37 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1180 -650 0 0 {name=l38 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 1220 -620 0 1 {name=l39 sig_type=std_logic lab=p}
C {lab_pin.sym} 1220 -650 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {2 um, small drop and charge} 1160 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -650 0 0 {name=MSQ2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -680 0 1 {name=l41 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1480 -650 0 0 {name=l42 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1520 -620 0 1 {name=l43 sig_type=std_logic lab=q}
C {lab_pin.sym} 1520 -650 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {2 um, small drop and charge} 1460 -600 0 0 0.2 0.2 {}
T {p carries code[2:0] times 8 uA, q the rest of 56 uA} 0 -570 0 0 0.2 0.2 {}
T {Sign steering} 0 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MGPN
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -430 0 1 {name=l45 sig_type=std_logic lab=p}
C {lab_pin.sym} -20 -400 0 0 {name=l46 sig_type=std_logic lab=b3n}
C {lab_pin.sym} 20 -370 0 1 {name=l47 sig_type=std_logic lab=vtune_n}
C {lab_pin.sym} 20 -400 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {4 um, up to 56 uA} -40 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MGPD
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -430 0 1 {name=l49 sig_type=std_logic lab=p}
C {lab_pin.sym} 280 -400 0 0 {name=l50 sig_type=std_logic lab=b3}
C {lab_pin.sym} 320 -370 0 1 {name=l51 sig_type=std_logic lab=dump}
C {lab_pin.sym} 320 -400 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {matches MGPN} 260 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MGQP
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -430 0 1 {name=l53 sig_type=std_logic lab=q}
C {lab_pin.sym} 580 -400 0 0 {name=l54 sig_type=std_logic lab=b3}
C {lab_pin.sym} 620 -370 0 1 {name=l55 sig_type=std_logic lab=vtune_p}
C {lab_pin.sym} 620 -400 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {matches MGPN} 560 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=MGQD
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -430 0 1 {name=l57 sig_type=std_logic lab=q}
C {lab_pin.sym} 880 -400 0 0 {name=l58 sig_type=std_logic lab=b3n}
C {lab_pin.sym} 920 -370 0 1 {name=l59 sig_type=std_logic lab=dump}
C {lab_pin.sym} 920 -400 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {matches MGPN} 860 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MGHN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -430 0 1 {name=l61 sig_type=std_logic lab=half}
C {lab_pin.sym} 1180 -400 0 0 {name=l62 sig_type=std_logic lab=b3n}
C {lab_pin.sym} 1220 -370 0 1 {name=l63 sig_type=std_logic lab=vtune_n}
C {lab_pin.sym} 1220 -400 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {4 uA only} 1160 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=MGHP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -430 0 1 {name=l65 sig_type=std_logic lab=half}
C {lab_pin.sym} 1480 -400 0 0 {name=l66 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1520 -370 0 1 {name=l67 sig_type=std_logic lab=vtune_p}
C {lab_pin.sym} 1520 -400 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {4 uA only} 1460 -350 0 0 0.2 0.2 {}
T {Loads, pull-downs and reference} 0 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MLP
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -180 0 1 {name=l69 sig_type=std_logic lab=vtune_p}
C {lab_pin.sym} -20 -150 0 0 {name=l70 sig_type=std_logic lab=vtune_p}
C {lab_pin.sym} 20 -120 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -150 0 1 {name=l72 sig_type=std_logic lab=vss}
T {L = 0.5 um to match the tune_gm mirror} -40 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=MLN
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -180 0 1 {name=l73 sig_type=std_logic lab=vtune_n}
C {lab_pin.sym} 280 -150 0 0 {name=l74 sig_type=std_logic lab=vtune_n}
C {lab_pin.sym} 320 -120 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -150 0 1 {name=l76 sig_type=std_logic lab=vss}
T {4 uA a unit, so the 20 ns sample sees a settled node} 260 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -150 0 0 {name=MLD
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -180 0 1 {name=l77 sig_type=std_logic lab=dump}
C {lab_pin.sym} 580 -150 0 0 {name=l78 sig_type=std_logic lab=dump}
C {lab_pin.sym} 620 -120 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -150 0 1 {name=l80 sig_type=std_logic lab=vss}
T {keeps p and q near the load voltage} 560 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -150 0 0 {name=MKP
l=2u
w=4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -180 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -150 0 0 {name=l82 sig_type=std_logic lab=pg}
C {lab_pin.sym} 920 -120 0 1 {name=l83 sig_type=std_logic lab=vtune_p}
C {lab_pin.sym} 920 -150 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {keeps the off side at its half-step level} 860 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -150 0 0 {name=MKN
l=2u
w=12u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -180 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -150 0 0 {name=l86 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1220 -120 0 1 {name=l87 sig_type=std_logic lab=vtune_n}
C {lab_pin.sym} 1220 -150 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {three units, which also trims the centre of the range} 1160 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -150 0 0 {name=MNREF
l=2u
w=20u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -180 0 1 {name=l89 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1480 -150 0 0 {name=l90 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1520 -120 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -150 0 1 {name=l92 sig_type=std_logic lab=vss}
T {50 uA, pin at 0.33 to 0.45 V} 1460 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -150 0 0 {name=MNM
l=2u
w=15u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -180 0 1 {name=l93 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1780 -150 0 0 {name=l94 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1820 -120 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -150 0 1 {name=l96 sig_type=std_logic lab=vss}
T {40 uA, trimmed below 4/5 for the higher drain voltage} 1760 -100 0 0 0.2 0.2 {}
T {Input inverters} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MIP0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 100 0 0 {name=l98 sig_type=std_logic lab=b0}
C {lab_pin.sym} 20 130 0 1 {name=l99 sig_type=std_logic lab=b0n}
C {lab_pin.sym} 20 100 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MIN0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 220 0 1 {name=l101 sig_type=std_logic lab=b0n}
C {lab_pin.sym} -20 250 0 0 {name=l102 sig_type=std_logic lab=b0}
C {lab_pin.sym} 20 280 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MIP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 70 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 100 0 0 {name=l106 sig_type=std_logic lab=b1}
C {lab_pin.sym} 320 130 0 1 {name=l107 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 320 100 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=MIN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 220 0 1 {name=l109 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 280 250 0 0 {name=l110 sig_type=std_logic lab=b1}
C {lab_pin.sym} 320 280 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 250 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MIP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 70 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 100 0 0 {name=l114 sig_type=std_logic lab=b2}
C {lab_pin.sym} 620 130 0 1 {name=l115 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 620 100 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MIN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 220 0 1 {name=l117 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 580 250 0 0 {name=l118 sig_type=std_logic lab=b2}
C {lab_pin.sym} 620 280 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 250 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=MIP3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 70 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 100 0 0 {name=l122 sig_type=std_logic lab=b3}
C {lab_pin.sym} 920 130 0 1 {name=l123 sig_type=std_logic lab=b3n}
C {lab_pin.sym} 920 100 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=MIN3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 220 0 1 {name=l125 sig_type=std_logic lab=b3n}
C {lab_pin.sym} 880 250 0 0 {name=l126 sig_type=std_logic lab=b3}
C {lab_pin.sym} 920 280 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 250 0 1 {name=l128 sig_type=std_logic lab=vss}
T {minimum size, each drives at most four small gates} 0 310 0 0 0.2 0.2 {}
T {Estimated wire loads} 0 400 0 0 0.3 0.3 {}
C {capa.sym} 0 500 0 0 {name=C1
m=1
value=5f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 0 470 0 1 {name=l129 sig_type=std_logic lab=vtune_p}
C {lab_pin.sym} 0 530 0 1 {name=l130 sig_type=std_logic lab=vss}
T {estimated wire load} -40 550 0 0 0.2 0.2 {}
C {capa.sym} 300 500 0 0 {name=C2
m=1
value=5f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 300 470 0 1 {name=l131 sig_type=std_logic lab=vtune_n}
C {lab_pin.sym} 300 530 0 1 {name=l132 sig_type=std_logic lab=vss}
T {estimated wire load} 260 550 0 0 0.2 0.2 {}
C {capa.sym} 600 500 0 0 {name=C3
m=1
value=10f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 600 470 0 1 {name=l133 sig_type=std_logic lab=pg}
C {lab_pin.sym} 600 530 0 1 {name=l134 sig_type=std_logic lab=vdd}
T {estimated wire load, gate bus} 560 550 0 0 0.2 0.2 {}
C {capa.sym} 900 500 0 0 {name=C4
m=1
value=3f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 900 470 0 1 {name=l135 sig_type=std_logic lab=p}
C {lab_pin.sym} 900 530 0 1 {name=l136 sig_type=std_logic lab=vss}
T {estimated wire load} 860 550 0 0 0.2 0.2 {}
C {capa.sym} 1200 500 0 0 {name=C5
m=1
value=3f
footprint=1206
device="estimated wire load"}
C {lab_pin.sym} 1200 470 0 1 {name=l137 sig_type=std_logic lab=q}
C {lab_pin.sym} 1200 530 0 1 {name=l138 sig_type=std_logic lab=vss}
T {estimated wire load} 1160 550 0 0 0.2 0.2 {}
