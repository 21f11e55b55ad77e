# ----------------------------------------------------------------------
# block_masters.test   Tests of the block masters check
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set check block/masters.tcl
cd $root

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

proc case {name} {
    return [file join tests cases $name]
}

# Exit status of the check and its own lines, from its first line to the
# end, without the messages of OpenROAD before them
proc masters {design config {lefs lef}} {
    set settings [list CALOXA_DESIGN $design CALOXA_CONFIG $config CALOXA_LEF $lefs]
    set status 0
    if {[catch {exec env {*}[lmap {key value} $settings {string cat $key = $value}] \
            openroad -no_init -no_splash -exit $::check 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }

    set lines [split [string trimright $output \n] \n]
    set first [lindex [lsearch -all -regexp $lines {^masters( of |\.tcl: )}] end]
    if {$first eq ""} {
        error "the check printed no line of its own:\n$output"
    }
    return [list $status {*}[lrange $lines $first end]]
}

# Exit status, the MISSING and EXTRA lines and the verdict
proc verdict {design config {lefs lef}} {
    set result [lassign [masters $design $config $lefs] status]
    return [list $status {*}[lsearch -all -inline -regexp $result {^(MISSING|EXTRA|PASS$|FAIL$)}]]
}

# Exit status, the error line and the verdict
proc refusal {design config {lefs lef}} {
    set result [lassign [masters $design $config $lefs] status]
    return [list $status {*}[lsearch -all -inline -regexp $result {^(masters\.tcl: |PASS$|FAIL$)}]]
}

# ----------------------------------------------------------------------
# Masters and row cells
# ----------------------------------------------------------------------

test block_masters-exact {the exact set passes, with each master's count} -body {
    masters [case masters_exact.def] [case masters_five.toml]
} -result [list 0 \
    "masters of tests/cases/masters_exact.def against the row cells of tests/cases/masters_five.toml" \
    "caloxa__buf_2                 1" \
    "caloxa__clkbuf_4              1" \
    "caloxa__conb_1                1" \
    "caloxa__inv_1                 1" \
    "caloxa__tap_1                 3" \
    PASS]

test block_masters-missing {a row cell without an instance fails and is named} -body {
    verdict [case masters_without_buf_2.def] [case masters_five.toml]
} -result {1 {MISSING caloxa__buf_2} FAIL}

test block_masters-extra {a master that is no row cell fails and is named} -body {
    verdict [case masters_exact.def] [case masters_four.toml]
} -result {1 {EXTRA caloxa__conb_1} FAIL}

test block_masters-order {the cells in another order pass} -body {
    verdict [case masters_exact.def] [case masters_reordered.toml]
} -result {0 PASS}

test block_masters-row-off {a cell with row = false is left out of the row cells} -body {
    verdict [case masters_without_conb_1.def] [case masters_tie_off_row.toml]
} -result {0 PASS}

test block_masters-row-off-placed {an instance of a cell with row = false is extra} -body {
    verdict [case masters_exact.def] [case masters_tie_off_row.toml]
} -result {1 {EXTRA caloxa__conb_1} FAIL}

test block_masters-row-off-included {row = false in an included file counts} -body {
    verdict [case masters_without_conb_1.def] [case masters_tie_off_include.toml]
} -result {0 PASS}

test block_masters-built {the built block A passes against the central configuration} -body {
    verdict build/block/spine/final.odb signoff/central.toml
} -result {0 PASS}

# ----------------------------------------------------------------------
# Inputs that fail
# ----------------------------------------------------------------------

test block_masters-garbled-def {a DEF broken after every master is read fails} -body {
    refusal [case masters_garbled.def] [case masters_five.toml]
} -result {1 {masters.tcl: cannot read design tests/cases/masters_garbled.def: ODB-0421} FAIL}

test block_masters-garbled-odb {a text file named as a database fails} -body {
    refusal [case masters_garbled.odb] [case masters_five.toml]
} -result {1 {masters.tcl: cannot read design tests/cases/masters_garbled.odb: database file is not an OpenDB Database} FAIL}

test block_masters-absent-def {a missing DEF fails} -body {
    refusal [case masters_absent.def] [case masters_five.toml]
} -result {1 {masters.tcl: cannot read design tests/cases/masters_absent.def} FAIL}

test block_masters-absent-configuration {a missing configuration fails} -body {
    refusal [case masters_exact.def] [case masters_absent.toml]
} -result {1 {masters.tcl: cannot read configuration tests/cases/masters_absent.toml} FAIL}

test block_masters-no-cells {a configuration without cells fails} -body {
    list [refusal [case masters_exact.def] [case masters_no_cells.toml]] \
        [refusal [case masters_exact.def] [case masters_empty_cells.toml]]
} -result {{1 {masters.tcl: tests/cases/masters_no_cells.toml names no cells in a [library] table} FAIL} {1 {masters.tcl: tests/cases/masters_empty_cells.toml names no cells in a [library] table} FAIL}}

test block_masters-garbled-configuration {a cells array with an unquoted name fails} -body {
    refusal [case masters_exact.def] [case masters_garbled.toml]
} -result {1 {masters.tcl: tests/cases/masters_garbled.toml line 4: not an array of strings: ["caloxa__tap_1", caloxa__inv_1, "caloxa__buf_2", "caloxa__clkbuf_4", "caloxa__conb_1"]} FAIL}

test block_masters-no-components {a DEF without components fails} -body {
    refusal [case masters_no_components.def] [case masters_five.toml]
} -result {1 {masters.tcl: tests/cases/masters_no_components.def has no instances} FAIL}

test block_masters-no-lefs {a folder without cell LEFs fails} -body {
    refusal [case masters_exact.def] [case masters_five.toml] tests/cases
} -result {1 {masters.tcl: no cell LEF in tests/cases} FAIL}

test block_masters-other-file {a design that is neither a .odb nor a .def fails} -body {
    refusal [case masters_five.toml] [case masters_five.toml]
} -result {1 {masters.tcl: tests/cases/masters_five.toml is neither a .odb nor a .def} FAIL}

test block_masters-unset {an empty configuration variable fails} -body {
    refusal [case masters_exact.def] ""
} -result {1 {masters.tcl: CALOXA_CONFIG is not set} FAIL}

cleanupTests
