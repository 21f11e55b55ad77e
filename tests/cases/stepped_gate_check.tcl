# ----------------------------------------------------------------------
# stepped_gate_check.tcl   Draw and judge one size variant of a cell
# ----------------------------------------------------------------------

package require Tcl 8.6

namespace eval stepped {
    variable root    [file normalize [file join [file dirname [info script]] .. ..]]
    variable tap     caloxa__tap_1
    variable driver  [file join $root tests cases stepped_gate_driver.tcl]

    # Seconds for one KLayout run of the kit deck, which takes about 6 s
    # on one cell
    variable timeout 300
}

source [file join $stepped::root layout devices.tcl]
source [file join $stepped::root checks thick_oxide_rules.tcl]

# ----------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------

# A file of the kit's tech folder, named by the kit and a suffix
proc stepped::kit_file {folder suffix} {
    foreach name {PDK_ROOT PDK} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set path [file join $::env(PDK_ROOT) $::env(PDK) libs.tech $folder $::env(PDK)$suffix]
    if {![file isfile $path]} {
        error "no kit file $path"
    }
    return $path
}

# Magic in batch on a script, with HOME in the run folder
proc stepped::magic {folder script log settings} {
    set rc [kit_file magic .magicrc]
    set home [file join $folder home]
    file mkdir $home
    set command [list env HOME=$home]
    dict for {name value} $settings {
        lappend command $name=$value
    }
    lappend command CALOXA_STEP=$script magic -dnull -noconsole -rcfile $rc \
        [file join $stepped::root layout magic_step.tcl]
    if {[catch {exec {*}$command < /dev/null > $log 2>@1} message]} {
        error "Magic failed on [file tail $script] ($message):\n    [thick_oxide_rules::log_tail $log]"
    }
}

# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

# Name and ports of the first subcircuit of a CDL file
proc stepped::subckt {cdl} {
    set handle [open $cdl r]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            return [lrange $words 1 end]
        }
    }
    error "$cdl: no subcircuit"
}

# Draw the cell of a CDL file into a run folder, with the tap cell of
# the build beside it
proc stepped::draw {cdl folder} {
    variable root
    variable tap
    set cell [lindex [subckt $cdl] 0]
    set built [file join $root build mag $tap.mag]
    if {![file isfile $built]} {
        error "no $built, run make mag first"
    }
    file delete -force $folder
    file mkdir $folder
    file copy $built $folder

    # a refused drawing fails with the reason that build.tcl logged
    set log [file join $folder build.log]
    if {[catch {magic $folder [file join $root layout build.tcl] $log \
                    [dict create CALOXA_CELL $cell CALOXA_CDL $cdl CALOXA_OUT $folder]} message]} {
        set reason ""
        if {[file isfile $log]} {
            set handle [open $log r]
            set reason [lsearch -inline -glob [split [read $handle] \n] "build.tcl: *"]
            close $handle
        }
        if {$reason eq ""} {
            error $message
        }
        error "no layout drawn from [file tail $cdl]: $reason"
    }
    set mag [file join $folder $cell.mag]
    if {![file isfile $mag] || [file size $mag] == 0} {
        error "no layout drawn from [file tail $cdl]:\n    [thick_oxide_rules::log_tail $log]"
    }
    return $mag
}

# Rule counts, netlist and streams of a drawn folder, from the driver
proc stepped::inspect {folder cell} {
    variable tap
    variable driver
    set results [file join $folder results.tcl]
    file delete -force $results
    magic $folder $driver [file join $folder driver.log] \
        [dict create STEPPED_CELL $cell STEPPED_TAP $tap STEPPED_FOLDER $folder]
    foreach name [list results.tcl $cell.spice $cell.gds row.gds] {
        set path [file join $folder $name]
        if {![file isfile $path] || [file size $path] == 0} {
            error "the driver wrote no $name:\n    [thick_oxide_rules::log_tail [file join $folder driver.log]]"
        }
    }
    set handle [open $results r]
    set values [read $handle]
    close $handle
    foreach key {bbox alone row} {
        if {[catch {dict exists $values $key} found] || !$found} {
            error "$results: no $key"
        }
    }
    return $values
}

# ----------------------------------------------------------------------
# Layout figures
# ----------------------------------------------------------------------

# Rectangles of each type in a .mag, in um
proc stepped::rects {mag} {
    set handle [open $mag r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^magscale 1 2$} $text]} {
        error "$mag: not in Magic units of 0.005 um"
    }
    set rects [dict create]
    set type ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> type]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend rects $type [lmap value [list $x1 $y1 $x2 $y2] {
                format %.3f [expr {$value * $template::grid}]
            }]
        }
    }
    return $rects
}

# Label rectangles of a .mag, by name, each with its layer, in um
proc stepped::labels {mag} {
    set handle [open $mag r]
    set text [read $handle]
    close $handle
    set found [dict create]
    foreach {- layer x1 y1 x2 y2 label} [regexp -all -inline -line \
            {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        dict set found $label [list $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {
            format %.3f [expr {$value * $template::grid}]
        }]]
    }
    return $found
}

