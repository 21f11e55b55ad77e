# ----------------------------------------------------------------------
# tie.test   Tests of the tie cell's sizing record
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root sizing tie.tcl]

set cell      caloxa__conb_1
set report    [file join $root sizing reports $cell.txt]
set schematic [file join $root cells $cell $cell.sch]
set config    [file join $root signoff library.toml]
set scratch   [file join $root build sizing tie_test_[pid]]

proc case {name} {
    return [file join $::cases $name]
}

proc read_case {name} {
    return [sizing::read_file [case $name]]
}

# A point with the fields that the choice reads, figures in mV and pA
proc point {args} {
    return [dict merge [dict create total 0.0 area 0.84 \
        high_typical 50.0 low_typical 50.0 high_slow 80.0 low_slow 80.0] $args]
}

# A netlisted point as the decks take it
proc netlisted {index} {
    return [dict create design caloxa__conb_1 nlength 0.50 wn 0.420 plength 0.50 \
        wp 1.260 fingers 1 sites 5 area 1.26 netlist points/caloxa__conb_1_$index.spice \
        subcircuit caloxa__conb_1_$index ports {VPWR VGND VPB VNB HI LO}]
}

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------

test tie-target-1 {the target is 85 percent of 100 mV} -body {
    sizing::tie::target
} -result 85.0

test tie-settings-1 {a cell without settings fails} -body {
    sizing::tie::settings caloxa__missing_1
} -returnCodes error -result {no tie sizing settings for cell caloxa__missing_1}

test tie-flavour-1 {the tie cell takes its own procedures in the sweep engine} -body {
    sizing::flavour caloxa__conb_1
} -result ::sizing::tie

test tie-corner-1 {output corners from the locked limits, leakage from the corner file} -body {
    lmap use {typical slow leakage} {
        set conditions [sizing::tie::corner $use]
        dict with conditions {}
        list $name $process $vdd $temp
    }
} -result {{tt_025C_3v30 tt 3.3 25} {ss_100C_3v00 ss 3.0 100} {ff_125C_3v60 ff 3.6 125}}

test tie-corner-2 {a use without a corner fails} -body {
    sizing::tie::corner hold
} -returnCodes error -result {no hold corner in the tie sweep settings}

# ----------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------

test tie-candidates-1 {the rival's grid crosses four lengths, three N and seven P widths} -body {
    lassign [sizing::tie::candidates conb_pair] points refused
    list [llength $points] $refused [sizing::tie::lengths conb_pair] [sizing::finger_widths] \
        [sizing::tie::p_widths]
} -result {336 0 {0.50 0.60 0.70 0.93} {0.420 0.540 0.660} {0.420 0.630 0.840 1.050 1.260 1.470 1.600}}

test tie-candidates-2 {every point of the rival fits 4 sites, and 0.01 um past the longest does not} -body {
    lassign [sizing::tie::candidates conb_pair] points refused
    set misses {}
    foreach point $points {
        dict with point {}
        if {$sites != 4 || $fingers != 1 || abs($area - ($wn * $nlength + $wp * $plength)) > 1e-9} {
            lappend misses $point
        }
    }
    list $misses [template::sites_for 0.94 1]
} -result {{} 5}

test tie-candidates-3 {the held design fits 5 sites with one gate at the least length, and none fits 4} -body {
    lassign [sizing::tie::candidates $cell] points refused
    set lengths [lsort -unique [lmap point $points {list [dict get $point nlength] [dict get $point plength]}]]
    set sites [lsort -unique [lmap point $points {dict get $point sites}]]
    list [llength $points] $refused $lengths $sites
} -result {25 311 {{0.50 0.50} {0.50 0.60} {0.50 0.63} {0.60 0.50} {0.63 0.50}} 5}

