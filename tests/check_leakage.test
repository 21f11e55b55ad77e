# ----------------------------------------------------------------------
# check_leakage.test   Tests of the Liberty leakage check
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root     [file dirname [file dirname [file normalize [info script]]]]
set cases    [file join $root tests cases]
set checker  [file join $root char check_leakage.tcl]
set fault    [file join $root tests faults liberty_leakage_doubled.tcl]
set scratch  [file join $root build tests check_leakage_[pid]]
set tclsh    [info nameofexecutable]
source $checker

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

proc case {name} {
    return [file join $::cases $name]
}

# Exit status and output of a command, run in a folder
proc run {folder args} {
    set start [pwd]
    cd $folder
    try {
        set status [catch {exec {*}$args 2>@1} output options]
    } finally {
        cd $start
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error "$args did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $status [string map [list $::root/ ""] $output]]
}

# The check on Liberty cases with the stand-in cells and models, each
# test in its own run folder
proc check {name libraries {netlists leakage_standin}} {
    set paths [lmap library $libraries {
        expr {[file pathtype $library] eq "absolute" ? $library : [case $library]}
    }]
    return [run $::root $::tclsh $::checker -netlists [case $netlists] \
        -models [case leakage_models.lib] -runs [file join $::scratch $name] {*}$paths]
}

proc last_line {text} {
    return [lindex [split [string trimright $text \n] \n] end]
}

# Lines of an output that begin with a word
proc lines_of {text word} {
    return [regexp -all -inline -line "^$word .*\$" $text]
}

# Copy of a Liberty case as build/lib/caloxa__tt_025C_3v30.lib of a folder
proc built_copy {folder name} {
    file delete -force $folder
    file mkdir [file join $folder build lib]
    set path [file join $folder build lib caloxa__tt_025C_3v30.lib]
    file copy [case $name] $path
    return $path
}

# ----------------------------------------------------------------------
# Worst state
# ----------------------------------------------------------------------

test leakage-worst-1 {the greater of two unequal states, in both orders} -body {
    list [leakage::worst_state {{!A 0.69602} {A 0.0049403}}] \
        [leakage::worst_state {{A 0.0049403} {!A 0.69602}}]
} -result {{!A 0.69602} {!A 0.69602}}

test leakage-worst-2 {of equal states the earlier wins} -body {
    list [leakage::worst_state {{!A 1.5} {A 1.5}}] [leakage::worst_state {{A 1.5} {!A 1.5}}]
} -result {{!A 1.5} {A 1.5}}

test leakage-worst-3 {no states fail} -body {
    leakage::worst_state {}
} -returnCodes error -result {no states to pick the worst from}

test leakage-worst-4 {a state whose value is not a number fails} -body {
    leakage::worst_state {{!A 1.5} {A 1.5x}}
} -returnCodes error -result {leakage of state A is not a number: 1.5x}

test leakage-worst-5 {one state among four, in the middle} -body {
    leakage::worst_state {{!A&!B 4.95} {!A&B 8.217} {A&!B 6.039} {A&B 7.128}}
} -result {!A&B 8.217}

# ----------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------

test leakage-agree-1 {0.99 percent above and below passes, 1.01 percent fails} -body {
    list [leakage::agrees 10.099 10] [leakage::agrees 9.901 10] \
        [leakage::agrees 10.101 10] [leakage::agrees 9.899 10]
} -result {1 1 0 0}

test leakage-agree-2 {under the floor of 1e-3 pW a difference passes, just over it fails} -body {
    list [leakage::agrees 0.00099 0] [leakage::agrees 0 0.00099] [leakage::agrees 0.0013 0.00033] \
        [leakage::agrees 0.00101 0] [leakage::agrees 0.00134 0.00033] [leakage::agrees -0.00101 0]
} -result {1 1 1 0 0 0}

test leakage-agree-3 {difference in percent of the operating point} -body {
    list [leakage::percent 5 4.95] [leakage::percent 4.95 5] [leakage::percent 0 0] \
        [leakage::percent 1e-4 0] [leakage::percent 4.95 4.9500000001]
} -result {1.01 -1.00 0.00 - 0.00}

# ----------------------------------------------------------------------
# States
# ----------------------------------------------------------------------

test leakage-when-1 {negation by ! or by a trailing quote, conjunction by & or *} -body {
    list [leakage::parse_when {!A&B} {A B} nand2] [leakage::parse_when {A' * B} {A B} nand2] \
        [leakage::parse_when {B&!A} {A B} nand2]
} -result {{A 0 B 1} {A 0 B 1} {B 1 A 0}}

test leakage-when-2 {a when that names an output fails} -body {
    leakage::parse_when {A&Y} {A} caloxa__inv_1
} -returnCodes error -result {when "A&Y" names Y, which is not an input of caloxa__inv_1}

test leakage-when-3 {a when that leaves an input unset fails} -body {
    leakage::parse_when {!A} {A B} caloxa__nand2_1
} -returnCodes error -result {when "!A" of caloxa__nand2_1 leaves input B unset}

test leakage-when-4 {a when that names an input twice fails} -body {
    leakage::parse_when {A&!A} {A} caloxa__inv_1
} -returnCodes error -result {when "A&!A" of caloxa__inv_1 names A twice}

test leakage-when-5 {a disjunction is not a state} -body {
    leakage::parse_when {A|B} {A B} caloxa__nand2_1
} -returnCodes error -result {when "A|B" of caloxa__nand2_1 is not a conjunction of inputs}

test leakage-when-6 {states in input order, the first input most significant} -body {
    lmap state [leakage::all_states {A B}] {leakage::state_name {A B} $state}
} -result {!A&!B !A&B A&!B A&B}

# ----------------------------------------------------------------------
# Netlists and ngspice output
# ----------------------------------------------------------------------

test leakage-netlist-1 {ports of a stand-in cell and of a line continued with +} -setup {
    file mkdir $scratch
    set path [file join $scratch continued.spice]
    sizing::write_file $path ".subckt caloxa__inv_1 VPWR VGND\n+ VPB VNB A Y\nR1 VPWR VGND 1\n.ends\n"
} -body {
    list [leakage::netlist_ports [case leakage_standin/caloxa__tap_1.spice] caloxa__tap_1] \
        [leakage::netlist_ports $path caloxa__inv_1]
} -result {{VPWR VGND} {VPWR VGND VPB VNB A Y}}

test leakage-netlist-2 {a missing netlist and one without the cell's subcircuit fail} -body {
    set missing [catch {leakage::netlist_ports [case leakage_standin/caloxa__buf_2.spice] caloxa__buf_2} one]
    set garbled [catch {leakage::netlist_ports [case leakage_garbled_netlist/caloxa__inv_1.spice] caloxa__inv_1} two]
    string map [list $cases/ ""] [list $missing $one $garbled $two]
} -result {1 {no netlist leakage_standin/caloxa__buf_2.spice for caloxa__buf_2} 1 {netlist leakage_garbled_netlist/caloxa__inv_1.spice has no subcircuit caloxa__inv_1}}

set output_head "\nNote: Compatibility modes selected: hs a\n\n\nCircuit: * trial\n\nDoing analysis at TEMP = 25.000000 and TNOM = 27.000000\n\nUsing SPARSE 1.3 as Direct Linear Solver\n\nNo. of Data Rows : 1\n"
set output_tail "Note: Simulation executed from .control section \n"

test leakage-output-1 {currents of every vector, and leakage as their negated sum times VDD} -body {
    set values [leakage::read_currents "${output_head}i(vvpwr_1) = -1.00000000000e-12\ni(vvpb_1) = -5.00000000000e-13\ni(vvpwr_2) = -2.0e-16\n$output_tail" \
        {{i(vvpwr_1) i(vvpb_1)} {i(vvpwr_2)}}]
    lmap power [leakage::powers $values {{i(vvpwr_1) i(vvpb_1)} {i(vvpwr_2)}} 3.3] {format %.6g $power}
} -result {4.95 0.00066}

test leakage-output-2 {a vector that ngspice did not print fails} -body {
    leakage::read_currents "${output_head}i(vvpwr_1) = -1.0e-12\n$output_tail" {{i(vvpwr_1) i(vvpb_1)}}
} -returnCodes error -result {ngspice printed no value of i(vvpb_1)}

test leakage-output-3 {an unparsed line fails, even with every value printed} -body {
    leakage::read_currents "${output_head}Warning: 'r1 a 0' is not a valid resistor instance line, ignored!\ni(vvpwr_1) = -1.0e-12\n$output_tail" {{i(vvpwr_1)}}
} -returnCodes error -result {ngspice output line 12: unparsed line: Warning: 'r1 a 0' is not a valid resistor instance line, ignored!}

test leakage-output-4 {a vector printed twice and a value that is not a number fail} -body {
    set twice [catch {leakage::read_currents "i(vvpwr_1) = -1.0e-12\ni(vvpwr_1) = -1.0e-12\n" {{i(vvpwr_1)}}} one]
    set word [catch {leakage::read_currents "i(vvpwr_1) = nan\n" {{i(vvpwr_1)}}} two]
    list $twice $one $word $two
} -result {1 {ngspice output line 2: i(vvpwr_1) printed twice} 1 {ngspice output line 1: i(vvpwr_1) = nan is not a number}}

test leakage-deck-1 {each copy has its own supplies, tap_1 has no VPB source} -body {
    set copies [list \
        [dict create cell caloxa__tap_1 netlist [case leakage_standin/caloxa__tap_1.spice] \
            ports {VPWR VGND} state {} name -] \
        [dict create cell caloxa__inv_1 netlist [case leakage_standin/caloxa__inv_1.spice] \
            ports {VPWR VGND VPB VNB A Y} state {A 1} name A]]
    lassign [leakage::deck trial {process tt vdd 3.3 temp 25} models.lib gmin=1e-18 $copies] text vectors
    list $vectors [regexp -all -inline -line {^[VX].*$} $text]
} -result {{i(vvpwr_1) {i(vvpwr_2) i(vvpb_2)}} {{Vlow low 0 0} {Vhigh high 0 3.3} {Vvpwr_1 vpwr_1 0 3.3} {X1 vpwr_1 0 caloxa__tap_1} {Vvpwr_2 vpwr_2 0 3.3} {Vvpb_2 vpb_2 0 3.3} {X2 vpwr_2 0 vpb_2 0 high o2_y caloxa__inv_1}}}

# ----------------------------------------------------------------------
# The check on stand-in cells
# ----------------------------------------------------------------------

test leakage-check-1 {exact stand-in entries pass at tt and ss in one call} -body {
    lassign [check exact {leakage_standin_tt.lib leakage_standin_ss.lib}] status output
    list $status [regexp -all -line {^caloxa__\w+ +\S+ +\S+ +\S+ +\S+$} $output] [last_line $output]
} -result {0 11 {check_leakage: PASS, 11 entries of 6 cells in 2 Liberty files within 1 percent or 1e-3 pW}}

test leakage-check-2 {one line an entry with cell, state, both figures and the difference} -body {
    lassign [check rows leakage_standin_tt.lib] status output
    lmap line [lines_of $output caloxa__nand2_1] {regsub -all { +} $line " "}
} -result {{caloxa__nand2_1 !A&!B 4.95 4.95 0.00} {caloxa__nand2_1 !A&B 7.128 7.128 0.00} {caloxa__nand2_1 A&!B 6.039 6.039 0.00} {caloxa__nand2_1 A&B 8.217 8.217 0.00}}

test leakage-check-3 {entries 0.99 percent above and below their operating points pass} -body {
    lassign [check inside leakage_inside.lib] status output
    list $status [last_line $output]
} -result {0 {check_leakage: PASS, 2 entries of 1 cell in 1 Liberty file within 1 percent or 1e-3 pW}}

test leakage-check-4 {an entry 1.01 percent above its operating point fails} -body {
    lassign [check past_high leakage_past_high.lib] status output
    list $status [lines_of $output MISS] [last_line $output]
} -result {1 {{MISS caloxa__inv_1 !A: Liberty 5 pW, operating point 4.95 pW, 1.01 percent apart}} {check_leakage: FAIL, 1 of 1 Liberty file failed, 1 miss in 2 entries simulated}}

test leakage-check-5 {an entry 1.01 percent below its operating point fails} -body {
    lassign [check past_low leakage_past_low.lib] status output
    list $status [lines_of $output MISS]
} -result {1 {{MISS caloxa__inv_1 A: Liberty 5.978 pW, operating point 6.039 pW, -1.01 percent apart}}}

test leakage-check-6 {near zero, 9.7e-4 pW apart passes on the floor and 1.01e-3 pW fails} -body {
    lassign [check floor_inside leakage_floor_inside.lib] inside_status inside
    lassign [check floor_past leakage_floor_past.lib] past_status past
    list $inside_status $past_status [lines_of $past MISS]
} -result {0 1 {{MISS caloxa__tap_1 -: Liberty 0.00134 pW, operating point 0.00033 pW, 306.06 percent apart}}}

test leakage-check-7 {a state without an entry fails before any simulation} -body {
    lassign [check missing_state leakage_missing_state.lib] status output
    list $status [lines_of $output FAIL] [file exists [file join $scratch missing_state]]
} -result {1 {{FAIL tests/cases/leakage_missing_state.lib line 22: state A&!B of caloxa__nand2_1 has no leakage_power entry}} 0}

test leakage-check-8 {a state given twice fails} -body {
    lassign [check double_state leakage_double_state.lib] status output
    list $status [lines_of $output FAIL]
} -result {1 {{FAIL tests/cases/leakage_double_state.lib line 26: state !A of caloxa__inv_1 given twice}}}

test leakage-check-9 {a when that names an output fails} -body {
    lassign [check output_when leakage_output_when.lib] status output
    list $status [lines_of $output FAIL]
} -result {1 {{FAIL tests/cases/leakage_output_when.lib line 26: when "A&Y" names Y, which is not an input of caloxa__inv_1}}}

test leakage-check-10 {cell_leakage_power at the lesser state fails} -body {
    lassign [check not_worst leakage_not_worst.lib] status output
    list $status [lines_of $output MISS]
} -result {1 {{MISS caloxa__inv_1 cell_leakage_power: 4.95 pW, the worst entry is A at 6.039 pW}}}

test leakage-check-11 {a garbled Liberty file and one left unclosed fail} -body {
    lassign [check garbled {leakage_garbled.lib leakage_unclosed.lib}] status output
    list $status [lines_of $output FAIL] [last_line $output]
} -result {1 {{FAIL tests/cases/leakage_garbled.lib line 25: value '6.0.39' is not a number} {FAIL tests/cases/leakage_unclosed.lib line 4: unbalanced brace, group library (caloxa__tt_025C_3v30) is not closed}} {check_leakage: FAIL, 2 of 2 Liberty files failed, 0 misses in 0 entries simulated}}

test leakage-check-12 {a missing Liberty file fails, and the other file is still judged} -body {
    lassign [check absent {leakage_absent.lib leakage_inv_tt.lib}] status output
    list $status [lines_of $output FAIL] [last_line $output]
} -result {1 {{FAIL tests/cases/leakage_absent.lib: no such Liberty file}} {check_leakage: FAIL, 1 of 2 Liberty files failed, 0 misses in 2 entries simulated}}

test leakage-check-13 {a missing netlist and a netlist without its subcircuit fail} -body {
    lassign [check no_netlist leakage_no_netlist.lib] missing_status missing
    lassign [check garbled_netlist leakage_inv_tt.lib leakage_garbled_netlist] garbled_status garbled
    list $missing_status [lines_of $missing FAIL] $garbled_status [lines_of $garbled FAIL]
} -result {1 {{FAIL tests/cases/leakage_no_netlist.lib: no netlist tests/cases/leakage_standin/caloxa__buf_2.spice for caloxa__buf_2}} 1 {{FAIL tests/cases/leakage_inv_tt.lib: netlist tests/cases/leakage_garbled_netlist/caloxa__inv_1.spice has no subcircuit caloxa__inv_1}}}

test leakage-check-14 {ngspice stopping on an unknown subcircuit fails} -body {
    lassign [check unknown_subckt leakage_inv_tt.lib leakage_unknown_subckt] status output
    list $status [lines_of $output FAIL]
} -match glob -result {1 {{FAIL tests/cases/leakage_inv_tt.lib: ngspice failed (child process exited abnormally), Error: unknown subckt: x1.xmissing o1_y 0 caloxa__undefined, see *leakage.log}}}

test leakage-check-15 {ngspice warning of a dropped line fails, though it exits 0} -body {
    lassign [check ignored_line leakage_inv_tt.lib leakage_ignored_line] status output
    list $status [lines_of $output FAIL]
} -match glob -result {1 {{FAIL tests/cases/leakage_inv_tt.lib: ngspice output line *: unparsed line: Warning: 'r.x1.rbroken o1_y 0 ' is not a valid resistor instance line, ignored!}}}

test leakage-check-16 {no Liberty file and an unknown option are usage errors} -body {
    list [lindex [run $root $tclsh $checker] 0] [lindex [run $root $tclsh $checker -deck x a.lib] 0]
} -result {2 2}

test leakage-check-17 {a model library without the corner's process fails} -body {
    leakage::models nokit [case leakage_models.lib]
} -returnCodes error -match glob -result {model library *leakage_models.lib has no section nokit}

test leakage-check-18 {two files of one library run in folders of their own} -body {
    lassign [check twice {leakage_inv_tt.lib leakage_inv_tt.lib}] status output
    list $status [lsort [glob -tails -directory [file join $scratch twice] *]] [last_line $output]
} -result {0 {caloxa__tt_025C_3v30 caloxa__tt_025C_3v30_2} {check_leakage: PASS, 4 entries of 2 cells in 2 Liberty files within 1 percent or 1e-3 pW}}

test leakage-check-19 {entries in nW are judged in pW} -body {
    lassign [check nanowatt leakage_inv_nw.lib] status output
    list $status [lmap line [lines_of $output caloxa__inv_1] {regsub -all { +} $line " "}]
} -result {0 {{caloxa__inv_1 !A 4.95 4.95 0.00} {caloxa__inv_1 A 6.039 6.039 0.00}}}

test leakage-check-20 {operating conditions at a voltage other than the corner's fail} -body {
    lassign [check wrong_voltage leakage_wrong_voltage.lib] status output
    list $status [lines_of $output FAIL]
} -result {1 {{FAIL tests/cases/leakage_wrong_voltage.lib: voltage 3.3 of ss_100C_3v00 differs from the corner's 3.0} {FAIL tests/cases/leakage_wrong_voltage.lib: nom_voltage 3.3 of ss_100C_3v00 differs from the corner's 3.0}}}

# ----------------------------------------------------------------------
# Fault: a leakage value in Liberty doubled
# ----------------------------------------------------------------------

test leakage-fault-1 {the fault doubles the first inv_1 value and the check names cell and state} -body {
    set folder [file join $scratch fault]
    set path [built_copy $folder leakage_standin_tt.lib]
    lassign [run $folder $tclsh $fault] fault_status fault_output
    lassign [check fault [list $path]] status output
    list $fault_status [lindex [split [sizing::read_file $path] \n] 29] $status [lines_of $output MISS]
} -result {0 {        leakage_power () { when : "!A" ; value : 9.9 ; }} 1 {{MISS caloxa__inv_1 !A: Liberty 9.9 pW, operating point 4.95 pW, 100.00 percent apart} {MISS caloxa__inv_1 cell_leakage_power: 6.039 pW, the worst entry is !A at 9.9 pW}}}

test leakage-fault-2 {the fault fails when it finds nothing to double or no file} -body {
    set folder [file join $scratch fault_empty]
    built_copy $folder leakage_floor_inside.lib
    set without [run $folder $tclsh $fault]
    file delete [file join $folder build lib caloxa__tt_025C_3v30.lib]
    set missing [run $folder $tclsh $fault]
    list $without $missing
} -result {{1 {liberty_leakage_doubled: no cell caloxa__inv_1 in build/lib/caloxa__tt_025C_3v30.lib}} {1 {liberty_leakage_doubled: cannot read build/lib/caloxa__tt_025C_3v30.lib}}}

# ----------------------------------------------------------------------
# Extracted cells and the kit's models (make extract first)
# ----------------------------------------------------------------------

# Extracted netlist of a central cell, which must exist
proc extracted {cell} {
    set path [file join $::root build extracted $cell.spice]
    if {![file readable $path]} {
        error "no extracted netlist $path; run make extract first"
    }
    return $path
}

test leakage-kit-1 {the hand Liberty of inv_1 and conb_1 passes on the extracted cells at tt} -body {
    extracted caloxa__inv_1
    extracted caloxa__conb_1
    lassign [run $root $tclsh $checker -runs [file join $scratch hand] [case leakage_hand_tt.lib]] status output
    list $status [last_line $output]
} -result {0 {check_leakage: PASS, 3 entries of 2 cells in 1 Liberty file within 1 percent or 1e-3 pW}}

# Review R4: tt leakage of every state of the central cells with the
# sign-off gmin and a tenth of it, in two decks run at once
test leakage-kit-2 {tt leakage of the central cells moves within 1 percent when gmin falls tenfold} -body {
    set inputs {caloxa__tap_1 {} caloxa__inv_1 A caloxa__buf_2 A caloxa__clkbuf_4 A caloxa__conb_1 {}}
    set copies {}
    dict for {cell pins} $inputs {
        set netlist [extracted $cell]
        set ports [leakage::netlist_ports $netlist $cell]
        foreach state [leakage::all_states $pins] {
            lappend copies [dict create cell $cell netlist $netlist ports $ports \
                state $state name [leakage::state_name $pins $state]]
        }
    }
    set corner [leakage::corner tt_025C_3v30]
    set models [leakage::models tt]
    set options [leakage::options]
    set gmin [leakage::gmin $options]
    set lower [regsub {(^|\s)gmin=\S+} $options "\\1gmin=[format %g [expr {$gmin / 10.0}]]"]

    set decks {}
    set vectors {}
    foreach setting [list $options $lower] {
        lassign [leakage::deck "central cells at gmin of $setting" $corner $models $setting $copies] text found
        lappend decks $text
        lappend vectors $found
    }
    set runs [leakage::simulate [list [file join $scratch gmin] [file join $scratch gmin_tenth]] $decks]
    set powers {}
    foreach run $runs found $vectors {
        lassign $run status output
        if {$status ne "ok"} {
            error $output
        }
        lappend powers [leakage::powers [leakage::read_currents $output $found] $found [dict get $corner vdd]]
    }

    set moved {}
    foreach copy $copies signed [lindex $powers 0] tenth [lindex $powers 1] {
        if {![leakage::agrees $tenth $signed]} {
            lappend moved "[dict get $copy cell] [dict get $copy name] $signed $tenth"
        }
    }
    list [llength $copies] [expr {[lindex $powers 0 1] > 0.1}] $moved
} -result {8 1 {}}

file delete -force $scratch
cleanupTests
