# ----------------------------------------------------------------------
# characterise.test   Tests of the characteriser and its Liberty writer
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scratch [file join $root build tests characterise_[pid]]
set tclsh   [info nameofexecutable]

source [file join $root char characterise.tcl]
source [file join $root char liberty.tcl]

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc within {value expected share} {
    return [expr {abs($value - $expected) <= $share * abs($expected)}]
}

# ----------------------------------------------------------------------
# Functions and states
# ----------------------------------------------------------------------

test sense-negative {an inverter is negative unate} -body {
    char::sense "!A" A
} -result negative_unate

test sense-positive {a buffer is positive unate} -body {
    char::sense "A" A
} -result positive_unate

test sense-constant {a tie output follows no input} -body {
    char::sense "1" A
} -result none

test evaluate-garbled {a function of two names side by side fails} -body {
    char::evaluate "A B" {A 1 B 0}
} -returnCodes error -result {unparsed function: A B}

test evaluate-unknown-name {a function that names no input fails} -body {
    char::evaluate "!B" {A 1}
} -returnCodes error -result {function !B names B, which is no input}

test states-order {states count up with the first input most significant} -body {
    lmap state [char::states {A B}] {char::when $state}
} -result {!A&!B !A&B A&!B A&B}

test states-none {a cell without inputs has one empty state} -body {
    lmap state [char::states {}] {char::when $state}
} -result {{}}

# ----------------------------------------------------------------------
# Worst state
# ----------------------------------------------------------------------

test worst-first {the larger entry is picked when it comes first} -body {
    dict get [char::worst_leakage {{when !A value 2.5} {when A value 1.5}}] when
} -result !A

test worst-second {the larger entry is picked when it comes second} -body {
    dict get [char::worst_leakage {{when !A value 1.5} {when A value 2.5}}] when
} -result A

test worst-equal {of equal entries the first is kept} -body {
    dict get [char::worst_leakage {{when !A value 2.5} {when A value 2.5}}] when
} -result !A

test worst-none {no entries fail} -body {
    char::worst_leakage {}
} -returnCodes error -result {no leakage entries}

# ----------------------------------------------------------------------
# Printed values
# ----------------------------------------------------------------------

test grid-values {point lines are read by name, row and column} -body {
    set values [char::grid_values "x\npoint 0 0 d = 1e-10\npoint 0 1 d = 2e-10\n" 1 2 d]
    list [dict get $values d 0 0] [dict get $values d 0 1]
} -result {1e-10 2e-10}

test grid-missing-point {a point without its value fails} -body {
    char::grid_values "point 0 0 d = 1e-10\n" 1 2 d
} -returnCodes error -result {no value for d at point 0 1}

test grid-failed-measure {an empty value from a failed measure fails} -body {
    char::grid_values "point 0 0 d = \n" 1 1 d
} -returnCodes error -result {unparsed point line: point 0 0 d = }

test grid-twice {a value printed twice at a point fails} -body {
    char::grid_values "point 0 0 d = 1\npoint 0 0 d = 2\n" 1 1 d
} -returnCodes error -result {d printed twice at point 0 0}

test grid-not-number {a value that is no number fails} -body {
    char::grid_values "point 0 0 d = &d\n" 1 1 d
} -returnCodes error -result {no value for d at point 0 0}

test leakage-sum {VPWR and VPB add, and the sign turns to the cell's draw} -body {
    set entries [char::leakage "leakage 0 vpwr = -1e-12\nleakage 0 vpb = -2e-12\nleakage 1 vpwr = -1e-13\nleakage 1 vpb = 0\n" \
        [char::states A] {VPWR VGND VPB VNB A Y} 2.0]
    lmap entry $entries {format "%s %.4f" [dict get $entry when] [dict get $entry value]}
} -result {{!A 6.0000} {A 0.2000}}

test leakage-no-vpb {a cell without VPB counts VPWR alone} -body {
    set entries [char::leakage "leakage 0 vpwr = -1e-12\n" [char::states {}] {VPWR VGND} 3.0]
    format %.4f [dict get [lindex $entries 0] value]
} -result 3.0000

test leakage-missing-supply {a state without its VPB current fails} -body {
    char::leakage "leakage 0 vpwr = -1e-12\nleakage 1 vpwr = -1e-12\nleakage 1 vpb = 0\n" \
        [char::states A] {VPWR VGND VPB VNB A Y} 2.0
} -returnCodes error -result {no leakage of vpb in state 0}

