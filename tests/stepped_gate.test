# ----------------------------------------------------------------------
# stepped_gate.test   Inverters whose N and P lengths differ
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scratch [file join $root build tests stepped_gate_[pid]]

source [file join $cases stepped_gate_check.tcl]

# ----------------------------------------------------------------------
# Cases, each drawn and judged once
# ----------------------------------------------------------------------
#
# Each case is a CDL file tests/cases/stepped_gate_NAME.cdl. The table
# below gives the sizes that each file holds, in um.

# case             N length  P length  fingers  N finger  P finger
set variants {
    n090_p060_nf1    {0.9      0.6       1        0.42      1.60}
    n060_p090_nf1    {0.6      0.9       1        0.42      0.90}
    n100_p050_nf2    {1.0      0.5       2        0.42      1.60}
    n060_p090_nf2    {0.6      0.9       2        0.42      0.90}
}

set results  [dict create]
set failures [dict create]
foreach name [dict keys $variants] {
    set cdl [file join $cases stepped_gate_$name.cdl]
    if {[catch {stepped::judge $cdl [file join $scratch $name]} result]} {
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

# Sizes that a case's file holds, as the table gives them
proc sizes {name} {
    set found {}
    dict for {device size} [dev::read_cdl [file join $::cases stepped_gate_$name.cdl] caloxa__inv_1] {
        set fingers [dict get $size nf]
        lappend found $device [dict get $size l] $fingers \
            [format %.2f [expr {[dict get $size w] / $fingers}]]
    }
    return $found
}

# ----------------------------------------------------------------------
# Case files
# ----------------------------------------------------------------------

test stepped-gate-files {the case files hold the sizes of the table} -body {
    set misses {}
    dict for {name size} $variants {
        lassign $size nlength plength fingers nfinger pfinger
        set want [list XMN $nlength $fingers $nfinger XMP $plength $fingers $pfinger]
        set have [sizes $name]
        if {$have ne $want} {
            lappend misses "$name holds $have"
        }
    }
    set misses
} -result {}

# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------
#
# Each result gives the width in sites, the N and P gate spans left to
# right and the centre of the gate contact.

test stepped-gate-n090-p060-nf1-geometry {a longer N gate steps down to the P gate at the contact} -body {
    list [result n090_p060_nf1 sites] [result n090_p060_nf1 gates]
} -result {4 {n {{0.495 1.395}} p {{0.495 1.095}} contact {0.795 1.635}}}

test stepped-gate-n060-p090-nf1-geometry {a shorter N gate steps up to the P gate at the contact} -body {
    list [result n060_p090_nf1 sites] [result n060_p090_nf1 gates]
} -result {4 {n {{0.495 1.095}} p {{0.495 1.395}} contact {0.795 1.635}}}

test stepped-gate-n100-p050-nf2-geometry {the N and P parts of the second gate meet only through the bar} -body {
    list [result n100_p050_nf2 sites] [result n100_p050_nf2 gates]
} -result {7 {n {{0.495 1.495} {1.775 2.775}} p {{0.495 0.995} {1.275 1.775}} contact {0.745 1.635}}}

test stepped-gate-n060-p090-nf2-geometry {the second gates of N and P are 0.3 um apart} -body {
    list [result n060_p090_nf2 sites] [result n060_p090_nf2 gates]
} -result {7 {n {{0.495 1.095} {1.375 1.975}} p {{0.495 1.395} {1.675 2.575}} contact {0.795 1.635}}}

test stepped-gate-width {the width in sites follows the longer length} -body {
    set misses {}
    dict for {name size} $variants {
        lassign $size nlength plength fingers
        set want [template::sites_for [expr {max($nlength, $plength)}] $fingers]
        if {[result $name sites] != $want} {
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
# cell alone lacks the nwell and taps that its neighbours supply. Both
# KLayout decks judge the cell alone.

foreach name [dict keys $variants] {
    set label [string map {_ -} $name]
    test stepped-gate-$label-magic "$name passes Magic's full rules in a row" -body {
        result $name magic_row
    } -result {}
    test stepped-gate-$label-own "$name passes the own thick-oxide deck" -body {
        result $name own
    } -result {}
    test stepped-gate-$label-kit "$name passes the kit deck" -body {
        result $name kit
    } -result {}
}

# ----------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------
#
# Each result gives the ports, then per transistor its kind, gate,
# diffusion nodes, bulk, W and L.

test stepped-gate-n090-p060-nf1-netlist {one finger of each kind with its own length} -body {
    result n090_p060_nf1 netlist
} -result {{VPWR VGND VPB VNB A Y} {{nfet A {VGND Y} VNB 0.420 0.900} {pfet A {VPWR Y} VPB 1.600 0.600}}}

test stepped-gate-n060-p090-nf1-netlist {one finger of each kind with its own length} -body {
    result n060_p090_nf1 netlist
} -result {{VPWR VGND VPB VNB A Y} {{nfet A {VGND Y} VNB 0.420 0.600} {pfet A {VPWR Y} VPB 0.900 0.900}}}

test stepped-gate-n100-p050-nf2-netlist {two fingers of each kind on one gate net} -body {
    result n100_p050_nf2 netlist
} -result {{VPWR VGND VPB VNB A Y} {{nfet A {VGND Y} VNB 0.420 1.000} {nfet A {VGND Y} VNB 0.420 1.000} {pfet A {VPWR Y} VPB 1.600 0.500} {pfet A {VPWR Y} VPB 1.600 0.500}}}

test stepped-gate-n060-p090-nf2-netlist {two fingers of each kind on one gate net} -body {
    result n060_p090_nf2 netlist
} -result {{VPWR VGND VPB VNB A Y} {{nfet A {VGND Y} VNB 0.420 0.600} {nfet A {VGND Y} VNB 0.420 0.600} {pfet A {VPWR Y} VPB 0.900 0.900} {pfet A {VPWR Y} VPB 0.900 0.900}}}

test stepped-gate-netlist-sizes {every netlist holds the transistors of its case file} -body {
    set misses {}
    foreach name [dict keys $variants] {
        if {[result $name netlist] ne [result $name expected]} {
            lappend misses $name
        }
    }
    set misses
} -result {}

# ----------------------------------------------------------------------
# Refusal
# ----------------------------------------------------------------------

test stepped-gate-fingers {N and P with different finger counts are refused} -body {
    stepped::draw [file join $cases stepped_gate_fingers.cdl] [file join $scratch fingers]
} -returnCodes error -match glob -result {*N and P of one stage need one finger count*}

set failed [expr {$tcltest::numTests(Failed) > 0}]
if {!$failed} {
    file delete -force $scratch
}
cleanupTests
