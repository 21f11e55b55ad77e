* ----------------------------------------------------------------------
* inv_hand_fingers_ff.spice   Leakage of a two-finger inverter
* ----------------------------------------------------------------------
*
* Hand-written deck at ff_125C_3v60 for an inverter of Ln 0.9 um and
* Lp 0.5 um with two fingers of 0.42 um N and 0.63 um P, written as Magic
* extracts it, one device a finger. The two fingers share a drain column
* of 0.28 um and have a source column of 0.265 um at each end, so each
* device here holds half the drain, ad 0.14 W and pd W + 0.28, and one
* source end, as 0.265 W and ps 2 (W + 0.265).

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.option gmin=1e-18
.temp 125

VPWR0 vpwr0 0 3.6
VPB0  vpb0  0 3.6
VPWR1 vpwr1 0 3.6
VPB1  vpb1  0 3.6
VA1   a1    0 3.6

* A=0
XMNA0 y0 0 0     0    sky130_fd_pr__nfet_g5v0d10v5 L=0.9 W=0.42 nf=1 ad=0.0588 as=0.1113 pd=0.7 ps=1.37 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 m=1
XMNB0 y0 0 0     0    sky130_fd_pr__nfet_g5v0d10v5 L=0.9 W=0.42 nf=1 ad=0.0588 as=0.1113 pd=0.7 ps=1.37 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 m=1
XMPA0 y0 0 vpwr0 vpb0 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.63 nf=1 ad=0.0882 as=0.16695 pd=0.91 ps=1.79 nrd=0.222222 nrs=0.222222 sa=0 sb=0 sd=0 mult=1 m=1
XMPB0 y0 0 vpwr0 vpb0 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.63 nf=1 ad=0.0882 as=0.16695 pd=0.91 ps=1.79 nrd=0.222222 nrs=0.222222 sa=0 sb=0 sd=0 mult=1 m=1

* A=1
XMNA1 y1 a1 0     0    sky130_fd_pr__nfet_g5v0d10v5 L=0.9 W=0.42 nf=1 ad=0.0588 as=0.1113 pd=0.7 ps=1.37 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 m=1
XMNB1 y1 a1 0     0    sky130_fd_pr__nfet_g5v0d10v5 L=0.9 W=0.42 nf=1 ad=0.0588 as=0.1113 pd=0.7 ps=1.37 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 m=1
XMPA1 y1 a1 vpwr1 vpb1 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.63 nf=1 ad=0.0882 as=0.16695 pd=0.91 ps=1.79 nrd=0.222222 nrs=0.222222 sa=0 sb=0 sd=0 mult=1 m=1
XMPB1 y1 a1 vpwr1 vpb1 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.63 nf=1 ad=0.0882 as=0.16695 pd=0.91 ps=1.79 nrd=0.222222 nrs=0.222222 sa=0 sb=0 sd=0 mult=1 m=1

.control
op
let vpwr_a0 = -1e12 * i(VPWR0)
let vpb_a0  = -1e12 * i(VPB0)
let vpwr_a1 = -1e12 * i(VPWR1)
let vpb_a1  = -1e12 * i(VPB1)
print vpwr_a0 vpb_a0 vpwr_a1 vpb_a1
.endc
.end