test leakage-garbled {an unparsed leakage line fails} -body {
    char::leakage "leakage 0 vpwr = \n" [char::states {}] {VPWR VGND} 3.0
} -returnCodes error -result {unparsed leakage line: leakage 0 vpwr = }

test leakage-extra-state {a state that the cell does not have fails} -body {
    char::leakage "leakage 0 vpwr = -1e-12\nleakage 1 vpwr = -1e-12\n" [char::states {}] {VPWR VGND} 3.0
} -returnCodes error -result {leakage printed for 2 states, not 1}

# ----------------------------------------------------------------------
# Runs that stop at their end
# ----------------------------------------------------------------------

set stall "doAnalyses: TRAN:  Timestep too small; time = 6.2e-08, timestep = 1.25e-23: trouble with node \"vin#branch\"\n\n\ntran simulation(s) aborted\n"

test stop-at-end {a stall one rounding step short of the stop time passes} -body {
    sizing::check_log [char::stops_at_end $stall 62]
} -result {}

test stop-before-end {a stall before the stop time fails} -body {
    sizing::check_log [char::stops_at_end [string map {6.2e-08 6.1e-08} $stall] 62]
} -returnCodes error -match glob -result {ngspice reported: doAnalyses: TRAN:  Timestep too small*}

test stop-large-step {a stall at the stop time with a real step fails} -body {
    sizing::check_log [char::stops_at_end [string map {1.25e-23 1.25e-19} $stall] 62]
} -returnCodes error -match glob -result {ngspice reported: doAnalyses: TRAN:  Timestep too small*}

test stop-other-abort {an abort without a stall at the end fails} -body {
    sizing::check_log [char::stops_at_end "tran simulation(s) aborted\n" 62]
} -returnCodes error -result {ngspice reported: tran simulation(s) aborted}

# The complaint of batch mode after an excused stop is taken out whole,
# and an exit of 1 without it fails
test stop-complaint-whole {the complaint of batch mode is taken out with nothing else} -body {
    set text [join {
        {delay_13            =  1.328869e-09 targ=  2.516369e-09 trig=  1.187500e-09}
        {Error: incomplete or empty netlist}
        {       or no ".plot", ".print", or ".fourier" lines in batch mode;}
        {no simulations run!}
        {delay_14            =  1.275201e-09 targ=  3.246270e-08 trig=  3.118750e-08}
        {child process exited abnormally}
    } \n]
    char::batch_complaint $text
} -result {delay_13            =  1.328869e-09 targ=  2.516369e-09 trig=  1.187500e-09
delay_14            =  1.275201e-09 targ=  3.246270e-08 trig=  3.118750e-08}

test stop-complaint-partial {an exit of 1 without the whole complaint fails} -body {
    char::batch_complaint [join {
        {Error: incomplete or empty netlist}
        {child process exited abnormally}
    } \n]
} -returnCodes error -result {ngspice exited 1 without the complaint of batch mode}

test lines-known {notes, node tables, measures and the own lines pass} -body {
    char::check_lines [join {
        "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"
        "Using SPARSE 1.3 as Direct Linear Solver"
        "Initial Transient Solution"
        "--------------------------"
        "Node                                   Voltage"
        "----                                   -------"
        "vvpwr#branch                      -2.10936e-13"
        " Reference value :  1.25800e-08 Reference value :  5.21300e-08"
        "No. of Data Rows : 6223"
        "input_rise_charge   =  -1.10472e-14 from=  1.00000e-09 to=  3.10000e-08"
        "point 0 0 input_rise_delay = 7.25695E-11"
        "leakage 0 vpwr = -2.10935E-13"
    } \n]
} -result {}

test lines-warning {a warning that drops a netlist line fails} -body {
    char::check_lines "Warning: 'r.xleakage_0.rbroken y_0 0 ' is not a valid resistor instance line, ignored!"
} -returnCodes error -match glob -result {ngspice output line 1: unparsed line: Warning: *}

test lines-failed-measure {a failed measure's note fails} -body {
    char::check_lines " meas tran bad trig v(a) val=1.65 rise=3 targ v(y) val=1.65 rise=1 failed!"
} -returnCodes error -match glob -result {ngspice output line 1: unparsed line: meas tran bad*}

