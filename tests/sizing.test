# ----------------------------------------------------------------------
# sizing.test   Tests of the sizing sweep, its choice and report
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root sizing sizing.tcl]

set cell      caloxa__inv_1
set report    [file join $root sizing reports $cell.txt]
set schematic [file join $root cells $cell $cell.sch]
set config    [file join $root signoff library.toml]
set scratch   [file join $root build sizing test_[pid]]

proc case {name} {
    return [file join $::cases $name]
}

# A point with the fields that the choice reads
proc point {args} {
    return [dict merge [dict create sites 4 delay 0.40 total 100.0] $args]
}

# Tolerance of the comparison with the hand-written decks
set tolerance 0.02

# Mismatch text, empty when a figure agrees within a relative tolerance
# or within floor, which covers the rounding of the report
proc agree {name have want {floor 0}} {
    if {abs($have - $want) <= max($::tolerance * abs($want), $floor)} {
        return ""
    }
    return "$name: hand-written deck [format %.6g $have], report $want"
}

# ----------------------------------------------------------------------
# Settings and inputs
# ----------------------------------------------------------------------

test sizing-target-1 {delay target is 85 percent of the inv_1 limit} -body {
    sizing::target $cell
} -result 0.51

test sizing-target-2 {a cell without settings fails} -body {
    sizing::target caloxa__missing_1
} -returnCodes error -result {no sizing settings for cell caloxa__missing_1}

test sizing-options-1 {sign-off configuration sets a gmin} -body {
    string match *gmin=* [sizing::spice_options $config]
} -result 1

test sizing-options-2 {options come from the spice table only} -body {
    sizing::spice_options [case sizing_config.toml]
} -result {gmin=1e-18 reltol=1e-4}

test sizing-options-3 {options outside the spice table fail} -body {
    sizing::spice_options [case sizing_config_no_spice.toml]
} -returnCodes error -match glob -result {no options string in the \[spice\] table*}

test sizing-options-4 {spice table without options fails} -body {
    sizing::spice_options [case sizing_config_no_options.toml]
} -returnCodes error -match glob -result {no options string in the \[spice\] table*}

test sizing-options-5 {options without gmin fail} -body {
    sizing::spice_options [case sizing_config_no_gmin.toml]
} -returnCodes error -match glob -result {no gmin in the \[spice\] options*}

test sizing-options-6 {unquoted options fail} -body {
    sizing::spice_options [case sizing_config_unquoted.toml]
} -returnCodes error -match glob -result {*line 4: unparsed value of options: gmin=1e-18}

test sizing-options-7 {missing configuration fails} -body {
    sizing::spice_options [case sizing_config_missing.toml]
} -returnCodes error -match glob -result {cannot read sign-off configuration*}

test sizing-section-1 {model library has the sections of both sweep corners} -body {
    set models [sizing::models]
    sizing::check_section $models [dict get [sizing::corner delay] process]
    sizing::check_section $models [dict get [sizing::corner leakage] process]
} -result {}

test sizing-section-2 {a section the library lacks fails} -body {
    sizing::check_section [sizing::models] nokit
} -returnCodes error -match glob -result {model library * has no section nokit}

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

# Conditions of a corner as name, process, VDD and temperature
proc conditions {corner} {
    dict with corner {}
    list $name $process $vdd $temp
}

# Copy of a corner file under the scratch folder with some text replaced,
# which fails unless every replacement takes
proc corner_copy {source name replacements} {
    set text [sizing::read_file $source]
    foreach {old new} $replacements {
        if {[string first $old $text] < 0} {
            error "$source lacks $old"
        }
        set text [string map [list $old $new] $text]
    }
    file mkdir $::scratch
    set path [file join $::scratch $name]
    sizing::write_file $path $text
    return $path
}

# Head of the report on one point taken from the logs of the cases
proc report_head {} {
    set point [dict create length 0.80 wn 0.420 wp 1.260 fingers 1 sites 4]
    set merged [sizing::merge [list $point] \
        [sizing::read_file [case sizing_log_delay.txt]] \
        [sizing::read_file [case sizing_log_leakage.txt]]]
    set text [sizing::report_text $::cell $merged $merged [lindex $merged 0] \
        gmin=1e-18 ngspice-45]
    return [lrange [split $text \n] 0 [lsearch [split $text \n] "2. Points"]]
}