# Two gates, a shared column and two end columns, with 0.23 um margins:
# 2.40 um is 5 sites, and one grid step more is 6
test tie-candidates-4 {the held width steps at the shared column and at 2.40 um} -body {
    set point [dict create wn 0.420 wp 0.420 nlength 0.50 plength 0.63]
    set plain [sizing::tie::sites $cell $point]
    set past [sizing::tie::sites $cell [dict replace $point plength 0.635]]
    set stepped [sizing::tie::sites $cell [dict replace $point wp 1.260 plength 0.58]]
    set stepped_past [sizing::tie::sites $cell [dict replace $point wp 1.260 plength 0.585]]
    list $plain $past $stepped $stepped_past
} -result {5 6 5 6}

test tie-candidates-5 {the held gate area counts both holders} -body {
    format %.4f [sizing::tie::area $cell [dict create wn 0.42 wp 1.26 nlength 0.5 plength 0.6]]
} -result 1.4280

# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

test tie-deck-1 {each point has a copy with HI sourcing and one with LO sinking} -body {
    set deck [sizing::tie::output_deck $cell [dict create 1 [netlisted 1] 2 [netlisted 2]] \
        models.spice gmin=1e-18 slow]
    list \
        [regexp -all -line {^\.lib models\.spice ss$} $deck] \
        [regexp -all -line {^\.option gmin=1e-18$} $deck] \
        [regexp -all -line {^\.temp 100$} $deck] \
        [regexp -all -line {^VPWR vpwr 0 3\.0$} $deck] \
        [regexp -all -line {^Xhigh_(\d) vpwr 0 vpwr 0 hi_\1 free_lo_\1 caloxa__conb_1_\1$} $deck] \
        [regexp -all -line {^Ihigh_(\d) hi_\1 0 10u$} $deck] \
        [regexp -all -line {^Xlow_(\d) vpwr 0 vpwr 0 free_hi_\1 lo_\1 caloxa__conb_1_\1$} $deck] \
        [regexp -all -line {^Ilow_(\d) vpwr lo_\1 10u$} $deck] \
        [regexp -all -line {^let high_(\d) = v\(vpwr\) - v\(hi_\1\)$} $deck] \
        [regexp -all -line {^let low_(\d) = v\(lo_\1\)$} $deck]
} -result {1 1 1 1 2 2 2 2 2 2}

test tie-deck-2 {leakage deck gives each point its own VPWR and VPB with outputs open} -body {
    set deck [sizing::tie::leakage_deck $cell [dict create 1 [netlisted 1] 2 [netlisted 2]] \
        models.spice gmin=1e-18]
    list \
        [regexp -all -line {^\.lib models\.spice ff$} $deck] \
        [regexp -all -line {^\.temp 125$} $deck] \
        [regexp -all -line {^Vvp(wr|b)_\d vp(wr|b)_\d 0 3\.6$} $deck] \
        [regexp -all -line {^X(\d) vpwr_\1 0 vpb_\1 0 hi_\1 lo_\1 caloxa__conb_1_\1$} $deck] \
        [regexp -all -line {^Xwell_(\d) 0 vpb_\1 sky130_fd_pr__model__parasitic__diode_pd2nw area=5\.7720 perim=2\.40$} $deck] \
        [regexp -all -line {^print i\(vvpwr_(\d)\) i\(vvpb_\1\) v\(hi_\1\) v\(lo_\1\)$} $deck]
} -result {1 1 4 2 2 2}

test tie-deck-3 {power-up deck holds three starts, with the holders' gates, and ramps the fourth} -body {
    set deck [sizing::tie::power_deck $cell [dict create 1 [netlisted 1]] \
        models.spice gmin=1e-18 typical -40]
    list \
        [regexp -all -line {^\.option method=gear$} $deck] \
        [regexp -all -line {^\.temp -40$} $deck] \
        [regexp -all -line {^VRAMP ramp 0 PWL\(0 0 1e-05 3\.3\)$} $deck] \
        [regexp -all -line {^X1_(low|high|wrong) vpwr 0 vpwr 0 hi_1_\1 lo_1_\1 caloxa__conb_1_1$} $deck] \
        [regexp -all -line {^X1_ramp ramp 0 ramp 0 hi_1_ramp lo_1_ramp caloxa__conb_1_1$} $deck] \
        [regexp -all -line {^\.ic v\(hi_1_low\)=0 v\(lo_1_low\)=0 v\(x1_low\.hold_low\)=0 v\(x1_low\.hold_high\)=0 .* v\(hi_1_wrong\)=0 v\(lo_1_wrong\)=3\.3 v\(x1_wrong\.hold_low\)=3\.3 v\(x1_wrong\.hold_high\)=0$} $deck] \
        [regexp -all -line {^tran 10n 0\.1 0 1e-06$} $deck] \
        [regexp -all -line {^print settled_1_(low|high|wrong|ramp)$} $deck]
} -result {1 1 1 3 1 1 1 4}

