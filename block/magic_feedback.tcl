# ----------------------------------------------------------------------
# magic_feedback.tcl   Read and judge Magic's saved feedback entries
# ----------------------------------------------------------------------

namespace eval magic_feedback {
    # tap_1's lone P tap grows an HVI stub that rows merge away; at a row
    # end Magic keeps it and says that the cell and the block disagree
    variable known {^CIF error in cell \S+, layer HVI: parent and child disagree on CIF$}
}

# Lines of a file, or an error that names it as what
proc magic_feedback::read_lines {path what} {
    if {![file readable $path]} {
        error "cannot read $what $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

# Entries of a script written by Magic's "feedback save", each a list of
# the box in um and the message. scale is um per internal unit.
proc magic_feedback::read_entries {path scale} {
    set lines [read_lines $path "feedback file"]
    set entries {}
    set where {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            set where [lmap value [list $x1 $y1 $x2 $y2] {
                format %.3f [expr {$value * $scale}]
            }]
        } elseif {[regexp {^feedback add "(.*)" \S+$} $line -> why]} {
            if {$where eq ""} {
                error "$path line $number: feedback entry without a box"
            }
            lappend entries [list $where $why]
            set where {}
        } else {
            error "$path line $number: unparsed feedback line: $line"
        }
    }
    if {$where ne ""} {
        error "$path: box without a feedback entry at the end"
    }
    return $entries
}

# Entries split into the known HVI kind and all others
proc magic_feedback::judge {entries} {
    variable known
    set stubs  {}
    set others {}
    foreach entry $entries {
        lassign $entry where why
        if {[regexp $known $why]} {
            lappend stubs $entry
        } else {
            lappend others $entry
        }
    }
    return [dict create stubs $stubs others $others]
}

# Lines of a Magic log in which the DEF or LEF reader reports an error.
# Those readers print their errors and go on without a feedback entry.
proc magic_feedback::log_errors {path} {
    set lines [read_lines $path "Magic log"]
    set errors {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {\(Error\)|encountered \d+ errors? total} $line]} {
            lappend errors "$number: $line"
        }
    }
    return $errors
}

# ----------------------------------------------------------------------
# Log check
# ----------------------------------------------------------------------

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh block/magic_feedback.tcl MAGIC_LOG"
        exit 2
    }
    if {[catch {magic_feedback::log_errors [lindex $::argv 0]} errors]} {
        puts stderr "magic_feedback.tcl: $errors"
        exit 1
    }
    foreach line $errors {
        puts stderr "magic_feedback.tcl: [lindex $::argv 0] line $line"
    }
    exit [expr {[llength $errors] > 0}]
}
