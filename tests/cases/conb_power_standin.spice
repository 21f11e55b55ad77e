* ----------------------------------------------------------------------
* conb_power_standin.spice   Stand-in tie cells for the power-up bench
* ----------------------------------------------------------------------

* Behavioural copy of conb_1 with the ports of the cell. It holds HI at 0
* until release_high and LO at its supply until release_low, then puts
* them at the given shares of its supply, and at full_high and full_low
* puts them on their rails. The test that includes it sets the six
* parameters. The holder nets exist so that the bench's .ic finds them.
.subckt caloxa__conb_1 VPWR VGND VPB VNB HI LO
BHI HI 0 V = time >= release_high ? (time >= full_high ? v(VPWR) : high_share * v(VPWR)) : 0
BLO LO 0 V = time >= release_low ? (time >= full_low ? 0 : low_share * v(VPWR)) : v(VPWR)
Rlow  hold_low  0 1k
Rhigh hold_high 0 1k
.ends
