# ----------------------------------------------------------------------
# simulation.tcl   ngspice decks of the sweep, their runs and results
# ----------------------------------------------------------------------

# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

proc sizing::deck_head {title models conditions options} {
    return [join [list \
        "* $title" \
        ".lib $models [dict get $conditions process]" \
        ".option $options" \
        ".temp [dict get $conditions temp]"] \n]
}

proc sizing::label {index point} {
    dict with point {}
    return "* point $index  Ln $nlength  Lp $plength  Wn $wn  Wp $wp  nf $fingers  sites $sites"
}

# Instance line of a subcircuit with its ports tied by name
proc sizing::instance {name point connections} {
    set nodes {}
    foreach port [dict get $point ports] {
        if {![dict exists $connections $port]} {
            error "[dict get $point subcircuit] has port $port, which the bench does not drive"
        }
        lappend nodes [dict get $connections $port]
    }
    if {[llength $nodes] != [dict size $connections]} {
        error "[dict get $point subcircuit] has ports [dict get $point ports], not [dict keys $connections]"
    }
    return "$name [join $nodes] [dict get $point subcircuit]"
}

proc sizing::includes {points} {
    set lines {}
    foreach point $points {
        lappend lines ".include [dict get $point netlist]"
    }
    return [lsort -unique $lines]
}

# Transient deck of points, each numbered, driving its fanout at the
# delay corner
proc sizing::delay_deck {cell indexed models options} {
    variable ramp
    set conditions [corner delay]
    set vdd [dict get $conditions vdd]
    set half [expr {$vdd / 2.0}]
    set fanout [dict get [cell_settings $cell] fanout]
    set points [dict values $indexed]

    set lines [list [deck_head "$cell fanout-of-$fanout delay at [dict get $conditions name]" \
        $models $conditions $options] "" {*}[includes $points] ""]

    # Input rises at 1 ns and falls at 6 ns
    set risen  [format %.4fn [expr {1 + $ramp}]]
    set fallen [format %.4fn [expr {6 + $ramp}]]
    lappend lines "VPWR vpwr 0 $vdd" \
        "VIN a 0 PWL(0 0 1n 0 $risen $vdd 6n $vdd $fallen 0)" ""

    set measures {}
    dict for {index point} $indexed {
        lappend lines [label $index $point] \
            [instance X$index $point [dict create A a Y y$index VPWR vpwr VGND 0 VPB vpwr VNB 0]]
        for {set load 1} {$load <= $fanout} {incr load} {
            lappend lines [instance X${index}_$load $point \
                [dict create A y$index Y z${index}_$load VPWR vpwr VGND 0 VPB vpwr VNB 0]]
        }
        lappend lines {*}[wiring_lines $index $point $fanout]
        lappend measures \
            "meas tran rise_$index trig v(a) val=$half fall=1 targ v(y$index) val=$half rise=1" \
            "meas tran fall_$index trig v(a) val=$half rise=1 targ v(y$index) val=$half fall=1"
    }

    lappend lines "" ".control" "tran 2p 11n 0 5p" {*}$measures ".endc" ".end" ""
    return [join $lines \n]
}

# Operating-point deck of points, each numbered, in both input states at
# the leakage corner
proc sizing::leakage_deck {cell indexed models options} {
    set conditions [corner leakage]
    set vdd [dict get $conditions vdd]
    set points [dict values $indexed]

    set lines [list [deck_head "$cell leakage at [dict get $conditions name]" \
        $models $conditions $options] "" {*}[includes $points] ""]
    lappend lines "VA0 a0 0 0" "VA1 a1 0 $vdd" ""

    set flavour [flavour $cell]
    set output [set ${flavour}::output]
    set prints {}
    dict for {index point} $indexed {
        lappend lines [${flavour}::label $index $point]
        foreach state {0 1} {
            set tag ${index}_$state
            lappend lines \
                "Vvpwr_$tag vpwr_$tag 0 $vdd" \
                "Vvpb_$tag vpb_$tag 0 $vdd" \
                [instance X$tag $point [dict create A a$state $output \
                    [string tolower $output]$tag VPWR vpwr_$tag VGND 0 VPB vpb_$tag VNB 0]]
            lappend prints "print i(vvpwr_$tag)" "print i(vvpb_$tag)"
        }
    }

    lappend lines "" ".control" "op" {*}$prints ".endc" ".end" ""
    return [join $lines \n]
}

# Wiring capacitors of a schematic point, on the driver's output and on
# the input of each load, none for an extracted netlist
proc sizing::wiring_lines {index point fanout} {
    set fingers [dict get $point fingers]
    set input  [expr {[dict get $point wiring input] * $fingers}]
    set output [expr {[dict get $point wiring output] * $fingers}]
    set lines {}
    if {$output > 0} {
        lappend lines [format "Coutput_%s y%s 0 %.4gf" $index $index $output]
    }
    if {$input > 0} {
        for {set load 1} {$load <= $fanout} {incr load} {
            lappend lines [format "Cinput_%s_%s y%s 0 %.4gf" $index $load $index $input]
        }
    }
    return $lines
}

