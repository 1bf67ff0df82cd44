v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Tuning transconductor} 0 -420 0 0 0.6 0.6 {}
T {The sense capacitor into the common-gate source carries a copy of the M1 gate current.} 0 -370 0 0 0.3 0.3 {}
T {The common-gate path drives the primary in phase and the common-source path inverted.} 0 -345 0 0 0.3 0.3 {}
T {Wire load capacitors C10 to C12 are estimates and go once the cell is drawn.} 0 -320 0 0 0.3 0.3 {}

C {iopin.sym} 40 -260 0 0 {name=p1 lab=sense}
C {iopin.sym} 40 -230 0 0 {name=p2 lab=pri}
C {ipin.sym} 40 -200 0 0 {name=p3 lab=vtune_p}
C {ipin.sym} 40 -170 0 0 {name=p4 lab=vtune_n}
C {ipin.sym} 40 -140 0 0 {name=p5 lab=fast}
C {ipin.sym} 40 -110 0 0 {name=p6 lab=ib}
C {iopin.sym} 40 -80 0 0 {name=p7 lab=vdd}
C {iopin.sym} 40 -50 0 0 {name=p8 lab=vss}

T {sense capacitor} 200 -20 0 0 0.25 0.25 {}
T {250 fF, about a quarter of the gate} 200 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 100 0 0 {name=C1 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 70 0 0 {name=l1 lab=sense}
C {lab_pin.sym} 240 130 0 0 {name=l2 lab=cgs}

T {common-gate device} 400 -20 0 0 0.25 0.25 {}
T {200 uA, source pole near 6 GHz} 400 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 100 0 0 {name=M1 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 70 0 0 {name=l3 lab=cgd}
C {lab_pin.sym} 420 100 0 0 {name=l4 lab=ib}
C {lab_pin.sym} 460 130 0 0 {name=l5 lab=cgs}
C {lab_pin.sym} 460 100 0 0 {name=l6 lab=vss}

T {source sink} 600 -20 0 0 0.25 0.25 {}
T {resistor, less noise than a mirror} 600 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 100 0 0 {name=R1 w=1e-6 l=2.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 70 0 0 {name=l7 lab=cgs}
C {lab_pin.sym} 640 130 0 0 {name=l8 lab=vss}

T {gate bias replica} 800 -20 0 0 0.25 0.25 {}
T {a quarter of M1 and R1 at 50 uA} 800 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 100 0 0 {name=M2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 70 0 0 {name=l9 lab=ib}
C {lab_pin.sym} 820 100 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 860 130 0 0 {name=l11 lab=rep}
C {lab_pin.sym} 860 100 0 0 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=R2 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 70 0 0 {name=l13 lab=rep}
C {lab_pin.sym} 1000 130 0 0 {name=l14 lab=vss}

T {gate bypass} 1160 -20 0 0 0.25 0.25 {}
T {2 pF keeps replica noise off the gate} 1160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 100 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 70 0 0 {name=l15 lab=ib}
C {lab_pin.sym} 1200 130 0 0 {name=l16 lab=vss}

T {steering pair} 200 220 0 0 0.25 0.25 {}
T {M3 to the primary, M4 to vdd} 200 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 340 0 0 {name=M3 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 310 0 0 {name=l17 lab=pri}
C {lab_pin.sym} 220 340 0 0 {name=l18 lab=steer_ref}
C {lab_pin.sym} 260 370 0 0 {name=l19 lab=cgd}
C {lab_pin.sym} 260 340 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 340 0 0 {name=M4 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 310 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 420 340 0 0 {name=l22 lab=steer}
C {lab_pin.sym} 460 370 0 0 {name=l23 lab=cgd}
C {lab_pin.sym} 460 340 0 0 {name=l24 lab=vss}

T {steering reference} 600 220 0 0 0.25 0.25 {}
T {0.875 vdd, the centre of the + range} 600 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 340 0 0 {name=R3 w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 310 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 640 370 0 0 {name=l26 lab=steer_ref}
C {sg13g2_pr/rhigh.sym} 800 340 0 0 {name=R4 w=0.5e-6 l=10.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 310 0 0 {name=l27 lab=steer_ref}
C {lab_pin.sym} 800 370 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 340 0 0 {name=C3 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 310 0 0 {name=l29 lab=steer_ref}
C {lab_pin.sym} 960 370 0 0 {name=l30 lab=vss}

T {vtune_p filter} 200 460 0 0 0.25 0.25 {}
T {40 kohm into 0.1 pF, shorted while fast is high} 200 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 240 580 0 0 {name=R5 w=0.5e-6 l=12.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 550 0 0 {name=l31 lab=vtune_p}
C {lab_pin.sym} 240 610 0 0 {name=l32 lab=gate_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 580 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 550 0 0 {name=l33 lab=vtune_p}
C {lab_pin.sym} 420 580 0 0 {name=l34 lab=fast}
C {lab_pin.sym} 460 610 0 0 {name=l35 lab=gate_p}
C {lab_pin.sym} 460 580 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 640 580 0 0 {name=C4 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 550 0 0 {name=l37 lab=gate_p}
C {lab_pin.sym} 640 610 0 0 {name=l38 lab=vss}

T {level shift} 800 460 0 0 0.25 0.25 {}
T {4 times the DAC diode into 4.7 kohm} 800 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 580 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 550 0 0 {name=l39 lab=steer}
C {lab_pin.sym} 820 580 0 0 {name=l40 lab=gate_p}
C {lab_pin.sym} 860 610 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 860 580 0 0 {name=l42 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 580 0 0 {name=R6 w=0.5e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 550 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1000 610 0 0 {name=l44 lab=steer}
C {sg13g2_pr/cap_cmim.sym} 1160 580 0 0 {name=C5 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 550 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1160 610 0 0 {name=l46 lab=steer}

T {vtune_n filter} 200 700 0 0 0.25 0.25 {}
T {40 kohm, shorted while fast is high} 200 720 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 240 820 0 0 {name=R7 w=0.5e-6 l=12.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 790 0 0 {name=l47 lab=vtune_n}
C {lab_pin.sym} 240 850 0 0 {name=l48 lab=gate_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 820 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 790 0 0 {name=l49 lab=vtune_n}
C {lab_pin.sym} 420 820 0 0 {name=l50 lab=fast}
C {lab_pin.sym} 460 850 0 0 {name=l51 lab=gate_n}
C {lab_pin.sym} 460 820 0 0 {name=l52 lab=vss}

T {common-source path} 600 700 0 0 0.25 0.25 {}
T {30 times the DAC diode, gate AC-coupled from cgs} 600 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 820 0 0 {name=C6 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 790 0 0 {name=l53 lab=cgs}
C {lab_pin.sym} 640 850 0 0 {name=l54 lab=gate_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 820 0 0 {name=M8 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 790 0 0 {name=l55 lab=pri}
C {lab_pin.sym} 820 820 0 0 {name=l56 lab=gate_n}
C {lab_pin.sym} 860 850 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 860 820 0 0 {name=l58 lab=vss}

T {switch charge cancel} 1000 700 0 0 0.25 0.25 {}
T {half-size dummies on the gate nodes, driven by fast inverted} 1000 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 820 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 790 0 0 {name=l65 lab=gate_p}
C {lab_pin.sym} 1020 820 0 0 {name=l66 lab=fast_n}
C {lab_pin.sym} 1060 850 0 0 {name=l67 lab=gate_p}
C {lab_pin.sym} 1060 820 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 820 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 790 0 0 {name=l69 lab=gate_n}
C {lab_pin.sym} 1180 820 0 0 {name=l70 lab=fast_n}
C {lab_pin.sym} 1220 850 0 0 {name=l71 lab=gate_n}
C {lab_pin.sym} 1220 820 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 820 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 790 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1340 820 0 0 {name=l74 lab=fast}
C {lab_pin.sym} 1380 850 0 0 {name=l75 lab=fast_n}
C {lab_pin.sym} 1380 820 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 820 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 790 0 0 {name=l77 lab=fast_n}
C {lab_pin.sym} 1500 820 0 0 {name=l78 lab=fast}
C {lab_pin.sym} 1540 850 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1540 820 0 0 {name=l80 lab=vss}

T {estimated wire loads} 200 940 0 0 0.25 0.25 {}
C {capa.sym} 240 1040 0 0 {name=C10 m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 240 1010 0 0 {name=l59 lab=cgs}
C {lab_pin.sym} 240 1070 0 0 {name=l60 lab=vss}
C {capa.sym} 440 1040 0 0 {name=C11 m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 440 1010 0 0 {name=l61 lab=cgd}
C {lab_pin.sym} 440 1070 0 0 {name=l62 lab=vss}
C {capa.sym} 640 1040 0 0 {name=C12 m=1 value=15f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 640 1010 0 0 {name=l63 lab=pri}
C {lab_pin.sym} 640 1070 0 0 {name=l64 lab=vss}
