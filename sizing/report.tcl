# ----------------------------------------------------------------------
# report.tcl   Sizing reports, written and read back
# ----------------------------------------------------------------------

proc sizing::line {columns texts} {
    set line " "
    foreach {key heading form width} $columns text $texts {
        append line " " [format %-*s $width $text]
    }
    return [string trimright $line]
}

proc sizing::row {columns values} {
    set texts {}
    foreach {key heading form width} $columns {
        set text [format $form [dict get $values $key]]
        if {[regexp {^-0\.0*$} $text]} {
            set text [string range $text 1 end]
        }
        lappend texts $text
    }
    return [line $columns $texts]
}

proc sizing::table {columns rows} {
    set lines [list [line $columns [lmap {key heading form width} $columns {set heading}]]]
    foreach values $rows {
        lappend lines [row $columns $values]
    }
    return [join $lines \n]
}

proc sizing::state_rows {point} {
    set rows {}
    dict for {state parts} [dict get $point states] {
        dict with parts {}
        lappend rows [dict create state $state vpwr $vpwr vpb $vpb total [expr {$vpwr + $vpb}]]
    }
    return $rows
}

# Figures of the chosen point on its schematic and on its extracted
# netlist, or an empty list when the sweep ran without the drawn cell
proc sizing::drawn_rows {drawn {columns ""}} {
    variable drawn_columns
    if {$columns eq ""} {
        set columns $drawn_columns
    }
    set rows {}
    foreach name {schematic extracted} {
        set figures [dict get $drawn $name]
        set row [dict create netlist $name]
        foreach {key heading form width} $columns {
            if {$key ni {netlist leakage0 leakage1}} {
                dict set row $key [dict get $figures $key]
            }
        }
        foreach state {0 1} {
            set parts [dict get $figures states $state]
            dict set row leakage$state [expr {[dict get $parts vpwr] + [dict get $parts vpb]}]
        }
        lappend rows $row
    }
    return $rows
}

proc sizing::change {drawn key {columns ""}} {
    lassign [drawn_rows $drawn $columns] before after
    set schematic [dict get $before $key]
    set extracted [dict get $after $key]
    set text [format %+.1f [expr {100.0 * ($extracted - $schematic) / $schematic}]]
    if {$text in {+0.0 -0.0}} {
        return 0.0
    }
    return $text
}

# The budget's longest lengths that the sweep adds, by finger count
proc sizing::longest_text {budget {counts ""} {extras {0}}} {
    variable lengths
    variable fingers
    if {$counts eq ""} {
        set counts $fingers
    }
    set base [lmap length $lengths {format %.2f $length}]
    set added {}
    foreach count $counts {
        foreach extra $extras {
            set longest [longest_length $budget $count $extra]
            if {$longest ne "" && $longest ni $base
                    && $longest in [swept_lengths $budget $count $extras]
                    && "$longest at nf $count" ni $added} {
                lappend added "$longest at nf $count"
            }
        }
    }
    if {![llength $added]} {
        return "none added"
    }
    return "[join $added {, }], the longest that fits $budget sites, added to Ln and Lp"
}

