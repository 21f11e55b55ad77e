# ----------------------------------------------------------------------
# path_bench.test   Tests of the block path bench
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root      [file dirname [file dirname [file normalize [info script]]]]
set cases     [file join $root tests cases]
set bench     [file join $root block path_bench.tcl]
set extracted [file join $root build extracted]
set scratch   [file join $root build tests path_bench_[pid]]
set tclsh     [info nameofexecutable]
source $bench

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

proc case {name} {
    return [file join $::cases $name]
}

# Exit status and output of the bench's command line, run from the root
proc run {args} {
    set start [pwd]
    cd $::root
    try {
        set status [catch {exec $::tclsh $::bench {*}$args 2>@1} output options]
    } finally {
        cd $start
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error "the bench did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $status [string map [list $::scratch/ "" $::root/ ""] $output]]
}

# Copy of the case block in a folder of its own, with one file replaced
# by a case or removed
proc block_copy {name {relative ""} {replacement ""}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir [file dirname $folder]
    file copy [case path_bench] $folder
    if {$relative ne ""} {
        file delete [file join $folder $relative]
        if {$replacement ne ""} {
            file copy [case $replacement] [file join $folder $relative]
        }
    }
    return $folder
}

# Copy of the extracted netlists with one removed or replaced by a case
proc netlists_copy {name cell {replacement ""}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob -directory $::extracted *.spice] {
        file copy $path $folder
    }
    file delete [file join $folder $cell.spice]
    if {$replacement ne ""} {
        file copy [case $replacement] [file join $folder $cell.spice]
    }
    return $folder
}

# The bench on a block folder, whose inputs fail before any simulation
proc run_block {folder {netlists ""}} {
    if {$netlists eq ""} {
        set netlists $::extracted
    }
    return [run -block $folder -netlists $netlists spine [file join $::scratch run_[file tail $folder]]]
}

proc path {output edge difference} {
    return [dict create output $output edge $edge difference $difference]
}

proc nanoseconds {seconds} {
    return [format %.4f [expr {$seconds * 1e9}]]
}

proc last_line {text} {
    return [lindex [split [string trimright $text \n] \n] end]
}

# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

test pathbench-agree-1 {9.99 percent above and below passes, 10.01 percent either way fails} -body {
    list [pathbench::agrees 1.0999e-9 1e-9] [pathbench::agrees 0.9001e-9 1e-9] \
        [pathbench::agrees 1.1001e-9 1e-9] [pathbench::agrees 0.8999e-9 1e-9]
} -result {1 1 0 0}

test pathbench-agree-2 {difference in percent of the ngspice delay} -body {
    list [format %.2f [pathbench::difference 1.1e-9 1e-9]] \
        [format %.2f [pathbench::difference 1e-9 1.1e-9]] \
        [format %.2f [pathbench::difference 2e-9 1e-9]]
} -result {10.00 -9.09 100.00}

test pathbench-agree-3 {an ngspice delay that is not positive fails} -body {
    pathbench::difference 1e-9 0
} -returnCodes error -result {no difference of 1e-9 from 0}

# ----------------------------------------------------------------------
# Worst path
# ----------------------------------------------------------------------

test pathbench-worst-1 {the greater of two unequal differences, in both orders} -body {
    list [dict get [pathbench::worst [list [path clk_n rise 2.0] [path clk_n fall -3.0]]] edge] \
        [dict get [pathbench::worst [list [path clk_n fall -3.0] [path clk_n rise 2.0]]] edge]
} -result {fall fall}

test pathbench-worst-2 {the greater of two unequal positive differences, in both orders} -body {
    list [dict get [pathbench::worst [list [path clk_n rise 1.5] [path clk_buf\[1\] rise 2.5]]] output] \
        [dict get [pathbench::worst [list [path clk_buf\[1\] rise 2.5] [path clk_n rise 1.5]]] output]
} -result {{clk_buf[1]} {clk_buf[1]}}

test pathbench-worst-3 {of equal differences the earlier path is kept} -body {
    list [dict get [pathbench::worst [list [path clk_n rise 2.0] [path clk_n fall -2.0]]] edge] \
        [dict get [pathbench::worst [list [path clk_n fall -2.0] [path clk_n rise 2.0]]] edge]
} -result {rise fall}

test pathbench-worst-4 {no paths fail} -body {
    pathbench::worst {}
} -returnCodes error -result {no paths to pick the worst from}

# ----------------------------------------------------------------------
# Timing report
# ----------------------------------------------------------------------

