* ----------------------------------------------------------------------
* inv_hand_ss.spice   Fanout-of-four delay of the chosen inv_1
* ----------------------------------------------------------------------
*
* Hand-written deck at ss_100C_3v00 for the chosen point, Ln 0.93 um,
* Lp 0.6 um, Wn 0.42 um, Wp 0.63 um, nf 1. Each device carries the drawn
* diffusion of one finger, 0.265 um from the gate to the diffusion end,
* with ad and as of 0.265 W, pd and ps of 2 (W + 0.265), and nrd and nrs
* of 0.14 / W, the models' default. The driven node carries the sweep's
* wiring estimate, 0.3 fF for the driver's output and 0.8 fF for each
* load's input.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.option gmin=1e-18
.temp 100

VPWR vpwr 0 3.0
VIN  a    0 PWL(0 0 1n 0 1.375n 3.0 6n 3.0 6.375n 0)

* driver
XMN0 y  a 0    0    sky130_fd_pr__nfet_g5v0d10v5 L=0.93 W=0.42 nf=1 ad=0.1113 as=0.1113 pd=1.37 ps=1.37 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 m=1
XMP0 y  a vpwr   vpwr sky130_fd_pr__pfet_g5v0d10v5 L=0.6 W=0.63 nf=1 ad=0.16695 as=0.16695 pd=1.79 ps=1.79 nrd=0.222222 nrs=0.222222 sa=0 sb=0 sd=0 mult=1 m=1

* four loads
XMN1 z1 y 0    0    sky130_fd_pr__nfet_g5v0d10v5 L=0.93 W=0.42 nf=1 ad=0.1113 as=0.1113 pd=1.37 ps=1.37 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 m=1
XMP1 z1 y vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 L=0.6 W=0.63 nf=1 ad=0.16695 as=0.16695 pd=1.79 ps=1.79 nrd=0.222222 nrs=0.222222 sa=0 sb=0 sd=0 mult=1 m=1
XMN2 z2 y 0    0    sky130_fd_pr__nfet_g5v0d10v5 L=0.93 W=0.42 nf=1 ad=0.1113 as=0.1113 pd=1.37 ps=1.37 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 m=1
XMP2 z2 y vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 L=0.6 W=0.63 nf=1 ad=0.16695 as=0.16695 pd=1.79 ps=1.79 nrd=0.222222 nrs=0.222222 sa=0 sb=0 sd=0 mult=1 m=1
XMN3 z3 y 0    0    sky130_fd_pr__nfet_g5v0d10v5 L=0.93 W=0.42 nf=1 ad=0.1113 as=0.1113 pd=1.37 ps=1.37 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 m=1
XMP3 z3 y vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 L=0.6 W=0.63 nf=1 ad=0.16695 as=0.16695 pd=1.79 ps=1.79 nrd=0.222222 nrs=0.222222 sa=0 sb=0 sd=0 mult=1 m=1
XMN4 z4 y 0    0    sky130_fd_pr__nfet_g5v0d10v5 L=0.93 W=0.42 nf=1 ad=0.1113 as=0.1113 pd=1.37 ps=1.37 nrd=0.333333 nrs=0.333333 sa=0 sb=0 sd=0 mult=1 m=1
XMP4 z4 y vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 L=0.6 W=0.63 nf=1 ad=0.16695 as=0.16695 pd=1.79 ps=1.79 nrd=0.222222 nrs=0.222222 sa=0 sb=0 sd=0 mult=1 m=1

* wiring estimate
Coutput y 0 0.3f
Cinput1 y 0 0.8f
Cinput2 y 0 0.8f
Cinput3 y 0 0.8f
Cinput4 y 0 0.8f

.control
tran 2p 11n 0 5p
meas tran tphl trig v(a) val=1.5 rise=1 targ v(y) val=1.5 fall=1
meas tran tplh trig v(a) val=1.5 fall=1 targ v(y) val=1.5 rise=1
.endc
.end
