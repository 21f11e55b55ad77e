# ----------------------------------------------------------------------
# tie.tcl   Output level and leakage sweep of the tie cell
# ----------------------------------------------------------------------

if {![namespace exists ::sizing]} {
    source [file join [file dirname [file normalize [info script]]] sizing.tcl]
}

namespace eval sizing::tie {

    # ------------------------------------------------------------------
    # Sweep settings
    # ------------------------------------------------------------------

    # Designs of the tie. Each names its schematic, its width budget in
    # sites, the instance and gate net of its N and P output devices, its
    # holders (instance, kind, gate net and the length it shares) and the
    # rival that its report sets beside it. The held design needs two
    # gates and three contact columns in each band, at least 2.27 um, so
    # it sweeps within 5 sites and the specification's 4 are a listed
    # miss.
    variable cells {
        caloxa__conb_1 {
            label      held
            schematic  cells/caloxa__conb_1/caloxa__conb_1.sch
            budget     5
            specified  4
            n          {MN hold_high}
            p          {MP hold_low}
            holders    {MNH {n hold_low plength} MPH {p hold_high nlength}}
            rival      conb_pair
        }
        conb_pair {
            label      pair
            schematic  sizing/rivals/conb_pair.sch
            budget     4
            specified  4
            n          {MN HI}
            p          {MP LO}
            holders    {}
            rival      {}
        }
    }

    # Devices of a netlist are summed by kind and gate net, and no bench
    # adds wiring
    variable group_by      gate
    variable wiring        {}

    # Each output stays within limit volts of its rail while it carries
    # load microamps, and the sweep aims at sizing::margin of the limit
    variable limit         0.1
    variable load          10

    # Ln and Lp each take every length of the list and the budget's
    # longest. Wn takes sizing::finger_widths, and Wp runs from the kit
    # minimum in steps of width_step up to the P band.
    variable lengths       {0.50 0.60 0.70}
    variable width_step    0.21

    # The output corners are the locked sign-off corners, the leakage
    # corner that of the specification. Each is read from its file.
    # use  corner name, file that holds it
    variable corners {
        typical  {tt_025C_3v30  signoff/caloxa.limits.toml}
        slow     {ss_100C_3v00  signoff/caloxa.limits.toml}
        leakage  {ff_125C_3v60  char/corners.toml}
    }
    variable output_uses   {typical slow}

    # Power-up starts: each node at the first instant as a fraction of
    # VDD, or ramp, where VDD rises from 0 with every node at 0. The
    # holders' gate nets exist in the held design only.
    variable starts {
        low    {HI 0 LO 0 hold_low 0 hold_high 0}
        high   {HI 1 LO 1 hold_low 1 hold_high 1}
        wrong  {HI 0 LO 1 hold_low 1 hold_high 0}
        ramp   {}
    }

    # Every start runs at each output corner at these temperatures in C,
    # since the pair leaves its wrong state by leakage alone, and leakage
    # is least when cold
    variable temperatures  {-40 25 125}

    # Supply ramp, length of the run and largest time step, in s
    variable ramp_time     10e-6
    variable stop_time     0.1
    variable max_step      1e-6

    # At the end of the run each output lies within end_tolerance volts
    # of its rail, and the pair has been settled for the second half
    variable end_tolerance 1e-3
    variable settled_high  0.9
    variable settled_low   0.1

    # Report columns: key, heading, format and width
    variable columns {
        nlength       Ln       %.2f   5
        wn            Wn       %.3f   6
        plength       Lp       %.2f   5
        wp            Wp       %.3f   6
        sites         sites    %d     5
        area          area     %.4f   7
        high_typical  HI_typ   %.2f   7
        low_typical   LO_typ   %.2f   7
        high_slow     HI_slow  %.2f   8
        low_slow      LO_slow  %.2f   8
        vpwr          VPWR     %.3f   7
        vpb           VPB      %.3f   7
        total         total    %.3f   0
    }
    variable start_columns {
        corner   corner   %s     8
        temp     temp     %.0f   5
        start    start    %s     6
        high     HI       %.4f   7
        low      LO       %.4f   7
        settled  settled  %.4f   0
    }
    variable design_columns {
        label         design   %s     7
        sites         sites    %d     5
        area          area     %.4f   7
        high_typical  HI_typ   %.2f   7
        low_typical   LO_typ   %.2f   7
        high_slow     HI_slow  %.2f   8
        low_slow      LO_slow  %.2f   8
        total         total    %.3f   8
        misses        misses   %d     0
    }
    variable drawn_columns {
        netlist       netlist  %s     10
        high_typical  HI_typ   %.2f   7
        low_typical   LO_typ   %.2f   7
        high_slow     HI_slow  %.2f   8
        low_slow      LO_slow  %.2f   8
        total         total    %.3f   0
    }

