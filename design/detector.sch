v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Detector with two sampled holds} 40 -1160 0 0 0.5 0.5 {}
C {ipin.sym} 60 -1060 0 0 {name=p1 lab=rfsense}
C {ipin.sym} 60 -1030 0 0 {name=p2 lab=sample_a}
C {ipin.sym} 60 -1000 0 0 {name=p3 lab=sample_b}
C {opin.sym} 60 -970 0 0 {name=p4 lab=va}
C {opin.sym} 60 -940 0 0 {name=p5 lab=vb}
C {iopin.sym} 60 -910 0 0 {name=p6 lab=ib}
C {iopin.sym} 60 -880 0 0 {name=p7 lab=vdd}
C {iopin.sym} 60 -850 0 0 {name=p8 lab=vss}
T {Bias and replicas} 200 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -800 0 0 {name=M1 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -830 0 1 {name=p9 lab=ib}
C {lab_pin.sym} 220 -800 0 0 {name=p10 lab=ib}
C {lab_pin.sym} 260 -770 0 1 {name=p11 lab=vss}
C {lab_pin.sym} 260 -800 0 1 {name=p12 lab=vss}
T {reference diode, pin near 0.4 V} 180 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -800 0 0 {name=M2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -830 0 1 {name=p13 lab=pb}
C {lab_pin.sym} 420 -800 0 0 {name=p14 lab=ib}
C {lab_pin.sym} 460 -770 0 1 {name=p15 lab=vss}
C {lab_pin.sym} 460 -800 0 1 {name=p16 lab=vss}
T {10 uA for the PMOS reference} 380 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -900 0 0 {name=M3 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -930 0 1 {name=p17 lab=vdd}
C {lab_pin.sym} 620 -900 0 0 {name=p18 lab=pb}
C {lab_pin.sym} 660 -870 0 1 {name=p19 lab=pb}
C {lab_pin.sym} 660 -900 0 1 {name=p20 lab=vdd}
T {PMOS reference, 2 um fingers throughout} 580 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -900 0 0 {name=M4 l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -930 0 1 {name=p21 lab=vdd}
C {lab_pin.sym} 820 -900 0 0 {name=p22 lab=pb}
C {lab_pin.sym} 860 -870 0 1 {name=p23 lab=ndr}
C {lab_pin.sym} 860 -900 0 1 {name=p24 lab=vdd}
T {20 uA keeps the gate bias stiff} 780 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -720 0 0 {name=M5 l=0.3u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -750 0 1 {name=p25 lab=ndr}
C {lab_pin.sym} 820 -720 0 0 {name=p26 lab=ndr}
C {lab_pin.sym} 860 -690 0 1 {name=p27 lab=vss}
C {lab_pin.sym} 860 -720 0 1 {name=p28 lab=vss}
T {replica of M9, same fingers} 780 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -900 0 0 {name=M6 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -930 0 1 {name=p29 lab=vdd}
C {lab_pin.sym} 1020 -900 0 0 {name=p30 lab=pb}
C {lab_pin.sym} 1060 -870 0 1 {name=p31 lab=vc}
C {lab_pin.sym} 1060 -900 0 1 {name=p32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -780 0 0 {name=M7 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -810 0 1 {name=p33 lab=vc}
C {lab_pin.sym} 1020 -780 0 0 {name=p34 lab=vc}
C {lab_pin.sym} 1060 -750 0 1 {name=p35 lab=ncr}
C {lab_pin.sym} 1060 -780 0 1 {name=p36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -660 0 0 {name=M8 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -690 0 1 {name=p37 lab=ncr}
C {lab_pin.sym} 1020 -660 0 0 {name=p38 lab=ncr}
C {lab_pin.sym} 1060 -630 0 1 {name=p39 lab=vss}
C {lab_pin.sym} 1060 -660 0 1 {name=p40 lab=vss}
T {cascode bias, holds the M9 drain at the replica's Vds} 980 -600 0 0 0.2 0.2 {}
T {Square-law detector} 200 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 240 -420 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -450 0 0 {name=p41 lab=rfsense}
C {lab_pin.sym} 240 -390 0 0 {name=p42 lab=vg}
T {150 fF coupling, rfout sees under 50 fF} 160 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 -420 0 0 {name=R1 w=0.5e-6 l=2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -450 0 0 {name=p43 lab=ndr}
C {lab_pin.sym} 400 -390 0 0 {name=p44 lab=vg}
T {5 kOhm, so the gate bias recovers in under 1 ns} 340 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 -420 0 0 {name=C2 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 -450 0 0 {name=p45 lab=ndr}
C {lab_pin.sym} 560 -390 0 0 {name=p46 lab=vss}
T {keeps RF out of the replica, kept small for speed} 500 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -420 0 0 {name=M9 l=0.3u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -450 0 1 {name=p47 lab=nd}
C {lab_pin.sym} 740 -420 0 0 {name=p48 lab=vg}
C {lab_pin.sym} 780 -390 0 1 {name=p49 lab=vss}
C {lab_pin.sym} 780 -420 0 1 {name=p50 lab=vss}
T {square-law device, weak inversion at 20 uA} 700 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 -420 0 0 {name=C3 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -450 0 0 {name=p51 lab=nd}
C {lab_pin.sym} 960 -390 0 0 {name=p52 lab=vss}
T {120 fF RF shunt, first filter pole} 900 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -500 0 0 {name=M10 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -530 0 1 {name=p53 lab=vn}
C {lab_pin.sym} 1140 -500 0 0 {name=p54 lab=vc}
C {lab_pin.sym} 1180 -470 0 1 {name=p55 lab=nd}
C {lab_pin.sym} 1180 -500 0 1 {name=p56 lab=vss}
T {cascode, sized as M7} 1100 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -560 0 0 {name=M11 l=1u w=14u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -590 0 1 {name=p57 lab=vdd}
C {lab_pin.sym} 1380 -560 0 0 {name=p58 lab=pb}
C {lab_pin.sym} 1420 -530 0 1 {name=p59 lab=nq}
C {lab_pin.sym} 1420 -560 0 1 {name=p60 lab=vdd}
T {17.5 uA mirrors the replica M5 current (20 uA), so only
2.5 uA of the M9 current reaches the load at no tone} 1340 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -440 0 0 {name=M12 l=0.5u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -470 0 1 {name=p61 lab=nq}
C {lab_pin.sym} 1380 -440 0 0 {name=p62 lab=vss}
C {lab_pin.sym} 1420 -410 0 1 {name=p63 lab=nd}
C {lab_pin.sym} 1420 -440 0 1 {name=p64 lab=vdd}
T {gate at vss: shields pb from the nd swing} 1340 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -500 0 0 {name=R2 w=0.5e-6 l=154e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -530 0 0 {name=p65 lab=vdd}
C {lab_pin.sym} 1600 -470 0 0 {name=p66 lab=vn}
T {80 kOhm load, rppd for a flat temperature slope; sets the step at ss_hot against the headroom at ss_cold} 1540 -440 0 0 0.2 0.2 {}
T {Follower and holds} 200 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -100 0 0 {name=M13 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -130 0 1 {name=p67 lab=pf}
C {lab_pin.sym} 220 -100 0 0 {name=p68 lab=ib}
C {lab_pin.sym} 260 -70 0 1 {name=p69 lab=vss}
C {lab_pin.sym} 260 -100 0 1 {name=p70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -200 0 0 {name=M14 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -230 0 1 {name=p71 lab=vdd}
C {lab_pin.sym} 420 -200 0 0 {name=p72 lab=pf}
C {lab_pin.sym} 460 -170 0 1 {name=p73 lab=pf}
C {lab_pin.sym} 460 -200 0 1 {name=p74 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -200 0 0 {name=M15 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -230 0 1 {name=p75 lab=vdd}
C {lab_pin.sym} 620 -200 0 0 {name=p76 lab=pf}
C {lab_pin.sym} 660 -170 0 1 {name=p77 lab=nf}
C {lab_pin.sym} 660 -200 0 1 {name=p78 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -60 0 0 {name=M16 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -90 0 1 {name=p79 lab=nf}
C {lab_pin.sym} 620 -60 0 0 {name=p80 lab=nf}
C {lab_pin.sym} 660 -30 0 1 {name=p81 lab=vss}
C {lab_pin.sym} 660 -60 0 1 {name=p82 lab=vss}
T {own bias tree: the follower's kick must not reach pb} 180 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -60 0 0 {name=M17 l=1u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -90 0 1 {name=p83 lab=fo}
C {lab_pin.sym} 820 -60 0 0 {name=p84 lab=nf}
C {lab_pin.sym} 860 -30 0 1 {name=p85 lab=vss}
C {lab_pin.sym} 860 -60 0 1 {name=p86 lab=vss}
T {120 uA follower sink, so the 2 pF hold settles within the settle cycle} 780 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -200 0 0 {name=M18 l=0.3u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -230 0 1 {name=p87 lab=vdd}
C {lab_pin.sym} 820 -200 0 0 {name=p88 lab=vn}
C {lab_pin.sym} 860 -170 0 1 {name=p89 lab=fo}
C {lab_pin.sym} 860 -200 0 1 {name=p90 lab=vss}
T {follower near weak inversion, keeps the held level high at ss_cold} 780 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -200 0 0 {name=M19 l=0.15u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -230 0 1 {name=p91 lab=fo}
C {lab_pin.sym} 1020 -200 0 0 {name=p92 lab=sample_a}
C {lab_pin.sym} 1060 -170 0 1 {name=p93 lab=va}
C {lab_pin.sym} 1060 -200 0 1 {name=p94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -200 0 0 {name=M20 l=0.15u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -230 0 1 {name=p95 lab=fo}
C {lab_pin.sym} 1220 -200 0 0 {name=p96 lab=sample_b}
C {lab_pin.sym} 1260 -170 0 1 {name=p97 lab=vb}
C {lab_pin.sym} 1260 -200 0 1 {name=p98 lab=vss}
T {track switches, L=0.15 u cuts hot leakage. Each has a half-size
dummy on the hold, driven from its own inverter, which cut the 5 mV
step that opening put on the hold 5 ns before the strobe.} 980 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1060 -60 0 0 {name=C4 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 -90 0 0 {name=p99 lab=va}
C {lab_pin.sym} 1060 -30 0 0 {name=p100 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1260 -60 0 0 {name=C5 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -90 0 0 {name=p101 lab=vb}
C {lab_pin.sym} 1260 -30 0 0 {name=p102 lab=vss}
T {2 pF holds. The comparator followers put about 28 fF on a hold
at each swap toggle, so 1 pF lost 0.28 mV of a 5 mV difference a toggle.
The held level falls as the tone grows.} 1100 0 0 0 0.2 0.2 {}
T {Estimated wire loads} 1500 -240 0 0 0.3 0.3 {}
C {capa.sym} 1500 -140 0 0 {name=C6 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 -170 0 0 {name=p103 lab=rfsense}
C {lab_pin.sym} 1500 -110 0 0 {name=p104 lab=vss}
C {capa.sym} 1600 -140 0 0 {name=C7 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 -170 0 0 {name=p105 lab=vn}
C {lab_pin.sym} 1600 -110 0 0 {name=p106 lab=vss}
C {capa.sym} 1700 -140 0 0 {name=C8 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 -170 0 0 {name=p107 lab=fo}
C {lab_pin.sym} 1700 -110 0 0 {name=p108 lab=vss}
C {capa.sym} 1800 -140 0 0 {name=C9 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 -170 0 0 {name=p109 lab=va}
C {lab_pin.sym} 1800 -110 0 0 {name=p110 lab=vss}
C {capa.sym} 1900 -140 0 0 {name=C10 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 -170 0 0 {name=p111 lab=vb}
C {lab_pin.sym} 1900 -110 0 0 {name=p112 lab=vss}
T {each an estimated wire load} 1500 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -200 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -230 0 1 {name=p113 lab=vdd}
C {lab_pin.sym} 1420 -200 0 0 {name=p114 lab=sample_a}
C {lab_pin.sym} 1460 -170 0 1 {name=p115 lab=sample_an}
C {lab_pin.sym} 1460 -200 0 1 {name=p116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -80 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -110 0 1 {name=p117 lab=sample_an}
C {lab_pin.sym} 1420 -80 0 0 {name=p118 lab=sample_a}
C {lab_pin.sym} 1460 -50 0 1 {name=p119 lab=vss}
C {lab_pin.sym} 1460 -80 0 1 {name=p120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -200 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -230 0 1 {name=p121 lab=vdd}
C {lab_pin.sym} 1620 -200 0 0 {name=p122 lab=sample_b}
C {lab_pin.sym} 1660 -170 0 1 {name=p123 lab=sample_bn}
C {lab_pin.sym} 1660 -200 0 1 {name=p124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -80 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -110 0 1 {name=p125 lab=sample_bn}
C {lab_pin.sym} 1620 -80 0 0 {name=p126 lab=sample_b}
C {lab_pin.sym} 1660 -50 0 1 {name=p127 lab=vss}
C {lab_pin.sym} 1660 -80 0 1 {name=p128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 -200 0 0 {name=M25 l=0.15u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -230 0 1 {name=p129 lab=va}
C {lab_pin.sym} 1820 -200 0 0 {name=p130 lab=sample_an}
C {lab_pin.sym} 1860 -170 0 1 {name=p131 lab=va}
C {lab_pin.sym} 1860 -200 0 1 {name=p132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -200 0 0 {name=M26 l=0.15u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 -230 0 1 {name=p133 lab=vb}
C {lab_pin.sym} 2020 -200 0 0 {name=p134 lab=sample_bn}
C {lab_pin.sym} 2060 -170 0 1 {name=p135 lab=vb}
C {lab_pin.sym} 2060 -200 0 1 {name=p136 lab=vss}
T {Switch dummies} 1400 -260 0 0 0.3 0.3 {}
T {inverters, so each dummy closes just after its switch opens} 1380 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -420 0 0 {name=C11 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -450 0 0 {name=p137 lab=vn}
C {lab_pin.sym} 1800 -390 0 0 {name=p138 lab=vss}
T {35 fF: 2 ns with the load, takes the tone ripple off vn} 1740 -360 0 0 0.2 0.2 {}