set sweep_corners $sizing::corners
set corner_file   [file join $root char corners.toml]
set limits_file   [file join $root signoff caloxa.limits.toml]

test sizing-corner-1 {sweep corners come from the locked limits and the corner file} -body {
    list [conditions [sizing::corner delay]] [conditions [sizing::corner leakage]]
} -result {{ss_100C_3v00 ss 3.0 100} {ff_125C_3v60 ff 3.6 125}}

test sizing-corner-2 {a corner is picked by name among unequal corners} -body {
    list \
        [conditions [sizing::read_corner $limits_file tt_025C_3v30]] \
        [conditions [sizing::read_corner $limits_file ss_100C_3v00]]
} -result {{tt_025C_3v30 tt 3.3 25} {ss_100C_3v00 ss 3.0 100}}

test sizing-corner-3 {delay deck and report follow a changed delay corner} -setup {
    set path [corner_copy $limits_file limits.toml {
        "\"ss_100C_3v00\"\nprocess = \"ss\"\nvdd     = 3.0\ntemp    = 100"
        "\"sf_085C_2v70\"\nprocess = \"sf\"\nvdd     = 2.7\ntemp    = 85"
    }]
    dict set sizing::corners delay [list sf_085C_2v70 $path]
} -body {
    set deck [sizing::delay_deck $cell [lrange [sizing::candidates] 0 0] models.spice gmin=1e-18]
    set head [report_head]
    list \
        [regexp -all -line {^\.lib models\.spice sf$} $deck] \
        [regexp -all -line {^\.temp 85$} $deck] \
        [regexp -all -line {^VPWR vpwr 0 2\.7$} $deck] \
        [regexp -all -line {^VIN a 0 PWL\(0 0 1n 0 1\.3750n 2\.7 6n 2\.7 6\.3750n 0\)$} $deck] \
        [regexp -all -line {^meas tran \S+ trig v\(a\) val=1\.35 } $deck] \
        [lsearch -inline -glob $head "  models *"] \
        [lsearch -inline -glob $head "  delay corner *"]
} -cleanup {
    set sizing::corners $sweep_corners
} -result {1 1 1 1 2 {  models              combined sky130.lib.spice, sections sf and ff} {  delay corner        sf_085C_2v70, VDD 2.70 V, 85 C}}

test sizing-corner-4 {leakage deck and report follow a changed leakage corner} -setup {
    set path [corner_copy $corner_file corners.toml {
        "\"ff_125C_3v60\"\nprocess = \"ff\"\nvdd     = 3.6\ntemp    = 125"
        "\"fs_085C_3v30\"\nprocess = \"fs\"\nvdd     = 3.3\ntemp    = 85"
    }]
    dict set sizing::corners leakage [list fs_085C_3v30 $path]
} -body {
    set deck [sizing::leakage_deck $cell [lrange [sizing::candidates] 0 0] models.spice gmin=1e-18]
    set head [report_head]
    list \
        [regexp -all -line {^\.lib models\.spice fs$} $deck] \
        [regexp -all -line {^\.temp 85$} $deck] \
        [regexp -all -line {^VA1 a1 0 3\.3$} $deck] \
        [regexp -all -line {^Vvp(wr|b)_1_\d vp(wr|b)_1_\d 0 3\.3$} $deck] \
        [lsearch -inline -glob $head "  models *"] \
        [lsearch -inline -glob $head "  leakage corner *"]
} -cleanup {
    set sizing::corners $sweep_corners
} -result {1 1 1 4 {  models              combined sky130.lib.spice, sections ss and fs} {  leakage corner      fs_085C_3v30, VDD 3.30 V, 85 C}}

test sizing-corner-5 {a corner the file lacks fails} -body {
    sizing::read_corner $corner_file nokit
} -returnCodes error -match glob -result {*corners.toml has no corner nokit}