    variable banner \
        "Written by make sizing-caloxa__conb_1 through sizing/tie.tcl. Do not edit this file."
}

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

proc sizing::tie::settings {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "no tie sizing settings for cell $cell"
    }
    return [dict get $cells $cell]
}

# Output target in mV
proc sizing::tie::target {} {
    variable limit
    return [expr {round($sizing::margin * $limit * 1e6) / 1e3}]
}

# Conditions of one corner of the sweep, read from its file
proc sizing::tie::corner {use} {
    variable corners
    if {![dict exists $corners $use]} {
        error "no $use corner in the tie sweep settings"
    }
    lassign [dict get $corners $use] name path
    return [sizing::read_corner [file join $sizing::root $path] $name]
}

# ----------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------

# Swept lengths of a design, those of the list and the budget's longest.
# In a held design that is the longest gate beside one of the least
# length on an unstepped strip.
proc sizing::tie::lengths {cell} {
    variable lengths
    set budget [dict get [settings $cell] budget]
    set swept [lmap length $lengths {format %.2f $length}]
    if {[llength [holders $cell]]} {
        set least [tcl::mathfunc::min {*}$lengths]
        set longest ""
        for {set step 0} {[template::tie_sites $least \
                [expr {$least + $step * $sizing::length_step}] 0] <= $budget} {incr step} {
            set longest [format %.2f [expr {$least + $step * $sizing::length_step}]]
        }
    } else {
        set longest [sizing::longest_length $budget 1]
    }
    if {$longest ne ""} {
        lappend swept $longest
    }
    return [lsort -real -unique $swept]
}

proc sizing::tie::p_widths {} {
    variable width_step
    set widest [expr {floor([template::max_pdiff] / $template::grid + 1e-6) * $template::grid}]
    set widths {}
    for {set width $sizing::min_width} {$width < $widest - 1e-9} \
            {set width [expr {$width + $width_step}]} {
        lappend widths [sizing::snap $width]
    }
    lappend widths [sizing::snap $widest]
    return $widths
}

# Path of a design's schematic, which the engine netlists for each point
proc sizing::tie::schematic {cell} {
    return [file join $sizing::root [dict get [settings $cell] schematic]]
}

# Holders of a design, each as instance, kind, gate net and length key
proc sizing::tie::holders {cell} {
    set holders {}
    dict for {name holder} [dict get [settings $cell] holders] {
        lappend holders [list $name {*}$holder]
    }
    return $holders
}

# Width of a design in sites. A pair has one device a band, each at a
# cell edge. A held design has one strip a band, holder and output device
# on either side of a shared source, which steps where their widths
# differ, and each gate runs through both bands at one length.
proc sizing::tie::sites {cell point} {
    dict with point {}
    if {![llength [holders $cell]]} {
        return [template::sites_for [expr {max($nlength, $plength)}] 1]
    }
    set stepped 0
    foreach width [list $wn $wp] {
        if {abs($width - $sizing::min_width) > 1e-9} {
            set stepped 1
        }
    }
    return [template::tie_sites $nlength $plength $stepped]
}

# Gate area of a point in um2, holders included
proc sizing::tie::area {cell point} {
    dict with point {}
    set area [expr {$wn * $nlength + $wp * $plength}]
    foreach holder [holders $cell] {
        set length [dict get $point [lindex $holder 3]]
        set area [expr {$area + $sizing::min_width * $length}]
    }
    return $area
}

# Points of one finger a device that fit the width budget
proc sizing::tie::candidates {cell} {
    set budget [dict get [settings $cell] budget]
    set points {}
    set refused 0
    set lengths [lengths $cell]
    foreach nlength $lengths {
        foreach wn [sizing::finger_widths] {
            foreach plength $lengths {
                foreach wp [p_widths] {
                    set point [dict create design $cell nlength $nlength wn $wn \
                        plength $plength wp $wp fingers 1]
                    set sites [sites $cell $point]
                    if {$sites > $budget} {
                        incr refused
                        continue
                    }
                    dict set point sites $sites
                    lappend points [dict set point area [area $cell $point]]
                }
            }
        }
    }
    return [list $points $refused]
}

# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

proc sizing::tie::point_changes {cell point} {
    set settings [settings $cell]
    set changes [dict create \
        [lindex [dict get $settings n] 0] [dict create W [dict get $point wn] \
            L [dict get $point nlength] nf 1 mult 1] \
        [lindex [dict get $settings p] 0] [dict create W [dict get $point wp] \
            L [dict get $point plength] nf 1 mult 1]]
    foreach holder [holders $cell] {
        lassign $holder name kind gate length
        dict set changes $name [dict create W $sizing::min_width \
            L [dict get $point $length] nf 1 mult 1]
    }
    return $changes
}

