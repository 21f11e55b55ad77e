# ----------------------------------------------------------------------
# devices.tcl   Magic drawing procedures shared by every cell
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] template.tcl]

namespace eval dev {
    variable hints {}
}

# ----------------------------------------------------------------------
# Primitives
# ----------------------------------------------------------------------

# Snap a length in microns to the manufacturing grid
proc dev::snap {value} {
    return [expr {round($value / $template::grid) * $template::grid}]
}

# Length in microns as a whole number of grid units; what names the
# length in an error, such as "cell width" or "ring x1"
proc dev::units {what value} {
    if {![string is double -strict $value]} {
        error "$what must be a length in microns, not \"$value\""
    }
    set units [expr {round($value / $template::grid)}]
    if {abs($value / $template::grid - $units) > 1e-6} {
        error "$what $value um is off the $template::grid um grid"
    }
    return $units
}

proc dev::um {value} {
    return [format "%.3fum" [dev::snap $value]]
}

proc dev::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty $layer rectangle $x1 $y1 $x2 $y2"
    }

    # Magic only prints a message for a layer it does not know and paints
    # nothing, so the name is looked up first
    if {[tech layers $layer] eq ""} {
        error "no layer $layer in technology [tech name]"
    }
    box [dev::um $x1] [dev::um $y1] [dev::um $x2] [dev::um $y2]
    paint $layer
}

# Label a port on a rectangle of a layer, with its number and use
proc dev::port {name layer number x1 y1 x2 y2 {use signal} {direction inout}} {
    box [dev::um $x1] [dev::um $y1] [dev::um $x2] [dev::um $y2]
    label $name c $layer
    # Magic's port command fails silently when called from a namespace
    uplevel #0 [list port make $number]
    uplevel #0 [list port use $use]
    uplevel #0 [list port class $direction]
}

# Record a mask hint that the mag target writes into the saved .mag
proc dev::hint {layer x1 y1 x2 y2} {
    variable hints
    lappend hints [list $layer $x1 $y1 $x2 $y2]
}

# Write the recorded hints as properties of the saved .mag
proc dev::write_hints {magfile} {
    variable hints
    set scale [expr {1.0 / $template::grid}]
    set grouped [dict create]
    foreach hint $hints {
        lassign $hint layer x1 y1 x2 y2
        set box {}
        foreach value [list $x1 $y1 $x2 $y2] {
            lappend box [expr {round($value * $scale)}]
        }
        dict lappend grouped $layer {*}$box
    }
    set handle [open $magfile r]
    set text [read $handle]
    close $handle
    set lines {}
    dict for {layer boxes} $grouped {
        lappend lines "string MASKHINTS_$layer [join $boxes { }]"
    }
    set marker "<< end >>"
    set index [string last $marker $text]
    if {$index < 0} {
        error "no end marker in $magfile"
    }
    if {[string first "<< properties >>" $text] >= 0} {
        set insert "[join $lines \n]\n"
    } else {
        set insert "<< properties >>\n[join $lines \n]\n"
    }
    set text "[string range $text 0 [expr {$index - 1}]]$insert[string range $text $index end]"
    set handle [open $magfile w]
    puts -nonewline $handle $text
    close $handle
}

# ----------------------------------------------------------------------
# Cell frame
# ----------------------------------------------------------------------

