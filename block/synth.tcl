# ----------------------------------------------------------------------
# synth.tcl   Read a block's netlist against the typical Liberty
# ----------------------------------------------------------------------
#
# Run as: yosys -c block/synth.tcl, from the project's root, with
# CALOXA_BLOCK naming the folder under block/, CALOXA_BUILD the build
# folder and CALOXA_RUN the run folder.

yosys -import

source [file join [file dirname [file normalize [info script]]] environment.tcl]
environment::require {CALOXA_BLOCK CALOXA_BUILD CALOXA_RUN}
set block   $::env(CALOXA_BLOCK)
set run     $::env(CALOXA_RUN)
set liberty [file join $::env(CALOXA_BUILD) lib caloxa__tt_025C_3v30.lib]
set netlist [file join $run synth.v]
source [file join block $block floorplan.tcl]
file delete $netlist

# Cells as black boxes
read_liberty -lib $liberty
read_verilog [file join block $block $block.v]

# The netlist is structural, so nothing is mapped or optimised. The
# checks stop on a missing cell, an undriven or doubly driven net.
hierarchy -check -top $floorplan::top
check -assert -noinit
stat -liberty $liberty

write_verilog -noattr -noexpr $netlist
