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
L 4 20 -20 20 20 {}
L 4 20 20 -20 20 {}
L 4 -20 20 -20 -20 {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=VPWR dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=VGND dir=inout}
T {@symname} -25 35 0 0 0.2 0.2 {}
T {@name} -25 -45 0 0 0.2 0.2 {}
T {tap} -10 -5 0 0 0.2 0.2 {}
