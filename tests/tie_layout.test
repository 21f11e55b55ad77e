# ----------------------------------------------------------------------
# tie_layout.test   Tie cell conb_1 drawn at several sizes
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scratch [file join $root build tests tie_layout_[pid]]

source [file join $cases stepped_gate_check.tcl]

# ----------------------------------------------------------------------
# Cases, each drawn and judged once
# ----------------------------------------------------------------------
#
# Each case is a CDL file tests/cases/tie_layout_NAME.cdl. The table
# gives the lengths of poly A (XMP and XMNH) and poly B (XMN and XMPH),
# the widths of XMP and XMN, and the width in sites. Both holders are
# 0.42 um wide. The first case holds the schematic's first sizes.

# case             A length  B length  XMP   XMN   sites
set variants {
    p050_n050_w126   {0.5      0.5       1.26  0.42  5}
    p050_n050_w042   {0.5      0.5       0.42  0.42  5}
    p050_n070_w084   {0.5      0.7       0.84  0.54  6}
    p093_n060_w160   {0.93     0.6       1.60  0.66  6}
}

set results  [dict create]
set failures [dict create]
foreach name [dict keys $variants] {
    set cdl [file join $cases tie_layout_$name.cdl]
    if {[catch {stepped::judge $cdl [file join $scratch $name] {own}} result]} {
        dict set failures $name $result
    } else {
        dict set results $name $result
    }
}

# One figure of a judged case, or the reason it has none
proc result {name key} {
    if {[dict exists $::failures $name]} {
        error "case $name was not judged: [dict get $::failures $name]"
    }
    return [dict get $::results $name $key]
}

# Sizes that a case's file holds, in the order of the table
proc sizes {name} {
    set read [dev::read_cdl [file join $::cases tie_layout_$name.cdl] caloxa__conb_1]
    set found [list [dict get $read XMP l] [dict get $read XMN l]]
    foreach device {XMP XMN} {
        lappend found [format %.2f [dict get $read $device w]]
    }
    return $found
}

# Label rectangles of the drawn .mag of a case, by name, in um
proc labels {name} {
    return [stepped::labels [file join $::scratch $name caloxa__conb_1.mag]]
}

# Centres of the mcons that fit a box, each on an li1 track in x and a
# met1 track in y
proc mcons {x1 y1 x2 y2} {
    set half [expr {0.17 / 2.0}]
    set found {}
    for {set x 0.24} {$x < $x2} {set x [expr {$x + 0.48}]} {
        if {$x - $half < $x1 - 1e-6 || $x + $half > $x2 + 1e-6} {
            continue
        }
        for {set y 0.185} {$y < $y2} {set y [expr {$y + 0.37}]} {
            if {$y - $half >= $y1 - 1e-6 && $y + $half <= $y2 + 1e-6} {
                lappend found [format "%.2f %.3f" $x $y]
            }
        }
    }
    return $found
}

# ----------------------------------------------------------------------
# Case files and width
# ----------------------------------------------------------------------

test tie-layout-files {the case files hold the sizes of the table} -body {
    set misses {}
    dict for {name size} $variants {
        if {[sizes $name] ne [lrange $size 0 3]} {
            lappend misses "$name holds [sizes $name]"
        }
    }
    set misses
} -result {}

test tie-layout-width {each case is as wide as the table and template::tie_sites} -body {
    set misses {}
    dict for {name size} $variants {
        lassign $size first second wp wn sites
        set want [template::tie_sites $first $second [expr {$wp != 0.42 || $wn != 0.42}]]
        if {[result $name sites] != $sites || $want != $sites} {
            lappend misses "$name is [result $name sites] sites, template::tie_sites $want"
        }
    }
    set misses
} -result {}

# The cell holds 2.27 um of diffusion and margins at lengths of 0.5 um,
# 2.32 um with the stepped column. Four sites, 1.92 um, hold lengths of
# 0.325 um without a step and 0.30 um with one.

test tie-layout-sites-limits {lengths at four sites and just past} -body {
    list [template::tie_sites 0.325 0.325 0] [template::tie_sites 0.325 0.33 0] \
        [template::tie_sites 0.3 0.3 1] [template::tie_sites 0.3 0.305 1] \
        [template::tie_sites 0.5 0.5 0] [template::tie_sites 0.5 0.5 1]
} -result {4 5 4 5 5 5}