test tie-deck-4 {the rival's power-up deck holds only its outputs} -body {
    set point [dict replace [netlisted 1] design conb_pair subcircuit conb_pair_1]
    set deck [sizing::tie::power_deck conb_pair [dict create 1 $point] \
        models.spice gmin=1e-18 slow 125]
    list [regexp -all -line {^\.temp 125$} $deck] [regexp -all {hold_} $deck] \
        [regexp -all -line {^\.ic v\(hi_1_low\)=0 v\(lo_1_low\)=0 v\(hi_1_high\)=3 v\(lo_1_high\)=3 v\(hi_1_wrong\)=0 v\(lo_1_wrong\)=3$} $deck]
} -result {1 0 1}

# ----------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------

test tie-merge-1 {outputs become mV and source currents become pA drawn} -body {
    set merged [sizing::tie::merge [list [netlisted 1] [netlisted 2]] \
        [read_case tie_log_outputs_typical.txt] [read_case tie_log_outputs_slow.txt] \
        [read_case tie_log_leakage.txt]]
    lmap point $merged {
        dict with point {}
        format "%.3f %.3f %.3f %.3f %.3f %.3f %.3f" $high_typical $low_typical \
            $high_slow $low_slow $vpwr $vpb $total
    }
} -result {{57.795 52.307 80.536 81.195 0.250 0.040 0.290} {178.142 47.120 270.890 73.100 -0.001 0.003 0.002}}

test tie-merge-2 {a missing value fails} -body {
    sizing::tie::outputs [read_case tie_log_outputs_missing.txt] 2 typical
} -returnCodes error -result {no value for low_2 in the ngspice output}

test tie-merge-3 {a garbled value fails} -body {
    sizing::tie::outputs [read_case tie_log_outputs_garbled.txt] 2 typical
} -returnCodes error -result {unparsed value for high_2: 1.78x1419e-01}

test tie-merge-4 {an ngspice error in the log fails} -body {
    sizing::check_log [read_case tie_log_outputs_error.txt]
} -returnCodes error -result {ngspice reported: Error: no such vector hi_2}

test tie-merge-5 {an output beyond its rail fails} -body {
    sizing::tie::outputs [read_case tie_log_outputs_wrong_sense.txt] 2 typical
} -returnCodes error -match glob -result {point 1 at the typical corner has HI -57.79 mV below VPWR*wrong sense}

test tie-merge-6 {a point held in another state at the leakage corner fails} -body {
    sizing::tie::leakages [read_case tie_log_leakage_wrong_state.txt] 2
} -returnCodes error -result {point 2 holds HI at 1.21 V and LO at 2.39 V at the leakage corner}

