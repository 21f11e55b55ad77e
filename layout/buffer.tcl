# ----------------------------------------------------------------------
# buffer.tcl   Two inverter stages sharing one strip a band
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] inverter.tcl]

namespace eval buffer {

    # Diffusion past a gate (rule poly.7) and gate poly to diffusion
    # (rule poly.4). A strip that steps in height needs both across its
    # shared column, template::stepped_column.
    variable diff_overhang    0.25
    variable poly_diff_space  0.075

    # Poly contact to N diffusion (rule licon.14) and to P diffusion.
    # Magic holds a poly contact 0.235 um from P diffusion (licon.9 with
    # psdm.5a), so the input contact sits lower than licon.14 alone allows.
    variable pc_ndiff_space   0.19
    variable pc_pdiff_space   0.235

    # Poly past a poly contact in one direction (rule licon.8a)
    variable pc_enclosure     0.08
}

# ----------------------------------------------------------------------
# Pad band
# ----------------------------------------------------------------------
#
# Bottom to top between the N and P bands: the route of the node between
# the stages, then one row that holds the input contact and both pins.
# The second stage's gate contact sits as low as licon.14 lets it and
# joins the route from above. Every height follows from the widest
# fingers that the template admits.
#
# The pin row is centred on the highest met1 track whose input contact
# keeps pc_pdiff_space from the P band, so that a router's mcon lands on
# the track wholly inside pin A. A row pushed against the P band would
# hold an mcon only off the track, since the row is one mcon tall.

# Heights of the rows, as a dictionary
proc buffer::rows {} {
    variable pc_ndiff_space
    variable pc_pdiff_space
    set licon $template::licon
    set space $template::li_space

    set highest      [expr {$template::pdiff_bottom - $pc_pdiff_space - $licon / 2.0}]
    set pin_centre   [template::met1_below $highest]
    set pin_bottom   [dev::snap [expr {$pin_centre - $licon / 2.0}]]
    set pin_top      [expr {$pin_bottom + $licon}]
    set route_top    [expr {$pin_bottom - $space}]
    set route_bottom [expr {$route_top - $licon}]
    set stage_bottom [expr {$template::ndiff_top + $pc_ndiff_space}]
    return [dict create \
        input_y      [expr {$pin_bottom + $licon / 2.0}] \
        stage_y      [expr {$stage_bottom + $licon / 2.0}] \
        pin          [list $pin_bottom $pin_top] \
        route        [list $route_bottom $route_top] \
        source_top   [expr {$route_bottom - $space - $template::li_licon}]]
}

# ----------------------------------------------------------------------
# Strips
# ----------------------------------------------------------------------

# Gates and contact columns of one band whose shared column starts at x.
# first and second give each stage's finger width and count, and length
# one gate length or one for each stage. Each column is a list of the
# contact's left edge, s or d, its stage (1, 0 for the shared column, 2)
# and the finger width that bounds its contact.
proc buffer::band {x shared length first second} {
    variable diff_overhang
    variable poly_diff_space
    lassign $first  width1 fingers1
    lassign $second width2 fingers2
    lassign $length length1 length2
    if {$length2 eq ""} {
        set length2 $length1
    }
    set licon $template::licon
    set gap   $template::licon_gate
    set pitch1 [expr {$length1 + $template::inner_contact}]
    set pitch2 [expr {$length2 + $template::inner_contact}]

    # first stage, right to left from the shared column
    set gates1 {}
    set columns {}
    for {set finger 0} {$finger < $fingers1} {incr finger} {
        set right [expr {$x - ($fingers1 - 1 - $finger) * $pitch1}]
        set left  [expr {$right - $length1}]
        lappend gates1 [list $left $right]
        set role [expr {($fingers1 - $finger) % 2 ? "d" : "s"}]
        lappend columns [list [expr {$left - $gap - $licon}] $role 1 $width1]
    }

    # shared source column
    set offset [dev::snap [expr {($shared - $licon) / 2.0}]]
    lappend columns [list [expr {$x + $offset}] s 0 [expr {min($width1, $width2)}]]

    # second stage
    set gates2 {}
    for {set finger 0} {$finger < $fingers2} {incr finger} {
        set left  [expr {$x + $shared + $finger * $pitch2}]
        set right [expr {$left + $length2}]
        lappend gates2 [list $left $right]
        set role [expr {($finger + 1) % 2 ? "d" : "s"}]
        lappend columns [list [expr {$right + $gap}] $role 2 $width2]
    }

    # the wider stage keeps diffusion past its own gate, the narrower
    # keeps its gate clear of the wider diffusion
    if {$width1 < $width2} {
        set step [expr {$x + $poly_diff_space}]
    } else {
        set step [expr {$x + $diff_overhang}]
    }
    set left_end  [expr {[lindex $gates1 0 0] - $template::end_contact}]
    set right_end [expr {[lindex $gates2 end 1] + $template::end_contact}]
    return [dict create gates1 $gates1 gates2 $gates2 columns $columns \
        ends [list $left_end $step $right_end] widths [list $width1 $width2]]
}

