# ----------------------------------------------------------------------
# pin_access.tcl   Signal pins admit an mcon on a met1 track
# ----------------------------------------------------------------------
#
# A signal pin passes when an mcon of 0.17 um square, centred on a met1
# track, lies wholly within the union of the pin's li1 rectangles. The
# union is judged rather than each rectangle, because Magic's LEF writer
# cuts one li1 shape into rectangles of its own choosing. The mcon's x is
# free along the track, on the manufacturing grid, since met1 runs along
# x. The pin is judged in an unflipped row (N) and a flipped one (FS),
# each with its first track at the row's origin, so that a row of a
# whole number of met1 pitches sees the same tracks in every row.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] view_input.tcl]

namespace eval pin_access {

    # ------------------------------------------------------------------
    # Process figures, in nm
    # ------------------------------------------------------------------

    # mcon size (rule ct.1) and manufacturing grid
    variable mcon_size   170
    variable grid        5

    # LEF use of a pin that is judged, SIGNAL when a pin has no USE
    variable signal_uses {SIGNAL CLOCK ANALOG}
    variable all_uses    {SIGNAL CLOCK ANALOG POWER GROUND}

    variable pin_layer   li1
}

# ----------------------------------------------------------------------
# Lengths
# ----------------------------------------------------------------------

# A length in microns as whole nm, or an error naming its line
proc pin_access::nanometres {value path number line} {
    set exact [expr {[view_input::number $value $path $number $line] * 1000.0}]
    set whole [expr {round($exact)}]
    if {abs($exact - $whole) > 1e-6} {
        error "$path:$number: $value um is off the 0.001 um unit in [string trim $line]"
    }
    return $whole
}

