# ----------------------------------------------------------------------
# conb_power.test   Settling figures of the tie power-up bench
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set bench   [file join $root char benches conb_power.spice]
set scratch [file join $root build tests conb_power_[pid]]
source [file join $root sizing tie.tcl]

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ----------------------------------------------------------------------
# Bench runs on stand-in cells
# ----------------------------------------------------------------------

# Run the bench as signoff does, with the stand-in conb_1 in place of the
# extracted cell and a rival netlist, a case name or a path, under the
# run's root. Returns the figures printed as name = value and the lines
# that say a copy is still unsettled.
proc run_bench {name parameters {rival conb_power_rival.spice} {head {}}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    if {$rival ne ""} {
        file mkdir [file join $folder build rivals]
        file copy [file join $::cases $rival] [file join $folder build rivals conb_pair.spice]
    }
    set values [dict create release_high 0.999m release_low 0.999m high_share 1 low_share 0 \
        full_high 1 full_low 1]
    dict for {key value} $parameters {
        if {$key eq "release"} {
            dict set values release_high $value
            dict set values release_low $value
        } else {
            dict set values $key $value
        }
    }
    set lines [list "* $name" {*}$head ".param vdd=3.3"]
    dict for {key value} $values {
        lappend lines ".param $key=$value"
    }
    lappend lines [read_text [file join $::cases conb_power_standin.spice]]
    lappend lines [string map [list {$ROOT} $folder] [read_text $::bench]]
    write_text [file join $folder run.sp] [join $lines \n]
    write_text [file join $folder .spiceinit] "set ngbehavior=hsa\nset num_threads=1\nset rndseed=1\n"

    set start [pwd]
    cd $folder
    try {
        catch {exec ngspice -b run.sp 2>@1} output
    } finally {
        cd $start
    }
    set figures [dict create]
    foreach {all key value} [regexp -all -inline -line {^(\w+_settle_us|hi_drop_mv|lo_rise_mv) = (\S+)$} $output] {
        dict set figures $key $value
    }
    set unsettled [regexp -all -inline -line {^\w+ unsettled or off its rails at the end of the run$} $output]
    set errors [regexp -all -inline -line {^.*[Ee]rror.*$} $output]
    return [dict create figures $figures unsettled $unsettled errors $errors]
}

# Settling time of one copy in us, rounded to the time step of 1 us
proc figure {result key} {
    set figures [dict get $result figures]
    if {![dict exists $figures $key]} {
        return none
    }
    return [format %.0f [dict get $figures $key]]
}

# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

test conb-power-1 {a copy released 0.999 ms after its edge reads under the 1 ms row limit} -body {
    set result [run_bench inside {release 0.999m}]
    list [figure $result wrong_cell_settle_us] [figure $result fast_cell_settle_us] \
        [figure $result slow_cell_settle_us] [figure $result brown_cell_settle_us] \
        [figure $result wrong_rival_settle_us] [dict get $result unsettled]
} -match regexp -result {^99[89] 98[89] 0 0 0 \{\}$}

test conb-power-2 {a copy released 1.002 ms after its edge reads past the 1 ms row limit} -body {
    set result [run_bench past {release 1.002m}]
    set wrong [dict get $result figures wrong_cell_settle_us]
    list [expr {$wrong > 1000}] [expr {$wrong < 1003}]
} -result {1 1}

test conb-power-3 {copies not settled by the end print no figure} -body {
    set result [run_bench late {release 20m}]
    list [figure $result wrong_cell_settle_us] [figure $result slow_cell_settle_us] \
        [llength [dict get $result unsettled]] [figure $result wrong_rival_settle_us]
} -result {none none 4 0}

# ----------------------------------------------------------------------
# Output bands
# ----------------------------------------------------------------------

# Each output sits at a share of its supply from 0.1 ms and on its rail
# from 0.5 ms, so the figure tells whether the share counted as settled
test conb-power-4 {HI at 89.9 percent of its supply is unsettled, at 90.1 percent settled} -body {
    set low  [run_bench high_low {release 0.1m high_share 0.899 full_high 0.5m}]
    set high [run_bench high_high {release 0.1m high_share 0.901 full_high 0.5m}]
    list [figure $low wrong_cell_settle_us] [figure $high wrong_cell_settle_us]
} -match regexp -result {^(49[89]|500) (99|100)$}

