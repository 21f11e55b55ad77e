# ----------------------------------------------------------------------
# liberty_leakage_doubled.tcl   Deliberate test bug doubling a leakage value
# ----------------------------------------------------------------------
#
# This is a deliberate test bug. Run from the root of a copy of the
# project, it doubles in place the value of the first leakage_power
# group of caloxa__inv_1 in build/lib/caloxa__tt_025C_3v30.lib, and
# exits 1 when it finds no such value.

set path build/lib/caloxa__tt_025C_3v30.lib
set cell caloxa__inv_1

proc fail {message} {
    puts stderr "liberty_leakage_doubled: $message"
    exit 1
}

# Index of the brace that closes the one opened at start
proc closing {text start} {
    set depth 0
    for {set index $start} {$index < [string length $text]} {incr index} {
        switch -- [string index $text $index] {
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return $index
                }
            }
        }
    }
    return -1
}

# Liberty text
if {![file readable $path]} {
    fail "cannot read $path"
}
set handle [open $path r]
set text [read $handle]
close $handle

# Cell group
set pattern [string map [list CELL $cell] {cell\s*\(\s*"?CELL"?\s*\)\s*\{}]
if {![regexp -indices $pattern $text header]} {
    fail "no cell $cell in $path"
}
set open [lindex $header 1]
set close [closing $text $open]
if {$close < 0} {
    fail "cell $cell of $path is not closed"
}

# First leakage_power group of the cell
if {![regexp -indices -start $open {leakage_power\s*\(\s*\)\s*\{} $text group]
        || [lindex $group 1] > $close} {
    fail "cell $cell of $path has no leakage_power group"
}
set start [lindex $group 1]
set end [closing $text $start]
if {![regexp -indices -start $start {value\s*:\s*([^;\s]+)\s*;} $text found number]
        || [lindex $found 1] > $end} {
    fail "the first leakage_power group of $cell in $path has no value"
}
set value [string range $text {*}$number]
if {![string is double -strict $value]} {
    fail "leakage value $value of $cell in $path is not a number"
}

# Doubled value in place
set doubled [format %.5g [expr {2.0 * $value}]]
set text [string replace $text {*}$number $doubled]
set handle [open $path w]
puts -nonewline $handle $text
close $handle
puts "liberty_leakage_doubled: first leakage_power value of $cell in $path from $value to $doubled"
