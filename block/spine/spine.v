// ----------------------------------------------------------------------
// spine.v   Clock spine of block A from the central cells
// ----------------------------------------------------------------------

module caloxa_spine (clk, clk_out, clk_n, clk_buf, tie_hi, tie_lo);
  input        clk;
  output [3:0] clk_out;
  output       clk_n;
  output [1:0] clk_buf;
  output       tie_hi;
  output       tie_lo;

  wire clk_root;

  // Root and four branches
  caloxa__clkbuf_4 root     (.A(clk),      .X(clk_root));
  caloxa__clkbuf_4 branch_0 (.A(clk_root), .X(clk_out[0]));
  caloxa__clkbuf_4 branch_1 (.A(clk_root), .X(clk_out[1]));
  caloxa__clkbuf_4 branch_2 (.A(clk_root), .X(clk_out[2]));
  caloxa__clkbuf_4 branch_3 (.A(clk_root), .X(clk_out[3]));

  // Inverted and buffered clocks
  caloxa__inv_1    invert   (.A(clk_root), .Y(clk_n));
  caloxa__buf_2    drive_0  (.A(clk_root), .X(clk_buf[0]));
  caloxa__buf_2    drive_1  (.A(clk_root), .X(clk_buf[1]));

  // Tie outputs
  caloxa__conb_1   tie      (.HI(tie_hi),  .LO(tie_lo));
endmodule