# Numbered points in groups of at most size
proc sizing::groups {points size} {
    set groups {}
    set group [dict create]
    set index 0
    foreach point $points {
        incr index
        dict set group $index $point
        if {[dict size $group] == $size} {
            lappend groups $group
            set group [dict create]
        }
    }
    if {[dict size $group]} {
        lappend groups $group
    }
    return $groups
}

# ----------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------

proc sizing::spiceinit {} {
    return [join {
        "* ngspice settings of the sizing decks"
        "set ngbehavior=hsa"
        "set ng_nomodcheck"
        "set num_threads=1"
        "set rndseed=1"
    } \n]
}

proc sizing::simulator {} {
    set program [auto_execok ngspice]
    if {$program eq ""} {
        error "ngspice not found on PATH"
    }
    return $program
}

proc sizing::simulator_version {} {
    set text [exec {*}[simulator] -v]
    if {![regexp {ngspice-(\S+)} $text -> version]} {
        error "unparsed ngspice version: $text"
    }
    return ngspice-$version
}

# Run decks in one folder, jobs at a time, and return their logs in order
proc sizing::run_decks {folder decks} {
    variable jobs
    set program [simulator]
    set logs {}
    set failures {}
    for {set first 0} {$first < [llength $decks]} {incr first $jobs} {
        set batch [lrange $decks $first [expr {$first + $jobs - 1}]]
        set channels {}
        set start [pwd]
        cd $folder
        try {
            foreach deck $batch {
                lappend channels [open |[list {*}$program -b $deck 2>@1] r]
            }
        } finally {
            cd $start
        }

        foreach deck $batch channel $channels {
            set text [read $channel]
            set log [file join $folder [file rootname $deck].log]
            write_file $log $text
            if {[catch {close $channel} message]} {
                lappend failures "ngspice failed on $deck ($message), see $log"
                continue
            }
            if {[catch {check_log $text} message]} {
                lappend failures "$message in $log"
                continue
            }
            lappend logs $text
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $logs
}

# Fail on any error that ngspice reports without a non-zero exit
proc sizing::check_log {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M|timestep too small|simulation\(s\) aborted|singular matrix|failed!\s*$} $line]} {
            error "ngspice reported: [string trim $line]"
        }
    }
}

# Values of the named vectors, each printed exactly once as name = value
proc sizing::read_values {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\S+)\s+=\s+(\S+)} $line -> name value]} {
            continue
        }
        if {[dict exists $found $name]} {
            error "value $name printed twice"
        }
        dict set found $name $value
    }
    set values [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no value for $name in the ngspice output"
        }
        set value [dict get $found $name]
        if {![string is double -strict $value]} {
            error "unparsed value for $name: $value"
        }
        dict set values $name $value
    }
    return $values
}

# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------

# Worst of the input states, each a dict of VPWR and VPB current in pA
proc sizing::worst_state {states} {
    if {![dict size $states]} {
        error "no input states"
    }
    set worst {}
    dict for {state parts} $states {
        set vpwr [dict get $parts vpwr]
        set vpb  [dict get $parts vpb]
        set total [expr {$vpwr + $vpb}]
        if {$worst eq "" || $total > [dict get $worst total]} {
            set worst [dict create state $state vpwr $vpwr vpb $vpb total $total]
        }
    }
    return $worst
}

proc sizing::leakage_names {count} {
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        foreach state {0 1} {
            lappend names i(vvpwr_${index}_$state) i(vvpb_${index}_$state)
        }
    }
    return $names
}

# Rising and falling times in ns of each numbered point of a log, from
# the measures named rise_N and fall_N after a prefix, all positive
proc sizing::edges {log count prefix what} {
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend names ${prefix}rise_$index ${prefix}fall_$index
    }
    set values [read_values $log $names]
    set edges {}
    for {set index 1} {$index <= $count} {incr index} {
        set rise [expr {[dict get $values ${prefix}rise_$index] * 1e9}]
        set fall [expr {[dict get $values ${prefix}fall_$index] * 1e9}]
        if {$rise <= 0 || $fall <= 0} {
            error "non-positive $what at point $index: rise $rise ns, fall $fall ns"
        }
        lappend edges [list $rise $fall]
    }
    return $edges
}

# Join the points with their delays in ns and worst-state leakage in pA
proc sizing::merge {points delay_log leakage_log} {
    set count [llength $points]
    set edges [edges $delay_log $count "" delay]
    set currents [read_values $leakage_log [leakage_names $count]]

    set merged {}
    set index 0
    foreach point $points {
        incr index
        lassign [lindex $edges $index-1] rise fall
        # Source currents flow into the positive node, so negate them
        set states [dict create]
        foreach state {0 1} {
            dict set states $state [dict create \
                vpwr [expr {-1e12 * [dict get $currents i(vvpwr_${index}_$state)]}] \
                vpb  [expr {-1e12 * [dict get $currents i(vvpb_${index}_$state)]}]]
        }
        set worst [worst_state $states]
        set mean [expr {[tcl::mathop::+ {*}[lmap {state parts} $states {
            expr {[dict get $parts vpwr] + [dict get $parts vpb]}
        }]] / [dict size $states]}]
        lappend merged [dict merge $point [dict create \
            rise $rise fall $fall delay [expr {max($rise, $fall)}]] $worst \
            [dict create mean $mean states $states]]
    }
    return $merged
}
