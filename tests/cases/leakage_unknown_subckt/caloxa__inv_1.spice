* ----------------------------------------------------------------------
* caloxa__inv_1.spice   Stand-in inverter calling an undefined subcircuit
* ----------------------------------------------------------------------

* ngspice stops on the unknown subcircuit and exits 1
.subckt caloxa__inv_1 VPWR VGND VPB VNB A Y
Rsupply VPWR VGND 3.3e12
Gstate  VPWR VGND A VGND 1e-13
Rwell   VPB VNB 6.6e12
Xmissing Y VGND caloxa__undefined
.ends caloxa__inv_1
