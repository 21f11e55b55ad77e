* ----------------------------------------------------------------------
* conb_power_rival_garbled.spice   Rival netlist cut short
* ----------------------------------------------------------------------

.subckt conb_pair VPWR VGND VPB VNB HI LO
BHI HI 0 V = v(VPWR
