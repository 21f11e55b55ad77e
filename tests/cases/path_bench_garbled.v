// ----------------------------------------------------------------------
// path_bench_garbled.v   Case netlist whose branch lacks a parenthesis
// ----------------------------------------------------------------------

module caloxa_spine (clk,
    clk_n,
    tie_hi,
    tie_lo,
    clk_buf,
    clk_out,
    VGND,
    VPWR);
 input clk;
 output clk_n;
 output tie_hi;
 output tie_lo;
 output [0:0] clk_buf;
 output [0:0] clk_out;
 inout VGND;
 inout VPWR;

 wire clk_root;

 caloxa__tap_1 TAP_TAPCELL_ROW_0_1 ();
 caloxa__clkbuf_4 branch_0 (.A(clk_root),
    .X(clk_out[0]);
 caloxa__buf_2 drive_0 (.A(clk_root),
    .X(clk_buf[0]));
 caloxa__inv_1 invert (.A(clk_root),
    .Y(clk_n));
 caloxa__clkbuf_4 root (.A(clk),
    .X(clk_root));
 caloxa__conb_1 tie (.HI(tie_hi),
    .LO(tie_lo));
endmodule
