# ----------------------------------------------------------------------
# block_taps.test   Tap spacing along the rows of block A
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set def   [file join $root build block spine final.def]
set limit 14.0

# Largest distance between neighbouring taps of each row, in um, as a
# dict from the row's y. Only the taps that tapcell placed count, the row
# ends and the taps proper, since the filler is tap_1 as well.
proc tap_gaps {text} {
    if {![regexp -line {^UNITS DISTANCE MICRONS (\d+) ;$} $text -> units]} {
        error "no UNITS line"
    }
    if {![regexp {\nCOMPONENTS \d+ ;\n(.*?)\nEND COMPONENTS} $text -> body]} {
        error "no COMPONENTS section"
    }
    set rows [dict create]
    foreach line [split $body \n] {
        if {![regexp {^\s*- (\S+) (\S+)} $line -> name master]} {
            continue
        }
        if {![regexp {^(TAP_|PHY_EDGE_)} $name]} {
            continue
        }
        if {$master ne "caloxa__tap_1"} {
            error "tap $name is a $master"
        }
        if {![regexp {\+ (?:FIXED|PLACED) \( (-?\d+) (-?\d+) \) \S+ ;} $line -> x y]} {
            error "unparsed tap line: $line"
        }
        dict lappend rows $y [expr {double($x) / $units}]
    }
    if {[dict size $rows] == 0} {
        error "no taps"
    }
    set gaps [dict create]
    foreach y [lsort -integer [dict keys $rows]] {
        set xs [lsort -real [dict get $rows $y]]
        set widest 0.0
        foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
            set widest [expr {max($widest, $right - $left)}]
        }
        dict set gaps [expr {double($y) / $units}] $widest
    }
    return $gaps
}

proc widest {gaps} {
    tcl::mathfunc::max {*}[dict values $gaps]
}

proc case_text {lines} {
    return "UNITS DISTANCE MICRONS 1000 ;\nCOMPONENTS [llength $lines] ;\n[join $lines \n]\nEND COMPONENTS\n"
}

proc tap_line {name x y} {
    return "    - $name caloxa__tap_1 + SOURCE DIST + FIXED ( $x $y ) N ;"
}

# ----------------------------------------------------------------------
# Built block
# ----------------------------------------------------------------------

test taps-built {taps of every row of block A lie within 14 um of each other} -body {
    set handle [open $def r]
    set gaps [tap_gaps [read $handle]]
    close $handle
    list [dict size $gaps] [expr {[widest $gaps] <= $limit}] [format %.2f [widest $gaps]]
} -result {6 1 13.92}

# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

test taps-past-limit {a gap of 14.40 um is found and is past the limit} -body {
    set gaps [tap_gaps [case_text [list [tap_line PHY_EDGE_0 0 4070] [tap_line TAP_1 14400 4070]]]]
    list [widest $gaps] [expr {[widest $gaps] <= $limit}]
} -result {14.4 0}

test taps-order {the widest gap is found whichever row and tap comes first} -body {
    set lines [list [tap_line TAP_2 9600 8140] [tap_line PHY_EDGE_1 0 8140] \
                    [tap_line PHY_EDGE_0 0 4070] [tap_line TAP_1 4800 4070]]
    set forward [widest [tap_gaps [case_text $lines]]]
    set backward [widest [tap_gaps [case_text [lreverse $lines]]]]
    list $forward $backward
} -result {9.6 9.6}

test taps-filler-ignored {filler tap_1 cells do not count as taps} -body {
    widest [tap_gaps [case_text [list [tap_line PHY_EDGE_0 0 4070] \
        [tap_line FILLER_0_1 480 4070] [tap_line TAP_1 20000 4070]]]]
} -result 20.0

test taps-garbled {a tap line without its place fails} -body {
    tap_gaps [case_text [list "    - TAP_1 caloxa__tap_1 + SOURCE DIST ;"]]
} -returnCodes error -match glob -result {unparsed tap line:*}

test taps-wrong-master {a tap of another master fails} -body {
    tap_gaps [case_text [list "    - TAP_1 caloxa__inv_1 + FIXED ( 0 4070 ) N ;"]]
} -returnCodes error -result {tap TAP_1 is a caloxa__inv_1}

test taps-none {a DEF without taps fails} -body {
    tap_gaps [case_text {}]
} -returnCodes error -result {no taps}

test taps-no-section {a DEF without components fails} -body {
    tap_gaps "UNITS DISTANCE MICRONS 1000 ;\n"
} -returnCodes error -result {no COMPONENTS section}

# ----------------------------------------------------------------------
# Supplies of the taps
# ----------------------------------------------------------------------

# Instance pins that each special net of a DEF connects, as a dict from
# the net's name. An instance of * stands for every instance.
proc special_pins {text} {
    if {![regexp {\nSPECIALNETS \d+ ;\n(.*?)\nEND SPECIALNETS} $text -> body]} {
        error "no SPECIALNETS section"
    }
    set nets [dict create]
    foreach statement [split $body ";"] {
        set statement [string trim $statement]
        if {$statement eq ""} {
            continue
        }
        if {![regexp {^- (\S+)([^+]*)} $statement -> net connections]} {
            error "unparsed special net: [string range $statement 0 60]"
        }
        set pins {}
        foreach {whole instance pin} [regexp -all -inline {\(\s*(\S+)\s+(\S+)\s*\)} $connections] {
            lappend pins $instance/$pin
        }
        dict set nets $net $pins
    }
    return $nets
}

# tap_1 instances whose pin is on no special net of that name
proc loose_taps {text pin} {
    set nets [special_pins $text]
    set pins [expr {[dict exists $nets $pin] ? [dict get $nets $pin] : {}}]
    set loose {}
    foreach {whole name} [regexp -all -inline -line {^\s*- (\S+) caloxa__tap_1 } $text] {
        if {"$name/$pin" ni $pins && "*/$pin" ni $pins} {
            lappend loose $name
        }
    }
    return $loose
}

# filler_placement runs after global_connect, so the database leaves the
# filler taps' supply pins on no net, while their rails join the grid in
# the GDS
test taps-supplies-built {every tap_1 of block A, filler included, is on VPWR and VGND} -body {
    set handle [open $def r]
    set text [read $handle]
    close $handle
    list [llength [regexp -all -inline -line {^\s*- \S+ caloxa__tap_1 } $text]] \
        [llength [loose_taps $text VPWR]] [llength [loose_taps $text VGND]]
} -result {183 0 0}

test taps-supplies-case {a tap left off VGND is found, and a * connection counts for all} -body {
    set text "COMPONENTS 2 ;\n[tap_line TAP_1 0 4070]\n[tap_line FILLER_0_1 480 4070]\nEND COMPONENTS\n"
    append text "SPECIALNETS 2 ;\n- VGND ( TAP_1 VGND ) + USE GROUND ;\n- VPWR ( * VPWR ) + USE POWER ;\nEND SPECIALNETS\n"
    list [loose_taps $text VGND] [loose_taps $text VPWR]
} -result {FILLER_0_1 {}}

test taps-supplies-no-section {a DEF without special nets fails} -body {
    loose_taps [case_text [list [tap_line TAP_1 0 4070]]] VPWR
} -returnCodes error -result {no SPECIALNETS section}

cleanupTests
