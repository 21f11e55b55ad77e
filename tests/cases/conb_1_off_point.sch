v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 -270 120 -230 {lab=VPWR}
N 120 -170 120 -130 {lab=HI}
N 120 -200 160 -200 {lab=VPB}
N 40 -200 80 -200 {lab=hold_low}
N 320 -270 320 -230 {lab=hold_low}
N 320 -170 320 -130 {lab=VGND}
N 320 -200 360 -200 {lab=VNB}
N 240 -200 280 -200 {lab=hold_low}
N 520 -270 520 -230 {lab=LO}
N 520 -170 520 -130 {lab=VGND}
N 520 -200 560 -200 {lab=VNB}
N 440 -200 480 -200 {lab=hold_high}
N 720 -270 720 -230 {lab=VPWR}
N 720 -170 720 -130 {lab=hold_high}
N 720 -200 760 -200 {lab=VPB}
N 640 -200 680 -200 {lab=hold_high}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -200 0 0 {name=MP
L=0.5
W=1.05
nf=1
mult=1
ad="'W * 0.265'"
pd="'2 * (W + 0.265)'"
as="'W * 0.14'"
ps="'W + 0.28'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -200 0 0 {name=MNH
L=0.5
W=0.42
nf=1
mult=1
ad="'W * 0.265'"
pd="'2 * (W + 0.265)'"
as="'W * 0.14'"
ps="'W + 0.28'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -200 0 0 {name=MN
L=0.5
W=0.42
nf=1
mult=1
ad="'W * 0.265'"
pd="'2 * (W + 0.265)'"
as="'W * 0.14'"
ps="'W + 0.28'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -200 0 0 {name=MPH
L=0.5
W=0.42
nf=1
mult=1
ad="'W * 0.265'"
pd="'2 * (W + 0.265)'"
as="'W * 0.14'"
ps="'W + 0.28'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l1 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l2 sig_type=std_logic lab=HI}
C {devices/lab_pin.sym} 160 -200 2 1 {name=l3 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 40 -200 0 0 {name=l4 sig_type=std_logic lab=hold_low}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l5 sig_type=std_logic lab=hold_low}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l6 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 360 -200 2 1 {name=l7 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 240 -200 0 0 {name=l8 sig_type=std_logic lab=hold_low}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l9 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l10 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 560 -200 2 1 {name=l11 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l12 sig_type=std_logic lab=hold_high}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l13 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l14 sig_type=std_logic lab=hold_high}
C {devices/lab_pin.sym} 760 -200 2 1 {name=l15 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 640 -200 0 0 {name=l16 sig_type=std_logic lab=hold_high}
C {devices/iopin.sym} 0 40 0 0 {name=p1 lab=VPWR}
C {devices/iopin.sym} 0 80 0 0 {name=p2 lab=VGND}
C {devices/iopin.sym} 0 120 0 0 {name=p3 lab=VPB}
C {devices/iopin.sym} 0 160 0 0 {name=p4 lab=VNB}
C {devices/opin.sym} 200 40 0 0 {name=p5 lab=HI}
C {devices/opin.sym} 200 80 0 0 {name=p6 lab=LO}
