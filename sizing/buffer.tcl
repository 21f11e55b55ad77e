# ----------------------------------------------------------------------
# buffer.tcl   Sizing sweep of the two-stage buffers
# ----------------------------------------------------------------------

if {![namespace exists ::sizing]} {
    source [file join [file dirname [file normalize [info script]]] sizing.tcl]
}

namespace eval sizing::buffer {

    # ------------------------------------------------------------------
    # Sweep settings
    # ------------------------------------------------------------------

    # cell  width budget in sites, delay and output transition limits in
    # ns, load in fF, the schematic's devices of each stage and the
    # finger counts swept in each. clkbuf_4 keeps one finger in its first
    # stage and two or more in its second, which holds its grid to a few
    # thousand points.
    variable cells {
        caloxa__buf_2 {
            budget 6 delay_limit 0.90 transition_limit "" load 20
            first {MN1 MP1} second {MN2 MP2}
            first_fingers {1 2} second_fingers {1 2 3 4}
        }
        caloxa__clkbuf_4 {
            budget 12 delay_limit 1.00 transition_limit 0.60 load 50
            first {MN1 MP1} second {MN2 MP2}
            first_fingers {1} second_fingers {2 3 4}
        }
    }

    # Both stages share Ln, Lp and the P to N ratio. Each stage has its
    # own N finger width from sizing::finger_widths and its finger count.
    variable ratios          {1.00 1.50 2.00 2.50 3.00}

    # Net between the stages, as the schematic labels it
    variable middle          middle

    # Wiring in fF on the output for each finger of the second stage, as
    # sizing::wiring gives it for inv_1. The net between the stages gets
    # none, since the bench cannot reach inside the subcircuit.
    variable wiring          {output 0.30}

    # Output port, and the devices of a netlist summed by kind and gate
    variable output          X
    variable group_by        gate

    # Input edges in ns, far enough apart for the slowest point to settle
    variable rise_at         1
    variable fall_at         11
    variable stop_at         21

    # Report columns: key, heading, format and width
    variable columns {
        nlength  Ln     %.2f   5
        plength  Lp     %.2f   5
        wn1      Wn1    %.3f   6
        wp1      Wp1    %.3f   6
        m1       m1     %d     3
        wn2      Wn2    %.3f   6
        wp2      Wp2    %.3f   6
        m2       m2     %d     3
        sites    sites  %d     6
        rise     rise   %.4f   7
        fall     fall   %.4f   7
        delay    delay  %.4f   7
        slew     slew   %.4f   7
        state    A      %d     2
        vpwr     VPWR   %.3f   9
        vpb      VPB    %.3f   7
        total    total  %.3f   9
        mean     mean   %.3f   0
    }
    variable drawn_columns {
        netlist  netlist  %s     10
        rise     rise     %.4f   7
        fall     fall     %.4f   7
        delay    delay    %.4f   7
        slew     slew     %.4f   7
        leakage0 A=0      %.3f   9
        leakage1 A=1      %.3f   0
    }
}

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

proc sizing::buffer::settings {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "no buffer sizing settings for cell $cell"
    }
    return [dict get $cells $cell]
}

# Delay and transition targets in ns, the transition target empty where
# the cell has no transition limit
proc sizing::buffer::targets {cell} {
    set settings [settings $cell]
    set targets [dict create]
    foreach {key limit} [list delay [dict get $settings delay_limit] \
            slew [dict get $settings transition_limit]] {
        if {$limit eq ""} {
            dict set targets $key ""
        } else {
            dict set targets $key [expr {round($sizing::margin * $limit * 1e6) / 1e6}]
        }
    }
    return $targets
}

# ----------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------

# Points of the grid that fit the width budget and the P band, and the
# counts of those refused for each reason. One strip of diffusion a band
# holds both stages, and the width is that which the layout draws,
# template::buffer_sites, with the stepped column where the stages differ.
proc sizing::buffer::candidates_for {cell} {
    variable ratios
    set settings [settings $cell]
    set budget [dict get $settings budget]
    set points {}
    set refused [dict create budget 0 band 0]
    set widths [sizing::finger_widths]
    foreach m1 [dict get $settings first_fingers] {
        foreach m2 [dict get $settings second_fingers] {
            set count [expr {$m1 + $m2}]
            set lengths [sizing::swept_lengths $budget $count [step_widths]]
            foreach nlength $lengths {
                foreach plength $lengths {
                    foreach ratio $ratios {
                        foreach wn1 $widths {
                            foreach wn2 $widths {
                                set wp1 [sizing::snap [expr {$wn1 * $ratio}]]
                                set wp2 [sizing::snap [expr {$wn2 * $ratio}]]
                                set sites [template::buffer_sites $nlength $plength $m1 $m2 \
                                    [expr {$wn1 != $wn2}] [expr {$wp1 != $wp2}]]
                                if {$sites > $budget} {
                                    dict incr refused budget
                                    continue
                                }
                                if {max($wp1, $wp2) > [template::max_pdiff] + 1e-9} {
                                    dict incr refused band
                                    continue
                                }
                                lappend points [dict create \
                                    nlength [format %.2f $nlength] \
                                    plength [format %.2f $plength] \
                                    wn1 $wn1 wp1 $wp1 m1 $m1 \
                                    wn2 $wn2 wp2 $wp2 m2 $m2 \
                                    ratio [format %.2f $ratio] sites $sites]
                            }
                        }
                    }
                }
            }
        }
    }
    return [list $points $refused]
}

