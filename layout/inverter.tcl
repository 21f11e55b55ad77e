# ----------------------------------------------------------------------
# inverter.tcl   One complementary stage with a shared gate
# ----------------------------------------------------------------------

namespace eval inverter {}

# Track of the li1 grid nearest to x whose pad keeps clear of others
proc inverter::pin_track {x others width} {
    set pitch  $template::site_width
    set offset [expr {$pitch / 2.0}]
    set half   [expr {$template::mcon_size / 2.0}]
    set low    $template::li_margin
    set high   [expr {$width - $template::li_margin}]
    set tracks {}
    for {set track $offset} {$track < $width} {set track [expr {$track + $pitch}]} {
        lappend tracks [list [expr {abs($track - $x)}] $track]
    }
    foreach candidate [lsort -real -index 0 $tracks] {
        set track [lindex $candidate 1]
        set x1 [expr {min($track, $x) - $half}]
        set x2 [expr {max($track, $x) + $half}]
        if {$x1 < $low || $x2 > $high} {
            continue
        }
        set clear 1
        foreach other $others {
            lassign $other o1 o2
            if {$x2 + $template::li_space > $o1 && $x1 - $template::li_space < $o2} {
                set clear 0
            }
        }
        if {$clear} {
            return [list $x1 $x2]
        }
    }
    error "no li1 track for a pin near x $x"
}

proc inverter::draw {sizes nname pname} {
    set n [dict get $sizes $nname]
    set p [dict get $sizes $pname]
    set nlength [dict get $n l]
    set plength [dict get $p l]
    set fingers [dict get $n nf]
    if {[dict get $p nf] != $fingers} {
        error "N and P of one stage need one finger count"
    }
    set wn [expr {[dict get $n w] / $fingers}]
    set wp [expr {[dict get $p w] / $fingers}]
    if {$wn > [template::max_ndiff] + 1e-9 || $wp > [template::max_pdiff] + 1e-9} {
        error "finger width $wn or $wp exceeds the row template"
    }

    set sites [template::sites_for [expr {max($nlength, $plength)}] $fingers]
    set width [dev::frame $sites]
    dev::well_ports $width

    # left-aligned stacks, N at the bottom and P at the top
    set x0 $template::diff_margin
    set nbottom $template::ndiff_bottom
    set pbottom [expr {$template::pdiff_top - $wp}]
    lassign [dev::stack n $x0 $nbottom $wn $nlength $fingers] ncolumns ngates
    lassign [dev::stack p $x0 $pbottom $wp $plength $fingers] pcolumns pgates

    # gates and input contact
    set contact_y $template::gate_contact_y
    set middles {}
    foreach ngate $ngates pgate $pgates {
        lappend middles [dev::gate $ngate $pgate [expr {[llength $middles] ? "" : $contact_y}]]
    }
    if {$fingers > 1} {
        set pad [expr {$template::pc_pad / 2.0}]
        set right [expr {max([lindex $ngates end 1], [lindex $pgates end 1])}]
        dev::rect poly [lindex $ngates 0 0] [expr {$contact_y - $pad}] \
            $right [expr {$contact_y + $pad}]
    }

    # sources to the rails, drains into the pad band
    set half     [expr {$template::licon / 2.0}]
    set pad_low  [expr {$contact_y - $half - $template::li_licon}]
    set pad_high [expr {$contact_y + $half + $template::li_licon}]
    set pfoot    [expr {$pbottom + $template::diff_licon_end - $template::li_licon}]
    set drains {}
    set index 0
    foreach x $ncolumns {
        if {$index % 2 == 0} {
            dev::rect locali [expr {$x - $half}] 0 [expr {$x + $half}] $nbottom
        } else {
            dev::rect locali [expr {$x - $half}] $nbottom [expr {$x + $half}] $pad_high
            lappend drains [list [expr {$x - $half}] [expr {$x + $half}]]
        }
        incr index
    }
    set index 0
    foreach x $pcolumns {
        if {$index % 2 == 0} {
            dev::rect locali [expr {$x - $half}] $template::pdiff_top \
                [expr {$x + $half}] $template::site_height
        } else {
            dev::rect locali [expr {$x - $half}] $pad_low [expr {$x + $half}] $pfoot
            lappend drains [list [expr {$x - $half}] [expr {$x + $half}]]
        }
        incr index
    }

    # output bar joining every drain in the pad band
    set bar_left  [tcl::mathfunc::min {*}[lmap drain $drains {lindex $drain 0}]]
    set bar_right [tcl::mathfunc::max {*}[lmap drain $drains {lindex $drain 1}]]
    dev::rect locali $bar_left $pad_low $bar_right $pad_high
    set spans [linsert $drains end [list $bar_left $bar_right]]

    # input pad on the first gate contact
    lassign [inverter::pin_track [lindex $middles 0] $spans $width] ax1 ax2
    dev::rect locali $ax1 $pad_low $ax2 $pad_high

    # output pad on the rightmost drain
    set drain_x [expr {$bar_right - $half}]
    lassign [inverter::pin_track $drain_x [list [list $ax1 $ax2]] $width] yx1 yx2
    dev::rect locali $yx1 $pad_low $yx2 $pad_high

    dev::port A locali 5 $ax1 $pad_low $ax2 $pad_high signal input
    dev::port Y locali 6 $yx1 $pad_low $yx2 $pad_high signal output
}
