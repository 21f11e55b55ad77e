* ----------------------------------------------------------------------
* caloxa__inv_1.spice   Stand-in inverter with a resistor line ngspice drops
* ----------------------------------------------------------------------

* Rbroken has no value, so ngspice warns, ignores the line and exits 0
.subckt caloxa__inv_1 VPWR VGND VPB VNB A Y
Rsupply VPWR VGND 3.3e12
Gstate  VPWR VGND A VGND 1e-13
Rwell   VPB VNB 6.6e12
Routput Y VGND 1e6
Rbroken Y VGND
.ends caloxa__inv_1
