# ----------------------------------------------------------------------
# delay_bench.test   Figures of the delay bench, stand-in and extracted
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set faults  [file join $root tests faults]
set bench   [file join $root char benches delay.spice]
set scratch [file join $root build tests delay_bench_[pid]]
source [file join $root sizing buffer.tcl]
source [file join $cases hand_deck.tcl]
source [file join $root char liberty_reader.tcl]

set cells {inv_1 buf_2 clkbuf_4}

# Stand-in figures are exact up to the interpolation of ngspice, so 0.5 ps
# holds them. The extracted figures must agree with a second simulation
# within 1 percent. The closest pair of rise and fall figures, the
# clkbuf_4 delays, lie 2.5 percent apart, so a swap shows, and so does a
# factor of 2.
set standin_tolerance 0.0005
set tolerance         0.01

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
# Bench runs
# ----------------------------------------------------------------------

# Run a bench deck as signoff does, after the given corner header and the
# given netlists, in a folder of its own that stands for $ROOT. Returns
# the figures printed as name = value, the lines that say a load was not
# measured, and the error lines.
proc run_bench {name header netlists {deck ""}} {
    if {$deck eq ""} {
        set deck $::bench
    }
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder

    set lines [list "* $name" {*}$header]
    foreach netlist $netlists {
        lappend lines ".include $netlist"
    }
    lappend lines [string map [list {$ROOT} $folder] [read_text $deck]]
    write_text [file join $folder run.sp] [join $lines \n]
    write_text [file join $folder .spiceinit] \
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset rndseed=1\n"

    set start [pwd]
    cd $folder
    try {
        catch {exec ngspice -b run.sp 2>@1} output
    } finally {
        cd $start
    }
    set figures [dict create]
    foreach {all key value} [regexp -all -inline -line {^(\w+_(?:ns|ff|inputs)) = (\S+)$} $output] {
        dict set figures $key $value
    }
    set unloaded [regexp -all -inline -line {^\w+ output swings less than half the supply, no load figure$} $output]
    set errors [regexp -all -inline -line {^.*[Ee]rror.*$} $output]
    return [dict create figures $figures unloaded $unloaded errors $errors]
}

# A figure of a run, or none where it was not printed
proc figure {result key} {
    set figures [dict get $result figures]
    if {![dict exists $figures $key]} {
        return none
    }
    return [dict get $figures $key]
}

# ----------------------------------------------------------------------
# Stand-in cells
# ----------------------------------------------------------------------

# The input crosses 50 percent at 1.1875 ns rising and at 11.1875 ns
# falling. inv_1 answers the rising input with its falling output.
set input_rise_ns 1.1875
set input_fall_ns 11.1875

# Delay and transition in ns of each output edge, the share of the swing
# that each edge reaches and the input capacitance in fF. Every figure
# differs from every other, so that a swap of any two shows.
set edges {
    inv_1    {rise {0.31 0.53} fall {0.42 0.64} reach 1 input 3}
    buf_2    {rise {0.35 0.57} fall {0.46 0.68} reach 1 input 3}
    clkbuf_4 {rise {0.39 0.26} fall {0.48 0.59} reach 1 input 3}
}

# Header of a stand-in run at 3 V, with the times of each edge set so
# that it gives its delay and transition. An edge ramps linearly over
# its span, so 10 to 90 percent takes 0.8 of the span, and it crosses
# 50 percent half way.
proc standin_header {edges} {
    set lines [list ".param vdd=3.0"]
    dict for {cell settings} $edges {
        set inverting [expr {$cell eq "inv_1"}]
        foreach edge {rise fall} {
            lassign [dict get $settings $edge] delay transition
            if {($edge eq "rise") != $inverting} {
                set input $::input_rise_ns
            } else {
                set input $::input_fall_ns
            }
            set span [expr {$transition / 0.8}]
            set at [expr {$input + $delay - $span / 2.0}]
            lappend lines [format ".param %s_%s_at=%.6fn %s_%s_span=%.6fn" \
                $cell $edge $at $cell $edge $span]
        }
        lappend lines [format ".param %s_reach=%g %s_input=%gf" \
            $cell [dict get $settings reach] $cell [dict get $settings input]]
    }
    return $lines
}

# The default edges with some values changed, as CELL KEY VALUE ...
proc edges_with {args} {
    set edges $::edges
    foreach {cell key value} $args {
        dict set edges $cell $key $value
    }
    return $edges
}

proc run_standin {name edges {netlist delay_standin.spice} {deck ""}} {
    return [run_bench $name [standin_header $edges] [list [file join $::cases $netlist]] $deck]
}

