* ----------------------------------------------------------------------
* conb_power_rival.spice   Stand-in rival for the power-up bench
* ----------------------------------------------------------------------

.subckt conb_pair VPWR VGND VPB VNB HI LO
BHI HI 0 V = v(VPWR)
BLO LO 0 V = 0
.ends
