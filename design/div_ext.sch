v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {div_ext.sch    divider restart, range extension and output flop} -400 -420 0 0 0.5 0.5 {}
T {Divider glue: restart synchroniser, modin2 = mod3 OR ext,} -400 -370 0 0 0.3 0.3 {}
T {and the output flop that widens the one-period mod0 pulse.} -400 -345 0 0 0.3 0.3 {}
T {out rises one ck period after mod1 AND c1 (the period before mod0) and falls one ck period after half AND c1.} -400 -320 0 0 0.3 0.3 {}
T {half samples NOT c2 AND (ext ? NOT mod2 : c4) on the falling edge of c1, so it is steady while c1 is high.} -400 -295 0 0 0.3 0.3 {}
T {The low time is 10 ck periods for N = 16 to 31 and 6 for N = 13 to 15, in every period, so duty is 6/16 to 16/26 over N = 13 to 26.} -400 -270 0 0 0.3 0.3 {}
T {The ext/mod2 and extb/c4b pull-down branches of the half flop must not share a node. Shared, they decode c2 OR mod2 OR NOT c4,} -400 -245 0 0 0.3 0.3 {}
T {and with ext the free-running cell 3 then cancels every other fall (high for 7 and 11 periods in turn at N = 13).} -400 -220 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=restart}
C {devices/ipin.sym} -400 -120 0 0 {name=p5 lab=ext}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=c1}
C {devices/ipin.sym} -400 -80 0 0 {name=p7 lab=c2}
C {devices/ipin.sym} -400 -60 0 0 {name=p8 lab=c4}
C {devices/ipin.sym} -400 -40 0 0 {name=p9 lab=mod1}
C {devices/ipin.sym} -400 -20 0 0 {name=p10 lab=mod2}
C {devices/ipin.sym} -400 0 0 0 {name=p11 lab=mod3}
C {devices/opin.sym} -400 20 0 0 {name=p12 lab=rst}
C {devices/opin.sym} -400 40 0 0 {name=p13 lab=modin2}
C {devices/opin.sym} -400 60 0 0 {name=p14 lab=out}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p15 lab=fs_x}
C {devices/lab_pin.sym} -20 0 0 0 {name=p16 lab=restart}
C {devices/lab_pin.sym} 20 30 0 1 {name=p17 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=p18 lab=vss}
T {nfin=2: input stage of a top-band flop} 30 40 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 300 0 0 0 {name=N2 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 320 -30 0 1 {name=p19 lab=fs_a}
C {devices/lab_pin.sym} 280 0 0 0 {name=p20 lab=restart}
C {devices/lab_pin.sym} 320 30 0 1 {name=p21 lab=vdda}
C {devices/lab_pin.sym} 320 0 0 1 {name=p22 lab=vdda}
T {nfin=2: input stage of a top-band flop} 330 40 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 600 0 0 0 {name=N3 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 620 -30 0 1 {name=p23 lab=fs_x}
C {devices/lab_pin.sym} 580 0 0 0 {name=p24 lab=ck}
C {devices/lab_pin.sym} 620 30 0 1 {name=p25 lab=fs_a}
C {devices/lab_pin.sym} 620 0 0 1 {name=p26 lab=vdda}
T {nfin=2: clocked pull-up, same drive as the input network} 630 40 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 900 0 0 0 {name=N4 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 920 -30 0 1 {name=p27 lab=fs_y}
C {devices/lab_pin.sym} 880 0 0 0 {name=p28 lab=ck}
C {devices/lab_pin.sym} 920 30 0 1 {name=p29 lab=vdda}
C {devices/lab_pin.sym} 920 0 0 1 {name=p30 lab=vdda}
T {nfin=2: precharge stage, one inverter-sized load} 930 40 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 0 160 0 0 {name=N5 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 130 0 1 {name=p31 lab=fs_y}
C {devices/lab_pin.sym} -20 160 0 0 {name=p32 lab=fs_x}
C {devices/lab_pin.sym} 20 190 0 1 {name=p33 lab=fs_b}
C {devices/lab_pin.sym} 20 160 0 1 {name=p34 lab=vss}
T {nfin=2: precharge stage, one inverter-sized load} 30 200 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 300 160 0 0 {name=N6 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 320 130 0 1 {name=p35 lab=fs_b}
C {devices/lab_pin.sym} 280 160 0 0 {name=p36 lab=ck}
C {devices/lab_pin.sym} 320 190 0 1 {name=p37 lab=vss}
C {devices/lab_pin.sym} 320 160 0 1 {name=p38 lab=vss}
T {nfin=2: precharge stage, one inverter-sized load} 330 200 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 600 160 0 0 {name=N7 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 620 130 0 1 {name=p39 lab=fs_z}
C {devices/lab_pin.sym} 580 160 0 0 {name=p40 lab=fs_y}
C {devices/lab_pin.sym} 620 190 0 1 {name=p41 lab=vdda}
C {devices/lab_pin.sym} 620 160 0 1 {name=p42 lab=vdda}
T {nfin=2: output stage drives one inverter and the input gates} 630 200 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 900 160 0 0 {name=N8 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 920 130 0 1 {name=p43 lab=fs_z}
C {devices/lab_pin.sym} 880 160 0 0 {name=p44 lab=fs_y}
C {devices/lab_pin.sym} 920 190 0 1 {name=p45 lab=fs_c}
C {devices/lab_pin.sym} 920 160 0 1 {name=p46 lab=vss}
T {nfin=2: output stage drives one inverter and the input gates} 930 200 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 0 320 0 0 {name=N9 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 290 0 1 {name=p47 lab=fs_c}
C {devices/lab_pin.sym} -20 320 0 0 {name=p48 lab=ck}
C {devices/lab_pin.sym} 20 350 0 1 {name=p49 lab=vss}
C {devices/lab_pin.sym} 20 320 0 1 {name=p50 lab=vss}
T {nfin=2: output stage drives one inverter and the input gates} 30 360 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 300 320 0 0 {name=N10 model=nmos_rvt nfin=4 l=21n}
C {devices/lab_pin.sym} 320 290 0 1 {name=p51 lab=rst}
C {devices/lab_pin.sym} 280 320 0 0 {name=p52 lab=fs_z}
C {devices/lab_pin.sym} 320 350 0 1 {name=p53 lab=vss}
C {devices/lab_pin.sym} 320 320 0 1 {name=p54 lab=vss}
T {nfin=4: rst fans out to four cells and the output flop} 330 360 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 600 320 0 0 {name=N11 model=pmos_rvt nfin=4 l=21n}
C {devices/lab_pin.sym} 620 290 0 1 {name=p55 lab=rst}
C {devices/lab_pin.sym} 580 320 0 0 {name=p56 lab=fs_z}
C {devices/lab_pin.sym} 620 350 0 1 {name=p57 lab=vdda}
C {devices/lab_pin.sym} 620 320 0 1 {name=p58 lab=vdda}
T {nfin=4: rst fans out to four cells and the output flop} 630 360 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 900 320 0 0 {name=N12 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 920 290 0 1 {name=p59 lab=modin2_b}
C {devices/lab_pin.sym} 880 320 0 0 {name=p60 lab=mod3}
C {devices/lab_pin.sym} 920 350 0 1 {name=p61 lab=vss}
C {devices/lab_pin.sym} 920 320 0 1 {name=p62 lab=vss}
T {nfin=1: switches at the cell-3 rate only} 930 360 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 0 480 0 0 {name=N13 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 450 0 1 {name=p63 lab=modin2_b}
C {devices/lab_pin.sym} -20 480 0 0 {name=p64 lab=ext}
C {devices/lab_pin.sym} 20 510 0 1 {name=p65 lab=vss}
C {devices/lab_pin.sym} 20 480 0 1 {name=p66 lab=vss}
T {nfin=1: static input} 30 520 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 300 480 0 0 {name=N14 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 320 450 0 1 {name=p67 lab=modin2_b}
C {devices/lab_pin.sym} 280 480 0 0 {name=p68 lab=mod3}
C {devices/lab_pin.sym} 320 510 0 1 {name=p69 lab=modin2_s}
C {devices/lab_pin.sym} 320 480 0 1 {name=p70 lab=vdda}
T {nfin=2: series pull-up matched to the pull-down} 330 520 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 600 480 0 0 {name=N15 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 620 450 0 1 {name=p71 lab=modin2_s}
C {devices/lab_pin.sym} 580 480 0 0 {name=p72 lab=ext}
C {devices/lab_pin.sym} 620 510 0 1 {name=p73 lab=vdda}
C {devices/lab_pin.sym} 620 480 0 1 {name=p74 lab=vdda}
T {nfin=2: series pull-up matched to the pull-down} 630 520 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 900 480 0 0 {name=N16 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 920 450 0 1 {name=p75 lab=modin2}
C {devices/lab_pin.sym} 880 480 0 0 {name=p76 lab=modin2_b}
C {devices/lab_pin.sym} 920 510 0 1 {name=p77 lab=vss}
C {devices/lab_pin.sym} 920 480 0 1 {name=p78 lab=vss}
T {nfin=2: drives two flop inputs of cell 2} 930 520 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 0 640 0 0 {name=N17 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 610 0 1 {name=p79 lab=modin2}
C {devices/lab_pin.sym} -20 640 0 0 {name=p80 lab=modin2_b}
C {devices/lab_pin.sym} 20 670 0 1 {name=p81 lab=vdda}
C {devices/lab_pin.sym} 20 640 0 1 {name=p82 lab=vdda}
T {nfin=2: drives two flop inputs of cell 2} 30 680 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 300 640 0 0 {name=N18 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 320 610 0 1 {name=p83 lab=extb}
C {devices/lab_pin.sym} 280 640 0 0 {name=p84 lab=ext}
C {devices/lab_pin.sym} 320 670 0 1 {name=p85 lab=vss}
C {devices/lab_pin.sym} 320 640 0 1 {name=p86 lab=vss}
T {nfin=1: static select} 330 680 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 600 640 0 0 {name=N19 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 620 610 0 1 {name=p87 lab=extb}
C {devices/lab_pin.sym} 580 640 0 0 {name=p88 lab=ext}
C {devices/lab_pin.sym} 620 670 0 1 {name=p89 lab=vdda}
C {devices/lab_pin.sym} 620 640 0 1 {name=p90 lab=vdda}
T {nfin=1: static select} 630 680 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 900 640 0 0 {name=N20 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 920 610 0 1 {name=p91 lab=c4b}
C {devices/lab_pin.sym} 880 640 0 0 {name=p92 lab=c4}
C {devices/lab_pin.sym} 920 670 0 1 {name=p93 lab=vss}
C {devices/lab_pin.sym} 920 640 0 1 {name=p94 lab=vss}
T {nfin=1: cell-3 rate, settles long before the next c1 edge} 930 680 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 0 800 0 0 {name=N21 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 770 0 1 {name=p95 lab=c4b}
C {devices/lab_pin.sym} -20 800 0 0 {name=p96 lab=c4}
C {devices/lab_pin.sym} 20 830 0 1 {name=p97 lab=vdda}
C {devices/lab_pin.sym} 20 800 0 1 {name=p98 lab=vdda}
T {nfin=1: cell-3 rate, settles long before the next c1 edge} 30 840 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 300 800 0 0 {name=N22 model=nmos_slvt nfin=2 l=21n}
C {devices/lab_pin.sym} 320 770 0 1 {name=p99 lab=c1b}
C {devices/lab_pin.sym} 280 800 0 0 {name=p100 lab=c1}
C {devices/lab_pin.sym} 320 830 0 1 {name=p101 lab=vss}
C {devices/lab_pin.sym} 320 800 0 1 {name=p102 lab=vss}
T {nfin=2: clocks the half flop} 330 840 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 600 800 0 0 {name=N23 model=pmos_slvt nfin=2 l=21n}
C {devices/lab_pin.sym} 620 770 0 1 {name=p103 lab=c1b}
C {devices/lab_pin.sym} 580 800 0 0 {name=p104 lab=c1}
C {devices/lab_pin.sym} 620 830 0 1 {name=p105 lab=vdda}
C {devices/lab_pin.sym} 620 800 0 1 {name=p106 lab=vdda}
T {nfin=2: clocks the half flop} 630 840 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 900 800 0 0 {name=N24 model=nmos_rvt nfin=3 l=21n}
C {devices/lab_pin.sym} 920 770 0 1 {name=p107 lab=fh_x}
C {devices/lab_pin.sym} 880 800 0 0 {name=p108 lab=c2}
C {devices/lab_pin.sym} 920 830 0 1 {name=p109 lab=vss}
C {devices/lab_pin.sym} 920 800 0 1 {name=p110 lab=vss}
T {nfin=3: four-high pull-up must settle while c1 is high} 930 840 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 0 960 0 0 {name=N25 model=nmos_rvt nfin=3 l=21n}
C {devices/lab_pin.sym} 20 930 0 1 {name=p111 lab=fh_x}
C {devices/lab_pin.sym} -20 960 0 0 {name=p112 lab=ext}
C {devices/lab_pin.sym} 20 990 0 1 {name=p113 lab=fh_n1}
C {devices/lab_pin.sym} 20 960 0 1 {name=p114 lab=vss}
T {nfin=3: four-high pull-up must settle while c1 is high} 30 1000 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 300 960 0 0 {name=N26 model=nmos_rvt nfin=3 l=21n}
C {devices/lab_pin.sym} 320 930 0 1 {name=p115 lab=fh_n1}
C {devices/lab_pin.sym} 280 960 0 0 {name=p116 lab=mod2}
C {devices/lab_pin.sym} 320 990 0 1 {name=p117 lab=vss}
C {devices/lab_pin.sym} 320 960 0 1 {name=p118 lab=vss}
T {nfin=3: four-high pull-up must settle while c1 is high} 330 1000 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 600 960 0 0 {name=N27 model=nmos_rvt nfin=3 l=21n}
C {devices/lab_pin.sym} 620 930 0 1 {name=p119 lab=fh_x}
C {devices/lab_pin.sym} 580 960 0 0 {name=p120 lab=extb}
C {devices/lab_pin.sym} 620 990 0 1 {name=p121 lab=fh_n2}
C {devices/lab_pin.sym} 620 960 0 1 {name=p122 lab=vss}
T {nfin=3: four-high pull-up must settle while c1 is high} 630 1000 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 900 960 0 0 {name=N28 model=nmos_rvt nfin=3 l=21n}
C {devices/lab_pin.sym} 920 930 0 1 {name=p123 lab=fh_n2}
C {devices/lab_pin.sym} 880 960 0 0 {name=p124 lab=c4b}
C {devices/lab_pin.sym} 920 990 0 1 {name=p125 lab=vss}
C {devices/lab_pin.sym} 920 960 0 1 {name=p126 lab=vss}
T {nfin=3: four-high pull-up must settle while c1 is high} 930 1000 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 0 1120 0 0 {name=N29 model=pmos_rvt nfin=3 l=21n}
C {devices/lab_pin.sym} 20 1090 0 1 {name=p127 lab=fh_a}
C {devices/lab_pin.sym} -20 1120 0 0 {name=p128 lab=c2}
C {devices/lab_pin.sym} 20 1150 0 1 {name=p129 lab=fh_p1}
C {devices/lab_pin.sym} 20 1120 0 1 {name=p130 lab=vdda}
T {nfin=3: four-high pull-up must settle while c1 is high} 30 1160 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 300 1120 0 0 {name=N30 model=pmos_rvt nfin=3 l=21n}
C {devices/lab_pin.sym} 320 1090 0 1 {name=p131 lab=fh_p1}
C {devices/lab_pin.sym} 280 1120 0 0 {name=p132 lab=ext}
C {devices/lab_pin.sym} 320 1150 0 1 {name=p133 lab=fh_p2}
C {devices/lab_pin.sym} 320 1120 0 1 {name=p134 lab=vdda}
T {nfin=3: four-high pull-up must settle while c1 is high} 330 1160 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 600 1120 0 0 {name=N31 model=pmos_rvt nfin=3 l=21n}
C {devices/lab_pin.sym} 620 1090 0 1 {name=p135 lab=fh_p1}
C {devices/lab_pin.sym} 580 1120 0 0 {name=p136 lab=mod2}
C {devices/lab_pin.sym} 620 1150 0 1 {name=p137 lab=fh_p2}
C {devices/lab_pin.sym} 620 1120 0 1 {name=p138 lab=vdda}
T {nfin=3: four-high pull-up must settle while c1 is high} 630 1160 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 900 1120 0 0 {name=N32 model=pmos_rvt nfin=3 l=21n}
C {devices/lab_pin.sym} 920 1090 0 1 {name=p139 lab=fh_p2}
C {devices/lab_pin.sym} 880 1120 0 0 {name=p140 lab=extb}
C {devices/lab_pin.sym} 920 1150 0 1 {name=p141 lab=vdda}
C {devices/lab_pin.sym} 920 1120 0 1 {name=p142 lab=vdda}
T {nfin=3: four-high pull-up must settle while c1 is high} 930 1160 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 0 1280 0 0 {name=N33 model=pmos_rvt nfin=3 l=21n}
C {devices/lab_pin.sym} 20 1250 0 1 {name=p143 lab=fh_p2}
C {devices/lab_pin.sym} -20 1280 0 0 {name=p144 lab=c4b}
C {devices/lab_pin.sym} 20 1310 0 1 {name=p145 lab=vdda}
C {devices/lab_pin.sym} 20 1280 0 1 {name=p146 lab=vdda}
T {nfin=3: four-high pull-up must settle while c1 is high} 30 1320 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 300 1280 0 0 {name=N34 model=pmos_rvt nfin=3 l=21n}
C {devices/lab_pin.sym} 320 1250 0 1 {name=p147 lab=fh_x}
C {devices/lab_pin.sym} 280 1280 0 0 {name=p148 lab=c1b}
C {devices/lab_pin.sym} 320 1310 0 1 {name=p149 lab=fh_a}
C {devices/lab_pin.sym} 320 1280 0 1 {name=p150 lab=vdda}
T {nfin=3: clocked pull-up in series with the input network} 330 1320 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 600 1280 0 0 {name=N35 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 620 1250 0 1 {name=p151 lab=fh_y}
C {devices/lab_pin.sym} 580 1280 0 0 {name=p152 lab=c1b}
C {devices/lab_pin.sym} 620 1310 0 1 {name=p153 lab=vdda}
C {devices/lab_pin.sym} 620 1280 0 1 {name=p154 lab=vdda}
T {nfin=2: samples at the c1 rate, period at least two DCO periods} 630 1320 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 900 1280 0 0 {name=N36 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 920 1250 0 1 {name=p155 lab=fh_y}
C {devices/lab_pin.sym} 880 1280 0 0 {name=p156 lab=fh_x}
C {devices/lab_pin.sym} 920 1310 0 1 {name=p157 lab=fh_b}
C {devices/lab_pin.sym} 920 1280 0 1 {name=p158 lab=vss}
T {nfin=2: samples at the c1 rate, period at least two DCO periods} 930 1320 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 0 1440 0 0 {name=N37 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 1410 0 1 {name=p159 lab=fh_b}
C {devices/lab_pin.sym} -20 1440 0 0 {name=p160 lab=c1b}
C {devices/lab_pin.sym} 20 1470 0 1 {name=p161 lab=vss}
C {devices/lab_pin.sym} 20 1440 0 1 {name=p162 lab=vss}
T {nfin=2: samples at the c1 rate, period at least two DCO periods} 30 1480 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 300 1440 0 0 {name=N38 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 320 1410 0 1 {name=p163 lab=fh_z}
C {devices/lab_pin.sym} 280 1440 0 0 {name=p164 lab=fh_y}
C {devices/lab_pin.sym} 320 1470 0 1 {name=p165 lab=vdda}
C {devices/lab_pin.sym} 320 1440 0 1 {name=p166 lab=vdda}
T {nfin=2: drives one inverter} 330 1480 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 600 1440 0 0 {name=N39 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 620 1410 0 1 {name=p167 lab=fh_z}
C {devices/lab_pin.sym} 580 1440 0 0 {name=p168 lab=fh_y}
C {devices/lab_pin.sym} 620 1470 0 1 {name=p169 lab=fh_c}
C {devices/lab_pin.sym} 620 1440 0 1 {name=p170 lab=vss}
T {nfin=2: drives one inverter} 630 1480 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 900 1440 0 0 {name=N40 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 920 1410 0 1 {name=p171 lab=fh_c}
C {devices/lab_pin.sym} 880 1440 0 0 {name=p172 lab=c1b}
C {devices/lab_pin.sym} 920 1470 0 1 {name=p173 lab=vss}
C {devices/lab_pin.sym} 920 1440 0 1 {name=p174 lab=vss}
T {nfin=2: drives one inverter} 930 1480 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 0 1600 0 0 {name=N41 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 1570 0 1 {name=p175 lab=halfb}
C {devices/lab_pin.sym} -20 1600 0 0 {name=p176 lab=fh_z}
C {devices/lab_pin.sym} 20 1630 0 1 {name=p177 lab=vss}
C {devices/lab_pin.sym} 20 1600 0 1 {name=p178 lab=vss}
T {nfin=1: the flop stores NOT half} 30 1640 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 300 1600 0 0 {name=N42 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 320 1570 0 1 {name=p179 lab=halfb}
C {devices/lab_pin.sym} 280 1600 0 0 {name=p180 lab=fh_z}
C {devices/lab_pin.sym} 320 1630 0 1 {name=p181 lab=vdda}
C {devices/lab_pin.sym} 320 1600 0 1 {name=p182 lab=vdda}
T {nfin=1: the flop stores NOT half} 330 1640 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 600 1600 0 0 {name=N43 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 620 1570 0 1 {name=p183 lab=half}
C {devices/lab_pin.sym} 580 1600 0 0 {name=p184 lab=halfb}
C {devices/lab_pin.sym} 620 1630 0 1 {name=p185 lab=vss}
C {devices/lab_pin.sym} 620 1600 0 1 {name=p186 lab=vss}
T {nfin=2: drives two gates of the output flop input stage} 630 1640 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 900 1600 0 0 {name=N44 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 920 1570 0 1 {name=p187 lab=half}
C {devices/lab_pin.sym} 880 1600 0 0 {name=p188 lab=halfb}
C {devices/lab_pin.sym} 920 1630 0 1 {name=p189 lab=vdda}
C {devices/lab_pin.sym} 920 1600 0 1 {name=p190 lab=vdda}
T {nfin=2: drives two gates of the output flop input stage} 930 1640 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 0 1760 0 0 {name=N45 model=pmos_slvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 1730 0 1 {name=p191 lab=set_b}
C {devices/lab_pin.sym} -20 1760 0 0 {name=p192 lab=mod1}
C {devices/lab_pin.sym} 20 1790 0 1 {name=p193 lab=vdda}
C {devices/lab_pin.sym} 20 1760 0 1 {name=p194 lab=vdda}
T {nfin=2, slvt: set_b is on the top-band path} 30 1800 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 300 1760 0 0 {name=N46 model=pmos_slvt nfin=2 l=21n}
C {devices/lab_pin.sym} 320 1730 0 1 {name=p195 lab=set_b}
C {devices/lab_pin.sym} 280 1760 0 0 {name=p196 lab=c1}
C {devices/lab_pin.sym} 320 1790 0 1 {name=p197 lab=vdda}
C {devices/lab_pin.sym} 320 1760 0 1 {name=p198 lab=vdda}
T {nfin=2, slvt: set_b is on the top-band path} 330 1800 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 600 1760 0 0 {name=N47 model=nmos_slvt nfin=2 l=21n}
C {devices/lab_pin.sym} 620 1730 0 1 {name=p199 lab=set_b}
C {devices/lab_pin.sym} 580 1760 0 0 {name=p200 lab=mod1}
C {devices/lab_pin.sym} 620 1790 0 1 {name=p201 lab=sd_1}
C {devices/lab_pin.sym} 620 1760 0 1 {name=p202 lab=vss}
T {nfin=2, slvt: set_b is on the top-band path} 630 1800 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 900 1760 0 0 {name=N48 model=nmos_slvt nfin=2 l=21n}
C {devices/lab_pin.sym} 920 1730 0 1 {name=p203 lab=sd_1}
C {devices/lab_pin.sym} 880 1760 0 0 {name=p204 lab=c1}
C {devices/lab_pin.sym} 920 1790 0 1 {name=p205 lab=vss}
C {devices/lab_pin.sym} 920 1760 0 1 {name=p206 lab=vss}
T {nfin=2, slvt: set_b is on the top-band path} 930 1800 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 0 1920 0 0 {name=N49 model=nmos_slvt nfin=4 l=21n}
C {devices/lab_pin.sym} 20 1890 0 1 {name=p207 lab=fo_x}
C {devices/lab_pin.sym} -20 1920 0 0 {name=p208 lab=set_b}
C {devices/lab_pin.sym} 20 1950 0 1 {name=p209 lab=fo_n1}
C {devices/lab_pin.sym} 20 1920 0 1 {name=p210 lab=vss}
T {nfin=4, slvt: the half AND c1 pull-down must act within one top-band period} 30 1960 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 300 1920 0 0 {name=N50 model=nmos_slvt nfin=4 l=21n}
C {devices/lab_pin.sym} 320 1890 0 1 {name=p211 lab=fo_n1}
C {devices/lab_pin.sym} 280 1920 0 0 {name=p212 lab=outb}
C {devices/lab_pin.sym} 320 1950 0 1 {name=p213 lab=vss}
C {devices/lab_pin.sym} 320 1920 0 1 {name=p214 lab=vss}
T {nfin=4, slvt: the half AND c1 pull-down must act within one top-band period} 330 1960 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 600 1920 0 0 {name=N51 model=nmos_slvt nfin=4 l=21n}
C {devices/lab_pin.sym} 620 1890 0 1 {name=p215 lab=fo_n1}
C {devices/lab_pin.sym} 580 1920 0 0 {name=p216 lab=half}
C {devices/lab_pin.sym} 620 1950 0 1 {name=p217 lab=fo_n2_1}
C {devices/lab_pin.sym} 620 1920 0 1 {name=p218 lab=vss}
T {nfin=4, slvt: the half AND c1 pull-down must act within one top-band period} 630 1960 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 900 1920 0 0 {name=N52 model=nmos_slvt nfin=4 l=21n}
C {devices/lab_pin.sym} 920 1890 0 1 {name=p219 lab=fo_n2_1}
C {devices/lab_pin.sym} 880 1920 0 0 {name=p220 lab=c1}
C {devices/lab_pin.sym} 920 1950 0 1 {name=p221 lab=vss}
C {devices/lab_pin.sym} 920 1920 0 1 {name=p222 lab=vss}
T {nfin=4, slvt: the half AND c1 pull-down must act within one top-band period} 930 1960 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 0 2080 0 0 {name=N53 model=pmos_slvt nfin=4 l=21n}
C {devices/lab_pin.sym} 20 2050 0 1 {name=p223 lab=fo_a}
C {devices/lab_pin.sym} -20 2080 0 0 {name=p224 lab=set_b}
C {devices/lab_pin.sym} 20 2110 0 1 {name=p225 lab=vdda}
C {devices/lab_pin.sym} 20 2080 0 1 {name=p226 lab=vdda}
T {nfin=4, slvt: the half AND c1 pull-down must act within one top-band period} 30 2120 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 300 2080 0 0 {name=N54 model=pmos_slvt nfin=4 l=21n}
C {devices/lab_pin.sym} 320 2050 0 1 {name=p227 lab=fo_a}
C {devices/lab_pin.sym} 280 2080 0 0 {name=p228 lab=outb}
C {devices/lab_pin.sym} 320 2110 0 1 {name=p229 lab=fo_p1}
C {devices/lab_pin.sym} 320 2080 0 1 {name=p230 lab=vdda}
T {nfin=4, slvt: the half AND c1 pull-down must act within one top-band period} 330 2120 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 600 2080 0 0 {name=N55 model=pmos_slvt nfin=4 l=21n}
C {devices/lab_pin.sym} 620 2050 0 1 {name=p231 lab=fo_p1}
C {devices/lab_pin.sym} 580 2080 0 0 {name=p232 lab=half}
C {devices/lab_pin.sym} 620 2110 0 1 {name=p233 lab=vdda}
C {devices/lab_pin.sym} 620 2080 0 1 {name=p234 lab=vdda}
T {nfin=4, slvt: the half AND c1 pull-down must act within one top-band period} 630 2120 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 900 2080 0 0 {name=N56 model=pmos_slvt nfin=4 l=21n}
C {devices/lab_pin.sym} 920 2050 0 1 {name=p235 lab=fo_p1}
C {devices/lab_pin.sym} 880 2080 0 0 {name=p236 lab=c1}
C {devices/lab_pin.sym} 920 2110 0 1 {name=p237 lab=vdda}
C {devices/lab_pin.sym} 920 2080 0 1 {name=p238 lab=vdda}
T {nfin=4, slvt: the half AND c1 pull-down must act within one top-band period} 930 2120 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 0 2240 0 0 {name=N57 model=pmos_slvt nfin=4 l=21n}
C {devices/lab_pin.sym} 20 2210 0 1 {name=p239 lab=fo_x}
C {devices/lab_pin.sym} -20 2240 0 0 {name=p240 lab=ck}
C {devices/lab_pin.sym} 20 2270 0 1 {name=p241 lab=fo_a}
C {devices/lab_pin.sym} 20 2240 0 1 {name=p242 lab=vdda}
T {nfin=4, slvt: clocked pull-up in series with the input network} 30 2280 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 300 2240 0 0 {name=N58 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 320 2210 0 1 {name=p243 lab=fo_y}
C {devices/lab_pin.sym} 280 2240 0 0 {name=p244 lab=ck}
C {devices/lab_pin.sym} 320 2270 0 1 {name=p245 lab=vdda}
C {devices/lab_pin.sym} 320 2240 0 1 {name=p246 lab=vdda}
T {nfin=2: precharge stage, one inverter-sized load} 330 2280 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 600 2240 0 0 {name=N59 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 620 2210 0 1 {name=p247 lab=fo_y}
C {devices/lab_pin.sym} 580 2240 0 0 {name=p248 lab=fo_x}
C {devices/lab_pin.sym} 620 2270 0 1 {name=p249 lab=fo_b}
C {devices/lab_pin.sym} 620 2240 0 1 {name=p250 lab=vss}
T {nfin=2: precharge stage, one inverter-sized load} 630 2280 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 900 2240 0 0 {name=N60 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 920 2210 0 1 {name=p251 lab=fo_b}
C {devices/lab_pin.sym} 880 2240 0 0 {name=p252 lab=ck}
C {devices/lab_pin.sym} 920 2270 0 1 {name=p253 lab=vss}
C {devices/lab_pin.sym} 920 2240 0 1 {name=p254 lab=vss}
T {nfin=2: precharge stage, one inverter-sized load} 930 2280 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 0 2400 0 0 {name=N61 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 2370 0 1 {name=p255 lab=fo_z}
C {devices/lab_pin.sym} -20 2400 0 0 {name=p256 lab=fo_y}
C {devices/lab_pin.sym} 20 2430 0 1 {name=p257 lab=vdda}
C {devices/lab_pin.sym} 20 2400 0 1 {name=p258 lab=vdda}
T {nfin=2: output stage drives one inverter and the input gates} 30 2440 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 300 2400 0 0 {name=N62 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 320 2370 0 1 {name=p259 lab=fo_z}
C {devices/lab_pin.sym} 280 2400 0 0 {name=p260 lab=fo_y}
C {devices/lab_pin.sym} 320 2430 0 1 {name=p261 lab=fo_c}
C {devices/lab_pin.sym} 320 2400 0 1 {name=p262 lab=vss}
T {nfin=2: output stage drives one inverter and the input gates} 330 2440 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 600 2400 0 0 {name=N63 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 620 2370 0 1 {name=p263 lab=fo_c}
C {devices/lab_pin.sym} 580 2400 0 0 {name=p264 lab=ck}
C {devices/lab_pin.sym} 620 2430 0 1 {name=p265 lab=vss}
C {devices/lab_pin.sym} 620 2400 0 1 {name=p266 lab=vss}
T {nfin=2: output stage drives one inverter and the input gates} 630 2440 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 900 2400 0 0 {name=N64 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 920 2370 0 1 {name=p267 lab=fo_z}
C {devices/lab_pin.sym} 880 2400 0 0 {name=p268 lab=rst}
C {devices/lab_pin.sym} 920 2430 0 1 {name=p269 lab=vss}
C {devices/lab_pin.sym} 920 2400 0 1 {name=p270 lab=vss}
T {nfin=1: holds out low in reset} 930 2440 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 0 2560 0 0 {name=N65 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 2530 0 1 {name=p271 lab=outb}
C {devices/lab_pin.sym} -20 2560 0 0 {name=p272 lab=fo_z}
C {devices/lab_pin.sym} 20 2590 0 1 {name=p273 lab=vss}
C {devices/lab_pin.sym} 20 2560 0 1 {name=p274 lab=vss}
T {nfin=2: drives the out inverter and the own input stage} 30 2600 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 300 2560 0 0 {name=N66 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 320 2530 0 1 {name=p275 lab=outb}
C {devices/lab_pin.sym} 280 2560 0 0 {name=p276 lab=fo_z}
C {devices/lab_pin.sym} 320 2590 0 1 {name=p277 lab=vdda}
C {devices/lab_pin.sym} 320 2560 0 1 {name=p278 lab=vdda}
T {nfin=2: drives the out inverter and the own input stage} 330 2600 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 600 2560 0 0 {name=N67 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 620 2530 0 1 {name=p279 lab=out}
C {devices/lab_pin.sym} 580 2560 0 0 {name=p280 lab=outb}
C {devices/lab_pin.sym} 620 2590 0 1 {name=p281 lab=vss}
C {devices/lab_pin.sym} 620 2560 0 1 {name=p282 lab=vss}
T {nfin=2: drives the retimer input} 630 2600 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 900 2560 0 0 {name=N68 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 920 2530 0 1 {name=p283 lab=out}
C {devices/lab_pin.sym} 880 2560 0 0 {name=p284 lab=outb}
C {devices/lab_pin.sym} 920 2590 0 1 {name=p285 lab=vdda}
C {devices/lab_pin.sym} 920 2560 0 1 {name=p286 lab=vdda}
T {nfin=2: drives the retimer input} 930 2600 0 0 0.18 0.18 {}
C {asap7/wire.sym} 0 2820 0 0 {name=Cw1}
C {devices/lab_pin.sym} 0 2820 0 0 {name=p287 lab=c1b}
C {asap7/wire.sym} 150 2820 0 0 {name=Cw2}
C {devices/lab_pin.sym} 150 2820 0 0 {name=p288 lab=c4b}
C {asap7/wire.sym} 300 2820 0 0 {name=Cw3}
C {devices/lab_pin.sym} 300 2820 0 0 {name=p289 lab=extb}
C {asap7/wire.sym} 450 2820 0 0 {name=Cw4}
C {devices/lab_pin.sym} 450 2820 0 0 {name=p290 lab=fh_a}
C {asap7/wire.sym} 600 2820 0 0 {name=Cw5}
C {devices/lab_pin.sym} 600 2820 0 0 {name=p291 lab=fh_b}
C {asap7/wire.sym} 750 2820 0 0 {name=Cw6}
C {devices/lab_pin.sym} 750 2820 0 0 {name=p292 lab=fh_c}
C {asap7/wire.sym} 900 2820 0 0 {name=Cw7}
C {devices/lab_pin.sym} 900 2820 0 0 {name=p293 lab=fh_n1}
C {asap7/wire.sym} 1050 2820 0 0 {name=Cw8}
C {devices/lab_pin.sym} 1050 2820 0 0 {name=p294 lab=fh_p1}
C {asap7/wire.sym} 0 2880 0 0 {name=Cw9}
C {devices/lab_pin.sym} 0 2880 0 0 {name=p295 lab=fh_p2}
C {asap7/wire.sym} 150 2880 0 0 {name=Cw10}
C {devices/lab_pin.sym} 150 2880 0 0 {name=p296 lab=fh_x}
C {asap7/wire.sym} 300 2880 0 0 {name=Cw11}
C {devices/lab_pin.sym} 300 2880 0 0 {name=p297 lab=fh_y}
C {asap7/wire.sym} 450 2880 0 0 {name=Cw12}
C {devices/lab_pin.sym} 450 2880 0 0 {name=p298 lab=fh_z}
C {asap7/wire.sym} 600 2880 0 0 {name=Cw13}
C {devices/lab_pin.sym} 600 2880 0 0 {name=p299 lab=fo_a}
C {asap7/wire.sym} 750 2880 0 0 {name=Cw14}
C {devices/lab_pin.sym} 750 2880 0 0 {name=p300 lab=fo_b}
C {asap7/wire.sym} 900 2880 0 0 {name=Cw15}
C {devices/lab_pin.sym} 900 2880 0 0 {name=p301 lab=fo_c}
C {asap7/wire.sym} 1050 2880 0 0 {name=Cw16}
C {devices/lab_pin.sym} 1050 2880 0 0 {name=p302 lab=fo_n1}
C {asap7/wire.sym} 0 2940 0 0 {name=Cw17}
C {devices/lab_pin.sym} 0 2940 0 0 {name=p303 lab=fo_n2_1}
C {asap7/wire.sym} 150 2940 0 0 {name=Cw18}
C {devices/lab_pin.sym} 150 2940 0 0 {name=p304 lab=fo_p1}
C {asap7/wire.sym} 300 2940 0 0 {name=Cw19}
C {devices/lab_pin.sym} 300 2940 0 0 {name=p305 lab=fo_x}
C {asap7/wire.sym} 450 2940 0 0 {name=Cw20}
C {devices/lab_pin.sym} 450 2940 0 0 {name=p306 lab=fo_y}
C {asap7/wire.sym} 600 2940 0 0 {name=Cw21}
C {devices/lab_pin.sym} 600 2940 0 0 {name=p307 lab=fo_z}
C {asap7/wire.sym} 750 2940 0 0 {name=Cw22}
C {devices/lab_pin.sym} 750 2940 0 0 {name=p308 lab=fs_a}
C {asap7/wire.sym} 900 2940 0 0 {name=Cw23}
C {devices/lab_pin.sym} 900 2940 0 0 {name=p309 lab=fs_b}
C {asap7/wire.sym} 1050 2940 0 0 {name=Cw24}
C {devices/lab_pin.sym} 1050 2940 0 0 {name=p310 lab=fs_c}
C {asap7/wire.sym} 0 3000 0 0 {name=Cw25}
C {devices/lab_pin.sym} 0 3000 0 0 {name=p311 lab=fs_x}
C {asap7/wire.sym} 150 3000 0 0 {name=Cw26}
C {devices/lab_pin.sym} 150 3000 0 0 {name=p312 lab=fs_y}
C {asap7/wire.sym} 300 3000 0 0 {name=Cw27}
C {devices/lab_pin.sym} 300 3000 0 0 {name=p313 lab=fs_z}
C {asap7/wire.sym} 450 3000 0 0 {name=Cw28}
C {devices/lab_pin.sym} 450 3000 0 0 {name=p314 lab=half}
C {asap7/wire.sym} 600 3000 0 0 {name=Cw29}
C {devices/lab_pin.sym} 600 3000 0 0 {name=p315 lab=halfb}
C {asap7/wire.sym} 750 3000 0 0 {name=Cw30}
C {devices/lab_pin.sym} 750 3000 0 0 {name=p316 lab=modin2}
C {asap7/wire.sym} 900 3000 0 0 {name=Cw31}
C {devices/lab_pin.sym} 900 3000 0 0 {name=p317 lab=modin2_b}
C {asap7/wire.sym} 1050 3000 0 0 {name=Cw32}
C {devices/lab_pin.sym} 1050 3000 0 0 {name=p318 lab=modin2_s}
C {asap7/wire.sym} 0 3060 0 0 {name=Cw33}
C {devices/lab_pin.sym} 0 3060 0 0 {name=p319 lab=out}
C {asap7/wire.sym} 150 3060 0 0 {name=Cw34}
C {devices/lab_pin.sym} 150 3060 0 0 {name=p320 lab=outb}
C {asap7/wire.sym} 300 3060 0 0 {name=Cw35}
C {devices/lab_pin.sym} 300 3060 0 0 {name=p321 lab=rst}
C {asap7/wire.sym} 450 3060 0 0 {name=Cw36}
C {devices/lab_pin.sym} 450 3060 0 0 {name=p322 lab=sd_1}
C {asap7/wire.sym} 600 3060 0 0 {name=Cw37}
C {devices/lab_pin.sym} 600 3060 0 0 {name=p323 lab=set_b}
C {asap7/wire.sym} 750 3060 0 0 {name=Cw38}
C {devices/lab_pin.sym} 750 3060 0 0 {name=p324 lab=fh_n2}