# Widths that a strip adds to an inverter stack of all its fingers,
# without and with the stepped column
proc sizing::buffer::step_widths {} {
    return [list 0 [expr {$template::stepped_column - $template::inner_contact}]]
}

# Finger counts of both stages together that the sweep takes
proc sizing::buffer::finger_totals {settings} {
    set totals {}
    foreach m1 [dict get $settings first_fingers] {
        foreach m2 [dict get $settings second_fingers] {
            lappend totals [expr {$m1 + $m2}]
        }
    }
    return [lsort -integer -unique $totals]
}

# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

# Attribute changes that give a point's sizes to the cell's devices. A
# finger is one device of the netlist, so W is the finger width and mult
# the finger count, as Magic extracts the drawn cell.
proc sizing::buffer::point_changes {cell point} {
    set settings [settings $cell]
    dict with point {}
    lassign [dict get $settings first] n1 p1
    lassign [dict get $settings second] n2 p2
    return [dict create \
        $n1 [dict create W $wn1 L $nlength nf 1 mult $m1] \
        $p1 [dict create W $wp1 L $plength nf 1 mult $m1] \
        $n2 [dict create W $wn2 L $nlength nf 1 mult $m2] \
        $p2 [dict create W $wp2 L $plength nf 1 mult $m2]]
}

# Differences between the devices of a netlist, summed by kind and gate
# net, and the sizes of a point
proc sizing::buffer::size_misses {sizes point} {
    variable middle
    dict with point {}
    set wanted {}
    foreach {kind gate width length fingers} [list \
            n A $wn1 $nlength $m1   p A $wp1 $plength $m1 \
            n $middle $wn2 $nlength $m2   p $middle $wp2 $plength $m2] {
        set label "[string toupper $kind] gated by $gate"
        lappend wanted [list $kind $gate] $label \
            "[string toupper $kind] device gated by $gate" \
            [expr {$width * $fingers}] $length $fingers
    }
    return [sizing::sum_misses $sizes $wanted]
}

# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

proc sizing::buffer::label {index point} {
    dict with point {}
    return "* point $index  Ln $nlength  Lp $plength  Wn1 $wn1  Wp1 $wp1  m1 $m1\
        Wn2 $wn2  Wp2 $wp2  m2 $m2  sites $sites"
}

# Transient deck of points, each numbered, driving the cell's load at the
# delay corner
proc sizing::buffer::delay_deck {cell indexed models options} {
    variable rise_at
    variable fall_at
    variable stop_at
    set conditions [sizing::corner delay]
    set vdd [dict get $conditions vdd]
    set load [dict get [settings $cell] load]
    set points [dict values $indexed]

    set lines [list [sizing::deck_head "$cell delay into $load fF at [dict get $conditions name]" \
        $models $conditions $options] "" {*}[sizing::includes $points] ""]

    set risen  [format %.4fn [expr {$rise_at + $sizing::ramp}]]
    set fallen [format %.4fn [expr {$fall_at + $sizing::ramp}]]
    lappend lines "VPWR vpwr 0 $vdd" \
        "VIN a 0 PWL(0 0 ${rise_at}n 0 $risen $vdd ${fall_at}n $vdd $fallen 0)" ""

    set half [format %g [expr {$vdd / 2.0}]]
    set low  [format %g [expr {0.1 * $vdd}]]
    set high [format %g [expr {0.9 * $vdd}]]
    set measures {}
    dict for {index point} $indexed {
        set output x$index
        lappend lines [label $index $point] \
            [sizing::instance X$index $point [dict create \
                A a X $output VPWR vpwr VGND 0 VPB vpwr VNB 0]] \
            [format "Cload_%s %s 0 %gf" $index $output $load]
        set wiring [expr {[dict get $point wiring output] * [dict get $point m2]}]
        if {$wiring > 0} {
            lappend lines [format "Cwiring_%s %s 0 %.4gf" $index $output $wiring]
        }
        lappend measures \
            "meas tran rise_$index trig v(a) val=$half rise=1 targ v($output) val=$half rise=1" \
            "meas tran fall_$index trig v(a) val=$half fall=1 targ v($output) val=$half fall=1" \
            "meas tran slewrise_$index trig v($output) val=$low rise=1 targ v($output) val=$high rise=1" \
            "meas tran slewfall_$index trig v($output) val=$high fall=1 targ v($output) val=$low fall=1"
    }

    lappend lines "" ".control" "tran 2p ${stop_at}n 0 5p" {*}$measures ".endc" ".end" ""
    return [join $lines \n]
}

# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------

# Join the points with their delays and output transitions in ns and
# their leakage in pA
proc sizing::buffer::merge {points delay_log leakage_log} {
    set merged [sizing::merge $points $delay_log $leakage_log]
    set edges [sizing::edges $delay_log [llength $points] slew transition]
    set result {}
    foreach point $merged edge $edges {
        lassign $edge rising falling
        lappend result [dict merge $point [dict create \
            slewrise $rising slewfall $falling slew [expr {max($rising, $falling)}]]]
    }
    return $result
}

# ----------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------

# Points that meet the transition target, or all where there is none
proc sizing::buffer::within_transition {points target} {
    if {$target eq ""} {
        return $points
    }
    set kept {}
    foreach point $points {
        sizing::require $point slew
        if {[dict get $point slew] <= $target} {
            lappend kept $point
        }
    }
    return $kept
}

# Lowest worst-state leakage among the points that meet both targets
# within the budget, ranked as sizing::better ranks inverters
proc sizing::buffer::choose {points targets budget} {
    set kept [within_transition $points [dict get $targets slew]]
    if {![llength $kept] && [llength $points]} {
        error "no point meets the [dict get $targets slew] ns transition target"
    }
    return [sizing::choose $kept [dict get $targets delay] $budget]
}

proc sizing::buffer::choose_for {cell points} {
    return [choose $points [targets $cell] [dict get [settings $cell] budget]]
}

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

