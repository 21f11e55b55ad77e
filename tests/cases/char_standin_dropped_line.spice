* ----------------------------------------------------------------------
* char_standin_dropped_line.spice   Switch inverter with a line ngspice drops
* ----------------------------------------------------------------------

* The switch inverter of char_standin_inv.spice with one more line.
* Rbroken has no value, so ngspice warns, ignores the line and exits 0.
.subckt caloxa__inv_1 VPWR VGND VPB VNB A Y
Sup     VPWR Y  VGND A  switch_low
Sdown   Y  VGND A  VGND switch_high
Cinput  A  VGND 2f
Sleak   VPWR leak VGND A switch_low
Rleak   leak VGND 3.3g
Rbroken Y  VGND
.model switch_high sw vt=1.65 vh=0 ron=100k roff=1e18
.model switch_low  sw vt=-1.65 vh=0 ron=100k roff=1e18
.ends caloxa__inv_1
