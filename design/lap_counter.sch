v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -580 0 0 {name=p1001 lab=vdda}
C {devices/iopin.sym} -400 -560 0 0 {name=p1002 lab=vss}
C {devices/ipin.sym} -400 -540 0 0 {name=p1003 lab=ck}
C {devices/ipin.sym} -400 -520 0 0 {name=p1004 lab=rst}
C {devices/opin.sym} -400 -500 0 0 {name=p1005 lab=q6}
C {devices/opin.sym} -400 -480 0 0 {name=p1006 lab=q5}
C {devices/opin.sym} -400 -460 0 0 {name=p1007 lab=q4}
C {devices/opin.sym} -400 -440 0 0 {name=p1008 lab=q3}
C {devices/opin.sym} -400 -420 0 0 {name=p1009 lab=q2}
C {devices/opin.sym} -400 -400 0 0 {name=p1010 lab=q1}
C {devices/opin.sym} -400 -380 0 0 {name=p1011 lab=q0}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=rst_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=rst}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vdda}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {reset inverter, nfin=2: drives 7 reset gates} -40 50 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 260 0 0 0 {name=N2 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=rst_n}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=rst}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {reset inverter, nfin=2: drives 7 reset gates} 220 50 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 520 0 0 0 {name=N3 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 lab=s0x1}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=s0q}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 lab=vdda}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=vdda}
T {s0: input p, nfin=1 min load} 480 50 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 780 0 0 0 {name=N4 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=s0n1}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=ck}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 lab=s0x1}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=vdda}
T {s0: clocked p, nfin=1 min size: clock load on a slow edge} 740 50 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1040 0 0 0 {name=N5 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l17 lab=s0n1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=s0q}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
T {s0: input n, nfin=1 min load} 1000 50 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1300 0 0 0 {name=N6 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 lab=s0n2}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=ck}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l23 lab=vdda}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 lab=vdda}
T {s0: precharge, nfin=1 one gate load} 1260 50 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1560 0 0 0 {name=N7 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l25 lab=s0n2}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l26 lab=s0n1}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l27 lab=s0x2}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l28 lab=vss}
T {s0: evaluate, nfin=1 one gate load} 1520 50 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1820 0 0 0 {name=N8 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1840 -30 0 1 {name=l29 lab=s0x2}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l30 lab=ck}
C {devices/lab_pin.sym} 1840 30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l32 lab=vss}
T {s0: foot, nfin=1 one gate load} 1780 50 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 0 220 0 0 {name=N9 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 190 0 1 {name=l33 lab=s0q}
C {devices/lab_pin.sym} -20 220 0 0 {name=l34 lab=s0n2}
C {devices/lab_pin.sym} 20 250 0 1 {name=l35 lab=vdda}
C {devices/lab_pin.sym} 20 220 0 1 {name=l36 lab=vdda}
T {s0: output p, nfin=1 drives 2 gates} -40 270 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 260 220 0 0 {name=N10 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 280 190 0 1 {name=l37 lab=s0q}
C {devices/lab_pin.sym} 240 220 0 0 {name=l38 lab=ck}
C {devices/lab_pin.sym} 280 250 0 1 {name=l39 lab=s0x3}
C {devices/lab_pin.sym} 280 220 0 1 {name=l40 lab=vss}
T {s0: output clocked n, nfin=1 drives 2 gates} 220 270 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 520 220 0 0 {name=N11 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 540 190 0 1 {name=l41 lab=s0x3}
C {devices/lab_pin.sym} 500 220 0 0 {name=l42 lab=s0n2}
C {devices/lab_pin.sym} 540 250 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 540 220 0 1 {name=l44 lab=vss}
T {s0: output n, nfin=1 drives 2 gates} 480 270 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 780 220 0 0 {name=N12 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 800 190 0 1 {name=l45 lab=s0q}
C {devices/lab_pin.sym} 760 220 0 0 {name=l46 lab=rst_n}
C {devices/lab_pin.sym} 800 250 0 1 {name=l47 lab=vdda}
C {devices/lab_pin.sym} 800 220 0 1 {name=l48 lab=vdda}
T {bit 0 reset pull-up, nfin=1: state to 1 (count 0)} 740 270 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1040 220 0 0 {name=N13 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l49 lab=s0n2}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l50 lab=rst}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l52 lab=vss}
T {bit 0 reset pull-down, nfin=1: stops the output stage fighting} 1000 270 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1300 220 0 0 {name=N14 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1320 190 0 1 {name=l53 lab=s0x1}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l54 lab=rst_n}
C {devices/lab_pin.sym} 1320 250 0 1 {name=l55 lab=vdda}
C {devices/lab_pin.sym} 1320 220 0 1 {name=l56 lab=vdda}
T {bit 0 reset tie, nfin=1: the input stack node floats in reset and stalls the cold operating point} 1260 270 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1560 220 0 0 {name=N15 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1580 190 0 1 {name=l57 lab=q0}
C {devices/lab_pin.sym} 1540 220 0 0 {name=l58 lab=s0q}
C {devices/lab_pin.sym} 1580 250 0 1 {name=l59 lab=vdda}
C {devices/lab_pin.sym} 1580 220 0 1 {name=l60 lab=vdda}
T {bit 0 output, nfin=1: isolates the dynamic state node} 1520 270 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1820 220 0 0 {name=N16 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1840 190 0 1 {name=l61 lab=q0}
C {devices/lab_pin.sym} 1800 220 0 0 {name=l62 lab=s0q}
C {devices/lab_pin.sym} 1840 250 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1840 220 0 1 {name=l64 lab=vss}
T {bit 0 output, nfin=1: isolates the dynamic state node} 1780 270 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 0 440 0 0 {name=N17 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 410 0 1 {name=l65 lab=s1x1}
C {devices/lab_pin.sym} -20 440 0 0 {name=l66 lab=s1q}
C {devices/lab_pin.sym} 20 470 0 1 {name=l67 lab=vdda}
C {devices/lab_pin.sym} 20 440 0 1 {name=l68 lab=vdda}
T {s1: input p, nfin=1 min load} -40 490 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 260 440 0 0 {name=N18 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 280 410 0 1 {name=l69 lab=s1n1}
C {devices/lab_pin.sym} 240 440 0 0 {name=l70 lab=s0q}
C {devices/lab_pin.sym} 280 470 0 1 {name=l71 lab=s1x1}
C {devices/lab_pin.sym} 280 440 0 1 {name=l72 lab=vdda}
T {s1: clocked p, nfin=1 min size: clock load on a slow edge} 220 490 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 520 440 0 0 {name=N19 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 540 410 0 1 {name=l73 lab=s1n1}
C {devices/lab_pin.sym} 500 440 0 0 {name=l74 lab=s1q}
C {devices/lab_pin.sym} 540 470 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 540 440 0 1 {name=l76 lab=vss}
T {s1: input n, nfin=1 min load} 480 490 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 780 440 0 0 {name=N20 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 800 410 0 1 {name=l77 lab=s1n2}
C {devices/lab_pin.sym} 760 440 0 0 {name=l78 lab=s0q}
C {devices/lab_pin.sym} 800 470 0 1 {name=l79 lab=vdda}
C {devices/lab_pin.sym} 800 440 0 1 {name=l80 lab=vdda}
T {s1: precharge, nfin=1 one gate load} 740 490 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1040 440 0 0 {name=N21 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1060 410 0 1 {name=l81 lab=s1n2}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l82 lab=s1n1}
C {devices/lab_pin.sym} 1060 470 0 1 {name=l83 lab=s1x2}
C {devices/lab_pin.sym} 1060 440 0 1 {name=l84 lab=vss}
T {s1: evaluate, nfin=1 one gate load} 1000 490 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1300 440 0 0 {name=N22 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1320 410 0 1 {name=l85 lab=s1x2}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l86 lab=s0q}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1320 440 0 1 {name=l88 lab=vss}
T {s1: foot, nfin=1 one gate load} 1260 490 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1560 440 0 0 {name=N23 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1580 410 0 1 {name=l89 lab=s1q}
C {devices/lab_pin.sym} 1540 440 0 0 {name=l90 lab=s1n2}
C {devices/lab_pin.sym} 1580 470 0 1 {name=l91 lab=vdda}
C {devices/lab_pin.sym} 1580 440 0 1 {name=l92 lab=vdda}
T {s1: output p, nfin=1 drives 2 gates} 1520 490 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1820 440 0 0 {name=N24 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1840 410 0 1 {name=l93 lab=s1q}
C {devices/lab_pin.sym} 1800 440 0 0 {name=l94 lab=s0q}
C {devices/lab_pin.sym} 1840 470 0 1 {name=l95 lab=s1x3}
C {devices/lab_pin.sym} 1840 440 0 1 {name=l96 lab=vss}
T {s1: output clocked n, nfin=1 drives 2 gates} 1780 490 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 0 660 0 0 {name=N25 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 630 0 1 {name=l97 lab=s1x3}
C {devices/lab_pin.sym} -20 660 0 0 {name=l98 lab=s1n2}
C {devices/lab_pin.sym} 20 690 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 660 0 1 {name=l100 lab=vss}
T {s1: output n, nfin=1 drives 2 gates} -40 710 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 260 660 0 0 {name=N26 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 280 630 0 1 {name=l101 lab=s1q}
C {devices/lab_pin.sym} 240 660 0 0 {name=l102 lab=rst_n}
C {devices/lab_pin.sym} 280 690 0 1 {name=l103 lab=vdda}
C {devices/lab_pin.sym} 280 660 0 1 {name=l104 lab=vdda}
T {bit 1 reset pull-up, nfin=1: state to 1 (count 0)} 220 710 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 520 660 0 0 {name=N27 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 540 630 0 1 {name=l105 lab=s1n2}
C {devices/lab_pin.sym} 500 660 0 0 {name=l106 lab=rst}
C {devices/lab_pin.sym} 540 690 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 540 660 0 1 {name=l108 lab=vss}
T {bit 1 reset pull-down, nfin=1: stops the output stage fighting} 480 710 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 780 660 0 0 {name=N28 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 800 630 0 1 {name=l109 lab=s1x1}
C {devices/lab_pin.sym} 760 660 0 0 {name=l110 lab=rst_n}
C {devices/lab_pin.sym} 800 690 0 1 {name=l111 lab=vdda}
C {devices/lab_pin.sym} 800 660 0 1 {name=l112 lab=vdda}
T {bit 1 reset tie, nfin=1: the input stack node floats in reset and stalls the cold operating point} 740 710 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1040 660 0 0 {name=N29 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l113 lab=q1}
C {devices/lab_pin.sym} 1020 660 0 0 {name=l114 lab=s1q}
C {devices/lab_pin.sym} 1060 690 0 1 {name=l115 lab=vdda}
C {devices/lab_pin.sym} 1060 660 0 1 {name=l116 lab=vdda}
T {bit 1 output, nfin=1: isolates the dynamic state node} 1000 710 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1300 660 0 0 {name=N30 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l117 lab=q1}
C {devices/lab_pin.sym} 1280 660 0 0 {name=l118 lab=s1q}
C {devices/lab_pin.sym} 1320 690 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1320 660 0 1 {name=l120 lab=vss}
T {bit 1 output, nfin=1: isolates the dynamic state node} 1260 710 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1560 660 0 0 {name=N31 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1580 630 0 1 {name=l121 lab=s2x1}
C {devices/lab_pin.sym} 1540 660 0 0 {name=l122 lab=s2q}
C {devices/lab_pin.sym} 1580 690 0 1 {name=l123 lab=vdda}
C {devices/lab_pin.sym} 1580 660 0 1 {name=l124 lab=vdda}
T {s2: input p, nfin=1 min load} 1520 710 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1820 660 0 0 {name=N32 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1840 630 0 1 {name=l125 lab=s2n1}
C {devices/lab_pin.sym} 1800 660 0 0 {name=l126 lab=s1q}
C {devices/lab_pin.sym} 1840 690 0 1 {name=l127 lab=s2x1}
C {devices/lab_pin.sym} 1840 660 0 1 {name=l128 lab=vdda}
T {s2: clocked p, nfin=1 min size: clock load on a slow edge} 1780 710 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 0 880 0 0 {name=N33 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 850 0 1 {name=l129 lab=s2n1}
C {devices/lab_pin.sym} -20 880 0 0 {name=l130 lab=s2q}
C {devices/lab_pin.sym} 20 910 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 20 880 0 1 {name=l132 lab=vss}
T {s2: input n, nfin=1 min load} -40 930 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 260 880 0 0 {name=N34 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 280 850 0 1 {name=l133 lab=s2n2}
C {devices/lab_pin.sym} 240 880 0 0 {name=l134 lab=s1q}
C {devices/lab_pin.sym} 280 910 0 1 {name=l135 lab=vdda}
C {devices/lab_pin.sym} 280 880 0 1 {name=l136 lab=vdda}
T {s2: precharge, nfin=1 one gate load} 220 930 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 520 880 0 0 {name=N35 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 540 850 0 1 {name=l137 lab=s2n2}
C {devices/lab_pin.sym} 500 880 0 0 {name=l138 lab=s2n1}
C {devices/lab_pin.sym} 540 910 0 1 {name=l139 lab=s2x2}
C {devices/lab_pin.sym} 540 880 0 1 {name=l140 lab=vss}
T {s2: evaluate, nfin=1 one gate load} 480 930 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 780 880 0 0 {name=N36 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 800 850 0 1 {name=l141 lab=s2x2}
C {devices/lab_pin.sym} 760 880 0 0 {name=l142 lab=s1q}
C {devices/lab_pin.sym} 800 910 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 800 880 0 1 {name=l144 lab=vss}
T {s2: foot, nfin=1 one gate load} 740 930 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1040 880 0 0 {name=N37 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1060 850 0 1 {name=l145 lab=s2q}
C {devices/lab_pin.sym} 1020 880 0 0 {name=l146 lab=s2n2}
C {devices/lab_pin.sym} 1060 910 0 1 {name=l147 lab=vdda}
C {devices/lab_pin.sym} 1060 880 0 1 {name=l148 lab=vdda}
T {s2: output p, nfin=1 drives 2 gates} 1000 930 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1300 880 0 0 {name=N38 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1320 850 0 1 {name=l149 lab=s2q}
C {devices/lab_pin.sym} 1280 880 0 0 {name=l150 lab=s1q}
C {devices/lab_pin.sym} 1320 910 0 1 {name=l151 lab=s2x3}
C {devices/lab_pin.sym} 1320 880 0 1 {name=l152 lab=vss}
T {s2: output clocked n, nfin=1 drives 2 gates} 1260 930 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1560 880 0 0 {name=N39 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1580 850 0 1 {name=l153 lab=s2x3}
C {devices/lab_pin.sym} 1540 880 0 0 {name=l154 lab=s2n2}
C {devices/lab_pin.sym} 1580 910 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1580 880 0 1 {name=l156 lab=vss}
T {s2: output n, nfin=1 drives 2 gates} 1520 930 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1820 880 0 0 {name=N40 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1840 850 0 1 {name=l157 lab=s2q}
C {devices/lab_pin.sym} 1800 880 0 0 {name=l158 lab=rst_n}
C {devices/lab_pin.sym} 1840 910 0 1 {name=l159 lab=vdda}
C {devices/lab_pin.sym} 1840 880 0 1 {name=l160 lab=vdda}
T {bit 2 reset pull-up, nfin=1: state to 1 (count 0)} 1780 930 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 0 1100 0 0 {name=N41 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l161 lab=s2n2}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l162 lab=rst}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l164 lab=vss}
T {bit 2 reset pull-down, nfin=1: stops the output stage fighting} -40 1150 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 260 1100 0 0 {name=N42 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 280 1070 0 1 {name=l165 lab=s2x1}
C {devices/lab_pin.sym} 240 1100 0 0 {name=l166 lab=rst_n}
C {devices/lab_pin.sym} 280 1130 0 1 {name=l167 lab=vdda}
C {devices/lab_pin.sym} 280 1100 0 1 {name=l168 lab=vdda}
T {bit 2 reset tie, nfin=1: the input stack node floats in reset and stalls the cold operating point} 220 1150 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 520 1100 0 0 {name=N43 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l169 lab=q2}
C {devices/lab_pin.sym} 500 1100 0 0 {name=l170 lab=s2q}
C {devices/lab_pin.sym} 540 1130 0 1 {name=l171 lab=vdda}
C {devices/lab_pin.sym} 540 1100 0 1 {name=l172 lab=vdda}
T {bit 2 output, nfin=1: isolates the dynamic state node} 480 1150 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 780 1100 0 0 {name=N44 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 800 1070 0 1 {name=l173 lab=q2}
C {devices/lab_pin.sym} 760 1100 0 0 {name=l174 lab=s2q}
C {devices/lab_pin.sym} 800 1130 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 800 1100 0 1 {name=l176 lab=vss}
T {bit 2 output, nfin=1: isolates the dynamic state node} 740 1150 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1040 1100 0 0 {name=N45 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1060 1070 0 1 {name=l177 lab=s3x1}
C {devices/lab_pin.sym} 1020 1100 0 0 {name=l178 lab=s3q}
C {devices/lab_pin.sym} 1060 1130 0 1 {name=l179 lab=vdda}
C {devices/lab_pin.sym} 1060 1100 0 1 {name=l180 lab=vdda}
T {s3: input p, nfin=1 min load} 1000 1150 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1300 1100 0 0 {name=N46 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1320 1070 0 1 {name=l181 lab=s3n1}
C {devices/lab_pin.sym} 1280 1100 0 0 {name=l182 lab=s2q}
C {devices/lab_pin.sym} 1320 1130 0 1 {name=l183 lab=s3x1}
C {devices/lab_pin.sym} 1320 1100 0 1 {name=l184 lab=vdda}
T {s3: clocked p, nfin=1 min size: clock load on a slow edge} 1260 1150 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1560 1100 0 0 {name=N47 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1580 1070 0 1 {name=l185 lab=s3n1}
C {devices/lab_pin.sym} 1540 1100 0 0 {name=l186 lab=s3q}
C {devices/lab_pin.sym} 1580 1130 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1580 1100 0 1 {name=l188 lab=vss}
T {s3: input n, nfin=1 min load} 1520 1150 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1820 1100 0 0 {name=N48 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1840 1070 0 1 {name=l189 lab=s3n2}
C {devices/lab_pin.sym} 1800 1100 0 0 {name=l190 lab=s2q}
C {devices/lab_pin.sym} 1840 1130 0 1 {name=l191 lab=vdda}
C {devices/lab_pin.sym} 1840 1100 0 1 {name=l192 lab=vdda}
T {s3: precharge, nfin=1 one gate load} 1780 1150 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 0 1320 0 0 {name=N49 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l193 lab=s3n2}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l194 lab=s3n1}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l195 lab=s3x2}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l196 lab=vss}
T {s3: evaluate, nfin=1 one gate load} -40 1370 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 260 1320 0 0 {name=N50 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 280 1290 0 1 {name=l197 lab=s3x2}
C {devices/lab_pin.sym} 240 1320 0 0 {name=l198 lab=s2q}
C {devices/lab_pin.sym} 280 1350 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 280 1320 0 1 {name=l200 lab=vss}
T {s3: foot, nfin=1 one gate load} 220 1370 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 520 1320 0 0 {name=N51 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 540 1290 0 1 {name=l201 lab=s3q}
C {devices/lab_pin.sym} 500 1320 0 0 {name=l202 lab=s3n2}
C {devices/lab_pin.sym} 540 1350 0 1 {name=l203 lab=vdda}
C {devices/lab_pin.sym} 540 1320 0 1 {name=l204 lab=vdda}
T {s3: output p, nfin=1 drives 2 gates} 480 1370 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 780 1320 0 0 {name=N52 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 800 1290 0 1 {name=l205 lab=s3q}
C {devices/lab_pin.sym} 760 1320 0 0 {name=l206 lab=s2q}
C {devices/lab_pin.sym} 800 1350 0 1 {name=l207 lab=s3x3}
C {devices/lab_pin.sym} 800 1320 0 1 {name=l208 lab=vss}
T {s3: output clocked n, nfin=1 drives 2 gates} 740 1370 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1040 1320 0 0 {name=N53 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1060 1290 0 1 {name=l209 lab=s3x3}
C {devices/lab_pin.sym} 1020 1320 0 0 {name=l210 lab=s3n2}
C {devices/lab_pin.sym} 1060 1350 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 1060 1320 0 1 {name=l212 lab=vss}
T {s3: output n, nfin=1 drives 2 gates} 1000 1370 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1300 1320 0 0 {name=N54 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1320 1290 0 1 {name=l213 lab=s3q}
C {devices/lab_pin.sym} 1280 1320 0 0 {name=l214 lab=rst_n}
C {devices/lab_pin.sym} 1320 1350 0 1 {name=l215 lab=vdda}
C {devices/lab_pin.sym} 1320 1320 0 1 {name=l216 lab=vdda}
T {bit 3 reset pull-up, nfin=1: state to 1 (count 0)} 1260 1370 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1560 1320 0 0 {name=N55 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1580 1290 0 1 {name=l217 lab=s3n2}
C {devices/lab_pin.sym} 1540 1320 0 0 {name=l218 lab=rst}
C {devices/lab_pin.sym} 1580 1350 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 1580 1320 0 1 {name=l220 lab=vss}
T {bit 3 reset pull-down, nfin=1: stops the output stage fighting} 1520 1370 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1820 1320 0 0 {name=N56 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1840 1290 0 1 {name=l221 lab=s3x1}
C {devices/lab_pin.sym} 1800 1320 0 0 {name=l222 lab=rst_n}
C {devices/lab_pin.sym} 1840 1350 0 1 {name=l223 lab=vdda}
C {devices/lab_pin.sym} 1840 1320 0 1 {name=l224 lab=vdda}
T {bit 3 reset tie, nfin=1: the input stack node floats in reset and stalls the cold operating point} 1780 1370 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 0 1540 0 0 {name=N57 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l225 lab=q3}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l226 lab=s3q}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l227 lab=vdda}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l228 lab=vdda}
T {bit 3 output, nfin=1: isolates the dynamic state node} -40 1590 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 260 1540 0 0 {name=N58 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 280 1510 0 1 {name=l229 lab=q3}
C {devices/lab_pin.sym} 240 1540 0 0 {name=l230 lab=s3q}
C {devices/lab_pin.sym} 280 1570 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 280 1540 0 1 {name=l232 lab=vss}
T {bit 3 output, nfin=1: isolates the dynamic state node} 220 1590 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 520 1540 0 0 {name=N59 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 540 1510 0 1 {name=l233 lab=s4x1}
C {devices/lab_pin.sym} 500 1540 0 0 {name=l234 lab=s4q}
C {devices/lab_pin.sym} 540 1570 0 1 {name=l235 lab=vdda}
C {devices/lab_pin.sym} 540 1540 0 1 {name=l236 lab=vdda}
T {s4: input p, nfin=1 min load} 480 1590 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 780 1540 0 0 {name=N60 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 800 1510 0 1 {name=l237 lab=s4n1}
C {devices/lab_pin.sym} 760 1540 0 0 {name=l238 lab=s3q}
C {devices/lab_pin.sym} 800 1570 0 1 {name=l239 lab=s4x1}
C {devices/lab_pin.sym} 800 1540 0 1 {name=l240 lab=vdda}
T {s4: clocked p, nfin=1 min size: clock load on a slow edge} 740 1590 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1040 1540 0 0 {name=N61 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1060 1510 0 1 {name=l241 lab=s4n1}
C {devices/lab_pin.sym} 1020 1540 0 0 {name=l242 lab=s4q}
C {devices/lab_pin.sym} 1060 1570 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 1060 1540 0 1 {name=l244 lab=vss}
T {s4: input n, nfin=1 min load} 1000 1590 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1300 1540 0 0 {name=N62 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1320 1510 0 1 {name=l245 lab=s4n2}
C {devices/lab_pin.sym} 1280 1540 0 0 {name=l246 lab=s3q}
C {devices/lab_pin.sym} 1320 1570 0 1 {name=l247 lab=vdda}
C {devices/lab_pin.sym} 1320 1540 0 1 {name=l248 lab=vdda}
T {s4: precharge, nfin=1 one gate load} 1260 1590 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1560 1540 0 0 {name=N63 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1580 1510 0 1 {name=l249 lab=s4n2}
C {devices/lab_pin.sym} 1540 1540 0 0 {name=l250 lab=s4n1}
C {devices/lab_pin.sym} 1580 1570 0 1 {name=l251 lab=s4x2}
C {devices/lab_pin.sym} 1580 1540 0 1 {name=l252 lab=vss}
T {s4: evaluate, nfin=1 one gate load} 1520 1590 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1820 1540 0 0 {name=N64 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1840 1510 0 1 {name=l253 lab=s4x2}
C {devices/lab_pin.sym} 1800 1540 0 0 {name=l254 lab=s3q}
C {devices/lab_pin.sym} 1840 1570 0 1 {name=l255 lab=vss}
C {devices/lab_pin.sym} 1840 1540 0 1 {name=l256 lab=vss}
T {s4: foot, nfin=1 one gate load} 1780 1590 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 0 1760 0 0 {name=N65 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l257 lab=s4q}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l258 lab=s4n2}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l259 lab=vdda}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l260 lab=vdda}
T {s4: output p, nfin=1 drives 2 gates} -40 1810 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 260 1760 0 0 {name=N66 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 280 1730 0 1 {name=l261 lab=s4q}
C {devices/lab_pin.sym} 240 1760 0 0 {name=l262 lab=s3q}
C {devices/lab_pin.sym} 280 1790 0 1 {name=l263 lab=s4x3}
C {devices/lab_pin.sym} 280 1760 0 1 {name=l264 lab=vss}
T {s4: output clocked n, nfin=1 drives 2 gates} 220 1810 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 520 1760 0 0 {name=N67 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 540 1730 0 1 {name=l265 lab=s4x3}
C {devices/lab_pin.sym} 500 1760 0 0 {name=l266 lab=s4n2}
C {devices/lab_pin.sym} 540 1790 0 1 {name=l267 lab=vss}
C {devices/lab_pin.sym} 540 1760 0 1 {name=l268 lab=vss}
T {s4: output n, nfin=1 drives 2 gates} 480 1810 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 780 1760 0 0 {name=N68 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 800 1730 0 1 {name=l269 lab=s4q}
C {devices/lab_pin.sym} 760 1760 0 0 {name=l270 lab=rst_n}
C {devices/lab_pin.sym} 800 1790 0 1 {name=l271 lab=vdda}
C {devices/lab_pin.sym} 800 1760 0 1 {name=l272 lab=vdda}
T {bit 4 reset pull-up, nfin=1: state to 1 (count 0)} 740 1810 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1040 1760 0 0 {name=N69 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1060 1730 0 1 {name=l273 lab=s4n2}
C {devices/lab_pin.sym} 1020 1760 0 0 {name=l274 lab=rst}
C {devices/lab_pin.sym} 1060 1790 0 1 {name=l275 lab=vss}
C {devices/lab_pin.sym} 1060 1760 0 1 {name=l276 lab=vss}
T {bit 4 reset pull-down, nfin=1: stops the output stage fighting} 1000 1810 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1300 1760 0 0 {name=N70 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1320 1730 0 1 {name=l277 lab=s4x1}
C {devices/lab_pin.sym} 1280 1760 0 0 {name=l278 lab=rst_n}
C {devices/lab_pin.sym} 1320 1790 0 1 {name=l279 lab=vdda}
C {devices/lab_pin.sym} 1320 1760 0 1 {name=l280 lab=vdda}
T {bit 4 reset tie, nfin=1: the input stack node floats in reset and stalls the cold operating point} 1260 1810 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1560 1760 0 0 {name=N71 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1580 1730 0 1 {name=l281 lab=q4}
C {devices/lab_pin.sym} 1540 1760 0 0 {name=l282 lab=s4q}
C {devices/lab_pin.sym} 1580 1790 0 1 {name=l283 lab=vdda}
C {devices/lab_pin.sym} 1580 1760 0 1 {name=l284 lab=vdda}
T {bit 4 output, nfin=1: isolates the dynamic state node} 1520 1810 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1820 1760 0 0 {name=N72 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1840 1730 0 1 {name=l285 lab=q4}
C {devices/lab_pin.sym} 1800 1760 0 0 {name=l286 lab=s4q}
C {devices/lab_pin.sym} 1840 1790 0 1 {name=l287 lab=vss}
C {devices/lab_pin.sym} 1840 1760 0 1 {name=l288 lab=vss}
T {bit 4 output, nfin=1: isolates the dynamic state node} 1780 1810 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 0 1980 0 0 {name=N73 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l289 lab=s5x1}
C {devices/lab_pin.sym} -20 1980 0 0 {name=l290 lab=s5q}
C {devices/lab_pin.sym} 20 2010 0 1 {name=l291 lab=vdda}
C {devices/lab_pin.sym} 20 1980 0 1 {name=l292 lab=vdda}
T {s5: input p, nfin=1 min load} -40 2030 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 260 1980 0 0 {name=N74 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 280 1950 0 1 {name=l293 lab=s5n1}
C {devices/lab_pin.sym} 240 1980 0 0 {name=l294 lab=s4q}
C {devices/lab_pin.sym} 280 2010 0 1 {name=l295 lab=s5x1}
C {devices/lab_pin.sym} 280 1980 0 1 {name=l296 lab=vdda}
T {s5: clocked p, nfin=1 min size: clock load on a slow edge} 220 2030 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 520 1980 0 0 {name=N75 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 540 1950 0 1 {name=l297 lab=s5n1}
C {devices/lab_pin.sym} 500 1980 0 0 {name=l298 lab=s5q}
C {devices/lab_pin.sym} 540 2010 0 1 {name=l299 lab=vss}
C {devices/lab_pin.sym} 540 1980 0 1 {name=l300 lab=vss}
T {s5: input n, nfin=1 min load} 480 2030 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 780 1980 0 0 {name=N76 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 800 1950 0 1 {name=l301 lab=s5n2}
C {devices/lab_pin.sym} 760 1980 0 0 {name=l302 lab=s4q}
C {devices/lab_pin.sym} 800 2010 0 1 {name=l303 lab=vdda}
C {devices/lab_pin.sym} 800 1980 0 1 {name=l304 lab=vdda}
T {s5: precharge, nfin=1 one gate load} 740 2030 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1040 1980 0 0 {name=N77 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1060 1950 0 1 {name=l305 lab=s5n2}
C {devices/lab_pin.sym} 1020 1980 0 0 {name=l306 lab=s5n1}
C {devices/lab_pin.sym} 1060 2010 0 1 {name=l307 lab=s5x2}
C {devices/lab_pin.sym} 1060 1980 0 1 {name=l308 lab=vss}
T {s5: evaluate, nfin=1 one gate load} 1000 2030 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1300 1980 0 0 {name=N78 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1320 1950 0 1 {name=l309 lab=s5x2}
C {devices/lab_pin.sym} 1280 1980 0 0 {name=l310 lab=s4q}
C {devices/lab_pin.sym} 1320 2010 0 1 {name=l311 lab=vss}
C {devices/lab_pin.sym} 1320 1980 0 1 {name=l312 lab=vss}
T {s5: foot, nfin=1 one gate load} 1260 2030 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1560 1980 0 0 {name=N79 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1580 1950 0 1 {name=l313 lab=s5q}
C {devices/lab_pin.sym} 1540 1980 0 0 {name=l314 lab=s5n2}
C {devices/lab_pin.sym} 1580 2010 0 1 {name=l315 lab=vdda}
C {devices/lab_pin.sym} 1580 1980 0 1 {name=l316 lab=vdda}
T {s5: output p, nfin=1 drives 2 gates} 1520 2030 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1820 1980 0 0 {name=N80 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1840 1950 0 1 {name=l317 lab=s5q}
C {devices/lab_pin.sym} 1800 1980 0 0 {name=l318 lab=s4q}
C {devices/lab_pin.sym} 1840 2010 0 1 {name=l319 lab=s5x3}
C {devices/lab_pin.sym} 1840 1980 0 1 {name=l320 lab=vss}
T {s5: output clocked n, nfin=1 drives 2 gates} 1780 2030 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 0 2200 0 0 {name=N81 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l321 lab=s5x3}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l322 lab=s5n2}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l323 lab=vss}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l324 lab=vss}
T {s5: output n, nfin=1 drives 2 gates} -40 2250 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 260 2200 0 0 {name=N82 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 280 2170 0 1 {name=l325 lab=s5q}
C {devices/lab_pin.sym} 240 2200 0 0 {name=l326 lab=rst_n}
C {devices/lab_pin.sym} 280 2230 0 1 {name=l327 lab=vdda}
C {devices/lab_pin.sym} 280 2200 0 1 {name=l328 lab=vdda}
T {bit 5 reset pull-up, nfin=1: state to 1 (count 0)} 220 2250 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 520 2200 0 0 {name=N83 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 540 2170 0 1 {name=l329 lab=s5n2}
C {devices/lab_pin.sym} 500 2200 0 0 {name=l330 lab=rst}
C {devices/lab_pin.sym} 540 2230 0 1 {name=l331 lab=vss}
C {devices/lab_pin.sym} 540 2200 0 1 {name=l332 lab=vss}
T {bit 5 reset pull-down, nfin=1: stops the output stage fighting} 480 2250 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 780 2200 0 0 {name=N84 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 800 2170 0 1 {name=l333 lab=s5x1}
C {devices/lab_pin.sym} 760 2200 0 0 {name=l334 lab=rst_n}
C {devices/lab_pin.sym} 800 2230 0 1 {name=l335 lab=vdda}
C {devices/lab_pin.sym} 800 2200 0 1 {name=l336 lab=vdda}
T {bit 5 reset tie, nfin=1: the input stack node floats in reset and stalls the cold operating point} 740 2250 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1040 2200 0 0 {name=N85 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1060 2170 0 1 {name=l337 lab=q5}
C {devices/lab_pin.sym} 1020 2200 0 0 {name=l338 lab=s5q}
C {devices/lab_pin.sym} 1060 2230 0 1 {name=l339 lab=vdda}
C {devices/lab_pin.sym} 1060 2200 0 1 {name=l340 lab=vdda}
T {bit 5 output, nfin=1: isolates the dynamic state node} 1000 2250 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1300 2200 0 0 {name=N86 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1320 2170 0 1 {name=l341 lab=q5}
C {devices/lab_pin.sym} 1280 2200 0 0 {name=l342 lab=s5q}
C {devices/lab_pin.sym} 1320 2230 0 1 {name=l343 lab=vss}
C {devices/lab_pin.sym} 1320 2200 0 1 {name=l344 lab=vss}
T {bit 5 output, nfin=1: isolates the dynamic state node} 1260 2250 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1560 2200 0 0 {name=N87 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1580 2170 0 1 {name=l345 lab=s6x1}
C {devices/lab_pin.sym} 1540 2200 0 0 {name=l346 lab=s6q}
C {devices/lab_pin.sym} 1580 2230 0 1 {name=l347 lab=vdda}
C {devices/lab_pin.sym} 1580 2200 0 1 {name=l348 lab=vdda}
T {s6: input p, nfin=1 min load} 1520 2250 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1820 2200 0 0 {name=N88 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1840 2170 0 1 {name=l349 lab=s6n1}
C {devices/lab_pin.sym} 1800 2200 0 0 {name=l350 lab=s5q}
C {devices/lab_pin.sym} 1840 2230 0 1 {name=l351 lab=s6x1}
C {devices/lab_pin.sym} 1840 2200 0 1 {name=l352 lab=vdda}
T {s6: clocked p, nfin=1 min size: clock load on a slow edge} 1780 2250 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 0 2420 0 0 {name=N89 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 2390 0 1 {name=l353 lab=s6n1}
C {devices/lab_pin.sym} -20 2420 0 0 {name=l354 lab=s6q}
C {devices/lab_pin.sym} 20 2450 0 1 {name=l355 lab=vss}
C {devices/lab_pin.sym} 20 2420 0 1 {name=l356 lab=vss}
T {s6: input n, nfin=1 min load} -40 2470 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 260 2420 0 0 {name=N90 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 280 2390 0 1 {name=l357 lab=s6n2}
C {devices/lab_pin.sym} 240 2420 0 0 {name=l358 lab=s5q}
C {devices/lab_pin.sym} 280 2450 0 1 {name=l359 lab=vdda}
C {devices/lab_pin.sym} 280 2420 0 1 {name=l360 lab=vdda}
T {s6: precharge, nfin=1 one gate load} 220 2470 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 520 2420 0 0 {name=N91 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 540 2390 0 1 {name=l361 lab=s6n2}
C {devices/lab_pin.sym} 500 2420 0 0 {name=l362 lab=s6n1}
C {devices/lab_pin.sym} 540 2450 0 1 {name=l363 lab=s6x2}
C {devices/lab_pin.sym} 540 2420 0 1 {name=l364 lab=vss}
T {s6: evaluate, nfin=1 one gate load} 480 2470 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 780 2420 0 0 {name=N92 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 800 2390 0 1 {name=l365 lab=s6x2}
C {devices/lab_pin.sym} 760 2420 0 0 {name=l366 lab=s5q}
C {devices/lab_pin.sym} 800 2450 0 1 {name=l367 lab=vss}
C {devices/lab_pin.sym} 800 2420 0 1 {name=l368 lab=vss}
T {s6: foot, nfin=1 one gate load} 740 2470 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1040 2420 0 0 {name=N93 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1060 2390 0 1 {name=l369 lab=s6q}
C {devices/lab_pin.sym} 1020 2420 0 0 {name=l370 lab=s6n2}
C {devices/lab_pin.sym} 1060 2450 0 1 {name=l371 lab=vdda}
C {devices/lab_pin.sym} 1060 2420 0 1 {name=l372 lab=vdda}
T {s6: output p, nfin=1 drives 2 gates} 1000 2470 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1300 2420 0 0 {name=N94 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1320 2390 0 1 {name=l373 lab=s6q}
C {devices/lab_pin.sym} 1280 2420 0 0 {name=l374 lab=s5q}
C {devices/lab_pin.sym} 1320 2450 0 1 {name=l375 lab=s6x3}
C {devices/lab_pin.sym} 1320 2420 0 1 {name=l376 lab=vss}
T {s6: output clocked n, nfin=1 drives 2 gates} 1260 2470 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1560 2420 0 0 {name=N95 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1580 2390 0 1 {name=l377 lab=s6x3}
C {devices/lab_pin.sym} 1540 2420 0 0 {name=l378 lab=s6n2}
C {devices/lab_pin.sym} 1580 2450 0 1 {name=l379 lab=vss}
C {devices/lab_pin.sym} 1580 2420 0 1 {name=l380 lab=vss}
T {s6: output n, nfin=1 drives 2 gates} 1520 2470 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1820 2420 0 0 {name=N96 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1840 2390 0 1 {name=l381 lab=s6q}
C {devices/lab_pin.sym} 1800 2420 0 0 {name=l382 lab=rst_n}
C {devices/lab_pin.sym} 1840 2450 0 1 {name=l383 lab=vdda}
C {devices/lab_pin.sym} 1840 2420 0 1 {name=l384 lab=vdda}
T {bit 6 reset pull-up, nfin=1: state to 1 (count 0)} 1780 2470 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 0 2640 0 0 {name=N97 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 2610 0 1 {name=l385 lab=s6n2}
C {devices/lab_pin.sym} -20 2640 0 0 {name=l386 lab=rst}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l387 lab=vss}
C {devices/lab_pin.sym} 20 2640 0 1 {name=l388 lab=vss}
T {bit 6 reset pull-down, nfin=1: stops the output stage fighting} -40 2690 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 260 2640 0 0 {name=N98 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 280 2610 0 1 {name=l389 lab=s6x1}
C {devices/lab_pin.sym} 240 2640 0 0 {name=l390 lab=rst_n}
C {devices/lab_pin.sym} 280 2670 0 1 {name=l391 lab=vdda}
C {devices/lab_pin.sym} 280 2640 0 1 {name=l392 lab=vdda}
T {bit 6 reset tie, nfin=1: the input stack node floats in reset and stalls the cold operating point} 220 2690 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 520 2640 0 0 {name=N99 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 540 2610 0 1 {name=l393 lab=q6}
C {devices/lab_pin.sym} 500 2640 0 0 {name=l394 lab=s6q}
C {devices/lab_pin.sym} 540 2670 0 1 {name=l395 lab=vdda}
C {devices/lab_pin.sym} 540 2640 0 1 {name=l396 lab=vdda}
T {bit 6 output, nfin=1: isolates the dynamic state node} 480 2690 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 780 2640 0 0 {name=N100 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 800 2610 0 1 {name=l397 lab=q6}
C {devices/lab_pin.sym} 760 2640 0 0 {name=l398 lab=s6q}
C {devices/lab_pin.sym} 800 2670 0 1 {name=l399 lab=vss}
C {devices/lab_pin.sym} 800 2640 0 1 {name=l400 lab=vss}
T {bit 6 output, nfin=1: isolates the dynamic state node} 740 2690 0 0 0.12 0.12 {}
C {asap7/wire.sym} -300 3260 0 0 {name=Cw1}
C {devices/lab_pin.sym} -300 3260 0 1 {name=l401 lab=rst_n}
C {asap7/wire.sym} -260 3260 0 0 {name=Cw2}
C {devices/lab_pin.sym} -260 3260 0 1 {name=l402 lab=s0x1}
C {asap7/wire.sym} -220 3260 0 0 {name=Cw3}
C {devices/lab_pin.sym} -220 3260 0 1 {name=l403 lab=s0n1}
C {asap7/wire.sym} -180 3260 0 0 {name=Cw4}
C {devices/lab_pin.sym} -180 3260 0 1 {name=l404 lab=s0n2}
C {asap7/wire.sym} -140 3260 0 0 {name=Cw5}
C {devices/lab_pin.sym} -140 3260 0 1 {name=l405 lab=s0x2}
C {asap7/wire.sym} -100 3260 0 0 {name=Cw6}
C {devices/lab_pin.sym} -100 3260 0 1 {name=l406 lab=s0x3}
C {asap7/wire.sym} -60 3260 0 0 {name=Cw7}
C {devices/lab_pin.sym} -60 3260 0 1 {name=l407 lab=s0q}
C {asap7/wire.sym} -20 3260 0 0 {name=Cw8}
C {devices/lab_pin.sym} -20 3260 0 1 {name=l408 lab=q0}
C {asap7/wire.sym} 20 3260 0 0 {name=Cw9}
C {devices/lab_pin.sym} 20 3260 0 1 {name=l409 lab=s1x1}
C {asap7/wire.sym} 60 3260 0 0 {name=Cw10}
C {devices/lab_pin.sym} 60 3260 0 1 {name=l410 lab=s1n1}
C {asap7/wire.sym} -300 3320 0 0 {name=Cw11}
C {devices/lab_pin.sym} -300 3320 0 1 {name=l411 lab=s1n2}
C {asap7/wire.sym} -260 3320 0 0 {name=Cw12}
C {devices/lab_pin.sym} -260 3320 0 1 {name=l412 lab=s1x2}
C {asap7/wire.sym} -220 3320 0 0 {name=Cw13}
C {devices/lab_pin.sym} -220 3320 0 1 {name=l413 lab=s1x3}
C {asap7/wire.sym} -180 3320 0 0 {name=Cw14}
C {devices/lab_pin.sym} -180 3320 0 1 {name=l414 lab=s1q}
C {asap7/wire.sym} -140 3320 0 0 {name=Cw15}
C {devices/lab_pin.sym} -140 3320 0 1 {name=l415 lab=q1}
C {asap7/wire.sym} -100 3320 0 0 {name=Cw16}
C {devices/lab_pin.sym} -100 3320 0 1 {name=l416 lab=s2x1}
C {asap7/wire.sym} -60 3320 0 0 {name=Cw17}
C {devices/lab_pin.sym} -60 3320 0 1 {name=l417 lab=s2n1}
C {asap7/wire.sym} -20 3320 0 0 {name=Cw18}
C {devices/lab_pin.sym} -20 3320 0 1 {name=l418 lab=s2n2}
C {asap7/wire.sym} 20 3320 0 0 {name=Cw19}
C {devices/lab_pin.sym} 20 3320 0 1 {name=l419 lab=s2x2}
C {asap7/wire.sym} 60 3320 0 0 {name=Cw20}
C {devices/lab_pin.sym} 60 3320 0 1 {name=l420 lab=s2x3}
C {asap7/wire.sym} -300 3380 0 0 {name=Cw21}
C {devices/lab_pin.sym} -300 3380 0 1 {name=l421 lab=s2q}
C {asap7/wire.sym} -260 3380 0 0 {name=Cw22}
C {devices/lab_pin.sym} -260 3380 0 1 {name=l422 lab=q2}
C {asap7/wire.sym} -220 3380 0 0 {name=Cw23}
C {devices/lab_pin.sym} -220 3380 0 1 {name=l423 lab=s3x1}
C {asap7/wire.sym} -180 3380 0 0 {name=Cw24}
C {devices/lab_pin.sym} -180 3380 0 1 {name=l424 lab=s3n1}
C {asap7/wire.sym} -140 3380 0 0 {name=Cw25}
C {devices/lab_pin.sym} -140 3380 0 1 {name=l425 lab=s3n2}
C {asap7/wire.sym} -100 3380 0 0 {name=Cw26}
C {devices/lab_pin.sym} -100 3380 0 1 {name=l426 lab=s3x2}
C {asap7/wire.sym} -60 3380 0 0 {name=Cw27}
C {devices/lab_pin.sym} -60 3380 0 1 {name=l427 lab=s3x3}
C {asap7/wire.sym} -20 3380 0 0 {name=Cw28}
C {devices/lab_pin.sym} -20 3380 0 1 {name=l428 lab=s3q}
C {asap7/wire.sym} 20 3380 0 0 {name=Cw29}
C {devices/lab_pin.sym} 20 3380 0 1 {name=l429 lab=q3}
C {asap7/wire.sym} 60 3380 0 0 {name=Cw30}
C {devices/lab_pin.sym} 60 3380 0 1 {name=l430 lab=s4x1}
C {asap7/wire.sym} -300 3440 0 0 {name=Cw31}
C {devices/lab_pin.sym} -300 3440 0 1 {name=l431 lab=s4n1}
C {asap7/wire.sym} -260 3440 0 0 {name=Cw32}
C {devices/lab_pin.sym} -260 3440 0 1 {name=l432 lab=s4n2}
C {asap7/wire.sym} -220 3440 0 0 {name=Cw33}
C {devices/lab_pin.sym} -220 3440 0 1 {name=l433 lab=s4x2}
C {asap7/wire.sym} -180 3440 0 0 {name=Cw34}
C {devices/lab_pin.sym} -180 3440 0 1 {name=l434 lab=s4x3}
C {asap7/wire.sym} -140 3440 0 0 {name=Cw35}
C {devices/lab_pin.sym} -140 3440 0 1 {name=l435 lab=s4q}
C {asap7/wire.sym} -100 3440 0 0 {name=Cw36}
C {devices/lab_pin.sym} -100 3440 0 1 {name=l436 lab=q4}
C {asap7/wire.sym} -60 3440 0 0 {name=Cw37}
C {devices/lab_pin.sym} -60 3440 0 1 {name=l437 lab=s5x1}
C {asap7/wire.sym} -20 3440 0 0 {name=Cw38}
C {devices/lab_pin.sym} -20 3440 0 1 {name=l438 lab=s5n1}
C {asap7/wire.sym} 20 3440 0 0 {name=Cw39}
C {devices/lab_pin.sym} 20 3440 0 1 {name=l439 lab=s5n2}
C {asap7/wire.sym} 60 3440 0 0 {name=Cw40}
C {devices/lab_pin.sym} 60 3440 0 1 {name=l440 lab=s5x2}
C {asap7/wire.sym} -300 3500 0 0 {name=Cw41}
C {devices/lab_pin.sym} -300 3500 0 1 {name=l441 lab=s5x3}
C {asap7/wire.sym} -260 3500 0 0 {name=Cw42}
C {devices/lab_pin.sym} -260 3500 0 1 {name=l442 lab=s5q}
C {asap7/wire.sym} -220 3500 0 0 {name=Cw43}
C {devices/lab_pin.sym} -220 3500 0 1 {name=l443 lab=q5}
C {asap7/wire.sym} -180 3500 0 0 {name=Cw44}
C {devices/lab_pin.sym} -180 3500 0 1 {name=l444 lab=s6x1}
C {asap7/wire.sym} -140 3500 0 0 {name=Cw45}
C {devices/lab_pin.sym} -140 3500 0 1 {name=l445 lab=s6n1}
C {asap7/wire.sym} -100 3500 0 0 {name=Cw46}
C {devices/lab_pin.sym} -100 3500 0 1 {name=l446 lab=s6n2}
C {asap7/wire.sym} -60 3500 0 0 {name=Cw47}
C {devices/lab_pin.sym} -60 3500 0 1 {name=l447 lab=s6x2}
C {asap7/wire.sym} -20 3500 0 0 {name=Cw48}
C {devices/lab_pin.sym} -20 3500 0 1 {name=l448 lab=s6x3}
C {asap7/wire.sym} 20 3500 0 0 {name=Cw49}
C {devices/lab_pin.sym} 20 3500 0 1 {name=l449 lab=s6q}
C {asap7/wire.sym} 60 3500 0 0 {name=Cw50}
C {devices/lab_pin.sym} 60 3500 0 1 {name=l450 lab=q6}