# Differences of a run's delays and transitions from the edges it was
# given, beyond the stand-in tolerance
proc edge_misses {result edges} {
    set misses {}
    dict for {cell settings} $edges {
        foreach edge {rise fall} {
            lassign [dict get $settings $edge] delay transition
            foreach {key wanted} [list ${cell}_${edge}_ns $delay \
                    ${cell}_${edge}_transition_ns $transition] {
                set have [figure $result $key]
                if {$have eq "none" || abs($have - $wanted) > $::standin_tolerance} {
                    lappend misses "$key $have, set $wanted"
                }
            }
        }
    }
    return $misses
}

# Each delay and transition of the given values, with all others at 0.5 ns
proc edges_at {inv_1 buf_2 clkbuf_4 transition} {
    set edges $::edges
    foreach cell $::cells delay [list $inv_1 $buf_2 $clkbuf_4] {
        set slope [expr {$cell eq "clkbuf_4" ? $transition : 0.5}]
        dict set edges $cell rise [list $delay $slope]
        dict set edges $cell fall [list $delay $slope]
    }
    return $edges
}

# Delay rows of Caloxa Architecture, section 2.4, written here and not
# read from the configuration
set limits {
    inv_1_rise_ns                0.60
    inv_1_fall_ns                0.60
    buf_2_rise_ns                0.90
    buf_2_fall_ns                0.90
    clkbuf_4_rise_ns             1.00
    clkbuf_4_fall_ns             1.00
    clkbuf_4_rise_transition_ns  0.60
    clkbuf_4_fall_transition_ns  0.60
}

# Figures of a run that are not under (or not past) their limits
proc limit_misses {result side} {
    set misses {}
    dict for {key limit} $::limits {
        set have [figure $result $key]
        if {$have eq "none"} {
            lappend misses "$key none"
        } elseif {$side eq "under" && $have >= $limit} {
            lappend misses "$key $have not under $limit"
        } elseif {$side eq "past" && $have <= $limit} {
            lappend misses "$key $have not past $limit"
        }
    }
    return $misses
}

# ----------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------

test delay-bench-1 {stand-in delays and transitions read back, each under its own name} -body {
    edge_misses [run_standin edges $edges] $edges
} -result {}

test delay-bench-2 {with rise and fall exchanged, each figure follows its own edge} -body {
    set swapped $edges
    foreach cell $cells {
        dict set swapped $cell rise [dict get $edges $cell fall]
        dict set swapped $cell fall [dict get $edges $cell rise]
    }
    edge_misses [run_standin swapped $swapped] $swapped
} -result {}

# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

test delay-bench-3 {every delay and clkbuf_4 transition 1 ps under its limit reads under it} -body {
    set edges_under [edges_at 0.599 0.899 0.999 0.599]
    set result [run_standin under $edges_under]
    list [edge_misses $result $edges_under] [limit_misses $result under]
} -result {{} {}}

test delay-bench-4 {every delay and clkbuf_4 transition 1 ps past its limit reads past it} -body {
    set edges_past [edges_at 0.601 0.901 1.001 0.601]
    set result [run_standin past $edges_past]
    list [edge_misses $result $edges_past] [limit_misses $result past]
} -result {{} {}}

# ----------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------

test delay-bench-5 {the loads read four inv_1 inputs of 3 fF, 20 fF and 50 fF} -body {
    set result [run_standin loads $edges]
    list [format %.3f [figure $result inv_1_load_ff]] [format %.3f [figure $result inv_1_load_inputs]] \
        [format %.3f [figure $result buf_2_load_ff]] [format %.3f [figure $result clkbuf_4_load_ff]]
} -result {12.000 4.000 20.000 50.000}

test delay-bench-6 {loads changed to just past their rows read as they now are} -body {
    set copy [file join $scratch loads_past_copy]
    file delete -force $copy
    file mkdir [file join $copy char benches]
    file copy $bench [file join $copy char benches]
    exec patch -p1 --batch --forward --directory $copy \
        --input [file join $faults delay_loads_past.patch]
    set result [run_standin loads_past $edges delay_standin.spice \
        [file join $copy char benches delay.spice]]
    list [format %.3f [figure $result inv_1_load_ff]] [format %.3f [figure $result inv_1_load_inputs]] \
        [format %.3f [figure $result buf_2_load_ff]] [format %.3f [figure $result clkbuf_4_load_ff]] \
        [edge_misses $result $edges]
} -result {9.000 3.000 20.200 49.800 {}}

