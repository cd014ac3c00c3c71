v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -580 0 0 {name=p1001 lab=vdda}
C {devices/iopin.sym} -400 -560 0 0 {name=p1002 lab=vss}
C {devices/ipin.sym} -400 -540 0 0 {name=p1003 lab=trig}
C {devices/ipin.sym} -400 -520 0 0 {name=p1004 lab=t5}
C {devices/ipin.sym} -400 -500 0 0 {name=p1005 lab=t4}
C {devices/ipin.sym} -400 -480 0 0 {name=p1006 lab=t3}
C {devices/ipin.sym} -400 -460 0 0 {name=p1007 lab=t2}
C {devices/ipin.sym} -400 -440 0 0 {name=p1008 lab=t1}
C {devices/ipin.sym} -400 -420 0 0 {name=p1009 lab=t0}
C {devices/opin.sym} -400 -400 0 0 {name=p1010 lab=out}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt nfin=5 l=125n}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=n0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=trig}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vdda}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {NAND p, nfin=5 l=125n: stage delay near 42 ps for a 420 ps period} -40 50 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 260 0 0 0 {name=N2 model=pmos_rvt nfin=5 l=125n}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=n0}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=n4}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 lab=vdda}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vdda}
T {NAND p, nfin=5 l=125n: stage delay near 42 ps for a 420 ps period} 220 50 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 520 0 0 0 {name=N3 model=nmos_rvt nfin=10 l=125n}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 lab=n0}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=n4}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 lab=nx}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {NAND n, nfin=10 matches the inverter pull-down in a stack} 480 50 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 780 0 0 0 {name=N4 model=nmos_rvt nfin=10 l=125n}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=nx}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=trig}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {NAND n, nfin=10 matches the inverter pull-down in a stack} 740 50 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1040 0 0 0 {name=N5 model=pmos_rvt nfin=5 l=125n}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l17 lab=n1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=n0}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l19 lab=vdda}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdda}
T {ring inverter, nfin=5 makes one trim fin under 1 ps, l=125n: stage delay near 42 ps for a 420 ps period} 1000 50 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1300 0 0 0 {name=N6 model=nmos_rvt nfin=5 l=125n}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 lab=n1}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=n0}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
T {ring inverter, nfin=5 makes one trim fin under 1 ps, l=125n: stage delay near 42 ps for a 420 ps period} 1260 50 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1560 0 0 0 {name=N7 model=pmos_rvt nfin=5 l=125n}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l25 lab=n2}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l26 lab=n1}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l27 lab=vdda}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l28 lab=vdda}
T {ring inverter, nfin=5 makes one trim fin under 1 ps, l=125n: stage delay near 42 ps for a 420 ps period} 1520 50 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1820 0 0 0 {name=N8 model=nmos_rvt nfin=5 l=125n}
C {devices/lab_pin.sym} 1840 -30 0 1 {name=l29 lab=n2}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l30 lab=n1}
C {devices/lab_pin.sym} 1840 30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l32 lab=vss}
T {ring inverter, nfin=5 makes one trim fin under 1 ps, l=125n: stage delay near 42 ps for a 420 ps period} 1780 50 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 0 220 0 0 {name=N9 model=pmos_rvt nfin=5 l=125n}
C {devices/lab_pin.sym} 20 190 0 1 {name=l33 lab=n3}
C {devices/lab_pin.sym} -20 220 0 0 {name=l34 lab=n2}
C {devices/lab_pin.sym} 20 250 0 1 {name=l35 lab=vdda}
C {devices/lab_pin.sym} 20 220 0 1 {name=l36 lab=vdda}
T {ring inverter, nfin=5 makes one trim fin under 1 ps, l=125n: stage delay near 42 ps for a 420 ps period} -40 270 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 260 220 0 0 {name=N10 model=nmos_rvt nfin=5 l=125n}
C {devices/lab_pin.sym} 280 190 0 1 {name=l37 lab=n3}
C {devices/lab_pin.sym} 240 220 0 0 {name=l38 lab=n2}
C {devices/lab_pin.sym} 280 250 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 280 220 0 1 {name=l40 lab=vss}
T {ring inverter, nfin=5 makes one trim fin under 1 ps, l=125n: stage delay near 42 ps for a 420 ps period} 220 270 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 520 220 0 0 {name=N11 model=pmos_rvt nfin=5 l=125n}
C {devices/lab_pin.sym} 540 190 0 1 {name=l41 lab=n4}
C {devices/lab_pin.sym} 500 220 0 0 {name=l42 lab=n3}
C {devices/lab_pin.sym} 540 250 0 1 {name=l43 lab=vdda}
C {devices/lab_pin.sym} 540 220 0 1 {name=l44 lab=vdda}
T {ring inverter, nfin=5 makes one trim fin under 1 ps, l=125n: stage delay near 42 ps for a 420 ps period} 480 270 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 780 220 0 0 {name=N12 model=nmos_rvt nfin=5 l=125n}
C {devices/lab_pin.sym} 800 190 0 1 {name=l45 lab=n4}
C {devices/lab_pin.sym} 760 220 0 0 {name=l46 lab=n3}
C {devices/lab_pin.sym} 800 250 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 800 220 0 1 {name=l48 lab=vss}
T {ring inverter, nfin=5 makes one trim fin under 1 ps, l=125n: stage delay near 42 ps for a 420 ps period} 740 270 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1040 220 0 0 {name=N13 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l49 lab=t0}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l50 lab=n2}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l51 lab=t0}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l52 lab=vdda}
T {trim varactor bit 0, nfin=1: binary weight of the unit step} 1000 270 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1300 220 0 0 {name=N14 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 1320 190 0 1 {name=l53 lab=t1}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l54 lab=n2}
C {devices/lab_pin.sym} 1320 250 0 1 {name=l55 lab=t1}
C {devices/lab_pin.sym} 1320 220 0 1 {name=l56 lab=vdda}
T {trim varactor bit 1, nfin=2: binary weight of the unit step} 1260 270 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1560 220 0 0 {name=N15 model=pmos_rvt nfin=4 l=21n}
C {devices/lab_pin.sym} 1580 190 0 1 {name=l57 lab=t2}
C {devices/lab_pin.sym} 1540 220 0 0 {name=l58 lab=n2}
C {devices/lab_pin.sym} 1580 250 0 1 {name=l59 lab=t2}
C {devices/lab_pin.sym} 1580 220 0 1 {name=l60 lab=vdda}
T {trim varactor bit 2, nfin=4: binary weight of the unit step} 1520 270 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1820 220 0 0 {name=N16 model=pmos_rvt nfin=8 l=21n}
C {devices/lab_pin.sym} 1840 190 0 1 {name=l61 lab=t3}
C {devices/lab_pin.sym} 1800 220 0 0 {name=l62 lab=n2}
C {devices/lab_pin.sym} 1840 250 0 1 {name=l63 lab=t3}
C {devices/lab_pin.sym} 1840 220 0 1 {name=l64 lab=vdda}
T {trim varactor bit 3, nfin=8: binary weight of the unit step} 1780 270 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 0 440 0 0 {name=N17 model=pmos_rvt nfin=16 l=21n}
C {devices/lab_pin.sym} 20 410 0 1 {name=l65 lab=t4}
C {devices/lab_pin.sym} -20 440 0 0 {name=l66 lab=n2}
C {devices/lab_pin.sym} 20 470 0 1 {name=l67 lab=t4}
C {devices/lab_pin.sym} 20 440 0 1 {name=l68 lab=vdda}
T {trim varactor bit 4, nfin=16: binary weight of the unit step} -40 490 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 260 440 0 0 {name=N18 model=pmos_rvt nfin=32 l=21n}
C {devices/lab_pin.sym} 280 410 0 1 {name=l69 lab=t5}
C {devices/lab_pin.sym} 240 440 0 0 {name=l70 lab=n2}
C {devices/lab_pin.sym} 280 470 0 1 {name=l71 lab=t5}
C {devices/lab_pin.sym} 280 440 0 1 {name=l72 lab=vdda}
T {trim varactor bit 5, nfin=32: binary weight of the unit step} 220 490 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 520 440 0 0 {name=N19 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 540 410 0 1 {name=l73 lab=out}
C {devices/lab_pin.sym} 500 440 0 0 {name=l74 lab=n4}
C {devices/lab_pin.sym} 540 470 0 1 {name=l75 lab=vdda}
C {devices/lab_pin.sym} 540 440 0 1 {name=l76 lab=vdda}
T {output buffer, nfin=2: drives arbiter, counter and wire} 480 490 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 780 440 0 0 {name=N20 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 800 410 0 1 {name=l77 lab=out}
C {devices/lab_pin.sym} 760 440 0 0 {name=l78 lab=n4}
C {devices/lab_pin.sym} 800 470 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 800 440 0 1 {name=l80 lab=vss}
T {output buffer, nfin=2: drives arbiter, counter and wire} 740 490 0 0 0.12 0.12 {}
C {asap7/wire.sym} -300 1060 0 0 {name=Cw1}
C {devices/lab_pin.sym} -300 1060 0 1 {name=l81 lab=n0}
C {asap7/wire.sym} -260 1060 0 0 {name=Cw2}
C {devices/lab_pin.sym} -260 1060 0 1 {name=l82 lab=nx}
C {asap7/wire.sym} -220 1060 0 0 {name=Cw3}
C {devices/lab_pin.sym} -220 1060 0 1 {name=l83 lab=n1}
C {asap7/wire.sym} -180 1060 0 0 {name=Cw4}
C {devices/lab_pin.sym} -180 1060 0 1 {name=l84 lab=n2}
C {asap7/wire.sym} -140 1060 0 0 {name=Cw5}
C {devices/lab_pin.sym} -140 1060 0 1 {name=l85 lab=n3}
C {asap7/wire.sym} -100 1060 0 0 {name=Cw6}
C {devices/lab_pin.sym} -100 1060 0 1 {name=l86 lab=n4}
C {asap7/wire.sym} -60 1060 0 0 {name=Cw7}
C {devices/lab_pin.sym} -60 1060 0 1 {name=l87 lab=out}
