# ----------------------------------------------------------------------
# check_template.tcl   Row template check of the built views
# ----------------------------------------------------------------------
#
# Every figure below is written out here and never read from
# layout/template.tcl: a wrong template moves every generated view with
# it, and only an independent reference catches that.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] view_input.tcl]

namespace eval check_template {

    # ------------------------------------------------------------------
    # Reference
    # ------------------------------------------------------------------

    variable site_name      caloxa_site
    variable site_class     CORE
    variable site_symmetry  Y
    variable site_width     0.48
    variable site_height    4.07

    # Magic internal unit of a .mag, from the sky130A lambda of 0.01 um
    # and magscale 1 2
    variable lambda         0.010
    variable magic_unit     0.005

    # layer  pitch  offset
    variable tracks {
        li1    0.48   0.24
        met1   0.37   0.185
        met2   0.48   0.24
        met3   0.74   0.37
        met4   0.96   0.48
        met5   3.33   1.665
    }

    # The LEF database unit is 0.001 um, so a tolerance a thousand times
    # smaller tells a one-unit error from floating-point noise.
    variable tolerance      1e-6
}

# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

proc check_template::equal {value reference} {
    variable tolerance
    return [expr {abs($value - $reference) < $tolerance}]
}

# True for a width of one or more whole sites
proc check_template::whole_sites {width} {
    variable site_width
    set count [expr {round($width / $site_width)}]
    return [expr {$count >= 1 && [equal $width [expr {$count * $site_width}]]}]
}

proc check_template::microns {value} {
    return [format %.6g $value]
}

# Problems of one width and height against the site
proc check_template::judge_size {path what width height} {
    variable site_width
    variable site_height
    set problems {}
    if {![whole_sites $width]} {
        lappend problems "$path: $what width [microns $width] um is not a whole number of $site_width um sites"
    }
    if {![equal $height $site_height]} {
        lappend problems "$path: $what height [microns $height] um is not $site_height um"
    }
    return $problems
}

# ----------------------------------------------------------------------
# Site LEF
# ----------------------------------------------------------------------

