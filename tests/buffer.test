# ----------------------------------------------------------------------
# buffer.test   Two-stage buffers drawn at several sizes
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scratch [file join $root build tests buffer_[pid]]

source [file join $cases stepped_gate_check.tcl]
source [file join $root layout buffer.tcl]

# ----------------------------------------------------------------------
# Cases, each drawn and judged once
# ----------------------------------------------------------------------
#
# Each case is a CDL file tests/cases/buffer_NAME.cdl. The table below
# gives the cell it draws, its lengths and, for the first and second
# stage, the finger counts and finger widths, in um, and its width in
# sites. The last case keeps the first sizes of clkbuf_4, whose strips
# step in height at the shared column.

# case             cell       N length  P length  fingers  N finger     P finger     sites
set variants {
    n050_p080_f1_f1  {buf_2     0.5       0.8       {1 1}    {0.42 0.42}  {1.60 1.60}  6}
    n090_p050_f2_f2  {clkbuf_4  0.9       0.5       {2 2}    {0.66 0.66}  {1.60 1.60}  12}
    n073_p050_f1_f4  {clkbuf_4  0.73      0.5       {1 4}    {0.66 0.66}  {1.60 1.60}  12}
    n070_p070_f1_f3  {clkbuf_4  0.7       0.7       {1 3}    {0.42 0.66}  {0.84 1.32}  10}
}