test sizing-corner-6 {the leakage corner is not in the locked limits} -body {
    sizing::read_corner $limits_file ff_125C_3v60
} -returnCodes error -match glob -result {*caloxa.limits.toml has no corner ff_125C_3v60}

test sizing-corner-7 {a missing corner file fails} -body {
    sizing::read_corner [case sizing_corners_missing.toml] ff_125C_3v60
} -returnCodes error -match glob -result {cannot read corner file *sizing_corners_missing.toml}

test sizing-corner-8 {a value with a unit fails} -body {
    sizing::read_corner [case sizing_corners_garbled.toml] ff_125C_3v60
} -returnCodes error -match glob -result {*line 6: unparsed value of vdd: 3.6V}

test sizing-corner-9 {an unquoted process fails} -body {
    sizing::read_corner [case sizing_corners_unquoted.toml] ff_125C_3v60
} -returnCodes error -match glob -result {*line 5: unparsed value of process: ff}

test sizing-corner-10 {a quoted vdd fails} -body {
    sizing::read_corner [case sizing_corners_quoted_vdd.toml] ff_125C_3v60
} -returnCodes error -match glob -result {*line 6: vdd is a string, not a number}

test sizing-corner-11 {an unclosed string fails} -body {
    sizing::read_corner [case sizing_corners_unterminated.toml] ff_125C_3v60
} -returnCodes error -match glob -result {*line 5: unparsed value of process: "ff}

test sizing-corner-12 {a corner without temp fails} -body {
    sizing::read_corner [case sizing_corners_no_temp.toml] ff_125C_3v60
} -returnCodes error -match glob -result {*line 3: \[\[corner\]\] table without temp}

test sizing-corner-13 {a key given twice fails} -body {
    sizing::read_corner [case sizing_corners_key_twice.toml] ff_125C_3v60
} -returnCodes error -match glob -result {*line 8: key temp given twice in one table}

test sizing-corner-14 {an unknown key fails} -body {
    sizing::read_corner [case sizing_corners_unknown_key.toml] ff_125C_3v60
} -returnCodes error -match glob -result {*line 8: unknown corner key tmep}

test sizing-corner-15 {a corner named twice fails} -body {
    sizing::read_corner [case sizing_corners_twice.toml] ff_125C_3v60
} -returnCodes error -match glob -result {*line 9: corner ff_125C_3v60 named twice}

test sizing-corner-16 {a half-closed table header fails} -body {
    sizing::read_corner [case sizing_corners_header.toml] ff_125C_3v60
} -returnCodes error -match glob -result {*line 3: unparsed table header: \[\[corner\]}

test sizing-corner-17 {a line without a key fails} -body {
    sizing::read_corner [case sizing_corners_stray.toml] ff_125C_3v60
} -returnCodes error -match glob -result {*line 8: unparsed line: leakage corner}

test sizing-corner-18 {a plain corner table is no corner} -body {
    sizing::read_corner [case sizing_corners_single.toml] ff_125C_3v60
} -returnCodes error -match glob -result {*has no corner ff_125C_3v60}

test sizing-corner-19 {a use without a corner fails} -body {
    sizing::corner hold
} -returnCodes error -result {no hold corner in the sweep settings}

# Corners of the table of the specification, section 2.1, each a list of
# name, process, VDD and temperature as the table writes them
proc specification_corners {path} {
    set text [sizing::read_file $path]
    if {![regexp {\n2\.1 Corners\n-+\n(.*?)\n2\.2 } $text -> section]} {
        error "$path: no section 2.1 Corners"
    }
    set corners {}
    foreach {all name process vdd temp} [regexp -all -inline \
            {\* - ``([A-Za-z0-9_]+)``\n\s+- (\S+)\n\s+- (\S+) V\n\s+- (-?\S+) C\n} $section] {
        lappend corners [list $name $process $vdd $temp]
    }
    if {[llength $corners] == 0} {
        error "$path: no corner rows in section 2.1"
    }
    return $corners
}

test sizing-corner-spec {the specification's corners equal the corner files} -body {
    set lines {}
    foreach corner [specification_corners [file join $root doc specification.rst]] {
        lassign $corner name process vdd temp
        set found {}
        foreach path [list $limits_file [file join $root signoff central.limits.toml] $corner_file] {
            if {![catch {sizing::read_corner $path $name} conditions]} {
                lappend found [format "%s %s %.2f %d" [file tail $path] \
                    [dict get $conditions process] [dict get $conditions vdd] [dict get $conditions temp]]
            }
        }
        lappend lines "$name $process $vdd $temp: [join $found {, }]"
    }
    join $lines \n
} -result [join {
    {tt_025C_3v30 tt 3.30 25: caloxa.limits.toml tt 3.30 25, central.limits.toml tt 3.30 25}
    {ss_100C_3v00 ss 3.00 100: caloxa.limits.toml ss 3.00 100, central.limits.toml ss 3.00 100}
    {ff_125C_3v60 ff 3.60 125: corners.toml ff 3.60 125}
} \n]

test sizing-corner-20 {a VDD just past the name fails} -body {
    sizing::read_corner [corner_copy $corner_file vdd_past.toml {
        "vdd     = 3.6" "vdd     = 3.61"
    }] ff_125C_3v60
} -returnCodes error -match glob -result {*vdd_past.toml line 9: corner ff_125C_3v60 holds vdd 3.61}

test sizing-corner-21 {a temperature and process unlike the name fail} -body {
    sizing::read_corner [corner_copy $corner_file unlike.toml {
        "process = \"ff\"" "process = \"ss\""
        "temp    = 125" "temp    = -40"
    }] ff_125C_3v60
} -returnCodes error -match glob -result {*unlike.toml line 9: corner ff_125C_3v60 holds process ss, temp -40}

test sizing-corner-22 {a cold corner spells its sign} -body {
    sizing::read_corner [corner_copy $corner_file cold.toml {
        "\"ff_125C_3v60\"" "\"ff_n40C_3v60\""
        "temp    = 125" "temp    = -40"
    }] ff_n40C_3v60
} -result {name ff_n40C_3v60 process ff vdd 3.6 temp -40}

test sizing-corner-23 {a name that spells no corner fails} -body {
    sizing::read_corner [corner_copy $corner_file nameless.toml {
        "\"ff_125C_3v60\"" "\"fast\""
    }] fast
} -returnCodes error -match glob -result {*nameless.toml line 9: corner name fast does not spell a process, temperature and VDD}

# ----------------------------------------------------------------------
# Candidates and decks
# ----------------------------------------------------------------------

test sizing-candidates-1 {every width fits the kit minimum, the row and the grid} -body {
    set misses {}
    foreach point [sizing::candidates] {
        dict with point {}
        set nfinger [expr {$wn / $fingers}]
        set pfinger [expr {$wp / $fingers}]
        set grid [expr {round($wn / 0.005) * 0.005}]
        if {$nfinger < 0.42 - 1e-9 || $nfinger > [template::max_ndiff] + 1e-9
                || $pfinger > [template::max_pdiff] + 1e-9
                || abs($wn - $grid) > 1e-9 || abs($wp - $sizing::ratio * $wn) > 1e-9
                || $sites != [template::sites_for $length $fingers]} {
            lappend misses $point
        }
    }
    set misses
} -result {}

test sizing-candidates-2 {sweep covers every L, nf and width} -body {
    set points [sizing::candidates]
    list [llength $points] \
        [lsort -unique [lmap point $points {dict get $point length}]] \
        [lsort -unique [lmap point $points {dict get $point fingers}]] \
        [lindex [sizing::finger_widths] 0]
} -result {96 {0.50 0.60 0.70 0.80 0.90 1.00} {1 2} 0.420}

test sizing-deck-1 {delay deck drives four loads per point from a 0.375 ns ramp} -body {
    set points [lrange [sizing::candidates] 0 1]
    set deck [sizing::delay_deck $cell $points models.spice gmin=1e-18]
    list \
        [regexp -all -line {^\.option gmin=1e-18$} $deck] \
        [regexp -all -line {^\.lib models\.spice ss$} $deck] \
        [regexp -all -line {^X1_\d y1 } $deck] \
        [regexp -all -line {^X2_\d y2 } $deck] \
        [regexp -all -line {^meas tran } $deck] \
        [regexp -all -line {^VIN a 0 PWL\(0 0 1n 0 1\.3750n 3\.0 6n 3\.0 6\.3750n 0\)$} $deck]
} -result {1 1 4 4 4 1}

test sizing-deck-2 {leakage deck gives each point and state its own supplies} -body {
    set points [lrange [sizing::candidates] 0 1]
    set deck [sizing::leakage_deck $cell $points models.spice gmin=1e-18]
    list \
        [regexp -all -line {^\.option gmin=1e-18$} $deck] \
        [regexp -all -line {^\.lib models\.spice ff$} $deck] \
        [regexp -all -line {^Vvpwr_\d_\d vpwr_\d_\d 0 3\.6$} $deck] \
        [regexp -all -line {^Vvpb_\d_\d vpb_\d_\d 0 3\.6$} $deck] \
        [regexp -all -line {^X\d_0 a0 } $deck] \
        [regexp -all -line {^X\d_1 a1 } $deck]
} -result {1 1 4 4 2 2}

test sizing-deck-3 {devices carry the diffusion geometry of the kit symbol} -body {
    sizing::device XMN Y A VGND VNB nfet_g5v0d10v5 0.80 0.840 2
} -result {XMN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.80 W=0.840 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 mult=1 m=1}

# ----------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------

test sizing-log-1 {a clean log passes} -body {
    sizing::check_log [sizing::read_file [case sizing_log_delay.txt]]
} -result {}

test sizing-log-2 {a failed measurement fails} -body {
    sizing::check_log [sizing::read_file [case sizing_log_measure_failed.txt]]
} -returnCodes error -match glob -result {ngspice reported: Error: measure*}

test sizing-log-3 {a time step failure fails} -body {
    sizing::check_log [sizing::read_file [case sizing_log_timestep.txt]]
} -returnCodes error -match glob -result {ngspice reported: *Timestep too small*}

test sizing-values-1 {a missing value fails} -body {
    sizing::read_values [sizing::read_file [case sizing_log_measure_failed.txt]] {rise_1 fall_1}
} -returnCodes error -result {no value for fall_1 in the ngspice output}

test sizing-values-2 {a garbled value fails} -body {
    sizing::read_values [sizing::read_file [case sizing_log_garbled.txt]] {rise_1 fall_1}
} -returnCodes error -result {unparsed value for rise_1: 4.6196x6e-10}

test sizing-values-3 {a value printed twice fails} -body {
    sizing::read_values [sizing::read_file [case sizing_log_twice.txt]] {rise_1 fall_1}
} -returnCodes error -result {value rise_1 printed twice}

test sizing-merge-1 {delays become ns and source currents become pA drawn} -body {
    set point [dict create length 0.80 wn 0.420 wp 1.260 fingers 1 sites 4]
    set merged [lindex [sizing::merge [list $point] \
        [sizing::read_file [case sizing_log_delay.txt]] \
        [sizing::read_file [case sizing_log_leakage.txt]]] 0]
    dict with merged {}
    format "%.4f %.4f %.4f %d %.3f %.3f %.3f" $rise $fall $delay $state $total \
        [dict get $states 1 vpwr] [dict get $states 1 vpb]
} -result {0.4620 0.4321 0.4620 0 98.890 2.436 0.361}

# ----------------------------------------------------------------------
# Worst state, Pareto front and choice
# ----------------------------------------------------------------------

test sizing-worst-1 {VPB current decides the worst state, one order} -body {
    dict get [sizing::worst_state {0 {vpwr 1.0 vpb 0.0} 1 {vpwr 0.8 vpb 0.3}}] state
} -result 1

test sizing-worst-2 {VPB current decides the worst state, other order} -body {
    dict get [sizing::worst_state {1 {vpwr 0.8 vpb 0.3} 0 {vpwr 1.0 vpb 0.0}}] state
} -result 1

test sizing-worst-3 {no input state fails} -body {
    sizing::worst_state {}
} -returnCodes error -result {no input states}

test sizing-choose-1 {a point just past the target is refused, one just inside taken} -body {
    dict get [sizing::choose [list \
        [point delay 0.5101 total 10.0] \
        [point delay 0.5099 total 20.0]] 0.51 4] total
} -result 20.0

test sizing-choose-2 {a point just past the target alone fails} -body {
    sizing::choose [list [point delay 0.5101 total 10.0]] 0.51 4
} -returnCodes error -result {no point meets 0.51 ns within 4 sites}

test sizing-choose-3 {a point one site over the budget is refused} -body {
    dict get [sizing::choose [list \
        [point sites 5 total 10.0] \
        [point sites 4 total 20.0]] 0.51 4] total
} -result 20.0

test sizing-choose-4 {lower leakage wins, one order} -body {
    dict get [sizing::choose [list [point total 30.0] [point total 20.0]] 0.51 4] total
} -result 20.0

test sizing-choose-5 {lower leakage wins, other order} -body {
    dict get [sizing::choose [list [point total 20.0] [point total 30.0]] 0.51 4] total
} -result 20.0

test sizing-choose-6 {equal leakage goes to the lower delay in both orders} -body {
    list \
        [dict get [sizing::choose [list [point delay 0.45] [point delay 0.40]] 0.51 4] delay] \
        [dict get [sizing::choose [list [point delay 0.40] [point delay 0.45]] 0.51 4] delay]
} -result {0.40 0.40}

test sizing-choose-7 {an empty candidate list fails} -body {
    sizing::choose {} 0.51 4
} -returnCodes error -result {no candidate points}

test sizing-choose-8 {a point without leakage fails} -body {
    sizing::choose [list [dict create sites 4 delay 0.40]] 0.51 4
} -returnCodes error -match glob -result {point without a numeric total*}

test sizing-pareto-1 {dominated point leaves the front in either order} -body {
    set fast  [point delay 0.30 total 100.0]
    set slow  [point delay 0.40 total 50.0]
    set worse [point delay 0.45 total 60.0]
    list \
        [lmap point [sizing::pareto [list $fast $slow $worse]] {dict get $point delay}] \
        [lmap point [sizing::pareto [list $worse $slow $fast]] {dict get $point delay}]
} -result {{0.30 0.40} {0.30 0.40}}

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

test sizing-report-1 {chosen point and its states read back} -body {
    set chosen [sizing::chosen_point [case sizing_report_good.txt]]
    dict with chosen {}
    list $length $wn $wp $fingers $sites $delay $total \
        [dict get $states 1 vpwr] [dict get $states 1 vpb]
} -result {0.80 0.420 1.260 1 4 0.4620 98.890 2.436 0.361}

test sizing-report-2 {a missing report fails} -body {
    sizing::chosen_point [case sizing_report_missing.txt]
} -returnCodes error -match glob -result {cannot read sizing report*}

test sizing-report-3 {a garbled row fails} -body {
    sizing::chosen_point [case sizing_report_garbled.txt]
} -returnCodes error -match glob -result {*line 40: garbled row:*0.52x1*}

test sizing-report-4 {two chosen points fail} -body {
    sizing::chosen_point [case sizing_report_two_choices.txt]
} -returnCodes error -match glob -result {*2 chosen points instead of one}

test sizing-report-5 {a chosen point without input states fails} -body {
    sizing::chosen_point [case sizing_report_no_states.txt]
} -returnCodes error -match glob -result {*no input states of the chosen point}

test sizing-report-6 {a report without the banner fails} -body {
    sizing::chosen_point [case sizing_report_no_banner.txt]
} -returnCodes error -match glob -result {*does not start with the sizing banner}

test sizing-report-7 {a failed write keeps the previous report} -setup {
    set folder [file join $scratch report]
    file mkdir $folder
    set path [file join $folder report.txt]
    sizing::write_file $path previous
    file mkdir $path.partial
} -body {
    list [catch {sizing::write_report $path next}] [sizing::read_file $path]
} -cleanup {
    file delete -force $folder
} -result {1 previous}

test sizing-report-8 {committed report lists every point of the sweep} -body {
    set tables [sizing::read_report $report]
    set listed [lmap values [dict get $tables Points points] {
        dict with values {}
        list $length $wn $wp $fingers $sites
    }]
    set swept [lmap values [sizing::candidates] {
        dict with values {}
        list $length $wn $wp $fingers $sites
    }]
    expr {$listed eq $swept}
} -result 1

# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

test sizing-schematic-1 {a schematic with the chosen sizes passes} -body {
    sizing::check_schematic [case sizing_report_good.txt] [case inv_1_match.sch]
} -result ok

test sizing-schematic-2 {an MN width that differs from the report fails} -body {
    sizing::check_schematic [case sizing_report_good.txt] [case inv_1_wide.sch]
} -returnCodes error -match glob -result {*differs from*MN width 0.75, report 0.420}

test sizing-schematic-3 {a length with a unit suffix fails} -body {
    sizing::check_schematic [case sizing_report_good.txt] [case inv_1_unit.sch]
} -returnCodes error -match glob -result {*MN has L=0.8u, not a number}

test sizing-schematic-4 {a schematic without MP fails} -body {
    sizing::check_schematic [case sizing_report_good.txt] [case inv_1_no_mp.sch]
} -returnCodes error -match glob -result {*has 0 instances named MP instead of one}

test sizing-schematic-5 {an MN on the PMOS symbol fails} -body {
    sizing::check_schematic [case sizing_report_good.txt] [case inv_1_wrong_symbol.sch]
} -returnCodes error -match glob -result {*MN is sky130_fd_pr/pfet_g5v0d10v5.sym, not nfet_g5v0d10v5}

test sizing-schematic-6 {unbalanced braces fail} -body {
    sizing::read_schematic [case inv_1_unbalanced.sch]
} -returnCodes error -match glob -result {*instance with unbalanced braces}

test sizing-schematic-7 {a missing schematic fails} -body {
    sizing::check_schematic [case sizing_report_good.txt] [case inv_1_missing.sch]
} -returnCodes error -match glob -result {cannot read schematic*}

test sizing-schematic-8 {the inv_1 schematic holds to its report} -body {
    sizing::check_schematic $report $schematic
} -result ok

# ----------------------------------------------------------------------
# Sweep command
# ----------------------------------------------------------------------

# Exit status and output of the sweep command without some variables
proc sweep {unset args} {
    set command [list env]
    foreach name $unset {
        lappend command -u $name
    }
    lappend command [info nameofexecutable] [file join $::root sizing sweep.tcl] {*}$args
    set status [catch {exec {*}$command 2>@1} output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

test sizing-sweep-1 {an unknown cell stops the sweep with a message} -body {
    sweep {} caloxa__missing_1
} -result {1 {sizing: no sizing settings for cell caloxa__missing_1}}

test sizing-sweep-2 {a missing kit stops the sweep and keeps the report} -body {
    set before [sizing::read_file $report]
    list {*}[sweep PDK_ROOT $cell] [expr {[sizing::read_file $report] eq $before}]
} -result {1 {sizing: PDK_ROOT is not set} 1}

test sizing-sweep-3 {the sweep wants one cell} -body {
    lindex [sweep {}] 0
} -result 2

# The sweep reads both corners before it clears its folder or runs ngspice
test sizing-sweep-4 {a missing corner file stops the sweep and keeps the report} -setup {
    dict set sizing::corners leakage [list ff_125C_3v60 [case sizing_corners_missing.toml]]
} -body {
    set before [sizing::read_file $report]
    list [catch {sizing::sweep $cell} message] $message \
        [expr {[sizing::read_file $report] eq $before}]
} -cleanup {
    set sizing::corners $sweep_corners
} -match glob -result {1 {cannot read corner file *sizing_corners_missing.toml} 1}

test sizing-sweep-5 {a corner name the file lacks stops the sweep} -setup {
    dict set sizing::corners delay [list nokit signoff/caloxa.limits.toml]
} -body {
    list [catch {sizing::sweep $cell} message] $message
} -cleanup {
    set sizing::corners $sweep_corners
} -match glob -result {1 {*caloxa.limits.toml has no corner nokit}}

# ----------------------------------------------------------------------
# Hand-written decks
# ----------------------------------------------------------------------

# Values printed as name = value by a hand-written deck, run once each
proc deck_values {deck} {
    global deck_runs
    if {[info exists deck_runs($deck)]} {
        return $deck_runs($deck)
    }
    set folder [file join $::scratch hand]
    file mkdir $folder
    file copy -force [case $deck] $folder
    sizing::write_file [file join $folder .spiceinit] \
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset rndseed=1\n"
    set start [pwd]
    cd $folder
    try {
        set output [exec ngspice -b $deck 2>@1]
    } finally {
        cd $start
    }
    sizing::check_log $output
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s+=\s+(\S+)} $line -> name value]} {
            dict set values $name $value
        }
    }
    set deck_runs($deck) $values
    return $values
}

