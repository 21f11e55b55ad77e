# ----------------------------------------------------------------------
# magic_rules.test   Thick-oxide gaps in Magic's full rules
# ----------------------------------------------------------------------
#
# These cases hold the facts behind the tool: row of signoff/pending on
# the thick-oxide rules. Should a later Magic or kit close a gap, its case
# fails and the row must be read again.

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root     [file dirname [file dirname [file normalize [info script]]]]
set scratch  [file join $root build tests magic_rules_[pid]]
set probe    [file join $root tests cases magic_rules_probe.tcl]
set step     [file join $root layout magic_step.tcl]
set rc       [file join $env(PDK_ROOT) $env(PDK) libs.tech magic $env(PDK).magicrc]

# ----------------------------------------------------------------------
# Probe run
# ----------------------------------------------------------------------

# Markers of the probe, each a list of x1 y1 x2 y2 in um and the message
proc probe_markers {} {
    file mkdir $::scratch
    set output [exec env HOME=$::scratch CALOXA_STEP=$::probe magic -dnull -noconsole \
        -rcfile $::rc $::step < /dev/null 2>@1]
    if {[lsearch -exact [split $output \n] "probe: done"] < 0} {
        error "the probe did not finish:\n$output"
    }
    set markers {}
    foreach line [split $output \n] {
        if {[regexp {^why: (\S+) (\S+) (\S+) (\S+) (.+)$} $line -> x1 y1 x2 y2 message]} {
            lappend markers [list $x1 $y1 $x2 $y2 $message]
        } elseif {[string match why:* $line]} {
            error "unparsed marker: $line"
        }
    }
    return $markers
}

# Lower edges of the markers whose message names RULE
proc rule_rows {markers rule} {
    set rows {}
    foreach marker $markers {
        if {[string first "($rule)" [lindex $marker 4]] >= 0} {
            lappend rows [lindex $marker 1]
        }
    }
    return [lsort -unique -real $rows]
}

set markers [probe_markers]

# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

test magic-rules-licon16 {a bare MV P tap raises no licon.16} -body {
    rule_rows $markers licon.16
} -result {}

test magic-rules-ndiff-040 {MV N diffusion 0.40 um from nwell passes Magic} -body {
    expr {[lsearch -real [rule_rows $markers diff/tap.9] 0.0] >= 0}
} -result 0

test magic-rules-ndiff-030 {MV N diffusion 0.30 um from nwell fails Magic} -body {
    rule_rows $markers diff/tap.9
} -result {2.000 2.500}

test magic-rules-ptap-020 {MV P tap 0.20 um from nwell passes Magic} -body {
    expr {[lsearch -real [rule_rows $markers diff/tap.11] 0.0] >= 0}
} -result 0

test magic-rules-ptap-010 {MV P tap 0.10 um from nwell fails Magic} -body {
    rule_rows $markers diff/tap.11
} -result {2.000}

file delete -force $scratch
cleanupTests
