# ----------------------------------------------------------------------
# magic_step_write.tcl   Step that writes one file and returns
# ----------------------------------------------------------------------

set handle [open $env(CALOXA_OUT) w]
puts $handle "written by [file tail [info script]]"
close $handle
