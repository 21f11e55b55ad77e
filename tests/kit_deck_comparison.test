# ----------------------------------------------------------------------
# kit_deck_comparison.test   Parts of the kit deck comparison
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root     [file dirname [file dirname [file normalize [info script]]]]
set cases    [file join $root tests cases]
set scratch  [file join $root build tests kit_deck_comparison_[pid]]
source [file join $root studies kit_deck_comparison.tcl]

file mkdir $scratch

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

# A folder holding empty files of the given names
proc folder {name files} {
    set path [file join $::scratch $name]
    file mkdir $path
    foreach file $files {
        close [open [file join $path $file] w]
    }
    return $path
}

# Names of the 35 case layouts, the refused one among them
proc layout_names {} {
    set names [list rules_two_tops.gds]
    for {set index 1} {$index < 35} {incr index} {
        lappend names rules_case$index.gds
    }
    return $names
}

# Three case squares in a row
set three [kit_deck::places {a b c}]

set reasons {
    hvntm.5 {{a} {a reason}}
}

# ----------------------------------------------------------------------
# Kit deck copy
# ----------------------------------------------------------------------

test kit_deck-switch {the front-end switch is set true} -body {
    kit_deck::switch_front_end "BEOL = true\nFEOL    = false # front end\nOFFGRID = true"
} -result "BEOL = true\nFEOL    = true # front end\nOFFGRID = true"

test kit_deck-switch-none {a deck without the switch fails} -body {
    kit_deck::switch_front_end "FEOL = true\nBEOL = false"
} -returnCodes error -result {the kit deck has 0 front-end switches set false, expected one}

test kit_deck-switch-two {a deck with two switches fails} -body {
    kit_deck::switch_front_end "FEOL = false\nFEOL = false"
} -returnCodes error -result {the kit deck has 2 front-end switches set false, expected one}

test kit_deck-switch-kit {the kit's deck has one switch and every compared rule} -body {
    set path [file join $::env(PDK_ROOT) sky130A libs.tech klayout drc sky130A.lydrc]
    set handle [open $path r]
    set text [kit_deck::switch_front_end [read $handle]]
    close $handle
    set found {}
    foreach category [lsort -unique [concat {*}[dict values $kit_deck::pairs]]] {
        lappend found $category [llength [kit_deck::expressions $text $category]]
    }
    set found
} -result {hvdifftap.18 1 hvdifftap.20 1 hvdifftap.24 1 hvntm.5 1 hvntm.6a 1 licon.16 1 n/psdm.7 1}