# ----------------------------------------------------------------------
# Failed measures
# ----------------------------------------------------------------------

test delay-bench-7 {a buf_2 output that never switches prints no buf_2 figure} -body {
    set result [run_standin stuck [edges_with buf_2 reach 0]]
    set buffer {}
    foreach key [dict keys [dict get $result figures]] {
        if {[string match buf_2_* $key]} {
            lappend buffer $key
        }
    }
    list $buffer [llength [dict get $result unloaded]] \
        [edge_misses $result [dict remove $edges buf_2]] \
        [dict size [dict get $result figures]]
} -result {{} 1 {} 11}

test delay-bench-8 {an inv_1 output that stops at 85 percent prints its delays but no transitions} -body {
    set result [run_standin short [edges_with inv_1 reach 0.85]]
    list [figure $result inv_1_rise_transition_ns] [figure $result inv_1_fall_transition_ns] \
        [expr {[figure $result inv_1_rise_ns] ne "none"}] [expr {[figure $result inv_1_fall_ns] ne "none"}] \
        [edge_misses $result [dict remove $edges inv_1]]
} -result {none none 1 1 {}}

# ----------------------------------------------------------------------
# Missing and garbled netlists
# ----------------------------------------------------------------------

test delay-bench-9 {a missing netlist stops the run with no figure} -body {
    set result [run_bench missing [standin_header $edges] \
        [list [file join $cases delay_standin.spice] [file join $scratch absent caloxa__clkbuf_4.spice]]]
    list [dict size [dict get $result figures]] [expr {[llength [dict get $result errors]] > 0}]
} -result {0 1}

test delay-bench-10 {a netlist cut off inside clkbuf_4 stops the run with no figure} -body {
    set result [run_standin garbled $edges delay_standin_garbled.spice]
    list [dict size [dict get $result figures]] [expr {[llength [dict get $result errors]] > 0}]
} -result {0 1}

# ----------------------------------------------------------------------
# Extracted cells
# ----------------------------------------------------------------------

set corner [sizing::read_corner [file join $root signoff central.limits.toml] ss_100C_3v00]

# The extracted netlists of the three cells, which make writes before the
# unit tests. A missing netlist fails.
proc extracted_netlists {} {
    set paths {}
    foreach cell $::cells {
        set path [file join $::root build extracted caloxa__$cell.spice]
        if {![file readable $path]} {
            error "no extracted netlist $path; run make extract first"
        }
        lappend paths $path
    }
    return $paths
}

# One run of the bench on the extracted cells at ss_100C_3v00, with the
# kit's models, the sign-off options and the corner of the locked limits
proc extracted_run {} {
    global extracted_result
    if {![info exists extracted_result]} {
        set models [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined sky130.lib.spice]
        set header [list \
            ".lib $models [dict get $::corner process]" \
            ".option [sizing::spice_options [file join $::root signoff library.toml]]" \
            ".temp [dict get $::corner temp]" \
            ".param vdd=[dict get $::corner vdd]"]
        set extracted_result [run_bench extracted $header [extracted_netlists]]
    }
    return $extracted_result
}

proc agree {name have want} {
    if {$have ne "none" && abs($have - $want) <= $::tolerance * abs($want)} {
        return ""
    }
    return "$name: bench $have, second simulation $want"
}

proc report {cell} {
    return [file join $::root sizing reports caloxa__$cell.txt]
}

# The sizing reports give the delays of the extracted cells, and for the
# buffers the worse of the two output transitions
test delay-bench-11 {extracted delays agree with the sizing reports} -body {
    set result [extracted_run]
    set misses {}
    foreach cell $cells {
        if {$cell eq "inv_1"} {
            set reported [dict get [sizing::drawn_figures [report $cell]] extracted]
        } else {
            set reported [dict get [sizing::buffer::drawn_figures [report $cell]] extracted]
            set rising  [figure $result ${cell}_rise_transition_ns]
            set falling [figure $result ${cell}_fall_transition_ns]
            set worse [expr {"none" in [list $rising $falling] ? "none" : max($rising, $falling)}]
            lappend misses [agree "$cell worse transition" $worse [dict get $reported slew]]
        }
        foreach edge {rise fall} {
            lappend misses [agree "$cell $edge" [figure $result ${cell}_${edge}_ns] [dict get $reported $edge]]
        }
    }
    string trim [join $misses]
} -result {}