# Vertical extent of a finger of the given width in a band
proc buffer::extent {kind width} {
    if {$kind eq "n"} {
        return [list $template::ndiff_bottom [expr {$template::ndiff_bottom + $width}]]
    }
    return [list [expr {$template::pdiff_top - $width}] $template::pdiff_top]
}

# Contact rows of every column of a band, each bottom and top, with N
# contacts held at or below limits where a list of them is given
proc buffer::contacts {kind band limits} {
    set rows {}
    foreach column [dict get $band columns] limit $limits {
        lassign [buffer::extent $kind [lindex $column 3]] bottom top
        set bottom [expr {$bottom + $template::diff_licon_end}]
        set top    [expr {$top - $template::diff_licon_end}]
        if {$limit ne ""} {
            set top [expr {min($top, $limit)}]
        }
        if {[dev::cuts [expr {$top - $bottom}]] < 1} {
            error "a contact of [format %.3f [expr {$top - $bottom}]] um holds no licon"
        }
        lappend rows [list $bottom $top]
    }
    return $rows
}

# Diffusion, gates and contacts of one band, with li1 over each contact
proc buffer::strip {kind band rows} {
    if {$kind eq "n"} {
        lassign {mvndiff mvnfet mvndc} diff fet cont
    } else {
        lassign {mvpdiff mvpfet mvpdc} diff fet cont
    }
    lassign [dict get $band ends] left_end step right_end
    lassign [dict get $band widths] width1 width2
    lassign [buffer::extent $kind $width1] bottom1 top1
    lassign [buffer::extent $kind $width2] bottom2 top2
    dev::rect $diff $left_end $bottom1 $step $top1
    dev::rect $diff $step $bottom2 $right_end $top2

    foreach stage {1 2} width [list $width1 $width2] {
        lassign [buffer::extent $kind $width] bottom top
        foreach gate [dict get $band gates$stage] {
            dev::rect $fet [lindex $gate 0] $bottom [lindex $gate 1] $top
        }
    }

    set licon $template::licon
    set cover $template::li_licon
    foreach column [dict get $band columns] row $rows {
        set x [lindex $column 0]
        lassign $row bottom top
        dev::rect $cont $x $bottom [expr {$x + $licon}] $top
        dev::rect locali $x [expr {$bottom - $cover}] [expr {$x + $licon}] [expr {$top + $cover}]
    }
}

# ----------------------------------------------------------------------
# Gate contacts
# ----------------------------------------------------------------------

# Overlap of an N and a P gate span, or the narrower span where they
# overlap by less than a contact
proc buffer::contact_span {nspan pspan} {
    lassign $nspan n1 n2
    lassign $pspan p1 p2
    set left  [expr {max($n1, $p1)}]
    set right [expr {min($n2, $p2)}]
    if {$right - $left >= $template::licon} {
        return [list $left $right]
    }
    if {$n2 - $n1 <= $p2 - $p1} {
        return $nspan
    }
    return $pspan
}

# Contact centre on a span, moved no further than the window low to high
# allows and kept on the manufacturing grid
proc buffer::place {span low high what} {
    lassign $span left right
    set x [dev::snap [expr {($left + $right) / 2.0}]]
    set x [expr {min(max($x, $low), $high)}]
    if {$low > $high + 1e-9} {
        error "no room for the $what contact between [format %.3f $low] and [format %.3f $high] um"
    }
    return [dev::snap $x]
}

# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------

# Finger width, finger count and length of one transistor. A schematic
# gives W per finger with nf, and fingers as m.
proc buffer::device {sizes name} {
    if {![dict exists $sizes $name]} {
        error "the netlist has no $name"
    }
    set size [dict get $sizes $name]
    set nf [dict get $size nf]
    set m  [dict get $size m]
    if {![string is integer -strict $nf] || ![string is integer -strict $m] || $nf < 1 || $m < 1} {
        error "$name needs whole nf and m, not nf=$nf m=$m"
    }
    return [list [expr {[dict get $size w] / $nf}] [expr {$nf * $m}] [dict get $size l]]
}