# Device sizes that a point of a design wants, by kind and gate net, as
# the engine's sum_misses takes them
proc sizing::tie::wanted {cell point} {
    set settings [settings $cell]
    set wanted {}
    foreach {kind width length} {n wn nlength p wp plength} {
        lassign [dict get $settings $kind] name gate
        lappend wanted [list $kind $gate] $name "$name device" \
            [dict get $point $width] [dict get $point $length] 1
    }
    foreach holder [holders $cell] {
        lassign $holder name kind gate length
        lappend wanted [list $kind $gate] $name "$name holder" \
            $sizing::min_width [dict get $point $length] 1
    }
    return $wanted
}

# The engine's netlisting holds each point's netlist to its sizes, device
# by device through the gate nets
proc sizing::tie::size_misses {sizes point} {
    return [sizing::sum_misses $sizes [wanted [dict get $point design] $point]]
}

# The drawn cell's extracted netlist as a point of its own sizes
proc sizing::tie::extracted_point {cell path} {
    set settings [settings $cell]
    lassign [sizing::device_sizes $path $cell gate] ports sizes
    set point [dict create design $cell fingers 1 netlist [file normalize $path] \
        subcircuit $cell ports $ports]
    foreach {kind width length} {n wn nlength p wp plength} {
        set gate [lindex [dict get $settings $kind] 1]
        set key [list $kind $gate]
        if {![dict exists $sizes $key]} {
            error "$path: $cell has no [string toupper $kind] device gated by $gate"
        }
        set lengths [dict get $sizes $key lengths]
        if {[llength $lengths] != 1} {
            error "$path: $cell has [string toupper $kind] devices gated by $gate of\
                lengths [join $lengths {, }]"
        }
        dict set point $width [sizing::snap [dict get $sizes $key width]]
        dict set point $length [format %.2f [lindex $lengths 0]]
    }
    dict set point sites [sites $cell $point]
    return [list $sizes [dict set point area [area $cell $point]]]
}

# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

proc sizing::tie::label {index point} {
    dict with point {}
    return "* point $index  Ln $nlength  Wn $wn  Lp $plength  Wp $wp"
}

# Operating-point deck of numbered points at one output corner. Each
# point is placed twice, once with HI sourcing the load and once with LO
# sinking it. Loading both outputs of one copy with ideal current
# sources gives the pair a second operating point, where both devices
# carry the load half on, and the solver may settle there.
proc sizing::tie::output_deck {cell indexed models options use} {
    variable load
    set conditions [corner $use]
    set points [dict values $indexed]
    set lines [list [sizing::deck_head "$cell outputs under $load uA at [dict get $conditions name]" \
        $models $conditions $options] "" {*}[sizing::includes $points] ""]
    lappend lines "VPWR vpwr 0 [dict get $conditions vdd]" ""

    set measures {}
    dict for {index point} $indexed {
        lappend lines [label $index $point] \
            [sizing::instance Xhigh_$index $point [dict create \
                VPWR vpwr VGND 0 VPB vpwr VNB 0 HI hi_$index LO free_lo_$index]] \
            "Ihigh_$index hi_$index 0 ${load}u" \
            [sizing::instance Xlow_$index $point [dict create \
                VPWR vpwr VGND 0 VPB vpwr VNB 0 HI free_hi_$index LO lo_$index]] \
            "Ilow_$index vpwr lo_$index ${load}u"
        lappend measures \
            "let high_$index = v(vpwr) - v(hi_$index)" \
            "let low_$index = v(lo_$index)" \
            "print high_$index low_$index"
    }

    lappend lines "" ".control" "op" {*}$measures ".endc" ".end" ""
    return [join $lines \n]
}

# Junction between the nwell and the substrate under a cell of sites
# sites, as the tap_1 bench adds it. Magic extracts no well junction. The
# nwell runs from its bottom edge to the VPWR edge, and the part beyond
# belongs to the flipped row above.
proc sizing::tie::well_junction {name vpb sites} {
    set width [expr {$sites * $template::site_width}]
    set area  [expr {$width * ($template::site_height - $template::nwell_bottom)}]
    return "$name 0 $vpb sky130_fd_pr__model__parasitic__diode_pd2nw\
        area=[format %.4f $area] perim=[format %.2f $width]"
}

