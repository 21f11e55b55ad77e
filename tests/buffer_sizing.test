# ----------------------------------------------------------------------
# buffer_sizing.test   Tests of the buffer sizing sweep and its reports
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set config  [file join $root signoff library.toml]
set scratch [file join $root build sizing buffer_test_[pid]]
source [file join $root sizing buffer.tcl]

set buffers {caloxa__buf_2 caloxa__clkbuf_4}

proc case {name} {
    return [file join $::cases $name]
}

proc report {cell} {
    return [file join $::root sizing reports $cell.txt]
}

proc schematic {cell} {
    return [file join $::root cells $cell $cell.sch]
}

# A point with the fields that the choice reads
proc point {args} {
    return [dict merge [dict create sites 6 delay 0.70 slew 0.40 total 100.0 mean 50.0] $args]
}

# A swept buf_2 point with the netlist fields of the decks
proc swept {index {ports {VPWR VGND VPB VNB A X}}} {
    return [dict create nlength 0.80 plength 0.60 wn1 0.420 wp1 0.630 m1 1 \
        wn2 0.660 wp2 0.990 m2 1 ratio 1.50 sites 6 \
        netlist points/caloxa__buf_2_$index.spice \
        subcircuit caloxa__buf_2_$index ports $ports wiring {output 0.30}]
}

# Sizes of the point that the netlist cases hold
set case_point [dict create nlength 0.80 plength 0.60 wn1 0.420 wp1 0.630 m1 1 \
    wn2 0.660 wp2 0.990 m2 3]

# Tolerance of the comparison with the hand-written decks
set tolerance 0.02

proc agree {name have want {floor 0} {source report}} {
    if {abs($have - $want) <= max($::tolerance * abs($want), $floor)} {
        return ""
    }
    return "$name: hand-written deck [format %.6g $have], $source $want"
}

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------

test buffer-targets-1 {buf_2 aims at 85 percent of 0.90 ns and has no transition target} -body {
    sizing::buffer::targets caloxa__buf_2
} -result {delay 0.765 slew {}}

test buffer-targets-2 {clkbuf_4 aims at 85 percent of both of its limits} -body {
    sizing::buffer::targets caloxa__clkbuf_4
} -result {delay 0.85 slew 0.51}

test buffer-targets-3 {a cell without buffer settings fails} -body {
    sizing::buffer::targets caloxa__inv_1
} -returnCodes error -result {no buffer sizing settings for cell caloxa__inv_1}

test buffer-flavour-1 {buffers and inverters take their own procedures} -body {
    list [sizing::flavour caloxa__buf_2] [sizing::flavour caloxa__clkbuf_4] \
        [sizing::flavour caloxa__inv_1]
} -result {::sizing::buffer ::sizing::buffer ::sizing}

test buffer-flavour-2 {a cell of no kind fails} -body {
    sizing::flavour caloxa__nand2_1
} -returnCodes error -result {no sizing settings for cell caloxa__nand2_1}

# ----------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------

test buffer-candidates-1 {every point fits its budget, the bands and the grid} -body {
    set misses {}
    foreach cell $buffers {
        set budget [dict get [sizing::buffer::settings $cell] budget]
        foreach point [lindex [sizing::buffer::candidates_for $cell] 0] {
            dict with point {}
            set width [template::buffer_sites $nlength $plength $m1 $m2 \
                [expr {$wn1 != $wn2}] [expr {$wp1 != $wp2}]]
            if {$sites != $width || $sites > $budget} {
                lappend misses "$cell: $sites sites, drawn width $width"
            }
            foreach {n p} [list $wn1 $wp1 $wn2 $wp2] {
                if {$n < 0.42 - 1e-9 || $n > [template::max_ndiff] + 1e-9
                        || $p > [template::max_pdiff] + 1e-9} {
                    lappend misses "$cell: fingers $n and $p"
                }
                if {abs($p / $n - $ratio) > 0.005 / $n + 1e-9} {
                    lappend misses "$cell: ratio $ratio, fingers $n and $p"
                }
            }
            if {min($nlength, $plength) < 0.5 - 1e-9} {
                lappend misses "$cell: length $nlength or $plength"
            }
        }
    }
    lrange $misses 0 4
} -result {}