# ----------------------------------------------------------------------
# Arc from printed values
# ----------------------------------------------------------------------

# Values of every grid point of inv_1, rising and falling edges apart
proc grid {changes} {
    set values [dict create]
    set rows [llength $char::transitions]
    set columns [llength [dict get $char::cells caloxa__inv_1 loads]]
    set base [dict create \
        input_rise_delay 1e-10  input_fall_delay 2e-10 \
        output_rise_transition 3e-10 output_fall_transition 4e-10 \
        input_rise_vpwr 0 input_rise_vpb 0 input_fall_vpwr -1e-14 input_fall_vpb 0 \
        input_rise_charge -6.6e-15 input_fall_charge 6.6e-15 \
        input_rise_half_charge -2.97e-15 input_fall_half_charge 2.64e-15 \
        input_rise_settled 0 input_fall_settled 3.3]
    set base [dict merge $base $changes]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            dict for {name value} $base {
                dict set values $name $row $column $value
            }
        }
    }
    return $values
}

set tt_corner   {name tt_025C_3v30 process tt vdd 3.3 temp 25}
set inv_leakage {{when !A value 0} {when A value 0}}

test arc-inverter-edges {an inverter's rising output comes from the falling input} -body {
    lassign [char::arc caloxa__inv_1 A Y [grid {}] $tt_corner $inv_leakage] arc
    list [lindex [dict get $arc cell_rise] 0 0] [lindex [dict get $arc cell_fall] 0 0] \
        [lindex [dict get $arc rise_transition] 0 0] [lindex [dict get $arc fall_transition] 0 0]
} -result {0.2 0.1 0.3 0.4}

test arc-buffer-edges {a buffer's rising output comes from the rising input} -body {
    lassign [char::arc caloxa__buf_2 A X [grid {input_rise_settled 3.3 input_fall_settled 0}] \
        $tt_corner $inv_leakage] arc
    list [lindex [dict get $arc cell_rise] 0 0] [lindex [dict get $arc cell_fall] 0 0]
} -result {0.1 0.2}

test arc-energy {the load's CV2 comes off the rising output only} -body {
    lassign [char::arc caloxa__inv_1 A Y [grid {}] $tt_corner $inv_leakage] arc
    # 1e-14 C at 3.3 V is 0.033 pJ, less 0.5 fF at 3.3 V squared
    list [format %.6f [lindex [dict get $arc rise_power] 0 0]] \
        [format %.6f [lindex [dict get $arc fall_power] 0 0]]
} -result {0.027555 0.000000}

test arc-energy-leakage {the leakage of the state after the edge comes off its window} -body {
    lassign [char::arc caloxa__inv_1 A Y [grid {}] $tt_corner {{when !A value 1000} {when A value 0}}] arc
    # 1000 pW over 30 ns is 3e-5 pJ
    format %.6f [lindex [dict get $arc rise_power] 0 0]
} -result 0.027525

test arc-capacitance {pin capacitance is the charge over the whole swing, and each edge's to its middle beside it} -body {
    lassign [char::arc caloxa__inv_1 A Y [grid {input_fall_charge 6.27e-15}] $tt_corner $inv_leakage] arc capacitance
    list [format %.4f [expr {[dict get $capacitance rise] * 1e3}]] \
        [format %.4f [expr {[dict get $capacitance fall] * 1e3}]] \
        [format %.4f [expr {[dict get $capacitance middle rise] * 1e3}]] \
        [format %.4f [expr {[dict get $capacitance middle fall] * 1e3}]]
} -result {2.0000 1.9000 1.8000 1.6000}

test arc-capacitance-negative {a falling edge that gives charge back fails} -body {
    char::arc caloxa__inv_1 A Y [grid {input_fall_half_charge -1e-16}] $tt_corner $inv_leakage
} -returnCodes error -result {capacitance of A of caloxa__inv_1 is -6.0606060606060605e-5 pF falling to the middle, not positive}

test arc-unsettled {an output 1.1 percent off its rail at a window's end fails} -body {
    char::arc caloxa__inv_1 A Y [grid {input_rise_settled 0.0363}] $tt_corner $inv_leakage
} -returnCodes error -match glob -result {Y of caloxa__inv_1 ends a window at 0.0363 V, not at 0 V,*}

