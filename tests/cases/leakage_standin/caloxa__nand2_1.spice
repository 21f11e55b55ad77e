* ----------------------------------------------------------------------
* caloxa__nand2_1.spice   Stand-in two-input cell of exact supply currents
* ----------------------------------------------------------------------

* At 3.3 V: 1 pA from VPWR, 0.33 pA more with A high, 0.66 pA more with
* B high, and 0.5 pA from VPB
.subckt caloxa__nand2_1 VPWR VGND VPB VNB A B Y
Rsupply VPWR VGND 3.3e12
Gfirst  VPWR VGND A VGND 1e-13
Gsecond VPWR VGND B VGND 2e-13
Rwell   VPB VNB 6.6e12
Routput Y VGND 1e6
.ends caloxa__nand2_1
