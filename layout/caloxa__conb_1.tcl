# ----------------------------------------------------------------------
# caloxa__conb_1.tcl   Tie cell of two diode-held output devices
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] buffer.tcl]

namespace eval conb {}

# ----------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------
#
# Poly A is the gate of XMP and XMNH, poly B that of XMN and XMPH. Each
# holder shares the poly of an output device, so it takes that length.

# Finger width and length of each device, by instance name
proc conb::sizes {sizes} {
    set result [dict create]
    foreach name {XMP XMNH XMN XMPH} {
        lassign [buffer::device $sizes $name] width fingers length
        if {$fingers != 1} {
            error "$name must be one finger, not $fingers"
        }
        dict set result $name [list $width $length]
    }
    foreach {holder output} {XMNH XMP XMPH XMN} {
        set want [lindex [dict get $result $output] 1]
        set have [lindex [dict get $result $holder] 1]
        if {abs($have - $want) > 1e-9} {
            error "$holder shares the gate poly of $output, so its length must be $want, not $have"
        }
    }
    foreach name {XMNH XMN} {
        if {[lindex [dict get $result $name] 0] > [template::max_ndiff] + 1e-9} {
            error "N width [lindex [dict get $result $name] 0] of $name exceeds the row template"
        }
    }
    foreach name {XMP XMPH} {
        if {[lindex [dict get $result $name] 0] > [template::max_pdiff] + 1e-9} {
            error "P width [lindex [dict get $result $name] 0] of $name exceeds the row template"
        }
    }
    return $result
}

# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------

proc draw {sizes} {
    set sizes [conb::sizes $sizes]
    lassign [dict get $sizes XMP]  wp  plength
    lassign [dict get $sizes XMNH] wnh
    lassign [dict get $sizes XMN]  wn  nlength
    lassign [dict get $sizes XMPH] wph

    set nstepped [expr {abs($wnh - $wn) > 1e-9}]
    set pstepped [expr {abs($wp - $wph) > 1e-9}]
    set sites [template::tie_sites $plength $nlength [expr {$nstepped || $pstepped}]]
    set width [dev::frame $sites]
    dev::well_ports $width

    # Strips: hold_low A VGND B LO below, HI A VPWR B hold_high above
    set inner $template::inner_contact
    set x [template::shared_column_x $plength $plength 1]
    set lengths [list $plength $nlength]
    set nband [buffer::band $x [expr {$nstepped ? $template::stepped_column : $inner}] \
                   $lengths [list $wnh 1] [list $wn 1]]
    set pband [buffer::band $x [expr {$pstepped ? $template::stepped_column : $inner}] \
                   $lengths [list $wp 1] [list $wph 1]]
    set nrows [buffer::contacts n $nband {}]
    set prows [buffer::contacts p $pband {}]
    buffer::strip n $nband $nrows
    buffer::strip p $pband $prows

    set licon  $template::licon
    set half   [expr {$licon / 2.0}]
    set cover  $template::li_licon
    set space  $template::li_space
    lassign [dict get $nband columns] nhold nsource noutput
    lassign [dict get $pband columns] poutput psource phold
    lassign $nrows nhold_row - noutput_row
    lassign $prows poutput_row - phold_row

    # Gates through both bands
    set agate [lindex [dict get $nband gates1] 0]
    dev::gate $agate [lindex [dict get $pband gates1] 0] ""
    set bgate [lindex [dict get $pband gates2] 0]
    dev::gate [lindex [dict get $nband gates2] 0] $bgate ""

    # Contact on A just above XMNH, contact on B just below XMPH, each
    # at its gate's centre
    set ax [dev::snap [expr {([lindex $agate 0] + [lindex $agate 1]) / 2.0}]]
    set bx [dev::snap [expr {([lindex $bgate 0] + [lindex $bgate 1]) / 2.0}]]
    set a_bottom [expr {[lindex [buffer::extent n $wnh] 1] + $buffer::pc_ndiff_space}]
    set b_top    [expr {[lindex [buffer::extent p $wph] 0] - $buffer::pc_pdiff_space}]
    set a_top    [expr {$a_bottom + $licon}]
    set b_bottom [expr {$b_top - $licon}]
    dev::poly_contact $ax [expr {$a_bottom + $half}]
    dev::poly_contact $bx [expr {$b_bottom + $half}]

    # Sources to the rails
    set nx [lindex $nsource 0]
    set px [lindex $psource 0]
    dev::rect locali $nx 0 [expr {$nx + $licon}] $template::ndiff_bottom
    dev::rect locali $px $template::pdiff_top [expr {$px + $licon}] $template::site_height

    # hold_low: XMNH drain up to the contact on A, which its cover
    # encloses along x only
    set hx [lindex $nhold 0]
    set low_right [expr {$ax + $half + $cover}]
    dev::rect locali $hx [lindex $nhold_row 0] [expr {$hx + $licon}] $a_top
    dev::rect locali $hx $a_bottom $low_right $a_top
    box [dev::um $hx] [dev::um $a_bottom] [dev::um [expr {$hx + $licon}]] [dev::um $a_top]
    label hold_low c locali

    # hold_high: XMPH drain down to the contact on B
    set hx [lindex $phold 0]
    set high_left [expr {$bx - $half - $cover}]
    dev::rect locali $hx $b_bottom [expr {$hx + $licon}] [lindex $phold_row 1]
    dev::rect locali $high_left $b_bottom [expr {$hx + $licon}] $b_top
    box [dev::um $hx] [dev::um $b_bottom] [dev::um [expr {$hx + $licon}]] [dev::um $b_top]
    label hold_high c locali

    # Outputs: HI from XMP's drain down to above hold_low, LO from XMN's
    # drain up to below hold_high, each widened over the li1 track
    # nearest its outer edge
    set hi_x [lindex $poutput 0]
    set lo_x [lindex $noutput 0]
    set hi_bottom [expr {$a_top + $space}]
    set hi_top    [expr {[lindex $poutput_row 1] + $cover}]
    set lo_bottom [expr {[lindex $noutput_row 0] - $cover}]
    set lo_top    [expr {$b_bottom - $space}]
    set sources [list [list $nx [expr {$nx + $licon}]] [list $px [expr {$px + $licon}]]]
    lassign [inverter::pin_track $hi_x $sources $width] hi1 hi2
    lassign [inverter::pin_track [expr {$lo_x + $licon}] $sources $width] lo1 lo2
    set hi1 [expr {min($hi1, $hi_x)}]
    set hi2 [expr {max($hi2, $hi_x + $licon)}]
    set lo1 [expr {min($lo1, $lo_x)}]
    set lo2 [expr {max($lo2, $lo_x + $licon)}]
    dev::rect locali $hi1 $hi_bottom $hi2 $hi_top
    dev::rect locali $lo1 $lo_bottom $lo2 $lo_top

    dev::port HI locali 5 $hi1 $hi_bottom $hi2 $hi_top signal output
    dev::port LO locali 6 $lo1 $lo_bottom $lo2 $lo_top signal output
}
