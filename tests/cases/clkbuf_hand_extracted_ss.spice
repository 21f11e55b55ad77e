* ----------------------------------------------------------------------
* clkbuf_hand_extracted_ss.spice   Edges of the extracted clkbuf_4 into 50 fF
* ----------------------------------------------------------------------
*
* Hand-written deck at ss_100C_3v00 on the netlist that signoff extract
* writes for the drawn clkbuf_4, copied beside this deck as
* extracted.spice. Its ports are VPWR VGND VPB VNB A X.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include extracted.spice
.option gmin=1e-18
.temp 100

VPWR vpwr 0 3.0
VIN  a    0 PWL(0 0 1n 0 1.375n 3.0 11n 3.0 11.375n 0)

X0    vpwr 0 vpwr 0 a x caloxa__clkbuf_4
Cload x    0 50f

.control
tran 2p 21n 0 5p
meas tran tplh  trig v(a) val=1.5 rise=1 targ v(x) val=1.5 rise=1
meas tran tphl  trig v(a) val=1.5 fall=1 targ v(x) val=1.5 fall=1
meas tran trise trig v(x) val=0.3 rise=1 targ v(x) val=2.7 rise=1
meas tran tfall trig v(x) val=2.7 fall=1 targ v(x) val=0.3 fall=1
.endc
.end
