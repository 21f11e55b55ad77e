# ----------------------------------------------------------------------
# lef_memcheck.test   LEF step of every cell under memcheck
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root     [file dirname [file dirname [file normalize [info script]]]]
set cases    [file join $root tests cases]
set scratch  [file join $root build tests lef_memcheck_[pid]]
set tclsh    [info nameofexecutable]
set driver   [file join $root checks lef_memcheck.tcl]

source $driver

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

# Problems and notes of one log case, with the folder of the cases cut
# from an error message
proc judge_case {name} {
    set path [file join $::cases $name]
    if {[catch {lef_memcheck::judge $path} result]} {
        return -code error [string map [list $::cases/ "" $::scratch/ ""] $result]
    }
    return [list [dict get $result problems] [dict get $result notes]]
}

# Exit status and output of the driver on each cell, four runs at a time.
# One run under memcheck takes about 16 s of processor and 220 MB.
proc check_cells {driver magdir folder cells} {
    set results {}
    for {set first 0} {$first < [llength $cells]} {incr first 4} {
        set runs {}
        foreach cell [lrange $cells $first [expr {$first + 3}]] {
            set command [list $::tclsh $driver $cell $magdir [file join $folder $cell]]
            set pipe [open "|$command 2>@1" r]
            lappend runs $cell $pipe
        }
        foreach {cell pipe} $runs {
            set output [string trim [read $pipe]]
            set status [catch {close $pipe}]
            dict set results $cell [list $status [string map [list $::scratch/ ""] $output]]
        }
    }
    return $results
}

# Text of a file
proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Cells of the committed layout views
proc committed_cells {} {
    set cells {}
    foreach path [lsort [glob -directory [file join $::root mag] *.mag]] {
        lappend cells [file rootname [file tail $path]]
    }
    return $cells
}

file delete -force $scratch
file mkdir $scratch

set magic_line "UninitCondition in Magic at GeoClip geometry.c:819 from lefWriteMacro lefWrite.c:1892: Conditional jump or move depends on uninitialised value(s)"
set foreign_line "InvalidRead outside Magic at strlen"

# ----------------------------------------------------------------------
# Judgement of logs
# ----------------------------------------------------------------------

test lef-memcheck-clean {a run with no error passes} -body {
    judge_case memcheck_clean.xml
} -result {{} {}}

test lef-memcheck-magic {one error in Magic's code fails} -body {
    judge_case memcheck_magic.xml
} -result [list [list $magic_line] {}]

test lef-memcheck-foreign {an error outside Magic is a note} -body {
    judge_case memcheck_foreign.xml
} -result [list {} [list $foreign_line]]

test lef-memcheck-foreign-first {Magic's error after a foreign one fails} -body {
    judge_case memcheck_foreign_then_magic.xml
} -result [list [list $magic_line] [list $foreign_line]]

test lef-memcheck-magic-first {Magic's error before a foreign one fails} -body {
    judge_case memcheck_magic_then_foreign.xml
} -result [list [list $magic_line] [list $foreign_line]]

test lef-memcheck-deep {a stack that reaches Magic below libc fails} -body {
    judge_case memcheck_deep.xml
} -result {{{InvalidWrite in Magic at _tcl_dispatch tclmagic.c:499: Invalid write of size 8}} {}}

test lef-memcheck-leak {leak records are not judged} -body {
    judge_case memcheck_leak.xml
} -result {{} {}}

test lef-memcheck-fatal-signal {a program killed by a signal fails} -body {
    judge_case memcheck_fatal_signal.xml
} -result {{{the program died of SIGSEGV}} {}}

# ----------------------------------------------------------------------
# Logs that cannot be judged
# ----------------------------------------------------------------------

test lef-memcheck-missing {a missing log fails} -body {
    judge_case memcheck_absent.xml
} -returnCodes error -result {memcheck_absent.xml: no log}

test lef-memcheck-empty {an empty log fails} -setup {
    close [open [file join $scratch empty.xml] w]
} -body {
    lef_memcheck::judge [file join $scratch empty.xml]
} -returnCodes error -match glob -result {*empty.xml: not a complete valgrind XML log}

test lef-memcheck-truncated {a log cut inside an error fails} -body {
    judge_case memcheck_truncated.xml
} -returnCodes error -result {memcheck_truncated.xml: not a complete valgrind XML log}

test lef-memcheck-unfinished {a run that did not finish fails} -body {
    judge_case memcheck_unfinished.xml
} -returnCodes error -result {memcheck_unfinished.xml: the run did not finish}

test lef-memcheck-counted-only {a counted error with no record fails} -body {
    judge_case memcheck_counted_only.xml
} -returnCodes error -result {memcheck_counted_only.xml: error 0x0 is counted but has no record}

