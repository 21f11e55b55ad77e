* ----------------------------------------------------------------------
* conb_hand_tt.spice   Output levels of the chosen conb_1 at tt
* ----------------------------------------------------------------------
*
* Hand-written deck at tt_025C_3v30 for the chosen point, Ln 0.5 um,
* Wn 0.42 um, Lp 0.5 um, Wp 1.26 um, one finger each, with both holders
* at 0.42 um and 0.5 um. HI sources 10 uA in the first copy and LO sinks
* 10 uA in the second.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option gmin=1e-18
.temp 25

VPWR vpwr 0 3.3

* HI loaded, LO open
XMP1  hi1   gp1 vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1.26 nf=1 ad=0.3339 as=0.1764 pd=3.05 ps=1.54 nrd=0.111111 nrs=0.111111 sa=0 sb=0 sd=0 mult=1 m=1
XMNH1 gp1   gp1 0    0    sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad=0.1113 as=0.0588 pd=1.37 ps=0.70 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 m=1
XMN1  lo1   gn1 0    0    sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad=0.1113 as=0.0588 pd=1.37 ps=0.70 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 m=1
XMPH1 gn1   gn1 vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad=0.1113 as=0.0588 pd=1.37 ps=0.70 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 m=1
I1 hi1 0 10u

* LO loaded, HI open
XMP2  hi2   gp2 vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1.26 nf=1 ad=0.3339 as=0.1764 pd=3.05 ps=1.54 nrd=0.111111 nrs=0.111111 sa=0 sb=0 sd=0 mult=1 m=1
XMNH2 gp2   gp2 0    0    sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad=0.1113 as=0.0588 pd=1.37 ps=0.70 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 m=1
XMN2  lo2   gn2 0    0    sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad=0.1113 as=0.0588 pd=1.37 ps=0.70 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 m=1
XMPH2 gn2   gn2 vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad=0.1113 as=0.0588 pd=1.37 ps=0.70 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 m=1
I2 vpwr lo2 10u

.control
op
let hi_drop_mv = (3.3 - v(hi1)) * 1e3
let lo_rise_mv = v(lo2) * 1e3
print hi_drop_mv lo_rise_mv
.endc
.end
