# ----------------------------------------------------------------------
# enclosure_study.tcl   Magic DRC study of the ring procedure's values
# ----------------------------------------------------------------------

# Magic carries on after an error at the top level and exits 0, so every
# step that can fail runs under catch and ends in an explicit exit.
if {[catch {source [file join [file dirname [info script]] .. layout devices.tcl]} message]} {
    puts stderr "enclosure_study.tcl: $message"
    exit 1
}

namespace eval study {
    variable root      [file normalize [file join [file dirname [info script]] ..]]
    variable output    [file join $root build enclosure_study]
    variable document  [file join $root doc enclosure_study.rst]

    # search step and reach above the reference, ring and diffusion sizes
    variable step      0.005
    variable ceiling   0.50
    variable outer     2.00
    variable diffusion 0.55
    variable control   {0.10 0.41}

    # value              reference  document                                                       parameter
    variable references {
        licon_enclosure    0.06     {Mabrains rectangular shielding generator for SkyWater 130 nm}  Diffusion_Encloses_Licon
        sdm_enclosure      0.125    {Source code for sky130.pcells.bjts}                            sdm_enclosure
        li_enclosure       0.08     {Source code for sky130.pcells.bjts}                            li_enclosure
        nwell_enclosure    0.18     {Source code for sky130.pcells.bjts}                            nwell_enclosure
        ring_width         0.40     {Source code for sky130.pcells.bjts}                            base_ring_width
        diffusion_spacing  0.27     {Source code for sky130.pcells.bjts}                            np_spacing
    }

    # id          rule           value              kind  trial     floor  description
    variable rules {
        licon_p     licon.7        licon_enclosure    p     tap       0      {P tap enclosure of licon in one direction}
        licon_n     licon.7        licon_enclosure    n     tap       0      {N tap enclosure of licon in one direction}
        implant_p   psd.5b         sdm_enclosure      p     tap       0      {PSDM enclosure of P tap}
        implant_n   nsd.5b         sdm_enclosure      n     tap       0      {NSDM enclosure of N tap}
        li_p        li.5           li_enclosure       p     tap       0      {li1 enclosure of licon on a P tap}
        li_n        li.5           li_enclosure       n     tap       0      {li1 enclosure of licon on an N tap}
        nwell_n     diff/tap.19    nwell_enclosure    n     ring      0      {nwell enclosure of an N ring}
        width_p     licon.1        ring_width         p     ring      0.005  {P ring width}
        width_n     licon.1        ring_width         n     ring      0.005  {N ring width}
        spacing_p   diff/tap.15b   diffusion_spacing  p     enclosed  0.005  {P ring to enclosed MV N diffusion}
        spacing_n   diff/tap.3     diffusion_spacing  n     enclosed  0.005  {N ring to enclosed MV P diffusion}
    }

    variable records {}
}

# ----------------------------------------------------------------------
# Trial drawings
# ----------------------------------------------------------------------

# The tap of caloxa__tap_1, alone at the origin
proc study::tap {kind options} {
    set width  [expr {$template::site_width - 2 * $template::tap_inset}]
    set height [expr {$template::ptap_top - $template::ptap_bottom}]
    dev::ring::draw $kind 0 0 $width $height 0 "" $options
}

proc study::ring {kind width options} {
    variable outer
    dev::ring::draw $kind 0 0 $outer $outer $width "" $options
}

# A ring round a contacted MV diffusion of the other type
proc study::enclosed {kind spacing} {
    variable diffusion
    set width $dev::ring::width
    set side  [expr {$diffusion + 2 * ($spacing + $width)}]
    dev::ring::draw $kind 0 0 $side $side $width ""

    if {$kind eq "p"} {
        lassign {mvndiff mvndc} diff cont
    } else {
        lassign {mvpdiff mvpdc} diff cont
    }
    set low  [expr {$width + $spacing}]
    set high [expr {$low + $diffusion}]
    dev::rect $diff $low $low $high $high
    set licon $template::licon
    set li    [dict get $dev::ring::defaults li_enclosure]
    set cut1  [expr {$low + ($diffusion - $licon) / 2.0}]
    set cut2  [expr {$cut1 + $licon}]
    dev::rect $cont $cut1 $cut1 $cut2 $cut2
    dev::rect locali [expr {$cut1 - $li}] [expr {$cut1 - $li}] \
        [expr {$cut2 + $li}] [expr {$cut2 + $li}]
}

proc study::draw {rule value} {
    set kind  [dict get $rule kind]
    set name  [dict get $rule value_name]
    switch -- [dict get $rule trial] {
        tap {
            study::tap $kind [list $name $value]
        }
        ring {
            if {$name eq "ring_width"} {
                study::ring $kind $value {}
            } else {
                study::ring $kind $dev::ring::width [list $name $value]
            }
        }
        enclosed {
            study::enclosed $kind $value
        }
        control {
            dev::rect mvpsubdiff 0 0 {*}$study::control
        }
        default {
            error "unknown trial [dict get $rule trial]"
        }
    }
}

