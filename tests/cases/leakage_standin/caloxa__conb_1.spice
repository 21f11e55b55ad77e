* ----------------------------------------------------------------------
* caloxa__conb_1.spice   Stand-in tie cell of exact supply currents
* ----------------------------------------------------------------------

* At 3.3 V: 0.1 pA from VPWR and 0.1 pA from VPB
.subckt caloxa__conb_1 VPWR VGND VPB VNB HI LO
Rsupply VPWR VGND 3.3e13
Rwell   VPB VNB 3.3e13
Rhigh   HI VPWR 1e6
Rlow    LO VGND 1e6
.ends caloxa__conb_1