# Rails, well, implant stripes and markers of a cell of sites sites
proc dev::frame {sites} {
    set width  [expr {$sites * $template::site_width}]
    set height $template::site_height
    dev::units "cell width" $width
    dev::units "cell height" $height
    set half   [expr {$template::rail_width / 2.0}]

    # rails on met1 and li1
    foreach layer {metal1 locali} {
        dev::rect $layer 0 [expr {-$half}] $width $half
        dev::rect $layer 0 [expr {$height - $half}] $width [expr {$height + $half}]
    }

    # rail mcons on the site grid
    set cut [expr {$template::mcon_size / 2.0}]
    for {set site 0} {$site < $sites} {incr site} {
        set x [expr {$site * $template::site_width + $template::rail_mcon_x}]
        foreach y [list 0 $height] {
            dev::rect mcon [expr {$x - $cut}] [expr {$y - $cut}] \
                [expr {$x + $cut}] [expr {$y + $cut}]
        }
    }

    # nwell across the full width, substrate below it
    dev::rect nwell 0 $template::nwell_bottom $width $template::nwell_top
    dev::rect pwell 0 0 $width $template::nwell_bottom

    # implant, tip implant and thick-oxide stripes
    # the rail stripes mirror about the edge, as the next row does
    set low  $template::psdm_low_top
    set high $template::nsdm_high_bottom
    dev::hint PSDM 0 [expr {-$low}] $width $low
    dev::hint NSDM 0 $low $width $template::nwell_bottom
    dev::hint PSDM 0 $template::nwell_bottom $width $high
    dev::hint NSDM 0 $high $width [expr {2 * $height - $high}]
    dev::hint HVNTM 0 $template::hvntm_bottom $width $template::hvntm_top
    dev::hint HVI 0 0 $width $height

    # rail ports
    dev::port VPWR metal1 1 0 [expr {$height - $half}] $width [expr {$height + $half}] power
    dev::port VGND metal1 2 0 [expr {-$half}] $width $half ground

    # fixed boundary
    property FIXED_BBOX "0 0 [expr {round($width / $template::grid)}] [expr {round($height / $template::grid)}]"
    return $width
}

# Well ports, which carry no metal
proc dev::well_ports {width} {
    set middle [expr {$width / 2.0}]
    set y [expr {($template::nwell_bottom + $template::site_height) / 2.0}]
    dev::port VPB nwell 3 [expr {$middle - 0.1}] [expr {$y - 0.1}] \
        [expr {$middle + 0.1}] [expr {$y + 0.1}] power
    dev::port VNB pwell 4 [expr {$middle - 0.1}] 0.6 [expr {$middle + 0.1}] 0.8 ground
}

# ----------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------

# Number of licon cuts that fit a contact region of a given length
proc dev::cuts {length} {
    set pitch [expr {2 * $template::licon}]
    return [expr {int(floor(($length + $template::licon) / $pitch + 1e-9))}]
}

# One row of fingers sharing diffusion. Returns the x of every contact
# column, left to right, and the x span of every gate.
proc dev::stack {kind x0 bottom width length fingers} {
    if {$kind eq "n"} {
        set diff mvndiff
        set fet  mvnfet
        set cont mvndc
    } else {
        set diff mvpdiff
        set fet  mvpfet
        set cont mvpdc
    }
    set top [expr {$bottom + $width}]
    set end $template::end_contact
    set inner $template::inner_contact
    set total [expr {2 * $end + ($fingers - 1) * $inner + $fingers * $length}]
    dev::rect $diff $x0 $bottom [expr {$x0 + $total}] $top

    # contact rows, in from the diffusion ends
    set contact_bottom [expr {$bottom + $template::diff_licon_end}]
    set contact_top    [expr {$top - $template::diff_licon_end}]
    if {[dev::cuts [expr {$contact_top - $contact_bottom}]] < 1} {
        error "diffusion of width $width holds no licon"
    }

    set columns {}
    set gates {}
    set x [expr {$x0 + $template::diff_licon}]
    for {set finger 0} {$finger <= $fingers} {incr finger} {
        dev::rect $cont $x $contact_bottom [expr {$x + $template::licon}] $contact_top
        dev::rect locali $x [expr {$contact_bottom - $template::li_licon}] \
            [expr {$x + $template::licon}] [expr {$contact_top + $template::li_licon}]
        lappend columns [expr {$x + $template::licon / 2.0}]
        if {$finger < $fingers} {
            set gate [expr {$x + $template::licon + $template::licon_gate}]
            dev::rect $fet $gate $bottom [expr {$gate + $length}] $top
            lappend gates [list $gate [expr {$gate + $length}]]
            set x [expr {$gate + $length + $template::licon_gate}]
        }
    }
    return [list $columns $gates]
}

