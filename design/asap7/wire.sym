v {xschem version=3.4.6 file_version=1.2
}
G {}
K {type=capacitor
format="@name @pinlist 0 \{0.15f*wire*cscale\}"
template="name=Cw1"
}
V {}
S {}
E {}
L 4 0 0 0 10 {}
L 4 -8 10 8 10 {}
L 4 -8 14 8 14 {}
B 5 -2.5 -2.5 2.5 2.5 {name=n dir=inout}
T {@name} 10 4 0 0 0.15 0.15 {}