# Operating-point deck of numbered points at the leakage corner, each
# with its own VPWR and VPB sources, both outputs open and the nwell
# junction under its sites
proc sizing::tie::leakage_deck {cell indexed models options} {
    set conditions [corner leakage]
    set vdd [dict get $conditions vdd]
    set points [dict values $indexed]
    set lines [list [sizing::deck_head "$cell leakage at [dict get $conditions name]" \
        $models $conditions $options] "" {*}[sizing::includes $points] ""]

    set prints {}
    dict for {index point} $indexed {
        lappend lines [label $index $point] \
            "Vvpwr_$index vpwr_$index 0 $vdd" \
            "Vvpb_$index vpb_$index 0 $vdd" \
            [sizing::instance X$index $point [dict create \
                VPWR vpwr_$index VGND 0 VPB vpb_$index VNB 0 HI hi_$index LO lo_$index]] \
            [well_junction Xwell_$index vpb_$index [dict get $point sites]]
        lappend prints "print i(vvpwr_$index) i(vvpb_$index) v(hi_$index) v(lo_$index)"
    }

    lappend lines "" ".control" "op" {*}$prints ".endc" ".end" ""
    return [join $lines \n]
}

# Transient deck of numbered netlists at one output corner and one
# temperature, each from every start. Gear integration is used because
# the trapezoidal rule rings on the outputs, a few femtofarads held by a
# device fully on, once the time step has grown to microseconds, and
# leaves them millivolts off their rails at the end.
proc sizing::tie::power_deck {cell indexed models options use temp} {
    variable starts
    variable ramp_time
    variable stop_time
    variable max_step
    variable settled_high
    variable settled_low
    set conditions [dict replace [corner $use] temp $temp]
    set vdd [dict get $conditions vdd]
    set points [dict values $indexed]
    set inner [expr {[llength [holders $cell]] ? {hold_low hold_high} : {}}]
    set lines [list [sizing::deck_head "$cell power-up at [dict get $conditions name], $temp C" \
        $models $conditions $options] ".option method=gear" "" {*}[sizing::includes $points] ""]
    lappend lines "VPWR vpwr 0 $vdd" "VRAMP ramp 0 PWL(0 0 [format %g $ramp_time] $vdd)" ""

    set held {}
    set saves {}
    set measures {}
    dict for {index point} $indexed {
        lappend lines [label $index $point]
        dict for {start levels} $starts {
            set tag ${index}_$start
            set supply [expr {$start eq "ramp" ? "ramp" : "vpwr"}]
            lappend lines [sizing::instance X$tag $point [dict create \
                VPWR $supply VGND 0 VPB $supply VNB 0 HI hi_$tag LO lo_$tag]]
            if {[llength $levels]} {
                set nodes [dict create HI hi_$tag LO lo_$tag]
                foreach net $inner {
                    dict set nodes $net x$tag.$net
                }
                dict for {net node} $nodes {
                    lappend held "v($node)=[format %g [expr {[dict get $levels $net] * $vdd}]]"
                }
            }
            lappend saves "v(hi_$tag)" "v(lo_$tag)"

            # settled is the first time step after the last unsettled one
            lappend measures \
                "meas tran hi_end_$tag find v(hi_$tag) at=[format %g $stop_time]" \
                "meas tran lo_end_$tag find v(lo_$tag) at=[format %g $stop_time]" \
                "let unsettled_$tag = (v(hi_$tag) lt [format %g [expr {$settled_high * $vdd}]])\
                    or (v(lo_$tag) gt [format %g [expr {$settled_low * $vdd}]])" \
                "let last_$tag = vecmax(time * unsettled_$tag)" \
                "let settled_$tag = vecmin(time + 1e3 * (time le last_$tag))" \
                "print settled_$tag"
        }
    }
    lappend lines "" ".ic [join $held]"

    lappend lines "" ".control" "save [join $saves]" "tran 10n [format %g $stop_time] 0 [format %g $max_step]" \
        {*}$measures ".endc" ".end" ""
    return [join $lines \n]
}

# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------

# Output figures in mV of numbered points from one corner's log
proc sizing::tie::outputs {log count use} {
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend names high_$index low_$index
    }
    set values [sizing::read_values $log $names]
    set figures {}
    for {set index 1} {$index <= $count} {incr index} {
        set high [expr {1e3 * [dict get $values high_$index]}]
        set low  [expr {1e3 * [dict get $values low_$index]}]
        if {$high < 0 || $low < 0} {
            error "point $index at the $use corner has HI [format %.4g $high] mV\
                below VPWR and LO [format %.4g $low] mV above VGND; an output\
                beyond its rail means a load of the wrong sense"
        }
        lappend figures [dict create high_$use $high low_$use $low]
    }
    return $figures
}