# Vertical gate poly through both rows, as wide as the N gate span
# below the gate contact row's centre and as the P gate span above it,
# with a contact in the gap unless contact_y is empty. Returns the x of
# the contact.
proc dev::gate {nspan pspan contact_y} {
    lassign $nspan n1 n2
    lassign $pspan p1 p2
    set overhang $template::gate_overhang
    set step     $template::gate_contact_y
    dev::rect poly $n1 [expr {$template::ndiff_bottom - $overhang}] $n2 $step
    dev::rect poly $p1 $step $p2 [expr {$template::pdiff_top + $overhang}]

    # Centre the contact on the narrower part. Spans that share an edge
    # then hold the pad inside both.
    if {$n2 - $n1 <= $p2 - $p1} {
        set middle [expr {($n1 + $n2) / 2.0}]
    } else {
        set middle [expr {($p1 + $p2) / 2.0}]
    }
    if {$contact_y ne ""} {
        dev::poly_contact $middle $contact_y
    }
    return $middle
}

# Poly contact centred on x y, with its poly pad
proc dev::poly_contact {x y} {
    set half [expr {$template::licon / 2.0}]
    set pad  [expr {$template::pc_pad / 2.0}]
    dev::rect poly [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    dev::rect pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ----------------------------------------------------------------------
# Schematic sizes
# ----------------------------------------------------------------------

# Read W, L and nf of every transistor of a CDL subcircuit
proc dev::read_cdl {path cell} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text

    set inside 0
    set found 0
    set sizes [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set found 1
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $first 0] eq "x"} {
            set model [lindex $words 5]
            set values [dict create nf 1 m 1]
            foreach word [lrange $words 6 end] {
                if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                    dict set values [string tolower $key] $value
                }
            }
            foreach key {w l} {
                if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
                    error "$path: [lindex $words 0] has no numeric $key"
                }
            }
            dict set sizes [lindex $words 0] [dict create model $model \
                w [dict get $values w] l [dict get $values l] \
                nf [dict get $values nf] m [dict get $values m] \
                nodes [lrange $words 1 4]]
        }
    }
    if {!$found} {
        error "$path: no subcircuit $cell"
    }
    return $sizes
}

# ----------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------
#
# Inside-out construction after the reference "Source code for
# sky130.pcells.bjts": tap diffusion, implant enclosure, a licon array
# sized to the region, an li1 cover over it and a label on li1. A ring
# of width 0 is a solid region.

namespace eval dev::ring {

    # Enclosures, ring width and spacings as confirmed by Magic full DRC
    # in the enclosure study, make enclosure-study
    variable defaults {
        licon_enclosure  0.12
        sdm_enclosure    0.125
        li_enclosure     0.08
        nwell_enclosure  0.33
    }

    # guard ring width and spacing to enclosed MV diffusion of the other type
    variable width              0.40
    variable diffusion_spacing  {p 0.37 n 0.27}

    # rules licon.2, nsd.10b and psd.10b
    variable licon_space  0.17
    variable tap_area     0.07011
}

proc dev::ring::units {name value} {
    return [dev::units "ring $name" $value]
}

proc dev::ring::microns {units} {
    return [format %.3f [expr {$units * $template::grid}]]
}

# The four sides of a ring, bottom, top, left and right, or the region
# itself for width 0
proc dev::ring::sides {x1 y1 x2 y2 width} {
    if {$width == 0} {
        return [list [list $x1 $y1 $x2 $y2]]
    }
    return [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 [expr {$y1 + $width}] [expr {$x1 + $width}] [expr {$y2 - $width}]] \
        [list [expr {$x2 - $width}] [expr {$y1 + $width}] $x2 [expr {$y2 - $width}]]]
}

