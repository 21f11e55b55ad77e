* ----------------------------------------------------------------------
* conb.spice   Output levels of conb_1 under a 10 uA load
* ----------------------------------------------------------------------

* Each output is loaded in a copy of its own, as the tie record loads them,
* so that each row reads one output alone
Xhigh VPWR VGND VPWR VGND hi free_lo caloxa__conb_1
Xlow  VPWR VGND VPWR VGND free_hi lo caloxa__conb_1
Vpwr  VPWR 0 {vdd}
Vgnd  VGND 0 0

* HI sources the load to VGND and LO sinks it from VPWR, each through a
* sense source whose current the deck prints, so that a load turned round
* or lost fails its row
Vhigh_load hi        hi_load 0
Ihigh      hi_load   VGND    10u
Ilow       VPWR      lo_load 10u
Vlow_load  lo_load   lo      0

.control
op
let hi_drop_mv = (v(VPWR) - v(hi)) * 1e3
let lo_rise_mv = (v(lo) - v(VGND)) * 1e3
let hi_load_ua = i(Vhigh_load) * 1e6
let lo_load_ua = i(Vlow_load) * 1e6
print hi_drop_mv
print lo_rise_mv
print hi_load_ua
print lo_load_ua
.endc
.end
