v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Tuning transconductor} 0 -420 0 0 0.6 0.6 {}
T {The sense capacitor into the common-gate source carries a copy of the M1 gate current.} 0 -370 0 0 0.3 0.3 {}
T {M1A passes its share of it into the primary, M1B the rest into vdd, and M8 drives the primary inverted.} 0 -345 0 0 0.3 0.3 {}

C {iopin.sym} 40 -260 0 0 {name=p1 lab=sense}
C {iopin.sym} 40 -230 0 0 {name=p2 lab=pri}
C {ipin.sym} 40 -200 0 0 {name=p3 lab=vtune_p}
C {ipin.sym} 40 -170 0 0 {name=p4 lab=vtune_n}
C {ipin.sym} 40 -140 0 0 {name=p5 lab=fast}
C {ipin.sym} 40 -110 0 0 {name=p6 lab=ib}
C {iopin.sym} 40 -80 0 0 {name=p7 lab=vdd}
C {iopin.sym} 40 -50 0 0 {name=p8 lab=vss}

T {sense capacitor} 200 -20 0 0 0.25 0.25 {}
T {12 um square, with Cs+Cp sets the source pole} 200 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 100 0 0 {name=C1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 70 0 0 {name=l1 lab=sense}
C {lab_pin.sym} 240 130 0 0 {name=l2 lab=cgs}

T {common-gate pair} 400 -20 0 0 0.25 0.25 {}
T {1.4 mA in all, source pole near 7 GHz} 400 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 100 0 0 {name=M1A l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 70 0 0 {name=l3 lab=pri}
C {lab_pin.sym} 420 100 0 0 {name=l4 lab=stp}
C {lab_pin.sym} 460 130 0 0 {name=l5 lab=cgs}
C {lab_pin.sym} 460 100 0 0 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M1B l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 580 100 0 0 {name=l8 lab=stn}
C {lab_pin.sym} 620 130 0 0 {name=l9 lab=cgs}
C {lab_pin.sym} 620 100 0 0 {name=l10 lab=vss}

T {source resistor} 760 -20 0 0 0.25 0.25 {}
T {0.25 V; a sink of the same headroom is twice as noisy} 760 0 0 0 0.2 0.2 {}
T {1.15 x 0.5 um, the kit's least length, gives the 173 ohm of 1 x 0.4 um} 760 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 100 0 0 {name=R1 w=1.15e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 70 0 0 {name=l11 lab=cgs}
C {lab_pin.sym} 800 130 0 0 {name=l12 lab=vss}

T {steering diodes} 200 220 0 0 0.25 0.25 {}
T {1/25 of the pair, so the pair splits its current as the diodes do} 200 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 340 0 0 {name=MD1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 310 0 0 {name=l13 lab=stp}
C {lab_pin.sym} 220 340 0 0 {name=l14 lab=stp}
C {lab_pin.sym} 260 370 0 0 {name=l15 lab=sst}
C {lab_pin.sym} 260 340 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 340 0 0 {name=MD2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 310 0 0 {name=l17 lab=stn}
C {lab_pin.sym} 380 340 0 0 {name=l18 lab=stn}
C {lab_pin.sym} 420 370 0 0 {name=l19 lab=sst}
C {lab_pin.sym} 420 340 0 0 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 560 340 0 0 {name=RS w=0.5e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 310 0 0 {name=l21 lab=sst}
C {lab_pin.sym} 560 370 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 340 0 0 {name=CP model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 310 0 0 {name=l23 lab=stp}
C {lab_pin.sym} 720 370 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 880 340 0 0 {name=CN model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 880 310 0 0 {name=l25 lab=stn}
C {lab_pin.sym} 880 370 0 0 {name=l26 lab=vss}
T {2 pF each, the common-gate gates are AC ground} 680 400 0 0 0.2 0.2 {}

T {diode feeds} 200 460 0 0 0.25 0.25 {}
T {MD1 takes the DAC current, MD2 64 uA less it} 200 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 580 0 0 {name=M11 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 550 0 0 {name=l27 lab=ib}
C {lab_pin.sym} 220 580 0 0 {name=l28 lab=ib}
C {lab_pin.sym} 260 610 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 260 580 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 580 0 0 {name=M12 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 550 0 0 {name=l31 lab=pb}
C {lab_pin.sym} 380 580 0 0 {name=l32 lab=ib}
C {lab_pin.sym} 420 610 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 420 580 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 580 0 0 {name=M13 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 550 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 540 580 0 0 {name=l36 lab=pb}
C {lab_pin.sym} 580 610 0 0 {name=l37 lab=pb}
C {lab_pin.sym} 580 580 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 580 0 0 {name=MPF l=1u w=10.24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 550 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 700 580 0 0 {name=l40 lab=pb}
C {lab_pin.sym} 740 610 0 0 {name=l41 lab=stn}
C {lab_pin.sym} 740 580 0 0 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 580 0 0 {name=M6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 550 0 0 {name=l43 lab=pa}
C {lab_pin.sym} 860 580 0 0 {name=l44 lab=gate_p}
C {lab_pin.sym} 900 610 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 900 580 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 580 0 0 {name=MPA l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 550 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1020 580 0 0 {name=l48 lab=pa}
C {lab_pin.sym} 1060 610 0 0 {name=l49 lab=pa}
C {lab_pin.sym} 1060 580 0 0 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 580 0 0 {name=MPB l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 550 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1180 580 0 0 {name=l52 lab=pa}
C {lab_pin.sym} 1220 610 0 0 {name=l53 lab=stp}
C {lab_pin.sym} 1220 580 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 580 0 0 {name=M6B l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 550 0 0 {name=l55 lab=stn}
C {lab_pin.sym} 1340 580 0 0 {name=l56 lab=gate_p}
C {lab_pin.sym} 1380 610 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1380 580 0 0 {name=l58 lab=vss}
T {L = 0.5 um to 1 um, so the mirrors hold at 4 uA} 200 640 0 0 0.2 0.2 {}

T {vtune_p filter} 200 700 0 0 0.25 0.25 {}
T {4.2 kohm into 0.1 pF settles in 20 ns even where the switch stays off (1.08 V, -40 C)} 200 720 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 240 820 0 0 {name=R5 w=0.5e-6 l=1.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 790 0 0 {name=l59 lab=vtune_p}
C {lab_pin.sym} 240 850 0 0 {name=l60 lab=gate_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 820 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 790 0 0 {name=l61 lab=vtune_p}
C {lab_pin.sym} 380 820 0 0 {name=l62 lab=fast}
C {lab_pin.sym} 420 850 0 0 {name=l63 lab=gate_p}
C {lab_pin.sym} 420 820 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 560 820 0 0 {name=C4 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 790 0 0 {name=l65 lab=gate_p}
C {lab_pin.sym} 560 850 0 0 {name=l66 lab=vss}

T {vtune_n filter} 720 700 0 0 0.25 0.25 {}
T {4.2 kohm, so C6 and the M8 gate settle in 20 ns without the switch} 720 720 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 760 820 0 0 {name=R7 w=0.5e-6 l=1.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 790 0 0 {name=l67 lab=vtune_n}
C {lab_pin.sym} 760 850 0 0 {name=l68 lab=gate_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 820 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 790 0 0 {name=l69 lab=vtune_n}
C {lab_pin.sym} 900 820 0 0 {name=l70 lab=fast}
C {lab_pin.sym} 940 850 0 0 {name=l71 lab=gate_n}
C {lab_pin.sym} 940 820 0 0 {name=l72 lab=vss}

T {switch charge cancel} 1080 700 0 0 0.25 0.25 {}
T {half-size dummies on the gate nodes, driven by fast inverted} 1080 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 820 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 790 0 0 {name=l73 lab=gate_p}
C {lab_pin.sym} 1100 820 0 0 {name=l74 lab=fast_n}
C {lab_pin.sym} 1140 850 0 0 {name=l75 lab=gate_p}
C {lab_pin.sym} 1140 820 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 820 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 790 0 0 {name=l77 lab=gate_n}
C {lab_pin.sym} 1260 820 0 0 {name=l78 lab=fast_n}
C {lab_pin.sym} 1300 850 0 0 {name=l79 lab=gate_n}
C {lab_pin.sym} 1300 820 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 820 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 790 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1420 820 0 0 {name=l82 lab=fast}
C {lab_pin.sym} 1460 850 0 0 {name=l83 lab=fast_n}
C {lab_pin.sym} 1460 820 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 820 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 790 0 0 {name=l85 lab=fast_n}
C {lab_pin.sym} 1580 820 0 0 {name=l86 lab=fast}
C {lab_pin.sym} 1620 850 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1620 820 0 0 {name=l88 lab=vss}

T {common-source path} 200 940 0 0 0.25 0.25 {}
T {15 times the DAC diode, gate AC-coupled from cgs, cascoded so its conductance does not load the primary} 200 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 1060 0 0 {name=C6 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 1030 0 0 {name=l89 lab=cgs}
C {lab_pin.sym} 240 1090 0 0 {name=l90 lab=gate_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1060 0 0 {name=M8 l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1030 0 0 {name=l91 lab=csd}
C {lab_pin.sym} 380 1060 0 0 {name=l92 lab=gate_n}
C {lab_pin.sym} 420 1090 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 420 1060 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1060 0 0 {name=M8C l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1030 0 0 {name=l95 lab=pri}
C {lab_pin.sym} 540 1060 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 580 1090 0 0 {name=l97 lab=csd}
C {lab_pin.sym} 580 1060 0 0 {name=l98 lab=vss}

T {quadrature trim} 720 940 0 0 0.25 0.25 {}
T {4 kohm to vdd cancels the quadrature part of beta that the winding capacitance leaves} 720 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 1060 0 0 {name=RQ w=0.5e-6 l=7.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 1030 0 0 {name=l99 lab=pri}
C {lab_pin.sym} 760 1090 0 0 {name=l100 lab=vdd}