test pathbench-report-1 {the arrivals table of the case report, row by row} -body {
    pathbench::read_report [case path_bench/reports/timing_ss_100C_3v00.txt] spine ss_100C_3v00
} -result {clk {{{clk_buf[0]} rise 1.4400} {{clk_buf[0]} fall 1.4500} {clk_n rise 1.2000} {clk_n fall 1.2100} {{clk_out[0]} rise 1.3400} {{clk_out[0]} fall 1.3000}}}

test pathbench-report-2 {rows split by their named launch} -body {
    lassign [pathbench::read_report [case path_bench/reports/timing_ss_100C_3v00.txt] spine ss_100C_3v00] port rows
    set arrivals [pathbench::launches $rows]
    lmap output [lsort [dict keys $arrivals]] {
        list $output [format %.4f [dict get $arrivals $output rise]] [format %.4f [dict get $arrivals $output fall]]
    }
} -result {{{clk_buf[0]} 1.4400 1.4500} {clk_n 1.2000 1.2100} {{clk_out[0]} 1.3400 1.3000}}

test pathbench-report-3 {an output with no row from one launch, or two from one, fails} -body {
    set one [catch {pathbench::launches {{clk_n rise 1.2} {clk_out[0] rise 1.3} {clk_out[0] fall 1.3}}} first]
    set two [catch {pathbench::launches {{clk_n rise 1.2} {clk_n rise 1.21} {clk_n fall 1.2}}} second]
    list $one $first $two $second
} -result {1 {the report gives clk_n no row from the fall launch} 1 {the report gives clk_n two rows from the rise launch}}

test pathbench-report-4 {a report of another block or corner fails} -body {
    list [catch {pathbench::read_report [case path_bench/reports/timing_ss_100C_3v00.txt] spine tt_025C_3v30} message] \
        [string map [list $cases/ ""] $message]
} -result {1 {path_bench/reports/timing_ss_100C_3v00.txt: report of block spine at ss_100C_3v00, not of spine at tt_025C_3v30}}

test pathbench-report-5 {a missing report fails} -body {
    lassign [run_block [block_copy no_report reports/timing_ss_100C_3v00.txt]] status output
    list $status $output
} -result {1 {FAIL cannot read timing report no_report/reports/timing_ss_100C_3v00.txt
path_bench: FAIL, block spine not judged}}

test pathbench-report-6 {a garbled report fails} -body {
    lassign [run_block [block_copy garbled_report reports/timing_ss_100C_3v00.txt \
        path_bench_garbled_report.txt]] status output
    list $status $output
} -result {1 {FAIL garbled_report/reports/timing_ss_100C_3v00.txt line 10: unparsed row: clk_n          fall           1.21
path_bench: FAIL, block spine not judged}}

# ----------------------------------------------------------------------
# Parasitics
# ----------------------------------------------------------------------

test pathbench-spef-1 {total capacitance of each net of the case in fF} -body {
    set totals [pathbench::read_spef [case path_bench/final.spef]]
    lmap net [lsort [dict keys $totals]] {list $net [format %.2f [expr {[dict get $totals $net] * 1e15}]]}
} -result {{clk 0.90} {{clk_buf[0]} 1.10} {clk_n 1.70} {{clk_out[0]} 2.10} {clk_root 2.50} {tie_hi 1.20} {tie_lo 1.40}}

test pathbench-spef-2 {a total that differs from the sum of the net's capacitors fails} -setup {
    file mkdir $scratch
    set path [file join $scratch total.spef]
    sizing::write_file $path [string map {"*D_NET *2 0.0011" "*D_NET *2 0.0022"} \
        [sizing::read_file [case path_bench/final.spef]]]
} -body {
    list [catch {pathbench::read_spef $path} message] [string map [list $scratch/ ""] $message]
} -result {1 {total.spef line 61: net clk_buf[0] totals 0.0022, but its capacitors sum to 0.0011}}

test pathbench-spef-3 {a missing SPEF fails} -body {
    lassign [run_block [block_copy no_spef final.spef]] status output
    list $status $output
} -result {1 {FAIL cannot read parasitics no_spef/final.spef
path_bench: FAIL, block spine not judged}}

test pathbench-spef-4 {a garbled SPEF fails} -body {
    lassign [run_block [block_copy garbled_spef final.spef path_bench_garbled.spef]] status output
    list $status $output
} -result {1 {FAIL garbled_spef/final.spef line 58: unparsed line in net clk_buf[0]: 2 *9:X
path_bench: FAIL, block spine not judged}}

# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

