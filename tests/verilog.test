# ----------------------------------------------------------------------
# verilog.test   Tests of the Verilog models and their specify delays
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scratch [file join $root build tests verilog_[pid]]
set typical [file join $root build lib caloxa__tt_025C_3v30.lib]
set models  [file join $root build verilog]
set cells   {caloxa__tap_1 caloxa__inv_1 caloxa__buf_2 caloxa__clkbuf_4 caloxa__conb_1}

source [file join $root char verilog.tcl]

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Specify paths of a model as from, to, rise and fall
proc specify_paths {path} {
    set paths {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*\((\w+) => (\w+)\) = \((\S+), (\S+)\);\s*$} $line -> from to rise fall]} {
            lappend paths [list $from $to $rise $fall]
        } elseif {[string match "*=>*" $line]} {
            error "unparsed specify line in $path: $line"
        }
    }
    return $paths
}

# ----------------------------------------------------------------------
# Built models against the typical Liberty
# ----------------------------------------------------------------------

# Each delay of a built model is the cell_rise or cell_fall entry of the
# typical Liberty at the third transition and fourth load, read here by
# the Liberty reader and not by the generator
test specify-entries {every specify delay is its table entry at the stated point} -body {
    set tree [liberty::read $typical]
    set problems {}
    set count 0
    foreach cell $cells {
        set paths [specify_paths [file join $models $cell.v]]
        set arcs {}
        foreach pin [liberty::pins $tree $cell] {
            if {[liberty::direction $tree $cell $pin] eq "output"} {
                foreach arc [liberty::timing $tree $cell $pin] {
                    lappend arcs [dict get $arc related_pin] $pin $arc
                }
            }
        }
        if {[llength $paths] != [llength $arcs] / 3} {
            lappend problems "$cell has [llength $paths] paths and [expr {[llength $arcs] / 3}] arcs"
        }
        foreach path $paths {
            lassign $path from to rise fall
            set found 0
            foreach {related pin arc} $arcs {
                if {$related ne $from || $pin ne $to} {
                    continue
                }
                set found 1
                set expected_rise [lindex [dict get $arc tables cell_rise values] 2 3]
                set expected_fall [lindex [dict get $arc tables cell_fall values] 2 3]
                if {$rise != $expected_rise || $fall != $expected_fall} {
                    lappend problems "$cell $from to $to: $rise, $fall against $expected_rise, $expected_fall"
                }
                incr count
            }
            if {!$found} {
                lappend problems "$cell has a path from $from to $to and no such arc"
            }
        }
    }
    list $count $problems
} -result {3 {}}

test specify-point {the stated point is the 0.3 ns transition} -body {
    set tree [liberty::read $typical]
    set arc [lindex [liberty::timing $tree caloxa__inv_1 Y] 0]
    lindex [dict get $arc tables cell_rise index_1] [dict get $verilog::point transition]-1
} -result 0.3

test ports-in-order {the model's ports follow the schematic netlist} -body {
    regexp -inline {module caloxa__buf_2 \(([^)]*)\);} [read_text [file join $models caloxa__buf_2.v]]
} -result {{module caloxa__buf_2 (VPWR, VGND, VPB, VNB, A, X);} {VPWR, VGND, VPB, VNB, A, X}}

test tie-constants {the tie outputs are constants without delays} -body {
    set text [read_text [file join $models caloxa__conb_1.v]]
    list [regexp {assign HI = 1'b1;} $text] [regexp {assign LO = 1'b0;} $text] [regexp specify $text]
} -result {1 1 0}

# ----------------------------------------------------------------------
# Functions
# ----------------------------------------------------------------------

test expression-inverter {a Liberty not becomes a Verilog not} -body {
    verilog::expression "!A"
} -result ~A

test expression-terms {and, or and brackets carry over} -body {
    verilog::expression "(A&!B)|C"
} -result {(A & ~B) | C}

test expression-garbled {a function with a stray sign fails} -body {
    verilog::expression "A+B"
} -returnCodes error -result {unparsed function: A+B}

# ----------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------

test missing-liberty {a missing Liberty file fails} -body {
    verilog::write_models [file join $scratch none.lib] [file join $root build cdl] [file join $scratch out]
} -returnCodes error -match glob -result {*none.lib: no such Liberty file}

test missing-netlist {a cell without its schematic netlist fails} -body {
    verilog::write_models $typical [file join $scratch no_netlists] [file join $scratch out]
} -returnCodes error -match glob -result {cannot read netlist *caloxa__tap_1.cdl}

test point-outside {a table without the stated point fails} -body {
    verilog::entry {values {{0.1 0.2} {0.3 0.4}}} "caloxa__inv_1 cell_rise from A to Y"
} -returnCodes error -result {caloxa__inv_1 cell_rise from A to Y has no entry at transition 3 and load 4}

test pin-not-port {a Liberty pin that the netlist lacks fails} -body {
    set tree [liberty::read $typical]
    verilog::model $tree caloxa__inv_1 {VPWR VGND VPB VNB A Z} $typical
} -returnCodes error -result {caloxa__inv_1: Liberty pin Y is no port of the netlist}

test port-not-pin {a netlist port that Liberty lacks fails} -body {
    set tree [liberty::read $typical]
    verilog::model $tree caloxa__inv_1 {VPWR VGND VPB VNB A Y EXTRA} $typical
} -returnCodes error -result {caloxa__inv_1: port EXTRA is neither a Liberty pin nor a supply}

file delete -force $scratch
cleanupTests