test arc-settled {an output 0.9 percent off its rail at a window's end passes} -body {
    llength [char::arc caloxa__inv_1 A Y [grid {input_rise_settled 0.0297}] $tt_corner $inv_leakage]
} -result 2

test arc-negative-delay {a negative delay fails} -body {
    char::arc caloxa__inv_1 A Y [grid {input_rise_delay -1e-12}] $tt_corner $inv_leakage
} -returnCodes error -result {cell_fall of caloxa__inv_1 is -0.001 ns, not positive}

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

test size-read {area comes from the LEF SIZE} -body {
    char::size [file join $cases char_standin.lef] caloxa__inv_1
} -result {1.92 4.07}

test size-garbled {a SIZE that is no number fails} -body {
    char::size [file join $cases char_standin.lef] caloxa__clkbuf_4
} -returnCodes error -match glob -result {*: no readable SIZE in macro caloxa__clkbuf_4}

test size-missing-macro {a LEF without the cell fails} -body {
    char::size [file join $cases char_standin.lef] caloxa__conb_1
} -returnCodes error -match glob -result {*has no macro caloxa__conb_1}

test ports-missing-netlist {a missing netlist fails} -body {
    char::ports [file join $cases no_such_netlist.spice] caloxa__inv_1
} -returnCodes error -match glob -result {cannot read netlist *no_such_netlist.spice}

test ports-no-subcircuit {a netlist without the cell fails} -body {
    char::ports [file join $cases char_standin_inv.spice] caloxa__buf_2
} -returnCodes error -match glob -result {*: no subcircuit caloxa__buf_2}

test pins-two-inputs {a cell of two inputs is refused} -body {
    char::pins caloxa__inv_1 {VPWR VGND VPB VNB A B Y}
} -returnCodes error -result {caloxa__inv_1 has inputs A, B; the characteriser handles cells of one input}

test pins-missing-output {a function of a port the cell lacks fails} -body {
    char::pins caloxa__inv_1 {VPWR VGND VPB VNB A Z}
} -returnCodes error -result {caloxa__inv_1 has a function for Y, which is not a port}

# ----------------------------------------------------------------------
# Whole run on a stand-in cell
# ----------------------------------------------------------------------

# The stand-in switch inverter runs through the real deck and ngspice
# with empty model sections, in place of the kit's models and the
# extracted inv_1. Its figures are known by hand.
proc standin_run {name {netlist tests/cases/char_standin_inv.spice}} {
    rename char::models char::kit_models
    proc char::models {} {
        return [file join $::cases char_standin_models.lib]
    }
    try {
        return [char::characterise caloxa__inv_1 tt_025C_3v30 [file join $::root $netlist] \
            [file join $::cases char_standin.lef] [file join $::scratch $name]]
    } finally {
        rename char::models {}
        rename char::kit_models char::models
    }
}

set standin [standin_run standin]

# Delay 0.6931 RC and transition 2.1972 RC, with R 100 kohm and the load
# of the grid point; the table point is 0.3 ns and 4 fF
test standin-delay {delays are the RC edge by hand within 1 percent} -body {
    set arc [lindex [dict get $standin arcs] 0]
    set expected [expr {log(2) * 100e3 * 4e-15 * 1e9}]
    list [within [lindex [dict get $arc cell_rise] 2 3] $expected 0.01] \
        [within [lindex [dict get $arc cell_fall] 2 3] $expected 0.01]
} -result {1 1}

test standin-transition {transitions are the RC edge by hand within 1 percent} -body {
    set arc [lindex [dict get $standin arcs] 0]
    set expected [expr {log(9) * 100e3 * 4e-15 * 1e9}]
    list [within [lindex [dict get $arc rise_transition] 2 3] $expected 0.01] \
        [within [lindex [dict get $arc fall_transition] 2 3] $expected 0.01]
} -result {1 1}

test standin-sense {the stand-in inverter is negative unate} -body {
    dict get [lindex [dict get $standin arcs] 0] sense
} -result negative_unate

test standin-capacitance {pin capacitance is the 2 fF on the input, whole and by edge} -body {
    set capacitance [dict get $standin capacitance A]
    list [within [dict get $capacitance middle rise] 0.002 0.01] \
        [within [dict get $capacitance rise] 0.002 0.01] [within [dict get $capacitance fall] 0.002 0.01]
} -result {1 1 1}