test pathbench-netlist-1 {ports, nets and instances of the case netlist} -body {
    set netlist [pathbench::read_verilog [case path_bench/final.v]]
    list [dict get $netlist module] [dict get $netlist ports] [dict get $netlist nets] \
        [lmap item [dict get $netlist instances] {lrange $item 0 1}] \
        [lindex [dict get $netlist instances] 3 2]
} -result {caloxa_spine {clk input clk_n output tie_hi output tie_lo output {clk_buf[0]} output {clk_out[0]} output VGND inout VPWR inout} {clk clk_n tie_hi tie_lo {clk_buf[0]} {clk_out[0]} VGND VPWR clk_root} {{TAP_TAPCELL_ROW_0_1 caloxa__tap_1} {branch_0 caloxa__clkbuf_4} {drive_0 caloxa__buf_2} {invert caloxa__inv_1} {root caloxa__clkbuf_4} {tie caloxa__conb_1}} {A clk_root Y clk_n}}

test pathbench-netlist-2 {a missing block netlist fails} -body {
    lassign [run_block [block_copy no_netlist final.v]] status output
    list $status $output
} -result {1 {FAIL cannot read block netlist no_netlist/final.v
path_bench: FAIL, block spine not judged}}

test pathbench-netlist-3 {a garbled block netlist fails} -body {
    lassign [run_block [block_copy garbled_netlist final.v path_bench_garbled.v]] status output
    list $status $output
} -result {1 {FAIL garbled_netlist/final.v: unparsed connection of branch_0: .X(clk_out[0]
path_bench: FAIL, block spine not judged}}

test pathbench-netlist-4 {a missing extracted netlist fails} -body {
    lassign [run_block [case path_bench] [netlists_copy no_buf_2 caloxa__buf_2]] status output
    list $status $output
} -result {1 {FAIL cannot read netlist no_buf_2/caloxa__buf_2.spice
path_bench: FAIL, block spine not judged}}

test pathbench-netlist-5 {a garbled extracted netlist fails} -body {
    lassign [run_block [case path_bench] \
        [netlists_copy garbled_inv_1 caloxa__inv_1 path_bench_inv_1_garbled.spice]] status output
    list $status $output
} -result {1 {FAIL caloxa__inv_1 has a function for Y, which is not a port
path_bench: FAIL, block spine not judged}}

test pathbench-netlist-6 {a net with two drivers fails} -setup {
    file mkdir $scratch
    set path [file join $scratch two_drivers.v]
    sizing::write_file $path [string map {".Y(clk_n)" ".Y(clk_root)"} \
        [sizing::read_file [case path_bench/final.v]]]
} -body {
    pathbench::design [pathbench::read_verilog $path] $extracted
} -returnCodes error -result {net clk_root has two drivers, invert and root}

# ----------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------

test pathbench-sdc-1 {clock, transition and loads of the block's constraints} -body {
    set constraint [pathbench::read_sdc [file join $root block spine spine.sdc] \
        {clk clk_n {clk_buf[0]} {clk_out[0]} tie_hi tie_lo}]
    list [dict get $constraint clocks] [dict get $constraint transitions] [dict get $constraint loads]
} -result {{{name clk port clk period 1000.0 fall 500.0}} {clk 0.3} {{clk_out[0]} 0.050 {clk_buf[0]} 0.020 clk_n 0.013}}

test pathbench-sdc-2 {a command that the bench does not read fails} -setup {
    file mkdir $scratch
    set path [file join $scratch unknown.sdc]
    sizing::write_file $path "create_clock -name clk -period 1000.0 \[get_ports clk\]\nset_driving_cell -lib_cell caloxa__inv_1 \[get_ports clk\]\n"
} -body {
    list [catch {pathbench::read_sdc $path {clk clk_n}} message] [string map [list $scratch/ ""] $message]
} -result {1 {unknown.sdc: unknown SDC command set_driving_cell}}

test pathbench-sdc-3 {a port pattern that matches no port fails} -body {
    list [catch {pathbench::read_sdc [file join $root block spine spine.sdc] {clk clk_n {clk_out[0]}}} message] \
        [string map [list $root/ ""] $message]
} -result {1 {block/spine/spine.sdc: get_ports clk_buf[*] matches no port}}

test pathbench-sdc-4 {missing constraints fail} -body {
    pathbench::read_sdc [file join $scratch none.sdc] {clk}
} -returnCodes error -match glob -result {cannot read constraints */none.sdc}

# ----------------------------------------------------------------------
# Liberty units and thresholds
# ----------------------------------------------------------------------

set liberty [file join $root build lib caloxa__ss_100C_3v00.lib]

test pathbench-liberty-1 {time and capacitance units of the slow Liberty in s and F} -body {
    pathbench::liberty_units $liberty
} -result {1e-9 1e-12}

test pathbench-liberty-2 {a Liberty file that measures transition to 80 percent fails} -setup {
    file mkdir $scratch
    set path [file join $scratch eighty.lib]
    sizing::write_file $path [string map {"slew_upper_threshold_pct_rise  : 90" "slew_upper_threshold_pct_rise  : 80"} \
        [sizing::read_file $liberty]]
} -body {
    list [catch {pathbench::liberty_units $path} message] [string map [list $scratch/ ""] $message]
} -result {1 {eighty.lib: slew_upper_threshold_pct_rise is 80, where the bench measures at 90}}

test pathbench-liberty-3 {a missing Liberty file and one without thresholds fail} -body {
    set missing [catch {pathbench::liberty_units [file join $scratch none.lib]} first]
    set bare [catch {pathbench::liberty_units [case leakage_standin_tt.lib]} second]
    string map [list $scratch/ "" $cases/ ""] [list $missing $first $bare $second]
} -result {1 {cannot read Liberty file none.lib} 1 {leakage_standin_tt.lib line 4: library caloxa__tt_025C_3v30 has no input_threshold_pct_rise}}

# ----------------------------------------------------------------------
# Prepared case
# ----------------------------------------------------------------------

test pathbench-prepare-1 {paths of the case with their senses and arrivals in ns} -body {
    set prepared [pathbench::prepare spine [case path_bench] $extracted]
    lmap path [dict get $prepared paths] {
        list [dict get $path output] [dict get $path edge] [dict get $path sense] \
            [nanoseconds [dict get $path sta]]
    }
} -result {{{clk_buf[0]} rise positive 1.4400} {{clk_buf[0]} fall positive 1.4500} {clk_n rise negative 1.2000} {clk_n fall negative 1.2100} {{clk_out[0]} rise positive 1.3400} {{clk_out[0]} fall positive 1.3000}}

test pathbench-prepare-2 {net capacitance and port loads of the case deck in fF} -body {
    set prepared [pathbench::prepare spine [case path_bench] $extracted]
    lassign [pathbench::deck $prepared models.lib gmin=1e-18] text names
    list [regexp -all -inline -line {^C.*$} $text] [regexp -inline -line {^Vclock.*$} $text] \
        [regexp -inline -line {^Xinvert.*$} $text] [llength $names]
} -result {{{Cnet_clk clk 0 0.9f} {Cnet_clk_n clk_n 0 1.7f} {Cnet_tie_hi tie_hi 0 1.2f} {Cnet_tie_lo tie_lo 0 1.4f} {Cnet_clk_buf_0 clk_buf_0 0 1.1f} {Cnet_clk_out_0 clk_out_0 0 2.1f} {Cnet_clk_root clk_root 0 2.5f} {Cload_clk_out_0 clk_out_0 0 50f} {Cload_clk_buf_0 clk_buf_0 0 20f} {Cload_clk_n clk_n 0 13f}} {{Vclock clk 0 pulse(0 3.0 1.0n 0.375n 0.375n 29.625n 120.0n)}} {{Xinvert vpwr 0 vpwr 0 clk_root clk_n caloxa__inv_1}} 12}

# Case block with one of its files changed by a string map
proc changed_block {name relative changes} {
    set folder [block_copy $name]
    set path [file join $folder $relative]
    sizing::write_file $path [string map $changes [sizing::read_file $path]]
    return $folder
}

test pathbench-prepare-3 {a net without parasitics fails} -body {
    set folder [changed_block no_tie_hi final.spef {"*D_NET *6 0.0012" "*D_NET *13 0.0012" "*12 tie\n" "*12 tie\n*13 other\n"}]
    pathbench::prepare spine $folder $extracted
} -returnCodes error -result {net tie_hi has no parasitics}

test pathbench-prepare-4 {an output that the clock reaches and the report leaves out fails} -body {
    set folder [changed_block no_clk_n reports/timing_ss_100C_3v00.txt {
        "clk_n          rise           1.2000       1.6000       0.4000\n" ""
        "clk_n          fall           1.2100       1.6000       0.3900\n" ""}]
    list [catch {pathbench::prepare spine $folder $extracted} message] [string map [list $scratch/ ""] $message]
} -result {1 {no_clk_n/reports/timing_ss_100C_3v00.txt does not time clk_n, which the clock reaches}}

test pathbench-prepare-5 {a net without a driver fails} -body {
    set folder [changed_block no_root final.v {" caloxa__clkbuf_4 root (.A(clk),\n    .X(clk_root));\n" ""}]
    pathbench::prepare spine $folder $extracted
} -returnCodes error -result {net clk_root has no driver}

# ----------------------------------------------------------------------
# Measures and judgement
# ----------------------------------------------------------------------

set prepared [pathbench::prepare spine [case path_bench] $extracted]

# Measures of the case's six paths as ngspice prints them, each delay
# 1 ps under the arrival, and each window ending at the rail of its sense
proc printed {{changes {}}} {
    set levels {3.0 0.0 0.0 3.0 3.0 0.0}
    set lines {}
    set index 0
    foreach path [dict get $::prepared paths] level $levels {
        incr index
        set delay [format %.6e [expr {[dict get $path sta] - 1e-12}]]
        lappend lines [format "%-20s=  %s targ=  3.0e-09 trig=  1.1875e-09" delay_$index $delay] \
            [format "%-20s=  %.6e" level_$index $level]
    }
    return [string map $changes [join $lines \n]]
}

test pathbench-judge-1 {every path of the case within 0.1 percent} -body {
    set names [lmap index {1 2 3 4 5 6} {list delay_$index level_$index}]
    set paths [pathbench::judge $prepared [pathbench::measures [printed] [concat {*}$names]]]
    lmap path $paths {format %.2f [dict get $path difference]}
} -result {0.07 0.07 0.08 0.08 0.07 0.08}

test pathbench-judge-2 {a window that ends off the rail of its sense fails} -body {
    set names [concat {*}[lmap index {1 2 3 4 5 6} {list delay_$index level_$index}]]
    pathbench::judge $prepared [pathbench::measures [printed {"level_3             =  0.000000e+00" "level_3             =  3.000000e+00"}] $names]
} -returnCodes error -result {clk_n ends the rise launch's window at 3.000000e+00 V, not at 0 V}

test pathbench-judge-3 {a measure that ngspice did not print fails} -body {
    pathbench::measures [printed] {delay_1 level_1 delay_7}
} -returnCodes error -result {ngspice printed no value of delay_7}

test pathbench-judge-4 {a measure printed twice or as no number fails} -body {
    set twice [catch {pathbench::measures "delay_1 = 1e-9\ndelay_1 = 1e-9" delay_1} first]
    set word [catch {pathbench::measures "delay_1 = failed" delay_1} second]
    list $twice $first $word $second
} -result {1 {ngspice printed delay_1 twice} 1 {ngspice printed delay_1 = failed, not a number}}

test pathbench-judge-5 {a failed measure and an unknown line of the log fail} -body {
    set failed [catch {sizing::check_log " meas tran delay_7 trig v(clk) val=1.5 rise=1 targ v(clk_n) val=1.5 cross=1 failed!"} first]
    set unknown [catch {char::check_lines "Warning: can't find model sky130_fd_pr__nfet_g5v0d10v5"} second]
    list $failed $first $unknown $second
} -result {1 {ngspice reported: meas tran delay_7 trig v(clk) val=1.5 rise=1 targ v(clk_n) val=1.5 cross=1 failed!} 1 {ngspice output line 1: unparsed line: Warning: can't find model sky130_fd_pr__nfet_g5v0d10v5}}

# ----------------------------------------------------------------------
# Built block
# ----------------------------------------------------------------------

test pathbench-run-1 {the bench on the built block A passes, one line a path} -body {
    lassign [run spine [file join $scratch spine]] status output
    list $status [regexp -all -line {^clk_\S+ +(rise|fall) +\S+ +\S+ +\S+$} $output] \
        [regexp {^path_bench: PASS, 14 paths within 10 percent, the worst \S+ (rise|fall) at -?\d+\.\d\d percent, \d+\.\d s$} [last_line $output]]
} -result {0 14 1}

# ngspice 45 stops this deck one rounding step short of its stop time,
# says that no simulation ran and exits 1, which the bench excuses
test pathbench-run-2 {the bench judges block A with 13.1 fF on clk_n, 0.1 fF over its SDC load} -setup {
    set folder [file join $scratch heavier spine]
    file mkdir $folder
    set handle [open [file join $root block spine spine.sdc] r]
    set text [read $handle]
    close $handle
    set changed [regsub -line {^set_load 0\.013 (\[get_ports clk_n\])$} $text {set_load 0.0131 \1} text]
    set handle [open [file join $folder spine.sdc] w]
    puts -nonewline $handle $text
    close $handle
    set saved $pathbench::constraints
    set pathbench::constraints [file join $scratch heavier BLOCK BLOCK.sdc]
} -body {
    list $changed [pathbench::main [list spine [file join $scratch heavier run]]]
} -cleanup {
    set pathbench::constraints $saved
} -result {1 0}

file delete -force $scratch
cleanupTests