proc pin_access::microns {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

# ----------------------------------------------------------------------
# Track file
# ----------------------------------------------------------------------

# Pitch and offset in nm of the horizontal met1 tracks, which
# make_tracks gives as -y_pitch and -y_offset
proc pin_access::read_tracks {path} {
    set found {}
    set number 0
    foreach line [view_input::read_lines $path] {
        incr number
        set parsed [view_input::track_line $path $number $line ::pin_access::nanometres]
        if {$parsed eq ""} {
            continue
        }
        lassign $parsed layer values
        if {$layer eq "met1"} {
            if {[info exists found_line]} {
                error "$path:$number: a second make_tracks line for met1"
            }
            set found $values
            set found_line $number
        }
    }
    if {![info exists found_line]} {
        error "$path: no make_tracks line for met1"
    }
    foreach option {-y_pitch -y_offset} {
        if {![dict exists $found $option]} {
            error "$path:$found_line: met1 has no $option"
        }
    }
    set pitch  [dict get $found -y_pitch]
    set offset [dict get $found -y_offset]
    if {$pitch <= 0} {
        error "$path:$found_line: met1 -y_pitch [microns $pitch] is not positive"
    }
    if {$offset < 0} {
        error "$path:$found_line: met1 -y_offset [microns $offset] is negative"
    }
    return [dict create pitch $pitch offset $offset]
}

# ----------------------------------------------------------------------
# Cell LEF
# ----------------------------------------------------------------------

# Macros of a LEF as a dictionary by name of height and pins, each pin
# with its use and its rectangles by layer, in nm. Every line must parse.
proc pin_access::read_lef {path} {
    variable all_uses
    set macros {}
    set context top
    set ended 0
    set number 0
    foreach line [view_input::read_lines $path] {
        incr number
        lassign [view_input::lef_words $line] words closed listed
        if {!$listed} {
            view_input::unparsed $path $number $line
        }
        if {$words eq ""} {
            if {$closed} {
                view_input::unparsed $path $number $line
            }
            continue
        }
        set keyword [lindex $words 0]
        set count   [llength $words]
        if {$ended} {
            error "$path:$number: text after END LIBRARY"
        }

        switch -- $context {
            top {
                if {$keyword in {VERSION NOWIREEXTENSIONATPIN DIVIDERCHAR BUSBITCHARS}
                        && $count == 2 && $closed} {
                    continue
                }
                if {$words eq "END LIBRARY" && !$closed} {
                    set ended 1
                } elseif {$keyword eq "MACRO" && $count == 2 && !$closed} {
                    set macro [lindex $words 1]
                    if {[dict exists $macros $macro]} {
                        error "$path:$number: MACRO $macro appears twice"
                    }
                    dict set macros $macro [dict create pins {}]
                    set context macro
                } else {
                    view_input::unparsed $path $number $line
                }
            }
            macro {
                if {$keyword in {CLASS FOREIGN SYMMETRY SITE} && $count >= 2 && $closed} {
                    continue
                }
                if {$words eq [list END $macro] && !$closed} {
                    if {![dict exists $macros $macro height]} {
                        error "$path: MACRO $macro has no SIZE"
                    }
                    set context top
                } elseif {$keyword eq "SIZE" && $count == 4 && [lindex $words 2] eq "BY" && $closed} {
                    dict set macros $macro height \
                        [nanometres [lindex $words 3] $path $number $line]
                } elseif {$keyword eq "ORIGIN" && $count == 3 && $closed} {
                    foreach value [lrange $words 1 2] {
                        if {[nanometres $value $path $number $line] != 0} {
                            error "$path:$number: MACRO $macro has ORIGIN [lrange $words 1 2], and only 0 0 is judged"
                        }
                    }
                } elseif {$keyword eq "PIN" && $count == 2 && !$closed} {
                    set pin [lindex $words 1]
                    if {[dict exists $macros $macro pins $pin]} {
                        error "$path:$number: PIN $pin of MACRO $macro appears twice"
                    }
                    dict set macros $macro pins $pin [dict create use SIGNAL rects {}]
                    set context pin
                } elseif {$words eq "OBS" && !$closed} {
                    set context obs
                } else {
                    view_input::unparsed $path $number $line
                }
            }
            pin {
                if {($keyword in {DIRECTION SHAPE} || [string match ANTENNA* $keyword])
                        && $count >= 2 && $closed} {
                    continue
                }
                if {$words eq [list END $pin] && !$closed} {
                    set context macro
                } elseif {$keyword eq "USE" && $count == 2 && $closed
                          && [lindex $words 1] in $all_uses} {
                    dict set macros $macro pins $pin use [lindex $words 1]
                } elseif {$words eq "PORT" && !$closed} {
                    set layer ""
                    set context port
                } else {
                    view_input::unparsed $path $number $line
                }
            }
            port - obs {
                if {$words eq "END" && !$closed} {
                    set context [expr {$context eq "port" ? "pin" : "macro"}]
                } elseif {$keyword eq "LAYER" && $count == 2 && $closed} {
                    set layer [lindex $words 1]
                } elseif {$keyword eq "RECT" && $count == 5 && $closed} {
                    if {$layer eq ""} {
                        error "$path:$number: RECT before any LAYER"
                    }
                    set box [lmap value [lrange $words 1 4] {
                        nanometres $value $path $number $line
                    }]
                    lassign $box x1 y1 x2 y2
                    if {$x2 <= $x1 || $y2 <= $y1} {
                        error "$path:$number: RECT [lrange $words 1 4] is empty or reversed"
                    }
                    if {$context eq "port"} {
                        dict set macros $macro pins $pin rects [linsert \
                            [dict get $macros $macro pins $pin rects] end [list $layer {*}$box]]
                    }
                } else {
                    view_input::unparsed $path $number $line
                }
            }
        }
    }

    switch -- $context {
        macro   {error "$path: MACRO $macro has no END"}
        pin     {error "$path: PIN $pin of MACRO $macro has no END"}
        port    {error "$path: a PORT of PIN $pin of MACRO $macro has no END"}
        obs     {error "$path: the OBS of MACRO $macro has no END"}
    }
    if {!$ended} {
        error "$path: no END LIBRARY"
    }
    if {[dict size $macros] == 0} {
        error "$path: no MACRO"
    }
    return $macros
}

# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

# Sorted, disjoint union of closed intervals, a flat list of ends
proc pin_access::merge {intervals} {
    set merged {}
    foreach interval [lsort -integer -index 0 $intervals] {
        lassign $interval low high
        if {[llength $merged] > 0 && $low <= [lindex $merged end]} {
            lset merged end [expr {max([lindex $merged end], $high)}]
        } else {
            lappend merged $low $high
        }
    }
    return $merged
}

# Intersection of two flat lists of sorted, disjoint intervals
proc pin_access::intersect {first second} {
    set result {}
    set i 0
    set j 0
    while {$i < [llength $first] && $j < [llength $second]} {
        set low  [expr {max([lindex $first $i], [lindex $second $j])}]
        set high [expr {min([lindex $first $i+1], [lindex $second $j+1])}]
        if {$low <= $high} {
            lappend result $low $high
        }
        if {[lindex $first $i+1] < [lindex $second $j+1]} {
            incr i 2
        } else {
            incr j 2
        }
    }
    return $result
}

# Centre x ranges, on the grid, of an mcon centred at y within the union
# of rectangles, as a flat list of lows and highs
proc pin_access::fits {rects y} {
    variable mcon_size
    variable grid
    set half   [expr {$mcon_size / 2}]
    set bottom [expr {$y - $half}]
    set top    [expr {$y + $half}]

    # slabs of the mcon's height between rectangle edges
    set edges [list $bottom $top]
    foreach rect $rects {
        foreach edge [list [lindex $rect 1] [lindex $rect 3]] {
            if {$edge > $bottom && $edge < $top} {
                lappend edges $edge
            }
        }
    }
    set edges [lsort -integer -unique $edges]

    # x covered across every slab
    set covered {}
    set opening 1
    foreach low [lrange $edges 0 end-1] high [lrange $edges 1 end] {
        set spans {}
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$y1 <= $low && $y2 >= $high} {
                lappend spans [list $x1 $x2]
            }
        }
        set spans [merge $spans]
        set covered [expr {$opening ? $spans : [intersect $covered $spans]}]
        set opening 0
    }

    set centres {}
    foreach {low high} $covered {
        set first [expr {(($low + $half + $grid - 1) / $grid) * $grid}]
        set last  [expr {(($high - $half) / $grid) * $grid}]
        if {$first <= $last} {
            lappend centres $first $last
        }
    }
    return $centres
}

