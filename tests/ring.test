# ----------------------------------------------------------------------
# ring.test   Limits and errors of the ring procedure
# ----------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests ring]

# ----------------------------------------------------------------------
# Cases, drawn in one Magic run
# ----------------------------------------------------------------------

# case            kind  x1    y1  x2      y2     ring    port  options
set cases {
    tap_p           {p    0     0   0.20    0.41   0       VGND}
    tap_n           {n    0     0   0.20    0.41   0       VPWR}
    tap_n_bare      {n    0     0   0.20    0.41   0       VPWR  {nwell_enclosure 0}}
    ring_p          {p    0     0   2.00    2.00   0.40    VGND}
    ring_n          {n    0     0   2.00    2.00   0.40    VPWR}

    length_short    {p    0     0   0.20    0.405  0       ""}
    width_limit     {p    0     0   0.17    0.415  0       ""}
    width_short     {p    0     0   0.165   0.50   0       ""}
    area_short      {p    0     0   0.17    0.41   0       ""}
    ring_narrow     {p    0     0   2.00    2.00   0.17    ""}
    ring_too_narrow {p    0     0   2.00    2.00   0.165   ""}
    hole_limit      {p    0     0   2.00    4.00   0.995   ""}
    hole_none       {p    0     0   2.00    4.00   1.00    ""}

    cuts_one        {p    0     0   0.20    0.745  0       ""}
    cuts_two        {p    0     0   0.20    0.75   0       ""}
    cuts_three      {p    0     0   0.20    1.09   0       ""}
    cuts_across     {p    0     0   0.75    0.20   0       ""}

    kind_other      {x    0     0   0.20    0.41   0       ""}
    kind_upper      {P    0     0   0.20    0.41   0       ""}
    kind_empty      {{}   0     0   0.20    0.41   0       ""}

    missing_port    {p    0     0   0.20    0.41   0}
    missing_all     {}

    number_garbled  {p    0     0   0.2x    0.41   0       ""}
    off_grid        {p    0     0   0.2025  0.41   0       ""}
    region_empty    {p    0.20  0   0.20    0.41   0       ""}
    width_negative  {p    0     0   2.00    2.00   -0.005  ""}
    option_unknown  {p    0     0   0.20    0.41   0       ""    {li_enclose 0.08}}
    option_odd      {p    0     0   0.20    0.41   0       ""    {li_enclosure}}
    option_negative {p    0     0   0.20    0.41   0       ""    {li_enclosure -0.005}}
    option_garbled  {p    0     0   0.20    0.41   0       ""    {li_enclosure wide}}
}

# Results of every case, or the reason Magic gave none
proc run_cases {} {
    global root work cases
    file mkdir $work
    set input  [file join $work cases.tcl]
    set output [file join $work results.tcl]
    set log    [file join $work magic.log]
    file delete -force $output

    set handle [open $input w]
    puts $handle $cases
    close $handle

    set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set ::env(RING_CASES)   $input
    set ::env(RING_RESULTS) $output
    set ::env(CALOXA_STEP)  [file join $root tests cases ring_driver.tcl]
    if {[catch {exec magic -dnull -noconsole -rcfile $magicrc \
            [file join $root layout magic_step.tcl] < /dev/null >& $log} message]} {
        error "Magic failed on the ring cases ($message), see $log"
    }
    set handle [open $output r]
    set results [read $handle]
    close $handle
    return $results
}

set failure "the driver wrote no result"
if {[catch {run_cases} results]} {
    set failure $results
    set results {}
}

proc result {name key} {
    global results
    if {![dict exists $results $name]} {
        error "no result for case $name: $::failure"
    }
    return [dict get $results $name $key]
}

# The problems of a case that must be refused, or the word refused
proc refused {name pattern} {
    set problems {}
    if {[result $name status] != 1} {
        lappend problems "drew [result $name value]"
    } elseif {![string match $pattern [result $name value]]} {
        lappend problems "error \"[result $name value]\""
    }
    if {[result $name layers] ne ""} {
        lappend problems "painted [result $name layers]"
    }
    if {[result $name hints] != 0} {
        lappend problems "recorded [result $name hints] hints"
    }
    if {$problems eq ""} {
        return refused
    }
    return [join $problems ", "]
}

# Status, contact boxes, licon cuts and DRC rules of a case that draws
proc drawn {name} {
    list [result $name status] [result $name value] [result $name cuts] \
        [result $name rules]
}

# ----------------------------------------------------------------------
# Normal drawing
# ----------------------------------------------------------------------

test ring-1.1 {tap_1 P tap holds one licon and is DRC clean} -body {
    drawn tap_p
} -result {0 {{0.015 0.120 0.185 0.290}} 1 {}}

test ring-1.2 {tap_1 N tap holds one licon in its nwell and is DRC clean} -body {
    list {*}[drawn tap_n] [expr {"nwell" in [result tap_n layers]}]
} -result {0 {{0.015 0.120 0.185 0.290}} 1 {} 1}

test ring-1.3 {N tap without nwell when the enclosure is 0} -body {
    list [result tap_n_bare status] [expr {"nwell" in [result tap_n_bare layers]}]
} -result {0 0}

