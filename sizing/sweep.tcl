# ----------------------------------------------------------------------
# sweep.tcl   Leakage against delay sweep of one cell
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] sizing.tcl]
source [file join [file dirname [file normalize [info script]]] buffer.tcl]

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh sizing/sweep.tcl CELL ?EXTRACTED_NETLIST?"
    exit 2
}

set start [clock milliseconds]
if {[catch {sizing::sweep {*}$argv} message]} {
    puts stderr "sizing: $message"
    exit 1
}
puts [format "sizing: done in %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