# Track heights within a cell of the given height, in nm, ascending
proc pin_access::track_heights {tracks height row} {
    set pitch  [dict get $tracks pitch]
    set offset [dict get $tracks offset]
    set heights {}
    for {set track $offset} {$track <= $height} {incr track $pitch} {
        if {$row eq "N"} {
            lappend heights $track
        } else {
            lappend heights [expr {$height - $track}]
        }
    }
    return [lsort -integer $heights]
}

# ----------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------

# Result of one pin in one row orientation: pass with the count of
# on-track heights and the leftmost x range on the lowest, or fail with
# the fit nearest a track, if any mcon fits at all
proc pin_access::judge_pin {rects heights} {
    variable mcon_size
    variable grid
    set half [expr {$mcon_size / 2}]

    set passing {}
    foreach y $heights {
        set centres [fits $rects $y]
        if {[llength $centres] > 0} {
            lappend passing [list $y [lrange $centres 0 1]]
        }
    }
    if {[llength $passing] > 0} {
        lassign [lindex $passing 0] y span
        set text "[llength $passing] [expr {[llength $passing] == 1 ? "track" : "tracks"}],\
            the lowest at y [microns $y] with x [microns [lindex $span 0]] to [microns [lindex $span 1]]"
        return [list pass $text]
    }

    # nearest fit, the lower one where two are equally near
    set bottom [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 1}]]
    set top    [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 3}]]
    set start  [expr {(($bottom + $half + $grid - 1) / $grid) * $grid}]
    set best   ""
    for {set y $start} {$y + $half <= $top} {incr y $grid} {
        if {[llength [fits $rects $y]] == 0} {
            continue
        }
        foreach track $heights {
            set distance [expr {abs($y - $track)}]
            if {$best eq "" || $distance < [lindex $best 0]} {
                set best [list $distance $y $track]
            }
        }
    }
    if {$best eq ""} {
        return [list fail "no mcon fits the pin"]
    }
    lassign $best distance y track
    return [list fail "no mcon on a track; the nearest fit is centred at y [microns $y],\
        [microns $distance] from the track at [microns $track]"]
}

# Result lines and failure count of every signal pin of one LEF
proc pin_access::judge_lef {path tracks} {
    variable signal_uses
    variable pin_layer
    set lines {}
    set pins 0
    set failed 0
    dict for {macro cell} [read_lef $path] {
        set height [dict get $cell height]
        if {$height % [dict get $tracks pitch] != 0} {
            error "$path: MACRO $macro is [microns $height] um high, not a whole number\
                of met1 pitches of [microns [dict get $tracks pitch]] um, so rows differ in their tracks"
        }
        set judged 0
        dict for {pin record} [dict get $cell pins] {
            if {[dict get $record use] ni $signal_uses} {
                continue
            }
            incr judged
            incr pins
            set rects {}
            foreach rect [dict get $record rects] {
                if {[lindex $rect 0] eq $pin_layer} {
                    lappend rects [lrange $rect 1 4]
                }
            }
            set pin_failed 0
            foreach row {N FS} {
                if {[llength $rects] == 0} {
                    set result [list fail "no $pin_layer shape"]
                } else {
                    set result [judge_pin $rects [track_heights $tracks $height $row]]
                }
                lassign $result verdict text
                lappend lines [format "%-18s %-10s %-3s %-5s %s" $macro $pin $row $verdict $text]
                if {$verdict eq "fail"} {
                    set pin_failed 1
                }
            }
            incr failed $pin_failed
        }
        if {$judged == 0} {
            lappend lines [format "%-18s %-10s %-3s %-5s %s" $macro - - pass "no signal pin"]
        }
    }
    return [list $lines $pins $failed]
}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
#
# tclsh checks/pin_access.tcl TRACKS LEF... prints every pin's result and
# exits 1 when a pin fails, 2 when a file cannot be judged.

proc pin_access::main {arguments} {
    if {[llength $arguments] < 2} {
        puts stderr "usage: tclsh checks/pin_access.tcl TRACKS LEF..."
        return 2
    }
    set lefs [lassign $arguments tracks_path]
    if {[catch {read_tracks $tracks_path} tracks]} {
        puts stderr "pin_access: $tracks"
        return 2
    }
    puts "pin_access: met1 tracks of $tracks_path at [microns [dict get $tracks offset]]\
        + k * [microns [dict get $tracks pitch]] um"
    set pins     0
    set failed   0
    set unjudged 0
    foreach path $lefs {
        if {[catch {judge_lef $path $tracks} result]} {
            puts stderr "pin_access: $result"
            incr unjudged
            continue
        }
        lassign $result lines count failures
        foreach line $lines {
            puts $line
        }
        incr pins $count
        incr failed $failures
    }
    puts "pin_access: $failed of $pins signal pins fail"
    if {$unjudged > 0} {
        puts "pin_access: $unjudged of [llength $lefs] LEF files cannot be judged"
        return 2
    }
    return [expr {$failed > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [pin_access::main $argv]
}
