v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {div23.sch    TSPC 2/3 cell of the divider chain} -400 -420 0 0 0.5 0.5 {}
T {TSPC 2/3 cell: f1/f2 divide by 2, or by 3 when modin and p are high at the edge where ckout is high.} -400 -370 0 0 0.3 0.3 {}
T {fm gives modout, high for one ck period. rst holds q1 = 0, q2 = p, modout = 0.} -400 -345 0 0 0.3 0.3 {}
T {Reset acts through the flop inputs while ck runs and through the z pull devices while ck is stopped.} -400 -320 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=modin}
C {devices/ipin.sym} -400 -120 0 0 {name=p5 lab=p}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=rst}
C {devices/opin.sym} -400 -80 0 0 {name=p7 lab=ckout}
C {devices/opin.sym} -400 -60 0 0 {name=p8 lab=modout}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p9 lab=rstb}
C {devices/lab_pin.sym} -20 0 0 0 {name=p10 lab=rst}
C {devices/lab_pin.sym} 20 30 0 1 {name=p11 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=p12 lab=vss}
T {nfin=1: drives only reset gates, not timing critical} 30 40 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 300 0 0 0 {name=N2 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 320 -30 0 1 {name=p13 lab=rstb}
C {devices/lab_pin.sym} 280 0 0 0 {name=p14 lab=rst}
C {devices/lab_pin.sym} 320 30 0 1 {name=p15 lab=vdda}
C {devices/lab_pin.sym} 320 0 0 1 {name=p16 lab=vdda}
T {nfin=1: drives only reset gates, not timing critical} 330 40 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 600 0 0 0 {name=N3 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 620 -30 0 1 {name=p17 lab=f1_x}
C {devices/lab_pin.sym} 580 0 0 0 {name=p18 lab=f1_z}
C {devices/lab_pin.sym} 620 30 0 1 {name=p19 lab=f1_n1}
C {devices/lab_pin.sym} 620 0 0 1 {name=p20 lab=vss}
T {nfin=2: input stage of a top-band flop} 630 40 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 900 0 0 0 {name=N4 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 920 -30 0 1 {name=p21 lab=f1_n1}
C {devices/lab_pin.sym} 880 0 0 0 {name=p22 lab=f2_z}
C {devices/lab_pin.sym} 920 30 0 1 {name=p23 lab=f1_n2}
C {devices/lab_pin.sym} 920 0 0 1 {name=p24 lab=vss}
T {nfin=2: input stage of a top-band flop} 930 40 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 0 160 0 0 {name=N5 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 130 0 1 {name=p25 lab=f1_n2}
C {devices/lab_pin.sym} -20 160 0 0 {name=p26 lab=rstb}
C {devices/lab_pin.sym} 20 190 0 1 {name=p27 lab=vss}
C {devices/lab_pin.sym} 20 160 0 1 {name=p28 lab=vss}
T {nfin=2: input stage of a top-band flop} 30 200 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 300 160 0 0 {name=N6 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 320 130 0 1 {name=p29 lab=f1_a}
C {devices/lab_pin.sym} 280 160 0 0 {name=p30 lab=f1_z}
C {devices/lab_pin.sym} 320 190 0 1 {name=p31 lab=vdda}
C {devices/lab_pin.sym} 320 160 0 1 {name=p32 lab=vdda}
T {nfin=2: input stage of a top-band flop} 330 200 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 600 160 0 0 {name=N7 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 620 130 0 1 {name=p33 lab=f1_a}
C {devices/lab_pin.sym} 580 160 0 0 {name=p34 lab=f2_z}
C {devices/lab_pin.sym} 620 190 0 1 {name=p35 lab=vdda}
C {devices/lab_pin.sym} 620 160 0 1 {name=p36 lab=vdda}
T {nfin=2: input stage of a top-band flop} 630 200 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 900 160 0 0 {name=N8 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 920 130 0 1 {name=p37 lab=f1_a}
C {devices/lab_pin.sym} 880 160 0 0 {name=p38 lab=rstb}
C {devices/lab_pin.sym} 920 190 0 1 {name=p39 lab=vdda}
C {devices/lab_pin.sym} 920 160 0 1 {name=p40 lab=vdda}
T {nfin=2: input stage of a top-band flop} 930 200 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 0 320 0 0 {name=N9 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 290 0 1 {name=p41 lab=f1_x}
C {devices/lab_pin.sym} -20 320 0 0 {name=p42 lab=ck}
C {devices/lab_pin.sym} 20 350 0 1 {name=p43 lab=f1_a}
C {devices/lab_pin.sym} 20 320 0 1 {name=p44 lab=vdda}
T {nfin=2: clocked pull-up, same drive as the input network} 30 360 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 300 320 0 0 {name=N10 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 320 290 0 1 {name=p45 lab=f1_y}
C {devices/lab_pin.sym} 280 320 0 0 {name=p46 lab=ck}
C {devices/lab_pin.sym} 320 350 0 1 {name=p47 lab=vdda}
C {devices/lab_pin.sym} 320 320 0 1 {name=p48 lab=vdda}
T {nfin=2: precharge stage, one inverter-sized load} 330 360 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 600 320 0 0 {name=N11 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 620 290 0 1 {name=p49 lab=f1_y}
C {devices/lab_pin.sym} 580 320 0 0 {name=p50 lab=f1_x}
C {devices/lab_pin.sym} 620 350 0 1 {name=p51 lab=f1_b}
C {devices/lab_pin.sym} 620 320 0 1 {name=p52 lab=vss}
T {nfin=2: precharge stage, one inverter-sized load} 630 360 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 900 320 0 0 {name=N12 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 920 290 0 1 {name=p53 lab=f1_b}
C {devices/lab_pin.sym} 880 320 0 0 {name=p54 lab=ck}
C {devices/lab_pin.sym} 920 350 0 1 {name=p55 lab=vss}
C {devices/lab_pin.sym} 920 320 0 1 {name=p56 lab=vss}
T {nfin=2: precharge stage, one inverter-sized load} 930 360 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 0 480 0 0 {name=N13 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 450 0 1 {name=p57 lab=f1_z}
C {devices/lab_pin.sym} -20 480 0 0 {name=p58 lab=f1_y}
C {devices/lab_pin.sym} 20 510 0 1 {name=p59 lab=vdda}
C {devices/lab_pin.sym} 20 480 0 1 {name=p60 lab=vdda}
T {nfin=2: output stage drives one inverter and the input gates} 30 520 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 300 480 0 0 {name=N14 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 320 450 0 1 {name=p61 lab=f1_z}
C {devices/lab_pin.sym} 280 480 0 0 {name=p62 lab=f1_y}
C {devices/lab_pin.sym} 320 510 0 1 {name=p63 lab=f1_c}
C {devices/lab_pin.sym} 320 480 0 1 {name=p64 lab=vss}
T {nfin=2: output stage drives one inverter and the input gates} 330 520 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 600 480 0 0 {name=N15 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 620 450 0 1 {name=p65 lab=f1_c}
C {devices/lab_pin.sym} 580 480 0 0 {name=p66 lab=ck}
C {devices/lab_pin.sym} 620 510 0 1 {name=p67 lab=vss}
C {devices/lab_pin.sym} 620 480 0 1 {name=p68 lab=vss}
T {nfin=2: output stage drives one inverter and the input gates} 630 520 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 900 480 0 0 {name=N16 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 920 450 0 1 {name=p69 lab=f1_z}
C {devices/lab_pin.sym} 880 480 0 0 {name=p70 lab=rstb}
C {devices/lab_pin.sym} 920 510 0 1 {name=p71 lab=vdda}
C {devices/lab_pin.sym} 920 480 0 1 {name=p72 lab=vdda}
T {nfin=1: holds q1 low in reset while the clock is stopped} 930 520 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 0 640 0 0 {name=N17 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 610 0 1 {name=p73 lab=f2_x}
C {devices/lab_pin.sym} -20 640 0 0 {name=p74 lab=p}
C {devices/lab_pin.sym} 20 670 0 1 {name=p75 lab=f2_n1}
C {devices/lab_pin.sym} 20 640 0 1 {name=p76 lab=vss}
T {nfin=2: input stage of a top-band flop} 30 680 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 300 640 0 0 {name=N18 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 320 610 0 1 {name=p77 lab=f2_n1}
C {devices/lab_pin.sym} 280 640 0 0 {name=p78 lab=ckout}
C {devices/lab_pin.sym} 320 670 0 1 {name=p79 lab=f2_n2_1}
C {devices/lab_pin.sym} 320 640 0 1 {name=p80 lab=vss}
T {nfin=2: input stage of a top-band flop} 330 680 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 600 640 0 0 {name=N19 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 620 610 0 1 {name=p81 lab=f2_n2_1}
C {devices/lab_pin.sym} 580 640 0 0 {name=p82 lab=modin}
C {devices/lab_pin.sym} 620 670 0 1 {name=p83 lab=vss}
C {devices/lab_pin.sym} 620 640 0 1 {name=p84 lab=vss}
T {nfin=2: input stage of a top-band flop} 630 680 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 900 640 0 0 {name=N20 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 920 610 0 1 {name=p85 lab=f2_n1}
C {devices/lab_pin.sym} 880 640 0 0 {name=p86 lab=rst}
C {devices/lab_pin.sym} 920 670 0 1 {name=p87 lab=vss}
C {devices/lab_pin.sym} 920 640 0 1 {name=p88 lab=vss}
T {nfin=2: input stage of a top-band flop} 930 680 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 0 800 0 0 {name=N21 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 770 0 1 {name=p89 lab=f2_a}
C {devices/lab_pin.sym} -20 800 0 0 {name=p90 lab=p}
C {devices/lab_pin.sym} 20 830 0 1 {name=p91 lab=vdda}
C {devices/lab_pin.sym} 20 800 0 1 {name=p92 lab=vdda}
T {nfin=2: input stage of a top-band flop} 30 840 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 300 800 0 0 {name=N22 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 320 770 0 1 {name=p93 lab=f2_a}
C {devices/lab_pin.sym} 280 800 0 0 {name=p94 lab=rst}
C {devices/lab_pin.sym} 320 830 0 1 {name=p95 lab=f2_p1}
C {devices/lab_pin.sym} 320 800 0 1 {name=p96 lab=vdda}
T {nfin=2: input stage of a top-band flop} 330 840 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 600 800 0 0 {name=N23 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 620 770 0 1 {name=p97 lab=f2_p1}
C {devices/lab_pin.sym} 580 800 0 0 {name=p98 lab=ckout}
C {devices/lab_pin.sym} 620 830 0 1 {name=p99 lab=vdda}
C {devices/lab_pin.sym} 620 800 0 1 {name=p100 lab=vdda}
T {nfin=2: input stage of a top-band flop} 630 840 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 900 800 0 0 {name=N24 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 920 770 0 1 {name=p101 lab=f2_p1}
C {devices/lab_pin.sym} 880 800 0 0 {name=p102 lab=modin}
C {devices/lab_pin.sym} 920 830 0 1 {name=p103 lab=vdda}
C {devices/lab_pin.sym} 920 800 0 1 {name=p104 lab=vdda}
T {nfin=2: input stage of a top-band flop} 930 840 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 0 960 0 0 {name=N25 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 930 0 1 {name=p105 lab=f2_x}
C {devices/lab_pin.sym} -20 960 0 0 {name=p106 lab=ck}
C {devices/lab_pin.sym} 20 990 0 1 {name=p107 lab=f2_a}
C {devices/lab_pin.sym} 20 960 0 1 {name=p108 lab=vdda}
T {nfin=2: clocked pull-up, same drive as the input network} 30 1000 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 300 960 0 0 {name=N26 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 320 930 0 1 {name=p109 lab=f2_y}
C {devices/lab_pin.sym} 280 960 0 0 {name=p110 lab=ck}
C {devices/lab_pin.sym} 320 990 0 1 {name=p111 lab=vdda}
C {devices/lab_pin.sym} 320 960 0 1 {name=p112 lab=vdda}
T {nfin=2: precharge stage, one inverter-sized load} 330 1000 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 600 960 0 0 {name=N27 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 620 930 0 1 {name=p113 lab=f2_y}
C {devices/lab_pin.sym} 580 960 0 0 {name=p114 lab=f2_x}
C {devices/lab_pin.sym} 620 990 0 1 {name=p115 lab=f2_b}
C {devices/lab_pin.sym} 620 960 0 1 {name=p116 lab=vss}
T {nfin=2: precharge stage, one inverter-sized load} 630 1000 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 900 960 0 0 {name=N28 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 920 930 0 1 {name=p117 lab=f2_b}
C {devices/lab_pin.sym} 880 960 0 0 {name=p118 lab=ck}
C {devices/lab_pin.sym} 920 990 0 1 {name=p119 lab=vss}
C {devices/lab_pin.sym} 920 960 0 1 {name=p120 lab=vss}
T {nfin=2: precharge stage, one inverter-sized load} 930 1000 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 0 1120 0 0 {name=N29 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 1090 0 1 {name=p121 lab=f2_z}
C {devices/lab_pin.sym} -20 1120 0 0 {name=p122 lab=f2_y}
C {devices/lab_pin.sym} 20 1150 0 1 {name=p123 lab=vdda}
C {devices/lab_pin.sym} 20 1120 0 1 {name=p124 lab=vdda}
T {nfin=2: output stage drives one inverter and the input gates} 30 1160 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 300 1120 0 0 {name=N30 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 320 1090 0 1 {name=p125 lab=f2_z}
C {devices/lab_pin.sym} 280 1120 0 0 {name=p126 lab=f2_y}
C {devices/lab_pin.sym} 320 1150 0 1 {name=p127 lab=f2_c}
C {devices/lab_pin.sym} 320 1120 0 1 {name=p128 lab=vss}
T {nfin=2: output stage drives one inverter and the input gates} 330 1160 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 600 1120 0 0 {name=N31 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 620 1090 0 1 {name=p129 lab=f2_c}
C {devices/lab_pin.sym} 580 1120 0 0 {name=p130 lab=ck}
C {devices/lab_pin.sym} 620 1150 0 1 {name=p131 lab=vss}
C {devices/lab_pin.sym} 620 1120 0 1 {name=p132 lab=vss}
T {nfin=2: output stage drives one inverter and the input gates} 630 1160 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 900 1120 0 0 {name=N32 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 920 1090 0 1 {name=p133 lab=f2_z}
C {devices/lab_pin.sym} 880 1120 0 0 {name=p134 lab=rst}
C {devices/lab_pin.sym} 920 1150 0 1 {name=p135 lab=f2_r}
C {devices/lab_pin.sym} 920 1120 0 1 {name=p136 lab=vss}
T {nfin=1: loads q2 = p in reset, clock stopped} 930 1160 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 0 1280 0 0 {name=N33 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 1250 0 1 {name=p137 lab=f2_r}
C {devices/lab_pin.sym} -20 1280 0 0 {name=p138 lab=p}
C {devices/lab_pin.sym} 20 1310 0 1 {name=p139 lab=vss}
C {devices/lab_pin.sym} 20 1280 0 1 {name=p140 lab=vss}
T {nfin=1: loads q2 = p in reset, clock stopped} 30 1320 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 300 1280 0 0 {name=N34 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 320 1250 0 1 {name=p141 lab=f2_z}
C {devices/lab_pin.sym} 280 1280 0 0 {name=p142 lab=rstb}
C {devices/lab_pin.sym} 320 1310 0 1 {name=p143 lab=f2_u}
C {devices/lab_pin.sym} 320 1280 0 1 {name=p144 lab=vdda}
T {nfin=1: loads q2 = p in reset, clock stopped} 330 1320 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 600 1280 0 0 {name=N35 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 620 1250 0 1 {name=p145 lab=f2_u}
C {devices/lab_pin.sym} 580 1280 0 0 {name=p146 lab=p}
C {devices/lab_pin.sym} 620 1310 0 1 {name=p147 lab=vdda}
C {devices/lab_pin.sym} 620 1280 0 1 {name=p148 lab=vdda}
T {nfin=1: loads q2 = p in reset, clock stopped} 630 1320 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 900 1280 0 0 {name=N36 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 920 1250 0 1 {name=p149 lab=fm_x}
C {devices/lab_pin.sym} 880 1280 0 0 {name=p150 lab=ckout}
C {devices/lab_pin.sym} 920 1310 0 1 {name=p151 lab=fm_n1}
C {devices/lab_pin.sym} 920 1280 0 1 {name=p152 lab=vss}
T {nfin=2: input stage of a top-band flop} 930 1320 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 0 1440 0 0 {name=N37 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 1410 0 1 {name=p153 lab=fm_n1}
C {devices/lab_pin.sym} -20 1440 0 0 {name=p154 lab=modin}
C {devices/lab_pin.sym} 20 1470 0 1 {name=p155 lab=fm_n2}
C {devices/lab_pin.sym} 20 1440 0 1 {name=p156 lab=vss}
T {nfin=2: input stage of a top-band flop} 30 1480 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 300 1440 0 0 {name=N38 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 320 1410 0 1 {name=p157 lab=fm_n2}
C {devices/lab_pin.sym} 280 1440 0 0 {name=p158 lab=rstb}
C {devices/lab_pin.sym} 320 1470 0 1 {name=p159 lab=vss}
C {devices/lab_pin.sym} 320 1440 0 1 {name=p160 lab=vss}
T {nfin=2: input stage of a top-band flop} 330 1480 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 600 1440 0 0 {name=N39 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 620 1410 0 1 {name=p161 lab=fm_a}
C {devices/lab_pin.sym} 580 1440 0 0 {name=p162 lab=ckout}
C {devices/lab_pin.sym} 620 1470 0 1 {name=p163 lab=vdda}
C {devices/lab_pin.sym} 620 1440 0 1 {name=p164 lab=vdda}
T {nfin=2: input stage of a top-band flop} 630 1480 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 900 1440 0 0 {name=N40 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 920 1410 0 1 {name=p165 lab=fm_a}
C {devices/lab_pin.sym} 880 1440 0 0 {name=p166 lab=modin}
C {devices/lab_pin.sym} 920 1470 0 1 {name=p167 lab=vdda}
C {devices/lab_pin.sym} 920 1440 0 1 {name=p168 lab=vdda}
T {nfin=2: input stage of a top-band flop} 930 1480 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 0 1600 0 0 {name=N41 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 1570 0 1 {name=p169 lab=fm_a}
C {devices/lab_pin.sym} -20 1600 0 0 {name=p170 lab=rstb}
C {devices/lab_pin.sym} 20 1630 0 1 {name=p171 lab=vdda}
C {devices/lab_pin.sym} 20 1600 0 1 {name=p172 lab=vdda}
T {nfin=2: input stage of a top-band flop} 30 1640 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 300 1600 0 0 {name=N42 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 320 1570 0 1 {name=p173 lab=fm_x}
C {devices/lab_pin.sym} 280 1600 0 0 {name=p174 lab=ck}
C {devices/lab_pin.sym} 320 1630 0 1 {name=p175 lab=fm_a}
C {devices/lab_pin.sym} 320 1600 0 1 {name=p176 lab=vdda}
T {nfin=2: clocked pull-up, same drive as the input network} 330 1640 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 600 1600 0 0 {name=N43 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 620 1570 0 1 {name=p177 lab=fm_y}
C {devices/lab_pin.sym} 580 1600 0 0 {name=p178 lab=ck}
C {devices/lab_pin.sym} 620 1630 0 1 {name=p179 lab=vdda}
C {devices/lab_pin.sym} 620 1600 0 1 {name=p180 lab=vdda}
T {nfin=2: precharge stage, one inverter-sized load} 630 1640 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 900 1600 0 0 {name=N44 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 920 1570 0 1 {name=p181 lab=fm_y}
C {devices/lab_pin.sym} 880 1600 0 0 {name=p182 lab=fm_x}
C {devices/lab_pin.sym} 920 1630 0 1 {name=p183 lab=fm_b}
C {devices/lab_pin.sym} 920 1600 0 1 {name=p184 lab=vss}
T {nfin=2: precharge stage, one inverter-sized load} 930 1640 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 0 1760 0 0 {name=N45 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 1730 0 1 {name=p185 lab=fm_b}
C {devices/lab_pin.sym} -20 1760 0 0 {name=p186 lab=ck}
C {devices/lab_pin.sym} 20 1790 0 1 {name=p187 lab=vss}
C {devices/lab_pin.sym} 20 1760 0 1 {name=p188 lab=vss}
T {nfin=2: precharge stage, one inverter-sized load} 30 1800 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 300 1760 0 0 {name=N46 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 320 1730 0 1 {name=p189 lab=fm_z}
C {devices/lab_pin.sym} 280 1760 0 0 {name=p190 lab=fm_y}
C {devices/lab_pin.sym} 320 1790 0 1 {name=p191 lab=vdda}
C {devices/lab_pin.sym} 320 1760 0 1 {name=p192 lab=vdda}
T {nfin=2: output stage drives one inverter and the input gates} 330 1800 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 600 1760 0 0 {name=N47 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 620 1730 0 1 {name=p193 lab=fm_z}
C {devices/lab_pin.sym} 580 1760 0 0 {name=p194 lab=fm_y}
C {devices/lab_pin.sym} 620 1790 0 1 {name=p195 lab=fm_c}
C {devices/lab_pin.sym} 620 1760 0 1 {name=p196 lab=vss}
T {nfin=2: output stage drives one inverter and the input gates} 630 1800 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 900 1760 0 0 {name=N48 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 920 1730 0 1 {name=p197 lab=fm_c}
C {devices/lab_pin.sym} 880 1760 0 0 {name=p198 lab=ck}
C {devices/lab_pin.sym} 920 1790 0 1 {name=p199 lab=vss}
C {devices/lab_pin.sym} 920 1760 0 1 {name=p200 lab=vss}
T {nfin=2: output stage drives one inverter and the input gates} 930 1800 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 0 1920 0 0 {name=N49 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 1890 0 1 {name=p201 lab=fm_z}
C {devices/lab_pin.sym} -20 1920 0 0 {name=p202 lab=rstb}
C {devices/lab_pin.sym} 20 1950 0 1 {name=p203 lab=vdda}
C {devices/lab_pin.sym} 20 1920 0 1 {name=p204 lab=vdda}
T {nfin=1: holds modout low in reset while the clock is stopped} 30 1960 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 300 1920 0 0 {name=N50 model=nmos_rvt nfin=4 l=21n}
C {devices/lab_pin.sym} 320 1890 0 1 {name=p205 lab=ckout}
C {devices/lab_pin.sym} 280 1920 0 0 {name=p206 lab=f1_z}
C {devices/lab_pin.sym} 320 1950 0 1 {name=p207 lab=vss}
C {devices/lab_pin.sym} 320 1920 0 1 {name=p208 lab=vss}
T {nfin=4: drives the next cell's 12 clock gates and the glue} 330 1960 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 600 1920 0 0 {name=N51 model=pmos_rvt nfin=4 l=21n}
C {devices/lab_pin.sym} 620 1890 0 1 {name=p209 lab=ckout}
C {devices/lab_pin.sym} 580 1920 0 0 {name=p210 lab=f1_z}
C {devices/lab_pin.sym} 620 1950 0 1 {name=p211 lab=vdda}
C {devices/lab_pin.sym} 620 1920 0 1 {name=p212 lab=vdda}
T {nfin=4: drives the next cell's 12 clock gates and the glue} 630 1960 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 900 1920 0 0 {name=N52 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 920 1890 0 1 {name=p213 lab=modout}
C {devices/lab_pin.sym} 880 1920 0 0 {name=p214 lab=fm_z}
C {devices/lab_pin.sym} 920 1950 0 1 {name=p215 lab=vss}
C {devices/lab_pin.sym} 920 1920 0 1 {name=p216 lab=vss}
T {nfin=2: modout drives two flop inputs of the previous cell} 930 1960 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 0 2080 0 0 {name=N53 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 2050 0 1 {name=p217 lab=modout}
C {devices/lab_pin.sym} -20 2080 0 0 {name=p218 lab=fm_z}
C {devices/lab_pin.sym} 20 2110 0 1 {name=p219 lab=vdda}
C {devices/lab_pin.sym} 20 2080 0 1 {name=p220 lab=vdda}
T {nfin=2: modout drives two flop inputs of the previous cell} 30 2120 0 0 0.18 0.18 {}
C {asap7/wire.sym} 0 2340 0 0 {name=Cw1}
C {devices/lab_pin.sym} 0 2340 0 0 {name=p221 lab=ckout}
C {asap7/wire.sym} 150 2340 0 0 {name=Cw2}
C {devices/lab_pin.sym} 150 2340 0 0 {name=p222 lab=f1_a}
C {asap7/wire.sym} 300 2340 0 0 {name=Cw3}
C {devices/lab_pin.sym} 300 2340 0 0 {name=p223 lab=f1_b}
C {asap7/wire.sym} 450 2340 0 0 {name=Cw4}
C {devices/lab_pin.sym} 450 2340 0 0 {name=p224 lab=f1_c}
C {asap7/wire.sym} 600 2340 0 0 {name=Cw5}
C {devices/lab_pin.sym} 600 2340 0 0 {name=p225 lab=f1_n1}
C {asap7/wire.sym} 750 2340 0 0 {name=Cw6}
C {devices/lab_pin.sym} 750 2340 0 0 {name=p226 lab=f1_n2}
C {asap7/wire.sym} 900 2340 0 0 {name=Cw7}
C {devices/lab_pin.sym} 900 2340 0 0 {name=p227 lab=f1_x}
C {asap7/wire.sym} 1050 2340 0 0 {name=Cw8}
C {devices/lab_pin.sym} 1050 2340 0 0 {name=p228 lab=f1_y}
C {asap7/wire.sym} 0 2400 0 0 {name=Cw9}
C {devices/lab_pin.sym} 0 2400 0 0 {name=p229 lab=f1_z}
C {asap7/wire.sym} 150 2400 0 0 {name=Cw10}
C {devices/lab_pin.sym} 150 2400 0 0 {name=p230 lab=f2_a}
C {asap7/wire.sym} 300 2400 0 0 {name=Cw11}
C {devices/lab_pin.sym} 300 2400 0 0 {name=p231 lab=f2_b}
C {asap7/wire.sym} 450 2400 0 0 {name=Cw12}
C {devices/lab_pin.sym} 450 2400 0 0 {name=p232 lab=f2_c}
C {asap7/wire.sym} 600 2400 0 0 {name=Cw13}
C {devices/lab_pin.sym} 600 2400 0 0 {name=p233 lab=f2_n1}
C {asap7/wire.sym} 750 2400 0 0 {name=Cw14}
C {devices/lab_pin.sym} 750 2400 0 0 {name=p234 lab=f2_n2_1}
C {asap7/wire.sym} 900 2400 0 0 {name=Cw15}
C {devices/lab_pin.sym} 900 2400 0 0 {name=p235 lab=f2_p1}
C {asap7/wire.sym} 1050 2400 0 0 {name=Cw16}
C {devices/lab_pin.sym} 1050 2400 0 0 {name=p236 lab=f2_r}
C {asap7/wire.sym} 0 2460 0 0 {name=Cw17}
C {devices/lab_pin.sym} 0 2460 0 0 {name=p237 lab=f2_u}
C {asap7/wire.sym} 150 2460 0 0 {name=Cw18}
C {devices/lab_pin.sym} 150 2460 0 0 {name=p238 lab=f2_x}
C {asap7/wire.sym} 300 2460 0 0 {name=Cw19}
C {devices/lab_pin.sym} 300 2460 0 0 {name=p239 lab=f2_y}
C {asap7/wire.sym} 450 2460 0 0 {name=Cw20}
C {devices/lab_pin.sym} 450 2460 0 0 {name=p240 lab=f2_z}
C {asap7/wire.sym} 600 2460 0 0 {name=Cw21}
C {devices/lab_pin.sym} 600 2460 0 0 {name=p241 lab=fm_a}
C {asap7/wire.sym} 750 2460 0 0 {name=Cw22}
C {devices/lab_pin.sym} 750 2460 0 0 {name=p242 lab=fm_b}
C {asap7/wire.sym} 900 2460 0 0 {name=Cw23}
C {devices/lab_pin.sym} 900 2460 0 0 {name=p243 lab=fm_c}
C {asap7/wire.sym} 1050 2460 0 0 {name=Cw24}
C {devices/lab_pin.sym} 1050 2460 0 0 {name=p244 lab=fm_n1}
C {asap7/wire.sym} 0 2520 0 0 {name=Cw25}
C {devices/lab_pin.sym} 0 2520 0 0 {name=p245 lab=fm_n2}
C {asap7/wire.sym} 150 2520 0 0 {name=Cw26}
C {devices/lab_pin.sym} 150 2520 0 0 {name=p246 lab=fm_x}
C {asap7/wire.sym} 300 2520 0 0 {name=Cw27}
C {devices/lab_pin.sym} 300 2520 0 0 {name=p247 lab=fm_y}
C {asap7/wire.sym} 450 2520 0 0 {name=Cw28}
C {devices/lab_pin.sym} 450 2520 0 0 {name=p248 lab=fm_z}
C {asap7/wire.sym} 600 2520 0 0 {name=Cw29}
C {devices/lab_pin.sym} 600 2520 0 0 {name=p249 lab=modout}
C {asap7/wire.sym} 750 2520 0 0 {name=Cw30}
C {devices/lab_pin.sym} 750 2520 0 0 {name=p250 lab=rstb}