# L, W and nf of every device line of a deck
proc deck_sizes {deck} {
    set sizes {}
    foreach {all type length width fingers} [regexp -all -inline -line \
            {^X\S+\s.*sky130_fd_pr__([np])fet_g5v0d10v5\s+L=(\S+)\s+W=(\S+)\s+nf=(\S+)} \
            [sizing::read_file [case $deck]]] {
        lappend sizes [list $type $length $width $fingers]
    }
    return $sizes
}

test sizing-hand-1 {hand-written decks carry the chosen sizes and sign-off options} -body {
    set chosen [sizing::chosen_point $report]
    set misses {}
    foreach {deck count} {inv_hand_ss.spice 10 inv_hand_ff.spice 4} {
        set sizes [deck_sizes $deck]
        if {[llength $sizes] != $count} {
            lappend misses "$deck has [llength $sizes] devices instead of $count"
        }
        foreach size $sizes {
            lassign $size type length width fingers
            set wanted [dict get $chosen [expr {$type eq "n" ? "wn" : "wp"}]]
            if {abs($length - [dict get $chosen length]) > 1e-6
                    || abs($width - $wanted) > 1e-6 || $fingers != [dict get $chosen fingers]} {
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

test sizing-hand-2 {chosen fanout-of-four delays agree with a hand-written deck} -body {
    set chosen [sizing::chosen_point $report]
    set values [deck_values inv_hand_ss.spice]
    set misses {}
    foreach {name key} {tplh rise tphl fall} {
        set figure [expr {[dict get $values $name] * 1e9}]
        lappend misses [agree $key $figure [dict get $chosen $key]]
    }
    string trim [join $misses]
} -result {}

test sizing-hand-3 {chosen leakage agrees with a hand-written deck} -body {
    set chosen [sizing::chosen_point $report]
    set values [deck_values inv_hand_ff.spice]
    set misses {}
    foreach state {0 1} {
        set report_state [dict get $chosen states $state]
        set vpwr [dict get $values vpwr_a$state]
        set vpb  [dict get $values vpb_a$state]
        lappend misses \
            [agree "A=$state VPWR" $vpwr [dict get $report_state vpwr] 0.005] \
            [agree "A=$state VPB" $vpb [dict get $report_state vpb] 0.005] \
            [agree "A=$state total" [expr {$vpwr + $vpb}] [dict get $report_state total] 0.005]
    }
    string trim [join $misses]
} -result {}

# With A=1 the NMOS holds Y at VGND and the PMOS is off with the full
# supply across it. VPWR then feeds only the PMOS channel, and VPB only
# the reverse current of the PMOS drain junction, which is several times
# smaller than the channel current. With A=0 both PMOS junctions sit at
# zero bias, so VPB feeds almost nothing and the NMOS off current flows
# from VPWR.
test sizing-hand-4 {leakage at A=1 is mostly PMOS channel current} -body {
    set values [deck_values inv_hand_ff.spice]
    dict with values {}
    list [expr {$vpwr_a1 > 5 * $vpb_a1}] [expr {$vpb_a1 > 0}] \
        [expr {abs($vpb_a0) < 1e-3 * $vpwr_a0}]
} -result {1 1 1}

# ----------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------

set failed $::tcltest::numTests(Failed)
file delete -force $scratch
cleanupTests
exit [expr {$failed > 0}]
