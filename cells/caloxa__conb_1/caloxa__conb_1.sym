v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -20 20 -20 {}
L 4 -20 20 20 20 {}
L 4 -20 -20 -20 20 {}
L 4 20 -20 20 20 {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
L 4 -10 -30 -10 -20 {}
L 4 -10 20 -10 30 {}
L 4 20 -10 40 -10 {}
L 4 20 10 40 10 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=VPWR dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=VGND dir=inout}
B 5 -12.5 -32.5 -7.5 -27.5 {name=VPB dir=inout}
B 5 -12.5 27.5 -7.5 32.5 {name=VNB dir=inout}
B 5 37.5 -12.5 42.5 -7.5 {name=HI dir=out}
B 5 37.5 7.5 42.5 12.5 {name=LO dir=out}
T {@symname} -25 35 0 0 0.2 0.2 {}
T {@name} -25 -45 0 0 0.2 0.2 {}
T {HI} 5 -16 0 0 0.15 0.15 {}
T {LO} 5 4 0 0 0.15 0.15 {}
