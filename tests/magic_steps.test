# ----------------------------------------------------------------------
# magic_steps.test   Magic steps that fail on a script error
# ----------------------------------------------------------------------
#
# Magic 8.3.629 exits 0 after a Tcl error that no catch holds, so a
# planted error must fail make and leave no view of the cell behind.

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set faults  [file join $root tests faults]
set scratch [file join $root build tests magic_steps_[pid]]
set step    [file join $root layout magic_step.tcl]
set rc      [file join $env(PDK_ROOT) $env(PDK) libs.tech magic $env(PDK).magicrc]
set cell    caloxa__inv_1

file delete -force $scratch
file mkdir $scratch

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

# First line of the output that matches a pattern, with the folders of
# the cases and the scratch runs cut from it
proc line_of {output pattern} {
    set line [lsearch -inline -glob [split $output \n] $pattern]
    return [string map [list $::cases/ "" $::scratch/ ""] $line]
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ----------------------------------------------------------------------
# The runner on its own
# ----------------------------------------------------------------------

# Status, the runner's message and the step's file of one Magic run. With
# no runner, Magic is started on the step itself; with no step, the
# environment names none.
proc step_run {name script {runner 1}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set output [file join $folder out.txt]
    set command [list env -u CALOXA_STEP HOME=$folder CALOXA_OUT=$output]
    if {$script ne ""} {
        lappend command CALOXA_STEP=$script
    }
    lappend command magic -dnull -noconsole -rcfile $::rc
    if {$runner} {
        lappend command $::step
    } else {
        lappend command $script
    }
    lassign [run {*}$command < /dev/null] status text
    set written ""
    if {[file exists $output]} {
        set written [string trim [read_text $output]]
    }
    return [list $status [line_of $text magic_step.tcl:*] $written]
}

test magic-step-write {a step that returns exits 0 with its file} -body {
    step_run write [file join $cases magic_step_write.tcl]
} -result {0 {} {written by magic_step_write.tcl}}

test magic-step-error {an error after the step's write exits 1} -body {
    step_run error [file join $cases magic_step_error.tcl]
} -result {1 {magic_step.tcl: magic_step_error.tcl: planted error after the write} {written by magic_step_error.tcl}}

test magic-step-garbled {a step cut inside a brace exits 1} -body {
    step_run garbled [file join $cases magic_step_garbled.tcl]
} -result {1 {magic_step.tcl: magic_step_garbled.tcl: missing close-brace} {written by magic_step_garbled.tcl}}

test magic-step-missing {a step that does not exist exits 1} -body {
    step_run missing [file join $scratch missing nokit.tcl]
} -result {1 {magic_step.tcl: missing/nokit.tcl: couldn't read file "missing/nokit.tcl": no such file or directory} {}}

test magic-step-unnamed {a run that names no step exits 1} -body {
    step_run unnamed ""
} -result {1 {magic_step.tcl: CALOXA_STEP names no script} {}}

# Should a later Magic exit non-zero here, this case fails, and the
# runner may be read again
test magic-step-bare {Magic alone exits 0 after the same error} -body {
    lrange [step_run bare [file join $cases magic_step_error.tcl] 0] 0 0
} -result 0

# ----------------------------------------------------------------------
# Make rules on a copy of the sources
# ----------------------------------------------------------------------

# Which views of the cell lie in a copy's build folder
proc views {copy} {
    set found {}
    foreach {view folder} {mag mag lef lef gds gds} {
        lappend found $view [file exists [file join $copy build $folder $::cell.$view]]
    }
    return $found
}

# A copy of the sources in which the cell's LEF and GDS are built cleanly
proc built_copy {name} {
    set copy [file join $::scratch $name]
    file delete -force $copy
    file mkdir $copy
    foreach item {layout cells Makefile} {
        file copy [file join $::root $item] $copy
    }
    lassign [run make -C $copy build/lef/$::cell.lef] status output
    if {$status != 0 || [views $copy] ne {mag 1 lef 1 gds 1}} {
        set tail [join [lrange [split [string trim $output] \n] end-15 end] \n]
        error "the clean build in $name failed:\n$tail"
    }
    return $copy
}

# Whether make failed after a planted error, the first line of its
# output that matches a pattern, whether make's error names a target of
# the cell, and the cell's views left behind
proc planted {name patch pattern} {
    set copy [built_copy $name]
    lassign [run patch -p1 --batch --forward --directory $copy \
                 --input [file join $::faults $patch]] status output
    if {$status != 0} {
        error "$patch does not apply: $output"
    }
    lassign [run make -C $copy build/lef/$::cell.lef] status output
    set error [format {^make(\[[0-9]+\])?: \*\*\* .*/%s\.(mag|lef|gds)\] Error 1$} $::cell]
    set named [regexp -line $error $output]
    return [list [expr {$status != 0}] [line_of $output $pattern] $named [views $copy]]
}

test magic-steps-clean {a clean build writes the committed views of inv_1} -body {
    set copy [built_copy clean]
    lmap view {mag lef} {
        string equal [read_text [file join $copy build $view $cell.$view]] \
            [read_text [file join $root $view $cell.$view]]
    }
} -result {1 1}

test magic-steps-cell-error {an error in the cell script leaves no view} -body {
    planted cell inv_1_script_error.patch "build.tcl: $cell: *"
} -result {1 {build.tcl: caloxa__inv_1: planted error in the cell script} 1 {mag 0 lef 0 gds 0}}

test magic-steps-mag-error {an error after the save leaves no view} -body {
    planted mag mag_step_error.patch "magic_step.tcl: *"
} -result {1 {magic_step.tcl: layout/build.tcl: planted error after the save} 1 {mag 0 lef 0 gds 0}}

test magic-steps-lef-error {an error before the LEF write leaves no LEF or GDS} -body {
    planted lef lef_step_error.patch "magic_step.tcl: *"
} -result {1 {magic_step.tcl: layout/lef.tcl: planted error before the LEF write} 1 {mag 1 lef 0 gds 0}}

test magic-steps-layer-typo {a layer that Magic does not know leaves no view} -body {
    planted layer inv_1_layer_typo.patch "build.tcl: $cell: *"
} -result {1 {build.tcl: caloxa__inv_1: no layer localli in technology sky130A} 1 {mag 0 lef 0 gds 0}}

# A kit that is not there leaves Magic its minimum technology, in which
# the cell would be saved empty. The .mag is deleted so that make draws it
# again, whatever the timestamps, while the old LEF and GDS stay for the
# rule to remove.
test magic-steps-missing-kit {a missing kit fails the mag step and leaves no view} -body {
    set copy [built_copy kit]
    file delete [file join $copy build mag $cell.mag]
    lassign [run make -C $copy build/lef/$cell.lef PDK=nokit] status output
    list [expr {$status != 0}] [line_of $output "magic_step.tcl: *"] [views $copy]
} -result {1 {magic_step.tcl: technology minimum is loaded, not nokit} {mag 0 lef 0 gds 0}}

# ----------------------------------------------------------------------
# Extraction for the sizing sweeps
# ----------------------------------------------------------------------

# The copy holds only the Makefile and the configurations, and all is
# taken as made, so that make runs the extraction alone. signoff extract
# fails on a cell of no library.
test magic-steps-stale-extraction {a failed extraction leaves no old netlist for the sweep} -body {
    set copy [file join $scratch extraction]
    file mkdir [file join $copy build extracted]
    foreach item {Makefile signoff} {
        file copy [file join $root $item] $copy
    }
    set netlist [file join $copy build extracted caloxa__nokit_1.spice]
    close [open $netlist w]
    lassign [run make -C $copy -o all sizing-caloxa__nokit_1] status output
    list [expr {$status != 0}] [file exists $netlist] [string match *sweep.tcl* $output]
} -result {1 0 0}

file delete -force $scratch
cleanupTests
