v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -580 0 0 {name=p1001 lab=vdda}
C {devices/iopin.sym} -400 -560 0 0 {name=p1002 lab=vss}
C {devices/ipin.sym} -400 -540 0 0 {name=p1003 lab=ref}
C {devices/ipin.sym} -400 -520 0 0 {name=p1004 lab=div}
C {devices/ipin.sym} -400 -500 0 0 {name=p1005 lab=arm}
C {devices/ipin.sym} -400 -480 0 0 {name=p1006 lab=cal}
C {devices/opin.sym} -400 -460 0 0 {name=p1007 lab=start}
C {devices/opin.sym} -400 -440 0 0 {name=p1008 lab=stop}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=sax1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=arm}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vdda}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {sa: input p, nfin=1 min load} -40 50 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 260 0 0 0 {name=N2 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=san1}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=ref}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 lab=sax1}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vdda}
T {sa: clocked p, nfin=1 min size: clock load on a slow edge} 220 50 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 520 0 0 0 {name=N3 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 lab=san1}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=arm}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {sa: input n, nfin=1 min load} 480 50 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 780 0 0 0 {name=N4 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=san2}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=ref}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 lab=vdda}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=vdda}
T {sa: precharge, nfin=1 one gate load} 740 50 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1040 0 0 0 {name=N5 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l17 lab=san2}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=san1}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l19 lab=sax2}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
T {sa: evaluate, nfin=1 one gate load} 1000 50 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1300 0 0 0 {name=N6 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 lab=sax2}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=ref}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
T {sa: foot, nfin=1 one gate load} 1260 50 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1560 0 0 0 {name=N7 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l25 lab=start_n}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l26 lab=san2}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l27 lab=vdda}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l28 lab=vdda}
T {sa: output p, nfin=1 drives 2 gates} 1520 50 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1820 0 0 0 {name=N8 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1840 -30 0 1 {name=l29 lab=start_n}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l30 lab=ref}
C {devices/lab_pin.sym} 1840 30 0 1 {name=l31 lab=sax3}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l32 lab=vss}
T {sa: output clocked n, nfin=1 drives 2 gates} 1780 50 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 0 220 0 0 {name=N9 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 190 0 1 {name=l33 lab=sax3}
C {devices/lab_pin.sym} -20 220 0 0 {name=l34 lab=san2}
C {devices/lab_pin.sym} 20 250 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 220 0 1 {name=l36 lab=vss}
T {sa: output n, nfin=1 drives 2 gates} -40 270 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 260 220 0 0 {name=N10 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 280 190 0 1 {name=l37 lab=start_n}
C {devices/lab_pin.sym} 240 220 0 0 {name=l38 lab=arm}
C {devices/lab_pin.sym} 280 250 0 1 {name=l39 lab=vdda}
C {devices/lab_pin.sym} 280 220 0 1 {name=l40 lab=vdda}
T {START reset pull-up, nfin=2: clears start while arm is low} 220 270 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 520 220 0 0 {name=N11 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 540 190 0 1 {name=l41 lab=start}
C {devices/lab_pin.sym} 500 220 0 0 {name=l42 lab=start_n}
C {devices/lab_pin.sym} 540 250 0 1 {name=l43 lab=vdda}
C {devices/lab_pin.sym} 540 220 0 1 {name=l44 lab=vdda}
T {START output, nfin=2: drives ring A trigger and STOP data} 480 270 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 780 220 0 0 {name=N12 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 800 190 0 1 {name=l45 lab=start}
C {devices/lab_pin.sym} 760 220 0 0 {name=l46 lab=start_n}
C {devices/lab_pin.sym} 800 250 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 800 220 0 1 {name=l48 lab=vss}
T {START output, nfin=2: drives ring A trigger and STOP data} 740 270 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1040 220 0 0 {name=N13 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l49 lab=vdda}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l50 lab=div}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l51 lab=vdda}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l52 lab=vdda}
T {div dummy load p, nfin=2: copies the START flop clock gates on ref} 1000 270 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1300 220 0 0 {name=N14 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 1320 190 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l54 lab=div}
C {devices/lab_pin.sym} 1320 250 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1320 220 0 1 {name=l56 lab=vss}
T {div dummy load n, nfin=2: copies the START flop clock gates on ref} 1260 270 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1560 220 0 0 {name=N15 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1580 190 0 1 {name=l57 lab=cal_n}
C {devices/lab_pin.sym} 1540 220 0 0 {name=l58 lab=cal}
C {devices/lab_pin.sym} 1580 250 0 1 {name=l59 lab=vdda}
C {devices/lab_pin.sym} 1580 220 0 1 {name=l60 lab=vdda}
T {cal inverter, nfin=1: static select} 1520 270 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1820 220 0 0 {name=N16 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1840 190 0 1 {name=l61 lab=cal_n}
C {devices/lab_pin.sym} 1800 220 0 0 {name=l62 lab=cal}
C {devices/lab_pin.sym} 1840 250 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1840 220 0 1 {name=l64 lab=vss}
T {cal inverter, nfin=1: static select} 1780 270 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 0 440 0 0 {name=N17 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 410 0 1 {name=l65 lab=m1}
C {devices/lab_pin.sym} -20 440 0 0 {name=l66 lab=div}
C {devices/lab_pin.sym} 20 470 0 1 {name=l67 lab=vdda}
C {devices/lab_pin.sym} 20 440 0 1 {name=l68 lab=vdda}
T {mux NAND p, nfin=1: same for both paths so they match} -40 490 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 260 440 0 0 {name=N18 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 280 410 0 1 {name=l69 lab=m1}
C {devices/lab_pin.sym} 240 440 0 0 {name=l70 lab=cal_n}
C {devices/lab_pin.sym} 280 470 0 1 {name=l71 lab=vdda}
C {devices/lab_pin.sym} 280 440 0 1 {name=l72 lab=vdda}
T {mux NAND p, nfin=1: same for both paths so they match} 220 490 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 520 440 0 0 {name=N19 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 540 410 0 1 {name=l73 lab=m1}
C {devices/lab_pin.sym} 500 440 0 0 {name=l74 lab=div}
C {devices/lab_pin.sym} 540 470 0 1 {name=l75 lab=m1x}
C {devices/lab_pin.sym} 540 440 0 1 {name=l76 lab=vss}
T {mux NAND n, nfin=2: stack} 480 490 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 780 440 0 0 {name=N20 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 800 410 0 1 {name=l77 lab=m1x}
C {devices/lab_pin.sym} 760 440 0 0 {name=l78 lab=cal_n}
C {devices/lab_pin.sym} 800 470 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 800 440 0 1 {name=l80 lab=vss}
T {mux NAND n, nfin=2: stack} 740 490 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1040 440 0 0 {name=N21 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1060 410 0 1 {name=l81 lab=m1x}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l82 lab=cal_n}
C {devices/lab_pin.sym} 1060 470 0 1 {name=l83 lab=vdda}
C {devices/lab_pin.sym} 1060 440 0 1 {name=l84 lab=vdda}
T {stack tie, nfin=1: the deselected stack node floats and stalls the cold operating point} 1000 490 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1300 440 0 0 {name=N22 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1320 410 0 1 {name=l85 lab=m2}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l86 lab=ref}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l87 lab=vdda}
C {devices/lab_pin.sym} 1320 440 0 1 {name=l88 lab=vdda}
T {mux NAND p, nfin=1: same for both paths so they match} 1260 490 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1560 440 0 0 {name=N23 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1580 410 0 1 {name=l89 lab=m2}
C {devices/lab_pin.sym} 1540 440 0 0 {name=l90 lab=cal}
C {devices/lab_pin.sym} 1580 470 0 1 {name=l91 lab=vdda}
C {devices/lab_pin.sym} 1580 440 0 1 {name=l92 lab=vdda}
T {mux NAND p, nfin=1: same for both paths so they match} 1520 490 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1820 440 0 0 {name=N24 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 1840 410 0 1 {name=l93 lab=m2}
C {devices/lab_pin.sym} 1800 440 0 0 {name=l94 lab=ref}
C {devices/lab_pin.sym} 1840 470 0 1 {name=l95 lab=m2x}
C {devices/lab_pin.sym} 1840 440 0 1 {name=l96 lab=vss}
T {mux NAND n, nfin=2: stack} 1780 490 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 0 660 0 0 {name=N25 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 630 0 1 {name=l97 lab=m2x}
C {devices/lab_pin.sym} -20 660 0 0 {name=l98 lab=cal}
C {devices/lab_pin.sym} 20 690 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 660 0 1 {name=l100 lab=vss}
T {mux NAND n, nfin=2: stack} -40 710 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 260 660 0 0 {name=N26 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 280 630 0 1 {name=l101 lab=m2x}
C {devices/lab_pin.sym} 240 660 0 0 {name=l102 lab=cal}
C {devices/lab_pin.sym} 280 690 0 1 {name=l103 lab=vdda}
C {devices/lab_pin.sym} 280 660 0 1 {name=l104 lab=vdda}
T {stack tie, nfin=1: the deselected stack node floats and stalls the cold operating point} 220 710 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 520 660 0 0 {name=N27 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 540 630 0 1 {name=l105 lab=mux}
C {devices/lab_pin.sym} 500 660 0 0 {name=l106 lab=m1}
C {devices/lab_pin.sym} 540 690 0 1 {name=l107 lab=vdda}
C {devices/lab_pin.sym} 540 660 0 1 {name=l108 lab=vdda}
T {merge NAND p, nfin=1: same for both paths} 480 710 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 780 660 0 0 {name=N28 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 800 630 0 1 {name=l109 lab=mux}
C {devices/lab_pin.sym} 760 660 0 0 {name=l110 lab=m2}
C {devices/lab_pin.sym} 800 690 0 1 {name=l111 lab=vdda}
C {devices/lab_pin.sym} 800 660 0 1 {name=l112 lab=vdda}
T {merge NAND p, nfin=1: same for both paths} 740 710 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1040 660 0 0 {name=N29 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l113 lab=mux}
C {devices/lab_pin.sym} 1020 660 0 0 {name=l114 lab=m1}
C {devices/lab_pin.sym} 1060 690 0 1 {name=l115 lab=mx1}
C {devices/lab_pin.sym} 1060 660 0 1 {name=l116 lab=vss}
T {merge NAND n, nfin=1: two mirrored stacks give both inputs the same delay} 1000 710 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1300 660 0 0 {name=N30 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l117 lab=mx1}
C {devices/lab_pin.sym} 1280 660 0 0 {name=l118 lab=m2}
C {devices/lab_pin.sym} 1320 690 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1320 660 0 1 {name=l120 lab=vss}
T {merge NAND n, nfin=1: two mirrored stacks give both inputs the same delay} 1260 710 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1560 660 0 0 {name=N31 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1580 630 0 1 {name=l121 lab=mux}
C {devices/lab_pin.sym} 1540 660 0 0 {name=l122 lab=m2}
C {devices/lab_pin.sym} 1580 690 0 1 {name=l123 lab=mx2}
C {devices/lab_pin.sym} 1580 660 0 1 {name=l124 lab=vss}
T {merge NAND n, nfin=1: two mirrored stacks give both inputs the same delay} 1520 710 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1820 660 0 0 {name=N32 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1840 630 0 1 {name=l125 lab=mx2}
C {devices/lab_pin.sym} 1800 660 0 0 {name=l126 lab=m1}
C {devices/lab_pin.sym} 1840 690 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1840 660 0 1 {name=l128 lab=vss}
T {merge NAND n, nfin=1: two mirrored stacks give both inputs the same delay} 1780 710 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 0 880 0 0 {name=N33 model=pmos_rvt nfin=1 l=80n}
C {devices/lab_pin.sym} 20 850 0 1 {name=l129 lab=dl0}
C {devices/lab_pin.sym} -20 880 0 0 {name=l130 lab=mux}
C {devices/lab_pin.sym} 20 910 0 1 {name=l131 lab=vdda}
C {devices/lab_pin.sym} 20 880 0 1 {name=l132 lab=vdda}
T {delay D stage, l=80n: four stages and the mux give about 120 ps} -40 930 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 260 880 0 0 {name=N34 model=nmos_rvt nfin=1 l=80n}
C {devices/lab_pin.sym} 280 850 0 1 {name=l133 lab=dl0}
C {devices/lab_pin.sym} 240 880 0 0 {name=l134 lab=mux}
C {devices/lab_pin.sym} 280 910 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 280 880 0 1 {name=l136 lab=vss}
T {delay D stage, l=80n: four stages and the mux give about 120 ps} 220 930 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 520 880 0 0 {name=N35 model=pmos_rvt nfin=1 l=80n}
C {devices/lab_pin.sym} 540 850 0 1 {name=l137 lab=dl1}
C {devices/lab_pin.sym} 500 880 0 0 {name=l138 lab=dl0}
C {devices/lab_pin.sym} 540 910 0 1 {name=l139 lab=vdda}
C {devices/lab_pin.sym} 540 880 0 1 {name=l140 lab=vdda}
T {delay D stage, l=80n: four stages and the mux give about 120 ps} 480 930 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 780 880 0 0 {name=N36 model=nmos_rvt nfin=1 l=80n}
C {devices/lab_pin.sym} 800 850 0 1 {name=l141 lab=dl1}
C {devices/lab_pin.sym} 760 880 0 0 {name=l142 lab=dl0}
C {devices/lab_pin.sym} 800 910 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 800 880 0 1 {name=l144 lab=vss}
T {delay D stage, l=80n: four stages and the mux give about 120 ps} 740 930 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1040 880 0 0 {name=N37 model=pmos_rvt nfin=1 l=80n}
C {devices/lab_pin.sym} 1060 850 0 1 {name=l145 lab=dl2}
C {devices/lab_pin.sym} 1020 880 0 0 {name=l146 lab=dl1}
C {devices/lab_pin.sym} 1060 910 0 1 {name=l147 lab=vdda}
C {devices/lab_pin.sym} 1060 880 0 1 {name=l148 lab=vdda}
T {delay D stage, l=80n: four stages and the mux give about 120 ps} 1000 930 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1300 880 0 0 {name=N38 model=nmos_rvt nfin=1 l=80n}
C {devices/lab_pin.sym} 1320 850 0 1 {name=l149 lab=dl2}
C {devices/lab_pin.sym} 1280 880 0 0 {name=l150 lab=dl1}
C {devices/lab_pin.sym} 1320 910 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1320 880 0 1 {name=l152 lab=vss}
T {delay D stage, l=80n: four stages and the mux give about 120 ps} 1260 930 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1560 880 0 0 {name=N39 model=pmos_rvt nfin=1 l=80n}
C {devices/lab_pin.sym} 1580 850 0 1 {name=l153 lab=dl3}
C {devices/lab_pin.sym} 1540 880 0 0 {name=l154 lab=dl2}
C {devices/lab_pin.sym} 1580 910 0 1 {name=l155 lab=vdda}
C {devices/lab_pin.sym} 1580 880 0 1 {name=l156 lab=vdda}
T {delay D stage, l=80n: four stages and the mux give about 120 ps} 1520 930 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1820 880 0 0 {name=N40 model=nmos_rvt nfin=1 l=80n}
C {devices/lab_pin.sym} 1840 850 0 1 {name=l157 lab=dl3}
C {devices/lab_pin.sym} 1800 880 0 0 {name=l158 lab=dl2}
C {devices/lab_pin.sym} 1840 910 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1840 880 0 1 {name=l160 lab=vss}
T {delay D stage, l=80n: four stages and the mux give about 120 ps} 1780 930 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 0 1100 0 0 {name=N41 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l161 lab=dl_n}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l162 lab=dl3}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l163 lab=vdda}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l164 lab=vdda}
T {delay buffer, nfin=1 l=21n: sharp edge into the flop} -40 1150 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 260 1100 0 0 {name=N42 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 280 1070 0 1 {name=l165 lab=dl_n}
C {devices/lab_pin.sym} 240 1100 0 0 {name=l166 lab=dl3}
C {devices/lab_pin.sym} 280 1130 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 280 1100 0 1 {name=l168 lab=vss}
T {delay buffer, nfin=1 l=21n: sharp edge into the flop} 220 1150 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 520 1100 0 0 {name=N43 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l169 lab=ckd}
C {devices/lab_pin.sym} 500 1100 0 0 {name=l170 lab=dl_n}
C {devices/lab_pin.sym} 540 1130 0 1 {name=l171 lab=vdda}
C {devices/lab_pin.sym} 540 1100 0 1 {name=l172 lab=vdda}
T {delay buffer, nfin=2: drives the STOP flop clock} 480 1150 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 780 1100 0 0 {name=N44 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 800 1070 0 1 {name=l173 lab=ckd}
C {devices/lab_pin.sym} 760 1100 0 0 {name=l174 lab=dl_n}
C {devices/lab_pin.sym} 800 1130 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 800 1100 0 1 {name=l176 lab=vss}
T {delay buffer, nfin=2: drives the STOP flop clock} 740 1150 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1040 1100 0 0 {name=N45 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1060 1070 0 1 {name=l177 lab=sox1}
C {devices/lab_pin.sym} 1020 1100 0 0 {name=l178 lab=start}
C {devices/lab_pin.sym} 1060 1130 0 1 {name=l179 lab=vdda}
C {devices/lab_pin.sym} 1060 1100 0 1 {name=l180 lab=vdda}
T {so: input p, nfin=1 min load} 1000 1150 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1300 1100 0 0 {name=N46 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1320 1070 0 1 {name=l181 lab=son1}
C {devices/lab_pin.sym} 1280 1100 0 0 {name=l182 lab=ckd}
C {devices/lab_pin.sym} 1320 1130 0 1 {name=l183 lab=sox1}
C {devices/lab_pin.sym} 1320 1100 0 1 {name=l184 lab=vdda}
T {so: clocked p, nfin=1 min size: clock load on a slow edge} 1260 1150 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1560 1100 0 0 {name=N47 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1580 1070 0 1 {name=l185 lab=son1}
C {devices/lab_pin.sym} 1540 1100 0 0 {name=l186 lab=start}
C {devices/lab_pin.sym} 1580 1130 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1580 1100 0 1 {name=l188 lab=vss}
T {so: input n, nfin=1 min load} 1520 1150 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1820 1100 0 0 {name=N48 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1840 1070 0 1 {name=l189 lab=son2}
C {devices/lab_pin.sym} 1800 1100 0 0 {name=l190 lab=ckd}
C {devices/lab_pin.sym} 1840 1130 0 1 {name=l191 lab=vdda}
C {devices/lab_pin.sym} 1840 1100 0 1 {name=l192 lab=vdda}
T {so: precharge, nfin=1 one gate load} 1780 1150 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 0 1320 0 0 {name=N49 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l193 lab=son2}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l194 lab=son1}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l195 lab=sox2}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l196 lab=vss}
T {so: evaluate, nfin=1 one gate load} -40 1370 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 260 1320 0 0 {name=N50 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 280 1290 0 1 {name=l197 lab=sox2}
C {devices/lab_pin.sym} 240 1320 0 0 {name=l198 lab=ckd}
C {devices/lab_pin.sym} 280 1350 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 280 1320 0 1 {name=l200 lab=vss}
T {so: foot, nfin=1 one gate load} 220 1370 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 520 1320 0 0 {name=N51 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 540 1290 0 1 {name=l201 lab=stop_n}
C {devices/lab_pin.sym} 500 1320 0 0 {name=l202 lab=son2}
C {devices/lab_pin.sym} 540 1350 0 1 {name=l203 lab=vdda}
C {devices/lab_pin.sym} 540 1320 0 1 {name=l204 lab=vdda}
T {so: output p, nfin=1 drives 2 gates} 480 1370 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 780 1320 0 0 {name=N52 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 800 1290 0 1 {name=l205 lab=stop_n}
C {devices/lab_pin.sym} 760 1320 0 0 {name=l206 lab=ckd}
C {devices/lab_pin.sym} 800 1350 0 1 {name=l207 lab=sox3}
C {devices/lab_pin.sym} 800 1320 0 1 {name=l208 lab=vss}
T {so: output clocked n, nfin=1 drives 2 gates} 740 1370 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1040 1320 0 0 {name=N53 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1060 1290 0 1 {name=l209 lab=sox3}
C {devices/lab_pin.sym} 1020 1320 0 0 {name=l210 lab=son2}
C {devices/lab_pin.sym} 1060 1350 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 1060 1320 0 1 {name=l212 lab=vss}
T {so: output n, nfin=1 drives 2 gates} 1000 1370 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1300 1320 0 0 {name=N54 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 1320 1290 0 1 {name=l213 lab=stop_n}
C {devices/lab_pin.sym} 1280 1320 0 0 {name=l214 lab=arm}
C {devices/lab_pin.sym} 1320 1350 0 1 {name=l215 lab=vdda}
C {devices/lab_pin.sym} 1320 1320 0 1 {name=l216 lab=vdda}
T {STOP reset pull-up, nfin=2: clears stop while arm is low} 1260 1370 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1560 1320 0 0 {name=N55 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 1580 1290 0 1 {name=l217 lab=stop}
C {devices/lab_pin.sym} 1540 1320 0 0 {name=l218 lab=stop_n}
C {devices/lab_pin.sym} 1580 1350 0 1 {name=l219 lab=vdda}
C {devices/lab_pin.sym} 1580 1320 0 1 {name=l220 lab=vdda}
T {STOP output, nfin=2: drives ring B trigger} 1520 1370 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1820 1320 0 0 {name=N56 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 1840 1290 0 1 {name=l221 lab=stop}
C {devices/lab_pin.sym} 1800 1320 0 0 {name=l222 lab=stop_n}
C {devices/lab_pin.sym} 1840 1350 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 1840 1320 0 1 {name=l224 lab=vss}
T {STOP output, nfin=2: drives ring B trigger} 1780 1370 0 0 0.12 0.12 {}
C {asap7/wire.sym} -300 1940 0 0 {name=Cw1}
C {devices/lab_pin.sym} -300 1940 0 1 {name=l225 lab=sax1}
C {asap7/wire.sym} -260 1940 0 0 {name=Cw2}
C {devices/lab_pin.sym} -260 1940 0 1 {name=l226 lab=san1}
C {asap7/wire.sym} -220 1940 0 0 {name=Cw3}
C {devices/lab_pin.sym} -220 1940 0 1 {name=l227 lab=san2}
C {asap7/wire.sym} -180 1940 0 0 {name=Cw4}
C {devices/lab_pin.sym} -180 1940 0 1 {name=l228 lab=sax2}
C {asap7/wire.sym} -140 1940 0 0 {name=Cw5}
C {devices/lab_pin.sym} -140 1940 0 1 {name=l229 lab=sax3}
C {asap7/wire.sym} -100 1940 0 0 {name=Cw6}
C {devices/lab_pin.sym} -100 1940 0 1 {name=l230 lab=start_n}
C {asap7/wire.sym} -60 1940 0 0 {name=Cw7}
C {devices/lab_pin.sym} -60 1940 0 1 {name=l231 lab=start}
C {asap7/wire.sym} -20 1940 0 0 {name=Cw8}
C {devices/lab_pin.sym} -20 1940 0 1 {name=l232 lab=cal_n}
C {asap7/wire.sym} 20 1940 0 0 {name=Cw9}
C {devices/lab_pin.sym} 20 1940 0 1 {name=l233 lab=m1}
C {asap7/wire.sym} 60 1940 0 0 {name=Cw10}
C {devices/lab_pin.sym} 60 1940 0 1 {name=l234 lab=m1x}
C {asap7/wire.sym} -300 2000 0 0 {name=Cw11}
C {devices/lab_pin.sym} -300 2000 0 1 {name=l235 lab=m2}
C {asap7/wire.sym} -260 2000 0 0 {name=Cw12}
C {devices/lab_pin.sym} -260 2000 0 1 {name=l236 lab=m2x}
C {asap7/wire.sym} -220 2000 0 0 {name=Cw13}
C {devices/lab_pin.sym} -220 2000 0 1 {name=l237 lab=mx1}
C {asap7/wire.sym} -180 2000 0 0 {name=Cw14}
C {devices/lab_pin.sym} -180 2000 0 1 {name=l238 lab=mx2}
C {asap7/wire.sym} -140 2000 0 0 {name=Cw15}
C {devices/lab_pin.sym} -140 2000 0 1 {name=l239 lab=mux}
C {asap7/wire.sym} -100 2000 0 0 {name=Cw16}
C {devices/lab_pin.sym} -100 2000 0 1 {name=l240 lab=dl0}
C {asap7/wire.sym} -60 2000 0 0 {name=Cw17}
C {devices/lab_pin.sym} -60 2000 0 1 {name=l241 lab=dl1}
C {asap7/wire.sym} -20 2000 0 0 {name=Cw18}
C {devices/lab_pin.sym} -20 2000 0 1 {name=l242 lab=dl2}
C {asap7/wire.sym} 20 2000 0 0 {name=Cw19}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l243 lab=dl3}
C {asap7/wire.sym} 60 2000 0 0 {name=Cw20}
C {devices/lab_pin.sym} 60 2000 0 1 {name=l244 lab=dl_n}
C {asap7/wire.sym} -300 2060 0 0 {name=Cw21}
C {devices/lab_pin.sym} -300 2060 0 1 {name=l245 lab=ckd}
C {asap7/wire.sym} -260 2060 0 0 {name=Cw22}
C {devices/lab_pin.sym} -260 2060 0 1 {name=l246 lab=sox1}
C {asap7/wire.sym} -220 2060 0 0 {name=Cw23}
C {devices/lab_pin.sym} -220 2060 0 1 {name=l247 lab=son1}
C {asap7/wire.sym} -180 2060 0 0 {name=Cw24}
C {devices/lab_pin.sym} -180 2060 0 1 {name=l248 lab=son2}
C {asap7/wire.sym} -140 2060 0 0 {name=Cw25}
C {devices/lab_pin.sym} -140 2060 0 1 {name=l249 lab=sox2}
C {asap7/wire.sym} -100 2060 0 0 {name=Cw26}
C {devices/lab_pin.sym} -100 2060 0 1 {name=l250 lab=sox3}
C {asap7/wire.sym} -60 2060 0 0 {name=Cw27}
C {devices/lab_pin.sym} -60 2060 0 1 {name=l251 lab=stop_n}
C {asap7/wire.sym} -20 2060 0 0 {name=Cw28}
C {devices/lab_pin.sym} -20 2060 0 1 {name=l252 lab=stop}
