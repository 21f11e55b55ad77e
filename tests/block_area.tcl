# ----------------------------------------------------------------------
# block_area.tcl   Hand calculation of a block's area report
# ----------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] checks check_template.tcl]

namespace eval area {

    # The site of Caloxa Architecture, section 2.2, in um. The values are
    # written here, not read from the site LEF or the template, so that
    # an error there cannot move the hand figures with the flow's.
    variable site_name   caloxa_site
    variable site_width  0.48
    variable site_height 4.07

    # Instances that filler_placement adds
    variable filler_prefix FILLER

    # Greatest difference from a figure of the report, as a fraction
    variable tolerance 1e-4

    # Figures of the report after the masters, by their labels
    variable labels {
        die         "die area (um2)"
        core        "core area (um2)"
        placed      "placed before fill (um2)"
        utilisation "utilisation before fill (%)"
    }
}

proc area::read_text {path what} {
    if {![file readable $path]} {
        error "cannot read $what $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ----------------------------------------------------------------------
# DEF
# ----------------------------------------------------------------------

# Units, die, rows and components of a DEF. A row is its name, site and
# site count; a component is its name and master.
proc area::read_def {path} {
    set lines [split [read_text $path DEF] \n]
    set units ""
    set die {}
    set rows {}
    set components {}
    set declared ""
    set section ""
    set statement ""
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]

        # Statements of the COMPONENTS section, which may span lines
        if {$section eq "components"} {
            if {$line eq "END COMPONENTS"} {
                if {[string trim $statement] ne ""} {
                    error "$path line $number: unended component: [string trim $statement]"
                }
                set section done
                continue
            }
            append statement " " $line
            while {[set end [string first ";" $statement]] >= 0} {
                set text [string trim [string range $statement 0 $end-1]]
                set statement [string range $statement $end+1 end]
                if {![regexp {^-\s+(\S+)\s+([^\s+]\S*)(\s+\+.*)?$} $text -> name master]} {
                    error "$path line $number: unparsed component: $text"
                }
                lappend components [list $name $master]
            }
            continue
        }

        if {[regexp {^UNITS\s} $line]} {
            if {![regexp {^UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;$} $line -> units]} {
                error "$path line $number: unparsed units: $line"
            }
        } elseif {[regexp {^DIEAREA\s} $line]} {
            set point {\(\s*(-?\d+)\s+(-?\d+)\s*\)}
            if {![regexp "^DIEAREA\\s+$point\\s+$point\\s*;\$" $line -> x1 y1 x2 y2]} {
                error "$path line $number: unparsed die area: $line"
            }
            set die [list $x1 $y1 $x2 $y2]
        } elseif {[regexp {^ROW\s} $line]} {
            set form {^ROW\s+(\S+)\s+(\S+)\s+-?\d+\s+-?\d+\s+\S+\s+DO\s+(\d+)\s+BY\s+(\d+)(\s+STEP\s+-?\d+\s+-?\d+)?\s*;$}
            if {![regexp $form $line -> name site across up]} {
                error "$path line $number: unparsed row: $line"
            }
            lappend rows [list $name $site [expr {$across * $up}]]
        } elseif {[regexp {^COMPONENTS\s} $line]} {
            if {$section ne ""} {
                error "$path line $number: a second COMPONENTS section"
            }
            if {![regexp {^COMPONENTS\s+(\d+)\s*;$} $line -> declared]} {
                error "$path line $number: unparsed section header: $line"
            }
            set section components
        }
    }

    # Everything that the figures need
    if {$section eq "components"} {
        error "$path: COMPONENTS section without its end"
    }
    if {$section eq ""} {
        error "$path has no COMPONENTS section"
    }
    if {[llength $components] != $declared} {
        error "$path declares $declared components and lists [llength $components]"
    }
    if {$units eq ""} {
        error "$path has no distance units"
    }
    if {[llength $die] == 0} {
        error "$path has no die area"
    }
    if {[llength $rows] == 0} {
        error "$path has no rows"
    }
    return [dict create units $units die $die rows $rows components $components]
}

# ----------------------------------------------------------------------
# LEF
# ----------------------------------------------------------------------

# Width and height in um of every macro of some LEF files, read by the
# row template check's LEF reader
proc area::read_sizes {paths} {
    if {[llength $paths] == 0} {
        error "no LEF file to read sizes from"
    }
    set sizes [dict create]
    foreach path $paths {
        dict for {macro fields} [check_template::read_cell_lef $path] {
            if {[dict exists $sizes $macro]} {
                error "$path: a second size of $macro"
            }
            dict set sizes $macro [dict get $fields size]
        }
    }
    return $sizes
}

# ----------------------------------------------------------------------
# Area report
# ----------------------------------------------------------------------

