v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 30 0 40 0 {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
L 4 -20 -20 -20 20 {}
L 4 0 -30 0 -10 {}
L 4 0 10 0 30 {}
L 4 -10 -30 -10 -15 {}
L 4 -10 15 -10 30 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=VPWR dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=VGND dir=inout}
B 5 -12.5 -32.5 -7.5 -27.5 {name=VPB dir=inout}
B 5 -12.5 27.5 -7.5 32.5 {name=VNB dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=X dir=out}
A 4 25 0 5 0 360 {}
T {@symname} -25 35 0 0 0.2 0.2 {}
T {@name} -25 -45 0 0 0.2 0.2 {}
T {A} -35 -10 0 0 0.15 0.15 {}
T {X} 30 -10 0 0 0.15 0.15 {}
