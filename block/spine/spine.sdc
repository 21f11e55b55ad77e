# ----------------------------------------------------------------------
# spine.sdc   Constraints of block A at 1 MHz
# ----------------------------------------------------------------------

create_clock -name clk -period 1000.0 [get_ports clk]

# Input ramp of the specification's delay rows
set_input_transition 0.3 [get_ports clk]

# Loads of the specification's delay rows, where clk_n drives four inv_1
# inputs of 3.30 fF each in the slow Liberty
set_load 0.050 [get_ports {clk_out[*]}]
set_load 0.020 [get_ports {clk_buf[*]}]
set_load 0.013 [get_ports clk_n]

# Each output arrives within the sum of the delay limits of the cells on
# its path, from either edge of clk, with clkbuf_4 at 1.00 ns, buf_2 at
# 0.90 ns and inv_1 at 0.60 ns
set_max_delay 2.00 -from [get_ports clk] -to [get_ports {clk_out[*]}]
set_max_delay 1.90 -from [get_ports clk] -to [get_ports {clk_buf[*]}]
set_max_delay 1.60 -from [get_ports clk] -to [get_ports clk_n]

# Each branch output meets clkbuf_4's transition limit
set_max_transition 0.60 [get_ports {clk_out[*]}]
