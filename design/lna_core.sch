v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {LNA core} 0 -420 0 0 0.6 0.6 {}
T {Coils Ls and Lload sit outside the cell, on src and drain.} 0 -370 0 0 0.3 0.3 {}

C {ipin.sym} 40 -260 0 0 {name=p1 lab=gate_in}
C {iopin.sym} 40 -230 0 0 {name=p2 lab=src}
C {iopin.sym} 40 -200 0 0 {name=p3 lab=drain}
C {opin.sym} 40 -170 0 0 {name=p4 lab=rfout}
C {iopin.sym} 40 -140 0 0 {name=p5 lab=sense}
C {ipin.sym} 40 -110 0 0 {name=p6 lab=ib}
C {iopin.sym} 40 -80 0 0 {name=p7 lab=vdd}
C {iopin.sym} 40 -50 0 0 {name=p8 lab=vss}

T {input DC block} 200 -20 0 0 0.25 0.25 {}
T {3 pF, 22 ohm at 2.44 GHz} 200 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 100 0 0 {name=C1 model=cap_cmim w=44e-6 l=44e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 70 0 0 {name=l1 lab=gate_in}
C {lab_pin.sym} 240 130 0 0 {name=l2 lab=sense}

T {gate bias} 400 -20 0 0 0.25 0.25 {}
T {8 kohm keeps its noise near 0.1 dB} 400 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 100 0 0 {name=R1 w=0.5e-6 l=15.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 70 0 0 {name=l3 lab=sense}
C {lab_pin.sym} 440 130 0 0 {name=l4 lab=ib}

T {bias diode} 600 -20 0 0 0.25 0.25 {}
T {50 uA sets 4.2 mA in M1} 600 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 100 0 0 {name=M3 l=0.13u w=6.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 70 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 620 100 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 660 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 660 100 0 0 {name=l8 lab=vss}

T {diode bypass} 800 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 840 100 0 0 {name=C2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 70 0 0 {name=l9 lab=ib}
C {lab_pin.sym} 840 130 0 0 {name=l10 lab=vss}

T {M1 input device} 200 220 0 0 0.25 0.25 {}
T {440 um sets the match at 2.44 GHz with Ls} 200 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 340 0 0 {name=M1 l=0.13u w=440u ng=44 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 310 0 0 {name=l11 lab=casc}
C {lab_pin.sym} 220 340 0 0 {name=l12 lab=sense}
C {lab_pin.sym} 260 370 0 0 {name=l13 lab=src}
C {lab_pin.sym} 260 340 0 0 {name=l14 lab=vss}

T {M2 cascode} 400 220 0 0 0.25 0.25 {}
T {220 um, gate on vdd: a higher Vgs lifts the drain's saturation edge by little, and less casc capacitance} 400 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 340 0 0 {name=M2 l=0.13u w=220u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 310 0 0 {name=l15 lab=drain}
C {lab_pin.sym} 420 340 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 460 370 0 0 {name=l17 lab=casc}
C {lab_pin.sym} 460 340 0 0 {name=l18 lab=vss}

T {output tank} 600 220 0 0 0.25 0.25 {}
T {with the tap's share, tunes Lload to 2.44 GHz} 600 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 340 0 0 {name=C3 model=cap_cmim w=16.8e-6 l=16.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 310 0 0 {name=l19 lab=drain}
C {lab_pin.sym} 640 370 0 0 {name=l20 lab=vss}

T {output tap} 800 220 0 0 0.25 0.25 {}
T {steps 50 ohm up to about 160 ohm, so the drain swing at -25 dBm a tone keeps M2 saturated} 800 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 340 0 0 {name=C4 model=cap_cmim w=25.6e-6 l=25.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 310 0 0 {name=l21 lab=drain}
C {lab_pin.sym} 840 370 0 0 {name=l22 lab=rfout}

