# ----------------------------------------------------------------------
# template.tcl   Row template constants of the caloxa library
# ----------------------------------------------------------------------
#
# Every length is in microns, on the 0.005 um manufacturing grid. The
# site LEF and the track file are generated from this file, so each
# number is written here once.

namespace eval template {

    # ------------------------------------------------------------------
    # Site and tracks
    # ------------------------------------------------------------------

    variable site_name      caloxa_site
    variable site_width     0.48
    variable site_height    4.07
    variable grid           0.005

    # layer  direction  pitch  offset
    variable tracks {
        li1   X  0.48  0.24
        met1  Y  0.37  0.185
        met2  X  0.48  0.24
        met3  Y  0.74  0.37
        met4  X  0.96  0.48
        met5  Y  3.33  1.665
    }

    # ------------------------------------------------------------------
    # Rails
    # ------------------------------------------------------------------

    variable rail_width     0.48
    variable rail_mcon_x    0.24
    variable mcon_size      0.17

    # ------------------------------------------------------------------
    # Horizontal bands, bottom to top
    # ------------------------------------------------------------------
    #
    # The P tap straddles the VGND edge and the N tap the VPWR edge, so
    # that taps of two flipped rows merge. A tap reaches 0.205 um into the
    # next row, so the N band starts 0.37 um above it (rule diff/tap.15b)
    # and the P band ends 0.27 um below the N tap (rule diff/tap.3).
    #
    # The N band ends 0.43 um below the thick-oxide nwell (rule
    # diff/tap.18). Magic's deck checks only the 0.34 um of the thin-oxide
    # rule there, so a wider N band would pass DRC and break the rule.
    #
    # Each implant stripe keeps 0.13 um from a tap or diffusion of the
    # other type (rules nsd.7 and psd.7), which neither deck checks.

    variable ptap_bottom      -0.205
    variable ptap_top          0.205
    variable psdm_low_top      0.39
    variable ndiff_bottom      0.575
    variable ndiff_top         1.235
    variable nwell_bottom      1.665
    variable gate_contact_y    1.635
    variable pdiff_bottom      1.995
    variable pdiff_top         3.595
    variable nsdm_high_bottom  3.735
    variable ntap_bottom       3.865
    variable ntap_top          4.275
    variable nwell_top         4.605

    # HVNTM stripe over the N band, 0.185 um past the N diffusion. Its
    # bottom keeps 0.39 um from the VGND edge, so the stripes of two
    # flipped rows are 0.78 um apart against the 0.7 um of rule hvntm.2.

    variable hvntm_bottom      0.39
    variable hvntm_top         1.42

    # A one-site N tap needs 0.33 um of nwell round it (rule diff/tap.19),
    # so tap_1's nwell reaches past both of its sides.

    variable tap_nwell_reach   0.19

    # ------------------------------------------------------------------
    # Side margins and device pitch
    # ------------------------------------------------------------------
    #
    # Every diffusion keeps diff_margin from the left and right edges.
    # With tap_1's P tap inset by tap_inset this gives the 0.37 um of
    # rule diff/tap.15b, and two abutted cells get 0.46 um of diffusion
    # spacing against the 0.30 um of rule diff/tap.15a.

    variable diff_margin    0.23
    variable tap_inset      0.14
    variable li_margin      0.085

    variable licon          0.17
    variable licon_gate     0.055
    variable diff_licon     0.04
    variable diff_licon_end 0.06
    variable li_licon       0.08
    variable li_space       0.17
    variable gate_overhang  0.13
    variable pc_pad         0.27

    # Diffusion from its outer edge to the first gate
    variable end_contact    [expr {$diff_licon + $licon + $licon_gate}]

    # Diffusion between two gates that share a contact
    variable inner_contact  [expr {2 * $licon_gate + $licon}]