test tie-layout-sites-order {the two lengths add in either order} -body {
    list [template::tie_sites 0.5 1.0 1] [template::tie_sites 1.0 0.5 1]
} -result {6 6}

# ----------------------------------------------------------------------
# Rules and extraction
# ----------------------------------------------------------------------
#
# Magic judges the cell between two tap_1 cells, as in a row.

foreach name [dict keys $variants] {
    set label [string map {_ -} $name]
    test tie-layout-$label-magic "$name passes Magic's full rules in a row" -body {
        result $name magic_row
    } -result {}
    test tie-layout-$label-own "$name passes the own thick-oxide deck" -body {
        result $name own
    } -result {}
    test tie-layout-$label-netlist "$name extracts to the transistors of its file" -body {
        expr {[result $name netlist] eq [result $name expected]}
    } -result 1
}

test tie-layout-first-netlist {the first sizes, each gate held by the other type's diode} -body {
    result p050_n050_w126 netlist
} -result {{VPWR VGND VPB VNB HI LO} {{nfet hold_high {LO VGND} VNB 0.420 0.500} {nfet hold_low {VGND hold_low} VNB 0.420 0.500} {pfet hold_high {VPWR hold_high} VPB 0.420 0.500} {pfet hold_low {HI VPWR} VPB 1.260 0.500}}}

# ----------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------
#
# HI and LO are li1, clear of the rails' li1 (0.24 um from each edge),
# and each admits an mcon on an li1 track and a met1 track.

test tie-layout-pins {HI and LO admit an on-track mcon clear of the rails} -body {
    set misses {}
    foreach name [dict keys $variants] {
        set found [labels $name]
        foreach pin {HI LO} {
            lassign [dict get $found $pin] layer x1 y1 x2 y2
            if {$layer ne "locali" || $y1 < 0.24 + 0.17 - 1e-6 || $y2 > 4.07 - 0.24 - 0.17 + 1e-6
                    || [llength [mcons $x1 $y1 $x2 $y2]] == 0} {
                lappend misses "$name $pin on $layer $x1 $y1 $x2 $y2"
            }
        }
    }
    set misses
} -result {}

test tie-layout-first-pins {on-track mcons of the first sizes' pins} -body {
    set found [labels p050_n050_w126]
    list [mcons {*}[lrange [dict get $found HI] 1 end]] [mcons {*}[lrange [dict get $found LO] 1 end]]
} -result {{{0.24 1.665} {0.24 2.035} {0.24 2.405} {0.24 2.775} {0.24 3.145} {0.24 3.515}} {{2.16 0.925} {2.16 1.295} {2.16 1.665} {2.16 2.035} {2.16 2.405}}}

test tie-layout-mcons-edges {a box one grid unit short of an mcon holds none} -body {
    list [mcons 0.155 1.58 0.325 1.75] [mcons 0.16 1.58 0.325 1.75] [mcons 0.155 1.58 0.325 1.745]
} -result {{{0.24 1.665}} {} {}}

# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------

test tie-layout-holder-length {a holder longer than the output whose poly it shares is refused} -body {
    stepped::draw [file join $cases tie_layout_holder_length.cdl] [file join $scratch holder_length]
} -returnCodes error -match glob -result {*XMNH shares the gate poly of XMP, so its length must be 0.5, not 0.6*}

test tie-layout-fingers {an output of two fingers is refused} -body {
    stepped::draw [file join $cases tie_layout_fingers.cdl] [file join $scratch fingers]
} -returnCodes error -match glob -result {*XMP must be one finger, not 2*}

test tie-layout-no-holder {a netlist without XMPH is refused} -body {
    stepped::draw [file join $cases tie_layout_no_holder.cdl] [file join $scratch no_holder]
} -returnCodes error -match glob -result {*the netlist has no XMPH*}

test tie-layout-too-wide {an N device wider than the N band is refused} -body {
    stepped::draw [file join $cases tie_layout_too_wide.cdl] [file join $scratch too_wide]
} -returnCodes error -match glob -result {*N width 0.7 of XMN exceeds the row template*}

set failed [expr {$tcltest::numTests(Failed) > 0}]
if {!$failed} {
    file delete -force $scratch
}
cleanupTests