test delay-bench-12 {extracted clkbuf_4 edges agree with a hand-written deck} -body {
    set result [extracted_run]
    set netlist [lindex [extracted_netlists] [lsearch $cells clkbuf_4]]
    set values [hand_values clkbuf_hand_extracted_ss.spice [file join $scratch hand] \
        [dict create extracted.spice $netlist]]
    set misses {}
    foreach {key name} {
        clkbuf_4_rise_ns             tplh
        clkbuf_4_fall_ns             tphl
        clkbuf_4_rise_transition_ns  trise
        clkbuf_4_fall_transition_ns  tfall
    } {
        lappend misses [agree $key [figure $result $key] [expr {[dict get $values $name] * 1e9}]]
    }
    string trim [join $misses]
} -result {}

test delay-bench-13 {the extracted run stands on its loads} -body {
    set result [extracted_run]
    list [format %.2f [figure $result inv_1_load_inputs]] [format %.1f [figure $result buf_2_load_ff]] \
        [format %.1f [figure $result clkbuf_4_load_ff]] [dict get $result errors]
} -result {4.00 20.0 50.0 {}}

# Entry of a Liberty table at a transition of its index and a load
# between two of its loads, by straight interpolation
proc table_at {table transition load} {
    set row [lsearch -real [dict get $table index_1] $transition]
    if {$row < 0} {
        error "no transition $transition in the table's index"
    }
    set loads [dict get $table index_2]
    set values [lindex [dict get $table values] $row]
    for {set column 0} {$column < [llength $loads] - 1} {incr column} {
        set low [lindex $loads $column]
        set high [lindex $loads $column+1]
        if {$load >= $low && $load <= $high} {
            set first [lindex $values $column]
            set second [lindex $values $column+1]
            return [expr {$first + ($second - $first) * ($load - $low) / ($high - $low)}]
        }
    }
    error "load $load lies outside the table's index"
}

# Timing from the slow Liberty at the bench's loads, where inv_1 drives
# four times its own pin capacitance as a timer would take it
test delay-bench-14 {slow Liberty delays at the bench's loads agree with the bench within 5 percent} -body {
    set result [extracted_run]
    set tree [liberty::read [file join $root build lib caloxa__ss_100C_3v00.lib]]
    set input [liberty::number $tree [liberty::pin $tree caloxa__inv_1 A] capacitance]
    set misses {}
    foreach {cell output load} [list inv_1 Y [expr {4 * $input}] buf_2 X 0.020 clkbuf_4 X 0.050] {
        set arc [lindex [liberty::timing $tree caloxa__$cell $output] 0]
        foreach edge {rise fall} {
            set want [table_at [dict get $arc tables cell_$edge] 0.3 $load]
            set have [figure $result ${cell}_${edge}_ns]
            if {$have eq "none" || abs($want - $have) > 0.05 * $have} {
                lappend misses [format "%s %s: Liberty %.4f ns at %.2f fF, bench %s ns" \
                    $cell $edge $want [expr {$load * 1e3}] $have]
            }
        }
    }
    set misses
} -result {}

# The same with each edge's pin capacitance, which a timer takes from
# rise_capacitance and fall_capacitance when Liberty gives them: a rising
# inv_1 output raises the inputs of its loads
test delay-bench-15 {slow Liberty delays at each edge's pin capacitance agree with the bench within 5 percent} -body {
    set result [extracted_run]
    set tree [liberty::read [file join $root build lib caloxa__ss_100C_3v00.lib]]
    set pin [liberty::pin $tree caloxa__inv_1 A]
    set loads [dict create \
        inv_1    [dict create rise [expr {4 * [liberty::number $tree $pin rise_capacitance]}] \
                              fall [expr {4 * [liberty::number $tree $pin fall_capacitance]}]] \
        buf_2    {rise 0.020 fall 0.020} \
        clkbuf_4 {rise 0.050 fall 0.050}]
    set misses {}
    foreach {cell output} {inv_1 Y buf_2 X clkbuf_4 X} {
        set arc [lindex [liberty::timing $tree caloxa__$cell $output] 0]
        foreach edge {rise fall} {
            set load [dict get $loads $cell $edge]
            set want [table_at [dict get $arc tables cell_$edge] 0.3 $load]
            set have [figure $result ${cell}_${edge}_ns]
            if {$have eq "none" || abs($want - $have) > 0.05 * $have} {
                lappend misses [format "%s %s: Liberty %.4f ns at %.2f fF, bench %s ns" \
                    $cell $edge $want [expr {$load * 1e3}] $have]
            }
        }
    }
    set misses
} -result {}

# ----------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------

set failed $::tcltest::numTests(Failed)
file delete -force $scratch
cleanupTests
exit [expr {$failed > 0}]