# Figures of an area report, each kept as printed: masters maps each
# master to its count and area, total holds the count and area of all
# instances, and the labelled figures follow under their keys
proc area::read_report {path} {
    variable labels
    set names [dict create]
    dict for {key label} $labels {
        dict set names $label $key
    }

    set report [dict create masters [dict create]]
    set header 0
    set number 0
    foreach line [split [read_text $path "area report"] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^master\s+count\s+area_um2$} $line]} {
            incr header
        } elseif {[regexp {^(\S+)\s+(\d+)\s+([0-9]+\.[0-9]+)$} $line -> name count area]} {
            if {$name eq "total"} {
                set key total
            } else {
                set key [list masters $name]
            }
            if {[dict exists $report {*}$key]} {
                error "$path line $number: $name given twice"
            }
            dict set report {*}$key [list $count $area]
        } elseif {[regexp {^(.*\))\s+([0-9]+\.[0-9]+)$} $line -> label value]
                  && [dict exists $names $label]} {
            set key [dict get $names $label]
            if {[dict exists $report $key]} {
                error "$path line $number: $label given twice"
            }
            dict set report $key $value
        } else {
            error "$path line $number: unparsed line: $line"
        }
    }

    if {$header != 1} {
        error "$path has $header header lines of the master table, not one"
    }
    if {[dict size [dict get $report masters]] == 0} {
        error "$path lists no master"
    }
    foreach key [list total {*}[dict keys $labels]] {
        if {![dict exists $report $key]} {
            error "$path has no $key figure"
        }
    }
    return $report
}

# ----------------------------------------------------------------------
# Hand figures
# ----------------------------------------------------------------------

# The figures of the report, from a DEF read by read_def and the sizes
# read by read_sizes
proc area::figures {design sizes} {
    variable site_name
    variable site_width
    variable site_height
    variable filler_prefix

    set masters [dict create]
    set total_area 0.0
    set placed 0.0
    foreach component [dict get $design components] {
        lassign $component name master
        if {![dict exists $sizes $master]} {
            error "no LEF size of master $master of $name"
        }
        lassign [dict get $sizes $master] width height
        set each [expr {$width * $height}]
        dict update masters $master entry {
            if {![info exists entry]} {
                set entry {0 0.0}
            }
            lassign $entry count sum
            set entry [list [incr count] [expr {$sum + $each}]]
        }
        set total_area [expr {$total_area + $each}]
        if {![string match $filler_prefix* $name]} {
            set placed [expr {$placed + $each}]
        }
    }

    set sites 0
    foreach row [dict get $design rows] {
        lassign $row name site count
        if {$site ne $site_name} {
            error "row $name is on site $site, not $site_name"
        }
        incr sites $count
    }
    set core [expr {$sites * $site_width * $site_height}]

    set units [dict get $design units]
    lassign [dict get $design die] x1 y1 x2 y2
    set die [expr {double($x2 - $x1) * ($y2 - $y1) / ($units * $units)}]

    return [dict create \
        masters     $masters \
        total       [list [llength [dict get $design components]] $total_area] \
        die         $die \
        core        $core \
        placed      $placed \
        utilisation [expr {100.0 * $placed / $core}]]
}

# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

# True when a hand figure agrees with a reported one within the tolerance
proc area::agrees {hand reported} {
    variable tolerance
    return [expr {abs($hand - $reported) <= $tolerance * abs($reported)}]
}

# Round a hand figure to the decimals of the printed one before the two
# are compared, so that a figure printed with few decimals still meets the
# tolerance
proc area::judge {what hand printed} {
    set decimals [string length [lindex [split $printed .] 1]]
    set rounded [format %.${decimals}f $hand]
    if {[agrees $rounded $printed]} {
        return {}
    }
    return [list "$what: hand $rounded, report $printed"]
}

# Disagreements between hand figures and a report, one a line
proc area::compare {hand report} {
    variable labels
    set problems {}
    set counted [dict get $hand masters]
    set printed [dict get $report masters]
    foreach master [lsort -unique [concat [dict keys $counted] [dict keys $printed]]] {
        if {![dict exists $printed $master]} {
            lappend problems "$master: in the DEF, not in the report"
            continue
        }
        if {![dict exists $counted $master]} {
            lappend problems "$master: in the report, not in the DEF"
            continue
        }
        lassign [dict get $counted $master] count area
        lassign [dict get $printed $master] reported_count reported_area
        if {$count != $reported_count} {
            lappend problems "$master count: hand $count, report $reported_count"
        }
        lappend problems {*}[judge "$master area" $area $reported_area]
    }

    lassign [dict get $hand total] count area
    lassign [dict get $report total] reported_count reported_area
    if {$count != $reported_count} {
        lappend problems "total count: hand $count, report $reported_count"
    }
    lappend problems {*}[judge "total area" $area $reported_area]

    foreach key [dict keys $labels] {
        lappend problems {*}[judge $key [dict get $hand $key] [dict get $report $key]]
    }
    return $problems
}
