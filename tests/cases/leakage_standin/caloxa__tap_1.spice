* ----------------------------------------------------------------------
* caloxa__tap_1.spice   Stand-in tap of a supply current near zero
* ----------------------------------------------------------------------

* At 3.3 V: 1e-16 A from VPWR, 3.3e-4 pW, under the check's floor
.subckt caloxa__tap_1 VPWR VGND
Rsupply VPWR VGND 3.3e16
.ends caloxa__tap_1
