v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 40 0 0 {name=p3 lab=band4}
C {devices/ipin.sym} -400 60 0 0 {name=p4 lab=band3}
C {devices/ipin.sym} -400 80 0 0 {name=p5 lab=band2}
C {devices/ipin.sym} -400 100 0 0 {name=p6 lab=band1}
C {devices/ipin.sym} -400 120 0 0 {name=p7 lab=band0}
C {devices/ipin.sym} -400 140 0 0 {name=p8 lab=fine7}
C {devices/ipin.sym} -400 160 0 0 {name=p9 lab=fine6}
C {devices/ipin.sym} -400 180 0 0 {name=p10 lab=fine5}
C {devices/ipin.sym} -400 200 0 0 {name=p11 lab=fine4}
C {devices/ipin.sym} -400 220 0 0 {name=p12 lab=fine3}
C {devices/ipin.sym} -400 240 0 0 {name=p13 lab=fine2}
C {devices/ipin.sym} -400 260 0 0 {name=p14 lab=fine1}
C {devices/ipin.sym} -400 280 0 0 {name=p15 lab=fine0}
C {devices/opin.sym} -400 300 0 0 {name=p16 lab=ck_div}
C {devices/opin.sym} -400 320 0 0 {name=p17 lab=ck_out}
C {asap7/pfet.sym} 0 0 0 0 {name=N10 model=pmos_rvt nfin=48 l=21n}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=n1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=n3}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vp0}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {nfin=48 L=21n: ring pull-up, about 3x the top-band header so the bank sets the delay. At L=42n the ring alone took half the top-band period} -20 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 0 0 0 {name=N11 model=nmos_rvt nfin=48 l=21n}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 lab=n1}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=n3}
C {devices/lab_pin.sym} 720 30 0 1 {name=l7 lab=vn0}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 lab=vss}
T {nfin=48 L=21n: ring pull-down, about 3x the top-band footer so the bank sets the delay. At L=42n the ring alone took half the top-band period} 680 45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1400 0 0 0 {name=N12 model=pmos_rvt nfin=48 l=21n}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l9 lab=n2}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 lab=n1}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l11 lab=vp1}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l12 lab=vdda}
T {nfin=48 L=21n: ring pull-up, about 3x the top-band header so the bank sets the delay. At L=42n the ring alone took half the top-band period} 1380 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2100 0 0 0 {name=N13 model=nmos_rvt nfin=48 l=21n}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l13 lab=n2}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l14 lab=n1}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l15 lab=vn1}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l16 lab=vss}
T {nfin=48 L=21n: ring pull-down, about 3x the top-band footer so the bank sets the delay. At L=42n the ring alone took half the top-band period} 2080 45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2800 0 0 0 {name=N14 model=pmos_rvt nfin=48 l=21n}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l17 lab=n3}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l18 lab=n2}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l19 lab=vp2}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l20 lab=vdda}
T {nfin=48 L=21n: ring pull-up, about 3x the top-band header so the bank sets the delay. At L=42n the ring alone took half the top-band period} 2780 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3500 0 0 0 {name=N15 model=nmos_rvt nfin=48 l=21n}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l21 lab=n3}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l22 lab=n2}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l23 lab=vn2}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l24 lab=vss}
T {nfin=48 L=21n: ring pull-down, about 3x the top-band footer so the bank sets the delay. At L=42n the ring alone took half the top-band period} 3480 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 200 0 0 {name=N20 model=nmos_rvt nfin=7 l=96n}
C {devices/lab_pin.sym} 20 170 0 1 {name=l25 lab=vn0}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=vdda}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
T {nfin=7 L=96n: always-on footer, puts band 0 at 2.25 GHz at tt, 7x the LSB slice (12% first band step)} -20 245 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 200 0 0 {name=N21 model=nmos_rvt nfin=1 l=96n}
C {devices/lab_pin.sym} 720 170 0 1 {name=l29 lab=vn0}
C {devices/lab_pin.sym} 680 200 0 0 {name=l30 lab=band0}
C {devices/lab_pin.sym} 720 230 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 720 200 0 1 {name=l32 lab=vss}
T {nfin=1 L=96n: band bit 0 footer slice, binary weight of the 1-fin LSB} 680 245 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1400 200 0 0 {name=N22 model=nmos_rvt nfin=2 l=96n}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l33 lab=vn0}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l34 lab=band1}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l36 lab=vss}
T {nfin=2 L=96n: band bit 1 footer slice, binary weight of the 1-fin LSB} 1380 245 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2100 200 0 0 {name=N23 model=nmos_rvt nfin=4 l=96n}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l37 lab=vn0}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l38 lab=band2}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l40 lab=vss}
T {nfin=4 L=96n: band bit 2 footer slice, binary weight of the 1-fin LSB} 2080 245 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2800 200 0 0 {name=N24 model=nmos_rvt nfin=8 l=96n}
C {devices/lab_pin.sym} 2820 170 0 1 {name=l41 lab=vn0}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l42 lab=band3}
C {devices/lab_pin.sym} 2820 230 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 2820 200 0 1 {name=l44 lab=vss}
T {nfin=8 L=96n: band bit 3 footer slice, binary weight of the 1-fin LSB} 2780 245 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3500 200 0 0 {name=N25 model=nmos_rvt nfin=16 l=96n}
C {devices/lab_pin.sym} 3520 170 0 1 {name=l45 lab=vn0}
C {devices/lab_pin.sym} 3480 200 0 0 {name=l46 lab=band4}
C {devices/lab_pin.sym} 3520 230 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 3520 200 0 1 {name=l48 lab=vss}
T {nfin=16 L=96n: band bit 4 footer slice, binary weight of the 1-fin LSB} 3480 245 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 400 0 0 {name=N26 model=pmos_rvt nfin=7 l=96n}
C {devices/lab_pin.sym} 20 370 0 1 {name=l49 lab=vp0}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 20 430 0 1 {name=l51 lab=vdda}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 lab=vdda}
T {nfin=7 L=96n: always-on header, puts band 0 at 2.25 GHz at tt, 7x the LSB slice (12% first band step)} -20 445 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 400 0 0 {name=N27 model=pmos_rvt nfin=1 l=96n}
C {devices/lab_pin.sym} 720 370 0 1 {name=l53 lab=vp0}
C {devices/lab_pin.sym} 680 400 0 0 {name=l54 lab=bandb0}
C {devices/lab_pin.sym} 720 430 0 1 {name=l55 lab=vdda}
C {devices/lab_pin.sym} 720 400 0 1 {name=l56 lab=vdda}
T {nfin=1 L=96n: band bit 0 header slice, binary weight of the 1-fin LSB} 680 445 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1400 400 0 0 {name=N28 model=pmos_rvt nfin=2 l=96n}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l57 lab=vp0}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l58 lab=bandb1}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l59 lab=vdda}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l60 lab=vdda}
T {nfin=2 L=96n: band bit 1 header slice, binary weight of the 1-fin LSB} 1380 445 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 400 0 0 {name=N29 model=pmos_rvt nfin=4 l=96n}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l61 lab=vp0}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l62 lab=bandb2}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l63 lab=vdda}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l64 lab=vdda}
T {nfin=4 L=96n: band bit 2 header slice, binary weight of the 1-fin LSB} 2080 445 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2800 400 0 0 {name=N30 model=pmos_rvt nfin=8 l=96n}
C {devices/lab_pin.sym} 2820 370 0 1 {name=l65 lab=vp0}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l66 lab=bandb3}
C {devices/lab_pin.sym} 2820 430 0 1 {name=l67 lab=vdda}
C {devices/lab_pin.sym} 2820 400 0 1 {name=l68 lab=vdda}
T {nfin=8 L=96n: band bit 3 header slice, binary weight of the 1-fin LSB} 2780 445 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3500 400 0 0 {name=N31 model=pmos_rvt nfin=16 l=96n}
C {devices/lab_pin.sym} 3520 370 0 1 {name=l69 lab=vp0}
C {devices/lab_pin.sym} 3480 400 0 0 {name=l70 lab=bandb4}
C {devices/lab_pin.sym} 3520 430 0 1 {name=l71 lab=vdda}
C {devices/lab_pin.sym} 3520 400 0 1 {name=l72 lab=vdda}
T {nfin=16 L=96n: band bit 4 header slice, binary weight of the 1-fin LSB} 3480 445 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 600 0 0 {name=N32 model=nmos_rvt nfin=7 l=96n}
C {devices/lab_pin.sym} 20 570 0 1 {name=l73 lab=vn1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 lab=vdda}
C {devices/lab_pin.sym} 20 630 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l76 lab=vss}
T {nfin=7 L=96n: always-on footer, puts band 0 at 2.25 GHz at tt, 7x the LSB slice (12% first band step)} -20 645 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 600 0 0 {name=N33 model=nmos_rvt nfin=1 l=96n}
C {devices/lab_pin.sym} 720 570 0 1 {name=l77 lab=vn1}
C {devices/lab_pin.sym} 680 600 0 0 {name=l78 lab=band0}
C {devices/lab_pin.sym} 720 630 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 720 600 0 1 {name=l80 lab=vss}
T {nfin=1 L=96n: band bit 0 footer slice, binary weight of the 1-fin LSB} 680 645 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1400 600 0 0 {name=N34 model=nmos_rvt nfin=2 l=96n}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l81 lab=vn1}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l82 lab=band1}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l84 lab=vss}
T {nfin=2 L=96n: band bit 1 footer slice, binary weight of the 1-fin LSB} 1380 645 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2100 600 0 0 {name=N35 model=nmos_rvt nfin=4 l=96n}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l85 lab=vn1}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l86 lab=band2}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l88 lab=vss}
T {nfin=4 L=96n: band bit 2 footer slice, binary weight of the 1-fin LSB} 2080 645 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2800 600 0 0 {name=N36 model=nmos_rvt nfin=8 l=96n}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l89 lab=vn1}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l90 lab=band3}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2820 600 0 1 {name=l92 lab=vss}
T {nfin=8 L=96n: band bit 3 footer slice, binary weight of the 1-fin LSB} 2780 645 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3500 600 0 0 {name=N37 model=nmos_rvt nfin=16 l=96n}
C {devices/lab_pin.sym} 3520 570 0 1 {name=l93 lab=vn1}
C {devices/lab_pin.sym} 3480 600 0 0 {name=l94 lab=band4}
C {devices/lab_pin.sym} 3520 630 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 3520 600 0 1 {name=l96 lab=vss}
T {nfin=16 L=96n: band bit 4 footer slice, binary weight of the 1-fin LSB} 3480 645 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 800 0 0 {name=N38 model=pmos_rvt nfin=7 l=96n}
C {devices/lab_pin.sym} 20 770 0 1 {name=l97 lab=vp1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 20 830 0 1 {name=l99 lab=vdda}
C {devices/lab_pin.sym} 20 800 0 1 {name=l100 lab=vdda}
T {nfin=7 L=96n: always-on header, puts band 0 at 2.25 GHz at tt, 7x the LSB slice (12% first band step)} -20 845 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 800 0 0 {name=N39 model=pmos_rvt nfin=1 l=96n}
C {devices/lab_pin.sym} 720 770 0 1 {name=l101 lab=vp1}
C {devices/lab_pin.sym} 680 800 0 0 {name=l102 lab=bandb0}
C {devices/lab_pin.sym} 720 830 0 1 {name=l103 lab=vdda}
C {devices/lab_pin.sym} 720 800 0 1 {name=l104 lab=vdda}
T {nfin=1 L=96n: band bit 0 header slice, binary weight of the 1-fin LSB} 680 845 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1400 800 0 0 {name=N40 model=pmos_rvt nfin=2 l=96n}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l105 lab=vp1}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l106 lab=bandb1}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l107 lab=vdda}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l108 lab=vdda}
T {nfin=2 L=96n: band bit 1 header slice, binary weight of the 1-fin LSB} 1380 845 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 800 0 0 {name=N41 model=pmos_rvt nfin=4 l=96n}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l109 lab=vp1}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l110 lab=bandb2}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l111 lab=vdda}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l112 lab=vdda}
T {nfin=4 L=96n: band bit 2 header slice, binary weight of the 1-fin LSB} 2080 845 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2800 800 0 0 {name=N42 model=pmos_rvt nfin=8 l=96n}
C {devices/lab_pin.sym} 2820 770 0 1 {name=l113 lab=vp1}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l114 lab=bandb3}
C {devices/lab_pin.sym} 2820 830 0 1 {name=l115 lab=vdda}
C {devices/lab_pin.sym} 2820 800 0 1 {name=l116 lab=vdda}
T {nfin=8 L=96n: band bit 3 header slice, binary weight of the 1-fin LSB} 2780 845 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3500 800 0 0 {name=N43 model=pmos_rvt nfin=16 l=96n}
C {devices/lab_pin.sym} 3520 770 0 1 {name=l117 lab=vp1}
C {devices/lab_pin.sym} 3480 800 0 0 {name=l118 lab=bandb4}
C {devices/lab_pin.sym} 3520 830 0 1 {name=l119 lab=vdda}
C {devices/lab_pin.sym} 3520 800 0 1 {name=l120 lab=vdda}
T {nfin=16 L=96n: band bit 4 header slice, binary weight of the 1-fin LSB} 3480 845 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1000 0 0 {name=N44 model=nmos_rvt nfin=7 l=96n}
C {devices/lab_pin.sym} 20 970 0 1 {name=l121 lab=vn2}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l122 lab=vdda}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l124 lab=vss}
T {nfin=7 L=96n: always-on footer, puts band 0 at 2.25 GHz at tt, 7x the LSB slice (12% first band step)} -20 1045 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 1000 0 0 {name=N45 model=nmos_rvt nfin=1 l=96n}
C {devices/lab_pin.sym} 720 970 0 1 {name=l125 lab=vn2}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l126 lab=band0}
C {devices/lab_pin.sym} 720 1030 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 720 1000 0 1 {name=l128 lab=vss}
T {nfin=1 L=96n: band bit 0 footer slice, binary weight of the 1-fin LSB} 680 1045 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1400 1000 0 0 {name=N46 model=nmos_rvt nfin=2 l=96n}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l129 lab=vn2}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l130 lab=band1}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l132 lab=vss}
T {nfin=2 L=96n: band bit 1 footer slice, binary weight of the 1-fin LSB} 1380 1045 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2100 1000 0 0 {name=N47 model=nmos_rvt nfin=4 l=96n}
C {devices/lab_pin.sym} 2120 970 0 1 {name=l133 lab=vn2}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l134 lab=band2}
C {devices/lab_pin.sym} 2120 1030 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 2120 1000 0 1 {name=l136 lab=vss}
T {nfin=4 L=96n: band bit 2 footer slice, binary weight of the 1-fin LSB} 2080 1045 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2800 1000 0 0 {name=N48 model=nmos_rvt nfin=8 l=96n}
C {devices/lab_pin.sym} 2820 970 0 1 {name=l137 lab=vn2}
C {devices/lab_pin.sym} 2780 1000 0 0 {name=l138 lab=band3}
C {devices/lab_pin.sym} 2820 1030 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 2820 1000 0 1 {name=l140 lab=vss}
T {nfin=8 L=96n: band bit 3 footer slice, binary weight of the 1-fin LSB} 2780 1045 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3500 1000 0 0 {name=N49 model=nmos_rvt nfin=16 l=96n}
C {devices/lab_pin.sym} 3520 970 0 1 {name=l141 lab=vn2}
C {devices/lab_pin.sym} 3480 1000 0 0 {name=l142 lab=band4}
C {devices/lab_pin.sym} 3520 1030 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 3520 1000 0 1 {name=l144 lab=vss}
T {nfin=16 L=96n: band bit 4 footer slice, binary weight of the 1-fin LSB} 3480 1045 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1200 0 0 {name=N50 model=pmos_rvt nfin=7 l=96n}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l145 lab=vp2}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l147 lab=vdda}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l148 lab=vdda}
T {nfin=7 L=96n: always-on header, puts band 0 at 2.25 GHz at tt, 7x the LSB slice (12% first band step)} -20 1245 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 1200 0 0 {name=N51 model=pmos_rvt nfin=1 l=96n}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l149 lab=vp2}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l150 lab=bandb0}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l151 lab=vdda}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l152 lab=vdda}
T {nfin=1 L=96n: band bit 0 header slice, binary weight of the 1-fin LSB} 680 1245 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1400 1200 0 0 {name=N52 model=pmos_rvt nfin=2 l=96n}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l153 lab=vp2}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l154 lab=bandb1}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l155 lab=vdda}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l156 lab=vdda}
T {nfin=2 L=96n: band bit 1 header slice, binary weight of the 1-fin LSB} 1380 1245 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 1200 0 0 {name=N53 model=pmos_rvt nfin=4 l=96n}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l157 lab=vp2}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l158 lab=bandb2}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l159 lab=vdda}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l160 lab=vdda}
T {nfin=4 L=96n: band bit 2 header slice, binary weight of the 1-fin LSB} 2080 1245 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2800 1200 0 0 {name=N54 model=pmos_rvt nfin=8 l=96n}
C {devices/lab_pin.sym} 2820 1170 0 1 {name=l161 lab=vp2}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l162 lab=bandb3}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=l163 lab=vdda}
C {devices/lab_pin.sym} 2820 1200 0 1 {name=l164 lab=vdda}
T {nfin=8 L=96n: band bit 3 header slice, binary weight of the 1-fin LSB} 2780 1245 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3500 1200 0 0 {name=N55 model=pmos_rvt nfin=16 l=96n}
C {devices/lab_pin.sym} 3520 1170 0 1 {name=l165 lab=vp2}
C {devices/lab_pin.sym} 3480 1200 0 0 {name=l166 lab=bandb4}
C {devices/lab_pin.sym} 3520 1230 0 1 {name=l167 lab=vdda}
C {devices/lab_pin.sym} 3520 1200 0 1 {name=l168 lab=vdda}
T {nfin=16 L=96n: band bit 4 header slice, binary weight of the 1-fin LSB} 3480 1245 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1400 0 0 {name=N56 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l169 lab=bandb0}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l170 lab=n1}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l171 lab=bandb0}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l172 lab=vdda}
T {nfin=1 L=21n: band bit 0 MOS capacitor, channel off when the bit is 1, so node C falls as drive rises} -20 1445 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 1400 0 0 {name=N57 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 720 1370 0 1 {name=l173 lab=bandb0}
C {devices/lab_pin.sym} 680 1400 0 0 {name=l174 lab=n2}
C {devices/lab_pin.sym} 720 1430 0 1 {name=l175 lab=bandb0}
C {devices/lab_pin.sym} 720 1400 0 1 {name=l176 lab=vdda}
T {nfin=1 L=21n: band bit 0 MOS capacitor, channel off when the bit is 1, so node C falls as drive rises} 680 1445 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1400 1400 0 0 {name=N58 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1420 1370 0 1 {name=l177 lab=bandb0}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l178 lab=n3}
C {devices/lab_pin.sym} 1420 1430 0 1 {name=l179 lab=bandb0}
C {devices/lab_pin.sym} 1420 1400 0 1 {name=l180 lab=vdda}
T {nfin=1 L=21n: band bit 0 MOS capacitor, channel off when the bit is 1, so node C falls as drive rises} 1380 1445 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 1400 0 0 {name=N59 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 2120 1370 0 1 {name=l181 lab=bandb1}
C {devices/lab_pin.sym} 2080 1400 0 0 {name=l182 lab=n1}
C {devices/lab_pin.sym} 2120 1430 0 1 {name=l183 lab=bandb1}
C {devices/lab_pin.sym} 2120 1400 0 1 {name=l184 lab=vdda}
T {nfin=2 L=21n: band bit 1 MOS capacitor, channel off when the bit is 1, so node C falls as drive rises} 2080 1445 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2800 1400 0 0 {name=N60 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 2820 1370 0 1 {name=l185 lab=bandb1}
C {devices/lab_pin.sym} 2780 1400 0 0 {name=l186 lab=n2}
C {devices/lab_pin.sym} 2820 1430 0 1 {name=l187 lab=bandb1}
C {devices/lab_pin.sym} 2820 1400 0 1 {name=l188 lab=vdda}
T {nfin=2 L=21n: band bit 1 MOS capacitor, channel off when the bit is 1, so node C falls as drive rises} 2780 1445 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3500 1400 0 0 {name=N61 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 3520 1370 0 1 {name=l189 lab=bandb1}
C {devices/lab_pin.sym} 3480 1400 0 0 {name=l190 lab=n3}
C {devices/lab_pin.sym} 3520 1430 0 1 {name=l191 lab=bandb1}
C {devices/lab_pin.sym} 3520 1400 0 1 {name=l192 lab=vdda}
T {nfin=2 L=21n: band bit 1 MOS capacitor, channel off when the bit is 1, so node C falls as drive rises} 3480 1445 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1600 0 0 {name=N62 model=pmos_rvt nfin=4 l=21n}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l193 lab=bandb2}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l194 lab=n1}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l195 lab=bandb2}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l196 lab=vdda}
T {nfin=4 L=21n: band bit 2 MOS capacitor, channel off when the bit is 1, so node C falls as drive rises} -20 1645 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 1600 0 0 {name=N63 model=pmos_rvt nfin=4 l=21n}
C {devices/lab_pin.sym} 720 1570 0 1 {name=l197 lab=bandb2}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l198 lab=n2}
C {devices/lab_pin.sym} 720 1630 0 1 {name=l199 lab=bandb2}
C {devices/lab_pin.sym} 720 1600 0 1 {name=l200 lab=vdda}
T {nfin=4 L=21n: band bit 2 MOS capacitor, channel off when the bit is 1, so node C falls as drive rises} 680 1645 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1400 1600 0 0 {name=N64 model=pmos_rvt nfin=4 l=21n}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=l201 lab=bandb2}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l202 lab=n3}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=l203 lab=bandb2}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=l204 lab=vdda}
T {nfin=4 L=21n: band bit 2 MOS capacitor, channel off when the bit is 1, so node C falls as drive rises} 1380 1645 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 1600 0 0 {name=N65 model=pmos_rvt nfin=8 l=21n}
C {devices/lab_pin.sym} 2120 1570 0 1 {name=l205 lab=bandb3}
C {devices/lab_pin.sym} 2080 1600 0 0 {name=l206 lab=n1}
C {devices/lab_pin.sym} 2120 1630 0 1 {name=l207 lab=bandb3}
C {devices/lab_pin.sym} 2120 1600 0 1 {name=l208 lab=vdda}
T {nfin=8 L=21n: band bit 3 MOS capacitor, channel off when the bit is 1, so node C falls as drive rises} 2080 1645 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2800 1600 0 0 {name=N66 model=pmos_rvt nfin=8 l=21n}
C {devices/lab_pin.sym} 2820 1570 0 1 {name=l209 lab=bandb3}
C {devices/lab_pin.sym} 2780 1600 0 0 {name=l210 lab=n2}
C {devices/lab_pin.sym} 2820 1630 0 1 {name=l211 lab=bandb3}
C {devices/lab_pin.sym} 2820 1600 0 1 {name=l212 lab=vdda}
T {nfin=8 L=21n: band bit 3 MOS capacitor, channel off when the bit is 1, so node C falls as drive rises} 2780 1645 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3500 1600 0 0 {name=N67 model=pmos_rvt nfin=8 l=21n}
C {devices/lab_pin.sym} 3520 1570 0 1 {name=l213 lab=bandb3}
C {devices/lab_pin.sym} 3480 1600 0 0 {name=l214 lab=n3}
C {devices/lab_pin.sym} 3520 1630 0 1 {name=l215 lab=bandb3}
C {devices/lab_pin.sym} 3520 1600 0 1 {name=l216 lab=vdda}
T {nfin=8 L=21n: band bit 3 MOS capacitor, channel off when the bit is 1, so node C falls as drive rises} 3480 1645 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1800 0 0 {name=N68 model=pmos_rvt nfin=16 l=21n}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l217 lab=bandb4}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l218 lab=n1}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l219 lab=bandb4}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l220 lab=vdda}
T {nfin=16 L=21n: band bit 4 MOS capacitor, channel off when the bit is 1, so node C falls as drive rises} -20 1845 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 1800 0 0 {name=N69 model=pmos_rvt nfin=16 l=21n}
C {devices/lab_pin.sym} 720 1770 0 1 {name=l221 lab=bandb4}
C {devices/lab_pin.sym} 680 1800 0 0 {name=l222 lab=n2}
C {devices/lab_pin.sym} 720 1830 0 1 {name=l223 lab=bandb4}
C {devices/lab_pin.sym} 720 1800 0 1 {name=l224 lab=vdda}
T {nfin=16 L=21n: band bit 4 MOS capacitor, channel off when the bit is 1, so node C falls as drive rises} 680 1845 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1400 1800 0 0 {name=N70 model=pmos_rvt nfin=16 l=21n}
C {devices/lab_pin.sym} 1420 1770 0 1 {name=l225 lab=bandb4}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l226 lab=n3}
C {devices/lab_pin.sym} 1420 1830 0 1 {name=l227 lab=bandb4}
C {devices/lab_pin.sym} 1420 1800 0 1 {name=l228 lab=vdda}
T {nfin=16 L=21n: band bit 4 MOS capacitor, channel off when the bit is 1, so node C falls as drive rises} 1380 1845 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 1800 0 0 {name=N71 model=pmos_rvt nfin=1 l=36n}
C {devices/lab_pin.sym} 2120 1770 0 1 {name=l229 lab=fineb0}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=l230 lab=n2}
C {devices/lab_pin.sym} 2120 1830 0 1 {name=l231 lab=fineb0}
C {devices/lab_pin.sym} 2120 1800 0 1 {name=l232 lab=vdda}
T {nfin=1 L=36n: fine bit 0 MOS capacitor on n2, binary weight, the whole bank spans 17 to 21% of f. Bit 1 turns the channel off} 2080 1845 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2800 1800 0 0 {name=N72 model=pmos_rvt nfin=2 l=36n}
C {devices/lab_pin.sym} 2820 1770 0 1 {name=l233 lab=fineb1}
C {devices/lab_pin.sym} 2780 1800 0 0 {name=l234 lab=n2}
C {devices/lab_pin.sym} 2820 1830 0 1 {name=l235 lab=fineb1}
C {devices/lab_pin.sym} 2820 1800 0 1 {name=l236 lab=vdda}
T {nfin=2 L=36n: fine bit 1 MOS capacitor on n2, binary weight, the whole bank spans 17 to 21% of f. Bit 1 turns the channel off} 2780 1845 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3500 1800 0 0 {name=N73 model=pmos_rvt nfin=4 l=36n}
C {devices/lab_pin.sym} 3520 1770 0 1 {name=l237 lab=fineb2}
C {devices/lab_pin.sym} 3480 1800 0 0 {name=l238 lab=n2}
C {devices/lab_pin.sym} 3520 1830 0 1 {name=l239 lab=fineb2}
C {devices/lab_pin.sym} 3520 1800 0 1 {name=l240 lab=vdda}
T {nfin=4 L=36n: fine bit 2 MOS capacitor on n2, binary weight, the whole bank spans 17 to 21% of f. Bit 1 turns the channel off} 3480 1845 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 2000 0 0 {name=N74 model=pmos_rvt nfin=8 l=36n}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l241 lab=fineb3}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l242 lab=n2}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l243 lab=fineb3}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l244 lab=vdda}
T {nfin=8 L=36n: fine bit 3 MOS capacitor on n2, binary weight, the whole bank spans 17 to 21% of f. Bit 1 turns the channel off} -20 2045 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 2000 0 0 {name=N75 model=pmos_rvt nfin=16 l=36n}
C {devices/lab_pin.sym} 720 1970 0 1 {name=l245 lab=fineb4}
C {devices/lab_pin.sym} 680 2000 0 0 {name=l246 lab=n2}
C {devices/lab_pin.sym} 720 2030 0 1 {name=l247 lab=fineb4}
C {devices/lab_pin.sym} 720 2000 0 1 {name=l248 lab=vdda}
T {nfin=16 L=36n: fine bit 4 MOS capacitor on n2, binary weight, the whole bank spans 17 to 21% of f. Bit 1 turns the channel off} 680 2045 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1400 2000 0 0 {name=N76 model=pmos_rvt nfin=32 l=36n}
C {devices/lab_pin.sym} 1420 1970 0 1 {name=l249 lab=fineb5}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l250 lab=n2}
C {devices/lab_pin.sym} 1420 2030 0 1 {name=l251 lab=fineb5}
C {devices/lab_pin.sym} 1420 2000 0 1 {name=l252 lab=vdda}
T {nfin=32 L=36n: fine bit 5 MOS capacitor on n2, binary weight, the whole bank spans 17 to 21% of f. Bit 1 turns the channel off} 1380 2045 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 2000 0 0 {name=N77 model=pmos_rvt nfin=64 l=36n}
C {devices/lab_pin.sym} 2120 1970 0 1 {name=l253 lab=fineb6}
C {devices/lab_pin.sym} 2080 2000 0 0 {name=l254 lab=n2}
C {devices/lab_pin.sym} 2120 2030 0 1 {name=l255 lab=fineb6}
C {devices/lab_pin.sym} 2120 2000 0 1 {name=l256 lab=vdda}
T {nfin=64 L=36n: fine bit 6 MOS capacitor on n2, binary weight, the whole bank spans 17 to 21% of f. Bit 1 turns the channel off} 2080 2045 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2800 2000 0 0 {name=N78 model=pmos_rvt nfin=128 l=36n}
C {devices/lab_pin.sym} 2820 1970 0 1 {name=l257 lab=fineb7}
C {devices/lab_pin.sym} 2780 2000 0 0 {name=l258 lab=n2}
C {devices/lab_pin.sym} 2820 2030 0 1 {name=l259 lab=fineb7}
C {devices/lab_pin.sym} 2820 2000 0 1 {name=l260 lab=vdda}
T {nfin=128 L=36n: fine bit 7 MOS capacitor on n2, binary weight, the whole bank spans 17 to 21% of f. Bit 1 turns the channel off} 2780 2045 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3500 2000 0 0 {name=N79 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 3520 1970 0 1 {name=l261 lab=bandb0}
C {devices/lab_pin.sym} 3480 2000 0 0 {name=l262 lab=band0}
C {devices/lab_pin.sym} 3520 2030 0 1 {name=l263 lab=vdda}
C {devices/lab_pin.sym} 3520 2000 0 1 {name=l264 lab=vdda}
T {nfin=1: band 0 inverter, one fin per four capacitor fins (3) holds them against ring kick-back} 3480 2045 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 2200 0 0 {name=N80 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l265 lab=bandb0}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l266 lab=band0}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l267 lab=vss}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l268 lab=vss}
T {nfin=1: band 0 inverter, one fin per four capacitor fins (3) holds them against ring kick-back} -20 2245 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 2200 0 0 {name=N81 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 720 2170 0 1 {name=l269 lab=bandb1}
C {devices/lab_pin.sym} 680 2200 0 0 {name=l270 lab=band1}
C {devices/lab_pin.sym} 720 2230 0 1 {name=l271 lab=vdda}
C {devices/lab_pin.sym} 720 2200 0 1 {name=l272 lab=vdda}
T {nfin=2: band 1 inverter, one fin per four capacitor fins (6) holds them against ring kick-back} 680 2245 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1400 2200 0 0 {name=N82 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 1420 2170 0 1 {name=l273 lab=bandb1}
C {devices/lab_pin.sym} 1380 2200 0 0 {name=l274 lab=band1}
C {devices/lab_pin.sym} 1420 2230 0 1 {name=l275 lab=vss}
C {devices/lab_pin.sym} 1420 2200 0 1 {name=l276 lab=vss}
T {nfin=2: band 1 inverter, one fin per four capacitor fins (6) holds them against ring kick-back} 1380 2245 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 2200 0 0 {name=N83 model=pmos_rvt nfin=3 l=21n}
C {devices/lab_pin.sym} 2120 2170 0 1 {name=l277 lab=bandb2}
C {devices/lab_pin.sym} 2080 2200 0 0 {name=l278 lab=band2}
C {devices/lab_pin.sym} 2120 2230 0 1 {name=l279 lab=vdda}
C {devices/lab_pin.sym} 2120 2200 0 1 {name=l280 lab=vdda}
T {nfin=3: band 2 inverter, one fin per four capacitor fins (12) holds them against ring kick-back} 2080 2245 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2800 2200 0 0 {name=N84 model=nmos_rvt nfin=3 l=21n}
C {devices/lab_pin.sym} 2820 2170 0 1 {name=l281 lab=bandb2}
C {devices/lab_pin.sym} 2780 2200 0 0 {name=l282 lab=band2}
C {devices/lab_pin.sym} 2820 2230 0 1 {name=l283 lab=vss}
C {devices/lab_pin.sym} 2820 2200 0 1 {name=l284 lab=vss}
T {nfin=3: band 2 inverter, one fin per four capacitor fins (12) holds them against ring kick-back} 2780 2245 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3500 2200 0 0 {name=N85 model=pmos_rvt nfin=6 l=21n}
C {devices/lab_pin.sym} 3520 2170 0 1 {name=l285 lab=bandb3}
C {devices/lab_pin.sym} 3480 2200 0 0 {name=l286 lab=band3}
C {devices/lab_pin.sym} 3520 2230 0 1 {name=l287 lab=vdda}
C {devices/lab_pin.sym} 3520 2200 0 1 {name=l288 lab=vdda}
T {nfin=6: band 3 inverter, one fin per four capacitor fins (24) holds them against ring kick-back} 3480 2245 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 2400 0 0 {name=N86 model=nmos_rvt nfin=6 l=21n}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l289 lab=bandb3}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l290 lab=band3}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l291 lab=vss}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l292 lab=vss}
T {nfin=6: band 3 inverter, one fin per four capacitor fins (24) holds them against ring kick-back} -20 2445 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 2400 0 0 {name=N87 model=pmos_rvt nfin=12 l=21n}
C {devices/lab_pin.sym} 720 2370 0 1 {name=l293 lab=bandb4}
C {devices/lab_pin.sym} 680 2400 0 0 {name=l294 lab=band4}
C {devices/lab_pin.sym} 720 2430 0 1 {name=l295 lab=vdda}
C {devices/lab_pin.sym} 720 2400 0 1 {name=l296 lab=vdda}
T {nfin=12: band 4 inverter, one fin per four capacitor fins (48) holds them against ring kick-back} 680 2445 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1400 2400 0 0 {name=N88 model=nmos_rvt nfin=12 l=21n}
C {devices/lab_pin.sym} 1420 2370 0 1 {name=l297 lab=bandb4}
C {devices/lab_pin.sym} 1380 2400 0 0 {name=l298 lab=band4}
C {devices/lab_pin.sym} 1420 2430 0 1 {name=l299 lab=vss}
C {devices/lab_pin.sym} 1420 2400 0 1 {name=l300 lab=vss}
T {nfin=12: band 4 inverter, one fin per four capacitor fins (48) holds them against ring kick-back} 1380 2445 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 2400 0 0 {name=N89 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2120 2370 0 1 {name=l301 lab=fineb0}
C {devices/lab_pin.sym} 2080 2400 0 0 {name=l302 lab=fine0}
C {devices/lab_pin.sym} 2120 2430 0 1 {name=l303 lab=vdda}
C {devices/lab_pin.sym} 2120 2400 0 1 {name=l304 lab=vdda}
T {nfin=1: fine 0 inverter, one fin per four capacitor fins (1) keeps the weights binary} 2080 2445 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2800 2400 0 0 {name=N90 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 2820 2370 0 1 {name=l305 lab=fineb0}
C {devices/lab_pin.sym} 2780 2400 0 0 {name=l306 lab=fine0}
C {devices/lab_pin.sym} 2820 2430 0 1 {name=l307 lab=vss}
C {devices/lab_pin.sym} 2820 2400 0 1 {name=l308 lab=vss}
T {nfin=1: fine 0 inverter, one fin per four capacitor fins (1) keeps the weights binary} 2780 2445 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3500 2400 0 0 {name=N91 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 3520 2370 0 1 {name=l309 lab=fineb1}
C {devices/lab_pin.sym} 3480 2400 0 0 {name=l310 lab=fine1}
C {devices/lab_pin.sym} 3520 2430 0 1 {name=l311 lab=vdda}
C {devices/lab_pin.sym} 3520 2400 0 1 {name=l312 lab=vdda}
T {nfin=1: fine 1 inverter, one fin per four capacitor fins (2) keeps the weights binary} 3480 2445 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 2600 0 0 {name=N92 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l313 lab=fineb1}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l314 lab=fine1}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l315 lab=vss}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l316 lab=vss}
T {nfin=1: fine 1 inverter, one fin per four capacitor fins (2) keeps the weights binary} -20 2645 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 2600 0 0 {name=N93 model=pmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 720 2570 0 1 {name=l317 lab=fineb2}
C {devices/lab_pin.sym} 680 2600 0 0 {name=l318 lab=fine2}
C {devices/lab_pin.sym} 720 2630 0 1 {name=l319 lab=vdda}
C {devices/lab_pin.sym} 720 2600 0 1 {name=l320 lab=vdda}
T {nfin=1: fine 2 inverter, one fin per four capacitor fins (4) keeps the weights binary} 680 2645 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1400 2600 0 0 {name=N94 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 1420 2570 0 1 {name=l321 lab=fineb2}
C {devices/lab_pin.sym} 1380 2600 0 0 {name=l322 lab=fine2}
C {devices/lab_pin.sym} 1420 2630 0 1 {name=l323 lab=vss}
C {devices/lab_pin.sym} 1420 2600 0 1 {name=l324 lab=vss}
T {nfin=1: fine 2 inverter, one fin per four capacitor fins (4) keeps the weights binary} 1380 2645 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 2600 0 0 {name=N95 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 2120 2570 0 1 {name=l325 lab=fineb3}
C {devices/lab_pin.sym} 2080 2600 0 0 {name=l326 lab=fine3}
C {devices/lab_pin.sym} 2120 2630 0 1 {name=l327 lab=vdda}
C {devices/lab_pin.sym} 2120 2600 0 1 {name=l328 lab=vdda}
T {nfin=2: fine 3 inverter, one fin per four capacitor fins (8) keeps the weights binary} 2080 2645 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2800 2600 0 0 {name=N96 model=nmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 2820 2570 0 1 {name=l329 lab=fineb3}
C {devices/lab_pin.sym} 2780 2600 0 0 {name=l330 lab=fine3}
C {devices/lab_pin.sym} 2820 2630 0 1 {name=l331 lab=vss}
C {devices/lab_pin.sym} 2820 2600 0 1 {name=l332 lab=vss}
T {nfin=2: fine 3 inverter, one fin per four capacitor fins (8) keeps the weights binary} 2780 2645 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3500 2600 0 0 {name=N97 model=pmos_rvt nfin=4 l=21n}
C {devices/lab_pin.sym} 3520 2570 0 1 {name=l333 lab=fineb4}
C {devices/lab_pin.sym} 3480 2600 0 0 {name=l334 lab=fine4}
C {devices/lab_pin.sym} 3520 2630 0 1 {name=l335 lab=vdda}
C {devices/lab_pin.sym} 3520 2600 0 1 {name=l336 lab=vdda}
T {nfin=4: fine 4 inverter, one fin per four capacitor fins (16) keeps the weights binary} 3480 2645 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 2800 0 0 {name=N98 model=nmos_rvt nfin=4 l=21n}
C {devices/lab_pin.sym} 20 2770 0 1 {name=l337 lab=fineb4}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l338 lab=fine4}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l339 lab=vss}
C {devices/lab_pin.sym} 20 2800 0 1 {name=l340 lab=vss}
T {nfin=4: fine 4 inverter, one fin per four capacitor fins (16) keeps the weights binary} -20 2845 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 2800 0 0 {name=N99 model=pmos_rvt nfin=8 l=21n}
C {devices/lab_pin.sym} 720 2770 0 1 {name=l341 lab=fineb5}
C {devices/lab_pin.sym} 680 2800 0 0 {name=l342 lab=fine5}
C {devices/lab_pin.sym} 720 2830 0 1 {name=l343 lab=vdda}
C {devices/lab_pin.sym} 720 2800 0 1 {name=l344 lab=vdda}
T {nfin=8: fine 5 inverter, one fin per four capacitor fins (32) keeps the weights binary} 680 2845 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1400 2800 0 0 {name=N100 model=nmos_rvt nfin=8 l=21n}
C {devices/lab_pin.sym} 1420 2770 0 1 {name=l345 lab=fineb5}
C {devices/lab_pin.sym} 1380 2800 0 0 {name=l346 lab=fine5}
C {devices/lab_pin.sym} 1420 2830 0 1 {name=l347 lab=vss}
C {devices/lab_pin.sym} 1420 2800 0 1 {name=l348 lab=vss}
T {nfin=8: fine 5 inverter, one fin per four capacitor fins (32) keeps the weights binary} 1380 2845 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 2800 0 0 {name=N101 model=pmos_rvt nfin=16 l=21n}
C {devices/lab_pin.sym} 2120 2770 0 1 {name=l349 lab=fineb6}
C {devices/lab_pin.sym} 2080 2800 0 0 {name=l350 lab=fine6}
C {devices/lab_pin.sym} 2120 2830 0 1 {name=l351 lab=vdda}
C {devices/lab_pin.sym} 2120 2800 0 1 {name=l352 lab=vdda}
T {nfin=16: fine 6 inverter, one fin per four capacitor fins (64) keeps the weights binary} 2080 2845 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2800 2800 0 0 {name=N102 model=nmos_rvt nfin=16 l=21n}
C {devices/lab_pin.sym} 2820 2770 0 1 {name=l353 lab=fineb6}
C {devices/lab_pin.sym} 2780 2800 0 0 {name=l354 lab=fine6}
C {devices/lab_pin.sym} 2820 2830 0 1 {name=l355 lab=vss}
C {devices/lab_pin.sym} 2820 2800 0 1 {name=l356 lab=vss}
T {nfin=16: fine 6 inverter, one fin per four capacitor fins (64) keeps the weights binary} 2780 2845 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3500 2800 0 0 {name=N103 model=pmos_rvt nfin=32 l=21n}
C {devices/lab_pin.sym} 3520 2770 0 1 {name=l357 lab=fineb7}
C {devices/lab_pin.sym} 3480 2800 0 0 {name=l358 lab=fine7}
C {devices/lab_pin.sym} 3520 2830 0 1 {name=l359 lab=vdda}
C {devices/lab_pin.sym} 3520 2800 0 1 {name=l360 lab=vdda}
T {nfin=32: fine 7 inverter, one fin per four capacitor fins (128) keeps the weights binary} 3480 2845 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 3000 0 0 {name=N104 model=nmos_rvt nfin=32 l=21n}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l361 lab=fineb7}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l362 lab=fine7}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l363 lab=vss}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l364 lab=vss}
T {nfin=32: fine 7 inverter, one fin per four capacitor fins (128) keeps the weights binary} -20 3045 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 3000 0 0 {name=N105 model=pmos_rvt nfin=4 l=21n}
C {devices/lab_pin.sym} 720 2970 0 1 {name=l365 lab=tap}
C {devices/lab_pin.sym} 680 3000 0 0 {name=l366 lab=n1}
C {devices/lab_pin.sym} 720 3030 0 1 {name=l367 lab=vdda}
C {devices/lab_pin.sym} 720 3000 0 1 {name=l368 lab=vdda}
T {nfin=4: tap inverter, about 0.4 fF on n1, restores the swing of the starved ring} 680 3045 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1400 3000 0 0 {name=N106 model=nmos_rvt nfin=4 l=21n}
C {devices/lab_pin.sym} 1420 2970 0 1 {name=l369 lab=tap}
C {devices/lab_pin.sym} 1380 3000 0 0 {name=l370 lab=n1}
C {devices/lab_pin.sym} 1420 3030 0 1 {name=l371 lab=vss}
C {devices/lab_pin.sym} 1420 3000 0 1 {name=l372 lab=vss}
T {nfin=4: tap inverter, about 0.4 fF on n1, restores the swing of the starved ring} 1380 3045 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 3000 0 0 {name=N107 model=pmos_rvt nfin=4 l=21n}
C {devices/lab_pin.sym} 2120 2970 0 1 {name=l373 lab=ck_div}
C {devices/lab_pin.sym} 2080 3000 0 0 {name=l374 lab=tap}
C {devices/lab_pin.sym} 2120 3030 0 1 {name=l375 lab=vdda}
C {devices/lab_pin.sym} 2120 3000 0 1 {name=l376 lab=vdda}
T {nfin=4: ck_div driver, full swing into 1.5 fF up to 14.6 GHz (ff_cold top band)} 2080 3045 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2800 3000 0 0 {name=N108 model=nmos_rvt nfin=4 l=21n}
C {devices/lab_pin.sym} 2820 2970 0 1 {name=l377 lab=ck_div}
C {devices/lab_pin.sym} 2780 3000 0 0 {name=l378 lab=tap}
C {devices/lab_pin.sym} 2820 3030 0 1 {name=l379 lab=vss}
C {devices/lab_pin.sym} 2820 3000 0 1 {name=l380 lab=vss}
T {nfin=4: ck_div driver, full swing into 1.5 fF up to 14.6 GHz (ff_cold top band)} 2780 3045 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3500 3000 0 0 {name=N109 model=pmos_rvt nfin=4 l=21n}
C {devices/lab_pin.sym} 3520 2970 0 1 {name=l381 lab=ck_out}
C {devices/lab_pin.sym} 3480 3000 0 0 {name=l382 lab=tap}
C {devices/lab_pin.sym} 3520 3030 0 1 {name=l383 lab=vdda}
C {devices/lab_pin.sym} 3520 3000 0 1 {name=l384 lab=vdda}
T {nfin=4: ck_out driver, full swing into 1.5 fF up to 14.6 GHz (ff_cold top band)} 3480 3045 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 3200 0 0 {name=N110 model=nmos_rvt nfin=4 l=21n}
C {devices/lab_pin.sym} 20 3170 0 1 {name=l385 lab=ck_out}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l386 lab=tap}
C {devices/lab_pin.sym} 20 3230 0 1 {name=l387 lab=vss}
C {devices/lab_pin.sym} 20 3200 0 1 {name=l388 lab=vss}
T {nfin=4: ck_out driver, full swing into 1.5 fF up to 14.6 GHz (ff_cold top band)} -20 3245 0 0 0.2 0.2 {}
C {asap7/wire.sym} 0 3600 0 0 {name=Cw1}
C {devices/lab_pin.sym} 0 3600 0 0 {name=l389 lab=n1}
C {asap7/wire.sym} 100 3600 0 0 {name=Cw2}
C {devices/lab_pin.sym} 100 3600 0 0 {name=l390 lab=n2}
C {asap7/wire.sym} 200 3600 0 0 {name=Cw3}
C {devices/lab_pin.sym} 200 3600 0 0 {name=l391 lab=n3}
C {asap7/wire.sym} 300 3600 0 0 {name=Cw4}
C {devices/lab_pin.sym} 300 3600 0 0 {name=l392 lab=vp0}
C {asap7/wire.sym} 400 3600 0 0 {name=Cw5}
C {devices/lab_pin.sym} 400 3600 0 0 {name=l393 lab=vn0}
C {asap7/wire.sym} 500 3600 0 0 {name=Cw6}
C {devices/lab_pin.sym} 500 3600 0 0 {name=l394 lab=vp1}
C {asap7/wire.sym} 600 3600 0 0 {name=Cw7}
C {devices/lab_pin.sym} 600 3600 0 0 {name=l395 lab=vn1}
C {asap7/wire.sym} 700 3600 0 0 {name=Cw8}
C {devices/lab_pin.sym} 700 3600 0 0 {name=l396 lab=vp2}
C {asap7/wire.sym} 800 3600 0 0 {name=Cw9}
C {devices/lab_pin.sym} 800 3600 0 0 {name=l397 lab=vn2}
C {asap7/wire.sym} 900 3600 0 0 {name=Cw10}
C {devices/lab_pin.sym} 900 3600 0 0 {name=l398 lab=bandb0}
C {asap7/wire.sym} 1000 3600 0 0 {name=Cw11}
C {devices/lab_pin.sym} 1000 3600 0 0 {name=l399 lab=bandb1}
C {asap7/wire.sym} 1100 3600 0 0 {name=Cw12}
C {devices/lab_pin.sym} 1100 3600 0 0 {name=l400 lab=bandb2}
C {asap7/wire.sym} 1200 3600 0 0 {name=Cw13}
C {devices/lab_pin.sym} 1200 3600 0 0 {name=l401 lab=bandb3}
C {asap7/wire.sym} 1300 3600 0 0 {name=Cw14}
C {devices/lab_pin.sym} 1300 3600 0 0 {name=l402 lab=bandb4}
C {asap7/wire.sym} 1400 3600 0 0 {name=Cw15}
C {devices/lab_pin.sym} 1400 3600 0 0 {name=l403 lab=fineb0}
C {asap7/wire.sym} 1500 3600 0 0 {name=Cw16}
C {devices/lab_pin.sym} 1500 3600 0 0 {name=l404 lab=fineb1}
C {asap7/wire.sym} 1600 3600 0 0 {name=Cw17}
C {devices/lab_pin.sym} 1600 3600 0 0 {name=l405 lab=fineb2}
C {asap7/wire.sym} 1700 3600 0 0 {name=Cw18}
C {devices/lab_pin.sym} 1700 3600 0 0 {name=l406 lab=fineb3}
C {asap7/wire.sym} 1800 3600 0 0 {name=Cw19}
C {devices/lab_pin.sym} 1800 3600 0 0 {name=l407 lab=fineb4}
C {asap7/wire.sym} 1900 3600 0 0 {name=Cw20}
C {devices/lab_pin.sym} 1900 3600 0 0 {name=l408 lab=fineb5}
C {asap7/wire.sym} 2000 3600 0 0 {name=Cw21}
C {devices/lab_pin.sym} 2000 3600 0 0 {name=l409 lab=fineb6}
C {asap7/wire.sym} 2100 3600 0 0 {name=Cw22}
C {devices/lab_pin.sym} 2100 3600 0 0 {name=l410 lab=fineb7}
C {asap7/wire.sym} 2200 3600 0 0 {name=Cw23}
C {devices/lab_pin.sym} 2200 3600 0 0 {name=l411 lab=tap}
C {asap7/wire.sym} 2300 3600 0 0 {name=Cw24}
C {devices/lab_pin.sym} 2300 3600 0 0 {name=l412 lab=ck_div}
C {asap7/wire.sym} 2400 3600 0 0 {name=Cw25}
C {devices/lab_pin.sym} 2400 3600 0 0 {name=l413 lab=ck_out}
T {Wire load of 0.15 fF on every local net} 0 3640 0 0 0.3 0.3 {}
T {Start-up: .ic v(X.n1)=0 v(X.n2)=vdd v(X.n3)=0} -400 -80 0 0 0.3 0.3 {}
