# ----------------------------------------------------------------------
# ring_driver.tcl   Magic side of the ring procedure tests
# ----------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] .. ..]]
if {[catch {source [file join $root layout devices.tcl]} message]} {
    puts stderr "ring_driver.tcl: $message"
    exit 1
}

# Paint types in the current cell
proc painted {} {
    box -10um -10um 10um 10um
    select area
    set layers [lindex [what -list] 0]
    select clear
    return $layers
}

proc run_case {call} {
    set dev::hints {}
    set status [catch {dev::ring::draw {*}$call} value]
    set layers [painted]

    box -10um -10um 10um 10um
    cif see CONT
    set cuts [feedback count]
    feedback clear

    box -10um -10um 10um 10um
    drc check
    drc catchup
    set errors [drc list count total]
    if {![string is integer -strict $errors]} {
        error "DRC count \"$errors\" cannot be read"
    }
    set rules {}
    foreach {text areas} [drc listall why] {
        regexp {\(([^()]+)\)\s*$} $text -> text
        lappend rules $text
    }
    return [dict create status $status value $value layers $layers \
        hints [llength $dev::hints] cuts $cuts errors $errors rules $rules]
}

if {[catch {
    snap internal
    drc style drc(full)
    if {[drc list style] ne "drc(full)"} {
        error "DRC style drc(full) could not be set"
    }
    cif ostyle gdsii

    set handle [open $env(RING_CASES) r]
    set cases [read $handle]
    close $handle

    set results {}
    foreach {name call} $cases {
        load ring_$name
        dict set results $name [run_case $call]
    }

    set handle [open $env(RING_RESULTS) w]
    puts $handle $results
    close $handle
} message]} {
    puts stderr "ring_driver.tcl: $message"
    exit 1
}
exit 0