# Leakage in pA of numbered points from the leakage log. Every point must
# hold HI high and LO low, or its leakage is not that of the tie.
proc sizing::tie::leakages {log count} {
    variable settled_high
    variable settled_low
    set vdd [dict get [corner leakage] vdd]
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend names i(vvpwr_$index) i(vvpb_$index) v(hi_$index) v(lo_$index)
    }
    set values [sizing::read_values $log $names]
    set figures {}
    for {set index 1} {$index <= $count} {incr index} {
        set high [dict get $values v(hi_$index)]
        set low  [dict get $values v(lo_$index)]
        if {$high < $settled_high * $vdd || $low > $settled_low * $vdd} {
            error "point $index holds HI at [format %.4g $high] V and LO at\
                [format %.4g $low] V at the leakage corner"
        }
        # Source currents flow into the positive node, so negate them
        set vpwr [expr {-1e12 * [dict get $values i(vvpwr_$index)]}]
        set vpb  [expr {-1e12 * [dict get $values i(vvpb_$index)]}]
        lappend figures [dict create vpwr $vpwr vpb $vpb total [expr {$vpwr + $vpb}]]
    }
    return $figures
}

# Join the points with the figures of the logs of both output corners and
# of the leakage corner
proc sizing::tie::merge {points typical_log slow_log leakage_log} {
    set count [llength $points]
    set typical [outputs $typical_log $count typical]
    set slow    [outputs $slow_log $count slow]
    set leakage [leakages $leakage_log $count]
    set merged {}
    foreach point $points one $typical two $slow three $leakage {
        lappend merged [dict merge $point $one $two $three]
    }
    return $merged
}

# Power-up figures of numbered netlists from the log of one corner and
# temperature, each a dict of start and its final HI and LO in V and
# settled time in us
proc sizing::tie::power_figures {log count use temp} {
    variable starts
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        foreach start [dict keys $starts] {
            lappend names hi_end_${index}_$start lo_end_${index}_$start settled_${index}_$start
        }
    }
    set values [sizing::read_values $log $names]
    set rows {}
    for {set index 1} {$index <= $count} {incr index} {
        set starts_of [dict create]
        foreach start [dict keys $starts] {
            set tag ${index}_$start
            dict set starts_of $start [dict create corner $use temp $temp start $start \
                high [dict get $values hi_end_$tag] low [dict get $values lo_end_$tag] \
                settled [expr {1e6 * [dict get $values settled_$tag]}]]
        }
        lappend rows $starts_of
    }
    return $rows
}

# Starts that did not end with HI high and LO low, settled for the second
# half of the run
proc sizing::tie::power_misses {rows vdd} {
    variable end_tolerance
    variable stop_time
    set misses {}
    foreach row $rows {
        dict with row {}
        if {$high < $vdd - $end_tolerance || $low > $end_tolerance
                || $settled > 0.5e6 * $stop_time} {
            set when [expr {$settled > 1e6 * $stop_time ? "not settled by the end"
                : "settled at [format %.3f $settled] us"}]
            lappend misses "$corner at $temp C from $start: HI [format %.4f $high] V,\
                LO [format %.4f $low] V, $when"
        }
    }
    return $misses
}

# ----------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------

# Worst output figure of a point in mV
proc sizing::tie::worst {point} {
    variable output_uses
    set worst 0.0
    foreach use $output_uses {
        set worst [expr {max($worst, [dict get $point high_$use], [dict get $point low_$use])}]
    }
    return $worst
}

# Lowest leakage among the points whose outputs meet the target at both
# output corners, then the smaller gate area, then the lower worst figure
proc sizing::tie::choose {points target} {
    variable output_uses
    if {![llength $points]} {
        error "no candidate points"
    }
    set keys {total area}
    foreach use $output_uses {
        lappend keys high_$use low_$use
    }
    set best {}
    foreach point $points {
        sizing::require $point $keys
        if {[worst $point] > $target} {
            continue
        }
        if {$best eq "" || [better $point $best]} {
            set best $point
        }
    }
    if {$best eq ""} {
        error "no point keeps both outputs within $target mV of their rails"
    }
    return $best
}

# True when one point ranks before another on leakage in whole fA, then
# on gate area in whole 0.0001 um2, then on its worst output figure
proc sizing::tie::better {point other} {
    foreach {key scale} {total 1000 area 10000} {
        set mine   [expr {round([dict get $point $key] * $scale)}]
        set theirs [expr {round([dict get $other $key] * $scale)}]
        if {$mine != $theirs} {
            return [expr {$mine < $theirs}]
        }
    }
    return [expr {[worst $point] < [worst $other]}]
}

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

