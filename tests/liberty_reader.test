# ----------------------------------------------------------------------
# liberty_reader.test   Tests of the Liberty parse tree and accessors
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scratch [file join $root build tests liberty_reader_[pid]]
source [file join $root char liberty_reader.tcl]

proc case {name} {
    return [file join $::cases liberty_reader_$name.lib]
}

# Error of reading a case, with the folders cut from its path
proc read_error {name} {
    if {![catch {liberty::read [case $name]} message]} {
        return "read without error"
    }
    return [string map [list $::cases/ ""] $message]
}

set full [liberty::read [case full]]

# ----------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------

test liberty-library-1 {library name, corner and nominal voltage} -body {
    list [liberty::library_name $full] [liberty::default_conditions $full] \
        [liberty::nom_voltage $full] [liberty::operating_conditions $full tt_025C_3v30]
} -result {caloxa__tt_025C_3v30 tt_025C_3v30 3.3 {process 1 voltage 3.3 temperature 25}}

test liberty-library-2 {units as written, and the leakage unit of 1 nW as 1000 pW} -body {
    set units [liberty::units $full]
    list [dict get $units time_unit] [dict get $units capacitive_load_unit] \
        [dict get $units leakage_power_unit] [dict get $units leakage_pw]
} -result {1ns {1 pf} 1nW 1e3}

test liberty-library-3 {cells in file order, quoted or not} -body {
    liberty::cells $full
} -result {caloxa__tap_1 caloxa__inv_1 caloxa__conb_1}

test liberty-library-4 {an operating_conditions group that is missing names the library line} -body {
    liberty::operating_conditions $full ss_100C_3v00
} -returnCodes error -match glob -result {*liberty_reader_full.lib line 4: no operating_conditions group ss_100C_3v00}

# ----------------------------------------------------------------------
# Cells and pins
# ----------------------------------------------------------------------

test liberty-cell-1 {a cell's attribute, pins, pg_pins and inputs} -body {
    list [liberty::cell_attribute $full caloxa__inv_1 area] \
        [liberty::cell_attribute $full caloxa__inv_1 cell_footprint] \
        [liberty::pins $full caloxa__inv_1] [liberty::pg_pins $full caloxa__inv_1] \
        [liberty::inputs $full caloxa__inv_1]
} -result {7.8144 inv {A Y} {VPWR VGND VPB VNB} A}

test liberty-cell-2 {pin directions and functions, empty for an input} -body {
    list [liberty::direction $full caloxa__inv_1 A] [liberty::function $full caloxa__inv_1 A] \
        [liberty::direction $full caloxa__inv_1 Y] [liberty::function $full caloxa__inv_1 Y] \
        [liberty::function $full caloxa__conb_1 HI] [liberty::function $full caloxa__conb_1 LO]
} -result {input {} output !A 1 0}

test liberty-cell-3 {tap_1 has pg_pins and no pins} -body {
    list [liberty::pins $full caloxa__tap_1] [liberty::pg_pins $full caloxa__tap_1] \
        [liberty::inputs $full caloxa__tap_1]
} -result {{} {VPWR VGND} {}}

test liberty-cell-4 {a missing cell is an error naming the library line} -body {
    liberty::cell $full caloxa__buf_2
} -returnCodes error -match glob -result {*liberty_reader_full.lib line 4: no cell group caloxa__buf_2}

test liberty-cell-5 {a missing attribute is an error naming the cell's line} -body {
    liberty::cell_attribute $full caloxa__tap_1 cell_footprint
} -returnCodes error -match glob -result {*liberty_reader_full.lib line 39: cell caloxa__tap_1 has no cell_footprint}

# ----------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------

test liberty-leakage-1 {leakage_power groups as when, value and line} -body {
    list [liberty::leakage $full caloxa__inv_1] [liberty::cell_leakage $full caloxa__inv_1]
} -result {{{!A 1.5e-3 50} {A .25e-3 51}} 1.5e-3}

test liberty-leakage-2 {a cell without inputs has one group without when} -body {
    list [liberty::leakage $full caloxa__conb_1] [liberty::leakage $full caloxa__tap_1]
} -result {{{{} 2e-4 85}} {{{} 0 42}}}

