# ----------------------------------------------------------------------
# magic_step_error.tcl   Step that writes one file, then fails
# ----------------------------------------------------------------------

set handle [open $env(CALOXA_OUT) w]
puts $handle "written by [file tail [info script]]"
close $handle
error "planted error after the write"