proc sizing::tie::conditions_text {use} {
    set conditions [corner $use]
    return "[dict get $conditions name], VDD [format %.2f [dict get $conditions vdd]] V,\
        [dict get $conditions temp] C"
}

proc sizing::tie::report_text {kept other options version} {
    variable columns
    variable start_columns
    variable drawn_columns
    variable design_columns
    variable banner
    variable load
    variable limit
    variable ramp_time
    variable stop_time
    variable max_step
    variable end_tolerance
    variable settled_high
    variable settled_low
    variable temperatures

    dict with kept {}
    set cell $design
    set settings [settings $cell]
    set budget [dict get $settings budget]
    set specified [dict get $settings specified]
    set fitting [llength [lsearch -all -exact [lmap point $points {
        expr {[dict get $point sites] <= $specified}}] 1]]
    set typical [corner typical]
    set slow    [corner slow]
    set leakage [corner leakage]
    set processes [lsort -unique [list [dict get $typical process] \
        [dict get $slow process] [dict get $leakage process]]]
    set size [sizing::sites_area [dict get $chosen sites]]
    set holder_names [lmap holder [holders $cell] {lindex $holder 0}]

    set text [list \
        {*}[sizing::report_head $banner $cell] \
        "Each point is netlisted by xschem from [dict get $settings schematic] with\
its own W and L, one finger a device. The schematic gives every device the\
diffusion areas and perimeters that the layout procedures draw for its size.\
Of the [expr {[llength $points] + $refused}] points of the grid, $refused exceed\
the width budget of $budget sites. The sweep runs the other [llength $points],\
of which $fitting fit the specification's $specified sites." \
        "" \
        "The table below gives the swept values. Lengths and widths are in um." \
        "" \
        "  Item                Value" \
        "  Ln, Lp              [join [lengths $cell] {, }], each" \
        "  Wn                  [join [sizing::finger_widths] {, }]" \
        "  Wp                  [join [p_widths] {, }]" \
        "  holders             [join $holder_names { and }], W [format %.3f $sizing::min_width], L of the gate they share" \
        "  sites               two gates and a shared source column a band" \
        "  area                gate area of all four devices, in um2" \
        "" \
        "The measurements use the conditions below." \
        "" \
        "  Item                Value" \
        "  simulator           $version, one thread, rndseed 1" \
        "  models              combined sky130.lib.spice, sections [join $processes {, }]" \
        "  options             $options" \
        "  typical corner      [conditions_text typical]" \
        "  slow corner         [conditions_text slow]" \
        "  HI_typ, HI_slow     drop of HI below VPWR in mV while HI sources $load uA, LO open" \
        "  LO_typ, LO_slow     rise of LO above VGND in mV while LO sinks $load uA, HI open" \
        "  leakage corner      [conditions_text leakage]" \
        "  leakage             static current in pA from VPWR and VPB together, both outputs open" \
        "  well junction       nwell to substrate under the cell's sites, in the VPB current" \
        "" \
        "Each output is loaded in a copy of its own, as the bench of the output\
rows does. The held design has one state, so its leakage is that state's." \
        "" \
        "2. Points" \
        "" \
        "The table below lists every point." \
        "" \
        [sizing::table $columns $points] \
        "" \
        "3. Choice" \
        "" \
        "The target is [format %.0f [expr {$sizing::margin * 100}]] percent of\
the [format %.0f [expr {$limit * 1e3}]] mV limit, which is [format %.1f [target]] mV,\
for both outputs at both corners. The chosen point has the lowest leakage among\
the points that meet the target, compared at 0.001 pA. Equal leakage goes to the\
smaller gate area, compared at 0.0001 um2, and equal area to the lower worst\
output figure. It is [dict get $chosen sites] sites wide, [format %.2f $size] um2." \
        "" \
        [sizing::table $columns [list $chosen]] \
        "" \
        "4. Power-up" \
        "" \
        "The chosen point's netlist starts four times at each output corner and at\
[join $temperatures {, }] C: with every node at 0 (low), every node at VDD (high),\
HI, LO and the holders' gates at their wrong rails (wrong), and with VDD and VPB\
rising from 0 in [format %.0f [expr {$ramp_time * 1e6}]] us and every node at 0\
(ramp). Each run lasts [format %.0f [expr {$stop_time * 1e3}]] ms with time steps\
of at most [format %.0f [expr {$max_step * 1e6}]] us and Gear integration. The\
table gives HI and LO in V at the end, and in us the first time step after which\
HI stays above [format %.0f [expr {$settled_high * 100}]] percent of VDD and LO\
below [format %.0f [expr {$settled_low * 100}]] percent. Every start must end\
within [format %.0f [expr {$end_tolerance * 1e3}]] mV of the rails, settled before\
half the run. A start that has not settled by the end shows 1000000000 us." \
        "" \
        [sizing::table $start_columns [power_rows [dict get $power 1]]] \
        ""]

    if {$drawn ne "" && [dict exists $drawn misses]} {
        lappend text \
            "5. Drawn cell" \
            "" \
            "The drawn $cell is not at the chosen point\
([join [dict get $drawn misses] {, }]), so its extracted netlist is not compared." \
            ""
    } elseif {$drawn ne ""} {
        lappend text \
            "5. Drawn cell" \
            "" \
            "$cell is drawn at the chosen point, and signoff extract wrote its\
netlist. The table below gives the figures of the chosen point's schematic\
netlist and of the extracted netlist under the conditions of section 1." \
            "" \
            [sizing::table $drawn_columns [list \
                [dict merge $chosen {netlist schematic}] \
                [dict merge [dict get $drawn figures] {netlist extracted}]]] \
            "" \
            "The extracted netlist powers up from every start as below." \
            "" \
            [sizing::table $start_columns [power_rows [dict get $power 2]]] \
            ""
    }

    if {$other eq ""} {
        return [join $text \n]
    }
    set rival [dict get $other design]
    set rival_settings [settings $rival]
    set rival_chosen [dict get $other chosen]
    set rival_misses [dict get $other misses]
    lappend text \
        "6. Rival" \
        "" \
        "The rival is the design of [dict get $rival_settings schematic], netlisted\
and judged as above. Of its [expr {[llength [dict get $other points]]\
+ [dict get $other refused]}] points, [dict get $other refused] exceed its budget\
of [dict get $rival_settings budget] sites. The same rule chose the point below." \
        "" \
        [sizing::table $columns [list $rival_chosen]] \
        "" \
        "It powers up from the same starts as below." \
        "" \
        [sizing::table $start_columns [power_rows [dict get $other power 1]]] \
        ""
    if {[llength $rival_misses]} {
        lappend text "The rival misses [llength $rival_misses] starts." ""
        foreach miss $rival_misses {
            lappend text "  $miss"
        }
        lappend text ""
    }

    set designs {}
    foreach study [list $kept $other] {
        set row [dict get $study chosen]
        dict set row label [dict get [settings [dict get $study design]] label]
        dict set row misses [llength [dict get $study misses]]
        lappend designs $row
    }
    lappend text \
        "7. Comparison" \
        "" \
        "The table below sets the chosen points of both designs side by side. The\
last column counts the starts that miss the rule of section 4." \
        "" \
        [sizing::table $design_columns $designs] \
        ""
    return [join $text \n]
}

