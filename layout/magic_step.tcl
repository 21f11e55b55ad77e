# ----------------------------------------------------------------------
# magic_step.tcl   Run one Magic script and exit 1 on its error
# ----------------------------------------------------------------------
#
# Called as: CALOXA_STEP=SCRIPT magic -dnull -noconsole -rcfile RC
# layout/magic_step.tcl

# Source the step inside a catch and exit 1 on any error it lets out,
# because Magic 8.3.629 exits 0 after an uncaught Tcl error. The step is
# named in the environment, since Magic hands its command line to Tcl
# garbled.
if {![info exists env(CALOXA_STEP)] || $env(CALOXA_STEP) eq ""} {
    puts stderr "magic_step.tcl: CALOXA_STEP names no script"
    exit 1
}

# Magic falls back to its minimum technology when the rc file is missing
# and then draws nothing without an error, so the kit's must be loaded
if {![info exists env(PDK)] || [tech name] ne $env(PDK)} {
    set wanted [expr {[info exists env(PDK)] ? $env(PDK) : "a kit named by PDK"}]
    puts stderr "magic_step.tcl: technology [tech name] is loaded, not $wanted"
    exit 1
}
if {[catch {source $env(CALOXA_STEP)}]} {
    puts stderr "magic_step.tcl: $env(CALOXA_STEP): $::errorInfo"
    exit 1
}
quit -noprompt