test ring-1.4 {P ring 2.00 um square and 0.40 um wide is DRC clean} -body {
    drawn ring_p
} -result {0 {{0.120 0.115 1.880 0.285} {0.120 1.715 1.880 1.885} {0.115 0.520 0.285 1.480} {1.715 0.520 1.885 1.480}} 16 {}}

test ring-1.5 {N ring 2.00 um square and 0.40 um wide is DRC clean} -body {
    drawn ring_n
} -result {0 {{0.120 0.115 1.880 0.285} {0.120 1.715 1.880 1.885} {0.115 0.520 0.285 1.480} {1.715 0.520 1.885 1.480}} 16 {}}

test ring-1.6 {implant hint on every side} -body {
    list [result tap_p hints] [result ring_p hints]
} -result {1 4}

# ----------------------------------------------------------------------
# Limits, each drawn at the limit and one grid step past it
# ----------------------------------------------------------------------

test ring-2.1 {0.41 um of length holds a licon} -body {
    lrange [drawn tap_p] 0 2
} -result {0 {{0.015 0.120 0.185 0.290}} 1}

test ring-2.2 {0.405 um of length holds no licon} -body {
    refused length_short "ring region 0.200 by 0.405 um holds no licon*"
} -result refused

test ring-2.3 {0.17 um of width holds a licon} -body {
    drawn width_limit
} -result {0 {{0.000 0.120 0.170 0.295}} 1 {}}

test ring-2.4 {0.165 um of width holds no licon} -body {
    refused width_short "ring region 0.165 by 0.500 um holds no licon*"
} -result refused

test ring-2.5 {tap area under 0.07011 um2 is refused} -body {
    refused area_short "ring region 0.170 by 0.410 um has 0.06970 um2 of tap*"
} -result refused

test ring-2.6 {ring 0.17 um wide draws and is DRC clean} -body {
    list [result ring_narrow status] [result ring_narrow cuts] [result ring_narrow rules]
} -result {0 18 {}}

test ring-2.7 {ring 0.165 um wide holds no licon} -body {
    refused ring_too_narrow "ring side 2.000 by 0.165 um holds no licon*"
} -result refused

test ring-2.8 {ring that leaves a hole draws} -body {
    result hole_limit status
} -result 0

test ring-2.9 {ring that leaves no hole is refused} -body {
    refused hole_none "ring width 1.000 um leaves no hole*"
} -result refused

# ----------------------------------------------------------------------
# Licon count
# ----------------------------------------------------------------------

test ring-3.1 {0.745 um of length still holds one licon} -body {
    result cuts_one cuts
} -result 1

test ring-3.2 {0.75 um of length holds two licons} -body {
    list [result cuts_two value] [result cuts_two cuts]
} -result {{{0.015 0.120 0.185 0.630}} 2}

test ring-3.3 {1.09 um of length holds three licons} -body {
    result cuts_three cuts
} -result 3

test ring-3.4 {a region longer in x runs its licons along x} -body {
    list [result cuts_across value] [result cuts_across cuts]
} -result {{{0.120 0.015 0.630 0.185}} 2}

# ----------------------------------------------------------------------
# Kind
# ----------------------------------------------------------------------

test ring-4.1 {kind other than p or n fails} -body {
    refused kind_other {ring kind must be p or n, not "x"}
} -result refused

test ring-4.2 {kind in upper case fails} -body {
    refused kind_upper {ring kind must be p or n, not "P"}
} -result refused

test ring-4.3 {empty kind fails} -body {
    refused kind_empty {ring kind must be p or n, not ""}
} -result refused

# ----------------------------------------------------------------------
# Missing arguments
# ----------------------------------------------------------------------

test ring-5.1 {missing port fails} -body {
    refused missing_port {wrong # args*}
} -result refused

test ring-5.2 {no arguments fails} -body {
    refused missing_all {wrong # args*}
} -result refused

# ----------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------

test ring-6.1 {garbled coordinate fails} -body {
    refused number_garbled {ring x2 must be a length in microns, not "0.2x"}
} -result refused

test ring-6.2 {coordinate off the grid fails} -body {
    refused off_grid {ring x2 0.2025 um is off the 0.005 um grid}
} -result refused

test ring-6.3 {empty region fails} -body {
    refused region_empty {ring region 0.000 by 0.410 um is empty}
} -result refused

test ring-6.4 {negative ring width fails} -body {
    refused width_negative {ring width -0.005 um is negative}
} -result refused

test ring-6.5 {unknown option fails} -body {
    refused option_unknown {unknown ring option "li_enclose"*}
} -result refused

test ring-6.6 {option without a value fails} -body {
    refused option_odd {ring options must be a list of names and values*}
} -result refused

test ring-6.7 {negative option fails} -body {
    refused option_negative {ring li_enclosure -0.005 um is negative}
} -result refused

test ring-6.8 {garbled option fails} -body {
    refused option_garbled {ring li_enclosure must be a length in microns, not "wide"}
} -result refused

set failed [expr {$tcltest::numTests(Failed) > 0}]
cleanupTests
if {$failed} {
    exit 1
}
