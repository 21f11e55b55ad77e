* ----------------------------------------------------------------------
* delay_standin.spice   Stand-in central cells for the delay bench
* ----------------------------------------------------------------------

* Behavioural copies of inv_1, buf_2 and clkbuf_4 with the ports of the
* cells. Each input is a capacitor to VGND. Each output ignores its input
* and follows a share of VPWR that ramps linearly at the times that the
* test sets for the cell, as CELL_rise_at and CELL_rise_span for the
* rising output and CELL_fall_at and CELL_fall_span for the falling one.
* CELL_reach is the share of the swing that each edge reaches, and
* CELL_input the input capacitance.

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
+   {clkbuf_4_rise_at} 0  {clkbuf_4_rise_at + clkbuf_4_rise_span} {clkbuf_4_reach}
+   {clkbuf_4_fall_at} {clkbuf_4_reach}  {clkbuf_4_fall_at + clkbuf_4_fall_span} 0)
BX X VGND V = v(VPWR, VGND) * v(share, VGND)
.ends
