* ----------------------------------------------------------------------
* delay_standin_garbled.spice   Stand-in cells cut off mid-subcircuit
* ----------------------------------------------------------------------

* The stand-in cells of delay_standin.spice, cut off inside clkbuf_4 as a
* netlist that was written only in part

.subckt caloxa__inv_1 VPWR VGND VPB VNB A Y
Cinput A VGND {inv_1_input}
Vshare share VGND PWL(0 1
+   {inv_1_fall_at} 1  {inv_1_fall_at + inv_1_fall_span} {1 - inv_1_reach}
+   {inv_1_rise_at} {1 - inv_1_reach}  {inv_1_rise_at + inv_1_rise_span} 1)
BY Y VGND V = v(VPWR, VGND) * v(share, VGND)
.ends

.subckt caloxa__buf_2 VPWR VGND VPB VNB A X
Cinput A VGND {buf_2_input}
Vshare share VGND PWL(0 0
+   {buf_2_rise_at} 0  {buf_2_rise_at + buf_2_rise_span} {buf_2_reach}
+   {buf_2_fall_at} {buf_2_reach}  {buf_2_fall_at + buf_2_fall_span} 0)
BX X VGND V = v(VPWR, VGND) * v(share, VGND)
.ends

.subckt caloxa__clkbuf_4 VPWR VGND VPB VNB A X
Cinput A VGND {clkbuf_4_input}
Vshare share VGND PWL(0 0