test buffer-candidates-2 {buf_2 fits one finger a stage up to L 0.80 in 6 sites} -body {
    set points [lindex [sizing::buffer::candidates_for caloxa__buf_2] 0]
    list [lsort -unique [lmap point $points {list [dict get $point m1] [dict get $point m2]}]] \
        [lsort -unique -real [lmap point $points {dict get $point nlength}]] \
        [llength $points]
} -result {{{1 1}} {0.50 0.60 0.70 0.78 0.80} 620}

test buffer-candidates-3 {clkbuf_4 adds the longest lengths that fit four and five fingers, stepped or not} -body {
    set points [lindex [sizing::buffer::candidates_for caloxa__clkbuf_4] 0]
    set lengths {}
    foreach point $points {
        dict lappend lengths [expr {[dict get $point m1] + [dict get $point m2]}] \
            [dict get $point nlength]
    }
    lmap {count values} $lengths {list $count [lsort -unique -real $values]}
} -result {{3 {0.50 0.60 0.70 0.80 0.90 1.00}} {4 {0.50 0.60 0.70 0.80 0.90 0.97 0.98}} {5 {0.50 0.60 0.70 0.72 0.73}}}

test buffer-candidates-4 {a P finger one grid step past the band is refused} -setup {
    set saved $sizing::buffer::ratios
    set sizing::buffer::ratios [list [expr {([template::max_pdiff] + 0.005) / 0.66}]]
} -body {
    set points [lindex [sizing::buffer::candidates_for caloxa__buf_2] 0]
    list [llength $points] [lsort -unique [lmap point $points {dict get $point wn2}]]
} -cleanup {
    set sizing::buffer::ratios $saved
} -result {82 {0.420 0.540}}

test buffer-candidates-6 {buf_2 at L 0.8 keeps both stages at one finger width} -body {
    set widths {}
    foreach point [lindex [sizing::buffer::candidates_for caloxa__buf_2] 0] {
        dict with point {}
        if {max($nlength, $plength) == 0.8} {
            lappend widths [expr {$wn1 == $wn2}]
        }
    }
    lsort -unique $widths
} -result 1

# The first clkbuf_4 choice of the review's row J1, shortened to the
# longest length at which a stepped strip fits 12 sites (row M1)
test buffer-candidates-7 {a stepped clkbuf_4 at 0.72 um is swept at 12 sites and at 0.73 um is refused} -body {
    set found {}
    foreach point [lindex [sizing::buffer::candidates_for caloxa__clkbuf_4] 0] {
        dict with point {}
        if {$plength == 0.5 && $wn1 == 0.66 && $wn2 == 0.54 && $m2 == 4 && $ratio == 2.0} {
            lappend found [list $nlength $sites]
        }
    }
    lsort -index 0 -real $found
} -result {{0.50 10} {0.60 11} {0.70 12} {0.72 12}}

test buffer-candidates-5 {both stages of a point take one ratio} -body {
    set misses {}
    foreach point [lindex [sizing::buffer::candidates_for caloxa__clkbuf_4] 0] {
        dict with point {}
        if {abs($wp1 / $wn1 - $wp2 / $wn2) > 0.02} {
            lappend misses $point
        }
    }
    llength $misses
} -result 0

# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

test buffer-changes-1 {a point sets W, L and mult of each stage and keeps nf at 1} -body {
    sizing::buffer::point_changes caloxa__clkbuf_4 $case_point
} -result {MN1 {W 0.420 L 0.80 nf 1 mult 1} MP1 {W 0.630 L 0.60 nf 1 mult 1} MN2 {W 0.660 L 0.80 nf 1 mult 3} MP2 {W 0.990 L 0.60 nf 1 mult 3}}