proc buffer::draw {sizes names} {
    variable pc_enclosure
    lassign $names n1 p1 n2 p2

    # stage sizes
    lassign [buffer::device $sizes $n1] wn1 fingers1 ln1
    lassign [buffer::device $sizes $p1] wp1 pfingers1 lp1
    lassign [buffer::device $sizes $n2] wn2 fingers2 ln2
    lassign [buffer::device $sizes $p2] wp2 pfingers2 lp2
    if {$fingers1 != $pfingers1 || $fingers2 != $pfingers2} {
        error "N and P of one stage need one finger count"
    }
    if {abs($ln1 - $ln2) > 1e-9 || abs($lp1 - $lp2) > 1e-9} {
        error "both stages need one N length and one P length"
    }
    foreach width [list $wn1 $wn2] {
        if {$width > [template::max_ndiff] + 1e-9} {
            error "N finger width $width exceeds the row template"
        }
    }
    foreach width [list $wp1 $wp2] {
        if {$width > [template::max_pdiff] + 1e-9} {
            error "P finger width $width exceeds the row template"
        }
    }
    set nlength $ln1
    set plength $lp1

    set nstepped [expr {abs($wn1 - $wn2) > 1e-9}]
    set pstepped [expr {abs($wp1 - $wp2) > 1e-9}]
    set sites [template::buffer_sites $nlength $plength $fingers1 $fingers2 $nstepped $pstepped]
    set width [dev::frame $sites]
    dev::well_ports $width

    # Shared column of each band, which steps where the stages differ
    set inner $template::inner_contact
    set shared [dict create \
        n [expr {$nstepped ? $template::stepped_column : $inner}] \
        p [expr {$pstepped ? $template::stepped_column : $inner}]]
    set x [template::shared_column_x $nlength $plength $fingers1]
    set nband [buffer::band $x [dict get $shared n] $nlength \
                   [list $wn1 $fingers1] [list $wn2 $fingers2]]
    set pband [buffer::band $x [dict get $shared p] $plength \
                   [list $wp1 $fingers1] [list $wp2 $fingers2]]

    set rows [buffer::rows]
    lassign [dict get $rows pin] pin_bottom pin_top
    lassign [dict get $rows route] route_bottom route_top
    set licon  $template::licon
    set half   [expr {$licon / 2.0}]
    set cover  $template::li_licon
    set space  $template::li_space
    set island [expr {$half + $cover}]

    # second stage's gate contact, clear of its first drains
    set high 1e9
    foreach band [list $nband $pband] {
        foreach column [dict get $band columns] {
            lassign $column cx role stage
            if {$stage == 2 && $role eq "d"} {
                set high [expr {min($high, $cx - $space - $half)}]
            }
        }
    }
    set span [buffer::contact_span [lindex [dict get $nband gates2] 0] \
                                   [lindex [dict get $pband gates2] 0]]
    lassign $span left right
    set stage_x [buffer::place $span [expr {$left + $half}] \
                     [expr {min($high, $right - $half)}] "second stage"]

    # input contact on the first gate, clear of the first stage's P drains
    set low -1e9
    set high [expr {$stage_x - $half - $space - $island}]
    set span [buffer::contact_span [lindex [dict get $nband gates1] 0] \
                                   [lindex [dict get $pband gates1] 0]]
    lassign $span left right
    foreach column [dict get $pband columns] {
        lassign $column cx role stage
        if {$stage != 1 || $role ne "d"} {
            continue
        }
        if {$cx + $half < ($left + $right) / 2.0} {
            set low [expr {max($low, $cx + $licon + $space + $island)}]
        } else {
            set high [expr {min($high, $cx - $space - $island)}]
        }
    }
    if {$fingers1 == 1} {
        # without a bar the contact must lie on both parts of the gate
        set low  [expr {max($low, $left + $half)}]
        set high [expr {min($high, $right - $half)}]
    } else {
        set gates [concat [dict get $nband gates1] [dict get $pband gates1]]
        set bar_left  [tcl::mathfunc::min {*}[lmap gate $gates {lindex $gate 0}]]
        set bar_right [tcl::mathfunc::max {*}[lmap gate $gates {lindex $gate 1}]]
        set low  [expr {max($low, $bar_left + $half + $pc_enclosure)}]
        set high [expr {min($high, $bar_right - $half - $pc_enclosure)}]
    }
    set input_x [buffer::place $span $low $high "input"]

    # route of the node between the stages, from the first drains to the
    # second stage's contact
    set route_left 1e9
    foreach band [list $nband $pband] {
        foreach column [dict get $band columns] {
            lassign $column cx role stage
            if {$stage == 1 && $role eq "d"} {
                set route_left [expr {min($route_left, $cx)}]
            }
        }
    }
    set route_right [expr {$stage_x + $half}]

    # N sources beside the route stop low enough to keep li1 spacing
    set limits {}
    foreach column [dict get $nband columns] {
        lassign $column cx role
        if {$role eq "s" && $cx + $licon + $space > $route_left && $cx - $space < $route_right} {
            lappend limits [dict get $rows source_top]
        } else {
            lappend limits ""
        }
    }
    set nrows [buffer::contacts n $nband $limits]
    set prows [buffer::contacts p $pband {}]
    buffer::strip n $nband $nrows
    buffer::strip p $pband $prows

    # gates, with a poly bar across a stage of more than one finger
    set pad [expr {$template::pc_pad / 2.0}]
    foreach stage {1 2} contact_y [list [dict get $rows input_y] [dict get $rows stage_y]] {
        set ngates [dict get $nband gates$stage]
        set pgates [dict get $pband gates$stage]
        foreach ngate $ngates pgate $pgates {
            dev::gate $ngate $pgate ""
        }
        if {[llength $ngates] > 1} {
            set bar_left  [expr {min([lindex $ngates 0 0], [lindex $pgates 0 0])}]
            set bar_right [expr {max([lindex $ngates end 1], [lindex $pgates end 1])}]
            dev::rect poly $bar_left [expr {$contact_y - $pad}] \
                $bar_right [expr {$contact_y + $pad}]
        }
    }
    set input_y [dict get $rows input_y]
    set stage_y [dict get $rows stage_y]
    dev::poly_contact $input_x $input_y
    dev::poly_contact $stage_x $stage_y

    # sources to the rails, drains into the pad band
    set first_drains  {}
    set output_drains {}
    foreach column [dict get $nband columns] row $nrows {
        lassign $column cx role stage
        set cx2 [expr {$cx + $licon}]
        if {$role eq "s"} {
            dev::rect locali $cx 0 $cx2 $template::ndiff_bottom
        } elseif {$stage == 1} {
            dev::rect locali $cx [lindex $row 0] $cx2 $route_top
        } else {
            dev::rect locali $cx [lindex $row 0] $cx2 $pin_top
            lappend output_drains [list $cx $cx2]
        }
    }
    foreach column [dict get $pband columns] row $prows {
        lassign $column cx role stage
        set cx2 [expr {$cx + $licon}]
        if {$role eq "s"} {
            dev::rect locali $cx $template::pdiff_top $cx2 $template::site_height
        } elseif {$stage == 1} {
            dev::rect locali $cx $route_bottom $cx2 [lindex $row 1]
            lappend first_drains [list $cx $cx2]
        } else {
            dev::rect locali $cx $pin_bottom $cx2 [lindex $row 1]
            lappend output_drains [list $cx $cx2]
        }
    }

    # node between the stages, labelled as the schematic names it
    dev::rect locali $route_left $route_bottom $route_right $route_top
    box [dev::um $route_left] [dev::um $route_bottom] \
        [dev::um [expr {$route_left + $licon}]] [dev::um $route_top]
    label middle c locali
    dev::rect locali [expr {$stage_x - $half}] $route_bottom \
        [expr {$stage_x + $half}] [expr {$stage_y + $half + $cover}]
    set stage_span [list [expr {$stage_x - $half}] [expr {$stage_x + $half}]]

    # input contact cover
    set input_span [list [expr {$input_x - $island}] [expr {$input_x + $island}]]
    dev::rect locali [lindex $input_span 0] $pin_bottom [lindex $input_span 1] $pin_top

    # output bar joining every drain of the second stage
    set output_left  [tcl::mathfunc::min {*}[lmap drain $output_drains {lindex $drain 0}]]
    set output_right [tcl::mathfunc::max {*}[lmap drain $output_drains {lindex $drain 1}]]
    dev::rect locali $output_left $pin_bottom $output_right $pin_top
    set output_span [list $output_left $output_right]

    # input pin beside its contact, output pin on the rightmost drain
    set others [linsert $first_drains end $stage_span $output_span]
    lassign [inverter::pin_track $input_x $others $width] ax1 ax2
    dev::rect locali $ax1 $pin_bottom $ax2 $pin_top
    set others [linsert $first_drains end $stage_span $input_span [list $ax1 $ax2]]
    lassign [inverter::pin_track [expr {$output_right - $half}] $others $width] xx1 xx2
    dev::rect locali $xx1 $pin_bottom $xx2 $pin_top

    dev::port A locali 5 $ax1 $pin_bottom $ax2 $pin_top signal input
    dev::port X locali 6 $xx1 $pin_bottom $xx2 $pin_top signal output

    return [dict create \
        route  [list $route_left $route_bottom $route_right $route_top] \
        shared [list $x [expr {$x + min([dict get $shared n], [dict get $shared p])}]]]
}
