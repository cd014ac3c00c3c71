v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=en}
C {devices/opin.sym} -400 -180 0 0 {name=p5 lab=out}
C {asap7/nfet.sym} 200 0 0 0 {name=N1 model=nmos_lvt nfin=4 l=21n}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=ckb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=ck}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {clock nfin=4, lvt: drives 12 pass and keeper gates and ckd, edge near 10 ps at ss_hot} 140 50 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 560 0 0 0 {name=N2 model=pmos_lvt nfin=4 l=21n}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l5 lab=ckb}
C {devices/lab_pin.sym} 540 0 0 0 {name=l6 lab=ck}
C {devices/lab_pin.sym} 580 30 0 1 {name=l7 lab=vdda}
C {devices/lab_pin.sym} 580 0 0 1 {name=l8 lab=vdda}
T {clock nfin=4: matches the nfet, ck pin load is this inverter alone} 500 50 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 920 0 0 0 {name=N3 model=nmos_lvt nfin=4 l=21n}
C {devices/lab_pin.sym} 940 -30 0 1 {name=l9 lab=ckd}
C {devices/lab_pin.sym} 900 0 0 0 {name=l10 lab=ckb}
C {devices/lab_pin.sym} 940 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 940 0 0 1 {name=l12 lab=vss}
T {clock nfin=4, lvt: drives the flops, the latch and the gate NAND} 860 50 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1280 0 0 0 {name=N4 model=pmos_lvt nfin=4 l=21n}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l13 lab=ckd}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l14 lab=ckb}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l15 lab=vdda}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l16 lab=vdda}
T {clock nfin=4: matches the nfet} 1220 50 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1640 0 0 0 {name=N5 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1660 -30 0 1 {name=l17 lab=en}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l18 lab=ckd}
C {devices/lab_pin.sym} 1660 30 0 1 {name=l19 lab=f1m1}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l20 lab=vss}
T {master pass nfin=1: minimum, loads only an inverter} 1580 50 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2000 0 0 0 {name=N6 model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l21 lab=en}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=ckb}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l23 lab=f1m1}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 lab=vdda}
T {master pass nfin=1: minimum, loads only an inverter} 1940 50 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2360 0 0 0 {name=N7 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2380 -30 0 1 {name=l25 lab=f1m2}
C {devices/lab_pin.sym} 2340 0 0 0 {name=l26 lab=f1m1}
C {devices/lab_pin.sym} 2380 30 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 2380 0 0 1 {name=l28 lab=vss}
T {master nfin=1, lvt: clock to q under 30 ps at ss_hot, 40% of half a period} 2300 50 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2720 0 0 0 {name=N8 model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2740 -30 0 1 {name=l29 lab=f1m2}
C {devices/lab_pin.sym} 2700 0 0 0 {name=l30 lab=f1m1}
C {devices/lab_pin.sym} 2740 30 0 1 {name=l31 lab=vdda}
C {devices/lab_pin.sym} 2740 0 0 1 {name=l32 lab=vdda}
T {master nfin=1: minimum} 2660 50 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 260 0 0 {name=N9 model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 220 230 0 1 {name=l33 lab=f1kp}
C {devices/lab_pin.sym} 180 260 0 0 {name=l34 lab=f1m2}
C {devices/lab_pin.sym} 220 290 0 1 {name=l35 lab=vdda}
C {devices/lab_pin.sym} 220 260 0 1 {name=l36 lab=vdda}
T {master keeper nfin=1: static hold while ck is low} 140 310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 560 260 0 0 {name=N10 model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 580 230 0 1 {name=l37 lab=f1m1}
C {devices/lab_pin.sym} 540 260 0 0 {name=l38 lab=ckd}
C {devices/lab_pin.sym} 580 290 0 1 {name=l39 lab=f1kp}
C {devices/lab_pin.sym} 580 260 0 1 {name=l40 lab=vdda}
T {master keeper nfin=1: static hold while ck is low} 500 310 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 920 260 0 0 {name=N11 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 940 230 0 1 {name=l41 lab=f1m1}
C {devices/lab_pin.sym} 900 260 0 0 {name=l42 lab=ckb}
C {devices/lab_pin.sym} 940 290 0 1 {name=l43 lab=f1kn}
C {devices/lab_pin.sym} 940 260 0 1 {name=l44 lab=vss}
T {master keeper nfin=1: static hold while ck is low} 860 310 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1280 260 0 0 {name=N12 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l45 lab=f1kn}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l46 lab=f1m2}
C {devices/lab_pin.sym} 1300 290 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1300 260 0 1 {name=l48 lab=vss}
T {master keeper nfin=1: static hold while ck is low} 1220 310 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1640 260 0 0 {name=N13 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1660 230 0 1 {name=l49 lab=f1m2}
C {devices/lab_pin.sym} 1620 260 0 0 {name=l50 lab=ckb}
C {devices/lab_pin.sym} 1660 290 0 1 {name=l51 lab=f1s1}
C {devices/lab_pin.sym} 1660 260 0 1 {name=l52 lab=vss}
T {slave pass nfin=1: minimum, loads only an inverter} 1580 310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2000 260 0 0 {name=N14 model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l53 lab=f1m2}
C {devices/lab_pin.sym} 1980 260 0 0 {name=l54 lab=ckd}
C {devices/lab_pin.sym} 2020 290 0 1 {name=l55 lab=f1s1}
C {devices/lab_pin.sym} 2020 260 0 1 {name=l56 lab=vdda}
T {slave pass nfin=1: minimum, loads only an inverter} 1940 310 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2360 260 0 0 {name=N15 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2380 230 0 1 {name=l57 lab=q1}
C {devices/lab_pin.sym} 2340 260 0 0 {name=l58 lab=f1s1}
C {devices/lab_pin.sym} 2380 290 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 2380 260 0 1 {name=l60 lab=vss}
T {slave nfin=1: drives the next flop or latch only} 2300 310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2720 260 0 0 {name=N16 model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2740 230 0 1 {name=l61 lab=q1}
C {devices/lab_pin.sym} 2700 260 0 0 {name=l62 lab=f1s1}
C {devices/lab_pin.sym} 2740 290 0 1 {name=l63 lab=vdda}
C {devices/lab_pin.sym} 2740 260 0 1 {name=l64 lab=vdda}
T {slave nfin=1: minimum} 2660 310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 520 0 0 {name=N17 model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 220 490 0 1 {name=l65 lab=f1hp}
C {devices/lab_pin.sym} 180 520 0 0 {name=l66 lab=q1}
C {devices/lab_pin.sym} 220 550 0 1 {name=l67 lab=vdda}
C {devices/lab_pin.sym} 220 520 0 1 {name=l68 lab=vdda}
T {slave keeper nfin=1: static hold while ck is high} 140 570 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 560 520 0 0 {name=N18 model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 580 490 0 1 {name=l69 lab=f1s1}
C {devices/lab_pin.sym} 540 520 0 0 {name=l70 lab=ckb}
C {devices/lab_pin.sym} 580 550 0 1 {name=l71 lab=f1hp}
C {devices/lab_pin.sym} 580 520 0 1 {name=l72 lab=vdda}
T {slave keeper nfin=1: static hold while ck is high} 500 570 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 920 520 0 0 {name=N19 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 940 490 0 1 {name=l73 lab=f1s1}
C {devices/lab_pin.sym} 900 520 0 0 {name=l74 lab=ckd}
C {devices/lab_pin.sym} 940 550 0 1 {name=l75 lab=f1hn}
C {devices/lab_pin.sym} 940 520 0 1 {name=l76 lab=vss}
T {slave keeper nfin=1: static hold while ck is high} 860 570 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1280 520 0 0 {name=N20 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1300 490 0 1 {name=l77 lab=f1hn}
C {devices/lab_pin.sym} 1260 520 0 0 {name=l78 lab=q1}
C {devices/lab_pin.sym} 1300 550 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1300 520 0 1 {name=l80 lab=vss}
T {slave keeper nfin=1: static hold while ck is high} 1220 570 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1640 520 0 0 {name=N21 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1660 490 0 1 {name=l81 lab=q1}
C {devices/lab_pin.sym} 1620 520 0 0 {name=l82 lab=ckd}
C {devices/lab_pin.sym} 1660 550 0 1 {name=l83 lab=f2m1}
C {devices/lab_pin.sym} 1660 520 0 1 {name=l84 lab=vss}
T {master pass nfin=1: minimum, loads only an inverter} 1580 570 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2000 520 0 0 {name=N22 model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2020 490 0 1 {name=l85 lab=q1}
C {devices/lab_pin.sym} 1980 520 0 0 {name=l86 lab=ckb}
C {devices/lab_pin.sym} 2020 550 0 1 {name=l87 lab=f2m1}
C {devices/lab_pin.sym} 2020 520 0 1 {name=l88 lab=vdda}
T {master pass nfin=1: minimum, loads only an inverter} 1940 570 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2360 520 0 0 {name=N23 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2380 490 0 1 {name=l89 lab=f2m2}
C {devices/lab_pin.sym} 2340 520 0 0 {name=l90 lab=f2m1}
C {devices/lab_pin.sym} 2380 550 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2380 520 0 1 {name=l92 lab=vss}
T {master nfin=1, lvt: clock to q under 30 ps at ss_hot, 40% of half a period} 2300 570 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2720 520 0 0 {name=N24 model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2740 490 0 1 {name=l93 lab=f2m2}
C {devices/lab_pin.sym} 2700 520 0 0 {name=l94 lab=f2m1}
C {devices/lab_pin.sym} 2740 550 0 1 {name=l95 lab=vdda}
C {devices/lab_pin.sym} 2740 520 0 1 {name=l96 lab=vdda}
T {master nfin=1: minimum} 2660 570 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 780 0 0 {name=N25 model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 220 750 0 1 {name=l97 lab=f2kp}
C {devices/lab_pin.sym} 180 780 0 0 {name=l98 lab=f2m2}
C {devices/lab_pin.sym} 220 810 0 1 {name=l99 lab=vdda}
C {devices/lab_pin.sym} 220 780 0 1 {name=l100 lab=vdda}
T {master keeper nfin=1: static hold while ck is low} 140 830 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 560 780 0 0 {name=N26 model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 580 750 0 1 {name=l101 lab=f2m1}
C {devices/lab_pin.sym} 540 780 0 0 {name=l102 lab=ckd}
C {devices/lab_pin.sym} 580 810 0 1 {name=l103 lab=f2kp}
C {devices/lab_pin.sym} 580 780 0 1 {name=l104 lab=vdda}
T {master keeper nfin=1: static hold while ck is low} 500 830 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 920 780 0 0 {name=N27 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 940 750 0 1 {name=l105 lab=f2m1}
C {devices/lab_pin.sym} 900 780 0 0 {name=l106 lab=ckb}
C {devices/lab_pin.sym} 940 810 0 1 {name=l107 lab=f2kn}
C {devices/lab_pin.sym} 940 780 0 1 {name=l108 lab=vss}
T {master keeper nfin=1: static hold while ck is low} 860 830 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1280 780 0 0 {name=N28 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1300 750 0 1 {name=l109 lab=f2kn}
C {devices/lab_pin.sym} 1260 780 0 0 {name=l110 lab=f2m2}
C {devices/lab_pin.sym} 1300 810 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1300 780 0 1 {name=l112 lab=vss}
T {master keeper nfin=1: static hold while ck is low} 1220 830 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1640 780 0 0 {name=N29 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1660 750 0 1 {name=l113 lab=f2m2}
C {devices/lab_pin.sym} 1620 780 0 0 {name=l114 lab=ckb}
C {devices/lab_pin.sym} 1660 810 0 1 {name=l115 lab=f2s1}
C {devices/lab_pin.sym} 1660 780 0 1 {name=l116 lab=vss}
T {slave pass nfin=1: minimum, loads only an inverter} 1580 830 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2000 780 0 0 {name=N30 model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2020 750 0 1 {name=l117 lab=f2m2}
C {devices/lab_pin.sym} 1980 780 0 0 {name=l118 lab=ckd}
C {devices/lab_pin.sym} 2020 810 0 1 {name=l119 lab=f2s1}
C {devices/lab_pin.sym} 2020 780 0 1 {name=l120 lab=vdda}
T {slave pass nfin=1: minimum, loads only an inverter} 1940 830 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2360 780 0 0 {name=N31 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2380 750 0 1 {name=l121 lab=q2}
C {devices/lab_pin.sym} 2340 780 0 0 {name=l122 lab=f2s1}
C {devices/lab_pin.sym} 2380 810 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 2380 780 0 1 {name=l124 lab=vss}
T {slave nfin=1: drives the next flop or latch only} 2300 830 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2720 780 0 0 {name=N32 model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2740 750 0 1 {name=l125 lab=q2}
C {devices/lab_pin.sym} 2700 780 0 0 {name=l126 lab=f2s1}
C {devices/lab_pin.sym} 2740 810 0 1 {name=l127 lab=vdda}
C {devices/lab_pin.sym} 2740 780 0 1 {name=l128 lab=vdda}
T {slave nfin=1: minimum} 2660 830 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 1040 0 0 {name=N33 model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 220 1010 0 1 {name=l129 lab=f2hp}
C {devices/lab_pin.sym} 180 1040 0 0 {name=l130 lab=q2}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l131 lab=vdda}
C {devices/lab_pin.sym} 220 1040 0 1 {name=l132 lab=vdda}
T {slave keeper nfin=1: static hold while ck is high} 140 1090 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 560 1040 0 0 {name=N34 model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 580 1010 0 1 {name=l133 lab=f2s1}
C {devices/lab_pin.sym} 540 1040 0 0 {name=l134 lab=ckb}
C {devices/lab_pin.sym} 580 1070 0 1 {name=l135 lab=f2hp}
C {devices/lab_pin.sym} 580 1040 0 1 {name=l136 lab=vdda}
T {slave keeper nfin=1: static hold while ck is high} 500 1090 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 920 1040 0 0 {name=N35 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 940 1010 0 1 {name=l137 lab=f2s1}
C {devices/lab_pin.sym} 900 1040 0 0 {name=l138 lab=ckd}
C {devices/lab_pin.sym} 940 1070 0 1 {name=l139 lab=f2hn}
C {devices/lab_pin.sym} 940 1040 0 1 {name=l140 lab=vss}
T {slave keeper nfin=1: static hold while ck is high} 860 1090 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1280 1040 0 0 {name=N36 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1300 1010 0 1 {name=l141 lab=f2hn}
C {devices/lab_pin.sym} 1260 1040 0 0 {name=l142 lab=q2}
C {devices/lab_pin.sym} 1300 1070 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1300 1040 0 1 {name=l144 lab=vss}
T {slave keeper nfin=1: static hold while ck is high} 1220 1090 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1640 1040 0 0 {name=N37 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1660 1010 0 1 {name=l145 lab=q2}
C {devices/lab_pin.sym} 1620 1040 0 0 {name=l146 lab=ckb}
C {devices/lab_pin.sym} 1660 1070 0 1 {name=l147 lab=l1}
C {devices/lab_pin.sym} 1660 1040 0 1 {name=l148 lab=vss}
T {latch pass nfin=1, lvt: open while ck is low, settles 36 ps after ckd falls at ss_hot} 1580 1090 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2000 1040 0 0 {name=N38 model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2020 1010 0 1 {name=l149 lab=q2}
C {devices/lab_pin.sym} 1980 1040 0 0 {name=l150 lab=ckd}
C {devices/lab_pin.sym} 2020 1070 0 1 {name=l151 lab=l1}
C {devices/lab_pin.sym} 2020 1040 0 1 {name=l152 lab=vdda}
T {latch pass nfin=1, lvt: open while ck is low, settles 36 ps after ckd falls at ss_hot} 1940 1090 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2360 1040 0 0 {name=N39 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2380 1010 0 1 {name=l153 lab=l2}
C {devices/lab_pin.sym} 2340 1040 0 0 {name=l154 lab=l1}
C {devices/lab_pin.sym} 2380 1070 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 2380 1040 0 1 {name=l156 lab=vss}
T {latch nfin=1: minimum, feeds only its keeper} 2300 1090 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2720 1040 0 0 {name=N40 model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2740 1010 0 1 {name=l157 lab=l2}
C {devices/lab_pin.sym} 2700 1040 0 0 {name=l158 lab=l1}
C {devices/lab_pin.sym} 2740 1070 0 1 {name=l159 lab=vdda}
C {devices/lab_pin.sym} 2740 1040 0 1 {name=l160 lab=vdda}
T {latch nfin=1: minimum} 2660 1090 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 1300 0 0 {name=N41 model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l161 lab=lkp}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l162 lab=l2}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l163 lab=vdda}
C {devices/lab_pin.sym} 220 1300 0 1 {name=l164 lab=vdda}
T {latch keeper nfin=1: holds the enable while ck is high} 140 1350 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 560 1300 0 0 {name=N42 model=pmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 580 1270 0 1 {name=l165 lab=l1}
C {devices/lab_pin.sym} 540 1300 0 0 {name=l166 lab=ckb}
C {devices/lab_pin.sym} 580 1330 0 1 {name=l167 lab=lkp}
C {devices/lab_pin.sym} 580 1300 0 1 {name=l168 lab=vdda}
T {latch keeper nfin=1: holds the enable while ck is high} 500 1350 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 920 1300 0 0 {name=N43 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 940 1270 0 1 {name=l169 lab=l1}
C {devices/lab_pin.sym} 900 1300 0 0 {name=l170 lab=ckd}
C {devices/lab_pin.sym} 940 1330 0 1 {name=l171 lab=lkn}
C {devices/lab_pin.sym} 940 1300 0 1 {name=l172 lab=vss}
T {latch keeper nfin=1: holds the enable while ck is high} 860 1350 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1280 1300 0 0 {name=N44 model=nmos_lvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1300 1270 0 1 {name=l173 lab=lkn}
C {devices/lab_pin.sym} 1260 1300 0 0 {name=l174 lab=l2}
C {devices/lab_pin.sym} 1300 1330 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1300 1300 0 1 {name=l176 lab=vss}
T {latch keeper nfin=1: holds the enable while ck is high} 1220 1350 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1640 1300 0 0 {name=N45 model=pmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 1660 1270 0 1 {name=l177 lab=g}
C {devices/lab_pin.sym} 1620 1300 0 0 {name=l178 lab=ckd}
C {devices/lab_pin.sym} 1660 1330 0 1 {name=l179 lab=vdda}
C {devices/lab_pin.sym} 1660 1300 0 1 {name=l180 lab=vdda}
T {NAND nfin=2: first taper stage, fanout 3 into t1} 1580 1350 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2000 1300 0 0 {name=N46 model=pmos_lvt nfin=2 l=21n}
C {devices/lab_pin.sym} 2020 1270 0 1 {name=l181 lab=g}
C {devices/lab_pin.sym} 1980 1300 0 0 {name=l182 lab=l1}
C {devices/lab_pin.sym} 2020 1330 0 1 {name=l183 lab=vdda}
C {devices/lab_pin.sym} 2020 1300 0 1 {name=l184 lab=vdda}
T {NAND nfin=2: equal to the ckd pfet} 1940 1350 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2360 1300 0 0 {name=N47 model=nmos_lvt nfin=3 l=21n}
C {devices/lab_pin.sym} 2380 1270 0 1 {name=l185 lab=g}
C {devices/lab_pin.sym} 2340 1300 0 0 {name=l186 lab=ckd}
C {devices/lab_pin.sym} 2380 1330 0 1 {name=l187 lab=gs}
C {devices/lab_pin.sym} 2380 1300 0 1 {name=l188 lab=vss}
T {NAND nfin=3: series pair, fall close to the pfet rise} 2300 1350 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2720 1300 0 0 {name=N48 model=nmos_lvt nfin=3 l=21n}
C {devices/lab_pin.sym} 2740 1270 0 1 {name=l189 lab=gs}
C {devices/lab_pin.sym} 2700 1300 0 0 {name=l190 lab=l1}
C {devices/lab_pin.sym} 2740 1330 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 2740 1300 0 1 {name=l192 lab=vss}
T {NAND nfin=3: series pair with the ckd nfet} 2660 1350 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 1560 0 0 {name=N49 model=nmos_lvt nfin=6 l=21n}
C {devices/lab_pin.sym} 220 1530 0 1 {name=l193 lab=t1}
C {devices/lab_pin.sym} 180 1560 0 0 {name=l194 lab=g}
C {devices/lab_pin.sym} 220 1590 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 220 1560 0 1 {name=l196 lab=vss}
T {taper nfin=6: fanout about 3 from the NAND} 140 1610 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 560 1560 0 0 {name=N50 model=pmos_lvt nfin=6 l=21n}
C {devices/lab_pin.sym} 580 1530 0 1 {name=l197 lab=t1}
C {devices/lab_pin.sym} 540 1560 0 0 {name=l198 lab=g}
C {devices/lab_pin.sym} 580 1590 0 1 {name=l199 lab=vdda}
C {devices/lab_pin.sym} 580 1560 0 1 {name=l200 lab=vdda}
T {taper nfin=6: equal rise and fall} 500 1610 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 920 1560 0 0 {name=N51 model=nmos_lvt nfin=20 l=21n}
C {devices/lab_pin.sym} 940 1530 0 1 {name=l201 lab=t2}
C {devices/lab_pin.sym} 900 1560 0 0 {name=l202 lab=t1}
C {devices/lab_pin.sym} 940 1590 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 940 1560 0 1 {name=l204 lab=vss}
T {taper nfin=20: fanout about 3} 860 1610 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1280 1560 0 0 {name=N52 model=pmos_lvt nfin=20 l=21n}
C {devices/lab_pin.sym} 1300 1530 0 1 {name=l205 lab=t2}
C {devices/lab_pin.sym} 1260 1560 0 0 {name=l206 lab=t1}
C {devices/lab_pin.sym} 1300 1590 0 1 {name=l207 lab=vdda}
C {devices/lab_pin.sym} 1300 1560 0 1 {name=l208 lab=vdda}
T {taper nfin=20: equal rise and fall} 1220 1610 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1640 1560 0 0 {name=N53 model=nmos_lvt nfin=64 l=21n}
C {devices/lab_pin.sym} 1660 1530 0 1 {name=l209 lab=out}
C {devices/lab_pin.sym} 1620 1560 0 0 {name=l210 lab=t2}
C {devices/lab_pin.sym} 1660 1590 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 1660 1560 0 1 {name=l212 lab=vss}
T {output nfin=64, lvt: 60 fF, full swing at 6.5 GHz at ss_hot (nfin=24 gave 68%)} 1580 1610 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2000 1560 0 0 {name=N54 model=pmos_lvt nfin=64 l=21n}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l213 lab=out}
C {devices/lab_pin.sym} 1980 1560 0 0 {name=l214 lab=t2}
C {devices/lab_pin.sym} 2020 1590 0 1 {name=l215 lab=vdda}
C {devices/lab_pin.sym} 2020 1560 0 1 {name=l216 lab=vdda}
T {output nfin=64: equal rise and fall into 60 fF} 1940 1610 0 0 0.2 0.2 {}
C {asap7/wire.sym} 200 2120 0 0 {name=Cw1}
C {devices/lab_pin.sym} 200 2120 0 0 {name=l217 lab=ckb}
C {asap7/wire.sym} 320 2120 0 0 {name=Cw2}
C {devices/lab_pin.sym} 320 2120 0 0 {name=l218 lab=ckd}
C {asap7/wire.sym} 440 2120 0 0 {name=Cw3}
C {devices/lab_pin.sym} 440 2120 0 0 {name=l219 lab=f1m1}
C {asap7/wire.sym} 560 2120 0 0 {name=Cw4}
C {devices/lab_pin.sym} 560 2120 0 0 {name=l220 lab=f1m2}
C {asap7/wire.sym} 680 2120 0 0 {name=Cw5}
C {devices/lab_pin.sym} 680 2120 0 0 {name=l221 lab=f1s1}
C {asap7/wire.sym} 800 2120 0 0 {name=Cw6}
C {devices/lab_pin.sym} 800 2120 0 0 {name=l222 lab=q1}
C {asap7/wire.sym} 920 2120 0 0 {name=Cw7}
C {devices/lab_pin.sym} 920 2120 0 0 {name=l223 lab=f1kp}
C {asap7/wire.sym} 1040 2120 0 0 {name=Cw8}
C {devices/lab_pin.sym} 1040 2120 0 0 {name=l224 lab=f1kn}
C {asap7/wire.sym} 1160 2120 0 0 {name=Cw9}
C {devices/lab_pin.sym} 1160 2120 0 0 {name=l225 lab=f1hp}
C {asap7/wire.sym} 1280 2120 0 0 {name=Cw10}
C {devices/lab_pin.sym} 1280 2120 0 0 {name=l226 lab=f1hn}
C {asap7/wire.sym} 200 2200 0 0 {name=Cw11}
C {devices/lab_pin.sym} 200 2200 0 0 {name=l227 lab=f2m1}
C {asap7/wire.sym} 320 2200 0 0 {name=Cw12}
C {devices/lab_pin.sym} 320 2200 0 0 {name=l228 lab=f2m2}
C {asap7/wire.sym} 440 2200 0 0 {name=Cw13}
C {devices/lab_pin.sym} 440 2200 0 0 {name=l229 lab=f2s1}
C {asap7/wire.sym} 560 2200 0 0 {name=Cw14}
C {devices/lab_pin.sym} 560 2200 0 0 {name=l230 lab=q2}
C {asap7/wire.sym} 680 2200 0 0 {name=Cw15}
C {devices/lab_pin.sym} 680 2200 0 0 {name=l231 lab=f2kp}
C {asap7/wire.sym} 800 2200 0 0 {name=Cw16}
C {devices/lab_pin.sym} 800 2200 0 0 {name=l232 lab=f2kn}
C {asap7/wire.sym} 920 2200 0 0 {name=Cw17}
C {devices/lab_pin.sym} 920 2200 0 0 {name=l233 lab=f2hp}
C {asap7/wire.sym} 1040 2200 0 0 {name=Cw18}
C {devices/lab_pin.sym} 1040 2200 0 0 {name=l234 lab=f2hn}
C {asap7/wire.sym} 1160 2200 0 0 {name=Cw19}
C {devices/lab_pin.sym} 1160 2200 0 0 {name=l235 lab=l1}
C {asap7/wire.sym} 1280 2200 0 0 {name=Cw20}
C {devices/lab_pin.sym} 1280 2200 0 0 {name=l236 lab=l2}
C {asap7/wire.sym} 200 2280 0 0 {name=Cw21}
C {devices/lab_pin.sym} 200 2280 0 0 {name=l237 lab=lkp}
C {asap7/wire.sym} 320 2280 0 0 {name=Cw22}
C {devices/lab_pin.sym} 320 2280 0 0 {name=l238 lab=lkn}
C {asap7/wire.sym} 440 2280 0 0 {name=Cw23}
C {devices/lab_pin.sym} 440 2280 0 0 {name=l239 lab=g}
C {asap7/wire.sym} 560 2280 0 0 {name=Cw24}
C {devices/lab_pin.sym} 560 2280 0 0 {name=l240 lab=gs}
C {asap7/wire.sym} 680 2280 0 0 {name=Cw25}
C {devices/lab_pin.sym} 680 2280 0 0 {name=l241 lab=t1}
C {asap7/wire.sym} 800 2280 0 0 {name=Cw26}
C {devices/lab_pin.sym} 800 2280 0 0 {name=l242 lab=t2}
C {asap7/wire.sym} 920 2280 0 0 {name=Cw27}
C {devices/lab_pin.sym} 920 2280 0 0 {name=l243 lab=out}
T {Two flops on the falling edge of ck retime en, a latch open while ck is low holds it, and a NAND with three inverters gates ck into 60 fF.} -400 2420 0 0 0.25 0.25 {}
T {The enable can only change while ck is low, so every output pulse is whole.} -400 2460 0 0 0.25 0.25 {}
