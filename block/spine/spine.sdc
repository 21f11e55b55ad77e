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

# Each clock output must settle before the next edge of clk
set_output_delay -clock clk 0.0 [get_ports {clk_out[*] clk_buf[*] clk_n}]