proc sizing::buffer::report_text {cell points refused front chosen drawn options version} {
    variable columns
    variable drawn_columns
    variable ratios
    variable wiring
    variable middle

    set settings [settings $cell]
    set budget  [dict get $settings budget]
    set limit   [dict get $settings delay_limit]
    set slew_limit [dict get $settings transition_limit]
    set load    [dict get $settings load]
    set targets [targets $cell]
    set grid [sizing::grid_size $points $refused]
    set area [sizing::sites_area [dict get $chosen sites]]
    set lengths [lmap length $sizing::lengths {format %.2f $length}]

    if {$slew_limit eq ""} {
        set slew_text "$cell has no transition limit, so slew is reported and not judged."
        set target_text "The delay target is [format %.0f [expr {$sizing::margin * 100}]] percent of\
the [format %.2f $limit] ns limit, which is [format %.3f [dict get $targets delay]] ns."
    } else {
        set slew_text "The transition limit is [format %.2f $slew_limit] ns."
        set target_text "The targets are [format %.0f [expr {$sizing::margin * 100}]] percent of\
the [format %.2f $limit] ns delay limit and of the [format %.2f $slew_limit] ns transition\
limit, which are [format %.3f [dict get $targets delay]] ns and\
[format %.3f [dict get $targets slew]] ns."
    }

    set text [list \
        {*}[sizing::report_head $sizing::banner $cell] \
        "Each point is netlisted by xschem from cells/$cell/$cell.sch with its own\
W, L and mult. Every finger is one device of the netlist, W is the finger\
width and mult the finger count, as Magic extracts the drawn cell. The\
schematic gives every device the diffusion areas and perimeters that the\
layout procedures draw for its size. Both stages lie in one strip of\
diffusion and share Ln, Lp and the P to N ratio. Of the $grid points of the\
grid, [dict get $refused budget] exceed the width budget of $budget sites and\
[dict get $refused band] more put a P finger past the\
[format %.2f [template::max_pdiff]] um of the P band. The sweep runs the other\
[llength $points]." \
        "" \
        "The table below gives the swept values. Lengths and widths are in um." \
        "" \
        "  Item                Value" \
        "  Ln, Lp              [join $lengths {, }], each" \
        "  longest L           [sizing::longest_text $budget [finger_totals $settings] [step_widths]]" \
        "  Wn1, Wn2            [join [sizing::finger_widths] {, }], each" \
        "  P to N ratio        [join $ratios {, }], both stages" \
        "  Wp1, Wp2            the ratio times Wn1 and Wn2" \
        "  m1                  [join [dict get $settings first_fingers] {, }]" \
        "  m2                  [join [dict get $settings second_fingers] {, }]" \
        "  sites               template::buffer_sites, as template::sites_for at the longer of Ln and Lp and m1 + m2 fingers, with 0.05 um more where a band steps" \
        "" \
        {*}[sizing::conditions_text $version $options [list \
            load   "$load fF on X" \
            wiring "[format %.2f [dict get $wiring output]] fF on X times m2, none on $middle"] \
            [list slew "the worse of the output's rise and fall from 10 to 90 percent"]] \
        {*}[sizing::results_text $columns $points $front $chosen \
            "Delays and slews are in ns." \
            "$target_text $slew_text The chosen point has the lowest worst-state\
leakage among the points that meet the targets. Equal worst-state leakage\
goes to the lower mean leakage of both states, and equal mean leakage to the\
lower delay. It is [dict get $chosen sites] sites wide, [format %.2f $area] um2."]]

    if {$drawn ne "" && [dict exists $drawn misses]} {
        lappend text {*}[sizing::undrawn_text $cell $drawn]
    } elseif {$drawn ne ""} {
        set percent [expr {100.0 * [dict get $drawn extracted delay] / $limit}]
        set closing "The extracted delay is [format %.1f $percent] percent of the\
[format %.2f $limit] ns limit."
        if {$slew_limit ne ""} {
            append closing " The extracted slew is [format %.1f [expr {100.0 \
* [dict get $drawn extracted slew] / $slew_limit}]] percent of the\
[format %.2f $slew_limit] ns limit."
        }
        lappend text \
            "5. Drawn cell" \
            "" \
            "$cell is drawn at the chosen point, and signoff extract wrote its\
netlist with the wiring capacitance. The table below gives the figures of the\
chosen point's schematic netlist, with the wiring estimate of section 1, and\
of the extracted netlist, without it, under the conditions of section 1.\
Delays and slews are in ns. Leakage is in pA, from VPWR and VPB together, in\
each input state." \
            "" \
            [sizing::table $drawn_columns [sizing::drawn_rows $drawn $drawn_columns]] \
            "" \
            "Extraction changes delay by [sizing::change $drawn delay $drawn_columns] percent\
and slew by [sizing::change $drawn slew $drawn_columns] percent. It changes leakage\
by [sizing::change $drawn leakage0 $drawn_columns] percent at A=0 and by\
[sizing::change $drawn leakage1 $drawn_columns] percent at A=1. $closing" \
            ""
    }
    return [join $text \n]
}

# ----------------------------------------------------------------------
# Report reading
# ----------------------------------------------------------------------

proc sizing::buffer::layouts {} {
    variable columns
    variable drawn_columns
    return [dict create points $columns states $sizing::state_columns drawn $drawn_columns]
}

# Chosen point of a buffer report, with its currents in each input state
proc sizing::buffer::chosen_point {path} {
    return [sizing::chosen_point $path [layouts]]
}

# Figures of the drawn cell by netlist, schematic and extracted
proc sizing::buffer::drawn_figures {path} {
    return [sizing::drawn_figures $path [layouts]]
}

# The drawn cell's extracted delay and slew in a report must meet the
# cell's limits
proc sizing::buffer::check_drawn_delay {cell report} {
    set settings [settings $cell]
    set figures [dict get [drawn_figures $report] extracted]
    set limit [dict get $settings delay_limit]
    if {[dict get $figures delay] > $limit} {
        error "$report: extracted delay [dict get $figures delay] ns exceeds the $limit ns limit of $cell"
    }
    set limit [dict get $settings transition_limit]
    if {$limit ne "" && [dict get $figures slew] > $limit} {
        error "$report: extracted slew [dict get $figures slew] ns exceeds the $limit ns limit of $cell"
    }
    return ok
}

# Compare the sizes of a buffer's schematic with the chosen point of its
# report
proc sizing::buffer::check_schematic {cell report schematic} {
    set settings [settings $cell]
    set symbols [dict create]
    foreach stage {first second} {
        lassign [dict get $settings $stage] n p
        dict set symbols $n nfet_g5v0d10v5
        dict set symbols $p pfet_g5v0d10v5
    }
    return [sizing::check_changes $schematic $report \
        [point_changes $cell [chosen_point $report]] $symbols]
}

# The report of a buffer gives no more of the extracted netlist
proc sizing::buffer::drawn_extra {cell extracted} {
    return {}
}