# Magic's full rules and the own thick-oxide deck judge each case. The
# kit deck, which takes longer, judges the committed cells in signoff.
set results  [dict create]
set failures [dict create]
foreach name [dict keys $variants] {
    set cdl [file join $cases buffer_$name.cdl]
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

# Cell, lengths, finger counts and finger widths that a case's file
# holds, in the order of the table. Fingers are nf times m, each nf-th
# of W wide.
proc sizes {name} {
    set cdl   [file join $::cases buffer_$name.cdl]
    set cell  [lindex [stepped::subckt $cdl] 0]
    set read  [dev::read_cdl $cdl $cell]
    set found [dict create]
    foreach device {XMN1 XMN2 XMP1 XMP2} {
        set size [dict get $read $device]
        set band [string index $device 2]
        dict lappend found fingers$band [expr {[dict get $size nf] * [dict get $size m]}]
        dict lappend found width$band \
            [format %.2f [expr {[dict get $size w] / [dict get $size nf]}]]
    }
    if {[dict get $found fingersN] ne [dict get $found fingersP]} {
        error "$name gives N fingers [dict get $found fingersN] and P fingers [dict get $found fingersP]"
    }
    return [list [string map {caloxa__ ""} $cell] \
        [dict get $read XMN1 l] [dict get $read XMP1 l] [dict get $found fingersN] \
        [dict get $found widthN] [dict get $found widthP]]
}

# Rectangles of the drawn .mag of a case, in um
proc drawn {name} {
    set cell caloxa__[lindex [dict get $::variants $name] 0]
    return [stepped::rects [file join $::scratch $name $cell.mag]]
}

# Label rectangles of the drawn .mag of a case, by name, in um
proc labels {name} {
    set cell caloxa__[lindex [dict get $::variants $name] 0]
    return [stepped::labels [file join $::scratch $name $cell.mag]]
}

# ----------------------------------------------------------------------
# Case files
# ----------------------------------------------------------------------

test buffer-files {the case files hold the sizes of the table} -body {
    set misses {}
    dict for {name size} $variants {
        set have [sizes $name]
        if {$have ne [lrange $size 0 5]} {
            lappend misses "$name holds $have"
        }
    }
    set misses
} -result {}

# ----------------------------------------------------------------------
# Pad band
# ----------------------------------------------------------------------
#
# The rows follow from the widest fingers of the template: the second
# stage's contact 0.19 um above the N band, the pin row centred on the
# met1 track at 1.665 um, the highest that keeps the input contact at
# least 0.235 um below the P band, the route 0.17 um below the pin row,
# and the N sources under the route 0.17 um below it.

test buffer-rows {rows of the pad band} -body {
    set rows [buffer::rows]
    lmap key {stage_y input_y pin route source_top} {
        lmap value [dict get $rows $key] {format %.3f $value}
    }
} -result {1.510 1.665 {1.580 1.750} {1.240 1.410} 0.990}

test buffer-pin-track {the pin row takes the met1 track at or just below its highest centre} -body {
    lmap y {1.665 1.675 1.664 1.295} {format %.3f [template::met1_below $y]}
} -result {1.665 1.665 1.295 1.295}

test buffer-contacts {each case has its two gate contacts on the rows} -body {
    set misses {}
    foreach name [dict keys $variants] {
        set rows [lmap rect [dict get [drawn $name] polycont] {
            format %.3f [expr {([lindex $rect 1] + [lindex $rect 3]) / 2.0}]
        }]
        if {[lsort $rows] ne {1.510 1.665}} {
            lappend misses "$name has contacts at $rows"
        }
    }
    set misses
} -result {}

test buffer-pins {A and X lie on li1 in the pin row, each over a track} -body {
    set misses {}
    set half   [expr {$template::mcon_size / 2.0}]
    set pitch  $template::site_width
    set offset [expr {$pitch / 2.0}]
    foreach name [dict keys $variants] {
        set found [labels $name]
        foreach pin {A X} {
            lassign [dict get $found $pin] layer x1 y1 x2 y2
            set track [expr {ceil(($x1 + $half - $offset) / $pitch - 1e-9) * $pitch + $offset}]
            if {$layer ne "locali" || [list $y1 $y2] ne {1.580 1.750}
                    || $track + $half > $x2 + 1e-9} {
                lappend misses "$name $pin on $layer $x1 $y1 $x2 $y2"
            }
        }
    }
    set misses
} -result {}

test buffer-width {the width in sites follows the lengths, all fingers and the steps} -body {
    set misses {}
    dict for {name size} $variants {
        lassign $size - nlength plength fingers nwidths pwidths sites
        set want [template::buffer_sites $nlength $plength {*}$fingers \
                      [expr {[lindex $nwidths 0] != [lindex $nwidths 1]}] \
                      [expr {[lindex $pwidths 0] != [lindex $pwidths 1]}]]
        if {[result $name sites] != $want || $sites != $want} {
            lappend misses "$name is [result $name sites] sites, not $want"
        }
    }
    set misses
} -result {}

# ----------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------
#
# Magic judges the cell between two tap_1 cells, as in a row, since the
# cell alone lacks the nwell and taps that its neighbours supply.

foreach name [dict keys $variants] {
    set label [string map {_ -} $name]
    test buffer-$label-magic "$name passes Magic's full rules in a row" -body {
        result $name magic_row
    } -result {}
    test buffer-$label-own "$name passes the own thick-oxide deck" -body {
        result $name own
    } -result {}
}

# ----------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------
#
# Each result gives the ports, then per transistor its kind, gate,
# diffusion nodes, bulk, W and L.

test buffer-n050-p080-f1-f1-netlist {one finger a stage, joined through the node middle} -body {
    result n050_p080_f1_f1 netlist
} -result {{VPWR VGND VPB VNB A X} {{nfet A {VGND middle} VNB 0.420 0.500} {nfet middle {VGND X} VNB 0.420 0.500} {pfet A {VPWR middle} VPB 1.600 0.800} {pfet middle {VPWR X} VPB 1.600 0.800}}}

test buffer-netlist-sizes {every netlist holds the transistors of its case file} -body {
    set misses {}
    foreach name [dict keys $variants] {
        if {[result $name netlist] ne [result $name expected]} {
            lappend misses $name
        }
    }
    set misses
} -result {}

# ----------------------------------------------------------------------
# Stepped width and refusals
# ----------------------------------------------------------------------
#
# A strip that steps in height takes 0.33 um at the shared column, where
# an inner contact takes 0.28. The first sizes of buf_2 leave 0.01 um to
# spare in 6 sites without a step, so with it the cell takes 7 sites.

test buffer-stepped-width {a step that 6 sites leave no room for takes one site more} -body {
    set mag [stepped::draw [file join $cases buffer_stepped.cdl] [file join $scratch stepped]]
    set handle [open $mag r]
    set text [read $handle]
    close $handle
    regexp -line {^string FIXED_BBOX 0 0 (\d+) (\d+)$} $text -> width height
    list [expr {$width * $template::grid / $template::site_width}] \
        [template::sites_for 0.8 2] [template::buffer_sites 0.8 0.6 1 1 1 1] \
        [template::buffer_ends 0.8 0.6 1 1 1 1]
} -result {7.0 6 7 {2.69 2.49}}

test buffer-fingers {N and P with different finger counts in a stage are refused} -body {
    stepped::draw [file join $cases buffer_fingers.cdl] [file join $scratch fingers]
} -returnCodes error -match glob -result {*N and P of one stage need one finger count*}

set failed [expr {$tcltest::numTests(Failed) > 0}]
if {!$failed} {
    file delete -force $scratch
}
cleanupTests
