# ----------------------------------------------------------------------
# hand_deck.tcl   Runs a hand-written deck once and reads its values
# ----------------------------------------------------------------------

# Values printed as name = value by a hand-written deck of tests/cases,
# run once in folder with the extra files copied beside it
proc hand_values {deck folder {extra {}}} {
    global hand_runs
    if {[info exists hand_runs($deck)]} {
        return $hand_runs($deck)
    }
    file mkdir $folder
    file copy -force [file join $::cases $deck] $folder
    dict for {name path} $extra {
        file copy -force $path [file join $folder $name]
    }
    sizing::write_file [file join $folder .spiceinit] \
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset rndseed=1\n"
    set start [pwd]
    cd $folder
    try {
        set output [exec ngspice -b $deck 2>@1]
    } finally {
        cd $start
    }
    sizing::check_log $output
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s+=\s+(\S+)} $line -> name value]} {
            dict set values $name $value
        }
    }
    set hand_runs($deck) $values
    return $values
}
