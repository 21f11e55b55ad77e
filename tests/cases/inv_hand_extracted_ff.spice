* ----------------------------------------------------------------------
* inv_hand_extracted_ff.spice   Leakage of the extracted inv_1
* ----------------------------------------------------------------------
*
* Hand-written deck at ff_125C_3v60 on the netlist that signoff extract
* writes for the drawn inv_1, copied beside this deck as extracted.spice,
* once for A=0 and once for A=1. Its ports are VPWR VGND VPB VNB A Y.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include extracted.spice
.option gmin=1e-18
.temp 125

VPWR0 vpwr0 0 3.6
VPB0  vpb0  0 3.6
VPWR1 vpwr1 0 3.6
VPB1  vpb1  0 3.6
VA1   a1    0 3.6

X0 vpwr0 0 vpb0 0 0  y0 caloxa__inv_1
X1 vpwr1 0 vpb1 0 a1 y1 caloxa__inv_1

.control
op
let total_a0 = -1e12 * (i(VPWR0) + i(VPB0))
let total_a1 = -1e12 * (i(VPWR1) + i(VPB1))
print total_a0 total_a1
.endc
.end
