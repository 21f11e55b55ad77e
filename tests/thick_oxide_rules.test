# ----------------------------------------------------------------------
# thick_oxide_rules.test   Thick-oxide rule deck, its driver and reports
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root     [file dirname [file dirname [file normalize [info script]]]]
set cases    [file join $root tests cases]
set scratch  [file join $root build tests thick_oxide_rules_[pid]]
set layouts  [file join $scratch cases]
set reports  [file join $scratch reports]
set tclsh    [info nameofexecutable]
set driver   [file join $root checks thick_oxide_rules.tcl]

source $driver

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

# Exit status and output of a command
proc run {args} {
    set status 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# Rules with a violation and their counts
proc found {result} {
    set found {}
    dict for {rule count} [dict get $result counts] {
        if {$count > 0} {
            lappend found $rule $count
        }
    }
    return $found
}

# Violations of one generated case, with the scratch folder cut from an
# error message
proc judge_case {name} {
    set gds [file join $::layouts $name.gds]
    if {[catch {thick_oxide_rules::check_file $gds [file join $::reports $name.lyrdb]} result]} {
        return -code error [string map [list $::scratch/ ""] $result]
    }
    return [found $result]
}

proc judge_fixture {name} {
    set path [file join $::cases $name]
    if {[catch {thick_oxide_rules::judge_report $path} result]} {
        return -code error [string map [list $::cases/ ""] $result]
    }
    return $result
}

# A deck of the test's own, run in place of the real one
proc with_deck {name text script} {
    set deck [file join $::scratch $name.drc]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    set saved $thick_oxide_rules::deck
    set thick_oxide_rules::deck $deck
    catch {uplevel 1 $script} result options
    set thick_oxide_rules::deck $saved
    return -options $options $result
}

# ----------------------------------------------------------------------
# Case layouts
# ----------------------------------------------------------------------

file mkdir $scratch

test rules-generator {the case generator writes every case} -body {
    lassign [run klayout -b -r [file join $cases rules_cases.py] -rd output=$layouts] status output
    if {$status != 0} {
        error "the generator failed with exit status $status: $output"
    }
    llength [glob -nocomplain -directory $layouts rules_*.gds]
} -result 35

# ----------------------------------------------------------------------
# hvdifftap.18 and hvdifftap.24
# ----------------------------------------------------------------------

test rules-hvdifftap18-past {N diffusion 0.425 um from nwell fails} -body {
    judge_case rules_hvdifftap18_past
} -result {hvdifftap.18 1}

test rules-hvdifftap18-limit {N diffusion 0.43 um from nwell passes} -body {
    judge_case rules_hvdifftap18_limit
} -result {}

test rules-hvdifftap18-corner-past {a corner 0.3 by 0.305 um, 0.428 um apart, fails} -body {
    judge_case rules_hvdifftap18_corner_past
} -result {hvdifftap.18 2}

test rules-hvdifftap18-corner-limit {a corner 0.3 by 0.31 um, 0.431 um apart, passes} -body {
    judge_case rules_hvdifftap18_corner_limit
} -result {}

test rules-hvdifftap18-straddle {N diffusion half inside nwell fails} -body {
    judge_case rules_hvdifftap18_straddle
} -result {hvdifftap.18 1}

# ----------------------------------------------------------------------
# hvdifftap.20
# ----------------------------------------------------------------------

test rules-hvdifftap20-past {P tap 0.425 um from nwell fails} -body {
    judge_case rules_hvdifftap20_past
} -result {hvdifftap.20 1}

test rules-hvdifftap20-limit {P tap 0.43 um from nwell passes} -body {
    judge_case rules_hvdifftap20_limit
} -result {}

# ----------------------------------------------------------------------
# hvntm.5
# ----------------------------------------------------------------------

test rules-hvntm5-past {P diffusion 0.18 um from hvntm fails} -body {
    judge_case rules_hvntm5_past
} -result {hvntm.5 1}

test rules-hvntm5-limit {P diffusion 0.185 um from hvntm passes} -body {
    judge_case rules_hvntm5_limit
} -result {}

test rules-hvntm5-overlap {hvntm over P diffusion fails} -body {
    judge_case rules_hvntm5_overlap
} -result {hvntm.5 1}

# ----------------------------------------------------------------------
# hvntm.6a and hvntm.6b
# ----------------------------------------------------------------------

test rules-hvntm6a-past {P tap 0.18 um from hvntm fails} -body {
    judge_case rules_hvntm6a_past
} -result {hvntm.6a 1}

test rules-hvntm6a-limit {P tap 0.185 um from hvntm passes} -body {
    judge_case rules_hvntm6a_limit
} -result {}

test rules-hvntm6a-overlap {hvntm over P tap fails} -body {
    judge_case rules_hvntm6a_overlap
} -result {hvntm.6a 1}

test rules-hvntm6b-butting {hvntm meeting a P tap at its butting edge passes} -body {
    judge_case rules_hvntm6b_butting
} -result {}

test rules-hvntm6b-overlap {hvntm 0.005 um over the butting edge fails} -body {
    judge_case rules_hvntm6b_overlap
} -result {hvntm.6a 1}

test rules-hvntm6b-side-past {a butted tap 0.18 um from hvntm on another edge fails} -body {
    judge_case rules_hvntm6b_side_past
} -result {hvntm.6a 1}

# ----------------------------------------------------------------------
# nsd.7 and psd.7
# ----------------------------------------------------------------------

test rules-nsd7-diff-past {nsdm 0.125 um from P diffusion fails} -body {
    judge_case rules_nsd7_diff_past
} -result {nsd.7 1}

test rules-nsd7-diff-limit {nsdm 0.13 um from P diffusion passes} -body {
    judge_case rules_nsd7_diff_limit
} -result {}

test rules-nsd7-tap-past {nsdm 0.125 um from P tap fails} -body {
    judge_case rules_nsd7_tap_past
} -result {nsd.7 1}

test rules-nsd7-tap-limit {nsdm 0.13 um from P tap passes} -body {
    judge_case rules_nsd7_tap_limit
} -result {}

test rules-psd7-diff-past {psdm 0.125 um from N diffusion fails} -body {
    judge_case rules_psd7_diff_past
} -result {psd.7 1}

test rules-psd7-diff-limit {psdm 0.13 um from N diffusion passes} -body {
    judge_case rules_psd7_diff_limit
} -result {}

test rules-psd7-tap-past {psdm 0.125 um from N tap fails} -body {
    judge_case rules_psd7_tap_past
} -result {psd.7 1}

test rules-psd7-tap-limit {psdm 0.13 um from N tap passes} -body {
    judge_case rules_psd7_tap_limit
} -result {}

# ----------------------------------------------------------------------
# licon.16
# ----------------------------------------------------------------------

test rules-licon16-p-bare {a P tap without a licon fails} -body {
    judge_case rules_licon16_p_bare
} -result {licon.16 1}

test rules-licon16-n-bare {an N tap without a licon fails} -body {
    judge_case rules_licon16_n_bare
} -result {licon.16 1}

test rules-licon16-one {a tap with one licon passes} -body {
    judge_case rules_licon16_one
} -result {}

test rules-licon16-flush {a licon flush with the tap edge passes} -body {
    judge_case rules_licon16_flush
} -result {}

test rules-licon16-past {a licon 0.005 um past the tap edge fails} -body {
    judge_case rules_licon16_past
} -result {licon.16 1}

test rules-licon16-merged {a tap drawn as two boxes with one licon passes} -body {
    judge_case rules_licon16_merged
} -result {}

test rules-licon16-one-of-two {of two taps, the one without a licon fails} -body {
    judge_case rules_licon16_one_of_two
} -result {licon.16 1}

# ----------------------------------------------------------------------
# Scope and several rules
# ----------------------------------------------------------------------

test rules-scope-no-hvi {diffusion outside HVI fails} -body {
    judge_case rules_scope_no_hvi
} -result {scope 1}

test rules-scope-no-implant {diffusion under no implant fails} -body {
    judge_case rules_scope_no_implant
} -result {scope 1}

test rules-unequal {two rules in one file are both counted} -body {
    judge_case rules_unequal
} -result {hvdifftap.18 2 hvntm.5 1}

# ----------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------

test rules-library {every cell GDS of the build passes} -body {
    set cells [lsort [glob -nocomplain -directory [file join $root build gds] *.gds]]
    if {[llength $cells] == 0} {
        error "no GDS in build/gds: run make all first"
    }
    set failures {}
    foreach gds $cells {
        set name [file rootname [file tail $gds]]
        set result [thick_oxide_rules::check_file $gds [file join $reports library $name.lyrdb]]
        if {[thick_oxide_rules::violations $result] > 0} {
            lappend failures [thick_oxide_rules::table $gds $result]
        }
    }
    join $failures \n
} -result {}

# ----------------------------------------------------------------------
# Runs that cannot be judged
# ----------------------------------------------------------------------

test rules-missing-gds {a missing GDS fails} -body {
    judge_case rules_none
} -returnCodes error -result {cases/rules_none.gds: no such file}

test rules-not-gds {a file that is no GDS fails in KLayout} -body {
    set handle [open [file join $layouts rules_text.gds] w]
    puts $handle "not a stream file"
    close $handle
    judge_case rules_text
} -returnCodes error -match glob -result {cases/rules_text.gds: KLayout failed with exit status 1:*}

test rules-two-tops {a GDS with two top cells fails} -body {
    judge_case rules_two_tops
} -returnCodes error -match glob -result {*2 top cells (rules_second_top rules_two_tops), expected one*}

test rules-deck-ran-nothing {a deck that runs no rule fails} -body {
    with_deck nothing {
source($input)
report("nothing", $report)
    } {
        judge_case rules_hvntm5_limit
    }
} -returnCodes error -match glob -result {*: no category scope, hvdifftap.18, hvdifftap.20, hvntm.5, hvntm.6a, nsd.7, psd.7, licon.16: the deck did not run every rule}

test rules-deck-crash {a deck that stops after its first rule fails} -body {
    with_deck crash {
source($input)
report("crash", $report)
polygons(65, 20).output("scope")
raise("stopped")
    } {
        judge_case rules_hvntm5_limit
    }
} -returnCodes error -match glob -result {cases/rules_hvntm5_limit.gds: KLayout failed with exit status 1:*stopped*}

test rules-deck-timeout {a deck that outlasts the time limit fails} -body {
    set saved $thick_oxide_rules::timeout
    set thick_oxide_rules::timeout 1
    try {
        with_deck slow {
source($input)
report("slow", $report)
sleep(10)
        } {
            judge_case rules_hvntm5_limit
        }
    } finally {
        set thick_oxide_rules::timeout $saved
    }
} -returnCodes error -result {cases/rules_hvntm5_limit.gds: KLayout timed out after 1 s}

# ----------------------------------------------------------------------
# Report reader
# ----------------------------------------------------------------------

test rules-report-unequal {items are counted by rule and placed} -body {
    judge_fixture rules_report_unequal.lyrdb
} -result {top rules_unequal counts {scope 0 hvdifftap.18 2 hvdifftap.20 0 hvntm.5 1 hvntm.6a 0 nsd.7 0 psd.7 0 licon.16 0} places {{hvdifftap.18 {-0.065 0.5 1.065 0.925}} {hvdifftap.18 {9.935 0.5 11.065 0.925}} {hvntm.5 {-0.043 10.5 1.043 10.68}}}}

test rules-report-clean {a report with every rule and no item is clean} -body {
    dict get [judge_fixture rules_report_clean.lyrdb] counts
} -result {scope 0 hvdifftap.18 0 hvdifftap.20 0 hvntm.5 0 hvntm.6a 0 nsd.7 0 psd.7 0 licon.16 0}

test rules-report-multiplicity {an item counts its multiplicity} -body {
    found [judge_fixture rules_report_multiplicity.lyrdb]
} -result {nsd.7 3}

test rules-report-missing {a missing report fails} -body {
    judge_fixture rules_report_none.lyrdb
} -returnCodes error -result {rules_report_none.lyrdb: no report}

test rules-report-empty {an empty report fails} -body {
    set path [file join $scratch rules_report_empty.lyrdb]
    close [open $path w]
    thick_oxide_rules::judge_report $path
} -returnCodes error -match glob -result {*rules_report_empty.lyrdb: empty report}

test rules-report-garbled {a file that is no report fails} -body {
    judge_fixture rules_report_garbled.lyrdb
} -returnCodes error -result {rules_report_garbled.lyrdb: not a KLayout report database}

test rules-report-truncated {a report cut short fails} -body {
    judge_fixture rules_report_truncated.lyrdb
} -returnCodes error -result {rules_report_truncated.lyrdb: not a KLayout report database}

test rules-report-no-categories {a report that lists no rule fails} -body {
    judge_fixture rules_report_no_categories.lyrdb
} -returnCodes error -result {rules_report_no_categories.lyrdb: no category scope, hvdifftap.18, hvdifftap.20, hvntm.5, hvntm.6a, nsd.7, psd.7, licon.16: the deck did not run every rule}

test rules-report-no-psd7 {a report without one rule fails} -body {
    judge_fixture rules_report_no_psd7.lyrdb
} -returnCodes error -result {rules_report_no_psd7.lyrdb: no category psd.7: the deck did not run every rule}

test rules-report-no-licon16 {a report without licon.16 fails} -body {
    judge_fixture rules_report_no_licon16.lyrdb
} -returnCodes error -result {rules_report_no_licon16.lyrdb: no category licon.16: the deck did not run every rule}

test rules-report-extra-category {a category that is no rule fails} -body {
    judge_fixture rules_report_extra_category.lyrdb
} -returnCodes error -result {rules_report_extra_category.lyrdb: category hvntm.7 is no rule of this check}

test rules-report-unlisted-item {an item of an unlisted category fails} -body {
    judge_fixture rules_report_unlisted_item.lyrdb
} -returnCodes error -result {rules_report_unlisted_item.lyrdb: an item of category hvntm.7, which the report does not list}

test rules-report-stray {text among the items fails} -body {
    judge_fixture rules_report_stray.lyrdb
} -returnCodes error -result {rules_report_stray.lyrdb: unparsed text among the items: hvntm.5 1}

test rules-report-no-location {an item without a location fails} -body {
    judge_fixture rules_report_no_location.lyrdb
} -returnCodes error -result {rules_report_no_location.lyrdb: an item of hvdifftap.18 without a location}

# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

test rules-command-pass {the command passes a clean file} -body {
    lassign [run $tclsh $driver -reports [file join $reports command] \
                 [file join $layouts rules_hvntm5_limit.gds]] status output
    list $status [lindex [split $output \n] end]
} -result {0 {thick_oxide_rules: 1 judged, 0 not judged, 0 violations: PASS}}

test rules-command-violation {the command prints the table and fails} -body {
    lassign [run $tclsh $driver -reports [file join $reports command] \
                 [file join $layouts rules_hvntm5_past.gds]] status output
    list $status [string map [list $layouts/ ""] $output]
} -result {1 {rules_hvntm5_past.gds   top cell rules_hvntm5_past
    rule           count
    scope              0
    hvdifftap.18       0
    hvdifftap.20       0
    hvntm.5            1
    hvntm.6a           0
    nsd.7              0
    psd.7              0
    licon.16           0
hvntm.5 violation at (-0.043, 0.5) to (1.043, 0.68) um
thick_oxide_rules: 1 judged, 0 not judged, 1 violations: FAIL}}

test rules-command-licon16 {the command names an uncontacted tap and fails} -body {
    lassign [run $tclsh $driver -reports [file join $reports command] \
                 [file join $layouts rules_licon16_p_bare.gds]] status output
    list $status [lsearch -all -inline [split $output \n] {licon.16 violation*}]
} -result {1 {{licon.16 violation at (0, 0) to (1, 0.5) um}}}

test rules-command-missing {a missing GDS fails the command} -body {
    lassign [run $tclsh $driver -reports [file join $reports command] \
                 [file join $layouts rules_none.gds]] status output
    list $status [string map [list $layouts/ ""] $output]
} -result {1 {rules_none.gds   NOT JUDGED
    rules_none.gds: no such file
thick_oxide_rules: 0 judged, 1 not judged, 0 violations: FAIL}}

test rules-command-no-files {the command without a file fails} -body {
    run $tclsh $driver
} -result {1 {usage: tclsh checks/thick_oxide_rules.tcl [-reports FOLDER] FILE.gds ...}}

test rules-report-names {inputs of one name get reports of their own} -body {
    lmap path [thick_oxide_rules::report_paths out {a/placed.gds b/placed.gds c/cell.gds}] {
        file tail $path
    }
} -result {placed.lyrdb placed_2.lyrdb cell.lyrdb}

# The reports of a failed run stay for a look
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $scratch
}

cleanupTests
