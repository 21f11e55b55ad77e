# ----------------------------------------------------------------------
# ring_trial.tcl   Trial guard ring between neighbours on the template
# ----------------------------------------------------------------------
#
# Runs in three phases, chosen by CALOXA_PHASE: draw and check run in
# Magic, report in tclsh after the kit's KLayout deck has judged the
# rows that check wrote. The phase library only defines the procedures.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root layout template.tcl]

namespace eval trial {
    variable output   [file join $::root build ring_trial]
    variable document [file join $::root doc ring_trial.rst]
    variable sites    8

    # A guard ring side needs 0.17 um for one licon (enclosure study).
    # A P tap keeps 0.76 um from any MV diffusion in the nwell (rule
    # diff/tap.20 with diff/tap.17 and .19), which includes a
    # neighbour's P band, so the P sides stop that far below it.
    # An implant over a ring side reaches 0.13 um past it, so that the
    # other implant keeps the 0.13 um of rules nsd.7 and psd.7. The N sides
    # start high enough that the PSDM left at the cell edge between the
    # well edge and their NSDM is 0.38 um tall (psdm.1).
    variable side           0.17
    variable implant        0.13
    variable p_side_top     [expr {$template::pdiff_bottom - 0.76}]
    variable n_side_bottom  [expr {$template::nwell_bottom + 0.38 + $implant}]

    # variant       N diffusion  HVNTM over  band licons       P sides
    #               start        the sides   on the site grid
    variable variants {
        near_over       0.68     1           1                 1
        near_broken     0.68     0           1                 1
        spaced_broken   0.885    0           1                 1
        spaced_over     0.885    1           1                 1
        spaced_packed   0.885    1           0                 1
        n_ring          0.58     1           1                 0
    }
}

# ----------------------------------------------------------------------
# Draw
# ----------------------------------------------------------------------

# A tap band along a rail, with one licon a site on the site grid. The
# bands of two flipped rows overlap, and licons off that grid would
# partially overlap the other row's, which Magic refuses between cells.
proc trial::band {tap contact x1 x2 y1 y2} {
    dev::rect $tap $x1 $y1 $x2 $y2
    set half [expr {$template::licon / 2.0}]
    set middle [expr {($y1 + $y2) / 2.0}]
    for {set x $template::rail_mcon_x} {$x < $x2} {set x [expr {$x + $template::site_width}]} {
        if {$x - $half - 0.06 < $x1 || $x + $half + 0.06 > $x2} {
            continue
        }
        dev::rect $contact [expr {$x - $half}] [expr {$middle - $half}] \
            [expr {$x + $half}] [expr {$middle + $half}]
    }
}