test conb-power-5 {LO at 10.1 percent of its supply is unsettled, at 9.9 percent settled} -body {
    set high [run_bench low_high {release 0.1m low_share 0.101 full_low 0.5m}]
    set low  [run_bench low_low {release 0.1m low_share 0.099 full_low 0.5m}]
    list [figure $high wrong_cell_settle_us] [figure $low wrong_cell_settle_us]
} -match regexp -result {^(49[89]|500) (99|100)$}

# The bench takes the later of the two outputs' last unsettled steps
test conb-power-9 {the later output sets the figure, in both orders} -body {
    set late_low  [run_bench late_low {release_high 0.3m release_low 0.6m}]
    set late_high [run_bench late_high {release_high 0.6m release_low 0.3m}]
    list [figure $late_low wrong_cell_settle_us] [figure $late_high wrong_cell_settle_us]
} -match regexp -result {^(59[89]|600) (59[89]|600)$}

# 2 mV and 0.5 mV short of 3.3 V are shares of 0.99940 and 0.99985
test conb-power-10 {HI 2 mV short of its supply at the end prints no figure, 0.5 mV short does} -body {
    set short [run_bench end_short {release 0.1m high_share 0.9994}]
    set close [run_bench end_close {release 0.1m high_share 0.99985}]
    list [figure $short wrong_cell_settle_us] [llength [dict get $short unsettled]] \
        [figure $close wrong_cell_settle_us]
} -match regexp -result {^none 4 (99|100)$}

test conb-power-11 {LO 2 mV above ground at the end prints no figure} -body {
    set high [run_bench end_high {release 0.1m low_share 0.0006}]
    list [figure $high wrong_cell_settle_us] [llength [dict get $high unsettled]]
} -result {none 4}

# HI 2 percent and LO 1 percent off their rails at 3.3 V are 66 and 33 mV,
# unequal so that a swap of the outputs shows
test conb-power-12 {the loaded outputs read their offsets from the rails in mV} -body {
    set result [run_bench loaded {release 0.1m high_share 0.98 low_share 0.01}]
    set figures [dict get $result figures]
    list [format %.1f [dict get $figures hi_drop_mv]] [format %.1f [dict get $figures lo_rise_mv]]
} -result {66.0 33.0}

# ----------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------

# The tie record gives the first time step after the last unsettled one,
# the bench the last unsettled step itself, so the two may differ by one
# step of at most 1 us. The rival leaves its wrong state in about 208 us
# at tt_025C_3v30, so 2 us catches a factor of 2 and a swapped output.
test conb-power-8 {the rival's wrong start at tt agrees with the tie record within 2 us} -body {
    set models [file join $env(PDK_ROOT) $env(PDK) libs.tech combined sky130.lib.spice]
    set netlist [file join $root build rivals conb_pair.spice]
    set result [run_bench rival_tt {release 0.1m} $netlist \
        [list ".lib $models tt" ".option gmin=1e-18" ".temp 25"]]

    set report [file join $root sizing reports caloxa__conb_1.txt]
    set record ""
    foreach row [dict get [sizing::tie::read_report $report] Rival starts] {
        if {[dict get $row corner] eq "typical" && [dict get $row temp] == 25
                && [dict get $row start] eq "wrong"} {
            set record [dict get $row settled]
        }
    }
    set simulated [dict get $result figures wrong_rival_settle_us]
    list [expr {abs($simulated - $record) <= 2.0}] [expr {$record > 100}]
} -result {1 1}

# ----------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------

test conb-power-6 {a missing rival netlist stops the run with no figure} -body {
    set result [run_bench missing {release 0.1m} ""]
    list [dict size [dict get $result figures]] [expr {[llength [dict get $result errors]] > 0}]
} -result {0 1}

test conb-power-7 {a garbled rival netlist stops the run with no figure} -body {
    set result [run_bench garbled {release 0.1m} conb_power_rival_garbled.spice]
    list [dict size [dict get $result figures]] [expr {[llength [dict get $result errors]] > 0}]
} -result {0 1}

# ----------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------

set failed $::tcltest::numTests(Failed)
file delete -force $scratch
cleanupTests
exit [expr {$failed > 0}]
