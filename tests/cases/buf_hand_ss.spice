* ----------------------------------------------------------------------
* buf_hand_ss.spice   Delay and output transition of the chosen buf_2
* ----------------------------------------------------------------------
*
* Hand-written deck at ss_100C_3v00 for the chosen point, Ln and Lp
* 0.8 um, N fingers 0.54 um and P fingers 1.35 um in both stages, one
* finger each. Each device carries the drawn diffusion of one finger,
* 0.265 um from the gate to the diffusion end, with ad and as of 0.265 W,
* pd and ps of 2 (W + 0.265), and nrd and nrs of 0.14 / W. The output
* carries the 20 fF load and the sweep's wiring estimate of 0.3 fF.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.option gmin=1e-18
.temp 100

VPWR vpwr 0 3.0
VIN  a    0 PWL(0 0 1n 0 1.375n 3.0 11n 3.0 11.375n 0)

* first stage
XMN1 mid a   0    0    sky130_fd_pr__nfet_g5v0d10v5 L=0.8 W=0.54 nf=1 ad=0.1431 as=0.1431 pd=1.61 ps=1.61 nrd=0.259259 nrs=0.259259 sa=0 sb=0 sd=0 mult=1 m=1
XMP1 mid a   vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 L=0.8 W=1.35 nf=1 ad=0.35775 as=0.35775 pd=3.23 ps=3.23 nrd=0.103704 nrs=0.103704 sa=0 sb=0 sd=0 mult=1 m=1

* second stage
XMN2 x   mid 0    0    sky130_fd_pr__nfet_g5v0d10v5 L=0.8 W=0.54 nf=1 ad=0.1431 as=0.1431 pd=1.61 ps=1.61 nrd=0.259259 nrs=0.259259 sa=0 sb=0 sd=0 mult=1 m=1
XMP2 x   mid vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 L=0.8 W=1.35 nf=1 ad=0.35775 as=0.35775 pd=3.23 ps=3.23 nrd=0.103704 nrs=0.103704 sa=0 sb=0 sd=0 mult=1 m=1

* load and wiring estimate
Cload   x 0 20f
Cwiring x 0 0.3f

.control
tran 2p 21n 0 5p
meas tran tplh  trig v(a) val=1.5 rise=1 targ v(x) val=1.5 rise=1
meas tran tphl  trig v(a) val=1.5 fall=1 targ v(x) val=1.5 fall=1
meas tran trise trig v(x) val=0.3 rise=1 targ v(x) val=2.7 rise=1
meas tran tfall trig v(x) val=2.7 fall=1 targ v(x) val=0.3 fall=1
.endc
.end