    # A strip whose two stages differ in finger width steps in height at
    # their shared column, which then holds 0.25 um of diffusion past one
    # gate (rule poly.7) and 0.075 um from the other gate to the taller
    # diffusion (rule poly.4). It is 0.33 um rather than 0.325 um because
    # Magic checks hvntm.2 on HVNTM grown from N diffusion alone and flags
    # two N strips 1.065 um apart in a row. Every other length along a
    # strip is a multiple of 0.01 um, which keeps such gaps off that value.
    variable stepped_column 0.33
}

# ----------------------------------------------------------------------
# Derived figures
# ----------------------------------------------------------------------

# Width in sites of one transistor row with nf fingers of length L
proc template::sites_for {length fingers} {
    variable diff_margin
    variable end_contact
    variable inner_contact
    variable site_width
    set width [expr {2 * $diff_margin + 2 * $end_contact \
                     + ($fingers - 1) * $inner_contact + $fingers * $length}]
    return [expr {int(ceil($width / $site_width - 1e-9))}]
}

# Left edge of the column that the two stages of a buffer share. Both
# bands start it at one x, so that no gate of the first stage faces a
# gate of the second across the pad band.
proc template::shared_column_x {nlength plength fingers1} {
    variable diff_margin
    variable end_contact
    variable inner_contact
    variable grid
    set x 0
    foreach length [list $nlength $plength] {
        set x [expr {max($x, $diff_margin + $fingers1 * $length
                         + ($fingers1 - 1) * $inner_contact + $end_contact)}]
    }
    return [expr {round($x / $grid) * $grid}]
}

# Right ends of the N and P strips of a buffer, each band stepped or not
proc template::buffer_ends {nlength plength fingers1 fingers2 nstepped pstepped} {
    variable end_contact
    variable inner_contact
    variable stepped_column
    set x [shared_column_x $nlength $plength $fingers1]
    set ends {}
    foreach length [list $nlength $plength] stepped [list $nstepped $pstepped] {
        set shared [expr {$stepped ? $stepped_column : $inner_contact}]
        lappend ends [expr {$x + $shared + $fingers2 * $length
                            + ($fingers2 - 1) * $inner_contact + $end_contact}]
    }
    return $ends
}

# Width in sites of a buffer of two stages on one strip a band. Without
# a step it equals an inverter of all the fingers at the longer length.
proc template::buffer_sites {nlength plength fingers1 fingers2 nstepped pstepped} {
    variable diff_margin
    variable site_width
    set right [tcl::mathfunc::max {*}[buffer_ends $nlength $plength \
        $fingers1 $fingers2 $nstepped $pstepped]]
    return [expr {int(ceil(($right + $diff_margin) / $site_width - 1e-9))}]
}

# Width in sites of a tie cell, whose two gates of lengths first and
# second run through both bands with one contact column between them,
# stepped where a band steps
proc template::tie_sites {first second stepped} {
    variable diff_margin
    variable end_contact
    variable inner_contact
    variable stepped_column
    variable site_width
    set shared [expr {$stepped ? $stepped_column : $inner_contact}]
    set width [expr {2 * $diff_margin + 2 * $end_contact + $shared + $first + $second}]
    return [expr {int(ceil($width / $site_width - 1e-9))}]
}

# Pitch and offset of one layer's tracks
proc template::track {layer} {
    variable tracks
    foreach {name direction pitch offset} $tracks {
        if {$name eq $layer} {
            return [list $pitch $offset]
        }
    }
    error "no tracks on $layer in the template"
}

# Height of the highest horizontal met1 track at or below y
proc template::met1_below {y} {
    variable grid
    lassign [track met1] pitch offset
    set count [expr {floor(($y - $offset) / $pitch + 1e-9)}]
    return [expr {round(($offset + $count * $pitch) / $grid) * $grid}]
}

# Largest N and P widths of one finger
proc template::max_ndiff {} {
    variable ndiff_bottom
    variable ndiff_top
    return [expr {$ndiff_top - $ndiff_bottom}]
}

proc template::max_pdiff {} {
    variable pdiff_bottom
    variable pdiff_top
    return [expr {$pdiff_top - $pdiff_bottom}]
}