# Every line of the site LEF must parse, since the site generator
# writes nothing else.
proc check_template::site_lef {path} {
    variable site_name
    variable site_class
    variable site_symmetry
    variable site_width
    variable site_height

    set sites {}
    set current ""
    set number 0
    foreach line [view_input::read_lines $path] {
        incr number
        lassign [view_input::lef_words $line] words closed
        set keyword [lindex $words 0]
        if {$words eq ""} {
            if {[string trim [regsub {#.*$} $line {}]] ne ""} {
                view_input::unparsed $path $number $line
            }
            continue
        }

        # outside a SITE block
        if {$current eq ""} {
            if {$keyword eq "SITE" && [llength $words] == 2 && !$closed} {
                set current [lindex $words 1]
                if {[dict exists $sites $current]} {
                    error "$path:$number: SITE $current appears twice"
                }
                dict set sites $current {}
            } elseif {!($keyword in {VERSION BUSBITCHARS DIVIDERCHAR} && $closed)
                      && !($words eq "END LIBRARY" && !$closed)} {
                view_input::unparsed $path $number $line
            }
            continue
        }

        # inside a SITE block
        if {$words eq [list END $current] && !$closed} {
            set current ""
        } elseif {$keyword eq "CLASS" && [llength $words] == 2 && $closed} {
            dict set sites $current class [lindex $words 1]
        } elseif {$keyword eq "SYMMETRY" && [llength $words] >= 2 && $closed} {
            dict set sites $current symmetry [lrange $words 1 end]
        } elseif {$keyword eq "SIZE" && [llength $words] == 4 \
                  && [lindex $words 2] eq "BY" && $closed} {
            dict set sites $current size [list \
                [view_input::number [lindex $words 1] $path $number $line] \
                [view_input::number [lindex $words 3] $path $number $line]]
        } else {
            view_input::unparsed $path $number $line
        }
    }
    if {$current ne ""} {
        error "$path: SITE $current has no END"
    }
    if {[dict size $sites] == 0} {
        error "$path: no SITE"
    }

    set problems {}
    if {[dict size $sites] != 1} {
        lappend problems "$path: [dict size $sites] sites, expected only $site_name"
    }
    dict for {name site} $sites {
        if {![dict exists $site size]} {
            error "$path: SITE $name has no SIZE"
        }
        if {$name ne $site_name} {
            lappend problems "$path: SITE $name, expected $site_name"
        }
        if {![dict exists $site class]} {
            lappend problems "$path: SITE $name has no CLASS, expected $site_class"
        } elseif {[dict get $site class] ne $site_class} {
            lappend problems "$path: SITE $name CLASS [dict get $site class], expected $site_class"
        }
        if {![dict exists $site symmetry]} {
            lappend problems "$path: SITE $name has no SYMMETRY, expected $site_symmetry"
        } elseif {[lsort -unique [dict get $site symmetry]] ne $site_symmetry} {
            lappend problems "$path: SITE $name SYMMETRY [dict get $site symmetry], expected $site_symmetry"
        }
        lassign [dict get $site size] width height
        if {![equal $width $site_width]} {
            lappend problems "$path: SITE $name width [microns $width] um, expected $site_width um"
        }
        if {![equal $height $site_height]} {
            lappend problems "$path: SITE $name height [microns $height] um, expected $site_height um"
        }
    }
    return $problems
}

# ----------------------------------------------------------------------
# Cell LEF
# ----------------------------------------------------------------------

# Macros of a cell LEF as a dictionary of size, origin and sites. Only
# the SIZE, ORIGIN and SITE statements of a macro are read, and each of
# them must parse.
proc check_template::read_cell_lef {path} {
    set macros {}
    set current ""
    set number 0
    foreach line [view_input::read_lines $path] {
        incr number
        lassign [view_input::lef_words $line] words closed
        set keyword [lindex $words 0]

        if {$current eq ""} {
            if {$keyword eq "MACRO"} {
                if {[llength $words] != 2 || $closed} {
                    view_input::unparsed $path $number $line
                }
                set current [lindex $words 1]
                if {[dict exists $macros $current]} {
                    error "$path:$number: MACRO $current appears twice"
                }
                dict set macros $current {origin {0 0} sites {}}
            }
            continue
        }

        switch -- $keyword {
            END {
                if {$words eq [list END $current]} {
                    set current ""
                }
            }
            MACRO {
                error "$path:$number: MACRO inside MACRO $current"
            }
            SIZE {
                if {[llength $words] != 4 || [lindex $words 2] ne "BY" || !$closed} {
                    view_input::unparsed $path $number $line
                }
                if {[dict exists $macros $current size]} {
                    error "$path:$number: MACRO $current has a second SIZE"
                }
                dict set macros $current size [list \
                    [view_input::number [lindex $words 1] $path $number $line] \
                    [view_input::number [lindex $words 3] $path $number $line]]
            }
            ORIGIN {
                if {[llength $words] != 3 || !$closed} {
                    view_input::unparsed $path $number $line
                }
                dict set macros $current origin [list \
                    [view_input::number [lindex $words 1] $path $number $line] \
                    [view_input::number [lindex $words 2] $path $number $line]]
            }
            SITE {
                if {[llength $words] != 2 || !$closed} {
                    view_input::unparsed $path $number $line
                }
                set sites [dict get $macros $current sites]
                dict set macros $current sites [linsert $sites end [lindex $words 1]]
            }
        }
    }
    if {$current ne ""} {
        error "$path: MACRO $current has no END"
    }
    if {[dict size $macros] == 0} {
        error "$path: no MACRO"
    }
    dict for {name macro} $macros {
        if {![dict exists $macro size]} {
            error "$path: MACRO $name has no SIZE"
        }
    }
    return $macros
}

proc check_template::cell_lef {path} {
    variable site_name
    set problems {}
    dict for {name macro} [read_cell_lef $path] {
        lassign [dict get $macro size] width height
        lappend problems {*}[judge_size $path "MACRO $name SIZE" $width $height]

        lassign [dict get $macro origin] x y
        if {![equal $x 0] || ![equal $y 0]} {
            lappend problems "$path: MACRO $name ORIGIN [microns $x] [microns $y], expected 0 0"
        }

        set sites [dict get $macro sites]
        if {[llength $sites] == 0} {
            lappend problems "$path: MACRO $name has no SITE, expected $site_name"
        }
        foreach site $sites {
            if {$site ne $site_name} {
                lappend problems "$path: MACRO $name SITE $site, expected $site_name"
            }
        }
    }
    return $problems
}

# ----------------------------------------------------------------------
# Magic layout
# ----------------------------------------------------------------------

# Internal unit in microns and FIXED_BBOX of a .mag, with a note when
# the magscale line is missing.
proc check_template::read_mag {path} {
    variable lambda
    set lines [view_input::read_lines $path]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "$path:1: not a Magic layout, the first line is not magic"
    }

    set scale {}
    set box {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -inline -all {\S+} $line]
        switch -- [lindex $words 0] {
            magscale {
                if {$scale ne ""} {
                    error "$path:$number: a second magscale line"
                }
                if {[llength $words] != 3 \
                    || ![regexp {^[1-9][0-9]*$} [lindex $words 1]] \
                    || ![regexp {^[1-9][0-9]*$} [lindex $words 2]]} {
                    view_input::unparsed $path $number $line
                }
                set scale [lrange $words 1 2]
            }
            string {
                if {[lindex $words 1] ne "FIXED_BBOX"} {
                    continue
                }
                if {$box ne ""} {
                    error "$path:$number: a second FIXED_BBOX"
                }
                set box [lrange $words 2 end]
                if {[llength $box] != 4} {
                    view_input::unparsed $path $number $line
                }
                foreach value $box {
                    if {![regexp {^-?[0-9]+$} $value]} {
                        view_input::unparsed $path $number $line
                    }
                }
            }
        }
    }
    if {$box eq ""} {
        error "$path: no FIXED_BBOX"
    }

    # Magic reads a file without magscale in whole lambda
    set note ""
    if {$scale eq ""} {
        set scale {1 1}
        set note "no magscale line"
    }
    lassign $scale multiplier divisor
    set unit [expr {$lambda * $multiplier / double($divisor)}]
    return [dict create unit $unit scale $scale note $note box $box]
}

# FIXED_BBOX of a .mag as width and height in microns
proc check_template::mag_size {mag} {
    lassign [dict get $mag box] x1 y1 x2 y2
    set unit [dict get $mag unit]
    return [list [expr {($x2 - $x1) * $unit}] [expr {($y2 - $y1) * $unit}]]
}

proc check_template::mag {path} {
    variable magic_unit
    set mag [read_mag $path]
    set problems {}

    set unit [dict get $mag unit]
    if {[dict get $mag note] ne ""} {
        lappend problems "$path: [dict get $mag note], so a unit is [microns $unit] um, expected $magic_unit um"
    } elseif {![equal $unit $magic_unit]} {
        lappend problems "$path: magscale [dict get $mag scale] makes a unit [microns $unit] um, expected $magic_unit um"
    }

    lassign [dict get $mag box] x1 y1
    if {$x1 != 0 || $y1 != 0} {
        lappend problems "$path: FIXED_BBOX origin $x1 $y1, expected 0 0"
    }
    lassign [mag_size $mag] width height
    lappend problems {*}[judge_size $path "FIXED_BBOX [dict get $mag box]" $width $height]
    return $problems
}

# ----------------------------------------------------------------------
# Track file
# ----------------------------------------------------------------------

# The site generator repeats each layer's pitch and offset in the other
# direction, so both directions are held to the reference.
proc check_template::tracks {path} {
    variable tracks
    set found {}
    set number 0
    foreach line [view_input::read_lines $path] {
        incr number
        set parsed [view_input::track_line $path $number $line ::view_input::number]
        if {$parsed ne ""} {
            dict lappend found {*}$parsed
        }
    }

    set problems {}
    set layers [lmap {layer pitch offset} $tracks {set layer}]
    dict for {layer lines} $found {
        if {$layer ni $layers} {
            lappend problems "$path: tracks on $layer, a layer outside the template"
        }
    }
    foreach {layer pitch offset} $tracks {
        if {![dict exists $found $layer]} {
            lappend problems "$path: no make_tracks for $layer"
            continue
        }
        set lines [dict get $found $layer]
        if {[llength $lines] > 1} {
            lappend problems "$path: [llength $lines] make_tracks lines for $layer, expected one"
        }
        set values [lindex $lines 0]
        foreach {option reference} [list \
                -x_pitch $pitch -x_offset $offset \
                -y_pitch $pitch -y_offset $offset] {
            if {![dict exists $values $option]} {
                lappend problems "$path: $layer has no $option, expected $reference"
            } elseif {![equal [dict get $values $option] $reference]} {
                lappend problems "$path: $layer $option [microns [dict get $values $option]], expected $reference"
            }
        }
    }
    return $problems
}

# ----------------------------------------------------------------------
# Views of a tree
# ----------------------------------------------------------------------

# Problems of the site LEF, cell LEFs, .mag files and track file under
# root, laid out as build/ and the committed views are
proc check_template::views {root} {
    variable site_name
    set site_path [file join $root lef $site_name.lef]

    set lef_paths {}
    foreach path [lsort [glob -nocomplain -directory [file join $root lef] *.lef]] {
        if {[file tail $path] ne [file tail $site_path]} {
            dict set lef_paths [file rootname [file tail $path]] $path
        }
    }
    set mag_paths {}
    foreach path [lsort [glob -nocomplain -directory [file join $root mag] *.mag]] {
        dict set mag_paths [file rootname [file tail $path]] $path
    }
    if {[dict size $lef_paths] == 0} {
        error "[file join $root lef]: no cell LEF"
    }
    if {[dict size $mag_paths] == 0} {
        error "[file join $root mag]: no .mag"
    }

    # each file alone
    set problems [site_lef $site_path]
    dict for {cell path} $lef_paths {
        lappend problems {*}[cell_lef $path]
    }
    dict for {cell path} $mag_paths {
        lappend problems {*}[mag $path]
    }
    lappend problems {*}[tracks [file join $root block tracks.tcl]]

    # each cell's LEF against its .mag
    dict for {cell path} $mag_paths {
        if {![dict exists $lef_paths $cell]} {
            lappend problems "$path: no LEF of $cell"
            continue
        }
        lassign [mag_size [read_mag $path]] mag_width mag_height
        set lef_path [dict get $lef_paths $cell]
        dict for {name macro} [read_cell_lef $lef_path] {
            lassign [dict get $macro size] width height
            if {![equal $width $mag_width] || ![equal $height $mag_height]} {
                lappend problems "$lef_path: MACRO $name SIZE [microns $width] BY [microns $height] differs from FIXED_BBOX [microns $mag_width] by [microns $mag_height] of $path"
            }
        }
    }
    dict for {cell path} $lef_paths {
        if {![dict exists $mag_paths $cell]} {
            lappend problems "$path: no .mag of $cell"
        }
    }
    return $problems
}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
#
# tclsh checks/check_template.tcl ROOT... prints the problems of each
# tree and exits 1 on a problem, 2 when a view cannot be judged.

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh checks/check_template.tcl ROOT..."
        exit 2
    }
    set status 0
    foreach root $argv {
        if {[catch {check_template::views $root} problems]} {
            puts stderr "check_template: $problems"
            set status 2
            continue
        }
        foreach problem $problems {
            puts $problem
        }
        puts "check_template: $root: [llength $problems] problems"
        if {[llength $problems] > 0 && $status == 0} {
            set status 1
        }
    }
    exit $status
}
