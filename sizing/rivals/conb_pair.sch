v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 100 -220 100 -180 {lab=VPWR}
N 100 -120 100 -80 {lab=HI}
N 100 -80 160 -80 {lab=HI}
N 100 -150 140 -150 {lab=VPB}
N 20 -150 60 -150 {lab=LO}
N 300 -120 300 -80 {lab=LO}
N 300 -120 360 -120 {lab=LO}
N 300 -20 300 20 {lab=VGND}
N 300 -50 340 -50 {lab=VNB}
N 220 -50 260 -50 {lab=HI}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 -150 0 0 {name=MP
L=0.5
W=1.26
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 -50 0 0 {name=MN
L=0.5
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
C {devices/iopin.sym} 100 -220 0 0 {name=p1 lab=VPWR}
C {devices/iopin.sym} 300 20 0 0 {name=p2 lab=VGND}
C {devices/iopin.sym} 140 -150 0 0 {name=p3 lab=VPB}
C {devices/iopin.sym} 340 -50 0 0 {name=p4 lab=VNB}
C {devices/opin.sym} 160 -80 0 0 {name=p5 lab=HI}
C {devices/opin.sym} 360 -120 0 0 {name=p6 lab=LO}
C {devices/lab_pin.sym} 20 -150 0 0 {name=p7 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 220 -50 0 0 {name=p8 sig_type=std_logic lab=HI}
