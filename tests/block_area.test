# ----------------------------------------------------------------------
# block_area.test   Block A's area report against a hand calculation
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set run   [file join $root build block spine]
source [file join $root tests block_area.tcl]

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

proc case {name} {
    return [file join $::cases $name]
}

proc committed_lefs {} {
    return [lsort [glob -nocomplain -directory [file join $::root lef] caloxa__*.lef]]
}

# Disagreements of a DEF with a report, with the committed LEF sizes
proc judge {def report} {
    set hand [area::figures [area::read_def $def] [area::read_sizes [committed_lefs]]]
    return [area::compare $hand [area::read_report $report]]
}

# An error message with the folder of the cases cut from its paths
proc refusal {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return [string map [list $::cases/ ""] $message]
}

# ----------------------------------------------------------------------
# Block A
# ----------------------------------------------------------------------

test block_area-built {every figure of the built area report agrees with the hand calculation} -body {
    judge [file join $run final.def] [file join $run area.txt]
} -result {}

test block_area-committed {the committed area report equals the built one} -body {
    set committed [area::read_text [file join $root block reports spine_area.txt] "committed report"]
    set built [area::read_text [file join $run area.txt] "built report"]
    expr {$committed eq $built}
} -result 1

# ----------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------

test block_area-rows {the figures of two rows, with the fillers left out of the placed area} -body {
    set hand [area::figures [area::read_def [case area_rows.def]] [area::read_sizes [committed_lefs]]]
    list [dict get $hand total] [format %.4f [dict get $hand core]] \
        [format %.4f [dict get $hand placed]] [format %.4f [dict get $hand utilisation]] \
        [judge [case area_rows.def] [case area_rows.txt]]
} -result {{12 46.8864} 46.8864 37.1184 79.1667 {}}

test block_area-agree {0.0099 percent above and below agrees, 0.0101 percent does not} -body {
    list [area::agrees 100.0099 100] [area::agrees 99.9901 100] \
        [area::agrees 100.0101 100] [area::agrees 99.9899 100]
} -result {1 1 0 0}

test block_area-past {a reported core area just past the limit on each side fails} -body {
    set hand [area::figures [area::read_def [case area_rows.def]] [area::read_sizes [committed_lefs]]]
    set report [area::read_report [case area_rows.txt]]
    lmap core {46.8911 46.8910 46.8818 46.8817} {
        area::compare $hand [dict replace $report core $core]
    }
} -result {{{core: hand 46.8864, report 46.8911}} {} {} {{core: hand 46.8864, report 46.8817}}}

test block_area-count {a count one off fails, with the master named} -body {
    set hand [area::figures [area::read_def [case area_rows.def]] [area::read_sizes [committed_lefs]]]
    set report [area::read_report [case area_rows.txt]]
    dict set report masters caloxa__tap_1 {10 17.5824}
    area::compare $hand $report
} -result {{caloxa__tap_1 count: hand 9, report 10}}

test block_area-masters {a master on one side only fails} -body {
    set hand [area::figures [area::read_def [case area_rows.def]] [area::read_sizes [committed_lefs]]]
    set report [area::read_report [case area_rows.txt]]
    dict unset report masters caloxa__conb_1
    dict set report masters caloxa__clkbuf_4 {1 23.4432}
    area::compare $hand $report
} -result {{caloxa__clkbuf_4: in the report, not in the DEF} {caloxa__conb_1: in the DEF, not in the report}}

# ----------------------------------------------------------------------
# Inputs that fail
# ----------------------------------------------------------------------

test block_area-garbled-row {a row without its count fails} -body {
    refusal {area::read_def [case area_rows_garbled_row.def]}
} -result {area_rows_garbled_row.def line 10: unparsed row: ROW ROW_1 caloxa_site 960 8140 FS DO 12 BY STEP 480 0 ;}

test block_area-garbled-component {a component without its master fails} -body {
    refusal {area::read_def [case area_rows_garbled_component.def]}
} -result {area_rows_garbled_component.def line 23: unparsed component: - invert + PLACED ( 1440 4070 ) N}

test block_area-short {a DEF that lists fewer components than it declares fails} -body {
    refusal {area::read_def [case area_rows_short.def]}
} -result {area_rows_short.def declares 12 components and lists 11}

test block_area-no-components {a DEF without components fails} -body {
    refusal {area::read_def [case masters_no_components.def]}
} -result {masters_no_components.def has no COMPONENTS section}

test block_area-garbled-report {a report line that lost its unit fails} -body {
    refusal {area::read_report [case area_rows_garbled.txt]}
} -result {area_rows_garbled.txt line 10: unparsed line: core area                            46.8864}

test block_area-no-core {a report without its core area fails} -body {
    refusal {area::read_report [case area_rows_no_core.txt]}
} -result {area_rows_no_core.txt has no core figure}

test block_area-garbled-lef {a LEF size without its height fails} -body {
    refusal {area::read_sizes [list [case area_garbled.lef]]}
} -result {area_garbled.lef:7: unparsed line: SIZE 2.880 BY ;}

test block_area-absent {a missing DEF, report or LEF fails, and so does no LEF at all} -body {
    list [refusal {area::read_def [case area_absent.def]}] \
        [refusal {area::read_report [case area_absent.txt]}] \
        [refusal {area::read_sizes [list [case area_absent.lef]]}] \
        [refusal {area::read_sizes {}}]
} -result {{cannot read DEF area_absent.def} {cannot read area report area_absent.txt} {area_absent.lef: no such file} {no LEF file to read sizes from}}

test block_area-unknown-master {a component whose master has no LEF size fails} -body {
    set lefs [list [file join $root lef caloxa__inv_1.lef]]
    refusal {area::figures [area::read_def [case area_rows.def]] [area::read_sizes $lefs]}
} -result {no LEF size of master caloxa__tap_1 of PHY_EDGE_ROW_0_Left_2}

cleanupTests