# Contact box of one tap side in grid units, or an empty list when no
# licon fits. The contact stops end units short of both ends of the side
# along the axis and is centred across it, at most the enclosure in from
# either edge. Rule licon.7 asks for the enclosure in one direction only,
# so a 0.20 um wide tap still holds a licon.
proc dev::ring::contact {side axis enclosure end} {
    set cut [dev::ring::units licon $template::licon]
    lassign $side x1 y1 x2 y2
    if {$axis eq "x"} {
        lassign [list $x1 $x2 $y1 $y2] along1 along2 across1 across2
    } else {
        lassign [list $y1 $y2 $x1 $x2] along1 along2 across1 across2
    }
    if {$across2 - $across1 < $cut || $along2 - $along1 - 2 * $end < $cut} {
        return {}
    }
    set margin [expr {min($enclosure, ($across2 - $across1 - $cut) / 2)}]
    set along1  [expr {$along1 + $end}]
    set along2  [expr {$along2 - $end}]
    set across1 [expr {$across1 + $margin}]
    set across2 [expr {$across2 - $margin}]
    if {$axis eq "x"} {
        return [list $along1 $across1 $along2 $across2]
    }
    return [list $across1 $along1 $across2 $along2]
}

# Tap ring of kind p or n in the outer box x1 y1 x2 y2. A ring width of 0
# draws a solid region, and port names an li1 label or is empty. Returns
# the contact boxes in microns.
proc dev::ring::draw {kind x1 y1 x2 y2 ring_width port {options {}}} {
    variable defaults
    variable licon_space
    variable tap_area

    if {$kind eq "p"} {
        set tap     mvpsubdiff
        set cont    mvpsubdiffcont
        set implant PSDM
    } elseif {$kind eq "n"} {
        set tap     mvnsubdiff
        set cont    mvnsubdiffcont
        set implant NSDM
    } else {
        error "ring kind must be p or n, not \"$kind\""
    }

    # lengths and options in grid units, all read before anything is painted
    foreach name {x1 y1 x2 y2 ring_width} {
        set $name [dev::ring::units $name [set $name]]
    }
    if {[catch {dict size $options}]} {
        error "ring options must be a list of names and values, not \"$options\""
    }
    dict for {name value} $options {
        if {![dict exists $defaults $name]} {
            error "unknown ring option \"$name\", expected one of [dict keys $defaults]"
        }
    }
    set values [dict merge $defaults $options]
    dict for {name value} $values {
        set units [dev::ring::units $name $value]
        if {$units < 0} {
            error "ring $name $value um is negative"
        }
        dict set values $name $units
    }
    set enclosure [dict get $values licon_enclosure]
    set sdm       [dict get $values sdm_enclosure]
    set li        [dict get $values li_enclosure]
    set well      [dict get $values nwell_enclosure]
    set cut       [dev::ring::units licon $template::licon]
    set space     [dev::ring::units licon_space $licon_space]

    set width  [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    set size   "[dev::ring::microns $width] by [dev::ring::microns $height] um"
    if {$width <= 0 || $height <= 0} {
        error "ring region $size is empty"
    }
    if {$ring_width < 0} {
        error "ring width [dev::ring::microns $ring_width] um is negative"
    }
    if {2 * $ring_width >= min($width, $height)} {
        error "ring width [dev::ring::microns $ring_width] um leaves no hole in a region of $size"
    }

    # Licons run along x in the horizontal sides and along y in the
    # vertical ones. A solid region runs them along its longer side.
    set sides [dev::ring::sides $x1 $y1 $x2 $y2 $ring_width]
    if {$ring_width == 0} {
        set axes [list [expr {$width >= $height ? "x" : "y"}]]
        set ends [list $enclosure]
    } else {
        # A vertical side's contact starts far enough in to keep the
        # licon spacing to the horizontal side's contact across the corner.
        set margin [expr {min($enclosure, ($ring_width - $cut) / 2)}]
        set corner [expr {max($enclosure, $space - $margin)}]
        set axes   {x x y y}
        set ends   [list $enclosure $enclosure $corner $corner]
    }
    set contacts {}
    foreach side $sides axis $axes end $ends {
        set box [dev::ring::contact $side $axis $enclosure $end]
        if {$box eq ""} {
            lassign $side sx1 sy1 sx2 sy2
            set region [expr {$ring_width == 0 ? "region" : "side"}]
            error "ring $region [dev::ring::microns [expr {$sx2 - $sx1}]] by\
                [dev::ring::microns [expr {$sy2 - $sy1}]] um holds no licon,\
                which needs [dev::ring::microns $cut] um across and\
                [dev::ring::microns [expr {$cut + 2 * $end}]] um along"
        }
        lappend contacts $box
    }

    # tap area of the whole region
    set area [expr {$width * $height}]
    if {$ring_width > 0} {
        set area [expr {$area - ($width - 2 * $ring_width) * ($height - 2 * $ring_width)}]
    }
    set area [expr {$area * $template::grid ** 2}]
    if {$area < $tap_area - 1e-9} {
        error "ring region $size has [format %.5f $area] um2 of tap, less than\
            the $tap_area um2 of rules nsd.10b and psd.10b"
    }

    # tap diffusion and implant hint
    foreach side $sides {
        lassign $side sx1 sy1 sx2 sy2
        dev::rect $tap {*}[lmap value $side {dev::ring::microns $value}]
        dev::hint $implant \
            [dev::ring::microns [expr {$sx1 - $sdm}]] [dev::ring::microns [expr {$sy1 - $sdm}]] \
            [dev::ring::microns [expr {$sx2 + $sdm}]] [dev::ring::microns [expr {$sy2 + $sdm}]]
    }

    # licon arrays
    foreach box $contacts {
        dev::rect $cont {*}[lmap value $box {dev::ring::microns $value}]
    }

    # li1 cover, one band round a ring so that no gap opens at a corner.
    # Rule li.5 asks for the enclosure in one direction only, so a solid
    # region's cover grows along its contact row and stays flush across
    # it, which keeps li1 off the cell's sides.
    if {$ring_width == 0} {
        lassign [lindex $contacts 0] cx1 cy1 cx2 cy2
        if {[lindex $axes 0] eq "x"} {
            set covers [list [list [expr {$cx1 - $li}] $cy1 [expr {$cx2 + $li}] $cy2]]
        } else {
            set covers [list [list $cx1 [expr {$cy1 - $li}] $cx2 [expr {$cy2 + $li}]]]
        }
    } else {
        set inset [expr {max(0, $margin - $li)}]
        set band  [expr {$ring_width - 2 * $inset}]
        set outer [list [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
                        [expr {$x2 - $inset}] [expr {$y2 - $inset}]]
        if {2 * $band >= min($width, $height) - 2 * $inset} {
            set covers [list $outer]
        } else {
            set covers [dev::ring::sides {*}$outer $band]
        }
    }
    foreach cover $covers {
        dev::rect locali {*}[lmap value $cover {dev::ring::microns $value}]
    }

    # nwell round an N ring
    if {$kind eq "n" && $well > 0} {
        dev::rect nwell \
            [dev::ring::microns [expr {$x1 - $well}]] [dev::ring::microns [expr {$y1 - $well}]] \
            [dev::ring::microns [expr {$x2 + $well}]] [dev::ring::microns [expr {$y2 + $well}]]
    }

    # label on li1 over the first contact
    if {$port ne ""} {
        box {*}[lmap value [lindex $contacts 0] {format %.3fum [dev::ring::microns $value]}]
        label $port c locali
    }

    set result {}
    foreach box $contacts {
        lappend result [lmap value $box {dev::ring::microns $value}]
    }
    return $result
}
