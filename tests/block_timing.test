# ----------------------------------------------------------------------
# block_timing.test   Tests of the block timing step in OpenSTA
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests block_timing_[pid]]
set run     [file join $root build block spine]
set report  reports/timing_ss_100C_3v00.txt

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

# A scratch root with the timing step, block A's settings and the built
# netlist and parasitics, in which the test may change the constraints
# or the parasitics
proc make_root {} {
    file delete -force $::scratch
    file mkdir [file join $::scratch block spine] [file join $::scratch build block spine]
    foreach name {timing.tcl environment.tcl} {
        file copy [file join $::root block $name] [file join $::scratch block]
    }
    foreach name {floorplan.tcl spine.sdc} {
        file copy [file join $::root block spine $name] [file join $::scratch block spine]
    }
    file link -symbolic [file join $::scratch build lib] [file join $::root build lib]
    foreach name {final.v final.spef} {
        file copy [file join $::run $name] [file join $::scratch build block spine]
    }
}

proc run_timing {} {
    set status [catch {
        exec env CALOXA_BLOCK=spine CALOXA_BUILD=build CALOXA_RUN=build/block/spine \
            CALOXA_REPORT=build/block/spine/$::report \
            sh -c "cd $::scratch && sta -no_init -no_splash -exit block/timing.tcl" 2>@1
    } output]
    return [list $status $output [file exists [file join $::scratch build block spine $::report]]]
}

# A heavier load on clk_n, whose delay limit is lifted so that only the
# capacitance limit can fail
proc set_clk_n_load {load} {
    set path [file join $::scratch block spine spine.sdc]
    set text [read_text $path]
    if {![regsub -line {^set_load \S+ \[get_ports clk_n\]$} $text "set_load $load \[get_ports clk_n\]" text]} {
        error "no load on clk_n in $path"
    }
    if {![regsub -line {^set_max_delay \S+ (-from \[get_ports clk\] -to \[get_ports clk_n\])$} $text {set_max_delay 10.00 \1} text]} {
        error "no delay limit on clk_n in $path"
    }
    write_text $path $text
}

# ----------------------------------------------------------------------
# Built report
# ----------------------------------------------------------------------

test timing-built {the built report times every clock output from both edges} -body {
    set text [read_text [file join $run $report]]
    set rises [regexp -all -line {^(clk_out\[\d\]|clk_n|clk_buf\[\d\])\s+rise\s} $text]
    set falls [regexp -all -line {^(clk_out\[\d\]|clk_n|clk_buf\[\d\])\s+fall\s} $text]
    list $rises $falls [regexp -line {^worst slack max \d+\.\d+$} $text] \
        [regexp -line {^max capacitance$} $text]
} -result {7 7 1 1}

test timing-committed {the committed report equals the built one} -body {
    string equal [read_text [file join $run $report]] \
        [read_text [file join $root block reports spine_timing_ss_100C_3v00.txt]]
} -result 1

# ----------------------------------------------------------------------
# Liberty limits
# ----------------------------------------------------------------------

# inv_1's output may carry 32 fF, and clk_n adds about 1.6 fF of pin and
# wire to the port load
test timing-load-under {a load just under inv_1's limit passes} -setup {
    make_root
    set_clk_n_load 0.0300
} -body {
    lassign [run_timing] status output written
    list $status $written
} -cleanup {
    file delete -force $scratch
} -result {0 1}

test timing-load-over {a load just over inv_1's limit fails} -setup {
    make_root
    set_clk_n_load 0.0310
} -body {
    lassign [run_timing] status output written
    list $status [string match "*1 kinds of Liberty limit are broken*" $output] $written
} -cleanup {
    file delete -force $scratch
} -result {1 1 0}

# ----------------------------------------------------------------------
# Parasitics
# ----------------------------------------------------------------------

test timing-bare-net {a driver without parasitics fails} -setup {
    make_root
    set path [file join $scratch build block spine final.spef]
    set text [read_text $path]
    regexp -line {^\*(\d+) clk_root$} $text -> index
    set before [regexp -all -line {^\*D_NET } $text]
    set dropped [regsub "\\*D_NET \\*$index .*?\\*END\n" $text {} text]
    set after [regexp -all -line {^\*D_NET } $text]
    write_text $path $text
} -body {
    lassign [run_timing] status output written
    list $dropped [expr {$before - $after}] $status \
        [regexp {drivers without parasitics: root/X\n} $output] $written
} -cleanup {
    file delete -force $scratch
} -result {1 1 1 1 0}

test timing-missing-spef {a missing parasitics file fails} -setup {
    make_root
    file delete [file join $scratch build block spine final.spef]
} -body {
    lassign [run_timing] status output written
    list $status $written
} -cleanup {
    file delete -force $scratch
} -result {1 0}

# ----------------------------------------------------------------------
# Arrivals
# ----------------------------------------------------------------------

# 150 fF more on clk_root, still inside clkbuf_4's 200 fF, makes every
# output arrive after the sum of its cells' delay limits of Caloxa
# Architecture, section 2.4: 2.0 ns through two clkbuf_4, 1.9 ns through
# clkbuf_4 and buf_2, 1.6 ns through clkbuf_4 and inv_1. The SDC allows
# each output at least 500 ns.
test timing-slow-spine {a spine whose outputs arrive after the sum of their cells' delay limits fails} -setup {
    make_root
    set path [file join $scratch build block spine final.spef]
    set text [read_text $path]
    regexp -line {^\*(\d+) clk_root$} $text -> index
    set net [lindex [regexp -inline "\\*D_NET \\*$index .*?\\*END" $text] 0]
    set lines {}
    set grown 0
    foreach line [split $net \n] {
        if {[regexp {^(\*D_NET \*\d+|\d+ \*\d+:X) (\S+)$} $line -> head value]} {
            set line "$head [expr {$value + 0.150}]"
            incr grown
        }
        lappend lines $line
    }
    write_text $path [string map [list $net [join $lines \n]] $text]
} -body {
    lassign [run_timing] status output written
    list $grown $status $written
} -cleanup {
    file delete -force $scratch
} -result {2 1 0}

# The path bench reads the same SDC, so a load lost from it moves both
# figures together
test timing-lost-load {an output that the clock reaches with no load on it fails} -setup {
    make_root
    set path [file join $scratch block spine spine.sdc]
    set text [read_text $path]
    set dropped [regsub -line {^set_load \S+ \[get_ports clk_n\]\n} $text {} text]
    write_text $path $text
} -body {
    lassign [run_timing] status output written
    list $dropped $status $written
} -cleanup {
    file delete -force $scratch
} -result {1 1 0}

cleanupTests