test lef-memcheck-no-counts {a log without error counts fails} -body {
    judge_case memcheck_no_counts.xml
} -returnCodes error -result {memcheck_no_counts.xml: 0 <errorcounts> elements, expected one}

test lef-memcheck-other-tool {a log of another tool fails} -body {
    judge_case memcheck_other_tool.xml
} -returnCodes error -result {memcheck_other_tool.xml: log of helgrind, expected memcheck}

test lef-memcheck-no-program {a log without the program fails} -body {
    judge_case memcheck_no_program.xml
} -returnCodes error -result {memcheck_no_program.xml: no program in <argv>}

test lef-memcheck-no-kind {an error without a kind fails} -body {
    judge_case memcheck_no_kind.xml
} -returnCodes error -result {memcheck_no_kind.xml: error 0x0: 0 <kind> elements, expected one}

test lef-memcheck-no-stack {an error without a stack fails} -body {
    judge_case memcheck_no_stack.xml
} -returnCodes error -result {memcheck_no_stack.xml: error 0x4 (InvalidFree) has no stack}

test lef-memcheck-no-object {a frame with no object is undecided and fails} -body {
    judge_case memcheck_no_object.xml
} -returnCodes error -result {memcheck_no_object.xml: error 0x3 (InvalidRead) has a frame with no object, so whether it passes through Magic is undecided}

# ----------------------------------------------------------------------
# Runs that cannot start
# ----------------------------------------------------------------------

test lef-memcheck-no-valgrind {a missing valgrind fails} -setup {
    set saved $lef_memcheck::valgrind
    set lef_memcheck::valgrind valgrind-absent
} -body {
    lef_memcheck::run caloxa__tap_1 [file join $root build mag] [file join $scratch absent]
} -cleanup {
    set lef_memcheck::valgrind $saved
} -returnCodes error -result {valgrind-absent is not installed}

test lef-memcheck-no-layout {a cell with no layout fails} -body {
    set result [check_cells $driver [file join $root build mag] $scratch caloxa__nokit_1]
    dict get $result caloxa__nokit_1
} -match glob -result {1 {lef_memcheck: no layout */build/mag/caloxa__nokit_1.mag}}

# ----------------------------------------------------------------------
# Every cell, and the path that crashed
# ----------------------------------------------------------------------

test lef-memcheck-cells {the LEF step of every cell has no error in Magic} -body {
    set cells [committed_cells]
    set results [check_cells $driver [file join $root build mag] [file join $scratch cells] $cells]
    set lines {}
    dict for {cell result} $results {
        lappend lines "$cell [lindex $result 0] [lindex [split [lindex $result 1] \n] end]"
    }
    join $lines \n
} -result [join [lmap cell [committed_cells] {
    format "%s 0 %s: 0 memory errors in Magic" $cell $cell
}] \n]

# The uninitialised rectangle comes from the well ports, so the patch is
# judged on inv_1, whose VPB and VNB are pins of their own. The match
# names Magic's functions and not its source lines, which move with each
# release of Magic.
test lef-memcheck-hide {the planted -hide is caught on inv_1} -setup {
    set copy [file join $scratch hide]
    file mkdir $copy
    file copy [file join $root layout] [file join $root checks] $copy
    exec patch -p1 --batch --forward --quiet --directory $copy \
        --input [file join $root tests faults lef_hide.patch]
} -body {
    set result [check_cells [file join $copy checks lef_memcheck.tcl] \
        [file join $root build mag] [file join $scratch hide runs] caloxa__inv_1]
    lassign [dict get $result caloxa__inv_1] status output
    set pattern {caloxa__inv_1: UninitCondition in Magic at GeoClip * from lefWriteMacro *}
    list $status [expr {[lsearch -glob [split $output \n] $pattern] >= 0}]
} -result {1 1}

# A copy of the Magic case with its program and its objects in the given
# folders, as a log written where a link leads to Magic
proc moved_log {name program object} {
    set text [read_text [file join $::cases memcheck_magic.xml]]
    set text [string map [list \
        <exe>/usr/local/lib/magic/tcl/magicdnull</exe> <exe>$program/magicdnull</exe> \
        <obj>/usr/local/lib/magic/tcl/tclmagic.so</obj> <obj>$object/tclmagic.so</obj>] $text]
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set real [file join $scratch magic]
set link [file join $scratch linked]
file mkdir $real
file link -symbolic $link $real

test lef-memcheck-linked-program {Magic started through a link is still Magic} -body {
    llength [dict get [lef_memcheck::judge [moved_log program.xml $link $real]] problems]
} -result 1

test lef-memcheck-linked-object {Magic's library seen through a link is still Magic} -body {
    llength [dict get [lef_memcheck::judge [moved_log object.xml $real $link]] problems]
} -result 1

file delete -force $scratch
cleanupTests