proc trial::draw {variant start continuous gridded p_sides} {
    variable sites
    variable side
    variable p_side_top
    variable n_side_bottom
    variable output

    load ring_$variant -silent
    set dev::hints {}
    set width [dev::frame $sites]
    dev::well_ports $width
    set dev::hints {}

    set inset $template::tap_inset
    set left  [list $inset [expr {$inset + $side}]]
    set right [list [expr {$width - $inset - $side}] [expr {$width - $inset}]]

    # P ring below the nwell, N ring above it, open at the well edge
    if {$gridded} {
        trial::band mvpsubdiff mvpsubdiffcont $inset [expr {$width - $inset}] \
            $template::ptap_bottom $template::ptap_top
        trial::band mvnsubdiff mvnsubdiffcont $inset [expr {$width - $inset}] \
            $template::ntap_bottom $template::ntap_top
    } else {
        dev::ring::draw p $inset $template::ptap_bottom [expr {$width - $inset}] \
            $template::ptap_top 0 ""
        dev::ring::draw n $inset $template::ntap_bottom [expr {$width - $inset}] \
            $template::ntap_top 0 "" {nwell_enclosure 0}
    }
    # ring sides, joined to the rails on li1
    foreach pair [list $left $right] {
        lassign $pair x1 x2
        if {$p_sides} {
            dev::ring::draw p $x1 $template::ptap_top $x2 $p_side_top 0 ""
            dev::rect locali $x1 0 $x2 [expr {$p_side_top - 0.12 + 0.08}]
        }
        dev::ring::draw n $x1 $n_side_bottom $x2 $template::ntap_bottom 0 "" \
            {nwell_enclosure 0}
        dev::rect locali $x1 [expr {$n_side_bottom + 0.12 - 0.08}] $x2 $template::site_height
    }

    set reach $template::tap_nwell_reach
    dev::rect nwell [expr {-$reach}] $template::nwell_bottom \
        [expr {$width + $reach}] $template::nwell_top

    # one dummy finger of each type inside the ring
    set length 0.5
    lassign [dev::stack n $start $template::ndiff_bottom [template::max_ndiff] \
        $length 1] - gates
    dev::stack p $start $template::pdiff_bottom [template::max_pdiff] $length 1
    set gate [lindex $gates 0]
    set middle [dev::gate $gate $gate $template::gate_contact_y]
    set pad [expr {$template::licon / 2.0}]
    set y $template::gate_contact_y
    dev::rect locali [expr {$middle - $pad}] [expr {$y - $pad - 0.08}] \
        [expr {$middle + $pad}] [expr {$y + $pad + 0.08}]

    # implant stripes broken at the ring sides
    set band [expr {$inset + $side + $trial::implant}]
    set height $template::site_height
    set well $template::nwell_bottom
    set split [expr {$n_side_bottom - $trial::implant}]
    dev::hint PSDM 0 [expr {-$template::psdm_low_top}] $width $template::psdm_low_top
    if {$p_sides} {
        dev::hint PSDM 0 $template::psdm_low_top $band $well
        dev::hint PSDM [expr {$width - $band}] $template::psdm_low_top $width $well
        dev::hint NSDM $band $template::psdm_low_top [expr {$width - $band}] $well
    } else {
        dev::hint NSDM 0 $template::psdm_low_top $width $well
    }
    dev::hint PSDM 0 $well $width $split
    dev::hint PSDM $band $split [expr {$width - $band}] $template::nsdm_high_bottom
    dev::hint NSDM 0 $split $band $template::nsdm_high_bottom
    dev::hint NSDM [expr {$width - $band}] $split $width $template::nsdm_high_bottom
    dev::hint NSDM 0 $template::nsdm_high_bottom $width \
        [expr {2 * $height - $template::nsdm_high_bottom}]
    dev::hint HVI 0 0 $width $height
    if {$continuous} {
        dev::hint HVNTM 0 $template::hvntm_bottom $width $template::hvntm_top
    } else {
        set edge [expr {$start - 0.185}]
        dev::hint HVNTM $edge $template::hvntm_bottom [expr {$width - $edge}] \
            $template::hvntm_top
    }

    file mkdir $output
    set path [file join $output ring_$variant.mag]
    save $path
    dev::write_hints $path
}

# ----------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------

proc trial::cell_width {cell} {
    set handle [open [trial::find $cell] r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp {^string FIXED_BBOX 0 0 (\d+) \d+} $line -> units]} {
            return [expr {$units * $template::grid}]
        }
    }
    error "$cell has no FIXED_BBOX"
}

proc trial::find {cell} {
    variable output
    foreach folder [list $output [file join $::root build mag]] {
        set path [file join $folder $cell.mag]
        if {[file exists $path]} {
            return $path
        }
    }
    error "no layout of $cell; run make all first"
}

# Three rows sharing rails: the middle one upright, the others flipped
proc trial::rows {variant} {
    variable output
    set ring ring_$variant
    set tap caloxa__tap_1
    set inv caloxa__inv_1
    set rows [list \
        [list [expr {-$template::site_height}] 1 [list $tap $inv $ring $inv $ring $ring $tap $ring $tap]] \
        [list 0                                0 [list $tap $ring $inv $inv $ring $tap $tap $ring $ring $tap]] \
        [list $template::site_height          1 [list $tap $tap $ring $ring $inv $ring $tap $inv $tap]]]
    load rows_$variant -silent
    addpath $output
    addpath [file join $::root build mag]
    set height $template::site_height
    foreach row $rows {
        lassign $row y flip cells
        set x 0.0
        foreach cell $cells {
            # a flipped row hangs below its own origin, so the origin goes
            # to the row's top edge
            set top [expr {$flip ? $y + $height : $y}]
            set at [list [format %.3fum $x] [format %.3fum $top]]
            if {$flip} {
                getcell $cell v child 0 0 parent {*}$at
            } else {
                getcell $cell child 0 0 parent {*}$at
            }
            set x [expr {$x + [trial::cell_width $cell]}]
        }
    }
    select top cell
    expand
    drc style drc(full)
    drc check
    drc catchup
    set why [drc listall why]
    set counts {}
    foreach {message boxes} $why {
        lappend counts [list [llength $boxes] $message]
    }
    set handle [open [file join $output magic_$variant.txt] w]
    foreach entry $counts {
        puts $handle [join $entry \t]
    }
    close $handle
    gds write [file join $output rows_$variant.gds]
}

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

