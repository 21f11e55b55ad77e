# ----------------------------------------------------------------------
# magic_extract.test   Magic's extraction after a GDS write
# ----------------------------------------------------------------------
#
# Magic 8.3.629 drops the NMOS of inv_1 from an extraction that follows a
# GDS write in the same session, so the project's drivers extract first.
# Should a later Magic keep the device, the second case fails and those
# drivers may write GDS first again.

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests magic_extract_[pid]]
set probe   [file join $root tests cases magic_extract_probe.tcl]
set step    [file join $root layout magic_step.tcl]
set rc      [file join $env(PDK_ROOT) $env(PDK) libs.tech magic $env(PDK).magicrc]

# ----------------------------------------------------------------------
# Probe run
# ----------------------------------------------------------------------

# Device lines that Magic extracts from the committed cell, after a GDS
# write when order is gds
proc devices {cell order} {
    set folder [file join $::scratch $order]
    file mkdir $folder
    file copy -force [file join $::root mag $cell.mag] $folder
    set output [exec env HOME=$folder CALOXA_CELL=$cell CALOXA_OUT=$folder \
        CALOXA_ORDER=$order CALOXA_STEP=$::probe magic -dnull -noconsole -rcfile $::rc \
        $::step < /dev/null 2>@1]
    if {[lsearch -exact [split $output \n] "probe: done"] < 0} {
        error "the probe did not finish:\n$output"
    }
    set netlist [file join $folder $cell.spice]
    if {![file exists $netlist]} {
        error "the probe wrote no netlist"
    }
    set handle [open $netlist r]
    set lines [split [read $handle] \n]
    close $handle
    set found {}
    foreach line $lines {
        if {[regexp {^X\S+ .*sky130_fd_pr__([np]fet_g5v0d10v5)} $line -> model]} {
            lappend found $model
        }
    }
    return [lsort $found]
}

# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

test magic-extract-first {extraction first finds both devices of inv_1} -body {
    devices caloxa__inv_1 first
} -result {nfet_g5v0d10v5 pfet_g5v0d10v5}

test magic-extract-after-gds {extraction after a GDS write drops the NMOS of inv_1} -body {
    devices caloxa__inv_1 gds
} -result {pfet_g5v0d10v5}

# ----------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------

set failed $::tcltest::numTests(Failed)
file delete -force $scratch
cleanupTests
exit [expr {$failed > 0}]