# Rows of the power-up table of one netlist, both corners
proc sizing::tie::power_rows {by_use} {
    set rows {}
    dict for {use starts_of} $by_use {
        lappend rows {*}[dict values $starts_of]
    }
    return $rows
}

# ----------------------------------------------------------------------
# Report reading
# ----------------------------------------------------------------------

# Tables of a report as a dict of section title, table kind and rows
proc sizing::tie::read_report {path} {
    variable banner
    variable columns
    variable start_columns
    variable drawn_columns
    variable design_columns
    return [sizing::read_report $path \
        [dict create points $columns starts $start_columns drawn $drawn_columns \
            designs $design_columns] \
        $banner "tie sizing"]
}

# Chosen point of a report
proc sizing::tie::chosen_point {path} {
    return [sizing::choice_row [read_report $path] $path]
}

# Compare the N and P sizes of a cell's schematic with the chosen point
# of its report
proc sizing::tie::check_schematic {cell report schematic} {
    set symbols [dict create]
    foreach {kind symbol} {n nfet_g5v0d10v5 p pfet_g5v0d10v5} {
        dict set symbols [lindex [dict get [settings $cell] $kind] 0] $symbol
    }
    foreach holder [holders $cell] {
        lassign $holder name kind
        dict set symbols $name [expr {$kind eq "n" ? "nfet_g5v0d10v5" : "pfet_g5v0d10v5"}]
    }
    return [sizing::check_changes $schematic $report \
        [point_changes $cell [chosen_point $report]] $symbols]
}

# ----------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------

# Write decks into a folder, run them together and return their logs
proc sizing::tie::run {folder decks} {
    file mkdir $folder
    sizing::write_file [file join $folder .spiceinit] [sizing::spiceinit]\n
    dict for {name text} $decks {
        sizing::write_file [file join $folder $name] $text
    }
    return [sizing::run_decks $folder [dict keys $decks]]
}

