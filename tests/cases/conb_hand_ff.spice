* ----------------------------------------------------------------------
* conb_hand_ff.spice   Leakage of the chosen conb_1 at ff_125C_3v60
* ----------------------------------------------------------------------
*
* Hand-written deck of the chosen point with both outputs open. Every
* junction and channel sits at zero bias in the held state, so the cell
* draws only the nwell junction under its 5 sites, 2.40 um by 2.405 um
* from the nwell edge to the VPWR edge, with 2.40 um of nwell edge.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.option gmin=1e-18
.temp 125

VPWR vpwr 0 3.6
VPB  vpb  0 3.6

XMP  hi   gp vpwr vpb sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1.26 nf=1 ad=0.3339 as=0.1764 pd=3.05 ps=1.54 nrd=0.111111 nrs=0.111111 sa=0 sb=0 sd=0 mult=1 m=1
XMNH gp   gp 0    0   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad=0.1113 as=0.0588 pd=1.37 ps=0.70 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 m=1
XMN  lo   gn 0    0   sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad=0.1113 as=0.0588 pd=1.37 ps=0.70 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 m=1
XMPH gn   gn vpwr vpb sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad=0.1113 as=0.0588 pd=1.37 ps=0.70 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 m=1
XWELL 0 vpb sky130_fd_pr__model__parasitic__diode_pd2nw area=5.772 perim=2.4

.control
op
let leakage_pa = -(i(VPWR) + i(VPB)) * 1e12
print leakage_pa
.endc
.end
