v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator with input swap and followers} 40 -1260 0 0 0.5 0.5 {}
C {ipin.sym} 60 -1160 0 0 {name=p1 lab=va}
C {ipin.sym} 60 -1130 0 0 {name=p2 lab=vb}
C {ipin.sym} 60 -1100 0 0 {name=p3 lab=swap}
C {ipin.sym} 60 -1070 0 0 {name=p4 lab=clk}
C {opin.sym} 60 -1040 0 0 {name=p5 lab=dec}
C {iopin.sym} 60 -1010 0 0 {name=p6 lab=ib}
C {iopin.sym} 60 -980 0 0 {name=p7 lab=vdd}
C {iopin.sym} 60 -950 0 0 {name=p8 lab=vss}
T {Bias} 200 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -900 0 0 {name=M1 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -930 0 1 {name=p9 lab=ib}
C {lab_pin.sym} 220 -900 0 0 {name=p10 lab=ib}
C {lab_pin.sym} 260 -870 0 1 {name=p11 lab=vss}
C {lab_pin.sym} 260 -900 0 1 {name=p12 lab=vss}
T {reference diode, 50 uA} 180 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -900 0 0 {name=M2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -930 0 1 {name=p13 lab=pb}
C {lab_pin.sym} 420 -900 0 0 {name=p14 lab=ib}
C {lab_pin.sym} 460 -870 0 1 {name=p15 lab=vss}
C {lab_pin.sym} 460 -900 0 1 {name=p16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -1000 0 0 {name=M3 l=4u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -1030 0 1 {name=p17 lab=vdd}
C {lab_pin.sym} 620 -1000 0 0 {name=p18 lab=pb}
C {lab_pin.sym} 660 -970 0 1 {name=p19 lab=pb}
C {lab_pin.sym} 660 -1000 0 1 {name=p20 lab=vdd}
T {10 uA PMOS reference, same L as the loads} 580 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -1000 0 0 {name=M4 l=4u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -1030 0 1 {name=p21 lab=vdd}
C {lab_pin.sym} 820 -1000 0 0 {name=p22 lab=pb}
C {lab_pin.sym} 860 -970 0 1 {name=p23 lab=sa}
C {lab_pin.sym} 860 -1000 0 1 {name=p24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -1000 0 0 {name=M5 l=4u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -1030 0 1 {name=p25 lab=vdd}
C {lab_pin.sym} 1020 -1000 0 0 {name=p26 lab=pb}
C {lab_pin.sym} 1060 -970 0 1 {name=p27 lab=sb}
C {lab_pin.sym} 1060 -1000 0 1 {name=p28 lab=vdd}
T {40 uA follower loads. 512 um2 keeps their current mismatch near 0.1 mV
at the followers, and W/L of 32 keeps Vdsat low for the top of the held range.} 780 -1070 0 0 0.2 0.2 {}
T {Hold followers} 1300 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -900 0 0 {name=M6 l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -930 0 1 {name=p29 lab=sa}
C {lab_pin.sym} 1320 -900 0 0 {name=p30 lab=inp}
C {lab_pin.sym} 1360 -870 0 1 {name=p31 lab=vss}
C {lab_pin.sym} 1360 -900 0 1 {name=p32 lab=sa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -900 0 0 {name=M7 l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 -930 0 1 {name=p33 lab=sb}
C {lab_pin.sym} 1520 -900 0 0 {name=p34 lab=inn}
C {lab_pin.sym} 1560 -870 0 1 {name=p35 lab=vss}
C {lab_pin.sym} 1560 -900 0 1 {name=p36 lab=sb}
T {40 um2 each. The kit gives 2.2 mV um a device for the sg13_lv PMOS
threshold (sg13g2_lv_pmos_delvto_mm), so the two followers add 0.49 mV sigma,
and the 2 nm length spread (dl_mm) up to 0.35 mV more. They cannot grow: the
input node carries 45 to 48 fF with the swap switches, and every toggle shares
it with the 2 pF holds. A longer L cut the sigma a little but slowed the
output and raised the toggle above 0.1 mV at ff_cold. Bulk at source, so
the gate sees Cgs only through the follower loss. W/L of 160 keeps them near
weak inversion: at W/L of 10 the output took 3 ns to settle.} 1280 -840 0 0 0.2 0.2 {}
T {Input swap} 200 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -640 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -670 0 1 {name=p37 lab=vdd}
C {lab_pin.sym} 220 -640 0 0 {name=p38 lab=swap}
C {lab_pin.sym} 260 -610 0 1 {name=p39 lab=swapb}
C {lab_pin.sym} 260 -640 0 1 {name=p40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -520 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -550 0 1 {name=p41 lab=swapb}
C {lab_pin.sym} 220 -520 0 0 {name=p42 lab=swap}
C {lab_pin.sym} 260 -490 0 1 {name=p43 lab=vss}
C {lab_pin.sym} 260 -520 0 1 {name=p44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -600 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -630 0 1 {name=p45 lab=va}
C {lab_pin.sym} 420 -600 0 0 {name=p46 lab=swapb}
C {lab_pin.sym} 460 -570 0 1 {name=p47 lab=inp}
C {lab_pin.sym} 460 -600 0 1 {name=p48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -600 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -630 0 1 {name=p49 lab=va}
C {lab_pin.sym} 620 -600 0 0 {name=p50 lab=swap}
C {lab_pin.sym} 660 -570 0 1 {name=p51 lab=inp}
C {lab_pin.sym} 660 -600 0 1 {name=p52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -600 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -630 0 1 {name=p53 lab=vb}
C {lab_pin.sym} 820 -600 0 0 {name=p54 lab=swapb}
C {lab_pin.sym} 860 -570 0 1 {name=p55 lab=inn}
C {lab_pin.sym} 860 -600 0 1 {name=p56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -600 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -630 0 1 {name=p57 lab=vb}
C {lab_pin.sym} 1020 -600 0 0 {name=p58 lab=swap}
C {lab_pin.sym} 1060 -570 0 1 {name=p59 lab=inn}
C {lab_pin.sym} 1060 -600 0 1 {name=p60 lab=vdd}
T {swap = 0: va to the positive side. Small switches, because they
only charge the follower gates and their injection lands on the holds.} 440 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -600 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -630 0 1 {name=p61 lab=vb}
C {lab_pin.sym} 1220 -600 0 0 {name=p62 lab=swap}
C {lab_pin.sym} 1260 -570 0 1 {name=p63 lab=inp}
C {lab_pin.sym} 1260 -600 0 1 {name=p64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -600 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -630 0 1 {name=p65 lab=vb}
C {lab_pin.sym} 1420 -600 0 0 {name=p66 lab=swapb}
C {lab_pin.sym} 1460 -570 0 1 {name=p67 lab=inp}
C {lab_pin.sym} 1460 -600 0 1 {name=p68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -600 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -630 0 1 {name=p69 lab=va}
C {lab_pin.sym} 1620 -600 0 0 {name=p70 lab=swap}
C {lab_pin.sym} 1660 -570 0 1 {name=p71 lab=inn}
C {lab_pin.sym} 1660 -600 0 1 {name=p72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -600 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 -630 0 1 {name=p73 lab=va}
C {lab_pin.sym} 1820 -600 0 0 {name=p74 lab=swapb}
C {lab_pin.sym} 1860 -570 0 1 {name=p75 lab=inn}
C {lab_pin.sym} 1860 -600 0 1 {name=p76 lab=vdd}
T {swap = 1: vb to the positive side} 1240 -530 0 0 0.2 0.2 {}
T {Clock inverter and preamplifiers} 200 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -340 0 0 {name=M18 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -370 0 1 {name=p77 lab=vdd}
C {lab_pin.sym} 220 -340 0 0 {name=p78 lab=clk}
C {lab_pin.sym} 260 -310 0 1 {name=p79 lab=clkb}
C {lab_pin.sym} 260 -340 0 1 {name=p80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -220 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -250 0 1 {name=p81 lab=clkb}
C {lab_pin.sym} 220 -220 0 0 {name=p82 lab=clk}
C {lab_pin.sym} 260 -190 0 1 {name=p83 lab=vss}
C {lab_pin.sym} 260 -220 0 1 {name=p84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -200 0 0 {name=M20 l=1u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -230 0 1 {name=p85 lab=ptail}
C {lab_pin.sym} 420 -200 0 0 {name=p86 lab=ib}
C {lab_pin.sym} 460 -170 0 1 {name=p87 lab=vss}
C {lab_pin.sym} 460 -200 0 1 {name=p88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -300 0 0 {name=M21 l=1u w=128u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -330 0 1 {name=p89 lab=pn}
C {lab_pin.sym} 620 -300 0 0 {name=p90 lab=sa}
C {lab_pin.sym} 660 -270 0 1 {name=p91 lab=ptail}
C {lab_pin.sym} 660 -300 0 1 {name=p92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -300 0 0 {name=M22 l=1u w=128u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -330 0 1 {name=p93 lab=pp}
C {lab_pin.sym} 820 -300 0 0 {name=p94 lab=sb}
C {lab_pin.sym} 860 -270 0 1 {name=p95 lab=ptail}
C {lab_pin.sym} 860 -300 0 1 {name=p96 lab=vss}
T {128 um2 pair, 90 uA tail. The kit gives 3.9 mV um a device for the
sg13_lv NMOS threshold (sg13g2_lv_nmos_delvto_mm), so 0.34 mV a device and
0.49 mV for the pair. A larger pair loads the followers and leaves more of
the previous held difference at the strobe. W/L of 128 keeps it near weak
inversion, where the 0.3 V drop gives the most gain. No cascodes: with their
gate at vdd the pair ran in triode above a held level of 0.3 V at ss_cold.} 580 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 -420 0 0 {name=R1 w=2e-6 l=51.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -450 0 0 {name=p97 lab=vdd}
C {lab_pin.sym} 640 -390 0 0 {name=p98 lab=pn}
C {sg13g2_pr/rppd.sym} 840 -420 0 0 {name=R2 w=2e-6 l=51.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -450 0 0 {name=p99 lab=vdd}
C {lab_pin.sym} 840 -390 0 0 {name=p100 lab=pp}
T {6.7 kOhm loads, 0.3 V drop, wide for matching. The low resistance
sets the pole at pn and pp, which decides how much of the previous
held difference is left at the strobe.} 700 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -200 0 0 {name=M23 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -230 0 1 {name=p101 lab=ptail2}
C {lab_pin.sym} 1020 -200 0 0 {name=p102 lab=ib}
C {lab_pin.sym} 1060 -170 0 1 {name=p103 lab=vss}
C {lab_pin.sym} 1060 -200 0 1 {name=p104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -300 0 0 {name=M24 l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -330 0 1 {name=p105 lab=qn}
C {lab_pin.sym} 1220 -300 0 0 {name=p106 lab=pp}
C {lab_pin.sym} 1260 -270 0 1 {name=p107 lab=ptail2}
C {lab_pin.sym} 1260 -300 0 1 {name=p108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -300 0 0 {name=M25 l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -330 0 1 {name=p109 lab=qp}
C {lab_pin.sym} 1420 -300 0 0 {name=p110 lab=pn}
C {lab_pin.sym} 1460 -270 0 1 {name=p111 lab=ptail2}
C {lab_pin.sym} 1460 -300 0 1 {name=p112 lab=vss}
C {sg13g2_pr/rppd.sym} 1240 -420 0 0 {name=R3 w=1e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 -450 0 0 {name=p113 lab=vdd}
C {lab_pin.sym} 1240 -390 0 0 {name=p114 lab=qn}
C {sg13g2_pr/rppd.sym} 1440 -420 0 0 {name=R4 w=1e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -450 0 0 {name=p115 lab=vdd}
C {lab_pin.sym} 1440 -390 0 0 {name=p116 lab=qp}
T {Second stage isolates the first from the latch kickback, 15 kOhm loads} 1180 -240 0 0 0.2 0.2 {}
T {StrongARM latch, evaluates while clk is low} 200 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 100 0 0 {name=M26 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 70 0 1 {name=p117 lab=tail}
C {lab_pin.sym} 220 100 0 0 {name=p118 lab=clkb}
C {lab_pin.sym} 260 130 0 1 {name=p119 lab=vss}
C {lab_pin.sym} 260 100 0 1 {name=p120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 100 0 0 {name=M27 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 70 0 1 {name=p121 lab=x}
C {lab_pin.sym} 420 100 0 0 {name=p122 lab=qp}
C {lab_pin.sym} 460 130 0 1 {name=p123 lab=tail}
C {lab_pin.sym} 460 100 0 1 {name=p124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 100 0 0 {name=M28 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 70 0 1 {name=p125 lab=y}
C {lab_pin.sym} 620 100 0 0 {name=p126 lab=qn}
C {lab_pin.sym} 660 130 0 1 {name=p127 lab=tail}
C {lab_pin.sym} 660 100 0 1 {name=p128 lab=vss}
T {small pair: less kickback, offset divided by the preamp gain} 380 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 100 0 0 {name=M29 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 70 0 1 {name=p129 lab=outn}
C {lab_pin.sym} 820 100 0 0 {name=p130 lab=outp}
C {lab_pin.sym} 860 130 0 1 {name=p131 lab=x}
C {lab_pin.sym} 860 100 0 1 {name=p132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 100 0 0 {name=M30 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 70 0 1 {name=p133 lab=outp}
C {lab_pin.sym} 1020 100 0 0 {name=p134 lab=outn}
C {lab_pin.sym} 1060 130 0 1 {name=p135 lab=y}
C {lab_pin.sym} 1060 100 0 1 {name=p136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 100 0 0 {name=M31 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 70 0 1 {name=p137 lab=vdd}
C {lab_pin.sym} 1220 100 0 0 {name=p138 lab=outp}
C {lab_pin.sym} 1260 130 0 1 {name=p139 lab=outn}
C {lab_pin.sym} 1260 100 0 1 {name=p140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 100 0 0 {name=M32 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 70 0 1 {name=p141 lab=vdd}
C {lab_pin.sym} 1420 100 0 0 {name=p142 lab=outn}
C {lab_pin.sym} 1460 130 0 1 {name=p143 lab=outp}
C {lab_pin.sym} 1460 100 0 1 {name=p144 lab=vdd}
T {L = 0.5 u for matching} 840 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 100 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 70 0 1 {name=p145 lab=vdd}
C {lab_pin.sym} 1620 100 0 0 {name=p146 lab=clkb}
C {lab_pin.sym} 1660 130 0 1 {name=p147 lab=outn}
C {lab_pin.sym} 1660 100 0 1 {name=p148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 100 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 70 0 1 {name=p149 lab=vdd}
C {lab_pin.sym} 1820 100 0 0 {name=p150 lab=clkb}
C {lab_pin.sym} 1860 130 0 1 {name=p151 lab=outp}
C {lab_pin.sym} 1860 100 0 1 {name=p152 lab=vdd}
T {x, y, outp and outn are all reset and equalised while clk is high,
so no decision is left on the latch for the next one} 1580 160 0 0 0.2 0.2 {}
T {Output inverters and SR latch} 200 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 300 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 270 0 1 {name=p153 lab=vdd}
C {lab_pin.sym} 220 300 0 0 {name=p154 lab=outn}
C {lab_pin.sym} 260 330 0 1 {name=p155 lab=sn}
C {lab_pin.sym} 260 300 0 1 {name=p156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 300 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 270 0 1 {name=p157 lab=sn}
C {lab_pin.sym} 420 300 0 0 {name=p158 lab=outn}
C {lab_pin.sym} 460 330 0 1 {name=p159 lab=vss}
C {lab_pin.sym} 460 300 0 1 {name=p160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 300 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 270 0 1 {name=p161 lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=p162 lab=outp}
C {lab_pin.sym} 660 330 0 1 {name=p163 lab=rn}
C {lab_pin.sym} 660 300 0 1 {name=p164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 300 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 270 0 1 {name=p165 lab=rn}
C {lab_pin.sym} 820 300 0 0 {name=p166 lab=outp}
C {lab_pin.sym} 860 330 0 1 {name=p167 lab=vss}
C {lab_pin.sym} 860 300 0 1 {name=p168 lab=vss}
T {Identical inverters load outn and outp the same in every latch state.
The latch gates loaded them by state and gave millivolts of hysteresis.
Their low threshold ignores the common dip before regeneration.} 180 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 300 0 0 {name=M39 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 270 0 1 {name=p169 lab=vdd}
C {lab_pin.sym} 1020 300 0 0 {name=p170 lab=rn}
C {lab_pin.sym} 1060 330 0 1 {name=p171 lab=na}
C {lab_pin.sym} 1060 300 0 1 {name=p172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 300 0 0 {name=M40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 270 0 1 {name=p173 lab=na}
C {lab_pin.sym} 1220 300 0 0 {name=p174 lab=decb}
C {lab_pin.sym} 1260 330 0 1 {name=p175 lab=dec}
C {lab_pin.sym} 1260 300 0 1 {name=p176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 300 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 270 0 1 {name=p177 lab=dec}
C {lab_pin.sym} 1420 300 0 0 {name=p178 lab=rn}
C {lab_pin.sym} 1460 330 0 1 {name=p179 lab=vss}
C {lab_pin.sym} 1460 300 0 1 {name=p180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 300 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 270 0 1 {name=p181 lab=dec}
C {lab_pin.sym} 1620 300 0 0 {name=p182 lab=decb}
C {lab_pin.sym} 1660 330 0 1 {name=p183 lab=vss}
C {lab_pin.sym} 1660 300 0 1 {name=p184 lab=vss}
T {dec = nor(rn, decb)} 1040 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 300 0 0 {name=M43 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 270 0 1 {name=p185 lab=vdd}
C {lab_pin.sym} 1820 300 0 0 {name=p186 lab=sn}
C {lab_pin.sym} 1860 330 0 1 {name=p187 lab=nb}
C {lab_pin.sym} 1860 300 0 1 {name=p188 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 300 0 0 {name=M44 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 270 0 1 {name=p189 lab=nb}
C {lab_pin.sym} 2020 300 0 0 {name=p190 lab=dec}
C {lab_pin.sym} 2060 330 0 1 {name=p191 lab=decb}
C {lab_pin.sym} 2060 300 0 1 {name=p192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 300 0 0 {name=M45 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 270 0 1 {name=p193 lab=decb}
C {lab_pin.sym} 2220 300 0 0 {name=p194 lab=sn}
C {lab_pin.sym} 2260 330 0 1 {name=p195 lab=vss}
C {lab_pin.sym} 2260 300 0 1 {name=p196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 300 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 270 0 1 {name=p197 lab=decb}
C {lab_pin.sym} 2420 300 0 0 {name=p198 lab=dec}
C {lab_pin.sym} 2460 330 0 1 {name=p199 lab=vss}
C {lab_pin.sym} 2460 300 0 1 {name=p200 lab=vss}
T {decb = nor(sn, dec)} 1840 360 0 0 0.2 0.2 {}
T {Estimated wire loads} 200 460 0 0 0.3 0.3 {}
C {capa.sym} 240 560 0 0 {name=C1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 240 530 0 0 {name=p201 lab=sa}
C {lab_pin.sym} 240 590 0 0 {name=p202 lab=vss}
C {capa.sym} 340 560 0 0 {name=C2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 340 530 0 0 {name=p203 lab=sb}
C {lab_pin.sym} 340 590 0 0 {name=p204 lab=vss}
C {capa.sym} 440 560 0 0 {name=C3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 440 530 0 0 {name=p205 lab=inp}
C {lab_pin.sym} 440 590 0 0 {name=p206 lab=vss}
C {capa.sym} 540 560 0 0 {name=C4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 540 530 0 0 {name=p207 lab=inn}
C {lab_pin.sym} 540 590 0 0 {name=p208 lab=vss}
C {capa.sym} 640 560 0 0 {name=C5 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 530 0 0 {name=p209 lab=dec}
C {lab_pin.sym} 640 590 0 0 {name=p210 lab=vss}
T {each an estimated wire load} 200 620 0 0 0.2 0.2 {}
T {swap inverter} 180 -460 0 0 0.2 0.2 {}
T {clock inverter, drives tail and resets} 180 -160 0 0 0.2 0.2 {}
T {90 uA and 40 uA tails mirrored from ib} 380 -140 0 0 0.2 0.2 {}
T {16 um2 near weak inversion: its offset is divided by the first stage gain} 1180 -210 0 0 0.2 0.2 {}
T {strong tail, fast decision} 180 160 0 0 0.2 0.2 {}
T {minimum-size output resets} 1580 185 0 0 0.2 0.2 {}
T {NOR latch, series PMOS four times the NMOS width} 1040 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 100 0 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 70 0 1 {name=p225 lab=vdd}
C {lab_pin.sym} 2020 100 0 0 {name=p226 lab=clkb}
C {lab_pin.sym} 2060 130 0 1 {name=p227 lab=x}
C {lab_pin.sym} 2060 100 0 1 {name=p228 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 100 0 0 {name=M50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 70 0 1 {name=p229 lab=vdd}
C {lab_pin.sym} 2220 100 0 0 {name=p230 lab=clkb}
C {lab_pin.sym} 2260 130 0 1 {name=p231 lab=y}
C {lab_pin.sym} 2260 100 0 1 {name=p232 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 100 0 0 {name=M51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 70 0 1 {name=p233 lab=outp}
C {lab_pin.sym} 2420 100 0 0 {name=p234 lab=clkb}
C {lab_pin.sym} 2460 130 0 1 {name=p235 lab=outn}
C {lab_pin.sym} 2460 100 0 1 {name=p236 lab=vdd}
T {reset of x and y, and the output equaliser} 1980 160 0 0 0.2 0.2 {}
