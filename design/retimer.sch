v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {retimer.sch    feedback retiming flop with matched outputs} -400 -420 0 0 0.5 0.5 {}
T {Retimer: TSPC flop on the falling edge of ck delayed by three inverters, then a phase splitter} -400 -370 0 0 0.3 0.3 {}
T {(two inverters against a pass gate and an inverter) with a weak cross-coupled pair at q and qb.} -400 -345 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=d}
C {devices/opin.sym} -400 -120 0 0 {name=p5 lab=q}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=qb}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p7 lab=ckd1}
C {devices/lab_pin.sym} -20 0 0 0 {name=p8 lab=ck}
C {devices/lab_pin.sym} 20 30 0 1 {name=p9 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=p10 lab=vss}
T {nfin=1: delay stage matched to the divider output flop} 30 40 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 300 0 0 0 {name=N2 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 320 -30 0 1 {name=p11 lab=ckd1}
C {devices/lab_pin.sym} 280 0 0 0 {name=p12 lab=ck}
C {devices/lab_pin.sym} 320 30 0 1 {name=p13 lab=vdda}
C {devices/lab_pin.sym} 320 0 0 1 {name=p14 lab=vdda}
T {nfin=1: delay stage matched to the divider output flop} 330 40 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 600 0 0 0 {name=N3 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 620 -30 0 1 {name=p15 lab=ckd2}
C {devices/lab_pin.sym} 580 0 0 0 {name=p16 lab=ckd1}
C {devices/lab_pin.sym} 620 30 0 1 {name=p17 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=p18 lab=vss}
T {nfin=1: delay stage matched to the divider output flop} 630 40 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 900 0 0 0 {name=N4 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 920 -30 0 1 {name=p19 lab=ckd2}
C {devices/lab_pin.sym} 880 0 0 0 {name=p20 lab=ckd1}
C {devices/lab_pin.sym} 920 30 0 1 {name=p21 lab=vdda}
C {devices/lab_pin.sym} 920 0 0 1 {name=p22 lab=vdda}
T {nfin=1: delay stage matched to the divider output flop} 930 40 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 0 160 0 0 {name=N5 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 130 0 1 {name=p23 lab=ckb}
C {devices/lab_pin.sym} -20 160 0 0 {name=p24 lab=ckd2}
C {devices/lab_pin.sym} 20 190 0 1 {name=p25 lab=vss}
C {devices/lab_pin.sym} 20 160 0 1 {name=p26 lab=vss}
T {nfin=2: drives the four clock gates of the flop} 30 200 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 300 160 0 0 {name=N6 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 320 130 0 1 {name=p27 lab=ckb}
C {devices/lab_pin.sym} 280 160 0 0 {name=p28 lab=ckd2}
C {devices/lab_pin.sym} 320 190 0 1 {name=p29 lab=vdda}
C {devices/lab_pin.sym} 320 160 0 1 {name=p30 lab=vdda}
T {nfin=2: drives the four clock gates of the flop} 330 200 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 600 160 0 0 {name=N7 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 620 130 0 1 {name=p31 lab=fr_x}
C {devices/lab_pin.sym} 580 160 0 0 {name=p32 lab=d}
C {devices/lab_pin.sym} 620 190 0 1 {name=p33 lab=vss}
C {devices/lab_pin.sym} 620 160 0 1 {name=p34 lab=vss}
T {nfin=2: input stage of a top-band flop} 630 200 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 900 160 0 0 {name=N8 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 920 130 0 1 {name=p35 lab=fr_a}
C {devices/lab_pin.sym} 880 160 0 0 {name=p36 lab=d}
C {devices/lab_pin.sym} 920 190 0 1 {name=p37 lab=vdda}
C {devices/lab_pin.sym} 920 160 0 1 {name=p38 lab=vdda}
T {nfin=2: input stage of a top-band flop} 930 200 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 0 320 0 0 {name=N9 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 290 0 1 {name=p39 lab=fr_x}
C {devices/lab_pin.sym} -20 320 0 0 {name=p40 lab=ckb}
C {devices/lab_pin.sym} 20 350 0 1 {name=p41 lab=fr_a}
C {devices/lab_pin.sym} 20 320 0 1 {name=p42 lab=vdda}
T {nfin=2: clocked pull-up, same drive as the input network} 30 360 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 300 320 0 0 {name=N10 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 320 290 0 1 {name=p43 lab=fr_y}
C {devices/lab_pin.sym} 280 320 0 0 {name=p44 lab=ckb}
C {devices/lab_pin.sym} 320 350 0 1 {name=p45 lab=vdda}
C {devices/lab_pin.sym} 320 320 0 1 {name=p46 lab=vdda}
T {nfin=2: precharge stage, one inverter-sized load} 330 360 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 600 320 0 0 {name=N11 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 620 290 0 1 {name=p47 lab=fr_y}
C {devices/lab_pin.sym} 580 320 0 0 {name=p48 lab=fr_x}
C {devices/lab_pin.sym} 620 350 0 1 {name=p49 lab=fr_b}
C {devices/lab_pin.sym} 620 320 0 1 {name=p50 lab=vss}
T {nfin=2: precharge stage, one inverter-sized load} 630 360 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 900 320 0 0 {name=N12 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 920 290 0 1 {name=p51 lab=fr_b}
C {devices/lab_pin.sym} 880 320 0 0 {name=p52 lab=ckb}
C {devices/lab_pin.sym} 920 350 0 1 {name=p53 lab=vss}
C {devices/lab_pin.sym} 920 320 0 1 {name=p54 lab=vss}
T {nfin=2: precharge stage, one inverter-sized load} 930 360 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 0 480 0 0 {name=N13 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 450 0 1 {name=p55 lab=fr_z}
C {devices/lab_pin.sym} -20 480 0 0 {name=p56 lab=fr_y}
C {devices/lab_pin.sym} 20 510 0 1 {name=p57 lab=vdda}
C {devices/lab_pin.sym} 20 480 0 1 {name=p58 lab=vdda}
T {nfin=2: output stage drives one inverter and the input gates} 30 520 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 300 480 0 0 {name=N14 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 320 450 0 1 {name=p59 lab=fr_z}
C {devices/lab_pin.sym} 280 480 0 0 {name=p60 lab=fr_y}
C {devices/lab_pin.sym} 320 510 0 1 {name=p61 lab=fr_c}
C {devices/lab_pin.sym} 320 480 0 1 {name=p62 lab=vss}
T {nfin=2: output stage drives one inverter and the input gates} 330 520 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 600 480 0 0 {name=N15 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 620 450 0 1 {name=p63 lab=fr_c}
C {devices/lab_pin.sym} 580 480 0 0 {name=p64 lab=ckb}
C {devices/lab_pin.sym} 620 510 0 1 {name=p65 lab=vss}
C {devices/lab_pin.sym} 620 480 0 1 {name=p66 lab=vss}
T {nfin=2: output stage drives one inverter and the input gates} 630 520 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 900 480 0 0 {name=N16 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 920 450 0 1 {name=p67 lab=a}
C {devices/lab_pin.sym} 880 480 0 0 {name=p68 lab=fr_z}
C {devices/lab_pin.sym} 920 510 0 1 {name=p69 lab=vss}
C {devices/lab_pin.sym} 920 480 0 1 {name=p70 lab=vss}
T {nfin=2: restores a static level for the phase splitter} 930 520 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 0 640 0 0 {name=N17 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 610 0 1 {name=p71 lab=a}
C {devices/lab_pin.sym} -20 640 0 0 {name=p72 lab=fr_z}
C {devices/lab_pin.sym} 20 670 0 1 {name=p73 lab=vdda}
C {devices/lab_pin.sym} 20 640 0 1 {name=p74 lab=vdda}
T {nfin=2: restores a static level for the phase splitter} 30 680 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 300 640 0 0 {name=N18 model=nmos_rvt nfin=3 l=21n}
C {devices/lab_pin.sym} 320 610 0 1 {name=p75 lab=b}
C {devices/lab_pin.sym} 280 640 0 0 {name=p76 lab=a}
C {devices/lab_pin.sym} 320 670 0 1 {name=p77 lab=vss}
C {devices/lab_pin.sym} 320 640 0 1 {name=p78 lab=vss}
T {nfin=3: sets the true path equal to the pass-gate path, skew under 0.3 ps at ss} 330 680 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 600 640 0 0 {name=N19 model=pmos_rvt nfin=3 l=21n}
C {devices/lab_pin.sym} 620 610 0 1 {name=p79 lab=b}
C {devices/lab_pin.sym} 580 640 0 0 {name=p80 lab=a}
C {devices/lab_pin.sym} 620 670 0 1 {name=p81 lab=vdda}
C {devices/lab_pin.sym} 620 640 0 1 {name=p82 lab=vdda}
T {nfin=3: sets the true path equal to the pass-gate path, skew under 0.3 ps at ss} 630 680 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 900 640 0 0 {name=N20 model=nmos_rvt nfin=3 l=21n}
C {devices/lab_pin.sym} 920 610 0 1 {name=p83 lab=q}
C {devices/lab_pin.sym} 880 640 0 0 {name=p84 lab=b}
C {devices/lab_pin.sym} 920 670 0 1 {name=p85 lab=vss}
C {devices/lab_pin.sym} 920 640 0 1 {name=p86 lab=vss}
T {nfin=3: drives the detector and monitor inputs} 930 680 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 0 800 0 0 {name=N21 model=pmos_rvt nfin=3 l=21n}
C {devices/lab_pin.sym} 20 770 0 1 {name=p87 lab=q}
C {devices/lab_pin.sym} -20 800 0 0 {name=p88 lab=b}
C {devices/lab_pin.sym} 20 830 0 1 {name=p89 lab=vdda}
C {devices/lab_pin.sym} 20 800 0 1 {name=p90 lab=vdda}
T {nfin=3: drives the detector and monitor inputs} 30 840 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 300 800 0 0 {name=N22 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 320 770 0 1 {name=p91 lab=a}
C {devices/lab_pin.sym} 280 800 0 0 {name=p92 lab=vdda}
C {devices/lab_pin.sym} 320 830 0 1 {name=p93 lab=c}
C {devices/lab_pin.sym} 320 800 0 1 {name=p94 lab=vss}
T {nfin=2: pass gate matched to the delay of the first inverter} 330 840 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 600 800 0 0 {name=N23 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 620 770 0 1 {name=p95 lab=a}
C {devices/lab_pin.sym} 580 800 0 0 {name=p96 lab=vss}
C {devices/lab_pin.sym} 620 830 0 1 {name=p97 lab=c}
C {devices/lab_pin.sym} 620 800 0 1 {name=p98 lab=vdda}
T {nfin=2: pass gate matched to the delay of the first inverter} 630 840 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 900 800 0 0 {name=N24 model=nmos_rvt nfin=3 l=21n}
C {devices/lab_pin.sym} 920 770 0 1 {name=p99 lab=qb}
C {devices/lab_pin.sym} 880 800 0 0 {name=p100 lab=c}
C {devices/lab_pin.sym} 920 830 0 1 {name=p101 lab=vss}
C {devices/lab_pin.sym} 920 800 0 1 {name=p102 lab=vss}
T {nfin=3: drives the detector and monitor inputs} 930 840 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 0 960 0 0 {name=N25 model=pmos_rvt nfin=3 l=21n}
C {devices/lab_pin.sym} 20 930 0 1 {name=p103 lab=qb}
C {devices/lab_pin.sym} -20 960 0 0 {name=p104 lab=c}
C {devices/lab_pin.sym} 20 990 0 1 {name=p105 lab=vdda}
C {devices/lab_pin.sym} 20 960 0 1 {name=p106 lab=vdda}
T {nfin=3: drives the detector and monitor inputs} 30 1000 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 300 960 0 0 {name=N26 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 320 930 0 1 {name=p107 lab=qb}
C {devices/lab_pin.sym} 280 960 0 0 {name=p108 lab=q}
C {devices/lab_pin.sym} 320 990 0 1 {name=p109 lab=vss}
C {devices/lab_pin.sym} 320 960 0 1 {name=p110 lab=vss}
T {nfin=1: weak cross-coupled pair aligns the q and qb crossings} 330 1000 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 600 960 0 0 {name=N27 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 620 930 0 1 {name=p111 lab=qb}
C {devices/lab_pin.sym} 580 960 0 0 {name=p112 lab=q}
C {devices/lab_pin.sym} 620 990 0 1 {name=p113 lab=vdda}
C {devices/lab_pin.sym} 620 960 0 1 {name=p114 lab=vdda}
T {nfin=1: weak cross-coupled pair aligns the q and qb crossings} 630 1000 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 900 960 0 0 {name=N28 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 920 930 0 1 {name=p115 lab=q}
C {devices/lab_pin.sym} 880 960 0 0 {name=p116 lab=qb}
C {devices/lab_pin.sym} 920 990 0 1 {name=p117 lab=vss}
C {devices/lab_pin.sym} 920 960 0 1 {name=p118 lab=vss}
T {nfin=1: weak cross-coupled pair aligns the q and qb crossings} 930 1000 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 0 1120 0 0 {name=N29 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 1090 0 1 {name=p119 lab=q}
C {devices/lab_pin.sym} -20 1120 0 0 {name=p120 lab=qb}
C {devices/lab_pin.sym} 20 1150 0 1 {name=p121 lab=vdda}
C {devices/lab_pin.sym} 20 1120 0 1 {name=p122 lab=vdda}
T {nfin=1: weak cross-coupled pair aligns the q and qb crossings} 30 1160 0 0 0.18 0.18 {}
C {asap7/wire.sym} 0 1380 0 0 {name=Cw1}
C {devices/lab_pin.sym} 0 1380 0 0 {name=p123 lab=a}
C {asap7/wire.sym} 150 1380 0 0 {name=Cw2}
C {devices/lab_pin.sym} 150 1380 0 0 {name=p124 lab=b}
C {asap7/wire.sym} 300 1380 0 0 {name=Cw3}
C {devices/lab_pin.sym} 300 1380 0 0 {name=p125 lab=c}
C {asap7/wire.sym} 450 1380 0 0 {name=Cw4}
C {devices/lab_pin.sym} 450 1380 0 0 {name=p126 lab=ckb}
C {asap7/wire.sym} 600 1380 0 0 {name=Cw5}
C {devices/lab_pin.sym} 600 1380 0 0 {name=p127 lab=ckd1}
C {asap7/wire.sym} 750 1380 0 0 {name=Cw6}
C {devices/lab_pin.sym} 750 1380 0 0 {name=p128 lab=ckd2}
C {asap7/wire.sym} 900 1380 0 0 {name=Cw7}
C {devices/lab_pin.sym} 900 1380 0 0 {name=p129 lab=fr_a}
C {asap7/wire.sym} 1050 1380 0 0 {name=Cw8}
C {devices/lab_pin.sym} 1050 1380 0 0 {name=p130 lab=fr_b}
C {asap7/wire.sym} 0 1440 0 0 {name=Cw9}
C {devices/lab_pin.sym} 0 1440 0 0 {name=p131 lab=fr_c}
C {asap7/wire.sym} 150 1440 0 0 {name=Cw10}
C {devices/lab_pin.sym} 150 1440 0 0 {name=p132 lab=fr_x}
C {asap7/wire.sym} 300 1440 0 0 {name=Cw11}
C {devices/lab_pin.sym} 300 1440 0 0 {name=p133 lab=fr_y}
C {asap7/wire.sym} 450 1440 0 0 {name=Cw12}
C {devices/lab_pin.sym} 450 1440 0 0 {name=p134 lab=fr_z}
C {asap7/wire.sym} 600 1440 0 0 {name=Cw13}
C {devices/lab_pin.sym} 600 1440 0 0 {name=p135 lab=q}
C {asap7/wire.sym} 750 1440 0 0 {name=Cw14}
C {devices/lab_pin.sym} 750 1440 0 0 {name=p136 lab=qb}
