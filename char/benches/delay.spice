* ----------------------------------------------------------------------
* delay.spice   Delay and output transition of the central cells
* ----------------------------------------------------------------------

Vpwr VPWR 0 {vdd}
Vgnd VGND 0 0

* One ramp feeds all three cells. It takes 0.375 ns from 0 to the supply,
* which is 0.3 ns from 10 to 90 percent, rising at 1 ns and falling at
* 11 ns.
Vin A 0 PWL(0 0 1n 0 1.375n {vdd} 11n {vdd} 11.375n 0)

* ----------------------------------------------------------------------
* Cells and loads
* ----------------------------------------------------------------------

* inv_1 into the inputs of four more inv_1, their outputs open. All four
* take their charge through Vinv_load and the first also through
* Vinv_first, so that the deck can count them.
Xinv        VPWR VGND VPWR VGND A         inv_y    caloxa__inv_1
Vinv_load   inv_y     inv_load   0
Vinv_first  inv_load  inv_first  0
Xinv_load1  VPWR VGND VPWR VGND inv_first inv_free1 caloxa__inv_1
Xinv_load2  VPWR VGND VPWR VGND inv_load  inv_free2 caloxa__inv_1
Xinv_load3  VPWR VGND VPWR VGND inv_load  inv_free3 caloxa__inv_1
Xinv_load4  VPWR VGND VPWR VGND inv_load  inv_free4 caloxa__inv_1

* buf_2 into 20 fF
Xbuf        VPWR VGND VPWR VGND A         buf_x    caloxa__buf_2
Vbuf_load   buf_x     buf_load   0
Cbuf        buf_load  VGND       20f

* clkbuf_4 into 50 fF
Xclkbuf     VPWR VGND VPWR VGND A         clk_x    caloxa__clkbuf_4
Vclk_load   clk_x     clk_load   0
Cclk        clk_load  VGND       50f

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------

* Rise and fall name the output's edge, as in Liberty. Delay runs from the
* input at 50 percent to the output at 50 percent, transition from 10 to
* 90 percent of the output's swing. A measure that fails leaves its vector
* undefined, so the let that scales it fails and its figure is not
* printed.
.control
tran 2p 21n 0 5p

let supply = v(VPWR)[0]
let half   = 0.5 * supply
let low    = 0.1 * supply
let high   = 0.9 * supply

* inv_1
meas tran inv_fall_s      trig v(A)     val=$&half rise=1 targ v(inv_y) val=$&half fall=1
meas tran inv_rise_s      trig v(A)     val=$&half fall=1 targ v(inv_y) val=$&half rise=1
meas tran inv_fall_edge_s trig v(inv_y) val=$&high fall=1 targ v(inv_y) val=$&low  fall=1
meas tran inv_rise_edge_s trig v(inv_y) val=$&low  rise=1 targ v(inv_y) val=$&high rise=1
let inv_1_rise_ns            = inv_rise_s * 1e9
let inv_1_fall_ns            = inv_fall_s * 1e9
let inv_1_rise_transition_ns = inv_rise_edge_s * 1e9
let inv_1_fall_transition_ns = inv_fall_edge_s * 1e9
print inv_1_rise_ns
print inv_1_fall_ns
print inv_1_rise_transition_ns
print inv_1_fall_transition_ns

* buf_2
meas tran buf_rise_s      trig v(A)     val=$&half rise=1 targ v(buf_x) val=$&half rise=1
meas tran buf_fall_s      trig v(A)     val=$&half fall=1 targ v(buf_x) val=$&half fall=1
meas tran buf_rise_edge_s trig v(buf_x) val=$&low  rise=1 targ v(buf_x) val=$&high rise=1
meas tran buf_fall_edge_s trig v(buf_x) val=$&high fall=1 targ v(buf_x) val=$&low  fall=1
let buf_2_rise_ns            = buf_rise_s * 1e9
let buf_2_fall_ns            = buf_fall_s * 1e9
let buf_2_rise_transition_ns = buf_rise_edge_s * 1e9
let buf_2_fall_transition_ns = buf_fall_edge_s * 1e9
print buf_2_rise_ns
print buf_2_fall_ns
print buf_2_rise_transition_ns
print buf_2_fall_transition_ns

* clkbuf_4
meas tran clk_rise_s      trig v(A)     val=$&half rise=1 targ v(clk_x) val=$&half rise=1
meas tran clk_fall_s      trig v(A)     val=$&half fall=1 targ v(clk_x) val=$&half fall=1
meas tran clk_rise_edge_s trig v(clk_x) val=$&low  rise=1 targ v(clk_x) val=$&high rise=1
meas tran clk_fall_edge_s trig v(clk_x) val=$&high fall=1 targ v(clk_x) val=$&low  fall=1
let clkbuf_4_rise_ns            = clk_rise_s * 1e9
let clkbuf_4_fall_ns            = clk_fall_s * 1e9
let clkbuf_4_rise_transition_ns = clk_rise_edge_s * 1e9
let clkbuf_4_fall_transition_ns = clk_fall_edge_s * 1e9
print clkbuf_4_rise_ns
print clkbuf_4_fall_ns
print clkbuf_4_rise_transition_ns
print clkbuf_4_fall_transition_ns

* ----------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------

* Each load is the charge through its sense source over the output's
* rising half period, divided by the output's swing. An output that
* swings less than half the supply prints no load, since the quotient
* would mean nothing.
meas tran inv_charge   integ i(Vinv_load)  from=11n to=21n
meas tran inv_first_q  integ i(Vinv_first) from=11n to=21n
meas tran inv_start    find  v(inv_y)      at=11n
meas tran inv_end      find  v(inv_y)      at=21n
meas tran buf_charge   integ i(Vbuf_load)  from=1n  to=11n
meas tran buf_start    find  v(buf_x)      at=1n
meas tran buf_end      find  v(buf_x)      at=11n
meas tran clk_charge   integ i(Vclk_load)  from=1n  to=11n
meas tran clk_start    find  v(clk_x)      at=1n
meas tran clk_end      find  v(clk_x)      at=11n

let inv_swing = inv_end - inv_start
let buf_swing = buf_end - buf_start
let clk_swing = clk_end - clk_start

if inv_swing gt half
  let inv_1_load_ff     = 1e15 * inv_charge / inv_swing
  let inv_1_load_inputs = inv_charge / inv_first_q
  print inv_1_load_ff
  print inv_1_load_inputs
else
  echo "inv_1 output swings less than half the supply, no load figure"
end
if buf_swing gt half
  let buf_2_load_ff = 1e15 * buf_charge / buf_swing
  print buf_2_load_ff
else
  echo "buf_2 output swings less than half the supply, no load figure"
end
if clk_swing gt half
  let clkbuf_4_load_ff = 1e15 * clk_charge / clk_swing
  print clkbuf_4_load_ff
else
  echo "clkbuf_4 output swings less than half the supply, no load figure"
end
.endc
.end