# The switches draw nothing beyond the load's CV2, so the internal
# energy is zero against the 0.0436 pJ that a 4 fF load takes
test standin-energy {internal energy is zero within 1 percent of the load's CV2} -body {
    set arc [lindex [dict get $standin arcs] 0]
    set load [expr {4e-3 * 3.3 * 3.3}]
    list [expr {abs([lindex [dict get $arc rise_power] 2 3]) < 0.01 * $load}] \
        [expr {abs([lindex [dict get $arc fall_power] 2 3]) < 0.01 * $load}]
} -result {1 1}

# 3.3 V across 3.3 Gohm and a 100 kohm switch with A low is 3299.9 pW
test standin-leakage {leakage by state is 3.3 V over the leak path with A low} -body {
    lmap entry [dict get $standin leakage] {
        list [dict get $entry when] [format %.2f [dict get $entry value]]
    }
} -result {{!A 3299.90} {A 0.00}}

test standin-worst {cell leakage is the worst state} -body {
    dict get $standin worst when
} -result !A

test standin-area {area is the LEF's width by height} -body {
    format %.4f [dict get $standin area]
} -result 7.8144

# ngspice warns of a netlist line it cannot read, drops the line and
# exits 0, so only the log tells
test standin-dropped-line {a netlist line that ngspice drops stops the run} -body {
    standin_run dropped_line tests/cases/char_standin_dropped_line.spice
} -returnCodes error -match glob -result {*rbroken*}

# ----------------------------------------------------------------------
# Liberty file
# ----------------------------------------------------------------------

set standin_path [file join $scratch standin.tcl]
write_text $standin_path $standin

test liberty-cell {the written cell holds its leakage states and tables} -body {
    set text [char::liberty::library tt_025C_3v30 [list $standin_path]]
    list [regexp {cell_leakage_power : 3299.9 ;} $text] \
        [regexp {leakage_power \(\) \{ when : "!A" ; value : 3299.9 ; \}} $text] \
        [regexp -all {cell_rise \("delay_template"\)} $text] \
        [regexp {timing_sense : negative_unate ;} $text] \
        [regexp {function : "!A" ;} $text]
} -result {1 1 1 1 1}

test liberty-other-corner {results of another corner fail} -body {
    char::liberty::library ss_100C_3v00 [list $standin_path]
} -returnCodes error -match glob -result {*is of corner tt_025C_3v30, not ss_100C_3v00}

test liberty-missing-results {missing results fail} -body {
    char::liberty::library tt_025C_3v30 [list [file join $scratch none.tcl]]
} -returnCodes error -match glob -result {cannot read results *none.tcl}

test liberty-garbled-results {results that are no dict fail} -body {
    set path [file join $scratch garbled.tcl]
    write_text $path "cell \{caloxa__inv_1\n"
    char::liberty::library tt_025C_3v30 [list $path]
} -returnCodes error -match glob -result {*garbled.tcl holds no characterisation results}

test liberty-short-table {a table of the wrong row count fails} -body {
    char::liberty::table 0 cell_rise delay_template {0.1 0.2} {0.001} {{1}}
} -returnCodes error -result {table cell_rise has 1 rows, not 2}

test liberty-no-partial {a failed run leaves no Liberty file} -body {
    set output [file join $scratch failed.lib]
    write_text $output "old"
    set status [catch {exec $tclsh [file join $root char liberty.tcl] tt_025C_3v30 $output \
        [file join $scratch none.tcl] 2>@1} message]
    list $status [file exists $output] [file exists $output.partial]
} -result {1 0 0}

test characterise-no-partial {a failed characterisation leaves no results file} -body {
    set output [file join $scratch failed_results.tcl]
    write_text $output "old"
    set status [catch {exec $tclsh [file join $root char characterise.tcl] caloxa__nokit_1 \
        tt_025C_3v30 [file join $cases char_standin_inv.spice] [file join $cases char_standin.lef] \
        $output 2>@1} message]
    list $status [file exists $output] [string match "*no characterisation settings for cell caloxa__nokit_1*" $message]
} -result {1 0 1}

file delete -force $scratch
cleanupTests
