* ----------------------------------------------------------------------
* tap.spice   Supply current of tap_1 as placed in a row
* ----------------------------------------------------------------------

* wells tied to the rails as in a row
Xtap VPWR VGND VPWR VGND caloxa__tap_1
Vpwr VPWR 0 {vdd}
Vgnd VGND 0 0

.control
op
let leakage_na = -i(Vpwr) * 1e9
let ground_na  = i(Vgnd) * 1e9
print leakage_na
print ground_na
.endc
.end
