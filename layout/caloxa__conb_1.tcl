# ----------------------------------------------------------------------
# caloxa__conb_1.tcl   Tie cell of a cross-coupled pair
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] inverter.tcl]

namespace eval conb {

    # Poly contact to diffusion, and the poly past its licon along x
    # (rule licon.8a) and along y
    variable contact_space  0.19
    variable pad_along      0.08
    variable pad_across     0.05
}

# Poly pad and licon of a gate contact whose licon spans x1 to x2 and y1
# to y2. Returns the li1 cover, which keeps the enclosure of rule li.5
# along x and stays flush along y, so that the two contacts of the cell
# fit one above the other in the gap between the bands.
proc conb::contact {x1 y1 x2 y2} {
    variable pad_along
    variable pad_across
    dev::rect poly [expr {$x1 - $pad_along}] [expr {$y1 - $pad_across}] \
        [expr {$x2 + $pad_along}] [expr {$y2 + $pad_across}]
    dev::rect pc $x1 $y1 $x2 $y2
    set cover [list [expr {$x1 - $template::li_licon}] $y1 [expr {$x2 + $template::li_licon}] $y2]
    dev::rect locali {*}$cover
    return $cover
}

proc draw {sizes} {
    foreach name {XMN XMP} {
        set device [dict get $sizes $name]
        if {[dict get $device nf] != 1 || [dict get $device m] != 1} {
            error "$name must be one finger, not nf [dict get $device nf] m [dict get $device m]"
        }
    }
    set n [dict get $sizes XMN]
    set p [dict get $sizes XMP]
    set nlength [dict get $n l]
    set plength [dict get $p l]
    set wn [dict get $n w]
    set wp [dict get $p w]
    if {$wn > [template::max_ndiff] + 1e-9 || $wp > [template::max_pdiff] + 1e-9} {
        error "width $wn or $wp exceeds the row template"
    }

    set sites [template::sites_for [expr {max($nlength, $plength)}] 1]
    set width [dev::frame $sites]
    dev::well_ports $width

    # N stack at the left edge, P stack at the right edge
    set nx0 $template::diff_margin
    set px0 [expr {$width - $template::diff_margin - 2 * $template::end_contact - $plength}]
    set nbottom $template::ndiff_bottom
    set pbottom [expr {$template::pdiff_top - $wp}]
    lassign [dev::stack n $nx0 $nbottom $wn $nlength 1] ncolumns ngates
    lassign [dev::stack p $px0 $pbottom $wp $plength 1] pcolumns pgates
    lassign $ncolumns nsource ndrain
    lassign $pcolumns pdrain psource
    lassign [lindex $ngates 0] ng1 ng2
    lassign [lindex $pgates 0] pg1 pg2

    # Gate contacts in the gap between the bands, HI's low at the N gate's
    # left end and LO's high at the P gate's right end
    set cut     $template::licon
    set space   $conb::contact_space
    set along   $conb::pad_along
    set across  $conb::pad_across
    set hi_low  [expr {$template::ndiff_top + $space}]
    set lo_high [expr {$template::pdiff_bottom - $space}]
    set hi_cover [conb::contact [expr {$ng1 + $along}] $hi_low \
        [expr {$ng1 + $along + $cut}] [expr {$hi_low + $cut}]]
    set lo_cover [conb::contact [expr {$pg2 - $along - $cut}] [expr {$lo_high - $cut}] \
        [expr {$pg2 - $along}] $lo_high]

    # Gates from past the diffusion to their pads
    set overhang $template::gate_overhang
    dev::rect poly $ng1 [expr {$nbottom - $overhang}] $ng2 [expr {$hi_low - $across}]
    dev::rect poly $pg1 [expr {$lo_high + $across}] $pg2 [expr {$template::pdiff_top + $overhang}]

    # Sources to the rails
    set half [expr {$template::licon / 2.0}]
    dev::rect locali [expr {$nsource - $half}] 0 [expr {$nsource + $half}] $nbottom
    dev::rect locali [expr {$psource - $half}] $template::pdiff_top \
        [expr {$psource + $half}] $template::site_height

    # HI: P drain down to the N gate's contact
    lassign $hi_cover hx1 hy1 hx2 hy2
    set pfoot [expr {$pbottom + $template::diff_licon_end - $template::li_licon}]
    dev::rect locali [expr {$pdrain - $half}] $hy1 [expr {$pdrain + $half}] $pfoot
    set hi_left  [expr {min($hx1, $pdrain - $half)}]
    set hi_right [expr {max($hx2, $pdrain + $half)}]
    dev::rect locali $hi_left $hy1 $hi_right $hy2

    # LO: N drain up to the P gate's contact
    lassign $lo_cover lx1 ly1 lx2 ly2
    set nhead [expr {$nbottom + $wn - $template::diff_licon_end + $template::li_licon}]
    dev::rect locali [expr {$ndrain - $half}] $nhead [expr {$ndrain + $half}] $ly2
    set lo_left  [expr {min($lx1, $ndrain - $half)}]
    set lo_right [expr {max($lx2, $ndrain + $half)}]
    dev::rect locali $lo_left $ly1 $lo_right $ly2
    if {$lo_left - $hi_right < $template::li_space - 1e-9} {
        error "HI and LO are [format %.3f [expr {$lo_left - $hi_right}]] um apart on li1"
    }

    # Pins on the li1 tracks, each in the row of its gate contact
    set hi_spans [list [list $hi_left $hi_right]]
    set lo_spans [list [list $lo_left $lo_right]]
    lassign [inverter::pin_track [expr {($hx1 + $hx2) / 2.0}] $lo_spans $width] hp1 hp2
    dev::rect locali $hp1 $hy1 $hp2 $hy2
    lappend hi_spans [list $hp1 $hp2]
    lassign [inverter::pin_track [expr {($lx1 + $lx2) / 2.0}] $hi_spans $width] lp1 lp2
    dev::rect locali $lp1 $ly1 $lp2 $ly2

    dev::port HI locali 5 $hp1 $hy1 $hp2 $hy2 signal output
    dev::port LO locali 6 $lp1 $ly1 $lp2 $ly2 signal output
}