# Default of the ring procedure for a value
proc study::used {rule} {
    set name [dict get $rule value_name]
    switch -- $name {
        ring_width        { return $dev::ring::width }
        diffusion_spacing { return [dict get $dev::ring::diffusion_spacing [dict get $rule kind]] }
        default           { return [dict get $dev::ring::defaults $name] }
    }
}

# ----------------------------------------------------------------------
# One trial
# ----------------------------------------------------------------------

proc study::microns {units} {
    return [expr {$units * $template::grid}]
}

# Bounding box, in internal units, of every feedback area of a CIF layer
proc study::generated {layer} {
    box -10um -10um 10um 10um
    cif see $layer
    set count [feedback count]
    if {$count == 0} {
        error "Magic wrote no $layer"
    }
    set bounds {}
    for {set index 1} {$index <= $count} {incr index} {
        feedback find $index
        lassign [box values] x1 y1 x2 y2
        if {$bounds eq ""} {
            set bounds [list $x1 $y1 $x2 $y2]
        } else {
            lassign $bounds bx1 by1 bx2 by2
            set bounds [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] \
                             [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
        }
    }
    feedback clear
    return $bounds
}

# Draw, save, read back and judge one trial, and return its record
proc study::trial {rule value} {
    variable output
    variable records

    set id   [dict get $rule id]
    set cell [format "%s_%03d" $id [expr {round($value * 1000)}]]
    set record [dict create id $id value $value cell $cell status clean \
        count 0 rules {} message {} reach {}]

    load $cell
    set dev::hints {}
    if {[catch {study::draw $rule $value} message]} {
        dict set record status refused
        dict set record message $message
        lappend records $record
        return $record
    }

    # HVI over the whole trial, as over every cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    dev::hint HVI [study::microns $x1] [study::microns $y1] \
        [study::microns $x2] [study::microns $y2]

    # Magic sees mask hints only in a .mag read from disk
    save $cell
    dev::write_hints [file join $output $cell.mag]
    flush $cell
    if {[property MASKHINTS_HVI] eq ""} {
        error "$cell: mask hints were not read back"
    }

    # full DRC over the trial and a margin round it
    box [format %.3fum [expr {[study::microns $x1] - 1}]] \
        [format %.3fum [expr {[study::microns $y1] - 1}]] \
        [format %.3fum [expr {[study::microns $x2] + 1}]] \
        [format %.3fum [expr {[study::microns $y2] + 1}]]
    drc check
    drc catchup
    set count [drc list count total]
    set why   [drc listall why]
    if {![string is integer -strict $count] || $count < 0} {
        error "$cell: DRC count \"$count\" cannot be read"
    }
    if {[llength $why] % 2 != 0 || ($count == 0) != ([llength $why] == 0)} {
        error "$cell: DRC count $count disagrees with the listed errors"
    }
    set names {}
    foreach {text areas} $why {
        if {![regexp {\(([^()]+)\)\s*$} $text -> name]} {
            set name $text
        }
        if {$name ni $names} {
            lappend names $name
        }
    }
    dict set record count $count
    dict set record rules $names
    if {$count > 0} {
        dict set record status errors
    }

    # reach of the implant that Magic writes, measured from the tap
    if {[dict get $rule value_name] eq "sdm_enclosure"} {
        set layer [expr {[dict get $rule kind] eq "p" ? "PSDM" : "NSDM"}]
        lassign [study::generated $layer] ix1 iy1 ix2 iy2
        lassign [study::generated TAP] tx1 ty1 tx2 ty2
        set reach [expr {min($tx1 - $ix1, $ty1 - $iy1, $ix2 - $tx2, $iy2 - $ty2)}]
        dict set record reach [study::microns $reach]
    }

    lappend records $record
    return $record
}

# ----------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------

# Start at the reference and one step below it. Walk down from a clean
# reference until Magic reports an error, the procedure refuses or the
# floor is reached. Walk up from a failing reference until clean.
proc study::search {rule} {
    variable references
    variable step
    variable ceiling

    set id        [dict get $rule id]
    set reference [lindex [dict get $references [dict get $rule value_name]] 0]
    set unit      [expr {round($step / $template::grid)}]
    set start     [expr {round($reference / $template::grid)}]
    set floor     [expr {round([dict get $rule floor] / $template::grid)}]
    set top       [expr {$start + round($ceiling / $template::grid)}]

    set tried [dict create]
    foreach units [list $start [expr {$start - $unit}]] {
        if {$units >= $floor} {
            dict set tried $units [study::trial $rule [study::microns $units]]
        }
    }

    set smallest {}
    set stop     {}
    if {[dict get $tried $start status] eq "clean"} {
        set smallest $start
        for {set units [expr {$start - $unit}]} {$units >= $floor} {incr units -$unit} {
            if {![dict exists $tried $units]} {
                dict set tried $units [study::trial $rule [study::microns $units]]
            }
            if {[dict get $tried $units status] ne "clean"} {
                set stop $units
                break
            }
            set smallest $units
        }
    } else {
        for {set units [expr {$start + $unit}]} {$units <= $top} {incr units $unit} {
            dict set tried $units [study::trial $rule [study::microns $units]]
            set status [dict get $tried $units status]
            if {$status eq "refused"} {
                set last [dict get $tried [expr {$units - $unit}]]
                error "$id: no clean value before the procedure refuses\
                    [study::microns $units] um ([dict get $tried $units message]).\
                    The last trial reported [join [dict get $last rules] {, }]."
            }
            if {$status eq "clean"} {
                set smallest $units
                set stop [expr {$units - $unit}]
                break
            }
        }
        if {$smallest eq ""} {
            error "$id: no clean value up to [study::microns $top] um"
        }
    }

    set used [expr {round([study::used $rule] / $template::grid)}]
    if {![dict exists $tried $used]} {
        dict set tried $used [study::trial $rule [study::microns $used]]
    }
    if {[dict get $tried $used status] ne "clean"} {
        error "$id: the procedure's value [study::microns $used] um is not clean"
    }

    return [dict create rule $rule reference $start smallest $smallest \
        used $used stop $stop tried $tried]
}

# ----------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------

proc study::length {units} {
    return [format %.3f [study::microns $units]]
}

# What Magic reported, in one or two sentences
proc study::finding {result} {
    dict with result {}
    set name [dict get $rule value_name]
    set first [dict get $tried $reference]
    set text {}

    if {[dict get $first status] eq "clean"} {
        if {$smallest == $reference} {
            append text "Clean at [study::length $reference]."
        } elseif {$stop eq ""} {
            append text "Clean from [study::length $reference] down to\
                [study::length $smallest], the floor of the search."
        } else {
            append text "Clean from [study::length $reference] down to\
                [study::length $smallest]."
        }
        if {$stop ne ""} {
            set last [dict get $tried $stop]
            if {[dict get $last status] eq "refused"} {
                append text " At [study::length $stop] the procedure refuses\
                    to draw, because [dict get $last message]."
            } else {
                append text " At [study::length $stop] Magic reports\
                    [dict get $last count] errors of [join [dict get $last rules] {, }]."
            }
        }
    } else {
        append text "At [study::length $reference] Magic reports\
            [dict get $first count] errors of [join [dict get $first rules] {, }]."
        if {$stop != $reference} {
            set last [dict get $tried $stop]
            append text " At [study::length $stop] it still reports\
                [dict get $last count] errors of [join [dict get $last rules] {, }]."
        }
        append text " Clean from [study::length $smallest]."
    }

    if {$name eq "sdm_enclosure"} {
        set reaches {}
        dict for {units record} $tried {
            if {[dict get $record reach] ne ""} {
                lappend reaches [format %.3f [dict get $record reach]]
            }
        }
        set reaches [lsort -unique -real $reaches]
        set layer [expr {[dict get $rule kind] eq "p" ? "PSDM" : "NSDM"}]
        append text " No Magic DRC rule reads the implant. Magic grows $layer\
            from the tap type itself and wrote it [join $reaches { to }] um\
            past the tap in every trial, whatever the hint."
    }
    return [regsub -all {\s+} $text " "]
}

# A reStructuredText simple table whose last column may run past its rule
proc study::table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set last [expr {[llength $widths] - 1}]
    lset widths $last [string length [lindex $header $last]]

    set rule {}
    foreach width $widths {
        lappend rule [string repeat = $width]
    }
    set rule [join $rule "  "]
    set lines [list $rule]
    foreach row [concat [list $header] [list {}] $rows] {
        if {$row eq ""} {
            lappend lines $rule
            continue
        }
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format "%-*s" $width $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
    }
    lappend lines $rule
    return [join $lines \n]
}

