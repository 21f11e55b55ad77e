# ----------------------------------------------------------------------
# magic_step_garbled.tcl   Step whose last command lacks its close-brace
# ----------------------------------------------------------------------

set handle [open $env(CALOXA_OUT) w]
puts $handle "written by [file tail [info script]]"
close $handle
if {1} {
    puts "never run"