proc sizing::report_text {cell points refused front chosen drawn options version} {
    variable banner
    variable columns
    variable drawn_columns
    variable lengths
    variable ratios
    variable fingers
    variable margin
    variable wiring

    set settings [cell_settings $cell]
    set budget [dict get $settings budget]
    set limit  [dict get $settings delay_limit]
    set fanout [dict get $settings fanout]
    set grid [grid_size $points $refused]
    set area [sites_area [dict get $chosen sites]]

    set text [list \
        {*}[report_head $banner $cell] \
        "Each point is netlisted by xschem from cells/$cell/$cell.sch with its own\
W, L and mult. Every finger is one device of the netlist, as Magic extracts\
the drawn cell. The schematic gives every device the diffusion areas and perimeters\
that the layout procedures draw for its size, so a point's netlist differs from\
the drawn cell only in wiring, which the delay bench stands in for with the\
capacitors given below. Of the $grid points of the grid,\
[dict get $refused budget] exceed the width budget of $budget sites and\
[dict get $refused band] more put a P finger past the\
[format %.2f [template::max_pdiff]] um of the P band. The sweep runs the other\
[llength $points]." \
        "" \
        "The table below gives the swept values. Lengths and widths are in um." \
        "" \
        "  Item                Value" \
        "  Ln, Lp              [join [lmap length $lengths {format %.2f $length}] {, }], each" \
        "  longest L           [longest_text $budget]" \
        "  N finger width      [join [finger_widths] {, }]" \
        "  P to N ratio        [join $ratios {, }]" \
        "  Wn                  nf times the N finger width" \
        "  Wp                  nf times the ratio times the N finger width" \
        "  nf                  [join $fingers {, }], the finger count, netlisted as mult" \
        "  sites               template::sites_for, at the longer of Ln and Lp" \
        "" \
        {*}[conditions_text $version $options [list \
            load   "inputs of $fanout copies of the same netlist, their outputs open" \
            wiring "[format %.2f [dict get $wiring input]] fF on each load input and [format %.2f [dict get $wiring output]] fF on the output, times nf"]] \
        {*}[results_text $columns $points $front $chosen "Delays are in ns." \
            "The delay target is [format %.0f [expr {$margin * 100}]] percent of the\
[format %.2f $limit] ns limit, which is [format %.2f [target $cell]] ns.\
The chosen point has the lowest worst-state leakage among the points that meet\
the target. Equal worst-state leakage goes to the lower mean leakage of both\
states, and equal mean leakage to the lower delay. It is\
[dict get $chosen sites] sites wide, [format %.2f $area] um2."]]

    if {$drawn ne "" && [dict exists $drawn misses]} {
        lappend text {*}[undrawn_text $cell $drawn]
    } elseif {$drawn ne ""} {
        lappend text \
            "5. Drawn cell" \
            "" \
            "$cell is drawn at the chosen point, and signoff extract wrote its\
netlist with the wiring capacitance. The table below gives the figures of the\
chosen point's schematic netlist, with the wiring estimate of section 1, and\
of the extracted netlist, without it, under the conditions of section 1, each\
driving $fanout copies of itself. Delays are in ns. Leakage is in pA, from\
VPWR and VPB together, in each input state." \
            "" \
            [table $drawn_columns [drawn_rows $drawn]] \
            "" \
            "The extracted netlist holds [format %.3f [dict get $drawn wiring input]] fF\
on A and [format %.3f [dict get $drawn wiring output]] fF on Y besides what Y\
shares with A. Extraction changes rise by [change $drawn rise] percent, fall by\
[change $drawn fall] percent and delay by [change $drawn delay] percent. It changes\
leakage by [change $drawn leakage0] percent at A=0 and by\
[change $drawn leakage1] percent at A=1. The extracted delay is\
[format %.1f [expr {100.0 * [dict get $drawn extracted delay] / $limit}]] percent\
of the [format %.2f $limit] ns limit." \
            ""
    }
    return [join $text \n]
}

# Title and first heading of a report
proc sizing::report_head {banner cell} {
    return [list $banner "" "$cell sizing sweep" "" "1. Sweep" ""]
}

# Points of a grid, those swept and those refused for any reason
proc sizing::grid_size {points refused} {
    return [expr {[llength $points] + [tcl::mathop::+ {*}[dict values $refused]]}]
}

# Area in um2 of a cell of a number of sites
proc sizing::sites_area {sites} {
    return [expr {$sites * $template::site_width * $template::site_height}]
}

# Table of the measurement conditions of a report, with the cell's own
# rows of load and wiring and any more after delay
proc sizing::conditions_text {version options own {more {}}} {
    variable transition
    variable ramp
    set delay   [corner delay]
    set leakage [corner leakage]
    set rows [list \
        simulator        "$version, one thread, rndseed 1" \
        models           "combined sky130.lib.spice, sections [dict get $delay process] and [dict get $leakage process]" \
        options          $options \
        "delay corner"   "[dict get $delay name], VDD [format %.2f [dict get $delay vdd]] V, [dict get $delay temp] C" \
        input            "ramp of [format %.3f $transition] ns from 10 to 90 percent, [format %.3f $ramp] ns full swing" \
        {*}$own \
        "rise, fall"     "input at 50 percent to the rising and to the falling output at 50 percent" \
        delay            "the worse of rise and fall" \
        {*}$more \
        "leakage corner" "[dict get $leakage name], VDD [format %.2f [dict get $leakage vdd]] V, [dict get $leakage temp] C" \
        leakage          "static current from VPWR and VPB together, worst of A=0 and A=1"]
    set lines [list "The measurements use the conditions below." "" "  Item                Value"]
    foreach {item value} $rows {
        lappend lines [format "  %-19s %s" $item $value]
    }
    lappend lines ""
    return $lines
}

# Sections 2 to 4 of a report: every point, the Pareto front and the
# choice, whose first paragraph is given
proc sizing::results_text {columns points front chosen units choice} {
    variable state_columns
    return [list \
        "2. Points" \
        "" \
        "The table below lists every point. $units Leakage is in pA.\
VPWR, VPB and total belong to the worst input state A, and mean is the\
mean total of both input states." \
        "" \
        [table $columns $points] \
        "" \
        "3. Pareto front" \
        "" \
        "No other point is both faster and less leaky in its worst state than any\
of the points below." \
        "" \
        [table $columns $front] \
        "" \
        "4. Choice" \
        "" \
        $choice \
        "" \
        [table $columns [list $chosen]] \
        "" \
        "The chosen point draws the static currents below, in pA, in each input state." \
        "" \
        [table $state_columns [state_rows $chosen]] \
        ""]
}