proc study::write_document {results} {
    variable document
    variable references
    variable records
    variable outer
    variable diffusion
    variable control
    variable step

    set refused 0
    foreach record $records {
        if {[dict get $record status] eq "refused"} {
            incr refused
        }
    }
    set magic_version [string trim [exec magic --version]]
    set tech_version  [lindex [tech version] 0]
    set tap_width  [format %.2f [expr {$template::site_width - 2 * $template::tap_inset}]]
    set tap_height [format %.2f [expr {$template::ptap_top - $template::ptap_bottom}]]
    set ring_width [format %.2f $dev::ring::width]
    set nwell      [format %.2f [dict get $dev::ring::defaults nwell_enclosure]]

    set trial_rows [list \
        [list tap "solid region $tap_width by $tap_height um, the tap of caloxa__tap_1" \
            "P tap alone on substrate. N tap inside the procedure's nwell, $nwell um past the tap."] \
        [list ring "ring [format %.2f $outer] um square and $ring_width um wide" \
            "P ring alone on substrate. N ring inside its own nwell."] \
        [list enclosed "ring $ring_width um wide round a contacted MV diffusion [format %.2f $diffusion] um square of the other type" \
            "P ring round N diffusion on substrate. N ring round P diffusion, both inside the N ring's nwell."]]

    set reference_rows {}
    foreach {name value title parameter} $references {
        lappend reference_rows [list $name [format %.3f $value] $parameter $title]
    }

    set result_rows {}
    set policy 1
    foreach result $results {
        dict with result {}
        set expected [expr {[dict get $tried $reference status] eq "clean" ? $reference : $smallest}]
        if {$used != $expected} {
            set policy 0
        }
        lappend result_rows [list \
            [dict get $rule description] \
            [dict get $rule rule] \
            [dict get $rule trial] \
            [study::length $reference] \
            [study::length $smallest] \
            [study::length $used] \
            [study::finding $result]]
    }

    set text "Enclosure study of the ring procedure
=====================================

This document is generated by studies/enclosure_study.tcl and rebuilt with
``make enclosure-study``.

1. Trials
---------

Each enclosure, width and spacing value of the ring procedure ``dev::ring::draw``
was drawn in trial cells of its own and judged by Magic $magic_version with the
sky130A technology $tech_version in DRC style drc(full), after ``drc check``
and ``drc catchup``. A trial is clean when Magic reports no error. A trial
changes one value and keeps every other value at the procedure's default.

Each trial cell holds nothing but the drawing below. It carries an HVI mask
hint over its whole extent, as every caloxa cell does, and was saved and read
back so that Magic saw its mask hints.

[study::table {Trial Drawing Surroundings} $trial_rows]

A value starts at its reference and one grid step ($step um) below it. From a
clean reference the value steps down until Magic reports an error, the
procedure refuses to draw or the value reaches its floor. From a failing
reference it steps up until the trial is clean. The procedure's own value is
drawn as well when no step reached it, and the study fails unless that trial
is clean. Before any trial, Magic must report errors on a control cell that
holds an uncontacted MV P tap [join $control { by }] um, so that a DRC run that checks
nothing fails the study. The study ran [llength $records] trials, control
included, and the procedure refused to draw $refused of them.

2. Reference values
-------------------

The starting values come from the two references as listed below.

[study::table {Value {Reference value} Parameter Document} $reference_rows]

3. Results
----------

The table below gives, for each rule, the reference value, the smallest value
that Magic passed, the value that the ring procedure uses and what Magic
reported. Lengths are in microns.[expr {$policy ? " The procedure uses the reference
value where it is clean and the smallest clean value where it is not." : ""}]

[study::table {Value Rule Trial Reference {Smallest clean} Used {Magic reported}} $result_rows]
"
    set handle [open $document w]
    puts -nonewline $handle $text
    close $handle
}

proc study::write_log {} {
    variable output
    variable records
    set handle [open [file join $output trials.txt] w]
    puts $handle [format "%-16s %-8s %-8s %6s  %s" cell value status errors rules]
    foreach record $records {
        dict with record {}
        puts $handle [format "%-16s %-8.3f %-8s %6d  %s" $cell $value $status $count \
            [expr {$status eq "refused" ? $message : [join $rules {, }]}]]
    }
    close $handle
}

# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

proc study::run {} {
    variable output
    variable rules

    file delete -force $output
    file mkdir $output
    cd $output

    snap internal
    drc style drc(full)
    if {[drc list style] ne "drc(full)"} {
        error "DRC style drc(full) could not be set"
    }
    cif ostyle gdsii

    # An uncontacted tap narrower than 0.15 um must fail, or DRC is not running
    set control [study::trial {id control value_name none kind p trial control} 0]
    if {[dict get $control count] == 0} {
        error "DRC reported nothing on the control trial"
    }

    set results {}
    foreach {id rule value_name kind trial floor description} $rules {
        set entry [dict create id $id rule $rule value_name $value_name kind $kind \
            trial $trial floor $floor description $description]
        lappend results [study::search $entry]
    }

    study::write_log
    study::write_document $results
    puts "enclosure study: [llength $study::records] trials"
}

if {[catch {study::run} message]} {
    puts stderr "enclosure_study.tcl: $message"
    exit 1
}
exit 0
