v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 100 -120 100 -80 {lab=middle}
N 100 -20 100 20 {lab=VGND}
N 100 -220 100 -180 {lab=VPWR}
N 40 -150 60 -150 {lab=A}
N 40 -50 60 -50 {lab=A}
N 40 -150 40 -50 {lab=A}
N 0 -100 40 -100 {lab=A}
N 100 -100 240 -100 {lab=middle}
N 100 -150 140 -150 {lab=VPB}
N 100 -50 140 -50 {lab=VNB}
N 300 -120 300 -80 {lab=X}
N 300 -20 300 20 {lab=VGND}
N 300 -220 300 -180 {lab=VPWR}
N 240 -150 260 -150 {lab=middle}
N 240 -50 260 -50 {lab=middle}
N 240 -150 240 -50 {lab=middle}
N 300 -100 360 -100 {lab=X}
N 300 -150 340 -150 {lab=VPB}
N 300 -50 340 -50 {lab=VNB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 -50 0 0 {name=MN1
L=0.72
W=0.540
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 -150 0 0 {name=MP1
L=0.50
W=1.350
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 -50 0 0 {name=MN2
L=0.72
W=0.540
nf=1
mult=4
ad="'W * ((mult - 2*int(mult/2))*0.265 + int(mult/2)*0.28) / mult'"
pd="'2 * ((mult - 2*int(mult/2))*(W + 0.265) + int(mult/2)*(W + 0.28)) / mult'"
as="'W * ((2 - mult + 2*int(mult/2))*0.265 + (mult - 1 - int(mult/2))*0.28) / mult'"
ps="'2 * ((2 - mult + 2*int(mult/2))*(W + 0.265) + (mult - 1 - int(mult/2))*(W + 0.28)) / mult'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -150 0 0 {name=MP2
L=0.50
W=1.350
nf=1
mult=4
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
C {devices/opin.sym} 360 -100 0 0 {name=p6 lab=X}
C {devices/lab_pin.sym} 200 -100 0 0 {name=p7 sig_type=std_logic lab=middle}
C {devices/lab_pin.sym} 300 -220 0 0 {name=p8 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 300 20 0 0 {name=p9 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 340 -150 0 0 {name=p10 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 340 -50 0 0 {name=p11 sig_type=std_logic lab=VNB}
