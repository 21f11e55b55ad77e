* ----------------------------------------------------------------------
* caloxa__inv_1.spice   Stand-in inverter cut off before its .subckt line
* ----------------------------------------------------------------------

Rsupply VPWR VGND 3.3e12
Gstate  VPWR VGND A VGND 1e-13
.ends caloxa__inv_1
