* ----------------------------------------------------------------------
* buf_hand_ff.spice   Leakage of the chosen buf_2 in both states
* ----------------------------------------------------------------------
*
* Hand-written deck at ff_125C_3v60 for the chosen point, with the device
* lines of buf_hand_ss.spice, once for A=0 and once for A=1. Each copy has
* its own VPWR and VPB sources.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.option gmin=1e-18
.temp 125

VPWR0 vpwr0 0 3.6
VPB0  vpb0  0 3.6
VPWR1 vpwr1 0 3.6
VPB1  vpb1  0 3.6
VA1   a1    0 3.6

* A=0
XMN10 mid0 0    0     0    sky130_fd_pr__nfet_g5v0d10v5 L=0.8 W=0.54 nf=1 ad=0.1431 as=0.1431 pd=1.61 ps=1.61 nrd=0.259259 nrs=0.259259 sa=0 sb=0 sd=0 mult=1 m=1
XMP10 mid0 0    vpwr0 vpb0 sky130_fd_pr__pfet_g5v0d10v5 L=0.8 W=1.35 nf=1 ad=0.35775 as=0.35775 pd=3.23 ps=3.23 nrd=0.103704 nrs=0.103704 sa=0 sb=0 sd=0 mult=1 m=1
XMN20 x0   mid0 0     0    sky130_fd_pr__nfet_g5v0d10v5 L=0.8 W=0.54 nf=1 ad=0.1431 as=0.1431 pd=1.61 ps=1.61 nrd=0.259259 nrs=0.259259 sa=0 sb=0 sd=0 mult=1 m=1
XMP20 x0   mid0 vpwr0 vpb0 sky130_fd_pr__pfet_g5v0d10v5 L=0.8 W=1.35 nf=1 ad=0.35775 as=0.35775 pd=3.23 ps=3.23 nrd=0.103704 nrs=0.103704 sa=0 sb=0 sd=0 mult=1 m=1

* A=1
XMN11 mid1 a1   0     0    sky130_fd_pr__nfet_g5v0d10v5 L=0.8 W=0.54 nf=1 ad=0.1431 as=0.1431 pd=1.61 ps=1.61 nrd=0.259259 nrs=0.259259 sa=0 sb=0 sd=0 mult=1 m=1
XMP11 mid1 a1   vpwr1 vpb1 sky130_fd_pr__pfet_g5v0d10v5 L=0.8 W=1.35 nf=1 ad=0.35775 as=0.35775 pd=3.23 ps=3.23 nrd=0.103704 nrs=0.103704 sa=0 sb=0 sd=0 mult=1 m=1
XMN21 x1   mid1 0     0    sky130_fd_pr__nfet_g5v0d10v5 L=0.8 W=0.54 nf=1 ad=0.1431 as=0.1431 pd=1.61 ps=1.61 nrd=0.259259 nrs=0.259259 sa=0 sb=0 sd=0 mult=1 m=1
XMP21 x1   mid1 vpwr1 vpb1 sky130_fd_pr__pfet_g5v0d10v5 L=0.8 W=1.35 nf=1 ad=0.35775 as=0.35775 pd=3.23 ps=3.23 nrd=0.103704 nrs=0.103704 sa=0 sb=0 sd=0 mult=1 m=1

.control
op
let vpwr_a0 = -1e12 * i(VPWR0)
let vpb_a0  = -1e12 * i(VPB0)
let vpwr_a1 = -1e12 * i(VPWR1)
let vpb_a1  = -1e12 * i(VPB1)
print vpwr_a0 vpb_a0 vpwr_a1 vpb_a1
.endc
.end
