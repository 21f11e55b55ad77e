* ----------------------------------------------------------------------
* leakage_hand_tt.spice   Hand deck of the leakage_hand_tt.lib values
* ----------------------------------------------------------------------
*
* Runs from the project's root after make extract, with the settings of
* the .spiceinit that the check writes. Each copy has its own VPWR and
* VPB sources, and its leakage in pW is -(I(VPWR) + I(VPB)) times 3.3 V
* times 1e12.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option gmin=1e-18
.temp 25

.include build/extracted/caloxa__inv_1.spice
.include build/extracted/caloxa__conb_1.spice

VA0 a0 0 0
VA1 a1 0 3.3

* inv_1, A low
VPWR0 vpwr0 0 3.3
VPB0  vpb0  0 3.3
X0 vpwr0 0 vpb0 0 a0 y0 caloxa__inv_1

* inv_1, A high
VPWR1 vpwr1 0 3.3
VPB1  vpb1  0 3.3
X1 vpwr1 0 vpb1 0 a1 y1 caloxa__inv_1

* conb_1
VPWR2 vpwr2 0 3.3
VPB2  vpb2  0 3.3
X2 vpwr2 0 vpb2 0 hi2 lo2 caloxa__conb_1

.control
set numdgt=12
op
let inv_low_pw  = -(i(vpwr0) + i(vpb0)) * 3.3e12
let inv_high_pw = -(i(vpwr1) + i(vpb1)) * 3.3e12
let conb_pw     = -(i(vpwr2) + i(vpb2)) * 3.3e12
print inv_low_pw
print inv_high_pw
print conb_pw
.endc
.end
