v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Detector with two sampled holds} 40 -1560 0 0 0.5 0.5 {}
T {Typed out by design/detector_sch.py: change the script and run it again} 40 -1510 0 0 0.2 0.2 {}
C {ipin.sym} 60 -1460 0 0 {name=p1 lab=rfsense}
C {ipin.sym} 60 -1430 0 0 {name=p2 lab=sample_a}
C {ipin.sym} 60 -1400 0 0 {name=p3 lab=sample_b}
C {opin.sym} 60 -1370 0 0 {name=p4 lab=va}
C {opin.sym} 60 -1340 0 0 {name=p5 lab=vb}
C {iopin.sym} 60 -1310 0 0 {name=p6 lab=ib}
C {iopin.sym} 60 -1280 0 0 {name=p7 lab=vdd}
C {iopin.sym} 60 -1250 0 0 {name=p8 lab=vss}
T {Bias and replica} 200 -1460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -1200 0 0 {name=M1 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -1230 0 1 {name=p9 lab=ib}
C {lab_pin.sym} 220 -1200 0 0 {name=p10 lab=ib}
C {lab_pin.sym} 260 -1170 0 1 {name=p11 lab=vss}
C {lab_pin.sym} 260 -1200 0 1 {name=p12 lab=vss}
T {reference diode, pin near 0.4 V} 180 -1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -1200 0 0 {name=M2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -1230 0 1 {name=p13 lab=pb}
C {lab_pin.sym} 420 -1200 0 0 {name=p14 lab=ib}
C {lab_pin.sym} 460 -1170 0 1 {name=p15 lab=vss}
C {lab_pin.sym} 460 -1200 0 1 {name=p16 lab=vss}
T {10 uA for the PMOS reference} 380 -1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -1300 0 0 {name=M3 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -1330 0 1 {name=p17 lab=vdd}
C {lab_pin.sym} 620 -1300 0 0 {name=p18 lab=pb}
C {lab_pin.sym} 660 -1270 0 1 {name=p19 lab=pb}
C {lab_pin.sym} 660 -1300 0 1 {name=p20 lab=vdd}
T {PMOS reference, 2 um fingers throughout} 580 -1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -1300 0 0 {name=M4 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -1330 0 1 {name=p21 lab=vdd}
C {lab_pin.sym} 820 -1300 0 0 {name=p22 lab=pb}
C {lab_pin.sym} 860 -1270 0 1 {name=p23 lab=ndr}
C {lab_pin.sym} 860 -1300 0 1 {name=p24 lab=vdd}
T {10 uA into the replica} 780 -1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -1120 0 0 {name=M5 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -1150 0 1 {name=p25 lab=ndr}
C {lab_pin.sym} 820 -1120 0 0 {name=p26 lab=ndr}
C {lab_pin.sym} 860 -1090 0 1 {name=p27 lab=vss}
C {lab_pin.sym} 860 -1120 0 1 {name=p28 lab=vss}
T {replica of M9, a quarter of its fingers,
so M9 runs 40 uA on the same gate bias} 780 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -1300 0 0 {name=M6 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -1330 0 1 {name=p29 lab=vdd}
C {lab_pin.sym} 1020 -1300 0 0 {name=p30 lab=pb}
C {lab_pin.sym} 1060 -1270 0 1 {name=p31 lab=vc}
C {lab_pin.sym} 1060 -1300 0 1 {name=p32 lab=vdd}
T {5 uA load of the boost stage} 980 -1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -1120 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -1150 0 1 {name=p33 lab=vc}
C {lab_pin.sym} 1020 -1120 0 0 {name=p34 lab=nd}
C {lab_pin.sym} 1060 -1090 0 1 {name=p35 lab=vss}
C {lab_pin.sym} 1060 -1120 0 1 {name=p36 lab=vss}
T {cascode boost: sets nd near 0.35 V and lowers the cascode's input
resistance. With a plain cascode at 2.5 uA the output resistance of M9
took half of the signal current (13.6 against 26 mV at ss_hot).} 980 -1060 0 0 0.2 0.2 {}
T {Square-law detector} 200 -940 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 240 -820 0 0 {name=C1 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -850 0 0 {name=p37 lab=rfsense}
C {lab_pin.sym} 240 -790 0 0 {name=p38 lab=vg}
T {250 fF coupling into the gate of M9} 160 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 440 -820 0 0 {name=R1 w=0.5e-6 l=2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -850 0 0 {name=p39 lab=ndr}
C {lab_pin.sym} 440 -790 0 0 {name=p40 lab=vg}
T {5 kOhm, so the gate bias
recovers in under 1 ns} 380 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 -820 0 0 {name=C2 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -850 0 0 {name=p41 lab=ndr}
C {lab_pin.sym} 640 -790 0 0 {name=p42 lab=vss}
T {keeps RF out of the replica,
kept small for speed} 580 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -820 0 0 {name=M9 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -850 0 1 {name=p43 lab=nd}
C {lab_pin.sym} 820 -820 0 0 {name=p44 lab=vg}
C {lab_pin.sym} 860 -790 0 1 {name=p45 lab=vss}
C {lab_pin.sym} 860 -820 0 1 {name=p46 lab=vss}
T {square-law device near weak inversion; the least
length gives the most detected current for its
gate capacitance (0.4 uA for 0.5 dB at ss_hot, 35.5 mV)} 780 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1060 -820 0 0 {name=C3 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 -850 0 0 {name=p47 lab=nd}
C {lab_pin.sym} 1060 -790 0 0 {name=p48 lab=vss}
T {120 fF RF shunt, first filter pole. With
30 fF the output IM3 slope at ss_cold
was 2.2 against 3 (model bench)} 1000 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -900 0 0 {name=M10 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -930 0 1 {name=p49 lab=vn}
C {lab_pin.sym} 1220 -900 0 0 {name=p50 lab=vc}
C {lab_pin.sym} 1260 -870 0 1 {name=p51 lab=nd}
C {lab_pin.sym} 1260 -900 0 1 {name=p52 lab=vss}
T {cascode, 3.5 uA at zero} 1180 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -960 0 0 {name=M11 l=1u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -990 0 1 {name=p53 lab=vdd}
C {lab_pin.sym} 1420 -960 0 0 {name=p54 lab=pb}
C {lab_pin.sym} 1460 -930 0 1 {name=p55 lab=nq}
C {lab_pin.sym} 1460 -960 0 1 {name=p56 lab=vdd}
T {30 uA cancels most of the 40 uA of M9} 1380 -1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -820 0 0 {name=M12 l=0.5u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -850 0 1 {name=p57 lab=nq}
C {lab_pin.sym} 1420 -820 0 0 {name=p58 lab=vss}
C {lab_pin.sym} 1460 -790 0 1 {name=p59 lab=nd}
C {lab_pin.sym} 1460 -820 0 1 {name=p60 lab=vdd}
T {gate at vss: shields pb from the nd swing} 1380 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 -900 0 0 {name=R2 w=0.5e-6 l=144e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -930 0 0 {name=p61 lab=vdd}
C {lab_pin.sym} 1700 -870 0 0 {name=p62 lab=vn}
T {75 kOhm load, rppd for a flat temperature slope:
25 mV for 0.5 dB at ss_hot with 35.5 mV at rfout,
and about 2.5 ns with the 35 fF on vn} 1640 -840 0 0 0.2 0.2 {}
T {Level zeroing in reset} 200 -640 0 0 0.3 0.3 {}
T {While both holds track (reset only) the amplifier sets the trim source so that vn sits at vref,
and the trim gate is held from then on. This takes out the replica and cancellation mismatch and
the tone's own detected current, so the held level is the same for any gain and sample.} 200 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -440 0 0 {name=M27 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -470 0 1 {name=p63 lab=vdd}
C {lab_pin.sym} 220 -440 0 0 {name=p64 lab=naz}
C {lab_pin.sym} 260 -410 0 1 {name=p65 lab=nd}
C {lab_pin.sym} 260 -440 0 1 {name=p66 lab=vdd}
T {trim source at the square-law drain,
about 6.5 uA at zero without the tone;
the tone's detected current is added to it} 180 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 440 -440 0 0 {name=C12 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 440 -470 0 0 {name=p67 lab=naz}
C {lab_pin.sym} 440 -410 0 0 {name=p68 lab=vdd}
T {1 pF trim hold against vdd:
its leakage moved fo 0.07 mV
in 590 ns at ss_hot} 380 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -440 0 0 {name=M28 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -470 0 1 {name=p69 lab=naz}
C {lab_pin.sym} 620 -440 0 0 {name=p70 lab=az}
C {lab_pin.sym} 660 -410 0 1 {name=p71 lab=ob}
C {lab_pin.sym} 660 -440 0 1 {name=p72 lab=vss}
T {trim switch, long
to cut hot leakage} 580 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -440 0 0 {name=M29 l=0.5u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -470 0 1 {name=p73 lab=naz}
C {lab_pin.sym} 820 -440 0 0 {name=p74 lab=azb}
C {lab_pin.sym} 860 -410 0 1 {name=p75 lab=naz}
C {lab_pin.sym} 860 -440 0 1 {name=p76 lab=vss}
T {half-size dummy} 780 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -400 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -430 0 1 {name=p77 lab=azb}
C {lab_pin.sym} 1020 -400 0 0 {name=p78 lab=sample_a}
C {lab_pin.sym} 1060 -370 0 1 {name=p79 lab=nx}
C {lab_pin.sym} 1060 -400 0 1 {name=p80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -280 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -310 0 1 {name=p81 lab=nx}
C {lab_pin.sym} 1020 -280 0 0 {name=p82 lab=sample_b}
C {lab_pin.sym} 1060 -250 0 1 {name=p83 lab=vss}
C {lab_pin.sym} 1060 -280 0 1 {name=p84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -500 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -530 0 1 {name=p85 lab=vdd}
C {lab_pin.sym} 1220 -500 0 0 {name=p86 lab=sample_a}
C {lab_pin.sym} 1260 -470 0 1 {name=p87 lab=azb}
C {lab_pin.sym} 1260 -500 0 1 {name=p88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -500 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -530 0 1 {name=p89 lab=vdd}
C {lab_pin.sym} 1420 -500 0 0 {name=p90 lab=sample_b}
C {lab_pin.sym} 1460 -470 0 1 {name=p91 lab=azb}
C {lab_pin.sym} 1460 -500 0 1 {name=p92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -500 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -530 0 1 {name=p93 lab=vdd}
C {lab_pin.sym} 1620 -500 0 0 {name=p94 lab=azb}
C {lab_pin.sym} 1660 -470 0 1 {name=p95 lab=az}
C {lab_pin.sym} 1660 -500 0 1 {name=p96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -380 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -410 0 1 {name=p97 lab=az}
C {lab_pin.sym} 1620 -380 0 0 {name=p98 lab=azb}
C {lab_pin.sym} 1660 -350 0 1 {name=p99 lab=vss}
C {lab_pin.sym} 1660 -380 0 1 {name=p100 lab=vss}
T {az high while sample_a and sample_b are both high} 1040 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -120 0 0 {name=M36 l=1u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -150 0 1 {name=p101 lab=nt}
C {lab_pin.sym} 220 -120 0 0 {name=p102 lab=ib}
C {lab_pin.sym} 260 -90 0 1 {name=p103 lab=vss}
C {lab_pin.sym} 260 -120 0 1 {name=p104 lab=vss}
T {12 uA tail: with 4 uA the
zero slewed for over 100 ns
after a strong tone} 180 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -200 0 0 {name=M37 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -230 0 1 {name=p105 lab=oa}
C {lab_pin.sym} 420 -200 0 0 {name=p106 lab=vn}
C {lab_pin.sym} 460 -170 0 1 {name=p107 lab=nt}
C {lab_pin.sym} 460 -200 0 1 {name=p108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -200 0 0 {name=M38 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -230 0 1 {name=p109 lab=ob}
C {lab_pin.sym} 620 -200 0 0 {name=p110 lab=vref}
C {lab_pin.sym} 660 -170 0 1 {name=p111 lab=nt}
C {lab_pin.sym} 660 -200 0 1 {name=p112 lab=vss}
T {small gates keep vn fast; the pair into the 1 pF
hold sets the zeroing loop's dominant pole} 380 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -320 0 0 {name=M39 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -350 0 1 {name=p113 lab=vdd}
C {lab_pin.sym} 420 -320 0 0 {name=p114 lab=oa}
C {lab_pin.sym} 460 -290 0 1 {name=p115 lab=oa}
C {lab_pin.sym} 460 -320 0 1 {name=p116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -320 0 0 {name=M40 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -350 0 1 {name=p117 lab=vdd}
C {lab_pin.sym} 620 -320 0 0 {name=p118 lab=oa}
C {lab_pin.sym} 660 -290 0 1 {name=p119 lab=ob}
C {lab_pin.sym} 660 -320 0 1 {name=p120 lab=vdd}
T {mirror load, 1 um long to match} 380 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -120 0 0 {name=M41 l=1u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -150 0 1 {name=p121 lab=vref}
C {lab_pin.sym} 820 -120 0 0 {name=p122 lab=ib}
C {lab_pin.sym} 860 -90 0 1 {name=p123 lab=vss}
C {lab_pin.sym} 860 -120 0 1 {name=p124 lab=vss}
C {sg13g2_pr/rppd.sym} 1040 -200 0 0 {name=R3 w=0.5e-6 l=144e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -230 0 0 {name=p125 lab=vdd}
C {lab_pin.sym} 1040 -170 0 0 {name=p126 lab=vref}
T {vref = vdd - 3.5 uA x R3, R3 matched to R2, so the cascode
carries 3.5 uA at zero and vn sits 0.26 V below vdd, which puts
the held level at 0.30 to 0.43 V over mismatch at ss_cold and ss_hot} 840 -60 0 0 0.2 0.2 {}
T {Follower and holds} 200 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 220 0 0 {name=M13 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 190 0 1 {name=p127 lab=pf}
C {lab_pin.sym} 220 220 0 0 {name=p128 lab=ib}
C {lab_pin.sym} 260 250 0 1 {name=p129 lab=vss}
C {lab_pin.sym} 260 220 0 1 {name=p130 lab=vss}
T {5 uA} 180 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 120 0 0 {name=M14 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 90 0 1 {name=p131 lab=vdd}
C {lab_pin.sym} 420 120 0 0 {name=p132 lab=pf}
C {lab_pin.sym} 460 150 0 1 {name=p133 lab=pf}
C {lab_pin.sym} 460 120 0 1 {name=p134 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 120 0 0 {name=M15 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 90 0 1 {name=p135 lab=vdd}
C {lab_pin.sym} 620 120 0 0 {name=p136 lab=pf}
C {lab_pin.sym} 660 150 0 1 {name=p137 lab=nf}
C {lab_pin.sym} 660 120 0 1 {name=p138 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 0 {name=M16 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=p139 lab=nf}
C {lab_pin.sym} 620 260 0 0 {name=p140 lab=nf}
C {lab_pin.sym} 660 290 0 1 {name=p141 lab=vss}
C {lab_pin.sym} 660 260 0 1 {name=p142 lab=vss}
T {own bias tree: the follower's kick must not reach pb} 180 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 260 0 0 {name=M17 l=1u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=p143 lab=fo}
C {lab_pin.sym} 820 260 0 0 {name=p144 lab=nf}
C {lab_pin.sym} 860 290 0 1 {name=p145 lab=vss}
C {lab_pin.sym} 860 260 0 1 {name=p146 lab=vss}
T {80 uA follower sink} 780 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 120 0 0 {name=M18 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 90 0 1 {name=p147 lab=vdd}
C {lab_pin.sym} 820 120 0 0 {name=p148 lab=vn}
C {lab_pin.sym} 860 150 0 1 {name=p149 lab=fo}
C {lab_pin.sym} 860 120 0 1 {name=p150 lab=vss}
T {follower near weak inversion, small
gate load on vn} 780 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 120 0 0 {name=M19 l=0.15u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 90 0 1 {name=p151 lab=fo}
C {lab_pin.sym} 1020 120 0 0 {name=p152 lab=sample_a}
C {lab_pin.sym} 1060 150 0 1 {name=p153 lab=va}
C {lab_pin.sym} 1060 120 0 1 {name=p154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 120 0 0 {name=M20 l=0.15u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 90 0 1 {name=p155 lab=fo}
C {lab_pin.sym} 1220 120 0 0 {name=p156 lab=sample_b}
C {lab_pin.sym} 1260 150 0 1 {name=p157 lab=vb}
C {lab_pin.sym} 1260 120 0 1 {name=p158 lab=vss}
T {track switches, L=0.15 u cuts hot leakage, 16 um, so the
switch adds little to the follower's 1.6 ns on 2 pF. Each has a half-size dummy on the
hold, driven from its own inverter.} 980 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1060 260 0 0 {name=C4 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=p159 lab=va}
C {lab_pin.sym} 1060 290 0 0 {name=p160 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1260 260 0 0 {name=C5 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 230 0 0 {name=p161 lab=vb}
C {lab_pin.sym} 1260 290 0 0 {name=p162 lab=vss}
T {2 pF holds. The comparator followers put about 28 fF on a hold
at each swap toggle, so 1 pF lost 0.28 mV of a 5 mV difference a toggle.
The held level falls as the tone grows.} 1100 320 0 0 0.2 0.2 {}
T {Switch dummies} 1400 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 120 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 90 0 1 {name=p163 lab=vdd}
C {lab_pin.sym} 1420 120 0 0 {name=p164 lab=sample_a}
C {lab_pin.sym} 1460 150 0 1 {name=p165 lab=sample_an}
C {lab_pin.sym} 1460 120 0 1 {name=p166 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 240 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 210 0 1 {name=p167 lab=sample_an}
C {lab_pin.sym} 1420 240 0 0 {name=p168 lab=sample_a}
C {lab_pin.sym} 1460 270 0 1 {name=p169 lab=vss}
C {lab_pin.sym} 1460 240 0 1 {name=p170 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 120 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 90 0 1 {name=p171 lab=vdd}
C {lab_pin.sym} 1620 120 0 0 {name=p172 lab=sample_b}
C {lab_pin.sym} 1660 150 0 1 {name=p173 lab=sample_bn}
C {lab_pin.sym} 1660 120 0 1 {name=p174 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 240 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 210 0 1 {name=p175 lab=sample_bn}
C {lab_pin.sym} 1620 240 0 0 {name=p176 lab=sample_b}
C {lab_pin.sym} 1660 270 0 1 {name=p177 lab=vss}
C {lab_pin.sym} 1660 240 0 1 {name=p178 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 120 0 0 {name=M25 l=0.15u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 90 0 1 {name=p179 lab=va}
C {lab_pin.sym} 1820 120 0 0 {name=p180 lab=sample_an}
C {lab_pin.sym} 1860 150 0 1 {name=p181 lab=va}
C {lab_pin.sym} 1860 120 0 1 {name=p182 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 120 0 0 {name=M26 l=0.15u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 90 0 1 {name=p183 lab=vb}
C {lab_pin.sym} 2020 120 0 0 {name=p184 lab=sample_bn}
C {lab_pin.sym} 2060 150 0 1 {name=p185 lab=vb}
C {lab_pin.sym} 2060 120 0 1 {name=p186 lab=vss}
T {inverters, so each dummy closes just after its switch opens} 1380 300 0 0 0.2 0.2 {}
T {Estimated wire loads} 1900 -940 0 0 0.3 0.3 {}
C {capa.sym} 1900 -840 0 0 {name=C6 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 -870 0 0 {name=p187 lab=rfsense}
C {lab_pin.sym} 1900 -810 0 0 {name=p188 lab=vss}
C {capa.sym} 2000 -840 0 0 {name=C7 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 -870 0 0 {name=p189 lab=vn}
C {lab_pin.sym} 2000 -810 0 0 {name=p190 lab=vss}
C {capa.sym} 2100 -840 0 0 {name=C8 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 -870 0 0 {name=p191 lab=fo}
C {lab_pin.sym} 2100 -810 0 0 {name=p192 lab=vss}
C {capa.sym} 2200 -840 0 0 {name=C9 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2200 -870 0 0 {name=p193 lab=va}
C {lab_pin.sym} 2200 -810 0 0 {name=p194 lab=vss}
C {capa.sym} 2300 -840 0 0 {name=C10 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2300 -870 0 0 {name=p195 lab=vb}
C {lab_pin.sym} 2300 -810 0 0 {name=p196 lab=vss}
T {each an estimated wire load} 1900 -780 0 0 0.2 0.2 {}