# Sweep one design, choose its point and power it up. The drawn cell's
# extracted netlist, where given, runs as a last point that the choice
# leaves out, and powers up beside the chosen point when it has its sizes.
proc sizing::tie::study {cell extracted models options} {
    variable columns
    variable output_uses
    variable temperatures

    lassign [candidates $cell] points refused
    puts "sizing: $cell, [llength $points] points"

    set folder [file join $sizing::root build sizing $cell]
    file delete -force $folder
    set points [sizing::netlist_points $cell $points [file join $folder points]]
    puts "sizing: netlisted [llength $points] points in [file join $folder points]"

    # Output levels and leakage of every point, one deck a corner
    set indexed [dict create]
    set index 0
    foreach point $points {
        dict set indexed [incr index] $point
    }
    if {$extracted ne ""} {
        lassign [extracted_point $cell $extracted] sizes point
        dict set indexed [incr index] $point
    }
    set decks [dict create]
    foreach use $output_uses {
        dict set decks outputs_[dict get [corner $use] name].spice \
            [output_deck $cell $indexed $models $options $use]
    }
    dict set decks leakage_[dict get [corner leakage] name].spice \
        [leakage_deck $cell $indexed $models $options]
    puts "sizing: running [dict size $decks] decks in $folder"
    set results [merge [dict values $indexed] {*}[run $folder $decks]]

    set drawn ""
    if {$extracted ne ""} {
        set drawn [dict create figures [lindex $results end]]
        set results [lrange $results 0 end-1]
    }
    set chosen [choose $results [target]]
    puts "sizing: chosen point\n[sizing::table $columns [list $chosen]]"

    # Power-up of the chosen point, and of the drawn cell where it is at
    # the chosen point, at every output corner and temperature
    set netlists [dict create 1 $chosen]
    if {$drawn ne ""} {
        set misses [size_misses $sizes $chosen]
        if {[llength $misses]} {
            set drawn [dict create misses $misses]
        } else {
            dict set netlists 2 [dict get $drawn figures]
        }
    }
    set decks [dict create]
    set runs {}
    foreach use $output_uses {
        foreach temp $temperatures {
            set name power_[dict get [corner $use] name]_$temp.spice
            dict set decks $name [power_deck $cell $netlists $models $options $use $temp]
            lappend runs [list $use $temp]
        }
    }
    puts "sizing: running [dict size $decks] decks in [file join $folder power]"
    set logs [run [file join $folder power] $decks]

    set power [dict create]
    set misses {}
    foreach run $runs log $logs {
        lassign $run use temp
        set vdd [dict get [corner $use] vdd]
        set number 0
        foreach starts_of [power_figures $log [dict size $netlists] $use $temp] {
            dict set power [incr number] $run $starts_of
            lappend misses {*}[power_misses [dict values $starts_of] $vdd]
        }
    }
    return [dict create design $cell points $results refused $refused chosen $chosen \
        power $power drawn $drawn misses $misses]
}

proc sizing::tie::sweep {cell {extracted ""}} {
    variable output_uses

    set rival [dict get [settings $cell] rival]
    set options [sizing::spice_options [file join $sizing::root $sizing::config_path]]
    set models [sizing::models]
    foreach use [concat $output_uses leakage] {
        sizing::check_section $models [dict get [corner $use] process]
    }
    if {$extracted ne "" && ![file readable $extracted]} {
        error "cannot read extracted netlist $extracted"
    }
    set version [sizing::simulator_version]

    set kept [study $cell $extracted $models $options]
    set other ""
    if {$rival ne ""} {
        set other [study $rival "" $models $options]
    }

    set report [file join $sizing::root sizing reports $cell.txt]
    sizing::write_report $report [report_text $kept $other $options $version]
    puts "sizing: wrote $report"

    set misses [dict get $kept misses]
    set drawn [dict get $kept drawn]
    if {[llength $misses]} {
        error "$cell does not power up into HI high and LO low: [join $misses {; }]"
    }
    if {$drawn ne "" && [dict exists $drawn misses]} {
        error "the drawn $cell is not the chosen point ([join [dict get $drawn misses] {; }]);\
            set its schematic to the chosen point, rebuild it and sweep again"
    }
    if {$drawn ne "" && [worst [dict get $drawn figures]] > 1e3 * $sizing::tie::limit} {
        error "an output of the extracted $cell passes the\
            [format %.0f [expr {1e3 * $sizing::tie::limit}]] mV limit"
    }
    return [dict get $kept chosen]
}

# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh sizing/tie.tcl CELL ?EXTRACTED_NETLIST?"
        exit 2
    }
    set start [clock milliseconds]
    if {[catch {sizing::tie::sweep {*}$argv} message]} {
        puts stderr "sizing: $message"
        exit 1
    }
    puts [format "sizing: done in %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
}