# Section 5 of a report whose drawn cell is not at the chosen point
proc sizing::undrawn_text {cell drawn} {
    return [list \
        "5. Drawn cell" \
        "" \
        "The drawn $cell is not at the chosen point\
([join [dict get $drawn misses] {, }]), so its extracted netlist is not compared." \
        ""]
}

# Write a report through a temporary file so that a failure keeps the old one
proc sizing::write_report {path text} {
    set temporary $path.partial
    write_file $temporary $text
    file rename -force $temporary $path
}

# Tables of a report as a dict of section title, table kind and rows. A
# buffer's report gives its own table layouts, and the tie cell's record
# its own banner too.
proc sizing::read_report {path {layouts ""} {banner ""} {what sizing}} {
    variable columns
    variable state_columns
    variable drawn_columns
    if {$banner eq ""} {
        set banner $sizing::banner
    }
    if {![file readable $path]} {
        error "cannot read $what report $path"
    }
    set lines [split [read_file $path] \n]

    if {[lindex $lines 0] ne $banner} {
        error "$path does not start with the $what banner"
    }

    if {$layouts eq ""} {
        set layouts [dict create points $columns states $state_columns drawn $drawn_columns]
    }
    set tables [dict create]
    set section ""
    set kind ""
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[regexp {^\d+\. (.+)$} $line -> title]} {
            set section $title
            set kind ""
            continue
        }
        if {![llength $fields]} {
            set kind ""
            continue
        }
        set heading ""
        dict for {name layout} $layouts {
            if {$fields eq [lmap {key title form width} $layout {set title}]} {
                set heading $name
            }
        }
        if {$heading ne ""} {
            if {[dict exists $tables $section $heading]} {
                error "$path line $number: second $heading table in section $section"
            }
            set kind $heading
            dict set tables $section $kind {}
            continue
        }
        if {$kind eq ""} {
            continue
        }
        set layout [dict get $layouts $kind]
        if {[llength $fields] != [llength $layout] / 4} {
            error "$path line $number: garbled row: $line"
        }
        set values [dict create]
        foreach {key title form width} $layout field $fields {
            if {$form eq "%s" ? ![regexp {^[a-z]+$} $field] : ![string is double -strict $field]} {
                error "$path line $number: garbled row: $line"
            }
            dict set values $key $field
        }
        set rows [dict get $tables $section $kind]
        lappend rows $values
        dict set tables $section $kind $rows
    }
    return $tables
}

# The one chosen row of a report's tables, beside a table of points
proc sizing::choice_row {tables path} {
    if {![dict exists $tables Points points] || ![llength [dict get $tables Points points]]} {
        error "$path has no table of points"
    }
    if {![dict exists $tables Choice points]} {
        error "$path has no chosen point"
    }
    set rows [dict get $tables Choice points]
    if {[llength $rows] != 1} {
        error "$path has [llength $rows] chosen points instead of one"
    }
    return [lindex $rows 0]
}

# Chosen point of a report, with its currents in each input state
proc sizing::chosen_point {path {layouts ""}} {
    set tables [read_report $path $layouts]
    set chosen [choice_row $tables $path]

    if {![dict exists $tables Choice states]} {
        error "$path has no input states of the chosen point"
    }
    set states [dict create]
    foreach values [dict get $tables Choice states] {
        set state [dict get $values state]
        if {$state ni {0 1} || [dict exists $states $state]} {
            error "$path: unexpected input state A=$state"
        }
        dict set states $state $values
    }
    if {[dict size $states] != 2} {
        error "$path has [dict size $states] input states instead of two"
    }
    return [dict merge $chosen [dict create states $states]]
}

# Figures of the drawn cell by netlist, schematic and extracted
proc sizing::drawn_figures {path {layouts ""}} {
    set tables [read_report $path $layouts]
    if {![dict exists $tables {Drawn cell} drawn]} {
        error "$path has no figures of the drawn cell"
    }
    set figures [dict create]
    foreach row [dict get $tables {Drawn cell} drawn] {
        set name [dict get $row netlist]
        if {$name ni {schematic extracted} || [dict exists $figures $name]} {
            error "$path: unexpected drawn cell row $name"
        }
        dict set figures $name $row
    }
    if {[dict size $figures] != 2} {
        error "$path has [dict size $figures] drawn cell rows instead of two"
    }
    return $figures
}

# The drawn cell's extracted delay in a report must meet the cell's limit
proc sizing::check_drawn_delay {cell report} {
    set limit [dict get [cell_settings $cell] delay_limit]
    set delay [dict get [drawn_figures $report] extracted delay]
    if {$delay > $limit} {
        error "$report: extracted delay $delay ns exceeds the $limit ns limit of $cell"
    }
    return ok
}
