* ----------------------------------------------------------------------
* conb.spice   Output levels of conb_1 under a 10 uA load
* ----------------------------------------------------------------------

* Each output is loaded in a copy of its own. With both outputs of one copy
* loaded by ideal current sources the pair has a second operating point,
* where both devices carry the load half on, and the solver may settle there.
Xhigh VPWR VGND VPWR VGND hi free_lo caloxa__conb_1
Xlow  VPWR VGND VPWR VGND free_hi lo caloxa__conb_1
Vpwr  VPWR 0 {vdd}
Vgnd  VGND 0 0

* HI sources the load to VGND and LO sinks it from VPWR
Ihigh hi   VGND 10u
Ilow  VPWR lo   10u

.control
op
let hi_drop_mv = (v(VPWR) - v(hi)) * 1e3
let lo_rise_mv = (v(lo) - v(VGND)) * 1e3
print hi_drop_mv
print lo_rise_mv
.endc
.end
