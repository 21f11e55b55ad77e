* ----------------------------------------------------------------------
* inv_hand_ff.spice   Leakage of the chosen inv_1 in both states
* ----------------------------------------------------------------------
*
* Hand-written deck at ff_125C_3v60 for the chosen point, Ln 0.93 um,
* Lp 0.6 um, Wn 0.42 um, Wp 0.63 um, nf 1, once for A=0 and once for
* A=1, with the device lines of inv_hand_ss.spice. Each copy has its own
* VPWR and VPB sources, so that the nwell current through the PMOS drain
* junction is seen apart.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.option gmin=1e-18
.temp 125

VPWR0 vpwr0 0 3.6
VPB0  vpb0  0 3.6
VPWR1 vpwr1 0 3.6
VPB1  vpb1  0 3.6
VA1   a1    0 3.6

* A=0
XMN0 y0 0 0     0    sky130_fd_pr__nfet_g5v0d10v5 L=0.93 W=0.42 nf=1 ad=0.1113 as=0.1113 pd=1.37 ps=1.37 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 m=1
XMP0 y0 0 vpwr0 vpb0 sky130_fd_pr__pfet_g5v0d10v5 L=0.6 W=0.63 nf=1 ad=0.16695 as=0.16695 pd=1.79 ps=1.79 nrd=0.222222 nrs=0.222222 sa=0 sb=0 sd=0 mult=1 m=1

* A=1
XMN1 y1 a1 0     0    sky130_fd_pr__nfet_g5v0d10v5 L=0.93 W=0.42 nf=1 ad=0.1113 as=0.1113 pd=1.37 ps=1.37 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 m=1
XMP1 y1 a1 vpwr1 vpb1 sky130_fd_pr__pfet_g5v0d10v5 L=0.6 W=0.63 nf=1 ad=0.16695 as=0.16695 pd=1.79 ps=1.79 nrd=0.222222 nrs=0.222222 sa=0 sb=0 sd=0 mult=1 m=1

.control
op
let vpwr_a0 = -1e12 * i(VPWR0)
let vpb_a0  = -1e12 * i(VPB0)
let vpwr_a1 = -1e12 * i(VPWR1)
let vpb_a1  = -1e12 * i(VPB1)
print vpwr_a0 vpb_a0 vpwr_a1 vpb_a1
.endc
.end