# Gate spans of both bands, left to right, and the centre of the gate
# contact
proc stepped::gates {mag} {
    set rects [rects $mag]
    set result {}
    foreach {band type} {n mvnmos p mvpmos} {
        if {![dict exists $rects $type]} {
            error "$mag: no $type"
        }
        set spans [lmap rect [dict get $rects $type] {list [lindex $rect 0] [lindex $rect 2]}]
        dict set result $band [lsort -real -index 0 $spans]
    }
    if {![dict exists $rects polycont] || [llength [dict get $rects polycont]] != 1} {
        error "$mag: not one gate contact"
    }
    lassign [lindex [dict get $rects polycont] 0] x1 y1 x2 y2
    dict set result contact [list [format %.3f [expr {($x1 + $x2) / 2.0}]] \
                                  [format %.3f [expr {($y1 + $y2) / 2.0}]]]
    return $result
}

# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

# Ports of the first subcircuit of a netlist and one entry per finger,
# which gives its kind, gate, both diffusion nodes in name order, bulk, W
# and L. W is given per finger with nf, and m counts fingers, so a CDL
# file and Magic's extraction of one finger a device read alike.
proc stepped::transistors {path} {
    set ports [lassign [subckt $path] cell]
    set devices {}
    dict for {name size} [dev::read_cdl $path $cell] {
        lassign [dict get $size nodes] drain gate source bulk
        if {![regexp {^sky130_fd_pr__([np]fet)_g5v0d10v5$} [dict get $size model] -> kind]} {
            error "$path: $name is a [dict get $size model]"
        }
        set fingers [expr {[dict get $size nf] * [dict get $size m]}]
        set width [format %.3f [expr {[dict get $size w] / [dict get $size nf]}]]
        for {set finger 0} {$finger < $fingers} {incr finger} {
            lappend devices [list $kind $gate [lsort [list $drain $source]] $bulk \
                $width [format %.3f [dict get $size l]]]
        }
    }
    return [list $ports [lsort $devices]]
}

# The transistors that Magic extracted for a cell
proc stepped::devices {spice cell} {
    if {[lindex [subckt $spice] 0] ne $cell} {
        error "$spice: no subcircuit $cell"
    }
    return [transistors $spice]
}

# The transistors that the sizes of a CDL file call for
proc stepped::expected {cdl} {
    return [transistors $cdl]
}

# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

# Rules of the own thick-oxide deck that report a violation, with counts
proc stepped::own_deck {gds} {
    set report [file rootname $gds]_own.lyrdb
    set result [thick_oxide_rules::check_file $gds $report]
    set broken {}
    dict for {rule count} [dict get $result counts] {
        if {$count > 0} {
            lappend broken $rule $count
        }
    }
    return $broken
}

# Categories of the kit deck that hold items, with counts
proc stepped::kit_deck {gds top} {
    variable timeout
    set deck [kit_file klayout/drc _mr.drc]
    set gds    [file normalize $gds]
    set report [file rootname $gds]_kit.xml
    set log    [file rootname $gds]_kit.log
    file delete -force $report $log
    set command [list timeout $timeout klayout -b -r $deck -rd input=$gds \
        -rd top_cell=$top -rd report=$report -rd feol=true -rd beol=true -rd offgrid=true]
    if {[catch {exec {*}$command > $log 2>@1} message]} {
        error "$gds: the kit deck failed ($message):\n    [thick_oxide_rules::log_tail $log]"
    }
    set parsed [thick_oxide_rules::read_report $report]
    if {[dict get $parsed top] ne $top} {
        error "$report: top cell [dict get $parsed top], expected $top"
    }
    if {[llength [dict get $parsed categories]] == 0} {
        error "$report: no categories, the kit deck ran no rule"
    }
    set counts [dict create]
    foreach item [dict get $parsed items] {
        dict incr counts [dict get $item category] [dict get $item count]
    }
    return $counts
}

# ----------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------

# Every figure of one variant, as a dictionary of sites, netlist,
# expected, magic_alone and magic_row, and of those of gates, own and kit
# that extras names
proc stepped::judge {cdl folder {extras {gates own kit}}} {
    set cell   [lindex [subckt $cdl] 0]
    set mag    [draw $cdl $folder]
    set values [inspect $folder $cell]
    set gds    [file join $folder $cell.gds]

    set width [expr {[lindex [dict get $values bbox] 2] * $template::grid}]
    set result [dict create \
        sites       [expr {round($width / $template::site_width)}] \
        netlist     [devices [file join $folder $cell.spice] $cell] \
        expected    [expected $cdl] \
        magic_alone [dict get $values alone] \
        magic_row   [dict get $values row]]
    foreach extra $extras {
        switch -- $extra {
            gates   {dict set result gates [gates $mag]}
            own     {dict set result own [own_deck $gds]}
            kit     {dict set result kit [kit_deck $gds $cell]}
            default {error "unknown figure $extra"}
        }
    }
    return $result
}
