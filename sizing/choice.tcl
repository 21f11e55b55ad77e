# ----------------------------------------------------------------------
# choice.tcl   Candidate grid and the choice of the sized point
# ----------------------------------------------------------------------

# ----------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------

proc sizing::snap {value} {
    return [format %.3f [expr {round($value / $template::grid) * $template::grid}]]
}

# Widths of one N finger, from the kit minimum to the N band
proc sizing::finger_widths {} {
    variable min_width
    variable width_steps
    set widest [expr {floor([template::max_ndiff] / $template::grid + 1e-6) * $template::grid}]
    set step [expr {($widest - $min_width) / $width_steps}]
    set widths {}
    for {set index 0} {$index <= $width_steps} {incr index} {
        lappend widths [snap [expr {$min_width + $index * $step}]]
    }
    return $widths
}

# Longest gate length on the length step whose stack of fingers fits the
# budget, or an empty string when even the shortest length does not
proc sizing::longest_length {budget fingers {extra 0}} {
    variable lengths
    variable length_step
    set shortest [tcl::mathfunc::min {*}$lengths]
    set room [expr {$budget * $template::site_width - 2 * $template::diff_margin
        - 2 * $template::end_contact - ($fingers - 1) * $template::inner_contact - $extra}]
    set longest [expr {floor($room / $fingers / $length_step + 1e-6) * $length_step}]
    if {$longest < $shortest - 1e-9} {
        return ""
    }
    return [format %.2f $longest]
}

# Swept lengths for one finger count, those of the list and the budget's
# longest where it falls inside the list's range. Each extra width, such
# as the stepped column of a buffer, adds the longest length that fits
# with it.
proc sizing::swept_lengths {budget fingers {extras {0}}} {
    variable lengths
    set swept [lmap length $lengths {format %.2f $length}]
    foreach extra $extras {
        set longest [longest_length $budget $fingers $extra]
        if {$longest ne "" && $longest < [tcl::mathfunc::max {*}$lengths]} {
            lappend swept $longest
        }
    }
    return [lsort -real -unique $swept]
}

# Points of the grid that fit the width budget and the P band, and the
# counts of those refused for each reason
proc sizing::candidates {budget} {
    variable ratios
    variable fingers
    set points {}
    set refused [dict create budget 0 band 0]
    foreach count $fingers {
        set lengths [swept_lengths $budget $count]
        foreach nlength $lengths {
            foreach plength $lengths {
                set sites [template::sites_for [expr {max($nlength, $plength)}] $count]
                foreach width [finger_widths] {
                    foreach ratio $ratios {
                        set pfinger [snap [expr {$width * $ratio}]]
                        if {$sites > $budget} {
                            dict incr refused budget
                            continue
                        }
                        if {$pfinger > [template::max_pdiff] + 1e-9} {
                            dict incr refused band
                            continue
                        }
                        lappend points [dict create \
                            nlength [format %.2f $nlength] \
                            plength [format %.2f $plength] \
                            wn      [snap [expr {$width * $count}]] \
                            wp      [snap [expr {$pfinger * $count}]] \
                            ratio   [format %.2f $ratio] \
                            fingers $count \
                            sites   $sites]
                    }
                }
            }
        }
    }
    return [list $points $refused]
}

proc sizing::candidates_for {cell} {
    return [candidates [dict get [cell_settings $cell] budget]]
}

# ----------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------

proc sizing::require {point keys} {
    foreach key $keys {
        if {![dict exists $point $key] || ![string is double -strict [dict get $point $key]]} {
            error "point without a numeric $key: $point"
        }
    }
}

# Lowest worst-state leakage among points that meet the target within the
# budget, then the lowest mean leakage of both states, then the lower
# delay. Leakage is compared at the 0.001 pA of the report, so that two
# points the report shows as equal go on to the next figure.
proc sizing::choose {points target budget} {
    if {![llength $points]} {
        error "no candidate points"
    }
    set best {}
    foreach point $points {
        require $point {delay total mean sites}
        if {[dict get $point sites] > $budget || [dict get $point delay] > $target} {
            continue
        }
        if {$best eq ""} {
            set best $point
            continue
        }
        if {[better $point $best]} {
            set best $point
        }
    }
    if {$best eq ""} {
        error "no point meets $target ns within $budget sites"
    }
    return $best
}

# True when one point ranks before another on worst-state leakage, then
# mean leakage, each in whole fA, then delay
proc sizing::better {point other} {
    foreach key {total mean} {
        set mine   [expr {round([dict get $point $key] * 1000)}]
        set theirs [expr {round([dict get $other $key] * 1000)}]
        if {$mine != $theirs} {
            return [expr {$mine < $theirs}]
        }
    }
    return [expr {[dict get $point delay] < [dict get $other delay]}]
}

# Points that no other point beats on both delay and leakage, with
# leakage compared as in the choice
proc sizing::pareto {points} {
    foreach point $points {
        require $point {delay total}
    }
    set entries [lmap point $points {
        list $point [dict get $point delay] [expr {round([dict get $point total] * 1000)}]
    }]
    set ordered [lsort -real -index 1 [lsort -real -index 2 $entries]]
    set front {}
    set least Inf
    foreach entry $ordered {
        lassign $entry point delay total
        if {$total < $least} {
            lappend front $point
            set least $total
        }
    }
    return $front
}