test tie-merge-7 {a missing log fails} -body {
    sizing::tie::outputs [sizing::read_file [case tie_log_absent.txt]] 1 typical
} -returnCodes error -match glob -result {couldn't open *tie_log_absent.txt*}

test tie-power-1 {power-up figures read back, settled times in us} -body {
    set rows [lindex [sizing::tie::power_figures [read_case tie_log_power.txt] 1 typical 25] 0]
    list [lmap {start row} $rows {format "%s %.4f %.4f %.4f" $start \
        [dict get $row high] [dict get $row low] [dict get $row settled]}] \
        [sizing::tie::power_misses [dict values $rows] 3.3]
} -result {{{low 3.3000 -0.0000 0.0001} {high 3.3000 -0.0000 0.0001} {wrong 3.3000 -0.0000 208.5031} {ramp 3.3000 -0.0000 9.1827}} {}}

test tie-power-2 {a start settled after half the run is a miss} -body {
    set rows [lindex [sizing::tie::power_figures [read_case tie_log_power_late.txt] 1 typical -40] 0]
    sizing::tie::power_misses [dict values $rows] 3.3
} -result {{typical at -40 C from wrong: HI 3.3000 V, LO -0.0000 V, settled at 50001.000 us}}

test tie-power-3 {a start that ends 2 mV short of VPWR is a miss} -body {
    set rows [lindex [sizing::tie::power_figures [read_case tie_log_power_short.txt] 1 typical 25] 0]
    sizing::tie::power_misses [dict values $rows] 3.3
} -result {{typical at 25 C from wrong: HI 3.2980 V, LO -0.0000 V, settled at 208.503 us}}

test tie-power-4 {a missing settled time fails} -body {
    sizing::tie::power_figures [read_case tie_log_power_missing.txt] 1 typical 25
} -returnCodes error -result {no value for settled_1_ramp in the ngspice output}

# ----------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------

test tie-choose-1 {a figure just past the target is refused, one just inside taken} -body {
    set misses {}
    foreach key {high_typical low_typical high_slow low_slow} {
        set past   [point $key 85.001 area 0.50]
        set inside [point $key 84.999 area 0.90]
        set chosen [sizing::tie::choose [list $past $inside] 85.0]
        if {[dict get $chosen area] != 0.90} {
            lappend misses $key
        }
    }
    set misses
} -result {}

test tie-choose-2 {a point just past the target alone fails} -body {
    sizing::tie::choose [list [point low_slow 85.001]] 85.0
} -returnCodes error -result {no point keeps both outputs within 85.0 mV of their rails}

test tie-choose-3 {lower leakage wins over smaller area, both orders} -body {
    set lean  [point total 0.010 area 0.90]
    set small [point total 0.020 area 0.50]
    list \
        [dict get [sizing::tie::choose [list $lean $small] 85.0] area] \
        [dict get [sizing::tie::choose [list $small $lean] 85.0] area]
} -result {0.90 0.90}

test tie-choose-4 {equal leakage goes to the smaller area, both orders} -body {
    set large [point area 0.9450]
    set small [point area 0.8400]
    list \
        [dict get [sizing::tie::choose [list $large $small] 85.0] area] \
        [dict get [sizing::tie::choose [list $small $large] 85.0] area]
} -result {0.8400 0.8400}

test tie-choose-5 {leakage equal to 0.001 pA goes to the smaller area, both orders} -body {
    set large [point total 0.0001 area 0.9450]
    set small [point total 0.0004 area 0.8400]
    list \
        [dict get [sizing::tie::choose [list $large $small] 85.0] area] \
        [dict get [sizing::tie::choose [list $small $large] 85.0] area]
} -result {0.8400 0.8400}

test tie-choose-6 {equal leakage and area go to the lower worst figure, both orders} -body {
    set tight [point high_slow 84.0]
    set loose [point high_slow 70.0]
    list \
        [dict get [sizing::tie::choose [list $tight $loose] 85.0] high_slow] \
        [dict get [sizing::tie::choose [list $loose $tight] 85.0] high_slow]
} -result {70.0 70.0}

test tie-choose-7 {an empty candidate list fails} -body {
    sizing::tie::choose {} 85.0
} -returnCodes error -result {no candidate points}

test tie-choose-8 {a point without leakage fails} -body {
    sizing::tie::choose [list [dict remove [point] total]] 85.0
} -returnCodes error -match glob -result {point without a numeric total*}

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

test tie-report-1 {chosen point reads back} -body {
    set chosen [sizing::tie::chosen_point [case tie_report_good.txt]]
    dict with chosen {}
    list $nlength $wn $plength $wp $area $high_slow $low_slow $total
} -result {0.50 0.420 0.50 1.260 0.8400 80.54 81.20 0.000}

test tie-report-2 {a missing report fails} -body {
    sizing::tie::chosen_point [case tie_report_missing.txt]
} -returnCodes error -match glob -result {cannot read tie sizing report *tie_report_missing.txt}

test tie-report-3 {a garbled row fails} -body {
    sizing::tie::chosen_point [case tie_report_garbled.txt]
} -returnCodes error -match glob -result {*line 16: garbled row:*0.90x0*}

test tie-report-4 {a report without the banner fails} -body {
    sizing::tie::chosen_point [case tie_report_no_banner.txt]
} -returnCodes error -match glob -result {*does not start with the tie sizing banner}

test tie-report-5 {two chosen points fail} -body {
    sizing::tie::chosen_point [case tie_report_two_choices.txt]
} -returnCodes error -match glob -result {*2 chosen points instead of one}

test tie-report-6 {committed report lists every point of the sweep} -body {
    set tables [sizing::tie::read_report $report]
    set keys {nlength wn plength wp}
    set listed [lmap values [dict get $tables Points points] {dict filter $values key {*}$keys}]
    set swept [lmap values [lindex [sizing::tie::candidates $cell] 0] {dict filter $values key {*}$keys}]
    expr {$listed eq $swept}
} -result 1

test tie-report-7 {committed report's choice is the choice of its own table} -body {
    set tables [sizing::tie::read_report $report]
    set again [sizing::tie::choose [dict get $tables Points points] [sizing::tie::target]]
    expr {$again eq [sizing::tie::chosen_point $report]}
} -result 1

test tie-report-8 {committed report's chosen point and drawn cell power up from every start} -body {
    set tables [sizing::tie::read_report $report]
    set misses {}
    foreach section {Power-up {Drawn cell}} {
        if {![dict exists $tables $section starts]} {
            lappend misses "no power-up table in $section"
            continue
        }
        set rows [dict get $tables $section starts]
        foreach row $rows {
            set vdd [dict get [sizing::tie::corner [dict get $row corner]] vdd]
            lappend misses {*}[sizing::tie::power_misses [list $row] $vdd]
        }
        set runs [lsort -unique [lmap row $rows {
            list [dict get $row corner] [dict get $row temp] [dict get $row start]}]]
        if {[llength $rows] != 24 || [llength $runs] != 24} {
            lappend misses "$section has [llength $rows] rows of [llength $runs] runs"
        }
    }
    set misses
} -result {}

test tie-schematic-1 {the schematic holds the report's chosen point} -body {
    sizing::tie::check_schematic $cell $report $schematic
} -result ok

test tie-schematic-2 {a schematic off the chosen point fails} -body {
    sizing::tie::check_schematic $cell $report [case conb_1_off_point.sch]
} -returnCodes error -match glob -result {*differs from *: MP W 1.05, report 1.260}

test tie-schematic-3 {a holder off its length fails} -body {
    sizing::tie::check_schematic $cell $report [case conb_1_holder_off.sch]
} -returnCodes error -match glob -result {*differs from *: MNH L 0.6, report 0.50}

# ----------------------------------------------------------------------
# Hand checks
# ----------------------------------------------------------------------

# Values printed as name = value by a hand-written deck
proc deck_values {deck} {
    set folder [file join $::scratch hand]
    file mkdir $folder
    file copy -force [case $deck] $folder
    sizing::write_file [file join $folder .spiceinit] [sizing::spiceinit]\n
    set start [pwd]
    cd $folder
    try {
        set output [exec ngspice -b $deck 2>@1]
    } finally {
        cd $start
    }
    sizing::check_log $output
    return [sizing::read_values $output {hi_drop_mv lo_rise_mv}]
}

# HI and LO differ by a tenth at tt, so 2 percent catches a factor of 2,
# HI and LO swapped, and a load of the wrong sense
test tie-hand-1 {the chosen point's outputs at tt agree with a hand-written deck} -body {
    set chosen [sizing::tie::chosen_point $report]
    set values [deck_values conb_hand_tt.spice]
    set misses {}
    foreach {name key} {hi_drop_mv high_typical lo_rise_mv low_typical} {
        set have [dict get $values $name]
        set want [dict get $chosen $key]
        if {abs($have - $want) > 0.02 * abs($want)} {
            lappend misses "$name: hand-written deck $have, report $want"
        }
    }
    set misses
} -result {}

test tie-hand-2 {the hand-written deck carries the chosen sizes and sign-off options} -body {
    set chosen [sizing::tie::chosen_point $report]
    set text [read_case conb_hand_tt.spice]
    set misses {}
    set count 0
    foreach {all holder kind length width} [regexp -all -inline -line \
            {^XM[NP](H?)\d\s.*sky130_fd_pr__([np])fet_g5v0d10v5\s+L=(\S+)\s+W=(\S+)} $text] {
        incr count
        if {$holder eq "H"} {
            set wanted $sizing::min_width
            set long [dict get $chosen [expr {$kind eq "n" ? "plength" : "nlength"}]]
        } else {
            set wanted [dict get $chosen [expr {$kind eq "n" ? "wn" : "wp"}]]
            set long [dict get $chosen [expr {$kind eq "n" ? "nlength" : "plength"}]]
        }
        if {abs($length - $long) > 1e-6 || abs($width - $wanted) > 1e-6} {
            lappend misses "$kind$holder L=$length W=$width"
        }
    }
    if {$count != 8} {
        lappend misses "$count devices, not 8"
    }
    if {![regexp -line "^\\.option [sizing::spice_options $config]\$" $text]} {
        lappend misses "no .option [sizing::spice_options $config]"
    }
    set misses
} -result {}

# With HI at VPWR and LO at VGND every junction and channel of the cell
# sits at zero bias, so the held state draws the nwell junction alone. A
# hand-written deck of the cell and that junction gives the same figure
# within 1 percent, which catches the junction lost or counted twice.
test tie-hand-3 {the chosen point's leakage agrees with a hand-written deck at ff} -body {
    set chosen [sizing::tie::chosen_point $report]
    set folder [file join $::scratch hand_ff]
    file mkdir $folder
    file copy -force [case conb_hand_ff.spice] $folder
    sizing::write_file [file join $folder .spiceinit] [sizing::spiceinit]\n
    set start [pwd]
    cd $folder
    try {
        set output [exec ngspice -b conb_hand_ff.spice 2>@1]
    } finally {
        cd $start
    }
    sizing::check_log $output
    set hand [dict get [sizing::read_values $output leakage_pa] leakage_pa]
    set have [dict get $chosen total]
    list [expr {abs($have - $hand) <= 0.01 * $hand}] [expr {$hand > 1.0}]
} -result {1 1}

# ----------------------------------------------------------------------
# Sweep command
# ----------------------------------------------------------------------

# Exit status and output of the command without some variables
proc command {unset args} {
    set line [list env]
    foreach name $unset {
        lappend line -u $name
    }
    lappend line [info nameofexecutable] [file join $::root sizing tie.tcl] {*}$args
    set status [catch {exec {*}$line 2>@1} output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

test tie-command-1 {an unknown cell stops the sweep with a message} -body {
    command {} caloxa__missing_1
} -result {1 {sizing: no tie sizing settings for cell caloxa__missing_1}}

test tie-command-2 {a missing kit stops the sweep and keeps the report} -body {
    set before [sizing::read_file $report]
    list {*}[command PDK_ROOT $cell] [expr {[sizing::read_file $report] eq $before}]
} -result {1 {sizing: PDK_ROOT is not set} 1}

test tie-command-3 {the sweep wants one cell} -body {
    lindex [command {}] 0
} -result 2

test tie-command-4 {a missing extracted netlist stops the sweep and keeps the report} -body {
    set before [sizing::read_file $report]
    list {*}[command {} $cell [case tie_extracted_absent.spice]] \
        [expr {[sizing::read_file $report] eq $before}]
} -match glob -result {1 {sizing: cannot read extracted netlist *tie_extracted_absent.spice} 1}

# ----------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------

set failed $::tcltest::numTests(Failed)
file delete -force $scratch
cleanupTests
exit [expr {$failed > 0}]
