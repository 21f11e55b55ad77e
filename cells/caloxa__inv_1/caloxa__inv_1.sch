v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 100 -120 100 -80 {lab=Y}
N 100 -20 100 20 {lab=VGND}
N 100 -220 100 -180 {lab=VPWR}
N 40 -150 60 -150 {lab=A}
N 40 -50 60 -50 {lab=A}
N 40 -150 40 -50 {lab=A}
N 0 -100 40 -100 {lab=A}
N 100 -100 160 -100 {lab=Y}
N 100 -150 140 -150 {lab=VPB}
N 100 -50 140 -50 {lab=VNB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 -50 0 0 {name=MN
L=0.93
W=0.42
nf=1
mult=1
ad="'W * ((mult - 2*int(mult/2))*0.265 + int(mult/2)*0.28) / mult'"
pd="'2 * ((mult - 2*int(mult/2))*(W + 0.265) + int(mult/2)*(W + 0.28)) / mult'"
as="'W * ((2 - mult + 2*int(mult/2))*0.265 + (mult - 1 - int(mult/2))*0.28) / mult'"
ps="'2 * ((2 - mult + 2*int(mult/2))*(W + 0.265) + (mult - 1 - int(mult/2))*(W + 0.28)) / mult'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 -150 0 0 {name=MP
L=0.6
W=0.63
nf=1
mult=1
ad="'W * ((mult - 2*int(mult/2))*0.265 + int(mult/2)*0.28) / mult'"
pd="'2 * ((mult - 2*int(mult/2))*(W + 0.265) + int(mult/2)*(W + 0.28)) / mult'"
as="'W * ((2 - mult + 2*int(mult/2))*0.265 + (mult - 1 - int(mult/2))*0.28) / mult'"
ps="'2 * ((2 - mult + 2*int(mult/2))*(W + 0.265) + (mult - 1 - int(mult/2))*(W + 0.28)) / mult'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/iopin.sym} 100 -220 0 0 {name=p1 lab=VPWR}
C {devices/iopin.sym} 100 20 0 0 {name=p2 lab=VGND}
C {devices/iopin.sym} 140 -150 0 0 {name=p3 lab=VPB}
C {devices/iopin.sym} 140 -50 0 0 {name=p4 lab=VNB}
C {devices/ipin.sym} 0 -100 0 0 {name=p5 lab=A}
C {devices/opin.sym} 160 -100 0 0 {name=p6 lab=Y}
