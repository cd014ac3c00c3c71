v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=div}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=divb}
C {devices/opin.sym} -400 -150 0 0 {name=p6 lab=late}
C {asap7/nfet.sym} 200 0 0 0 {name=N1 model=nmos_slvt nfin=12 l=21n}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=ref}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {tail nfin=12, slvt: turns on low on the ref ramp, evaluation starts before the vdd/2 crossing} 140 50 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 560 0 0 0 {name=N2 model=nmos_slvt nfin=8 l=21n}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l5 lab=pa}
C {devices/lab_pin.sym} 540 0 0 0 {name=l6 lab=db1}
C {devices/lab_pin.sym} 580 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 580 0 0 1 {name=l8 lab=vss}
T {input nfin=8: gm 4x the latch pair, the inputs set the decision before regeneration} 500 50 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 920 0 0 0 {name=N3 model=nmos_slvt nfin=8 l=21n}
C {devices/lab_pin.sym} 940 -30 0 1 {name=l9 lab=pb}
C {devices/lab_pin.sym} 900 0 0 0 {name=l10 lab=d1}
C {devices/lab_pin.sym} 940 30 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 940 0 0 1 {name=l12 lab=vss}
T {input nfin=8: mirror of N2, equal load on div and divb} 860 50 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1280 0 0 0 {name=N4 model=nmos_slvt nfin=2 l=21n}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l13 lab=outa}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l14 lab=outb}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l15 lab=pa}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l16 lab=vss}
T {latch nfin=2: small output capacitance, regenerates in about 10 ps at tt} 1220 50 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1640 0 0 0 {name=N5 model=nmos_slvt nfin=2 l=21n}
C {devices/lab_pin.sym} 1660 -30 0 1 {name=l17 lab=outb}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l18 lab=outa}
C {devices/lab_pin.sym} 1660 30 0 1 {name=l19 lab=pb}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l20 lab=vss}
T {latch nfin=2: mirror of N4} 1580 50 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2000 0 0 0 {name=N6 model=pmos_slvt nfin=2 l=21n}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l21 lab=outa}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=outb}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l23 lab=vdda}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 lab=vdda}
T {latch nfin=2: pulls the losing node back to vdda within 20 ps} 1940 50 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 260 0 0 {name=N7 model=pmos_slvt nfin=2 l=21n}
C {devices/lab_pin.sym} 220 230 0 1 {name=l25 lab=outb}
C {devices/lab_pin.sym} 180 260 0 0 {name=l26 lab=outa}
C {devices/lab_pin.sym} 220 290 0 1 {name=l27 lab=vdda}
C {devices/lab_pin.sym} 220 260 0 1 {name=l28 lab=vdda}
T {latch nfin=2: mirror of N6} 140 310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 560 260 0 0 {name=N8 model=pmos_slvt nfin=1 l=21n}
C {devices/lab_pin.sym} 580 230 0 1 {name=l29 lab=outa}
C {devices/lab_pin.sym} 540 260 0 0 {name=l30 lab=ref}
C {devices/lab_pin.sym} 580 290 0 1 {name=l31 lab=vdda}
C {devices/lab_pin.sym} 580 260 0 1 {name=l32 lab=vdda}
T {precharge nfin=1: ref is low for 2 ns, the smallest device resets outa} 500 310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 920 260 0 0 {name=N9 model=pmos_slvt nfin=1 l=21n}
C {devices/lab_pin.sym} 940 230 0 1 {name=l33 lab=outb}
C {devices/lab_pin.sym} 900 260 0 0 {name=l34 lab=ref}
C {devices/lab_pin.sym} 940 290 0 1 {name=l35 lab=vdda}
C {devices/lab_pin.sym} 940 260 0 1 {name=l36 lab=vdda}
T {precharge nfin=1: mirror of N8} 860 310 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1280 260 0 0 {name=N10 model=nmos_slvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l37 lab=pa}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l38 lab=vdda}
C {devices/lab_pin.sym} 1300 290 0 1 {name=l39 lab=pb}
C {devices/lab_pin.sym} 1300 260 0 1 {name=l40 lab=vss}
T {short nfin=1: keeps the winner low after its input falls, too weak to tip the latch} 1220 310 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1640 260 0 0 {name=N11 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 1660 230 0 1 {name=l41 lab=d1}
C {devices/lab_pin.sym} 1620 260 0 0 {name=l42 lab=div}
C {devices/lab_pin.sym} 1660 290 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1660 260 0 1 {name=l44 lab=vss}
T {delay nfin=2: one inverter delay on div matches the tail's turn-on, balance point near 0 ps} 1580 310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2000 260 0 0 {name=N12 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l45 lab=d1}
C {devices/lab_pin.sym} 1980 260 0 0 {name=l46 lab=div}
C {devices/lab_pin.sym} 2020 290 0 1 {name=l47 lab=vdda}
C {devices/lab_pin.sym} 2020 260 0 1 {name=l48 lab=vdda}
T {delay nfin=2: with N11, d1 is divb delayed and drives the divb-side input} 1940 310 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 520 0 0 {name=N13 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 220 490 0 1 {name=l49 lab=db1}
C {devices/lab_pin.sym} 180 520 0 0 {name=l50 lab=divb}
C {devices/lab_pin.sym} 220 550 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 220 520 0 1 {name=l52 lab=vss}
T {delay nfin=2: mirror of N11} 140 570 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 560 520 0 0 {name=N14 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 580 490 0 1 {name=l53 lab=db1}
C {devices/lab_pin.sym} 540 520 0 0 {name=l54 lab=divb}
C {devices/lab_pin.sym} 580 550 0 1 {name=l55 lab=vdda}
C {devices/lab_pin.sym} 580 520 0 1 {name=l56 lab=vdda}
T {delay nfin=2: mirror of N12} 500 570 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 920 520 0 0 {name=N15 model=pmos_slvt nfin=1 l=21n}
C {devices/lab_pin.sym} 940 490 0 1 {name=l57 lab=q}
C {devices/lab_pin.sym} 900 520 0 0 {name=l58 lab=outb}
C {devices/lab_pin.sym} 940 550 0 1 {name=l59 lab=vdda}
C {devices/lab_pin.sym} 940 520 0 1 {name=l60 lab=vdda}
T {NAND nfin=1: light load on outb, drives only its twin and one inverter} 860 570 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1280 520 0 0 {name=N16 model=pmos_slvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1300 490 0 1 {name=l61 lab=q}
C {devices/lab_pin.sym} 1260 520 0 0 {name=l62 lab=qb}
C {devices/lab_pin.sym} 1300 550 0 1 {name=l63 lab=vdda}
C {devices/lab_pin.sym} 1300 520 0 1 {name=l64 lab=vdda}
T {NAND nfin=1: equal to N15} 1220 570 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1640 520 0 0 {name=N17 model=nmos_slvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1660 490 0 1 {name=l65 lab=q}
C {devices/lab_pin.sym} 1620 520 0 0 {name=l66 lab=outb}
C {devices/lab_pin.sym} 1660 550 0 1 {name=l67 lab=sq}
C {devices/lab_pin.sym} 1660 520 0 1 {name=l68 lab=vss}
T {NAND nfin=1: series pair, late settles within 150 ps at ss_hot with doubled wire loads, against 1965 ps allowed} 1580 570 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2000 520 0 0 {name=N18 model=nmos_slvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2020 490 0 1 {name=l69 lab=sq}
C {devices/lab_pin.sym} 1980 520 0 0 {name=l70 lab=qb}
C {devices/lab_pin.sym} 2020 550 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2020 520 0 1 {name=l72 lab=vss}
T {NAND nfin=1: series pair with N17} 1940 570 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 780 0 0 {name=N19 model=pmos_slvt nfin=1 l=21n}
C {devices/lab_pin.sym} 220 750 0 1 {name=l73 lab=qb}
C {devices/lab_pin.sym} 180 780 0 0 {name=l74 lab=outa}
C {devices/lab_pin.sym} 220 810 0 1 {name=l75 lab=vdda}
C {devices/lab_pin.sym} 220 780 0 1 {name=l76 lab=vdda}
T {NAND nfin=1: mirror of N15, equal outa and outb load} 140 830 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 560 780 0 0 {name=N20 model=pmos_slvt nfin=1 l=21n}
C {devices/lab_pin.sym} 580 750 0 1 {name=l77 lab=qb}
C {devices/lab_pin.sym} 540 780 0 0 {name=l78 lab=q}
C {devices/lab_pin.sym} 580 810 0 1 {name=l79 lab=vdda}
C {devices/lab_pin.sym} 580 780 0 1 {name=l80 lab=vdda}
T {NAND nfin=1: mirror of N16} 500 830 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 920 780 0 0 {name=N21 model=nmos_slvt nfin=1 l=21n}
C {devices/lab_pin.sym} 940 750 0 1 {name=l81 lab=qb}
C {devices/lab_pin.sym} 900 780 0 0 {name=l82 lab=outa}
C {devices/lab_pin.sym} 940 810 0 1 {name=l83 lab=sqb}
C {devices/lab_pin.sym} 940 780 0 1 {name=l84 lab=vss}
T {NAND nfin=1: mirror of N17} 860 830 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1280 780 0 0 {name=N22 model=nmos_slvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1300 750 0 1 {name=l85 lab=sqb}
C {devices/lab_pin.sym} 1260 780 0 0 {name=l86 lab=q}
C {devices/lab_pin.sym} 1300 810 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1300 780 0 1 {name=l88 lab=vss}
T {NAND nfin=1: mirror of N18} 1220 830 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1640 780 0 0 {name=N23 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 1660 750 0 1 {name=l89 lab=late}
C {devices/lab_pin.sym} 1620 780 0 0 {name=l90 lab=qb}
C {devices/lab_pin.sym} 1660 810 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1660 780 0 1 {name=l92 lab=vss}
T {buffer nfin=2: drives 1 fF and the logic input, a larger one only shortens the hold margin of the logic} 1580 830 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2000 780 0 0 {name=N24 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 2020 750 0 1 {name=l93 lab=late}
C {devices/lab_pin.sym} 1980 780 0 0 {name=l94 lab=qb}
C {devices/lab_pin.sym} 2020 810 0 1 {name=l95 lab=vdda}
C {devices/lab_pin.sym} 2020 780 0 1 {name=l96 lab=vdda}
T {buffer nfin=2: matches N23} 1940 830 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 1040 0 0 {name=N25 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 220 1010 0 1 {name=l97 lab=dummy}
C {devices/lab_pin.sym} 180 1040 0 0 {name=l98 lab=q}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 220 1040 0 1 {name=l100 lab=vss}
T {dummy nfin=2: loads q exactly as the buffer loads qb} 140 1090 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 560 1040 0 0 {name=N26 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 580 1010 0 1 {name=l101 lab=dummy}
C {devices/lab_pin.sym} 540 1040 0 0 {name=l102 lab=q}
C {devices/lab_pin.sym} 580 1070 0 1 {name=l103 lab=vdda}
C {devices/lab_pin.sym} 580 1040 0 1 {name=l104 lab=vdda}
T {dummy nfin=2: twin of N24} 500 1090 0 0 0.2 0.2 {}
C {asap7/wire.sym} 200 1600 0 0 {name=Cw1}
C {devices/lab_pin.sym} 200 1600 0 0 {name=l105 lab=d1}
C {asap7/wire.sym} 320 1600 0 0 {name=Cw2}
C {devices/lab_pin.sym} 320 1600 0 0 {name=l106 lab=db1}
C {asap7/wire.sym} 440 1600 0 0 {name=Cw3}
C {devices/lab_pin.sym} 440 1600 0 0 {name=l107 lab=tail}
C {asap7/wire.sym} 560 1600 0 0 {name=Cw4}
C {devices/lab_pin.sym} 560 1600 0 0 {name=l108 lab=pa}
C {asap7/wire.sym} 680 1600 0 0 {name=Cw5}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l109 lab=pb}
C {asap7/wire.sym} 800 1600 0 0 {name=Cw6}
C {devices/lab_pin.sym} 800 1600 0 0 {name=l110 lab=outa}
C {asap7/wire.sym} 920 1600 0 0 {name=Cw7}
C {devices/lab_pin.sym} 920 1600 0 0 {name=l111 lab=outb}
C {asap7/wire.sym} 1040 1600 0 0 {name=Cw8}
C {devices/lab_pin.sym} 1040 1600 0 0 {name=l112 lab=q}
C {asap7/wire.sym} 1160 1600 0 0 {name=Cw9}
C {devices/lab_pin.sym} 1160 1600 0 0 {name=l113 lab=qb}
C {asap7/wire.sym} 1280 1600 0 0 {name=Cw10}
C {devices/lab_pin.sym} 1280 1600 0 0 {name=l114 lab=sq}
C {asap7/wire.sym} 200 1680 0 0 {name=Cw11}
C {devices/lab_pin.sym} 200 1680 0 0 {name=l115 lab=sqb}
C {asap7/wire.sym} 320 1680 0 0 {name=Cw12}
C {devices/lab_pin.sym} 320 1680 0 0 {name=l116 lab=late}
C {asap7/wire.sym} 440 1680 0 0 {name=Cw13}
C {devices/lab_pin.sym} 440 1680 0 0 {name=l117 lab=dummy}
T {StrongARM latch evaluated on the rising edge of ref, with a NAND SR latch behind it.} -400 1900 0 0 0.25 0.25 {}
T {div high at the ref edge (through d1 on the divb side, db1 on the div side) discharges outa first and calls early (late = 0).} -400 1940 0 0 0.25 0.25 {}
T {The inverters on div and divb delay both inputs by about the tail turn-on time, so the balance point sits near 0 ps at every corner.} -400 1980 0 0 0.25 0.25 {}
T {The two halves are mirror images, so div and divb see the same load.} -400 2020 0 0 0.25 0.25 {}