test buffer-stages-1 {fingers as mult and as extracted devices sum alike} -body {
    set mult [lindex [sizing::device_sizes [case buffer_netlist_mult.spice] caloxa__buf_2_3 gate] 1]
    set fingers [lindex [sizing::device_sizes [case buffer_extracted_fingers.spice] caloxa__buf_2 gate] 1]
    list [expr {$mult eq $fingers}] [dict get $fingers {n middle}]
} -result {1 {width 1.98 lengths 0.800 fingers 3}}

test buffer-stages-2 {both netlist cases match the point} -body {
    list \
        [sizing::buffer::size_misses [lindex [sizing::device_sizes \
            [case buffer_netlist_mult.spice] caloxa__buf_2_3 gate] 1] $case_point] \
        [sizing::buffer::size_misses [lindex [sizing::device_sizes \
            [case buffer_extracted_fingers.spice] caloxa__buf_2 gate] 1] $case_point]
} -result {{} {}}

test buffer-stages-3 {nf fingers count like mult fingers} -body {
    sizing::buffer::size_misses [lindex [sizing::device_sizes \
        [case buffer_extracted_nf.spice] caloxa__buf_2 gate] 1] \
        [dict merge $case_point {wn2 0.220 wp2 0.330}]
} -result {}

test buffer-stages-4 {a finger one grid step wider is a miss in that stage only} -body {
    sizing::buffer::size_misses [lindex [sizing::device_sizes \
        [case buffer_netlist_mult.spice] caloxa__buf_2_3 gate] 1] [dict merge $case_point {wp1 0.635}]
} -result {{P gated by A width 0.63, not 0.635}}

test buffer-stages-5 {one finger fewer is a miss} -body {
    sizing::buffer::size_misses [lindex [sizing::device_sizes \
        [case buffer_netlist_mult.spice] caloxa__buf_2_3 gate] 1] [dict merge $case_point {m2 4}]
} -result {{N gated by middle width 1.98, not 2.640} {N gated by middle 3 fingers, not 4} {P gated by middle width 2.9699999999999998, not 3.960} {P gated by middle 3 fingers, not 4}}

