# ----------------------------------------------------------------------
# ring_trial.test   Report parsers of the guard ring trial
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set env(CALOXA_PHASE) library
source [file join $root studies ring_trial.tcl]

# ----------------------------------------------------------------------
# KLayout reports
# ----------------------------------------------------------------------

test ring_trial-klayout-count {items are counted by category} -body {
    trial::klayout_counts [file join $cases ring_trial_klayout_two.xml]
} -result {hvntm.1 2 licon.2 1}

test ring_trial-klayout-clean {a report with no item is clean} -body {
    trial::klayout_counts [file join $cases ring_trial_klayout_clean.xml]
} -result {}

test ring_trial-klayout-garbled {a file that is no report fails} -body {
    trial::klayout_counts [file join $cases ring_trial_klayout_garbled.xml]
} -returnCodes error -match glob -result {*is not a KLayout report}

test ring_trial-klayout-missing {a missing report fails} -body {
    trial::klayout_counts [file join $cases ring_trial_klayout_none.xml]
} -returnCodes error -match glob -result {no KLayout report *}

# ----------------------------------------------------------------------
# Magic counts
# ----------------------------------------------------------------------

test ring_trial-magic-count {counts are read by message} -body {
    trial::magic_counts [file join $cases ring_trial_magic_two.txt]
} -result {{HVNTM spacing < 140 (hvntm.2)} 16 {Width of HVNTM < 140 (hvntm.1)} 5}

test ring_trial-magic-clean {an empty count file is clean} -body {
    trial::magic_counts [file join $cases ring_trial_magic_clean.txt]
} -result {}

test ring_trial-magic-garbled {a line without its tab fails} -body {
    trial::magic_counts [file join $cases ring_trial_magic_garbled.txt]
} -returnCodes error -match glob -result {*unparsed line*}

test ring_trial-magic-missing {a missing count file fails} -body {
    trial::magic_counts [file join $cases ring_trial_magic_none.txt]
} -returnCodes error -match glob -result {no Magic count *}

cleanupTests
