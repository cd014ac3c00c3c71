v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p0 lab=vdda}
C {devices/iopin.sym} -300 -180 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=a}
C {devices/ipin.sym} -300 -140 0 0 {name=p3 lab=b}
C {devices/opin.sym} -300 -120 0 0 {name=p4 lab=y}
C {asap7/pfet.sym} 0 -200 0 0 {name=N1 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l_N1_1 lab=mid}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l_N1_2 lab=a}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l_N1_3 lab=vdda}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l_N1_4 lab=vdda}
T {nfin=2: series pair, rises within 20 ps into the counter's first clock} 60 -210 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -100 0 0 {name=N2 model=pmos_rvt nfin=2 l=21n}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l_N2_1 lab=y}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l_N2_2 lab=b}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l_N2_3 lab=mid}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l_N2_4 lab=vdda}
T {nfin=2: series pair, same as N1} 60 -110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=N3 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_N3_1 lab=y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_N3_2 lab=a}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_N3_3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_N3_4 lab=vss}
T {nfin=1: parallel pull-down, balances the series pfets} 60 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 100 0 0 {name=N4 model=nmos_rvt nfin=1 l=21n}
C {devices/lab_pin.sym} 20 70 0 1 {name=l_N4_1 lab=y}
C {devices/lab_pin.sym} -20 100 0 0 {name=l_N4_2 lab=b}
C {devices/lab_pin.sym} 20 130 0 1 {name=l_N4_3 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l_N4_4 lab=vss}
T {nfin=1: parallel pull-down, same as N3} 60 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 200 0 0 {name=l_Cw1 lab=mid}
C {asap7/wire.sym} 200 200 0 0 {name=Cw1}
C {devices/lab_pin.sym} 260 200 0 0 {name=l_Cw2 lab=y}
C {asap7/wire.sym} 260 200 0 0 {name=Cw2}
