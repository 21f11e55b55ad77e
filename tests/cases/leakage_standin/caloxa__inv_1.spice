* ----------------------------------------------------------------------
* caloxa__inv_1.spice   Stand-in inverter of exact supply currents
* ----------------------------------------------------------------------

* At VDD: VDD / 3.3e12 from VPWR, 1e-13 A per volt of A more, and
* VDD / 6.6e12 from VPB. At 3.3 V that is 1.5 pA with A low and 1.83 pA
* with A high.
.subckt caloxa__inv_1 VPWR VGND VPB VNB A Y
Rsupply VPWR VGND 3.3e12
Gstate  VPWR VGND A VGND 1e-13
Rwell   VPB VNB 6.6e12
Routput Y VGND 1e6
.ends caloxa__inv_1
