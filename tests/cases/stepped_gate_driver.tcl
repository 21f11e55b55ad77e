# ----------------------------------------------------------------------
# stepped_gate_driver.tcl   Magic side of the stepped gate checks
# ----------------------------------------------------------------------

set cell   $env(STEPPED_CELL)
set tap    $env(STEPPED_TAP)
set folder $env(STEPPED_FOLDER)

# Rule messages and marker counts of the full rules over the current cell,
# its subcells included
proc full_rules {} {
    select top cell
    drc check
    drc catchup
    set rules {}
    foreach {text areas} [drc listall why] {
        lappend rules $text [llength $areas]
    }
    return $rules
}

if {[catch {
    cd $folder
    snap internal
    drc off

    # Extract before the GDS write. Magic 8.3.629 drops the NMOS of inv_1
    # from an extraction that follows a GDS write in the same session.
    load $cell
    select top cell
    extract all
    ext2spice lvs
    ext2spice -o [file join $folder $cell.spice]
    set bbox [property FIXED_BBOX]

    drc style drc(full)
    if {[drc list style] ne "drc(full)"} {
        error "DRC style drc(full) could not be set"
    }
    set alone [full_rules]
    gds write [file join $folder $cell.gds]

    # the cell between two taps, as it stands in a row
    load $tap
    set tap_width [lindex [property FIXED_BBOX] 2]
    load row
    box values 0 0 0 0
    getcell $tap
    box values $tap_width 0 $tap_width 0
    getcell $cell
    set right [expr {$tap_width + [lindex $bbox 2]}]
    box values $right 0 $right 0
    getcell $tap
    set row [full_rules]
    gds write [file join $folder row.gds]

    set handle [open [file join $folder results.tcl] w]
    puts $handle [list bbox $bbox alone $alone row $row]
    close $handle
} message]} {
    puts stderr "stepped_gate_driver.tcl: $message"
    exit 1
}
quit -noprompt