# ----------------------------------------------------------------------
# Timing tables
# ----------------------------------------------------------------------

test liberty-timing-1 {a timing group's keys and a table continued over two lines} -body {
    set arc [lindex [liberty::timing $full caloxa__inv_1 Y] 0]
    set table [dict get $arc tables cell_rise]
    list [dict get $arc related_pin] [dict get $arc timing_sense] [dict get $arc timing_type] \
        [dict keys [dict get $arc tables]] [dict get $table template] \
        [dict get $table index_1] [dict get $table index_2] [dict get $table values]
} -result {A negative_unate combinational {cell_rise cell_fall} delay_template {0.1 1} {0.001 0.01 0.1} {{0.11 0.12 0.13} {0.21 0.22 0.23}}}

test liberty-timing-2 {signed and exponent numbers of a table are numbers} -body {
    set table [dict get [lindex [liberty::timing $full caloxa__inv_1 Y] 0] tables cell_fall]
    lmap value [concat {*}[dict get $table values]] {expr {$value * 2}}
} -result {-1.0 0.02 60.0 8 10 12}

test liberty-timing-3 {an input pin has no timing groups} -body {
    liberty::timing $full caloxa__inv_1 A
} -result {}

test liberty-timing-4 {a row one value short of index_2 is an error naming the values line} -body {
    set tree [liberty::read [case short_row]]
    liberty::timing $tree caloxa__inv_1 Y
} -returnCodes error -match glob -result {*liberty_reader_short_row.lib line 11: a row of 1 values for 2 index_2 entries}

# ----------------------------------------------------------------------
# Files that must fail
# ----------------------------------------------------------------------

test liberty-error-1 {a missing file} -body {
    liberty::read [file join $cases liberty_reader_absent.lib]
} -returnCodes error -match glob -result {*liberty_reader_absent.lib: no such Liberty file}

test liberty-error-2 {an empty file, and a file of a banner only} -setup {
    file mkdir $scratch
    close [open [file join $scratch empty.lib] w]
} -body {
    catch {liberty::read [file join $scratch empty.lib]} empty
    list [string map [list $scratch/ ""] $empty] [read_error banner_only]
} -cleanup {
    file delete -force $scratch
} -result {{empty.lib line 1: the Liberty file is empty} {liberty_reader_banner_only.lib line 1: the Liberty file is empty}}

test liberty-error-3 {a brace that closes no group} -body {
    read_error extra_brace
} -result "liberty_reader_extra_brace.lib line 9: unbalanced brace, '\}' closes no group"

test liberty-error-4 {a group that is never closed} -body {
    read_error unclosed_cell
} -result {liberty_reader_unclosed_cell.lib line 4: unbalanced brace, group library (trial) is not closed}

test liberty-error-5 {an attribute without its semicolon} -body {
    read_error missing_semicolon
} -result {liberty_reader_missing_semicolon.lib line 6: unparsed token 'cell_leakage_power' after area : 1.9536, ';' is due}

test liberty-error-6 {an equals sign in place of a colon} -body {
    read_error stray
} -result {liberty_reader_stray.lib line 6: unparsed token '=' after area}

test liberty-error-7 {a word among the numbers of a continued table names its own line} -body {
    read_error bad_row
} -result {liberty_reader_bad_row.lib line 12: values holds 'fast', which is not a number}

test liberty-error-8 {an area that is not a number} -body {
    read_error bad_area
} -result {liberty_reader_bad_area.lib line 6: area '7.81.44' is not a number}

test liberty-error-9 {a string and a comment that are not closed} -body {
    list [read_error unclosed_string] [read_error unclosed_comment]
} -result {{liberty_reader_unclosed_string.lib line 6: string runs past the end of its line} {liberty_reader_unclosed_comment.lib line 5: comment is not closed}}

test liberty-error-10 {a file that does not begin with a library group} -body {
    read_error not_library
} -result {liberty_reader_not_library.lib line 4: the file does not begin with a library group}

test liberty-number-1 {decimal numbers pass, hex, Inf and NaN do not} -body {
    lmap text {1 -0.5 .25e-3 3E+1 1. 0x10 Inf NaN 1e 7.81.44} {liberty::is_number $text}
} -result {1 1 1 1 1 0 0 0 0 0}

cleanupTests