proc trial::klayout_counts {path} {
    if {![file exists $path]} {
        error "no KLayout report $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![string match "*<report-database>*" $text]} {
        error "$path is not a KLayout report"
    }
    set counts [dict create]
    foreach {- category} [regexp -all -inline {<item>\s*<tags/>\s*<category>'?([^<']+)'?</category>} $text] {
        dict incr counts $category
    }
    return $counts
}

proc trial::magic_counts {path} {
    if {![file exists $path]} {
        error "no Magic count $path"
    }
    set counts [dict create]
    set handle [open $path r]
    foreach line [split [string trim [read $handle]] \n] {
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\d+)\t(.+)$} $line -> count message]} {
            error "$path: unparsed line: $line"
        }
        dict set counts $message $count
    }
    close $handle
    return $counts
}

proc trial::report {} {
    variable variants
    variable output
    variable document
    variable side
    variable p_side_top
    variable n_side_bottom

    set rows {}
    foreach {variant start continuous gridded p_sides} $variants {
        set magic [trial::magic_counts [file join $output magic_$variant.txt]]
        set klayout [trial::klayout_counts [file join $output klayout_$variant.xml]]
        set found {}
        dict for {message count} $magic {
            lappend found "Magic $count x $message"
        }
        dict for {category count} $klayout {
            lappend found "KLayout $count x $category"
        }
        set own [thick_oxide_rules::check_file [file join $output rows_$variant.gds] \
            [file join $output rules_$variant.lyrdb]]
        dict for {rule count} [dict get $own counts] {
            if {$count > 0} {
                lappend found "own check $count x $rule"
            }
        }
        if {[llength $found] == 0} {
            set found [list clean]
        }
        lappend rows [list $variant [expr {$p_sides ? "yes" : "no"}] $start \
            [expr {$continuous ? "over the sides" : "broken at the sides"}] \
            [expr {$gridded ? "site grid" : "packed by the ring procedure"}] $found]
    }

    set lines {}
    lappend lines "Guard ring trial on the row template"
    lappend lines "===================================="
    lappend lines ""
    lappend lines "This document is generated by studies/ring_trial.tcl and rebuilt with"
    lappend lines "``make ring-trial``."
    lappend lines ""
    lappend lines "1. Drawing"
    lappend lines "----------"
    lappend lines ""
    lappend lines "The trial cell is 8 sites wide and holds a guard ring with one dummy"
    lappend lines "MV N finger and one MV P finger inside it. A P tap band runs along the"
    lappend lines "VGND edge and an N tap band along the VPWR edge. N sides run down from"
    lappend lines "the VPWR band to [format %.3f $n_side_bottom] um, and in all variants but"
    lappend lines "one, P sides run up from the VGND band to [format %.3f $p_side_top] um,"
    lappend lines "so that the ring is open for [format %.2f [expr {$n_side_bottom - $p_side_top}]] um at the well edge. The sides are"
    lappend lines "[format %.2f $side] um wide and inset [format %.2f $template::tap_inset] um"
    lappend lines "from the cell edge, like the taps of caloxa__tap_1. The implant stripes"
    lappend lines "change type over the ring sides, reaching [format %.2f $trial::implant] um past the tap,"
    lappend lines "and keep the template's heights elsewhere. The nwell edge stays at"
    lappend lines "[format %.3f $template::nwell_bottom] um."
    lappend lines ""
    lappend lines "Each variant sits in three rows that share rails, the outer two"
    lappend lines "flipped, beside caloxa__tap_1, caloxa__inv_1 and itself. Magic"
    lappend lines "judged the rows in DRC style drc(full), the kit's KLayout deck"
    lappend lines "judged their GDS with its front-end, back-end and grid rules, and"
    lappend lines "the project's thick-oxide check, checks/thick_oxide_rules.drc, judged"
    lappend lines "the rules that neither of the others checks. A count of the own check"
    lappend lines "is a count of markers, so one corner can count twice."
    lappend lines ""
    lappend lines "2. Results"
    lappend lines "----------"
    lappend lines ""
    lappend lines "The variants differ in where the dummy N diffusion starts, measured"
    lappend lines "from the cell edge, in whether the HVNTM mask hint runs on over the"
    lappend lines "ring sides or stops 0.185 um short of the N diffusion, and in whether"
    lappend lines "the licons of the tap bands along the rails sit on the site grid or"
    lappend lines "are packed at the ring procedure's 0.34 um pitch. The table below"
    lappend lines "gives what each variant reported. Lengths are in microns."
    lappend lines ""
    lappend lines ".. list-table::"
    lappend lines "   :header-rows: 1"
    lappend lines ""
    lappend lines "   * - Variant"
    lappend lines "     - P sides"
    lappend lines "     - N diffusion from"
    lappend lines "     - HVNTM"
    lappend lines "     - Band licons"
    lappend lines "     - Reported"
    foreach row $rows {
        lassign $row variant sides start hvntm band found
        lappend lines "   * - $variant"
        lappend lines "     - $sides"
        lappend lines "     - [format %.3f $start]"
        lappend lines "     - $hvntm"
        lappend lines "     - $band"
        lappend lines "     - [join $found {; }]"
    }
    lappend lines ""
    lappend lines "3. Findings"
    lappend lines "-----------"
    lappend lines ""
    lappend lines "A P side across the N band does not fit the full-width HVNTM stripe."
    lappend lines "With the HVNTM hint over the side, HVNTM covers P tap, against the"
    lappend lines "0.185 um of rule hvntm.6a, which neither Magic nor the kit's deck checks"
    lappend lines "on thick oxide. Both therefore pass that variant, and only the own"
    lappend lines "check reports it. With the hint broken at the side, the neighbour's"
    lappend lines "stripe still ends 0.14 um from the P side, again against hvntm.6a, a"
    lappend lines "lone caloxa__tap_1 beside the ring keeps an HVNTM piece 0.48 um wide,"
    lappend lines "against the 0.7 um of hvntm.1, and an N diffusion nearer than 0.885 um"
    lappend lines "to the cell edge brings Magic's own HVNTM within 0.7 um of the"
    lappend lines "neighbour's."
    lappend lines ""
    lappend lines "Without P sides the ring is clean. The guard is then the P band along"
    lappend lines "VGND with an N ring round the P devices, and the P diffusion inside"
    lappend lines "keeps 0.27 um from the N sides."
    lappend lines ""
    lappend lines "The licons of the tap bands along the rails must sit on the site grid,"
    lappend lines "at the rail mcon positions. Bands of two flipped rows overlap, and Magic"
    lappend lines "refuses licons of two cells that overlap in part, as the packed variant"
    lappend lines "shows."
    lappend lines ""
    lappend lines "A ring round each device type does not fit either. Its P side between"
    lappend lines "the bands would have to end 0.76 um below the P band, at"
    lappend lines "[format %.3f $p_side_top] um, and keep 0.37 um from the N diffusion"
    lappend lines "beneath it across a 0.17 um side, which leaves an N band ending at"
    lappend lines "[format %.3f [expr {$p_side_top - 0.17 - 0.37}]] um. That is"
    lappend lines "[format %.3f [expr {$p_side_top - 0.17 - 0.37 - $template::ndiff_bottom}]] um"
    lappend lines "of N width, below the 0.42 um of the device model. This case was worked"
    lappend lines "out from the rules and not drawn."
    lappend lines ""
    file mkdir [file dirname $document]
    set handle [open $document w]
    puts -nonewline $handle [join $lines \n]
    close $handle
}

# ----------------------------------------------------------------------
# Phases
# ----------------------------------------------------------------------

set phase [expr {[info exists env(CALOXA_PHASE)] ? $env(CALOXA_PHASE) : ""}]
if {$phase eq "library"} {
    return
}
if {$phase eq "report"} {
    source [file join $root checks thick_oxide_rules.tcl]
    if {[catch {trial::report} message]} {
        puts stderr "ring_trial.tcl: $message"
        exit 1
    }
    exit 0
}

source [file join $root layout devices.tcl]
if {[catch {
    snap internal
    drc off
    foreach {variant start continuous gridded p_sides} $trial::variants {
        if {$phase eq "draw"} {
            trial::draw $variant $start $continuous $gridded $p_sides
        } elseif {$phase eq "check"} {
            trial::rows $variant
        } else {
            error "CALOXA_PHASE must be draw, check or report"
        }
    }
} message]} {
    puts stderr "ring_trial.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
