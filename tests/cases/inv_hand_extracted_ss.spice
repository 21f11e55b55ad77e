* ----------------------------------------------------------------------
* inv_hand_extracted_ss.spice   Fanout-of-four delay of the extracted inv_1
* ----------------------------------------------------------------------
*
* Hand-written deck at ss_100C_3v00 on the netlist that signoff extract
* writes for the drawn inv_1, copied beside this deck as extracted.spice.
* Its ports are VPWR VGND VPB VNB A Y.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include extracted.spice
.option gmin=1e-18
.temp 100

VPWR vpwr 0 3.0
VIN  a    0 PWL(0 0 1n 0 1.375n 3.0 6n 3.0 6.375n 0)

* driver and four loads
X0 vpwr 0 vpwr 0 a y  caloxa__inv_1
X1 vpwr 0 vpwr 0 y z1 caloxa__inv_1
X2 vpwr 0 vpwr 0 y z2 caloxa__inv_1
X3 vpwr 0 vpwr 0 y z3 caloxa__inv_1
X4 vpwr 0 vpwr 0 y z4 caloxa__inv_1

.control
tran 2p 11n 0 5p
meas tran tphl trig v(a) val=1.5 rise=1 targ v(y) val=1.5 fall=1
meas tran tplh trig v(a) val=1.5 fall=1 targ v(y) val=1.5 rise=1
.endc
.end