test kit_deck-expressions {a commented rule is skipped and entities are read} -body {
    kit_deck::expressions [join {
        {#diff.not(gate).output("licon.16", "off")}
        {tap.not(uhvi).not_interacting(licon).output("licon.16", "on")}
        {tap &amp; diff.output("licon.16x", "other")}
    } \n] licon.16
} -result {tap.not(uhvi).not_interacting(licon)}

test kit_deck-expressions-none {a rule the deck does not write fails} -body {
    kit_deck::expressions {nwell.width(0.84).output("nwell.1", "width")} hvntm.5
} -returnCodes error -result {the kit deck writes no category hvntm.5}

# ----------------------------------------------------------------------
# Cases and places
# ----------------------------------------------------------------------

test kit_deck-cases {the refused case is left out} -body {
    llength [kit_deck::cases [folder all [layout_names]]]
} -result 34

test kit_deck-cases-missing {a missing case layout fails} -body {
    kit_deck::cases [folder short [lrange [layout_names] 0 end-1]]
} -returnCodes error -match glob -result {*short: 34 case layouts, expected 35}

test kit_deck-cases-no-refused {a set without the refused case fails} -body {
    kit_deck::cases [folder swapped [lreplace [layout_names] 0 0 rules_case35.gds]]
} -returnCodes error -match glob -result {*swapped: no rules_two_tops.gds}

test kit_deck-places {cases go six to a row} -body {
    set places [kit_deck::places {a b c d e f g h}]
    list [dict get $places f] [dict get $places g] [dict get $places h]
} -result {{150.0 0.0} {0.0 30.0} {30.0 30.0}}

test kit_deck-case-margin {a marker in the margin belongs to its square} -body {
    list [kit_deck::case_at $three {50.0 1.0 54.9 2.0}] \
         [kit_deck::case_at $three {55.1 1.0 56.0 2.0}]
} -result {b c}

test kit_deck-case-between {a marker across two squares fails} -body {
    kit_deck::case_at $three {49.0 1.0 56.0 2.0}
} -returnCodes error -result {a marker at (49.0, 1.0) to (56.0, 2.0) um lies in no case's square}

test kit_deck-case-outside {a marker beyond every square fails} -body {
    kit_deck::case_at $three {1.0 26.0 2.0 27.0}
} -returnCodes error -result {a marker at (1.0, 26.0) to (2.0, 27.0) um lies in no case's square}

# ----------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------

test kit_deck-tally {markers are counted by case and rule} -body {
    kit_deck::tally [thick_oxide_rules::read_report \
                         [file join $cases kit_deck_report.lyrdb]] $three
} -result {a {hvdifftap.24 1 nwell.1 1} b {n/psdm.7 2 hvdifftap.18 1} c {}}

test kit_deck-tally-between {a report with a marker between cases fails} -body {
    kit_deck::tally [thick_oxide_rules::read_report \
                         [file join $cases kit_deck_report_between.lyrdb]] $three
} -returnCodes error -result {a marker at (19, 1) to (31, 2) um lies in no case's square}

test kit_deck-tally-garbled {a garbled report fails} -body {
    kit_deck::tally [thick_oxide_rules::read_report \
                         [file join $cases rules_report_garbled.lyrdb]] $three
} -returnCodes error -match glob -result {*rules_report_garbled.lyrdb: not a KLayout report database}

test kit_deck-categories {a report with every compared rule passes} -body {
    kit_deck::check_kit_categories [thick_oxide_rules::read_report \
        [file join $cases kit_deck_report.lyrdb]] $kit_deck::pairs
} -result {}

test kit_deck-categories-missing {a report without the front-end rules fails} -body {
    kit_deck::check_kit_categories [thick_oxide_rules::read_report \
        [file join $cases rules_report_clean.lyrdb]] $kit_deck::pairs
} -returnCodes error -result {the kit report has no category hvdifftap.24, n/psdm.7: its front-end rules did not run}

# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

test kit_deck-unequal {unequal counts in either order agree} -body {
    kit_deck::disagreements {a {hvntm.5 2} b {hvntm.5 1}} \
                            {a {hvntm.5 1} b {hvntm.5 2}} $kit_deck::pairs
} -result {}

test kit_deck-either {a rule fired by one deck alone differs, scope is not compared} -body {
    kit_deck::disagreements {a {hvntm.5 1 scope 1} b {}} \
                            {a {} b {hvdifftap.24 3}} $kit_deck::pairs
} -result {{a hvntm.5 1 0} {b hvdifftap.18 0 3}}

test kit_deck-grouped {nsd.7 and psd.7 together meet n/psdm.7} -body {
    kit_deck::disagreements {a {psd.7 1} b {nsd.7 1}} \
                            {a {n/psdm.7 1} b {}} $kit_deck::pairs
} -result {{b {nsd.7 psd.7} 1 0}}

test kit_deck-reasons {a disagreement with its reason passes} -body {
    kit_deck::check_reasons {{a hvntm.5 1 0}} $reasons
} -result {}

test kit_deck-reasons-kit {the kit deck firing alone fails} -body {
    kit_deck::check_reasons {{a hvntm.5 1 0} {b hvdifftap.18 0 3}} $reasons
} -returnCodes error -result {b: the kit deck fires and the own deck does not, on hvdifftap.18}

test kit_deck-reasons-unrecorded {a disagreement without a reason fails} -body {
    kit_deck::check_reasons {{a hvntm.5 1 0} {b hvntm.5 1 0}} $reasons
} -returnCodes error -result {b: the own deck fires and the kit deck does not, on hvntm.5, for no recorded reason}

test kit_deck-reasons-stale {a reason for decks that agree fails} -body {
    kit_deck::check_reasons {} $reasons
} -returnCodes error -result {a: a reason is recorded for hvntm.5, but the decks agree}

test kit_deck-reasons-pairs {every recorded reason names a compared pair} -body {
    lmap rules [dict keys $kit_deck::reasons] {
        expr {[dict exists $kit_deck::pairs $rules] ? "" : $rules}
    }
} -result {{} {} {} {}}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

test kit_deck-python-unset {a run without PYTHON_EXE fails} -body {
    set saved [array get ::env PYTHON_EXE]
    unset -nocomplain ::env(PYTHON_EXE)
    try {
        kit_deck::python $kit_deck::placer
    } finally {
        array set ::env $saved
    }
} -returnCodes error -result {PYTHON_EXE is not set; it names a Python that imports klayout}

test kit_deck-placer-too-big {a case wider than its square fails} -body {
    set layouts [file join $scratch layouts]
    kit_deck::python $kit_deck::generator $layouts
    kit_deck::python $kit_deck::placer [file join $scratch placed.gds] 10 \
        [file join $layouts rules_unequal.gds] 0 0
} -returnCodes error -match glob -result {kit_deck_cases.py failed: *rules_unequal.gds: * does not fit a square of 10 um}

test kit_deck-placer-two-tops {a case with two top cells fails} -body {
    kit_deck::python $kit_deck::placer [file join $scratch placed.gds] 20 \
        [file join $scratch layouts rules_two_tops.gds] 0 0
} -returnCodes error -match glob -result {kit_deck_cases.py failed: *rules_two_tops.gds: 2 top cells, expected one}

test kit_deck-placer-missing {a missing case fails} -body {
    kit_deck::python $kit_deck::placer [file join $scratch placed.gds] 20 \
        [file join $scratch layouts rules_none.gds] 0 0
} -returnCodes error -match glob -result {kit_deck_cases.py failed: *}

# ----------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------

test kit_deck-words {rule names read as prose} -body {
    list [kit_deck::words {a}] [kit_deck::words {a b}] [kit_deck::words {a b c}]
} -result {a {a and b} {a, b and c}}

test kit_deck-cell {a long cell folds under its dash} -body {
    kit_deck::cell [string repeat "word " 16]
} -result [list "     - [string repeat {word } 13]word" "       word word"]

if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $scratch
}

cleanupTests
