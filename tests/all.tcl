# ----------------------------------------------------------------------
# all.tcl   Run every tcltest suite and total the results
# ----------------------------------------------------------------------
#
# Each suite runs in its own tclsh. A failed case listed in tests/misses
# is printed as a miss and does not fail the run; any other failure, a
# skipped case or a suite that prints no totals does.

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set tclsh  [info nameofexecutable]
cd $root

# ----------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------

proc read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set handle [open $path r]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(.+)$} $line -> name reason]} {
            error "$path: a miss needs a test name and a reason: $line"
        }
        dict set misses $name $reason
    }
    close $handle
    return $misses
}

# ----------------------------------------------------------------------
# Suites
# ----------------------------------------------------------------------

set misses  [read_misses [file join $here misses]]
set suites  [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $suites] == 0} {
    puts stderr "all.tcl: no test suites in $here"
    exit 1
}
if {[llength $argv] > 0} {
    set suites [lmap name $argv {file join $here $name}]
}

set passed  0
set missed  {}
set broken  {}
set mended  {}
foreach suite $suites {
    set name [file tail $suite]
    puts "==== $name"
    set status [catch {exec $tclsh $suite -verbose pe 2>@1} output]
    puts $output
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken "$name printed no totals"
        continue
    }
    if {$skip > 0} {
        lappend broken "$name skipped $skip cases"
    }
    set failures [regexp -all -inline -line {^==== (\S+) FAILED$} $output]
    set listed 0
    foreach {line test} $failures {
        if {[dict exists $misses $test]} {
            lappend missed "$test: [dict get $misses $test]"
            incr listed
        } else {
            lappend broken "$test failed"
        }
    }
    if {$fail != [llength $failures] / 2} {
        lappend broken "$name counted $fail failures but named [expr {[llength $failures] / 2}]"
    }
    incr passed $pass
    foreach test [dict keys $misses] {
        if {[regexp -line "^\\+\\+\\+\\+ $test PASSED" $output]} {
            lappend mended $test
        }
    }
    if {$status && $fail == 0} {
        lappend broken "$name exited with an error"
    }
}

# ----------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------

if {[llength $missed] > 0} {
    puts "Listed misses that failed as expected:"
    foreach line $missed {
        puts "  $line"
    }
}
if {[llength $mended] > 0} {
    puts "Listed misses that now pass; remove them from tests/misses:"
    foreach test $mended {
        puts "  $test"
    }
}
foreach line $broken {
    puts "FAILED: $line"
}
puts "tests: $passed passed, [expr {[llength $broken] + [llength $mended]}] failed"
exit [expr {[llength $broken] > 0 || [llength $mended] > 0}]
