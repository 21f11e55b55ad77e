# ----------------------------------------------------------------------
# masters.tcl   Masters of a block's instances against the row cells
# ----------------------------------------------------------------------
#
# Run as: openroad -no_init -no_splash -exit block/masters.tcl, from the
# project's root, with CALOXA_CONFIG and CALOXA_DESIGN.

namespace eval masters {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    # Cell LEFs and the site LEF of a DEF, unless CALOXA_LEF names others
    variable lef_folder build/lef
}
namespace eval sizing {}

source [file join $masters::root sizing inputs.tcl]
source [file join $masters::here environment.tcl]

# ----------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------

# Strings of a one-line TOML array of strings
proc masters::strings {path number text} {
    if {![regexp {^\[(.*)\]$} $text -> body]} {
        error "$path line $number: not an array of strings: $text"
    }
    set items [split $body ,]
    if {[string trim [lindex $items end]] eq ""} {
        set items [lrange $items 0 end-1]
    }
    set values {}
    foreach item $items {
        if {![regexp {^\s*"([^"\\]+)"\s*$} $item -> value]} {
            error "$path line $number: not an array of strings: $text"
        }
        lappend values $value
    }
    return $values
}

# Strings of a key that holds one string or an array of them
proc masters::string_list {path table key} {
    lassign [dict get [lindex $table 2] $key] kind value number
    switch -- $kind {
        string  { return [list $value] }
        text    { return [strings $path $number $value] }
        default { error "$path line $number: $key is a $kind, not a string or an array" }
    }
}

# Row cells of a configuration and of the files it includes, in the
# order of its cells array
proc masters::row_cells {path} {
    set cells  {}
    set origin ""
    set off    {}
    set files  [list $path]
    set read   {}
    while {[llength $files] > 0} {
        set files [lassign $files file]
        if {$file in $read} {
            continue
        }
        lappend read $file

        foreach table [sizing::read_toml $file "configuration"] {
            lassign $table header first fields
            if {$header eq "" && [dict exists $fields include]} {
                lappend files {*}[string_list $file $table include]
            } elseif {$header eq "\[library\]" && [dict exists $fields cells]} {
                if {$origin ne ""} {
                    error "$file line $first: cells given again, first in $origin"
                }
                set origin $file
                set cells [string_list $file $table cells]
            } elseif {$header eq "\[\[cell\]\]" && [dict exists $fields row]} {
                if {![sizing::toml_get $file $table row boolean]} {
                    lappend off [sizing::toml_get $file $table name string]
                }
            }
        }
    }

    if {[llength $cells] == 0} {
        error "$path names no cells in a \[library\] table"
    }
    foreach cell $cells {
        if {[llength [lsearch -all -exact $cells $cell]] > 1} {
            error "$origin names $cell twice among its cells"
        }
    }
    set rows [lmap cell $cells {
        if {$cell in $off} continue
        set cell
    }]
    if {[llength $rows] == 0} {
        error "$path has no row cells: every cell has row = false"
    }
    return $rows
}

# ----------------------------------------------------------------------
# Database
# ----------------------------------------------------------------------

# The technology, site and cell LEFs under a DEF
proc masters::read_views {} {
    variable lef_folder
    set tech_lef [environment::tech_lef]
    set site_lef [file join $lef_folder caloxa_site.lef]
    set cell_lefs [lsort [glob -nocomplain -directory $lef_folder caloxa__*.lef]]
    if {[llength $cell_lefs] == 0} {
        error "no cell LEF in $lef_folder"
    }
    foreach path [list $tech_lef $site_lef {*}$cell_lefs] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
        read_lef $path
    }
}

# Block of a .odb or a .def
proc masters::read_design {path} {
    if {![file readable $path]} {
        error "cannot read design $path"
    }

    # read_def stops at a parse error with the instances read so far in
    # the database, so any error it raises fails the check
    switch -- [file extension $path] {
        .odb {
            set status [catch {read_db $path} message]
        }
        .def {
            read_views
            set status [catch {read_def $path} message]
        }
        default {
            error "$path is neither a .odb nor a .def"
        }
    }
    if {$status} {
        error "cannot read design $path: $message"
    }

    set block [ord::get_db_block]
    if {$block eq "NULL"} {
        error "$path holds no block"
    }
    return $block
}

# Instance count of each master of a block
proc masters::counts {block} {
    set counts [dict create]
    foreach inst [$block getInsts] {
        dict incr counts [[$inst getMaster] getName]
    }
    return $counts
}

# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

# Lines of the comparison, the last one PASS or FAIL
proc masters::compare {counts rows} {
    set lines {}
    foreach master [lsort [dict keys $counts]] {
        lappend lines [format "%-24s %6d" $master [dict get $counts $master]]
    }

    set problems 0
    foreach cell $rows {
        if {![dict exists $counts $cell]} {
            lappend lines "MISSING $cell"
            incr problems
        }
    }
    foreach master [lsort [dict keys $counts]] {
        if {$master ni $rows} {
            lappend lines "EXTRA $master"
            incr problems
        }
    }

    lappend lines [expr {$problems == 0 ? "PASS" : "FAIL"}]
    return $lines
}

proc masters::run {} {
    variable lef_folder
    environment::require {CALOXA_CONFIG CALOXA_DESIGN}
    if {[info exists ::env(CALOXA_LEF)] && $::env(CALOXA_LEF) ne ""} {
        set lef_folder $::env(CALOXA_LEF)
    }

    set rows   [row_cells $::env(CALOXA_CONFIG)]
    set block  [read_design $::env(CALOXA_DESIGN)]
    set counts [counts $block]
    if {[dict size $counts] == 0} {
        error "$::env(CALOXA_DESIGN) has no instances"
    }

    puts "masters of $::env(CALOXA_DESIGN) against the row cells of $::env(CALOXA_CONFIG)"
    return [compare $counts $rows]
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

if {[catch {masters::run} lines]} {
    puts "masters.tcl: $lines"
    set lines FAIL
}
puts [join $lines \n]
if {[lindex $lines end] ne "PASS"} {
    exit 1
}
