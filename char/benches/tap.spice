* ----------------------------------------------------------------------
* tap.spice   Supply current of tap_1 as placed in a row
* ----------------------------------------------------------------------

* tap_1 ties the wells to its rails itself
Xtap VPWR VGND caloxa__tap_1
Vpwr VPWR 0 {vdd}
Vgnd VGND 0 0

* Magic extracts no well junction, so the nwell junction under one site is
* added here: 0.48 um by 2.405 um from the nwell edge to the VPWR edge, and
* 0.48 um of nwell edge. The nwell beyond the VPWR edge belongs to the
* flipped row above.
Xwell VGND VPWR sky130_fd_pr__model__parasitic__diode_pd2nw area=1.1544 perim=0.48

.control
op
let leakage_na = -i(Vpwr) * 1e9
let ground_na  = i(Vgnd) * 1e9
print leakage_na
print ground_na
.endc
.end
