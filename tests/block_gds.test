# ----------------------------------------------------------------------
# block_gds.test   Tests of the block GDS step and its feedback rule
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scratch [file join $root build tests block_gds_[pid]]
set run     [file join $root build block spine]
set scale   0.005

source [file join $root block magic_feedback.tcl]

proc count_kinds {path} {
    set verdict [magic_feedback::judge [magic_feedback::read_entries $path $::scale]]
    return [list [llength [dict get $verdict stubs]] [llength [dict get $verdict others]]]
}

# ----------------------------------------------------------------------
# Saved feedback
# ----------------------------------------------------------------------

test gds-stubs {the eight HVI stubs of block A are all of the known kind} -body {
    set entries [magic_feedback::read_entries [file join $cases block_feedback_stubs.tcl] $scale]
    list [llength $entries] [lindex $entries 0 0] [count_kinds [file join $cases block_feedback_stubs.tcl]]
} -result {8 {4.620 28.070 4.755 28.910} {8 0}}

test gds-other {an entry on another layer is not let through} -body {
    set verdict [magic_feedback::judge \
        [magic_feedback::read_entries [file join $cases block_feedback_other.tcl] $scale]]
    lassign [lindex [dict get $verdict others] 0] where why
    list [llength [dict get $verdict stubs]] $where $why
} -result {1 {0.500 1.000 1.500 2.000} {CIF error in cell caloxa_spine, layer NSDM: parent and child disagree on CIF}}

test gds-garbled {a line that is neither box nor entry fails} -body {
    magic_feedback::read_entries [file join $cases block_feedback_garbled.tcl] $scale
} -returnCodes error -match glob -result {*line 4: unparsed feedback line: feedback count}

test gds-unboxed {an entry without its box fails} -body {
    magic_feedback::read_entries [file join $cases block_feedback_unboxed.tcl] $scale
} -returnCodes error -match glob -result {*feedback entry without a box}

test gds-missing {a missing feedback file fails} -body {
    magic_feedback::read_entries [file join $cases no_such_feedback.tcl] $scale
} -returnCodes error -match glob -result {cannot read feedback file *}

# ----------------------------------------------------------------------
# Magic log
# ----------------------------------------------------------------------

test gds-log-errors {the DEF reader's errors are found in the log} -body {
    llength [magic_feedback::log_errors [file join $cases block_magic_error.log]]
} -result 2

test gds-log-script {the log check exits 1 on a log with errors} -body {
    set status [catch {exec [info nameofexecutable] [file join $root block magic_feedback.tcl] \
        [file join $cases block_magic_error.log] 2>@1} output]
    list $status [string match "*line 2: DEF read, Line 222 (Error)*" $output]
} -result {1 1}

test gds-log-missing {a missing log fails} -body {
    set status [catch {exec [info nameofexecutable] [file join $root block magic_feedback.tcl] \
        [file join $cases no_such.log] 2>@1} output]
    list $status [string match "magic_feedback.tcl: cannot read Magic log *no_such.log*" $output]
} -result {1 1}

# ----------------------------------------------------------------------
# Built block
# ----------------------------------------------------------------------

test gds-built {the built block's log is clean and its feedback is eight stubs} -body {
    list [file size [file join $run final.gds]] \
        [magic_feedback::log_errors [file join $run gds.log]] \
        [count_kinds [file join $run gds_feedback.tcl]]
} -match glob -result {* {} {8 0}}

# The GDS step runs in a scratch root on the built DEF with one inv_1
# renamed, where Magic drops the component and prints only an error
test gds-missing-cell {a DEF component whose cell Magic cannot find fails the step} -setup {
    file delete -force $scratch
    file mkdir [file join $scratch block spine] [file join $scratch build block spine]
    foreach name {gds.tcl magic_feedback.tcl environment.tcl} {
        file copy [file join $root block $name] [file join $scratch block $name]
    }
    file copy [file join $root block spine floorplan.tcl] [file join $scratch block spine]
    file link -symbolic [file join $scratch build mag] [file join $root build mag]
    set handle [open [file join $run final.def] r]
    set def [read $handle]
    close $handle
    set handle [open [file join $scratch build block spine final.def] w]
    puts -nonewline $handle [regsub { caloxa__inv_1 } $def { caloxa__nokit_1 }]
    close $handle
} -body {
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    set rc [file join $::env(PDK_ROOT) $pdk libs.tech magic $pdk.magicrc]
    set status [catch {
        exec env HOME=$scratch PDK=$pdk CALOXA_BLOCK=spine CALOXA_BUILD=build CALOXA_RUN=build/block/spine \
            CALOXA_STEP=block/gds.tcl sh -c "cd $scratch && magic -dnull -noconsole -rcfile $rc \
            [file join $root layout magic_step.tcl] < /dev/null" 2>@1
    } output]
    list $status [string match "*Magic placed 191 of the DEF's 192 components*" $output] \
        [file exists [file join $scratch build block spine final.gds]]
} -cleanup {
    file delete -force $scratch
} -result {1 1 0}

cleanupTests
