* ----------------------------------------------------------------------
* conb_power_standin.spice   Stand-in tie cells for the power-up bench
* ----------------------------------------------------------------------

* Behavioural copies of conb_1 and its rival with the ports of the cells.
* conb_1 holds HI at 0 and LO at its supply until release, and then
* puts them at the given shares of its supply. The rival is settled from
* the start. The holder nets exist so that the bench's .ic finds them.
.param release=0.999m high_share=1 low_share=0

.subckt caloxa__conb_1 VPWR VGND VPB VNB HI LO
BHI HI 0 V = time >= release ? high_share * v(VPWR) : 0
BLO LO 0 V = time >= release ? low_share * v(VPWR) : v(VPWR)
Rlow  hold_low  0 1k
Rhigh hold_high 0 1k
.ends