test buffer-stages-6 {second-stage gates on another net are missing and unexpected} -body {
    sizing::buffer::size_misses [lindex [sizing::device_sizes \
        [case buffer_extracted_stage_cut.spice] caloxa__buf_2 gate] 1] $case_point
} -result {{no N device gated by middle} {no P device gated by middle} {unexpected N device gated by a_120_310#} {unexpected P device gated by a_120_310#}}

test buffer-stages-7 {a device without a width fails} -body {
    sizing::device_sizes [case buffer_extracted_garbled.spice] caloxa__buf_2 gate
} -returnCodes error -match glob -result {*buffer_extracted_garbled.spice: X0 has no numeric W}

test buffer-stages-8 {a missing netlist fails} -body {
    sizing::device_sizes [case buffer_extracted_absent.spice] caloxa__buf_2 gate
} -returnCodes error -match glob -result {cannot read netlist *buffer_extracted_absent.spice}

# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

test buffer-deck-1 {the delay deck loads X and measures like edges at 50 percent} -body {
    set deck [sizing::buffer::delay_deck caloxa__buf_2 [dict create 1 [swept 1]] models.spice gmin=1e-18]
    list \
        [regexp -line {^Cload_1 x1 0 20f$} $deck] \
        [regexp -line {^Cwiring_1 x1 0 0.3f$} $deck] \
        [regexp -line {^meas tran rise_1 trig v\(a\) val=1.5 rise=1 targ v\(x1\) val=1.5 rise=1$} $deck] \
        [regexp -line {^meas tran fall_1 trig v\(a\) val=1.5 fall=1 targ v\(x1\) val=1.5 fall=1$} $deck] \
        [regexp -line {^meas tran slewrise_1 trig v\(x1\) val=0.3 rise=1 targ v\(x1\) val=2.7 rise=1$} $deck] \
        [regexp -line {^meas tran slewfall_1 trig v\(x1\) val=2.7 fall=1 targ v\(x1\) val=0.3 fall=1$} $deck] \
        [regexp -line {^X1 a x1 vpwr 0 vpwr 0 caloxa__buf_2_1$} [string map {"VPWR" ""} $deck]]
} -result {1 1 1 1 1 1 0}

test buffer-deck-2 {the wiring estimate grows with the second stage's fingers} -body {
    set deck [sizing::buffer::delay_deck caloxa__clkbuf_4 \
        [dict create 1 [dict merge [swept 1] {m2 4}]] models.spice gmin=1e-18]
    list [regexp -line {^Cload_1 x1 0 50f$} $deck] [regexp -line {^Cwiring_1 x1 0 1.2f$} $deck]
} -result {1 1}

test buffer-deck-3 {an extracted netlist gets no wiring estimate} -body {
    set deck [sizing::buffer::delay_deck caloxa__buf_2 \
        [dict create 1 [dict merge [swept 1] {wiring {output 0}}]] models.spice gmin=1e-18]
    regexp -line {^Cwiring} $deck
} -result 0

test buffer-deck-4 {ports tie by name, not by position} -body {
    set deck [sizing::buffer::delay_deck caloxa__buf_2 \
        [dict create 1 [swept 1 {A X VPWR VGND VPB VNB}]] models.spice gmin=1e-18]
    regexp -line {^X1 a x1 vpwr 0 vpwr 0 caloxa__buf_2_1$} $deck
} -result 1

test buffer-deck-5 {a subcircuit with a port the bench lacks fails} -body {
    sizing::buffer::delay_deck caloxa__buf_2 \
        [dict create 1 [swept 1 {VPWR VGND VPB VNB A Y}]] models.spice gmin=1e-18
} -returnCodes error -result {caloxa__buf_2_1 has port Y, which the bench does not drive}

test buffer-deck-6 {the leakage deck holds both input states with VPWR and VPB apart} -body {
    set deck [sizing::leakage_deck caloxa__buf_2 [dict create 1 [swept 1]] models.spice gmin=1e-18]
    list \
        [regexp -line {^X1_0 vpwr_1_0 0 vpb_1_0 0 a0 x1_0 caloxa__buf_2_1$} $deck] \
        [regexp -line {^X1_1 vpwr_1_1 0 vpb_1_1 0 a1 x1_1 caloxa__buf_2_1$} $deck] \
        [regexp -line {^VA1 a1 0 3.6$} $deck] \
        [regexp -line {^\.temp 125$} $deck]
} -result {1 1 1 1}

# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------

test buffer-merge-1 {delays, slews and currents join their points} -body {
    set merged [sizing::buffer::merge [list [swept 1] [swept 2]] \
        [sizing::read_file [case buffer_log_delay.txt]] \
        [sizing::read_file [case buffer_log_leakage.txt]]]
    lmap point $merged {
        list [format %.4f [dict get $point delay]] [format %.4f [dict get $point slew]] \
            [dict get $point state] [format %.1f [dict get $point total]] \
            [format %.2f [dict get $point mean]]
    }
} -result {{0.8573 1.0189 0 100.1 76.05} {0.6000 0.4500 0 300.0 250.50}}

test buffer-merge-2 {a slew missing from the log fails} -body {
    sizing::buffer::merge [list [swept 1] [swept 2]] \
        [sizing::read_file [case buffer_log_no_slew.txt]] \
        [sizing::read_file [case buffer_log_leakage.txt]]
} -returnCodes error -result {no value for slewfall_2 in the ngspice output}

test buffer-merge-3 {a negative slew fails} -body {
    sizing::buffer::merge [list [swept 1] [swept 2]] \
        [sizing::read_file [case buffer_log_negative_slew.txt]] \
        [sizing::read_file [case buffer_log_leakage.txt]]
} -returnCodes error -result {non-positive transition at point 2: rise 0.4 ns, fall -0.45 ns}

# ----------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------

set targets [dict create delay 0.85 slew 0.51]

test buffer-choose-1 {lower leakage wins in either order} -body {
    set a [point name a total 90.0]
    set b [point name b total 110.0]
    list [dict get [sizing::buffer::choose [list $a $b] $targets 12] name] \
        [dict get [sizing::buffer::choose [list $b $a] $targets 12] name]
} -result {a a}

test buffer-choose-2 {a slew one femtosecond past the target is refused} -body {
    set a [point name a total 90.0 slew 0.510001]
    set b [point name b total 110.0 slew 0.51]
    dict get [sizing::buffer::choose [list $a $b] $targets 12] name
} -result b

test buffer-choose-3 {a delay one femtosecond past the target is refused} -body {
    set a [point name a total 90.0 delay 0.850001]
    set b [point name b total 110.0 delay 0.85]
    dict get [sizing::buffer::choose [list $a $b] $targets 12] name
} -result b

test buffer-choose-4 {without a transition target a slow edge is kept} -body {
    set a [point name a total 90.0 slew 2.0]
    dict get [sizing::buffer::choose [list $a] {delay 0.85 slew {}} 12] name
} -result a

test buffer-choose-5 {no point within the transition target fails} -body {
    sizing::buffer::choose [list [point slew 0.6]] $targets 12
} -returnCodes error -result {no point meets the 0.51 ns transition target}

test buffer-choose-6 {a point without a slew fails} -body {
    sizing::buffer::choose [list [dict remove [point] slew]] $targets 12
} -returnCodes error -match glob -result {point without a numeric slew: *}

# ----------------------------------------------------------------------
# Reports and schematics
# ----------------------------------------------------------------------

test buffer-report-1 {each committed report has one chosen point with both states} -body {
    lmap cell $buffers {
        set chosen [sizing::buffer::chosen_point [report $cell]]
        list [dict size [dict get $chosen states]] [expr {[dict get $chosen sites] <=
            [dict get [sizing::buffer::settings $cell] budget]}]
    }
} -result {{2 1} {2 1}}

test buffer-report-2 {each chosen point meets its targets} -body {
    lmap cell $buffers {
        set chosen [sizing::buffer::chosen_point [report $cell]]
        set targets [sizing::buffer::targets $cell]
        list [expr {[dict get $chosen delay] <= [dict get $targets delay]}] \
            [expr {[dict get $targets slew] eq "" || [dict get $chosen slew] <= [dict get $targets slew]}]
    }
} -result {{1 1} {1 1}}

test buffer-report-3 {each chosen point is the least leaky of its report that meets the targets} -body {
    lmap cell $buffers {
        set tables [sizing::read_report [report $cell] [sizing::buffer::layouts]]
        set points [dict get $tables Points points]
        set best [sizing::buffer::choose $points [sizing::buffer::targets $cell] \
            [dict get [sizing::buffer::settings $cell] budget]]
        set chosen [lindex [dict get $tables Choice points] 0]
        expr {$best eq $chosen}
    }
} -result {1 1}

test buffer-report-4 {each schematic carries its report's chosen point} -body {
    lmap cell $buffers {
        sizing::buffer::check_schematic $cell [report $cell] [schematic $cell]
    }
} -result {ok ok}

test buffer-report-5 {a schematic one grid step off its report fails} -setup {
    file mkdir $scratch
    set chosen [sizing::buffer::chosen_point [report caloxa__buf_2]]
    set path [file join $scratch buf_2_off.sch]
    set changes [dict create MP2 [dict create W [sizing::snap [expr {[dict get $chosen wp2] + 0.005}]]]]
    sizing::write_file $path [sizing::resize_schematic \
        [sizing::read_file [schematic caloxa__buf_2]] $changes $path]
} -body {
    sizing::buffer::check_schematic caloxa__buf_2 [report caloxa__buf_2] $path
} -returnCodes error -match glob -result {*buf_2_off.sch differs from *caloxa__buf_2.txt: MP2 W *}

test buffer-report-6 {an inverter's report does not read as a buffer's} -body {
    sizing::buffer::chosen_point [report caloxa__inv_1]
} -returnCodes error -match glob -result {*has no table of points}

test buffer-report-8 {each drawn buffer meets its limits after extraction} -body {
    lmap cell $buffers {
        sizing::buffer::check_drawn_delay $cell [report $cell]
    }
} -result {ok ok}

# Copy of a committed report with one figure of the extracted row replaced
proc drawn_case {cell key value} {
    file mkdir $::scratch
    set lines {}
    foreach line [split [sizing::read_file [report $cell]] \n] {
        if {[regexp {^  extracted } $line]} {
            set fields [regexp -all -inline {\S+} $line]
            set index [lsearch -exact {netlist rise fall delay slew leakage0 leakage1} $key]
            set line "  [join [lreplace $fields $index $index $value] {  }]"
        }
        lappend lines $line
    }
    set path [file join $::scratch ${cell}_$key.txt]
    sizing::write_file $path [join $lines \n]
    return $path
}

test buffer-report-9 {an extracted delay one picosecond past the limit fails, and one at it passes} -body {
    list \
        [catch {sizing::buffer::check_drawn_delay caloxa__buf_2 \
            [drawn_case caloxa__buf_2 delay 0.9010]} message] $message \
        [sizing::buffer::check_drawn_delay caloxa__buf_2 [drawn_case caloxa__buf_2 delay 0.9000]]
} -match glob -result {1 {*extracted delay 0.9010 ns exceeds the 0.90 ns limit of caloxa__buf_2} ok}

test buffer-report-10 {an extracted slew past the clkbuf_4 limit fails, and buf_2 has none} -body {
    list \
        [catch {sizing::buffer::check_drawn_delay caloxa__clkbuf_4 \
            [drawn_case caloxa__clkbuf_4 slew 0.6010]} message] $message \
        [sizing::buffer::check_drawn_delay caloxa__buf_2 [drawn_case caloxa__buf_2 slew 5.0]]
} -match glob -result {1 {*extracted slew 0.6010 ns exceeds the 0.60 ns limit of caloxa__clkbuf_4} ok}

test buffer-report-7 {a missing report fails} -body {
    sizing::buffer::chosen_point [case buffer_report_absent.txt]
} -returnCodes error -match glob -result {cannot read sizing report *buffer_report_absent.txt}

# ----------------------------------------------------------------------
# Hand-written decks
# ----------------------------------------------------------------------

source [file join $cases hand_deck.tcl]

proc deck_values {deck} {
    return [hand_values $deck [file join $::scratch hand]]
}

# L, W, nf and m of every device line of a deck
proc deck_sizes {deck} {
    set sizes {}
    foreach {all type length width fingers copies} [regexp -all -inline -line \
            {^X\S+\s.*sky130_fd_pr__([np])fet_g5v0d10v5\s+L=(\S+)\s+W=(\S+)\s+nf=(\S+)\s.*\sm=(\S+)$} \
            [sizing::read_file [case $deck]]] {
        lappend sizes [list $type $length $width $fingers $copies]
    }
    return $sizes
}

test buffer-hand-1 {the hand-written decks carry the chosen buf_2 and the sign-off options} -body {
    set chosen [sizing::buffer::chosen_point [report caloxa__buf_2]]
    set misses {}
    foreach {deck count} {buf_hand_ss.spice 4 buf_hand_ff.spice 8} {
        set sizes [deck_sizes $deck]
        if {[llength $sizes] != $count} {
            lappend misses "$deck has [llength $sizes] devices instead of $count"
        }
        foreach size $sizes {
            lassign $size type length width fingers copies
            set long [dict get $chosen [expr {$type eq "n" ? "nlength" : "plength"}]]
            set widths [lmap key [expr {$type eq "n" ? {wn1 wn2} : {wp1 wp2}}] {dict get $chosen $key}]
            set counts [list [dict get $chosen m1] [dict get $chosen m2]]
            if {abs($length - $long) > 1e-6 || $fingers != 1
                    || abs($width - [lindex $widths 0]) > 1e-6 || abs($width - [lindex $widths 1]) > 1e-6
                    || $copies != [lindex $counts 0] || $copies != [lindex $counts 1]} {
                lappend misses "$deck: $size"
            }
        }
        set option ".option [sizing::spice_options $config]"
        if {![regexp -line -- "^[string map {. \\. + \\+} $option]\$" [sizing::read_file [case $deck]]]} {
            lappend misses "$deck lacks $option"
        }
    }
    set misses
} -result {}

test buffer-hand-2 {chosen buf_2 delays and slews agree with a hand-written deck} -body {
    set chosen [sizing::buffer::chosen_point [report caloxa__buf_2]]
    set values [deck_values buf_hand_ss.spice]
    set misses {}
    foreach {name figure} [list \
            tplh [dict get $chosen rise] tphl [dict get $chosen fall] \
            slew [dict get $chosen slew]] {
        if {$name eq "slew"} {
            set have [expr {max([dict get $values trise], [dict get $values tfall]) * 1e9}]
        } else {
            set have [expr {[dict get $values $name] * 1e9}]
        }
        lappend misses [agree $name $have $figure]
    }
    string trim [join $misses]
} -result {}

test buffer-hand-3 {chosen buf_2 leakage agrees with a hand-written deck} -body {
    set chosen [sizing::buffer::chosen_point [report caloxa__buf_2]]
    set values [deck_values buf_hand_ff.spice]
    set misses {}
    foreach state {0 1} {
        set parts [dict get $chosen states $state]
        lappend misses \
            [agree "A=$state VPWR" [dict get $values vpwr_a$state] [dict get $parts vpwr] 0.005] \
            [agree "A=$state VPB" [dict get $values vpb_a$state] [dict get $parts vpb] 0.005]
    }
    string trim [join $misses]
} -result {}

# With the input high the second stage's PMOS is off with its drain at
# VGND, so its drain junction draws from VPB. With the input low that
# junction sits at zero bias, yet the first stage's PMOS drain is low.
test buffer-hand-4 {each state draws VPB current through one PMOS drain junction} -body {
    set values [deck_values buf_hand_ff.spice]
    dict with values {}
    list [expr {$vpb_a0 > 0}] [expr {$vpb_a1 > 0}] [expr {$vpwr_a0 > 100 * $vpb_a0}]
} -result {1 1 1}

# The sweep's own path, from the schematic through xschem to its decks,
# run on the chosen point alone, must match the hand-written decks far
# closer than the report's rounding
test buffer-path-1 {the sweep's netlist and decks at the chosen buf_2 match the hand-written decks} -setup {
    set folder [file join $scratch path]
} -body {
    set chosen [sizing::buffer::chosen_point [report caloxa__buf_2]]
    set point [dict filter $chosen key nlength plength wn1 wp1 m1 wn2 wp2 m2 sites]
    set netlisted [sizing::netlist_points caloxa__buf_2 [list $point] [file join $folder points]]
    set figures [lindex [sizing::simulate caloxa__buf_2 \
        [list [dict create 1 [lindex $netlisted 0]]] $folder [sizing::models] \
        [sizing::spice_options $config]] 0]
    set delays [deck_values buf_hand_ss.spice]
    set currents [deck_values buf_hand_ff.spice]
    set saved $::tolerance
    set ::tolerance 0.002
    set misses {}
    foreach {name key} {tplh rise tphl fall trise slewrise tfall slewfall} {
        lappend misses [agree $key [expr {[dict get $delays $name] * 1e9}] \
            [dict get $figures $key] 0 sweep]
    }
    foreach state {0 1} {
        set parts [dict get $figures states $state]
        lappend misses [agree "A=$state total" \
            [expr {[dict get $currents vpwr_a$state] + [dict get $currents vpb_a$state]}] \
            [expr {[dict get $parts vpwr] + [dict get $parts vpb]}] 0 sweep]
    }
    set ::tolerance $saved
    string trim [join $misses]
} -cleanup {
    file delete -force $folder
} -result {}

# ----------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------

set failed $::tcltest::numTests(Failed)
file delete -force $scratch
cleanupTests
exit [expr {$failed > 0}]
