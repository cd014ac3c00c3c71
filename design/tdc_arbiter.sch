v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -580 0 0 {name=p1001 lab=vdda}
C {devices/iopin.sym} -400 -560 0 0 {name=p1002 lab=vss}
C {devices/ipin.sym} -400 -540 0 0 {name=p1003 lab=a}
C {devices/ipin.sym} -400 -520 0 0 {name=p1004 lab=b}
C {devices/ipin.sym} -400 -500 0 0 {name=p1005 lab=rst}
C {devices/opin.sym} -400 -480 0 0 {name=p1006 lab=done}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=a1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vdda}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {ring A isolation, nfin=1: small load on the ring output} -40 50 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 260 0 0 0 {name=N2 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=a1}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {ring A isolation, nfin=1: small load on the ring output} 220 50 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 520 0 0 0 {name=N3 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 lab=ck}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=a1}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 lab=vdda}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=vdda}
T {clock buffer, nfin=2: drives 4 flop clock gates} 480 50 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 780 0 0 0 {name=N4 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=ck}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=a1}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {clock buffer, nfin=2: drives 4 flop clock gates} 740 50 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1040 0 0 0 {name=N5 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l17 lab=b1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=b}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l19 lab=vdda}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdda}
T {ring B isolation, nfin=1: small load, matches the clock path} 1000 50 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1300 0 0 0 {name=N6 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 lab=b1}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=b}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
T {ring B isolation, nfin=1: small load, matches the clock path} 1260 50 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1560 0 0 0 {name=N7 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l25 lab=bm}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l26 lab=b1}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l27 lab=vdda}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l28 lab=vdda}
T {data NOR, pmos nfin=2 in series: bd is b cut to a pulse of the delay bdl} 1520 50 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1820 0 0 0 {name=N8 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 1840 -30 0 1 {name=l29 lab=bd}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l30 lab=b1}
C {devices/lab_pin.sym} 1840 30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l32 lab=vss}
T {data NOR n, nfin=2: same falling edge as the clock path} 1780 50 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 0 220 0 0 {name=N9 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 190 0 1 {name=l33 lab=ffx1}
C {devices/lab_pin.sym} -20 220 0 0 {name=l34 lab=bd}
C {devices/lab_pin.sym} 20 250 0 1 {name=l35 lab=vdda}
C {devices/lab_pin.sym} 20 220 0 1 {name=l36 lab=vdda}
T {ff: input p, nfin=1 min load} -40 270 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 260 220 0 0 {name=N10 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 280 190 0 1 {name=l37 lab=ffn1}
C {devices/lab_pin.sym} 240 220 0 0 {name=l38 lab=ck}
C {devices/lab_pin.sym} 280 250 0 1 {name=l39 lab=ffx1}
C {devices/lab_pin.sym} 280 220 0 1 {name=l40 lab=vdda}
T {ff: clocked p, nfin=1 min size: clock load on a slow edge} 220 270 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 520 220 0 0 {name=N11 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 540 190 0 1 {name=l41 lab=ffn1}
C {devices/lab_pin.sym} 500 220 0 0 {name=l42 lab=bd}
C {devices/lab_pin.sym} 540 250 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 540 220 0 1 {name=l44 lab=vss}
T {ff: input n, nfin=1 min load} 480 270 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 780 220 0 0 {name=N12 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 800 190 0 1 {name=l45 lab=ffn2}
C {devices/lab_pin.sym} 760 220 0 0 {name=l46 lab=ck}
C {devices/lab_pin.sym} 800 250 0 1 {name=l47 lab=vdda}
C {devices/lab_pin.sym} 800 220 0 1 {name=l48 lab=vdda}
T {ff: precharge, nfin=1 one gate load} 740 270 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1040 220 0 0 {name=N13 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l49 lab=ffn2}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l50 lab=ffn1}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l51 lab=ffx2}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l52 lab=vss}
T {ff: evaluate, nfin=1 one gate load} 1000 270 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1300 220 0 0 {name=N14 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1320 190 0 1 {name=l53 lab=ffx2}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l54 lab=ck}
C {devices/lab_pin.sym} 1320 250 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1320 220 0 1 {name=l56 lab=vss}
T {ff: foot, nfin=1 one gate load} 1260 270 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1560 220 0 0 {name=N15 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1580 190 0 1 {name=l57 lab=hit_n}
C {devices/lab_pin.sym} 1540 220 0 0 {name=l58 lab=ffn2}
C {devices/lab_pin.sym} 1580 250 0 1 {name=l59 lab=vdda}
C {devices/lab_pin.sym} 1580 220 0 1 {name=l60 lab=vdda}
T {ff: output p, nfin=1 drives 2 gates} 1520 270 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1820 220 0 0 {name=N16 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1840 190 0 1 {name=l61 lab=hit_n}
C {devices/lab_pin.sym} 1800 220 0 0 {name=l62 lab=ck}
C {devices/lab_pin.sym} 1840 250 0 1 {name=l63 lab=ffx3}
C {devices/lab_pin.sym} 1840 220 0 1 {name=l64 lab=vss}
T {ff: output clocked n, nfin=1 drives 2 gates} 1780 270 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 0 440 0 0 {name=N17 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 410 0 1 {name=l65 lab=ffx3}
C {devices/lab_pin.sym} -20 440 0 0 {name=l66 lab=ffn2}
C {devices/lab_pin.sym} 20 470 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 440 0 1 {name=l68 lab=vss}
T {ff: output n, nfin=1 drives 2 gates} -40 490 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 260 440 0 0 {name=N18 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 280 410 0 1 {name=l69 lab=done}
C {devices/lab_pin.sym} 240 440 0 0 {name=l70 lab=hit_n}
C {devices/lab_pin.sym} 280 470 0 1 {name=l71 lab=vdda}
C {devices/lab_pin.sym} 280 440 0 1 {name=l72 lab=vdda}
T {output, nfin=2: drives the count gate and the logic} 220 490 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 520 440 0 0 {name=N19 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 540 410 0 1 {name=l73 lab=done}
C {devices/lab_pin.sym} 500 440 0 0 {name=l74 lab=hit_n}
C {devices/lab_pin.sym} 540 470 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 540 440 0 1 {name=l76 lab=vss}
T {output, nfin=2: drives the count gate and the logic} 480 490 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 780 440 0 0 {name=N20 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 800 410 0 1 {name=l77 lab=rst_n}
C {devices/lab_pin.sym} 760 440 0 0 {name=l78 lab=rst}
C {devices/lab_pin.sym} 800 470 0 1 {name=l79 lab=vdda}
C {devices/lab_pin.sym} 800 440 0 1 {name=l80 lab=vdda}
T {reset inverter, nfin=1: static signal} 740 490 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1040 440 0 0 {name=N21 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1060 410 0 1 {name=l81 lab=rst_n}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l82 lab=rst}
C {devices/lab_pin.sym} 1060 470 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1060 440 0 1 {name=l84 lab=vss}
T {reset inverter, nfin=1: static signal} 1000 490 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1300 440 0 0 {name=N22 model=pmos_rvt nfin=4 l=21n}
C {devices/lab_pin.sym} 1320 410 0 1 {name=l85 lab=hit_n}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l86 lab=rst_n}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l87 lab=vdda}
C {devices/lab_pin.sym} 1320 440 0 1 {name=l88 lab=vdda}
T {reset pull-up, nfin=4: overpowers the keeper until done falls} 1260 490 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1560 440 0 0 {name=N23 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 1580 410 0 1 {name=l89 lab=hit_n}
C {devices/lab_pin.sym} 1540 440 0 0 {name=l90 lab=done}
C {devices/lab_pin.sym} 1580 470 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1580 440 0 1 {name=l92 lab=vss}
T {hold keeper, nfin=2: latches done against the flop output p (nfin=1)} 1520 490 0 0 0.12 0.12 {}
C {asap7/wire.sym} -300 1060 0 0 {name=Cw1}
C {devices/lab_pin.sym} -300 1060 0 1 {name=l93 lab=a1}
C {asap7/wire.sym} -260 1060 0 0 {name=Cw2}
C {devices/lab_pin.sym} -260 1060 0 1 {name=l94 lab=ck}
C {asap7/wire.sym} -220 1060 0 0 {name=Cw3}
C {devices/lab_pin.sym} -220 1060 0 1 {name=l95 lab=b1}
C {asap7/wire.sym} -180 1060 0 0 {name=Cw4}
C {devices/lab_pin.sym} -180 1060 0 1 {name=l96 lab=bd}
C {asap7/wire.sym} -140 1060 0 0 {name=Cw5}
C {devices/lab_pin.sym} -140 1060 0 1 {name=l97 lab=ffx1}
C {asap7/wire.sym} -100 1060 0 0 {name=Cw6}
C {devices/lab_pin.sym} -100 1060 0 1 {name=l98 lab=ffn1}
C {asap7/wire.sym} -60 1060 0 0 {name=Cw7}
C {devices/lab_pin.sym} -60 1060 0 1 {name=l99 lab=ffn2}
C {asap7/wire.sym} -20 1060 0 0 {name=Cw8}
C {devices/lab_pin.sym} -20 1060 0 1 {name=l100 lab=ffx2}
C {asap7/wire.sym} 20 1060 0 0 {name=Cw9}
C {devices/lab_pin.sym} 20 1060 0 1 {name=l101 lab=ffx3}
C {asap7/wire.sym} 60 1060 0 0 {name=Cw10}
C {devices/lab_pin.sym} 60 1060 0 1 {name=l102 lab=hit_n}
C {asap7/wire.sym} -300 1120 0 0 {name=Cw11}
C {devices/lab_pin.sym} -300 1120 0 1 {name=l103 lab=done}
C {asap7/wire.sym} -260 1120 0 0 {name=Cw12}
C {devices/lab_pin.sym} -260 1120 0 1 {name=l104 lab=rst_n}
C {asap7/pfet.sym} 0 700 0 0 {name=N24 model=pmos_rvt nfin=1 l=80n}
C {devices/lab_pin.sym} 20 670 0 1 {name=l200 lab=bx1}
C {devices/lab_pin.sym} -20 700 0 0 {name=l201 lab=b1}
C {devices/lab_pin.sym} 20 730 0 1 {name=l202 lab=vdda}
C {devices/lab_pin.sym} 20 700 0 1 {name=l203 lab=vdda}
T {pulse delay, l=80n: about 20 ps a stage, pulse far wider than the LSB} -40 750 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 260 700 0 0 {name=N25 model=nmos_rvt nfin=1 l=80n}
C {devices/lab_pin.sym} 280 670 0 1 {name=l204 lab=bx1}
C {devices/lab_pin.sym} 240 700 0 0 {name=l205 lab=b1}
C {devices/lab_pin.sym} 280 730 0 1 {name=l206 lab=vss}
C {devices/lab_pin.sym} 280 700 0 1 {name=l207 lab=vss}
T {pulse delay, l=80n: about 20 ps a stage} 220 750 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 520 700 0 0 {name=N26 model=pmos_rvt nfin=1 l=80n}
C {devices/lab_pin.sym} 540 670 0 1 {name=l208 lab=bx2}
C {devices/lab_pin.sym} 500 700 0 0 {name=l209 lab=bx1}
C {devices/lab_pin.sym} 540 730 0 1 {name=l210 lab=vdda}
C {devices/lab_pin.sym} 540 700 0 1 {name=l211 lab=vdda}
T {pulse delay, l=80n} 480 750 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 780 700 0 0 {name=N27 model=nmos_rvt nfin=1 l=80n}
C {devices/lab_pin.sym} 800 670 0 1 {name=l212 lab=bx2}
C {devices/lab_pin.sym} 760 700 0 0 {name=l213 lab=bx1}
C {devices/lab_pin.sym} 800 730 0 1 {name=l214 lab=vss}
C {devices/lab_pin.sym} 800 700 0 1 {name=l215 lab=vss}
T {pulse delay, l=80n} 740 750 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1040 700 0 0 {name=N28 model=pmos_rvt nfin=1 l=80n}
C {devices/lab_pin.sym} 1060 670 0 1 {name=l216 lab=bdl}
C {devices/lab_pin.sym} 1020 700 0 0 {name=l217 lab=bx2}
C {devices/lab_pin.sym} 1060 730 0 1 {name=l218 lab=vdda}
C {devices/lab_pin.sym} 1060 700 0 1 {name=l219 lab=vdda}
T {pulse delay, l=80n: bdl is b delayed} 1000 750 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1300 700 0 0 {name=N29 model=nmos_rvt nfin=1 l=80n}
C {devices/lab_pin.sym} 1320 670 0 1 {name=l220 lab=bdl}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l221 lab=bx2}
C {devices/lab_pin.sym} 1320 730 0 1 {name=l222 lab=vss}
C {devices/lab_pin.sym} 1320 700 0 1 {name=l223 lab=vss}
T {pulse delay, l=80n: bdl is b delayed} 1260 750 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1560 700 0 0 {name=N30 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 1580 670 0 1 {name=l224 lab=bd}
C {devices/lab_pin.sym} 1540 700 0 0 {name=l225 lab=bdl}
C {devices/lab_pin.sym} 1580 730 0 1 {name=l226 lab=bm}
C {devices/lab_pin.sym} 1580 700 0 1 {name=l227 lab=vdda}
T {data NOR p, series with N7: ends the pulse when bdl rises} 1520 750 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1820 700 0 0 {name=N31 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 1840 670 0 1 {name=l228 lab=bd}
C {devices/lab_pin.sym} 1800 700 0 0 {name=l229 lab=bdl}
C {devices/lab_pin.sym} 1840 730 0 1 {name=l230 lab=vss}
C {devices/lab_pin.sym} 1840 700 0 1 {name=l231 lab=vss}
T {data NOR n: ends the pulse when bdl rises} 1780 750 0 0 0.12 0.12 {}
C {asap7/wire.sym} 100 1120 0 0 {name=Cw13}
C {devices/lab_pin.sym} 100 1120 0 1 {name=l232 lab=bm}
C {asap7/wire.sym} 140 1120 0 0 {name=Cw14}
C {devices/lab_pin.sym} 140 1120 0 1 {name=l233 lab=bx1}
C {asap7/wire.sym} 180 1120 0 0 {name=Cw15}
C {devices/lab_pin.sym} 180 1120 0 1 {name=l234 lab=bx2}
C {asap7/wire.sym} 220 1120 0 0 {name=Cw16}
C {devices/lab_pin.sym} 220 1120 0 1 {name=l235 lab=bdl}
