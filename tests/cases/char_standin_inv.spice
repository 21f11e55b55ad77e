* ----------------------------------------------------------------------
* char_standin_inv.spice   Switch inverter with figures known by hand
* ----------------------------------------------------------------------

* Each switch turns at half of 3.3 V with 100 kohm on, so the output is
* an RC edge from the crossing of the input: delay 0.6931 RC, transition
* 2.1972 RC, and no charge from VPWR beyond the load's. The input holds
* 2 fF, and 3.3 Gohm from VPWR to VGND leaks 1 nA with A low only.
.subckt caloxa__inv_1 VPWR VGND VPB VNB A Y
Sup     VPWR Y  VGND A  switch_low
Sdown   Y  VGND A  VGND switch_high
Cinput  A  VGND 2f
Sleak   VPWR leak VGND A switch_low
Rleak   leak VGND 3.3g
.model switch_high sw vt=1.65 vh=0 ron=100k roff=1e18
.model switch_low  sw vt=-1.65 vh=0 ron=100k roff=1e18
.ends caloxa__inv_1
